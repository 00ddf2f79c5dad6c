import os
import subprocess
import sys
from pathlib import Path

import pytest

from itsy import ItsyError, block

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block"
COMMITTED = (ROOT / block.NETLIST).read_text()


def faults_of(text):
    return block.pulse_faults(block.parse(text))


def itsy(*args):
    return subprocess.run([sys.executable, "-m", "itsy.cli", *args], cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)


# generator

def test_committed_netlist_is_the_generators():
    assert COMMITTED == block.bank_netlist()
    assert COMMITTED.split("\n")[0] == block.HEADER


def test_bank_has_one_generator_and_32_latches():
    netlist = block.parse(COMMITTED)
    assert block.cell_counts(netlist) == {"INV_X1": 3, "PGEN_DE": 1, "EPTSPC_X1": 32, "DETSPC_X1": 1}
    assert sorted(netlist.ports) == sorted(["CLK", "STATUS_D", "STATUS_QN", *(f"D[{bit}]" for bit in range(32)),
                                            *(f"Q[{bit}]" for bit in range(32))])


# pulse nets

def test_bank_pulse_net_holds_only_the_generator_and_latch_enables():
    netlist = block.parse(COMMITTED)
    assert block.pulse_faults(netlist) == []
    pins = netlist.nets()["pulse"]
    assert sorted(f"{instance.cell}.{pin}" for instance, pin in pins) == ["EPTSPC_X1.P"] * 32 + ["PGEN_DE.P"]


def test_buffer_in_the_pulse_net_fails():
    faults = faults_of((CASES / "buffered_pulse.v").read_text())
    assert "pulse net pulse holds pulse_buffer_in.A besides its generator and latch enables" in faults
    assert "pulse net pulse_buffered holds pulse_buffer_out.Y besides its generator and latch enables" in faults
    assert any(fault.startswith("pulse net pulse_buffered has 0 generator outputs") for fault in faults)


def test_buffer_case_fails_the_command():
    result = itsy("pulse-nets", str(CASES / "buffered_pulse.v"))
    assert result.returncode == 2
    assert "4 faults in the pulse nets" in result.stderr
    assert itsy("pulse-nets", block.NETLIST).returncode == 0


def test_one_extra_pin_on_the_pulse_net_fails():
    text = COMMITTED.replace(".A(status)", ".A(pulse)")
    assert faults_of(text) == ["pulse net pulse holds status_out.A besides its generator and latch enables"]


def test_pulse_net_on_a_port_fails():
    text = COMMITTED.replace(".D(D[0]), .P(pulse)", ".D(pulse), .P(pulse)")
    assert faults_of(text) == ["pulse net pulse holds latch_0.D besides its generator and latch enables"]
    text = COMMITTED.replace("PGEN_DE pulse_gen (.CLK(clock), .P(pulse))", "PGEN_DE pulse_gen (.CLK(clock), .P(STATUS_QN))")
    text = text.replace(".A(status), .Y(STATUS_QN)", ".A(status), .Y(pulse)")
    assert "pulse net STATUS_QN holds port STATUS_QN besides its generator and latch enables" in faults_of(text)


def test_latch_clocked_without_a_generator_fails():
    text = COMMITTED.replace(".D(D[5]), .P(pulse)", ".D(D[5]), .P(clock)")
    assert faults_of(text) == ["pulse net clock has 0 generator outputs (clock_out.Y, pulse_gen.CLK, latch_5.P, status_flop.CLK)",
                               "pulse net clock holds clock_out.Y, pulse_gen.CLK, status_flop.CLK besides its generator and latch enables"]


def test_generator_without_latches_fails():
    text = COMMITTED.replace(".P(pulse), .Q(", ".P(clock_b), .Q(")
    faults = faults_of(text)
    assert "pulse net pulse reaches no latch" in faults


# unreadable netlists

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("endmodule", ""), "no endmodule"),
    (lambda text: text.replace("  wire status;\n", ""), "status, which is not declared"),
    (lambda text: text.replace("PGEN_DE pulse_gen", "PGEN_XX pulse_gen"), "PGEN_XX, which the library does not have"),
    (lambda text: text.replace(".CLK(clock), .P(pulse)", ".CLK(clock)"), "pulse_gen connects CLK, but PGEN_DE has CLK, P"),
    (lambda text: text.replace(".D(D[3]), .P(pulse)", ".D(D[3]) .P(pulse)"), "unreadable connection"),
    (lambda text: text.replace("  input STATUS_D;\n", ""), "port STATUS_D has no direction"),
    (lambda text: text.replace("EPTSPC_X1 latch_7 ", "EPTSPC_X1 latch_6 "), "two instances named latch_6"),
    (lambda text: text.replace("  wire clock;", "  wire clock;\n  assign clock = CLK;"), "unreadable statement 'assign"),
    (lambda text: "", "no endmodule"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(ItsyError, match=message):
        block.parse(change(COMMITTED))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ItsyError, match="cannot read"):
        block.read(tmp_path / "regbank32.v")

