array bench: eight channels with their discriminators, trims loaded through the register, and the array logic in Icarus
.include benches/array_circuit.inc
.include benches/array_load.inc

.control
save i(vq0) i(vq1) i(vq2) i(vq3) i(vq4) i(vq5) i(vq6) i(vq7) v(accept0) v(pileup0) v(accept1) v(pileup1) v(accept2) v(pileup2) v(accept3) v(pileup3) v(accept4) v(pileup4) v(accept5) v(pileup5) v(accept6) v(pileup6) v(accept7) v(pileup7)
save v(trim0_4) v(trim0_3) v(trim0_2) v(trim0_1) v(trim0_0) v(trim1_4) v(trim1_3) v(trim1_2) v(trim1_1) v(trim1_0) v(trim2_4) v(trim2_3) v(trim2_2) v(trim2_1) v(trim2_0) v(trim3_4) v(trim3_3) v(trim3_2) v(trim3_1) v(trim3_0) v(trim4_4) v(trim4_3) v(trim4_2) v(trim4_1) v(trim4_0) v(trim5_4) v(trim5_3) v(trim5_2) v(trim5_1) v(trim5_0) v(trim6_4) v(trim6_3) v(trim6_2) v(trim6_1) v(trim6_0) v(trim7_4) v(trim7_3) v(trim7_2) v(trim7_1) v(trim7_0)
* Newton's relative tolerance is 1e-3 here, not the project's 1e-4: at 1e-4 the transient took
* more than signoff's 30 minutes, and at 1e-3 it ran through at tt, slow and fast with every event
* classified right, in 1,040 s at tt (design notes, array transient too slow).
option reltol=1e-3
* The largest step is 40 ns, so every half period of the sine clock holds a time point.
tran 40n 35.5u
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

* TRIM PINS AT THE END
let last = length(time) - 1
let end_time = time[last,last]
let trim0_4 = v(trim0_4)[last,last]
let trim0_3 = v(trim0_3)[last,last]
let trim0_2 = v(trim0_2)[last,last]
let trim0_1 = v(trim0_1)[last,last]
let trim0_0 = v(trim0_0)[last,last]
let trim1_4 = v(trim1_4)[last,last]
let trim1_3 = v(trim1_3)[last,last]
let trim1_2 = v(trim1_2)[last,last]
let trim1_1 = v(trim1_1)[last,last]
let trim1_0 = v(trim1_0)[last,last]
let trim2_4 = v(trim2_4)[last,last]
let trim2_3 = v(trim2_3)[last,last]
let trim2_2 = v(trim2_2)[last,last]
let trim2_1 = v(trim2_1)[last,last]
let trim2_0 = v(trim2_0)[last,last]
let trim3_4 = v(trim3_4)[last,last]
let trim3_3 = v(trim3_3)[last,last]
let trim3_2 = v(trim3_2)[last,last]
let trim3_1 = v(trim3_1)[last,last]
let trim3_0 = v(trim3_0)[last,last]
let trim4_4 = v(trim4_4)[last,last]
let trim4_3 = v(trim4_3)[last,last]
let trim4_2 = v(trim4_2)[last,last]
let trim4_1 = v(trim4_1)[last,last]
let trim4_0 = v(trim4_0)[last,last]
let trim5_4 = v(trim5_4)[last,last]
let trim5_3 = v(trim5_3)[last,last]
let trim5_2 = v(trim5_2)[last,last]
let trim5_1 = v(trim5_1)[last,last]
let trim5_0 = v(trim5_0)[last,last]
let trim6_4 = v(trim6_4)[last,last]
let trim6_3 = v(trim6_3)[last,last]
let trim6_2 = v(trim6_2)[last,last]
let trim6_1 = v(trim6_1)[last,last]
let trim6_0 = v(trim6_0)[last,last]
let trim7_4 = v(trim7_4)[last,last]
let trim7_3 = v(trim7_3)[last,last]
let trim7_2 = v(trim7_2)[last,last]
let trim7_1 = v(trim7_1)[last,last]
let trim7_0 = v(trim7_0)[last,last]
setscale end_time
wrdata array_trims.txt trim0_4 trim0_3 trim0_2 trim0_1 trim0_0 trim1_4 trim1_3 trim1_2 trim1_1 trim1_0 trim2_4 trim2_3 trim2_2 trim2_1 trim2_0 trim3_4 trim3_3 trim3_2 trim3_1 trim3_0 trim4_4 trim4_3 trim4_2 trim4_1 trim4_0 trim5_4 trim5_3 trim5_2 trim5_1 trim5_0 trim6_4 trim6_3 trim6_2 trim6_1 trim6_0 trim7_4 trim7_3 trim7_2 trim7_1 trim7_0
.endc
.end
