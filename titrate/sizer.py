# ============================================================================
# sizer.py    least supply current subject to the specification
# ============================================================================

import copy
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize

from titrate import netlist, oscillation, sleep_budget, stage_tables, tables, target
from titrate.files import read_toml

DRIFT_MAX      = 5.0         # %, margin to the 8 % row
TT_WINDOW      = 0.10        # freq_typ, 36 to 44 MHz for 40 MHz
CORNER_WINDOW  = 0.30        # freq_corners, 28 to 52 MHz for 40 MHz
SUPPLY_MAX     = 80e-6       # supply row
HEADROOM_MIN   = 0.05        # V, starving devices at ss, -40 C and the lowest supply
EDGE_AIM       = 0.5e-9      # half the 1 ns edge row, for the output route
BIAS_START     = 0.15e-6     # bias_ok after bias_en, bias_core tests
READY_EDGES    = 18          # 16 counted edges and the two-flop synchroniser
MARGIN         = 0.01        # kept inside every window
TOLERANCE      = 1e-4        # relative, of a row met at its bound

# Loop device of the chosen bias (L = 2 um), um per uA of starving current
LOOP_WIDTH     = 0.25        # um of loop device (L = 2 um) per uA of I_ref

# Sleep model at ff, 27 C and 1.32 V from titrate sleep-budget on the bias
# study's design (1 um inverter nmos): the three inverter nmos that are on
# draw 1.36 nA each by gate tunnelling and the two that are off leak 1.19 nA
# each, and the rest of the macro (bias generator, ring and clock gate) draws
# 10.3 nA, the whole schematic's 16.74 nA less those five. Of the rest, the
# 2/4 output driver draws 2.0 nA (the off pmos leaks 0.378 nA per um and the
# on nmos tunnels 0.243 nA per um), so the driver is counted by its width.
SLEEP_RING     = 3 * 1.36e-9 + 2 * 1.19e-9     # A per um of inverter nmos width
SLEEP_DRIVER   = 2 * 0.378e-9 + 0.243e-9       # A per um of output nmos width
SLEEP_REST     = 10.3e-9 - 2.0 * SLEEP_DRIVER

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
# under the minimum width is made longer instead.
MIN_WIDTH    = 0.15
SCALED       = ("loop_nmos", "follower", "loop_pmos", "sum_pmos", "diode", "mirror_nmos",
                "mirror_pmos", "ok_source", "ok_sink")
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
    diode:        float      # um, L = 1 um
    loop:         float      # um, L = 2 um

    def currents(self, nmos, sheet, supply):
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
            return (nmos.current(self.diode, 1.0, vgs, vgs)
                    - (supply - vgs) / r_bias - loop)
        try:
            vgs0 = brentq(diode_error, 0.02, min(supply, 1.3) - 1e-3, xtol=1e-7)
        except ValueError:
            raise SizerError(f"no reference current with R_bias of {r_bias / 1e3:.3g} kohm") \
                from None
        return (supply - vgs0) / r_bias + loop, loop


def bias_for(current_ua, ratio, nmos_tt, sheet_tt, supply):
    """Squares of R_bias and R_vt that give current_ua at tt and the typical supply."""
    current = current_ua * 1e-6
    diode = current_ua / stage_tables.STARVE
    loop = LOOP_WIDTH * current_ua

    def error(squares_vt):
        bias = Bias(ratio * squares_vt, squares_vt, diode, loop)
        return bias.currents(nmos_tt, sheet_tt, supply)[0] - current
    try:
        estimate = supply / (current * sheet_tt)
        squares = brentq(error, 0.4 * estimate, 3.0 * estimate, xtol=1e-3)
    except ValueError:
        raise SizerError(f"no resistor gives {current_ua:.3g} uA at ratio {ratio:.3g}") from None
    return Bias(ratio * squares, squares, diode, loop)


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


def stage_figures(stage, corner, supply, density):
    """Stage figures interpolated in supply between the table's own supplies."""
    grid = stage_tables.SUPPLIES
    if not grid[0] - 1e-9 <= supply <= grid[-1] + 1e-9:
        raise SizerError(f"supply {supply:g} V lies outside the stage tables, {grid[0]:g} to "
                         f"{grid[-1]:g} V")
    upper = min(max(1, int(np.searchsorted(grid, supply))), len(grid) - 1)
    lower = upper - 1
    share = (supply - grid[lower]) / (grid[upper] - grid[lower])
    below = stage.figures(corner, grid[lower], density)
    above = stage.figures(corner, grid[upper], density)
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
DRIVER_MAX   = 10.0                # um, the widest device of the tables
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
                 wiring=None, record=None, driver=None, path="design"):
        self.design = design
        self.stage = stage
        self.record = target.check(design.get("target"), path) if record is None else record
        self.supplies = supplies_of(self.record, path)
        self.nominal = self.supplies[1]
        self.corners = tables.corners(limits)
        self.nmos = {c.name: tables.load(c, "nmos", folder) for c in self.corners}
        self.pmos = {c.name: tables.load(c, "pmos", folder) for c in self.corners}
        sizes = design["sizing"]["ring_stage"]
        self.wiring = sizes["wiring_ff"] * 1e-15 if wiring is None else wiring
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

    def predict(self, current_ua, width, plate, ratio, bias=None):
        tt = self.corners[0]
        if bias is None:
            bias = bias_for(current_ua, ratio, self.nmos[tt.name], self.stage.sheet[tt.name],
                            self.nominal)
        result = Prediction({"current_ua": current_ua, "width": width, "plate": plate,
                             "ratio": ratio, "bias": bias}, self.supplies)
        cap = stage_tables.CMIM * plate * plate
        for corner in self.corners:
            for supply in self.supplies:
                reference, loop = bias.currents(self.nmos[corner.name],
                                                self.stage.sheet[corner.name], supply)
                density = reference * 1e6 / width

                # Outside the table the density rows bind, so the nearest edge
                # stands in while the optimiser moves back
                inside = min(max(density, stage_tables.DENSITIES[0]),
                             stage_tables.DENSITIES[-1])
                charge, swing = stage_figures(self.stage, corner.name, supply, inside)
                node = width * charge + swing * (cap + self.wiring)
                frequency = reference / (10 * node)
                ring = 5 * node / swing * supply * frequency
                where = (corner.name, supply)
                result.frequency[where] = frequency
                result.density[where] = density
                result.edge[where] = self.edges[where]
                result.supply[where] = (ring + (EXTRA_CHARGE + self.gate[where]) * frequency
                                        + 2 * reference + 3 * loop)
        result.headroom = self.headroom(bias, width)
        result.sleep = (SLEEP_REST + width * SLEEP_RING
                        + self.driver["out_nmos"]["w"] * SLEEP_DRIVER) \
            * sleep_scale(self.supplies[2])
        return result

    def headroom(self, bias, width):
        # Starving nmos at ss, -40 C and the lowest supply when its stage
        # output crosses mid-rail with the input at the rail
        corner = next(c for c in self.corners if c.process == "ss" and c.temp < 0)
        nmos = self.nmos[corner.name]
        low = self.supplies[0]
        reference, _ = bias.currents(nmos, self.stage.sheet[corner.name], low)
        middle = low / 2

        def balance(vns):
            return nmos.current(width, self.lengths[0], low - vns, middle - vns, vns) - reference
        try:
            vns = brentq(balance, nmos.vds[0], min(middle - nmos.vds[0], nmos.vsb[-1]))
        except ValueError:
            return -1.0
        vgs = gate_voltage(nmos, bias.diode, 1.0, reference)
        saturated = nmos.current(bias.diode, 1.0, vgs, 0.6)
        try:
            vdsat = brentq(lambda vds: nmos.current(bias.diode, 1.0, vgs, vds)
                           - 0.95 * saturated, nmos.vds[0], 0.6)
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


def optimise(model, record, progress=print, iterations=60):
    goal = record.frequency
    cache = {}

    def evaluate(vector):
        point = tuple(np.round(vector, 10))
        if point not in cache:
            values = scaled(vector)
            try:
                prediction = model.predict(**values)
                cache[point] = (prediction, rows(prediction, record))
            except (SizerError, stage_tables.StageError, tables.TableError, ValueError):
                cache[point] = (None, None)
        return cache[point]

    def objective(vector):
        prediction, _ = evaluate(vector)
        if prediction is None:
            return 1.0
        return prediction.supply[("tt", model.nominal)] / SUPPLY_MAX

    def constraints(vector):
        _, found = evaluate(vector)
        if found is None:
            return -np.ones(len(ROW_NAMES))
        return np.array([row.slack / abs(row.limit) for row in found])

    # Centre the typical frequency on the goal, so that both window edges keep margin
    def centre(vector):
        prediction, _ = evaluate(vector)
        if prediction is None:
            return 1.0
        return prediction.typical() / goal - 1

    batch = [0]

    def report(vector):
        batch[0] += 1
        prediction, found = evaluate(vector)
        if prediction is not None and batch[0] % 5 == 0:
            values = scaled(vector)
            low = worst(found)
            progress(f"size: iteration {batch[0]}, {values['current_ua']:.2f} uA, "
                     f"width {values['width']:.2f} um, plate {values['plate']:.2f} um, "
                     f"ratio {values['ratio']:.2f}, supply "
                     f"{prediction.supply[('tt', model.nominal)] * 1e6:.2f} uA, "
                     f"closest row {low.name}")

    # Start from the bias study's design scaled to the goal, at its density
    first = start_values(model.design)
    scale = goal / 40e6
    current = min(max(first["current_ua"] * scale, BOUNDS["current_ua"][0]),
                  BOUNDS["current_ua"][1])
    values = dict(first, current_ua=current,
                  width=current / first["current_ua"] * first["width"])
    start = unscaled({name: min(max(value, BOUNDS[name][0]), BOUNDS[name][1])
                      for name, value in values.items()})
    result = minimize(objective, start, method="SLSQP", bounds=[(0, 1)] * len(start),
                      constraints=[{"type": "ineq", "fun": constraints},
                                   {"type": "eq", "fun": centre}],
                      callback=report, options={"maxiter": iterations, "ftol": 1e-7})
    prediction, found = evaluate(result.x)
    if prediction is None:
        raise SizerError("the optimiser ended at a point that the model cannot evaluate")
    failing = [row for row in found if not row.holds]
    if abs(centre(result.x)) > TOLERANCE or failing:
        return prediction, found, reach(evaluate, start, goal)
    return prediction, found, []


def reach(evaluate, start, goal):
    """The rows that bind the highest or lowest reachable typical frequency."""
    def typical(vector):
        prediction, _ = evaluate(vector)
        return math.nan if prediction is None else prediction.typical()

    def others(vector):
        _, found = evaluate(vector)
        if found is None:
            return -np.ones(len(ROW_NAMES) - 4)
        return np.array([row.slack / abs(row.limit) for row in found
                         if not row.name.startswith("freq_")])

    sign = 1.0 if typical(start) < goal else -1.0
    result = minimize(lambda vector: -sign * typical(vector) / goal, start, method="SLSQP",
                      bounds=[(0, 1)] * len(start),
                      constraints=[{"type": "ineq", "fun": others}],
                      options={"maxiter": 80, "ftol": 1e-7})
    prediction, found = evaluate(result.x)
    if prediction is None:
        raise SizerError("the model cannot evaluate the sizes that reach furthest")
    reached = prediction.typical()
    bound = [row for row in found if not row.name.startswith("freq_")
             and row.slack / abs(row.limit) < 1e-3]
    return [Row("freq_typ", reached, goal, upper=sign > 0), *bound]


ROW_NAMES = ("freq_typ low", "freq_typ high", "freq_corners low", "freq_corners high",
             "drift tt", "drift ss_cold", "drift ss_hot", "drift ff_cold", "drift ff_hot",
             "drift sf", "drift fs", "supply", "sleep", "ready", "edge", "headroom",
             "density low", "density high")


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


def sized_design(design, prediction, stage, model):
    values = prediction.sizes
    current = values["current_ua"]
    bias = values["bias"]
    design = copy.deepcopy(design)
    ring = stage_tables.family(design, current, grid(values["width"]), grid(values["plate"]))
    sizes = ring["sizing"]["ring_stage"]
    for device in ("starve_nmos", "starve_pmos", "inv_nmos", "inv_pmos"):
        sizes[device] = {"w": grid(sizes[device]["w"]), "l": sizes[device]["l"]}
    sizes["starve_current_ua"] = round(current, 3)

    # Device capacitance on the node from the tables at tt and mid-rail, for
    # the stage's own delay check: the next stage's gates, this stage's
    # drains and the reset drain
    sizes["device_ff"] = round(device_capacitance(model, sizes) * 1e15, 2)
    sizes["vtrip_fraction"] = 0.5

    width = 0.5
    sized = ring["sizing"]["bias"]
    scale = current / design["sizing"]["ring_stage"]["starve_current_ua"]
    for name, count in (("r_bias", bias.squares_bias), ("r_vt", bias.squares_vt)):
        sized[name] = {"w": width, "l": round(count * (width + 0.006), 1)}
    for name in SCALED:
        entry = sized[name]
        wide = entry["w"] * scale
        if wide >= MIN_WIDTH:
            sized[name] = {"w": grid(wide), "l": entry["l"]}
        else:
            sized[name] = {"w": MIN_WIDTH, "l": grid(entry["l"] * MIN_WIDTH / wide)}
    sized["diode"] = dict(sizes["starve_nmos"])
    sized["mirror_nmos"] = dict(sizes["starve_nmos"])
    sized["mirror_pmos"] = dict(sizes["starve_pmos"])
    ring["sizing"]["driver"] = copy.deepcopy(model.driver)
    return ring


UNITS = {"freq": ("mhz", 1e6), "drift": ("pct", 1.0), "supply": ("ua", 1e-6),
         "sleep": ("na", 1e-9), "ready": ("us", 1e-6), "edge": ("ns", 1e-9),
         "headroom": ("v", 1.0),
         "density": ("ua_per_um", 1.0)}


# Units of the messages, those of the target where a field sets the row
SHOWN = {"freq": ("MHz", 1e6), "drift": ("%", 1.0), "supply": ("uA", 1e-6),
         "sleep": ("nA", 1e-9), "ready": ("us", 1e-6), "edge": ("ns", 1e-9),
         "headroom": ("mV", 1e-3), "density": ("uA/um", 1.0)}


def shown(row):
    """A row's value against its limit, in the row's own unit."""
    suffix, scale = SHOWN[row.name.split()[0].split("_")[0]]
    return (f"{row.name} ({row.value / scale:.4g} {suffix} against "
            f"{row.limit / scale:.4g} {suffix})")


def unit(row):
    kind = row.name.split()[0].split("_")[0]
    suffix, scale = UNITS[kind]
    return "_".join(row.name.split()) + "_" + suffix, row.value / scale


def write(design, path, command, prediction, found, checked=()):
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
            if isinstance(value, dict):
                lines.append(f"{key:17s} = {{ w = {value['w']:g}, l = {value['l']:g} }}")
            else:
                lines.append(f"{key:17s} = {value:g}")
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
    target.check(design.get("target"), path)
    return design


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


def size(design_path, out=None, limits=tables.LIMITS, workers=4, progress=print):
    # Every refusal of the target comes before the tables are swept
    record = target.load(design_path)
    missing = unread()
    if missing:
        raise SizerError(f"{design_path}: target.{missing[0]}: no row of the sizer reads it")
    table = target_only(design_path)
    supplies_of(record, design_path)
    start = starting_sizes()
    design = {"target": table, **copy.deepcopy(start)}

    tables.build(limits, tables.FOLDER, workers, progress=progress)
    stage = stage_tables.build(start, limits, stage_tables.FOLDER, workers, progress)
    try:
        model = Model(design, stage, limits, record=record, path=design_path)
    except (SizerError, tables.TableError) as error:
        raise SizerError(f"{design_path}: {error}") from None

    prediction, found, failing = optimise(model, record, progress)
    if failing:
        reached, bound = failing[0], failing[1:]
        names = ", ".join(shown(row) for row in bound) or "the size bounds"
        raise SizerError(f"{design_path}: the target cannot be met, {reached.value / 1e6:.1f} "
                         f"MHz is the nearest typical frequency, bound by {names}")

    sized = sized_design(design, prediction, stage, model)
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
    write(sized, out, command, prediction, found, checked)
    progress(f"size: wrote {out}, {prediction.supply[('tt', model.nominal)] * 1e6:.2f} uA "
             f"at tt and {model.nominal:g} V, worst stage gain {abs(gain.gain):.2f}, "
             f"sleep {sleep * 1e9:.2f} nA")
    return out, prediction


# ----------------------------------------------------------------------------
# Check against ngspice
# ----------------------------------------------------------------------------

def squares(entry):
    return entry["l"] / (entry["w"] + 0.006)


def predict_sized(model, sized):
    stage, bias = sized["sizing"]["ring_stage"], sized["sizing"]["bias"]
    fixed = Bias(squares(bias["r_bias"]), squares(bias["r_vt"]), bias["diode"]["w"],
                 bias["loop_nmos"]["w"])
    return model.predict(stage["starve_current_ua"], stage["inv_nmos"]["w"],
                         stage["timing_cap"]["w"], squares(bias["r_bias"]) /
                         squares(bias["r_vt"]), bias=fixed)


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
    model = Model(sized, stage, limits, driver=sized["sizing"]["driver"], path=sized_path)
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
