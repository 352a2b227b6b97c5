ragscale datasheet
==================

ragscale is a 10-bit and 8-bit current-steering DAC with a 250 nA LSB, for cancelling the offset of a resistive-sensor front end on SKY130. It sources code x 250 nA into outp and the complement into outn, each into a 2.8 kOhm termination loaded by the 3 pF input of the front end. Every figure here is untrimmed. The current-source matrix is drawn, and every whole-circuit figure comes from its extracted layout, with the other blocks on their schematics and estimated wire loads outside the matrix. Each table names the run that made it.

Operation
---------

You apply a straight binary code and the mode, and the output follows one clock after the rising edge of clk. In 10-bit mode (mode high) code[9:0] is used. In 8-bit mode (mode low) code[7:0] is used, the 48 extension cells carry no current, and the full scale drops to 64 uA. rst_n low clears the output to code 0 without changing the power state, because the power state follows the mode pin.

After a change of mode, wait before you rely on the output. The output is back within 0.5 LSB of code x 250 nA x the termination 1.74 us after the change at tt, and within 1.80 us at every corner (mode-change bench on the extracted array, CI run of commit 79f90b9). The extension units move the bias node vbp as they enter or leave triode, and it recovers through the bias diode. On the way, outp goes well outside its range:

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_1v70_0C
     - ff_1v90_70C
   * - 8-bit to 10-bit at code 1023, highest outp
     - 1280 LSB
     - 1274 LSB
     - 1282 LSB
   * - 8-bit to 10-bit at code 1023, lowest outp after the change
     - 249 LSB
     - 250 LSB
     - 247 LSB
   * - 10-bit to 8-bit at code 255, highest outp
     - 267 LSB
     - 271 LSB
     - 265 LSB
   * - 10-bit to 8-bit at code 255, lowest outp after the change
     - 163 LSB
     - 164 LSB
     - 162 LSB

.. list-table:: Pins
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - iref
     - input
     - 250 nA sourced into the pin
   * - code[9:0]
     - input
     - straight binary, sampled on the rising edge of clk
   * - mode
     - input
     - 1 for 10-bit mode, 0 for 8-bit mode
   * - clk
     - input
     - 5 MHz at most
   * - rst_n
     - input
     - asynchronous, active low
   * - outp, outn
     - output
     - into 2.8 kOhm and 3 pF each

Characteristics
---------------

Every figure in the table below comes from one whole sign-off run (``.ci/run`` on a clean clone, build/signoff/ragscale/spec/values.csv of that clone, named in the table's first line). The drawn matrix is extracted with capacitance only, and the other blocks are simulated on their schematics with estimated wire loads. The linearity and mismatch figures are the worst over 16 fixed-seed mismatch samples at each corner, and a window row shows the range of its samples. Corners are tt (1.8 V, 27 C), ss_1v70_0C (1.7 V, 0 C, high R and C) and ff_1v90_70C (1.9 V, 70 C, low R and C). ``tools/datasheet_table.py`` writes the table from the run's values.

.. include:: characteristics.rst

The power limits hold at tt only. At ss_1v70_0C the whole-circuit error is mostly the corner's static gain error, which outn shows at code 0 as well. vbp moves by at most 13.2 uV at the end of a code (vbp_drift row of the same CI run, extracted matrix), largest in 10-bit mode just after the first large code step. An earlier 20 uV creep in 8-bit mode at ff_1v90_70C came from an operating point that the simulator had converged only loosely, and is gone since the benches converge it at a tighter tolerance.

Power-up
~~~~~~~~

After power-up, allow 1 ms before you rely on the output. With vdd and the reference rising together from 0 in 10 us, outp at 10-bit full scale comes within 0.5 LSB of its final value, and stays there, 925 us after vdd passes 90 % at tt, 895 us at ss_1v70_0C and 977 us at ff_1v90_70C. These figures come from the power-up bench on the core with the extracted matrix, its terminations and 3 pF loads (``make powerup`` on commit 767b4bc, build/powerup, whose circuit is the one of this release). The reference first charges the gates of the bias's input stacks on the iref pin (about 73 pF, from an AC run of the bias's schematic alone recorded in the design notes), so outp stays below 10 % of full scale until 270 us and then settles with a time constant of about 90 us (tt waveform of a rerun of the power-up bench on commit 1f671f8 outside CI, build/powerup_check, which read 924.94 us again).

Yield
~~~~~

The real-number model, with the unit spread that the model bench measures on the extracted matrix (1.76 % of one unit at tt), was run over 1000 mismatch draws by ``make model-yield`` on commit 28ee77d. Every draw met the 8-bit DNL and 10-bit INL limits. The 10-bit INL stretch goal of 1 LSB was missed by 5 draws in 1000, with the worst at 1.09 LSB. The yields of both modes, and the draws that miss, are recorded in the model yield record (doc/model_yield.rst).

Model
-----

The model (model/ragscale_model.sv, SystemVerilog with real numbers, run in Icarus) contains the RTL of the logic and one source for each unary cell and binary weight. Each source's current is taken with its output held at 0.4 V, and each unit loses current at the output conductance as its output moves from there. Each output node obeys

    C dv/dt = I + G (0.4 V - v) - v / R

where I and G are the current and conductance of the sources steered to that output, R is the termination and C is the 3 pF front-end load. A powered-down cell carries no current. When the register holds an unknown value, the outputs read NaN.

The model bench takes every parameter from transistor runs of the blocks at the same corner and mismatch sample: the cell currents with outp held at 0.4 V, the output conductance from a full-scale sweep of outp from 0.2 to 0.8 V, and the termination from a replica at 100 uA. The model then runs all 1024 codes, and its 10-bit INL is compared code by code with the transistor INL of the same sample, taken with the cells stepping into the termination as in the linearity bench. model_agreement holds the largest difference. In the CI run of commit 79f90b9 the model bench read a full-scale output resistance of 40.1 to 42.1 MOhm over its four mismatch samples at tt (40.9 MOhm at nominal), with the extracted matrix.

Logic
-----

The logic (rtl/ragscale_logic.sv) is synthesised to sky130_fd_sc_hd for the whole-circuit runs. A self-checking testbench around the model checks every code of both modes, the major carries, seeded random codes, mode changes and resets, each output against code x 250 nA one clock later, on the RTL and on the gate netlist. A reset test starts with every input unknown and counts any unknown register output or NaN output after reset. The logic also goes through the PDK's stock OpenROAD flow for sky130hd (``make flow``), which places, routes and times it at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) libraries, one at a time, with a 5 % derate.

Curves
------

.. image:: plots/inl_dnl.png

INL and DNL of both modes for the 16 mismatch samples at tt, with the specification's limits dashed, drawn by ``tools/datasheet_plots.py`` from the linearity runs of the CI run of commit 79f90b9, extracted matrix.

.. image:: plots/settling.png

Error of outp and outn against their settled levels after the slowest major carry at tt (10-bit mode, code 15 to 16, 37.2 ns), with the 0.5 LSB band, from the settling run of the CI run of commit 79f90b9, extracted matrix.

.. image:: plots/fullscale_compliance.png

Full-scale current in each mode, and its shift as outp is swept from 0.2 to 0.8 V, at the three corners with the specification's limits dashed, from the fullscale and compliance runs of the CI run of commit 79f90b9, extracted matrix.

.. image:: plots/modechange.png

outp after a change from 8-bit to 10-bit mode at code 1023 and back at code 255 at tt, with its error against the final level and the 0.5 LSB band, from the mode-change run of the CI run of commit 79f90b9, extracted matrix. After the change to 10-bit mode, outp first rises to about 1280 LSB, because the extension units leaving triode step vbp and move every current by tens of percent, and vbp then recovers through the bias diode.

.. image:: plots/system_tt.png

outp and outn of the whole circuit at tt in each mode, eight codes a mode, from the system run of the CI run of commit 79f90b9, extracted matrix.

.. image:: plots/matrix_layout.png

The drawn current-source matrix, 170.4 um by 174.0 um, rendered by ``tools/matrix_plot.py`` from the GDS that ``layout/ragscale_matrix.tcl`` built in the CI run of commit ed6b699.

The plots and the characteristics table come from the CI run of commit 79f90b9 on a clean clone, except the matrix plot, which is drawn from the layout of the CI run of commit ed6b699, whose matrix is the one of this release.

Limitations
-----------

The on switch is in triode when outp is near the top of its range, at every corner (Vsd - Vdsat of -305 mV at tt, -177 mV at ss_1v70_0C and -456 mV at ff_1v90_70C with outp at 0.8 V, from the headroom bench in the CI run of commit 79f90b9), so the headroom row is not met. The on levels tried for the switch gates are recorded in the design notes. The cascode above it stays saturated, and the full-scale shift over the output range is within its row. Each cell's cascode drain follows the output that it steers to: as outp goes from 0.2 to 0.8 V, the cascode's margin over Vdsat falls from 568 to 366 mV at tt, 400 to 284 mV at ss_1v70_0C and 727 to 411 mV at ff_1v90_70C (headroom bench, same CI run, extracted matrix), so the drain rises by about 0.12 to 0.32 V. The drawn matrix keeps the output tracks to 9.95 fF of coupling into vbp behind a vdd plane (capacitance-only extraction of commit aa03765, whose matrix is the one of this release), and the 128-unit bias diode restores vbp with a time constant of 200 ns at tt (3.63 kOhm and 55 pF, AC run of the core with the extracted matrix, ``make bias-poles`` on commit 4deef09), about one 200 ns code period. The kick of a code step has mostly decayed by the end of the code, so the whole-circuit error stays under 0.29 LSB (function row of the CI run of commit 79f90b9).

The full-scale current spreads under mismatch by 0.24 % (sigma of the 16 fixed-seed samples at tt) in 10-bit mode and 0.22 % in 8-bit mode, so every sample stays well inside the 3 % window (full-scale mismatch rows of the CI run of commit 79f90b9).

The 8-bit power at tt is 0.1988 mW in the same run, inside the 0.2 mW stretch goal, because the vbc_ext replica runs at 2.5 uA instead of 4 uA in both modes.

In 8-bit mode the powered-down cells' switches are both held off, so outn does not leak into the clamped cascode drains at the hot, fast corner.
