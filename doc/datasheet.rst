====================
r2r_driver datasheet
====================

1. Description
==============

r2r_driver is a rail-to-rail, constant-gm driver for the telemetry SAR ADC of a processor die, built on SKY130 at 1.8 V. It buffers on-die voltage and thermal sense nodes anywhere from 0.15 to 1.65 V at gain 1 and drives them at gains of 1, 2 or 4 into the ADC's 10 pF sampling capacitor.

A complementary lvt input pair feeds a folded-cascode summing stage with a floating current source, a class-AB output and cascoded Miller compensation. A plain complementary pair lets its transconductance swing by about a factor of two across the common-mode range, which would move bandwidth, settling and noise with the signal. Here a gm feedback loop removes that swing. A replica of the input pairs is unbalanced by a small centred voltage dV, a degenerated comparator pair takes four times dV across a res_high_po reference, and the difference of their currents is integrated into the tail current of every pair. The total input gm therefore follows the reference resistor and not the common mode.

Features:

* constant input gm over the whole input common-mode range, held by replica gm feedback
* gains of 1, 2 and 4 through kit resistor strings and transmission gates, selected by a registered two-bit input
* make-before-break gain changes, so the feedback loop is never open
* class-AB output sized for the ADC's 10 pF sampling capacitor
* no DC input current and no trim
* one 10 uA bias input, 1.71 to 1.89 V supply, -40 to 105 C

2. Block diagram
================

The driver contains five analog blocks and the gain logic, connected as shown below. The feedback string sets the gain, and a separate sense string gives the gm loop the common mode of the selected feedback node without loading the feedback string.

::

   inp  ----+--> r2r_input ==(main drains)==> r2r_classab ------------------------+--> out
            |    main pairs, replicas          summing stage, class-AB output      |   10 pF
   vinn ----+    and their tails               Cc to the cascode nodes <-- out ----+
            |        || replica drains                                             |
            |        \/                                                            |
            +<-- vctl_n/p -- r2r_gmloop <-- vsense (clamped, +-dV/2)               |
                              dV chain, T2 + R_ref, integrator, V-to-I             |
   vinn <-- feedback switches <-- feedback string 4 x 5 kOhm <---------------------+
   vsense <-- sense switches <--- sense string 16 x 5 kOhm <-----------------------+
                                  ^ sel[2:0]              (both strings in r2r_fbnet)
   clk, rst_n, gain[1:0] --> r2r_ctrl          ibias (10 uA) --> r2r_bias --> every bias line

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 60

   * - Block
     - Contents
   * - r2r_input
     - nfet_01v8_lvt and pfet_01v8_lvt main pairs, replica pairs of two copies of each pair device, and all tails on vctl_n and vctl_p
   * - r2r_classab
     - folded-cascode summing stage, floating current source, class-AB control and output pair, two cascoded Miller capacitors
   * - r2r_gmloop
     - dV chain, replica folding branches, comparator pair T2 with R_ref, summing integrator, V-to-I with floor and clamp, control mirrors
   * - r2r_bias
     - 10 uA input diode, cascode and floating-source biases, fixed biases of r2r_gmloop
   * - r2r_fbnet
     - feedback string and sense string (res_high_po), three feedback and three sense transmission gates and their drivers
   * - r2r_ctrl
     - registered gain decode with make-before-break select (SystemVerilog)

3. Pins
=======

The macro r2r_driver has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 1.71 to 1.89 V
   * - vss
     - supply
     - ground
   * - inp
     - input
     - signal from a high-impedance sense node, 0.15 to 1.65 V at gain 1, no DC input current
   * - out
     - output
     - drives the ADC sampling capacitor of 10 pF, 0.15 to 1.65 V at gain 1 and 0.2 to 1.5 V at gains 2 and 4
   * - ibias
     - input
     - 10 uA sourced into the pin, diode-connected nmos inside
   * - clk
     - input
     - ADC clock, up to 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low, selects gain 1
   * - gain[1:0]
     - input
     - gain code, sampled on the rising clk edge (section 7.1)

4. Electrical characteristics
=============================

Unless a row says otherwise, the driver runs at gain 1 with inp fed through 1 kOhm, 10 uA into ibias and 10 pF on out. The tables are written by ``make datasheet`` from the records of one sign-off run, so they always agree with the run that they name. Input noise comes from .noise with the gain logic static. ngspice has no periodic noise analysis, so noise that clk might couple in is not included. Supply rejection is taken with the AC source on vdd and inp held at its DC level.

.. include:: datasheet_characteristics.rst

4.1 Corner crossings
--------------------

The minimum and maximum columns cover the four sign-off corners. The specified ranges also allow crossings of supply, temperature and passives that none of them hits, and ``make crossings`` runs every per-corner row there with the five blocks extracted (design notes, section 27). The table below gives the worst crossing of each row where it falls outside the columns above, from that run on commit 77bf9b6, whose circuit is the one of this datasheet. Every other row's crossings lie within the columns above. CI judges the gain-1 phase margin, the unity-gain bandwidth and the supply rejection at these crossings too, in a configuration of their own, and gave the same figures. The model's settling agreement at one slow crossing is an open item.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Row
     - Limit
     - Worst crossing
     - Where
   * - phase margin at gain 1
     - at least 55 deg
     - 57.5 deg
     - ss, 1.71 V, 105 C, low R and C, 1.65 V
   * - settling to 1 mV, 0.5 V step
     - at most 400 ns
     - 292 ns
     - ss, 1.71 V, -40 C, low R and C, from 0.15 V
   * - loop-gain phase margin at gains 2 and 4
     - at least 45 deg
     - 57.1 deg
     - ss, 1.71 V, 105 C, low R and C, gain 2
   * - function at every corner
     - at most 10 mV
     - 4.88 mV
     - ff, 1.71 V, 105 C, low R and C, gain 4 at 1.5 V
   * - gm variation at gains 2 and 4
     - at most 10 %
     - 4.16 %
     - ff, 1.71 V, -40 C, high R and C, gain 2
   * - model settling agreement
     - at most 15 %
     - 15.9 %
     - ss, 1.71 V, 105 C, low R and C, open

5. Typical curves
=================

The curves are drawn by ``make datasheet`` from the same run records as the tables. Each title gives the source of the curve and its corners, and each caption names the run.

.. include:: datasheet_curves.rst

6. Layout and area
==================

Every analog block is drawn by one Magic script from the kit's device generators, and every run of the driver simulates the five blocks from their extracted netlists (capacitance only), with the parallel fingers of each transistor merged into one device. The wiring between the blocks is not drawn. Its loads come from a floorplan of the five blocks and the routed logic, as route length times the kit's capacitance per um of metal3 over metal2 (design notes, section 58).

.. include:: datasheet_area.rst

.. figure:: r2r_floorplan.png
   :width: 500px

   Floorplan of the five blocks and r2r_ctrl (upper left), with the routes between them in yellow, from ``make floorplan``. The outline is 276.6 by 288.7 um.

The input block holds the nmos and the pmos pairs each in one common-centroid array of equal units with dummies, main and replica units interleaved, with the tails interdigitated beside them.

.. figure:: r2r_input_layout.png
   :width: 600px

   r2r_input, drawn from the GDS that ``make layout`` builds.

The two Miller capacitors of the summing stage are drawn alike.

.. figure:: r2r_classab_layout.png
   :width: 400px

   r2r_classab, drawn from the GDS that ``make layout`` builds.

R_ref, the dV resistor units and the pair of T2 are interleaved with dummies in the gm loop.

.. figure:: r2r_gmloop_layout.png
   :width: 600px

   r2r_gmloop, drawn from the GDS that ``make layout`` builds.

The bias block keeps the ibias mirror in one row with its diode in the middle and dummies at both ends, the pmos references in a symmetric row, the vdd / 2 divider's two resistors as one interleaved row of eight units, and every resistor between dummies.

.. figure:: r2r_bias_layout.png
   :width: 500px

   r2r_bias, drawn from the GDS that ``make layout`` builds.

The gain network draws both strings as five columns of equal 2.85 um segments, each 5 kOhm unit as two segments placed symmetrically about its column's centre row, with dummies at both ends of every column. The feedback string takes the middle column and the sense string the four around it, so every tap has its centroid at the array's centre. The gain-1 switch runs along the bottom edge under the vinn and out ports.

.. figure:: r2r_fbnet_layout.png
   :width: 450px

   r2r_fbnet, drawn from the GDS that ``make layout`` builds.

7. Application notes
====================

7.1 Gain selection
------------------

The gain is set by gain[1:0] as given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 10 30

   * - gain[1:0]
     - Gain
     - Output range
   * - 00
     - 1
     - 0.15 to 1.65 V
   * - 01
     - 2
     - 0.2 to 1.5 V
   * - 10
     - 4
     - 0.2 to 1.5 V
   * - 11
     - 1
     - 0.15 to 1.65 V

gain[1:0] is sampled on the rising edge of clk. A gain change takes two rising clk edges. The new feedback switch closes on the first edge and the old one opens on the second, so the loop is never open. clk must not stop between the two edges, because two closed feedback switches leave the gain near 1. clk may be held still while no change is pending.

At gain 1 a foot switch at the bottom of each string opens both strings, so that out drives no resistive load. At gains 2 and 4 both strings load out.

rst_n is asynchronous and selects gain 1 at once. It must be low before the first rising clk edge, because the select registers are unknown until then.

7.2 Bias
--------

The driver needs 10 uA sourced into ibias, which feeds a diode-connected nmos in r2r_bias, and every bias line of the driver is derived from it. The loop sets the input gm against R_ref as G0 = 8 / (R_ref + 2/gm_f), so the bias current enters the gm only through gm_f of the comparator devices. All the figures in section 4 are taken with exactly 10 uA from an ideal source, and no run varies it.

7.3 Power-up
------------

The start-up time in section 4 runs from the start of a 1 us supply ramp, with inp at 0.9 V and gain 1, until out is within 1 mV of its final value and both tail controls have settled. rst_n should be held low while the supply ramps, so that gain 1 is selected. The first conversion must wait for the start-up time at the worst corner.

7.4 Source and load
-------------------

Every figure is taken with a 1 kOhm source on inp and a 10 pF capacitor on out. The noise of the 1 kOhm source is included in the input noise. Other source impedances and loads have not been run.
