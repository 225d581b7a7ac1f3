.subckt pz_stage pz vref out ib vdd vss

Xamp vref pz out ib vdd vss opamp

* FEEDBACK
Xc2 out pz sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  ; C2 = 1 pF, sets N/C2 = 5 mV/fC
Xr2 out pz vss sky130_fd_pr__res_xhigh_po_2p85 l=478.52  ; R2 = 342 kohm, tau 0.343 us, wide like the shaper's strips
.ends pz_stage
