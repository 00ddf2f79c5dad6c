import re
from pathlib import Path

import pytest

from itsy import ItsyError, cells, mismatch
from itsy.bench import capture, constraints, decks
from itsy.char import spice
from itsy.views.cdl import cdl_text

ROOT = Path(__file__).resolve().parents[1]
SLOW_LIBERTY = ROOT / "liberty" / "itsy_slow_1p08V_125C.lib"
EXTRACTED = ROOT / "build" / "extracted" / "EPTSPC_X1.spice"
SLOW = spice.Corner("slow_1p08V_125C", "ss", 1.08, 125)


def schematics(folder, names):
    text = "".join(cdl_text(cells.get(name).SPEC, cells.get(name).devices()) for name in names)
    path = folder / "cells.spice"
    path.write_text(re.sub(r"^M", "XM", text, flags=re.M))
    return path


def stand_in(folder, setup, hold):
    """The committed slow Liberty with every setup and hold entry of EPTSPC_X1 set to one value in ns."""
    lines, cell, kind = [], None, None
    for line in SLOW_LIBERTY.read_text().split("\n"):
        if found := re.search(r"^\s*cell \((\w+)\)", line):
            cell = found[1]
        if found := re.search(r"timing_type : (\w+);", line):
            kind = found[1]
        if cell == "EPTSPC_X1" and kind in mismatch.KINDS and line.strip().startswith('"'):
            value = setup if kind.startswith("setup") else hold
            line = '            "' + ", ".join([f"{value:g}"] * 4) + '"' + (", \\" if line.rstrip().endswith(", \\") else " \\")
        lines.append(line)
    path = folder / "itsy_slow_1p08V_125C.lib"
    path.write_text("\n".join(lines))
    return path


def table(value):
    slews = (0.01, 0.1, 0.4, 1.2)
    return constraints.Table(slews, slews, tuple((value,) * 4 for _ in slews), "test")


# Placement

@pytest.mark.parametrize("rise, fall", [(0.2, 0.1), (0.1, 0.2)])
def test_setup_and_hold_follow_the_edge_of_d(rise, fall):
    """A bit of 1 arrives on a rising D and leaves on a falling one, so it takes the rise setup and the fall hold."""
    tables = {("setup_falling", "rise"): table(rise), ("setup_falling", "fall"): table(fall),
              ("hold_falling", "rise"): table(rise / 4), ("hold_falling", "fall"): table(fall / 4)}
    captures, bounds = mismatch.plan(tables, 0.3)
    one = next(found for found in captures if found.bit == 1)
    zero = next(found for found in captures if found.bit == 0)
    assert (one.setup, one.hold) == (rise, fall / 4)
    assert (zero.setup, zero.hold) == (fall, rise / 4)
    assert [found.reference for found in captures] == pytest.approx([start + 0.3e-9 for start in bounds[:-1]])
    assert len(captures) == 16 and len(bounds) == 17


def test_a_slew_off_the_table_is_refused():
    slews = (0.2, 0.4)
    narrow = constraints.Table(slews, slews, ((0.1, 0.1), (0.1, 0.1)), "narrow")
    with pytest.raises(ItsyError, match="lies outside the table"):
        mismatch.plan({(kind, edge): narrow for kind in mismatch.KINDS for edge in ("rise", "fall")}, 0.3)


# Counting

def sample(seed, errors):
    captures = [capture.Capture(edge, True, 1, error="wrong" if edge < errors else "") for edge in range(16)]
    return mismatch.Sample(seed, captures)


@pytest.mark.parametrize("order", [1, -1])
def test_only_drawn_samples_without_errors_count(order):
    samples = [sample(None, 0), sample(1001, 0), sample(1002, 1), sample(1003, 16), sample(1004, 0)][::order]
    assert mismatch.capturing(samples) == 2
    assert mismatch.capturing([sample(None, 0)]) == 0


def test_a_report_needs_its_nominal_run():
    with pytest.raises(ItsyError, match="no nominal run"):
        mismatch.report(SLOW, SLOW_LIBERTY, EXTRACTED, 0.3, [sample(1001, 0)])


# Inputs

def test_a_missing_liberty_or_cell_fails(tmp_path):
    netlist = schematics(tmp_path, ["EPTSPC_X1"])
    with pytest.raises(ItsyError):
        mismatch.check(netlist, tmp_path / "itsy_{corner}.lib", tmp_path / "work", seeds=())
    text = SLOW_LIBERTY.read_text().replace("cell (PGEN_DE)", "cell (PGEN_XX)")
    (tmp_path / "itsy_slow_1p08V_125C.lib").write_text(text)
    with pytest.raises(ItsyError, match="no cell PGEN_DE"):
        mismatch.check(netlist, tmp_path / "itsy_{corner}.lib", tmp_path / "work", seeds=())
    with pytest.raises(ItsyError, match="no .subckt EPTSPC_X1"):
        mismatch.check(schematics(tmp_path, ["INV_X1"]), SLOW_LIBERTY, tmp_path / "work", seeds=())


def test_the_slow_corner_must_be_one(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    with pytest.raises(ItsyError, match="0 corners of process ss"):
        mismatch.slow_corner(limits)


# Runs on the schematic

@pytest.mark.parametrize("setup, hold, errors", [(0.5, 0.3, 0), (-0.15, 0.4, 16)])
def test_a_wide_window_captures_and_data_after_the_pulse_never_does(tmp_path, setup, hold, errors):
    """D held from 0.5 ns before to 0.3 ns after each fall of P is taken. D that arrives 150 ps after P has fallen
    is never taken, in the nominal run and in a mismatch sample."""
    liberty = stand_in(tmp_path, setup, hold)
    _, _, _, samples = mismatch.check(schematics(tmp_path, ["EPTSPC_X1"]), liberty, tmp_path / "work", seeds=(1001,), workers=2)
    assert [found.errors for found in samples] == [errors, errors]
    assert mismatch.capturing(samples) == int(errors == 0)


def test_each_finished_sample_prints_its_line_before_the_next_one_runs(tmp_path, monkeypatch):
    """With one worker the nominal run comes first, and its line is out before the sample of seed 1001 starts."""
    printed = []
    monkeypatch.setattr("builtins.print", lambda *words, flush=False, **rest: printed.append((" ".join(map(str, words)), flush)))
    seen = {}
    real = mismatch.run_sample

    def watched(corner, seed, *rest):
        seen[seed] = len(printed)
        return real(corner, seed, *rest)

    monkeypatch.setattr(mismatch, "run_sample", watched)
    liberty = stand_in(tmp_path, 0.5, 0.3)
    _, _, _, samples = mismatch.check(schematics(tmp_path, ["EPTSPC_X1"]), liberty, tmp_path / "work", seeds=(1001,), workers=1)
    assert seen == {None: 0, 1001: 1}
    assert [flush for _, flush in printed] == [True, True]
    lines = [line for line, _ in printed]
    assert all(sample.cpu > 0 for sample in samples)
    assert lines == [f"sample 1 of 2: EPTSPC_X1 slow_1p08V_125C nominal, 0 errors, {samples[0].cpu:.1f} s of CPU",
                     f"sample 2 of 2: EPTSPC_X1 slow_1p08V_125C seed 1001, 0 errors, {samples[1].cpu:.1f} s of CPU"]


def test_the_committed_report_is_the_checks_own(monkeypatch):
    """results/eptspc_x1_mismatch.md, made again from the extracted netlist and the committed Liberty."""
    monkeypatch.chdir(ROOT)
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make extract first"
    corner, path, width, samples = mismatch.check(EXTRACTED.relative_to(ROOT), "liberty/itsy_{corner}.lib", ROOT / "build" / "mismatch_test")
    made = mismatch.report(corner, path, EXTRACTED.relative_to(ROOT), width, samples)
    assert made == (ROOT / mismatch.REPORT).read_text()


# One sample is one circuit (S4)

def pulse_widths(folder, seed, runs=2):
    """PGEN_DE's pulse in ps, from `runs` transients in one ngspice process with a reset between each."""
    folder.mkdir(parents=True, exist_ok=True)
    half = f"{SLOW.vdd / 2:g}"
    lines = ["* PGEN_DE pulse width under one seed", *spice.model_lines(SLOW, seed), f".param vdd={SLOW.vdd:g}",
             f'.include "{schematics(folder, ["PGEN_DE"])}"', "vvdd vdd 0 {vdd}",
             *decks.source("clk", "clk", decks.normalised(decks.clock_edges(1), 0)),
             decks.instance("xpgen", cells.get("PGEN_DE").SPEC.ports, "PGEN_DE", {"CLK": "clk", "P": "p", "VDD": "vdd", "VSS": "0"}),
             "cp p 0 100f", ".control", "option numdgt=12"]
    for run in range(runs):
        lines += ["reset"] * (run > 0) + [decks.transient(decks.FIRST_EDGE + decks.HALF_PERIOD),
                                          f"meas tran width{run} trig v(p) val={half} rise=1 targ v(p) val={half} fall=1"]
    (folder / "deck.sp").write_text("\n".join(lines + ["quit", ".endc", ".end"]) + "\n")
    capture.run_ngspice(folder / "deck.sp")
    log = (folder / "ngspice.log").read_text()
    found = [re.search(rf"^width{run}\s*=\s*(\S+)", log, re.M) for run in range(runs)]
    assert all(found), f"ngspice printed no width in {folder / 'ngspice.log'}"
    return [float(match[1]) * 1e12 for match in found]


def test_one_seed_gives_one_pulse_width_and_another_seed_another(tmp_path):
    """Two runs of seed 1001 in one process, with a reset between, and a run in a second process give the same
    pulse, and seed 1002 and the nominal models give others."""
    first = pulse_widths(tmp_path / "first", 1001)
    again = pulse_widths(tmp_path / "again", 1001, runs=1)
    other = pulse_widths(tmp_path / "other", 1002, runs=1)
    nominal = pulse_widths(tmp_path / "nominal", None, runs=1)
    assert 100 < first[0] < 1000
    assert first[1] == first[0] and again[0] == first[0]
    assert abs(other[0] - first[0]) > 0.1 and abs(nominal[0] - first[0]) > 0.1
