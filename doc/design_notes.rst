============
Design notes
============

Each note gives a failure met while the first circuit was built, its cause and its fix. Every figure is from the schematic. Notes 1 to 4 come from operating-point, DC-sweep, AC and noise decks run by hand at tt while the blocks were sized; notes 5 to 8 from ``signoff sim`` and ``signoff run`` of the project's benches, and from copies of their decks with one change, as each note says.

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
