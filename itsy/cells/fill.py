from itsy import ItsyError
from itsy.cells import CellSpec
from itsy.layout.template import HEIGHT, SITE_WIDTH, WELL_EDGE


class Filler:
    """A filler of a fixed number of sites. It stands in the library as a cell module does."""

    def __init__(self, sites):
        self.sites = sites
        self.SPEC = CellSpec(name=f"FILL{sites}", kind="fill", about=f"{sites}-site filler")

    def devices(self):
        return []

    def draw(self, template):
        name, width = self.SPEC.name, self.sites * SITE_WIDTH
        drawing = template.frame(name, width)

        # One site is narrower than NW.a. The well of every row cell runs across its full width, so a filler's
        # well is always part of its neighbours' and we check no width for it. Its pSD band, though, stands
        # alone between two TAPs, which have none in their upper half.
        band = HEIGHT - WELL_EDGE
        if width < template.nm("pSD.a") or width * band < template.area("pSD.k"):
            raise ItsyError(f"{name}: a pSD band of {width} x {band} nm is below pSD.a or pSD.k")
        template.wells(drawing)
        return drawing


FILL1 = Filler(1)
FILL2 = Filler(2)
