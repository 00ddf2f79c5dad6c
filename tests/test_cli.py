import os
import subprocess
import sys
from pathlib import Path

from itsy import cells as library

ROOT = Path(__file__).resolve().parents[1]


def itsy(folder, *args, unset=()):
    env = {key: value for key, value in os.environ.items() if key not in unset}
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "itsy.cli", *args], cwd=folder, env=env,
                          capture_output=True, text=True)


def contents(folder):
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def test_draw_writes_the_views(tmp_path):
    result = itsy(tmp_path, "draw", "INV_X1")
    assert result.returncode == 0, result.stderr
    for path in ["build/gds/INV_X1.gds", "build/views/cells/INV_X1.cdl",
                 "build/views/lef/INV_X1.lef", "build/views/lef/itsy_site.lef"]:
        assert (tmp_path / path).is_file(), path
    assert [path.name for path in tmp_path.iterdir()] == ["build"]


def test_unknown_cell_lists_the_library_and_writes_nothing(tmp_path):
    result = itsy(tmp_path, "draw", "NAND9_X1")
    assert result.returncode == 2
    assert result.stderr.startswith("itsy: error: ")
    assert "NAND9_X1" in result.stderr
    for name in library.known():
        assert name in result.stderr
    assert contents(tmp_path) == []


def test_garbled_rule_table_names_file_and_line_and_writes_nothing(tmp_path):
    table = tmp_path / "input" / "rules.csv"
    table.parent.mkdir()
    table.write_text("rule,part,value,unit,bound,layers,use\n"
                     "Cnt.a,,0.16,um,min,Cont,contact size\n"
                     "Cnt.f,,0.1l,um,min,Cont GatPoly,diffusion contact to gate\n")
    run = tmp_path / "run"
    run.mkdir()
    result = itsy(run, "draw", "INV_X1", "--rules", str(table))
    assert result.returncode == 2
    assert result.stderr.startswith(f"itsy: error: {table}:3:")
    assert contents(run) == []


def test_wrong_kit_fails(tmp_path):
    result = itsy(tmp_path, "--kit", "nokit", "draw", "INV_X1")
    assert result.returncode == 2
    assert result.stderr.startswith("itsy: error: unknown kit 'nokit'")
    assert contents(tmp_path) == []


def test_check_rules_without_pdk_root_fails(tmp_path):
    result = itsy(tmp_path, "check-rules", unset=("PDK_ROOT",))
    assert result.returncode == 2
    assert result.stderr.startswith("itsy: error: PDK_ROOT is not set")
    assert contents(tmp_path) == []


def test_check_rules_passes_on_the_kit(tmp_path):
    result = itsy(tmp_path, "check-rules")
    assert result.returncode == 0, result.stderr
    assert "agree with the kit's DRC deck" in result.stdout
    assert contents(tmp_path) == []


def test_char_and_verilog_name_the_cells_that_have_no_extracted_netlist(tmp_path):
    netlist = tmp_path / "build" / "extracted" / "INV_X1.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* no INV_X1 here\n")
    typical = tmp_path / "build/views/liberty/itsy_typ_1p20V_25C.lib"
    typical.parent.mkdir(parents=True)
    typical.write_bytes((ROOT / "liberty" / typical.name).read_bytes())
    for command in ("char", "verilog"):
        result = itsy(tmp_path, command)
        assert result.returncode == 2
        assert result.stderr.startswith("itsy: error: no extracted netlist ")
        for name, module in library.known().items():
            named = f"build/extracted/{name}.spice" in result.stderr
            assert named == (name != "INV_X1" and module.SPEC.kind not in ("tap", "fill")), name
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["extracted", "views"]
    result = itsy(tmp_path, "char", "INV_X1", "--corner", "typ_1p20V_25C")
    assert result.returncode == 2
    assert "no .subckt INV_X1" in result.stderr
