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


def fingers_of(name, count):
    """Names of a device's parallel fingers."""
    return [name] if count == 1 else ["%s_%d" % (name, index + 1) for index in range(count)]


def buffer(name, input, middle, output, nmos=0.5, pmos=0.5, fingers=1):
    """Two stacks in a row: input to middle, middle to output."""
    devices = []
    for net, gate in ((middle, input), (output, middle)):
        for finger in fingers_of("MN_" + net, fingers):
            devices.append(device(finger, NMOS, nmos, net, gate, "VSS"))
        for finger in fingers_of("MP_" + net, fingers):
            devices.append(device(finger, PMOS, pmos, net, gate, "VDD"))
    return primitive(name, "stack", devices)


def nand2(name, first, second, output, stack, nmos=0.5, pmos=0.5, fingers=1):
    """Stack of two nmos in series and two pmos in parallel, each device in parallel fingers."""
    devices = []
    for finger in fingers_of("MN_%s_%s" % (name, first), fingers):
        devices.append(device(finger, NMOS, nmos, output, first, stack))
    for finger in fingers_of("MN_%s_%s" % (name, second), fingers):
        devices.append(device(finger, NMOS, nmos, stack, second, "VSS"))
    for gate in (first, second):
        for finger in fingers_of("MP_%s_%s" % (name, gate), fingers):
            devices.append(device(finger, PMOS, pmos, output, gate, "VDD"))
    return primitive(name, "stack", devices)


def transmission_gate(name, side, other, nmos_gate, pmos_gate, nmos=0.5, pmos=0.5, nmos_fingers=1, pmos_fingers=1):
    """Nmos and pmos in parallel, gated by opposite clock phases, each in parallel fingers."""
    devices = [device(finger, NMOS, nmos, side, nmos_gate, other) for finger in fingers_of("MN_" + name, nmos_fingers)]
    devices += [device(finger, PMOS, pmos, side, pmos_gate, other) for finger in fingers_of("MP_" + name, pmos_fingers)]
    return primitive(name, "transmission_gate", devices)


def clocked_inverter(name, input, output, nmos_clock, pmos_clock, nmos=0.5, pmos=0.5):
    """Four-device stack: inverter with a clocked device in series on each side."""
    return primitive(name, "clocked_inverter", [
        device("MN_%s" % name, NMOS, nmos, output, input, name + "_pull_down"),
        device("MN_%s_clock" % name, NMOS, nmos, name + "_pull_down", nmos_clock, "VSS"),
        device("MP_%s" % name, PMOS, pmos, output, input, name + "_pull_up"),
        device("MP_%s_clock" % name, PMOS, pmos, name + "_pull_up", pmos_clock, "VDD"),
    ])


def dice_nodes(latch, nodes, reset, written=None, kept=None):
    """Devices of some nodes of a DICE ring a, b, c, d.

    Each node has a pmos gated by the node before it and an nmos gated by the node after it.
    Nodes a and c are the written pair. Reset forces them high through a parallel pmos and an nmos
    in series with the pull-down. written and kept give the widths of the written and the kept
    nodes as dictionaries with keys pmos, nmos, reset_pmos and reset_nmos.
    """
    written = dict({"pmos": 0.3, "nmos": 0.5, "reset_pmos": 0.3, "reset_nmos": 0.5}, **(written or {}))
    kept = dict({"pmos": 0.3, "nmos": 0.5}, **(kept or {}))
    ring = ["a", "b", "c", "d"]
    devices = []
    for node in nodes:
        net = "%s_%s" % (latch, node)
        before = "%s_%s" % (latch, ring[(ring.index(node) - 1) % 4])
        after = "%s_%s" % (latch, ring[(ring.index(node) + 1) % 4])
        if node not in ("a", "c"):
            devices += [
                device("MP_" + net, PMOS, kept["pmos"], net, before, "VDD"),
                device("MN_" + net, NMOS, kept["nmos"], net, after, "VSS"),
            ]
            continue
        down = net + "_reset" if reset else "VSS"
        devices += [
            device("MP_" + net, PMOS, written["pmos"], net, before, "VDD"),
            device("MN_" + net, NMOS, written["nmos"], net, after, down),
        ]
        if reset:
            devices += [
                device("MP_%s_reset" % net, PMOS, written["reset_pmos"], net, reset, "VDD"),
                device("MN_%s_reset" % net, NMOS, written["reset_nmos"], net + "_reset", reset, "VSS"),
            ]
    return devices


def dice_core(latch, part, reset, **options):
    """DICE core, whole or split into halves that the cell level can place apart."""
    nodes = {"all": "abcd", "ab": "ab", "cd": "cd"}[part]
    return primitive("%s_core_%s" % (latch, part), "dice_core", dice_nodes(latch, nodes, reset, **options))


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
