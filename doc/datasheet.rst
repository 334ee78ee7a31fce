haibdi column readout channel
=============================

haibdi reads one column of an uncooled microbolometer array. It holds an active and a
blind detector at their bench references by buffered direct injection, integrates the
difference of their currents on a MIM capacitor over a 10 us or 64 us window, and
drives the held result out through an NMOS level shifter and a PMOS source follower. A difference of 20 nA moves
``out`` down by 1 V in either window. It is built in SKY130 from the kit's 5 V MOS
(g5v0d10v5) on a 3.3 V supply, with a small sequencer in the kit's 1.8 V standard cells.

How it works
------------

The active detector sinks its 5 uA to ground through the NMOS injection transistor MNI,
and the blind detector sources its 5 uA from ``vblind`` through the PMOS injection
transistor MPI. Each injection gate is driven by a folded-cascode OTA that holds its
detector node at ``vref_a`` or ``vref_b``, and a cascode between each injection
transistor and the integration node keeps the loops from loading it. The two currents
cancel at the integration node ``vint``, so only their difference is integrated: a
warmer active detector has a lower resistance, sinks more current and pulls ``vint``
down.

In the 10 us window ``vint`` integrates on CF, and in the 64 us window the mode switch
adds CS. At 60 % of the window the hold capacitor CH is pre-charged to ``vrst`` and then
joined to ``vint`` until the window ends, so CH is part of each window's capacitance.
The sample switch then opens, the integrator is reset to ``vrst``, and the held level
goes down one NMOS VGS through a level shifter in its own p-well, whose drain rides on
``out`` so that it does not load the hold, and up again through the PMOS follower that
drives ``out`` while the next line integrates. A clamp cell keeps ``vint``
inside the range where both injection stacks stay saturated, so a line beyond full
scale does not open the loops.

The detector offsets are nulled outside this IP. A 3 mV offset across 100 kOhm is
already 30 nA, beyond full scale, so the chip trims each column's dark current, and the
testbenches do the same with the integrator held in reset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Kind
     - Level
     - Use
   * - vdd, vss
     - supply
     - 3.3 V (3.15 to 3.45 V)
     - analog blocks and switch drivers
   * - vddd
     - supply
     - 1.8 V (1.62 to 1.98 V)
     - sequencer and level-shifter inputs
   * - det_a
     - analog
     - held at vref_a
     - active detector, returned to vss; at most 2 pF
   * - det_b
     - analog
     - held at vref_b
     - blind detector, fed from vblind (from 3.4 V, set by the column trim); at most 2 pF
   * - vref_a, vref_b
     - reference
     - 0.50 V, 2.90 V
     - detector node references
   * - vrst
     - reference
     - 2.25 V
     - integrator reset and hold pre-charge level
   * - clk
     - 1.8 V input
     - 10 MHz
     - line timing
   * - rst_n
     - 1.8 V input
     - active low
     - sequencer reset, asynchronous
   * - speed
     - 1.8 V input
     - 0 or 1
     - 0 selects the 10 us window, 1 the 64 us window
   * - out
     - analog output
     - about 2.65 V dark, 1 V lower at full scale
     - drives the column bus, 1 pF
   * - valid
     - 1.8 V output
     - high while out holds a settled sample
     - for the column multiplexer

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - vdd
     - 3.15 to 3.45 V
   * - vddd
     - 1.62 to 1.98 V
   * - Die temperature
     - -20 to 85 C
   * - Detectors
     - 100 kOhm with a TCR of -3.16 %/K, biased at 5 uA, held at 25 C
   * - Capacitance on det_a and det_b
     - at most 2 pF each (the column line). Every testbench behind this datasheet's
       figures that leaves det_a and det_b free loads each with 2 pF; the others hold
       them with sources or leave them out.
   * - Full scale
     - 20 nA of difference current after the column trim
   * - Load on out
     - 1 pF

Timing of a line
----------------

Everything is counted in cycles of the 10 MHz clock. The window runs from the opening of
the reset switch to the opening of the sample switch. The line's own window sets its
length, and ``speed`` is registered as the reset phase starts and takes effect from the
next window, so the line during which ``speed`` changes keeps its old length.

.. list-table::
   :header-rows: 1

   * - Event (cycle from the window's start)
     - 10 us window
     - 64 us window
   * - pre-charge of the hold, three cycles
     - 60 to 62
     - 384 to 386
   * - sample switch closed (hold joined to vint)
     - 64 to 99
     - 388 to 639
   * - window ends, sample opens
     - 100
     - 640
   * - integrator reset
     - 101 to 103
     - 641 to 693
   * - line length
     - 104 cycles (10.4 us, 480 lines in 5 ms)
     - 694 cycles (69.4 us, 480 lines in 33.3 ms)
   * - valid
     - from 5 cycles after the window ends until the next pre-charge
     - from 5 cycles after the window ends until the next pre-charge

One idle cycle separates every pair of switches that share a node (sample and reset on
``vint``, pre-charge and sample on the hold, mode and park on CS). After ``rst_n`` is
asserted the integrator is held in reset, the sample and pre-charge switches are open
and the 10 us window is selected. The first window opens on the third rising clock edge
after ``rst_n`` is released.

Performance
-----------

Every row of the specification and the project's own rows are listed below, with the
figure at tt, the worst of the three corners (tt at 3.3 V and 27 C, ss_cold at 3.15 V and
-20 C with high resistors and capacitors, ff_hot at 3.45 V and 85 C with low ones), the
source and the run that made it. "Extracted core" means that ota_n, ota_p, inj and cint
were simulated from their extracted layout (capacitance only) and the other cells from
their schematics. The supply current counts vdd and vddd over the first line after
the release, with the sequencer as the kit's 1.8 V cells at transistor level (extracted
from their layouts), so vddd carries the logic's own current; the rest of the frame
testbench runs the sequencer in Icarus. Noise is an estimate from ``.noise`` with the
channel integrating, because ngspice has no periodic noise analysis.

.. include:: datasheet_rows.rst

The rows are held at the three corners unless the table names one. The supply row is
held at tt only, where the specification states it. Over the first line of the frame
testbench, with the sequencer in Icarus, the channel draws 94.6 uA at tt, 62.1 uA at
ss_cold and 154.7 uA at ff_hot (signoff run on 59bc8b1, extracted core), so a chip that
places many columns must budget for the fast, hot case. The bias cell's current follows
its resistor, so the channel's current rises with low resistors.

The kit's MIM unit moves by +18.7 % at cap high and -16.5 % at cap low (a one-off deck
on the kit's MIM model), so the full scale moves from 0.849 V at ss_cold to 1.151 V at
ff_hot. The two windows share CF and CH, so their mismatch stays well inside the 2 %
row. It too grows as det_a's capacitance falls: the active loop's settling after the
reset, described below, leaves a gain error in the 10 us window and one 6.4 times
smaller in the 64 us window.

Both overrange rows, the project's own, are not met. A dark line that follows a line at
twice full scale reads up to 0.44 % (hot) and 0.15 % (cold) of full scale away from one
that follows a dark line, at ss_cold (signoff run on 59bc8b1, extracted core). The
active loop has only the 300 ns reset to settle the detector's step from the previous
line and the move of MNI's drain as ``vint`` comes back from the clamp, and it settles
with a time constant of about 130 ns at ss_cold (a one-off copy of the overrange
testbench on 1649a95, extracted core). A dark line after an in-range full-scale line is
0.18 % (tt) and 0.22 % (ss_cold) off for the same reason (the same signoff run). These
figures hold with 2 pF on each detector node. They grow as det_a's capacitance falls,
because the same kick from ``vint``'s return through the injection stack then moves
det_a further. The attempts are listed in ``doc/failures.rst``, and the rows stay in
``signoff/pending``.

Curves
------

.. figure:: frame_tt.png

   Frame testbench at tt: ``out`` and ``vint`` over 10 us lines and then 64 us lines,
   dark and full scale (``make frame``).

.. figure:: transfer.png

   Transfer curve and INL in each window: 101 levels on the channel model with the
   parameters of the model bench at tt, and the linearity bench's six levels on the
   transistors (``make records``).

.. figure:: noise.png

   Input-referred current noise with the channel integrating, a ``.noise`` estimate
   (noise bench at tt, ``make datasheet``).

.. figure:: loop_gain.png

   Loop gain and phase of the active and blind injection loops, vint at 2.25 V
   (stability bench at tt, ``make datasheet``).

.. figure:: frame_model.png

   A frame of 480 lines on the channel model, 10 us lines and then 64 us lines after a
   speed change (``make records``).

.. figure:: layout.png

   The drawn core: ota_n, ota_p, inj and cint (``make layout-png``).

The model
---------

``model/haibdi_model.sv`` is a real-number model of the channel that instantiates the
RTL sequencer. Its parameters come from block simulations of the transistors at the
same corner (the bench ``model``): the capacitance at ``vint`` in each window with the
hold open and joined, the hold's own capacitance, both loops' efficiency and the leakage
on ``vint`` at ten levels, the follower's transfer, the sample switch's step in each
window, and the clamp levels. The same bench then runs the model and the transistors on
the same dark and full-scale lines, and the row ``model_agreement`` compares the two
full scales. The records too long for CI, the 101-level transfer curve and the frame of
480 lines, run on the model (``make records``), and their results are in
``doc/model_transfer.txt`` and ``doc/model_frame.txt``.

With the parameters of the model bench at tt (signoff run on 59bc8b1), the model's
10 us window has an INL of 0.048 % of full scale against 0.050 % on the extracted core, and
the two INL curves differ by at most 0.024 % of full scale at the linearity bench's six
levels (0.040 %, 0.054 % and 0.036 % in the 64 us window, ``make records``).

Logic
-----

The sequencer (``rtl/haibdi_seq.sv``) is checked by a self-checking testbench around the
channel model and by a reset test with unknown inputs before the first reset, both in
Icarus (the bench ``logic``), and it goes through the kit's stock OpenROAD flow on
sky130hd at a slow (ss, -40 C, 1.60 V) and a fast (ff, 100 C, 1.95 V) corner with a 5 %
derate (the bench ``flow``). The kit has no fast view at the 1.98 V of the channel's
fast corner, so 1.95 V is the closest one.
