"""Drivers and loads of the kit's standard cells in a flattened deck."""

import re
import sys
from pathlib import Path

from golref import spice

STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CELL_OUTPUTS = {"y", "x", "z", "q", "q_n", "gclk", "l_hi", "l_lo", "sh"}
CELL_SUPPLIES = {"vdd", "vss"}
GROUND = {"0", "gnd"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
BIPOLAR = {"npn13g2", "npn13g2l", "npn13g2v", "pnpmpa"}
RESISTORS = {"rppd", "rsil", "rhigh"}
CAPACITORS = {"cap_cmim", "cap_rfcmim"}


class NetError(ValueError):
    """The netlist cannot be read or checked."""


def logical_lines(text):
    """Element and dot lines with continuations joined, comments and .control blocks dropped."""
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control or not line or line.startswith("*"):
            continue
        line = re.split(r"\s;|\s\$\s", line)[0]
        if line.startswith("+"):
            if not lines:
                raise NetError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def element(line):
    """(name, kind, nodes, model) of one element line; model is None for a primitive."""
    name = line.split()[0]
    first = name[0]
    if first == "a":
        groups = re.findall(r"\[([^\]]*)\]", line)
        if not groups:
            raise NetError(f"cannot read {line!r}")
        return name, "bridge", [group.split() for group in groups], None
    tokens = re.sub(r"\{[^}]*\}", "{}", line).split()
    if first == "x":
        nodes = []
        for token in tokens[1:]:
            if "=" in token or token == "params:":
                break
            nodes.append(token)
        if len(nodes) < 2:
            raise NetError(f"cannot read {line!r}")
        return name, "instance", nodes[:-1], nodes[-1]
    counts = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "e": 2, "g": 2, "f": 2, "h": 2, "b": 2,
              "d": 2, "m": 4, "q": 3}
    if first not in counts or len(tokens) < counts[first] + 1:
        raise NetError(f"cannot read {line!r}")
    return name, first, tokens[1:1 + counts[first]], None


def parse(text):
    """Top-level elements and subcircuits {name: (ports, elements)} of a SPICE text."""
    top, subcircuits = [], {}
    current = None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            fields = line.split()
            ports = [field for field in fields[2:] if "=" not in field and field != "params:"]
            current = (fields[1], ports, [])
            continue
        if line.startswith(".ends"):
            if current is None:
                raise NetError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
            continue
        if line.startswith("."):
            continue
        (current[2] if current else top).append(element(line))
    if current is not None:
        raise NetError(f".subckt {current[0]} has no .ends")
    return top, subcircuits


def kit_cells(path=STDCELLS):
    """Pin lists of the kit's standard cells."""
    cells = {}
    for line in logical_lines(Path(path).read_text()):
        if line.startswith(".subckt"):
            fields = line.split()
            cells[fields[1]] = fields[2:]
    if not cells:
        raise NetError(f"no standard cells in {path}")
    return cells


def library(root=spice.ROOT):
    """Every subcircuit in spice/."""
    found = {}
    for path in sorted((Path(root) / "spice").glob("*.spice")):
        found.update(parse(path.read_text())[1])
    return found


def flatten(elements, subcircuits, cells, prefix="", ports=None):
    """Leaf devices as (kind, {role: [nets]}, name), nets named by their path."""
    ports = ports or {}

    def net(node):
        if node in GROUND:
            return "0"
        return ports.get(node, prefix + node)

    leaves = []
    for name, kind, nodes, model in elements:
        path = prefix + name
        if kind == "bridge":
            groups = [[net(node) for node in group if node != "~"] for group in nodes]
            leaves.append(("bridge", {"in": sum(groups[:-1], []), "out": groups[-1]}, path))
        elif kind == "instance" and model in cells:
            pins = cells[model]
            if len(pins) != len(nodes):
                raise NetError(f"{path}: {model} has {len(pins)} pins, {len(nodes)} given")
            roles = {"out": [], "in": [], "supply": []}
            for pin, node in zip(pins, nodes):
                role = "supply" if pin in CELL_SUPPLIES else "out" if pin in CELL_OUTPUTS else "in"
                roles[role].append(net(node))
            leaves.append(("cell", roles | {"model": model}, path))
        elif kind == "instance" and model in subcircuits:
            inner_ports, inner = subcircuits[model]
            if len(inner_ports) != len(nodes):
                raise NetError(f"{path}: {model} has {len(inner_ports)} ports, {len(nodes)} given")
            mapping = {port: net(node) for port, node in zip(inner_ports, nodes)}
            leaves += flatten(inner, subcircuits, cells, path + ".", mapping)
        elif kind == "instance" and model in MOS or kind == "m":
            drain, gate, source, bulk = (net(node) for node in nodes[:4])
            leaves.append(("mos", {"channel": [drain, source], "gate": [gate], "bulk": [bulk]}, path))
        elif kind == "instance" and model in RESISTORS or kind == "r":
            leaves.append(("resistor", {"ends": [net(node) for node in nodes[:2]]}, path))
        elif kind == "instance" and model in CAPACITORS or kind in ("c", "l"):
            leaves.append(("capacitor", {"ends": [net(node) for node in nodes[:2]]}, path))
        elif kind == "instance" and model in BIPOLAR or kind in ("q", "d"):
            leaves.append(("bipolar", {"ends": [net(node) for node in nodes]}, path))
        elif kind in ("v", "e", "h", "b"):
            leaves.append(("source", {"ends": [net(node) for node in nodes]}, path))
        elif kind in ("i", "g", "f"):
            leaves.append(("current", {"ends": [net(node) for node in nodes]}, path))
        else:
            raise NetError(f"{path}: {model or kind} is neither a kit cell, a device nor a subcircuit")
    return leaves


class Clusters:
    """Nets joined through resistors."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def problems(leaves, external=()):
    """Each kit-cell output that shares its net with another driver, and each undriven kit-cell input."""
    clusters = Clusters()
    for kind, roles, _ in leaves:
        if kind == "resistor":
            clusters.join(*roles["ends"])

    # supplies: ground, the kit cells' supply pins and every MOS bulk
    supplies = {clusters.find("0")}
    for kind, roles, _ in leaves:
        for net in roles.get("supply", []) + roles.get("bulk", []):
            supplies.add(clusters.find(net))

    # strong drivers and any driver of each cluster
    strong, weak = {}, set(clusters.find(net) for net in external) | supplies
    for kind, roles, path in leaves:
        if kind == "cell":
            for net in roles["out"]:
                strong.setdefault(clusters.find(net), []).append(f"{path} ({roles['model']})")
        elif kind in ("source", "bridge"):
            for net in roles["ends"] if kind == "source" else roles["out"]:
                if clusters.find(net) not in supplies:
                    strong.setdefault(clusters.find(net), []).append(path)
        elif kind == "mos":
            ends = [clusters.find(net) for net in roles["channel"]]
            weak.update(ends)
            for here, there in (ends, ends[::-1]):
                if there in supplies and here not in supplies:
                    drivers = strong.setdefault(here, [])
                    label = path.rsplit(".", 1)[0] + " (transistors)"
                    if label not in drivers:
                        drivers.append(label)
        elif kind in ("bipolar", "current"):
            weak.update(clusters.find(net) for net in roles["ends"])

    found = []
    for kind, roles, path in leaves:
        if kind != "cell":
            continue
        for net in roles["out"]:
            drivers = strong[clusters.find(net)]
            if len(drivers) > 1:
                found.append(f"net {net}: output of {path} shares it with {', '.join(d for d in drivers if not d.startswith(path + ' '))}")
        for net in roles["in"]:
            cluster = clusters.find(net)
            if cluster not in strong and cluster not in weak:
                found.append(f"net {net}: input of {path} ({roles['model']}) is undriven")
    return sorted(set(found))


def check_deck(text, subcircuits=None, cells=None):
    """Problems of a deck, flattened from its top level."""
    cells = cells or kit_cells()
    top, own = parse(text)
    known = dict(subcircuits if subcircuits is not None else library()) | own
    if not top:
        raise NetError("the deck has no top-level element")
    return problems(flatten(top, known, cells))


def check_subcircuits(text, subcircuits=None, cells=None):
    """Problems of each subcircuit in a file, its ports taken as driven from outside."""
    cells = cells or kit_cells()
    _, own = parse(text)
    if not own:
        raise NetError("the file holds no subcircuit")
    known = dict(subcircuits if subcircuits is not None else library()) | own
    found = []
    for name, (ports, elements) in own.items():
        leaves = flatten(elements, known, cells, name + ".", {port: port for port in ports})
        found += [f"{name}: {problem}" for problem in problems(leaves, ports)]
    return found


def main(argv=None):
    paths = [Path(path) for path in (sys.argv[1:] if argv is None else argv)]
    failed = 0
    for path in paths:
        text = path.read_text()
        found = check_subcircuits(text) if path.suffix == ".spice" else check_deck(text)
        print(f"{path}: {'clean' if not found else f'{len(found)} problems'}")
        for problem in found:
            print(f"  {problem}")
        failed += bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
