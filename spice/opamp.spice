.subckt opamp inp inn out ib vdd vss

* BIAS
Xnb ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; 10 uA reference diode
Xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; 10 uA, Vdsat about 0.1 V leaves the pair room at slow
Xsink out ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5  ; 20 uA, v4 swings down to 0.26 V at slow

* INPUT PAIR
Xin1 d1 inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=6 ad=8.7 as=10.15 pd=61.7 ps=71.9  ; near weak inversion at 5 uA, Vgs low enough for vref at slow, 90 um2 against flicker
Xin2 d2 inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=1.5 nf=6 ad=8.7 as=10.15 pd=61.7 ps=71.9  ; matches Xin1

* MIRROR LOAD
Xld1 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; 5 uA, Vsg about 1 V keeps d2 high enough for the pair
Xld2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.2 ps=9.2  ; matches Xld1

* OUTPUT STAGE
Xdrv out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=43  ; four times the load density, so no systematic offset

* COMPENSATION
Xrz d2 nz vss sky130_fd_pr__res_xhigh_po_0p69 l=3  ; about 9.5 kohm, zero pushed into the left half plane
Xcc nz out sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; 1 pF, 15 MHz unity gain
.ends opamp
