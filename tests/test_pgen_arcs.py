import re
from pathlib import Path

import pytest

from itsy import ItsyError
from itsy.char import spice
from itsy.views import liberty
from itsy.views.liberty import Table, Timing

ROOT = Path(__file__).resolve().parents[1]
CELL, CLOCK, OUTPUT = "PGEN_DE", "CLK", "P"
# CLK slew in ns and P load in pF, all of them table points: the corners of the grid, the Verilog model's entry
# and three inside
POINTS = ((0.01, 0.005), (0.025, 0.01), (0.075, 0.01), (0.1, 0.04), (0.2, 0.005), (0.01, 0.15), (0.2, 0.15))
RELATIVE, ABSOLUTE = 0.05, 0.002  # the sign-off tolerance, 5 % or 2 ps (ns)
EDGE_STARTS = (0.5e-9, 3.5e-9)  # s, the rising and then the falling CLK edge
STOP, STEP = 6.5e-9, 5e-12


def misses(table, slew, load, measured):
    """The table's value at a point, if it lies further than 5 % and 2 ps from the measured one (ns), else None."""
    value = table.point(slew, load)
    return value if abs(value - measured) > max(RELATIVE * abs(measured), ABSOLUTE) else None


def driver_edge(top, cell, rising, slew, where):
    """[(s from the edge's start, share of the swing)] of the driver waveform that the cell names for an edge, at
    a slew in ns, between the waveform table's rows."""
    name = cell.get(f"driver_waveform_{'rise' if rising else 'fall'}")
    groups = [group for group in top.all("normalized_driver_waveform") if group.get("driver_waveform_name") == name]
    if name is None or len(groups) != 1:
        raise ItsyError(f"{where}: {cell.name} names the driver waveform {name}, of which the library has {len(groups)}")
    table = liberty.read_table(groups[0], where)
    slews = table.index_1
    if not slews[0] <= slew <= slews[-1]:
        raise ItsyError(f"{where}: the driver waveform {name} covers slews {slews[0]} to {slews[-1]} ns, not {slew}")
    upper = next(at for at in range(1, len(slews)) if slew <= slews[at])
    share = (slew - slews[upper - 1]) / (slews[upper] - slews[upper - 1])
    times = [low + share * (high - low) for low, high in zip(table.values[upper - 1], table.values[upper])]
    return [(time * 1e-9, level) for time, level in zip(times, table.index_2)]


def thresholds(top, where):
    """Shares of the swing: (delay at the input, delay at the output, lower slew, upper slew), rise and fall alike."""
    shares = []
    for key in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        rise, fall = (liberty.float_of(top, f"{key}_{edge}", where) for edge in ("rise", "fall"))
        if rise != fall:
            raise ItsyError(f"{where}: {key} is {rise:g} for a rise and {fall:g} for a fall")
        shares.append(rise / 100)
    return shares


def resimulated(corner, library_path, netlist, folder):
    """{(point, CLK rising, P rising): (delay, transition) in ns} of extracted PGEN_DE, each point an instance of its
    own with its own CLK source and load, and the CPU time of the run."""
    top = liberty.read(library_path)
    where = str(library_path)
    (cell,) = [group for group in top.all("cell") if group.name == CELL]
    at_input, at_output, lower, upper = thresholds(top, where)
    vdd = corner.vdd
    netlist = Path(netlist).resolve()
    ports = {port.upper(): port for port in spice.subcircuit_ports(netlist, CELL)}
    lines = [f"* {CELL} arcs at {corner.name} against {library_path.name}", *spice.model_lines(corner), f'.include "{netlist}"',
             f"vvdd vdd 0 {vdd:g}", "vvss vss 0 0"]
    control = [*spice.limit_lines(STOP, STEP), f"tran 1p {STOP:g} 0 {STEP:g}"]
    names = {}
    for k, (slew, load) in enumerate(POINTS):
        nets = {CLOCK: f"clk{k}", OUTPUT: f"p{k}", "VDD": "vdd", "VSS": "vss"}
        lines.append(f"xg{k} {' '.join(nets[name] for name in ports)} {CELL}")
        pwl = ["0 0"]
        for start, rising in zip(EDGE_STARTS, (True, False)):
            pwl += [f"{start + time:.6e} {(share if rising else 1 - share) * vdd:.6g}"
                    for time, share in driver_edge(top, cell, rising, slew, where)]
        lines += [f"vclk{k} clk{k} 0 pwl({' '.join(pwl)})", f"cload{k} p{k} 0 {load}p"]
        for count, rising in enumerate((True, False), start=1):
            word = "rise" if rising else "fall"
            for out_rising in (True, False):
                out = "rise" if out_rising else "fall"
                first, second = (lower, upper) if out_rising else (upper, lower)
                name = f"p{k}_{word}_{out}"
                names[k, rising, out_rising] = name
                control += [f"meas tran {name}_d trig v(clk{k}) val={at_input * vdd:g} {word}=1 targ v(p{k}) val={at_output * vdd:g} {out}={count}",
                            f"meas tran {name}_t trig v(p{k}) val={first * vdd:g} {out}={count} targ v(p{k}) val={second * vdd:g} {out}={count}"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines + [".control", *control, "quit", ".endc", ".end", ""]))
    output, cpu = spice.run(deck)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M)}
    found = {}
    for key, name in names.items():
        if f"{name}_d" not in values or f"{name}_t" not in values:
            raise ItsyError(f"{deck}: ngspice printed no {name}_d or {name}_t")
        found[key] = (values[f"{name}_d"] * 1e9, values[f"{name}_t"] * 1e9)
    return found, cpu


@pytest.mark.parametrize("corner_name", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_pgen_de_arcs_resimulate_after_each_clock_edge(tmp_path, capsys, corner_name):
    """P's rise and fall, delay and transition, after a rising and after a falling CLK edge, against every table of
    the committed Liberty that a timing tool takes for that pair of edges."""
    corner = spice.corner(corner_name)
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    library_path = ROOT / "liberty" / f"itsy_{corner.name}.lib"
    cell = liberty.find_cell(liberty.load(library_path), CELL)
    measured, cpu = resimulated(corner, library_path, netlist, tmp_path)
    with capsys.disabled():
        print(f"\n{CELL} arcs at {corner.name}: 1 ngspice run, {cpu:.1f} s of CPU")

    failures = []
    for (k, rising, out_rising), (delay, transition) in measured.items():
        slew, load = POINTS[k]
        tables = liberty.edge_tables(cell, OUTPUT, CLOCK, rising, out_rising)
        where = f"P {'rise' if out_rising else 'fall'} after CLK {'rise' if rising else 'fall'} at {slew} ns and {load} pF"
        if not tables:
            failures.append(f"{where}: no table")
        for delay_table, transition_table in tables:
            for what, table, value in (("delay", delay_table, delay), ("transition", transition_table, transition)):
                if (missed := misses(table, slew, load, value)) is not None:
                    failures.append(f"{where}: {what} {missed * 1e3:.1f} ps in the Liberty, {value * 1e3:.1f} ps simulated")
    assert not failures, f"{len(failures)} misses at {corner.name}:\n" + "\n".join(failures)


# The judge and the look-up

@pytest.mark.parametrize("measured, missed", [(0.3 / 1.05 + 1e-6, False), (0.3 / 1.05 - 1e-6, True), (0.3 / 0.95 - 1e-6, False),
                                              (0.3 / 0.95 + 1e-6, True), (0.028 + 1e-6, False), (0.028 - 1e-6, True),
                                              (0.032 - 1e-6, False), (0.032 + 1e-6, True)])
def test_a_table_value_just_past_five_percent_or_two_ps_misses(measured, missed):
    table = Table((0.1,), (0.01,), ((0.3 if measured > 0.1 else 0.03,),))
    assert (misses(table, 0.1, 0.01, measured) is not None) == missed


def delays(value):
    return Table((0.1,), (0.01,), ((value,),))


@pytest.mark.parametrize("order", [("positive_unate", "negative_unate"), ("negative_unate", "positive_unate")])
def test_each_edge_pair_takes_the_table_of_its_own_sense_in_either_order(order):
    """Unequal values in every table, so that a swapped sense or edge takes another number."""
    values = {"positive_unate": (0.2, 0.02, 0.45, 0.03), "negative_unate": (0.25, 0.021, 0.43, 0.031)}
    pin = liberty.Pin("P", "output", timing=[Timing("CLK", sense, *map(delays, values[sense])) for sense in order])
    cell = liberty.Cell("PGEN_DE", 1.0, pins=[pin])
    expected = {(True, True): (0.2, 0.02), (False, False): (0.45, 0.03), (False, True): (0.25, 0.021), (True, False): (0.43, 0.031)}
    for (rising, out_rising), pair in expected.items():
        (tables,) = liberty.edge_tables(cell, "P", "CLK", rising, out_rising)
        assert tuple(table.values[0][0] for table in tables) == pair


def test_a_non_unate_arc_serves_both_input_edges():
    pin = liberty.Pin("P", "output", timing=[Timing("CLK", "non_unate", *map(delays, (0.25, 0.02, 0.45, 0.03)))])
    cell = liberty.Cell("PGEN_DE", 1.0, pins=[pin])
    for rising in (True, False):
        assert [tables[0].values[0][0] for tables in liberty.edge_tables(cell, "P", "CLK", rising, True)] == [0.25]
        assert [tables[0].values[0][0] for tables in liberty.edge_tables(cell, "P", "CLK", rising, False)] == [0.45]


@pytest.mark.parametrize("sense", [None, "positive", "unate"])
def test_an_arc_with_no_or_a_garbled_sense_is_refused(sense):
    pin = liberty.Pin("P", "output", timing=[Timing("CLK", sense, *map(delays, (0.25, 0.02, 0.45, 0.03)))])
    with pytest.raises(ItsyError, match=f"PGEN_DE: the arc from CLK to P has timing_sense {sense}"):
        liberty.edge_tables(liberty.Cell("PGEN_DE", 1.0, pins=[pin]), "P", "CLK", True, True)


def test_a_library_with_another_driver_waveform_name_or_slew_is_refused():
    path = ROOT / "liberty" / "itsy_typ_1p20V_25C.lib"
    top = liberty.read(path)
    (cell,) = [group for group in top.all("cell") if group.name == CELL]
    assert driver_edge(top, cell, True, 0.075, "here")[0] == (0.0, 0.0)
    with pytest.raises(ItsyError, match="covers slews 0.01 to 1.2 ns, not 2.0"):
        driver_edge(top, cell, True, 2.0, "here")
    cell.attributes["driver_waveform_rise"] = ("nokit_rise", cell.attributes["driver_waveform_rise"][1])
    with pytest.raises(ItsyError, match="names the driver waveform nokit_rise, of which the library has 0"):
        driver_edge(top, cell, True, 0.075, "here")
