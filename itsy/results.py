import re
from dataclasses import dataclass
from pathlib import Path

from itsy import ItsyError
from itsy.char import spice
from itsy.compare import interpolate, lef_area
from itsy.tech import kit_root
from itsy.views import liberty

CORNER = "typ_1p20V_25C"
OURS = Path("liberty", f"itsy_{CORNER}.lib")
KIT = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib", f"sg13g2_stdcell_{CORNER}.lib")
SIGNOFF = Path("build", "signoff", "itsy", "spec")
BITS = 32  # latches on one PGEN_DE
SLEW, LOAD = 0.1, 0.01  # ns and pF of every delay in the reports
CONSTRAINT_SLEW = 0.1  # ns, data and clock
PAPER_AREA_RATIO = 0.6  # the epTSPC below 60 % of the deTSPC, section 4 of the paper
CHAIN = 7  # inverters in PGEN_DE's delay chain, as drawn
BENCH_LOG = "command.log"  # where signoff keeps what a command bench printed


@dataclass(frozen=True)
class Source:
    """A Liberty file read as groups, with the path that its figures name."""

    path: Path
    top: liberty.Group

    @classmethod
    def read(cls, path):
        return cls(Path(path), liberty.read(path))

    def cell(self, name):
        found = [group for group in self.top.all("cell") if group.name == name]
        if len(found) != 1:
            raise ItsyError(f"{self.path}: {len(found)} cells named {name}, not one")
        return found[0]

    def pin(self, cell, name):
        found = [group for group in self.cell(cell).all("pin") if group.name == name]
        if len(found) != 1:
            raise ItsyError(f"{self.path}: {len(found)} pins {name} in {cell}, not one")
        return found[0]

    def area(self, cell):
        return liberty.float_of(self.cell(cell), "area", str(self.path))

    def capacitance(self, cell, pin):
        """fF"""
        return liberty.float_of(self.pin(cell, pin), "capacitance", str(self.path)) * 1e3

    def timings(self, cell, pin, related, timing_type):
        found = [group for group in self.pin(cell, pin).all("timing")
                 if group.get("related_pin") == related and group.get("timing_type", "combinational") == timing_type]
        if not found:
            raise ItsyError(f"{self.path}: {cell} has no {timing_type} timing of {pin} against {related}")
        return found

    def worst(self, cell, pin, related, timing_type, kind, first, second):
        """ps: the largest value of a table kind over the timing groups that match (one per when condition)."""
        values = []
        for group in self.timings(cell, pin, related, timing_type):
            tables = group.all(kind)
            if len(tables) != 1:
                raise ItsyError(f"{self.path}:{group.line}: {len(tables)} {kind} tables, not one")
            values.append(interpolate(liberty.read_table(tables[0], str(self.path)), first, second) * 1e3)
        return largest(values)


def largest(values):
    if not values:
        raise ItsyError("no value to take the largest of")
    return max(values)


def bench_figure(folder, name, figure):
    """A figure that one of our command benches printed in a signoff run folder, as `name = value`."""
    path = Path(folder) / BENCH_LOG
    try:
        text = path.read_text()
    except OSError as error:
        raise ItsyError(f"{path}: {error.strerror}; run signoff run signoff/itsy.toml first") from None
    found = re.findall(rf"^{figure}\s*=\s*({spice.NUMBER})\s*$", text, re.M)
    if len(found) != 1:
        raise ItsyError(f"{path}: {len(found)} values of {figure} from the {name} bench, not one")
    return float(found[0])


COST_LINE = re.compile(r"^# (\d+) ngspice runs, (\d+\.\d+) s of CPU$", re.M)
SAMPLE = re.compile(r"_sample_\d+$")


def bench_costs(folder=SIGNOFF):
    """[(bench, runs of signoff, ngspice runs, CPU s)] of the command benches in a signoff spec folder, from the cost
    line that each run prints. The mismatch samples of one bench and corner are summed in one row."""
    found = {}
    for log in sorted(Path(folder).glob(f"*/*/{BENCH_LOG}")):
        lines = COST_LINE.findall(log.read_text(errors="replace"))
        if len(lines) != 1:
            raise ItsyError(f"{log}: {len(lines)} cost lines, not one")
        key = (log.parent.parent.name, SAMPLE.sub(" samples", log.parent.name))
        runs, processes, cpu = found.get(key, (0, 0, 0.0))
        found[key] = (runs + 1, processes + int(lines[0][0]), cpu + float(lines[0][1]))
    if not found:
        raise ItsyError(f"{folder} holds no command bench runs; run signoff run signoff/itsy.toml first")
    return [(bench, run, *counts) for (bench, run), counts in found.items()]


def cost_table(rows):
    lines = ["| bench | run | signoff runs | ngspice runs | CPU s |", "|---|---|---|---|---|"]
    lines += [f"| {bench} | {run} | {runs} | {processes} | {cpu:.1f} |" for bench, run, runs, processes, cpu in rows]
    return "\n".join(lines)


def chain_estimate(source, cell="INV_X1"):
    """ps: the pulse that a chain of CHAIN inverters sets, each a stage driving one like it (fan-out of one), from the
    mean of the FO1 rise and fall delays of INV_X1 in our Liberty. The chain's devices are INV_X1's scaled down
    together, so a stage sees the same ratio of load to drive."""
    from itsy import compare
    inverter = compare.inverter(source.path, cell)
    return CHAIN * compare.fo4(inverter, fanout=1).mean * 1e3


def _row(label, *values, digits=1):
    cells = [label] + [value if isinstance(value, str) else f"{value:.{digits}f}" for value in values]
    return "| " + " | ".join(cells) + " |"


def latch_report(ours, kit, pulse_folders, lef="lef"):
    """results/eptspc_x1.md: EPTSPC_X1 and PGEN_DE beside sg13g2_dlhq_1 and sg13g2_dfrbp_1 at the typical corner."""
    s, c = SLEW, CONSTRAINT_SLEW
    latch_area, pgen_area = ours.area("EPTSPC_X1"), ours.area("PGEN_DE")
    rows = [
        "| figure | EPTSPC_X1 (P) | sg13g2_dlhq_1 (GATE) | sg13g2_dfrbp_1 (CLK) |", "|---|---|---|---|",
        _row("area (um2)", latch_area, kit.area("sg13g2_dlhq_1"), kit.area("sg13g2_dfrbp_1"), digits=2),
        _row(f"area with PGEN_DE shared over {BITS} bits (um2)", latch_area + pgen_area / BITS, "", "", digits=2),
        _row("enable or clock pin capacitance (fF)", ours.capacitance("EPTSPC_X1", "P"), kit.capacitance("sg13g2_dlhq_1", "GATE"),
             kit.capacitance("sg13g2_dfrbp_1", "CLK"), digits=2),
    ]
    arcs = (("EPTSPC_X1", "P", "rising_edge"), ("sg13g2_dlhq_1", "GATE", "rising_edge"), ("sg13g2_dfrbp_1", "CLK", "rising_edge"))
    for kind, label in (("cell_rise", "rise"), ("cell_fall", "fall")):
        values = [(ours if name == "EPTSPC_X1" else kit).worst(name, "Q", related, timing, kind, s, LOAD) for name, related, timing in arcs]
        rows.append(_row(f"enable or clock to Q, Q {label} (ps)", *values))
    for kind, label in (("cell_rise", "rise"), ("cell_fall", "fall")):
        rows.append(_row(f"D to Q while open, Q {label} (ps)", ours.worst("EPTSPC_X1", "Q", "D", "combinational", kind, s, LOAD),
                         kit.worst("sg13g2_dlhq_1", "Q", "D", "combinational", kind, s, LOAD), ""))
    closing = (("EPTSPC_X1", "P", "falling"), ("sg13g2_dlhq_1", "GATE", "falling"), ("sg13g2_dfrbp_1", "CLK", "rising"))
    for check in ("setup", "hold"):
        for kind, label in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
            values = [(ours if name == "EPTSPC_X1" else kit).worst(name, "D", related, f"{check}_{edge}", kind, c, c)
                      for name, related, edge in closing]
            rows.append(_row(f"{check}, D {label} (ps)", *values))

    widths = {corner: bench_figure(folder, "pgen_de", "width_ps") for corner, folder in pulse_folders.items()}
    estimate = chain_estimate(ours)
    pulse = ["| corner | narrowest pulse at the farthest latch (ps) | run |", "|---|---|---|"]
    pulse += [f"| {corner} | {width:.1f} | pgen_de bench, {Path(pulse_folders[corner]) / BENCH_LOG} |" for corner, width in widths.items()]
    typical = widths[CORNER]
    return "\n".join([
        "<!-- Generated by itsy results (itsy/results.py) from the Liberty files and the last signoff run; do not edit. -->",
        "# EPTSPC_X1 and PGEN_DE against the kit's latch and flip-flop",
        "",
        f"EPTSPC_X1 is compared with the kit's sg13g2_dlhq_1 (a latch, transparent while GATE is high) and sg13g2_dfrbp_1 "
        f"(a flip-flop on the rising edge of CLK) at the typical corner. Delays are read at an input slew of {s:g} ns and a "
        f"load of {LOAD:g} pF, and setup and hold at {c:g} ns on both pins, by bilinear interpolation in each library's tables. "
        f"Where the kit gives several tables for one arc under different when conditions, the largest value is shown. "
        f"Setup and hold of the two latches count from the falling edge of the enable, and those of the flip-flop from the "
        f"rising edge of CLK, so EPTSPC_X1's figures against CLK come from the bank bench, which is not built yet.",
        "",
        *rows,
        "",
        f"Our figures come from {ours.path} (written by `itsy char`) and the kit's from {kit.path.name}. The areas are the "
        f"Liberty areas, equal to the LEF sizes of lef/EPTSPC_X1.lef and lef/PGEN_DE.lef ({lef_area(Path(lef) / 'EPTSPC_X1.lef', 'EPTSPC_X1'):.2f} "
        f"and {lef_area(Path(lef) / 'PGEN_DE.lef', 'PGEN_DE'):.2f} um2).",
        "",
        "## Pulse width",
        "",
        "PGEN_DE drives the 32-bit pulse net of the pgen_de bench (benches/README.md), and the narrowest of its full-swing "
        "pulses at the farthest latch, from rise to fall at half supply, is taken at each corner of the signoff run.",
        "",
        *pulse,
        "",
        f"As a hand estimate, the chain of {CHAIN} inverters sets the pulse, each stage driving one like it. INV_X1's FO1 "
        f"delay in our typical Liberty, the mean of rise and fall, times {CHAIN} gives {estimate:.1f} ps, against "
        f"{typical:.1f} ps from the bench ({typical / estimate:.2f} times). The XOR and the three driving stages add to "
        f"both edges of the pulse alike, so they shift it more than they widen it.",
        "",
    ])


def flop_report(ours, kit, lef="lef"):
    """results/detspc_x1.md: DETSPC_X1 beside sg13g2_dfrbp_1 at the typical corner, with the area ratio to EPTSPC_X1."""
    s, c = SLEW, CONSTRAINT_SLEW
    ratio = ours.area("EPTSPC_X1") / ours.area("DETSPC_X1")
    rows = [
        "| figure | DETSPC_X1 | sg13g2_dfrbp_1 |", "|---|---|---|",
        _row("area (um2)", ours.area("DETSPC_X1"), kit.area("sg13g2_dfrbp_1"), digits=2),
        _row("CLK pin capacitance (fF)", ours.capacitance("DETSPC_X1", "CLK"), kit.capacitance("sg13g2_dfrbp_1", "CLK"), digits=2),
    ]
    for edge, label in (("rising_edge", "rising"), ("falling_edge", "falling")):
        for kind, output in (("cell_rise", "rise"), ("cell_fall", "fall")):
            theirs = kit.worst("sg13g2_dfrbp_1", "Q", "CLK", edge, kind, s, LOAD) if edge == "rising_edge" else "none"
            rows.append(_row(f"CLK {label} to Q {output} (ps)", ours.worst("DETSPC_X1", "Q", "CLK", edge, kind, s, LOAD), theirs))
    for edge in ("rising", "falling"):
        for check in ("setup", "hold"):
            for kind, label in (("rise_constraint", "rise"), ("fall_constraint", "fall")):
                theirs = kit.worst("sg13g2_dfrbp_1", "D", "CLK", f"{check}_{edge}", kind, c, c) if edge == "rising" else "none"
                rows.append(_row(f"{check} at CLK {edge}, D {label} (ps)", ours.worst("DETSPC_X1", "D", "CLK", f"{check}_{edge}", kind, c, c), theirs))
    return "\n".join([
        "<!-- Generated by itsy results (itsy/results.py) from the Liberty files; do not edit. -->",
        "# DETSPC_X1 against the kit's flip-flop",
        "",
        f"DETSPC_X1 takes D at both edges of CLK, so it does at one clock frequency what sg13g2_dfrbp_1 does at twice that. "
        f"Both are compared at the typical corner, delays at an input slew of {s:g} ns and a load of {LOAD:g} pF, setup and "
        f"hold at {c:g} ns on both pins, by bilinear interpolation in each library's tables. Where the kit gives several tables "
        f"for one arc under different when conditions, the largest value is shown. The kit's flip-flop has no falling-edge arcs.",
        "",
        *rows,
        "",
        f"Our figures come from {ours.path} (written by `itsy char`) and the kit's from {kit.path.name}. Each hold of "
        f"DETSPC_X1 is the later of the hold with D long settled and the hold with D arriving at its setup, so both values "
        f"hold at one capture, as capture_det places D.",
        "",
        "## Area against the paper",
        "",
        "| figure | ours | the paper |",
        "|---|---|---|",
        f"| EPTSPC_X1 area over DETSPC_X1 area | {ratio:.3f} | below {PAPER_AREA_RATIO:g} |",
        "",
        f"The areas are the Liberty areas ({ours.area('EPTSPC_X1'):.2f} and {ours.area('DETSPC_X1'):.2f} um2), equal to the "
        f"LEF sizes ({lef_area(Path(lef) / 'EPTSPC_X1.lef', 'EPTSPC_X1'):.2f} and {lef_area(Path(lef) / 'DETSPC_X1.lef', 'DETSPC_X1'):.2f} um2). "
        "The paper's figure is from its section 4 (system design and integration) and is compared, never used as a pass mark. "
        "signoff records the same ratio as its figure eptspc_to_detspc_area.",
        "",
    ])


def bank_report(ours, kit, lef="lef"):
    """results/eptspc4_x1.md: area and P pin load per bit of EPTSPC4_X1 beside EPTSPC_X1 and sg13g2_dfrbp_1."""
    four, one, pgen = ours.area("EPTSPC4_X1"), ours.area("EPTSPC_X1"), ours.area("PGEN_DE")
    flop = kit.area("sg13g2_dfrbp_1")
    per_bit = [four / 4 + pgen / BITS, one + pgen / BITS, flop]
    loads = [ours.capacitance("EPTSPC4_X1", "P") / 4, ours.capacitance("EPTSPC_X1", "P"), kit.capacitance("sg13g2_dfrbp_1", "CLK")]
    rows = [
        "| figure | EPTSPC4_X1 | EPTSPC_X1 | sg13g2_dfrbp_1 |", "|---|---|---|---|",
        _row("cell area (um2)", four, one, flop, digits=2),
        _row("bits", "4", "1", "1"),
        _row("cell area per bit (um2)", four / 4, one, flop, digits=2),
        _row(f"area per bit with PGEN_DE shared over {BITS} bits (um2)", *per_bit, digits=2),
        _row("against sg13g2_dfrbp_1", *(value / flop for value in per_bit), digits=3),
        _row("P or CLK pin capacitance per bit (fF)", *loads, digits=3),
    ]
    return "\n".join([
        "<!-- Generated by itsy results (itsy/results.py) from the Liberty files; do not edit. -->",
        "# EPTSPC4_X1: area and pulse load per bit",
        "",
        "EPTSPC4_X1 holds four EPTSPC latches on one P pin. Each bit has two diffusion islands where EPTSPC_X1 has three, "
        "because its second stage and output inverter share one supply column, and the four bits share the cell's edges. "
        f"A register bank on one PGEN_DE shares the generator over {BITS} bits, so its area divided by {BITS} is added "
        "to each bit here. The kit's sg13g2_dfrbp_1 needs no generator.",
        "",
        *rows,
        "",
        f"Our figures come from {ours.path} (written by `itsy char`) and the kit's from {kit.path.name}, all at the "
        f"typical corner. The areas are the Liberty areas, equal to the LEF sizes of lef/EPTSPC4_X1.lef, lef/EPTSPC_X1.lef and "
        f"lef/PGEN_DE.lef ({lef_area(Path(lef) / 'EPTSPC4_X1.lef', 'EPTSPC4_X1'):.2f}, {lef_area(Path(lef) / 'EPTSPC_X1.lef', 'EPTSPC_X1'):.2f} "
        f"and {lef_area(Path(lef) / 'PGEN_DE.lef', 'PGEN_DE'):.2f} um2). The P pin capacitance of EPTSPC4_X1 is that of "
        "the whole cell, characterised with the other three bits holding 0, divided by four. Each bit gates two NMOS with P, "
        "as EPTSPC_X1 does, but the P wire of EPTSPC4_X1 runs on Metal1 over all four bits, past every jumper and "
        "local wire, so its load per bit is higher than that of EPTSPC_X1, whose P wire is short.",
        "",
    ])


def write(out_dir=Path("results"), signoff=SIGNOFF):
    ours = Source.read(OURS)
    kit = Source.read(kit_root().parent / KIT)
    folders = {corner: Path(signoff) / "pgen_de" / corner for corner in spice.corners()}
    written = []
    for name, text in (("eptspc_x1.md", latch_report(ours, kit, folders)), ("detspc_x1.md", flop_report(ours, kit)),
                       ("eptspc4_x1.md", bank_report(ours, kit))):
        path = Path(out_dir) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written
