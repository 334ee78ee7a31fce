#!/usr/bin/env python3
"""Datasheet table of every specification row, from signoff's values.csv of each run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SCRIPT = "scripts/datasheet_rows.py"
CSV_HEADER = ["row", "where", "value", "unit", "netlist"]

# the project's command benches and what they simulate
COMMAND_SOURCES = {
    "frame": "extracted core, sequencer in d_cosim",
    "model": "model against extracted core",
    "logic": "RTL and model in Icarus",
    "flow": "OpenROAD flow",
}

# figures of a command bench that come from another simulation than the rest of it
FIGURE_SOURCES = {
    "frame.supply_ua": "extracted core with the sequencer's cells",
}

# the frame bench's supply on d_cosim, printed at every corner; vddd's logic is left out
SUPPLY_FIGURE = "supply_cosim_ua"


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    label: str
    unit: str
    low: float | None
    high: float | None
    corners: list
    stretch: bool
    source: str
    run: str
    entries: list = field(default_factory=list)


@dataclass
class Entry:
    value: float
    where: str
    corner: str
    netlist: str


# configurations

def load_toml(path, root):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    # included files come first, as signoff reads them
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"files": [], "corner": [], "spec": [], "bench": [], "cell": [], "library": {}}
    for include in includes:
        part = load_toml(Path(root) / include, root)
        for key in ("files", "corner", "spec", "bench", "cell"):
            merged[key] += part[key]
        merged["library"] |= part["library"]
    merged["files"].append(str(path))
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += data.get(key, [])
    merged["library"] |= data.get("library", {})
    return merged


def has_layout(config):
    return bool(config["library"].get("layout")) or any(cell.get("layout") for cell in config["cell"])


def source_of(spec, bench, config, path):
    if spec.get("figure") in FIGURE_SOURCES:
        return FIGURE_SOURCES[spec["figure"]]
    if bench.get("deck"):
        words = "extracted core" if has_layout(config) else "schematic"
        if spec.get("samples"):
            words += f", {spec['samples']} mismatch samples"
        return words
    if bench["name"] in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench["name"]]
    raise DatasheetError(f"{path}: no source is known for the command bench {bench['name']}")


def read_rows(config_path, label, block, root):
    config = load_toml(config_path, root)
    corners = [corner["name"] for corner in config["corner"]]
    if not corners:
        raise DatasheetError(f"{config_path} has no [[corner]]")
    benches = {bench["name"]: bench for bench in config["bench"]}

    rows = []
    for spec in config["spec"]:
        name = spec.get("name")
        figure = spec.get("figure", "")
        if not name or "." not in figure:
            raise DatasheetError(f"{config_path}: a [[spec]] row lacks its name or figure")
        bench = benches.get(figure.split(".")[0])
        if bench is None:
            raise DatasheetError(f"{config_path}: row {name} names no bench of the configuration")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"{config_path}: row {name} has neither min nor max")
        own_corners = spec.get("corners", corners)
        if unknown := [corner for corner in own_corners if corner not in corners]:
            raise DatasheetError(f"{config_path}: row {name} names unknown corners {unknown}")
        rows.append(Row(
            name=name,
            label=f"{name} ({block})" if block else name,
            unit=spec.get("unit", ""),
            low=spec.get("min"),
            high=spec.get("max"),
            corners=own_corners,
            stretch=bool(spec.get("stretch", False)),
            source=source_of(spec, bench, config, config_path),
            run=label,
        ))
    if not rows:
        raise DatasheetError(f"{config_path} has no [[spec]] row")
    return config, rows


# values.csv

def read_values(path, rows, corners):
    by_name = {row.name: row for row in rows}
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            lines = list(csv.reader(handle, strict=True))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not lines or lines[0] != CSV_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(CSV_HEADER)}")

    for number, fields in enumerate(lines[1:], 2):
        place = f"{path}:{number}"
        if len(fields) != len(CSV_HEADER):
            raise DatasheetError(f"{place}: expected {len(CSV_HEADER)} fields, found {len(fields)}")
        name, where, raw, unit, netlist = fields
        row = by_name.get(name)
        if row is None:
            raise DatasheetError(f"{place}: row {name!r} is in no limits file given")
        corner = re.split(r"[ ,]", where.strip(), maxsplit=1)[0]
        if corner not in corners:
            raise DatasheetError(f"{place}: {where!r} names no corner of the configuration")
        try:
            value = float(raw)
        except ValueError:
            raise DatasheetError(f"{place}: value {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: value {raw} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{place}: unit {unit!r} differs from the limit's {row.unit!r}")
        if any(entry.where == where.strip() for entry in row.entries):
            raise DatasheetError(f"{place}: row {name} at {where!r} is given twice")
        row.entries.append(Entry(value, where.strip(), corner, netlist))

    # signoff falls back to the schematic for a cell with no layout yet
    for row in rows:
        if row.source.startswith("extracted core") and any(entry.netlist == "schematic" for entry in row.entries):
            row.source = row.source.replace("extracted core", "schematic", 1)


# judging

def within(row, value):
    return (row.low is None or value >= row.low) and (row.high is None or value <= row.high)


def margin(row, value):
    # the smaller the margin, the worse the value; negative when it misses
    margins = []
    if row.low is not None:
        margins.append(value - row.low)
    if row.high is not None:
        margins.append(row.high - value)
    return min(margins)


def ordered(row, entries):
    # corner order, not file order, breaks a tie between equal values
    return sorted(entries, key=lambda entry: (row.corners.index(entry.corner)
                                              if entry.corner in row.corners else len(row.corners),
                                              entry.where))


def worst(row, entries):
    chosen = None
    for entry in ordered(row, entries):
        if chosen is None or margin(row, entry.value) < margin(row, chosen.value):
            chosen = entry
    return chosen


def status(row):
    if not row.entries:
        words = "not measured"
    elif not all(within(row, entry.value) for entry in row.entries):
        words = "missed"
    elif missing := [corner for corner in row.corners
                     if corner not in {entry.corner for entry in row.entries}]:
        words = "not measured at " + ", ".join(missing)
    else:
        words = "met"
    return words + " (stretch)" * row.stretch


# text

def number(value):
    return f"{value:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    if row.low is not None and row.high is not None:
        text = f"{row.low:g} to {row.high:g}"
    elif row.high is not None:
        text = f"at most {row.high:g}"
    else:
        text = f"at least {row.low:g}"
    return with_unit(text, row.unit)


def typical_text(row, typical):
    entries = [entry for entry in row.entries if entry.corner == typical]
    if not entries:
        return "not measured"
    entry = worst(row, entries)
    detail = entry.where[len(entry.corner):].lstrip(" ,")
    text = with_unit(number(entry.value), row.unit)
    return f"{text} ({detail})" if detail else text


def worst_text(row):
    if not row.entries:
        return "not measured"
    entry = worst(row, row.entries)
    return f"{with_unit(number(entry.value), row.unit)} at {entry.where}"


def escape(text):
    # only an underscore that ends a word would make a reference
    return re.sub(r"_(?=\W|$)", r"\\_", re.sub(r"([\\*`|])", r"\\\1", text))


def table(rows, typical, sources):
    header = ["Row", "Limit", f"Typical ({typical})", "Worst corner", "Status", "Source", "Run"]
    lines = [
        f".. Generated by {SCRIPT} from {'; '.join(sources)}. Edits here are overwritten.",
        "",
        ".. list-table:: Specification and the project's own rows",
        "   :header-rows: 1",
        "",
    ]
    body = [[f"``{row.label}``"] + [escape(cell) for cell in (
        limit_text(row), typical_text(row, typical), worst_text(row), status(row), row.source, row.run)]
        for row in rows]
    for first, *rest in [header] + body:
        lines.append(f"   * - {first}")
        lines += [f"     - {cell}" for cell in rest]
    return "\n".join(lines) + "\n"


def read_supply(folder, corners):
    """The frame bench's d_cosim supply figure from each corner's command log."""
    values = {}
    for corner in corners:
        path = Path(folder) / corner / "command.log"
        try:
            text = path.read_text()
        except OSError as error:
            raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
        found = re.findall(rf"^{SUPPLY_FIGURE} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise DatasheetError(f"{path} prints {SUPPLY_FIGURE} {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise DatasheetError(f"{path}: {SUPPLY_FIGURE} {found[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise DatasheetError(f"{path}: {SUPPLY_FIGURE} of {found[0]} uA")
        values[corner] = value
    return values


def supply_table(values, label):
    lines = [
        "",
        ".. list-table:: Supply current at each corner, frame bench with the sequencer in d_cosim",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - vdd and vddd (uA)",
        "     - Run",
    ]
    for corner, value in values.items():
        lines += [f"   * - {escape(corner)}", f"     - {value:.1f}", f"     - {escape(label)}"]
    return "\n".join(lines) + "\n"


def typical_corner(config, path):
    for corner in config["corner"]:
        if corner.get("process") == "tt":
            return corner["name"]
    raise DatasheetError(f"{path} has no typical corner")


def build(channel, blocks, root=".", supply=None):
    rows, sources, typical = [], [], None
    supply_values = None
    runs = [(channel, False)] + [(one, True) for one in blocks]
    for (config_path, values_path, label), is_block in runs:
        block = Path(config_path).stem if is_block else None
        config, own = read_rows(config_path, label, block, root)
        read_values(values_path, own, [corner["name"] for corner in config["corner"]])
        corner = typical_corner(config, config_path)
        if typical is not None and corner != typical:
            raise DatasheetError(f"{config_path}: typical corner {corner} is not {typical}")
        typical = corner
        rows += own
        sources.append(f"{' and '.join(config['files'])} with {values_path}")
        if supply is not None and not is_block:
            supply_values = read_supply(supply, [corner["name"] for corner in config["corner"]])
            sources.append(f"{supply}/CORNER/command.log")
    text = table(rows, typical, sources)
    if supply_values is not None:
        text += supply_table(supply_values, channel[2])
    return text


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_rows", description=__doc__)
    parser.add_argument("--channel", nargs=3, required=True, metavar=("CONFIG", "VALUES", "LABEL"),
                        help="the channel's configuration, its values.csv and the run's label")
    parser.add_argument("--block", nargs=3, action="append", default=[],
                        metavar=("CONFIG", "VALUES", "LABEL"), help="a drawn cell's run, likewise")
    parser.add_argument("--root", default=".", help="folder that includes are relative to")
    parser.add_argument("--supply", metavar="FRAME_RUN",
                        help="the channel run's frame folder, whose corners' command logs give the supply")
    parser.add_argument("--out", required=True, help="RST file to write")
    arguments = parser.parse_args(argv[1:])

    try:
        text = build(arguments.channel, arguments.block, arguments.root, arguments.supply)
        Path(arguments.out).write_text(text)
    except (DatasheetError, OSError) as error:
        print(f"datasheet_rows: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
