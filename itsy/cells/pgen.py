from itsy import ItsyError
from itsy.cells import CellSpec, Device

SPEC = CellSpec(
    name="PGEN_DE",
    kind="pulse",
    inputs=("CLK",),
    outputs=("P",),
    verilog="""
        reg pulse = 1'b0;
        always @(CLK) begin
          pulse = 1'b1;
          #(WIDTH) pulse = 1'b0;
        end
        assign P = pulse;
    """,
    about="pulse generator, one positive pulse on P after each CLK edge",
)

DEFAULTS = {"stages": 5, "chain_n": 0.42, "chain_p": 0.56, "gate_n": 0.74, "gate_p": 0.74,
            "buffer_n": 0.74, "buffer_p": 0.74, "buffer_fingers": 3, "drive_n": 0.7, "drive_p": 0.74, "drive_fingers": 10}


def chain_nets(stages):
    """CLK through the odd delay chain: the nets c1 to cN (cN is CLKD_B) and cd, one more inversion (CLKD)."""
    if stages < 3 or stages % 2 == 0:
        raise ItsyError(f"PGEN_DE: the delay chain needs an odd number of stages, three or more, not {stages}")
    return [f"c{k}" for k in range(1, stages + 1)] + ["cd"]


def devices(stages=DEFAULTS["stages"], chain_n=DEFAULTS["chain_n"], chain_p=DEFAULTS["chain_p"],
            gate_n=DEFAULTS["gate_n"], gate_p=DEFAULTS["gate_p"], buffer_n=DEFAULTS["buffer_n"],
            buffer_p=DEFAULTS["buffer_p"], buffer_fingers=DEFAULTS["buffer_fingers"], drive_n=DEFAULTS["drive_n"],
            drive_p=DEFAULTS["drive_p"], drive_fingers=DEFAULTS["drive_fingers"]):
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    nets = chain_nets(stages)
    found = []

    # delay chain
    for k, (before, after) in enumerate(zip(["CLK", *nets], nets), start=1):
        found += [Device(f"MNC{k}", n, after, before, "VSS", "VSS", chain_n),
                  Device(f"MPC{k}", p, after, before, "VDD", "VDD", chain_p)]
    clkd_b, c1, clkd = nets[-2], nets[0], nets[-1]

    # pb = !(CLK & CLKD_B | !CLK & CLKD), low for one chain delay after each edge
    found += [Device("MNA1", n, "pb", "CLK", "a1", "VSS", gate_n),
              Device("MNA2", n, "a1", clkd_b, "VSS", "VSS", gate_n),
              Device("MNA3", n, "pb", c1, "a2", "VSS", gate_n),
              Device("MNA4", n, "a2", clkd, "VSS", "VSS", gate_n),
              Device("MPA1", p, "a3", "CLK", "VDD", "VDD", gate_p),
              Device("MPA2", p, "a3", clkd_b, "VDD", "VDD", gate_p),
              Device("MPA3", p, "pb", c1, "a3", "VDD", gate_p),
              Device("MPA4", p, "pb", clkd, "a3", "VDD", gate_p)]

    # three inverting stages to the pulse net
    found += [Device("MNB1", n, "pa", "pb", "VSS", "VSS", buffer_n), Device("MPB1", p, "pa", "pb", "VDD", "VDD", buffer_p)]
    for k in range(buffer_fingers):
        found += [Device(f"MNB2_{k}", n, "pc", "pa", "VSS", "VSS", buffer_n), Device(f"MPB2_{k}", p, "pc", "pa", "VDD", "VDD", buffer_p)]
    for k in range(drive_fingers):
        found += [Device(f"MND_{k}", n, "P", "pc", "VSS", "VSS", drive_n), Device(f"MPD_{k}", p, "P", "pc", "VDD", "VDD", drive_p)]
    return found


def draw(template, **params):
    raise ItsyError(f"{SPEC.name} has no layout yet")
