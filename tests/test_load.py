import os
import re
import subprocess
from pathlib import Path

import pytest

from itsy import ItsyError, cells
from itsy.bench import decks, load
from itsy.views.cdl import cdl_text

CASES = Path(__file__).parent / "cases" / "benches"
CELL = (CASES / "eptspc_x1.spice").read_text()
ROOT = Path(__file__).resolve().parents[1]


def written(tmp_path, text=CELL):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def reduced(tmp_path, text=CELL):
    lines = load.subcircuits(written(tmp_path, text))
    split = lines.index(".ends EPTSPC_X1_LOAD_D1") + 1
    return lines[:split], lines[split:]


# the reduced cells

def test_d_high_keeps_n1_floating_and_holds_the_rest(tmp_path):
    high, _ = reduced(tmp_path)
    assert high == [
        ".subckt EPTSPC_X1_LOAD_D1 P VDD VSS",
        "X3 VSS P VSS VSS sg13_lv_nmos ad=0.1904p pd=1.8u as=95.2f ps=0.9u w=0.56u l=0.13u pre_layout=0",
        "X5 VDD P n1 VSS sg13_lv_nmos ad=0.1904p pd=1.8u as=95.2f ps=0.9u w=0.56u l=0.13u pre_layout=0",
        "Cw0 VDD P 1.1e-17", "Cw7 P VDD 5.4e-18", "Cw8 P VDD 1.7e-17", "Cw11 P VSS 1.5e-16", "Cw12 P VSS 4.5e-17",
        "Cw13 P VSS 2.7e-18", "Cw14 P VDD 4.6e-16", "Cw15 P VSS 2.4e-17",
        "Cw32 VSS n1 8.9e-18", "Cw38 VSS n1 1.7e-18", "Cw40 n1 VDD 3.8e-18",
        ".ends EPTSPC_X1_LOAD_D1"]


def test_d_low_keeps_n2_floating_and_holds_the_rest(tmp_path):
    _, low = reduced(tmp_path)
    assert low == [
        ".subckt EPTSPC_X1_LOAD_D0 P VDD VSS",
        "X3 VDD P n2 VSS sg13_lv_nmos ad=0.1904p pd=1.8u as=95.2f ps=0.9u w=0.56u l=0.13u pre_layout=0",
        "X5 VSS P VSS VSS sg13_lv_nmos ad=0.1904p pd=1.8u as=95.2f ps=0.9u w=0.56u l=0.13u pre_layout=0",
        "Cw0 VSS P 1.1e-17", "Cw7 P VSS 5.4e-18", "Cw8 P VDD 1.7e-17", "Cw11 P VSS 1.5e-16", "Cw12 P VDD 4.5e-17",
        "Cw13 P n2 2.7e-18", "Cw14 P VSS 4.6e-16", "Cw15 P VDD 2.4e-17", "Cw42 n2 VDD 3.7e-18",
        ".ends EPTSPC_X1_LOAD_D0"]


def test_the_schematic_reduces_too(tmp_path):
    spec = cells.get("EPTSPC_X1")
    high, low = reduced(tmp_path, cdl_text(spec.SPEC, spec.devices()))
    assert [line.split()[:5] for line in high[1:-1]] == [["MN1", "VDD", "P", "n1", "VSS"], ["MN3", "VSS", "P", "VSS", "VSS"]]
    assert [line.split()[:5] for line in low[1:-1]] == [["MN1", "VSS", "P", "VSS", "VSS"], ["MN3", "VDD", "P", "n2", "VSS"]]


# netlists that the reduction does not take

@pytest.mark.parametrize("old, new, message", [
    ("X3 y P n2 VSS", "X3 y x n2 VSS", r"P gates X5 \(sg13_lv_nmos, x to n1\), where the reduced load needs exactly two NMOS"),
    ("X3 y P n2 VSS sg13_lv_nmos", "X3 y P n2 VSS sg13_lv_pmos", "P gates .*X3 .sg13_lv_pmos, y to n2."),
    ("X3 y P n2 VSS", "X3 y P n1 VSS", "P gates .*X3 .sg13_lv_nmos, y to n1."),
    ("X3 y P n2 VSS", "X3 y P n2 VDD", "two NMOS on VSS"),
    ("X6 n1 db VSS VSS", "X6 n1 n2 VSS VSS", "the gate of X6 is on n2, which has no level"),
    ("X6 n1 db VSS VSS", "X6 x db VSS VSS", "no device but the one that P gates reaches n1"),
    ("X7 VDD D db VDD", "X7 VDD D n1 VDD", "n1 is joined to both rails with D tied 0"),
    ("X0 n2 x VSS VSS", "X0 n2 x n3 VSS", "nets n3 are not in the cell's schematic"),
    ("Cw40 n1 x", "Cw40 n1 P__1", "nets p__1 are not in the cell's schematic"),
    ("X1 VSS D db VSS sg13_lv_nmos", "X1 VSS D db sg13_lv_nmos", "X1 is not a four-terminal sg13_lv_nmos or sg13_lv_pmos"),
    ("X1 VSS D db VSS sg13_lv_nmos", "X1 VSS D db VSS sg13_hv_nmos", "X1 is not a four-terminal"),
    ("Cw23 VDD VSS 2.8e-16", "Rw23 VDD VSS 20", "Rw23 is neither a transistor nor a two-terminal capacitor"),
    ("Cw23 VDD VSS 2.8e-16", "Cw23 VDD VSS", "Cw23 is neither"),
    (".subckt EPTSPC_X1 D P Q VDD VSS", ".subckt EPTSPC_X1 D P Q VDD VSS EN", "has ports d p q vdd vss en"),
    (".ends EPTSPC_X1", "", "no .subckt EPTSPC_X1 with its .ends"),
])
def test_a_cell_that_is_not_the_expected_one_fails(tmp_path, old, new, message):
    assert old in CELL
    text = CELL.replace(old, new, 1)
    with pytest.raises(ItsyError, match=message):
        load.subcircuits(written(tmp_path, text))


def test_a_cell_without_n2_fails(tmp_path):
    text = CELL.replace("X3 y P n2 VSS", "X3 y P VSS VSS").replace("X0 n2 x VSS", "X0 VSS x VSS")
    text = "\n".join(line for line in text.split("\n") if " n2 " not in line)
    with pytest.raises(ItsyError, match="nets n2 are missing"):
        load.subcircuits(written(tmp_path, text))


def test_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(ItsyError, match="no .subckt EPTSPC_X1"):
        load.subcircuits(written(tmp_path, CELL[:CELL.index(".subckt EPTSPC_X1")]))
    with pytest.raises(ItsyError, match="none.spice: No such file"):
        load.subcircuits(tmp_path / "none.spice")


def test_a_continuation_before_any_element_fails(tmp_path):
    text = CELL.replace(".subckt EPTSPC_X1 D P Q VDD VSS\n", ".subckt EPTSPC_X1 D P Q VDD VSS\n+ w=1u\n")
    with pytest.raises(ItsyError, match="a continuation line before any element"):
        load.subcircuits(written(tmp_path, text))


# the pulse net with the reduced cells

def test_the_bench_latch_stays_whole_and_the_others_take_the_reduced_cells(tmp_path):
    parasitics = ROOT / decks.SPEF
    if not parasitics.is_file():
        pytest.fail(f"{parasitics} is missing; run make block first")
    network = decks.pulse_network(parasitics, ROOT / "liberty" / "itsy_typ_1p20V_25C.lib")
    subcircuits = load.subcircuits(written(tmp_path))
    lines = decks.pulse_net(network, ["CLK", "P", "VDD", "VSS"], ["D", "P", "Q", "VDD", "VSS"], reduced=subcircuits)
    instances = [line for line in lines if line.startswith("x")]
    whole = [line for line in instances if line.endswith(" EPTSPC_X1")]
    high = [line for line in instances if line.endswith(" EPTSPC_X1_LOAD_D1")]
    low = [line for line in instances if line.endswith(" EPTSPC_X1_LOAD_D0")]
    assert whole == [f"x{network.far.instance} d {decks.FAR} q vdd 0 EPTSPC_X1"] == instances[1:2]
    assert len(high) == 16 and len(low) == 15
    assert all(line.split()[2:4] == ["vdd", "0"] for line in high + low)
    assert sum(line.startswith(".subckt") for line in lines) == 2
    assert len(instances) == 33 and len(set(lines) & set(subcircuits)) == len(set(subcircuits))


@pytest.mark.parametrize("bench", ["pgen_de", "capture_de"])
def test_pulse_benches_stop_on_a_cell_that_does_not_reduce(tmp_path, bench):
    parasitics = ROOT / decks.SPEF
    if not parasitics.is_file():
        pytest.fail(f"{parasitics} is missing; run make block first")
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    netlist = written(tmp_path, CELL.replace("X3 y P n2 VSS", "X3 y x n2 VSS"))
    environment = os.environ | {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                                "SIGNOFF_CORNER": "typ_1p20V_25C", "PYTHONPATH": str(ROOT)}
    done = subprocess.run([os.sys.executable, "-m", "itsy.cli", "bench", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert re.search(r"itsy: error: EPTSPC_X1 in .*cells.spice: P gates X5 .*exactly two NMOS", done.stderr), done.stderr
    assert not list(run.iterdir())
