import dataclasses
import math
import re
from pathlib import Path

import pytest

from itsy import ItsyError, cells, waveform
from itsy.char import clocked, run_jobs, search, spice
from itsy.char.jobs import MAX_STEP, Grid
from itsy.char.sequence import Drive, Edge, Run, circuit, held_states
from itsy.views import liberty

CASES = Path(__file__).parent / "cases" / "char"
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def stand_in(name, folder):
    """A netlist of a cell from its device list, with no wiring, standing in for the extracted one."""
    module = cells.get(name)
    lines = [f".subckt {name} {' '.join(module.SPEC.ports)}"]
    lines += [f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.kind} w={device.width:g}u l={device.length:g}u"
              for device in module.devices()]
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join([f"* {name} from its device list", *lines, ".ends", ""]))
    return path


# Search

EXCESSES = {
    "none": lambda boundary, value: None,
    "linear": lambda boundary, value: boundary - value - 0.5,
    "steep": lambda boundary, value: (boundary - value - 0.5) ** 3,
    # Steep on the failing side and nearly flat on the passing one, as a window hold's push-out is
    "lopsided": lambda boundary, value: 1e3 * (boundary - value - 0.5) if value < boundary else -1e-4 * (value - boundary + 1),
}


def judge_of(boundary, shape):
    return lambda value: (value >= boundary, EXCESSES[shape](boundary, value))


@pytest.mark.parametrize("boundary", [-7, 0, 13, 250])
@pytest.mark.parametrize("offset", [-40, 0, 1, 40])
@pytest.mark.parametrize("step", [1, 2, 16])
@pytest.mark.parametrize("shape", sorted(EXCESSES))
def test_search_finds_the_least_passing_value_from_either_side(boundary, offset, step, shape):
    found, tried = search.least_passing(judge_of(boundary, shape), boundary + offset, step)
    assert found == boundary
    assert tried[boundary][0] and not tried[boundary - 1][0]


def test_search_lands_on_a_linear_excess():
    found, tried = search.least_passing(judge_of(30, "linear"), 0, 2)
    _, bisected = search.least_passing(judge_of(30, "none"), 0, 2)
    assert found == 30 and len(tried) < len(bisected)
    found, tried = search.least_passing(judge_of(30, "linear"), 30, 2, slope=1)
    assert found == 30 and sorted(tried) == [29, 30]


def test_search_gives_up_after_its_tries():
    with pytest.raises(ItsyError, match="no bracket within 30 tries"):
        search.least_passing(lambda value: (False, None), 0, 2)


def test_search_holds_to_its_count_of_tries():
    _, tried = search.least_passing(judge_of(200, "none"), 0, 1)
    assert search.least_passing(judge_of(200, "none"), 0, 1, most=len(tried))[0] == 200
    with pytest.raises(ItsyError, match=f"no bracket within {len(tried) - 1} tries"):
        search.least_passing(judge_of(200, "none"), 0, 1, most=len(tried) - 1)


def test_search_reuses_what_it_is_given():
    def judge(value):
        assert value not in (9, 10), "a known try was run again"
        return value >= 10, None

    found, tried = search.least_passing(judge, 10, 4, known={9: (False, None), 10: (True, None)})
    assert found == 10 and tried == {9: (False, None), 10: (True, None)}


@pytest.mark.parametrize("garbled", [(1, None), (True, "late"), (True, float("nan")), (None, None)])
def test_search_refuses_a_garbled_try(garbled):
    with pytest.raises(ItsyError, match="not whether it passes"):
        search.least_passing(lambda value: garbled, 0, 2)


def test_bracket_takes_the_least_pass_and_the_greatest_fail_below_it_in_either_order():
    tries = [(5, (True, None)), (3, (False, None)), (8, (True, None)), (1, (False, None)), (9, (False, None))]
    for order in (tries, tries[::-1]):
        assert search.bracket(dict(order)) == (3, 5)
    assert search.bracket({4: (True, None)}) == (None, 4)
    assert search.bracket({4: (False, None)}) == (4, None)


def test_slope_at_an_answer_needs_a_fall_from_the_value_below():
    assert search.slope_at({9: (False, 0.3), 10: (True, -0.2)}, 10) == pytest.approx(0.5)
    assert search.slope_at({9: (False, None), 10: (True, -0.2)}, 10) is None
    assert search.slope_at({10: (True, -0.2)}, 10) is None
    assert search.slope_at({9: (False, -0.3), 10: (True, -0.2)}, 10) is None


def test_guess_from_a_plane_a_line_one_point_or_none():
    axis = (10, 100, 400, 1200)
    assert search.guess({}, 0, 0, axis, axis) == (None, None)
    assert search.guess({(0, 0): 50}, 0, 1, axis, axis) == (50, round(90 / 4))
    assert search.guess({(0, 0): 50, (0, 1): 140}, 0, 2, axis, axis)[0] == pytest.approx(140 + 300)
    assert search.guess({(0, 0): 50, (1, 0): 60}, 2, 0, axis, axis)[0] == pytest.approx(60 + 300 * 10 / 90)
    assert search.guess({(0, 0): 50, (0, 1): 140, (1, 0): 60}, 1, 1, axis, axis)[0] == 150


def test_guess_along_a_curve_of_the_index():
    axis = (1, 4, 9, 16)
    assert search.guess({(0, 0): 10, (0, 1): 20}, 0, 2, axis, axis, math.sqrt)[0] == pytest.approx(30)
    assert search.guess({(0, 0): 10}, 0, 1, axis, axis, math.sqrt) == (10, 2)


# Quick runs and full runs

def fake_judges(timely, ending, calls):
    """The Judges of a point whose output crosses in time from ps timely on and holds its level to the end from ending
    on."""
    def run(ps, quick):
        calls.append(("quick" if quick else "full", ps))
        on_time = ps >= timely
        if quick:
            return on_time, timely - ps - 0.5, not on_time
        boundary = max(timely, ending)
        return ps >= boundary, boundary - ps - 0.5 if on_time else None, not on_time

    return clocked.Judges(run)


def test_only_the_answer_of_a_quick_search_runs_in_full():
    calls = []
    found, _, late = clocked.least_passing(fake_judges(40, 0, calls), 0, 8)
    assert found == 40 and late
    assert [call for call in calls if call[0] == "full"] == [("full", 40)]


def test_an_answer_that_the_end_level_decides_is_searched_in_full_runs():
    calls = []
    found, _, late = clocked.least_passing(fake_judges(40, 43, calls), 0, 8)
    assert found == 43 and not late
    assert {("full", 42), ("full", 43)} <= set(calls)


def test_a_point_after_one_that_the_end_level_decided_is_searched_in_full_runs():
    calls = []
    found = clocked.searched_table(lambda i, j: fake_judges(40, 43 + j, calls), (0.01, 0.1), (0, 8), rows=[0])
    assert found == {(0, 0): 43, (0, 1): 44}
    second = calls[calls.index(("full", 42)) + 1:]
    assert second and all(kind == "full" for kind, _ in second)


def test_an_unchanged_answer_is_settled_in_two_runs():
    calls = []
    assert clocked.from_previous(fake_judges(40, 0, calls), 40) == (40, True)
    assert calls == [("full", 40), ("quick", 39)]
    calls = []
    assert clocked.from_previous(fake_judges(30, 40, calls), 40, quick=False) == (40, False)
    assert calls == [("full", 40), ("full", 39)]


@pytest.mark.parametrize("previous", [30, 50])
@pytest.mark.parametrize("ending", [0, 45])
def test_an_answer_that_moved_either_way_is_searched_from_the_previous_one(previous, ending):
    calls = []
    found, late = clocked.from_previous(fake_judges(40, ending, calls), previous)
    assert found == max(40, ending) and late == (ending == 0)
    assert ("full", found) in calls and (("full", found - 1) in calls or ("quick", found - 1) in calls)


def starting_latch(slews=clocked.CONSTRAINT_SLEWS):
    """A library of EPTSPC_X1 with its setup, hold and pulse width tables, each value 1 ns plus i and j in ps."""
    def table(shift):
        return liberty.Table(slews, slews, tuple(tuple(1 + (shift + i * 10 + j) / 1000 for j in range(len(slews))) for i in range(len(slews))))

    data = liberty.Pin("D", "input")
    data.timing = [liberty.Timing("P", timing_type=kind, rise_constraint=table(shift), fall_constraint=table(shift + 100))
                   for kind, shift in (("setup_falling", 0), ("hold_falling", 200))]
    enable = liberty.Pin("P", "input", clock=True)
    enable.timing = [liberty.Timing("P", timing_type="min_pulse_width", rise_constraint=liberty.Table(slews, None, (tuple(table(300).values[0]),)))]
    return liberty.Library("one", 1.2, 25, (0.01,), (0.001,), [liberty.Cell("EPTSPC_X1", 16.0, pins=[data, enable])], slews)


def test_starts_come_from_the_constraint_tables_of_a_library():
    starts = clocked.starts_of(starting_latch(), cells.get("EPTSPC_X1").SPEC)
    assert sorted(starts) == ["hold_falling_fall", "hold_falling_rise", "min_pulse_width", "setup_falling_fall", "setup_falling_rise"]
    assert starts["setup_falling_rise"][1, 2] == 1012 and starts["setup_falling_fall"][0, 0] == 1100
    assert starts["hold_falling_rise"][3, 3] == 1233 and starts["min_pulse_width"] == {(0, j): 1300 + j for j in range(4)}


def test_tables_over_other_slews_or_of_another_cell_give_no_starts():
    assert clocked.starts_of(starting_latch((0.01, 0.1, 0.4, 1.0)), cells.get("EPTSPC_X1").SPEC) == {}
    assert clocked.starts_of(starting_latch(), cells.get("DETSPC_X1").SPEC) == {}


def test_a_missing_starting_library_gives_none_and_a_garbled_one_fails(tmp_path):
    from itsy.char import starting_library
    assert starting_library(tmp_path, TYPICAL) is None
    assert starting_library(None, TYPICAL) is None
    (tmp_path / f"itsy_{TYPICAL.name}.lib").write_text("library (one) {\n  cell (EPTSPC_X1) {\n")
    with pytest.raises(ItsyError):
        starting_library(tmp_path, TYPICAL)


def test_the_later_of_an_earlier_value_and_the_own_answer_in_either_order():
    for earlier, own in ((100, 60), (60, 100)):
        calls = []
        found = clocked.later_table(lambda i, j: fake_judges(own, 0, calls), {(0, 0): earlier})
        assert found == {(0, 0): max(earlier, own)}
        if earlier > own:
            assert calls == [("full", earlier)]
        assert ("full", found[0, 0]) in calls


def test_a_verdict_drops_an_excess_of_the_wrong_sign():
    assert clocked.verdict(True, -0.01) == (True, -0.01, False)
    assert clocked.verdict(False, 0.01, True) == (False, 0.01, True)
    assert clocked.verdict(False, -0.01) == (False, None, False)
    assert clocked.verdict(True, 0.01) == (True, None, False)
    assert clocked.verdict(False, None) == (False, None, False)


def test_excess_of_a_late_delay_and_of_a_glitch():
    edge = Edge(1e-9, 1e-10, True)
    assert clocked.delay_excess({"tq": 1e-9 + 120e-12}, edge, 100e-12) == pytest.approx(0.1)
    assert clocked.delay_excess({"tq": None}, edge, 100e-12) is None
    assert clocked.glitch_excess({"vend": 1.2, "far": 1.02}, 1, TYPICAL) == pytest.approx(0.05)
    assert clocked.glitch_excess({"vend": 0.3, "far": 0.3}, 0, TYPICAL) is None
    assert clocked.end_excess({"vend": 1.2 * 0.85}, 1, TYPICAL) == pytest.approx(0.05)
    assert clocked.end_excess({"vend": 1.2 * 0.95}, 1, TYPICAL) == pytest.approx(-0.05)


def test_a_quick_run_stops_past_the_delay_limit_and_reads_no_end_level():
    kind = clocked.kind_of(cells.get("DETSPC_X1").SPEC)
    reference = 100e-12
    full, edge = clocked.flop_setup_run(kind, 1, 1, 50e-12, 0.1e-9, 0.1e-9, 0.004, TYPICAL, (reference, clocked.QUIET))
    quick, quick_edge = clocked.flop_setup_run(kind, 1, 1, 50e-12, 0.1e-9, 0.1e-9, 0.004, TYPICAL, (reference, None))
    assert quick.drives == full.drives and quick_edge == edge
    assert quick.stop == pytest.approx(edge.time + (1 + clocked.DELAY_LIMIT + clocked.LATE) * reference + 2 * MAX_STEP)
    assert quick.stop < full.stop
    assert quick.names() == ["tq"] and full.names() == ["tq", "vend"]


# Input edges

def test_an_edge_crosses_half_at_its_time_with_its_slew():
    edge = Edge(1e-9, 0.1e-9, True)
    times, shares = edge.shape()
    middle = waveform.SHARES.index(0.5)
    assert times[middle] == pytest.approx(1e-9) and shares[middle] == 0.5
    lower, upper = (times[waveform.SHARES.index(share)] for share in (0.2, 0.8))
    assert upper - lower == pytest.approx(0.1e-9 * (waveform.RISING[10] - waveform.RISING[4]))
    falling = Edge(1e-9, 0.1e-9, False).shape()[0]
    assert falling[middle] == pytest.approx(1e-9) and falling != times


def test_a_narrow_pulse_stays_between_the_rails():
    drive = Drive(0, (Edge(1e-9, 0.2e-9, True), Edge(1.05e-9, 0.2e-9, False)))
    volts = [value for _, value in drive.points(1.2)]
    assert min(volts) >= 0 and max(volts) < 1.2 * 0.5
    assert drive.end == 0


def test_drives_refuse_edges_out_of_order_or_of_the_wrong_direction():
    with pytest.raises(ItsyError, match="cannot take a rising edge"):
        Drive(1, (Edge(1e-9, 1e-10, True),))
    with pytest.raises(ItsyError, match="must come in order"):
        Drive(0, (Edge(2e-9, 1e-10, True), Edge(1e-9, 1e-10, False)))
    with pytest.raises(ItsyError, match="begins before the run"):
        Drive(0, (Edge(1e-12, 1e-10, True),)).points(1.2)


def test_circuit_refuses_a_netlist_with_other_ports(tmp_path):
    path = stand_in("EPTSPC_X1", tmp_path)
    path.write_text(path.read_text().replace(".subckt EPTSPC_X1 D P Q", ".subckt EPTSPC_X1 D PP Q"))
    with pytest.raises(ItsyError, match="has ports D PP Q VDD VSS"):
        circuit(cells.get("EPTSPC_X1").SPEC, path, TYPICAL)


# Pass rules

def test_a_constraint_point_passes_up_to_ten_percent_of_push_out():
    edge = Edge(1e-9, 1e-10, True)
    reference = 100e-12
    assert clocked.timed_pass({"tq": 1e-9 + 109.9e-12, "vend": 1.2}, edge, 1, reference, TYPICAL)
    assert not clocked.timed_pass({"tq": 1e-9 + 110.1e-12, "vend": 1.2}, edge, 1, reference, TYPICAL)
    assert not clocked.timed_pass({"tq": None, "vend": 1.2}, edge, 1, reference, TYPICAL)
    assert clocked.timed_pass({"tq": 1e-9 + 50e-12, "vend": 1.2 * 0.901}, edge, 1, reference, TYPICAL)
    assert not clocked.timed_pass({"tq": 1e-9 + 50e-12, "vend": 1.2 * 0.899}, edge, 1, reference, TYPICAL)
    assert not clocked.timed_pass({"tq": 1e-9 + 50e-12, "vend": 1.2 * 0.101}, edge, 0, reference, TYPICAL)


def test_a_held_output_may_move_ten_percent_of_the_swing():
    assert clocked.held_pass({"vend": 0.0, "far": 0.119}, 0, TYPICAL)
    assert not clocked.held_pass({"vend": 0.0, "far": 0.121}, 0, TYPICAL)
    assert clocked.held_pass({"vend": 1.2, "far": 1.081}, 1, TYPICAL)
    assert not clocked.held_pass({"vend": 1.2, "far": 1.079}, 1, TYPICAL)
    assert not clocked.held_pass({"vend": 0.13, "far": 0.13}, 0, TYPICAL)


# Tables

def pulse(rise, fall, energy=1e-13):
    return {"cell_rise": rise, "rise_transition": rise / 10, "cell_fall": fall, "fall_transition": fall / 10, "energy": energy}


def test_pulse_arcs_take_each_delay_from_its_own_clock_edge():
    """Unequal delays after each edge, given in either order: a rising CLK edge's rise and a falling one's fall go
    into the positive_unate arc, the other two into the negative_unate one."""
    grid = Grid((0.1,), (0.01,))
    rising, falling = [[pulse(200e-12, 450e-12)]], [[pulse(240e-12, 430e-12)]]
    for points in ({1: rising, 0: falling}, {0: falling, 1: rising}):
        arcs = dict(clocked.pulse_arcs(points, grid))
        assert list(arcs) == ["positive_unate", "negative_unate"]
        found = {sense: tuple(tables[kind].values[0][0] for kind in liberty.TABLES) for sense, tables in arcs.items()}
        assert found["positive_unate"] == pytest.approx((0.2, 0.02, 0.43, 0.043))
        assert found["negative_unate"] == pytest.approx((0.24, 0.024, 0.45, 0.045))


def test_a_single_edge_generator_has_one_non_unate_arc_from_its_edge():
    grid = Grid((0.1,), (0.01,))
    (sense, tables), = clocked.pulse_arcs({1: [[pulse(200e-12, 450e-12)]]}, grid)
    assert sense == "non_unate" and tables["cell_rise"].values[0][0] == pytest.approx(0.2)
    assert tables["cell_fall"].values[0][0] == pytest.approx(0.45)
    with pytest.raises(ItsyError, match=r"not after \[\]"):
        clocked.pulse_arcs({}, grid)


def test_pulse_width_table_in_ns():
    assert clocked.pulse_width_table({(0, 0): 45, (0, 1): 150}, (0.01, 0.1)).values == ((0.045, 0.15),)


def test_constraint_table_in_ns():
    found = {(i, j): 10 * i - j for i in range(2) for j in range(2)}
    assert clocked.constraint_values(found, (0.01, 0.1)).values == ((0.0, -0.001), (0.01, 0.009))


def test_pulse_point_refuses_a_fall_before_the_rise():
    run = Run({}, {"P": 0.01}, 3e-9)
    edge = Edge(1e-9, 1e-10, True)
    values = {"trise": 1.3e-9, "tfall": 1.5e-9, "trl": 1.29e-9, "tru": 1.31e-9, "tfu": 1.49e-9, "tfl": 1.51e-9,
              "qvdd": -1e-14, "qvss": 1e-14, "ivdd": 0.0, "ivss": 0.0, "vend": 0.0}
    point = clocked.pulse_point(run, edge, values, TYPICAL, "here")
    assert (point["cell_rise"], point["cell_fall"]) == pytest.approx((0.3e-9, 0.5e-9))
    with pytest.raises(ItsyError, match="falls at 1.2 ns, before it rises"):
        clocked.pulse_point(run, edge, values | {"tfall": 1.2e-9}, TYPICAL, "here")
    with pytest.raises(ItsyError, match="not within 10% of 0 V"):
        clocked.pulse_point(run, edge, values | {"vend": 0.121}, TYPICAL, "here")


def test_energy_is_the_mean_of_both_supplies_less_leakage_and_the_load():
    values = {"qvdd": -30e-15, "qvss": 20e-15, "ivdd": -1e-9, "ivss": 1e-9}
    span, load = 2e-9, 0.01
    expected = 1.2 * ((30e-15 - 2e-18) + (20e-15 - 2e-18)) / 2 - 0.01e-12 * 1.44 / 2
    assert clocked.internal_energy(values, span, TYPICAL, load, 1) == pytest.approx(expected)


def test_held_states_start_every_net_where_the_transient_left_it(tmp_path):
    spec = cells.get("EPTSPC_X1").SPEC
    lines = held_states(spec, stand_in("EPTSPC_X1", tmp_path), TYPICAL, [({"D": 1, "P": 0}, {"xdut.y": 1.19, "q": 0.0})])
    assert "xs0 s0_d s0_p s0_q s0_vdd s0_vss EPTSPC_X1" in lines
    assert {"vin0_d s0_d 0 1.2", "vin0_p s0_p 0 0", ".nodeset v(xs0.y)=1.19", ".nodeset v(s0_q)=0"} <= set(lines)


def test_nets_of_a_netlist_are_read_and_an_unknown_element_fails(tmp_path):
    path = stand_in("EPTSPC_X1", tmp_path)
    assert spice.subcircuit_nodes(path, "EPTSPC_X1") == ["db", "x", "n1", "y", "n2"]
    path.write_text(path.read_text().replace(".ends", "Kcouple l1 l2 0.5\n.ends"))
    with pytest.raises(ItsyError, match="cannot read the nets of Kcouple"):
        spice.subcircuit_nodes(path, "EPTSPC_X1")


def test_nets_of_an_element_continued_on_a_second_line_are_read(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt CELL A Y VDD VSS\nX0 mid A VSS VSS\n+ sg13_lv_nmos w=0.5u l=0.13u\nX1 Y mid VSS VSS sg13_lv_nmos w=0.5u\n.ends CELL\n")
    assert spice.subcircuit_nodes(path, "CELL") == ["mid"]


def test_every_state_a_cell_can_hold_is_a_leakage_state():
    latch = clocked.leakage_states(cells.get("EPTSPC_X1").SPEC, clocked.kind_of(cells.get("EPTSPC_X1").SPEC))
    assert [state for state, _, _ in latch] == ["!D&!P&!Q", "!D&!P&Q", "!D&P&!Q", "D&!P&!Q", "D&!P&Q", "D&P&Q"]
    flop = clocked.leakage_states(cells.get("DETSPC_X1").SPEC, clocked.kind_of(cells.get("DETSPC_X1").SPEC))
    assert len(flop) == 8 and flop[5][0] == "D&!CLK&Q"
    assert [Drive.end.fget(drive) for drive in flop[5][1].values()] == [0, 1]


# ngspice sessions

def session_deck(folder):
    deck = folder / "deck.sp"
    deck.write_text("* session\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.end\n")
    return deck


def test_a_session_reads_values_and_a_failed_measure_it_may_fail(tmp_path):
    with spice.Session(session_deck(tmp_path)) as session:
        found = session.ask(["tran 1p 2n", "meas tran half when v(a)=0.5 rise=1", "meas tran over when v(a)=2 rise=1"], ["half", "over"], ("over",))
        assert found["half"] == pytest.approx(0.5e-9, rel=1e-3) and found["over"] is None
        with pytest.raises(ItsyError, match="the measure over failed"):
            session.ask(["meas tran over when v(a)=2 rise=1"], ["over"])
    assert (tmp_path / "commands.sp").read_text().count("echo ITSY") == 2


def test_a_session_fails_on_a_missing_value_or_an_error(tmp_path):
    with spice.Session(session_deck(tmp_path)) as session:
        with pytest.raises(ItsyError, match="no half"):
            session.ask(["tran 1p 2n"], ["half"])
        with pytest.raises(ItsyError, match="ngspice reported"):
            session.ask(["print v(nokit)"], [])


# Second simulations of what signoff does not simulate

PULSE_POINT = Grid((0.1,), (0.01,), (0.07,), (0.1,))


@pytest.fixture(scope="module")
def pulse_generator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pgen")
    netlist = stand_in("PGEN_DE", folder)
    spec = cells.get("PGEN_DE").SPEC
    from itsy.char import characterise
    found, _, _ = characterise([spec], TYPICAL, {spec.name: netlist}, {spec.name: 10.0}, folder / "char", 4, PULSE_POINT)
    return found[0], netlist, folder


def hand_pulse(netlist, folder, cell="PGEN_DE"):
    """cell_rise, cell_fall and the 20 to 80 % times of the pulse, and the energy per pulse from VDD, for a rising and
    a falling CLK edge, measured by a deck of its own. PGEN_SE's falling edge gives no pulse, only its highest P and
    its energy."""
    pulsing = (0, 1) if cell == "PGEN_DE" else (0,)
    vdd, slew = 1.2, 0.1e-9
    points = []
    for start, rising in ((1e-9, True), (5e-9, False)):
        times = waveform.times(rising)
        middle = times[waveform.SHARES.index(0.5)]
        levels = [share if rising else 1 - share for share in waveform.levels()]
        points += [(start + (time - middle) * slew, level * vdd) for time, level in zip(times, levels)]
    pwl = " ".join(f"{time:.12g} {volts:.6g}" for time, volts in [(0, 0)] + points)
    lines = [f"* {cell} at one point", *spice.model_lines(TYPICAL), f'.include "{netlist}"', f"xg clk p vdd vss {cell}", "vdd vdd 0 1.2",
             "vss vss 0 0", f"vclk clk 0 pwl({pwl})", "cp p 0 70f", ".control", *spice.limit_lines(9e-9, 5e-12), "tran 1p 9n 0 5p"]
    for k, (edge, begin, end) in enumerate((("rise", 0.5e-9, 4.5e-9), ("fall", 4.5e-9, 8.9e-9))):
        if k in pulsing:
            lines += [f"meas tran up{k} trig v(clk) val=0.6 {edge}=1 td={begin} targ v(p) val=0.6 rise=1 td={begin}",
                      f"meas tran down{k} trig v(clk) val=0.6 {edge}=1 td={begin} targ v(p) val=0.6 fall=1 td={begin}",
                      f"meas tran rising{k} trig v(p) val=0.24 rise=1 td={begin} targ v(p) val=0.96 rise=1 td={begin}",
                      f"meas tran falling{k} trig v(p) val=0.96 fall=1 td={begin} targ v(p) val=0.24 fall=1 td={begin}"]
        lines += [f"meas tran peak{k} max v(p) from={begin} to={end}",
                  f"meas tran charge{k} integ i(vdd) from={begin} to={end}", f"meas tran rest{k} find i(vdd) at={end}",
                  f"meas tran clock{k} integ i(vclk) from={begin} to={end}", f"meas tran held{k} find i(vclk) at={end}"]
    lines += ["op", "let still = -1.2 * i(vdd)", "print still"]
    (folder / "hand.sp").write_text("\n".join(lines + ["quit", ".endc", ".end", ""]))
    text, _ = spice.run(folder / "hand.sp", error_lines=False)
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", text, re.M)}
    energies = [-vdd * (values[f"charge{k}"] - values[f"rest{k}"] * 4e-9) - 70e-15 * vdd ** 2 * (k in pulsing) for k in (0, 1)]
    capacitance = abs(values["clock0"] - values["held0"] * 4e-9) / vdd
    edges = {k == 0: {name: values[f"{name}{k}"] for name in ("up", "down", "rising", "falling")} for k in pulsing}
    return {"edges": edges, "energy": sum(energies) / len(pulsing), "capacitance": capacitance, "leakage": values["still"],
            "quiet_peak": values["peak1"]}


def assert_pulse_cell_matches(found, hand):
    """Each pulse's delays and transitions against the tables that a timing tool takes after its own CLK edge."""
    for rising, measured in hand["edges"].items():
        for output_rising, delay, transition in ((True, "up", "rising"), (False, "down", "falling")):
            ((delays, transitions),) = liberty.edge_tables(found, "P", "CLK", rising, output_rising)
            assert delays.values[0][0] * 1e-9 == pytest.approx(measured[delay], rel=0.01)
            assert transitions.values[0][0] * 1e-9 == pytest.approx(measured[transition], rel=0.02)
    # The deck counts VDD alone; the tables take the mean of VDD and VSS. They differ by what CLK's source passes.
    (power,) = found.pins[1].internal_power
    assert (power.rise_power.values[0][0] + power.fall_power.values[0][0]) * 1e-12 == pytest.approx(hand["energy"], rel=0.05)
    # The deck takes CLK's charge over the whole rising window at 0.1 ns, the tables over the fastest slew's edge.
    assert found.pins[0].rise_capacitance * 1e-12 == pytest.approx(hand["capacitance"], rel=0.1)
    # The operating point at CLK low against the mean over a late window of a run that holds it there
    assert found.leakage["!CLK"] * 1e-12 == pytest.approx(hand["leakage"], rel=0.05)


def test_pulse_tables_agree_with_a_deck_of_their_own(pulse_generator):
    found, netlist, folder = pulse_generator
    assert_pulse_cell_matches(found, hand_pulse(netlist, folder))


def test_pulse_generator_has_no_function_and_an_arc_of_each_sense(pulse_generator):
    found, _, _ = pulse_generator
    clock, output = found.pins
    assert (clock.name, output.name, output.function) == ("CLK", "P", None)
    assert [(timing.timing_type, timing.timing_sense) for timing in output.timing] == [("combinational", "positive_unate"),
                                                                                      ("combinational", "negative_unate")]
    assert set(found.leakage) == {"!CLK", "CLK"} and all(value > 0 for value in found.leakage.values())
    assert 0.001 < clock.capacitance < 0.02


@pytest.fixture(scope="module")
def single_edge_generator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pgen_se")
    netlist = stand_in("PGEN_SE", folder)
    spec = cells.get("PGEN_SE").SPEC
    from itsy.char import characterise
    found, _, _ = characterise([spec], TYPICAL, {spec.name: netlist}, {spec.name: 10.0}, folder / "char", 3, PULSE_POINT)
    return found[0], netlist, folder


def test_single_edge_tables_agree_with_a_deck_of_their_own(single_edge_generator):
    """The delays come from the rising CLK edge alone, and the energy of a pulse is that of both edges, because one
    pulse comes with each cycle. The falling edge's own share was about 15 % in the deck, so the 5 % here catches
    it left out, and the mean over two edges that PGEN_DE takes."""
    found, netlist, folder = single_edge_generator
    hand = hand_pulse(netlist, folder, "PGEN_SE")
    assert hand["quiet_peak"] < 0.05 * TYPICAL.vdd
    (timing,) = found.pins[1].timing
    assert (timing.timing_type, timing.timing_sense) == ("combinational", "non_unate")
    assert_pulse_cell_matches(found, hand)


def test_a_dual_edge_generator_fails_as_a_single_edge_one(tmp_path):
    """PGEN_DE characterised as if it pulsed after rising edges only: its falling edge makes a pulse, which the
    characteriser must refuse rather than leave out."""
    netlist = stand_in("PGEN_DE", tmp_path)
    spec = dataclasses.replace(cells.get("PGEN_DE").SPEC, pulse_edges=(1,))
    from itsy.char import characterise
    with pytest.raises(ItsyError, match=r"PGEN_DE CLK_fall_quiet: PGEN_DE at typ_1p20V_25C, fall of CLK at slew 0.1 ns and load "
                                        r"0.07 pF: the output rises to 1\.[12]\d* V after an edge that must make no pulse"):
        characterise([spec], TYPICAL, {spec.name: netlist}, {spec.name: 10.0}, tmp_path / "char", 3, PULSE_POINT)


@pytest.mark.parametrize("edges", [(), (1, 1), (2,), (1, 0, 1)])
def test_a_pulse_generator_with_no_or_odd_pulse_edges_is_refused(edges):
    spec = dataclasses.replace(cells.get("PGEN_SE").SPEC, pulse_edges=edges)
    with pytest.raises(ItsyError, match="PGEN_SE: a pulse generator pulses after its rising edge"):
        clocked.pulse_edges(spec)
    assert clocked.pulse_edges(cells.get("PGEN_SE").SPEC) == (1,) and clocked.pulse_edges(cells.get("PGEN_DE").SPEC) == (1, 0)


@pytest.mark.parametrize("share, refused", [(0.1 + 1e-6, True), (0.1 - 1e-6, False)])
def test_a_quiet_edge_just_past_a_tenth_of_the_supply_is_refused(share, refused):
    run = Run({}, {"P": 0.01}, 2e-9)
    values = {"peak": share * TYPICAL.vdd, "vend": 0.0, "qvdd": 0.0, "qvss": 0.0, "ivdd": 0.0, "ivss": 0.0}
    if refused:
        with pytest.raises(ItsyError, match="rises to 0.12 V after an edge that must make no pulse"):
            clocked.quiet_point(run, Edge(0.5e-9, 0.1e-9, False), values, TYPICAL, "here")
    else:
        clocked.quiet_point(run, Edge(0.5e-9, 0.1e-9, False), values, TYPICAL, "here")


def pulse_points(energy, delays=(0.2e-9, 0.4e-9)):
    return [[{"cell_rise": delays[0], "rise_transition": 0.02e-9, "cell_fall": delays[1], "fall_transition": 0.03e-9, "energy": energy}]]


def test_pulse_energy_counts_every_edge_of_a_cycle_over_its_pulses():
    grid = Grid((0.1,), (0.01,))
    rise, fall = clocked.pulse_power({1: pulse_points(1e-12), 0: pulse_points(3e-12)}, grid)
    assert rise.values[0][0] + fall.values[0][0] == pytest.approx(2)
    rise, fall = clocked.pulse_power({1: pulse_points(1e-12)}, grid, [[[{"energy": 3e-12}]]])
    assert rise.values[0][0] + fall.values[0][0] == pytest.approx(4)
    assert rise.values[0][0] == pytest.approx(fall.values[0][0])


def hand_setup(netlist, folder, data_slew, clock_slew):
    """DETSPC_X1's setup of a falling D before a rising CLK, by a bisection written in ngspice's own language."""
    template = (CASES / "detspc_setup.sp").read_text()
    deck = template.replace("{models}", "\n".join(spice.model_lines(TYPICAL))).replace("{netlist}", str(netlist))
    deck = deck.replace("{limits}", "\n".join(spice.limit_lines(4.5e-9, 5e-12)))
    shapes = {}
    for name, rising, slew in (("clk", True, clock_slew), ("d", False, data_slew)):
        times = waveform.times(rising)
        middle = times[waveform.SHARES.index(0.5)]
        levels = [share if rising else 1 - share for share in waveform.levels()]
        shapes[name] = " ".join(f"{{{'t0' if name == 'clk' else 't0 - setup'} + {(time - middle) * slew:.6g}}} {level * 1.2:.6g}"
                                for time, level in zip(times, levels))
    deck = deck.replace("{clock_edge}", shapes["clk"]).replace("{data_edge}", shapes["d"])
    (folder / "setup.sp").write_text(deck)
    text, _ = spice.run(folder / "setup.sp", error_lines=False)
    found = re.search(r"^setup_ps = (\S+)", text, re.M)
    assert found, text[-2000:]
    return float(found[1])


def test_flop_setup_agrees_with_a_bisection_of_its_own(tmp_path):
    netlist = stand_in("DETSPC_X1", tmp_path)
    spec = cells.get("DETSPC_X1").SPEC
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text("\n".join(circuit(spec, netlist, TYPICAL)) + "\n")
    with spice.Session(tmp_path / "run" / "deck.sp") as session:
        found, _ = clocked.constraint_table(session, "flop", clocked.kind_of(spec), clocked.Constraint("setup", 0, 1), Grid(), TYPICAL,
                                            "test", slews=(0.1,))
    assert found[0, 0] == pytest.approx(hand_setup(netlist, tmp_path, 0.1e-9, 0.1e-9), abs=1)


# Setup and hold used together

def test_pairs_join_each_setup_to_the_hold_that_takes_its_level_away():
    latch = cells.get("EPTSPC_X1").SPEC
    pairs = [(setup.name, hold.name) for setup, hold in clocked.constraint_pairs(latch)]
    assert pairs == [("setup_falling_rise", "hold_falling_fall"), ("setup_falling_fall", "hold_falling_rise")]
    flop = cells.get("DETSPC_X1").SPEC
    assert len(clocked.constraint_pairs(flop)) == 4
    assert all(setup.capture == hold.capture and setup.edge != hold.edge for setup, hold in clocked.constraint_pairs(flop))


def test_a_departure_at_or_before_the_arrival_fails_without_a_run():
    probe = clocked.WindowProbe(None, "latch", clocked.kind_of(cells.get("EPTSPC_X1").SPEC), clocked.Constraint("hold", 1), 1e-15,
                                TYPICAL, "here", {(0, 0): 100}, None)
    assert probe.passes_at((0, 0), -100, 0.1e-9, 0.1e-9) == (False, None, True)
    assert probe.passes_at((0, 0), -150, 0.1e-9, 0.1e-9, quick=True) == (False, None, True)


def test_a_window_search_past_the_latest_hold_fails_clearly():
    probe = clocked.WindowProbe(None, "latch", clocked.kind_of(cells.get("EPTSPC_X1").SPEC), clocked.Constraint("hold", 1), 1e-15,
                                TYPICAL, "here", {(0, 0): 100}, None)
    with pytest.raises(ItsyError, match="not taken even when it stays 3000 ps"):
        probe.passes_at((0, 0), clocked.LATEST_HOLD + 1, 0.1e-9, 0.1e-9)


def test_a_latch_window_hold_is_no_earlier_than_the_latch_can_take_a_short_pulse(tmp_path):
    """At one point of the stand-in EPTSPC_X1, D arriving at its setup and leaving at the windowed hold stores the
    bit, one ps earlier it does not, and the hold that the table takes is the later of the two holds."""
    netlist = stand_in("EPTSPC_X1", tmp_path)
    spec = cells.get("EPTSPC_X1").SPEC
    kind = clocked.kind_of(spec)
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(clocked.circuit(spec, netlist, TYPICAL)) + "\n")
    setup, hold = clocked.Constraint("setup", 0), clocked.Constraint("hold", 1)
    grid = Grid((0.1,), (0.004,))
    with spice.Session(deck) as session:
        arrival, reference = clocked.constraint_table(session, "latch", kind, setup, grid, TYPICAL, "stand-in", slews=(0.1,))
        windowed = clocked.window_table(session, "latch", kind, hold, 0.004, TYPICAL, "stand-in", arrival, reference, slews=(0.1,))
        own = clocked.Probe(session, "latch", kind, hold, 0.004, TYPICAL, "stand-in")
        joined = clocked.later_table(lambda i, j: own.point(0.1e-9, 0.1e-9), windowed)
        alone, _ = clocked.constraint_table(session, "latch", kind, hold, grid, TYPICAL, "stand-in", slews=(0.1,))
        probe = clocked.WindowProbe(session, "latch", kind, hold, 0.004, TYPICAL, "stand-in", arrival, reference)
        assert probe.passes_at((0, 0), windowed[0, 0], 0.1e-9, 0.1e-9)[0]
        assert not probe.passes_at((0, 0), windowed[0, 0] - 1, 0.1e-9, 0.1e-9)[0]
    assert joined[0, 0] == max(alone[0, 0], windowed[0, 0])


def test_a_flop_window_hold_is_timed_against_its_setup_and_found(tmp_path):
    """At one point of the stand-in DETSPC_X1, the window with the data held long after the edge passes, because it
    repeats the setup run that found the arrival, and the search ends on a hold that leaves the data some time."""
    netlist = stand_in("DETSPC_X1", tmp_path)
    spec = cells.get("DETSPC_X1").SPEC
    kind = clocked.kind_of(spec)
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(clocked.circuit(spec, netlist, TYPICAL)) + "\n")
    setup, hold = clocked.Constraint("setup", 1, 0), clocked.Constraint("hold", 0, 0)
    grid = Grid((0.1,), (0.004,))
    with spice.Session(deck) as session:
        arrivals, reference = clocked.constraint_table(session, "flop", kind, setup, grid, TYPICAL, "stand-in", slews=(0.1,))
        found = clocked.window_table(session, "flop", kind, hold, 0.004, TYPICAL, "stand-in", arrivals, reference, slews=(0.1,))
        arrival, windowed = arrivals[0, 0], found[0, 0]
        probe = clocked.WindowProbe(session, "flop", kind, hold, 0.004, TYPICAL, "stand-in", arrivals, reference)
        assert 20e-12 < reference.reference(0.1e-9, 0.1e-9) < 1e-9
        assert probe.passes_at((0, 0), 2000, 0.1e-9, 0.1e-9)[0]
        assert not probe.passes_at((0, 0), windowed - 1, 0.1e-9, 0.1e-9)[0]
    assert 0 < windowed + arrival < 2000


def hand_window(netlist, folder, slew):
    """EPTSPC_X1's setup of a falling D and the hold of the rising D after it, by bisections written in ngspice's own
    language, with every edge at one slew."""
    deck = (CASES / "eptspc_window.sp").read_text()
    deck = deck.replace("{models}", "\n".join(spice.model_lines(TYPICAL))).replace("{netlist}", str(netlist))
    deck = deck.replace("{limits}", "\n".join(spice.limit_lines(5e-9, 5e-12)))

    def edge(rising, at, swing):
        times = waveform.times(rising)
        middle = times[waveform.SHARES.index(0.5)]
        levels = [share if rising else 1 - share for share in waveform.levels()]
        return " ".join(f"{{{at} + {(time - middle) * slew:.6g}}} {level * swing:.6g}" for time, level in zip(times, levels))

    deck = deck.replace("{enable_edge}", edge(False, "t0", 1.2)).replace("{data_fall}", edge(False, "t0 - setup", 1.2))
    deck = deck.replace("{data_rise}", edge(True, "t0 + hold", 1.2))
    (folder / "window.sp").write_text(deck)
    text, _ = spice.run(folder / "window.sp", error_lines=False)
    found = {name: re.search(rf"^{name}_ps = (\S+)", text, re.M) for name in ("setup", "hold")}
    assert all(found.values()), text[-2000:]
    return {name: float(match[1]) for name, match in found.items()}


def test_latch_window_hold_agrees_with_a_bisection_of_its_own(tmp_path):
    netlist = stand_in("EPTSPC_X1", tmp_path)
    spec = cells.get("EPTSPC_X1").SPEC
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text("\n".join(circuit(spec, netlist, TYPICAL)) + "\n")
    setup, hold = clocked.Constraint("setup", 0), clocked.Constraint("hold", 1)
    kind = clocked.kind_of(spec)
    with spice.Session(tmp_path / "run" / "deck.sp") as session:
        arrival, reference = clocked.constraint_table(session, "latch", kind, setup, Grid((0.1,), (0.004,)), TYPICAL, "stand-in", slews=(0.1,))
        windowed = clocked.window_table(session, "latch", kind, hold, 0.004, TYPICAL, "stand-in", arrival, reference, slews=(0.1,))
    hand = hand_window(netlist, tmp_path, 0.1e-9)
    assert arrival[0, 0] == pytest.approx(hand["setup"], abs=1)
    assert windowed[0, 0] == pytest.approx(hand["hold"], abs=2)


# A cold search against the committed table

def test_a_cold_search_gives_the_committed_pulse_width_table(tmp_path):
    """EPTSPC_X1's min_pulse_width at the typical corner, searched from its neighbours alone with no start from the
    committed Liberty, on the netlist of CI's extract stage. Every point must lie within 1 ps of the committed table,
    which the bisection of commit 2b896e8 made."""
    netlist = Path(__file__).resolve().parents[1] / "build" / "extracted" / "EPTSPC_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    spec = cells.get("EPTSPC_X1").SPEC
    corner = spice.corner(TYPICAL.name)
    committed = clocked.starts_of(liberty.load(Path(__file__).resolve().parents[1] / "liberty" / f"itsy_{corner.name}.lib"), spec)
    (job,) = [job for job in clocked.jobs(spec, netlist, corner, tmp_path) if job.name == "min_pulse_width"]
    (found,) = run_jobs([job], 1)
    assert set(found) == set(committed["min_pulse_width"]) and len(found) == 4
    assert all(abs(found[point] - committed["min_pulse_width"][point]) <= 1 for point in found), (found, committed["min_pulse_width"])
