"""EPTSPC_X1 under slow-corner mismatch with D at its Liberty setup and hold."""
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError, cells, writable
from itsy.bench import capture, constraints, decks, measure, waves
from itsy.char import check_workers, spice
from itsy.views import liberty, verilog

CELL, GENERATOR = "EPTSPC_X1", "PGEN_DE"
# The seeds lie outside 1 to 200, the samples of the yield study, so that the two stay apart
SEEDS = tuple(range(1001, 1021))
SLEW = 0.1  # ns, D and P, a point of the constraint tables
REPORT = Path("results", "eptspc_x1_mismatch.md")
KINDS = ("setup_falling", "hold_falling")


@dataclass
class Sample:
    seed: int  # None for the nominal models
    captures: list
    cpu: float = 0.0  # s of its ngspice process

    @property
    def errors(self):
        return sum(1 for capture_ in self.captures if capture_.error)

    @property
    def name(self):
        return "nominal" if self.seed is None else str(self.seed)


def slow_corner(limits=spice.LIMITS):
    found = [corner for corner in spice.corners(limits).values() if corner.process == "ss"]
    if len(found) != 1:
        raise ItsyError(f"{limits} has {len(found)} corners of process ss, and the mismatch check needs one")
    return found[0]


def pulse_width(path):
    """ns, PGEN_DE's pulse at the corner by its Liberty, the same figure as its Verilog model's WIDTH."""
    library = liberty.load(path)
    cell = next((cell for cell in library.cells if cell.name == GENERATOR), None)
    if cell is None:
        raise ItsyError(f"{path}: no cell {GENERATOR}")
    return verilog.pulse_width(cell, library, cells.get(GENERATOR).SPEC.pulse_edges)


def plan(tables, width):
    """The captures of capture_de's pattern against an ideal P, each with its reference fall, setup and hold, and
    the bounds between pulses. P rises where capture_de's CLK edges cross half supply."""
    bench = capture.BENCHES["capture_de"]
    bounds = [decks.FIRST_EDGE + k * decks.HALF_PERIOD for k in range(len(capture.PATTERN) + 1)]
    captures = []
    for edge, bit in enumerate(capture.PATTERN):
        found = capture.Capture(edge, edge % 2 == 0, bit, reference=bounds[edge] + width * 1e-9, related_slew=SLEW)
        found.setup, found.hold = capture.constraint_values(tables, bench, found, SLEW)
        captures.append(found)
    return captures, bounds


def pulse_edges(bounds, width):
    return [decks.Edge(start + shift, rising, SLEW) for start in bounds[:-1] for shift, rising in ((0.0, True), (width * 1e-9, False))]


def deck(corner, seed, netlist, ports, captures, bounds, width):
    edges, initial = capture.place(captures, bounds, SLEW)
    stop = bounds[-1]
    lines = [f"* {CELL} at {corner.name}, " + ("nominal" if seed is None else f"mismatch sample {seed}"),
             *spice.model_lines(corner, seed), f".param vdd={corner.vdd:g}", f'.include "{netlist}"', "vvdd vdd 0 {vdd}",
             *decks.source("p", "p", decks.normalised(pulse_edges(bounds, width), 0)),
             *decks.source("d", "d", decks.normalised(edges, initial)),
             decks.instance("xdut", ports, CELL, {"D": "d", "P": "p", "Q": "q", "VDD": "vdd", "VSS": "0"}),
             f"cq q 0 {decks.Q_LOAD:.6g}", *decks.control(stop, ["vdd", "p", "d", "q"], "waves.txt")]
    return "\n".join(lines) + "\n"


def run_sample(corner, seed, netlist, ports, tables, width, folder):
    captures, bounds = plan(tables, width)
    writable(folder)
    path = folder / "deck.sp"
    path.write_text(deck(corner, seed, netlist, ports, captures, bounds, width))
    _, cpu = capture.run_ngspice(path)
    run = waves.read(folder / "waves.txt")
    supply = measure.supply_of(run)
    falls = capture.falls_of_p(run.time, run["p"], supply, bounds)
    for found, fall in zip(captures, falls):
        if fall is None or abs(fall - found.reference) > capture.REPEAT_TOLERANCE:
            raise ItsyError(f"{path}: P falls at {fall} s after pulse {found.edge}, not at the planned {found.reference:.6g} s")
    capture.judge(captures, run.time, run["q"], supply)
    return Sample(seed, captures, cpu)


def check(netlist, library, work, seeds=SEEDS, limits=spice.LIMITS, workers=None):
    """The nominal sample and one per seed at the slow corner, each in its own ngspice process."""
    check_workers(workers)
    corner = slow_corner(limits)
    path = decks.liberty_file(library, corner.name)
    tables = constraints.read(path, CELL, "D", "P", KINDS)
    width = pulse_width(path)
    ports = spice.subcircuit_ports(netlist, CELL)
    chosen = (None, *seeds)
    lock, finished = threading.Lock(), []

    def run(seed):
        found = None
        try:
            found = run_sample(corner, seed, Path(netlist).resolve(), ports, tables, width,
                               Path(work) / ("nominal" if seed is None else f"seed{seed}"))
            return found
        finally:
            with lock:
                finished.append(seed)
                print(progress(corner, seed, found, len(finished), len(chosen)), flush=True)

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [pool.submit(run, seed) for seed in chosen]
    return corner, path, width, [future.result() for future in futures]


def progress(corner, seed, sample, count, total):
    """The line printed as a sample finishes, or fails when sample is None."""
    name = "nominal" if seed is None else f"seed {seed}"
    done = "failed" if sample is None else f"{sample.errors} errors, {sample.cpu:.1f} s of CPU"
    return f"sample {count} of {total}: {CELL} {corner.name} {name}, {done}"


def capturing(samples):
    """How many mismatch samples take every bit, leaving out the nominal one."""
    return sum(1 for sample in samples if sample.seed is not None and sample.errors == 0)


def report(corner, library, netlist, width, samples):
    nominal = next((sample for sample in samples if sample.seed is None), None)
    if nominal is None:
        raise ItsyError("the mismatch check has no nominal run")
    drawn = [sample for sample in samples if sample.seed is not None]
    by_bit = {found.bit: found for found in nominal.captures}
    lines = [f"# {CELL} under mismatch at its Liberty setup and hold",
             "",
             "Generated by `itsy mismatch` (itsy/mismatch.py). Do not edit.",
             "",
             f"{CELL} is clocked by an ideal P with 16 pulses at {corner.name} ({corner.vdd:g} V, {corner.temp:g} C), on the mismatch "
             f"models of process {corner.process} with seeds {drawn[0].seed} to {drawn[-1].seed}, and once on the nominal models. "
             f"P is {width * 1e3:.0f} ps wide, {GENERATOR}'s pulse at this corner by its Liberty. "
             "D takes capture_de's 16 bits, each from its Liberty setup before the fall of P to its Liberty hold after it "
             f"and the other value outside, with D and P at {SLEW:g} ns slews and {decks.Q_LOAD * 1e15:g} fF on Q. "
             "A sample captures when Q holds every bit within 10 % of its rail halfway to the next pulse.",
             "",
             f"The extracted netlist is {netlist} and the constraints come from {library}.",
             "",
             "| constraint | D rising | D falling |",
             "|---|---|---|",
             f"| setup | {by_bit[1].setup * 1e3:.0f} ps | {by_bit[0].setup * 1e3:.0f} ps |",
             f"| hold | {by_bit[0].hold * 1e3:.0f} ps | {by_bit[1].hold * 1e3:.0f} ps |",
             "",
             "| sample | errors | edges missed |",
             "|---|---|---|"]
    for sample in [nominal, *drawn]:
        missed = ", ".join(f"{found.edge} ({found.bit})" for found in sample.captures if found.error) or "none"
        lines.append(f"| {sample.name} | {sample.errors} | {missed} |")
    lines += ["", f"{capturing(samples)} of {len(drawn)} mismatch samples capture every bit."]
    return "\n".join(lines) + "\n"


def write(netlist, library, work, out=REPORT, workers=None):
    corner, path, width, samples = check(netlist, library, work, workers=workers)
    text = report(corner, path, netlist, width, samples)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return samples, Path(out)
