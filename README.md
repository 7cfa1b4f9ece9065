# r2r_driver

r2r_driver is a rail-to-rail, constant-gm driver for the telemetry SAR ADC of a processor die, built on SKY130 at 1.8 V. It buffers on-die voltage and thermal sense nodes anywhere from 0.15 to 1.65 V at gain 1, and drives them at gains 2 and 4 into the 10 pF sampling capacitor. A complementary lvt input pair feeds a folded-cascode summing stage with a floating current source, a class-AB output and cascoded Miller compensation. A gm feedback loop holds the input transconductance to a res_high_po reference: a replica of two copies of each input pair device is unbalanced by a centred dV, a degenerated comparator pair (T2, in two halves) takes four times dV across R_ref, and their difference is integrated into the tail current of every pair.

Every block is a SPICE subcircuit on the kit's devices, hand-written but for the gain network, whose regular strings and switches are typed out by a short script committed beside it. The gain logic is synthesisable SystemVerilog. A self-checking Icarus testbench verifies it, the kit's stock OpenROAD flow places and routes it on sky130hd, and the function bench runs the routed netlist as kit cells. The other benches, which set the gain once at most, run the RTL through d_cosim. Every analog block is drawn by one Magic script and simulated from its extracted netlist, with each transistor's parallel fingers merged into one device; the wiring between the blocks is not drawn, and its loads come from a floorplan of the blocks. A Python model (r2r/model.py) gives gain error, settling and noise from block simulations at each corner, and doc/datasheet.rst is the datasheet.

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

The table below gives the worst figure of every row over the four corners (tt: 1.8 V, 27 C; ss_cold: 1.71 V, -40 C, high passives; ff_hot: 1.89 V, 105 C, low passives; ff_hot_1v71: 1.71 V, 105 C, high passives) and the common modes or gains that the row names. The figures come from `bash .ci/run` (which runs `make test`) with an empty HOME on a fresh clone of commit e1c5218, which passed in 10 min 56 s and 68.5 CPU-minutes on 8 cores. Rows of signoff/r2r_driver.toml are simulated with all five analog blocks extracted (capacitance only, each as Magic extracts it with its parallel fingers merged into one device) and the floorplan's wire loads between them, and signoff judges them as extracted. The saturation, class-AB and switch leakage rows run on the schematic in their own configuration, at the four corners and the four other crossings. The crossings configuration runs the gain-1 loop and the supply rejection at those four crossings with the five blocks extracted. The worst corner crossings of every other row, from `make crossings`, are in the datasheet, section 4.1.

| Row | Limit | Worst | Where | Status |
|-----|-------|-------|-------|--------|
| gm variation over 0.15 to 1.65 V | at most 10 % | 4.99 % | ff_hot (tt 2.54, ss_cold 2.79, ff_hot_1v71 3.05) | met |
| unity-gain bandwidth, 10 pF | at least 8 MHz | 8.78 MHz | ff_hot_1v71, 1.65 V | met |
| phase margin at gain 1 | at least 55 deg | 64.0 deg | ff_hot, 1.65 V | met |
| settling to 1 mV, 0.5 V step | at most 400 ns | 221 ns | ss_cold, from 0.15 V | met |
| input noise at 1 MHz | at most 30 nV/rtHz | 27.4 nV/rtHz | ff_hot_1v71, 1.65 V | met |
| offset sigma, 30 samples | at most 4 mV | 3.20 mV | tt, 1.65 V | met |
| total power | at most 2 mW | 1.51 mW | tt, 0.15 V | met |
| gm loop phase margin | at least 45 deg | 57.9 deg | ff_hot, 0.9 V | met |
| loop-gain phase margin at gains 2 and 4 | at least 45 deg | 58.0 deg | ff_hot, gain 2 | met |
| start-up after a 1 us supply ramp | at most 5 us | 3.42 us | ss_cold | met |
| function at tt, gains 1, 2 and 4 | at most 10 mV | 2.48 mV | tt | met |
| function at every corner | at most 10 mV | 4.77 mV | ff_hot, gain 4 at 1.5 V (tt 2.48, ss_cold 1.85, ff_hot_1v71 4.62) | met |
| model settling agreement | at most 15 % | 14.4 % | ff_hot (tt 4.84, ss_cold 7.70, ff_hot_1v71 5.82) | met |
| logic bench failures | 0 | 0 | Icarus | met |
| setup slack, 5 % derate | at least 0 ns | 12.00 ns | slow, 1.60 V 100 C | met |
| hold slack, 5 % derate | at least 0 ns | 0.196 ns | fast, 1.95 V -40 C | met |
| routing and antenna violations | 0 | 0 | | met |
| gm variation at tt (stretch) | at most 5 % | 2.54 % | tt | met |
| distortion, 1 Vpp at gain 2 (stretch) | below -60 dBc | -43.0 dBc | tt | missed |
| gm variation, 30 mismatch samples at every corner (project) | at most 10 % | 7.84 % | ff_hot sample 6 (tt 5.08, ss_cold 7.26, ff_hot_1v71 5.08) | met |
| gm variation at gains 2 and 4 (project) | at most 10 % | 3.53 % | ff_hot, gain 4 | met |
| supply rejection at 10 kHz (project) | at least 46 dB | 53.4 dB | ff_hot_1v71, 1.65 V | met |
| phase margin at gain 1 at the four crossings (project) | at least 55 deg | 57.5 deg | ss, 1.71 V, 105 C, low R and C, 1.65 V | met |
| unity-gain bandwidth at the four crossings (project) | at least 8 MHz | 11.5 MHz | ff, 1.71 V, -40 C, high R and C, 1.65 V | met |
| supply rejection at the four crossings (project) | at least 46 dB | 55.0 dB | ff, 1.71 V, 105 C, low R and C, 1.65 V | met |
| smallest Vds - Vdsat, schematic (project) | at least 30 mV | 30.9 mV | ff_hot, 1.65 V | met |
| output pair Vds - Vdsat, schematic (project) | at least 30 mV | -231 mV | ff_low_hot, 1.65 V | out of reach |
| off output device under 0.6 mA, schematic (project) | at most 25 % | 96.1 % | ff_hot, sinking | missed |
| open gain-1 switch current at gains 2 and 4, schematic (project) | at most 2 nA | 0.56 nA | ff_hot, gain 4, out at 0.2 V | met |

The output pair row stands in the pending list as out of reach, with three recorded attempts (doc/attempts). The class-AB row stands there as missed: its three attempts only moved the split of one floating class-AB pair, and a control that acts on each output gate apart has not been tried. The quiescent current of the output pair (xm17 at 0.9 V, saturation bench, schematic) is 332 uA at tt, 224 uA at ss_cold, 455 uA at ff_hot and 405 uA at ff_hot_1v71. With out at 1.65 V and no load the output nmos keeps 58 % of it at tt, 34 % at ss_cold, 69 % at ff_hot and 24.9 % at ff_hot_1v71 (design notes, section 46), and the pmos also sources the 6 to 17 uA that the upper replica clamp draws there (section 54).

The gain-4 level at 1.5 V is the worst function level at every corner. Its error is static: four times the amplifier's input error and the quarter tap's ratio. An earlier release put the 9.34 mV that it read at ff_hot_1v71 down to the loop gain near the rail, but it came from the open gain-1 switch leaking into vinn. That switch is now a T whose middle is pulled to vss at gains 2 and 4 (design notes, section 51).

The drawn blocks' own configurations pass DRC (Magic's full rules and the kit's KLayout deck) and LVS, and each has one row on the block alone:

| Block | Area | Wiring capacitance | Row | Worst |
|-------|------|--------------------|-----|-------|
| r2r_input | 25438 um2 | 3811 fF | vinn capacitance, at most 2.5 pF | 2.18 pF, ss_cold, 1.65 V |
| r2r_classab | 5118 um2 | 812 fF | each Miller capacitance, 1.3 to 1.85 pF | 1.43 to 1.83 pF |
| r2r_gmloop | 20054 um2 | 2925 fF | replica dV, 25 to 45 mV | 29.1 to 38.8 mV |
| r2r_bias | 5763 um2 | 708 fF | vt2 against vdd / 2 under the comparator chain, within 10 mV | -2.69 to -2.50 mV |
| r2r_fbnet | 6764 um2 | 654 fF | closed gain-1 switch from out to vinn, at most 400 Ohm | 341 Ohm, ss_cold |
| total | 63137 um2 | 8910 fF | | |

The five blocks add up to 0.0631 mm2, 2.7 times the 0.0231 mm2 of the 130 nm amplifier with transconductance feedback in Design of a Rail-to-Rail Folded Cascode Amplifier with Transconductance Feedback Circuit (section III, Table II). The floorplan with the logic fills an outline of 276.6 by 288.7 um (design notes, section 58).

In that CI run r2r_driver, r2r_crossings, r2r_input, r2r_classab, r2r_gmloop, r2r_bias and r2r_fbnet ended SIGNOFF PASS, and r2r_saturation SIGNOFF OPEN on its output pair and class-AB rows. Each of the four planted faults (a standard-Vt gain-1 feedback switch, a replica cascode on the wrong bias, two crossed drains in the input array and a select register that drops the old gain on the first edge) was caught. The gain-1 switch fault patches the gain network's layout script with its netlist and rebuilds the block's extraction, since the drawn switch is what the driver simulates. `signoff/pending` lists, with their reasons, the missed distortion stretch row, the out-of-reach output pair row, the missed class-AB row, the model's settling agreement at two corner crossings (`make crossings`, outside CI) and the parts not built yet, and the test command prints that list.

The model (r2r/model.py) takes its parameters from block runs at each corner and is judged against the transistors on settling. Beside it, the model bench prints the following figures, each with its transistor counterpart from the same run (out from 0.65 to 1.15 V for the gain error, vcm 0.9 V for the noise), here from the CI run of commit e1c5218:

| Figure | tt model / transistors | ss_cold model / transistors | ff_hot model / transistors | ff_hot_1v71 model / transistors |
|--------|----------|----------|----------|----------|
| gain error at gain 1 | -0.003 / 0.017 % | -0.003 / 0.016 % | -0.004 / 0.022 % | -0.007 / 0.024 % |
| gain error at gain 2 | -0.042 / -0.023 % | -0.038 / -0.017 % | -0.060 / -0.040 % | -0.055 / -0.031 % |
| gain error at gain 4 | -0.128 / -0.121 % | -0.107 / -0.103 % | -0.166 / -0.113 % | -0.147 / -0.095 % |
| input noise at 1 MHz | 20.11 / 19.94 nV/rtHz | 18.00 / 17.99 nV/rtHz | 22.88 / 22.64 nV/rtHz | 26.47 / 26.33 nV/rtHz |
| slowest settling from 0.15 / 0.65 / 1.15 V | 175.5 / 174.8, 101.5 / 100.3, 101.1 / 106.2 ns | 216.2 / 220.8, 131.4 / 142.4, 130.9 / 141.7 ns | 138.0 / 140.9, 73.0 / 77.4, 76.1 / 88.9 ns | 200.1 / 189.1, 125.5 / 132.5, 128.3 / 131.7 ns |

The datasheet (doc/datasheet.rst) gives every figure with its minimum, typical and maximum, and the model's long records (settling from every start level, output error over the range) are in doc/model_records.rst.

## 4. Layout

Each analog block is drawn by one Magic Tcl script in layout/ from the kit's device generators, which places and wires its own units with the few drawing procedures of layout/draw.tcl; `make layout` builds them into build/layout. The input block holds the nmos and pmos pairs each in one common-centroid array of equal units with dummies, main and replica units interleaved, and the tails interdigitated beside them. The bias block keeps each mirror in one row with its reference in the middle and dummies at both ends, and the gain network draws both strings as columns of equal segments, each unit as two segments placed symmetrically about the array's centre. The pictures are doc/r2r_input_layout.png, doc/r2r_classab_layout.png, doc/r2r_gmloop_layout.png, doc/r2r_bias_layout.png and doc/r2r_fbnet_layout.png (`make layout-png`). `make floorplan` places the five blocks and the routed logic from their GDS files, measures each route between their port labels and prints the wire loads that r2r_analog carries, with the picture doc/r2r_floorplan.png. `make extract` takes Magic's extraction of each block from its own configuration (`signoff extract`) and merges the parallel fingers of each transistor into one device, with the widths summed, into build/merged. Those netlists, which keep all of Magic's wiring capacitance, are what every run of the driver simulates (design notes, section 52).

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

Longer records run outside CI: `make model-records` (the model's settling from every start level and its settled output error over the whole range at each gain, written to doc/model_records.rst; `MODEL_CORNER` picks the corner), `make crossings` (every per-corner row of the driver at the four corner crossings, core extracted; CI runs only the gain-1 loop and supply rejection there, in signoff/r2r_crossings.toml) and `make budget` (the mismatch budget of the gm sweep by device group, `BUDGET_CORNER=tt` for another corner). `make datasheet` redraws the datasheet's curves and tables from the last `make test`. `make logic-bench`, `make flow` and `make gates` run the logic testbench, the OpenROAD flow of r2r_ctrl and its netlist of kit cells on their own.

## 6. Layout of the repository

| Folder    | Contents |
|-----------|----------|
| cells/    | one subcircuit a block, the analog top r2r_analog and the macro r2r_driver; r2r_fbnet.spice is written by r2r_fbnet.py |
| layout/   | one Magic script a drawn block, the drawing procedures that they share, the picture script and the floorplan |
| rtl/      | r2r_ctrl and its d_cosim shell |
| flow/     | OpenROAD flow settings, constraints and run script of r2r_ctrl |
| benches/  | one ngspice deck a bench, the model's block decks (benches/model), the Icarus testbench of r2r_ctrl and the corner-crossings configuration |
| r2r/      | measurement code that turns bench records into figures, the model and its bench, the gate netlister, the flow figures, the datasheet script, the mismatch budget and the finger merge of extracted netlists |
| tests/    | tests of the Python code with their small inputs (tests/cases), and the planted faults |
| signoff/  | sign-off configurations (the driver, the saturation bench, the corner crossings and each drawn block), locked limits and the pending list |
| doc/      | datasheet with its curves and generated tables, design review, design notes, the model's long records and layout pictures |
