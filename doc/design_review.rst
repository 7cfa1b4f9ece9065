=============
Design review
=============

1. Findings on the plan
=======================

The plan was reviewed against the specification before design work, by worked cases (headroom, range, stability, start-up, logic sequences and run time) with hand calculations and small numerical models. Eleven faults were found and the plan was fixed for each. The table below gives each failing case, its severity, the fix and the run of this repository that covers it. The figures in the last column are from the schematic sign-off run (``signoff run signoff/r2r_driver.toml``).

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
     - Project stretch row over 30 mismatch samples at tt; chopping is left for the mismatch work.
     - gm_variation_mismatch (3.0 to 19.8 % over 30 samples, 9 above 10 %, open)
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
     - Held. The mismatch row is printed in every run. Device area for 0.5 mV a type (about 950 um2 a p device) would put several pF on inp and vinn, because the replica must stay a full-size copy of the main pairs, so the case stays open.
     - gm_variation_mismatch (9 of 30 samples above 10 %)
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
