Design review
=============

The plan was read against the specification before any circuit was drawn, and a
second reading added three cases on injection efficiency, overrange and line timing
(rows 10 to 12). The first cut was then read at the corners and at crossings (rows 13 to
17), the changed headroom plan once more (rows 18 to 21), and the cascoded front end that
answers them by a reviewer who had only the specification and the change (rows 22 to 26).
Each finding gives the case that fails, how serious it is, what was done, and the run that
covers it. "Signoff run" means ``signoff run signoff/haibdi.toml`` and "crossings run"
means ``make crossings``; rows 1 to 12 cite the design of commit d9a1885 and rows 13 to 26
that of commit 870e803, where the drawn core is simulated from its extraction.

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
     - Not reached: about 33 fF, cell by cell in spice/haibdi.spice.
     - signoff run, full_scale_mismatch as in row 13.
     - open, listed in signoff/pending
   * - 20
     - vrst has no margin at either end, and a constant-gm bias at low resistance adds
       18 to 36 mV to the follower's VSG.
     - moderate
     - The follower runs at 10 uA, the least that settles the hold after a two-cycle
       pre-charge, with MF at 20 fingers. Its current still comes from the bias cell.
     - follower bench: the highest hold is 2.11 V at ss_cold and 2.06 V at ss, -20 C,
       3.15 V with low resistors, against vrst 2.05 V (crossings run).
     - met with 10 mV to spare; the current's source is listed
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
     - signoff run: inl_fast 0.83 % at ff_hot.
     - open, listed in signoff/pending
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
     - signoff run, as row 15.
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
     - Confirmed on the extracted core.
     - signoff run: 3.90 % at ff_hot.
     - open, listed in signoff/pending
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
