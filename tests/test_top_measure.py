# ============================================================================
# test_top_measure.py -- window counts, codes and counter activity
# ============================================================================

import numpy as np
import pytest

from ribit import power_measure, top_measure


def square(time, frequency, delay=0.0, high=1.2):
    phase = ((time - delay) * frequency) % 1.0
    return np.where((time >= delay) & (phase < 0.5), high, 0.0)


def waveforms(f_cco=80e6, stop=196e-6, step=1e-9):
    time = np.arange(0.0, stop, step)
    clock = square(time, f_cco, delay=0.3e-9)
    reference = square(time, 50e3, delay=4.6e-6)

    # quick pulses through the reset synchroniser, as in the bench
    for start in (4.2e-6, 4.4e-6):
        reference[(time >= start) & (time < start + 0.1e-6)] = 1.2
    return time, clock, reference


def codes(coarse, fine, coarse_valid=1.0, fine_valid=1.0):
    return {"coarse_code": float(coarse), "fine_code": float(fine),
            "coarse_valid": coarse_valid, "fine_valid": fine_valid}


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_exact_codes_give_no_error():
    time, clock, reference = waveforms()
    result = top_measure.figures(time, clock, reference, codes(1600, 12800))
    assert result["coarse_edges"] == 1600
    assert result["fine_edges"] == 12800
    assert result["count_error_lsb"] == 0
    assert result["code_pct"] == pytest.approx(39.0625)
    assert result["f_cco_mhz"] == pytest.approx(80.0, rel=1e-3)


@pytest.mark.parametrize("coarse, fine, error", [(1602, 12800, 2), (1600, 12797, 3),
                                                 (1599, 12803, 3), (1603, 12799, 3)])
def test_worst_of_both_windows_in_either_order(coarse, fine, error):
    time, clock, reference = waveforms()
    result = top_measure.figures(time, clock, reference, codes(coarse, fine))
    assert result["count_error_lsb"] == error


def test_half_frequency_is_seen():
    time, clock, reference = waveforms(f_cco=40e6)
    result = top_measure.figures(time, clock, reference, codes(1600, 12800))
    assert result["coarse_edges"] == 800
    assert result["count_error_lsb"] == 6400


def test_falling_reference_edges_are_not_boundaries():
    time, clock, reference = waveforms()
    inverted = 1.2 - reference
    with pytest.raises(top_measure.MeasurementError):
        top_measure.figures(time, clock, inverted, codes(1600, 12800))


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_invalid_code_fails():
    time, clock, reference = waveforms()
    with pytest.raises(top_measure.MeasurementError):
        top_measure.figures(time, clock, reference, codes(1600, 12800, fine_valid=0.0))


def test_fractional_code_fails():
    time, clock, reference = waveforms()
    with pytest.raises(top_measure.MeasurementError):
        top_measure.figures(time, clock, reference, codes(1600.5, 12800))


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(top_measure.MeasurementError):
        top_measure.read_figures(tmp_path / "top_codes.txt", ("coarse_code",))


def test_garbled_codes_file_fails(tmp_path):
    path = tmp_path / "top_codes.txt"
    path.write_text("coarse_code = 1.6e3\nfine_code = twelve\n")
    with pytest.raises(top_measure.MeasurementError):
        top_measure.read_figures(path, ("coarse_code", "fine_code"))
    path.write_text("coarse_code = 1.6e3\nsegmentation fault\n")
    with pytest.raises(top_measure.MeasurementError):
        top_measure.read_figures(path, ("coarse_code",))
    path.write_text("coarse_code = 1.6e3\n")
    with pytest.raises(top_measure.MeasurementError):
        top_measure.read_figures(path, ("coarse_code", "fine_code"))


def test_codes_file_is_read(tmp_path):
    path = tmp_path / "top_codes.txt"
    path.write_text("coarse_code = 1.600000e+03\nfine_code = 1.280000e+04\n")
    assert top_measure.read_figures(path, ("fine_code", "coarse_code")) == {
        "fine_code": 12800.0, "coarse_code": 1600.0}


def test_main_without_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert top_measure.main() == 1
    assert power_measure.main() == 1


# ----------------------------------------------------------------------------
# Counter activity in the power bench
# ----------------------------------------------------------------------------

def activity_waveforms(active_share):
    time = np.arange(1.8e-6, 3.0e-6, 0.5e-9)
    clock = square(time, 80e6)
    stage_a = square(time, 40e6)
    stage_b = np.zeros_like(time)
    cut = 1.9e-6 + active_share * 1.0e-6
    stage_a = np.where(time < cut, stage_a, 0.0)
    return time, clock, [stage_a, stage_b]


def test_full_activity():
    time, clock, stages = activity_waveforms(1.0)
    activity, edges = power_measure.counter_activity_pct(time, clock, stages)
    assert edges == 80
    assert activity == pytest.approx(100.0, abs=3.0)


def test_counter_stopping_halfway_is_seen():
    time, clock, stages = activity_waveforms(0.5)
    activity, _ = power_measure.counter_activity_pct(time, clock, stages)
    assert activity == pytest.approx(50.0, abs=3.0)


def test_stages_in_either_order_add():
    time, clock, stages = activity_waveforms(0.5)
    first, _ = power_measure.counter_activity_pct(time, clock, stages)
    second, _ = power_measure.counter_activity_pct(time, clock, stages[::-1])
    assert first == second


def test_still_clock_fails():
    time, clock, stages = activity_waveforms(1.0)
    with pytest.raises(power_measure.MeasurementError):
        power_measure.counter_activity_pct(time, np.zeros_like(clock), stages)
