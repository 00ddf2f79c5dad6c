from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Diff, Gate, Pin, Plan, draw_plan

SPEC = CellSpec(
    name="TIE",
    kind="combinational",
    outputs=("HI", "LO"),
    functions={"HI": "1", "LO": "0"},
    verilog="  assign HI = 1'b1;\n  assign LO = 1'b0;",
    about="tie-high and tie-low outputs",
)

# The PMOS stays 40 nm under the widest that two tracks allow, so that any rule can rise by a grid step.
DEFAULTS = {"width_n": 0.74, "width_p": 0.88}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    # Each output is a drain and each gate hangs on the other output, so no pin is a rail and no gate sees one.
    return [
        Device("MN0", "sg13_lv_nmos", "LO", "HI", "VSS", "VSS", width_n),
        Device("MP0", "sg13_lv_pmos", "HI", "LO", "VDD", "VDD", width_p),
    ]


def plan(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    # The two gates are offset by one column, so that each takes its contact on the track of the other output's wire.
    return Plan([
        Diff("VSS", None),
        Gate("HI", None, at=("hi",)),
        Diff("LO", "VDD", n_to="lo"),
        Pin("LO", "lo"),
        Gate(None, "LO", at=("lo",)),
        Diff(None, "HI", p_to="hi"),
        Pin("HI", "hi"),
    ], width_n=round(width_n * 1000), width_p=round(width_p * 1000), channel=2, directions={"HI": "OUTPUT", "LO": "OUTPUT"})


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
