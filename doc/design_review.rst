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
     - sf sweep at ss_cold and linearity at the crossings have no run in CI yet.
     - not yet covered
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
     - stability: 77 and 70 deg at tt, 71 and 63 deg at ff_hot (signoff run). The
       fast, hot, low-supply crossing has no run yet.
     - rows met; crossing not yet covered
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
     - frame at tt: opening the switch moves the hold 9.5 mV (10 us) and 14 mV (64 us)
       more at full scale than dark, against the plan's 1 mV.
     - open, listed in signoff/pending
   * - 8
     - No configuration runs the four extracted rows.
     - moderate
     - A drawn cell takes its layout key in signoff/haibdi.toml and gets its own
       analog configuration.
     - none yet: the core is not drawn.
     - not yet covered
   * - 9
     - The sequencer in d_cosim draws no current, so the supply figure leaves out the
       logic.
     - moderate
     - The README's supply figure says so.
     - frame supply_ua 78.0 uA at tt, analog blocks and level shifters only.
     - stated; the gate-level run is not built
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
     - tests/seq_tb.sv checks both directions cycle by cycle (``make test-logic``).
       The logic bench around the channel model is not built yet.
     - fixed in the sequencer
