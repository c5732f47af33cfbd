# ============================================================================
# test_rules.py -- LU.b and wide-metal spacing on drawn test layouts
# ============================================================================

import math
import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

from ribit import rules

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAMES = rules.layer_map()
TOLERANCE = rules.RESOLUTION


def draw(path, shapes, extra_top=False, raw_layer=None, labels=()):
    """Write a GDS of (layer name, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for name, x0, y0, x1, y1 in shapes:
        index = layout.layer(*NAMES[name])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    for label in labels:
        top.shapes(layout.layer(*NAMES["Metal3.pin"])).insert(db.DText(label, 0, 0))
    if extra_top:
        other = layout.create_cell("OTHER")
        other.shapes(layout.layer(*NAMES["Metal1.drawing"])).insert(db.DBox(0, 0, 1, 1))
    if raw_layer:
        top.shapes(layout.layer(*raw_layer)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def tie(x, y):
    return [("Activ.drawing", x, y, x + 1, y + 1),
            ("pSD.drawing", x - 0.2, y - 0.2, x + 1.2, y + 1.2),
            ("Cont.drawing", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x0, y0, x1, y1):
    return [("Activ.drawing", x0, y0, x1, y1)]


def lu_b(tmp_path, shapes):
    layout, cell = rules.read_layout(draw(tmp_path / "lu_b.gds", shapes))
    return rules.lu_b(rules.Layers(layout, cell, NAMES))


def wide(tmp_path, shapes, name):
    layout, cell = rules.read_layout(draw(tmp_path / "wide.gds", shapes))
    rule = next(r for r in rules.WIDE_RULES if r.name == name)
    return rules.wide_spacing(rules.Layers(layout, cell, NAMES), rule)


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "ribit.rules", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, env=env)


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------

def test_nplus_at_15_um(tmp_path):
    reach, where = lu_b(tmp_path, tie(0, 0) + nplus(12, 0, 16, 1))
    assert reach == pytest.approx(15.0, abs=TOLERANCE)
    assert where[0] == pytest.approx(16.0, abs=TOLERANCE)


def test_nplus_at_25_um(tmp_path):
    reach, _ = lu_b(tmp_path, tie(0, 0) + nplus(22, 0, 26, 1))
    assert reach == pytest.approx(25.0, abs=TOLERANCE)
    assert reach > 20


def test_diagonal_distance_is_euclidean(tmp_path):
    # Far corner (13, 9) to the tie's corner (1, 1); Manhattan would give 20
    reach, where = lu_b(tmp_path, tie(0, 0) + nplus(10, 5, 13, 9))
    assert reach == pytest.approx(math.hypot(12, 8), abs=TOLERANCE)
    assert where == pytest.approx((13.0, 9.0), abs=TOLERANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_area_in_either_order(tmp_path, order):
    areas = [nplus(12, 0, 16, 1), nplus(0, 22, 1, 26)]
    shapes = tie(0, 0) + [s for area in areas[::order] for s in area]
    reach, where = lu_b(tmp_path, shapes)
    assert reach == pytest.approx(25.0, abs=TOLERANCE)
    assert where[1] == pytest.approx(26.0, abs=TOLERANCE)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_tie_in_either_order(tmp_path, order):
    # Between ties at x = 1 and x = 30 the worst point is at 15.5
    ties = [tie(0, 0), tie(30, 0)]
    shapes = [s for t in ties[::order] for s in t] + nplus(12, 0, 16, 1)
    reach, where = lu_b(tmp_path, shapes)
    assert reach == pytest.approx(14.5, abs=TOLERANCE)
    assert where[0] == pytest.approx(15.5, abs=TOLERANCE)


def test_well_holds_no_nplus_and_no_tie(tmp_path):
    well = [("NWell.drawing", 20, -1, 40, 3)]
    in_well = nplus(30, 0, 31, 1) + [("Activ.drawing", 13, 0, 14, 1)]
    p_plus_in_well = [("Activ.drawing", 21, 0, 22, 1), ("pSD.drawing", 20.8, -0.2, 22.2, 1.2),
                      ("Cont.drawing", 21.4, 0.4, 21.6, 0.6)]
    reach, _ = lu_b(tmp_path, tie(0, 0) + well + in_well + p_plus_in_well)
    assert reach == pytest.approx(13.0, abs=TOLERANCE)


def test_uncontacted_p_plus_is_no_tie(tmp_path):
    floating = [("Activ.drawing", 11, 0, 12, 1), ("pSD.drawing", 10.8, -0.2, 12.2, 1.2)]
    reach, _ = lu_b(tmp_path, tie(0, 0) + floating + nplus(12.5, 0, 13, 1))
    assert reach == pytest.approx(12.0, abs=TOLERANCE)


def test_no_tie_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        lu_b(tmp_path, nplus(0, 0, 1, 1))


def test_no_nplus_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no N\\+ active"):
        lu_b(tmp_path, tie(0, 0))


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def line(layer, x0, width, length=2.0, y0=0.0):
    return (f"{layer}.drawing", x0, y0, x0 + width, y0 + length)


def test_wide_metal2_below_space(tmp_path):
    places, smallest = wide(tmp_path, [line("Metal2", 0, 0.5), line("Metal2", 0.73, 0.2)], "M2.e")
    assert places == 1
    assert smallest == pytest.approx(0.23, abs=1e-6)


def test_wide_metal2_above_space(tmp_path):
    places, smallest = wide(tmp_path, [line("Metal2", 0, 0.5), line("Metal2", 0.75, 0.2)], "M2.e")
    assert places == 0
    assert smallest == pytest.approx(0.25, abs=1e-6)


def test_narrow_metal2_is_no_wide_case(tmp_path):
    places, smallest = wide(tmp_path, [line("Metal2", 0, 0.3), line("Metal2", 0.51, 0.3)], "M2.e")
    assert places == 0
    assert smallest is None


def test_metal1_width_threshold_is_its_own(tmp_path):
    # 0.35 um is wide on Metal1 only, and 0.21 um is below Metal1's 0.22 um
    shapes = [line("Metal1", 0, 0.35), line("Metal1", 0.56, 0.35)]
    assert wide(tmp_path, shapes, "M1.e") == (1, pytest.approx(0.21, abs=1e-6))
    shapes = [line("Metal2", 0, 0.35), line("Metal2", 0.56, 0.35)]
    assert wide(tmp_path, shapes, "M2.e") == (0, None)


def test_width_at_threshold_is_not_wide(tmp_path):
    places, smallest = wide(tmp_path, [line("Metal2", 0, 0.39), line("Metal2", 0.62, 0.2)], "M2.e")
    assert (places, smallest) == (0, None)


def test_short_run_is_exempt(tmp_path):
    shapes = [line("Metal2", 0, 0.5), line("Metal2", 0.73, 0.2, length=0.8, y0=0.6)]
    places, smallest = wide(tmp_path, shapes, "M2.e")
    assert places == 0
    assert math.isinf(smallest)


def test_neighbour_on_either_side(tmp_path):
    shapes = [line("Metal2", 0, 0.2), line("Metal2", 0.43, 0.5), line("Metal2", 1.15, 0.2)]
    places, smallest = wide(tmp_path, shapes, "M2.e")
    assert places == 2
    assert smallest == pytest.approx(0.22, abs=1e-6)


def test_ten_um_line(tmp_path):
    shapes = [line("Metal3", 0, 12, length=12), line("Metal3", 12.5, 0.5, length=12)]
    assert wide(tmp_path, shapes, "M3.f") == (1, pytest.approx(0.5, abs=1e-6))
    assert wide(tmp_path, shapes, "M3.e")[0] == 0
    shapes = [line("Metal3", 0, 12, length=12), line("Metal3", 12.5, 0.5, length=8)]
    assert wide(tmp_path, shapes, "M3.f")[0] == 0


def test_topmetal2(tmp_path):
    shapes = [line("TopMetal2", 0, 6, length=60), line("TopMetal2", 10, 3, length=60)]
    assert wide(tmp_path, shapes, "TM2.bR") == (1, pytest.approx(4.0, abs=1e-6))
    shapes = [line("TopMetal2", 0, 4.5, length=60), line("TopMetal2", 8.5, 3, length=60)]
    assert wide(tmp_path, shapes, "TM2.bR") == (0, None)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(text):
    values = {}
    for row in text.splitlines():
        name, equals, value = row.partition(" = ")
        if equals and " " not in name:
            values[name] = float(value)
    return values


def test_figures_printed(tmp_path):
    shapes = tie(0, 0) + nplus(22, 0, 26, 1) + [line("Metal2", 0, 0.5, y0=5),
                                               line("Metal2", 0.73, 0.2, y0=5)]
    result = run(draw(tmp_path / "core.gds", shapes))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["lu_b_max_um"] == pytest.approx(25.0, abs=TOLERANCE)
    assert values["wide_space_violations"] == 1


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert "lu_b_max_um" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_truncated_gds_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie(0, 0) + nplus(12, 0, 16, 1)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[:len(whole) // 2])
    result = run(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unknown_layer_fails(tmp_path):
    path = draw(tmp_path / "odd.gds", tie(0, 0) + nplus(12, 0, 16, 1), raw_layer=(255, 255))
    result = run(path)
    assert result.returncode != 0
    assert "255/255" in result.stderr


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "two.gds", tie(0, 0) + nplus(12, 0, 16, 1), extra_top=True)
    result = run(path)
    assert result.returncode != 0
    assert "top cell" in result.stderr
    assert run(path, "--top", "TOP").returncode == 0


def test_missing_layer_map_fails(tmp_path):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(12, 0, 16, 1))
    result = run(path, env={"PATH": "/usr/bin:/bin", "PDK_ROOT": str(tmp_path)})
    assert result.returncode != 0
    assert "layer map" in result.stderr


@pytest.mark.parametrize("subckt, message", [
    (".subckt TOP vss ring", None),
    (".subckt TOP vss", "differ"),
    (".subckt TOP vss ring trim0", "differ"),
    (".subckt OTHER vss ring", "no subcircuit TOP"),
])
def test_netlist_names_the_same_cell(tmp_path, subckt, message):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(12, 0, 16, 1), labels=("vss", "ring"))
    netlist = tmp_path / "core.spice"
    netlist.write_text(f"* extracted\n{subckt}\nR1 vss ring 1k\n.ends\n")
    result = run(path, "--netlist", netlist)
    if message is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode != 0
        assert message in result.stderr


def test_missing_netlist_fails(tmp_path):
    path = draw(tmp_path / "core.gds", tie(0, 0) + nplus(12, 0, 16, 1), labels=("vss",))
    result = run(path, "--netlist", tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "cannot read the netlist" in result.stderr
