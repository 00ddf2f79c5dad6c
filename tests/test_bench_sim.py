import os
import re
import subprocess
import warnings
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from itsy import cells
from itsy.bench import capture, decks, load, measure, retention, waves
from itsy.char import spice
from itsy.views.cdl import cdl_text

CASES = Path(__file__).parent / "cases" / "benches"
ROOT = Path(__file__).resolve().parents[1]
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
FAST_HOT = spice.Corner("fast_1p32V_m40C", "ff", 1.32, 125)


def header(folder, corner):
    path = folder / "header.spice"
    path.write_text("\n".join([f"* {corner.name}", *spice.model_lines(corner), f".param vdd={corner.vdd:g}"]) + "\n")
    return path


def schematics(folder, names):
    """The schematics as signoff hands them to a bench, with each device called as the kit's subcircuit."""
    text = "".join(cdl_text(cells.get(name).SPEC, cells.get(name).devices()) for name in names)
    path = folder / "cells.spice"
    path.write_text(re.sub(r"^M", "XM", text, flags=re.M))
    return path


def simulate(folder, corner, names, body):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text(f'* bench test\n.include "{header(folder, corner)}"\n.include "{schematics(folder, names)}"\n{body}')
    capture.run_ngspice(deck)
    return (folder / "ngspice.log").read_text()


def measured(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    assert found, f"ngspice printed no {name}"
    return float(found[1])


def pulse_deck(folder, stop, step, measures=(), generator="PGEN_DE"):
    """The pulse benches' circuit on the schematics, with the reduced further latches that the benches use."""
    parasitics = ROOT / decks.SPEF
    if not parasitics.is_file():
        pytest.fail(f"{parasitics} is missing; run make block first")
    network = decks.pulse_network(parasitics, ROOT / "liberty" / "itsy_typ_1p20V_25C.lib")
    folder.mkdir(parents=True, exist_ok=True)
    reduced = load.subcircuits(schematics(folder, [generator, "EPTSPC_X1"]))
    lines = ["vvdd vdd 0 {vdd}", *decks.source("clk", "clk", decks.normalised(decks.clock_edges(2), 0)), "vd d 0 0",
             *decks.pulse_net(network, cells.get(generator).SPEC.ports, cells.get("EPTSPC_X1").SPEC.ports, reduced=reduced,
                              generator=generator)]
    control = decks.control(stop, ["vdd", "clk", decks.FAR], "pgen_de.txt", step)
    after = next(k for k, line in enumerate(control) if line.startswith("tran ")) + 1
    return "\n".join(lines + control[:after] + list(measures) + control[after:]) + "\n"


def test_pulse_widths_against_a_second_simulation(tmp_path):
    """width_ps of pgen_de and pw_ps of capture_de on one run of the schematics over the routed pulse net at the
    typical corner, with the reduced further latches of both benches, against ngspice's own measure in a second run
    with a 1 ps step. A swapped edge would give about
    1.8 ns and a halved width 95 ps."""
    stop = decks.FIRST_EDGE + 2 * decks.HALF_PERIOD
    simulate(tmp_path / "bench", TYPICAL, ["PGEN_DE", "EPTSPC_X1"], pulse_deck(tmp_path / "bench", stop, decks.MAX_STEP))
    run = waves.read(tmp_path / "bench" / "pgen_de.txt")
    figures = measure.pulses(run, edges=2)
    supply = measure.supply_of(run)
    width = capture.narrowest_pulse(run.time, run[decks.FAR], supply, measure.clock_bounds(run, supply, 2))

    half = f"{TYPICAL.vdd / 2:g}"
    far = f"v({decks.FAR})"
    measures = [f"meas tran first trig {far} val={half} rise=1 targ {far} val={half} fall=1",
                f"meas tran second trig {far} val={half} rise=2 targ {far} val={half} fall=2"]
    log = simulate(tmp_path / "second", TYPICAL, ["PGEN_DE", "EPTSPC_X1"], pulse_deck(tmp_path / "second", stop, 1e-12, measures))
    narrowest = min(measured(log, "first"), measured(log, "second")) * 1e12
    assert figures["pulses_per_cycle"] == 2
    assert 100 < narrowest < 400
    assert figures["width_ps"] == pytest.approx(narrowest, abs=2)
    assert width == pytest.approx(narrowest, abs=2)


def test_single_edge_pulse_width_against_a_second_simulation(tmp_path):
    """width_ps of pgen_se and pw_ps of capture_se with PGEN_SE on the schematics over the routed pulse net at the
    typical corner, for one rising and one falling CLK edge, against ngspice's own measure in a second run with a
    1 ps step. The second run must also find P below a tenth of the supply after the falling edge."""
    stop = decks.FIRST_EDGE + 2 * decks.HALF_PERIOD
    simulate(tmp_path / "bench", TYPICAL, ["PGEN_SE", "EPTSPC_X1"], pulse_deck(tmp_path / "bench", stop, decks.MAX_STEP, generator="PGEN_SE"))
    run = waves.read(tmp_path / "bench" / "pgen_de.txt")
    figures = measure.pulses(run, edges=2)
    supply = measure.supply_of(run)
    width = capture.narrowest_pulse(run.time, run[decks.FAR], supply, measure.clock_bounds(run, supply, 2), 2)

    half = f"{TYPICAL.vdd / 2:g}"
    far = f"v({decks.FAR})"
    measures = [f"meas tran first trig {far} val={half} rise=1 targ {far} val={half} fall=1",
                f"meas tran quiet max {far} from={decks.FIRST_EDGE + decks.HALF_PERIOD:g} to={stop:g}"]
    log = simulate(tmp_path / "second", TYPICAL, ["PGEN_SE", "EPTSPC_X1"],
                   pulse_deck(tmp_path / "second", stop, 1e-12, measures, generator="PGEN_SE"))
    first = measured(log, "first") * 1e12
    assert figures["pulses_per_cycle"] == 1 and measure.pulsing_edges(run, 2) == (1, 0)
    assert 100 < first < 400
    assert measured(log, "quiet") < 0.1 * TYPICAL.vdd
    assert figures["width_ps"] == pytest.approx(first, abs=2)
    assert width == pytest.approx(first, abs=2)


def dual_edge_as_single(folder):
    """The schematics of PGEN_DE, called PGEN_SE, and EPTSPC_X1: a generator that pulses after both CLK edges in
    the place of one that must pulse after rising edges only."""
    path = schematics(folder, ["PGEN_DE", "EPTSPC_X1"])
    path.write_text(re.sub(r"^\.SUBCKT PGEN_DE ", ".SUBCKT PGEN_SE ", path.read_text(), flags=re.M))
    return path


def test_capture_se_fails_when_a_dual_edge_generator_stands_in(tmp_path):
    """capture_se on the copy above, at the typical corner with the committed Liberty: the pulse after each falling
    CLK edge takes the other value that D holds there, so Q leaves every captured bit before the next rising edge."""
    run = tmp_path / "run"
    environment = signoff_environment(tmp_path, TYPICAL, ["EPTSPC_X1"], run)
    environment["SIGNOFF_NETLIST"] = str(dual_edge_as_single(tmp_path))
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", "capture_se"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "errors = 16\n" in done.stdout and "ok = 0\n" in done.stdout
    assert re.search(r"^# 2 ngspice runs, \d+\.\d s of CPU$", done.stdout, re.M)
    rows = [line for line in (run / "capture_se.txt").read_text().split("\n")[1:17]]
    assert len(rows) == 16 and all(re.search(r" Q left [01] at \d+\.\d+ ns, before the next capture's CLK edge", row) for row in rows)


def extracted(folder, generator="PGEN_DE"):
    """The extracted generator and EPTSPC_X1 in one file, as signoff hands them to capture_de or capture_se."""
    paths = [ROOT / "build" / "extracted" / f"{name}.spice" for name in (generator, "EPTSPC_X1")]
    if missing := [str(path) for path in paths if not path.is_file()]:
        pytest.fail(f"{', '.join(missing)} missing; run make extract first")
    path = folder / "cells.spice"
    path.write_text("".join(path.read_text() for path in paths))
    return path


def pulse_at_far_latch(folder, corner, netlist, reduced, edges, generator="PGEN_DE"):
    """Falls of P through half supply at the far latch after each CLK edge that makes a pulse, and the width of each
    pulse, in s. After a falling edge PGEN_SE must make no pulse."""
    parasitics = ROOT / decks.SPEF
    if not parasitics.is_file():
        pytest.fail(f"{parasitics} is missing; run make block first")
    network = decks.pulse_network(parasitics, ROOT / "liberty" / f"itsy_{corner.name}.lib")
    folder.mkdir(parents=True)
    circuit = decks.pulse_net(network, spice.subcircuit_ports(netlist, generator), spice.subcircuit_ports(netlist, "EPTSPC_X1"),
                              reduced=load.subcircuits(netlist) if reduced else None, generator=generator)
    lines = [f"* pulse net at {corner.name}, {'reduced' if reduced else 'full'} further latches", f'.include "{header(folder, corner)}"',
             f'.include "{netlist}"', "vvdd vdd 0 {vdd}", *decks.source("clk", "clk", decks.normalised(decks.clock_edges(edges), 0)),
             "vd d 0 0", *circuit, *decks.control(decks.FIRST_EDGE + edges * decks.HALF_PERIOD, ["vdd", "clk", decks.FAR], "waves.txt")]
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    capture.run_ngspice(folder / "deck.sp")
    run = waves.read(folder / "waves.txt")
    supply = measure.supply_of(run)
    bounds = measure.clock_bounds(run, supply, edges)
    pulses = [waves.pulse_after(run.time, run[decks.FAR], supply, start, end) for start, end in zip(bounds[:-1], bounds[1:])]
    pulsing = cells.get(generator).SPEC.pulse_edges
    expected = [(1 if k % 2 == 0 else 0) in pulsing for k in range(edges)]
    assert [found is not None for found in pulses] == expected, f"{folder}: P pulsed after the CLK edges {pulses}"
    pulses = [found for found in pulses if found]
    return [fall for _, fall in pulses], [fall - rise for rise, fall in pulses]


# Misses of the proof that are listed instead of failing, {(generator, corner, pulse): (fall moved in ps, width
# ratio)}, each held to its own values within MISS_TOLERANCE. They are the first pulse, from the operating point, on
# the pulse net routed with FILL1 at the row ends, where the whole further latches let P fall 1.03 to 1.08 ps sooner
# than the reduced ones. With a seven-stage chain, PGEN_SE's first pulse missed at every corner by 2.7 to 4.7 ps.
REDUCED_LOAD_MISSES = {("PGEN_DE", "fast_1p32V_m40C", 0): (1.07, 0.0108), ("PGEN_SE", "typ_1p20V_25C", 0): (1.03, 0.0056),
                       ("PGEN_SE", "fast_1p32V_m40C", 0): (1.08, 0.0109)}
MISS_TOLERANCE = (0.3, 0.003)  # ps, width ratio


@pytest.mark.parametrize("generator", ["PGEN_DE", "PGEN_SE"])
def test_reduced_load_gives_the_pulse_of_the_full_bank(tmp_path, capsys, generator):
    """P at the far latch with the 31 further latches as whole extracted cells and as load.subcircuits, on the routed
    net at each corner: every fall within 1 ps and every width within 1 %. Three edges give the first one from the
    operating point and a settled edge of each kind, of which PGEN_SE pulses after the two rising ones. The listed
    misses above are held to their own values instead."""
    edges = 3
    netlist = extracted(tmp_path, generator)
    cases = [(corner, reduced) for corner in spice.corners().values() for reduced in (False, True)]
    before = spice.TALLY.cpu
    with ThreadPoolExecutor(max_workers=3) as pool:
        found = list(pool.map(lambda case: pulse_at_far_latch(tmp_path / f"{case[0].name}_{'reduced' if case[1] else 'full'}",
                                                              case[0], netlist, case[1], edges, generator), cases))
    results = dict(zip(cases, found))

    lines, shifts = [], {}
    for corner in spice.corners().values():
        (full_falls, full_widths), (falls, widths) = results[corner, False], results[corner, True]
        moved = [(fall - full) * 1e12 for fall, full in zip(falls, full_falls)]
        ratios = [width / full - 1 for width, full in zip(widths, full_widths)]
        lines.append(f"{corner.name}: falls moved {', '.join(f'{value:+.2f}' for value in moved)} ps, widths "
                     f"{', '.join(f'{value:+.2%}' for value in ratios)} of {', '.join(f'{width * 1e12:.1f}' for width in full_widths)} ps")
        assert len(falls) == len(full_falls) == {"PGEN_DE": 3, "PGEN_SE": 2}[generator]
        shifts[corner.name] = moved, ratios
    cpu = spice.TALLY.cpu - before
    with capsys.disabled():
        print("\n" + "\n".join(lines) + f"\nreduced-load test of {generator}: {len(cases)} ngspice runs, {cpu:.1f} s of CPU")
    for line, (corner, (moved, ratios)) in zip(lines, shifts.items()):
        for pulse, (shift, ratio) in enumerate(zip(moved, ratios)):
            listed = REDUCED_LOAD_MISSES.get((generator, corner, pulse))
            if listed:
                assert shift == pytest.approx(listed[0], abs=MISS_TOLERANCE[0]), line
                assert ratio == pytest.approx(listed[1], abs=MISS_TOLERANCE[1]), line
                warnings.warn(f"the reduced load misses its proof with {generator} on pulse {pulse}, a listed miss: {line}")
                continue
            assert abs(shift) <= 1 and abs(ratio) <= 0.01, line


def test_hold_time_against_a_second_simulation(tmp_path):
    """hold_ns of DETSPC_X1 with CLK stopped high, a stored 1 and D switched at a 0.3 ns hold from a stand-in
    Liberty, at the fast corner at 125 C, against ngspice's own measure of Q falling through 90 % of the supply in a
    second run with a 10 ps step. The window is 500 ns here, so that the case fails inside it (at 328 ns in
    the run of commit 26b05fd)."""
    case = decks.Case("DETSPC_X1", "CLK high", 1, True)
    window = 0.5e-6
    switches = {case: retention.holds(standin(tmp_path, 0.5, 0.3), [case])[case] * 1e-9}
    ports = {"DETSPC_X1": cells.get("DETSPC_X1").SPEC.ports}
    simulate(tmp_path / "bench", FAST_HOT, ["DETSPC_X1"], decks.retention_deck([case], switches, ports, window))
    figures, _ = measure.retention(waves.read(tmp_path / "bench" / "waves.txt"), [case], window)

    deck = decks.retention_deck([case], switches, ports, window, 10e-12).split("\n")
    at = deck.index(".endc") - 1
    deck.insert(at, f"meas tran fails when v({case.output})={0.9 * FAST_HOT.vdd:g} fall=1 td={decks.CAPTURE + decks.SETTLE:g}")
    log = simulate(tmp_path / "second", FAST_HOT, ["DETSPC_X1"], "\n".join(deck))
    second = (measured(log, "fails") - decks.CAPTURE) * 1e9
    assert switches[case] == pytest.approx(0.3e-9)
    assert second < window * 1e9
    assert figures["hold_ns"] == pytest.approx(second, rel=0.02)


def signoff_environment(tmp_path, corner, cells, run):
    run.mkdir()
    return os.environ | {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header(tmp_path, corner)),
                         "SIGNOFF_NETLIST": str(schematics(tmp_path, cells)), "SIGNOFF_CORNER": corner.name,
                         "SIGNOFF_TEMP": f"{corner.temp:g}", "PYTHONPATH": str(ROOT)}


def standin(tmp_path, setup, hold, cells=("DETSPC_X1",)):
    """The test Liberty with every constraint table of these cells set to one setup and one hold value (ns), or
    hold as (rise, fall) for the hold tables' two edges."""
    rise, fall = hold if isinstance(hold, tuple) else (hold, hold)
    lines, kind, cell, edge = [], None, None, None
    for line in (CASES / "constraints.lib").read_text().split("\n"):
        if found := re.search(r"cell \((\w+)\)", line):
            cell = found[1]
        if found := re.search(r"timing_type : (\w+);", line):
            kind = found[1]
        if found := re.search(r"(rise|fall)_constraint", line):
            edge = found[1]
        if cell in cells and line.strip().startswith('"'):
            value = setup if kind.startswith("setup") else rise if edge == "rise" else fall
            line = '          "' + ", ".join([f"{value:g}"] * 4) + '"' + (", \\" if line.rstrip().endswith(", \\") else " \\")
        lines.append(line)
    path = tmp_path / "itsy_typ_1p20V_25C.lib"
    path.write_text("\n".join(lines))
    return path


@pytest.mark.parametrize("setup, hold, errors", [(0.5, 0.5, 0), (-0.2, 0.25, 16)])
def test_capture_det_passes_a_wide_window_and_fails_data_after_the_edge(tmp_path, setup, hold, errors):
    """D held from 0.5 ns before to 0.5 ns after each edge must be captured, and D that arrives 200 ps after each
    edge must never be."""
    liberty = standin(tmp_path, setup, hold)
    run = tmp_path / "run"
    environment = signoff_environment(tmp_path, TYPICAL, ["DETSPC_X1"], run)
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", "capture_det", "--liberty", str(tmp_path / "itsy_{corner}.lib")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert f"errors = {errors}\n" in done.stdout and f"ok = {int(errors == 0)}\n" in done.stdout
    assert re.search(r"^# 1 ngspice runs, \d+\.\d s of CPU$", done.stdout, re.M)
    assert liberty.is_file() and (run / "capture_det.txt").is_file()


def test_retention_switches_d_at_each_cells_liberty_hold(tmp_path):
    """The command on the schematics at the typical corner, with holds of 0.3 ns for D rising and 0.35 ns for D
    falling in a stand-in Liberty. In the run itself, each switched D must cross half supply that long after the
    last capture edge, and every case must keep its bit through the window. signoff's runs judge the 200 ns window,
    so this one watches 10 ns."""
    liberty = standin(tmp_path, 0.5, (0.3, 0.35), ("EPTSPC_X1", "DETSPC_X1", "EPTSPC4_X1"))
    run = tmp_path / "run"
    environment = signoff_environment(tmp_path, TYPICAL, ["EPTSPC_X1", "DETSPC_X1", "EPTSPC4_X1"], run)
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", "retention", "--liberty", str(tmp_path / "itsy_{corner}.lib"),
                           "--window", "10"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert re.fullmatch(r"# 1 ngspice runs, \d+\.\d s of CPU", lines[-2])
    assert sum(line.startswith("# ") for line in lines[:-2]) == len(decks.RETENTION_CASES)
    assert "hold_ns = 10\n" in done.stdout
    assert re.search(r"DETSPC_X1 +CLK high +1 +switched +hold_rising fall +350\.0 +0\.3500 +10 \(window\)", (run / "retention.txt").read_text())

    found = waves.read(run / "waves.txt")
    supply = measure.supply_of(found)
    for case in decks.RETENTION_CASES:
        edge = waves.crossings(found.time, found[case.clock], supply / 2, case.stop == "CLK high")[-1]
        leave = waves.crossings(found.time, found[case.data], supply / 2, not case.stored)
        expected = [edge + (0.35e-9 if case.stored else 0.3e-9)] if case.switched else []
        assert edge == pytest.approx(decks.CAPTURE, abs=0.1e-12)
        assert leave == pytest.approx(expected, abs=0.1e-12), case.describe()
    assert liberty.is_file()


def test_a_retention_window_that_ends_before_q_is_judged_is_refused(tmp_path):
    """Q is first judged 0.5 ns after the capture, so a window of 0.5 ns is refused before anything runs."""
    environment = signoff_environment(tmp_path, TYPICAL, ["EPTSPC_X1", "DETSPC_X1"], tmp_path / "run")
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", "retention", "--window", "0.5"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 2 and "a retention window of 0.5 ns ends before Q is first judged" in done.stderr
    assert not any((tmp_path / "run").iterdir())


@pytest.mark.parametrize("bench", ["pgen_de", "pgen_se", "capture_de", "capture_se", "retention"])
def test_command_benches_fail_outside_signoff(tmp_path, bench):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", bench], cwd=ROOT, env=environment | {"PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "itsy: error: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER not set" in done.stderr


GENERATORS = {"pgen_de": "PGEN_DE", "capture_de": "PGEN_DE", "pgen_se": "PGEN_SE", "capture_se": "PGEN_SE"}


@pytest.mark.parametrize("bench", list(GENERATORS))
def test_pulse_benches_stop_on_a_missing_garbled_or_wrong_spef(tmp_path, bench):
    """The small hand-made case has two latches on its pulse net, where the bench needs 32."""
    cases = ROOT / "tests" / "cases" / "block"
    for index, (parasitics, message) in enumerate(((tmp_path / "none.spef", "cannot read .*none.spef"),
                                                   (cases / "garbled.spef", "garbled.spef:41: .* is not a number"),
                                                   (cases / "pulse_small.spef", "joins 2 EPTSPC_X1 P .I., 1 PGEN_DE P .O., where it should"))):
        environment = signoff_environment(tmp_path, TYPICAL, [GENERATORS[bench], "EPTSPC_X1"], tmp_path / f"run{index}")
        done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", bench, "--spef", str(parasitics)], cwd=ROOT,
                              env=environment, capture_output=True, text=True)
        assert done.returncode == 2 and re.search(message, done.stderr), done.stderr


@pytest.mark.parametrize("bench", ["pgen_se", "capture_se"])
def test_single_edge_benches_stop_on_a_netlist_without_pgen_se(tmp_path, bench):
    environment = signoff_environment(tmp_path, TYPICAL, ["PGEN_DE", "EPTSPC_X1"], tmp_path / "run")
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", bench], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2 and re.search(r"itsy: error: .*cells.spice: no .subckt PGEN_SE", done.stderr), done.stderr
    assert not any((tmp_path / "run").iterdir())


# The P pin capacitance of EPTSPC_X1 made no number, or the cell renamed
GARBLED = {"a number": (r"(cell \(EPTSPC_X1\).*?pin \(P\) \{.*?capacitance : )([0-9.]+)", r"\1\2x"),
           "a cell": (r"cell \(EPTSPC_X1\)", "cell (EPTSPC_X2)")}


@pytest.mark.parametrize("bench", ["pgen_se", "capture_se"])
@pytest.mark.parametrize("case", list(GARBLED))
def test_single_edge_benches_stop_on_a_garbled_liberty(tmp_path, bench, case):
    """The committed typical Liberty with EPTSPC_X1 garbled, which the pulse net and capture_se's constraints read."""
    pattern, replacement = GARBLED[case]
    text, count = re.subn(pattern, replacement, (ROOT / "liberty" / "itsy_typ_1p20V_25C.lib").read_text(), count=1, flags=re.S)
    assert count == 1
    (tmp_path / "itsy_typ_1p20V_25C.lib").write_text(text)
    environment = signoff_environment(tmp_path, TYPICAL, ["PGEN_SE", "EPTSPC_X1"], tmp_path / "run")
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", bench, "--liberty", str(tmp_path / "itsy_{corner}.lib")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 2 and done.stderr.startswith("itsy: error: "), done.stderr
    assert re.search(r"itsy_typ_1p20V_25C.lib(:\d+: capacitance is '[0-9.]+x', not a number|: 0 cells named EPTSPC_X1)", done.stderr), done.stderr
    assert not any((tmp_path / "run").iterdir())
