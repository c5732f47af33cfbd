# ============================================================================
# test_mirror.py -- ring current against I_S over temperature
# ============================================================================

import numpy as np
import pytest

from ribit import mirror

TEMPERATURE = np.linspace(0.0, 100.0, 21)
SENSE = 4e-6 * (1 + 8e-4 * TEMPERATURE)


def write_raw(path, vectors):
    """Binary ngspice raw file of one real DC sweep."""
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


# ----------------------------------------------------------------------------
# Ratio figures
# ----------------------------------------------------------------------------

def test_exact_mirror():
    result = mirror.ratio_figures(TEMPERATURE, 0.5 * SENSE, SENSE, 0.5)
    assert result["mean"] == pytest.approx(1.0)
    assert result["drift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_offset_and_drift_known_answer():
    # ratio runs linearly from 1.02 to 1.06 of nominal over 0 to 100 C
    ratio = 1.02 + 0.04 * TEMPERATURE / 100.0
    result = mirror.ratio_figures(TEMPERATURE, 0.5 * ratio * SENSE, SENSE, 0.5)
    assert result["mean"] == pytest.approx(1.04)
    assert result["drift_pct"] == pytest.approx(100 * 0.02 / 1.04, rel=1e-6)
    assert result["error_pct"] == pytest.approx(6.0, rel=1e-6)


def test_worst_deviation_either_end():
    low = 1.0 - 0.03 * (TEMPERATURE < 5)
    high = 1.0 - 0.03 * (TEMPERATURE > 95)
    for ratio in (low, high):
        result = mirror.ratio_figures(TEMPERATURE, ratio * SENSE, SENSE, 1.0)
        assert result["error_pct"] == pytest.approx(3.0, rel=1e-6)
        assert result["drift_pct"] == pytest.approx(100 * (1 - 0.97 / ratio.mean()), rel=1e-6)


def test_low_ratio_not_hidden_by_nominal():
    result = mirror.ratio_figures(TEMPERATURE, 0.25 * SENSE, SENSE, 0.5)
    assert result["error_pct"] == pytest.approx(50.0)


def test_bad_inputs_fail():
    with pytest.raises(mirror.MeasurementError):
        mirror.ratio_figures(TEMPERATURE[:11], 0.5 * SENSE[:11], SENSE[:11], 0.5)
    with pytest.raises(mirror.MeasurementError):
        mirror.ratio_figures(TEMPERATURE, -0.5 * SENSE, SENSE, 0.5)
    with pytest.raises(mirror.MeasurementError):
        mirror.ratio_figures(TEMPERATURE, 0.5 * SENSE, SENSE[:-1], 0.5)
    with pytest.raises(mirror.MeasurementError):
        mirror.ratio_figures(TEMPERATURE, 0.5 * SENSE, SENSE, 0.0)
    with pytest.raises(mirror.MeasurementError):
        mirror.ratio_figures(TEMPERATURE, np.full(21, np.nan), SENSE, 0.5)


# ----------------------------------------------------------------------------
# Bench script
# ----------------------------------------------------------------------------

def test_bench_known_answer(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    ratio = 1.02 + 0.04 * TEMPERATURE / 100.0
    write_raw(tmp_path / "ratio.raw", {
        "temp-sweep": TEMPERATURE,
        "i(vhold)": 0.5 * ratio * SENSE,
        "i(vsense)": -SENSE,
        "nominal": np.full(21, 0.5),
    })
    assert mirror.main([]) == 0
    out = capsys.readouterr().out
    assert "ratio_error_pct = 6.0000" in out
    assert "ratio_mean = 1.04000" in out


def test_missing_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert mirror.main([]) == 1


def test_garbled_raw_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "ratio.raw").write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 9\nBinary:\n" + b"\0" * 16)
    assert mirror.main([]) == 1


def test_missing_vector_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_raw(tmp_path / "ratio.raw", {"temp-sweep": TEMPERATURE, "i(vhold)": 0.5 * SENSE, "i(vsense)": -SENSE})
    assert mirror.main([]) == 1


def test_short_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    half = TEMPERATURE <= 50
    write_raw(tmp_path / "ratio.raw", {
        "temp-sweep": TEMPERATURE[half],
        "i(vhold)": 0.5 * SENSE[half],
        "i(vsense)": -SENSE[half],
        "nominal": np.full(np.count_nonzero(half), 0.5),
    })
    assert mirror.main([]) == 1


def test_arguments_refused():
    assert mirror.main(["ring"]) == 2
