# drumlin-charge

drumlin-charge is the readout channel of one pixel of a semiconductor-scintillator array, at transistor level in SKY130. It reads a 1 mm by 1 mm epitaxial photodiode (50 pF, up to 10 pA of dark current, cathode on the input) with a 1 us peaking time, from 1.7 V to 1.9 V and 0 C to 70 C. A folded-cascode charge amplifier with a large weak-inversion PMOS input device and a subthreshold PMOS feedback transistor (Mf1) is followed by an N-fold pole-zero stage, a CR-RC2 shaper of two active-RC integrators and a two-stage Miller output buffer for 10 pF. A beta multiplier whose degeneration is a triode nfet biases every block with a current that follows no poly resistor, and a test-injection switch puts charge on the input through 0.5 pF. The CSA core (input array, vref replica, folding source and cascode) is drawn by a klayout.db script and simulated from its extraction. The output pulse is negative-going from vref, about 10 mV/fC.

```
 detector     +-------------+  v1  +--------+ outc +-------------+  v2  +-------------+  v3  +-------------+  v4  +--------+
 50 pF, 10 pA | CSA         |----->| copy   |----->| 5 copies of |----->| integrator 1|----->| integrator 2|----->| buffer |--> out
 --> in ----->| Cf1 || Mf1  |      | driver |      | Cf1 || Mf1  |      | gain 2      |      | gain 2.6    |      | 10 pF  |
     ^        +-------------+      +--------+      | into the PZ |      +-------------+      +-------------+      +--------+
     |         vddp |  | vref                      | stage R2||C2|            ^ vref             ^ vref
 test_inject        +--+-------------------------->+-------------+------------+-----------------+
 (cal, test)   bias: MOS-only beta multiplier with start-up, 10 uA to each block
```

An eight-channel array (spice/array8.spice) puts eight of these channels on one bias cell, each with a discriminator that compares the output with its own resting level, held through each pulse, less a threshold trimmed per channel, and that senses a second peak. The array logic in SystemVerilog (rtl/array_logic.sv) holds the pile-up logic (rtl/pileup.sv), which flags every event whose leading edge lies within 7 us of another on the same channel or whose time over threshold holds two peaks, and a configuration register (rtl/config_register.sv), which loads the eight five-bit trim words and a spare mode byte through a serial port on the logic's clock. A Python model (model/) gives the ENC from its white-series, flicker and parallel terms with gain and nonlinearity, fitted to block simulations at each corner.

The N-fold technique follows *Low-Power Amplifier for Readout Interface of Semiconductor Scintillator* (Yun, Stanacevic and Luryi), Section III.A: five copies of Cf1 and Mf1 carry five times the CSA's feedback current into the second charge stage, so the nonlinear discharge of Mf1 cancels at any signal size. A unity-gain follower (the copy driver) drives the copies, so that their 5 pF does not load the CSA output. The CSA's rise then stays short with the detector attached, and the gain on a bare input, as a wafer tester sees it, lies within 2 % of the gain with 50 pF. The follower's own pole, a MOS capacitance over a weak-inversion gm, takes the delay that a slow CSA gave. The input device is sized by the weak-inversion optimization of its Section II.B.

## Results

Every figure in the first table comes from the whole run `signoff run signoff/channel.toml` that `.ci/run` made on a clean clone of commit fe1fd1c, the first with the copy driver, which ended SIGNOFF OPEN on the pending untrimmed-spread row alone. The source column says what was simulated. "Extracted core" means that the CSA core is its extracted layout (Magic's extraction with parallel fingers merged, see below) and the other blocks are schematics with estimated wire loads. signoff labels these rows "on the schematic" because the other blocks are schematics. "Model" figures come from the Python model of the model bench, fitted at the same corner. The logic rows simulate the RTL in Icarus, and the flow rows time the routed logic at the flow's own slow and fast views. tt is 1.8 V and 27 C, slow is ss at 1.7 V and 0 C with high resistors and capacitors, fast is ff at 1.9 V and 70 C with low ones.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| ENC at 50 pF and 10 pA | at most 1500 e | 979 e | 838 e | 1194 e | extracted core | met |
| peaking time | 0.75 us to 1.25 us | 0.994 us | 1.174 us | 0.848 us | extracted core | met |
| charge gain | 8 to 12 mV/fC | 10.28 | 9.11 | 11.13 | extracted core | met |
| INL, 1 fC to 60 fC | at most 1 % | 0.080 % | 0.140 % | 0.303 % | extracted core | met |
| return 7 us after 60 fC | at most 1 % of peak | 0.031 % | 0.002 % | 0.012 % | extracted core | met |
| test-mode gain on a bare input against the detector gain with 50 pF (project row test_gain_bare) | at most 3 % | +1.98 % (0.48 % with the detector attached, locked row test_gain) | | | extracted core | met |
| idle power | at most 1.6 mW | 1.259 mW | | | extracted core | met |
| 20 fC through the whole channel from a 10 us supply ramp | 160 mV to 240 mV | 205.5 mV | 182.4 mV | 222.5 mV | extracted core | met |
| CSA loop phase margin, bare and 50 pF | at least 45 deg | 78.7, 83.7 deg | 78.9, 85.1 deg | 79.4, 83.9 deg | extracted core | met |
| PZ stage, integrators, buffer phase margin | at least 45 deg | worst 73.7 deg | worst 79.2 deg | worst 69.5 deg | extracted core | met (buffer is the worst) |
| bias settling, ramps of 1 us and 1 ms | at most 20 us | 5.26 us | 4.25 us | 4.83 us | schematic | met |
| reference current | 5 uA to 20 uA | 10.46 uA | 10.80 uA | 10.22 uA | schematic | met |
| gain, return and INL over 8 mismatch samples at tt | as above | 10.21 to 10.36 mV/fC, at most 0.40 %, at most 0.11 % | | | extracted core | met |
| model ENC against the transistor ENC | at most 15 % | 1.92 % | 1.53 % | 2.74 % | model and extracted core | met |
| events classified wrongly by the eight-channel array | 0 | 0 of 18 | 0 of 18 | 0 of 18 | extracted core, logic in Icarus | met |
| pile-up logic against its reference model | 0 failures | 0 | | | RTL | met |
| unknown outputs after reset | 0 | 0 | | | RTL | met |
| worst setup slack, slow and fast views | at least 0 | 26.75 ns | | | routed logic | met |
| worst hold slack, slow and fast views | at least 0 | 0.048 ns | | | routed logic | met |
| routing violations | 0 | 0 | | | routed logic | met |
| ENC stretch target | at most 900 e at tt | 979 e | | | extracted core | missed by 9 % (a stretch row gates nothing) |
| ENC at every corner (project row) | at most 1200 e | 979 e | 838 e | 1194 e | extracted core | met |
| peaking time with the poly temperature coefficient (project row) | 0.75 us to 1.25 us | | 1.229 us | 0.796 us | extracted core | met |
| ENC with the poly temperature coefficient (project row) | at most 1500 e | | 819 e | 1250 e | extracted core | met |
| gain over 8 mismatch samples (project row) | 8.64 to 12 mV/fC | | 8.99 to 9.16 | 11.02 to 11.26 | extracted core | met |
| return over 8 mismatch samples (project row) | at most 1 % | | at most 0.46 % | at most 0.35 % | extracted core | met |
| amplitude change over five 60 fC charges 10 us apart (project row) | at most 2 % | 0.20 % | 1.11 % | 1.64 % | extracted core | met |
| CSA headroom during those charges (project row) | at least 300 mV | 624 mV | 710 mV | 500 mV | extracted core | met |
| CSA headroom at a steady 50 kHz of 60 fC (project row) | at least 300 mV | 653 mV | 738 mV | 529 mV | extracted core | met |
| CSA overshoot for 1 fC on a bare input (project row) | at most 23 % | 1.47 % | 1.31 % | 1.60 % | extracted core | met |
| copy driver loop phase margin, bare and 50 pF (project row) | at least 45 deg | 92.1, 89.9 deg | 92.8, 90.9 deg | 91.2, 88.9 deg | extracted core | met |
| gm of a CSA input unit on the bias (project row) | 107 uS to 131 uS | 118.9 uS | 124.6 uS | 116.0 uS | schematic | met |
| charge left on the detector at the v1 peak, 10 fC and 60 fC (project row) | at most 3 % | 0.39 % | 1.36 % | 0.67 % | extracted core | met |
| 20 fC after a 1 ms supply ramp (project row) | 160 mV to 240 mV | 206.4 mV | 183.2 mV | 223.7 mV | extracted core | met |
| lock after a 1 ms supply ramp (project row) | at most 150 us | 105.3 us | 85.0 us | 84.4 us | extracted core | met |
| model gain (project row) | 8 to 12 mV/fC | 10.27 | 9.08 | 11.13 | model | met |
| isolated charges without exactly one hit and one peak (project row) | 0 | 0 | 0 | 0 | extracted core | met |
| 60 fC charges at 50 kHz without exactly one hit (project row) | 0 | 0 | 0 | 0 | extracted core | met |
| discriminator baseline against the resting level at 50 kHz of 60 fC (project row) | within 5 mV | -0.60 mV | -0.28 mV | -1.01 mV | extracted core | met |

A follower drives the N-fold copies since commit fe1fd1c (design notes, test mode on a bare input). Against the channel before it (commit e729d06), the bare-input test mode moved from +7.27 % to +1.98 % of the detector path, the ENC at fast from 1180 e to 1194 e, 6 e under the project's 1200 e, the lock after a 1 ms ramp at tt from 85.1 us to 105.3 us, and the amplitude change over five charges from 1.75 % to 1.11 % at slow and from 0.60 % to 1.64 % at fast. The peaking time now spreads less over the corners (1.174 us over 0.848 us against 1.181 us over 0.815 us).

### Held baseline, trim and configuration register

The discriminator holds its baseline for about 7 us after each hit, has about 6 mV of hysteresis, and takes a five-bit two's complement trim word (0 is the middle code) from the configuration register of the array logic. The rows below were added with it. Its five resistors are res_high_po, whose kit model is linear (design notes, mismatch sample 3 stopped on a far Newton iterate). The figures below come from the clean-clone CI run of commit fe1fd1c, with the extracted core.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| held level 5 us after 60 fC, against its level before (disc_hold_shift) | within 2 mV | -0.54 mV | -0.52 mV | -0.53 mV | extracted core |
| held level 5 us after one 60 fC charge from rest, against its level before (disc_hold_shift_alone) | within 2 mV | -0.53 mV | -0.52 mV | -0.52 mV | discriminator on the channel's pulse shape |
| 3 fC 5 us after 60 fC without exactly one hit and one peak (disc_small_after_large) | 0 | 0 | 0 | 0 | extracted core |
| charges stepped through the threshold with 2 mV rms of noise, with more than one hit edge (disc_chatter) | 0 | 0 | 0 | 0 | discriminator on the channel's pulse shape |
| held level after an operating point with the hold node at vdd (disc_powerup) | within 2 mV | -0.66 mV | -0.36 mV | -0.96 mV | discriminator on the channel's pulse shape |
| untrimmed threshold over 30 samples, mean and three sigma (trim_untrimmed_spread) | 0.85 fC to 3.1 fC | 1.01 fC to 3.23 fC, missed and pending | | | discriminator on the channel's pulse shape |
| trimmed threshold over 30 samples against 2.0 fC (trim_trimmed_threshold) | within 0.25 fC | -0.050 fC to +0.042 fC | | | discriminator on the channel's pulse shape |
| charges one step either side of the trimmed threshold that give the wrong answer (trim_step_check) | 0 | 0 in 30 samples | | | discriminator on the channel's pulse shape |
| largest step between neighbouring trim codes, codes 0 to 16 at vth = vdd and 16 to 31 at vth = 1.2 V (trim_step) | at most 0.2 fC at tt | 0.105 fC | | | discriminator on the channel's pulse shape |
| trim codes not above the code below (trim_monotonic) | 0 | 0 | 0 | 0 | discriminator on the channel's pulse shape |
| trim bits at the discriminators after the serial load (array_trim_load) | 0 | 0 | 0 | 0 | extracted core, logic in Icarus |
| logic bench with the register's reference model (logic_bench) | 0 failures | 0 | | | RTL |

The logic's flow with the register met timing with 26.75 ns of setup slack and 0.048 ns of hold slack and no routing violation, with the hold repair aimed 50 ps above zero, since at 100 ps it ran out of buffers in the clean-clone CI run of commit 40521f2. The array transient runs with ngspice's Sparse solver and a relative tolerance of 1e-3 (KLU stopped it, and at 1e-4 it took more than 30 minutes). In the CI run of commit fe1fd1c it classified all 18 events right with every trim bit loaded at tt, slow and fast, in 568 s, 544 s and 551 s of analysis each, with CI's other benches and a two-job crossings run beside it. The run of commit 6a5c171 on this host had taken 877 s to 913 s with no other work beside it, and the cause of the difference was not looked into. One row is missed and stands in signoff/pending: the untrimmed threshold's mean plus three sigma over 30 samples reads 3.23 fC against 3.1 fC (sigma 0.37 fC). The design notes keep the attempts on both.

The seven planted faults of the channel were each caught in the same run: four N-fold copies in place of five (gain 7.25 mV/fC at slow, and 7.22 mV/fC in the model's gain row), Mf1's well on vdd (return 11.3 % at slow), the opamp input pairs back at 20/0.5 um (ENC 1240 e at fast against the 1200 e row), the hold switch with both devices on one phase (held level -16.0 mV at slow, row disc_hold_shift_alone), the pile-up window's counter one bit short (747 failures of the logic bench) and the configuration chain shifting the wrong way (logic bench).

The stretch row's 900 e is missed. The folding source, its degeneration and the opamp pairs were cut to about a third of their noise power, and before the copy driver the input array carried 44.7 % of the output noise power at tt (`make noise-breakdown`). The CSA load and folding source that remain are current sources at the edge of their headroom, and three attempts with their breakdowns are in the design notes.

The drawn core has a configuration of its own, `signoff run signoff/csa_core.toml`, which ended SIGNOFF PASS in the same clean-clone run. Its layout passes KLayout's DRC deck and Magic's full rules, matches its schematic in LVS (83 devices), and gives 4.40 pF of wiring capacitance in the extraction. Its project row holds vref within 5 mV of the input level over eight mismatch samples at each corner, and read -3.18 mV to 3.29 mV at tt, -3.81 mV to 2.82 mV at slow and -1.82 mV to 4.03 mV at fast. The planted layout fault (the replica's gate strapped to the input bus) was caught by LVS.

Figures that no row holds, with the extracted core. The testmode figures are from `signoff sim signoff/channel.toml testmode --corner tt,slow,fast` and the margins and supply figures from `signoff sim signoff/channel.toml margins supply --corner tt,slow,fast --samples 0`, both on commit fe1fd1c, and the discriminator and array figures from its clean-clone CI run.

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| bare-input test-mode gain (drawn 0.5 pF) against the detector path with 50 pF | +1.98 % | +40.6 % | -10.4 % | testmode |
| test-mode gain with 50 pF attached against the detector path | +0.48 % | +30.7 % | -12.0 % | testmode |
| input branch current | 258.0 uA | 260.6 uA | 257.6 uA | margins |
| thinnest saturation margin of the opamps and buffer | 200 mV (buffer tail) | 97 mV (opamp tail) | 156 mV (opamp pair) | margins |
| buffer tail saturation margin | 200 mV | 130 mV | 314 mV | margins |
| output charge per mV step on vddp | 53.1 fC | 53.6 fC | 52.9 fC | supply |
| output charge per mV step on vdd | 0.04 fC | 0.03 fC | 0.05 fC | supply |
| output excursion at the hit edge of a near-threshold charge, vth = 1.2 V | 2.94 fC | 2.96 fC | 2.91 fC | disc |
| time walk, threshold to 60 fC | 345 ns | 423 ns | 284 ns | disc |
| pulse-pair resolving time, 20 fC | 1.1 us | 1.4 us | 1.0 us | disc |
| one array transient on one thread, in CI | 568 s | 544 s | 551 s | array |

The test-mode rows are judged at tt. At slow and fast about 12 % of the difference is the MIM corner of the drawn 0.5 pF. The rest at slow comes from the bench's fast cal ramp, whose holes push the CSA output below the cascode's range at slow since x was raised. On the channel before the copy driver, a cal ramp of 600 us brought the attached figure at slow to 13.9 % (design notes).

Over eight mismatch samples at tt the array classified all 18 events right with every trim bit loaded, in the nominal run and in every sample (`signoff sim benches/array_mismatch.toml array --corner tt --samples 8 -j 3` on commit 86af8de, 879 s to 1,437 s a sample while other runs shared the machine). On the discriminator before, with res_xhigh_po, sample 3 stopped at 13.75 us after sqrt errors in a follower resistor's body, which the res_high_po resistors removed (design notes). `make array-mismatch` also runs the disc bench and a trimmed variant of the array (benches/array_trimmed.sp) over the same samples; neither was run to the end on this discriminator. signoff does not judge the row array_mismatch from these runs, since every sample gave the same count and the bench prints no analog figure beside it. The array over mismatch was not run again on the copy driver.

The whole `.ci/run` of commit fe1fd1c took 14 min 20 s on this machine's 8 cores with an empty HOME, 701 s of it for the channel's 57 rows and 90 s for its seven faults, and ended SIGNOFF OPEN for the channel (the pending spread row) and SIGNOFF PASS for the core, while a two-job crossings run shared the machine for about half of it. The run of commit 6a5c171 had taken 26 min 58 s on the same host with no other work beside it, 1,339 s for its 55 rows, and the array's three transients and the trim search's 30 samples take most of each run (design notes, CI time). The benches simulate Magic's extraction of the core with each group of parallel fingers merged into one device (layout/merge_fingers.py), which keeps a channel run near its schematic time. Magic's own netlist has 1,232 devices. On commit f4bfaf4's core the merged netlist gave 1219.5 e of ENC at tt against 1213.3 e from Magic's full netlist, which was not compared again on the new core.

Because vddp reaches the input at about 53 fC per mV, the ENC limit allows only a few microvolts rms of vddp noise in the shaper band. The output baseline sits at vref plus the chain's offset. doc/datasheet.md gives the channel's pins, conditions and main curves. `make crossings` runs the shortest benches at the crossings of the corner ranges and the poly-coefficient bench, and doc/design_notes.md keeps its table.

Every part of the specification is built. signoff/pending holds the untrimmed threshold's spread over mismatch (trim_untrimmed_spread), which is missed, so `signoff run signoff/channel.toml` ends SIGNOFF OPEN until it is met. doc/design_notes.md keeps the design failures, the attempts on the peaking time and on the noise, and the array's run times, and doc/design_review.rst the review table.

## Using it

| command | what it does |
|---|---|
| `make` | simulates every bench of the channel at tt (`CORNER=slow` or `fast` for another corner) and prints its figures |
| `make layout` | draws the CSA core into build/gds/csa_core.gds |
| `make extracted` | extracts the drawn core and merges its parallel fingers into build/extracted/csa_core_merged.spice |
| `make test` | runs the project's own tests, builds and extracts the core, then runs `signoff run` whole on each configuration in signoff/ |
| `make nodeset` | rewrites the operating-point guesses in benches/ after a circuit change |
| `make crossings` | runs the shortest benches at the crossings of the corner ranges (benches/crossings.toml) and the poly-coefficient bench at slow and fast, outside CI (`JOBS=N` for parallel runs) |
| `make noise-breakdown` | runs the per-source noise breakdown at tt, slow and fast into build/noise_breakdown/, outside CI |
| `make cosim` | builds the array logic for the array bench's d_cosim instance into build/cosim/ |
| `make logic` | runs the logic's self-checking bench and reset test in Icarus |
| `make flow` | runs the logic through the kit's OpenROAD flow in build/flow/ |
| `make array-mismatch` | runs the disc bench, the array bench and its trimmed variant over eight mismatch samples at tt (benches/array_mismatch.toml), outside CI (`JOBS=N`) |
| `make trim-load` | writes the array bench's serial load (benches/array_load.inc) from benches/array_trims.csv |
| `make plots` | redraws the datasheet's plots and the plot of the drawn core in doc/ (installs python3-matplotlib) |

Both `make` and `make test` install what they need from Debian's packages (python3-numpy, python3-scipy, python3-pytest, iverilog). They also need ngspice with d_cosim, the SKY130 kit under PDK_ROOT, Magic and Netgen, the klayout module of $PYTHON_EXE (default /opt/eda/bin/python3), Yosys and OpenROAD with the OpenROAD flow scripts under FLOW_HOME, and the sign-off command `signoff`, which the project does not ship. `signoff` judges every row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per file: bias, bias_tap, csa_core, copy_driver, csa, pz_stage, shaper, opamp, buffer, test_inject, slice, channel, disc, array8 |
| rtl/ | the array logic (pile-up logic and configuration register) and its wrapper for d_cosim |
| model/ | the ENC model and its trade plot |
| flow/ | the OpenROAD flow configuration, its constraints and the corner report |
| benches/ | ngspice decks named after their benches, the stability, model, poly-coefficient, trim, logic and flow commands, the measurement scripts and the noise-breakdown script, the array scenario, the logic testbenches, the operating-point guesses with their generator, the crossings and array-mismatch configurations |
| layout/ | the klayout.db script of the CSA core, its plot script, the finger merge and the extraction configuration |
| signoff/ | the channel's configuration and the drawn core's, their copies of the locked limits, and the pending list |
| tests/ | unit tests of the measurement scripts, the model, the logic and flow commands, the guess writer, the poly-coefficient and trim benches, the noise breakdown and the finger merge, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | datasheet with its plots and their generator, the plot of the drawn core, design notes and the design review table |
