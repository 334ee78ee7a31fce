import json
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import seq_netlist as sn

LIBRARY = """\
* NGSPICE file created from sky130_fd_sc_hd__nor2_1.ext - technology: sky130A

.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775
+ ps=0.92 w=0.65 l=0.15
X2 a_109_297# B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.105 pd=1.21 as=0.26 ps=2.52 w=1 l=0.15
X3 Y B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
C0 A B 0.05841f
C1 Y VNB 0.06051f $ **FLOATING
.ends

.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
R0 VGND LO sky130_fd_pr__res_generic_po w=0.48 l=0.045
R1 HI VPWR sky130_fd_pr__res_generic_po w=0.48 l=0.045
.ends
"""


def design(cells, ports=None, netnames=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "b": {"direction": "input", "bits": [3]},
                      "y": {"direction": "output", "bits": [4]}}
    netnames = netnames or {"a": {"hide_name": 0, "bits": [2]}, "b": {"hide_name": 0, "bits": [3]},
                            "y": {"hide_name": 0, "bits": [4]}}
    return json.dumps({"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames}}})


NOR = {"$abc$1": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [2], "B": [3], "Y": [5]}},
       "$abc$2": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [5], "B": [5], "Y": [4]}}}


def test_known_netlist():
    lines = sn.build(design(NOR), LIBRARY, "top").splitlines()
    assert ".subckt top vddd vss a b y" in lines
    assert "x1 a b vss vss vddd vddd n5 extracted_sky130_fd_sc_hd__nor2_1" in lines
    assert "x2 n5 n5 vss vss vddd vddd y extracted_sky130_fd_sc_hd__nor2_1" in lines
    assert ".subckt extracted_sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y" in lines
    # continuation joined, floating marks dropped, unused cells left out
    assert "X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15" in lines
    assert "C1 Y VNB 0.06051f" in lines
    assert not any("conb" in line for line in lines)


def test_tie_cell_keeps_its_unused_pin():
    cells = {"$tie": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"LO": [4]}},
             "$abc$1": NOR["$abc$1"] | {"connections": {"A": [2], "B": [3], "Y": [5]}}}
    text = sn.build(design(cells), LIBRARY, "top")
    assert "x1 vss vss vddd vddd tie1_hi y extracted_sky130_fd_sc_hd__conb_1" in text.splitlines()


@pytest.mark.parametrize("cells, library, message", [
    ({"$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [4]}}},
     LIBRARY, "not in the library"),
    ({"$1": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [2], "Y": [4]}}},
     LIBRARY, "pin B is not connected"),
    ({"$1": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [2], "B": ["1"], "Y": [4]}}},
     LIBRARY, "tied to 1"),
    (NOR, LIBRARY.replace("ad=0.26 pd=2.52 as=0.105 ps=1.21 ", ""), "X0 has no ad, as, pd, ps"),
    (NOR, "\n".join(line for line in LIBRARY.splitlines() if line[:1] not in "XC+"), "has no devices"),
])
def test_bad_design_fails(cells, library, message):
    with pytest.raises(sn.NetlistError, match=message):
        sn.build(design(cells), library, "top")


def test_ports_on_one_net_fail():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(sn.NetlistError, match="share a net"):
        sn.build(design(NOR, ports=ports), LIBRARY, "top")


@pytest.mark.parametrize("text", [None, "", "{\"modules\": {}}", "{\"modules\": {\"top\": {\"ports\": 3"])
def test_missing_or_garbled_design_fails(tmp_path, text):
    path = tmp_path / "design.json"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPTS / "seq_netlist.py"), str(path), str(tmp_path / "out.spice"),
                             "--top", "top", "--mag", str(tmp_path), "--magicrc", str(tmp_path / "rc")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith("seq_netlist: ")
    assert not (tmp_path / "out.spice").exists()
