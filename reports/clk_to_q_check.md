# CLK->Q second check of knitflop_dfrbp_1

This page compares the simulated CLK->Q delay of the knitflop_dfrbp_1 schematic at tt with a stage-by-stage hand estimate. Signoff does not re-simulate this figure, so the project checks it once by a second, independent route. The check looks for gross errors in the bench, such as a wrong unit, supply or edge. It does not replace characterisation.

## What is compared

The bench drives CLK with a 40 ps ramp and loads Q and Q_N with 5 fF each. It measures the delay from CLK at 50 % to Q at 50 % for both Q edges. The hand estimate follows the path through clock buffer A, the slave transmission gate on node a, the slave DICE and the C-element with its keeper.

| Q edge | Path of the estimate |
|---|---|
| fall | CLK to clock_a_n, the transmission gate pmos to slave_a, the C-element pulls Q down against the keeper pmos |
| rise | CLK to clock_a_n and clock_a_p, the transmission gate nmos to slave_a, slave_b, the C-element pulls Q_N down against the keeper pmos, then the keeper and C-element pull Q up |

## Running the check

Run it from the repository root with the kit's PDK_ROOT set.

```
.venv/bin/python benches/schematic/estimate.py
```

The script runs two ngspice decks at tt (mos_tt, 1.20 V, 25 C), each in its own folder under build/bench/schematic/. The first is a DC run of single devices and series stacks with the widths of the netlist. The second is the bench's delay scenario with the 50 % crossing of every stage node added. It prints one line per stage, then the checks, and exits with 0 when all pass, 1 when a check fails and 2 when a run fails. tests/test_schematic.py runs it in test_clk_to_q_hand_estimate.

## Method

Each stage delay is C (VDD/2) / (I_drive - I_against).

| Quantity | Source |
|---|---|
| I_drive | effective current (I_high + I_low)/2 of the driving device or stack from the DC run, where I_high is at Vgs = VDD and Vds = VDD/2, and I_low at Vgs = VDD/2 and Vds = VDD. Parallel drivers add |
| I_against | half the keeper device's current at the end of the half swing, because its current grows from zero as the output moves |
| gate capacitance | 1.54 fF per um of gate width, from pin A of sg13g2_inv_1 in the kit's typical 1.20 V Liberty |
| diffusion capacitance | zero-bias junction and gate overlap from the kit's PSP lv parameters (cjorbot, cjorsti, cjorgat, toxo, lov), for a 0.34 um drain |
| node capacitance | the sum over every gate and drain or source on the node in the CDL, plus the bench load on Q and Q_N |

## Results

These figures come from the command above on the working tree that first held this page, before the repository's first commit.

| Q edge | Stage | Node | C (fF) | I_drive - I_against (uA) | Hand (ps) | Simulated (ps) |
|---|---|---|---|---|---|---|
| fall | clock buffer A, first inverter | clock_a_n | 5.49 | 88.1 | 37.3 | 30.5 |
| fall | slave transmission gate A, pmos | slave_a | 4.59 | 47.8 | 57.7 | 101.4 |
| fall | C-element Q against the keeper | Q | 7.31 | 47.5 - 27.1 | 215.4 | 255.4 |
| fall | total | | | | 310.4 | 387.3 |
| rise | clock buffer A, first inverter | clock_a_n | 5.49 | 88.1 | 37.3 | 31.4 |
| rise | clock buffer A, second inverter | clock_a_p | 3.94 | 47.8 | 49.5 | 41.0 |
| rise | slave transmission gate A, nmos | slave_a | 4.59 | 88.1 | 31.3 | 66.4 |
| rise | slave DICE node b | slave_b | 3.48 | 29.2 | 71.5 | 94.3 |
| rise | C-element Q_N against the keeper | Q_N | 7.31 | 47.5 - 27.1 | 215.4 | 124.4 |
| rise | keeper and C-element Q | Q | 7.31 | 52.6 - 3.2 | 88.7 | 47.5 |
| rise | total | | | | 493.7 | 404.8 |

The hand total over the simulated total is 0.80 for the Q fall and 1.22 for the Q rise. The check passes when both ratios lie from 0.65 to 1.5. A simulated delay twice or half the true one moves both ratios outside that range.

The simulated rise and fall differ by less than 5 %, so their magnitudes alone cannot show a swapped edge. The check therefore also tests the order of the outputs that the estimate's paths predict. When Q rises, Q_N must cross 50 % first, and when Q falls, Q must cross first. A bench that measured the wrong Q edge breaks one of these orders.

## Limits of the estimate

Single stages differ from the simulation by up to a factor of 2.1. The transmission gate stages are slower in simulation because the slave's hold devices release only as the clock falls, and because an lv device with half the supply on its gate conducts only about a twentieth of its on-current, so the gates open late on the clock ramp. The keeper fights are faster in simulation because the C-element inputs are near the rail by the time the output moves. These errors partly cancel in the totals, which is why the range is wider than a stage-level comparison would need.
