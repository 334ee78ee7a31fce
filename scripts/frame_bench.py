#!/usr/bin/env python3
"""Frame bench: the frame testbench on d_cosim, and the first line with the sequencer's cells.

benches/frame.sp runs the whole frame with the sequencer in Icarus: both windows, the speed
change, the full scale. benches/frame_supply.sp runs the same channel with the sequencer as
the kit's 1.8 V cells at transistor level to the end of the first line, and gives the supply
current of both rails with the logic's own current on vddd. The two runs start together,
each ngspice on one thread, and the bench checks that both sequencers switched the first
line's switches on the same clock edges.
"""

import os
import sys
from pathlib import Path

from ngspice_run import BenchError, compose, finish_ngspice, read_measures, start_ngspice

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


def figures(frame, supply):
    mismatch = edge_mismatch_ns(frame, supply)
    if mismatch > EDGE_TOLERANCE_NS:
        raise BenchError(f"the sequencer's cells and its RTL switch {mismatch:.1f} ns apart in the first line")
    return {
        "full_scale_fast_v": frame["full_scale_fast_v"],
        "full_scale_slow_v": frame["full_scale_slow_v"],
        "trim_mv": frame["trim_mv"],
        "supply_ua": supply["supply_ua"],
        "supply_vddd_ua": supply["supply_vddd_ua"],
        # the same line on d_cosim, which draws nothing from vddd, and the second line
        "supply_cosim_ua": frame["supply_ua"],
        "supply_cosim_second_ua": frame["supply_second_ua"],
        "edge_mismatch_ns": mismatch,
        **{name: frame[name] for name in VINT_FIGURES},
    }


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    runs = [start_ngspice(compose(root / "benches" / f"{name}.sp", header, netlist, root), folder, name, root)
            for name in ("frame", "frame_supply")]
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
    supply = read_measures(outputs[1], SUPPLY_FIGURES + EDGES)

    for name, value in figures(frame, supply).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"frame bench: {error}", file=sys.stderr)
        sys.exit(1)
