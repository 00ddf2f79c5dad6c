from itsy import ItsyError
from itsy.cells import CellSpec, check_sizes
from itsy.layout import Box
from itsy.layout.template import HEIGHT, SITE_WIDTH, WELL_EDGE, up

SPEC = CellSpec(name="TAP", kind="tap", about="well and substrate ties")

DEFAULTS = {"sites": None}
WIDEST = 6


def devices(**params):
    return []


def draw(template, sites=DEFAULTS["sites"]):
    """TAP of the given width, or of the fewest sites (two or more) that hold both ties."""
    if sites is not None:
        check_sizes(SPEC.name, {"sites": sites}, {"sites": 2})
        return _draw(template, sites)
    for count in range(2, WIDEST + 1):
        try:
            return _draw(template, count)
        except ItsyError as error:
            failure = error
    raise failure


def _draw(template, sites):
    nm, grid = template.nm, template.grid
    width = sites * SITE_WIDTH
    drawing = template.frame(SPEC.name, width)
    drawing.add("NWell", Box(0, WELL_EDGE, width, HEIGHT))

    # ptap in its own implant, held back from every edge
    back = template.tap_implant_holdback
    implant_top = WELL_EDGE - max(nm("NW.f") - nm("pSD.c1"), _corner_gap(template, back))
    implant = Box(back, back, width - back, up(implant_top, grid) - grid if implant_top % grid else implant_top)
    if min(implant.width, implant.height) < nm("pSD.a") or implant.width * implant.height < template.area("pSD.k"):
        raise ItsyError(f"TAP: {sites} sites leave no room for the ptap implant")
    drawing.add("pSD", implant)
    ptap = implant.grown(-nm("pSD.c1"))
    _tie(template, drawing, ptap, "VSS", nm("Cnt.g2") - nm("pSD.c1"))

    # A pSD band along the top edge keeps the implant at the row boundary whole. Without it, two TAPs that meet
    # at a corner leave their neighbours' implant touching only at that corner, which pSD.a and pSD.b refuse.
    band = Box(0, HEIGHT - nm("pSD.a"), width, HEIGHT)
    drawing.add("pSD", band)

    # ntap inside the well, no implant
    edge = max(nm("NW.e"), nm("pSD.d1"))
    ntap = Box(edge, WELL_EDGE + edge, width - edge, min(HEIGHT - edge, band.y0 - nm("pSD.d1")))
    _tie(template, drawing, ntap, "VDD", 0)
    return drawing


def _corner_gap(template, back):
    """Height to leave below the well edge so that the implant corner clears a neighbour's pSD band by pSD.b."""
    space = template.nm("pSD.b")
    if back >= space:
        return 0
    rise = (space * space - back * back) ** 0.5
    return int(-(-rise // template.grid) * template.grid)


def _tie(template, drawing, activ, net, inset):
    nm = template.nm
    drawing.add("Activ", activ, net)
    margin = max(nm("Cnt.c"), inset)
    x0, x1 = activ.x0 + margin, activ.x1 - margin
    y0, y1 = activ.y0 + margin, activ.y1 - margin
    pitch = nm("Cnt.a") + nm("Cnt.b")
    columns, rows = (x1 - x0 + nm("Cnt.b")) // pitch, (y1 - y0 + nm("Cnt.b")) // pitch
    if columns < 1 or rows < 1:
        raise ItsyError(f"TAP: no room for a {net} contact")
    left = x0 + ((x1 - x0) - (columns * pitch - nm("Cnt.b"))) // 2 // template.grid * template.grid
    bottom = y0 + ((y1 - y0) - (rows * pitch - nm("Cnt.b"))) // 2 // template.grid * template.grid
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            drawing.add("Cont", Box(x, y, x + nm("Cnt.a"), y + nm("Cnt.a")), net)
    span_x0, span_x1 = left - nm("M1.c1"), left + columns * pitch - nm("Cnt.b") + nm("M1.c1")
    top = bottom + rows * pitch - nm("Cnt.b")
    if net == "VSS":
        drawing.add("Metal1", Box(span_x0, 0, span_x1, top + nm("M1.c1")), net)
    else:
        drawing.add("Metal1", Box(span_x0, bottom - nm("M1.c1"), span_x1, HEIGHT), net)
