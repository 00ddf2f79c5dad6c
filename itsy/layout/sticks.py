"""Stick layout: two transistor rows on shared columns, solved from the rule table."""

from dataclasses import dataclass, field

from itsy import ItsyError
from itsy.layout import Box
from itsy.layout.template import HEIGHT, SITE_WIDTH, WELL_EDGE, centred, pin_x, sites, up

OPEN = "~"


@dataclass
class Column:
    index: int
    gate: bool
    x0: int = 0
    x1: int = 0


@dataclass
class Sticks:
    """Columns alternate between diffusion (even index) and gate (odd index) in both rows.

    A diffusion entry is a net (contacted), "~" (an uncontacted node between series gates or at an
    island end) or None (no diffusion, which splits islands). A gate entry is a net or None. Widths
    are in nm for the whole row, and each finger is a gate column of its own.
    """

    nmos: list
    pmos: list
    width_n: int
    width_p: int
    straps: list = field(default_factory=list)  # diffusion columns joined across the channel
    gate_pins: dict = field(default_factory=dict)  # gate net: (gate column, pin column)
    net_pins: dict = field(default_factory=dict)  # strapped net: pin column
    min_sites: int = 0


def _rows(sticks):
    if len(sticks.nmos) != len(sticks.pmos):
        raise ItsyError("the NMOS and PMOS rows need the same number of columns")
    if len(sticks.nmos) % 2 == 0:
        raise ItsyError("a row starts and ends on a diffusion column")
    return {"n": sticks.nmos, "p": sticks.pmos}


def _islands(row):
    """(first column, last column) of each diffusion island of a row."""
    found, start = [], None
    for index in range(0, len(row), 2):
        if row[index] is None:
            if start is not None:
                found.append((start, index - 2))
            start = None
            if index + 1 < len(row) and row[index + 1] is not None:
                raise ItsyError(f"gate column {index + 1} has no diffusion on its left")
        elif start is None:
            if index > 0 and row[index - 1] is not None:
                raise ItsyError(f"gate column {index - 1} has no diffusion on its right")
            start = index
    if start is not None:
        found.append((start, len(row) - 1))
    return found


def solve_columns(template, sticks):
    """x of every column and the x extent of every island, left to right, from the rule table only."""
    nm = template.nm
    rows = _rows(sticks)
    for row in rows.values():
        _islands(row)
    columns = [Column(index, bool(index % 2)) for index in range(len(sticks.nmos))]
    state = {key: ("gap", None) for key in rows}
    islands = {key: [] for key in rows}
    left = {}

    def start(key):
        previous = state[key][1]
        return template.side_activ(key == "p") if previous is None else previous + nm("Act.b")

    for column in columns:
        needs = []
        for key, row in rows.items():
            entry, (what, x) = row[column.index], state[key]
            if entry is None:
                continue
            if column.gate:
                needs.append(template.side_gate(key == "p"))
                needs.append({"contact": x + nm("Cnt.f") if x is not None else 0,
                              "open": x + nm("Gat.b") if x is not None else 0,
                              "open-start": x + nm("Act.c") if x is not None else 0}[what])
            elif entry != OPEN:
                needs.append(x + nm("Cnt.f") if what == "gate" else start(key) + nm("Cnt.c"))
        contacted = not column.gate and any(row[column.index] not in (None, OPEN) for row in rows.values())
        if column.gate or contacted:
            column.x0 = up(max(needs, default=0), template.grid)
            column.x1 = column.x0 + (nm("Gat.a") if column.gate else nm("Cnt.a"))
        else:
            column.x0 = column.x1 = columns[column.index - 1].x1 if column.index else 0

        for key, row in rows.items():
            entry, (what, x) = row[column.index], state[key]
            if column.gate:
                if entry is not None:
                    state[key] = ("gate", column.x1)
                continue
            if entry is None:
                if what != "gap":
                    islands[key].append((left[key], _island_end(template, what, x)))
                    state[key] = ("gap", islands[key][-1][1])
                continue
            if what == "gap":
                left[key] = start(key) if entry == OPEN else column.x0 - nm("Cnt.c")
                state[key] = ("open-start", left[key]) if entry == OPEN else ("contact", column.x1)
            else:
                state[key] = ("open", x) if entry == OPEN else ("contact", column.x1)
    for key in rows:
        what, x = state[key]
        if what != "gap":
            islands[key].append((left[key], _island_end(template, what, x)))
    return columns, islands


def _island_end(template, what, x):
    if what == "contact":
        return x + template.nm("Cnt.c")
    if what == "open":
        return x + template.nm("Act.c")
    raise ItsyError("an island ends on a gate or holds no gate")


def _contacts(template, y0, y1, what):
    """Contacts spread over [y0, y1]: (first y, count)."""
    nm = template.nm
    span, pitch = y1 - y0, nm("Cnt.a") + nm("Cnt.b")
    count = (span + nm("Cnt.b")) // pitch
    if count < 1:
        raise ItsyError(f"{what}: no room for a contact in {span} nm")
    used = count * pitch - nm("Cnt.b")
    return y0 + (span - used) // 2 // template.grid * template.grid, count


def draw_sticks(template, drawing_name, sticks, rails=("VSS", "VDD")):
    """Draw both rows, their contacts, straps, gate contacts and pins into a new frame."""
    nm, grid = template.nm, template.grid
    rows = _rows(sticks)
    columns, islands = solve_columns(template, sticks)
    bands = {}
    for key, width in (("n", sticks.width_n), ("p", sticks.width_p)):
        if width % grid or width < nm("Act.a"):
            raise ItsyError(f"{drawing_name}: width {width} nm is off grid or below Act.a")
        if key == "n":
            band = (template.nmos_top - width, template.nmos_top)
            if band[0] < template.nmos_floor:
                raise ItsyError(f"{drawing_name}: NMOS width {width} nm exceeds the template's {template.nmos_top - template.nmos_floor} nm")
        else:
            band = (template.pmos_bottom, template.pmos_bottom + width)
            if band[1] > template.pmos_ceiling:
                raise ItsyError(f"{drawing_name}: PMOS width {width} nm exceeds the template's {template.pmos_ceiling - template.pmos_bottom} nm")
        bands[key] = band

    # outline
    right = 0
    for key, extents in islands.items():
        for _, x1 in extents:
            right = max(right, x1 + template.side_activ(key == "p"))
    pad = nm("Cnt.a") + 2 * nm("Cnt.d")
    pin_columns = [pin for _, pin in sticks.gate_pins.values()] + list(sticks.net_pins.values())
    for pin in pin_columns:
        right = max(right, pin_x(pin) + pad // 2 + template.half("Gat.b"))
    width = max(sites(right), sticks.min_sites * 480)
    drawing = template.frame(drawing_name, width)
    template.wells(drawing)

    # diffusion and gates
    for key, extents in islands.items():
        low, high = bands[key]
        for x0, x1 in extents:
            island = Box(x0, low, x1, high)
            if island.width * island.height < template.area("Act.d"):
                raise ItsyError(f"{drawing_name}: a diffusion island of {island.width} x {island.height} nm is below Act.d; widen its devices")
            drawing.add("Activ", island)
    for column in columns:
        if not column.gate:
            continue
        nets = {key: rows[key][column.index] for key in rows if rows[key][column.index] is not None}
        if "n" in nets and "p" in nets and nets["n"] == nets["p"]:
            drawing.add("GatPoly", Box(column.x0, bands["n"][0] - nm("Gat.c"), column.x1, bands["p"][1] + nm("Gat.c")), nets["n"])
        else:
            for key, net in nets.items():
                low, high = bands[key]
                gate = Box(column.x0, low - nm("Gat.c"), column.x1, high + nm("Gat.c"))
                short = max(0, up(-(-template.area("Gat.e") // gate.width), grid) - gate.height)
                # A short gate grows into the channel, away from the rail, to reach Gat.e.
                gate = Box(gate.x0, gate.y0, gate.x1, gate.y1 + short) if key == "n" else Box(gate.x0, gate.y0 - short, gate.x1, gate.y1)
                drawing.add("GatPoly", gate, net)

    # diffusion contacts
    strips = {}
    rail_of = {"n": rails[0], "p": rails[1]}
    for key, row in rows.items():
        low, high = bands[key]
        for column in columns:
            net = row[column.index]
            if column.gate or net in (None, OPEN):
                continue
            y0, y1 = low + nm("Cnt.c"), high - nm("Cnt.c")
            on_rail = net == rail_of[key]
            if not on_rail:
                if key == "n":
                    y0 = max(y0, template.vss_top + template.rail_gap(nm("Cnt.a")) + nm("M1.c1"))
                else:
                    y1 = min(y1, template.vdd_bottom - template.rail_gap(nm("Cnt.a")) - nm("M1.c1"))
            first, count = _contacts(template, y0, y1, f"{drawing_name} column {column.index}")
            pitch = nm("Cnt.a") + nm("Cnt.b")
            for number in range(count):
                bottom = first + number * pitch
                drawing.add("Cont", Box(column.x0, bottom, column.x1, bottom + nm("Cnt.a")), net)
            strip = Box(column.x0, first - nm("M1.c1"), column.x1, first + (count - 1) * pitch + nm("Cnt.a") + nm("M1.c1"))
            if on_rail:
                strip = strip.hull(Box(column.x0, 0, column.x1, 1)) if key == "n" else strip.hull(Box(column.x0, HEIGHT - 1, column.x1, HEIGHT))
            strip = _with_area(template, strip, key, on_rail)
            strips[key, column.index] = strip
            if column.index not in sticks.straps:
                drawing.add("Metal1", strip, net)

    # straps across the channel
    for index in sticks.straps:
        net = rows["n"][index]
        if net != rows["p"][index] or (("n", index) not in strips) or (("p", index) not in strips):
            raise ItsyError(f"{drawing_name}: strap at column {index} needs one contacted net in both rows")
        drawing.add("Metal1", strips["n", index].hull(strips["p", index]), net)
        if net in sticks.net_pins:
            _pin_on_strap(template, drawing, net, strips["n", index], sticks.net_pins[net])

    # gate contacts under input pins
    for net, (index, pin) in sticks.gate_pins.items():
        column = columns[index]
        if not column.gate or net not in (rows["n"][index], rows["p"][index]):
            raise ItsyError(f"{drawing_name}: column {index} is no gate of {net}")
        centre = pin_x(pin)
        contact = Box(*_span(centre, nm("Cnt.a"), grid, WELL_EDGE))
        _channel_fits(template, contact.grown(nm("Cnt.e")), drawing_name, net)
        poly_pad = contact.grown(nm("Cnt.d"))
        drawing.add("GatPoly", poly_pad, net)
        low, high = centred(WELL_EDGE, nm("Gat.a"), grid)
        bar = Box(min(column.x0, poly_pad.x0), low, max(column.x1, poly_pad.x1), high)
        drawing.add("GatPoly", bar, net)
        drawing.add("Cont", contact, net)
        metal = _clear_pad(template, drawing, _pin_box(template, centre), net, pin)
        drawing.add("Metal1", metal, net)
        drawing.pin(net, metal, direction="INPUT")
    return drawing, columns


def _pin_box(template, centre):
    """A Metal1 pad that holds one Via1 and one Cont, centred on the channel."""
    nm = template.nm
    grid = template.grid
    width = up(max(nm("V1.a") + 2 * nm("V1.c"), nm("M1.a"), nm("Cnt.a")), 2 * grid)
    height = up(max(nm("V1.a") + 2 * nm("V1.c1"), nm("Cnt.a") + 2 * nm("M1.c1")), 2 * grid)
    x0, x1 = centred(centre, width, grid)
    y0, y1 = centred(WELL_EDGE, height, grid)
    return Box(x0, y0, x1, y1)


def _gap(one, other):
    dx = max(0, one.x0 - other.x1, other.x0 - one.x1)
    dy = max(0, one.y0 - other.y1, other.y0 - one.y1)
    return (dx * dx + dy * dy) ** 0.5


def _clear_pad(template, drawing, site, net, pin):
    """The smallest pad of M1.d that holds the via site and keeps M1.b to other nets, taller first."""
    nm, grid = template.nm, template.grid
    need = template.area("M1.d")
    others = [box for layer, box, owner in drawing.shapes if layer == "Metal1" and owner != net]
    left, right = pin * SITE_WIDTH + template.half("M1.b"), (pin + 1) * SITE_WIDTH - template.half("M1.b")

    def clear(box):
        return box.x0 >= left and box.x1 <= right and all(_gap(box, other) >= nm("M1.b") for other in others)

    if not clear(site):
        raise ItsyError(f"{drawing.name}: the {net} pin at {site} is too close to other wiring")
    tall = site
    while clear(grown := Box(tall.x0, tall.y0 - grid, tall.x1, tall.y1)):
        tall = grown
    while clear(grown := Box(tall.x0, tall.y0, tall.x1, tall.y1 + grid)):
        tall = grown
    for width in range(site.width, right - left + 1, grid):
        height = max(site.height, up(-(-need // width), grid))
        if height > tall.height:
            continue
        y0 = min(max(tall.y0, site.y0 - (height - site.height) // 2 // grid * grid), tall.y1 - height)
        y0 = min(y0, site.y0)
        extra = width - site.width
        for shift in sorted(range(0, extra + 1, grid), key=lambda shift: abs(2 * shift - extra)):
            candidate = Box(site.x0 - shift, y0, site.x1 + extra - shift, y0 + height)
            if clear(candidate):
                return candidate
    raise ItsyError(f"{drawing.name}: no room to give the {net} pin {template.rules['M1.d']} um2 at column {pin}")


def _span(centre, size, grid, middle):
    x0, x1 = centred(centre, size, grid)
    y0, y1 = centred(middle, size, grid)
    return x0, y0, x1, y1


def _pin_on_strap(template, drawing, net, strip, pin):
    metal = _pin_box(template, pin_x(pin))
    if metal.x1 < strip.x0 or metal.x0 > strip.x1:
        low, high = centred(WELL_EDGE, template.nm("M1.a"), template.grid)
        bar = Box(min(metal.x0, strip.x0), low, max(metal.x1, strip.x1), high)
        drawing.add("Metal1", bar, net)
    drawing.add("Metal1", metal, net)
    drawing.pin(net, metal, direction="OUTPUT")


def _channel_fits(template, box, name, net):
    if box.y0 < template.nmos_top or box.y1 > template.pmos_bottom:
        raise ItsyError(f"{name}: the gate contact of {net} does not fit between the rows")


def _with_area(template, strip, key, on_rail):
    """Lengthen a short contact strip to M1.d, away from its rail."""
    need = template.area("M1.d")
    if strip.width * strip.height >= need:
        return strip
    length = up(-(-need // strip.width), template.grid)
    extra = length - strip.height
    if key == "n":
        return Box(strip.x0, strip.y0, strip.x1, strip.y1 + extra)
    return Box(strip.x0, strip.y0 - extra, strip.x1, strip.y1)
