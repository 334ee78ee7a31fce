#!/usr/bin/env python3
"""Dark-line error after a hot and a cold overrange line."""

import sys

import haibdi_measure as hm

LIMIT_PCT = 0.1
INPUTS = ("or_ref_dark_out", "or_hot_dark_out", "or_cold_dark_out", "or_full_scale_v")


def measure(path):
    found = hm.parse_log(hm.read_log(path))
    reference, hot, cold, full_scale = hm.pick(found, INPUTS)
    return [
        ("or_hot_error_pct", hm.dark_error_pct(hot, reference, full_scale)),
        ("or_cold_error_pct", hm.dark_error_pct(cold, reference, full_scale)),
        ("or_limit_pct", LIMIT_PCT),
    ]


def main(argv):
    # a miss is recorded, not enforced, so only unreadable input gives a non-zero exit
    try:
        figures = measure(hm.log_path(argv))
    except hm.MeasureError as error:
        print(f"overrange_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
