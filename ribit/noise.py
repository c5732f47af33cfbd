# ============================================================================
# noise.py -- count noise of the converter, estimated from .noise
# ============================================================================

import argparse
import math
import pathlib
import re
import resource
import sys

import numpy as np

from ribit import edges, rawfile, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
NETLISTS = tuple(ROOT / "circuits" / f"{cell}.sp"
                 for cell in ("ribit_isrc", "ribit_bias", "ribit_cco", "ribit_buf"))

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# ----------------------------------------------------------------------------
# Windows and band
# ----------------------------------------------------------------------------
COARSE_WINDOW = 20e-6
FINE_WINDOW = 160e-6
WINDOWS = {"coarse": COARSE_WINDOW, "fine": FINE_WINDOW}
LOW_END = 1.0
EDGES_PER_PERIOD = 6
BIAS_BAND = (1.0, 1e9)
STAGE_BAND = (1.0, 1e12)
POINTS_PER_DECADE = 20

# ----------------------------------------------------------------------------
# Bench parts
# ----------------------------------------------------------------------------
TRIM_STRAP = 100.0
HOLD_RESISTANCE = 1e9
HOLD_CAPACITANCE = 1.0
NODE_WIRE = 3.5e-15
RAIL_WIRE = 19.7e-15
RAMP = 100e-9
TRAN_STEP = 0.1e-9
TRAN_STOP = 0.8e-6
MEASURE_START = 0.4e-6
SPARE_UNIT = {"rppd": "w=1u l=20u"}

# ----------------------------------------------------------------------------
# Acceptance
# ----------------------------------------------------------------------------
SUM_TOLERANCE = 0.01
TOP_SLOPE_LIMIT = 0.9
FLICKER_SLOPE = (-1.4, -0.6)
TAIL_LIMIT = 0.01
TRIP_TOLERANCE = 10e-3
CURRENT_AGREEMENT = 0.02
RAIL_HALVES_LIMIT = 2e-3
STAGE_BANDWIDTHS = 100.0
RESISTOR_TOLERANCE = 0.03
RESISTOR_PROBE = 1e6
RESISTOR_CURRENT = 1e-6

# ----------------------------------------------------------------------------
# Integration grid
# ----------------------------------------------------------------------------
GRID_PER_DECADE = 400
GRID_PER_LOBE = 64
GRID_LOBES = 2000

# Ring devices by instance name, with drain, gate, source and bulk in ribit_cco
CCO_CELL = "ribit_cco"
CCO_DEVICES = {
    "XPSA": ("rail", "vbiasp", "vdd", "vdd"),
    "XPSB": ("rail", "vbiasp", "vdd", "vdd"),
    "XPSC": ("rail", "vbiasp", "vdd", "vdd"),
    "XPSD": ("rail", "vbiasp", "vdd", "vdd"),
    "XP1": ("n1", "ring", "rail", "vdd"),
    "XN1": ("n1", "ring", "vss", "vss"),
    "XP2": ("n2", "n1", "rail", "vdd"),
    "XN2": ("n2", "n1", "vss", "vss"),
    "XP3": ("ring", "n2", "rail", "vdd"),
    "XN3": ("ring", "n2", "vss", "vss"),
}
SOURCE_UNITS = ("XPSA", "XPSB", "XPSC", "XPSD")
STAGE_DEVICES = ("XP1", "XN1", "XP2", "XN2", "XP3", "XN3")
CELLS = ("ribit_isrc", "ribit_bias", "ribit_cco", "ribit_buf")

# Bias deck devices by block, first match wins
GROUPS = (
    ("diode M1", r"\.xisrc\.xm1"),
    ("resistor string", r"\.xisrc\.xr"),
    ("trim switches", r"\.xisrc\.xs"),
    ("ring source", r"\.xps[a-d]\."),
    ("bench straps and bias", r"."),
)
FLICKER_SUFFIXES = ("_flicker", "_1overf")


class NoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

class Spectrum:
    """One-sided noise power density of one output, with its parts."""

    def __init__(self, frequency, psd, devices, flicker):
        self.frequency = frequency
        self.psd = psd
        self.devices = devices
        self.flicker = flicker

    def group(self, patterns=GROUPS):
        """Power density of each block, summed over its devices."""
        parts = {name: np.zeros_like(self.psd) for name, _ in patterns}
        for device, psd in self.devices.items():
            name = next(name for name, pattern in patterns if re.search(pattern, device))
            parts[name] = parts[name] + psd
        return parts

    def white(self):
        """Power density without the devices' flicker sources."""
        return self.psd - sum(self.flicker.values(), np.zeros_like(self.psd))


def read_spectrum(path):
    """Noise spectrum of a raw file written from the noise1 plot, checked for sense."""
    try:
        plot = rawfile.read(path)
    except rawfile.RawFileError as exc:
        raise NoiseError(f"{path}: {exc}") from exc
    names = [name.lower() for name in plot.names]
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum vector")
    if np.iscomplexobj(plot.data):
        raise NoiseError(f"{path}: a noise spectrum must be real")
    frequency = plot["frequency"]
    total = plot["onoise_spectrum"]
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency must rise and be positive")
    if np.any(total < 0):
        raise NoiseError(f"{path}: negative noise density")

    # Each device writes its total and then its sources, named after it. PSP
    # writes two sources under one name, so sources add by name.
    contributions = [(name[len("onoise_"):], plot.data[index]) for index, name in enumerate(names)
                     if name.startswith("onoise_") and name != "onoise_spectrum"]
    labels = {label for label, _ in contributions}
    devices = {}
    flicker = {}
    for label, values in contributions:
        source = any(other != label and label.startswith(other + "_") for other in labels)
        if not source:
            if label in devices:
                raise NoiseError(f"{path}: device {label} written twice")
            devices[label] = values ** 2
        elif label.endswith(FLICKER_SUFFIXES):
            flicker[label] = flicker.get(label, 0.0) + values ** 2
    if not devices:
        raise NoiseError(f"{path}: no device contributions, so the deck lost its summary points")

    # The devices' totals must add up to the output, else a name was misread
    summed = sum(devices.values())
    power = total ** 2
    if np.any(np.abs(summed - power) > SUM_TOLERANCE * power):
        raise NoiseError(f"{path}: device contributions do not add up to onoise_spectrum")
    return Spectrum(frequency, power, devices, flicker)


def log_slope(frequency, psd, first, last):
    """Power-law exponent of psd between two frequencies."""
    values = np.exp(np.interp(np.log([first, last]), np.log(frequency), np.log(psd)))
    return float(np.log(values[1] / values[0]) / np.log(last / first))


def check_ends(frequency, psd):
    """Exponents of the bottom and top decades of a current spectrum.

    The bottom must fall as 1/f. The top may still rise, as long as the
    window's 1/f^2 weighting makes the part above the sweep converge.
    """
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if np.any(psd <= 0):
        raise NoiseError("spectrum has a zero or negative density")
    if frequency[-1] / frequency[0] < 100:
        raise NoiseError("spectrum spans less than two decades")
    low = log_slope(frequency, psd, frequency[0], frequency[0] * 10)
    high = log_slope(frequency, psd, frequency[-1] / 10, frequency[-1])
    if not FLICKER_SLOPE[0] <= low <= FLICKER_SLOPE[1]:
        raise NoiseError(f"bottom decade falls as f^{low:.2f}, not as 1/f")
    if high > TOP_SLOPE_LIMIT:
        raise NoiseError(f"top decade rises as f^{high:.2f}, so the sweep stops too low")
    return low, high


def band_integral(frequency, psd, first=None, last=None):
    """Integral of psd from first to last, each segment taken as a power law."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    first = frequency[0] if first is None else first
    last = frequency[-1] if last is None else last
    if not frequency[0] <= first < last <= frequency[-1] * (1 + 1e-12):
        raise NoiseError(f"band {first:.3g} to {last:.3g} Hz lies outside the sweep")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise NoiseError("density must be finite and positive")
    last = min(last, frequency[-1])
    inner = (frequency > first) & (frequency < last)
    points = np.concatenate(([first], frequency[inner], [last]))
    values = np.exp(np.interp(np.log(points), np.log(frequency), np.log(psd)))
    ratio = points[1:] / points[:-1]
    exponent = np.log(values[1:] / values[:-1]) / np.log(ratio)
    exponent = np.where(np.abs(exponent + 1) < 1e-9, -1 + 1e-9, exponent)
    segments = values[:-1] * points[:-1] / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return float(np.sum(segments))


# ----------------------------------------------------------------------------
# Count noise
# ----------------------------------------------------------------------------

def window_integral(frequency, psd, window, low=LOW_END, tail_limit=TAIL_LIMIT):
    """Integral of psd weighted by the window's sinc^2, from low to the top of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise NoiseError("density must be finite and positive")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError("frequency must rise and be positive")
    if window <= 0:
        raise NoiseError("window must be positive")
    top = frequency[-1]
    if low < frequency[0] * (1 - 1e-12) or low >= top:
        raise NoiseError(f"low end {low:g} Hz lies outside the sweep")

    def density(nu):
        return np.exp(np.interp(np.log(nu), np.log(frequency), np.log(psd)))

    # Smooth part below the first null
    lobe = 1.0 / window
    total = 0.0
    edge = min(top, lobe)
    if low < edge:
        nu = np.geomspace(low, edge, max(3, int(GRID_PER_DECADE * np.log10(edge / low)) + 1))
        total += np.trapezoid(density(nu) * np.sinc(nu * window) ** 2, nu)

    # Lobes, sampled finely
    start = max(low, lobe)
    edge = min(top, GRID_LOBES * lobe)
    if start < edge:
        nu = np.linspace(start, edge, max(3, int(GRID_PER_LOBE * (edge - start) / lobe) + 1))
        total += np.trapezoid(density(nu) * np.sinc(nu * window) ** 2, nu)

    # Far lobes, where sin^2 averages to one half
    start = max(low, GRID_LOBES * lobe)
    if start < top:
        nu = np.geomspace(start, top, max(3, int(GRID_PER_DECADE * np.log10(top / start)) + 1))
        total += np.trapezoid(density(nu) / (2 * (np.pi * nu * window) ** 2), nu)

    # Above the sweep, the top decade's power law continued. Without a
    # limit (a block's share of the total) the tail is not judged.
    if tail_limit is None:
        return float(total)
    rise = max(0.0, log_slope(frequency, psd, top / 10, top)) if frequency[0] <= top / 10 else 0.0
    if rise >= 1.0:
        raise NoiseError(f"top decade rises as f^{rise:.2f}, so the window integral does not converge")
    tail = psd[-1] / (2 * np.pi ** 2 * window ** 2 * top * (1.0 - rise))
    if tail > tail_limit * total:
        raise NoiseError(f"the sweep's top at {top:.3g} Hz leaves {100 * tail / total:.1f}% of the integral")
    return float(total)


def count_sigma_lsb(spectrum, current, f, window, low=LOW_END, tail_limit=TAIL_LIMIT):
    """Count standard deviation in LSB from a supply-current spectrum (frequency, S_I in A^2/Hz)."""
    frequency, psd = spectrum
    if current <= 0:
        raise NoiseError("ring current must be positive")
    if f <= 0:
        raise NoiseError("frequency must be positive")
    relative = np.asarray(psd, dtype=float) / current ** 2
    return float(f * window * math.sqrt(window_integral(frequency, relative, window, low, tail_limit)))


def jitter_sigma_lsb(edge_jitter, f, window):
    """Count standard deviation in LSB from white jitter of every edge, accumulated over the window."""
    if edge_jitter < 0 or f <= 0 or window <= 0:
        raise NoiseError("jitter must not be negative, frequency and window must be positive")
    return float(f * edge_jitter * math.sqrt(EDGES_PER_PERIOD * f * window))


def combine(parts):
    """Root-sum-square of named sigmas, with the name of the largest."""
    if not parts:
        raise NoiseError("nothing to combine")
    if any(value < 0 for value in parts.values()):
        raise NoiseError("a sigma is negative")
    dominant = max(parts, key=lambda name: parts[name])
    return math.sqrt(sum(value ** 2 for value in parts.values())), dominant


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NoiseError("netlist starts with a continuation line")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(netlists, cell):
    """Lines of one subcircuit, from the first netlist that defines it."""
    for path in netlists:
        lines = _logical_lines(pathlib.Path(path).read_text())
        for index, line in enumerate(lines):
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
                body = []
                for inner in lines[index + 1:]:
                    if inner.split()[0].lower() == ".ends":
                        return body
                    body.append(inner)
                raise NoiseError(f"{path}: {cell} has no .ends")
    raise NoiseError(f"no netlist defines {cell}")


def ring_devices(netlists):
    """Connections, model and sizes of the ring's devices, by instance name."""
    found = {}
    for line in subckt_body(netlists, CCO_CELL):
        words = line.split()
        name = words[0].upper()
        if name in CCO_DEVICES:
            if len(words) < 6 or "=" in "".join(words[:6]):
                raise NoiseError(f"{CCO_CELL} {name}: expected four nodes and a model")
            found[name] = (tuple(word.lower() for word in words[1:5]), words[5], " ".join(words[6:]))
    missing = sorted(set(CCO_DEVICES) - set(found))
    if missing:
        raise NoiseError(f"{CCO_CELL} has no {', '.join(missing)}")
    for name, nodes in CCO_DEVICES.items():
        if found[name][0] != nodes:
            raise NoiseError(f"{CCO_CELL} {name} connects {' '.join(found[name][0])}, "
                             f"the estimate expects {' '.join(nodes)}")
    return found


def _device_line(name, nodes, model, sizes):
    return f"{name:<6} {' '.join(f'{node:<6}' for node in nodes)} {model} {sizes}"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _front(title, header, netlists):
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {pathlib.Path(path).resolve()}" for path in netlists]
    return lines


def _supply_and_trim(source):
    return [
        f"vsupply  vdd    0      {source}",
        f"rtrim2   vdd    trim2  {TRIM_STRAP:g}",
        f"rtrim1   trim1  0      {TRIM_STRAP:g}",
        f"rtrim0   trim0  0      {TRIM_STRAP:g}",
    ]


def ring_deck(header, netlists, vdd):
    """Short transient of the ring from a supply ramp, for its rail, current, frequency and edges."""
    ramp = f"pwl(0 0 {RAMP:g} {vdd:g})"
    lines = _front("ribit noise: ring from a supply ramp", header, netlists)
    lines += [
        "",
        "* Sensing branch, bias and ring, the ring on a supply of its own",
        *_supply_and_trim(ramp),
        f"vring    ring_supply 0  {ramp}",
        "xisrc    vdd 0 vbiasp trim2 trim1 trim0  ribit_isrc",
        "xbias    vdd 0 vbiasp vbiasn             ribit_bias",
        "xcco     ring_supply 0 vbiasp vbiasn ring  ribit_cco",
        "xbuf     vdd 0 ring cco_clk              ribit_buf",
        "",
        "* Estimated wire loads: the extracted core couples 3.1 to 3.7 fF of each",
        "* ring node and 19.7 fF of the rail to vss.",
        f"cwire1   xcco.n1   0  {NODE_WIRE:g}",
        f"cwire2   xcco.n2   0  {NODE_WIRE:g}",
        f"cwire3   ring      0  {NODE_WIRE:g}",
        f"cwire4   xcco.rail 0  {RAIL_WIRE:g}",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option method=gear reltol=1e-4",
        "save v(xcco.n1) v(xcco.rail) i(vring)",
        f"tran {TRAN_STEP:g} {TRAN_STOP:g} 0 {TRAN_STEP:g}",
        "write ring.raw v(xcco.n1) v(xcco.rail) i(vring)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bias_deck(header, netlists, vdd, devices, rail):
    """.noise of the ring's supply current, from the sensing branch through the ring's source into a held rail."""
    lines = _front("ribit noise: bias chain into the ring's rail", header, netlists)
    lines += [
        "",
        "* KLU breaks .noise, so the Sparse solver is named.",
        ".options sparse",
        "",
        "* Sensing branch at the nominal code 3'b100 and bias",
        *_supply_and_trim(f"dc {vdd:g} ac 1"),
        "xisrc    vdd 0 vbiasp trim2 trim1 trim0  ribit_isrc",
        "xbias    vdd 0 vbiasp vbiasn             ribit_bias",
        "",
        "* Ring source as drawn in ribit_cco",
    ]
    lines += [_device_line(name, ("rail", "vbiasp", "vdd", "vdd"), *devices[name][1:]) for name in SOURCE_UNITS]
    lines += [
        "",
        "* Ring replaced by its mean rail voltage from the transient. The source",
        "* is a current source, so this draws the ring's mean current. The",
        "* current is read as a voltage through a noiseless 1 ohm transresistance.",
        f"vrail    rail   0      dc {rail:.6g}",
        "hsense   sense  0      vrail 1",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write bias_op.raw v(vbiasp) i(vrail)",
        f"noise v(sense) vsupply dec {POINTS_PER_DECADE} {BIAS_BAND[0]:g} {BIAS_BAND[1]:g} 1",
        "setplot noise1",
        "write bias_noise.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def stage_deck(header, vdd, devices, rail):
    """.noise of one ring stage at its trip point, fed from a held rail and loaded by the next stage."""
    mapping = {"vdd": "vdd", "vss": "0", "rail": "rail", "n1": "n1", "n2": "n2", "ring": "ring"}
    lines = _front("ribit noise: one ring stage at its trip point", header, [])
    lines += [
        "",
        "* KLU breaks .noise, so the Sparse solver is named.",
        ".options sparse",
        "",
        "* Supply, and the rail held at its mean from the transient so that the",
        "* source's noise, which the bias deck counts, stays off the stage",
        f"vsupply  vdd    0      dc {vdd:g} ac 1",
        f"vrail    rail   0      dc {rail:.6g}",
        "",
        "* The ring as drawn, opened at the first stage's gate. The noiseless",
        "* resistor and the large capacitor hold that gate at the trip point for",
        "* DC and at ground for every frequency of the sweep.",
    ]
    for name in STAGE_DEVICES:
        nodes, model, sizes = devices[name]
        nodes = tuple(mapping[node] for node in nodes)
        if name in ("XP1", "XN1"):
            nodes = (nodes[0], "hold") + nodes[2:]
        lines.append(_device_line(name, nodes, model, sizes))
    lines += [
        f"rhold    ring   hold   {HOLD_RESISTANCE:g} noisy=0",
        f"chold    hold   0      {HOLD_CAPACITANCE:g}",
        "",
        "* Estimated wire loads, as in the transient",
        f"cwire1   n1     0      {NODE_WIRE:g}",
        f"cwire2   n2     0      {NODE_WIRE:g}",
        f"cwire3   ring   0      {NODE_WIRE:g}",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write stage_op.raw v(hold) v(n1) i(vrail)",
        f"noise v(n1) vsupply dec {POINTS_PER_DECADE} {STAGE_BAND[0]:g} {STAGE_BAND[1]:g} 1",
        "setplot noise1",
        "write stage_noise.raw all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def resistor_deck(header, units):
    """.noise of one resistor of each kind, each fed a small DC current."""
    lines = _front("ribit noise: poly resistor thermal noise", header, [])
    lines += ["", "* KLU breaks .noise, so the Sparse solver is named.", ".options sparse", "",
              "* One unit of each kind, fed a current small enough to keep its flicker",
              "* noise far below its thermal noise at the probe frequency"]
    for kind, sizes in units.items():
        lines.append(f"i{kind:<7} 0 top_{kind:<6} dc {RESISTOR_CURRENT:g} ac 1")
        lines.append(f"x{kind:<7} top_{kind:<6} 0 0 {kind} {sizes}")
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "op",
              "write resistor_op.raw " + " ".join(f"v(top_{kind})" for kind in units)]
    for index, kind in enumerate(units):
        lines += [f"noise v(top_{kind}) i{kind} dec {POINTS_PER_DECADE} 1 1e8 1",
                  f"setplot noise{2 * index + 1}",
                  f"write resistor_{kind}.raw all",
                  "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def _run(deck, workdir, name, cpu):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(deck, workdir, name)
    except spice.SimulationError as exc:
        raise NoiseError(str(exc)) from exc
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if "aborted" in log.lower():
        raise NoiseError(f"{name}: an analysis was aborted, see {workdir}/{name}.log")
    return log


def _check_sparse(log, name):
    if "using klu" in log.lower() or "using sparse" not in log.lower():
        raise NoiseError(f"{name}: .noise did not run on the Sparse solver")


def _operating_point(path, names):
    try:
        plot = rawfile.read(path)
        return [float(np.real(plot[name][0])) for name in names]
    except (rawfile.RawFileError, KeyError) as exc:
        raise NoiseError(f"{path}: {exc}") from exc


def ring_figures(time, node, rail, current, start):
    """Frequency, mean rail voltage and mean supply current over whole periods after start."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    late = time >= start
    if np.count_nonzero(late) < 10:
        raise NoiseError(f"no samples after {start:g} s")
    low, high = node[late].min(), node[late].max()
    if high - low < 0.1:
        raise NoiseError(f"the ring swings only {high - low:.3f} V, so it does not run")
    rising = edges.rising_edges(time, node, (low + high) / 2)
    rising = rising[rising >= start]
    if rising.size < 11:
        raise NoiseError(f"only {rising.size} rising edges after {start:g} s")
    first, last = rising[0], rising[-1]
    middle = rising[rising.size // 2]
    try:
        rail_first = edges.mean_over(time, rail, first, middle)
        rail_second = edges.mean_over(time, rail, middle, last)
        return {
            "frequency": (rising.size - 1) / (last - first),
            "rail": edges.mean_over(time, rail, first, last),
            "rail_halves": abs(rail_second - rail_first),
            "current": edges.mean_over(time, current, first, last),
        }
    except edges.MeasurementError as exc:
        raise NoiseError(str(exc)) from exc


def edge_slopes(time, node, level, start):
    """Median slope of the rising and of the falling crossings of level after start, in V/s."""
    time = np.asarray(time, dtype=float)
    node = np.asarray(node, dtype=float)
    late = time[:-1] >= start
    up = np.nonzero(late & (node[:-1] < level) & (node[1:] >= level))[0]
    down = np.nonzero(late & (node[:-1] >= level) & (node[1:] < level))[0]
    if up.size < 5 or down.size < 5:
        raise NoiseError(f"fewer than 5 crossings of {level:.3f} V each way")
    slope = np.diff(node) / np.diff(time)
    rise, fall = float(np.median(slope[up])), float(-np.median(slope[down]))
    if rise <= 0 or fall <= 0:
        raise NoiseError("an edge crosses the trip point the wrong way")
    return rise, fall


def stage_bandwidth(frequency, psd):
    """Frequency at which a white spectrum falls to half its low-frequency level."""
    level = psd[0]
    below = np.nonzero(psd < level / 2)[0]
    if level <= 0 or below.size == 0:
        raise NoiseError("the stage's white noise does not fall within the sweep")
    index = below[0]
    if index == 0:
        raise NoiseError("the stage's white noise has no plateau")
    lower, upper = np.log(psd[index - 1]), np.log(psd[index])
    fraction = (lower - np.log(level / 2)) / (lower - upper)
    return float(np.exp(np.log(frequency[index - 1])
                        + fraction * (np.log(frequency[index]) - np.log(frequency[index - 1]))))


def estimate(workdir, header, netlists, vdd):
    """Run the ring transient and both noise decks and return the noise figures of one corner."""
    workdir = pathlib.Path(workdir)
    header = pathlib.Path(header).resolve()
    if not header.is_file():
        raise NoiseError(f"no header file {header}")
    netlists = [pathlib.Path(path) for path in netlists]
    for path in netlists:
        if not path.is_file():
            raise NoiseError(f"no netlist {path}")
    for cell in CELLS:
        subckt_body(netlists, cell)
    devices = ring_devices(netlists)
    cpu = {}

    # Ring in motion
    _run(ring_deck(header, netlists, vdd), workdir, "ring", cpu)
    try:
        plot = rawfile.read(workdir / "ring.raw")
        time = np.real(plot["time"])
        node = np.real(plot["v(xcco.n1)"])
        rail_wave = np.real(plot["v(xcco.rail)"])
        supply = -np.real(plot["i(vring)"])
    except (rawfile.RawFileError, KeyError) as exc:
        raise NoiseError(f"ring.raw: {exc}") from exc
    ring = ring_figures(time, node, rail_wave, supply, MEASURE_START)
    if ring["rail_halves"] > RAIL_HALVES_LIMIT:
        raise NoiseError(f"rail moves {ring['rail_halves'] * 1e3:.2f} mV between halves, so the ring has not settled")

    # One stage at its trip point
    log = _run(stage_deck(header, vdd, devices, ring["rail"]), workdir, "stage", cpu)
    _check_sparse(log, "stage")
    trip, output, _ = _operating_point(workdir / "stage_op.raw", ["v(hold)", "v(n1)", "i(vrail)"])
    # Mismatch moves each stage's trip point by a few mV, and the loop holds
    # the third stage's, so the first stage's output differs by as much.
    if abs(trip - output) > TRIP_TOLERANCE:
        raise NoiseError(f"stage did not settle at its trip point ({trip:.4f} V in, {output:.4f} V out)")
    stage = read_spectrum(workdir / "stage_noise.raw")
    white = stage.white()
    if np.any(white <= 0):
        raise NoiseError("the stage's flicker noise is all of its noise somewhere in the sweep")
    bandwidth = stage_bandwidth(stage.frequency, white)
    top = STAGE_BANDWIDTHS * bandwidth
    if top > stage.frequency[-1]:
        raise NoiseError(f"the stage sweep stops below {top:.3g} Hz")
    noise_rms = math.sqrt(band_integral(stage.frequency, white, stage.frequency[0], top))
    rise, fall = edge_slopes(time, node, trip, MEASURE_START)
    edge_jitter = noise_rms * math.sqrt((rise ** -2 + fall ** -2) / 2)

    # Bias chain into the held rail
    log = _run(bias_deck(header, netlists, vdd, devices, ring["rail"]), workdir, "bias", cpu)
    _check_sparse(log, "bias")
    vbiasp, current = _operating_point(workdir / "bias_op.raw", ["v(vbiasp)", "i(vrail)"])
    if current <= 0:
        raise NoiseError("the held rail draws no current from the source")
    if abs(current / ring["current"] - 1) > CURRENT_AGREEMENT:
        raise NoiseError(f"held rail draws {current * 1e6:.4f} uA, the running ring "
                         f"{ring['current'] * 1e6:.4f} uA")
    bias = read_spectrum(workdir / "bias_noise.raw")
    low_slope, high_slope = check_ends(bias.frequency, bias.psd)

    return {
        "frequency": ring["frequency"],
        "rail": ring["rail"],
        "ring_current": ring["current"],
        "current": current,
        "vbiasp": vbiasp,
        "spectrum": (bias.frequency, bias.psd),
        "parts": bias.group(),
        "flicker": (bias.frequency, sum(bias.flicker.values(), np.zeros_like(bias.psd))),
        "current_rms": math.sqrt(band_integral(bias.frequency, bias.psd)),
        "low_slope": low_slope,
        "high_slope": high_slope,
        "trip": trip,
        "stage_bandwidth": bandwidth,
        "stage_noise_rms": noise_rms,
        "slope_rise": rise,
        "slope_fall": fall,
        "edge_jitter": edge_jitter,
        "cpu": cpu,
    }


def flicker_coefficient(result):
    """S_I times frequency at the bottom of the sweep, in A^2."""
    frequency, psd = result["flicker"]
    return float(psd[0] * frequency[0])


def count_figures(result, f=None, windows=WINDOWS, low=LOW_END):
    """Count sigmas in LSB for each window, with each block's share of the current part."""
    f = result["frequency"] if f is None else f
    frequency, _ = result["spectrum"]
    figures = {}
    for name, window in windows.items():
        current = count_sigma_lsb(result["spectrum"], result["current"], f, window, low)
        jitter = jitter_sigma_lsb(result["edge_jitter"], f, window)
        total, dominant = combine({"current": current, "jitter": jitter})
        shares = {}
        for part, psd in result["parts"].items():
            if np.any(psd > 0):
                floor = np.maximum(psd, 1e-300)
                shares[part] = count_sigma_lsb((frequency, floor), result["current"], f, window, low, None) ** 2
        flicker = count_sigma_lsb((frequency, np.maximum(result["flicker"][1], 1e-300)),
                                  result["current"], f, window, low, None) ** 2
        per_decade = (f * window) ** 2 * np.log(10) * flicker_coefficient(result) / result["current"] ** 2
        figures[name] = {
            "relative": current / (f * window),
            "current": current,
            "jitter": jitter,
            "total": total,
            "dominant": dominant,
            "shares": {part: value / current ** 2 for part, value in shares.items()},
            "flicker_share": flicker / current ** 2,
            "per_decade": per_decade,
        }
    return figures


def resistor_check(workdir, header, temperature, netlists=NETLISTS):
    """Noise density of each poly resistor at RESISTOR_PROBE against sqrt(4kTR)."""
    workdir = pathlib.Path(workdir)
    header = pathlib.Path(header).resolve()
    units = {}
    for line in subckt_body(netlists, "ribit_isrc"):
        words = line.split()
        if len(words) >= 5 and words[4].lower() in ("rsil", "rhigh", "rppd"):
            units.setdefault(words[4].lower(), " ".join(words[5:]))
    for kind, sizes in SPARE_UNIT.items():
        units.setdefault(kind, sizes)
    cpu = {}
    log = _run(resistor_deck(header, units), workdir, "resistors", cpu)
    _check_sparse(log, "resistors")
    values = _operating_point(workdir / "resistor_op.raw", [f"v(top_{kind})" for kind in units])
    results = {}
    for kind, voltage in zip(units, values):
        spectrum = read_spectrum(workdir / f"resistor_{kind}.raw")
        resistance = voltage / RESISTOR_CURRENT
        expected = math.sqrt(4 * BOLTZMANN * (temperature + KELVIN) * resistance)
        density = math.sqrt(np.exp(np.interp(np.log(RESISTOR_PROBE), np.log(spectrum.frequency),
                                             np.log(np.maximum(spectrum.psd, 1e-300)))))
        results[kind] = {"sizes": units[kind], "resistance": resistance, "density": density,
                         "ratio": density / expected}
    return results, cpu["resistors"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribit.noise",
                                     description="Count noise estimate from .noise at one corner.")
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("--out", default=None, help="run folder, build/noise/CORNER by default")
    parser.add_argument("--frequency", type=float, default=None,
                        help="oscillator frequency in Hz, the transient's own by default")
    args = parser.parse_args(argv)

    corner = spice.CORNERS[args.corner]
    workdir = pathlib.Path(args.out or ROOT / "build" / "noise" / args.corner)
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.sp"
    header.write_text(spice.header(args.corner))
    try:
        result = estimate(workdir, header, NETLISTS, corner["vdd"])
        figures = count_figures(result, args.frequency)
        resistors, resistor_cpu = resistor_check(workdir, header, corner["temp"])
    except (NoiseError, OSError) as exc:
        print(f"noise: {exc}", file=sys.stderr)
        return 1

    f = args.frequency or result["frequency"]
    print(f"low_end_hz = {LOW_END:g}")
    print(f"frequency_mhz = {f / 1e6:.4f}")
    print(f"transient_frequency_mhz = {result['frequency'] / 1e6:.4f}")
    print(f"rail_v = {result['rail']:.4f}")
    print(f"current_ua = {result['current'] * 1e6:.5f}")
    print(f"ring_current_ua = {result['ring_current'] * 1e6:.5f}")
    print(f"current_noise_rms_na = {result['current_rms'] * 1e9:.5g}")
    print(f"current_noise_1hz_pa = {math.sqrt(result['spectrum'][1][0]) * 1e12:.5g}")
    print(f"current_noise_top_pa = {math.sqrt(result['spectrum'][1][-1]) * 1e12:.5g}")
    print(f"spectrum_low_exponent = {result['low_slope']:.3f}")
    print(f"spectrum_high_exponent = {result['high_slope']:.3f}")
    print(f"trip_v = {result['trip']:.4f}")
    print(f"stage_bandwidth_mhz = {result['stage_bandwidth'] / 1e6:.4g}")
    print(f"stage_noise_rms_mv = {result['stage_noise_rms'] * 1e3:.5g}")
    print(f"slope_rise_v_per_ns = {result['slope_rise'] * 1e-9:.4f}")
    print(f"slope_fall_v_per_ns = {result['slope_fall'] * 1e-9:.4f}")
    print(f"edge_jitter_ps = {result['edge_jitter'] * 1e12:.5g}")
    for name, values in figures.items():
        print(f"{name}_relative_sigma_ppm = {values['relative'] * 1e6:.5g}")
        print(f"{name}_current_sigma_lsb = {values['current']:.5g}")
        print(f"{name}_jitter_sigma_lsb = {values['jitter']:.5g}")
        print(f"{name}_sigma_lsb = {values['total']:.5g}")
        print(f"{name}_dominant = {values['dominant']}")
        print(f"{name}_flicker_share = {values['flicker_share']:.4f}")
        print(f"{name}_per_decade_lsb2 = {values['per_decade']:.5g}")
        for part, share in values["shares"].items():
            print(f"{name}_share_{part.replace(' ', '_')} = {share:.4f}")
    for kind, values in resistors.items():
        print(f"resistor_{kind}_kohm = {values['resistance'] / 1e3:.4f}")
        print(f"resistor_{kind}_ratio = {values['ratio']:.4f}")
        print(f"resistor_{kind}_thermal = {int(abs(values['ratio'] - 1) <= RESISTOR_TOLERANCE)}")
    for name, seconds in {**result["cpu"], "resistors": resistor_cpu}.items():
        print(f"cpu_{name}_s = {seconds:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
