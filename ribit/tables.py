# ============================================================================
# tables.py -- device, delay and resistor tables from ngspice
# ============================================================================

import csv
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ribit import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "tables"
DOC = ROOT / "doc"
WORKERS = 2

LENGTHS_UM = (0.13, 0.5, 1.0, 2.0, 4.0)
TEMPS = np.arange(0.0, 100.0 + 2.5, 5.0)

# Sensing branch as drawn in ribit_isrc (M1 of eight unit fingers)
M1_FINGER_UM = (5.0, 0.5)
M1_FINGERS = 8
TARGET_CURRENT = 5e-6
BRANCH_RESISTANCE = 150e3

# Series mixes as shares of R, each drawn at its unit width
MODELS = ("rhigh", "rsil", "rppd")
SHEET = {"rppd": 260.0, "rhigh": 1360.0, "rsil": 7.0}
UNIT_WIDTH_UM = {"rppd": 1.0, "rhigh": 4.0, "rsil": 0.5}
UNIT_LENGTHS_UM = {"rppd": (5, 20), "rhigh": (10, 40), "rsil": (50, 200)}
RSIL_SHARES = (0.34, 0.36, 0.38, 0.39, 0.40, 0.41, 0.42, 0.44, 0.46)
FIRST_CUT = {"rppd": 0.7, "rhigh": 0.3}
MIXES = ([{"rppd": 1.0}, {"rhigh": 1.0}, {"rsil": 1.0}, FIRST_CUT]
         + [{"rhigh": round(1 - share, 2), "rsil": share} for share in RSIL_SHARES]
         + [{"rhigh": 0.5, "rsil": 0.4, "rppd": 0.1}, {"rhigh": 0.55, "rsil": 0.35, "rppd": 0.1}])
STRING_UNITS = 25

# R at the trim extremes against R at the nominal code 3'b100
TRIM_SCALES = {"100": 1.0, "000": 1.0 / 0.84, "111": 0.72 / 0.84}

# Curvature share of the coarse error budget at the worst corner
DEVIATION_AIM_C = 0.6


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def control(analysis, vectors, filename):
    lets = "\n".join(f"let {name} = {expr}" for name, expr in vectors)
    names = " ".join(name for name, _ in vectors)
    return (".control\nset wr_singlescale\nset wr_vecnames\n"
            f"{analysis}\n{lets}\nwrdata {filename} {names}\n.endc\n.end\n")


def read_wrdata(path):
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    try:
        rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
        data = np.array(rows)
    except ValueError as error:
        raise spice.SimulationError(f"{path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) == 0:
        raise spice.SimulationError(f"{path}: unexpected wrdata layout")
    return {name: data[:, k] for k, name in enumerate(names)}


def simulate(job):
    name, deck, filename = job
    workdir = OUT / "runs" / name
    spice.run(deck, workdir, name=name)
    return name, read_wrdata(workdir / filename)


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return dict(pool.map(simulate, jobs))


def write_csv(path, header, rows, note=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        if note:
            handle.write(f"# {note}\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


def fit_line(temps, values):
    slope, intercept = np.polyfit(temps, values, 1)
    residual = values - (slope * temps + intercept)
    return slope, intercept, residual


def deviation_c(temps, values):
    slope, _, residual = fit_line(temps, values)
    return float(np.max(np.abs(residual)) / abs(slope))


# ----------------------------------------------------------------------------
# gm/ID at tt, 27 C, |VDS| = 0.6 V
# ----------------------------------------------------------------------------

def gmid_deck(device):
    lines = [f"* gm/ID sweep of {device}", spice.header("tt"), "vgs g 0 0"]
    vectors = []
    for k, length in enumerate(LENGTHS_UM):
        for tag, vds in (("a", 0.6), ("b", 0.65)):
            node = f"d{k}{tag}"
            if device == "sg13_lv_nmos":
                lines.append(f"vd{k}{tag} {node} 0 {vds}")
                lines.append(f"xm{k}{tag} {node} g 0 0 {device} w=1u l={length}u ng=1")
                vectors.append((f"i{k}{tag}", f"-i(vd{k}{tag})"))
            else:
                # PMOS source and bulk at 1.2 V, gate and drain below it
                lines.append(f"vd{k}{tag} {node} 0 {1.2 - vds}")
                lines.append(f"xm{k}{tag} {node} gp top top {device} w=1u l={length}u ng=1")
                vectors.append((f"i{k}{tag}", f"i(vd{k}{tag})"))
    if device == "sg13_lv_pmos":
        lines += ["vtop top 0 1.2", "egp gp top g 0 -1"]
    lines.append(control("dc vgs 0 1.2 0.01", vectors, "gmid.txt"))
    return "\n".join(lines)


def gmid_rows(device, data):
    vgs = data["v-sweep"] if "v-sweep" in data else data[next(iter(data))]
    rows = []
    for k, length in enumerate(LENGTHS_UM):
        current = np.abs(data[f"i{k}a"])
        other = np.abs(data[f"i{k}b"])
        gm = np.gradient(current, vgs)
        gds = (other - current) / 0.05
        for j in range(len(vgs)):
            if current[j] <= 0:
                continue
            rows.append([device, length, float(vgs[j]), float(current[j]),
                         float(gm[j] / current[j]), float(gds[j]),
                         float(gm[j] / gds[j]) if gds[j] > 0 else float("nan")])
    return rows


# ----------------------------------------------------------------------------
# NMOS switch on-resistance
# ----------------------------------------------------------------------------

def switch_deck(corner):
    # Source 0.2 V above the bulk, as for the top trim switch at nominal trim
    lines = [f"* NMOS switch on-resistance at {corner}", spice.header(corner),
             "vg g 0 {vdd}", "vs s 0 0.2", "vd d s 0.02"]
    vectors = []
    for k, length in enumerate((0.13, 0.5)):
        lines.append(f"vm{k} d m{k} 0")
        lines.append(f"xm{k} m{k} g s 0 sg13_lv_nmos w=1u l={length}u ng=1")
        vectors.append((f"ron{k}", f"0.02/i(vm{k})"))
    lines.append(control("dc temp 0 100 5", vectors, "switch.txt"))
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Inverter and starved-stage delay at tt, 27 C
# ----------------------------------------------------------------------------

INVERTER_WIDTHS_UM = (0.3, 0.6, 1.2)
INVERTER_LOADS_FF = (5.0, 20.0, 50.0)
STARVE_CURRENTS_UA = (1.0, 2.5, 5.0, 10.0)
STARVE_LOADS_FF = (8.0, 17.0, 30.0)


def measure_lines(pairs):
    lines = []
    for name, node in pairs:
        lines.append(f"meas tran {name}_hl trig v(in) val=0.6 rise=2 targ v({node}) val=0.6 fall=2")
        lines.append(f"meas tran {name}_lh trig v(in) val=0.6 fall=2 targ v({node}) val=0.6 rise=2")
    return lines


def inverter_deck():
    lines = ["* inverter delay table", spice.header("tt"), "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 1.2 1n 50p 50p 4n 10n)"]
    pairs = []
    for k, width in enumerate(INVERTER_WIDTHS_UM):
        for j, load in enumerate(INVERTER_LOADS_FF):
            out = f"o{k}{j}"
            lines.append(f"xp{k}{j} {out} in vdd vdd sg13_lv_pmos w={2 * width}u l=0.13u ng=1")
            lines.append(f"xn{k}{j} {out} in 0 0 sg13_lv_nmos w={width}u l=0.13u ng=1")
            lines.append(f"c{k}{j} {out} 0 {load}f")
            pairs.append((f"d{k}{j}", out))
    names = " ".join(f"{n}_hl {n}_lh" for n, _ in pairs)
    lines += [".control", "tran 5p 22n"] + measure_lines(pairs)
    lines += ["set wr_vecnames", f"print {names} > delay.txt", ".endc", ".end"]
    return "\n".join(lines)


def starved_deck(current_ua):
    # Bias diodes carry the starving current, each stage copies it 1:1
    lines = [f"* starved stage at {current_ua} uA", spice.header("tt"), "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 1.2 5n 2n 2n 40n 84n)",
             f"ibn 0 vbn {current_ua}u", f"ibp vbp 0 {current_ua}u",
             "xbp vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1",
             "xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1"]
    pairs = []
    for j, load in enumerate(STARVE_LOADS_FF):
        out = f"o{j}"
        lines.append(f"xps{j} p{j} vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1")
        lines.append(f"xpi{j} {out} in p{j} vdd sg13_lv_pmos w=0.6u l=0.13u ng=1")
        lines.append(f"xni{j} {out} in s{j} 0 sg13_lv_nmos w=0.3u l=0.13u ng=1")
        lines.append(f"xns{j} s{j} vbn 0 0 sg13_lv_nmos w=1u l=2u ng=1")
        lines.append(f"c{j} {out} 0 {load}f")
        pairs.append((f"d{j}", out))
    names = " ".join(f"{n}_hl {n}_lh" for n, _ in pairs)
    lines += [".control", "tran 20p 180n"] + measure_lines(pairs)
    lines += ["set wr_vecnames", f"print {names} > delay.txt", ".endc", ".end"]
    return "\n".join(lines)


def read_print(path):
    # ngspice prints one "name = value" line for each scalar
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            values[parts[0].strip()] = float(parts[1].split()[0])
    return values


def run_delay(job):
    name, deck = job
    workdir = OUT / "runs" / name
    spice.run(deck, workdir, name=name)
    return name, read_print(workdir / "delay.txt")


def delay_value(values, key):
    if key not in values or not np.isfinite(values[key]) or values[key] <= 0:
        raise spice.SimulationError(f"measurement {key} did not run")
    return values[key]


# ----------------------------------------------------------------------------
# Resistors and the sensing branch
# ----------------------------------------------------------------------------

def mix_label(mix):
    return "_".join(f"{model}{round(mix[model] * 100)}" for model in MODELS if mix.get(model, 0) > 0)


def resistor_lines(mix, resistance, top="vb", tag="", fits=None, units=1):
    """Series string of the mix, each model in equal units; lengths from fits when given."""
    pieces = []
    for model in MODELS:
        if mix.get(model, 0) > 0:
            pieces += [(model, resistance * mix[model] / units)] * units
    lines, node = [], top
    for k, (model, ohm) in enumerate(pieces):
        below = "0" if k == len(pieces) - 1 else f"n{tag}{k}"
        width = UNIT_WIDTH_UM[model]
        if fits:
            per_um, ends = fits[model]
            length = (ohm - ends) / per_um
        else:
            length = ohm / SHEET[model] * width
        lines.append(f"xr{tag}{k} {node} {below} 0 {model} w={width}u l={length:.4f}u")
        node = below
    return lines


def unit_fits(data):
    """Ohm per um and ohm of the ends of each model at its unit width."""
    fits = {}
    for model in MODELS:
        lengths = np.array(UNIT_LENGTHS_UM[model], dtype=float)
        ohms = np.array([float(data[f"r_{model}_{length}"][0]) for length in UNIT_LENGTHS_UM[model]])
        per_um, ends = np.polyfit(lengths, ohms, 1)
        fits[model] = (float(per_um), float(ends))
    return fits


def resistor_deck(corner):
    text = [f"* resistor sweep at {corner}", spice.header(corner), "vr top 0 0.65"]
    vectors = []
    for model in MODELS:
        text.append(f"vm_{model} top t_{model} 0")
        text += resistor_lines({model: 1.0}, BRANCH_RESISTANCE, top=f"t_{model}", tag=f"_{model}")
        vectors.append((f"g_{model}", f"i(vm_{model})/0.65"))
    text.append(control("dc temp 0 100 5", vectors, "resistor.txt"))
    return "\n".join(text)


def branch_deck(corner, mix, resistances, fits):
    """One sensing branch, own M1 and supply, for each resistance, in drawn units."""
    width, length = M1_FINGER_UM
    lines = [f"* sensing branch {mix_label(mix)} at {corner}", spice.header(corner),
             ".options reltol=1e-6 abstol=1e-15"]
    vectors = []
    for j, resistance in enumerate(resistances):
        lines.append(f"vdd{j} s{j} 0 {{vdd}}")
        for k in range(M1_FINGERS):
            lines.append(f"xm1_{j}_{k} vb{j} vb{j} s{j} s{j} sg13_lv_pmos w={width}u l={length}u ng=1")
        lines += resistor_lines(mix, resistance, top=f"vb{j}", tag=f"_{j}_", fits=fits,
                                units=STRING_UNITS)
        vectors.append((f"current{j}", f"-i(vdd{j})"))
    lines.append(control("dc temp 0 100 5", vectors, "branch.txt"))
    return "\n".join(lines)


def unit_deck():
    lines = ["* unit resistance against length", spice.header("tt"), "vr top 0 0.5"]
    vectors = []
    for model in MODELS:
        for length in UNIT_LENGTHS_UM[model]:
            name = f"{model}_{length}"
            lines.append(f"vm_{name} top t_{name} 0")
            lines.append(f"x_{name} t_{name} 0 0 {model} w={UNIT_WIDTH_UM[model]}u l={length}u")
            vectors.append((f"r_{name}", f"0.5/i(vm_{name})"))
    lines.append(control("op", vectors, "unit.txt"))
    return "\n".join(lines)


def series_conductance(data, mix):
    # Every sweep holds the same total resistance, so a mix is their weighted series sum
    return 1.0 / sum(share / data[f"g_{model}"] for model, share in mix.items() if share > 0)


def relative_coefficients(temps, values):
    """tc1 in ppm/K and tc2 in ppm/K^2 of values about 27 C."""
    tc2, tc1, at27 = np.polyfit(temps - 27.0, values, 2)
    return tc1 / at27 * 1e6, tc2 / at27 * 1e6


def choose_mix(worst, weakest, aim=DEVIATION_AIM_C):
    """Largest slope at the weakest corner within the deviation aim, else the straightest."""
    if not worst or set(worst) != set(weakest):
        raise ValueError("every mix needs a deviation and a slope")
    straight = [label for label in worst if worst[label] <= aim]
    if straight:
        return max(straight, key=weakest.get)
    return min(worst, key=worst.get)


def size_branch(mix, fits):
    """Resistance at the nominal code for TARGET_CURRENT at tt, 27 C, by three log-log secant steps."""
    resistance = BRANCH_RESISTANCE
    for step in range(3):
        name = f"size_{mix_label(mix)}_{step}"
        workdir = OUT / "runs" / name
        spice.run(branch_deck("tt", mix, [resistance, 1.1 * resistance], fits), workdir, name=name)
        data = read_wrdata(workdir / "branch.txt")
        low = float(np.interp(27.0, data["temp-sweep"], data["current0"]))
        high = float(np.interp(27.0, data["temp-sweep"], data["current1"]))
        exponent = np.log(low / high) / np.log(1.1)
        resistance *= (low / TARGET_CURRENT) ** (1.0 / exponent)
    return resistance


# ----------------------------------------------------------------------------
# Choice record
# ----------------------------------------------------------------------------

def plot_choice(path, inverse, sweeps, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(9, 5), dpi=100)
    plt.rcParams["lines.antialiased"] = False
    for label, (temps, values) in inverse.items():
        at27 = float(np.interp(27.0, temps, values))
        axes[0].plot(temps, values / at27, lw=1.2, label=label)
    axes[0].set_xlabel("temperature (C)")
    axes[0].set_ylabel("1/R against 1/R at 27 C, tt")
    axes[0].legend(fontsize=7)

    styles = {"tt": "-", "slow": "--", "fast": ":"}
    for (label, corner), (temps, current) in sweeps.items():
        slope, _, residual = fit_line(temps, current)
        axes[1].plot(temps, residual / abs(slope), styles[corner], lw=1.2,
                     label=f"{label} {corner}")
    axes[1].set_xlabel("temperature (C)")
    axes[1].set_ylabel("branch current, deviation from line (C)")
    axes[1].axhline(1.0, color="gray", lw=0.6)
    axes[1].axhline(-1.0, color="gray", lw=0.6)
    axes[1].legend(fontsize=7)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=100, pil_kwargs={"optimize": True})
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = ("tt", "slow", "fast")

    # device tables
    jobs = [(f"gmid_{d}", gmid_deck(d), "gmid.txt") for d in ("sg13_lv_nmos", "sg13_lv_pmos")]
    jobs += [(f"switch_{c}", switch_deck(c), "switch.txt") for c in corners]
    jobs += [(f"resistor_{c}", resistor_deck(c), "resistor.txt") for c in corners]
    jobs.append(("unit", unit_deck(), "unit.txt"))
    results = run_all(jobs)

    rows = []
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        rows += gmid_rows(device, results[f"gmid_{device}"])
    write_csv(OUT / "gmid.csv", ["device", "l_um", "vgs", "id_per_um", "gm_id", "gds_per_um",
                                 "gain"], rows)

    rows = []
    for corner in corners:
        data = results[f"switch_{corner}"]
        for j, temp in enumerate(data["temp-sweep"]):
            for k, length in enumerate((0.13, 0.5)):
                rows.append([corner, float(temp), length, float(data[f"ron{k}"][j])])
    write_csv(OUT / "switch.csv", ["corner", "temp", "l_um", "ron_ohm_um"], rows)

    rows = []
    for corner in corners:
        data = results[f"resistor_{corner}"]
        for j, temp in enumerate(data["temp-sweep"]):
            rows.append([corner, float(temp)] + [float(data[f"g_{model}"][j]) for model in MODELS])
    write_csv(OUT / "resistor.csv", ["corner", "temp"] + [f"g_{model}" for model in MODELS], rows)

    data = results["unit"]
    fits = unit_fits(data)
    rows = [[model, UNIT_WIDTH_UM[model], float(length), float(data[f"r_{model}_{length}"][0])]
            for model in MODELS for length in UNIT_LENGTHS_UM[model]]
    write_csv(OUT / "unit.csv", ["model", "w_um", "l_um", "ohm"], rows)

    # delay tables
    delay_jobs = [("inverter", inverter_deck())]
    delay_jobs += [(f"starved_{current}", starved_deck(current)) for current in STARVE_CURRENTS_UA]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        delays = dict(pool.map(run_delay, delay_jobs))
    rows = []
    for k, width in enumerate(INVERTER_WIDTHS_UM):
        for j, load in enumerate(INVERTER_LOADS_FF):
            rows.append([width, 2 * width, 0.13, load,
                         delay_value(delays["inverter"], f"d{k}{j}_hl") * 1e12,
                         delay_value(delays["inverter"], f"d{k}{j}_lh") * 1e12])
    write_csv(OUT / "inverter.csv", ["wn_um", "wp_um", "l_um", "load_ff", "tphl_ps", "tplh_ps"], rows)
    rows = []
    for current in STARVE_CURRENTS_UA:
        for j, load in enumerate(STARVE_LOADS_FF):
            values = delays[f"starved_{current}"]
            rows.append([current, load, delay_value(values, f"d{j}_hl") * 1e12,
                         delay_value(values, f"d{j}_lh") * 1e12])
    write_csv(OUT / "starved.csv", ["current_ua", "load_ff", "tphl_ps", "tplh_ps"], rows)

    # branch: each mix sized for 5 uA at tt, 27 C and the nominal code
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        sizes = list(pool.map(size_branch, MIXES, [fits] * len(MIXES)))
    resistance = {mix_label(mix): value for mix, value in zip(MIXES, sizes)}

    jobs = [(f"branch_{mix_label(mix)}_{corner}",
             branch_deck(corner, mix, [resistance[mix_label(mix)] * scale
                                       for scale in TRIM_SCALES.values()], fits), "branch.txt")
            for mix in MIXES for corner in corners]
    branch = run_all(jobs)

    fit_rows, choice_rows, worst, weakest = [], [], {}, {}
    for mix in MIXES:
        label = mix_label(mix)
        worst[label], weakest[label] = 0.0, np.inf
        for corner in corners:
            data = branch[f"branch_{label}_{corner}"]
            temps = data["temp-sweep"]
            deviations = [deviation_c(temps, data[f"current{j}"]) for j in range(len(TRIM_SCALES))]
            current = data["current0"]
            sensitivity = float(np.polyfit(temps, current, 1)[0] / np.mean(current)) * 1e6
            worst[label] = max(worst[label], max(deviations))
            weakest[label] = min(weakest[label], sensitivity)
            fit_rows.append([label, mix.get("rhigh", 0.0), mix.get("rsil", 0.0), mix.get("rppd", 0.0),
                             corner, resistance[label],
                             float(np.interp(27.0, temps, current)) * 1e6,
                             sensitivity, deviations[0], max(deviations)])
            inverse = series_conductance(results[f"resistor_{corner}"], mix)
            tc1, tc2 = relative_coefficients(results[f"resistor_{corner}"]["temp-sweep"], inverse)
            choice_rows.append([label, mix.get("rhigh", 0.0), mix.get("rsil", 0.0),
                                mix.get("rppd", 0.0), corner, tc1, tc2, sensitivity,
                                deviations[0], max(deviations)])
    write_csv(OUT / "branch_fit.csv",
              ["resistor", "rhigh_share", "rsil_share", "rppd_share", "corner", "ohm_tt", "i27_ua",
               "sensitivity_ppm_per_k", "deviation_c", "deviation_codes_c"], fit_rows)

    rows = []
    for mix in MIXES:
        for corner in corners:
            data = branch[f"branch_{mix_label(mix)}_{corner}"]
            for j, temp in enumerate(data["temp-sweep"]):
                rows.append([mix_label(mix), corner, float(temp)]
                            + [float(data[f"current{k}"][j]) for k in range(len(TRIM_SCALES))])
    write_csv(OUT / "branch.csv", ["resistor", "corner", "temp"]
              + [f"current_{code}" for code in TRIM_SCALES], rows)

    chosen = choose_mix(worst, weakest)
    mix = next(mix for mix in MIXES if mix_label(mix) == chosen)

    for row in choice_rows:
        row.append("yes" if row[0] == chosen else "no")
    DOC.mkdir(exist_ok=True)
    write_csv(DOC / "resistor_choice.csv",
              ["resistor", "rhigh_share", "rsil_share", "rppd_share", "corner",
               "inverse_r_tc1_ppm_per_k", "inverse_r_tc2_ppm_per_k2", "branch_ppm_per_k",
               "branch_deviation_c", "branch_deviation_codes_c", "chosen"], choice_rows,
              note="generated by python3 -m ribit.tables, do not edit")
    write_csv(OUT / "choice.csv", ["resistor", "rhigh_share", "rsil_share", "rppd_share", "ohm_tt",
                                   "worst_deviation_c", "weakest_ppm_per_k"],
              [[chosen, mix.get("rhigh", 0.0), mix.get("rsil", 0.0), mix.get("rppd", 0.0),
                resistance[chosen], worst[chosen], weakest[chosen]]])

    inverse = {}
    for label, shares in [(model, {model: 1.0}) for model in MODELS] + [(chosen, mix)]:
        data = results["resistor_tt"]
        inverse[label] = (data["temp-sweep"], series_conductance(data, shares))
    sweeps = {}
    for label, corners_shown in ((chosen, corners), (mix_label(FIRST_CUT), ("tt",))):
        for corner in corners_shown:
            data = branch[f"branch_{label}_{corner}"]
            sweeps[(label, corner)] = (data["temp-sweep"], data["current0"])
    plot_choice(DOC / "resistor_choice.png", inverse, sweeps,
                f"Chosen {chosen}: worst deviation {worst[chosen]:.2f} C over corners and trim "
                f"extremes, {weakest[chosen]:.0f} ppm/K at the weakest corner")
    print(f"resistor choice: {chosen}, worst branch deviation {worst[chosen]:.2f} C, "
          f"weakest slope {weakest[chosen]:.0f} ppm/K")
    return 0


if __name__ == "__main__":
    sys.exit(main())
