.include spice/channel.spice
.include spice/slice.spice
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/array8.spice
.include benches/nodeset_array.inc

* The array decks use ngspice's default Sparse 1.3 solver. With KLU, the deck with the held,
* trimmed discriminator stopped on a time step too small at 7.3 us, after sqrt errors in the
* body of a threshold resistor (xdisc4.xrh) while channel 4 took 60 fC, and Sparse ran the same
* 10 us through (design notes, array transient too slow).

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
* which the post script checks against the currents seen here. The charges start at 7 us, after
* the trim load has taken effect at about 5.5 us. Channel 7 carries 60 fC at 50 kHz, with 4 fC half
* a period after the first, and channel 0 takes 3 fC 5 us after 60 fC, while its discriminator
* still holds the baseline.
Cdet0 in0 vss 50p
Idark0 in0 vss {idark}
Vq0 in0 nq0 0
Iq0 nq0 vss pwl(0 0
+ 7u 0 7.01u {4f/30n} 7.03u {4f/30n} 7.04u 0
+ 17u 0 17.01u {60f/30n} 17.03u {60f/30n} 17.04u 0
+ 22u 0 22.01u {3f/30n} 22.03u {3f/30n} 22.04u 0)
Cdet1 in1 vss 50p
Idark1 in1 vss {idark}
Vq1 in1 nq1 0
Iq1 nq1 vss pwl(0 0
+ 7u 0 7.01u {20f/30n} 7.03u {20f/30n} 7.04u 0
+ 10u 0 10.01u {20f/30n} 10.03u {20f/30n} 10.04u 0
+ 19u 0 19.01u {20f/30n} 19.03u {20f/30n} 19.04u 0
+ 21u 0 21.01u {20f/30n} 21.03u {20f/30n} 21.04u 0)
Cdet2 in2 vss 50p
Idark2 in2 vss {idark}
Vq2 in2 nq2 0
Iq2 nq2 vss pwl(0 0
+ 7u 0 7.01u {20f/30n} 7.03u {20f/30n} 7.04u 0
+ 12u 0 12.01u {20f/30n} 12.03u {20f/30n} 12.04u 0)
Cdet3 in3 vss 50p
Idark3 in3 vss {idark}
Vq3 in3 nq3 0
Iq3 nq3 vss pwl(0 0
+ 7u 0 7.01u {20f/30n} 7.03u {20f/30n} 7.04u 0
+ 15u 0 15.01u {20f/30n} 15.03u {20f/30n} 15.04u 0)
Cdet4 in4 vss 50p
Idark4 in4 vss {idark}
Vq4 in4 nq4 0
Iq4 nq4 vss pwl(0 0
+ 7u 0 7.01u {60f/30n} 7.03u {60f/30n} 7.04u 0
+ 17u 0 17.01u {30f/30n} 17.03u {30f/30n} 17.04u 0)
Cdet5 in5 vss 50p
Idark5 in5 vss {idark}
Vq5 in5 nq5 0
Iq5 nq5 vss pwl(0 0
+ 7u 0 7.01u {10f/30n} 7.03u {10f/30n} 7.04u 0
+ 8.5u 0 8.51u {10f/30n} 8.53u {10f/30n} 8.54u 0
+ 17u 0 17.01u {30f/30n} 17.03u {30f/30n} 17.04u 0)
Cdet6 in6 vss 50p
Idark6 in6 vss {idark}
Vq6 in6 nq6 0
Iq6 nq6 vss pwl(0 0
+ 7u 0 7.01u {4f/30n} 7.03u {4f/30n} 7.04u 0
+ 17u 0 17.01u {30f/30n} 17.03u {30f/30n} 17.04u 0)
Cdet7 in7 vss 50p
Idark7 in7 vss {idark}
Vq7 in7 nq7 0
Iq7 nq7 vss pwl(0 0
+ 7u 0 7.01u {60f/30n} 7.03u {60f/30n} 7.04u 0
+ 17u 0 17.01u {4f/30n} 17.03u {4f/30n} 17.04u 0
+ 27u 0 27.01u {60f/30n} 27.03u {60f/30n} 27.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xarray in0 in1 in2 in3 in4 in5 in6 in7 cal test vth out0 out1 out2 out3 out4 out5 out6 out7
+ hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7
+ peak0 peak1 peak2 peak3 peak4 peak5 peak6 peak7
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ trim6_4 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 vdd vddp vss array8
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
* The clock rises through its threshold at 25 ns and every 100 ns after.
Vclk clksrc 0 sin({vdd/2} {vdd/2} 10meg 0 0 -90)
Rclk clksrc clk 100
Vrst rstsrc 0 pwl(0 0 0.5u 0 0.502u {vdd})
Rrst rstsrc rst_n 100
Crst rst_n vss 50f

* CONFIGURATION
* The deck's own sources Vcfg_enable (enablesrc) and Vcfg_data (datasrc) change 75 ns after a rising
* clock crossing, half a period away from the sampling edges, and only where a bit changes.
Rcfg_enable enablesrc cfg_enable 100
Rcfg_data datasrc cfg_data 100

* LOGIC
* d_cosim takes the input vector from its top bit down, so in[19] (cfg_data) comes first, and the
* outputs port by port in the order of the wrapper, each from its top bit down.
* One threshold at half the supply, because an input between two thresholds reads X, and Icarus
* takes 0 to X and X to 1 as two rising clock edges.
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=5n t_fall=5n
* Trim words are two's complement, so the pins low while the logic's outputs are unknown, as in
* the operating point, give the middle code.
.model trim_out dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=5n t_fall=5n
* d_cosim cannot undo a step. Its 50 ns output delay is longer than the largest time step, so a
* flag never has to cut a step back, which ends in a time reversal in Icarus.
.model array_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/logic_cosim.vvp"] delay=50n
Ain [cfg_data cfg_enable rst_n clk peak7 peak6 peak5 peak4 peak3 peak2 peak1 peak0 hit7 hit6 hit5 hit4 hit3 hit2 hit1 hit0]
+ [cfg_data_d cfg_enable_d rst_n_d clk_d peak7_d peak6_d peak5_d peak4_d peak3_d peak2_d peak1_d peak0_d
+ hit7_d hit6_d hit5_d hit4_d hit3_d hit2_d hit1_d hit0_d] logic_in
Alogic [cfg_data_d cfg_enable_d rst_n_d clk_d peak7_d peak6_d peak5_d peak4_d peak3_d peak2_d peak1_d peak0_d
+ hit7_d hit6_d hit5_d hit4_d hit3_d hit2_d hit1_d hit0_d]
+ [pileup7_d pileup6_d pileup5_d pileup4_d pileup3_d pileup2_d pileup1_d pileup0_d
+ accept7_d accept6_d accept5_d accept4_d accept3_d accept2_d accept1_d accept0_d
+ trim7_4_d trim7_3_d trim7_2_d trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d trim6_1_d trim6_0_d
+ trim5_4_d trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_4_d trim4_3_d trim4_2_d trim4_1_d trim4_0_d
+ trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trim0_4_d trim0_3_d trim0_2_d trim0_1_d trim0_0_d
+ cfg_readback_d] array_logic
Aout [pileup7_d pileup6_d pileup5_d pileup4_d pileup3_d pileup2_d pileup1_d pileup0_d
+ accept7_d accept6_d accept5_d accept4_d accept3_d accept2_d accept1_d accept0_d]
+ [pileup7 pileup6 pileup5 pileup4 pileup3 pileup2 pileup1 pileup0
+ accept7 accept6 accept5 accept4 accept3 accept2 accept1 accept0] logic_out
* The register's outputs reach the trim pins through 1 kohm, an estimate of its drivers and
* routes. A bridge straight on the gates cost about ten times the Newton iterations a step.
Atrim [trim7_4_d trim7_3_d trim7_2_d trim7_1_d trim7_0_d trim6_4_d trim6_3_d trim6_2_d trim6_1_d trim6_0_d
+ trim5_4_d trim5_3_d trim5_2_d trim5_1_d trim5_0_d trim4_4_d trim4_3_d trim4_2_d trim4_1_d trim4_0_d
+ trim3_4_d trim3_3_d trim3_2_d trim3_1_d trim3_0_d trim2_4_d trim2_3_d trim2_2_d trim2_1_d trim2_0_d
+ trim1_4_d trim1_3_d trim1_2_d trim1_1_d trim1_0_d trim0_4_d trim0_3_d trim0_2_d trim0_1_d trim0_0_d]
+ [trim7_4_out trim7_3_out trim7_2_out trim7_1_out trim7_0_out trim6_4_out trim6_3_out trim6_2_out trim6_1_out trim6_0_out
+ trim5_4_out trim5_3_out trim5_2_out trim5_1_out trim5_0_out trim4_4_out trim4_3_out trim4_2_out trim4_1_out trim4_0_out
+ trim3_4_out trim3_3_out trim3_2_out trim3_1_out trim3_0_out trim2_4_out trim2_3_out trim2_2_out trim2_1_out trim2_0_out
+ trim1_4_out trim1_3_out trim1_2_out trim1_1_out trim1_0_out trim0_4_out trim0_3_out trim0_2_out trim0_1_out trim0_0_out] trim_out
Rtrim0_4 trim0_4_out trim0_4 1k
Rtrim0_3 trim0_3_out trim0_3 1k
Rtrim0_2 trim0_2_out trim0_2 1k
Rtrim0_1 trim0_1_out trim0_1 1k
Rtrim0_0 trim0_0_out trim0_0 1k
Rtrim1_4 trim1_4_out trim1_4 1k
Rtrim1_3 trim1_3_out trim1_3 1k
Rtrim1_2 trim1_2_out trim1_2 1k
Rtrim1_1 trim1_1_out trim1_1 1k
Rtrim1_0 trim1_0_out trim1_0 1k
Rtrim2_4 trim2_4_out trim2_4 1k
Rtrim2_3 trim2_3_out trim2_3 1k
Rtrim2_2 trim2_2_out trim2_2 1k
Rtrim2_1 trim2_1_out trim2_1 1k
Rtrim2_0 trim2_0_out trim2_0 1k
Rtrim3_4 trim3_4_out trim3_4 1k
Rtrim3_3 trim3_3_out trim3_3 1k
Rtrim3_2 trim3_2_out trim3_2 1k
Rtrim3_1 trim3_1_out trim3_1 1k
Rtrim3_0 trim3_0_out trim3_0 1k
Rtrim4_4 trim4_4_out trim4_4 1k
Rtrim4_3 trim4_3_out trim4_3 1k
Rtrim4_2 trim4_2_out trim4_2 1k
Rtrim4_1 trim4_1_out trim4_1 1k
Rtrim4_0 trim4_0_out trim4_0 1k
Rtrim5_4 trim5_4_out trim5_4 1k
Rtrim5_3 trim5_3_out trim5_3 1k
Rtrim5_2 trim5_2_out trim5_2 1k
Rtrim5_1 trim5_1_out trim5_1 1k
Rtrim5_0 trim5_0_out trim5_0 1k
Rtrim6_4 trim6_4_out trim6_4 1k
Rtrim6_3 trim6_3_out trim6_3 1k
Rtrim6_2 trim6_2_out trim6_2 1k
Rtrim6_1 trim6_1_out trim6_1 1k
Rtrim6_0 trim6_0_out trim6_0 1k
Rtrim7_4 trim7_4_out trim7_4 1k
Rtrim7_3 trim7_3_out trim7_3 1k
Rtrim7_2 trim7_2_out trim7_2 1k
Rtrim7_1 trim7_1_out trim7_1 1k
Rtrim7_0 trim7_0_out trim7_0 1k

