# ----------------------------------------------------------------------
# stress.py  Stress ratio and voltage of every pMOS from simulated duty
# ----------------------------------------------------------------------

import math
import warnings
from dataclasses import dataclass

import numpy

from . import bti
from .characterisation import spice

ALPHA_RESOLUTION = 1e-4
VGS_RESOLUTION   = 1e-4
RAIL_MARGIN      = 0.010


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Duty:
    alpha: float
    vgs: float | None


@dataclass(frozen=True)
class DeviceStress(bti.Stress):
    vgs: float | None


def _stressed_spans(time, value, threshold, start, stop):
    """Parts of [start, stop] in which value exceeds threshold, on linear segments.

    Returns the spans as (low, high, value at low, value at high) and the time the waveform covers.
    """
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise StressError("waveform has too few points or unequal columns")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise StressError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise StressError("waveform time runs backwards")
    # ngspice may end a hair short of the stop time
    slack = 1e-6 * (stop - start)
    if not stop > start or start < time[0] - slack or stop > time[-1] + slack:
        raise StressError(f"window {start:g}..{stop:g} s is not inside the waveform {time[0]:g}..{time[-1]:g} s")
    spans = []
    for index in range(time.size - 1):
        t0, t1 = time[index], time[index + 1]
        low, high = max(t0, start), min(t1, stop)
        if high <= low:
            continue
        v0, v1 = value[index], value[index + 1]
        span = t1 - t0

        def at(moment):
            return v0 + (v1 - v0) * (moment - t0) / span

        a, b = at(low) - threshold, at(high) - threshold
        if a > 0 and b > 0:
            spans.append((low, high, at(low), at(high)))
        elif a > 0 or b > 0:
            crossing = low + (high - low) * a / (a - b)
            if a > 0:
                spans.append((low, crossing, at(low), threshold))
            else:
                spans.append((crossing, high, threshold, at(high)))
    covered = min(stop, time[-1]) - max(start, time[0])
    return spans, covered


def stress_fraction(time, value, threshold, start, stop):
    """Share of [start, stop] in which value exceeds threshold, on linear segments."""
    spans, covered = _stressed_spans(time, value, threshold, start, stop)
    return sum(high - low for low, high, _, _ in spans) / covered


def stress_mean(time, value, threshold, start, stop):
    """Mean of value over its stressed time in [start, stop]; None if it never exceeds threshold."""
    # Time-weighted mean: the integral of the linear waveform over the stressed spans, divided by their length
    spans, _ = _stressed_spans(time, value, threshold, start, stop)
    inside = sum(high - low for low, high, _, _ in spans)
    if inside <= 0:
        return None
    return sum((high - low) * (first + last) / 2 for low, high, first, last in spans) / inside


def stress_voltage(rail, vgs):
    """The measured |Vgs| where it departs from the rail by more than RAIL_MARGIN, else the rail."""
    # Compare at 0.1 uV so that a difference of exactly 10 mV stays on the rail despite float rounding
    if vgs is None or round(abs(vgs - rail), 7) <= RAIL_MARGIN:
        return rail
    return vgs


def quantise(value, resolution=ALPHA_RESOLUTION):
    return round(round(value / resolution) * resolution, 4)


def node(cell, net):
    return net.lower() if net in cell.ports else f"xdut.{net.lower()}"


def read_waveforms(path, devices):
    """Time and value columns of each device from a wrdata file, in device order."""
    try:
        # numpy only warns on an empty file
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise StressError(f"{path}: cannot read the stress data: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(devices):
        raise StressError(f"{path}: expected {2 * len(devices)} columns and two rows or more, "
                          f"found {data.shape[1]} columns and {data.shape[0]} rows")
    return {device: (data[:, 2 * index], data[:, 2 * index + 1]) for index, device in enumerate(devices)}


def duty(time, value, threshold, start, stop):
    """alpha and mean |Vgs| of one device over its stress phase in [start, stop]."""
    alpha = quantise(stress_fraction(time, value, threshold, start, stop))
    vgs = stress_mean(time, value, threshold, start, stop)
    return Duty(alpha, None if vgs is None else quantise(vgs, VGS_RESOLUTION))


def states(count):
    """Input states of one workload cycle in order, True for high.

    Input k is high in slot j when bit k of j is clear, so the first input
    toggles fastest; with equal shares this is the square wave of each input
    at twice the period of the one before.
    """
    return [tuple(not (slot >> bit) & 1 for bit in range(count)) for slot in range(2 ** count)]


def workload(inputs, probabilities, period, ramp, high):
    """PWL sources that hold every input state for its share of one cycle.

    The inputs are independent, so a state's share is the product of each
    input's probability of its level; the cycle is the period times
    2^(inputs - 1). An input that changes at a state boundary ramps from there,
    so its level is above the midpoint for exactly its share. Returns the
    source lines and the cycle length.
    """
    count = len(inputs)
    for pin in inputs:
        if not 0 < probabilities[pin] < 1:
            raise StressError(f"signal probability {probabilities[pin]:g} of {pin} is outside (0, 1)")
    cycle = period * 2 ** (count - 1)
    order = states(count)
    shares = [math.prod(probabilities[pin] if level else 1 - probabilities[pin] for pin, level in zip(inputs, state))
              for state in order]
    shortest = min(shares) * cycle
    if shortest < 2 * ramp:
        raise StressError(f"an input state lasts {shortest:.3g} s, shorter than two input ramps")
    sources = []
    for index, pin in enumerate(inputs):
        levels = [high if state[index] else 0.0 for state in order]
        points = [(0.0, levels[-1]), (ramp, levels[0])]
        start = 0.0
        for slot in range(1, len(order)):
            start += shares[slot - 1] * cycle
            if levels[slot] != levels[slot - 1]:
                points += [(start, levels[slot - 1]), (start + ramp, levels[slot])]
        points.append((cycle, levels[-1]))
        words = " ".join(f"{time:.6e} {level:g}" for time, level in points)
        sources.append(f"V{pin} {pin.lower()} 0 PWL({words}) r=0")
    return sources, cycle


def alphas(cell, pair, thresholds, mission, folder, netlist_path, temp, probabilities=None):
    """alpha and stressed |Vgs| of every pMOS; thresholds maps device name to |Vth0|.

    probabilities maps each input to its signal probability, by default the
    mission's duty for every input.
    """
    period = mission.period_ns * 1e-9
    ramp = mission.stress_slew_ns * 1e-9 / 0.6
    if probabilities is None:
        probabilities = dict.fromkeys(cell.inputs, mission.duty)
    sources, longest = workload(cell.inputs, probabilities, period, ramp, pair.vddl)
    stop = mission.stress_periods * longest
    devices = [device for device in cell.devices if device.polarity == "p"]
    if not devices:
        return {}
    vectors = [f"let s_{device.name} = v({node(cell, device.source)}) - v({node(cell, device.gate)})"
               for device in devices]
    values = {
        "name": f"{cell.name}_{pair.name}",
        "models": spice.models(mission.kit, mission.section),
        "netlist": netlist_path,
        "temp": temp,
        "vddl": pair.vddl,
        "vddh": pair.vddh,
        "sources": "\n".join(sources),
        "ports": " ".join(port.lower() for port in cell.ports),
        "cell": cell.name,
        "step": f"{ramp / 20:.4e}",
        "stop": f"{stop:.6e}",
        "maxstep": f"{ramp / 4:.4e}",
        "vectors": "\n".join(vectors),
        "output": "stress.dat",
        "columns": " ".join(f"s_{device.name}" for device in devices),
    }
    deck = spice.fill(spice.template("stress.spice"), values, "stress.spice")
    data_path = folder / "stress.dat"
    data_path.unlink(missing_ok=True)
    output = spice.run(deck, folder, f"stress_{cell.name}_{pair.name}")
    problems = spice.errors(output)
    if problems or [] not in spice.tagged(output, "@@done") or not data_path.is_file():
        raise StressError(f"{cell.name} at pair {pair.name}: stress run failed: {problems[:1]}")
    try:
        waveforms = read_waveforms(data_path, [device.name for device in devices])
        return {name: duty(time, value, thresholds[name], stop - longest, stop)
                for name, (time, value) in waveforms.items()}
    except StressError as error:
        raise StressError(f"{cell.name} at pair {pair.name}: {error}") from None
