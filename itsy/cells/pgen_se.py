from itsy.cells import CellSpec, Device
from itsy.cells import pgen
from itsy.cells.pgen import _nm, chain_devices, chain_elements, chain_nets, output_devices, output_elements, sized
from itsy.layout.plan import Diff, Gate, Plan, draw_plan

SPEC = CellSpec(
    name="PGEN_SE",
    kind="pulse",
    inputs=("CLK",),
    outputs=("P",),
    verilog="""
        reg pulse = 1'b0;
        reg previous;
        // CLK's level at time zero, also where a declaration initialiser gives it with no event
        initial #0 previous = CLK;
        always @(CLK) begin
          // A rise from a known 0 after time zero starts a pulse, not CLK's value at time zero.
          if ($realtime > 0 && previous === 1'b0 && CLK === 1'b1) begin
            pulse <= 1'b1;
            pulse <= #(WIDTH) 1'b0;
          end
          previous = CLK;
        end
        assign P = pulse;
    """,
    about="pulse generator, one positive pulse on P after each rising CLK edge",
    pulse_edges=(1,),
)


# Two more chain stages than PGEN_DE, because the NAND ends the pulse through one PMOS where PGEN_DE's AOI21 has two
# in series. With seven, the pulse at the farthest latch peaked at only 92 % of the supply at the fast corner, at 86 %
# on the first edge with all 31 further latches as whole cells, where capture_se lost its first bit, and at 81 % into
# 0.15 pF after a 0.2 ns CLK edge, where characterisation failed. With nine it reaches the supply in the pgen_se bench
# at every corner and characterises over PGEN_DE's loads.
DEFAULTS = pgen.DEFAULTS | {"stages": 9}


def devices(**sizes):
    """PGEN_DE's chain and output stages around a NAND in place of its XOR."""
    found = sized(SPEC.name, sizes, DEFAULTS)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    nets = chain_nets(SPEC.name, found["stages"])
    clkd_b = nets[-1]

    # x = NAND(CLK, CLKD_B), low for one chain delay after a rising edge only
    gate = [Device("MNA1", n, "n1", clkd_b, "VSS", "VSS", found["gate_n"]),
            Device("MNA2", n, "x", "CLK", "n1", "VSS", found["gate_n"]),
            Device("MPA1", p, "x", clkd_b, "VDD", "VDD", found["gate_p"]),
            Device("MPA2", p, "x", "CLK", "VDD", "VDD", found["gate_p"])]
    return chain_devices(nets, found["chain_n"], found["chain_p"]) + gate + output_devices(*_outputs(found))


def plan(**sizes):
    """The chain, the NAND and the drivers from left to right. CLKD_B reaches the NAND's one gate of it along the
    middle track, so no bus under VDD is drawn."""
    found = sized(SPEC.name, sizes, DEFAULTS)
    nets = chain_nets(SPEC.name, found["stages"])
    logic = {"width_n": _nm(found["gate_n"]), "width_p": _nm(found["gate_p"])}
    elements = chain_elements(nets, found["chain_n"], found["chain_p"])

    # x = NAND(CLK, CLKD_B)
    elements += [Diff(None, None), Diff("VSS", "VDD", **logic),
                 Gate(nets[-1], nets[-1], at=("mid",)),
                 Diff("~", "x", p_to="hi"),
                 Gate("CLK", "CLK", tie="vss_bus"),
                 Diff("x", "VDD", n_to="lo")]

    elements += output_elements(*_outputs(found))
    return Plan(elements, width_n=_nm(found["chain_n"]), width_p=_nm(found["chain_p"]), channel=3, directions={"P": "OUTPUT"})


def _outputs(found):
    return [found[name] for name in ("buffer_n", "buffer_p", "buffer_fingers", "drive_n", "drive_p", "drive_fingers")]


def draw(template, **sizes):
    return draw_plan(template, SPEC.name, plan(**sizes))
