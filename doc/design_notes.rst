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

At gain 2 and tt, the same deck was run once with the break driven by an ideal source through 1 F and fed back at DC through 1 GH. The plain break read 8.16 MHz and 83.1 deg, the double injection 8.13 MHz and 79.8 deg. The plain break reads 3.3 deg high here, much less than the 21 to 24 deg of the plan's estimate; the tap capacitance behind the difference was not measured.

8. Attempts at the gm variation limit
=====================================

The row is still missed. The attempts so far, each a gm_sweep run at tt:

1. First full circuit, W = 40 um pairs and a 28 uA clamp: 27 %, with the loop railed below 0.35 V.
2. Pairs at W = 80 um, clamp raised, weak-inversion dV chain: 10.4 %, then 8.8 % with T2 at 10 uA a device, which cut the currents through the replica's top mirror.
3. Mirrors out of weak inversion for noise, with the floating-source stacks: 10.8 %, and 12.7 % after the nmos fold bias was lowered for ff_hot, where the figure is 33.8 %.

What remains is set at the low end, where the main pair sits below the replica's clamped centre and at ff, 105 C the n replica still conducts at 0.2 V, and by the replica mirror error, which moves with the tail currents. The next attempts are a clamp level that follows the kit's threshold and a replica fold whose mirror carries only the replica and T2 differences.
