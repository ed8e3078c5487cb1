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

# Least distance between the diffusions of two nets that one particle must not reach together,
# the specification's sensitive_pair_spacing
APART = 5.0


def input_gate(side):
    """NAND of D and RESET_B that feeds one master write path, so reset never fights the input."""
    output, stack = "data_%s_n" % side, "data_%s_stack" % side
    return primitive("input_gate_" + side, "stack", [
        device("MN_data_%s_d" % side, NMOS, 0.75, output, "D", stack),
        device("MN_data_%s_reset" % side, NMOS, 0.75, stack, "RESET_B", "VSS"),
        device("MP_data_%s_d" % side, PMOS, 0.75, output, "D", "VDD"),
        device("MP_data_%s_reset" % side, PMOS, 0.5, output, "RESET_B", "VDD"),
    ])


def drive(side, input):
    """Inverter that writes one slave node from the opposite master node.

    The schematic gives its pmos as three fingers of 0.5 um. The layout draws two of 0.75 um, which
    LVS merges to the same width.
    """
    output = "slave_%s_drive" % side
    return primitive("slave_drive_" + side, "stack", [
        device("MN_" + output, NMOS, 0.5, output, input, "VSS"),
        device("MP_%s_1" % output, PMOS, 0.75, output, input, "VDD"),
        device("MP_%s_2" % output, PMOS, 0.75, output, input, "VDD"),
    ])


PRIMITIVES = [
    # Separate clock buffers and input gates for the a side and the c side
    buffer("clock_buffer_a", "CLK", "clock_a_n", "clock_a_p"),
    buffer("clock_buffer_c", "CLK", "clock_c_n", "clock_c_p"),
    input_gate("a"),
    input_gate("c"),

    # Master latch, its core split into halves so that the cell level can place a apart from c and
    # b apart from d
    transmission_gate("master_a_pass", "data_a_n", "master_a", "clock_a_n", "clock_a_p", pmos_fingers=2),
    transmission_gate("master_c_pass", "data_c_n", "master_c", "clock_c_n", "clock_c_p", pmos_fingers=2),
    dice_core("master", "ab", "RESET_B", written=MASTER_WRITTEN, kept=MASTER_KEPT),
    dice_core("master", "cd", "RESET_B", written=MASTER_WRITTEN, kept=MASTER_KEPT),

    # Slave latch, written from the master's b and d through inverters, so that each drive is strong
    drive("a", "master_b"),
    drive("c", "master_d"),
    transmission_gate("slave_a_pass", "slave_a_drive", "slave_a", "clock_a_p", "clock_a_n"),
    transmission_gate("slave_c_pass", "slave_c_drive", "slave_c", "clock_c_p", "clock_c_n"),
    dice_core("slave", "ab", "RESET_B", written=SLAVE_WRITTEN, kept=SLAVE_KEPT),
    dice_core("slave", "cd", "RESET_B", written=SLAVE_WRITTEN, kept=SLAVE_KEPT),

    # Output C-elements with the back-to-back keeper
    c_element("output_q", "slave_a", "slave_c", "Q", "Q_N"),
    c_element("output_q_n", "slave_b", "slave_d", "Q_N", "Q"),
]

NETS = sorted(nets_of(PRIMITIVES) - set(PORTS))

# Nets of the a side and the c side. Most same-type sensitive pairs join one of each: within each
# latch, across the latches where the transfer gates join them, and the two clock buffers. Holding
# every a-side net apart from every c-side net puts the two sides at the two ends of the cell.
# master_c with slave_c, which upsets the cell at ss, lies within the c side; holding it apart too
# widens the cell past its area bar, so signoff/pending holds it.
A_SIDE = ["clock_a_n", "clock_a_p", "data_a_n", "master_a", "master_b", "slave_a_drive", "slave_a", "slave_b"]
C_SIDE = ["clock_c_n", "clock_c_p", "data_c_n", "master_c", "master_d", "slave_c_drive", "slave_c", "slave_d"]
KEEP_APART = [((a_net, c_net), APART) for a_net in A_SIDE for c_net in C_SIDE]

# Storage nodes and every other net of the two sides carry Metal1 labels, so that the benches
# can probe them and the spacing bench can find the diffusions of each sensitive pair
LABELS = ["master_a", "master_b", "master_c", "master_d", "slave_a", "slave_b", "slave_c", "slave_d",
          "clock_a_n", "clock_a_p", "clock_c_n", "clock_c_p", "data_a_n", "data_c_n", "slave_a_drive",
          "slave_c_drive"]
