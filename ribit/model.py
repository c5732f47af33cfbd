# ============================================================================
# model.py -- behavioural model of the converter after two-point trim
# ============================================================================

import argparse
import json
import math
import pathlib
import sys

import numpy as np

REFERENCE_HZ = 50e3
WINDOW_PERIODS = {"coarse": 1, "fine": 8}
FULL_SCALE = {"coarse": 4095, "fine": 32767}
FINE_PER_COARSE = 8
TEMPS = np.arange(0, 101, 1.0)
SIGMAS = 3.0
WHOLE_COUNT = 1e-9
SEARCHED_PARAMS = (
    "build/signoff/ribit/spec/model/{corner}/model_params.json",
    "build/model/{corner}/model_params.json",
)


class ModelError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def _vector(params, group, key, length=None):
    try:
        values = np.asarray(params[group][key], dtype=float)
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelError(f"parameter {group}.{key} is missing or not numeric") from exc
    if values.ndim != 1 or (length is not None and values.size != length) \
            or not np.all(np.isfinite(values)):
        raise ModelError(f"parameter {group}.{key} has the wrong shape or a non-finite value")
    return values


def _number(params, group, key):
    try:
        value = float(params[group][key])
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelError(f"parameter {group}.{key} is missing or not numeric") from exc
    if not math.isfinite(value):
        raise ModelError(f"parameter {group}.{key} is not finite")
    return value


def check_params(params):
    """Raise on a parameter set that the model can't use."""
    temps = _vector(params, "sense", "temp_c")
    current = _vector(params, "sense", "current_a", temps.size)
    if temps.size < 2 or np.any(np.diff(temps) <= 0) or temps[0] > 0 or temps[-1] < 100:
        raise ModelError("sense.temp_c must rise and span 0 to 100 C")
    if np.any(current <= 0):
        raise ModelError("sense.current_a must be positive")
    ring_temps = _vector(params, "ring", "temp_c")
    frequency = _vector(params, "ring", "frequency_hz", ring_temps.size)
    if ring_temps.size != 3 or len(set(ring_temps)) != 3:
        raise ModelError("ring.temp_c must hold three different temperatures")
    if np.any(frequency <= 0):
        raise ModelError("ring.frequency_hz must be positive")
    for key in ("coarse_sigma_lsb", "fine_sigma_lsb"):
        if _number(params, "noise", key) < 0:
            raise ModelError(f"noise.{key} must not be negative")
    if not isinstance(params.get("source"), dict) or not params["source"].get("run"):
        raise ModelError("source.run must name the run that gave the parameters")


def load_params(path):
    path = pathlib.Path(path)
    try:
        params = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise ModelError(f"no parameter file {path}") from exc
    except (OSError, ValueError) as exc:
        raise ModelError(f"parameter file {path} is unreadable: {exc}") from exc
    if not isinstance(params, dict):
        raise ModelError(f"parameter file {path} holds no parameter set")
    check_params(params)
    return params


# ----------------------------------------------------------------------------
# Sensing current and oscillator
# ----------------------------------------------------------------------------

def sense_current(params, temp):
    """I_S(T) of the source, interpolated from the DC sweep."""
    return np.interp(temp, params["sense"]["temp_c"], params["sense"]["current_a"])


def cycle_charge(params, temp):
    """Q(T) = I_S / f, the charge that I_S delivers in one ring period,
    quadratic through the three transient points.

    The ring runs from a copy of I_S and f goes as that current over the
    ring's rail voltage, which falls almost linearly with temperature.
    """
    points = np.asarray(params["ring"]["temp_c"], dtype=float)
    charge = sense_current(params, points) / np.asarray(params["ring"]["frequency_hz"], dtype=float)
    return np.polyval(np.polyfit(points, charge, 2), temp)


def frequency(params, temp):
    """f(T) = I_S(T) / Q(T)."""
    return sense_current(params, temp) / cycle_charge(params, temp)


def window(range_name):
    return WINDOW_PERIODS[range_name] / REFERENCE_HZ


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def count_bounds(mean, full_scale):
    """Lowest and highest count of a window that holds mean edges on average.

    A window asynchronous to the ring counts floor(mean + phase) for a phase
    anywhere in [0, 1), so both floor(mean) and floor(mean) + 1 occur unless
    mean is a whole number. The counter stops at full scale.
    """
    nearest = round(mean)
    if abs(mean - nearest) < WHOLE_COUNT:
        low = high = nearest
    else:
        low = math.floor(mean)
        high = low + 1
    return min(float(full_scale), max(0.0, low)), min(float(full_scale), high)


def trim_codes(params, range_name, trim):
    """Bounds of each trim point's code in counts of range_name.

    Trim codes are fine counts, divided by 8 for the coarse range.
    """
    scale = FINE_PER_COARSE if range_name == "coarse" else 1
    codes = []
    for temp in trim:
        mean = frequency(params, temp) * window("fine")
        low, high = count_bounds(mean, FULL_SCALE["fine"])
        codes.append((low / scale, high / scale))
    return codes


def reading(count, trim, code_low, code_high):
    """Temperature from a count by the line through the two trim points."""
    if code_high == code_low:
        raise ModelError("the trim points give equal codes")
    return trim[0] + (count - code_low) * (trim[1] - trim[0]) / (code_high - code_low)


def noise_parts_c(params, range_name, trim, temp, step):
    """Standard deviations in C of the reading's own count noise and of the
    trim codes' noise carried to temperature T.

    The reading's count and both trim codes are independent. The line
    carries a trim code's noise to temperature T with weights 1 - x and x,
    where x = (T - T1) / (T2 - T1); step is the line's C per count.
    """
    scale = FINE_PER_COARSE if range_name == "coarse" else 1
    reading_sigma = params["noise"][f"{range_name}_sigma_lsb"]
    trim_sigma = params["noise"]["fine_sigma_lsb"] / scale
    x = (temp - trim[0]) / (trim[1] - trim[0])
    return abs(step) * reading_sigma, abs(step) * math.sqrt((1 - x) ** 2 + x ** 2) * trim_sigma


def noise_c(params, range_name, trim, temp, step):
    """Standard deviation of the reading in C from count noise, reading and trim codes together."""
    return math.hypot(*noise_parts_c(params, range_name, trim, temp, step))


def evaluate(params, range_name="coarse", trim=(20.0, 80.0), sigmas=SIGMAS, temps=TEMPS):
    """Code, worst error and resolution at every temperature.

    The quantization error at a temperature is the worst over both possible
    counts of the reading and of each trim point. The noise estimate, at
    sigmas standard deviations, widens it on the same side.
    """
    check_range(range_name)
    check_trim(trim)
    full_scale = FULL_SCALE[range_name]
    trim_first, trim_second = trim_codes(params, range_name, trim)
    step = (trim[1] - trim[0]) / (np.mean(trim_second) - np.mean(trim_first))
    mean = frequency(params, temps) * window(range_name)

    rows = []
    for temp, counts in zip(temps, mean):
        errors = [reading(count, trim, first, second) - temp
                  for count in count_bounds(counts, full_scale)
                  for first in trim_first for second in trim_second]
        quantization = max(errors, key=abs)
        reading_noise, trim_noise = noise_parts_c(params, range_name, trim, temp, step)
        spread = sigmas * math.hypot(reading_noise, trim_noise)
        rows.append({"temp_c": float(temp), "code": int(math.floor(counts)),
                     "mean_count": float(counts), "quantization_c": float(quantization),
                     "noise_c": float(spread),
                     "noise_reading_c": float(sigmas * reading_noise),
                     "noise_trim_c": float(sigmas * trim_noise),
                     "error_c": float(quantization + math.copysign(spread, quantization)),
                     "error_low_c": float(min(errors) - spread),
                     "error_high_c": float(max(errors) + spread)})

    # One count's step in temperature, from f's local slope
    table = params["sense"]["temp_c"]
    above = np.minimum(temps + 0.5, table[-1])
    below = np.maximum(temps - 0.5, table[0])
    slope = (frequency(params, above) - frequency(params, below)) / (above - below) * window(range_name)
    if np.any(slope <= 0):
        raise ModelError("the count does not rise with temperature")
    for row, step_c in zip(rows, 1.0 / slope):
        row["resolution_c"] = float(step_c)
    return rows


def worst(rows, key):
    row = max(rows, key=lambda item: abs(item[key]))
    return abs(row[key]), row["temp_c"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def check_range(range_name):
    if range_name not in WINDOW_PERIODS:
        raise ModelError(f"unknown range {range_name!r}: coarse or fine")


def check_trim(trim):
    if len(trim) != 2:
        raise ModelError("the trim needs two temperatures")
    if not all(0.0 <= temp <= 100.0 for temp in trim):
        raise ModelError(f"trim points {trim[0]:g} and {trim[1]:g} C lie outside 0 to 100 C")
    if trim[0] >= trim[1]:
        raise ModelError(f"trim points {trim[0]:g} and {trim[1]:g} C are reversed or equal")


def parse_trim(text):
    try:
        trim = tuple(float(part) for part in text.split(","))
    except ValueError as exc:
        raise ModelError(f"trim {text!r} is not two temperatures such as 20,80") from exc
    check_trim(trim)
    return trim


def find_params(args):
    """Parameter file from the command line, else the last sign-off run's,
    else the last one of this command, else new block simulations at the
    corner."""
    if args.params:
        return pathlib.Path(args.params)
    for pattern in SEARCHED_PARAMS:
        path = pathlib.Path(pattern.format(corner=args.corner))
        if path.exists():
            return path
    if args.no_sim:
        raise ModelError(f"no parameter file at {args.corner}: run the model bench "
                         "(signoff sim signoff/ribit.toml model) or drop --no-sim")
    # Run as a script, this module is not the ribit.model that the bench
    # imports, so the bench's errors are caught by their base class.
    from ribit import model_bench
    try:
        return model_bench.simulate_outside(args.corner)
    except RuntimeError as exc:
        raise ModelError(str(exc)) from exc


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ribit.model",
                                     description="Ribit reading and error after a two-point trim")
    parser.add_argument("--range", default="coarse", help="coarse or fine")
    parser.add_argument("--trim", default="20,80", help="two trim temperatures in C")
    parser.add_argument("--corner", default="tt", help="corner of the block simulations")
    parser.add_argument("--params", help="parameter file of a model bench run")
    parser.add_argument("--sigmas", type=float, default=SIGMAS, help="noise allowance in sigmas")
    parser.add_argument("--no-sim", action="store_true", help="never start block simulations")
    args = parser.parse_args(argv)
    try:
        check_range(args.range)
        trim = parse_trim(args.trim)
        if args.corner not in ("tt", "slow", "fast"):
            raise ModelError(f"unknown corner {args.corner!r}: tt, slow or fast")
        if not args.sigmas >= 0:
            raise ModelError("sigmas must not be negative")
        path = find_params(args)
        params = load_params(path)
        rows = evaluate(params, args.range, trim, args.sigmas)
    except ModelError as exc:
        print(f"ribit.model: {exc}", file=sys.stderr)
        return 2

    source = params["source"]
    print(f"parameters: {path} (run {source['run']}, corner {source.get('corner')}, "
          f"{source.get('netlist', 'netlist not named')})")
    print(f"range {args.range}, trim at {trim[0]:g} and {trim[1]:g} C, "
          f"noise estimate from .noise at {args.sigmas:g} sigma")
    print(f"{'T (C)':>6} {'code':>6} {'error (C)':>10} {'of it noise (C)':>16} {'resolution (C/LSB)':>19}")
    for row in rows:
        print(f"{row['temp_c']:6.0f} {row['code']:6d} {row['error_c']:10.3f} "
              f"{row['noise_c']:16.3f} {row['resolution_c']:19.4f}")
    error, error_temp = worst(rows, "error_c")
    resolution, resolution_temp = worst(rows, "resolution_c")
    print(f"worst error {error:.3f} C at {error_temp:.0f} C")
    print(f"worst resolution {resolution:.4f} C/LSB at {resolution_temp:.0f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
