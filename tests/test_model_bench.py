# ============================================================================
# test_model_bench.py -- deck tokens, sweep file, transient points and agreement figure
# ============================================================================

import pytest

from ribit import agreement_bench, model_bench

SWEEP_HEAD = " temp-sweep        is\n"


def sweep_text(count=101, scale=1.0):
    rows = [f" {temp:.10e}  {scale * (5e-6 + 1e-8 * temp):.10e}" for temp in range(count)]
    return SWEEP_HEAD + "\n".join(rows) + "\n"


def test_tokens_filled():
    text = model_bench.fill(".include @HEADER@\ntran @STEP@ 1u\n", HEADER="h.sp", STEP="0.2n")
    assert text == ".include h.sp\ntran 0.2n 1u\n"


def test_token_left_over_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.fill(".include @HEADER@\n.include @NETLIST@\n", HEADER="h.sp")


def test_sweep_read(tmp_path):
    path = tmp_path / "sense.txt"
    path.write_text(sweep_text())
    temps, current = model_bench.read_sense(path)
    assert temps[0] == 0 and temps[-1] == 100
    assert current[50] == pytest.approx(5.5e-6)


@pytest.mark.parametrize("text", [
    sweep_text(count=60),
    sweep_text().replace("is\n", "is0\n", 1),
    sweep_text().replace("e-06", "e-0x", 1),
    "",
])
def test_bad_sweep_fails(tmp_path, text):
    path = tmp_path / "sense.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sense(path)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_sense(tmp_path / "sense.txt")


@pytest.mark.parametrize("code, mean, expected", [(1372, 1374.5, 0.18188), (1377, 1374.5, 0.18188),
                                                   (686, 1372.0, 50.0)])
def test_code_error_either_side(code, mean, expected):
    assert agreement_bench.code_error_pct(code, mean) == pytest.approx(expected, rel=1e-4)


def test_code_error_needs_a_count():
    with pytest.raises(agreement_bench.BenchError):
        agreement_bench.code_error_pct(1372, 0.0)


# ----------------------------------------------------------------------------
# Transient points
# ----------------------------------------------------------------------------

from test_edges import chirp, write_raw  # noqa: E402

LATE_TAU = 0.1e-6     # settles about 0.46 us after the ramp, past the 0.5 us start
EARLY_TAU = 0.04e-6   # settles about 0.18 us after the ramp, as the core does


def point_raw(path, stop, tau):
    time, value = chirp(stop + 1e-12, tau, 0.05, start=model_bench.RAMP_END)  # ends at stop, as ngspice does
    write_raw(path, {"time": time, "v(cco_clk)": value, "i(vsense)": [-5e-6] * time.size})


def test_point_measured_from_half_a_microsecond(tmp_path):
    point_raw(tmp_path / "p.raw", model_bench.POINT_STOP, EARLY_TAU)
    point = model_bench.read_point(tmp_path / "p.raw")
    assert point["settle"] < 0.3e-6
    assert point["f"] == pytest.approx(80e6, rel=1e-5)
    assert point["current"] == pytest.approx(5e-6)


def test_late_point_is_a_short_run(tmp_path):
    point_raw(tmp_path / "p.raw", model_bench.POINT_STOP, LATE_TAU)
    with pytest.raises(model_bench.ShortRun):
        model_bench.read_point(tmp_path / "p.raw")


def test_late_point_measured_after_its_settling(tmp_path):
    point_raw(tmp_path / "p.raw", model_bench.POINT_STOP_LONG, LATE_TAU)
    point = model_bench.read_point(tmp_path / "p.raw")
    assert 0.3e-6 < point["settle"] < 0.8e-6
    # the slow chirp still carries about 1.2e-5 of its settling over the window
    assert point["f"] == pytest.approx(80e6, rel=2e-5)


def fake_points(tau, calls):
    def run_deck(name, workdir, header, netlist, STEP, STOP):
        calls.append(STOP)
        stop = float(STOP.rstrip("u")) * 1e-6
        for temp in model_bench.POINT_TEMPS:
            point_raw(workdir / f"points_t{temp}.raw", stop, tau)
    return run_deck


def test_points_run_once_when_they_settle_in_time(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench, "run_deck", fake_points(EARLY_TAU, calls))
    points, stop = model_bench.read_points(tmp_path, "h", "n", "0.2n")
    assert calls == ["1.5u"] and stop == model_bench.POINT_STOP
    assert set(points) == set(model_bench.POINT_TEMPS)


def test_late_points_run_once_more_and_longer(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench, "run_deck", fake_points(LATE_TAU, calls))
    points, stop = model_bench.read_points(tmp_path, "h", "n", "0.2n")
    assert calls == ["1.5u", "2u"] and stop == model_bench.POINT_STOP_LONG


def test_points_that_never_settle_fail_after_the_longer_run(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(model_bench, "run_deck", fake_points(1e-6, calls))
    with pytest.raises(model_bench.BenchError):
        model_bench.read_points(tmp_path, "h", "n", "0.2n")
    assert calls == ["1.5u", "2u"]
