charge-loss bench: charge left on the detector at the peak of the CSA output
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p
.param qsig=10f

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
Cdet in vss 50p
Idark in vss {idark}
Vq in nq 0
Iq nq vss pwl(0 0 2u 0 2.01u {qsig/30n} 2.03u {qsig/30n} 2.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
save v(in) v(xch.xslice.v1) i(vq)
tran 1n 5u 0 2n
let vin = v(in)
let v1 = v(xch.xslice.v1)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata chargeloss.txt vin v1 iin
.endc
.end
