# ============================================================================
# swing.py -- cco_clk swing and buffer trip margin
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from ribit import edges, rawfile

RING = "v(ring)"
CLOCK = "v(cco_clk)"
SUPPLY = "v(vdd)"
SWEEP = "v(probe)"
SPAN = 0.5e-6
LOW_SHARE = 0.1
HIGH_SHARE = 0.9
FEWEST_RING_CYCLES = 5


class MeasurementError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Ring and clock over the last span
# ----------------------------------------------------------------------------

def ring_cycles(time, ring):
    """Rising edges of the ring node through the middle of its swing, and the
    lowest of its per-cycle highs."""
    middle = (ring.min() + ring.max()) / 2
    rising = edges.rising_edges(time, ring, middle)
    if rising.size < FEWEST_RING_CYCLES + 1:
        raise MeasurementError(f"the ring node has {rising.size} rising edges in the span")
    tops = [ring[(time >= start) & (time < stop)].max() for start, stop in zip(rising[:-1], rising[1:])]
    return rising, float(min(tops))


def full_cycles(time, clock, vdd):
    """Rising edges through HIGH_SHARE of vdd that follow a fall below LOW_SHARE."""
    low, high = LOW_SHARE * vdd, HIGH_SHARE * vdd
    count = 0
    armed = False
    for value in clock:
        if value < low:
            armed = True
        elif value > high and armed:
            count += 1
            armed = False
    return count


def swing_figures(time, ring, clock, vdd, span=SPAN):
    """Ring top, clock levels and whether cco_clk misses ring cycles over the
    last span of a transient."""
    time = np.asarray(time, dtype=float)
    ring = np.asarray(ring, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if time.ndim != 1 or ring.shape != time.shape or clock.shape != time.shape or time.size < 2:
        raise MeasurementError("time, ring and clock must be equal 1-D arrays")
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd} is not positive")
    if time[-1] - time[0] < span:
        raise MeasurementError(f"the transient is shorter than {span * 1e6:g} us")
    tail = time >= time[-1] - span
    rising, top = ring_cycles(time[tail], ring[tail])
    cycles = rising.size - 1
    clock_cycles = full_cycles(clock[tail], clock[tail], vdd)
    return {
        "ring_top_v": top,
        "ring_cycles": cycles,
        "clock_cycles": clock_cycles,
        "clock_low_v": float(clock[tail].min()),
        "clock_high_v": float(clock[tail].max()),
        "stuck": int(clock_cycles < cycles - 1),
    }


# ----------------------------------------------------------------------------
# Trip point of the buffer
# ----------------------------------------------------------------------------

def trip_point(sweep, clock, vdd):
    """Input at which cco_clk first falls through half the supply in a DC
    sweep of the ring node."""
    sweep = np.asarray(sweep, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if sweep.ndim != 1 or clock.shape != sweep.shape or sweep.size < 2:
        raise MeasurementError("sweep and clock must be equal 1-D arrays")
    if np.any(np.diff(sweep) <= 0):
        raise MeasurementError("the sweep does not rise")
    if clock[0] < HIGH_SHARE * vdd:
        raise MeasurementError(f"cco_clk is {clock[0]:.3f} V with the ring node at {sweep[0]:.3f} V")
    crossing = edges.rising_edges(sweep, -clock, -vdd / 2)
    if crossing.size == 0:
        raise MeasurementError(f"cco_clk does not fall through {vdd / 2:.3f} V up to {sweep[-1]:.3f} V")
    return float(crossing[0])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m ribit.swing", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        transient = rawfile.read(folder / "swing_tran.raw")
        time = np.real(transient["time"])
        vdd = float(np.real(transient[SUPPLY])[-1])
        figures = swing_figures(time, np.real(transient[RING]), np.real(transient[CLOCK]), vdd)
        sweep = rawfile.read(folder / "swing_trip.raw")
        trip = trip_point(np.real(sweep[SWEEP]), np.real(sweep[CLOCK]), vdd)
    except (MeasurementError, edges.MeasurementError, rawfile.RawFileError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"ring_top_v = {figures['ring_top_v']:.4f}")
    print(f"trip_v = {trip:.4f}")
    print(f"trip_margin_mv = {(figures['ring_top_v'] - trip) * 1000:.1f}")
    print(f"ring_cycles = {figures['ring_cycles']}")
    print(f"clock_cycles = {figures['clock_cycles']}")
    print(f"clock_low_v = {figures['clock_low_v']:.4f}")
    print(f"clock_high_v = {figures['clock_high_v']:.4f}")
    print(f"stuck = {figures['stuck']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
