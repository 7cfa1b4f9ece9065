=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed against the specification before design work, by worked cases (headroom, range, stability, start-up, logic sequences and run time) with hand calculations and small numerical models. Eleven faults were found and the plan was fixed for each. The table below gives each failing case, its severity, the fix and the run of this repository that covers it. The figures in the last column of sections 1 and 2 are from the sign-off run of the first circuit, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Replica gates at vsense and vsense - dV sit dV/2 below the main pairs, so in each crossover the loop holds gm off by the local slope (8 to 11.6 % at 30 mV).
     - high
     - dV chain centred on the sense node, a gates at vc + dV/2 and b gates at vc - dV/2.
     - gm_sweep at tt and ss_cold (4.9 and 6.9 %)
   * - 2
     - Replica offset enters gm as (Vos_n - Vos_p) / dV, 5 to 7 % sigma, which no nominal corner shows.
     - high
     - Project row over 30 mismatch samples; the replica was enlarged and doubled without chopping (case 16).
     - gm_variation_mismatch, 30 samples at every corner
   * - 3
     - I_dv drawn from the feedback tap moves out by tens of mV at gain 4 and starves at 0.15 V.
     - high
     - Separate 80 kOhm sense string and switches, centre clamped at 0.2 V and vdd - 0.2 V behind 20 kOhm, I_dv of 2 uA from weak-inversion copies.
     - function at gain 4, 0.05 and 0.375 V, every corner; gm_sweep at 0.15 V, ff_hot
   * - 4
     - T2 with a small R_ref needs 150 uA or more for gm_f R_ref of 10, and the G0 formula was off by two.
     - high
     - T2 takes 4 dV across R_ref near 22 kOhm, G0 = 8 / (R_ref + 2/gm_f).
     - gmloop prints gm_f R_ref (6.8 at tt) and G0 (279 uS at tt); power
   * - 5
     - Replica folds and T2 missing from the power budget.
     - medium
     - Both counted, output at 250 uA.
     - power (1.02 mW at tt, worst common mode)
   * - 6
     - A plain break at vinn drops the tap pole and reads the gain-2 margin 21 to 24 deg high.
     - high
     - Double injection at vinn, tap pole in the gain-2 budget.
     - openloop and loopgain, all corners; both methods side by side at gain 2 in the design notes
   * - 7
     - Replica gates on the feedback tap put about 3 pF there and leave 46 deg at gain 2.
     - medium
     - Replica on the sense string, so the tap carries only vinn.
     - loopgain at gain 2 (75.7 deg worst, ff_hot)
   * - 8
     - With out at 1.65 V on 1.71 V the output stage keeps a gain near 2, so gain 4 at full scale errs by about 13 mV.
     - medium
     - Output range 0.2 to 1.5 V at gains 2 and 4; first stage sized for gain at ss_cold.
     - function at ss_cold (0.19 mV)
   * - 9
     - Folds at 4 x 20 uA make 53 nV/rtHz and 5 mV of offset at 0.15 V.
     - high
     - Tail clamp, folds kept out of weak inversion, their terms in the noise and offset budgets.
     - noise with its largest contributors, every corner (28.1 nV/rtHz worst, ff_hot); offset at 0.15 V (2.6 mV sigma)
   * - 10
     - Only the b gates behind R_dv, so a common-mode step moves dV and throws the tails to the floor or to 4x.
     - high
     - Equal R_dv/2 halves and equal gate loads about the centre; tail clamp.
     - settle at every corner, both directions, with the vctl excursion printed
   * - 11
     - Figures that cannot fail: last samples, sweeps over the points that converged, start-up with no check of the end state; kit cells in every transient would take most of the CI time.
     - medium
     - Final windows of the last 20 % flat within 0.25 mV, sweeps of every point, one 0 dB crossing, end-state checks; RTL through d_cosim, clk still where the gain is fixed.
     - tests of the measurement code; run times in the sign-off logs

2. Second review of the plan
============================

A second reading of the plan and the specification gave four more cases. Each is entered here with what was found on the circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Replica offset alone gives 6 % sigma at 1.5 mV and dV = 35 mV, so a mismatch run misses 10 % with high probability, and a chopper from clk/2 cannot average a loop that settles in 150 ns.
     - high
     - Closed by case 16. Chopping from clk was not built: the specification takes gm from an AC sweep, which sees one frozen chop phase.
     - gm_variation_mismatch, 30 samples at every corner
   * - 13
     - AC decks linearise about the reset state, so the gain-2 and gain-4 margin rows would measure gain 1.
     - high
     - loopgain drives sel[2:0] at the one-hot code and writes no record unless out / inp equals the gain.
     - loopgain (closed-loop gain printed, 2.000 and 3.999 at tt)
   * - 14
     - Start-up from a stuck output or a loop parked at its floor still reads a short time, because the final value is the run's own.
     - high
     - startup times out and both tails, needs out within 10 mV of gain x inp and each tail within 2 % of its operating-point current; settle needs each final level within 10 mV of its target.
     - startup and settle, every corner
   * - 15
     - Stopping clk after the sampling edge of a gain change leaves two feedback switches closed.
     - medium
     - The pin table states that a gain change takes two rising clk edges and that clk must not stop between them.
     - pin table of the README; the logic bench is not built yet

3. Review of the first circuit
==============================

The landed schematic was read device by device, and its operating points and benches were run at tt, ss_cold and ff_hot. The table below gives each case found, its severity, the fix and the row of the sign-off run that covers it. Figures in the last column are from ``make test`` on the sources of this table, with r2r_input, r2r_classab and r2r_gmloop extracted and the other blocks schematic; the saturation row runs on the schematic in its own configuration.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - gm variation over 30 mismatch samples: worst 19.8 % at tt (9 of 30 above 10 %), 24.4 % at ss_cold, 13.7 % at ff_hot, from the replica offset over dV.
     - high
     - Budget by device group (design note 13); pairs at n 160/1 and p 320/2, a replica of two copies of each pair device and tail, tails at W/L 64/4 and 128/4, longer replica fold mirrors, the dV chain and centre of design notes 14 and 15.
     - gm_variation_mismatch, 30 samples at every corner, no longer a stretch row (7.3 % worst, ff_hot)
   * - 17
     - At ss_cold the feeds of the two gate-bias stacks (xmb26, xmb10) sit at 57 and 67 mV, in triode, and carry 5.4 and 6.0 uA instead of 10; the floating source's pmos half carries 2.0 uA.
     - medium
     - Stack pmos copies with their wells on their sources, wider class-AB and floating-source devices, feeds on their own low-density references (design note 20).
     - saturation_margin at ss_cold (every bias reference 124 mV or more out of triode at 1.71 V and -40 C)
   * - 18
     - At ff_hot the replica cascode xq13 sits 52 mV into triode at 0.15 V, xm8 35 mV and xm7 20 mV.
     - low
     - 160 um top cascodes near weak inversion, top mirrors at 42/1 and 512/3, and both cascode biases from one low-W/L diode each, which track the mirrors and not the resistor corner (design note 22).
     - saturation_margin (36.6 mV worst, ss_cold, 1.65 V); every cascode 30 mV or more at the six crossings too
   * - 19
     - No run shows which devices leave saturation at the corners.
     - medium
     - Saturation bench: smallest Vds - Vdsat over the listed devices, with each exclusion and its reason in the deck, as a project row of at least 30 mV, run on the schematic in its own configuration because it reads device probes.
     - saturation_margin in signoff/r2r_saturation.toml, every corner at 0.15, 0.9 and 1.65 V
   * - 20
     - Noise 28.1 nV/rtHz at ff_hot and 1.65 V against 30, half of it from the bottom fold mirror, and the contributor list leaves out resistors.
     - medium
     - Bottom mirror in strong inversion on a higher fold, G0 near 300 uS with 1.3 pF Miller capacitors (design note 17); resistors in the contributor list, with a test.
     - input_noise (24.3 nV/rtHz worst, ff_hot, 1.65 V)
   * - 21
     - The replica centre at gains 2 and 4 rests on a loaded sense tap that no run measures.
     - medium
     - gm sweep with the gain 2 and gain 4 selects over the range each input reaches.
     - gm_variation_gains (4.1 % worst, ff_hot, gain 2)
   * - 22
     - The corner crossings were never run.
     - medium
     - ``make crossings`` runs each block's shortest bench at six crossings (design note 27); the cascode biases were mended there (case 18). Two cases stay listed: the unity-gain frequency at 1.65 V at ff, 1.71 V, 105 C, and the chain source at the hot and low-resistor 1.71 V crossings.
     - crossings table in the design notes; pending list
   * - 23
     - startup and gmloop read @m device currents, which extraction renumbers.
     - medium
     - startup times the tail control voltages vctl_n and vctl_p into 2 mV of their operating points; gmloop takes T2's degeneration from its gate and source nets, which the drawn block labels.
     - startup_time and gm_loop_phase_margin on the extracted netlists (3.3 us and 59.0 deg worst)

4. Review of the first release
==============================

The released driver was read at a design review (netlists, benches, layout scripts and model), and its operating points, loop gains, supply rejection and gm sweep with mismatch were run at ff, 1.71 V, 105 C with high and with low passives, core blocks extracted. That point lies inside the specified ranges but outside the three corners of the release. The table below gives each case found, its severity, the fix and the run that covers it. Figures in the last column are from the CI run of commit 4b9c42c, on the extracted core for the rows of the driver and on the schematic for the saturation configuration, unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - At ff, 1.71 V, 105 C with high passives and the input at 1.65 V the unity-gain frequency was 4.84 MHz against 8, the loop gain flat at 30 dB below 10 kHz and the supply rejection 32.1 dB at 10 kHz against 46. The README printed the row as met.
     - high
     - Fourth corner ff_hot_1v71 in every configuration, from the specification's locked limits; class-AB control and p tail switch below (cases 25 and 26).
     - every row at ff_hot_1v71; unity-gain frequency 9.99 MHz at 1.65 V, supply rejection 53.3 dB at 10 kHz
   * - 25
     - With out at 1.65 V the output pmos sourced 280 uA with 61 mV across it. The class-AB control ran at 28 mV of overdrive, so the off device kept 185 of its 310 uA, and both gain strings drew about 100 uA from out at gain 1, where they do nothing.
     - high
     - Class-AB control split unevenly with xm15 in strong inversion, so that the triode pmos turns xm18 down to 24.9 % at ff_hot_1v71 (design note 46); foot switches open both strings at gain 1 (design note 42). Under a 0.6 mA load the sinking direction keeps 87 to 96 %, and that row stands as out of reach with three attempts (design note 47).
     - openloop and psrr at 1.65 V at ff_hot_1v71; total_power; classab_off_share and the class-AB load bench's quiescent current at eight corners
   * - 26
     - gm sweep with four mismatch samples at the same point gave 9.4 to 11.0 %. The upper centre clamp could not hold the replica centre, which sat 108 mV above its level, and the chain source xq1 was 36 mV into triode.
     - high
     - p tail switch at vt2, so that every p pair is off above about 1 V; keeper on the pmos mirror; upper clamp from a wide follower near vdd - 0.3 V, lower clamp below the range (design note 39).
     - gm_variation_mismatch, 30 samples at the four corners (8.86 % worst, ff_hot; 4.90 % at ff_hot_1v71); chain source in the saturation list
   * - 27
     - The distortion note blamed the gm loop's lag alone. The sense path (-45 deg at 2.2 to 2.5 MHz) leaves the replica about 27 mV of common mode behind the main pairs at 250 kHz, near -55 dBc even with an ideal gm loop.
     - medium
     - Note and pending reason corrected (design note 35). A feed-forward tail current switch driven by the common mode is the route, not built.
     - distortion stretch row, listed as missed
   * - 28
     - The saturation bench left out the output and class-AB devices at 0.15 and 1.65 V and the p pair and its tails at 1.65 V. The crossings ran outside CI at nominal only, and supply rejection was never run there.
     - high
     - Exclusions only for devices under 5 % of their mid-rail current or under 0.1 uA, each echoed; the output pair in a row of its own; the saturation configuration at the four corners and the four other crossings; ``make crossings`` runs every per-corner row of the driver on the extracted core (design notes 27 and 43).
     - saturation_margin (30.9 mV worst, ff_hot, 1.65 V); output_saturation_margin, out of reach; crossings table in design note 27

5. Review of the whole-range release
====================================

The driver as released with the fourth corner was read at a design review (class-AB stage, gm loop with its p tail switch, gain network with its foot switches), and single benches and extra decks were run on the schematic at the four corners and, for the phase margin, on the extracted core at ss, 1.71 V, 105 C with low passives. The table gives each case found, its severity, the fix and the run that covers it. Figures in the last column are from the CI run of commit 1862178 unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - At gain 4 with out at 1.5 V, at ff, 1.71 V, 105 C, the open gain-1 switch's lvt pmos, its gate only 0.21 V above out, passed about 240 nA from out into vinn and on through the gain-4 switch into the quarter tap: out - 4 inp was -9.3 mV, and -16.8 mV at 1.53 V. The design notes put the error down to the loop gain near the rail.
     - high
     - The pmos side of the switch as a T whose middle is pulled to vss at gains 2 and 4, widened to keep its time constant to vinn; the note corrected (design notes 49 and 51).
     - function_corners (4.72 mV at ff_hot_1v71, 9.34 before); gain1_switch_leak at eight corners (0.56 nA worst, at most 2)
   * - 30
     - The gain-1 phase margin at 1.65 V on 1.71 V with low passives is 51.8 to 53.7 deg at three crossings on the extracted core, against 55, and no CI run looks there. The output pmos in triode leaves the output stage's gain near 1, and extraction adds 6.5 deg of lag at gn.
     - high
     - Miller capacitors from 1.34 to 1.54 pF each, r2r_classab redrawn (5118 um2, at most 5200) with the Miller row's window moved with the drawn value; gp's wiring, weighed first, was worth at most 3.7 deg (design notes 55). A crossings configuration in CI runs the gain-1 loop and the supply rejection at the four crossings, core extracted.
     - crossing_phase_margin in CI (57.5 deg worst, at least 55); crossing_unity_gain_bandwidth (11.5 MHz) and unity_gain_bandwidth (8.81 MHz at ff_hot_1v71, at least 8); CI run of commit 9c350bf
   * - 31
     - The class-AB off-share row stood as out of reach, but its three attempts only moved the split of one floating pair. A control that acts on each output gate apart (a minimum selector or an adaptively biased branch) was never tried.
     - medium
     - The row is listed as missed, not out of reach, with that in its pending reason (design note 47).
     - classab_off_share at eight corners (96.1 % worst, at most 25), open
   * - 32
     - CI took 55 to 82 minutes on 8 cores against the 30 aimed at, mostly in 120 gm mismatch samples on Magic's per-finger netlists at about 1.8 CPU-minutes each, 90 offset transients, twelve settling runs and the function and model benches.
     - high
     - Merged fingers in the extracted netlists, step caps in the offset and function benches, configurations side by side (design notes 52 and 53).
     - ``bash .ci/run``: 9 min 32 s and 59.9 CPU-minutes on 8 cores
   * - 33
     - With out at 1.65 V at gain 1 the upper replica clamp draws 6 to 17 uA from out through the sense switch while the output pmos is in triode, and no output budget named it.
     - low
     - Named in the output stage's load at 1.65 V (design note 54).
     - saturation bench at 1.65 V (6.3 to 17.2 uA)
