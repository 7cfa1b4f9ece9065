# r2r_driver

r2r_driver is a rail-to-rail, constant-gm driver for the telemetry SAR ADC of a processor die, built on SKY130 at 1.8 V. It buffers on-die voltage and thermal sense nodes anywhere from 0.15 to 1.65 V at gain 1, and drives them at gains 2 and 4 into the 10 pF sampling capacitor. A complementary lvt input pair feeds a folded-cascode summing stage with a floating current source, a class-AB output and cascoded Miller compensation. A gm feedback loop holds the input transconductance to a res_high_po reference: a replica of two copies of each input pair device is unbalanced by a centred dV, a degenerated comparator pair (T2, in two halves) takes four times dV across R_ref, and their difference is integrated into the tail current of every pair.

Every block is a SPICE subcircuit on the kit's devices, hand-written but for the gain network, whose regular strings and switches are typed out by a short script committed beside it. The gain logic is synthesisable SystemVerilog. A self-checking Icarus testbench verifies it, the kit's stock OpenROAD flow places and routes it on sky130hd, and the function bench runs the routed netlist as kit cells. The other benches, which set the gain once at most, run the RTL through d_cosim. The core (r2r_input, r2r_classab and r2r_gmloop) is drawn by one Magic script a block and simulated from its extracted netlist; the bias block, the gain network and the wiring between blocks stay schematic, with estimated wire loads. A Python model (r2r/model.py) gives gain error, settling and noise from block simulations at each corner, and doc/datasheet.rst is the datasheet.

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

The table below gives the worst figure of every row over the three corners (tt 1.8 V 27 C, ss_cold 1.71 V -40 C with high passives, ff_hot 1.89 V 105 C with low passives) and the common modes or gains that the row names. The figures come from `bash .ci/run` (which runs `make test`) on a fresh clone of commit 0046570, whose sources and benches this commit keeps; it took 25 min 42 s on 8 cores. Rows of signoff/r2r_driver.toml are simulated with r2r_input, r2r_classab and r2r_gmloop extracted (capacitance only) and r2r_bias and r2r_fbnet as schematic; signoff labels such runs schematic because two blocks are not drawn. The saturation row runs on the schematic in its own configuration.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| gm variation over 0.15 to 1.65 V | at most 10 % | 4.17 % | ff_hot (tt 2.63, ss_cold 3.41) | met |
| unity-gain bandwidth, 10 pF | at least 8 MHz | 10.6 MHz | ss_cold, 1.65 V | met |
| phase margin at gain 1 | at least 55 deg | 58.6 deg | ff_hot, 1.65 V | met |
| settling to 1 mV, 0.5 V step | at most 400 ns | 185 ns | ss_cold, from 0.15 V | met |
| input noise at 1 MHz | at most 30 nV/rtHz | 24.3 nV/rtHz | ff_hot, 1.65 V | met |
| offset sigma, 30 samples | at most 4 mV | 2.75 mV | tt, 1.65 V | met |
| total power | at most 2 mW | 1.35 mW | tt, 0.15 V | met |
| gm loop phase margin | at least 45 deg | 59.0 deg | ff_hot, 0.9 V | met |
| loop-gain phase margin at gains 2 and 4 | at least 45 deg | 54.1 deg | ff_hot, gain 2 | met |
| start-up after a 1 us supply ramp | at most 5 us | 3.31 us | ss_cold | met |
| function at tt, gains 1, 2 and 4 | at most 10 mV | 1.21 mV | tt | met |
| function at every corner | at most 10 mV | 3.50 mV | ff_hot | met |
| model settling agreement | at most 15 % | 10.8 % | ff_hot, from 1.15 V (tt 6.0, ss_cold 6.6) | met |
| logic bench failures | 0 | 0 | Icarus | met |
| setup slack, 5 % derate | at least 0 ns | 12.00 ns | slow, 1.60 V 100 C | met |
| hold slack, 5 % derate | at least 0 ns | 0.196 ns | fast, 1.95 V -40 C | met |
| routing and antenna violations | 0 | 0 | | met |
| gm variation at tt (stretch) | at most 5 % | 2.63 % | tt | met |
| distortion, 1 Vpp at gain 2 (stretch) | below -60 dBc | -44.8 dBc | tt | missed |
| gm variation, 30 mismatch samples at every corner (project) | at most 10 % | 7.33 % | ff_hot sample 8 (tt 6.65, ss_cold 5.89) | met |
| gm variation at gains 2 and 4 (project) | at most 10 % | 4.07 % | ff_hot, gain 2 | met |
| smallest Vds - Vdsat, schematic (project) | at least 30 mV | 36.6 mV | ss_cold, 1.65 V | met |
| supply rejection at 10 kHz (project) | at least 46 dB | 47.1 dB | tt, 1.65 V | met |

The drawn blocks' own configurations pass DRC (Magic's full rules and the kit's KLayout deck) and LVS, and each has one row on the block alone:

| Block | Area | Wiring capacitance | Row | Worst |
|-------|------|--------------------|-----|-------|
| r2r_input | 25438 um2 | 3811 fF | vinn capacitance, at most 2.5 pF | 2.18 pF, ss_cold, 1.65 V |
| r2r_classab | 4960 um2 | 656 fF | each Miller capacitance, 1.1 to 1.65 pF | 1.24 to 1.58 pF |
| r2r_gmloop | 20054 um2 | 2472 fF | replica dV, 25 to 45 mV | 29.1 mV, ff_hot |

All five configurations end SIGNOFF PASS, and each of the four planted faults (a standard-Vt gain-1 feedback switch, a replica cascode on the wrong bias, two crossed drains in the input array and a select register that drops the old gain on the first edge) is caught. `signoff/pending` still lists, with their reasons, the missed distortion stretch row and two cases of the corner crossings (`make crossings`, outside CI), and the test command prints that list.

The model (r2r/model.py) takes its parameters from block runs at each corner and is judged against the transistors on settling. Beside it, the model bench prints the following figures, each with its transistor counterpart from the same run (out from 0.65 to 1.15 V for the gain error, vcm 0.9 V for the noise):

| Figure | tt model / transistors | ss_cold model / transistors | ff_hot model / transistors |
|--------|------------------------|-----------------------------|----------------------------|
| gain error at gain 1 | -0.025 / -0.018 % | -0.043 / -0.016 % | -0.033 / -0.025 % |
| gain error at gain 2 | -0.061 / -0.035 % | -0.056 / -0.032 % | -0.071 / -0.037 % |
| gain error at gain 4 | -0.053 / -0.040 % | -0.038 / -0.028 % | -0.105 / -0.056 % |
| input noise at 1 MHz | 19.86 / 19.58 nV/rtHz | 17.52 / 17.33 nV/rtHz | 23.06 / 22.75 nV/rtHz |
| slowest settling from 0.15 / 0.65 / 1.15 V | 152.6 / 144.3, 71.8 / 76.4, 131.4 / 124.4 ns | 186.3 / 185.7, 116.4 / 123.2, 127.2 / 119.4 ns | 133.3 / 144.0, 58.2 / 57.4, 72.0 / 65.0 ns |

The datasheet (doc/datasheet.rst) gives every figure with its minimum, typical and maximum, and the model's long records (settling from every start level, output error over the range) are in doc/model_records.rst.

## 4. Layout

Each core block is drawn by one Magic Tcl script in layout/ from the kit's device generators, which places and wires its own units; `make layout` builds them into build/layout. The input block holds the nmos and pmos pairs each in one common-centroid array of equal units with dummies, main and replica units interleaved, and the tails interdigitated beside them. The pictures are doc/r2r_input_layout.png, doc/r2r_classab_layout.png and doc/r2r_gmloop_layout.png (`make layout-png`).

## 5. Commands

The project needs these tools on the machine: ngspice 45 (with d_cosim and its Icarus library), Icarus Verilog 13, Yosys and OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the SKY130 kit under `$PDK_ROOT`, Python 3 with its venv module (python3-venv on Debian), GNU Make, and `signoff`, the sign-off command that judges the benches against the specification. The make targets create a virtual environment in build/venv from the system Python (`SYSTEM_PYTHON`, python3 by default), install the packages that the project imports into it (NumPy and pytest, and matplotlib for the datasheet) and run every Python step from it, the post scripts that signoff starts included. Current Debian refuses `pip install` outside a virtual environment. The last line of a `signoff run` is its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine, the main job (the whole driver with its logic at the typical corner, through `signoff sim`) is:

```
make sim
```

The tests (the Python code, then the logic flow, the layouts and the whole sign-off run of every configuration in signoff/, which passes on SIGNOFF PASS or SIGNOFF OPEN only) are:

```
make test
```

Longer records run outside CI: `make model-records` (the model's settling from every start level and its settled output error over the whole range at each gain, written to doc/model_records.rst; `MODEL_CORNER` picks the corner), `make crossings` (each block's shortest bench at the corner crossings) and `make budget` (the mismatch budget of the gm sweep by device group, `BUDGET_CORNER=tt` for another corner). `make datasheet` redraws the datasheet's curves and tables from the last `make test`. `make logic-bench`, `make flow` and `make gates` run the logic testbench, the OpenROAD flow of r2r_ctrl and its netlist of kit cells on their own.

## 6. Layout of the repository

| Folder    | Contents |
|-----------|----------|
| cells/    | one subcircuit a block, the analog top r2r_analog and the macro r2r_driver; r2r_fbnet.spice is written by r2r_fbnet.py |
| layout/   | one Magic script a drawn block, and the picture script |
| rtl/      | r2r_ctrl and its d_cosim shell |
| flow/     | OpenROAD flow settings, constraints and run script of r2r_ctrl |
| benches/  | one ngspice deck a bench, the model's block decks (benches/model), the Icarus testbench of r2r_ctrl and the corner-crossings configuration |
| r2r/      | measurement code that turns bench records into figures, the model and its bench, the gate netlister, the flow figures, the datasheet script and the mismatch budget |
| tests/    | tests of the Python code with their small inputs (tests/cases), and the planted faults |
| signoff/  | sign-off configurations (the driver, the saturation bench and each drawn block), locked limits and the pending list |
| doc/      | datasheet with its curves and generated tables, design review, design notes, the model's long records and layout pictures |
