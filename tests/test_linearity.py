# ============================================================================
# test_linearity.py -- linearity fit and trim step figures
# ============================================================================

import numpy as np
import pytest

from ribit import linearity

TEMPS = np.arange(0.0, 101.0, 5.0)
SLOPE = 1e-8
# On this grid a parabola c(T - 50)^2 leaves 1583.33 c at the ends after the fit
END_RESIDUAL = 2500.0 - 25.0 * 2 * 385 / 21


def branch(curvature, slope=SLOPE, offset=5e-6):
    return offset + slope * (TEMPS - 27) + curvature * (TEMPS - 50) ** 2


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_straight_line_has_no_deviation():
    assert linearity.deviation_c(TEMPS, branch(0.0)) == pytest.approx(0.0, abs=1e-9)


def test_parabola_known_answer():
    curvature = 4e-12
    expected = END_RESIDUAL * curvature / SLOPE
    assert expected == pytest.approx(0.63333, rel=1e-4)
    assert linearity.deviation_c(TEMPS, branch(curvature)) == pytest.approx(expected, rel=1e-6)


def test_concave_parabola_takes_the_larger_end():
    # Without the absolute value the figure would be the 916.7 c of the middle
    curvature = -4e-12
    expected = END_RESIDUAL * 4e-12 / SLOPE
    assert linearity.deviation_c(TEMPS, branch(curvature)) == pytest.approx(expected, rel=1e-6)


def test_falling_current_gives_a_positive_figure():
    value = linearity.deviation_c(TEMPS, branch(4e-12, slope=-SLOPE))
    assert value == pytest.approx(END_RESIDUAL * 4e-12 / SLOPE, rel=1e-6)


def test_steeper_slope_halves_the_figure():
    single = linearity.deviation_c(TEMPS, branch(4e-12))
    double = linearity.deviation_c(TEMPS, branch(4e-12, slope=2 * SLOPE))
    assert double == pytest.approx(single / 2, rel=1e-6)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_code_in_either_order(order):
    curves = [branch(2e-12), branch(-6e-12)]
    curves = [curves[k] for k in order]
    worst, code = linearity.worst_deviation_c(TEMPS, curves)
    assert worst == pytest.approx(END_RESIDUAL * 6e-12 / SLOPE, rel=1e-6)
    assert code == order.index(1)


def test_slope_known_answer():
    # Mean of the line over 0 to 100 C is its value at 50 C
    expected = SLOPE / (5e-6 + SLOPE * 23) * 1e6
    assert expected == pytest.approx(1912.05, rel=1e-5)
    assert linearity.slope_ppm_k(TEMPS, branch(0.0)) == pytest.approx(expected, rel=1e-9)


def test_falling_slope_is_negative():
    expected = -SLOPE / (5e-6 - SLOPE * 23) * 1e6
    assert linearity.slope_ppm_k(TEMPS, branch(0.0, slope=-SLOPE)) == pytest.approx(expected, rel=1e-9)


def test_slope_of_no_current_fails():
    with pytest.raises(linearity.DataError):
        linearity.slope_ppm_k(TEMPS, np.zeros_like(TEMPS))


def test_flat_current_fails():
    with pytest.raises(linearity.DataError):
        linearity.deviation_c(TEMPS, np.full_like(TEMPS, 5e-6))


# ----------------------------------------------------------------------------
# Trim steps
# ----------------------------------------------------------------------------

def planned_currents():
    return [5e-6 / linearity.planned_resistance(code) for code in range(8)]


def test_planned_steps_give_zero():
    assert linearity.trim_step_error_pct(planned_currents()) == pytest.approx(0.0, abs=1e-9)


def test_steps_ten_percent_short():
    planned = planned_currents()
    currents = [planned[0]]
    for code in range(7):
        step = planned[code + 1] / planned[code] - 1
        currents.append(currents[-1] * (1 + 0.9 * step))
    assert linearity.trim_step_error_pct(currents) == pytest.approx(10.0, rel=1e-6)


def test_swapped_outer_bits_are_large():
    swapped = [5e-6 / linearity.planned_resistance(code, (0.16, 0.08, 0.04)) for code in range(8)]
    assert linearity.trim_step_error_pct(swapped) > 50


def test_dead_switch_is_large():
    dead = [5e-6 / linearity.planned_resistance(code & 0b101) for code in range(8)]
    assert linearity.trim_step_error_pct(dead) > 50


def test_falling_step_is_large():
    currents = planned_currents()
    currents[3], currents[4] = currents[4], currents[3]
    assert linearity.trim_step_error_pct(currents) > 100


def test_wrong_count_fails():
    with pytest.raises(linearity.DataError):
        linearity.trim_step_error_pct(planned_currents()[:7])


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def write_wrdata(path, scale_name, scale, columns):
    names = [scale_name] + [f"is{code}" for code in range(len(columns))]
    lines = [" ".join(names)]
    for j, value in enumerate(scale):
        lines.append(" ".join(f"{x:.10e}" for x in [value] + [c[j] for c in columns]))
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, curvatures):
    planned = planned_currents()
    sweep = [branch(c, offset=planned[code]) for code, c in enumerate(curvatures)]
    write_wrdata(folder / "isrc_sweep.txt", "temp-sweep", TEMPS, sweep)
    write_wrdata(folder / "isrc_op.txt", "vdd", [1.2], [[value] for value in planned])


def figures_printed(text):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in text.splitlines()}


def test_main_prints_known_figures(tmp_path, monkeypatch, capsys):
    curvatures = [1e-12] * 8
    curvatures[6] = 5e-12
    write_run(tmp_path, curvatures)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() == 0
    values = figures_printed(capsys.readouterr().out)
    assert values["linearity_c"] == pytest.approx(END_RESIDUAL * 5e-12 / SLOPE, rel=1e-5)
    assert values["linearity_nominal_c"] == pytest.approx(END_RESIDUAL * 1e-12 / SLOPE, rel=1e-5)
    assert values["is_ua"] == pytest.approx(5.0 / 0.84, rel=1e-5)
    # The parabola about 50 C leaves the fit's slope alone and adds 916.7 c to the mean
    mean = 5e-6 / 0.84 + SLOPE * 23 + 1e-12 * 25.0 * 2 * 385 / 21
    assert values["slope_ppm_k"] == pytest.approx(SLOPE / mean * 1e6, rel=1e-5)
    assert values["trim_step_error_pct"] == pytest.approx(0.0, abs=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [1e-12] * 8)
    (tmp_path / "isrc_op.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() != 0


def test_garbled_value_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [1e-12] * 8)
    path = tmp_path / "isrc_sweep.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e-06", "e-0x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() != 0


def test_short_line_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [1e-12] * 8)
    path = tmp_path / "isrc_sweep.txt"
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() != 0


def test_truncated_sweep_fails(tmp_path, monkeypatch):
    write_run(tmp_path, [1e-12] * 8)
    path = tmp_path / "isrc_sweep.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:12]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main() != 0


def test_missing_folder_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main() != 0
