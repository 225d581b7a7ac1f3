.subckt poly_case a b vss
Xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xn1 a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6
* Xr1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=100
.ends poly_case
