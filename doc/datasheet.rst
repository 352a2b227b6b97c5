ragscale datasheet
==================

ragscale is a 10-bit and 8-bit current-steering DAC with a 250 nA LSB, for cancelling the offset of a resistive-sensor front end on SKY130. It sources code x 250 nA into outp and the complement into outn, each into a 2.8 kOhm termination loaded by the 3 pF input of the front end. Every figure here is untrimmed and comes from the schematic with estimated wire loads, because the current-source matrix is not drawn yet. Each table names the run that made it.

Operation
---------

You apply a straight binary code and the mode, and the output follows one clock after the rising edge of clk. In 10-bit mode (mode high) code[9:0] is used. In 8-bit mode (mode low) code[7:0] is used, the 48 extension cells carry no current, and the full scale drops to 64 uA. rst_n low clears the output to code 0 without changing the power state, because the power state follows the mode pin.

After a change of mode, wait before you rely on the output. The output is back within 0.5 LSB 2.6 to 2.7 us after the change (mode-change bench, every corner). The extension units move the bias node vbp as they enter or leave triode, and it recovers through the bias diode.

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

Every figure comes from the schematic with estimated wire loads, from one whole sign-off run (``.ci/run`` on a clean clone of commit 782e481, build/signoff/ragscale/report.json of that clone). The linearity figures are the worst over 16 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.7 V, 0 C
     - ff, 1.9 V, 70 C
     - Limit
   * - 8-bit DNL (LSB)
     - 0.341
     - 0.359
     - 0.316
     - 0.5
   * - 10-bit INL (LSB)
     - 0.802
     - 0.840
     - 0.745
     - 1.5 (stretch 1.0)
   * - 10-bit full scale (uA)
     - 255.86
     - 253.48
     - 258.13
     - 248.32 to 263.68
   * - 8-bit full scale (uA)
     - 63.78
     - 63.19
     - 64.35
     - 62.08 to 65.92
   * - Full-scale shift, outp 0.2 to 0.8 V (LSB)
     - 0.062
     - 0.054
     - 0.069
     - 0.5
   * - Zero-code current at 70 C (LSB)
     - 0.00049
     - 0.00046
     - 0.00051
     - 0.1
   * - Worst major-carry settling (ns)
     - 24.8
     - 26.6
     - 24.3
     - 150
   * - Whole-circuit error against code x 250 nA (LSB)
     - 0.442
     - 9.15
     - 9.50
     - 0.5
   * - 10-bit power (mW)
     - 0.518
     - 0.483
     - 0.562
     - 1.0 at tt
   * - 8-bit power (mW)
     - 0.171
     - 0.159
     - 0.192
     - 0.3 at tt (stretch 0.2)
   * - Mode-change recovery (us)
     - 2.64
     - 2.64
     - 2.73
     - 5 (own)
   * - vbc_core kick at a mode change (mV)
     - 4.3
     - 3.8
     - 5.7
     - 10 (own)
   * - Output resistance at full scale (MOhm)
     - 38.5
     - 45.2
     - 34.6
     - -
   * - outn leakage, 8-bit full scale (nA)
     - 1.3
     - 0.3
     - 118.6
     - -

The whole-circuit error misses at ss and ff because the full scale moves with the corner. The power limits hold at tt only, and the other corners are given for reference.

Curves
------

.. image:: plots/inl_tt.png

INL of both modes for the 16 mismatch samples at the typical corner (schematic), drawn by ``tools/plots.py`` from the linearity runs of the sign-off run named above.

.. image:: plots/system_tt.png

outp and outn of the whole circuit at tt in each mode (schematic), eight codes a mode, from the system run of the same sign-off run.

Limitations
-----------

The on switch is in triode when outp is near the top of its range, at every corner (Vsd - Vdsat of -305 mV at tt, -177 mV at ss_1v70_0C and -456 mV at ff_1v90_70C with outp at 0.8 V, from the headroom bench), so the headroom row is not met. The cascode above it stays saturated, and the full-scale shift over the output range is within its row.

After power-up, allow about 0.6 ms before you rely on the output. The reference pin carries the gates of the bias's long input stacks (about 73 pF), and iref came within 0.05 % of its operating point 543 to 601 us after a supply ramp in a run of the bias alone.

The full-scale current spreads under mismatch by about 0.23 % (sigma) at tt, so every one of the 16 fixed-seed samples stays inside the 3 % window. The gain is untrimmed, so the whole-circuit error against code x 250 nA is mostly this gain error at full scale.

The matrix is drawn, and its own configuration passes DRC, LVS and its rows on the extracted array. The whole-circuit figures here still come from its schematic with estimated wire loads, because with the extracted array the full scale reads 0.06 % higher than the bias's schematic units expect (the extracted units carry no source and drain resistance), which would put the whole-circuit error at full scale near 0.6 LSB at tt.
