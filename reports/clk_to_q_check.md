# CLK->Q second check of knitflop_dfrbp_1

This page compares the simulated CLK->Q delay of the knitflop_dfrbp_1 schematic at tt with a stage-by-stage hand estimate. Signoff does not re-simulate this figure, so the project checks it once by a second, independent route. The check looks for gross errors in the bench, such as a wrong unit, supply or edge. It does not replace characterisation.

## What is compared

The bench drives CLK with a 40 ps ramp and loads Q and Q_N with 5 fF each. It measures the delay from CLK at 50 % to Q at 50 % for both Q edges. The slave is written from the drive inverter on master_b, which holds slave_a_drive at the value of master_a, through the slave transmission gate on node a. The hand estimate follows the path through clock buffer A, that gate, the slave DICE and the C-element with its keeper.

| Q edge | Path of the estimate |
|---|---|
| fall | CLK to clock_a_n, the drive pmos and gate pmos pull slave_a up against its own pull-down stack, the C-element pulls Q down against the keeper pmos |
| rise | CLK to clock_a_n and clock_a_p, the drive nmos and gate nmos pull slave_a down against its own pmos, slave_b, the C-element pulls Q_N down against the keeper pmos, then the keeper and C-element pull Q up |

## Running the check

Run it from the repository root with the kit's PDK_ROOT set.

```
.venv/bin/python benches/schematic/estimate.py
```

The script runs two ngspice decks at tt (mos_tt, 1.20 V, 25 C), each in its own folder under build/bench/schematic/. The first is a DC run of single devices and series stacks with the widths of the netlist. The second is the bench's delay scenario with the 50 % crossing of every stage node added. It prints one line per stage, then the checks, and exits with 0 when all pass, 1 when a check fails and 2 when a run fails. tests/test_schematic.py runs it in test_clk_to_q_hand_estimate.

## Method

Each stage delay is C (VDD/2) / (I_drive - I_against). Parallel fingers of one device (the same drain, gate and source, named with the suffixes _1, _2 and _3) count as one device of their summed width.

| Quantity | Source |
|---|---|
| I_drive of a logic stage | effective current (I_high + I_low)/2 of the driving device or stack from the DC run, where I_high is at Vgs = VDD and Vds = VDD/2, and I_low at Vgs = VDD/2 and Vds = VDD. Parallel drivers add |
| I_drive of a slave gate stage | (I_on + I_high)/2, where I_on is at Vgs = Vds = VDD. The clock has switched by the time slave_a moves, and the drive inverter's input stays still, so the stack acts as a switch over the half swing |
| I_against | half the opposing device's or stack's current at the end of the half swing, because its current grows from zero as the output moves. The opposers are the keeper on Q and Q_N and the DICE feedback of node a on slave_a |
| gate capacitance | 1.54 fF per um of gate width, from pin A of sg13g2_inv_1 in the kit's typical 1.20 V Liberty |
| diffusion capacitance | zero-bias junction and gate overlap from the kit's PSP lv parameters (cjorbot, cjorsti, cjorgat, toxo, lov), for a 0.34 um drain |
| node capacitance | the sum over every gate and drain or source on the node in the CDL, plus the bench load on Q and Q_N |

## Results

These figures come from the command above on the 72-device netlist, in which the slave is written from the drive inverters.

| Q edge | Stage | Node | C (fF) | I_drive - I_against (uA) | Hand (ps) | Simulated (ps) |
|---|---|---|---|---|---|---|
| fall | clock buffer A, first inverter | clock_a_n | 3.94 | 88.1 | 26.8 | 25.8 |
| fall | drive and gate pmos against node a | slave_a | 4.42 | 71.0 - 33.8 | 71.4 | 153.7 |
| fall | C-element Q against the keeper | Q | 7.31 | 47.5 - 27.1 | 215.4 | 162.8 |
| fall | total | | | | 313.6 | 342.3 |
| rise | clock buffer A, first inverter | clock_a_n | 3.94 | 88.1 | 26.8 | 26.8 |
| rise | clock buffer A, second inverter | clock_a_p | 3.17 | 47.8 | 39.8 | 32.1 |
| rise | drive and gate nmos against node a | slave_a | 4.42 | 95.7 - 27.1 | 38.7 | 53.5 |
| rise | slave DICE node b | slave_b | 3.17 | 29.2 | 65.2 | 95.7 |
| rise | C-element Q_N against the keeper | Q_N | 7.31 | 47.5 - 27.1 | 215.4 | 112.1 |
| rise | keeper and C-element Q | Q | 7.31 | 52.6 - 3.2 | 88.7 | 40.8 |
| rise | total | | | | 474.6 | 361.0 |

The hand total over the simulated total is 0.92 for the Q fall and 1.31 for the Q rise. The check passes when both ratios lie from 0.65 to 1.5. A simulated delay twice or half the true one moves both ratios outside that range.

The simulated rise and fall differ by about 5 %, so their magnitudes alone cannot show a swapped edge. The check therefore also tests the order of the outputs that the estimate's paths predict. When Q rises, Q_N must cross 50 % first, and when Q falls, Q must cross first. A bench that measured the wrong Q edge breaks one of these orders.

The bench's delay scenario gives these CLK->Q delays at both corners. The hand estimate covers tt only.

| Corner | CLK->Q rise (ps) | CLK->Q fall (ps) |
|---|---|---|
| tt (1.20 V, 25 C) | 361.0 | 342.3 |
| ss (1.08 V, 125 C) | 582.3 | 522.5 |

## Limits of the estimate

Single stages differ from the simulation by up to a factor of 2.2. The slave_a stages are slower in simulation for two reasons. The slave gates open late on the clock ramp, because an lv device with half the supply on its gate conducts only about a twentieth of its on-current. Also, the pull-down of node a stays fully on until slave_b falls, while the estimate counts half its current. The keeper fights are faster in simulation because the C-element inputs are near the rail by the time the output moves. These errors partly cancel in the totals, which is why the range is wider than a stage-level comparison would need.
