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

from ribit import rawfile, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "noise"
CELLS = ("ribit_isrc", "ribit_bias", "ribit_cco", "ribit_buf")
NETLISTS = tuple(ROOT / "circuits" / f"{cell}.sp" for cell in CELLS)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# ----------------------------------------------------------------------------
# Windows and band
# ----------------------------------------------------------------------------
COARSE_WINDOW = 20e-6
FINE_WINDOW = 160e-6
WINDOWS = {"coarse": COARSE_WINDOW, "fine": FINE_WINDOW}
LOW_END = 1.0

# ----------------------------------------------------------------------------
# Acceptance
# ----------------------------------------------------------------------------
SUM_TOLERANCE = 0.01
TOP_SLOPE_LIMIT = 0.9
FLICKER_SLOPE = (-1.4, -0.6)
TAIL_LIMIT = 0.01
STAGE_SPREAD = 0.05
RESISTOR_TOLERANCE = 0.03
RESISTOR_PROBE = 1e6
RESISTOR_CURRENT = 1e-6
RESISTOR_UNITS = {"rhigh": "w=4u l=14.36u", "rsil": "w=0.5u l=227.3u", "rppd": "w=1u l=20u"}

# ----------------------------------------------------------------------------
# Integration grid
# ----------------------------------------------------------------------------
GRID_PER_DECADE = 400
GRID_PER_LOBE = 64
GRID_LOBES = 2000

# Devices of the current deck by block, first match wins. The stages are
# instances xup1 to xup3 (charging) and xdn1 to xdn3 (discharging).
GROUPS = (
    ("M1", r"\.xisrc\.xm1"),
    ("resistor string", r"\.xisrc\.xr"),
    ("trim switches", r"\.xisrc\.xs"),
    ("M2", r"\.xbias\.xm2"),
    ("M3", r"\.xbias\.xm3"),
    ("M4", r"\.xbias\.xm4"),
    ("M5", r"\.xbias\.xm5"),
    ("bias cascodes", r"\.xbias\."),
    ("charging stages", r"\.xup\d\."),
    ("discharging stages", r"\.xdn\d\."),
    ("bench", r"."),
)
STAGE_CURRENTS = ("i(vup1)", "i(vup2)", "i(vup3)", "i(vdn1)", "i(vdn2)", "i(vdn3)")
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


def combine(parts):
    """Root-sum-square of named sigmas, with the name of the largest."""
    if not parts:
        raise NoiseError("nothing to combine")
    if any(value < 0 for value in parts.values()):
        raise NoiseError("a sigma is negative")
    dominant = max(parts, key=lambda name: parts[name])
    return math.sqrt(sum(value ** 2 for value in parts.values())), dominant


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def fill(template, **tokens):
    """Deck text with every @NAME@ token replaced; a token left over raises."""
    text = template
    for name, value in tokens.items():
        text = text.replace(f"@{name}@", str(value))
    if re.search(r"@[A-Z_]+@", text):
        raise NoiseError("a deck token was left unfilled")
    return text


def _run(name, workdir, cpu, **tokens):
    """Run one deck of benches/noise with its tokens filled in, on the Sparse solver."""
    try:
        template = (DECKS / f"{name}.sp").read_text()
    except OSError as exc:
        raise NoiseError(f"no noise deck {name}.sp") from exc
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(fill(template, **tokens), workdir, name)
    except spice.SimulationError as exc:
        raise NoiseError(str(exc)) from exc
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if "aborted" in log.lower():
        raise NoiseError(f"{name}: an analysis was aborted, see {workdir}/{name}.log")
    if "using klu" in log.lower() or "using sparse" not in log.lower():
        raise NoiseError(f"{name}: .noise did not run on the Sparse solver")
    return log


def _operating_point(path, names):
    try:
        plot = rawfile.read(path)
        return [float(np.real(plot[name][0])) for name in names]
    except (rawfile.RawFileError, KeyError) as exc:
        raise NoiseError(f"{path}: {exc}") from exc


def stage_currents(currents):
    """Mean of the six held stage currents, checked for sign and spread."""
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (len(STAGE_CURRENTS),) or not np.all(np.isfinite(currents)):
        raise NoiseError("six finite stage currents are needed")
    if np.any(currents <= 0):
        raise NoiseError("a held stage draws no current or draws it the wrong way")
    mean = float(currents.mean())
    if np.max(np.abs(currents / mean - 1)) > STAGE_SPREAD:
        raise NoiseError(f"stage currents spread by more than {100 * STAGE_SPREAD:g}% of their mean")
    return mean


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------

def estimate(workdir, header, netlists, vdd):
    """.noise of the ring's mean charging and discharging current at one corner.

    The ring's period is the sum of its six ramps, each a load charged or
    discharged through half the supply by one stage's current, so the
    period's relative noise is that of the six currents' mean. The white part
    of it is the ring's jitter from its starving devices; the restoring
    inverters' own threshold noise is not in the estimate.
    """
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header = pathlib.Path(header).resolve()
    if not header.is_file():
        raise NoiseError(f"no header file {header}")
    netlists = [pathlib.Path(path).resolve() for path in netlists]
    for path in netlists:
        if not path.is_file():
            raise NoiseError(f"no netlist {path}")
    includes = "\n".join(f".include {path}" for path in netlists)
    cpu = {}
    _run("current", workdir, cpu, HEADER=header, NETLISTS=includes, VDD=f"{vdd:g}")
    currents = _operating_point(workdir / "current_op.raw", STAGE_CURRENTS)
    current = stage_currents(currents)
    spectrum = read_spectrum(workdir / "current_noise.raw")
    low_slope, high_slope = check_ends(spectrum.frequency, spectrum.psd)
    return {
        "current": current,
        "stage_currents": currents,
        "spectrum": (spectrum.frequency, spectrum.psd),
        "parts": spectrum.group(),
        "flicker": (spectrum.frequency, sum(spectrum.flicker.values(), np.zeros_like(spectrum.psd))),
        "current_rms": math.sqrt(band_integral(spectrum.frequency, spectrum.psd)),
        "low_slope": low_slope,
        "high_slope": high_slope,
        "cpu": cpu,
    }


def count_figures(result, f, windows=WINDOWS, low=LOW_END):
    """Count sigmas in LSB for each window, split into flicker and white noise
    and shared out by block."""
    frequency, psd = result["spectrum"]
    figures = {}
    for name, window in windows.items():
        total = count_sigma_lsb(result["spectrum"], result["current"], f, window, low)
        flicker = count_sigma_lsb((frequency, np.maximum(result["flicker"][1], 1e-300)),
                                  result["current"], f, window, low, None)
        white = math.sqrt(max(0.0, total ** 2 - flicker ** 2))
        shares = {}
        for part, part_psd in result["parts"].items():
            if np.any(part_psd > 0):
                sigma = count_sigma_lsb((frequency, np.maximum(part_psd, 1e-300)),
                                        result["current"], f, window, low, None)
                shares[part] = sigma ** 2 / total ** 2
        figures[name] = {
            "relative": total / (f * window),
            "total": total,
            "flicker": flicker,
            "white": white,
            "flicker_share": flicker ** 2 / total ** 2,
            "shares": shares,
        }
    return figures


def resistor_check(workdir, header, temperature):
    """Noise density of each poly resistor at RESISTOR_PROBE against sqrt(4kTR)."""
    workdir = pathlib.Path(workdir)
    header = pathlib.Path(header).resolve()
    cpu = {}
    tokens = {f"{kind.upper()}_SIZES": sizes for kind, sizes in RESISTOR_UNITS.items()}
    _run("resistors", workdir, cpu, HEADER=header, CURRENT=f"{RESISTOR_CURRENT:g}", **tokens)
    values = _operating_point(workdir / "resistor_op.raw", [f"v(top_{kind})" for kind in RESISTOR_UNITS])
    results = {}
    for kind, voltage in zip(RESISTOR_UNITS, values):
        spectrum = read_spectrum(workdir / f"resistor_{kind}.raw")
        resistance = voltage / RESISTOR_CURRENT
        expected = math.sqrt(4 * BOLTZMANN * (temperature + KELVIN) * resistance)
        density = math.sqrt(np.exp(np.interp(np.log(RESISTOR_PROBE), np.log(spectrum.frequency),
                                             np.log(np.maximum(spectrum.psd, 1e-300)))))
        results[kind] = {"resistance": resistance, "density": density, "ratio": density / expected}
    return results, cpu["resistors"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribit.noise",
                                     description="Count noise estimate from .noise at one corner.")
    parser.add_argument("corner", choices=sorted(spice.CORNERS))
    parser.add_argument("frequency", type=float, help="oscillator frequency in Hz")
    parser.add_argument("--out", default=None, help="run folder, build/noise/CORNER by default")
    args = parser.parse_args(argv)
    if not math.isfinite(args.frequency) or args.frequency <= 0:
        parser.error("the frequency must be positive")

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

    print(f"low_end_hz = {LOW_END:g}")
    print(f"frequency_mhz = {args.frequency / 1e6:.4f}")
    print(f"stage_current_ua = {result['current'] * 1e6:.5f}")
    print(f"current_noise_rms_na = {result['current_rms'] * 1e9:.5g}")
    print(f"spectrum_low_exponent = {result['low_slope']:.3f}")
    print(f"spectrum_high_exponent = {result['high_slope']:.3f}")
    for name, values in figures.items():
        print(f"{name}_relative_sigma_ppm = {values['relative'] * 1e6:.5g}")
        print(f"{name}_sigma_lsb = {values['total']:.5g}")
        print(f"{name}_flicker_sigma_lsb = {values['flicker']:.5g}")
        print(f"{name}_white_sigma_lsb = {values['white']:.5g}")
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
