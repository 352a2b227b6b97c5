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
| ragscale_matrix | SPICE, drawn in Magic | 8 x 8 slots of 16 units, one pfet_01v8_lvt cascode per slot and per binary weight, dummy ring, a met3 vdd shield over the units; the top level is written from the slot map, and layout/ragscale_matrix.tcl draws it from the same map. The whole-circuit benches simulate it extracted |
| ragscale_bias | xschem | 1:128 NMOS mirror from iref, 128-unit cascoded PMOS diode for vbp, vbc_core diode and its vbc_ext replica |
| ragscale_gate | xschem | joins the extension cascode gates to vbc_ext while ext_on is high and ties them to vdd while it is low, break before make, drives the clamps, and enables the extension drivers only after the clamps have let go |
| ragscale_driver | xschem | one register output in, two switch gates out, crossing low; an enable input holds both gates high in a powered-down cell |
| ragscale_switch | xschem | pfet_01v8_lvt pair |
| ragscale_clamp | xschem | one NMOS that holds a powered-down cell's cascode drain at vss in 8-bit mode |
| ragscale_term | xschem | 2.8 kOhm of res_high_po_1p41 to vss |
| ragscale_core | SPICE, written from the slot map | bias, gate, matrix, drivers, switches and clamps, with estimated wire loads outside the drawn matrix; tools/ragscale_core.spice is a generated copy for reading |
| ragscale | SPICE | core, terminations and the synthesised logic |
| ragscale_logic | SystemVerilog | synthesised to sky130_fd_sc_hd by Yosys |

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

Every figure below comes from one whole sign-off run, `.ci/run` on a clean clone of commit be0c835 with an empty HOME (build/signoff/ragscale/report.json and build/signoff/ragscale_matrix/report.json of that clone). That run had passed its tests (312 passed, 3 listed misses), the rebuilt check and every DC and linearity bench when this README was written, and was still in its whole-circuit transient benches, so its verdict is not seen here. Where it had not yet given a transient figure, the figure comes from a single-bench run at tt on the same circuit (commit 3fb0378), named beside it.

The drawn matrix is extracted (capacitance only) in every whole-circuit bench, so dnl_8bit, inl_10bit, settling and every other figure of signoff/ragscale.toml come from the extracted array with the other blocks on their schematics. Linearity and full-scale mismatch figures are the worst over the 16 fixed-seed mismatch samples at each corner. Corners are tt (1.8 V, 27 C), ss (ss_1v70_0C: 1.7 V, 0 C, high R and C) and ff (ff_1v90_70C: 1.9 V, 70 C, low R and C).

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| dnl_8bit (extracted array) | at most 0.5 LSB | 0.285 | 0.299 | 0.265 | met |
| inl_10bit (extracted array) | at most 1.5 LSB | 0.770 | 0.801 | 0.719 | met |
| inl_10bit_stretch | at most 1.0 LSB | 0.770 | 0.801 | 0.719 | met (stretch) |
| full_scale_10bit | 248.32 to 263.68 uA | 255.74 | 255.70 | 255.77 | met |
| full_scale_8bit | 62.08 to 65.92 uA | 63.75 | 63.74 | 63.76 | met |
| full_scale_10bit_mismatch (own) | 248.32 to 263.68 uA | 254.75 to 256.96 | 254.66 to 256.98 | 254.86 to 256.89 | met |
| full_scale_8bit_mismatch (own) | 62.08 to 65.92 uA | 63.52 to 64.11 | 63.49 to 64.12 | 63.54 to 64.10 | met |
| output_compliance | at most 0.5 LSB | 0.063 | 0.053 | 0.070 | met |
| zero_code (at 70 C) | at most 0.1 LSB | 0.00049 | 0.00046 | 0.00052 | met |
| zero_code_outn (own, at 70 C) | at most 0.1 LSB | 0.00049 | 0.00046 | 0.00052 | met |
| settling (extracted array) | at most 150 ns | not measured | | not measured | missed, pending: the post refuses the major-carry steps (outp +0.28 LSB at 511 to 512 at tt, +0.38 at ff, CI run) |
| cascode_excursion (own) | at most 50 mV | not measured | | not measured | missed, pending: from the same post as settling |
| power_10bit | at most 1.0 mW | 0.520 (build/sim_sys_x4) | | | met |
| power_8bit | at most 0.3 mW | 0.173 (build/sim_sys_x4) | | | met |
| power_8bit_stretch | at most 0.2 mW | 0.173 | | | met (stretch) |
| function_typical | at most 0.5 LSB | 2.36 (build/sim_sys_x4) | | | missed, pending |
| function | at most 0.5 LSB | 2.36 (build/sim_sys_x4) | | 2.52 (CI run) | missed, pending |
| modechange_recovery (own) | at most 5 us | 2.92 (build/sim_mc_x4) | | 3.00 (CI run) | met at tt and ff |
| modechange_vbc_core (own) | at most 10 mV | 48.6 (build/sim_mc_x4) | | 50.3 (CI run) | missed, pending |
| model_agreement | at most 0.2 LSB | | | | not built, pending |
| logic_bench, logic_reset | 0 | | | | not built as sign-off benches, pending |
| flow_routing, flow slack rows | 0 violations, slack 0 or more | | | | not built, pending |
| headroom (own) | at least 50 mV | -305 | -177 | -456 | missed, pending after three attempts |
| matrix_weights (matrix, extracted) | at most 0.5 LSB | met at every corner | | | met |
| matrix_weights_mismatch (matrix, extracted) | at most 0.5 LSB | met, 16 samples | | | met |

The whole-circuit error, settling and the vbc_core kick miss on the extracted array. The on switch is in triode at the top of the range, so a cell's cascode drain follows the output that it steers to, and a code step swings those drains by up to 0.6 V. The drawn array couples that swing into vbp, which moves by up to 0.4 mV and recovers over some hundreds of ns, so the outputs are still short of code x 250 nA at the end of a 200 ns code. A met3 vdd shield over the units cut the output tracks' coupling to vbp from 138 to 34 fF, but not the error, and the rest of the path is not found yet. At a mode change, vbc_gate swings by about 1.1 V beside the vbc_core line, 175 fF apart. The 8-bit leak of outn at ff is fixed by a driver enable that holds both switches of a powered-down cell off (0.11 LSB at ff on the schematic). Each is described in doc/design_notes.rst. The headroom row fails because the on switch is in triode at outp 0.8 V at every corner; three attempts at an on level for the switch gates are recorded in doc/design_notes.rst. The planted circuit fault (the vbc diode drawn at the cascode's size) is caught by output_compliance, and the planted layout fault (the binary slot moved) by the layout test.

## Using it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Yosys with read_slang, Icarus Verilog, Python 3 with NumPy, and `signoff`, the project's tested sign-off command. On a fresh machine, build everything and run the whole circuit at the typical corner with its plots:

```
make typical
```

The waveforms go to build/plots/system_tt.png. `make transient BENCH=modechange CORNER=ss_1v70_0C` runs one whole-circuit transient bench (system, settling or modechange) at one corner. Then run the tests and the sign-off, which is what CI runs through `.ci/run`:

```
make check
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints, and which says plainly what is not met or not built yet.

While you work, run one bench at one corner, for example `signoff sim signoff/ragscale.toml fullscale --corner tt`. `make crossings` runs the DC, linearity and matrix benches at the crossings of the specification's ranges, outside the sign-off, and `make layout-plot` redraws doc/plots/matrix_layout.png from the built layout.

## Benches

Each bench prints its figures as `name = number`, and signoff holds them to the rows of signoff/ragscale.limits.toml and the own rows of signoff/ragscale.toml. The DC benches drive the core from DC sources through 1 kOhm, and the transient benches run the whole circuit with the synthesised logic on kit cells.

The time of each bench, one ngspice thread a run, from the CI run of commit 55630b5, which simulated the matrix's schematic and in which four runs shared the machine. On the extracted array with the driver enable, a linearity run took 1.6 min of CPU at tt (build/sim_lin_x4) and the system bench at tt 32 min of wall time beside two other runs (build/sim_sys_x4), so the CI time of this circuit is longer than the table shows and was not measured whole:

| Bench | Runs in CI | Time a run |
|---|---|---|
| linearity | 16 samples x 3 corners | 0.7 to 1.4 min |
| fullscale, compliance, zerocode, headroom | 3 corners each | 0.4 to 1.7 min |
| system | 3 corners | 7 min at ss, 20 min at tt and ff, both modes |
| settling | 3 corners | 5 min at ss, 14 min at tt and ff |
| modechange | 3 corners | 5 min at ss, 12 min at tt and ff, both directions |
| matrix (own configuration) | 3 corners and 16 samples at tt | under 1 min, with DRC, LVS and extraction in about 30 s |

A linearity run holds about 2.7 GB and a whole-circuit transient run about 4 GB, so the sign-off runs at most four runs at once, and the tests run before it. The whole `.ci/run` of commit 55630b5 took 47.6 minutes on 8 cores and 168 CPU-minutes (user and system time of the run): the transient benches about 116, the linearity runs about 41 and the DC benches about 9, so a 2-core machine would take about 85 minutes. The transients run without KLU. The linearity deck leaves ngspice's HSPICE compatibility mode after reading its netlist, because in that mode every DC point is solved from scratch.
