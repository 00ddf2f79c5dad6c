import re
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError
from itsy import waveform
from itsy.char import logic, spice
from itsy.views.liberty import Table

# Denser at the light end than the kit's template, where an X1 cell's fan-out loads and slews lie
SLEWS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.5, 1.2)  # ns
LOADS = (0.001, 0.004, 0.01, 0.02, 0.045, 0.1, 0.25)  # pF
SUPPLY, GROUND = "VDD", "VSS"

START = 10e-12  # s, where each input edge begins
MAX_STEP = 5e-12
SETTLE_TIME = 2e-9  # s after the input edge, plus SETTLE_PER_FARAD times the load
SETTLE_PER_FARAD = 4e4
# Values at the end of a run are read this much before its stop time, which ngspice's last step may miss by rounding.
TAIL = 1e-12
SETTLED = 0.01  # share of the supply that an output may lie off its rail at the end of a run
OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 noinit"
EDGES = ("fall", "rise")
ARC_VALUES = ("delay", "transition", "qvdd", "qvss", "ivdd", "ivss", "vend")


# A pulse generator's output stage is about eight times an X1 inverter, and a heavier load than this squeezes the
# pulse below full swing at every corner, so its tables stop there. A CLK edge slower than 0.2 ns eats into the
# chain delay, and at 1.2 ns and 0.15 pF the pulse after a falling edge of CLK peaks near half supply at the fast
# corner, so a pulse generator's CLK pin has its own slews and that bound for max_transition.
PULSE_LOADS = (0.005, 0.01, 0.02, 0.04, 0.07, 0.1, 0.15)  # pF
PULSE_SLEWS = (0.01, 0.025, 0.05, 0.075, 0.1, 0.15, 0.2)  # ns


@dataclass(frozen=True)
class Grid:
    slews: tuple = SLEWS
    loads: tuple = LOADS
    pulse_loads: tuple = PULSE_LOADS
    pulse_slews: tuple = PULSE_SLEWS


@dataclass
class Job:
    """One ngspice process: one table set of one arc, or the pin capacitances and leakage, of one cell at one corner."""

    cell: str
    name: str
    folder: Path
    deck: str
    expected: dict  # {block mark: names of the values that it prints}
    analyses: int
    arc: logic.Arc = None
    edge: int = None
    drive: object = None  # for a session: a function of the open session that returns the job's result
    weight: float = 0  # a rough cost, so that the longest jobs start first
    cpu: float = 0  # s of user and system time of its process, once it has run
    shape: waveform.Shape = waveform.FO4  # of its input edges
    corner: str = ""


def seconds(value):
    return f"{value:.9g}"


def window(slew, load, shape=waveform.FO4):
    """The length of a run, in seconds, for an input slew in ns and a load in pF."""
    edge = max(shape.length(True), shape.length(False))
    return START + edge * slew * 1e-9 + SETTLE_TIME + SETTLE_PER_FARAD * load * 1e-12


def node(port):
    return port.lower()


def circuit(spec, netlist, corner, shape=waveform.FO4):
    """The deck up to its .control block: models, the cell, its supplies, a ramp source on each input and a load on each output."""
    netlist = Path(netlist).resolve()
    ports = spice.subcircuit_ports(netlist, spec.name)
    pins = [*spec.inputs, *spec.outputs]
    if bad := [pin for pin in pins if not re.fullmatch(r"[A-Za-z]\w*", pin) or pin.upper() in (SUPPLY, GROUND)]:
        raise ItsyError(f"{spec.name}: pin names {', '.join(bad)} cannot be characterised")
    wanted, given = {port.lower() for port in (*pins, SUPPLY, GROUND)}, {port.lower() for port in ports}
    if wanted != given:
        raise ItsyError(f"{netlist}: .subckt {spec.name} has ports {' '.join(ports)}, and the cell has {' '.join((*pins, SUPPLY, GROUND))}")
    points = range(len(shape.shares))
    parameters = ["slew=1e-11", *(f"p_{node(pin)}_{end}=0" for pin in spec.inputs for end in (0, 1)),
                  *(f"w_{node(pin)}_{k}={time:g}" for pin in spec.inputs for k, time in zip(points, shape.times(True))),
                  *(f"load_{node(pin)}=1e-15" for pin in spec.outputs)]
    lines = [f"* {spec.name} at {corner.name}", *spice.model_lines(corner), OPTIONS, f'.include "{netlist}"',
             f".param supply={corner.vdd:g} start={seconds(START)} " + " ".join(parameters),
             f"xdut {' '.join(map(node, ports))} {spec.name}",
             f"vpower {node(SUPPLY)} 0 {{supply}}", f"vground {node(GROUND)} 0 0"]
    # Each input edge follows its shape, stretched to the slew
    for pin in map(node, spec.inputs):
        breakpoints = " ".join(f"{{start + w_{pin}_{k} * slew}} {{p_{pin}_0 + {share:g} * (p_{pin}_1 - p_{pin}_0)}}"
                               for k, share in zip(points, shape.levels()))
        lines.append(f"vin_{pin} {pin} 0 pwl(0 {{p_{pin}_0}} {breakpoints})")
    lines += [f"cload_{pin} {pin} 0 {{load_{pin}}}" for pin in map(node, spec.outputs)]
    probes = [f"v({node(pin)})" for pin in pins] + ["i(vpower)", "i(vground)"] + [f"i(vin_{node(pin)})" for pin in spec.inputs]
    return lines + [f".save {' '.join(probes)}"]


def settings(spec, corner, slew, loads, levels, shape=waveform.FO4):
    """alterparam lines for one run: slew in ns, {output: load in pF}, {input: (start level, end level)}."""
    lines = [f"alterparam slew={seconds(slew * 1e-9)}"]
    lines += [f"alterparam load_{node(pin)}={seconds(loads[pin] * 1e-12)}" for pin in spec.outputs]
    for pin in spec.inputs:
        start, end = levels[pin]
        for k, level in enumerate((start, end)):
            lines.append(f"alterparam p_{node(pin)}_{k}={level * corner.vdd:g}")
        if start != end:
            lines += [f"alterparam w_{node(pin)}_{k}={time:g}" for k, time in enumerate(shape.times(end > start))]
    return lines + ["reset"]


def transient(stop):
    return f"tran 1e-12 {seconds(stop)} 0 {seconds(MAX_STEP)}"


def arc_job(spec, netlist, corner, arc, edge, folder, grid, shape=waveform.FO4):
    """The delay, transition and energy of one output edge over the grid, at every side state that lets the arc switch."""
    input_edge = arc.input_edge(edge)
    half, pin, related = corner.vdd / 2, node(arc.pin), node(arc.related)
    lower, upper = 0.2 * corner.vdd, 0.8 * corner.vdd
    word, related_word = EDGES[edge], EDGES[input_edge]
    first, second = (lower, upper) if edge else (upper, lower)
    control, expected = [], {}
    for k, side in enumerate(arc.sides):
        levels = {other: (level, level) for other, level in side} | {arc.related: (1 - input_edge, input_edge)}
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                stop, mark = window(slew, load, shape), f"{k}.{i}.{j}"
                expected[mark] = ARC_VALUES
                loads = {other: load if other == arc.pin else grid.loads[0] for other in spec.outputs}
                control += settings(spec, corner, slew, loads, levels, shape) + [*spice.limit_lines(stop, MAX_STEP), transient(stop),
                                                                                 f"echo ITSY {mark}"]
                control += [
                    f"meas tran delay trig v({related}) val={half:g} {related_word}=1 targ v({pin}) val={half:g} {word}=1",
                    f"meas tran transition trig v({pin}) val={first:g} {word}=1 targ v({pin}) val={second:g} {word}=1",
                    f"meas tran qvdd integ i(vpower) from=0 to={seconds(stop)}",
                    f"meas tran qvss integ i(vground) from=0 to={seconds(stop)}",
                    f"meas tran ivdd find i(vpower) at={seconds(stop - TAIL)}",
                    f"meas tran ivss find i(vground) at={seconds(stop - TAIL)}",
                    f"meas tran vend find v({pin}) at={seconds(stop - TAIL)}",
                    "destroy all"]
    deck = circuit(spec, netlist, corner, shape) + [".control", *control, "echo ITSY done", "quit", ".endc", ".end"]
    name = f"{arc.related}_{arc.pin}_{EDGES[edge]}"
    return Job(spec.name, name, Path(folder) / name, "\n".join(deck) + "\n", expected, len(expected), arc, edge, shape=shape)


def pin_job(spec, netlist, corner, arcs, folder, grid, shape=waveform.FO4):
    """Input capacitance from a rising and a falling edge at the grid's first point, and leakage in every input state."""
    slew, load = grid.slews[0], grid.loads[0]
    loads = dict.fromkeys(spec.outputs, load)
    stop, control, expected = window(slew, load, shape), [], {}
    for pin in spec.inputs:
        side = next((dict(arc.sides[0]) for arc in arcs if arc.related == pin), {})
        for edge in (1, 0):
            mark = f"cap.{pin}.{EDGES[edge]}"
            levels = {other: (side.get(other, 0),) * 2 for other in spec.inputs} | {pin: (1 - edge, edge)}
            expected[mark] = ("qin", "iin")
            control += settings(spec, corner, slew, loads, levels, shape) + [*spice.limit_lines(stop, MAX_STEP), transient(stop),
                                                                             f"echo ITSY {mark}"]
            control += [f"meas tran qin integ i(vin_{node(pin)}) from=0 to={seconds(stop)}",
                        f"meas tran iin find i(vin_{node(pin)}) at={seconds(stop - TAIL)}", "destroy all"]
    for k, (_, state) in enumerate(logic.states(spec.inputs)):
        mark = f"leak.{k}"
        expected[mark] = ("leak",)
        drawn = [f"{corner.vdd:g} * i(vpower)"] + [f"{level * corner.vdd:g} * i(vin_{node(pin)})" for pin, level in state.items()]
        control += settings(spec, corner, slew, loads, {pin: (level, level) for pin, level in state.items()}, shape)
        control += ["op", f"echo ITSY {mark}", f"let leak = -({' + '.join(drawn)})", "print leak", "destroy all"]
    deck = circuit(spec, netlist, corner, shape) + [".control", *control, "echo ITSY done", "quit", ".endc", ".end"]
    return Job(spec.name, "pins", Path(folder) / "pins", "\n".join(deck) + "\n", expected, len(expected), shape=shape)


def jobs(spec, netlist, corner, folder, grid=Grid(), shape=waveform.FO4):
    """The jobs of one cell at one corner, with the cell's arcs, each input edge of the given shape."""
    if spec.kind in ("tap", "fill"):
        return [], []
    if spec.kind != "combinational":
        raise ItsyError(f"{spec.name}: characterisation of {spec.kind} cells is not written")
    arcs = logic.arcs(spec.inputs, spec.functions)
    found = [arc_job(spec, netlist, corner, arc, edge, folder, grid, shape) for arc in arcs for edge in (1, 0)]
    return found + [pin_job(spec, netlist, corner, arcs, folder, grid, shape)], arcs


# Results

def arc_tables(job, values, corner, grid):
    """(delay, transition, energy) tables of an arc job, in ns and pJ. At each point the slowest side state gives all three."""
    rails = corner.vdd * job.edge
    delays, transitions, energies = [], [], []
    for i, slew in enumerate(grid.slews):
        rows = [[], [], []]
        for j, load in enumerate(grid.loads):
            stop, worst = window(slew, load, job.shape), None
            for k in range(len(job.arc.sides)):
                point = values[f"{k}.{i}.{j}"]
                if abs(point["vend"] - rails) > SETTLED * corner.vdd:
                    raise ItsyError(f"{job.folder}: {job.arc.pin} ends at {point['vend']:.4g} V, not within {SETTLED:.0%} of {rails:g} V, "
                                    f"{stop * 1e9:.3g} ns into the run at slew {slew} ns and load {load} pF")
                if worst is None or point["delay"] > worst["delay"]:
                    worst = point
            # Each edge takes the mean of what VDD gives and VSS takes back, less leakage and half the load's CV^2,
            # so that rise and fall share the cell's own energy and add up to what the supplies give beyond the load's.
            supplied = -worst["qvdd"] + worst["ivdd"] * stop
            returned = worst["qvss"] - worst["ivss"] * stop
            energy = corner.vdd * (supplied + returned) / 2 - load * 1e-12 * corner.vdd ** 2 / 2
            for row, value in zip(rows, (worst["delay"] * 1e9, worst["transition"] * 1e9, energy * 1e12)):
                row.append(value)
        for table, row in zip((delays, transitions, energies), rows):
            table.append(tuple(row))
    return tuple(Table(grid.slews, grid.loads, tuple(table)) for table in (delays, transitions, energies))


def pin_results(job, values, spec, corner, grid):
    """({input: (rise capacitance, fall capacitance) in pF}, {when: leakage in pW})."""
    stop = window(grid.slews[0], grid.loads[0], job.shape)
    capacitances = {}
    for pin in spec.inputs:
        rise, fall = (abs(values[f"cap.{pin}.{edge}"]["qin"] - values[f"cap.{pin}.{edge}"]["iin"] * stop) / corner.vdd * 1e12
                      for edge in ("rise", "fall"))
        capacitances[pin] = (rise, fall)
    leakage = {when: values[f"leak.{k}"]["leak"] * 1e12 for k, (when, _) in enumerate(logic.states(spec.inputs))}
    return capacitances, leakage
