# Diomat

Diomat is a Python library of matched layout primitives for the SKY130 5 V devices (pfet_g5v0d10v5, nfet_g5v0d10v5) run at 3.3 V. The block that proves it is `dac10`, the current-cell array of a 10-bit segmented current-steering video DAC with its wide-swing cascode bias. The array holds 31 MSB cells of 32 units, 3 sub-MSB cells of 8 units and binary cells of 4, 2 and 1 unit. One unit carries 26.07 uA, so full scale is 26.67 mA, or 1.0 V into a doubly terminated 37.5 ohm load. Every figure in this guide holds at VDD 3.3 V, the supply of every sign-off corner. The block is not specified below 3.3 V, and at 3.0 V the slow corner at 125 C (ss_hot) fails the MSB impedance row.

Each cell is a tail source, a cascode and a switch pair, all pfet_g5v0d10v5 in one n-well at VDD. The cells are placed by the finger split, shift and separate method of the reference paper (An Embedded Dynamic Voltage Scaling System Through 55 nm Single-Inductor Dual-Output Switching Converter for 12-Bit Video Digital-to-Analog Converter, section III-B).

## Quick start

From the top of a clone, you run the main job and the tests with:

```
make          # build every netlist and layout, check the layout, print the sizing, the bias sizing and the placement study, run the sign-off
make test     # run pytest and the layout check, print signoff/pending, then run `signoff run signoff/dac10.toml`
```

The first `make` creates a Python environment in `build/venv` and installs the packages that `pyproject.toml` declares (numpy, scipy, matplotlib, klayout and pytest). It takes about a minute and needs PyPI. Every command that make starts, including the post scripts of `signoff`, finds that environment's `python3` first on PATH. The environment is made again when `pyproject.toml` changes. `make clean` keeps it and `make distclean` removes it.

`.ci/run` installs `make`, and `python3-venv` where Debian's `python3` lacks it, creates `~/.xschem`, runs `make env` and ends in `make test`.

## What a new machine needs

| Item | Use |
|---|---|
| python3 3.11 or newer with its venv module (on Debian, package python3-venv) | the environment in `build/venv` |
| make, git | the flow, and the commit that a report names |
| ngspice 45 | sizing, mismatch fit and testbenches |
| xschem 3.4 | schematics, netlisted in batch for LVS |
| Magic 8.3 | layout, drawn from Tcl that Python writes |
| Netgen, KLayout 0.30 | LVS and the kit's DRC deck, run through `signoff` |
| `signoff` | the project's sign-off command (`signoff help`) |
| sky130A under `$PDK_ROOT` | models from `libs.tech/combined/sky130.lib.spice`, and the kit's setup for each tool |
| `~/.xschem` | xschem in batch stops without it |

At commit 0d16bb4, `.ci/run` passed with an empty HOME both with this machine's Python 3.11 and with Debian's `/usr/bin/python3` (3.13) first on PATH, and `git status` was clean after `make` in the second clone.

A command that misses a tool or the kit prints one line and exits with status 1, for example:

```
error: magic is not on PATH
error: kit sky130A has no /opt/nokit/sky130A/libs.tech/magic/sky130A.magicrc
```

## Sign-off

`signoff run signoff/dac10.toml` runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at every corner and holds each figure against the specification. Its last line is the verdict, and `make test` keeps it last. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row and part that is not met or not built yet. No release is cut while that list holds a row.

The file `signoff/dac10.limits.toml` (corners and limits) is a copy of the team's locked file in `../shared/lock`, the folder beside the clone that `signoff run` compares it with. When your clone has no such sibling folder, the lock check reads N/A. The limits are never edited. `signoff/pending` may only drop or narrow rows of the locked pending list.

Every cell with a layout in `signoff/dac10.toml` is extracted with capacitance only ("c", signoff's default) except `dac10_bias`, which keeps "rc". `dac10_array` is extracted with C only because Magic's resistance extraction of its VDD mesh took most of the sign-off's extraction stage (see Run times) and no bench simulates that netlist. `make supply-drop` runs its own resistance extraction of the array outside CI, for the drop figures of the VDD mesh.

## Unit cell

The unit sizes live in `diomat/design/sizes.py` and are justified by `make sizing`. The schematic and the layout are both drawn from these sizes.

| Device | W (um) | L (um) | Role |
|---|---|---|---|
| tail | 3.75 | 2 | current source, gate at VBP |
| cascode | 20 | 2 | gate at VBC |
| switch | 10 | 0.5 | pair, gates at SW and SWB |

The stand-alone cell `unit_cell_KIND` contains the tails, the cascode and the switch pair of one cell with n-well taps. Three are built, and pass DRC, LVS and extraction in `signoff run`: `unit_cell_msb` (32 units), `unit_cell_sub` (8 units) and `unit_cell_lsb` (1 unit).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | tail sources and n-well |
| VBP | input | tail gate bias |
| VBC | input | cascode gate bias |
| SW, SWB | input | switch gates, SW at 0 V steers the cell to IOUTP |
| IOUTP, IOUTN | output | current outputs |

Besides the locked rows, `signoff/dac10.toml` holds one row of the project's own, `unit_zout_msb`. It simulates the extracted `unit_cell_msb` with `benches/unit_zout.sp`, which `make bench` writes from the unit sizes with the same bias as the sizing decks, at all five corners and holds 1/Re(Y) at 1 kHz to the same 9.60 MOhm. The fault `cascode_min_length_cell` (`tests/faults/cascode_min_length_cell.patch`) cuts the cascode to L 0.5 um and must fail that row.

Each device is drawn as one finger a unit. The rows are stacked from the top: VDD bus, tail row, tail bus, cascode row, cascode drain bus, the interleaved switch pair, then the IOUTP and IOUTN buses. Every m1 column strip reaches its m2 bus through a via, and n-tap strips sit above and below each tall row so that every p-diffusion is within 15 um of a tap.

## Tail array

The test cell `tail_array` holds the 33 rows of 32 tail slots of the array, placed by split and shift, inside one ring of dummy tails and one guard ring, with the VDD straps over it. The slots hold the 1023 cell units, one spare, the 8 replica tails of the bias and 24 shorted dummies. It proves the placer, the dummy ring, the guard ring and the strap generator before `dac10` uses them. Its schematic, `spice/tail_array.spice`, is generated by `python3 -m diomat.cells.tail_array --schematic` (run by `make schematic`) and lists one tail device a cell and one for the replica, its units as m. LVS drops the shorted dummies. In `dac10_array` the same tail array is drawn with the replica's cascode, so the replica lives in the array and not in `dac10_bias`.

| Primitive | File | What it draws |
|---|---|---|
| split-finger array placer | `diomat/primitives/placer.py` | checks a sequence, an explicit list of pair slots for each quadrant and the centre row, and writes two: row order, and split and shift |
| slot search | `diomat/primitives/slot_search.py` | chooses the owners of the 32 pair slots that the MSB pattern leaves free, by their moments, and writes `diomat/primitives/free_slots.txt` (`make slots`) |
| pair slot | `diomat/primitives/tail_slot.py` | two tail fingers on one diffusion, the VBP bar, the VDD rail over an n+ tap strip |
| dummy ring | `diomat/primitives/dummy_ring.py` | one ring of shorted dummy pairs at the array's pitch, corners included |
| guard ring | `diomat/primitives/guard_ring.py` | n+ taps every 4 um on a path whose sides are whole pitches, an m1 VDD ring, and a continuous p+ ring on VSS outside the n-well |
| strap generator | `diomat/primitives/straps.py` | sizes each strap for current density at 125 C and for its share of the drop, and holds the resistive model of the VDD mesh |
| common-centroid mirror | `diomat/primitives/mirror.py` | a matched pair in ABBA or 2-D common centroid, with end dummies and an optional cascode pair |

A pair slot is two tail units on one diffusion. A pair of one owner shares its drain (S g D g S). The LSB unit and the spare sit in the one pair of two owners, which shares its source instead (D g S g D). The spare and the dummies have gate and drain on VDD. The array is 33 rows by 16 pair columns: four quadrants of 16 rows that mirror each other about the centre, and the centre row between them, which the replica needed. Each quadrant holds four groups of 4 rows by 8 pair columns. Group 0 holds MSB cells m0 to m30 row by row, and one other pair at row 1, column 6. Each next group moves every entry down one row and on one column inside its half of 4 columns, and into the other half. Every MSB cell then has one pair in each group, and all MSB cells have the same mean row and the same mean column in a quadrant. A plain shift of one column over 8 columns would give the cells mean columns from 1.5 to 5.5 pair columns instead.

The other pair of every group (16 slots) and the centre row (16 slots) hold the sub-MSB cells (4 pairs each), b4 (2 pairs), b2, the b1 and spare pair, the replica (4 pairs, one mirrored group) and 12 dummy pairs. Mirroring cancels only the odd part of a field, so these small cells are placed by their moments. The slot search gives each its slots so that its sums of u, v, u², v² and uv over its units come close to its share of the cells' own, and so that no pair column needs more than 17 drain tracks. `doc/placement_study.rst` gives the search and the list.

The drains of a cell run down on a met2 track in each pair column where the cell has a pair. Each pair's drain turns to its track through an m1 jog under its diffusion. With split and shift a pair column needs at most 17 tracks at 0.35 um, and `make layout` prints that count. The tracks cross the bottom dummy row and the guard ring, and end in a channel of met3 buses, one for each cell, that the test cell labels `D_m0` to `D_b1`. Each track lands on its bus through one via2. The replica's drains end on a bus of their own in the same channel, labelled `RT` after the replica tail node of the bias. The VBP gates of a row share one li bar, joined to the VBP bus on the left.

| Figure | Value |
|---|---|
| slot pitch | 6.35 um by 6.35 um for a pair, 3.175 um by 6.35 um for a unit |
| pair diffusion | 5.35 um by 3.75 um |
| area of `tail_array` | 125.37 um by 275.10 um, 34,489 um2 |

`make layout` prints the area from the GDS that Magic wrote, and `signoff run` reports the same figure (`tail_array.area_um2`). `make layout CELLS=tail_array` builds that cell alone.

### VDD straps

VDD enters at both ends of a met5 top strap that lies over the top dummy row, labelled `VDD` at each end. Each pair column has a column strap, drawn alike on met3 and met4, that runs from the top strap down over the column and is fed from it through one row of via4. At every row a via stack joins the column strap to the row's m1 VDD rail: via1 on the rail, a met2 pad, via2 and via3. The stack sits in a lane of its own at the right edge of the column, clear of the 17 drain tracks, which sets the column pitch to 6.35 um (16 track pitches plus 0.74 um for the lane). The rails also end on the guard ring's VDD ring.

The drop from the VDD feeds to each row's rail at the tail sources must stay under 2 mV at full scale (26.7 mA), with the via stacks and the rails included and the source contacts of the tails left out. The strap generator (`diomat/primitives/straps.py`) shares the limit out as 0.6 mV down the column straps, 0.6 mV along the top strap and 0.8 mV in the via stacks and rails. Every strap, bus and via must also be at least as wide, or have at least as many cuts, as its current needs at 125 C. The kit gives its current densities only in the tech LEF of `sky130_fd_sc_hd` (the `DCCURRENTDENSITY` line of each `LAYER` block, for example met1 2.8 mA/um and via 0.29 mA a via, at Tj = 90 C). No kit document gives them at 125 C, so the generator derates them by Black's law with an activation energy of 0.9 eV and a current exponent of 2, a factor of 0.283. That factor is the library's own assumption.

The generator sizes the mesh in three steps:

1. Each strap is sized for its share and its density. A column strap is drawn no wider than the pitch leaves, 6.35 um less the 0.4 um that met3 and met4 need beside metal wider than 3 um. Its share would need 7.0 um, so it is drawn at 5.95 um and drops 0.70 mV.
2. Each via starts from the cuts that its current needs. The via whose next cut saves the most drop then gets it, until the series drop of one stack (the via4 feed at the column current, via1 to via3 at the row current) is within the 0.8 mV share. Magic fills a drawn via area with as many cuts as fit, so a stack of several cuts is one larger area. The lane's met2 pad is 0.32 um wide, so via1 and via2 are stacked along the rail, at most two of each within its 0.8 um. via3 may fill the rail's height across the strap, and the via4 feed takes one row across the strap.
3. The generator computes the grid model of what it will draw. While that reads over 2 mV, it widens the column straps up to their room, which costs no area, and then the top strap, 0.05 um at a time.

For the tail array the stacks need two via1 and one via2, via3 and via4 each: their series drop is 0.69 mV, and 0.81 mV with one via1. The grid model then read 2.025 mV with the top strap at 24.30 um for its share, so the top strap was widened to 25.70 um.

| Part | Layer | Current | Density rule | Drawn |
|---|---|---|---|---|
| column strap | met3 and met4 | 1.72 mA (66 slots) | 0.45 um | 5.95 um, 0.70 mV |
| top strap | met5 | 13.8 mA at each end | 4.79 um | 25.70 um, 0.57 mV |
| via stack of a row | via1, via2, via3 | 52 uA (2 slots) | 1 cut each (82 uA a via1, 136 uA a via2 or via3) | 2 via1, 1 via2, 1 via3 |
| feed of a column strap | via4 | 1.72 mA | 3 cuts (0.70 mA a cut) | 3 via4 |
| drain bus of an MSB cell | met3 | 0.83 mA | 0.43 um | 0.45 um |
| drain bus of a smaller cell or of the replica | met3 | 0.21 mA or less | 0.30 um | 0.45 um |
| VBP bus | met1 | gate current only | 0.14 um | 0.60 um |

A jog carries one pair through one via1, and each track lands on its met3 bus through one via2, which carries 0.136 mA at 125 C. A met2 track (0.14 um) carries up to 0.104 mA against 0.111 mA at 125 C.

The strap model is a line of resistors for each strap: a column strap, its two layers taken in parallel, is fed at its top and loaded by each row's two units, and the top strap is fed at both ends and loaded by the 16 column straps. It leaves out the via stacks and the rails. The grid model (`Mesh.grid_drops`) keeps met3 and met4 apart, joined at each row by the row's via3, feeds met4 from the top strap through the column's via4, joins met3 to each rail through the row's via2 and via1, and lets the m1 rails join neighbouring columns. It takes the cut count of every stack and feed, so the layout check can compute it from what is drawn. The via resistances are those of the contact lines in the kit's Magic tech file (via1 4.5 ohm, via2 and via3 3.41 ohm, via4 0.38 ohm a cut). The layout check holds the grid model to 2 mV and prints the strap model beside it.

`make supply-drop` compares both with Magic's resistance extraction. It extracts the built cell with `extresist`, where both `VDD` labels are one node, puts one unit current (26.07 uA) at the source of each tail of the cells and of the replica and solves the VDD network (`diomat/checks/supply_drop.py`). A tail is a device gated by VBP whose drain net starts with `D_` or is `RT`. The cell is named after the GDS file unless you give `--cell`, so the same command runs on a cell that holds the tail array, for example `python3 -m diomat.checks.supply_drop build/gds/dac10_array.gds`. It also prints the mean drop of the replica's tails against the cells'. `make layout CELLS=tail_array`, `make layout-check` and `make supply-drop` at commit 5b2bab3 gave:

| Figure | Strap model, at the row taps | Grid model, at the rails | Extracted, at the tail sources |
|---|---|---|---|
| worst drop | 1.268 mV | 1.999 mV | 3.917 mV |
| least drop | 0.199 mV | 1.453 mV | 3.376 mV |
| spread | 1.069 mV | 0.547 mV | 0.541 mV |

The spread, which sets how far the drop varies across the array, agrees between the grid model and the extraction within about 1 %. The strap model's spread is twice as large, because it leaves out the rails, which share each row's current between the columns, and the via stacks, which put the same series resistance under every row. The extraction's drops lie about 1.9 mV above the grid model's, most of it in the source contact of each unit (Magic counts 585 ohm for each p+ diffusion contact and about 10 contacts in a source column, so about 1.5 mV at 26 uA). That drop is shared by every tail and left out of the limit, and a drop that every tail shares moves the gain, not the linearity. The replica's tails are drawn like the others and sit among them, and their mean drop lies 0.018 mV above the cells' (3.721 mV against 3.703 mV), which moves the full-scale current by about 0.004 %. The drops of the earlier strap shares are kept in Figures of earlier commits, section VDD straps.

The drop at the rails is read from the same extraction. Magic's `.res.ext` gives every node its position but not its layer, so for each tail the rail node is taken as the supply node of least drop within 0.3 um in x of the tail's source node and inside the height of the rail above it. The column straps' via stacks stand at least 0.4 um off, so only the rail, the tap strip under it and the tail's own source strip are found there. A tail with no such node fails the run.

`make supply-drop` on `dac10_array` (about 5 min, most of it in Magic's resistance extraction of the whole array) at commit 309b87c gave:

| Figure | Strap model, at the row taps | Grid model, at the rails | Extracted, at the rails | Extracted, at the tail sources |
|---|---|---|---|---|
| worst drop | 1.268 mV | 1.999 mV | 1.966 mV | 3.917 mV |
| least drop | 0.199 mV | 1.453 mV | 1.495 mV | 3.376 mV |
| spread | 1.069 mV | 0.547 mV | 0.471 mV | 0.541 mV |

The row of cascode and switch cells draws no current from the mesh, so the tail sources read the same as in the tail array alone. At the rails the grid model reads 0.03 mV above the extraction at the worst tail and 0.04 mV below it at the least, and the limit of 2 mV holds in both. The drops at the tail sources lie about 1.9 mV above those at the rails, which is the source contact of each unit.

### Layout check

`make layout-check` runs `python3 -m diomat.checks.layout_check` on the built `tail_array`, `mirror_n`, `dac10_bias` and `dac10_array`. It reads only each GDS and the description that the generator writes beside it (`build/gds/CELL.json`), which gives the slot grid, the tap path, the strap positions, the windows in which the cuts of each stack and feed are counted, and the device groups. Each cell has a fixed list of checks, and a description that lacks the section of one of them is refused. A cell has a mesh when its description has a `straps` section, whatever the cell, so a cell that holds the tail array at the tail array's coordinates is checked by the same rules.

| Check | Cell | What must hold |
|---|---|---|
| dummy ring | tail_array, dac10_array | every slot of the ring, on each of the four sides, holds a diffusion of the slot's size with two gates across it |
| guard ring taps | tail_array, dac10_array | the n+ taps stand on their path with no gap larger than the pitch; the worst gap and the tap before it are printed |
| grid drop | every cell with a mesh | the grid model's worst drop is at most 2 mV, computed from the narrowest drawn width of every column strap, the top strap's width between its feeds and the cuts counted in the GDS at every stack and feed; a stack or feed without one of its vias fails as missing; the strap model's figure is printed beside it and not held |
| strap density | every cell with a mesh | every column strap and the top strap are at least as wide as their current needs at 125 C |
| via density | every cell with a mesh | every stack has at least as many cuts of each via as the row current needs at 125 C, and every feed as many via4 as the column current needs |
| bus density | every cell with a mesh | every drain bus and the VBP bus, and in dac10_array every source riser and both output bands, are at least as wide as their current needs at 125 C |
| strip density | dac10_array | every m1 strip that carries a cell's current inside the cascode and switch cells (cascode source and drain strips, switch source strips, and the output strips with their m2) is at least as wide as its current needs at 125 C, measured at the point where it carries its whole current; the least margin is printed |
| centroid | mirror_n, dac10_bias | in each group, the centroid of each device's fingers lies on the centre of all the group's fingers within the 5 nm grid |

Any miss prints a FAIL line and exits 1. A missing or unreadable GDS or description prints one error line and exits 1. `make test` runs it. The faults `dummy_column` (the right column of the dummy ring removed) and `guard_tap` (the 41st tap dropped) are planted in the tail array, rebuild only that cell, and must make the layout check fail.

## Current-cell array

The cell `dac10_array` is the array part of `dac10`: the tail array at its own coordinates, the channel of drain buses under it, and the row of 37 cascode and switch cells and the replica's cascode under the channel, with the IOUTP and IOUTN bands over the switches. Its schematic is the array sheet of the dac10 schematic (`xschem/dac10_array.sch`, drawn by `python3 -m diomat.schematics.dac10` from the sizes, the segmentation and the bias's parts), which `dac10.sch` instantiates. It holds each cell's tails, its cascode and switches with their fingers, and the bias's replica: 8 tails on `RT` under a cascode of 2 fingers of 80 um whose drain is `VBP`. LVS matches the layout to that netlist with sizes, and `signoff run` holds the benches of `dac10` to the same subcircuit, so the layout and the simulated schematic are one circuit. `RT` is labelled on its bus for probing but is not a port.

| Port | Layer and place |
|---|---|
| VDD | met5, both ends of the tail array's top strap |
| VSS | m1, the p+ ring around the tail array |
| VBP | m1, the tail array's VBP bus, which the replica cascode's drain riser reaches |
| VBC | m2, a bus along the top of the row that every cascode gate line reaches |
| IOUTP, IOUTN | met4, the left end of each output band |
| T[30:0], TB[30:0], S[2:0], SB[2:0], B[2:0], BB[2:0] | m2, the lower end of each switch gate line at the cell's lower edge |

### Cascode and switch row

Each cell of the row (`diomat/primitives/cascode_row.py`) is one column of upright fingers of at most 80 um, as the kit's pfet_g5v0d10v5 models end at W 100 um. Its cascode takes up to three tiers of at most three fingers of L 2 um above the switch tier, and every cell uses the same tier heights, so the buses of one kind line up along the row. Top to bottom a cell holds its source bus, tier 0, a drain bus, tier 1 (drawn upside down so that it shares both buses), the second source bus, tier 2, the second drain bus and the switch tier. A cell with one cascode tier uses tier 2 only, and a shorter finger is drawn from the gate side of its tier, its strips running on to the bus.

| Cell | Cascode | Each switch | Tiers | Width with its tap lane |
|---|---|---|---|---|
| MSB (31) | 8 fingers of 80 um | 4 fingers of 80 um | 3, 3 and 2 fingers | 9.35 um |
| sub-MSB (3) | 2 fingers of 80 um | 1 finger of 80 um | 2 fingers | 6.65 um |
| b4 | 1 finger of 80 um | 1 finger of 40 um | 1 finger | 4.20 um |
| b2 | 1 finger of 40 um | 1 finger of 20 um | 1 finger | 4.20 um |
| b1 | 1 finger of 20 um | 1 finger of 10 um | 1 finger | 4.20 um |
| replica cascode | 2 fingers of 80 um | none | 2 fingers | 6.65 um |

The two switches of a cell are interleaved on one diffusion as P S N S P, so that each source column is shared. Every switch finger is contacted at both ends of its gate, by li bars above and below the diffusion, and each gate's two bars meet on an m2 line between the columns that runs down to the cell's lower edge as the gate's port. Each output column is doubled on m2 and stacked up to its band on met4 through via2 and via3 inside the band. Every cascode gate bar is taken on m2 to a met3 line over the tap lane, which rises to the VBC bus. A bus that strips reach from both sides takes those from above on its upper half and those from below on its lower half, because the cascode and switch columns do not line up. A vertical n+ tap strip beside every cell keeps each finger within the 15 um of the latch-up rule (LU.3 in Magic's full rules), and the lane right of the replica joins the row's n-well to the guard ring's VDD ring through a met4 riser.

### Channel

The tail array's drain tracks end on met3 buses, one for each cell and one for the replica, each track through one via2. Each cell's source leaves its bus through a row of via3 on a met4 riser straight down to its source buses, so no riser crosses another or meets a met2 track. A bus is grown along met3 where its riser lies beyond its ends. The replica sits at the left end of the row, under the tail array's VBP bus, which its drain riser reaches on met4. The order of the other cells is chosen for the shortest channel: from the cells sorted by the middle of their buses, pairs are exchanged while any exchange shortens the total growth of the buses (a local optimum of pair exchanges, not a proven minimum). The risers' length does not depend on the order. At commit c62e29b the chosen order grows the buses by 2,605 um in all, against 3,252 um with the cells in their own order after the replica.

### Figures

`make layout` at commit c62e29b printed the bounding box and the device count, and the row's size comes from the generator's tier heights and cell widths:

| Figure | Value |
|---|---|
| bounding box | 330.65 um by 616.95 um, 203,995 um2 |
| row of cascode and switch cells, with its tap lanes | 329.05 um by 339.85 um |
| kit devices | 1,779: 1,023 cell tails, 8 replica tails, 25 spare and array dummies, 204 in the dummy ring, 259 cascode and 260 switch fingers |

The whole of dac10 must stay under 2,000 kit devices. The array takes 1,779 and `dac10_bias` 123 (at commit 42d6a79), so dac10 will hold about 1,902. The row is wider than the tail array, and the room beside the tail array, above the channel, is left for the bias in the top cell.

## Common-centroid mirror

The cell `mirror_n` is the mirror primitive's signed-off test pair. It is a matched pair of nfet_g5v0d10v5 with its cascode pair, drawn in two rows as ABBA over BAAB. Each letter is one unit, a stack of a mirror finger, two cascode fingers and a mirror finger that share the diffusion, so every device has 8 fingers of 7.5 um. The units share their VSS source columns, and every row ends in a dummy finger with gate, source and drain on VSS, which LVS drops. The upper row is mirrored about a p-tap strip that both rows share, and further p-tap strips run below and above the rows. Drain buses run on met2 to straps on the left, and the gate bars run on li to straps on the right. At 104.27 uA and tt the mirror devices (W 60 um, L 4 um) run at a VGS - VT of 0.36 V and the cascodes (W 60 um, L 1 um) at 0.14 V. The generator also draws any number of devices with unequal letter counts (the bias uses three), 1-D patterns, pfet pairs in an n-well, and pairs without a cascode. Only mirror_n and the mirror inside `dac10_bias` are signed off.

| Port | Direction | Description |
|---|---|---|
| VSS | supply | sources, p-taps and dummies |
| G | input | gates of the mirror pair |
| DA, DB | inout | mirror drains and cascode sources |
| VC | input | cascode gates |
| OA, OB | output | cascode drains |

The schematic `spice/mirror_n.spice` is generated by `python3 -m diomat.primitives.mirror --schematic`, which `make schematic` runs. `make layout CELLS=mirror_n` builds the cell alone, 62.55 um by 34.89 um. The layout check extracts the transistors from the GDS with KLayout and takes each gate as one finger at its centre. Each finger belongs to the device whose labelled drain it touches, and the description names only the groups (the mirror on G, the cascode on VC) and the drain net of each device.

## Bias

The bias turns the reference current into the tail bias VBP and the cascode bias VBC of the whole array. Its devices are listed in `diomat/design/bias.py`, which the schematics, the layouts and the sizing decks read. The replica's tails and cascode are drawn in `dac10_array` beside the array's own, as in the separate step, and the cell `dac10_bias` holds the rest.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | VBC branch and MOS capacitors |
| VSS | supply | NMOS mirror and p-taps |
| IREF | input | 104.27 uA pushed into the pin, which is also the gate of the mirror cascodes |
| VBP | output | tail bias, the drain of the NMOS mirror's B output, which the replica cascode in dac10_array pulls up |
| VBC | output | cascode bias, the drain of the diode-connected cascode copy |

IREF flows through the poly resistor RK into the diode of a cascoded NMOS mirror, so the pin sits one resistor drop above the mirror gate G and biases the mirror cascodes without a branch of its own. The mirror has three devices in letters of two fingers (W 15 um, L 4 um, cascodes L 1 um): A takes IREF, B sinks 2 IREF from the replica and C sinks 8 IREF from the VBC branch.

VBP comes from a replica of 8 tail units, drawn as the array's tails, under its own cascode gated by VBC. VBP is taken from the cascode drain, so the replica tail sits at the same VSD as the array's tails and its current copies theirs. VBC is set apart from VBP by a branch of three devices from VDD: the resistor RD (res_high_po, W 2.85 um) with a drop that does not scale with the overdrive, the tail copy MTR gated by VBC and held in triode, and the diode-connected cascode copy MDC at the array cascode's current density. The tail VSD of the array is then the resistor drop plus the triode drop. MOS capacitors tie VBP (1.7 pF) and VBC (4.5 pF) to VDD.

| Device | Model | W (um) x fingers | L (um) | Current |
|---|---|---|---|---|
| MNA, MNB, MNC | nfet_g5v0d10v5 | 15 x 4, 8, 32 | 4 | 1, 2, 8 IREF |
| MKA, MKB, MKC | nfet_g5v0d10v5 | 15 x 4, 8, 32 | 1 | cascodes of the mirror |
| RK | res_high_po_0p35 | 0.35 | 5 | IREF |
| MRT | pfet_g5v0d10v5 | 3.75 x 8 | 2 | 2 IREF (8 units) |
| MRC | pfet_g5v0d10v5 | 80 x 2 | 2 | 2 IREF |
| RD | res_high_po_2p85 | 2.85 | 3.5 | 8 IREF |
| MTR | pfet_g5v0d10v5 | 15 x 7 | 2 | 8 IREF |
| MDC | pfet_g5v0d10v5 | 80 x 8 | 2 | 8 IREF |
| MCP, MCC | pfet_g5v0d10v5 | 20 x 4, 10 | 8 | capacitors |

The branches run at multiples of IREF to settle the gate loads at power-up: VBC carries the 1023 cascode gates (74.5 pF at tt) and VBP the 1023 tail gates (15.8 pF). At 8 IREF the VBC branch discharges its load as fast as the replica at 2 IREF pulls VBP down, so neither node overtakes the other. The bias draws 11 IREF in all (1.15 mA, 3.8 mW).

`make bias-sizing` runs `python3 -m diomat.studies.bias_corners`. It simulates 25 sizes of the triode copy (4 to 8 fingers) and the resistor (L 2 um to 4 um) at all five corners, each under a lumped array of 1023 units, and keeps the one with the widest window. Each corner loads the resistor and capacitor corner that sign-off pairs with it (high at ss_hot and fs_hot, low at ff_cold and sf_cold), because the resistor moves by about 14 % either way between them. The report prints the window at every corner, the gate loads, and the resistor and triode drops beside a hand calculation. It exits 1 when the search picks other sizes than `diomat/design/bias.py` holds. `make bias-report` refreshes the committed copy in `doc/bias.txt`.

The bias, gain and power-up benches run on the whole dac10 schematic. At commit 7f34323, `signoff sim signoff/dac10.toml NAME --schematic` gave:

| Corner | VBP (V) | VBC (V) | Tail margin (V) | Cascode margin (V) | Switch margin (V) | Gain error (%) | Power-up (us) | VBP, VBC to 1 mV (us) | IOUTP peak (V) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.373 | 0.604 | 0.269 | 0.394 | 0.296 | -0.003 | 0.642 | 0.535, 0.632 | 0.99998 |
| ss_hot | 1.321 | 0.472 | 0.270 | 0.228 | 0.169 | -0.005 | 0.783 | 0.678, 0.719 | 0.99997 |
| ff_cold | 1.437 | 0.777 | 0.236 | 0.582 | 0.369 | -0.001 | 0.478 | 0.370, 0.488 | 1.00010 |
| fs_hot | 1.478 | 0.579 | 0.321 | 0.339 | 0.041 | +0.019 | 0.760 | 0.648, 0.737 | 1.00020 |
| sf_cold | 1.287 | 0.633 | 0.224 | 0.436 | 0.500 | -0.016 | 0.529 | 0.429, 0.530 | 0.99985 |

A margin is VSD minus VDSsat, the least over the 37 cells. The extracted `dac10_bias` and `dac10_array`, joined as the dac10 schematic joins them, already miss the bias_cascode_margin row (at least 0.2 V) at ss_hot, because the extracted wiring of the drop resistor's branch lowers VBC. The switch margin is printed and gates nothing, because it is set by the switch threshold against the 1.0 V output.

With IREF stepped on after VDD has settled, as in the power-up bench, the peak of IOUTP equals its final value within 0.1 mV at every corner, and the powerup_peak row holds with 29.8 mV to spare. A reference current that already flows while VDD ramps makes IOUTP overshoot its final value after the ramp and fails the powerup_peak row, because VBP lags the rising supply and every tail then has more VSG. The margins at the last time point of the power-up run equal those of the operating point within 0.01 mV.

### Bias layout

`make layout CELLS=dac10_bias` draws the cell from `diomat/design/bias.py` with `diomat/cells/dac10_bias.py`, 153.65 um by 176.67 um (27,145 um2, at commit 42d6a79). The NMOS mirror is drawn by the mirror primitive in two rows of eleven letters, CCBCCACCBCC over the same row reversed, so every device has its centroid on the centre. The PMOS devices share one n-well in two tiers around a channel of met2 tracks. The upper tier holds the triode copy and the diode cascode, and hangs from a 2 um VDD bus on met1 and met2 with a via every 1 um. The lower tier holds the two MOS capacitors on a second VDD bus, and 2 um met1 straps join the two buses at both ends. Every block has n-taps on all four sides. The resistors are drawn from Python as res_high_po bodies with their contact heads (`diomat/primitives/resistor.py`). The cell passes DRC, LVS with sizes (12 devices) and extraction with "rc" in `signoff run`, and the layout check holds the centroids of its mirror and of its cascodes.

The resistor drop agrees with the sheet and head resistance of the model within 0.1 % at tt (0.450 V). The triode drop by the long-channel equation, with VT and the channel conductance at 10 mV taken from the same device, comes out 9 % low (0.529 V against 0.580 V), which is the expected effect of mobility degradation at an overdrive of 1.1 V.

## dac10 schematic and testbenches

`make schematic` writes the xschem schematics and symbols of `dac10_bias`, `dac10_array` and `dac10` with `python3 -m diomat.schematics.dac10`, and `make netlist` netlists them into `build/xschem/` and checks every device against the sizes. The array holds one tail device for every unit (1023 in all, each drawing its own mismatch), and one cascode and one switch pair for every cell, in fingers of at most 80 um (`diomat/design/segmentation.py`), because the kit's pfet_g5v0d10v5 models end at W 100 um. The cells m0 to m30 are steered by T[0] to T[30], s0 to s2 by S[0] to S[2], and b4, b2 and b1 by B[2], B[1] and B[0]. Their inner nodes are `tail_m0`, `casc_m0` and so on, reached in a testbench as `v(xdut.xarray.tail_m0)`. The array also holds the bias's replica, 8 tails (MRT) on `RT` under its cascode MRC, because `dac10_array` draws them beside the array's own, so `dac10_bias` holds the mirror, the VBC branch and the capacitors.

The ports of `dac10` are, in order: VDD VSS IREF IOUTP IOUTN T[30:0] TB[30:0] S[2:0] SB[2:0] B[2:0] BB[2:0] VBP VBC. A gate at 0 V steers its cell to IOUTP. `dac10` has no layout yet, so sign-off holds its schematic to each row (the ROW/schematic items).

Every bench of dac10 is an xschem testbench around the dac10 symbol (`xschem/tb_NAME.sch`), drawn by `python3 -m diomat.schematics.testbenches`, which `make schematic` runs. `make netlist` netlists them into `build/xschem/tb_NAME.spice`, the decks that signoff runs, and holds every element and the control block of each to what the generator drew. Each feeds 104.27 uA into IREF and drives the switch gates from sources, 0 V to steer a cell to IOUTP and VDD to steer it away. A gate held at 0 V sits on a 0 V source (net `glow`), because xschem cannot repeat the net 0 on a bus label, and a gate held high sits on VDD itself, so it follows the supply's ramp and ripple as a gate driver on VDD would. The decks solve with KLU (`.options klu`), which cut the time of the zout and carry decks by 30 % and 50 % against ngspice's default solver.

| Bench | What it runs | Figures | Rows |
|---|---|---|---|
| bias | operating point at code 1023, each output into 37.5 ohm | vbp_v, vbc_v, tail_margin_v, cascode_margin_v, switch_margin_v | own rows bias_tail_margin and bias_cascode_margin, at least 0.2 V |
| gain | operating point at code 1023 | full_scale_ma, gain_error_pct = I(IOUTP) / (255.75 IREF) - 1 | gain_error, +/-3 % |
| powerup | VDD ramped 0 to 3.3 V in 1 us, IREF stepped on at 1.1 us in 10 ns, run to 4.1 us | powerup_us, vbp_settle_us, vbc_settle_us, final_v, powerup_peak_v, and the three margins at the last time point | own rows powerup (at most 1 us), powerup_peak (at most 1.03 V), powerup_tail_margin and powerup_cascode_margin (at least 0.2 V) |
| psrr | AC of 1 V on the VDD source, none on IREF, code 1023, each output into 37.5 ohm, at 10 kHz, 100 kHz and 1 MHz | psrr_db = 20 log10(1 V / abs(v(IOUTP))) at 1 MHz, psrr_10k_db, psrr_100k_db, vbp_gain and vbc_gain (abs(v(VBP)) and abs(v(VBC)) at 1 MHz), vbp_error_pct = abs(1 - v(VBP)) | psrr, stretch, at least 40 dB |
| glitch | transient from code 511 to 512 with the settle bench's gate edges, 37.5 ohm and 10 pF on each output, run to 15.1 ns | glitch_area_pvs, glitch_positive_pvs, glitch_negative_pvs, glitch_net_pvs, glitch_peak_mv, glitch_peak_ns, edge_ns, step_lsb | glitch, stretch, at most 5 pV s |

Signoff renumbers the devices of an extracted netlist, so the margins come from probe devices in the deck: for every cell a tail unit, its cascode and its IOUTP switch, each terminal on a source of its own. After a first operating point the sources are set to the array's node voltages, and a second operating point gives each probe's own VSD and VDSsat. The probes load nothing. Each probe is drawn as the device that it stands for, with the same W, L and fingers (an MSB cascode is 8 fingers of 80 um, a b1 cascode one of 20 um) and the kit symbol's diffusion figures (ad, as, pd, ps, nrd and nrs), and the margin uses the VSD inside the device's drain and source resistance, as the device itself sees it. Read across the terminals, the tail margin came out 6.4 mV higher than the tail's own. `tests/test_dac10_benches.py` compares every probe with its device's own `@m[vds]` and `@m[vdsat]` on the schematic at tt and ss_hot and holds them within 1 mV (they agree to 1 uV). In the power-up deck the sources take the values of the last time point of the transient. `signoff run` notes these 111 probes as kit devices that are in no layout, which is what they are.

The power-up post script `python3 -m diomat.benches.powerup` reads the waveforms that the deck writes (`powerup.txt`). It takes the final value as the time-weighted mean of the last 0.5 us and the output band as +/-0.5 LSB of that value. It exits 1 when the run ends less than 3 us after the step, when any sample of the last 0.5 us lies outside its band or the waveform drifts there, or when the final IOUTP lies more than 3 % from the ideal 1.0 V. A figure can therefore never read as fast while the output is still moving. These rules live in `diomat/benches/transient.py`, which the full-scale settle bench shares. powerup_peak_v is the highest IOUTP of the whole run, the ramp included, so a race of VBP and VBC that overshoots the output fails the powerup_peak row even when the output settles in time.

The gain error is compared once with a second method. `tests/test_dac10_benches.py` runs the gain deck at tt with the drain currents of the 37 cascodes added up, and both give -0.0031 %.

### Impedance, settling and carry testbenches

The zout, settle and carry benches hold the impedance, settling and carry rows.

| Bench | What it runs | Figures | Row |
|---|---|---|---|
| zout | AC at 1 kHz with IOUTP held at 1.0 V by a source, MSB cell m0 alone on IOUTP and IOUTN into 37.5 ohm, then IOUTP stepped from 0.9 V to 1.0 V at DC | zout_msb_ohm = 1/Re(Y) of IOUTP, and zout_dc_ohm = 0.1 V over the change of current | zout_msb, at least 9.60 MOhm |
| settle | transient from code 0 to 1023, every gate switched in 200 ps from 1.0 ns, 37.5 ohm and 10 pF on each output, run to 15.1 ns | settle_ns, final_v, edge_ns, least_v, peak_v | settling, at most 10 ns |
| carry | one DC sweep over 256 codes: 0, both codes of every carry of 8 codes (8k-1 and 8k for k = 1 to 127), and 1023 | dnl_max_lsb, dnl_worst_code, dnl_worst_lsb, msb_dnl_max_lsb, sub_dnl_max_lsb | carry_dnl, at most 0.5 LSB |

The settle post script (`python3 -m diomat.benches.settle`) reads IOUTP and the gate of the IOUTP switches from `settle.txt`. It measures from the instant at which the gate passes half way, takes the final value as the mean of the last 1 ns and the band as +/-0.5 LSB of that value (one LSB is the final value over 1023), and gives the time of the last crossing out of the band, interpolated between samples. It exits 1 when any sample of the last 2 ns lies outside the band or the waveform drifts across them, when the run ends less than 12 ns after the gate edge, when the gate does not pass its midpoint exactly once, or when the final value lies more than 3 % from the ideal 1.0 V. A first-order edge gives tau ln(2046), 0.1 % below the tau ln(2048) of the plan.

The carry post script (`python3 -m diomat.benches.carry`) takes each output voltage as 37.5 ohm times the IOUTP current, the LSB from codes 0 and 1023 of the same sweep, and the DNL at each code 8k as the step from code 8k-1 over the LSB, less one. The MSB carries are the codes 32k, and the others are sub-MSB carries.

ngspice's Newton iteration does not find its way from one DC point of dac10 to the next. With a free output node between about 0.7 V and 1 V, or with the bias free, it falls back to gmin stepping at every point, even where nothing changes between two points, which costs about 3.3 s a point or 14 min a corner for 256 codes. The carry bench therefore holds each output at 37.5 ohm times the ideal current of its code, through a 0 V source that measures the current, and holds VBP and VBC at the bias's own operating point. A first `op` gives that point with each hold source behind 1 TOhm, and the sweep runs with 1 mOhm in its place. At DC the bias drives gates only, so its hold changes nothing. The held output departs from 37.5 ohm times its current by the gain error at most, about 0.2 mV, which the output conductance of the on cells turns into less than 1e-5 LSB. `tests/test_dac10_benches.py` runs codes 0, 511, 512 and 1023 at tt both ways, the free sweep with gmin stepping at every point. The output levels agree within 7 nV, and the test holds them to 1 uV.

The gates follow pwl tables of the sweep index. An index turned into gate levels by floor() and u() gave a false solution after every carry (11 mA missing from IOUTP at code 8). At the default reltol of 1e-3 ngspice accepts a point once the output current changes by less than 27 uA (1 LSB) in an iteration, and one point in about 2,500 came out 1.16 uA off, so the carry deck sets reltol to 1e-6. The post script also refuses a sweep in which the sum of both output currents at any point lies more than 0.1 uA off a quadratic in the code. Every cell is steered to one output or the other, so that sum moves only through the output conductance, smoothly. It lies within 0.03 uA of its quadratic at every corner.

The three benches run on the dac10 schematic at every corner. At commit 92c1c6d, `signoff sim signoff/dac10.toml NAME --schematic` gave:

| Corner | zout_msb_ohm (MOhm) | zout_dc_ohm (MOhm) | settle_ns | least IOUTP in the edge (V) | carry dnl_max_lsb (worst code) |
|---|---|---|---|---|---|
| tt | 45.31 | 48.67 | 4.83 | -0.401 | 0.000075 (1016) |
| ss_hot | 22.87 | 25.30 | 4.96 | -0.397 | 0.000064 (1016) |
| ff_cold | 55.40 | 58.85 | 4.74 | -0.410 | 0.000110 (1016) |
| fs_hot | 20.06 | 24.69 | 5.07 | -0.412 | 0.000101 (1016) |
| sf_cold | 58.59 | 61.45 | 4.80 | -0.392 | 0.000080 (1016) |

The least impedance is 20.06 MOhm at fs_hot, 2.1 times the limit, and the slowest settling is 5.07 ns at fs_hot, 4.93 ns inside the limit. The largest carry DNL is 0.00011 LSB, at the sub-MSB carry into code 1016 at every corner. The two-point figure reads 4 % to 23 % above 1/Re(Y), because it is a secant over 0.9 V to 1.0 V and the cell's resistance falls as IOUTP rises, most at fs_hot where the on switch has the least margin. As the gates fall, their charge pulls IOUTP to about -0.4 V for a few hundred picoseconds before it rises. The settling time counts that excursion.

The carry figure is compared once with the behavioural loop of `diomat/design/linearity.py`. `tests/test_dac10_benches.py` runs codes 0, 511, 512 and 1023 at tt, reads every cascode's current at code 1023, and feeds the 37 currents to the loop. Both give -0.00005 LSB at code 512, and with the tails of m15 widened as the msb_unit_wide fault does, the bench gives +0.95043 LSB and the loop +0.95040 LSB.

The fault msb_unit_wide (`tests/faults/msb_unit_wide.patch`) draws every tail unit of m15 3.865 um wide, 3.1 % over 3.75 um and the nearest width on the 5 nm grid at or above 3 %. It edits `Cell.tail_device` in `diomat/design/segmentation.py`, which the schematic generator and its netlist check both read, so the netlist still matches its sizes, and it must fail carry_dnl. Its twin msb_unit_wide_yield applies the same patch against dnl_yield and runs only with `--release`. The fault cascode_min_length (`tests/faults/cascode_min_length.patch`) cuts every cascode to L 0.5 um (W 5 um a unit, in the array and in the bias's copies) and must fail zout_msb. dac10 has no layout yet, so signoff judges both on the schematic. At commit 92c1c6d, `signoff run signoff/dac10.toml --only faults` gave:

| Corner | msb_unit_wide, carry DNL at code 512 (LSB) | cascode_min_length, zout_msb_ohm (MOhm) |
|---|---|---|
| tt | 0.950 | 9.41 |
| ss_hot | 0.977 | 5.47 |
| ff_cold | 0.920 | 11.86 |
| fs_hot | 0.965 | 4.51 |
| sf_cold | 0.933 | 12.31 |

msb_unit_wide is caught at every corner, 0.42 LSB to 0.48 LSB past the limit. cascode_min_length is caught at fs_hot by 5.09 MOhm, at ss_hot, and at tt by only 0.19 MOhm, and passes at both cold corners. The release twin msb_unit_wide_yield is described with the linearity bench below.

### Supply rejection

The psrr bench puts 1 V of AC on the VDD source at code 1023, none on IREF, and loads each output with 37.5 ohm. The bias, its decoupling and the array see the same ripple, so the figure holds the whole block. At commit 7f34323, `signoff sim signoff/dac10.toml psrr --schematic` gave:

| Corner | 10 kHz (dB) | 100 kHz (dB) | 1 MHz, psrr_db (dB) | abs(v(VBP)) at 1 MHz | abs(v(VBC)) at 1 MHz | abs(1 - v(VBP)) at 1 MHz (%) |
|---|---|---|---|---|---|---|
| tt | 58.84 | 40.62 | 21.43 | 0.984 | 0.892 | 3.88 |
| ss_hot | 55.71 | 38.43 | 19.51 | 0.977 | 0.660 | 5.90 |
| ff_cold | 63.23 | 48.48 | 28.91 | 0.996 | 0.979 | 1.22 |
| fs_hot | 57.52 | 39.26 | 20.39 | 0.975 | 0.795 | 5.22 |
| sf_cold | 60.66 | 43.98 | 24.50 | 0.992 | 0.956 | 2.25 |

The stretch row asks for 40 dB at 1 MHz and is missed at every corner, by 20.5 dB at ss_hot, so it stays in `signoff/pending` as diomat:stretch:psrr. The figure falls about 20 dB a decade above 10 kHz. Note that abs(v(VBP)) near 0.98 looks close to 1 but drops the phase, and abs(1 - v(VBP)) is the figure that counts, because the tails' gm adds to about 70 mS and 40 dB needs VBP to follow VDD within about 0.4 %.

VBP sets the figure at tt and at ss_hot, the worst corner. Runs at both corners, each with one element changed in a copy of the deck, gave at 1 MHz:

| Change | tt (dB) | ss_hot (dB) |
|---|---|---|
| none | 21.43 | 19.51 |
| an ideal 1 uF from VBP to VDD | 39.08 | 35.14 |
| an ideal 1 uF from VBC to VDD | 20.84 | 17.18 |
| both | 46.20 | 45.61 |
| VBP and VBC from ideal sources on VDD, the bias cut from the array | 46.20 | 45.60 |
| no ac keyword on IREF | 21.43 | 19.51 |

Split into its three paths (the array with ideal bias lines, the VBP error alone and the VBC error alone, which add as complex numbers to the total within 0.01 dB), the output at 1 MHz gives 22.6 dB through VBP, 43.3 dB through VBC and 46.2 dB through the array at tt, and 20.8 dB, 36.3 dB and 45.6 dB at ss_hot. The array alone, with the tails' and cascodes' output conductance, therefore holds about 46 dB, and the row needs both bias lines to follow VDD. At 10 kHz the VBP and VBC errors nearly cancel each other (about 52 dB each at tt, opposite in phase), so decoupling VBP alone costs 8.5 dB at 10 kHz at tt while it gains 17.7 dB at 1 MHz. The bias is changed for this row in its own design study.

The AC figure is compared once with a transient. `tests/test_ripple.py` runs the same deck with a 10 mV, 1 MHz sine on VDD for 8.5 us and fits the fundamental of IOUTP and VDD over the last 4 periods (`diomat/benches/ripple.py`, which fits a ramp and the first three harmonics so that the drift does not leak into the tone). At tt the transient gives 21.4255 dB against 21.4274 dB from AC, and the 4 periods before the last give 21.4252 dB, so the bias has reached its periodic state. The test holds the two within 1 dB.

### Glitch

The glitch bench steps the code from 511 to 512, where MSB cell m15 (32 units) turns on to IOUTP while s0 to s2 and b4, b2 and b1 (31 units) turn away. The moving gates switch with the settle bench's edges: 200 ps from 1.0 ns over the full 0 V to 3.3 V swing, the two gates of each moving cell crossing at mid swing. Each output carries 37.5 ohm and 10 pF, and the run lasts to 15.1 ns.

The post script `python3 -m diomat.benches.glitch` reads IOUTP and the gate of m15's IOUTP switch from `glitch.txt`. The ideal step runs from the mean of IOUTP before the gate moves to the mean of its last 1 ns, and steps at the instant at which the gate passes half way. The script integrates IOUTP minus that step, split at every zero crossing, and glitch_area_pvs is the larger of the positive and the negative area. It exits 1 when the last 2 ns lie outside +/-0.5 LSB of the final value or drift, when the run ends less than 12 ns after the gate's midpoint, when less than 0.5 ns precede the edge, when the final value lies more than 3 % from the ideal code 512 output, when the step lies outside 0.5 LSB to 1.5 LSB, or when the gate does not pass its midpoint exactly once. `tests/test_glitch.py` holds a one-LSB step through the 37.5 ohm and 10 pF pole alone to its closed form, 1 LSB times 375 ps (0.36658 pV s against 0.36657 pV s), and picks the larger of two unequal lobes in both orders.

At commit 7f34323, `signoff sim signoff/dac10.toml glitch --schematic` gave:

| Corner | glitch_area_pvs | Positive lobe (pV s) | Negative lobe (pV s) | Net (pV s) | Peak (mV), at (ns) |
|---|---|---|---|---|---|
| tt | 1.341 | 0.567 | 1.341 | -0.774 | -9.33, 1.195 |
| ss_hot | 1.427 | 0.650 | 1.427 | -0.777 | -9.36, 1.195 |
| ff_cold | 1.274 | 0.498 | 1.274 | -0.775 | -9.28, 1.195 |
| fs_hot | 1.371 | 0.592 | 1.371 | -0.778 | -9.40, 1.195 |
| sf_cold | 1.311 | 0.538 | 1.311 | -0.773 | -9.28, 1.194 |

The stretch row of 5 pV s holds at every corner, with 3.57 pV s to spare at ss_hot. The glitch is the negative lobe, and the edge sets most of it. `make glitch-edges EDGES="100 200 400 600 800"` runs the same deck at tt with both gate sources moved to another edge and measures each run with the post script. At commit a812e36 it gave:

| Gate edge (ps) | glitch_area_pvs | Positive lobe (pV s) | Negative lobe (pV s) | Peak (mV) |
|---|---|---|---|---|
| 100 | 0.815 | 0.014 | 0.815 | -6.13 |
| 200 | 1.341 | 0.567 | 1.341 | -9.33 |
| 400 | 3.255 | 2.532 | 3.255 | -14.10 |
| 600 | 5.784 | 5.078 | 5.784 | -17.46 |
| 800 | 8.707 | 7.957 | 8.707 | -19.99 |

Three parts make up the glitch. They were taken apart at tt in scratch copies of the deck at commit 7f34323, which are not committed: 0 V sources in the drains of the moving switches and cascodes gave their currents and charges, and runs from 511 to 543 (m15 alone) and from 511 to 480 (the six other cells alone) gave each side, whose two errors add up to the carry's within 0.1 pV s.

- The switches break before they make. A switch's threshold is about 1.33 V with its body at VDD, and its source (the cascode drain) sits at 1.52 V, so it conducts only with its gate below about 0.19 V. With the two gates crossing at mid swing, both switches of every moving cell are off for about 84 % of the edge (172 ps of 200 ps). IOUTP loses the moving cells' current in that window, the currents charge their cascode drains, which rise by 0.22 V, and when m15's switch turns on its cascode drain returns the charge into IOUTP. This part alone gives lobes of 1.15 pV s and 1.24 pV s at 200 ps and 3.1 pV s and 3.3 pV s at 400 ps, and grows faster than the edge.
- The gate edges couple into IOUTP through the switches' gate to drain overlap, about 240 fC on each side. m15's falling gate (320 um of switch) and the rising gates of the cells that turn away (310 um) cancel within 3.5 %, which leaves -8.5 fC, about -0.32 pV s at every edge.
- The output node is 37.5 ohm with about 15.5 pF (the 10 pF load and about 5.5 pF of switch drains), so a one-LSB step lags the ideal step by about 0.57 pV s at every edge. Ideal switches would read that much.

The area would reach 5 pV s with an edge of about 540 ps, interpolated between the 400 ps and 600 ps runs. The gate swing and the crossing point come from the testbench, which stands in for the driver. A driver whose gates cross low would shorten the window in which both switches are off, and that is a design change for its own issue. The switch sizes are unchanged here. Note that the bench's gate sources are ideal and without skew, so it shows neither driver impedance nor skew between cells. The step reads 1.0016 LSB at 200 ps and 1.020 LSB at 800 ps, because the cascode drains' swing moves VBC by about 3 mV, which recovers over many nanoseconds. That shifts the final value by a few hundredths of an LSB and the area by less than 0.1 pV s.

### Linearity testbench and Monte Carlo

The DNL and INL come from the cell currents of the transistor-level array, run through the behavioural loop of `diomat/design/linearity.py`. The linearity bench (`xschem/tb_linearity.sch`, drawn by `python3 -m diomat.schematics.testbenches`) is one DC sweep of 40 points, one ngspice run a Monte Carlo sample. It holds both outputs and the bias as the carry bench does, and every point starts from the last.

| Point | Gates | IOUTP hold | What it gives |
|---|---|---|---|
| 0 | every cell to IOUTN | 0 V | the leakage of the off switches into IOUTP |
| 1 to 37 | one cell alone to IOUTP, in the order m0 to m30, s0 to s2, b4, b2, b1 | 0 V | that cell's current, less point 0 |
| 38 | every cell to IOUTP | 0 V | the full-scale current |
| 39 | every cell to IOUTP | 1.0 V | with point 38, the output conductance of the array |

IOUTN is held at 0 V throughout, so no cell loads another and the 37 currents add up to point 38. The output conductance is shared among the cells by their unit counts, which saves the second sweep of 38 points that a conductance for each cell would need. The post script `python3 -m diomat.benches.cell_currents` reads `linearity.txt`, solves the output against 37.5 ohm at every code with each on cell's conductance in parallel with the load, and prints the endpoint figures below. It exits 1 when the file is missing or garbled, when a hold is not where the bench puts it, when the sum of both output currents at any point up to 38 lies more than 0.1 uA from the others (a false DC solution, as with the carry bench), when a cell current is not positive, when the cells do not add up to point 38 within 0.1 uA, or when the conductance comes out negative.

| Figure | Meaning | Row |
|---|---|---|
| dnl_ok, inl_ok | 1 when the worst abs(DNL) is at most 0.5 LSB, or the worst abs(INL) at most 1 LSB, else 0 | dnl_yield and inl_yield, the mean over 40 samples at tt at least 0.95 |
| dnl_max_lsb, dnl_worst_code | the worst abs(DNL) and the upper code of its step | |
| inl_max_lsb, inl_worst_code | the worst abs(INL) and its code | |
| sfdr_db | largest spur below the carrier of a full-scale sine of 127 cycles in 4096 points, coherent, no window | sfdr (stretch), at least 60 dB |
| full_scale_ma, gout_us | sum of the 37 cell currents, and the output conductance of the array | |

The SFDR record is the loop's output at the codes of the rounded sine, so it holds the quantisation, the mismatch of the sample and the output conductance. `linearity.sfdr_db` refuses a record that is not 4096 points, a cycle count that is not a prime below 2048, and a tone whose largest bin is not the carrier or whose largest spur sits next to it, which is the skirt of a tone that is not coherent.

At commit d89e51f, `signoff run signoff/dac10.toml --release` ran the bench on the dac10 schematic at every corner without mismatch and for 40 samples at tt:

| Run | dnl_max_lsb (code) | inl_max_lsb (code) | sfdr_db | full_scale_ma | gout_us |
|---|---|---|---|---|---|
| tt | 0.000066 (1016) | 0.0044 (511) | 82.07 | 26.667 | 0.457 |
| ss_hot | 0.000043 (1020) | 0.0076 (511) | 82.07 | 26.667 | 0.797 |
| ff_cold | 0.000103 (1016) | 0.0039 (511) | 82.07 | 26.667 | 0.399 |
| fs_hot | 0.000071 (1016) | 0.0068 (511) | 82.07 | 26.673 | 0.704 |
| sf_cold | 0.000074 (1020) | 0.0039 (507) | 82.07 | 26.663 | 0.400 |
| tt, 40 samples | 0.107 to 0.255 (0.255 at 512) | 0.159 to 0.466 (0.466 at 631) | 70.40 to 82.12 | 26.324 to 26.979 | 0.441 to 0.473 |

All 40 samples hold both limits, so dnl_yield and inl_yield read 1 against 0.95. The full-scale current of a sample moves by up to 1.3 % with the mismatch of the bias's replica, which the gain row judges and the endpoint DNL and INL do not see.

Without mismatch the worst DNL is the carry into code 1016 or 1020, as in the carry bench, and the INL of about 0.004 LSB to 0.008 LSB at code 511 is the bow of the output conductance, largest at the hot corners. The SFDR without mismatch is 82.07 dB at every corner, the SFDR of an ideal 10-bit quantiser of the same sine, because the second harmonic of the conductance lies near -100 dBc.

`make mc SAMPLES=300` runs the bench for 300 samples at tt (`signoff sim signoff/dac10.toml linearity --corner tt --samples 300`, with `--schematic` while dac10 has no layout), then `python3 -m diomat.benches.montecarlo` reads each sample's seed from its deck and its figures from its post script log. It prints both yields with the one-sided 95 % Clopper-Pearson lower bound, the worst samples with their codes and seeds, the medians and the seeds that ran, and writes a histogram of the worst abs(DNL) and abs(INL) of every sample to `build/mc/linearity_mc.png`. signoff draws seed k for sample k, so the 40 samples of the row are the first 40 of the 300. It is not part of CI. At commit d89e51f it gave:

| Figure | 40 samples (the row) | 300 samples (`make mc`) |
|---|---|---|
| DNL yield, 95 % lower bound | 40 of 40, 92.78 % | 300 of 300, 99.01 % |
| INL yield, 95 % lower bound | 40 of 40, 92.78 % | 300 of 300, 99.01 % |
| worst abs(DNL) | 0.255 LSB at code 512, seed 26 | 0.316 LSB at code 736, seed 258 |
| worst abs(INL) | 0.466 LSB at code 631, seed 23 | 0.633 LSB at code 428, seed 211 |
| median of the worst abs(DNL), abs(INL) | 0.169 LSB, 0.284 LSB | 0.156 LSB, 0.266 LSB |
| least SFDR | 70.40 dB, seed 23 | 66.92 dB, seed 211 |

The yields are compared once with the behavioural loop, fed with units drawn at the sigma of one tail unit that the kit's mismatch models give (1.024 %, see Results). Over 10,000 draws of seed 1023 the loop gives a median worst abs(DNL) of 0.162 LSB and abs(INL) of 0.277 LSB, within 4 % of the 300 samples, where a unit sigma off by a factor of 2 would double both.

The bench is also compared with two other simulations in `tests/test_linearity_bench.py`. On one mismatch sample at tt (seed 7) the current of m0 from the sweep equals the drain current of its switch to IOUTP within 1e-7 and the sum of its 32 tails within 1.3e-5. The on switch adds that difference at its drain from its n-well. On the schematic and on a copy with the tails of m15 widened as msb_unit_wide does, the DNL at code 512 from the loop and from the carry bench of the same netlist agree to five places (+0.95043 LSB wide, below 1e-3 LSB plain). `tests/test_sfdr.py` holds the loop's SFDR with equal cells to an ideal quantiser computed apart with numpy, and its second harmonic from the output conductance to equation (1) of the paper, with R_cell one unit's impedance: -103.59 dBc against -103.58 dBc for MSB cells of 45.31 MOhm, and -90.11 dBc against -90.10 dBc at 9.60 MOhm.

The release fault msb_unit_wide_yield widens the tails of m15 as msb_unit_wide does and must fail dnl_yield. In the same `signoff run signoff/dac10.toml --release` at commit d89e51f it was caught: no sample of the 40 held 0.5 LSB, so the yield read 0 (worst abs(DNL) from 0.737 LSB to 1.207 LSB, at code 512 in every sample, median 0.945 LSB). That run ended in SIGNOFF FAIL, as a release must while `signoff/pending` holds rows. Its faults check passed all 7 faults in 229 s on 8 cores.

## Placement study

`make study` runs `python3 -m diomat.studies.placement_study`. It applies the three gradients of the paper's section III-B (symmetrical linear, symmetrical square, directional linear), 2 % from the array centre to the corner unit, and a fixed list of 25 second-order fields in u and v (each of u, v, u², v² and uv alone, and the sum and the difference of every two), 2 % at the farthest unit, to the unit slots of row order and of split and shift. For each it prints the worst DNL and INL with its code and the shift of the full-scale current that the replica's mean error gives, with the paper's 0.15 LSB beside the gradients for comparison only. A score over 1,000 random second-order fields (`--seed` sets its seed) prints the median, the 99th percentile and the worst, and gates nothing. The plots go to `build/study/`. The library's own limits hold split and shift to 0.1 LSB of DNL, a fifth of the 0.5 LSB specification, and to 0.5 % of full-scale shift, under every gradient and fixed field, and the command exits 1 past either. `make study-limit` runs the same limits as tests, and the fault `sequence_swap` must fail them.

At commit 62c6bc7 split and shift gives at worst 0.053 LSB of DNL (v² at code 32), 0.224 LSB of INL and a full-scale shift of +0.344 % over the fixed list, and 0.048 LSB of DNL over the random score. `doc/placement_study.rst` gives the definitions, the slot search and the figures.

## Sizing

`make sizing` reproduces equation (1) of the paper (215.9 MOhm at 75 dB, 12 bits and 37.5 ohm, and the 9.60 MOhm limit at 60 dB and 10 bits), fits A_VT from the committed mismatch table, finds the largest unit sigma for 99 % linearity yield, turns it into the least tail area by equation (2), and simulates one lumped MSB cell at all five corners. It prints the report and keeps it in `build/sizing.txt`. To refresh the committed copy in `doc/sizing.txt`, run `make sizing-report` after you commit, so that the report names a commit that holds the code. `python3 -m diomat.design.mismatch` reruns the 1000-instance mismatch deck (about 50 s) and rewrites `tests/cases/avt_fit.csv`.

## Layout and flow

| Command | Result |
|---|---|
| `make env` | creates the Python environment in `build/venv` |
| `make schematic` | redraws `xschem/*.sch` and `*.sym` of the unit cells, `dac10_bias`, `dac10_array` and `dac10` from the sizes, the nine testbenches `xschem/tb_NAME.sch` of dac10, and `spice/tail_array.spice` and `spice/mirror_n.spice` (generated files, committed) |
| `make bench` | writes `benches/unit_zout.sp`, the deck of the stand-alone MSB cell, from the sizes (generated, committed) |
| `make netlist` | netlists them into `build/xschem/` with xschem in batch, the testbenches as top-level decks, and prints the kit device count of each dac10 cell |
| `make layout` | draws every layout through Magic into `build/mag/` and `build/gds/`, prints the size, area and device count of each cell, and writes its picture to `build/pictures/CELL.png`; `CELLS=name` draws only those |
| `make layout-check` | checks the dummy ring, the guard-ring taps, the straps and the buses of the built tail array and dac10_array, and the centroids of mirror_n and of the mirror in dac10_bias |
| `make slots` | reruns the slot search and rewrites the committed `diomat/primitives/free_slots.txt` (about 55 s, not part of CI) |
| `make study` | prints the placement study and saves its plots in `build/study/` |
| `make study-limit` | holds split and shift to the study's own 0.1 LSB and 0.5 % limits (the command of the sequence_swap fault) |
| `make mc` | runs the linearity bench for 300 Monte Carlo samples at tt (`SAMPLES=N` for another count), prints both yields with their 95 % lower bounds, and writes a histogram to `build/mc/` (about 4 min on 8 cores, not part of CI) |
| `make supply-drop` | extracts the built dac10_array with resistance, solves its VDD network and prints the strap model and the grid model beside it (about 5 min, not part of CI); `DROP_CELL=tail_array` runs it on the tail array (about 20 s) |
| `make sizing` | prints the sizing report and keeps it in `build/sizing.txt` |
| `make sizing-report` | refreshes the committed `doc/sizing.txt` |
| `make bias-sizing` | chooses the VBC branch of the bias at every corner and keeps the report in `build/bias.txt` (about 30 s) |
| `make bias-report` | refreshes the committed `doc/bias.txt` |
| `make test` | pytest, the layout check, the pending list, then the whole sign-off |

`make layout` counts the devices of every cell in its GDS with KLayout, the way Magic extracts them. Each gate over diffusion is one device, so every finger counts once, and each poly resistor body is one more. Shorted dummies are counted too, and the line says how many gates have gate, source and drain on one net. In `tail_array` these are the dummy ring, the 24 dummies and the spare. For `dac10_bias` a second line gives the parts and fingers of the schematic beside the drawn count. The picture is 1600 pixels on its long side and uses the kit's KLayout layer colours (`libs.tech/klayout/tech/sky130A.lyp`), or a small set of the project's own when the kit has none.

Every netlist, .mag, GDS and generated file is written under a temporary name in a scratch folder and moved into place only when it is complete. A netlist must also match the sizes before it replaces the old one. A build that fails or is stopped leaves the old views as they were and removes its scratch folder. The scratch folder of a run that was killed outright is removed by the next run in the same folder.

| Folder | Contents |
|---|---|
| diomat/ | the base: command-line runs, build files and the project root, kit paths, ngspice runs and the files that they write |
| diomat/design/ | the numbers: unit sizes, testbench conditions, design equations, segmentation with the cell tables and unit counts, bias sizes, mismatch fit, second-order fields and the behavioural loop |
| diomat/benches/ | the post scripts that turn a run's files into figures (transient, settle, glitch, powerup, ripple, carry, cell_currents), the unit cell bench and the long Monte Carlo |
| diomat/primitives/ | the Magic Tcl of one primitive each, the placer, the slot search with its slot list, and the Tcl writer |
| diomat/schematics/ | the xschem sheets and netlists of the unit cells, of dac10 and of its testbenches |
| diomat/checks/ | the layout check, the supply drop, and the device count and picture of each built cell |
| diomat/cells/ | the built cells (tail_array, dac10_array, dac10_bias) and the layout build |
| diomat/studies/ | the placement study, the sizing report, the bias corners and the glitch edges, which print tables from the folders below |
| xschem/ | generated schematics, symbols and testbenches |
| spice/ | generated schematic netlists |
| benches/ | the stand-alone MSB cell's deck and the A_VT fit deck |
| signoff/ | `dac10.toml`, the locked limits and the pending list |
| tests/ | pytest, `tests/cases` (own inputs), `tests/faults` (planted bugs) |
| doc/ | plan review table, sizing and bias reports, placement study, run times and figures of earlier commits |

The folders of diomat/ are imported from the ground up in the order of the table: base, design, benches, primitives, schematics, checks, cells, studies. A module imports only from its own folder or from one before it. The cell tables (MSB, SUB, BINARY, CELL_UNITS, CELL_NAMES) and the replica's unit count therefore live in `diomat/design/segmentation.py`, where the placer, the bias and the behavioural loop read them. `tests/test_imports.py` reads the imports of every module with Python's ast, inside functions too, and fails on an import that runs up the order, on a circle of imports and on a module in no folder of the order. It also fails on an import of a module that does not exist and on a module that does not parse. Its planted cases run on a copy of the tree: an upward import at module level and inside a function, the base importing design, modules in an unknown folder and one level too deep, a circle inside design, an unknown module, a module that does not parse and a missing package.

The conditions that the testbenches and their post scripts share are defined once in `diomat/design/conditions.py`: IREF (104.27 uA, four units of the full scale), the 10 pF output load, the ideal full scale of code 1023 (255.75 IREF, 1.0 V into 37.5 ohm), the ideal LSB and the 3 % limit of the gain row. The 37.5 ohm load comes from the unit sizes. The testbench writer, the settle, power-up and glitch post scripts and the bias corner study read them. `tests/test_bench_conditions.py` reads IREF, its step time and the loads from the settle, power-up and glitch testbenches as they are drawn, and holds the ideal full scale, the LSB and the IREF step time of each post script that has them to those values within 1e-9. It also holds the gain bench's control block to the ideal full-scale current. Its planted cases raise a post script's figure by 0.1 %, set IREF to 104.28 uA or the load to 37.6 ohm in the settle testbench, move the power-up post script's step 10 ns late, put 20 pF on IOUTP in the glitch testbench, and drop or garble an element.

## Results

The unit figures below come from `make sizing-report` at commit f7df29b, which wrote `doc/sizing.txt` (lumped MSB cell, ideal bias from the testbench) and from `signoff run signoff/dac10.toml` at commit 2c6432e (the extracted `unit_cell_msb` in `benches/unit_zout.sp`). The impedance limit is 9.60 MOhm.

| Corner | 1/Re(Y), lumped (MOhm) | 1/Re(Y), extracted (MOhm) | Tail margin, lumped (V) | Cascode margin, lumped (V) | Switch margin, lumped (V) |
|---|---|---|---|---|---|
| tt | 41.32 | 41.32 | 0.198 | 0.476 | 0.297 |
| ss_hot | 21.94 | 21.94 | 0.197 | 0.306 | 0.170 |
| ff_cold | 51.65 | 51.65 | 0.198 | 0.634 | 0.370 |
| fs_hot | 17.42 | 17.42 | 0.198 | 0.471 | 0.042 |
| sf_cold | 56.75 | 56.75 | 0.198 | 0.474 | 0.500 |

A margin is VSD minus VDSsat. The testbench sets VBC so that the tail sits 0.2 V into saturation, as the bias must. The extracted cell carries capacitance only, so at 1 kHz it agrees with the lumped cell to four digits. The on switch has only 42 mV of margin at fs_hot, and most of the impedance there comes from the switch acting as a second cascode. Note that the headroom left at ss_hot is 108 mV after the three devices take their share of the 2.3 V.

| Figure | Value |
|---|---|
| A_VT of pfet_g5v0d10v5 (pair, tt_mm) | 19.29 mV um |
| sigma(I)/I of one tail unit | 1.024 % (200 instances) |
| largest unit sigma for 99 % linearity yield | 1.745 % (10,000 draws, seed 1023) |
| least tail W times L by equation (2) | 2.33 um2, against 7.5 um2 drawn |
| MSB cell with the cascode at L 0.5 um | 3.83 MOhm at fs_hot, 5.51 at ss_hot, 8.30 at tt |

The kit models the mismatch of pfet_g5v0d10v5 as a threshold shift only, so the fit gives no A_beta. The area floor leaves a margin of 3.2 for the current-factor mismatch that silicon adds.

## Run times

The stages of CI were timed in clean clones beside `../shared`, with an empty HOME, once on all 8 cores at commit 6974926 and once under `taskset -c 0,1` at commit d244f8a, which differ only in one test file and the wrapping of three lines. Both runs were timed from a time stamp on every line of the run. The sign-off extracts `dac10_array` with capacitance only since commit 041bf5f.

| Stage | 8 cores, commit 6974926 | 2 cores, commit d244f8a |
|---|---|---|
| `make env` | 48 s | 35 s |
| `make netlist` and `make layout` (7 cells, with their pictures) | 49 s | 41 s |
| pytest (1,123 tests) | 300 s | 245 s |
| `make layout-check` (tail_array, mirror_n, dac10_bias, dac10_array) | 4 s | 3 s |
| `signoff run` | 506 s | 968 s |
| DRC inside `signoff run` | 356 s | 317 s |
| LVS inside `signoff run` | 209 s | 277 s |
| extraction inside `signoff run` | 204 s | 283 s |
| spec inside `signoff run` | 228 s | 806 s |
| faults inside `signoff run` | 149 s | 161 s |
| `.ci/run` | 908 s | 1,292 s |

`signoff run` runs its checks side by side, so its time is about that of the longest. On 8 cores the DRC is now the longest check. On 2 cores the spec check is, and the C-only extraction of `dac10_array` saved little there: `signoff run` took 973 s at commit 6b67d8e with the resistance extraction. The spec check runs nine dac10 benches at five corners and the 40 samples, the simulations counted in the table at the end of this section. pytest took 300 s on 8 cores against 142 s at commit 91b30af, although the 45 tests added since then take about 10 s of it, so the machine's speed moves between runs and stages are best compared within one set.

The commands outside CI were timed on their own:

| Command | Commit | 8 cores | 2 cores |
|---|---|---|---|
| `make study` | 62c6bc7 | 7.1 s | 7.0 s |
| `make mc SAMPLES=300` | d89e51f | 227 s | |
| `make supply-drop` on dac10_array | 309b87c | 286 s | |

The stage, cell and bench times of earlier commits are kept, each set with its command, commit and cores, in the document Run times of earlier commits.

The dac10 schematic holds 1,148 kit devices (1,023 tails, 37 cascodes, 74 switches and 14 bias devices, 2 of which, the replica's tails and cascode, sit in `dac10_array` since commit 42d6a79), which `make netlist` prints. The bias and power-up decks add 111 probes. Each bench was timed at commit 29c2bfd on the deck that signoff wrote for tt, run alone with ngspice's `rusage all` at the start of the control block and after the analysis, once on all 8 cores and once under `taskset -c 0,1`, and then as `signoff sim signoff/dac10.toml NAME --schematic` over the five corners on both (the linearity bench with its 40 samples as well). Setup is the time up to the first analysis, the parsing and the expansion of the kit's device subcircuits included.

| Bench | Setup, 8 cores / 2 cores | Analysis, 8 cores / 2 cores | Five corners, 8 cores / 2 cores |
|---|---|---|---|
| bias (two operating points, 764 iterations) | 2.3 s / 2.9 s | 3.4 s / 4.9 s | 9 s / 24 s |
| gain (operating point, 382 iterations) | 2.1 s / 2.3 s | 1.1 s / 1.7 s | 5 s / 13 s |
| powerup (855 time points, 2,049 iterations) | 2.4 s / 2.6 s | 11.4 s / 13.7 s | 18 s / 51 s |
| psrr (operating point and 3 AC points, 382 iterations) | 2.0 s / 2.2 s | 1.1 s / 1.3 s | 5 s / 13 s |
| glitch (1,525 time points, 3,255 iterations) | 2.1 s / 2.2 s | 15.5 s / 18.2 s | 21 s / 57 s |
| zout (DC of 2 points and AC, 819 iterations) | 2.2 s / 2.2 s | 3.9 s / 3.5 s | 8 s / 18 s |
| settle (1,530 time points, 3,526 iterations) | 3.1 s / 2.2 s | 16.9 s / 18.1 s | 23 s / 60 s |
| carry (256 points, 2,632 iterations) | 2.3 s / 2.4 s | 14.6 s / 14.4 s | 25 s / 54 s |
| linearity (40 points, 540 iterations; 45 runs) | 2.2 s / 2.2 s | 2.8 s / 3.0 s | 37 s / 118 s |

The table below counts the simulations of one `signoff run` and gives the core time of each from the single runs above (setup plus analysis on 8 cores). It is the start of the budget of the re-simulation on the extracted block, which will cost more a run. The stand-alone unit_zout deck runs on the extracted `unit_cell_msb` and took 0.4 s.

| Runs | Check | Count | One run | Core time |
|---|---|---|---|---|
| unit_zout | spec | 5 corners | 0.4 s | 2 s |
| bias, gain, powerup, psrr, glitch | spec | 5 corners each | 3.1 s to 17.6 s | 217 s |
| zout, settle, carry | spec | 5 corners each | 6.1 s to 20.0 s | 216 s |
| linearity | spec | 5 corners and 40 samples at tt | 5.0 s | 225 s |
| cascode_min_length_cell (rebuilds and extracts the unit cells), unit_zout | faults | 5 corners | 0.4 s | 2 s |
| msb_unit_wide (redraws and netlists the schematics), carry | faults | 5 corners | 16.9 s | 85 s |
| cascode_min_length (redraws and netlists the schematics), zout | faults | 5 corners | 6.1 s | 31 s |
| dummy_column and guard_tap (rebuild tail_array), sequence_swap | faults | one each, no simulation | | |
| msb_unit_wide_yield, linearity | faults, `--release` only | 40 samples | 5.0 s | 200 s |

In all, one `signoff run` simulates for about 780 core-seconds, about 13 minutes of one core or 6.5 minutes on 2, beside the DRC, LVS and extraction of the seven cells.

A single run uses one thread, so it takes about as long on 2 cores, and the five corners share the cores. `signoff run signoff/dac10.toml --only faults` takes far longer than the faults check of a whole run, because without the spec check beside it signoff first runs every row of the unpatched design one job at a time. A whole `signoff run` reuses its own spec check instead.
