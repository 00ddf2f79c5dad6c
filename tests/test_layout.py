import math

import gdstk
import pytest

from itsy import ItsyError
from itsy import cells as library
from itsy.layout import Box
from itsy.layout.plan import Contact, Diff, Gate, Plan, draw_plan
from itsy.layout.template import Template
from itsy.tech import load_rules
from itsy.views.cdl import cdl_text
from itsy.views.lef import cell_lef

# row template in nm
SITE = 480
HEIGHT = 3360
RAIL = 360
WELL_EDGE = 1680
CELLS = ["INV_X1", "TAP", "FILL1", "FILL2", "PGEN_DE", "EPTSPC_X1", "DETSPC_X1", "INV_X4", "BUF_X2", "TIE", "PGEN_SE"]
FULL_IMPLANT = [name for name in CELLS if name != "TAP"]

RULES = load_rules()


def draw(name, rules=RULES, **params):
    return library.get(name).draw(Template(rules), **params)


def nm(key, rules=RULES):
    return rules.nm(key)


def gap(one, other):
    dx = max(0, one.x0 - other.x1, other.x0 - one.x1)
    dy = max(0, one.y0 - other.y1, other.y0 - one.y1)
    return math.hypot(dx, dy)


def gate(drawing, net="A"):
    return max(drawing.on("GatPoly", net), key=lambda box: box.height)


def first_contact(drawing, net):
    return min(drawing.on("Cont", net), key=lambda box: box.x0)


def nmos_activ(drawing):
    (box,) = [box for box in drawing.on("Activ") if box.y1 <= WELL_EDGE]
    return box


# row frame
@pytest.mark.parametrize("name", CELLS)
def test_outline_is_whole_sites_and_one_row_high(name):
    drawing = draw(name)
    assert drawing.width > 0 and drawing.width % SITE == 0
    assert drawing.height == HEIGHT
    assert drawing.on("prBoundary") == [Box(0, 0, drawing.width, HEIGHT)]


@pytest.mark.parametrize("name", CELLS)
def test_rails_span_the_cell_on_metal1(name):
    drawing = draw(name)
    width = drawing.width
    assert Box(0, -RAIL // 2, width, RAIL // 2) in drawing.on("Metal1", "VSS")
    assert Box(0, HEIGHT - RAIL // 2, width, HEIGHT + RAIL // 2) in drawing.on("Metal1", "VDD")
    pins = {pin.net: pin.box for pin in drawing.pins}
    assert pins["VSS"] == Box(0, -RAIL // 2, width, RAIL // 2)
    assert pins["VDD"] == Box(0, HEIGHT - RAIL // 2, width, HEIGHT + RAIL // 2)


@pytest.mark.parametrize("name", CELLS)
def test_well_covers_the_upper_half(name):
    drawing = draw(name)
    assert drawing.on("NWell") == [Box(0, WELL_EDGE, drawing.width, HEIGHT)]


@pytest.mark.parametrize("name", FULL_IMPLANT)
def test_logic_and_fill_implant_covers_the_upper_half(name):
    drawing = draw(name)
    assert drawing.on("pSD") == [Box(0, WELL_EDGE, drawing.width, HEIGHT)]


def test_tap_implant_is_held_back_from_every_edge():
    drawing = draw("TAP")
    implants = [box for box in drawing.on("pSD") if box.y1 <= WELL_EDGE]
    assert implants
    back = max(nm("pSD.d"), nm("Cnt.g1"))
    for box in implants:
        assert box.x0 >= back and drawing.width - box.x1 >= back
        assert box.y0 >= back and box.y1 <= WELL_EDGE
        assert HEIGHT - box.y1 >= back


def test_tap_keeps_a_ps_d_band_of_full_width_along_its_top_edge_clear_of_the_ntap():
    # Two TAPs that meet at a corner across VDD would otherwise leave their neighbours' implant touching at a point.
    drawing = draw("TAP")
    band = [box for box in drawing.on("pSD") if box.y1 > WELL_EDGE]
    assert band == [Box(0, HEIGHT - nm("pSD.a"), drawing.width, HEIGHT)]
    (ntap,) = [box for box in drawing.on("Activ") if box.y0 >= WELL_EDGE]
    assert band[0].y0 - ntap.y1 >= nm("pSD.d1")
    assert ntap.y0 - WELL_EDGE >= nm("NW.e")


# signal pins
def holds_a_via(box):
    across, along = nm("V1.a") + 2 * nm("V1.c"), nm("V1.a") + 2 * nm("V1.c1")
    return box.width >= across and box.height >= along or box.width >= along and box.height >= across


@pytest.mark.parametrize("name", CELLS)
def test_signal_pins_sit_on_tracks_and_hold_a_via(name):
    drawing = draw(name)
    spec = library.get(name).SPEC
    signals = [pin for pin in drawing.pins if pin.use == "SIGNAL"]
    assert sorted(pin.net for pin in signals) == sorted(spec.inputs + spec.outputs)
    for pin in signals:
        box = pin.box
        assert (box.x0 + box.x1) % 2 == 0
        centre = (box.x0 + box.x1) // 2
        assert (centre - SITE // 2) % SITE == 0, f"{pin.net} at x = {centre} nm"
        assert 0 < centre < drawing.width
        assert holds_a_via(box), f"{pin.net} pad {box}"
        assert box in drawing.on("Metal1", pin.net)


def test_via_pad_check_takes_either_orientation():
    assert holds_a_via(Box(0, 0, 210, 290)) and holds_a_via(Box(0, 0, 290, 210))
    assert not holds_a_via(Box(0, 0, 205, 290)) and not holds_a_via(Box(0, 0, 290, 205))


# rail clearance
def rail_faults(drawing, rules):
    faults = []
    rails = {"VSS": Box(0, -RAIL // 2, drawing.width, RAIL // 2),
             "VDD": Box(0, HEIGHT - RAIL // 2, drawing.width, HEIGHT + RAIL // 2)}
    for net, rail in rails.items():
        wide = rail.height > nm("M1.e.w", rules)
        for layer, box, owner in drawing.shapes:
            if layer != "Metal1" or owner == net:
                continue
            run = max(0, min(box.x1, rail.x1) - max(box.x0, rail.x0))
            need = nm("M1.e", rules) if wide and run > nm("M1.e.cr", rules) else nm("M1.b", rules)
            if gap(box, rail) < need:
                faults.append(f"{owner} {box} is {gap(box, rail)} nm from {net}, needs {need}")
    return faults


RAIL_CASES = {
    "table": {},
    "short run threshold": {"M1_e_cr": 0.10},
    "short run, wider space": {"M1_e_cr": 0.10, "M1_e": 0.23},
    "rails not wide": {"M1_e_w": 0.40},
}


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("case", RAIL_CASES, ids=list(RAIL_CASES))
def test_metal1_keeps_its_space_from_the_rails(name, case):
    rules = RULES.replaced(**RAIL_CASES[case])
    assert rail_faults(draw(name, rules), rules) == []


def with_wire(box):
    drawing = draw("INV_X1")
    drawing.add("Metal1", box, "Y")
    return rail_faults(drawing, RULES)


def test_rail_check_takes_m1b_for_a_short_run():
    top = HEIGHT - RAIL // 2 - nm("M1.b")
    assert len(with_wire(Box(1000, top - 200, 1160, top + 5))) == 1
    assert with_wire(Box(1000, top - 200, 1160, top)) == []


def test_rail_check_takes_m1e_for_a_long_run():
    bottom = RAIL // 2 + nm("M1.b")
    run = nm("M1.e.cr")
    assert with_wire(Box(0, bottom, run, bottom + 160)) == []
    assert len(with_wire(Box(0, bottom, run + 5, bottom + 160))) == 1
    bottom = RAIL // 2 + nm("M1.e")
    assert with_wire(Box(0, bottom, run + 5, bottom + 160)) == []


# geometry follows the table
def test_contact_to_gate_space_moves_gate_and_next_column():
    before, after = draw("INV_X1"), draw("INV_X1", RULES.replaced(Cnt_f=RULES["Cnt.f"] + 0.02))
    assert first_contact(after, "Y").x0 == first_contact(before, "Y").x0
    assert gate(after).x0 - gate(before).x0 == 20
    assert first_contact(after, "VSS").x0 - first_contact(before, "VSS").x0 == 40
    assert first_contact(after, "VDD").x0 - first_contact(before, "VDD").x0 == 40


def test_gate_length_moves_next_column():
    before, after = draw("INV_X1"), draw("INV_X1", RULES.replaced(Gat_a=RULES["Gat.a"] + 0.02))
    assert gate(after).x0 == gate(before).x0
    assert gate(after).width - gate(before).width == 20
    assert first_contact(after, "VSS").x0 - first_contact(before, "VSS").x0 == 20


def test_end_cap_lengthens_the_gate():
    before, after = draw("INV_X1"), draw("INV_X1", RULES.replaced(Gat_c=RULES["Gat.c"] + 0.02))
    assert before.on("Activ") == after.on("Activ")
    assert gate(before).y0 - gate(after).y0 == 20
    assert gate(after).y1 - gate(before).y1 == 20


def test_contact_enclosure_widens_the_diffusion():
    before, after = draw("INV_X1"), draw("INV_X1", RULES.replaced(Cnt_c=RULES["Cnt.c"] + 0.02))
    assert nmos_activ(after).x0 == nmos_activ(before).x0
    assert first_contact(after, "Y").x0 - first_contact(before, "Y").x0 == 20
    assert nmos_activ(after).x1 - nmos_activ(before).x1 == 40


def test_well_space_lowers_the_nmos_diffusion():
    before, after = draw("INV_X1"), draw("INV_X1", RULES.replaced(NW_d=RULES["NW.d"] + 0.05))
    assert nmos_activ(before).y1 == WELL_EDGE - nm("NW.d")
    assert nmos_activ(before).y1 - nmos_activ(after).y1 == 50
    assert nmos_activ(after).height == nmos_activ(before).height


STEPPED = [row.key for row in RULES if row.bound == "min" and row.unit == "um"]


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("key", STEPPED)
def test_cells_draw_with_one_row_raised_a_grid_step(name, key):
    rules = RULES.replaced(**{key.replace(".", "_"): round(RULES[key] + RULES["grid"], 4)})
    drawing = draw(name, rules)
    assert rail_faults(drawing, rules) == []


# parameters
def test_wider_nmos_gives_taller_diffusion():
    before, after = draw("INV_X1"), draw("INV_X1", width_n=0.9)
    assert nmos_activ(before).height == 740
    assert nmos_activ(after).height == 900
    assert nmos_activ(after).y1 == nmos_activ(before).y1


def test_nmos_beyond_the_template_fails():
    with pytest.raises(ItsyError, match="exceeds the template"):
        draw("INV_X1", width_n=2.0)


def test_off_grid_width_fails():
    with pytest.raises(ItsyError, match="off grid"):
        draw("INV_X1", width_n=0.743)


def gates(drawing, net="A"):
    return sorted(box.x0 for box in drawing.on("GatPoly", net) if box.height > WELL_EDGE)


def test_second_finger_sits_one_contacted_pitch_on():
    template = Template(RULES)
    one = draw_plan(template, "ONE", Plan([Diff("Y", "Y"), Gate("A", "A"), Diff("VSS", "VDD")], 740, 1060))
    two = draw_plan(template, "TWO", Plan([Diff("Y", "Y"), Gate("A", "A"), Diff("VSS", "VDD"), Gate("A", "A"),
                                           Diff("Y", "Y")], 740, 1060))
    pitch = nm("Gat.a") + 2 * nm("Cnt.f") + nm("Cnt.a")
    assert pitch == 510
    assert gates(two) == [gates(one)[0], gates(one)[0] + pitch]
    assert nmos_activ(two).x1 - nmos_activ(one).x1 == pitch


def test_series_gates_keep_poly_space_and_act_c_past_the_last_gate():
    template = Template(RULES)
    drawing = draw_plan(template, "SERIES", Plan([Diff("VSS", "VDD"), Gate("A", "A"), Diff("~", "~"), Gate("B", "B"),
                                                  Diff("~", "~")], 500, 500))
    first, second = max(drawing.on("GatPoly", "A"), key=lambda box: box.height), max(drawing.on("GatPoly", "B"), key=lambda box: box.height)
    assert second.x0 - first.x1 == nm("Gat.b")
    assert nmos_activ(drawing).x1 == second.x1 + nm("Act.c")


def test_three_tracks_lower_the_nmos_and_raise_the_pmos():
    template = Template(RULES)
    one = draw_plan(template, "ONE", Plan([Diff("Y", "Y"), Gate("A", "A"), Diff("VSS", "VDD")], 500, 500))
    three = draw_plan(template, "THREE", Plan([Diff("Y", "Y"), Gate("A", "A"), Diff("VSS", "VDD")], 500, 500, channel=3))
    pmos = [box for box in three.on("Activ") if box.y0 >= WELL_EDGE]
    assert nmos_activ(one).y1 == WELL_EDGE - nm("NW.d")
    assert nmos_activ(three).y1 < nmos_activ(one).y1
    assert pmos[0].y0 > WELL_EDGE + nm("NW.c")


def test_contact_sits_on_the_pin_grid_with_poly_back_to_its_gate():
    drawing = draw("INV_X1")
    (pin,) = [pin for pin in drawing.pins if pin.net == "A"]
    centre = (pin.box.x0 + pin.box.x1) // 2
    assert (centre - SITE // 2) % SITE == 0
    bar = [box for box in drawing.on("GatPoly", "A") if box.height == nm("Gat.a")]
    assert bar and bar[0].x0 == gate(drawing).x0 and bar[0].x1 >= centre


def test_poly_bus_joins_every_tied_gate_under_the_rail():
    drawing = draw("PGEN_DE")
    (bus,) = [box for box in drawing.on("GatPoly", "CLK") if box.height == nm("Gat.a") and box.y1 < WELL_EDGE]
    assert bus.y0 == nm("Gat.b") // 2
    tied = [box for box in drawing.on("GatPoly", "CLK") if box.height > WELL_EDGE]
    assert len(tied) == 3
    assert all(box.y0 <= bus.y0 and bus.x0 <= box.x0 and box.x1 <= bus.x1 for box in tied)


# plans that cannot be drawn
def crossing_plan():
    return Plan([Diff("a", "a", n_to="lo", p_to="hi"), Gate("c", "c"), Diff("b", "b", strap=True), Gate("a", "a", at=("lo",)),
                 Diff("VSS", "VDD")], 500, 500, channel=3)


def test_a_wire_crossed_by_another_net_fails():
    with pytest.raises(ItsyError, match="crosses the a wire"):
        draw_plan(Template(RULES), "CROSSED", crossing_plan())


def test_a_contact_without_its_gate_fails():
    with pytest.raises(ItsyError, match="no gate of that net"):
        draw_plan(Template(RULES), "LOST", Plan([Diff("Y", "Y"), Contact("A"), Gate("A", "A"), Diff("VSS", "VDD")], 500, 500))


def test_a_gate_without_diffusion_on_one_side_fails():
    with pytest.raises(ItsyError, match="no diffusion"):
        draw_plan(Template(RULES), "OPEN", Plan([Gate("A", "A"), Diff("VSS", "VDD")], 500, 500))


def test_two_widths_for_one_island_fail():
    with pytest.raises(ItsyError, match="two widths"):
        draw_plan(Template(RULES), "WIDE", Plan([Diff("Y", "Y", width_n=500), Gate("A", "A"), Diff("VSS", "VDD", width_n=600)], 500, 500))


def test_an_unknown_track_fails():
    with pytest.raises(ItsyError, match="no track 'mid'"):
        draw_plan(Template(RULES), "TRACK", Plan([Diff("Y", "Y"), Gate("A", "A", at=("mid",)), Diff("VSS", "VDD")], 500, 500, channel=2))


def test_a_pin_pad_without_room_for_its_area_fails():
    rules = RULES.replaced(M1_d=2.0)
    with pytest.raises(ItsyError, match="M1.d|no room"):
        draw("INV_X1", rules)


# views from the device list and the drawing
@pytest.mark.parametrize("name", CELLS)
def test_cdl_names_every_device_and_the_ports_in_order(name):
    module = library.get(name)
    spec, devices = module.SPEC, module.devices()
    lines = cdl_text(spec, devices).splitlines()
    assert lines[0].startswith("*")
    (subckt,) = [line for line in lines if line.startswith(".SUBCKT")]
    words = subckt.split()
    assert words[1] == name
    assert words[2:] == [*spec.inputs, *spec.outputs, "VDD", "VSS"]
    cards = {line.split()[0]: line.split() for line in lines if line and line[0] in "MmXx"}
    assert sorted(cards) == sorted(device.name for device in devices)
    for device in devices:
        card = cards[device.name]
        assert card[1:6] == [device.drain, device.gate, device.source, device.body, device.kind]
        values = dict(field.split("=") for field in card[6:])
        assert float(values["w"].rstrip("u")) == pytest.approx(device.width, abs=1e-9)
        assert float(values["l"].rstrip("u")) == pytest.approx(device.length, abs=1e-9)
    assert lines[-1] == ".ENDS"


def test_cdl_follows_the_width_parameters():
    module = library.get("INV_X1")
    text = cdl_text(module.SPEC, module.devices(width_n=0.9, width_p=0.8))
    assert "MN0 Y A VSS VSS sg13_lv_nmos w=0.9u l=0.13u" in text
    assert "MP0 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u" in text


def as_tuple(box):
    return (box.x0, box.y0, box.x1, box.y1)


def parse_lef(text):
    size, sites, pins, obs = None, [], {}, []
    section = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "SITE" and section is None and len(words) == 2 and line.startswith("  "):
            sites.append(words[1])
        elif words[0] == "PIN":
            section = pins.setdefault(words[1], [])
        elif words[0] == "OBS":
            section = obs
        elif words[0] == "END" and (len(words) == 1 and section is obs or len(words) == 2 and words[1] in pins):
            section = None
        elif words[0] == "RECT":
            section.append(tuple(round(float(value) * 1000) for value in words[1:5]))
    return size, sites, pins, obs


@pytest.mark.parametrize("name", CELLS)
def test_lef_pins_are_the_drawn_metal1(name):
    module = library.get(name)
    drawing = draw(name)
    size, sites, pins, obs = parse_lef(cell_lef(module.SPEC, drawing, module.devices()))
    assert size == (drawing.width / 1000, HEIGHT / 1000)
    assert sites == ["itsy_site"]
    assert list(pins) == list(module.SPEC.ports)
    for port in module.SPEC.ports:
        assert sorted(pins[port]) == sorted(as_tuple(box) for box in drawing.on("Metal1", port))
    rest = [as_tuple(box) for layer, box, net in drawing.shapes if layer == "Metal1" and net not in module.SPEC.ports]
    assert sorted(obs) == sorted(rest)


def test_lef_obstructs_metal1_of_internal_nets():
    module = library.get("INV_X1")
    drawing = draw("INV_X1")
    drawing.add("Metal1", Box(1000, 1000, 1200, 1200), "internal")
    _, _, pins, obs = parse_lef(cell_lef(module.SPEC, drawing, module.devices()))
    assert obs == [(1000, 1000, 1200, 1200)]
    assert all((1000, 1000, 1200, 1200) not in rects for rects in pins.values())


# GDS
@pytest.mark.parametrize("name", CELLS)
def test_gds_is_the_same_byte_for_byte(name, tmp_path):
    first, second = tmp_path / "first.gds", tmp_path / "second.gds"
    draw(name).write_gds(first)
    draw(name).write_gds(second)
    assert first.read_bytes() == second.read_bytes()


@pytest.mark.parametrize("name", CELLS)
def test_gds_labels_every_port_on_metal1(name, tmp_path):
    path = tmp_path / f"{name}.gds"
    draw(name).write_gds(path)
    (cell,) = gdstk.read_gds(str(path)).top_level()
    assert cell.name == name
    labels = sorted(label.text for label in cell.labels if (label.layer, label.texttype) == (8, 25))
    assert labels == sorted(library.get(name).SPEC.ports)


# split gates
def test_short_split_gate_grows_into_the_channel_to_gate_area():
    plan = Plan([Diff("Y", "Y"), Gate("A", "B"), Diff("VSS", "VDD")], 300, 300)
    drawing = draw_plan(Template(RULES), "SPLIT", plan)
    lower, upper = drawing.on("GatPoly", "A")[0], drawing.on("GatPoly", "B")[0]
    need = round(RULES["Gat.e"] * 1e6)
    assert lower.width * lower.height >= need > lower.width * (300 + 2 * nm("Gat.c"))
    assert lower.y0 == WELL_EDGE - nm("NW.d") - 300 - nm("Gat.c")
    assert upper.y1 == WELL_EDGE + nm("NW.c") + 300 + nm("Gat.c")
    assert gap(lower, upper) >= nm("Gat.b")


def test_tie_drives_each_output_from_a_drain_whose_gate_is_the_other_output():
    devices = library.get("TIE").devices()
    assert not [device.name for device in devices if device.gate in ("VDD", "VSS")]
    for output, other, rail in (("HI", "LO", "VDD"), ("LO", "HI", "VSS")):
        (driver,) = [device for device in devices if output in (device.drain, device.source)]
        assert (driver.drain, driver.gate, driver.source) == (output, other, rail)


def test_inv_x4_draws_even_finger_counts_and_refuses_odd_ones():
    assert draw("INV_X4", fingers=2).width < draw("INV_X4").width < draw("INV_X4", fingers=6).width
    for odd in (1, 3):
        with pytest.raises(ItsyError, match=f"INV_X4: fingers must be an even count of two or more, not {odd}"):
            draw("INV_X4", fingers=odd)
    with pytest.raises(ItsyError, match="INV_X4: fingers must be an even count of two or more, not 3"):
        library.get("INV_X4").devices(fingers=3)


# pulse generators

def switch_levels(devices, inputs):
    """The level of every net that a device list drives, from its input levels, at switch level: a net is 0 where
    conducting NMOS join it to VSS and 1 where conducting PMOS join it to VDD. Nets are settled in turn until none
    moves, so a chain is followed to its end."""
    levels = {"VSS": 0, "VDD": 1} | inputs
    while True:
        found = {}
        for rail, kind, on in (("VSS", "sg13_lv_nmos", 1), ("VDD", "sg13_lv_pmos", 0)):
            reached, grown = {rail}, True
            while grown:
                grown = False
                for device in devices:
                    if device.kind == kind and levels.get(device.gate) == on and len({device.drain, device.source} & reached) == 1:
                        reached |= {device.drain, device.source}
                        grown = True
            for net in reached - {rail}:
                assert net not in found, f"{net} is driven to both rails"
                found[net] = levels[rail]
        if all(levels.get(net) == level for net, level in found.items()):
            return levels
        levels |= found


def test_pgen_se_makes_p_the_and_of_clk_and_clkd_b():
    devices = library.get("PGEN_SE").devices()
    for clk in (0, 1):
        # at rest CLKD_B is the inverse of CLK, and P is low
        assert switch_levels(devices, {"CLK": clk})["P"] == 0
    gate = [device for device in devices if device.name.startswith(("MNA", "MPA"))]
    for clk, clkd_b in ((0, 0), (0, 1), (1, 0), (1, 1)):
        # the NAND alone, with CLKD_B held where a CLK edge leaves it for one chain delay
        levels = switch_levels(gate + [device for device in devices if device.name[:3] in ("MNB", "MPB", "MNC", "MPC", "MND", "MPD")],
                               {"CLK": clk, f"c{library.get('PGEN_SE').DEFAULTS['stages']}": clkd_b})
        assert levels["x"] == 1 - (clk & clkd_b) and levels["P"] == clk & clkd_b


def test_pgen_se_shares_the_chain_and_output_stages_of_pgen_de():
    single = library.get("PGEN_SE").devices()
    dual = library.get("PGEN_DE").devices(stages=library.get("PGEN_SE").DEFAULTS["stages"])
    shared = ("MNI", "MPI", "MNB", "MPB", "MNC", "MPC", "MND", "MPD")
    assert [device for device in single if device.name.startswith(shared)] == [device for device in dual if device.name.startswith(shared)]
    assert sorted(device.name for device in single if not device.name.startswith(shared)) == ["MNA1", "MNA2", "MPA1", "MPA2"]
    (series,) = [device for device in single if device.name == "MNA2"]
    assert (series.drain, series.gate, series.source) == ("x", "CLK", "n1")


@pytest.mark.parametrize("stages", [3, 5, 9])
def test_pgen_se_takes_any_odd_chain(stages):
    devices = library.get("PGEN_SE").devices(stages=stages)
    chain = [device for device in devices if device.name.startswith("MNI")]
    assert len(chain) == stages and chain[-1].drain == f"c{stages}"
    assert {device.gate for device in devices if device.name in ("MNA1", "MPA1")} == {f"c{stages}"}
    assert switch_levels(devices, {"CLK": 1})["P"] == 0
    assert draw("PGEN_SE", stages=stages).width < draw("PGEN_SE", stages=stages + 2).width


@pytest.mark.parametrize("name", ["PGEN_DE", "PGEN_SE"])
@pytest.mark.parametrize("stages", [1, 2, 4, 8])
def test_pulse_generators_refuse_an_even_or_short_chain(name, stages):
    module = library.get(name)
    for make in (module.devices, module.plan, lambda **size: draw(name, **size)):
        with pytest.raises(ItsyError, match=f"{name}: the delay chain needs an odd number of stages, three or more, not {stages}"):
            make(stages=stages)


def test_pgen_se_refuses_a_size_it_does_not_have():
    with pytest.raises(ItsyError, match="PGEN_SE: no size named stage"):
        library.get("PGEN_SE").devices(stage=7)
    with pytest.raises(ItsyError, match="PGEN_SE: no size named nand_n"):
        library.get("PGEN_SE").plan(nand_n=0.5)


def test_pgen_se_carries_clk_on_the_bus_and_clkd_b_on_the_middle_track():
    drawing = draw("PGEN_SE")
    (bus,) = [box for box in drawing.on("GatPoly", "CLK") if box.height == nm("Gat.a") and box.y1 < WELL_EDGE]
    tied = [box for box in drawing.on("GatPoly", "CLK") if box.height > WELL_EDGE]
    # the first inverter of the chain and the NAND
    assert len(tied) == 2
    assert all(box.y0 <= bus.y0 and bus.x0 <= box.x0 and box.x1 <= bus.x1 for box in tied)
    stages = library.get("PGEN_SE").DEFAULTS["stages"]
    assert not [box for box in drawing.on("GatPoly", f"c{stages}") if box.y0 > WELL_EDGE and box.height == nm("Gat.a")]
    assert draw("PGEN_SE").width < draw("PGEN_DE", stages=stages).width
