import os
import subprocess
import sys
from pathlib import Path

import pytest

from itsy import ItsyError
from itsy import cells as library
from itsy.layout.template import Template
from itsy.tech import RULES, load_rules

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "liberty/itsy_typ_1p20V_25C.lib"


def itsy(folder, *args, **environment):
    return subprocess.run([sys.executable, "-m", "itsy.cli", *map(str, args)], cwd=folder,
                          env={**os.environ, "PYTHONPATH": str(ROOT), **environment}, capture_output=True, text=True)


def refused(result, *names):
    """The run ended in one line of error that names each of names, with no traceback."""
    assert result.returncode == 2, result.stdout + result.stderr
    lines = result.stderr.strip().split("\n")
    assert len(lines) == 1 and lines[0].startswith("itsy: error: "), result.stderr
    for name in names:
        assert str(name) in lines[0], lines[0]
    return lines[0]


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "INV_X1.gds"
    library.get("INV_X1").draw(Template(load_rules())).write_gds(path)
    return path


# files that are not text

def test_rule_table_with_a_byte_that_is_not_utf8(tmp_path):
    data = RULES.read_bytes()
    table = tmp_path / "rules.csv"
    table.write_bytes(data.replace(b"contact size", b"contact s\xe9ze"))
    offset = data.index(b"contact size") + len("contact s")
    line = data[:offset].count(b"\n") + 1
    for command in ("check-rules", "draw"):
        message = refused(itsy(tmp_path, command, "--rules", table), f"{table}:{line}:", f"offset {offset}", "0xe9")
        assert "UTF-8" in message
    assert not (tmp_path / "build").exists()


def test_gds_given_to_the_block_commands(tmp_path, gds):
    refused(itsy(tmp_path, "pulse-parasitics", gds, "--liberty", TYPICAL), gds, "UTF-8")
    refused(itsy(tmp_path, "pulse-nets", gds), gds, "UTF-8")
    refused(itsy(tmp_path, "junctions", gds), gds, "UTF-8")


def test_gds_given_as_the_liberty_of_pulse_parasitics(tmp_path, gds):
    refused(itsy(tmp_path, "pulse-parasitics", ROOT / "tests/cases/block/pulse_small.spef", "--liberty", gds), gds, "UTF-8")


# worker counts

def argument_refused(result, value):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    assert result.stderr.strip().split("\n")[-1].endswith(f"argument --workers: '{value}' is not a count of one or more")


@pytest.mark.parametrize("value", ["0", "-1", "two"])
def test_char_and_mismatch_refuse_a_worker_count_below_one(tmp_path, value):
    argument_refused(itsy(tmp_path, "char", "INV_X1", "--workers", value), value)
    argument_refused(itsy(tmp_path, "mismatch", "--workers", value), value)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("workers", [0, -1])
def test_the_job_pools_refuse_a_worker_count_below_one(tmp_path, workers):
    from itsy import ItsyError, mismatch
    from itsy.char import characterise, write_libraries
    with pytest.raises(ItsyError, match=f"{workers} workers"):
        write_libraries([], [], {}, {}, tmp_path / "liberty", tmp_path / "char", workers)
    with pytest.raises(ItsyError, match=f"{workers} workers"):
        characterise([], None, {}, {}, tmp_path / "char", workers)
    with pytest.raises(ItsyError, match=f"{workers} workers"):
        mismatch.check(tmp_path / "none.spice", tmp_path / "none_{corner}.lib", tmp_path / "work", workers=workers)
    assert list(tmp_path.iterdir()) == []


# Liberty patterns

def signoff_run(folder):
    """What signoff sets for a command bench, with files that exist and are never read before the Liberty."""
    (folder / "run").mkdir()
    for name in ("header.lib", "netlist.spice"):
        (folder / name).write_text("* empty\n")
    return {"SIGNOFF_DIR": str(folder / "run"), "SIGNOFF_HEADER": str(folder / "header.lib"),
            "SIGNOFF_NETLIST": str(folder / "netlist.spice"), "SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_TEMP": "25"}


PATTERNS = {"unknown field": ("liberty/itsy_{corners}.lib", "{corners}"), "positional field": ("liberty/itsy_{0}.lib", "{0}"),
            "attribute": ("liberty/itsy_{corner.name}.lib", "{corner.name}"), "open brace": ("liberty/itsy_{corner.lib", "garbled")}


@pytest.mark.parametrize("case", PATTERNS, ids=list(PATTERNS))
def test_liberty_pattern_with_an_unknown_field(tmp_path, case):
    pattern, named = PATTERNS[case]
    environment = signoff_run(tmp_path)
    for bench in ("pgen_de", "pgen_se", "capture_de", "capture_se", "capture_det", "retention"):
        refused(itsy(tmp_path, "bench", bench, "--liberty", pattern, **environment), pattern, named)
    refused(itsy(tmp_path, "mismatch", "--liberty", pattern, "--work", tmp_path / "work", "--out", tmp_path / "out.md"), pattern, named)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["header.lib", "netlist.spice", "run"]
    assert list((tmp_path / "run").iterdir()) == []


def test_liberty_pattern_of_the_corner(tmp_path):
    from itsy.bench import decks
    assert decks.liberty_file("liberty/itsy_{corner}.lib", "slow_1p08V_125C") == Path("liberty/itsy_slow_1p08V_125C.lib")
    assert decks.liberty_file(tmp_path / "one.lib", "slow_1p08V_125C") == tmp_path / "one.lib"


# build folders that cannot be written

@pytest.mark.parametrize("blocked", ["build", "build/views", "build/gds"])
def test_draw_into_a_build_folder_that_is_a_file(tmp_path, blocked):
    (tmp_path / blocked).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocked).write_text("")
    refused(itsy(tmp_path, "draw", "INV_X1"), blocked, "is a file, not a folder")


@pytest.mark.parametrize("blocked", ["build/gds/INV_X1.gds", "build/views/cells/INV_X1.cdl", "build/views/lef/itsy_site.lef"])
def test_draw_over_a_view_that_is_a_folder(tmp_path, blocked):
    (tmp_path / blocked).mkdir(parents=True)
    refused(itsy(tmp_path, "draw", "INV_X1"), f"cannot write {blocked}")


@pytest.mark.parametrize("blocked", ["build/views", "build/views/liberty", "build/char"])
def test_char_into_a_build_folder_that_is_a_file(tmp_path, blocked):
    netlist = tmp_path / "build/extracted/INV_X1.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* never simulated\n")
    (tmp_path / blocked).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / blocked).write_text("")
    refused(itsy(tmp_path, "char", "INV_X1"), blocked, "is a file, not a folder")
    assert not (tmp_path / "build/char").is_dir()


def test_verilog_into_a_build_folder_that_is_a_file(tmp_path):
    typical = tmp_path / "build/views/liberty" / TYPICAL.name
    typical.parent.mkdir(parents=True)
    typical.write_bytes(TYPICAL.read_bytes())
    (tmp_path / "build/views/verilog").write_text("")
    refused(itsy(tmp_path, "verilog", "INV_X1"), "build/views/verilog", "is a file, not a folder")


def test_folder_that_cannot_be_written(tmp_path, monkeypatch):
    # Tests may run as root, which writes into any folder, so the permission is faked.
    import itsy
    monkeypatch.setattr(itsy.os, "access", lambda path, mode: False)
    with pytest.raises(itsy.ItsyError, match=f"cannot write into the folder {tmp_path}"):
        itsy.writable(tmp_path)


# char with no cell named

def test_char_of_every_cell_refuses_a_missing_netlist(tmp_path):
    needed = [name for name, module in library.known().items() if module.SPEC.kind not in ("tap", "fill")]
    assert "PGEN_DE" in needed and "TAP" not in needed and "FILL1" not in needed
    for name in needed:
        if name != "PGEN_DE":
            (tmp_path / "build/extracted").mkdir(parents=True, exist_ok=True)
            (tmp_path / f"build/extracted/{name}.spice").write_text("* never simulated\n")
    message = refused(itsy(tmp_path, "char", "--corner", "typ_1p20V_25C"), "build/extracted/PGEN_DE.spice")
    assert message.count("build/extracted/") == 1
    assert [path.name for path in (tmp_path / "build").iterdir()] == ["extracted"]


# cell sizes

SIZED = [(name, parameter, default) for name, module in library.known().items()
         for parameter, default in getattr(module, "DEFAULTS", {}).items() if default is not None]


@pytest.mark.parametrize("name, parameter, default", SIZED, ids=[f"{name}-{parameter}" for name, parameter, _ in SIZED])
def test_size_that_makes_no_device_is_refused(name, parameter, default):
    from itsy import ItsyError
    module = library.get(name)
    template = Template(load_rules())
    counted = isinstance(default, int)
    for value in ([0, -1, 2.5, 3.0] if counted else [0, -0.5, float("nan"), float("inf")]):
        for make in (module.devices, lambda **size: module.draw(template, **size)):
            with pytest.raises(ItsyError, match=f"{name}: {parameter} must be"):
                make(**{parameter: value})


def test_pgen_de_drives_p_with_every_finger_count_it_takes():
    from itsy.cells import pgen
    for fingers in (1, 2):
        drivers = [device for device in pgen.devices(drive_fingers=fingers) if device.drain == "P"]
        assert len(drivers) == 2 * fingers


def test_tap_of_no_sites_is_refused():
    from itsy import ItsyError
    template = Template(load_rules())
    for sites in (0, -2, 2.0):
        with pytest.raises(ItsyError, match="TAP: sites must be"):
            library.get("TAP").draw(template, sites=sites)


# rows that the generator and the flow read

def table_without(folder, *keys):
    rules = load_rules()
    lines = {rules.rows[key].line for key in keys}
    path = folder / "rules.csv"
    path.write_text("".join(line for number, line in enumerate(RULES.read_text().splitlines(True), 1) if number not in lines))
    return path


@pytest.mark.parametrize("key, reader", [("LU.a", "the bank's flow"), ("LU.b", "the bank's flow"), ("Cnt.f", "PGEN_DE"),
                                         ("pSD.k", "FILL1"), ("pSD.d1", "TAP"), ("grid", "INV_X1"),
                                         ("M1.e", "itsy/layout/template.py"), ("Act.c", "itsy/layout/plan.py")])
def test_check_rules_fails_on_a_table_without_a_row_in_use(tmp_path, key, reader):
    table = table_without(tmp_path, key)
    result = itsy(tmp_path, "check-rules", "--rules", table)
    refused(result, table, "1 rows that the generator or the bank's flow reads are missing")
    assert result.stdout.splitlines() == [next(line for line in result.stdout.splitlines() if f"no row {key}," in line)]
    assert reader in result.stdout


def test_check_rules_names_every_missing_row(tmp_path):
    table = table_without(tmp_path, "LU.a", "Gat.a", "M1.e.w")
    result = itsy(tmp_path, "check-rules", "--rules", table)
    refused(result, "3 rows that the generator or the bank's flow reads are missing")
    assert [line.split(" no row ")[1].split(",")[0] for line in result.stdout.splitlines()] == ["Gat.a", "LU.a", "M1.e.w"]


def test_every_row_of_the_table_is_in_use():
    from itsy.tech import deck_values, rows_in_use
    rules = load_rules()
    readers = rows_in_use(rules, deck_values()[0])
    assert set(rules.rows) <= set(readers)
    assert "the bank's flow" in readers["LU.a"] and "the bank's flow" in readers["LU.b"]


def test_a_cell_added_to_the_library_is_covered(tmp_path, monkeypatch):
    from itsy.tech import missing_rows

    class Added:
        SPEC = library.CellSpec(name="ADDED_X1", kind="combinational")

        @staticmethod
        def draw(template):
            return template.nm("pSD.h")

    known = library.known()
    monkeypatch.setattr(library, "known", lambda: {**known, "ADDED_X1": Added})
    rules = load_rules()
    assert missing_rows(rules) == [f"{rules.path}: no row pSD.h, which ADDED_X1 reads"]


def test_check_rules_fails_on_a_table_that_no_cell_fits(tmp_path):
    table = tmp_path / "rules.csv"
    table.write_text(RULES.read_text().replace("NW.a,,0.62,", "NW.a,,2.0,"))
    refused(itsy(tmp_path, "check-rules", "--rules", table), "INV_X1 cannot be drawn with", "NW.a")


def test_netlist_and_lef_with_a_byte_that_is_not_utf8(tmp_path):
    from itsy import compare
    from itsy.char import spice

    netlist = tmp_path / "cell.spice"
    netlist.write_bytes(b".subckt INV_X1 A Y VDD VSS\n* caf\xe9\n.ends INV_X1\n")
    lef = tmp_path / "cell.lef"
    lef.write_bytes(b"MACRO INV_X1\n  SIZE 1.44 BY 3.36 ;\n# caf\xe9\nEND INV_X1\n")
    for read in (lambda: spice.subcircuit_ports(netlist, "INV_X1"), lambda: spice.subcircuit_statements(netlist, "INV_X1"),
                 lambda: compare.lef_area(lef, "INV_X1")):
        with pytest.raises(ItsyError, match=r"cell\.(spice:2|lef:3): byte 0xe9 at offset \d+ is not UTF-8 text"):
            read()
