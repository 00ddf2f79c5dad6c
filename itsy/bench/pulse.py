"""pgen_de: PGEN_DE driving the routed pulse net with 8 CLK edges, judged at the farthest latch."""
from pathlib import Path

from itsy.bench import capture, decks, load, measure
from itsy.char import spice


def main(liberty_pattern, spef_path=decks.SPEF, settings=None, decks_only=False):
    settings = settings or capture.environment()
    folder, corner = Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_CORNER"]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    network = decks.pulse_network(spef_path, decks.liberty_file(liberty_pattern, corner))
    print(decks.describe(network, spef_path))
    circuit = [*decks.source("clk", "clk", decks.normalised(decks.clock_edges(decks.PGEN_EDGES), 0)), "vd d 0 0",
               *decks.pulse_net(network, spice.subcircuit_ports(netlist, "PGEN_DE"), spice.subcircuit_ports(netlist, "EPTSPC_X1"),
                                reduced=load.subcircuits(netlist))]
    run = capture.simulate(folder, f"pgen_de at {corner}", header, netlist, circuit, ["vdd", "clk", decks.FAR],
                           decks.PGEN_STOP + decks.HALF_PERIOD / 2, decks_only=decks_only)
    return None if decks_only else measure.pgen_de(run)
