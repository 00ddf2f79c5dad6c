import datetime
from dataclasses import dataclass, field

import gdstk

from itsy import ItsyError

# Fixed GDS time stamp, so that a rebuilt file is byte-for-byte the same
GDS_TIME = datetime.datetime(2000, 1, 1)

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}


@dataclass(frozen=True)
class Box:
    """A rectangle in integer nanometres."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ItsyError(f"empty rectangle {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def hull(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1


@dataclass
class Pin:
    net: str
    box: Box
    use: str = "SIGNAL"  # POWER, GROUND
    direction: str = "INPUT"


@dataclass
class Drawing:
    """Shapes of one cell: rectangles by layer and net, pins and the outline."""

    name: str
    width: int
    height: int
    grid: int
    shapes: list = field(default_factory=list)  # (layer, Box, net or None)
    pins: list = field(default_factory=list)

    def add(self, layer, box, net=None):
        if layer not in LAYERS:
            raise ItsyError(f"unknown layer {layer}")
        for value in (box.x0, box.y0, box.x1, box.y1):
            if value % self.grid:
                raise ItsyError(f"{self.name}: {layer} {box} is off the {self.grid} nm grid")
        self.shapes.append((layer, box, net))
        return box

    def on(self, layer, net=None):
        return [box for kind, box, owner in self.shapes if kind == layer and (net is None or owner == net)]

    def nets(self, layer):
        return sorted({owner for kind, _, owner in self.shapes if kind == layer and owner})

    def pin(self, net, box, use="SIGNAL", direction="INPUT"):
        self.pins.append(Pin(net, box, use, direction))

    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        for layer, box, _ in self.shapes:
            number, datatype = LAYERS[layer]
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000), layer=number, datatype=datatype))
        pin_layer, pin_type = LAYERS["Metal1.pin"]
        text_layer, text_type = LAYERS["Metal1.text"]
        for pin in self.pins:
            box = pin.box
            cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000), layer=pin_layer, datatype=pin_type))
            centre = ((box.x0 + box.x1) / 2000, (box.y0 + box.y1) / 2000)
            cell.add(gdstk.Label(pin.net, centre, layer=text_layer, texttype=text_type))
        return cell

    def write_gds(self, path):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.gds_cell())
        # gdstk prints its own line for a file that it can't open, so we open it first
        try:
            open(path, "ab").close()
        except OSError as error:
            raise ItsyError(f"cannot write {path}: {error.strerror}") from None
        library.write_gds(str(path), timestamp=GDS_TIME)
