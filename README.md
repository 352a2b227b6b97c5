# ragscale

ragscale is a current-steering offset-cancellation DAC for the resistive-sensor front end of a wearable health patch, on SKY130. It has a 10-bit and an 8-bit range, both with a 250 nA LSB, built on one resolution-programmable 2-D unary matrix. In 10-bit mode six unary bits drive 63 cells of 16 LSB and four binary bits drive sources of 1, 2, 4 and 8 LSB. In 8-bit mode the same binary sources and a group of 15 unary cells are used, and the other 48 cells are powered down. The 8-bit group fills four rotation orbits about the array centre, so it has the array's centroid and second moments, and the common-centroid cancellation of linear and quadratic gradients holds in both modes. Every figure is taken without trim.

## Block diagram

```
 code[9:0]  mode  clk  rst_n
     |
 ragscale_logic   mode selector, row/column thermometer decoder, 67-bit output register
     | unary_on[62:0]  binary_on[3:0]  ext_on
     v
 ragscale_driver x67 --> ragscale_switch x67 --> outp, outn --> ragscale_term x2 (+ 3 pF front end)
                               ^ slot outputs (63 unary, 4 binary), ragscale_clamp x48 on the extension cells
 iref --> ragscale_bias --vbp, vbc_core--------------------------------> ragscale_matrix (drawn)
                      \--vbc_ext--> ragscale_gate (ext_on) --vbc_gate, clamp_on, switch_enable--^
```

| Block | Form | Content |
|---|---|---|
| ragscale_unit | xschem | one LSB source, pfet_01v8 of 1.2 um by 7.2 um, in a cell file of its own that the bias and the matrix call |
| ragscale_matrix | SPICE, drawn in Magic | 8 x 8 slots of 16 units, one pfet_01v8_lvt cascode per slot and per binary weight, dummy ring, a met3 vdd plane over the units that is one net, fed from both ends of both vdd spines, and a vdd line between every two bias lines; the top level is written from the slot map, and layout/ragscale_matrix.tcl draws it from the same map. The whole-circuit benches simulate it extracted |
| ragscale_bias | xschem | 1:128 NMOS mirror from iref, 128-unit cascoded PMOS diode for vbp, vbc_core diode and its vbc_ext replica |
| ragscale_gate | xschem | joins the extension cascode gates to vbc_ext while ext_on is high and ties them to vdd while it is low, break before make, drives the clamps, and enables the extension drivers only after the clamps have let go |
| ragscale_driver | xschem | one register output in, two switch gates out, crossing low; an enable input holds both gates high in a powered-down cell |
| ragscale_switch | xschem | pfet_01v8_lvt pair |
| ragscale_clamp | xschem | one NMOS that holds a powered-down cell's cascode drain at vss in 8-bit mode |
| ragscale_term | xschem | 2.8 kOhm of res_high_po_1p41 to vss |
| ragscale_core | SPICE, written from the slot map | bias, gate, matrix, drivers, switches and clamps, with estimated wire loads outside the drawn matrix; tools/ragscale_core.spice is a generated copy for reading |
| ragscale | SPICE | core, terminations and the synthesised logic |
| ragscale_logic | SystemVerilog | synthesised to sky130_fd_sc_hd by Yosys, and taken through the stock OpenROAD flow by flow/flow.py |
| ragscale_model | SystemVerilog, real numbers | the logic's RTL with one current source per cell, the output conductance and the terminations' pole, with its parameters taken from transistor runs of the blocks |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.7 to 1.9 V |
| vss | ground | |
| iref | input | 250 nA reference, sourced into the pin |
| code[9:0] | input | straight binary; 8-bit mode reads code[7:0] |
| mode | input | 1 selects 10-bit mode, 0 selects 8-bit mode |
| clk | input | 5 MHz at most, inputs sampled on the rising edge |
| rst_n | input | asynchronous reset, active low, clears the register to code 0 |
| outp | output | code x 250 nA into its termination |
| outn | output | (full-scale code - code) x 250 nA into its termination |

## Results

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit 79f90b9 with an empty HOME (build/signoff/ragscale/report.json and build/signoff/ragscale_matrix/report.json of that clone). The drawn matrix is extracted with capacitance only, and the other blocks are simulated on their schematics. That run passed its tests (548 passed, 3 listed misses) and caught every planted fault. ragscale ended SIGNOFF OPEN, with every row met but headroom, which is on the list in signoff/pending, and ragscale_matrix ended SIGNOFF PASS.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| dnl_8bit | at most 0.5 LSB | 0.233 | 0.241 | 0.220 | met |
| inl_10bit | at most 1.5 LSB | 0.826 | 0.858 | 0.775 | met |
| inl_10bit_stretch | at most 1.0 LSB | 0.826 | 0.858 | 0.775 | met (stretch) |
| full_scale_10bit | 248.32 to 263.68 uA | 255.74 | 255.70 | 255.77 | met |
| full_scale_8bit | 62.08 to 65.92 uA | 63.755 | 63.745 | 63.761 | met |
| full_scale_10bit_mismatch (own) | 248.32 to 263.68 uA | 254.83 to 257.29 | 254.74 to 257.32 | 254.94 to 257.21 | met |
| full_scale_8bit_mismatch (own) | 62.08 to 65.92 uA | 63.44 to 64.03 | 63.42 to 64.03 | 63.47 to 64.02 | met |
| output_compliance | at most 0.5 LSB | 0.063 | 0.053 | 0.069 | met |
| zero_code (at 70 C) | at most 0.1 LSB | 0.00049 | 0.00046 | 0.00052 | met |
| zero_code_outn (own, at 70 C) | at most 0.1 LSB | 0.00049 | 0.00046 | 0.00052 | met |
| settling | at most 150 ns | 37.2 | 37.9 | 36.2 | met |
| cascode_excursion (own) | at most 50 mV | 0.35 | 0.38 | 0.30 | met |
| function_typical | at most 0.5 LSB | 0.063 | | | met |
| function | at most 0.5 LSB | 0.063 | 0.281 | 0.166 | met |
| vbp_drift (own) | at most 25 uV | 11.3 | 12.6 | 13.2 | met |
| power_10bit | at most 1.0 mW | 0.5455 | | | met |
| power_8bit | at most 0.3 mW | 0.1988 | | | met |
| power_8bit_stretch | at most 0.2 mW | 0.1988 | | | met (stretch) |
| modechange_recovery (own) | at most 5 us | 1.74 | 1.73 | 1.80 | met |
| modechange_vbc_core (own) | at most 10 mV | 3.21 | 2.26 | 4.22 | met |
| headroom (own) | at least 50 mV | -305 | -177 | -456 | missed, pending after the attempts in the design notes |
| model_agreement (model against transistors, 4 samples) | at most 0.2 LSB | 0.0064 to 0.0082 | | | met |
| model_full_scale_10bit (own, model) | 248.32 to 263.68 uA | 255.74 | | | met |
| logic_bench (RTL and gates, Icarus) | 0 failures | 0 | | | met |
| logic_reset (RTL and gates, Icarus) | 0 unknown outputs | 0 | | | met |
| routed_bench, routed_reset (own, routed netlist, Icarus) | 0 failures, 0 unknown outputs | 0, 0 | | | met |
| flow_routing (OpenROAD, sky130hd) | 0 violations | 0 | | | met |
| flow_setup_slow, flow_hold_slow (5 % derate) | at least 0 ns | 2.124, 0.927 | | | met |
| flow_setup_fast, flow_hold_fast (5 % derate) | at least 0 ns | 3.725, 0.318 | | | met |
| matrix_weights (matrix, extracted) | at most 0.5 LSB | 0.0098 | 0.0110 | 0.0083 | met |
| matrix_weights_mismatch (matrix, extracted) | at most 0.5 LSB | 0.219, 16 samples | | | met |

The on switch is in triode at the top of the output range, at every corner, so the headroom row fails and each cell's cascode drain follows the output that it steers to, rising by about 0.12 to 0.32 V over the corners as outp goes from 0.2 to 0.8 V (the fall of the cascode's margin in the headroom bench of the CI run of commit ed6b699, whose switch is the one of this release). Three on levels for the switch gates have been tried and are recorded in the design notes with their figures: the last one met the headroom row at every corner but its rail recovered too slowly from the falling gates, and the whole circuit's 10-bit operating point could not be reached, so it was taken out. The drawn matrix keeps the drains' movement away from the bias lines. Its met3 vdd plane over the units is one net, so the output tracks couple only 9.95 fF into vbp, and a vdd line runs between every two bias lines, which leaves 7.7 fF between vbc_core and vbc_gate (capacitance-only extraction of commit aa03765, whose matrix is the one of this release). The vbp diode has 128 units at 32 uA, so vbp recovers from what remains with a time constant of 200 ns at tt, about one code period (3.63 kOhm and 55 pF from an AC run of the core with the extracted matrix, `make bias-poles` on commit 4deef09). The transient benches converge their operating points at reltol 1e-4 (3e-4 for the mode change's second run), because source stepping at the default tolerance left vbp about 100 uV off, which then crept back through the run as false drift. The vbc_ext replica runs at 2.5 uA in both modes, which meets the 8-bit power stretch goal at tt. The planted faults are each caught in that run: the vbc diode drawn at the cascode's size by output_compliance, the bias's vbp sink left at 64 units by full_scale_10bit and by the model's model_full_scale_10bit, a row and a column thermometer swapped in the RTL by logic_bench, and the binary slot moved off the centre of the drawn matrix by the layout test. The design notes record each failure met and its fix.

After a change from 8-bit to 10-bit mode at code 1023, outp rises to 1280, 1274 and 1282 LSB at tt, ss_1v70_0C and ff_1v90_70C before it recovers, and after the change back at code 255 to 267, 271 and 265 LSB (mode-change bench of the same run). The datasheet shows the waveform.

Outside CI, the model over 1000 mismatch draws (`make model-yield` on commit 28ee77d) met the 8-bit DNL and 10-bit INL limits in every draw and the 1 LSB INL stretch goal in 995 of them (worst 1.087 LSB), and the power-up bench (`make powerup` on commit 767b4bc, same circuit) puts outp within 0.5 LSB 925, 895 and 977 us after vdd at tt, ss_1v70_0C and ff_1v90_70C. The datasheet (doc/datasheet.rst) holds the characteristics table of the same CI run, its curves and these records.

## Using it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Netgen, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3 with NumPy, Matplotlib, pytest and pytest-xdist, and `signoff`, the project's tested sign-off command. On a fresh machine, build everything and run the whole circuit at the typical corner with its plots:

```
make typical
```

The waveforms go to build/plots/system_tt.png. `make transient BENCH=modechange CORNER=ss_1v70_0C` runs one whole-circuit transient bench (system, settling or modechange) at one corner. Then run the tests and the sign-off, which is what CI runs through `.ci/run`:

```
make check
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints, and which says plainly what is not met or not built yet.

While you work, run one bench at one corner, for example `signoff sim signoff/ragscale.toml fullscale --corner tt`. Longer records are make targets outside CI:

| Target | What it does |
|---|---|
| `make model-yield` | runs the model bench at tt (nominal and 4 samples), then the model over 1000 mismatch draws, and writes doc/model_yield.rst (about 12 minutes) |
| `make powerup` | runs the power-up bench at the three corners into build/powerup (about 3 minutes) |
| `make flow` | takes the logic through the stock OpenROAD flow into build/flow and prints its route violations and slacks (about 2 minutes) |
| `make datasheet-plots SIGNOFF_RUN=... RUN_NAME=...` | draws the datasheet's plots from a sign-off run |
| `make test-model-logic` | runs the self-checking logic testbench around the model and the reset test |
| `make vbp-hold` | holds the last 8-bit code on the core alone for 200 us at ff_1v90_70C, from a source-stepped and from a tightly converged operating point, into build/vbp_hold (about 6 minutes) |
| `make bias-poles` | measures the impedance and first pole of iref and vbp at 10-bit full scale at tt, into build/bias_poles (about 1 minute) |
 `make crossings` runs the DC, linearity and matrix benches at the crossings of the specification's ranges, outside the sign-off, and `make layout-plot` redraws doc/plots/matrix_layout.png from the built layout.

## Benches

Each bench prints its figures as `name = number`, and signoff holds them to the rows of signoff/ragscale.limits.toml and the own rows of signoff/ragscale.toml. The DC benches drive the core from DC sources through 1 kOhm, and the transient benches run the whole circuit with the synthesised logic on kit cells. The transient benches use KLU and reach their operating point by source stepping with reset held low.

The time of each bench comes from the CI run of commit 79f90b9, one ngspice thread a run with four runs at once, as the wall time of each run folder (from its first to its last file):

| Bench | Runs in CI | Time a run | Time in all |
|---|---|---|---|
| linearity | 16 samples x 3 corners | 1.0 to 1.9 min | 64.2 min |
| fullscale, compliance, zerocode, headroom | 3 corners each | 0.3 to 0.5 min | 4.6 min |
| system | 3 corners | 6.5 to 6.9 min, both modes | 20.3 min |
| settling | 3 corners | 5.8 to 6.6 min | 18.9 min |
| modechange | 3 corners | 4.0 to 4.8 min | 13.1 min |
| model | nominal and 4 samples at tt | 1.8 to 2.4 min | 10.5 min |
| logic | once | 0.07 min | 0.07 min |
| flow, with the routed netlist in Icarus | once, two cores | 1.8 min | 1.8 min |
| planted faults (compliance, fullscale, model, logic) | 4 faults, run side by side | | 108 s of wall time |
| matrix (own configuration) | 3 corners and 16 samples at tt, eight at a time, with DRC, LVS and extraction | | 1.8 min of wall time |

A linearity run holds about 3.3 GB and a whole-circuit transient run about 4.6 GB, so the sign-off runs at most four runs at once, and the tests run before it, on four workers (1.5 minutes in that run). The sign-off starts its runs in the order of the rows, so the 48 linearity runs come first. The whole `.ci/run` of commit 79f90b9 took 38.6 minutes on 8 cores and 149.3 CPU-minutes (user and system time of the run). That is 8.6 minutes and 29 CPU-minutes over the 30 minutes and 120 CPU-minutes that the specification aims at, and a 2-core machine would take about 80 minutes. That machine ran the unchanged benches 1.3 to 1.7 times slower a run than the machine of the CI run of commit 7e4b776, which took 34.0 minutes and 118.1 CPU-minutes (settling 5.8 to 6.6 min a run against 3.9 to 4.4, model 1.8 to 2.4 against 1.1 to 1.4), so the two totals cannot be compared directly. The DC benches now take a quarter to a half of their former time, because they factor with KLU and the compliance sweep starts each point from the last. Half of the run time is the linearity runs, whose DC sweeps fall back to a gmin ladder from scratch at 6 to 11 points a run at tt and ss_1v70_0C and 2 to 5 at ff_1v90_70C, mostly at the binary steps next to code 0. Device bypass, finer driver steps, other iteration limits and tolerances and another order of the steps did not remove the fallbacks without changing what the bench measures (design notes, CI time, second cut). The clean-clone CI of commit 9acfd79 had taken 40.2 minutes and 141.5 CPU-minutes.
