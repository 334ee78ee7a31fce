import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import haibdi_measure as hm  # noqa: E402
import model_records as records  # noqa: E402


def test_temperature_step_gives_its_current():
    assert records.dt_for(20e-9) == pytest.approx(0.126078, rel=1e-5)
    for current in (1e-9, 10e-9, 20e-9):
        assert hm.difference_current(records.dt_for(current)) == pytest.approx(current, rel=1e-9)


def test_inl_of_a_bent_curve():
    currents = [0.0, 5e-9, 10e-9, 15e-9, 20e-9]
    outputs = [2.9, 2.65, 2.39, 2.15, 1.9]
    inl = records.inl_curve_pct(currents, outputs)
    # the end-point line passes 2.40 at 10 nA, and the curve is 10 mV under it
    assert inl[2] == pytest.approx(-1.0)
    assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0)


def test_transfer_lines_cover_both_windows():
    lines = records.transfer_lines()
    assert len(lines) == 2 * records.LEVELS + 2
    assert lines[0] == (False, 0.0)
    assert sum(1 for slow, _ in lines if slow) == records.LEVELS + 1
    assert lines[-1][1] == pytest.approx(records.dt_for(20e-9))


def test_window_curve_drops_the_speed_change_line():
    held = [(False, 0.0, 2.9)]
    held += [(False, records.dt_for(20e-9 * k / 2), 2.9 - 0.5 * k) for k in range(3)]
    held += [(True, 0.0, 2.91)]
    held += [(True, records.dt_for(20e-9 * k / 2), 2.91 - 0.51 * k) for k in range(3)]
    currents, outputs = records.window_curve(held, True)
    assert outputs == pytest.approx([2.91, 2.40, 1.89])
    assert currents[-1] == pytest.approx(20e-9)
    currents, outputs = records.window_curve(held, False)
    assert outputs == pytest.approx([2.9, 2.4, 1.9])


def test_parameters_must_be_readable(tmp_path):
    path = tmp_path / "params.args"
    path.write_text("# written by make model-params\n+vrst=2.05\n+level_0=0.75\n")
    assert records.read_params(path) == ["+vrst=2.05", "+level_0=0.75"]
    path.write_text("+vrst=2.05\nlevel_0 0.75\n")
    with pytest.raises(records.RecordError):
        records.read_params(path)
    path.write_text("# nothing\n")
    with pytest.raises(records.RecordError):
        records.read_params(path)
    with pytest.raises(OSError):
        records.read_params(tmp_path / "none.args")


def test_frame_has_its_speed_change():
    lines = records.frame_lines()
    assert len(lines) == records.FRAME_LINES
    assert not lines[records.SPEED_CHANGE_LINE - 1][0]
    assert lines[records.SPEED_CHANGE_LINE][0]
    assert not lines[0][0]


def test_inl_difference_at_the_transistors_levels():
    model_currents = [20e-9 * k / 100 for k in range(101)]
    # model bowed by 5 mV in the middle, on a 1 V swing
    model_outputs = [2.25 - 1.0 * c / 20e-9 - 0.005 * (1 - (2 * c / 20e-9 - 1) ** 2) for c in model_currents]
    currents = [4e-9 * k for k in range(6)]
    straight = [2.25 - 1.0 * c / 20e-9 for c in currents]
    difference = records.inl_difference_pct(model_currents, model_outputs, currents, straight)
    # at 8 and 12 nA the bow is 0.005 x 0.96 of the swing
    assert difference == pytest.approx(0.48, rel=1e-3)
    # the same bow in the transistors leaves no difference, whichever side carries it
    bowed = [2.25 - 1.0 * c / 20e-9 - 0.005 * (1 - (2 * c / 20e-9 - 1) ** 2) for c in currents]
    assert records.inl_difference_pct(model_currents, model_outputs, currents, bowed) == pytest.approx(0, abs=1e-9)
    assert records.inl_difference_pct(model_currents, [2.25 - c / 20e-9 for c in model_currents],
                                      currents, bowed) == pytest.approx(0.48, rel=1e-3)


def test_inl_difference_needs_levels_inside_the_curve():
    model_currents = [20e-9 * k / 100 for k in range(101)]
    model_outputs = [2.25 - c / 20e-9 for c in model_currents]
    with pytest.raises(records.RecordError):
        records.inl_difference_pct(model_currents, model_outputs, [0.0, 10e-9, 30e-9], [2.25, 1.75, 0.75])


def test_inl_difference_takes_a_top_level_rounded_past_the_curve():
    model_currents = [20e-9 * k / 100 for k in range(101)]
    model_outputs = [2.25 - c / 20e-9 for c in model_currents]
    currents = [0.0, 10e-9, 20e-9 + 5e-15]
    outputs = [2.25 - c / 20e-9 for c in currents]
    assert records.inl_difference_pct(model_currents, model_outputs, currents, outputs) == pytest.approx(0, abs=1e-6)
    with pytest.raises(records.RecordError):
        records.inl_difference_pct(model_currents, model_outputs, [0.0, 10e-9, 20.01e-9], outputs)
