#!/usr/bin/env python3
"""Frame bench: the frame testbench on d_cosim, and at tt the first line with the sequencer's cells.

benches/frame.sp runs the whole frame with the sequencer in Icarus: both windows, the speed
change, the full scale. At tt, where the specification states the supply current,
benches/frame_supply.sp runs the same channel with the sequencer as the kit's 1.8 V cells
at transistor level to the end of the first line, and gives the supply current of both
rails with the logic's own current on vddd. The cells took 11 minutes for that line at tt
and over 30 at ff_hot (signoff runs on d2f6a73 and 539ac27), so the other corners run the
frame testbench alone. The two
runs start together, each ngspice on one thread, and the bench checks that both
sequencers switched the first line's switches on the same clock edges.
"""
import os
import sys

from ngspice_run import (BenchError, bench_environment, compose, finish_ngspice, read_measures,
                         start_ngspice)

# the corner of the supply row, the only one where the cells run
CELLS_CORNER = "tt"

EDGES = ["edge_rst_open", "edge_pre_close", "edge_pre_open", "edge_smp_close", "edge_smp_open",
         "edge_rst_close", "edge_valid_rise"]

# The cells and the bridges switch within a few nanoseconds of the same clock edge; a
# state skipped or added moves an edge by a whole cycle of 100 ns.
EDGE_TOLERANCE_NS = 20.0

# vint's lowest point before and after the hold joins it, in each window
VINT_FIGURES = ["vint_min_before_join_fast", "vint_min_after_join_fast", "vint_min_before_join_slow",
                "vint_min_after_join_slow"]
FRAME_FIGURES = ["full_scale_fast_v", "full_scale_slow_v", "supply_ua", "supply_second_ua", "trim_mv"] + VINT_FIGURES
SUPPLY_FIGURES = ["supply_ua", "supply_vddd_ua"]


def edge_mismatch_ns(cosim, gates):
    """The largest difference between the two runs' edge times, in ns."""
    return max(abs(gates[name] - cosim[name]) for name in EDGES) * 1e9


def figures(frame, supply=None):
    """The bench's figures; supply is the cells' run, None at the corners that have none."""
    result = {
        "full_scale_fast_v": frame["full_scale_fast_v"],
        "full_scale_slow_v": frame["full_scale_slow_v"],
        "trim_mv": frame["trim_mv"],
        # the first line on d_cosim, which draws nothing from vddd, and the second line
        "supply_cosim_ua": frame["supply_ua"],
        "supply_cosim_second_ua": frame["supply_second_ua"],
        **{name: frame[name] for name in VINT_FIGURES},
    }
    if supply is not None:
        mismatch = edge_mismatch_ns(frame, supply)
        if mismatch > EDGE_TOLERANCE_NS:
            raise BenchError(f"the sequencer's cells and its RTL switch {mismatch:.1f} ns apart in the first line")
        result.update(supply_ua=supply["supply_ua"], supply_vddd_ua=supply["supply_vddd_ua"],
                      edge_mismatch_ns=mismatch)
    return result


def main():
    root, folder, header, netlist = bench_environment()

    decks = ["frame", "frame_supply"] if os.environ["SIGNOFF_CORNER"] == CELLS_CORNER else ["frame"]
    runs = [start_ngspice(compose(root / "benches" / f"{name}.sp", header, netlist, root, folder),
                          folder, name, root)
            for name in decks]
    # wait for both before judging either, so that no run is left behind
    outputs = []
    for run in runs:
        try:
            outputs.append(finish_ngspice(run))
        except BenchError as error:
            outputs.append(error)
    for output in outputs:
        if isinstance(output, BenchError):
            raise output
    frame = read_measures(outputs[0], FRAME_FIGURES + EDGES)
    supply = read_measures(outputs[1], SUPPLY_FIGURES + EDGES) if len(outputs) > 1 else None

    for name, value in figures(frame, supply).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"frame bench: {error}", file=sys.stderr)
        sys.exit(1)
