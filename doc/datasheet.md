# drumlin-charge readout channel

The channel turns the charge of one photodiode pixel into a negative-going voltage pulse of about 10 mV/fC with a peaking time near 1 us. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po of SKY130 and runs from 1.7 V to 1.9 V at 0 C to 70 C.

Every figure here comes from simulations with the CSA core as its extracted layout and the other blocks as schematics with estimated wire loads. None is from the Python model, which does not exist yet. The rows of the specification come from the whole run `signoff run signoff/channel.toml` of `.ci/run` on a clean clone, as listed in the README. The other figures name the bench they come from, run with `signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0` on the same netlists. The plots are drawn by doc/make_plots.py (`make plots`) from the pulse, linearity and noise benches, and the layout plot by layout/plot.py.

## Pins

| pin | direction | function |
|---|---|---|
| in | input | detector cathode, 50 pF with up to 10 pA of dark current |
| cal | input | test-injection voltage, driven through 50 ohm |
| test | input | high connects cal to the 0.5 pF injection capacitor |
| out | output | shaped pulse, baseline at vref, drives 10 pF |
| vdd | supply | 1.7 V to 1.9 V |
| vddp | supply | input device and its replica, at the same level as vdd |
| vss | ground | |

## Operation

Collected electrons step the CSA output up by about 1 mV/fC. The output rests at vref, which sits at the CSA input level (0.85 V at slow, 1.04 V at tt, 1.26 V at fast, from the channel's operating points in benches/nodeset.inc), and swings down by the signal. A 60 fC charge takes the output down by about 580 mV at tt (linearity bench). The channel is DC coupled, so the output returns to its resting level after each pulse. Its average over time falls by about 13 mV per nA of signal current (-40.4 mV at tt for 60 fC at 50 kHz, steady bench), but the resting level between pulses does not move.

Every amplifier is biased from one reference whose current goes as mu Cox UT^2 and follows no poly resistor, so the CSA rise and the opamp poles do not spread with the resistor corner. The reference delivers 10.2 uA to 10.8 uA over the corners (startup bench).

While the supply rises, a power-on bypass shorts the CSA's bias filters and its feedback capacitor. A slope detector on vdd holds it, so it lets go only after the supply has stopped rising, about 60 us after a 10 us ramp and 35 us after a 1 ms ramp at every corner. The output is then settled within 2 mV of its resting level as follows (function bench, 10 pA of dark current).

| supply ramp | slow | tt | fast |
|---|---|---|---|
| 10 us, charge at 300 us (`--at tramp=10u --at tcharge=300u`) | 61.8 us | 60.5 us | 61.4 us |
| 1 ms (project row lock_slow_ramp) | 87.7 us | 85.0 us | 84.3 us |

The times are counted from the supply reaching 95 % of its final value.

For production test, test is raised while cal sits at vss, cal is then ramped slowly to its idle level, and a falling step on cal puts 0.5 pF times the step on the input. With the detector attached, the test-mode gain agrees with the detector gain within 0.058 % at tt. A wafer tester has no detector on the pin, and on a bare input the CSA rises faster, so the pulse loses less to ballistic deficit. The bare-input test-mode gain, with the charge taken as the drawn 0.5 pF times the step, reads as follows against the detector-path gain with 50 pF (testmode bench). At slow and fast most of the difference is the MIM corner of the injection capacitor, which the second line takes out by comparing with the test-mode gain of the channel with 50 pF attached (derived from the bench's bare_vs_det_pct and err_det_pct).

| bare-input test-mode gain | slow | tt | fast |
|---|---|---|---|
| against the detector path with 50 pF | +20.9 % | +6.97 % | -2.77 % |
| against the test-mode gain with 50 pF attached | +5.9 % | +6.95 % | +10.5 % |

## Characteristics

| parameter | slow | tt | fast | unit |
|---|---|---|---|---|
| charge gain | 8.70 | 9.58 | 10.31 | mV/fC |
| peaking time | 1.183 | 0.984 | 0.810 | us |
| ENC at 50 pF and 10 pA | 1106 | 1220 | 1411 | e rms |
| INL, 1 fC to 60 fC | 0.115 | 0.060 | 0.068 | % |
| output 7 us after 60 fC, share of the peak | 0.125 | 0.122 | 0.155 | % |
| charge left on the detector at the CSA output peak, 10 fC and 60 fC | 1.70 | 1.28 | 1.58 | % |
| amplitude change over five 60 fC charges 10 us apart | 1.11 | 0.57 | 0.57 | % |
| CSA headroom at a steady 50 kHz of 60 fC | 741 | 655 | 532 | mV |
| idle power | | 1.209 | | mW |
| output charge per mV step on vddp (supply bench) | | 53.2 | | fC |
| output charge per mV step on vdd (supply bench) | | 0.03 | | fC |

Slow is ss at 1.7 V and 0 C with high resistors and capacitors, and fast is ff at 1.9 V and 70 C with low ones. ENC is the rms of the output noise from .noise, integrated from 10 Hz to 100 MHz, over the charge gain. Below 10 kHz lies 8.2 % of that noise power at tt (noise bench), flicker noise that reaches the DC-coupled output.

The peaking time grows with the detector capacitance, because the CSA's rise is Ct over its gm. At tt (`signoff sim pulse --at cdet=...`):

| detector capacitance | 10 pF | 25 pF | 50 pF | 75 pF | 100 pF |
|---|---|---|---|---|---|
| peaking time | 0.892 us | 0.928 us | 0.984 us | 1.034 us | 1.079 us |
| charge gain | 10.13 mV/fC | 9.94 mV/fC | 9.58 mV/fC | 9.20 mV/fC | 8.83 mV/fC |

ngspice drops the poly temperature coefficient of res_xhigh_po. With it applied by hand (about -0.25 %/K, benches/poly_tc.py), the peaking time reads 1.242 us at slow and 0.753 us at fast.

The input device is referred to vddp while the detector returns to vss, so vddp noise reaches the input as 50 pF times the noise. Each microvolt rms of vddp noise in the shaper's band adds about 330 e rms, so vddp must stay under about 1.2 uV rms to add less than a tenth of the ENC's power at tt.

## Curves

Output for 10 fC at the three corners (pulse bench):

![Output pulse](pulse.png)

Peak output against charge at tt, with the residual from a straight line (linearity bench):

![Linearity](linearity.png)

Output noise density at the three corners (noise bench). The rise below 10 kHz is flicker noise that reaches the DC-coupled output:

![Noise](noise.png)

## Layout of the CSA core

The core is drawn by layout/csa_core.py in 216 um by 134 um. The 40 input units and the vref replica sit in one common-centroid grid of 5 by 9, the replica at the centre, with four inner dummies and a ring of 32 dummies drawn as single fingers. The folding source with its replica finger, the two degeneration resistors and the cascode pair sit below the array.

![CSA core](csa_core.png)
