#!/usr/bin/env python3
"""SPICE netlist of a synthesised module from the standard cells' extracted layouts."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RAILS = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
TIE_CELL = "sky130_fd_sc_hd__conb_1"
JUNCTION = ("ad", "as", "pd", "ps")

# The cells are renamed, because a simulation setup that knows the kit's names may put
# back the kit's netlists, which have no junction areas and no wiring.
PREFIX = "extracted_"


class NetlistError(Exception):
    pass


def read_design(text, top):
    try:
        module = json.loads(text)["modules"][top]
        ports = [(name, port["direction"], port["bits"]) for name, port in module["ports"].items()]
        cells = [(name, cell["type"], cell["connections"]) for name, cell in module["cells"].items()]
        netnames = module["netnames"]
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise NetlistError(f"no module {top} in the netlist ({error!r})") from None
    if not cells:
        raise NetlistError(f"module {top} has no cells")
    return ports, cells, netnames


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower() or "net"


def name_nets(ports, netnames):
    names = {}
    used = set(RAILS.values())

    def claim(bit, name):
        while name in used:
            name += "_"
        used.add(name)
        names[bit] = name
        return name

    for name, _, bits in ports:
        if len(bits) != 1:
            raise NetlistError(f"port {name} has {len(bits)} bits; split the ports first")
        if bits[0] in names:
            raise NetlistError(f"ports {names[bits[0]]} and {name} share a net")
        if bits[0] in ("0", "1", "x", "z"):
            raise NetlistError(f"port {name} is tied to {bits[0]}; map constants to tie cells")
        claim(bits[0], spice_name(name))

    for name, net in sorted(netnames.items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                claim(bit, spice_name(name if len(bits) == 1 else f"{name}_{index}"))
    return names, claim


def read_library(text):
    cells = {}
    current = None
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and current:
            current[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = [line]
            cells[words[1]] = current
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current.append(line)
    return cells


def check_cell(name, lines):
    if not any(line[0] in "XxRr" for line in lines[1:]):
        raise NetlistError(f"{name} has no devices")
    for line in lines[1:]:
        words = line.split()
        if words[0][0] in "Xx" and "fet" in line:
            keys = {word.split("=")[0].lower() for word in words if "=" in word}
            missing = [key for key in JUNCTION if key not in keys]
            if missing:
                raise NetlistError(f"{name}: {words[0]} has no {', '.join(missing)}")


def in_order(body):
    # Magic writes the capacitors in no fixed order, so they are sorted and renumbered
    # to keep the netlist the same from one build to the next.
    capacitors = sorted(line.split(None, 1)[1] for line in body if line[0] in "Cc")
    return [line for line in body if line[0] not in "Cc"] + [f"C{number} {rest}" for number, rest in enumerate(capacitors)]


def build(design_text, library_text, top):
    ports, cells, netnames = read_design(design_text, top)
    library = read_library(library_text)
    names, claim = name_nets(ports, netnames)

    instances = []
    for number, (cell, kind, connections) in enumerate(cells, 1):
        if kind not in library:
            raise NetlistError(f"cell {kind} is not in the library")
        pins = library[kind][0].split()[2:]
        extra = set(connections) - set(pins)
        if extra:
            raise NetlistError(f"{kind} has no pin {', '.join(sorted(extra))}")
        nets = []
        for pin in pins:
            if pin in RAILS:
                nets.append(RAILS[pin])
            elif pin in connections:
                bit = connections[pin][0]
                if bit in ("0", "1", "x", "z"):
                    raise NetlistError(f"{kind} pin {pin} is tied to {bit}; map constants to tie cells")
                nets.append(names[bit] if bit in names else claim(bit, f"n{bit}"))
            elif kind == TIE_CELL:
                nets.append(claim((number, pin), f"tie{number}_{pin.lower()}"))
            else:
                raise NetlistError(f"{kind} pin {pin} is not connected")
        instances.append(f"x{number} {' '.join(nets)} {PREFIX}{kind}")

    out = [f"* {top} in sky130_fd_sc_hd cells, transistors and capacitance from the cells' layouts", ""]
    out.append(f".subckt {top} vddd vss {' '.join(names[bits[0]] for _, _, bits in ports)}")
    out += instances
    out += [f".ends {top}", ""]
    for kind in sorted({kind for _, kind, _ in cells}):
        check_cell(kind, library[kind])
        header, *body = library[kind]
        out += [header.replace(kind, PREFIX + kind, 1), *in_order(body), ".ends", ""]
    return "\n".join(out)


def extract(kinds, mag_dir, magicrc, work):
    # One extraction per cell keeps each subcircuit complete, with its own parasitics.
    work = Path(work).resolve()
    lines = [
        f"addpath {mag_dir}",
        f"extract path {work}",
        "extract no resistance",
        "ext2spice format ngspice",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0.01",
    ]
    for kind in kinds:
        lines += [f"load {kind}", "extract all", f"ext2spice -p {work} -o {work}/{kind}.spice"]
    lines.append("quit -noprompt")
    script = work / "extract.tcl"
    script.write_text("\n".join(lines) + "\n")
    log = work / "magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                                stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                cwd=work)
    texts = []
    for kind in kinds:
        path = work / f"{kind}.spice"
        if result.returncode or not path.is_file():
            tail = "\n".join(log.read_text().splitlines()[-15:])
            raise NetlistError(f"magic did not extract {kind}:\n{tail}")
        texts.append(path.read_text())
    return "\n".join(texts)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", help="yosys JSON netlist")
    parser.add_argument("output", help="SPICE netlist to write")
    parser.add_argument("--top", default="haibdi_seq")
    parser.add_argument("--mag", required=True, help="folder of the cells' Magic views")
    parser.add_argument("--magicrc", required=True)
    args = parser.parse_args(argv[1:])

    output = Path(args.output)
    try:
        design_text = Path(args.design).read_text()
        _, cells, _ = read_design(design_text, args.top)
        kinds = sorted({kind for _, kind, _ in cells})
        output.parent.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(dir=output.parent, prefix=".extract_") as work:
            library_text = extract(kinds, args.mag, args.magicrc, work)
        text = build(design_text, library_text, args.top)
    except (OSError, NetlistError) as error:
        print(f"seq_netlist: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
