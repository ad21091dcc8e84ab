# ============================================================================
# test_equations.py    worked values of the amplifiers chapter
# ============================================================================

import math

import pytest

from titrate import equations


def close(value, printed, digits):
    return abs(value - printed) <= 0.5 * 10.0 ** -digits


# ----------------------------------------------------------------------------
# Inverter gain, Example 6.1-4
# ----------------------------------------------------------------------------

def test_bjt_inverter_gain_is_minus_1544():
    gain = equations.bjt_inverter_gain(200.0, 50.0, 25.9e-3)
    assert close(gain, -1544, 0)


def test_bjt_inverter_gain_second_case():
    # Only the thermal voltage halved, so a swapped or doubled term shows
    gain = equations.bjt_inverter_gain(100.0, 400.0, 12.95e-3)
    assert gain == pytest.approx(-(1 / 12.95e-3) / (1 / 100 + 1 / 400), rel=1e-12)
    assert gain == pytest.approx(-6177.6, abs=0.05)


def test_mos_inverter_gain_matches_bjt_form():
    # gm = I/Vt and go = I/VAF at the example's 1.53 mA
    current = 1.53e-3
    gain    = equations.mos_inverter_gain(current / 25.9e-3, current / 200, current / 50)
    assert close(gain, -1544, 0)


def test_mos_inverter_gain_of_example_6_2_2():
    # Current-sink inverter at 100 uA, printed as -36.5
    gain = equations.mos_inverter_gain(109.5e-6, 1e-6, 2e-6)
    assert close(gain, -36.5, 1)


@pytest.mark.parametrize("arguments", [(0, 1e-6, 1e-6), (1e-3, -1e-6, 1e-6),
                                       (1e-3, 1e-6, math.nan), ("1", 1e-6, 1e-6)])
def test_mos_inverter_gain_refuses_bad_values(arguments):
    with pytest.raises(ValueError):
        equations.mos_inverter_gain(*arguments)


# ----------------------------------------------------------------------------
# Square-law sizing, Examples 6.1-5 and 6.2-2
# ----------------------------------------------------------------------------

# The factors 1.05, 1.1 and 1.02 are taken as printed in the examples, as
# lambda times VDS of 0.02 x 2.5 V, 0.04 x 2.5 V and 0.02 x 1 V.

def test_nmos_aspect_is_2_59():
    aspect = equations.square_law_aspect(100e-6, 24e-6, 2.5, 0.75, 0.02, 2.5)
    assert close(aspect, 2.59, 2)


def test_pmos_aspect_is_7_42():
    aspect = equations.square_law_aspect(100e-6, 8e-6, 2.5, 0.75, 0.04, 2.5)
    assert close(aspect, 7.42, 2)


def test_cascoded_load_aspect_is_43_6():
    aspect = equations.square_law_aspect(100e-6, 8e-6, 1.5, 0.75, 0.02, 1.0)
    assert close(aspect, 43.6, 1)


def test_aspect_second_case():
    # Gate and threshold swapped must refuse, the current doubled must double
    with pytest.raises(ValueError):
        equations.square_law_aspect(100e-6, 24e-6, 0.75, 2.5)
    single = equations.square_law_aspect(100e-6, 24e-6, 2.5, 0.75)
    double = equations.square_law_aspect(200e-6, 24e-6, 2.5, 0.75)
    assert single == pytest.approx(2 * 100e-6 / (24e-6 * 1.75 ** 2), rel=1e-12)
    assert double == pytest.approx(2 * single, rel=1e-12)


def test_transconductance_of_example_6_2_1():
    # M1 at 6.626 uA with K' = 24 uA/V^2 and W/L = 1, printed 17.83 uS
    gm = equations.square_law_transconductance(6.626e-6, 24e-6, 1.0)
    assert close(gm * 1e6, 17.83, 2)
    gm = equations.square_law_transconductance(6.626e-6, 8e-6, 1.0)
    assert close(gm * 1e6, 10.3, 1)


# ----------------------------------------------------------------------------
# Inverter poles, Example 6.1-4
# ----------------------------------------------------------------------------

def test_voltage_driven_pole_is_57_1_mrad():
    pole = equations.voltage_driven_pole(7.67e-6 + 30.7e-6, 0.169e-12 + 0.335e-12, 0.168e-12)
    assert close(pole / 1e6, 57.1, 1)
    assert close(pole / (2 * math.pi) / 1e6, 9.09, 2)


def test_voltage_driven_pole_second_case():
    # Conductance and capacitance swapped would give 1.75e-8, not 5.71e7
    pole = equations.voltage_driven_pole(38.37e-6, 0.336e-12, 0.336e-12)
    assert pole == pytest.approx(57.1e6, rel=1e-3)
    assert equations.voltage_driven_pole(38.37e-6, 0.672e-12, 0.0) == pytest.approx(pole)
    assert equations.voltage_driven_pole(2 * 38.37e-6, 0.672e-12, 0.0) \
        == pytest.approx(2 * pole)


def test_current_driven_pole_is_2_28_mrad():
    pole = equations.current_driven_pole(590e-6, 7.67e-6 + 30.7e-6, 0.059, 0.168e-12)
    assert close(pole / 1e6, 2.28, 2)
    # gm and input conductance swapped gives a pole 10^4 times higher
    swapped = equations.current_driven_pole(0.059, 7.67e-6 + 30.7e-6, 590e-6, 0.168e-12)
    assert swapped / pole == pytest.approx((0.059 / 590e-6) ** 2)


# ----------------------------------------------------------------------------
# Cascode, Examples 6.2-1 and 6.2-3
# ----------------------------------------------------------------------------

EXAMPLE_6_2_1 = dict(gds_driver=0.0663e-6, gds_driver_cascode=0.0663e-6,
                     gm_driver_cascode=17.83e-6, gmb_driver_cascode=4.683e-6,
                     gds_load=0.1325e-6, gds_load_cascode=0.1325e-6,
                     gm_load_cascode=10.3e-6, gmb_load_cascode=1.380e-6)


def test_fully_cascoded_output_resistance_is_601_megohm():
    resistance = equations.fully_cascoded_output_resistance(**EXAMPLE_6_2_1)
    assert close(resistance / 1e6, 601, 0)
    assert close(-17.83e-6 * resistance, -10716, -1)


def test_fully_cascoded_output_resistance_second_case():
    # Driver and load sides swapped give the same parallel resistance, but
    # a cascode gm swapped with its device gds does not
    swapped = dict(EXAMPLE_6_2_1, gds_driver=17.83e-6, gm_driver_cascode=0.0663e-6)
    assert equations.fully_cascoded_output_resistance(**swapped) / 1e6 < 300
    single = dict(EXAMPLE_6_2_1, gds_load=1e-3)
    sink   = 0.0663e-6 ** 2 / (2 * 0.0663e-6 + 17.83e-6 + 4.683e-6)
    source = 1e-3 * 0.1325e-6 / (1e-3 + 0.1325e-6 + 10.3e-6 + 1.380e-6)
    assert equations.fully_cascoded_output_resistance(**single) \
        == pytest.approx(1 / (sink + source), rel=1e-12)


def test_cascode_gain_of_example_6_2_3():
    # The printed -1928 is the approximation -gm1/go2 with rounded figures
    gain = equations.cascode_gain(0.059, 7.67e-6, 0.059, 7.67e-6, 30.7e-6)
    assert gain == pytest.approx(-0.059 / 30.7e-6, rel=1e-3)
    assert gain == pytest.approx(-1928, rel=5e-3)


def test_cascode_gain_second_case():
    # A cascode with a huge gds is a short, so the plain inverter remains
    gain = equations.cascode_gain(109.5e-6, 1e-6, 50e-6, 1e3, 2e-6)
    assert gain == pytest.approx(-36.5, rel=1e-6)
    # Driver and load gds swapped, expected 109.5 x 50.5 / 103.5 and / 53.5
    forward = equations.cascode_gain(109.5e-6, 1e-6, 50e-6, 0.5e-6, 2e-6)
    reverse = equations.cascode_gain(109.5e-6, 2e-6, 50e-6, 0.5e-6, 1e-6)
    assert forward == pytest.approx(-53.43, abs=0.005)
    assert reverse == pytest.approx(-103.36, abs=0.005)


# ----------------------------------------------------------------------------
# Differential pair, Section 6.3.1
# ----------------------------------------------------------------------------

def test_differential_pair_transconductance():
    # beta = 240 uA/V^2 and ISS = 100 uA give sqrt(6e-9) = 77.46 uS
    gm = equations.differential_pair_transconductance(240e-6, 100e-6)
    assert close(gm * 1e6, 77.46, 2)


def test_differential_pair_is_half_a_single_device():
    # One device at ISS/2 has twice the single-ended pair transconductance
    pair   = equations.differential_pair_transconductance(240e-6, 100e-6)
    single = equations.square_law_transconductance(50e-6, 24e-6, 10.0)
    assert single == pytest.approx(2 * pair, rel=1e-12)
