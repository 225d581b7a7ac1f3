.subckt bias_tap ib_csa ib_pz ib_int1 ib_int2 ib_buf vbp vdd

* OUTPUTS
* One tap for each channel. An array shares one bias cell and gives every channel its own tap on vbp.
xo1 ib_csa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ twice the bias cell's xp2, 10 uA
xo2 ib_pz vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 10 uA
xo3 ib_int1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 10 uA
xo4 ib_int2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 10 uA
xo5 ib_buf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=4 nf=8 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ 10 uA

.ends bias_tap
