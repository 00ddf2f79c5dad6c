import os
import re
from pathlib import Path

import pytest

from itsy import ItsyError, results
from itsy.char import spice

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def test_largest_takes_the_larger_value_in_either_order():
    assert results.largest([120.0, 130.5]) == 130.5
    assert results.largest([130.5, 120.0]) == 130.5


def test_largest_of_nothing_fails():
    with pytest.raises(ItsyError, match="no value"):
        results.largest([])


def test_bench_figure_reads_one_value(tmp_path):
    (tmp_path / results.BENCH_LOG).write_text("pulses_per_cycle = 2\nwidth_ps = 204.334\n")
    assert results.bench_figure(tmp_path, "pgen_de", "width_ps") == pytest.approx(204.334)


@pytest.mark.parametrize("text", ["pulses_per_cycle = 2\n", "width_ps = 1\nwidth_ps = 2\n", "width_ps = abc\n"])
def test_bench_figure_fails_on_none_two_or_a_garbled_value(tmp_path, text):
    (tmp_path / results.BENCH_LOG).write_text(text)
    with pytest.raises(ItsyError, match="values of width_ps"):
        results.bench_figure(tmp_path, "pgen_de", "width_ps")


def test_bench_figure_fails_without_a_run(tmp_path):
    with pytest.raises(ItsyError, match="run signoff run"):
        results.bench_figure(tmp_path, "pgen_de", "width_ps")


def test_a_missing_cell_or_pin_fails():
    ours = results.Source.read(ROOT / results.OURS)
    with pytest.raises(ItsyError, match="0 cells named NAND9_X1"):
        ours.cell("NAND9_X1")
    with pytest.raises(ItsyError, match="0 pins GATE in EPTSPC_X1"):
        ours.pin("EPTSPC_X1", "GATE")
    with pytest.raises(ItsyError, match="no setup_rising timing"):
        ours.timings("EPTSPC_X1", "D", "P", "setup_rising")


def test_pulse_estimate_from_the_chain_is_within_a_factor_of_one_and_a_half_of_the_bench():
    """The hand estimate of the pulse width against the committed report's bench figure at the typical corner, tight
    enough that a chain of half or twice the length would fail."""
    text = (ROOT / "results" / "eptspc_x1.md").read_text()
    bench = float(re.search(r"^\| typ_1p20V_25C \| (\S+) \|", text, re.M)[1])
    estimate = results.chain_estimate(results.Source.read(ROOT / results.OURS))
    assert 1 / 1.5 < bench / estimate < 1.5


def test_committed_reports_are_the_generator_output(tmp_path):
    """The committed reports equal a fresh run of the generator on the committed Liberty and the last signoff run,
    which CI makes before the tests."""
    os.chdir(ROOT)
    for path in results.write(tmp_path):
        assert path.read_text() == (ROOT / "results" / path.name).read_text(), f"results/{path.name} is stale; run itsy results"


def direct_clock_to_q(netlist, folder, captured):
    """ps from CLK rising through half supply to Q through half supply, DETSPC_X1 with 10 fF on Q and straight ramps of
    0.1 ns from 20 to 80 %, taking D = captured after Q held the other value."""
    ramp = 0.1e-9 / 0.6
    other = 1.2 * (1 - captured)
    deck = "\n".join([
        "* DETSPC_X1 clock to Q at one point", *spice.model_lines(TYPICAL), f'.include "{netlist}"',
        "vdd vdd 0 1.2", "vss vss 0 0",
        # CLK falls at 1 ns to take the other value, D moves at 2 ns, CLK rises at 3 ns to take D
        f"vclk clk 0 pwl(0 1.2 1n 1.2 {1e-9 + ramp:.6g} 0 3n 0 {3e-9 + ramp:.6g} 1.2)",
        f"vd d 0 pwl(0 {other:g} 2n {other:g} {2e-9 + ramp:.6g} {1.2 * captured:g})",
        "xf d clk q vdd vss DETSPC_X1", "cq q 0 10f", ".control", *spice.limit_lines(5e-9, 5e-12), "tran 1p 5n 0 5p",
        f"meas tran delay trig v(clk) val=0.6 rise=1 td=2.9n targ v(q) val=0.6 {'rise' if captured else 'fall'}=1 td=2.9n",
        "quit", ".endc", ".end", ""])
    (folder / "direct.sp").write_text(deck)
    text, _ = spice.run(folder / "direct.sp")
    found = re.search(rf"^delay\s*=\s*({spice.NUMBER})", text, re.M)
    assert found, text[-2000:]
    return float(found[1]) * 1e12


@pytest.mark.parametrize("captured, kind", [(1, "cell_rise"), (0, "cell_fall")])
def test_detspc_clock_to_q_agrees_with_a_direct_run_of_the_extracted_cell(tmp_path, captured, kind):
    """The Liberty's CLK rising to Q delay against a direct ngspice run with straight ramps, within 10 %, which a factor
    of 2 fails, and the other edge of Q, about 30 % away, fails too."""
    netlist = ROOT / "build" / "extracted" / "DETSPC_X1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing; run make extract first")
    ours = results.Source.read(ROOT / results.OURS)
    table = ours.worst("DETSPC_X1", "Q", "CLK", "rising_edge", kind, 0.1, 0.01)
    other = ours.worst("DETSPC_X1", "Q", "CLK", "rising_edge", "cell_fall" if captured else "cell_rise", 0.1, 0.01)
    direct = direct_clock_to_q(netlist, tmp_path, captured)
    assert direct == pytest.approx(table, rel=0.10)
    assert abs(direct - other) > 0.10 * table


# Bench costs

def bench_log(folder, bench, run, text):
    path = folder / bench / run / results.BENCH_LOG
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_bench_costs_sum_the_samples_of_a_bench_and_keep_each_corner(tmp_path):
    bench_log(tmp_path, "capture_de", "typ_1p20V_25C", "errors = 0\n# 2 ngspice runs, 30.5 s of CPU\n")
    bench_log(tmp_path, "capture_de", "slow_1p08V_125C_sample_1", "# 2 ngspice runs, 20.0 s of CPU\n")
    bench_log(tmp_path, "capture_de", "slow_1p08V_125C_sample_2", "# 2 ngspice runs, 22.5 s of CPU\n")
    bench_log(tmp_path, "pgen_de", "typ_1p20V_25C", "# 1 ngspice runs, 9.0 s of CPU\n")
    rows = results.bench_costs(tmp_path)
    assert rows == [("capture_de", "slow_1p08V_125C samples", 2, 4, 42.5), ("capture_de", "typ_1p20V_25C", 1, 2, 30.5),
                    ("pgen_de", "typ_1p20V_25C", 1, 1, 9.0)]
    assert "| capture_de | slow_1p08V_125C samples | 2 | 4 | 42.5 |" in results.cost_table(rows)


@pytest.mark.parametrize("text, count", [("errors = 0\n", 0), ("# 2 ngspice runs, 1.0 s of CPU\n# 1 ngspice runs, 2.0 s of CPU\n", 2),
                                         ("# two ngspice runs, 1.0 s of CPU\n", 0)])
def test_a_bench_run_without_one_cost_line_fails(tmp_path, text, count):
    bench_log(tmp_path, "capture_de", "typ_1p20V_25C", text)
    with pytest.raises(ItsyError, match=f"{count} cost lines, not one"):
        results.bench_costs(tmp_path)


def test_a_folder_without_bench_runs_fails(tmp_path):
    with pytest.raises(ItsyError, match="holds no command bench runs"):
        results.bench_costs(tmp_path)


def wiring_to(netlist, net):
    """fF of the extracted capacitors on a net of a flat cell netlist."""
    total = 0.0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("C") and net in words[1:3]:
            total += float(words[3])
    return total * 1e15


def test_eptspc4_p_load_agrees_with_eptspc_x1_gates_and_its_own_wiring():
    """A second look at EPTSPC4_X1's P capacitance: four times EPTSPC_X1's P gates (its Liberty figure less its P
    wiring) and EPTSPC4_X1's own P wiring, both from the netlists that signoff extract wrote, within 10 %. The long P
    wire over the four bits makes the load per bit larger than EPTSPC_X1's, which a gate-only estimate would miss."""
    ours = results.Source.read(ROOT / results.OURS)
    extracted = ROOT / "build" / "extracted"
    gates = ours.capacitance("EPTSPC_X1", "P") - wiring_to(extracted / "EPTSPC_X1.spice", "P")
    estimate = 4 * gates + wiring_to(extracted / "EPTSPC4_X1.spice", "P")
    assert ours.capacitance("EPTSPC4_X1", "P") == pytest.approx(estimate, rel=0.1)


def test_eptspc4_area_per_bit_adds_a_32nd_of_the_generator():
    text = results.bank_report(results.Source.read(ROOT / results.OURS), results.Source.read(results.kit_root().parent / results.KIT))
    ours = results.Source.read(ROOT / results.OURS)
    row = re.search(r"^\| area per bit with PGEN_DE shared over 32 bits \(um2\) \| (\S+) \| (\S+) \|", text, re.M)
    assert float(row[1]) == pytest.approx(ours.area("EPTSPC4_X1") / 4 + ours.area("PGEN_DE") / 32, abs=0.006)
    assert float(row[2]) == pytest.approx(ours.area("EPTSPC_X1") + ours.area("PGEN_DE") / 32, abs=0.006)
