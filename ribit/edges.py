# ============================================================================
# edges.py -- edge timing, frequency and settling of the ring
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from ribit import rawfile

CLOCK = "v(cco_clk)"
SENSE_CURRENT = "i(vsense)"
SUPPLY_CURRENT = "i(vsupply)"
BENCH_CURRENT = "i(vbench)"
BENCH_CURRENT_SPREAD = 1e-3
RAMP_END = 1e-6
SETTLE_TOLERANCE = 5e-4
HALVES_LIMIT_PCT = 0.01
SETTLED_SPAN = 1e-6
WINDOW_PERIODS = 8
COARSE_WINDOW = 20e-6


class MeasurementError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Edges and frequency
# ----------------------------------------------------------------------------

def rising_edges(time, value, threshold):
    """Times at which value rises through threshold, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not monotonic")
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def count_edges(edges, start, stop):
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def _span_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size < 3:
        raise MeasurementError(f"fewer than 3 edges in {start:.4g} to {stop:.4g} s")
    period = (inside[-1] - inside[0]) / (inside.size - 1)

    # An oscillator that stops or starts inside the span would still give a
    # clean figure from the edges it has, so both ends must hold an edge.
    if inside[0] - start > 1.5 * period or stop - inside[-1] > 1.5 * period:
        raise MeasurementError(f"edges do not cover {start:.4g} to {stop:.4g} s")
    return 1.0 / period


def frequency(edges, start, duration):
    """Frequency over [start, start + duration], its halves and their difference in percent."""
    edges = np.asarray(edges, dtype=float)
    if duration <= 0:
        raise MeasurementError("duration must be positive")
    middle = start + duration / 2
    whole = _span_frequency(edges, start, start + duration)
    first = _span_frequency(edges, start, middle)
    second = _span_frequency(edges, middle, start + duration)
    return {
        "f": whole,
        "first": first,
        "second": second,
        "halves_pct": 100.0 * abs(second - first) / whole,
    }


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(edges, start, periods=WINDOW_PERIODS, tolerance=SETTLE_TOLERANCE, span=SETTLED_SPAN):
    """Time from start after which every frequency over a sliding window of
    periods stays within tolerance of the frequency over the last span."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < periods + 3:
        raise MeasurementError(f"only {edges.size} edges")
    last = edges[-1]
    settled = _span_frequency(edges, last - span, last + 1e-15)

    ends = edges[periods:]
    windowed = periods / (ends - edges[:-periods])
    bad = np.abs(windowed / settled - 1.0) > tolerance
    considered = ends > start
    finish = ends[0]
    if np.any(bad & considered):
        finish = max(finish, ends[bad & considered].max())
    if finish > last - span:
        raise MeasurementError(f"not settled before the last {span * 1e6:g} us")
    return max(0.0, finish - start), settled


# ----------------------------------------------------------------------------
# Two-point trim and supply sensitivity
# ----------------------------------------------------------------------------

def two_point(f20, f80):
    """Reading in C from a frequency, by the line through 20 and 80 C."""
    if f80 == f20:
        raise MeasurementError("trim points have equal frequency")
    return lambda f: 20.0 + 60.0 * (f - f20) / (f80 - f20)


def supply_sensitivity(readings, nominal=1.2):
    """Largest reading shift per mV, over every supply against the nominal one.

    readings maps a supply in V to a reading in C.
    """
    if nominal not in readings or len(readings) < 2:
        raise MeasurementError("need the nominal supply and one other")
    reference = readings[nominal]
    return max(abs(reading - reference) / (abs(volts - nominal) * 1000.0)
               for volts, reading in readings.items() if volts != nominal)


def trim_error(errors):
    """Largest reading error in C, either sign, over the check points."""
    errors = list(errors)
    if not errors:
        raise MeasurementError("no check points")
    return max(abs(error) for error in errors)


# ----------------------------------------------------------------------------
# Slopes and coarse resolution
# ----------------------------------------------------------------------------

def relative_slope(low, high, span):
    """d(ln x)/dx between two positive values span apart, per unit of span."""
    if low <= 0 or high <= 0:
        raise MeasurementError(f"slope needs positive values, got {low:.4g} and {high:.4g}")
    if span == 0:
        raise MeasurementError("slope needs two different points")
    return float(np.log(high / low) / span)


def coarse_lsb(f20, f80, window=COARSE_WINDOW):
    """Temperature step of one coarse count, from the 20 and 80 C frequencies.

    A frequency that falls with temperature gives a negative step.
    """
    difference = (f80 - f20) * window
    if difference == 0:
        raise MeasurementError("trim points have equal frequency")
    return 60.0 / difference


def slope_ratio(slope_f, slope_i):
    if slope_i == 0:
        raise MeasurementError("sensing current has no slope")
    return slope_f / slope_i


def mean_over(time, value, start, stop):
    """Time average of value over [start, stop]."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2 or time[inside][0] > start + 0.1 * (stop - start) \
            or time[inside][-1] < stop - 0.1 * (stop - start):
        raise MeasurementError(f"no samples over {start:.4g} to {stop:.4g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# ----------------------------------------------------------------------------
# Bench scripts
# ----------------------------------------------------------------------------

def clock_edges(path):
    plot = rawfile.read(path)
    time = np.real(plot["time"])
    value = np.real(plot[CLOCK])
    tail = time >= time[-1] - SETTLED_SPAN
    low, high = value[tail].min(), value[tail].max()
    if high - low < 0.5:
        raise MeasurementError(f"{path}: {CLOCK} swings only {high - low:.3f} V at the end")
    return rising_edges(time, value, (low + high) / 2), time[-1]


def startup_main(folder):
    edges, stop = clock_edges(folder / "startup.raw")
    settle, settled = settle_time(edges, RAMP_END)
    final = frequency(edges, stop - SETTLED_SPAN, SETTLED_SPAN)
    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"f_mhz = {settled * 1e-6:.4f}")
    print(f"halves_pct = {final['halves_pct']:.4g}")
    if final["halves_pct"] > HALVES_LIMIT_PCT:
        raise MeasurementError(f"final halves differ by {final['halves_pct']:.5f} %")


POINTS = (
    ("t20", 20, 1.2),
    ("t80", 80, 1.2),
    ("v114", 27, 1.14),
    ("v120", 27, 1.2),
    ("v126", 27, 1.26),
)
CHECK_POINTS = (
    ("t0", 0, 1.2),
    ("t50", 50, 1.2),
    ("t100", 100, 1.2),
)
MEASURE_START = 2.5e-6
MEASURE_SPAN = 1.5e-6


def measure_points(folder, prefix, points, current=None, supply=None):
    """Frequency of every point after its settling, and the means of branch currents.

    The sensing branch current is read at every point and the supply current at
    the nominal one.
    """
    frequencies = {}
    currents = {}
    worst_halves = 0.0
    failures = []
    for name, _, _ in points:
        path = folder / f"{prefix}_{name}.raw"
        edges, stop = clock_edges(path)
        if stop < MEASURE_START + MEASURE_SPAN - 1e-12:
            raise MeasurementError(f"{path.name} ends at {stop * 1e6:.3f} us")
        settle, _ = settle_time(edges, RAMP_END, span=MEASURE_SPAN)
        if RAMP_END + settle > MEASURE_START:
            failures.append(f"{name} settles {settle * 1e6:.3f} us after the ramp, after the measurement starts")
        point = frequency(edges, MEASURE_START, MEASURE_SPAN)
        worst_halves = max(worst_halves, point["halves_pct"])
        if point["halves_pct"] > HALVES_LIMIT_PCT:
            failures.append(f"{name} halves differ by {point['halves_pct']:.5f} %")
        frequencies[name] = point["f"]
        print(f"f_{name}_mhz = {point['f'] * 1e-6:.4f}")
        print(f"settle_{name}_us = {settle * 1e6:.4f}")
        plot = rawfile.read(path)
        span = (MEASURE_START, MEASURE_START + MEASURE_SPAN)
        if current:
            currents[name] = -mean_over(np.real(plot["time"]), np.real(plot[current]), *span)
        if supply and name == "v120":
            currents["supply"] = -mean_over(np.real(plot["time"]), np.real(plot[supply]), *span)
    print(f"halves_max_pct = {worst_halves:.4g}")
    return frequencies, currents, failures


def supply_main(folder):
    frequencies, currents, failures = measure_points(folder, "supply", POINTS + CHECK_POINTS,
                                                     SENSE_CURRENT, SUPPLY_CURRENT)

    reading = two_point(frequencies["t20"], frequencies["t80"])
    readings = {volts: reading(frequencies[name]) for name, temp, volts in POINTS if temp == 27}
    for name, temp, volts in POINTS:
        if temp == 27:
            print(f"reading_{name}_c = {readings[volts]:.4f}")
    print(f"sensitivity_c_per_mv = {supply_sensitivity(readings):.4f}")
    errors = {name: reading(frequencies[name]) - temp for name, temp, _ in CHECK_POINTS}
    for name, error in errors.items():
        print(f"error_{name}_c = {error:.4f}")
    print(f"trim_error_c = {trim_error(errors.values()):.4f}")

    slope_f = relative_slope(frequencies["t20"], frequencies["t80"], 60.0)
    slope_i = relative_slope(currents["t20"], currents["t80"], 60.0)
    print(f"i_t20_ua = {currents['t20'] * 1e6:.4f}")
    print(f"i_t80_ua = {currents['t80'] * 1e6:.4f}")
    print(f"slope_f_ppm_k = {slope_f * 1e6:.1f}")
    print(f"slope_i_ppm_k = {slope_i * 1e6:.1f}")
    print(f"slope_ratio = {slope_ratio(slope_f, slope_i):.4f}")
    print(f"lsb_c = {coarse_lsb(frequencies['t20'], frequencies['t80']):.4f}")
    print(f"power_v120_uw = {1.2 * (currents['supply'] + currents['v120']) * 1e6:.3f}")
    if failures:
        raise MeasurementError("; ".join(failures))


def ring_main(folder):
    frequencies, currents, failures = measure_points(folder, "ring", POINTS, BENCH_CURRENT)
    spread = max(currents.values()) / min(currents.values()) - 1.0
    print(f"i_bench_ua = {currents['v120'] * 1e6:.4f}")
    if spread > BENCH_CURRENT_SPREAD:
        failures.append(f"bench current moves by {spread * 100:.3f} % between points")
    print(f"temp_coeff_ppm_k = {relative_slope(frequencies['t20'], frequencies['t80'], 60.0) * 1e6:.1f}")
    print(f"supply_coeff_per_v = {relative_slope(frequencies['v114'], frequencies['v126'], 0.12):.4f}")
    if failures:
        raise MeasurementError("; ".join(failures))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    benches = {"startup": startup_main, "supply": supply_main, "ring": ring_main}
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m ribit.edges {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        benches[argv[0]](folder)
    except (MeasurementError, rawfile.RawFileError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
