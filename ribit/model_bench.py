# ============================================================================
# model_bench.py -- block simulations and figures of the behavioural model
# ============================================================================

import json
import math
import os
import pathlib
import sys

import numpy as np

from ribit import edges, model, noise, rawfile, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SCHEMATICS = ["ribit_core", "ribit_isrc", "ribit_bias", "ribit_cco", "ribit_buf"]

POINT_TEMPS = (0, 50, 100)
POINT_STEP = {"tt": "0.2n", "slow": "0.25n", "fast": "0.15n"}
RAMP_END = 0.2e-6
MEASURE_START = 0.5e-6
MEASURE_SPAN = 1.0e-6
MEASURE_GRID = 0.1e-6
POINT_STOP = 1.5e-6
POINT_STOP_LONG = 2.0e-6
CURRENT = "i(vsense)"
CURRENT_AGREEMENT_PCT = 0.5


class BenchError(RuntimeError):
    pass


class ShortRun(BenchError):
    """A point that did not settle in time for its measurement before the run ended."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(template, **tokens):
    """Deck text with every @NAME@ token replaced; a token left over raises."""
    text = template
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", str(value))
    if "@" in "".join(line.split(";")[0] for line in text.splitlines() if not line.startswith("*")):
        raise BenchError("a deck token was left unfilled")
    return text


def run_deck(name, workdir, header, netlist, **tokens):
    template = (DECKS / f"{name}.sp").read_text()
    try:
        return spice.run(fill(template, HEADER=header, NETLIST=netlist, **tokens), workdir, name)
    except spice.SimulationError as exc:
        raise BenchError(str(exc)) from exc


def read_sense(path):
    """Temperatures and I_S from the sweep's wrdata file."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as exc:
        raise BenchError(f"no sweep output {path}") from exc
    names = lines[0].split()
    if names[:2] != ["temp-sweep", "is"] or len(names) != 2:
        raise BenchError(f"{path}: unexpected columns {names}")
    try:
        table = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as exc:
        raise BenchError(f"{path}: unparsed line") from exc
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] != 101:
        raise BenchError(f"{path}: expected 101 points of 0 to 100 C")
    return table[:, 0], table[:, 1]


def read_point(path):
    """Frequency and mean I_S of one transient point, after its settling.

    The measurement starts at MEASURE_START, or at the next MEASURE_GRID step
    after a later settling, and must fit before the run ends; where it does
    not, ShortRun is raised.
    """
    try:
        clock, stop = edges.clock_edges(path)
        try:
            settle, _ = edges.settle_time(clock, RAMP_END, span=MEASURE_SPAN)
        except edges.MeasurementError as exc:
            raise ShortRun(f"{path.name} ends at {stop * 1e6:.3f} us: {exc}") from exc
        start = max(MEASURE_START, math.ceil((RAMP_END + settle) / MEASURE_GRID - 1e-9) * MEASURE_GRID)
        if start + MEASURE_SPAN > stop + 1e-12:
            raise ShortRun(f"{path.name} settles {settle * 1e6:.3f} us after the ramp and ends at "
                           f"{stop * 1e6:.3f} us, too soon for a {MEASURE_SPAN * 1e6:g} us measurement")
        point = edges.frequency(clock, start, MEASURE_SPAN)
        plot = rawfile.read(path)
        current = -edges.mean_over(np.real(plot["time"]), np.real(plot[CURRENT]),
                                   start, start + MEASURE_SPAN)
    except (edges.MeasurementError, rawfile.RawFileError, KeyError) as exc:
        raise BenchError(f"{path.name}: {exc}") from exc
    if point["halves_pct"] > edges.HALVES_LIMIT_PCT:
        raise BenchError(f"{path.name}: halves differ by {point['halves_pct']:.5f} %")
    return {"f": point["f"], "halves_pct": point["halves_pct"], "settle": settle, "current": current}


def read_points(workdir, header, netlist, step):
    """Run the points to POINT_STOP and, where one settles too late for its
    measurement, once more to POINT_STOP_LONG; return the points and the stop."""
    for stop in (POINT_STOP, POINT_STOP_LONG):
        run_deck("points", workdir, header, netlist, STEP=step, STOP=f"{stop * 1e6:g}u")
        try:
            return {temp: read_point(workdir / f"points_t{temp}.raw") for temp in POINT_TEMPS}, stop
        except ShortRun as exc:
            if stop == POINT_STOP_LONG:
                raise
            print(f"model bench: {exc}; running the points to {POINT_STOP_LONG * 1e6:g} us",
                  file=sys.stderr)
    raise AssertionError("unreachable")


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def simulate(workdir, header, netlist, source, with_noise=True):
    """Run the block simulations and return the model's parameter set."""
    workdir = pathlib.Path(workdir)
    run_deck("sense", workdir, header, netlist)
    temps, current = read_sense(workdir / "sense.txt")

    if source["corner"] not in POINT_STEP:
        raise BenchError(f"no time step for corner {source['corner']!r}")
    points, stop = read_points(workdir, header, netlist, POINT_STEP[source["corner"]])
    for temp, point in points.items():
        swept = float(np.interp(temp, temps, current))
        if abs(point["current"] / swept - 1.0) * 100.0 > CURRENT_AGREEMENT_PCT:
            raise BenchError(f"I_S at {temp} C is {point['current'] * 1e6:.4f} uA in the transient "
                             f"and {swept * 1e6:.4f} uA in the sweep")

    # Count noise at the middle point's frequency; the agreement compares mean
    # counts and leaves it out.
    if with_noise:
        estimate = noise.estimate(workdir / "noise", header, [netlist], source["vdd"])
        counts = noise.count_figures(estimate, f=points[POINT_TEMPS[1]]["f"])
        sigmas = {name: counts[name]["total"] for name in model.WINDOW_PERIODS}
        summary = {
            "netlist": "schematic blocks ribit_isrc, ribit_bias, ribit_cco and ribit_buf",
            "current_a": estimate["current"],
            "edge_jitter_s": estimate["edge_jitter"],
            "coarse_current_sigma_lsb": counts["coarse"]["current"],
            "coarse_jitter_sigma_lsb": counts["coarse"]["jitter"],
            "coarse_flicker_share": counts["coarse"]["flicker_share"],
        }
    else:
        sigmas = {name: 0.0 for name in model.WINDOW_PERIODS}
        summary = {"left_out": "mean counts only"}

    params = {
        "source": source,
        "sense": {"temp_c": temps.tolist(), "current_a": current.tolist()},
        "ring": {
            "temp_c": list(POINT_TEMPS),
            "frequency_hz": [points[temp]["f"] for temp in POINT_TEMPS],
            "current_a": [points[temp]["current"] for temp in POINT_TEMPS],
            "settle_s": [points[temp]["settle"] for temp in POINT_TEMPS],
            "halves_pct": [points[temp]["halves_pct"] for temp in POINT_TEMPS],
            "stop_s": stop,
        },
        "noise": {
            "estimate": "from .noise of the bias chain and of one ring stage, not a transient noise run",
            "sigmas_added": model.SIGMAS,
            "coarse_sigma_lsb": sigmas["coarse"],
            "fine_sigma_lsb": sigmas["fine"],
            "details": summary,
        },
    }
    model.check_params(params)
    (workdir / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    return params


def schematic_netlist(workdir):
    """The schematic blocks in one file, as the noise decks read subcircuits from it."""
    path = pathlib.Path(workdir) / "blocks.sp"
    parts = [(ROOT / "circuits" / f"{cell}.sp").read_text() for cell in SCHEMATICS]
    path.write_text("* schematic blocks of the core and buffer\n" + "\n".join(parts))
    return path


def simulate_outside(corner):
    """Block simulations on the schematics at a corner, outside sign-off."""
    workdir = ROOT / "build" / "model" / corner
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.sp"
    header.write_text(spice.header(corner))
    source = {"run": f"python -m ribit.model at {corner}, block simulations in {workdir}",
              "corner": corner, "vdd": spice.CORNERS[corner]["vdd"], "seed": None,
              "netlist": "schematic blocks"}
    print(f"ribit.model: no sign-off run of the model bench at {corner}; "
          f"simulating the blocks in {workdir}", file=sys.stderr)
    try:
        simulate(workdir, header, schematic_netlist(workdir), source)
    except (BenchError, noise.NoiseError, model.ModelError) as exc:
        raise model.ModelError(f"block simulations at {corner} failed: {exc}") from exc
    return workdir / "model_params.json"


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def signoff_source():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        source = {
            "run": f"signoff model bench in {os.environ['SIGNOFF_DIR']}",
            "corner": corner,
            "process": os.environ.get("SIGNOFF_PROCESS"),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "seed": os.environ.get("SIGNOFF_SEED") or None,
            "netlist": "core extracted, buffer schematic",
        }
        paths = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as exc:
        raise BenchError(f"the sign-off environment is incomplete: {exc}") from exc
    return (pathlib.Path(paths[0]), pathlib.Path(paths[1]), pathlib.Path(paths[2])), source


def print_figures(params):
    ring = params["ring"]
    for temp, value in zip(ring["temp_c"], ring["frequency_hz"]):
        print(f"f_t{temp}_mhz = {value * 1e-6:.4f}")
    print(f"halves_max_pct = {max(ring['halves_pct']):.4g}")
    print(f"settle_max_us = {max(ring['settle_s']) * 1e6:.4f}")
    print(f"noise_coarse_sigma_lsb = {params['noise']['coarse_sigma_lsb']:.4g}")
    print(f"noise_fine_sigma_lsb = {params['noise']['fine_sigma_lsb']:.4g}")
    for range_name in ("coarse", "fine"):
        rows = model.evaluate(params, range_name)
        error, error_temp = model.worst(rows, "error_c")
        resolution, _ = model.worst(rows, "resolution_c")
        noisiest = max(rows, key=lambda row: row["noise_c"])
        print(f"{range_name}_error_c = {error:.4f}")
        print(f"{range_name}_error_temp_c = {error_temp:.0f}")
        print(f"{range_name}_noise_c = {noisiest['noise_c']:.4f}")
        print(f"{range_name}_noise_reading_c = {noisiest['noise_reading_c']:.4f}")
        print(f"{range_name}_noise_trim_c = {noisiest['noise_trim_c']:.4f}")
        print(f"{range_name}_resolution_c = {resolution:.4f}")


def main():
    try:
        (workdir, header, netlist), source = signoff_source()
        params = simulate(workdir, header, netlist, source)
        print_figures(params)
    except (BenchError, noise.NoiseError, model.ModelError) as exc:
        print(f"model bench: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
