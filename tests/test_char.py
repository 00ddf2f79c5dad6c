import functools
import os
import shutil
import stat
import warnings
from pathlib import Path

import pytest

from itsy import ItsyError, compare, waveform
from itsy.cells import CellSpec
from itsy.char import characterise, logic, plan, run_jobs, spice
from itsy.char.jobs import ARC_VALUES, Grid, Job, arc_tables, circuit, jobs, pin_results, window
from itsy.views import liberty

CASES = Path(__file__).parent / "cases" / "char"
FIXTURES = Path(__file__).parent / "fixtures"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib")
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
INVERTER = CellSpec("sg13g2_inv_1", "combinational", ("A",), ("Y",), {"Y": "!A"}, verilog="assign Y = ~A;")
ARC_BLOCKS = {"0.0.0": ARC_VALUES, "0.0.1": ARC_VALUES}

# Our tables of the kit's inverter against the kit's, each point within KIT_BOUND but for the listed misses
# {(table, slew in ns, load in pF): (ours, kit's) in ns}, which must still miss by as much within MISS_TOLERANCE.
# With the straight ramp that the kit's Liberty implies, our output transitions after a slow input come out faster
# than the kit's. With our FO4-shaped edge every point of this grid lies within 10 %, so the kit's tables may have
# been made with a curved edge that its Liberty does not name.
KIT_GRID = Grid((0.0966, 1.263), (0.0234, 0.18))
KIT_BOUND = 0.15
MISS_TOLERANCE = 0.005
KIT_MISSES = {("fall_transition", 1.263, 0.18): (0.6501, 0.7994)}


# ngspice output

def output():
    return (CASES / "arc_output.txt").read_text()


def test_parse_reads_every_block():
    found = spice.parse(output(), ARC_BLOCKS)
    assert found["0.0.0"]["delay"] == pytest.approx(1.153806e-10)
    assert found["0.0.1"]["vend"] == pytest.approx(1.199999)


def test_parse_fails_on_a_missing_value():
    text = output().replace("ivss                =  7.015329e-11\n", "")
    with pytest.raises(ItsyError, match="block 0.0.1 has no ivss"):
        spice.parse(text, ARC_BLOCKS)


def test_parse_fails_on_a_failed_measure():
    text = output().replace("ivdd                =  -4.506151e-11", " meas tran ivdd find i(vpower) at=6.49e-09 failed!")
    with pytest.raises(ItsyError, match=r"arc_output:\d+: a measure failed in block 0.0.1"):
        spice.parse(text, ARC_BLOCKS, "arc_output")


def test_parse_fails_on_a_garbled_value():
    text = output().replace("=  3.487452e-10", "=  3.48x452e-10")
    with pytest.raises(ItsyError, match="delay in block 0.0.1 is '3.48x452e-10', not a number"):
        spice.parse(text, ARC_BLOCKS)


def test_parse_fails_on_a_missing_block_or_end():
    with pytest.raises(ItsyError, match="block 0.0.2 is missing"):
        spice.parse(output(), ARC_BLOCKS | {"0.0.2": ARC_VALUES})
    with pytest.raises(ItsyError, match="stops before its end mark"):
        spice.parse(output().replace("ITSY done", ""), ARC_BLOCKS)


def test_parse_fails_on_an_unexpected_block():
    with pytest.raises(ItsyError, match="unexpected block '0.0.1'"):
        spice.parse(output(), {"0.0.0": ARC_VALUES})


# Corners and netlists

def test_corners_of_the_limits_file():
    found = spice.corners()
    assert [(corner.process, corner.vdd, corner.temp) for corner in found.values()] == [("tt", 1.2, 25), ("ss", 1.08, 125), ("ff", 1.32, -40)]


def test_corners_fail_on_a_bad_entry(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "nokit"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(ItsyError, match="process 'xx'"):
        spice.corners(path)
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(ItsyError, match="needs name, process, vdd and temp"):
        spice.corners(path)
    with pytest.raises(ItsyError, match="no corner 'nokit'"):
        spice.corner("nokit")


def test_subcircuit_ports_in_netlist_order():
    assert spice.subcircuit_ports(FIXTURES / "sg13g2_inv_1.spice", "sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    with pytest.raises(ItsyError, match="no .subckt INV_X1"):
        spice.subcircuit_ports(FIXTURES / "sg13g2_inv_1.spice", "INV_X1")


def test_jobs_refuse_a_netlist_with_other_ports(tmp_path):
    spec = CellSpec("sg13g2_inv_1", "combinational", ("B",), ("Y",), {"Y": "!B"})
    with pytest.raises(ItsyError, match="has ports Y A VDD VSS"):
        jobs(spec, FIXTURES / "sg13g2_inv_1.spice", TYPICAL, tmp_path)


# Arcs from functions

def test_arcs_of_inverter_buffer_and_nand():
    (inverter,) = logic.arcs(("A",), {"Y": "!A"})
    assert (inverter.sense, inverter.input_edge(1)) == ("negative_unate", 0)
    (buffer,) = logic.arcs(("A",), {"Y": "A"})
    assert (buffer.sense, buffer.input_edge(1)) == ("positive_unate", 1)
    first, second = logic.arcs(("A", "B"), {"Y": "!(A & B)"})
    assert (first.related, first.sides, second.sides) == ("A", ((("B", 1),),), ((("A", 1),),))


def test_arcs_refuse_non_unate_and_garbled_functions():
    with pytest.raises(ItsyError, match="non-unate"):
        logic.arcs(("A", "B"), {"Y": "A ^ B"})
    with pytest.raises(ItsyError, match="expected"):
        logic.arcs(("A",), {"Y": "!(A"})
    with pytest.raises(ItsyError, match="names C"):
        logic.arcs(("A",), {"Y": "A + C"})


def test_tie_outputs_have_no_arc_and_one_state():
    assert logic.arcs((), {"HI": "1", "LO": "0"}) == []
    assert list(logic.states(())) == [("", {})]


# Table assembly

def arc_job(sides):
    arc = logic.Arc("A", "Y", "positive_unate", sides)
    return Job("BUF", "A_Y_rise", Path("build/char/BUF/A_Y_rise"), "", {}, 1, arc, 1)


def point(delay, transition=50e-12, vend=1.2, qvdd=-5e-14, qvss=1e-15):
    return {"delay": delay, "transition": transition, "qvdd": qvdd, "qvss": qvss, "ivdd": 0.0, "ivss": 0.0, "vend": vend}


def test_tables_take_the_slowest_side_state_in_either_order():
    grid = Grid((0.1,), (0.01,))
    for slow in (0, 1):
        values = {f"{k}.0.0": point(30e-12 if k == slow else 20e-12, 70e-12 if k == slow else 40e-12) for k in (0, 1)}
        delay, transition, _ = arc_tables(arc_job(((("B", 0),), (("B", 1),))), values, TYPICAL, grid)
        assert (delay.values, transition.values) == (((0.03,),), ((0.07,),))


def test_energy_is_the_mean_of_both_supplies_less_the_load():
    grid = Grid((0.1,), (0.01,))
    qvdd, qvss = -(0.01e-12 + 1e-15) * 1.2, 0.5e-15
    _, _, energy = arc_tables(arc_job(((),)), {"0.0.0": point(20e-12, qvdd=qvdd, qvss=qvss)}, TYPICAL, grid)
    expected = 1.2 * (-qvdd + qvss) / 2 - 0.01e-12 * 1.2 ** 2 / 2
    assert energy.values[0][0] == pytest.approx(expected * 1e12)


def test_tables_fail_on_an_output_that_did_not_settle():
    grid = Grid((0.1,), (0.01,))
    inside, outside = 1.2 - 0.0119, 1.2 - 0.0121
    arc_tables(arc_job(((),)), {"0.0.0": point(20e-12, vend=inside)}, TYPICAL, grid)
    with pytest.raises(ItsyError, match="not within 1% of 1.2 V"):
        arc_tables(arc_job(((),)), {"0.0.0": point(20e-12, vend=outside)}, TYPICAL, grid)


def test_pin_results_give_charge_over_swing_and_leakage():
    grid = Grid((0.1,), (0.01,))
    stop = window(0.1, 0.01)
    values = {"cap.A.rise": {"qin": -3.6e-15 + 1e-12 * stop, "iin": 1e-12}, "cap.A.fall": {"qin": 3.0e-15, "iin": 0.0},
              "leak.0": {"leak": 40e-12}, "leak.1": {"leak": 80e-12}}
    capacitances, leakage = pin_results(Job("INV", "pins", Path("build"), "", {}, 1), values, INVERTER, TYPICAL, grid)
    assert capacitances["A"] == pytest.approx((0.003, 0.0025))
    assert leakage == pytest.approx({"!A": 40.0, "A": 80.0})


# ngspice runs

def test_a_failing_deck_fails_its_job_and_every_failure_is_reported(tmp_path):
    deck = "* broken\n.include /nonexistent/nokit.spice\n.control\nop\necho ITSY done\nquit\n.endc\n.end\n"
    broken = [Job("INV_X1", name, tmp_path / name, deck, {}, 1) for name in ("A_Y_rise", "A_Y_fall")]
    with pytest.raises(ItsyError, match=r"(?s)2 of 2 characterisation jobs failed.*A_Y_rise.*A_Y_fall"):
        run_jobs(broken, 2)


class Recorder:
    """A stdout that keeps what was flushed apart from what was only written."""

    def __init__(self):
        self.written, self.flushed = "", ""

    def write(self, text):
        self.written += text

    def flush(self):
        self.flushed = self.written


def test_each_finished_job_prints_its_line_before_the_next_job_runs(tmp_path, monkeypatch):
    """With one worker the jobs run in turn, heaviest first, so each job sees the lines of those before it."""
    recorder = Recorder()
    monkeypatch.setattr("sys.stdout", recorder)
    seen = {}

    def stub(job):
        seen[job.name] = recorder.flushed.count("\n")
        job.cpu = {"pins": 1.25, "A_Y_rise": 20.0, "A_Y_fall": 3.5}[job.name]
        if job.name == "A_Y_fall":
            raise ItsyError("stub failure")
        return job.name

    monkeypatch.setattr("itsy.char.run_job", stub)
    stubs = [Job("INV_X1", name, tmp_path / name, "", {}, 1, weight=weight, corner="typ_1p20V_25C")
             for name, weight in (("pins", 1), ("A_Y_rise", 3), ("A_Y_fall", 2))]
    with pytest.raises(ItsyError, match="1 of 3 characterisation jobs failed"):
        run_jobs(stubs, 1)
    assert seen == {"A_Y_rise": 0, "A_Y_fall": 1, "pins": 2}
    assert recorder.flushed.split("\n") == ["job 1 of 3: INV_X1 typ_1p20V_25C A_Y_rise took 20.0 s of CPU",
                                            "job 2 of 3: INV_X1 typ_1p20V_25C A_Y_fall failed after 3.5 s of CPU",
                                            "job 3 of 3: INV_X1 typ_1p20V_25C pins took 1.2 s of CPU", ""]


def test_a_non_zero_exit_fails_the_run(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'ITSY done'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    (tmp_path / "deck.sp").write_text("* empty\n.end\n")
    with pytest.raises(ItsyError, match="exit code 3"):
        spice.run(tmp_path / "deck.sp")


# A square wave into an RC, whose transient takes a few hundred time points
SQUARE = "* square\nv1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 4n)\nr1 a b 1k\nc1 b 0 1p\n"
SQUARE_STOP, SQUARE_STEP = 20e-9, 50e-12


def square_deck(folder, limit=None):
    control = [*spice.limit_lines(SQUARE_STOP, SQUARE_STEP, limit), f"tran 1p {SQUARE_STOP:g} 0 {SQUARE_STEP:g}",
               "let points = length(time)", "echo ITSY run", "print points", "echo ITSY done", "quit"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(SQUARE + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return folder / "deck.sp"


def square_points(folder):
    output, _ = spice.run(square_deck(folder))
    return round(spice.parse(output, {"run": ("points",)})["run"]["points"])


def test_a_transient_one_point_past_its_limit_fails_and_one_at_it_passes(tmp_path):
    points = square_points(tmp_path / "free")
    assert 200 < points < spice.point_limit(SQUARE_STOP, SQUARE_STEP)
    output, _ = spice.run(square_deck(tmp_path / "at", points))
    assert spice.parse(output, {"run": ("points",)})["run"]["points"] == points
    with pytest.raises(ItsyError, match=f"ran past its limit of {points - 1} time points"):
        spice.run(square_deck(tmp_path / "past", points - 1))


def test_a_session_transient_one_point_past_its_limit_fails(tmp_path):
    points = square_points(tmp_path / "free")
    deck = tmp_path / "session" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text(SQUARE + ".end\n")
    run = [f"tran 1p {SQUARE_STOP:g} 0 {SQUARE_STEP:g}", "let points = length(time)", "print points"]
    with spice.Session(deck) as session:
        assert session.ask([*spice.limit_lines(SQUARE_STOP, SQUARE_STEP, points), *run], ["points"])["points"] == points
        with pytest.raises(ItsyError, match=f"block 2: a transient ran past its limit of {points - 1} time points"):
            session.ask([*spice.limit_lines(SQUARE_STOP, SQUARE_STEP, points - 1), *run], ["points"])


def test_the_point_limit_grows_with_the_span_and_needs_a_span_and_a_step():
    assert spice.point_limit(5e-9, 5e-12) == spice.POINTS_PER_STEP * 1000 + spice.POINTS_MORE
    assert spice.point_limit(10e-9, 5e-12) > spice.point_limit(5e-9, 5e-12)
    for stop, step in ((0, 5e-12), (5e-9, 0), (-1e-9, 5e-12)):
        with pytest.raises(ItsyError, match="has no point limit"):
            spice.point_limit(stop, step)
    assert spice.limit_lines(5e-9, 5e-12, 99) == ["delete all", "stop after 100"]


def test_each_run_and_session_counts_its_cpu_time(tmp_path):
    before = (spice.TALLY.runs, spice.TALLY.cpu)
    _, cpu = spice.run(square_deck(tmp_path / "batch"))
    deck = tmp_path / "session" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text(SQUARE + ".end\n")
    with spice.Session(deck) as session:
        session.ask([f"tran 1p {SQUARE_STOP:g} 0 {SQUARE_STEP:g}"], [])
    assert cpu > 0 and session.cpu > 0
    assert spice.TALLY.runs == before[0] + 2
    assert spice.TALLY.cpu == pytest.approx(before[1] + cpu + session.cpu)


def test_cpu_time_agrees_with_gnu_time_on_the_same_run(tmp_path, monkeypatch):
    """A run of about a second of CPU through a stand-in ngspice that runs the real one under /usr/bin/time, so that both
    count the same process. Within 10 %, which a doubled or halved count, or wall time on a busy machine, fails."""
    real = shutil.which("ngspice")
    wrapper = tmp_path / "bin" / "ngspice"
    wrapper.parent.mkdir()
    wrapper.write_text(f'#!/bin/sh\nexec /usr/bin/time -o {tmp_path / "gnu.txt"} -f "%U %S" {real} "$@"\n')
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{wrapper.parent}:{os.environ['PATH']}")
    control = ".control\n" + "\n".join([*spice.limit_lines(150e-9, 1e-12), "tran 1p 150n 0 1p", "quit"]) + "\n.endc\n.end\n"
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "deck.sp").write_text(SQUARE.replace("4n)", "40n)") + control)
    _, ours = spice.run(tmp_path / "run" / "deck.sp")
    user, system = map(float, (tmp_path / "gnu.txt").read_text().split())
    assert ours > 0.3
    assert ours == pytest.approx(user + system, rel=0.1)


def test_a_job_keeps_the_cpu_time_of_its_process(tmp_path):
    control = ".control\n" + "\n".join([*spice.limit_lines(SQUARE_STOP, SQUARE_STEP), f"tran 1p {SQUARE_STOP:g} 0 {SQUARE_STEP:g}",
                                         "echo ITSY run", "meas tran top max v(b)", "echo ITSY done", "quit"]) + "\n.endc\n.end\n"
    job = Job("INV_X1", "square", tmp_path / "square", SQUARE + control, {"run": ("top",)}, 1)
    (found,) = run_jobs([job], 1)
    assert 0.8 < found["run"]["top"] < 1
    assert job.cpu > 0


# The kit's inverter against the kit's Liberty

@functools.cache
def kit_library():
    return liberty.read(KIT_LIB)


def kit_tables():
    cell = next(group for group in kit_library().all("cell") if group.name == "sg13g2_inv_1")
    (output,) = [pin for pin in cell.all("pin") if pin.name == "Y"]
    (timing,) = output.all("timing")
    return {table.kind: liberty.read_table(table, str(KIT_LIB)) for table in timing.groups}, cell


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    """The kit's inverter on a 2 x 2 grid of the kit's own index values, with the input edge that its Liberty means."""
    grid = KIT_GRID
    folder = tmp_path_factory.mktemp("char")
    shape = liberty.input_edge(kit_library(), str(KIT_LIB))
    cells, runs, _ = characterise([INVERTER], TYPICAL, {INVERTER.name: FIXTURES / "sg13g2_inv_1.spice"}, {INVERTER.name: 5.4432}, folder, 4, grid,
                                  shape=shape)
    return cells[0], runs, grid, folder


def test_jobs_run_in_their_own_folders(inverter):
    _, runs, _, folder = inverter
    assert runs == 3
    assert sorted(path.parent.name for path in folder.glob("typ_1p20V_25C/sg13g2_inv_1/*/deck.sp")) == ["A_Y_fall", "A_Y_rise", "pins"]
    assert all((path / ".spiceinit").read_text().startswith("set num_threads=1") for path in folder.glob("*/*/*"))


def test_the_kit_liberty_measures_where_our_decks_do_with_a_ramp_from_20_to_80_percent():
    top = kit_library()
    thresholds = {f"{kind}_threshold_pct_{edge}": 50 for kind in ("input", "output") for edge in ("rise", "fall")}
    thresholds |= {f"slew_{end}_threshold_pct_{edge}": level for end, level in (("lower", 20), ("upper", 80)) for edge in ("rise", "fall")}
    assert {key: liberty.float_of(top, key, str(KIT_LIB)) for key in thresholds} == thresholds
    assert liberty.float_of(top, "slew_derate_from_library", str(KIT_LIB)) == 1
    assert liberty.input_edge(top, str(KIT_LIB)) == waveform.ramp(0.6, 0.6)


def test_tables_agree_with_the_kit_liberty(inverter):
    cell, _, grid, _ = inverter
    kit, _ = kit_tables()
    (timing,) = cell.pins[1].timing
    points = compare.table_points({kind: getattr(timing, kind) for kind in liberty.TABLES}, kit, where=str(KIT_LIB))
    assert len(points) == len(liberty.TABLES) * len(grid.slews) * len(grid.loads)
    assert compare.disagreements(points, KIT_BOUND, KIT_MISSES, MISS_TOLERANCE) == []
    for point in points:
        if point.key in KIT_MISSES:
            warnings.warn(f"sg13g2_inv_1 misses the kit's Liberty by more than {KIT_BOUND * 100:.0f} %, a listed miss: {point}")
    # Within 15 % a swap of rise and fall could pass, so the ratio of the two is compared as well.
    rises, falls = (getattr(timing, kind).values[0][1] for kind in ("rise_transition", "fall_transition"))
    kit_rises, kit_falls = (kit[kind].values[1][5] for kind in ("rise_transition", "fall_transition"))
    assert rises / falls == pytest.approx(kit_rises / kit_falls, rel=0.1)


def test_the_kit_comparison_fails_tables_off_by_a_factor_of_2_or_with_rise_and_fall_swapped():
    kit, _ = kit_tables()
    swapped = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition", "fall_transition": "rise_transition"}

    def planted(scale=1.0, names=None):
        found = {}
        for kind in liberty.TABLES:
            table = kit[(names or {}).get(kind, kind)]
            found[kind] = liberty.Table(KIT_GRID.slews, KIT_GRID.loads, tuple(
                tuple(table.values[table.index_1.index(slew)][table.index_2.index(load)] * scale for load in KIT_GRID.loads) for slew in KIT_GRID.slews))
        return compare.disagreements(compare.table_points(found, kit), KIT_BOUND, {}, MISS_TOLERANCE)

    assert planted() == []
    assert len(planted(2.0)) == 16
    assert planted(names=swapped)


def test_capacitance_leakage_and_energy_agree_with_the_kit_liberty(inverter):
    cell, _, _, _ = inverter
    kit, group = kit_tables()
    (kit_input,) = [pin for pin in group.all("pin") if pin.name == "A"]
    assert cell.pins[0].capacitance == pytest.approx(float(kit_input.get("capacitance")), rel=0.15)
    assert cell.cell_leakage == pytest.approx(float(group.get("cell_leakage_power")), rel=0.15)
    (power,) = cell.pins[1].internal_power
    (kit_power,) = [pin for pin in group.all("pin") if pin.name == "Y"][0].all("internal_power")
    kit_energy = sum(liberty.read_table(table, "kit").values[1][1] for table in kit_power.groups)
    assert power.rise_power.values[0][0] + power.fall_power.values[0][0] == pytest.approx(kit_energy, rel=0.15)


def test_each_input_edge_takes_its_own_driver_waveform(tmp_path):
    found, _ = jobs(INVERTER, FIXTURES / "sg13g2_inv_1.spice", TYPICAL, tmp_path)
    by_name = {job.name: job.deck for job in found}
    # A rising output follows a falling input.
    for name, rising in (("A_Y_rise", False), ("A_Y_fall", True)):
        times = [float(line.split("=")[1]) for line in by_name[name].split("\n") if line.startswith("alterparam w_a_")][:len(waveform.SHARES)]
        assert times == pytest.approx(waveform.times(rising)), name
    assert waveform.times(True) != waveform.times(False)


def test_an_input_edge_of_another_shape_reaches_every_deck_and_the_run_length(tmp_path):
    ramp = waveform.ramp()
    found, _ = jobs(INVERTER, FIXTURES / "sg13g2_inv_1.spice", TYPICAL, tmp_path, Grid((0.1,), (0.01,)), ramp)
    assert {job.shape for job in found} == {ramp}
    for job in found[:2]:
        assert "vin_a a 0 pwl(0 {p_a_0} {start + w_a_0 * slew} {p_a_0 + 0 * (p_a_1 - p_a_0)} {start + w_a_1 * slew} {p_a_0 + 1 * (p_a_1 - p_a_0)})" in job.deck
        assert [line for line in job.deck.split("\n") if line.startswith("alterparam w_a_")] == ["alterparam w_a_0=0", "alterparam w_a_1=1.66667"]
        assert f"tran 1e-12 {window(0.1, 0.01, ramp):.9g} " in job.deck
    assert window(0.1, 0.01, ramp) == pytest.approx(window(0.1, 0.01) - (waveform.FALLING[-1] - 1 / 0.6) * 0.1e-9)


def test_every_input_of_a_cell_takes_the_shape(tmp_path):
    netlist = tmp_path / "nand2.spice"
    netlist.write_text(".subckt NAND2 Y A B VDD VSS\n.ends\n")
    nand = CellSpec("NAND2", "combinational", ("A", "B"), ("Y",), {"Y": "!(A & B)"})
    deck = circuit(nand, netlist, TYPICAL, waveform.ramp())
    for pin in ("a", "b"):
        assert f"vin_{pin} {pin} 0 pwl(0 {{p_{pin}_0}} {{start + w_{pin}_0 * slew}} {{p_{pin}_0 + 0 * (p_{pin}_1 - p_{pin}_0)}} " \
               f"{{start + w_{pin}_1 * slew}} {{p_{pin}_0 + 1 * (p_{pin}_1 - p_{pin}_0)}})" in deck


def test_tables_and_pin_results_take_the_run_length_of_their_jobs_edge():
    grid, ramp = Grid((0.1,), (0.01,)), waveform.ramp()
    values = {"0.0.0": point(20e-12, qvdd=-20e-15, qvss=5e-15) | {"ivdd": -1e-6, "ivss": 1e-6}}
    for shape in (waveform.FO4, ramp):
        job = Job("BUF", "A_Y_rise", Path("build"), "", {}, 1, logic.Arc("A", "Y", "positive_unate", ((),)), 1, shape=shape)
        stop = window(0.1, 0.01, shape)
        supplied, returned = 20e-15 - 1e-6 * stop, 5e-15 - 1e-6 * stop
        _, _, energy = arc_tables(job, values, TYPICAL, grid)
        assert energy.values[0][0] == pytest.approx((1.2 * (supplied + returned) / 2 - 0.01e-12 * 1.2 ** 2 / 2) * 1e12)
        pins = {"cap.A.rise": {"qin": -3.6e-15, "iin": 1e-9}, "cap.A.fall": {"qin": 3.6e-15, "iin": 0.0}} | {f"leak.{k}": {"leak": 0.0} for k in (0, 1)}
        capacitances, _ = pin_results(Job("INV", "pins", Path("build"), "", {}, 1, shape=shape), pins, INVERTER, TYPICAL, grid)
        assert capacitances["A"][0] == pytest.approx((3.6e-15 + 1e-9 * stop) / 1.2 * 1e12)


def test_a_clocked_cell_refuses_an_input_edge_other_than_ours(tmp_path):
    latch = CellSpec("LATCH", "latch", ("D", "CLK"), ("Q",), {})
    with pytest.raises(ItsyError, match="LATCH: a latch cell is characterised with the FO4 edge only"):
        plan([latch], TYPICAL, {"LATCH": tmp_path / "latch.spice"}, {"LATCH": 1.0}, tmp_path, shape=waveform.ramp())


def test_shapes_refuse_garbled_times():
    with pytest.raises(ItsyError, match="a rising edge of 3 times does not fit 2 shares"):
        waveform.Shape((0.0, 1.0), (0.0, 1.0, 2.0), (0.0, 1.0))
    with pytest.raises(ItsyError, match="the times of a falling edge must start at 0 and increase"):
        waveform.Shape((0.0, 1.0), (0.0, 1.0), (0.1, 1.0))
    with pytest.raises(ItsyError, match="the times of a falling edge must start at 0 and increase"):
        waveform.Shape((0.0, 0.5, 1.0), (0.0, 1.0, 2.0), (0.0, 1.0, 1.0))
    assert waveform.FO4.levels() == waveform.levels() and waveform.FO4.times(False) == waveform.FALLING


def test_a_ramp_takes_shares_up_to_the_whole_swing_and_a_positive_derate():
    assert waveform.ramp(1.0, 0.8, 0.8).times(True) == (0.0, 0.8) and waveform.ramp(1.0, 0.8, 0.8).times(False) == pytest.approx((0.0, 1.0))
    for rising, falling, derate, message in ((1.001, 0.6, 1, "rising slew spans 1.001"), (0.6, 0, 1, "falling slew spans 0"),
                                             (0.6, 0.6, 0, "derate is 0")):
        with pytest.raises(ItsyError, match=message):
            waveform.ramp(rising, falling, derate)
