import math
import re
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError, read_file, writable
from itsy.char import jobs, spice
from itsy.tech import kit_root
from itsy.views import liberty

REPOSITORY = spice.REPOSITORY
CORNER = "typ_1p20V_25C"
CELL = "INV_X1"
KIT_CELL = "sg13g2_inv_1"
KIT_LIBERTY = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
OUR_LIBERTY = Path("liberty", f"itsy_{CORNER}.lib")
WORK = Path("build", "compare")
REPORT = Path("results", "inv_x1.md")
COMMAND = "itsy compare"

FANOUT = 4
SETTLED = 1e-4  # ns, the largest change of either slew between the last two steps
STEPS = 100
AGREEMENT = 0.15  # the bound that tests/test_compare.py puts on each FO4 delay, chain against Liberty

# The third stage is measured, so that its input edge comes from a loaded stage and its load
# includes the Miller capacitance of a switching fourth stage.
STAGES = 5
MEASURED = 3
RAMP_SLEW = 0.05  # ns, 20 to 80 % of the first stage's input ramp
FIRST_EDGE = 0.1e-9  # s
SECOND_EDGE = 1.1e-9
STOP = 2.1e-9
CHAIN_STEP = 1e-12
CHAIN_VALUES = ("rise", "fall", "rise_transition", "fall_transition")
INPUT, OUTPUT = "A", "Y"


@dataclass(frozen=True)
class Pair:
    """One of our drivers and the kit cell that it is compared with."""

    cell: str
    kit_cell: str
    report: Path
    inverting: bool = True
    kit_output: str = OUTPUT

    @property
    def lef(self):
        return Path("lef", f"{self.cell}.lef")

    @property
    def netlist(self):
        return Path("build", "extracted", f"{self.cell}.spice")

    @property
    def kit_netlist(self):
        return Path("build", "extracted", f"{self.kit_cell}.spice")


PAIRS = {pair.cell: pair for pair in (
    Pair(CELL, KIT_CELL, REPORT),
    Pair("INV_X4", "sg13g2_inv_4", Path("results", "inv_x4.md")),
    Pair("BUF_X2", "sg13g2_buf_2", Path("results", "buf_x2.md"), inverting=False, kit_output="X"),
)}


@dataclass(frozen=True)
class Inverter:
    """Area in um2, input capacitance in pF and tables in ns and pF of one inverter, read from a Liberty file."""

    name: str
    source: str
    area: float
    capacitance: float
    cell_rise: liberty.Table
    rise_transition: liberty.Table
    cell_fall: liberty.Table
    fall_transition: liberty.Table


@dataclass(frozen=True)
class Delay:
    """FO4 figures in ns: delays of a rising and a falling output, with the output slews that feed the next stage."""

    rise: float
    fall: float
    rise_transition: float
    fall_transition: float
    load: float = None  # pF
    steps: int = None

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


# Liberty

def _one(groups, what, where, line):
    if len(groups) != 1:
        raise ItsyError(f"{where}:{line}: {len(groups)} {what}, not one")
    return groups[0]


def inverter(path, name, input_pin=INPUT, output_pin=OUTPUT, inverting=True):
    """The Inverter named name in a Liberty file, with the arc from input_pin to output_pin. A buffer (inverting
    false) is read the same way, with a positive_unate arc."""
    where = str(path)
    top = liberty.read(path)
    cell = _one([group for group in top.all("cell") if group.name == name], f"cells named {name}", where, top.line)
    pins = cell.all("pin")
    found = {}
    for pin in (input_pin, output_pin):
        found[pin] = _one([group for group in pins if group.name == pin], f"pins {pin} in cell {name}", where, cell.line)
    timing = _one([group for group in found[output_pin].all("timing") if group.get("related_pin") == input_pin],
                  f"timing groups of {output_pin} related to {input_pin} in cell {name}", where, found[output_pin].line)
    sense, kind = ("negative_unate", "an inverter's") if inverting else ("positive_unate", "a buffer's")
    if timing.get("timing_sense") != sense:
        raise ItsyError(f"{where}:{timing.line}: the arc {input_pin} to {output_pin} of {name} is "
                        f"{timing.get('timing_sense')}, not {sense} as {kind}")
    tables = {kind: liberty.read_table(_one(timing.all(kind), f"{kind} tables", where, timing.line), where)
              for kind in liberty.TABLES}
    return Inverter(name, where, liberty.float_of(cell, "area", where), liberty.float_of(found[input_pin], "capacitance", where), **tables)


def _segment(index, value, what):
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ItsyError(f"the {what} index {index} does not rise through two or more points")
    if not index[0] <= value <= index[-1]:
        raise ItsyError(f"{what} {value:.6g} lies outside the table's index, {index[0]:g} to {index[-1]:g}")
    k = next(k for k in range(len(index) - 1) if value <= index[k + 1])
    return k, (value - index[k]) / (index[k + 1] - index[k])


def interpolate(table, slew, load):
    """Bilinear interpolation in a table of slew (index_1) and load (index_2). Neither may lie outside the index."""
    i, u = _segment(table.index_1, slew, "slew")
    j, v = _segment(table.index_2, load, "load")
    rows = table.values
    return ((1 - u) * ((1 - v) * rows[i][j] + v * rows[i][j + 1])
            + u * ((1 - v) * rows[i + 1][j] + v * rows[i + 1][j + 1]))


def fo4(cell, fanout=FANOUT, inverting=True):
    """The Delay of a driver driving fanout copies of its own input capacitance, in a chain of like stages.

    In an inverter chain a rising output follows a falling input, so each edge's input slew is the other edge's
    output slew. In a buffer chain it is the edge's own. Both are iterated until neither changes by more than
    SETTLED."""
    load = fanout * cell.capacitance

    def look(kind, slew):
        try:
            return interpolate(getattr(cell, kind), slew, load)
        except ItsyError as error:
            raise ItsyError(f"{cell.source}: {cell.name} {kind}: {error}") from None

    def inputs(rise_slew, fall_slew):
        return (fall_slew, rise_slew) if inverting else (rise_slew, fall_slew)

    rise_slew, fall_slew = cell.rise_transition.index_1[0], cell.fall_transition.index_1[0]
    for step in range(1, STEPS + 1):
        before_rise, before_fall = inputs(rise_slew, fall_slew)
        rise_next, fall_next = look("rise_transition", before_rise), look("fall_transition", before_fall)
        change = max(abs(rise_next - rise_slew), abs(fall_next - fall_slew))
        rise_slew, fall_slew = rise_next, fall_next
        if change <= SETTLED:
            before_rise, before_fall = inputs(rise_slew, fall_slew)
            return Delay(look("cell_rise", before_rise), look("cell_fall", before_fall), rise_slew, fall_slew, load, step)
    raise ItsyError(f"{cell.source}: the FO4 slews of {cell.name} still change by {change * 1e3:.3g} ps after {STEPS} steps, "
                    f"more than {SETTLED * 1e3:g} ps")


# Table entries against a reference

@dataclass(frozen=True)
class Point:
    """One entry of our table and the reference's entry at the same slew and load."""

    table: str
    slew: float  # ns
    load: float  # pF
    ours: float
    theirs: float

    @property
    def key(self):
        return self.table, self.slew, self.load

    @property
    def difference(self):
        return (self.ours - self.theirs) / self.theirs

    def __str__(self):
        return f"{self.table} at {self.slew:g} ns and {self.load:g} pF: ours {self.ours:.4g}, theirs {self.theirs:.4g}, {self.difference * 100:+.1f} %"


def _position(index, value, what, where):
    found = [k for k, entry in enumerate(index) if math.isclose(entry, value, rel_tol=1e-9)]
    if len(found) != 1:
        raise ItsyError(f"{where}: {what} {value:g} is {len(found)} times in the reference's index, not once")
    return found[0]


def table_points(ours, theirs, kinds=liberty.TABLES, where="reference"):
    """[Point] of every entry of our tables {kind: Table} against the reference's tables {kind: Table}. Each of our
    index values must be in the reference's index, and each reference value above zero."""
    points = []
    for kind in kinds:
        if kind not in ours or kind not in theirs:
            raise ItsyError(f"{where}: {'ours' if kind not in ours else 'the reference'} has no {kind} table")
        mine, reference = ours[kind], theirs[kind]
        for i, slew in enumerate(mine.index_1):
            row = _position(reference.index_1, slew, f"{kind} slew", where)
            for j, load in enumerate(mine.index_2):
                value = reference.values[row][_position(reference.index_2, load, f"{kind} load", where)]
                if not value > 0:
                    raise ItsyError(f"{where}: {kind} at {slew:g} ns and {load:g} pF is {value:g}, and a difference needs it above zero")
                points.append(Point(kind, slew, load, mine.values[i][j], value))
    return points


def disagreements(points, bound, misses, tolerance):
    """Messages for each point off its reference by more than bound that is not a listed miss, and for each listed
    miss {(table, slew, load): (ours, theirs)} that is not among the points or whose difference has moved from the
    listed one by more than tolerance. A listed miss within bound is an error in the list."""
    found = {point.key: point for point in points}
    messages = []
    for key, (ours, theirs) in misses.items():
        listed = Point(*key, ours, theirs)
        if abs(listed.difference) <= bound:
            raise ItsyError(f"the miss {listed} is within {bound * 100:g} %")
        if key not in found:
            messages.append(f"the listed miss {listed} is not among the points")
        elif abs(found[key].difference - listed.difference) > tolerance:
            messages.append(f"{found[key]}, which the list of misses has at {listed.difference * 100:+.1f} %")
    messages += [f"{point}, beyond {bound * 100:g} %" for point in points
                 if point.key not in misses and abs(point.difference) > bound]
    return messages


def lef_area(path, macro):
    """Width times height in um2 from the SIZE of a LEF macro."""
    path = Path(path)
    lines = read_file(path).split("\n")
    inside = False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:2] == ["MACRO", macro]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [macro]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.fullmatch(rf"SIZE ({spice.NUMBER}) BY ({spice.NUMBER}) ;", " ".join(words))
            if not match:
                raise ItsyError(f"{path}:{number}: cannot read {line.strip()!r}")
            return float(match[1]) * float(match[2])
    raise ItsyError(f"{path}: " + (f"macro {macro} has no SIZE" if inside else f"no MACRO {macro}"))


# ngspice chain

def chain_deck(netlist, corner, cell=CELL, output=OUTPUT, inverting=True):
    """A chain of STAGES inverters or buffers, each output loaded by FANOUT inputs, with a rising and a falling ramp."""
    netlist = Path(netlist).resolve()
    ports = spice.subcircuit_ports(netlist, cell)
    wanted = {INPUT, output, jobs.SUPPLY, jobs.GROUND}
    if {port.upper() for port in ports} != wanted or len(ports) != len(wanted):
        raise ItsyError(f"{netlist}: .subckt {cell} has ports {' '.join(ports)}, not {' '.join(sorted(wanted))}")

    def instance(name, source, drain):
        nodes = {INPUT: source, output: drain, jobs.SUPPLY: "vdd", jobs.GROUND: "vss"}
        return f"x{name} {' '.join(nodes[port.upper()] for port in ports)} {cell}"

    low, high = 0, corner.vdd
    ramp = RAMP_SLEW * 1e-9 / 0.6
    times = (0, FIRST_EDGE, FIRST_EDGE + ramp, SECOND_EDGE, SECOND_EDGE + ramp)
    levels = (low, low, high, high, low)
    lines = [f"* FO4 chain of {STAGES} {cell} at {corner.name}", *spice.model_lines(corner), jobs.OPTIONS,
             f'.include "{netlist}"', f"vpower vdd 0 {corner.vdd:g}", "vground vss 0 0",
             "vin n0 0 pwl(" + " ".join(f"{jobs.seconds(t)} {level:g}" for t, level in zip(times, levels)) + ")"]
    for stage in range(1, STAGES + 1):
        lines.append(instance(f"stage{stage}", f"n{stage - 1}", f"n{stage}"))
    for stage in range(1, STAGES + 1):
        extra = FANOUT - (stage < STAGES)
        lines += [instance(f"load{stage}_{k}", f"n{stage}", f"m{stage}_{k}") for k in range(1, extra + 1)]

    before, after, half = f"n{MEASURED - 1}", f"n{MEASURED}", corner.vdd / 2
    lower, upper = 0.2 * corner.vdd, 0.8 * corner.vdd
    lines += [f".save {' '.join(f'v(n{stage})' for stage in range(STAGES + 1))}", ".control", *spice.limit_lines(STOP, CHAIN_STEP),
              f"tran {jobs.seconds(CHAIN_STEP)} {jobs.seconds(STOP)} 0 {jobs.seconds(CHAIN_STEP)}", "echo ITSY fo4"]
    opposite = {"rise": "fall", "fall": "rise"}
    lines += [f"meas tran {edge} trig v({before}) val={half:g} {opposite[edge] if inverting else edge}=1 "
              f"targ v({after}) val={half:g} {edge}=1" for edge in ("fall", "rise")]
    lines += [              f"meas tran rise_transition trig v({after}) val={lower:g} rise=1 targ v({after}) val={upper:g} rise=1",
              f"meas tran fall_transition trig v({after}) val={upper:g} fall=1 targ v({after}) val={lower:g} fall=1",
              "echo ITSY done", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain(netlist, folder, corner_name=CORNER, cell=CELL, output=OUTPUT, inverting=True):
    """(Delay of the chain's middle stage, CPU time in s) from one ngspice run in folder."""
    corner = spice.corner(corner_name)
    folder = writable(folder)
    deck = folder / "deck.sp"
    deck.write_text(chain_deck(netlist, corner, cell, output, inverting))
    output, cpu = spice.run(deck)
    values = spice.parse(output, {"fo4": CHAIN_VALUES}, str(folder / "ngspice.log"))["fo4"]
    for key, value in values.items():
        if value <= 0:
            raise ItsyError(f"{folder / 'ngspice.log'}: {key} of stage {MEASURED} is {value:.4g} s, not positive")
    return Delay(*(values[key] * 1e9 for key in CHAIN_VALUES)), cpu


def edge_shapes(netlist, folder, corner_name=CORNER, cell=CELL, shares=None):
    """{"rise": times, "fall": times} of the edges at the measured stage's input, in units of their 20 to 80 % slew
    from the first share, at each share of the swing."""
    import numpy

    from itsy import waveform

    shares = waveform.SHARES if shares is None else shares
    corner = spice.corner(corner_name)
    folder = writable(folder)
    data = (folder / "edges.txt").resolve()
    deck = chain_deck(netlist, corner, cell).replace("echo ITSY done", f"wrdata {data} v(n{MEASURED - 1})\necho ITSY done")
    (folder / "deck.sp").write_text(deck)
    spice.parse(spice.run(folder / "deck.sp")[0], {"fo4": CHAIN_VALUES}, str(folder / "ngspice.log"))
    try:
        table = numpy.loadtxt(data)
    except (OSError, ValueError) as error:
        raise ItsyError(f"{data}: cannot read the chain's waveform ({error})") from None
    times, volts = table[:, 0], table[:, 1] / corner.vdd
    found = {}
    # The first input edge rises, so the input of an odd stage rises with it.
    first_rises = (MEASURED - 1) % 2 == 0
    for name, begin, end, rising in (("first", 0, SECOND_EDGE, first_rises), ("second", SECOND_EDGE, STOP, not first_rises)):
        inside = (times >= begin) & (times < end)
        share = volts[inside] if rising else 1 - volts[inside]
        when = times[inside]
        crossing = [when[numpy.argmax(share >= level)] if (share >= level).any() else None for level in (0.2, 0.8, *shares)]
        if None in crossing:
            raise ItsyError(f"{data}: the {name} edge does not cross every share of the swing")
        slew = crossing[1] - crossing[0]
        found["rising" if rising else "falling"] = tuple((at - crossing[2]) / slew for at in crossing[2:])
    return found


# Report

def kit_liberty():
    return kit_root().parent / KIT_LIBERTY


def ratio(ours, theirs):
    return f"{ours / theirs:.3f}"


def difference(value, reference):
    return f"{(value - reference) / reference:+.1%}".replace("%", " %")


def report(pair, ours, kit, our_delay, kit_delay, lef, chained, kit_chained, deck, kit_deck):
    cell, kit_cell = pair.cell, pair.kit_cell
    kind = "inverter" if pair.inverting else "buffer"
    rows = [("area, Liberty (um2)", ours.area, kit.area, 1, 3), ("area, LEF SIZE (um2)", lef, None, 1, 3),
            ("input capacitance (fF)", ours.capacitance, kit.capacitance, 1e3, 3)]
    rows += [(f"FO4 delay, {key}, chain (ps)", getattr(chained, key), getattr(kit_chained, key), 1e3, 1) for key in ("rise", "fall", "mean")]
    rows += [(f"FO4 delay, {key}, Liberty (ps)", getattr(our_delay, key), getattr(kit_delay, key), 1e3, 1) for key in ("rise", "fall", "mean")]
    lines = [f"<!-- Generated by {COMMAND} (itsy/compare.py) from the Liberty files, the LEF and two ngspice runs; do not edit. -->",
             f"# {cell} against {kit_cell}", "",
             f"{cell} is compared with the kit's {kit_cell} at the typical corner (tt, 1.2 V, 25 C) in area, input "
             f"capacitance and fan-out-of-4 (FO4) delay. The FO4 delay of {cell} from our Liberty is then set against "
             f"a direct ngspice run of a chain of extracted {cell} cells.", "",
             f"## Our {kind} and the kit's", "",
             f"| figure | {cell} (ours) | {kit_cell} (kit) | ours / kit |", "|---|---|---|---|"]
    for label, value, other, scale, digits in rows:
        lines.append(f"| {label} | {value * scale:.{digits}f} | " + ("| |" if other is None else f"{other * scale:.{digits}f} | {ratio(value, other)} |"))
    follows = ("A rising output follows a falling input in a chain, so the input slew of each edge is the other edge's output slew"
               if pair.inverting else "A rising output follows a rising input in a chain of buffers, so the input slew of each edge is its own output slew")
    lines += ["",
              f"The chain rows come from the same ngspice bench run on each extracted cell ({deck} and {kit_deck}), so they "
              "compare the two layouts directly. "
              f"The Liberty rows come from {OUR_LIBERTY}, which `itsy char` (run by `make char`) writes and `make update` copies, "
              f"and from the kit's {KIT_LIBERTY.name}. Each library was measured with its own input edge (ours is the "
              "normalized driver waveform that the file names), so the Liberty rows differ by more than the layouts do. "
              f"Our area also comes from the SIZE of {pair.lef}. "
              f"The FO4 delay is read from each cell's 7 x 7 tables by bilinear interpolation, at a load of four times the "
              f"input capacitance ({our_delay.load * 1e3:.2f} fF for ours, {kit_delay.load * 1e3:.2f} fF for the kit's). "
              f"{follows} at that load, iterated until both settle within 0.1 ps "
              f"(ours settle at {our_delay.rise_transition * 1e3:.1f} ps rising and {our_delay.fall_transition * 1e3:.1f} ps falling, "
              f"the kit's at {kit_delay.rise_transition * 1e3:.1f} ps and {kit_delay.fall_transition * 1e3:.1f} ps).", "",
              f"## FO4 delay of {cell}, Liberty against ngspice", "",
              f"| figure (ps) | our Liberty | ngspice chain | chain against Liberty |", "|---|---|---|---|"]
    for label, key in (("delay, rise", "rise"), ("delay, fall", "fall"), ("delay, mean", "mean"),
                       ("output slew, rise", "rise_transition"), ("output slew, fall", "fall_transition")):
        table, simulated = getattr(our_delay, key), getattr(chained, key)
        lines.append(f"| {label} | {table * 1e3:.1f} | {simulated * 1e3:.1f} | {difference(simulated, table)} |")
    outside = [key for key in ("rise", "fall", "mean")
               if abs(getattr(chained, key) - getattr(our_delay, key)) > AGREEMENT * getattr(our_delay, key)]
    verdict = (f"and the {' and '.join(outside)} {'delay lies' if len(outside) == 1 else 'delays lie'} outside it"
               if outside else "and all three delays lie within it")
    lines += ["",
              f"The check of this agreement in tests/test_compare.py allows {AGREEMENT:.0%} on each delay, {verdict}.".replace("%", " %"),
              "",
              f"The chain is {STAGES} {kind}s from build/extracted (written by `signoff extract signoff/itsy.toml {cell} {kit_cell}`), each "
              f"output loaded by the next stage and further inputs of the same cell to four in all, driven by a ramp of "
              f"{RAMP_SLEW * 1e3:g} ps at the first stage. The delays are from 50 % to 50 % and the slews from 20 % to 80 % "
              f"of stage {MEASURED}. Both decks run in batch by `{COMMAND}` with the kit's typical models and "
              "one ngspice thread.", "",
              "The slow and fast corners, leakage, internal power and the kit's LEF were not compared.", ""]
    return "\n".join(lines)


def compare(out=REPORT, work=WORK, root=REPOSITORY, pair=PAIRS[CELL]):
    """Write the report of one pair and return (our Delay, the kit's Delay, the chain's Delay, the chain's CPU time in s)."""
    root = Path(root)
    ours = inverter(root / OUR_LIBERTY, pair.cell, inverting=pair.inverting)
    kit = inverter(kit_liberty(), pair.kit_cell, output_pin=pair.kit_output, inverting=pair.inverting)
    our_delay, kit_delay = fo4(ours, inverting=pair.inverting), fo4(kit, inverting=pair.inverting)
    lef = lef_area(root / pair.lef, pair.cell)
    for netlist, cell in ((root / pair.netlist, pair.cell), (root / pair.kit_netlist, pair.kit_cell)):
        if not netlist.is_file():
            raise ItsyError(f"{netlist} is missing; run signoff extract signoff/itsy.toml {cell} first")
    folder, kit_folder = root / work / "fo4_chain", root / work / "fo4_chain_kit"
    chained, cpu = chain(root / pair.netlist, folder, cell=pair.cell, inverting=pair.inverting)
    kit_chained, kit_cpu = chain(root / pair.kit_netlist, kit_folder, cell=pair.kit_cell, output=pair.kit_output, inverting=pair.inverting)
    decks = [(place / "deck.sp").relative_to(root) if (place / "deck.sp").is_relative_to(root) else place / "deck.sp" for place in (folder, kit_folder)]
    out = root / out
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(pair, ours, kit, our_delay, kit_delay, lef, chained, kit_chained, *decks))
    return our_delay, kit_delay, chained, cpu + kit_cpu
