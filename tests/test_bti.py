# ----------------------------------------------------------------------
# test_bti.py  Threshold-shift model
# ----------------------------------------------------------------------

import math

import pytest

from sidrift import aged, bti
from sidrift.netlist import Device

TEN_YEARS = 10 * 365.25 * 86400

INVERTER_PMOS = bti.Stress("XMP", "p", vstress=1.2, vth0=0.4746, toxe=4.23e-9, alpha=0.5002)


def test_hand_calculation_of_the_inverter_pmos_at_ten_years():
    # Cox          = 3.9 * 8.8541878e-12 / 4.23e-9           = 8.16344e-3 F/m^2
    # overdrive    = 1.2 - 0.4746                            = 0.7254 V
    # sqrt term    = sqrt(8.16344e-3 * 0.7254)               = 0.0769529
    # kB * T_A     = 8.617333e-5 * (75 + 273.15)             = 0.0300012 eV
    # Arrhenius    = exp(-0.1 / 0.0300012)                   = 0.0356789
    # (alpha t)^n  = (0.5002 * 315576000) ^ (1/6)            = 23.24741
    # dVth         = 1 * 2.7 * 0.0769529 * 0.0356789 * 23.24741 = 0.172336 V
    shift = bti.shift(INVERTER_PMOS, TEN_YEARS, 75.0, corner="lo_10y")
    assert shift == pytest.approx(0.172336, rel=1e-5)


def test_shift_rises_with_time_temperature_and_alpha():
    times = [bti.shift(INVERTER_PMOS, seconds, 75.0) for seconds in (3600, 86400, 3.15e7, TEN_YEARS)]
    assert all(b > a for a, b in zip(times, times[1:]))
    temperatures = [bti.shift(INVERTER_PMOS, TEN_YEARS, celsius) for celsius in (-40, 25, 75, 125)]
    assert all(b > a for a, b in zip(temperatures, temperatures[1:]))
    alphas = [bti.shift(bti.Stress("XMP", "p", 1.2, 0.4746, 4.23e-9, alpha), TEN_YEARS, 75.0)
              for alpha in (0.1, 0.25, 0.5, 1.0)]
    assert all(b > a for a, b in zip(alphas, alphas[1:]))


def test_zero_time_gives_zero_shift():
    assert bti.shift(INVERTER_PMOS, 0.0, 75.0) == 0.0


def test_pbti_takes_half_the_nbti_shift():
    nmos = bti.Stress("XMN", "n", vstress=1.2, vth0=0.4746, toxe=4.23e-9, alpha=0.5002)
    assert bti.shift(nmos, TEN_YEARS, 75.0) == pytest.approx(0.5 * bti.shift(INVERTER_PMOS, TEN_YEARS, 75.0))


def seconds_for(shift_wanted):
    """Time at which the inverter pMOS reaches a given shift."""
    at_one_second = bti.shift(INVERTER_PMOS, 1.0, 75.0)
    return (shift_wanted / at_one_second) ** (1 / bti.EXPONENT)


def test_shift_just_below_the_overdrive_is_accepted():
    overdrive = 1.2 - 0.4746
    assert bti.shift(INVERTER_PMOS, seconds_for(overdrive * 0.999), 75.0) < overdrive


def test_shift_just_past_the_overdrive_is_refused_naming_device_and_corner():
    overdrive = 1.2 - 0.4746
    with pytest.raises(bti.ShiftError, match=r"XMP at lo_5y: shift .* exceeds the overdrive 725.4 mV"):
        bti.shift(INVERTER_PMOS, seconds_for(overdrive * 1.001), 75.0, corner="lo_5y")


@pytest.mark.parametrize("stress, seconds, message", [
    (bti.Stress("XMP", "p", 1.2, 0.4746, 4.23e-9, 1.0001), 1.0, "alpha 1.0001 outside"),
    (bti.Stress("XMP", "p", 1.2, 0.4746, 4.23e-9, -0.0001), 1.0, "alpha -0.0001 outside"),
    (bti.Stress("XMP", "p", 1.2, 0.4746, 4.23e-9, 0.5), -1.0, "negative time"),
    (bti.Stress("XMP", "p", 0.47, 0.4746, 4.23e-9, 0.5), 1.0, "no overdrive"),
    (bti.Stress("XMP", "q", 1.2, 0.4746, 4.23e-9, 0.5), 1.0, "unknown polarity"),
])
def test_outside_the_model_is_refused(stress, seconds, message):
    with pytest.raises(bti.ShiftError, match=message):
        bti.shift(stress, seconds, 75.0)


def test_kelvin_conversion():
    assert bti.kelvin(75.0) == pytest.approx(348.15)
    assert bti.oxide_capacitance(4.23e-9) == pytest.approx(8.16344e-3, rel=1e-5)


def test_pmos_source_sits_above_its_gate_net():
    device = Device("XMP", "Y", "A", "VDDL", "VDDL", "sky130_fd_pr__pfet_01v8", {"w": "1.2", "l": "0.15"}, 1)
    node, line = aged.series_source(device, 0.1234567)
    # V(node) - V(A) = +shift: the internal gate is above the driving net
    assert line == "VBTI_XMP bti_XMP A 0.1234567"


def test_nmos_source_sits_below_its_gate_net_with_half_chi():
    device = Device("XMN", "Y", "A", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", {"w": "0.42", "l": "0.15"}, 1)
    assert device.chi == 0.5
    stress = bti.Stress("XMN", device.polarity, 1.2, 0.58, 4.148e-9, 0.5)
    shift = bti.shift(stress, TEN_YEARS, 75.0)
    node, line = aged.series_source(device, shift)
    # V(A) - V(node) = +shift: the internal gate is below the driving net
    assert line == f"VBTI_XMN A bti_XMN {shift:.7f}"
    full = bti.shift(stress, TEN_YEARS, 75.0, chi=1.0)
    assert shift == pytest.approx(0.5 * full)
    assert math.isclose(float(line.split()[-1]), shift, abs_tol=1e-7)


def test_age_inverts_the_shift():
    # 0.172336 V is the hand-calculated shift at ten years above
    assert bti.age(INVERTER_PMOS, 0.172336, 75.0) == pytest.approx(TEN_YEARS, rel=1e-4)
    for seconds in (3600.0, 4.0e6, 6.0e8):
        value = bti.shift(INVERTER_PMOS, seconds, 75.0)
        assert bti.age(INVERTER_PMOS, value, 75.0) == pytest.approx(seconds, rel=1e-9)
    assert bti.age(INVERTER_PMOS, 0.0, 75.0) == 0.0


def test_age_of_a_negative_shift_or_an_unstressed_device_fails():
    with pytest.raises(bti.ShiftError, match="negative"):
        bti.age(INVERTER_PMOS, -0.001, 75.0)
    with pytest.raises(bti.ShiftError, match="never stressed"):
        bti.age(bti.Stress("XMP", "p", 1.2, 0.4746, 4.23e-9, 0.0), 0.1, 75.0)
