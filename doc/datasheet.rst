ragscale datasheet
==================

ragscale is a 10-bit and 8-bit current-steering DAC with a 250 nA LSB, for cancelling the offset of a resistive-sensor front end on SKY130. It sources code x 250 nA into outp and the complement into outn, each into a 2.8 kOhm termination loaded by the 3 pF input of the front end. Every figure here is untrimmed. The current-source matrix is drawn, and every whole-circuit figure comes from its extracted layout, with the other blocks on their schematics and estimated wire loads outside the matrix. Each table names the run that made it.

Operation
---------

You apply a straight binary code and the mode, and the output follows one clock after the rising edge of clk. In 10-bit mode (mode high) code[9:0] is used. In 8-bit mode (mode low) code[7:0] is used, the 48 extension cells carry no current, and the full scale drops to 64 uA. rst_n low clears the output to code 0 without changing the power state, because the power state follows the mode pin.

After a change of mode, wait before you rely on the output. The output is back within 0.5 LSB 2.9 us after the change at tt (mode-change bench on the extracted array, build/sim_mc_x4). The extension units move the bias node vbp as they enter or leave triode, and it recovers through the bias diode.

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

Every figure comes from one whole sign-off run (``.ci/run`` on a clean clone of commit be0c835, build/signoff/ragscale/report.json of that clone), with the drawn matrix extracted and the other blocks on their schematics. The linearity figures are the worst over 16 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.7 V, 0 C
     - ff, 1.9 V, 70 C
     - Limit
   * - 8-bit DNL (LSB)
     - 0.285
     - 0.299
     - 0.265
     - 0.5
   * - 10-bit INL (LSB)
     - 0.770
     - 0.801
     - 0.719
     - 1.5 (stretch 1.0)
   * - 10-bit full scale (uA)
     - 255.74
     - 255.70
     - 255.77
     - 248.32 to 263.68
   * - 10-bit full scale over 16 mismatch samples (uA)
     - 254.75 to 256.96
     - 254.66 to 256.98
     - 254.86 to 256.89
     - 248.32 to 263.68
   * - 8-bit full scale (uA)
     - 63.75
     - 63.74
     - 63.76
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
     - not measured
     - not measured
     - not measured
     - 150
   * - Whole-circuit error against code x 250 nA (LSB)
     - 2.36
     - 
     - 2.52
     - 0.5
   * - 10-bit power (mW)
     - 0.520
     - 
     - 0.562
     - 1.0 at tt
   * - 8-bit power (mW)
     - 0.173
     - 
     - 0.193
     - 0.3 at tt (stretch 0.2)
   * - Mode-change recovery (us)
     - 2.92
     - 
     - 3.00
     - 5 (own)
   * - vbc_core kick at a mode change (mV)
     - 48.6
     - 
     - 50.3
     - 10 (own)
   * - Output resistance at full scale (MOhm)
     - 38.2
     - 44.9
     - 34.4
     - -

The DC and linearity figures come from the CI run. That run had not finished its whole-circuit transient benches when this datasheet was written, so the whole-circuit error, power and mode-change figures at tt come from single-bench runs on the same circuit (build/sim_sys_x4 and build/sim_mc_x4, commit 3fb0378, extracted matrix), those at ff from the CI run's system and mode-change benches, the ss column was not seen, and the settling figures from the CI run's settling bench at tt and ff, whose post refused the major-carry steps. The error, the settling and the vbc_core kick miss on the extracted array (see Limitations). The power limits hold at tt only.

Curves
------

.. image:: plots/inl_tt.png

INL of both modes for the 16 mismatch samples at the typical corner, drawn by ``tools/plots.py`` from the linearity runs of the CI run of commit 55630b5, on the matrix's schematic. It is not redrawn for the extracted array, whose worst INL is within 0.02 LSB of it.

.. image:: plots/system_tt.png

outp and outn of the whole circuit at tt in each mode, eight codes a mode, from the system run of the same CI run, on the matrix's schematic. On the extracted array the 10-bit outputs fall short by up to 2.4 LSB at the end of each code (see Limitations).

.. image:: plots/matrix_layout.png

The drawn current-source matrix, 170.4 um by 174.0 um, rendered by ``tools/matrix_plot.py`` from the GDS that ``layout/ragscale_matrix.tcl`` builds.

Limitations
-----------

The on switch is in triode when outp is near the top of its range, at every corner (Vsd - Vdsat of -305 mV at tt, -177 mV at ss_1v70_0C and -456 mV at ff_1v90_70C with outp at 0.8 V, from the headroom bench), so the headroom row is not met. The cascode above it stays saturated, and the full-scale shift over the output range is within its row.

After power-up, allow about 0.6 ms before you rely on the output. The reference pin carries the gates of the bias's long input stacks (about 73 pF), and iref came within 0.05 % of its operating point 543 to 601 us after a supply ramp in a run of the bias alone.

The full-scale current spreads under mismatch by about 0.23 % (sigma) at tt, so every one of the 16 fixed-seed samples stays inside the 3 % window.

With the extracted matrix, the outputs do not reach code x 250 nA within one 200 ns code period in 10-bit mode. The on switch is in triode at the top of the range, so its cascode drain follows the output that it steers to, and a code step swings those drains by up to 0.6 V. The drawn array couples that swing into vbp, which moves by up to 0.4 mV and takes some hundreds of ns to recover through the bias diode, so each unit's current is off by up to 0.1 % for a while after every step. The DC figures (linearity, full scale, output compliance and zero code) are not affected, but the whole-circuit error, the major-carry settling and the vbc_core kick at a mode change miss their limits (see the table). At a mode change, vbc_gate swings by about 1.1 V, and the drawn vbc_core line runs beside it with 175 fF of coupling, which kicks vbc_core by about 49 mV.

In 8-bit mode the powered-down cells' switches are both held off, so outn no longer leaks into the clamped cascode drains at the hot, fast corner.
