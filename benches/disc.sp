discriminator bench: threshold, walk and pair resolution on one channel, follower and hold at 50 kHz on another
.include spice/channel.spice
.include spice/slice.spice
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

* TRIM PINS
* Word 0, the middle code, on both discriminators.
Vtrim0 trimsrc0 0 0
Rtrim4 trimsrc0 trim4 1k
Rtrim3 trimsrc0 trim3 1k
Rtrim2 trimsrc0 trim2 1k
Rtrim1 trimsrc0 trim1 1k
Rtrim0 trimsrc0 trim0 1k

* SHARED BIAS
Xbias vbp vdd vss bias
Xtap0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vbp vdd bias_tap
Xtap1 ib_csa1 ib_pz1 ib_int1_1 ib_int2_1 ib_buf1 vbp vdd bias_tap
Xtapd0 ib_disc0 ib_disc1 vdd vdd vdd vbp vdd bias_tap

* CHANNEL 0: ISOLATED CHARGES AND PAIRS
* A charge near threshold, 10 fC and 60 fC, then pairs of 20 fC 0.6 us to 2 us apart, 12 us
* after one another.
Cdet0 in0 vss 50p
Idark0 in0 vss {idark}
Vq0 in0 nq0 0
Iq0 nq0 vss pwl(0 0
+ 5u 0 5.01u {qnear/30n} 5.03u {qnear/30n} 5.04u 0
+ 17u 0 17.01u {10f/30n} 17.03u {10f/30n} 17.04u 0
+ 29u 0 29.01u {60f/30n} 29.03u {60f/30n} 29.04u 0
+ 41u 0 41.01u {20f/30n} 41.03u {20f/30n} 41.04u 0
+ 41.6u 0 41.61u {20f/30n} 41.63u {20f/30n} 41.64u 0
+ 53u 0 53.01u {20f/30n} 53.03u {20f/30n} 53.04u 0
+ 53.8u 0 53.81u {20f/30n} 53.83u {20f/30n} 53.84u 0
+ 65u 0 65.01u {20f/30n} 65.03u {20f/30n} 65.04u 0
+ 66u 0 66.01u {20f/30n} 66.03u {20f/30n} 66.04u 0
+ 77u 0 77.01u {20f/30n} 77.03u {20f/30n} 77.04u 0
+ 78.1u 0 78.11u {20f/30n} 78.13u {20f/30n} 78.14u 0
+ 89u 0 89.01u {20f/30n} 89.03u {20f/30n} 89.04u 0
+ 90.2u 0 90.21u {20f/30n} 90.23u {20f/30n} 90.24u 0
+ 101u 0 101.01u {20f/30n} 101.03u {20f/30n} 101.04u 0
+ 102.3u 0 102.31u {20f/30n} 102.33u {20f/30n} 102.34u 0
+ 113u 0 113.01u {20f/30n} 113.03u {20f/30n} 113.04u 0
+ 114.4u 0 114.41u {20f/30n} 114.43u {20f/30n} 114.44u 0
+ 125u 0 125.01u {20f/30n} 125.03u {20f/30n} 125.04u 0
+ 126.5u 0 126.51u {20f/30n} 126.53u {20f/30n} 126.54u 0
+ 137u 0 137.01u {20f/30n} 137.03u {20f/30n} 137.04u 0
+ 139u 0 139.01u {20f/30n} 139.03u {20f/30n} 139.04u 0)
Xslice0 in0 cal test out0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vdd vddp vss slice
Cload0 out0 vss 10p
Xdisc0 out0 hit0 peak0 vth trim4 trim3 trim2 trim1 trim0 ib_disc0 vdd vss disc
Cw_hit0 hit0 vss 50f
Cw_peak0 peak0 vss 50f

* CHANNEL 1: 60 fC AT 50 KHZ, THEN 3 fC 5 us AFTER THE LAST
Cdet1 in1 vss 50p
Idark1 in1 vss {idark}
Vq1 in1 nq1 0
Iq1 nq1 vss pulse(0 {60f/30n} 5u 10n 10n 20n 20u 7)
Iq1s nq1 vss pwl(0 0 130u 0 130.01u {3f/30n} 130.03u {3f/30n} 130.04u 0)
Xslice1 in1 cal test out1 ib_csa1 ib_pz1 ib_int1_1 ib_int2_1 ib_buf1 vdd vddp vss slice
Cload1 out1 vss 10p
Xdisc1 out1 hit1 peak1 vth trim4 trim3 trim2 trim1 trim0 ib_disc1 vdd vss disc
Cw_hit1 hit1 vss 50f
Cw_peak1 peak1 vss 50f

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

.control
save v(out0) v(hit0) v(peak0) i(vq0) v(out1) v(xdisc1.base) v(hit1) v(peak1) i(vq1)
tran 20n 150u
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
let peak = v(peak1)
let iin = i(vq1)
wrdata disc_b.txt out base hit peak iin
.endc
.end
