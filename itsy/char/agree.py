from itsy.views import liberty

CONSTRAINT_PS = 1  # ps that a setup, hold or pulse width may move
SHARE = 0.01  # share by which any other figure may move


def differences(built, committed):
    """[what moved, as a line] between two Liberty libraries of one corner: every constraint within CONSTRAINT_PS,
    every delay, slew, energy, capacitance and leakage within SHARE of the committed value, and nothing missing on
    either side."""
    found = []
    cells = {cell.name: cell for cell in built.cells}
    for cell in committed.cells:
        if cell.name not in cells:
            found.append(f"{cell.name}: not built")
            continue
        found += _cells(cells.pop(cell.name), cell)
    found += [f"{name}: not committed" for name in cells]
    return found


def _cells(built, committed):
    where = committed.name
    found = _figures(f"{where} leakage", built.leakage, committed.leakage)
    pins = {pin.name: pin for pin in built.pins}
    for pin in committed.pins:
        if pin.name not in pins:
            found.append(f"{where} pin {pin.name}: not built")
            continue
        found += _pins(f"{where} pin {pin.name}", pins.pop(pin.name), pin)
    return found + [f"{where} pin {name}: not committed" for name in pins]


def _pins(where, built, committed):
    keys = ("capacitance", "rise_capacitance", "fall_capacitance")
    found = _figures(where, {key: getattr(built, key) for key in keys}, {key: getattr(committed, key) for key in keys})
    for kind, key in (("timing", lambda timing: (timing.related_pin, timing.timing_type)),
                      ("internal_power", lambda power: (power.related_pin, power.when))):
        groups = {key(group): group for group in getattr(built, kind)}
        for group in getattr(committed, kind):
            name = f"{where} {kind} {'/'.join(str(part) for part in key(group))}"
            if key(group) not in groups:
                found.append(f"{name}: not built")
                continue
            other = groups.pop(key(group))
            for table in vars(group):
                if isinstance(getattr(group, table), liberty.Table) or isinstance(getattr(other, table), liberty.Table):
                    found += _tables(f"{name} {table}", getattr(other, table), getattr(group, table), "constraint" in table)
        found += [f"{where} {kind} {'/'.join(str(part) for part in name)}: not committed" for name in groups]
    return found


def _tables(where, built, committed, constraint):
    if built is None or committed is None:
        return [f"{where}: {'not built' if built is None else 'not committed'}"]
    if (built.index_1, built.index_2) != (committed.index_1, committed.index_2):
        return [f"{where}: indices {built.index_1} by {built.index_2}, committed {committed.index_1} by {committed.index_2}"]
    found = []
    for i, (row, committed_row) in enumerate(zip(built.values, committed.values)):
        for j, (value, was) in enumerate(zip(row, committed_row)):
            if constraint and abs(value - was) * 1000 > CONSTRAINT_PS + 1e-9:
                found.append(f"{where} [{i}][{j}]: {value * 1000:.0f} ps, committed {was * 1000:.0f} ps")
            elif not constraint and not _near(value, was):
                found.append(f"{where} [{i}][{j}]: {value:.6g}, committed {was:.6g}")
    return found


def _figures(where, built, committed):
    found = []
    for key in sorted(set(built) | set(committed), key=str):
        value, was = built.get(key), committed.get(key)
        if value is None or was is None:
            if value is not was:
                found.append(f"{where} {key}: {'not built' if value is None else 'not committed'}")
        elif not _near(value, was):
            found.append(f"{where} {key}: {value:.6g}, committed {was:.6g}")
    return found


def _near(value, was):
    return abs(value - was) <= SHARE * abs(was)
