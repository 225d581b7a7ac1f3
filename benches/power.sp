power bench: idle supply power from a transient
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
Cdet in vss 50p
Idark in vss {idark}

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
save v(vdd) v(vddp) i(vdd) i(vddp)
tran 10n 20u
let ptotal = -v(vdd)*i(vdd) - v(vddp)*i(vddp)
set wr_singlescale
set wr_vecnames
wrdata power.txt ptotal
.endc
.end
