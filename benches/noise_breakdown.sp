noise breakdown bench: each device's share of the integrated output noise at 50 pF and 10 pA
.include spice/csa.spice
.include spice/pz_stage.spice
.include spice/shaper.spice
.include spice/channel.spice
.include spice/slice.spice
.include benches/nodeset.inc

.param idark=10p
.param cdet=50p

* SUPPLIES
Vdd vdd 0 {vdd}
Vddp vddp 0 {vddp}
Vss vss 0 0

* DETECTOR
* The dark current's shot noise comes from a resistor of 2kT/(qI) to an AC ground at the
* input's own level, as in the noise bench.
Cdet in vss {cdet}
Idark in vss {idark}
Rshot in nshot r={2*1.380649e-23*(temper+273.15)/(1.602176634e-19*idark)}
Cshot nshot vss 1
Iq in vss dc 0 ac 1

* TEST PORTS IDLE
Rcal cal vss 50
Rtest test vss 1k

Xch in cal test out vdd vddp vss channel
Cload out vss 10p

.control
* One point per summary, so noise2 holds every source's integral over the noise bench's band.
noise v(out) Iq dec 20 10 100meg 1
setplot noise2
set filetype=ascii
write noise_terms.raw
.endc
.end
