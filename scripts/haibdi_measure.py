"""Detector model, log reading and figure arithmetic for the haibdi bench scripts."""

import math
import os
import re

R0_OHM = 100e3
TCR_PER_K = 0.0316
VREF_A_V = 0.50
FULL_SCALE_A = 20e-9

_ASSIGNMENT = re.compile(r"^\s*([^\s=]+)\s*=(.*)$")
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class MeasureError(ValueError):
    pass


# detector model

def detector_resistance(delta_t):
    resistance = R0_OHM * (1.0 - TCR_PER_K * delta_t)
    if not resistance > 0.0:
        raise MeasureError(f"detector resistance is not positive at dT = {delta_t} K")
    return resistance


def detector_current(delta_t):
    return VREF_A_V / detector_resistance(delta_t)


def difference_current(delta_t):
    return detector_current(delta_t) - VREF_A_V / R0_OHM


# log reading

def log_path(argv, name="run.log"):
    if len(argv) > 1:
        return argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no log given and SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def read_log(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    return text


def parse_log(text):
    found = {}
    for line in text.splitlines():
        match = _ASSIGNMENT.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    return found


def is_number(text):
    return bool(_NUMBER.fullmatch(text))


def to_number(name, raw):
    # ngspice may append text after the value (targ= ... trig= ...), so only
    # the first field counts, and it must be a finite number on its own
    fields = raw.split()
    if not fields or not is_number(fields[0]):
        raise MeasureError(f"{name} = {raw.strip()!r} is not a number")
    value = float(fields[0])
    if not math.isfinite(value):
        raise MeasureError(f"{name} = {fields[0]} is not finite")
    return value


def pick(found, names, last=False):
    values = []
    for name in names:
        raws = found.get(name.lower())
        if not raws:
            raise MeasureError(f"{name} is missing from the log")
        if last:
            values.append(to_number(name, raws[-1]))
            continue
        numbers = {to_number(name, raw) for raw in raws}
        if len(numbers) > 1:
            listed = ", ".join(str(number) for number in sorted(numbers))
            raise MeasureError(f"{name} is printed with different values ({listed})")
        values.append(numbers.pop())
    return values


# linearity figures

def level_currents(delta_ts):
    currents = [difference_current(delta_t) for delta_t in delta_ts]
    for lower, upper in zip(currents, currents[1:]):
        if not upper > lower:
            raise MeasureError("ideal difference currents do not increase level by level")
    return currents


def endpoint_inl_pct(currents, outputs):
    if len(currents) != len(outputs) or len(currents) < 2:
        raise MeasureError("INL needs matching currents and outputs, at least two")
    swing = outputs[-1] - outputs[0]
    if swing == 0.0:
        raise MeasureError("output swing is zero")
    slope = swing / (currents[-1] - currents[0])
    worst = max(abs(output - outputs[0] - slope * (current - currents[0]))
                for current, output in zip(currents, outputs))
    return 100.0 * worst / abs(swing)


def full_scale_v(currents, outputs):
    # referred to exactly 20 nA, so a top level slightly off full scale does not bias it
    swing = outputs[0] - outputs[-1]
    if swing == 0.0:
        raise MeasureError("full scale is zero")
    if not currents[-1] > 0.0:
        raise MeasureError("top level has no positive difference current")
    return swing * FULL_SCALE_A / currents[-1]


def fs_mismatch_pct(fast_v, slow_v):
    if fast_v == 0.0:
        raise MeasureError("fast full scale is zero")
    return 100.0 * abs(slow_v / fast_v - 1.0)


# overrange figures

def dark_error_pct(dark_after_v, dark_reference_v, full_scale):
    if not full_scale > 0.0:
        raise MeasureError(f"full scale {full_scale} V is not positive")
    return 100.0 * abs(dark_after_v - dark_reference_v) / full_scale
