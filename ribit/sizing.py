# ============================================================================
# sizing.py -- sensing current source sizes from the tables
# ============================================================================

import csv
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

TARGET_CURRENT = 5e-6
TRIM_UNITS = (1, 2, 4)
NOMINAL_CODE = 0b100
TOTAL_UNITS = 25
SWITCH_LIMIT = 0.005
SWITCH_MARGIN = 1.25
M1_FINGER_UM = (5.0, 0.5)
M1_FINGERS = 8
MODELS = ("rhigh", "rsil", "rppd")


class TableError(ValueError):
    pass


def read_table(path):
    """Rows of a generated CSV as dicts, numbers as floats."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    if len(lines) < 2:
        raise TableError(f"{path}: no rows")
    reader = csv.reader(lines)
    header = next(reader)
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise TableError(f"{path}: row {number} has {len(fields)} fields, header {len(header)}")
        row = {}
        for name, text in zip(header, fields):
            try:
                row[name] = float(text)
            except ValueError:
                row[name] = text.strip()
        rows.append(row)
    return rows


def column(rows, name, **match):
    values = [row[name] for row in rows if all(row.get(k) == v for k, v in match.items())]
    if not values:
        raise TableError(f"no rows with {match} for {name}")
    if any(not isinstance(v, float) or not math.isfinite(v) for v in values):
        raise TableError(f"non-numeric {name} for {match}")
    return np.array(values)


def unit_length(rows, model, resistance):
    """Length in um of a 1 um wide segment of the given resistance (linear in length)."""
    lengths = column(rows, "l_um", model=model)
    ohms = column(rows, "ohm", model=model)
    if len(lengths) < 2:
        raise TableError(f"{model}: two lengths are needed")
    per_um, ends = np.polyfit(lengths, ohms, 1)
    if per_um <= 0:
        raise TableError(f"{model}: resistance does not grow with length")
    return (resistance - ends) / per_um


def switch_width(rows, resistance, length=0.13):
    """Smallest width in um whose worst on-resistance stays under the limit."""
    worst = float(np.max(column(rows, "ron_ohm_um", l_um=length)))
    return worst / (SWITCH_LIMIT * resistance), worst


def gm_over_id(rows, device, length, density):
    densities = column(rows, "id_per_um", device=device, l_um=length)
    ratios = column(rows, "gm_id", device=device, l_um=length)
    order = np.argsort(densities)
    return float(np.interp(np.log(density), np.log(densities[order]), ratios[order]))


def unit_sizes(choice, units):
    """Resistance, width and length of one unit of each model in the chosen mix."""
    full = choice["ohm_tt"] * TOTAL_UNITS / nominal_units()
    sizes = {}
    for model in MODELS:
        share = choice.get(f"{model}_share")
        if not isinstance(share, float) or not math.isfinite(share) or share < 0:
            raise TableError(f"choice has no share of {model}")
        if share > 0:
            ohm = share * full / TOTAL_UNITS
            width = float(column(units, "w_um", model=model)[0])
            sizes[model] = (ohm, width, unit_length(units, model, ohm))
    if not sizes:
        raise TableError("choice holds no resistor")
    return sizes


def nominal_units():
    shorted = sum(units for bit, units in enumerate(TRIM_UNITS) if NOMINAL_CODE >> bit & 1)
    return TOTAL_UNITS - shorted


def main():
    try:
        choice = read_table(TABLES / "choice.csv")[0]
        units = read_table(TABLES / "unit.csv")
        switches = read_table(TABLES / "switch.csv")
        gmid = read_table(TABLES / "gmid.csv")
    except TableError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    # resistor units, one of each type in every 4% step
    resistance = choice["ohm_tt"]
    full = resistance * TOTAL_UNITS / nominal_units()
    try:
        sizes = unit_sizes(choice, units)
    except TableError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"resistor           {choice['resistor']}")
    print(f"R at nominal trim  {resistance / 1e3:8.2f} kohm for {TARGET_CURRENT * 1e6:.1f} uA at tt, 27 C")
    print(f"R at 3'b000        {full / 1e3:8.2f} kohm, {TOTAL_UNITS} steps of {full / TOTAL_UNITS / 1e3:.3f} kohm")
    print(f"trim segments      {', '.join(str(units) for units in TRIM_UNITS)} steps "
          f"({', '.join(f'{units / TOTAL_UNITS:.0%}' for units in TRIM_UNITS)} of R at 3'b000)")
    for model, (ohm, width, length) in sizes.items():
        print(f"{model:5s} unit         {ohm / 1e3:6.3f} kohm, w = {width:.2f} um, l = {length:.2f} um, "
              f"{TOTAL_UNITS} units")

    # trim switches
    width, worst = switch_width(switches, resistance)
    drawn = math.ceil(width * SWITCH_MARGIN * 2) / 2
    print(f"trim switch        sg13_lv_nmos l = 0.13 um, w >= {width:.2f} um "
          f"(worst {worst:.0f} ohm um), drawn {drawn:.1f} um")

    # M1
    finger_w, finger_l = M1_FINGER_UM
    density = TARGET_CURRENT / (M1_FINGERS * finger_w)
    ratio = gm_over_id(gmid, "sg13_lv_pmos", finger_l, density)
    region = "weak" if ratio > 20 else "moderate" if ratio > 8 else "strong"
    print(f"M1                 {M1_FINGERS} x sg13_lv_pmos w = {finger_w} um, l = {finger_l} um, "
          f"gm/ID = {ratio:.1f} /V ({region} inversion)")
    print(f"bias mirror M2     {M1_FINGERS // 4} x the M1 finger for a quarter of I_S")
    return 0


if __name__ == "__main__":
    sys.exit(main())
