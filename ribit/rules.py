# ============================================================================
# rules.py -- LU.b and wide-metal spacing measured on a GDS
# ============================================================================

import argparse
import math
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy as np

LAYER_MAP = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# LU.b search cells are halved while they may still hold a farther point,
# down to a diagonal of RESOLUTION, so the figure is exact to half of it.
COARSE_CELL = 2.0        # um
RESOLUTION = 0.005       # um, the drawing grid

# ----------------------------------------------------------------------------
# Wide-line spacing rules
# ----------------------------------------------------------------------------
# A neighbour is searched up to SEARCH times the rule's space, so that the
# smallest space beside a wide line is printed even where it passes.

SEARCH = 10


class Rule:
    def __init__(self, name, layer, width, run, space):
        self.name = name
        self.layer = layer
        self.width = width
        self.run = run
        self.space = space


WIDE_RULES = [Rule("M1.e", "Metal1", 0.30, 1.0, 0.22),
              Rule("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for metal in range(2, 6):
    WIDE_RULES += [Rule(f"M{metal}.e", f"Metal{metal}", 0.39, 1.0, 0.24),
                   Rule(f"M{metal}.f", f"Metal{metal}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(Rule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class RuleError(Exception):
    pass


# ----------------------------------------------------------------------------
# Layout and layer map
# ----------------------------------------------------------------------------


def layer_map(pdk_root=None):
    """Kit layer names (Activ.drawing) to (layer, datatype)."""
    root = pathlib.Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / LAYER_MAP
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error}")
    layers = {}
    for entry in tree.iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if not name or not source:
            continue
        try:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
        except ValueError:
            raise RuleError(f"{path}: unreadable source '{source}' of {name}")
    if not layers:
        raise RuleError(f"{path}: no layers")
    return layers


def read_layout(path, top_name=None):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise RuleError(f"{path} needs exactly one top cell, has {names}")
    return layout, tops[0]


class Layers:
    """Flattened, merged regions of one cell, by kit layer name."""

    def __init__(self, layout, cell, names):
        self.layout = layout
        self.cell = cell
        self.names = names
        known = set(names.values())
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if (info.layer, info.datatype) not in known:
                raise RuleError(f"layer {info.layer}/{info.datatype} is not in the kit's layer map")

    def region(self, name):
        if name not in self.names:
            raise RuleError(f"the kit's layer map has no {name}")
        index = self.layout.find_layer(*self.names[name])
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.layout.dbu

    def dbu(self, value):
        return int(round(value / self.layout.dbu))


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------


def substrate(layers):
    """N+ active and contacted P+ ties, both in PWell."""
    activ = layers.region("Activ.drawing")
    psd = layers.region("pSD.drawing")
    extent = db.Region(layers.cell.bbox())
    pwell = extent - layers.region("NWell.drawing") - layers.region("PWell.block")
    nplus = (activ - psd - layers.region("nSD.block")) & pwell
    ties = (activ & psd & pwell).interacting(layers.region("Cont.drawing"))
    return nplus.merged(), ties.merged()


def segments(region, layers):
    edges = [(e.p1.x, e.p1.y, e.p2.x, e.p2.y) for e in region.edges()]
    return np.array(edges, dtype=float).reshape(-1, 4) * layers.layout.dbu


def distance_to(points, edges, chunk=4096):
    """Distance from each point to the nearest segment."""
    ax, ay = edges[:, 0], edges[:, 1]
    dx, dy = edges[:, 2] - ax, edges[:, 3] - ay
    length2 = np.maximum(dx * dx + dy * dy, 1e-30)
    result = np.empty(len(points))
    for start in range(0, len(points), chunk):
        px = points[start:start + chunk, 0:1]
        py = points[start:start + chunk, 1:2]
        t = np.clip(((px - ax) * dx + (py - ay) * dy) / length2, 0.0, 1.0)
        gap2 = (px - ax - t * dx) ** 2 + (py - ay - t * dy) ** 2
        result[start:start + chunk] = np.sqrt(gap2.min(axis=1))
    return result


def split(cells, size):
    """Cut (x0, y0, x1, y1) rows into pieces no larger than size."""
    pieces = []
    for x0, y0, x1, y1 in cells:
        nx = max(1, math.ceil((x1 - x0) / size - 1e-9))
        ny = max(1, math.ceil((y1 - y0) / size - 1e-9))
        xs = np.linspace(x0, x1, nx + 1)
        ys = np.linspace(y0, y1, ny + 1)
        for i in range(nx):
            for j in range(ny):
                pieces.append((xs[i], ys[j], xs[i + 1], ys[j + 1]))
    return np.array(pieces, dtype=float).reshape(-1, 4)


def halve(cells):
    x0, y0, x1, y1 = cells.T
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    return np.vstack([np.column_stack(c) for c in ((x0, y0, xm, ym), (xm, y0, x1, ym),
                                                   (x0, ym, xm, y1), (xm, ym, x1, y1))])


def farthest_point(boxes, edges):
    """Point of the boxes farthest from every segment, and its distance.

    Branch and bound over rectangular cells: a cell can hold no point farther
    than its centre's distance plus its half diagonal.
    """
    cells = split(boxes, COARSE_CELL)
    best, where = -1.0, None
    while len(cells):
        centres = np.column_stack(((cells[:, 0] + cells[:, 2]) / 2, (cells[:, 1] + cells[:, 3]) / 2))
        corners = np.vstack([cells[:, [0, 1]], cells[:, [2, 3]], cells[:, [0, 3]], cells[:, [2, 1]]])
        reach = distance_to(centres, edges)
        corner_reach = distance_to(corners, edges)
        for points, values in ((centres, reach), (corners, corner_reach)):
            index = int(np.argmax(values))
            if values[index] > best:
                best, where = float(values[index]), tuple(points[index])
        half = np.hypot(cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]) / 2
        open_cells = (reach + half > best + 1e-9) & (2 * half > RESOLUTION)
        cells = halve(cells[open_cells])
    return best, where


def lu_b(layers):
    """Largest distance from N+ active in PWell to a substrate tie, and where."""
    nplus, ties = substrate(layers)
    if nplus.is_empty():
        raise RuleError("no N+ active outside an NWell")
    if ties.is_empty():
        raise RuleError("N+ active outside an NWell but no substrate tie")
    boxes = []
    for polygon in nplus.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                raise RuleError(f"N+ active at {layers.um(piece.bbox().left):.3f}, "
                                f"{layers.um(piece.bbox().bottom):.3f} um is not Manhattan")
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
    boxes = np.array(boxes, dtype=float) * layers.layout.dbu
    return farthest_point(boxes, segments(ties, layers))


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------


def wide_part(metal, rule, layers):
    """Parts of the metal wider than the rule's width."""
    half = layers.dbu(rule.width / 2)
    return metal.sized(-half).sized(half) & metal


def facing(wide, metal, space, rule, layers):
    # Shielding must be off, because the wide part lies on the metal and its
    # coincident edges shield every neighbour. A pair seen through another
    # shape is never nearer than the pair with that shape.
    return wide.separation_check(metal, layers.dbu(space), False, db.Region.Euclidian, None,
                                 layers.dbu(rule.run) + 1, None, False)


def wide_spacing(layers, rule):
    """Places below the rule's space and the smallest space beside a wide line.

    A place is one merged marker. The smallest space is None where the layer
    has no wide line and inf where no neighbour lies within the search.
    """
    metal = layers.region(f"{rule.layer}.drawing")
    wide = wide_part(metal, rule, layers)
    if wide.is_empty():
        return 0, None
    markers = facing(wide, metal, rule.space, rule, layers).polygons(1).merged()
    pairs = facing(wide, metal, SEARCH * rule.space, rule, layers)
    spaces = [layers.um(pair.distance()) for pair in pairs.each()]
    return markers.count(), min(spaces, default=math.inf)


# ----------------------------------------------------------------------------
# Netlist of the same cell
# ----------------------------------------------------------------------------


def subckt_ports(path, name):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise RuleError(f"cannot read the netlist {path}: {error}")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return set(words[2:])
    raise RuleError(f"the netlist {path} has no subcircuit {name}")


def check_netlist(layers, path):
    """The netlist must hold the GDS's top cell with its labelled ports."""
    labels = set()
    for index in layers.layout.layer_indexes():
        for shape in layers.cell.shapes(index).each(db.Shapes.STexts):
            labels.add(shape.text_string)
    ports = subckt_ports(path, layers.cell.name)
    if ports != labels:
        raise RuleError(f"ports of {layers.cell.name} differ between the netlist and the GDS: "
                        f"{' '.join(sorted(ports ^ labels))}")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def measure(path, top_name=None, pdk_root=None, netlist=None):
    layout, cell = read_layout(path, top_name)
    layers = Layers(layout, cell, layer_map(pdk_root))
    if netlist:
        check_netlist(layers, netlist)
    reach, where = lu_b(layers)
    rows = [(rule, *wide_spacing(layers, rule)) for rule in WIDE_RULES]
    return reach, where, rows


def report(reach, where, rows):
    lines = [f"LU.b worst point at x = {where[0]:.3f} um, y = {where[1]:.3f} um",
             "widths, runs and spaces in um",
             f"{'rule':<8}{'layer':<11}{'wider than':>11}{'run over':>10}{'space':>8}"
             f"{'smallest':>16}{'places':>8}"]
    for rule, places, smallest in rows:
        if smallest is None:
            found = "none wide"
        elif math.isinf(smallest):
            found = f"none in {SEARCH * rule.space:g}"
        else:
            found = f"{smallest:.3f}"
        lines.append(f"{rule.name:<8}{rule.layer:<11}{rule.width:>11.2f}{rule.run:>10.1f}"
                     f"{rule.space:>8.2f}{found:>16}{places:>8}")
    lines.append(f"lu_b_max_um = {reach:.3f}")
    lines.append(f"wide_space_violations = {sum(places for _, places, _ in rows)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribit.rules")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure, where the GDS has several top cells")
    parser.add_argument("--netlist", help="netlist that must hold the cell with the same ports")
    args = parser.parse_args(argv)
    try:
        reach, where, rows = measure(args.gds, args.top, netlist=args.netlist)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    print(report(reach, where, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
