"""Retention bench. Each sequential cell captures the other value and then the stored one, and its clock stops. In
half of the cases D then leaves the stored value at the cell's Liberty hold after the last capture, so that the
cell keeps its bit with D moving as early as the library allows."""
import os
import re
from pathlib import Path

from itsy import ItsyError
from itsy.bench import capture, constraints, decks, measure
from itsy.char import spice

RELATED = {"EPTSPC_X1": "P", "DETSPC_X1": "CLK", "EPTSPC4_X1": "P"}


def hold_kind(case):
    """hold_rising after a rising last capture edge, else hold_falling."""
    return "hold_rising" if decks.retention_clock(case)[-1].rising else "hold_falling"


def leaving_edge(case):
    """D's edge away from the stored value, whose table gives the hold: fall for a stored 1, rise for a 0."""
    return "fall" if case.stored else "rise"


def hold(tables, case, data_slew=decks.D_SLEW, related_slew=decks.CLK_SLEW):
    """The hold of the case in ns, at D's slew and the slew of the P or CLK edge that the deck makes."""
    return tables[hold_kind(case), leaving_edge(case)].at(data_slew, related_slew)


def holds(liberty, cases=decks.RETENTION_CASES):
    """{case: hold in ns} for each switched case, from one Liberty file."""
    switched = [case for case in cases if case.switched]
    tables = {}
    for cell, data in dict.fromkeys((case.cell, case.pins[0]) for case in switched):
        kinds = sorted({hold_kind(case) for case in switched if case.cell == cell})
        tables[cell, data] = constraints.read(liberty, cell, data, RELATED[cell], kinds)
    return {case: hold(tables[case.cell, case.pins[0]], case) for case in switched}


def check_temperature(log, wanted):
    """ngspice's output must name one analysis temperature, the one that signoff asked for. The header carries it,
    and a header without it would leave ngspice at its own default."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+.\deE]+)", log)}
    if len(found) != 1:
        raise ItsyError(f"ngspice names {len(found)} analysis temperatures, {sorted(found)}, and the bench needs one")
    ran = found.pop()
    if abs(ran - wanted) > 0.01:
        raise ItsyError(f"ngspice ran at {ran:g} C, and SIGNOFF_TEMP is {wanted:g} C")


def signoff_temperature():
    given = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(given)
    except ValueError:
        raise ItsyError(f"SIGNOFF_TEMP is {given!r}, not a temperature; signoff sets it for each run") from None


def main(liberty_pattern, window=decks.WINDOW, settings=None, temperature=None, decks_only=False):
    if not window > decks.SETTLE:
        raise ItsyError(f"a retention window of {window * 1e9:g} ns ends before Q is first judged, {decks.SETTLE * 1e9:g} ns after the capture")
    settings = settings or capture.environment()
    wanted = signoff_temperature() if temperature is None else temperature
    folder, corner = Path(settings["SIGNOFF_DIR"]), settings["SIGNOFF_CORNER"]
    liberty = decks.liberty_file(liberty_pattern, corner)
    found = holds(liberty)
    netlist = settings["SIGNOFF_NETLIST"]
    cell_ports = {cell: spice.subcircuit_ports(netlist, cell) for cell in RELATED}

    # one run for all cases
    switches = {case: value * 1e-9 for case, value in found.items()}
    circuit = decks.retention_circuit(decks.RETENTION_CASES, switches, cell_ports, window)
    run = capture.simulate(folder, f"retention at {corner}, {wanted:g} C", settings["SIGNOFF_HEADER"], netlist, circuit,
                           decks.retention_vectors(decks.RETENTION_CASES), decks.retention_stop(window), decks.RETENTION_STEP,
                           decks_only=decks_only)
    if decks_only:
        return None

    check_temperature((folder / "ngspice.log").read_text(), wanted)
    figures, held = measure.retention(run, window=window)
    report(folder / "retention.txt", f"retention at {corner}, {wanted:g} C, holds from {liberty}", held, found, figures, window)
    return figures, held


def report(path, heading, held, found, figures, window=decks.WINDOW):
    lines = [heading, "cell          stop      stored  d         hold_table         hold_ps  switch_ns  held_ns"]
    for case, time in held.items():
        if case in found:
            table = f"{hold_kind(case)} {leaving_edge(case)}"
            switch = f"switched  {table:17s}  {found[case] * 1e3:7.1f}  {found[case]:9.4f}"
        else:
            switch = f"held      {'-':17s}  {'-':>7s}  {'-':>9s}"
        whole = " (window)" if time >= window else ""
        cell = case.cell if case.bit is None else f"{case.cell}.{case.bit}"
        lines.append(f"{cell:12s}  {case.stop:8s}  {case.stored:6d}  {switch}  {time * 1e9:7.4g}{whole}")
    lines += [f"{name}: {value:g}" for name, value in figures.items()]
    Path(path).write_text("\n".join(lines) + "\n")
