.subckt bias vbp vdd vss

* BETA MULTIPLIER
* The degeneration is a triode nfet whose overdrive comes from a strong-inversion
* diode on the same reference, so the current goes as mu Cox UT^2 and follows no
* poly resistor. A weak-inversion gm then stays within about 10 % over the corners.
xn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32 $ unit, weak inversion at 5 uA; l=2 flattens gm over temperature against l=4
xn2 ncas vbn vsr vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=32 ad=92.8 as=92.8 pd=658.56 ps=658.56 $ eight units
xc2 vbp vg3 ncas vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode, so DIBL of xn2 no longer moves the current with vdd
xr1 vsr vg3 vss vss sky130_fd_pr__nfet_01v8 w=4.85 l=4 ad=1.41 as=1.41 pd=10.28 ps=10.28 $ triode at 70 mV, sets 5 uA; the current goes as w^3 here
xn4 vg3 vg3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=3.4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, about 0.3 V of overdrive for xr1
xp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ long against channel-length modulation
xp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ matches xp1 and the outputs
xp3 vg3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=4 nf=4 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ feeds xn4

* START-UP
* xs3 pulls vbp down while vg3 is low, so that the mirrors open the cascode and the triode
* device together. vg3 sits 0.3 V above the nfet threshold once the core conducts,
* so xs2 then holds start low, and the long xs1 leaves under 0.2 uA flowing.
xs1 start vg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.76 ps=1.76 $ weak pull-up; at W under 0.55 um and L over 8 um the ss model has a negative pclm
xs2 start vg3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overrides xs1 by far once vg3 is up
xs3 vbp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ injector

.ends bias
