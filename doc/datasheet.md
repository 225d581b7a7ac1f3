# drumlin-charge readout channel

The channel turns the charge of one photodiode pixel into a negative-going voltage pulse of about 10 mV/fC with a peaking time near 1 us. It is built from nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_xhigh_po of SKY130 (res_high_po in the discriminators) and runs from 1.7 V to 1.9 V at 0 C to 70 C. Eight channels form an array on one bias cell, each with a discriminator on its own resting level, and a pile-up logic flags events that come too close on one channel (see Eight-channel array).

The channel's figures come from simulations with the CSA core as its extracted layout and the other blocks as schematics with estimated wire loads. The rows of the specification come from the whole run `signoff run signoff/channel.toml` of `.ci/run` on a clean clone, as listed in the README. The other figures name the bench they come from, run with `signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0` on the same netlists. Figures marked as the model's come from the Python model of the model bench, which fits its terms to block simulations at the same corner. The plots are drawn by doc/make_plots.py and model/trade.py (`make plots`) and the layout plot by layout/plot.py.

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

Collected electrons step the CSA output up by about 1 mV/fC. The output rests at vref, which sits at the CSA input level (0.85 V at slow, 1.04 V at tt, 1.26 V at fast, from the channel's operating points in benches/nodeset.inc), and swings down by the signal. A 60 fC charge takes the output down by about 610 mV at tt (linearity bench). The channel is DC coupled, so the output returns to its resting level after each pulse. Its average over time falls by about 13 mV per nA of signal current (-40.4 mV at tt for 60 fC at 50 kHz, steady bench), but the resting level between pulses does not move.

Every amplifier is biased from one reference whose current goes as mu Cox UT^2 and follows no poly resistor, so the CSA rise and the opamp poles do not spread with the resistor corner. The reference delivers 10.2 uA to 10.8 uA over the corners (startup bench).

While the supply rises, a power-on bypass shorts the CSA's bias filters and its feedback capacitor. A slope detector on vdd holds it, so it lets go only after the supply has stopped rising, about 60 us after a 10 us ramp and 35 us after a 1 ms ramp at every corner. The output is then settled within 2 mV of its resting level as follows (function bench, 10 pA of dark current, clean-clone CI run of commit fe1fd1c).

| supply ramp | slow | tt | fast |
|---|---|---|---|
| 10 us | 48.5 us | 61.8 us | 61.7 us |
| 1 ms (project row lock_slow_ramp) | 85.0 us | 105.3 us | 84.4 us |

The times are counted from the supply reaching 95 % of its final value. Before the copy driver the 1 ms ramp settled in 62.6 us, 85.1 us and 84.3 us, so the lock at slow and tt now takes about 20 us longer. The cause was not looked into.

For production test, test is raised while cal sits at vss, cal is then ramped slowly to its idle level, and a falling step on cal puts 0.5 pF times the step on the input. A wafer tester has no detector on the pin, so its reading must predict the gain that the channel gives with the detector. The N-fold copies are driven by their own follower and do not load the CSA output, so the CSA's rise stays short with 50 pF on the input and the pulse loses little more to ballistic deficit than on a bare input. The test-mode gain on a bare input, with the charge taken as the drawn 0.5 pF times the measured step, reads as follows against the detector-path gain with 50 pF and 10 pA (testmode bench, commit fe1fd1c). The project row test_gain_bare holds the first line within 3 % at tt. At slow and fast most of the difference is the MIM corner of the injection capacitor, which the second line takes out by comparing with the test-mode gain of the channel with 50 pF attached.

| bare-input test-mode gain | slow | tt | fast |
|---|---|---|---|
| against the detector path with 50 pF | +40.6 % | +1.98 % | -10.4 % |
| against the test-mode gain with 50 pF attached | +7.5 % | +1.5 % | +1.8 % |

With the detector attached, the test-mode gain lies 0.48 % from the detector path at tt, 30.7 % at slow and -12.0 % at fast, with the bench's cal ramp of 10 us. The MIM corner of the drawn 0.5 pF explains about 12 % at each end. The rest at slow comes from the ramp itself. Its 150 fC of holes take the CSA output about 150 mV below its rest, further than the cascode allows at slow, and the CSA has not recovered when the test charge arrives. On the channel before the copy driver, a cal ramp of 600 us brought the slow figure to 13.9 % (design notes), so a tester at the slow corner must ramp cal over at least 600 us.

## Characteristics

| parameter | slow | tt | fast | unit | source |
|---|---|---|---|---|---|
| charge gain | 9.11 | 10.28 | 11.13 | mV/fC | extracted core, CI run |
| peaking time | 1.174 | 0.994 | 0.848 | us | extracted core, CI run |
| ENC at 50 pF and 10 pA | 838 | 979 | 1194 | e rms | extracted core, CI run |
| INL, 1 fC to 60 fC | 0.140 | 0.080 | 0.303 | % | extracted core, CI run |
| output 7 us after 60 fC, share of the peak | 0.002 | 0.031 | 0.012 | % | extracted core, CI run |
| charge left on the detector at the CSA output peak, 10 fC and 60 fC | 1.36 | 0.39 | 0.67 | % | extracted core, CI run |
| amplitude change over five 60 fC charges 10 us apart | 1.11 | 0.20 | 1.64 | % | extracted core, CI run |
| CSA headroom at a steady 50 kHz of 60 fC | 738 | 653 | 529 | mV | extracted core, CI run |
| idle power | | 1.259 | | mW | extracted core, CI run |
| output charge per mV step on vddp | 53.6 | 53.1 | 52.9 | fC | extracted core, supply bench |
| output charge per mV step on vdd | 0.03 | 0.04 | 0.05 | fC | extracted core, supply bench |
| ENC | 850 | 998 | 1226 | e rms | model, CI run |
| charge gain | 9.08 | 10.27 | 11.13 | mV/fC | model, CI run |

The CI run is the clean-clone run of commit fe1fd1c, and the supply bench was run on the same commit.

Slow is ss at 1.7 V and 0 C with high resistors and capacitors, and fast is ff at 1.9 V and 70 C with low ones. ENC is the rms of the output noise from .noise, integrated from 10 Hz to 100 MHz, over the charge gain. Before the copy driver, 2.5 % of that noise power at tt lay below 10 kHz (noise bench), flicker noise that reaches the DC-coupled output.

The peaking time and the gain move only a little with the detector capacitance, because the copy driver keeps the N-fold copies off the CSA output, so the CSA's rise stays short against the shaping. At tt (`signoff sim signoff/channel.toml pulse --corner tt --at cdet=...` on commit fe1fd1c):

| detector capacitance | 10 pF | 25 pF | 50 pF | 75 pF | 100 pF |
|---|---|---|---|---|---|
| peaking time | 0.960 us | 0.972 us | 0.994 us | 1.016 us | 1.037 us |
| charge gain | 10.39 mV/fC | 10.35 mV/fC | 10.28 mV/fC | 10.18 mV/fC | 10.07 mV/fC |

ngspice drops the poly temperature coefficient of res_xhigh_po. The poly_tc bench applies it as a length factor of 1 - 0.0025 (T - 27 C) to every res_xhigh_po of the channel, the extracted core included, and its project rows read a peaking time of 1.229 us at slow and 0.796 us at fast and an ENC of 819 e and 1250 e (CI run).

The input device is referred to vddp while the detector returns to vss, so vddp noise reaches the input as 50 pF times the noise. Each microvolt rms of vddp noise in the shaper's band adds about 330 e rms, so vddp must stay under about 0.9 uV rms to add less than a tenth of the ENC's power at tt.

## Noise

ENC rises with the detector capacitance, by 10.3 e per pF at tt (noise bench, `--at cdet=...`, extracted core, `make plots` on commit fe1fd1c). The rise is the series noise, which the total input capacitance turns into charge.

| detector capacitance | 0 pF | 10 pF | 25 pF | 50 pF | 75 pF | 100 pF |
|---|---|---|---|---|---|---|
| ENC at tt | 505 e | 583 e | 722 e | 979 e | 1249 e | 1523 e |

![ENC against detector capacitance](enc_detector.png)

The noise_breakdown bench splits the output noise power by source (`signoff sim signoff/channel.toml noise_breakdown --corner tt,slow,fast` on commit fe1fd1c, extracted core). Each share is of the output noise power, counted once a source, and the shares add to 100 %. The input array is the largest source at every corner. The CSA load and the folding source with its degeneration follow, as current sources that sit at the edge of their headroom.

| source | slow | tt | fast |
|---|---|---|---|
| input array | 44.4 % | 47.5 % | 50.8 % |
| CSA load | 14.7 % | 14.5 % | 12.3 % |
| folding-source degeneration, 1.15 kohm | 9.9 % | 11.2 % | 11.6 % |
| folding source | 4.8 % | 6.6 % | 8.8 % |
| PZ-stage opamp pair | 6.6 % | 5.2 % | 4.5 % |
| R2 | 3.6 % | 2.6 % | 1.9 % |
| copy driver | 2.3 % | 1.8 % | 1.5 % |
| cascode | 2.2 % | 1.9 % | 1.6 % |
| PZ-stage opamp load | 2.1 % | 1.7 % | 1.5 % |
| integrator 1 opamp pair | 1.4 % | 1.0 % | 0.8 % |
| vref replica | 1.1 % | 0.9 % | 0.9 % |
| bias filters | 0.9 % | 0.9 % | 0.7 % |
| the rest | 6.1 % | 4.3 % | 3.2 % |
| ENC | 838 e | 979 e | 1194 e |

The model splits the ENC into its terms. Each term is a noise density at the CSA input times a weighting integral of the chain's own transfer, which the model takes from the measured AC response and not from an ideal CR-RC2. The series terms are those of the whole CSA (input array, folding source and load), with the later stages referred to the CSA input. The figures below are the model bench's in the CI run (extracted core).

| term | slow | tt | fast | unit |
|---|---|---|---|---|
| white series | 755 | 912 | 1153 | e rms |
| flicker, series and parallel | 308 | 329 | 346 | e rms |
| parallel white (dark current, Mf1 and its copies) | 241 | 236 | 236 | e rms |
| model ENC | 850 | 998 | 1226 | e rms |
| transistor ENC, same run | 838 | 979 | 1194 | e rms |
| model against transistors | 1.53 | 1.92 | 2.74 | % |
| slope factor n from the input unit's simulated gm/Id | 2.32 | 2.15 | 1.90 | |
| total input capacitance Ct | 77.2 | 77.0 | 77.2 | pF |

The input device was sized by the weak-inversion optimization at a fixed shaping time (*Low-Power Amplifier for Readout Interface of Semiconductor Scintillator*, Section II.B). At a fixed drain current in weak inversion, gm no longer grows with the gate, so the white series term rises with the gate capacitance down to the point where the device leaves weak inversion, while the flicker term is smallest where the gate capacitance matches the rest of the input capacitance. The plot below is the model's trade at tt, with the other terms held as fitted. At the design current the model puts the lowest ENC near 1,000 um2 of gate, about 14 % below the design point at 5,880 um2. In that region the input unit is denser than the design, and its measured gm/Id of 18 /V already lies in moderate inversion, so the weak-inversion gm that the model uses there is optimistic and the left side of the curve is a lower bound. Against the input branch current, ENC falls slowly above the design's 258 uA, because the white series term falls as the square root of the current while the flicker and parallel terms stay.

![ENC trade](enc_trade.png)

ENC against power, at tt on the extracted core unless marked, shows what the noise step bought and what the next steps would cost. The channel before the noise step is commit f4bfaf4 (its CI run). The trials are from the design notes.

| design | idle power | ENC at tt | ENC at fast | ENC squared times power |
|---|---|---|---|---|
| before the noise step | 1.209 mW | 1220 e | 1411 e | 1.80 e6 e2 mW |
| after the noise step, before the copy driver (commit e729d06) | 1.211 mW | 974 e | 1180 e | 1.15 e6 e2 mW |
| this channel, with the copy driver | 1.259 mW | 979 e | 1194 e | 1.21 e6 e2 mW |
| trial: all opamp tails at 20 uA, schematic core, on attempt 1 | 1.36 mW | 991 e | 1210 e | 1.34 e6 e2 mW |

The noise step cut the ENC by 20 % at the same power. The copy driver costs 48 uW and about 1.5 % of the output noise power at fast. Opamp current buys little more, because the opamp pairs carried about 9 % of the noise power before the copy driver and less since C2 was cut, and the CSA's own current sources are limited by headroom rather than by current.

## Curves

Output for 10 fC at the three corners (pulse bench):

![Output pulse](pulse.png)

Peak output against charge at tt, with the residual from a straight line (linearity bench):

![Linearity](linearity.png)

Output noise density at the three corners (noise bench). The rise below 10 kHz is flicker noise that reaches the DC-coupled output:

![Noise](noise.png)

## Eight-channel array

array8 holds eight slices and eight discriminators on one bias cell, whose reference feeds ten taps (one per channel and two for the discriminators). Each discriminator gives a hit while its channel's output lies more than a threshold below the output's resting level, and a peak edge where the pulse turns. The pile-up logic (rtl/pileup.sv) samples both and flags each event as accepted or piled up.

| pin | direction | function |
|---|---|---|
| in0 to in7 | input | detector cathodes |
| cal, test | input | test injection, shared by the eight channels |
| vth | input | threshold setting, 1.2 V by design, sinks about 2.5 uA per channel at 1.2 V |
| out0 to out7 | output | shaped pulses, each drives 10 pF |
| hit0 to hit7 | output | high while the output is past the threshold |
| peak0 to peak7 | output | rises where the pulse turns |
| trim0_4 to trim7_0 | input | each discriminator's five-bit trim word from the configuration register, two's complement, MSB first |
| vdd, vddp, vss | supply | as for the channel |

### Discriminator

Each discriminator compares its channel's output with the output's own resting level, held by a baseline follower, less a threshold step set by vth and the channel's trim code. The follower charges a 1.8 pF capacitor from a nA transconductor at about 8 mV/us in both directions, so it settles on the resting level between pulses and not on the average (40 mV below the resting level at 50 kHz of 60 fC, steady bench). A hit starts a one-shot of about 7 us that opens a switch between the follower and the capacitor, so the baseline is held through the pulse and a small charge that follows a large one meets the same threshold. The one-shot ends a fixed time after the hit's start and is not restarted while hit stays high. The hit comparator has about 5 mV of hysteresis (five trim steps), which keeps a charge near threshold from giving more than one hit with the output's noise. The peak comparator sees the output through a 1 pF and 200 kohm differentiator and changes state where the slope turns, so a second pulse inside one time over threshold gives a second peak edge. Both outputs are full-swing CMOS levels.

The threshold step is the vth current through a 243 kohm resistor, mirrored into a 9.5 kohm resistor between the sources of the comparator pair (both res_high_po of one width, so their ratio holds at the corners), plus a binary current DAC that the trim word steers between the two sources: five PMOS sources of 1, 2, 4, 8 and 16 fingers of 0.42/16 um, each with its own pair of steering switches. The trim word on the pins is two's complement, -16 to +15, so all pins low is the middle. The tables number the codes from 0 to 31 as the word plus 16, so code 16 is the middle (word 0), and a larger code gives a higher threshold. At vth = 1.2 V, codes 0 and 1 (words -16 and -15) leave hit high with no charge at slow, because their threshold lies inside the hit comparator's hysteresis, so they are not usable there. The trim pins are logic inputs, driven by the array logic's configuration register.

| figure | slow | tt | fast | unit |
|---|---|---|---|---|
| threshold at code 16, vth = 1.2 V | 2.20 | 2.05 | 1.91 | fC |
| trim range below code 16, codes 0 to 16 at vth = vdd | 2.09 | 1.56 | 1.18 | fC |
| trim range above code 16, codes 16 to 31 at vth = 1.2 V | 1.88 | 1.46 | 1.12 | fC |
| largest step between neighbouring codes, codes 0 to 16 at vth = vdd and 16 to 31 at vth = 1.2 V | 0.145 | 0.105 | 0.085 | fC |
| codes whose threshold is not above the code below | 0 | 0 | 0 | |
| hold length | 6.72 | 6.73 | 6.57 | us |
| held level 5 us after 60 fC, against its level before | -0.52 | -0.54 | -0.53 | mV |
| held level 5 us after one 60 fC charge from rest, discriminator alone | -0.52 | -0.53 | -0.52 | mV |
| 3 fC 5 us after 60 fC | one hit, one peak | one hit, one peak | one hit, one peak | |
| follower against the resting level, idle | -0.36 | -0.66 | -0.96 | mV |
| follower against the resting level, after six 60 fC charges at 50 kHz | -0.28 | -0.60 | -1.01 | mV |
| charge near threshold with 2 mV rms of noise, charges with two or more hit edges | 0 | 0 | 0 | |
| time walk, 4 fC to 60 fC | 423 | 345 | 284 | ns |
| pulse-pair resolving time, 20 fC | 1.4 | 1.1 | 1.0 | us |

The threshold here is the smallest charge that gives a hit, from the trim bench, which drives the discriminator alone with the channel's own response and gain from a pulse run of the same corner (benches/trim.py). The trim range and monotonicity are from the trim_sweep bench, which steps every code, codes 0 to 16 at vth = vdd so that code 0 still trips on a positive charge. The hold figures are from the disc bench (whose second channel runs 60 fC at 50 kHz and then 3 fC 5 us after the last charge) and from the hold bench (charges stepped from 1.5 fC to 2.5 fC in 0.05 fC with seeded noise, and a start from an operating point with the hold node at vdd, after which the held level settles within 2 mV in 138 us to 156 us). Each figure is from the clean-clone CI run of commit fe1fd1c, with the extracted core and the discriminator's resistors as res_high_po; the disc, hold and trim benches drive the discriminator's schematic.

Over 30 fixed-seed mismatch samples at tt, the threshold at code 16 spreads from 1.23 fC to 2.77 fC (mean 2.12 fC, sigma 0.37 fC). Mean plus three sigma is 3.23 fC, which misses the project's limit of 3.1 fC (an open item), and four sigma (1.48 fC) exceeds the range above code 16 at tt (1.46 fC); on the draws before the resistor change the sigma read 0.26 fC (design notes). Every one of the 30 samples was still trimmed: the search brings each within -0.050 fC to +0.042 fC of 2.0 fC, with codes 8 to 23, and in every sample a charge one step above the trimmed threshold gives a hit and one step below gives none (trim bench, 30 samples at tt, in the clean-clone CI run of commit fe1fd1c).

A pile-up of two large charges within the hold is held only for the first one's 7 us. After that the follower tracks the second pulse at its slew rate, as before the hold, and recovers within a few microseconds.

### Pile-up logic

The logic runs on one clock of 10 MHz. Each channel's hit and peak pass a two-stage synchroniser. An event starts at a rising edge of hit. It is flagged as piled up when its leading edge falls within 7 us (70 clock cycles) of the leading edge of another event on the same channel, in which case both are flagged, or when its time over threshold holds more than one peak. Otherwise it is accepted 71 cycles after its leading edge, or when its time over threshold ends if that comes later. Each flag is a pulse of one clock cycle, and two events flagged at once give two pulses back to back.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | 10 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| hit | input | 8 | discriminator hits |
| peak | input | 8 | discriminator peak edges |
| accept | output | 8 | one cycle per accepted event |
| pileup | output | 8 | one cycle per flagged event |

The logic also holds the array's configuration register (rtl/config_register.sv), a 5-bit trim word for each channel and a mode byte. rtl/array_logic.sv joins the register and the pile-up logic, and it is the top of the flow and of the co-simulation model (rtl/logic_cosim.sv).

| port | direction | width | function |
|---|---|---|---|
| cfg_enable | input | 1 | high while the chain shifts |
| cfg_data | input | 1 | serial data, one bit a cycle |
| cfg_readback | output | 1 | top bit of the chain |
| trim | output | 40 | trim word of channel c on trim[5c+4:5c] |
| mode | output | 8 | mode byte |

The register is written through a 48-bit shift chain on the logic's clock. While cfg_enable is high, every rising edge of clk shifts the chain up by one bit and takes cfg_data into bit 0. A word takes 48 cycles and is sent from mode[7] down to bit 0 of channel 0's trim word, each field MSB first. At the first rising edge that samples cfg_enable low again, the chain is copied into the active register, which drives trim and mode. The outputs therefore hold still while the chain shifts and change only at that edge. Two loads may follow each other with cfg_enable low for a single cycle. A pulse shorter than 48 cycles loads the old chain shifted up by the bits sent, and a longer one keeps the last 48 bits.

cfg_readback is bit 47 of the chain. The chain keeps the last word shifted in, so the next write brings the previous word out on cfg_readback, mode[7] first and in the order it was sent. To read the register without changing it, the same word is written back. Reset clears mode and every trim word to 0, which in two's complement is the middle code (code 16 of the discriminator tables), in both the chain and the active register, so a read straight after reset returns zeros.

The tester changes cfg_enable and cfg_data within 20 ns after a falling edge of clk, and reads cfg_readback at the falling edge before it drives the next bit. The flow's constraints time both.

| chain bits | output | field | reset value |
|---|---|---|---|
| 47:40 | mode[7:0] | mode byte | 0 |
| 39:35 | trim[39:35] | trim word of channel 7 | 0 |
| 34:30 | trim[34:30] | trim word of channel 6 | 0 |
| 29:25 | trim[29:25] | trim word of channel 5 | 0 |
| 24:20 | trim[24:20] | trim word of channel 4 | 0 |
| 19:15 | trim[19:15] | trim word of channel 3 | 0 |
| 14:10 | trim[14:10] | trim word of channel 2 | 0 |
| 9:5 | trim[9:5] | trim word of channel 1 | 0 |
| 4:0 | trim[4:0] | trim word of channel 0 | 0 |

The logic goes through the kit's OpenROAD flow on sky130_fd_sc_hd with a 100 ns clock and a 5 % derate, with array_logic as the top. Synthesis gives 725 cells, 249 of them flip-flops, placed on a 170 um by 170 um die at 35 % utilization. The worst setup slack is 26.75 ns and the worst hold slack 0.048 ns over the slow and fast views, with no routing violation, with the hold repair aimed 50 ps above zero. The worst setup path runs from cfg_enable, which the tester changes after the falling edge, to the active register. The figures come from the clean-clone CI run of commit fe1fd1c. The kit has no Liberty view at the specification's slow and fast corners, so the flow times ss at 100 C and 1.60 V and ff at -40 C and 1.95 V, both harsher than the corners.

In the array bench the logic runs in Icarus through ngspice's d_cosim, with the eight channels and discriminators as transistors. The scenario holds isolated charges from 4 fC to 60 fC, pairs 3 us, 5 us and 8 us apart on one channel, two charges inside one time over threshold (10 fC 1.5 us apart and 20 fC 2 us apart), simultaneous charges on all eight channels, and a channel with 60 fC at 50 kHz that takes 4 fC between two of its pulses. The scenario also loads a trim pattern through the register after reset and puts 3 fC 5 us after 60 fC on channel 0. All 18 events were classified as the scenario expects, with every trim bit at its loaded level, at slow, tt and fast in the clean-clone CI run of commit fe1fd1c, and at tt in the nominal run and eight mismatch samples on the channel before the copy driver (`signoff sim benches/array_mismatch.toml array --corner tt --samples 8` on commit 86af8de). One array transient took 544 s to 568 s on one thread at reltol 1e-3 in that CI run. A pair 3 us or 2 us apart can fall inside one time over threshold, where it is flagged once as one event with two peaks, and the scenario takes either outcome.

## Layout of the CSA core

The core is drawn by layout/csa_core.py in 216 um by 152 um. The 40 input units and the vref replica sit in one common-centroid grid of 5 by 9, the replica at the centre, with four inner dummies and a ring of 32 dummies drawn as single fingers. The cascode pair, the folding source (two halves of 16 fingers of 16/4 um with its replica finger between them) and the two degeneration resistors sit below the array.

![CSA core](csa_core.png)
