import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itsy import ItsyError
from itsy.char import jobs as decks
from itsy.char import spice
from itsy.char.jobs import Grid
from itsy.views import liberty


def run_job(job):
    """{block: {name: value}} of one job, from its own folder."""
    job.folder.mkdir(parents=True, exist_ok=True)
    deck = job.folder / "deck.sp"
    deck.write_text(job.deck)
    return spice.parse(spice.run(deck, job.analyses), job.expected, str(job.folder / "ngspice.log"))


def run_jobs(jobs, workers=None):
    """[results] in the order of jobs, each from its own ngspice process. Every failure is reported together."""
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        futures = [pool.submit(run_job, job) for job in jobs]
    results, failures = [], []
    for job, future in zip(jobs, futures):
        try:
            results.append(future.result())
        except ItsyError as error:
            failures.append(f"{job.cell} {job.name}: {error}")
    if failures:
        raise ItsyError(f"{len(failures)} of {len(jobs)} characterisation jobs failed:\n  " + "\n  ".join(failures))
    return results


def characterise(specs, corner, netlists, areas, work_dir, workers=None, grid=Grid()):
    """(Liberty cells, number of ngspice runs) of the cells at one corner. Runs go to work_dir/CORNER/CELL/JOB."""
    planned = []
    for spec in specs:
        if spec.name not in areas:
            raise ItsyError(f"{spec.name} has no area")
        if spec.kind not in ("tap", "fill") and spec.name not in netlists:
            raise ItsyError(f"{spec.name} has no extracted netlist")
        found, arcs = decks.jobs(spec, netlists.get(spec.name), corner, Path(work_dir) / corner.name / spec.name, grid)
        planned.append((spec, found, arcs))
    results = iter(run_jobs([job for _, found, _ in planned for job in found], workers))
    cells, runs = [], 0
    for spec, found, arcs in planned:
        cell = liberty.Cell(spec.name, areas[spec.name], "logic" if spec.kind == "combinational" else spec.kind)
        if not found:
            cells.append(cell)
            continue
        runs += len(found)
        values = {job.name: (job, next(results)) for job in found}
        capacitances, cell.leakage = decks.pin_results(*values["pins"], spec, corner, grid)
        for pin in spec.inputs:
            rise, fall = capacitances[pin]
            cell.pins.append(liberty.Pin(pin, "input", capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall,
                                         max_transition=grid.slews[-1]))
        for pin in spec.outputs:
            output = liberty.Pin(pin, "output", spec.functions[pin], max_capacitance=grid.loads[-1])
            for arc in (arc for arc in arcs if arc.pin == pin):
                rise = decks.arc_tables(*values[f"{arc.related}_{pin}_rise"], corner, grid)
                fall = decks.arc_tables(*values[f"{arc.related}_{pin}_fall"], corner, grid)
                output.timing.append(liberty.Timing(arc.related, arc.sense, rise[0], rise[1], fall[0], fall[1]))
                output.internal_power.append(liberty.Power(arc.related, rise[2], fall[2]))
            cell.pins.append(output)
        cells.append(cell)
    return cells, runs


def characterise_library(cells, corner_name, netlists, areas, out_lib, work_dir, workers=None, limits=spice.LIMITS, grid=Grid()):
    """Characterise the named cells at one corner of the limits file and write their Liberty file."""
    from itsy import cells as registry

    specs = [registry.get(name).SPEC for name in cells]
    return write_library(specs, spice.corner(corner_name, limits), netlists, areas, out_lib, work_dir, workers, grid)


def write_library(specs, corner, netlists, areas, out_lib, work_dir, workers=None, grid=Grid()):
    begun = time.monotonic()
    found, runs = characterise(specs, corner, netlists, areas, work_dir, workers, grid)
    liberty.write(liberty.Library(f"itsy_{corner.name}", corner.vdd, corner.temp, grid.slews, grid.loads, found), out_lib)
    print(f"{corner.name}: {runs} ngspice runs in {time.monotonic() - begun:.1f} s with {workers or os.cpu_count()} workers, wrote {out_lib}")
    return found

