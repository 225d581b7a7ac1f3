supply bench: output charge per mV step on vddp and on vdd
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p
.param qsig=10f
.param vstep=1m

* SUPPLIES
* Steps with a 10 ns edge, vddp first and vdd later.
Vdd vdd 0 pwl(0 {vdd} 22u {vdd} 22.01u {vdd+vstep})
Vddp vddp 0 pwl(0 {vddp} 12u {vddp} 12.01u {vddp+vstep})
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
save v(out) v(vdd) v(vddp) i(vq)
tran 5n 32u
let out = v(out)
let iin = i(vq)
set wr_singlescale
set wr_vecnames
wrdata supply.txt out iin vddp vdd
.endc
.end
