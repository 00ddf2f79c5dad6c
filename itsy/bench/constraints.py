from dataclasses import dataclass

import numpy as np

from itsy import ItsyError
from itsy.views import liberty

# The benches measure at these thresholds, so the Liberty file must use the same.
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1}
VARIABLES = ("constrained_pin_transition", "related_pin_transition")
EDGES = ("rise", "fall")  # of the constrained pin


@dataclass(frozen=True)
class Table:
    """Constraint values in ns, in rows of constrained-pin slew (index_1) and columns of related-pin slew (index_2)."""

    index_1: tuple
    index_2: tuple
    values: tuple
    where: str

    def at(self, constrained, related):
        """Bilinear interpolation. A slew outside the table is an error, because nothing was characterised there."""
        for slew, index, name in ((constrained, self.index_1, VARIABLES[0]), (related, self.index_2, VARIABLES[1])):
            if not index[0] <= slew <= index[-1]:
                raise ItsyError(f"{self.where}: {name} {slew:.4g} ns lies outside the table, {index[0]:g} to {index[-1]:g} ns")
        rows = np.array([np.interp(related, self.index_2, row) for row in self.values])
        return float(np.interp(constrained, self.index_1, rows))


def _check_header(top, where):
    if top.get("time_unit") != "1ns":
        raise ItsyError(f"{where}: time_unit is {top.get('time_unit')!r}, and the benches read ns")
    for key, wanted in THRESHOLDS.items():
        given = top.get(key)
        if given is None:
            raise ItsyError(f"{where}: the library gives no {key}")
        try:
            if float(given) != wanted:
                raise ItsyError(f"{where}: {key} is {given}, and the benches measure at {wanted}")
        except ValueError:
            raise ItsyError(f"{where}: {key} is {given!r}, not a number") from None


def _index(group, template, key, where):
    if key in group.complex:
        arguments = group.complex[key][0]
    elif template is not None and key in template.complex:
        arguments = template.complex[key][0]
    else:
        raise ItsyError(f"{where}:{group.line}: {group.kind} has no {key}, nor does its template")
    try:
        values = tuple(float(part) for argument in arguments for part in argument.split(","))
    except ValueError:
        raise ItsyError(f"{where}:{group.line}: {key} of {group.kind} holds something that is not a number") from None
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise ItsyError(f"{where}:{group.line}: {key} of {group.kind} must rise through two or more slews, not {values}")
    return values


def _table(group, templates, where):
    template = templates.get(group.name)
    if template is None:
        raise ItsyError(f"{where}:{group.line}: {group.kind} uses template {group.name!r}, which the library does not define")
    variables = (template.get("variable_1"), template.get("variable_2"))
    if variables != VARIABLES:
        raise ItsyError(f"{where}:{template.line}: template {group.name} has variables {variables}, not {VARIABLES}")
    index_1, index_2 = (_index(group, template, key, where) for key in ("index_1", "index_2"))
    if "values" not in group.complex:
        raise ItsyError(f"{where}:{group.line}: {group.kind} has no values")
    try:
        rows = tuple(tuple(float(part) for part in row.split(",")) for row in group.complex["values"][0])
    except ValueError:
        raise ItsyError(f"{where}:{group.line}: the values of {group.kind} hold something that is not a number") from None
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise ItsyError(f"{where}:{group.line}: {group.kind} of {len(index_1)} x {len(index_2)} points holds "
                        f"{[len(row) for row in rows]} values a row")
    return Table(index_1, index_2, rows, f"{where}:{group.line}")


def read(path, cell, pin, related_pin, kinds):
    """{(timing_type, edge): Table} for each timing type in kinds and each edge of the constrained pin."""
    where = str(path)
    top = liberty.read(path)
    _check_header(top, where)
    templates = {group.name: group for group in top.all("lu_table_template")}
    cells = [group for group in top.all("cell") if group.name == cell]
    if len(cells) != 1:
        raise ItsyError(f"{where}: {len(cells)} cells named {cell}, not one")
    pins = [group for group in cells[0].all("pin") if group.name == pin]
    if len(pins) != 1:
        raise ItsyError(f"{where}:{cells[0].line}: cell {cell} has {len(pins)} pins named {pin}, not one")
    found = {}
    for kind in kinds:
        timings = [group for group in pins[0].all("timing")
                   if group.get("timing_type") == kind and group.get("related_pin") == related_pin]
        if len(timings) != 1:
            raise ItsyError(f"{where}:{pins[0].line}: pin {pin} of {cell} has {len(timings)} {kind} groups "
                            f"related to {related_pin}, not one")
        for edge in EDGES:
            tables = timings[0].all(f"{edge}_constraint")
            if len(tables) != 1:
                raise ItsyError(f"{where}:{timings[0].line}: {kind} of {cell}/{pin} has {len(tables)} {edge}_constraint tables, not one")
            found[kind, edge] = _table(tables[0], templates, where)
    return found
