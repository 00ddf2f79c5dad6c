from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Diff, Gate, Pin, Plan, draw_plan

SPEC = CellSpec(
    name="BUF_X2",
    kind="combinational",
    inputs=("A",),
    outputs=("Y",),
    functions={"Y": "A"},
    verilog="  buf (Y, A);",
    about="buffer, two-finger output stage",
)

# The PMOS stays 40 nm under the widest that two tracks allow, so that any rule can rise by a grid step.
DEFAULTS = {"width_n": 0.74, "width_p": 0.88}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return [
        Device("MN0", n, "ab", "A", "VSS", "VSS", width_n),
        Device("MP0", p, "ab", "A", "VDD", "VDD", width_p),
        Device("MN1", n, "Y", "ab", "VSS", "VSS", 2 * width_n, fingers=2),
        Device("MP1", p, "Y", "ab", "VDD", "VDD", 2 * width_p, fingers=2),
    ]


def plan(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    # Both stages share one diffusion row and its supply column. A runs on the lower track and ab on the upper
    # one, where a poly comb joins the output gates, so the channel holds two tracks and the PMOS is narrower.
    return Plan([
        Diff("ab", "ab", strap=True),
        Gate("A", "A", at=("lo",)),
        Diff("VSS", "VDD"),
        Pin("A", "lo"),
        Gate("ab", "ab", at=("hi",), tie="hi"),
        Diff("Y", "Y", strap=True),
        Pin("Y", "lo"),
        Gate("ab", "ab", tie="hi"),
        Diff("VSS", "VDD"),
    ], width_n=round(width_n * 1000), width_p=round(width_p * 1000), channel=2, directions={"Y": "OUTPUT"})


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
