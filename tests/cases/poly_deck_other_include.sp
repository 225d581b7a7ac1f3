pulse case: a deck that brings a leaf cell of its own
.include spice/csa.spice
.include spice/opamp.spice
Xch in cal test out vdd vddp vss channel
.end
