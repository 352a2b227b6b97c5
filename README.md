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
                               ^ slot outputs (63 unary, 4 binary)
 iref --> ragscale_bias --vbp, vbc_core--------------------------------> ragscale_matrix
                      \--vbc_ext--> ragscale_gate (ext_on) --vbc_gate--^
```

| Block | Form | Content |
|---|---|---|
| ragscale_unit | xschem | one LSB source, pfet_01v8 of 1.2 um by 7.2 um |
| ragscale_matrix | SPICE | 8 x 8 slots of 16 units, one pfet_01v8_lvt cascode per slot and per binary weight, dummy ring; the top level is written from the slot map |
| ragscale_bias | xschem | 1:64 NMOS mirror from iref, 64-unit cascoded PMOS diode for vbp, vbc_core diode and its vbc_ext replica |
| ragscale_gate | xschem | joins the extension cascode gates to vbc_ext while ext_on is high and ties them to vdd while it is low, break before make |
| ragscale_driver | xschem | one register output in, two switch gates out, crossing low |
| ragscale_switch | xschem | pfet_01v8_lvt pair |
| ragscale_term | xschem | 2.8 kOhm of res_high_po_1p41 to vss |
| ragscale_core | SPICE, written from the slot map | bias, gate, matrix, drivers and switches, with estimated wire loads |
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

RESULTS_TABLE

## Using it

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem, Yosys with read_slang, Icarus Verilog, Python 3 with NumPy, and `signoff`, the project's tested sign-off command. On a fresh machine, build everything and run the whole circuit at the typical corner with its plots:

```
make typical
```

The waveforms go to build/plots/system_tt.png. Then run the tests and the sign-off, which is what CI runs through `.ci/run`:

```
make check
```

`signoff run` ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, which CI prints, and which says plainly what is not met or not built yet.

While you work, run one bench at one corner, for example `signoff sim signoff/ragscale.toml fullscale --corner tt`.

## Benches

Each bench prints its figures as `name = number`, and signoff holds them to the rows of signoff/ragscale.limits.toml and the own rows of signoff/ragscale.toml. The DC benches drive the core from DC sources through 1 kOhm, and the transient benches run the whole circuit with the synthesised logic on kit cells.

CPU_TABLE
