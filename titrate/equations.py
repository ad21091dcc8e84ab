# ============================================================================
# equations.py    hand formulas of the amplifiers chapter
# ============================================================================
#
# SI units throughout. Currents, Early voltages, overdrives and conductances
# are magnitudes, so p-channel and pnp devices take positive values too.
# Poles are returned in rad/s as positive numbers.
# Sections and equation numbers refer to the Amplifiers chapter.

import math
import numbers


def real(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) \
            or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def positive(name, value):
    value = real(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {value!r}")
    return value


def non_negative(name, value):
    value = real(name, value)
    if value < 0:
        raise ValueError(f"{name} must not be negative, not {value!r}")
    return value


# ----------------------------------------------------------------------------
# Inverter gain (Section 6.1)
# ----------------------------------------------------------------------------

# Eq. 6.1-70 and 6.1-71, bias current cancels
def bjt_inverter_gain(early_voltage_npn, early_voltage_pnp, thermal_voltage):
    early_voltage_npn = positive("early_voltage_npn", early_voltage_npn)
    early_voltage_pnp = positive("early_voltage_pnp", early_voltage_pnp)
    thermal_voltage   = positive("thermal_voltage", thermal_voltage)
    return -(1 / thermal_voltage) / (1 / early_voltage_npn + 1 / early_voltage_pnp)


# Eq. 6.1-71 with gds in place of go
def mos_inverter_gain(gm, gds_driver, gds_load):
    gm         = positive("gm", gm)
    gds_driver = positive("gds_driver", gds_driver)
    gds_load   = positive("gds_load", gds_load)
    return -gm / (gds_driver + gds_load)


# ----------------------------------------------------------------------------
# Square-law sizing
# ----------------------------------------------------------------------------

# Saturation current solved for W/L, Examples 6.1-5 and 6.2-2
def square_law_aspect(current, transconductance_parameter, gate_source_voltage,
                      threshold_voltage, channel_modulation=0.0,
                      drain_source_voltage=0.0):
    current                    = positive("current", current)
    transconductance_parameter = positive("transconductance_parameter",
                                          transconductance_parameter)
    gate_source_voltage        = positive("gate_source_voltage", gate_source_voltage)
    threshold_voltage          = positive("threshold_voltage", threshold_voltage)
    channel_modulation         = non_negative("channel_modulation", channel_modulation)
    drain_source_voltage       = non_negative("drain_source_voltage", drain_source_voltage)

    overdrive = gate_source_voltage - threshold_voltage
    if overdrive <= 0:
        raise ValueError(f"gate_source_voltage {gate_source_voltage} must lie above "
                         f"threshold_voltage {threshold_voltage}")
    return 2 * current / (transconductance_parameter * overdrive ** 2
                          * (1 + channel_modulation * drain_source_voltage))


# gm = sqrt(2 K' (W/L) I), as used in Examples 6.2-1 and 6.2-2
def square_law_transconductance(current, transconductance_parameter, aspect):
    current                    = positive("current", current)
    transconductance_parameter = positive("transconductance_parameter",
                                          transconductance_parameter)
    aspect                     = positive("aspect", aspect)
    return math.sqrt(2 * transconductance_parameter * aspect * current)


# ----------------------------------------------------------------------------
# Inverter poles
# ----------------------------------------------------------------------------

# Voltage-driven, Eq. 6.1-22 and 6.2-1 (BJT form Eq. 6.1-77)
def voltage_driven_pole(output_conductance, output_capacitance, feedback_capacitance):
    output_conductance   = positive("output_conductance", output_conductance)
    output_capacitance   = positive("output_capacitance", output_capacitance)
    feedback_capacitance = non_negative("feedback_capacitance", feedback_capacitance)
    return output_conductance / (output_capacitance + feedback_capacitance)


# Current-driven, Eq. 6.1-29 and 6.2-2 (BJT form Eq. 6.1-78)
def current_driven_pole(input_conductance, output_conductance, gm, feedback_capacitance):
    input_conductance    = positive("input_conductance", input_conductance)
    output_conductance   = positive("output_conductance", output_conductance)
    gm                   = positive("gm", gm)
    feedback_capacitance = positive("feedback_capacitance", feedback_capacitance)
    return input_conductance * output_conductance / (gm * feedback_capacitance)


# ----------------------------------------------------------------------------
# Cascode (Section 6.2)
# ----------------------------------------------------------------------------

# Voltage-driven cascode gain, Eq. 6.2-9 (BJT form Eq. 6.2-24 with gmb = 0).
# The printed exact form of Eq. 6.2-9 has lost its minus sign, so the sign
# is taken from its own approximation -gm1/gds2 and from Eq. 6.2-24.
def cascode_gain(gm_driver, gds_driver, gm_cascode, gds_cascode, gds_load,
                 gmb_cascode=0.0):
    gm_driver   = positive("gm_driver", gm_driver)
    gds_driver  = positive("gds_driver", gds_driver)
    gm_cascode  = positive("gm_cascode", gm_cascode)
    gds_cascode = positive("gds_cascode", gds_cascode)
    gds_load    = positive("gds_load", gds_load)
    gmb_cascode = non_negative("gmb_cascode", gmb_cascode)

    numerator   = gm_driver * (gm_cascode + gmb_cascode + gds_cascode)
    denominator = (gds_driver * gds_load + gds_driver * gds_cascode
                   + gds_load * gds_cascode + gds_load * (gm_cascode + gmb_cascode))
    return -numerator / denominator


# One cascoded sink or source, the terms of Eq. 6.2-16
def cascoded_conductance(gds_device, gds_cascode, gm_cascode, gmb_cascode=0.0):
    gds_device  = positive("gds_device", gds_device)
    gds_cascode = positive("gds_cascode", gds_cascode)
    gm_cascode  = positive("gm_cascode", gm_cascode)
    gmb_cascode = non_negative("gmb_cascode", gmb_cascode)
    return (gds_device * gds_cascode
            / (gds_device + gds_cascode + gm_cascode + gmb_cascode))


# Fully cascoded inverter, exact form of Eq. 6.2-16
def fully_cascoded_output_resistance(gds_driver, gds_driver_cascode, gm_driver_cascode,
                                     gds_load, gds_load_cascode, gm_load_cascode,
                                     gmb_driver_cascode=0.0, gmb_load_cascode=0.0):
    sink   = cascoded_conductance(gds_driver, gds_driver_cascode,
                                  gm_driver_cascode, gmb_driver_cascode)
    source = cascoded_conductance(gds_load, gds_load_cascode,
                                  gm_load_cascode, gmb_load_cascode)
    return 1 / (sink + source)


# ----------------------------------------------------------------------------
# Differential pair (Section 6.3.1)
# ----------------------------------------------------------------------------

# Differential in, single-ended out, Eq. 6.3-15 with beta = K' W/L
def differential_pair_transconductance(beta, tail_current):
    beta         = positive("beta", beta)
    tail_current = positive("tail_current", tail_current)
    return math.sqrt(beta * tail_current / 4)
