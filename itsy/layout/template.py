from itsy import ItsyError
from itsy.layout import Box, Drawing

SITE = "itsy_site"
SITE_WIDTH = 480
TRACK = 420
TRACKS = 8
HEIGHT = TRACK * TRACKS
RAIL = 360
WELL_EDGE = HEIGHT // 2


def up(value, grid):
    return -(-value // grid) * grid


def centred(centre, size, grid):
    """(low, high) of a span of `size` around `centre`, both on the grid."""
    low = centre - size // 2 // grid * grid
    return low, low + size


def pin_x(column):
    return SITE_WIDTH // 2 + SITE_WIDTH * column


def sites(width_nm):
    return up(width_nm, SITE_WIDTH)


class Template:
    """The row template's fixed frame and the clearances that follow from the rule table."""

    def __init__(self, rules):
        self.rules = rules
        self.grid = rules.nm("grid")
        if RAIL < rules.nm("M1.a"):
            raise ItsyError(f"rails of {RAIL} nm are below M1.a")
        if HEIGHT - WELL_EDGE < rules.nm("NW.a"):
            raise ItsyError(f"the well band of {HEIGHT - WELL_EDGE} nm is below NW.a")

    def nm(self, key):
        return self.rules.nm(key)

    def area(self, key):
        """An area rule in square nanometres."""
        return round(self.rules[key] * 1e6)

    def half(self, key):
        return up(-(-self.nm(key) // 2), self.grid)

    # rail clearance
    def rail_gap(self, run):
        """Metal1 space to a rail for a wire whose run beside it is `run` nm."""
        wide = RAIL >= self.nm("M1.e.w")
        return self.nm("M1.e") if wide and run > self.nm("M1.e.cr") else self.nm("M1.b")

    @property
    def vss_top(self):
        return RAIL // 2

    @property
    def vdd_bottom(self):
        return HEIGHT - RAIL // 2

    # diffusion bands
    @property
    def nmos_top(self):
        return WELL_EDGE - self.nm("NW.d")

    @property
    def pmos_bottom(self):
        return WELL_EDGE + self.nm("NW.c")

    @property
    def nmos_floor(self):
        return max(self.half("Act.b"), self.half("Gat.b") + self.nm("Gat.c"))

    @property
    def pmos_ceiling(self):
        # The well ends on the top edge when no row sits above, so NW.c holds there too.
        return HEIGHT - max(self.nm("NW.c"), self.half("Act.b"), self.half("Gat.b") + self.nm("Gat.c"))

    # side keep-outs, against any neighbour including TAP, which has no pSD in its upper half
    def side_activ(self, pmos):
        return max(self.half("Act.b"), self.nm("pSD.c")) if pmos else self.half("Act.b")

    def side_gate(self, pmos):
        return max(self.half("Gat.b"), self.nm("pSD.i")) if pmos else self.half("Gat.b")

    @property
    def tap_implant_holdback(self):
        # TAP's ptap implant faces the N+ diffusion and NMOS gates of every neighbour.
        return max(self.nm("pSD.d"), self.nm("pSD.j"), self.nm("Cnt.g1"))

    # frame
    def frame(self, name, width):
        if width % SITE_WIDTH:
            raise ItsyError(f"{name}: width {width} nm is no whole number of sites")
        drawing = Drawing(name, width, HEIGHT, self.grid)
        drawing.add("prBoundary", Box(0, 0, width, HEIGHT))
        vss = drawing.add("Metal1", Box(0, -RAIL // 2, width, RAIL // 2), "VSS")
        vdd = drawing.add("Metal1", Box(0, HEIGHT - RAIL // 2, width, HEIGHT + RAIL // 2), "VDD")
        drawing.pin("VSS", vss, "GROUND", "INOUT")
        drawing.pin("VDD", vdd, "POWER", "INOUT")
        return drawing

    def wells(self, drawing, implant=True):
        upper = Box(0, WELL_EDGE, drawing.width, HEIGHT)
        drawing.add("NWell", upper)
        if implant:
            drawing.add("pSD", upper)
