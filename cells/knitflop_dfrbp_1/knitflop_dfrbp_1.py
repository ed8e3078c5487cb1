# knitflop_dfrbp_1 recipe

from knitflop.primitives import (NMOS, PMOS, buffer, c_element, device, dice_core, nets_of, primitive,
                                 transmission_gate)

CELL = "knitflop_dfrbp_1"
PORTS = ["CLK", "D", "RESET_B", "Q", "Q_N", "VDD", "VSS"]

# Widths of the DICE nodes: the written nodes a and c are small so that their writers win
MASTER_WRITTEN = {"pmos": 0.3, "nmos": 0.3, "reset_pmos": 0.3, "reset_nmos": 0.5}
MASTER_KEPT = {"pmos": 0.3, "nmos": 0.4}
SLAVE_WRITTEN = {"pmos": 0.3, "nmos": 0.3, "reset_pmos": 0.3, "reset_nmos": 0.5}
SLAVE_KEPT = {"pmos": 0.3, "nmos": 0.5}

# Least distance between the drain diffusions of nodes that one particle must not reach together.
# No specification row states it yet; the spacing measurement will judge the drawn figure.
APART = 1.0

# The schematic gives the strong devices as fingers of 0.5 um. The layout draws each as fewer,
# wider fingers of the same total width, which LVS merges: 3 x 0.5 becomes 2 x 0.75.
INPUT_GATE = primitive("input_gate", "stack", [
    device("MN_data_d_1", NMOS, 0.75, "data_n", "D", "data_stack"),
    device("MN_data_d_2", NMOS, 0.75, "data_n", "D", "data_stack"),
    device("MN_data_reset_1", NMOS, 0.75, "data_stack", "RESET_B", "VSS"),
    device("MN_data_reset_2", NMOS, 0.75, "data_stack", "RESET_B", "VSS"),
    device("MP_data_d_1", PMOS, 0.75, "data_n", "D", "VDD"),
    device("MP_data_d_2", PMOS, 0.75, "data_n", "D", "VDD"),
    device("MP_data_reset", PMOS, 0.5, "data_n", "RESET_B", "VDD"),
])


def drive(input, output):
    """Inverter that writes one slave node from the opposite master node."""
    return [
        device("MN_" + output, NMOS, 0.5, output, input, "VSS"),
        device("MP_%s_1" % output, PMOS, 0.75, output, input, "VDD"),
        device("MP_%s_2" % output, PMOS, 0.75, output, input, "VDD"),
    ]


PRIMITIVES = [
    # Separate clock buffers for the a side and the c side
    buffer("clock_buffer_a", "CLK", "clock_a_n", "clock_a_p"),
    buffer("clock_buffer_c", "CLK", "clock_c_n", "clock_c_p"),

    # Data gated by reset, so reset never fights the input
    INPUT_GATE,

    # Master latch, its core split into halves so that the cell level can place a apart from c and
    # b apart from d
    transmission_gate("master_a_pass", "data_n", "master_a", "clock_a_n", "clock_a_p", pmos_fingers=2),
    transmission_gate("master_c_pass", "data_n", "master_c", "clock_c_n", "clock_c_p", pmos_fingers=2),
    dice_core("master", "ab", "RESET_B", written=MASTER_WRITTEN, kept=MASTER_KEPT),
    dice_core("master", "cd", "RESET_B", written=MASTER_WRITTEN, kept=MASTER_KEPT),

    # Slave latch, written from the master's b and d through inverters, so that each drive is strong
    primitive("slave_drive", "stack", drive("master_b", "slave_a_drive") + drive("master_d", "slave_c_drive")),
    transmission_gate("slave_a_pass", "slave_a_drive", "slave_a", "clock_a_p", "clock_a_n"),
    transmission_gate("slave_c_pass", "slave_c_drive", "slave_c", "clock_c_p", "clock_c_n"),
    dice_core("slave", "ab", "RESET_B", written=SLAVE_WRITTEN, kept=SLAVE_KEPT),
    dice_core("slave", "cd", "RESET_B", written=SLAVE_WRITTEN, kept=SLAVE_KEPT),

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
