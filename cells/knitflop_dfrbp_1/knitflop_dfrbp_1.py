# knitflop_dfrbp_1 recipe

from knitflop.primitives import (buffer, c_element, dice_core, nand2, nets_of, transmission_gate)

CELL = "knitflop_dfrbp_1"
PORTS = ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"]

# Least distance between the drain diffusions of nodes that one particle must not reach together.
# No specification row states it yet; the spacing measurement will judge the drawn figure.
APART = 1.0

PRIMITIVES = [
    # Separate clock buffers for the a side and the c side
    buffer("clock_buffer_a", "CLK", "clock_a_n", "clock_a_p"),
    buffer("clock_buffer_c", "CLK", "clock_c_n", "clock_c_p"),

    # Data gated by reset, so reset never fights the input
    nand2("input_gate", "D", "RESET_B", "data_n", "data_stack"),

    # Master latch, its core split so that a and c can stand apart
    transmission_gate("master_a_pass", "data_n", "master_a", "clock_a_n", "clock_a_p"),
    transmission_gate("master_c_pass", "data_n", "master_c", "clock_c_n", "clock_c_p"),
    dice_core("master", "ab", "RESET_B"),
    dice_core("master", "cd", "RESET_B"),

    # Slave latch, written from the master's a and c
    transmission_gate("slave_a_pass", "master_a", "slave_a", "clock_a_p", "clock_a_n"),
    transmission_gate("slave_c_pass", "master_c", "slave_c", "clock_c_p", "clock_c_n"),
    dice_core("slave", "ab", "RESET_B"),
    dice_core("slave", "cd", "RESET_B"),

    # Output C-elements with the back-to-back keeper
    c_element("output_q", "slave_a", "slave_c", "Q", "Q_N"),
    c_element("output_q_n", "slave_b", "slave_d", "Q_N", "Q"),
]

NETS = sorted(nets_of(PRIMITIVES) - set(PORTS))

# Node pairs within a latch, and across the latches where the transfer gates join them
KEEP_APART = [
    (("master_a", "master_c"), APART), (("master_b", "master_d"), APART),
    (("slave_a", "slave_c"), APART), (("slave_b", "slave_d"), APART),
    (("master_a", "slave_c"), APART), (("master_c", "slave_a"), APART),
    (("master_b", "slave_d"), APART), (("master_d", "slave_b"), APART),
]

# Storage nodes carry Metal1 labels for the benches
LABELS = ["master_a", "master_b", "master_c", "master_d", "slave_a", "slave_b", "slave_c", "slave_d"]
