from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Contact, Diff, Gate, Pin, Plan, draw_plan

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
    check_sizes(SPEC.name, locals(), DEFAULTS)
    return [
        Device("MN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", width_n),
        Device("MP0", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", width_p),
    ]


def plan(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    # The A contact moves one pin column right of its gate, clear of the Y strap.
    return Plan([Diff("Y", "Y", strap=True), Pin("Y"), Gate("A", "A"), Contact("A", pin=True), Diff("VSS", "VDD")],
                width_n=round(width_n * 1000), width_p=round(width_p * 1000), directions={"Y": "OUTPUT"})


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
