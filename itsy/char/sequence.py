import re
from dataclasses import dataclass, field
from pathlib import Path

from itsy import ItsyError
from itsy import waveform
from itsy.char import spice
from itsy.char.jobs import GROUND, MAX_STEP, OPTIONS, SUPPLY, TAIL, node, seconds

END_SHARE = 0.1  # an output ends right within this share of the swing from its rail
RELTOL = float(re.search(r"reltol=(\S+)", OPTIONS)[1])
RETRY_RELTOL = RELTOL / 10


@dataclass(frozen=True)
class Edge:
    time: float  # s, where the edge crosses half the swing
    slew: float  # s, 20 to 80 %
    rising: bool

    def shape(self):
        """(times, shares) of the edge, from the waveform of itsy.waveform stretched to its slew."""
        times = waveform.times(self.rising)
        middle = times[waveform.SHARES.index(0.5)]
        return [self.time + (time - middle) * self.slew for time in times], waveform.levels()

    @property
    def begins(self):
        return self.shape()[0][0]

    @property
    def ends(self):
        return self.shape()[0][-1]


@dataclass(frozen=True)
class Drive:
    """An input's level at the start, as a share of the supply, and its edges in turn."""

    start: int
    edges: tuple = ()

    def __post_init__(self):
        level = self.start
        for edge in self.edges:
            if edge.rising == bool(level):
                raise ItsyError(f"an input at {level} cannot take a {'rising' if edge.rising else 'falling'} edge")
            level = 1 - level
        if any(later.time <= earlier.time for earlier, later in zip(self.edges, self.edges[1:])):
            raise ItsyError("the edges of an input must come in order")

    @property
    def end(self):
        return (self.start + len(self.edges)) % 2

    def points(self, vdd):
        """PWL points. Edges that overlap add up, held between the rails, as a pulse narrower than its edges does."""
        if self.edges and self.edges[0].begins <= 0:
            raise ItsyError(f"an edge at {self.edges[0].time * 1e9:.4g} ns begins before the run")
        shapes = [edge.shape() for edge in self.edges]
        times = sorted({0.0, *(time for shape in shapes for time in shape[0])})
        points = []
        for time in times:
            share = self.start + sum((1 if edge.rising else -1) * _interpolate(time, *shape) for edge, shape in zip(self.edges, shapes))
            points.append((time, min(1.0, max(0.0, share)) * vdd))
        return points


def _interpolate(time, times, shares):
    if time <= times[0]:
        return shares[0]
    for (t0, s0), (t1, s1) in zip(zip(times, shares), zip(times[1:], shares[1:])):
        if time <= t1:
            return s0 + (s1 - s0) * (time - t0) / (t1 - t0)
    return shares[-1]


@dataclass
class Run:
    """One transient: the drive of every input, the load of every output, and what is measured."""

    drives: dict  # {input: Drive}
    loads: dict  # {output: pF}
    stop: float  # s
    measures: list = field(default_factory=list)  # ngspice meas lines, each naming its value
    may_fail: tuple = ()

    def names(self):
        return [line.split()[2].lower() for line in self.measures]


def circuit(spec, netlist, corner, seed=None):
    """The deck of a cell with a PWL source on each input and a capacitor on each output, which each run sets. With a
    seed it is one mismatch sample."""
    netlist = Path(netlist).resolve()
    ports = spice.subcircuit_ports(netlist, spec.name)
    pins = [*spec.inputs, *spec.outputs]
    if bad := [pin for pin in pins if not re.fullmatch(r"[A-Za-z]\w*", pin) or pin.upper() in (SUPPLY, GROUND)]:
        raise ItsyError(f"{spec.name}: pin names {', '.join(bad)} cannot be characterised")
    if {port.lower() for port in (*pins, SUPPLY, GROUND)} != {port.lower() for port in ports}:
        raise ItsyError(f"{netlist}: .subckt {spec.name} has ports {' '.join(ports)}, and the cell has {' '.join((*pins, SUPPLY, GROUND))}")
    lines = [f"* {spec.name} at {corner.name}", *spice.model_lines(corner, seed), OPTIONS, f'.include "{netlist}"',
             f"xdut {' '.join(map(node, ports))} {spec.name}",
             f"vpower {node(SUPPLY)} 0 {corner.vdd:g}", f"vground {node(GROUND)} 0 0"]
    lines += [f"vin_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in spec.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in spec.outputs]
    probes = [f"v({node(pin)})" for pin in pins] + ["i(vpower)", "i(vground)"] + [f"i(vin_{node(pin)})" for pin in spec.inputs]
    probes += [f"v(xdut.{net})" for net in spice.subcircuit_nodes(netlist, spec.name)]
    return lines + [f".save {' '.join(probes)}", ".end"]


def held_states(spec, netlist, corner, states):
    """A deck for one operating point of several copies of the cell, each held in a state by its inputs and by a
    .nodeset of every net at what a transient left it. states: [(levels {input: 0 or 1}, {net: volts})], where the
    nets are the cell's own (xdut.NET) and its outputs."""
    netlist = Path(netlist).resolve()
    ports = spice.subcircuit_ports(netlist, spec.name)
    lines = [f"* {spec.name} held in {len(states)} states at {corner.name}", *spice.model_lines(corner), OPTIONS, f'.include "{netlist}"']
    for k, (levels, nets) in enumerate(states):
        lines.append(f"xs{k} {' '.join(f's{k}_{node(port)}' for port in ports)} {spec.name}")
        lines += [f"vpower{k} s{k}_{node(SUPPLY)} 0 {corner.vdd:g}", f"vground{k} s{k}_{node(GROUND)} 0 0"]
        lines += [f"vin{k}_{node(pin)} s{k}_{node(pin)} 0 {level * corner.vdd:g}" for pin, level in levels.items()]
        lines += [f"vin{k}_{node(pin)} s{k}_{node(pin)} 0 0" for pin in spec.inputs if pin not in levels]
        for net, volts in nets.items():
            inner = net.removeprefix("xdut.")
            lines.append(f".nodeset v({f'xs{k}.{inner}' if net.startswith('xdut.') else f's{k}_{inner}'})={volts:.6g}")
    return lines + [".end"]


def commands(run, corner):
    lines = []
    for pin, drive in run.drives.items():
        points = " ".join(f"{time:.12g} {volts:.6g}" for time, volts in drive.points(corner.vdd))
        lines.append(f"alter @vin_{node(pin)}[pwl] = [ {points} ]")
    lines += [f"alter cload_{node(pin)} = {seconds(load * 1e-12)}" for pin, load in run.loads.items()]
    return lines + [*spice.limit_lines(run.stop, MAX_STEP), f"tran 1e-12 {seconds(run.stop)} 0 {seconds(MAX_STEP)}", *run.measures,
                    "destroy all"]


def measure(session, run, corner):
    """The run's values. ngspice can stop a transient on "Timestep too small" at an input's breakpoint by numerical
    chance (the first P to Q point of EPTSPC4_X1), so such a run is tried once more with a tighter reltol, and only then fails."""
    try:
        return session.ask(commands(run, corner), run.names(), run.may_fail)
    except ItsyError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return session.ask([f"option reltol={RETRY_RELTOL:g}", *commands(run, corner), f"option reltol={RELTOL:g}"], run.names(),
                       run.may_fail)


# Measures, each named; times in s

def crossing(name, pin, level, rising, after):
    """The first time that a pin crosses level in the given direction after a time."""
    return f"meas tran {name} when v({node(pin)})={level:.6g} {'rise' if rising else 'fall'}=1 td={seconds(after)}"


def value_at(name, pin, time):
    return f"meas tran {name} find v({node(pin)}) at={seconds(time)}"


def current_at(name, source, time):
    return f"meas tran {name} find i({source}) at={seconds(time)}"


def charge(name, source, begin, end):
    return f"meas tran {name} integ i({source}) from={seconds(begin)} to={seconds(end)}"


def extreme(name, pin, begin, end, highest):
    return f"meas tran {name} {'max' if highest else 'min'} v({node(pin)}) from={seconds(begin)} to={seconds(end)}"


def read_at(stop):
    """Where end values are read: just short of the stop time, which ngspice's last step may miss."""
    return stop - TAIL
