# ============================================================================
# sizing_osc.py -- bias, ring and buffer sizes from first-order equations
# ============================================================================

import pathlib
import sys

import numpy as np

from ribit.sizing import TableError, column, read_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------
VDD              = 1.2
SENSE_CURRENT    = 5e-6       # I_S at tt, 27 C
SENSITIVITY      = 1.0e-3     # d(ln I)/dT of the branch, 1/K, when no table is built
COARSE_WINDOW    = 20e-6
RESOLUTION_LIMIT = 0.6        # C per coarse LSB, the specification's
RESOLUTION_AIM   = 0.5        # design aim
COARSE_FULL      = 4096
CODE_CEILING     = 0.9

M1_UNIT_UM       = (5.0, 0.5)
M1_UNITS         = 8
RING_UNITS       = 4          # shared source of the ring, I_S/2

# Ring switches, sized for weak inversion at the ring current, so that the
# rail sits low and falls with temperature. The ring bench gave d(ln f)/dT
# of +1694 ppm/K at tt with these widths at a fixed current. Hand runs with
# MIM loads gave about +1300 with half the widths and +1100 with a quarter.
SWITCH_UM        = (4.8, 2.4)
SWITCH_L_UM      = 0.13
RING_GAIN_PPM_K  = 1700.0

CLOCK_PINS_FF    = 3 * 2.9 + 2 * 5.7
CLOCK_WIRE_FF    = 10.0
CLOCK_DELAY_PS   = 100.0


def table(name):
    path = TABLES / name
    return read_table(path) if path.is_file() else None


def main():
    try:
        fits = table("branch_fit.csv")
        choice = table("choice.csv")
        gmid = table("gmid.csv")
        inverter = table("inverter.csv")
    except TableError as error:
        print(f"sizing_osc: {error}", file=sys.stderr)
        return 1

    # sensing current and sensitivity
    sense = SENSE_CURRENT
    sensitivity = {"tt": SENSITIVITY, "slow": SENSITIVITY, "fast": SENSITIVITY}
    source = "assumed"
    if fits and choice:
        chosen = choice[0]
        for corner in sensitivity:
            rows = [row for row in fits if row["resistor"] == chosen["resistor"]
                    and row["rhigh_share"] == chosen["rhigh_share"] and row["corner"] == corner]
            if not rows:
                raise TableError(f"branch_fit.csv has no {corner} row for the chosen resistor")
            sensitivity[corner] = rows[0]["sensitivity_ppm_per_k"] * 1e-6
            if corner == "tt":
                sense = rows[0]["i27_ua"] * 1e-6
        source = "branch_fit.csv"
    ring = sense * RING_UNITS / M1_UNITS
    print(f"I_S, ring current      {sense * 1e6:.2f}, {ring * 1e6:.2f} uA")
    print(f"sensitivity ({source:6s}) " + ", ".join(f"{k} {v * 1e6:.0f}" for k, v in sensitivity.items()) + " ppm/K")

    # frequency floor from coarse resolution, with the ring's own slope added
    total = {k: v + RING_GAIN_PPM_K * 1e-6 for k, v in sensitivity.items()}
    floors = {k: 1.0 / (RESOLUTION_AIM * COARSE_WINDOW * v) for k, v in total.items()}
    limit = {k: 1.0 / (RESOLUTION_LIMIT * COARSE_WINDOW * v) for k, v in total.items()}
    ceiling = CODE_CEILING * COARSE_FULL / COARSE_WINDOW
    print("f for 0.6 C/LSB        " + ", ".join(f"{k} {v / 1e6:.0f}" for k, v in limit.items()) + " MHz at least")
    print("f for 0.5 C/LSB        " + ", ".join(f"{k} {v / 1e6:.0f}" for k, v in floors.items())
          + f" MHz at least, under {ceiling / 1e6:.0f} MHz for 90% of full scale")

    # ring current source
    unit_w, unit_l = M1_UNIT_UM
    print(f"ring source            {RING_UNITS} x sg13_lv_pmos w = {unit_w:g} um, l = {unit_l:g} um "
          f"(M1's unit, {RING_UNITS} of M1's {M1_UNITS})")

    # switches
    wp, wn = SWITCH_UM
    line = f"ring switches          p {wp:g}/{SWITCH_L_UM:g} um, n {wn:g}/{SWITCH_L_UM:g} um"
    if gmid:
        densities = column(gmid, "id_per_um", device="sg13_lv_nmos", l_um=SWITCH_L_UM)
        ratios = column(gmid, "gm_id", device="sg13_lv_nmos", l_um=SWITCH_L_UM)
        order = np.argsort(densities)
        ratio = float(np.interp(np.log(ring / wn), np.log(densities[order]), ratios[order]))
        line += f", NMOS gm/ID {ratio:.1f} /V at {ring / wn * 1e6:.2f} uA/um"
    print(line)

    # buffer
    print("buffer input stage     n 1.5/0.13 um against p 0.15/1 um, ratioed for a ring top of 0.36 to 0.62 V")
    load = CLOCK_PINS_FF + CLOCK_WIRE_FF
    if inverter:
        sizes = sorted({(row["wn_um"], row["wp_um"]) for row in inverter})
        for wn, wp in sizes:
            loads = column(inverter, "load_ff", wn_um=wn)
            worst = np.maximum(column(inverter, "tphl_ps", wn_um=wn), column(inverter, "tplh_ps", wn_um=wn))
            order = np.argsort(loads)
            delay = float(np.interp(load, loads[order], worst[order]))
            if delay <= CLOCK_DELAY_PS:
                print(f"buffer output stage    n {wn:g}/0.13 um, p {wp:g}/0.13 um, {delay:.0f} ps into {load:.0f} fF")
                break
        else:
            print(f"buffer output stage    no inverter in the table meets {CLOCK_DELAY_PS:g} ps into {load:.0f} fF")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TableError as error:
        print(f"sizing_osc: {error}", file=sys.stderr)
        sys.exit(1)
