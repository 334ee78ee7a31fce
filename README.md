# haibdi

haibdi is one column of the readout of an uncooled microbolometer array, in SKY130 with
the kit's 5 V MOS on a 3.3 V supply. It holds an active and a blind detector at their
references with buffered direct injection, integrates the difference of their currents
on a MIM capacitor over a 10 us or 64 us window, and drives the held result out through
a PMOS follower: 20 nA of difference current moves the output by 1 V.

## Block diagram

```
 vblind ─[blind 100k]─ det_b ─┬──────────── MPI ───────┐
                              │              │ gate     │
           vref_b ─(+)ota_p(−)┴──────────────┘          │
                                                        vint ─┬─ CF ─ vss
                                                              ├─ mode ─ CS ─ vss   (park: CS to vrst)
                                                              ├─ reset ─ vrst
                                                              └─ sample ─ hold ─┬─ CH ─ vss
           vref_a ─(+)ota_n(−)┬──────────────┐          │                      ├─ pre-charge ─ vrst
                              │              │ gate     │                      └─ PMOS follower ─ out
   vss ─[active 100k]─ det_a ─┴──────────── MNI ───────┘

 clk, rst_n, speed ─ sequencer (1.8 V) ─ 5 level shifters ─ reset, pre-charge, sample, mode, park
```

The active detector sinks its current through MNI and the blind detector sources its
current through MPI, so the two 5 uA currents cancel at vint and only the difference is
integrated. A warmer active detector pulls vint down, so `out` falls by 1 V at full
scale from 2.70 V dark (frame testbench at tt, in the run below).

| Port | Use |
|---|---|
| vdd, vss | 3.3 V analog supply (3.15 to 3.45 V) |
| vddd | 1.8 V logic supply for the sequencer and level-shifter inputs |
| det_a, det_b | active and blind detector nodes |
| vref_a, vref_b | detector references, 0.50 V and 2.50 V |
| vrst | integrator reset and hold pre-charge level, 1.85 V |
| clk, rst_n, speed | 10 MHz line clock, active-low reset, window select (0: 10 us, 1: 64 us) |
| out | held output, drives 1 pF |
| valid | high while `out` holds a settled sample |

## Results

These are the rows of the specification, and the project's own overrange rows, from
`signoff run signoff/haibdi.toml` on the design of commit d9a1885 (20 December 2026).
Every figure comes from the schematic netlists (no layout is drawn yet). A row is held
at tt, ss_cold and ff_hot unless the table says tt only. The verdict of that run is
SIGNOFF OPEN: every failing item stands in signoff/pending.

| Row | Limit | tt | Worst corner | Source | Status |
|---|---|---|---|---|---|
| full_scale_typical (tt only) | 0.95 to 1.05 V | 0.997 V | | schematic, frame | met |
| full_scale | 0.80 to 1.20 V | 0.997 V | 1.136 V ff_hot | schematic, frame | met |
| supply_current (tt only) | at most 120 uA | 78.0 uA | | schematic, frame | met, logic not counted |
| injection_efficiency | at least 0.99 | 1.000 | 0.99997 ss_cold | schematic, injection | met |
| offset_sigma_active (tt, 30 samples) | at most 3 mV | 1.49 mV | | schematic, offset | met |
| offset_sigma_blind (tt, 30 samples) | at most 3 mV | 0.61 mV | | schematic, offset | met |
| noise | at most 0.5 pA/rtHz | 0.370 | 0.379 ff_hot | schematic, noise (.noise estimate) | met |
| inl_fast | at most 0.5 % FS | 0.26 % | 1.37 % ff_hot | schematic, linearity | missed at ff_hot |
| inl_slow | at most 0.5 % FS | 0.14 % | 0.34 % ff_hot | schematic, linearity | met |
| full_scale_mismatch | at most 2 % | 0.74 % | 3.26 % ff_hot | schematic, linearity | missed at ff_hot |
| phase_margin_active | at least 60 deg | 77 deg | 71 deg ff_hot | schematic, stability | met |
| phase_margin_blind | at least 60 deg | 70 deg | 63 deg ff_hot | schematic, stability | met |
| startup (1 us and 1 ms ramps) | at most 50 us | 2.2 us | 3.2 us ss_cold | schematic, startup | met |
| model_agreement | at most 2 % | | | model not built | pending |
| logic_bench, logic_reset | 0 | | | logic bench not built | pending |
| setup and hold slack, slow and fast | at least 0 ns | | | flow not built | pending |
| route_violations | 0 | | | flow not built | pending |
| offset_sigma_active_stretch (stretch) | at most 1.5 mV | 1.49 mV | | schematic, offset | met |
| offset_sigma_blind_stretch (stretch) | at most 1.5 mV | 0.61 mV | | schematic, offset | met |
| noise_stretch (stretch) | at most 0.3 pA/rtHz | 0.370 | 0.379 ff_hot | schematic, noise | missed |
| overrange_hot_recovery (project) | at most 0.1 % FS | 4.7 % | 4.75 % ss_cold | schematic, overrange | missed |
| overrange_cold_recovery (project) | at most 0.1 % FS | 65 % | 98 % ff_hot | schematic, overrange | missed |

The supply figure counts vdd and vddd over one line of the frame testbench. The
sequencer runs in Icarus through d_cosim there and draws nothing, so the figure covers
the analog blocks and the level shifters only. The 64 us window's full scale is 1.002 V
at tt in the frame testbench. The noise testbench also splits the input-referred noise
by cell: ota_n gives 0.246 pA/rtHz and ota_p 0.276 at tt.

What is missing, and why, is listed in signoff/pending, which CI prints. The design
failures met so far are in doc/failures.rst and the review of the plan in
doc/design_review.rst.

## Running it

The project needs `signoff`, the sign-off command installed on this machine. Only
SIGNOFF PASS, its last line, counts as signed off. It also uses ngspice 45 with
XSPICE d_cosim, Icarus Verilog, xschem, the SKY130 kit under `$PDK_ROOT`, and Python 3
with pytest and matplotlib, which the make targets install with pip.

```
make frame    # the frame testbench at tt, and doc/frame_tt.png of out and vint
make check    # what CI runs: build, tests, signoff run on each configuration, pending list
```

`make overrange` runs the overrange testbench at tt: a dark line after a line at twice
full scale, hot and then cold. `make test` runs the Python tests and the sequencer's
Icarus testbench alone.

![out and vint over a few lines at tt](doc/frame_tt.png)

## Testbench times

One ngspice thread per run, at tt, timed with `signoff sim` on this machine. The whole
`signoff run` takes about 5 minutes on 8 cores, because the corners run side by side.

| Testbench | Time at tt |
|---|---|
| stability | 2 s |
| offset (30 samples) | 4 s |
| injection | 2 s |
| startup (two ramps) | 4 s |
| noise | 2 s |
| frame | 1.5 min |
| linearity | 3.3 min |
| overrange | 1.7 min |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, netlisted into build/ by make |
| spice/ | the channel (`haibdi`), its front end, and the sequencer's d_cosim bridge |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice testbenches, one per figure group |
| scripts/ | Python that turns testbench output into figures, and the frame plot |
| tests/ | pytest tests, the sequencer's Icarus testbench, and tests/cases/ |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design failures and plots |
