# ============================================================================
# linearity.py -- sensing current linearity and trim step figures
# ============================================================================

import math
import os
import pathlib
import sys

import numpy as np

CODES = 8
NOMINAL_CODE = 0b100
TRIM_FRACTIONS = (0.04, 0.08, 0.16)


class DataError(ValueError):
    pass


def deviation_c(temps, current):
    """Largest distance from the least-squares line, in C of its slope."""
    temps = np.asarray(temps, dtype=float)
    current = np.asarray(current, dtype=float)
    if temps.shape != current.shape or temps.size < 3:
        raise DataError("need three or more matching points")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(current))):
        raise DataError("non-finite sample")
    slope, intercept = np.polyfit(temps, current, 1)
    span = abs(slope) * (temps.max() - temps.min())
    if not math.isfinite(slope) or span <= 1e-9 * np.max(np.abs(current)):
        raise DataError("current does not change with temperature")
    residual = current - (slope * temps + intercept)
    return float(np.max(np.abs(residual)) / abs(slope))


def slope_ppm_k(temps, current):
    """Slope of the least-squares line over the mean current, in ppm/K."""
    temps = np.asarray(temps, dtype=float)
    current = np.asarray(current, dtype=float)
    if temps.shape != current.shape or temps.size < 2:
        raise DataError("need two or more matching points")
    mean = float(np.mean(current))
    if not math.isfinite(mean) or mean <= 0:
        raise DataError("mean current must be positive")
    return float(np.polyfit(temps, current, 1)[0] / mean * 1e6)


def worst_deviation_c(temps, currents):
    """Worst deviation over the codes, with the code that gives it."""
    figures = [deviation_c(temps, current) for current in currents]
    worst = int(np.argmax(figures))
    return figures[worst], worst


def planned_resistance(code, fractions=TRIM_FRACTIONS):
    # A set bit shorts its segment, a fraction of R at code 0
    return 1.0 - sum(fraction for bit, fraction in enumerate(fractions) if code >> bit & 1)


def trim_step_error_pct(currents, fractions=TRIM_FRACTIONS):
    """Worst |measured step / planned step - 1| in percent over codes k to k+1, with I ~ 1/R."""
    currents = [float(value) for value in currents]
    if len(currents) != 2 ** len(fractions):
        raise DataError(f"need {2 ** len(fractions)} currents, got {len(currents)}")
    if any(not math.isfinite(value) or value <= 0 for value in currents):
        raise DataError("currents must be positive and finite")
    worst = 0.0
    for code in range(len(currents) - 1):
        planned = planned_resistance(code, fractions) / planned_resistance(code + 1, fractions) - 1
        measured = currents[code + 1] / currents[code] - 1
        worst = max(worst, abs(measured / planned - 1) * 100)
    return worst


def read_columns(path, count=CODES):
    """Scale and current columns of an ngspice wrdata file with vector names."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DataError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty")
    names = lines[0].split()
    expected = [f"is{code}" for code in range(count)]
    if names[1:] != expected:
        raise DataError(f"{path}: columns {names} are not the scale and {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}: line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DataError(f"{path}: line {number}: {error}") from error
    if not rows:
        raise DataError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite value")
    return data[:, 0], [data[:, 1 + code] for code in range(count)]


def figures(folder):
    temps, sweep = read_columns(folder / "isrc_sweep.txt")
    if temps[0] > 0 or temps[-1] < 100 or np.any(np.diff(temps) <= 0):
        raise DataError("the sweep must rise through 0 to 100 C")
    _, at_corner = read_columns(folder / "isrc_op.txt")
    corner = [float(column[0]) for column in at_corner]
    worst, worst_code = worst_deviation_c(temps, sweep)
    return {
        "linearity_c": worst,
        "linearity_worst_code": worst_code,
        "linearity_nominal_c": deviation_c(temps, sweep[NOMINAL_CODE]),
        "slope_ppm_k": slope_ppm_k(temps, sweep[NOMINAL_CODE]),
        "is_ua": corner[NOMINAL_CODE] * 1e6,
        "trim_step_error_pct": trim_step_error_pct(corner),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linearity: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        values = figures(pathlib.Path(folder))
    except (DataError, np.linalg.LinAlgError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
