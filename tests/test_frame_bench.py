import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import frame_bench as bench  # noqa: E402

# the first line's edges of a run at tt on d_cosim, in seconds
EDGES = {"edge_rst_open": 20.251e-6, "edge_pre_close": 26.251e-6, "edge_pre_open": 26.451e-6,
         "edge_smp_close": 26.551e-6, "edge_smp_open": 30.251e-6, "edge_rst_close": 30.351e-6,
         "edge_valid_rise": 30.751e-6}


def runs(shift_ns=0.0, edge="edge_smp_close"):
    frame = dict(EDGES, full_scale_fast_v=1.0, full_scale_slow_v=0.98, supply_ua=82.0, supply_second_ua=81.5,
                 trim_mv=-3.0)
    frame.update({name: 0.9 for name in bench.VINT_FIGURES})
    supply = dict(EDGES, supply_ua=89.7, supply_vddd_ua=6.5)
    supply[edge] += shift_ns * 1e-9
    return frame, supply


def test_figures_take_supply_from_the_cells_and_full_scale_from_the_frame():
    frame, supply = runs(shift_ns=2.0)
    result = bench.figures(frame, supply)
    assert result["supply_ua"] == 89.7
    assert result["supply_vddd_ua"] == 6.5
    assert result["supply_cosim_ua"] == 82.0
    assert result["full_scale_fast_v"] == 1.0
    assert result["edge_mismatch_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("shift_ns", [100.0, -100.0])
def test_an_edge_a_cycle_away_fails_in_either_direction(shift_ns):
    frame, supply = runs(shift_ns=shift_ns, edge="edge_pre_open")
    with pytest.raises(bench.BenchError):
        bench.figures(frame, supply)


def test_a_missing_edge_fails():
    log = "supply_ua = 8.9e+01\nsupply_vddd_ua = 6.5e+00\n"
    with pytest.raises(bench.BenchError):
        bench.read_measures(log, bench.SUPPLY_FIGURES + bench.EDGES)


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        bench.read_measures("supply_ua = 8.9e+0x\n", ["supply_ua"])


def test_without_the_cells_run_there_is_no_supply_figure():
    frame, _ = runs()
    result = bench.figures(frame)
    assert "supply_ua" not in result
    assert result["supply_cosim_ua"] == 82.0
