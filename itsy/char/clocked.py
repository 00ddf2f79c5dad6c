import dataclasses
import itertools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError
from itsy.char import search, spice
from itsy.char.jobs import EDGES, MAX_STEP, SETTLE_PER_FARAD, Grid, Job, node
from itsy.char.sequence import (END_SHARE, Drive, Edge, Run, charge, circuit, crossing, current_at, extreme, held_states,
                                measure, read_at, value_at)
from itsy.views import liberty
from itsy.views.liberty import Table

QUICK = 0.05e-9  # s, the slew of edges that only set up a state
FIRST = 0.05e-9  # s, where the first edge of a run begins
GAP = 0.4e-9  # s from the end of a set-up edge to the next edge
MARGIN = 1e-9  # s between the edges of a reference run, so that neither pushes the other
CONSTRAINT_SLEWS = (0.01, 0.1, 0.4, 1.2)  # ns, constrained and related pin
DELAY_LIMIT = 0.1  # a constraint point passes with its delay at most this share above the reference run's
GLITCH_LIMIT = 0.1  # share of the swing that a latch's held output may move at its hold
COLD_STEP, WARM_STEP = 16, 2  # ps, the first steps of a search without and with a neighbour's result
QUIET = 0.3e-9  # s that a search run goes on after the output would have crossed
LATE = 0.1  # share of the reference delay that a quick run goes on past the delay limit, to show how late an output is
CLOCKED_SETTLE = 0.5e-9  # s
# A data edge just after the hold can leave a floating node part-way, and the output then flips some ns later,
# so a hold run goes on this long after its last edge. Later flips are not seen.
HOLD_WINDOW = 2e-9  # s
LATEST_HOLD = 3000  # ps, beyond which such a search stops, rather than simulate ever longer runs
RAISE_LIMIT = 3000  # ps, the latest arrival that a setup raised for its window may take
PULSE_DRIVE = 8  # a pulse generator's output stage against an X1 inverter's, for its settling time
PULSE_WINDOW = 1.5e-9  # s from the clock edge by which a pulse has passed at every corner; a later one fails the run
QUIET_SHARE = 0.1  # share of the supply that P may reach after a clock edge that makes no pulse
LEAKAGE_SETTLE = 2e-9  # s that a state is held before its nets are read for its operating point


def settle(load):
    """Time for an output to settle under a load in pF. The inner nodes of these cells settle within the first
    CLOCKED_SETTLE, much sooner than the 2 ns that a combinational run allows."""
    return CLOCKED_SETTLE + SETTLE_PER_FARAD * load * 1e-12


def shifted(drives, first=FIRST):
    """The drives with every edge moved by one amount, so that the earliest begins at first. Returns (drives, shift)."""
    edges = [edge for drive in drives.values() for edge in drive.edges]
    shift = first - min(edge.begins for edge in edges) if edges else 0.0
    moved = {pin: Drive(drive.start, tuple(Edge(edge.time + shift, edge.slew, edge.rising) for edge in drive.edges))
             for pin, drive in drives.items()}
    return moved, shift


def last_end(drives):
    return max((edge.ends for drive in drives.values() for edge in drive.edges), default=FIRST)


@dataclass
class Kind:
    """How a sequential or pulse cell is driven: its data pin, its clock or enable pin and its output."""

    data: str
    clock: str
    output: str


def kind_of(spec):
    if spec.kind == "latch":
        data = spec.storage["data_in"]
        outputs = [bit["output"] for bit in spec.bank if bit["data_in"] == data] if spec.bank else [spec.outputs[0]]
        if len(outputs) != 1:
            raise ItsyError(f"{spec.name}: {len(outputs)} bits take {data}, not one")
        return Kind(data, spec.storage["enable"], outputs[0])
    if spec.kind == "flop":
        return Kind(spec.storage["next_state"], spec.storage["clocked_on"], spec.outputs[0])
    if spec.kind == "pulse":
        return Kind(None, spec.inputs[0], spec.outputs[0])
    raise ItsyError(f"{spec.name} is of kind {spec.kind}, which is no latch, flop or pulse generator")


# Runs of the delay tables

def switching_run(drives, measured, output, rising, load, corner):
    """A run in which the edge measured (pin, index) switches the output to the given edge. Its delay, slew, end level
    and supply charges are measured from that edge on."""
    drives, _ = shifted(drives)
    pin, index = measured
    edge = drives[pin].edges[index]
    stop = last_end(drives) + settle(load)
    lower, half, upper = (share * corner.vdd for share in (0.2, 0.5, 0.8))
    first, second = (lower, upper) if rising else (upper, lower)
    measures = [crossing("tq", output, half, rising, edge.begins), crossing("tl", output, first, rising, edge.begins),
                crossing("tu", output, second, rising, edge.begins), *supply_measures(edge.begins, stop),
                value_at("vend", output, read_at(stop))]
    return Run(drives, {output: load}, stop, measures), edge


def supply_measures(begin, stop, suffix=""):
    return [charge(f"qvdd{suffix}", "vpower", begin, stop), charge(f"qvss{suffix}", "vground", begin, stop),
            current_at(f"ivdd{suffix}", "vpower", read_at(stop)), current_at(f"ivss{suffix}", "vground", read_at(stop))]


def transparent_run(kind, edge, slew, load, corner):
    """Latch: the enable held high and the data switching the output."""
    drives = {kind.clock: Drive(1), kind.data: Drive(1 - edge, (Edge(0.0, slew, bool(edge)),))}
    return switching_run(drives, (kind.data, 0), kind.output, bool(edge), load, corner)


def enable_run(kind, edge, slew, load, corner):
    """Latch: closed on the old value, the data changed, then opened by a rising enable."""
    prepare = Edge(0.0, QUICK, False)
    data = Edge(prepare.ends + GAP + QUICK * 2, QUICK, bool(edge))
    opening = Edge(data.ends + GAP + slew * 2, slew, True)
    drives = {kind.clock: Drive(1, (prepare, opening)), kind.data: Drive(1 - edge, (data,))}
    return switching_run(drives, (kind.clock, 1), kind.output, bool(edge), load, corner)


def clock_run(kind, capture, edge, slew, load, corner):
    """Flop: the old value taken at the other clock edge, the data changed, then the clock edge that takes it."""
    prepare = Edge(0.0, QUICK, not capture)
    data = Edge(prepare.ends + GAP + QUICK * 2, QUICK, bool(edge))
    lead, _ = edge_span(slew, bool(capture))
    # The set-up edge may switch the output from wherever the operating point left it, so the taking edge waits
    # for it to settle under the load.
    taking = Edge(max(data.ends + GAP, prepare.ends + settle(load)) + lead, slew, bool(capture))
    drives = {kind.clock: Drive(capture, (prepare, taking)), kind.data: Drive(1 - edge, (data,))}
    return switching_run(drives, (kind.clock, 1), kind.output, bool(edge), load, corner)


def one_clock_edge(kind, clock_edge, slew, load):
    """(drives, the edge, stop) of a pulse generator's run with one clock edge, long enough for its pulse."""
    drives, _ = shifted({kind.clock: Drive(1 - clock_edge, (Edge(0.0, slew, bool(clock_edge)),))})
    edge = drives[kind.clock].edges[0]
    stop = max(last_end(drives), edge.time + PULSE_WINDOW) + CLOCKED_SETTLE + SETTLE_PER_FARAD * load * 1e-12 / PULSE_DRIVE
    return drives, edge, stop


def pulse_run(kind, clock_edge, slew, load, corner):
    """Pulse generator: one clock edge and the whole pulse that follows it."""
    drives, edge, stop = one_clock_edge(kind, clock_edge, slew, load)
    lower, half, upper = (share * corner.vdd for share in (0.2, 0.5, 0.8))
    out = kind.output
    measures = [crossing("trise", out, half, True, edge.begins), crossing("tfall", out, half, False, edge.begins),
                crossing("trl", out, lower, True, edge.begins), crossing("tru", out, upper, True, edge.begins),
                crossing("tfu", out, upper, False, edge.begins), crossing("tfl", out, lower, False, edge.begins),
                *supply_measures(edge.begins, stop), value_at("vend", out, read_at(stop))]
    return Run(drives, {out: load}, stop, measures), edge


def quiet_run(kind, clock_edge, slew, load, corner):
    """Pulse generator: a clock edge that makes no pulse, with the highest output and the energy from the edge on."""
    drives, edge, stop = one_clock_edge(kind, clock_edge, slew, load)
    out = kind.output
    measures = [extreme("peak", out, edge.begins, stop, highest=True), *supply_measures(edge.begins, stop),
                value_at("vend", out, read_at(stop))]
    return Run(drives, {out: load}, stop, measures), edge


# Results of the delay tables

def settled(values, level, corner, where):
    if abs(values["vend"] - level * corner.vdd) > END_SHARE * corner.vdd:
        raise ItsyError(f"{where}: the output ends at {values['vend']:.4g} V, not within {END_SHARE:.0%} of {level * corner.vdd:g} V")


def internal_energy(values, span, corner, load, loads_switched, suffix=""):
    """Joules that the cell itself takes over a window of span s: the mean of what VDD gives and VSS takes back,
    less leakage (the currents at the window's end) and half the load's CV^2 (load in pF) for each output edge."""
    supplied = -values[f"qvdd{suffix}"] + values[f"ivdd{suffix}"] * span
    returned = values[f"qvss{suffix}"] - values[f"ivss{suffix}"] * span
    return corner.vdd * (supplied + returned) / 2 - loads_switched * load * 1e-12 * corner.vdd ** 2 / 2


def switching_point(run, edge, values, rising, corner, where):
    """(delay in s, slew in s, energy in J) of one switching run."""
    settled(values, int(rising), corner, where)
    return values["tq"] - edge.time, abs(values["tu"] - values["tl"]), internal_energy(values, run.stop - edge.begins, corner, _load(run), 1)


def pulse_point(run, edge, values, corner, where):
    """{cell_rise, rise_transition, cell_fall, fall_transition: s, energy: J for the whole pulse}."""
    settled(values, 0, corner, where)
    if not values["trise"] < values["tfall"]:
        raise ItsyError(f"{where}: the output falls at {values['tfall'] * 1e9:.4g} ns, before it rises at {values['trise'] * 1e9:.4g} ns")
    return {"cell_rise": values["trise"] - edge.time, "rise_transition": values["tru"] - values["trl"],
            "cell_fall": values["tfall"] - edge.time, "fall_transition": values["tfl"] - values["tfu"],
            "energy": internal_energy(values, run.stop - edge.begins, corner, _load(run), 2)}


def quiet_point(run, edge, values, corner, where):
    """{energy: J from the edge on}, once the output has stayed below QUIET_SHARE of the supply."""
    settled(values, 0, corner, where)
    if values["peak"] > QUIET_SHARE * corner.vdd:
        raise ItsyError(f"{where}: the output rises to {values['peak']:.4g} V after an edge that must make no pulse, "
                        f"above {QUIET_SHARE:.0%} of the supply")
    return {"energy": internal_energy(values, run.stop - edge.begins, corner, _load(run), 0)}


def _load(run):
    (load,) = run.loads.values()
    return load


def grid_table(grid, rows):
    return Table(grid.slews, grid.loads, tuple(tuple(row) for row in rows))


def pulse_arcs(points_by_edge, grid):
    """[(timing_sense, {cell_rise, rise_transition, cell_fall, fall_transition: table})] of a pulse generator from
    {clock edge: points} of the edges that make a pulse. After both edges, each edge's rise and fall go into the arc
    of their own sense, so that a timing tool takes each pulse's own delays. After one edge, one non_unate arc."""
    def tables(rise_edge, fall_edge):
        found = {}
        for edge, delay, slew in ((rise_edge, "cell_rise", "rise_transition"), (fall_edge, "cell_fall", "fall_transition")):
            rows = points_by_edge[edge]
            for kind in (delay, slew):
                found[kind] = grid_table(grid, [[point[kind] * 1e9 for point in row] for row in rows])
        return found

    edges = sorted(points_by_edge, reverse=True)
    if edges == [1, 0]:
        return [("positive_unate", tables(1, 0)), ("negative_unate", tables(0, 1))]
    if len(edges) == 1:
        return [("non_unate", tables(edges[0], edges[0]))]
    raise ItsyError(f"a pulse generator pulses after its rising edge (1), its falling edge (0) or both, not after {edges}")


def pulse_power(points_by_edge, grid, quiet_by_edge=()):
    """(rise_power, fall_power) tables in pJ: the energy of every edge of a clock cycle, the quiet ones included, over
    the pulses of the cycle, split between the pulse's rise and fall."""
    rows = []
    for i in range(len(grid.slews)):
        row = []
        for j in range(len(grid.loads)):
            points = [by_point[i][j] for by_point in points_by_edge.values()] + [by_point[i][j] for by_point in quiet_by_edge]
            row.append(sum(point["energy"] for point in points) / len(points_by_edge) * 1e12 / 2)
        rows.append(row)
    half = grid_table(grid, rows)
    return half, half


# Constraint runs

def edge_span(slew, rising):
    """(time from the edge's start to its middle, time from its middle to its end) for a slew in s."""
    shape = Edge(0.0, slew, rising).shape()[0]
    return -shape[0], shape[-1]


def latch_setup_run(kind, edge, setup, data_slew, enable_slew, load, corner, wait=None):
    """Enable high on the old value, the data switching setup s before the enable falls."""
    drives = {kind.clock: Drive(1, (Edge(0.0, enable_slew, False),)), kind.data: Drive(1 - edge, (Edge(-setup, data_slew, bool(edge)),))}
    return constraint_run(drives, (kind.data, 0), kind, edge, load, corner, wait)


def latch_hold_run(kind, edge, hold, data_slew, enable_slew, load, corner, wait=None):
    """Enable high on the old value, the enable falling, then the data switching hold s after it. The output must
    hold its level throughout."""
    drives = {kind.clock: Drive(1, (Edge(0.0, enable_slew, False),)), kind.data: Drive(1 - edge, (Edge(hold, data_slew, bool(edge)),))}
    drives, _ = shifted(drives)
    stop = last_end(drives) + (settle(load) if wait is None else HOLD_WINDOW)
    measures = [value_at("vend", kind.output, read_at(stop)), extreme("far", kind.output, 0.0, stop, highest=bool(edge))]
    return Run(drives, {kind.output: load}, stop, measures), None


def flop_setup_run(kind, capture, edge, setup, data_slew, clock_slew, load, corner, wait=None):
    """The old value taken at the other clock edge, then the data switching setup s before the capturing edge."""
    prepare = Edge(0.0, QUICK, not capture)
    lead, _ = edge_span(data_slew, bool(edge))
    clock_lead, _ = edge_span(clock_slew, bool(capture))
    time = prepare.ends + GAP + max(clock_lead, setup + lead)
    drives = {kind.clock: Drive(capture, (prepare, Edge(time, clock_slew, bool(capture)))),
              kind.data: Drive(1 - edge, (Edge(time - setup, data_slew, bool(edge)),))}
    return constraint_run(drives, (kind.clock, 1), kind, edge, load, corner, wait)


def flop_hold_run(kind, capture, edge, hold, data_slew, clock_slew, load, corner, wait=None):
    """The data's later level taken at the other clock edge, the data set to the level to take, the capturing
    edge, then the data switching back hold s after it. The output switches to 1 - edge."""
    prepare = Edge(0.0, QUICK, not capture)
    away = Edge(prepare.ends + GAP + QUICK * 2, QUICK, not edge)
    lead, _ = edge_span(data_slew, bool(edge))
    clock_lead, _ = edge_span(clock_slew, bool(capture))
    time = away.ends + GAP + max(clock_lead, lead - hold)
    drives = {kind.clock: Drive(capture, (prepare, Edge(time, clock_slew, bool(capture)))),
              kind.data: Drive(edge, (away, Edge(time + hold, data_slew, bool(edge))))}
    return constraint_run(drives, (kind.clock, 1), kind, 1 - edge, load, corner, wait)


def latch_window_run(kind, edge, hold, arrival, data_slew, enable_slew, load, corner, wait=None):
    """Enable high, the data arriving at the level to store arrival s before the enable falls and leaving it hold s
    after. The output must end at that level, its delay read from the arrival."""
    drives = {kind.clock: Drive(1, (Edge(0.0, enable_slew, False),)),
              kind.data: Drive(edge, (Edge(-arrival, data_slew, not edge), Edge(hold, data_slew, bool(edge))))}
    return constraint_run(drives, (kind.data, 0), kind, 1 - edge, load, corner, wait)


def flop_window_run(kind, capture, edge, hold, arrival, data_slew, clock_slew, load, corner, wait=None):
    """The data's later level taken at the other clock edge, the data arriving at the level to take arrival s before
    the capturing edge and leaving it hold s after. The output switches to 1 - edge."""
    prepare = Edge(0.0, QUICK, not capture)
    lead, _ = edge_span(data_slew, not edge)
    clock_lead, _ = edge_span(clock_slew, bool(capture))
    time = prepare.ends + GAP + max(clock_lead, arrival + lead)
    drives = {kind.clock: Drive(capture, (prepare, Edge(time, clock_slew, bool(capture)))),
              kind.data: Drive(edge, (Edge(time - arrival, data_slew, not edge), Edge(time + hold, data_slew, bool(edge))))}
    return constraint_run(drives, (kind.clock, 1), kind, 1 - edge, load, corner, wait)


def pulse_width_run(kind, edge, width, slew, load, corner, wait=None):
    """Latch: closed on the old value, the data changed, then an enable pulse of the given width (s, half to half)."""
    prepare = Edge(0.0, QUICK, False)
    data = Edge(prepare.ends + GAP + QUICK * 2, QUICK, bool(edge))
    lead, _ = edge_span(slew, True)
    opening = Edge(data.ends + GAP + lead, slew, True)
    drives = {kind.clock: Drive(1, (prepare, opening, Edge(opening.time + width, slew, False))), kind.data: Drive(1 - edge, (data,))}
    return constraint_run(drives, (kind.clock, 1), kind, edge, load, corner, wait)


def constraint_run(drives, measured, kind, output_edge, load, corner, wait=None):
    """A run whose output must end at output_edge, its delay read from the measured edge on. A reference run (wait
    None) settles fully. A search run is given (the reference delay, a window): it lasts the window past the last
    input edge, and at least until a passing output would have crossed and settled, because a later one fails. With
    no window it is a quick run, which only shows whether the output crosses in time: it stops LATE of the reference
    past the delay limit and reads no end level."""
    drives, _ = shifted(drives)
    pin, index = measured
    edge = drives[pin].edges[index]
    measures = [crossing("tq", kind.output, corner.vdd / 2, bool(output_edge), edge.begins)]
    if wait is None:
        stop = last_end(drives) + settle(load)
    else:
        reference, window = wait
        if window is None:
            # Two steps past the limit, so that the points either side of an output crossing at the limit are
            # those of the full run, which is the same up to there.
            return Run(drives, {kind.output: load}, edge.time + (1 + DELAY_LIMIT + LATE) * reference + 2 * MAX_STEP, measures,
                       may_fail=("tq",)), edge
        stop = max(last_end(drives) + window, edge.time + (2 + DELAY_LIMIT) * reference + QUIET)
    measures.append(value_at("vend", kind.output, read_at(stop)))
    return Run(drives, {kind.output: load}, stop, measures, may_fail=("tq",)), edge


def ends_at(values, level, corner):
    return abs(values["vend"] - level * corner.vdd) <= END_SHARE * corner.vdd


def on_time(values, edge, reference):
    return values["tq"] is not None and values["tq"] - edge.time <= (1 + DELAY_LIMIT) * reference


def timed_pass(values, edge, level, reference, corner):
    """Whether the output ends at level with a delay at most DELAY_LIMIT above the reference delay."""
    return ends_at(values, level, corner) and on_time(values, edge, reference)


def held_pass(values, level, corner):
    """Whether a held output ends at its level and never moves more than GLITCH_LIMIT of the swing from it."""
    return ends_at(values, level, corner) and abs(values["far"] - level * corner.vdd) <= GLITCH_LIMIT * corner.vdd


def delay_excess(values, edge, reference):
    """The delay's share of the reference beyond 1 + DELAY_LIMIT, or None where the output did not cross."""
    if values["tq"] is None:
        return None
    return (values["tq"] - edge.time) / reference - 1 - DELAY_LIMIT


def glitch_excess(values, level, corner):
    """The held output's furthest move, as a share of the swing, beyond GLITCH_LIMIT, or None where it flipped."""
    if not ends_at(values, level, corner):
        return None
    return abs(values["far"] - level * corner.vdd) / corner.vdd - GLITCH_LIMIT


def end_excess(values, level, corner):
    """How far the output ends from its level, as a share of the swing, beyond END_SHARE."""
    return abs(values["vend"] - level * corner.vdd) / corner.vdd - END_SHARE


def verdict(passed, excess, late=False):
    """(passed, excess, late), the excess dropped where its sign contradicts the verdict."""
    if excess is not None and (excess <= 0) != passed:
        excess = None
    return passed, excess, late


@dataclass(frozen=True)
class Constraint:
    """One constraint table: setup or hold of the data's rising or falling edge at a clock edge, or a pulse width."""

    kind: str  # setup, hold or pulse
    edge: int  # the data's edge (1 rising), or for a pulse the level stored
    capture: int = 0  # the clock edge that closes the cell (0 falling)

    @property
    def timing_type(self):
        return "min_pulse_width" if self.kind == "pulse" else f"{self.kind}_{'rising' if self.capture else 'falling'}"

    @property
    def name(self):
        if self.kind == "pulse":
            return "min_pulse_width"
        return f"{self.timing_type}_{EDGES[self.edge]}"

    def level(self):
        """The output's level once the cell has closed."""
        return 1 - self.edge if self.kind == "hold" else self.edge


class Probe:
    """The runs of one constraint of one cell at one corner, with the reference runs that its points share."""

    def __init__(self, session, cell_kind, kind, constraint, load, corner, where):
        self.session, self.cell_kind, self.kind, self.constraint = session, cell_kind, kind, constraint
        self.load, self.corner, self.where = load, corner, where
        self.references = {}

    def make(self, ps, data_slew, clock_slew, wait=None):
        kind, constraint, seconds = self.kind, self.constraint, ps * 1e-12
        arguments = (data_slew, clock_slew, self.load, self.corner, wait)
        if constraint.kind == "pulse":
            return pulse_width_run(kind, constraint.edge, seconds, clock_slew, self.load, self.corner, wait)
        if self.cell_kind == "latch":
            run = latch_setup_run if constraint.kind == "setup" else latch_hold_run
            return run(kind, constraint.edge, seconds, *arguments)
        run = flop_setup_run if constraint.kind == "setup" else flop_hold_run
        return run(kind, constraint.capture, constraint.edge, seconds, *arguments)

    def far(self, data_slew, clock_slew):
        """ps by which the data comes early (setup), late (hold) or the pulse is long in a reference run."""
        early = MARGIN + sum(edge_span(data_slew, bool(self.constraint.edge))) + sum(edge_span(clock_slew, bool(self.constraint.capture)))
        return round((early + sum(edge_span(clock_slew, True)) * (self.constraint.kind == "pulse")) * 1e12)

    def reference(self, data_slew, clock_slew):
        """The delay in s of the reference run. It depends on one slew only: the data's for a latch's setup (data to
        output), the clock's otherwise (clock to output), so the points of a table share it."""
        key = data_slew if self.cell_kind == "latch" and self.constraint.kind != "pulse" else clock_slew
        if key not in self.references:
            run, edge = self.make(self.far(data_slew, clock_slew), data_slew, clock_slew)
            values = measure(self.session, run, self.corner)
            level = self.constraint.level()
            if self.cell_kind == "latch" and self.constraint.kind == "hold":
                if not held_pass(values, level, self.corner):
                    raise ItsyError(f"{self.where}: with the data late the output ends at {values['vend']:.4g} V and reaches {values['far']:.4g} V")
                self.references[key] = None
            elif not ends_at(values, level, self.corner) or values["tq"] is None:
                raise ItsyError(f"{self.where}: the reference run ends at {values['vend']:.4g} V, not at {level * self.corner.vdd:g} V")
            else:
                self.references[key] = values["tq"] - edge.time
        return self.references[key]

    def timed(self, data_slew, clock_slew):
        """Whether the points of these slews are judged by their delay, so that a quick run can fail them."""
        return self.reference(data_slew, clock_slew) is not None

    def passes(self, ps, data_slew, clock_slew, quick=False):
        """(whether ps passes, its excess, whether the output was late). A quick run judges the delay alone."""
        reference, level = self.reference(data_slew, clock_slew), self.constraint.level()
        if reference is None:
            run, _ = self.make(ps, data_slew, clock_slew, HOLD_WINDOW)
            values = measure(self.session, run, self.corner)
            return verdict(held_pass(values, level, self.corner), glitch_excess(values, level, self.corner))
        if self.constraint.kind == "pulse" and ps <= 0:
            return False, None, True
        window = None if quick else HOLD_WINDOW if self.constraint.kind == "hold" else QUIET
        run, edge = self.make(ps, data_slew, clock_slew, (reference, window))
        return self.judged(measure(self.session, run, self.corner), edge, level, reference, quick)

    def judged(self, values, edge, level, reference, quick):
        """The verdict of a timed run. Its excess is the delay's for a quick run and the end level's for a full one."""
        timely = on_time(values, edge, reference)
        if quick:
            return verdict(timely, delay_excess(values, edge, reference), not timely)
        excess = None if values["tq"] is None else end_excess(values, level, self.corner)
        return verdict(timely and ends_at(values, level, self.corner), excess, not timely)

    def point(self, data_slew, clock_slew):
        return Judges(lambda ps, quick: self.passes(ps, data_slew, clock_slew, quick), self.timed(data_slew, clock_slew))


class Judges:
    """The runs of one point. run(ps, quick) gives (passed, excess, late) of a quick or a full run, late where the
    output crossed after the delay limit or not at all. Quick runs exist only where a delay limit applies (timed)."""

    def __init__(self, run, timed=True):
        self.run, self.timed, self.runs = run, timed, {}

    def judge(self, quick):
        quick = quick and self.timed

        def judged(ps):
            if (quick, ps) not in self.runs:
                self.runs[quick, ps] = self.run(ps, quick)
            return self.runs[quick, ps][:2]
        return judged

    def late(self, ps):
        """Whether a run failed ps for lateness, which fails it whatever the run's length."""
        return any(late and not passed for (_, value), (passed, _, late) in self.runs.items() if value == ps)


class WindowProbe(Probe):
    """A hold searched with the data arriving at the setup of its other edge, so that the pair of Liberty values
    also holds when both are used at one capture. The delay is held to the setup's reference: data to output for a
    latch, clock to output for a flop."""

    def __init__(self, session, cell_kind, kind, constraint, load, corner, where, arrival, reference_probe):
        super().__init__(session, cell_kind, kind, constraint, load, corner, where)
        self.arrival, self.reference_probe = arrival, reference_probe

    def make(self, ps, data_slew, clock_slew, wait=None, arrival=0):
        kind, constraint = self.kind, self.constraint
        arguments = (data_slew, clock_slew, self.load, self.corner, wait)
        if self.cell_kind == "latch":
            return latch_window_run(kind, constraint.edge, ps * 1e-12, arrival * 1e-12, *arguments)
        return flop_window_run(kind, constraint.capture, constraint.edge, ps * 1e-12, arrival * 1e-12, *arguments)

    def passes_at(self, point, ps, data_slew, clock_slew, quick=False):
        arrival = self.arrival[point]
        # A departure at or before the arrival leaves no pulse at all; closer edges overlap into a narrow one.
        if ps + arrival < 1:
            return False, None, True
        if ps > LATEST_HOLD:
            raise NotTaken(point, f"{self.where}: the data arriving at its setup of {arrival} ps is not taken even when "
                                  f"it stays {LATEST_HOLD} ps past the edge")
        reference = self.reference_probe.reference(data_slew, clock_slew)
        run, edge = self.make(ps, data_slew, clock_slew, (reference, None if quick else HOLD_WINDOW), arrival)
        return self.judged(measure(self.session, run, self.corner), edge, 1 - self.constraint.edge, reference, quick)

    def point_at(self, point, data_slew, clock_slew):
        return Judges(lambda ps, quick: self.passes_at(point, ps, data_slew, clock_slew, quick))

    def later_arrival(self, point, data_slew, clock_slew):
        """Raise the arrival of a point to the least ps at which the data staying LATEST_HOLD ps past the edge is taken."""
        def taken(arrival):
            if arrival > RAISE_LIMIT:
                raise ItsyError(f"{self.where}: the data is not taken at any arrival up to {RAISE_LIMIT} ps that stays "
                                f"{LATEST_HOLD} ps past the edge")
            reference = self.reference_probe.reference(data_slew, clock_slew)
            run, edge = self.make(LATEST_HOLD, data_slew, clock_slew, (reference, HOLD_WINDOW), arrival)
            return self.judged(measure(self.session, run, self.corner), edge, 1 - self.constraint.edge, reference, False)[0]

        self.arrival[point] = least_above(taken, self.arrival[point])


def least_above(passes, failed):
    """The least whole ps above failed that passes, where every later value passes too: the step doubles from 1 ps
    until a value passes, and the last step is then halved down to 1 ps."""
    step = 1
    while not passes(failed + step):
        failed, step = failed + step, step * 2
    passed = failed + step
    while passed - failed > 1:
        middle = (failed + passed) // 2
        failed, passed = (failed, middle) if passes(middle) else (middle, passed)
    return passed


class NotTaken(ItsyError):
    """A window whose data, arriving at its setup, no hold lets the cell take."""

    def __init__(self, point, message):
        super().__init__(message)
        self.point = point


def least_passing(judges, start, step, slope=None, known=None, quick=True):
    """(the least ps that passes in full, {ps: (passed, excess)} of the search, whether lateness decided it).

    The search runs on quick runs, and only its answer runs in full: a quick run fails a value exactly when the full
    run would for lateness. Where the full run fails that answer all the same, because the output flips back, or
    quick is False, the end level decides, and the search runs in full above any answer already failed."""
    full = judges.judge(False)
    if judges.timed and quick:
        found, tried = search.least_passing(judges.judge(True), start, step, slope, known)
        if full(found)[0]:
            return found, tried, True
        start, known = max(start, found + 1), {ps: (False, None) for ps, (passed, _) in tried.items() if not passed} | {found: (False, None)}
    found, tried = search.least_passing(full, start, step, slope, known)
    return found, tried, judges.late(found - 1)


def from_previous(judges, ps, quick=True):
    """(the least ps that passes in full, whether lateness decided it) of a point whose answer was ps before. The
    answer passing in full and the value below it failing, in a quick run where lateness decides, settle it in two
    runs; otherwise the search goes on from there."""
    full = judges.judge(False)
    if not full(ps)[0]:
        found, _, late = least_passing(judges, ps + 1, 1, known={ps: (False, None)}, quick=judges.late(ps))
        return found, late
    if quick and judges.timed and not judges.judge(True)(ps - 1)[0]:
        return ps, True
    if not full(ps - 1)[0]:
        return ps, judges.late(ps - 1)
    found, _, late = least_passing(judges, ps - 2, 1, known={ps - 1: (True, None)}, quick=quick)
    return found, late


def searched_table(judges_at, slews, start, curve=math.sqrt, rows=None, previous=None):
    """{(i, j): least passing ps} over data slew i and clock slew j (rows of i, all of them unless given). A point
    that previous {(i, j): ps} holds is settled from there (see from_previous); any other starts from its neighbours'
    results, taken as linear in curve(slew), and their slope at the answer, and the first from start (ps, step).
    judges_at(i, j) gives the Judges of a point. A point whose answer the end level decided has its next point
    searched in full runs."""
    found, slopes, quick = {}, {}, True
    picoseconds = [slew * 1000 for slew in slews]
    for i, j in itertools.product(range(len(slews)) if rows is None else rows, range(len(slews))):
        if previous and (i, j) in previous:
            found[i, j], quick = from_previous(judges_at(i, j), previous[i, j], quick)
            continue
        guess, step = search.guess(found, i, j, picoseconds, picoseconds, curve)
        if guess is None:
            guess, step = start
        slope = next((slopes[point] for point in ((i, j - 1), (i - 1, j)) if point in slopes), None)
        found[i, j], tried, quick = least_passing(judges_at(i, j), guess, step, slope, quick=quick)
        if (slope := search.slope_at(tried, found[i, j])) is not None:
            slopes[i, j] = slope
    return found


def constraint_table(session, cell_kind, kind, constraint, grid, corner, where, slews=CONSTRAINT_SLEWS, previous=None):
    """({(i, j): least passing ps}, the probe) over data slew i and clock slew j. The first search starts from the
    reference delay for a setup and from 0 for a hold, unless previous holds it."""
    probe = Probe(session, cell_kind, kind, constraint, grid.loads[0], corner, where)
    reference = probe.reference(slews[0] * 1e-9, slews[0] * 1e-9)
    start = (0 if constraint.kind == "hold" or reference is None else reference * 1e12, COLD_STEP)
    return searched_table(lambda i, j: probe.point(slews[i] * 1e-9, slews[j] * 1e-9), slews, start, previous=previous), probe


def later_table(judges_at, earlier):
    """{point: the later of earlier[point] and the least ps that passes}. One full run at the earlier value settles a
    point where it passes, because every later value passes too; otherwise the search starts just above it."""
    found = {}
    for point, ps in earlier.items():
        judges = judges_at(*point)
        passed = judges.judge(False)(ps)[0]
        found[point] = ps if passed else least_passing(judges, ps + 1, WARM_STEP, known={ps: (False, None)}, quick=judges.late(ps))[0]
    return found


def window_table(session, cell_kind, kind, hold, load, corner, where, arrival, reference, slews=CONSTRAINT_SLEWS, previous=None):
    """{(i, j): least passing ps} of a hold with the data arriving at arrival {(i, j): ps}, the setup of its other edge,
    timed against the setup's Probe reference. The window is timed so because its arrival sits on that run's 10 %
    limit."""
    probe = WindowProbe(session, cell_kind, kind, hold, load, corner, where, arrival, reference)
    # Where the data leaving after the edge upsets a bit that its setup only just took, the setup of that point is
    # raised in arrival until some hold takes it, and the table is searched again (trial runs of EPTSPC4_X1 at the
    # fast corner).
    while True:
        try:
            return searched_table(lambda i, j: probe.point_at((i, j), slews[i] * 1e-9, slews[j] * 1e-9), slews, (0, COLD_STEP),
                                  previous=previous)
        except NotTaken as missed:
            i, j = missed.point
            before = arrival[missed.point]
            probe.later_arrival(missed.point, slews[i] * 1e-9, slews[j] * 1e-9)
            print(f"{where}: setup at data slew {slews[i]} ns and clock slew {slews[j]} ns raised from {before} to "
                  f"{arrival[missed.point]} ps, where a hold keeps the bit", flush=True)


def setup_and_hold(session, cell_kind, kind, setup, hold, grid, corner, where, slews=CONSTRAINT_SLEWS, starts=None):
    """{table name: {(i, j): ps}}: a setup, and the hold of the other data edge at the same clock edge, the later of
    the hold with the data arriving at that setup and the hold on its own. A setup that no hold lets the cell keep is
    raised until one does (window_table). Searches start from starts {table name:
    {(i, j): ps}} where it holds a point; the window from the hold, which it is wherever it is the later."""
    load, starts = grid.loads[0], starts or {}
    arrival, reference = constraint_table(session, cell_kind, kind, setup, grid, corner, f"{where}, {setup.name}", slews,
                                          starts.get(setup.name))
    windowed = window_table(session, cell_kind, kind, hold, load, corner, f"{where}, {hold.name} after its setup", arrival, reference, slews,
                            starts.get(hold.name))
    alone = Probe(session, cell_kind, kind, hold, load, corner, f"{where}, {hold.name}")
    return {setup.name: arrival, hold.name: later_table(lambda i, j: alone.point(slews[i] * 1e-9, slews[j] * 1e-9), windowed)}


# Pins: capacitance, an input's own energy and leakage

def window_measures(suffix, begin, end, pin):
    """Supply and input charges over a window, with the currents at its end that stand for leakage."""
    at = read_at(end)
    return [charge(f"qvdd{suffix}", "vpower", begin, end), charge(f"qvss{suffix}", "vground", begin, end),
            current_at(f"ivdd{suffix}", "vpower", at), current_at(f"ivss{suffix}", "vground", at),
            charge(f"qin{suffix}", f"vin_{node(pin)}", begin, end), current_at(f"iin{suffix}", f"vin_{node(pin)}", at)]


def edge_windows(drives, pin, edges, output, load, corner, stop=None):
    """A run in which each of the given edges of pin (indices) opens a window that lasts to the next edge or the end."""
    drives, _ = shifted(drives)
    stop = max(stop or 0.0, last_end(drives) + settle(load))
    begins = [drives[pin].edges[index].begins for index in edges]
    windows = list(zip(begins, begins[1:] + [stop]))
    measures = [line for k, (begin, end) in enumerate(windows) for line in window_measures(str(k), begin, end, pin)]
    return Run(drives, {output: load}, stop, measures + [value_at("vend", output, read_at(stop))]), windows


def window_results(values, windows, corner, load):
    """[(input capacitance in pF, internal energy in pJ)] for each window, the output not switching."""
    found = []
    for k, (begin, end) in enumerate(windows):
        span = end - begin
        capacitance = abs(values[f"qin{k}"] - values[f"iin{k}"] * span) / corner.vdd
        found.append((capacitance * 1e12, internal_energy(values, span, corner, load, 0, str(k)) * 1e12))
    return found


def state_run(drives, nets, output, load):
    """A run that sets a state, holds it for a while and reads every net of the cell at its end."""
    drives, _ = shifted(drives)
    stop = last_end(drives) + LEAKAGE_SETTLE
    at = read_at(stop)
    measures = [value_at("vend", output, at)] + [value_at(f"net{k}", f"xdut.{net}", at) for k, net in enumerate(nets)]
    return Run(drives, {output: load}, stop, measures)


def when(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def leakage_states(spec, kind):
    """[(when, drives, the output's level)] of every input and stored state that the cell can hold."""
    found = []
    if spec.kind == "pulse":
        for level in (0, 1):
            found.append((when({kind.clock: level}), {kind.clock: Drive(level)}, 0))
        return found
    for data, clock, stored in itertools.product((0, 1), repeat=3):
        if spec.kind == "latch":
            if clock and data != stored:
                continue
            drives = {kind.data: Drive(data), kind.clock: Drive(1)} if clock else {
                kind.clock: Drive(1, (Edge(0.0, QUICK, False),)),
                kind.data: Drive(stored, (Edge(GAP + QUICK * 4, QUICK, bool(data)),) if data != stored else ())}
        else:
            capture = Edge(0.0, QUICK, bool(clock))
            drives = {kind.clock: Drive(1 - clock, (capture,)),
                      kind.data: Drive(stored, (Edge(capture.ends + GAP + QUICK * 2, QUICK, bool(data)),) if data != stored else ())}
        # The other bits of a multi-bit cell take 0, which every pulse of the state's run stores.
        levels = {pin: {kind.data: data, kind.clock: clock}.get(pin, 0) for pin in spec.inputs}
        levels |= {pin: 0 for pin in spec.outputs} | {kind.output: stored}
        found.append((when(levels), drives, stored))
    return found


def data_capacitance_run(spec, kind, slew, load, corner):
    """The data pin rising and falling with the cell closed on a stored 0."""
    if spec.kind == "latch":
        closing = {kind.clock: Drive(1, (Edge(0.0, QUICK, False),))}
    else:
        closing = {kind.clock: Drive(0, (Edge(0.0, QUICK, True),))}
    rise = Edge(QUICK * 4 + GAP + slew * 2, slew, True)
    drives = closing | {kind.data: Drive(0, (rise, Edge(rise.ends + GAP + slew * 2, slew, False)))}
    return edge_windows(drives, kind.data, (0, 1), kind.output, load, corner)


def clock_energy_run(spec, kind, level, slew, load, corner):
    """The clock or enable falling and rising with the data at the stored level, so that the output holds it.
    Windows come in the order fall, rise."""
    if spec.kind == "latch":
        fall = Edge(0.0, slew, False)
        drives = {kind.data: Drive(level), kind.clock: Drive(1, (fall, Edge(fall.ends + GAP + slew * 2, slew, True)))}
        return edge_windows(drives, kind.clock, (0, 1), kind.output, load, corner)
    capture = Edge(0.0, QUICK, True)
    fall = Edge(capture.ends + GAP + slew * 2, slew, False)
    drives = {kind.data: Drive(level), kind.clock: Drive(0, (capture, fall, Edge(fall.ends + GAP + slew * 2, slew, True)))}
    return edge_windows(drives, kind.clock, (1, 2), kind.output, load, corner)


def pulse_capacitance_run(kind, slew, load, corner):
    """A rising and a falling clock edge, each with its whole pulse."""
    rise = Edge(0.0, slew, True)
    fall = Edge(max(rise.ends, rise.time + PULSE_WINDOW) + settle(load) + slew * 2, slew, False)
    drives, shift = shifted({kind.clock: Drive(0, (rise, fall))})
    return edge_windows(drives, kind.clock, (0, 1), kind.output, load, corner, fall.time + shift + PULSE_WINDOW + settle(load))


def pins_drive(spec, kind, grid, corner, where, netlist):
    """A job's drive that gives {"capacitance": {pin: (rise, fall) pF}, "leakage": {when: pW}, "energy": None or the
    clock pin's (rise_power, fall_power) over the grid's slews in pJ, the output holding}."""
    load, first = grid.loads[0], grid.slews[0] * 1e-9
    nets = spice.subcircuit_nodes(netlist, spec.name)

    def windows_of(session, made, level, what):
        run, windows = made
        values = measure(session, run, corner)
        settled(values, level, corner, f"{where}, {what}")
        return window_results(values, windows, corner, load)

    def drive(session):
        found = {"capacitance": {}, "leakage": {}, "energy": None}
        if kind.data:
            (rise, _), (fall, _) = windows_of(session, data_capacitance_run(spec, kind, first, load, corner), 0, f"{kind.data} capacitance")
            found["capacitance"][kind.data] = (rise, fall)
        if spec.kind == "pulse":
            (rise, _), (fall, _) = windows_of(session, pulse_capacitance_run(kind, first, load, corner), 0, f"{kind.clock} capacitance")
            found["capacitance"][kind.clock] = (rise, fall)
        else:
            rises, falls = [], []
            for slew in grid.slews:
                both = [windows_of(session, clock_energy_run(spec, kind, level, slew * 1e-9, load, corner), level,
                                   f"{kind.clock} at slew {slew} ns holding {level}") for level in (0, 1)]
                rises.append(sum(rise[1] for _, rise in both) / 2)
                falls.append(sum(fall[1] for fall, _ in both) / 2)
                if slew == grid.slews[0]:
                    found["capacitance"][kind.clock] = tuple(sum(window[k][0] for window in both) / 2 for k in (1, 0))
            found["energy"] = (tuple(rises), tuple(falls))
        # Leakage is the operating point of each state, every net started where a transient left it. A dynamic node
        # then sits where the leakage into it balances, which is where it goes when the state is held for long; a
        # state that no operating point holds gives the leakage of the state that it decays to.
        states, held = leakage_states(spec, kind), []
        for state, drives, stored in states:
            run = state_run(drives, nets, kind.output, load)
            values = measure(session, run, corner)
            settled(values, stored, corner, f"{where}, leakage when {state}")
            held.append(({pin: drive.end for pin, drive in run.drives.items()},
                         {f"xdut.{net}": values[f"net{k}"] for k, net in enumerate(nets)} | {node(kind.output): values["vend"]}))
        deck = session.folder / "held.sp"
        deck.write_text("\n".join(held_states(spec, netlist, corner, held)) + "\n")
        commands = [f"source {deck.name}", "op"]
        for k, (levels, _) in enumerate(held):
            drawn = [f"{corner.vdd:g} * i(vpower{k})"] + [f"{level * corner.vdd:g} * i(vin{k}_{node(pin)})" for pin, level in levels.items()]
            commands += [f"let leak{k} = -({' + '.join(drawn)})", f"let out{k} = v(s{k}_{node(kind.output)})"]
        names = [f"{name}{k}" for k in range(len(held)) for name in ("leak", "out")]
        values = session.ask(commands + [f"print {name}" for name in names], names)
        for k, (state, _, _) in enumerate(states):
            found["leakage"][state] = values[f"leak{k}"] * 1e12
        return found

    return drive


# Jobs and the Liberty cell

def grid_drive(make, point, grid, corner, where):
    """A job's drive over the delay grid: make(slew s, load pF) gives (run, edge), point(run, edge, values, where) a result."""
    def drive(session):
        rows = []
        for slew in grid.slews:
            row = []
            for load in grid.loads:
                run, edge = make(slew * 1e-9, load)
                row.append(point(run, edge, measure(session, run, corner), f"{where} at slew {slew} ns and load {load} pF"))
            rows.append(row)
        return rows
    return drive


def pulse_width_drive(spec, kind, grid, corner, where, slews=CONSTRAINT_SLEWS, previous=None):
    """{(0, j): least pulse width in ps that stores either level}: the pulse for 0, which is the longer at almost every
    point, searched from previous {(0, j): ps} where it holds a point, then each point of the pulse for 1 run at that
    width and searched above it only where it fails there."""
    def drive(session):
        probes = {level: Probe(session, spec.kind, kind, Constraint("pulse", level), grid.loads[0], corner,
                               f"{where}, min_pulse_width storing {level}") for level in (0, 1)}
        first = probes[0]
        start = (first.reference(slews[0] * 1e-9, slews[0] * 1e-9) * 1e12, COLD_STEP)
        # A pulse width grows about linearly with the slew of its edges.
        found = searched_table(lambda i, j: first.point(slews[i] * 1e-9, slews[j] * 1e-9), slews, start, None, [0], previous)
        return later_table(lambda i, j: probes[1].point(slews[i] * 1e-9, slews[j] * 1e-9), found)
    return drive


def constraints_of(spec):
    if spec.kind == "latch":
        return [Constraint(kind, edge) for kind in ("setup", "hold") for edge in (1, 0)]
    if spec.kind == "flop":
        return [Constraint(kind, edge, capture) for capture in (1, 0) for kind in ("setup", "hold") for edge in (1, 0)]
    return []


def constraint_pairs(spec):
    """(setup, hold) of each data edge that brings a level and the edge that takes it away, at each clock edge."""
    found = constraints_of(spec)
    return [(setup, hold) for setup in found if setup.kind == "setup" for hold in found
            if hold.kind == "hold" and hold.capture == setup.capture and hold.edge == 1 - setup.edge]


def cell_grid(spec, grid):
    """The delay grid of a cell: the library's, with a pulse generator's own slews and loads."""
    return Grid(grid.pulse_slews, grid.pulse_loads) if spec.kind == "pulse" else grid


def jobs(spec, netlist, corner, folder, grid=Grid(), starts=None):
    """The jobs of a latch, flop or pulse generator at one corner, each driving one ngspice session. Constraint
    searches start from starts {table name: {(i, j): ps}} where it holds a point (see starts_of)."""
    kind, grid, starts = kind_of(spec), cell_grid(spec, grid), starts or {}
    deck = "\n".join(circuit(spec, netlist, corner)) + "\n"
    where = f"{spec.name} at {corner.name}"
    found, cells = [], len(grid.slews) * len(grid.loads)

    devices = len(re.findall(r"(?im)^\s*[xm]\S*\s", Path(netlist).read_text()))

    def add(name, drive, runs):
        found.append(Job(spec.name, name, Path(folder) / name, deck, {}, 0, drive=drive, weight=runs * devices))

    def switching(rising):
        return lambda run, edge, values, where: switching_point(run, edge, values, rising, corner, where)

    if spec.kind == "latch":
        for edge in (1, 0):
            add(f"{kind.data}_{kind.output}_{EDGES[edge]}", grid_drive(
                lambda slew, load, edge=edge: transparent_run(kind, edge, slew, load, corner), switching(bool(edge)), grid, corner, where), cells)
            add(f"{kind.clock}_{kind.output}_{EDGES[edge]}", grid_drive(
                lambda slew, load, edge=edge: enable_run(kind, edge, slew, load, corner), switching(bool(edge)), grid, corner, where), 2 * cells)
        add("min_pulse_width", pulse_width_drive(spec, kind, grid, corner, where, previous=starts.get("min_pulse_width")), 32)
    elif spec.kind == "flop":
        for capture, edge in itertools.product((1, 0), (1, 0)):
            add(f"{kind.clock}_{kind.output}_{EDGES[capture]}_{EDGES[edge]}", grid_drive(
                lambda slew, load, capture=capture, edge=edge: clock_run(kind, capture, edge, slew, load, corner),
                switching(bool(edge)), grid, corner, where), 2 * cells)
    else:
        for clock_edge in (1, 0):
            if clock_edge in pulse_edges(spec):
                add(f"{kind.clock}_{kind.output}_{EDGES[clock_edge]}", grid_drive(
                    lambda slew, load, clock_edge=clock_edge: pulse_run(kind, clock_edge, slew, load, corner),
                    lambda run, edge, values, where: pulse_point(run, edge, values, corner, where), grid, corner, where), 2 * cells)
            else:
                add(f"{kind.clock}_{EDGES[clock_edge]}_quiet", grid_drive(
                    lambda slew, load, clock_edge=clock_edge: quiet_run(kind, clock_edge, slew, load, corner),
                    lambda run, edge, values, where: quiet_point(run, edge, values, corner, where), grid, corner,
                    f"{where}, {EDGES[clock_edge]} of {kind.clock}"), 2 * cells)
    # Without starts a pair runs about twice as long as a flop's delay table
    for setup, hold in constraint_pairs(spec):
        add(f"{setup.name}_and_{hold.name}", lambda session, setup=setup, hold=hold: setup_and_hold(
            session, spec.kind, kind, setup, hold, grid, corner, where, starts=starts), 4 * cells)
    add("pins", pins_drive(spec, kind, grid, corner, where, netlist), 2 * len(grid.slews) + 8)
    return found


def pulse_edges(spec):
    """The clock edges after which a pulse generator pulses, checked: one or both of 1 (rising) and 0 (falling)."""
    edges = spec.pulse_edges
    if not edges or len(set(edges)) != len(edges) or not set(edges) <= {0, 1}:
        raise ItsyError(f"{spec.name}: a pulse generator pulses after its rising edge (1), its falling edge (0) or both, "
                        f"not after {edges!r}")
    return edges


def arc_tables(rows, grid):
    """(delay, transition, energy) tables in ns, ns and pJ from rows of (delay s, slew s, energy J)."""
    return tuple(grid_table(grid, [[point[k] * scale for point in row] for row in rows]) for k, scale in ((0, 1e9), (1, 1e9), (2, 1e12)))


def constraint_values(found, slews=CONSTRAINT_SLEWS):
    """A 4 by 4 table in ns from {(i, j): ps}."""
    return Table(slews, slews, tuple(tuple(round(found[i, j]) / 1000 for j in range(len(slews))) for i in range(len(slews))))


def starts_of(library, spec, slews=CONSTRAINT_SLEWS):
    """{table name: {(i, j): ps}} of the constraint tables of spec that a Liberty library holds over slews, to start
    searches from; empty where it has no such cell."""
    cells = [cell for cell in library.cells if cell.name == spec.name]
    if spec.kind not in ("latch", "flop") or len(cells) != 1:
        return {}
    kind, pins = kind_of(spec), {pin.name: pin for pin in cells[0].pins}
    found = {}
    for constraint in constraints_of(spec) + ([Constraint("pulse", 1)] if spec.kind == "latch" else []):
        pin = pins.get(kind.clock if constraint.kind == "pulse" else kind.data)
        timings = [timing for timing in (pin.timing if pin else []) if timing.timing_type == constraint.timing_type]
        table = getattr(timings[0], "fall_constraint" if constraint.edge == 0 and constraint.kind != "pulse" else "rise_constraint") if len(timings) == 1 else None
        if table is None or table.index_1 != slews or table.index_2 not in (None, slews):
            continue
        found[constraint.name] = {(i, j): round(value * 1000) for i, row in enumerate(table.values) for j, value in enumerate(row)}
    return found


def pulse_width_table(found, slews=CONSTRAINT_SLEWS):
    """A pulse width table in ns over the related pin's slew from {(0, j): ps}."""
    return Table(slews, None, (tuple(found[0, j] / 1000 for j in range(len(slews))),))


def mean_table(first, second):
    return Table(first.index_1, first.index_2, tuple(tuple((a + b) / 2 for a, b in zip(one, two)) for one, two in zip(first.values, second.values)))


def cell(spec, results, grid, area):
    """The Liberty cell of a latch, flop or pulse generator from {job name: result}."""
    kind, grid = kind_of(spec), cell_grid(spec, grid)
    pins = results["pins"]
    made = liberty.Cell(spec.name, area, "logic", dict(pins["leakage"]), storage=dict(spec.storage) or None)

    def input_pin(name, clock=False):
        rise, fall = pins["capacitance"][name]
        return liberty.Pin(name, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall,
                           max_transition=grid.slews[-1], clock=clock)

    output = liberty.Pin(kind.output, "output", spec.functions.get(kind.output), max_capacitance=grid.loads[-1])
    if spec.kind == "pulse":
        clock = input_pin(kind.clock)
        edges = pulse_edges(spec)
        points = {edge: results[f"{kind.clock}_{kind.output}_{EDGES[edge]}"] for edge in (1, 0) if edge in edges}
        for sense, tables in pulse_arcs(points, grid):
            output.timing.append(liberty.Timing(kind.clock, sense, *(tables[name] for name in liberty.TABLES)))
        quiet = [results[f"{kind.clock}_{EDGES[edge]}_quiet"] for edge in (1, 0) if edge not in edges]
        output.internal_power.append(liberty.Power(kind.clock, *pulse_power(points, grid, quiet)))
        made.pins = [clock, output]
        return made

    tables_by_name = {name: table for result in results.values() if isinstance(result, dict) and "capacitance" not in result
                      for name, table in result.items() if isinstance(table, dict)}
    data, clock = input_pin(kind.data), input_pin(kind.clock, clock=True)
    passive = [Table(grid.slews, None, (row,)) for row in pins["energy"]]
    # Only while the output holds, since its own internal power counts the clock edges that switch it
    clock.internal_power.append(liberty.Power(None, *passive, f"({kind.data}&{kind.output})|(!{kind.data}&!{kind.output})"))
    for constraint in constraints_of(spec):
        if constraint.edge == 0:
            continue
        names = [Constraint(constraint.kind, edge, constraint.capture).name for edge in (1, 0)]
        tables = [constraint_values(tables_by_name[name]) for name in names]
        data.timing.append(liberty.Timing(kind.clock, timing_type=constraint.timing_type, rise_constraint=tables[0], fall_constraint=tables[1]))
    if spec.kind == "latch":
        clock.timing.append(liberty.Timing(kind.clock, timing_type="min_pulse_width", rise_constraint=pulse_width_table(results["min_pulse_width"])))
        for related, sense, timing_type in ((kind.data, "positive_unate", "combinational"), (kind.clock, "non_unate", "rising_edge")):
            rise, fall = (arc_tables(results[f"{related}_{kind.output}_{EDGES[edge]}"], grid) for edge in (1, 0))
            output.timing.append(liberty.Timing(related, sense, rise[0], rise[1], fall[0], fall[1], timing_type))
            output.internal_power.append(liberty.Power(related, rise[2], fall[2]))
    else:
        energies = []
        for capture in (1, 0):
            rise, fall = (arc_tables(results[f"{kind.clock}_{kind.output}_{EDGES[capture]}_{EDGES[edge]}"], grid) for edge in (1, 0))
            output.timing.append(liberty.Timing(kind.clock, "non_unate", rise[0], rise[1], fall[0], fall[1],
                                                "rising_edge" if capture else "falling_edge"))
            energies.append((rise[2], fall[2]))
        # Both edges take the bit, and they come in turn, so each output edge's energy is the mean of the two.
        output.internal_power.append(liberty.Power(kind.clock, *(mean_table(energies[0][k], energies[1][k]) for k in (0, 1))))
    made.pins = [data, clock, output]
    if spec.bank:
        made.pins, made.storage, made.bank = bank_pins(spec, kind, data, clock, output), None, [
            dict(spec.storage) | bit for bit in spec.bank]
    made.pins = [next(pin for pin in made.pins if pin.name == name) for name in (*spec.inputs, *spec.outputs)]
    return made


def bank_pins(spec, kind, data, clock, output):
    """The pins of a multi-bit cell, every bit with the tables of the one characterised."""
    pins = [clock]
    for bit in spec.bank:
        renamed = {kind.data: bit["data_in"], kind.output: bit["output"]}
        pins.append(dataclasses.replace(data, name=bit["data_in"], timing=list(data.timing), internal_power=list(data.internal_power)))
        timings = [dataclasses.replace(timing, related_pin=renamed.get(timing.related_pin, timing.related_pin)) for timing in output.timing]
        powers = [dataclasses.replace(power, related_pin=renamed.get(power.related_pin, power.related_pin)) for power in output.internal_power]
        pins.append(dataclasses.replace(output, name=bit["output"], function=spec.functions[bit["output"]], timing=timings,
                                        internal_power=powers))
    return pins
