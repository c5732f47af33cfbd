# ============================================================================
# test_swing.py -- cco_clk swing and buffer trip margin
# ============================================================================

import numpy as np
import pytest

from ribit import swing

VDD = 1.2
PERIOD = 10e-9
TIME = np.arange(0.0, 1.2e-6, 0.05e-9)


def ring_wave(top, time=TIME):
    """Ring node from 0 to top, a trapezoid of PERIOD with 1 ns edges."""
    phase = (time % PERIOD) / PERIOD
    rise = np.clip(phase / 0.1, 0.0, 1.0)
    fall = np.clip((phase - 0.5) / 0.1, 0.0, 1.0)
    return top * (rise - fall)


def clock_of(ring, low=0.0, high=VDD):
    """Inverted full-swing copy of a ring wave, scaled to low and high."""
    share = ring / ring.max()
    return high - (high - low) * share


def write_raw(path, vectors, plotname):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", f"Plotname: {plotname}", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def trip_curve(sweep, trip):
    """cco_clk falling from VDD to 0 through VDD/2 at trip."""
    return VDD / (1.0 + np.exp((sweep - trip) / 0.005))


# ----------------------------------------------------------------------------
# Swing
# ----------------------------------------------------------------------------

def test_running_clock_known_answer():
    ring = ring_wave(0.4)
    figures = swing.swing_figures(TIME, ring, clock_of(ring), VDD)
    assert figures["ring_top_v"] == pytest.approx(0.4)
    assert figures["ring_cycles"] in (49, 50)
    assert abs(figures["clock_cycles"] - figures["ring_cycles"]) <= 1
    assert figures["clock_low_v"] == pytest.approx(0.0)
    assert figures["clock_high_v"] == pytest.approx(VDD)
    assert figures["stuck"] == 0


def test_clock_stuck_high_is_caught():
    ring = ring_wave(0.4)
    figures = swing.swing_figures(TIME, ring, clock_of(ring, low=0.3 * VDD), VDD)
    assert figures["clock_cycles"] == 0
    assert figures["stuck"] == 1


def test_clock_that_misses_every_other_cycle_is_caught():
    ring = ring_wave(0.4)
    clock = np.where((TIME // PERIOD) % 2 == 0, clock_of(ring), VDD)
    figures = swing.swing_figures(TIME, ring, clock, VDD)
    assert figures["clock_cycles"] <= figures["ring_cycles"] // 2 + 1
    assert figures["stuck"] == 1


def test_lowest_top_is_taken_either_end():
    span = TIME >= TIME[-1] - swing.SPAN
    inside = TIME[span]
    for low_first in (True, False):
        tops = np.where(inside < inside.mean(), 0.38, 0.42) if low_first \
            else np.where(inside < inside.mean(), 0.42, 0.38)
        ring = ring_wave(1.0)
        ring[span] *= tops
        ring[~span] *= 0.42
        figures = swing.swing_figures(TIME, ring, clock_of(ring), VDD)
        assert figures["ring_top_v"] == pytest.approx(0.38, abs=1e-6)


def test_only_the_last_span_counts():
    ring = ring_wave(0.4)
    clock = np.where(TIME < TIME[-1] - swing.SPAN, VDD, clock_of(ring))
    assert swing.swing_figures(TIME, ring, clock, VDD)["stuck"] == 0
    clock = np.where(TIME < TIME[-1] - swing.SPAN, clock_of(ring), VDD)
    assert swing.swing_figures(TIME, ring, clock, VDD)["stuck"] == 1


def test_bad_swing_inputs_fail():
    ring = ring_wave(0.4)
    clock = clock_of(ring)
    with pytest.raises(swing.MeasurementError):
        swing.swing_figures(TIME, ring[:-1], clock, VDD)
    with pytest.raises(swing.MeasurementError):
        swing.swing_figures(TIME, ring, clock, 0.0)
    short = TIME < 0.3e-6
    with pytest.raises(swing.MeasurementError):
        swing.swing_figures(TIME[short], ring[short], clock[short], VDD)
    with pytest.raises(swing.MeasurementError):
        swing.swing_figures(TIME, np.full_like(TIME, 0.4), clock, VDD)


# ----------------------------------------------------------------------------
# Trip point
# ----------------------------------------------------------------------------

def test_trip_known_answer():
    sweep = np.arange(0.0, 0.8, 1e-3)
    assert swing.trip_point(sweep, trip_curve(sweep, 0.29), VDD) == pytest.approx(0.29, abs=1e-4)
    assert swing.trip_point(sweep, trip_curve(sweep, 0.37), VDD) == pytest.approx(0.37, abs=1e-4)


def test_trip_scales_with_supply():
    sweep = np.arange(0.0, 0.8, 1e-3)
    clock = 1.26 / (1.0 + np.exp((sweep - 0.3) / 0.005))
    assert swing.trip_point(sweep, clock, 1.26) == pytest.approx(0.3, abs=1e-4)
    # half of 1.2 V is crossed a little before half of 1.26 V
    assert swing.trip_point(sweep, clock, 1.2) > 0.3


def test_bad_trip_inputs_fail():
    sweep = np.arange(0.0, 0.8, 1e-3)
    with pytest.raises(swing.MeasurementError):
        swing.trip_point(sweep, np.full_like(sweep, VDD), VDD)
    with pytest.raises(swing.MeasurementError):
        swing.trip_point(sweep, VDD - trip_curve(sweep, 0.3), VDD)
    with pytest.raises(swing.MeasurementError):
        swing.trip_point(sweep[::-1], trip_curve(sweep, 0.3)[::-1], VDD)
    with pytest.raises(swing.MeasurementError):
        swing.trip_point(sweep, trip_curve(sweep, 0.3)[:-1], VDD)


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def write_runs(folder, top=0.4, trip=0.3, low=0.0):
    ring = ring_wave(top)
    write_raw(folder / "swing_tran.raw",
              {"time": TIME, "v(ring)": ring, "v(cco_clk)": clock_of(ring, low=low),
               "v(vdd)": np.full_like(TIME, VDD)}, "Transient Analysis")
    sweep = np.arange(0.0, 0.8, 1e-3)
    write_raw(folder / "swing_trip.raw", {"v(probe)": sweep, "v(cco_clk)": trip_curve(sweep, trip)},
              "DC transfer characteristic")


def test_main_prints_margin(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trip_margin_mv"]) == pytest.approx(100.0, abs=0.2)
    assert printed["stuck"] == "0"


def test_main_negative_margin_and_stuck(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, top=0.38, trip=0.39, low=0.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trip_margin_mv"]) == pytest.approx(-10.0, abs=0.2)
    assert printed["stuck"] == "1"


def test_main_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert swing.main([]) == 1
    write_runs(tmp_path)
    (tmp_path / "swing_trip.raw").write_bytes(b"Title: test\nPlotname: x\n")
    assert swing.main([]) == 1
    write_runs(tmp_path)
    (tmp_path / "swing_tran.raw").unlink()
    assert swing.main([]) == 1
    assert swing.main(["extra"]) == 2
