Steady-rate bench: 60 fC every 20 us
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p
.param qsig=60f

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
Cdet in vss 50p
Idark in vss {idark}
Vq in nq 0
* Twelve charges from 2 us. The run ends 22 us after the last, so its whole period is recorded.
Iq nq vss pulse(0 {qsig/30n} 2u 10n 10n 20n 20u 12)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
save v(out) v(xch.xslice.v1) v(vdd) i(vq)
tran 10n 244u
let out = v(out)
let v1 = v(xch.xslice.v1)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata steady.txt out v1 vdd iin
.endc
.end
