import argparse
import shutil
import sys
import time
from pathlib import Path

from itsy import ItsyError
from itsy import cells as library
from itsy.layout.template import Template
from itsy.tech import check_kit, load_rules
from itsy.views.cdl import cdl_text
from itsy.views.lef import cell_lef, site_lef

BUILD = Path("build")
VIEWS = BUILD / "views"
COMMITTED = {"cells": "cells", "lef": "lef", "liberty": "liberty", "verilog": "verilog"}


def chosen(names):
    known = library.known()
    for name in names:
        library.get(name)
    return names or list(known)


def draw(args):
    rules = load_rules(args.rules)
    template = Template(rules)
    for folder in ("gds",):
        (BUILD / folder).mkdir(parents=True, exist_ok=True)
    for folder in ("cells", "lef"):
        (VIEWS / folder).mkdir(parents=True, exist_ok=True)
    (VIEWS / "lef/itsy_site.lef").write_text(site_lef())
    for name in chosen(args.cells):
        module = library.get(name)
        drawing = module.draw(template)
        devices = module.devices()
        drawing.write_gds(BUILD / "gds" / f"{name}.gds")
        (VIEWS / "cells" / f"{name}.cdl").write_text(cdl_text(module.SPEC, devices))
        (VIEWS / "lef" / f"{name}.lef").write_text(cell_lef(module.SPEC, drawing, devices))
        print(f"drew {name}: {drawing.width / 1000:g} x {drawing.height / 1000:g} um")


def update(args):
    for folder, target in COMMITTED.items():
        source = VIEWS / folder
        if not source.is_dir():
            continue
        Path(target).mkdir(exist_ok=True)
        for path in sorted(source.iterdir()):
            shutil.copyfile(path, Path(target) / path.name)
            print(f"updated {target}/{path.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="itsy")
    parser.add_argument("--kit", default="ihp-sg13g2")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("draw", help="GDS, CDL and LEF of each cell into build/")
    command.add_argument("cells", nargs="*")
    command.add_argument("--rules", default=None)
    command.set_defaults(run=draw)
    command = commands.add_parser("update", help="copy the views in build/views over the committed ones")
    command.set_defaults(run=update)
    args = parser.parse_args(argv)
    try:
        check_kit(args.kit)
        if getattr(args, "rules", None) is None and hasattr(args, "rules"):
            from itsy.tech import RULES
            args.rules = RULES
        started = time.monotonic()
        args.run(args)
        print(f"itsy {args.command}: {time.monotonic() - started:.1f} s")
    except ItsyError as error:
        print(f"itsy: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
