Design failures
===============

Each entry is a failure seen in simulation, its cause and its fix. Figures are
schematic figures at tt unless stated. "Signoff run" means ``signoff run
signoff/haibdi.toml`` and "channel run" means ``signoff sim signoff/haibdi.toml BENCH
--corner tt,ss_cold,ff_hot``, both on the design of the commit named. Extracted means the
drawn core (ota_n, ota_p, inj, cint) was simulated from its extraction. Runs called
one-off were decks made while diagnosing and not kept in the project; runs called
scratch were made on a prototype netlist of the cascoded front end before it was built
as cells.

Rows still missed
-----------------

Each open row lists its attempts with the figure each gave. A row stays in
signoff/pending until it is met.

overrange_hot_recovery and overrange_cold_recovery (limit 0.1 % FS)
   Attempt 1, the first cut with two-diode clamps on both OTA outputs: 4.7 % after a
   line at +40 nA and 65 % after a line at -40 nA (``make overrange`` at tt). In the
   cold line vint rose to det_b, MPI went into its triode region and ota_p pulled its
   gate 0.25 V low; the hot line did the same on det_a with a smaller swing.
   Attempt 2, active clamps on vint on the scratch netlist (sense device on the cascode
   bias, pull-down, clamp device): 0.16 % (hot) and 0.5 % (cold) at tt.
   Attempt 3, the clamps' thresholds lowered to keep them out of the range, with the
   follower at 6 uA: 1.7 % and 0.26 % at tt, 3.4 % and 1.1 % at ss_cold. The follower,
   still slewing when the pre-charge released the hold, lifted it by up to 10 mV.
   Attempt 4, the follower at 10 uA, the drawn core extracted (signoff run, 870e803):
   0.19 % and 0.20 % at tt, 2.05 % and 0.57 % at ss_cold, 0.08 % and 0.07 % at ff_hot.
   At ss_cold MNI's drain sits only 0.08 V above det_a, so the clamped line pushes it
   into the triode region, gn rises 5 mV, and the 0.4 us reset is too short for the loop
   to take it back.
   Attempt 5, the raised range (vrst 2.25 V, the level shifter, both clamps centred
   between the range and the stacks): 0.245 % and 0.134 % at tt, 2.01 % and 0.158 % at
   ss_cold, 0.096 % and 0.076 % at ff_hot (channel run of the overrange testbench on
   1649a95, extracted). When the next window opened, det_a still sat 0.30 mV (tt) and
   0.68 mV (ss_cold) above its reference, and at ss_cold the released hold came up
   41 mV high, because out was still slewing up from the clamp's floor when the
   two-cycle pre-charge let go.
   Attempt 6, MNI at 20/1 instead of 5/0.5, so that its drain moves its gate less
   (signoff sim on a one-off configuration with inj as a schematic, not kept): 0.16 % and 0.12 % at tt,
   0.33 % and 0.14 % at ss_cold with the pre-charge of attempt 7. Its replica in the
   clamp cell at the same size moved the cascode bias and put xn at 1.2 V, so the
   clamp would need a new replica for a gain of about a third.
   Attempt 7, three cycles of pre-charge (kept): 0.244 % and 0.139 % at tt, 0.458 % and
   0.169 % at ss_cold, 0.063 % and 0.081 % at ff_hot (signoff run, de39797). The hold's
   lift is gone (0.06 mV at ss_cold). With ota_n at seven MIM units, for its phase
   margin at a crossing (below), the rows read 0.305 % and 0.144 % at tt, 0.437 % and
   0.147 % at ss_cold, 0.011 % and 0.102 % at ff_hot (signoff run, 59bc8b1).
   What is left is the active loop's settling. The line's detector step comes 150 ns
   before the window opens, and xn returns by 27 to 31 mV when the reset lifts vint, so
   ota_n has to move gn by 4 to 5 mV inside the 300 ns reset, and det_a decays with
   about 75 ns at tt and 130 ns at ss_cold (a one-off copy of the overrange testbench
   that wrote its waveforms, 1649a95). A dark line after an in-range full-scale line is already
   0.14 % (tt) and 0.24 % (ss_cold) away from one after a dark line (signoff run,
   de39797). Reaching 0.1 % after twice full scale needs about 1.4 times the loop's
   bandwidth at ss_cold, and the loop's second pole (MNI's transconductance over the
   column's 2 pF, near 6.4 MHz) leaves no room for it inside the 60 deg margin, which
   already needed a seventh compensation unit at ss, -20 C with low passives.
   Every front-end device's VDS less VDSAT was printed with vint at 0.85 V (the hot
   clamp's floor) and at 2.25 V, at tt, ss_cold and ff, 85 C, 3.45 V with high passives
   (an operating point on the schematic cells, one-off deck, 59bc8b1). Of the devices
   meant to be saturated, the injection transistors sit nearest the edge: MNI keeps
   0.031 V (VDS 0.093 V against 0.063 V) at ss_cold with vint at 0.85 V, and MPI 0.040 V
   at 2.25 V. MNI at L = 0.5 um so near its knee is why its drain moves its gate (attempt
   6). The devices under zero are the bias cell's start-up stack and pull-down, ota_p's
   triode top and the clamp comparators' loads and replicas, which sit at a rail while
   the clamps are off. Both rows stay open.

inj vint_capacitance at a crossing (block row, limit 8 fF)
   The row is met at its three corners (7.97 fF at ff_hot), but at ff, 85 C, 3.45 V with
   high resistors and MIM it reads 8.23 fF at its 0.8 V point (crossings run, 59bc8b1).
   MNC keeps only 0.037 V over its saturation voltage there (0.145 V), so part of xn's
   node reaches vint. Found in that run; no attempt at it is recorded yet.

Non-MIM capacitance on vint and the hold (the plan's budget, 17 fF)
   Attempt 1, the first range with the drawn cells' wiring: about 33 fF at tt (cell by
   cell, 870e803). Attempt 2, the raised range with cint redrawn and the level shifter:
   16.8 fF at 1.65 V at tt (a one-off deck of each cell alone, 7ff7eb4). Attempt 3, MPC in
   its own well and the clamps recentred: 18.0, 16.3 and 16.6 fF at 1.04, 1.65 and 2.25 V
   at tt, and 19.6 fF at 1.04 V at ss_cold (the same deck, de39797). The bottom of the
   range is over because the loops' load rises there (the front end's share is 11.2 fF
   against 9.4 fF in mid-range), and the wire estimates between cells (2 fF against
   1 fF) and the switches (2.1 fF against 1.5 fF) are over their shares. The rows the
   budget serves are met with room: the capacitance span on vint is at most 2.9 fF, the
   window mismatch at most 0.67 % and the 10 us INL at most 0.091 % (signoff run,
   59bc8b1).

Fixed
-----

inl_fast and full_scale_mismatch on the raised range
   Four attempts on the first range are kept below. On the raised range (vrst 2.25 V,
   the level shifter, cascodes at L = 0.6 um) with cint at CF 5, CS 48 the rows read
   0.80 % at ff_hot and 2.53 % at ss_cold (signoff sim of the linearity testbench on
   a8a7437, extracted). With CF 6, CS 52 and two 2.0 um trim units they read 0.465 % and
   1.00 % at ff_hot, with the capacitance span on vint still 11.8 fF there (7ff7eb4).
   With MPC in its own well on xp and both clamps' thresholds centred, the span is 1.5
   to 2.4 fF and the rows read 0.074 % (ff_hot) and 0.69 % (ss_cold) at their worst
   (signoff run, de39797), and 0.091 % and 0.67 %, both at ff_hot, with ota_n's seventh
   MIM unit (59bc8b1).

inl_fast on the first range (limit 0.5 % FS)
   Attempt 1, the first cut: 0.26 % at tt, 1.37 % at ff_hot (signoff run, d9a1885).
   vint fell to 0.68 V at cap low, where MNI leaves saturation.
   Attempt 2, cascoded injection on a scratch netlist, vrst 2.0 V, clamps at the first
   sizing: 0.29 % at tt, 3.79 % at ff_hot. The bottom clamp's threshold sat near 0.85 V,
   inside the range at cap low.
   Attempt 3, the clamps moved out of the range, the follower at 10 uA and vrst 2.05 V
   (channel run on the cells of a3ac122, schematic): 0.36 % at tt, 0.56 % at ss_cold,
   0.63 % at ff_hot. The first 4 nA step came out 2 to 3.5 % short in every corner and
   the last one 5 % short at ff_hot.
   Attempt 4, the drawn core extracted, CH in its own column and CF 5, CS 48 (signoff
   run, 870e803): 0.34 % at tt, 0.49 % at ss_cold, 0.83 % at ff_hot. The range at cap
   low runs from 2.05 V down to 0.85 V, and both ends lie where the cascode stacks start
   to leave saturation, so the capacitance on vint rises there.

full_scale_mismatch on the first range (limit 2 %)
   Attempt 1, CF of 5 and CS of 60 units of 18 fF, MPI at L = 0.5 um: 2.4 % at tt (frame
   at tt). Attempt 2, CF of 4 and CS of 55 units of 19.1 fF: 2.16 % at tt (linearity at
   tt). Attempt 3, MPI at L = 1 um and MNI at W = 16 um, CF 5 and CS 55: 0.74 % at tt,
   3.26 % at ff_hot (signoff run, d9a1885). About 45 fF of non-MIM and loop capacitance
   did not follow the MIM corner.
   Attempt 4, cascoded injection and CF 6, CS 54, CH 3 (channel run, a3ac122,
   schematic): 1.34 % at tt, 0.03 % at ss_cold, 4.05 % at ff_hot.
   Attempt 5, the drawn core extracted, CF 5, CS 48, CH 3 (signoff run, 870e803): 1.22 %
   at tt, 0.07 % at ss_cold, 3.90 % at ff_hot. About 40 fF of non-MIM capacitance on vint
   and the hold, the drawn cells' wiring included, does not follow the MIM corner, so
   the ratio moves 3.9 % between the cap corners; one CS unit moves it by 1.7 %, too
   coarse to centre the spread, and no unit count puts all three corners inside 2 %.

inj vint_capacitance (block row, limit 8 fF)
   Attempt 1, the first cut's MNI 16/1 and MPI 12/1: 14.3 fF at 0.8 V (cap bench at tt,
   schematic). Attempt 2, the cascodes MNC 4/1 and MPC 8/1: 16.1 fF at 0.8 V and 7.8 fF
   at 2.0 V (schematic), 18.8 and 10.2 fF extracted (``signoff sim signoff/inj.toml cap``,
   a3ac122). At 0.8 V MNC is in its triode region and vint sees MNI's drain through it.
   Attempt 3, cascodes of 2/0.5 to 8/0.5 with the bias follower resized: 12 to 26 fF at
   0.8 V over the corners (schematic, one-off runs). A single MNI of 6/1 with the PMOS
   cascode alone gave 6.9 fF at tt but 13.6 fF at ff_hot, and put 13 to 48 fF of loop
   load on vint, so it was not taken. The cascodes keep the channel's rows closer to
   their limits than a cell that meets this row, so the row stays open.
   On the raised range the stacks were redrawn smaller (below, "Injection stack's first
   drawing"), and the row is met.

Active loop's margin with low passives
   On the raised range, at ss, -20 C, 3.15 V with low resistors and MIM (more bias
   current and less compensation, so the loop crosses higher), the active loop's phase
   margin read 59.9 deg (crossings run on de39797). ota_n's compensation has seven
   MIM units now instead of six, 12.7 pF on gn: 64.5 deg there on the schematic cells
   against 60.9 deg with six (one-off configuration, not kept), and the figures of the
   crossings run on 59bc8b1 in doc/crossings.rst.

Model records on a rounded top level
   ``make records`` stopped with "the transistors' levels lie outside the model's
   curve": the linearity testbench gives its steps to six digits, so its top level came
   to 20.000005 nA against the model's 20 nA (make records on de39797). The comparison
   now lets a level stand a part in 10^4 of the span past either end, and a test covers
   it.

Clamp testbench's cascode copy
   The clamp testbench read the ceiling on a copy of MPC 4 um wide after MPC went to
   3.5 um; the cap testbench's copy had been updated, the clamp testbench's had not, and
   the ceiling read 4 mV high at ss_cold (signoff sim of the clamp testbench, 2bead54).
   Both testbenches now include one copy, benches/cascode_probes.spice.

ota_p's fold nodes on the shared cascode bias
   With the blind node at 2.90 V, ota_p drives MPI's gate near 2.1 V, and its PMOS output
   cascodes took vbpc from the bias cell, about vdd less 2.1 V, which put the fold nodes
   near vdd less 0.95 V. The gain row read 55.4 dB at ff_hot, 3.15 V, extracted (gain
   bench on 5217e78): M7 had 0.21 V across it against a saturation voltage of 0.38 V.
   ota_p now biases its own folding sources and cascodes (cells/ota_p.sch): the folding
   sources take their gate from an internal diode at a quarter of the bias cell's PMOS
   density, which halves their saturation voltage to 0.31 V at ff_hot, and a triode
   device over a replica of the cascode sets the cascode gate. A first trial with the
   cascodes at 12/3 left M7 0.04 V short of saturation with the output at 2.25 V on
   3.15 V; at 24/3 it keeps 0.12 V there. The fold nodes then sit 0.29 V (ss_cold) to
   0.56 V (ff_hot) under vdd, about 1.8 times the folding sources' saturation voltage,
   and the row reads 80.2 dB at its worst (``signoff run signoff/ota_p.toml`` on c372b2c).
   The drawn cell first had two high-voltage n-wells 1.9 um apart (Magic's nwell.2a and
   nwell.8); M15 moved to 2.3 um.

Level shifter's p-well junction
   The kit's p-well to deep n-well diode model has a series resistance of 0.9 nOhm per
   um2 of area, so a junction of the shifter's real area (117 um2) gave a conductance
   of 2e11 S, left microamps of error on the shifter's source and moved it by 67 mV
   (follower bench at tt, schematic, work before 734092a). cells/sf.sch gives the diode
   an area of 1e-6 and carries the junction as 146 um of edge, within 3 % of the real
   junction's capacitance from 1.5 to 3 V.

Level shifter and follower line
   With plain L = 2 um devices for the shifter's sink and the output source, the chain's
   departure from a straight line over 1.04 to 2.25 V was 0.115 % at tt and 0.158 % at
   ss_cold against 0.1 %: the sink's current rises once its drain falls under about
   0.3 V, and the source's output conductance adds to it. Both are self-cascoded now.
   The output source at L = 2 um also lost 0.96 uA (6 %) to impact ionisation at ff_hot
   with 1.95 V across it (0.23 % there), so its devices are 4 um long, and MF at L =
   0.5 um bowed the transfer by 0.5 mV, so it is 1 um long. The chain now departs from a
   line by 0.036 to 0.048 % (follower bench, corners and the ss, -20 C, 3.15 V, low
   resistor crossing, schematic, 734092a to fb3a96a). A half-width copy for MF's current
   spread it three times over the corners; two 4/16 units in series replaced it.

Shifter's gate on the hold
   With MLS at 80/1 the shifter's gate put 1.72 fF on the hold at 1.0 V at ss_cold,
   because the sink's knee costs the shifter gain at the bottom (hold_cap bench, scratch
   configuration). MLS at 40/0.5 has 60 mV less VGS and half the area: 0.33 fF at ss_cold
   and 0.61 fF at 1.0 V at the ss, -20 C, 3.15 V, low-resistor crossing, 0.32 fF from
   1.04 V up (fb3a96a). Three more sink sizes gave 0.735, 0.642 and 0.50 fF at that
   point; the last ran the sink under 3 uA, so it was not taken.

Sample-switch dummies on the small hold
   The smallest dummies the kit allows (0.42/0.5) hold a whole channel charge while the
   switch leaves about half of its own on the hold, so they took 2 fF of the hold's 3 fF
   and gave a step INL of 0.17 to 0.19 % at ss_cold (sample and hold_cap benches,
   scratch configuration). sh has no dummies now: the step's INL share is 0.037 to
   0.086 % and its window share 0.037 to 0.078 % over the corners and the crossing
   (f045a22).

Hold lifted after the pre-charge
   With the output source at 12 uA, out was still slewing when the pre-charge released
   the hold, and MLS's 12 fF of overlap to out dragged the hold up by up to 80 mV at
   ss_cold, depending on the previous line (follower bench, its pre-charge case). The
   source now runs at 18 times its reference branch, 19 uA at tt, and the lift differs by
   at most 2.15 mV between a full-scale and a dark previous line (fb3a96a). An MLS drain
   on a fast copy of out reached the same at 15 uA but put 0.58 to 0.69 fF of gate on
   the hold inside the range, so it was not kept.

Injection stack's first drawing
   The first extraction of the smaller stacks read 9.71 fF against 8, with 2.2 fF of
   wiring and a 24/0.5 MNI (``signoff run signoff/inj.toml`` before 127f6ad). The vint and
   xn strips are local interconnect only now, the rows sit closer, and MNI is two
   fingers of 5/0.5: 7.97 fF at ff_hot (127f6ad).

Replica fingers of another width
   The cascode biases copy MNI, MNC, MPI and MPC at a known density. Written as
   multi-finger devices of another total width, the copies sat 42 mV apart in threshold
   (a 16 um PMOS against a 32 um one, because the models bin by total width), and the
   copy carried 3.9 uA instead of 2.5. Every replica is now one finger of the device it
   copies.

Clamps that latch
   A cold clamp that sensed MPI's drain and drew from it latched, and so did a hot clamp
   that sensed MNI's drain and fed it (5 uA at 1.04 V, clamp bench). The comparators now
   compare vint with the replica nodes sn and sp. At ff, 85 C, 3.15 V the cold
   comparator's 1/4 loads dropped 1.7 V and moved its threshold to 2.08 V (2.1 uA drawn
   at 2.25 V); 8/1 loads and half the tail current mended it.

Injection testbench under the raised floor
   With the raised range the injection testbench still held vint at 0.60 V, below the
   NMOS stack's floor of 0.80 V, where MNC has no drain headroom and the hot clamp feeds
   MNI's drain: 0.013 to 0.041 (injection bench on 3d1a9ef's cells, extracted). The
   testbench now holds vint at 1.00 V, under the lowest point the frame reaches at any
   corner: 1.0000 at every corner (signoff sim on a8a7437).

Model table under the hot clamp
   With the model bench's lowest level at 0.95 V, the hot clamp at ff_hot (it takes
   hold at 0.98 V) carried the step, and the bench stopped on an active-side
   efficiency of 0.14 there (model bench at ff_hot on a8a7437). The tables start at
   1.0 V now.

cint's wiring for the raised range
   cint's extraction put 9.6 fF on vint and 6.2 fF on the hold, of which about 4 and 3
   fF did not scale with the unit count (``signoff run signoff/cint.toml`` on 0f97439).
   CF now fills one column from ring to ring, so vint leaves through the north ring with
   no track along the array, and the hold leaves east between two dummies: 0.92 fF on
   vint and 0.90 fF on the hold that does not scale, against 1.5 fF a unit (extraction
   of scratch copies from 5 to 8 CF and 2 to 4 CH units, 6d4df21). A first drawing with
   1.0 um gaps and no cuts in the bottom-plate sheet gave a ratio error of 2.40 % at
   ff_hot, because the fast side kept more wiring per unit than CS once the CS wiring
   dropped; 1.6 um gaps with the sheet cut under the vint and hold jumpers give 0.58 to
   0.92 %. 1.5 um gaps broke Magic's capm.11 rule at the cuts.

Gate-level sequencer skipping states
   The sequencer as the kit's 1.8 V cells, simulated alone against the RTL in Icarus on
   the same inputs (one-off decks, not kept), skipped counter states. With ngspice's
   default trtol of 7 the first step after a clock edge can jump over a flip-flop's
   switching. spice/seq_gates.spice sets trtol to 1, the value ngspice takes by itself
   when d_cosim is in the deck, and KLU for the cells' 8000 equations.

Frame testbench on the gate-level sequencer
   With the sequencer as extracted standard cells, the frame testbench ran over 80
   minutes a corner at tt, ss_cold and ff_hot and was stopped unfinished (signoff sim
   of the frame testbench on spice/seq_gates.spice, the run that ``make frame-gates``
   makes), against about 5 minutes with d_cosim. Scratch decks of the first 5 us at tt
   (signoff sim on b71ada3 with the extracted core, not kept) show why: the cells add
   6563 of the deck's 7872 equations, because each of their 1222 transistors carries the
   kit's body resistor network, a Newton iteration costs 13 ms against 1.1 ms on d_cosim, and the
   clocked cells take 156 s against 5 s. Fix: the frame bench (scripts/frame_bench.py)
   runs the frame testbench on d_cosim and, at tt, benches/frame_supply.sp beside it, the
   same channel on the cells from two cycles before the release to the end of the first
   line, which gives the supply row with the logic's own current on vddd. The first cut
   ran that deck at every corner: 13 minutes at tt and ss_cold, and at ff_hot it was
   stopped by signoff's 30-minute limit (signoff run on 539ac27, extracted core), so it
   runs at tt, the supply row's only corner. The bench fails when the two sequencers
   switch the first line's switches more than 20 ns apart. ``make frame-gates`` still
   runs the whole frame on the cells, outside CI.

Frame bench's edge comparison
   The first cut of the frame bench failed at tt with the two sequencers 30298 ns apart
   (signoff sim of the frame bench at tt on the working tree before 539ac27). The d_cosim
   bridges start low and raise the reset switch at 53 ns, so the first rising edge of
   rst_l was read there, while the cells start with it high and gave the close after the
   first line. Fix: both decks count the edges from two cycles before the first line;
   they then agree within 5.5 ns (signoff run on d2f6a73).

Clamp fault on the sense device
   The first cut of the clamp fault drew the low clamp's sense device MSA 5 um wide
   instead of 0.5 um and was not caught: the clamp row read 2.4 pA and the low threshold
   0.77 V, against 0.78 V unpatched, still below the range's 0.85 V edge (signoff sim of
   the clamp bench at tt on a patched copy and the signoff run on 539ac27, both on the
   DC sweep of the time, extracted core). The threshold follows the reference follower's
   output vcn far more than the sense device's width. Fix: the fault shortens the
   follower's current source MFAS from 8 um to 0.8 um, which raises vcn and puts the low
   threshold at 1.75 V at tt.

Co-simulator path with capitals in the command benches
   .ci/run in a clone under a folder named by mktemp (capitals in its name) hung on the
   frame bench at ff_hot and failed it at tt: ngspice lowercases the d_cosim model's
   sim_args, quoted or not, so the sequencer's vvp was not found and the bridges never
   switched (CI on fbba36f, stopped). signoff links its own decks' co-simulators into each
   run folder by a lowercase name; the command benches' deck composition did not, and
   the earlier CI clones sat under lowercase paths. Fix: scripts/ngspice_run.py links
   each d_cosim file into the run folder the same way, for the frame and model benches.

Looser tolerances on the gate-level sequencer
   To shorten the cells' run, scratch decks of the first 6.5 us of a line at tt with
   trtol 3 or 7, reltol 3e-3 or chgtol 1e-13 ran 25 to 45 % faster than with trtol 1
   alone, but none of them closed the pre-charge switch: the counter lost states
   (signoff sim of each deck with the extracted core, run side by side, not kept). benches/frame_supply.sp keeps
   trtol 1 and ngspice's default tolerances, and the frame bench compares its switch
   edges with the d_cosim run's.

Clamp testbench's DC sweep
   The clamp bench swept vint from 0.45 to 2.55 V in 5 mV steps, and ngspice needed
   dynamic gmin stepping at every one of the 421 points (its run log), 6 to 10 minutes a
   corner, most of the clamp fault's time in CI. The sweep's thresholds also moved with
   its step: 0.78 V at 5 mV and 0.72 V at 10 mV for the low clamp at tt (signoff run on
   240cf5f and a scratch deck, extracted core). Fix: a transient ramp of vint over the same range in 1 s
   (2.1 V/s), 6 s a corner. It reads 2.40 pA of leakage change and 0.72 and 2.22 V at tt,
   as the sweep in 10 mV steps does, and a ramp ten times faster reads 0.4 pA apart
   (scratch decks at tt with the extracted core, not kept).

Model capacitance table too coarse at the bottom
   The first cut of the channel model took its tables at six levels from 0.85 to 2.05
   V and gave a 10 us INL of 1.1 % FS at tt against 0.34 % on the transistors (the
   model's transfer curve on scratch parameters). The capacitance at vint rises from
   119 fF at 1.1 V to 140 fF at 0.85 V, and a straight line between 1.09 and 0.85 V put
   that rise inside the range. The tables now have ten levels from 0.75 V, five of them
   below 1.0 V.

Model held flat below its lowest level
   With the lowest level at 0.85 V, the 64 us full scale at ff_hot came out 3.8 % under
   the transistors (model bench at ff_hot on a scratch configuration). The hold falls to
   0.80 V there, and the follower's table was held flat beyond its end, so the model's
   output stopped at 1.627 V. The levels now reach 0.75 V and the end segments carry on
   beyond the table.

Charge sharing at the join on the local capacitance
   With the levels down to 0.75 V, the 10 us full scale at ff_hot came out 3.1 % over
   the transistors (the same bench). vint jumps from 0.87 to 1.29 V when the hold joins
   it (frame testbench at ff_hot), and the model shared the charge on the capacitance at
   the lowest point, 135 fF where the mean over the jump is about 114 fF. The model now
   takes each side's mean capacitance over its own swing, and the three corners agree
   within 0.45 % (the same bench's blocks, with the model rerun on them).

OTA outputs on the wrong injection gates
   The first whole-channel run integrated nothing, with vblind trimmed down to 1.85
   V. The channel netlist passed the front end's ports as gn gn gp gp, so each OTA
   drove the other side's gate. Fixed to gn gp gn gp.

MIM multiplier ignored
   A one-off loop-gain deck at tt gave 6 MHz and 5 deg on the blind side. The kit's
   MIM model has no MF parameter, so the 10.9 pF compensation capacitor was one 1.8
   pF unit. The schematics use the kit symbol, which writes m as well.

Noise of the folding devices
   A one-off noise deck on the first OTAs gave 0.46 pA/rtHz at 10 kHz, with ota_n's
   NMOS folding sinks at L = 8 um (0.18 pA/rtHz each) as the largest part. The NMOS
   unit became 4/16 and the PMOS unit 4/8, so every current source runs at a high
   overdrive and low gm: 0.37 pA/rtHz at tt and 0.38 at ff_hot (signoff run).

Cascode bias headroom
   With the first cascode biases the folding sinks and mirror sources sat 0.05 V
   from saturation (one-off operating point of the front end at tt). Longer diodes
   in the bias cell moved vbnc to 1.8 V and vbpc to vdd - 2.1 V, leaving 0.2 to 0.3
   V of margin at tt.

Output follower's current source
   The shared PMOS unit saturates at 0.46 V (one-off operating point of the bias
   cell), too much for the 0.3 V left below vdd at ss_cold. The follower now makes
   its own gate voltage with an 8/2 diode fed by one NMOS unit.

Loop load and line-to-line memory on vint
   The injection loops load vint like a capacitor of gds over the loop's crossing
   frequency: 43 fF at 1.3 V and 300 fF at 0.6 V with MPI at L = 0.5 um (one-off ac
   run of the front end at 10 kHz). In linearity at tt a line after a 16 nA line
   came out 1.7 % off because the loop had not settled in the 0.3 us reset. MPI at L
   = 1 um and MNI at W = 16 um halve the load (25 fF in all at 1.3 V, junctions
   included), and the same case is then inside the 0.26 % INL.

Pre-charge of one cycle
   With the follower on the hold, one cycle of pre-charge leaves the follower still
   slewing, and its gate charge lifts the released hold by 5 to 50 mV (a one-off
   sample-and-hold deck at tt, ss_cold and ff_hot, not kept in the project). The
   sequencer now pre-charges for two cycles.

Operating point of the whole channel
   The first frame run at tt failed its operating point (singular matrix at gp),
   because the sequencer's outputs are unknown before the first clock edge and the
   switches sit half on. The channel testbenches start from zero with uic, with
   rst_n held low, so the bias starts as it would at power-up.

Start-up figure for a slow ramp
   With a 1 ms ramp (startup at tt) the detector nodes settle before the supply
   reaches 90 %, which gave a negative time. Settling before that point now counts
   as zero.

OTA gain at slow and cold on a high supply
   The gain benches gave 60.1 dB for ota_n at ss, -20 C, 3.45 V (84.8 dB at tt; signoff sim on a scratch
   configuration of the first cut's cells, not kept). The
   output's conductance there was 100 nS against 1.8 nS at tt: the PMOS output cascode,
   at L = 2 um with 1.4 V across it, lost 31 nA of its 3 uA to impact ionization (one-off
   operating point). Both OTAs' PMOS cascodes are longer now, 6 um in ota_n and 3 um in
   ota_p: 82 dB and 80.7 dB at that crossing (same scratch runs). ota_p at 6 um lost phase margin at ff_hot
   (59.7 deg), so it stays at 3 um (62 deg there, stability bench on the first cut's
   front end).

Loop load on vint, second step
   The front end's admittance at vint (one-off ac run at 10 kHz, loops closed) was 23 to
   34 fF between 1.0 and 2.0 V and 35 to 60 fF at 0.7 to 0.8 V, half of it the loops'
   load. Cascodes on both injection transistors, whose gates follow the detector nodes,
   brought it to 8 to 13 fF between 1.0 and 2.0 V on the scratch netlist.

Cascode bias of the blind side
   An NMOS follower on det_b set MPC's gate, and the body effect of that follower put MPI's
   drain anywhere from 0.13 to 0.34 V below det_b over the corners (scratch runs), leaving
   no room for the top clamp at ff_hot. A PMOS follower on gp, at MPI's own current
   density, copies det_b, and a PMOS diode below it sets vcp, so the drain now sits 0.13 to
   0.28 V below det_b (cap bench, extracted, a3ac122).

Follower slewing into the released hold
   At 6 uA the follower was still rising when the two-cycle pre-charge released the
   hold, and its gate charge lifted the hold by up to 10 mV at ss_cold after a
   full-scale line (scratch overrange run). 10 uA, with MF at 20 fingers to keep its VSG,
   settles in time; the follower keeps 2.11 V of headroom at ss_cold (follower bench, signoff
   sim on a scratch configuration) and 2.06 V with low resistors (crossings run, 870e803).

Sample-switch charge injection
   With a 0.84/0.5 transmission gate and half-size dummies, opening the sample switch
   moved the hold 14.7 mV at 0.8 V and 2.3 mV at 2.0 V in the 10 us window, 21.8 and
   2.7 mV in the 64 us window (sample bench at tt, signoff sim on a scratch configuration
   of the same cells, not kept). Most of the channel charge leaves on
   the hold side, so full-size dummies cancel better. A minimum 0.42/0.5 gate with
   full-size dummies leaves 0.013 % and 0.030 % of INL and 0.23 % between the windows.

Hold coupled to vint in the drawn array
   With CH among the CF units and its track beside vint's, the extracted cint coupled
   vint to the hold by 1.8 fF and cs to the hold by 0.9 fF. The held output then moved
   with the next line's integration: 34 mV between a dark line read during a full-scale
   line and one read during a cold line (overrange channel run on the extracted core of
   a3ac122, 22 mV of it the full-scale line's pull). CH now sits in a column of its own east of the array,
   between dummies, and the extraction shows no coupling from vint and 0.04 fF from cs.

Drawn cells simulated from their schematics
   The models configuration named the drawn cells' layouts but kept [library]'s
   netlist, so its benches still read the schematics. Each drawn cell now clears the
   netlist key, and the runs read the extraction (each bench's cells.spice holds the
   extracted wiring).

Gate of the top sense device on vint
   A 2/0.5 sense device on the top clamp conducts partly at the dark level, and its gate
   capacitance compressed the first 4 nA step by 3 % (scratch linearity). It is a
   minimum 0.42/0.5 device now.
