.subckt bias ib_csa ib_pz ib_int1 ib_int2 ib_buf vdd vss

* BETA MULTIPLIER
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ unit, weak inversion at 5 uA, long against DIBL
xn2 vbp vbn vsr vss sky130_fd_pr__nfet_01v8 w=320 l=4 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56 $ eight units, drain follows vdd
xr1 vsr vss vss sky130_fd_pr__res_xhigh_po_1p41 l=10.15 $ about 15 kohm, 5 uA per branch at tt
xp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ W/L 20 keeps Vsg near 1.14 V at slow
xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ matches xp1 and the outputs

* START-UP
* xs3 pulls vbp into vbn while vbn is low. Once the core conducts, xs2 holds
* start below vbn, and the long xs1 leaves under 0.2 uA flowing at any corner.
xs1 start vbn vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.76 ps=1.76 $ weak pull-up; at W under 0.55 um and L over 8 um the ss model has a negative pclm
xs2 start vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides xs1 by far once vbn is up
xs3 vbp start vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector

* OUTPUTS
xo1 ib_csa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xp2, 10 uA
xo2 ib_pz vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xp2, 10 uA
xo3 ib_int1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xp2, 10 uA
xo4 ib_int2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xp2, 10 uA
xo5 ib_buf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ twice xp2, 10 uA

.ends bias
