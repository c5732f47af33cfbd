# ============================================================================
# test_noise.py -- count noise integrals, spectra and ring netlist reading
# ============================================================================

import math

import numpy as np
import pytest

from ribit import noise
from ribit.noise import NoiseError

EULER = 0.5772156649015329
F0 = 80e6
CURRENT = 2.5e-6
SWEEP = np.geomspace(1.0, 1e9, 181)


def raw_file(path, names, columns):
    """A binary ngspice raw file of real vectors, one point per row."""
    data = np.column_stack(columns).astype("<f8")
    lines = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.tobytes())
    return path


def flicker_and_white(frequency, corner=1e5, floor=1e-24):
    return floor * (1.0 + corner / frequency)


# ----------------------------------------------------------------------------
# Window integral and count sigma
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("window", [noise.COARSE_WINDOW, noise.FINE_WINDOW])
def test_white_noise_known_answer(window):
    # One-sided white S_y: the integral of sinc^2(pi nu W) over nu > 0 is
    # 1/(2W), so sigma_N^2 = f^2 W^2 S_y / (2W) = f^2 S_y W / 2.
    relative = 1e-13
    psd = np.full_like(SWEEP, relative * CURRENT ** 2)
    sigma = noise.count_sigma_lsb((SWEEP, psd), CURRENT, F0, window)
    assert sigma ** 2 == pytest.approx(F0 ** 2 * relative * window / 2, rel=1e-3)


@pytest.mark.parametrize("window", [noise.COARSE_WINDOW, noise.FINE_WINDOW])
def test_flicker_known_answer(window):
    # S_y = h/nu from a: sigma_N^2 = f^2 W^2 h (ln(1/(pi a W)) + 3/2 - gamma - ln 2)
    h = 4e-8
    low = 1.0
    psd = h / SWEEP * CURRENT ** 2
    sigma = noise.count_sigma_lsb((SWEEP, psd), CURRENT, F0, window, low)
    expected = (F0 * window) ** 2 * h * (math.log(1 / (math.pi * low * window)) + 1.5 - EULER - math.log(2))
    assert sigma ** 2 == pytest.approx(expected, rel=1e-3)


def test_flicker_grows_by_decade():
    h = 4e-8
    psd = h / SWEEP * CURRENT ** 2
    high = noise.count_sigma_lsb((SWEEP, psd), CURRENT, F0, noise.COARSE_WINDOW, 10.0)
    low = noise.count_sigma_lsb((SWEEP, psd), CURRENT, F0, noise.COARSE_WINDOW, 1.0)
    step = (F0 * noise.COARSE_WINDOW) ** 2 * h * math.log(10)
    assert low ** 2 - high ** 2 == pytest.approx(step, rel=1e-3)


def test_larger_current_gives_smaller_sigma():
    psd = flicker_and_white(SWEEP)
    one = noise.count_sigma_lsb((SWEEP, psd), CURRENT, F0, noise.COARSE_WINDOW)
    two = noise.count_sigma_lsb((SWEEP, psd), 2 * CURRENT, F0, noise.COARSE_WINDOW)
    assert two == pytest.approx(one / 2, rel=1e-9)


def test_spectrum_rising_as_f_fails_at_the_top():
    psd = 1e-30 * SWEEP
    with pytest.raises(NoiseError, match="top"):
        noise.count_sigma_lsb((SWEEP, psd), CURRENT, F0, noise.COARSE_WINDOW)


@pytest.mark.parametrize("current, f, low", [(-CURRENT, F0, 1.0), (0.0, F0, 1.0), (CURRENT, -F0, 1.0),
                                             (CURRENT, F0, 0.1), (CURRENT, F0, 2e9)])
def test_bad_arguments_fail(current, f, low):
    with pytest.raises(NoiseError):
        noise.count_sigma_lsb((SWEEP, flicker_and_white(SWEEP)), current, f, noise.COARSE_WINDOW, low)


def test_garbled_density_fails():
    psd = flicker_and_white(SWEEP)
    psd[40] = np.nan
    with pytest.raises(NoiseError):
        noise.count_sigma_lsb((SWEEP, psd), CURRENT, F0, noise.COARSE_WINDOW)


def test_jitter_known_answer():
    # 1 ps on each of six edges a period, over f W = 1600 periods
    sigma = noise.jitter_sigma_lsb(1e-12, F0, noise.COARSE_WINDOW)
    assert sigma == pytest.approx(F0 * 1e-12 * math.sqrt(6 * 1600), rel=1e-12)
    assert noise.jitter_sigma_lsb(1e-12, F0, noise.FINE_WINDOW) == pytest.approx(sigma * math.sqrt(8))


@pytest.mark.parametrize("parts, total, dominant", [
    ({"current": 3.0, "jitter": 4.0}, 5.0, "jitter"),
    ({"jitter": 4.0, "current": 3.0}, 5.0, "jitter"),
    ({"current": 4.0, "jitter": 3.0}, 5.0, "current"),
    ({"jitter": 3.0, "current": 4.0}, 5.0, "current"),
])
def test_combine_in_both_orders(parts, total, dominant):
    assert noise.combine(parts) == (pytest.approx(total), dominant)


def test_combine_refuses_negative():
    with pytest.raises(NoiseError):
        noise.combine({"current": -1.0, "jitter": 1.0})


# ----------------------------------------------------------------------------
# Band integral, bandwidth and spectrum ends
# ----------------------------------------------------------------------------

def test_single_pole_integral_and_bandwidth():
    frequency = np.geomspace(1.0, 1e12, 241)
    pole = 66e3
    psd = 4e-12 / (1 + (frequency / pole) ** 2)
    expected = 4e-12 * pole * (math.atan(100) - math.atan(1 / pole))
    assert noise.band_integral(frequency, psd, 1.0, 100 * pole) == pytest.approx(expected, rel=1e-3)
    assert noise.stage_bandwidth(frequency, psd) == pytest.approx(pole, rel=0.01)


def test_bandwidth_needs_a_fall():
    with pytest.raises(NoiseError):
        noise.stage_bandwidth(SWEEP, np.full_like(SWEEP, 1e-12))


def test_rising_top_widens_the_tail():
    # Above the sweep, a density rising as f^0.5 from sqrt(10) times the flat
    # top weighs 2 sqrt(10) times the flat tail: the limit falls either side.
    flat = 1e-24 * (1 + 1e5 / SWEEP)
    rising = flat * np.where(SWEEP > 1e8, np.sqrt(SWEEP / 1e8), 1.0)
    window = noise.COARSE_WINDOW
    total = noise.window_integral(SWEEP, rising, window, tail_limit=None)
    tail = 2 * np.sqrt(10) * flat[-1] / (2 * np.pi ** 2 * window ** 2 * SWEEP[-1])
    noise.window_integral(SWEEP, rising, window, tail_limit=1.01 * tail / total)
    with pytest.raises(NoiseError, match="leaves"):
        noise.window_integral(SWEEP, rising, window, tail_limit=0.99 * tail / total)


def test_ends_of_a_good_spectrum():
    low, high = noise.check_ends(SWEEP, flicker_and_white(SWEEP))
    assert low == pytest.approx(-1.0, abs=0.01)
    assert abs(high) < 0.01


@pytest.mark.parametrize("psd", [np.full_like(SWEEP, 1e-24), 1e-24 * (1 + 1e5 / SWEEP + (SWEEP / 1e8) ** 2),
                                 1e-24 * (1e5 / SWEEP) ** 2])
def test_ends_refused(psd):
    with pytest.raises(NoiseError):
        noise.check_ends(SWEEP, psd)


# ----------------------------------------------------------------------------
# Spectrum files
# ----------------------------------------------------------------------------

def device_columns(frequency):
    thermal = np.full_like(frequency, 1e-12)
    flicker = 1e-12 * np.sqrt(1e5 / frequency)
    device = np.sqrt(thermal ** 2 + flicker ** 2)
    resistor = np.full_like(frequency, 5e-13)
    total = np.sqrt(device ** 2 + resistor ** 2)
    return {
        "frequency": frequency,
        "inoise_spectrum": total,
        "onoise_n.xpsa.nsg13_lv_pmos": device,
        "onoise_n.xpsa.nsg13_lv_pmos_flicker": np.zeros_like(frequency),
        "onoise_n.xpsa.nsg13_lv_pmos_flicker ": flicker,
        "onoise_n.xpsa.nsg13_lv_pmos_idid": thermal,
        "onoise_n.xisrc.xrh01.nr1": resistor,
        "onoise_spectrum": total,
    }


def write_spectrum(path, columns):
    names = [name.strip() for name in columns]
    return raw_file(path, names, list(columns.values()))


def test_spectrum_read_back(tmp_path):
    columns = device_columns(SWEEP)
    spectrum = noise.read_spectrum(write_spectrum(tmp_path / "good.raw", columns))
    assert np.allclose(spectrum.psd, columns["onoise_spectrum"] ** 2, rtol=1e-12)
    assert set(spectrum.devices) == {"n.xpsa.nsg13_lv_pmos", "n.xisrc.xrh01.nr1"}

    # both sources of one name add up
    flicker = columns["onoise_n.xpsa.nsg13_lv_pmos_flicker "] ** 2
    assert np.allclose(spectrum.white(), spectrum.psd - flicker, rtol=1e-12)
    parts = spectrum.group()
    assert np.allclose(parts["ring source"], columns["onoise_n.xpsa.nsg13_lv_pmos"] ** 2)
    assert np.allclose(parts["resistor string"], columns["onoise_n.xisrc.xrh01.nr1"] ** 2)


def test_missing_spectrum_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_spectrum(tmp_path / "absent.raw")


def test_truncated_spectrum_file_fails(tmp_path):
    path = write_spectrum(tmp_path / "cut.raw", device_columns(SWEEP))
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(NoiseError):
        noise.read_spectrum(path)


def test_text_in_place_of_spectrum_fails(tmp_path):
    path = tmp_path / "text.raw"
    path.write_text("frequency onoise_spectrum\n1 2\n10 3\n")
    with pytest.raises(NoiseError):
        noise.read_spectrum(path)


def test_spectrum_without_output_fails(tmp_path):
    columns = device_columns(SWEEP)
    del columns["onoise_spectrum"]
    with pytest.raises(NoiseError, match="onoise_spectrum"):
        noise.read_spectrum(write_spectrum(tmp_path / "no_output.raw", columns))


def test_device_at_twice_its_noise_fails(tmp_path):
    columns = device_columns(SWEEP)
    columns["onoise_n.xisrc.xrh01.nr1"] = 2 * columns["onoise_n.xisrc.xrh01.nr1"]
    with pytest.raises(NoiseError, match="add up"):
        noise.read_spectrum(write_spectrum(tmp_path / "double.raw", columns))


def test_falling_frequency_fails(tmp_path):
    columns = device_columns(SWEEP[::-1].copy())
    with pytest.raises(NoiseError, match="frequency"):
        noise.read_spectrum(write_spectrum(tmp_path / "reversed.raw", columns))


# ----------------------------------------------------------------------------
# Ring transient figures
# ----------------------------------------------------------------------------

def triangle(rise, fall, swing=0.5, periods=40, step=5e-12):
    """Node rising at rise and falling at fall (V/s) between 0 and swing."""
    up, down = swing / rise, swing / fall
    period = up + down
    time = np.arange(0.0, periods * period, step)
    phase = np.mod(time, period)
    value = np.where(phase < up, rise * phase, swing - fall * (phase - up))
    return time, value, 1.0 / period


@pytest.mark.parametrize("rise, fall", [(0.2e9, 0.4e9), (0.4e9, 0.2e9)])
def test_edge_slopes_in_both_orders(rise, fall):
    time, value, _ = triangle(rise, fall)
    measured = noise.edge_slopes(time, value, 0.21, 0.0)
    assert measured == (pytest.approx(rise, rel=1e-6), pytest.approx(fall, rel=1e-6))


def test_edge_slopes_need_crossings():
    time, value, _ = triangle(0.2e9, 0.4e9)
    with pytest.raises(NoiseError):
        noise.edge_slopes(time, value, 0.6, 0.0)


def test_ring_figures_known_answer():
    time, value, frequency = triangle(0.2e9, 0.4e9)
    rail = 0.5 + 0.01 * np.sin(2 * np.pi * frequency * time)
    current = np.full_like(time, 2.5e-6)
    figures = noise.ring_figures(time, value, rail, current, time[-1] / 4)
    assert figures["frequency"] == pytest.approx(frequency, rel=1e-4)
    assert figures["rail"] == pytest.approx(0.5, abs=1e-5)
    assert figures["current"] == pytest.approx(2.5e-6, rel=1e-9)


def test_stopped_ring_fails():
    time = np.linspace(0.0, 1e-6, 1001)
    with pytest.raises(NoiseError, match="does not run"):
        noise.ring_figures(time, np.full_like(time, 0.25), np.full_like(time, 0.5), np.full_like(time, 1e-6), 0.0)


# ----------------------------------------------------------------------------
# Ring devices from the netlist
# ----------------------------------------------------------------------------

RING = """* ring
.subckt ribit_cco vdd vss vbiasp vbiasn ring
XPSA  rail vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ; unit
XPSB  rail vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XPSC  rail vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XPSD  rail vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1
XP1   n1 ring rail vdd sg13_lv_pmos w=4.8u
+ l=0.13u ng=1
XN1   n1 ring vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XP2   n2 n1 rail vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XN2   n2 n1 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XP3   ring n2 rail vdd sg13_lv_pmos w=4.8u l=0.13u ng=1
XN3   ring n2 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
.ends ribit_cco
"""


def test_ring_devices_read(tmp_path):
    path = tmp_path / "ring.sp"
    path.write_text(RING)
    devices = noise.ring_devices([path])
    assert devices["XP1"] == (("n1", "ring", "rail", "vdd"), "sg13_lv_pmos", "w=4.8u l=0.13u ng=1")
    assert devices["XPSA"][2] == "w=5u l=0.5u ng=1"


@pytest.mark.parametrize("old, new, message", [
    ("XN3   ring n2 vss vss", "XN3   n2 ring vss vss", "XN3"),
    ("XPSD  rail vbiasp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1\n", "", "XPSD"),
    (".ends ribit_cco", "", ".ends"),
    ("ribit_cco vdd", "ribit_ring vdd", "ribit_cco"),
])
def test_ring_devices_refused(tmp_path, old, new, message):
    path = tmp_path / "ring.sp"
    path.write_text(RING.replace(old, new))
    with pytest.raises(NoiseError, match=message):
        noise.ring_devices([path])
