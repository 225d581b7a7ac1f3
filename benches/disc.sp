discriminator bench: threshold, walk and pair resolution on one channel, follower at 50 kHz on another
.include spice/channel.spice
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include benches/nodeset_disc.inc

.param idark=10p
.param vth_design=1.2
.param qnear=4f

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* THRESHOLD PIN
Vvth vthsrc 0 {vth_design}
Rvth vthsrc vth 1k

* SHARED BIAS
Xbias vbp vdd vss bias
Xtap0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vbp vdd bias_tap
Xtap1 ib_csa1 ib_pz1 ib_int1_1 ib_int2_1 ib_buf1 vbp vdd bias_tap
Xtapd0 ib_disc0 ib_disc1 vdd vdd vdd vbp vdd bias_tap

* CHANNEL 0: ISOLATED CHARGES AND PAIRS
* A charge near threshold, 10 fC and 60 fC, then pairs of 20 fC whose spacing
* grows from 0.4 us to 2 us, each 15 us after the last.
Cdet0 in0 vss 50p
Idark0 in0 vss {idark}
Vq0 in0 nq0 0
Iq0 nq0 vss pwl(0 0
+ 5u 0 5.01u {qnear/30n} 5.03u {qnear/30n} 5.04u 0
+ 20u 0 20.01u {10f/30n} 20.03u {10f/30n} 20.04u 0
+ 35u 0 35.01u {60f/30n} 35.03u {60f/30n} 35.04u 0
+ 50u 0 50.01u {20f/30n} 50.03u {20f/30n} 50.04u 0
+ 50.4u 0 50.41u {20f/30n} 50.43u {20f/30n} 50.44u 0
+ 65u 0 65.01u {20f/30n} 65.03u {20f/30n} 65.04u 0
+ 65.6u 0 65.61u {20f/30n} 65.63u {20f/30n} 65.64u 0
+ 80u 0 80.01u {20f/30n} 80.03u {20f/30n} 80.04u 0
+ 80.8u 0 80.81u {20f/30n} 80.83u {20f/30n} 80.84u 0
+ 95u 0 95.01u {20f/30n} 95.03u {20f/30n} 95.04u 0
+ 96u 0 96.01u {20f/30n} 96.03u {20f/30n} 96.04u 0
+ 110u 0 110.01u {20f/30n} 110.03u {20f/30n} 110.04u 0
+ 111.2u 0 111.21u {20f/30n} 111.23u {20f/30n} 111.24u 0
+ 125u 0 125.01u {20f/30n} 125.03u {20f/30n} 125.04u 0
+ 126.5u 0 126.51u {20f/30n} 126.53u {20f/30n} 126.54u 0
+ 140u 0 140.01u {20f/30n} 140.03u {20f/30n} 140.04u 0
+ 142u 0 142.01u {20f/30n} 142.03u {20f/30n} 142.04u 0)
Xslice0 in0 cal test out0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vdd vddp vss slice
Cload0 out0 vss 10p
Xdisc0 out0 hit0 peak0 vth ib_disc0 vdd vss disc
Cw_hit0 hit0 vss 50f
Cw_peak0 peak0 vss 50f

* CHANNEL 1: 60 fC AT 50 KHZ
Cdet1 in1 vss 50p
Idark1 in1 vss {idark}
Vq1 in1 nq1 0
Iq1 nq1 vss pulse(0 {60f/30n} 5u 10n 10n 20n 20u 8)
Xslice1 in1 cal test out1 ib_csa1 ib_pz1 ib_int1_1 ib_int2_1 ib_buf1 vdd vddp vss slice
Cload1 out1 vss 10p
Xdisc1 out1 hit1 peak1 vth ib_disc1 vdd vss disc
Cw_hit1 hit1 vss 50f
Cw_peak1 peak1 vss 50f

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

.control
save v(out0) v(hit0) v(peak0) i(vq0) v(out1) v(xdisc1.base) v(hit1) i(vq1)
tran 5n 160u
let out = v(out0)
let hit = v(hit0)
let peak = v(peak0)
let iin = i(vq0)
set wr_singlescale
set wr_vecnames
wrdata disc_a.txt out hit peak iin
let out = v(out1)
let base = v(xdisc1.base)
let hit = v(hit1)
let iin = i(vq1)
wrdata disc_b.txt out base hit iin
.endc
.end
