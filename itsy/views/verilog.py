import textwrap
from pathlib import Path

from itsy import ItsyError, writable, write_text
from itsy.views import liberty

TICK = 0.001  # ns, the precision of `timescale 1ns/1ps


def entry(library):
    """(row, column) of the table entry that the specify block takes: the middle input slew and the second-lightest load."""
    return len(library.slews) // 2, min(1, len(library.loads) - 1)


def constraint_entry(library):
    """The index of the constraint slew nearest to the delay entry's input slew, taken for both pins."""
    slew = library.slews[entry(library)[0]]
    if not library.constraint_slews:
        raise ItsyError(f"{library.name} has no constraint slews")
    return min(range(len(library.constraint_slews)), key=lambda at: abs(library.constraint_slews[at] - slew))


def _within(cell, what, values, tables):
    low = min(table.extremes()[0] for table in tables)
    high = max(table.extremes()[1] for table in tables)
    if not all(low - TICK <= value <= high + TICK for value in values):
        raise ItsyError(f"{cell.name}: the {what} {', '.join(map(str, values))} ns lie outside the tables' {low:.4g} to {high:.4g} ns")


def _delays(cell, timing, row, column):
    tables = [getattr(timing, kind) for kind in ("cell_rise", "cell_fall")]
    rise, fall = (round(table.values[row][column], 3) for table in tables)
    _within(cell, f"delays from {timing.related_pin}", (rise, fall), tables)
    return rise, fall


def _path(cell, pin, timing):
    if timing.timing_type == "combinational":
        arrow = {"positive_unate": "+=>", "negative_unate": "-=>", "non_unate": "=>"}.get(timing.timing_sense)
        if arrow is None:
            raise ItsyError(f"{cell.name}: {timing.related_pin} to {pin.name} is {timing.timing_sense}, which has no specify path here")
        return f"({timing.related_pin} {arrow} {pin.name})"
    edge = {"rising_edge": "posedge", "falling_edge": "negedge"}.get(timing.timing_type)
    if edge is None:
        raise ItsyError(f"{cell.name}: {timing.timing_type} from {timing.related_pin} to {pin.name} has no specify path here")
    data = _data_of(cell, pin)
    return f"({edge} {timing.related_pin} => ({pin.name} +: {data}))" if data else f"({edge} {timing.related_pin} => {pin.name})"


def _data_of(cell, pin):
    """The data pin of the storage group that drives an output: the only one, or in a multi-bit cell the bit whose
    state the output's function names."""
    storage = cell.storage or {}
    if cell.bank:
        holding = [storage for storage in cell.bank if pin.function in storage["states"]]
        if len(holding) != 1:
            raise ItsyError(f"{cell.name}: {len(holding)} storage groups hold the state {pin.function} of {pin.name}, not one")
        storage = holding[0]
    return storage.get("data_in") or storage.get("next_state")


def _checks(cell, pin, library):
    """$setuphold for each setup and hold pair and $width for each min_pulse_width, at the constraint entry."""
    if not any(timing.timing_type in liberty.CONSTRAINT_TYPES for timing in pin.timing):
        return []
    at = constraint_entry(library)
    lines, groups = [], {}
    for timing in pin.timing:
        if timing.timing_type.startswith(("setup_", "hold_")):
            kind, edge = timing.timing_type.split("_")
            groups.setdefault((timing.related_pin, edge), {})[kind] = timing
        elif timing.timing_type == "min_pulse_width":
            width = round(timing.rise_constraint.values[0][at], 3)
            _within(cell, f"pulse width of {pin.name}", (width,), [timing.rise_constraint])
            lines.append(f"    $width(posedge {pin.name}, {width:.3f});")
    for (related, edge), pair in groups.items():
        if set(pair) != {"setup", "hold"}:
            raise ItsyError(f"{cell.name}: {pin.name} has a {' and '.join(pair)} at the {edge} edge of {related}, not both setup and hold")
        clock = "posedge" if edge == "rising" else "negedge"
        for data_edge, kind in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            tables = [getattr(pair[name], kind) for name in ("setup", "hold")]
            if None in tables:
                raise ItsyError(f"{cell.name}: the setup or hold of {pin.name} at the {edge} edge of {related} has no {kind}")
            setup, hold = (round(table.values[at][at], 3) for table in tables)
            _within(cell, f"setup of {pin.name}", (setup,), tables[:1])
            _within(cell, f"hold of {pin.name}", (hold,), tables[1:])
            lines.append(f"    $setuphold({clock} {related}, {data_edge} {pin.name}, {setup:.3f}, {hold:.3f});")
    return lines


def _edge_delays(cell, pin, related, rising, row, column):
    """(rise, fall) in ns of an output after one edge of the related pin, from the one table of each that a timing
    tool takes for that edge."""
    found = []
    for output_rising in (True, False):
        tables = liberty.edge_tables(cell, pin.name, related, rising, output_rising)
        if len(tables) != 1:
            raise ItsyError(f"{cell.name}: {len(tables)} arcs give {pin.name}'s {'rise' if output_rising else 'fall'} after the "
                            f"{'rising' if rising else 'falling'} edge of {related}, not one")
        found.append(tables[0][0])
    rise, fall = (round(table.values[row][column], 3) for table in found)
    _within(cell, f"delays from {related}", (rise, fall), found)
    return rise, fall


def _pulse(cell):
    """(output pin, related pin) of a pulse generator, which has one output with arcs from one input."""
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    related = {timing.related_pin for pin in outputs for timing in pin.timing if timing.timing_type in liberty.DELAY_TYPES}
    if len(outputs) != 1 or len(related) != 1:
        raise ItsyError(f"{cell.name}: a pulse generator needs one output with arcs from one input, and it has "
                        f"{len(outputs)} outputs with arcs from {len(related)} inputs")
    return outputs[0], related.pop()


def pulse_delays(cell, library, edges):
    """(output pin, related pin, {edge: (rise, fall) in ns}) of a pulse generator at the specify entry, for each
    clock edge that makes a pulse."""
    row, column = entry(library)
    pin, related = _pulse(cell)
    return pin, related, {edge: _edge_delays(cell, pin, related, edge == 1, row, column) for edge in edges}


def pulse_paths(cell, library, edges):
    """An edge path for each clock edge that makes a pulse, with the output's rise and fall after that edge."""
    pin, related, delays = pulse_delays(cell, library, edges)
    lines = [f"    // A pulse on {pin.name} can be narrower than its rise delay. PATHPULSE$ of 0 keeps it where the simulator honours PATHPULSE$.",
             "    // Icarus Verilog ignores it, so with -gspecify such a pulse is rejected and without -gspecify it comes at zero delay.",
             f"    specparam PATHPULSE${related}${pin.name} = 0;"]
    # Icarus Verilog takes an edge path only with a data source, and the pulse carries a 1.
    for edge, (rise, fall) in delays.items():
        lines.append(f"    ({'posedge' if edge == 1 else 'negedge'} {related} => ({pin.name} : 1'b1)) = ({rise:.3f}, {fall:.3f});")
    return lines


def specify(cell, library, pulse_edges=()):
    row, column = entry(library)
    paths, checks = pulse_paths(cell, library, pulse_edges) if pulse_edges else [], []
    for pin in cell.pins:
        for timing in pin.timing:
            if timing.timing_type in liberty.DELAY_TYPES and not pulse_edges:
                rise, fall = _delays(cell, timing, row, column)
                paths.append(f"    {_path(cell, pin, timing)} = ({rise:.3f}, {fall:.3f});")
        checks += _checks(cell, pin, library)
    if not paths and not checks:
        return []
    lines = ["  specify"]
    if paths:
        table = next(timing.cell_rise for pin in cell.pins for timing in pin.timing if timing.timing_type in liberty.DELAY_TYPES)
        lines.append(f"    // cell_rise and cell_fall of {library.name} at input slew {table.index_1[row]:g} ns and load {table.index_2[column]:g} pF")
    lines += paths
    if checks:
        constrained = library.constraint_slews[constraint_entry(library)]
        kinds = [name for name, mark in (("setup", "$setuphold"), ("hold", "$setuphold"), ("pulse width", "$width")) if any(mark in check for check in checks)]
        named = ", ".join(kinds[:-1]) + " and " + kinds[-1] if len(kinds) > 1 else kinds[0]
        lines += [f"    // {named} of {library.name} with every pin at slew {constrained:g} ns", *checks]
    return lines + ["  endspecify"]


def pulse_width(cell, library, edges):
    """ns from the rise to the fall of the narrowest pulse at the specify entry, over the clock edges that make one:
    cell_fall less cell_rise after the same edge."""
    _, related, delays = pulse_delays(cell, library, edges)
    if not delays:
        raise ItsyError(f"{cell.name}: a pulse generator pulses after one clock edge or both, and no edge is given")
    for edge, (rise, fall) in delays.items():
        if fall <= rise:
            raise ItsyError(f"{cell.name}: after the {'rising' if edge == 1 else 'falling'} edge of {related} the pulse falls at "
                            f"{fall} ns, no later than it rises at {rise} ns")
    return min(round(fall - rise, 3) for rise, fall in delays.values())


def text(spec, library, source):
    """The Verilog model of a cell: its hand-written behaviour and a specify block from Liberty."""
    cell = next((cell for cell in library.cells if cell.name == spec.name), None)
    if cell is None:
        raise ItsyError(f"{source} has no cell {spec.name}")
    stated = {pin.name: pin.direction for pin in cell.pins}
    wanted = {pin: "input" for pin in spec.inputs} | {pin: "output" for pin in spec.outputs}
    if stated != wanted:
        raise ItsyError(f"{spec.name}: pins in {source} are {stated}, and the cell has {wanted}")
    if wanted and not spec.verilog.strip():
        raise ItsyError(f"{spec.name} has signal pins and no Verilog behaviour")
    lines = [f"// Generated by itsy.views.verilog from the behaviour of {spec.name} in itsy.cells and from {source}; do not edit.",
             "`timescale 1ns/1ps", "`celldefine", f"module {spec.name} ({', '.join(wanted)});"]
    lines += [f"  {direction} {', '.join(pins)};" for direction, pins in (("input", spec.inputs), ("output", spec.outputs)) if pins]
    behaviour = [f"  {line.rstrip()}" if line.strip() else "" for line in textwrap.dedent(spec.verilog).strip("\n").split("\n")]
    if spec.kind == "pulse":
        row, column = entry(library)
        table = next(timing.cell_rise for pin in cell.pins for timing in pin.timing)
        lines += ["", f"  // WIDTH is the narrowest pulse, cell_fall less cell_rise after the same clock edge, of {library.name} at input slew "
                      f"{table.index_1[row]:g} ns and load {table.index_2[column]:g} pF",
                  f"  localparam WIDTH = {pulse_width(cell, library, spec.pulse_edges):.3f};"]
    lines += (["", *behaviour] if spec.verilog.strip() else [])
    timing = specify(cell, library, spec.pulse_edges if spec.kind == "pulse" else ())
    lines += ["", *timing] if timing else []
    return "\n".join(lines + ["endmodule", "`endcelldefine", ""])


def write_verilog(cell_name, typical_lib_path, out_path):
    from itsy import cells

    spec = cells.get(cell_name).SPEC
    library = liberty.load(typical_lib_path)
    out_path = Path(out_path)
    writable(out_path.parent)
    write_text(out_path, text(spec, library, Path(typical_lib_path).name))
    return out_path
