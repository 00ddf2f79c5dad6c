"""Parasitics of a routed block from its SPEF, and the RC network of its pulse net as the benches simulate it."""

import math
import re
from dataclasses import dataclass, field

from itsy import ItsyError, read_text

UNITS = {"*C_UNIT": {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}, "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}
HEADER = ("*SPEF", "*DESIGN", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW", "*DIVIDER", "*BUS_DELIMITER",
          "*T_UNIT", "*L_UNIT")

# The D_NET line's total may be rounded to six digits.
TOTAL_TOLERANCE = 1e-4

GENERATOR = ("PGEN_DE", "P")
LATCH = ("EPTSPC_X1", "P")


@dataclass(frozen=True)
class Pin:
    node: str  # instance and pin joined by the SPEF's delimiter, names mapped back
    instance: str
    pin: str
    direction: str
    cell: str


@dataclass
class Net:
    name: str
    total: float  # F, as its D_NET line gives it
    pins: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)  # (node, node of another net or None, F)
    resistors: list = field(default_factory=list)  # (node, node, ohm)
    delimiter: str = ":"

    def owns(self, node):
        return node == self.name or node.startswith(self.name + self.delimiter) or node in self.ports \
            or any(pin.node == node for pin in self.pins)

    @property
    def capacitance(self):
        return sum(farads for _, _, farads in self.capacitors)

    @property
    def resistance(self):
        return sum(ohms for _, _, ohms in self.resistors)


def _number(word, source, number):
    try:
        value = float(word)
    except ValueError:
        raise ItsyError(f"{source}:{number}: {word!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise ItsyError(f"{source}:{number}: {word!r} is not a finite value of zero or more")
    return value


def parse(text, source="SPEF"):
    """Every D_NET of a SPEF file with its pins, capacitors and resistors, in F and ohm. Anything that this reader does
    not know, such as an R_NET or a line outside its section, is an error."""
    lines = text.split("\n")
    if not lines[0].startswith("*SPEF"):
        raise ItsyError(f"{source}:1: not a SPEF file, which starts with *SPEF")
    names, units, nets = {}, {}, {}
    delimiter = ":"
    section, net = None, None

    def mapped(word, number):
        if not word.startswith("*"):
            return word
        index, _, rest = word.partition(delimiter)
        if index not in names:
            raise ItsyError(f"{source}:{number}: {index} is not in the NAME_MAP")
        return names[index] + (delimiter + rest if rest else "")

    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]

        # header
        if key in HEADER and net is None:
            continue
        if key == "*DELIMITER" and len(words) == 2:
            delimiter = words[1]
            continue
        if key in UNITS and net is None:
            if nets or key in units:
                raise ItsyError(f"{source}:{number}: {line.strip()!r} after {'a D_NET' if nets else f'a first {key}'}; "
                                f"the header gives each unit once")
            if len(words) != 3 or words[2].upper() not in UNITS[key]:
                raise ItsyError(f"{source}:{number}: {line.strip()!r} gives no unit that this reader knows")
            units[key] = _number(words[1], source, number) * UNITS[key][words[2].upper()]
            if units[key] == 0:
                raise ItsyError(f"{source}:{number}: {line.strip()!r} makes every value zero")
            continue
        if key in ("*NAME_MAP", "*PORTS") and net is None:
            section = key
            continue

        # nets
        if key == "*D_NET":
            if net is not None:
                raise ItsyError(f"{source}:{number}: D_NET {words[1:2]} starts before {net.name} has its *END")
            if missing := [name for name in UNITS if name not in units]:
                raise ItsyError(f"{source}:{number}: a D_NET before {' and '.join(missing)}")
            if len(words) != 3:
                raise ItsyError(f"{source}:{number}: a D_NET line needs a name and a total, not {line.strip()!r}")
            net = Net(mapped(words[1], number), _number(words[2], source, number) * units["*C_UNIT"], delimiter=delimiter)
            if net.name in nets:
                raise ItsyError(f"{source}:{number}: a second D_NET {net.name}")
            section = None
            continue
        if key in ("*CONN", "*CAP", "*RES") and net is not None:
            section = key
            continue
        if key == "*END" and net is not None:
            if abs(net.capacitance - net.total) > TOTAL_TOLERANCE * max(net.total, 1e-15):
                raise ItsyError(f"{source}:{number}: the capacitors of {net.name} add up to {net.capacitance * 1e15:.4f} fF, "
                                f"and its D_NET line gives {net.total * 1e15:.4f} fF")
            nets[net.name] = net
            net, section = None, None
            continue

        # lines of a section
        if section == "*NAME_MAP" and len(words) == 2 and key.startswith("*"):
            names[key] = words[1]
        elif section == "*PORTS" and len(words) >= 2 and words[1] in "IOB":
            pass
        elif section == "*CONN" and key in ("*I", "*P") and len(words) >= 3:
            node, direction = mapped(words[1], number), words[2]
            if key == "*P":
                net.ports.append(node)
                continue
            cell = words[words.index("*D") + 1] if "*D" in words[:-1] else None
            instance, _, pin = node.rpartition(delimiter)
            if not instance or cell is None:
                raise ItsyError(f"{source}:{number}: the pin {node} of {net.name} needs an instance, a pin and a cell (*D)")
            net.pins.append(Pin(node, instance, pin, direction, cell))
        elif section == "*CAP" and len(words) in (3, 4):
            farads = _number(words[-1], source, number) * units["*C_UNIT"]
            node, other = mapped(words[1], number), mapped(words[2], number) if len(words) == 4 else None
            if other is not None and not net.owns(node):
                node, other = other, node
            if not net.owns(node) or other is not None and net.owns(other):
                raise ItsyError(f"{source}:{number}: a capacitor of {net.name} needs one node of its own, and has "
                                f"{' and '.join(word for word in (node, other) if word)}")
            net.capacitors.append((node, other, farads))
        elif section == "*RES" and len(words) == 4:
            net.resistors.append((mapped(words[1], number), mapped(words[2], number), _number(words[3], source, number) * units["*R_UNIT"]))
        else:
            raise ItsyError(f"{source}:{number}: unreadable line {line.strip()[:60]!r}")
    if net is not None:
        raise ItsyError(f"{source}: the D_NET {net.name} has no *END")
    if not nets:
        raise ItsyError(f"{source}: no D_NET")
    return nets


def read(path):
    try:
        text = read_text(path)
    except OSError as error:
        raise ItsyError(f"cannot read {path}: {error.strerror}; run make block first") from None
    return parse(text, str(path))


def pin_count(pins):
    counts = {}
    for pin in pins:
        kind = f"{pin.cell} {pin.pin} ({pin.direction})"
        counts[kind] = counts.get(kind, 0) + 1
    return ", ".join(f"{count} {kind}" for kind, count in sorted(counts.items())) or "no pin"


@dataclass
class PulseNet:
    """The pulse net of the bank: PGEN_DE's P driving the P pins of its latches, with the Elmore delay of each."""

    net: Net
    driver: Pin
    latches: list
    delays: dict  # latch pin node to s

    @property
    def far(self):
        """The latch with the largest Elmore delay from the driver. Equal delays go to the first name."""
        return min(self.latches, key=lambda pin: (-self.delays[pin.node], pin.node))


def pulse_net(nets, name, bits, pin_capacitance, source="SPEF"):
    """The pulse net name of nets, which must join one PGEN_DE P to bits EPTSPC_X1 P pins and to nothing else.
    pin_capacitance (F) is added at each latch pin for the Elmore delays."""
    if name not in nets:
        raise ItsyError(f"{source}: no net {name}; it has {len(nets)} others")
    net = nets[name]
    drivers = [pin for pin in net.pins if (pin.cell, pin.pin, pin.direction) == (*GENERATOR, "O")]
    latches = [pin for pin in net.pins if (pin.cell, pin.pin, pin.direction) == (*LATCH, "I")]
    if len(drivers) != 1 or len(latches) != bits or len(net.pins) != 1 + bits or net.ports:
        ports = f" and the ports {', '.join(net.ports)}" if net.ports else ""
        raise ItsyError(f"{source}: the pulse net {name} joins {pin_count(net.pins)}{ports}, where it should join "
                        f"one {' '.join(GENERATOR)} (O) and {bits} {' '.join(LATCH)} (I) only")
    loads = {pin.node: pin_capacitance for pin in latches}
    return PulseNet(net, drivers[0], latches, elmore(net, drivers[0].node, loads, source))


def tree(net, root, source="SPEF"):
    """The nodes of a net in order from root, and each one's parent and resistor to it. The resistors must form a
    tree that reaches every pin and capacitor."""
    inside = {root, *(pin.node for pin in net.pins)} | {node for a, b, _ in net.resistors for node in (a, b)}
    inside |= {node for node, _, _ in net.capacitors}
    joined = {}
    for index, (a, b, ohms) in enumerate(net.resistors):
        joined.setdefault(a, []).append((index, b, ohms))
        joined.setdefault(b, []).append((index, a, ohms))
    parent, order, used = {root: (None, 0.0)}, [root], set()
    for node in order:
        for index, other, ohms in joined.get(node, []):
            if index in used:
                continue
            used.add(index)
            if other in parent:
                raise ItsyError(f"{source}: the resistors of {net.name} form a loop through {other}, so it is no tree")
            parent[other] = (node, ohms)
            order.append(other)
    if unreached := sorted(inside - set(parent)):
        raise ItsyError(f"{source}: {', '.join(unreached[:4])} of {net.name} cannot be reached from {root}")
    return order, parent


def elmore(net, root, loads, source="SPEF"):
    """Elmore delay (s) from root to every node of a net. Capacitors to other nets count as grounded, and loads adds
    capacitance (F) at some nodes."""
    order, parent = tree(net, root, source)
    downstream = {node: loads.get(node, 0.0) for node in order}
    for node, _, farads in net.capacitors:
        downstream[node] += farads
    for node in reversed(order[1:]):
        downstream[parent[node][0]] += downstream[node]
    delay = {root: 0.0}
    for node in order[1:]:
        above, ohms = parent[node]
        delay[node] = delay[above] + ohms * downstream[node]
    return delay


def resistance_from(net, root, source="SPEF"):
    """ohm from root to every node of a net along its tree."""
    order, parent = tree(net, root, source)
    found = {root: 0.0}
    for node in order[1:]:
        above, ohms = parent[node]
        found[node] = found[above] + ohms
    return found


def spice_node(node):
    return "p_" + re.sub(r"[^A-Za-z0-9_]", "_", node)


def spice_lines(net, nodes):
    """Resistors and capacitors of a net, each capacitor to another net tied to ground. nodes names the SPICE node
    of some of the net's nodes, and the others take spice_node."""
    names = {}

    def name(node):
        found = nodes.get(node) or spice_node(node)
        if names.setdefault(found, node) != node:
            raise ItsyError(f"{net.name}: {node} and {names[found]} would both be the SPICE node {found}")
        return found

    lines = [f"r{net.name}_{index} {name(a)} {name(b)} {ohms:.6g}" for index, (a, b, ohms) in enumerate(net.resistors, 1)]
    lines += [f"c{net.name}_{index} {name(node)} 0 {farads:.6g}" for index, (node, _, farads) in enumerate(net.capacitors, 1) if farads > 0]
    return lines
