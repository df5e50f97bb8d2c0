import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal, InvalidOperation
from pathlib import Path

from exlatch.characterize.libparse import LibertyError, read

# TABLE ENTRY OF EACH FIGURE
# A delay, setup, hold or width in the specify block is one entry of its table, never an
# interpolation, so that it lies within the table's range. The entry is at the grid point
# nearest in log scale to an input slew of 0.1 ns and, for delays, an output load of 0.005 pF.
# A setup or hold takes both the constrained and the related slew nearest 0.1 ns. Of two points
# equally near, the lower one is taken.
TARGET_SLEW_NS = 0.1
TARGET_LOAD_PF = 0.005
TARGETS = {
    "input_net_transition": "time",
    "constrained_pin_transition": "time",
    "related_pin_transition": "time",
    "total_output_net_capacitance": "capacitance",
}

TIME_UNITS = {"1ns": Decimal(1), "100ps": Decimal("0.1"), "10ps": Decimal("0.01"), "1ps": Decimal("0.001")}
CAPACITANCE_UNITS = {"pf": Decimal(1), "ff": Decimal("0.001")}

DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CHECK_TYPES = {
    "setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
    "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge"),
}
EDGE_TYPES = {"rising_edge": "posedge", "falling_edge": "negedge"}
DATA_EDGES = (("rise_constraint", "posedge"), ("fall_constraint", "negedge"))

CELL_GROUPS = {"pin", "latch", "ff", "leakage_power", "pg_pin"}
PIN_GROUPS = {"timing", "internal_power"}
TIMING_GROUPS = set(DELAY_TABLES) | set(CONSTRAINT_TABLES)
REFUSED_CELL_ATTRIBUTES = {"clock_gating_integrated_cell", "is_clock_gating_cell", "is_level_shifter",
                           "is_isolation_cell", "retention_cell", "switch_cell_type"}
REFUSED_PIN_ATTRIBUTES = {"three_state", "x_function", "state_function", "internal_node"}
STATE_KEYS = {
    "latch": {"data_in", "enable", "clear", "preset"},
    "ff": {"next_state", "clocked_on", "clear", "preset"},
}
INTERNAL_NAMES = {"notifier", "int_enable", "int_clock", "int_last_clock", "int_clock_lost", "int_data",
                  "int_clear", "int_preset", "int_next"}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")
VERILOG_KEYWORDS = set("""
always and assign begin buf bufif0 bufif1 case casex casez cmos deassign default defparam disable
edge else end endcase endfunction endmodule endprimitive endspecify endtable endtask event for force
forever fork function highz0 highz1 if ifnone initial inout input integer join large macromodule medium
module nand negedge nmos nor not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1
pulldown pullup rcmos real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared
small specify specparam strong0 strong1 supply0 supply1 table task time tran tranif0 tranif1 tri tri0
tri1 triand trior trireg vectored wait wand weak0 weak1 while wire wor xnor xor logic bit byte int
""".split())


class ModelError(LibertyError):
    pass


# NUMBERS

def decimal(text, where):
    try:
        value = Decimal(text.strip())
    except InvalidOperation:
        raise ModelError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise ModelError(f"{where}: {text!r} is not a finite number")
    return value


def verilog_number(value):
    if value == 0:
        return "0"
    return format(value.normalize(), "f")


def number_list(text, where):
    return [decimal(item, where) for item in text.split(",") if item.strip()]


# UNITS

@dataclass
class Units:
    time_ns: Decimal
    capacitance_pf: Decimal


def library_units(library):
    time_unit = library.attributes.get("time_unit")
    if time_unit not in TIME_UNITS:
        raise ModelError(f"library time_unit {time_unit!r} is not one of {', '.join(TIME_UNITS)}")
    loads = library.complex_values("capacitive_load_unit")
    if len(loads) != 1 or len(loads[0]) != 2 or loads[0][1].lower() not in CAPACITANCE_UNITS:
        raise ModelError("library capacitive_load_unit must be given once, as (N, pf) or (N, ff)")
    scale = decimal(loads[0][0], "capacitive_load_unit")
    return Units(TIME_UNITS[time_unit], scale * CAPACITANCE_UNITS[loads[0][1].lower()])


# TABLES

@dataclass
class Template:
    variables: list
    indexes: dict


def library_templates(library):
    templates = {}
    for group in library.children("lu_table_template"):
        if len(group.args) != 1:
            raise ModelError(f"line {group.line}: lu_table_template needs one name")
        variables = [group.attributes[key] for key in ("variable_1", "variable_2", "variable_3")
                     if key in group.attributes]
        indexes = {}
        for number in (1, 2, 3):
            given = group.complex_values(f"index_{number}")
            if given:
                indexes[number] = given[0]
        templates[group.args[0]] = Template(variables, indexes)
    return templates


def nearest(index, target, where):
    """Position in index of the point nearest to target in log scale, the lower one on a tie."""
    if not index:
        raise ModelError(f"{where}: empty index")
    best = None
    for position, point in enumerate(index):
        if point <= 0:
            raise ModelError(f"{where}: index point {point} is not positive, so it has no log")
        distance = abs(math.log(float(point) / target))
        if best is None or distance < best[0] - 1e-12:
            best = (distance, position)
    return best[1]


def table_entry(group, templates, units, where):
    """The table's entry at the chosen grid point, in ns."""
    where = f"{where}, {group.name} (line {group.line})"
    if len(group.args) != 1:
        raise ModelError(f"{where}: a table needs its template's name")
    rows = group.complex_values("values")
    if len(rows) != 1 or not rows[0]:
        raise ModelError(f"{where}: needs one values statement")
    values = [number_list(row, where) for row in rows[0]]

    if group.args[0] == "scalar":
        if len(values) != 1 or len(values[0]) != 1:
            raise ModelError(f"{where}: a scalar table holds one value")
        return values[0][0] * units.time_ns

    template = templates.get(group.args[0])
    if template is None:
        raise ModelError(f"{where}: template {group.args[0]} is not in the library")
    if len(template.variables) not in (1, 2):
        raise ModelError(f"{where}: template {group.args[0]} has {len(template.variables)} variables, "
                         "one or two are modelled")

    positions = []
    for number, variable in enumerate(template.variables, start=1):
        if variable not in TARGETS:
            raise ModelError(f"{where}: table variable {variable} is not modelled")
        given = group.complex_values(f"index_{number}") or [template.indexes.get(number)]
        if not given[0] or len(given[0]) != 1:
            raise ModelError(f"{where}: index_{number} is missing")
        index = number_list(given[0][0], where)
        if TARGETS[variable] == "time":
            target = TARGET_SLEW_NS / float(units.time_ns)
        else:
            target = TARGET_LOAD_PF / float(units.capacitance_pf)
        positions.append((index, nearest(index, target, where)))

    if len(positions) == 1:
        if len(values) != 1 or len(values[0]) != len(positions[0][0]):
            raise ModelError(f"{where}: values do not match index_1")
        return values[0][positions[0][1]] * units.time_ns

    (first, row), (second, column) = positions
    if len(values) != len(first) or any(len(line) != len(second) for line in values):
        raise ModelError(f"{where}: values are not {len(first)} rows of {len(second)}")
    return values[row][column] * units.time_ns


# FUNCTIONS
EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])\b|(.))")


def liberty_expression(text, names, where):
    """A Liberty function in Verilog. names maps each allowed identifier to its Verilog net."""
    items = []
    for match in EXPRESSION_TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            items.append(("name", name))
        elif constant:
            items.append(("const", constant))
        elif symbol is not None and not symbol.isspace():
            if symbol not in "!'*&+|^()":
                raise ModelError(f"{where}: operator {symbol!r} in {text!r} is not modelled")
            items.append((symbol, symbol))
    items.append(("end", ""))
    position = 0

    def peek():
        return items[position][0]

    def take():
        nonlocal position
        item = items[position]
        position += 1
        return item

    # Liberty binds ^ tighter than AND, unlike Verilog, so every operation is parenthesised.
    def disjunction():
        left = conjunction()
        while peek() in ("+", "|"):
            take()
            left = f"({left} | {conjunction()})"
        return left

    def conjunction():
        left = exclusive()
        while peek() in ("*", "&", "name", "const", "(", "!"):
            if peek() in ("*", "&"):
                take()
            left = f"({left} & {exclusive()})"
        return left

    def exclusive():
        left = unary()
        while peek() == "^":
            take()
            left = f"({left} ^ {unary()})"
        return left

    def unary():
        if peek() == "!":
            take()
            return f"~{unary()}"
        operand = primary()
        while peek() == "'":
            take()
            operand = f"~{operand}"
        return operand

    def primary():
        kind, value = take()
        if kind == "name":
            if value not in names:
                raise ModelError(f"{where}: {value} in {text!r} is neither a pin nor a state")
            return names[value]
        if kind == "const":
            return f"1'b{value}"
        if kind == "(":
            inner = disjunction()
            if take()[0] != ")":
                raise ModelError(f"{where}: unbalanced parentheses in {text!r}")
            return inner
        raise ModelError(f"{where}: cannot read {text!r}")

    result = disjunction()
    if peek() != "end":
        raise ModelError(f"{where}: cannot read {text!r}")
    if result.startswith("(") and result.endswith(")") and balanced(result[1:-1]):
        result = result[1:-1]
    return result


def balanced(text):
    depth = 0
    for character in text:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if depth < 0:
            return False
    return depth == 0


# CELL MODEL

@dataclass
class Pin:
    name: str
    direction: str
    group: object


@dataclass
class State:
    kind: str
    names: tuple
    keys: dict


@dataclass
class Model:
    name: str
    pins: list
    state: object = None
    functions: dict = field(default_factory=dict)
    paths: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    delayed: list = field(default_factory=list)


def check_name(name, where):
    if not IDENTIFIER.match(name) or name in VERILOG_KEYWORDS or name in INTERNAL_NAMES \
            or name.startswith("delayed_"):
        raise ModelError(f"{where}: {name!r} cannot be a Verilog name of the model")


def cell_pins(cell):
    pins = []
    for group in cell.groups:
        where = f"cell {cell.args[0]}, line {group.line}"
        if group.name not in CELL_GROUPS:
            raise ModelError(f"{where}: group {group.name} is not modelled")
        if group.name != "pin":
            continue
        if len(group.args) != 1:
            raise ModelError(f"{where}: a pin group names one pin")
        name = group.args[0]
        check_name(name, where)
        direction = group.attributes.get("direction")
        if direction not in ("input", "output", "inout"):
            raise ModelError(f"{where}: pin {name} has direction {direction!r}")
        refused = REFUSED_PIN_ATTRIBUTES & set(group.attributes)
        if refused:
            raise ModelError(f"{where}: pin {name} has {', '.join(sorted(refused))}, which is not modelled")
        for child in group.groups:
            if child.name not in PIN_GROUPS:
                raise ModelError(f"{where}: group {child.name} of pin {name} is not modelled")
        if any(pin.name == name for pin in pins):
            raise ModelError(f"{where}: pin {name} is given twice")
        pins.append(Pin(name, direction, group))
    return pins


def cell_state(cell, pins):
    groups = [group for group in cell.groups if group.name in STATE_KEYS]
    if not groups:
        return None
    if len(groups) > 1:
        raise ModelError(f"cell {cell.args[0]}: more than one latch or ff group")
    group = groups[0]
    where = f"cell {cell.args[0]}, {group.name} (line {group.line})"
    if len(group.args) != 2:
        raise ModelError(f"{where}: needs two state variables")
    for name in group.args:
        check_name(name, where)
        if any(pin.name == name for pin in pins):
            raise ModelError(f"{where}: state variable {name} is also a pin")
    unknown = set(group.attributes) - STATE_KEYS[group.name]
    if unknown or group.groups or group.complex:
        extra = sorted(unknown) + [child.name for child in group.groups] + [key for key, _, _ in group.complex]
        raise ModelError(f"{where}: {', '.join(extra)} is not modelled")
    required = ("data_in", "enable") if group.name == "latch" else ("next_state", "clocked_on")
    for key in required:
        if key not in group.attributes:
            raise ModelError(f"{where}: {key} is missing")
    if "clear" in group.attributes and "preset" in group.attributes:
        raise ModelError(f"{where}: clear and preset together are not modelled")
    return State(group.name, tuple(group.args), dict(group.attributes))


def pin_timings(pin, cell_name):
    for group in pin.group.children("timing"):
        where = f"cell {cell_name}, pin {pin.name}, timing (line {group.line})"
        for child in group.groups:
            if child.name not in TIMING_GROUPS:
                raise ModelError(f"{where}: group {child.name} is not modelled")
        related = group.attributes.get("related_pin", "").split()
        if not related:
            raise ModelError(f"{where}: no related_pin")
        yield group, where, related, group.attributes.get("timing_type", "combinational")


def tables(group, names, templates, units, where):
    return {child.name: table_entry(child, templates, units, where) for child in group.groups if child.name in names}


def build_model(cell, templates, units):
    if len(cell.args) != 1:
        raise ModelError(f"line {cell.line}: a cell group names one cell")
    name = cell.args[0]
    check_name(name, f"cell {name}")
    refused = REFUSED_CELL_ATTRIBUTES & set(cell.attributes)
    if refused:
        raise ModelError(f"cell {name}: {', '.join(sorted(refused))} is not modelled")

    pins = cell_pins(cell)
    model = Model(name, pins, cell_state(cell, pins))
    pin_names = {pin.name: pin.name for pin in pins}
    direction = {pin.name: pin.direction for pin in pins}
    state_names = dict(pin_names)
    if model.state:
        state_names.update({variable: variable for variable in model.state.names})

    # output functions
    for pin in pins:
        if pin.direction == "input":
            continue
        function = pin.group.attributes.get("function")
        if function is None:
            raise ModelError(f"cell {name}: output {pin.name} has no function")
        model.functions[pin.name] = liberty_expression(function, state_names, f"cell {name}, pin {pin.name}")

    # paths and checks
    limits = {}
    widths = []
    for pin in pins:
        for group, where, related, timing_type in pin_timings(pin, name):
            for other in related:
                if other not in pin_names:
                    raise ModelError(f"{where}: related pin {other} is not a pin of the cell")
            condition = None
            if "when" in group.attributes:
                condition = liberty_expression(group.attributes["when"], pin_names, where)

            if timing_type == "combinational" or timing_type in EDGE_TYPES:
                if pin.direction == "input":
                    raise ModelError(f"{where}: a {timing_type} arc ends at input {pin.name}")
                delays = tables(group, ("cell_rise", "cell_fall"), templates, units, where)
                if not delays:
                    raise ModelError(f"{where}: no cell_rise or cell_fall table")
                data = None
                if timing_type in EDGE_TYPES:
                    if model.state is None:
                        raise ModelError(f"{where}: a {timing_type} arc in a cell with no latch or ff")
                    key = "data_in" if model.state.kind == "latch" else "next_state"
                    data = liberty_expression(model.state.keys[key], pin_names, where)
                for other in related:
                    model.paths.append((condition, EDGE_TYPES.get(timing_type), other, pin.name, data, delays))

            elif timing_type in CHECK_TYPES:
                kind, edge = CHECK_TYPES[timing_type]
                entries = tables(group, CONSTRAINT_TABLES, templates, units, where)
                if not entries:
                    raise ModelError(f"{where}: no rise_constraint or fall_constraint table")
                for other in related:
                    key = (pin.name, other, edge, condition)
                    if kind in limits.setdefault(key, {}):
                        raise ModelError(f"{where}: a second {timing_type} group against {other}")
                    limits[key][kind] = entries

            elif timing_type == "min_pulse_width":
                if related != [pin.name]:
                    raise ModelError(f"{where}: min_pulse_width must be related to its own pin")
                entries = tables(group, CONSTRAINT_TABLES, templates, units, where)
                if not entries:
                    raise ModelError(f"{where}: no rise_constraint or fall_constraint table")
                for table, edge in DATA_EDGES:
                    if table in entries:
                        widths.append((pin.name, edge, condition, entries[table]))

            else:
                raise ModelError(f"{where}: timing_type {timing_type} is not modelled")

        for attribute, edge in (("min_pulse_width_high", "posedge"), ("min_pulse_width_low", "negedge")):
            if attribute in pin.group.attributes:
                value = decimal(pin.group.attributes[attribute], f"cell {name}, pin {pin.name}")
                widths.append((pin.name, edge, None, value * units.time_ns))

    delayed = set()
    for (data, reference, edge, condition), kinds in limits.items():
        for table, data_edge in DATA_EDGES:
            setup = kinds.get("setup", {}).get(table)
            hold = kinds.get("hold", {}).get(table)
            if setup is not None and hold is not None:
                delayed.update((data, reference))
            if setup is not None or hold is not None:
                model.checks.append(("limit", data, data_edge, reference, edge, condition, setup, hold))
    for pin_name, edge, condition, value in widths:
        model.checks.append(("width", pin_name, edge, condition, value))

    model.delayed = [pin.name for pin in pins if pin.name in delayed]
    for pin_name in model.delayed:
        if direction[pin_name] == "output":
            raise ModelError(f"cell {name}: a setup or hold is checked on output {pin_name}")
    return model


# WRITING

def state_lines(model):
    state = model.state
    inputs = {pin.name: (f"delayed_{pin.name}" if pin.name in model.delayed else pin.name) for pin in model.pins}
    where = f"cell {model.name}, {state.kind}"
    stored, inverted = state.names
    lines = [f"  reg {stored}, {inverted}, int_next;"]

    if state.kind == "latch":
        control, data = "int_enable", state.keys["data_in"]
        lines.append(f"  wire int_enable = {liberty_expression(state.keys['enable'], inputs, where)};")
    else:
        control, data = "int_clock", state.keys["next_state"]
        lines.append(f"  wire int_clock = {liberty_expression(state.keys['clocked_on'], inputs, where)};")
        lines.append("  reg int_last_clock;")
        lines.append("  reg int_clock_lost = 1'b0;")
    lines.append(f"  wire int_data = {liberty_expression(data, inputs, where)};")
    triggers = [control] if state.kind == "ff" else [control, "int_data"]
    for key in ("clear", "preset"):
        if key in state.keys:
            lines.append(f"  wire int_{key} = {liberty_expression(state.keys[key], inputs, where)};")
            triggers.append(f"int_{key}")

    lines += ["", f"  always @({' or '.join(triggers)}) begin", f"    int_next = {stored};"]
    if state.kind == "latch":
        lines += [
            "    if (int_enable === 1'b1)",
            "      int_next = int_data;",
            "    else if (int_enable !== 1'b0 && int_next !== int_data)",
            "      int_next = 1'bx;",
        ]
    else:
        lines += [
            "    // A rise from the unknown level at time zero captures, as in the kit's flip-flops. A rise",
            "    // after the clock went from a known level to x keeps the state only where D agrees.",
            "    if (int_clock === 1'b1 && int_last_clock !== 1'b1) begin",
            "      if (int_clock_lost === 1'b0)",
            "        int_next = int_data;",
            "      else if (int_next !== int_data)",
            "        int_next = 1'bx;",
            "    end else if (int_clock !== 1'b0 && int_clock !== 1'b1 && int_last_clock === 1'b0",
            "                 && int_next !== int_data)",
            "      int_next = 1'bx;",
            "    int_clock_lost = int_clock !== 1'b0 && int_clock !== 1'b1",
            "                     && (int_last_clock === 1'b0 || int_last_clock === 1'b1 || int_clock_lost);",
            "    int_last_clock = int_clock;",
        ]

    for key, level in (("clear", "0"), ("preset", "1")):
        if key in state.keys:
            lines += [
                f"    if (int_{key} === 1'b1)",
                f"      int_next = 1'b{level};",
                f"    else if (int_{key} !== 1'b0 && int_next !== 1'b{level})",
                "      int_next = 1'bx;",
            ]
    lines += [f"    {stored} = int_next;", f"    {inverted} = ~int_next;"]
    lines += [
        "  end",
        "",
        "  // A failed timing check toggles the notifier, and the state is lost.",
        "  always @(notifier) begin",
        f"    {stored} = 1'bx;",
        f"    {inverted} = 1'bx;",
        "  end",
    ]
    return lines


def delay_pair(delays):
    rise = delays.get("cell_rise")
    fall = delays.get("cell_fall")
    if rise is None or fall is None:
        return f"({verilog_number(rise if fall is None else fall)})"
    return f"({verilog_number(rise)}, {verilog_number(fall)})"


def specify_lines(model):
    lines = []
    for condition, edge, source, output, data, delays in model.paths:
        prefix = f"if ({condition}) " if condition else ""
        if edge:
            path = f"({edge} {source} => ({output} : {data}))"
        else:
            path = f"({source} => {output})"
        lines.append(f"    {prefix}{path} = {delay_pair(delays)};")

    for check in model.checks:
        if check[0] == "width":
            _, pin_name, edge, condition, value = check
            event = f"{edge} {pin_name}" + (f" &&& ({condition})" if condition else "")
            lines.append(f"    $width ({event}, {verilog_number(value)}, 0, notifier);")
            continue
        _, data, data_edge, reference, edge, condition, setup, hold = check
        reference_event = f"{edge} {reference}" + (f" &&& ({condition})" if condition else "")
        data_event = f"{data_edge} {data}"
        if setup is not None and hold is not None:
            lines.append(f"    $setuphold ({reference_event}, {data_event}, {verilog_number(setup)}, "
                         f"{verilog_number(hold)}, notifier,,, delayed_{reference}, delayed_{data});")
        elif setup is not None:
            lines.append(f"    $setup ({data_event}, {reference_event}, {verilog_number(setup)}, notifier);")
        else:
            lines.append(f"    $hold ({reference_event}, {data_event}, {verilog_number(hold)}, notifier);")
    return lines


def write_model(model, source):
    ports = ", ".join(pin.name for pin in model.pins)
    lines = [
        f"// Generated from {source} by exlatch/characterize/verilog.py.",
        "`timescale 1ns/1ps",
        "`celldefine",
        f"module {model.name} ({ports});",
    ]
    lines += [f"  {pin.direction} {pin.name};" for pin in model.pins]

    if model.state or model.checks:
        lines += ["", "  // STATE", "  reg notifier;"]
        if model.delayed:
            lines.append(f"  wire {', '.join('delayed_' + name for name in model.delayed)};")
    if model.state:
        lines += state_lines(model)

    if model.functions:
        lines += ["", "  // FUNCTION"]
        lines += [f"  assign {output} = {expression};" for output, expression in model.functions.items()]

    lines += ["", "  // TIMING", "  specify"]
    lines += specify_lines(model)
    lines += ["  endspecify", "endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def library_models(path):
    library = read(path)
    if library.name != "library":
        raise ModelError(f"{path}: the top group is {library.name}, not library")
    units = library_units(library)
    templates = library_templates(library)
    models = {}
    for cell in library.children("cell"):
        model = build_model(cell, templates, units)
        if model.name in models:
            raise ModelError(f"{path}: cell {model.name} is given twice")
        models[model.name] = model
    if not models:
        raise ModelError(f"{path}: no cell")
    return models


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog models of the cells of a Liberty file")
    parser.add_argument("liberty")
    parser.add_argument("outdir")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    args = parser.parse_args(argv)

    try:
        models = library_models(args.liberty)
        missing = [cell for cell in args.cells if cell not in models]
        if missing:
            raise ModelError(f"{args.liberty} has no cell {', '.join(missing)}")
    except (LibertyError, ModelError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1

    outdir = Path(args.outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    source = Path(args.liberty).name
    for name in args.cells or models:
        (outdir / f"{name}.v").write_text(write_model(models[name], source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
