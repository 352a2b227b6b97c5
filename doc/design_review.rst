Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it by reading the plan and by calculating from the kit's model files. Each finding below changed the plan as stated, and no requirement was eased. The last two rows were found while the first circuit was built, and are kept here because they change the plan too.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - 8-bit to 10-bit mode, or the first clock after reset when reset cleared ext_on. The 768 extension units leave triode, their channel charge steps vbp by 50 to 75 mV, and a 16-unit diode at 4 uA recovers in 11 to 17 us. The system run fails function_typical, function and its 8-bit power.
     - serious
     - ext_on follows the mode pin, so leaving reset changes no power state. The PMOS diode is 64 units at 16 uA (128 units at 32 uA since the review of the drawn matrix). A mode change has a budgeted recovery of 5 us, and the system bench runs each mode from its own operating point.
     - system bench in the sign-off at every corner, one transient a mode, each from its own operating point (rows function_typical, function, power_10bit, power_8bit). modechange bench in the sign-off at every corner, own row modechange_recovery (at most 5 us).
   * - R2
     - ss, 1.7 V, 0 C, outp at 0.8 V with a regular-threshold switch and cascode. The on switch cannot conduct at a source of 0.85 V, vbc would have to sit near 0.05 V, and the units fall out of saturation.
     - serious
     - Cascodes and switches are pfet_01v8_lvt, units stay pfet_01v8 for matching.
     - headroom bench, own row headroom (at least 50 mV) at every corner. fullscale and compliance at every corner.
   * - R3
     - 8-bit code 255 to 10-bit code 255 at tt, with the extension cascode gates joined to the vbc that also drives the core cascodes. Charge sharing lifts vbc to about 1.3 V and outp falls toward zero for about 0.5 us.
     - serious
     - vbc_core is never switched. The extension cascode gates switch between vdd and vbc_ext, a replica of the vbc generator, break before make.
     - modechange bench in the sign-off at every corner, own row modechange_vbc_core (at most 10 mV), with the largest outp excursion in the first microsecond printed as outp_dip_up_lsb and outp_dip_down_lsb.
   * - R4
     - The whole-circuit transient of about 5000 devices waiting out a mode change would exceed the 30 minute limit of one run, and a layout fault caught by the linearity rows would rerun 48 runs.
     - serious with R1
     - The system bench runs two short transients, one a mode, of eight codes each. Mode-change recovery has its own bench. Faults aim at short benches only.
     - The measured CPU time of each bench is in the README, and CI runs the whole sign-off, transients included, on a clean clone.
   * - R5
     - Drivers crossing at vdd/2 leave both switches off, and the cascode node falls by tens of mV a transition.
     - minor
     - The driver crosses low: the falling gate is below 0.15 V before the rising gate passes 0.15 V.
     - settling bench in the sign-off at every corner, own row cascode_excursion (at most 50 mV). The driver's own testbench checks the crossing at three corners.
   * - R6
     - The settling bench measured only 511 to 512, not the 8-bit carries or the high-output carries.
     - minor
     - The settling bench runs 15 to 16, 511 to 512 and 1007 to 1008 in 10-bit mode and 127 to 128 in 8-bit mode, both directions.
     - settling row at every corner, worst time printed with its code.
   * - R7
     - The same 16 seeds are drawn at every corner, so the linearity rows see 16 draws, not 48.
     - minor
     - The statistics are stated for 16 draws. The 1.0 LSB stretch row can miss for an unlucky seed set.
     - linearity rows. The 1000-draw model target comes with the model.
   * - B1
     - The headroom bench at ss, 1.7 V, 0 C, outp at 0.8 V. With its gate at vss the on switch has a threshold of 0.62 V with body effect, not the 0.8 to 0.9 V that R2's fix assumed, so its source sits at 0.885 V and it is in triode by 177 mV whatever its size.
     - minor
     - None yet. The cascode stays saturated with 286 mV to spare and output_compliance is met, so the output resistance is not at risk. The fix is a driver whose on level sits about 0.3 V above vss, which puts the switch source near 1.0 V in saturation. A rail 175 mV below vbc_core met the row but stopped the linearity sweep from following its points, so it is not in the circuit yet.
     - headroom row, open and listed in signoff/pending.
   * - B2
     - A subcircuit call of more than about 98 ports in ngspice, with a node named like a parameter. The first matrix had 133 ports, and its vdd became the parameter vdd, which every sign-off deck defines, so every unit lost its supply.
     - serious
     - The matrix top level is written from the slot map with one output per logical cell and two cascode-gate nets, 71 ports. The slot, binary slot and dummy subcircuits stay hand-written.
     - A test of the netlist writer holds every generated subcircuit to 98 ports or fewer.
   * - B3
     - The whole sign-off on 8 cores. Each whole-circuit transient run holds about 3.7 GB, so six to eight of them at once exceed the 24 GB of the machine, and runs are ended for lack of memory. A mode-change corner alone takes over 90 minutes.
     - serious
     - The transient benches run without KLU, which took 26 Newton iterations a time point against 4 with the default solver, and are back in the sign-off. The sign-off runs at most four runs at once, and nothing runs beside it in CI.
     - The CPU table in the README, and the CI run on a clean clone.

Review of the first circuit
---------------------------

The first whole circuit was reviewed after it landed. Its schematics, netlists, benches, post scripts, tests, CI and documents were read, the leaf-cell decks were run, the measurement code was run on constructed waveforms, and whole-circuit runs were timed. Findings C are in the circuit, V in the verification and S in the simulation cost.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - C1
     - Full scale under mismatch and over the corners. One NMOS input device in weak inversion sets every current (2.5 % sigma at tt), and the 1:64 sinks have no cascode, so full scale moves by -0.8 % at ss_1v70_0C and +1.0 % at ff_1v90_70C.
     - serious
     - Every sink is a copy of the reference cell, a stack of four nfet_01v8 of W 2 um and L 20 um (11 times the former input area, gm/Id about 6.5 /V) under a wide-swing cascode whose gate comes from a replica stack. Full scale is 255.85 to 255.92 uA over the three corners on the extracted matrix, and its sigma under mismatch is 0.225 % at tt (16 samples), against 2.5 % before.
     - own rows full_scale_10bit_mismatch and full_scale_8bit_mismatch (each of 16 samples within the specification's 3 % at every corner, from the linearity bench), fullscale at every corner, and the function rows
   * - C2
     - The iref pole and the coupling of the vbc_ext step into iref lengthen the mode-change recovery.
     - minor
     - The cascoded sinks keep the vbc_ext step away from the reference gates, and iref and vbc_ext carry wire loads of 300 um each. iref now moves by at most 0.29 mV at a mode change, against about 1.2 mV, although its own pole is at 3.1 kHz with the larger stack.
     - modechange bench at every corner, which prints the iref excursion (iref_step_mv)
   * - C3
     - The four binary cascodes are all W/L 4/1.2 against their comment.
     - minor
     - Kept, and the comment corrected. The matrix bench on the extracted array puts the unit drains of weights 8, 4, 2 and 1 at 57, 102, 140 and 174 mV below a unary slot's, and those weights carry 0.12 to 0.26 % more than their share, about 0.025 LSB in all. One cascode size keeps the drawn binary slot the same as a unary one.
     - linearity rows, and matrix_weights on the extracted array in the matrix's own configuration
   * - C4
     - outn carries 118.6 nA from the 48 powered-down cells at ff_1v90_70C in 8-bit mode.
     - minor
     - Each extension cell has a clamp NMOS from its cascode drain to vss, on in 8-bit mode, so the off cascode's leakage goes to vss. outn at 8-bit full scale is 0.13 nA at ff_1v90_70C and 70 C. The clamp let outn leak back through the powered-down cells' switches at ff in 8-bit mode (0.84 LSB low at code 0). Each extension driver now has an enable from the extension gate that holds both switch gates at vdd in 8-bit mode, and rises only after the clamps let go. The system bench at ff_1v90_70C on the schematic then read 0.11 LSB.
     - own row zero_code_outn (at most 0.1 LSB at 70 C, both modes) at every corner, the function row, and the driver testbench (both gates high with the enable low, every corner)
   * - C5
     - ragscale_unit is defined in the bias and the matrix cell files.
     - minor
     - ragscale_unit has its own cell file, which the bias and the matrix call, and the bias's file keeps only ragscale_bias. The sign-off copies a called subcircuit into each caller's netlist, always from that one file.
     - tools/cellcheck.py in every build, and its tests, which reject a subcircuit defined in two cell files
   * - V1
     - The system figure fitted a line through the end codes, so a swapped output or half the gain read as 0 LSB.
     - serious
     - Each output is judged against code x 250 nA x the termination from a replica at the same corner, signed.
     - function_typical and function rows, and tests of system_post with swapped, inverted and halved traces
   * - V2
     - The settling figure never checked that the step happened, so flat or swapped outputs passed.
     - serious
     - Each step's size and sign is checked on both outputs before it is timed, and a wrong step fails the run.
     - settling row, and tests of settling_post with flat and reversed traces
   * - V3
     - Code bits had 50 ps edges through 1 kOhm and 20 fF.
     - serious
     - The code, mode and reset pins are driven by kit buffers.
     - system, settling and modechange benches
   * - V4
     - The tests never called the post scripts' main(), so no worst pick was tried in both orders and no bad file was fed.
     - serious
     - Tests call each main() with every worst pick in both orders, and with missing and garbled files.
     - the project's tests
   * - V5
     - The datasheet understated the headroom miss and left out the full-scale spread under mismatch.
     - serious
     - Both are stated in the datasheet and in signoff/pending.
     - datasheet, signoff/pending
   * - V6
     - Figures did not name their runs, make plots drew 2 samples, the crossings were neither run nor listed, and this document said the review was done by hand.
     - minor
     - Figures name their runs by commit and folder, make plots draws the 16 samples, the crossings are run once outside CI (make crossings) and recorded in the design notes, the matrix and core netlists are committed in tools/ and held to a fresh build by the sign-off's rebuilt check, and the wording is corrected.
     - README, datasheet, signoff/pending
   * - S1
     - KLU made the whole-circuit transients six times slower, so they had been moved out of CI.
     - serious
     - The transients run without KLU and are in the sign-off at every corner.
     - the sign-off in CI
   * - S2
     - Runs beside the sign-off made the kernel end runs for lack of memory.
     - serious
     - The sign-off runs at most four runs at once, and the tests run before it.
     - a CI run on a clean clone
   * - S3
     - The linearity sweep cost about 260 Newton iterations a point.
     - serious
     - The cause is the HSPICE compatibility mode, which solves each DC point from scratch through gmin stepping. The linearity deck leaves that mode once its netlist is read, so each point starts from the last. Every figure of two samples at tt was unchanged, and the bench's CPU time fell from 3 min 27 s to 1 min 17 s.
     - the CPU table in the README: the whole CI took 168 CPU-minutes, the linearity runs about 41 of them

Review of the drawn matrix
--------------------------

The circuit with the drawn matrix was reviewed after it landed. The Magic script, the extracted matrix netlist with its capacitors summed by the kind of net on each side, the decks, the post scripts, the sign-off files and the documents were read, the bias node's response to a code step was modelled from simulated figures, the whole CI was run on a clean clone, and the system deck was profiled. Findings D are in the drawn layout and the circuit, and E in the verification and its cost.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - D1
     - System bench at tt on the extracted array. The met3 vdd shield was cut at every tail strap and 59 of its 75 pieces floated, so the output tracks coupled about 204 fF into vbp in series through them. outp read 2.36 LSB short at code 1023 and the settling post refused the carries.
     - serious
     - The plane over each slot row runs unbroken around the tail straps, joins the side strips and the dummy plates, and has vias to the vdd lines and source rails between every pair of units, so all of its met3 is one net on vdd. The tracks' coupling into vbp fell to 9.95 fF (capacitance-only extraction of the layout of commit aa03765).
     - tests/test_layout.py fails on any floating net (Rfloat) and on any net that reaches neither a device nor a port in the built matrix's extraction; function_typical, function and settling on the extracted array in the sign-off
   * - D2
     - Mode change at tt on the extracted array. vbc_core and vbc_gate ran 0.14 um apart across every cascode band, 175 fF between them, and vbc_gate swings by 1.1 V, so vbc_core was kicked by 48.6 mV against 10 mV.
     - serious
     - A vdd line runs between the two gate lines in every band, and a vdd spine between every two bias spines. The extracted coupling is 7.7 fF (same extraction).
     - tests/test_layout.py fails on 30 fF or more between vbc_core and vbc_gate; modechange_vbc_core at every corner in the sign-off
   * - D3
     - The same bench with the shield tied by hand in the netlist read -0.458 LSB at code 1023 and a vbp drift of up to 49 uV, because the on switch is in triode and each cascode drain follows its output, and the 64-unit diode restores vbp over some 375 ns.
     - serious
     - The system bench prints vbp's drift at the end of each code against its operating point. The vbp diode has 128 units at 32 uA (restoring conductance 275 uS at tt against 138 uS, bias testbench on the schematic), 16 uA more bias current. A saturated switch on a stiff on level was not taken up, after the three attempts recorded in the design notes.
     - own row vbp_drift (at most 25 uV) at every corner; the bias testbench holds vbp's conductance to at least 240 uS at each corner; function_typical and function
   * - D4
     - Capacitance-only extraction hides the matrix's supply drop. vdd entered at one end of one spine, and the unit sources sat 0.3 to 0.9 mV below the pin, about 0.6 % of full scale.
     - minor
     - vdd is labelled at both ends of both vdd spines and the tied plane carries the supply over the units. A resistor estimate from the kit's sheet resistances puts the sources of the layout of commit aa03765 0.008 to 0.033 mV below the pin, -0.02 % of full scale and 0.003 LSB of INL.
     - design notes (supply drop); fullscale rows
   * - D5
     - The README, datasheet, design notes and pending list said that the shield was tied, that it cut the coupling to 34 fF, that each drain swings by 0.6 V and that the path into vbp was not found.
     - minor
     - Corrected from the new runs. Each drain moves by about 0.15 V over the output range, and the floating shield pieces were the path.
     - README, datasheet, signoff/pending
   * - E1
     - `.ci/run` on a clean clone took 146 minutes and 456 CPU-minutes and ended SIGNOFF FAIL, because the system and mode-change runs at ss_1v70_0C hit their 60-minute limit.
     - serious
     - A profile of the system deck put most of the time in factoring the 32,390-equation matrix. The transient benches run with KLU (factor 3.8 ms against 70 ms an iteration) and reach their operating point by source stepping, with reset held low and the behavioural pin sources stepping with the supplies. The mode-change deck reads the circuit again before its second run, so that operating point starts from nothing. The mode-change clock is written out as four pulses so that its breakpoints end with it.
     - the CPU table in the README, from the CI run of commit 80c8a7a on a clean clone (44.3 minutes, 158 CPU-minutes)

Review of the built specification
---------------------------------

The circuit was reviewed again once every row but headroom was met: the change since the review of the drawn matrix was read, a one-slot replica of the switch and an AC deck of the reference node were run, and the whole CI was run on a clean clone of commit 9acfd79 (40.2 minutes, 141.5 CPU-minutes). Findings F are in the circuit and its verification, and E2 in the cost.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - F1
     - The bias fault (vbp sink left at 64 copies) was aimed only at full_scale_10bit, a transistor row. model_agreement compares endpoint-normalised INL of one draw and stays near zero when every current halves, so no fault moved a figure of the model in CI.
     - serious
     - An own row holds the model's 10-bit full scale at tt to the specification's 3 % window, and a second fault entry of the same patch is aimed at it.
     - own row model_full_scale_10bit (model bench, tt, nominal) and its fault entry in the sign-off
   * - F2
     - Mode change to 10-bit at code 1023. Recovery was timed against the run's own last 200 ns, and any final level within 25 % passed, so a 2 LSB tail of 50 us read 2.29 us with outp 1.77 LSB short.
     - serious
     - Recovery is timed against code x 250 nA x the replica's termination within 0.5 LSB. A run whose outp moves by more than 0.1 LSB over its last microsecond gives no figure. The highest level after each change and the end error are printed.
     - tests/test_bench_figures.py feeds a slow tail and a moving end in either run through main(), and both fail; modechange_recovery at every corner
   * - F3
     - System bench at ff_1v90_70C, 8-bit mode: vbp rose monotonically to 20.3 uV against 25 uV.
     - serious
     - Source stepping left the operating point about 100 uV off on vbp, and the reference's 85 us pole dragged it back through the run (vbp hold bench, 200 us on the core alone). The transient decks converge their operating points at reltol 1e-4 with trtol 70, at about 4 % more CPU. system_post refuses a run whose vbp moves more than 5 uV further from its operating point over the last 100 ns.
     - vbp_drift and function at every corner; ``make vbp-hold``; tests of system_post with vbp still moving in either mode
   * - F4
     - outp at 0.8 V, every corner: the on switch is in triode (headroom -305, -177 and -456 mV), so each cascode drain follows its output by 0.12 to 0.32 V and every capacitance from the drains to a bias line becomes a code-dependent error.
     - serious
     - A fourth attempt put the switch gates on a rail from NMOS followers with capacitively coupled sinks, 160 to 176 mV below vbc_core, which tracks the lvt threshold. It met the row at every corner and kept the DC sweep's continuation, but its recovery from 67 falling gates, its 8-bit error of 0.32 LSB and a 10-bit operating point that source stepping could not reach ruled it out, and it was taken out. The row stays pending with the unchanged switch's figures. At the crossing ff_1v70_70C no on level gives both the switch and the cascode 50 mV.
     - headroom at every corner, on the pending list with its attempts; design notes (on level, fourth attempt)
   * - F5
     - The flow routes and times 287 cells with hold buffers, while Icarus and ngspice simulate Yosys's 169, and nothing ties the two.
     - minor
     - The flow bench writes the routed database as a netlist and runs the logic bench and the reset test on it in Icarus, and each routed bench must report as many checks as on the RTL.
     - own rows routed_bench and routed_reset (flow bench); tests of the routed figures on cut, empty and broken netlists
   * - F6
     - 8-bit power stretch missed by 1.5 uW (0.2015 mW), with the vbc_ext replica drawing 4 uA in 8-bit mode for nothing.
     - minor
     - The replica runs on 10 copies at 2.5 uA in both modes, with a longer diode that keeps vbc_ext within 1.1 mV of vbc_core, and nothing is switched, so iref sees no change of stack charge at a mode change.
     - power_8bit_stretch (stretch row); modechange_recovery and modechange_vbc_core at every corner; the bias testbench holds the offset and the bias current
   * - F7
     - Stale text: the bias notes gave a 1:64 ratio and 0.19 % of spread, one part in four missing 3 %, a reference pole of 3.1 kHz, and vbp restored within a fraction of a code period.
     - minor
     - Corrected from runs. An AC run of the core with the extracted matrix puts the reference's first pole at 1.87 kHz (85 us) and vbp's at 796 kHz (200 ns, about one code period), and the CI run of commit ed6b699 gives 0.27 % of full-scale spread.
     - ``make bias-poles``; design notes, datasheet, README
   * - E2
     - `.ci/run` on a clean clone of commit 9acfd79 took 40.2 minutes and 141.5 CPU-minutes, against the specification's aim of 30 minutes, and a later machine may have 2 cores.
     - serious
     - The DC sweeps change one driver a step and skip the plain Newton start (a linearity run from 112 to about 70 s of CPU), the DC benches skip the failing plain Newton start, and the transient decks save only what their post scripts read (22 to 27 % less CPU). Device bypass cut a linearity run to 39 s but held false points in three samples and was taken out. Memory a run barely fell, so the sign-off still runs four runs at once. The CI run of commit 7e4b776 took 34.0 minutes and 118.1 CPU-minutes, 4 minutes over the 30 minutes aimed at. A second cut factors the DC benches' operating points with KLU, sweeps compliance from point to point (85 to 27 s a run at tt), steps the system bench's codes within 1 fs (about 8 % fewer time points), runs the tests on four workers and starts the long own runs before the short ones. The CI run of commit 79f90b9 took 38.6 minutes and 149.3 CPU-minutes on a machine that ran the unchanged benches 1.3 to 1.7 times slower a run, 8.6 minutes and 29 CPU-minutes over the aim. The linearity runs are half of it, and their gmin fallbacks at the binary steps next to code 0 were not removed (design notes, CI time, second cut).
     - the CPU table in the README, from one CI run on a clean clone
