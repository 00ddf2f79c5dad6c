from itsy import ItsyError
from itsy.cells import CellSpec, Device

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

DEFAULTS = {"width_n": 0.5, "width_p": 0.7, "out_n": 0.42, "out_p": 0.56}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], out_n=DEFAULTS["out_n"], out_p=DEFAULTS["out_p"]):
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


def draw(template, **params):
    raise ItsyError(f"{SPEC.name} has no layout yet")
