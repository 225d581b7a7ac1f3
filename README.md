# drumlin-charge

drumlin-charge is the readout channel of one pixel of a semiconductor-scintillator array, at transistor level in SKY130. It reads a 1 mm by 1 mm epitaxial photodiode (50 pF, up to 10 pA of dark current, cathode on the input) with a 1 us peaking time, from 1.7 V to 1.9 V and 0 C to 70 C. A folded-cascode charge amplifier with a large weak-inversion PMOS input device and a subthreshold PMOS feedback transistor (Mf1) is followed by an N-fold pole-zero stage, a CR-RC2 shaper of two active-RC integrators and a two-stage Miller output buffer for 10 pF. A weak-inversion beta multiplier biases every block, and a test-injection switch puts charge on the input through 0.5 pF. The output pulse is negative-going from vref, about 10 mV/fC.

```
 detector     +-------------+  v1  +-------------+  v2  +-------------+  v3  +-------------+  v4  +--------+
 50 pF, 10 pA | CSA         |----->| 5 copies of |----->| integrator 1|----->| integrator 2|----->| buffer |--> out
 --> in ----->| Cf1 || Mf1  |      | Cf1 || Mf1  |      | gain 2      |      | gain 3.95   |      | 10 pF  |
     ^        +-------------+      | into the PZ |      +-------------+      +-------------+      +--------+
     |         vddp |  | vref      | stage R2||C2|            ^ vref             ^ vref
 test_inject        +--+---------->+-------------+------------+-----------------+
 (cal, test)   bias: weak-inversion beta multiplier with start-up, 10 uA to each block
```

The N-fold technique follows *Low-Power Amplifier for Readout Interface of Semiconductor Scintillator* (Yun, Stanacevic and Luryi), Section III.A: five copies of Cf1 and Mf1 carry five times the CSA's feedback current into the second charge stage, so the nonlinear discharge of Mf1 cancels at any signal size. The input device is sized by the weak-inversion optimization of its Section II.B.

## Results

Every figure below comes from the whole run `signoff run signoff/channel.toml` that `.ci/run` made on a clean clone, on the netlists in spice/ of this commit, simulated as schematics with estimated wire loads. No figure is from an extracted layout or from the model, since neither exists yet. tt is 1.8 V and 27 C, slow is ss at 1.7 V and 0 C with high resistors and capacitors, fast is ff at 1.9 V and 70 C with low ones.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| ENC at 50 pF and 10 pA | at most 1500 e (extracted core) | 1193 e | 1180 e | 1233 e | met on the schematic, core not extracted yet |
| peaking time | 0.75 us to 1.25 us | 1.005 us | 1.291 us | 0.759 us | missed at slow |
| charge gain | 8 to 12 mV/fC | 9.62 | 8.62 | 10.73 | met |
| INL, 1 fC to 60 fC | at most 1 % | 0.064 % | 0.074 % | 0.235 % | met |
| return 7 us after 60 fC | at most 1 % of peak | 0.020 % | 0.035 % | 0.103 % | met |
| test-mode gain against detector gain | at most 3 % | 0.08 % | | | met |
| idle power | at most 1.6 mW | 1.150 mW | | | met |
| 20 fC through the whole channel from a supply ramp | 160 mV to 240 mV | 192.7 mV | 172.6 mV | 214.8 mV | met |
| CSA loop phase margin, bare and 50 pF | at least 45 deg | 103.1, 98.5 deg | 101.8, 99.6 deg | 103.9, 98.3 deg | met |
| PZ stage, integrators, buffer phase margin | at least 45 deg | worst 71.2 deg | worst 74.2 deg | worst 68.7 deg | met (buffer is the worst) |
| bias settling, ramps of 1 us and 1 ms | at most 20 us | 1.01 us | 1.34 us | 0.72 us | met |
| reference current | 5 uA to 20 uA | 10.0 uA | 7.85 uA | 13.6 uA | met |
| gain, return and INL over 8 mismatch samples at tt | as above | 9.40 to 9.72 mV/fC, at most 0.55 %, at most 0.09 % | | | met |
| ENC stretch target | at most 900 e at tt | 1193 e | | | missed (a stretch row gates nothing) |
| amplitude change over five 60 fC charges 10 us apart (project row) | at most 2 % | 0.58 % | 0.78 % | 1.78 % | met |
| CSA headroom during those charges (project row) | at least 300 mV | 626 mV | 690 mV | 532 mV | met |
| CSA headroom at a steady 50 kHz of 60 fC (project row) | at least 300 mV | 654 mV | 717 mV | 559 mV | met |
| CSA overshoot for 1 fC on a bare input (project row) | at most 23 % | 0.34 % | 0.22 % | 0.47 % | met |

Figures that no row holds, from `signoff sim signoff/channel.toml BENCH --corner tt` on the same netlists:

| figure | value | bench |
|---|---|---|
| output charge per mV step on vddp | 52.9 fC | supply |
| output charge per mV step on vdd | 0.03 fC | supply |
| thinnest saturation margin in the margins bench | 96 mV at tt and 44 mV at slow (buffer tail), 170 mV at fast (folding source) | margins |

Because vddp reaches the input at about 53 fC per mV, the ENC limit allows only a few microvolts rms of vddp noise in the shaper band. The output baseline sits at vref plus the chain's offset. The unipolar shaper lowers the average output by the signal current times its DC gain, but between pulses the output returns to its resting level. doc/datasheet.md gives the channel's pins, conditions and main curves. `make crossings` runs the shortest benches at the crossings of the corner ranges, and doc/design_notes.md keeps its table.

What is not built yet, and each row that is not met, stands in signoff/pending with its reason: the peaking time at slow, the drawn and extracted CSA core, the Python model, the discriminator, the eight-channel array with its pile-up logic and flow, and the four planted faults. doc/design_notes.md keeps the design failures and the three attempts on the peaking time, and doc/design_review.rst the review table.

## Using it

| command | what it does |
|---|---|
| `make` | simulates every bench of the channel at tt (`CORNER=slow` or `fast` for another corner) and prints its figures |
| `make test` | runs the project's own tests, then `signoff run` whole on each configuration in signoff/ |
| `make nodeset` | rewrites the operating-point guesses in benches/ after a circuit change |
| `make crossings` | runs the shortest benches at the crossings of the corner ranges, outside CI |
| `make plots` | redraws the datasheet's plots in doc/ (needs python3-matplotlib) |

Both `make` and `make test` install what they need from Debian's packages (python3-numpy, python3-pytest). They also need ngspice, the SKY130 kit under PDK_ROOT, and the sign-off command `signoff`, which the project does not ship. `signoff` judges every row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit per file: bias, csa_core, csa, pz_stage, shaper, opamp, buffer, test_inject, channel |
| benches/ | ngspice decks named after their benches, the stability command, the measurement script, the operating-point guesses with their generator, and the crossings runner |
| signoff/ | the configuration, its copy of the locked limits, and the pending list |
| tests/ | unit tests of the measurement script and the resistor-noise check, with their inputs in tests/cases/ |
| doc/ | datasheet with its plots and their generator, design notes and the design review table |
