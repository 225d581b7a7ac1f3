function bench: 20 fC through the whole channel after a supply ramp
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice

.param idark=10p
.param tramp=10u
.param qsig=20f

* SUPPLIES
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddp vddp 0 pwl(0 0 {tramp} {vddp})
Vss vss 0 0

* DETECTOR
Cdet in vss 50p
Idark in vss {idark}
Vq in nq 0
Iq nq vss pwl(0 0 100u 0 100.01u {qsig/30n} 100.03u {qsig/30n} 100.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
save v(out) v(vdd) i(vq)
tran 10n 108u uic
let out = v(out)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata function.txt out iin vdd
.endc
.end
