# knitflop

knitflop is a library of flip-flops for the IHP SG13G2 process that survive a single particle strike. Each flip-flop is a master-slave pair of dual interlocked storage cells (DICE) with a C-element output stage. The cells are drawn in the 3.78 um row of the kit's sg13g2_stdcell library, so they abut the kit's cells and a block router places them like any other cell. The layout is generated. A C++ engine solves device order, gate columns and Metal1 and Metal2 routing in z3, and a KLayout PCell library draws what the engine returns. Every view is rebuilt from source, and the sign-off tool `signoff` judges the result.

## Setting up

You need a Debian machine with the ihp-sg13g2 kit under `$PDK_ROOT` and the tools KLayout, Magic, ngspice, CMake, a C++17 compiler and `signoff` on your PATH. The project does not install `signoff`. It is part of the machine.

On a fresh machine you run these two commands in the repository.

```
apt-get update && apt-get install -y nlohmann-json3-dev
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
```

The Makefile takes the kit's folder from the environment and stops when `PDK_ROOT` is not set.

## Building

`make` builds the engine, writes the row template, draws every cell and writes its views under build/.

| Target | Does |
|---|---|
| `make` | the engine, the template, the GDS, LEF and extracted netlist of each cell, and the virtual environment when requirements.txt has changed |
| `make engine` | builds build/cmake/knitflop_engine |
| `make gds` | draws build/gds/CELL.gds for each cell |
| `make lef` | writes build/views/CELL.lef from the GDS with Magic |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract` |
| `make views` | copies each built LEF to cells/CELL/CELL.lef, for committing |
| `make test` | `make`, the engine's unit tests, the Python tests, the area check, then `signoff run signoff/knitflop.toml` |
| `make clean` | removes build/ |

Each step prints one line with its CPU time (user and system time of the step and its children) and its wall time, in the form `step gds CELL: cpu U s wall W s`. The targets track real file dependencies, so you can run them in parallel with `make -j`.

## Testing and sign-off

`make test` runs every test and then `signoff run`. The last line of the sign-off run is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` also ends with status 0, but it means that some checks fail and are listed as pending.

The area check, scripts/cell_area.py, judges each cell's LEF SIZE against the area rows of the locked limits. It stands in for signoff's area row, which measures the layout's bounding box. That box includes the well, ties and rails that a row cell draws past its edge, so signoff/pending holds the row with a reason that starts with 'tool:'.

signoff/pending lists every figure that is not met yet and every planned cell, study and fault that is not built yet, one row each with its reason.

CI runs `.ci/run` in a fresh clone. It installs the Debian packages and the virtual environment, then runs `make test`.

## Drawing cells yourself

You can load the PCell library into the KLayout editor.

```
klayout -e -rm pcells/knitflop/library.py
```

The library knitflop then offers these PCells.

| PCell | Draws | Parameters |
|---|---|---|
| Stack | an inverter, a buffer or a two-input NAND | function, nets, nmos and pmos widths |
| TransmissionGate | an nmos and a pmos in parallel | the two sides, both gates, widths |
| ClockedInverter | an inverter with a clocked device on each side | input, output, both clocks, widths |
| DiceCore | two or four nodes of a DICE latch | latch name, nodes, reset, widths |
| CElement | a C-element with one keeper inverter | inputs, output, keeper input, widths |
| FlipFlop | a whole cell | recipe, the path of cells/CELL/CELL.py |

Every PCell writes a problem, calls the engine and draws its solution. Solutions are kept in build/engine/ and reused only while the problem, the kit's rule values, the row template and the engine binary are unchanged.

## How the engine lays out a cell

The engine reads a cell problem (its primitives and their devices, ports, keep-apart pairs and labels) and the kit's rule table and MOS model library, and writes exact geometry in nanometres on the kit's 5 nm grid. It works at three levels.

| Level | Solves | With |
|---|---|---|
| primitive | order, orientation and slot of each device, diffusion sharing, gate positions, keep-apart pairs inside the primitive | z3, least width then fewest diffusion breaks, both proved for the placement alone, then the most gates of one net on a straight poly and the most edges a neighbour can share |
| cell | order and flip of the primitives, sharing across their edges, keep-apart pairs between them | exact dynamic programming over the set of primitives placed so far, lightest crowded junction, then least width, then fewest breaks |
| routing | gate contact places and tracks with z3, then every wire on a grid of Metal1 tracks and columns and Metal2 above them | negotiated congestion for a counted number of rounds, opening a site at the break nearest to each shape left in conflict, then closing sites again for a counted number of tries |

The primitive level also solves the primitive's own Metal1 routing, but only as a guide. It keeps that guide where it holds at the proved width and break count, and otherwise places the primitive without it, since the cell's router does the real routing.

Devices of different widths share a diffusion, as the kit's cells do. The wider device's Activ runs Act.c past its gate and then steps down to the narrower width, so that the narrower gate's poly end cap keeps Gat.d from the step. The shared column's contacts fit the narrower device. Two gates that share across a step stand at least one gate length, Act.c and Gat.d apart (0.43 um). The contacted pitch of 0.51 um already holds that, so only a shared column without a contact widens. A narrower gate between two wider ones leaves a notch one gate length and two Gat.d wide, which the engine checks against Act.b when it reads the rule table.

Gates of different nets in the two rows may share a slot. Each then has its own poly, and its contact stands two tracks from the other's. When the cell's router cannot route such a cell, the engine solves each primitive that holds a crossed slot again without one and routes the cell once more.

Every z3 solve runs under one resource limit (rlimit, a count) and a fixed seed, so a run is repeatable. The engine prints the statistics of every solve, and the solution JSON keeps them in full.

| Exit code | Meaning |
|---|---|
| 0 | solved; the solution is written |
| 1 | bad input, named by its field; nothing is written |
| 2 | unsat or no routing, with the failing constraint groups; nothing is written |
| 3 | undecided |
| 4 | resource limit reached; nothing is written |

The plan asks for z3 at the cell level and for Metal2 only vertically at site columns. Neither held for this flip-flop. The z3 forms of the cell level did not prove the least width of its 14 primitives within the CI budget, and up to seven nets cross one junction between primitives against six Metal1 tracks, so Metal2 runs in both directions at every grid column. All Metal2 is obstruction in the LEF. signoff/pending lists both, with gate poly that never jumps between columns.

## Cells

| Cell | Function | Ports |
|---|---|---|
| knitflop_dfrbp_1 | D flip-flop with active-low reset | CLK D RESET_B Q Q_N VDD VSS |

`make gds` draws the cells at these sizes. The engine prints the width and the sites on its last line.

| Cell | Width (um) | Sites | Area (um2) | Area over sg13g2_dfrbp_1 |
|---|---|---|---|---|
| knitflop_dfrbp_1 | 47.04 | 98, of which 67 are placement | 177.81 | 3.38 |

The area lies 2% under the locked bar of three kit flip-flops and a voter. The routing adds half the placement width again, and signoff/pending holds the row for the routed width that is not proved least.

## Repository layout

```
Makefile  README.md  requirements.txt  .ci/run
engine/            layout engine in C++ with its CMake build
tech/              template.py and the row template it writes
pcells/            build.py and the knitflop PCell library
cells/CELL/        schematic, recipe, LEF and Verilog of each cell
views/             LEF writer
benches/           simulation benches
scripts/           build helpers
signoff/           sign-off configuration, locked limits and pending list
tests/             Python tests and their inputs
reports/           short reports
```
