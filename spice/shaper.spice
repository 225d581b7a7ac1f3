.subckt shaper in vref out ib1 ib2 vdd vss

* The resistors are 2.85 um strips, because the ratios of 0.69 um strips spread the
* gain by 2.4 % (one sigma) over mismatch samples at slow.

* INTEGRATOR 1
Xrin3 in n3 vss sky130_fd_pr__res_xhigh_po_2p85 l=119.56  ; Rin3 = 85.6 kohm, integrator 1 at half its first impedance against its own noise
Xamp1 vref n3 v3 ib1 vdd vss opamp
Xr3 v3 n3 vss sky130_fd_pr__res_xhigh_po_2p85 l=239.25  ; R3 = 171 kohm, gain 2
Xc3 v3 n3 sky130_fd_pr__cap_mim_m3_1 w=30.63 l=30.63  ; C3 = 1.89 pF, tau 0.324 us

* INTEGRATOR 2
Xrin4 v3 n4 vss sky130_fd_pr__res_xhigh_po_2p85 l=188.65  ; Rin4 = 135 kohm
Xamp2 vref n4 out ib2 vdd vss opamp
Xr4 out n4 vss sky130_fd_pr__res_xhigh_po_2p85 l=491.3  ; R4 = 352 kohm, gain 2.6 for 10 mV/fC at tt
Xc4 out n4 sky130_fd_pr__cap_mim_m3_1 w=21.0 l=21.0  ; C4 = 0.895 pF, tau 0.315 us, trims the peaking time for the slower buffer
.ends shaper
