# CI budget on two cores

This page gives you the time that CI takes on a two-core machine, step by step, and a projection for the first release of four central cells. CI stops at 120 minutes, and the project's budget for a whole `.ci/run` on two cores is 100 minutes of wall time.

## The run

The run was made on a fresh clone of commit 48f0aee, on a machine with eight cores, held to two of them.

```
taskset -c 0,1 env HOME= CI=true bash .ci/run
```

It exited with status 0. The sign-off ended SIGNOFF OPEN with lock, original, rebuilt, lef, pex, lvs, drc, logic, abutment and faults (2 of 2) passing, and routed, liberty, arcs and spec open on the pending list. Each time below is what `scripts/timed.sh` printed for the step. CPU is the user and system time of the step and its children. The steps of `make test` run side by side, so their wall times overlap.

| Step | CPU (s) | Wall (s) |
|---|---|---|
| venv create and install | 10.6 | 11.0 |
| engine configure and build | 124.6 | 64.4 |
| gds knitflop_dfrbp_1 (engine) | 91.7 | 91.8 |
| template, lef and extract | 2.2 | 2.3 |
| `make` in all | 229.2 | 168.8 |
| ctest | 2.4 | 2.5 |
| area | 0.1 | 0.0 |
| pytest (212 passed, 2 listed misses) | 126.8 | 129.4 |
| pin-access knitflop_dfrbp_1 | 132.4 | 133.4 |
| smoke | 30.0 | 30.1 |
| signoff (faults 178 s of its wall) | 389.6 | 221.7 |
| `make test` in all | 681.4 | 381.3 |
| `.ci/run` in all | 910.6 | 550.1 |

The whole run took 9.2 minutes of wall time. Inside the sign-off, the rule-value fault recompiled the engine in 11.2 s of CPU and drew knitflop_dfrbp_1 in 101.6 s, and the rewired-gate fault drew it in 174.9 s.

## What changed the figures

The run before these repairs, on eight cores at commit 8f68b4f, spent 3,390 s of CPU in `make test`. These changes brought it down.

| Change | Step it shortens |
|---|---|
| The pin-access check gives each signal pin of each placement a copy of the cell of its own, so OpenROAD searches no access pattern across pins | pin-access, 1,258 s of CPU before |
| The router keeps its counts per net, searches with less recomputation, and skips a closing try at sites that failed before | gds and both faults, 337 s of CPU for the gds step before |
| Each fault remakes only knitflop_dfrbp_1, and the engine is compiled through ccache, so the rule-value fault recompiles one source | faults |
| `make test` runs ctest, pytest, the area check, pin access and the smoke route side by side | wall time of `make test` |

## Projection for four central cells

The projection adds knitflop_dfsbp_1, knitflop_edfp_1 and knitflop_sdfrbp_1, the strike benches at both corners, Liberty at tt and ss with the arcs check, and the two builds of the test block. None of those exist yet, so each line is an estimate from the basis it names. The per-strike time was measured with `ngspice -b` on a deck that holds the netlist of knitflop_dfrbp_1 from `signoff extract`, the kit's mos_tt models and a 100 fC double-exponential strike on master_a, run as `tran 1p 3000p 0 10p`. One such transient took 0.66 s of CPU alone, and ten of them in one ngspice process took 4.78 s, or 0.48 s each.

| Step | Basis | CPU (s) |
|---|---|---|
| venv, engine build, template, lef, extract, ctest, area | as measured | 140 |
| gds of four cells | 175 s each, the most one solve took in this run | 700 |
| pytest | 127 s now, of which 66 s are the schematic benches of one cell, and the same benches for three more cells | 330 |
| pin access | 132 s for 5 signal pins, scaled to the 22 signal pins of the four cells | 580 |
| smoke route | 30 s now, twice for a row of four cells | 60 |
| sign-off drawn checks and logic | about 80 s now, four times, and more pairs for the abutment check | 420 |
| faults | the two of today, the D and E swap that remakes knitflop_edfp_1, and the strike entry of the rewired gate | 710 |
| strike benches | estimated before the benches were built: about 2,600 strikes for each cell and corner (104 single strikes at 100 fC and up to 104 at 2 pC, 840 edge strikes over 10 write-path nets, 1,300 pair strikes over the 325 pairs of 26 internal nets, and their charge searches), at 0.48 s each, every strike of a cell and corner in one ngspice process, and a charge search only where a strike at 2 pC upsets | 10,100 |
| Liberty at tt and ss | about 530 to 820 transients for each cell and corner (delay tables of 7 by 7, and setup, hold, recovery and removal tables of 3 by 3 with 8 search steps each), at 0.48 s each | 2,450 |
| arcs check | fresh runs of about a tenth of the Liberty transients | 250 |
| two test block builds and their sign-off | the flow on a block of about 2,000 cells, about 10 minutes each on two cores, and the block's DRC and LVS | 2,700 |
| all | | 18,440 |

On two cores, with every step kept busy on both, 18,440 s of CPU take at least 154 minutes. That passes the budget of 100 minutes by more than 50 minutes, and CI's limit of 120 minutes too.

## Where the projection passes the budget

The strike benches take 10,100 s of the 18,440, about 84 minutes of two cores on their own. The pair and edge sweeps are nine tenths of the strikes. These two changes would bring the benches back.

| Change | Saves |
|---|---|
| A largest step of 20 ps for strikes, which judge a stored value 2 ns later and need no delay accuracy | about 40 % of each strike, after the 8 ns transient of *Notes on the tools*, section ngspice on the extracted netlist, which took 1.7 s at 10 ps and 1.0 s at 20 ps |
| The pair and edge sweeps at one corner, the one where the single strikes find the lower critical charge, with the single strikes at both corners | nearly half of the strikes that remain |

Together they would bring the benches to about 3,300 s and the whole run to about 97 minutes on two cores, inside the budget with almost no margin. You should therefore design the strike benches to about 30 CPU-minutes for the four cells and keep the test block small enough to build in about 5 minutes on two cores.

## The strike benches as built

The benches of the hardening study are now built, and the section Hardening benches of the README describes them. Each held state starts from an operating point instead of a written sequence, so a strike needs a transient of about 2 ns, and the step limit is 100 ps, which tests/test_seu.py holds to the critical charge that a 10 ps limit gives. reports/hardening.md gives each bench's CPU time at each corner from the CI run of commit 76bec2b on eight cores, 803 s in all for knitflop_dfrbp_1 at tt and ss. In that run seu_pairs made 1,300 double strikes and five search rounds over the 70 that upset at tt in 176 s, about 0.1 s a strike. Four cells would take about 3,200 s in place of the 10,100 s above, which is still past the plan's 20 CPU-minutes, and signoff/pending holds that figure.

With the benches in, a fresh clone of commit b6a42c1 held to two cores (`taskset -c 0,1 env -u HOME bash -c 'time .ci/run'`) exited with status 0 in 19.1 minutes of wall time. `make` took 175.6 s of CPU and `make test` 1,855.8 s, of which the sign-off took 1,541.0 s over 855.0 s of wall time.

