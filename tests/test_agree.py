from dataclasses import replace
from pathlib import Path

import pytest

from itsy import ItsyError
from itsy.char import agree
from itsy.views import liberty
from itsy.views.liberty import Cell, Library, Pin, Power, Table, Timing

REPOSITORY = Path(__file__).resolve().parents[1]
CORNER = "typ_1p20V_25C"
SLEWS = (0.01, 0.1)


def library(setup=0.05, delay=0.2, energy=0.003, leakage=12.0, capacitance=0.002):
    """A library of one latch with one setup table, one delay table and one energy table."""
    data = Pin("D", "input", capacitance=capacitance)
    data.timing.append(Timing("P", timing_type="setup_falling", rise_constraint=Table(SLEWS, SLEWS, ((setup, 0.04), (0.06, 0.05))),
                              fall_constraint=Table(SLEWS, SLEWS, ((0.03, 0.02), (0.04, 0.03)))))
    output = Pin("Q", "output", "IQ")
    table = Table(SLEWS, SLEWS, ((delay, 0.3), (0.25, 0.35)))
    output.timing.append(Timing("D", "positive_unate", table, table, table, table))
    energies = Table(SLEWS, SLEWS, ((energy, 0.004), (0.003, 0.004)))
    output.internal_power.append(Power("D", energies, energies))
    cell = Cell("LATCH", 10.0, leakage={"D": leakage, "!D": 8.0}, pins=[data, output])
    return Library("one", 1.2, 25, SLEWS, SLEWS, [cell], SLEWS)


def test_equal_libraries_agree():
    assert agree.differences(library(), library()) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_a_constraint_may_move_one_ps_in_either_direction(sign):
    assert agree.differences(library(setup=0.05 + sign * 0.001), library()) == []
    moved = agree.differences(library(setup=0.05 + sign * 0.002), library())
    assert len(moved) == 1 and "setup_falling rise_constraint [0][0]" in moved[0]


@pytest.mark.parametrize("figure", ["delay", "energy", "leakage", "capacitance"])
@pytest.mark.parametrize("sign", [1, -1])
def test_other_figures_may_move_one_percent_in_either_direction(figure, sign):
    was = library().cells[0]
    committed = {"delay": 0.2, "energy": 0.003, "leakage": 12.0, "capacitance": 0.002}[figure]
    assert agree.differences(library(**{figure: committed * (1 + sign * 0.0099)}), library()) == []
    moved = agree.differences(library(**{figure: committed * (1 + sign * 0.0101)}), library())
    assert moved and all(was.name in line for line in moved)


def test_whatever_is_missing_on_either_side_is_a_difference():
    whole = library()
    cell = whole.cells[0]
    no_pin = replace(whole, cells=[replace(cell, pins=cell.pins[:1])])
    no_state = replace(whole, cells=[replace(cell, leakage={"D": 12.0})])
    no_cell = replace(whole, cells=[])
    for one, other in ((no_pin, whole), (whole, no_pin)):
        assert any("pin Q" in line for line in agree.differences(one, other))
    for one, other in ((no_state, whole), (whole, no_state)):
        assert any("leakage !D" in line for line in agree.differences(one, other))
    assert agree.differences(no_cell, whole) == ["LATCH: not built"]
    assert agree.differences(whole, no_cell) == ["LATCH: not committed"]


def test_a_missing_or_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    with pytest.raises(ItsyError, match="No such file"):
        liberty.load(path)
    path.write_text("library (one) {\n  cell (LATCH) {\n    area : 10;\n")
    with pytest.raises(ItsyError):
        liberty.load(path)


def test_the_built_tables_of_the_typical_corner_agree_with_the_committed_ones():
    """make char runs before the tests, so a missing built library fails here."""
    built = liberty.load(REPOSITORY / "build" / "views" / "liberty" / f"itsy_{CORNER}.lib")
    committed = liberty.load(REPOSITORY / "liberty" / f"itsy_{CORNER}.lib")
    assert agree.differences(built, committed) == []
