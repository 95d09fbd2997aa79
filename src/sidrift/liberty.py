# ----------------------------------------------------------------------
# liberty.py  Liberty writer and table lookup
# ----------------------------------------------------------------------

import bisect
import math
import subprocess
from dataclasses import dataclass

import numpy

from . import bti, characterise, kit, spice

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
    return Origin(generator_commit(), spice.version(), kit.version(mission.kit))


def load_limit(model, limit):
    """Largest load at which no output transition of the grid exceeds the limit.

    A transition row is linear between its loads, and a slew between two rows
    is a mix of both, so the rows at the grid's own slews bound every slew.
    The result is rounded down to LIMIT_DIGITS significant digits.
    """
    loads = model.loads
    largest = loads[-1]
    for pin, arc in model.arcs.items():
        for name in ("rise_transition", "fall_transition"):
            for i, row in enumerate(arc.tables[name]):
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


def _power_down(supplies):
    return '"' + " + ".join([f"!{supply}" for supply in supplies if supply != "VSS"] + ["VSS"]) + '"'


def _cell(model, sites, ranges):
    output_supply = model.output_supply
    limit = model.slews[-1]
    lines = [f"  cell ({model.name}) {{",
             f"    area : {sites * SITE_AREA_UM2:.4f};",
             f"    cell_leakage_power : {numpy.mean(list(model.leakage.values())):.6g};"]
    if model.level_shifter:
        # Shifters are placed by the power intent, never by logic mapping
        low, high = ranges
        lines += ["    dont_use : true;",
                  "    is_level_shifter : true;",
                  "    level_shifter_type : LH;",
                  f"    input_voltage_range ({low[0]:g}, {low[1]:g});",
                  f"    output_voltage_range ({high[0]:g}, {high[1]:g});"]
    for state, value in model.leakage.items():
        lines += ["    leakage_power () {", f'      when : "{state}";', f"      value : {value:.6g};", "    }"]
    for supply in model.supplies:
        kind = "primary_ground" if supply == "VSS" else "primary_power"
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {kind};"]
        if model.level_shifter and supply == output_supply:
            lines.append("      std_cell_main_rail : true;")
        lines.append("    }")

    for pin in model.inputs:
        rise, fall = model.capacitance[pin]
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  f"      related_power_pin : {model.input_supply};",
                  "      related_ground_pin : VSS;",
                  f"      power_down_function : {_power_down([model.input_supply])};"]
        if model.level_shifter:
            lines += [f"      input_signal_level : {model.input_supply};",
                      "      level_shifter_data_pin : true;"]
        lines += [f"      capacitance : {(rise + fall) / 2:.6g};",
                  f"      rise_capacitance : {rise:.6g};",
                  f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {limit:g};",
                  "    }"]

    # The load limit keeps every output transition within the slew index,
    # so a driven input never reads its tables beyond their last slew
    lines += [f"    pin ({model.output}) {{",
              "      direction : output;",
              f'      function : "{model.function}";',
              f"      related_power_pin : {output_supply};",
              "      related_ground_pin : VSS;",
              f"      power_down_function : {_power_down(model.supplies)};",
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


def library(name, corner, mission, models, ages, origin):
    """Text of one Liberty file; ages lists each device's shift for the comment."""
    pair = corner.pair
    slews = sorted({slew for model in models for slew in model.slews})
    notes = [f"Generated by sidrift.liberty with method A; edit the generator, not this file.",
             f"Generator commit {origin.commit}.",
             f"Simulator {origin.simulator}; kit {origin.kit}, process section {mission.section}.",
             f"Corner {corner.name}: pair {pair.name} (VDDL {pair.vddl:g} V, VDDH {pair.vddh:g} V), "
             f"mission time {corner.time.name} ({corner.time.seconds:.0f} s).",
             f"Ageing: NBTI at T_A {mission.ageing_temperature_c:g} C, K {bti.K:g}, n {bti.EXPONENT:.6f}, "
             f"Ea {bti.ACTIVATION_EV:g} eV, constants of a 32 nm process.",
             f"Model extrapolation: {'yes, T_A is outside -40..125 C' if mission.extrapolated else 'no'}."]
    shifts = ", ".join(f"{cell}/{age.device} {age.shift * 1e3:.2f} mV" for cell, cell_ages in ages.items()
                       for age in cell_ages if age.shift > 0)
    if shifts:
        notes.append(f"Shifts: {shifts}.")
    lines = [f"library ({name}) {{"]
    lines += ["  /*"] + [f"   * {note}" for note in notes] + ["   */"]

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
        f"  input_threshold_pct_rise : {percent(characterise.INPUT_THRESHOLD)};",
        f"  input_threshold_pct_fall : {percent(characterise.INPUT_THRESHOLD)};",
        f"  output_threshold_pct_rise : {percent(characterise.OUTPUT_THRESHOLD)};",
        f"  output_threshold_pct_fall : {percent(characterise.OUTPUT_THRESHOLD)};",
        f"  slew_lower_threshold_pct_rise : {percent(characterise.SLEW_LOW)};",
        f"  slew_lower_threshold_pct_fall : {percent(characterise.SLEW_LOW)};",
        f"  slew_upper_threshold_pct_rise : {percent(characterise.SLEW_HIGH)};",
        f"  slew_upper_threshold_pct_fall : {percent(characterise.SLEW_HIGH)};",
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {mission.temperature_c:g};",
        f"  nom_voltage : {pair.vddh:g};",
        f"  default_max_transition : {slews[-1]:g};",
        f"  voltage_map (VDDL, {pair.vddl:g});",
        f"  voltage_map (VDDH, {pair.vddh:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({mission.section}_{corner.name}) {{",
        "    process : 1;",
        f"    temperature : {mission.temperature_c:g};",
        f"    voltage : {pair.vddh:g};",
        "  }",
        f"  default_operating_conditions : {mission.section}_{corner.name};",
    ]
    for model in models:
        lines += _templates(model)
    ranges = ((min(pair.vddl for pair in mission.pairs), max(pair.vddl for pair in mission.pairs)),
              (min(pair.vddh for pair in mission.pairs), max(pair.vddh for pair in mission.pairs)))
    for model in models:
        lines += _cell(model, mission.sites[model.name], ranges)
    lines.append("}")
    return "\n".join(lines) + "\n"
