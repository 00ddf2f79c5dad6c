from itsy import ItsyError
from itsy.cells import CellSpec, Device, check_sizes
from itsy.layout.plan import Contact, Diff, Gate, Pin, Plan, draw_plan

SPEC = CellSpec(
    name="PGEN_DE",
    kind="pulse",
    inputs=("CLK",),
    outputs=("P",),
    verilog="""
        reg pulse = 1'b0;
        reg previous;
        // CLK's level at time zero, also where a declaration initialiser gives it with no event
        initial #0 previous = CLK;
        always @(CLK) begin
          // A change between known levels after time zero starts a pulse, not CLK's value at time zero.
          if ($realtime > 0 && (previous === 1'b0 || previous === 1'b1) && (CLK === 1'b0 || CLK === 1'b1) && CLK !== previous) begin
            pulse <= 1'b1;
            pulse <= #(WIDTH) 1'b0;
          end
          previous = CLK;
        end
        assign P = pulse;
    """,
    about="pulse generator, one positive pulse on P after each CLK edge",
    pulse_edges=(1, 0),
)

DEFAULTS = {"stages": 7, "chain_n": 0.42, "chain_p": 0.56, "gate_n": 0.44, "gate_p": 0.44,
            "buffer_n": 0.72, "buffer_p": 0.72, "buffer_fingers": 3, "drive_n": 0.7, "drive_p": 0.72, "drive_fingers": 10}


def chain_nets(cell, stages):
    """CLK through the odd delay chain: the nets c1 to cN, where cN is CLKD_B."""
    if stages < 3 or stages % 2 == 0:
        raise ItsyError(f"{cell}: the delay chain needs an odd number of stages, three or more, not {stages}")
    return [f"c{k}" for k in range(1, stages + 1)]


def sized(cell, params, defaults=DEFAULTS):
    """The sizes of a generator: the defaults, with those of params in their place."""
    if unknown := sorted(set(params) - set(defaults)):
        raise ItsyError(f"{cell}: no size named {', '.join(unknown)}")
    found = defaults | params
    check_sizes(cell, found, defaults)
    return found


# Parts that both generators share: the delay chain from CLK to CLKD_B, and the three inverting stages from the
# gate's output x to the pulse net.

def chain_devices(nets, chain_n, chain_p):
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    found = []
    for k, (before, after) in enumerate(zip(["CLK", *nets], nets), start=1):
        found += [Device(f"MNI{k}", n, after, before, "VSS", "VSS", chain_n),
                  Device(f"MPI{k}", p, after, before, "VDD", "VDD", chain_p)]
    return found


def output_devices(buffer_n, buffer_p, buffer_fingers, drive_n, drive_p, drive_fingers):
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    found = [Device("MNB", n, "pa", "x", "VSS", "VSS", buffer_n), Device("MPB", p, "pa", "x", "VDD", "VDD", buffer_p)]
    for k in range(buffer_fingers):
        found += [Device(f"MNC{k}", n, "pb", "pa", "VSS", "VSS", buffer_n), Device(f"MPC{k}", p, "pb", "pa", "VDD", "VDD", buffer_p)]
    for k in range(drive_fingers):
        found += [Device(f"MND{k}", n, "P", "pb", "VSS", "VSS", drive_n), Device(f"MPD{k}", p, "P", "pb", "VDD", "VDD", drive_p)]
    return found


def chain_elements(nets, chain_n, chain_p):
    """The chain from the CLK pin, with CLK on the poly bus under VSS on to the gate that follows."""
    chain = {"width_n": _nm(chain_n), "width_p": _nm(chain_p)}
    elements = []
    for k, (before, after) in enumerate(zip(["CLK", *nets], nets)):
        elements += [Diff(None, None), Diff("VSS", "VDD", **chain)] if k else [Diff("VSS", "VDD", **chain)]
        if k:
            elements.append(Gate(before, before, at=("mid",)))
        else:
            elements += [Gate("CLK", "CLK", tie="vss_bus"), Contact("CLK", "mid", pin=True)]
        elements.append(Diff(after, after, strap=True))
    return elements


def output_elements(buffer_n, buffer_p, buffer_fingers, drive_n, drive_p, drive_fingers):
    """The three inverting stages from x, which the gate before them leaves on the lo and hi tracks, to the P pin."""
    buffer = {"width_n": _nm(buffer_n), "width_p": _nm(buffer_p)}
    drive = {"width_n": _nm(drive_n), "width_p": _nm(drive_p)}

    # first inverting stage
    elements = [Diff(None, None), Diff("VSS", "VDD", **buffer), Gate("x", "x", at=("lo", "hi")), Diff("pa", "pa", strap=True)]

    # second stage, its gates joined by poly along the lower track
    elements += [Diff(None, None), Diff("VSS", "VDD", **buffer)]
    for k in range(buffer_fingers):
        elements.append(Gate("pa", "pa", at=("lo",) if k == 0 else (), tie="lo"))
        elements.append(Diff("pb", "pb", strap=True) if k % 2 == 0 else Diff("VSS", "VDD"))

    # driver on the pulse net
    elements += [Diff(None, None), Diff("VSS", "VDD", **drive)]
    for k in range(drive_fingers):
        elements.append(Gate("pb", "pb", at=("lo",) if k == 0 else (), tie="lo"))
        elements.append(Diff("P", "P", strap=True) if k % 2 == 0 else Diff("VSS", "VDD"))
    elements.append(Pin("P"))
    return elements


def devices(stages=DEFAULTS["stages"], chain_n=DEFAULTS["chain_n"], chain_p=DEFAULTS["chain_p"],
            gate_n=DEFAULTS["gate_n"], gate_p=DEFAULTS["gate_p"], buffer_n=DEFAULTS["buffer_n"],
            buffer_p=DEFAULTS["buffer_p"], buffer_fingers=DEFAULTS["buffer_fingers"], drive_n=DEFAULTS["drive_n"],
            drive_p=DEFAULTS["drive_p"], drive_fingers=DEFAULTS["drive_fingers"]):
    check_sizes(SPEC.name, locals(), DEFAULTS)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    nets = chain_nets(SPEC.name, stages)
    clkd_b = nets[-1]
    found = chain_devices(nets, chain_n, chain_p)

    # x = XOR(CLK, CLKD_B) as AOI21(CLK, CLKD_B, NOR(CLK, CLKD_B)), low for one chain delay after each edge
    found += [Device("MNR1", n, "nr", clkd_b, "VSS", "VSS", gate_n),
              Device("MNR2", n, "nr", "CLK", "VSS", "VSS", gate_n),
              Device("MPR1", p, "q", clkd_b, "VDD", "VDD", gate_p),
              Device("MPR2", p, "nr", "CLK", "q", "VDD", gate_p),
              Device("MNA1", n, "n1", clkd_b, "VSS", "VSS", gate_n),
              Device("MNA2", n, "x", "CLK", "n1", "VSS", gate_n),
              Device("MNA3", n, "x", "nr", "VSS", "VSS", gate_n),
              Device("MPA1", p, "p1", clkd_b, "VDD", "VDD", gate_p),
              Device("MPA2", p, "p1", "CLK", "VDD", "VDD", gate_p),
              Device("MPA3", p, "x", "nr", "p1", "VDD", gate_p)]
    return found + output_devices(buffer_n, buffer_p, buffer_fingers, drive_n, drive_p, drive_fingers)


def plan(stages=DEFAULTS["stages"], chain_n=DEFAULTS["chain_n"], chain_p=DEFAULTS["chain_p"],
         gate_n=DEFAULTS["gate_n"], gate_p=DEFAULTS["gate_p"], buffer_n=DEFAULTS["buffer_n"],
         buffer_p=DEFAULTS["buffer_p"], buffer_fingers=DEFAULTS["buffer_fingers"], drive_n=DEFAULTS["drive_n"],
         drive_p=DEFAULTS["drive_p"], drive_fingers=DEFAULTS["drive_fingers"]):
    """The chain, the XOR and the drivers from left to right.

    CLK runs on the poly bus under VSS from the first inverter to the XOR, and CLKD_B on the bus under VDD across
    the XOR, so the channel tracks stay free for the local nets. The NMOS of the chain and the XOR stay clear of
    the lower bus, and the PMOS of the XOR of the upper one.
    """
    check_sizes(SPEC.name, locals(), DEFAULTS)
    nets = chain_nets(SPEC.name, stages)
    clkd_b = nets[-1]
    logic = {"width_n": _nm(gate_n), "width_p": _nm(gate_p)}
    elements = chain_elements(nets, chain_n, chain_p)

    # nr = NOR(CLK, CLKD_B)
    elements += [Diff(None, None), Diff("VSS", "VDD", **logic),
                 Gate(clkd_b, clkd_b, at=("mid",), tie="vdd_bus"),
                 Diff("nr", "~", n_to="mid"),
                 Gate("CLK", "CLK", tie="vss_bus"),
                 Diff("VSS", "nr", p_to="mid")]

    # x = AOI21(CLK, CLKD_B, nr)
    elements += [Diff(None, None), Diff("VSS", "p1", p_to="hi", **logic),
                 Gate(clkd_b, clkd_b, tie="vdd_bus"),
                 Diff("~", "VDD"),
                 Gate("CLK", "CLK", tie="vss_bus"),
                 Diff("x", "p1", n_to="lo", p_to="hi"),
                 Gate("nr", "nr", at=("mid",)),
                 Diff("VSS", "x", p_to="hi")]

    elements += output_elements(buffer_n, buffer_p, buffer_fingers, drive_n, drive_p, drive_fingers)
    return Plan(elements, width_n=_nm(chain_n), width_p=_nm(chain_p), channel=3, directions={"P": "OUTPUT"})


def _nm(um):
    return round(um * 1000)


def draw(template, **params):
    return draw_plan(template, SPEC.name, plan(**params))
