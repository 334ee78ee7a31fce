import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "overrange_post.py"

GOOD = {"or_ref_dark_out": "2.800", "or_hot_dark_out": "2.803",
        "or_cold_dark_out": "2.799", "or_full_scale_v": "1.000"}


def run(tmp_path, text):
    log = tmp_path / "overrange.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(log)], capture_output=True, text=True)


def render(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


@pytest.mark.parametrize("hot, cold, hot_pct, cold_pct", [
    ("2.803", "2.799", 0.3, 0.1),
    ("2.799", "2.803", 0.1, 0.3),
])
def test_errors_both_orders(tmp_path, hot, cold, hot_pct, cold_pct):
    values = dict(GOOD, or_hot_dark_out=hot, or_cold_dark_out=cold)
    result = run(tmp_path, render(values))
    # a miss of the 0.1 % limit is still a clean exit
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["or_hot_error_pct"] == pytest.approx(hot_pct, abs=1e-6)
    assert figures["or_cold_error_pct"] == pytest.approx(cold_pct, abs=1e-6)
    assert figures["or_limit_pct"] == 0.1


@pytest.mark.parametrize("text", [
    "",
    render({name: value for name, value in GOOD.items() if name != "or_cold_dark_out"}),
    render(dict(GOOD, or_hot_dark_out="2.8o3")),
    render(dict(GOOD, or_ref_dark_out="nan")),
    render(dict(GOOD, or_full_scale_v="0.0")),
    render(GOOD) + "or_ref_dark_out = 2.801\n",
])
def test_bad_log_fails(tmp_path, text):
    result = run(tmp_path, text)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "overrange_post:" in result.stderr
