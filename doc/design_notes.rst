Design notes
============

Each note records a failure met while the circuit was built, with its cause and its fix. Figures name the run that made them, and all of them come from the schematic with estimated wire loads.

Matrix supply lost in a long subcircuit call
--------------------------------------------

The first matrix had one output and one cascode-gate port for each of its 63 unary slots, 133 ports in all. At the typical corner the full-scale current read 0.3 nA instead of 256 uA. The expanded netlist showed every unit's source on a node called ``xcore.{vdd}``. ngspice treats a node of a subcircuit call with more than about 98 ports as a parameter when its name matches one, and every sign-off deck defines the parameter vdd. A probe deck found the limit between 98 and 100 ports.

The cascode-gate wiring follows the slot map anyway, so the matrix top level is now written from the slot map table by ``tools/netlists.py``. It has one output for each logical cell, four binary outputs and the two cascode-gate nets, 71 ports. The slot, binary slot and dummy subcircuits stay hand-written in ``spice/ragscale_matrix_parts.spice``. A test holds every generated subcircuit to 98 ports.

Slow DC convergence of the drivers and the extension gate
---------------------------------------------------------

Every point of the linearity sweep took about 250 Newton iterations, 3.5 s, even where no input changed. Plain Newton from the previous point never met its test, and each point fell back to dynamic gmin stepping. The extension gate alone, 30 devices, showed the same. Replacing it by a resistor, or the drivers by plain inverter pairs, brought the operating point down to 15 iterations. A nodeset of the gate's logic nodes brought the gate alone to 11 iterations a point, but the same nodesets on the whole core did not help and made the netlist far slower to read. Tighter or looser tolerances, pivoting, a shunt conductance, a larger gmin and the SPARSE solver in place of KLU did not change the count on the whole core.

The cause is the simulator's HSPICE compatibility mode (``ngbehavior=hsa``), which the sign-off sets for the kit. In that mode a DC sweep solves every point from scratch through the whole operating-point ladder instead of starting from the previous point. One driver alone, swept over 11 unchanged points at tt, took 297 iterations in that mode and 57 without it. On the whole core plain Newton fails after its 100 iterations at every point, and gmin stepping then converges.

Leaving the compatibility mode was tried on a copy of the linearity deck of tt sample 1: it ran slower (2 min 42 s for 15 points against 49 s), with more memory (3.2 GB against 2.5 GB), and gave other currents, because the kit's mismatch expressions are read differently. It was rejected. The linearity and compliance decks now skip the plain Newton start and take gmin steps of a factor of 1000 (``option noopiter gminfactor=1000``). The whole linearity deck of tt sample 1, run alone, took 10,849 iterations and 1 min 53 s against 19,430 iterations and 3 min 31 s before, and every cell current agreed to 1e-14 A. The compliance figure at tt is unchanged at 0.0623 LSB.

Transient runs capped at the print step
---------------------------------------

The first system run did not finish in 30 minutes. With ``tran 0.2n 1.7u`` and no maximum step, ngspice caps the step at the print step, so each run had at least 8500 points. The benches now give a print step of 1 to 10 ns and a maximum step of 2 ns for settling, 5 ns for the system run and 10 ns for the mode change. The step still shrinks at every edge under truncation-error control.

Transient runs slowed by KLU
----------------------------

The whole-circuit transient benches first ran with ``option klu``, and a corner took over an hour when runs shared the machine, so they were moved out of the sign-off. KLU takes about 26 Newton iterations a time point on this circuit against about 4 with the default sparse solver. Without KLU the system bench at tt took 9 min 39 s of CPU for both modes (``signoff sim``, sharing the machine with two linearity runs), and the settling and mode-change benches about 14 and 15 minutes a corner. A copy of the same system deck with ``option klu`` had not finished its 10-bit half after 107 minutes and was stopped, so its outputs could not be compared with the sparse run. All three transient benches now run without KLU, in the sign-off, at every corner.

Out of memory with eight transient runs
---------------------------------------

In the first whole sign-off run, six whole-circuit transient runs and the mode-change runs started together on eight cores, and the kernel ended several of them for lack of memory. A transient run holds about 3.9 GB (4.1 GB seen at the end of a system run), because every kit device carries its own copy of its model cards, and a linearity run holds 2.4 GB. The sign-off now runs at most four runs at once (``signoff run -j 4``), so four transient runs together stay under 20 GB, and the project tests run before it rather than beside it.

Mode-change kick on vbc_core
----------------------------

The first mode-change runs at tt met the recovery row (2.64 us up, 2.51 us down) but moved vbc_core by 10.3 mV from 8-bit to 10-bit mode and by 24.8 mV from 10-bit to 8-bit mode, against 10 mV. When vbp steps by about 50 mV, the gate charge of the bias cascodes and of the core cascodes kicks vbc_core, whose only load was the diode at 4 uA. A MIM capacitor of 35 um by 35 um (2.5 pF) from vbc_core to vdd now holds it. A core-only testbench with ext_on toggled gave these excursions in mV, 8-bit to 10-bit and back:

.. list-table::
   :header-rows: 1

   * - vbc_core capacitor
     - tt
     - ss_1v70_0C
     - ff_1v90_70C
   * - none
     - 10.35 / 24.29
     - 9.24 / 19.95
     - 12.15 / 29.64
   * - 30 um square, 1.8 pF
     - 4.40 / 5.51
     -
     -
   * - 35 um square, 2.5 pF
     - 3.60 / 4.35
     - 2.96 / 3.70
     - 4.60 / 5.22
   * - 50 um square, 5 pF
     - 2.08 / 2.39
     -
     -

The whole-circuit mode-change bench with the 2.5 pF capacitor gave 4.32 mV at tt and 3.76 mV at ss_1v70_0C (``signoff sim ... modechange``), with the recovery unchanged. The same capacitor on vbc_ext was tried too and made the 8-bit to 10-bit kick worse (4.95 mV at tt), because the extension cascode gates then jump to vbc_ext at the mode edge by charge sharing, before the new code is loaded, so it was not kept.

Whole-circuit error and the reference source
--------------------------------------------

Once the system bench judged each output against code x 250 nA x the termination, the first run at tt read 0.83 LSB on outp at code 1023 and 0.88 LSB on outn at code 0, a gain error of about +0.09 % in both modes. The benches fed iref from 250 nA in parallel with 10 GOhm from vdd, which adds about 0.13 nA (+0.05 %) at the pin's operating point. The source impedance is now 100 GOhm in every deck, and the 10-bit full scale at tt reads 255.86 uA against the ideal 255.75 uA (``signoff sim ... fullscale --corner tt``). The remaining +0.04 % comes from the bias, whose 1:64 NMOS sinks have no cascode, and the same sinks set the gain error of the function row at the other corners.

Pin edges of the transient benches
----------------------------------

The code bits of the transient benches stepped in 10 ps and reached the pins through 1 kOhm and 20 fF, about 50 ps edges. Each code, mode and reset pin is now driven by a kit buffer (sky130_fd_sc_hd__buf_2) with its own supply, so the edges are those of a real driver (72 ps rising and 49 ps falling into three inverter loads) and i(vdd) still carries the circuit alone.

Leakage of the powered-down cells into outn
-------------------------------------------

At ff_1v90_70C in 8-bit mode at full scale, outn carries 118.6 nA (fullscale bench, outn8_na), against 1.3 nA at tt and 0.3 nA at ss_1v70_0C. The 48 extension cells are held toward outn with their cascode gates at vdd, and the low-threshold cascodes leak at the hot, fast corner. This is an offset of about 0.5 LSB on outn alone. No row holds it, and the zero-code row on outp reads 0.0005 LSB at 70 C. A standard-threshold cascode for the extension cells, or their switches held toward neither output, would remove it.

On switch in triode at the top of the output range
--------------------------------------------------

The headroom bench at ss_1v70_0C put the on switch at -177 mV of Vsd - Vdsat with outp at 0.8 V. Its source sits at 0.885 V and its threshold with body effect is 0.62 V. The plan took the threshold to be 0.8 to 0.9 V there. With its gate at vss, a PMOS saturates only while its drain is below about its threshold, so no size of the switch can meet the row.

Attempt 1, pfet_01v8_lvt of W 1.4 um and L 0.35 um, gate at vss: -177 mV at ss_1v70_0C. The cascode keeps 286 mV of margin in the same run, and output_compliance reads 0.054 LSB, so the cell's output resistance is not at risk. The planned fix is a driver whose on level sits about 0.3 V above vss, from a replica of the switch's threshold, which puts the switch source near 1.0 V in saturation and stays under the 1.2 V that the cascode allows. The row stays open.

Extension gate settling against a high source impedance
-------------------------------------------------------

The gate cell's own testbench holds vbc_ext through 100 kOhm and loads vbc_gate with 3.1 pF. The time constant is then at least 310 ns, and vbc_gate needs about 1.5 us to come within 10 mV, against a target of 1 us. From a stiff source the cell settles in 50 to 82 ns. The bias drives vbc_ext from a diode at 4 uA, about 50 kOhm. The case stays in the testbench as a listed miss, and the whole-circuit recovery is held by the mode-change row.

Reference mirror gain under mismatch
------------------------------------

The first two mismatch samples of the linearity bench at tt gave a fitted LSB of 241.0 and 241.8 nA, and the full-scale bench with two mismatch samples at tt gave 246.5 and 247.4 uA, against 255.97 uA at nominal and a window that starts at 248.32 uA. The sixteen samples of the sign-off's linearity run at tt then spread from 240.1 to 263.9 nA, a mean of 248.1 nA and a sigma of 6.4 nA (2.5 %), so the shift is random, and the first two samples only happened to fall low. A probe deck of the 1:64 NMOS mirror alone gave output-to-input ratios of 0.971, 0.967, 0.978 and 0.995 for seeds 1 to 4, while 64 PMOS units alone varied by only 0.3 %. The mirror's single input device (W 2 um, L 7 um at 250 nA, in weak inversion) sets every current, so its threshold mismatch moves the gain by a few percent. This is a gain error and does not enter INL or DNL, and the full-scale rows are held at nominal, so no row fails. The plan's 0.3 % gain budget is not met, though, and an untrimmed part will miss the 3 % window in about one case in four. The fix is a larger, more strongly inverted input device, or several input devices averaged, and it is left for the bias's next revision.

Bias generator with cascoded sinks
----------------------------------

The bias now takes iref into a stack of four nfet_01v8 of W 2 um and L 20 um under a cascode of W 8 um and L 1.5 um. Every sink is a copy of that cell (64 for vbp, 16 each for vbc_core and vbc_ext), and the copies of one sink share their inner nodes. The cascode gates sit on vcas, the Vgs of a replica stack that carries 7/4 of iref through a PMOS mirror (4 and 7 unit PMOS) from a further copy of the reference stack. The block is fed by iref alone, so it has no zero-current state and needs no start-up circuit.

The stack has a Vov near 0.3 V and a gm/Id of 6.5 /V at tt (5.9 to 6.9 over the corners). The kit's threshold mismatch of 3.356 mV um over the square root of the area, with its narrow-width factor, gives 0.57 mV for one device and about 0.29 mV for the stack, so the 1:64 ratio has a sigma of 0.19 %. A deck of the reference and the vbp sink alone gave 0.18 % over 16 seeds at tt. With the 64-unit PMOS diode (about 0.2 %), the full scale is expected to spread by about 0.28 %.

The table gives the full scale from the schematic with estimated wire loads. The nominal rows come from ``signoff sim ... fullscale`` (build/sim_fullscale), the rows under mismatch from the 16 samples of ``signoff sim ... linearity --samples 16`` (build/sim_lin), where the full scale is the sum of the 63 unary cells and the four binary weights in each sample's cells.txt. Deviations are against the specification's 256 uA and 64 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v70_0C
     - ff_1v90_70C
   * - 10-bit full scale, single input device without cascodes (uA)
     - 255.86
     - 253.48
     - 258.13
   * - 10-bit full scale, cascoded stack (uA)
     - 255.74
     - 255.69
     - 255.77
   * - 8-bit full scale, cascoded stack (uA)
     - 63.755
     - 63.745
     - 63.761
   * - 10-bit full scale under mismatch, mean and sigma (uA)
     - 256.24, 0.577 (0.225 %)
     - 256.22, 0.605 (0.236 %)
     - 256.24, 0.534 (0.209 %)
   * - 10-bit full scale under mismatch, worst deviation
     - +0.39 %
     - -0.40 %
     - +0.37 %
   * - 8-bit full scale under mismatch, mean and sigma (uA)
     - 63.863, 0.156 (0.244 %)
     - 63.858, 0.163 (0.255 %)
     - 63.862, 0.145 (0.227 %)
   * - 8-bit full scale under mismatch, worst deviation
     - -0.66 %
     - -0.69 %
     - -0.63 %

The ss_1v70_0C and ff_1v90_70C samples come from build/sim_lin_ss and build/sim_lin_ff. Every sample lies within 0.7 % of the specification's value at every corner. The same samples gave an INL of at most 0.817, 0.853 and 0.764 LSB (10-bit) and a DNL of at most 0.330, 0.347 and 0.307 LSB (8-bit) at tt, ss_1v70_0C and ff_1v90_70C. The single input device gave a sigma of 2.5 % in the same bench at tt.

Margins and other rows
~~~~~~~~~~~~~~~~~~~~~~

The headroom bench reads each sink as its stack's top device and its cascode (build/sim_headroom). The least Vds - Vdsat is 85 mV for a stack and 83 mV for the vbp cascode, both at ss_1v70_0C, where vbp sits at 0.47 V. At tt the stacks keep 90 mV and the vbp cascode 206 mV. output_compliance reads 0.063, 0.053 and 0.070 LSB at tt, ss_1v70_0C and ff_1v90_70C (build/sim_compliance), and zero_code 0.0005 LSB at every corner (build/sim_zerocode). The bias draws about 0.7 uA more than before (the mirror and replica branches), so the 8-bit power rises by about 1.2 uW (24.94 uA from vdd at tt in a run of the bias alone, against the 24.25 uA of the former design). The system bench was not run again.

The mode-change bench at tt (build/sim_modechange, whole circuit with its logic) met both own rows: recovery 2.64 us from 8-bit to 10-bit and 2.46 us back, and a vbc_core step of 4.48 and 4.34 mV. iref moved by at most 0.293 mV from 8-bit to 10-bit and 0.090 mV back, against about 1.2 mV with the single input device, and came back within 2 uV in 1.5 us. A core testbench with ext_on toggled showed the path. vbc_ext jumps by 0.88 V when the extension cascode gates join it, the overlap of the MCE cascodes lifts vcas by 10.6 mV, and the reference cascode passes that on to iref. The mode-change bench was not run at the other corners.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

The first sizing asked for one device of L 60 um. The kit's continuous models end at L 20.2 um, and ngspice stopped with "could not find a valid modelname". The long device is therefore four devices of L 20 um in series.

With vcas taken from a replica at iref itself, the stacks kept only 8 mV over Vdsat at every corner. The cascode's source sits near 0.29 V, and body effect raises its Vgs by about 65 mV. Feeding the replica with 7/4 of iref raises vcas by about 80 mV, and the margins became 85 to 98 mV. A single PMOS pair of W 1.2 um and 2.4 um gave only 60 mV, because the output device runs at a lower Vsd and carries less than twice the current, so the mirror uses 4 and 7 unit devices.

Sinks for vbc_core made of four single devices of L 20 um carry 1.05 to 1.09 times the 4 uA, but their Vdsat of 0.27 V left 45 mV of margin. Copies of the reference cell keep 85 mV and carry exactly 4 uA, at the cost of 144 more devices.

iref now carries about 73 pF of stack gates, against 6.9 pF before, and the input's gm is 1.6 uS (620 kOhm at tt), so the reference pole sits at 3.1 kHz (an AC run of the bias alone). The cascodes keep the steps of vbp and vbc_ext at a mode change away from these gates. At power-up the pin must charge first. A transient of the bias alone, with vdd ramped from 0 in 10 us and 60 pF on vbp, brought iref within 77 uV of its operating point (0.05 % of the current) after 564, 543 and 601 us at tt, ss_1v70_0C and ff_1v90_70C, and vbp within 0.2 mV after 501, 483 and 532 us.

The first of those runs fed iref from a fixed 250 nA while vdd started at 0. The operating point at time 0 then put iref at 1.3 kV, since nothing could sink the current, and the run never reached the bias point at tt and ss. The source in that run now rises with vdd, as a real reference does.
