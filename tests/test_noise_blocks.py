import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import haibdi_measure as hm  # noqa: E402
import noise_blocks  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "noise_blocks.py")
GAIN = 1e6


def detail(devices, total=None, extra=""):
    """A noise1 dump: device totals, their parts, and the spectra."""
    lines = []
    for name, density in devices:
        lines.append(f"onoise.m.xfe.{name}.msky130_fd_pr__nfet_g5v0d10v5 = {density:e}")
        lines.append(f"onoise.m.xfe.{name}.msky130_fd_pr__nfet_g5v0d10v5.1overf = {density / 2:e}")
        lines.append(f"onoise.m.xfe.{name}.msky130_fd_pr__nfet_g5v0d10v5.id = {density / 3:e}")
    if total is None:
        total = math.sqrt(sum(d * d for _, d in devices))
    lines.append(f"onoise_spectrum = {total:e}")
    lines.append(f"inoise_spectrum = {total / GAIN:e}")
    return "\n".join(lines) + "\n" + extra


DEVICES = [("xota_n.xm2", 3e-7), ("xota_n.xm3", 4e-7), ("xota_p.xm2", 1.2e-7)]


def run(tmp_path, text):
    path = tmp_path / "noise_detail.txt"
    path.write_text(text)
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_known_blocks(tmp_path):
    path = tmp_path / "noise_detail.txt"
    path.write_text(detail(DEVICES))
    figures = noise_blocks.blocks(noise_blocks.read_detail(str(path)))
    assert figures["ota_n"] == pytest.approx(0.5, abs=1e-9)
    assert figures["ota_p"] == pytest.approx(0.12, abs=1e-9)
    assert set(figures) == {"ota_n", "ota_p"}


def test_order_does_not_matter(tmp_path):
    forward = tmp_path / "a.txt"
    backward = tmp_path / "b.txt"
    forward.write_text(detail(DEVICES))
    backward.write_text(detail(list(reversed(DEVICES))))
    assert (noise_blocks.blocks(noise_blocks.read_detail(str(forward)))
            == noise_blocks.blocks(noise_blocks.read_detail(str(backward))))


def test_prints_figures(tmp_path):
    done = run(tmp_path, detail(DEVICES))
    assert done.returncode == 0
    assert "noise_ota_n_pa = 0.5\n" in done.stdout
    assert "noise_ota_p_pa = 0.12\n" in done.stdout


@pytest.mark.parametrize("text", [
    "",
    detail(DEVICES).replace("onoise_spectrum", "onoise_other"),
    detail(DEVICES).replace("4.000000e-07", "4.0x-07", 1),
    detail(DEVICES, total=1e-6),
    detail(DEVICES, extra="inoise_spectrum = 1e-12\n"),
    detail(DEVICES, total=math.sqrt(0.25e-12 + 0.0144e-12 + 1e-14), extra="onoise.r.rload = 1e-7\n"),
])
def test_bad_input_fails(tmp_path, text):
    done = run(tmp_path, text)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0


def test_extracted_primitive_counts_to_its_cell(tmp_path):
    devices = DEVICES + [("xinj.xm1", 2e-7)]
    total = math.sqrt(sum(d * d for _, d in devices) + 1e-14)
    text = detail(devices, total=total, extra="onoise.r.xcint.rfloat0 = 1e-7\n")
    path = tmp_path / "noise_detail.txt"
    path.write_text(text)
    figures = noise_blocks.blocks(noise_blocks.read_detail(str(path)))
    assert figures["cint"] == pytest.approx(0.1, abs=1e-9)
    assert figures["inj"] == pytest.approx(0.2, abs=1e-9)
