# r2r_driver

r2r_driver is a rail-to-rail, constant-gm driver for the telemetry SAR ADC of a processor die, built on SKY130 at 1.8 V. It buffers on-die voltage and thermal sense nodes anywhere from 0.15 to 1.65 V at gain 1, and drives them at gains 2 and 4 into the 10 pF sampling capacitor. A complementary lvt input pair feeds a folded-cascode summing stage with a floating current source, a class-AB output and cascoded Miller compensation. A gm feedback loop holds the input transconductance to a res_high_po reference: full-size replicas of the input pairs are unbalanced by a centred dV, a degenerated comparator pair (T2) takes four times dV across R_ref, and their difference is integrated into the tail current of all four pairs.

Every block is a SPICE subcircuit on the kit's devices, hand-written but for the gain network, whose regular strings and switches are typed out by a short script committed beside it. The gain logic is synthesisable SystemVerilog that runs inside ngspice through d_cosim. Nothing is drawn yet, so every figure below comes from the schematic.

## 1. Block diagram

```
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
```

## 2. Pins

The macro r2r_driver has the following pins.

| Pin       | Direction | Function |
|-----------|-----------|----------|
| vdd       | supply    | 1.71 to 1.89 V |
| vss       | supply    | ground |
| inp       | input     | signal, 0.15 to 1.65 V at gain 1, no DC input current |
| out       | output    | 10 pF load, 0.15 to 1.65 V at gain 1 and 0.2 to 1.5 V at gains 2 and 4 |
| ibias     | input     | 10 uA sourced into the pin, diode-connected nmos inside |
| clk       | input     | ADC clock, up to 50 MHz |
| rst_n     | input     | asynchronous reset, active low, selects gain 1; must be low before the first rising clk edge |
| gain[1:0] | input     | 00 gain 1, 01 gain 2, 10 gain 4, 11 gain 1, sampled on the rising clk edge |

A gain change takes two rising clk edges. The new feedback switch closes on the first and the old one opens on the second, so clk must not stop between them. Two closed switches would leave the gain near 1.

## 3. Results

The table below gives the worst figure of every row over the three corners (tt 1.8 V 27 C, ss_cold 1.71 V -40 C with high passives, ff_hot 1.89 V 105 C with low passives) and the common modes or gains that the row names. All figures are from the schematic netlists, in one run of `make test` (`signoff run signoff/r2r_driver.toml`) on the sources of this commit.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| gm variation over 0.15 to 1.65 V | at most 10 % | 6.9 % | ss_cold (tt 4.9, ff_hot 4.5) | met |
| unity-gain bandwidth, 10 pF | at least 8 MHz | 11.3 MHz | ss_cold, 1.65 V | met |
| phase margin at gain 1 | at least 55 deg | 65.9 deg | tt, 1.65 V | met |
| settling to 1 mV, 0.5 V step | at most 400 ns | 148 ns | ss_cold, from 0.15 V | met |
| input noise at 1 MHz | at most 30 nV/rtHz | 28.1 nV/rtHz | ff_hot, 1.65 V | met |
| offset sigma, 30 samples | at most 4 mV | 2.56 mV | tt, 0.15 V | met |
| total power | at most 2 mW | 1.02 mW | tt, 0.15 V | met |
| gm loop phase margin | at least 45 deg | 86.0 deg | tt, 0.9 V | met |
| loop-gain phase margin at gains 2 and 4 | at least 45 deg | 75.7 deg | ff_hot, gain 2 | met |
| start-up after a 1 us supply ramp | at most 5 us | 1.18 us | ss_cold | met |
| function at tt, gains 1, 2 and 4 | at most 10 mV | 0.33 mV | tt | met |
| function at every corner | at most 10 mV | 1.87 mV | ff_hot | met |
| model settling agreement | at most 15 % | none | | not built |
| logic bench, setup and hold slack, route violations | | none | | not built |
| gm variation at tt (stretch) | at most 5 % | 4.9 % | tt | met |
| distortion, 1 Vpp at gain 2 (stretch) | below -60 dBc | -53.0 dBc | tt | missed |
| gm variation, 30 mismatch samples at tt (project, stretch) | at most 10 % | 19.8 % | tt, 9 of 30 samples above 10 % | missed |

Every missed row and every part not built yet stands in `signoff/pending` with its reason, and the test command prints that list. Until the model, the logic bench and flow, the layouts and the planted faults exist, the verdict is SIGNOFF OPEN.

## 4. Commands

The project needs these tools on the machine: ngspice 45 (with d_cosim and its Icarus library), Icarus Verilog 13, the SKY130 kit under `$PDK_ROOT`, Python 3 with NumPy and pytest, GNU Make, and `signoff`, the sign-off command that judges the benches against the specification. The last line of a `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, the main job (the whole driver with its logic at the typical corner, through `signoff sim`) is:

```
make sim
```

The tests (measurement code, then the whole sign-off run, which passes on SIGNOFF PASS or SIGNOFF OPEN only) are:

```
make test
```

## 5. Layout of the repository

| Folder    | Contents |
|-----------|----------|
| cells/    | one subcircuit a block, the analog top r2r_analog and the macro r2r_driver; r2r_fbnet.spice is written by r2r_fbnet.py |
| rtl/      | r2r_ctrl and its d_cosim shell |
| benches/  | one ngspice deck a bench |
| r2r/      | measurement code that turns bench records into figures |
| tests/    | tests of the measurement code |
| signoff/  | sign-off configuration, locked limits and the pending list |
| doc/      | design review and design notes |
