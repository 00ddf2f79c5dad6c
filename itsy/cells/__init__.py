import math
import numbers
from dataclasses import dataclass, field

from itsy import ItsyError

SUPPLIES = ("VDD", "VSS")


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # sg13_lv_nmos or sg13_lv_pmos
    drain: str
    gate: str
    source: str
    body: str
    width: float  # um, all fingers together
    length: float = 0.13
    fingers: int = 1


@dataclass(frozen=True)
class CellSpec:
    """What the views need to know of a cell, apart from its drawing."""

    name: str
    kind: str  # combinational, tap, fill, latch, flop, pulse
    inputs: tuple = ()
    outputs: tuple = ()
    functions: dict = field(default_factory=dict)  # Liberty function of each output
    verilog: str = ""  # behaviour inside the module, without ports or specify
    about: str = ""
    storage: dict = field(default_factory=dict)  # Liberty latch or ff group: its kind, state names and attributes
    bank: tuple = ()  # a multi-bit cell's bits, each {data_in, output, states}; storage is the bit characterised
    pulse_edges: tuple = ()  # CLK edges after which a pulse generator pulses, 1 rising and 0 falling

    @property
    def ports(self):
        return (*self.inputs, *self.outputs, *SUPPLIES)


def known():
    from itsy.cells import buf, detspc, eptspc, eptspc4, fill, inv, inv4, pgen, pgen_se, tap, tie
    return {module.SPEC.name: module for module in (inv, tap, fill.FILL1, fill.FILL2, pgen, eptspc, detspc, inv4, buf, tie, pgen_se,
                                                    eptspc4)}


def get(name):
    cells = known()
    if name not in cells:
        raise ItsyError(f"unknown cell '{name}'; the library has {', '.join(cells)}")
    return cells[name]


def check_sizes(cell, params, defaults):
    """Refuse a size that leaves out a device, and with it perhaps the only driver of a net. A parameter whose
    default is a whole number is a count, which must be one or more, and any other is a width or length above zero."""
    for name, default in defaults.items():
        value = params[name]
        if isinstance(default, int):
            if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
                raise ItsyError(f"{cell}: {name} must be a whole number of one or more, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ItsyError(f"{cell}: {name} must be above zero (um), not {value!r}")
