# Testbenches

These benches hold the central cells to the specification's rows in the circuit where the cells are used. signoff runs each of them at every corner (and retention at 25 and 125 C at each), on the extracted netlists once the layouts exist and on the schematics before. The figures that they print are our own measurements, so each has tests in `tests/test_bench.py` and is compared once with a second simulation in `tests/test_bench_sim.py`.

| bench | kind | circuit | prints | spec row |
|---|---|---|---|---|
| capture_de | command | CLK into PGEN_DE, the routed 32-bit pulse net, EPTSPC_X1 as the farthest bit | errors, ok, pw_ps | capture_de, capture_de_mismatch |
| capture_det | command | DETSPC_X1 on an ideal CLK | errors, ok | capture_det |
| capture_se | command | CLK into PGEN_SE on the same pulse net and latch, a bit taken at each rising CLK edge only | errors, ok, pw_ps | capture_se |
| capture4_de | command | CLK into PGEN_DE on the same pulse net, EPTSPC4_X1 as the farthest latch, each of its bits with its own pattern | errors, ok, pw_ps | capture4_de (signoff/itsy.toml) |
| pgen_de | command | CLK into PGEN_DE and the same pulse net | pulses_per_cycle, width_ps | pgen_de_pulses |
| pgen_se | command | CLK into PGEN_SE and the same pulse net | pulses_per_cycle, width_ps | pgen_se_pulses |
| retention | command | twelve cases of EPTSPC_X1 and DETSPC_X1 and eight bits of EPTSPC4_X1 holding a bit with their clock stopped, D set 1 ns before the last capture and then held, or switched at the Liberty hold | hold_ns | retention |

Every bench is a command, `itsy bench NAME`, run with the project's `.venv` python from the project's root. Each writes its own decks from `itsy/bench/decks.py` into its run folder, and ends with a line `# N ngspice runs, S s of CPU` that gives the ngspice processes it ran and their CPU time (user plus system). This folder holds no deck, because the decks are made at run time. `--decks-only` writes them without a run (see the last section).

## Common conditions

| item | value |
|---|---|
| CLK | 250 MHz (2 ns between edges), first edge rising at 2 ns, 50 ps slew |
| D | 50 ps slew |
| edge shape | the characteriser's kit-shaped edge (`itsy/waveform.py`), stretched so that 20 to 80 % takes the slew |
| Q load | 3 fF, about one INV_X1 input |
| time step | 5 ps at most (50 ps in retention) |
| time points | at most 4 for each maximum step of a run's span, and 1000 more; ngspice stops a run that needs more and the bench fails |
| thresholds | delay at 50 %, slew from 20 to 80 %, a bit read as 1 above 90 % and as 0 below 10 % of the supply |

### Pulse net

capture_de, capture_se, pgen_de and pgen_se drive the pulse net of the routed bank, read from the SPEF that `make block` writes (`build/block/regbank32.spef`, `--spef` on the bench's command line for another file). OpenRCX extracts it with the RC rules of the kit's OpenROAD platform. These rules hold one process corner, so the benches use the same resistors and capacitors at all three corners. The bank is routed with PGEN_DE, and capture_se and pgen_se put PGEN_SE in its place on the same pin.

| item | value |
|---|---|
| network | every resistor and capacitor of the net `pulse` in the SPEF, each capacitor to another net tied to ground |
| driver | the generator's P (PGEN_DE, or PGEN_SE in capture_se and pgen_se) at the net's P pin of `pulse_gen` |
| bench's latch | the latch whose P pin has the largest Elmore delay from that pin, counting the EPTSPC_X1 P pin capacitance of the corner's Liberty at every latch pin |
| further latches | the other 31 EPTSPC_X1 as reduced cells (below), each at its own pin of the net, D tied high and low in turn, nearest first |

The bench's latch is chosen by Elmore delay and not by wire distance. Each of the 33 pins is reached through a Via1 of 20 ohm, about as much as 40 um of Metal2, so the length of wire says little about where the pulse arrives last, and the SPEF gives no coordinates to measure it anyway. In the routed bank that `results/regbank32.md` describes, the Elmore delays run from 1.92 ps at the nearest latch to 21.32 ps at the farthest, latch_6. Each bench prints the latch it took and its delay on a line starting with `#`.

A missing or unreadable SPEF stops the bench with an error, and so does a SPEF without the net `pulse` or one whose pulse net joins anything other than PGEN_DE's P and 32 EPTSPC_X1 P pins. `make block` runs the same check with `itsy pulse-parasitics`. `tests/test_parasitics.py` tests the SPEF reader, the choice of the latch and the circuit on hand-made cases.

The further latches hold fixed data because their D must not switch with the bench's own. In a trial with every bit switching together, the coupling from D moved the first fall of P at the far latch by 3.5 ps at the typical corner and by 11 ps at the slow corner, so D could not be placed against an edge that the first run had found. capture_de therefore holds the setup and hold for one switching bit. With every bit of regbank32 at its own setup and hold and switching together, the bank lost captures of 0 at all three corners, also with each bit's window placed on the falls of P that moved (`itsy-project:bench.simultaneous_data`).

Until the bank was routed, the benches used a lumped estimate of 150 um of Metal2, 80 ohm and 30 fF in 32 equal steps. In `results/regbank32.md` the routed net has 163 um of Metal2 and Metal3 with 27.4 fF, and most of its resistance lies in the vias. The report sets the pulse widths on the two nets side by side.

### Reduced load

Only the bench's own latch is the whole extracted EPTSPC_X1. Each further latch is a reduced cell that keeps what P sees of it and nothing else. P gates two NMOS in the cell, MN1 from x to n1 and MN3 from y to n2, and the reduced cell keeps these two with their extracted geometry and every extracted capacitor that touches P, n1 or n2. The other nets take the levels that the tied D leaves once P has pulsed. D, db, x, y and Q are held at VDD or VSS, including x with D low and y with D high, which are dynamic in the whole cell. A net behind a conducting device is held at that device's rail (n1 with D low, n2 with D high). A net behind an off device floats on its own capacitors, as it does in the cell, where P charges it to about a threshold below VDD (n1 with D high, n2 with D low).

`itsy/bench/load.py` builds both reduced cells at run time from the EPTSPC_X1 in the netlist that signoff hands the bench, so they follow the extraction. The bench stops with an error when that cell has a net that the schematic lacks or misses one it has, holds an element other than a transistor or a capacitor, or when P gates anything but those two NMOS. The 31 further latches held 310 of the deck's 372 transistors and their reduced cells hold 62. On an idle core of our 8-core machine, the two runs of capture_de at the typical corner took 79.5 s (D held) and 103.9 s (D at its constraints) of CPU with whole cells, and 22.0 s and 32.6 s with reduced ones, measured with `/usr/bin/time` on the decks that `signoff sim` wrote at commits 2b896e8 and 08c5278.

The generator and the bench's own latch are instanced first, ahead of the network and the further latches, because ngspice draws mismatch in the order of the instances. A seed then gives them the same mismatch whatever the further latches are. In the 20 slow-corner samples of signoff's capture_de_mismatch row, whole and reduced further latches gave the same 17 passing samples and the same failing captures, with pw_ps within 1.3 ps.

The reduced cell serves the timing of P only. It draws none of a latch's own data and clock current, so no energy figure may come from a run that uses it, and a bench that reports energy must use whole cells.

`tests/test_bench_sim.py` proves the reduction at every corner, once with each generator. It simulates the pulse net with whole and with reduced further latches on three CLK edges (the first from the operating point, then one settled edge of each kind) and requires every fall of P at the far latch through half supply to agree within 1 ps and every pulse width within 1 %. PGEN_SE pulses after the two rising edges of the three and must make no pulse after the falling one. In its run at commit 94df292 with PGEN_DE the reduced load was slightly heavier:

| corner | fall of P moved, first edge (ps) | fall of P moved, later edges (ps) | width, first edge | width, later edges |
|---|---|---|---|---|
| typ_1p20V_25C | +0.70 | +0.08 to +0.16 | +0.30 % | -0.44 to -0.46 % |
| slow_1p08V_125C | +0.74 | +0.08 to +0.16 | +0.19 % | -0.36 to -0.40 % |
| fast_1p32V_m40C | +0.71 | +0.11 to +0.16 | +0.57 % | -0.53 to -0.57 % |

The first edge differs most. It starts from the operating point, where no pulse has yet set the dynamic nodes of the whole cells.

PGEN_SE first had a chain of seven stages, and with it the first edge missed the proof at every corner by 2.7 to 4.7 ps. Its pulse also reached less of the supply: in a run outside CI at the fast corner, P peaked at 92.3 % of the supply on the first edge with reduced further latches and at 86.4 % with whole ones, and capture_se with whole further latches counted one error, its first capture. PGEN_SE now has nine stages, and its pulse reaches the supply at every corner.

The bank was later routed with a FILL1 at both ends of every row (`doc/block.md`), which moved the pulse net. On that net the first edge misses the proof by a little, and the test holds these figures as listed misses, each to within 0.3 ps and 0.3 %, while the settled edges stay within 0.16 ps and 0.67 %:

| generator | corner | fall of P moved, first edge (ps) | width, first edge |
|---|---|---|---|
| PGEN_DE | fast_1p32V_m40C | +1.07 | +1.08 % |
| PGEN_SE | typ_1p20V_25C | +1.03 | +0.56 % |
| PGEN_SE | fast_1p32V_m40C | +1.08 | +1.09 % |

## capture_de, capture_se and capture_det

Each bench captures the pattern 1 0 0 1 1 1 0 0 0 1 0 1 1 0 1 0, which gives 0 and 1 at each capturing CLK edge kind, each after the same bit and after the other one. capture_de and capture_det take a bit at each of 16 CLK edges, and capture_se at each rising edge of 16 cycles (32 edges).

EPTSPC_X1's setup and hold in Liberty are taken against the fall of P at its own pin, which comes several hundred picoseconds after CLK. capture_de and capture_se therefore run twice. The first run holds D low and finds, for each CLK edge, the first fall of P through half supply at the far latch and its 20 to 80 % fall time. D is then placed against those edges and the second run must reproduce every fall of P within 1 ps, or the bench stops with an error. capture_det needs one run because DETSPC_X1's constraints refer to CLK itself.

For each capture, D holds the other value until the setup time before the edge, holds the bit until the hold time after it and then returns to the other value, so every capture sees a late arrival and an early departure. Setup is read from the table of D's arriving edge (rise_constraint when the bit is 1) and hold from the table of D's leaving edge. The tables are looked up at D's slew and at the related pin's slew (P's measured fall time, or CLK's 50 ps), by bilinear interpolation. A slew outside a table is an error. Q is read halfway between the end of the hold and the next CLK edge, and where the next bit differs, D makes one more edge three quarters of the way there to set it up.

| figure | meaning |
|---|---|
| errors | captures whose Q is not within 10 % of the bit's rail when read, plus capturing CLK edges after which P made no full-swing pulse at the far latch (the same 90 and 10 % test as pgen_de), plus in capture_se captures whose Q leaves that band before the next rising CLK edge |
| ok | 1 when errors is 0, else 0 (signoff's mismatch row takes its mean over 20 samples) |
| pw_ps | the narrowest pulse at the far latch in the second run, from rise to fall through half supply, over the 16 capturing edges |

The constraints come from `liberty/itsy_CORNER.lib`, in the form agreed for EPTSPC_X1 (D against P, setup_falling and hold_falling) and DETSPC_X1 (D against CLK, setup and hold on both edges). A missing file, cell, group, table or point is an error, and so is a library whose thresholds differ from the ones above. Each run leaves its decks, waveforms and a table of every capture (`capture_de.txt`, `capture_se.txt` or `capture_det.txt`) in its run folder. Under mismatch, both runs of a sample carry the same `.option seed`, so they simulate the same circuit.

### capture_se

PGEN_SE must pulse after each rising CLK edge and never after a falling one, so in capture_se the falling edge between two captures is a test of its own. D is placed against the fall of P after each rising edge as in capture_de, and after the hold it keeps the other value across the falling edge. The edge that sets D up for a differing next bit comes three quarters of the way from the falling edge to the next rising one (or to D's next arrival, if that is earlier), after any pulse that the falling edge could make. Q is read halfway between the end of the hold and the falling edge, and from there it must stay within 10 % of the bit's rail up to the next rising CLK edge, which the table gives as `watched_to_ns`.

A pulse after a falling edge opens the latch while D holds the other value, so Q leaves its bit. In a run outside CI with the extracted PGEN_DE in the place of PGEN_SE at the typical corner, Q left each of the 16 bits 0.35 to 0.41 ns after the falling edge, and the bench counted 16 errors. `tests/test_bench_sim.py` runs the command on a copy of the schematics in which PGEN_DE is called PGEN_SE and requires the same. A generator that pulses after falling edges only leaves no fall of P after the rising ones, so every capture is an error there too. `tests/test_bench.py` shows both cases on hand-made waveforms with an ideal latch.

pw_ps counts the pulses after the rising edges only.

### capture4_de

capture4_de is capture_de with an EPTSPC4_X1 at the farthest pin of the pulse net in place of the bench's EPTSPC_X1. Its four bits take the pattern, its complement, and both again two edges on (1 0 0 1 1 1 0 0 0 1 0 1 1 0 1 0, 0 1 1 0 0 0 1 1 1 0 1 0 0 1 0 1, 0 1 1 1 0 0 0 1 0 1 1 0 1 0 1 0 and 1 0 0 0 1 1 1 0 1 0 0 1 0 1 0 1), so that at most edges each bit switches against the bits beside it. Each bit has its own D source, placed against the same falls of P at the setup and hold of its own pin in the Liberty file, and its own Q load. errors adds up the captures of all four bits, 64 in all, and the capture table has a first column with the bit's D pin. The further latches are the same reduced EPTSPC_X1 as in capture_de, so the net carries the P pins of 31 EPTSPC_X1 and one EPTSPC4_X1, whose P capacitance in the typical Liberty is 5.5 times that of one EPTSPC_X1.

## pgen_de and pgen_se

PGEN_DE (pgen_de) or PGEN_SE (pgen_se) drives the same pulse net with 8 CLK edges (4 cycles). A full-swing pulse rises through 90 % of the supply from below 10 % and falls back below 10 %, with both crossings between one CLK edge and the next. A P that rests high and dips after each edge therefore counts no pulse at all, and neither does one that is too slow to end before the next edge.

| figure | meaning |
|---|---|
| pulses_per_cycle | full-swing pulses at the far latch after either CLK edge, divided by the 4 CLK cycles |
| width_ps | the narrowest of those pulses, from rise to fall through half supply |

Both benches also print, on a line starting with `#`, after how many of the 4 rising and 4 falling edges a full-swing pulse came. PGEN_DE in PGEN_SE's place gives 2 pulses per cycle and fails pgen_se_pulses. A generator that pulses after falling edges only gives 1 and meets that row, so pgen_se alone does not show which edge the pulse follows. capture_se fails such a generator, and the `#` line shows it.

## retention

Each sequential cell stores a bit with its clock stopped, in twelve cases: EPTSPC_X1 with P stopped low, DETSPC_X1 with CLK stopped high and with CLK stopped low, each holding 0 and 1, each once with D left at the stored value and once with D switched to the other value at the cell's Liberty hold after the last capture. EPTSPC4_X1 adds eight cases in two instances, one with D held and one with D switched. Each instance stores 0 in bits 0 and 2 and 1 in bits 1 and 3, so every bit sits beside the other value, and in the switched instance neighbouring D pins leave their values in opposite directions at once. Every cell captures twice (first the other value, then the stored one at 5 ns, so the dynamic node must actually move) and is then left alone for 200 ns. The bench writes one deck with all twelve cases for each corner and temperature, since the holds differ from corner to corner.

The holds come from `liberty/itsy_CORNER.lib` of the corner being run. Each is taken against the last capture edge at its half-supply crossing: the fall of P for EPTSPC_X1 (hold_falling), the rise of CLK for DETSPC_X1 stopped high (hold_rising) and the fall of CLK for DETSPC_X1 stopped low (hold_falling). The table is that of D's leaving edge, fall_constraint for a stored 1 and rise_constraint for a stored 0, looked up at D's 50 ps slew and the 50 ps slew of the deck's P or CLK edge. A negative hold moves D before the edge. D takes the stored value 1 ns before the capture, far ahead of any setup, so the 100 ns that the bench holds are those of a bit set up long before its edge. With D at both its setup and its hold, a stored 1 of EPTSPC_X1 flipped back long before 100 ns, which fails (`itsy-project:char.late_hold_flip`). A hold so negative that D would start to leave before its arriving edge has ended is an error. So is a missing file, cell, group or table, as in the capture benches.

hold_ns is the least time over all cases from the last capture until Q first leaves 10 % of its rail, judged from 0.5 ns after the capture. A case that holds through the whole window counts as 200 ns, so **hold_ns = 200 means that no case failed within the 200 ns window**. The window is twice the specification's 100 ns, so a case that fails between the two is still measured and not cut off. The bench also prints each case's time on a line starting with `#`. `--window NS` watches a shorter or longer window while trying the bench; signoff's row runs the default.

signoff runs the bench at 25 and 125 C at every corner. The header that it hands over sets the temperature with `.temp`, and the bench stops with an error unless ngspice reports the temperature of `SIGNOFF_TEMP`. The holds of a corner were characterised at that corner's own temperature, and the bench uses them at both.

Each run leaves its deck, waveforms and a table of the cases (`retention.txt`) in its run folder.

| column | meaning |
|---|---|
| cell, stop, stored | the case, with the bit after a point for EPTSPC4_X1 (EPTSPC4_X1.2) |
| d | held, or switched at the hold |
| hold_table | the Liberty group and the edge of D whose table gave the hold |
| hold_ps, switch_ns | the hold, and the time from the capture edge to D's half-supply crossing, which equals it |
| held_ns | the time until Q left its rail, or the window |

## Entries for signoff/itsy.toml

The cells that the benches name must be in `[library] cells`.

```toml
[[bench]]
name = "capture_de"
command = ".venv/bin/python -m itsy.cli bench capture_de"
cell = ["PGEN_DE", "EPTSPC_X1"]
minutes = 20

[[bench]]
name = "capture_det"
command = ".venv/bin/python -m itsy.cli bench capture_det"
cell = "DETSPC_X1"
minutes = 10

[[bench]]
name = "pgen_de"
command = ".venv/bin/python -m itsy.cli bench pgen_de"
cell = ["PGEN_DE", "EPTSPC_X1"]
minutes = 10

[[bench]]
name = "pgen_se"
command = ".venv/bin/python -m itsy.cli bench pgen_se"
cell = ["PGEN_SE", "EPTSPC_X1"]
minutes = 10

[[bench]]
name = "capture_se"
command = ".venv/bin/python -m itsy.cli bench capture_se"
cell = ["PGEN_SE", "EPTSPC_X1"]
minutes = 20

[[bench]]
name = "capture4_de"
command = ".venv/bin/python -m itsy.cli bench capture4_de"
cell = ["PGEN_DE", "EPTSPC_X1", "EPTSPC4_X1"]
minutes = 20

[[bench]]
name = "retention"
command = ".venv/bin/python -m itsy.cli bench retention"
cell = ["EPTSPC_X1", "DETSPC_X1", "EPTSPC4_X1"]
minutes = 10
```

capture4_de's spec row is one of the project's own, in signoff/itsy.toml beside these entries, because the locked limits hold no four-bit row.

## Trying a bench

While the layouts are drawn, a copy of `signoff/itsy.toml` in `build/try.toml` with these entries and the three cells runs a bench on the schematics, for example `signoff sim build/try.toml retention --schematic --at temp=25,125`. capture_de, capture_se, pgen_de and pgen_se need `make block` first, for the pulse net. Until the characteriser writes EPTSPC_X1 and DETSPC_X1 into the corner Liberty files, the capture and retention benches can read another file with `--liberty 'PATH/itsy_{corner}.lib'` on their command line.

## Reading a bench's decks

`itsy bench NAME --decks-only FOLDER` writes the decks that the bench would run at one corner into FOLDER, a new or empty folder, and starts no ngspice. The corner is typ_1p20V_25C unless `--corner` names another one of `signoff/itsy.limits.toml`. For example, from the project's root:

```
.venv/bin/python -m itsy.cli bench pgen_de --decks-only build/decks/pgen_de
```

FOLDER is laid out like signoff's run folder for that corner. `header.spice` holds the corner's nominal models, its temperature and `.param vdd`, and `cells.spice` holds the extracted netlists of the bench's cells (its `cell` entry above) from `build/extracted`. Each deck lies in a folder of its own with a `.spiceinit` that loads the kit's compiled models on one thread, and runs there with `ngspice -b deck.sp`, which leaves `waves.txt` beside it. The decks include the header and the netlists by absolute path, so FOLDER should not be moved.

| bench | decks |
|---|---|
| capture_de | `held/deck.sp`, the first run with D held low |
| capture_det | `capture/deck.sp` |
| capture_se | `held/deck.sp`, the first run with D held low |
| capture4_de | `held/deck.sp`, the first run with all four D held low |
| pgen_de, pgen_se | `deck.sp` |
| retention | `25C/deck.sp` and `125C/deck.sp`, one for each temperature of the retention row, each with its own header |

The second deck of capture_de and capture_se is not written, because it places D against the falls of P that the first run finds. No deck is a mismatch sample. The command needs the same inputs as a run: the Liberty file of the corner, `make extract` for the netlists and, for the benches on the pulse net, `make block`.
