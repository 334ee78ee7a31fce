Design failures
===============

Each entry is a failure seen in simulation, its cause and its fix. Figures are
schematic figures at tt unless stated; "signoff run" means ``signoff run
signoff/haibdi.toml`` on the design of commit d9a1885. Runs called one-off were
decks made while diagnosing and not kept in the project.

Rows still missed
-----------------

Each open row lists its attempts with the figure each gave. A row stays in
signoff/pending until it is met.

inl_fast (limit 0.5 % FS)
   Attempt 1, the first cut: 0.26 % at tt, 1.37 % at ff_hot (signoff run). At cap
   low the full scale is 1.14 V and vint falls to 0.68 V (frame at ff_hot, signoff
   run), where MNI leaves saturation and the loop's load on vint grows, so the last
   4 nA step comes out 9 % short. Not yet worked on at the corner.

full_scale_mismatch (limit 2 %)
   Attempt 1, CF of 5 and CS of 60 units of 18 fF, MPI at L = 0.5 um: full scales of
   0.952 and 0.975 V, 2.4 % at tt (frame at tt). Attempt 2, CF of 4 and CS of 55
   units of 19.1 fF: 2.16 % at tt (linearity at tt). The loops' load on vint, 43 fF at
   1.3 V (one-off ac run), was not counted when the units were chosen. Attempt 3, MPI
   at L = 1 um and MNI at W = 16 um, CF of 5 and CS of 55 units of 19.1 fF: 0.74 % at
   tt, 3.26 % at ff_hot (signoff run). About 45 fF of the 10 us total is not MIM, so
   at cap low (MIM 17 % down) the two totals no longer scale together. A non-MIM part
   of the same share on the slow capacitor, or less non-MIM capacitance on vint, is
   the next step. Attempts 1 and 2 aimed at tt only; attempt 3 is the first figure at
   ff_hot.

overrange_hot_recovery and overrange_cold_recovery (limit 0.1 % FS)
   Attempt 1, the first cut with two-diode clamps on both OTA outputs: 4.7 % after a
   line at +40 nA and 65 % after a line at -40 nA (``make overrange`` at tt). In the
   cold line vint rises to det_b, MPI goes into its triode region and ota_p pulls
   its gate 0.25 V low to keep the current. When reset lifts the integrator back to
   1.85 V, MPI, still overdriven, empties the 2 pF on det_b into the reset switch;
   det_b ends 0.13 V low and only the blind detector's 5 uA can refill it, which the
   next window sees as a 1 V step. The hot line does the same on det_a with a
   smaller swing. The diode clamps sit about 2 V from the detector node and never
   conduct here.

Fixed
-----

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
