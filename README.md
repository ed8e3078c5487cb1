# knitflop

knitflop is a library of flip-flops for the IHP SG13G2 process that survive a single particle strike. Each flip-flop is a master-slave pair of dual interlocked storage cells (DICE) with a C-element output stage. The cells are drawn in the 3.78 um row of the kit's sg13g2_stdcell library, so they abut the kit's cells and a block router places them like any other cell. The layout is generated. A C++ engine solves device order and gate columns in z3, chains the primitives and routes them in Metal1 and Metal2, and a KLayout PCell library draws what the engine returns. Every view is rebuilt from source, and the sign-off tool `signoff` judges the result.

## Setting up

You need a Debian machine with the ihp-sg13g2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts with its stock ihp-sg13g2 platform under `$FLOW_HOME` (the flow folder), and the tools KLayout, Magic, OpenROAD, ngspice, CMake, a C++17 compiler and `signoff` on your PATH. The project does not install `signoff`. It is part of the machine.

On a fresh machine you run these two commands in the repository.

```
make
make test
```

`make` builds and draws the library. Before that, it installs the Debian packages nlohmann-json3-dev, libssl-dev and ccache when they are missing, through sudo when you are not root, and makes the virtual environment .venv with the pinned packages of requirements.txt. `make test` runs every test and then the sign-off.

The Makefile takes the kit's folder from the environment and stops when `PDK_ROOT` is not set. The targets that run OpenROAD or read the platform's tracks stop when `FLOW_HOME` is not set.

## Building

`make` builds the engine, writes the row template, draws every cell and writes its views under build/.

| Target | Does |
|---|---|
| `make` | the missing Debian packages, the virtual environment when requirements.txt has changed, the engine, the template, and the GDS, LEF and extracted netlist of each cell |
| `make engine` | builds build/cmake/knitflop_engine |
| `make gds` | draws build/gds/CELL.gds for each cell |
| `make lef` | writes build/views/CELL.lef from the GDS with Magic |
| `make extract` | writes build/extracted/CELL.spice with `signoff extract`, for each cell and for the kit's sg13g2_dfrbp_1, which the strike benches' tests compare against |
| `make views` | copies each built LEF to cells/CELL/CELL.lef, for committing |
| `make tracks` | counts each cell's free vertical Metal2 tracks at every site phase into build/reports/CELL.metal2_tracks.txt |
| `make pin-access` | checks each cell's pin access with OpenROAD into build/reports/CELL.pin_access.txt |
| `make smoke` | routes every cell in one row between kit cells into build/reports/smoke.txt |
| `make ctest` | runs the engine's unit tests |
| `make pytest` | runs the Python tests |
| `make area` | judges each cell's LEF size against the area rows of the locked limits |
| `make test` | `make`, then the engine's unit tests, the Python tests, the area check, the pin access check and the smoke route side by side, then `signoff run signoff/knitflop.toml` |
| `make clean` | removes build/ |

Each step prints one line with its CPU time (user and system time of the step and its children) and its wall time, in the form `step gds CELL: cpu U s wall W s`. The targets track real file dependencies, so you can run them in parallel with `make -j`.

## Testing and sign-off

`make test` runs every test and then `signoff run`. The last line of the sign-off run is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` also ends with status 0, but it means that some checks fail and are listed as pending.

A cell counts only when a block router reaches it. Two OpenROAD checks on the stock platform judge that, with the platform's files as shipped.

| Check | Does | Passes when |
|---|---|---|
| pin access, scripts/pin_access.py | places the cell at the seven site phases (0.48 um sites against 0.42 um Metal2 tracks) in the orientations N, FN, FS and S, and runs the detailed router's pin access on one copy of the cell for each signal pin, with that pin alone connected | every signal pin has at least two access points in every placement |
| smoke route, scripts/smoke_route.py | puts every cell in one row between kit cells that drive its inputs and load its outputs, then runs `global_route` and `detailed_route` | zero violations and every net routed |

The pin access check gives each copy one connected pin because the router's search for an access pattern across a cell's pins took most of its time and decides nothing the check reports. The smoke route runs that search in a real row.

The track count, scripts/metal2_tracks.py, counts the platform's vertical Metal2 tracks that cross a cell clear of its Metal2, at each site phase and mirror. The plan asks for three quarters. `make tracks` writes the table, and the Python tests hold the library's figure as an expected failure while signoff/pending lists it.

The area check, scripts/cell_area.py, judges each cell's LEF SIZE against the area rows of the locked limits. It stands in for signoff's area row, which measures the layout's bounding box, including the well, ties and rails that a row cell draws past its edge. Like signoff, it reports a missed row that signoff/pending holds as open, and it fails when a pending row names a row that is met, unless that row's reason starts with 'tool:'.

signoff/pending lists every figure that is not met yet and every planned cell, study and fault that is not built yet, one row each with its reason.

CI runs `.ci/run` in a fresh clone. It runs `make` and then `make test`, as you do on a fresh machine.

## Hardening benches

benches/seu/ holds the benches that measure how a cell survives a particle strike. signoff runs each as a bench command at both corners on the netlists it extracts from the layout, and judges the figures against the locked rows. While you work, `signoff sim signoff/knitflop.toml NAME` runs one bench at both corners and prints its figures.

| Bench | Does | Figures |
|---|---|---|
| seu_single | strikes each internal net of each cell once at 100 fC and once at 2 pC, with both stored values and CLK held high and low, and searches the critical charge of every case that upsets. It strikes the four latch nodes of the kit's sg13g2_dfrbp_1 the same way | upsets, kit_upsets, least_critical_charge_fc |
| seu_pairs | strikes every pair of internal nets at once at 100 fC each in the same held states, and searches the critical charge of each sensitive pair | sensitive_pairs, unlisted_pairs |
| seu_edge | strikes each write-path net at 100 fC with its start swept across the rising CLK edge and the release of RESET_B | upsets |
| spacing | measures in the GDS the least distance between the diffusions that collect the strikes of each sensitive pair | least_pair_distance_um, least_opposite_pair_distance_um |
| asserted_current | takes the supply current at the operating point with RESET_B low, at each CLK and D level | largest_ua |

A strike is a current source inside the cell, the double exponential of the low power high reliability flip-flop paper (section 4.A). It draws current out of a net at 1, as an nmos drain collects it, or pushes current into a net at 0, as a pmos drain does. Each held state starts from an operating point that the bench checks before it strikes, so a state that did not take fails the bench instead of reading as no upset. An upset is a stored value or Q that is still wrong 2 ns after the strike. A simulation that fails fails the bench.

The spacing bench measures the pairs in benches/seu/pairs/CELL.txt, not those of the run, because signoff runs the benches side by side. seu_pairs holds that list to its own runs through the row sensitive_pairs_listed, which fails when a run finds a sensitive pair that the list lacks. When a cell changes, you refresh the list from both corners' runs.

```
signoff sim signoff/knitflop.toml seu_pairs
.venv/bin/python benches/seu/seu_pairs.py knitflop_dfrbp_1 --write-list \
    build/signoff/knitflop.sim.seu_pairs/spec/seu_pairs/{tt,ss}/seu_pairs/seu_pairs.json
```

The spacing bench takes the diffusion type from the strike, n for a 1-to-0 strike and p for a 0-to-1 strike. A net with no diffusion of that type cannot collect the strike, so the bench names that pair and type as unreachable and leaves it out of the figures. It finds each measured net by its Metal1 label, so the recipe labels every net of the two sides.

reports/hardening.md gives each net's critical charge, each sensitive pair with its charge and spacing, the kit flop's figures and each bench's CPU time. benches/seu/report.py writes it from the logs of a sign-off run.

```
.venv/bin/python benches/seu/report.py build/signoff/knitflop/spec
```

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
| cell | order and flip of the primitives, sharing across their edges, keep-apart reach between them | exact dynamic programming over the primitives placed so far, the last one and the distance back to each keep-apart diffusion; fewest nets passing over one primitive, then least passing length (the nets passing over each primitive times its width, summed), then least width, then shortest crossing length, then fewest breaks |
| routing | gate contact places and tracks with z3, then every wire on a grid of Metal1 tracks and columns and Metal2 above them, and a pin for each port | negotiated congestion for a counted number of rounds with an A* bound on each path search, Via1 landings flat or upright, Metal1 patches that join an upright landing to the next track of its column, and pieces below the least area grown inside the negotiation; an attempt whose conflicts stay in the hundreds stops early; from the round with the fewest conflicts, a counted repair routes each net in conflict again and then negotiates the nets near the conflicts alone; widening opens the breaks nearest to the shapes left in conflict, then 24 tries close sites again, and a try at sites that failed before is not routed again, since the router is deterministic |

The programme at the cell level keeps two chains of equal width apart when they leave a keep-apart partner at different distances, so the width it returns is least among the chains of least passing length, with every keep-apart reach held. A chain of least width puts more nets over each primitive, and the router then opens more sites than the placement saved. The ctest keep_apart_chain compares it with a search over every order and flip.

The primitive level also solves the primitive's own Metal1 routing, but only as a guide. It keeps that guide where it holds at the proved width and break count, and otherwise places the primitive without it, since the cell's router does the real routing.

Devices of different widths share a diffusion, as the kit's cells do. The wider device's Activ runs Act.c past its gate and then steps down to the narrower width, so that the narrower gate's poly end cap keeps Gat.d from the step. The shared column's contacts fit the narrower device, and only that device's strap is routed. Two gates that share across a step stand at least one gate length, Act.c and Gat.d apart (0.43 um). The contacted pitch of 0.51 um already holds that, so only a shared column without a contact widens. A narrower gate between two wider ones leaves a notch one gate length and two Gat.d wide, which the engine checks against Act.b when it reads the rule table. The ctests buffer_shares_supply and width_step hold these cases.

The primitive level can also let gates of different nets in the two rows share a slot, each with its own poly. The engine leaves such crossed slots out, because their contacts crowd the Metal1 tracks over the primitive and the cell then routes wider.

Each port pin is a Metal1 run long enough for two Via1 positions on the platform's 0.42 um Metal2 tracks at every site phase and mirror, and the router keeps other Metal2 clear of those positions.

Every z3 solve runs under one resource limit (rlimit, a count) and a fixed seed, so a run is repeatable. The engine prints the statistics of every solve, and the solution JSON keeps them in full.

| Exit code | Meaning |
|---|---|
| 0 | solved; the solution is written |
| 1 | bad input, named by its field; nothing is written |
| 2 | unsat or no routing, with the failing constraint groups; nothing is written |
| 3 | undecided |
| 4 | resource limit reached; nothing is written |

The plan asks for z3 at the cell level and for at least three quarters of the platform's vertical Metal2 tracks free over each cell. Neither holds for this flip-flop. The z3 forms of the cell level did not prove the least width within the CI budget. Five to seven nets pass over most points of the cell, while the middle of a primitive leaves about four Metal1 tracks beside its gate contacts, so horizontal Metal2 runs over nearly the whole width. The LEF gives every Metal2 shape as an obstruction at its drawn size. signoff/pending lists both, with gate poly that never jumps between columns.

## Cells

| Cell | Function | Ports |
|---|---|---|
| knitflop_dfrbp_1 | D flip-flop with active-low reset | CLK D RESET_B Q Q_N VDD VSS |

`make gds` draws the cells at these sizes. The engine prints the width and the sites on its last line. The figures below come from `make test` in `.ci/run` on a fresh clone, through its steps gds, pin-access and smoke, which print them. The engine is repeatable, so your run gives the same.

| Cell | Width (um) | Sites | Area (um2) | Area over sg13g2_dfrbp_1 |
|---|---|---|---|---|
| knitflop_dfrbp_1 | 44.64 | 93, of which 85 are placement | 168.74 | 3.21 |

The area by the LEF size lies 7% under the locked bar of three kit flip-flops and a voter (181.44 um2). signoff still reports that row open, since it measures the bounding box, and signoff/pending holds it as a tool row. The placement has 19 diffusion breaks, and the router opens 8 more sites before it settles. Every signal pin has three to five access points in each of the 28 placements of the pin access check, and the smoke route ends with no violation.

signoff judges knitflop_dfrbp_1 at the tt corner (1.2 V, 25 C) and the ss corner (1.08 V, 125 C) of the locked limits, without device mismatch. At the fs corner at 1.08 V and -40 C, a capture of 0 can fail with device mismatch, because the write of 0 into the master is ratioed against the latch's own nmos. Q then stays at 1.

reports/hardening.md gives the cell's figures from the hardening benches at tt and ss, beside those of the kit's sg13g2_dfrbp_1, and signoff/pending names the rows that it misses.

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
