Design review
=============

The plan was read against the specification before any circuit was drawn, and a
second reading added three cases on injection efficiency, overrange and line timing
(rows 10 to 12). The first cut was then read at the corners and at crossings (rows 13 to
17), the changed headroom plan once more (rows 18 to 21), and the cascoded front end that
answers them by a reviewer who had only the specification and the change (rows 22 to 26).
The raised range was read the same way (rows 28 to 33), and so was the three-cycle
pre-charge that came out of the overrange work (rows 34 to 38).
Each finding gives the case that fails, how serious it is, what was done, and the run that
covers it. "Signoff run" means ``signoff run signoff/haibdi.toml`` and "crossings run"
means ``make crossings``; rows 1 to 12 cite the design of commit d9a1885, rows 13 to 26
that of commit 870e803 and rows 28 onwards that of commit 59bc8b1, where the drawn core
is simulated from its extraction. Where a later design changed a row's figure, the row
names that run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 22 10

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - 1
     - A hold capacitor joined for the last two cycles lets vint swing 1.31 V, below
       det_a, and the held step comes out 8 to 13 % short.
     - serious
     - The hold is pre-charged at 60 % of the window and joins vint two cycles later
       until the window ends, so vint's lowest point is the end of the window.
     - frame prints vint's lowest point before and after the join in each window:
       0.897 and 0.828 V (10 us), 1.201 and 0.830 V (64 us) at tt; 0.745 and 0.677 V
       (10 us), 1.077 and 0.642 V (64 us) at ff_hot (signoff run).
     - covered
   * - 2
     - With vrst fixed, the follower at ss_cold and the full scale at ff_hot cap low
       leave no common working range.
     - serious
     - vrst 1.85 V, follower of short 5 V PMOS with its body on its source. The
       follower's VSG is 0.99 V at ss, -20 C, 3.15 V (28 fingers; a one-off block deck,
       not kept in the project).
     - follower bench (the sf sweep): highest hold 2.11 V at ss_cold and 2.06 V at
       ss, -20 C, 3.15 V with low resistors, against vrst now 2.05 V; linearity at the
       crossings in doc/crossings.rst (crossings run, 870e803).
     - covered; the cap-low crossings miss INL and mismatch, listed
   * - 3
     - Weak-inversion injection devices put 50 to 120 fF on vint, so the two windows'
       full scales differ by 4 to 8 % at the cap corners.
     - serious
     - MNI 16/1 and MPI 12/1 in moderate inversion. The channel netlist lists the
       non-MIM capacitance device by device: 20.4 fF on vint and 9.8 fF on the hold,
       30 fF in all against 20 fF (a one-off operating point at tt).
     - linearity prints fs_mismatch_pct: 0.74 % at tt, 3.26 % at ff_hot (signoff run).
     - open at ff_hot, listed in signoff/pending
   * - 4
     - The detector-node pole lies at 5 to 8 MHz, so a 5 MHz loop has 44 to 58 deg at
       ff_hot.
     - serious
     - The OTA output capacitors (10.9 and 18 pF) put the crossings near 1.3 MHz.
     - stability: 77 and 70 deg at tt, 71 and 63 deg at ff_hot (signoff run). On the
       cascoded, extracted front end 69.7 and 63.7 deg at ff_hot (signoff run, 870e803)
       and 69.8 and 63.8 deg at ff, 85 C, 3.15 V (crossings run).
     - covered
   * - 5
     - A line beyond full scale rails ota_n, which slews back for longer than the
       0.3 us reset, so the next line is wrong too.
     - serious
     - ota_n's output is clamped by two diodes to det_a, about 2 V above it; ota_p has
       the mirror clamp. The overrange run shows the clamps are not enough.
     - ``make overrange`` (and the project rows overrange_hot_recovery and
       overrange_cold_recovery): dark line after +40 nA 4.7 % FS and after -40 nA
       65 % FS at tt, against 0.1 %.
     - open, listed in signoff/pending
   * - 6
     - A detector modelled as an ideal current source has no conductance, so the
       efficiency reads 1 by construction and ota_n's noise never reaches vint.
     - serious
     - Every testbench models the detector as a behavioural resistance of
       100 kOhm x (1 - 0.0316 dT), noiseless.
     - noise splits the input-referred noise by cell: ota_n alone gives 0.246 pA/rtHz
       at 10 kHz and tt (signoff run, scripts/noise_blocks.py). No run yet cuts the
       OTA's gain to show the efficiency fall.
     - covered at tt
   * - 7
     - A minimum transmission gate's channel charge changes by 0.8 fC over the swing,
       0.9 % of full scale on a small hold node, and splits differently in the two
       windows.
     - moderate
     - Hold node near 65 fF, half-size dummies on the sample switch.
     - frame at tt: opening the switch moved the hold 9.5 mV (10 us) and 14 mV (64 us)
       more at full scale than dark. The sample bench sweeps vint from 0.8 to 2.0 V with
       each window's capacitance: with the 0.42/0.5 gate and full-size dummies its INL
       share is 0.013 and 0.030 % at tt and at most 0.12 % at the crossings, its
       window share 0.23 % at tt (crossings run for the crossings).
     - covered; 0.03 % over the window budget, listed
   * - 8
     - No configuration runs the four extracted rows.
     - moderate
     - A drawn cell takes its layout key in signoff/haibdi.toml and gets its own
       analog configuration.
     - signoff run on 870e803: the models configuration clears the drawn cells'
       netlist key, so its benches read the extraction of ota_n, ota_p, inj and cint;
       each drawn cell has its own analog configuration (DRC, LVS, one block row).
     - covered
   * - 9
     - The sequencer in d_cosim draws no current, so the supply figure leaves out the
       logic.
     - moderate
     - The synthesised sequencer is built as the kit's 1.8 V cells, extracted from
       their layouts. A whole frame on it takes over 80 minutes a corner, so the frame
       bench runs the frame testbench on d_cosim and, at tt, the same channel on the
       cells to the end of the first line (benches/frame_supply.sp); supply_ua comes
       from that run and counts vddd's real current. The bench fails if the two
       sequencers switch the line more than 20 ns apart. ``make frame-gates`` runs the
       whole frame on the cells outside CI.
     - signoff run on d2f6a73, extracted core: 89.73 uA at tt, of which 6.50 uA on vddd, against
       83.24 uA for the same line on d_cosim; the two sequencers' edges 5.5 ns apart at
       the most.
     - covered at tt, the row's only corner
   * - 10
     - The efficiency as drain current over detector current is 1 at DC whatever the
       OTA does, so a loop with no gain passes.
     - serious
     - Efficiency is the change of MNI's drain current for a small detector step,
       over vref_a times the change of detector conductance, with vint held at 0.60 V.
     - injection: 1.000005 at tt, 0.99997 at ss_cold (signoff run).
     - fixed
   * - 11
     - A cold line beyond full scale drives ota_p to its rail, and the next 10 us line
       is lost.
     - serious
     - Confirmed: the dark line after a line at -40 nA is 65 % of full scale off.
       ota_p has a diode clamp, but the loop still pulls its output 0.25 V low, MPI
       then empties det_b into the reset, and only the blind detector refills it.
     - overrange run, cold line then dark line (``make overrange``).
     - open, listed in signoff/pending
   * - 12
     - At a speed change the line length has two readings, and a bench written to
       one of them passes while the chip uses the other.
     - moderate
     - The changing line keeps its old length, including its reset phase; the newly
       registered speed sets the length from the next window.
     - The logic bench (benches/logic_tb.sv around the channel model) checks both
       directions cycle by cycle and each line's length: 0 failures (signoff run).
     - fixed in the sequencer
   * - 13
     - At cap low the integrator runs out of range at every MOS corner: vint falls to
       0.63 V, the INL and the window mismatch are lost, and 45 fF of non-MIM and loop
       capacitance sits on the 0.2 pF window.
     - serious
     - Cascoded injection transistors whose gates follow the detector nodes, vrst
       2.05 V, the follower's current source in weak inversion, CF 5, CS 48, CH 3.
       The range at cap low now ends at 0.85 V, but the stacks leave saturation there
       and the non-MIM capacitance is still about 33 fF.
     - signoff run: inl_fast 0.34, 0.49 and 0.83 % (tt, ss_cold, ff_hot),
       full_scale_mismatch 1.22, 0.07 and 3.90 %; crossings run (doc/crossings.rst).
     - open, listed in signoff/pending
   * - 14
     - The loops' gain at 100 Hz falls to 57 to 63 dB at slow and cold, worst at
       3.45 V.
     - serious
     - Impact ionization in the PMOS output cascodes (31 nA of 3 uA at -20 C). Their L
       went from 2 um to 6 um (ota_n) and 3 um (ota_p).
     - ``signoff run`` on signoff/ota_n.toml and ota_p.toml, extracted: at least 79.9 dB
       (ota_n) and 80.2 dB (ota_p) at every corner and both supplies; at least 79.9 dB at
       the crossings (crossings run).
     - fixed
   * - 15
     - A line at twice full scale spoils the next dark line by 4.7 % (hot) and 65 to
       98 % (cold).
     - serious
     - Active clamps on vint (rows 18 and 22 to 26). The loops stay closed, but at
       ss_cold MNI's drain sits only 0.08 V above det_a and the clamped hot line still
       pushes it into its triode region.
     - signoff run: overrange_hot_recovery 0.19, 2.05 and 0.08 %, overrange_cold_recovery
       0.20, 0.57 and 0.07 %.
     - open, listed in signoff/pending
   * - 16
     - Opening the sample switch moves the hold 9.5 and 14 mV more at full scale than
       dark.
     - moderate
     - A minimum 0.42/0.5 transmission gate with full-size dummies, because most of the
       channel charge leaves on the hold side.
     - sample bench at tt (``signoff sim`` on a scratch configuration of the same cells,
       not kept): INL share 0.013 and 0.030 %, 0.23 % between the windows; crossings
       run.
     - INL met; the window share is 0.03 % over its budget, listed
   * - 17
     - The compensation capacitors take about 14,400 um2 of MIM for each column.
     - moderate
     - The MIM lies over each OTA's own devices.
     - ota_n 11,842 um2 and ota_p 12,481 um2 in all (``signoff run`` on their
       configurations).
     - fixed
   * - 18
     - A passive clamp cannot hold 40 nA at the range's edge and leak under 10 pA
       inside it.
     - serious
     - Active clamps: a sense device whose gate is on vint and whose source is on the
       cascode bias, a 0.26 uA pull-down or pull-up, and a clamp device whose gate sits
       at a rail inside the range.
     - clamp bench (project row clamp_leakage): 2.4 pA of change between 0.85 and
       2.05 V at every corner (signoff run); the clamps carry 1 nA at 0.68 to 0.78 V and
       at 2.15 to 2.27 V over the corners.
     - fixed
   * - 19
     - A 20 fF budget misses the mismatch row; 17 fF is needed.
     - serious
     - Not reached: about 33 fF on the first range. On the raised range 16.3 fF in
       mid-range and 18.0 fF at the range's bottom at tt (cell by cell in
       spice/haibdi.spice, de39797).
     - signoff run on 59bc8b1: full_scale_mismatch 0.67 % at ff_hot, the row the budget
       serves.
     - open for the budget, listed in signoff/pending; the row is met
   * - 20
     - vrst has no margin at either end, and a constant-gm bias at low resistance adds
       18 to 36 mV to the follower's VSG.
     - moderate
     - The follower runs at 10 uA, the least that settles the hold after a two-cycle
       pre-charge, with MF at 20 fingers. Its current still comes from the bias cell.
     - follower bench: the highest hold is 2.11 V at ss_cold and 2.06 V at ss, -20 C,
       3.15 V with low resistors, against vrst 2.05 V (crossings run). The level shifter
       of row 28 replaced this follower.
     - superseded by row 28
   * - 21
     - The gain row at the three corners cannot see the crossing where the gain is
       lost.
     - moderate
     - The locked dc_gain rows run at 3.15 and 3.45 V at every corner.
     - ``signoff run`` on signoff/ota_n.toml and ota_p.toml.
     - covered
   * - 22
     - With the first clamp sizing, INL at ff_hot is about 1.1 %, because both stacks
       leave saturation at 0.8 to 0.86 V (hand integration of C(v) on an idealized
       netlist).
     - serious
     - Confirmed on the channel. The bottom needs about 0.1 V more room than vrst,
       vref_a and the cascodes' saturation leave.
     - signoff run: inl_fast 0.83 % at ff_hot. On the raised range (rows 28 to 33)
       0.091 % at ff_hot (signoff run on 59bc8b1).
     - fixed by the raised range
   * - 23
     - The bottom sense PMOS draws its current from vcn and moves the cascode bias
       inside the range (C at 0.8 V 89 fF with it, 40 fF without).
     - serious
     - Its threshold moved down (1 nA at 0.72 V at tt, 0.78 V at ff_hot), so at the
       range's bottom the sense current is a small part of the pull-down's.
     - clamp bench: 2.4 pA of clamp current change over the range (signoff run).
     - mitigated; the C(v) run was not repeated
   * - 24
     - Recovery after an overrange line misses 0.1 %: gn moves 11 mV (ff_hot) and gp
       5.7 mV while clamped, and the 0.4 us reset is 3.3 loop time constants.
     - serious
     - Confirmed; the thresholds cannot follow xn and xp without the room of row 22.
       On the raised range the clamps hold the stacks saturated, and what is left is the
       loop's settling inside the reset (doc/failures.rst).
     - signoff run on 59bc8b1: 0.437 % (hot) and 0.147 % (cold) at ss_cold.
     - open, listed in signoff/pending
   * - 25
     - The plan did not say where the bottom sense PMOS's body goes; on vdd the clamp
       never engages.
     - moderate
     - The sense PMOS shares the follower's well, tied to vcn (cells/clamp.sch).
     - clamp bench thresholds at every corner (signoff run).
     - fixed
   * - 26
     - The full-scale mismatch has no margin left: the front end's mean C moves
       7.1 to 11.5 fF between tt and ff_hot.
     - moderate
     - Confirmed on the extracted core. The raised range flattened the capacitance on
       vint, and cint's two trim units centre the ratio.
     - signoff run: 3.90 % at ff_hot on 870e803, 0.67 % at ff_hot on 59bc8b1.
     - fixed by the raised range
   * - 27
     - An ``rst_n`` asserted inside a 64 us line opens the mode switch and closes the
       park switch on the same edge, the one case without an idle cycle between two
       switches on one node (CS). The same edge opens the sample switch and closes the
       reset switch on vint.
     - minor
     - Harmless, so the sequencer keeps its asynchronous reset. Every switch that
       closes on that edge (reset, park) ties its node to vrst, and so does every path
       through a switch still opening, so an overlap can only join nodes that are all
       being pulled to vrst. ``valid`` falls on the same edge, so the spoiled line is
       never read, and the first window opens three clock edges after the release.
     - The logic bench asserts ``rst_n`` at cycle 390 of a 64 us line with the sample
       closed and checks the reset values, that the next two 64 us lines run 694
       cycles and that the next lines' held outputs match known currents; the reset
       test asserts ``rst_n`` on the speed pin's sampling edge in both directions and
       at 200 random points (0 failures and 0 unknown outputs, signoff run).
     - harmless, shown
   * - 28
     - A 40 um level shifter with its drain on vdd puts 12.3 fF of overlap on the hold, which
       does not follow the MIM corner, spoils the window mismatch and couples vdd into
       the held level.
     - serious
     - The shifter MLS (40/0.5, own p-well over deep n-well, body on its source) has its
       drain on out, and one source at out feeds it and the PMOS follower.
     - hold_cap testbench (ac on the hold, CH removed, 1.0 to 2.4 V): 0.98, 1.17 and 0.93 fF
       at tt, ss_cold and ff_hot against 3 (signoff run), at most 2.46 fF at the
       crossings; full_scale_mismatch at most 0.67 % (signoff run) and 0.66 % (crossings
       run).
     - covered
   * - 29
     - ota_p has no working point at 3.15 V with its inputs at 2.90 V: the shared cascode
       bias puts its fold nodes near vdd less 1.0 V and the locked gain row fails.
     - serious
     - ota_p biases its own folding sources and cascodes (doc/failures.rst), so the fold
       nodes sit 0.29 V (ss_cold) to 0.56 V (ff_hot) under vdd (c372b2c).
     - ``signoff run signoff/ota_p.toml``: 80.2 dB at its worst, ss_cold at 3.15 V, and at
       least 79.8 dB at the crossings.
     - covered
   * - 30
     - The top leaves no room for the cold clamp: its threshold spread reaches into the
       first step at one end and lets MPC leave saturation before 40 nA is clamped at the
       other.
     - serious
     - Every source near det_b needs at most 0.15 V, MPI's drain sits at most 0.17 V under
       det_b, and vrst is 2.25 V. The cold comparator compares vint with the replica
       node sp rather than MPI's drain, because a cold clamp that sensed MPI's drain
       latched (doc/failures.rst).
     - clamp testbench: the cold clamp takes hold at 2.41 to 2.51 V over the corners and
       2.39 to 2.53 V over the crossings, over the range's top of 2.25 V; its current
       changes by at most 0.16 pA over the range (signoff run). The cap testbench puts
       MPC's saturation voltage at 0.150 V at 2.25 V and 0.154 V at 2.4 V at ff_hot.
     - covered; overrange_cold_recovery stays open for the loop's settling (row 24)
   * - 31
     - inj's locked points (0.8 V and 2.4 V) sit on the stacks' edges, so the row keeps
       failing and says nothing about the range the channel uses.
     - serious
     - MNI's drain follows a PTAT replica bias, the cascodes' saturation voltages are at most
       0.15 V inside the range, and MPC sits in its own well on xp, so both stacks stay
       saturated at the row's points.
     - cap testbench (``signoff run signoff/inj.toml``): xn sits 4.0 to 5.5 kT/q above det_a
       (4.5 to 5.4 inside the range, over 5 near the top because xn follows vint through
       MNC), det_b less xp is 0.10 to 0.17 V, MNC keeps 0.03 V over its saturation
       voltage at 0.8 V at ff_hot and at least 0.27 V from 1.04 V, and the row reads
       7.97 fF at ff_hot. At ff, 85 C, 3.45 V with high passives it reads 8.23 fF
       (crossings run).
     - covered at the corners; the crossing is listed in signoff/pending
   * - 32
     - The fallback (switching part of CH's bottom plate) would cost about 1.3 % of full
       scale per fF of level-dependent hold capacitance and put the follower back on the
       hold.
     - moderate
     - Not built: it was needed only if the shifter's sink fell short at its narrowest
       crossing.
     - follower testbench: the sink keeps 0.104 V over its saturation voltage at a hold of
       1.04 V at ss, -20 C, 3.15 V with low resistors and MIM (crossings run).
     - not needed
   * - 33
     - vblind ahead of vdd at power-up feeds about 28 uA a column into vdd through vint and
       the PMOS switches' wells.
     - moderate
     - The README states the order (vblind with vdd or after it), and the start-up testbench
       ramps vblind with vdd.
     - startup testbench: both detector nodes within 5 mV after 11.5 us at the worst
       (ss_cold, 1 us ramp, signoff run) and at most 11.1 us at the crossings.
     - covered
   * - 34
     - The plan's own currents (about 10 uA into out at ss, -20 C) would end the slew from
       the hot clamp's floor in about 160 ns, before a two-cycle pre-charge lets go, so
       either out's source is short at ss_cold or the 40 mV lift has another cause.
     - moderate
     - Measured, not estimated: in the overrange testbench at ss_cold out was still 255 mV
       short when the two-cycle pre-charge released the hold (a copy of the testbench
       that wrote its waveforms, 1649a95). The output source runs near 10 uA with high
       resistors at ss, -20 C (follower bench, crossings run), and the swing from the
       floor is larger than the plan's step.
     - overrange testbench, the hold's lift after a hot line: 41 mV at ss_cold with two
       cycles (1649a95), 0.02 mV with three (signoff run).
     - covered
   * - 35
     - The third cycle leaves only 30 to 65 ns of slack against the slew; mismatch in the
       weak-inversion source and sink, or a bus of 1.3 pF, could bring back a lift of
       about 30 mV.
     - moderate
     - The bus load was raised to 1.3 pF in one run at ss_cold: the lift stays under 1 mV.
       A mismatch run of sf in the overrange testbench was not made.
     - overrange testbench at ss_cold with 0.3 pF more on out (signoff sim on a one-off copy,
       59bc8b1): lift 0.62 mV, hot error 0.455 % against 0.437 % at 1 pF.
     - bus load covered; mismatch not run
   * - 36
     - No figure guards the lift, so a regression would pass CI.
     - minor
     - The project's overrange rows hold the dark line after a line at twice full scale of
       each sign at every corner (10 us window) to 0.1 %, and the testbench prints the
       hold's lift.
     - signoff run: overrange_hot_recovery and overrange_cold_recovery.
     - covered (both rows open for another cause, row 24)
   * - 37
     - The held level does not depend on the join cycle, so only the sequencer's testbench
       can catch counts left at the old values.
     - minor
     - The logic testbench checks the pre-charge at 60 to 62 (384 to 386), one idle cycle,
       and the sample from 64 (388) in both windows and across speed changes, and the
       fault sample_one_cycle_early (sample at 63) must fail it.
     - signoff run: logic_bench 0 failures; the fault is caught.
     - covered
   * - 38
     - The plan's 0.86 of the step at the join is now about 0.91; vint's lowest point before
       the join is still above the range's bottom at cap low.
     - minor
     - No change needed. The frame bench prints vint's lowest point before and after the join
       (row 1).
     - frame testbench at the three corners (signoff run).
     - covered
   * - 39
     - No document named det_a's and det_b's capacitance; the loops and channel figures
       assume 2 pF: more lowers the phase margins, less raises the recovery and mismatch
       figures.
     - minor
     - Datasheet and README state at most 2 pF each.
     - documents only
     - covered
