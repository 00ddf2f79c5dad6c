import pytest

from itsy import ItsyError
from itsy import cells as library
from itsy.char import clocked, sequence, spice
from itsy.layout import Box
from itsy.layout.plan import Diff, Gate, Jumper, Pin, Plan, _bridge, draw_plan
from itsy.layout.template import WELL_EDGE, Template
from itsy.tech import load_rules
from itsy.views import liberty, verilog

RULES = load_rules()
BITS = 4


def draw(name, **params):
    return library.get(name).draw(Template(RULES), **params)


def nm(key):
    return RULES.nm(key)


# layout

@pytest.fixture(scope="module")
def bank():
    return draw("EPTSPC4_X1")


def test_four_bits_are_narrower_than_four_single_latches(bank):
    assert bank.width < 4 * draw("EPTSPC_X1").width


def test_each_jumper_stays_in_the_channel_clear_of_both_rows(bank):
    activ = bank.on("Activ")
    nmos_top = max(box.y1 for box in activ if box.y1 <= WELL_EDGE)
    pmos_bottom = min(box.y0 for box in activ if box.y0 >= WELL_EDGE)
    for net in [*(f"x{bit}" for bit in range(BITS)), *(f"Q{bit}" for bit in range(BITS))]:
        jumpers = [box for box in bank.on("GatPoly", net) if not any(box.x0 < other.x1 and other.x0 < box.x1 and box.y0 < other.y1
                                                                      and other.y0 < box.y1 for other in activ)]
        assert jumpers, net
        assert all(nmos_top + nm("Gat.d") <= box.y0 and box.y1 <= pmos_bottom - nm("Gat.d") for box in jumpers), net


def test_p_runs_on_one_metal1_wire_over_every_bit(bank):
    gates = [box for box in bank.on("GatPoly", "P") if box.y0 < WELL_EDGE]
    wires = [box for box in bank.on("Metal1", "P") if box.x0 <= min(box.x0 for box in gates)
             and box.x1 >= max(box.x1 for box in gates)]
    assert len(gates) == 2 * BITS and wires


def test_every_bit_has_its_ten_devices():
    devices = library.get("EPTSPC4_X1").devices()
    assert len(devices) == 10 * BITS
    for bit in range(BITS):
        assert sum(device.gate == f"D{bit}" for device in devices) == 2
        assert sum(device.drain == f"Q{bit}" for device in devices) == 2
    assert sum(device.gate == "P" for device in devices) == 2 * BITS


def test_a_jumper_on_one_track_fails():
    plan = Plan([Diff("a", "a", n_to="lo", p_to="hi"), Jumper("a", ("lo",)), Gate("b", "b"), Diff("VSS", "VDD")], 500, 500, channel=3)
    with pytest.raises(ItsyError, match="needs two tracks"):
        draw_plan(Template(RULES), "ONE", plan)


class Shapes:
    def __init__(self, shapes):
        self.shapes = list(shapes)

    def add(self, layer, box, net=None):
        self.shapes.append((layer, box, net))


PAD = Box(1000, 1000, 1290, 1210)


@pytest.mark.parametrize("other, bridged", [
    (Box(550, 1000, 950, 1160), Box(950, 1000, 1000, 1160)),  # 50 nm to the left
    (Box(1290 + 170, 900, 1800, 1100), Box(1290, 1000, 1460, 1100)),  # 170 nm to the right, just under M1.b
    (Box(1290 + 180, 900, 1800, 1100), None),  # exactly M1.b
    (Box(1100, 1210 + 60, 1200, 1600), Box(1100, 1210, 1200, 1270)),  # above
    (Box(900, 1000, 1100, 1100), None),  # touching
])
def test_a_pad_within_m1b_of_its_own_metal_is_bridged(other, bridged):
    drawing = Shapes([("Metal1", PAD, "A"), ("Metal1", other, "A")])
    _bridge(Template(RULES), drawing, "A", PAD)
    added = drawing.shapes[2:]
    assert added == ([("Metal1", bridged, "A")] if bridged else [])


def test_a_gap_that_the_net_already_covers_or_another_nets_metal_is_not_bridged():
    other, cover = Box(550, 1000, 950, 1160), Box(900, 950, 1050, 1200)
    drawing = Shapes([("Metal1", PAD, "A"), ("Metal1", other, "A"), ("Metal1", cover, "A")])
    _bridge(Template(RULES), drawing, "A", PAD)
    assert len(drawing.shapes) == 3
    drawing = Shapes([("Metal1", PAD, "A"), ("Metal1", other, "B")])
    _bridge(Template(RULES), drawing, "A", PAD)
    assert len(drawing.shapes) == 2


# characterisation of one bit

SPEC = library.get("EPTSPC4_X1").SPEC


def test_the_bit_farthest_from_the_p_pin_is_characterised():
    kind = clocked.kind_of(SPEC)
    assert (kind.data, kind.clock, kind.output) == ("D1", "P", "Q1")
    import dataclasses
    lost = dataclasses.replace(SPEC, storage=dict(SPEC.storage, data_in="D7"))
    with pytest.raises(ItsyError, match="0 bits take D7"):
        clocked.kind_of(lost)


def test_leakage_states_name_every_pin_with_the_other_bits_at_zero():
    states = clocked.leakage_states(SPEC, clocked.kind_of(SPEC))
    assert len(states) == 6
    for when, _, stored in states:
        terms = when.split("&")
        assert {term.lstrip("!") for term in terms} == {*SPEC.inputs, *SPEC.outputs}
        assert {f"!D{bit}" for bit in (0, 2, 3)} | {f"!Q{bit}" for bit in (0, 2, 3)} <= set(terms)
        assert ("Q1" if stored else "!Q1") in terms


def table(value):
    return liberty.Table((0.01, 0.1), (0.001, 0.01), ((value, value), (value, value)))


def test_every_bit_takes_the_tables_of_the_one_characterised():
    data = liberty.Pin("D1", "input", capacitance=0.001)
    clock = liberty.Pin("P", "input", capacitance=0.004, clock=True)
    output = liberty.Pin("Q1", "output", "IQ1")
    output.timing = [liberty.Timing("D1", "positive_unate", table(0.2), table(0.03), table(0.21), table(0.02)),
                     liberty.Timing("P", "non_unate", table(0.15), table(0.03), table(0.18), table(0.02), "rising_edge")]
    output.internal_power = [liberty.Power("D1", table(1.0), table(2.0)), liberty.Power("P", table(3.0), table(4.0))]
    pins = {pin.name: pin for pin in clocked.bank_pins(SPEC, clocked.kind_of(SPEC), data, clock, output)}
    assert set(pins) == {*SPEC.inputs, *SPEC.outputs}
    for bit in range(BITS):
        copy = pins[f"Q{bit}"]
        assert copy.function == f"IQ{bit}"
        assert [timing.related_pin for timing in copy.timing] == [f"D{bit}", "P"]
        assert [power.related_pin for power in copy.internal_power] == [f"D{bit}", "P"]
        assert copy.timing[0].cell_rise == table(0.2)
        assert pins[f"D{bit}"].capacitance == 0.001
    assert output.timing[0].related_pin == "D1"


def bank_cell():
    pins = []
    for bit in range(BITS):
        pins.append(liberty.Pin(f"D{bit}", "input", capacitance=0.001))
    pins.append(liberty.Pin("P", "input", capacitance=0.004, clock=True))
    for bit in range(BITS):
        pin = liberty.Pin(f"Q{bit}", "output", f"IQ{bit}")
        pin.timing = [liberty.Timing(f"D{bit}", "positive_unate", table(0.2), table(0.03), table(0.21), table(0.02)),
                      liberty.Timing("P", "non_unate", table(0.15), table(0.03), table(0.18), table(0.02), "rising_edge")]
        pins.append(pin)
    storages = [{"group": "latch", "states": (f"IQ{bit}", f"IQN{bit}"), "enable": "P", "data_in": f"D{bit}"} for bit in range(BITS)]
    return liberty.Cell("EPTSPC4_X1", 60.0, "logic", {"": 1.0}, pins, None, storages)


def library_of(cell):
    return liberty.Library("itsy_test", 1.2, 25, (0.01, 0.1), (0.001, 0.01), [cell])


def test_a_bank_of_latches_is_written_and_read_back_bit_by_bit():
    text = liberty.text(library_of(bank_cell()))
    assert text.count("    latch (IQ") == BITS
    (cell,) = liberty.load_text(text, "bank.lib").cells
    assert cell.storage is None
    assert [storage["data_in"] for storage in cell.bank] == [f"D{bit}" for bit in range(BITS)]


def test_a_bank_whose_bits_share_a_state_is_refused():
    text = liberty.text(library_of(bank_cell())).replace("latch (IQ1, IQN1)", "latch (IQ0, IQN1)")
    with pytest.raises(ItsyError, match="with states in common"):
        liberty.load_text(text, "shared.lib")


def test_each_output_path_names_its_own_bits_data():
    cell = bank_cell()
    for bit in range(BITS):
        pin = cell.pins[BITS + 1 + bit]
        assert verilog._path(cell, pin, pin.timing[1]) == f"(posedge P => (Q{bit} +: D{bit}))"
    lost = cell.pins[BITS + 1]
    lost.function = "IQ9"
    with pytest.raises(ItsyError, match="0 storage groups hold the state IQ9"):
        verilog._path(cell, lost, lost.timing[1])


# a run stopped on "Timestep too small"

class Session:
    def __init__(self, answers):
        self.answers, self.asked = list(answers), []

    def ask(self, commands, names, may_fail=()):
        self.asked.append(commands)
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer


RUN = sequence.Run({}, {}, 1e-9, [])
SMALL = ItsyError("x.log, block 1: ngspice reported 'doAnalyses: TRAN:  Timestep too small; time = 7.1e-10'")


def test_a_run_stopped_on_a_small_timestep_is_tried_once_more_with_a_tighter_reltol():
    session = Session([SMALL, {"tq": 1.0}])
    corner = spice.corner("typ_1p20V_25C")
    assert sequence.measure(session, RUN, corner) == {"tq": 1.0}
    first, second = session.asked
    assert second == ["option reltol=0.0001", *first, "option reltol=0.001"]


def test_a_second_small_timestep_or_another_error_fails():
    corner = spice.corner("typ_1p20V_25C")
    with pytest.raises(ItsyError, match="Timestep too small"):
        sequence.measure(Session([SMALL, SMALL]), RUN, corner)
    other = Session([ItsyError("x.log, block 1: the measure tq failed")])
    with pytest.raises(ItsyError, match="the measure tq failed"):
        sequence.measure(other, RUN, corner)
    assert len(other.asked) == 1


def test_a_session_takes_the_next_block_after_a_failed_one(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* session\nv1 a 0 pwl(0 0 1n 1)\nr1 a 0 1k\n.end\n")
    with spice.Session(deck) as session:
        with pytest.raises(ItsyError, match="ngspice reported"):
            session.ask(["print v(nokit)", "echo half = 2"], ["half"])
        assert session.ask(["tran 1p 2n", "meas tran half when v(a)=0.5 rise=1"], ["half"])["half"] == pytest.approx(0.5e-9, rel=1e-3)


# a step in an island's width

def stepped(step_n):
    return Plan([Diff("a", "a", n_to="lo", p_to="hi"), Gate("b", "b", at=("mid",)), Pin("b"), Diff("VSS", "VDD", step_n=step_n),
                 Gate("a", "a", at=("lo", "hi")), Diff("c", "c", strap=True)], 560, 550, channel=3)


@pytest.mark.parametrize("narrower", [True, False])
def test_a_step_keeps_act_c_past_the_wide_gate_and_gat_d_from_the_narrow_one(narrower):
    drawing = draw_plan(Template(RULES), "STEP", stepped(420 if narrower else 700))
    nmos = sorted((box for box in drawing.on("Activ") if box.y1 <= WELL_EDGE), key=lambda box: box.x0)
    assert len(nmos) == 2 and nmos[0].x1 == nmos[1].x0 and nmos[0].y1 == nmos[1].y1
    wide, narrow = (nmos[0], nmos[1]) if narrower else (nmos[1], nmos[0])
    assert narrow.height == (420 if narrower else 560) and wide.height == (560 if narrower else 700)
    gates = sorted((box for net in ("a", "b") for box in drawing.on("GatPoly", net) if box.y0 < wide.y0), key=lambda box: box.x0)
    wide_gate, narrow_gate = (gates[0], gates[1]) if narrower else (gates[1], gates[0])
    assert abs((wide.x1 if narrower else wide.x0) - (wide_gate.x1 if narrower else wide_gate.x0)) >= nm("Act.c")
    assert (narrow_gate.x0 - wide.x1 if narrower else wide.x0 - narrow_gate.x1) >= nm("Gat.d")


def test_eptspc4_steps_down_to_its_output_nmos(bank):
    heights = {box.height for box in bank.on("Activ") if box.y1 <= WELL_EDGE}
    assert heights == {560, 420}


def test_a_step_with_no_room_for_its_rules_fails():
    rules = RULES.replaced(Act_c=0.40)
    with pytest.raises(ItsyError, match="leaves no room for Act.c and Gat.d"):
        draw_plan(Template(rules), "TIGHT", stepped(420))


# a setup raised where no hold keeps the bit

@pytest.mark.parametrize("threshold", [1, 2, 37, 64, 65, 1000])
def test_least_above_finds_the_least_passing_value(threshold):
    calls = []

    def passes(ps):
        calls.append(ps)
        return ps >= 78 + threshold

    assert clocked.least_above(passes, 78) == 78 + threshold
    assert len(calls) <= 2 * threshold.bit_length() + 2


def test_a_window_with_no_hold_raises_its_setup_and_searches_again(monkeypatch):
    arrival = {(0, 0): 78, (0, 1): 80}
    raised = []

    class Probe:
        def __init__(self, *args):
            self.arrival = args[7]
            self.failed = False

        def point_at(self, point, data_slew, clock_slew):
            return point

        def later_arrival(self, point, data_slew, clock_slew):
            raised.append(point)
            self.arrival[point] += 12

    def searched(judges_at, slews, start, previous=None):
        for point in ((0, 0), (0, 1)):
            if judges_at(*point) == (0, 1) and arrival[0, 1] < 90:
                raise clocked.NotTaken((0, 1), "not taken")
        return {point: 5 for point in arrival}

    monkeypatch.setattr(clocked, "WindowProbe", Probe)
    monkeypatch.setattr(clocked, "searched_table", searched)
    found = clocked.window_table(None, "latch", None, None, 0.001, None, "here", arrival, None, slews=(0.01, 0.1))
    assert found == {(0, 0): 5, (0, 1): 5}
    assert raised == [(0, 1)] and arrival == {(0, 0): 78, (0, 1): 92}
