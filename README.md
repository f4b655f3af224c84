# Diomat

Diomat is a Python library of matched layout primitives for the SKY130 5 V devices (pfet_g5v0d10v5, nfet_g5v0d10v5) run at 3.3 V. The block that proves it is `dac10`, the current-cell array of a 10-bit segmented current-steering video DAC with its wide-swing cascode bias. The array holds 31 MSB cells of 32 units, 3 sub-MSB cells of 8 units and binary cells of 4, 2 and 1 unit. One unit carries 26.07 uA, so full scale is 26.67 mA, or 1.0 V into a doubly terminated 37.5 ohm load.

Each cell is a tail source, a cascode and a switch pair, all pfet_g5v0d10v5 in one n-well at VDD. The cells are placed by the finger split, shift and separate method of the reference paper (An Embedded Dynamic Voltage Scaling System Through 55 nm Single-Inductor Dual-Output Switching Converter for 12-Bit Video Digital-to-Analog Converter, section III-B).

## Quick start

On a fresh machine with the tools below, run from the top of the repository:

```
make          # build every netlist and layout, print the sizing, run the sign-off
make test     # run pytest and `signoff run signoff/dac10.toml`, then print signoff/pending
```

`.ci/run` installs the Python packages (numpy, scipy, matplotlib, pytest), creates `~/.xschem` and calls `make test`. Every package named in the requirements is served, so no substitute is used.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | sizing, mismatch fit and testbenches |
| xschem 3.4 | schematics, netlisted in batch for LVS |
| Magic 8.3 | layout, drawn from Tcl that Python writes |
| Netgen, KLayout 0.30 | LVS and the kit's DRC deck, run through `signoff` |
| `signoff` | the project's sign-off command, installed on the machine (`signoff help`) |

The PDK is sky130A under `$PDK_ROOT`. The models are loaded from `libs.tech/combined/sky130.lib.spice`.

`signoff run signoff/dac10.toml` runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at every corner and holds each figure against the specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row and part that is not met or not built yet. No release is cut while that list holds a row.

The files `signoff/dac10.limits.toml` (corners and limits) and the locked pending list come from the project's lock. You refresh them with `rsync -rl --exclude pending ../shared/lock/ .` and never edit the limits.

## Unit cell

The unit sizes live in `diomat/sizes.py` and are justified by `make sizing`, which writes `doc/sizing.txt`. The schematic and the layout are both drawn from these sizes.

| Device | W (um) | L (um) | Role |
|---|---|---|---|
| tail | 3.75 | 2 | current source, gate at VBP |
| cascode | 20 | 2 | gate at VBC |
| switch | 10 | 0.5 | pair, gates at SW and SWB |

The stand-alone cell `unit_cell_KIND` contains the tails, the cascode and the switch pair of one cell with n-well taps. Three are built and signed off: `unit_cell_msb` (32 units), `unit_cell_sub` (8 units) and `unit_cell_lsb` (1 unit).

| Port | Direction | Description |
|---|---|---|
| VDD | supply | tail sources and n-well |
| VBP | input | tail gate bias |
| VBC | input | cascode gate bias |
| SW, SWB | input | switch gates, SW at 0 V steers the cell to IOUTP |
| IOUTP, IOUTN | output | current outputs |

Each device is drawn as one finger a unit. The rows are stacked from the top: VDD bus, tail row, tail bus, cascode row, cascode drain bus, the interleaved switch pair, then the IOUTP and IOUTN buses. Every m1 column strip reaches its m2 bus through a via, and n-tap strips sit above and below each tall row so that every p-diffusion is within 15 um of a tap.

## Sizing

`make sizing` reproduces equation (1) of the paper (215.9 MOhm at 75 dB, 12 bits and 37.5 ohm, and the 9.60 MOhm limit at 60 dB and 10 bits), fits A_VT from the committed mismatch table, finds the largest unit sigma for 99 % linearity yield, turns it into the least tail area by equation (2), and simulates one lumped MSB cell at all five corners. `python3 -m diomat.mismatch` reruns the 1000-instance mismatch deck (about 50 s) and rewrites `tests/cases/avt_fit.csv`.

The figures in `doc/sizing.txt` name the run and the commit that made them.

## Layout and flow

| Command | Result |
|---|---|
| `make schematic` | redraws `xschem/*.sch` and `*.sym` from the sizes (generated files, committed) |
| `make netlist` | netlists them into `build/xschem/` with xschem in batch |
| `make layout` | draws every layout through Magic into `build/mag/` and `build/gds/` |
| `make sizing` | prints and keeps the sizing report |
| `make test` | pytest, then the whole sign-off |

| Folder | Contents |
|---|---|
| diomat/ | sizes, sizing, equations, mismatch fit, linearity loop, cell testbench, Magic writer, primitives |
| xschem/ | generated schematics and symbols |
| benches/ | ngspice decks |
| signoff/ | `dac10.toml`, the locked limits and the pending list |
| tests/ | pytest, `tests/cases` (own inputs), `tests/fixtures` (inputs from elsewhere), `tests/faults` (planted bugs) |
| doc/ | plan review table, sizing report |

## Run times

CI stage times are listed below for the run noted under each table.

| Stage | 8 cores | 2 cores (taskset -c 0,1) |
|---|---|---|
| install | | |
| netlist | | |
| layout | | |
| pytest | | |
| signoff | | |
| total | | |
