# ============================================================================
# sizer.py    least supply current subject to the specification
# ============================================================================

import copy
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize

from titrate import mismatch, netlist, oscillation, sleep_budget, stage_tables, tables, target
from titrate.files import read_toml
from titrate.kit import find_kit

DRIFT_MAX      = 5.0         # %, margin to the 8 % row
TT_WINDOW      = 0.10        # freq_typ, 36 to 44 MHz for 40 MHz
CORNER_WINDOW  = 0.30        # freq_corners, 28 to 52 MHz for 40 MHz
SUPPLY_MAX     = 80e-6       # supply row
HEADROOM_MIN   = 0.05        # V, starving devices at ss, -40 C and the lowest supply
EDGE_AIM       = 0.5e-9      # half the 1 ns edge row, for the output route
BIAS_START     = 0.15e-6     # bias_ok after bias_en, bias_core tests
READY_EDGES    = 18          # 16 counted edges and the two-flop synchroniser
SPREAD_MAX     = 2.2         # %, sigma over mean at tt, margin to the 3 % stretch row
MARGIN         = 0.01        # kept inside every window
TOLERANCE      = 1e-4        # relative, of a row met at its bound

# Kept inside every row by the optimiser, relative, because the sizes on the
# drawing grid moved the 40 MHz design's drift at ss_cold by 0.5 % of itself.
# The edge row is left out, because the driver is sized on its own before.
ROUNDING       = 0.01

# Route of each stage's internal nodes from its bank, at most 5 um of
# Metal1 at its least width (M1.a), costed by the kit's extraction rules
ROUTE_LENGTH   = 5.0         # um
ROUTE_WIDTH    = 0.16        # um
EXTRACT        = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"

# A plan is the unit lengths of the nmos and the pmos, those of a plan of
# the stage tables, and the bias's units over each stage's. Two units a
# stage load the internal nodes least, and more units in the reference
# diode and the mirrors lower the spread at the cost of their current.
MULTIPLES      = (1, 2, 3)
PLANS          = tuple((*lengths, multiple) for multiple in MULTIPLES
                       for lengths in stage_tables.PLANS)
SQUARE         = dict(stage_tables.SQUARE)     # uA per square

# Loop device of the chosen bias (L = 2 um), um per uA of starving current
LOOP_WIDTH     = 0.25        # um of loop device (L = 2 um) per uA of I_ref

# Sleep model at ff, 27 C and 1.32 V from titrate sleep-budget on the bias
# study's design (1 um inverter nmos): the three inverter nmos that are on
# draw 1.36 nA each by gate tunnelling and the two that are off leak 1.19 nA
# each, and the rest of the macro (bias generator, ring and clock gate) draws
# 10.3 nA, the whole schematic's 16.74 nA less those five. Of the rest, the
# 2/4 output driver draws 2.0 nA (the off pmos leaks 0.378 nA per um and the
# on nmos tunnels 0.243 nA per um), so the driver is counted by its width.
# The nmos mirror input sits with vdd across it and leaks by its width and
# length, 0.768 nA as a 0.5/1 device in the rest, and as units 1.19 nA per
# um at 2 um and 0.82 nA per um at 3 um (the 40 MHz design, titrate
# sleep-budget, with units of both lengths).
SLEEP_RING     = 3 * 1.36e-9 + 2 * 1.19e-9     # A per um of inverter nmos width
SLEEP_DRIVER   = 2 * 0.378e-9 + 0.243e-9       # A per um of output nmos width
SLEEP_MIRROR   = {2.0: 1.19e-9, 3.0: 0.82e-9}  # A per um of the mirror input, by length
SLEEP_REST     = 10.3e-9 - 2.0 * SLEEP_DRIVER - 0.768e-9

# The whole schematic drew 12.19 nA at 1.2 V against 15.63 nA at 1.32 V
# (ff, 27 C), so the model is scaled between those two supplies and held at
# the 1.2 V figure below them, which overstates it there.
SLEEP_SUPPLIES = (1.2, 1.32)
SLEEP_SCALES   = (12.19 / 15.63, 1.0)
SLEEP_CORNER   = "ff_cold"                     # ff, at 27 C by sleep_budget.TEMP

# Supply charge a period beyond the five nodes and the bias branches, mostly
# crowbar in the tap buffer's first NAND on the slow tap, from the bias
# study's summed run against this model at tt, sf, fs and ff_cold (70 to
# 87 fC, 22 fC at ss_cold and 206 fC at ff_hot, where leakage adds).
EXTRA_CHARGE   = 75e-15

# Target fields and the rows that read them. A field that no row reads is
# refused, so that a new field cannot be ignored.
READS = {
    "frequency":  ("freq_typ", "freq_corners"),
    "load":       ("edge", "supply"),
    "supply":     ("freq_typ", "drift", "supply"),
    "supply_min": ("freq_corners", "drift", "headroom", "ready"),
    "supply_max": ("freq_corners", "drift", "supply", "sleep"),
    "startup":    ("ready",),
    "sleep":      ("sleep",),
}

VARIABLES = ("current_ua", "width", "plate", "ratio")
# R_bias / R_vt stays at 1, the ratio of the bias study. At 1.25 the loop of
# the 40 MHz design oscillated at ff, -40 C and 1.32 V in the ngspice check,
# and the bias core scaled to 2.5 uA oscillated at tt, so the starving
# current stays at 4 uA or more.
BOUNDS    = {"current_ua": (4.0, 40.0), "width": (0.3, 8.0), "plate": (1.2, 6.0),
             "ratio": (1.0, 1.0)}

# The bias core is scaled as a whole from the starting sizes, which the bias
# study ran at every corner and supply at the starting current, so that
# every current density and ratio inside it holds. A device that would fall
# under the minimum width is made longer instead, and the widest may be
# no wider than the device tables' widest (the row bias width). The
# reference diode and both mirror devices are units of the banks instead.
MIN_WIDTH    = 0.15
SCALED       = ("loop_nmos", "follower", "loop_pmos", "sum_pmos", "ok_source", "ok_sink")
STARTING     = Path(__file__).with_name("starting_sizes.toml")
SECTIONS     = ("ring_stage", "logic", "driver", "bias")


class SizerError(Exception):
    pass


# ----------------------------------------------------------------------------
# Starting sizes
# ----------------------------------------------------------------------------

def starting_sizes(path=STARTING):
    """The package's design without a target, from which every target is sized."""
    design = read_toml(path, SizerError, "starting sizes")
    for name in design:
        if name != "sizing":
            raise SizerError(f"{path}: [{name}] is not a table of the starting sizes")
    check_sections(design, path)
    stage = design["sizing"]["ring_stage"]
    current, wiring = stage.get("starve_current_ua"), stage.get("wiring_ff")
    if not number(current) or current <= 0:
        raise SizerError(f"{path}: sizing.ring_stage.starve_current_ua must be a number of uA "
                         f"above zero")
    if not number(wiring) or wiring < 0:
        raise SizerError(f"{path}: sizing.ring_stage.wiring_ff must be a number of fF at or "
                         f"above zero")
    return design


def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) \
        and math.isfinite(value)


def start_values(design):
    """The optimiser's variables at the starting sizes."""
    stage, bias = design["sizing"]["ring_stage"], design["sizing"]["bias"]
    return {"current_ua": stage["starve_current_ua"], "width": stage["inv_nmos"]["w"],
            "plate": stage["timing_cap"]["w"],
            "ratio": squares(bias["r_bias"]) / squares(bias["r_vt"])}


def check_sections(design, path):
    sizing = design.get("sizing")
    for section in SECTIONS:
        if not isinstance(sizing, dict) or not isinstance(sizing.get(section), dict):
            raise SizerError(f"{path}: no [sizing.{section}] section")
    try:
        netlist.stage_sizes(design, str(path))
        netlist.logic_sizes(design, str(path))
        netlist.section_sizes(design, "driver", netlist.DRIVER_DEVICES, str(path))
        netlist.bias_sizes(design, str(path))
    except netlist.NetlistError as error:
        raise SizerError(str(error)) from None


def target_only(path):
    """The [target] table of a target file that holds nothing else."""
    found = read_toml(path, SizerError, "target file")
    for name in found:
        if name != "target":
            raise SizerError(f"{path}: [{name}]: a target file holds the [target] table "
                             f"alone, the sizer starts from its own sizes")
    return found["target"]


# ----------------------------------------------------------------------------
# Bias model
# ----------------------------------------------------------------------------

def gate_voltage(table, width, length, current, drain=None):
    """VGS of a device carrying current, diode-connected unless drain is given."""
    def error(vgs):
        vds = min(vgs, table.vds[-1]) if drain is None else drain
        return table.current(width, length, vgs, vds) - current
    try:
        return brentq(error, 0.02, 1.3, xtol=1e-6)
    except ValueError:
        raise SizerError(f"no gate voltage carries {current * 1e6:.3g} uA in "
                         f"{width:g}/{length:g}") from None


@dataclass(frozen=True)
class Bias:
    squares_bias: float
    squares_vt:   float
    diode:        tuple      # w and l of one diode unit, um
    units:        int        # diode units
    loop:         float      # um, L = 2 um

    def currents(self, nmos, sheet, supply):
        """Reference and loop current."""
        reference, loop, _ = self.operating(nmos, sheet, supply)
        return reference, loop

    def operating(self, nmos, sheet, supply):
        """Reference and loop current, and V_GS0 of the reference diode."""
        r_bias, r_vt = sheet * self.squares_bias, sheet * self.squares_vt

        # V_GS1 of the loop device across R_vt, then V_GS0 of the diode
        def loop_error(vgs):
            return nmos.current(self.loop, 2.0, vgs, 0.6) - vgs / r_vt
        try:
            vgs1 = brentq(loop_error, 0.02, 1.3, xtol=1e-7)
        except ValueError:
            raise SizerError(f"no loop current with R_vt of {r_vt / 1e3:.3g} kohm") from None
        loop = vgs1 / r_vt

        def diode_error(vgs):
            return (self.units * nmos.current(*self.diode, vgs, vgs)
                    - (supply - vgs) / r_bias - loop)
        try:
            vgs0 = brentq(diode_error, 0.02, min(supply, 1.3) - 1e-3, xtol=1e-7)
        except ValueError:
            raise SizerError(f"no reference current with R_bias of {r_bias / 1e3:.3g} kohm") \
                from None
        return (supply - vgs0) / r_bias + loop, loop, vgs0


def bias_for(current_ua, ratio, nmos_tt, sheet_tt, supply, units):
    """Squares of R_bias and R_vt that give current_ua at tt and the typical supply."""
    current = current_ua * 1e-6
    loop = LOOP_WIDTH * current_ua

    def error(squares_vt):
        bias = Bias(ratio * squares_vt, squares_vt, units.nmos, units.diode, loop)
        return bias.currents(nmos_tt, sheet_tt, supply)[0] - current
    try:
        estimate = supply / (current * sheet_tt)
        squares = brentq(error, 0.4 * estimate, 3.0 * estimate, xtol=1e-3)
    except ValueError:
        raise SizerError(f"no resistor gives {current_ua:.3g} uA at ratio {ratio:.3g}") from None
    return Bias(ratio * squares, squares, units.nmos, units.diode, loop)


# ----------------------------------------------------------------------------
# Mirror units
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Units:
    nmos:        tuple                      # w and l of one nmos unit, um
    pmos:        tuple                      # w and l of one pmos unit, um
    stage_nmos:  int = stage_tables.UNITS   # units of each stage's starving nmos
    stage_pmos:  int = stage_tables.UNITS
    diode:       int = stage_tables.UNITS
    mirror_nmos: int = stage_tables.UNITS
    mirror_pmos: int = stage_tables.UNITS

    @property
    def down(self):
        """A stage's pull-down current over the reference."""
        return self.stage_nmos / self.diode

    @property
    def up(self):
        """A stage's pull-up current over the reference."""
        return self.mirror_nmos / self.diode * self.stage_pmos / self.mirror_pmos

    @property
    def stage(self):
        """A stage's current over the reference, the harmonic mean of both edges'."""
        return 2 / (1 / self.down + 1 / self.up)

    @property
    def lengths(self):
        return (self.nmos[1], self.pmos[1])

    def area(self):
        """Gate area of the bias's units and the five stages', um2."""
        nmos = self.nmos[0] * self.nmos[1] * (self.diode + self.mirror_nmos + 5 * self.stage_nmos)
        pmos = self.pmos[0] * self.pmos[1] * (self.mirror_pmos + 5 * self.stage_pmos)
        return nmos + pmos


def plan_units(current_ua, plan):
    """Units of the family for a stage current of current_ua and a plan."""
    count = stage_tables.UNITS
    widths = [current_ua * length / (SQUARE[kind] * count)
              for kind, length in zip(("nmos", "pmos"), plan[:2])]
    bias = count * plan[2]
    return Units((widths[0], plan[0]), (widths[1], plan[1]), count, count, bias, bias, bias)


def rounded_units(units):
    return Units((grid(units.nmos[0]), units.nmos[1]), (grid(units.pmos[0]), units.pmos[1]),
                 units.stage_nmos, units.stage_pmos, units.diode, units.mirror_nmos,
                 units.mirror_pmos)


def design_units(design, path="design"):
    """Units of a design file."""
    try:
        shared = netlist.unit_sizes(design, path)
    except netlist.NetlistError as error:
        raise SizerError(str(error)) from None
    stage, bias = design["sizing"]["ring_stage"], design["sizing"]["bias"]
    return Units(shared["nmos"], shared["pmos"], stage["starve_nmos"]["units"],
                 stage["starve_pmos"]["units"], bias["diode"]["units"],
                 bias["mirror_nmos"]["units"], bias["mirror_pmos"]["units"])


def plans(current_ua, candidates=PLANS):
    """Plans whose units lie inside the device tables, the fewest bias units and then the
    least gate area first."""
    found = []
    for plan in candidates:
        units = plan_units(current_ua, plan)
        if all(tables.WIDTHS[0] <= width <= tables.WIDTHS[-1]
               for width in (units.nmos[0], units.pmos[0])):
            found.append((plan[2], units.area(), plan))
    return [plan for _, _, plan in sorted(found)]


# ----------------------------------------------------------------------------
# Internal node
# ----------------------------------------------------------------------------

def extraction_figures(path):
    """Metal1 area (aF/um2) and edge (aF/um) capacitance to the substrate, typical style.

    The rules hold a block for each extraction variant, and the typical one is
    the default style (), which is read alone.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise SizerError(f"{path}: extraction rules of the kit not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SizerError(f"{path}: cannot be read ({error})") from None
    found, microns, typical = {}, False, True
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words == ["units", "microns"]:
            microns = True
        if words[:1] == ["variants"]:
            names = "".join(words[1:]).split(",")
            typical = "()" in names or "*" in names
            continue
        if not typical or words[:1] not in (["defaultareacap"], ["defaultperimeter"]) \
                or words[1:3] != ["allm1", "metal1"]:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            value = float(words[3])
        except ValueError:
            raise SizerError(f"{path}: line {number} {line.strip()!r} cannot be read") \
                from None
        if not math.isfinite(value) or value <= 0:
            raise SizerError(f"{path}: line {number}: {words[0]} of metal1 must be a number "
                             f"above zero")
        if words[0] in found:
            raise SizerError(f"{path}: line {number}: {words[0]} of metal1 is given twice")
        found[words[0]] = value
    if not microns:
        raise SizerError(f"{path}: no line 'units microns', the capacitances' unit is unknown")
    for name in ("defaultareacap", "defaultperimeter"):
        if name not in found:
            raise SizerError(f"{path}: no {name} line for metal1")
    return found["defaultareacap"], found["defaultperimeter"]


def route_capacitance(path=None, length=ROUTE_LENGTH, width=ROUTE_WIDTH):
    """Capacitance (F) of the internal node's route, both edges and the area."""
    path = find_kit().root / EXTRACT if path is None else path
    area, edge = extraction_figures(path)
    return length * (width * area + 2 * edge) * 1e-18


# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

def supplies_of(record, path):
    """Lowest, typical and highest supply, refused outside the stage tables."""
    low, high = stage_tables.SUPPLIES[0], stage_tables.SUPPLIES[-1]
    for name in ("supply_min", "supply", "supply_max"):
        value = getattr(record, name)
        if not low - 1e-9 <= value <= high + 1e-9:
            raise SizerError(f"{path}: target.{name}: {value:g} V lies outside {low:g} to "
                             f"{high:g} V, the supplies of the stage and device tables")
    return record.supply_min, record.supply, record.supply_max


def stage_figures(stage, corner, supply, density, plan=stage_tables.PLANS[0]):
    """Stage figures interpolated in supply between the table's own supplies."""
    grid = stage_tables.SUPPLIES
    if not grid[0] - 1e-9 <= supply <= grid[-1] + 1e-9:
        raise SizerError(f"supply {supply:g} V lies outside the stage tables, {grid[0]:g} to "
                         f"{grid[-1]:g} V")
    upper = min(max(1, int(np.searchsorted(grid, supply))), len(grid) - 1)
    lower = upper - 1
    share = (supply - grid[lower]) / (grid[upper] - grid[lower])
    below = stage.figures(corner, grid[lower], density, plan)
    above = stage.figures(corner, grid[upper], density, plan)
    return tuple((1 - share) * a + share * b for a, b in zip(below, above))


def sleep_scale(supply):
    return float(np.interp(supply, SLEEP_SUPPLIES, SLEEP_SCALES))


# ----------------------------------------------------------------------------
# Output driver
# ----------------------------------------------------------------------------

# The driver keeps the clock gate's ratios: the pmos twice the nmos and the
# output stage four times the pre-driver. The edge is the 10 to 90 % time of
# the output node for a step at its input, plus half the pre-driver's own
# edge for the ramp that the output stage really sees.
DRIVER_RATIO = 2.0
FANOUT       = 4.0

# A 0.15 um pre-driver nmos came out 0.2 um wide in the clock gate's layout
# and failed LVS and DRC there, so no driver device is narrower than 0.3 um,
# the width of the ring's reset devices.
DRIVER_MIN   = 0.3
DRIVER_MAX   = 10.0                # um, the widest output pmos
DRIVER_L     = 0.13
RAMP_SHARE   = 0.5


def driver_sizes(out_nmos):
    pre = max(out_nmos / FANOUT, DRIVER_MIN)
    return {
        "pre_nmos": {"w": grid(pre), "l": DRIVER_L},
        "pre_pmos": {"w": grid(DRIVER_RATIO * pre), "l": DRIVER_L},
        "out_nmos": {"w": grid(out_nmos), "l": DRIVER_L},
        "out_pmos": {"w": grid(DRIVER_RATIO * out_nmos), "l": DRIVER_L},
    }


def step_edge(table, width, length, cap, supply, points=41):
    """10 to 90 % time of a node of cap driven by one device with its gate at the rail."""
    volts = np.linspace(0.1 * supply, 0.9 * supply, points)
    current = np.array([table.current(width, length, supply, vds) for vds in volts])
    if np.any(current <= 0):
        raise SizerError(f"the driver device {width:g}/{length:g} carries no current")
    return float(cap * np.trapezoid(1 / current, volts))


def node_capacitance(nmos, pmos, nmos_width, pmos_width, supply, gates=False):
    """Gate or drain capacitance of an nmos and pmos pair at mid-rail."""
    middle = supply / 2
    figure = "cgate_w" if gates else "cdrain_w"
    return math.fsum(width * getattr(table.lookup(width, DRIVER_L, middle, middle), figure)
                     for table, width in ((nmos, nmos_width), (pmos, pmos_width)))


def driver_edges(nmos, pmos, driver, load, supply):
    """Rise and fall of clk_out."""
    pre_n, pre_p = driver["pre_nmos"]["w"], driver["pre_pmos"]["w"]
    out_n, out_p = driver["out_nmos"]["w"], driver["out_pmos"]["w"]
    out_cap = load + node_capacitance(nmos, pmos, out_n, out_p, supply)
    pre_cap = (node_capacitance(nmos, pmos, out_n, out_p, supply, gates=True)
               + node_capacitance(nmos, pmos, pre_n, pre_p, supply))
    pre_rise = step_edge(pmos, pre_p, DRIVER_L, pre_cap, supply)
    pre_fall = step_edge(nmos, pre_n, DRIVER_L, pre_cap, supply)
    rise = step_edge(pmos, out_p, DRIVER_L, out_cap, supply) + RAMP_SHARE * pre_fall
    fall = step_edge(nmos, out_n, DRIVER_L, out_cap, supply) + RAMP_SHARE * pre_rise
    return rise, fall


def gate_charge(nmos, pmos, driver, logic, load, supply):
    """Charge a period drawn by the clock gate, its driver and the load."""
    switched = (load
                + node_capacitance(nmos, pmos, driver["out_nmos"]["w"],
                                   driver["out_pmos"]["w"], supply)
                + node_capacitance(nmos, pmos, driver["out_nmos"]["w"],
                                   driver["out_pmos"]["w"], supply, gates=True)
                + node_capacitance(nmos, pmos, driver["pre_nmos"]["w"],
                                   driver["pre_pmos"]["w"], supply)
                + node_capacitance(nmos, pmos, driver["pre_nmos"]["w"],
                                   driver["pre_pmos"]["w"], supply, gates=True))

    # clk_ring, clk_b, nd and an switch every period, with five logic gates
    # of each type and three or four logic drains on them
    pair = (nmos, pmos, logic["nmos"]["w"], logic["pmos"]["w"], supply)
    switched += 5 * node_capacitance(*pair, gates=True) + 3.5 * node_capacitance(*pair)
    return switched * supply


def size_driver(nmos, pmos, load, supplies, corners):
    """Least output nmos width whose slowest edge meets EDGE_AIM."""
    def slowest(out_nmos):
        driver = driver_sizes(out_nmos)
        return max(max(driver_edges(nmos[corner.name], pmos[corner.name], driver, load,
                                    supply))
                   for corner in corners for supply in supplies)

    if slowest(DRIVER_MIN) <= EDGE_AIM:
        return driver_sizes(DRIVER_MIN)
    if slowest(DRIVER_MAX / DRIVER_RATIO) > EDGE_AIM:
        raise SizerError(f"target.load: {load * 1e15:g} fF needs an output pmos wider than "
                         f"{DRIVER_MAX:g} um for an edge of {EDGE_AIM * 1e9:g} ns")
    width = brentq(lambda value: slowest(value) - EDGE_AIM, DRIVER_MIN,
                   DRIVER_MAX / DRIVER_RATIO, xtol=1e-3)
    return driver_sizes(width + 0.005)


# ----------------------------------------------------------------------------
# Ring model
# ----------------------------------------------------------------------------

@dataclass
class Prediction:
    sizes:     dict
    supplies:  tuple                                 # lowest, typical, highest
    frequency: dict = field(default_factory=dict)    # (corner, supply) -> Hz
    supply:    dict = field(default_factory=dict)    # (corner, supply) -> A
    density:   dict = field(default_factory=dict)    # (corner, supply) -> uA/um
    edge:      dict = field(default_factory=dict)    # (corner, supply) -> s
    headroom:  float = math.nan
    sleep:     float = math.nan
    spread:    float = math.nan                      # %, at tt and the typical supply
    widest:    float = math.nan                      # um, the bias core's widest device

    @property
    def nominal(self):
        return self.supplies[1]

    def typical(self):
        return self.frequency[("tt", self.nominal)]

    def drift(self, corner):
        centre = self.frequency[(corner, self.nominal)]
        changes = [100 * (self.frequency[(corner, supply)] / centre - 1)
                   for supply in (self.supplies[0], self.supplies[2])]
        return max(changes, key=abs)

    def ready(self):
        return BIAS_START + READY_EDGES / min(self.frequency.values())


class Model:
    def __init__(self, design, stage, limits=tables.LIMITS, folder=tables.FOLDER,
                 wiring=None, record=None, driver=None, path="design", route=None,
                 sensitivity=None):
        self.design = design
        self.stage = stage
        self.sensitivity = sensitivity
        self.record = target.check(design.get("target"), path) if record is None else record
        self.supplies = supplies_of(self.record, path)
        self.nominal = self.supplies[1]
        self.corners = tables.corners(limits)
        self.nmos = {c.name: tables.load(c, "nmos", folder) for c in self.corners}
        self.pmos = {c.name: tables.load(c, "pmos", folder) for c in self.corners}
        sizes = design["sizing"]["ring_stage"]
        self.wiring = sizes["wiring_ff"] * 1e-15 if wiring is None else wiring
        self.route = route_capacitance() if route is None else route
        self.lengths = (sizes["inv_nmos"]["l"], sizes["inv_pmos"]["l"])
        self.logic = design["sizing"]["logic"]
        self.driver = (size_driver(self.nmos, self.pmos, self.record.load, self.supplies,
                                   self.corners) if driver is None else driver)

        # The driver does not depend on the optimiser's variables
        self.edges, self.gate = {}, {}
        for corner in self.corners:
            nmos, pmos = self.nmos[corner.name], self.pmos[corner.name]
            for supply in self.supplies:
                self.edges[(corner.name, supply)] = max(driver_edges(
                    nmos, pmos, self.driver, self.record.load, supply))
                self.gate[(corner.name, supply)] = gate_charge(
                    nmos, pmos, self.driver, self.logic, self.record.load, supply)

    def predict(self, current_ua, width, plate, ratio, bias=None, units=None, plan=PLANS[0],
                design=None, spread=True):
        """Every row's figure for a stage current of current_ua."""
        tt = self.corners[0]
        units = plan_units(current_ua, plan) if units is None else units
        if bias is None:
            bias = bias_for(current_ua / units.stage, ratio, self.nmos[tt.name],
                            self.stage.sheet[tt.name], self.nominal, units)
        result = Prediction({"current_ua": current_ua, "width": width, "plate": plate,
                             "ratio": ratio, "bias": bias, "units": units, "plan": plan},
                            self.supplies)
        cap = stage_tables.CMIM * plate * plate
        for corner in self.corners:
            for supply in self.supplies:
                reference, loop = bias.currents(self.nmos[corner.name],
                                                self.stage.sheet[corner.name], supply)
                density = reference * units.stage * 1e6 / width

                # Outside the table the density rows bind, so the nearest edge
                # stands in while the optimiser moves back
                inside = min(max(density, stage_tables.DENSITIES[0]),
                             stage_tables.DENSITIES[-1])
                charge, swing, internal = stage_figures(self.stage, corner.name, supply, inside,
                                                        units.lengths)
                node = width * charge + swing * (cap + self.wiring) + internal * self.route
                down, up = reference * units.down, reference * units.up
                frequency = 1 / (5 * node * (1 / down + 1 / up))
                ring = 5 * node / swing * supply * frequency
                where = (corner.name, supply)
                result.frequency[where] = frequency
                result.density[where] = density
                result.edge[where] = self.edges[where]
                result.supply[where] = (ring + (EXTRA_CHARGE + self.gate[where]) * frequency
                                        + 2 * reference + 3 * loop)
        result.headroom = self.headroom(bias, width, units)
        if design is None:
            result.widest = widest(self.design, current_ua / units.stage)
        else:
            result.widest = max(design["sizing"]["bias"][name]["w"] for name in SCALED)
        result.sleep = (SLEEP_REST + width * SLEEP_RING
                        + self.driver["out_nmos"]["w"] * SLEEP_DRIVER
                        + mirror_leak(units)) * sleep_scale(self.supplies[2])
        if spread:
            if design is None:
                design = assemble(self, self.design, current_ua, width, plate, bias, units)
            reference, _ = bias.currents(self.nmos[tt.name], self.stage.sheet[tt.name],
                                         self.nominal)
            result.spread = self.spread(design, reference)
        return result

    def spread(self, design, reference):
        """Predicted sigma over mean of the frequency at tt and the typical supply, in %.

        The model's sensitivity is the one measured on a sized design, or the
        stage model's where none is set.
        """
        tt = self.corners[0]
        try:
            found = mismatch.predict(design, self.nmos[tt.name], self.pmos[tt.name], tt,
                                     self.nominal, reference, self.sensitivity)
        except mismatch.MismatchError as error:
            raise SizerError(f"spread: {error}") from None
        return found.sigma_pct

    def headroom(self, bias, width, units):
        # Starving nmos at ss, -40 C and the lowest supply when its stage
        # output crosses mid-rail with the input at the rail
        corner = next(c for c in self.corners if c.process == "ss" and c.temp < 0)
        nmos = self.nmos[corner.name]
        low = self.supplies[0]
        reference, _ = bias.currents(nmos, self.stage.sheet[corner.name], low)
        pull = reference * units.down
        middle = low / 2

        def balance(vns):
            return nmos.current(width, self.lengths[0], low - vns, middle - vns, vns) - pull
        try:
            vns = brentq(balance, nmos.vds[0], min(middle - nmos.vds[0], nmos.vsb[-1]))
        except ValueError:
            return -1.0
        unit = units.nmos
        vgs = gate_voltage(nmos, *unit, reference / units.diode)
        saturated = nmos.current(*unit, vgs, 0.6)
        try:
            vdsat = brentq(lambda vds: nmos.current(*unit, vgs, vds) - 0.95 * saturated,
                           nmos.vds[0], 0.6)
        except ValueError:
            return -1.0
        return vns - vdsat


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:   str
    value:  float
    limit:  float
    upper:  bool = True

    @property
    def slack(self):
        """Positive while the row holds, in the row's own units."""
        return self.limit - self.value if self.upper else self.value - self.limit

    @property
    def holds(self):
        # The optimiser meets a bound to within its own tolerance
        return self.slack / abs(self.limit) >= -TOLERANCE


def mirror_leak(units):
    """Sleep current of the nmos mirror input's units at ff, 27 C and 1.32 V."""
    width, length = units.nmos
    if length not in SLEEP_MIRROR:
        raise SizerError(f"no sleep figure for a mirror unit {length:g} um long, the sleep "
                         f"model holds {', '.join(f'{value:g}' for value in SLEEP_MIRROR)} um")
    return units.mirror_nmos * width * SLEEP_MIRROR[length]


def widest(design, reference_ua):
    """Widest device of the bias core scaled to reference_ua from the starting sizes, um."""
    sizes = design["sizing"]["bias"]
    scale = reference_ua / design["sizing"]["ring_stage"]["starve_current_ua"]
    return max(sizes[name]["w"] * scale for name in SCALED)


def rows(prediction, record):
    found = []
    goal = record.frequency
    corners = sorted({corner for corner, _ in prediction.frequency})
    typical = prediction.typical()
    found.append(Row("freq_typ low", typical, goal * (1 - TT_WINDOW + MARGIN), upper=False))
    found.append(Row("freq_typ high", typical, goal * (1 + TT_WINDOW - MARGIN)))
    slowest = min(prediction.frequency.values())
    fastest = max(prediction.frequency.values())
    found.append(Row("freq_corners low", slowest, goal * (1 - CORNER_WINDOW + MARGIN),
                     upper=False))
    found.append(Row("freq_corners high", fastest, goal * (1 + CORNER_WINDOW - MARGIN)))
    for corner in corners:
        found.append(Row(f"drift {corner}", abs(prediction.drift(corner)), DRIFT_MAX))
    found.append(Row("supply", max(prediction.supply.values()), SUPPLY_MAX))
    found.append(Row("sleep", prediction.sleep, record.sleep * (1 - 5 * MARGIN)))
    found.append(Row("ready", prediction.ready(), record.startup))
    found.append(Row("edge", max(prediction.edge.values()), EDGE_AIM))
    found.append(Row("headroom", prediction.headroom, HEADROOM_MIN, upper=False))
    lowest = min(prediction.density.values())
    highest = max(prediction.density.values())
    found.append(Row("density low", lowest, stage_tables.DENSITIES[0], upper=False))
    found.append(Row("density high", highest, stage_tables.DENSITIES[-1]))
    found.append(Row("spread", prediction.spread, SPREAD_MAX))
    found.append(Row("bias width", prediction.widest, tables.WIDTHS[-1]))
    return found


def worst(found):
    """The row with the least slack relative to its limit."""
    found = list(found)
    if not found:
        raise SizerError("no rows to choose from")
    return min(found, key=lambda row: row.slack / abs(row.limit))


# ----------------------------------------------------------------------------
# Optimiser
# ----------------------------------------------------------------------------

def free():
    return [name for name in VARIABLES if BOUNDS[name][1] > BOUNDS[name][0]]


def scaled(vector):
    values = {name: BOUNDS[name][0] for name in VARIABLES}
    for name, value in zip(free(), vector):
        low, high = BOUNDS[name]
        values[name] = low + value * (high - low)
    return values


def unscaled(values):
    return np.array([(values[name] - BOUNDS[name][0]) / (BOUNDS[name][1] - BOUNDS[name][0])
                     for name in free()])


class Search:
    """The model's rows over the optimiser's vector, for one plan of unit lengths at a time."""

    def __init__(self, model, record, progress=print):
        self.model, self.record, self.progress = model, record, progress
        self.goal = record.frequency
        self.cache = {}

    def evaluate(self, vector, plan, spread=True):
        point = (plan, spread, tuple(np.round(vector, 10)))
        if point not in self.cache:
            values = scaled(vector)
            try:
                prediction = self.model.predict(**values, plan=plan, spread=spread)
                self.cache[point] = (prediction, rows(prediction, self.record))
            except (SizerError, stage_tables.StageError, tables.TableError, ValueError):
                self.cache[point] = (None, None)
        return self.cache[point]

    def run(self, plan, start, skip=(), iterations=60):
        """Least supply current at the typical supply with every row but skip held."""
        kept = [name for name in ROW_NAMES if name not in skip]
        spread = "spread" not in skip

        def objective(vector):
            prediction, _ = self.evaluate(vector, plan, spread)
            if prediction is None:
                return 1.0
            return prediction.supply[("tt", self.model.nominal)] / SUPPLY_MAX

        def constraints(vector):
            _, found = self.evaluate(vector, plan, spread)
            if found is None:
                return -np.ones(len(kept))
            return np.array([row.slack / abs(row.limit) - (row.name != "edge") * ROUNDING
                             for row in found if row.name not in skip])

        # Centre the typical frequency on the goal, so that both window edges
        # keep margin
        def centre(vector):
            prediction, _ = self.evaluate(vector, plan, spread)
            if prediction is None:
                return 1.0
            return prediction.typical() / self.goal - 1

        batch = [0]

        def report(vector):
            batch[0] += 1
            prediction, found = self.evaluate(vector, plan, spread)
            if prediction is not None and batch[0] % 5 == 0:
                values = scaled(vector)
                low = worst(row for row in found if row.name not in skip)
                self.progress(
                    f"size: {described(plan)}, iteration {batch[0]}, "
                    f"{values['current_ua']:.2f} uA, width {values['width']:.2f} um, plate "
                    f"{values['plate']:.2f} um, supply "
                    f"{prediction.supply[('tt', self.model.nominal)] * 1e6:.2f} uA, "
                    f"spread {prediction.spread:.2f} %, closest row {low.name}")

        result = minimize(objective, start, method="SLSQP", bounds=[(0, 1)] * len(start),
                          constraints=[{"type": "ineq", "fun": constraints},
                                       {"type": "eq", "fun": centre}],
                          callback=report, options={"maxiter": iterations, "ftol": 1e-7})
        prediction, found = self.evaluate(result.x, plan, spread)
        held = prediction is not None and abs(centre(result.x)) <= TOLERANCE \
            and all(row.holds for row in found if row.name not in skip)
        return result.x, prediction, found, held


def described(plan):
    return (f"units {plan[0]:g} and {plan[1]:g} um long, {plan[2]:g} times as many in the "
            f"bias")


def starting_vector(model, goal):
    """The bias study's design scaled to the goal, at its density, with a bias core inside
    the device tables."""
    first = start_values(model.design)
    scale = goal / 40e6
    inside = 0.95 * first["current_ua"] * tables.WIDTHS[-1] / widest(model.design,
                                                                     first["current_ua"])
    current = min(max(first["current_ua"] * scale, BOUNDS["current_ua"][0]),
                  BOUNDS["current_ua"][1], inside)
    values = dict(first, current_ua=current,
                  width=current / first["current_ua"] * first["width"])
    return unscaled({name: min(max(value, BOUNDS[name][0]), BOUNDS[name][1])
                     for name, value in values.items()})


def ranked_plans(search, vector):
    """Plans whose spread holds at vector in the order of plans(), then the rest by spread."""
    current = scaled(vector)["current_ua"]
    held, other = [], []
    for plan in plans(current):
        prediction, _ = search.evaluate(vector, plan)
        if prediction is None:
            continue
        if prediction.spread <= SPREAD_MAX:
            held.append(plan)
        else:
            other.append((prediction.spread, plan))
    return held + [plan for _, plan in sorted(other)]


ATTEMPTS = 3      # plans whose reach is sought where none holds every row


@dataclass(frozen=True)
class Tried:
    plan:       tuple
    vector:     np.ndarray
    prediction: Prediction
    found:      list
    held:       bool


def cheapest(tried, nominal):
    """The plan that holds every row at the least supply current at tt, or None."""
    held = [entry for entry in tried if entry.held]
    if not held:
        return None
    return min(held, key=lambda entry: entry.prediction.supply[("tt", nominal)])


def optimise(model, record, progress=print, iterations=60):
    """Least supply current over the plans of units, every row held.

    The spread barely moves the supply current, so the first plan is sized
    without it. Every plan is then sized with every row from that point, and
    the one that holds them at the least supply current is the result.
    """
    search = Search(model, record, progress)
    start = starting_vector(model, record.frequency)

    # A kit whose mismatch library cannot be read stops here, not as a point
    # that the model cannot evaluate
    values = scaled(start)
    model.predict(**values, plan=PLANS[0])

    loose, prediction, _, _ = search.run(PLANS[0], start, skip=("spread",),
                                         iterations=iterations)
    base = loose if prediction is not None else start
    tried = []
    for plan in ranked_plans(search, base):
        vector, prediction, found, held = search.run(plan, base, iterations=iterations)
        tried.append(Tried(plan, vector, prediction, found, held))
        if held:
            progress(f"size: {described(plan)} hold every row at "
                     f"{prediction.supply[('tt', model.nominal)] * 1e6:.2f} uA")
        else:
            progress(f"size: {described(plan)} miss a row")
    best = cheapest(tried, model.nominal)
    if best is not None:
        progress(f"size: {described(best.plan)} chosen")
        return best.prediction, best.found, None
    if not tried:
        raise SizerError("no plan of unit lengths gives units inside the device tables")
    if tried[0].prediction is None:
        raise SizerError("the optimiser ended at a point that the model cannot evaluate")
    first = [(entry.plan, entry.vector, entry.prediction, entry.found)
             for entry in tried[:ATTEMPTS]]
    return tried[0].prediction, tried[0].found, reach(search, first, start, record.frequency)


BINDING = 2e-3    # relative slack of a row that binds the reach


@dataclass(frozen=True)
class Reach:
    frequency: float     # Hz, typical
    bound:     tuple     # rows that bind there, or that fail where no point holds
    holds:     bool      # every row but the frequency holds at frequency


def others(found):
    return [row for row in found if not row.name.startswith("freq_")]


def reach(search, tried, start, goal):
    """The typical frequency nearest the goal at which every other row holds.

    Each tried plan starts from its end point, or else from the point
    nearest its end point where every other row holds. The optimiser pushes
    the typical frequency from there, and the point is then moved back along
    that step to the last point that still holds the other rows, because
    SLSQP can end outside its constraints. Where no plan has such a point,
    the rows that the first plan's end point misses are given.
    """
    best = None
    for plan, vector, _, _ in tried:
        vector = relieved(search, plan, vector)
        if vector is None:
            continue
        point = furthest(search, plan, vector, goal)
        reached = search.evaluate(point, plan)[0].typical()
        if best is None or abs(math.log(reached / goal)) < abs(math.log(best[0] / goal)):
            best = (reached, plan, point)
    if best is None:
        _, _, prediction, found = tried[0]
        return Reach(prediction.typical(), tuple(row for row in others(found) if not row.holds),
                     False)
    reached, plan, point = best
    _, found = search.evaluate(point, plan)
    return Reach(reached, tuple(row for row in others(found)
                                if row.slack / abs(row.limit) < BINDING), True)


def other_slack(search, plan, vector):
    _, found = search.evaluate(vector, plan)
    if found is None:
        return None
    return np.array([row.slack / abs(row.limit) for row in others(found)])


def relieved(search, plan, vector):
    """vector, or the point nearest it where every row but the frequency holds, or None."""
    def holds(point):
        slack = other_slack(search, plan, point)
        return slack is not None and np.all(slack >= -TOLERANCE)

    if holds(vector):
        return vector

    def shortfall(point):
        slack = other_slack(search, plan, point)
        return 1.0 if slack is None else float(np.sum(np.minimum(slack, 0.0) ** 2))

    result = minimize(shortfall, vector, method="SLSQP", bounds=[(0, 1)] * len(vector),
                      options={"maxiter": 60, "ftol": 1e-12})
    return result.x if holds(result.x) else None


def furthest(search, plan, start, goal, steps=20):
    """The point from start towards the goal at which every other row still holds."""
    def typical(vector):
        prediction, _ = search.evaluate(vector, plan)
        return math.nan if prediction is None else prediction.typical()

    def slack(vector):
        _, found = search.evaluate(vector, plan)
        if found is None:
            return -np.ones(len(ROW_NAMES) - 4)
        return np.array([row.slack / abs(row.limit) for row in others(found)])

    def holds(vector):
        _, found = search.evaluate(vector, plan)
        return found is not None and all(row.holds for row in others(found))

    sign = 1.0 if typical(start) < goal else -1.0
    result = minimize(lambda vector: -sign * typical(vector) / goal, start, method="SLSQP",
                      bounds=[(0, 1)] * len(start),
                      constraints=[{"type": "ineq", "fun": slack}],
                      options={"maxiter": 80, "ftol": 1e-7})
    if holds(result.x):
        return result.x
    inside, outside = 0.0, 1.0
    for _ in range(steps):
        middle = (inside + outside) / 2
        if holds(start + middle * (result.x - start)):
            inside = middle
        else:
            outside = middle
    return start + inside * (result.x - start)


ROW_NAMES = ("freq_typ low", "freq_typ high", "freq_corners low", "freq_corners high",
             "drift tt", "drift ss_cold", "drift ss_hot", "drift ff_cold", "drift ff_hot",
             "drift sf", "drift fs", "supply", "sleep", "ready", "edge", "headroom",
             "density low", "density high", "spread", "bias width")


# ----------------------------------------------------------------------------
# Sized design
# ----------------------------------------------------------------------------

def grid(value, step=0.005):
    return round(round(value / step) * step, 3)


def device_capacitance(model, sizes):
    nmos, pmos = model.nmos["tt"], model.pmos["tt"]
    middle = model.nominal / 2
    inv_n, inv_p, reset = sizes["inv_nmos"], sizes["inv_pmos"], sizes["reset_nmos"]
    point_n = nmos.lookup(inv_n["w"], inv_n["l"], middle, middle)
    point_p = pmos.lookup(inv_p["w"], inv_p["l"], middle, middle)
    gates = inv_n["w"] * point_n.cgate_w + inv_p["w"] * point_p.cgate_w
    drains = (inv_n["w"] * point_n.cdrain_w + inv_p["w"] * point_p.cdrain_w
              + reset["w"] * nmos.lookup(reset["w"], reset["l"], 0.0, middle).cdrain_w)

    # Gate-drain overlap is counted twice, once on this stage's drains and
    # once on the next stage's gates, because the far side of each swings
    # the other way
    overlap = inv_n["w"] * point_n.cgdol_w + inv_p["w"] * point_p.cgdol_w
    return gates + drains + 2 * overlap


def unit_entry(unit, count):
    return {"w": unit[0], "l": unit[1], "units": count}


def assemble(model, design, current_ua, width, plate, bias, units):
    """The whole design at the optimiser's values, the bias core scaled from design."""
    ring = stage_tables.family(design, current_ua, width, plate, units.lengths)
    sizes = ring["sizing"]["ring_stage"]
    sizes["starve_nmos"] = unit_entry(units.nmos, units.stage_nmos)
    sizes["starve_pmos"] = unit_entry(units.pmos, units.stage_pmos)
    sizes["starve_current_ua"] = round(current_ua, 3)

    # Device capacitance on the node from the tables at tt and mid-rail, for
    # the stage's own delay check: the next stage's gates, this stage's
    # drains and the reset drain
    sizes["device_ff"] = round(device_capacitance(model, sizes) * 1e15, 2)
    sizes["vtrip_fraction"] = 0.5

    # The internal nodes' route estimate follows the outputs' wiring
    order = list(sizes)
    order.insert(order.index("wiring_ff") + 1, "route_ff")
    sizes["route_ff"] = round(model.route * 1e15, 3)
    ring["sizing"]["ring_stage"] = {name: sizes[name] for name in order}

    resistor = 0.5
    sized = ring["sizing"]["bias"]
    scale = current_ua / units.stage / design["sizing"]["ring_stage"]["starve_current_ua"]
    for name, count in (("r_bias", bias.squares_bias), ("r_vt", bias.squares_vt)):
        sized[name] = {"w": resistor, "l": round(count * (resistor + 0.006), 1)}
    for name in SCALED:
        entry = sized[name]
        wide = entry["w"] * scale
        if wide >= MIN_WIDTH:
            sized[name] = {"w": grid(wide), "l": entry["l"]}
        else:
            sized[name] = {"w": MIN_WIDTH, "l": grid(entry["l"] * MIN_WIDTH / wide)}
    sized["diode"] = unit_entry(units.nmos, units.diode)
    sized["mirror_nmos"] = unit_entry(units.nmos, units.mirror_nmos)
    sized["mirror_pmos"] = unit_entry(units.pmos, units.mirror_pmos)
    ring["sizing"]["driver"] = copy.deepcopy(model.driver)
    return ring


def sized_design(design, prediction, model):
    """The optimiser's design on the drawing grid, its resistors set again for the units."""
    values = prediction.sizes
    current = values["current_ua"]
    units = rounded_units(values["units"])
    tt = model.corners[0].name
    bias = bias_for(current / units.stage, values["ratio"], model.nmos[tt],
                    model.stage.sheet[tt], model.nominal, units)
    return assemble(model, design, current, grid(values["width"]), grid(values["plate"]),
                    bias, units)


def recentre(model, sized, goal):
    """The sized design with its plate setting the typical frequency on the goal.

    The units and resistors are rounded to the grid after the optimiser, which
    moves the frequency, and the timing capacitor takes it back while the
    current stays. Outside the plate's bounds the plate is left where it is.
    """
    def error(plate):
        trial = copy.deepcopy(sized)
        trial["sizing"]["ring_stage"]["timing_cap"] = {"w": plate, "l": plate}
        return predict_sized(model, trial, spread=False).typical() / goal - 1

    low, high = BOUNDS["plate"]
    try:
        plate = brentq(error, low, high, xtol=1e-4)
    except ValueError:
        return sized
    sized = copy.deepcopy(sized)
    sized["sizing"]["ring_stage"]["timing_cap"] = {"w": grid(plate), "l": grid(plate)}
    return sized


UNITS = {"freq": ("mhz", 1e6), "drift": ("pct", 1.0), "supply": ("ua", 1e-6),
         "sleep": ("na", 1e-9), "ready": ("us", 1e-6), "edge": ("ns", 1e-9),
         "headroom": ("v", 1.0), "density": ("ua_per_um", 1.0), "spread": ("pct", 1.0),
         "bias": ("um", 1.0)}


# Units of the messages, those of the target where a field sets the row
SHOWN = {"freq": ("MHz", 1e6), "drift": ("%", 1.0), "supply": ("uA", 1e-6),
         "sleep": ("nA", 1e-9), "ready": ("us", 1e-6), "edge": ("ns", 1e-9),
         "headroom": ("mV", 1e-3), "density": ("uA/um", 1.0), "spread": ("%", 1.0),
         "bias": ("um", 1.0)}


def shown(row):
    """A row's value against its limit, in the row's own unit."""
    suffix, scale = SHOWN[row.name.split()[0].split("_")[0]]
    return (f"{row.name} ({row.value / scale:.4g} {suffix} against "
            f"{row.limit / scale:.4g} {suffix})")


def unit(row):
    kind = row.name.split()[0].split("_")[0]
    suffix, scale = UNITS[kind]
    return "_".join(row.name.split()) + "_" + suffix, row.value / scale


def write(design, path, command, prediction, found, checked=(), sensitivity=None, rounds=0):
    lines = [
        "# " + "=" * 76,
        f"# {Path(path).name}    sizes written by the sizer",
        "# " + "=" * 76,
        f"# Written by `{command}`; edit the target file and run it again instead.",
        "",
        "[target]",
    ]
    for key, value in design["target"].items():
        lines.append(f'{key:10s} = "{value}"')
    for section in ("ring_stage", "logic", "driver", "bias"):
        lines += ["", f"[sizing.{section}]"]
        for key, value in design["sizing"][section].items():
            if isinstance(value, dict) and "units" in value:
                lines.append(f"{key:17s} = {{ w = {value['w']:g}, l = {value['l']:g}, "
                             f"units = {value['units']:d} }}")
            elif isinstance(value, dict):
                lines.append(f"{key:17s} = {{ w = {value['w']:g}, l = {value['l']:g} }}")
            else:
                lines.append(f"{key:17s} = {value:g}")
    if sensitivity is not None:
        if rounds:
            supply = target.check(design["target"], path).supply
            lines += ["", f"# Measured by ngspice on these sizes at tt and {supply:g} V, per "
                          f"unit of ln I of the",
                      "# starving currents and per V of the inverter gates"]
        else:
            lines += ["", "# Taken as given, not measured on these sizes"]
        lines.append("[sensitivity]")
        for name in SENSITIVITY_KEYS:
            lines.append(f"{name:24s} = {getattr(sensitivity, name):.4g}")
        lines.append(f"{'rounds':24s} = {rounds:d}")
    lines += ["", "# Predicted rows, the sizer's own model, in the rows' units", "[prediction]"]
    for row in found:
        name, value = unit(row)
        lines.append(f"{name:24s} = {value:.4g}")
    if checked:
        lines += ["", "# Simulated by the sizer on the sized schematic", "[check]"]
        for row in checked:
            name, value = unit(row)
            lines.append(f"{name:24s} = {value:.4g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def load_sized(path):
    design = read_toml(path, SizerError, "sized file")
    check_sections(design, path)
    route = design["sizing"]["ring_stage"].get("route_ff")
    if not number(route) or route < 0:
        raise SizerError(f"{path}: sizing.ring_stage.route_ff must be a number of fF at or "
                         f"above zero")
    target.check(design.get("target"), path)
    stored_sensitivity(design, path)
    return design


# ----------------------------------------------------------------------------
# Measured sensitivity
# ----------------------------------------------------------------------------

# The spread row stands on sensitivities that ngspice measures on the sized
# design, because the stage model's 0.5 and 0.5 read the 40 MHz design's
# spread 0.17 points low. The first round stands on the stage model, so a
# round on measured sensitivities always follows it. On the 40 MHz design a
# change of 0.02 in a current's sensitivity moves the spread by 0.03 to 0.05
# points, and one of 0.1 per V at an inverter gate by under 0.005 points.
ROUNDS             = 4
SETTLED            = {"pull_down": 0.02, "pull_up": 0.02, "inverter_nmos": 0.1,
                      "inverter_pmos": 0.1}
SENSITIVITY_KEYS   = tuple(SETTLED)
SENSITIVITY_FOLDER = Path("build") / "size_sensitivity"


def stored_sensitivity(design, path="design"):
    """The sensitivities of a sized file's [sensitivity] table."""
    table = design.get("sensitivity") if isinstance(design, dict) else None
    if not isinstance(table, dict):
        raise SizerError(f"{path}: no [sensitivity] table, the sensitivities of the spread row")
    for name in table:
        if name not in (*SENSITIVITY_KEYS, "rounds"):
            raise SizerError(f"{path}: sensitivity.{name} is not a field of the table")
    for name in (*SENSITIVITY_KEYS, "rounds"):
        if name not in table:
            raise SizerError(f"{path}: sensitivity.{name} is missing")
    count = table["rounds"]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise SizerError(f"{path}: sensitivity.rounds must be a whole number at or above zero, "
                         f"got {count!r}")
    try:
        return mismatch.checked_sensitivity(mismatch.Sensitivity(
            **{name: table[name] for name in SENSITIVITY_KEYS}))
    except mismatch.MismatchError as error:
        raise SizerError(f"{path}: {error}") from None


def shown_sensitivity(sensitivity):
    return (f"{sensitivity.pull_down:.3f} and {sensitivity.pull_up:.3f}, inverters "
            f"{sensitivity.inverter_nmos:.2f} and {sensitivity.inverter_pmos:.2f} per V")


def moved(before, after, tolerance=SETTLED):
    """Sensitivities that changed by more than their tolerance, as (name, before, after)."""
    return [(name, getattr(before, name), getattr(after, name))
            for name, limit in tolerance.items()
            if not abs(getattr(after, name) - getattr(before, name)) <= limit]


def shown_moves(found):
    return ", ".join(f"{name} from {before:.3f} to {after:.3f} (tolerance {SETTLED[name]:g})"
                     for name, before, after in found)


def compare_sensitivity(stored, measured, path="design"):
    """Fails where a measured sensitivity lies further from the stored one than SETTLED."""
    found = moved(stored, measured)
    if found:
        raise SizerError(f"{path}: the measured sensitivities differ from the stored ones, "
                         f"{shown_moves(found)}")


def reference_of(model, sized):
    """Current into the reference diode at tt and the typical supply, A."""
    tt = model.corners[0].name
    reference, _ = sized_bias(sized).currents(model.nmos[tt], model.stage.sheet[tt],
                                              model.nominal)
    return reference


def measure(model, sized, folder, workers):
    """Sensitivities of the sized design at tt and the typical supply, from ngspice."""
    tt = model.corners[0]
    try:
        runs = mismatch.sensitivity_runs(sized, model.nmos[tt.name], model.pmos[tt.name], tt,
                                         model.nominal, reference_of(model, sized), folder,
                                         workers=workers, path="the sized design",
                                         weights=False)
        return mismatch.checked_sensitivity(runs.sensitivity)
    except mismatch.MismatchError as error:
        raise SizerError(f"sensitivity: {error}") from None


def spread_with(model, sized, sensitivity):
    """Spread of the sized design in % at tt and the typical supply on sensitivity."""
    other = copy.copy(model)
    other.sensitivity = sensitivity
    return other.spread(sized, reference_of(model, sized))


@dataclass(frozen=True)
class Settled:
    sized:       dict
    sensitivity: mismatch.Sensitivity    # measured on sized
    spread:      float                   # %, predicted on it
    rounds:      int


def settle(size_round, measured, spread_of, rounds=ROUNDS, progress=print, path="design"):
    """Sizes on each round's measured sensitivities until the spread holds on them and they
    stay within SETTLED of those that the round was sized on.

    size_round(sensitivity) gives the sized design, on the stage model for None,
    measured(sized, count) its sensitivities and spread_of(sized, sensitivity)
    its spread in %.
    """
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 1:
        raise SizerError(f"{path}: rounds must be a whole number of 1 or more, got {rounds!r}")
    used = None
    for count in range(1, rounds + 1):
        sized = size_round(used)
        found = measured(sized, count)
        spread = spread_of(sized, found)
        changes = None if used is None else moved(used, found)
        held = Row("spread", spread, SPREAD_MAX).holds
        progress(f"size: round {count}, measured {shown_sensitivity(found)}, spread "
                 f"{spread:.2f} %")
        if held and changes == []:
            return Settled(sized, found, spread, count)
        used = found
    words = [f"the spread predicted on them is {spread:.2f} % against {SPREAD_MAX:g} %"]
    if changes is None:
        words.append("the round stood on the stage model")
    elif changes:
        words.append(f"they moved since the round before, {shown_moves(changes)}")
    raise SizerError(f"{path}: no sizes settled in {rounds} rounds: the last measured "
                     f"{shown_sensitivity(found)}, {' and '.join(words)}")


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def unread(fields=target.UNITS, reads=READS):
    """Target fields that no row of the sizer reads."""
    return [name for name in fields if not reads.get(name)]


def sleep_check(sized, record, limits=tables.LIMITS, folder=Path("build") / "size_sleep"):
    """Whole-schematic sleep current at ff, 27 C and the highest supply."""
    corner = sleep_budget.sleep_corner(SLEEP_CORNER, limits)
    try:
        result = sleep_budget.sleep_budget(sized, corner, record.supply_max, folder=folder,
                                           source="the sized design")
    except sleep_budget.SleepError as error:
        raise SizerError(str(error)) from None
    return result.whole


def held_rows(model, sized, record, design_path):
    """Every row of the sized design, which must hold on its grid."""
    prediction = predict_sized(model, sized)
    found = rows(prediction, record)
    missed = [row for row in found if not row.holds]
    if missed:
        raise SizerError(f"{design_path}: the sizes on the drawing grid miss "
                         f"{', '.join(shown(row) for row in missed)}")
    return prediction, found


def size_round(model, design, record, design_path, progress=print):
    """The design sized on the model's sensitivity, on the drawing grid and re-centred."""
    prediction, found, missed = optimise(model, record, progress)
    if missed:
        names = ", ".join(shown(row) for row in missed.bound) or "the size bounds"
        if not missed.holds:
            raise SizerError(f"{design_path}: the target cannot be met, no sizes hold the rows "
                             f"besides the frequency, and the nearest, at "
                             f"{missed.frequency / 1e6:.1f} MHz, are bound by {names}")
        raise SizerError(f"{design_path}: the target cannot be met, "
                         f"{missed.frequency / 1e6:.1f} MHz is the nearest typical frequency, "
                         f"bound by {names}")

    # The design on the drawing grid, re-centred with its plate, is the
    # design that the sized file predicts
    sized = recentre(model, sized_design(design, prediction, model), record.frequency)
    held_rows(model, sized, record, design_path)
    return sized


def size(design_path, out=None, limits=tables.LIMITS, workers=4, progress=print,
         sensitivity=None, rounds=ROUNDS, folder=SENSITIVITY_FOLDER):
    """Sizes the target, in rounds on measured sensitivities, or once on sensitivity where
    it is given."""
    # Every refusal of the target comes before the tables are swept
    record = target.load(design_path)
    missing = unread()
    if missing:
        raise SizerError(f"{design_path}: target.{missing[0]}: no row of the sizer reads it")
    table = target_only(design_path)
    supplies_of(record, design_path)
    if sensitivity is not None:
        try:
            mismatch.checked_sensitivity(sensitivity)
        except mismatch.MismatchError as error:
            raise SizerError(f"{design_path}: {error}") from None
    start = starting_sizes()
    design = {"target": table, **copy.deepcopy(start)}

    tables.build(limits, tables.FOLDER, workers, progress=progress)
    stage = stage_tables.build(start, limits, stage_tables.FOLDER, workers, progress)
    try:
        model = Model(design, stage, limits, record=record, path=design_path)
    except (SizerError, tables.TableError) as error:
        raise SizerError(f"{design_path}: {error}") from None

    def sized_on(given):
        model.sensitivity = given
        return size_round(model, design, record, design_path, progress)

    def measured(sized, count):
        runs = Path(folder) / Path(design_path).stem / f"round{count}"
        try:
            return measure(model, sized, runs, workers)
        except SizerError as error:
            raise SizerError(f"{design_path}: {error}") from None

    if sensitivity is None:
        settled = settle(sized_on, measured, lambda sized, found: spread_with(model, sized, found),
                         rounds, progress, design_path)
        sized, sensitivity, count = settled.sized, settled.sensitivity, settled.rounds
    else:
        sized, count = sized_on(sensitivity), 0
    model.sensitivity = sensitivity
    prediction, found = held_rows(model, sized, record, design_path)

    gain = oscillation.worst(oscillation.gain_table(sized, limits, tables.FOLDER,
                                                    model.supplies))
    if not gain.passed:
        raise SizerError(f"{design_path}: the stage gain binds, {abs(gain.gain):.2f} at "
                         f"{gain.corner} and {gain.supply:g} V")

    # The sleep model is checked by the operating point of the sized schematic
    sleep = sleep_check(sized, record, limits)
    if sleep > record.sleep:
        raise SizerError(f"{design_path}: target.sleep: the sized schematic draws "
                         f"{sleep * 1e9:.2f} nA at ff, 27 C and {record.supply_max:g} V, "
                         f"over {record.sleep * 1e9:g} nA")
    checked = [Row("sleep", sleep, record.sleep)]

    out = Path(out) if out else Path(design_path).with_suffix(".sized.toml")
    command = f"titrate size {design_path}"
    write(sized, out, command, prediction, found, checked, sensitivity, count)
    progress(f"size: wrote {out}, {prediction.supply[('tt', model.nominal)] * 1e6:.2f} uA "
             f"at tt and {model.nominal:g} V, spread {prediction.spread:.2f} %, worst stage "
             f"gain {abs(gain.gain):.2f}, sleep {sleep * 1e9:.2f} nA")
    return out, prediction


# ----------------------------------------------------------------------------
# Check against ngspice
# ----------------------------------------------------------------------------

def squares(entry):
    return entry["l"] / (entry["w"] + 0.006)


def sized_bias(sized):
    bias = sized["sizing"]["bias"]
    units = design_units(sized)
    return Bias(squares(bias["r_bias"]), squares(bias["r_vt"]), units.nmos, units.diode,
                bias["loop_nmos"]["w"])


def predict_sized(model, sized, spread=True):
    stage, bias = sized["sizing"]["ring_stage"], sized["sizing"]["bias"]
    units = design_units(sized)
    fixed = sized_bias(sized)
    return model.predict(stage["starve_current_ua"], stage["inv_nmos"]["w"],
                         stage["timing_cap"]["w"], squares(bias["r_bias"]) /
                         squares(bias["r_vt"]), bias=fixed, units=units,
                         plan=(*units.lengths, units.diode / units.stage_nmos), design=sized,
                         spread=spread)


@dataclass(frozen=True)
class Comparison:
    corner:    str
    supplies:  tuple     # V, lowest, typical and highest
    predicted: tuple     # MHz at each supply
    simulated: tuple
    drift:     tuple     # predicted, simulated, %
    supply:    tuple     # predicted, simulated at the typical supply, uA
    edge:      tuple     # predicted, simulated, slowest over the supplies, ns
    headroom:  float     # simulated at the lowest supply, V

    def errors(self):
        found = [100 * (p / s - 1) for p, s in zip(self.predicted, self.simulated)]
        found.append(100 * (self.supply[0] / self.supply[1] - 1))
        return found

    @property
    def worst_error(self):
        return max(self.errors(), key=abs)


AIM = 15.0    # %, prediction against ngspice


def check(sized_path, limits=tables.LIMITS, folder=Path("build") / "size_check", workers=4,
          progress=print):
    from titrate import macro_bench
    sized = load_sized(sized_path)
    supplies_of(target.check(sized["target"], sized_path), sized_path)
    stage = stage_tables.load(stage_tables.FOLDER, sized, limits)
    model = Model(sized, stage, limits, driver=sized["sizing"]["driver"], path=sized_path,
                  route=sized["sizing"]["ring_stage"]["route_ff"] * 1e-15,
                  sensitivity=stored_sensitivity(sized, sized_path))
    prediction = predict_sized(model, sized)

    timing = macro_bench.timing_for(min(prediction.frequency.values()))
    try:
        rows = macro_bench.study(sized, model.record.load, model.supplies, limits, folder,
                                 workers, progress, timing=timing)
    except macro_bench.BenchError as error:
        raise SizerError(str(error)) from None
    found = []
    for row in rows:
        found.append(Comparison(
            row.corner,
            model.supplies,
            tuple(prediction.frequency[(row.corner, supply)] / 1e6 for supply in model.supplies),
            tuple(point.freq_mhz for point in row.points),
            (prediction.drift(row.corner), row.drift_pct(model.nominal)),
            (prediction.supply[(row.corner, model.nominal)] * 1e6,
             row.at(model.nominal).supply_ua),
            (max(prediction.edge[(row.corner, supply)] for supply in model.supplies) * 1e9,
             max(point.edge_ns for point in row.points)),
            row.at(model.supplies[0]).headroom))
    return prediction, found


def comparison_table(found, command):
    supplies = found[0].supplies
    lines = [
        f"Made by `{command}`. Frequencies in MHz, predicted against ngspice.",
        "",
        f"| Corner | {supplies[0]:g} V | {supplies[1]:g} V | {supplies[2]:g} V | Drift | "
        f"Supply at {supplies[1]:g} V | Edge | Worst error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for entry in found:
        cells = [f"{p:.2f} / {s:.2f}" for p, s in zip(entry.predicted, entry.simulated)]
        lines.append(f"| {entry.corner} | {' | '.join(cells)} | {entry.drift[0]:+.1f} / "
                     f"{entry.drift[1]:+.1f} % | {entry.supply[0]:.1f} / {entry.supply[1]:.1f} uA "
                     f"| {entry.edge[0]:.3f} / {entry.edge[1]:.3f} ns "
                     f"| {entry.worst_error:+.1f} % |")
    return "\n".join(lines)
