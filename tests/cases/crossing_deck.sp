ramp case deck
.include spice/bias.spice
.include benches/nodeset.inc

.param tramp=1u
vdd vdd 0 pwl(0 0 {tramp} {vdd})
xbias ib1 ib2 ib3 ib4 ib5 vdd 0 bias

.control
op
print all > nodes.txt
print first_mv second_mv
print worst_mv
.endc
.end
