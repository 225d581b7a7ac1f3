# Design notes

These notes keep the design failures met while the first cut of the channel was built, each with its cause and fix, and the attempts on rows that are still open. Figures name the run that gave them. Runs named `signoff sim BENCH CORNER` were made with `signoff sim signoff/channel.toml BENCH --corner CORNER` on the netlists committed with the note; the whole-run figures are in the README.

## Failures and fixes

### Mf1 could not conduct at slow

With the Mf1 well on vdd, the body effect left Mf1 and its replica unable to carry 0.5 nA at the slow corner, and the CSA lost its operating point. The wells of Mf1, its copies and the replica now sit on their own sources (v1 for Mf1 and the copies, vref for the replica).

### vref offset from narrow replica devices

The first replica load was one narrow device, and vref sat 12 mV to 15 mV away from the CSA input, against the 5 mV that the N-fold copies need. The replica load was made 0.95 um wide beside six 4 um units, which brought vref within 1 mV of the input. After the later changes to Mf and the bias filters the operating points in benches/nodeset.inc put vref 4.3 mV, 3.8 mV and 5.3 mV below the input at tt, slow and fast, so the fast corner is 0.3 mV over the plan's 5 mV. The return rows are still met (largest 0.07 % at fast), and the replica has not been retuned.

### Peaking time too long at the planned time constant

With tau = 0.5 us the peaking time was 1.33 us at tt, because the CSA rise and the finite opamp bandwidth add to 2 tau. The time constants went to 0.36 us and then 0.35 us (see the attempts below).

### Bias cell did not start at slow

The first beta multiplier used 4/2 um PMOS mirrors, which could not start at the slow corner. They are now 40/2 um, and the NMOS devices are 4 um long against DIBL.

### CSA stayed unlocked after power-up

In the first function run the output sat at 0.05 V after the supply ramp. The Mf gates (vgf) were coupled up with v1 as the CSA output ran to the rail, and the 0.5 nA scale current needs tens of microseconds to pull vgf back, so Mf1 stayed off and the input charged at about 140 pA. A 2 pF MIM from vgf to vss now holds vgf low while the replica charges it up, and `signoff sim function tt` gives 195 mV for 20 fC.

### A long narrow device breaks the ss model

At the slow corner the first time point of a power-up transient failed ("timestep too small"). The cause was the scale-current sink, 0.42/20 um, which falls in a model bin whose ss corner gives a negative pclm. signoff sets `ng_nomodcheck`, so the fatal check never printed. Every device of W 0.42 um to 0.55 um and L 8 um to 20 um was moved out of that bin (the Mf scale chain and the bias start-up pull-up), and `benches/make_nodeset.py` runs its operating points without `ng_nomodcheck` so that such a bin shows up again. The scale current is now 0.39 nA, 0.56 nA and 0.81 nA at slow, tt and fast.

### sqrt errors in the operating point of mismatch samples

In six of eight mismatch samples at tt the operating-point search printed `Error: ... out of range for sqrt` in a res_xhigh_po body, which voids the run. A single kit resistor gives the same message once it sees several hundred volts, so the error comes from Newton iterates far from the solution. Source stepping avoided it at tt but failed at slow and, with fixed steps, converged on a false state with v1 below the input. We now give every bench a full set of `.nodeset` guesses from the nominal operating point of each corner (benches/nodeset.inc, written by benches/make_nodeset.py, picked by the supply value). All 24 pulse runs, nominal and mismatch at three corners, then completed.

### Bias noise dominated the ENC

The first noise run gave 14,900 e at tt. A per-device breakdown at 300 kHz showed the bias cell and the CSA's reference diode on top. The folding source mirrors the 10 uA reference 31 times and the load source six times, so the reference's noise is multiplied into the input branch. The cascode gate also moved vref through the replica's DIBL. The gates of the folding source, the load source and the cascodes are now fed through 1 Mohm and 10 pF low-passes (16 kHz), which gave 2,330 e in `signoff sim noise tt`. With 3.2 Mohm and 20 pF the ENC fell to 1,700 e, but the CSA then took more than 400 us to lock after power-up, because vref overshot while the filtered gates came up and left vgf high. With 2 Mohm the ENC was 1,974 e and the lock took about 180 us. The 1 Mohm version is kept for now. The folding source itself is the largest term left (2.8 uV/rtHz at the output against 1.4 uV/rtHz for the whole input array), half of it flicker.

### Buffer tail in triode

The margins bench showed the buffer's tail 32 mV into triode at tt and 56 mV at slow, with only VDD - vref for Vsg and tail. The tail, its reference and the output source are now four times wider and the pair twice as wide, which leaves 65 mV, 24 mV and 135 mV at tt, slow and fast.

### Test-mode measurement window

The cal ramp up to its idle level puts 15 nA into the input for 10 us, which moved the output 214 mV upward, more than the 20 fC detector pulse moved it down, so the measurement rejected the detector response. The detector charge now arrives after the ramp has settled.

## Attempts on open rows

### Peaking time at slow

The window is 0.75 us to 1.25 us. res_xhigh_po and cap_mim_m3_1 move together in ngspice, so a plain R C is 1.29 times typical at slow and 0.75 times at fast, which spans 1.72 against the window's 1.67. The triode segments of the plan were dropped because they have no overdrive within the supply (see the review table).

| attempt | change | slow | tt | fast | run |
|---|---|---|---|---|---|
| 1 | tau = 0.5 us, opamp stand-ins | | 1.33 us | | pulse deck at tt only, before the opamps existed |
| 2 | tau = 0.36 us, transistor opamps | 1.320 us | 1.029 us | 0.778 us | `signoff sim pulse` at each corner |
| 3 | every shaping resistance scaled by 0.97 (tau = 0.35 us) to put fast at its bound | 1.292 us | 1.007 us | 0.761 us | `signoff sim pulse` at each corner |

The third attempt is kept. The ratio of slow to fast stays at 1.70, so no single time constant fits the window while the resistor and capacitor corners move together, and the row stays pending.

## Figures from single benches

- Stability, `signoff sim stability` at tt, slow and fast: CSA loop 97 to 100 degrees bare and with 50 pF, PZ stage 95 to 98, integrators 108 to 113, buffer 68 to 74.
- Operating-point margins, `signoff sim margins` at tt, slow and fast: the thinnest is the buffer tail at slow, 24 mV. Every opamp pair and tail has at least 100 mV.
