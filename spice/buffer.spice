.subckt buffer in out ib vdd vss

* BIAS
Xnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2  ; 10 uA reference diode
Xnp pb ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2  ; 10 uA into the PMOS diode
Xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=5.8 as=7.25 pd=44 ps=55  ; PMOS reference, 10 uA
Xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=11.6 as=12.3 pd=85 ps=90  ; 20 uA near weak inversion, so its Vdsat fits above vref
Xsrc out pb vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 nf=64 ad=46.4 as=47.1 pd=330 ps=335  ; 80 uA, sources the rising edge into 10 pF

* INPUT PAIR
Xin1 d1 out tail tail sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4  ; minimum length, well on the tail and deep in weak inversion, so the tail keeps 100 mV above its Vdsat at slow
Xin2 d2 in tail tail sky130_fd_pr__pfet_01v8 w=480 l=0.15 nf=96 ad=69.6 as=71.05 pd=507.8 ps=518.4  ; matches Xin1

* MIRROR LOAD
Xld1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1  ; 10 uA
Xld2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1  ; matches Xld1

* OUTPUT STAGE
Xdrv out d2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=43  ; eight times the load density for 80 uA

* COMPENSATION
Xrz d2 nz vss sky130_fd_pr__res_xhigh_po_0p69 l=1  ; about 3 kohm against 1/gm of the driver
Xcc nz out sky130_fd_pr__cap_mim_m3_1 w=36 l=36  ; 2.6 pF, holds the phase margin against the wide pair's capacitance
.ends buffer
