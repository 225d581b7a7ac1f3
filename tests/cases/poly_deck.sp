pulse case: a bench deck with the includes of the channel
.include spice/csa.spice
.include spice/channel.spice
.include benches/nodeset.inc

.param cdet=50p
Vdd vdd 0 {vdd}
Xch in cal test out vdd vddp vss channel
.end
