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

The compatibility flags of ngspice are set each time that it reads a file, so they can be changed after the netlist has been read with the kit's settings. The linearity deck now sets ``ngbehavior=ps`` and reads an empty script once its netlist is in, so the sweep runs with the kit's devices and mismatch draws exactly as read, and each point starts from the one before. On two mismatch samples at tt (run folders build/sim_lin, before, and build/sim_lin2, after, schematic) the bench's CPU time fell from 3 min 27 s to 1 min 17 s, and every printed figure was the same to the last digit (inl10_lsb 0.4069 and 0.8058, dnl8_lsb 0.1213 and 0.1516). The cell steps of sample 1 differ by at most 0.0005 LSB between the two runs. The node that held the unary limit was called limit, which ngspice's expression parser took for its limit() function and reported as an error in every run. It is now unary_limit.

Transient runs capped at the print step
---------------------------------------

The first system run did not finish in 30 minutes. With ``tran 0.2n 1.7u`` and no maximum step, ngspice caps the step at the print step, so each run had at least 8500 points. The benches now give a print step of 1 to 10 ns and a maximum step of 2 ns for settling, 5 ns for the system run and 10 ns for the mode change. The step still shrinks at every edge under truncation-error control.

Transient runs slowed by KLU
----------------------------

The whole-circuit transient benches first ran with ``option klu``, and a corner took over an hour when runs shared the machine, so they were moved out of the sign-off. KLU takes about 26 Newton iterations a time point on this circuit against about 4 with the default sparse solver. Without KLU the system bench at tt took 9 min 39 s of CPU for both modes (``signoff sim``, sharing the machine with two linearity runs), and the settling and mode-change benches about 14 and 15 minutes a corner. A copy of the same system deck with ``option klu`` had not finished its 10-bit half after 107 minutes and was stopped, so its outputs could not be compared with the sparse run. All three transient benches now run without KLU, in the sign-off, at every corner.

The outputs of the two solvers were then compared once on the settling deck at tt (schematic, before the matrix was drawn). The sparse run is the whole 10-bit half of ``signoff sim ... settling --corner tt`` (run folder build/sim_settle), and the KLU run is a copy of the same deck with ``option klu`` that stops at 600 ns (33 s of analysis, 336 time points against 1112). After the first clock edge the settled outp of the two runs agrees within 0.001 LSB at the end of every period (0.7 mV a LSB into the termination). outn differs by 0.15 LSB at 195 ns, falling to 0.03 LSB at 595 ns. The difference comes from the first period, before any clock edge. The reset pin is held high, so the register starts in whatever state each solver's operating point leaves, and the KLU run started at a code of about 416 while the sparse run started at 0. The deck's first period is not judged, and the settling figures come from later periods, so the change of solver does not move them.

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

At ff_1v90_70C in 8-bit mode at full scale, outn carried 118.6 nA (fullscale bench, outn8_na), against 1.3 nA at tt and 0.3 nA at ss_1v70_0C. The 48 extension cells are held toward outn with their cascode gates at vdd, and the low-threshold cascodes leak at the hot, fast corner, about 0.47 LSB on outn. Steering those cells toward neither output would have put about 36 nA on outp instead, so the leakage needed a path of its own.

Each extension cell now has a clamp (ragscale_clamp, one NMOS of W 0.42 um and L 1 um) from its cascode drain to vss, driven by a new output of the extension gate that is high in 8-bit mode. The cascode drain then sits near vss, and the cascode's leakage goes to vss. The own row zero_code_outn holds outn at full-scale code in each mode at 70 C to at most 0.1 LSB. The zerocode bench (schematic, tt, ss_1v70_0C and ff_1v90_70C at 70 C, run folder build/sim_zerocode) reads 0.13 nA at ff_1v90_70C in 8-bit mode, 0.0005 LSB. In 10-bit mode the off clamps take nothing that the fullscale bench can see (the same 253.48, 255.86 and 258.13 uA as before, build/sim_fs).

The clamps have a cost that the zerocode bench does not see. In the CI run of commit 55630b5 the system bench at ff_1v90_70C read outn 0.84 LSB low in 8-bit mode at code 0, where outn carries the whole 8-bit full scale. The drivers still turn each powered-down cell's switch toward outn, and with the cell's cascode drain clamped at vss, that low-threshold switch conducts backwards from outn (about 0.16 V) to vss below threshold, about 4 nA a cell at 70 C. The fix, a driver enable that turns both switches of a powered-down cell off, is described under "Both switches off in a powered-down cell".

On switch in triode at the top of the output range
--------------------------------------------------

The headroom bench at ss_1v70_0C put the on switch at -177 mV of Vsd - Vdsat with outp at 0.8 V. Its source sits at 0.885 V and its threshold with body effect is 0.62 V. The plan took the threshold to be 0.8 to 0.9 V there. With its gate at vss, a PMOS saturates only while its drain is below about its threshold, so no size of the switch can meet the row.

Attempt 1, pfet_01v8_lvt of W 1.4 um and L 0.35 um, gate at vss: -177 mV at ss_1v70_0C. The cascode keeps 286 mV of margin in the same run, and output_compliance reads 0.054 LSB, so the cell's output resistance is not at risk. The planned fix is a driver whose on level sits about 0.3 V above vss, from a replica of the switch's threshold, which puts the switch source near 1.0 V in saturation and stays under the 1.2 V that the cascode allows. The row stays open.

Attempt 2 pulled every on gate to a shared rail, on_level, held about 175 mV below vbc_core by a new cell (an lvt follower and a 178 kOhm res_high_po make the reference, an lvt pair drives an NMOS sink against a 2 uA pull-up, and 20 pF of MIM holds the rail). The cascode and the switch are both lvt and vbc_core comes from an lvt diode, so one threshold shift moves both limits together. The headroom bench met the row at every corner (106.0, 76.1 and 88.9 mV at tt, ss_1v70_0C and ff_1v90_70C, schematic), settling at tt read 19.9 ns and output_compliance stayed under 0.07 LSB. The rail's high-gain loop, though, made the DC sweep of the linearity bench fail its Newton continuation at every point, so each point fell back to gmin stepping. Two mismatch samples at tt took 14 min of CPU against 1 min 17 s without the rail (run folders build/sim_lin3 and build/sim_lin2). A copy of the deck with on_level held by a source converged from point to point again, and a larger itl2, a larger gmin and the sparse solver did not help. At 48 linearity runs this would put CI far over its time, so the rail was taken out and the row stays open. A next attempt needs a rail whose loop the DC sweep can follow, for example with a lower loop gain at DC.

Attempt 3 made the rail with no loop at all. One open chain fed from vbp (32 array units, 8 uA) lifted vbc_core by the Vsg of an lvt follower, dropped about 160 mV across 41 kOhm of res_high_po_0p35, and came back down through an lvt diode at the same current. A 1:16 NMOS mirror sank the foot, 20 pF of MIM held it, and the NOR pull-downs and delay inverters of every driver had their sources on it. The headroom row was met at every corner (90.1, 83.1 and 97.8 mV at tt, ss_1v70_0C and ff_1v90_70C, schematic), and the linearity sweep kept its continuation at about 1.5 times the CPU of a rail at vss.

The whole-circuit system bench then showed what the block benches had not. The rail has about 80 kOhm behind it, and every cell that changes side lets one gate fall into it. At tt, with the extracted matrix and the vbp shield, each rising code step lifted on_level by 10 to 13 mV and the rail fell back with a time constant of about 1.7 us. The rail climbed from 513 mV to 574 mV over the eight codes of the 10-bit sequence (a copy of the deck of build/sim_sys_x3, rerun in 10-bit mode with on_level, vbp, the cascode drains and a slot tail saved). The cascode drains rode up by 50 mV with it, the slot tails by 3 mV through the cascodes' finite gain, and vbp by up to 0.17 mV through its coupling to both. The settled outputs then fell short in proportion to the code, and function_typical read 0.87 LSB at tt (build/sim_sys_x3), against 0.5. The rail's level depends on the code history, and at full switching activity its mean current of about 1.5 uA would lift it by some 100 mV, past the cascode's margin. The rail was taken out again. A rail for the switch gates must sink the falling gates' charge through a few kOhm at most and recover within a fraction of the 200 ns clock period, which an open chain of a few uA cannot do. The row stays open after three attempts.

Extension gate settling against a high source impedance
-------------------------------------------------------

The gate cell's own testbench holds vbc_ext through 100 kOhm and loads vbc_gate with 3.1 pF. The time constant is then at least 310 ns, and vbc_gate needs about 1.5 us to come within 10 mV, against a target of 1 us. From a stiff source the cell settles in 50 to 82 ns. The bias drives vbc_ext from a diode at 4 uA, about 50 kOhm. The case stays in the testbench as a listed miss, and the whole-circuit recovery is held by the mode-change row.

Reference mirror gain under mismatch
------------------------------------

The first two mismatch samples of the linearity bench at tt gave a fitted LSB of 241.0 and 241.8 nA, and the full-scale bench with two mismatch samples at tt gave 246.5 and 247.4 uA, against 255.97 uA at nominal and a window that starts at 248.32 uA. The sixteen samples of the sign-off's linearity run at tt then spread from 240.1 to 263.9 nA, a mean of 248.1 nA and a sigma of 6.4 nA (2.5 %), so the shift is random, and the first two samples only happened to fall low. A probe deck of the 1:64 NMOS mirror alone gave output-to-input ratios of 0.971, 0.967, 0.978 and 0.995 for seeds 1 to 4, while 64 PMOS units alone varied by only 0.3 %. The mirror's single input device (W 2 um, L 7 um at 250 nA, in weak inversion) sets every current, so its threshold mismatch moves the gain by a few percent. This is a gain error and does not enter INL or DNL, and the full-scale rows are held at nominal, so no row fails. The plan's 0.3 % gain budget is not met, though, and an untrimmed part will miss the 3 % window in about one case in four. The fix is a larger, more strongly inverted input device, or several input devices averaged, and it is left for the bias's next revision. That revision came with the cascoded sinks below. With the 1:128 sinks of this release, the 16 samples at tt spread by 0.27 % (10-bit) and 0.30 % (8-bit) sigma, and every sample lies inside the 3 % window at every corner (full-scale mismatch rows of the CI run of commit ed6b699, extracted matrix), so the one case in four no longer applies.

Matrix layout
-------------

The current-source matrix is drawn by ``layout/ragscale_matrix.tcl``, a Magic script that reads the slot map and the binary slot's unit table. You build it with ``make layout``, which ``make cells`` runs, and Magic writes ``build/layout/ragscale_matrix.gds`` and its ``.mag`` files. Nothing of the layout is committed but the script. ``signoff/ragscale_matrix.toml`` holds it to DRC, LVS against ``build/lvs/ragscale_matrix.spice`` (the matrix cell file with the unit added) and a capacitance-only extraction, and ``doc/plots/matrix_layout.png`` is drawn from the built GDS by ``make layout-plot``.

Every unit is one cell placed by translation only, so the gate runs along x and the source lies below the drain everywhere. Each slot holds two rows of eight units with a band above them, which contains up to four lvt cascode sites and an n-well tap strip. A unary slot uses site 0, and the binary slot uses all four (weights 8, 4, 2 and 1). The ring of dummy units (66 along the top and the bottom, 16 down each side) has every terminal on vdd.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - unit pitch
     - 2.45 um along x, 8.1 um along y
   * - slot pitch
     - 19.6 um along x, 19.1 um along y
   * - matrix, ring and spines
     - 170.4 um by 174.0 um (29,650 um2)
   * - met1
     - source rails, unit gate and drain straps, tap strips
   * - met2
     - vbp, vdd and tail lines in each unit row, vbc_core and vbc_gate in each band
   * - met3
     - tail straps to the cascodes, output bars, bias and supply spines
   * - met4
     - output tracks

Every output takes one met3 bar across the width of its slot and one met4 track over the full height of the array, so every cell loads its switch alike. The tracks end at the bottom edge, where the ports cell_0 to cell_62 and bin_1 to bin_8 are labelled. vbp, vbc_core, vbc_gate and vdd are labelled on the spines at the left, at their lower ends. The vdd and vbp spines are repeated on the right.

``tools/layout_map.py`` extracts the GDS with the KLayout module, groups the units by the output that their cascode drives, and checks that each cell's units sit at its slot in the slot map and that both modes' centroid and second moments equal the map's within 1e-6 pitch squared. ``tests/test_layout.py`` runs it, and the planted fault ``binary_slot_off_centre`` moves the binary slot to row 3, column 3, which LVS cannot see because both slots sit on vbc_core.

The matrix bench (``benches/matrix.sp``) biases the extracted array from the schematic bias cell with the reference through 100 GOhm, holds every output at 1.0 V and compares each cell and binary weight with its share of the mean unary cell. The sign-off run of ``signoff/ragscale_matrix.toml`` at commit 1db263f (``build/signoff/ragscale_matrix``, extracted layout) gave these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v70_0C
     - ff_1v90_70C
   * - unit current, nA
     - 250.23
     - 247.91
     - 252.44
   * - worst weight error, LSB
     - 0.0098
     - 0.0112
     - 0.0084
   * - worst weight error over 16 mismatch samples, LSB
     - 0.235
     -
     -

DRC finds nothing in Magic's full rules or the kit's KLayout deck, and LVS matches 1255 devices and 71 ports. The array does not yet replace the schematic matrix in ``signoff/ragscale.toml``, so the whole-circuit benches still run the schematic with its estimated wire loads.

Binary cascodes at low current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The four binary cascodes are W 4 um, L 1.2 um like a unary slot's, although they carry 2 to 0.25 uA. The matrix bench on the extracted array at tt (``build/sim_matrix``) put the binary unit drains 57, 102, 140 and 174 mV below a unary slot's for weights 8, 4, 2 and 1, and the weights 0.12, 0.19, 0.23 and 0.26 % above their shares, about 0.025 LSB together at code 15. The comment beside the cascodes had claimed the same drain bias for every weight, and now states these figures. The error is 20 times inside the 0.5 LSB row, so the cascodes were not resized.

Via sizes in Magic
~~~~~~~~~~~~~~~~~~

The first drawing had 4,752 DRC errors, all "Metal1 overlap of Via1 < 0.03um in one direction". Magic's via types are drawn as the cut together with its least enclosure (via1 0.26 um, via2 0.28 um, via3 0.32 um square), and the metal must still reach 0.03 um further on one pair of sides. Each unit's drain strap ended flush with its via. The straps now run 0.07 um past it.

No devices in the extracted top cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

KLayout's netlist extraction from the GDS first returned no devices in ragscale_matrix, because it extracts hierarchically and the transistors belong to the unit and cascode cells. The layout reader flattens the netlist before it reads the devices.

A loop variable inside an echo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The matrix bench first printed its tail voltages from a loop with ``echo "tail$w_drop_mv = ..."``, and ngspice read ``$w_drop_mv`` as one variable and voided the run. The four weights are now written out one by one.

Bias generator with cascoded sinks
----------------------------------

The bias now takes iref into a stack of four nfet_01v8 of W 2 um and L 20 um under a cascode of W 8 um and L 1.5 um. Every sink is a copy of that cell (64 for vbp, 16 each for vbc_core and vbc_ext), and the copies of one sink share their inner nodes. The cascode gates sit on vcas, the Vgs of a replica stack that carries 7/4 of iref through a PMOS mirror (4 and 7 unit PMOS) from a further copy of the reference stack. The block is fed by iref alone, so it has no zero-current state and needs no start-up circuit.

The stack has a Vov near 0.3 V and a gm/Id of 6.5 /V at tt (5.9 to 6.9 over the corners). The kit's threshold mismatch of 3.356 mV um over the square root of the area, with its narrow-width factor, gives 0.57 mV for one device and about 0.29 mV for the stack, so the 1:64 ratio has a sigma of 0.19 %. A deck of the reference and the vbp sink alone gave 0.18 % over 16 seeds at tt. With the 64-unit PMOS diode (about 0.2 %), the full scale is expected to spread by about 0.28 %. These are the figures of the first cascoded bias. Its vbp sink later went to 128 copies at 32 uA with the 128-unit diode (1:128), and the CI run of commit ed6b699 measured a full-scale sigma of 0.27 % at tt over the 16 samples.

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

iref now carries about 73 pF of stack gates, against 6.9 pF before, and the input's gm is 1.6 uS (620 kOhm at tt), so the reference pole sits at 3.1 kHz (an AC run of the bias alone). That estimate counts the stack gates alone. An AC run of the core at 10-bit full scale with the extracted matrix (``make bias-poles`` on commit 4deef09, build/sim_bias_poles_tt, tt) reads 620 kOhm on iref and its first pole at 1.87 kHz, a time constant of 85 us and an effective 137 pF, which is the 85 to 90 us tail of the power-up bench. The cascodes keep the steps of vbp and vbc_ext at a mode change away from these gates. At power-up the pin must charge first. A transient of the bias alone, with vdd ramped from 0 in 10 us and 60 pF on vbp, brought iref within 77 uV of its operating point (0.05 % of the current) after 564, 543 and 601 us at tt, ss_1v70_0C and ff_1v90_70C, and vbp within 0.2 mV after 501, 483 and 532 us.

The first of those runs fed iref from a fixed 250 nA while vdd started at 0. The operating point at time 0 then put iref at 1.3 kV, since nothing could sink the current, and the run never reached the bias point at tt and ss. The source in that run now rises with vdd, as a real reference does.

Extracted array against the schematic bias
------------------------------------------

With the drawn matrix in every bench of the whole circuit, the 10-bit full scale at tt read 255.90 uA (fullscale bench, build/sim_f, extracted matrix) against 255.74 uA with the schematic matrix (build/sim_fs_sch). That 0.06 % is 0.6 LSB at full scale, past the 0.5 LSB of function_typical, which the system bench judges against code x 250 nA x the termination.

The cause is the source and drain resistance of the unit. The kit's pfet_01v8 has a diffusion sheet resistance of about 1.8 kOhm a square at W 1.2 um, and takes 0.14 / W squares (209 Ohm) when a device gives no nrd or nrs. The extracted units give none, while the schematic unit gave the symbol's 0.29 / W squares (433 Ohm). The 64 copies of the unit in the bias's vbp diode are schematic devices, so they set vbp with more degeneration than the drawn units that mirror it. Giving the schematic unit nrd and nrs of 0 swung the error the other way (255.60 uA extracted, build/sim_fs2), and in a bench of the matrix alone at the same vbp each extracted slot carried 3.997 uA against 3.999 uA on the schematic (build/sim_mx_x and build/sim_mx_s). Single devices at the same bias confirmed it: with no nrd and nrs a unit carries 249.85 nA, with nrd and nrs of 0 it carries 249.99 nA.

The schematic unit now takes the model's own 0.14 / W squares, exactly what the extracted units get, so the bias's copies and the drawn units are the same device. Schematic and extracted arrays then agree: 255.74 uA at tt in both (build/sim_mis_sch and build/sim_mis), and 249.96 nA for the mean cell of the matrix bench in both. The matrix's layout key is in the whole-circuit configuration, so every bench of the whole circuit simulates the extracted array, and its estimated wire loads now cover only the routes outside the drawn matrix. Drawing the bias's 64 diode units inside the dummy ring would put them under the same extraction and the same gradients as well, and is left for the full layout.

Output tracks coupling into vbp
-------------------------------

The first system run on the extracted array (build/sim_sys_x, tt) read function_typical 1.62 LSB, against 0.10 on the schematic. After every rising code step outp crept upward for longer than the 200 ns code period, and at code 1023 it ended 1.1 mV short. The extraction gave each output track about 2 fF to vbp, 138 fF in all, mostly where the met4 tracks run over the units' poly. The on switch is in triode at the top of the range, so its cascode drain follows the output it steers to, and a code step swings the drains of the switching cells by up to 0.6 V. That charge lifts vbp by about 0.1 mV, which is some 0.1 % of every unit's current, and the 64-unit diode of the bias takes about 200 ns to restore it. A copy of the deck with the 67 track-to-vbp capacitors removed ended at 715.98 mV at code 1023, against 716.0 mV ideal and 714.90 mV with them (10-bit mode only).

The matrix now has a met3 plane on vdd over the units of every slot row, tied to the inner vdd spines, broken around the tail straps and kept clear of the output bars of the band below. It brings the tracks' coupling to vbp down to 34 fF (``signoff extract``, build/extracted/ragscale_matrix.spice). The first plane started 1.6 um above the slot row and failed the wide-metal spacing rule (met3.3d, 0.4 um for metal over 3 um) against the binary slot's highest output bar, so it starts at 1.8 um.

The shield did not bring the whole-circuit error down. With it and the driver enable, the system bench at tt read function_typical 2.36 LSB (build/sim_sys_x4). A copy of its deck rerun in 10-bit mode with the bias nodes saved showed vbp 0.33 mV low after the first code step and 0.42 mV high after the last, recovering over some hundreds of ns, while vbc_core, vbc_gate and vbc_ext moved by 1 to 5 mV. A second copy with 5 pF added from vbc_core and vbc_gate to vdd held those two within 1 mV but left vbp and the outputs as they were, so the cascode gates are not the path. The tracks' remaining 34 fF and the slot tails' 0.74 pF to vbp, with the tails moving by a few mV through the cascodes' finite gain, account for only some 0.1 mV by hand, so the path that moves vbp by 0.4 mV is not found yet. The settling bench at tt refused the extracted circuit's major-carry steps (outp stepped +0.375 LSB at 511 to 512, build/sim_set_x4), and function_typical, function, settling and cascode_excursion are listed as open. A saturated switch on a stiff on level would keep the cascode drains still and remove the swing that starts all of this.

The mode-change bench at tt read a vbc_core kick of 48.6 mV on the extracted array against 4.4 mV on the schematic (build/sim_mc_x4), against 10 mV. The drawn vbc_core and vbc_gate lines run side by side, 0.14 um apart, across every cascode band, 175 fF in all, and vbc_gate swings by about 1.1 V at a mode change. Recovery stayed within its row (2.92 us). Moving the two gate lines apart, with a vdd line between them, is the layout fix, and the row is listed as open until then.

This section is wrong in three points, which the review of the drawn matrix found. The plane was cut at every tail strap, and 59 of its 75 pieces had no via to vdd, so they floated and passed the tracks' swing on to vbp (about 204 fF in series, against the 34 fF of direct coupling read above). Each cascode drain moves by about 0.15 V over the output range, not 0.6 V, and 0.4 mV on vbp is about 0.35 % of a unit's current at its gm/Id of 8.7 /V, not 0.1 %. The repair is described under "Tied vdd plane, separated bias lines and a supply from both ends".

Crossings of the ranges
-----------------------

``make crossings`` runs fullscale, compliance, zerocode and headroom, the linearity bench with two mismatch samples, and the matrix bench with its 16 samples at three crossings outside the sign-off: ff_1v70_70C (fast and hot at the low supply, low R and C), ss_1v70_0C_low_rc (slow and cold with low passives) and ff_1v90_70C_high_rc (fast and hot with high passives). Slow and cold at 1.7 V with high passives is the sign-off corner ss_1v70_0C. The run on the circuit with the tied vdd plane and the 128-unit vbp diode (commit 1cce442, run folders build/crossings/ragscale, build/crossings/linearity and build/crossings/matrix, extracted matrix in every bench, the other blocks on their schematics, 40 CPU-minutes at two runs at once) gave these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_1v70_70C
     - ss_1v70_0C_low_rc
     - ff_1v90_70C_high_rc
   * - 10-bit full scale (uA)
     - 255.74
     - 255.70
     - 255.76
   * - 8-bit full scale (uA)
     - 63.755
     - 63.745
     - 63.761
   * - output_compliance (LSB)
     - 0.100
     - 0.053
     - 0.070
   * - zero_code at 70 C (LSB)
     - 0.00046
     - 0.00046
     - 0.00052
   * - zero_code_outn at 70 C (LSB)
     - 0.00046
     - 0.00046
     - 0.00052
   * - headroom (mV)
     - -477
     - -177
     - -456
   * - 10-bit INL, worst of 2 samples (LSB)
     - 0.771
     - 0.834
     - 0.784
   * - 8-bit DNL, worst of 2 samples (LSB)
     - 0.198
     - 0.215
     - 0.198
   * - 10-bit full scale, 2 samples (uA)
     - 256.11 to 256.60
     - 256.13 to 256.68
     - 256.13 to 256.61
   * - matrix_weights (LSB)
     - 0.0089
     - 0.0112
     - 0.0084
   * - matrix_weights, worst of 16 samples (LSB)
     - 0.203
     - 0.227
     - 0.203

Every row held but headroom, which misses at every crossing as it does at the sign-off corners, worst at ff_1v70_70C.

The system bench was run once at ff_1v70_70C (build/crossings/system) and once at the sign-off corner ss_1v70_0C (build/sim_sys_ss), outside the sign-off, on commit 80c8a7a with the extracted matrix. Both modes did their job at both corners. At ss_1v70_0C the worst error is mostly the corner's static gain error, which outn shows at code 0 as well.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_1v70_70C
     - ss_1v70_0C
   * - worst code error, both modes (LSB)
     - 0.037 (outn at 298, 10-bit)
     - 0.265 (outp at 1023, 10-bit)
   * - largest vbp drift at the end of a code (uV)
     - 11.0
     - 9.2
   * - 10-bit and 8-bit power (mW)
     - 0.523, 0.195
     - 0.516, 0.188
   * - CPU time (min)
     - 7.1
     - 5.9

The settling and mode-change benches were not run at the crossings.

While the crossings were first run, the matrix bench stopped with "unknown subckt ragscale_unit", because the unit had moved to a cell file of its own and the bench read the bias's file alone. The bench now reads both, and the matrix's own configuration reads a matrix netlist with the unit in it (build/lvs/ragscale_matrix.spice).

Both switches off in a powered-down cell
----------------------------------------

In 8-bit mode the extension cells' drivers now turn both switches off. Each driver has an input, enable, and while it is low both gates sit at vdd. The pull-downs of each NOR have their own foot (M9A and M9B, W 4 um) between their sources and vss, and two PMOS of W 1 um (M10P and M11P) pull the gates up. While enable is high the cell behaves as before and has the same single DC state. The 15 core cells and the four binary weights tie enable to vdd. The 48 extension drivers take switch_enable, a new output of ragscale_gate, which carries 1200 um of estimated wire.

Note that the feet sit between the pull-down sources and vss. A rail that sets the on level of the switch gates must therefore feed the sources of M9A and M9B, and the four pull-down sources stay on the feet.

switch_enable falls with ext_on and rises only after the clamps have let go. A NAND of ext_on and a delayed copy of the clamps' release drives an output inverter whose NMOS (W 15.6 um) matches a kit inv_24. The release is sensed by an inverter on clamp_on with a long, weak PMOS, so its threshold sits near 0.5 V, and two long-channel inverters follow it. On the way into 8-bit mode the switches are therefore off before the clamps conduct. On the way back no switch turns on while a clamp still holds its node. When the enable rises, both gates of a cell fall for about 0.5 ns, until the delayed copy of the gate that must stay off catches up, so the cell feeds both outputs for that time. This happens after the clamp has let go, and in the mode-change bench outp moves by at most 1.4 mV (2 LSB) at that moment.

The block testbenches (schematic) give these figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v70_0C
     - ff_1v90_70C
   * - d edge to the falling gate at 0.15 V, without and with the feet (ps)
     - 264, 287
     - 319, 344
     - 227, 249
   * - driver delay, without and with the feet (ns)
     - 1.61, 1.65
     - 2.12, 2.17
     - 1.30, 1.33
   * - gap between the gates at 0.15 V, without and with the feet (ps)
     - 481, 478
     - 670, 670
     - 363, 358
   * - highest cascode node at 16 uA, without and with the feet (V)
     - 0.982, 0.982
     - 1.029, 1.030
     - 0.956, 0.956
   * - lowest gate with enable low and d switching, below vdd (mV)
     - 12.6
     - 11.5
     - 13.6
   * - backward leak from 0.18 V into a node at vss, enable high (pA)
     - 55
     - 3.6
     - 9144
   * - the same with enable low (pA)
     - 3.6
     - 3.4
     - 3.8
   * - enable charge of one driver, as a capacitance (fF)
     - 13.7
     - 13.1
     - 14.4
   * - switch_enable at 0.2 V after clamp_on falls through 0.2 V (ps)
     - 1247
     - 2080
     - 727
   * - clamp_on at 0.2 V after the on gate rises through vdd/2 (ps)
     - 101
     - 206
     - 50

The last two rows come from the gate's testbench, which loads switch_enable with one driver, its switch and clamp, and 0.8 pF for the other 47 enables and the wire. The extension gate's own break-before-make figures are unchanged (570, 780 and 440 ps on, 480, 674 and 362 ps off). The figures without the feet come from the driver testbench at commit 98044f3.

The whole-circuit benches (schematic) were run on three versions of the change. The first (commit 70a157d) had one foot shared by both NORs and an enable buffer with an output NMOS of W 10.4 um and a NAND PMOS of W 2 um. The second (commit 4c399ad) had the shared foot and the final buffer, and the third (commit 705fe1b) is the circuit as it stands. The runs gave these figures:

.. list-table::
   :header-rows: 1

   * - Bench, corner, version
     - Figures
     - Run folder
   * - system, ff_1v90_70C, 70a157d
     - error_lsb 0.1091 (outn in 10-bit mode at code 149), outn in 8-bit mode at code 0 0.046 LSB (0.84 LSB before), power 0.562 and 0.193 mW
     - build/sim_system_ff
   * - zerocode at 70 C, tt, ss_1v70_0C and ff_1v90_70C, 4c399ad
     - zero_code and zero_code_outn 0.00049, 0.00046 and 0.00052 LSB
     - build/sim_zerocode
   * - modechange, tt, 4c399ad
     - recovery 2.64 us up and 2.46 us back, vbc_core step 4.39 and 4.34 mV (2.64, 2.46, 4.48 and 4.34 before)
     - build/sim_modechange
   * - modechange, tt, 705fe1b
     - recovery 2.64 us up and 2.46 us back, vbc_core step 4.39 and 4.32 mV
     - build/sim_modechange2
   * - linearity, tt, 2 samples, 4c399ad
     - INL 0.541 LSB, 8-bit DNL 0.186 LSB, 25 of 176 sweep points fell back to gmin stepping, 1 min 18 s and 1 min 32 s of wall time a sample on the shared machine
     - build/sim_lin
   * - linearity, tt, 2 samples, 705fe1b
     - INL 0.540 LSB, 8-bit DNL 0.186 LSB, 23 of 176 sweep points fell back to gmin stepping, 1 min 22 s and 1 min 25 s of wall time a sample
     - build/sim_lin2
   * - settling, tt, 4c399ad
     - settle_ns 25.6, cascode_excursion 4.00 mV (0.15 mV in the project's results table)
     - build/sim_settling
   * - settling, tt, 705fe1b
     - settle_ns 25.5, cascode_excursion 0.32 mV, worst at the 8-bit step from 127 to 128 (0.09 mV at most in 10-bit mode)
     - build/sim_settling2

The system bench starts each mode from its own operating point, so the buffer's sizes and the feet do not enter its figures. The same linearity bench on the circuit without the enable (commit 98044f3, run folder build/sim_lin_base of an export of that commit) fell back to gmin stepping at 20 of 176 points and took 1 min 19 s and 1 min 1 s a sample, so the sweep still runs from point to point. Its INL of 0.780 LSB and 8-bit DNL of 0.205 LSB are not comparable with the figures above, because the added devices move the fixed seeds' draws onto other devices.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

The first foot sat between each gate and its pull-downs. It delayed the falling gate by 56 ps at tt with W 2 um and gained nothing at W 4 um, because the node under it rests near vdd less a threshold and has to be discharged with the gate. Under the pull-downs, where the foot's node rests at vss, W 4 um costs 23 ps.

In a copy of the gate's testbench, a shared foot of W 8 um, pull-ups of W 0.84 um, an output NMOS of W 5.2 um (a kit inv_8) and a NAND PMOS of W 1 um took the on gate past vdd/2 about 290 ps after clamp_on reached 0.2 V at every corner. The foot went to W 4 um, the pull-ups to W 1 um, the output NMOS to W 15.6 um and the NAND's ext_on PMOS to W 4 um.

With one foot shared by both NORs, the settling bench at tt read a cascode_excursion of 4.00 mV, worst at the 8-bit step from 127 to 128, against 0.15 mV in the project's results table (build/sim_settling). While one gate falls, its current lifts the shared foot, and the gate that is held low rises with it through its own pull-down, so the switch that should stay on conducts less during the crossing. The driver testbench showed the same as a cascode node 26 mV higher at tt. Each NOR now has its own foot, the driver testbench's cascode node is back to its former height at every corner, and the settling bench reads 0.32 mV (build/sim_settling2). The same bench on the circuit without the enable (commit 98044f3, build/sim_settling_base of an export of that commit) reads 0.146 mV, 0.15 mV at the 8-bit step from 127 to 128 against 0.32 mV now, and 0.07 mV at most in 10-bit mode against 0.09 mV. The cause of the remaining rise in 8-bit mode was not found. It stays far inside the own row's 50 mV, and settle_ns is unchanged (25.59 ns without the enable, 25.52 ns with it).

Tied vdd plane, separated bias lines and a supply from both ends
----------------------------------------------------------------

The met3 shield over the units was cut at every tail strap, and only the end pieces of each row touched a vdd spine. The capacitance-only extraction of commit 3d94c29 (``signoff extract signoff/ragscale_matrix.toml``, build/extracted/ragscale_matrix.spice) named 59 of its 75 pieces with an Rfloat line. Each floating piece passed the output tracks' swing on to vbp, so the tracks' 34 fF of direct coupling into vbp grew to about 204 fF when the floating pieces are taken in series. In the same netlist the vbc_core and vbc_gate met2 lines, 0.14 um apart across every cascode band, and their spines, 0.4 um apart, gave 175 fF between the two bias nets. vbc_gate swings by about 1.1 V at a mode change. The floating pieces are the path to vbp that was not found under "Output tracks coupling into vbp". With every piece tied, function_typical at tt fell from 2.36 to 0.214 LSB (see the whole-circuit runs below).

The matrix now has one met3 vdd plane over each slot row. It reaches from the output bars of the band below, at the wide-metal spacing of 0.4 um, up over the vbc_core and vdd lines of its own band, and it is joined above and below every tail strap, so each strap sits in a hole instead of cutting the plane. In the row above the binary slot, over that slot's column, the plane starts 1.8 um above the row, clear of the slot's higher bars. The row planes merge with a strip down each side of the array (4.1 um on the left, 4.6 um on the right) and a plate over each dummy row, so all of the met3 on vdd is one piece. Between every pair of units the plane has a via2 to the row's vdd line and a via1 and via2 stack to its source rail.

In every cascode band a vdd line of 0.14 um now runs between vbc_core and vbc_gate, each 0.26 um wide, at the minimum met2 spacing. The three lines only fit between the tail patch and the drain jog after both were trimmed to their vias (0.015 um off each). Beyond the left edge of the array the lines fan out to 0.3 um at 0.3 um spacing, so that each spine via has its full enclosure. A vdd spine now runs between every two bias spines at the left edge (vbp, vbc_core and vbc_gate). The bias spines carry no current, so the inner spines are 0.34 um wide, just enough for a via2, and the vdd spine beside the dummy ring lies inside the plane's side strip. The five spines fit where four were, and the outline, the ports, the slot map and every pitch are unchanged (29,650 um2).

.. list-table::
   :header-rows: 1

   * - Extracted figure (build/extracted/ragscale_matrix.spice)
     - commit 3d94c29
     - commit aa03765
   * - floating nets (Rfloat, the substrate aside)
     - 59
     - 0
   * - output tracks to vbp, direct (fF)
     - 34.0
     - 9.95
   * - output tracks to vbp, with the floating pieces in series (fF)
     - 204
     - 9.95
   * - vbc_core to vbc_gate (fF)
     - 175.1
     - 7.72
   * - vbp to vbc_core (fF)
     - 29.9
     - 13.9
   * - output tracks to vbc_core (fF)
     - 22.6
     - 7.0
   * - output tracks to vdd (fF)
     - 220
     - 1,204
   * - vbp to every other net (fF)
     - 3,334
     - 3,377

The remaining 9.95 fF is spread over the tracks. Most of them couple about 0.13 fF each, and the leftmost track of each column, which passes nearest the strap holes, about 0.29 fF. The tracks of the binary slot's column couple up to 0.79 fF (bin_1), because they pass over the holes of that slot's sites 1 to 3 and over the part of the row above that the plane leaves open. Where the 0.13 fF of the other tracks enters was not found. The tracks' capacitance to all other nets rose from 1,057 to 1,350 fF, about 4 fF a track, because the plane now lies under their whole length.

DRC finds nothing in Magic's full rules or the kit's KLayout deck, and LVS matches 1255 devices and 71 ports (``signoff run --only drc,lvs``, build/signoff_drc4, commit aa03765). The matrix bench on the extracted array at tt (``signoff sim signoff/ragscale_matrix.toml matrix --corner tt``, build/sim_matrix2, commit aa03765) gave a mean cell of 249.96 nA and a worst weight error of 0.0098 LSB, and 0.229 LSB over its 16 mismatch samples. Both rows of the matrix are met. The bench is DC, and capacitance does not enter it.

Supply drop
~~~~~~~~~~~

vdd is now labelled at both ends of the left and the right vdd spine, four labels of one port, so the level above feeds the plane from all four corners. The drop was estimated from a resistor network of the vdd wiring: every source rail, vdd line, spine or side strip, plane row with its holes, and via, with the sheet resistances of Magic's tech file (0.125 Ohm a square for met1 and met2, 0.047 for met3) and 4.5 and 3.41 Ohm for one via1 and one via2. Every unit draws 250 nA (10-bit mode), and the pins are held at vdd. The effect on the currents takes the unit's gm/Id of 8.7 /V, and the INL combines the slot currents in the slot map's order. The network was built and solved once for this estimate and is not kept in the project.

.. list-table::
   :header-rows: 1

   * - Figure
     - commit 3d94c29, one pin
     - commit aa03765, four pins
   * - unit source below the pin (mV)
     - 0.32 to 0.86
     - 0.008 to 0.033
   * - mean drop (mV)
     - 0.68
     - 0.024
   * - 10-bit full scale
     - -0.59 % (-6.1 LSB)
     - -0.021 % (-0.21 LSB)
   * - 10-bit INL from the drop alone (LSB)
     - 0.034
     - 0.003

Before, the upper rows were fed along the 0.31 um met1 rails from the ends of one spine, and the spine itself carried the whole current up from its lower end. Now most of the drop is in the two side strips, and each unit's source is one via stack from the plane. The drop is a gain error that the full-scale rows hold, and the INL that it adds is small because the common-centroid map cancels its mostly quadratic shape.

Whole-circuit runs
~~~~~~~~~~~~~~~~~~

The system and mode-change benches ran once each at tt with the extracted array of commit 6d1deeb, which has the tied plane and the vdd line between the band's bias lines but not yet the reordered spines (7.76 fF between vbc_core and vbc_gate). The settling bench ran at tt with the array of commit aa03765. The other blocks are schematics. Each run took one thread, about 29 min for the system bench, 16 min for the mode change and 13 min for settling on the shared machine. The figures before come from the runs recorded under "Output tracks coupling into vbp" (commit 3fb0378).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - before
     - after
   * - function_typical, worst settled error (LSB)
     - 2.36 (outp at code 1023, build/sim_sys_x4)
     - 0.214 (outp in 10-bit mode, build/sim_sys_plane)
   * - settled error of outn in 10-bit mode, and of outp and outn in 8-bit mode (LSB)
     -
     - 0.101, 0.018 and 0.019
   * - power in 10-bit and 8-bit mode (mW)
     - 0.520 and 0.173
     - 0.519 and 0.173
   * - modechange_vbc_core, 8-bit to 10-bit and back (mV)
     - 48.6 (build/sim_mc_x4)
     - 1.69 and 3.38 (build/sim_mc_plane)
   * - modechange_recovery, 8-bit to 10-bit and back (us)
     - 2.92
     - 2.91 and 2.61
   * - settling (ns)
     - refused, outp stepped +0.375 LSB at 511 to 512 (build/sim_set_x4)
     - 37.5 (build/sim_set_plane)
   * - cascode_excursion (mV)
     - not measured
     - 0.343

function_typical, function, modechange_vbc_core, settling and cascode_excursion are met at tt. Settling takes 37.5 ns against 25.6 ns on the schematic. None of these benches was run at ss_1v70_0C or ff_1v90_70C, and the headroom row still misses, so each cascode drain still follows its output.

Layout test
~~~~~~~~~~~

``tools/extraction_check.py`` reads the extracted matrix and fails on any net that Magic marks with an Rfloat line and that no resistor ties to a device, a port or ground, on any net that reaches neither a device nor a port, and on 30 fF or more between vbc_core and vbc_gate. It prints the capacitance summed by the kind of net on each side, and the tracks' coupling into vbp, direct and through any floating net in series. The substrate node is tied to ground by the extraction's own resistor, so it does not count as floating. ``tests/test_layout.py`` runs it on build/extracted/ragscale_matrix.spice and first runs ``signoff extract`` when that file is missing or older than the GDS. You can run the reader alone with ``python3 tools/extraction_check.py build/extracted/ragscale_matrix.spice``. Its own tests (``tests/test_extraction_check.py``) read small netlists in tests/cases. On the layout of commit 3d94c29 the floating-net and bias-coupling tests fail, and on the layout now all four pass.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

The first version of the change left the vbp spine beside the vbc_core spine, 0.3 um apart with 32.3 fF between them, against the rule that a supply line runs between any two bias lines. The inner spines were narrowed to 0.34 um and a vdd spine was put between vbp and vbc_core as well (commit aa03765), which brought that coupling to 13.9 fF.

A met2 line of 0.26 um cannot take a spine via2 at its end, because the via's met2 is 0.28 um and would stand 0.01 um closer to the next line than the spacing rule allows. The band lines therefore fan out beyond the array instead of reaching the spines at minimum pitch.

vbp drift from the drawn array's output tracks
----------------------------------------------

With every floating shield piece of the extracted matrix tied to vdd, the 10-bit half of the system bench at tt still read -0.458 LSB on outp at code 1023, and vbp ended the codes 42 uV below to 49 uV above its operating point. The on switch is in triode at the top of the output range, so each cascode drain follows the output that it steers to, and the output tracks (34 fF to vbp) and the slot tails (0.74 pF) put a charge on vbp at every code step. An AC run of the core at its operating point put 7.26 kOhm and a pole at 416 kHz on vbp at tt (build/study_ac_tt), which is 138 uS against 53 pF, a time constant of 382 ns. The unit's gm/Id of about 8.7 /V makes 50 uV on vbp some 0.45 LSB at 10-bit full scale. The levers were a capacitor from vbp to vdd and a larger PMOS diode at the same current density.

Study testbench
~~~~~~~~~~~~~~~

The levers were compared on a testbench of the core alone, run by ngspice with the kit's continuous models outside the sign-off. It reads the extracted matrix of ``signoff extract`` with each floating net (the Rfloat lines) tied to vdd and the substrate left as extracted. PWL sources with 100 ps edges feed the register inputs through 1 kOhm, and step them through the system bench's 10-bit codes 0, 149, 298, 447, 579, 732, 870 and 1023, loaded at 100 ns plus 200 ns per code. Both outputs drive their terminations and 3 pF front-end loads, and the LSB in volts comes from a termination replica at 100 uA. For each code the testbench reads vbp 1 ns before the next load against its operating point, and outp over the last 40 to 5 ns of the code against code x 250 nA x the termination. For the mode step, ext_on switches through 1 kOhm at 250 ns and the extension inputs follow at 300 ns (8-bit to 10-bit at code 1023, and back at code 255), and the recovery is the time after ext_on until outp stays within 0.5 LSB of its level at the end of the 5.8 us run. The runs are in build/study_* (extracted matrix, shield tied), and none of them is part of the sign-off.

The testbench reproduced the whole-circuit figures. It read -0.457 LSB at code 1023 and a vbp drift of -37 to +44 uV at tt, and a recovery of 2.90 us from 8-bit to 10-bit mode against 2.92 us in the mode-change bench.

Levers at tt
~~~~~~~~~~~~

The drift is given at the end of codes 149 to 1023. The added devices count the diode units, their slot cascodes and the five devices of each sink copy.

.. list-table::
   :header-rows: 1

   * - vbp lever
     - vbp drift (uV)
     - outp at 1023 (LSB)
     - recovery up, down (us)
     - added current, devices
     - run folders
   * - none, 64 units at 16 uA
     - -36.8, -32.1, -22.2, -11.6, -1.0, +14.0, +43.6
     - -0.457
     - 2.90, 2.61
     - 0, 0
     - build/study_base_tt, _up_tt, _down_tt
   * - MIM of 158 um square (50 pF) to vdd
     - -27.8, -30.2, -26.1, -19.1, -10.1, +3.6, +29.7
     - -0.269
     - 4.64, not run
     - 0, 1
     - build/study_cap50_tt, _up_tt
   * - 112 units at 28 uA
     - -18.1, -10.5, -4.9, -0.8, +2.5, +7.7, +19.8
     - -0.239
     - 1.79, 1.55
     - 12 uA, 291
     - build/study_d175_tt, _up_tt, _down_tt
   * - 128 units at 32 uA
     - -13.8, -6.5, -2.3, +0.2, +2.2, +5.7, +14.4
     - -0.185
     - 1.60, 1.37
     - 16 uA, 388
     - build/study_d2_tt, _up_tt, _down_tt
   * - 192 units at 48 uA
     - -2.5, +2.0, +1.9, +1.3, +0.5, +0.3, +1.0
     - -0.041
     - not run
     - 32 uA, 776
     - build/study_d3_tt

The charge that reaches vbp has two parts. After the first code step at tt about 8 fC arrives within 20 ns, and about 4 fC of it returns over the rest of the code, in step with vbc_core, which moved by about 1 mV at the step and recovers over the same time. A capacitor lowers the first peak but holds vbp for as long as the return takes, so it gains little drift and costs recovery time. A linear model of vbp fitted to build/study_base_tt, which matched the 50 pF run and the 128-unit run within 0.6 uV, gave the same answer for the combinations that were not run: 25 pF beside the 128-unit diode would raise its worst drift from 14 to 21 uV, and 200 pF alone would leave 18 uV with a recovery past 5 us.

Corners and a weaker coupling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The matrix is being redrawn with less coupling from the tracks to vbp, so each diode was also run with the 67 extracted track-to-vbp capacitors divided by 5 (6.8 fF in all, the slot tails unchanged). The worst drift over the codes and the outp error at code 1023:

.. list-table::
   :header-rows: 1

   * - Diode
     - tt
     - tt, tracks / 5
     - ss_1v70_0C
     - ff_1v90_70C
   * - 64 units at 16 uA
     - 43.6 uV, -0.457 LSB
     - 12.3 uV, -0.149 LSB
     - 41.4 uV, -0.650 LSB
     - 51.0 uV, -0.358 LSB
   * - 112 units at 28 uA
     - 19.8 uV, -0.239 LSB
     - 4.0 uV, -0.013 LSB
     - 19.9 uV, -0.446 LSB
     - 23.6 uV, -0.124 LSB
   * - 128 units at 32 uA
     - 14.4 uV, -0.185 LSB
     - 5.5 uV, +0.018 LSB
     - 15.0 uV, -0.395 LSB
     - 17.3 uV, -0.066 LSB

The run folders are build/study_base_*, build/study_d175_* and build/study_d2_* with the suffixes _tt, _c5_tt, _ss and _ff. At ss_1v70_0C every run reads outn 0.221 LSB low at code 0, where outn carries the full scale from the operating point, so about 0.22 LSB of the outp figure there is the static gain error of that corner and not drift.

Chosen design
~~~~~~~~~~~~~

The diode now has 128 units at 32 uA, with 128 copies of the reference sink and eight slot cascodes. It is the smallest diode that keeps vbp within 25 uV with margin at every corner on today's coupling (17.3 uV at ff_1v90_70C against 23.6 uV with 112 units), and it also shortens the mode-change recovery. The current density of the units is unchanged, so vbp and every current are the same as before (0.619591 V at tt in both). The bias draws 16 uA more (40.94 uA against 24.94 uA, bias testbench at tt) and has 388 more devices. Because the copies share their inner nodes, the circuit has no new node. The transient study runs took the same CPU time (144 s against 149 s at tt) with 0.3 GB more memory. The DC sweep of the linearity bench pays for the devices: two samples at tt took 275 s of CPU against 224 s with the 64-unit diode (build/sim_lin2 and build/sim_lin_base, the second from a build of the former bias), and peaked at 3.43 GB against 3.12 GB. A first run of the same bench on a busier machine took 366 s (build/sim_lin), so these times are rough.

The mode step of the study testbench with the 128-unit diode recovered in 1.60 and 1.37 us at tt, 1.64 and 1.36 us at ss_1v70_0C, and 1.63 and 1.43 us at ff_1v90_70C (8-bit to 10-bit and back, build/study_d2_up_* and build/study_d2_down_*), against the row's 5 us. The kick on vbc_core is unchanged by the diode (about 23 and 48 mV on this testbench at tt), because it comes from the drawn vbc_gate line beside vbc_core.

The system bench at tt was run once on this circuit with the matrix as ``signoff sim`` extracts it today, with its 59 floating shield pieces untied (build/sim_sys). It read 0.548 mW in 10-bit mode and 0.201 mW in 8-bit mode, against 0.520 and 0.173 mW with the 64-unit diode (build/sim_sys_x4), so the 8-bit power now misses the stretch row's 0.2 mW by 1.4 uW. outp read -1.43 LSB at code 1023 against -2.36 LSB before, and outn +0.95 LSB at code 149, so function_typical still fails until the shield pieces are tied. The 8-bit half read at most 0.019 LSB.

The block benches were run once each at tt with ``signoff sim`` on the extracted matrix and the schematic bias (run folders build/sim_fs, build/sim_comp, build/sim_zero, build/sim_head and build/sim_lin):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - 128-unit diode
     - 64-unit diode, last sign-off run
   * - 10-bit and 8-bit full scale (uA)
     - 255.74, 63.755
     - 255.74, 63.75
   * - output_compliance (LSB)
     - 0.0628
     - 0.063
   * - zero_code and zero_code_outn at 70 C (LSB)
     - 0.00049, 0.00049
     - 0.00049, 0.00049
   * - 10-bit INL, 2 samples (LSB)
     - 0.424, 0.819
     - 0.770 worst of 16
   * - 8-bit DNL, 2 samples (LSB)
     - 0.209, 0.209
     - 0.285 worst of 16
   * - 10-bit full scale, 2 samples (uA)
     - 256.14, 256.67
     - 254.75 to 256.96 over 16
   * - least sink margin, vbp sink and its cascode (mV)
     - 90.1, 205.9
     - 90, 206

The mismatch figures are not comparable draw for draw, because the added devices move the fixed seeds' draws onto other devices. The system, settling and mode-change benches were not run on this circuit.

The bias testbench in the block tests holds vbp's restoring conductance to at least 240 uS at each corner. It reads 275, 287 and 257 uS at tt, ss and ff, against about 138 uS with the 64-unit diode. A structure test checks that the diode has one sink copy for every unit and one slot cascode for every 16 units.

Cost of the whole-circuit transient runs
----------------------------------------

The whole CI on a clean clone took 146 minutes and 456 CPU-minutes, and the system and mode-change runs at ss_1v70_0C reached their 60-minute limit. The system and settling benches now run with KLU and reach each operating point by source stepping, and the settling deck starts the register from reset. At tt they take about a third of their former CPU time, with the same figures. The mode-change bench runs the same way once its behavioural pin sources follow the supplies, as described below.

Where the time went
~~~~~~~~~~~~~~~~~~~

The 10-bit half of the system deck that ``signoff sim`` writes at tt was run again by ngspice alone with ``rusage all``, with signoff's start-up file (run folder build/prof, extracted array, default sparse solver). The circuit has 32,390 equations, 200,931 nonzeros and 57,102 fill-ins, and 6,052 kit transistors, of which 2,388 are in the logic.

.. list-table::
   :header-rows: 1

   * - Part
     - Newton iterations
     - CPU time
   * - Parsing
     - 
     - 39 s
   * - Operating point
     - 822
     - 154 s
   * - Transient, 1,216 time points (197 rejected)
     - 5,503
     - 803 s: factor 383 s, load 276 s, solve 116 s

Each transient iteration cost about 70 ms to factor, 50 ms to load and 21 ms to solve. The 8-bit half took 955 s of CPU, with 707 iterations for its operating point and 1,227 time points (build/prof, sys8_base). The operating point climbed the dynamic gmin ladder down to a diagonal gmin of 1e-12 S, failed on the last step without it, and climbed the true gmin ladder again from 1e-3 S. At ss_1v70_0C the same operating point took 583 iterations and 199 s (build/prof_ss).

What was changed
~~~~~~~~~~~~~~~~

KLU cut the factor time to 3.8 ms and the solve time to 0.7 ms an iteration. The same deck took 5,645 iterations over the same 1,216 time points, and its analysis fell from 957 s to 266 s (build/prof, sys10_klu). Its outputs agree with the sparse run within 0.0001 LSB at the end of every code (0.7 mV a LSB into the termination). The 26 iterations a time point that the note on KLU above records did not recur on this circuit. Each iteration is now mostly device loading (26 ms of about 33 ms).

With KLU the system deck's gmin ladders took 2,063 iterations at tt. Source stepping alone (``option noopiter gminsteps=0``) takes 857 at tt and 1,533 at ss_1v70_0C, where the sparse ladders took 822 and 583 iterations at five times the cost of each. It reached every operating point of the system and settling decks that was run. On the mode-change deck at tt it failed in both directions, and ngspice fell back to a transient operating point with iref at 21 V, which the post script refused (build/sim_mc_new). With KLU and ngspice's default sequence the same operating points took 5,581 and 11,524 iterations alone (build/opmc), and inside the transient run the 8-bit one failed again (build/sim_mc_final). The cause and the fix are under "Mode-change operating point" below. Operating points at tt, each from the system deck alone (build/prof):

.. list-table::
   :header-rows: 1

   * - Solver and method
     - Newton iterations
     - Analysis time
   * - sparse, gmin ladders (before)
     - 822
     - 130 s
   * - KLU, gmin ladders
     - 2,063
     - about 70 s
   * - KLU, gmin ladders without the plain Newton start
     - 1,962
     - 45 s
   * - KLU, source stepping
     - 857
     - 23 s

The settling deck released reset before the operating point, so the register held whatever state the solver left. The sparse ladders left code 0, and source stepping left code 4 at tt, which moved the first settled levels by 4 LSB and the first carry by 0.6 ns. The deck now holds reset low until 40 ns, as the system deck does, so the register starts at code 0 whichever way the operating point is reached. Every code sequence and carry is unchanged.

The mode-change clock was a pulse source gated off at 850 ns by a behavioural source. The pulse source keeps its breakpoints, so the step stayed near 5 ns to the end of both 5.8 us runs (1,283 points in the 8-bit to 10-bit run with KLU, build/sim_mc_klu). The four pulses are now written out as one PWL source.

Mode-change operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Source stepping scales every independent source but no behavioural source. The mode-change deck compared its direction source with a fixed 0.5 V, so the direction, and with it the mode pin and the code, flipped halfway through the stepping, and its code bits sat at the full {vdd} while the buffers' supply was still being stepped. The stepping could not bridge that jump. The deck now compares with half of vdrive, takes every bit's level from vdrive, and holds the code at 0 until reset is released at 41 ns, so each operating point is the system bench's at code 0 in the same mode. The first clock edge at 100 ns still loads the code, and the mode change and its timing are unchanged. The settling deck holds its code at 0 in the same way.

With these changes source stepping reached both operating points at tt, and the mode-change bench took 5.4 CPU-minutes (build/sim_mc3, commit after 1cce442, extracted matrix with the tied plane and the 128-unit diode). It read a recovery of 1.62 us from 8-bit to 10-bit mode and 1.38 us back, and a vbc_core step of 2.23 and 3.18 mV. The core-only mode step of the vbp study read 1.60 and 1.37 us on the same bias. The former deck was not run on this circuit, so the two decks were not compared output for output. The settling deck with its code held at 0 read 37.26 ns and 0.343 mV at tt (build/sim_set1), against 37.47 ns and 0.343 mV from the former sparse deck on the same matrix (build/sim_set_plane of the layout branch) with the 64-unit diode, in 5.8 CPU-minutes.

In the clean-clone CI run of commit 80c8a7a the second operating point of the mode-change deck at ss_1v70_0C (10-bit mode at code 0) failed its source stepping, and ngspice fell back to a transient operating point that left outp at 596 LSB instead of 255. The same operating point as the first analysis of a copy of that deck converged (build/mc_down_first), so the stepping had started from the end state of the first run. The deck now reads the circuit again with ``reset`` before its second run and sets its solver options and integration method once more, because the reset drops them. The first run without the restated method read a recovery of 1.3779 us back to 8-bit mode at tt against 1.3767 us, which showed the dropped gear method. With the restated options both operating points converged at every corner, and the bench read the figures below (build/sim_mcC_tt, build/sim_mcC_ss_1v70_0C and build/sim_mcC_ff_1v90_70C, extracted matrix, about 5 CPU-minutes a run). The tt and ff_1v90_70C figures equal those of the CI run to the last digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_1v70_0C
     - ff_1v90_70C
   * - recovery, 8-bit to 10-bit and back (us)
     - 1.62, 1.38
     - 1.66, 1.37
     - 1.65, 1.43
   * - vbc_core step, 8-bit to 10-bit and back (mV)
     - 2.23, 3.18
     - 1.93, 2.27
     - 2.62, 4.22

Comparison with the former decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The system and settling benches were run at tt by ``signoff sim`` with the new decks, and the former decks were run at tt from the same netlists (extracted array). The former system figures come from the bench's own post script run on the former deck's data (build/old_system).

.. list-table::
   :header-rows: 1

   * - Bench at tt
     - Former deck
     - New deck
     - Largest difference at the end of a code
   * - system
     - error_lsb 2.3580, power 0.5196 and 0.1726 mW
     - error_lsb 2.3535, power 0.5196 and 0.1727 mW
     - 0.0056 LSB (outn before the first edge)
   * - settling, 10-bit
     - steps 511 to 512 of +0.375 and -1.553 LSB, 1007 to 1008 of +2.215 LSB, settled in 28.08, 30.20, 11.77 and 43.09 ns
     - steps of +0.375, -1.554 and +2.215 LSB, settled in 28.10, 30.21, 11.78 and 43.09 ns
     - 0.12 LSB, a full-scale level that is 0.012 % higher from the operating point on
   * - settling, 8-bit
     - settled in 8.29 and 4.27 ns
     - settled in 8.29 and 4.28 ns
     - 0.0009 LSB

Both settling runs fail the bench's own step check on the extracted array, as before, so neither prints settle_ns. The constant 0.12 LSB in the 10-bit settling run was not traced. The operating points of the new settling deck by source stepping and by the sparse gmin ladder agree within 5 nV on vbp and 0.0003 LSB on outn (build/opcheck), so it comes from the former deck's released reset. An operating point with reltol 1e-7 did not converge.

Tried and not used
~~~~~~~~~~~~~~~~~~

- ``option bypass=1`` with KLU cut the load time by a quarter, but it left outn 1,330 LSB away from its level at the first code (build/prof, t700_klubypass).
- ``option gshunt=1e-12`` let the sparse dynamic gmin ladder finish (420 iterations, 73 s), but with KLU both ladders then failed (5,772 iterations).
- The 60 floating shield pieces tied to vdd in a copy of the extracted netlist left the operating point at 821 iterations, so the layout repair will not shorten it.

CPU time of each bench
~~~~~~~~~~~~~~~~~~~~~~

One ngspice thread a run, user and system time of ``signoff sim`` on the shared machine. The settling bench at ss_1v70_0C and ff_1v90_70C and the system bench at ff_1v90_70C were not run with the new decks:

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Former deck
     - New deck
     - Run folders
   * - system, tt
     - 32.5 min (both halves run apart)
     - 9.6 min
     - build/prof, build/sim_sys_klu
   * - settling, tt
     - 19.5 min
     - 7.5 min
     - build/old_settling, build/sim_set_rst
   * - system, ss_1v70_0C
     - about 60 min in CI, where it reached its limit
     - 7.1 min
     - build/sim_sys_ss

Model, logic testbenches and flow
---------------------------------

The model bench at tt gave a model INL of 0.032 LSB against a transistor INL of 0.034 LSB on the nominal draw, 0.007 LSB apart at worst (build/sim_model, a run outside CI with the extracted matrix; the same figures came again on commit 1f671f8 in build/sim_model_refactor), and 0.0059 to 0.0072 LSB apart over the four mismatch samples of model_agreement (build/sim_model4, and the same in the CI run of commit ed6b699). The full-scale output resistance that it reads, 41 MOhm, is 42 GOhm a unit, above the 4.9 GOhm a unit that 0.5 LSB over 0.6 V needs.

Failures met on the way
~~~~~~~~~~~~~~~~~~~~~~~

- The first model bench read a model full scale of 1264 uA. Its binary steps kept every unary cell on, so each binary weight read as full scale plus the weight. The unary drives now fall at the binary steps, as in the linearity bench.
- In Icarus 13, ``$isunknown`` of the concatenated register outputs returned 1 with every bit known, so the model gave NaN at every code. The model now tests the reduction XOR of the outputs against 1'bx. A ``case`` on a string variable stopped vvp with an operand-width error, so the parameter reader uses an if chain.
- The mode pin acts one clock ahead of the code, because ext_on follows the pin and the code is registered. For one clock after a change to 8-bit mode the register still holds a 10-bit code, so at code 1023 outp reads 255 LSB and outn 0. The self-checking testbench takes its expected currents from the register's contents and the mode pin.
- A NaN output passed a plain tolerance test, because a comparison with NaN is false. The testbench now fails any error that is not within the tolerance.
- With the inputs driven at the falling edge, a mode change at full scale had only 11.7 time constants of the output pole before the sample, about 0.0085 LSB, too close to the 0.01 LSB tolerance. The inputs now change 10 ns after the rising edge.
- With no violation, the router's DRC report is an empty file. The flow bench counts the violations from the route metrics and requires the report to agree.
- OpenSTA's ``sta::worst_slack`` already returns nanoseconds, and a second conversion gave slacks 1e9 too large. A test on two flip-flops in OpenROAD now requires that 6 ns more period gives exactly 6 ns more setup slack.
- Hold repair adds delay cells on the input paths, because the inputs may change at the clock edge while the registers see about 0.8 ns of clock tree. In the flow run of the CI run of commit ed6b699 the routed logic has 287 cells, fill and tap cells aside, against 169 from synthesis.
- The sky130hd platform's extraction rules have one nominal corner, so the slow and the fast timing read the same parasitics.
- The datasheet had given about 0.6 ms for power-up, from a run of the bias alone before the vbp diode was doubled. The power-up bench on the core with the extracted matrix reads 925, 895 and 977 us at tt, ss_1v70_0C and ff_1v90_70C (build/powerup). The reference must first charge about 73 pF of stack gates on iref, so outp stays near zero for about 260 us and then settles with a time constant of about 85 us.
- The INL plot was titled as a schematic run, while the linearity bench simulates the extracted matrix. The plot titles now name the run and the extracted matrix.
- In the clean-clone CI run of commit 180e520 one test failed: the test of the model's logic make target passed when pytest was run alone, but under ``make test`` the make below it printed a line about leaving its directory after the pass line, and the test reads the last line. The test now runs that make with ``--no-print-directory``. The CI run of commit ed6b699 then passed all its tests.
- The datasheet gave the full-scale spread under mismatch as 0.23 % at tt. The 16 samples of the CI run of commit ed6b699 give a sigma of 0.27 % in 10-bit mode and 0.30 % in 8-bit mode, and the datasheet now gives those.

Planted fault in the bias
~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault of the bias leaves the NMOS sink of the vbp diode at 64 copies of the reference cell after the diode was doubled to 128 units. In a patched copy the fullscale bench read 127.88 uA at tt, and the model bench read a model full scale of 127.88 uA against 255.74 uA and a full-scale output resistance of 148 MOhm against 41 MOhm (build/sim_fs and build/sim_model of the copy). The sign-off aims the fault at the fullscale bench, the shortest run that shows it.

Margin on the whole circuit
---------------------------

Bias fault on a model figure
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

model_agreement compares the endpoint-normalised INL of the model and of the transistors of one draw, so it stays near zero when every current halves, and the bias fault never reached the model in the sign-off. The own row model_full_scale_10bit now holds the model's 10-bit full scale at tt to the specification's 3 % window, from one nominal run of the model bench, and a second entry of the same patch is aimed at it. The row read 255.74 uA at tt (``signoff sim ... model --corner tt --samples 0`` on commit 7976eba, build/sim_model_nominal, extracted matrix).

Mode-change recovery against the ideal level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mode-change post script timed recovery against the mean of the run's own last 200 ns and accepted any final level within 10 LSB or 25 %, so a 0.3 us recovery with a 2 LSB tail of 50 us read 2.29 us with outp still 1.77 LSB short. Recovery is now timed against code x 250 nA x the replica's termination, within 0.5 LSB, and a run whose outp moves by more than 0.1 LSB over its last microsecond gives no figure. The post script also prints the highest level of outp after each change and the settled error at the end of the run. At tt on commit 5595ce3 (build/sim_mc_tt, extracted matrix) the recovery reads 1.60 us up and 1.37 us down, the end error -0.035 and +0.018 LSB, the end drift under 0.002 LSB, and outp peaks at 1350.9 LSB (0.95 V) after the change to 10-bit mode at code 1023, 328 LSB above its final level, and at 266.9 LSB after the change back at code 255.

Routed logic in Icarus
~~~~~~~~~~~~~~~~~~~~~~

The flow routes and times 287 cells with hold buffers, while Icarus and ngspice simulated Yosys's 169. The flow bench now writes the routed database as a Verilog netlist (flow/netlist.tcl, 731 instances with fill and tap cells) and runs the logic bench and the reset test on it with the kit's functional cell models. The own rows routed_bench and routed_reset read 0 failures in 5730 checks and 0 unknown outputs in 117 samples (``signoff sim ... flow --corner tt`` on commit 0c08919, build/mysim_flow of that worktree). Each routed bench must report as many checks as the same bench on the RTL, so a bench that ran short cannot read zero. The row-and-column fault in a patched copy read 4700 failures on the routed netlist as well as 9400 on the RTL and gates. A test that swapped the outputs of unary cells 0 and 9 read no failure, because the nominal model weighs every unary cell alike, so a permutation of unary cells cannot be seen by the model testbench. The test swaps binary weights 1 and 8 instead.

vbp drift from a loosely converged operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_1v90_70C in 8-bit mode vbp rose by 5.9, 13.0, 16.7, 18.2, 19.0, 19.5, 19.7 and 20.3 uV at the ends of the eight codes, with no step at the codes, against 25 uV for vbp_drift. The same figures came again from ``signoff sim ... system --corner ff_1v90_70C`` on commit 401e505 (build/sim_sys_ff_base, extracted matrix), whose 8-bit outputs read 0.18 and 0.21 LSB of error.

The vbp hold bench (``make vbp-hold``, commit 401e505, build/sim_vbp_hold_ff2) holds code 255 in 8-bit mode on the core alone for 200 us at ff_1v90_70C. From an operating point reached by source stepping at the default reltol of 1e-3, as the whole-circuit benches reach theirs, vbp starts 111.9 uV below the operating point converged at reltol 1e-6 and climbs by 8.5, 13.5, 28.4, 51.8, 77.1 and 100.2 uV after 1, 5, 20, 50, 100 and 200 us. From the tight operating point it stays within 0.001 uV over 20 us. The climb goes on for hundreds of microseconds, as slow as the reference node's first pole at 1.87 kHz (85 us), so the 1.7 us system run saw only its start. Which node holds most of the error was not probed. A first attempt ran a tight ``op`` before each transient, but each analysis solves its own operating point from nothing, and the figures did not change (build/sim_sys_ff_tight).

The system deck now runs at reltol 1e-4 with trtol 70, which converges the operating point and keeps the truncation error test as it was. The 8-bit half of the deck at ff_1v90_70C, run alone (build/f3_variants), took 214 s against 206 s, started vbp at 791.933 mV (the tight value of the hold bench) against 791.847 mV, and read a vbp drift of at most 1.8 uV and 0.047 LSB of error on both outputs. The whole system bench at ff_1v90_70C with the change (commit b875ce2, build/sim_sys_ff_rel4, extracted matrix) reads vbp_drift 8.1 uV, now at 10-bit code 149 just after the first large step, 1.8 uV in 8-bit mode, and a function error of 0.157 LSB against 0.210. At reltol 1e-4 with the default trtol the same half had not finished after 15 minutes and was stopped. system_post now also refuses a run whose vbp moves more than 5 uV further from its operating point over the last 100 ns, so a drift that has not ended gives no figure. Two simpler checks failed on good runs. A plain difference of windows 100 ns apart inside the last code refused every 10-bit run, because each code step kicks vbp by up to about 110 uV, which decays within the code. A difference between the last two codes at the same phase of the clock refused the 10-bit run at ss_1v70_0C (build/sim_sys_ss_1v70_0C_p8, +6.86 uV), whose last step from code 870 to 1023 kicks vbp by 94 uV, still 9.7 uV off in the last window but on its way back. Only a move away from the operating point is refused now, and that run reads a function error of 0.281 LSB and a vbp drift of 12.8 uV. The mode-change bench had the same fault. Judged against the ideal level, its 8-bit to 10-bit run at ff_1v90_70C started from vbp 86 uV below the converged value, ended with vbp still 63 uV low and outp 0.59 LSB high and steady, and gave no recovery figure (build/sim_mc_ff, commit 57f2371). The mode-change and settling decks now take the same options. At ff_1v90_70C the mode change then recovers in 1.68 us up and 1.40 us down, with end errors of +0.090 and +0.064 LSB (build/sim_mc_ff_rel4), and the settling bench at tt still reads 37.3 ns and a 0.35 mV cascode excursion (build/sim_settle_tt_rel4), both on the decks of commit acb273a, which brought the options, extracted matrix.

Cost of each sign-off run
~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI of commit 9acfd79 took 40.2 minutes and 141.5 CPU-minutes, and the linearity runs were half of it. A rerun of the linearity deck of tt sample 1 (unchanged bench, ``rusage all``) spent 99 s in analysis for 5,806 Newton iterations over 88 points (66 a point), 81 s of it in loading the device equations, and logged ten dynamic gmin steppings. The first point of each sweep always steps, because it starts from the junction guesses. The old step order switched 63 drivers off and one binary driver on at the b0 step, then swapped two drivers at each binary step. One driver alone costs about 20 iterations to flip, which is the floor of a step sweep.

The linearity and model sweeps now change exactly one driver from each point to the next (zero, b0, zero, b1, zero, b2, zero, b3, zero, u1 to uN), and the bench fails if a repeat of the zero point moves by more than 1 pA. The DC preamble adds ``option noopiter bypass=1 vntol=1e-8``. Bypass skips the load of every device whose terminals have not moved, which is nearly all of them at each point, noopiter skips the 100 plain Newton iterations before the gmin steps where a point fails, and vntol of 10 nV keeps outp's 0.3 uV at code 0 and 0.7 mV at b0 resolved. The deck of tt sample 1 then took 39.4 s of CPU against 112.0 s (build/exp/lin_base and lin_vntol of the cost worktree). Every figure of both tt samples agrees to four digits except dnl10 of sample 1 (0.2449 against 0.2447), the cells within 0.243 nA and the INL and DNL curves within 0.001 LSB a code. The unchanged bench repeats only to that level, since single levels move by 0.1 to 0.6 nA from run to run at the default reltol, about 1e-6 of a 130 uA level. Runs at reltol 1e-4 and 1e-5 agree within 0.012 nA and move inl10 of tt sample 1 from 0.8192 to 0.8167 LSB, at 12 % more CPU, and were not taken. Six gmin steppings remain in a run. They fall at scattered steps and move when the sweep starts elsewhere, and ngspice names no node for a DC point that runs out of iterations, so their cause was not found. An itl2 of 200 cut them from seven to five and saved no time.

The DC benches (fullscale, zerocode, headroom) took their two to four operating points through 100 failing plain Newton iterations and a failed dynamic gmin ladder each. They now start with ``option noopiter``, and the three took 2 min 19 s of CPU at tt together (build/sim_dc_noop) with the same figures as the CI run of commit ed6b699 (255.74 uA, 0.00049 LSB, -304.8 mV).

The transient decks save only the vectors that their post scripts read. The written files are byte-identical at tt, the CPU time fell by 22 to 27 % (system 501.8 to 385.3 s, settling 381.1 to 284.4 s, mode change 327.6 to 236.8 s, build/mysim_base_* and mysim_new_* of the cost worktree), and peak memory fell only from about 5.0 to 4.65 GB, because each kit MOS instance carries its own model bins. The sign-off therefore still runs four runs at once. The mode-change deck repeats its save after ``reset``, which drops the saved-vector list.

On level for the switch gates, fourth attempt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A one-slot replica (bias, one unary slot, one switch with its gate on a swept source, outp at 0.8 V, schematic) gives the on levels at which both the on switch and the slot cascode keep 50 mV of Vsd - Vdsat: 0.43 to 0.58 V at tt, 0.27 to 0.375 V at ss_1v70_0C and 0.625 to 0.78 V at ff_1v90_70C. The window's centre sits 160 to 176 mV below vbc_core at all three corners, so the level of attempt 3 (vbc_core lifted by an lvt follower, dropped across res_high_po and lowered by an lvt diode) tracks the switch's threshold. At the crossing ff_1v70_70C the window is empty: the best level leaves about 3 mV on the switch and 6 mV on the cascode, so that case needs a change to the switch or the cascode as well.

Attempt 4 (commit 42405d0, taken out again in commit 244b19b) kept that reference and gave the rail a low impedance with no loop. A new cell, ragscale_onlevel, drives on_level from 32 NMOS followers on vdd at the reference's level, each with an NMOS sink of 250 nA whose gate is coupled to the rail by 3.2 pF of MIM and held at its bias through about 300 kOhm, with 5 pF of MIM on the rail. No device takes its gate from on_level. In 8-bit mode 24 of the pairs are off, about 9.75 uA of design current in 10-bit mode and 3.75 uA in 8-bit mode. The drivers' NOR feet and delay-inverter NMOS have their sources on the rail. Two other forms were tried first on scratch decks at tt and dropped. A flipped voltage follower at 2 to 4 uA and 2.5 to 5 pF rang with a period of about 200 ns and undershot by 70 to 160 mV after 0.85 pC, the charge of 67 falling gates. A follower with a 2 uA coupled sink crept back with about 90 ns and stayed 40 mV high for microseconds, because the sink gate's kick reached the reference mirror.

The headroom row was met at every corner (90.1, 83.2 and 97.8 mV at tt, ss_1v70_0C and ff_1v90_70C, limited by the bias's NMOS sinks, with 91 to 123 mV on the on switch and 88 to 102 mV on the cascode at outp 0.8 V), fullscale at tt read 255.69 and 63.743 uA, and two linearity samples at tt kept the sweep's continuation (7 and 8 gmin steppings against 10 and 10). The rail's recovery still missed its aim: 0.85 pC injected in 1 ns lifted it by 154 mV, and it was 10.5 mV off after 40 ns and -3.6 mV after 90 ns, against 1 mV well inside 150 ns. The whole circuit then failed. In 8-bit mode at tt the system bench read 0.323 LSB of error on outp and 0.250 on outn against 0.02 before, and 0.2058 mW. In 10-bit mode source stepping, the only method that the transient benches allow, did not reach an operating point, so the run fell back to a transient one with vbp at 0.231 V and iref at 7.66 V, and the system and settling runs gave no figure. The same failure appears on the DC core deck under the transient benches' options (72.99 uA of full scale against 255.69 with the default ladder) and with the extension pairs held off. The likely cause, not shown, is that the rail's DC sink is only the followers' 8 uA, which cannot hold the rail while the stepped supplies carry 67 drivers through their switching points. The cell was taken out, and the headroom row stays open with the figures of the unchanged switch. A next attempt needs a rail with a real DC sink (a resistive or diode-connected pull-down that the stepped supplies cannot overrun) and must meet the settling and system rows at every corner, and the crossing ff_1v70_70C needs a switch or cascode change besides.

8-bit power stretch
~~~~~~~~~~~~~~~~~~~

The vbc_ext replica (MPE on 16 copies of the reference cell, 4 uA) serves nothing in 8-bit mode. Gating its current would change the channel charge of its NMOS stacks, whose gates sit on iref with its 85 us pole, by an estimated 8 mV on iref, so it was not tried. The replica now runs on 10 copies at 2.5 uA in both modes, with nothing switched. MPE, deep in strong inversion, would have put vbc_ext 174 to 197 mV above vbc_core at half its current, so it is now W 1.2 um L 5.6 um, which holds vbc_ext within 1.1 mV of vbc_core at every corner (bias testbench: -0.51, -1.03 and -0.75 mV, 39.44 uA against 40.94 uA). A first try with 8 copies at 2 uA and L 6.9 um (commit 35421d6) saved 3.6 uW, but the second operating point of the mode-change bench at ss_1v70_0C did not converge, and at tt the 10-bit vbp drift doubled to -15.2 uV, probably because the replica's source resistance doubled to 150 kOhm. With 10 copies the system bench at tt read 0.1988 mW in 8-bit mode and 0.5455 mW in 10-bit mode (commit 715550f, build/sim_p8b_sys_tt of that worktree, extracted matrix), and the mode change at tt and ss_1v70_0C recovered in 1.74 us with iref moving by at most 0.19 mV. With the converged operating points the merged circuit reads at ff_1v90_70C a function error of 0.167 LSB, a vbp drift of 13.3 uV (10-bit, code 149), a mode-change recovery of 1.80 us and end errors of +0.100 and +0.059 LSB (commit c18695d, build/sim_sys_ff_p8 and build/sim_mc_ff_p8). The replica's higher source resistance about doubles the 10-bit vbp drift after the first large code step (8.1 uV before at ff_1v90_70C).

First clean-clone CI of these changes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``.ci/run`` of commit 30ee950 (empty HOME) passed its tests (548 passed, 3 listed misses) and caught every planted fault (four entries in the circuit's configuration and the layout fault of the matrix's), but ended SIGNOFF FAIL on two runs that gave no value, in 34.3 minutes and 114.3 CPU-minutes.

- Linearity, tt sample 12: the first three points of the 8-bit sweep read 631 uA, and the fourth point, a repeat of the zero point, 0.12 nA, so the bench refused the run. A copy of the deck with device bypass off read the right currents from the first point (two copies of the run folder outside the project tree), so the false point came from bypass, which never loaded the skipped devices again. Bypass stays, because it cuts a linearity run's CPU to about a third, but when a repeated zero point moves, the bench now runs the deck again without it, and that run must pass the same check. The bench on that sample's netlist took the second run and read inl10 0.8263 and dnl8 0.2036 LSB. The model bench runs without bypass, since it has five runs.
- Mode change, tt: source stepping failed for the second operating point (10-bit mode at code 0) at reltol 1e-4, so the run started from a transient operating point and outp read 129.5 LSB against 255 before the change. The same run alone failed again with gmin stepping allowed and with 100 source steps, and passed at reltol 3e-4 with trtol 23 (recovery 1.37 us, end error +0.023 LSB, build outside the project tree). The second run now takes those options. Its level in 8-bit mode at code 255 is a quarter of the first run's, so the looser operating point moves it by under 0.1 LSB by the estimate from the fast corner.

The clean-clone ``.ci/run`` of commit 7e4b776 (empty HOME) then exited 0 in 34.0 minutes and 118.1 CPU-minutes: tests 548 passed with 3 listed misses, ragscale SIGNOFF OPEN with 29 of 30 spec items met and headroom on the pending list, all four fault entries caught, and ragscale_matrix SIGNOFF PASS. Every figure outside the linearity rows equals that of the run of commit f305abc, whose decks differed only by device bypass in the DC sweeps. A second clean-clone run of commit f305abc, with bypass and its rerun on a moved zero point, had ended SIGNOFF FAIL because bypass held the b0 point of the 8-bit sweep at 632 uA in tt sample 6 and at 533 uA in ss_1v70_0C sample 16, where no repeated zero point could see it. Without bypass the linearity runs took 45.6 minutes of run time against 34.2, and the whole CI stays 4 minutes over the 30 minutes that the specification aims at. The longest fault, the vbc diode at the compliance bench's three corners, takes about 3 minutes after the runs, and the tests about 3 minutes before them.

CI time, second cut
~~~~~~~~~~~~~~~~~~~

The clean-clone CI of commit 210e36b took 36.3 minutes and 125.4 CPU-minutes. The sign-off starts its runs in the order of the rows, and the locked rows come first, so the 48 linearity runs start first and the mode-change runs last. Each deck of commit 210e36b was run again at tt by ngspice alone with ``rusage all``, one run at a time or beside others as stated (run folders outside the project tree, schematic blocks and extracted matrix):

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Where the time went
   * - linearity, sample 1, 87 s
     - 15 s to read and expand the netlist, 53 s for the 72 points of the 10-bit sweep (3,890 Newton iterations), 19 s for the 24 points of the 8-bit sweep
   * - system, 452 s
     - 31 s to read the netlist, 36 and 29 s for the two operating points (989 and 645 iterations of source stepping), 185 and 179 s for the two transients (1,214 time points in the 10-bit half, 196 of them rejected)
   * - fullscale, 38 s
     - 13 s to read the netlist, 11 and 13 s for the two operating points, of which 7 and 6 s went to the sparse solver's reordering
   * - compliance, 85 s
     - 13 points, each solved from scratch through a gmin ladder, because the deck ran in HSPICE compatibility

The changes, each checked at tt against the unchanged bench (runs outside the project tree on the decks of commits 3a38b90 and 39360e1, schematic blocks and extracted matrix; the tests on commit 374546c):

- The DC benches factor with KLU. fullscale took 28 s against 38 s with the same four figures to the last printed digit.
- The compliance deck leaves HSPICE compatibility after the netlist is read, as the linearity bench does, so each point starts from the last. It took 27 s against 85 s and read 0.0625663 LSB against 0.0625658 LSB. At ss_1v70_0C and ff_1v90_70C it read 0.053127 and 0.068867 LSB against 0.053122 and 0.069381 LSB in the CI run of commit 7e4b776, whose sweep solved each point from scratch. zerocode and headroom read 0.00048884 LSB and -304.8 mV at tt, as before.
- The system bench's code sequences ramped over 10 ps between codes, so each bit toggled through every code in between and one large step took some 55 time points in 1 ns. The codes now jump within 1 fs. A 0.7 us run of the 10-bit half took 1,847 Newton iterations and 420 time points against 2,264 and 487, and the settled outputs agreed within 0.0003 LSB and vbp within 0.04 uV. The whole bench at tt read the same errors to four digits, a vbp drift of 11.32 against 11.36 uV and 0.1988 against 0.1987 mW in 8-bit mode, with 937 and 938 accepted time points against 1,019 and 1,025. The settling deck was tried the same way and took 1,183 time points against 1,136 in its 10-bit half, so it keeps its ramps.
- The project's tests run on four workers, each test file on one of them and both logic files on the same one, since both run make on the logic's build files. They took 104 s against 228 s beside other runs.
- The own mode-change rows and the model's nominal run come before the headroom row, so the three longest runs of the tail start before the short DC runs.
- A run of the matrix alone holds 1.75 GB, so its configuration runs eight at a time.

The linearity runs stay the largest part. Windows of the 10-bit sweep run from scratch showed where the continuation fails. Every sweep's first point takes a gmin ladder, and four of the eight binary steps near code 0 fail in the 10-bit sweep (the b0 step both ways among them), one unary step among u1 to u9, and about three binary steps in the 8-bit sweep. Each failure costs the failed Newton attempt and a ladder from the junction guesses, about 3.7 s together, some 40 % of a run's analysis. The same eight binary steps on top of all 63 unary cells failed twice, and on top of 31 unary cells once. Tried on the window of the first ten points and not taken, because none removed the failures:

- the driver inputs ramped over two or four sub-steps a point (6,360 and 8,640 iterations for the whole run against 5,280, eight ladders against ten), because the driver's cross-coupled stage still flips at once;
- itl2 from 12 to 1000, vntol 1e-6, abstol 1e-11 and 1e-10, which left the ladders as they were;
- the sparse solver, with the same ladders at three times the cost;
- every point taken twice, so that the predictor starts each step from the last point, which left three of the four ladders, so the predictor is not the cause;
- gminfactor 3 and 1000, whose ladders took longer, and source stepping as the fallback, which took longer than the whole window for its first point alone;
- the fixed ladder of ``gminsteps`` 3, 5 and 7, which took as long as the dynamic ladder where it converged and otherwise fell back to source stepping (47 s for one point).

Three whole sweeps were also run, beside each other, on the decks of tt sample 1 and ss_1v70_0C sample 1 of the CI run of commit 79f90b9 (run folders outside the project tree):

- The binary weights measured on top of 31 unary cells in 10-bit mode and 7 in 8-bit mode, instead of alone next to code 0, left 9 and 7 ladders against 10 and 8, because the first unary steps next to code 0 then fail instead. It would also change what the bench measures, so it was not taken.
- itl2 of 8 and 15 left 9 and 10 ladders at tt and 7 and 8 at ss_1v70_0C, and took longer (117 and 93 s against 75 s at ss_1v70_0C).
- Device bypass, with the circuit read again by ``reset`` before the 8-bit sweep so that neither sweep starts from the other's device states, took 47 s against 72 s for the 10-bit sweep, whose levels agreed within 1 nA. The 8-bit levels drifted from -14 nA at u1 to +190 nA at u8 in both samples, one 8-bit point at tt was 643 uA wrong, and the repeated zero points saw none of it. The ``reset`` itself took 280 s. Bypass stays out.
 A longer largest step in the mode-change deck (40 ns against 10 ns) moved its recovery from 1.735 to 1.719 us and its vbc_core step from 2.130 to 2.149 mV at tt, so no transient deck's time step was changed.

The clean-clone ``.ci/run`` of commit 79f90b9 (empty HOME, with the specification's folder beside it) exited 0 in 38.6 minutes and 149.3 CPU-minutes. Its tests passed (548 passed, 3 listed misses) in 1.5 minutes on four workers, ragscale ended SIGNOFF OPEN with 29 of 30 spec items met and headroom on the pending list, its four fault entries were caught in 108 s, and ragscale_matrix ended SIGNOFF PASS in 1.8 minutes. The spec group took 2,042 s. Every figure equals that of the CI run of commit 7e4b776 except these: output_compliance 0.053127 and 0.068867 LSB at ss_1v70_0C and ff_1v90_70C against 0.053122 and 0.069381 LSB, function at ff_1v90_70C 0.1656 against 0.1666 LSB, vbp_drift 11.32, 12.58 and 13.15 uV against 11.36, 12.84 and 13.34 uV, and 8-bit power 0.1988 against 0.1987 mW. That machine ran the unchanged benches 1.3 to 1.7 times slower a run than the machine of the run of commit 7e4b776 (settling 5.8 to 6.6 against 3.9 to 4.4 minutes, model 1.8 to 2.4 against 1.1 to 1.4 minutes, linearity 1.0 to 1.9 against 0.7 to 1.4 minutes), so the totals of the two runs cannot be compared directly. The run times of its runs add up to 131 minutes, 64 of them linearity, 52 the three whole-circuit transient benches, 10.5 the model and 4.6 the four DC benches together, against 10.5 for the DC benches alone in the run of commit 7e4b776. The 30 minutes and 120 CPU-minutes are missed by 8.6 minutes and 29 CPU-minutes.

A second clean-clone ``.ci/run``, of commit 12395dd, whose circuit, benches and configuration equal those of commit 79f90b9, exited 0 in 40.4 minutes and 155.1 CPU-minutes on the same machine, with the same verdicts and a values.csv equal to the first run's line for line (spec group 2,100 s, tests 2.3 minutes). The two runs differ by 1.8 minutes of wall time with no change that touches a run.
