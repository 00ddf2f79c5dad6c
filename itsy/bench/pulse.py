"""pgen_de and pgen_se: a pulse generator driving the routed pulse net with 8 CLK edges, judged at the farthest latch."""
from pathlib import Path

from itsy import ItsyError
from itsy.bench import capture, decks, load, measure
from itsy.char import spice

GENERATORS = {"pgen_de": "PGEN_DE", "pgen_se": "PGEN_SE"}


def main(name, liberty_pattern, spef_path=decks.SPEF, settings=None, decks_only=False):
    """The bench's figures, and a line on the CLK edges that the pulses follow, or with decks_only None once the deck
    is written."""
    if name not in GENERATORS:
        raise ItsyError(f"no pulse bench {name}; there are {', '.join(GENERATORS)}")
    generator = GENERATORS[name]
    settings = settings or capture.environment()
    folder, corner = Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_CORNER"]
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    network = decks.pulse_network(spef_path, decks.liberty_file(liberty_pattern, corner))
    print(decks.describe(network, spef_path))
    circuit = [*decks.source("clk", "clk", decks.normalised(decks.clock_edges(decks.PGEN_EDGES), 0)), "vd d 0 0",
               *decks.pulse_net(network, spice.subcircuit_ports(netlist, generator), spice.subcircuit_ports(netlist, "EPTSPC_X1"),
                                reduced=load.subcircuits(netlist), generator=generator)]
    run = capture.simulate(folder, f"{name} at {corner}", header, netlist, circuit, ["vdd", "clk", decks.FAR],
                           decks.PGEN_STOP + decks.HALF_PERIOD / 2, decks_only=decks_only)
    if decks_only:
        return None
    rising, falling = measure.pulsing_edges(run)
    print(f"# full-swing pulses after {rising} of {decks.PGEN_EDGES // 2} rising and {falling} of {decks.PGEN_EDGES // 2} falling CLK edges")
    return measure.pulses(run)
