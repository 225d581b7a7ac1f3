.subckt array8 in0 in1 in2 in3 in4 in5 in6 in7 cal test vth out0 out1 out2 out3 out4 out5 out6 out7 hit0 hit1 hit2 hit3 hit4 hit5 hit6 hit7 peak0 peak1 peak2 peak3 peak4 peak5 peak6 peak7
+ trim0_4 trim0_3 trim0_2 trim0_1 trim0_0
+ trim1_4 trim1_3 trim1_2 trim1_1 trim1_0
+ trim2_4 trim2_3 trim2_2 trim2_1 trim2_0
+ trim3_4 trim3_3 trim3_2 trim3_1 trim3_0
+ trim4_4 trim4_3 trim4_2 trim4_1 trim4_0
+ trim5_4 trim5_3 trim5_2 trim5_1 trim5_0
+ trim6_4 trim6_3 trim6_2 trim6_1 trim6_0
+ trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 vdd vddp vss

* SHARED BIAS
Xbias vbp vdd vss bias
Xtap0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vbp vdd bias_tap
Xtap1 ib_csa1 ib_pz1 ib_int1_1 ib_int2_1 ib_buf1 vbp vdd bias_tap
Xtap2 ib_csa2 ib_pz2 ib_int1_2 ib_int2_2 ib_buf2 vbp vdd bias_tap
Xtap3 ib_csa3 ib_pz3 ib_int1_3 ib_int2_3 ib_buf3 vbp vdd bias_tap
Xtap4 ib_csa4 ib_pz4 ib_int1_4 ib_int2_4 ib_buf4 vbp vdd bias_tap
Xtap5 ib_csa5 ib_pz5 ib_int1_5 ib_int2_5 ib_buf5 vbp vdd bias_tap
Xtap6 ib_csa6 ib_pz6 ib_int1_6 ib_int2_6 ib_buf6 vbp vdd bias_tap
Xtap7 ib_csa7 ib_pz7 ib_int1_7 ib_int2_7 ib_buf7 vbp vdd bias_tap
* Two taps feed the discriminators, and the last two outputs are tied off.
Xtapd0 ib_disc0 ib_disc1 ib_disc2 ib_disc3 ib_disc4 vbp vdd bias_tap
Xtapd1 ib_disc5 ib_disc6 ib_disc7 vdd vdd vbp vdd bias_tap

* CHANNELS
Xslice0 in0 cal test out0 ib_csa0 ib_pz0 ib_int1_0 ib_int2_0 ib_buf0 vdd vddp vss slice
Xdisc0 out0 hit0 peak0 vth trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 ib_disc0 vdd vss disc
Xslice1 in1 cal test out1 ib_csa1 ib_pz1 ib_int1_1 ib_int2_1 ib_buf1 vdd vddp vss slice
Xdisc1 out1 hit1 peak1 vth trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 ib_disc1 vdd vss disc
Xslice2 in2 cal test out2 ib_csa2 ib_pz2 ib_int1_2 ib_int2_2 ib_buf2 vdd vddp vss slice
Xdisc2 out2 hit2 peak2 vth trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 ib_disc2 vdd vss disc
Xslice3 in3 cal test out3 ib_csa3 ib_pz3 ib_int1_3 ib_int2_3 ib_buf3 vdd vddp vss slice
Xdisc3 out3 hit3 peak3 vth trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 ib_disc3 vdd vss disc
Xslice4 in4 cal test out4 ib_csa4 ib_pz4 ib_int1_4 ib_int2_4 ib_buf4 vdd vddp vss slice
Xdisc4 out4 hit4 peak4 vth trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 ib_disc4 vdd vss disc
Xslice5 in5 cal test out5 ib_csa5 ib_pz5 ib_int1_5 ib_int2_5 ib_buf5 vdd vddp vss slice
Xdisc5 out5 hit5 peak5 vth trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 ib_disc5 vdd vss disc
Xslice6 in6 cal test out6 ib_csa6 ib_pz6 ib_int1_6 ib_int2_6 ib_buf6 vdd vddp vss slice
Xdisc6 out6 hit6 peak6 vth trim6_4 trim6_3 trim6_2 trim6_1 trim6_0 ib_disc6 vdd vss disc
Xslice7 in7 cal test out7 ib_csa7 ib_pz7 ib_int1_7 ib_int2_7 ib_buf7 vdd vddp vss slice
Xdisc7 out7 hit7 peak7 vth trim7_4 trim7_3 trim7_2 trim7_1 trim7_0 ib_disc7 vdd vss disc

* WIRE LOAD ESTIMATES
Cw_vbp vbp vss 1p  ; across the array to ten taps
Cw_vth vth vss 500f  ; shared threshold pin and its route
Cw_hit0 hit0 vss 50f  ; to the logic
Cw_peak0 peak0 vss 50f
Cw_hit1 hit1 vss 50f  ; to the logic
Cw_peak1 peak1 vss 50f
Cw_hit2 hit2 vss 50f  ; to the logic
Cw_peak2 peak2 vss 50f
Cw_hit3 hit3 vss 50f  ; to the logic
Cw_peak3 peak3 vss 50f
Cw_hit4 hit4 vss 50f  ; to the logic
Cw_peak4 peak4 vss 50f
Cw_hit5 hit5 vss 50f  ; to the logic
Cw_peak5 peak5 vss 50f
Cw_hit6 hit6 vss 50f  ; to the logic
Cw_peak6 peak6 vss 50f
Cw_hit7 hit7 vss 50f  ; to the logic
Cw_peak7 peak7 vss 50f
Cw_trim0_4 trim0_4 vss 50f  ; from the logic
Cw_trim0_3 trim0_3 vss 50f
Cw_trim0_2 trim0_2 vss 50f
Cw_trim0_1 trim0_1 vss 50f
Cw_trim0_0 trim0_0 vss 50f
Cw_trim1_4 trim1_4 vss 50f  ; from the logic
Cw_trim1_3 trim1_3 vss 50f
Cw_trim1_2 trim1_2 vss 50f
Cw_trim1_1 trim1_1 vss 50f
Cw_trim1_0 trim1_0 vss 50f
Cw_trim2_4 trim2_4 vss 50f  ; from the logic
Cw_trim2_3 trim2_3 vss 50f
Cw_trim2_2 trim2_2 vss 50f
Cw_trim2_1 trim2_1 vss 50f
Cw_trim2_0 trim2_0 vss 50f
Cw_trim3_4 trim3_4 vss 50f  ; from the logic
Cw_trim3_3 trim3_3 vss 50f
Cw_trim3_2 trim3_2 vss 50f
Cw_trim3_1 trim3_1 vss 50f
Cw_trim3_0 trim3_0 vss 50f
Cw_trim4_4 trim4_4 vss 50f  ; from the logic
Cw_trim4_3 trim4_3 vss 50f
Cw_trim4_2 trim4_2 vss 50f
Cw_trim4_1 trim4_1 vss 50f
Cw_trim4_0 trim4_0 vss 50f
Cw_trim5_4 trim5_4 vss 50f  ; from the logic
Cw_trim5_3 trim5_3 vss 50f
Cw_trim5_2 trim5_2 vss 50f
Cw_trim5_1 trim5_1 vss 50f
Cw_trim5_0 trim5_0 vss 50f
Cw_trim6_4 trim6_4 vss 50f  ; from the logic
Cw_trim6_3 trim6_3 vss 50f
Cw_trim6_2 trim6_2 vss 50f
Cw_trim6_1 trim6_1 vss 50f
Cw_trim6_0 trim6_0 vss 50f
Cw_trim7_4 trim7_4 vss 50f  ; from the logic
Cw_trim7_3 trim7_3 vss 50f
Cw_trim7_2 trim7_2 vss 50f
Cw_trim7_1 trim7_1 vss 50f
Cw_trim7_0 trim7_0 vss 50f
.ends array8
