import math
import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402

FREQUENCIES = [10 ** (1 + step / 10) for step in range(61)]


def wrdata(names, rows):
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def noise_text():
    # flicker corner at 10 kHz over a 0.3 pA/rtHz floor
    rows = [(f, 0.3e-12 * math.sqrt(1 + 1e4 / f), 3e-6 * math.sqrt(1 + 1e4 / f)) for f in FREQUENCIES]
    return wrdata(plot_datasheet.NOISE_COLUMNS, rows)


def loop_text(name, unity_hz=1e6):
    rows = []
    for f in FREQUENCIES:
        # integrator with a second pole at twice the crossover
        gain = abs(unity_hz / (1j * f) / (1 + 1j * f / (2 * unity_hz)))
        phase = -90 - math.degrees(math.atan(f / (2 * unity_hz)))
        rows.append((f, 20 * math.log10(gain), phase))
    return wrdata(plot_datasheet.LOOPS[name][1], rows)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def write_loops(folder, blind=None):
    for name, (file_name, _) in plot_datasheet.LOOPS.items():
        text = blind if name == "blind" and blind is not None else loop_text(name)
        (folder / file_name).write_text(text)


def test_noise_plot(tmp_path):
    (tmp_path / plot_datasheet.NOISE_FILE).write_text(noise_text())
    png = tmp_path / "noise.png"
    assert plot_datasheet.main(["plot_datasheet", "noise", str(tmp_path), str(png), "test run"]) == 0
    assert png_size(png) == (600, 400)


def test_loop_plot(tmp_path):
    write_loops(tmp_path)
    png = tmp_path / "loop.png"
    assert plot_datasheet.main(["plot_datasheet", "loop", str(tmp_path), str(png), "test run"]) == 0
    assert png_size(png) == (600, 400)


def test_margin(tmp_path):
    # crossover a little below 1 MHz, where the second pole takes about 24 deg
    path = tmp_path / "loop_active.txt"
    path.write_text(loop_text("active"))
    unity, margin = plot_datasheet.crossover(*plot_datasheet.read_wrdata(path, plot_datasheet.LOOPS["active"][1]))
    assert unity == pytest.approx(0.906e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(unity / 2e6)), abs=0.2)


def test_missing_file_fails(tmp_path):
    png = tmp_path / "noise.png"
    assert plot_datasheet.main(["plot_datasheet", "noise", str(tmp_path), str(png), "test run"]) != 0
    assert not png.exists()


@pytest.mark.parametrize("blind", [
    "",
    loop_text("active"),
    loop_text("blind").replace("e+01", "e+0x", 1),
    loop_text("blind", unity_hz=1e12),
])
def test_bad_loop_file_fails(tmp_path, blind):
    write_loops(tmp_path, blind)
    png = tmp_path / "loop.png"
    assert plot_datasheet.main(["plot_datasheet", "loop", str(tmp_path), str(png), "test run"]) != 0
    assert not png.exists()
