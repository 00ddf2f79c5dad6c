import os
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itsy import ItsyError, waveform, writable, write_text
from itsy.char import clocked, spice
from itsy.char import jobs as decks
from itsy.char.jobs import Grid
from itsy.views import liberty

CLOCKED = ("latch", "flop", "pulse")


def run_job(job):
    """{block: {name: value}} of one job, or what its drive returns from a session, from its own folder. The job's
    CPU time is set once its ngspice process has ended."""
    deck = writable(job.folder) / "deck.sp"
    write_text(deck, job.deck)
    if job.drive:
        session = spice.Session(deck)
        try:
            with session:
                found = job.drive(session)
                job.analyses = session.blocks
        finally:
            job.cpu = session.cpu
        return found
    output, job.cpu = spice.run(deck)
    return spice.parse(output, job.expected, str(job.folder / "ngspice.log"))


def progress(job, count, total, failed=False):
    """The line printed as a job finishes."""
    where = " ".join(part for part in (job.cell, job.corner, job.name) if part)
    return f"job {count} of {total}: {where} {'failed after' if failed else 'took'} {job.cpu:.1f} s of CPU"


def run_jobs(jobs, workers=None):
    """[results] in the order of jobs, each from its own ngspice process. Every failure is reported together."""
    lock, finished = threading.Lock(), []

    def run(job):
        failed = True
        try:
            found = run_job(job)
            failed = False
            return found
        finally:
            with lock:
                finished.append(job)
                print(progress(job, len(finished), len(jobs), failed), flush=True)

    with ThreadPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        started = {id(job): pool.submit(run, job) for job in sorted(jobs, key=lambda job: -job.weight)}
    futures = [started[id(job)] for job in jobs]
    results, failures = [], []
    for job, future in zip(jobs, futures):
        try:
            results.append(future.result())
        except ItsyError as error:
            failures.append(f"{job.cell} {job.name}: {error}")
    if failures:
        raise ItsyError(f"{len(failures)} of {len(jobs)} characterisation jobs failed:\n  " + "\n  ".join(failures))
    return results


def check_workers(workers):
    if workers is not None and (not isinstance(workers, int) or workers < 1):
        raise ItsyError(f"{workers!r} workers: give a count of one or more, or none for one worker per core")


def plan(specs, corner, netlists, areas, work_dir, grid=Grid(), shape=waveform.FO4, starts=None):
    """[(spec, jobs, arcs)] of the cells at one corner, the input edges of combinational cells of the given shape.
    Runs go to work_dir/CORNER/CELL/JOB. Constraint searches start from the tables of the Liberty library starts,
    where it has them."""
    planned = []
    for spec in specs:
        if spec.name not in areas:
            raise ItsyError(f"{spec.name} has no area")
        if spec.kind not in ("tap", "fill") and spec.name not in netlists:
            raise ItsyError(f"{spec.name} has no extracted netlist")
        folder = Path(work_dir) / corner.name / spec.name
        if spec.kind in CLOCKED:
            if shape != waveform.FO4:
                raise ItsyError(f"{spec.name}: a {spec.kind} cell is characterised with the FO4 edge only")
            found, arcs = clocked.jobs(spec, netlists[spec.name], corner, folder, grid, clocked.starts_of(starts, spec) if starts else None), None
        else:
            found, arcs = decks.jobs(spec, netlists.get(spec.name), corner, folder, grid, shape)
        for job in found:
            job.corner = corner.name
        planned.append((spec, found, arcs))
    return planned


def assemble(planned, results, corner, areas, grid=Grid()):
    """The Liberty cells of a plan from its jobs' results, taken in the plan's order."""
    cells, results = [], iter(results)
    for spec, found, arcs in planned:
        if spec.kind in CLOCKED:
            cells.append(clocked.cell(spec, {job.name: next(results) for job in found}, grid, areas[spec.name]))
            continue
        cell = liberty.Cell(spec.name, areas[spec.name], "logic" if spec.kind == "combinational" else spec.kind)
        if not found:
            cells.append(cell)
            continue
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
    return cells


def jobs_of(planned):
    return [job for _, found, _ in planned for job in found]


def characterise(specs, corner, netlists, areas, work_dir, workers=None, grid=Grid(), shape=waveform.FO4):
    """(Liberty cells, ngspice processes, analyses) of the cells at one corner."""
    check_workers(workers)
    planned = plan(specs, corner, netlists, areas, work_dir, grid, shape)
    results = run_jobs(jobs_of(planned), workers)
    return assemble(planned, results, corner, areas, grid), len(results), sum(job.analyses for job in jobs_of(planned))


def characterise_library(cells, corner_names, netlists, areas, out_dir, work_dir, workers=None, limits=spice.LIMITS, grid=Grid(),
                         starts_dir=None):
    """Characterise the named cells at the named corners of the limits file and write out_dir/itsy_CORNER.lib for
    each. The jobs of every corner share one pool, so that no corner's last long job leaves the cores idle. Searches
    start from starts_dir/itsy_CORNER.lib where it exists."""
    from itsy import cells as registry

    specs = [registry.get(name).SPEC for name in cells]
    return write_libraries(specs, [spice.corner(name, limits) for name in corner_names], netlists, areas, out_dir, work_dir, workers, grid,
                           starts_dir)


def starting_library(starts_dir, corner):
    """The Liberty library of a corner in starts_dir to start searches from, or None where there is none."""
    path = None if starts_dir is None else Path(starts_dir) / f"itsy_{corner.name}.lib"
    return liberty.load(path) if path and path.is_file() else None


def write_libraries(specs, corners, netlists, areas, out_dir, work_dir, workers=None, grid=Grid(), starts_dir=None):
    """Characterise at every corner and write itsy_CORNER.lib for each. The jobs of every corner share one pool."""
    check_workers(workers)
    begun = time.monotonic()
    plans = [plan(specs, corner, netlists, areas, work_dir, grid, starts=starting_library(starts_dir, corner)) for corner in corners]
    results, written = iter(run_jobs([job for planned in plans for job in jobs_of(planned)], workers)), {}
    for corner, planned in zip(corners, plans):
        found = jobs_of(planned)
        cells = assemble(planned, [next(results) for _ in found], corner, areas, grid)
        path = Path(out_dir) / f"itsy_{corner.name}.lib"
        liberty.write(liberty.Library(f"itsy_{corner.name}", corner.vdd, corner.temp, grid.slews, grid.loads, cells, clocked.CONSTRAINT_SLEWS), path)
        print(f"{corner.name}: wrote {path}")
        for spec, jobs, _ in planned:
            if jobs:
                print(f"  {spec.name}: {cost(jobs)}")
        print(f"  all cells: {cost(found)}")
        written[corner.name] = cells
    everything = [job for planned in plans for job in jobs_of(planned)]
    print(f"characterised {len(specs)} cells at {len(corners)} corners in {time.monotonic() - begun:.1f} s of wall time with "
          f"{workers or os.cpu_count()} workers: {cost(everything)}")
    return written


def cost(jobs):
    """ngspice processes, analyses and CPU time of some jobs, as printed."""
    return (f"{len(jobs)} ngspice processes, {sum(job.analyses for job in jobs)} analyses, "
            f"{sum(job.cpu for job in jobs):.1f} s of CPU")
