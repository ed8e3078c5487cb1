# knitflop PCell library

import os
import sys

# Make the package importable when KLayout runs this file as a script
PCELLS = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if PCELLS not in sys.path:
    sys.path.insert(0, PCELLS)

try:
    import pya
except ImportError:
    import klayout.db as pya

from knitflop import draw, engine, primitives, recipe

NAME = "knitflop"
SUPPLIES = ("VDD", "VSS")

# Messages of PCells that failed since the last create()
# KLayout catches an exception in produce_impl, prints it and leaves the
# variant empty, so the library keeps the message for its callers.
FAILURES = []


class PCellError(RuntimeError):
    pass


def series_nets(item):
    """Nets that only join two diffusions of one device type, with no gate and no wire."""
    diffusions, gates, kinds = {}, set(), {}
    for device in item["devices"]:
        gates.add(device["g"])
        for net in (device["d"], device["s"]):
            diffusions[net] = diffusions.get(net, 0) + 1
            kinds.setdefault(net, set()).add(device["model"])
    return {net for net, count in diffusions.items()
            if count == 2 and net not in gates and net not in SUPPLIES and len(kinds[net]) == 1}


def standalone_problem(cell, item):
    """Problem of one primitive drawn alone, with every net but its series nets as a port."""
    nets = primitives.nets_of([item])
    internal = series_nets(item)
    ports = sorted(nets - internal - set(SUPPLIES)) + list(SUPPLIES)
    return engine.problem(cell, ports, sorted(internal), [item])


def create(layout, pcell, parameters):
    """Place a knitflop PCell variant in a layout and return its cell, or raise PCellError."""
    del FAILURES[:]
    cell = layout.create_cell(pcell, NAME, parameters)
    if FAILURES:
        raise PCellError("; ".join(FAILURES))
    if cell is None:
        raise PCellError("library %s has no PCell %s" % (NAME, pcell))

    # Refuse an empty variant
    # KLayout reuses a variant it made before, even one whose production failed.
    if cell.bbox().empty():
        raise PCellError("PCell %s drew nothing for %s" % (pcell, parameters))
    return cell


class EnginePCell(pya.PCellDeclarationHelper):
    """PCell that solves its problem with the engine and draws the solution."""

    def problem(self):
        raise NotImplementedError

    def produce_impl(self):
        try:
            document = self.problem()
            solution = engine.solve(document, template=engine.TEMPLATE)
            draw.draw(self.layout, self.cell, solution, template=engine.TEMPLATE)
        except Exception as error:
            FAILURES.append("%s: %s" % (self.display_text_impl(), error))
            raise

    def width(self, name, description, default):
        self.param(name, self.TypeDouble, description, default=default, unit="um")

    def net(self, name, description, default):
        self.param(name, self.TypeString, description, default=default)


class Stack(EnginePCell):
    """Inverter, buffer or two-input NAND."""

    def __init__(self):
        super().__init__()
        self.param("function", self.TypeString, "Function", default="inverter",
                   choices=[["inverter", "inverter"], ["buffer", "buffer"], ["nand2", "nand2"]])
        self.net("first", "Input", "A")
        self.net("second", "Second input (nand2)", "B")
        self.net("middle", "Middle net (buffer)", "middle")
        self.net("stack", "Series net (nand2)", "stack")
        self.net("output", "Output", "Y")
        self.width("nmos", "nmos width", 0.5)
        self.width("pmos", "pmos width", 0.5)
        self.param("fingers", self.TypeInt, "Parallel fingers (buffer, nand2)", default=1)

    def display_text_impl(self):
        return "Stack(%s %s)" % (self.function, self.output)

    def problem(self):
        if self.function == "inverter":
            item = primitives.inverter("inverter", self.first, self.output, self.nmos, self.pmos)
        elif self.function == "buffer":
            item = primitives.buffer("buffer", self.first, self.middle, self.output, self.nmos, self.pmos, self.fingers)
        elif self.function == "nand2":
            item = primitives.nand2("nand2", self.first, self.second, self.output, self.stack, self.nmos, self.pmos,
                                    self.fingers)
        else:
            raise PCellError("function %s is none of inverter, buffer, nand2" % self.function)
        return standalone_problem("knitflop_" + self.function, item)


class TransmissionGate(EnginePCell):
    """nmos and pmos in parallel on opposite clock phases."""

    def __init__(self):
        super().__init__()
        self.net("side", "Side", "A")
        self.net("other", "Other side", "Z")
        self.net("nmos_gate", "nmos gate", "EN")
        self.net("pmos_gate", "pmos gate", "EN_N")
        self.width("nmos", "nmos width", 0.5)
        self.width("pmos", "pmos width", 0.5)
        self.param("fingers", self.TypeInt, "Parallel fingers", default=1)

    def display_text_impl(self):
        return "TransmissionGate(%s %s)" % (self.side, self.other)

    def problem(self):
        item = primitives.transmission_gate("transmission_gate", self.side, self.other,
                                            self.nmos_gate, self.pmos_gate, self.nmos, self.pmos,
                                            nmos_fingers=self.fingers, pmos_fingers=self.fingers)
        return standalone_problem("knitflop_transmission_gate", item)


class ClockedInverter(EnginePCell):
    """Inverter with a clocked device in series on each side."""

    def __init__(self):
        super().__init__()
        self.net("first", "Input", "A")
        self.net("output", "Output", "Y")
        self.net("nmos_clock", "nmos clock", "CLK")
        self.net("pmos_clock", "pmos clock", "CLK_N")
        self.width("nmos", "nmos width", 0.5)
        self.width("pmos", "pmos width", 0.5)

    def display_text_impl(self):
        return "ClockedInverter(%s %s)" % (self.first, self.output)

    def problem(self):
        item = primitives.clocked_inverter("clocked_inverter", self.first, self.output,
                                           self.nmos_clock, self.pmos_clock, self.nmos, self.pmos)
        return standalone_problem("knitflop_clocked_inverter", item)


class DiceCore(EnginePCell):
    """DICE latch nodes, whole or one half."""

    def __init__(self):
        super().__init__()
        self.net("latch", "Latch name", "latch")
        self.param("part", self.TypeString, "Nodes", default="ab",
                   choices=[["a and b", "ab"], ["c and d", "cd"], ["all four", "all"]])
        self.net("reset", "Reset (empty for none)", "RESET_B")
        self.width("nmos", "Node nmos width", 0.3)
        self.width("pmos", "Node pmos width", 0.3)
        self.width("reset_nmos", "Reset nmos width", 0.5)
        self.width("reset_pmos", "Reset pmos width", 0.3)

    def display_text_impl(self):
        return "DiceCore(%s %s)" % (self.latch, self.part)

    def problem(self):
        written = {"nmos": self.nmos, "pmos": self.pmos, "reset_nmos": self.reset_nmos, "reset_pmos": self.reset_pmos}
        kept = {"nmos": self.nmos, "pmos": self.pmos}
        item = primitives.dice_core(self.latch, self.part, self.reset or None, written=written, kept=kept)
        return standalone_problem("knitflop_dice_core_" + self.part, item)


class CElement(EnginePCell):
    """C-element with one keeper inverter."""

    def __init__(self):
        super().__init__()
        self.net("first", "First input", "A")
        self.net("second", "Second input", "B")
        self.net("output", "Output", "Q")
        self.net("keeper_input", "Keeper input", "Q_N")
        self.width("nmos", "nmos width", 0.5)
        self.width("pmos", "pmos width", 0.5)
        self.width("keeper_nmos", "Keeper nmos width", 0.3)
        self.width("keeper_pmos", "Keeper pmos width", 0.3)

    def display_text_impl(self):
        return "CElement(%s)" % self.output

    def problem(self):
        item = primitives.c_element("c_element", self.first, self.second, self.output, self.keeper_input,
                                    self.nmos, self.pmos, self.keeper_nmos, self.keeper_pmos)
        return standalone_problem("knitflop_c_element", item)


class FlipFlop(EnginePCell):
    """Whole cell from its recipe cells/CELL/CELL.py."""

    def __init__(self):
        super().__init__()
        self.param("recipe", self.TypeString, "Recipe (cells/CELL/CELL.py)", default="")

    def display_text_impl(self):
        return "FlipFlop(%s)" % os.path.basename(self.recipe or "")

    def problem(self):
        return recipe.problem(recipe.load(self.recipe))


class Library(pya.Library):
    """The knitflop library, registered under its name."""

    def __init__(self):
        super().__init__()
        self.description = "knitflop DICE flip-flops and their primitives"
        self.layout().dbu = 0.001
        for pcell in (Stack, TransmissionGate, ClockedInverter, DiceCore, CElement, FlipFlop):
            self.layout().register_pcell(pcell.__name__, pcell())
        self.register(NAME)


# Register on import
LIBRARY = Library()
