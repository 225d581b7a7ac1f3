.subckt poly_case a b vss
Xr1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l={lpoly}
.ends poly_case
