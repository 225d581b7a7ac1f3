rate bench: five 60 fC charges 10 us apart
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
Iq nq vss pwl(0 0 2u 0 2.01u {qsig/30n} 2.03u {qsig/30n} 2.04u 0
+ 12u 0 12.01u {qsig/30n} 12.03u {qsig/30n} 12.04u 0
+ 22u 0 22.01u {qsig/30n} 22.03u {qsig/30n} 22.04u 0
+ 32u 0 32.01u {qsig/30n} 32.03u {qsig/30n} 32.04u 0
+ 42u 0 42.01u {qsig/30n} 42.03u {qsig/30n} 42.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
save v(out) v(xch.xslice.v1) v(vdd) i(vq)
tran 5n 52u
let out = v(out)
let v1 = v(xch.xslice.v1)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata rate.txt out v1 vdd iin
.endc
.end
