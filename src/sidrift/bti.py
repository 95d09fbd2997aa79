# ----------------------------------------------------------------------
# bti.py  Closed-form BTI threshold-shift model
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

BOLTZMANN_EV  = 8.617333262e-5
EPSILON_0     = 8.8541878128e-12
EPSILON_OX    = 3.9
ZERO_CELSIUS  = 273.15

# Constants of the level-shifter study, fitted to a 32 nm high-k process
K             = 2.7
EXPONENT      = 1.0 / 6.0
ACTIVATION_EV = 0.1
CHI           = {"p": 1.0, "n": 0.5}


class ShiftError(Exception):
    pass


@dataclass(frozen=True)
class Stress:
    device: str
    polarity: str
    vstress: float
    vth0: float
    toxe: float
    alpha: float


def kelvin(celsius):
    return celsius + ZERO_CELSIUS


def oxide_capacitance(toxe):
    """Cox in F/m^2."""
    return EPSILON_OX * EPSILON_0 / toxe


def shift(stress, seconds, ageing_celsius, corner="", chi=None):
    """Threshold shift in volts; positive weakens the device."""
    if stress.polarity not in CHI:
        raise ShiftError(f"{stress.device}: unknown polarity {stress.polarity!r}")
    if not 0.0 <= stress.alpha <= 1.0:
        raise ShiftError(f"{stress.device} at {corner}: alpha {stress.alpha} outside 0..1")
    if seconds < 0:
        raise ShiftError(f"{stress.device} at {corner}: negative time {seconds}")
    overdrive = stress.vstress - abs(stress.vth0)
    if overdrive <= 0:
        raise ShiftError(f"{stress.device} at {corner}: no overdrive ({stress.vstress} V stress, "
                         f"|Vth0| {abs(stress.vth0)} V)")
    factor = CHI[stress.polarity] if chi is None else chi
    temperature = kelvin(ageing_celsius)
    value = (factor * K * math.sqrt(oxide_capacitance(stress.toxe) * overdrive)
             * math.exp(-ACTIVATION_EV / (BOLTZMANN_EV * temperature))
             * (stress.alpha * seconds) ** EXPONENT)
    if value > overdrive:
        raise ShiftError(f"{stress.device} at {corner}: shift {value * 1e3:.1f} mV exceeds the overdrive "
                         f"{overdrive * 1e3:.1f} mV, outside the model")
    return value


def age(stress, value, ageing_celsius):
    """Seconds of stress at which the device's shift reaches value; the model's inverse."""
    if value < 0:
        raise ShiftError(f"{stress.device}: negative shift {value}")
    if stress.alpha <= 0:
        raise ShiftError(f"{stress.device}: never stressed, no age gives a shift")
    first = shift(stress, 1.0, ageing_celsius)
    return (value / first) ** (1.0 / EXPONENT)
