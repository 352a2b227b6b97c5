ragscale datasheet
==================

ragscale is a 10-bit and 8-bit current-steering DAC with a 250 nA LSB, for cancelling the offset of a resistive-sensor front end on SKY130. It sources code x 250 nA into outp and the complement into outn, each into a 2.8 kOhm termination loaded by the 3 pF input of the front end. Every figure here is untrimmed and comes from the schematic with estimated wire loads, because the current-source matrix is not drawn yet. Each table names the run that made it.

Operation
---------

You apply a straight binary code and the mode, and the output follows one clock after the rising edge of clk. In 10-bit mode (mode high) code[9:0] is used. In 8-bit mode (mode low) code[7:0] is used, the 48 extension cells carry no current, and the full scale drops to 64 uA. rst_n low clears the output to code 0 without changing the power state, because the power state follows the mode pin.

After a change of mode, wait for the recovery time in the table below before you rely on the output. The extension units move the bias node vbp as they enter or leave triode, and it recovers through the bias diode.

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

DATASHEET_TABLE

Curves
------

.. image:: plots/system_tt.png

The whole circuit at the typical corner, with the logic on kit cells, eight codes in each mode (system bench, schematic).

.. image:: plots/inl_tt.png

INL of both modes for two mismatch samples at the typical corner (linearity bench, schematic).

Limitations
-----------

The on switch is in triode when outp is above about 0.7 V at the slow corner, so the headroom row is not met there. The cascode stays saturated, and the full-scale shift over the output range is within its row. The figures will change once the matrix is drawn and extracted.
