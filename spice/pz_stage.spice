.subckt pz_stage pz vref out ib vdd vss

Xamp vref pz out ib vdd vss opamp

* FEEDBACK
Xc2 out pz sky130_fd_pr__cap_mim_m3_1 w=17.88 l=17.88  ; C2 = 0.65 pF, N/C2 = 7.7 mV/fC, so the later stages' noise counts less
Xr2 out pz vss sky130_fd_pr__res_xhigh_po_2p85 l=696.38  ; R2 = 498 kohm, tau 0.324 us, wide like the shaper's strips
.ends pz_stage
