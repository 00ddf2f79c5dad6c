from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Diff, Gate, Jumper, Pin, Plan, draw_plan

BITS = 4

# Every bit takes the tables of bit 1. Bits 0 to 2 each have the next bit's db beside their Q, and bit 3 has the
# cell's edge there instead, so its Q carries about 0.1 fF less. Q1 lies between Q0, which carries the most, and Q3,
# so every bit stays within the arcs check's 5 % or 2 ps of bit 1's tables.
CHARACTERISED = 1

SPEC = CellSpec(
    name="EPTSPC4_X1",
    kind="latch",
    inputs=(*(f"D{bit}" for bit in range(BITS)), "P"),
    outputs=tuple(f"Q{bit}" for bit in range(BITS)),
    functions={f"Q{bit}": f"IQ{bit}" for bit in range(BITS)},
    storage={"group": "latch", "states": (f"IQ{CHARACTERISED}", f"IQN{CHARACTERISED}"), "enable": "P",
             "data_in": f"D{CHARACTERISED}"},
    bank=tuple({"data_in": f"D{bit}", "output": f"Q{bit}", "states": (f"IQ{bit}", f"IQN{bit}")} for bit in range(BITS)),
    verilog="""
        reg [3:0] stored;
        always @(D0 or D1 or D2 or D3 or P)
          if (P) stored = {D3, D2, D1, D0};
        assign {Q3, Q2, Q1, Q0} = stored;
    """,
    about="four explicit-pulsed TSPC latches on one P pin, each transparent while P is high",
)

# The PMOS stop at 0.55 um, the widest that a four-track channel leaves. The output NMOS stays at EPTSPC_X1's
# 0.42 um: with 0.56 um, a y left part-way when P falls at the fast corner pulled Q below 90 % of the supply.
DEFAULTS = {"width_n": 0.56, "width_p": 0.55, "out_n": 0.42}


def devices(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], out_n=DEFAULTS["out_n"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    found = []
    for bit in range(BITS):
        d, db, x, y, q, n1, n2 = (f"D{bit}", f"db{bit}", f"x{bit}", f"y{bit}", f"Q{bit}", f"n1_{bit}", f"n2_{bit}")
        found += [
            # input inverter
            Device(f"MN0_{bit}", n, db, d, "VSS", "VSS", width_n),
            Device(f"MP0_{bit}", p, db, d, "VDD", "VDD", width_p),
            # first stage
            Device(f"MP1_{bit}", p, x, db, "VDD", "VDD", width_p),
            Device(f"MN1_{bit}", n, x, "P", n1, "VSS", width_n),
            Device(f"MN2_{bit}", n, n1, db, "VSS", "VSS", width_n),
            # second stage, y holds the bit while P is low
            Device(f"MP2_{bit}", p, y, x, "VDD", "VDD", width_p),
            Device(f"MN3_{bit}", n, y, "P", n2, "VSS", width_n),
            Device(f"MN4_{bit}", n, n2, x, "VSS", "VSS", width_n),
            # output inverter
            Device(f"MN5_{bit}", n, q, y, "VSS", "VSS", out_n),
            Device(f"MP5_{bit}", p, q, y, "VDD", "VDD", width_p),
        ]
    return found


def plan(width_n=DEFAULTS["width_n"], width_p=DEFAULTS["width_p"], out_n=DEFAULTS["out_n"]):
    """Two islands a bit on a four-track channel, with P on mid_hi from end to end.

    The first island is the input inverter and the first stage on one supply column, as in EPTSPC_X1. The second
    stage and the output inverter share the second island's supply column, so x has to cross y's diffusion to
    reach its gate: x takes mid_lo, and a poly jumper joins its PMOS drain there from hi. Q's drains meet through a
    jumper too, because a Metal1 strap would cut P. The NMOS diffusion steps down to the output inverter's width in
    the middle of the shared supply column.
    """
    check_sizes(SPEC.name, locals(), DEFAULTS)
    elements = []
    for bit in range(BITS):
        d, db, x, y, q = f"D{bit}", f"db{bit}", f"x{bit}", f"y{bit}", f"Q{bit}"

        # input inverter and first stage
        elements += [Diff(db, db, n_to="lo", p_to="hi"), Gate(d, d, at=("mid_lo",)), Pin(d, "mid_lo"), Diff("VSS", "VDD"),
                     Gate(db, db, at=("lo", "hi")), Diff("~", "~"), Gate("P", None, at=("mid_hi",))]
        elements += [Diff(x, x, n_to="mid_lo", p_to="hi"), Jumper(x, ("mid_lo", "hi")), Diff(None, None)]

        # second stage and output inverter
        elements += [Diff(y, y, n_to="lo", p_to="hi"),
                     Gate("P", None, at=("mid_hi",)), Diff("~", "~"), Gate(x, x, at=("mid_lo",)), Diff("VSS", "VDD", step_n=_nm(out_n)),
                     Gate(y, y, at=("lo", "hi")), Diff(q, q, n_to="lo", p_to="hi"), Jumper(q, ("lo", "hi"))]

        # The P pin comes last, so that the P wire passes over Q3's jumper as it does over the other outputs'. With
        # the pin at bit 0, Q3 rose 6 % sooner than Q0 to Q2 at 1 fF. Q3's pin then takes lo to fit in the last site.
        if bit < BITS - 1:
            elements += [Pin(q, "hi"), Diff(None, None)]
        else:
            elements += [Pin("P", "mid_hi"), Pin(q, "lo"), Diff(None, None)]
    return Plan(elements, width_n=_nm(width_n), width_p=_nm(width_p), channel=4,
                directions={f"Q{bit}": "OUTPUT" for bit in range(BITS)})


def _nm(um):
    return round(um * 1000)


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
