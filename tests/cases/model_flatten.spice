.subckt top in out vdd vss
Xbias ib vdd vss bias
Xpart in out ib vdd vss part
.ends top

.subckt part a y ib vdd vss
Xamp a mid ib vdd vss amp  ; first stage
Xfollow mid y ib vdd vss amp
Cw_mid mid vss 50f  ; wire
Xr y a vss sky130_fd_pr__res_xhigh_po_0p69 l=10
.ends part

.subckt clashing in out vdd vss
Xbias ib vdd vss bias
Xinner in out bias_net vdd vss inner
.ends clashing

.subckt inner a y b vdd vss
Xamp a ib b vdd vss amp
Xfollow ib y b vdd vss amp
.ends inner
