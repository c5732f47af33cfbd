# ============================================================================
# ribit_core.py -- KLayout script drawing the Ribit core
# ============================================================================

import pathlib

import pya

# ----------------------------------------------------------------------------
# Placement table
# ----------------------------------------------------------------------------
# Device sizes and counts are read from the netlists' instance lines, so only
# the order of the rows, the dummies and the spacings are set here (um).

CIRCUITS = pathlib.Path("circuits")
TOP = "ribit_core"
OUTPUT = pathlib.Path("build/layout/ribit_core.gds")

ROWS = ["string", "trim", "ring", "ngroup", "pgroup"]    # bottom to top
PGROUP_GATE = "vbiasp"   # PMOS on this gate form the PMOS matched group
NGROUP_GATE = "vbiasn"   # NMOS on this gate form the NMOS matched group
STRING_ROWS = 1          # the resistor string is folded into this many rows
GROUP_ROWS = {"pgroup": 1, "ngroup": 2}    # a matched group folded into rows
CAP_ROWS = {"xcco": "ring", "xbias": "string"}    # MIMs over these rows
MOS_DUMMIES = 1          # at each end of a matched group
RES_DUMMIES = 1          # one-stripe strips at each end of each resistor row

TIE = 1.0                # ntap1 and ptap1 are 1 um squares
TIE_GAP = 0.6            # tie to the device's Activ
WELL_GAP = 2.0           # between NWells of different nets
WELL_REACH = 1.24        # NWell past the ntap1 on its left and lower sides
NMOS_GAP = 0.8           # between NMOS columns
RES_GAP = 1.0            # between resistor bodies
ROW_GAP = 1.5            # between a channel and the next row
TRACK_PITCH = 0.7        # Metal2 tracks of 0.3 um
RING_PITCH = 1.2         # tracks of the ring's row, spread to cut coupling
TRACK_WIDTH = 0.3
TRACK_MARGIN = 0.6       # end of one net's track to the next on the same line
STUB = 0.2               # Metal1 stubs from pins to tracks
TRUNK_PITCH = 2.0        # Metal3 trunks of 0.5 um right of the rows
TRUNK_WIDTH = 0.5
CAP_GAP = 1.5            # between MIM plates stacked over a row

GRID = 0.005

LAYERS = {
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal1pin": (8, 2),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal3pin": (30, 2),
    "Metal3txt": (30, 25),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "NWell":     (31, 0),
    "PolyRes":   (128, 0),
    "RES":       (24, 0),
    "HeatRes":   (52, 0),
    "EXTBlock":  (111, 0),
    "Activ":     (1, 0),
    "MIM":       (36, 0),
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


class Device:
    def __init__(self, name, nets, model, params, parent):
        self.name = name
        self.nets = nets
        self.model = model
        self.params = params
        self.parent = parent

    @property
    def kind(self):
        if self.model.startswith("sg13_lv_"):
            return self.model[-4:]
        if self.model in ("rppd", "rhigh", "rsil"):
            return "res"
        if self.model == "cap_cmim":
            return "cap"
        if self.model == "cparasitic":
            return "estimate"
        raise ValueError(f"{self.name}: no drawing for model {self.model}")

    def same_size(self, nets):
        return Device(self.name + "_dummy", nets, self.model, self.params, self.parent)

    def one_stripe(self, nets):
        """Dummy of a bent resistor: one stripe of the same width and length."""
        return Device(self.name + "_dummy", nets, self.model, dict(self.params, b="0"), self.parent)


def read_subckts(path):
    subckts = {}
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    current = None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
    return subckts


def flatten(cell):
    """Devices of the core with the schematic's flattened net names."""
    top = read_subckts(CIRCUITS / f"{cell}.sp")[cell]
    devices = []
    for words in top["lines"]:
        instance = words[0]
        child_name = words[-1]
        child = read_subckts(CIRCUITS / f"{child_name}.sp")[child_name]
        mapping = dict(zip(child["ports"], words[1:-1]))
        for line in child["lines"]:
            params = dict(w.split("=", 1) for w in line if "=" in w)
            plain = [w for w in line if "=" not in w]
            nets = [mapping.get(n, f"{instance}_{n}") for n in plain[1:-1]]
            devices.append(Device(f"{instance}.{plain[0]}", nets, plain[-1], params, instance))
    return devices


# ----------------------------------------------------------------------------
# Orders
# ----------------------------------------------------------------------------


def spread(groups):
    """Interleave lists so that each one is spread evenly along the row."""
    keyed = []
    for rank, items in enumerate(groups):
        for i, item in enumerate(items):
            keyed.append(((i + 0.5) / len(items), rank, item))
    return [item for _, _, item in sorted(keyed, key=lambda k: (k[0], k[1]))]


def common_centroid(devices):
    """Mirror-symmetric order of a matched group, odd units at the centre.

    Units are told apart by their drain, so that each current copy (M1, M2,
    every ring stage) is centred on its own.
    """
    kinds = {}
    for device in devices:
        kinds.setdefault(device.nets[0], []).append(device)
    halves = [[(name, i) for i in range(len(units) // 2)] for name, units in kinds.items()]
    half = spread([h for h in halves if h])
    centre = [name for name, units in kinds.items() if len(units) % 2]
    slots = [name for name, _ in half] + centre + [name for name, _ in reversed(half)]
    queues = {name: list(units) for name, units in kinds.items()}
    return [queues[name].pop(0) for name in slots]


def string_order(resistors):
    """Resistor units in chain order, interleaved by type along the row."""
    by_model = {}
    for chain_index, device in enumerate(resistors):
        device.chain_index = chain_index
        by_model.setdefault(device.model, []).append(device)
    return spread(list(by_model.values()))


def ring_order(switches):
    """Stages in the order the ring runs, every second one mirrored.

    Each stage's output then lies next to the next stage's input, and
    neighbouring stages put their PMOS side by side in one well.
    """
    stages = {}
    for device in sorted(switches, key=lambda d: (d.nets[0], d.kind)):
        stages.setdefault(device.nets[0], []).append(device)
    outputs = sorted(stages)
    chain = [outputs[0]]
    for _ in range(len(outputs) - 1):
        following = [n for n in outputs if n not in chain and stages[n][0].nets[1] == chain[-1]]
        chain.append(following[0] if following else min(n for n in outputs if n not in chain))
    order = []
    for index, output in enumerate(chain):
        order += stages[output][::-1] if index % 2 else stages[output]
    return order


# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layers = {k: self.layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.layers[layer]).insert(
            pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layers[layer]).insert(pya.DText(name, snap(x), snap(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit has no PCell {name}")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, cell, x, y, rotate=False):
        trans = pya.DCplxTrans(1, 180 if rotate else 0, False, snap(x), snap(y))
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def local_boxes(self, cell, layer):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        return [s.shape().dbox.transformed(s.dtrans()) for s in cell.begin_shapes_rec(index)
                if not s.shape().is_text()]

    def via(self, bottom, top, x, y, count=1):
        cell = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                        "vn_columns": count, "vn_rows": count})
        self.place(cell, x, y)


class Pin:
    def __init__(self, x, y, net, side):
        self.x, self.y, self.net, self.side = x, y, net, side


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------


def mos_cell(canvas, device):
    # Pins are placed for one finger, and a copy made with m would share its
    # mismatch draw, so each unit must be its own single-finger instance.
    if device.params.get("ng", "1") != "1" or "m" in device.params:
        raise ValueError(f"{device.name}: draw each finger as its own instance")
    return canvas.pcell(device.kind, {"model": device.model, "w": device.params["w"],
                                      "l": device.params["l"], "ng": device.params.get("ng", "1")})


def mos_width(canvas, device):
    activ = canvas.local_boxes(mos_cell(canvas, device), "Activ")
    return TIE + TIE_GAP + max(b.right for b in activ)


def draw_mos(canvas, device, x, y):
    """Body tie, device and gate contact; drain, source and tie go up, gate down."""
    drain, gate, source, bulk = device.nets
    cell = mos_cell(canvas, device)
    activ = canvas.local_boxes(cell, "Activ")
    width = max(b.right for b in activ)
    height = max(b.top for b in activ)
    poly = [b for b in canvas.local_boxes(cell, "GatPoly")]
    gate_left = min(b.left for b in poly)
    gate_right = max(b.right for b in poly)

    tie = canvas.pcell("ntap1" if device.kind == "pmos" else "ptap1", {"w": "1u", "l": "1u"})
    canvas.place(tie, x, y)
    xd = x + TIE + TIE_GAP
    canvas.place(cell, xd, y)

    # The deck grows nBuLay inside any NWell wider than 3 um. The well reaches
    # 1.24 um past the ntap1, so that the tie's own nBuLay lies inside the grown
    # one and leaves no notch narrower than NBL.a.
    if device.kind == "pmos":
        canvas.box("NWell", x - WELL_REACH, y - WELL_REACH, xd + width + 0.31,
                   y + max(height, TIE) + 0.31)

    # gate contact below the channel, clear of Activ
    centre = xd + (gate_left + gate_right) / 2
    canvas.box("GatPoly", centre - 0.15, y - 0.53, centre + 0.15, y - 0.18)
    canvas.box("GatPoly", xd + gate_left, y - 0.53, xd + gate_right, y)
    canvas.box("Cont", centre - 0.08, y - 0.46, centre + 0.08, y - 0.30)
    canvas.box("Metal1", centre - 0.10, y - 0.51, centre + 0.10, y - 0.25)

    top = y + height
    return [Pin(x + TIE / 2, y + TIE / 2, bulk, "top"),
            Pin(xd + 0.15, top - 0.1, source, "top"),
            Pin(xd + width - 0.15, top - 0.1, drain, "top"),
            Pin(centre, y - 0.38, gate, "bottom")], max(height, TIE) + 0.31


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def res_cell(canvas, device):
    """Resistor PCell with the schematic's l, b and ps; a bent rsil is drawn here."""
    params = {"w": device.params["w"], "l": device.params["l"]}
    bends = int(device.params.get("b", "0"))
    if device.model == "rsil":
        if bends:
            return rsil_meander(canvas, device.params)
        return canvas.pcell("rsil", params)
    params.update({"b": str(bends), "ps": device.params.get("ps", "0.18u")})
    return canvas.pcell(device.model, params)


def rsil_meander(canvas, params):
    """Bent rsil in the layers and head of the kit's straight rsil PCell.

    The kit's rsil PCell has no bends, and a chain of its segments gives a
    device and two nodes for each segment. Stripes are l long at a pitch of
    w + ps, each bend a bar of width w across two stripes, as the rhigh PCell
    draws them, so that the model's leff = (b + 1) l + (2 weff / kappa + ps) b
    holds for the drawing.
    """
    key = ("rsil_meander", tuple(sorted(params.items())))
    if key in canvas.pcells:
        return canvas.pcells[key]
    w, l, ps = (microns(params[k]) for k in ("w", "l", "ps"))
    bends = int(params["b"])
    stripes = bends + 1
    pitch = w + ps
    cell = canvas.layout.create_cell(f"rsil_b{bends}_{len(canvas.pcells)}")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(canvas.layers[layer]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    body = []
    for i in range(stripes):
        body.append((i * pitch, 0.0, i * pitch + w, l))
    for i in range(bends):
        x = i * pitch
        body.append((x, l, x + 2 * w + ps, l + w) if i % 2 == 0 else (x, -w, x + 2 * w + ps, 0.0))
    for shape in body:
        for layer in ("PolyRes", "RES", "HeatRes"):
            box(layer, *shape)

    # heads as in the PCell: 0.35 um of GatPoly, a contact bar and Metal1
    last = (stripes - 1) * pitch
    for x, top in ((0.0, False), (last, stripes % 2 == 1)):
        y0, sign = (l, 1) if top else (0.0, -1)
        box("GatPoly", x, y0, x + w, y0 + sign * 0.35)
        box("Cont", x + 0.07, y0 + sign * 0.12, x + w - 0.07, y0 + sign * 0.28)
        box("Metal1", x + 0.02, y0 + sign * 0.07, x + w - 0.02, y0 + sign * 0.33)
        box("Metal1pin", x + 0.02, y0 + sign * 0.07, x + w - 0.02, y0 + sign * 0.33)
    low = -w if bends > 1 else -0.35
    high = l + w if bends else l + 0.35
    box("EXTBlock", -0.18, low - 0.18, last + w + 0.18, high + 0.18)
    canvas.pcells[key] = cell
    return cell


def res_terminals(canvas, cell):
    """Metal1 pins that stand alone in their piece of Metal1."""
    dbu = canvas.layout.dbu
    pieces = pya.Region(cell.begin_shapes_rec(canvas.layers["Metal1"])).merged()
    pins = [s.shape().bbox().transformed(s.trans())
            for s in cell.begin_shapes_rec(canvas.layers["Metal1pin"]) if not s.shape().is_text()]
    alone = []
    for piece in pieces.each():
        inside = [p for p in pins if piece.bbox().contains(p.center())]
        if len(inside) == 1:
            alone.append(inside[0].center())
    if len(alone) != 2:
        raise RuntimeError(f"{cell.name}: {len(alone)} resistor terminals")
    return [(c.x * dbu, c.y * dbu) for c in alone]


def draw_res(canvas, device, x, y, rotate):
    """Resistor unit with its lower left at x; rotation keeps the same outline."""
    cell = res_cell(canvas, device)
    box = cell.dbbox()
    middle = (box.top + box.bottom) / 2
    if rotate:
        ox, oy = x + box.right, box.top + box.bottom
    else:
        ox, oy = x - box.left, 0.0
    oy += y
    canvas.place(cell, ox, oy, rotate)
    pins = []
    terminals = sorted(res_terminals(canvas, cell), key=lambda c: (c[1], c[0]))
    for (cx, cy), net in zip(terminals, device.nets[:2]):
        px, py = (ox - cx, oy - cy) if rotate else (ox + cx, oy + cy)
        pins.append(Pin(px, py, net, "top" if py > y + middle else "bottom"))
    return pins


def res_width(canvas, device):
    return res_cell(canvas, device).dbbox().width()


# ----------------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------------


class Row:
    def __init__(self, name, devices):
        self.name = name
        self.devices = devices
        self.x = []
        self.width = 0.0


def build_rows(canvas, devices):
    mos = [d for d in devices if d.kind in ("pmos", "nmos")]
    pgroup = [d for d in mos if d.kind == "pmos" and d.nets[1] == PGROUP_GATE]
    ngroup = [d for d in mos if d.kind == "nmos" and d.nets[1] == NGROUP_GATE]
    switches = [d for d in mos if d not in pgroup and d not in ngroup]
    trim = [d for d in switches if d.parent != "xcco"]
    ring = ring_order([d for d in switches if d.parent == "xcco"])
    resistors = [d for d in devices if d.kind == "res"]

    rows = {}
    for name, group, rail in (("pgroup", pgroup, "vdd"), ("ngroup", ngroup, "vss")):
        if not group:
            rows[name] = []
            continue
        # Consecutive pieces of the mirrored order, stacked in rows, keep the
        # group symmetric about its centre point.
        ordered = common_centroid(group)
        count = GROUP_ROWS.get(name, 1)
        share = -(-len(ordered) // count)
        rows[name] = []
        for i in range(count):
            part = ordered[i * share:(i + 1) * share]
            if not part:
                continue
            ends = [part[0].same_size([rail] * 4) for _ in range(MOS_DUMMIES)]
            tail = [part[-1].same_size([rail] * 4) for _ in range(MOS_DUMMIES)]
            rows[name].append(Row(name, ends + part + tail))
    rows["trim"] = [Row("trim", trim)]
    rows["ring"] = [Row("ring", ring)]

    ordered = string_order(resistors)
    for device in ordered:
        device.rotate = device.chain_index % 2 == 1
    share = -(-len(ordered) // STRING_ROWS)
    string_rows = []
    for i in range(STRING_ROWS):
        part = ordered[i * share:(i + 1) * share]
        if not part:
            continue
        left = [part[0].one_stripe(["vss", "vss", "vss"]) for _ in range(RES_DUMMIES)]
        right = [part[-1].one_stripe(["vss", "vss", "vss"]) for _ in range(RES_DUMMIES)]
        for dummy in left + right:
            dummy.rotate = False
        string_rows.append(Row("string", left + part + right))
    rows["string"] = string_rows

    for row in [row for group in rows.values() for row in group]:
        x = 0.0
        previous = None
        for device in row.devices:
            if previous is not None:
                if device.kind == "res":
                    x += RES_GAP
                elif device.kind == previous.kind == "pmos" and device.nets[3] == previous.nets[3]:
                    x += NMOS_GAP    # one well for PMOS on the same bulk
                elif "pmos" in (device.kind, previous.kind):
                    x += WELL_GAP + 0.31 + WELL_REACH
                else:
                    x += NMOS_GAP
            row.x.append(x)
            x += res_width(canvas, device) if device.kind == "res" else mos_width(canvas, device)
            previous = device
        row.width = x
    placed = []
    for name in ROWS:
        placed += rows[name]
    return [row for row in placed if row.devices]


def pack_tracks(spans):
    """Left-edge packing of (net, x0, x1) spans onto the fewest tracks."""
    ends = []
    tracks = {}
    for net, x0, x1 in sorted(spans, key=lambda s: s[1]):
        for i, end in enumerate(ends):
            if end + TRACK_MARGIN <= x0:
                ends[i] = x1
                tracks[net] = i
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1)
    return tracks, len(ends)


def place_trunks(spans, widths, inner):
    """Trunks at their own x where given, the rest right of the rows they join.

    A trunk with its own x stands inside its rows, where its nets' tracks meet,
    so that the ring's nodes and rail run on short tracks. Every trunk keeps
    clear of the trunks beside it.
    """
    placed = {}

    def clear(net, x):
        low, high = spans[net]
        for _ in range(len(spans) + 1):
            clash = [other for other, ox in placed.items()
                     if abs(ox - x) < TRUNK_PITCH and spans[other][0] <= high and low <= spans[other][1]]
            if not clash:
                return x
            x = max(placed[other] for other in clash) + TRUNK_PITCH
        raise RuntimeError(f"no room for the trunk of {net}")

    for net in sorted(inner, key=lambda n: (inner[n], n)):
        placed[net] = clear(net, inner[net])
    outer = [n for n in spans if n not in inner]
    for net in sorted(outer, key=lambda n: (max(widths[spans[n][0]:spans[n][1] + 1]), n)):
        low, high = spans[net]
        placed[net] = clear(net, max(widths[low:high + 1]) + 3.0)
    return placed


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------


def draw_core():
    canvas = Canvas()
    devices = flatten(TOP)
    ports = read_subckts(CIRCUITS / f"{TOP}.sp")[TOP]["ports"]
    rows = build_rows(canvas, devices)
    caps = [d for d in devices if d.kind == "cap"]
    caps = sorted(caps, key=lambda d: (d.parent != "xcco", d.name))

    # pins of every row at y = 0, to find the channels' nets
    scratch = Canvas()
    row_pins = []
    for row in rows:
        pins = []
        for device, x in zip(row.devices, row.x):
            if device.kind == "res":
                pins += draw_res(scratch, device, x, 0.0, device.rotate)
            else:
                pins += draw_mos(scratch, device, x, 0.0)[0]
        row_pins.append(pins)

    channels = {}
    for r, pins in enumerate(row_pins):
        for pin in pins:
            channels.setdefault((r, pin.side), {}).setdefault(pin.net, []).append(pin.x)
    seen = {}
    for (r, side), nets in channels.items():
        for net in nets:
            seen.setdefault(net, set()).add((r, side))
    cap_nets = {net for cap in caps for net in cap.nets}
    trunk_nets = sorted(n for n in seen if len(seen[n]) > 1 or n in ports or n in cap_nets)
    # Each MIM goes in a stack over the uppermost row of its kind, and the row
    # is made tall enough to hold the stack.
    names = [row.name for row in rows]
    stack_height = {}
    for cap in caps:
        wanted = CAP_ROWS.get(cap.parent, names[-1])
        cap.row = len(names) - 1 - names[::-1].index(wanted) if wanted in names else len(names) - 1
        cap.cell = canvas.pcell("cmim", {"w": cap.params["w"], "l": cap.params["l"]})
        stack_height[cap.row] = stack_height.get(cap.row, 0.0) + cap.cell.dbbox().height() + CAP_GAP
    spans = {}
    for net in trunk_nets:
        touched = [r for r, _ in seen.get(net, ())]
        touched += [cap.row for cap in caps if net in cap.nets]
        spans[net] = (min(touched), max(touched))

    # A net that joins channels without a MIM among its rows gets its trunk
    # where its tracks overlap. The ring's nodes, its output and its rail are
    # such nets.
    cap_rows = {cap.row for cap in caps}
    inner = {}
    for net in trunk_nets:
        low, high = spans[net]
        if net in cap_nets or len(seen[net]) < 2 or cap_rows & set(range(low, high + 1)):
            continue
        lefts, rights = [], []
        for (r, side), nets in channels.items():
            if net in nets:
                lefts.append(min(nets[net]))
                rights.append(max(nets[net]))
        inner[net] = snap((max(lefts) + min(rights)) / 2)
    trunk_x = place_trunks(spans, [row.width for row in rows], inner)

    tracks = {}
    for key, nets in channels.items():
        spans = []
        for net, xs in nets.items():
            ends = xs + [trunk_x[net]] if net in trunk_x else xs
            spans.append((net, min(ends) - 0.3, max(ends) + 0.3))
        tracks[key] = pack_tracks(spans)

    # rows from the bottom, each between its two channels
    y = 0.0
    trunk_points = {net: [] for net in trunk_nets}
    row_y = []
    for r, row in enumerate(rows):
        below, n_below = tracks.get((r, "bottom"), ({}, 0))
        pitch = RING_PITCH if row.name == "ring" else TRACK_PITCH
        channel_bottom = y
        y = channel_bottom + n_below * pitch + 0.6
        origin = y + (0.0 if row.name == "string" else 0.53)
        row_y.append(origin)
        pins = []
        height = 0.0
        for device, x in zip(row.devices, row.x):
            if device.kind == "res":
                got = draw_res(canvas, device, x, origin, device.rotate)
                for pin in got:
                    height = max(height, pin.y - origin)
                pins += got
            else:
                got, h = draw_mos(canvas, device, x, origin)
                pins += got
                height = max(height, h)
        row_top = origin + height + 0.6
        above, n_above = tracks.get((r, "top"), ({}, 0))
        track_y = {}
        for net, i in below.items():
            track_y[("bottom", net)] = channel_bottom + 0.3 + (n_below - 1 - i) * pitch
        for net, i in above.items():
            track_y[("top", net)] = row_top + 0.3 + i * pitch

        # stubs and tracks
        for pin in pins:
            ty = track_y[(pin.side, pin.net)]
            canvas.box("Metal1", pin.x - STUB / 2, pin.y, pin.x + STUB / 2, ty)
            canvas.via("Metal1", "Metal2", pin.x, ty)
        for (side, net), ty in track_y.items():
            xs = [p.x for p in pins if p.side == side and p.net == net]
            ends = xs + [trunk_x[net]] if net in trunk_x else xs
            canvas.box("Metal2", min(ends) - 0.2, ty - TRACK_WIDTH / 2, max(ends) + 0.2,
                       ty + TRACK_WIDTH / 2)
            if net in trunk_x:
                canvas.via("Metal2", "Metal3", trunk_x[net], ty)
                trunk_points[net].append(ty)
        y = max(row_top + n_above * pitch, origin + stack_height.get(r, 0.0)) + ROW_GAP

    # MIM stacks just left of their rows' trunks, so that the top plate's lead
    # stays short on the ring's load nodes
    stack_y = {}
    for cap in caps:
        cap_y = stack_y.get(cap.row, row_y[cap.row])
        top_net, bottom_net = cap.nets
        neighbours = [c for c in caps if c.row == cap.row]
        right = min(trunk_x[n] for c in neighbours for n in c.nets) - 2.0
        width = max(c.cell.dbbox().width() for c in neighbours)
        mim = canvas.local_boxes(cap.cell, "MIM")[0]
        left = right - width + 0.6
        canvas.place(cap.cell, left, cap_y + 0.6)
        x0, y0 = left + mim.left, cap_y + 0.6 + mim.bottom
        x1, y1 = left + mim.right, cap_y + 0.6 + mim.top
        middle = (y0 + y1) / 2

        # bottom plate along its lower margin, top plate along its middle
        canvas.box("Metal5", x0 - 0.6, y0 - 0.6, trunk_x[bottom_net] + 0.35, y0)
        canvas.via("Metal3", "Metal5", trunk_x[bottom_net], y0 - 0.3, 2)
        trunk_points[bottom_net].append(y0 - 0.3)
        canvas.box("TopMetal1", x1 - 0.5, middle - 0.82, trunk_x[top_net], middle + 0.82)
        canvas.via("Metal3", "TopMetal1", trunk_x[top_net], middle, 2)
        trunk_points[top_net].append(middle)
        stack_y[cap.row] = y1 + 0.6 + CAP_GAP

    # trunks and port labels
    for net in trunk_nets:
        points = trunk_points[net]
        x = trunk_x[net]
        top = max(points) + 1.0
        canvas.box("Metal3", x - TRUNK_WIDTH / 2, min(points) - 0.4, x + TRUNK_WIDTH / 2, top)
        if net in ports:
            canvas.box("Metal3pin", x - TRUNK_WIDTH / 2, top - 0.5, x + TRUNK_WIDTH / 2, top)
            canvas.text("Metal3pin", net, x, top - 0.25)
            canvas.text("Metal3txt", net, x, top - 0.25)
    return canvas


core = draw_core()
OUTPUT.parent.mkdir(parents=True, exist_ok=True)
core.layout.write(str(OUTPUT))
bbox = core.top.dbbox()
print(f"{OUTPUT}: {bbox.width():.2f} x {bbox.height():.2f} um")
