#!/usr/bin/env python3
"""Model bench: block simulations set the model, then model and transistors run the same lines."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from ngspice_run import BenchError, bench_environment, compose, read_measures, run_ngspice

DT_FULL_SCALE = 0.126078
T_RELEASE_NS = 20000.0
T_FIRST_WINDOW_NS = T_RELEASE_NS + 250.0
LINE_NS = {False: 10400.0, True: 69400.0}
MEASURE_AFTER_START_NS = 5000.0
CLAMP_CURRENT = 40e-9
LEVELS = 10
STEP_LEVELS = 7

# working range of vint: 103 % of full scale at cap low below the dark level
RANGE_BOTTOM = 1.04
RANGE_TOP = 2.25

# (slow window, temperature step) of each line; the speed pin changes during line 2
LINES = [(False, 0.0), (False, 0.0), (False, DT_FULL_SCALE), (True, 0.0), (True, DT_FULL_SCALE), (True, 0.0)]

# lines whose outputs give each window's full scale: (dark, full scale)
FULL_SCALE_LINES = {"fast": (1, 2), "slow": (3, 4)}

BLOCK_COLUMNS = ["level", "i_dark", "i_active", "i_blind", "det_a", "det_b", "out", "c_vint_fast",
                 "c_vint_slow", "c_hold", "c_joined_fast", "c_joined_slow"]


# line schedule

def line_starts(lines):
    starts = []
    t = T_FIRST_WINDOW_NS
    for slow, _ in lines:
        starts.append(t)
        t += LINE_NS[slow]
    return starts, t


def events(lines):
    """Timed events shared by the model and the transistor run: (kind, ns, value, number)."""
    starts, _ = line_starts(lines)
    out = [("release", T_RELEASE_NS + 0.5, 0.0, 0)]
    temperature = 0.0
    for k, (slow, dt) in enumerate(lines):
        # the detector changes just before its line's window opens
        if dt != temperature:
            out.append(("temperature", starts[k] - 150.0, dt, 0))
            temperature = dt
        # the next line's speed is set well before this line's reset phase samples it
        if k + 1 < len(lines) and lines[k + 1][0] != slow:
            out.append(("speed", starts[k] + 1000.0, 0.0, int(lines[k + 1][0])))
    for k in range(len(lines) - 1):
        out.append(("measure", starts[k + 1] + MEASURE_AFTER_START_NS, 0.0, k))
    last = max(t for _, t, _, _ in out)
    out.append(("stop", last + 100.0, 0.0, 0))
    return sorted(out, key=lambda event: event[1])


def write_events(path, event_list):
    with open(path, "w") as handle:
        for kind, t, value, number in event_list:
            handle.write(f"{kind} {t:.3f} {value:.9g} {number}\n")


def pwl(points):
    return " ".join(f"{t:.1f}n {v:.9g}" for t, v in points)


def channel_sources(event_list):
    """Speed and temperature sources, stop time and measurement times for the channel deck."""
    temperature = [(0.0, 0.0)]
    speed = [(0.0, "0")]
    measures = []
    stop = None
    for kind, t, value, number in event_list:
        if kind == "temperature":
            temperature += [(t - 10.0, temperature[-1][1]), (t + 10.0, value)]
        elif kind == "speed":
            level = "{vddd}" if number else "0"
            speed += [(t - 0.5, speed[-1][1]), (t + 0.5, level)]
        elif kind == "measure":
            measures.append((number, t))
        elif kind == "stop":
            stop = t
    if stop is None:
        raise BenchError("the event list has no stop")
    lines = ["* lines of the model bench, written by scripts/model_bench.py"]
    lines.append(f"vdt dtk 0 pwl({pwl(temperature)})")
    lines.append("vspeed speed_src 0 pwl(" + " ".join(f"{t:.1f}n {v}" for t, v in speed) + ")")
    lines.append(f".csparam t_stop = {stop * 1e-9:.6g}")
    for number, t in measures:
        lines.append(f".csparam t_out_{number} = {t * 1e-9:.6g}")
    return "\n".join(lines) + "\n"


# simulations: compose, run_ngspice (scripts/ngspice_run.py)


# readers

def read_blocks(path):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if header != BLOCK_COLUMNS:
            raise BenchError(f"{path} has columns {header}")
        for line in handle:
            if not line.strip():
                continue
            values = [float(field) for field in line.split()]
            if len(values) != len(BLOCK_COLUMNS) or not all(math.isfinite(v) for v in values):
                raise BenchError(f"garbled line in {path}: {line.strip()}")
            rows.append(dict(zip(BLOCK_COLUMNS, values)))
    if len(rows) != LEVELS:
        raise BenchError(f"{path} has {len(rows)} levels, expected {LEVELS}")
    return rows


def read_table(path, columns):
    """ngspice wrdata or print output: rows of numbers, anything else skipped."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != columns:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            continue
    if not rows:
        raise BenchError(f"no data in {path}")
    return rows


def read_steps(path):
    rows = read_table(path, 2)
    steps = [value for index, value in rows]
    if [int(index) for index, _ in rows] != list(range(2 * STEP_LEVELS)):
        raise BenchError(f"{path} does not hold {2 * STEP_LEVELS} sample steps")
    return steps[:STEP_LEVELS], steps[STEP_LEVELS:]


# parameters

def clamp_levels(sweep, low_edge, high_edge, current=CLAMP_CURRENT):
    """Levels beyond the range where the channel's draw on vint moves by the clamp current.

    sweep holds (vint, current drawn from vint) pairs; below the range the clamp feeds
    vint, so the draw falls, and above it the draw rises."""
    points = sorted(sweep)
    inside_low = min(points, key=lambda p: abs(p[0] - low_edge))[1]
    inside_high = min(points, key=lambda p: abs(p[0] - high_edge))[1]
    low = next((v for v, i in reversed(points) if v < low_edge and inside_low - i >= current), None)
    high = next((v for v, i in points if v > high_edge and i - inside_high >= current), None)
    if low is None or high is None:
        raise BenchError("no clamp level found within the sweep")
    return low, high


def model_parameters(blocks, sweep, steps_fast, steps_slow, vrst=2.25, vblind=3.4):
    params = {"vrst": vrst}
    g_dark = 1 / 100e3
    g_full = 1 / (100e3 * (1 - 0.0316 * DT_FULL_SCALE))
    for k, row in enumerate(blocks):
        # currents drawn from vint; ngspice gives a source's current into its + node
        draw_dark = -row["i_dark"]
        efficiency_active = (-row["i_active"] - draw_dark) / (row["det_a"] * (g_full - g_dark))
        efficiency_blind = (draw_dark + row["i_blind"]) / (0.002 / 100e3)
        for name, value in (("efficiency_active", efficiency_active), ("efficiency_blind", efficiency_blind)):
            if not 0.5 < value < 1.5:
                raise BenchError(f"{name} of {value:.4g} at {row['level']} V")
        i_active = row["det_a"] / 100e3
        i_blind = (vblind - row["det_b"]) / 100e3
        params[f"level_{k}"] = row["level"]
        params[f"efficiency_active_{k}"] = efficiency_active
        params[f"efficiency_blind_{k}"] = efficiency_blind
        params[f"i_leak_{k}"] = draw_dark - efficiency_active * i_active + efficiency_blind * i_blind
        params[f"follower_out_{k}"] = row["out"]
        for name in ("c_vint_fast", "c_vint_slow", "c_hold", "c_joined_fast", "c_joined_slow"):
            # the deck prints imag(i) / (2 pi f), negative for a capacitor
            value = -row[name]
            if not value > 0:
                raise BenchError(f"{name} of {value:.4g} F at {row['level']} V")
            params[f"{name}_{k}"] = value
    params["det_a"] = min(blocks, key=lambda row: abs(row["level"] - vrst))["det_a"]
    for k in range(STEP_LEVELS):
        params[f"step_level_{k}"] = 1.05 + 0.2 * k
        params[f"step_fast_{k}"] = 1e-3 * steps_fast[k]
        params[f"step_slow_{k}"] = 1e-3 * steps_slow[k]
    low_edge = blocks[0]["level"]
    high_edge = blocks[-1]["level"]
    params["clamp_low"], params["clamp_high"] = clamp_levels(sweep, low_edge, high_edge)
    return params


def capacitance_span(params, names=("c_vint_fast", "c_joined_fast"), bottom=RANGE_BOTTOM, top=RANGE_TOP):
    """Largest less smallest capacitance over the levels inside the working range, per table."""
    inside = [k for k in range(LEVELS) if bottom - 1e-9 <= params[f"level_{k}"] <= top + 1e-9]
    if len(inside) < 2:
        raise BenchError(f"only {len(inside)} levels inside {bottom} to {top} V")
    spans = {}
    for name in names:
        values = [params[f"{name}_{k}"] for k in inside]
        spans[name] = max(values) - min(values)
    return spans


def full_scale(outputs):
    """Each window's full scale, dark output less full-scale output."""
    return {window: outputs[dark] - outputs[bright] for window, (dark, bright) in FULL_SCALE_LINES.items()}


def fs_error_pct(model_fs, transistor_fs):
    """The worse window's full-scale error of the model against the transistors, in %."""
    errors = {}
    for window, reference in transistor_fs.items():
        if reference <= 0:
            raise BenchError(f"transistor full scale of {reference} V in the {window} window")
        errors[window] = 100 * abs(model_fs[window] / reference - 1)
    return max(errors.values()), errors


def read_model_outputs(text, count):
    outputs = {}
    for line in text.splitlines():
        match = re.match(r"out_(\d+) = (\S+) valid = (\d)", line)
        if match:
            if match.group(3) != "1":
                raise BenchError(f"model output {match.group(1)} read while not valid")
            outputs[int(match.group(1))] = float(match.group(2))
    if sorted(outputs) != list(range(count)):
        raise BenchError(f"model printed outputs {sorted(outputs)}")
    return outputs


def main():
    root, folder, header, netlist = bench_environment()
    vddd = float(os.environ.get("SIGNOFF_VDDD", "1.8"))

    # block simulations
    run_ngspice(compose(root / "benches/model_blocks.sp", header, netlist, root, folder), folder, "blocks", root)
    blocks = read_blocks(folder / "blocks.txt")
    sweep_rows = read_table(folder / "sweep_low.txt", 2) + read_table(folder / "sweep_high.txt", 2)
    sweep = [(v, -i) for v, i in sweep_rows]
    run_ngspice(compose(root / "benches/sample.sp", header, netlist, root, folder), folder, "sample", root)
    steps_fast, steps_slow = read_steps(folder / "steps.txt")
    params = model_parameters(blocks, sweep, steps_fast, steps_slow)
    (folder / "params.args").write_text("".join(f"+{name}={value:.9g}\n" for name, value in params.items()))

    # model on the bench's lines
    event_list = events(LINES)
    write_events(folder / "events.txt", event_list)
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(folder / "model.vvp"),
                    str(root / "rtl/haibdi_seq.sv"), str(root / "model/haibdi_model.sv"),
                    str(root / "benches/model_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", "model.vvp", "+events=events.txt"]
                            + [f"+{name}={value:.9g}" for name, value in params.items()],
                            cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model failed (exit {result.returncode}), see model.log")
    model_out = read_model_outputs(result.stdout, len(LINES) - 1)

    # transistors on the same lines
    (folder / "lines.spice").write_text(channel_sources(event_list))
    channel = compose(root / "benches/model_channel.sp", header, netlist, root, folder)
    log = run_ngspice(channel, folder, "channel", root)
    names = [f"out_{k}" for k in range(len(LINES) - 1)] + [f"valid_{k}" for k in range(len(LINES) - 1)]
    measured = read_measures(log, names)
    for k in range(len(LINES) - 1):
        if measured[f"valid_{k}"] < vddd / 2:
            raise BenchError(f"transistor output {k} read while not valid")
    transistor_out = {k: measured[f"out_{k}"] for k in range(len(LINES) - 1)}

    model_fs = full_scale(model_out)
    transistor_fs = full_scale(transistor_out)
    worst, errors = fs_error_pct(model_fs, transistor_fs)
    for window in ("fast", "slow"):
        print(f"fs_{window}_model_v = {model_fs[window]:.6f}")
        print(f"fs_{window}_transistors_v = {transistor_fs[window]:.6f}")
        print(f"fs_error_{window}_pct = {errors[window]:.4f}")
    print(f"fs_error_pct = {worst:.4f}")

    # the parameters used, in readable units
    for k in range(LEVELS):
        print(f"c_joined_fast_{k}_ff = {1e15 * params[f'c_joined_fast_{k}']:.3f}")
        print(f"c_joined_slow_{k}_ff = {1e15 * params[f'c_joined_slow_{k}']:.3f}")
        print(f"c_hold_{k}_ff = {1e15 * params[f'c_hold_{k}']:.3f}")
        print(f"efficiency_active_{k} = {params[f'efficiency_active_{k}']:.6f}")
        print(f"efficiency_blind_{k} = {params[f'efficiency_blind_{k}']:.6f}")
        print(f"i_leak_{k}_na = {1e9 * params[f'i_leak_{k}']:.4f}")
    top = params[f"level_{LEVELS - 1}"]
    print(f"follower_gain = {(params[f'follower_out_{LEVELS - 1}'] - params['follower_out_5']) / (top - params['level_5']):.5f}")
    print(f"follower_out_dark_v = {params[f'follower_out_{LEVELS - 1}']:.5f}")
    print(f"sample_step_fast_top_mv = {1e3 * params[f'step_fast_{STEP_LEVELS - 1}']:.3f}")
    print(f"sample_step_slow_top_mv = {1e3 * params[f'step_slow_{STEP_LEVELS - 1}']:.3f}")
    print(f"clamp_low_v = {params['clamp_low']:.3f}")
    print(f"clamp_high_v = {params['clamp_high']:.3f}")

    # flatness of the 10 us window's capacitance over the working range
    spans = capacitance_span(params)
    print(f"c_span_open_ff = {1e15 * spans['c_vint_fast']:.3f}")
    print(f"c_span_joined_ff = {1e15 * spans['c_joined_fast']:.3f}")
    print(f"vint_capacitance_span_ff = {1e15 * max(spans.values()):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, subprocess.CalledProcessError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
