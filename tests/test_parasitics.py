from pathlib import Path

import pytest

from itsy import ItsyError, spef
from itsy.bench import decks

CASES = Path(__file__).parent / "cases" / "block"
SMALL = (CASES / "pulse_small.spef").read_text()


def nets_of(text):
    return spef.parse(text, "case.spef")


def star(latches=32, extra=""):
    """A pulse net with each latch on its own 10 ohm branch from one node, and 1 fF at every latch pin."""
    names = ["*1 pulse", "*2 pulse_gen", *(f"*{3 + bit} latch_{bit}" for bit in range(latches))]
    pins = ["*I *2:P O *D PGEN_DE", *(f"*I *{3 + bit}:P I *D EPTSPC_X1" for bit in range(latches))]
    caps = [f"{1 + bit} *{3 + bit}:P 0.001" for bit in range(latches)]
    resistors = ["1 *2:P *1:1 5", *(f"{2 + bit} *1:1 *{3 + bit}:P 10" for bit in range(latches))]
    return "\n".join(["*SPEF \"ieee 1481-1999\"", "*DELIMITER :", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*NAME_MAP", *names, extra,
                      f"*D_NET *1 {0.001 * latches:g}", "*CONN", *pins, "*CAP", *caps, "*RES", *resistors, "*END", ""])


# reading

def test_small_case_totals():
    nets = nets_of(SMALL)
    pulse = nets["pulse"]
    assert pulse.capacitance == pytest.approx(4e-15) and pulse.total == pytest.approx(4e-15)
    assert pulse.resistance == pytest.approx(180)
    assert [(pin.instance, pin.pin, pin.direction, pin.cell) for pin in pulse.pins] == [
        ("pulse_gen", "P", "O", "PGEN_DE"), ("latch_0", "P", "I", "EPTSPC_X1"), ("latch_1", "P", "I", "EPTSPC_X1")]
    assert ("pulse:1", "Q[0]", pytest.approx(0.5e-15)) in pulse.capacitors
    assert nets["Q[0]"].ports == ["Q[0]"] and nets["Q[0]"].capacitors == [("Q[0]", "pulse:1", pytest.approx(0.5e-15))]


def test_units_are_converted():
    text = SMALL.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    pulse = nets_of(text)["pulse"]
    assert pulse.capacitance == pytest.approx(4e-18) and pulse.resistance == pytest.approx(180e3)


def test_garbled_file_fails():
    with pytest.raises(ItsyError, match=r"garbled.spef:41: '\*1:1' is not a number"):
        spef.read(CASES / "garbled.spef")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ItsyError, match="cannot read .*none.spef.*run make block"):
        spef.read(tmp_path / "none.spef")


@pytest.mark.parametrize("old, new, message", [
    ("*SPEF", "SPEF", "not a SPEF file"),
    ("*C_UNIT 1 PF\n", "", r"a D_NET before \*C_UNIT"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM", "no unit that this reader knows"),
    ("*D_NET *1 0.004", "*D_NET *1 0.0041", "add up to 4.0000 fF, and its D_NET line gives 4.1000 fF"),
    ("2 *1:1 0.001", "2 *1:1 0.00x1", "'0.00x1' is not a number"),
    ("2 *1:1 0.001", "2 *1:1 -0.001", "not a finite value of zero or more"),
    ("1 *3:P *1:1 20", "1 *3:P *9:1 20", r"\*9 is not in the NAME_MAP"),
    ("*I *4:P I *D EPTSPC_X1", "*I *4:P I", "needs an instance, a pin and a cell"),
    ("5 Q[0] *1:1 0.0005", "5 Q[0] *2 0.0005", "needs one node of its own, and has Q.0. and Q.0."),
    ("3 *1:1 *5:P 60\n*END", "3 *1:1 *5:P 60", "has no \\*END"),
    ("*RES\n1 *3:P", "*R_NET\n1 *3:P", "unreadable line '\\*R_NET'"),
])
def test_garbled_text_fails(old, new, message):
    assert old in SMALL
    with pytest.raises(ItsyError, match=message):
        nets_of(SMALL.replace(old, new, 1))


def test_a_net_given_twice_fails():
    with pytest.raises(ItsyError, match="a second D_NET pulse"):
        nets_of(SMALL + SMALL[SMALL.index("*D_NET *1"):])


# the pulse net

def test_pulse_net_of_the_small_case():
    network = spef.pulse_net(nets_of(SMALL), "pulse", 2, 0.0)
    assert network.driver.instance == "pulse_gen"
    assert [pin.instance for pin in network.latches] == ["latch_0", "latch_1"]


def test_missing_pulse_net_fails():
    with pytest.raises(ItsyError, match="no net pulse"):
        spef.pulse_net(nets_of(SMALL.replace("*1 pulse", "*1 other")), "pulse", 2, 0.0)


def test_32_latches_pass_and_one_short_fails():
    assert len(spef.pulse_net(nets_of(star()), "pulse", 32, 0.0).latches) == 32
    with pytest.raises(ItsyError, match=r"joins 31 EPTSPC_X1 P \(I\), 1 PGEN_DE P \(O\), where it should join one PGEN_DE P "
                                        r"\(O\) and 32 EPTSPC_X1 P \(I\) only"):
        spef.pulse_net(nets_of(star(31)), "pulse", 32, 0.0)
    with pytest.raises(ItsyError, match="33 EPTSPC_X1 P"):
        spef.pulse_net(nets_of(star(33)), "pulse", 32, 0.0)


@pytest.mark.parametrize("change, found", [
    (lambda text: text.replace("*9:P", "*9:A").replace("*9:A I *D EPTSPC_X1", "*9:A I *D INV_X1"),
     r"31 EPTSPC_X1 P \(I\), 1 INV_X1 A \(I\), 1 PGEN_DE P \(O\)"),
    (lambda text: text.replace("*2:P O *D PGEN_DE", "*2:P I *D PGEN_DE"), r"32 EPTSPC_X1 P \(I\), 1 PGEN_DE P \(I\)"),
    (lambda text: text.replace("*I *2:P O *D PGEN_DE", "*I *2:P O *D PGEN_DE\n*P CLK I"), r"1 PGEN_DE P \(O\) and the ports CLK"),
])
def test_other_pins_on_the_pulse_net_fail(change, found):
    text = change(star())
    assert text != star()
    with pytest.raises(ItsyError, match=found):
        spef.pulse_net(nets_of(text), "pulse", 32, 0.0)


# Elmore delays and the farthest latch

def test_elmore_delays_by_hand():
    """Without pin capacitance: 20 ohm x 3.5 fF to the branch node, then 100 ohm x 0.5 fF to latch_0 and 60 ohm x
    1.5 fF to latch_1. With 2 fF at each pin: 20 x 7.5, then 100 x 2.5 and 60 x 3.5."""
    delays = spef.pulse_net(nets_of(SMALL), "pulse", 2, 0.0).delays
    assert delays["pulse:1"] == pytest.approx(70e-15)
    assert delays["latch_0:P"] == pytest.approx(120e-15) and delays["latch_1:P"] == pytest.approx(160e-15)
    delays = spef.pulse_net(nets_of(SMALL), "pulse", 2, 2e-15).delays
    assert delays["latch_0:P"] == pytest.approx(400e-15) and delays["latch_1:P"] == pytest.approx(360e-15)


def swapped(text):
    """The two latches' capacitors exchanged."""
    return text.replace("3 *4:P 0.0005", "3 *4:P X").replace("4 *5:P 0.0015", "4 *5:P 0.0005").replace("3 *4:P X", "3 *4:P 0.0015")


def listed_the_other_way(text):
    lines = text.split("\n")
    first, second = lines.index("*I *4:P I *D EPTSPC_X1"), lines.index("*I *5:P I *D EPTSPC_X1")
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines)


@pytest.mark.parametrize("order", [lambda text: text, listed_the_other_way])
def test_farthest_latch_has_the_largest_elmore_delay_in_both_orders(order):
    assert spef.pulse_net(nets_of(order(SMALL)), "pulse", 2, 0.0).far.instance == "latch_1"
    assert spef.pulse_net(nets_of(order(swapped(SMALL))), "pulse", 2, 0.0).far.instance == "latch_0"
    # The pin capacitance behind latch_0's larger resistance makes it the farther one.
    assert spef.pulse_net(nets_of(order(SMALL)), "pulse", 2, 2e-15).far.instance == "latch_0"


def test_a_loop_or_an_unreached_node_fails():
    with pytest.raises(ItsyError, match="form a loop"):
        spef.pulse_net(nets_of(SMALL.replace("3 *1:1 *5:P 60", "3 *1:1 *5:P 60\n4 *4:P *5:P 10")), "pulse", 2, 0.0)
    with pytest.raises(ItsyError, match="latch_1:P of pulse cannot be reached from pulse_gen:P"):
        spef.pulse_net(nets_of(SMALL.replace("3 *1:1 *5:P 60\n", "")), "pulse", 2, 0.0)


def test_resistance_from_the_driver():
    network = spef.pulse_net(nets_of(SMALL), "pulse", 2, 0.0)
    found = spef.resistance_from(network.net, network.driver.node)
    assert found["latch_0:P"] == pytest.approx(120) and found["latch_1:P"] == pytest.approx(80)


# SPICE

def test_spice_lines_keep_the_totals_and_ground_the_coupling():
    network = spef.pulse_net(nets_of(SMALL), "pulse", 2, 0.0)
    lines = spef.spice_lines(network.net, {"pulse_gen:P": "p0", "latch_1:P": "pfar"})
    resistors = [line.split() for line in lines if line.startswith("r")]
    capacitors = [line.split() for line in lines if line.startswith("c")]
    assert sum(float(words[3]) for words in resistors) == pytest.approx(180)
    assert sum(float(words[3]) for words in capacitors) == pytest.approx(4e-15)
    assert all(words[2] == "0" for words in capacitors)
    assert resistors[0][1:3] == ["p0", "p_pulse_1"] and resistors[2][1:3] == ["p_pulse_1", "pfar"]


def test_two_nodes_on_one_spice_name_fail():
    network = spef.pulse_net(nets_of(SMALL), "pulse", 2, 0.0)
    with pytest.raises(ItsyError, match="would both be the SPICE node p0"):
        spef.spice_lines(network.net, {"pulse_gen:P": "p0", "latch_1:P": "p0"})


def test_bench_circuit_puts_its_latch_at_the_far_end_right_after_the_generator():
    """The generator and the bench's latch are instanced first, so that their mismatch draws do not hang on the
    further latches."""
    network = spef.pulse_net(nets_of(SMALL), "pulse", 2, 0.0)
    lines = decks.pulse_net(network, ["CLK", "P", "VDD", "VSS"], ["D", "P", "Q", "VDD", "VSS"])
    latches = [line.split() for line in lines if line.endswith("EPTSPC_X1")]
    assert lines[:2] == ["xpgen clk p0 vdd 0 PGEN_DE", f"xlatch_1 d {decks.FAR} q vdd 0 EPTSPC_X1"]
    assert latches == [["xlatch_1", "d", decks.FAR, "q", "vdd", "0", "EPTSPC_X1"],
                       ["xlatch_0", "vdd", "p_latch_0_P", "q_latch_0", "vdd", "0", "EPTSPC_X1"]]
    assert lines[-1] == "cq q 0 3e-15"


def test_further_latches_alternate_nearest_first():
    network = spef.pulse_net(nets_of(star(32).replace("17 *1:1 *18:P 10", "17 *1:1 *18:P 50")), "pulse", 32, 0.0)
    lines = decks.pulse_net(network, ["CLK", "P", "VDD", "VSS"], ["D", "P", "Q", "VDD", "VSS"])
    latches = [line.split() for line in lines if line.endswith("EPTSPC_X1")]
    assert latches[0][:3] == ["xlatch_15", "d", decks.FAR]
    assert [latch[1] for latch in latches[1:]] == ["vdd", "0"] * 15 + ["vdd"]
    assert [latch[0] for latch in latches[1:4]] == ["xlatch_0", "xlatch_10", "xlatch_11"]


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 PF\n*C_UNIT 1 FF", r"'\*C_UNIT 1 FF' after a first \*C_UNIT"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM\n*R_UNIT 1 OHM", r"'\*R_UNIT 1 OHM' after a first \*R_UNIT"),
    ("*D_NET *1 0.004", "*C_UNIT 1 FF\n*D_NET *1 0.004", r"'\*C_UNIT 1 FF' after a D_NET"),
    ("*D_NET *1 0.004", "*R_UNIT 1 KOHM\n*D_NET *1 0.004", r"'\*R_UNIT 1 KOHM' after a D_NET"),
    ("*C_UNIT 1 PF", "*C_UNIT 0 PF", r"'\*C_UNIT 0 PF' makes every value zero"),
    ("*R_UNIT 1 OHM", "*R_UNIT 0 OHM", r"'\*R_UNIT 0 OHM' makes every value zero"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 F", r"'\*C_UNIT 1 F' gives no unit"),
    ("*C_UNIT 1 PF", "*C_UNIT 1", r"'\*C_UNIT 1' gives no unit"),
    ("*R_UNIT 1 OHM\n", "", r"a D_NET before \*R_UNIT"),
])
def test_units_come_once_each_in_the_header(old, new, message):
    assert old in SMALL
    with pytest.raises(ItsyError, match=f"case.spef:\\d+: {message}"):
        nets_of(SMALL.replace(old, new, 1))


def test_units_scale_every_value():
    pulse = nets_of(SMALL)["pulse"]
    scaled = nets_of(SMALL.replace("*C_UNIT 1 PF", "*C_UNIT 2 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 0.5 KOHM"))["pulse"]
    assert scaled.capacitance == pytest.approx(pulse.capacitance * 2e-3) and scaled.total == pytest.approx(pulse.total * 2e-3)
    assert scaled.resistance == pytest.approx(pulse.resistance * 500)
