.subckt slice in cal test out ib_csa ib_pz ib_int1 ib_int2 ib_buf vdd vddp vss
Xinject cal test in vdd vss test_inject
Xcsa in v1 pz vref ib_csa vdd vddp vss csa
Xpz pz vref v2 ib_pz vdd vss pz_stage
Xshaper v2 vref v4 ib_int1 ib_int2 vdd vss shaper
Xbuffer v4 out ib_buf vdd vss buffer

* WIRE LOAD ESTIMATES
Cw_in in vss 200f  ; detector pad and its route to the core, whose own input bus is extracted
Cw_v1 v1 vss 100f
Cw_pz pz vss 100f
Cw_vref vref vss 200f  ; runs to every stage
Cw_v2 v2 vss 50f
Cw_v4 v4 vss 50f
Cw_out out vss 200f  ; to the output pad
.ends slice
