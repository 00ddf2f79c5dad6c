"""The figures of each bench for signoff, as subcommands of itsy bench."""

from itsy.bench import decks
from itsy.char import spice


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(cost_line(spice.TALLY))


def cost_line(tally):
    return f"# {tally.runs} ngspice runs, {tally.cpu:.1f} s of CPU"


def pgen_de(args):
    from itsy.bench import pulse
    show(pulse.main(args.liberty, args.spef))


def retention(args):
    from itsy.bench import retention as bench
    window = args.window * 1e-9
    figures, held = bench.main(args.liberty, window)
    for case, time in held.items():
        whole = " (the whole window)" if time >= window else ""
        print(f"# {case.describe()}: {time * 1e9:.4g} ns{whole}")
    show(figures)


def capture(args):
    from itsy.bench import capture as bench
    show(bench.main(args.bench, args.liberty, *([args.spef] if args.bench == "capture_de" else [])))
