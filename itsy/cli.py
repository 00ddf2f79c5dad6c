import argparse
import shutil
import sys
import time
from pathlib import Path

from itsy import ItsyError, read_text, writable, write_text
from itsy import cells as library
from itsy.bench import decks
from itsy.cells import SUPPLIES
from itsy.layout.template import Template
from itsy.tech import RULES, check_against_deck, check_kit, kit_root, load_rules, missing_rows
from itsy.views.cdl import cdl_text
from itsy.views.lef import cell_lef, site_lef

BUILD = Path("build")
VIEWS = BUILD / "views"
COMMITTED = {"cells": "cells", "lef": "lef", "liberty": "liberty", "verilog": "verilog"}


def worker_count(text):
    try:
        count = int(text)
    except ValueError:
        count = 0
    if count < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a count of one or more")
    return count


def chosen(names):
    known = library.known()
    for name in names:
        library.get(name)
    return names or list(known)


def draw(args):
    names = chosen(args.cells)
    template = Template(load_rules(args.rules))
    drawn = []
    for name in names:
        module = library.get(name)
        drawn.append((module, module.draw(template), module.devices()))

    for path in (BUILD / "gds", VIEWS / "cells", VIEWS / "lef"):
        writable(path)
    write_text(VIEWS / "lef/itsy_site.lef", site_lef())
    for module, drawing, devices in drawn:
        name = module.SPEC.name
        drawing.write_gds(BUILD / "gds" / f"{name}.gds")
        write_text(VIEWS / "cells" / f"{name}.cdl", cdl_text(module.SPEC, devices))
        write_text(VIEWS / "lef" / f"{name}.lef", cell_lef(module.SPEC, drawing, devices))
        print(f"drew {name}: {drawing.width / 1000:g} x {drawing.height / 1000:g} um")


def list_cells(args):
    if args.names:
        print(" ".join(library.known()))
        return
    template = Template(load_rules(args.rules))
    rows = [("cell", "size (um)", "area (um2)", "inputs", "outputs", "supplies")]
    for name, module in library.known().items():
        drawing = module.draw(template)
        width, height = drawing.width / 1000, drawing.height / 1000
        spec = module.SPEC
        rows.append((name, f"{width:g} x {height:g}", f"{width * height:.2f}", " ".join(spec.inputs) or "-",
                     " ".join(spec.outputs) or "-", " ".join(SUPPLIES)))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    for row in rows:
        padded = [value.rjust(width) if column in (1, 2) else value.ljust(width) for column, (value, width) in enumerate(zip(row, widths))]
        print("  ".join(padded).rstrip())


def check_rules(args):
    rules = load_rules(args.rules)
    faults = check_against_deck(rules, args.kit)
    missing = missing_rows(rules, args.kit)
    for fault in faults + missing:
        print(fault)
    if faults or missing:
        raise ItsyError(f"{rules.path}: {len(faults)} rows disagree with the kit's DRC deck, and {len(missing)} rows that the "
                        f"generator or the bank's flow reads are missing")
    print(f"{len(list(rules))} rows of {rules.path} agree with the kit's DRC deck and hold every rule that the generator "
          f"and the bank's flow read")


def tap_distance(args):
    from itsy import block
    print(f"{block.tap_distance(load_rules(args.rules)):g}")


def extracted(names):
    """The named cells, or with none named every known cell. Each of them must have an extracted netlist, apart
    from TAP and the fillers, which have no logic."""
    if names:
        return chosen(names)
    known = library.known()
    missing = [BUILD / "extracted" / f"{name}.spice" for name, module in known.items()
               if module.SPEC.kind not in ("tap", "fill") and not (BUILD / "extracted" / f"{name}.spice").is_file()]
    if missing:
        raise ItsyError(f"no extracted netlist {', '.join(map(str, missing))}; run make extract first")
    return list(known)


def characterise(args):
    from itsy.char import characterise_library, spice
    kit_root(args.kit)
    names = extracted(args.cells)
    template = Template(load_rules(args.rules))
    areas = {}
    for name in names:
        drawing = library.get(name).draw(template)
        areas[name] = drawing.width * drawing.height / 1e6
    netlists = {name: BUILD / "extracted" / f"{name}.spice" for name in names if library.get(name).SPEC.kind not in ("tap", "fill")}
    for name, path in netlists.items():
        if not path.is_file():
            raise ItsyError(f"{path} is missing; run signoff extract signoff/itsy.toml {name} first")
    writable(VIEWS / "liberty")
    writable(BUILD / "char")
    characterise_library(names, args.corners or list(spice.corners()), netlists, areas, VIEWS / "liberty", BUILD / "char", args.workers,
                         starts_dir=None if args.cold else COMMITTED["liberty"])


def verilog(args):
    from itsy.views.verilog import write_verilog
    typical = VIEWS / "liberty" / "itsy_typ_1p20V_25C.lib"
    if not typical.is_file():
        raise ItsyError(f"{typical} is missing; characterise first")
    writable(VIEWS / "verilog")
    for name in chosen(args.cells):
        write_verilog(name, typical, VIEWS / "verilog" / f"{name}.v")


def compare_kit(args):
    from itsy import compare
    names = args.cells or list(compare.PAIRS)
    for name in names:
        if name not in compare.PAIRS:
            raise ItsyError(f"no kit cell to compare {name} with; the pairs are {', '.join(compare.PAIRS)}")
    if args.out and len(names) != 1:
        raise ItsyError("--out takes one cell")
    for name in names:
        pair = compare.PAIRS[name]
        out = args.out or pair.report
        ours, kit, chained, cpu = compare.compare(out, args.work / name, pair=pair)
        print(f"FO4 of {pair.cell} from Liberty: rise {ours.rise * 1e3:.1f} ps, fall {ours.fall * 1e3:.1f} ps; "
              f"{pair.kit_cell}: rise {kit.rise * 1e3:.1f} ps, fall {kit.fall * 1e3:.1f} ps; "
              f"chain: rise {chained.rise * 1e3:.1f} ps, fall {chained.fall * 1e3:.1f} ps; {cpu:.1f} s of CPU for both chains")
        print(f"wrote {out}")


def update(args):
    for folder, target in COMMITTED.items():
        source = VIEWS / folder
        if not source.is_dir():
            continue
        Path(target).mkdir(exist_ok=True)
        for path in sorted(source.iterdir()):
            shutil.copyfile(path, Path(target) / path.name)
            print(f"updated {target}/{path.name}")


def write_results(args):
    from itsy import results
    for path in results.write(args.out):
        print(f"wrote {path}")


def mismatch(args):
    from itsy import mismatch as check
    from itsy.char import spice
    samples, path = check.write(args.netlist, args.liberty, args.work, args.out, args.workers)
    print(f"{check.capturing(samples)} of {len(samples) - 1} mismatch samples of {check.CELL} capture every bit; wrote {path}")
    print(f"{spice.TALLY.runs} ngspice runs, {spice.TALLY.cpu:.1f} s of CPU")


def bench_cost(args):
    from itsy import results
    print(results.cost_table(results.bench_costs(args.runs)))


def bank(args):
    from itsy import block
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(block.bank_netlist())
    print(f"wrote {args.out}")


def pulse_nets(args):
    from itsy import block
    netlist = block.read(args.netlist)
    faults = block.pulse_faults(netlist)
    for fault in faults:
        print(fault)
    if faults:
        raise ItsyError(f"{len(faults)} faults in the pulse nets of {args.netlist}")
    counts = ", ".join(f"{count} {cell}" for cell, count in sorted(block.cell_counts(netlist).items()))
    print(f"{args.netlist}: every pulse net holds one generator output and latch enables only ({counts})")


def block_junctions(args):
    from itsy import block
    from itsy.layout.template import HEIGHT, SITE_WIDTH
    try:
        text = read_text(args.design)
    except OSError as error:
        raise ItsyError(f"cannot read {args.design}: {error.strerror}") from None
    units, placed = block.read_def(text, str(args.design))
    widths = {cell: round(block.lef_size(args.lef / f"{cell}.lef")[0] * units) for cell in {part.cell for part in placed}}
    found = block.junctions(placed, widths, SITE_WIDTH * units // 1000, HEIGHT * units // 1000)
    print(", ".join(f"{kind} {count}" for kind, count in found.items()))
    faults = block.junction_faults(found)
    if faults:
        raise ItsyError(f"{args.design} has {', '.join(faults)}")


def bank_report(args):
    from itsy import block
    print(f"wrote {block.write_report(args.out, runs=args.runs)}")


def pulse_parasitics(args):
    from itsy import block
    print(block.pulse_summary(args.spef, args.liberty))


def bench_command(name):
    def run(args):
        from itsy.bench import commands
        if args.corner and not args.decks_only:
            raise ItsyError("--corner goes with --decks-only; signoff gives the corner of every run")
        getattr(commands, name)(args)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="itsy")
    parser.add_argument("--kit", default="ihp-sg13g2")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("check-rules", help="compare the rule table with the kit's DRC deck")
    command.add_argument("--rules", default=RULES)
    command.set_defaults(run=check_rules)
    command = commands.add_parser("tap-distance", help="the bank's TAP distance in um, from LU.a and LU.b of the rule table")
    command.add_argument("--rules", default=RULES)
    command.set_defaults(run=tap_distance)
    command = commands.add_parser("draw", help="GDS, CDL and LEF of each cell into build/")
    command.add_argument("cells", nargs="*")
    command.add_argument("--rules", default=RULES)
    command.set_defaults(run=draw)
    command = commands.add_parser("char", help="Liberty of each corner from the extracted netlists")
    command.add_argument("cells", nargs="*")
    command.add_argument("--corner", dest="corners", action="append")
    command.add_argument("--workers", type=worker_count, default=None)
    command.add_argument("--cold", action="store_true", help="search without starting from the committed Liberty")
    command.add_argument("--rules", default=RULES)
    command.set_defaults(run=characterise)
    command = commands.add_parser("verilog", help="Verilog models with delays from the typical Liberty")
    command.add_argument("cells", nargs="*")
    command.set_defaults(run=verilog)
    command = commands.add_parser("list", help="each cell's size, area and pins, in build order")
    command.add_argument("--names", action="store_true", help="the names alone, on one line")
    command.add_argument("--rules", default=RULES)
    command.set_defaults(run=list_cells)
    command = commands.add_parser("compare", help="results/inv_x1.md, inv_x4.md and buf_x2.md, each driver against the kit's")
    command.add_argument("cells", nargs="*", help="INV_X1, INV_X4 or BUF_X2; all three by default")
    command.add_argument("--out", type=Path, default=None, help="the report of the one cell named")
    command.add_argument("--work", type=Path, default=BUILD / "compare")
    command.set_defaults(run=compare_kit)
    command = commands.add_parser("results", help="results/eptspc_x1.md and results/detspc_x1.md, from Liberty and the last signoff run")
    command.add_argument("--out", type=Path, default=Path("results"))
    command.set_defaults(run=write_results)
    command = commands.add_parser("mismatch", help="results/eptspc_x1_mismatch.md, EPTSPC_X1 at its Liberty setup and hold in slow-corner mismatch samples")
    command.add_argument("--netlist", type=Path, default=BUILD / "extracted" / "EPTSPC_X1.spice")
    command.add_argument("--liberty", default="liberty/itsy_{corner}.lib", help="Liberty file, with {corner} for the corner's name")
    command.add_argument("--work", type=Path, default=BUILD / "mismatch")
    command.add_argument("--out", type=Path, default=Path("results/eptspc_x1_mismatch.md"))
    command.add_argument("--workers", type=worker_count, default=None)
    command.set_defaults(run=mismatch)
    command = commands.add_parser("bench-cost", help="ngspice runs and CPU time of every command bench in a signoff run")
    command.add_argument("--runs", type=Path, default=Path("build/signoff/itsy/spec"), help="the spec folder of a signoff run")
    command.set_defaults(run=bench_cost)
    command = commands.add_parser("bank", help="the register bank's structural netlist")
    command.add_argument("--out", type=Path, default=Path("flow/regbank32/regbank32.v"))
    command.set_defaults(run=bank)
    command = commands.add_parser("bank-report", help="results/regbank32.md, the routed bank's size, wires and pulse net, from make block and the pgen_de runs")
    command.add_argument("--out", type=Path, default=Path("results/regbank32.md"))
    command.add_argument("--runs", type=Path, default=Path("build/signoff/itsy/spec"), help="the spec folder of a signoff run with the pgen_de bench")
    command.set_defaults(run=bank_report)
    command = commands.add_parser("pulse-nets", help="fail unless every pulse net of a netlist holds one generator output and latch enables only")
    command.add_argument("netlist", type=Path)
    command.set_defaults(run=pulse_nets)
    command = commands.add_parser("junctions", help="fail unless a placed block has a TAP beside and above logic and pSD sides one site apart, and no two TAPs that meet at a corner across pSD")
    command.add_argument("design", type=Path, help="the placed DEF")
    command.add_argument("--lef", type=Path, default=Path("lef"), help="folder of the cells' LEF")
    command.set_defaults(run=block_junctions)
    command = commands.add_parser("pulse-parasitics", help="fail unless the routed bank's SPEF has a pulse net from PGEN_DE's P to its 32 latches, and print its R and C")
    command.add_argument("spef", type=Path)
    command.add_argument("--liberty", type=Path, default=Path("liberty/itsy_typ_1p20V_25C.lib"), help="Liberty file of the latch pin capacitance")
    command.set_defaults(run=pulse_parasitics)
    command = commands.add_parser("update", help="copy the views in build/views over the committed ones")
    command.set_defaults(run=update)
    command = commands.add_parser("bench", help="a bench's figures for signoff")
    benches = command.add_subparsers(dest="bench", required=True)
    for name, run, each in (("pgen_de", "pgen", "corner"), ("pgen_se", "pgen", "corner"), ("capture_de", "capture", "corner and sample"),
                            ("capture_se", "capture", "corner and sample"), ("capture_det", "capture", "corner and sample"),
                            ("capture4_de", "capture", "corner"),
                            ("retention", "retention", "corner and temperature")):
        command = benches.add_parser(name, help=f"the {name} bench, run by signoff for each {each}")
        command.add_argument("--liberty", default="liberty/itsy_{corner}.lib",
                             help="Liberty file, with {corner} for the corner's name")
        if name in ("pgen_de", "pgen_se", "capture_de", "capture_se", "capture4_de"):
            command.add_argument("--spef", type=Path, default=decks.SPEF, help="parasitics of the routed bank, from make block")
        if name == "retention":
            command.add_argument("--window", type=float, default=decks.WINDOW * 1e9,
                                 help="ns after the last capture that Q is watched; signoff's row takes the default")
        command.add_argument("--decks-only", type=Path, metavar="FOLDER",
                             help="write the decks of one corner into this new or empty folder and run nothing")
        command.add_argument("--corner", help="the corner of --decks-only, typ_1p20V_25C unless given")
        command.set_defaults(run=bench_command(run))
    args = parser.parse_args(argv)
    try:
        check_kit(args.kit)
        started = time.monotonic()
        args.run(args)
        print(f"itsy {args.command}: {time.monotonic() - started:.1f} s", file=sys.stderr)
    except ItsyError as error:
        print(f"itsy: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
