import struct
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_frame


def wrdata(rows, header=False):
    lines = [" time            v(out)          time            v(vint)         time            v(valid)"] if header else []
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n"


ROWS = [(step * 1e-6, 2.8 - 0.01 * step, step * 1e-6, 1.85 + 0.01 * step, step * 1e-6, 1.8 * (step > 20))
        for step in range(50)]


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


@pytest.mark.parametrize("header", [False, True])
def test_plot_written(tmp_path, header):
    source = tmp_path / "frame.txt"
    source.write_text(wrdata(ROWS, header))
    png = tmp_path / "frame.png"
    assert plot_frame.main(["plot_frame", str(source), str(png), "frame, tt"]) == 0
    assert png_size(png) == (800, 500)


@pytest.mark.parametrize("text", [
    "",
    wrdata([row[:3] for row in ROWS]),
    wrdata(ROWS[:10] + [(1.0, 2.0, 2.0, 1.0, 1.0, 0.0)]),
    wrdata(ROWS[:10] + [(1.0, 2.0, 1.0, 1.0, 2.0, 0.0)]),
    wrdata(ROWS).replace("2.80000000e+00", "2.8x"),
    wrdata(ROWS).replace("2.80000000e+00", "nan"),
    wrdata(ROWS[:1]),
])
def test_bad_data_fails(tmp_path, text):
    source = tmp_path / "frame.txt"
    source.write_text(text)
    png = tmp_path / "frame.png"
    assert plot_frame.main(["plot_frame", str(source), str(png)]) != 0
    assert not png.exists()


def test_missing_file_fails(tmp_path):
    assert plot_frame.main(["plot_frame", str(tmp_path / "none.txt"), str(tmp_path / "f.png")]) != 0
