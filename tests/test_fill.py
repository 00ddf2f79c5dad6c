import re
from pathlib import Path

import pytest

from itsy import ItsyError
from itsy import cells as library
from itsy.layout import Box
from itsy.layout.template import Template
from itsy.tech import Rules, load_rules
from itsy.views import liberty
from itsy.views.cdl import cdl_text
from itsy.views.lef import cell_lef

# row template in nm
SITE = 480
HEIGHT = 3360
WELL_EDGE = 1680
SITES = {"FILL1": 1, "FILL2": 2}
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"]
REPOSITORY = Path(__file__).resolve().parents[1]

RULES = load_rules()


def draw(name, rules=RULES):
    return library.get(name).draw(Template(rules))


def test_fillers_follow_tap_in_the_library():
    names = list(library.known())
    after = names.index("TAP") + 1
    assert names[after:after + 2] == ["FILL1", "FILL2"]


# drawing
@pytest.mark.parametrize("name", SITES)
def test_filler_has_no_devices(name):
    module = library.get(name)
    assert module.SPEC.kind == "fill"
    assert module.devices() == []
    assert {layer for layer, _, _ in draw(name).shapes} == {"prBoundary", "Metal1", "NWell", "pSD"}
    lines = cdl_text(module.SPEC, module.devices()).splitlines()
    assert lines[1:] == [f".SUBCKT {name} VDD VSS", "*.PININFO VDD:B VSS:B", ".ENDS"]


@pytest.mark.parametrize("name", SITES)
def test_filler_is_its_number_of_sites_wide(name):
    drawing = draw(name)
    assert (drawing.width, drawing.height) == (SITES[name] * SITE, HEIGHT)
    assert drawing.on("prBoundary") == [Box(0, 0, SITES[name] * SITE, HEIGHT)]


@pytest.mark.parametrize("name", SITES)
def test_filler_well_and_implant_run_over_its_full_width(name):
    drawing = draw(name)
    band = Box(0, WELL_EDGE, SITES[name] * SITE, HEIGHT)
    assert drawing.on("NWell") == [band]
    assert drawing.on("pSD") == [band]


# implant band limits
@pytest.mark.parametrize("rule, at_limit, past", [("pSD_a", 0.48, 0.485), ("pSD_k", 0.8064, 0.8065)])
def test_one_site_implant_band_at_and_past_its_limit(rule, at_limit, past):
    assert draw("FILL1", RULES.replaced(**{rule: at_limit})).on("pSD")
    with pytest.raises(ItsyError, match="FILL1: a pSD band of 480 x 1680 nm is below"):
        draw("FILL1", RULES.replaced(**{rule: past}))
    assert draw("FILL2", RULES.replaced(**{rule: past})).on("pSD")


def test_filler_without_an_implant_rule_fails():
    rules = Rules([row for row in RULES if row.key != "pSD.a"], RULES.path)
    with pytest.raises(ItsyError, match="no rule pSD.a"):
        draw("FILL1", rules)


# views
@pytest.mark.parametrize("name", SITES)
def test_filler_lef_is_a_core_spacer(name):
    module = library.get(name)
    text = cell_lef(module.SPEC, draw(name), module.devices())
    assert re.findall(r"^  CLASS (.*) ;$", text, re.M) == ["CORE SPACER"]
    assert re.findall(r"^  SIZE (.*) ;$", text, re.M) == [f"{SITES[name] * SITE / 1000:g} BY 3.36"]
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == ["VDD", "VSS"]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_holds_the_fillers_after_tap(corner):
    found = liberty.load(REPOSITORY / "liberty" / f"itsy_{corner}.lib")
    names = [cell.name for cell in found.cells]
    after = names.index("TAP") + 1
    assert names[after:after + 2] == ["FILL1", "FILL2"]
    for name, sites in SITES.items():
        cell = liberty.find_cell(found, name)
        assert cell.kind == "fill"
        assert cell.pins == [] and cell.leakage == {}
        assert cell.area == pytest.approx(sites * SITE * HEIGHT / 1e6, abs=1e-9)
