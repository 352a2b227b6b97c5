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

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit 80c8a7a with an empty HOME (build/signoff/ragscale/report.json and build/signoff/ragscale_matrix/report.json of that clone), except the mode-change rows. That run passed its tests (362 passed, 3 listed misses), and every row of the table below but headroom and the mode-change pair at ss_1v70_0C. At ss_1v70_0C the mode-change bench's second operating point failed and ngspice fell back to a transient one, so the run ended SIGNOFF FAIL on that bench alone. The deck now reads the circuit again before its second run (see the design notes, "Mode-change operating point"), and the mode-change figures come from single-bench runs of that deck at each corner (build/sim_mcC_tt, build/sim_mcC_ss_1v70_0C and build/sim_mcC_ff_1v90_70C, same circuit).

The drawn matrix is extracted (capacitance only) in every bench of the whole circuit, so every figure of signoff/ragscale.toml comes from the extracted array with the other blocks on their schematics. Linearity and full-scale mismatch figures are the worst over the 16 fixed-seed mismatch samples at each corner. Corners are tt (1.8 V, 27 C), ss (ss_1v70_0C: 1.7 V, 0 C, high R and C) and ff (ff_1v90_70C: 1.9 V, 70 C, low R and C).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| dnl_8bit | at most 0.5 LSB | 0.319 | 0.335 | 0.296 | met |
| inl_10bit | at most 1.5 LSB | 0.819 | 0.849 | 0.767 | met |
| inl_10bit_stretch | at most 1.0 LSB | 0.819 | 0.849 | 0.767 | met (stretch) |
| full_scale_10bit | 248.32 to 263.68 uA | 255.74 | 255.69 | 255.77 | met |
| full_scale_8bit | 62.08 to 65.92 uA | 63.755 | 63.745 | 63.761 | met |
| full_scale_10bit_mismatch (own) | 248.32 to 263.68 uA | 254.85 to 257.21 | 254.77 to 257.24 | 254.95 to 257.14 | met |
| full_scale_8bit_mismatch (own) | 62.08 to 65.92 uA | 63.51 to 64.11 | 63.49 to 64.12 | 63.53 to 64.10 | met |
| output_compliance | at most 0.5 LSB | 0.063 | 0.053 | 0.070 | met |
| zero_code (at 70 C) | at most 0.1 LSB | 0.00049 | 0.00046 | 0.00052 | met |
| zero_code_outn (own, at 70 C) | at most 0.1 LSB | 0.00049 | 0.00046 | 0.00052 | met |
| settling | at most 150 ns | 37.3 | 37.6 | 36.1 | met |
| cascode_excursion (own) | at most 50 mV | 0.34 | 0.43 | 0.30 | met |
| function_typical | at most 0.5 LSB | 0.047 | | | met |
| function | at most 0.5 LSB | 0.047 | 0.265 | 0.210 | met |
| vbp_drift (own) | at most 25 uV | 7.1 | 9.2 | 20.3 | met |
| power_10bit | at most 1.0 mW | 0.548 | | | met |
| power_8bit | at most 0.3 mW | 0.2015 | | | met |
| power_8bit_stretch | at most 0.2 mW | 0.2015 | | | missed (stretch) |
| modechange_recovery (own) | at most 5 us | 1.62 | 1.66 | 1.65 | met |
| modechange_vbc_core (own) | at most 10 mV | 3.18 | 2.27 | 4.22 | met |
| headroom (own) | at least 50 mV | -305 | -177 | -456 | missed, pending after three attempts |
| model_agreement | at most 0.2 LSB | | | | not built, pending |
| logic_bench, logic_reset | 0 | | | | not built as sign-off benches, pending |
| flow_routing, flow slack rows | 0 violations, slack 0 or more | | | | not built, pending |
| matrix_weights (matrix, extracted) | at most 0.5 LSB | 0.0098 | 0.0112 | 0.0084 | met |
| matrix_weights_mismatch (matrix, extracted) | at most 0.5 LSB | 0.217, 16 samples | | | met |

The on switch is in triode at the top of the output range, at every corner, so the headroom row fails and each cell's cascode drain follows the output that it steers to, by about 0.15 V over the range. The drawn matrix keeps that movement away from the bias lines. Its met3 vdd plane over the units is one net, tied to vdd between every pair of units, so the output tracks couple only 9.95 fF into vbp, and a vdd line runs between every two bias lines, which leaves 7.7 fF between vbc_core and vbc_gate. The vbp diode has 128 units at 32 uA, so vbp recovers from what remains with a time constant of about 190 ns. The 8-bit power stretch row is missed by 1.5 uW because of that diode current. The planted circuit fault (the vbc diode drawn at the cascode's size) is caught by output_compliance, and the planted layout fault (the binary slot moved) by the layout test. doc/design_notes.rst records each failure met and its fix, and the three attempts at the headroom row.

## Using it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Magic, Netgen, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, Python 3 with NumPy and Matplotlib, and `signoff`, the project's tested sign-off command. On a fresh machine, build everything and run the whole circuit at the typical corner with its plots:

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
 `make crossings` runs the DC, linearity and matrix benches at the crossings of the specification's ranges, outside the sign-off, and `make layout-plot` redraws doc/plots/matrix_layout.png from the built layout.

## Benches

Each bench prints its figures as `name = number`, and signoff holds them to the rows of signoff/ragscale.limits.toml and the own rows of signoff/ragscale.toml. The DC benches drive the core from DC sources through 1 kOhm, and the transient benches run the whole circuit with the synthesised logic on kit cells. The transient benches use KLU and reach their operating point by source stepping with reset held low.

The time of each bench comes from the CI run of commit 80c8a7a, one ngspice thread a run with four runs at once, as the wall time of each run folder:

| Bench | Runs in CI | Time a run | CPU time in all |
|---|---|---|---|
| linearity | 16 samples x 3 corners | 1.2 to 2.7 min | 75 min |
| fullscale, compliance, zerocode, headroom | 3 corners each | 0.6 to 3.0 min | 20 min |
| system | 3 corners | 5.6 to 7.2 min, both modes | 20 min |
| settling | 3 corners | 5.0 to 5.7 min | 16 min |
| modechange | 3 corners | 4.6 min in that run; 5.0 to 5.3 min with the second read of the circuit (build/sim_mcC_*, run alone) | 15 min |
| planted circuit fault (compliance) | 3 corners | | 2.3 min of wall time |
| matrix (own configuration) | 3 corners and 16 samples at tt, with DRC, LVS and extraction | | 2 min of wall time |

A linearity run holds about 3.4 GB and a whole-circuit transient run about 5 GB, so the sign-off runs at most four runs at once, and the tests run before it. The whole `.ci/run` of commit 80c8a7a took 44.3 minutes on 8 cores and 158 CPU-minutes (user and system time of the run, tests 4.4 of them), so a 2-core machine would take about 80 minutes.
