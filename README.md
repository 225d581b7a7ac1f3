# drumlin-charge

drumlin-charge is the readout channel of one pixel of a semiconductor-scintillator array, at transistor level in SKY130. It reads a 1 mm by 1 mm epitaxial photodiode (50 pF, up to 10 pA of dark current, cathode on the input) with a 1 us peaking time, from 1.7 V to 1.9 V and 0 C to 70 C. A folded-cascode charge amplifier with a large weak-inversion PMOS input device and a subthreshold PMOS feedback transistor (Mf1) is followed by an N-fold pole-zero stage, a CR-RC2 shaper of two active-RC integrators and a two-stage Miller output buffer for 10 pF. A beta multiplier whose degeneration is a triode nfet biases every block with a current that follows no poly resistor, and a test-injection switch puts charge on the input through 0.5 pF. The CSA core (input array, vref replica, folding source and cascode) is drawn by a klayout.db script and simulated from its extraction. The output pulse is negative-going from vref, about 10 mV/fC.

```
 detector     +-------------+  v1  +-------------+  v2  +-------------+  v3  +-------------+  v4  +--------+
 50 pF, 10 pA | CSA         |----->| 5 copies of |----->| integrator 1|----->| integrator 2|----->| buffer |--> out
 --> in ----->| Cf1 || Mf1  |      | Cf1 || Mf1  |      | gain 2      |      | gain 3.95   |      | 10 pF  |
     ^        +-------------+      | into the PZ |      +-------------+      +-------------+      +--------+
     |         vddp |  | vref      | stage R2||C2|            ^ vref             ^ vref
 test_inject        +--+---------->+-------------+------------+-----------------+
 (cal, test)   bias: MOS-only beta multiplier with start-up, 10 uA to each block
```

The N-fold technique follows *Low-Power Amplifier for Readout Interface of Semiconductor Scintillator* (Yun, Stanacevic and Luryi), Section III.A: five copies of Cf1 and Mf1 carry five times the CSA's feedback current into the second charge stage, so the nonlinear discharge of Mf1 cancels at any signal size. The input device is sized by the weak-inversion optimization of its Section II.B.

## Results

Every figure in the first table comes from the whole run `signoff run signoff/channel.toml` that `.ci/run` made on a clean clone of commit b6a76cf, whose netlists, benches and configurations are those of this commit. The clean-clone run of commit 4da644e, which differs only in comments and documents, gave the same figures. In every bench of that run the CSA core is its extracted layout (Magic's extraction with parallel fingers merged, see below) and the other blocks are schematics with estimated wire loads. signoff labels these rows "on the schematic" because the other blocks are schematics. No figure is from the Python model, which does not exist yet. tt is 1.8 V and 27 C, slow is ss at 1.7 V and 0 C with high resistors and capacitors, fast is ff at 1.9 V and 70 C with low ones.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| ENC at 50 pF and 10 pA | at most 1500 e (extracted core) | 1220 e | 1106 e | 1411 e | met |
| peaking time | 0.75 us to 1.25 us | 0.984 us | 1.183 us | 0.810 us | met |
| charge gain | 8 to 12 mV/fC | 9.58 | 8.70 | 10.31 | met |
| INL, 1 fC to 60 fC | at most 1 % | 0.060 % | 0.115 % | 0.068 % | met |
| return 7 us after 60 fC | at most 1 % of peak | 0.122 % | 0.125 % | 0.155 % | met |
| test-mode gain against detector gain | at most 3 % | 0.058 % | | | met |
| idle power | at most 1.6 mW | 1.209 mW | | | met |
| 20 fC through the whole channel from a 10 us supply ramp | 160 mV to 240 mV | 192.0 mV | 174.3 mV | 206.6 mV | met |
| CSA loop phase margin, bare and 50 pF | at least 45 deg | 104.8, 98.7 deg | 103.3, 100.6 deg | 106.6, 97.7 deg | met |
| PZ stage, integrators, buffer phase margin | at least 45 deg | worst 71.5 deg | worst 77.2 deg | worst 67.5 deg | met (buffer is the worst) |
| bias settling, ramps of 1 us and 1 ms | at most 20 us | 5.26 us | 4.25 us | 4.83 us | met |
| reference current | 5 uA to 20 uA | 10.46 uA | 10.80 uA | 10.22 uA | met |
| gain, return and INL over 8 mismatch samples at tt | as above | 9.25 to 9.88 mV/fC, at most 0.73 %, at most 0.11 % | | | met |
| ENC stretch target | at most 900 e at tt | 1220 e | | | missed (a stretch row gates nothing) |
| amplitude change over five 60 fC charges 10 us apart (project row) | at most 2 % | 0.57 % | 1.11 % | 0.57 % | met |
| CSA headroom during those charges (project row) | at least 300 mV | 627 mV | 713 mV | 504 mV | met |
| CSA headroom at a steady 50 kHz of 60 fC (project row) | at least 300 mV | 655 mV | 741 mV | 532 mV | met |
| CSA overshoot for 1 fC on a bare input (project row) | at most 23 % | 0.33 % | 0.20 % | 0.51 % | met |
| gm of a CSA input unit on the bias (project row) | 107 uS to 131 uS | 118.9 uS | 124.6 uS | 116.0 uS | met |
| charge left on the detector at the v1 peak, 10 fC and 60 fC (project row) | at most 3 % | 1.28 % | 1.70 % | 1.58 % | met |
| 20 fC after a 1 ms supply ramp (project row) | 160 mV to 240 mV | 192.4 mV | 174.5 mV | 207.4 mV | met |
| lock after a 1 ms supply ramp (project row) | at most 150 us | 85.0 us | 87.7 us | 84.3 us | met |

The drawn core has a configuration of its own, `signoff run signoff/csa_core.toml`, which ended SIGNOFF PASS in the same clean-clone run. Its layout passes KLayout's DRC deck and Magic's full rules, matches its schematic in LVS, and gives 4.31 pF of wiring capacitance in the extraction. Its project row holds vref within 5 mV of the input level over eight mismatch samples at each corner, and read -4.28 mV to 2.82 mV at tt, -4.67 mV to 2.67 mV at slow and -3.36 mV to 3.42 mV at fast. The planted layout fault (the replica's gate strapped to the input bus) was caught by LVS.

Figures that no row holds, from `signoff sim signoff/channel.toml BENCH --corner CORNER --samples 0` on the netlists of this commit, with the extracted core:

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| bare-input test-mode gain (drawn 0.5 pF) against the detector path with 50 pF | +6.97 % | +20.90 % | -2.77 % | testmode |
| the same against the test-mode gain with 50 pF attached | +6.95 % | +5.9 % | +10.5 % | testmode |
| input branch current | 257.6 uA | 262.2 uA | 256.2 uA | margins |
| thinnest saturation margin (buffer tail) | 90.6 mV | 29.7 mV | 194.8 mV | margins |
| output charge per mV step on vddp | 53.2 fC | | | supply |
| output charge per mV step on vdd | 0.03 fC | | | supply |

The whole `.ci/run` of commit b6a76cf took 10 min 21 s on this machine's 8 cores. The benches simulate Magic's extraction of the core with each group of parallel fingers merged into one device (layout/merge_fingers.py), which keeps a channel run near its schematic time. Magic's own netlist has 1,227 devices and made the pulse and noise benches six to eight times slower. At tt the merged netlist gives 1219.5 e of ENC against 1213.3 e from Magic's full netlist (`signoff sim noise --corner tt --samples 0`).

Because vddp reaches the input at about 53 fC per mV, the ENC limit allows only a few microvolts rms of vddp noise in the shaper band. The output baseline sits at vref plus the chain's offset. doc/datasheet.md gives the channel's pins, conditions and main curves. `make crossings` runs the shortest benches at the crossings of the corner ranges and with the poly temperature coefficient, and doc/design_notes.md keeps its table.

What is not built yet stands in signoff/pending with its reason: the Python model, the discriminator, the eight-channel array with its pile-up logic and flow, and three planted faults (two in circuits, one in the logic). doc/design_notes.md keeps the design failures and the attempts on the peaking time, and doc/design_review.rst the review table.

## Using it

| command | what it does |
|---|---|
| `make` | simulates every bench of the channel at tt (`CORNER=slow` or `fast` for another corner) and prints its figures |
| `make layout` | draws the CSA core into build/gds/csa_core.gds |
| `make extracted` | extracts the drawn core and merges its parallel fingers into build/extracted/csa_core_merged.spice |
| `make test` | runs the project's own tests, builds and extracts the core, then runs `signoff run` whole on each configuration in signoff/ |
| `make nodeset` | rewrites the operating-point guesses in benches/ after a circuit change |
| `make crossings` | runs the shortest benches at the crossings of the corner ranges (benches/crossings.toml) and the poly-coefficient case, outside CI (`JOBS=N` for parallel runs) |
| `make plots` | redraws the datasheet's plots and the plot of the drawn core in doc/ (installs python3-matplotlib) |

Both `make` and `make test` install what they need from Debian's packages (python3-numpy, python3-pytest). They also need ngspice, the SKY130 kit under PDK_ROOT, Magic and Netgen, the klayout module of $PYTHON_EXE (default /opt/eda/bin/python3), and the sign-off command `signoff`, which the project does not ship. `signoff` judges every row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per file: bias, csa_core, csa, pz_stage, shaper, opamp, buffer, test_inject, channel |
| benches/ | ngspice decks named after their benches, the stability command, the measurement script, the operating-point guesses with their generator, the crossings configuration and the poly-coefficient script |
| layout/ | the klayout.db script of the CSA core, its plot script, the finger merge and the extraction configuration |
| signoff/ | the channel's configuration and the drawn core's, their copies of the locked limits, and the pending list |
| tests/ | unit tests of the measurement script, the guess writer, the poly-coefficient copy and the finger merge, with their inputs in tests/cases/, and the planted layout fault in tests/faults/ |
| doc/ | datasheet with its plots and their generator, the plot of the drawn core, design notes and the design review table |
