from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Diff, Gate, Pin, Plan, draw_plan

SPEC = CellSpec(
    name="DETSPC_X1",
    kind="flop",
    inputs=("D", "CLK"),
    outputs=("Q",),
    functions={"Q": "IQ"},
    storage={"group": "ff", "states": ("IQ", "IQN"), "clocked_on": "CLK", "clocked_on_also": "!CLK", "next_state": "D"},
    verilog="""
        reg stored;
        always @(posedge CLK or negedge CLK)
          stored <= D;
        assign Q = stored;
    """,
    about="dual-edge TSPC flip-flop",
)

DEFAULTS = {"width_n": 0.5, "width_p": 0.52, "out_n": 0.42, "out_p": 0.52, "keeper": 0.32, "keeper_length": 0.2}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], out_n=DEFAULTS["out_n"], out_p=DEFAULTS["out_p"],
            keeper=DEFAULTS["keeper"], keeper_length=DEFAULTS["keeper_length"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    return [
        # rising path: xr follows !D while CLK is low, yr evaluates at the rising edge and drives dyn while CLK is high
        Device("MPR1", p, "r1", "D", "VDD", "VDD", width_p),
        Device("MPR2", p, "xr", "CLK", "r1", "VDD", width_p),
        Device("MNR1", n, "xr", "D", "VSS", "VSS", width_n),
        Device("MPR3", p, "yr", "CLK", "VDD", "VDD", width_p),
        Device("MNR2", n, "yr", "xr", "r2", "VSS", width_n),
        Device("MNR3", n, "r2", "CLK", "VSS", "VSS", width_n),
        Device("MPR4", p, "dyn", "yr", "VDD", "VDD", width_p),
        Device("MNR4", n, "dyn", "CLK", "r3", "VSS", width_n),
        Device("MNR5", n, "r3", "yr", "VSS", "VSS", width_n),
        # While CLK is held high yr floats at 1, and at the fast corner and 125 C the leakage of MNR2 pulls it down
        # within 100 ns once D has fallen. A weak keeper holds it, on only while dyn is low.
        Device("MPRK", p, "yr", "dyn", "VDD", "VDD", keeper, keeper_length),
        # falling path: the same with the device types exchanged, driving dyn while CLK is low
        Device("MNF1", n, "f1", "D", "VSS", "VSS", width_n),
        Device("MNF2", n, "xf", "CLK", "f1", "VSS", width_n),
        Device("MPF1", p, "xf", "D", "VDD", "VDD", width_p),
        Device("MNF3", n, "yf", "CLK", "VSS", "VSS", width_n),
        Device("MPF2", p, "yf", "xf", "f2", "VDD", width_p),
        Device("MPF3", p, "f2", "CLK", "VDD", "VDD", width_p),
        Device("MNF4", n, "dyn", "yf", "VSS", "VSS", width_n),
        Device("MPF4", p, "dyn", "CLK", "f3", "VDD", width_p),
        Device("MPF5", p, "f3", "yf", "VDD", "VDD", width_p),
        # output inverter
        Device("MNO", n, "Q", "dyn", "VSS", "VSS", out_n),
        Device("MPO", p, "Q", "dyn", "VDD", "VDD", out_p),
    ]


def plan(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], out_n=DEFAULTS["out_n"], out_p=DEFAULTS["out_p"],
         keeper=DEFAULTS["keeper"], keeper_length=DEFAULTS["keeper_length"]):
    """The ring of stages R3 R2 R1 F1 F2 F3 laid out in a line, with dyn closing it on a middle track.

    CLK runs on mid_lo and dyn on mid_hi from end to end, so no other net crosses the channel. Each local net
    joins its NMOS drain on lo and its PMOS drain on hi, and the gate that it drives carries a contact on both,
    so the poly of that gate closes the net.
    """
    check_sizes(SPEC.name, locals(), DEFAULTS)
    local = {"n_to": "lo", "p_to": "hi"}
    return Plan([
        # output inverter
        Diff("Q", "Q", strap=True, width_n=_nm(out_n), width_p=_nm(out_p)),
        Pin("Q", "lo"),
        Gate("dyn", "dyn", at=("mid_hi",)),
        Diff("VSS", "VDD"),
        Diff(None, None),

        # rising path, third stage
        Diff("dyn", "dyn", strap=True),
        Gate("CLK", None, at=("mid_lo",)),
        Diff("~", "~"),
        Gate("yr", "yr", at=("lo", "hi")),
        Diff("VSS", "VDD"),
        Diff(None, None),

        # keeper on yr
        Diff(None, "VDD", width_p=_nm(keeper)),
        Gate(None, "dyn", at=("mid_hi",), length=_nm(keeper_length)),
        Diff(None, "yr", p_to="hi"),
        Diff(None, None),

        # rising path, second stage
        Diff("yr", "yr", **local),
        Gate("xr", None, at=("lo", "hi")),
        Diff("~", "~"),
        Gate("CLK", "CLK", at=("mid_lo",)),
        Pin("CLK", "mid_lo"),
        Diff("VSS", "VDD"),
        Diff(None, None),

        # rising path, first stage, and falling path, first stage, on one supply column
        Diff("xr", "xr", **local),
        Gate(None, "CLK", at=("mid_lo",)),
        Diff("~", "~"),
        Gate("D", "D", at=("lo",)),
        Diff("VSS", "VDD"),
        Pin("D", "lo"),
        Gate("D", "D", at=("lo",)),
        Diff("~", "~"),
        Gate("CLK", None, at=("mid_lo",)),
        Diff("xf", "xf", **local),
        Diff(None, None),

        # falling path, second stage
        Diff("VSS", "VDD"),
        Gate("CLK", "CLK", at=("mid_lo",)),
        Diff("~", "~"),
        Gate(None, "xf", at=("lo", "hi")),
        Diff("yf", "yf", **local),
        Diff(None, None),

        # falling path, third stage
        Diff("VSS", "VDD"),
        Gate("yf", "yf", at=("lo", "hi")),
        Diff("~", "~"),
        Gate(None, "CLK", at=("mid_lo",)),
        Diff("dyn", "dyn", strap=True),
    ], width_n=_nm(width_n), width_p=_nm(width_p), channel=4, directions={"Q": "OUTPUT"})


def _nm(um):
    return round(um * 1000)


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
