#!/usr/bin/env python3
"""INL, full scale and full-scale mismatch from the linearity deck's log."""

import re
import sys

import haibdi_measure as hm

WINDOWS = ("fast", "slow")
LEVELS = 6


def read_window(found, window):
    dt_names = [f"lin_{window}_dt{level}" for level in range(LEVELS)]
    out_names = [f"lin_{window}_out{level}" for level in range(LEVELS)]

    # a seventh level or a misnumbered one would otherwise go unseen
    stray = sorted(name for name in found
                   if re.fullmatch(rf"lin_{window}_(dt|out)\d+", name)
                   and name not in dt_names + out_names)
    if stray:
        raise hm.MeasureError(f"{window} window must have exactly {LEVELS} levels, "
                              f"found also {', '.join(stray)}")

    currents = hm.level_currents(hm.pick(found, dt_names))
    outputs = hm.pick(found, out_names)
    return hm.endpoint_inl_pct(currents, outputs), hm.full_scale_v(currents, outputs)


def measure(path):
    found = hm.parse_log(hm.read_log(path))
    inl = {}
    full_scale = {}
    for window in WINDOWS:
        inl[window], full_scale[window] = read_window(found, window)

    return [
        ("inl_fast_pct", inl["fast"]),
        ("inl_slow_pct", inl["slow"]),
        ("fs_mismatch_pct", hm.fs_mismatch_pct(full_scale["fast"], full_scale["slow"])),
        ("full_scale_fast_v", full_scale["fast"]),
        ("full_scale_slow_v", full_scale["slow"]),
    ]


def main(argv):
    try:
        figures = measure(hm.log_path(argv))
    except hm.MeasureError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
