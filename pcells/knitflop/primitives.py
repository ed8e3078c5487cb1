# Primitive device lists

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LENGTH = 0.13


def device(name, model, width, drain, gate, source):
    return {"name": name, "model": model, "w": width, "l": LENGTH, "d": drain, "g": gate, "s": source}


def primitive(name, kind, devices):
    return {"name": name, "kind": kind, "devices": devices}


def inverter(name, input, output, nmos=0.5, pmos=0.5):
    """Stack of one device per row."""
    return primitive(name, "stack", [
        device("MN_" + name, NMOS, nmos, output, input, "VSS"),
        device("MP_" + name, PMOS, pmos, output, input, "VDD"),
    ])


def buffer(name, input, middle, output, nmos=0.5, pmos=0.5):
    """Two stacks in a row: input to middle, middle to output."""
    return primitive(name, "stack", [
        device("MN_" + middle, NMOS, nmos, middle, input, "VSS"),
        device("MP_" + middle, PMOS, pmos, middle, input, "VDD"),
        device("MN_" + output, NMOS, nmos, output, middle, "VSS"),
        device("MP_" + output, PMOS, pmos, output, middle, "VDD"),
    ])


def nand2(name, first, second, output, stack, nmos=0.5, pmos=0.5):
    """Stack of two nmos in series and two pmos in parallel."""
    return primitive(name, "stack", [
        device("MN_%s_%s" % (name, first), NMOS, nmos, output, first, stack),
        device("MN_%s_%s" % (name, second), NMOS, nmos, stack, second, "VSS"),
        device("MP_%s_%s" % (name, first), PMOS, pmos, output, first, "VDD"),
        device("MP_%s_%s" % (name, second), PMOS, pmos, output, second, "VDD"),
    ])


def transmission_gate(name, side, other, nmos_gate, pmos_gate, nmos=0.5, pmos=0.5):
    """One nmos and one pmos in parallel, gated by opposite clock phases."""
    return primitive(name, "transmission_gate", [
        device("MN_" + name, NMOS, nmos, side, nmos_gate, other),
        device("MP_" + name, PMOS, pmos, side, pmos_gate, other),
    ])


def clocked_inverter(name, input, output, nmos_clock, pmos_clock, nmos=0.5, pmos=0.5):
    """Four-device stack: inverter with a clocked device in series on each side."""
    return primitive(name, "clocked_inverter", [
        device("MN_%s" % name, NMOS, nmos, output, input, name + "_pull_down"),
        device("MN_%s_clock" % name, NMOS, nmos, name + "_pull_down", nmos_clock, "VSS"),
        device("MP_%s" % name, PMOS, pmos, output, input, name + "_pull_up"),
        device("MP_%s_clock" % name, PMOS, pmos, name + "_pull_up", pmos_clock, "VDD"),
    ])


def dice_nodes(latch, nodes, hold_clocks, reset, nmos=0.5, pmos=0.3, hold=0.5, reset_nmos=0.5, reset_pmos=0.3):
    """Devices of some nodes of a DICE ring a, b, c, d.

    Each node has a pmos gated by the node before it and an nmos gated by the node after it.
    Nodes a and c are the written pair: their feedback is cut by clocked hold devices while
    the latch is written, and reset forces them high through a parallel pmos and a series nmos.
    hold_clocks maps a and c to (pmos clock, nmos clock).
    """
    ring = ["a", "b", "c", "d"]
    devices = []
    for node in nodes:
        net = "%s_%s" % (latch, node)
        before = "%s_%s" % (latch, ring[(ring.index(node) - 1) % 4])
        after = "%s_%s" % (latch, ring[(ring.index(node) + 1) % 4])
        if node in hold_clocks:
            pmos_clock, nmos_clock = hold_clocks[node]
            up, down, cut = net + "_pull_up", net + "_pull_down", net + "_reset"
            devices += [
                device("MP_" + net, PMOS, pmos, net, before, up),
                device("MP_%s_hold" % net, PMOS, hold, up, pmos_clock, "VDD"),
                device("MN_" + net, NMOS, nmos, net, after, down),
                device("MN_%s_hold" % net, NMOS, hold, down, nmos_clock, cut if reset else "VSS"),
            ]
            if reset:
                devices += [
                    device("MP_%s_reset" % net, PMOS, reset_pmos, net, reset, "VDD"),
                    device("MN_%s_reset" % net, NMOS, reset_nmos, cut, reset, "VSS"),
                ]
        else:
            devices += [
                device("MP_" + net, PMOS, pmos, net, before, "VDD"),
                device("MN_" + net, NMOS, nmos, net, after, "VSS"),
            ]
    return devices


def dice_core(latch, part, hold_clocks, reset, **widths):
    """DICE core, whole or split into halves that the cell level can place apart."""
    nodes = {"all": "abcd", "ab": "ab", "cd": "cd"}[part]
    return primitive("%s_core_%s" % (latch, part), "dice_core", dice_nodes(latch, nodes, hold_clocks, reset, **widths))


def c_element(name, first, second, output, keeper_input, nmos=0.5, pmos=0.5, keeper_nmos=0.3, keeper_pmos=0.3):
    """C-element with one inverter of the output keeper.

    Both inputs gate a pmos pair in series from VDD and an nmos pair in series to VSS, so the
    output moves only when the inputs agree. The keeper inverter drives the output from the
    other output, and the two C-elements' keepers form a back-to-back pair.
    """
    up, down = output.lower() + "_pull_up", output.lower() + "_pull_down"
    return primitive(name, "c_element", [
        device("MP_%s_%s" % (output.lower(), first), PMOS, pmos, up, first, "VDD"),
        device("MP_%s_%s" % (output.lower(), second), PMOS, pmos, output, second, up),
        device("MN_%s_%s" % (output.lower(), first), NMOS, nmos, output, first, down),
        device("MN_%s_%s" % (output.lower(), second), NMOS, nmos, down, second, "VSS"),
        device("MP_%s_keep" % output.lower(), PMOS, keeper_pmos, output, keeper_input, "VDD"),
        device("MN_%s_keep" % output.lower(), NMOS, keeper_nmos, output, keeper_input, "VSS"),
    ])


def nets_of(primitives):
    """Every net any device of the primitives touches."""
    found = set()
    for item in primitives:
        for entry in item["devices"]:
            found.update((entry["d"], entry["g"], entry["s"]))
    return found
