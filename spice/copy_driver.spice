.subckt copy_driver in out vbp vdd vss

* The pole is a MOS capacitance over a weak-inversion gm, about 130 ns, so it moves with the
* corners as the CSA rise did and not as an R C.

* BIAS
Xdb ndb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6  ; 10 uA from the load bias
Xdd ndb ndb vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3  ; wide diode for a low tail Vdsat
Xdt ndt ndb vss vss sky130_fd_pr__nfet_01v8 w=26 l=2 nf=2 ad=3.8 as=3.8 pd=29 ps=29  ; 16 uA, 0.1 V Vdsat under the pair at slow

* PAIR AND MIRROR
Xd1 ndm in ndt vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=10 ad=29 as=29 pd=206 ps=206  ; weak inversion, 400 um2 against flicker
Xd2 out out ndt vss sky130_fd_pr__nfet_01v8 w=200 l=2 nf=10 ad=29 as=29 pd=206 ps=206  ; matches Xd1, gate on the output
Xdm1 ndm ndm vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=9.28 pd=73 ps=73  ; wide for a low Vsg, so Xd1 stays saturated at fast
Xdm2 out ndm vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=9.28 as=9.28 pd=73 ps=73  ; matches Xdm1

* POLE
Xdc vss out vss vss sky130_fd_pr__pfet_01v8 w=260 l=10 nf=26  ; 22 pF in accumulation, well on vss, flat over the corners where a MIM moves

.ends copy_driver
