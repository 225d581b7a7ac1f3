core offset bench: the vref replica against the input level of the drawn core

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* BIAS
* The reference currents of the CSA's own bias cell, each into its diode.
Ibn vdd vbn 10u
Xnfd vbn vbn snfd vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; degenerated like one folding finger
Xrnfd snfd vss vss sky130_fd_pr__res_xhigh_po_0p69 l=12.12
Ibc vdd vbc 10u
Xcb1 vbc vbc ncs vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
Xcb2 ncs vbc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3.6 ad=0.15 as=0.15 pd=1.6 ps=1.6
Ibp vbp vss 10u
Xpb0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
Ibpc vbpc vss 10u
Xpb1 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.3 as=0.3 pd=2.6 ps=2.6

* LOADS
* The CSA's cascode load into outn and its replica share into vref
Xload n5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=43
Xlcas in vbpc n5 vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=16 ad=9.28 as=9.86 pd=68.6 ps=73
Xloadr n5r vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.42 l=1 ad=0.5 as=0.5 pd=4.3 ps=4.3
Xlcasr vref vbpc n5r vdd sky130_fd_pr__pfet_01v8 w=2.84 l=1 ad=0.55 as=0.55 pd=4.5 ps=4.5

* CORE
* outn drives in directly, which stands for Mf1 at DC. The loop also holds with every
* device off and in at vddp, so the operating-point search starts from the input's level.
Xcore in in vref vbn vbc vddp vss csa_core
.nodeset v(in)={0.58*vddp}

.control
op
let offset_mv = 1e3*(v(vref) - v(in))
let input_v = v(in)
print offset_mv input_v
.endc
.end
