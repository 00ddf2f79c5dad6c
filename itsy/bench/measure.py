"""Figures of the benches, read from the waveforms that each run leaves in its folder."""
from itsy import ItsyError
from itsy.bench import decks, waves


def supply_of(run):
    vdd = run["vdd"]
    level = float(vdd[-1])
    if level <= 0 or abs(vdd.max() - vdd.min()) > 1e-3 * level:
        raise ItsyError(f"the supply is not a steady positive level: {vdd.min():.4g} to {vdd.max():.4g} V")
    return level


def clock_bounds(run, supply, count, half_period=decks.HALF_PERIOD):
    """The half-supply times of the CLK edges, which must alternate from a rising one, and one more half period."""
    found = waves.edges(run.time, run["clk"], supply)
    if len(found) != count or any(rising != (k % 2 == 0) for k, (_, rising) in enumerate(found)):
        raise ItsyError(f"CLK makes {len(found)} edges, and the deck gives {count} alternating from a rising one")
    times = [when for when, _ in found]
    return times + [times[-1] + half_period]


def pulses(run, edges=decks.PGEN_EDGES):
    """pulses_per_cycle: full-swing pulses at the farthest latch (through 90 % of the supply and back below 10 %,
    both inside one half period of CLK) over the clock cycles of the run, after either CLK edge. width_ps: the
    narrowest of them at half supply."""
    supply = supply_of(run)
    bounds = clock_bounds(run, supply, edges)
    pulses = waves.full_swing_pulses(run.time, run[decks.FAR], supply, bounds)
    figures = {"pulses_per_cycle": len(pulses) / (edges / 2)}
    widths = []
    for interval, rise, fall in pulses:
        start = waves.last_crossing(run.time, run[decks.FAR], supply / 2, True, bounds[interval], rise)
        end = waves.first_crossing(run.time, run[decks.FAR], supply / 2, False, rise, fall)
        widths.append((end - start) * 1e12)
    if widths:
        figures["width_ps"] = min(widths)
    return figures


def pulsing_edges(run, edges=decks.PGEN_EDGES):
    """(rising, falling): how many CLK edges of each kind a full-swing pulse at the farthest latch follows."""
    supply = supply_of(run)
    found = {interval for interval, _, _ in waves.full_swing_pulses(run.time, run[decks.FAR], supply, clock_bounds(run, supply, edges))}
    return sum(1 for interval in found if interval % 2 == 0), sum(1 for interval in found if interval % 2 == 1)


def retention(run, cases=decks.RETENTION_CASES, window=decks.WINDOW):
    """hold_ns: the least time, over every case, from the last capture until Q first leaves 10 % of its rail,
    judged from SETTLE after the capture. A case that holds through the whole window counts as the window,
    so hold_ns equals the window (200 ns) when nothing fails. Returns the figures and each case's time in s."""
    supply = supply_of(run)
    start, end = decks.CAPTURE + decks.SETTLE, decks.CAPTURE + window
    if run.time[-1] < end:
        raise ItsyError(f"the run ends at {run.time[-1] * 1e9:.4g} ns, before its window ends at {end * 1e9:.4g} ns")
    held = {}
    for case in cases:
        left = waves.first_departure(run.time, run[case.output], case.stored, supply, start)
        held[case] = window if left is None or left > end else left - decks.CAPTURE
    return {"hold_ns": min(held.values()) * 1e9}, held
