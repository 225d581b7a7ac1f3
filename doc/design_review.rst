Design review
=============

The plan of the channel was reviewed before design work, and a second review of the plan added two cases later. Each row below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. "Run" means that the test exists and was run on the first cut of the channel; "not yet run" means that the test or the part it needs does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A plain kit R C spans 1.72 in peaking time over the corners against the window's 1.67, so the slow or the fast end misses.
     - Serious
     - The plan's triode segments were dropped (case 14). Tau was set to 0.35 us so that both ends are as close to the window as the spread allows. Slow still misses and is listed as pending with three recorded attempts.
     - Pulse bench at tt, slow and fast, and at the crossings with the poly temperature coefficient applied by hand (make crossings). Run: 1.29 us at slow, and 1.38 us and 0.68 us with the coefficient.
   * - 2
     - With Mf1 saturated at 10 pA its scale current is below 1 pA, so a few charges a millisecond drive the CSA out of range and power-up takes milliseconds.
     - Serious
     - Scale current of 0.39 nA to 0.81 nA from a replica whose source is vref. The channel's operating points put vref 2.6 mV to 3.6 mV below the CSA input, inside the plan's 5 mV.
     - Rate bench (five 60 fC charges 10 us apart) and steady bench (60 fC every 20 us, twelve charges), each with no dark current and with 10 pA, as the project rows rate_droop, rate_headroom and steady_headroom. Run: met at every corner. The function bench shows the lock after power-up (47 us to 56 us), not charges 20 us and 1 ms after the ramp.
   * - 3
     - A PMOS input pair at vref has no headroom at fast.
     - Serious
     - NMOS pairs in the PZ stage and integrators, and a minimum-length PMOS pair in the buffer.
     - Margins bench printing Vds minus Vdsat of every opamp pair and tail. Run at tt, slow, fast and the crossings. It found the buffer tail in triode, which was then fixed. Every margin is now positive, the thinnest 33 mV (buffer tail, ss devices with low passives).
   * - 4
     - res_xhigh_po is noiseless in ngspice's .noise by default.
     - Serious
     - ``set enable_noisy_r`` in the start-up lines of the configuration.
     - Resistor-noise bench as the project row resistor_noise, and a unit test that fails without the line. Run.
   * - 5
     - The bare-input CSA loop is faster than its folding pole.
     - Serious
     - A 3 pF MIM load on v1, and eight load units, so the cascode branch carries 58 uA, 74 uA and 102 uA at slow, tt and fast.
     - Stability bench with cdet of 0 and 50 pF at every corner, and the barestep bench (1 fC on a bare input, project row barestep_overshoot). Run: at least 98 degrees and under 1 % overshoot.
   * - 6
     - vddp noise reaches the input at 50 fC per mV.
     - Serious
     - A separate vddp pin for the input device and its replica, and a datasheet figure.
     - Supply bench. Run at tt: 52.9 fC per mV on vddp and 0.03 fC per mV on vdd.
   * - 7
     - One absolute threshold cannot follow eight baselines.
     - Serious
     - Each discriminator compares with its own baseline.
     - Array bench at every corner and with mismatch. Not yet run, as the array is not built.
   * - 8
     - Time over threshold cannot tell pile-up from one large pulse.
     - Serious
     - A peak-sensing comparator in each discriminator.
     - Array bench with close pairs at slow and fast. Not yet run.
   * - 9
     - Stability checked against ideal neighbours.
     - Minor
     - Every loop is broken in place with its real neighbours.
     - Stability bench, which inserts the break into the channel netlist. Run.
   * - 10
     - A strong-inversion beta multiplier leaves the 5 uA to 20 uA window.
     - Minor
     - A weak-inversion beta multiplier.
     - Start-up bench with 1 us and 1 ms ramps. Run: 7.8 uA to 13.6 uA.
   * - 11
     - Raising test with cal at its idle level injects 500 fC.
     - Minor
     - test is switched with cal at vss, and cal ramps slowly to its idle level.
     - Test-mode bench with test asserted inside the transient. Run: 0.08 % at tt.
   * - 12
     - The noise and power tables left out terms.
     - Minor
     - The tables were redone.
     - Per-device .noise breakdown. Run by hand at tt over the band (see the design notes), not yet as a bench at 0 C and 70 C. It showed the bias and folding-source noise, which were then filtered and degenerated.
   * - 13
     - A finely fingered input array would slow every extracted run.
     - Minor
     - 40 units of 28 fingers of 15 um.
     - Timing of the extracted runs. Not yet run, as the core is not drawn.
   * - 14
     - The triode nfets of the shaping resistors have no gate overdrive within the supply. A nfet of 1/0.35 um with its source at vref and its gate at VDD leaves -0.03 V, -0.11 V and -0.21 V of overdrive at slow, tt and fast, and its resistance spans 70 kohm to 3.1 Mohm.
     - Serious
     - The segments were dropped and every shaping resistance is a kit resistor. The peaking-time row stays pending (case 1).
     - Single-device operating point at the three corners. Run.
   * - 15
     - A slow baseline follower settles on the pulse average, which at 50 kHz of 60 fC lies 55 mV below the resting level and raises the threshold by that much.
     - Serious
     - Not built yet. The discriminator's baseline holder must be a slew-limited follower with equal rates up and down, one array case must start with it settled at 50 kHz of 60 fC, and the datasheet must state the resting level as the baseline. These rules are on the pending list.
     - Array bench. Not yet run.
