# Cell layout

Every logic cell is drawn by `itsy/layout/plan.py` from a column plan in its module under `itsy/cells`. A plan is the stick diagram of the cell: a row of columns read left to right, each holding what the NMOS and the PMOS row have at that x. The generator places each column as far left as the rule table allows against everything placed before it, so no coordinate is written in a cell module and a changed rule or device width moves the columns by itself.

## Columns

| element | holds | example |
|---|---|---|
| `Diff(n, p)` | a diffusion column: a net (contacted), `"~"` (diffusion with no contact, such as the node between two series devices) or `None` (no diffusion, which ends an island) | `Diff("VSS", "VDD")` |
| `Gate(n, p)` | the gate net of each row, or `None` where a row has no device; a net that both rows share makes one poly stripe | `Gate("P", None)` |
| `Contact(net, track)` | a poly contact away from its gate, joined to the nearest gate of the net on its left by poly along the track | the A input of INV_X1 |
| `Pin(net, track)` | a signal pin: a Metal1 pad on the pin grid (x = 0.24 + 0.48 k um) that holds one Via1 | |
| `Jumper(net, tracks)` | a poly strap across the channel with a contact on each track named, clear of both diffusion rows | Q of EPTSPC4_X1 |

A `Diff` can run its contact strip to a channel track (`n_to`, `p_to`) or join both strips across the channel (`strap`). A `Gate` can carry contacts on tracks (`at`) and can be tied (`tie`) to a poly wire shared by every gate of its net tied to the same place. Widths are set per island (`width_n`, `width_p` on any of its columns) or for the whole plan. A contacted `Diff` can also step the island to another width from its middle on (`step_n`, `step_p`). The edge on the channel side stays in line, the column's contacts keep to the narrower side, and the step sits where the wider side still reaches Act.c past its gate and the narrower side's gate keeps Gat.d from the wider diffusion.

## Channel tracks

Horizontal Metal1 runs only in the channel between the two rows, on one to four tracks chosen per cell. The pitch leaves a pin pad on one track clear of a wire on the next, and the diffusion rows keep clear of the outermost tracks, so more tracks mean narrower devices.

| tracks | names | widest NMOS and PMOS (um) | used by |
|---|---|---|---|
| 1 | mid | 1.10, 1.06 | INV_X1, INV_X4 |
| 2 | lo, hi | 0.96, 0.92 | BUF_X2, TIE |
| 3 | lo, mid, hi | 0.78, 0.74 | EPTSPC_X1, PGEN_DE |
| 4 | lo, mid_lo, mid_hi, hi | 0.59, 0.55 | DETSPC_X1, EPTSPC4_X1 |

Every element of a net that reaches a track is joined along it, from the leftmost to the rightmost, and another net may not cross that span. A strap crosses every track, so it joins a track's wire only where some other element of its net is on the track. The widths above are for the rule table as committed.

A net whose NMOS and PMOS drains sit in different columns is usually closed through poly. The NMOS drain goes to `lo`, the PMOS drain to `hi`, and the gate that the net drives carries a contact on both tracks, so its poly joins them. EPTSPC_X1 does this for each stage output, which leaves `mid` free for D and P across the whole cell. DETSPC_X1 does the same for its six local nets on `lo` and `hi`, with CLK on `mid_lo` and dyn on `mid_hi` from end to end.

A net that must cross the span of another net's wire on every track, such as the Q outputs of EPTSPC4_X1 under P, joins its NMOS and PMOS drains through a `Jumper`. Its poly runs across the channel under the wire, and its contacts sit on the tracks that the drains reach.

## EPTSPC4_X1

The four latches share one P wire on `mid_hi`, which runs from the first bit to the P pin past the last bit's Q jumper, so the wire passes over every Q jumper alike. Each bit has two islands. The first holds the input inverter and the first stage on one supply column, as in EPTSPC_X1. The second holds the second stage and the output inverter, which share its supply column, so x must cross the diffusion of y on the way to its gate. x takes `mid_lo`, and a jumper brings its PMOS drain down from `hi`. Q is closed by a jumper too, because a strap would cut P. The NMOS diffusion steps from 0.56 um to the output inverter's 0.42 um, EPTSPC_X1's width, in the middle of the shared supply column. In one fast-corner characterisation run with a 0.56 um output NMOS, y was left at 0.59 V when P fell and Q ended below 90 % of the supply, and the same run with 0.42 um ended at 97 %. The PMOS are 0.55 um, the widest that four tracks leave, against 0.56 um in EPTSPC_X1.

The bits are drawn alike, but their surroundings differ at the ends. Q0 to Q2 each have the next bit's db beside them, and Q3 has the cell's edge. With the P pin at bit 0, the P wire stopped short of Q3's jumper, Q3 carried 0.50 fF against 0.70 fF, and at 1 fF it rose 6 % sooner than Q0 to Q2, past the 2 ps that signoff allows a slew. The P pin therefore comes last, past Q3's jumper, and Q3's pin takes `lo` to fit in the last site. Q3 then carries 0.59 fF and Q0 0.74 fF, and bit 1, between the two, is the bit that is characterised.

## Poly wires

Two poly buses run under the rails, `vss_bus` and `vdd_bus`, each half of Gat.b from the cell edge so that the bus of the next row keeps Gat.b. A gate tied to a bus runs on to it, and the bus joins every gate of the net tied there. PGEN_DE carries CLK on the bus under VSS from the first chain inverter to the XOR, and CLKD_B on the bus under VDD across the XOR, which frees the channel for the XOR's own nets. Gates that are not tied must end Gat.b short of a bus, which bounds the widths of the islands that it passes (0.47 um in a three-track cell).

A gate tied to a channel track makes a poly comb along it instead. The buffer and driver fingers of PGEN_DE are joined this way, with one contact, so their output straps can cross the track in Metal1. INV_X4 puts its comb on `mid` under the Y wire that joins its two output straps, and takes A from a contact past the last supply column. BUF_X2 runs A on `lo` and ab on `hi`, where a comb joins its two output fingers.

TIE is the one plan whose gates are split between the rows. Its NMOS gate (HI) and PMOS gate (LO) sit one column apart, each with its contact on the track that the other output's drain strip reaches, because two contacts on one split gate would leave less than Gat.b of poly between them.

## Fillers

FILL1 and FILL2 hold the rails and the template's NWell and pSD bands across their full width, and no devices, so that a gap filled with them keeps a row's well and implant whole (design review R7). One site is 0.48 um wide, less than the 0.62 um of NW.a, and the kit's maximal DRC deck run on FILL1 alone reports NW.a. In a row its well always joins its neighbours', since every cell, TAP included, draws the well across its full width, and signoff never lays a filler alone. The pSD band, however, stands alone between two TAPs, which have no pSD in their upper half. A band of one site, 0.48 by 1.68 um, meets pSD.a (0.31 um) and pSD.k (0.25 um2), and a filler refuses to draw if the rule table says otherwise.

## Checks

`draw_plan` fails with a message that names the element when a plan cannot be drawn: a wire crossed by another net, a contact with no gate of its net on its left, a gate with no diffusion on one side, two widths for one island, a track that the channel lacks, a band beyond the template or a pin pad with no room for M1.d. The kit's DRC and LVS decks, run by `signoff`, judge every drawn cell.
