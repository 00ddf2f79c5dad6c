from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Diff, Gate, Pin, Plan, draw_plan

SPEC = CellSpec(
    name="EPTSPC_X1",
    kind="latch",
    inputs=("D", "P"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    storage={"group": "latch", "states": ("IQ", "IQN"), "enable": "P", "data_in": "D"},
    verilog="""
        reg stored;
        always @(D or P)
          if (P) stored = D;
        assign Q = stored;
    """,
    about="explicit-pulsed TSPC latch, transparent while P is high",
)

DEFAULTS = {"width_n": 0.56, "width_p": 0.56, "out_n": 0.42, "out_p": 0.56}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], out_n=DEFAULTS["out_n"], out_p=DEFAULTS["out_p"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return [
        # input inverter
        Device("MN0", n, "db", "D", "VSS", "VSS", width_n),
        Device("MP0", p, "db", "D", "VDD", "VDD", width_p),
        # first stage: x follows D while P is high, and can only rise while P is low
        Device("MP1", p, "x", "db", "VDD", "VDD", width_p),
        Device("MN1", n, "x", "P", "n1", "VSS", width_n),
        Device("MN2", n, "n1", "db", "VSS", "VSS", width_n),
        # second stage: y holds the bit while P is low
        Device("MP2", p, "y", "x", "VDD", "VDD", width_p),
        Device("MN3", n, "y", "P", "n2", "VSS", width_n),
        Device("MN4", n, "n2", "x", "VSS", "VSS", width_n),
        # output inverter
        Device("MN5", n, "Q", "y", "VSS", "VSS", out_n),
        Device("MP5", p, "Q", "y", "VDD", "VDD", out_p),
    ]


def plan(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], out_n=DEFAULTS["out_n"], out_p=DEFAULTS["out_p"]):
    """Three islands on a three-track channel. Each stage output reaches the next gate twice, its NMOS drain on
    the lower track and its PMOS drain on the upper one, so the middle track is free for D and P."""
    check_sizes(SPEC.name, locals(), DEFAULTS)
    return Plan([
        # input inverter and first stage
        Diff("db", "db", n_to="lo", p_to="hi"),
        Gate("D", "D", at=("mid",)),
        Pin("D"),
        Diff("VSS", "VDD"),
        Gate("db", "db", at=("lo", "hi")),
        Diff("~", "~"),
        Gate("P", None, at=("mid",)),
        Diff("x", "x", n_to="lo", p_to="hi"),
        Pin("P"),
        Diff(None, None),

        # second stage
        Diff("VSS", "VDD"),
        Gate("x", "x", at=("lo", "hi")),
        Diff("~", "~"),
        Gate("P", None, at=("mid",)),
        Diff("y", "y", n_to="lo", p_to="hi"),
        Diff(None, None),

        # output inverter
        Diff("VSS", "VDD", width_n=_nm(out_n), width_p=_nm(out_p)),
        Gate("y", "y", at=("lo", "hi")),
        Diff("Q", "Q", strap=True),
        Pin("Q"),
    ], width_n=_nm(width_n), width_p=_nm(width_p), channel=3, directions={"Q": "OUTPUT"})


def _nm(um):
    return round(um * 1000)


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
