"""The figures of each bench for signoff, as subcommands of itsy bench."""
import dataclasses
import tomllib
from pathlib import Path

from itsy import ItsyError
from itsy.bench import decks
from itsy.char import spice

CONFIG = spice.REPOSITORY / "signoff" / "itsy.toml"
EXTRACTED = Path("build/extracted")
TYPICAL = "typ_1p20V_25C"


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(cost_line(spice.TALLY))


def cost_line(tally):
    return f"# {tally.runs} ngspice runs, {tally.cpu:.1f} s of CPU"


def pgen(args):
    from itsy.bench import pulse
    if args.decks_only:
        write_decks(args, lambda settings, _: pulse.main(args.bench, args.liberty, args.spef, settings, decks_only=True))
        return
    show(pulse.main(args.bench, args.liberty, args.spef))


def retention(args):
    from itsy.bench import retention as bench
    window = args.window * 1e-9
    if args.decks_only:
        write_decks(args, lambda settings, temperature: bench.main(args.liberty, window, settings, temperature, decks_only=True))
        return
    figures, held = bench.main(args.liberty, window)
    for case, time in held.items():
        whole = " (the whole window)" if time >= window else ""
        print(f"# {case.describe()}: {time * 1e9:.4g} ns{whole}")
    show(figures)


def capture(args):
    from itsy.bench import capture as bench
    spef = [args.spef] if bench.BENCHES[args.bench].generator else []
    if args.decks_only:
        write_decks(args, lambda settings, _: bench.main(args.bench, args.liberty, *spef, settings=settings, decks_only=True))
        return
    show(bench.main(args.bench, args.liberty, *spef))


# Decks without runs

def read_config(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ItsyError(f"{path}: {error}") from None


def bench_cells(name, config=CONFIG):
    """The cells of the bench's entry in the sign-off configuration, whose netlists signoff hands it."""
    entries = [entry for entry in read_config(config).get("bench", []) if entry.get("name") == name]
    if len(entries) != 1 or not entries[0].get("cell"):
        raise ItsyError(f"{config}: {len(entries)} [[bench]] entries named {name}, and the decks need one that names its cells")
    cells = entries[0]["cell"]
    return [cells] if isinstance(cells, str) else list(cells)


def bench_temperatures(name, corner, limits=spice.LIMITS):
    """The temperatures that signoff runs the bench at: those of its rows' at tables, or the corner's own."""
    found = set()
    for row in read_config(limits).get("spec", []):
        if not str(row.get("figure", "")).startswith(f"{name}."):
            continue
        given = row.get("at", {})
        if other := sorted(set(given) - {"temp"}):
            raise ItsyError(f"{limits}: row {row.get('name')} sweeps {', '.join(other)}, which the decks do not follow")
        temperatures = given.get("temp", [])
        found |= {float(value) for value in (temperatures if isinstance(temperatures, list) else [temperatures])}
    return sorted(found) or [corner.temp]


def netlist_text(name, cells, folder=EXTRACTED):
    parts = [f"* The cells of bench {name}"]
    for cell in cells:
        path = folder / f"{cell}.spice"
        if not path.is_file():
            raise ItsyError(f"{path} is missing; run make extract first")
        parts.append(path.read_text().rstrip("\n"))
    return "\n".join(parts) + "\n"


def run_folder(folder, corner, temperature, netlist):
    """A folder laid out as signoff's run folder, with the settings that signoff would give the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {corner.name}", *spice.model_lines(dataclasses.replace(corner, temp=temperature)), f".param vdd={corner.vdd:g}"]
    header.write_text("\n".join(lines) + "\n")
    cells = folder / "cells.spice"
    cells.write_text(netlist)
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_CORNER": corner.name}


def write_decks(args, write):
    """The decks that the bench runs at one corner, written into args.decks_only by write(settings, temperature)
    with no ngspice run. A bench run at several temperatures gets a folder for each."""
    folder = args.decks_only.resolve()
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise ItsyError(f"{folder} is not an empty folder")
    corner = spice.corner(args.corner or TYPICAL)
    netlist = netlist_text(args.bench, bench_cells(args.bench))
    temperatures = bench_temperatures(args.bench, corner)
    for temperature in temperatures:
        where = folder if len(temperatures) == 1 else folder / f"{temperature:g}C"
        write(run_folder(where, corner, temperature, netlist), temperature)
    for deck in sorted(folder.rglob("*.sp")):
        print(f"wrote {deck}")
