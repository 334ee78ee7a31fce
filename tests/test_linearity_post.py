import subprocess
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
import haibdi_measure as hm


def level_dt(current):
    resistance = hm.VREF_A_V / (hm.VREF_A_V / hm.R0_OHM + current)
    return (1.0 - resistance / hm.R0_OHM) / hm.TCR_PER_K


def channel_values():
    values = {}
    for window, swing, bow in (("fast", 1.00, 0.0), ("slow", 1.02, 2e-3)):
        for level in range(6):
            fraction = level / 5
            values[f"lin_{window}_dt{level}"] = f"{level_dt(fraction * 20e-9):.12e}"
            values[f"lin_{window}_out{level}"] = \
                f"{2.8 - swing * fraction + bow * 4 * fraction * (1 - fraction):.12e}"
    return values


def run(tmp_path, values, extra="", by_argument=False):
    lines = ["Note: Simulation executed from .control section"]
    lines += [f"{name:20s}=  {value}" for name, value in values.items()]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n" + extra)
    command = [sys.executable, str(SCRIPTS / "linearity_post.py")]
    if by_argument:
        command.append(str(tmp_path / "run.log"))
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": "" if by_argument else str(tmp_path)}
    return subprocess.run(command, capture_output=True, text=True, env=environment)


@pytest.mark.parametrize("by_argument", [False, True])
def test_figures(tmp_path, by_argument):
    result = run(tmp_path, channel_values(), by_argument=by_argument)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["inl_fast_pct", "inl_slow_pct", "fs_mismatch_pct",
                             "full_scale_fast_v", "full_scale_slow_v"]
    assert float(figures["inl_fast_pct"]) < 1e-6
    assert float(figures["inl_slow_pct"]) == pytest.approx(96 * 2e-3 / 1.02, rel=1e-5)
    assert float(figures["fs_mismatch_pct"]) == pytest.approx(2.0, rel=1e-5)
    assert float(figures["full_scale_fast_v"]) == pytest.approx(1.00, rel=1e-5)
    assert float(figures["full_scale_slow_v"]) == pytest.approx(1.02, rel=1e-5)


def drop(values, name):
    del values[name]


def zero_full_scale(values):
    values["lin_fast_out5"] = values["lin_fast_out0"]


def flat_current(values):
    values["lin_slow_dt3"] = values["lin_slow_dt2"]


@pytest.mark.parametrize("change, extra", [
    (lambda values: drop(values, "lin_slow_out3"), ""),
    (lambda values: values.update(lin_fast_out2="2.7x1"), ""),
    (lambda values: values.update(lin_fast_dt4="nan"), ""),
    (lambda values: values.clear(), ""),
    (None, "lin_fast_out4 = 2.1\n"),
    (None, "lin_fast_dt6 = 0.2\nlin_fast_out6 = 1.6\n"),
    (flat_current, ""),
    (zero_full_scale, ""),
])
def test_bad_log_fails(tmp_path, change, extra):
    values = channel_values()
    if change:
        change(values)
    result = run(tmp_path, values, extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "linearity_post:" in result.stderr


@pytest.mark.parametrize("text", [None, "", "\n \n"])
def test_missing_or_empty_log_fails(tmp_path, text):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPTS / "linearity_post.py"), str(log)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "linearity_post:" in result.stderr
