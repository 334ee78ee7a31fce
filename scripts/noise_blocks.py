#!/usr/bin/env python3
"""Input-referred noise of each leaf cell, from the noise deck's device contributions."""

import math
import sys

import haibdi_measure as hm

DETAIL = "noise_detail.txt"
PREFIXES = ("onoise.", "onoise_")


def read_detail(path):
    found = hm.parse_log(hm.read_log(path))
    return dict(zip(found, hm.pick(found, list(found))))


def device_totals(values):
    """Each device's total output noise; parts such as .1overf or _thermal are dropped."""
    noise = {name[len("onoise") + 1:]: value for name, value in values.items()
             if name.startswith(PREFIXES) and name != "onoise_spectrum"}
    totals = {name: value for name, value in noise.items()
              if not any(name != other and name.startswith(other) and name[len(other)] in "._"
                         for other in noise)}
    if not totals:
        raise hm.MeasureError("no device noise contributions found")
    return totals


def block_of(device):
    # element letter, then the instance path down to the model's own device; a primitive
    # that an extraction wrote straight into a cell (its substrate resistors) has no kit
    # subcircuit between it and the cell
    path = device.split(".")
    kit_device = "sky130_fd_pr__" in path[-1]
    depth = 4 if kit_device else 3
    if len(path) < depth:
        raise hm.MeasureError(f"device {device} is not inside a leaf cell")
    return path[-depth + 1].removeprefix("x")


def blocks(values):
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in values:
            raise hm.MeasureError(f"{name} is missing")
    gain = values["onoise_spectrum"] / values["inoise_spectrum"]
    if not gain > 0:
        raise hm.MeasureError("the input-to-output gain is not positive")

    power = {}
    for device, density in device_totals(values).items():
        power[block_of(device)] = power.get(block_of(device), 0.0) + density ** 2
    total = math.sqrt(sum(power.values()))

    # the parts must add up to what ngspice reports as the whole
    if abs(total - values["onoise_spectrum"]) > 1e-3 * values["onoise_spectrum"]:
        raise hm.MeasureError(f"device contributions add to {total:.4g} V/rtHz, "
                              f"not the total {values['onoise_spectrum']:.4g}")
    return {block: math.sqrt(p) / gain * 1e12 for block, p in sorted(power.items())}


def main(argv):
    try:
        figures = blocks(read_detail(hm.log_path(argv, DETAIL)))
    except hm.MeasureError as error:
        print(f"noise_blocks: {error}", file=sys.stderr)
        return 1
    for block, value in figures.items():
        print(f"noise_{block}_pa = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
