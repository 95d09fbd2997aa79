# ----------------------------------------------------------------------
# liberty.py  Liberty writer and table lookup
# ----------------------------------------------------------------------

import bisect
import math
import subprocess
from dataclasses import dataclass

import numpy

from .. import bti, kit
from . import spice

TIME_UNIT        = "1ns"
CAPACITANCE_UNIT = "(1, pf)"
SITE_AREA_UM2    = 0.46 * 2.72
LIMIT_DIGITS     = 4


class LibertyError(Exception):
    pass


# ----------------------------------------------------------------------
# Table lookup
# ----------------------------------------------------------------------

@dataclass
class Table:
    index_1: list
    index_2: list
    values: numpy.ndarray

    def __post_init__(self):
        self.values = numpy.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise LibertyError(f"table is {self.values.shape}, indices are "
                               f"{len(self.index_1)} x {len(self.index_2)}")
        for index in (self.index_1, self.index_2):
            if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"index {index} must hold two or more rising values")

    @staticmethod
    def _interval(index, value):
        # Outside the grid the end interval is extended, as static timing does
        position = bisect.bisect_right(index, value) - 1
        return min(max(position, 0), len(index) - 2)

    def lookup(self, x, y):
        """Bilinear value at input slew x and load y."""
        i = self._interval(self.index_1, x)
        j = self._interval(self.index_2, y)
        x0, x1 = self.index_1[i], self.index_1[i + 1]
        y0, y1 = self.index_2[j], self.index_2[j + 1]
        u = (x - x0) / (x1 - x0)
        v = (y - y0) / (y1 - y0)
        corners = self.values[i:i + 2, j:j + 2]
        return float((1 - u) * (1 - v) * corners[0, 0] + (1 - u) * v * corners[0, 1]
                     + u * (1 - v) * corners[1, 0] + u * v * corners[1, 1])


# ----------------------------------------------------------------------
# Origin and limits
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Origin:
    commit: str
    simulator: str
    kit: str


def generator_commit():
    """Commit of the generator's tree, marked dirty where tracked files differ from it."""
    def git(*arguments):
        return subprocess.run(["git", "-C", str(spice.ROOT), *arguments], capture_output=True, text=True)

    head = git("rev-parse", "HEAD")
    if head.returncode != 0:
        return "none (not a git checkout)"
    changed = git("status", "--porcelain", "--untracked-files=no")
    if changed.returncode != 0:
        raise LibertyError(f"git status failed in {spice.ROOT}: {changed.stderr.strip()}")
    return head.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


def origin(mission):
    return origin_of(mission.kit)


def origin_of(kit_name):
    return Origin(generator_commit(), spice.version(), kit.version(kit_name))


def as_written(value):
    """A value as the file holds it, six significant digits."""
    return float(f"{value:.6g}")


def load_limit(model, limit):
    """Largest load at which no output transition of the grid exceeds the limit.

    A transition row is linear between its loads, and a slew between two rows
    is a mix of both, so the rows at the grid's own slews bound every slew.
    The rows are taken as written, so a library read back gives the same
    limit. The result is rounded down to LIMIT_DIGITS significant digits.
    """
    loads = model.loads
    largest = loads[-1]
    for pin, arc in model.arcs.items():
        for name in ("rise_transition", "fall_transition"):
            for i, values in enumerate(arc.tables[name]):
                row = [as_written(value) for value in values]
                above = numpy.nonzero(numpy.asarray(row) > limit)[0]
                if above.size == 0:
                    continue
                j = above[0]
                if j == 0:
                    raise LibertyError(f"{model.name}: {name} of {pin} at slew {model.slews[i]:g} ns is "
                                       f"{row[0]:g} ns at the least load, above the {limit:g} ns limit")
                share = (limit - row[j - 1]) / (row[j] - row[j - 1])
                largest = min(largest, loads[j - 1] + share * (loads[j] - loads[j - 1]))
    # Rounding to nine digits first keeps 7999.9999999 from becoming 7999
    scale = 10 ** (math.floor(math.log10(largest)) - LIMIT_DIGITS + 1)
    return math.floor(round(largest / scale, 9 - LIMIT_DIGITS)) * scale


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _table(name, template, values, indent):
    pad = " " * indent
    rows = [f'{pad}    "{_numbers(row)}"' for row in values]
    return ([f"{pad}{name} ({template}) {{", f"{pad}  values ( \\"]
            + [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
            + [f"{pad}  );", f"{pad}}}"])


def _templates(model):
    slews = _numbers(model.slews)
    loads = _numbers(model.loads)
    lines = []
    # OpenSTA's report_power knows the slew axis of a power table only as
    # input_transition_time, and stops on input_net_transition there
    for kind, group, slew_axis in (("delay", "lu_table_template", "input_net_transition"),
                                   ("energy", "power_lut_template", "input_transition_time")):
        lines += [
            f"  {group} ({model.name}_{kind}) {{",
            f"    variable_1 : {slew_axis};",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{slews}");',
            f'    index_2 ("{loads}");',
            "  }",
        ]
    return lines


WAVEFORM_NAMES    = {"rise": "sd_inv_rise", "fall": "sd_inv_fall"}
WAVEFORM_TEMPLATE = "driver_waveform"


def _waveforms(edge, derate):
    """The input edge as a normalized_driver_waveform per direction, times in ns from the edge's start."""
    lines = [f"  lu_table_template ({WAVEFORM_TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : normalized_voltage;",
             f'    index_1 ("{_numbers(edge.slews)}");',
             f'    index_2 ("{_numbers(edge.shares)}");',
             "  }"]
    for direction, name in WAVEFORM_NAMES.items():
        rows = [edge.times(direction, slew, derate) for slew in edge.slews]
        lines += [f"  normalized_driver_waveform ({WAVEFORM_TEMPLATE}) {{",
                  f'    driver_waveform_name : "{name}";',
                  f'    index_1 ("{_numbers(edge.slews)}");',
                  f'    index_2 ("{_numbers(edge.shares)}");']
        lines += _table("values", "", rows, 2)[1:-1]
        lines.append("  }")
    return lines


@dataclass(frozen=True)
class Header:
    """Library-level attributes of one written file."""
    name: str
    notes: tuple
    thresholds: object
    operating: str
    temperature_c: float
    voltage: float
    voltages: tuple
    pg_types: tuple = ()
    bias_pins: tuple = ()
    edge: object = None

    def pg_type(self, supply, model):
        for name, kind in self.pg_types:
            if name == supply:
                return kind
        return "primary_ground" if supply == model.ground else "primary_power"

    def bias_pin(self, supply, model):
        for name, bias in self.bias_pins:
            if name == supply and bias in model.supplies:
                return bias
        return None


def _power_down(header, model, supplies):
    powers = [f"!{supply}" for supply in supplies if header.pg_type(supply, model) == "primary_power"]
    return '"' + " + ".join(powers + [model.ground]) + '"'


def _cell(model, area_um2, ranges, header):
    output_supply = model.output_supply
    limit = model.slews[-1]
    # Sums and means are taken of the values as written, so that a library
    # read back and written again is the same file
    leakage = numpy.mean([as_written(value) for value in model.leakage.values()])
    lines = [f"  cell ({model.name}) {{",
             f"    area : {area_um2:.4f};",
             f"    cell_leakage_power : {leakage:.6g};"]
    if model.level_shifter:
        # Shifters are placed by the power intent, never by logic mapping
        low, high = ranges[model.name]
        lines += ["    dont_use : true;",
                  "    is_level_shifter : true;",
                  "    level_shifter_type : LH;",
                  f"    input_voltage_range ({low[0]:g}, {low[1]:g});",
                  f"    output_voltage_range ({high[0]:g}, {high[1]:g});"]
    for state, value in model.leakage.items():
        lines += ["    leakage_power () {", f'      when : "{state}";', f"      value : {value:.6g};", "    }"]
    for supply in model.supplies:
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};",
                  f"      pg_type : {header.pg_type(supply, model)};"]
        bias = header.bias_pin(supply, model)
        if bias:
            lines.append(f"      related_bias_pin : {bias};")
        if model.level_shifter and supply == output_supply:
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")

    for pin in model.inputs:
        rise, fall = (as_written(value) for value in model.capacitance[pin])
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      related_power_pin : {model.input_supply};",
                  f"      related_ground_pin : {model.ground};",
                  f"      power_down_function : {_power_down(header, model, [model.input_supply])};"]
        if model.level_shifter:
            lines += [f"      input_signal_level : {model.input_supply};",
                      "      level_shifter_data_pin : true;"]
        lines += [f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};",
                  f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {limit:g};"]
        if header.edge is not None:
            lines += [f'      driver_waveform_rise : "{WAVEFORM_NAMES["rise"]}";',
                      f'      driver_waveform_fall : "{WAVEFORM_NAMES["fall"]}";']
        lines += ["    }"]

    # The load limit keeps every output transition within the slew index,
    # so a driven input never reads its tables beyond their last slew
    lines += [f"    pin ({model.output}) {{",
              "      direction : output;",
              f'      function : "{model.function}";',
              f"      related_power_pin : {output_supply};",
              f"      related_ground_pin : {model.ground};",
              f"      power_down_function : {_power_down(header, model, model.supplies)};",
              f"      max_transition : {limit:g};",
              f"      max_capacitance : {load_limit(model, limit):.{LIMIT_DIGITS}g};"]
    for pin, arc in model.arcs.items():
        lines += ["      timing () {",
                  f'        related_pin : "{pin}";',
                  f"        timing_sense : {arc.sense};",
                  "        timing_type : combinational;"]
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(name, f"{model.name}_delay", arc.tables[name], 8)
        lines += ["      }"]

    # A shifter draws its energy from both supplies; the group holds the sum
    # and names the output's rail
    for pin, arc in model.arcs.items():
        lines += ["      internal_power () {",
                  f'        related_pin : "{pin}";',
                  f"        related_pg_pin : {output_supply};"]
        for name in ("rise_power", "fall_power"):
            lines += _table(name, f"{model.name}_energy", arc.tables[name], 8)
        lines += ["      }"]
    lines += ["    }", "  }"]
    return lines


def library(name, corner, mission, models, ages, origin, partial=False):
    """Text of one own-cell library of method A; ages lists each device's shift for the comment."""
    return own_library(name, corner, mission, models, method_a_notes(corner, mission, models, ages, origin, partial))


def method_a_notes(corner, mission, models, ages, origin, partial=False):
    pair = corner.pair
    notes = [f"Generated by sidrift.characterisation.liberty with method A; edit the generator, not this file.",
             f"Generator commit {origin.commit}.",
             f"Simulator {origin.simulator}; kit {origin.kit}, process section {mission.section}.",
             f"Corner {corner.name}: pair {pair.name} (VDDL {pair.vddl:g} V, VDDH {pair.vddh:g} V), "
             f"mission time {corner.time.name} ({corner.time.seconds:.0f} s).",
             f"Ageing: NBTI at T_A {mission.ageing_temperature_c:g} C, K {bti.K:g}, n {bti.EXPONENT:.6f}, "
             f"Ea {bti.ACTIVATION_EV:g} eV, constants of a 32 nm process.",
             f"Model extrapolation: {'yes, T_A is outside -40..125 C' if mission.extrapolated else 'no'}."]
    if partial:
        notes[1:1] = [f"Partial build of {', '.join(model.name for model in models)} alone, made with --cells.",
                      f"The whole library of corner {corner.name} is made without --cells."]
    shifts = ", ".join(f"{cell}/{age.device} {age.shift * 1e3:.2f} mV" for cell, cell_ages in ages.items()
                       for age in cell_ages if age.shift > 0)
    if shifts:
        notes.append(f"Shifts: {shifts}.")
    return notes


def own_library(name, corner, mission, models, notes):
    """Text of one own-cell library at a corner, with the header comment's notes."""
    pair = corner.pair
    notes = tuple(notes) + (f"Input edge of every table: sd_inv's own output edge at pair {pair.name} and t = 0, "
                            f"given below as normalized_driver_waveform.",)
    header = Header(name, notes, mission.thresholds, f"{mission.section}_{corner.name}",
                    mission.temperature_c, pair.vddh, (("VDDL", pair.vddl), ("VDDH", pair.vddh), ("VSS", 0)),
                    edge=mission.edge(pair))
    span = ((min(pair.vddl for pair in mission.pairs), max(pair.vddl for pair in mission.pairs)),
            (min(pair.vddh for pair in mission.pairs), max(pair.vddh for pair in mission.pairs)))
    ranges = {model.name: span for model in models}
    areas = {model.name: mission.sites[model.name] * SITE_AREA_UM2 for model in models}
    return write(header, models, areas, ranges)


def write(header, models, areas, ranges):
    """Text of one Liberty file; areas and the shifters' voltage ranges are keyed by cell."""
    slews = sorted({slew for model in models for slew in model.slews})
    thresholds = header.thresholds
    lines = [f"library ({header.name}) {{"]
    lines += ["  /*"] + [f"   * {note}" for note in header.notes] + ["   */"]

    def percent(share):
        return f"{share * 100:g}"

    lines += [
        "  delay_model : table_lookup;",
        f'  time_unit : "{TIME_UNIT}";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        f"  capacitive_load_unit {CAPACITANCE_UNIT};",
        f"  input_threshold_pct_rise : {percent(thresholds.input)};",
        f"  input_threshold_pct_fall : {percent(thresholds.input)};",
        f"  output_threshold_pct_rise : {percent(thresholds.output)};",
        f"  output_threshold_pct_fall : {percent(thresholds.output)};",
        f"  slew_lower_threshold_pct_rise : {percent(thresholds.slew_lower)};",
        f"  slew_lower_threshold_pct_fall : {percent(thresholds.slew_lower)};",
        f"  slew_upper_threshold_pct_rise : {percent(thresholds.slew_upper)};",
        f"  slew_upper_threshold_pct_fall : {percent(thresholds.slew_upper)};",
        f"  slew_derate_from_library : {thresholds.slew_derate:g};",
        "  nom_process : 1;",
        f"  nom_temperature : {header.temperature_c:g};",
        f"  nom_voltage : {header.voltage:g};",
        f"  default_max_transition : {slews[-1]:g};",
    ]
    lines += [f"  voltage_map ({supply}, {volts:g});" for supply, volts in header.voltages]
    lines += [
        f"  operating_conditions ({header.operating}) {{",
        "    process : 1;",
        f"    temperature : {header.temperature_c:g};",
        f"    voltage : {header.voltage:g};",
        "  }",
        f"  default_operating_conditions : {header.operating};",
    ]
    for model in models:
        lines += _templates(model)
    if header.edge is not None:
        lines += _waveforms(header.edge, thresholds.slew_derate)
    for model in models:
        lines += _cell(model, areas[model.name], ranges, header)
    lines.append("}")
    return "\n".join(lines) + "\n"
