# ----------------------------------------------------------------------
# stress.py  Stress ratio of every device from simulated duty
# ----------------------------------------------------------------------

import numpy

from . import spice

ALPHA_RESOLUTION = 1e-4


class StressError(Exception):
    pass


def stress_fraction(time, value, threshold, start, stop):
    """Share of [start, stop] in which value exceeds threshold, on linear segments."""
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
    inside = 0.0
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
            inside += high - low
        elif a > 0 or b > 0:
            crossing = low + (high - low) * a / (a - b)
            inside += (crossing - low) if a > 0 else (high - crossing)
    covered = min(stop, time[-1]) - max(start, time[0])
    return inside / covered


def quantise(alpha):
    return round(round(alpha / ALPHA_RESOLUTION) * ALPHA_RESOLUTION, 4)


def node(cell, net):
    return net.lower() if net in cell.ports else f"xdut.{net.lower()}"


def alphas(cell, pair, thresholds, mission, folder, netlist_path, temp):
    """alpha of every pMOS; thresholds maps device name to |Vth0|."""
    period = mission.period_ns * 1e-9
    ramp = mission.stress_slew_ns * 1e-9 / 0.6
    sources = []
    periods = {}
    for index, pin in enumerate(cell.inputs):
        length = period * 2 ** index
        periods[pin] = length
        width = mission.duty * length - ramp
        sources.append(f"V{pin} {pin.lower()} 0 PULSE(0 {pair.vddl:g} 0 {ramp:.6e} {ramp:.6e} "
                       f"{width:.6e} {length:.6e})")
    longest = max(periods.values())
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
    data = numpy.loadtxt(data_path, ndmin=2)
    if data.shape[1] != 2 * len(devices):
        raise StressError(f"{cell.name} at pair {pair.name}: expected {2 * len(devices)} columns, "
                          f"found {data.shape[1]}")
    result = {}
    for index, device in enumerate(devices):
        time, value = data[:, 2 * index], data[:, 2 * index + 1]
        fraction = stress_fraction(time, value, thresholds[device.name], stop - longest, stop)
        result[device.name] = quantise(fraction)
    return result
