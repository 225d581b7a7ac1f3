bias start-up from a linear supply ramp

.param tramp=1u
.param tstop={tramp+60u}
.param tstep={tstop/20000}

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 {tramp} {vdd})

xbias vbp vdd 0 bias
xtap ib_csa ib_pz ib_int1 ib_int2 ib_buf vbp vdd bias_tap

* DIODE LOADS
vsense ib_csa load_csa 0
xload_csa load_csa load_csa 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_pz ib_pz ib_pz 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_int1 ib_int1 ib_int1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_int2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.tran {tstep} {tstop} 0 {tstep}
.save v(vdd) i(vsense)

.control
set wr_singlescale
set wr_vecnames
run
let ib = i(vsense)
wrdata startup.txt vdd ib
.endc

.end
