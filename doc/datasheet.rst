ragscale datasheet
==================

ragscale is a 10-bit and 8-bit current-steering DAC with a 250 nA LSB, for cancelling the offset of a resistive-sensor front end on SKY130. It sources code x 250 nA into outp and the complement into outn, each into a 2.8 kOhm termination loaded by the 3 pF input of the front end. Every figure here is untrimmed and comes from the schematic with estimated wire loads. The current-source matrix is drawn, and its own figures on the extracted layout are in the design notes. Each table names the run that made it.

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

Every figure comes from one whole sign-off run (``.ci/run`` on a clean clone of commit 55630b5, build/signoff/ragscale/report.json of that clone), on the schematic with estimated wire loads. The drawn matrix is signed off in its own configuration and is not yet in these runs. The linearity figures are the worst over 16 fixed-seed mismatch samples at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.7 V, 0 C
     - ff, 1.9 V, 70 C
     - Limit
   * - 8-bit DNL (LSB)
     - 0.289
     - 0.303
     - 0.268
     - 0.5
   * - 10-bit INL (LSB)
     - 0.780
     - 0.815
     - 0.729
     - 1.5 (stretch 1.0)
   * - 10-bit full scale (uA)
     - 255.74
     - 255.70
     - 255.77
     - 248.32 to 263.68
   * - 10-bit full scale over 16 mismatch samples (uA)
     - 255.03 to 257.08
     - 254.95 to 257.09
     - 255.12 to 257.02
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
     - 25.6
     - 27.5
     - 24.9
     - 150
   * - Whole-circuit error against code x 250 nA (LSB)
     - 0.101
     - 0.309
     - 0.840
     - 0.5
   * - 10-bit power (mW)
     - 0.519
     - 0.488
     - 0.559
     - 1.0 at tt
   * - 8-bit power (mW)
     - 0.173
     - 0.161
     - 0.192
     - 0.3 at tt (stretch 0.2)
   * - Mode-change recovery (us)
     - 2.64
     - 2.67
     - 2.71
     - 5 (own)
   * - vbc_core kick at a mode change (mV)
     - 4.4
     - 4.7
     - 5.6
     - 10 (own)
   * - Output resistance at full scale (MOhm)
     - 38.2
     - 44.9
     - 34.4
     - -

The whole-circuit error misses at ff because outn loses about 4 nA through each powered-down cell's switch in 8-bit mode at 70 C (see Limitations). The power limits hold at tt only, and the other corners are given for reference.

Curves
------

.. image:: plots/inl_tt.png

INL of both modes for the 16 mismatch samples at the typical corner (schematic), drawn by ``tools/plots.py`` from the linearity runs of the CI run of commit 55630b5.

.. image:: plots/system_tt.png

outp and outn of the whole circuit at tt in each mode (schematic), eight codes a mode, from the system run of the same CI run.

.. image:: plots/matrix_layout.png

The drawn current-source matrix, 170.4 um by 174.0 um, rendered by ``tools/matrix_plot.py`` from the GDS that ``layout/ragscale_matrix.tcl`` builds.

Limitations
-----------

The on switch is in triode when outp is near the top of its range, at every corner (Vsd - Vdsat of -305 mV at tt, -177 mV at ss_1v70_0C and -456 mV at ff_1v90_70C with outp at 0.8 V, from the headroom bench), so the headroom row is not met. The cascode above it stays saturated, and the full-scale shift over the output range is within its row.

After power-up, allow about 0.6 ms before you rely on the output. The reference pin carries the gates of the bias's long input stacks (about 73 pF), and iref came within 0.05 % of its operating point 543 to 601 us after a supply ramp in a run of the bias alone.

The full-scale current spreads under mismatch by about 0.23 % (sigma) at tt, so every one of the 16 fixed-seed samples stays inside the 3 % window.

In 8-bit mode at ff_1v90_70C, outn reads about 210 nA (0.84 LSB) low at code 0. The clamps hold the powered-down cells' cascode drains at vss, and outn leaks back through their low-threshold switches, which the drivers still turn toward outn. outp is not affected. The gain is untrimmed, so the whole-circuit error against code x 250 nA is mostly this gain error at full scale.

The matrix is drawn, and its own configuration passes DRC, LVS and its rows on the extracted array. The whole-circuit figures here still come from its schematic with estimated wire loads, because with the extracted array the full scale reads 0.06 % higher than the bias's schematic units expect (the extracted units carry no source and drain resistance), which would put the whole-circuit error at full scale near 0.6 LSB at tt.
