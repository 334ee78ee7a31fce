#!/usr/bin/env python3
"""Plot out, vint and valid of a frame run from an ngspice wrdata file."""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import haibdi_measure as hm

COLUMNS = 6


def read_wrdata(path):
    text = hm.read_log(path)
    time_s, out_v, vint_v, valid_v = [], [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue

        # header written under "set wr_vecnames"
        if number == 1 and len(fields) == COLUMNS and not any(map(hm.is_number, fields)):
            continue

        if len(fields) != COLUMNS:
            raise hm.MeasureError(f"{path}:{number}: expected {COLUMNS} columns, "
                                  f"found {len(fields)}")
        where = f"{path}:{number}"
        time_out, out, time_vint, vint, time_valid, valid = (hm.to_number(where, field) for field in fields)

        # wrdata repeats the scale before every vector, and all must be the same transient
        if not time_out == time_vint == time_valid:
            raise hm.MeasureError(f"{where}: time columns differ")
        if time_s and time_out < time_s[-1]:
            raise hm.MeasureError(f"{where}: time runs backwards")
        time_s.append(time_out)
        out_v.append(out)
        vint_v.append(vint)
        valid_v.append(valid)

    if len(time_s) < 2:
        raise hm.MeasureError(f"{path} has fewer than two data rows")
    return time_s, out_v, vint_v, valid_v


def plot(time_s, out_v, vint_v, valid_v, png_path, title=None):
    time_us = [time * 1e6 for time in time_s]
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.plot(time_us, out_v, label="out")
    axes.plot(time_us, vint_v, label="vint")
    axes.plot(time_us, valid_v, label="valid", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    if title:
        axes.set_title(title)
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="plot_frame", description=__doc__)
    parser.add_argument("data", help="wrdata file with time v(out) time v(vint) time v(valid)")
    parser.add_argument("png", help="output PNG")
    parser.add_argument("title", nargs="?", help="plot title")
    arguments = parser.parse_args(argv[1:])

    try:
        plot(*read_wrdata(arguments.data), arguments.png, arguments.title)
    except (hm.MeasureError, OSError) as error:
        print(f"plot_frame: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
