# ============================================================================
# cellnet.py -- Yosys JSON netlist to a SPICE subcircuit of kit cells
# ============================================================================

import argparse
import json
import os
import pathlib
import re
import sys

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELL_SPICE = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

# Constant bits go straight to the rails. A gate input on a rail is what a
# tie cell would give, and ngspice needs no extra cell for it.
CONSTANTS = {"0": "vss", "1": "vdd"}


class CellNetError(ValueError):
    pass


def read_subckts(text):
    """Pin order of every .subckt in a SPICE library."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts = {}
    for fields in (line.split() for line in lines):
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            subckts[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not subckts:
        raise CellNetError("no .subckt line in the cell library")
    return subckts


def spice_name(name):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "net"
    return "n" + base if base[0].isdigit() else base


def bit_names(name, wire):
    """(SPICE name, bit) for each bit of a port or net, most significant first."""
    bits = wire["bits"]
    if len(bits) == 1 and wire.get("offset", 0) == 0:
        return [(spice_name(name), bits[0])]
    offset = wire.get("offset", 0)
    indices = [offset + len(bits) - 1 - i if wire.get("upto") else offset + i for i in range(len(bits))]
    return [(f"{spice_name(name)}{index}", bit) for index, bit in reversed(list(zip(indices, bits)))]


def top_module(netlist):
    try:
        modules = netlist["modules"]
        marked = [name for name, module in modules.items()
                  if int(module.get("attributes", {}).get("top", "0"), 2)]
    except (TypeError, KeyError, AttributeError, ValueError) as exc:
        raise CellNetError(f"not a Yosys JSON netlist: {exc!r}") from exc
    if len(marked) != 1:
        raise CellNetError(f"{len(marked)} modules marked top")
    return marked[0], modules[marked[0]]


# ============================================================================
# Writer
# ============================================================================

def convert(netlist, spice_library_text, name=None):
    module_name, module = top_module(netlist)
    name = name or f"{module_name}_cells"
    subckts = read_subckts(spice_library_text)
    try:
        ports, cells, netnames = module["ports"], module["cells"], module["netnames"]
    except KeyError as exc:
        raise CellNetError(f"module {module_name} has no {exc}") from exc

    # port nodes
    node_of = {}
    used = set(SUPPLIES.values())
    header = []
    for port, wire in ports.items():
        for node, bit in bit_names(port, wire):
            if isinstance(bit, str):
                raise CellNetError(f"port {node} tied to constant {bit!r}")
            if bit in node_of or node in used:
                raise CellNetError(f"port {node} shares its net or name with another port")
            node_of[bit] = node
            used.add(node)
            header.append(node)

    # named nets, alphabetical, then numbered ones
    named = sorted((node, bit) for net, wire in netnames.items() if not wire.get("hide_name")
                   for node, bit in bit_names(net, wire))
    for node, bit in named:
        if isinstance(bit, int) and bit not in node_of and node not in used:
            node_of[bit] = node
            used.add(node)

    def node(bit):
        if isinstance(bit, str):
            if bit not in CONSTANTS:
                raise CellNetError(f"undriven bit {bit!r}")
            return CONSTANTS[bit]
        if bit not in node_of:
            node_of[bit] = f"n{bit}"
            if node_of[bit] in used:
                raise CellNetError(f"net name {node_of[bit]} taken twice")
            used.add(node_of[bit])
        return node_of[bit]

    # instances
    lines = []
    labels = set()
    driven = set()
    for index, (instance, cell) in enumerate(cells.items(), 1):
        kind = cell.get("type")
        if kind not in subckts:
            raise CellNetError(f"{instance}: cell {kind} is not in the kit's SPICE library")
        label = f"xc{index}" if cell.get("hide_name") else "x" + spice_name(instance)
        if label in labels:
            raise CellNetError(f"two instances named {label}")
        labels.add(label)
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        unknown = set(connections) - set(subckts[kind])
        if unknown:
            raise CellNetError(f"{instance}: {kind} has no pin {sorted(unknown)}")
        nodes = []
        for pin in subckts[kind]:
            bits = connections.get(pin, [])
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif len(bits) == 1:
                nodes.append(node(bits[0]))
                if directions.get(pin) == "output":
                    driven.add(bits[0])
            elif not bits and directions.get(pin) == "output":
                nodes.append(f"nc_{label[1:]}_{pin.lower()}")
            else:
                raise CellNetError(f"{instance}: pin {kind}.{pin} has {len(bits)} bits")
        lines.append(f"{label} {' '.join(nodes)} {kind}")

    for port, wire in ports.items():
        if wire.get("direction") == "output":
            for spice, bit in bit_names(port, wire):
                if bit not in driven:
                    raise CellNetError(f"output {spice} is driven by no cell")

    text = [f"* {name} -- kit cells of module {module_name}, written by ribit.cellnet",
            f".subckt {name} vdd vss {' '.join(header)}"]
    return "\n".join(text + lines + [f".ends {name}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ribit.cellnet")
    parser.add_argument("netlist", type=pathlib.Path, help="Yosys write_json netlist")
    parser.add_argument("output", type=pathlib.Path)
    parser.add_argument("--name", help="subcircuit name, default MODULE_cells")
    parser.add_argument("--library", type=pathlib.Path, default=STDCELL_SPICE)
    args = parser.parse_args(argv)
    try:
        netlist = json.loads(args.netlist.read_text())
        text = convert(netlist, args.library.read_text(), args.name)
    except (OSError, ValueError) as exc:
        print(f"cellnet: {exc}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    count = sum(1 for line in text.splitlines() if line.startswith("x"))
    print(f"cellnet: {count} cells written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
