# ----------------------------------------------------------------------
# direct.py  Direct SPICE run of the whole path
# ----------------------------------------------------------------------

from dataclasses import dataclass

from ..characterisation import characterise, spice
from .chain import EDGES, PathError

# Each edge settles in its own window, at least WINDOW_STAGE_NS per stage,
# doubled a fixed number of times when the output has not reached its rail
# by the window's end
WINDOW_NS        = 5.0
WINDOW_STAGE_NS  = 0.3
WINDOW_DOUBLINGS = 3
SETTLED          = 0.01

# The stage delays of one run add up to its path delay, as both come from
# the same crossings; ngspice echoes each to six digits, so the sum and the
# path delay each round by up to half a unit in the sixth digit of the path
TELESCOPE_SHARE = 1e-5


@dataclass(frozen=True)
class Direct:
    """Delay of the whole path and of every stage, and every stage's output slew, per output edge, in ns."""
    delay: dict
    stages: dict
    slews: dict


class NotSettledError(PathError):
    pass


def measure_names(chain):
    names = []
    for edge in EDGES:
        names += [f"path_{edge}", f"end_{edge}"]
        names += [f"stage_{edge}_{index:02d}" for index in range(1, len(chain.stages) + 1)]
        names += [f"slew_{edge}_{index:02d}" for index in range(1, len(chain.stages) + 1)]
    return names


def deck(chain, conditions, netlists, load_pf, slew_ns, window_ns, label):
    """The direct run of one path at one time and what it measures."""
    thresholds = conditions.thresholds
    if thresholds.input != thresholds.output:
        raise PathError("the path delay is the sum of its stage delays only where the input and output "
                        "thresholds are equal")
    vin = conditions.rail(chain.stages[0].input_supply)
    ramp = conditions.ramp(slew_ns) * 1e-9
    first = characterise.EDGE_START_NS * 1e-9
    second = first + ramp + window_ns * 1e-9
    stop = second + ramp + window_ns * 1e-9
    nodes = chain.nodes
    rails = [vin] + [conditions.rail(stage.supply) for stage in chain.stages]

    # Instances in each cell's own port order, held inputs on their supply
    placed = [(f"XS{index + 1:02d}", stage, nodes[index], nodes[index + 1]) for index, stage in enumerate(chain.stages)]
    placed += [(f"X{suffix.upper()}", stage, driven_by, drives) for suffix, stage, driven_by, drives
               in chain.loads(nodes[-1])]
    ports = {stage.cell: netlists[stage.cell][1] for _, stage, _, _ in placed}
    lines = []
    for name, stage, driven_by, drives in placed:
        nets = {stage.input: driven_by, stage.output: drives, **{pin: supply.lower() for pin, supply in stage.held}}
        words = [nets.get(port, port.lower()) for port in ports[stage.cell]]
        lines.append(f"{name} {' '.join(words)} {stage.cell}")
    supplies = sorted({port for _, stage, _, _ in placed for port in ports[stage.cell]
                       if port not in (stage.input, stage.output, *dict(stage.held))})

    # Measures: the first input edge, then the second after its start
    measures = []
    for run, (edge, start, end) in enumerate(((chain.input_edge("rise"), first, second),
                                              (chain.input_edge("fall"), second, stop)), start=1):
        output_edge = chain.edges(edge)[-1]
        node_edges = chain.edges(edge)
        after = f" td={start:.6e}" if run == 2 else ""
        mid = [thresholds.input * rails[0]] + [thresholds.output * rail for rail in rails[1:]]
        measures.append(f"meas tran path_{output_edge} trig v({nodes[0]}) val={mid[0]:g}{after} {node_edges[0]}=1 "
                        f"targ v({nodes[-1]}) val={mid[-1]:g}{after} {node_edges[-1]}=1")
        measures.append(f"meas tran end_{output_edge} find v({nodes[-1]}) at={end - characterise.PROBE_BEFORE:.6e}")
        for index in range(1, len(nodes)):
            measures.append(f"meas tran stage_{output_edge}_{index:02d} trig v({nodes[index - 1]}) "
                            f"val={mid[index - 1]:g}{after} {node_edges[index - 1]}=1 targ v({nodes[index]}) "
                            f"val={mid[index]:g}{after} {node_edges[index]}=1")
            low, high = thresholds.slew_lower * rails[index], thresholds.slew_upper * rails[index]
            begin, finish = (low, high) if node_edges[index] == "rise" else (high, low)
            measures.append(f"meas tran slew_{output_edge}_{index:02d} trig v({nodes[index]}) val={begin:g}{after} "
                            f"{node_edges[index]}=1 targ v({nodes[index]}) val={finish:g}{after} "
                            f"{node_edges[index]}=1")
    names = measure_names(chain)
    rises = chain.input_edge("rise") == "rise"
    points = (conditions.input_points(slew_ns, first * 1e9, 0.0, vin, rises)
              + conditions.input_points(slew_ns, second * 1e9, 0.0, vin, not rises))
    values = {
        "path":     chain.title,
        "corner":   label,
        "models":   conditions.models or spice.models(conditions.kit, conditions.section),
        "netlists": "\n".join(f".include {netlists[name][0]}" for name in chain.cells),
        "temp":     conditions.temperature_c,
        "supplies": "\n".join(f"V{port} {port.lower()} 0 {conditions.rail(port):g}" for port in supplies),
        "input":    nodes[0],
        "waveform": spice.pwl([(0.0, points[0][1])] + points),
        "stages":   "\n".join(lines),
        "load":     f"CLOAD {nodes[-1]} 0 {load_pf * 1e-12:.6e}" if load_pf else "* Loaded by its last cell alone",
        "step":     f"{characterise.STEP_NS * 1e-9:.3e}",
        "stop":     f"{stop:.6e}",
        "maxstep":  f"{characterise.MAXSTEP:.3e}",
        "measures": "\n".join(measures),
        "values":   " ".join(f"{name}=$&{name}" for name in names),
    }
    return spice.fill(spice.template("path.spice"), values, "path.spice"), names


def read_direct(output, chain, names, rail_out, where, slew_derate=1.0):
    """Delays and Liberty slews of one run's echo line; a failed or stray measure, or an unsettled output, fails."""
    rows = spice.tagged(output, "@@path")
    if len(rows) != 1:
        raise PathError(f"{where}: no single result line; ngspice said {spice.errors(output)[:2]}")
    values, stray = characterise.read_measures(rows[0], names)
    for edge, settled in (("rise", rail_out), ("fall", 0.0)):
        end = values[f"end_{edge}"]
        if end is not None and abs(end - settled) > SETTLED * rail_out:
            raise NotSettledError(f"{where}: output at {end:.3f} V has not settled after its {edge} edge")
    failed = [name for name, value in values.items() if value is None]
    if stray or failed:
        raise PathError(f"{where}: measure {(failed + stray)[0]} failed; ngspice said {spice.errors(output)[:2]}")
    count = len(chain.stages)
    result = Direct({}, {}, {})
    for edge in EDGES:
        result.delay[edge] = values[f"path_{edge}"] * 1e9
        result.stages[edge] = tuple(values[f"stage_{edge}_{index:02d}"] * 1e9 for index in range(1, count + 1))
        result.slews[edge] = tuple(values[f"slew_{edge}_{index:02d}"] / slew_derate * 1e9
                                   for index in range(1, count + 1))
        if result.delay[edge] <= 0 or min(result.slews[edge]) <= 0:
            raise PathError(f"{where}: {edge} delay or a stage slew is not positive")
        if abs(sum(result.stages[edge]) - result.delay[edge]) > TELESCOPE_SHARE * result.delay[edge]:
            raise PathError(f"{where}: {edge} stage delays add up to {sum(result.stages[edge]):.6f} ns against "
                            f"the path's {result.delay[edge]:.6f} ns")
    return result


def direct(chain, conditions, netlists, load_pf, slew_ns, folder, label):
    """One direct run of the path, both edges; the window doubles until the output settles."""
    where = f"{chain.name} path at {label}"
    rail_out = conditions.rail(chain.stages[-1].supply)
    for doubling in range(WINDOW_DOUBLINGS + 1):
        window = max(WINDOW_NS, WINDOW_STAGE_NS * len(chain.stages))
        text, names = deck(chain, conditions, netlists, load_pf, slew_ns, window * 2 ** doubling, label)
        output = spice.run(text, folder, f"path_{chain.name}_{label}")
        try:
            return read_direct(output, chain, names, rail_out, where, conditions.thresholds.slew_derate)
        except NotSettledError:
            if doubling == WINDOW_DOUBLINGS:
                raise
