# Register bank

`regbank32` is a 32-bit register bank made of our own cells and placed and routed by OpenROAD. Its 32 EPTSPC_X1 latches hang on the pulse net of one PGEN_DE, so every bit takes D once after each CLK edge, rising and falling. CLK reaches PGEN_DE through a BUF_X2. A status slice uses the other cells: an INV_X1 on its input, a DETSPC_X1 on the same buffered clock and an INV_X4 on its output. A rising-edge slice has its own PGEN_SE on the buffered clock, whose pulse net drives one EPTSPC_X1 and one EPTSPC4_X1. A TIE drives the two bits of a fixed revision code.

| port | direction | function |
|---|---|---|
| CLK | input | clock, both edges capture |
| D[31:0] | input | data |
| Q[31:0] | output | D as taken at the last CLK edge |
| STATUS_D | input | status bit |
| STATUS_Q | output | STATUS_D as taken at the last CLK edge |
| REV[1:0] | output | revision code, 2'b10 |
| EDGE_D | input | bit taken at rising CLK edges |
| EDGE_Q | output | EDGE_D as taken at the last rising CLK edge |
| NIBBLE_D[3:0] | input | four bits taken at rising CLK edges |
| NIBBLE_Q[3:0] | output | NIBBLE_D as taken at the last rising CLK edge |
| VDD, VSS | supply | pins on the Metal4 straps |

The pulse net joins PGEN_DE's P to the 32 latch P pins and to nothing else, and edge_pulse joins PGEN_SE's P to the P pins of the rising-edge slice, because a buffer would turn a pulse of a few inverter delays into a blip at the slow corner (design review, R5). `itsy pulse-nets` checks every pulse net of the netlist at the start of the flow. tests/test_block.py shows it failing on a copy of the netlist with two inverters in the pulse net.

The netlist `flow/regbank32/regbank32.v` is written by `itsy bank` from `itsy/block.py`, and a test holds the committed file equal to what the generator writes. After a change to the bank, run `itsy bank` and commit both.

## Flow

`make block` runs one OpenROAD Tcl script a step with `openroad -exit` on two threads. Each step reads the database of the one before from `build/block`, and every output stays there.

| step | what it does |
|---|---|
| floorplan | reads the kit's technology LEF in place and our cell LEF, makes 10 rows of 90 itsy_site sites from (4.80, 6.72) um with the first row flipped, and sets tracks with Metal2 on x = 0.24 + 0.48 k |
| pins | places the ports on Metal2 and Metal3 at the die edge |
| tapcell | places a FILL1 at both ends of every row and TAP at the tap distance in staggered rows, and fails if a row holds no TAP |
| pdn | Metal1 followpins of 0.36 um on the cell rails, joined by Metal4 straps that are also the supply pins |
| place | global placement at a density of 0.70, then detailed placement |
| route | the platform's RC settings, global route and detailed route on Metal2 to Metal5; prints the router's final violation count and fails unless it is zero |
| fill | fills the gaps of every row with FILL2 and FILL1, reports area and cell counts, and writes the routed netlist, DEF and ODB |
| parasitics | OpenRCX extracts every net with the platform's RC rules into `build/block/regbank32.spef`, and OpenROAD reports the routed length of each net |
| merge | KLayout merges `build/gds/*.gds` into the DEF through the platform's `def2stream.py` |

At the end `itsy pulse-nets` checks the routed netlist as it checked the input. Then `itsy junctions` reads the DEF and fails unless the placement has the junctions whose DRC design review R7 relies on (a TAP beside logic, a TAP above or below logic, and cell sides one site apart where the pSD halves of two rows face each other), and it fails if two TAPs meet at a corner across pSD. Last, `itsy pulse-parasitics` fails unless the SPEF holds the pulse net with PGEN_DE's P and the P pins of the 32 latches and nothing else, and prints the net's resistance and capacitance and its farthest latch.

The capture_de and pgen_de benches simulate the pulse net from this SPEF (see the testbenches' README). The platform's rules file holds one process corner, so the same parasitics serve all three corners.

The tap distance is the smaller of LU.a and LU.b in the rule table (20 um), which `itsy tap-distance` prints and `make block` hands to the flow in `ITSY_TAP_DISTANCE`. Inside the core tapcell places a TAP every two tap distances along a row and staggers neighbouring rows by one, so a diffusion is at most about one tap distance from a TAP of its own row or of the row that shares its well or substrate.

tapcell puts its first TAP one tap distance into some rows and two into the others, so a row shorter than about 40 um gets none in every other row. The tapcell step therefore counts the taps of every row. The top and bottom rows get a TAP at every tap distance and are not staggered. In a first run with the bottom row unflipped, one of its TAPs sat exactly one TAP width beside a TAP of the next row, across VDD, and the pSD bands of their neighbours touched at a corner, which broke pSD.a and pSD.b. The rows therefore start flipped, and with an even number of rows both the top and the bottom row meet their neighbour across VSS. The same corner later turned up in signoff's abutment check, which placed a TAP above a FILL2 with a TAP beside the FILL2 once INV_X4, BUF_X2 and TIE had joined its sample of neighbours. TAP has since drawn a pSD band, pSD.a high, along its top edge, so the implant along the row boundary stays whole at such a corner and the abutment check passes. The flipped rows and the junctions check that refuses two TAPs meeting at a corner are kept, because the routed bank was signed off with both.

## Results

`itsy bank-report` writes `results/regbank32.md` from the outputs of `make block` and the pgen_de runs of a signoff folder. It gives the bank's size, cells, utilisation and wire length, the pulse net's length, resistance and capacitance against a hand calculation, and the pulse width at the farthest latch on the routed net beside the lumped estimate. A test holds the committed report equal to the generator's output.

A row of cells needs a neighbour beyond its last PMOS, because the NWell ends at the cell's side and NW.c asks 0.31 um of well around P+ diffusion. Until the rising-edge slice came in, tapcell and the fillers happened to leave a FILL2 or a TAP at every row end. Then PGEN_DE and PGEN_SE were placed first in two rows, and the routed DRC found NW.c at their first PMOS. tapcell now places a FILL1 at both ends of every row, so the well runs at least one site past any cell's diffusion.

A run of `make block` on the bank with its rising-edge slice, outside CI, printed these figures.

| figure | value |
|---|---|
| router violations after the last iteration | 0 |
| TAPs per row | 2 in the top and bottom rows, 1 in each of the other eight |
| junctions | TAP beside logic 5, TAP above or below logic 11, pSD sides one site apart 92, TAP corners across pSD 0 |
| cells without fillers | 845.1 um2, 58.2 % of the core |
| wall time of the stage | 18 s |

`signoff run signoff/itsy.toml --only routed` passes: every row cell is used as drawn, the kit's DRC deck finds no violation in the merged GDS, and LVS matches its 399 devices. That check leaves out the block's timing, antennas and metal density.
