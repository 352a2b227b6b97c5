ragscale datasheet
==================

ragscale is a 10-bit and 8-bit current-steering DAC with a 250 nA LSB, for cancelling the offset of a resistive-sensor front end on SKY130. It sources code x 250 nA into outp and the complement into outn, each into a 2.8 kOhm termination loaded by the 3 pF input of the front end. Every figure here is untrimmed and comes from the schematic with estimated wire loads, because the current-source matrix is not drawn yet. Each table names the run that made it.

Operation
---------

You apply a straight binary code and the mode, and the output follows one clock after the rising edge of clk. In 10-bit mode (mode high) code[9:0] is used. In 8-bit mode (mode low) code[7:0] is used, the 48 extension cells carry no current, and the full scale drops to 64 uA. rst_n low clears the output to code 0 without changing the power state, because the power state follows the mode pin.

After a change of mode, wait before you rely on the output. The recovery is budgeted at 5 us and has no simulated figure yet. The extension units move the bias node vbp as they enter or leave triode, and it recovers through the bias diode.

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

The linearity figures are the worst over 16 fixed-seed mismatch samples at each corner, from the whole sign-off run on a clean clone. The others come from one-bench runs (``signoff sim``) at each corner. All are from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss, 1.7 V, 0 C
     - ff, 1.9 V, 70 C
     - Limit
   * - 8-bit DNL (LSB)
     - 0.309
     - 0.326
     - 0.286
     - 0.5
   * - 10-bit INL (LSB)
     - 0.816
     - 0.857
     - 0.757
     - 1.5 (stretch 1.0)
   * - 10-bit full scale (uA)
     - 255.97
     - 253.58
     - 258.25
     - 248.32 to 263.68
   * - 8-bit full scale (uA)
     - 63.81
     - 63.22
     - 64.38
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
   * - Output resistance at full scale (MOhm)
     - 38.5
     - 45.2
     - 34.6
     -
   * - outn leakage, 8-bit full scale (nA)
     - 1.3
     - 0.3
     - 118.6
     -

Settling, power, the whole-circuit error and the mode-change recovery have no figure yet, because their transient runs take over an hour a corner. You can run them by ``make transients`` and ``make modechange``.

Curves
------

.. image:: plots/inl_tt.png

INL of both modes for the 16 mismatch samples at the typical corner, from the linearity runs of the whole sign-off run on a clean clone (schematic).

Limitations
-----------

The on switch is in triode when outp is near the top of its range, at every corner (Vsd - Vdsat of -305 mV at tt, -177 mV at ss_1v70_0C and -456 mV at ff_1v90_70C with outp at 0.8 V, from the headroom bench), so the headroom row is not met. The cascode above it stays saturated, and the full-scale shift over the output range is within its row.

The full-scale current spreads under mismatch by about 2.5 % (sigma) at tt, because one NMOS input device of the reference mirror sets every current. About one untrimmed part in four will miss the 3 % window, although the nominal figures meet it. The full scale also moves with the corner by about -0.8 % at ss_1v70_0C and +1.0 % at ff_1v90_70C, because the mirror's sinks have no cascode, so the whole-circuit error against the ideal output misses its 0.5 LSB row at those corners.

In 8-bit mode at ff_1v90_70C, outn carries about 119 nA (0.47 LSB) of leakage from the 48 powered-down cells. outp is not affected.

The figures will change once the matrix is drawn and extracted.
