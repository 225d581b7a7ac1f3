function bench: 20 fC through the whole channel after a supply ramp
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice

.param idark=10p
.param tramp=10u
.param qsig=20f
* The charge waits at least 400 us after a slow ramp, so that the lock time is not cut short.
.param tcharge={max(100u, 1.4*tramp)}
.param tstop={tcharge+8u}
.param tstep={max(10n, tramp/10000)}

* SUPPLIES
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vddp vddp 0 pwl(0 0 {tramp} {vddp})
Vss vss 0 0

* DETECTOR
Cdet in vss 50p
Idark in vss {idark}
Vq in nq 0
Iq nq vss pwl(0 0 {tcharge} 0 {tcharge+10n} {qsig/30n} {tcharge+30n} {qsig/30n} {tcharge+40n} 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.tran {tstep} {tstop} uic

.control
save v(out) v(vdd) i(vq)
run
let out = v(out)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata function.txt out iin vdd
.endc
.end
