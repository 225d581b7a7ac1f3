noise bench: ENC at 50 pF and 10 pA from .noise, gain from a 10 fC charge
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p
.param qcal=10f
.param cdet=50p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
* A current source is silent in .noise, so the dark current's shot noise 2qI comes
* from a resistor of 2kT/(qI) returned to an AC ground that sits at the input's
* own DC level and so carries no DC current.
Cdet in vss {cdet}
Idark in vss {idark}
Rshot in nshot r={2*1.380649e-23*(temper+273.15)/(1.602176634e-19*idark)}
Cshot nshot vss 1
Vq in nq 0
Iq nq vss dc 0 ac 1 pwl(0 0 2u 0 2.01u {qcal/30n} 2.03u {qcal/30n} 2.04u 0)

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
set wr_singlescale
set wr_vecnames

save v(out) i(vq)
tran 5n 8u
let out = v(out)
let iin = i(vq)
wrdata noise_gain.txt out iin

delete all
noise v(out) Iq dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
