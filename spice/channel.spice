.subckt channel in cal test out vdd vddp vss
Xbias vbp vdd vss bias
Xtap ib_csa ib_pz ib_int1 ib_int2 ib_buf vbp vdd bias_tap
Xslice in cal test out ib_csa ib_pz ib_int1 ib_int2 ib_buf vdd vddp vss slice
.ends channel

* The channel without its bias cell, so that an array can share one.
