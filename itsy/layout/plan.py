"""Row cells from a column plan, placed left to right by the rule table."""

import math
from dataclasses import dataclass, field

import gdstk

from itsy import ItsyError
from itsy.layout import Box
from itsy.layout.template import HEIGHT, SITE_WIDTH, WELL_EDGE, centred, pin_x, sites, up

OPEN = "~"
POLY = "poly:"  # key prefix of a poly comb along a channel track
SUPPLY = {"n": "VSS", "p": "VDD"}
TRACKS = {1: ("mid",), 2: ("lo", "hi"), 3: ("lo", "mid", "hi"), 4: ("lo", "mid_lo", "mid_hi", "hi")}


@dataclass(frozen=True)
class Diff:
    """A diffusion column. Each row holds a net (contacted), "~" (diffusion without contact) or None.

    n_to and p_to name the channel track that the row's contact strip runs to; strap joins both strips
    across the channel. width_n and width_p (nm) set the width of the island that holds the column. step_n and
    step_p (nm) give the island another width from the middle of this column on; the column's contacts keep to the
    narrower of the two, and both edges of the island on the channel side stay in line.
    """

    n: str = None
    p: str = None
    n_to: str = None
    p_to: str = None
    strap: bool = False
    width_n: int = None
    width_p: int = None
    step_n: int = None
    step_p: int = None


@dataclass(frozen=True)
class Gate:
    """A gate column: the gate net of each row, or None, and the tracks that carry a contact on the gate.

    tie runs the gate on to a poly wire that joins every gate of its net tied to the same place: a bus under a
    rail (vss_bus or vdd_bus) or a channel track, where the poly makes a comb across the fingers of a driver.
    """

    n: str = None
    p: str = None
    at: tuple = ()
    tie: str = None
    length: int = None  # nm, the channel length where it is longer than Gat.a


@dataclass(frozen=True)
class Contact:
    """A gate contact off its gate, joined to the nearest gate of the net to its left by poly along the track.

    With pin set, the contact sits under the net's pin on the pin grid.
    """

    net: str
    track: str = "mid"
    pin: bool = False


@dataclass(frozen=True)
class Jumper:
    """A poly strap across the channel with a contact on each of its tracks, which joins the net's wires there.

    It stays clear of both diffusion rows, so a Metal1 wire on a track between its contacts passes over it.
    """

    net: str
    tracks: tuple


@dataclass(frozen=True)
class Pin:
    """A signal pin on the pin grid: a Metal1 pad on the track that holds one Via1."""

    net: str
    track: str = "mid"


@dataclass
class Plan:
    elements: list
    width_n: int
    width_p: int
    channel: int = 1
    directions: dict = field(default_factory=dict)  # pin net: OUTPUT or INPUT (default)


@dataclass
class Shape:
    layer: str  # Activ, GatPoly, Cont, Metal1, and the tags "diffcont" and "polycont" for contacts
    box: Box
    net: str = None
    island: tuple = None  # (row, number) of an Activ footprint or of the diffusion a gate crosses
    row: str = None
    segment: tuple = ()  # the stretch of one width within each island, for the diffusion drawn

    def moved(self, dx):
        return Shape(self.layer, Box(self.box.x0 + dx, self.box.y0, self.box.x1 + dx, self.box.y1), self.net, self.island, self.row,
                     self.segment)


class Frame:
    """The fixed y of every track and band of one plan."""

    def __init__(self, template, plan):
        nm = template.nm
        self.template = template
        if plan.channel not in TRACKS:
            raise ItsyError(f"a plan has 1 to 4 channel tracks, not {plan.channel}")
        self.pad = (up(nm("V1.a") + 2 * nm("V1.c1"), 2 * template.grid), up(nm("V1.a") + 2 * nm("V1.c"), 2 * template.grid))
        self.half_pad = self.pad[1] // 2
        names = TRACKS[plan.channel]
        # Tracks sit symmetric about the well edge, so an even count needs a pitch of whole double grid steps.
        step = template.grid * (2 if len(names) % 2 == 0 else 1)
        pitch = up(self.half_pad + nm("M1.b") + nm("M1.a") // 2, step)
        middle = (len(names) - 1) / 2
        self.tracks = {name: WELL_EDGE + round((k - middle) * pitch) for k, name in enumerate(names)}
        inset = nm("Cnt.c") - nm("M1.c1")
        clear = up(max(self.half_pad + nm("M1.b") - inset, nm("Cnt.a") // 2 + nm("Cnt.e")), template.grid)
        self.nmos_top = min(template.nmos_top, min(self.tracks.values()) - clear)
        self.pmos_bottom = max(template.pmos_bottom, max(self.tracks.values()) + clear)
        # Poly buses under the rails keep half of Gat.b from the cell edge, where the next row's bus may lie.
        edge = template.half("Gat.b")
        self.buses = {"vss_bus": (edge, edge + nm("Gat.a")), "vdd_bus": (HEIGHT - edge - nm("Gat.a"), HEIGHT - edge)}

    def bus(self, name):
        if name not in self.buses:
            raise ItsyError(f"no poly bus '{name}'; there are {', '.join(self.buses)}")
        return self.buses[name]

    def poly_wire(self, place):
        """The y span of a poly wire: a bus, or a comb along a channel track."""
        if place in self.buses:
            return self.buses[place]
        return centred(self.track(place), self.template.nm("Gat.a"), self.template.grid)

    def tied_row(self, place):
        """The row whose gate reaches a poly wire: NMOS for the bus under VSS and tracks below the well edge."""
        if place in self.buses:
            return "n" if place == "vss_bus" else "p"
        return "n" if self.track(place) < WELL_EDGE else "p"

    def track(self, name):
        if name not in self.tracks:
            raise ItsyError(f"no track '{name}' in a channel of {', '.join(self.tracks)}")
        return self.tracks[name]

    def band(self, row, width):
        template = self.template
        if width % template.grid or width < template.nm("Act.a"):
            raise ItsyError(f"width {width} nm is off grid or below Act.a")
        if row == "n":
            low, high = self.nmos_top - width, self.nmos_top
            if low < template.nmos_floor:
                raise ItsyError(f"NMOS width {width} nm exceeds the template's {self.nmos_top - template.nmos_floor} nm here")
            return low, high
        low, high = self.pmos_bottom, self.pmos_bottom + width
        if high > template.pmos_ceiling:
            raise ItsyError(f"PMOS width {width} nm exceeds the template's {template.pmos_ceiling - self.pmos_bottom} nm here")
        return low, high


def _islands(plan):
    """{(row, element index): island number} for every column that holds diffusion, and each island's width."""
    member, widths = {}, {}
    for row in ("n", "p"):
        number, current, last_gate = 0, None, None
        for index, element in enumerate(plan.elements):
            if isinstance(element, Diff):
                entry = getattr(element, row)
                if entry is None:
                    if current is not None and last_gate == "open":
                        raise ItsyError(f"element {index}: a gate in row {row} has no diffusion on its right")
                    current, last_gate = None, None
                    continue
                if current is None:
                    number += 1
                    current = number
                    widths[row, current] = None
                member[row, index] = current
                width = getattr(element, f"width_{row}")
                if width is not None:
                    if widths[row, current] not in (None, width):
                        raise ItsyError(f"element {index}: island {current} of row {row} is given two widths")
                    widths[row, current] = width
                last_gate = "closed"
            elif isinstance(element, Gate) and getattr(element, row) is not None:
                if current is None:
                    raise ItsyError(f"element {index}: the gate {getattr(element, row)} in row {row} has no diffusion on its left")
                member[row, index] = current
                last_gate = "open"
        if current is not None and last_gate == "open":
            raise ItsyError(f"the last gate in row {row} has no diffusion on its right")
    for key, width in widths.items():
        if width is None:
            widths[key] = plan.width_n if key[0] == "n" else plan.width_p
    return member, widths


def _stretches(plan, member, widths):
    """{(row, element index): (width left of the column's middle, width right of it, segment of each side)} of every
    column of an island, where step_n and step_p change the width on the way."""
    found, current, segment = {}, {}, {}
    for index, element in enumerate(plan.elements):
        for row in ("n", "p"):
            if (row, index) not in member:
                continue
            island = member[row, index]
            if current.get(row, (None,))[0] != island:
                current[row] = (island, widths[row, island])
                segment[row] = 0
            width = current[row][1]
            step = getattr(element, f"step_{row}", None) if isinstance(element, Diff) else None
            if step is not None and step != width:
                found[row, index] = (width, step, (segment[row], segment[row] + 1))
                current[row] = (island, step)
                segment[row] += 1
            else:
                found[row, index] = (width, width, (segment[row], segment[row]))
    return found


class Placer:
    """Places the plan's elements left to right, each as far left as the rules allow."""

    def __init__(self, template, plan, name):
        self.template, self.plan, self.name = template, plan, name
        self.frame = Frame(template, plan)
        self.member, self.widths = _islands(plan)
        self.stretches = _stretches(plan, self.member, self.widths)
        self.bands = {(row, width): self.frame.band(row, width) for (row, _), (left, right, _) in self.stretches.items()
                      for width in (left, right)}
        self.placed = []  # absolute shapes
        self.origins = []
        self.spacing = self._spacing()
        self.gate_of, self.reach, self.upright = {}, {}, {}
        latest = {}
        for index, element in enumerate(plan.elements):
            if isinstance(element, Gate):
                latest.update({getattr(element, row): index for row in ("n", "p") if getattr(element, row) is not None})
            elif isinstance(element, Contact):
                if element.net not in latest:
                    raise ItsyError(f"{name}: the contact of {element.net} at element {index} has no gate of that net on its left")
                self.gate_of[index] = latest[element.net]
                self.reach.setdefault(latest[element.net], []).append((element.net, self.frame.track(element.track)))

    def nm(self, key):
        return self.template.nm(key)

    def _spacing(self):
        nm = self.nm
        return {("Metal1", "Metal1"): nm("M1.b"), ("GatPoly", "GatPoly"): nm("Gat.b"),
                ("diffcont", "diffcont"): nm("Cnt.b"), ("polycont", "polycont"): nm("Cnt.b"),
                ("diffcont", "polycont"): nm("Cnt.b"), ("diffcont", "GatPoly"): nm("Cnt.f"),
                ("polycont", "Activ"): nm("Cnt.e"), ("GatPoly", "Activ"): nm("Gat.d"), ("Activ", "Activ"): nm("Act.b")}

    def band(self, row, index, side=None):
        """(low, high) of the island at a column: the narrower side of a step, or the side named (0 left, 1 right)."""
        left, right, _ = self.stretches[row, index]
        if side is None:
            return max((self.bands[row, left], self.bands[row, right]), key=lambda band: band[0] if row == "n" else -band[1])
        return self.bands[row, (left, right)[side]]

    def segments(self, row, index):
        return self.stretches[row, index][2]

    # shapes of each element, relative to its origin
    def strip(self, index, row, net):
        nm, grid, template = self.nm, self.template.grid, self.template
        low, high = self.band(row, index)
        y0, y1 = low + nm("Cnt.c"), high - nm("Cnt.c")
        on_rail = net == SUPPLY[row]
        if not on_rail:
            if row == "n":
                y0 = max(y0, template.vss_top + template.rail_gap(nm("Cnt.a")) + nm("M1.c1"))
            else:
                y1 = min(y1, template.vdd_bottom - template.rail_gap(nm("Cnt.a")) - nm("M1.c1"))
        pitch = nm("Cnt.a") + nm("Cnt.b")
        count = (y1 - y0 + nm("Cnt.b")) // pitch
        if count < 1:
            raise ItsyError(f"{self.name}: no room for a {net} contact at element {index}")
        first = y0 + (y1 - y0 - (count * pitch - nm("Cnt.b"))) // 2 // grid * grid
        shapes = [Shape("diffcont", Box(0, first + k * pitch, nm("Cnt.a"), first + k * pitch + nm("Cnt.a")), net)
                  for k in range(count)]
        wide = max(nm("Cnt.a"), nm("M1.a"))
        left = (nm("Cnt.a") - wide) // 2 // grid * grid
        right = left + wide
        metal = Box(left, first - nm("M1.c1"), right, first + (count - 1) * pitch + nm("Cnt.a") + nm("M1.c1"))
        if on_rail:
            metal = metal.hull(Box(left, 0, right, 1) if row == "n" else Box(left, HEIGHT - 1, right, HEIGHT))
        elif metal.width * metal.height < template.area("M1.d"):
            length = up(-(-template.area("M1.d") // metal.width), grid)
            extra = length - metal.height
            metal = Box(left, metal.y0, right, metal.y1 + extra) if row == "n" else Box(left, metal.y0 - extra, right, metal.y1)
        island = (row, self.member[row, index])
        middle = self.step_at(row, index)
        activ = []
        for side, (x0, x1) in enumerate(((-nm("Cnt.c"), middle), (middle, nm("Cnt.a") + nm("Cnt.c")))):
            low, high = self.band(row, index, side)
            activ.append(Shape("Activ", Box(x0, low, x1, high), island=island, row=row, segment=self.segments(row, index)[side]))
        return shapes + activ, metal

    def step_at(self, row, index):
        """x of a step in the island's width within a contacted column, from the left edge of its contacts. The wider
        side must reach Act.c past its own gate, and the narrower side's gate must keep Gat.d from the wider side."""
        nm, grid = self.nm, self.template.grid
        left, right, _ = self.stretches[row, index]
        if left == right:
            return nm("Cnt.a") // 2 // grid * grid
        if left > right:
            step, limit = up(nm("Act.c") - nm("Cnt.f"), grid), nm("Cnt.a") + nm("Cnt.f") - nm("Gat.d")
            fits = step <= limit
        else:
            step, limit = (nm("Cnt.a") + nm("Cnt.f") - nm("Act.c")) // grid * grid, nm("Gat.d") - nm("Cnt.f")
            fits = step >= limit
        if not fits:
            raise ItsyError(f"{self.name}: the step in width at element {index} leaves no room for Act.c and Gat.d")
        return step

    def diff_shapes(self, index, element):
        nm = self.nm
        shapes, strips = [], {}
        for row in ("n", "p"):
            net = getattr(element, row)
            if net == OPEN and (row, index) in self.member:
                low, high = self.band(row, index)
                island = (row, self.member[row, index])
                segment = self.segments(row, index)[0]
                if _first_of_island(self, row, index):
                    shapes.append(Shape("Activ", Box(0, low, 1, high), island=island, row=row, segment=segment))
                elif _last_of_island(self, row, index):
                    shapes.append(Shape("Activ", Box(-1, low, 0, high), island=island, row=row, segment=segment))
            if net in (None, OPEN):
                continue
            found, metal = self.strip(index, row, net)
            shapes += found
            target = getattr(element, f"{row}_to")
            if target is not None:
                y = self.frame.track(target)
                low, high = centred(y, nm("M1.a"), self.template.grid)
                metal = metal.hull(Box(metal.x0, low, metal.x1, high))
            strips[row] = metal
        if element.strap:
            if element.n != element.p or set(strips) != {"n", "p"}:
                raise ItsyError(f"{self.name}: the strap at element {index} needs one contacted net in both rows")
            strips = {"n": strips["n"].hull(strips["p"])}
        for row, metal in strips.items():
            shapes.append(Shape("Metal1", metal, getattr(element, row)))
        return shapes

    def gate_poly(self, index, element):
        """The poly of each row's gate, as (row or "both", net, low y, high y)."""
        nm = self.nm
        stripes = []
        rows = {row: getattr(element, row) for row in ("n", "p") if getattr(element, row) is not None}
        for row, net in rows.items():
            low, high = self.band(row, index)
            stripes.append([row, net, low - nm("Gat.c"), high + nm("Gat.c")])
        if len(stripes) == 2 and stripes[0][1] == stripes[1][1]:
            stripes = [["both", stripes[0][1], stripes[0][2], stripes[1][3]]]
        for track in element.at:
            y = self.frame.track(track)
            owner = self._owner(stripes, y, index)
            low = centred(y, nm("Cnt.a"), self.template.grid)[0] - nm("Cnt.d")
            owner[2], owner[3] = min(owner[2], low), max(owner[3], low + nm("Cnt.a") + 2 * nm("Cnt.d"))
        if element.tie is not None:
            low, high = self.frame.poly_wire(element.tie)
            owners = [stripe for stripe in stripes if stripe[0] in (self.frame.tied_row(element.tie), "both")]
            if not owners:
                raise ItsyError(f"{self.name}: element {index} has no gate to tie to {element.tie}")
            owners[0][2], owners[0][3] = min(owners[0][2], low), max(owners[0][3], high)
        for net, y in self.reach.get(index, []):
            owners = [stripe for stripe in stripes if stripe[1] == net]
            if not owners:
                raise ItsyError(f"{self.name}: element {index} has no gate of {net}")
            low, high = centred(y, self.nm("Gat.a"), self.template.grid)
            owners[0][2], owners[0][3] = min(owners[0][2], low), max(owners[0][3], high)
        for stripe in stripes:
            short = max(0, up(-(-self.template.area("Gat.e") // self.gate_length(element)), self.template.grid) - (stripe[3] - stripe[2]))
            # A short gate grows into the channel, away from the rail, to reach Gat.e.
            if stripe[0] == "n":
                stripe[3] += short
            else:
                stripe[2] -= short
        return stripes

    def _owner(self, stripes, y, index):
        if len(stripes) == 1:
            return stripes[0]
        if not stripes:
            raise ItsyError(f"{self.name}: element {index} has no gate to contact")
        return stripes[0] if y < WELL_EDGE else stripes[1]

    def gate_length(self, element):
        length = element.length or self.nm("Gat.a")
        if length < self.nm("Gat.a") or length % self.template.grid:
            raise ItsyError(f"{self.name}: a gate length of {length} nm is below Gat.a or off the grid")
        return length

    def gate_shapes(self, index, element):
        nm = self.nm
        shapes = []
        width = self.gate_length(element)
        for row, net, low, high in self.gate_poly(index, element):
            crossed = tuple((key, self.member[key, index]) for key in ("n", "p") if (key, index) in self.member
                            and (row == key or row == "both"))
            channels = tuple((self.segments(key, index)[0], *self.band(key, index)) for key, _ in crossed)
            shapes.append(Shape("GatPoly", Box(0, low, width, high), net, island=crossed, row=row, segment=channels))
        stripes = self.gate_poly(index, element)
        for track in element.at:
            y = self.frame.track(track)
            net = self._owner(stripes, y, index)[1]
            shapes += self.contact_shapes((width - nm("Cnt.a")) // 2 // self.template.grid * self.template.grid, y, net, pin=False)
        return shapes

    def contact_shapes(self, left, y, net, pin, upright=False):
        """A poly contact with its poly and Metal1 pads, its cut starting at x = left; and the pin pad over it."""
        nm, grid = self.nm, self.template.grid
        size = nm("Cnt.a")
        low, high = centred(y, size, grid)
        cut = Box(left, low, left + size, high)
        bottom, top = centred(y, max(size, nm("M1.a")), grid)
        shapes = [Shape("polycont", cut, net), Shape("GatPoly", cut.grown(nm("Cnt.d")), net),
                  Shape("Metal1", Box(cut.x0 - nm("M1.c1"), min(bottom, cut.y0), cut.x1 + nm("M1.c1"), max(top, cut.y1)), net)]
        if pin:
            shapes.append(self.pin_shape(left + size // 2 // grid * grid, y, net, upright))
        return shapes

    def jumper_shapes(self, index, element):
        nm, grid = self.nm, self.template.grid
        if len(set(element.tracks)) < 2:
            raise ItsyError(f"{self.name}: the jumper of {element.net} at element {index} needs two tracks or more")
        left = -(nm("Cnt.a") // 2 // grid * grid)
        heights = sorted(self.frame.track(track) for track in element.tracks)
        shapes = [shape for y in heights for shape in self.contact_shapes(left, y, element.net, pin=False)]
        bar = centred(left + nm("Cnt.a") // 2, nm("Gat.a"), grid)
        shapes.append(Shape("GatPoly", Box(bar[0], heights[0], bar[1], heights[-1]), element.net))
        return shapes

    def pin_shape(self, centre, y, net, upright=False):
        """The pad under a pin's via, with the via's end caps along the track or, upright, across it."""
        along, across = self.frame.pad
        if upright:
            along, across = across, along
        return Shape("Metal1", Box(centre - along // 2, y - across // 2, centre + along // 2, y + across // 2), net)

    def shapes(self, index, element, upright=False):
        if isinstance(element, Diff):
            return self.diff_shapes(index, element)
        if isinstance(element, Gate):
            return self.gate_shapes(index, element)
        if isinstance(element, Contact):
            left = -(self.nm("Cnt.a") // 2 // self.template.grid * self.template.grid)
            return self.contact_shapes(left, self.frame.track(element.track), element.net, element.pin, upright)
        if isinstance(element, Pin):
            return [self.pin_shape(0, self.frame.track(element.track), element.net, upright)]
        if isinstance(element, Jumper):
            return self.jumper_shapes(index, element)
        raise ItsyError(f"{self.name}: element {index} is a {type(element).__name__}, which a plan cannot hold")

    # placement
    def needed(self, shape, other):
        """How far right of `other` the left edge of `shape` must start, or None if they do not interact."""
        pair = (shape.layer, other.layer)
        rule = self.spacing.get(pair, self.spacing.get(pair[::-1]))
        if rule is None:
            return None
        if shape.layer in ("Metal1", "GatPoly") and shape.layer == other.layer and shape.net == other.net:
            return None
        if "Activ" in pair:
            activ, against = (shape, other) if shape.layer == "Activ" else (other, shape)
            if against.layer == "Activ" and activ.island == against.island:
                return None
            if against.layer == "GatPoly" and activ.island in (against.island or ()):
                return None
        dy = max(0, shape.box.y0 - other.box.y1, other.box.y0 - shape.box.y1)
        if dy >= rule:
            return None
        return math.ceil(math.sqrt(rule * rule - dy * dy)) if dy else rule

    def edge(self, shape):
        """The least x of a shape's left edge at the cell's left side."""
        if shape.layer == "Activ":
            return self.template.side_activ(shape.row == "p")
        if shape.layer == "GatPoly":
            return self.template.side_gate(shape.row in ("p", "both"))
        if shape.layer == "Metal1":
            return self.template.half("M1.b")
        return 0

    def place(self, index, element, shapes, floor, within):
        grid = self.template.grid
        x = floor
        for shape in shapes:
            x = max(x, self.edge(shape) - shape.box.x0)
            for other in self.placed:
                need = self.needed(shape, other)
                if need is not None:
                    x = max(x, other.box.x1 + need - shape.box.x0)
        for other_index, lowest in within:
            x = max(x, self.origins[other_index] + lowest)
        x = up(x, grid)
        if isinstance(element, Pin) or isinstance(element, Contact) and element.pin:
            column = max(0, -(-(x - SITE_WIDTH // 2) // SITE_WIDTH))
            x = pin_x(column)
        return x


def draw_plan(template, name, plan):
    """Place and draw a plan into a new frame; returns the drawing."""
    placer = Placer(template, plan, name)
    nm = template.nm
    elements = plan.elements
    wires = _wires(placer, elements)
    absolute = []

    column = None
    for index, element in enumerate(elements):
        shapes = placer.shapes(index, element)
        floor = placer.origins[column] if column is not None else 0
        within = _island_ends(placer, index, element)
        if isinstance(element, Contact):
            floor = placer.origins[placer.gate_of[index]]
        elif isinstance(element, Pin) and column is not None:
            # A pin may sit left of the column that it serves, as long as its pad still reaches the column's metal.
            metal = [shape.box.x0 for shape in absolute[column] if shape.layer == "Metal1" and shape.net == element.net]
            if metal:
                floor = min(metal) - placer.frame.pad[0] // 2
        if isinstance(element, (Diff, Gate)):
            column = index
        if isinstance(element, Pin) or isinstance(element, Contact) and element.pin:
            choices = []
            for upright in (True, False):
                candidate = placer.shapes(index, element, upright)
                try:
                    _no_crossing(placer, wires, index, element, candidate)
                except ItsyError as error:
                    failure = error
                    continue
                choices.append((placer.place(index, element, candidate, floor, within), not upright, candidate))
            if not choices:
                raise failure
            x, flat, shapes = min(choices, key=lambda choice: choice[:2])
            placer.upright[index] = not flat
        else:
            _no_crossing(placer, wires, index, element, shapes)
            x = placer.place(index, element, shapes, floor, within)
        placer.origins.append(x)
        moved = [shape.moved(x) for shape in shapes]
        if isinstance(element, Contact):
            gate = placer.origins[placer.gate_of[index]]
            y = placer.frame.track(element.track)
            low, high = centred(y, nm("Gat.a"), template.grid)
            moved.append(Shape("GatPoly", Box(gate, low, x, high), element.net))
        placer.placed += moved
        absolute.append(moved)
        for (net, track), span in wires.items():
            if span[0] <= index <= span[1]:
                placer.placed.append(_wire_shape(placer, wires, absolute, net, track))
    return _drawing(placer, name, plan, absolute, wires)


def _island_ends(placer, index, element):
    """Least distances from earlier elements that keep Act.c of diffusion beyond a gate at an island's open end."""
    if not isinstance(element, (Diff, Gate)):
        return []
    found = []
    for row in ("n", "p"):
        if (row, index) not in placer.member:
            continue
        previous = next((k for k in range(index - 1, -1, -1) if (row, k) in placer.member
                         and isinstance(placer.plan.elements[k], (Diff, Gate))), None)
        if previous is None or placer.member[row, previous] != placer.member[row, index]:
            continue
        before, entry = placer.plan.elements[previous], getattr(element, row)
        starts_open = isinstance(before, Diff) and getattr(before, row) == OPEN and _first_of_island(placer, row, previous)
        if isinstance(element, Gate) and starts_open:
            found.append((previous, placer.nm("Act.c")))
        if isinstance(element, Diff) and entry == OPEN and isinstance(before, Gate) and _last_of_island(placer, row, index):
            found.append((previous, placer.gate_length(before) + placer.nm("Act.c")))
    return found


def _first_of_island(placer, row, index):
    island = placer.member[row, index]
    return all(placer.member.get((row, k)) != island for k in range(index))


def _last_of_island(placer, row, index):
    island = placer.member[row, index]
    return all(placer.member.get((row, k)) != island for k in range(index + 1, len(placer.plan.elements)))


def _touches(placer, index, element, track):
    """The nets that an element joins to a track."""
    nets = set()
    if isinstance(element, Diff) and track in placer.frame.tracks:
        for row in ("n", "p"):
            if getattr(element, f"{row}_to") == track:
                nets.add(getattr(element, row))
        if element.strap:
            nets.add(element.n)
    elif isinstance(element, Gate):
        if element.tie is not None and track == (element.tie if element.tie in placer.frame.buses else POLY + element.tie):
            stripes = placer.gate_poly(index, element)
            wanted = placer.frame.tied_row(element.tie)
            nets.add(next(stripe[1] for stripe in stripes if stripe[0] in (wanted, "both")))
        if track in element.at:
            stripes = placer.gate_poly(index, element)
            nets.add(placer._owner(stripes, placer.frame.track(track), index)[1])
    elif isinstance(element, (Contact, Pin)) and element.track == track:
        nets.add(element.net)
    elif isinstance(element, Jumper) and track in element.tracks:
        nets.add(element.net)
    return nets


def _wires(placer, elements):
    """{(net, track): (first element, last element)} of every net that two or more elements join on a track.

    A strap crosses every track, and joins a track's wire only where some other element of its net is on that track.
    """
    found, ends = {}, set()
    for track in [*placer.frame.tracks, *placer.frame.buses, *(POLY + name for name in placer.frame.tracks)]:
        for index, element in enumerate(elements):
            for net in _touches(placer, index, element, track):
                if not (isinstance(element, Diff) and element.strap and net == element.n):
                    ends.add((net, track))
                first, last = found.get((net, track), (index, index))
                found[net, track] = (min(first, index), max(last, index))
    return {key: span for key, span in found.items() if span[0] != span[1] and key in ends}


def _wire_shape(placer, wires, absolute, net, track):
    first, last = wires[net, track]
    if track in placer.frame.buses or track.startswith(POLY):
        low, high = placer.frame.poly_wire(track.removeprefix(POLY))
        layer = "GatPoly"
    else:
        y = placer.frame.track(track)
        low, high = centred(y, placer.nm("M1.a"), placer.template.grid)
        layer = "Metal1"
    ends = [shape.box for shapes in absolute[first:last + 1] for shape in shapes
            if shape.layer == layer and shape.net == net and shape.box.y0 <= low and high <= shape.box.y1]
    if not ends:
        raise ItsyError(f"{placer.name}: {net} has no {layer} on {track}")
    return Shape(layer, Box(min(box.x0 for box in ends), low, max(box.x1 for box in ends), high), net)


def _no_crossing(placer, wires, index, element, shapes):
    for (net, track), (first, last) in wires.items():
        if not first < index < last:
            continue
        if track in placer.frame.buses or track.startswith(POLY):
            (low, high), layer, space = placer.frame.poly_wire(track.removeprefix(POLY)), "GatPoly", placer.nm("Gat.b")
        else:
            (low, high), layer, space = centred(placer.frame.track(track), placer.nm("M1.a"), placer.template.grid), "Metal1", placer.nm("M1.b")
        for shape in shapes:
            if shape.layer != layer or shape.net == net:
                continue
            dy = max(0, shape.box.y0 - high, low - shape.box.y1)
            if dy < space:
                raise ItsyError(f"{placer.name}: {shape.net} at element {index} crosses the {net} wire on {track}")


def _drawing(placer, name, plan, absolute, wires):
    template = placer.template
    shapes = [shape for group in absolute for shape in group]
    for (net, track) in wires:
        shapes.append(_wire_shape(placer, wires, absolute, net, track))

    # islands
    # Each stretch of one width within an island is drawn as its own box, and the boxes of an island abut.
    activ = {}
    for shape in shapes:
        if shape.layer == "Activ":
            key = (shape.island, shape.segment)
            activ[key] = activ[key].hull(shape.box) if key in activ else shape.box
        elif shape.layer == "GatPoly" and shape.island:
            for island, (segment, low, high) in zip(shape.island, shape.segment):
                key = (island, segment)
                channel = Box(shape.box.x0, low, shape.box.x1, high)
                activ[key] = activ[key].hull(channel) if key in activ else channel

    right = 0
    for shape in shapes:
        keep = {"Activ": template.side_activ(shape.row == "p"), "GatPoly": template.side_gate(shape.row in ("p", "both")),
                "Metal1": template.half("M1.b")}.get(shape.layer, 0)
        right = max(right, shape.box.x1 + keep)
    for (island, _), box in activ.items():
        right = max(right, box.x1 + template.side_activ(island[0] == "p"))
    width = sites(right)
    drawing = template.frame(name, width)
    template.wells(drawing)

    areas = {}
    for (island, _), box in activ.items():
        areas[island] = areas.get(island, 0) + box.width * box.height
    for island, area in sorted(areas.items()):
        if area < template.area("Act.d"):
            raise ItsyError(f"{name}: a diffusion island of {area / 1e6:.4f} um2 is below Act.d; widen its devices")
    for _, box in sorted(activ.items()):
        drawing.add("Activ", box)
    layers = {"diffcont": "Cont", "polycont": "Cont", "GatPoly": "GatPoly", "Metal1": "Metal1"}
    for shape in shapes:
        if shape.layer in layers:
            drawing.add(layers[shape.layer], shape.box, shape.net)
    pins = {}
    for index, element in enumerate(plan.elements):
        if isinstance(element, Pin) or isinstance(element, Contact) and element.pin:
            if element.net in pins:
                raise ItsyError(f"{name}: {element.net} has two pins")
            box = placer.pin_shape(placer.origins[index], placer.frame.track(element.track), element.net,
                                   placer.upright[index]).box
            pins[element.net] = _grown_pad(template, drawing, element.net, box, placer.origins[index])
            _bridge(template, drawing, element.net, pins[element.net])
            drawing.pin(element.net, pins[element.net], direction=plan.directions.get(element.net, "INPUT"))
    _check_area(template, drawing)
    return drawing


def metal_area(drawing, net):
    """Areas of the separate Metal1 pieces of a net, in nm2."""
    boxes = [gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1)) for box in drawing.on("Metal1", net)]
    return sorted(polygon.area() for polygon in gdstk.boolean(boxes, [], "or"))


def _gap(one, other):
    dx = max(0, one.x0 - other.x1, other.x0 - one.x1)
    dy = max(0, one.y0 - other.y1, other.y0 - one.y1)
    return math.hypot(dx, dy)


def _grown_pad(template, drawing, net, pad, centre):
    """The pin pad, grown until its piece of Metal1 reaches M1.d, taller before wider; the pad is added to the drawing."""
    nm, grid = template.nm, template.grid
    need = template.area("M1.d")
    others = [box for layer, box, owner in drawing.shapes if layer == "Metal1" and owner != net]
    left, right = template.half("M1.b"), drawing.width - template.half("M1.b")
    low = template.vss_top + template.rail_gap(pad.width)
    high = template.vdd_bottom - template.rail_gap(pad.width)

    def clear(box):
        return (box.x0 >= left and box.x1 <= right and box.y0 >= low and box.y1 <= high
                and all(_gap(box, other) >= nm("M1.b") for other in others))

    def area(box):
        shapes = [gdstk.rectangle((other.x0, other.y0), (other.x1, other.y1)) for other in [*drawing.on("Metal1", net), box]]
        touching = gdstk.boolean(shapes, [], "or")
        return max(polygon.area() for polygon in touching if polygon.contain((box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2))

    if not clear(pad):
        raise ItsyError(f"{drawing.name}: the {net} pin at {pad} is too close to other wiring")
    if area(pad) >= need:
        return pad
    tall = pad
    while clear(grown := Box(tall.x0, tall.y0 - grid, tall.x1, tall.y1)):
        tall = grown
    while clear(grown := Box(tall.x0, tall.y0, tall.x1, tall.y1 + grid)):
        tall = grown
    for width in range(pad.width, 2 * min(centre - left, right - centre) + 1, 2 * grid):
        for height in range(pad.height, tall.height + 1, grid):
            y0 = min(max(tall.y0, pad.y0 - (height - pad.height) // 2 // grid * grid), tall.y1 - height)
            extra = (width - pad.width) // 2
            box = Box(pad.x0 - extra, y0, pad.x1 + extra, y0 + height)
            if clear(box) and area(box) >= need:
                drawing.shapes.remove(("Metal1", pad, net))
                drawing.add("Metal1", box, net)
                return box
    raise ItsyError(f"{drawing.name}: no room to give the {net} pin {template.rules['M1.d']} um2")


def _bridge(template, drawing, net, pad):
    """Fill a gap between a pin pad and its own net's Metal1 where it is narrower than M1.b and no other piece of the
    net covers it, which the kit's deck would flag as a notch."""
    space = template.nm("M1.b")
    own = [box for layer, box, owner in drawing.shapes if layer == "Metal1" and owner == net]
    gaps = []
    for box in own:
        low, high = max(box.y0, pad.y0), min(box.y1, pad.y1)
        if high > low:
            if 0 < pad.x0 - box.x1 < space:
                gaps.append(Box(box.x1, low, pad.x0, high))
            elif 0 < box.x0 - pad.x1 < space:
                gaps.append(Box(pad.x1, low, box.x0, high))
        low, high = max(box.x0, pad.x0), min(box.x1, pad.x1)
        if high > low:
            if 0 < pad.y0 - box.y1 < space:
                gaps.append(Box(low, box.y1, high, pad.y0))
            elif 0 < box.y0 - pad.y1 < space:
                gaps.append(Box(low, pad.y1, high, box.y0))
    covered = [gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1)) for box in own]
    for gap in gaps:
        if gdstk.boolean(gdstk.rectangle((gap.x0, gap.y0), (gap.x1, gap.y1)), covered, "not"):
            drawing.add("Metal1", gap, net)


def _check_area(template, drawing):
    need = template.area("M1.d")
    for net in drawing.nets("Metal1"):
        small = [area for area in metal_area(drawing, net) if area < need]
        if small:
            raise ItsyError(f"{drawing.name}: a piece of {net} on Metal1 has {small[0] / 1e6:.4f} um2, below M1.d")
