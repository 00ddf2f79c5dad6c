from itsy import ItsyError
from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Contact, Diff, Gate, Pin, Plan, draw_plan

SPEC = CellSpec(
    name="INV_X4",
    kind="combinational",
    inputs=("A",),
    outputs=("Y",),
    functions={"Y": "!A"},
    verilog="  not (Y, A);",
    about="inverter, four fingers",
)

DEFAULTS = {"width_n": 0.74, "width_p": 1.0, "fingers": 4}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], fingers=DEFAULTS["fingers"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    _even(fingers)
    return [
        Device("MN0", "sg13_lv_nmos", "Y", "A", "VSS", "VSS", width_n * fingers, fingers=fingers),
        Device("MP0", "sg13_lv_pmos", "Y", "A", "VDD", "VDD", width_p * fingers, fingers=fingers),
    ]


def plan(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], fingers=DEFAULTS["fingers"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    # One diffusion row with Y between supply columns. The gates share a poly comb on the middle track, under the
    # Y wire, and A is contacted past the last supply column.
    _even(fingers)
    elements = [Diff("VSS", "VDD")]
    for finger in range(fingers):
        elements.append(Gate("A", "A", tie="mid"))
        elements.append(Diff("Y", "Y", strap=True) if finger % 2 == 0 else Diff("VSS", "VDD"))
        if finger == fingers - 2:
            elements.append(Pin("Y"))
    elements.append(Contact("A", pin=True))
    return Plan(elements, width_n=round(width_n * 1000), width_p=round(width_p * 1000), directions={"Y": "OUTPUT"})


def _even(fingers):
    # An odd count would end on a Y strap, which the A contact past the last column cannot cross.
    if fingers < 2 or fingers % 2:
        raise ItsyError(f"INV_X4: fingers must be an even count of two or more, not {fingers}")


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
