.subckt poly_case a b vss
Xr1 a n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=100  ; 316 kohm
xr2 n1 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=10.15 $ bias resistor
Xr3 n2 n3 vss sky130_fd_pr__res_xhigh_po_0p69
+ l=20
Xn1 n3 b vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6
Xc1 n3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Xr4 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=50
.ends poly_case
