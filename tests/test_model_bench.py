import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import model_bench as bench  # noqa: E402

HEADER = " ".join(bench.BLOCK_COLUMNS)


LEVELS = (1.0, 1.04, 1.15, 1.3, 1.5, 1.7, 1.9, 2.1, 2.25, 2.3)


def block_rows(c_fast=190e-15, efficiency=1.0, c_rise=None):
    """Blocks as the deck prints them, for a channel with known parameters.

    c_rise maps a level to extra capacitance there, on the hold-open and joined tables."""
    g_dark = 1 / 100e3
    g_full = 1 / (100e3 * (1 - 0.0316 * bench.DT_FULL_SCALE))
    lines = [HEADER]
    for level in LEVELS:
        extra = (c_rise or {}).get(level, 0.0)
        i_dark = -1e-11
        i_active = i_dark - efficiency * 0.5 * (g_full - g_dark)
        i_blind = i_dark + efficiency * 0.002 / 100e3
        out = 0.98 * level + 0.87
        values = [level, i_dark, i_active, i_blind, 0.5, 2.9, out, -c_fast + 70e-15 - extra, -1.1e-12, -70e-15,
                  -c_fast - extra, -1.2e-12]
        lines.append(" ".join(f"{value:.6g}" for value in values))
    return "\n".join(lines) + "\n"


def sweep():
    # clamps that feed 100 nA per 0.1 V below 0.9 V and draw as much above 2.35 V
    points = []
    for k in range(15):
        v = 0.5 + 0.03 * k
        points.append((v, -1e-6 * max(0.0, 0.9 - v)))
    for k in range(13):
        v = 2.33 + 0.04 * k
        points.append((v, 1e-6 * max(0.0, v - 2.35)))
    return points


def test_events_follow_the_line_lengths():
    events = bench.events(bench.LINES)
    times = {(kind, number): t for kind, t, _, number in events}
    assert times[("release", 0)] == pytest.approx(20000.5)
    # line 2 starts two fast lines after the first window, its output is read in line 3
    assert times[("measure", 2)] == pytest.approx(20250 + 3 * 10400 + 5000)
    # line 3 is slow, so line 4 starts 69.4 us after it
    assert times[("measure", 3)] == pytest.approx(20250 + 3 * 10400 + 69400 + 5000)
    # the speed pin rises inside line 2, before its reset phase
    assert 20250 + 2 * 10400 < times[("speed", 1)] < 20250 + 2 * 10400 + 10000
    assert [kind for kind, *_ in events].count("temperature") == 4
    assert events[-1][0] == "stop"


def test_channel_sources_match_the_events():
    text = bench.channel_sources(bench.events(bench.LINES))
    assert "vdt dtk 0 pwl(" in text
    assert "{vddd}" in text
    assert ".csparam t_out_4 = 0.00019525" in text


def test_channel_sources_need_a_stop():
    with pytest.raises(bench.BenchError):
        bench.channel_sources([("release", 1.0, 0.0, 0)])


def test_parameters_of_a_known_channel(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(block_rows())
    blocks = bench.read_blocks(path)
    steps = [-3.0] * bench.STEP_LEVELS
    params = bench.model_parameters(blocks, sweep(), steps, steps)
    assert params["efficiency_active_0"] == pytest.approx(1.0, abs=1e-6)
    assert params["efficiency_blind_9"] == pytest.approx(1.0, abs=1e-6)
    assert params["c_joined_fast_3"] == pytest.approx(190e-15)
    assert params["c_vint_fast_3"] == pytest.approx(120e-15)
    assert params["follower_out_9"] == pytest.approx(0.98 * 2.3 + 0.87)
    assert params["step_fast_0"] == pytest.approx(-3e-3)
    # 40 nA past each knee, on the sweep's grid
    assert params["clamp_low"] == pytest.approx(0.86)
    assert params["clamp_high"] == pytest.approx(2.33 + 0.04 * 2)


def test_a_halved_efficiency_is_seen(tmp_path):
    path = tmp_path / "blocks.txt"
    path.write_text(block_rows(efficiency=0.5))
    with pytest.raises(bench.BenchError):
        bench.model_parameters(bench.read_blocks(path), sweep(), [0.0] * 7, [0.0] * 7)


def test_garbled_blocks_fail(tmp_path):
    path = tmp_path / "blocks.txt"
    text = block_rows().replace("1.15", "1.1x5", 1)
    path.write_text(text)
    with pytest.raises((bench.BenchError, ValueError)):
        bench.read_blocks(path)
    path.write_text(block_rows().replace("c_hold", "c_held"))
    with pytest.raises(bench.BenchError):
        bench.read_blocks(path)
    path.write_text("\n".join(block_rows().splitlines()[:4]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.read_blocks(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(OSError):
        bench.read_blocks(tmp_path / "none.txt")
    with pytest.raises(OSError):
        bench.read_steps(tmp_path / "none.txt")


def test_steps_need_both_windows(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text("Index   steps\n" + "".join(f"{k}\t{-1.0 - k}\n" for k in range(14)))
    fast, slow = bench.read_steps(path)
    assert fast[0] == -1.0 and slow[0] == -8.0
    path.write_text("Index   steps\n" + "".join(f"{k}\t{-1.0 - k}\n" for k in range(13)))
    with pytest.raises(bench.BenchError):
        bench.read_steps(path)


def test_no_clamp_fails():
    flat = [(0.4 + 0.02 * k, 0.0) for k in range(110)]
    with pytest.raises(bench.BenchError):
        bench.clamp_levels(flat, 1.0, 2.3)


def test_worse_window_in_either_order():
    transistors = {"fast": 1.0, "slow": 1.0}
    worst, errors = bench.fs_error_pct({"fast": 1.03, "slow": 0.99}, transistors)
    assert worst == pytest.approx(3.0)
    assert errors["slow"] == pytest.approx(1.0)
    worst, _ = bench.fs_error_pct({"fast": 0.99, "slow": 1.03}, transistors)
    assert worst == pytest.approx(3.0)
    # a model at half the transistors' full scale is 50 % off, not 100 %
    worst, _ = bench.fs_error_pct({"fast": 0.5, "slow": 1.0}, transistors)
    assert worst == pytest.approx(50.0)


def test_full_scale_is_dark_less_bright():
    outputs = {0: 2.9, 1: 2.9, 2: 1.9, 3: 2.88, 4: 1.86}
    assert bench.full_scale(outputs) == pytest.approx({"fast": 1.0, "slow": 1.02})


def test_transistor_full_scale_must_be_positive():
    with pytest.raises(bench.BenchError):
        bench.fs_error_pct({"fast": 1.0, "slow": 1.0}, {"fast": -1.0, "slow": 1.0})


def test_model_outputs_must_be_valid():
    text = "out_0 = 2.9 valid = 1\nout_1 = 2.9 valid = 1\n"
    assert bench.read_model_outputs(text, 2) == {0: 2.9, 1: 2.9}
    with pytest.raises(bench.BenchError):
        bench.read_model_outputs("out_0 = 2.9 valid = 0\nout_1 = 2.9 valid = 1\n", 2)
    with pytest.raises(bench.BenchError):
        bench.read_model_outputs("out_0 = 2.9 valid = 1\n", 2)


def test_measures_must_all_be_printed():
    log = "out_0 = 2.91\nvalid_0 = 1.8\n"
    assert bench.read_measures(log, ["out_0", "valid_0"]) == {"out_0": 2.91, "valid_0": 1.8}
    with pytest.raises(bench.BenchError):
        bench.read_measures(log, ["out_0", "out_1"])


def test_span_over_the_working_range_only(tmp_path):
    path = tmp_path / "blocks.txt"
    # 3 fF more at 1.15 V, and 20 fF at 1.0 V and 2.3 V, outside the range
    path.write_text(block_rows(c_rise={1.15: 3e-15, 1.0: 20e-15, 2.3: 20e-15}))
    steps = [-3.0] * bench.STEP_LEVELS
    params = bench.model_parameters(bench.read_blocks(path), sweep(), steps, steps)
    spans = bench.capacitance_span(params)
    assert spans["c_vint_fast"] == pytest.approx(3e-15)
    assert spans["c_joined_fast"] == pytest.approx(3e-15)


def test_span_takes_the_larger_table_in_either_order(tmp_path):
    params = {f"level_{k}": level for k, level in enumerate(LEVELS)}
    for k in range(len(LEVELS)):
        params[f"c_vint_fast_{k}"] = 120e-15 + (1e-15 if k == 3 else 0.0)
        params[f"c_joined_fast_{k}"] = 190e-15 - (5e-15 if k == 6 else 0.0)
    spans = bench.capacitance_span(params)
    assert spans["c_vint_fast"] == pytest.approx(1e-15)
    assert spans["c_joined_fast"] == pytest.approx(5e-15)
    swapped = dict(params)
    for k in range(len(LEVELS)):
        swapped[f"c_vint_fast_{k}"], swapped[f"c_joined_fast_{k}"] = params[f"c_joined_fast_{k}"], params[f"c_vint_fast_{k}"]
    spans = bench.capacitance_span(swapped)
    assert spans["c_vint_fast"] == pytest.approx(5e-15)
    assert spans["c_joined_fast"] == pytest.approx(1e-15)


def test_span_needs_levels_inside_the_range():
    params = {f"level_{k}": 0.5 + 0.01 * k for k in range(len(LEVELS))}
    for k in range(len(LEVELS)):
        params[f"c_vint_fast_{k}"] = params[f"c_joined_fast_{k}"] = 1e-13
    with pytest.raises(bench.BenchError):
        bench.capacitance_span(params)
