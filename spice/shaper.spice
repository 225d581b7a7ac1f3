.subckt shaper in vref out ib1 ib2 vdd vss

* INTEGRATOR 1
Xrin3 in n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=54.29  ; Rin3 = 171 kohm
Xamp1 vref n3 v3 ib1 vdd vss opamp
Xr3 v3 n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=108.6  ; R3 = 342 kohm, gain 2
Xc3 v3 n3 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; C3 = 1 pF, tau 0.343 us

* INTEGRATOR 2
Xrin4 v3 n4 vss sky130_fd_pr__res_xhigh_po_0p69 l=28.22  ; Rin4 = 89 kohm
Xamp2 vref n4 out ib2 vdd vss opamp
Xr4 out n4 vss sky130_fd_pr__res_xhigh_po_0p69 l=111.5  ; R4 = 352 kohm, gain 3.95 for the ballistic deficit
Xc4 out n4 sky130_fd_pr__cap_mim_m3_1 w=21.91 l=21.91  ; C4 = 0.973 pF, tau 0.343 us
.ends shaper
