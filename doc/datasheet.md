# drumlin-charge readout channel

The channel turns the charge of one photodiode pixel into a negative-going voltage pulse of about 10 mV/fC with a peaking time near 1 us. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po of SKY130 and runs from 1.7 V to 1.9 V at 0 C to 70 C.

Every figure here is from the schematic with estimated wire loads, none from an extracted layout. The rows of the specification come from the whole run `signoff run signoff/channel.toml` of `.ci/run` on the netlists of this commit, as listed in the README. The other figures name the bench they come from, run with `signoff sim signoff/channel.toml BENCH --corner CORNER` on the same netlists. The plots are drawn by doc/make_plots.py (`make plots`) from the pulse, linearity and noise benches.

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

Collected electrons step the CSA output up by about 1 mV/fC. The output rests at vref, which sits near the CSA input level (0.87 V at slow, 1.04 V at tt, 1.24 V at fast, from the channel's operating points in benches/nodeset.inc), and swings down by the signal. A 60 fC charge takes the output down by about 580 mV at tt (linearity bench). The channel is DC coupled, so the output returns to its resting level after each pulse. Its average over time falls by about 13.5 mV per nA of signal current (-40.6 mV at tt for 60 fC at 50 kHz, steady bench), but the resting level between pulses does not move.

After the supply comes up, a power-on delay of about 30 us bypasses the bias filters and resets the feedback capacitor. The output is settled within 2 mV 47 us to 56 us after the supply reaches 95 % (function bench). With a slow supply ramp the bypass does not act, and the bias filters (1 kHz) follow the ramp.

For production test, test is raised while cal sits at vss, cal is then ramped slowly to its idle level, and a falling step on cal puts 0.5 pF times the step on the input. The test-mode gain agrees with the detector gain within 0.08 % at tt.

## Characteristics

| parameter | slow | tt | fast | unit |
|---|---|---|---|---|
| charge gain | 8.62 | 9.62 | 10.73 | mV/fC |
| peaking time | 1.291 | 1.005 | 0.759 | us |
| ENC at 50 pF and 10 pA | 1180 | 1193 | 1233 | e rms |
| INL, 1 fC to 60 fC | 0.074 | 0.064 | 0.235 | % |
| output 7 us after 60 fC, share of the peak | 0.035 | 0.020 | 0.103 | % |
| amplitude change over five 60 fC charges 10 us apart | 0.78 | 0.58 | 1.78 | % |
| CSA headroom at a steady 50 kHz of 60 fC | 717 | 654 | 559 | mV |
| idle power | | 1.150 | | mW |
| output charge per mV step on vddp (supply bench) | | 52.9 | | fC |
| output charge per mV step on vdd (supply bench) | | 0.03 | | fC |

Slow is ss at 1.7 V and 0 C with high resistors and capacitors, and fast is ff at 1.9 V and 70 C with low ones. The peaking time at slow is outside the specification's window of 0.75 us to 1.25 us. With the kit's poly temperature coefficient applied by hand (make crossings) it reads about 1.38 us at slow and 0.68 us at fast.

The input device is referred to vddp while the detector returns to vss, so vddp noise reaches the input as 50 pF times the noise. Each microvolt rms of vddp noise in the shaper's band adds about 330 e rms, so vddp must stay under about 1.1 uV rms to add less than a tenth of the ENC's power at tt.

## Curves

Output for 10 fC at the three corners (pulse bench):

![Output pulse](pulse.png)

Peak output against charge at tt, with the residual from a straight line (linearity bench):

![Linearity](linearity.png)

Output noise density at the three corners (noise bench). The rise below 10 kHz is flicker noise that reaches the DC-coupled output. Below 10 kHz lies 7 % of the output noise power at tt:

![Noise](noise.png)
