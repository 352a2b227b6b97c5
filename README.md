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

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit ed6b699 with an empty HOME (build/signoff/ragscale/report.json and build/signoff/ragscale_matrix/report.json of that clone). That run passed its tests (490 passed, 3 listed misses) and caught all four planted faults. ragscale ended SIGNOFF OPEN, with every row met but headroom, which is on the list in signoff/pending, and ragscale_matrix ended SIGNOFF PASS. The commits after ed6b699 change the documents, the plots drawn from that run, the size of the matrix plot, which CI does not draw, and the way the linearity and model benches write their decks: the linearity deck is the same to the byte, and the model deck differs only in the order of its lines.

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
| model_agreement (model against transistors, 4 samples) | at most 0.2 LSB | 0.0072 | | | met |
| logic_bench (RTL and gates, Icarus) | 0 failures | 0 | | | met |
| logic_reset (RTL and gates, Icarus) | 0 unknown outputs | 0 | | | met |
| flow_routing (OpenROAD, sky130hd) | 0 violations | 0 | | | met |
| flow_setup_slow, flow_hold_slow (5 % derate) | at least 0 ns | 2.124, 0.927 | | | met |
| flow_setup_fast, flow_hold_fast (5 % derate) | at least 0 ns | 3.725, 0.318 | | | met |
| matrix_weights (matrix, extracted) | at most 0.5 LSB | 0.0098 | 0.0112 | 0.0084 | met |
| matrix_weights_mismatch (matrix, extracted) | at most 0.5 LSB | 0.217, 16 samples | | | met |

The on switch is in triode at the top of the output range, at every corner, so the headroom row fails and each cell's cascode drain follows the output that it steers to, rising by about 0.12 to 0.32 V over the corners as outp goes from 0.2 to 0.8 V (the fall of the cascode's margin in the headroom bench of that run). The drawn matrix keeps that movement away from the bias lines. Its met3 vdd plane over the units is one net, tied to vdd between every pair of units, so the output tracks couple only 9.95 fF into vbp, and a vdd line runs between every two bias lines, which leaves 7.7 fF between vbc_core and vbc_gate (capacitance-only extraction of commit aa03765, whose matrix is the one of this release). The vbp diode has 128 units at 32 uA, so vbp recovers from what remains with a time constant of 200 ns at tt, about one code period (3.63 kOhm and 55 pF from an AC run of the core with the extracted matrix, `make bias-poles` on commit 4deef09). The 8-bit power stretch row is missed by 1.5 uW because of that diode current. The four planted faults are each caught in that run: the vbc diode drawn at the cascode's size by output_compliance, the bias's vbp sink left at 64 units by full_scale_10bit (a patched copy run once at tt outside CI also read 127.88 uA of full scale on the model bench), a row and a column thermometer swapped in the RTL by logic_bench, and the binary slot moved off the centre of the drawn matrix by the layout test. The design notes record each failure met and its fix, and the three attempts at the headroom row.

Outside CI, the model over 1000 mismatch draws (`make model-yield` on commit 28ee77d) met the 8-bit DNL and 10-bit INL limits in every draw and the 1 LSB INL stretch goal in 995 of them (worst 1.087 LSB), and the power-up bench (`make powerup` on commit 767b4bc, same circuit) puts outp within 0.5 LSB 925, 895 and 977 us after vdd at tt, ss_1v70_0C and ff_1v90_70C. The datasheet (doc/datasheet.rst) holds the characteristics table of the same CI run, its curves and these records.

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
| `make vbp-hold` | holds the last 8-bit code on the core alone for 200 us at ff_1v90_70C, from a source-stepped and from a tightly converged operating point, into build/vbp_hold (about 6 minutes) |
| `make bias-poles` | measures the impedance and first pole of iref and vbp at 10-bit full scale at tt, into build/bias_poles (about 1 minute) |
 `make crossings` runs the DC, linearity and matrix benches at the crossings of the specification's ranges, outside the sign-off, and `make layout-plot` redraws doc/plots/matrix_layout.png from the built layout.

## Benches

Each bench prints its figures as `name = number`, and signoff holds them to the rows of signoff/ragscale.limits.toml and the own rows of signoff/ragscale.toml. The DC benches drive the core from DC sources through 1 kOhm, and the transient benches run the whole circuit with the synthesised logic on kit cells. The transient benches use KLU and reach their operating point by source stepping with reset held low.

The time of each bench comes from the CI run of commit ed6b699, one ngspice thread a run with four runs at once, as the wall time of each run folder:

| Bench | Runs in CI | Time a run | CPU time in all |
|---|---|---|---|
| linearity | 16 samples x 3 corners | 1.2 to 2.3 min | 74 min |
| fullscale, compliance, zerocode, headroom | 3 corners each | 0.8 to 3.0 min | 22 min |
| system | 3 corners | 6.5 to 8.0 min, both modes | 22 min |
| settling | 3 corners | 4.7 to 5.4 min | 15 min |
| modechange | 3 corners | 4.9 to 5.2 min | 15 min |
| model | 4 samples at tt | 2.3 to 2.9 min | 11 min |
| logic | once | 0.1 min | 0.1 min |
| flow | once, two cores | 1.9 min | about 2 min |
| planted faults (compliance, fullscale, logic) | 3 faults | | 4.8 min of wall time |
| matrix (own configuration) | 3 corners and 16 samples at tt, with DRC, LVS and extraction | | 2.5 min of wall time |

A linearity run holds about 3.4 GB and a whole-circuit transient run about 5 GB, so the sign-off runs at most four runs at once, and the tests run before it. The whole `.ci/run` of commit ed6b699 took 51.5 minutes on 8 cores and 181 CPU-minutes (user and system time of the run, tests 3.1 minutes of wall time), so a 2-core machine would take about 95 minutes.
