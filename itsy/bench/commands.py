"""The figures of each bench for signoff, and the plain decks, as subcommands of itsy bench."""

import os
from pathlib import Path

from itsy import ItsyError
from itsy.bench import decks, measure, waves


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise ItsyError("SIGNOFF_DIR does not name a folder; signoff sets it for each run")
    return Path(folder)


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def pgen_de(args):
    show(measure.pgen_de(waves.read(run_folder() / "pgen_de.txt")))


def retention(args):
    from itsy.bench import retention as bench
    figures, held = bench.main(args.liberty)
    for case, time in held.items():
        whole = " (the whole window)" if time >= decks.WINDOW else ""
        print(f"# {case.describe()}: {time * 1e9:.4g} ns{whole}")
    show(figures)


def write_decks(args):
    folder = args.folder or decks.BENCHES
    for name in decks.write(folder):
        print(f"wrote {folder / name}")


def capture(args):
    from itsy.bench import capture as bench
    show(bench.main(args.bench, args.liberty))
