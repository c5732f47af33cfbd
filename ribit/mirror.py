# ============================================================================
# mirror.py -- ring current against I_S over temperature
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from ribit import rawfile

RING_CURRENT = "i(vhold)"
SENSE_CURRENT = "i(vsense)"
NOMINAL = "nominal"
TEMPERATURES = ("temp-sweep", "temp")
SPAN = (0.0, 100.0)


class MeasurementError(RuntimeError):
    pass


def ratio_figures(temperature, ring, sense, nominal):
    """Mirror ratio against its nominal value over a temperature sweep.

    Returns the mean ratio over nominal, its worst deviation from its own mean
    (drift) and its worst deviation from nominal (error), both in percent.
    """
    temperature = np.asarray(temperature, dtype=float)
    ring = np.asarray(ring, dtype=float)
    sense = np.asarray(sense, dtype=float)
    if temperature.ndim != 1 or temperature.size < 3 or ring.shape != temperature.shape \
            or sense.shape != temperature.shape:
        raise MeasurementError("temperature and currents must be equal 1-D arrays of three or more points")
    if not np.all(np.isfinite(ring)) or not np.all(np.isfinite(sense)):
        raise MeasurementError("a current is not finite")
    if temperature.min() > SPAN[0] + 1e-9 or temperature.max() < SPAN[1] - 1e-9:
        raise MeasurementError(f"sweep covers {temperature.min():g} to {temperature.max():g} C, not 0 to 100 C")
    if nominal <= 0:
        raise MeasurementError("nominal ratio must be positive")
    if np.any(sense <= 0) or np.any(ring <= 0):
        raise MeasurementError("a current is zero or flows the wrong way")
    ratio = ring / sense / nominal
    mean = float(ratio.mean())
    return {
        "mean": mean,
        "drift_pct": float(100.0 * np.max(np.abs(ratio / mean - 1.0))),
        "error_pct": float(100.0 * np.max(np.abs(ratio - 1.0))),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m ribit.mirror", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plot = rawfile.read(folder / "ratio.raw")
        scale = next((name for name in TEMPERATURES if name in plot), None)
        if scale is None:
            raise MeasurementError(f"ratio.raw has no temperature sweep, only {plot.names}")
        nominal = np.real(plot[NOMINAL])
        if np.ptp(nominal) != 0:
            raise MeasurementError("nominal ratio changes along the sweep")
        figures = ratio_figures(np.real(plot[scale]), np.real(plot[RING_CURRENT]),
                                -np.real(plot[SENSE_CURRENT]), float(nominal[0]))
    except (MeasurementError, rawfile.RawFileError, KeyError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    print(f"ratio_mean = {figures['mean']:.5f}")
    print(f"ratio_drift_pct = {figures['drift_pct']:.4f}")
    print(f"ratio_error_pct = {figures['error_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
