array bench: eight channels with their discriminators and the pile-up logic in Icarus
.include spice/channel.spice
.include spice/slice.spice
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/array8.spice
.include benches/nodeset_array.inc

* KLU solves the eight-channel matrix about a fifth faster. The deck has no noise analysis,
* which KLU would break.
.option klu

.param idark=10p
.param vth_design=1.2

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* THRESHOLD PIN
Vvth vthsrc 0 {vth_design}
Rvth vthsrc vth 1k

* DETECTORS AND CHARGES
* Every charge is 30 ns long. The scenario and its expected flags are in benches/array_events.csv,
* which the post script checks against the currents seen here. Channel 7 carries 60 fC at 50 kHz,
* with 4 fC half a period after the first.
Cdet0 in0 vss 50p
Idark0 in0 vss {idark}
Vq0 in0 nq0 0
Iq0 nq0 vss pwl(0 0
+ 2u 0 2.01u {4f/30n} 2.03u {4f/30n} 2.04u 0)
Cdet1 in1 vss 50p
Idark1 in1 vss {idark}
Vq1 in1 nq1 0
Iq1 nq1 vss pwl(0 0
+ 2u 0 2.01u {20f/30n} 2.03u {20f/30n} 2.04u 0
+ 5u 0 5.01u {20f/30n} 5.03u {20f/30n} 5.04u 0
+ 14u 0 14.01u {20f/30n} 14.03u {20f/30n} 14.04u 0
+ 16u 0 16.01u {20f/30n} 16.03u {20f/30n} 16.04u 0)
Cdet2 in2 vss 50p
Idark2 in2 vss {idark}
Vq2 in2 nq2 0
Iq2 nq2 vss pwl(0 0
+ 2u 0 2.01u {20f/30n} 2.03u {20f/30n} 2.04u 0
+ 7u 0 7.01u {20f/30n} 7.03u {20f/30n} 7.04u 0)
Cdet3 in3 vss 50p
Idark3 in3 vss {idark}
Vq3 in3 nq3 0
Iq3 nq3 vss pwl(0 0
+ 2u 0 2.01u {20f/30n} 2.03u {20f/30n} 2.04u 0
+ 10u 0 10.01u {20f/30n} 10.03u {20f/30n} 10.04u 0)
Cdet4 in4 vss 50p
Idark4 in4 vss {idark}
Vq4 in4 nq4 0
Iq4 nq4 vss pwl(0 0
+ 2u 0 2.01u {60f/30n} 2.03u {60f/30n} 2.04u 0
+ 12u 0 12.01u {30f/30n} 12.03u {30f/30n} 12.04u 0)
Cdet5 in5 vss 50p
Idark5 in5 vss {idark}
Vq5 in5 nq5 0
Iq5 nq5 vss pwl(0 0
+ 2u 0 2.01u {10f/30n} 2.03u {10f/30n} 2.04u 0
+ 3.5u 0 3.51u {10f/30n} 3.53u {10f/30n} 3.54u 0
+ 12u 0 12.01u {30f/30n} 12.03u {30f/30n} 12.04u 0)
Cdet6 in6 vss 50p
Idark6 in6 vss {idark}
Vq6 in6 nq6 0
Iq6 nq6 vss pwl(0 0
+ 2u 0 2.01u {4f/30n} 2.03u {4f/30n} 2.04u 0
+ 12u 0 12.01u {30f/30n} 12.03u {30f/30n} 12.04u 0)
Cdet7 in7 vss 50p
Idark7 in7 vss {idark}
Vq7 in7 nq7 0
Iq7 nq7 vss pwl(0 0
+ 2u 0 2.01u {60f/30n} 2.03u {60f/30n} 2.04u 0
+ 12u 0 12.01u {4f/30n} 12.03u {4f/30n} 12.04u 0
+ 22u 0 22.01u {60f/30n} 22.03u {60f/30n} 22.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xarray in0 in1 in2 in3 in4 in5 in6 in7 cal test vth out0 out1 out2 out3 out4 out5 out6 out7
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7
+ peak0 peak1 peak2 peak3 peak4 peak5 peak6 peak7 vdd vddp vss array8
Cload0 out0 vss 10p
Cload1 out1 vss 10p
Cload2 out2 vss 10p
Cload3 out3 vss 10p
Cload4 out4 vss 10p
Cload5 out5 vss 10p
Cload6 out6 vss 10p
Cload7 out7 vss 10p

* CLOCK AND RESET
* The 10 MHz clock is a sine through 100 ohm, which crosses the logic's threshold in about 10 ns.
* A pulse source would set four breakpoints a period, and its restarts took most of the time
* points of a run. The clock node has no capacitor, because the logic's input is the bridge alone.
Vclk clksrc 0 sin({vdd/2} {vdd/2} 10meg 0 0 -90)
Rclk clksrc clk 100
Vrst rstsrc 0 pwl(0 0 0.5u 0 0.502u {vdd})
Rrst rstsrc rst_n 100
Crst rst_n vss 50f

* LOGIC
* d_cosim lists a vector's bits from the top one down, so in[17] (rst_n) comes first.
* One threshold at half the supply, because an input between two thresholds reads X, and Icarus
* takes 0 to X and X to 1 as two rising clock edges.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
* d_cosim cannot undo a step. Its 50 ns output delay is longer than the largest time step, so a
* flag never has to cut a step back, which ends in a time reversal in Icarus.
.model pileup_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pileup_cosim.vvp"] delay=50n
Ain [rst_n clk peak7 peak6 peak5 peak4 peak3 peak2 peak1 peak0 hit7 hit6 hit5 hit4 hit3 hit2 hit1 hit0]
+ [rst_n_d clk_d peak7_d peak6_d peak5_d peak4_d peak3_d peak2_d peak1_d peak0_d hit7_d hit6_d hit5_d hit4_d hit3_d hit2_d hit1_d hit0_d] logic_in
Alogic [rst_n_d clk_d peak7_d peak6_d peak5_d peak4_d peak3_d peak2_d peak1_d peak0_d hit7_d hit6_d hit5_d hit4_d hit3_d hit2_d hit1_d hit0_d]
+ [pileup7_d pileup6_d pileup5_d pileup4_d pileup3_d pileup2_d pileup1_d pileup0_d accept7_d accept6_d accept5_d accept4_d accept3_d accept2_d accept1_d accept0_d] pileup_logic
Aout [pileup7_d pileup6_d pileup5_d pileup4_d pileup3_d pileup2_d pileup1_d pileup0_d accept7_d accept6_d accept5_d accept4_d accept3_d accept2_d accept1_d accept0_d]
+ [pileup7 pileup6 pileup5 pileup4 pileup3 pileup2 pileup1 pileup0 accept7 accept6 accept5 accept4 accept3 accept2 accept1 accept0] logic_out

.control
save i(vq0) i(vq1) i(vq2) i(vq3) i(vq4) i(vq5) i(vq6) i(vq7) v(accept0) v(pileup0) v(accept1) v(pileup1) v(accept2) v(pileup2) v(accept3) v(pileup3) v(accept4) v(pileup4) v(accept5) v(pileup5) v(accept6) v(pileup6) v(accept7) v(pileup7)
* The largest step is 40 ns, so every half period of the sine clock holds a time point.
tran 40n 30.5u
rusage totiter traniter tranpoints tranaccept tranrejected time
let iin0 = i(vq0)
let iin1 = i(vq1)
let iin2 = i(vq2)
let iin3 = i(vq3)
let iin4 = i(vq4)
let iin5 = i(vq5)
let iin6 = i(vq6)
let iin7 = i(vq7)
let accept0 = v(accept0)
let pileup0 = v(pileup0)
let accept1 = v(accept1)
let pileup1 = v(pileup1)
let accept2 = v(accept2)
let pileup2 = v(pileup2)
let accept3 = v(accept3)
let pileup3 = v(pileup3)
let accept4 = v(accept4)
let pileup4 = v(pileup4)
let accept5 = v(accept5)
let pileup5 = v(pileup5)
let accept6 = v(accept6)
let pileup6 = v(pileup6)
let accept7 = v(accept7)
let pileup7 = v(pileup7)
set wr_singlescale
set wr_vecnames
wrdata array.txt iin0 iin1 iin2 iin3 iin4 iin5 iin6 iin7 accept0 accept1 accept2 accept3 accept4 accept5 accept6 accept7 pileup0 pileup1 pileup2 pileup3 pileup4 pileup5 pileup6 pileup7
.endc
.end
