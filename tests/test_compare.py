import os
import subprocess
import sys
from pathlib import Path

import pytest

from itsy import ItsyError, compare, waveform
from itsy.char import spice
from itsy.views import liberty

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = Path(__file__).parent / "fixtures"
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)

# The kit's 7 x 7 index, so that the hand figures below do not move with the project's own grid
SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)  # ns
LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)  # pF

# Tables linear in slew s and load c, which bilinear interpolation gives exactly.
LINEAR = {
    "cell_rise": lambda s, c: 0.005 + 0.3 * s + 3 * c,
    "rise_transition": lambda s, c: 0.01 + 0.5 * s + 2 * c,
    "cell_fall": lambda s, c: 0.004 + 0.2 * s + 2 * c,
    "fall_transition": lambda s, c: 0.01 + 0.25 * s + c,
}
# At an input capacitance of 5 fF the load is 20 fF, and the rising output slew r = 0.05 + 0.5 f and the
# falling one f = 0.03 + 0.25 r settle at r = 0.065 / 0.875 and f = 0.03 + 0.25 r.
RISE_SLEW = 0.065 / 0.875
FALL_SLEW = 0.03 + 0.25 * RISE_SLEW
RISE = 0.005 + 0.3 * FALL_SLEW + 0.06
FALL = 0.004 + 0.2 * RISE_SLEW + 0.04


def table(function):
    return liberty.Table(SLEWS, LOADS, tuple(tuple(function(s, c) for c in LOADS) for s in SLEWS))


def write_inverter(path, capacitance=0.005, functions=LINEAR, sense="negative_unate"):
    tables = {kind: table(function) for kind, function in functions.items()}
    timing = liberty.Timing("A", sense, *(tables[kind] for kind in liberty.TABLES))
    pins = [liberty.Pin("A", "input", capacitance=capacitance), liberty.Pin("Y", "output", "!A", timing=[timing])]
    liberty.write(liberty.Library("itsy_test", 1.2, 25, SLEWS, LOADS, [liberty.Cell("TEST_INV", 2.5, pins=pins)]), path)
    return path


def linear_inverter(tmp_path, **settings):
    return compare.inverter(write_inverter(tmp_path / "test.lib", **settings), "TEST_INV")


# FO4 from tables

def test_fo4_with_transitions_free_of_input_slew_is_exact(tmp_path):
    # The output slews are 50 and 30 ps at once, so the rise delay takes the falling 30 ps and the fall delay the rising 50 ps.
    fixed = LINEAR | {"rise_transition": lambda s, c: 0.01 + 2 * c, "fall_transition": lambda s, c: 0.01 + c}
    delay = compare.fo4(linear_inverter(tmp_path, functions=fixed))
    assert (delay.load, delay.steps) == (pytest.approx(0.02), 2)
    assert (delay.rise_transition, delay.fall_transition) == pytest.approx((0.05, 0.03), abs=1e-12)
    assert (delay.rise, delay.fall) == pytest.approx((0.005 + 0.3 * 0.03 + 0.06, 0.004 + 0.2 * 0.05 + 0.04), abs=1e-12)


def test_fo4_of_linear_tables_settles_within_a_tenth_of_a_picosecond(tmp_path):
    delay = compare.fo4(linear_inverter(tmp_path))
    assert (delay.rise_transition, delay.fall_transition) == pytest.approx((RISE_SLEW, FALL_SLEW), abs=1e-4)
    assert (delay.rise, delay.fall) == pytest.approx((RISE, FALL), abs=1e-4)
    assert delay.mean == pytest.approx((RISE + FALL) / 2, abs=1e-4)


def test_fo4_takes_rise_and_fall_from_their_own_tables_in_either_order(tmp_path):
    swapped = {"cell_rise": LINEAR["cell_fall"], "rise_transition": LINEAR["fall_transition"],
               "cell_fall": LINEAR["cell_rise"], "fall_transition": LINEAR["rise_transition"]}
    delay = compare.fo4(linear_inverter(tmp_path, functions=swapped))
    assert (delay.rise, delay.fall) == pytest.approx((FALL, RISE), abs=1e-4)
    assert (delay.rise_transition, delay.fall_transition) == pytest.approx((FALL_SLEW, RISE_SLEW), abs=1e-4)


def test_fo4_of_a_buffer_feeds_each_edge_its_own_slew(tmp_path):
    # At 20 fF the rising slew r = 0.05 + 0.5 r settles at 100 ps and the falling f = 0.03 + 0.25 f at 40 ps.
    # An inverter's iteration would cross them, so this case tells the two chains apart.
    path = write_inverter(tmp_path / "test.lib", sense="positive_unate")
    delay = compare.fo4(compare.inverter(path, "TEST_INV", inverting=False), inverting=False)
    assert (delay.rise_transition, delay.fall_transition) == pytest.approx((0.1, 0.04), abs=1e-4)
    assert (delay.rise, delay.fall) == pytest.approx((0.005 + 0.3 * 0.1 + 0.06, 0.004 + 0.2 * 0.04 + 0.04), abs=1e-4)
    assert (delay.rise, delay.fall) != pytest.approx((RISE, FALL), abs=1e-3)


def test_a_load_at_the_table_edge_passes_and_one_just_past_it_fails(tmp_path):
    assert compare.fo4(linear_inverter(tmp_path, capacitance=0.075)).load == pytest.approx(0.3)
    with pytest.raises(ItsyError, match=r"test.lib: TEST_INV \w+: load 0.30004 lies outside the table's index, 0.001 to 0.3"):
        compare.fo4(linear_inverter(tmp_path, capacitance=0.07501))


def test_a_slew_that_settles_below_the_table_fails(tmp_path):
    # The load is the table's first index; the falling slew would settle near 16 ps, below its first index of 18.6 ps.
    with pytest.raises(ItsyError, match=r"rise_transition: slew 0.0156\d* lies outside the table's index, 0.0186 to 2.5074"):
        compare.fo4(linear_inverter(tmp_path, capacitance=0.00025))


def test_slews_that_do_not_settle_fail(tmp_path):
    # The transition falls so steeply with input slew that the iteration swings between 174 and 641 ps.
    levels = dict(zip(SLEWS, (0.6408, 0.6408, 0.6408, 0.4, 0.174, 0.174, 0.174)))
    swinging = LINEAR | {kind: (lambda s, c: levels[s]) for kind in ("rise_transition", "fall_transition")}
    with pytest.raises(ItsyError, match=r"slews of TEST_INV still change by 467 ps after 100 steps, more than 0.1 ps"):
        compare.fo4(linear_inverter(tmp_path, functions=swinging))


def test_interpolation_at_points_between_them_and_outside():
    grid = liberty.Table((1.0, 2.0, 4.0), (10.0, 20.0), ((1.0, 2.0), (3.0, 5.0), (7.0, 11.0)))
    assert compare.interpolate(grid, 2.0, 20.0) == 5.0
    assert compare.interpolate(grid, 4.0, 10.0) == 7.0
    assert compare.interpolate(grid, 1.5, 15.0) == pytest.approx((1 + 2 + 3 + 5) / 4)
    assert compare.interpolate(grid, 3.0, 12.5) == pytest.approx(0.5 * (3.5 + 8.0))
    with pytest.raises(ItsyError, match="slew 0.999 lies outside"):
        compare.interpolate(grid, 0.999, 10.0)
    with pytest.raises(ItsyError, match="load 20.01 lies outside"):
        compare.interpolate(grid, 1.0, 20.01)
    with pytest.raises(ItsyError, match="does not rise"):
        compare.interpolate(liberty.Table((1.0, 1.0), (10.0, 20.0), ((1.0, 2.0), (3.0, 5.0))), 1.0, 10.0)


# Liberty and LEF inputs

def test_inverter_reads_area_capacitance_and_tables(tmp_path):
    cell = linear_inverter(tmp_path)
    assert (cell.name, cell.area, cell.capacitance) == ("TEST_INV", 2.5, 0.005)
    assert cell.cell_fall.values[0][0] == pytest.approx(LINEAR["cell_fall"](SLEWS[0], LOADS[0]))


def test_inverter_fails_on_a_missing_file_cell_pin_or_capacitance(tmp_path):
    with pytest.raises(ItsyError, match="nothing.lib: No such file"):
        compare.inverter(tmp_path / "nothing.lib", "TEST_INV")
    path = write_inverter(tmp_path / "test.lib")
    with pytest.raises(ItsyError, match=r"test.lib:\d+: 0 cells named NOCELL, not one"):
        compare.inverter(path, "NOCELL")
    with pytest.raises(ItsyError, match=r"test.lib:\d+: 0 pins B in cell TEST_INV, not one"):
        compare.inverter(path, "TEST_INV", input_pin="B")
    path.write_text(path.read_text().replace("      capacitance : 0.005;\n", ""))
    with pytest.raises(ItsyError, match=r"test.lib:\d+: pin A has no capacitance"):
        compare.inverter(path, "TEST_INV")


def test_inverter_fails_on_a_garbled_value_or_a_non_inverting_arc(tmp_path):
    path = write_inverter(tmp_path / "test.lib")
    text = path.read_text()
    first = liberty.number(LINEAR["cell_rise"](SLEWS[0], LOADS[0]))
    assert first in text
    path.write_text(text.replace(first, first.replace(".", ".x"), 1))
    with pytest.raises(ItsyError, match=r"test.lib:\d+: .* not a number"):
        compare.inverter(path, "TEST_INV")
    write_inverter(path, sense="positive_unate")
    with pytest.raises(ItsyError, match=r"test.lib:\d+: the arc A to Y of TEST_INV is positive_unate, not negative_unate"):
        compare.inverter(path, "TEST_INV")
    write_inverter(path)
    with pytest.raises(ItsyError, match=r"test.lib:\d+: the arc A to Y of TEST_INV is negative_unate, not positive_unate as a buffer's"):
        compare.inverter(path, "TEST_INV", inverting=False)


# Table entries against a reference

def entries(value, slews=SLEWS[1:6:4], loads=LOADS[1:6:4]):
    """Every table kind at the given slews and loads, each entry value."""
    return {kind: liberty.Table(slews, loads, tuple((value,) * len(loads) for _ in slews)) for kind in liberty.TABLES}


def test_table_points_pair_each_of_our_entries_with_the_reference_at_its_slew_and_load():
    theirs = {kind: table(function) for kind, function in LINEAR.items()}
    points = compare.table_points(entries(0.5), theirs)
    assert len(points) == 16 and {point.ours for point in points} == {0.5}
    first = points[0]
    assert (first.table, first.slew, first.load) == ("cell_rise", 0.0966, 0.0234)
    assert first.theirs == pytest.approx(LINEAR["cell_rise"](0.0966, 0.0234))
    last = points[-1]
    assert (last.table, last.slew, last.load) == ("fall_transition", 1.263, 0.18)
    assert last.theirs == pytest.approx(LINEAR["fall_transition"](1.263, 0.18))


def test_table_points_fail_on_a_missing_table_an_index_value_not_in_the_reference_or_a_zero_reference():
    theirs = {kind: table(function) for kind, function in LINEAR.items()}
    with pytest.raises(ItsyError, match="kit.lib: the reference has no fall_transition table"):
        compare.table_points(entries(0.5), {kind: theirs[kind] for kind in liberty.TABLES[:3]}, where="kit.lib")
    with pytest.raises(ItsyError, match="ours has no cell_fall table"):
        compare.table_points({kind: table for kind, table in entries(0.5).items() if kind != "cell_fall"}, theirs)
    with pytest.raises(ItsyError, match="cell_rise slew 0.1 is 0 times in the reference's index"):
        compare.table_points(entries(0.5, slews=(0.1,)), theirs)
    with pytest.raises(ItsyError, match="cell_rise load 0.0235 is 0 times"):
        compare.table_points(entries(0.5, loads=(0.0235,)), theirs)
    zero = theirs | {"cell_rise": table(lambda s, c: 0.0)}
    with pytest.raises(ItsyError, match="cell_rise at 0.0966 ns and 0.0234 pF is 0, and a difference needs it above zero"):
        compare.table_points(entries(0.5), zero)


def point(ours, theirs=1.0, kind="cell_rise"):
    return compare.Point(kind, 0.0966, 0.0234, ours, theirs)


def test_disagreements_flag_a_point_just_past_the_bound_on_either_side():
    assert compare.disagreements([point(1.1499), point(0.8501)], 0.15, {}, 0.005) == []
    for ours, shown in ((1.1501, "+15.0 %"), (0.8499, "-15.0 %")):
        (message,) = compare.disagreements([point(1.0), point(ours)], 0.15, {}, 0.005)
        assert message == f"cell_rise at 0.0966 ns and 0.0234 pF: ours {ours:.4g}, theirs 1, {shown}, beyond 15 %"


def test_a_listed_miss_must_still_miss_by_its_listed_difference():
    listed = {("cell_rise", 0.0966, 0.0234): (0.8, 1.0)}
    assert compare.disagreements([point(0.8049), point(0.9, kind="cell_fall")], 0.15, listed, 0.005) == []
    assert compare.disagreements([point(0.7951)], 0.15, listed, 0.005) == []
    for ours in (0.8051, 0.7949, 0.95):
        (message,) = compare.disagreements([point(ours)], 0.15, listed, 0.005)
        assert message.endswith("which the list of misses has at -20.0 %")
    (message,) = compare.disagreements([point(0.9, kind="cell_fall")], 0.15, listed, 0.005)
    assert message == "the listed miss cell_rise at 0.0966 ns and 0.0234 pF: ours 0.8, theirs 1, -20.0 % is not among the points"


def test_a_listed_miss_within_the_bound_is_an_error_in_the_list():
    with pytest.raises(ItsyError, match=r"the miss cell_rise .* \+14.0 % is within 15 %"):
        compare.disagreements([point(1.14)], 0.15, {("cell_rise", 0.0966, 0.0234): (1.14, 1.0)}, 0.005)


def test_lef_area_reads_the_macro_size(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO OTHER\n  SIZE 9 BY 9 ;\nEND OTHER\nMACRO INV_X1\n  CLASS CORE ;\n  SIZE 1.44 BY 3.36 ;\nEND INV_X1\n")
    assert compare.lef_area(path, "INV_X1") == pytest.approx(4.8384)


def test_lef_area_fails_on_a_garbled_or_missing_size(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO INV_X1\n  SIZE 1.44 BY ;\nEND INV_X1\n")
    with pytest.raises(ItsyError, match=r"cell.lef:2: cannot read 'SIZE 1.44 BY ;'"):
        compare.lef_area(path, "INV_X1")
    path.write_text("MACRO INV_X1\n  CLASS CORE ;\nEND INV_X1\nMACRO OTHER\n  SIZE 1 BY 1 ;\nEND OTHER\n")
    with pytest.raises(ItsyError, match="macro INV_X1 has no SIZE"):
        compare.lef_area(path, "INV_X1")
    with pytest.raises(ItsyError, match="no MACRO NOCELL"):
        compare.lef_area(path, "NOCELL")


# ngspice chain

def test_chain_loads_every_stage_with_four_inputs_in_the_netlist_port_order():
    # The kit inverter's ports run Y A VDD VSS, unlike ours.
    deck = compare.chain_deck(FIXTURES / "sg13g2_inv_1.spice", TYPICAL, "sg13g2_inv_1")
    instances = [line.split() for line in deck.split("\n") if line.startswith("x")]
    assert all(words[3:] == ["vdd", "vss", "sg13g2_inv_1"] for words in instances)
    inputs = [words[2] for words in instances]
    assert len(instances) == 5 + 3 * 4 + 4
    assert [inputs.count(f"n{stage}") for stage in range(6)] == [1, 4, 4, 4, 4, 4]
    assert ["xstage3", "n3", "n2"] == instances[2][:3]
    assert "meas tran fall trig v(n2) val=0.6 rise=1 targ v(n3) val=0.6 fall=1" in deck
    assert "meas tran rise trig v(n2) val=0.6 fall=1 targ v(n3) val=0.6 rise=1" in deck


def test_buffer_chain_measures_each_output_edge_after_the_same_input_edge():
    deck = compare.chain_deck(FIXTURES / "sg13g2_inv_1.spice", TYPICAL, "sg13g2_inv_1", inverting=False)
    assert "meas tran fall trig v(n2) val=0.6 fall=1 targ v(n3) val=0.6 fall=1" in deck
    assert "meas tran rise trig v(n2) val=0.6 rise=1 targ v(n3) val=0.6 rise=1" in deck


def test_chain_refuses_a_netlist_with_other_ports(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(".subckt INV_X1 A Y VDD\n.ends INV_X1\n")
    with pytest.raises(ItsyError, match="has ports A Y VDD, not A VDD VSS Y"):
        compare.chain_deck(path, TYPICAL)


def test_chain_fails_when_its_measures_fail(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(".subckt INV_X1 A Y VDD VSS\nR0 Y VSS 1k\nC0 A VSS 1f\n.ends INV_X1\n")
    with pytest.raises(ItsyError, match="measure"):
        compare.chain(path, tmp_path / "run")


def test_chain_fails_on_an_ngspice_error(tmp_path):
    path = tmp_path / "INV_X1.spice"
    path.write_text(".subckt INV_X1 A Y VDD VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ends INV_X1\n")
    with pytest.raises(ItsyError, match="ngspice"):
        compare.chain(path, tmp_path / "run")


# Each driver against its Liberty and the kit

@pytest.fixture(scope="module", params=list(compare.PAIRS))
def compared(request, tmp_path_factory):
    pair = compare.PAIRS[request.param]
    folder = tmp_path_factory.mktemp("compare")
    ours, kit, chained, _ = compare.compare(folder / "report.md", folder / "work", pair=pair)
    return ours, kit, chained, folder, pair


def test_fo4_delays_of_liberty_and_ngspice_chain_agree_within_15_percent_so_a_factor_of_2_fails(compared):
    ours, _, chained, _, _ = compared
    for key in ("rise", "fall", "mean"):
        assert getattr(chained, key) == pytest.approx(getattr(ours, key), rel=0.15), key


def test_fo4_rise_to_fall_slew_ratio_of_liberty_and_ngspice_chain_agree_within_15_percent_so_swapped_edges_fail(compared):
    # The delays of INV_X1 lie within 10 % of each other, so a swap of rise and fall would pass the 15 % bound on
    # the delays. Its output slews differ by a third, and their ratio turns over with a swap.
    ours, _, chained, _, _ = compared
    assert chained.rise_transition / chained.fall_transition == pytest.approx(ours.rise_transition / ours.fall_transition, rel=0.15)


def test_report_names_its_generator_and_the_run_of_every_figure(compared):
    _, kit, _, folder, pair = compared
    text = (folder / "report.md").read_text()
    assert text.split("\n")[0].startswith("<!-- Generated by itsy compare")
    assert text.split("\n")[1] == f"# {pair.cell} against {pair.kit_cell}"
    for source in ("liberty/itsy_typ_1p20V_25C.lib", "`itsy char`", "`make char`", f"lef/{pair.cell}.lef",
                   "sg13g2_stdcell_typ_1p20V_25C.lib", str(folder / "work" / "fo4_chain" / "deck.sp"), "`itsy compare`"):
        assert source in text, source
    assert "| FO4 delay, mean, Liberty (ps) | " in text and f"{kit.mean * 1e3:.1f}" in text
    assert "| FO4 delay, mean, chain (ps) | " in text


def test_the_entry_fails_with_a_clear_error_without_the_kit(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"} | {"PYTHONPATH": str(ROOT)}
    done = subprocess.run([sys.executable, "-m", "itsy.cli", "compare", "INV_X1", "--out", str(tmp_path / "inv_x1.md"), "--work", str(tmp_path)],
                          cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stderr.strip().endswith("itsy: error: PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    assert not (tmp_path / "inv_x1.md").exists()


def test_driver_waveform_is_the_edge_of_the_fo4_chain(tmp_path):
    # The characterisation edge was measured on this chain; a layout change that reshapes it shows here.
    found = compare.edge_shapes(ROOT / compare.PAIRS[compare.CELL].netlist, tmp_path)
    assert found["rising"] == pytest.approx(waveform.RISING, abs=0.06)
    assert found["falling"] == pytest.approx(waveform.FALLING, abs=0.06)
    assert found["rising"] != pytest.approx(found["falling"], abs=0.06)


def test_the_entry_refuses_an_unknown_cell_or_one_out_for_two_cells(tmp_path):
    environment = os.environ | {"PYTHONPATH": str(ROOT)}
    for arguments, message in ((["TIE"], "no kit cell to compare TIE with; the pairs are INV_X1, INV_X4, BUF_X2"),
                               (["INV_X1", "INV_X4", "--out", str(tmp_path / "both.md")], "--out takes one cell")):
        done = subprocess.run([sys.executable, "-m", "itsy.cli", "compare", *arguments, "--work", str(tmp_path)],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
        assert done.returncode == 2
        assert done.stderr.strip().endswith(f"itsy: error: {message}")
    assert not (tmp_path / "both.md").exists()
