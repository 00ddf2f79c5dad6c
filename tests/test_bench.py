from pathlib import Path

import numpy as np
import pytest

from itsy import ItsyError, cells
from itsy.bench import capture, constraints, decks, measure, retention, waves

CASES = Path(__file__).parent / "cases" / "benches"
LIBERTY = CASES / "constraints.lib"
SUPPLY = 1.2


def trace(points, step=1e-12):
    """A waveform through the breakpoints (time in ps, level in V), sampled every step."""
    times = np.array([time for time, _ in points]) * 1e-12
    time = np.arange(times[0], times[-1] + step / 2, step)
    return time, np.interp(time, times, [level for _, level in points])


def pulse(start, width, peak=SUPPLY, floor=0.0, edge=20):
    """Breakpoints of one trapezoid pulse, with width between its half-supply crossings when it is full swing."""
    return [(start - edge / 2, floor), (start + edge / 2, peak), (start + width - edge / 2, peak), (start + width + edge / 2, floor)]


def run_of(time, **vectors):
    return waves.Waves(time, {name: np.asarray(values, dtype=float) for name, values in vectors.items()})


# wrdata files

def test_read_takes_names_without_v(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(vdd) v(pfar)\n 0 1.2 0\n 1e-12 1.2 0.5\n")
    run = waves.read(path)
    assert list(run.time) == [0, 1e-12] and list(run["pfar"]) == [0, 0.5]
    with pytest.raises(ItsyError, match="no vector q"):
        run["q"]


@pytest.mark.parametrize("text, message", [
    (" time v(q)\n 0 1.2\n 1e-12 1.2x\n", r"w.txt:3: .* not a number"),
    (" time v(q)\n 0 1.2\n 1e-12\n", r"w.txt:3: expected 2 finite numbers"),
    (" time v(q)\n 0 1.2\n 1e-12 nan\n", r"w.txt:3: expected 2 finite numbers"),
    (" 0 1.2\n 1e-12 1.2\n", r"w.txt:1: expected a header"),
    (" time v(q)\n 0 1.2\n", "fewer than two"),
    (" time v(q)\n 1e-12 1.2\n 0 1.2\n", "time runs backwards"),
])
def test_read_fails_on_garbled_files(tmp_path, text, message):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(ItsyError, match=message):
        waves.read(path)


def test_read_fails_on_a_missing_file(tmp_path):
    with pytest.raises(ItsyError, match="No such file"):
        waves.read(tmp_path / "none.txt")


# Levels and edges

def test_bit_just_past_each_threshold():
    assert waves.bit(0.9 * SUPPLY + 1e-6, SUPPLY) == 1
    assert waves.bit(0.9 * SUPPLY - 1e-6, SUPPLY) is None
    assert waves.bit(0.1 * SUPPLY - 1e-6, SUPPLY) == 0
    assert waves.bit(0.1 * SUPPLY + 1e-6, SUPPLY) is None


def test_crossings_interpolate():
    time, level = trace([(0, 0), (100, 1.2), (200, 0)], step=30e-12)
    assert waves.crossings(time, level, 0.6, True) == pytest.approx([50e-12])
    assert waves.crossings(time, level, 0.6, False) == pytest.approx([150e-12])


def test_transition_of_a_falling_ramp_is_its_20_to_80_time():
    time, level = trace([(0, 1.2), (100, 1.2), (200, 0), (300, 0)])
    assert waves.transition(time, level, SUPPLY, 150e-12, False) == pytest.approx(60e-12)
    with pytest.raises(ItsyError, match="does not pass both"):
        waves.transition(time, np.minimum(level, 0.9), SUPPLY, 162e-12, False)


# Full-swing pulses

BOUNDS = [0, 2000e-12, 4000e-12]


def pulses_of(points):
    time, level = trace([(-50, 0), *points, (4100, 0)])
    return waves.full_swing_pulses(time, level, SUPPLY, BOUNDS)


def test_one_pulse_in_each_half_period():
    found = pulses_of(pulse(300, 200) + pulse(2300, 150))
    assert [interval for interval, _, _ in found] == [0, 1]


def test_a_pulse_just_below_90_percent_is_not_full_swing():
    assert len(pulses_of(pulse(300, 200, peak=0.9 * SUPPLY + 1e-4))) == 1
    assert len(pulses_of(pulse(300, 200, peak=0.9 * SUPPLY - 1e-4))) == 0


def test_a_pulse_that_stays_above_10_percent_is_not_full_swing():
    inside = pulse(300, 200, floor=0.1 * SUPPLY - 1e-4)[:-1] + [(700, 0.1 * SUPPLY - 1e-4), (1000, 0)]
    outside = pulse(300, 200, floor=0.1 * SUPPLY + 1e-4)[:-1] + [(2050, 0.1 * SUPPLY + 1e-4), (2100, 0)]
    assert len(pulses_of(inside)) == 1
    assert len(pulses_of(outside)) == 0


def test_a_level_resting_high_with_dips_counts_nothing():
    points = [(-50, SUPPLY), *[(start + shift, level) for start in (300, 2300)
                               for shift, level in ((0, SUPPLY), (20, 0), (200, 0), (220, SUPPLY))], (4100, SUPPLY)]
    time, level = trace(points)
    assert waves.full_swing_pulses(time, level, SUPPLY, BOUNDS) == []


def test_a_pulse_across_a_clock_edge_counts_nothing_and_two_in_one_half_period_count_two():
    assert pulses_of(pulse(1900, 300)) == []
    assert len(pulses_of(pulse(300, 200) + pulse(1000, 200))) == 2


def pgen_run(widths):
    """CLK with PGEN_EDGES edges and a pulse of each width after each edge, none where the width is 0."""
    edges = [decks.FIRST_EDGE * 1e12 + k * decks.HALF_PERIOD * 1e12 for k in range(decks.PGEN_EDGES)]
    clock = [(0, 0)] + [(edge + shift, SUPPLY * (k % 2 == 0) if shift > 0 else SUPPLY * (k % 2 == 1))
                        for k, edge in enumerate(edges) for shift in (-10, 10)] + [(edges[-1] + 2500, 0)]
    time, clk = trace(clock)
    points = [(0, 0)] + [point for edge, width in zip(edges, widths) if width for point in pulse(edge + 300, width)] + [(edges[-1] + 2500, 0)]
    _, far = trace(points)
    return run_of(time, vdd=np.full_like(time, SUPPLY), clk=clk, **{decks.FAR: far})


def test_pulse_bench_takes_the_narrowest_width_in_either_order():
    widths = [200] * decks.PGEN_EDGES
    early, late = list(widths), list(widths)
    early[1], late[-2] = 150, 150
    for run in (pgen_run(early), pgen_run(late)):
        figures = measure.pulses(run)
        assert figures["pulses_per_cycle"] == 2
        assert figures["width_ps"] == pytest.approx(150, abs=0.01)


def test_pulse_bench_counts_a_missing_pulse():
    run = pgen_run([200] * decks.PGEN_EDGES)
    run.vectors[decks.FAR][run.time > 6.1e-9] = 0
    assert measure.pulses(run)["pulses_per_cycle"] == pytest.approx(2 / decks.PGEN_EDGES * 2)


def test_pulse_bench_fails_on_a_wrong_clock_or_supply():
    run = pgen_run([200] * decks.PGEN_EDGES)
    run.vectors["clk"][run.time > 9e-9] = 0
    with pytest.raises(ItsyError, match="CLK makes"):
        measure.pulses(run)
    run = pgen_run([200] * decks.PGEN_EDGES)
    run.vectors["vdd"][-1] = 1.1
    with pytest.raises(ItsyError, match="not a steady"):
        measure.pulses(run)


# Retention

def retention_run(failures):
    """Every case's Q at its stored rail, except those in failures ({case index: ns after the capture when Q
    crosses mid-supply}), which fall or rise linearly over 2 ns centred there."""
    end = (decks.CAPTURE + decks.WINDOW + decks.SETTLE) * 1e12
    time = np.linspace(0, end * 1e-12, 20001)
    vectors = {"vdd": np.full_like(time, SUPPLY)}
    for index, case in enumerate(decks.RETENTION_CASES):
        rail, other = (SUPPLY, 0.0) if case.stored else (0.0, SUPPLY)
        points = [(0, rail), (end, rail)]
        if index in failures:
            middle = decks.CAPTURE * 1e12 + failures[index] * 1e3
            points = [(0, rail), (middle - 1000, rail), (middle + 1000, other), (end, other)]
        vectors[case.output] = np.interp(time, *zip(*[(t * 1e-12, v) for t, v in points]))
    return run_of(time, **vectors)


def test_retention_reports_the_window_when_nothing_fails():
    figures, held = measure.retention(retention_run({}))
    assert figures["hold_ns"] == pytest.approx(200)
    assert set(held.values()) == {decks.WINDOW}


def test_retention_takes_the_least_case_in_either_order():
    # Q crosses 90 or 10 % of the supply 0.8 ns before it crosses the middle of its 2 ns ramp.
    for failures in ({1: 80, 7: 150}, {1: 150, 7: 80}):
        figures, _ = measure.retention(retention_run(failures))
        assert figures["hold_ns"] == pytest.approx(79.2, abs=0.05)


def test_retention_just_inside_and_past_the_window():
    inside, _ = measure.retention(retention_run({4: 199.5}))
    past, _ = measure.retention(retention_run({4: 201.5}))
    assert inside["hold_ns"] == pytest.approx(198.7, abs=0.05)
    assert past["hold_ns"] == pytest.approx(200)


def test_retention_fails_on_a_short_or_incomplete_run():
    run = retention_run({})
    short = run_of(run.time[run.time < 150e-9], **{name: values[run.time < 150e-9] for name, values in run.vectors.items()})
    with pytest.raises(ItsyError, match="before its window ends"):
        measure.retention(short)
    del run.vectors[decks.RETENTION_CASES[5].output]
    with pytest.raises(ItsyError, match="no vector"):
        measure.retention(run)


def test_a_case_wrong_from_the_start_holds_for_no_time():
    run = retention_run({})
    case = decks.RETENTION_CASES[2]
    run.vectors[case.output][:] = SUPPLY / 2
    _, held = measure.retention(run)
    assert held[case] == pytest.approx(decks.SETTLE)


def test_retention_cases_cover_both_bits_both_data_and_each_stop():
    single = [case for case in decks.RETENTION_CASES if case.bit is None]
    assert {(case.cell, case.stop, case.stored, case.switched) for case in single} == \
        {(cell, stop, stored, switched) for cell, stop in (("EPTSPC_X1", "P low"), ("DETSPC_X1", "CLK high"), ("DETSPC_X1", "CLK low"))
         for stored in (0, 1) for switched in (False, True)}
    banked = [case for case in decks.RETENTION_CASES if case.bit is not None]
    assert {(case.cell, case.stop, case.bit, case.stored, case.switched) for case in banked} == \
        {("EPTSPC4_X1", "P low", bit, bit % 2, switched) for bit in range(4) for switched in (False, True)}
    assert len({case.instance for case in banked}) == 2 and len({case.name for case in decks.RETENTION_CASES}) == len(decks.RETENTION_CASES)


# Retention holds

SWITCHED = [case for case in decks.RETENTION_CASES if case.switched]
PORTS = {name: cells.get(name).SPEC.ports for name in ("EPTSPC_X1", "DETSPC_X1", "EPTSPC4_X1")}
# (rise, fall) of each stop's hold table in the test Liberty at 50 ps on both pins
TEST_HOLDS = {"P low": (0.04, 0.05), "CLK high": (0.025, 0.03), "CLK low": (0.04, 0.05)}


def swapped(tmp_path):
    """The test Liberty with its rise and fall constraint tables swapped, so that each fall hold is below its rise."""
    text = LIBERTY.read_text().replace("rise_constraint", "edge_constraint").replace("fall_constraint", "rise_constraint")
    path = tmp_path / "swapped.lib"
    path.write_text(text.replace("edge_constraint", "fall_constraint"))
    return path


def pwl(deck, node):
    """Time and level of the PWL source behind node."""
    lines = deck.split("\n")
    words = []
    for line in lines[lines.index(f"v{node} {node}_n 0 pwl(") + 1:]:
        if line == "+ )":
            break
        words += line[1:].split()
    points = np.array(words, dtype=float).reshape(-1, 2)
    return points[:, 0], points[:, 1]


def flat(value):
    return constraints.Table((0.01, 1.0), (0.01, 1.0), ((value, value), (value, value)), "flat")


@pytest.mark.parametrize("swap", [False, True])
def test_retention_hold_comes_from_the_table_of_ds_leaving_edge(tmp_path, swap):
    found = retention.holds(swapped(tmp_path) if swap else LIBERTY)
    assert set(found) == set(SWITCHED)
    for case, value in found.items():
        rise, fall = TEST_HOLDS[case.stop][::-1] if swap else TEST_HOLDS[case.stop]
        assert value == pytest.approx(fall if case.stored else rise), case.describe()


@pytest.mark.parametrize("swap", [False, True])
def test_d_switches_at_the_hold_after_the_last_capture_edge(tmp_path, swap):
    found = retention.holds(swapped(tmp_path) if swap else LIBERTY)
    deck = decks.retention_deck(decks.RETENTION_CASES, {case: value * 1e-9 for case, value in found.items()}, PORTS)
    for case in decks.RETENTION_CASES:
        edge = waves.crossings(*pwl(deck, case.clock), 0.5, case.stop == "CLK high")[-1]
        arrive = waves.crossings(*pwl(deck, case.data), 0.5, bool(case.stored))
        leave = waves.crossings(*pwl(deck, case.data), 0.5, not case.stored)
        assert edge == pytest.approx(decks.CAPTURE, abs=1e-15)
        assert arrive == pytest.approx([decks.CAPTURE - decks.HALF_PERIOD / 2], abs=1e-15)
        assert leave == (pytest.approx([edge + found[case] * 1e-9], abs=1e-15) if case.switched else [])


def test_the_hold_groups_follow_the_last_capture_edge():
    assert {(case.stop, retention.hold_kind(case)) for case in SWITCHED} == \
        {("P low", "hold_falling"), ("CLK high", "hold_rising"), ("CLK low", "hold_falling")}


def test_a_negative_hold_moves_d_before_the_edge():
    case = decks.Case("EPTSPC_X1", "P low", 1, True)
    value = retention.hold({("hold_falling", "fall"): flat(-0.3), ("hold_falling", "rise"): flat(0.2)}, case)
    points = decks.retention_data(case, value * 1e-9)
    time, level = np.array([t for t, _ in points]), np.array([v for _, v in points])
    assert value == pytest.approx(-0.3)
    assert waves.crossings(time, level, 0.5, False) == pytest.approx([decks.CAPTURE - 0.3e-9], abs=1e-15)
    assert level.max() == 1


def earliest_switch(case):
    """The earliest switch, in s from the capture, at which D's leaving edge starts where its arriving edge ends."""
    arrive = decks.shape(decks.Edge(decks.CAPTURE - decks.HALF_PERIOD / 2, bool(case.stored), decks.D_SLEW))
    leave = decks.shape(decks.Edge(0, not case.stored, decks.D_SLEW))
    return arrive[-1][0] - leave[0][0] - decks.CAPTURE


@pytest.mark.parametrize("stored", [0, 1])
def test_a_hold_just_past_the_arrival_of_d_fails(stored):
    case = decks.Case("DETSPC_X1", "CLK low", stored, True)
    limit = earliest_switch(case)
    assert -1e-9 < limit < -0.8e-9
    decks.retention_data(case, limit + 1e-15)
    with pytest.raises(ItsyError, match="before it has settled there"):
        decks.retention_data(case, limit - 1e-15)


def test_a_switch_just_past_the_window_or_none_fails():
    case = decks.Case("DETSPC_X1", "CLK high", 0, True)
    decks.retention_data(case, decks.WINDOW - 1e-12)
    with pytest.raises(ItsyError, match="after the 200 ns window"):
        decks.retention_data(case, decks.WINDOW)
    with pytest.raises(ItsyError, match="no time was given"):
        decks.retention_deck([case], {}, PORTS)
    with pytest.raises(ItsyError, match="no ports are given for DETSPC_X1"):
        decks.retention_deck([case], {case: 1e-10}, {"EPTSPC_X1": PORTS["EPTSPC_X1"]})


@pytest.mark.parametrize("old, new, message", [
    ("cell (DETSPC_X1)", "cell (DETSPC_X2)", "0 cells named DETSPC_X1"),
    ("timing_type : hold_rising;", "timing_type : removal_rising;", "0 hold_rising groups related to CLK"),
    ("timing_type : hold_falling;", "timing_type : removal_falling;", "EPTSPC_X1 has 0 hold_falling groups related to P"),
    ('fall_constraint (constraint_4x4) {\n          values ( \\\n          "0.0340',
     'rise_constraint (constraint_4x4) {\n          values ( \\\n          "0.0340', "hold_falling of EPTSPC_X1/D has 2 rise_constraint"),
])
def test_retention_fails_on_a_missing_cell_or_hold_table(tmp_path, old, new, message):
    with pytest.raises(ItsyError, match=message):
        retention.holds(edited(tmp_path, old, new))


def test_retention_fails_on_a_missing_liberty_file(tmp_path):
    with pytest.raises(ItsyError, match="No such file"):
        retention.holds(tmp_path / "itsy_nokit.lib")


@pytest.mark.parametrize("given", [None, "hot"])
def test_retention_fails_without_a_signoff_temperature(monkeypatch, given):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    if given:
        monkeypatch.setenv("SIGNOFF_TEMP", given)
    with pytest.raises(ItsyError, match="not a temperature"):
        retention.signoff_temperature()


def test_retention_takes_the_temperature_that_signoff_asked_for():
    retention.check_temperature("Doing analysis at TEMP = 125.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(ItsyError, match="ran at 27 C, and SIGNOFF_TEMP is 125 C"):
        retention.check_temperature("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 125)
    with pytest.raises(ItsyError, match="0 analysis temperatures"):
        retention.check_temperature("no analysis\n", 25)
    with pytest.raises(ItsyError, match="2 analysis temperatures"):
        retention.check_temperature("Doing analysis at TEMP = 25.0\nDoing analysis at TEMP = 125.0\n", 25)


# Liberty constraints

EPTSPC = ("setup_falling", "hold_falling")
DETSPC = ("setup_rising", "hold_rising", "setup_falling", "hold_falling")


def eptspc_tables(path=LIBERTY):
    return constraints.read(path, "EPTSPC_X1", "D", "P", EPTSPC)


def test_lookup_at_points_and_between_them():
    tables = eptspc_tables()
    # setup rise is 0.04 + 0.2 x + 0.1 y and hold fall 0.03 + 0.1 x + 0.3 y, with x the D slew
    assert tables["setup_falling", "rise"].at(0.05, 0.2) == pytest.approx(0.07)
    assert tables["setup_falling", "rise"].at(0.2, 0.05) == pytest.approx(0.085)
    assert tables["hold_falling", "fall"].at(0.1, 0.6) == pytest.approx(0.22)
    assert tables["hold_falling", "fall"].at(1.0, 0.01) == pytest.approx(0.133)


def test_lookup_just_outside_the_table_fails():
    table = eptspc_tables()["setup_falling", "fall"]
    assert table.at(0.01, 1.0) == pytest.approx(0.152)
    with pytest.raises(ItsyError, match="related_pin_transition 1.001 ns lies outside"):
        table.at(0.01, 1.001)
    with pytest.raises(ItsyError, match="constrained_pin_transition 0.0099 ns lies outside"):
        table.at(0.0099, 0.05)


def test_detspc_has_four_groups():
    tables = constraints.read(LIBERTY, "DETSPC_X1", "D", "CLK", DETSPC)
    assert tables["setup_rising", "rise"].at(0.05, 0.05) == pytest.approx(0.08)
    assert tables["hold_falling", "fall"].at(0.05, 0.05) == pytest.approx(0.05)


def edited(tmp_path, old, new, count=1):
    text = LIBERTY.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_falling;", "timing_type : hold_rising;", "0 hold_falling groups"),
    ("timing_type : hold_falling;", "timing_type : setup_falling;", "2 setup_falling groups"),
    ("fall_constraint (constraint_4x4)", "rise_constraint (constraint_4x4)", "2 rise_constraint tables"),
    ('"0.0430, 0.0470, 0.0620, 0.1420"', '"0.0430, 0.0470, 0.0620"', "holds .3, 4, 4, 4. values a row"),
    ('"0.0430, 0.0470, 0.0620, 0.1420"', '"0.0430, 0.04x0, 0.0620, 0.1420"', "not a number"),
    ("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 30;", "is 30, and the benches measure at 20"),
    ("slew_derate_from_library : 1;", "", "gives no slew_derate_from_library"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is '1ps'"),
    ("variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;",
     "variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;", "has variables"),
    ('index_1 ("0.01, 0.05, 0.2, 1");\n    index_2', 'index_1 ("0.01, 0.2, 0.05, 1");\n    index_2', "must rise"),
    ("cell (EPTSPC_X1)", "cell (EPTSPC_X2)", "0 cells named EPTSPC_X1"),
    ('related_pin : "P";', 'related_pin : "CLK";', "0 setup_falling groups related to P"),
])
def test_a_missing_or_garbled_constraint_fails(tmp_path, old, new, message):
    with pytest.raises(ItsyError, match=message):
        eptspc_tables(edited(tmp_path, old, new))


def test_a_missing_liberty_file_fails(tmp_path):
    with pytest.raises(ItsyError, match="No such file"):
        eptspc_tables(tmp_path / "itsy_nokit.lib")


# Capture schedule

def test_setup_of_the_arriving_edge_and_hold_of_the_leaving_one():
    tables = eptspc_tables()
    bench = capture.BENCHES["capture_de"]
    one = capture.Capture(0, True, 1, related_slew=0.05)
    zero = capture.Capture(1, False, 0, related_slew=0.05)
    # D rises to capture 1 (setup rise 0.055) and falls after it (hold fall 0.05); the other way round for 0
    assert capture.constraint_values(tables, bench, one, 0.05) == pytest.approx((0.055, 0.05))
    assert capture.constraint_values(tables, bench, zero, 0.05) == pytest.approx((0.065, 0.04))


def test_detspc_uses_the_groups_of_each_clock_edge():
    tables = constraints.read(LIBERTY, "DETSPC_X1", "D", "CLK", DETSPC)
    bench = capture.BENCHES["capture_det"]
    rising = capture.Capture(0, True, 1, related_slew=0.05)
    falling = capture.Capture(1, False, 1, related_slew=0.05)
    assert capture.constraint_values(tables, bench, rising, 0.05) == pytest.approx((0.08, 0.03))
    assert capture.constraint_values(tables, bench, falling, 0.05) == pytest.approx((0.1, 0.05))


def placed(bits, setup=0.1, hold=0.05, references=None):
    bounds = [2e-9 + k * 2e-9 for k in range(len(bits) + 1)]
    references = references or [bound + 0.4e-9 for bound in bounds[:-1]]
    captures = [capture.Capture(k, k % 2 == 0, bit, reference, 0.05, setup, hold) for k, (bit, reference) in enumerate(zip(bits, references))]
    return captures, capture.place(captures, bounds, 0.05)


def test_place_puts_d_at_setup_and_hold_and_sets_up_a_differing_bit():
    captures, (edges, initial) = placed([1, 1, 0])
    assert initial == 0
    centres = [(round(edge.centre * 1e12, 3), edge.rising) for edge in edges]
    # Capture 0 at 2.4 ns: D in at 2.3 and out at 2.45, read halfway to the next CLK edge at 4 ns. Capture 2 at
    # 6.4 ns takes 0, so D goes high again three quarters of the way from 4.45 ns to the CLK edge at 6 ns.
    assert centres == [(2300, True), (2450, False), (4300, True), (4450, False), (5612.5, True), (6300, False), (6450, True)]
    assert [round(c.sample * 1e12, 3) for c in captures] == [3225, 5225, 7225]


def test_place_skips_an_edge_with_no_fall_of_p():
    captures, (edges, _) = placed([1, 0, 1], references=[2.4e-9, None, 6.4e-9])
    assert len(edges) == 4 and captures[1].sample is None


@pytest.mark.parametrize("setup, hold, message", [(0.05, -0.05, "leave D no time"), (-0.3, 1.7, "the hold ends")])
def test_place_fails_when_the_window_does_not_fit(setup, hold, message):
    with pytest.raises(ItsyError, match=message):
        placed([1, 0], setup, hold)


def test_judge_counts_wrong_bits_and_missing_pulses():
    captures = [capture.Capture(0, True, 1, 1e-9, sample=1e-9), capture.Capture(1, False, 0, 2e-9, sample=2e-9),
                capture.Capture(2, True, 0), capture.Capture(3, False, 1, 3e-9, sample=3e-9)]
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    output = np.array([0, 0.9 * SUPPLY + 1e-4, 0.1 * SUPPLY + 1e-4, 0.9 * SUPPLY - 1e-4])
    assert capture.judge(captures, time, output, SUPPLY) == 3
    assert [bool(c.error) for c in captures] == [False, True, True, True]


def test_narrowest_pulse_in_either_order_and_falls_of_p():
    for widths in ((200, 180), (180, 200)):
        time, level = trace([(-50, 0), *pulse(400, widths[0]), *pulse(2400, widths[1]), (4100, 0)])
        assert capture.narrowest_pulse(time, level, SUPPLY, BOUNDS) == pytest.approx(180, abs=0.01)
    time, level = trace([(-50, 0), *pulse(400, 200), (4100, 0)])
    falls = capture.falls_of_p(time, level, SUPPLY, BOUNDS)
    assert falls[0] == pytest.approx(600e-12) and falls[1] is None


def test_pattern_captures_each_bit_at_each_edge_after_each_bit():
    seen = {(k % 2 == 0, bit, before) for k, (before, bit) in enumerate(zip(capture.PATTERN, capture.PATTERN[1:]), 1)}
    assert seen == {(rising, bit, before) for rising in (True, False) for bit in (0, 1) for before in (0, 1)}
    assert len(capture.PATTERN) == 16


# Sources

def levels_of(edges, initial=0):
    points = decks.normalised(edges, initial)
    return np.array([t for t, _ in points]), np.array([v for _, v in points])


def test_overlapping_edges_add_up():
    # The fall starts before the rise ends, so the fall passes half swing a little before its own centre.
    time, level = levels_of([decks.Edge(1e-9, True, 0.05), decks.Edge(1.1e-9, False, 0.05)])
    assert level.min() >= 0 and 0.9 < level.max() < 1
    assert waves.crossings(time, level, 0.5, True) == pytest.approx([1e-9], abs=1e-15)
    assert 1.098e-9 < waves.crossings(time, level, 0.5, False)[0] < 1.1e-9
    # 30 ps apart with 50 ps edges, the pulse is a runt that never reaches half swing.
    time, level = levels_of([decks.Edge(1e-9, True, 0.05), decks.Edge(1.03e-9, False, 0.05)])
    assert 0.4 < level.max() < 0.5


def test_separate_edges_keep_their_centre_and_slew():
    time, level = levels_of([decks.Edge(1e-9, True, 0.05), decks.Edge(2e-9, False, 0.05)])
    assert waves.crossings(time, level, 0.5, False) == pytest.approx([2e-9], abs=1e-15)
    assert waves.transition(time, level, 1.0, 1e-9, True) == pytest.approx(0.05e-9, rel=1e-6)
    assert waves.transition(time, level, 1.0, 2e-9, False) == pytest.approx(0.05e-9, rel=1e-6)
    with pytest.raises(ItsyError, match="already high"):
        decks.normalised([decks.Edge(1e-9, True, 0.05), decks.Edge(2e-9, True, 0.05)], 0)


def test_judge_keeps_the_reason_of_an_edge_with_no_reference():
    captures = [capture.Capture(0, True, 1, error="P is not full swing"), capture.Capture(1, False, 0)]
    assert capture.judge(captures, np.array([0, 1e-9]), np.array([0, 0]), SUPPLY) == 2
    assert [c.error for c in captures] == ["P is not full swing", "no fall of P after this edge"]


# references of capture_de
def references_of(points):
    time, level = trace([(-50, points[0][1]), *points, (4100, points[-1][1])])
    captures = [capture.Capture(edge, edge % 2 == 0, 1) for edge in range(len(BOUNDS) - 1)]
    capture.find_references(captures, time, level, SUPPLY, BOUNDS)
    return captures


def test_a_full_swing_pulse_gives_the_reference_at_its_fall():
    first, second = references_of(pulse(300, 200) + pulse(2300, 150))
    assert first.reference == pytest.approx(500e-12, abs=1e-12) and second.reference == pytest.approx(2450e-12, abs=1e-12)
    assert first.related_slew == pytest.approx(0.012, abs=0.001) and not first.error


def test_p_resting_high_with_dips_gives_no_reference_and_an_error_for_each_capture():
    points = [(start + shift, level) for start in (300, 2300) for shift, level in ((0, SUPPLY), (20, 0), (200, 0), (220, SUPPLY))]
    found = references_of(points)
    assert [item.reference for item in found] == [None, None]
    assert all(item.error == "P made no full-swing pulse after this edge" for item in found)
    assert capture.judge(found, np.array([0, 1e-9]), np.array([0, 0]), SUPPLY) == 2


def test_a_pulse_short_of_full_swing_gives_no_reference():
    found = references_of(pulse(300, 200, peak=0.9 * SUPPLY - 1e-4) + pulse(2300, 150))
    assert found[0].reference is None and found[1].reference is not None


# pgen_se and capture_se

SINGLE = capture.BENCHES["capture_se"]


def test_pulse_bench_counts_every_pulse_so_a_dual_edge_generator_fails_pgen_se():
    single = pgen_run([200 if k % 2 == 0 else 0 for k in range(decks.PGEN_EDGES)])
    dual = pgen_run([200 if k % 2 == 0 else 150 for k in range(decks.PGEN_EDGES)])
    assert measure.pulses(single) == {"pulses_per_cycle": 1, "width_ps": pytest.approx(200, abs=0.01)}
    assert measure.pulsing_edges(single) == (4, 0)
    assert measure.pulses(dual) == {"pulses_per_cycle": 2, "width_ps": pytest.approx(150, abs=0.01)}
    assert measure.pulsing_edges(dual) == (4, 4)


def test_pulse_bench_alone_passes_a_generator_that_pulses_after_falling_edges_only():
    """A listed miss of pgen_se: it counts pulses per cycle and does not judge which edge they follow, so the row
    passes this generator. The pulsing_edges line shows it, and capture_se fails it (next tests)."""
    falling = pgen_run([0 if k % 2 == 0 else 200 for k in range(decks.PGEN_EDGES)])
    assert measure.pulses(falling)["pulses_per_cycle"] == 1
    assert measure.pulsing_edges(falling) == (0, 4)


def test_capture_se_takes_a_bit_at_each_rising_edge_only():
    captures = SINGLE.captures()
    assert SINGLE.edges() == 2 * len(capture.PATTERN) == 32
    assert [c.edge for c in captures] == list(range(0, 32, 2))
    assert all(c.rising_clock for c in captures) and [c.bit for c in captures] == list(capture.PATTERN)
    assert [c.edge for c in capture.BENCHES["capture_de"].captures()] == list(range(16))


def test_capture_se_uses_the_falling_p_groups_of_the_latch():
    tables = eptspc_tables()
    one = capture.Capture(0, True, 1, related_slew=0.05)
    assert capture.constraint_values(tables, SINGLE, one, 0.05) == pytest.approx((0.055, 0.05))
    with pytest.raises(KeyError):
        capture.constraint_values(tables, SINGLE, capture.Capture(1, False, 1, related_slew=0.05), 0.05)


def placed_se(bits, setup=0.1, hold=0.05, references=None):
    """Captures at every other CLK edge of a 2 ns half period, P falling 0.4 ns after each rising edge."""
    bounds = [2e-9 + k * 2e-9 for k in range(2 * len(bits) + 1)]
    references = references or [bounds[2 * k] + 0.4e-9 for k in range(len(bits))]
    captures = [capture.Capture(2 * k, True, bit, reference, 0.05, setup, hold) for k, (bit, reference) in enumerate(zip(bits, references))]
    return captures, capture.place(captures, bounds, 0.05, stride=2)


def test_capture_se_holds_d_at_the_other_value_across_the_falling_edge():
    captures, (edges, initial) = placed_se([1, 1, 0, 1])
    assert initial == 0
    centres = [(round(edge.centre * 1e12, 3), edge.rising) for edge in edges]
    # Capture 0 at 2.4 ns: D in at 2.3 and out at 2.45, read halfway to the falling CLK edge at 4 ns. Capture 1 at
    # 6.4 ns takes 1 again, so D stays low across the falling edge at 8 ns. Capture 2 at 10.4 ns takes 0, so D goes
    # high again three quarters of the way from that falling edge to the rising one at 10 ns.
    assert centres == [(2300, True), (2450, False), (6300, True), (6450, False), (9500, True), (10300, False), (10450, True),
                       (13500, False), (14300, True), (14450, False)]
    assert [round(c.sample * 1e12, 3) for c in captures] == [3225, 7225, 11225, 15225]
    assert [round(c.watch * 1e12, 3) for c in captures] == [6000, 10000, 14000, 18000]


def test_capture_de_places_d_as_before_and_watches_nothing():
    captures, (edges, _) = placed([1, 1, 0])
    assert all(c.watch is None for c in captures)
    assert [round(edge.centre * 1e12, 3) for edge in edges][-3:] == [5612.5, 6300, 6450]


def test_capture_se_refuses_a_hold_or_an_arrival_just_past_the_falling_edge():
    # P falls at 2.4 ns and CLK at 4 ns
    placed_se([1, 0], hold=1.599)
    with pytest.raises(ItsyError, match="edge 0: the hold ends at 4 ns, after the next edge"):
        placed_se([1, 0], hold=1.6)
    # The second capture's P falls at 6.4 ns, so a setup of 2.4 ns would bring D at the falling CLK edge.
    placed_se([1, 0], setup=2.399, hold=-2.3)
    with pytest.raises(ItsyError, match="edge 0: the next capture's D arrives at 3.999 ns, not after the CLK edge at 4 ns"):
        placed_se([1, 0], setup=2.401, hold=-2.3)


def ideal_capture_se(pulsing):
    """capture_se on hand-made waveforms: P pulses from 200 to 400 ps after each CLK edge whose kind (True for
    rising) is in pulsing, D comes from place() at a 100 ps setup and 50 ps hold, and Q is an ideal latch that
    follows D while P is above half supply. Returns the captures, judged."""
    count = SINGLE.edges()
    bounds = [decks.FIRST_EDGE + k * decks.HALF_PERIOD for k in range(count + 1)]
    points = [(0, 0)]
    for k in range(count):
        if (k % 2 == 0) in pulsing:
            points += pulse(bounds[k] * 1e12 + 300, 200)
    time, level = trace(points + [(bounds[-1] * 1e12 + 100, 0)])
    captures = SINGLE.captures()
    capture.find_references(captures, time, level, SUPPLY, bounds)
    for item in captures:
        if item.reference is not None:
            item.setup, item.hold = 0.1, 0.05
    edges, initial = capture.place(captures, bounds, 0.05, SINGLE.stride)
    data_points = decks.normalised(edges, initial)
    data = np.interp(time, [t for t, _ in data_points], [v * SUPPLY for _, v in data_points])
    output = np.empty_like(time)
    stored = initial * SUPPLY
    for at, (p, d) in enumerate(zip(level, data)):
        stored = d if p > SUPPLY / 2 else stored
        output[at] = stored
    capture.judge(captures, time, output, SUPPLY)
    return captures


def test_capture_se_passes_a_generator_that_pulses_after_rising_edges():
    found = ideal_capture_se({True})
    assert [item.error for item in found] == [""] * 16


def test_capture_se_fails_every_bit_when_a_dual_edge_generator_stands_in():
    """PGEN_DE in PGEN_SE's place: the pulse after each falling edge takes the other value that D holds there."""
    found = ideal_capture_se({True, False})
    assert all(item.error.startswith(f"Q left {item.bit} at ") for item in found)
    assert len(found) == 16


def test_capture_se_fails_every_bit_when_the_generator_pulses_after_falling_edges_only():
    found = ideal_capture_se({False})
    assert [item.error for item in found] == ["P made no full-swing pulse after this edge"] * 16


@pytest.mark.parametrize("dip, failed", [(0.9 * SUPPLY - 1e-4, True), (0.9 * SUPPLY + 1e-4, False)])
def test_a_dip_of_q_just_past_its_band_between_captures_fails(dip, failed):
    time, output = trace([(0, SUPPLY), (4900, SUPPLY), (5000, dip), (5100, SUPPLY), (7000, SUPPLY)])
    watched = capture.Capture(0, True, 1, 2.4e-9, sample=3.2e-9, watch=6e-9)
    assert capture.judge([watched], time, output, SUPPLY) == int(failed)
    assert watched.error.startswith("Q left 1 at 4.99") == failed


def test_q_may_leave_its_bit_after_the_watch():
    # Q leaves the band of 0 at 6.010 ns
    time, output = trace([(0, 0), (6000, 0), (6100, SUPPLY), (7000, SUPPLY)])
    watched_past = capture.Capture(0, True, 0, 2.4e-9, sample=3.2e-9, watch=6.011e-9)
    watched_short = capture.Capture(0, True, 0, 2.4e-9, sample=3.2e-9, watch=6.009e-9)
    assert capture.judge([watched_past], time, output, SUPPLY) == 1
    assert capture.judge([watched_short], time, output, SUPPLY) == 0


def test_narrowest_pulse_after_rising_edges_only_in_either_order():
    bounds = [0, 2000e-12, 4000e-12, 6000e-12, 8000e-12]
    for first, second in ((200, 180), (180, 200)):
        time, level = trace([(-50, 0), *pulse(400, first), *pulse(2400, 100), *pulse(4400, second), *pulse(6400, 120), (8100, 0)])
        assert capture.narrowest_pulse(time, level, SUPPLY, bounds, 2) == pytest.approx(180, abs=0.01)
        assert capture.narrowest_pulse(time, level, SUPPLY, bounds) == pytest.approx(100, abs=0.01)
