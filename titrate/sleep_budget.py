# ============================================================================
# sleep_budget.py    sleep current summed over isolated devices
# ============================================================================

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from titrate import netlist, spice, tables
from titrate.files import read_toml
from titrate.kit import KitError, find_kit

STATES  = Path(__file__).parent / "sleep_states.toml"
FOLDER  = Path("build") / "sleep_budget"
TEMP    = 27.0
SUPPLY  = 1.32
RAILS   = ("vdd", "vss")
TOP     = "top"
SHOWN   = 10
SLEEP   = "sleep"
MARGIN  = 0.05
PORTS   = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "rppd":         ("a", "b", "bulk"),
    "cap_cmim":     ("plus", "minus"),
}
TOP_LINES = (
    "xbias  vbn       vbp      bias_en    bias_ok   vdd  vss  bias_core",
    "xring  vbn       vbp      ring_en    clk_ring  vdd  vss  ring",
    "xgate  clk_ring  gate_en  gate_open  clk_out   vdd  vss  clock_gate",
)
ENABLES = ("bias_en", "ring_en", "gate_en")

# The factor was chosen on the bias study's first bias core, whose 4/1
# follower was the largest device. The budget ran 1.01 to 1.15 times the
# whole schematic at every process corner at 1.2 and 1.32 V, and leaving the
# follower out took it under 1 / 1.5 at every process corner but sf, where a
# factor of 2 would have missed it at ff too.
FACTOR = 1.5


class SleepError(Exception):
    pass


# ----------------------------------------------------------------------------
# Cell netlists
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    name:   str
    nets:   tuple
    model:  str
    params: tuple


@dataclass(frozen=True)
class Cell:
    name:      str
    ports:     tuple
    instances: tuple

    def nets(self):
        found = {}
        for instance in self.instances:
            for net in instance.nets:
                found.setdefault(net, None)
        return [net for net in found if net not in self.ports]


def logical_lines(text):
    """Numbered lines with continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SleepError(f"line {number} continues no line")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
            continue
        lines.append((number, line))
    return lines


def instance(line, where):
    words = line.split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    nodes, params = words[:split], tuple(words[split:])
    if len(nodes) < 2 or any("=" not in param for param in params):
        raise SleepError(f"{where}: instance line {line!r} cannot be read")
    return Instance(nodes[0], tuple(nodes[1:-1]), nodes[-1], params)


def parse_cells(texts):
    """Cells of the SPICE texts, keyed by name."""
    cells = {}
    for source, text in texts.items():
        current = None
        for number, line in logical_lines(text):
            where = f"{source} line {number}"
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise SleepError(f"{where}: {line!r} opens a cell inside a cell")
                if len(words) < 2:
                    raise SleepError(f"{where}: .subckt without a cell name")
                current = Cell(words[1], tuple(words[2:]), ())
            elif words[0] == ".ends":
                if current is None:
                    raise SleepError(f"{where}: .ends outside a cell")
                if current.name in cells:
                    raise SleepError(f"{where}: cell {current.name} is defined twice")
                cells[current.name] = current
                current = None
            elif words[0].startswith("x") and current is not None:
                found = instance(line, where)
                current = dataclasses.replace(current,
                                              instances=current.instances + (found,))
            else:
                raise SleepError(f"{where}: line {line!r} cannot be read")
        if current is not None:
            raise SleepError(f"{source}: cell {current.name} has no .ends")
    return cells


def top_cell():
    return Cell(TOP, (), tuple(instance(line.lower(), TOP) for line in TOP_LINES))


# ----------------------------------------------------------------------------
# Declared levels
# ----------------------------------------------------------------------------

def load_states(path=STATES):
    states = read_toml(path, SleepError, "sleep states file")
    for cell, table in states.items():
        if not isinstance(table, dict):
            raise SleepError(f"{path}: {cell} must be a table of net levels")
        for net, level in table.items():
            if level not in RAILS:
                raise SleepError(f"{path}: {cell}.{net} is {level!r}, "
                                 f"the level must be \"vdd\" or \"vss\"")
    return states


def check_states(states, cells, path=STATES):
    """Refuse tables of unknown cells and entries that are not internal nets."""
    for name, table in states.items():
        if name not in cells:
            raise SleepError(f"{path}: table {name} names no cell of the sleep netlist")
        cell = cells[name]
        known = set(cell.nets())
        for net in table:
            if net in RAILS:
                raise SleepError(f"{path}: {name}.{net} is a rail and takes no level")
            if net in cell.ports:
                raise SleepError(f"{path}: {name}.{net} is a port of {name}, "
                                 f"its level comes from the net it is connected to")
            if net not in known:
                raise SleepError(f"{path}: {name}.{net} is not a net of cell {name}")


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    path:   tuple
    cell:   str
    model:  str
    params: tuple
    nets:   tuple
    levels: tuple

    @property
    def name(self):
        return ".".join(self.path)

    @property
    def label(self):
        return "_".join(self.path)


@dataclass(frozen=True)
class Net:
    name:  str
    cell:  str
    level: str


def flatten(cells, states, path=STATES):
    """Devices of the sleep netlist and the levels of its nets."""
    cells = {**cells, TOP: top_cell()}
    check_states(states, cells, path)
    devices, nets = [], {}

    def visit(cell, prefix, bound, stack):
        table = states.get(cell.name, {})

        def resolve(net):
            if net in bound:
                return bound[net]
            if net in RAILS:
                return net, net
            if net not in table:
                raise SleepError(f"{path}: net {net} of cell {cell.name} has no sleep level "
                                 f"(at {'.'.join(prefix) or 'the top level'})")
            name = ".".join(prefix + (net,))
            nets[name] = Net(name, cell.name, table[net])
            return name, table[net]

        for part in cell.instances:
            connected = tuple(resolve(net) for net in part.nets)
            if part.model in PORTS:
                if len(connected) != len(PORTS[part.model]):
                    raise SleepError(f"cell {cell.name}: {part.name} has {len(connected)} "
                                     f"terminals, {part.model} has {len(PORTS[part.model])}")
                devices.append(Device(prefix + (part.name,), cell.name, part.model,
                                      part.params, tuple(net for net, _ in connected),
                                      tuple(level for _, level in connected)))
            elif part.model in cells:
                child = cells[part.model]
                if child.name in stack:
                    raise SleepError(f"cell {child.name} instantiates itself")
                if len(connected) != len(child.ports):
                    raise SleepError(f"cell {cell.name}: {part.name} has {len(connected)} "
                                     f"nets, {child.name} has {len(child.ports)} ports")
                visit(child, prefix + (part.name,), dict(zip(child.ports, connected)),
                      stack + (child.name,))
            else:
                raise SleepError(f"cell {cell.name}: {part.name} is a {part.model}, "
                                 f"which has no entry in the sleep budget")

    visit(cells[TOP], (), {}, (TOP,))

    labels = {}
    for device in devices:
        if device.label in labels:
            raise SleepError(f"devices {labels[device.label]} and {device.name} "
                             f"share the source name {device.label}")
        labels[device.label] = device.name
    return devices, nets


def volts(level, supply):
    return supply if level == "vdd" else 0.0


def check_supply(supply):
    if isinstance(supply, bool) or not isinstance(supply, (int, float)) \
            or not math.isfinite(supply) or supply <= 0:
        raise SleepError(f"supply must be a positive number of V, not {supply!r}")
    return float(supply)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def header(title, corner, supply, kit):
    return [
        f"* {title} at {corner.name}, {corner.temp:g} C and {supply:g} V",
        *kit.corner_lines(corner.process, corner.res, corner.cap),
        f".temp {corner.temp:g}",
        "",
    ]


def source(device, port):
    return f"v_{device.label}_{port}"


def supplied(device):
    """Sources of the terminals that are held at vdd."""
    return [source(device, port)
            for port, level in zip(PORTS[device.model], device.levels) if level == "vdd"]


def device_deck(devices, corner, supply, kit):
    lines = header("sleep budget, every device alone", corner, supply, kit)
    for device in devices:
        nodes = [f"{device.label}_{port}" for port in PORTS[device.model]]
        lines.append(f"{device.label}  {'  '.join(nodes)}  {device.model}  "
                     f"{'  '.join(device.params)}")
        for port, node, level in zip(PORTS[device.model], nodes, device.levels):
            lines.append(f"{source(device, port)}  {node}  0  {volts(level, supply):g}")
    figures = [f"i({name})" for device in devices for name in supplied(device)]
    lines += ["", ".control", "op", *(f"print {figure}" for figure in figures),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", figures


def whole_deck(texts, nets, corner, supply, kit):
    lines = header("sleep operating point, whole schematic", corner, supply, kit)
    lines += [*texts.values(),
              f"vdd  vdd  0  {supply:g}",
              "vss  vss  0  0",
              *(f"v{enable}  {enable}  0  0" for enable in ENABLES),
              *TOP_LINES]
    figures = ["sleep_current", *(f"v({net})" for net in nets)]
    lines += ["", ".control", "op", "let sleep_current = -i(vdd)",
              *(f"print {figure}" for figure in figures), ".endc", ".end"]
    return "\n".join(lines) + "\n", figures


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Draw:
    device:  str
    model:   str
    current: float


@dataclass(frozen=True)
class Result:
    corner:   str
    supply:   float
    temp:     float
    draws:    tuple
    whole:    float
    voltages: dict
    nets:     dict

    @property
    def total(self):
        return math.fsum(draw.current for draw in self.draws)

    @property
    def ratio(self):
        return ratio(self.total, self.whole)

    @property
    def agrees(self):
        return agrees(self.total, self.whole)


def sleep_corner(name, limits=tables.LIMITS, temp=TEMP):
    try:
        found = tables.corners(limits)
    except tables.TableError as error:
        raise SleepError(str(error)) from None
    for corner in found:
        if corner.name == name:
            return dataclasses.replace(corner, temp=float(temp))
    known = ", ".join(corner.name for corner in found)
    raise SleepError(f"{limits}: no corner {name!r}, known are {known}")


def run(deck, figures, folder, kit):
    try:
        return spice.run(deck, folder, figures, kit)
    except spice.SpiceError as error:
        raise SleepError(str(error)) from None


def device_draws(devices, corner, supply, folder, kit):
    deck, figures = device_deck(devices, corner, supply, kit)
    found = run(deck, figures, spice.run_folder(folder, f"{corner.name}_{supply:g}_devices"),
                kit)

    # ngspice counts a source current from its plus node through the source,
    # so the current a device draws from vdd is the negative of the sum.
    return tuple(Draw(device.name, device.model,
                      -math.fsum(found[f"i({name})"] for name in supplied(device)))
                 for device in devices)


def whole_schematic(texts, nets, corner, supply, folder, kit):
    deck, figures = whole_deck(texts, nets, corner, supply, kit)
    found = run(deck, figures, spice.run_folder(folder, f"{corner.name}_{supply:g}_whole"),
                kit)
    return found["sleep_current"], {net: found[f"v({net})"] for net in nets}


def sleep_budget(design, corner, supply=SUPPLY, states=STATES, folder=FOLDER, kit=None,
                 source="the design file"):
    supply = check_supply(supply)
    kit = find_kit() if kit is None else kit
    texts = netlist.cells(design, source)
    devices, nets = flatten(parse_cells(texts), load_states(states), states)
    draws = device_draws(devices, corner, supply, Path(folder), kit)
    whole, voltages = whole_schematic(texts, nets, corner, supply, Path(folder), kit)
    return Result(corner.name, supply, corner.temp, draws, whole, voltages, nets)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def positive_current(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise SleepError(f"{name} must be a positive current, not {value!r}")
    return value


def ratio(total, whole):
    positive_current("budget", total)
    positive_current("whole-schematic current", whole)
    return total / whole


def agrees(total, whole, factor=FACTOR):
    """True when the budget lies within 1/factor to factor of the whole schematic."""
    if not factor > 1:
        raise ValueError(f"factor must be above 1, not {factor!r}")
    return 1 / factor <= ratio(total, whole) <= factor


def largest(draws, count=SHOWN):
    draws = list(draws)
    if not draws:
        raise SleepError("no device draws to choose from")
    return sorted(draws, key=lambda draw: draw.current, reverse=True)[:count]


def by_instance(draws):
    """Sum of the draws under each top-level instance, largest first."""
    sums = {}
    for draw in draws:
        top = draw.device.split(".")[0]
        sums[top] = sums.get(top, 0.0) + draw.current
    if not sums:
        raise SleepError("no device draws to sum")
    return sorted(sums.items(), key=lambda pair: pair[1], reverse=True)


def misplaced(nets, voltages, supply):
    """Nets that sit nearer the other rail than their declared one."""
    return [net for name, net in nets.items()
            if abs(voltages[name] - volts(net.level, supply)) > supply / 2]


def rail_distance(voltage, supply):
    return min(abs(voltage), abs(supply - voltage))


def off_rail(nets, voltages, supply, margin=MARGIN):
    """Nets farther than margin from both rails, farthest first, as (net, volts)."""
    supply = check_supply(supply)
    found = []
    for name, net in nets.items():
        voltage = voltages.get(name)
        if isinstance(voltage, bool) or not isinstance(voltage, (int, float)) \
                or not math.isfinite(voltage):
            raise SleepError(f"net {name} has no usable voltage, {voltage!r}")
        if rail_distance(voltage, supply) > margin:
            found.append((net, voltage))
    return sorted(found, key=lambda pair: rail_distance(pair[1], supply), reverse=True)


# ----------------------------------------------------------------------------
# Sleep row of the limits
# ----------------------------------------------------------------------------

def sleep_limit(limits=tables.LIMITS, name=SLEEP):
    """Maximum of the sleep row of the limits file, in A."""
    rows = read_toml(limits, SleepError, "limits file").get("spec")
    if not isinstance(rows, list):
        raise SleepError(f"{limits}: no [[spec]] rows")
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name]
    if len(found) != 1:
        raise SleepError(f"{limits}: {len(found)} spec rows named {name}, one is needed")
    row = found[0]
    if row.get("unit") != "nA":
        raise SleepError(f"{limits}: spec {name} is in {row.get('unit')!r}, not nA")
    limit = row.get("max")
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) \
            or not math.isfinite(limit) or limit <= 0:
        raise SleepError(f"{limits}: spec {name} has max {limit!r}, "
                         f"not a positive number of nA")
    return limit * 1e-9


def under_limit(current, limit):
    positive_current("sleep current", current)
    positive_current("sleep row", limit)
    return current <= limit


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def report(result, design_name, count=SHOWN):
    lines = [
        f"sleep budget: {design_name} at {result.corner}, {result.temp:g} C and "
        f"{result.supply:g} V, {len(result.draws)} devices",
        "",
        f"{'device':28s} {'model':14s} {'current':>10s}",
    ]
    for draw in largest(result.draws, count):
        lines.append(f"{draw.device:28s} {draw.model:14s} {draw.current * 1e9:7.3f} nA")
    lines.append("")
    for top, current in by_instance(result.draws):
        lines.append(f"{top:28s} {'instance':14s} {current * 1e9:7.3f} nA  "
                     f"{current / result.total:6.1%}")
    lines += [
        "",
        f"{'sum of devices':43s} {result.total * 1e9:7.3f} nA",
        f"{'whole schematic':43s} {result.whole * 1e9:7.3f} nA",
        f"{'ratio':43s} {result.ratio:7.3f}    "
        f"(limits {1 / FACTOR:.3g} to {FACTOR:g})",
    ]
    return "\n".join(lines)


def supply_volts(text):
    try:
        return check_supply(float(text))
    except (ValueError, SleepError):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive supply in V") from None


def whole_number(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} must be 1 or more")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python -m titrate.sleep_budget",
                                  description="sleep current summed over isolated devices "
                                              "against the whole schematic")
    top.add_argument("design", help="design file, such as designs/wakeup_40mhz.sized.toml")
    top.add_argument("--corner", default="tt", help="corner name of the limits file")
    top.add_argument("--supply", type=supply_volts, default=SUPPLY, help="supply in V")
    top.add_argument("--temp", type=float, default=TEMP, help="temperature in C")
    top.add_argument("--states", default=str(STATES), help="declared sleep levels")
    top.add_argument("--limits", default=str(tables.LIMITS),
                     help="limits file that lists the corners")
    top.add_argument("--folder", default=str(FOLDER), help="folder of the runs")
    top.add_argument("--top", type=whole_number, default=SHOWN, help="contributors shown")
    return top


def problems(result, limit):
    found = []
    if not under_limit(result.whole, limit):
        found.append(f"whole schematic draws {result.whole * 1e9:.3f} nA, over the "
                     f"sleep row of {limit * 1e9:g} nA")
    if not result.agrees:
        found.append(f"budget is {result.ratio:.3f} times the whole schematic, "
                     f"outside {1 / FACTOR:.3g} to {FACTOR:g}")
    for net in misplaced(result.nets, result.voltages, result.supply):
        found.append(f"{net.name} of cell {net.cell} is declared at {net.level} and sits "
                     f"at {result.voltages[net.name]:.3f} V")
    return found


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        design = netlist.load_design(arguments.design)
        corner = sleep_corner(arguments.corner, arguments.limits, arguments.temp)
        limit  = sleep_limit(arguments.limits)
        result = sleep_budget(design, corner, arguments.supply, arguments.states,
                              arguments.folder, source=Path(arguments.design).name)
    except (SleepError, netlist.NetlistError, KitError) as error:
        print(f"sleep budget: {error}", file=sys.stderr)
        return 1

    print(report(result, arguments.design, arguments.top))
    found = problems(result, limit)
    for problem in found:
        print(f"sleep budget: {problem}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
