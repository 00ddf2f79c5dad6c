import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from itsy import ItsyError
from itsy import cells as library
from itsy.bench import commands
from itsy.char import spice

ROOT = Path(__file__).resolve().parents[1]


def itsy(folder, *args, unset=(), path=None):
    env = {key: value for key, value in os.environ.items() if key not in unset}
    env["PYTHONPATH"] = str(ROOT)
    if path:
        env["PATH"] = path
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
    result = itsy(tmp_path, "char")
    assert result.returncode == 2
    assert result.stderr.startswith("itsy: error: no extracted netlist ")
    for name, module in library.known().items():
        named = f"build/extracted/{name}.spice" in result.stderr
        assert named == (name != "INV_X1" and module.SPEC.kind not in ("tap", "fill")), name
    assert sorted(path.name for path in (tmp_path / "build").iterdir()) == ["extracted", "views"]

    # The models come from the typical Liberty alone, so no netlist is needed for them.
    result = itsy(tmp_path, "verilog")
    assert result.returncode == 0, result.stderr
    assert sorted(path.stem for path in (tmp_path / "build/views/verilog").iterdir()) == sorted(library.known())
    result = itsy(tmp_path, "char", "INV_X1", "--corner", "typ_1p20V_25C")
    assert result.returncode == 2
    assert "no .subckt INV_X1" in result.stderr


def lef_cell(path):
    """(width, height, {pin: direction}) of the one macro in a LEF file."""
    text = path.read_text()
    width, height = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M).groups()
    pins = dict(re.findall(r"^\s*PIN (\w+)\s*\n\s*DIRECTION (\w+) ;", text, re.M))
    return float(width), float(height), pins


def test_list_shows_each_cells_lef_size_area_and_pins(tmp_path):
    result = itsy(tmp_path, "list")
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split() for line in result.stdout.strip().split("\n")[1:]}
    assert list(lines) == list(library.known())
    for name, words in lines.items():
        width, height, pins = lef_cell(ROOT / "lef" / f"{name}.lef")
        assert words[1:4] == [f"{width:g}", "x", f"{height:g}"], name
        assert words[4] == f"{width * height:.2f}", name
        inputs = [pin for pin, direction in pins.items() if direction == "INPUT"] or ["-"]
        outputs = [pin for pin, direction in pins.items() if direction == "OUTPUT"] or ["-"]
        supplies = [pin for pin, direction in pins.items() if direction == "INOUT"]
        assert words[5:] == [*inputs, *outputs, *supplies], name
    assert contents(tmp_path) == []


def test_list_names_gives_the_names_alone_for_make_extract(tmp_path):
    result = itsy(tmp_path, "list", "--names")
    assert result.returncode == 0, result.stderr
    assert result.stdout == " ".join(library.known()) + "\n"


def command_benches():
    entries = tomllib.loads((ROOT / "signoff" / "itsy.toml").read_text())["bench"]
    return [entry["name"] for entry in entries if entry.get("command", "").endswith(f"itsy.cli bench {entry['name']}")]


def no_ngspice(folder):
    """A PATH whose ngspice leaves a mark and fails, so that any run shows."""
    fake = folder / "bin" / "ngspice"
    fake.parent.mkdir(parents=True)
    fake.write_text(f"#!/bin/sh\ntouch {folder / 'ngspice_ran'}\nexit 1\n")
    fake.chmod(0o755)
    return f"{fake.parent}:{os.environ['PATH']}"


def test_every_bench_of_the_command_is_signed_off():
    shown = itsy(ROOT, "bench", "--help").stdout
    offered = re.search(r"\{([\w,]+)\}", shown)[1].split(",")
    assert sorted(offered) == sorted(command_benches())


@pytest.mark.parametrize("name", command_benches())
def test_decks_only_writes_the_decks_of_a_bench_and_runs_nothing(tmp_path, name):
    folder = tmp_path / "decks"
    result = itsy(ROOT, "bench", name, "--decks-only", str(folder), path=no_ngspice(tmp_path))
    assert result.returncode == 0, result.stderr
    assert not (tmp_path / "ngspice_ran").exists()
    assert "ngspice runs" not in result.stdout
    found = sorted(folder.rglob("*.sp"))
    assert found and result.stdout.count("wrote ") == len(found)
    for deck in found:
        lines = deck.read_text().strip().split("\n")
        assert lines[0].startswith(f"* {name} at typ_1p20V_25C"), deck
        assert lines[-1] == ".end", deck
        assert (deck.parent / ".spiceinit").read_text().startswith("set num_threads=1\n"), deck
        for include in re.findall(r'^\.include "(.+)"$', deck.read_text(), re.M):
            assert Path(include).is_file() and Path(include).is_relative_to(folder), include
    assert not list(folder.rglob("waves.txt"))


def test_decks_only_takes_the_corner_and_the_rows_temperatures(tmp_path):
    folder = tmp_path / "decks"
    result = itsy(ROOT, "bench", "retention", "--decks-only", str(folder), "--corner", "slow_1p08V_125C", path=no_ngspice(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in folder.iterdir()) == ["125C", "25C"]
    for temperature in (25, 125):
        header = (folder / f"{temperature}C" / "header.spice").read_text()
        assert f".temp {temperature}\n" in header and "mos_ss" in header and ".param vdd=1.08\n" in header
        assert (folder / f"{temperature}C" / "deck.sp").read_text().startswith(f"* retention at slow_1p08V_125C, {temperature} C\n")
    assert not (tmp_path / "ngspice_ran").exists()


def test_decks_only_refuses_a_full_folder_an_unknown_corner_and_a_corner_alone(tmp_path):
    folder = tmp_path / "decks"
    folder.mkdir()
    (folder / "old.sp").write_text("* an older deck\n.end\n")
    path = no_ngspice(tmp_path)
    result = itsy(ROOT, "bench", "capture_det", "--decks-only", str(folder), path=path)
    assert result.returncode == 2 and "is not an empty folder" in result.stderr
    result = itsy(ROOT, "bench", "capture_det", "--decks-only", str(tmp_path / "other"), "--corner", "typ", path=path)
    assert result.returncode == 2 and "no corner 'typ'" in result.stderr
    result = itsy(ROOT, "bench", "capture_det", "--corner", "typ_1p20V_25C", path=path)
    assert result.returncode == 2 and "--corner goes with --decks-only" in result.stderr
    assert not (tmp_path / "ngspice_ran").exists()
    assert sorted(path.name for path in folder.iterdir()) == ["old.sp"]


def test_decks_take_the_temperatures_of_the_benchs_own_rows(tmp_path):
    limits = tmp_path / "limits.toml"
    typical = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
    limits.write_text('[[spec]]\nname = "a"\nfigure = "retention.hold_ns"\nat = {temp = [125, 25]}\n'
                      '[[spec]]\nname = "b"\nfigure = "retention.hold_ns"\nat = {temp = -40}\n'
                      '[[spec]]\nname = "c"\nfigure = "retention_long.hold_ns"\nat = {temp = 85}\n'
                      '[[spec]]\nname = "d"\nfigure = "capture_det.errors"\n')
    assert commands.bench_temperatures("retention", typical, limits) == [-40, 25, 125]
    assert commands.bench_temperatures("capture_det", typical, limits) == [25]
    assert commands.bench_temperatures("pgen_de", typical, limits) == [25]
    limits.write_text('[[spec]]\nname = "a"\nfigure = "retention.hold_ns"\nat = {temp = [25], vdd = 1.0}\n')
    with pytest.raises(ItsyError, match="sweeps vdd"):
        commands.bench_temperatures("retention", typical, limits)
    limits.write_text('[[spec]\nname = "a"\n')
    with pytest.raises(ItsyError, match=str(limits)):
        commands.bench_temperatures("retention", typical, limits)
    with pytest.raises(ItsyError, match="nofile.toml"):
        commands.bench_temperatures("retention", typical, tmp_path / "nofile.toml")


def test_decks_take_the_cells_of_the_benchs_entry_and_their_netlists(tmp_path):
    config = tmp_path / "itsy.toml"
    config.write_text('[[bench]]\nname = "one"\ncell = "DETSPC_X1"\n[[bench]]\nname = "two"\ncell = ["PGEN_DE", "EPTSPC_X1"]\n'
                      '[[bench]]\nname = "twice"\ncell = "A"\n[[bench]]\nname = "twice"\ncell = "B"\n[[bench]]\nname = "none"\n')
    assert commands.bench_cells("one", config) == ["DETSPC_X1"]
    assert commands.bench_cells("two", config) == ["PGEN_DE", "EPTSPC_X1"]
    for name in ("twice", "none", "missing"):
        with pytest.raises(ItsyError, match=f"entries named {name}"):
            commands.bench_cells(name, config)
    (tmp_path / "A.spice").write_text(".subckt A x\n.ends A\n")
    assert commands.netlist_text("twice", ["A"], tmp_path) == "* The cells of bench twice\n.subckt A x\n.ends A\n"
    with pytest.raises(ItsyError, match="B.spice is missing; run make extract first"):
        commands.netlist_text("twice", ["A", "B"], tmp_path)
