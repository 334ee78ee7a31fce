# haibdi

haibdi is one column of the readout of an uncooled microbolometer array, in SKY130 with
the kit's 5 V MOS on a 3.3 V supply. It holds an active and a blind detector at their
references with buffered direct injection, integrates the difference of their currents
on a MIM capacitor over a 10 us or 64 us window, and drives the held result out through
a PMOS follower: 20 nA of difference current moves the output by 1 V.

## Block diagram

```
 vblind ─[blind 100k]─ det_b ─┬─────────── MPI ── xp ── MPC ──┐
                              │             │ gp         │ vcp │
           vref_b ─(+)ota_p(−)┴─────────────┘            │     │
                                                           │     vint ─┬─ CF ─ vss
                                 clamp: cascode biases ────┤           ├─ mode ─ CS ─ vss   (park: CS to vrst)
                                 and vint clamps on xn, xp ┤           ├─ reset ─ vrst
                                                           │           └─ sample ─ hold ─┬─ CH ─ vss
           vref_a ─(+)ota_n(−)┬─────────────┐            │ vcn │                      ├─ pre-charge ─ vrst
                              │             │ gn         │     │                      └─ NMOS level shifter ─ PMOS follower ─ out
   vss ─[active 100k]─ det_a ─┴─────────── MNI ── xn ── MNC ──┘

 clk, rst_n, speed ─ sequencer (1.8 V) ─ 5 level shifters ─ reset, pre-charge, sample, mode, park
```

The active detector sinks its current through MNI and the blind detector sources its
current through MPI, so the two 5 uA currents cancel at vint and only the difference is
integrated. Each injection transistor has a cascode (MNC, MPC) between it and vint. The
clamp cell biases the cascode gates from replicas of the stacks on a PTAT reference, so
MNI's drain sits 4 to 5.5 kT/q above det_a and MPI's drain 0.10 to 0.17 V under det_b, and
its two comparators keep vint inside the range where both stacks stay saturated when a
line goes beyond full scale. The held level goes down one NMOS VGS through a level
shifter on an isolated p-well, whose drain rides on out so that it does not load the
hold, and a PMOS follower drives it out. A warmer active detector pulls vint down, so
`out` falls by 1 V at full scale from about 2.64 V dark.

| Port | Use |
|---|---|
| vdd, vss | 3.3 V analog supply (3.15 to 3.45 V) |
| vddd | 1.8 V logic supply for the sequencer and level-shifter inputs |
| det_a, det_b | active and blind detector nodes, at most 2 pF each (the column line) |
| vref_a, vref_b | detector references, 0.50 V and 2.90 V |
| vrst | integrator reset and hold pre-charge level, 2.25 V |
| clk, rst_n, speed | 10 MHz line clock, active-low reset, window select (0: 10 us, 1: 64 us) |
| out | held output, drives 1 pF |
| valid | high while `out` holds a settled sample |

The blind detector's bias, vblind, is not a pin of the channel: the bench sets it near
3.40 V and trims it as the column trim would. It may sit above vdd at 3.15 V, but it must
come up with vdd or after it, because ahead of vdd it would feed vdd through vint and
the wells of the PMOS switches.

The drawn core is ota_n, ota_p, inj and cint, each from one Magic script under layout/.
CH sits in a column of its own beside the CF and CS array, so neither vint nor cs couples
into the held sample.

![the drawn core: ota_n, ota_p, inj and cint (make layout-png)](doc/layout.png)

## Results

These are the rows of the specification and the project's own rows, from `signoff run
signoff/haibdi.toml` on the design of commit 59bc8b1 (21 December 2026), with 2 pF on
each detector node, the drawn core (ota_n, ota_p, inj, cint) simulated from its
extraction (capacitance only) and the other cells from their schematics. A row is held
at tt, ss_cold and ff_hot unless the table says tt only. The verdict of that run is
SIGNOFF OPEN: every failing item stands in signoff/pending. doc/datasheet.rst carries the
same rows, generated from the run's values.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| full_scale_typical (tt only) | 0.95 to 1.05 V | 0.987 V | | extracted core, frame | met |
| full_scale | 0.80 to 1.20 V | 0.987 V | 0.849 V ss_cold, 1.151 V ff_hot | extracted core, frame | met |
| supply_current (tt only) | at most 120 uA | 101.1 uA | | extracted core and the sequencer's cells, frame | met |
| injection_efficiency | at least 0.99 | 1.0000 | 1.0000 ss_cold | extracted core, injection | met |
| offset_sigma_active (tt, 30 samples) | at most 3 mV | 1.57 mV | | extracted core, offset | met |
| offset_sigma_blind (tt, 30 samples) | at most 3 mV | 0.99 mV | | extracted core, offset | met |
| noise | at most 0.5 pA/rtHz | 0.376 | 0.386 ff_hot | extracted core, noise (.noise estimate) | met |
| inl_fast | at most 0.5 % FS | 0.050 % | 0.091 % ff_hot | extracted core, linearity | met |
| inl_slow | at most 0.5 % FS | 0.054 % | 0.077 % ff_hot | extracted core, linearity | met |
| full_scale_mismatch | at most 2 % | 0.03 % | 0.67 % ff_hot | extracted core, linearity | met |
| phase_margin_active | at least 60 deg | 74.7 deg | 68.6 deg ff_hot | extracted core, stability | met |
| phase_margin_blind | at least 60 deg | 69.7 deg | 62.8 deg ff_hot | extracted core, stability | met |
| startup (1 us and 1 ms ramps) | at most 50 us | 7.6 us | 11.5 us ss_cold | extracted core, startup | met |
| model_agreement | at most 2 % | 0.30 % | 0.72 % ff_hot | model against extracted core, model | met |
| logic_bench (tt only) | 0 failures | 0 | | RTL and model in Icarus, logic | met |
| logic_reset (tt only) | 0 unknown outputs | 0 | | RTL and model in Icarus, logic | met |
| setup_slack_slow, setup_slack_fast (tt only) | at least 0 ns | 77.7 ns, 79.2 ns | | OpenROAD flow, flow | met |
| hold_slack_slow, hold_slack_fast (tt only) | at least 0 ns | 0.61 ns, 0.28 ns | | OpenROAD flow, flow | met |
| route_violations (tt only) | 0 | 0 | | OpenROAD flow, flow | met |
| offset_sigma_active_stretch (stretch) | at most 1.5 mV | 1.57 mV | | extracted core, offset | missed |
| offset_sigma_blind_stretch (stretch) | at most 1.5 mV | 0.99 mV | | extracted core, offset | met |
| noise_stretch (stretch) | at most 0.3 pA/rtHz | 0.376 | 0.386 ff_hot | extracted core, noise | missed |
| overrange_hot_recovery (project) | at most 0.1 % FS | 0.305 % | 0.437 % ss_cold | extracted core, overrange | missed |
| overrange_cold_recovery (project) | at most 0.1 % FS | 0.144 % | 0.147 % ss_cold | extracted core, overrange | missed |
| clamp_leakage (project) | at most 10 pA | 0.044 pA | 0.159 pA ss_cold | extracted core, clamp | met |
| vint_capacitance_span (project) | at most 4 fF | 2.20 fF | 2.88 fF ss_cold | extracted core, model | met |
| hold_capacitance (project) | at most 3 fF | 0.98 fF | 1.17 fF ss_cold | schematic cells, hold_cap | met |

The model bench sets the real-number model's parameters from block simulations at each
corner and runs model and transistors on the same lines; its full-scale error is 0.30 %
at tt, 0.26 % at ss_cold and 0.72 % at ff_hot (the worse window each time). The flow
times the sequencer at the kit's ss, -40 C, 1.60 V and ff, 100 C, 1.95 V views with a 5 %
derate. The kit has no fast view at 1.98 V, the channel's fast logic supply.

The drawn cells carry one locked row each in their own configuration, which also runs
Magic's and KLayout's DRC and an LVS match (``signoff run signoff/CELL.toml`` on 59bc8b1,
every one SIGNOFF PASS with zero DRC errors and an LVS match):

| Configuration | Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|---|
| ota_n | dc_gain at 3.15 and 3.45 V | at least 60 dB | 83.2 dB | 79.1 dB ff_hot, 3.45 V | met |
| ota_p | dc_gain at 3.15 and 3.45 V | at least 60 dB | 82.7 dB | 80.2 dB ss_cold, 3.15 V | met |
| inj | vint_capacitance | at most 8 fF | 7.50 fF | 7.97 fF ff_hot | met |
| cint | ratio_error | at most 1.5 % | 0.71 % | 0.87 % ff_hot | met |

The supply figure counts vdd and vddd over the first line after the release, with the
sequencer as the kit's 1.8 V cells at transistor level, extracted from their layouts, so
that vddd carries the logic's own current. A whole frame on the cells takes over 80
minutes a corner (runs stopped unfinished), so the frame bench (scripts/frame_bench.py)
runs the frame testbench with the sequencer in Icarus through d_cosim for the full scale
and the plot, and at tt, the supply row's only corner, the same channel on the cells
from two cycles before the release to the end of the first line
(benches/frame_supply.sp); it fails if the two sequencers switch that line more than 20
ns apart. In the signoff run on 59bc8b1 (extracted core) that line drew 101.10 uA at tt,
of which 6.53 uA on vddd, against 94.57 uA for the same line with d_cosim (94.58 uA for
the second line), and the two sequencers switched it 5.5 ns apart at the most. `make
frame-gates` runs the whole frame on the cells, outside CI. The noise testbench also
splits the input-referred noise by cell. The rows' behaviour at the crossings of the
specification's ranges, which CI does not run, is recorded in doc/crossings.rst.

What is missing, and why, is listed in signoff/pending, which CI prints. The design
failures met so far are in doc/failures.rst and the review of the plan and of each change
in doc/design_review.rst.

## Running it

The project needs `signoff`, the sign-off command installed on this machine. Only
SIGNOFF PASS, its last line, counts as signed off. It also uses ngspice 45 with
XSPICE d_cosim, Icarus Verilog, Yosys, xschem, Magic, netgen and KLayout, the kit's
stock OpenROAD flow under `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python 3
with pytest and matplotlib, which the make targets install with pip.

```
make check        # what CI runs: build, tests, signoff run on each configuration, pending list
make frame        # the frame bench at tt, and doc/frame_tt.png of out, vint and valid
make logic        # the sequencer's testbench around the model and the reset test, in Icarus
make flow         # the stock OpenROAD flow on the sequencer, slow and fast corners
make records      # the model's transfer curve and a frame of 480 lines (not in CI)
make datasheet    # doc/datasheet_rows.rst and the noise and loop-gain plots from a signoff run
make model-params # model/typical.args from the model bench at tt, for the logic bench
make crossings    # each block's shortest bench and the linearity at the crossings (not in CI)
make layout-png   # doc/layout.png of the drawn core, with KLayout's Python module
```

`make layouts` runs the four Magic scripts under layout/ into build/layout/.
`make overrange` runs the overrange testbench at tt: a dark line after a line at twice
full scale, hot and then cold. `make test` runs the Python tests.

The planted faults are patches under tests/faults/, applied to a copy of the project by
the fault checks of signoff/haibdi.toml and signoff/cint.toml. CI runs four of them;
mode_park_crossed runs only with `signoff run --release`, because its row's bench runs
the sequencer's cells at tt (650 s in the signoff run on d2f6a73) and would hold CI
past 30 minutes:

| Fault | Slip | Caught by |
|---|---|---|
| bias_resistor_length | the bias resistor drawn 10.77 um long instead of 107.7 um | noise |
| mode_park_crossed | the mode and park drivers crossed at the integrator, which moves the model's window capacitance; runs with `signoff run --release` only (see signoff/pending) | full_scale_typical |
| clamp_offset_short | the offset resistor of the hot clamp's comparator drawn 4250 um long instead of 425 um, which puts the hot clamp inside the working range | clamp_leakage |
| sample_one_cycle_early | the sample switch closes on the edge where the pre-charge opens | logic_bench |
| cint_full_length_vint | a vint track in cint drawn too long (layout; DRC and LVS pass) | ratio_error (cint) |

![out and vint over a few lines at tt](doc/frame_tt.png)

## Configuration times

Each configuration's `signoff run` on 8 cores on this machine, one ngspice thread for
each run. The haibdi figures come from `signoff run signoff/haibdi.toml` on 59bc8b1, a
run outside CI; the cells' from their own runs on fb59d7b.

| Configuration | Time |
|---|---|
| haibdi, rows (every row at three corners, the extracted core, model, logic and flow) | 13.0 min |
| haibdi, its three faults in CI (mode_park_crossed runs at a release only) | 69 s |
| ota_n | 19 s |
| ota_p | 21 s |
| inj | 10 s |
| cint (with its fault) | 15 s |

The longest benches are the linearity testbench (13 to 14 minutes a corner), the frame
bench at tt (11 minutes, the first line on the sequencer's cells beside the frame on
d_cosim) and the model bench (8 to 9 minutes a corner), where every corner and bench
shares the 8 cores.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, netlisted into build/ by make |
| layout/ | one Magic script for each drawn cell, run by make into build/layout/ |
| spice/ | the channel (`haibdi`), its front end, and the sequencer as d_cosim or as standard cells |
| rtl/ | the sequencer in SystemVerilog |
| model/ | the channel's real-number model and its typical parameters |
| flow/ | the OpenROAD flow script, configuration and constraints for the sequencer |
| benches/ | ngspice testbenches, one per figure group, the drawn cells' block benches, and the Icarus testbenches of the model and the logic |
| scripts/ | Python that turns testbench output into figures, and the plots |
| tests/ | pytest tests, tests/cases/ and tests/faults/ |
| signoff/ | the locked limits, the configurations and the pending list |
| crossings/ | the configuration of the crossings, run by `make crossings` outside CI |
| doc/ | datasheet, design review, design failures, crossings, model records and plots |
