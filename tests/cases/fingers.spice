* two-unit core, extracted by Magic
.subckt pair in out vdd vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=3 pd=15.4 as=2 ps=10 w=15 l=0.35
X1 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=4 ps=20 w=15 l=0.35
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=3 pd=15.4 as=2 ps=10 w=15 l=1
X3 out vss vss vss sky130_fd_pr__nfet_01v8 ad=0.5k pd=1 as=0 ps=0 w=4 l=4
X4 in vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6.6
Cw0 in out 1.5e-15
.ends pair
