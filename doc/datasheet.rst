ragscale datasheet
==================

ragscale is a 10-bit and 8-bit current-steering DAC with a 250 nA LSB, for cancelling the offset of a resistive-sensor front end on SKY130. It sources code x 250 nA into outp and the complement into outn, each into a 2.8 kOhm termination loaded by the 3 pF input of the front end. Every figure here is untrimmed. The current-source matrix is drawn, and every whole-circuit figure comes from its extracted layout, with the other blocks on their schematics and estimated wire loads outside the matrix. Each table names the run that made it.

Operation
---------

You apply a straight binary code and the mode, and the output follows one clock after the rising edge of clk. In 10-bit mode (mode high) code[9:0] is used. In 8-bit mode (mode low) code[7:0] is used, the 48 extension cells carry no current, and the full scale drops to 64 uA. rst_n low clears the output to code 0 without changing the power state, because the power state follows the mode pin.

After a change of mode, wait before you rely on the output. The output is back within 0.5 LSB 1.62 us after the change at tt, and within 1.66 us at every corner (mode-change bench on the extracted array, build/sim_mcC_tt, build/sim_mcC_ss_1v70_0C and build/sim_mcC_ff_1v90_70C). The extension units move the bias node vbp as they enter or leave triode, and it recovers through the bias diode.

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

Every figure comes from one whole sign-off run (``.ci/run`` on a clean clone of commit 80c8a7a, build/signoff/ragscale/report.json of that clone), with the drawn matrix extracted and the other blocks on their schematics, except the mode-change figures, which come from single-bench runs of the final mode-change deck on the same circuit (build/sim_mcC_*). The linearity figures are the worst over 16 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.7 V, 0 C
     - ff, 1.9 V, 70 C
     - Limit
   * - 8-bit DNL (LSB)
     - 0.319
     - 0.335
     - 0.296
     - 0.5
   * - 10-bit INL (LSB)
     - 0.819
     - 0.849
     - 0.767
     - 1.5 (stretch 1.0)
   * - 10-bit full scale (uA)
     - 255.74
     - 255.69
     - 255.77
     - 248.32 to 263.68
   * - 10-bit full scale over 16 mismatch samples (uA)
     - 254.85 to 257.21
     - 254.77 to 257.24
     - 254.95 to 257.14
     - 248.32 to 263.68
   * - 8-bit full scale (uA)
     - 63.755
     - 63.745
     - 63.761
     - 62.08 to 65.92
   * - Full-scale shift, outp 0.2 to 0.8 V (LSB)
     - 0.063
     - 0.053
     - 0.070
     - 0.5
   * - Zero-code current at 70 C, outp and outn (LSB)
     - 0.00049
     - 0.00046
     - 0.00052
     - 0.1
   * - Worst major-carry settling (ns)
     - 37.3
     - 37.6
     - 36.1
     - 150
   * - Whole-circuit error against code x 250 nA (LSB)
     - 0.047
     - 0.265
     - 0.210
     - 0.5
   * - vbp drift at the end of a code (uV)
     - 7.1
     - 9.2
     - 20.3
     - 25 (own)
   * - 10-bit power (mW)
     - 0.548
     - 0.516
     - 0.592
     - 1.0 at tt
   * - 8-bit power (mW)
     - 0.2015
     - 0.188
     - 0.224
     - 0.3 at tt (stretch 0.2)
   * - Mode-change recovery (us)
     - 1.62
     - 1.66
     - 1.65
     - 5 (own)
   * - vbc_core kick at a mode change (mV)
     - 3.18
     - 2.27
     - 4.22
     - 10 (own)

The power limits hold at tt only. At ss_1v70_0C the whole-circuit error is mostly the corner's static gain error, which outn shows at code 0 as well (-0.22 LSB). In 8-bit mode at ff_1v90_70C, vbp creeps up by 20 uV over the run from its operating point, with no step at the codes.

Curves
------

.. image:: plots/inl_tt.png

INL of both modes for the 16 mismatch samples at the typical corner, drawn by ``tools/plots.py`` from the linearity runs of the CI run of commit 80c8a7a, extracted matrix.

.. image:: plots/system_tt.png

outp and outn of the whole circuit at tt in each mode, eight codes a mode, from the system run of the same CI run, extracted matrix.

.. image:: plots/matrix_layout.png

The drawn current-source matrix, 170.4 um by 174.0 um, rendered by ``tools/matrix_plot.py`` from the GDS that ``layout/ragscale_matrix.tcl`` builds.

Limitations
-----------

The on switch is in triode when outp is near the top of its range, at every corner (Vsd - Vdsat of -305 mV at tt, -177 mV at ss_1v70_0C and -456 mV at ff_1v90_70C with outp at 0.8 V, from the headroom bench), so the headroom row is not met. The cascode above it stays saturated, and the full-scale shift over the output range is within its row. Each cell's cascode drain follows the output that it steers to, by about 0.15 V over the range. The drawn matrix keeps the output tracks 9.95 fF from vbp behind a vdd plane, and the 128-unit bias diode restores vbp within a fraction of a code period, so the whole-circuit error stays under 0.27 LSB.

After power-up, allow about 0.6 ms before you rely on the output. The reference pin carries the gates of the bias's long input stacks, and iref came within 0.05 % of its operating point 543 to 601 us after a supply ramp in a run of the bias alone, before the vbp diode was doubled. That run was not repeated on the present bias, whose input carries 64 more stacks.

The full-scale current spreads under mismatch by about 0.23 % (sigma) at tt, so every one of the 16 fixed-seed samples stays inside the 3 % window.

The 8-bit power at tt is 0.2015 mW, just over the 0.2 mW stretch goal, because the vbp diode carries 32 uA in both modes.

In 8-bit mode the powered-down cells' switches are both held off, so outn does not leak into the clamped cascode drains at the hot, fast corner.
