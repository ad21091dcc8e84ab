# ============================================================================
# mismatch.py    frequency spread from the kit's mismatch coefficients
# ============================================================================

import concurrent.futures
import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from scipy.optimize import brentq
from scipy.stats import chi2

from titrate import benches, macro_bench, netlist, spice, stage_tables, tables, target
from titrate.kit import find_kit

MOS_LIBRARY = "sg13g2_moslv_mismatch.lib"
MOS_MODEL   = "sg13g2_moslv_mod_mismatch.lib"
RES_LIBRARY = "resistors_mod_mismatch.lib"
CAP_LIBRARY = "capacitors_mod_mismatch.lib"
KINDS       = ("nmos", "pmos")
FIELDS      = ("delvto", "factuo", "dw", "dl")

# Each parameter of the MOS library must appear in the mismatch model in this
# form alone, so that a kit that scales a draw another way is refused rather
# than read with the wrong law. Spaces are removed before the comparison.
MOS_USES = {
    "delvto": "delvto='agauss(0,{name}/sqrt(m*l*w*1e12),",
    "factuo": "factuo='agauss(1,{name}/sqrt(m*l*w*1e12),",
    "dw":     "w='agauss(w,{name},",
    "dl":     "l='agauss(l,{name},",
}

# The kit writes the MOS coefficients in V um and um (threshold and current
# factor at 1 um2) and the edge draws in m; the resistor's in % um and
# um^1.5; the capacitor's as a relative sigma at 1 um2.
MICRO       = 1e-6
RESISTOR    = ("smm_rsh", "smm_w", "smm_l")
RPPD_WIDTH  = 0.006        # um added to the drawn width by the kit's rppd
CAP_DRAW    = re.compile(r"cap_carea_mm='agauss\(1,([^,]+),")
CAP_SCALE   = "scale='(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'"

STAGES      = 5
LOOP_DRAIN  = 0.6          # V across the loop device, as the sizer's bias model
GATE_LOW    = 0.05         # V, lowest gate voltage of a root search
SHEETS      = (20.0, 20000.0)
CMIM        = 1.5e-15      # F per um2, the sizer's stage tables at cap_typ
SOURCE      = "the mismatch bench's design"


class MismatchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit coefficients
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    delvto: float     # V m, threshold sigma times sqrt(W L)
    factuo: float     # m, relative current-factor sigma times sqrt(W L)
    dw:     float     # m, width sigma of one instance
    dl:     float     # m, length sigma of one instance


@dataclass(frozen=True)
class Resistor:
    rsh:    float     # m, relative sheet sigma times sqrt(W L)
    w:      float     # m^1.5, width sigma times sqrt(L)
    l:      float     # m^1.5, length sigma times sqrt(W)


@dataclass(frozen=True)
class Coefficients:
    nmos:      Device
    pmos:      Device
    rppd:      Resistor
    cap_cmim:  float  # m, relative capacitance sigma times sqrt(W L)
    folder:    Path

    def device(self, kind):
        if kind not in KINDS:
            raise MismatchError(f"device type {kind!r} is not one of {', '.join(KINDS)}")
        return getattr(self, kind)


def read_text(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise MismatchError(f"{path}: mismatch library of the kit not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: cannot be read ({error})") from None


def coefficient(path, name, text, line=None):
    where = f"{path}: line {line}: " if line else f"{path}: "
    try:
        value = spice.number(text)
    except ValueError:
        raise MismatchError(f"{where}{name} = {text!r} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MismatchError(f"{where}{name} = {text} must be a number at or above zero")
    return value


PARAM = re.compile(r"\.param\s+(\w+)\s*=\s*(\S+)", re.IGNORECASE)


def mos_parameters(path):
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text.lower().startswith(".param"):
            continue
        match = PARAM.fullmatch(text)
        if not match:
            raise MismatchError(f"{path}: line {number} {text!r} cannot be read")
        name, value = match.groups()
        if name.lower() in found:
            raise MismatchError(f"{path}: line {number}: {name} is set a second time")
        found[name.lower()] = coefficient(path, name, value, number)
    return found


def check_uses(path, names):
    """Each name of the MOS library used by the model in its expected form alone."""
    text = re.sub(r"\s+", "", read_text(path))
    for field, name in names:
        form = MOS_USES[field].format(name=name)
        uses, expected = text.count(name), text.count(form)
        if not uses:
            raise MismatchError(f"{path}: parameter {name} is not used")
        if uses != expected:
            raise MismatchError(f"{path}: parameter {name} is used other than as "
                                f"{form}...")


def subcircuit(path, name):
    """Lines of one subcircuit of a kit library."""
    lines, inside = [], False
    for line in read_text(path).splitlines():
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt" and len(words) > 1 \
                and words[1].lower() == name:
            inside = True
        elif inside and words and words[0].lower().startswith(".ends"):
            return lines
        elif inside:
            lines.append(line)
    raise MismatchError(f"{path}: subcircuit {name} not found")


def resistor_parameters(path):
    lines = subcircuit(path, "rppd")
    joined = re.sub(r"\s+", "", "".join(line.split(";")[0] for line in lines))
    if "sw_mman=1" not in joined:
        raise MismatchError(f"{path}: rppd does not set sw_mman=1, its mismatch draw is off")
    values = {}
    for name in RESISTOR:
        pattern = re.compile(rf"^\+?\s*{name}\s*=\s*([^\s;]*)")
        matches = [pattern.match(line.strip()) for line in lines]
        matches = [match for match in matches if match]
        if not matches:
            raise MismatchError(f"{path}: parameter {name} of rppd is missing")
        if len(matches) > 1:
            raise MismatchError(f"{path}: parameter {name} of rppd is set twice")
        values[name] = coefficient(path, name, matches[0].group(1))
    return Resistor(rsh=values["smm_rsh"] / 100 * MICRO, w=values["smm_w"] * MICRO ** 1.5,
                    l=values["smm_l"] * MICRO ** 1.5)


def capacitor_parameter(path):
    text = re.sub(r"\s+", "", "\n".join(subcircuit(path, "cap_cmim")))
    draws = CAP_DRAW.findall(text)
    if len(draws) != 1:
        raise MismatchError(f"{path}: cap_carea_mm of cap_cmim is missing or not an agauss "
                            f"draw around 1")
    if CAP_SCALE not in text:
        raise MismatchError(f"{path}: cap_cmim does not scale cap_carea_mm by "
                            f"1/sqrt(l*w*1e12)")
    return coefficient(path, "cap_carea_mm", draws[0]) * MICRO


def read_coefficients(folder):
    folder = Path(folder)
    found = mos_parameters(folder / MOS_LIBRARY)
    names = [(field, f"sg13g2_lv_{kind}_{field}_mm") for kind in KINDS for field in FIELDS]
    for _, name in names:
        if name not in found:
            raise MismatchError(f"{folder / MOS_LIBRARY}: parameter {name} is missing")
    check_uses(folder / MOS_MODEL, names)

    def device(kind):
        value = {field: found[f"sg13g2_lv_{kind}_{field}_mm"] for field in FIELDS}
        return Device(delvto=value["delvto"] * MICRO, factuo=value["factuo"] * MICRO,
                      dw=value["dw"], dl=value["dl"])

    return Coefficients(nmos=device("nmos"), pmos=device("pmos"),
                        rppd=resistor_parameters(folder / RES_LIBRARY),
                        cap_cmim=capacitor_parameter(folder / CAP_LIBRARY), folder=folder)


def stamp(folder):
    found = []
    for name in (MOS_LIBRARY, MOS_MODEL, RES_LIBRARY, CAP_LIBRARY):
        try:
            found.append(Path(folder, name).stat().st_mtime_ns)
        except OSError:
            found.append(None)
    return tuple(found)


@functools.lru_cache(maxsize=4)
def cached(folder, stamps):
    return read_coefficients(folder)


def coefficients(kit=None):
    """The kit's mismatch coefficients, read once while its files stay unchanged."""
    kit = find_kit() if kit is None else kit
    folder = str(kit.models)
    return cached(folder, stamp(folder))


# ----------------------------------------------------------------------------
# Group sigma
# ----------------------------------------------------------------------------

def positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise MismatchError(f"{what} must be a number above zero, got {value!r}")
    return float(value)


def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise MismatchError(f"{what} must be a whole number of 1 or more, got {value!r}")
    return value


# The relative current error of one device at a fixed gate voltage is
#     dI/I = -(gm/ID) dVT + dbeta/beta + dW/W - dL/L,
# with the kit's delvto, factuo, w and l draws independent. A raised
# threshold lowers the current and a wider device raises it, and the signs
# drop out of the variance. Left out: velocity saturation, which lowers the
# factuo term below 1 in short devices, the draws' effect on the
# capacitances, and the narrow-width offset between drawn and effective width.
def group_sigma(coefficients, kind, w_um, l_um, units, gm_id):
    """Relative current sigma of units parallel unit devices, w and l in um, gm_id in 1/V."""
    device = coefficients.device(kind)
    width = positive(w_um, "unit width") * MICRO
    length = positive(l_um, "unit length") * MICRO
    units = whole(units, "units")
    if isinstance(gm_id, bool) or not isinstance(gm_id, (int, float)) \
            or not math.isfinite(gm_id) or gm_id < 0:
        raise MismatchError(f"gm/ID must be a number at or above zero, got {gm_id!r}")
    root = math.sqrt(width * length)
    threshold = gm_id * device.delvto / root
    factor = device.factuo / root
    return math.sqrt((threshold ** 2 + factor ** 2 + (device.dw / width) ** 2
                      + (device.dl / length) ** 2) / units)


# An inverter device's error moves its stage's switching threshold and, where
# the starving device leaves saturation, the stack's current. It is taken as
# a threshold error in V; its current-factor and edge draws, which act
# through the device's own gm/ID, are left out.
def threshold_sigma(coefficients, kind, size):
    """Threshold sigma in V of one device of size (w and l in um)."""
    device = coefficients.device(kind)
    return device.delvto / math.sqrt(positive(size.w, "width") * positive(size.l, "length")
                                     * MICRO ** 2)


def resistor_sigma(coefficients, w_um, l_um):
    """Relative sigma of an rppd resistor's value, w and l drawn in um."""
    resistor = coefficients.rppd
    width = (positive(w_um, "resistor width") + RPPD_WIDTH) * MICRO
    length = positive(l_um, "resistor length") * MICRO
    return math.sqrt((resistor.rsh / math.sqrt(width * length)) ** 2
                     + (resistor.w / math.sqrt(length) / width) ** 2
                     + (resistor.l / math.sqrt(width) / length) ** 2)


def capacitor_sigma(coefficients, w_um, l_um):
    width = positive(w_um, "capacitor width") * MICRO
    length = positive(l_um, "capacitor length") * MICRO
    return coefficients.cap_cmim / math.sqrt(width * length)


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

UNIT_DEVICES = {"bias": ("diode", "mirror_nmos", "mirror_pmos"),
                "ring_stage": ("starve_nmos", "starve_pmos")}
PLAIN_DEVICES = {"bias": ("loop_nmos", "loop_pmos", "sum_pmos", "r_bias", "r_vt"),
                 "ring_stage": ("timing_cap", "inv_nmos", "inv_pmos")}
CAPACITANCES = ("device_ff", "wiring_ff")


@dataclass(frozen=True)
class Size:
    w:     float
    l:     float
    units: int = 1


def sizes_of(design, path="design"):
    """The devices that the model reads, with units where the bank draws them."""
    found = {}
    for section in ("bias", "ring_stage"):
        try:
            entries = design["sizing"][section]
        except (KeyError, TypeError):
            raise MismatchError(f"{path}: no [sizing.{section}] section") from None
        if not isinstance(entries, dict):
            raise MismatchError(f"{path}: [sizing.{section}] is not a table")
        for device in UNIT_DEVICES[section] + PLAIN_DEVICES[section]:
            field = f"{path}: sizing.{section}.{device}"
            entry = entries.get(device)
            if not isinstance(entry, dict):
                raise MismatchError(f"{field} is missing")
            size = [positive(entry.get(key), f"{field}.{key}") for key in ("w", "l")]
            if device in UNIT_DEVICES[section]:
                if "units" not in entry:
                    raise MismatchError(f"{field}.units is missing, the number of unit devices")
                size.append(whole(entry["units"], f"{field}.units"))
            found[device] = Size(*size)
        if section == "ring_stage":
            for name in CAPACITANCES:
                value = entries.get(name)
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value) or value < 0:
                    raise MismatchError(f"{path}: sizing.ring_stage.{name} must be a number "
                                        f"of fF at or above zero")
                found[name] = float(value)
    return found


def squares(size):
    return size.l / (size.w + RPPD_WIDTH)


def summing_ratio(sizes):
    """Loop current that the summing pmos puts into the diode, per loop current."""
    return (sizes["sum_pmos"].w / sizes["sum_pmos"].l) \
        / (sizes["loop_pmos"].w / sizes["loop_pmos"].l)


# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Operating:
    reference:  float    # A into the reference diode
    pull_down:  float    # A of one stage's starving nmos
    pull_up:    float    # A of one stage's starving pmos
    loop:       float    # A of the loop mirror's output into the diode
    sheet:      float    # ohm per square of rppd that gives the reference
    vgs:        float    # V of the reference diode
    vsg:        float    # V of the pmos diode
    gm_id:      dict     # 1/V of each device
    diode_gain: float    # gm of the diode times R_bias
    loop_gain:  float    # 1 / (gm/ID V_GS1 - 1) of the loop device


def gate_voltage(table, size, current, drain=None, what="device"):
    """VGS carrying current in size.units units, diode-connected unless drain is given."""
    share = current / size.units

    def error(vgs):
        return table.current(size.w, size.l, vgs, vgs if drain is None else drain) - share
    try:
        return brentq(error, GATE_LOW, float(table.vgs[-1]), xtol=1e-7)
    except ValueError:
        raise MismatchError(f"no gate voltage of the {what} ({size.w:g}/{size.l:g}, "
                            f"{size.units} units) carries {current * 1e6:.3g} uA") from None


def loop_current(nmos, size, resistance):
    """Current and V_GS1 of the threshold-referenced loop, I = V_GS1 / R_vt."""
    def error(vgs):
        return nmos.current(size.w, size.l, vgs, LOOP_DRAIN) - vgs / resistance
    try:
        vgs = brentq(error, GATE_LOW, float(nmos.vgs[-1]), xtol=1e-7)
    except ValueError:
        raise MismatchError(f"no loop current with R_vt of {resistance / 1e3:.3g} kohm") \
            from None
    return vgs / resistance, vgs


def reference_current(design, nmos, supply, sheet, path="design"):
    """Current into the reference diode at an rppd sheet resistance, in A."""
    sizes = sizes_of(design, path)
    supply = positive(supply, "supply")
    sheet = positive(sheet, "sheet resistance")
    ratio = summing_ratio(sizes)
    loop, _ = loop_current(nmos, sizes["loop_nmos"], sheet * squares(sizes["r_vt"]))
    diode, resistance = sizes["diode"], sheet * squares(sizes["r_bias"])

    def error(vgs):
        return diode.units * nmos.current(diode.w, diode.l, vgs, vgs) \
            - (supply - vgs) / resistance - ratio * loop
    try:
        vgs = brentq(error, GATE_LOW, min(supply, float(nmos.vgs[-1])) - 1e-3, xtol=1e-7)
    except ValueError:
        raise MismatchError(f"no reference current with R_bias of {resistance / 1e3:.3g} "
                            f"kohm at {supply:g} V") from None
    return (supply - vgs) / resistance + ratio * loop


def operating_point(sizes, nmos, pmos, supply, reference, sheet=None):
    """Currents and gm/ID of the mirror chain at a reference current into the diode.

    sheet is the rppd sheet resistance in ohm per square, found from the
    reference current when left out.
    """
    supply = positive(supply, "supply")
    reference = positive(reference, "reference current")
    diode, mirror_n, mirror_p = sizes["diode"], sizes["mirror_nmos"], sizes["mirror_pmos"]
    starve_n, starve_p = sizes["starve_nmos"], sizes["starve_pmos"]

    vgs = gate_voltage(nmos, diode, reference, what="reference diode")
    mirrored = reference * mirror_n.units / diode.units
    vsg = gate_voltage(pmos, mirror_p, mirrored, what="pmos diode")

    # The rppd sheet that makes R_bias and the loop carry the reference
    ratio = summing_ratio(sizes)

    def summed(sheet):
        current, _ = loop_current(nmos, sizes["loop_nmos"], sheet * squares(sizes["r_vt"]))
        return (supply - vgs) / (sheet * squares(sizes["r_bias"])) + ratio * current

    if sheet is None:
        try:
            sheet = brentq(lambda value: summed(value) - reference, *SHEETS, xtol=1e-6)
        except (ValueError, MismatchError):
            raise MismatchError(f"no rppd sheet between {SHEETS[0]:g} and {SHEETS[1]:g} ohm "
                                f"gives {reference * 1e6:.3g} uA at {supply:g} V") from None
    sheet = positive(sheet, "sheet resistance")
    loop, vgs_loop = loop_current(nmos, sizes["loop_nmos"], sheet * squares(sizes["r_vt"]))
    if not ratio * loop < reference:
        raise MismatchError(f"the loop alone carries {ratio * loop * 1e6:.3g} uA, not less "
                            f"than the reference of {reference * 1e6:.3g} uA")
    vsg_loop = gate_voltage(pmos, sizes["loop_pmos"], loop, what="loop pmos")

    points = {
        "diode":       (nmos, diode, vgs, vgs),
        "starve_nmos": (nmos, starve_n, vgs, vgs),
        "mirror_nmos": (nmos, mirror_n, vgs, supply - vsg),
        "mirror_pmos": (pmos, mirror_p, vsg, vsg),
        "starve_pmos": (pmos, starve_p, vsg, vsg),
        "loop_nmos":   (nmos, sizes["loop_nmos"], vgs_loop, LOOP_DRAIN),
        "loop_pmos":   (pmos, sizes["loop_pmos"], vsg_loop, vsg_loop),
        "sum_pmos":    (pmos, sizes["sum_pmos"], vsg_loop, supply - vgs),
    }
    gm_id = {name: table.lookup(size.w, size.l, gate, drain).gm_id
             for name, (table, size, gate, drain) in points.items()}

    return Operating(
        reference=reference,
        pull_down=reference * starve_n.units / diode.units,
        pull_up=mirrored * starve_p.units / mirror_p.units,
        loop=ratio * loop, sheet=sheet, vgs=vgs, vsg=vsg, gm_id=gm_id,
        diode_gain=gm_id["diode"] * reference * sheet * squares(sizes["r_bias"]),
        loop_gain=loop_gain(gm_id["loop_nmos"], vgs_loop))


def loop_gain(gm_id, vgs):
    """The gain a = 1 / (gm/ID V_GS1 - 1) with which the loop passes its errors."""
    product = gm_id * vgs
    if not math.isfinite(product) or product <= 1:
        raise MismatchError(f"the loop device's gm/ID times V_GS1 is {product:.3g}, at or "
                            f"below 1, so the loop has no stable current")
    return 1 / (product - 1)


# ----------------------------------------------------------------------------
# Sensitivity
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Sensitivity:
    pull_down:     float          # d ln f / d ln I of every starving nmos together
    pull_up:       float          # d ln f / d ln I of every starving pmos together
    inverter_nmos: float = 0.0    # d ln f / dV of every inverter nmos gate together
    inverter_pmos: float = 0.0    # d ln f / dV of every inverter pmos gate together


# Ranges of a sensitivity: a current's 0 to 2, an inverter gate's within 20 per V
# either way, because a stronger inverter device moves its stage's switching
# threshold and can slow the ring
LIMITS = {"pull_down": (0.0, 2.0), "pull_up": (0.0, 2.0), "inverter_nmos": (-20.0, 20.0),
          "inverter_pmos": (-20.0, 20.0)}


def stage_sensitivity(point):
    """The sizer's stage model: each edge takes its node charge over its own current.

    The model's delay does not hold the inverter devices, so their
    sensitivities are zero.
    """
    total = point.pull_down + point.pull_up
    return Sensitivity(pull_down=point.pull_up / total, pull_up=point.pull_down / total)


def checked_sensitivity(sensitivity):
    if not isinstance(sensitivity, Sensitivity):
        raise MismatchError(f"sensitivity must be a Sensitivity, got {sensitivity!r}")
    for name, (low, high) in LIMITS.items():
        value = getattr(sensitivity, name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not low <= value <= high:
            raise MismatchError(f"sensitivity {name} must lie between {low:g} and {high:g}, "
                                f"got {value!r}")
    return sensitivity


# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

# Groups whose error is a threshold in V rather than a relative current
IN_VOLTS = ("inverter nmos", "inverter pmos")


@dataclass(frozen=True)
class Group:
    name:   str
    weight: float     # d ln f per unit of the group's own error
    sigma:  float     # sigma of the group's error, relative or in V
    share:  float     # of the frequency's variance

    @property
    def sigma_pct(self):
        """The group's own part of the frequency's sigma, in %."""
        return 100 * self.weight * self.sigma

    def shown(self):
        """Weight and sigma in the group's own units."""
        if self.name in IN_VOLTS:
            return f"{self.weight:.3f} /V", f"{1e3 * self.sigma:.2f} mV"
        return f"{self.weight:.3f}", f"{100 * self.sigma:.3f} %"


@dataclass(frozen=True)
class Spread:
    corner:      str
    supply:      float
    sigma_pct:   float
    groups:      tuple
    sensitivity: Sensitivity

    def largest(self):
        return max(self.groups, key=lambda group: group.share)

    def group(self, name):
        for entry in self.groups:
            if entry.name == name:
                return entry
        raise MismatchError(f"no group {name!r}, known are "
                            f"{', '.join(entry.name for entry in self.groups)}")


def breakdown(entries, corner="", supply=math.nan, sensitivity=None):
    """A spread from (name, weight, sigma) entries of independent groups."""
    entries = list(entries)
    if not entries:
        raise MismatchError("no groups to sum")
    names = [name for name, _, _ in entries]
    if len(set(names)) != len(names):
        raise MismatchError(f"a group is named twice in {', '.join(names)}")
    for name, weight, sigma in entries:
        for what, value in (("weight", weight), ("sigma", sigma)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value < 0:
                raise MismatchError(f"group {name}: {what} must be a number at or above "
                                    f"zero, got {value!r}")
    variance = math.fsum((weight * sigma) ** 2 for _, weight, sigma in entries)
    if variance <= 0:
        raise MismatchError("every group has zero variance")
    groups = tuple(Group(name, weight, sigma, (weight * sigma) ** 2 / variance)
                   for name, weight, sigma in entries)
    return Spread(corner, supply, 100 * math.sqrt(variance), groups, sensitivity)


def corner_name(corner):
    return corner if isinstance(corner, str) else corner.name


def check_table(table, kind, corner):
    if getattr(table, "device", None) != kind:
        raise MismatchError(f"the {kind} table holds {getattr(table, 'device', None)!r}")
    process = getattr(corner, "process", None)
    if process is not None and table.process != process:
        raise MismatchError(f"the {kind} table is at {table.process}, the corner "
                            f"{corner_name(corner)} at {process}")


def predict(design, nmos_table, pmos_table, corner, supply, reference_current,
            sensitivity=None, kit_coefficients=None, path="design", sheet=None):
    """Sigma over mean of the ring frequency from every group's mismatch, in %.

    reference_current (A) is the current into the reference diode at this
    corner and supply. sensitivity holds the frequency's sensitivity to the
    starving currents and the inverter gates, from sensitivity_runs; left out,
    the sizer's stage model stands in, which has no inverter term and reads
    low where the starving devices leave saturation during their edges (1.78
    against 2.60 % sampled for two 1.59 um by 3 um units a device). Giving
    the corner's rppd sheet (ohm per square) saves its search, which takes
    most of the time of a prediction.
    """
    sizes = sizes_of(design, path)
    check_table(nmos_table, "nmos", corner)
    check_table(pmos_table, "pmos", corner)
    found = coefficients() if kit_coefficients is None else kit_coefficients
    point = operating_point(sizes, nmos_table, pmos_table, supply, reference_current, sheet)
    sensitivity = stage_sensitivity(point) if sensitivity is None \
        else checked_sensitivity(sensitivity)
    down, up = sensitivity.pull_down, sensitivity.pull_up
    gm_id = point.gm_id

    def sigma(name, kind):
        size = sizes[name]
        return group_sigma(found, kind, size.w, size.l, size.units, gm_id[name])

    # A diode error moves its gate by the error over gm/ID, and R_bias takes
    # back the part 1 / (1 + gm R_bias) of it. A change of the reference moves
    # each starving current in the ratio of the devices' gm/ID.
    held = point.diode_gain / (1 + point.diode_gain)
    down_ratio = gm_id["starve_nmos"] / gm_id["diode"]
    mirror_ratio = gm_id["mirror_nmos"] / gm_id["diode"]
    up_ratio = gm_id["starve_pmos"] / gm_id["mirror_pmos"]
    shared = held * (down * down_ratio + up * up_ratio * mirror_ratio)

    # The loop current is V_GS1 / R_vt with the loop device at the current
    # that the loop pmos mirrors into it, so its errors pass with the gain
    # a = 1 / (gm/ID V_GS1 - 1); the summing pmos scales the loop's share.
    gain = point.loop_gain
    loop_share = point.loop / point.reference
    bias_share = 1 - loop_share

    # The starving devices of one stage move one edge of ten, and its plate
    # the two edges of its own node
    stage_down, stage_up = down / STAGES, up / STAGES
    timing = sizes["timing_cap"]
    plate = CMIM * timing.w * timing.l * 1e15
    node = plate / (plate + sizes["device_ff"] + sizes["wiring_ff"])

    entries = [
        ("reference diode",   shared,                           sigma("diode", "nmos")),
        ("nmos mirror input", up * up_ratio * mirror_ratio,     sigma("mirror_nmos", "nmos")),
        ("pmos diode",        up * up_ratio,                    sigma("mirror_pmos", "pmos")),
        ("starving nmos",     stage_down * math.sqrt(STAGES),   sigma("starve_nmos", "nmos")),
        ("starving pmos",     stage_up * math.sqrt(STAGES),     sigma("starve_pmos", "pmos")),
        ("loop pmos",         shared * loop_share * math.hypot(1 + gain, gain),
         sigma("loop_pmos", "pmos")),
        ("summing pmos",      shared * loop_share,              sigma("sum_pmos", "pmos")),
        ("loop device",       shared * loop_share * gain,       sigma("loop_nmos", "nmos")),
        ("bias resistor",     shared * bias_share,
         resistor_sigma(found, sizes["r_bias"].w, sizes["r_bias"].l)),
        ("loop resistor",     shared * loop_share * (1 + gain),
         resistor_sigma(found, sizes["r_vt"].w, sizes["r_vt"].l)),
        ("timing capacitors", node / STAGES * math.sqrt(STAGES),
         capacitor_sigma(found, timing.w, timing.l)),
        ("inverter nmos",     abs(sensitivity.inverter_nmos) / STAGES * math.sqrt(STAGES),
         threshold_sigma(found, "nmos", sizes["inv_nmos"])),
        ("inverter pmos",     abs(sensitivity.inverter_pmos) / STAGES * math.sqrt(STAGES),
         threshold_sigma(found, "pmos", sizes["inv_pmos"])),
    ]
    return breakdown(entries, corner_name(corner), float(supply), sensitivity)


def spread_table(spread):
    found = spread.sensitivity
    lines = [f"Predicted spread at {spread.corner} and {spread.supply:g} V, sensitivity "
             f"{found.pull_down:.3f} to the pull-down and {found.pull_up:.3f} to the pull-up "
             f"currents, {found.inverter_nmos:.2f} and {found.inverter_pmos:.2f} per V to the "
             f"inverter gates.",
             "",
             "| Group | Weight | Sigma | Part of the spread | Share of the variance |",
             "|---|---|---|---|---|"]
    for group in spread.groups:
        weight, sigma = group.shown()
        lines.append(f"| {group.name} | {weight} | {sigma} | {group.sigma_pct:.3f} % | "
                     f"{100 * group.share:.1f} % |")
    lines.append(f"| total | | | {spread.sigma_pct:.3f} % | 100 % |")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Sample bench
# ----------------------------------------------------------------------------

# Instances of each group, by cell and instance name. A unit device is named
# by its group's name and its index (xmns0, xmns1 and so on). The mirror
# banks hold the reference units and every stage's starving units, and their
# dummies belong to no group.
RING_CELLS = ("ring_stage", "ring_stage_high", "ring_nand_stage")
GROUPS = {
    "reference diode":   {"nmos_bank": ("xdn",)},
    "nmos mirror input": {"nmos_bank": ("xmm",)},
    "pmos diode":        {"pmos_bank": ("xdp",)},
    "starving nmos":     {"nmos_bank": ("xmns",)},
    "starving pmos":     {"pmos_bank": ("xmps",)},
    "loop pmos":         {"bias_core": ("xm3", "xm4")},
    "summing pmos":      {"bias_core": ("xm5",)},
    "loop device":       {"bias_core": ("xm1",)},
    "bias resistor":     {"bias_core": ("xrb",)},
    "loop resistor":     {"bias_core": ("xrv",)},
    "timing capacitors": {cell: ("xct",) for cell in RING_CELLS},
    "inverter nmos":     {cell: ("xmni",) for cell in RING_CELLS},
    "inverter pmos":     {cell: ("xmpi",) for cell in RING_CELLS},
}
OTHERS   = "other devices"
DRAWN    = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")
MODELS   = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}       # sign of a stronger gate
SIDES    = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def members(group):
    if group == OTHERS:
        return {}
    if group not in GROUPS:
        raise MismatchError(f"no group {group!r}, known are {', '.join(GROUPS)}, {OTHERS}")
    return GROUPS[group]


def belongs(cell, name, group):
    if group == OTHERS:
        return not any(belongs(cell, name, other) for other in GROUPS)
    return any(re.fullmatch(rf"{re.escape(prefix)}\d*", name, re.IGNORECASE)
               for prefix in members(group).get(cell, ()))


def instance_lines(text):
    """(line index, cell, instance name) of every kit device of a netlist."""
    cell, found = None, []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            cell = words[1].lower() if len(words) > 1 else None
        elif head.startswith(".ends"):
            cell = None
        elif head.startswith("x") and any(word.lower() in DRAWN for word in words[1:]):
            following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
            if following.startswith("+"):
                raise MismatchError(f"{words[0]} of {cell} continues on a + line, which the "
                                    f"bench cannot edit")
            found.append((index, cell, words[0]))
    return found


def confine(text, group):
    """The netlist with every kit device's draw off outside the group."""
    lines = text.splitlines()
    kept = 0
    for index, cell, name in instance_lines(text):
        if belongs(cell, name, group):
            kept += 1
        else:
            lines[index] += "  mm_ok=0"
    if not kept:
        raise MismatchError(f"group {group} matches no device of the netlist")
    return "\n".join(lines)


def scale_widths(text, group, factor):
    """The netlist with the group's device widths times factor."""
    lines = text.splitlines()
    scaled = 0
    for index, cell, name in instance_lines(text):
        if not belongs(cell, name, group):
            continue
        line, count = re.subn(r"\bw=([0-9.eE+-]+)u\b",
                              lambda match: f"w={float(match.group(1)) * factor:.6g}u",
                              lines[index])
        if count != 1:
            raise MismatchError(f"{name} of {cell} has no single w=...u to scale")
        lines[index] = line
        scaled += 1
    if not scaled:
        raise MismatchError(f"group {group} matches no device of the netlist")
    return "\n".join(lines)


def shift_gates(text, group, volts):
    """The netlist with the group's gates driven harder by volts, from sources in each cell."""
    lines = text.splitlines()
    shifted = {}
    for index, cell, name in instance_lines(text):
        if not belongs(cell, name, group):
            continue
        words = lines[index].split()
        model = next(word.lower() for word in words[1:] if word.lower() in DRAWN)
        if model not in MODELS:
            raise MismatchError(f"{name} of {cell} is {model}, which has no gate to shift")
        drain, gate = words[1], words[2]
        words[2] = f"{gate}_{SIDES[model]}_{drain}_shifted"
        lines[index] = "  ".join(words)
        shifted.setdefault(cell, {}).setdefault((gate, drain), model)
    if not shifted:
        raise MismatchError(f"group {group} matches no device of the netlist")

    # Give each drain net its own source, so that every stage's units in a
    # bank are driven apart as they were inside their stage cells. One source
    # for the whole bank moved the pull-up run by 32 ppm through ngspice's
    # step control, which changed the sized design's pull-up sensitivity in
    # its third decimal.
    found, cell = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower() if len(words) > 1 else None
        if words and words[0].lower().startswith(".ends") and cell in shifted:
            for (gate, drain), model in shifted[cell].items():
                side = SIDES[model]
                found.append(f"vshift_{gate}_{side}_{drain}  {gate}_{side}_{drain}_shifted  "
                             f"{gate}  {MODELS[model] * volts:g}")
        found.append(line)
    return "\n".join(found)


# A 100 ps step moved the frequency of a sample by 25 ppm against 50 ps and
# halved the cost of a run (12 against 25 s of one core at tt). The window
# stops 2 periods after the last measured rise at 0.75 times the target's
# frequency, which a sample at tt reaches only 5 sigma away at 5 %.
@dataclass(frozen=True)
class Timing:
    ring_start: float = 100e-9
    first_rise: int   = 3
    last_rise:  int   = 11
    slowest:    float = 0.75
    step:       float = 100e-12

    def stop(self, frequency):
        return self.ring_start + (self.last_rise + 2) / (self.slowest * frequency)


TIMING = Timing()


def design_target(design, path):
    try:
        return target.check(design.get("target") if isinstance(design, dict) else None, path)
    except target.TargetError as error:
        raise MismatchError(str(error)) from None


# The frequency is set by the bias core and the ring, so the bench runs the
# macro with its gate closed, as the drift bench does, and reads clk_ring.
def deck(design, corner, supply, kit, seed=0, group=None, scale=(), shift=(), timing=TIMING,
         path=SOURCE):
    """The macro at one corner and supply, every draw from seed, or the group's alone."""
    supply = positive(supply, "supply")
    record = design_target(design, path)
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise MismatchError(f"seed must be a whole number at or above zero, got {seed!r}")
    try:
        text = macro_bench.macro_text(design, macro_bench.wiring_of(design),
                                      macro_bench.route_of(design))
    except macro_bench.BenchError as error:
        raise MismatchError(str(error)) from None
    if group is not None:
        if not seed:
            raise MismatchError(f"group {group} needs a seed, without one nothing is drawn")
        members(group)
        text = confine(text, group)
    for name, factor in scale:
        members(name)
        text = scale_widths(text, name, positive(factor, f"{name} width factor"))
    for name, volts in shift:
        members(name)
        text = shift_gates(text, name, positive(volts, f"{name} gate shift"))

    half = supply / 2
    drawn = "no mismatch"
    if seed:
        drawn = f"mismatch seed {seed}" + (f", {group} alone" if group else "")
    header = [*kit.corner_lines(corner.process, corner.res, corner.cap, bool(seed)),
              f".temp {corner.temp:g}"]
    if seed:
        header.append(f".option seed={seed}")
    return "\n".join([
        f"* wake-up clock at {corner.name} and {supply:g} V, {drawn}",
        *header,
        "",
        text,
        f"vdd      vdd      0  {supply:g}",
        "vss      vss      0  0",
        macro_bench.step_source("vbias", "bias_en", supply, macro_bench.BIAS_START),
        macro_bench.step_source("vring", "ring_en", supply, timing.ring_start),
        "vgate    gate_en  0  0",
        "xdut     vdd  vss  bias_en  ring_en  gate_en  bias_ok  gate_open  clk_ring  clk_out  "
        "wakeup_clock",
        f"cload    clk_out  vss  {record.load:g}",
        "",
        ".control",
        f"tran {timing.step:g} {timing.stop(record.frequency):g} 0 {timing.step:g}",
        f"meas tran t_first when v(clk_ring)={half:g} rise={timing.first_rise}",
        f"meas tran t_last when v(clk_ring)={half:g} rise={timing.last_rise}",
        f"let freq_mhz = {timing.last_rise - timing.first_rise} / (t_last - t_first) / 1e6",
        "print freq_mhz",
        ".endc",
        ".end",
    ])


def frequency(text, folder, name, kit):
    run = spice.run_folder(folder, name)
    try:
        return spice.run(text, run, ("freq_mhz",), kit)["freq_mhz"]
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None


# ----------------------------------------------------------------------------
# Sensitivity runs
# ----------------------------------------------------------------------------

STEP    = 0.02      # relative current step of each run, from the device tables
INVERT  = 0.01      # V on the inverter gates

# The starving devices' gates are driven harder by STEP over their gm/ID,
# as a threshold error would, because a width step reads the pull-down
# sensitivity too high where a starving device leaves saturation during its
# edge (0.88 against 0.82 at the gate, for two 1.59 um by 3 um units a
# device). Each bias group is made
# wider, which moves every starving gate as its own errors do: the diode
# lowers the pull-down and pull-up gates, the nmos mirror input raises the
# pull-up gate and the pmos diode lowers it. The inverter gates take INVERT
# from a source in series with the stage input.
SIGNS = {"reference diode": -1, "nmos mirror input": 1, "pmos diode": -1}


@dataclass(frozen=True)
class Runs:
    sensitivity: Sensitivity
    weights:     dict      # group -> d ln f / d ln I of the group, signed
    frequencies: dict      # MHz of each run


def sensitivity_runs(design, nmos, pmos, corner, supply, reference, folder, kit=None,
                     workers=3, step=STEP, path=SOURCE, weights=True):
    """Sensitivities and the bias groups' weights from ngspice, one run a step.

    Each run's current step is read from the device table at the device's own
    operating point, the starving devices' with VDS equal to VGS as in the
    prediction. Without weights the bias groups' runs are left out and the
    weights are empty.
    """
    kit = find_kit() if kit is None else kit
    sizes = sizes_of(design, path)
    point = operating_point(sizes, nmos, pmos, supply, reference)
    step = positive(step, "current step")
    factor = 1 + step
    down = step / point.gm_id["starve_nmos"]
    up = step / point.gm_id["starve_pmos"]
    cases = {
        "nominal":           {},
        "pull_down":         {"shift": (("starving nmos", down),)},
        "pull_up":           {"shift": (("starving pmos", up),)},
        "inverter_nmos":     {"shift": (("inverter nmos", INVERT),)},
        "inverter_pmos":     {"shift": (("inverter pmos", INVERT),)},
        **{name: {"scale": ((name, factor),)} for name in (SIGNS if weights else ())},
    }
    decks = {name: deck(design, corner, supply, kit, path=path, **change)
             for name, change in cases.items()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {name: pool.submit(frequency, text, folder,
                                     "step_" + name.replace(" ", "_"), kit)
                   for name, text in decks.items()}
        found = {name: future.result() for name, future in futures.items()}

    def change(name):
        return math.log(found[name] / found["nominal"])

    def ratio(table, size, gate, drain, shift=0.0, widen=1.0):
        return math.log(table.current(size.w * widen, size.l, gate + shift, drain)
                        / table.current(size.w, size.l, gate, drain))

    starve_n, starve_p = sizes["starve_nmos"], sizes["starve_pmos"]
    sensitivity = Sensitivity(
        pull_down=change("pull_down") / ratio(nmos, starve_n, point.vgs, point.vgs, down),
        pull_up=change("pull_up") / ratio(pmos, starve_p, point.vsg, point.vsg, up),
        inverter_nmos=change("inverter_nmos") / INVERT,
        inverter_pmos=change("inverter_pmos") / INVERT)
    where = {
        "reference diode":   (nmos, sizes["diode"], point.vgs, point.vgs),
        "nmos mirror input": (nmos, sizes["mirror_nmos"], point.vgs, supply - point.vsg),
        "pmos diode":        (pmos, sizes["mirror_pmos"], point.vsg, point.vsg),
    }
    bias_weights = {name: change(name) / ratio(table, size, gate, drain, widen=factor)
                    for name, (table, size, gate, drain) in where.items() if name in found}
    return Runs(sensitivity, bias_weights, found)


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Statistics:
    count:  int
    mean:   float
    sigma:  float
    low:    float      # sigma over mean, 90 % interval, %
    high:   float

    @property
    def ratio_pct(self):
        return 100 * self.sigma / self.mean


CONFIDENCE = 0.90


def statistics(values, confidence=CONFIDENCE):
    """Mean, sample sigma and the chi-square interval of sigma over mean."""
    values = list(values)
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples, the spread needs 2 or more")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise MismatchError(f"sample {value!r} is not a frequency above zero")
    count = len(values)
    mean = math.fsum(values) / count
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (count - 1))
    tail = (1 - confidence) / 2
    scale = 100 * sigma / mean
    low = scale * math.sqrt((count - 1) / chi2.ppf(1 - tail, count - 1))
    high = scale * math.sqrt((count - 1) / chi2.ppf(tail, count - 1))
    return Statistics(count, mean, sigma, low, high)


BENCHES = ("macro", "run")


def samples(design, corner, supply, seeds, folder, workers, kit=None, group=None,
            bench="macro", progress=None, path=SOURCE):
    """Frequencies in MHz of one mismatch sample a seed, in the order of the seeds."""
    kit = find_kit() if kit is None else kit
    if bench not in BENCHES:
        raise MismatchError(f"bench {bench!r} is not one of {', '.join(BENCHES)}")
    if bench == "run" and group is not None:
        raise MismatchError("the run bench draws every device, a group runs on the macro bench")
    seeds = list(seeds)
    if not seeds or any(isinstance(seed, bool) or not isinstance(seed, int) or seed < 1
                        for seed in seeds):
        raise MismatchError(f"seeds must be whole numbers of 1 or more, got {seeds!r}")
    label = "all" if group is None else group.replace(" ", "_")
    folder = Path(folder) / label

    def one(seed):
        if bench == "run":
            run = spice.run_folder(folder, f"run_seed{seed}")
            try:
                return benches.run("run", design, corner, supply, run, kit, seed=seed,
                                   figures=("freq_mhz",)).figures["freq_mhz"]
            except benches.BenchError as error:
                raise MismatchError(str(error)) from None
        return frequency(deck(design, corner, supply, kit, seed, group, path=path), folder,
                         f"seed{seed}", kit)

    # Decks are built ahead of the pool so that a bad design stops every run
    if bench == "macro":
        deck(design, corner, supply, kit, seeds[0], group, path=path)
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(one, seed): seed for seed in seeds}
        try:
            for future in concurrent.futures.as_completed(futures):
                found[futures[future]] = future.result()
                if progress and len(found) % 10 == 0:
                    progress(f"mismatch: {label} {len(found)} of {len(seeds)} samples")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return [found[seed] for seed in seeds]


# ----------------------------------------------------------------------------
# Check
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class GroupCheck:
    name:       str
    predicted:  float     # %, the group's part of the spread
    sampled:    Statistics


@dataclass(frozen=True)
class Check:
    corner:      str
    supply:      float
    bench:       str
    seeds:       tuple
    sampled:     Statistics
    model:       Spread     # the stage model's sensitivity
    measured:    Spread     # the sensitivity of the sensitivity runs
    groups:      tuple      # GroupCheck, one a group, when run
    weights:     dict       # signed weight of each bias group from the runs

    def inside(self):
        """The measured-sensitivity prediction inside the samples' interval."""
        return self.sampled.low <= self.measured.sigma_pct <= self.sampled.high


def seed_span(seeds):
    seeds = list(seeds)
    if seeds == list(range(seeds[0], seeds[0] + len(seeds))):
        return f"seeds {seeds[0]} to {seeds[-1]}"
    return "seeds " + ", ".join(str(seed) for seed in seeds)


def report(found, command):
    sampled, measured = found.sampled, found.measured.sensitivity
    lines = [
        f"Made by `{command}`, {sampled.count} samples ({seed_span(found.seeds)}) of the "
        f"{found.bench} bench at {found.corner} and {found.supply:g} V.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| sample mean | {sampled.mean:.3f} MHz |",
        f"| sample sigma | {sampled.sigma:.3f} MHz |",
        f"| sigma over mean | {sampled.ratio_pct:.2f} % |",
        f"| {100 * CONFIDENCE:g} % interval (chi-square) | {sampled.low:.2f} to "
        f"{sampled.high:.2f} % |",
        f"| predicted, sensitivity of the stage model ({found.model.sensitivity.pull_down:.3f} "
        f"and {found.model.sensitivity.pull_up:.3f}) | {found.model.sigma_pct:.2f} % |",
        f"| predicted, sensitivity of ngspice ({measured.pull_down:.3f} and "
        f"{measured.pull_up:.3f}, inverters {measured.inverter_nmos:.2f} and "
        f"{measured.inverter_pmos:.2f} per V) | {found.measured.sigma_pct:.2f} % |",
    ]
    if found.weights:
        lines += [
            "",
            f"Weight of each bias group (d ln f over d ln I of the group), predicted with "
            f"the sensitivity of ngspice against a run with the group {100 * STEP:g} % wider.",
            "",
            "| Group | Predicted | ngspice |",
            "|---|---|---|",
        ]
        for name, weight in found.weights.items():
            predicted = SIGNS[name] * found.measured.group(name).weight
            lines.append(f"| {name} | {predicted:+.3f} | {weight:+.3f} |")
    if found.groups:
        lines += [
            "",
            f"Each group drawn alone (mm_ok=0 on every other device), against its part of "
            f"the prediction with the sensitivity of ngspice.",
            "",
            "| Group | Predicted | Samples | Sigma over mean | "
            f"{100 * CONFIDENCE:g} % interval |",
            "|---|---|---|---|---|",
        ]
        for entry in found.groups:
            lines.append(f"| {entry.name} | {entry.predicted:.2f} % | {entry.sampled.count} | "
                         f"{entry.sampled.ratio_pct:.2f} % | {entry.sampled.low:.2f} to "
                         f"{entry.sampled.high:.2f} % |")
    return "\n".join(lines)


def check(design, nmos, pmos, corner, supply, reference, folder, workers, seeds,
          group_seeds=(), bench="macro", kit=None, progress=print, path=SOURCE):
    """Samples of the whole design and of each group against the prediction."""
    kit = find_kit() if kit is None else kit
    found_coefficients = coefficients(kit)
    folder = Path(folder)
    model = predict(design, nmos, pmos, corner, supply, reference,
                    kit_coefficients=found_coefficients, path=path)
    runs = sensitivity_runs(design, nmos, pmos, corner, supply, reference, folder, kit,
                            workers, path=path)
    sensitivity = runs.sensitivity
    measured = predict(design, nmos, pmos, corner, supply, reference, sensitivity,
                       found_coefficients, path)
    progress(f"mismatch: predicted {model.sigma_pct:.2f} % with the stage model's "
             f"sensitivity, {measured.sigma_pct:.2f} % with ngspice's "
             f"({sensitivity.pull_down:.3f}, {sensitivity.pull_up:.3f}, "
             f"{sensitivity.inverter_nmos:.2f} and {sensitivity.inverter_pmos:.2f} per V)")

    sampled = statistics(samples(design, corner, supply, seeds, folder, workers, kit,
                                 bench=bench, progress=progress, path=path))
    groups = []
    if group_seeds:
        for name in (*GROUPS, OTHERS):
            values = samples(design, corner, supply, group_seeds, folder, workers, kit,
                             group=name, progress=progress, path=path)
            predicted = 0.0 if name == OTHERS else measured.group(name).sigma_pct
            groups.append(GroupCheck(name, predicted, statistics(values)))
    return Check(corner.name, float(supply), bench, tuple(seeds), sampled, model, measured,
                 tuple(groups), runs.weights)


FOLDER  = Path("build") / "mismatch"
SAMPLES = 100


def check_file(path, limits=tables.LIMITS, folder=FOLDER, workers=4, count=SAMPLES,
               group_count=0, bench="macro", kit=None, progress=print):
    """The check of a sized file at tt and its typical supply, seeds 1 to count."""
    kit = find_kit() if kit is None else kit
    try:
        design = netlist.load_design(path)
    except netlist.NetlistError as error:
        raise MismatchError(str(error)) from None
    record = design_target(design, path)
    sizes_of(design, path)

    # A spread needs two samples, so a count that would fail after the runs fails here
    if isinstance(count, bool) or not isinstance(count, int) or count < 2:
        raise MismatchError(f"samples must be a whole number of 2 or more, got {count!r}")
    if isinstance(group_count, bool) or not isinstance(group_count, int) or group_count < 0 \
            or group_count == 1:
        raise MismatchError(f"group samples must be 0 or a whole number of 2 or more, got "
                            f"{group_count!r}")

    tables.build(limits, tables.FOLDER, workers, progress=progress, kit=kit)
    corner = next((entry for entry in tables.corners(limits) if entry.name == "tt"), None)
    if corner is None or corner.process != "tt":
        raise MismatchError(f"{limits}: no corner tt at the typical process")
    nmos = tables.load(corner, "nmos", tables.FOLDER)
    pmos = tables.load(corner, "pmos", tables.FOLDER)

    # The sheet of the corner's rppd, as the sizer's stage tables take it
    folder = Path(folder) / Path(path).stem
    run = spice.run_folder(folder, f"rppd_{corner.name}")
    try:
        sheet = spice.run(stage_tables.resistor_deck(corner, kit), run, ("sheet",),
                          kit)["sheet"]
    except spice.SpiceError as error:
        raise MismatchError(str(error)) from None
    reference = reference_current(design, nmos, record.supply, sheet, path)
    progress(f"mismatch: {reference * 1e6:.3f} uA into the reference diode at "
             f"{corner.name} and {record.supply:g} V, rppd {sheet:.1f} ohm per square")

    return check(design, nmos, pmos, corner, record.supply, reference, folder, workers,
                 tuple(range(1, count + 1)), tuple(range(1, group_count + 1)), bench, kit,
                 progress, str(path))
