linearity bench: peak against charge from 1 fC to 60 fC
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
Cdet in vss 50p
Idark in vss {idark}
Vq in nq 0
Iq nq vss pwl(0 0 2u 0 2.01u {1f/30n} 2.03u {1f/30n} 2.04u 0
+ 14u 0 14.01u {2f/30n} 14.03u {2f/30n} 14.04u 0
+ 26u 0 26.01u {5f/30n} 26.03u {5f/30n} 26.04u 0
+ 38u 0 38.01u {10f/30n} 38.03u {10f/30n} 38.04u 0
+ 50u 0 50.01u {20f/30n} 50.03u {20f/30n} 50.04u 0
+ 62u 0 62.01u {40f/30n} 62.03u {40f/30n} 62.04u 0
+ 74u 0 74.01u {60f/30n} 74.03u {60f/30n} 74.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
save v(out) i(vq)
tran 5n 86u
let out = v(out)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata linearity.txt out iin
.endc
.end
