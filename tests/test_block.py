import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from itsy import ItsyError, block, cells, results, spef
from itsy.tech import RULES, load_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/block"
COMMITTED = (ROOT / block.NETLIST).read_text()


def faults_of(text):
    return block.pulse_faults(block.parse(text))


def itsy(*args):
    return subprocess.run([sys.executable, "-m", "itsy.cli", *args], cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                          capture_output=True, text=True)


# generator

def test_committed_netlist_is_the_generators():
    assert COMMITTED == block.bank_netlist()
    assert COMMITTED.split("\n")[0] == block.HEADER


def test_bank_has_one_generator_and_32_latches_and_a_rising_edge_slice():
    netlist = block.parse(COMMITTED)
    assert block.cell_counts(netlist) == {"BUF_X2": 1, "INV_X1": 1, "INV_X4": 1, "PGEN_DE": 1, "EPTSPC_X1": 33, "DETSPC_X1": 1,
                                          "TIE": 1, "PGEN_SE": 1, "EPTSPC4_X1": 1}
    assert sorted(netlist.ports) == sorted(["CLK", "STATUS_D", "STATUS_Q", "REV[0]", "REV[1]", *(f"D[{bit}]" for bit in range(32)),
                                            *(f"Q[{bit}]" for bit in range(32)), "EDGE_D", "EDGE_Q",
                                            *(f"NIBBLE_{kind}[{bit}]" for kind in "DQ" for bit in range(4))])
    pulses = {net: [(instance.cell, pin) for instance, pin in pins] for net, pins in netlist.nets().items() if net.endswith("pulse")}
    assert sorted(pulses[block.EDGE_PULSE]) == [("EPTSPC4_X1", "P"), ("EPTSPC_X1", "P"), ("PGEN_SE", "P")]
    assert set(block.cell_counts(netlist)) == set(cells.known()) - {"TAP", "FILL1", "FILL2"}


# pulse nets

def test_bank_pulse_net_holds_only_the_generator_and_latch_enables():
    netlist = block.parse(COMMITTED)
    assert block.pulse_faults(netlist) == []
    pins = netlist.nets()["pulse"]
    assert sorted(f"{instance.cell}.{pin}" for instance, pin in pins) == ["EPTSPC_X1.P"] * 32 + ["PGEN_DE.P"]


def test_buffer_in_the_pulse_net_fails():
    faults = faults_of((CASES / "buffered_pulse.v").read_text())
    assert "pulse net pulse holds pulse_buffer_in.A besides its generator and latch enables" in faults
    assert "pulse net pulse_buffered holds pulse_buffer_out.Y besides its generator and latch enables" in faults
    assert any(fault.startswith("pulse net pulse_buffered has 0 generator outputs") for fault in faults)


def test_buffer_case_fails_the_command():
    result = itsy("pulse-nets", str(CASES / "buffered_pulse.v"))
    assert result.returncode == 2
    assert "4 faults in the pulse nets" in result.stderr
    assert itsy("pulse-nets", block.NETLIST).returncode == 0


def test_one_extra_pin_on_the_pulse_net_fails():
    text = COMMITTED.replace(".A(status_b)", ".A(pulse)")
    assert faults_of(text) == ["pulse net pulse holds status_out.A besides its generator and latch enables"]


def test_pulse_net_on_a_port_fails():
    text = COMMITTED.replace(".D(D[0]), .P(pulse)", ".D(pulse), .P(pulse)")
    assert faults_of(text) == ["pulse net pulse holds latch_0.D besides its generator and latch enables"]
    text = COMMITTED.replace("PGEN_DE pulse_gen (.CLK(clock), .P(pulse))", "PGEN_DE pulse_gen (.CLK(clock), .P(STATUS_Q))")
    text = text.replace(".A(status_b), .Y(STATUS_Q)", ".A(status_b), .Y(pulse)")
    assert "pulse net STATUS_Q holds port STATUS_Q besides its generator and latch enables" in faults_of(text)


def test_latch_clocked_without_a_generator_fails():
    text = COMMITTED.replace(".D(D[5]), .P(pulse)", ".D(D[5]), .P(clock)")
    assert faults_of(text) == ["pulse net clock has 0 generator outputs (clock_in.Y, pulse_gen.CLK, latch_5.P, status_flop.CLK, edge_gen.CLK)",
                               "pulse net clock holds clock_in.Y, pulse_gen.CLK, status_flop.CLK, edge_gen.CLK besides its generator and latch enables"]


def test_generator_without_latches_fails():
    text = COMMITTED.replace(".P(pulse), .Q(", ".P(status_d_b), .Q(")
    faults = faults_of(text)
    assert "pulse net pulse reaches no latch" in faults


# unreadable netlists

@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("endmodule", ""), "no endmodule"),
    (lambda text: text.replace("  wire status_b;\n", ""), "status_b, which is not declared"),
    (lambda text: text.replace("PGEN_DE pulse_gen", "PGEN_XX pulse_gen"), "PGEN_XX, which the library does not have"),
    (lambda text: text.replace(".CLK(clock), .P(pulse)", ".CLK(clock)"), "pulse_gen connects CLK, but PGEN_DE has CLK, P"),
    (lambda text: text.replace(".D(D[3]), .P(pulse)", ".D(D[3]) .P(pulse)"), "unreadable connection"),
    (lambda text: text.replace("  input STATUS_D;\n", ""), "port STATUS_D has no direction"),
    (lambda text: text.replace("EPTSPC_X1 latch_7 ", "EPTSPC_X1 latch_6 "), "two instances named latch_6"),
    (lambda text: text.replace("  wire clock;", "  wire clock;\n  assign clock = CLK;"), "unreadable statement 'assign"),
    (lambda text: "", "no endmodule"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(ItsyError, match=message):
        block.parse(change(COMMITTED))


def test_cells_without_signal_pins_have_empty_connections():
    text = COMMITTED.replace("endmodule", "  TAP tap_0 ();\n  FILL1 filler_0 ( );\nendmodule")
    assert block.cell_counts(block.parse(text))["TAP"] == 1
    with pytest.raises(ItsyError, match="inverter connects no pin, but INV_X1 has A, Y"):
        block.parse(COMMITTED.replace("endmodule", "  INV_X1 inverter ();\nendmodule"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ItsyError, match="cannot read"):
        block.read(tmp_path / "regbank32.v")


# junctions of the placed block

SITE, ROW = 480, 3360
WIDTHS = {"TAP": 960, "INV_X1": 1440, "EPTSPC_X1": 4800}


def placed(*parts):
    return [block.Placed(f"u{index}", cell, x, y, orient) for index, (cell, x, y, orient) in enumerate(parts)]


def counts(*parts):
    return block.junctions(placed(*parts), WIDTHS, SITE, ROW)


def test_tap_beside_logic_is_counted_only_when_abutting():
    assert counts(("TAP", 4800, 0, "N"), ("INV_X1", 5760, 0, "N"))["tap_beside_logic"] == 1
    assert counts(("INV_X1", 3360, 0, "N"), ("TAP", 4800, 0, "N"))["tap_beside_logic"] == 1
    assert counts(("TAP", 4800, 0, "N"), ("INV_X1", 6240, 0, "N"))["tap_beside_logic"] == 0
    assert counts(("TAP", 4800, 0, "N"), ("TAP", 5760, 0, "N"))["tap_beside_logic"] == 0


def test_tap_above_logic_needs_overlap_in_the_next_row():
    assert counts(("TAP", 4800, ROW, "FS"), ("INV_X1", 5280, 0, "N"))["tap_above_logic"] == 1
    assert counts(("INV_X1", 5280, ROW, "FS"), ("TAP", 4800, 0, "N"))["tap_above_logic"] == 1
    assert counts(("TAP", 4800, ROW, "FS"), ("INV_X1", 5760, 0, "N"))["tap_above_logic"] == 0
    assert counts(("TAP", 4800, 2 * ROW, "N"), ("INV_X1", 4800, 0, "N"))["tap_above_logic"] == 0


def test_sides_one_site_apart_only_across_the_psd_halves():
    assert counts(("INV_X1", 4800, 0, "N"), ("EPTSPC_X1", 5280, ROW, "FS"))["psd_sides_one_site_apart"] == 1
    assert counts(("EPTSPC_X1", 5280, 0, "N"), ("INV_X1", 4800, ROW, "FS"))["psd_sides_one_site_apart"] == 1
    assert counts(("INV_X1", 4800, 0, "N"), ("INV_X1", 5280, ROW, "FS"))["psd_sides_one_site_apart"] == 2
    assert counts(("EPTSPC_X1", 4800, 0, "N"), ("INV_X1", 5760, ROW, "FS"))["psd_sides_one_site_apart"] == 0
    assert counts(("INV_X1", 4800, 0, "FS"), ("EPTSPC_X1", 5280, ROW, "N"))["psd_sides_one_site_apart"] == 0


def test_taps_meeting_at_a_corner_across_psd_are_counted():
    assert counts(("TAP", 4800, 0, "N"), ("TAP", 5760, ROW, "FS"))["tap_corners_across_psd"] == 1
    assert counts(("TAP", 5760, 0, "N"), ("TAP", 4800, ROW, "FS"))["tap_corners_across_psd"] == 1
    assert counts(("TAP", 4800, 0, "N"), ("TAP", 6240, ROW, "FS"))["tap_corners_across_psd"] == 0
    assert counts(("TAP", 4800, 0, "N"), ("TAP", 5280, ROW, "FS"))["tap_corners_across_psd"] == 0
    assert counts(("TAP", 4800, 0, "FS"), ("TAP", 5760, ROW, "N"))["tap_corners_across_psd"] == 0


def test_junction_faults():
    found = {"tap_beside_logic": 1, "tap_above_logic": 1, "psd_sides_one_site_apart": 1, "tap_corners_across_psd": 0}
    assert block.junction_faults(found) == []
    assert block.junction_faults({**found, "tap_corners_across_psd": 1}) == ["1 tap_corners_across_psd"]
    assert block.junction_faults({**found, "tap_above_logic": 0}) == ["no tap_above_logic"]


def test_unknown_cell_width_fails():
    with pytest.raises(ItsyError, match="BUF_X2, whose width"):
        counts(("BUF_X2", 0, 0, "N"))


DEF = """VERSION 5.8 ;
DESIGN regbank32 ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 2 ;
    - TAP_1 TAP + SOURCE DIST + FIXED ( 24000 6720 ) N ;
    - latch_0 EPTSPC_X1 + PLACED ( 20160 10080 ) FS ;
END COMPONENTS
END DESIGN
"""


def test_def_components_are_read():
    units, parts = block.read_def(DEF)
    assert units == 1000
    assert parts == [block.Placed("TAP_1", "TAP", 24000, 6720, "N"), block.Placed("latch_0", "EPTSPC_X1", 20160, 10080, "FS")]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "no UNITS"),
    (lambda text: text.replace("END COMPONENTS", "END"), "no COMPONENTS"),
    (lambda text: text.replace("+ PLACED ( 20160 10080 ) FS", "+ UNPLACED"), "unplaced or unreadable"),
    (lambda text: text.replace("COMPONENTS 2 ;", "COMPONENTS 3 ;"), "gives 3 components and lists 2"),
])
def test_garbled_def_fails(change, message):
    with pytest.raises(ItsyError, match=message):
        block.read_def(change(DEF))


def test_junctions_command_fails_without_a_tap_beside_logic(tmp_path):
    design = tmp_path / "placed.def"
    design.write_text(DEF)
    result = itsy("junctions", str(design))
    assert result.returncode == 2
    assert "has no tap_beside_logic, no psd_sides_one_site_apart" in result.stderr
    assert itsy("junctions", str(tmp_path / "missing.def")).returncode == 2


# flow checks in OpenROAD

def openroad(script, tmp_path, **environment):
    path = tmp_path / "check.tcl"
    path.write_text(script)
    return subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(path)], cwd=ROOT,
                          env={**os.environ, **environment}, capture_output=True, text=True)


FLOORPLAN = """source flow/regbank32/settings.tcl
source flow/regbank32/checks.tcl
read_lef $tech_lef
read_lef lef/itsy_site.lef
foreach cell $cells { read_lef lef/$cell.lef }
read_verilog $netlist
link_design regbank32
set width $::env(CORE_WIDTH)
initialize_floorplan -site itsy_site -die_area [list 0 0 [expr {$width + 9.60}] 40.32] \\
  -core_area [list 4.80 6.72 [expr {4.80 + $width}] 33.60] -flip_sites itsy_site
tapcell -distance $tap_distance -tapcell_master TAP
puts "bare: [rows_without_tap]"
"""


def test_every_row_gets_a_tap_from_two_tap_distances_on(tmp_path):
    distance = f"{block.tap_distance(load_rules()):g}"
    result = openroad(FLOORPLAN, tmp_path, CORE_WIDTH="40.32", ITSY_TAP_DISTANCE=distance)
    assert "bare: \n" in result.stdout, result.stdout + result.stderr
    result = openroad(FLOORPLAN, tmp_path, CORE_WIDTH="39.84", ITSY_TAP_DISTANCE=distance)
    assert "bare: ROW_2 ROW_4 ROW_6\n" in result.stdout, result.stdout + result.stderr


# tap distance from the rule table

def test_tap_distance_is_the_nearer_latch_up_limit():
    rules = load_rules()
    assert block.tap_distance(rules) == min(rules["LU.a"], rules["LU.b"]) == 20
    assert block.tap_distance(rules.replaced(LU_a=15.0, LU_b=17.5)) == 15
    assert block.tap_distance(rules.replaced(LU_a=17.5, LU_b=15.0)) == 15


def test_tap_distance_command(tmp_path):
    table = tmp_path / "rules.csv"
    table.write_text(RULES.read_text().replace("LU.b,,20.0,", "LU.b,,12.5,"))
    result = itsy("tap-distance", "--rules", str(table))
    assert result.returncode == 0 and result.stdout == "12.5\n", result.stderr
    table.write_text("".join(line for line in RULES.read_text().splitlines(True) if not line.startswith("LU.a,")))
    result = itsy("tap-distance", "--rules", str(table))
    assert result.returncode == 2 and f"{table}: no rule LU.a" in result.stderr


@pytest.mark.parametrize("given, expected", [("12.5", "tap_distance 12.5"), (None, "ITSY_TAP_DISTANCE is not set"),
                                             ("", "ITSY_TAP_DISTANCE is '', not a distance"), ("0", "is '0', not a distance"),
                                             ("x", "is 'x', not a distance")])
def test_flow_takes_the_tap_distance_from_make(tmp_path, given, expected):
    environment = {key: value for key, value in os.environ.items() if key != "ITSY_TAP_DISTANCE"}
    if given is not None:
        environment["ITSY_TAP_DISTANCE"] = given
    path = tmp_path / "check.tcl"
    path.write_text("source flow/regbank32/settings.tcl\nputs \"tap_distance $tap_distance\"\n")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(path)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert expected in result.stdout + result.stderr


@pytest.mark.parametrize("count, fails", [("0", False), ("1", True), ("{}", True), ("x", True), ("-1", True)])
def test_router_violations_stop_the_flow(tmp_path, count, fails):
    result = openroad(f"source flow/regbank32/checks.tcl\nrequire_no_violations {count} route_drc.rpt\nputs passed\n", tmp_path)
    assert ("passed" not in result.stdout) == fails, result.stdout + result.stderr
    if count == "1":
        assert "detailed route left 1 violations" in result.stdout + result.stderr


# routes of the DEF

ROUTES = """VERSION 5.8 ;
DESIGN regbank32 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 52800 40320 ) ;
ROW ROW_0 itsy_site 4800 6720 FS DO 90 BY 1 STEP 480 0 ;
ROW ROW_1 itsy_site 4800 10080 N DO 90 BY 1 STEP 480 0 ;
NETS 2 ;
    - pulse ( pulse_gen P ) ( latch_0 P ) + USE SIGNAL
      + ROUTED Metal3 ( 22800 13860 ) ( 27600 * )
      NEW Metal2 ( 22800 11760 ) ( * 13860 )
      NEW Metal2 ( 30960 8400 ) ( * 8820 ) ( 31440 * )
      NEW Metal2 ( 22800 13860 ) Via2_YX
      NEW Metal1 ( 22800 11760 ) Via1_XY
      NEW Metal1 ( 30960 8400 ) via1_2_1200_360_1_3_410_410
      NEW Metal2 ( 8880 31920 ) RECT ( -100 -155 100 0 ) ;
    - STATUS_D ( PIN STATUS_D ) ( status_flop D ) + USE SIGNAL
      + ROUTED Metal2 ( 1000 2000 0 ) ( * 3000 0 ) ;
END NETS
"""


def test_route_lengths_and_vias_by_layer():
    routes = block.read_routes(ROUTES)
    assert routes["pulse"].lengths == {"Metal3": pytest.approx(4.8), "Metal2": pytest.approx(2.1 + 0.42 + 0.48)}
    assert routes["pulse"].vias == {"Via2": 1, "Via1": 2}
    assert routes["pulse"].length == pytest.approx(7.8)
    assert routes["STATUS_D"].lengths == {"Metal2": pytest.approx(1.0)}


@pytest.mark.parametrize("old, new, message", [
    ("NETS 2 ;", "NETS 3 ;", "NETS gives 3 nets and lists 2"),
    ("Via2_YX", "ViaX_YX", "no cut layer is known for the via ViaX_YX"),
    ("RECT ( -100", "VIRTUAL ( -100", "does not take"),
    ("( 22800 11760 ) Via1_XY", "( 22800 11760 ) Via1_XY ( * 12000 )", "goes on after a via"),
    ("( 22800 11760 ) ( * 13860 )", "( * 11760 ) ( * 13860 )", "starts a wire on Metal2 with a \\* point"),
    ("END NETS", "END", "no NETS section"),
    ("( * 3000 0 ) ;", "( * 3000 0 ) + ;", "net STATUS_D ends in a \\+ with nothing after it"),
])
def test_garbled_routes_fail(old, new, message):
    assert old in ROUTES
    with pytest.raises(ItsyError, match=message):
        block.read_routes(ROUTES.replace(old, new, 1))


def test_die_and_core_of_the_rows():
    die, rows, scale = block.read_area(ROUTES)
    assert die == (0, 0, 52.8, 40.32)
    assert block.core_box(rows, scale, 3360) == pytest.approx((4.8, 6.72, 48.0, 13.44))
    with pytest.raises(ItsyError, match="no ROW"):
        block.read_area(ROUTES.replace("ROW ROW", "#"))


TECH = """LAYER Metal2
  TYPE ROUTING ;
  WIDTH 0.20 ;
  SPACINGTABLE
  WIDTH 0.00 0.21 0.21 ;
  RESISTANCE RPERSQ 0.103 ;
END Metal2

LAYER Via1
  TYPE CUT ;
  #RESISTANCE 0.68 ;
  RESISTANCE 20 ;
END Via1
"""


def test_hand_resistance_counts_squares_and_vias():
    route = block.Route({"Metal2": 10.0}, {"Via1": 3})
    assert block.hand_resistance(route, block.tech_layers(TECH)) == pytest.approx(10 / 0.2 * 0.103 + 3 * 20)
    with pytest.raises(ItsyError, match="no WIDTH or RESISTANCE RPERSQ for Metal3"):
        block.hand_resistance(block.Route({"Metal3": 1.0}), block.tech_layers(TECH))
    with pytest.raises(ItsyError, match="no RESISTANCE for Via2"):
        block.hand_resistance(block.Route({}, {"Via2": 1}), block.tech_layers(TECH))


def test_hand_capacitance_from_set_layer_rc():
    per_um = block.layer_capacitance("set_layer_rc -layer Metal2 -resistance 2.5E-03 -capacitance 1.69121E-04\n"
                                     "set_layer_rc -via Via1 -resistance 2.0E-3\n")
    assert per_um == {"Metal2": pytest.approx(0.169121)}
    assert block.hand_capacitance(block.Route({"Metal2": 100.0}), per_um) == pytest.approx(16.9121e-15)
    with pytest.raises(ItsyError, match="no capacitance for Metal3"):
        block.hand_capacitance(block.Route({"Metal3": 1.0}), per_um)
    with pytest.raises(ItsyError, match="no set_layer_rc line"):
        block.layer_capacitance("")


# the routed bank, after make block

def built(path):
    path = ROOT / path
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make block first")
    return path


def test_routed_pulse_net_joins_the_generator_and_32_latches():
    result = itsy("pulse-parasitics", str(built(block.PARASITICS)))
    assert result.returncode == 0, result.stderr
    assert "pulse net from pulse_gen.P to 32 latches" in result.stdout


def test_route_lengths_agree_with_openroad():
    """The centre lines of the DEF against OpenROAD's detailed route lengths in the log of the parasitics step,
    within 3 %, for the pulse net and for the sum of all nets."""
    routes = block.read_routes(built(block.DESIGN).read_text())
    log = built("build/block/parasitics.log").read_text()
    theirs = {net: float(length) for net, length in re.findall(r"GRT-0240\] Net (\S+) detailed route wire length: ([\d.]+)um", log)}
    assert set(theirs) == set(routes)
    assert routes["pulse"].length == pytest.approx(theirs["pulse"], rel=0.03)
    assert sum(route.length for route in routes.values()) == pytest.approx(sum(theirs.values()), rel=0.03)


def test_cells_and_area_agree_with_the_fill_step():
    """Counts, area, die and core from the DEF and our LEF against what OpenROAD printed in the fill step."""
    text = built(block.DESIGN).read_text()
    log = built("build/block/fill.log").read_text()
    units, placed = block.read_def(text)
    counts = {}
    for part in placed:
        counts[part.cell] = counts.get(part.cell, 0) + 1
    printed = re.search(r"^block: cells (\w+ \d+(?:, \w+ \d+)*)$", log, re.M)[1]
    assert printed == ", ".join(f"{cell} {count}" for cell, count in sorted(counts.items()))
    used = sum(count * block.lef_size(ROOT / "lef" / f"{cell}.lef")[0] * block.lef_size(ROOT / "lef" / f"{cell}.lef")[1]
               for cell, count in counts.items() if not cell.startswith("FILL"))
    assert f"cells without fillers {used:.1f} um2" in log
    die, rows, scale = block.read_area(text)
    core = block.core_box(rows, scale, 3360)
    assert f"die {die[2] - die[0]:.2f} x {die[3] - die[1]:.2f} um, core {core[2] - core[0]:.2f} x {core[3] - core[1]:.2f} um" in log


def test_pulse_net_capacitance_and_resistance_against_a_hand_calculation():
    """The SPEF against a hand sum. Capacitance: the pulse net's routed length on each layer times that layer's
    capacitance per um in the set_layer_rc lines of the platform's setRC.tcl, and with the load 32 times EPTSPC_X1's
    P pin capacitance in our typical Liberty. Resistance: every length as squares of its layer's minimum width and
    every via, at the technology LEF's values. Each must agree within a third, so a factor of 2 in the extraction, the
    lengths or a unit fails."""
    route = block.read_routes(built(block.DESIGN).read_text())["pulse"]
    per_um = block.layer_capacitance(Path(os.environ["FLOW_HOME"], block.SET_RC[1]).read_text())
    layers = block.tech_layers(Path(os.environ["PDK_ROOT"], block.TECH_LEF[1]).read_text())
    pin = results.Source.read(ROOT / block.TYPICAL).capacitance("EPTSPC_X1", "P") * 1e-15
    net = spef.pulse_net(spef.read(built(block.PARASITICS)), block.PULSE, 32, pin).net
    wire = block.hand_capacitance(route, per_um)
    assert 1 / 1.33 < net.capacitance / wire < 1.33
    assert 1 / 1.33 < (net.capacitance + 32 * pin) / (wire + 32 * pin) < 1.33
    assert 1 / 1.33 < net.resistance / block.hand_resistance(route, layers) < 1.33


# results/regbank32.md

def test_committed_bank_report_is_the_generators():
    """The committed report against a fresh run of the generator on make block's outputs and the pgen_de runs of
    the signoff folder, which CI makes before the tests."""
    os.chdir(ROOT)
    assert block.bank_report(block.bank_figures()) == (ROOT / block.REPORT).read_text(), "results/regbank32.md is stale; run itsy bank-report"


@pytest.mark.parametrize("missing, message", [("design", "cannot read"), ("parasitics", "cannot read .*run make block"),
                                              ("runs", "No such file.*run signoff run")])
def test_bank_report_fails_on_a_missing_input(tmp_path, missing, message):
    os.chdir(ROOT)
    built(block.DESIGN)
    built(block.PARASITICS)
    with pytest.raises(ItsyError, match=message):
        block.bank_figures(**{missing: tmp_path / "none"})
