import string
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError, block, cells, spef, waveform
from itsy.bench import load
from itsy.char import spice

# P at the bench's own latch, the farthest of the pulse net
FAR = "pfar"
Q_LOAD = 3e-15  # F, one INV_X1 input (2.94 fF in its typical Liberty)
SPEF = Path("build/block/regbank32.spef")

CLK_SLEW = 0.05  # ns, 20 to 80 %
D_SLEW = 0.05
HALF_PERIOD = 2e-9  # s, a 250 MHz clock
FIRST_EDGE = 2e-9  # s, half-supply time of the first CLK edge, which rises
MAX_STEP = 5e-12

PGEN_EDGES = 8
PGEN_STOP = FIRST_EDGE + PGEN_EDGES * HALF_PERIOD


def liberty_file(pattern, corner):
    """The Liberty file of a corner, from a pattern in which {corner} stands for the corner's name."""
    try:
        fields = [field for _, field, _, _ in string.Formatter().parse(str(pattern)) if field is not None]
        if unknown := [field for field in fields if field != "corner"]:
            raise ItsyError(f"the Liberty pattern {pattern} holds {{{unknown[0]}}}, and {{corner}} is the only field it may hold")
        return Path(str(pattern).format(corner=corner))
    except ValueError as error:
        raise ItsyError(f"the Liberty pattern {pattern} is garbled: {error}") from None


# Retention: two captures, the second at CAPTURE, then the clock stops. A switched D moves at the cell's Liberty
# hold after it.
CAPTURE = 5e-9
SETTLE = 0.5e-9  # Q is judged from CAPTURE + SETTLE on
WINDOW = 200e-9  # judged up to CAPTURE + WINDOW; a case that never fails reports the whole window
RETENTION_PULSE = 0.4e-9  # s, high time of P at half supply in the EPTSPC_X1 cases
RETENTION_STEP = 50e-12


def instance(name, cell_ports, cell, connections):
    """An X line, with the nets of connections (by port name, any case) in the order of cell_ports."""
    given = {port.lower(): net for port, net in connections.items()}
    if set(given) != {port.lower() for port in cell_ports}:
        raise ItsyError(f"{cell} has ports {' '.join(cell_ports)}, and the bench connects {' '.join(connections)}")
    return f"{name} {' '.join(given[port.lower()] for port in cell_ports)} {cell}"


@dataclass(frozen=True)
class Edge:
    centre: float  # s, where the edge passes half of its swing
    rising: bool
    slew: float  # ns, 20 to 80 %


def shape(edge):
    """Breakpoints (time, share of the swing done) of one edge, from the kit-shaped waveform of the characteriser."""
    times = waveform.times(edge.rising)
    half = waveform.levels().index(0.5)
    start = edge.centre - times[half] * edge.slew * 1e-9
    return [(start + time * edge.slew * 1e-9, share) for time, share in zip(times, waveform.levels())]


def normalised(edges, initial):
    """Breakpoints (time, level from 0 to 1) of a signal that starts at initial and makes each edge in turn.

    Edges may overlap, as a narrow data pulse's do: the signal is their sum, which is exact because every edge is
    linear between its own breakpoints."""
    edges = sorted(edges, key=lambda edge: edge.centre)
    level = initial
    for edge in edges:
        if edge.rising == bool(level):
            raise ItsyError(f"the edge at {edge.centre * 1e9:.4g} ns {'rises' if edge.rising else 'falls'} from a "
                            f"level that is already {'high' if level else 'low'}")
        level = int(edge.rising)
    shapes = [shape(edge) for edge in edges]
    times = sorted({time for points in shapes for time, _ in points} | {0.0})
    if times[0] < 0:
        raise ItsyError(f"an edge starts before the run, at {times[0] * 1e9:.4g} ns")

    def done(points, when):
        if when <= points[0][0]:
            return 0.0
        for (t0, s0), (t1, s1) in zip(points, points[1:]):
            if when <= t1:
                return s0 + (s1 - s0) * (when - t0) / (t1 - t0)
        return 1.0

    found = []
    for when in times:
        value = initial + sum((1 if edge.rising else -1) * done(points, when) for edge, points in zip(edges, shapes))
        found.append((when, min(1.0, max(0.0, value))))
    return found


def source(name, node, points):
    """A PWL source from 0 to 1 V on node_n, and node driven at vdd times that level."""
    pairs = [f"{time:.9g} {level:.6g}" for time, level in points]
    rows = [" ".join(pairs[at:at + 8]) for at in range(0, len(pairs), 8)]
    return [f"v{name} {node}_n 0 pwl(", *(f"+ {row}" for row in rows), "+ )", f"e{name} {node} 0 {node}_n 0 {{vdd}}"]


def clock_edges(count, first=FIRST_EDGE, half_period=HALF_PERIOD, slew=CLK_SLEW, rising=True):
    return [Edge(first + k * half_period, rising == (k % 2 == 0), slew) for k in range(count)]


def pulse_network(spef_path, liberty_path):
    """The routed bank's pulse net, with the P pin capacitance of EPTSPC_X1 in that Liberty at each latch for the
    Elmore delays."""
    return block.pulse_network(spef_path, liberty_path)[0]


def describe(network, spef_path):
    far = network.far
    nearest = min(network.delays[pin.node] for pin in network.latches)
    return (f"# {far.instance} is the farthest of {len(network.latches)} latches on the pulse net of {spef_path}, with an "
            f"Elmore delay of {network.delays[far.node] * 1e12:.2f} ps (the nearest {nearest * 1e12:.2f} ps)")


def pulse_net(network, pgen_ports, latch_ports, clock="clk", data="d", output="q", reduced=None, generator="PGEN_DE",
              far_cell="EPTSPC_X1", far_pins=None, far_ports=None):
    """The generator (PGEN_DE or PGEN_SE) at the bank's PGEN_DE, the routed RC network of the pulse net and an
    EPTSPC_X1 at each of its latch pins, the bench's own at the farthest one by Elmore delay. far_cell, with its
    ports far_ports and its data and output pins on the nets of far_pins, takes the farthest pin in place of the
    bench's EPTSPC_X1, each of its outputs loaded as Q.

    The further latches hold fixed data, taken nearest first and tied high and low in turn, so that P sees both
    states of their inputs. Their data must not switch with the bench's own: with all 32 bits switching together,
    D's coupling moved the fall of P by 11 ps at the slow corner, and D could no longer be placed against it.
    reduced, the lines of load.subcircuits, puts the reduced cell in place of each further latch."""
    far = network.far
    far_pins = far_pins or {"D": data, "Q": output}
    outputs = [far_pins[pin] for pin in cells.get(far_cell).SPEC.outputs]

    # Mismatch is drawn in the order of the instances, so the generator and the bench's own latch come first. Their
    # draws for a seed then stay the same whatever load the further latches are given.
    lines = [instance("xpgen", pgen_ports, generator, {"CLK": clock, "P": "p0", "VDD": "vdd", "VSS": "0"}),
             instance(f"x{far.instance}", far_ports or latch_ports, far_cell, {**far_pins, "P": FAR, "VDD": "vdd", "VSS": "0"})]
    lines += spef.spice_lines(network.net, {network.driver.node: "p0", far.node: FAR})
    further = sorted((pin for pin in network.latches if pin != far), key=lambda pin: (network.delays[pin.node], pin.node))
    lines += reduced or []
    for tap, pin in enumerate(further, 1):
        tied = tap % 2
        if reduced:
            lines.append(f"x{pin.instance} {spef.spice_node(pin.node)} vdd 0 {load.reduced_name(tied)}")
            continue
        latch = {"D": "vdd" if tied else "0", "P": spef.spice_node(pin.node), "Q": f"q_{pin.instance}", "VDD": "vdd", "VSS": "0"}
        lines.append(instance(f"x{pin.instance}", latch_ports, "EPTSPC_X1", latch))
    return lines + [f"c{net} {net} 0 {Q_LOAD:.6g}" for net in outputs]


def transient(stop, step=MAX_STEP):
    return f"tran 1e-12 {stop:.6g} 0 {step:.6g}"


def control(stop, vectors, data_file, step=MAX_STEP):
    return [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", *spice.limit_lines(stop, step), transient(stop, step),
            f"wrdata {data_file} {' '.join(f'v({vector})' for vector in vectors)}", "quit", ".endc", ".end"]


# retention

@dataclass(frozen=True)
class Case:
    cell: str
    stop: str  # what the clock does after the last capture
    stored: int
    switched: bool  # D moves to the other value after the capture
    bit: int = None  # of a multi-bit cell, whose bits share one instance and its clock

    @property
    def name(self):
        prefix = {"EPTSPC_X1": "ep", "EPTSPC4_X1": f"ep4_{self.bit}"}.get(self.cell, "de")
        return f"{prefix}_{self.stop.replace(' ', '_').lower()}_{self.stored}_{'switched' if self.switched else 'held'}"

    @property
    def instance(self):
        """The instance that holds the case, and for a multi-bit cell its other bits too."""
        if self.bit is None:
            return self.name
        return f"ep4_{self.stop.replace(' ', '_').lower()}_{'switched' if self.switched else 'held'}"

    @property
    def output(self):
        return f"q_{self.name}"

    @property
    def clock(self):
        return f"c_{self.instance}"

    @property
    def data(self):
        return f"d_{self.name}"

    @property
    def pins(self):
        """The case's data and output pins of its cell."""
        return ("D", "Q") if self.bit is None else (f"D{self.bit}", f"Q{self.bit}")

    def describe(self):
        bit = "" if self.bit is None else f" bit {self.bit}"
        return f"{self.cell}{bit}, {self.stop}, stored {self.stored}, D {'switched' if self.switched else 'held'}"


# EPTSPC4_X1 holds 0 in its even bits and 1 in its odd ones, so every bit sits beside the other value; in the
# switched instance neighbouring D pins leave their values in opposite directions at once.
RETENTION_CASES = tuple(Case(cell, stop, stored, switched)
                        for cell, stop in (("EPTSPC_X1", "P low"), ("DETSPC_X1", "CLK high"), ("DETSPC_X1", "CLK low"))
                        for stored in (0, 1) for switched in (False, True)) + tuple(
    Case("EPTSPC4_X1", "P low", bit % 2, switched, bit) for switched in (False, True) for bit in range(4))


def retention_clock(case):
    """Edges of P or CLK: two captures, the first of the other value and the last, at CAPTURE, of the stored one."""
    step = HALF_PERIOD
    if case.cell in ("EPTSPC_X1", "EPTSPC4_X1"):
        falls = (CAPTURE - step, CAPTURE)
        return [Edge(time, rising, CLK_SLEW) for fall in falls for time, rising in ((fall - RETENTION_PULSE, True), (fall, False))]
    count = 3 if case.stop == "CLK high" else 2
    return clock_edges(count, CAPTURE - (count - 1) * step)


def retention_data(case, switch=None, window=WINDOW):
    """D holds the other value until half a period before the last capture and then takes the stored one. In a
    switched case it leaves that value again switch seconds after the capture, before it when switch is negative."""
    other = 1 - case.stored
    arrive = Edge(CAPTURE - HALF_PERIOD / 2, bool(case.stored), D_SLEW)
    edges = [arrive]
    if case.switched:
        if switch is None:
            raise ItsyError(f"{case.describe()}: no time was given for D to switch")
        leave = Edge(CAPTURE + switch, bool(other), D_SLEW)
        if shape(leave)[0][0] < shape(arrive)[-1][0]:
            raise ItsyError(f"{case.describe()}: D would leave the stored value {switch * 1e12:.1f} ps from the capture, "
                            f"before it has settled there after arriving {HALF_PERIOD / 2 * 1e12:.0f} ps ahead of it")
        if switch >= window:
            raise ItsyError(f"{case.describe()}: D would switch {switch * 1e9:.4g} ns after the capture, after the "
                            f"{window * 1e9:g} ns window")
        edges.append(leave)
    return normalised(edges, other)


def retention_stop(window=WINDOW):
    return CAPTURE + window + SETTLE


def retention_vectors(cases):
    clocks = list(dict.fromkeys(case.clock for case in cases))
    return ["vdd", *clocks, *(net for case in cases for net in (case.data, case.output))]


def retention_circuit(cases, switches, cell_ports, window=WINDOW):
    """Sources, cells and Q loads of the cases. switches gives each switched case's D edge in s after the capture,
    and cell_ports each cell's ports in the netlist's order. The bits of a multi-bit cell share its instance."""
    lines, instances = [], {}
    for case in cases:
        if case.cell not in cell_ports:
            raise ItsyError(f"no ports are given for {case.cell}")
        instances.setdefault(case.instance, []).append(case)
    for name, members in instances.items():
        first = members[0]
        pin = "CLK" if first.cell == "DETSPC_X1" else "P"
        connections = {pin: first.clock, "VDD": "vdd", "VSS": "0"}
        lines += source(first.clock, first.clock, normalised(retention_clock(first), 0))
        for case in members:
            lines += source(case.data, case.data, retention_data(case, switches.get(case), window))
            connections |= dict(zip(case.pins, (case.data, case.output)))
            lines.append(f"c{case.output} {case.output} 0 {Q_LOAD:.6g}")
        lines.append(instance(f"x_{name}", cell_ports[first.cell], first.cell, connections))
    return lines


def retention_deck(cases, switches, cell_ports, window=WINDOW, step=RETENTION_STEP, data_file="waves.txt"):
    """The supply, the circuit and its run, to follow a title and the models and cells."""
    lines = ["vvdd vdd 0 {vdd}", *retention_circuit(cases, switches, cell_ports, window)]
    return "\n".join(lines + control(retention_stop(window), retention_vectors(cases), data_file, step)) + "\n"
