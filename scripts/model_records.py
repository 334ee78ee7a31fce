#!/usr/bin/env python3
"""Records too long for CI, on the channel model: the transfer curve and a whole frame.

    model_records.py transfer PARAMS RESULT.txt PLOT.png [LINEARITY_RUN_LOG] [LABEL]
    model_records.py frame PARAMS RESULT.txt PLOT.png [LABEL]

PARAMS is a params.args file written by the model bench.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import haibdi_measure as hm

ROOT = Path(__file__).resolve().parents[1]
LEVELS = 101
FRAME_LINES = 480
SPEED_CHANGE_LINE = 240


class RecordError(Exception):
    pass


def dt_for(current):
    """Detector step for a difference current, inverse of haibdi_measure.difference_current."""
    return (1.0 - 1.0 / (1.0 + current * 100e3 / 0.5)) / 0.0316


def read_params(path):
    params = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        if not line.startswith("+") or "=" not in line:
            raise RecordError(f"unreadable parameter line '{line}' in {path}")
        params.append(line.strip())
    if not params:
        raise RecordError(f"no parameters in {path}")
    return params


def run_lines(params, lines):
    """Held output of each (slow, dt) line, from the model in Icarus."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "lines.txt").write_text("".join(f"{int(slow)} {dt:.9g}\n" for slow, dt in lines))
        subprocess.run(["iverilog", "-g2012", "-s", "model_lines_tb", "-o", str(folder / "lines.vvp"),
                        str(ROOT / "rtl/haibdi_seq.sv"), str(ROOT / "model/haibdi_model.sv"),
                        str(ROOT / "benches/model_lines_tb.sv")], check=True)
        result = subprocess.run(["vvp", "-n", "lines.vvp", "+lines=lines.txt", "+out=held.txt"] + params,
                                cwd=folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"the model stopped: {result.stdout[-400:]} {result.stderr[-400:]}")
        held = {}
        for row in (folder / "held.txt").read_text().splitlines():
            number, slow, dt, out = row.split()
            held[int(number)] = (bool(int(slow)), float(dt), float(out))
    if sorted(held) != list(range(len(lines))):
        raise RecordError(f"the model held {len(held)} of {len(lines)} lines")
    return [held[k] for k in range(len(lines))]


def transfer_lines():
    """A dark 10 us line to start, then 101 levels in each window."""
    currents = [20e-9 * k / (LEVELS - 1) for k in range(LEVELS)]
    lines = [(False, 0.0)]
    lines += [(False, dt_for(current)) for current in currents]
    lines += [(True, 0.0)]
    lines += [(True, dt_for(current)) for current in currents]
    return lines


def window_curve(held, slow):
    rows = [(hm.difference_current(dt), out) for line_slow, dt, out in held[1:] if line_slow == slow]
    # the slow window's first line repeats the dark level, as a line to change speed on
    rows = rows[1:] if slow else rows
    return [current for current, _ in rows], [out for _, out in rows]


def inl_curve_pct(currents, outputs):
    swing = outputs[-1] - outputs[0]
    slope = swing / (currents[-1] - currents[0])
    return [100 * (out - outputs[0] - slope * (current - currents[0])) / abs(swing)
            for current, out in zip(currents, outputs)]


def inl_difference_pct(model_currents, model_outputs, currents, outputs):
    """Largest difference of the INL curves at the transistors' levels, each against its own end points.

    The model's curve is read at each level by linear interpolation between its own levels."""
    # The linearity testbench gives its steps to six digits, which puts its top level
    # a few fA past 20 nA, so a level may stand off the curve's ends by a part in 10^4
    # of its span.
    margin = 1e-4 * (model_currents[-1] - model_currents[0])
    if min(currents) < model_currents[0] - margin or max(currents) > model_currents[-1] + margin:
        raise RecordError("the transistors' levels lie outside the model's curve")
    sampled = []
    for current in currents:
        k = 0
        while k < len(model_currents) - 2 and current > model_currents[k + 1]:
            k += 1
        span = model_currents[k + 1] - model_currents[k]
        weight = (current - model_currents[k]) / span
        sampled.append(model_outputs[k] + weight * (model_outputs[k + 1] - model_outputs[k]))
    model_inl = inl_curve_pct(currents, sampled)
    transistor_inl = inl_curve_pct(currents, outputs)
    return max(abs(m - t) for m, t in zip(model_inl, transistor_inl))


def transistor_points(log_path):
    found = hm.parse_log(hm.read_log(log_path))
    points = {}
    for window in ("fast", "slow"):
        dts = hm.pick(found, [f"lin_{window}_dt{k}" for k in range(6)])
        outs = hm.pick(found, [f"lin_{window}_out{k}" for k in range(6)])
        points[window] = (hm.level_currents(dts), outs)
    return points


def transfer(params_path, result_path, plot_path, linearity_log=None, label="model"):
    held = run_lines(read_params(params_path), transfer_lines())
    report = [f"# transfer curve of the channel model, {LEVELS} levels in each window ({label})",
              "# written by scripts/model_records.py (make records)"]
    curves = {}
    for window, slow in (("fast", False), ("slow", True)):
        currents, outputs = window_curve(held, slow)
        if len(currents) != LEVELS:
            raise RecordError(f"{window} window has {len(currents)} levels")
        inl = inl_curve_pct(currents, outputs)
        curves[window] = (currents, outputs, inl)
        report.append(f"{window}: full scale {outputs[0] - outputs[-1]:.4f} V, "
                      f"INL {max(abs(value) for value in inl):.3f} % FS")
    points = transistor_points(linearity_log) if linearity_log else None
    if points:
        for window in ("fast", "slow"):
            currents, outputs = points[window]
            report.append(f"{window} transistors: INL {hm.endpoint_inl_pct(currents, outputs):.3f} % FS "
                          f"over {len(currents)} levels")
            model_currents, model_outputs, _ = curves[window]
            difference = inl_difference_pct(model_currents, model_outputs, currents, outputs)
            report.append(f"{window} model against transistors at their {len(currents)} levels: "
                          f"INL differs by at most {difference:.3f} % FS")
    Path(result_path).write_text("\n".join(report) + "\n")
    print("\n".join(report))
    plot_transfer(curves, points, plot_path, label)


def plot_transfer(curves, points, plot_path, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    colours = {"fast": "tab:blue", "slow": "tab:orange"}
    names = {"fast": "10 us", "slow": "64 us"}
    for window, (currents, outputs, inl) in curves.items():
        nanoamps = [1e9 * current for current in currents]
        upper.plot(nanoamps, outputs, color=colours[window], label=f"{names[window]} model")
        lower.plot(nanoamps, inl, color=colours[window], label=f"{names[window]} model")
        if points:
            point_currents, point_outputs = points[window]
            point_inl = inl_curve_pct(point_currents, point_outputs)
            point_nanoamps = [1e9 * current for current in point_currents]
            upper.plot(point_nanoamps, point_outputs, "o", color=colours[window],
                       label=f"{names[window]} transistors")
            lower.plot(point_nanoamps, point_inl, "o", color=colours[window], label=f"{names[window]} transistors")
    upper.set_ylabel("out (V)")
    upper.legend(fontsize=8)
    upper.grid(alpha=0.3)
    lower.set_ylabel("INL (% FS)")
    lower.set_xlabel("difference current (nA)")
    lower.grid(alpha=0.3)
    lower.legend(fontsize=8)
    upper.set_title(f"transfer curve ({label})", fontsize=9)
    figure.tight_layout()
    figure.savefig(plot_path, dpi=90)


def frame_lines():
    """480 lines of a warm spot crossing a ramp, 10 us lines then 64 us lines."""
    lines = []
    for k in range(FRAME_LINES):
        current = 20e-9 * (k % 60) / 59
        if 100 <= k < 140 or 300 <= k < 340:
            current = 18e-9
        lines.append((k >= SPEED_CHANGE_LINE, dt_for(current)))
    return lines


def frame(params_path, result_path, plot_path, label="model"):
    lines = frame_lines()
    held = run_lines(read_params(params_path), lines)

    # each line against its window's own end points, from the transfer curve's lines
    reference = run_lines(read_params(params_path), [(False, 0.0), (False, 0.0), (False, dt_for(20e-9)),
                                                     (True, 0.0), (True, dt_for(20e-9))])
    ends = {False: (reference[1][2], reference[2][2]), True: (reference[3][2], reference[4][2])}
    errors = []
    for slow, dt, out in held:
        dark, bright = ends[slow]
        expected = dark - (dark - bright) * hm.difference_current(dt) / hm.difference_current(dt_for(20e-9))
        errors.append(100 * (out - expected) / (dark - bright))
    worst = max(abs(error) for error in errors)
    frame_us = sum(69.4 if slow else 10.4 for slow, _ in lines)
    report = [f"# a frame of {FRAME_LINES} lines on the channel model, speed change at line "
              f"{SPEED_CHANGE_LINE} ({label})",
              "# written by scripts/model_records.py (make records)",
              f"lines held: {len(held)} of {FRAME_LINES}",
              f"frame time: {frame_us / 1000:.3f} ms",
              f"largest error against the window's end-point line: {worst:.3f} % FS"]
    Path(result_path).write_text("\n".join(report) + "\n")
    print("\n".join(report))

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(range(len(held)), [out for _, _, out in held], linewidth=0.8)
    axis.axvline(SPEED_CHANGE_LINE, color="grey", linestyle=":")
    axis.set_xlabel("line")
    axis.set_ylabel("held out (V)")
    axis.set_title(f"frame of {FRAME_LINES} lines, 10 us then 64 us windows ({label})", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(plot_path, dpi=90)


def main(argv):
    try:
        if len(argv) >= 5 and argv[1] == "transfer":
            transfer(argv[2], argv[3], argv[4], argv[5] if len(argv) > 5 and argv[5] else None,
                     argv[6] if len(argv) > 6 else "model")
        elif len(argv) >= 5 and argv[1] == "frame":
            frame(argv[2], argv[3], argv[4], argv[5] if len(argv) > 5 else "model")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (RecordError, hm.MeasureError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
