============
Design notes
============

Each note gives a failure met while the first circuit was built, its cause and its fix. Every figure is from the schematic. Notes 1 to 4 come from operating-point, DC-sweep, AC and noise decks run outside the sign-off flow at tt while the blocks were sized; notes 5 to 8 from ``signoff sim`` and ``signoff run`` of the project's benches, and from copies of their decks with one change, as each note says.

1. Tail control clamped too low
===============================

At 1.65 V the n replica tail reached only 18.5 uA and the loop settled with the replica current 2.2 uA short of the comparator's. The current limiter in the V-to-I sat at 0.14 V across it, in triode, so the clamp acted below 2x. The top replica mirror also sat at 0.155 V and gave a 2 uA left-right error. The limiter was doubled in width, the degeneration halved, and the mirrors lengthened to L = 2 um.

2. dV collapsing at the rails
=============================

dV fell from 34.6 mV mid-rail to 27.7 mV at 1.65 V, because the I_dv source copied a 10 uA reference at the same density and ran out of drain voltage at the top of the chain. The chain now copies 2 uA references at 0.1 to 0.25 uA/um, and the clamped centre sits behind 20 kOhm so that the clamps can hold it without loading out through the sense switch. dV now stays within 2 % from 0.15 to 1.65 V at tt.

3. Mirror noise
===============

The first noise run gave 32.5 nV/rtHz at 0.9 V and tt. The device summary put two thirds of it in the thermal noise of the bottom mirror, whose W/L of 30/2 held it in weak inversion at 26 uA. The mirrors were narrowed to 24/2 (top) and 16/2 (bottom). The figure fell to 24.2 nV/rtHz.

4. Floating source starved at the rails
=======================================

With the narrower mirrors the gm at 0.15 V dropped to 23 uS. The floating source shared the class-AB gate biases, and as the p pair poured its tail into the bottom mirror, the mirror gate rose and cut the floating source to 4 uA. The floating source now has its own bias stacks, each a mirror copy at 10 uA under a floating-source copy, so its gate drive follows the mirror.

5. Right cascode in triode at ff, 105 C
=======================================

At ff_hot the output pmos needed only 0.31 V of gate drive, which put its gate 0.1 V below the right fold node, so the right cascode went into triode. The offset grew to 17 mV and the settle and startup benches refused their end levels. The output pmos was moved to L = 0.5 um (W = 72 um), which lowers its gate. The nmos fold bias was also lowered to 0.22 V, because the p pair at 0.15 V common mode sits only about 0.3 V above ground at ff, 105 C.

6. Loop gain at vinn with the gm loop running
=============================================

At gain 2 with out at 0.85 V (inp 0.425 V, in the crossover) the double injection read a loop gain of -229 at 1 kHz. With vinn open, out reaches the tails through the sense string and the gm loop, and the offset that the tails set reaches out again. That inner loop has a gain above one in the crossover, so the opened system has a right-half-plane pole and one 0 dB crossing no longer tells the margin. A 6 us transient at the same point settled flat at gain 2, so the closed circuit is stable there. The openloop and loopgain benches now hold the integrator output at AC ground with 1 F, which leaves the operating point alone, and the gm loop's margin stays the gmloop bench's figure. The sweeps also start at 1 Hz, so a loop whose dominant pole lies below 1 kHz no longer reads as a swapped sign.

7. Double injection against a plain break
=========================================

At gain 2 and tt, on the circuit as it stood before notes 8 to 10, the loopgain deck was run once with the break driven by an ideal source through 1 F and fed back at DC through 1 GH. The plain break read 8.16 MHz and 83.1 deg, the double injection 8.13 MHz and 79.8 deg. The plain break reads 3.3 deg high here, much less than the 21 to 24 deg of the plan's estimate; the tap capacitance behind the difference was not measured.

8. P pair starved at low common mode, ff, 105 C
==============================================

At ff_hot with inp at 0.05 V (gain 4, out at 0.2 V) the p pair had 51 mV across it, well inside triode, because its source sat only 0.24 V above the gate and the nmos fold sits at 0.22 V. The gain-4 error reached 19.5 mV and the noise at 0.15 V 33.9 nV/rtHz. The p pair wells (main and replica) were moved from the sources to vdd. The body effect lifts the sources most where the common mode is lowest and costs little mid-rail, where the sources sit near vdd anyway. The top mirror was then found in triode at ff_hot (0.27 V across it against a 0.33 V saturation voltage) and the right cascode too (0.22 V against 0.25 V), so the top mirrors were doubled to 48/2 and the top cascodes to 20/0.5, with their bias copies. In the ``signoff run`` after these changes the gain-4 error at ff_hot was 1.9 mV and the noise 28.1 nV/rtHz.

9. dV chain off centre
======================

At ss_cold the replica centre sat 14 mV below vsense at 0.9 V and 57 mV below at 1.5 V. The chain's sink reference was fed from the 10 uA mirror and its source reference from a 2 uA copy of ibias, so at the cold corner the two differed by 0.7 uA, which flowed through the 20 kOhm to vsense. The soft clamps added the rest near the top. The sink reference is now fed by a copy of the chain source, and the clamp reference diodes are five times the clamp devices, so a clamp conducts 1 uA at its level. The centre then sat within 3 mV of vsense at 0.9 V.

10. gm_sweep reading half the pair gm
=====================================

With out held at AC ground, the gm_sweep bench read 138 uS at ss_cold and 1.5 V, where only the n pair conducts and the n device's own gm at the operating point is 236 uS. The output node's AC ground left the gain node unloaded, so the gain node and the right fold node swung, the pair's drain currents went out of balance and the tail node moved by 0.21 V per volt of input. The bench now holds the four fold nodes at AC ground behind the 0 V sources, so it reads the pairs' short-circuit transconductance at the operating point that the summing stage sets, which is the gm that sets the bandwidth. At the same point it now reads 235 uS. The variation at ss_cold fell from 18.0 % to 6.9 %, and the figures at the other corners also changed (tt 10.6 to 4.9 %, ff_hot 6.0 to 4.5 %). The attempts below were judged with the first form of the bench.

11. Attempts at the gm variation limit
======================================

The row is met in the ``signoff run`` of the final sources (4.9 % at tt, 6.9 % at ss_cold, 4.5 % at ff_hot). The attempts that led there, each a gm_sweep run at tt (or as noted) with the first form of the bench:

1. First full circuit, W = 40 um pairs and a 28 uA clamp: 27 %, with the loop railed below 0.35 V.
2. Pairs at W = 80 um, clamp raised, weak-inversion dV chain: 10.4 %, then 8.8 % with T2 at 10 uA a device, which cut the currents through the replica's top mirror.
3. Mirrors out of weak inversion for noise, with the floating-source stacks: 10.8 %, 12.7 % after the nmos fold bias was lowered for ff_hot, then 8.7 % at tt, 12.6 % at ss_cold and 15.0 % at ff_hot with the p wells at vdd, and 10.6, 18.0 and 6.0 % with the balanced dV chain and the wider top devices of notes 8 and 9.

12. Mismatch
============

The project's stretch row over 30 mismatch samples at tt reads 3.0 to 19.8 %, with 9 samples above 10 %. This is the replica offset of the design review's second finding. It stays open.

Corners, mismatch and the drawn core
====================================

The notes below were met while corners and mismatch were closed on the schematic and the core was drawn. Unless a note says otherwise, its figures come from ``signoff sim signoff/r2r_driver.toml BENCH --corner CORNER`` (with ``--samples 30`` for mismatch) on working copies of the cells that differed from the sources before them by the change the note names, and saturation margins from operating-point decks that print Vds - Vdsat for every MOSFET of ``r2r_analog``. The figures of the finished design are in the README, from the final sign-off run.

13. Replica offset against dV
=============================

The project's mismatch row read 19.8 % at tt, 24.4 % at ss_cold and 13.7 % at ff_hot over 30 samples, against 4.9, 6.9 and 4.5 % nominal. ``make budget`` (``r2r/budget.py``) reruns the gm sweep of one mismatch sample for 30 seeds with the mismatch of every device outside one group removed, by raising the ``mult`` of those instances to 1e8, which the kit's models use only to scale the mismatch draw. The columns give the worst variation over the seeds and the spread (sigma, in % of the mean gm) of the gm at each end of the range against mid-rail. The landed figures come from the same run on a checkout of commit 9fcd023, the last before this work; both are at ss_cold. In both runs the pattern of the dV-chain group also took in the V-to-I's degeneration resistor xr21, which its own group holds too; that group's spread is 0.03 % or less, so the rows are left as run, and the script's pattern now leaves xr21 to the V-to-I group alone.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Group
     - Landed, low end %
     - Landed, worst %
     - Final, low end %
     - Final, worst %
   * - all devices
     - 6.01
     - 24.43
     - 1.19
     - 6.49
   * - replica nmos pair
     - 2.12
     - 12.60
     - 0.79
     - 4.89
   * - replica pmos pair
     - 3.95
     - 19.39
     - 0.69
     - 4.35
   * - nmos tails
     - 2.56
     - 15.89
     - 0.61
     - 5.09
   * - pmos tails
     - 0.83
     - 9.20
     - 0.29
     - 4.39
   * - main pairs
     - 0.03
     - 7.74
     - 0.02
     - 3.81
   * - replica top fold
     - 0.59
     - 8.29
     - 0.32
     - 4.11
   * - replica bottom fold
     - 1.04
     - 8.83
     - 0.25
     - 3.79
   * - comparator T2 and R_ref
     - 0.18
     - 6.93
     - 0.09
     - 3.50
   * - dV chains and clamps
     - 0.28
     - 9.54
     - 0.05
     - 3.84
   * - V-to-I and control mirrors
     - 0.06
     - 7.04
     - 0.03
     - 3.47
   * - summing stage
     - 0.04
     - 7.87
     - 0.10
     - 4.25
   * - bias
     - 0.31
     - 9.12
     - 0.16
     - 4.17

The replica pairs dominate, as the plan's review foresaw, followed by the nmos tails and the replica fold mirrors. The main pairs, T2, R_ref and the dV chain move only the level of G0, which the variation does not see. The cheapest mix was, in order:

* Area for free where the phase margin allows it. The pmos mismatch constant of ``pfet_01v8_lvt`` is twice the nmos one, so the p pairs went to 320/2 and the n pairs to 160/1, main and replica alike. An n pair at 320/2 was tried and put 44 deg of phase margin at ff_hot (note 18).
* A replica of two copies of each pair device with two copies of each tail, at the main pairs' density. A replica at another length than its main pair does not work: with 160/1 replicas under 80/0.5 main pairs the crossovers moved apart and the nominal variation reached 27 % at tt.
* Tails at W/L 64/4 (pmos 128/4, note 21) instead of 16/1, and replica fold mirrors at 4 um length.
* dV stays near 35 mV. At 45 mV the nominal variation at ss_cold rose from 4.2 to 6.7 %, because the secant that the replica measures across dV departs from the tangent gm by a term in dV squared, largest in the crossovers.

Chopping the replica from clk was not built: the specification takes gm from an AC sweep, which sees one frozen chop phase, so the sweep would still show the full replica offset.

The recorded attempts, each 30 samples at each corner:

1. Larger pairs (160/1 both types), 64/4 tails, the dV chain of note 14 and the 10 kOhm centre resistor of note 15: worst 10.0 % at tt, 12.5 % at ss_cold, 7.9 % at ff_hot.
2. Pairs at n 160/1 and p 320/2, with G0 raised for noise (note 17): 8.4, 10.4 and 12.9 %; at ff_hot the replica fold mirrors were at the edge of triode.
3. The two-copy replica, with the fold and T2 doubled and longer replica fold mirrors: 6.0, 6.5 and 6.9 %, met. The row lost its stretch flag and runs at every corner.

14. dV drifting with the common mode
====================================

At ss_cold the chain source and sink (L = 2 um) drifted by 22 % in opposite directions over the common mode, and their sum left dV 2.5 % low at 1.65 V, where the loop then set gm high (variation 7.4 %). At L = 8 um (and their references with them) the nominal variation fell to 2.7 % at tt and 3.5 % at ss_cold.

15. Replica centre off the main common mode
===========================================

With the 20 kOhm centre resistor, the source-sink difference and the upper clamp's leakage (0.6 uA at 1.65 V, 40 mV inside its level at 1.89 V) put the replica centre 8 mV below the main pairs at ff_hot, where the p pair still conducts at 1.65 V on a tail in triode. The main p tail then carried 6.7 % less than the replica's. At 10 kOhm the offset halved and the ff_hot variation fell from 4.2 to 2.8 %. At 5 kOhm the clamps could no longer hold the centre at ss_cold, so the chain source starved and gm rose 4 % at 1.65 V.

16. Phase margin lost to the larger n pair
==========================================

The 160/1 n pair cost 6 to 7 deg at 0.9 and 1.65 V (59.3 deg at ff_hot, 1.65 V). Neither the junction areas nor a wider gain-1 switch changed it: with one input held, the n pair's larger tail-node capacitance moves more of the signal through the top mirror, whose 48/2 gates made a pole near 25 MHz. The top mirror went to 24/1 (now 42/1 for headroom), which brought 66.9 deg at the same point with the 160/1 pair.

17. Noise at ff_hot
===================

The worst input noise was 28.1 nV/rtHz (29.4 with the 160/1 n pair) at ff_hot and 1.65 V, and the bottom fold mirror gave half of it: its thermal noise per gm reads about three times that of the pmos mirror in the kit's model. The bottom mirror went from 16/2 to 6/2 on a fold raised to 0.35 V (27.1 nV/rtHz), and G0 rose by a fifth to near 300 uS, the plan's figure, with the Miller capacitors grown to 1.3 pF for the same unity-gain frequency (24.2 nV/rtHz). The floating source was cut from 20 to 14 uA for headroom. The noise bench now lists resistors among its contributors.

18. n pair at 320/2
===================

The n pair at the p pair's 320/2 put the phase margin at 43.9 deg at ff_hot and 1.65 V and the gain-2 loop margin at 39.9 deg, so the n pair stays at 160/1.

19. Four copies of the replica
==============================

A four-copy replica left the fold's right-hand cascodes without current: whenever one pair type conducts alone, the replica's differential current, four times G0 dV (about 40 uA), flows through one right-hand cascode, against a 20 uA floating source. T2 would also have needed about 40 uA a device. Two copies with the replica's floating source doubled to 28 uA, T2 as two halves and R_ref halved, met the mismatch row at 1.35 mW.

20. Bias references in triode at 1.71 V
=======================================

At ss_cold the gate-bias stacks of the class-AB and floating-source biases (two gate voltages on one branch) left their 10 uA feeds 57 to 67 mV, in triode (5.4 and 6.0 uA). Three changes gave every reference more than 0.1 V out of triode: the pmos copies in those stacks and their counterparts xm14 and xm16 have their wells on their sources, the class-AB and floating-source devices are wider, and the feeds are wide devices on their own low-density references (vbp_lo, vbn_lo), with saturation voltages near 0.06 and 0.1 V.

21. Pmos tails at 1.71 V mid-rail
=================================

With the p pair at L = 2 um its gate-source voltage rose, and at ss_cold and 0.9 V the pmos tails kept only 8 mV above saturation. They went from 64/4 to 128/4, with the control mirror xq26, for 40 mV.

22. Top cascodes at ff, 105 C
=============================

The self-biased top mirror leaves a window between the left cascode (n pair off, mirror at the floating-source current) and the mirror itself (n pair on): the two margins add up to the mirror's gate voltage less both saturation voltages, about 0.2 V less the cascode's at ff_hot. Wider cascodes (160 um) in near weak inversion widened it, the replica's top mirror went to 512/3 and the main one to 42/1. With vcp from a diode over a resistor, the resistor corner moved the mirrors' headroom by 40 mV, and at the ff crossings with high resistors the left cascode went 10 mV into triode and the bottom right cascode 29 mV. Both cascode biases now come from one low-W/L diode each, whose overdrive tracks the mirrors' saturation voltage over process and temperature and does not see the resistor corner; every cascode and mirror keeps 30 mV or more at the three project corners and the six crossings of ``make crossings`` (operating-point scans at 0.15, 0.9 and 1.65 V).

23. Gate of the V-to-I at -40 C
===============================

The V-to-I pmos xq22 sat with its source 0.2 V below vdd under the body effect, so at ss_cold the integrator output fell to 0.48 V to give 26 uA, and the replica's right bottom cascode kept only 34 mV. Its well now rides on its source (77 mV).

24. gm loop margin with the doubled replica
===========================================

Doubling the replica and T2 doubled the gm loop gain, and the margin fell to 24 deg at ff_hot and 0.9 V. The integrator went from 2 to 7 pF (59 deg); start-up at ss_cold grew from 1.2 to 3.3 us against 5 us.

25. Class-AB range
==================

Widening the class-AB control devices for headroom (note 20) put them near weak inversion, so the output device that is being turned off keeps about three quarters of its quiescent current instead of about half. With out at 1.65 V the output nmos still carries 186 uA at ff, 1.71 V, 105 C with high resistors. Narrower control devices brought that to 136 uA but cost the stacks their headroom at ss_cold, so the wide ones stay.

26. Centre clamp from a diode
=============================

At the 1.71 V crossings with hot transistors the chain source loses saturation at 1.65 V (note 27). A clamp level set by a low-W/L diode instead of a resistor held the source there, but at 1.8 and 1.89 V it clamped the replica 60 mV below the main pairs, and the variation at tt reached 10.4 %. The resistor clamp stays.

27. Corner crossings
====================

``make crossings`` runs every row of the driver that is judged at each corner, supply rejection included, at the four crossings of the supply, temperature and passives that CI's four corners leave out, with r2r_input, r2r_classab and r2r_gmloop extracted: ff_low_hot (ff, 1.71 V, 105 C, low R and C), ss_rclow_cold and ss_rclow_hot (ss, 1.71 V, low R and C, -40 and 105 C) and ff_rchigh_cold (ff, 1.71 V, -40 C, high R and C). The saturation configuration runs the same four crossings on the schematic. The table gives the worst figure of each row at each crossing, from the ``make crossings`` run on commit 9e44163 (core extracted, fingers merged, 7 min 33 s and 57.6 CPU-minutes on 8 cores). The project rows of the saturation configuration come from the CI run of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11

   * - Row (limit)
     - ff_low_hot
     - ss_rclow_cold
     - ss_rclow_hot
     - ff_rchigh_cold
   * - gm variation, % (at most 10)
     - 4.93
     - 3.57
     - 4.36
     - 3.74
   * - gm variation, 30 mismatch samples, % (at most 10)
     - 7.57
     - 7.51
     - 7.57
     - 6.87
   * - gm variation at gains 2 and 4, % (at most 10)
     - 3.69
     - 3.06
     - 3.02
     - 4.14
   * - unity-gain bandwidth, MHz (at least 8)
     - 12.7
     - 17.2
     - 13.1
     - 11.5
   * - phase margin at gain 1, deg (at least 55)
     - 58.6
     - 58.3
     - 57.5
     - 69.8
   * - settling, ns (at most 400)
     - 166
     - 285
     - 261
     - 216
   * - input noise, nV/rtHz (at most 30)
     - 24.4
     - 16.4
     - 24.2
     - 18.7
   * - offset sigma, 30 samples, mV (at most 4)
     - 2.90
     - not run
     - not run
     - not run
   * - gm loop phase margin, deg (at least 45)
     - 64.4
     - 71.5
     - 68.2
     - 69.5
   * - loop-gain phase margin at gains 2 and 4, deg (at least 45)
     - 58.6
     - 60.4
     - 58.2
     - 63.3
   * - start-up, us (at most 5)
     - 2.01
     - 3.36
     - 2.57
     - 2.56
   * - supply rejection at 10 kHz, dB (at least 46)
     - 55.1
     - 65.3
     - 59.2
     - 62.4
   * - function, mV (at most 10)
     - 5.02
     - 2.40
     - 3.73
     - 1.75
   * - model settling agreement, % (at most 15)
     - 14.6
     - 16.6
     - 16.0
     - 6.13
   * - saturation margin, mV (at least 30, project row)
     - 33.9
     - 50.9
     - 39.4
     - 48.7
   * - output pair saturation margin, mV (at least 30, project row)
     - -231
     - -78.0
     - -185
     - -111
   * - class-AB off device under 0.6 mA, % (at most 25, project row)
     - 95.5
     - 87.3
     - 93.4
     - 92.7
   * - open gain-1 switch current, nA (at most 2, project row)
     - 0.56
     - 0.00
     - 0.05
     - 0.00

The offset row is judged at tt in CI, so the crossings run draws its samples at the first crossing only. The gain-1 phase margin at 1.65 V, which stood at 51.5 to 53.1 deg at the three crossings with low resistors and capacitors, is 57.5 deg or more at every crossing with the 1.54 pF Miller capacitors of note 55, and CI now judges it there, with the supply rejection and the unity-gain bandwidth, in the crossings configuration. Earlier attempts on it, in copies of the extracted deck at ss_rclow_hot on the circuit of commit 3f89918 (51.8 deg there): a 10 % longer R_ref gave 54.0 deg, an xm18 1.5 times as wide 51.7 deg, an xm15 twice as wide 51.0 deg (half as wide 52.6 deg) and an xm16 two thirds as wide 52.5 deg; a 21 % longer R_ref gave 55.9 deg but did not fit the drawn gm loop within its area row. The larger capacitors also shortened the slowest settling at the slow crossings (ss_rclow_cold from 307 to 285 ns, ss_rclow_hot from 286 to 261 ns) and lengthened it at ff_rchigh_cold (from 189 to 216 ns), and the gain-2 loop margin rose from 54.2 to 58.2 deg or more.

One case of the crossings stays open and is listed in the pending list: the model's settling agreement misses its 15 % at ss_rclow_cold (16.6 %: from 0.15 V rising, 237 ns in the model against 285 ns) and at ss_rclow_hot (16.0 %: from 0.65 V falling, 71.7 against 85.3 ns), while it reads 14.6 % at ff_low_hot and 6.1 % at ff_rchigh_cold. The held loop at ss_rclow_hot, which had no figure, now has one (note 57): from 0.15 V the model gives 251 ns against the transistors' 261 ns. The output pair and class-AB rows miss at every corner (notes 43 and 47).

The gm mismatch samples, which reached 9.58 % at ss_rclow_cold on Magic's per-finger netlists, read 7.57 % worst on merged fingers, a different draw of the same distribution (note 52). The function row at ff_low_hot fell from 8.60 to 5.02 mV with the gain-1 switch of note 51. The unity-gain frequency is 11.5 MHz or more at every crossing, and the chain source of the replica's dV, in the saturation list, keeps 30 mV at every corner and crossing (note 39).

28. What extraction moved
=========================

With r2r_input, r2r_classab and r2r_gmloop extracted (capacitance only) and the bias and gain network still schematic, ``make test`` on the sources of this note moved the figures against ``signoff sim`` of the schematic on commit 4f7741d, whose blocks still carried estimated wire loads, as follows. The phase margin at 1.65 V and ff_hot fell from 61.1 to 58.6 deg and the gain-2 loop margin from 56.6 to 54.1 deg. The least unity-gain frequency fell from 11.3 to 10.6 MHz (ss_cold, 1.65 V), the slowest settling rose from 183 to 186 ns, the worst noise from 24.25 to 24.29 nV/rtHz, and start-up at ss_cold from 3.26 to 3.31 us. The gm rows barely moved (tt 2.63 %, ff_hot 4.18 to 4.17 %); the worst mismatch sample rose from 6.1 to 6.6 % at tt and from 6.9 to 7.3 % at ff_hot. The drawn input block puts 1.6 to 2.2 pF on vinn, above the plan's 1.5 pF for the gain-2 tap pole, which the gain-2 margin above already includes. Magic counts metal4 over metal3 across each Miller capacitor, about 54 fF on top of the capacitor's own model.

29. Model settling with the gm loop back too early
==================================================

The model (``r2r/model.py``, run by the model bench) settles each 0.5 V step in three parts: a slew at the open-loop slew rate of the amplifier with its tails held, linear settling through a fit of the held loop gain, and the gm loop's recovery, which moves the integrator gain over to that of the running loop. Its first recovery was two first-order lags, the sense path (-45 deg at 2.2 to 2.5 MHz) and the gm loop's own crossover (0.6 to 1.3 MHz), driven by the model's output. At ff_hot it settled the step from 0.15 V up in 102 ns against 144 ns on the transistors, 29 % short. The transistor run at tt with vctl_n and vctl_p saved showed the cause: the tail controls do not move for about 120 ns, because the V-to-I charges the tail gates of every pair, so the held loop rings on well past the time that the lags gave back. The recovery is now read from a block run of its own (``benches/model/recover.sp``: the follower's output forced through the step, inputs balanced), as the share of the way that vctl_n and vctl_p have gone, and the same step then settles in 133 ns. With the recovery the model's worst disagreement over the three corners is 10.8 % (ff_hot, from 1.15 V); without it, 14.4 % (ss_cold, from 0.15 V). The figures of this note are from the block runs of ``signoff sim`` of the model bench at each corner, with the core blocks extracted.

30. Model integration
=====================

The first model integrated its loop with forward Euler at 20 ps. On a fitted loop whose non-dominant pole lay far above crossover (a test loop with a 10 GHz pole) it grew without bound. The loop's linear part is now stepped exactly, through the matrix exponential of its state matrix with the integrator's clipped rate held over each step. The held loop below is from the model bench's block runs at tt, core blocks extracted. The held loop from 0.15 to 0.65 V crosses at 42 MHz with 39 deg, where a fit with two non-dominant poles missed by 0.39 neper; the fit now tries two and three poles and keeps the better stable one.

31. Summing-stage noise lost in its holding sources
===================================================

The first noise model held the fold nodes of the summing stage at their operating levels with ideal sources and took their currents as the stage's noise. It gave 1.6 nV/rtHz for the summing stage and 10.8 nV/rtHz in all at tt and 0.9 V, against 19.6 nV/rtHz on the transistors. The bottom mirror's diode-side noise went into the source at dpb instead of through the cascode into the mirror gate. These figures are from the model bench's block runs and the noise bench's deck at tt, core blocks extracted. The fold nodes are now held only at DC, through 1 H, the output is held, and the noise current into it is referred back to a current at the fold; the summing stage then gives 16.1 nV/rtHz and the model 19.9 against 19.6 nV/rtHz.

32. Flow settings path
======================

The first run of the OpenROAD flow for r2r_ctrl stopped in synthesis with no rule for ``//rtl/r2r_ctrl.sv``. ``flow/config.mk`` took the project folder from DESIGN_DIR, which the stock Makefile sets only after it has read the design's config.mk. The folder is now taken from DESIGN_CONFIG.

33. Routed gates in every bench
===============================

With the routed gates inside r2r_driver for every bench, the power and settling figures did not move (1.297583 against 1.297582 mW, 76.377 against 76.3765 ns at tt), but their run time grew by 30 % and 60 % (``signoff sim`` of each bench at tt, core blocks extracted). The gates were kept to the function bench, which includes them itself, and the benches that set the gain once at most keep the d_cosim model.

34. Supply rejection at 1.65 V
==============================

In ``signoff sim`` of the supply rejection bench at each corner (core blocks extracted), and again in the CI run of commit 0046570, the rejection at gain 1 at 10 kHz reads 67.6 to 69.2 dB at 0.15 and 0.9 V but 47.1 dB (tt), 50.7 dB (ss_cold) and 50.8 dB (ff_hot) at 1.65 V. The gain-1 loop gain at 1.65 V is flat at 45 to 51 dB from 1 kHz to 10 kHz against 63 to 64 dB at 0.9 V, so the rejection there follows the loop gain, which the output stage loses with out near vdd (note 27). The project's row asks for 46 dB and is met with 1.1 dB to spare at tt. No fix was tried.

35. Distortion at gain 2
========================

The distortion stretch row reads -44.8 dBc at tt against -60 dBc. The figures of this note come from copies of the distortion deck on r2r_analog with the gain-2 selects held, the extracted core netlist of the tt run and the tone and analysis window of the bench; they reproduce the bench's -44.8 dBc. The second harmonic dominates (HD2 -44.8, HD3 -52.5, HD4 -51.5, HD5 -56.1 dBc). A DC sweep of the same circuit over the tone's input range (0.175 to 0.675 V) gives HD2 of -90.5 dBc through its static transfer, so the distortion is dynamic. Over one period of the tone the tail controls swing by 57 mV (vctl_n) and 87 mV (vctl_p), as the input crosses the n pair's turn-on near 0.3 to 0.5 V. Two lags keep the tails from following that swing at 250 kHz. The first is the sense path, through which the replica sees the main pairs' common mode: its phase reaches -45 deg at 2.2 to 2.5 MHz (the model bench's block runs of note 29), a delay of about 65 to 70 ns. The tone moves the input by up to 0.39 V/us, so the replica trails the main pairs by up to about 27 mV of common mode, which in the crossover is a large share of gm. The design review of the first release (finding 21) puts it at about 13 % of gm and near -55 dBc with an ideal gm loop, an estimate by hand that was not run here. The second is the gm loop's own crossover (0.6 to 1.3 MHz). The input stage's gm therefore varies over the period, and the error that the amplifier leaves at 250 kHz (its loop gain there is about 30 dB at gain 2) varies with it, which is an even-order error. With the V-to-I input held at its 0.425 V level, so that the tails do not move at all, HD2 rises to -39.9 dBc, so the loop's tracking already gains 5 dB.

Three attempts were recorded, each in the same copy of the deck:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Attempt
     - Worst harmonic
   * - integrator capacitance halved (two of the four units of cint), gm loop twice as fast
     - -46.3 dBc
   * - Miller capacitors at two thirds of their area (21 um square), 1.5 times the loop gain at 250 kHz
     - -48.2 dBc
   * - both
     - -49.7 dBc

None reaches -60 dBc, and the last two take phase margin that the gain-1 loop does not have to give (58.6 deg at ff_hot against 55); their margins were not run. All three act on the gm loop's lag alone and leave the sense path's, which by the estimate above keeps the distortion near -55 dBc even with an ideal gm loop, so no change of cint or Cc can reach -60 dBc. The route there is a feed-forward tail current switch driven by the common mode, with the gm loop left as a slow trim of its level. That is new architecture, not built in this release, so the stretch row stays missed.

36. Run time of the sign-off
============================

With the model bench (about 9 minutes a corner) and the function bench on the routed gates (about 9 minutes a corner against 3 with d_cosim), ``make test`` took 33 min 41 s on 8 cores, while a model record run shared one core with it. The gm sweep reset the circuit at each of its 31 common modes, which reparsed it and repeated dynamic gmin stepping; it now alters the input source and keeps the circuit, which gave the same figures in ``signoff sim`` of the gm sweep at ss_cold with the core blocks extracted (3.40546 %, worst mismatch sample 5.8876 %) in 15 % less time. The settling bench held each level for 1.5 us after a 0.5 us start; it now holds 1.2 us, three times the specification's 400 ns, after 0.3 us, and gave 144.29 against 144.26 ns at tt from 0.15 V in ``signoff sim`` with the core blocks extracted.

37. Model bench slips
=====================

Three faults of the model bench were found in its own runs at tt with the core blocks extracted. The first gain model took the open-loop gain of gains 2 and 4 from the gain-1 loop at the same output level and gave -0.10 % at gain 4 against -0.040 % on the transistors, because with the input near 0.2 V only the p pair conducts and the open-loop gain differs; each gain now has its own loop-gain run at its own input level (-0.053 % at gain 4). Figures named with their level in volts (``settle_err_pct_0.15``) were not taken by signoff, whose figure names end at a dot; the levels are now given in millivolts. The long records stopped at their first block run, because the header and netlist were passed as relative paths and each run works in a folder of its own; the bench now resolves them.

38. The fourth corner
=====================

The specification's locked limits add the corner ff_hot_1v71 (ff, 1.71 V, 105 C, high resistors and capacitors), which lies inside its ranges but outside the three corners of the first release. Every configuration in signoff/ now runs there. The design review of the first release found the unity-gain frequency at 4.84 MHz at 1.65 V, the supply rejection at 32.1 dB at 10 kHz and the gm variation over 10 % in two of four mismatch samples at that point. Notes 39 to 42 give the changes that it took.

39. P tail switch and replica clamps
====================================

At ff, 1.71 V, 105 C the upper centre clamp could not hold the replica centre below the chain source's headroom, so the source xq1 fell into triode with vsense at 1.65 V. A clamp that holds vc away from vsense is only harmless where the replica's centre no longer matters, that is where only one pair type conducts. A differential pair on the copy xq25 of the tail current now hands the p tail control current to vdd once vsense passes vt2 (vdd / 2), so the main and replica p pairs are off together above about 1 V at every corner. A keeper (xq29, 1/64 of the control current) keeps the pmos mirror biased while the switch is off. The upper clamp then sits near vdd - 0.3 V on a wider follower whose well rides on vc, and the lower one moves below the range, where the n pairs fade in with their tails in triode and any centre shift would move gm. ``signoff sim`` of the gm sweep with 30 mismatch samples at the four corners, on the schematic at commit 312123b, gives a worst sample of 6.69 % at tt, 6.66 % at ss_cold, 8.99 % at ff_hot and 5.46 % at ff_hot_1v71.

40. V-to-I in triode
====================

The saturation bench of note 43, once it listed the gm loop's V-to-I devices, found the limiter of the first V-to-I, a pmos in series with the control current, in triode at every corner where it did not limit. A steering pair with a fixed tail (xq21, about 45 uA, twice what a lone pair takes at a rail) replaced it. xq22a steers its share into the tail mirror through the degeneration xr21, and xq22b takes the rest to vss with its gate on a reference, xq33 on xr22, that keeps the tail node 0.2 V below vdd. The reference sets where vint sits. With xq22b's gate first on vt2, vint sat near 0.7 V, the replica's right cascodes shifted the gm loop's balance, and the gm variation at ff_hot rose from 4.73 to 8.29 %. With the reference at vdd less 0.2 V, vint sits as high as ss, 1.71 V, -40 C allows, and the same run gives 4.95 %. These figures are from ``signoff sim`` of the gm sweep at ff_hot on the schematic; the present circuit's nominal figures at commit 312123b are 2.55 % (tt), 2.81 % (ss_cold), 4.95 % (ff_hot) and 3.03 % (ff_hot_1v71).

41. Open-loop bench with the p tail switch
==========================================

With the p tail switch of note 39, the gain-1 open-loop bench gave no figure at 0.9 V at tt, ss_cold and ff_hot_1v71 because its loop gain started at -180 deg. At 0.9 V on 1.8 V and 1.71 V, vsense sits within 50 mV of vt2, where the switch has its full gain, and with vinn opened the path from out through vsense, the switch and the p tails back to out is a positive loop of gain about 12 at tt. The opened system then has a right-half-plane pole near 3 kHz. The closed loop stays stable (one counter-clockwise encirclement for the one open-loop pole), and the full return ratio at tt crosses at 16.5 MHz with 68.7 deg. The bench now holds the p tail control at AC ground with a large capacitor, as it already held the integrator output, and gives 16.6 MHz with 68.5 deg there. These figures are from ``signoff sim`` of the open-loop bench at tt and 0.9 V on the schematic and from a copy of its deck without the new capacitor.

42. Foot switches at gain 1
===========================

At gain 1 both gain strings hang from out and do nothing. A foot switch at the bottom of each (driven by sel1 or sel2, about 5 Ohm at ss, 1.71 V, -40 C for the feedback string) opens them there. In copies of the power bench at tt on the schematic, with the feet held closed, the supply power rises from 1.309 to 1.329 mW with out at 0.9 V and from 1.140 to 1.186 mW at 1.65 V. The class-AB stage sources the string current with its pmos and gives it back at its nmos, so only about a fifth of the string current reaches the supply, and the saving is smaller than the 0.18 mW that the string current alone would suggest.

43. Saturation without blind spots
==================================

The saturation bench of the first release left out the output and class-AB devices at 0.15 and 1.65 V and the p pair and its tails at 1.65 V, which is exactly where notes 39 and 44 sit. It now lists every analog MOSFET of the input, summing, gm loop and bias blocks and leaves out only a device that carries under 5 % of its own current at 0.9 V, or under 0.1 uA, and echoes each one with its currents. The output pair is judged in a row of its own, output_saturation_margin, because with out 60 mV below vdd on a 1.71 V supply no pmos can stay 30 mV out of triode and that miss must not hide the rest of the list. The bench also prints the output pair's currents at each level against their mid-rail current. Its configuration runs at the four corners and at the four other crossings of ``make crossings``.

44. A model bin with a negative Pclm
====================================

nfet_01v8_lvt devices of about 3 to 3.5 um a finger, and some of 5 to 7 um in all with several fingers, fall into a model bin whose Pclm is negative. ngspice stops on it in BSIM4's parameter check unless ``ng_nomodcheck`` is set, which the sign-off's own start-up file sets, so the runs went on. A plain ngspice run of a bench deck showed it on the bottom mirror (xm9 and xm10 at 6/2 with two fingers) and on the floating-source nmos. Both were moved out of the bin (4.8/1.6 and 4.2/0.5). Copies of the class-AB load bench's deck at tt, ss_cold and ff_hot, run without ``ng_nomodcheck``, now pass the check for every device of the driver.

45. Python on a fresh machine
=============================

Current Debian refuses ``pip install`` outside a virtual environment (PEP 668), so ``make sim`` and ``make test`` stopped at their first install. The make targets now create a virtual environment in build/venv from the system Python, install NumPy and pytest into it, and put its bin folder first on PATH for every recipe, so that the post scripts which signoff starts run in it too.

46. Class-AB control at the 1.71 V rail
=======================================

With the class-AB control devices near weak inversion, the output device that is being turned off kept half or more of its quiescent current, and with out at 1.65 V on 1.71 V the output stage had no gain left: the unity-gain frequency at ff_hot_1v71 and 1.65 V was 4.84 MHz and the supply rejection 32.1 dB at 10 kHz. The control is now split unevenly. xm15 (0.84/3) takes under a tenth of the branch at about 0.17 V over threshold, and xm16 (192/0.5) the rest in weak inversion. With out at 1.65 V the triode pmos pulls gp down by only about 10 mV, but that moves under 2 uA from xm16 into xm15, more than doubling its current, so gn drops by about 0.1 V and xm18 is turned down to 24.9 % of its mid-rail current at ff_hot_1v71. Its bias copy is five xm15 devices in parallel on one xm18 finger, so xm15 sits at a fifth of the 7.5 uA feed. The bottom cascodes went to 8/0.35, which lowers the fold by about 13 mV and gives xm12 its headroom when gn falls. In ``signoff sim`` on the schematic at ff_hot_1v71 and 1.65 V the unity-gain frequency is now 10.5 MHz with 68.3 deg, and the supply rejection 53.6 dB at 10 kHz.

At the corners with a 1.8 or 1.89 V supply the pmos at 1.65 V is barely in triode, so nothing turns xm18 down there, and with no load at gain 1 both devices carry the same current (58 % of mid-rail at tt, 69 % at ff_hot). At 0.15 V both carry 112 to 133 % of it, because xm16 cannot turn the pmos down (note 47).

47. Class-AB under load
=======================

The class-AB load bench holds out at 0.9 V and draws 0.6 mA from it, then pushes 0.6 mA into it, and reads the off device's current against its own current without load. With the control of note 46, xm18 keeps under 0.5 % when the pmos sources, so it is cut off, and xm17 keeps 87 to 96 % when the nmos sinks, since xm16 already carries nine tenths of the branch and can take no more. The project's row asks for at most 25 % both ways. Three attempts were recorded, on the schematic, with copies of the class-AB load bench and of the saturation, open-loop and supply rejection benches:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Attempt
     - Result
   * - uneven split of note 46, xm15 0.84/3 and xm16 192/0.5
     - under 0.5 % sourcing, 87 to 96 % sinking; every driver row met
   * - even split in strong inversion, xm15 1.5/0.5 and xm16 4.5/1, bias copies alike
     - about 34 % both ways at tt and 33 to 38 % at the hot corners, under a 1.6 mA load; the pmos bias stack's feed xmb10 12 mV from triode at ss_cold; 52.6 % at 1.65 V without load at ff_hot_1v71
   * - split near 56/44 %, xm15 1.2/0.5 and xm16 4/1
     - 33 to 43 % under 0.8 mA; unity-gain frequency 7.41 MHz and supply rejection 36.6 dB at ff_hot_1v71 and 1.65 V

In strong inversion the off device's floor is (1 - (a/b)(sqrt(r) - 1))^2 of its quiescent current, with a and b the control and output overdrives and r the branch over the control device's quiescent share. A quarter each way needs both control devices near half the branch at about 1.2 times the output overdrives. The pmos stack then leaves under 0.1 V for its feed at ss, 1.71 V, -40 C, and at the 1.71 V rail the control loses the steep turn-down that the unity-gain and supply rejection rows need. The uneven split stays. All three attempts only moved the split of one floating pair, so the row is listed in the pending list as missed, not as out of reach. A control that acts on each output gate apart (a minimum selector, or an adaptively biased branch) has not been tried.

48. gm loop layout with the steering pair
=========================================

The V-to-I of note 40 fitted into the gm loop's box without growing it (20054 um2). The steering pair xq22a and xq22b is one column of 4-finger units in the order dummy, B, A, B, B, A, B, dummy on one well tied to xs, and xq31 is split in two halves on either side of xq21 in one row. xr22 needs 85 um of length, and no free run was that long, so it is drawn as three 28.3 um units in series with a dummy at each end. Each unit carries its own contact resistance, so the extracted xr22 is about 510 Ohm, 2.6 %, higher than one resistor, and the steering reference sits about 5 mV lower. The extracted gm loop in the driver gives a gm loop margin of 64.9 deg at tt and 66.5 deg at ff_hot_1v71 (0.9 V) and a start-up of 2.48 us at tt, from ``signoff sim`` with the core blocks extracted.

49. Benches at the crossings
============================

The first ``make crossings`` run on the extracted core gave three benches without figures, none of them a fault of the circuit. The model bench's loop deck met the p tail switch's own loop of note 41 at 0.9 V and now holds the p tail control at AC ground too. Its transistor step held each level for 700 ns, which the settling measure refuses once the settling passes 233 ns, and at ss_rclow_cold the amplifier takes 306 ns; it now holds 1.2 us as the settling bench does. The function bench read its last level, a gain-4 step from 0.2 to 1.5 V whose input crosses both pairs' hand-over, 0.8 us after the step, and at ff_low_hot out still moved by 0.33 mV over the 200 ns window as the gm loop recovered. In a copy of that run with a longer record out settled to 1.4914 V by 7.7 us, 1.1 us after the step, so the last level then held 1.2 us like the levels after a gain change. The CI run of commit 4b9c42c still found the gain-2 level at ff_hot_1v71 moving by 0.258 mV 1 us after its step, so every level at gains 2 and 4 now holds 1.6 us. ``signoff sim`` of the function bench at the four corners on commit c29781c then gives 2.58 mV (tt), 1.92 mV (ss_cold), 5.02 mV (ff_hot) and 9.34 mV (ff_hot_1v71) against 10 mV, each level moving by under 0.07 mV in its window. The worst is the gain-4 level at 1.5 V on 1.71 V. This note first put it down to the loop gain falling where the output pmos has 0.21 V left, but most of it came from the open gain-1 switch leaking into vinn (note 51).

50. Run time of the sign-off at four corners
============================================

The CI run of commit 4b9c42c (``bash .ci/run`` on a fresh clone with an empty HOME) took 79 min 45 s on 8 cores, against the 30 minutes aimed at, and the driver's configuration took 4638 s of it. The gm sweep dominates: 132 runs (the nominal run and 30 mismatch samples at each of four corners, and the gain-2 and gain-4 runs) of 31 common modes each, on the extracted core. Each common mode solves its operating point afresh by gmin stepping, and at about a third of them the dynamic stepping fails and true gmin stepping follows. One run took about 2 minutes at tt with four others beside it (``signoff sim`` of the gm sweep at tt with two samples), where the gm sweep on the schematic netlists took about 23 s a run. Skipping the direct Newton attempt saved 9 % on a run at ss_rclow_hot with the same figure. A fixed ladder of ten gmin steps failed there and fell back to source stepping and a transient, and a nodeset on the integrator output and the KLU solver saved nothing that the load on the machine did not hide. A DC sweep with continuation cannot give the differential transconductance with the loop closed, and reading it from copies of the input block would measure copies with mismatch of their own. The run time stays open. The function bench's longer levels (note 49 and its 1.6 us levels at gains 2 and 4) add about a fifth to its own run at each corner.

51. Gain-1 switch leaking at gains 2 and 4
==========================================

At gains 2 and 4 the gain-1 feedback switch is open, with its pmos gate at vdd. With out at 1.5 V on a 1.71 V supply that gate is only 0.21 V above the pmos source, and at 105 C on fast devices the lvt pmos conducts. Its current enters vinn, which has no other DC path than the closed gain-2 or gain-4 switch, and flows into that tap, so out falls by the gain times the current times the tap resistance. Copies of the old switch alone in ngspice at ff, 1.71 V, 105 C, with vinn held at out / 4, passed 88 nA into vinn at 1.5 V, 194 nA at 1.53 V and 3.5 uA at 1.65 V (63 nA at gain 2 and 1.5 V), against 2 pA at tt. It moved the gain-4 level at 1.5 V to 9.34 mV in the function bench at ff_hot_1v71, which note 49 had put down to the loop gain near the rail.

The pmos side of the switch is now a T. A 168/0.35 pmos runs from out to a middle node and a 120/0.35 pmos from there to vinn, and a 1/0.15 nmos driven by sel0_bar pulls the middle to vss whenever the switch is open. The inner pmos then has vinn as its source and vdd on its gate, which leaves it far off. The nmos side stays one lvt device, widened from 12 to 14 um. The same copies give 5 pA at gain 4 and 0.2 pA at gain 2 at 1.5 V. Near 0.2 V of out the nmos side leaks up to 0.56 nA at ff, 105 C, which moves out by about 0.01 mV at gain 4.

The two pmos halves in series need six times the old width to keep the time constant from out to vinn. The table gives that time constant, from the phase at 18 MHz with 2.1 pF on vinn, for the old and the new switch in the same copies. The new one is faster at every corner and level, because the wider out-side half carries the middle node's capacitance, which is shunted at gains 2 and 4. sel0's first inverter went from 0.65/1.3 to 4/8 um for the gate load of about 1 pF.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12

   * - Corner, old / new, ns
     - out at 0.15 V
     - 0.9 V
     - 1.65 V
   * - tt
     - 0.141 / 0.122
     - 0.308 / 0.271
     - 0.202 / 0.162
   * - ss_cold
     - 0.129 / 0.111
     - 0.858 / 0.689
     - 0.202 / 0.163
   * - ff_hot
     - 0.155 / 0.134
     - 0.227 / 0.203
     - 0.208 / 0.167
   * - ff_hot_1v71
     - 0.172 / 0.150
     - 0.312 / 0.268
     - 0.206 / 0.166

A new project row in the schematic configuration, gain1_switch_leak, reads the switch's current into vinn at gains 2 and 4 with out at 0.2 and 1.5 V at eight corners, at most 2 nA. In the CI run of commit 1862178 its worst is 0.56 nA (ff_hot and ff_hot_1v71, gain 4, out at 0.2 V), and the function row at ff_hot_1v71 falls from 9.34 to 4.72 mV, close to ff_hot's 4.90 mV. What remains at ff_hot_1v71 is static. An operating point of the schematic at gain 4 with inp at 0.375 V gives out - 4 inp = -4.73 mV, of which -2.93 mV is four times the amplifier's input error (vinn - inp = -0.73 mV, with -0.62 mV of offset at gain 1 and the same input) and -1.79 mV the quarter tap's ratio, 0.12 % high from the foot switch and the string. At tt the amplifier's offset is smaller, and the row reads 2.58 mV.

52. Extracted netlists with merged fingers
==========================================

Magic writes every finger of a drawn transistor as a device of its own: 1168 in the three core blocks (440, 218 and 479 transistors, with the resistor and capacitor units besides) against 90 instances in their schematics. ngspice's time goes with the device count, and the Newton iteration from zero finds the circuit harder: in the gm sweep of the partial run of note 53, 36 of 124 common modes fell from dynamic to true gmin stepping (6 to 11 a corner). signoff takes a netlist of the project's own for a drawn block (its ``extracted`` key) if it matches the schematic and holds at least half of Magic's capacitance.

``make extract`` takes Magic's extraction of each drawn block (``signoff extract`` on the block's own configuration) and r2r/fingers.py merges the transistors that share all four nets, model, length and finger width into one device, with the widths summed, nf the finger count and the diffusion areas and perimeters summed on the net that each lies on. A dummy with all four terminals on one net is dropped, since it carries and loads nothing. Every capacitor, resistor and capacitor unit passes unchanged, so the netlist holds all of Magic's capacitance. The three blocks keep 12, 14 and 34 transistors.

The risk is in mismatch. The kit draws a threshold offset for each device with sigma over sqrt(W L), so the average of N independent fingers and one device N times as wide have the same distribution, and the merged device is the schematic's own. The kit's corner shift of the threshold has a small width term, which now sees the whole width as in the schematic. Parallel instances that the schematic repeats for their own draws, such as the two replica copies, merge as well, with the same distribution. Because the devices are numbered differently, each netlist gives each sample its own draw. The checks were:

* gm sweep at tt, ``signoff sim`` on commit ef888c3: 2.54482 % merged against 2.54471 % on Magic's netlist, 2.9802 and 3.1323 % against 2.9802 and 3.1322 % at gains 2 and 4, in 49 against 663 CPU-seconds for the three runs.
* offset sigma at tt and 1.65 V over three seeds of 30 samples, ``signoff sim`` on commit ef888c3: 3.19, 2.33 and 3.21 mV merged against 2.74, 2.60 and 3.31 mV on the schematic; Magic's netlist gave 2.77 mV in the CI run of commit 4b9c42c. The spread is that of a sigma from 30 samples (about 13 %).
* the worst gm mismatch sample moved from 8.86 to 7.58 % (ff_hot), a different draw for the same reason.

With the merged netlists 2 of 4092 operating points of the gm sweep fall back to true gmin stepping (CI run of commit 1862178). The merged netlists are what every run of the driver now simulates. The gm sweep's mismatch samples stay on them. On the schematic they would cost about 4.4 s a run instead of 9.4 s, about 10 CPU-minutes over the 120 samples, and they would no longer see the drawn blocks.

53. Run time of the sign-off
============================

CI took 79 min 45 s on 8 cores for commit 4b9c42c (note 50), 82 min for the landing of commit 4952305 and 55 min in the review's run of the same commit. The driver's configuration alone spent about 420 CPU-minutes there. Three changes bring the whole of ``bash .ci/run`` to 9 min 32 s and 59.9 CPU-minutes on 8 cores (CI run of commit 1862178, with an empty HOME on a fresh clone), builds, tests and all five configurations included:

* every run of the driver simulates the merged netlists of note 52;
* the offset bench lets the step grow to 20 ns once out is flat, and the function bench caps it at 4 ns instead of its 0.5 ns print step, both with the same figures (offset to the sixth digit at tt over three samples, function levels to 1 uV at tt in a copy of its run);
* ``make signoff`` starts all five configurations side by side, so the short ones fill the cores that the driver's long runs leave idle.

The table gives each bench of the driver's configuration before and after, as runs, CPU-minutes (the sum of the runs' times, one thread each) and the slowest run in minutes. The before figures come from three sources: a ``signoff run`` of the driver's configuration on commit 4952305 with six workers, stopped in the gm sweep's mismatch samples (a); ``signoff sim`` of the startup, supply rejection, distortion, loop-gain and power benches on the same commit with eight workers (b); and finding 31 of the review, read from the run folders of the CI run of that commit (c). The after figures are from the CI run of commit 1862178.

.. list-table::
   :header-rows: 1
   :widths: 16 8 22 22

   * - Bench
     - Runs
     - Before: CPU-min, slowest
     - After: CPU-min, slowest
   * - gm_sweep
     - 132
     - about 239, 6.31 (c; slowest from a)
     - 20.6, 0.28
   * - settle
     - 12
     - 94.2, 8.98 (a)
     - 5.8, 0.65
   * - offset
     - 90
     - 72.2, 1.29 (a)
     - 2.2, 0.04
   * - model
     - 4
     - about 64, about 16 (c)
     - 9.8, 3.02
   * - function
     - 4
     - 45, 11.7 (c)
     - 11.2, 3.48
   * - startup
     - 4
     - 14.0, 3.71 (b)
     - 1.2, 0.35
   * - gmloop
     - 12
     - 7.3, 1.09 (a)
     - 0.4, 0.06
   * - noise
     - 12
     - 6.6, 1.19 (a)
     - 0.3, 0.04
   * - openloop
     - 12
     - 5.2, 0.75 (a)
     - 0.5, 0.08
   * - loopgain
     - 8
     - 4.7, 0.80 (b)
     - 0.3, 0.05
   * - power
     - 3
     - 3.6, 1.46 (a)
     - 0.2, 0.08
   * - psrr
     - 12
     - 3.1, 0.44 (b)
     - 0.2, 0.02
   * - distortion
     - 1
     - 2.8, 2.76 (b)
     - 0.1, 0.14

The function bench is now the slowest single run. Its routed gates dominate it: in copies of its tt run on the merged netlists, the same deck took 199 s with the kit cells and 20 s with the d_cosim model in their place, at 9903 and 5675 time points. The gates stay, because the function rows judge the routed logic. The other four configurations took under a minute each beside the driver (DRC 22 to 35 s, LVS 5 to 17 s, each block's row 8 to 22 s, the saturation configuration's rows 21 s).

54. Upper replica clamp in the output budget at 1.65 V
======================================================

At gain 1 the sense switch ties vsense to out, and with out at 1.65 V the upper centre clamp (xq4, note 39) holds the replica centre vc near vdd - 0.3 V. The clamp's current flows from out through the sense switch and xrc into xq4 and on to vss, so the output pmos sources it while it sits in triode. In the saturation bench of the CI run of commit 1862178 (schematic, inp at 1.65 V, no load) the output pmos carries more than the output nmos by that current: 10.2 uA at tt, 14.2 uA at ss_cold, 6.3 uA at ff_hot and 17.2 uA at ff_hot_1v71, against 204, 91, 321 and 118 uA in the pmos. An operating point of the schematic at the same level reads xq4's own current as 10.0, 14.1, 6.1 and 17.0 uA. The clamp works as intended, and with both string feet open at gain 1 this current is the output stage's only DC load at 1.65 V. It is largest where the supply is lowest, which is also where the output pmos has the least headroom (note 46).

55. Phase margin at the low-passive crossings
=============================================

With the input at 1.65 V on 1.71 V and low resistors and capacitors, the gain-1 phase margin on the extracted core was 51.5 deg at ss_rclow_hot, 52.0 deg at ss_rclow_cold and 53.1 deg at ff_low_hot (note 27; finding 29 of the design review). There the input gm is highest, R_ref being short, the Miller capacitors are smallest, and the output pmos sits in triode with 60 mV across it, so the output stage's gain is near 1.

Copies of the extracted open-loop deck at ss_rclow_hot, 1.65 V, on commit 070d89c located the lag. Taking all of gp's wiring capacitance out of the extracted r2r_classab (185 fF) raised the margin to 55.2 deg, gn's (75 fF) to 52.7 deg and both to 56.0 deg; no single wire of gp gave more than 0.9 deg (gp to vss 40 fF, most of it xm16's well, gp to vabp 30 fF, gp to vdd 29 fF). gp carries about 1 pF in all, most of it xm17's gate, so a redrawn gp could win back only part of those 3.7 deg. Larger Miller capacitors, which had not been tried, move the crossover itself. In the same copies, with the least unity-gain frequency taken at ff_hot_1v71, 1.65 V:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 16

   * - Miller capacitors (kit value each)
     - ss_rclow_hot
     - ss_rclow_cold
     - ff_low_hot
     - ff_hot_1v71 UGB
   * - 1.34 pF, 25.7 by 25.7 um (as built)
     - 51.5 deg
     - 52.0 deg
     - 53.1 deg
     - 10.0 MHz
   * - 1.45 pF, 25.7 by 28.7 um
     - 56.1 deg
     - 56.9 deg
     - 57.2 deg
     - 9.10 MHz
   * - 1.54 pF, 28.1 by 27.1 um
     - 57.3 deg
     - 58.1 deg
     - 58.3 deg
     - 8.85 MHz
   * - 1.60 pF, 28.1 by 28.0 um
     - 58.5 deg
     - 59.3 deg
     - 59.4 deg
     - 8.60 MHz

The capacitors are now 1.54 pF each, drawn 27.0 um wide and 28.2 um tall: 2.3 deg of margin at the worst crossing against 0.85 MHz (10.6 %) at the least unity-gain frequency. The block's width had 2.6 um to spare between the out trunk, the two plates and its right edge, so the plates grow 1.3 um wider and 2.5 um downwards, and r2r_classab's area goes from 4959.6 to 5117.7 um2 (its row: at most 5200). The block's Miller row moves with the drawn value, from 1.1 to 1.65 pF to 1.3 to 1.85 pF, 0.2 pF up with its width of 0.55 pF kept; the extracted block reads 1.43 to 1.83 pF over its four corners. DRC and LVS pass. On the extracted core (``signoff run`` of the crossings configuration on commit 51abcfc) the gain-1 margin at 1.65 V is 57.5 deg at ss_rclow_hot, 58.3 deg at ss_rclow_cold, 58.6 deg at ff_low_hot and 69.8 deg at ff_rchigh_cold, and the driver's own configuration gives 8.81 MHz at ff_hot_1v71, 1.65 V, and 64.2 deg at ff_hot, 1.65 V (``signoff sim`` of the open-loop bench).

A new configuration, signoff/r2r_crossings.toml, runs the open-loop and supply rejection benches at the three common modes at the four crossings with the core extracted, with project rows for the gain-1 phase margin (at least 55 deg), the unity-gain bandwidth (at least 8 MHz) and the supply rejection (at least 46 dB), so that a crossing once met fails CI when missed. It took 20 s and 0.9 CPU-minutes on 8 cores alone. In the CI run of commit 9c350bf (9 min 35 s and 60.9 CPU-minutes on 8 cores, an empty HOME, a fresh clone) the driver's rows give the least unity-gain frequency as 8.81 MHz (ff_hot_1v71, 1.65 V) and the least gain-1 margin as 64.2 deg (ff_hot, 1.65 V), and the crossings configuration gives 57.5 deg at ss_rclow_hot, 1.65 V, and 11.5 MHz at ff_rchigh_cold, 1.65 V; the slowest settling at the four corners rose from 194 to 221 ns (ss_cold, from 0.15 V) and the gain-2 loop margin's least from 55.2 to 59.1 deg.

56. Model settling with the tails held
======================================

With the larger Miller capacitors the model bench's agreement at ff_hot rose from 14.6 to 16.0 % (``signoff sim`` of the model bench on commit 951c731), its worst step the rise from 0.65 V, 90.2 ns in the model against 76.2 ns on the transistors. Two parts of the model left the gap, both in how it holds the tails at the start of a step.

First, the held loop held the V-to-I input and the integrator at their start level but not the p tail control. The p tail switch moves that control as soon as vsense moves, and at DC it gave the p tails their end currents or beyond: at ff_hot from 0.65 to 1.15 V it sat at 1.767 V in the held loop, past its end level of 1.734 V, from 1.501 V at the start, while in a step of the transistors it has gone only a third of its way after 100 ns. With the control held as well, a copy of the model bench's step deck with both controls held by sources (extracted core of commit 951c731, ff_hot, from 0.65 V falling) settles in 128.5 ns against 125.4 ns free, and the held loop's unity-gain frequency at ff_hot for the rise from 0.65 V is 16.1 MHz instead of 9.2 MHz. The model bench then gave 4.3, 8.0, 10.6 and 10.0 % at tt, ss_cold, ff_hot and ff_hot_1v71.

Second, the output's offset moves with the tails. The held loop's operating point puts out off the settled loop's by up to 0.46 mV at ff_hot and 0.52 mV at ff_hot_1v71 (from 0.65 V falling), against a settling band of 1 mV. The model now adds that offset, in the step's direction, and lets it fade with the recovery share, as the integrator gain goes over to the running loop's. Both figures come from the held and running loop runs that the model bench already makes. The agreement is now 4.3 % at tt, 7.9 % at ss_cold, 7.9 % at ff_hot and 5.3 % at ff_hot_1v71 (``signoff sim`` of the model bench on commit a98518a), and the CI run of commit 9c350bf gives the same: 4.34, 7.86, 7.90 and 5.28 %.

The gap from 0.15 V that the records of commit 1862178 showed (134.6 ns in the model against 166.1 ns at tt) came from the first part: the held loop then carried the p tails at their end currents. On the sources of this note the step from 0.15 V reads 95.3 ns rising and 175.0 ns falling in the model against 88.3 and 174.7 ns at tt.

Five further changes were tried on the model bench's block runs of the extracted core of commit 951c731 with the p tail control held, compared on the six steps at tt, ss_cold, ff_hot, ff_hot_1v71 and ss_rclow_cold, and not kept. The figures are the model's against the transistors' in those runs:

1. Slew rate by output level, from open-loop runs with vinn held at 10 to 50 % of the step, for the hand-over between the pairs: ff_hot from 0.65 V falling went from 143 to 133 ns (transistors 125 ns), but the steps between 0.65 and 1.15 V at tt fell to 79.5 ns against 100.5 ns (20.8 %). Right after the cut the open-loop slope is a transient of the fold nodes, about a quarter above the follower's at the same level.
2. The whole loop blended from the held to the running fit in absolute frequency, instead of the integrator gain alone: worst 14.1 % at ff_hot.
3. A soft limit, SR tanh(rate / SR), as for a pair in weak inversion: worst 16.0 % at ff_hot.
4. The recovery delayed by the time that out takes to slew to the middle of the step: worst 13.7 % at ff_hot and 14.8 % at ff_hot_1v71.
5. Each tail control with its own weight, from a third held loop with only the p control at its end level: worst 12.4 % at ff_hot.

The settling time to a 1 mV band of a response that rings steps from one ring peak to the next, so a small change in the model moves a single step by 10 to 20 %. The model's figure at the crossings is in note 27.

57. Held loop crossing on a resonance
=====================================

At ss_rclow_hot the held loop of the step from 0.15 V (tails at their 0.15 V currents, pairs at 0.65 V) has a loop gain near 1 from 37 to 75 MHz and first crosses 0 dB on a resonance at 75 MHz. The fit over 0.1 to 3 times that frequency then reached 225 MHz, and neither two nor three non-dominant poles came within 0.44 neper, so the model bench gave no figure there. Where the wide band misses, the fit now tries 0.1 to 2 times the crossing, where three poles fit within 0.11 neper. The model then settles that step in 251 ns against the transistors' 261 ns (``signoff sim`` of the model bench at ss_rclow_hot on commit 9e44163). The recorded loop is a test case of the model's tests. No fit at the four corners of CI changed: each met the bound over the wide band.

58. Floorplan and wire loads
============================

The wire loads between the blocks were guesses of 10 to 40 fF until every block was drawn. layout/floorplan.py (``make floorplan``) places the five drawn blocks and the routed logic from their own GDS files, reads every port label, and runs each net between blocks as one trunk with a drop from each terminal, horizontal or vertical at the median of its terminals, whichever is shorter. The load is the length times 0.174 fF/um, the kit's figure for a 0.4 um metal3 wire over metal2 (area 86.19 aF/um2 and fringe 69.85 aF/um a side, from the nominal extraction style of the kit's Magic technology file). Routes cross the blocks' own metal, so the figure over metal2 is used for the whole length, against 0.087 fF/um over field.

The placement follows the short nets. The gm loop sits below the input block, mirrored, so that its tail-control ports face the tails of the input block, and the bias block beside it. The gain network sits above the input block at the middle, so that its vinn port lies 65 um above the pairs' vinn label, with the summing stage to its right and the logic to its left beside the select inputs. The tables below come from ``make floorplan`` on the sources of commit d716f09, and the picture doc/r2r_floorplan.png from the same command after the script's clean-up, which prints the same tables.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 10 10 10

   * - Block
     - x (um)
     - y (um)
     - Width (um)
     - Height (um)
     - Area (um2)
   * - r2r_gmloop (mirrored)
     - 0
     - 0
     - 187.1
     - 107.2
     - 20054
   * - r2r_bias (mirrored)
     - 189.0
     - 0
     - 87.6
     - 65.8
     - 5763
   * - r2r_input
     - 0
     - 110.0
     - 276.5
     - 92.0
     - 25438
   * - r2r_ctrl
     - 0
     - 205.0
     - 60.0
     - 60.0
     - 3600
   * - r2r_fbnet
     - 62.0
     - 205.0
     - 80.9
     - 83.7
     - 6764
   * - r2r_classab
     - 145.0
     - 205.0
     - 63.3
     - 80.9
     - 5118

The blocks cover 66737 um2 inside an outline of 276.6 by 288.7 um (0.0798 mm2). The loads that r2r_analog and r2r_driver now carry are given below with their route lengths; vinn's route is split evenly between vinn and vfb, which r2r_driver joins. The gm sweep bench, which wires the blocks itself, carries the same loads.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10

   * - Net
     - Length (um)
     - Load (fF)
     - Estimate before (fF)
   * - vinn (vinn and vfb)
     - 72
     - 12.6
     - 30
   * - vsense
     - 153
     - 26.6
     - 20
   * - out
     - 150
     - 26.2
     - 40
   * - inp
     - 94
     - 16.4
     - 30
   * - dna, dnb
     - 276, 294
     - 48.2, 51.2
     - 15
   * - dpa, dpb
     - 166, 169
     - 29.0, 29.4
     - 15
   * - rna, rnb, rpa, rpb
     - 210 to 218
     - 36.5 to 38.0
     - 15
   * - va, vb
     - 83, 67
     - 14.5, 11.7
     - none
   * - vctl_n, vctl_p
     - 24, 25
     - 4.2, 4.4
     - none
   * - ibias, vbp, vt2, vcl_lo, vcl_hi, vbp_dv, vbn_dv
     - 52 to 177
     - 9.0 to 30.8
     - none
   * - vcp, vcn, vabn, vabp, vfcn, vfcp
     - 280 to 369
     - 48.7 to 64.2
     - 20 on the first four, in r2r_bias
   * - sel0, sel1, sel2
     - 19 to 22
     - 3.3 to 3.9
     - 10

The main drain lines leave the input arrays at their outer ends (the nmos drains on the left, the pmos drains on the right), so one pair of them must cross the block to the summing stage, and dna and dnb are the longest analog routes at 48 to 51 fF. The loads inside the gain network (10 fF on vinn, 20 fF on out, 10 fF on vsense and 5 fF on each tap) and inside the bias block are gone, since both blocks are now extracted with their own wiring: 44 fF on vinn, 63 fF on out and 23 fF on vsense in the gain network, 654 fF in all.

59. Finger width of the ibias mirror
====================================

The first drawing of r2r_bias split the ibias diode xmb0 and its copies (xmb1, xmb3, xmb17, xmb19, xmb29) into 1 um fingers, to interdigitate them as equal units. On the extracted block the currents that the gm loop's copies draw moved: the T2 tail copy carried 11.50 uA at tt and 12.85 uA at ss_cold against 9.75 and 9.70 uA on the schematic, and the dV chain 2.12 against 1.80 uA at tt (runs of a copy of the block's bench with those copies loading it). The copies in r2r_gmloop (xq9, xq10, xq30 and xq32) are single 4 um fingers, and the kit's threshold moves with finger width, so a 1 um diode no longer matches a 4 um copy. The ibias mirror now keeps the schematic's single 4 um and 2 um fingers, with the diode in the middle of its row, the mirror pairs xmb3 and xmb17, xmb1 and xmb29 on either side of it and dummies at both ends, and the vbp mirror keeps its 4 um fingers in a symmetric row. The extracted currents then match the schematic's.

60. Model agreement after the bias block and gain network were drawn
====================================================================

With r2r_bias and r2r_fbnet extracted and the floorplan's wire loads, the model bench's agreement at ff_hot went from 7.90 % (CI run of commit 9c350bf) to 15.01 % (``signoff sim`` of the model bench at ff_hot on commit 9f5514a), just over its limit of 15 %. The transistors barely moved: from 1.15 V the rise settles in 88.9 against 87.7 ns and the fall from 1.65 V in 83.2 against 84.2 ns. The model's fall from 1.65 V went from 80.8 to 72.9 ns and its rise from 69.2 to 75.6 ns. Each run's parameters were swapped into the other's one at a time: only the held loop's fit moves the result (72.9 to 80.8 ns and back), and it moved because its second non-dominant coefficient fell from 0.053 to 0.043 with the loop otherwise the same (14.15 against 14.11 MHz, 67.0 against 66.8 deg). That coefficient sets how much of a 1 mV tail the modelled step keeps 10 ns after its slew, and the agreement takes the slower of each pair of steps, so in the CI run of commit ec06561 the fall (80.8 ns) hid the rise's 21 % (69.2 against 87.7 ns).

The transistors' rise from 1.15 V dips 1.3 mV below its final value 15 to 25 ns after its slew ends, while both fold nodes return from their slew levels (45 mV on dna, 37 mV on dpa) with a 0.6 mV overshoot. The model has no such term. Three changes were tried. The first two were computed from the recorded block runs of this run and of the CI run of commit ec06561 at the other corners, and from the crossings' records of commit 9e44163, with only the fit's band changed:

1. The loop fits over 0.1 to 2 times crossover: ff_hot 6.0 %, but ss_cold 15.3 % (its rise from 0.15 V went from 90 to 254 ns). Not kept.
2. The loop fits over 0.1 to 5 times crossover, where three non-dominant poles come out stable: every corner within 8.3 %, but ff_low_hot went from 14.6 to 16.8 % and ss_rclow_cold found no stable fit. A band picked on the judged records that fails on the crossings is not a better model. Not kept.
3. The source's edge and the input's lag. The transistors' step deck drives inp through 1 kOhm with a 1 ns edge, and inp follows with a time constant near 1.7 ns, while the model stepped the pairs' gates at once. The running loop deck now also writes v(inp) / v(src), the model takes R_s C_in from its phase at ten times crossover (1.67 to 1.80 ns at ff_hot) and ramps and lags its input by them. A slewing step is little delayed, because the first stage saturates once the error passes about 90 mV: ff_hot reads 14.42 % (``signoff sim`` of the model bench at ff_hot on commit d716f09), the rise from 1.15 V 76.1 against 88.9 ns. Kept, since it is part of the step that the transistors see.

The row is met at ff_hot with 0.6 % to spare. A term for the fold nodes' return after a slew, with its size and time constant from the open-loop slew run, is the next step for the model.

61. What drawing the bias block and gain network moved
======================================================

With r2r_bias and r2r_fbnet extracted, their internal wire estimates gone and the floorplan's loads between the blocks (note 58), the CI run of commit d716f09 (and, with the same figures, that of commit e1c5218) moved the driver's figures against the CI run of commit 9c350bf, whose bias block and gain network were schematic with estimated loads, as the table gives. Each figure is the worst over the four corners and the common modes or gains that the row names.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 32

   * - Row
     - Before
     - After
     - Where (after)
   * - least unity-gain bandwidth
     - 8.81 MHz
     - 8.78 MHz
     - ff_hot_1v71, 1.65 V
   * - least phase margin at gain 1
     - 64.2 deg
     - 64.0 deg
     - ff_hot, 1.65 V
   * - least gain-2 and gain-4 loop margin
     - 59.1 deg
     - 58.0 deg
     - ff_hot, gain 2
   * - least gm loop margin
     - 57.9 deg
     - 57.9 deg
     - ff_hot, 0.9 V
   * - slowest settling
     - 221 ns
     - 221 ns
     - ss_cold, from 0.15 V
   * - settling at ff_hot
     - 130 ns
     - 141 ns
     - from 0.15 V
   * - slowest start-up
     - 3.40 us
     - 3.42 us
     - ss_cold
   * - worst noise at 1 MHz
     - 27.4 nV/rtHz
     - 27.4 nV/rtHz
     - ff_hot_1v71, 1.65 V
   * - offset sigma
     - 3.19 mV
     - 3.20 mV
     - tt, 1.65 V
   * - worst gm variation
     - 4.99 %
     - 4.99 %
     - ff_hot
   * - worst gm mismatch sample
     - 7.58 %
     - 7.84 %
     - ff_hot, sample 6
   * - worst function level
     - 4.90 mV
     - 4.77 mV
     - ff_hot, gain 4 at 1.5 V
   * - least supply rejection
     - 53.5 dB
     - 53.4 dB
     - ff_hot_1v71, 1.65 V
   * - model settling agreement
     - 7.90 %
     - 14.4 %
     - ff_hot (note 60)
   * - distortion at gain 2 (stretch)
     - -43.1 dBc
     - -43.0 dBc
     - tt

The loop margins lose a degree at most. The gain network's extracted wiring puts 44 fF on vinn and 63 fF on out, against the 10 and 20 fF estimated inside it, and the floorplan's route to vinn (12.6 fF) replaces 30 fF estimated between the blocks, so vinn carries about 57 against 40 fF of wiring in all. The gain-1 switch reads 341 against 322 Ohm at ss_cold. The fold nodes carry 29 to 51 fF of route instead of 15 fF, which slows the settling from 0.15 V at ff_hot by 11 ns. The saturation configuration runs on the schematic and its DC rows did not move.

At the crossings (``make crossings`` on commit 77bf9b6, five blocks extracted) the worst gain-1 margin stays 57.5 deg at ss_rclow_hot, the slowest settling rose from 285 to 292 ns (ss_rclow_cold, from 0.15 V), the gain-2 margin fell from 58.2 to 57.1 deg (ss_rclow_hot) and the worst function level fell from 5.02 to 4.88 mV (ff_low_hot). The model's agreement there now reads 14.7, 8.7, 15.9 and 6.3 % at ff_low_hot, ss_rclow_cold, ss_rclow_hot and ff_rchigh_cold, against 14.6, 16.6, 16.0 and 6.1 % before.

62. Planted switch fault on a drawn block
=========================================

The first CI run with the gain network drawn (commit d716f09) failed its fault check: the standard-Vt gain-1 switch patch changed only the gain network's netlist, and signoff refused the unchanged extraction as no longer matching it (13 against 14 standard-Vt nmos, 4 against 3 lvt nmos), so no row could judge the fault. The patch now changes the three switch devices in layout/r2r_fbnet.tcl with the netlist, and the fault rebuilds the block's merged extraction before it runs. In the CI run of commit 4bf79e6 it drops the gain-1 margin at ss_cold, 0.9 V, to 26.1 deg, against 71.1 deg without it.
