from dataclasses import dataclass, field

import numpy

from exlatch.characterize import latch as latches

TIME = 1e-9                    # ns
CAPACITANCE = 1e-12            # pF
ENERGY = 1e-12                 # pF x V^2 = pJ
POWER = 1e-12                  # pW


@dataclass
class Physical:
    name: str
    area: float
    footprint: str             # fill or tap


@dataclass
class LatchResults:
    name: str
    area: float
    vdd: float
    latch: latches.Latch
    data: dict
    enable: dict
    passive: dict
    leakage: dict
    hold: dict
    setup: dict
    width: dict
    notes: list = field(default_factory=list)


# FORMATTING

def number(value):
    return f"{value:.6g}"


def index(values, unit):
    return '"' + ", ".join(number(value / unit) for value in values) + '"'


def table(lines, depth, kind, template, values, unit):
    pad = "  " * depth
    values = numpy.atleast_2d(numpy.asarray(values, dtype=float))
    rows = [", ".join(number(value / unit) for value in row) for row in values]
    lines.append(f"{pad}{kind} ({template}) {{")
    lines.append(f"{pad}  values ( \\")
    for position, row in enumerate(rows):
        lines.append(f'{pad}    "{row}"' + (", \\" if position < len(rows) - 1 else " \\"))
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")


# HEADER

def header(name, condition):
    slews = index(latches.SLEWS, TIME)
    loads = index(latches.LOADS, CAPACITANCE)
    return f"""library ({name}) {{
  comment : "Exlatch cells, characterised by exlatch/characterize on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.004;
  default_input_pin_cap : 0.004;
  default_leakage_power_density : 0;
  default_max_capacitance : {number(max(latches.LOADS) / CAPACITANCE)};
  default_max_fanout : 8;
  default_max_transition : {number(max(latches.SLEWS) / TIME)};
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : {number(condition.temperature)};
  nom_voltage : {number(condition.vdd)};
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ({name}) {{
    process : 1;
    temperature : {number(condition.temperature)};
    voltage : {number(condition.vdd)};
  }}
  default_operating_conditions : {name};
  lu_table_template (delay_5x5) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({slews});
    index_2 ({loads});
  }}
  power_lut_template (energy_5x5) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ({slews});
    index_2 ({loads});
  }}
  lu_table_template (constraint_5x5) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ({slews});
    index_2 ({slews});
  }}
  lu_table_template (width_5) {{
    variable_1 : constrained_pin_transition;
    index_1 ({slews});
  }}
  power_lut_template (passive_5) {{
    variable_1 : input_transition_time;
    index_1 ({slews});
  }}
"""


# CELLS

def physical(cell):
    lines = [
        f"  cell ({cell.name}) {{",
        f"    area : {number(cell.area)};",
        f'    cell_footprint : "{cell.footprint}";',
        "    cell_leakage_power : 0;",
        "    dont_touch : true;",
        "    dont_use : true;",
    ]
    if cell.footprint == "fill":
        lines.append("    is_filler_cell : true;")
    lines.append("  }")
    return lines


def _state(names, values):
    return "&".join(name if value else f"!{name}" for name, value in zip(names, values))


def latch(results):
    cell = results.latch
    d, g, q = cell.data, cell.enable, cell.output
    lines = [f"  cell ({results.name}) {{", f"    area : {number(results.area)};", '    cell_footprint : "dicelat";']
    for note in results.notes:
        lines.append(f"    /* {note} */")

    # LEAKAGE
    leakage = results.leakage
    lines.append(f"    cell_leakage_power : {number(numpy.mean(list(leakage.values())) / POWER)};")
    for state, value in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(value / POWER)};",
                  f'      when : "{_state((d, g, q), state)}";', "    }"]

    # OUTPUT
    lines += [f"    pin ({q}) {{", '      direction : "output";', '      function : "IQ";',
              f"      max_capacitance : {number(max(latches.LOADS) / CAPACITANCE)};"]
    for related, tables, sense, kind in ((d, results.data, "positive_unate", "combinational"),
                                         (g, results.enable, "non_unate", "rising_edge")):
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
                  f"        timing_type : {kind};"]
        for group, name in (("cell_rise", "rise_delay"), ("rise_transition", "rise_transition"),
                            ("cell_fall", "fall_delay"), ("fall_transition", "fall_transition")):
            table(lines, 4, group, "delay_5x5", tables[name], TIME)
        lines.append("      }")
    for related, tables in ((d, results.data), (g, results.enable)):
        lines += ["      internal_power () {", f'        related_pin : "{related}";']
        table(lines, 4, "rise_power", "energy_5x5", tables["rise_energy"], ENERGY)
        table(lines, 4, "fall_power", "energy_5x5", tables["fall_energy"], ENERGY)
        lines.append("      }")
    lines.append("    }")

    # DATA
    data_rise, data_fall = _pin_charge(results, "data")
    lines += [f"    pin ({d}) {{", '      direction : "input";',
              f"      max_transition : {number(max(latches.SLEWS) / TIME)};",
              f"      capacitance : {number((data_rise + data_fall) / 2 / CAPACITANCE)};",
              f"      rise_capacitance : {number(data_rise / CAPACITANCE)};",
              f"      fall_capacitance : {number(data_fall / CAPACITANCE)};"]
    for kind, values in (("hold_falling", results.hold), ("setup_falling", results.setup)):
        lines += ["      timing () {", f'        related_pin : "{g}";', f"        timing_type : {kind};"]
        for group, rising in (("rise_constraint", True), ("fall_constraint", False)):
            grid = [[values[(i, j, rising)] for j in range(len(latches.SLEWS))] for i in range(len(latches.SLEWS))]
            table(lines, 4, group, "constraint_5x5", grid, TIME)
        lines.append("      }")
    for stored in (True, False):
        rise = [_passive(results, i, stored, "data", True) for i in range(len(latches.SLEWS))]
        fall = [_passive(results, i, stored, "data", False) for i in range(len(latches.SLEWS))]
        lines += ["      internal_power () {", f'        when : "!{g}&{q if stored else "!" + q}";']
        table(lines, 4, "rise_power", "passive_5", rise, ENERGY)
        table(lines, 4, "fall_power", "passive_5", fall, ENERGY)
        lines.append("      }")
    lines.append("    }")

    # ENABLE
    enable_rise, enable_fall = _pin_charge(results, "enable")
    lines += [f"    pin ({g}) {{", "      clock : true;", '      direction : "input";',
              f"      max_transition : {number(max(latches.SLEWS) / TIME)};",
              f"      capacitance : {number((enable_rise + enable_fall) / 2 / CAPACITANCE)};",
              f"      rise_capacitance : {number(enable_rise / CAPACITANCE)};",
              f"      fall_capacitance : {number(enable_fall / CAPACITANCE)};",
              "      timing () {", f'        related_pin : "{g}";', "        timing_type : min_pulse_width;"]
    widths = [max(results.width[(i, True)], results.width[(i, False)]) for i in range(len(latches.SLEWS))]
    table(lines, 4, "rise_constraint", "width_5", widths, TIME)
    lines.append("      }")
    for stored in (True, False):
        rise = [_passive(results, i, stored, "enable", True) for i in range(len(latches.SLEWS))]
        fall = [_passive(results, i, stored, "enable", False) for i in range(len(latches.SLEWS))]
        state = f"{d}&{q}" if stored else f"!{d}&!{q}"
        lines += ["      internal_power () {", f'        when : "{state}";']
        table(lines, 4, "rise_power", "passive_5", rise, ENERGY)
        table(lines, 4, "fall_power", "passive_5", fall, ENERGY)
        lines.append("      }")
    lines.append("    }")

    lines += ["    latch (IQ,IQN) {", f'      data_in : "{d}";', f'      enable : "{g}";', "    }", "  }"]
    return lines


def _event(pin, stored, rising):
    """The passive run's event in which the pin moves in the given sense with the given Q."""
    if pin == "enable":
        return "enable_rise" if rising else "enable_fall"
    return "data_back" if rising == stored else "data_away"


def _passive(results, slew_index, stored, pin, rising):
    return results.passive[(slew_index, stored, _event(pin, stored, rising))][0]


def _pin_charge(results, pin):
    """Charge over swing at the pin slew, rising and falling, each the mean over both stored values."""
    slew_index = latches.SLEWS.index(latches.PIN_SLEW)
    rise = numpy.mean([results.passive[(slew_index, stored, _event(pin, stored, True))][1] for stored in (True, False)])
    fall = numpy.mean([-results.passive[(slew_index, stored, _event(pin, stored, False))][1]
                       for stored in (True, False)])
    return rise / results.vdd, fall / results.vdd


def library(name, condition, cells):
    lines = [header(name, condition).rstrip("\n")]
    for cell in cells:
        lines += physical(cell) if isinstance(cell, Physical) else latch(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"
