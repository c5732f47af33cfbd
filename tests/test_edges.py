# ============================================================================
# test_edges.py -- edge timing, frequency and settling
# ============================================================================

import numpy as np
import pytest

from ribit import edges

F0 = 80e6


def square(phase):
    """Clipped steep sine, so each rising edge sits exactly at an integer phase."""
    return 0.6 + 0.6 * np.clip(5.0 * np.sin(2 * np.pi * phase), -1.0, 1.0)


def pulse(frequency, stop, step=20e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = np.clip((time - delay) * frequency, 0.0, None)
    value = square(phase)
    value[time < delay] = 0.0
    return time, value


def chirp(stop, tau, amplitude, start=1e-6, step=20e-12):
    """Frequency settling as F0 (1 - amplitude exp(-(t - start) / tau)) from start."""
    time = np.arange(0.0, stop, step)
    lag = np.clip(time - start, 0.0, None)
    phase = F0 * (time - amplitude * tau * (1.0 - np.exp(-lag / tau)) - amplitude * np.minimum(time - start, 0.0))
    return time, square(phase)


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_sine_edges_interpolated():
    time = np.linspace(0.0, 1e-6, 2001)
    value = np.sin(2 * np.pi * 10e6 * time + 0.3)
    found = edges.rising_edges(time, value, 0.0)
    expected = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / 10e6
    assert found == pytest.approx(expected[:found.size], abs=2e-12)
    assert found.size == 10


def test_falling_edges_not_counted():
    time, value = pulse(F0, 1e-6, delay=3e-9)
    rising = edges.rising_edges(time, value, 0.6)
    falling = edges.rising_edges(time, 1.2 - value, 0.6)
    assert rising[0] == pytest.approx(3e-9, abs=25e-12)
    assert falling[0] == pytest.approx(3e-9 + 0.5 / F0, abs=25e-12)


def test_count_edges_window():
    time, value = pulse(F0, 2e-6, delay=3e-9)
    found = edges.rising_edges(time, value, 0.6)
    assert edges.count_edges(found, 0.5e-6, 1.5e-6) == 80


def test_bad_arrays_fail():
    with pytest.raises(edges.MeasurementError):
        edges.rising_edges([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(edges.MeasurementError):
        edges.rising_edges([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)


# ----------------------------------------------------------------------------
# Frequency
# ----------------------------------------------------------------------------

def test_pulse_frequency_and_halves():
    time, value = pulse(F0, 3e-6, delay=3e-9)
    found = edges.rising_edges(time, value, 0.6)
    result = edges.frequency(found, 1e-6, 1.5e-6)
    assert result["f"] == pytest.approx(F0, rel=1e-6)
    assert result["halves_pct"] < 1e-4


def test_halves_see_a_step():
    time = np.arange(0.0, 2e-6, 20e-12)
    phase = F0 * time + 0.001 * F0 * np.clip(time - 1.5e-6, 0.0, None)
    found = edges.rising_edges(time, square(phase), 0.6)
    result = edges.frequency(found, 1e-6, 1e-6)
    assert result["second"] > result["first"]
    assert result["halves_pct"] == pytest.approx(0.1, rel=0.05)


def test_stopped_oscillator_fails():
    time, value = pulse(F0, 3e-6)
    value[time > 2e-6] = 0.0
    found = edges.rising_edges(time, value, 0.6)
    with pytest.raises(edges.MeasurementError):
        edges.frequency(found, 1e-6, 1.5e-6)
    with pytest.raises(edges.MeasurementError):
        edges.frequency(found, 2.1e-6, 0.5e-6)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def test_settle_known_answer():
    tau, amplitude = 0.5e-6, 0.1
    time, value = chirp(8e-6, tau, amplitude)
    found = edges.rising_edges(time, value, 0.6)
    settle, settled = edges.settle_time(found, 1e-6)
    expected = tau * np.log(amplitude / edges.SETTLE_TOLERANCE)
    assert settled == pytest.approx(F0, rel=1e-4)
    assert settle == pytest.approx(expected, abs=0.1e-6)


def test_settle_scales_with_time_constant():
    short = edges.settle_time(edges.rising_edges(*chirp(8e-6, 0.25e-6, 0.1), 0.6), 1e-6)[0]
    long = edges.settle_time(edges.rising_edges(*chirp(8e-6, 0.5e-6, 0.1), 0.6), 1e-6)[0]
    assert long / short == pytest.approx(2.0 * np.log(200) / np.log(200), rel=0.1)


def test_settled_oscillator_gives_zero():
    time, value = pulse(F0, 4e-6)
    found = edges.rising_edges(time, value, 0.6)
    assert edges.settle_time(found, 1e-6)[0] == 0.0


def test_late_start_counts():
    time, value = pulse(F0, 5e-6, delay=2e-6)
    found = edges.rising_edges(time, value, 0.6)
    settle = edges.settle_time(found, 1e-6)[0]
    assert settle == pytest.approx(1e-6 + edges.WINDOW_PERIODS / F0, abs=30e-12)


def test_unsettled_fails():
    time, value = chirp(3e-6, 2e-6, 0.1)
    found = edges.rising_edges(time, value, 0.6)
    with pytest.raises(edges.MeasurementError):
        edges.settle_time(found, 1e-6)


# ----------------------------------------------------------------------------
# Trim line and supply sensitivity
# ----------------------------------------------------------------------------

def test_two_point_line():
    reading = edges.two_point(70e6, 82e6)
    assert reading(70e6) == pytest.approx(20.0)
    assert reading(82e6) == pytest.approx(80.0)
    assert reading(71.4e6) == pytest.approx(27.0)
    swapped = edges.two_point(82e6, 70e6)
    assert swapped(71.4e6) == pytest.approx(73.0)
    with pytest.raises(edges.MeasurementError):
        edges.two_point(70e6, 70e6)


@pytest.mark.parametrize("low, high, worst", [
    (25.0, 28.5, 0.0333333),
    (29.0, 31.0, 0.0666667),
])
def test_sensitivity_picks_worst(low, high, worst):
    readings = {1.14: low, 1.2: 27.0, 1.26: high}
    assert edges.supply_sensitivity(readings) == pytest.approx(worst, rel=1e-4)


def test_sensitivity_needs_nominal():
    with pytest.raises(edges.MeasurementError):
        edges.supply_sensitivity({1.14: 26.0, 1.26: 28.0})


# ----------------------------------------------------------------------------
# Slopes and coarse resolution
# ----------------------------------------------------------------------------

def test_relative_slope_known_answer():
    assert edges.relative_slope(100e6, 100e6 * np.exp(0.06), 60.0) == pytest.approx(1e-3, rel=1e-9)
    assert edges.relative_slope(100e6 * np.exp(0.06), 100e6, 60.0) == pytest.approx(-1e-3, rel=1e-9)
    assert edges.relative_slope(98e6, 102e6, 0.12) == pytest.approx(np.log(102 / 98) / 0.12, rel=1e-9)


def test_relative_slope_bad_input_fails():
    with pytest.raises(edges.MeasurementError):
        edges.relative_slope(0.0, 1.0, 60.0)
    with pytest.raises(edges.MeasurementError):
        edges.relative_slope(1.0, -1.0, 60.0)
    with pytest.raises(edges.MeasurementError):
        edges.relative_slope(1.0, 2.0, 0.0)


def test_coarse_lsb_known_answer():
    # 6 MHz over 60 C is 120 counts of a 20 us window, so 0.5 C a count
    assert edges.coarse_lsb(100e6, 106e6) == pytest.approx(0.5, rel=1e-9)
    assert edges.coarse_lsb(100e6, 103e6) == pytest.approx(1.0, rel=1e-9)
    assert edges.coarse_lsb(106e6, 100e6) == pytest.approx(-0.5, rel=1e-9)
    with pytest.raises(edges.MeasurementError):
        edges.coarse_lsb(100e6, 100e6)


def test_slope_ratio():
    assert edges.slope_ratio(1.6e-3, 0.8e-3) == pytest.approx(2.0)
    assert edges.slope_ratio(-0.4e-3, 0.8e-3) == pytest.approx(-0.5)
    with pytest.raises(edges.MeasurementError):
        edges.slope_ratio(1e-3, 0.0)


def test_mean_over_known_answer():
    time = np.linspace(0.0, 4e-6, 4001)
    value = 5e-6 + 1e-6 * np.sin(2 * np.pi * 10e6 * time)
    value[time < 2.5e-6] = 0.0
    assert edges.mean_over(time, value, 2.5e-6, 4e-6) == pytest.approx(5e-6, rel=1e-4)
    with pytest.raises(edges.MeasurementError):
        edges.mean_over(time, value, 4.5e-6, 6e-6)


# ----------------------------------------------------------------------------
# Bench scripts
# ----------------------------------------------------------------------------

def write_raw(path, vectors):
    """Binary ngspice raw file of one real transient plot."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = [f"Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


POINT_FREQUENCIES = {"t20": 100e6, "t80": 106e6, "v114": 101e6, "v120": 101.2e6, "v126": 101.3e6,
                     "t0": 98.05e6, "t50": 102.9e6, "t100": 108e6}
POINT_CURRENTS = {"t20": 5.0e-6, "t80": 5.0e-6 * np.exp(0.048), "v114": 4.9e-6, "v120": 5.05e-6, "v126": 5.2e-6,
                  "t0": 4.9e-6, "t50": 5.1e-6, "t100": 5.3e-6}


def point_files(folder, prefix, current, currents=POINT_CURRENTS, frequencies=POINT_FREQUENCIES):
    time = np.linspace(0.0, 4e-6, 80001)
    for name, f in frequencies.items():
        phase = np.clip((time - 0.2e-6) * f, 0.0, None)
        value = square(phase)
        value[time < 0.2e-6] = 0.0
        # branch current of a source that feeds the circuit is negative
        write_raw(folder / f"{prefix}_{name}.raw",
                  {"time": time, "v(cco_clk)": value, current: np.full(time.size, -currents[name]),
                   "i(vsupply)": np.full(time.size, -7.5e-6)})


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_supply_bench_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    point_files(tmp_path, "supply", "i(vsense)")
    assert edges.main(["supply"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["f_t80_mhz"] == pytest.approx(106.0, rel=1e-5)
    assert found["lsb_c"] == pytest.approx(0.5, rel=1e-3)
    assert found["slope_i_ppm_k"] == pytest.approx(800.0, rel=1e-3)
    assert found["slope_f_ppm_k"] == pytest.approx(np.log(1.06) / 60 * 1e6, rel=1e-3)
    assert found["slope_ratio"] == pytest.approx(np.log(1.06) / 0.048, rel=1e-3)
    assert found["i_t20_ua"] == pytest.approx(5.0, rel=1e-6)
    assert found["power_v120_uw"] == pytest.approx(1.2 * (7.5 + 5.05), rel=1e-4)
    # 1.14 V reads 20 + 60 * 1/6 = 30 C against 32 C at 1.2 V, so 2 C over 60 mV
    assert found["sensitivity_c_per_mv"] == pytest.approx(2.0 / 60.0, rel=1e-3)
    # 98.05 MHz reads 0.5 C and 102.9 MHz reads 49 C
    assert found["error_t0_c"] == pytest.approx(0.5, abs=2e-3)
    assert found["error_t50_c"] == pytest.approx(-1.0, abs=2e-3)
    assert found["error_t100_c"] == pytest.approx(0.0, abs=2e-3)
    assert found["trim_error_c"] == pytest.approx(1.0, abs=2e-3)


def test_trim_error_picks_worst_of_either_sign():
    assert edges.trim_error([0.5, -1.0, 0.0]) == pytest.approx(1.0)
    assert edges.trim_error([-2.0, 0.5, 1.0]) == pytest.approx(2.0)
    assert edges.trim_error([0.1, 0.2, 0.3]) == pytest.approx(0.3)
    with pytest.raises(edges.MeasurementError):
        edges.trim_error([])


def test_supply_bench_missing_check_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    point_files(tmp_path, "supply", "i(vsense)")
    (tmp_path / "supply_t50.raw").unlink()
    assert edges.main(["supply"]) == 1


def test_supply_bench_falling_slope(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    falling = dict(POINT_FREQUENCIES, t20=106e6, t80=100e6)
    point_files(tmp_path, "supply", "i(vsense)", frequencies=falling)
    assert edges.main(["supply"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["lsb_c"] == pytest.approx(-0.5, rel=1e-3)
    assert found["slope_ratio"] < 0


def test_ring_bench_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    fixed = {name: 5.0e-6 for name in POINT_CURRENTS}
    point_files(tmp_path, "ring", "i(vbench)", currents=fixed)
    (tmp_path / "ring_t0.raw").unlink()
    assert edges.main(["ring"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["temp_coeff_ppm_k"] == pytest.approx(np.log(1.06) / 60 * 1e6, rel=1e-3)
    assert found["supply_coeff_per_v"] == pytest.approx(np.log(101.3 / 101.0) / 0.12, rel=1e-2)
    assert found["i_bench_ua"] == pytest.approx(5.0, rel=1e-6)


def test_ring_bench_moving_current_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    point_files(tmp_path, "ring", "i(vbench)")
    assert edges.main(["ring"]) == 1


def test_supply_bench_without_current_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    point_files(tmp_path, "supply", "i(vother)")
    assert edges.main(["supply"]) == 1


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert edges.main(["startup"]) == 1
    assert edges.main(["supply"]) == 1
    assert edges.main(["ring"]) == 1


def test_garbled_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "startup.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 9\nBinary:\n" + b"\0" * 16)
    assert edges.main(["startup"]) == 1


def test_unknown_bench_fails():
    assert edges.main(["model"]) == 2
