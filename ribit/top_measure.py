# ============================================================================
# top_measure.py -- window counts and codes of the whole-circuit bench
# ============================================================================

import os
import pathlib
import re
import sys

import numpy as np

from ribit import edges, rawfile

CLOCK = "v(xtop.cco_clk)"
REFERENCE = "v(clk_ref)"
COARSE_FULL_SCALE = 4096

# Window boundaries of the bench's timeline, in s
COARSE_WINDOW = (4.6e-6, 24.6e-6)
FINE_WINDOW = (24.6e-6, 184.6e-6)
EDGE_SEARCH = 0.1e-6

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasurementError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_figures(path, names):
    """Named values from lines of the form 'name = value'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"no file {path}")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line)
        if match is None:
            raise MeasurementError(f"{path}: unparsed line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError as exc:
            raise MeasurementError(f"{path}: {line!r} holds no number") from exc
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: missing {', '.join(missing)}")
    return {name: found[name] for name in names}


def as_code(value, name):
    code = int(round(value))
    if abs(value - code) > 1e-6 or code < 0:
        raise MeasurementError(f"{name} = {value} is not a code")
    return code


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def boundary(reference_edges, nominal):
    """The reference rising edge within EDGE_SEARCH of a nominal boundary."""
    near = reference_edges[np.abs(reference_edges - nominal) <= EDGE_SEARCH]
    if near.size != 1:
        raise MeasurementError(f"{near.size} reference edges near {nominal * 1e6:g} us")
    return float(near[0])


def window_count(clock_edges, reference_edges, window):
    start = boundary(reference_edges, window[0])
    stop = boundary(reference_edges, window[1])
    return edges.count_edges(clock_edges, start, stop), stop - start


def figures(time, clock, reference, codes):
    """Figures of the bench from the waveforms and the read codes."""
    for name in ("coarse_valid", "fine_valid"):
        if codes[name] != 1:
            raise MeasurementError(f"{name} is {codes[name]}, so no valid code was read")
    coarse = as_code(codes["coarse_code"], "coarse_code")
    fine = as_code(codes["fine_code"], "fine_code")

    clock_threshold = 0.5 * (np.max(clock) + np.min(clock))
    reference_threshold = 0.5 * (np.max(reference) + np.min(reference))
    clock_edges = edges.rising_edges(time, clock, clock_threshold)
    reference_edges = edges.rising_edges(time, reference, reference_threshold)
    coarse_edges, coarse_span = window_count(clock_edges, reference_edges, COARSE_WINDOW)
    fine_edges, _ = window_count(clock_edges, reference_edges, FINE_WINDOW)

    return {
        "coarse_code": coarse,
        "fine_code": fine,
        "coarse_edges": coarse_edges,
        "fine_edges": fine_edges,
        "count_error_lsb": max(abs(coarse - coarse_edges), abs(fine - fine_edges)),
        "code_pct": 100.0 * coarse / COARSE_FULL_SCALE,
        "f_cco_mhz": coarse_edges / coarse_span * 1e-6,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        codes = read_figures(folder / "top_codes.txt",
                             ("coarse_code", "fine_code", "coarse_valid", "fine_valid"))
        plot = rawfile.read(folder / "top.raw")
        time = np.real(plot["time"])
        result = figures(time, np.real(plot[CLOCK]), np.real(plot[REFERENCE]), codes)
    except (MeasurementError, edges.MeasurementError, rawfile.RawFileError, KeyError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
