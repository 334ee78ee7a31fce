#!/usr/bin/env python3
"""Datasheet plots of noise and loop gain from a bench's run folder."""

import math
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter

import haibdi_measure as hm

NOISE_FILE = "noise_spectrum.txt"
NOISE_COLUMNS = ["frequency", "inoise_spectrum", "onoise_spectrum"]
NOISE_POINT_HZ = 10e3
LOOPS = {
    "active": ("loop_active.txt", ["frequency", "gain_active_db", "phase_active_deg"]),
    "blind": ("loop_blind.txt", ["frequency", "gain_blind_db", "phase_blind_deg"]),
}
SIZE_IN = (6, 4)
DPI = 100


def read_wrdata(path, columns):
    # written under wr_singlescale and wr_vecnames: one frequency column and a header
    lines = [line.split() for line in hm.read_log(path).splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines or lines[0][1] != columns:
        raise hm.MeasureError(f"{path}: the header is not {' '.join(columns)}")

    data = [[] for _ in columns]
    for number, fields in lines[1:]:
        where = f"{path}:{number}"
        if len(fields) != len(columns):
            raise hm.MeasureError(f"{where}: expected {len(columns)} columns, found {len(fields)}")
        values = [hm.to_number(where, field) for field in fields]
        if data[0] and not values[0] > data[0][-1]:
            raise hm.MeasureError(f"{where}: frequency does not increase")
        for column, value in zip(data, values):
            column.append(value)
    if len(data[0]) < 2:
        raise hm.MeasureError(f"{path} has fewer than two data rows")
    if not data[0][0] > 0:
        raise hm.MeasureError(f"{path}: frequency is not positive")
    return data


def at_frequency(frequency, values, target):
    # linear in log frequency between the two points around the target
    for index in range(1, len(frequency)):
        if frequency[index - 1] <= target <= frequency[index]:
            span = math.log(frequency[index] / frequency[index - 1])
            part = math.log(target / frequency[index - 1]) / span
            return values[index - 1] + part * (values[index] - values[index - 1])
    raise hm.MeasureError(f"{target:g} Hz is outside the sweep")


def crossover(frequency, gain_db, phase_deg):
    for index in range(1, len(frequency)):
        if gain_db[index - 1] >= 0 > gain_db[index]:
            part = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
            unity = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** part
            return unity, 180 + at_frequency(frequency, phase_deg, unity)
    raise hm.MeasureError("the loop gain does not fall through 0 dB in the sweep")


# plots

def minor_tick(value, _):
    mantissa = round(value / 10 ** math.floor(math.log10(value)))
    return f"{value:g}" if mantissa in (2, 3, 5) else ""


def finish(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)


def plot_noise(folder, png, label):
    frequency, input_noise, _ = read_wrdata(Path(folder) / NOISE_FILE, NOISE_COLUMNS)
    input_pa = [value * 1e12 for value in input_noise]
    if not all(value > 0 for value in input_pa):
        raise hm.MeasureError(f"{folder}/{NOISE_FILE}: noise is not positive everywhere")
    point_pa = at_frequency(frequency, input_pa, NOISE_POINT_HZ)

    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.loglog(frequency, input_pa)
    axes.plot([NOISE_POINT_HZ], [point_pa], "o", label=f"{point_pa:.3g} pA/rtHz at 10 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/rtHz)")
    axes.yaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(FuncFormatter(minor_tick))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title(f"Input-referred current noise\n{label}", fontsize=10)
    finish(figure, png)


def plot_loops(folder, png, label):
    loops = {}
    for name, (file_name, columns) in LOOPS.items():
        path = Path(folder) / file_name
        frequency, gain_db, phase_deg = read_wrdata(path, columns)
        try:
            unity, margin = crossover(frequency, gain_db, phase_deg)
        except hm.MeasureError as error:
            raise hm.MeasureError(f"{path}: {error}") from None
        loops[f"{name}, {unity / 1e6:.3g} MHz, {margin:.1f} deg margin"] = (frequency, gain_db, phase_deg)

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    for text, (frequency, gain_db, phase_deg) in loops.items():
        gain_axes.semilogx(frequency, gain_db, label=text)
        phase_axes.semilogx(frequency, phase_deg)
    gain_axes.axhline(0, color="grey", linewidth=0.8)
    phase_axes.axhline(-180, color="grey", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=8)
    gain_axes.set_title(f"Injection loop gain, vint at 2.25 V\n{label}", fontsize=10)
    finish(figure, png)


PLOTS = {"noise": plot_noise, "loop": plot_loops}
USAGE = "usage: plot_datasheet.py noise|loop FOLDER PNG LABEL"


def main(argv):
    if len(argv) != 5 or argv[1] not in PLOTS:
        print(USAGE, file=sys.stderr)
        return 2
    _, kind, folder, png, label = argv
    try:
        PLOTS[kind](folder, png, label)
    except (hm.MeasureError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
