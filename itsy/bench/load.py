"""A reduced EPTSPC_X1 for the further latches of the pulse net, which keeps only what P sees of each one.

The reduced cell serves the timing of P only. It draws none of a latch's own data and clock current, so no energy
figure may come from a run that uses it."""
from dataclasses import dataclass

from itsy import ItsyError
from itsy.char import spice

CELL = "EPTSPC_X1"
PORTS = ("d", "p", "q", "vdd", "vss")
INNER = ("db", "x", "y", "n1", "n2")
KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# Levels that the tied D leaves on a further latch once P has pulsed, by D. We hold each of these nets at its rail
# with the devices that drive it dropped. x with D low and y with D high are dynamic in the whole cell, and we hold
# them too, because without the gates and junctions that load them their coupling to P would swing them far more
# than it does in the cell.
LEVELS = {
    1: {"vdd": 1, "vss": 0, "d": 1, "db": 0, "x": 1, "y": 0, "q": 1},
    0: {"vdd": 1, "vss": 0, "d": 0, "db": 1, "x": 0, "y": 1, "q": 0},
}


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: tuple

    @property
    def channel(self):
        return (self.drain, self.source)

    def conducts(self, levels):
        return levels[self.gate] == (1 if KINDS[self.model] == "n" else 0)


@dataclass(frozen=True)
class Capacitor:
    name: str
    ends: tuple
    value: str


@dataclass
class Cell:
    source: str
    devices: list
    capacitors: list


def read(path, name=CELL):
    """EPTSPC_X1 from a netlist, checked against what the reduction needs."""
    ports = [port.lower() for port in spice.subcircuit_ports(path, name)]
    if sorted(ports) != sorted(PORTS):
        raise ItsyError(f"{path}: {name} has ports {' '.join(ports)}, where the reduced load needs {' '.join(PORTS)}")
    cell = Cell(f"{name} in {path}", [], [])
    for number, words in spice.subcircuit_statements(path, name):
        kind = words[0][0].lower()
        if kind in "xm":
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) != 5 or plain[4].lower() not in KINDS:
                raise ItsyError(f"{path}:{number}: {words[0]} is not a four-terminal {' or '.join(KINDS)}")
            drain, gate, source, bulk = (net.lower() for net in plain[:4])
            cell.devices.append(Device(words[0], drain, gate, source, bulk, plain[4].lower(),
                                       tuple(word for word in words[1:] if "=" in word)))
        elif kind == "c" and len(words) == 4:
            cell.capacitors.append(Capacitor(words[0], (words[1].lower(), words[2].lower()), words[3]))
        else:
            raise ItsyError(f"{path}:{number}: {words[0]} is neither a transistor nor a two-terminal capacitor, "
                            "and the reduced load knows no other element")

    nets = {net for device in cell.devices for net in (device.drain, device.gate, device.source, device.bulk)}
    nets |= {net for capacitor in cell.capacitors for net in capacitor.ends}
    if unknown := sorted(nets - set(PORTS) - set(INNER)):
        raise ItsyError(f"{cell.source}: nets {' '.join(unknown)} are not in the cell's schematic")
    if missing := sorted(set(INNER) - nets):
        raise ItsyError(f"{cell.source}: nets {' '.join(missing)} are missing")
    return cell


def driven(cell):
    """The two NMOS that P gates, from x to n1 and from y to n2."""
    found = [device for device in cell.devices if device.gate == "p"]
    channels = sorted(tuple(sorted(device.channel)) for device in found)
    if channels != [("n1", "x"), ("n2", "y")] or any(KINDS[device.model] != "n" or device.bulk != "vss" for device in found):
        shown = ", ".join(f"{device.name} ({device.model}, {' to '.join(device.channel)})" for device in found) or "nothing"
        raise ItsyError(f"{cell.source}: P gates {shown}, where the reduced load needs exactly two NMOS on VSS, "
                        "one from x to n1 and one from y to n2")
    return found


def settle(cell, levels):
    """Levels of n1 and n2, which lie between a device that P gates and the rest of the cell.

    A net that a conducting device joins to a rail is held there (n1 with D low, n2 with D high). One that every
    other device leaves isolated floats (None) on its own capacitors, as it does in the cell, where P charges it to
    about a threshold below VDD. Neither rail would do there: at VSS the device would conduct from VDD while P is
    high, and at VDD it would form no channel."""
    levels = dict(levels)
    for net in ("n1", "n2"):
        others = [device for device in cell.devices if device.gate != "p" and net in device.channel]
        if not others:
            raise ItsyError(f"{cell.source}: no device but the one that P gates reaches {net}")
        reached = set()
        for device in others:
            if device.gate not in levels:
                raise ItsyError(f"{cell.source}: the gate of {device.name} is on {device.gate}, which has no level")
            if device.conducts(levels):
                far = device.source if device.drain == net else device.drain
                if far not in levels:
                    raise ItsyError(f"{cell.source}: {device.name} joins {net} to {far}, which has no level")
                reached.add(levels[far])
        if len(reached) > 1:
            raise ItsyError(f"{cell.source}: {net} is joined to both rails with D tied {levels['d']}")
        levels[net] = reached.pop() if reached else None
    return levels


def subcircuit(cell, tied):
    """The lines of the reduced cell with D tied to tied (0 or 1), ports P, VDD and VSS."""
    levels = settle(cell, LEVELS[tied])

    def node(net):
        if net == "p":
            return "P"
        if levels.get(net) is None:
            return net
        return "VDD" if levels[net] else "VSS"

    name = reduced_name(tied)
    lines = [f".subckt {name} P VDD VSS"]
    for device in driven(cell):
        nets = (node(device.drain), "P", node(device.source), node(device.bulk))
        lines.append(" ".join([device.name, *nets, device.model, *device.parameters]))
    kept = {"p"} | {net for net, level in levels.items() if level is None}
    for capacitor in cell.capacitors:
        ends = [node(net) for net in capacitor.ends]
        if kept & set(capacitor.ends) and ends[0] != ends[1]:
            lines.append(f"{capacitor.name} {ends[0]} {ends[1]} {capacitor.value}")
    return lines + [f".ends {name}"]


def reduced_name(tied):
    return f"{CELL}_LOAD_D{tied}"


def subcircuits(path):
    """Both reduced cells, built from the EPTSPC_X1 of the netlist that the bench was handed."""
    cell = read(path)
    return subcircuit(cell, 1) + subcircuit(cell, 0)
