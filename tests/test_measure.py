import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import haibdi_measure as hm


def level_dt(current):
    resistance = hm.VREF_A_V / (hm.VREF_A_V / hm.R0_OHM + current)
    return (1.0 - resistance / hm.R0_OHM) / hm.TCR_PER_K


def ideal_levels(top_current=20e-9, swing=1.0):
    currents = [top_current * level / 5 for level in range(6)]
    outputs = [2.8 - swing * level / 5 for level in range(6)]
    return [level_dt(current) for current in currents], outputs


# detector model

def test_detector_model():
    assert hm.detector_current(0.0) == pytest.approx(5e-6, rel=1e-12)
    assert hm.difference_current(0.1) == pytest.approx(0.5 / 99684.0 - 5e-6, rel=1e-9)
    assert hm.difference_current(0.126) == pytest.approx(20e-9, abs=0.05e-9)


def test_resistance_must_stay_positive():
    with pytest.raises(hm.MeasureError):
        hm.detector_resistance(1.0 / hm.TCR_PER_K)


# INL and full scale

def test_inl_of_known_bow():
    # a bow of 4u(1-u) peaks at 0.96 on the levels u = 0.4 and 0.6
    delta_ts, outputs = ideal_levels()
    bowed = [output + 2e-3 * 4 * (level / 5) * (1 - level / 5)
             for level, output in enumerate(outputs)]
    currents = hm.level_currents(delta_ts)
    assert hm.endpoint_inl_pct(currents, bowed) == pytest.approx(0.192, abs=1e-6)


def test_inl_is_taken_against_current_not_dt():
    delta_ts, outputs = ideal_levels()
    assert hm.endpoint_inl_pct(hm.level_currents(delta_ts), outputs) < 1e-9
    assert hm.endpoint_inl_pct(delta_ts, outputs) > 0.01


@pytest.mark.parametrize("deviations", [
    [0, -3e-3, 0, 0, 1e-3, 0],
    [0, 1e-3, 0, 0, -3e-3, 0],
])
def test_inl_finds_worst_point_first_or_last(deviations):
    delta_ts, outputs = ideal_levels()
    shifted = [output + deviation for output, deviation in zip(outputs, deviations)]
    assert hm.endpoint_inl_pct(hm.level_currents(delta_ts), shifted) == pytest.approx(0.3, abs=1e-6)


def test_full_scale_is_referred_to_20_na():
    delta_ts, outputs = ideal_levels(top_current=19.8e-9, swing=0.99)
    assert hm.full_scale_v(hm.level_currents(delta_ts), outputs) == pytest.approx(1.0, abs=1e-9)


def test_fs_mismatch():
    assert hm.fs_mismatch_pct(1.00, 1.00) == 0.0
    assert hm.fs_mismatch_pct(1.00, 1.02) == pytest.approx(2.0, abs=1e-9)
    assert hm.fs_mismatch_pct(1.02, 1.00) == pytest.approx(100 * abs(1 / 1.02 - 1), abs=1e-9)


def test_bad_levels_fail():
    delta_ts, outputs = ideal_levels()
    with pytest.raises(hm.MeasureError):
        hm.level_currents(delta_ts[:3] + delta_ts[2:5])
    with pytest.raises(hm.MeasureError):
        hm.full_scale_v(hm.level_currents(delta_ts), outputs[:5] + outputs[:1])
    with pytest.raises(hm.MeasureError):
        hm.fs_mismatch_pct(0.0, 1.0)


# log parsing

def test_parser_takes_first_number():
    found = hm.parse_log("Note: run\ntdiff               =  4.997477e-10 targ=  1.0e-06 trig=  1.0e-06\n")
    assert hm.pick(found, ["tdiff"]) == [4.997477e-10]


def test_parser_duplicates():
    found = hm.parse_log("a = 1.0\na = 1.00\nb = 1.0\nb = 2.0\n")
    assert hm.pick(found, ["a"]) == [1.0]
    assert hm.pick(found, ["b"], last=True) == [2.0]
    with pytest.raises(hm.MeasureError, match="different values"):
        hm.pick(found, ["b"])


@pytest.mark.parametrize("text", ["", "a = 2.7x1\n", "a = nan\n", "a = failed\n", "a =\n", "b = 1.0\n"])
def test_parser_rejects(text):
    with pytest.raises(hm.MeasureError):
        hm.pick(hm.parse_log(text), ["a"])
