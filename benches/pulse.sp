pulse bench: gain and peaking time at 10 fC, return to baseline after 60 fC
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p
.param q1=10f q2=60f
.param cdet=50p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
Cdet in vss {cdet}
Idark in vss {idark}
Vq in nq 0
Iq nq vss pwl(0 0 2u 0 2.01u {q1/30n} 2.03u {q1/30n} 2.04u 0
+ 12u 0 12.01u {q2/30n} 12.03u {q2/30n} 12.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
save v(out) i(vq)
tran 5n 20u
let out = v(out)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata pulse.txt out iin
.endc
.end
