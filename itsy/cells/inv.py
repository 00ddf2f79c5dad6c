from itsy.cells import CellSpec, Device
from itsy.layout.sticks import Sticks, draw_sticks

SPEC = CellSpec(
    name="INV_X1",
    kind="combinational",
    inputs=("A",),
    outputs=("Y",),
    functions={"Y": "!A"},
    verilog="  not (Y, A);",
    about="inverter",
)

DEFAULTS = {"width_n": 0.74, "width_p": 1.0}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"]):
    return [
        Device("MN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", width_n),
        Device("MP0", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", width_p),
    ]


def sticks(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"]):
    return Sticks(
        nmos=["Y", "A", "VSS"],
        pmos=["Y", "A", "VDD"],
        width_n=round(width_n * 1000),
        width_p=round(width_p * 1000),
        straps=[0],
        gate_pins={"A": (1, 1)},
        net_pins={"Y": 0},
    )


def draw(template, **params):
    drawing, _ = draw_sticks(template, SPEC.name, sticks(**params))
    return drawing
