testmode bench: test-injection gain against detector-path gain, detector attached and bare
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset_testmode.inc

.param idark=10p
.param qsig=20f
.param calidle=0.3 calstep=0.04

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* TESTER
* test rises with cal at vss, cal then ramps slowly to its idle level, and the
* falling step injects electrons. The detector charge comes after the ramp, whose
* 15 nA would otherwise move the output further than the charge does.
Vtest testsrc 0 pwl(0 0 8u 0 8.01u {vdd})
Rtest_det testsrc test_det 1k
Rtest_bare testsrc test_bare 1k
Vcal calsrc 0 pwl(0 0 10u 0 20u {calidle} 34u {calidle} 34.01u {calidle-calstep})
Rcal_det calsrc cal_det 50
Rcal_bare calsrc cal_bare 50

* DETECTOR ATTACHED
Cdet in_det vss 50p
Idark in_det vss {idark}
Vq_det in_det nq_det 0
Iq_det nq_det vss pwl(0 0 24u 0 24.01u {qsig/30n} 24.03u {qsig/30n} 24.04u 0)
Xdet in_det cal_det test_det out_det vdd vddp vss channel
Cload_det out_det vss 10p

* BARE INPUT
Vq_bare in_bare nq_bare 0
Iq_bare nq_bare vss pwl(0 0 24u 0 24.01u {qsig/30n} 24.03u {qsig/30n} 24.04u 0)
Xbare in_bare cal_bare test_bare out_bare vdd vddp vss channel
Cload_bare out_bare vss 10p

.control
save v(out_det) v(out_bare) v(cal_det) v(cal_bare) i(vq_det) i(vq_bare)
tran 5n 42u
let iin_det = i(vq_det)
let iin_bare = i(vq_bare)
set wr_singlescale
set wr_vecnames
wrdata testmode.txt out_det iin_det out_bare iin_bare cal_det cal_bare
.endc
.end
