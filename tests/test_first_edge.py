"""The committed pulse generator models and regbank32 in Icarus Verilog: the first CLK edge after time zero pulses
and captures, whether CLK gets its first value from a declaration initialiser or from an initial block, under the
SystemVerilog and the Verilog-2005 rules."""
import re
import subprocess
from pathlib import Path

import pytest

from itsy import block, cells

ROOT = Path(__file__).resolve().parents[1]
MODELS = sorted((ROOT / "verilog").glob("*.v"))
STANDARDS = ("-g2012", "-g2005")
# CLK's value at time zero: by declaration initialiser, which makes no event under -g2012, or by an initial block
STARTS = {"reg clk = 0;": 0, "reg clk = 1;": 1, "reg clk; initial clk = 0;": 0}
EDGES = 8
PERIOD = 10
GENERATORS = [name for name in cells.known() if cells.get(name).SPEC.kind == "pulse"]


def simulate(tmp_path, standard, bench, *sources):
    """The lines that bench prints, from Icarus under the given language rules."""
    (tmp_path / "bench.v").write_text(bench)
    vvp = tmp_path / "bench.vvp"
    done = subprocess.run(["iverilog", standard, "-o", str(vvp), str(tmp_path / "bench.v"), *map(str, sources)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout.split("\n")


def width_of(name):
    return float(re.search(r"localparam WIDTH = ([0-9.]+);", (ROOT / f"verilog/{name}.v").read_text()).group(1))


def clock(start):
    """CLK from its value at time zero through EDGES edges, one each PERIOD ns, then PERIOD ns more."""
    return f"{start} initial begin repeat ({EDGES}) #{PERIOD} clk = !clk; #{PERIOD} $finish; end\n"


@pytest.mark.parametrize("standard", STANDARDS)
@pytest.mark.parametrize("start", STARTS)
@pytest.mark.parametrize("name", GENERATORS)
def test_generator_pulses_once_at_each_edge_after_time_zero(tmp_path, name, start, standard):
    bench = ("`timescale 1ns/1ps\nmodule bench; wire p;\n" + clock(start) + f"{name} dut (.CLK(clk), .P(p));\n"
             "always @(p) $display(\"P %0d %0d\", p, $realtime * 1000);\nendmodule\n")
    changes = [line.split()[1:] for line in simulate(tmp_path, standard, bench, ROOT / f"verilog/{name}.v") if line.startswith("P ")]
    # edge k, at k * PERIOD ns, takes CLK to the level opposite the start for odd k
    levels = {k: (STARTS[start] + k) % 2 for k in range(1, EDGES + 1)}
    expected = [k * PERIOD * 1000 for k in range(1, EDGES + 1) if levels[k] in cells.get(name).SPEC.pulse_edges]
    rises = [int(ps) for level, ps in changes if level == "1"]
    falls = [int(ps) for level, ps in changes if level == "0" and int(ps) > 0]
    assert rises == expected
    assert falls == [ps + round(width_of(name) * 1000) for ps in expected]


@pytest.mark.parametrize("standard", STANDARDS)
@pytest.mark.parametrize("start", STARTS)
def test_bank_captures_at_its_first_edge(tmp_path, start, standard):
    """regbank32 on the committed models: the first CLK edge is a rise or a fall. All 32 bits of PGEN_DE's bank take
    D at it; the rising-edge slice's 5 bits take theirs at the first rise."""
    bench = ("`timescale 1ns/1ps\nmodule bench; reg [31:0] d = 32'h5a3c96e1; reg edge_d = 1; reg [3:0] nibble_d = 4'b1001;\n"
             "wire [31:0] q; wire edge_q; wire [3:0] nibble_q; wire status_q; wire [1:0] rev;\n" + clock(start) +
             "regbank32 dut (.CLK(clk), .D(d), .Q(q), .STATUS_D(1'b0), .STATUS_Q(status_q), .REV(rev), .EDGE_D(edge_d),"
             " .EDGE_Q(edge_q), .NIBBLE_D(nibble_d), .NIBBLE_Q(nibble_q));\n"
             f"initial begin #{PERIOD + PERIOD // 2} $display(\"BANK %b %b\", q, d); $display(\"SLICE %b %b\", {{edge_q, nibble_q}}, {{edge_d, nibble_d}}); end\n"
             f"initial #{2 * PERIOD + PERIOD // 2} $display(\"SLICE2 %b %b\", {{edge_q, nibble_q}}, {{edge_d, nibble_d}});\n"
             "endmodule\n")
    shown = {line.split()[0]: line.split()[1:] for line in simulate(tmp_path, standard, bench, ROOT / block.NETLIST, *MODELS) if line}
    q, d = shown["BANK"]
    assert sum(a == b for a, b in zip(q, d)) == 32, f"first edge at {PERIOD} ns: Q {q}, D {d}"
    # the slice's first rise is the first edge from a 0, else the second
    q, d = shown["SLICE" if STARTS[start] == 0 else "SLICE2"]
    assert sum(a == b for a, b in zip(q, d)) == 5, f"first rise: Q {q}, D {d}"
