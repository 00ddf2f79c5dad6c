import argparse
import os
import sys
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
    figures, held = measure.retention(waves.read(run_folder() / "retention.txt"))
    for case, time in held.items():
        whole = " (the whole window)" if time >= decks.WINDOW else ""
        print(f"# {case.describe()}: {time * 1e9:.4g} ns{whole}")
    show(figures)


def write_decks(args):
    for name in decks.write(args.folder):
        print(f"wrote {args.folder / name}")


def capture(args):
    from itsy.bench import capture as bench
    show(bench.main(args.bench, args.liberty))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsy.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("pgen_de", help="figures of a pgen_de run, after the deck").set_defaults(run=pgen_de)
    commands.add_parser("retention", help="figures of a retention run, after the deck").set_defaults(run=retention)
    command = commands.add_parser("decks", help="write the plain decks")
    command.add_argument("--folder", type=Path, default=decks.BENCHES)
    command.set_defaults(run=write_decks)
    for name in ("capture_de", "capture_det"):
        command = commands.add_parser(name, help=f"the {name} bench, run by signoff for each corner and sample")
        command.add_argument("--liberty", default="liberty/itsy_{corner}.lib",
                             help="Liberty file of the constraints, with {corner} for the corner's name")
        command.set_defaults(run=capture, bench=name)
    args = parser.parse_args(argv)
    try:
        args.run(args)
    except ItsyError as error:
        print(f"itsy.bench: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
