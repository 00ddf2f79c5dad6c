"""Capture benches. A latch or flop takes 16 bits with D switching at its own Liberty setup before each capturing
edge and its Liberty hold after it, and Q is read before the next edge. For EPTSPC_X1 the edge is the fall of P at
the farthest latch of the routed pulse net, found in a first run with D held (a second run must reproduce it), so
the latch is held to its constraints in the circuit where it is used."""
import os
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError
from itsy.bench import constraints, decks, load, measure, waves
from itsy.char import spice

# Bit captured at each CLK edge, from a rising one: 0 and 1 at both edge kinds, each both after the same bit and
# after the other one.
PATTERN = (1, 0, 0, 1, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0, 1, 0)

# EPTSPC4_X1's bits in capture4_de: the pattern, its complement, and both again two edges on, so that the bits on
# either side of each one switch against it at most edges and every bit keeps the pattern's mix of 0 and 1 at both
# edge kinds.
TURNED = PATTERN[2:] + PATTERN[:2]
BANK_PATTERNS = (PATTERN, tuple(1 - bit for bit in PATTERN), TURNED, tuple(1 - bit for bit in TURNED))

# P may move this much between the two runs of a bench on a pulse generator before D's placement counts as void.
REPEAT_TOLERANCE = 1e-12

# Within the time from a capture's hold to the next edge, Q is read at the middle and a D edge that only sets up
# the next capture comes at three quarters.
SAMPLE_AT, REARM_AT = 0.5, 0.75


@dataclass(frozen=True)
class Bench:
    cell: str
    related: str  # the pin that D's constraints refer to
    kinds: dict  # {rising CLK edge: (setup type, hold type)}, for each CLK edge that takes a bit
    generator: str = None  # the pulse generator that drives the routed pulse net, or None for CLK straight into the cell
    stride: int = 1  # CLK edges from one capture to the next: 2 where only the rising edges take a bit
    bits: tuple = (("D", "Q", PATTERN),)  # (data pin, output pin, the bits it takes) of each bit of the cell

    def edges(self):
        """The CLK edges of the run, two for each bit where only the rising edges take one."""
        return len(PATTERN) * self.stride

    def captures(self, pattern=PATTERN):
        return [Capture(edge, edge % 2 == 0, bit) for edge, bit in zip(range(0, self.edges(), self.stride), pattern)]

    def nodes(self):
        """(data node, output node) of each bit: d and q for a cell of one bit."""
        if len(self.bits) == 1:
            return [("d", "q")]
        return [(f"d{k}", f"q{k}") for k in range(len(self.bits))]


BENCHES = {
    "capture_de": Bench("EPTSPC_X1", "P", {True: ("setup_falling", "hold_falling"), False: ("setup_falling", "hold_falling")}, "PGEN_DE"),
    "capture_se": Bench("EPTSPC_X1", "P", {True: ("setup_falling", "hold_falling")}, "PGEN_SE", 2),
    "capture_det": Bench("DETSPC_X1", "CLK", {True: ("setup_rising", "hold_rising"), False: ("setup_falling", "hold_falling")}),
    "capture4_de": Bench("EPTSPC4_X1", "P", {True: ("setup_falling", "hold_falling"), False: ("setup_falling", "hold_falling")},
                         "PGEN_DE", bits=tuple((f"D{k}", f"Q{k}", pattern) for k, pattern in enumerate(BANK_PATTERNS))),
}


@dataclass
class Capture:
    edge: int  # index of the CLK edge
    rising_clock: bool
    bit: int
    reference: float = None  # s, the edge that D's constraints count from; None when P did not fall
    related_slew: float = None  # ns
    setup: float = None  # ns
    hold: float = None  # ns
    sample: float = None  # s
    level: float = None  # V, Q at the sample
    watch: float = None  # s, up to which Q must keep the bit from its sample on, across CLK edges that take none
    error: str = ""


def constraint_values(tables, bench, capture, data_slew):
    """(setup, hold) in ns: setup of D moving to the bit, hold of D leaving it."""
    setup_kind, hold_kind = bench.kinds[capture.rising_clock]
    arriving, leaving = ("rise", "fall") if capture.bit else ("fall", "rise")
    return (tables[setup_kind, arriving].at(data_slew, capture.related_slew),
            tables[hold_kind, leaving].at(data_slew, capture.related_slew))


def place(captures, bounds, data_slew, stride=1):
    """D's edges for the captures that have a reference edge, and each one's sample time.

    bounds[k] is the half-supply time of CLK edge k, with one more after the last, and a capture takes its bit at
    every stride-th edge. D holds the other value up to the setup time, the bit up to the hold time and the other
    value again after it, so every capture sees a late arrival and an early departure. Where the next bit differs,
    one more edge sets D up for it.

    With a stride of 2 the falling CLK edge between two captures must take no bit. D then holds the other value
    across it, so that a pulse after it would flip Q, and Q is watched from its sample up to the next capture's
    CLK edge. The edge that sets up a differing next bit comes after the falling one."""
    placed = [capture for capture in captures if capture.reference is not None]
    if not placed:
        return [], 1 - captures[0].bit
    edges = []
    for at, capture in enumerate(placed):
        arrive = capture.reference - capture.setup * 1e-9
        leave = capture.reference + capture.hold * 1e-9
        if leave <= arrive:
            raise ItsyError(f"edge {capture.edge}: setup {capture.setup * 1e3:.1f} ps and hold {capture.hold * 1e3:.1f} ps "
                            "leave D no time at the captured value")
        following = placed[at + 1] if at + 1 < len(placed) else None
        after, limit = bounds[capture.edge + 1], bounds[capture.edge + stride]
        if following is not None:
            limit = min(limit, following.reference - following.setup * 1e-9)
        if edges and arrive <= edges[-1].centre:
            raise ItsyError(f"edge {capture.edge}: D must arrive at {arrive * 1e9:.4g} ns, before the previous "
                            f"capture lets it go at {edges[-1].centre * 1e9:.4g} ns")
        if leave >= min(after, limit):
            raise ItsyError(f"edge {capture.edge}: the hold ends at {leave * 1e9:.4g} ns, after the next edge or "
                            f"arrival at {min(after, limit) * 1e9:.4g} ns")
        edges += [decks.Edge(arrive, bool(capture.bit), data_slew), decks.Edge(leave, not capture.bit, data_slew)]
        capture.sample = leave + SAMPLE_AT * (min(after, limit) - leave)
        rearm_from = leave
        if stride > 1:
            if limit <= after:
                raise ItsyError(f"edge {capture.edge}: the next capture's D arrives at {limit * 1e9:.4g} ns, not after "
                                f"the CLK edge at {after * 1e9:.4g} ns that must take no bit")
            capture.watch, rearm_from = bounds[capture.edge + stride], after
        if following is not None and following.bit != capture.bit:
            edges.append(decks.Edge(rearm_from + REARM_AT * (limit - rearm_from), bool(capture.bit), data_slew))
    return edges, 1 - placed[0].bit


def judge(captures, time, output, supply):
    """Errors: a capture with no reference edge, Q not within 10 % of the bit's rail at its sample, or Q leaving
    that band between its sample and its watch time."""
    for capture in captures:
        if capture.reference is None:
            capture.error = capture.error or "no fall of P after this edge"
            continue
        capture.level = waves.value_at(time, output, capture.sample)
        if waves.bit(capture.level, supply) != capture.bit:
            capture.error = f"Q is {capture.level:.3f} V, and should be {capture.bit}"
        elif capture.watch is not None:
            left = waves.first_departure(time, output, capture.bit, supply, capture.sample)
            if left is not None and left < capture.watch:
                capture.error = (f"Q left {capture.bit} at {left * 1e9:.4f} ns, before the next capture's CLK edge at "
                                 f"{capture.watch * 1e9:.4f} ns")
    return sum(1 for capture in captures if capture.error)


def narrowest_pulse(time, pulse, supply, bounds, stride=1):
    """The narrowest positive pulse at half supply that starts and ends within one half period, in ps, or None. With
    a stride of 2 only the half periods after the rising CLK edges count."""
    widths = []
    for start, end in list(zip(bounds[:-1], bounds[1:]))[::stride]:
        found = waves.pulse_after(time, pulse, supply, start, end)
        if found:
            widths.append((found[1] - found[0]) * 1e12)
    return min(widths) if widths else None


def find_references(captures, time, pulse, supply, bounds):
    """Set each capture's reference (the fall of P at half supply) and P's fall time, where P made a full-swing
    pulse after the capture's CLK edge. Any other P, such as one that rests high and dips after each edge, takes no
    bit, so its captures keep no reference and count as errors."""
    swinging = {interval for interval, _, _ in waves.full_swing_pulses(time, pulse, supply, bounds)}
    falls = falls_of_p(time, pulse, supply, bounds)
    for capture in captures:
        fall = falls[capture.edge]
        if capture.edge not in swinging or fall is None:
            capture.error = "P made no full-swing pulse after this edge"
            continue
        capture.related_slew = waves.transition(time, pulse, supply, fall, False) * 1e9
        capture.reference = fall


def falls_of_p(time, pulse, supply, bounds):
    """The first fall of P through half supply after each CLK edge and before the next, or None."""
    return [waves.first_crossing(time, pulse, supply / 2, False, start, end) for start, end in zip(bounds[:-1], bounds[1:])]


# Runs

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    found = {name: os.environ.get(name, "") for name in names}
    if missing := [name for name, value in found.items() if not value]:
        raise ItsyError(f"{', '.join(missing)} not set; signoff sets them for each run of a command bench")
    for name in names[:3]:
        path = Path(found[name])
        if not (path.is_dir() if name == "SIGNOFF_DIR" else path.is_file()):
            raise ItsyError(f"{name} names {path}, which does not exist")
    return found


def clock_source(edges=len(PATTERN)):
    return decks.source("clk", "clk", decks.normalised(decks.clock_edges(edges), 0))


def data_source(edges, initial, node="d"):
    return decks.source(node, node, decks.normalised(edges, initial))


def simulate(folder, title, header, netlist, circuit, vectors, stop, step=decks.MAX_STEP, decks_only=False):
    """The waveforms of the deck's run, or with decks_only None, once the deck and its .spiceinit are written."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"', "vvdd vdd 0 {vdd}", *circuit,
             *decks.control(stop, vectors, "waves.txt", step)]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    if decks_only:
        spice.write_spiceinit(folder)
        return None
    run_ngspice(deck)
    return waves.read(folder / "waves.txt")


def run_ngspice(deck):
    """(standard output, CPU s) of ngspice in batch in the deck's folder, with the kit's models and one thread. Its
    CPU time also goes to the process's tally, which the bench prints."""
    return spice.run(deck)


def main(name, liberty_pattern, spef_path=decks.SPEF, settings=None, decks_only=False):
    """The bench's figures. With decks_only its first deck is written and nothing runs: the second deck of a bench on
    a pulse generator places D against the falls of P that the first run finds."""
    bench = BENCHES[name]
    settings = settings or environment()
    folder, corner = Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_CORNER"]
    liberty = decks.liberty_file(liberty_pattern, corner)
    kinds = sorted({kind for pair in bench.kinds.values() for kind in pair})
    tables = [constraints.read(liberty, bench.cell, data, bench.related, kinds) for data, _, _ in bench.bits]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    cell_ports = spice.subcircuit_ports(netlist, bench.cell)
    stop = decks.FIRST_EDGE + bench.edges() * decks.HALF_PERIOD
    nodes = bench.nodes()
    taken = [bench.captures(pattern) for _, _, pattern in bench.bits]
    pins = {pin: node for (data, output, _), pair in zip(bench.bits, nodes) for pin, node in zip((data, output), pair)}
    signals = [node for pair in nodes for node in pair]

    if bench.generator:
        network = decks.pulse_network(spef_path, liberty)
        print(decks.describe(network, spef_path))
        circuit = [*clock_source(bench.edges()),
                   *decks.pulse_net(network, spice.subcircuit_ports(netlist, bench.generator),
                                    spice.subcircuit_ports(netlist, "EPTSPC_X1"), reduced=load.subcircuits(netlist),
                                    generator=bench.generator, far_cell=bench.cell, far_pins=pins, far_ports=cell_ports)]
        vectors = ["vdd", "clk", decks.FAR, *signals]
        held = simulate(folder / "held", f"{name} at {corner}, D held", header, netlist,
                        circuit + [f"v{data} {data} 0 0" for data, _ in nodes], vectors, stop, decks_only=decks_only)
        if decks_only:
            return None
        supply = measure.supply_of(held)
        bounds = measure.clock_bounds(held, supply, bench.edges())
        for captures in taken:
            find_references(captures, held.time, held[decks.FAR], supply, bounds)
    else:
        circuit = [*clock_source(bench.edges()),
                   decks.instance("xdut", cell_ports, bench.cell, {**pins, "CLK": "clk", "VDD": "vdd", "VSS": "0"}),
                   *(f"c{output} {output} 0 {decks.Q_LOAD:.6g}" for _, output in nodes)]
        vectors = ["vdd", "clk", *signals]
        bounds = [decks.FIRST_EDGE + k * decks.HALF_PERIOD for k in range(bench.edges() + 1)]
        for captures in taken:
            for capture in captures:
                capture.reference, capture.related_slew = bounds[capture.edge], decks.CLK_SLEW

    sources = []
    for captures, table, (data, _) in zip(taken, tables, nodes):
        for capture in captures:
            if capture.reference is not None:
                capture.setup, capture.hold = constraint_values(table, bench, capture, decks.D_SLEW)
        edges, initial = place(captures, bounds, decks.D_SLEW, bench.stride)
        sources += data_source(edges, initial, data)
    run = simulate(folder / "capture", f"{name} at {corner}, D at its setup and hold", header, netlist,
                   circuit + sources, vectors, stop, decks_only=decks_only)
    if decks_only:
        return None
    supply = measure.supply_of(run)
    measured = measure.clock_bounds(run, supply, bench.edges())
    if any(abs(a - b) > 1e-13 for a, b in zip(measured, bounds)):
        raise ItsyError(f"CLK crosses half supply at {[round(t * 1e12, 2) for t in measured]} ps, not at the planned "
                        f"{[round(t * 1e12, 2) for t in bounds]} ps")
    if bench.generator:
        repeated = falls_of_p(run.time, run[decks.FAR], supply, bounds)
        for capture in taken[0]:
            fall = repeated[capture.edge]
            if capture.reference is not None and (fall is None or abs(fall - capture.reference) > REPEAT_TOLERANCE):
                moved = "vanished" if fall is None else f"moved by {(fall - capture.reference) * 1e12:.2f} ps"
                raise ItsyError(f"edge {capture.edge}: the fall of P {moved} between the two runs, so D was not "
                                "placed at its constraints")
    errors = sum(judge(captures, run.time, run[output], supply) for captures, (_, output) in zip(taken, nodes))
    figures = {"errors": errors, "ok": int(errors == 0)}
    if bench.generator:
        width = narrowest_pulse(run.time, run[decks.FAR], supply, bounds, bench.stride)
        if width is not None:
            figures["pw_ps"] = width
    if len(taken) == 1:
        report(folder / f"{name}.txt", taken[0], figures)
    else:
        report(folder / f"{name}.txt", [capture for captures in taken for capture in captures], figures,
               [data for data, _, _ in bench.bits for _ in range(len(taken[0]))])
    return figures


def shown(value, scale, digits):
    return "-" if value is None else f"{value * scale:.{digits}f}"


def report(path, captures, figures, pins=None):
    """A table of the captures, with each one's data pin in a first column where pins are given."""
    lines = [("pin  " if pins else "") + "edge  clock  bit  reference_ns  related_slew_ps  setup_ps  hold_ps  sample_ns  q_v  watched_to_ns  result"]
    for at, capture in enumerate(captures):
        lines.append((f"{pins[at]:3s}  " if pins else "") + f"{capture.edge:4d}  {'rise' if capture.rising_clock else 'fall':5s}  {capture.bit:3d}  "
                     f"{shown(capture.reference, 1e9, 4):>12s}  {shown(capture.related_slew, 1e3, 1):>15s}  "
                     f"{shown(capture.setup, 1e3, 1):>8s}  {shown(capture.hold, 1e3, 1):>7s}  "
                     f"{shown(capture.sample, 1e9, 4):>9s}  {shown(capture.level, 1, 3):>5s}  "
                     f"{shown(capture.watch, 1e9, 4):>13s}  {capture.error or 'ok'}")
    lines += [f"{name}: {value:g}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")
