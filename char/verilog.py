#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import liberty  # noqa: E402
from logic import parse  # noqa: E402

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
DELAY = re.compile(r"\d+(\.\d+)?([eE][-+]?\d+)?")  # a Verilog real or integer literal
TIME_UNIT = "1ns"  # the unit of `timescale below
DEFAULT_POSITION = 2
SEQUENTIAL = ("ff", "ff_bank", "latch_bank", "statetable")
EDGES = {"rising_edge": "posedge", "falling_edge": "negedge"}
LIMITS = {"setup_rising": ("setup", "posedge"), "setup_falling": ("setup", "negedge"),
          "hold_rising": ("hold", "posedge"), "hold_falling": ("hold", "negedge")}
SLEW_VARIABLES = ("constrained_pin_transition", "related_pin_transition")
LOAD_VARIABLE = "related_out_total_output_net_capacitance"
DELAY_LOAD = "total_output_net_capacitance"  # variable_2 of the delay tables
KEYWORDS = frozenset("""
    always and assign automatic begin buf bufif0 bufif1 case casex casez cell cmos config deassign default defparam
    design disable edge else end endcase endconfig endfunction endgenerate endmodule endprimitive endspecify endtable
    endtask event for force forever fork function generate genvar highz0 highz1 if ifnone incdir include initial inout
    input instance integer join large liblist library localparam macromodule medium module nand negedge nmos nor
    noshowcancelled not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1 pulldown pullup
    pulsestyle_ondetect pulsestyle_onevent rcmos real realtime reg release repeat rnmos rpmos rtran rtranif0 rtranif1
    scalared showcancelled signed small specify specparam strong0 strong1 supply0 supply1 table task time tran
    tranif0 tranif1 tri tri0 tri1 triand trior trireg unsigned use uwire vectored wait wand weak0 weak1 while wire
    wor xnor xor bit byte logic int shortint longint string chandle var void
""".split())

VERILOG = {"and": "&", "or": "|", "xor": "^"}


class ModelError(Exception):
    pass


# FUNCTIONS

def translate(text, inputs, where, what):
    """A Verilog expression for a Liberty boolean expression over the input pins.

    Liberty binds ^ tighter than & and &, * tighter than |, +, unlike Verilog, so every
    mixed operand is written in parentheses.
    """

    def fail(reason):
        raise ModelError(f"{where}: cannot translate {what} {text!r}: {reason}")

    return _write(parse(text, inputs, fail), None)


def _write(node, parent):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "constant":
        return f"1'b{node[1]}"
    if kind == "not":
        return "~" + _write(node[1], "not")
    text = f" {VERILOG[kind]} ".join(_write(operand, kind) for operand in node[1:])
    return text if parent is None or parent == kind else f"({text})"


# MODELS

def _identifier(name, where, what):
    if not IDENTIFIER.fullmatch(name) or name in KEYWORDS:
        raise ModelError(f"{where}: {what} {name!r} is not a plain Verilog identifier")
    return name


def _delay(table, kind, output, related, row, column):
    where = f"{table.path}:{table.line}"
    if not table.index_2:
        raise ModelError(f"{where}: {kind} of {output} from {related} has one variable, and a delay needs two")
    if row >= len(table.index_1) or column >= len(table.index_2):
        raise ModelError(f"{where}: {kind} of {output} from {related} has {len(table.index_1)} by"
                         f" {len(table.index_2)} entries, so no index_1[{row}], index_2[{column}]")
    text = table.entry(row, column).text
    if not DELAY.fullmatch(text):
        reason = "a negative path delay" if text.startswith("-") else "not a Verilog number as written"
        raise ModelError(f"{where}: {kind} of {output} from {related} at index_1[{row}], index_2[{column}]"
                         f" is {text}, {reason}")
    return text


def _paths(library, cell_group, inputs, outputs, row, column, sources=None):
    """Specify lines (statement, comment) for every timing group of the outputs. sources gives each output that a
    latch drives the data of its latch, which an edge's path names."""
    paths = []
    seen = {}
    for output, pin in outputs:
        for timing in liberty.timings(pin):
            where = timing.where()
            kind = timing.value("timing_type", "combinational")
            if kind not in ("combinational", *EDGES) or kind in EDGES and output not in (sources or {}):
                raise ModelError(f"{where}: timing_type {kind} of {output} is not modelled")
            related_text = timing.value("related_pin")
            if related_text is None:
                raise ModelError(f"{where}: a timing group of {output} has no related_pin")
            when = timing.value("when")
            if when is not None:
                when = when.strip()
                condition = translate(when, inputs, timing.where(timing.attribute("when").line), "when")
            tables = {}
            for table_kind in ("cell_rise", "cell_fall"):
                tables[table_kind] = liberty.table_of(library, timing, table_kind)
                if tables[table_kind] is None:
                    raise ModelError(f"{where}: the timing group of {output} from {related_text} has no {table_kind}")
            for related in related_text.split():
                if related not in inputs:
                    raise ModelError(f"{where}: related_pin {related} of {output} is not an input pin")
                key = (related, output, None if when is None else "".join(when.split()))
                if key in seen:
                    condition_text = f"when {when}" if when else "without when"
                    raise ModelError(f"{where}: a second timing group of {output} from {related} {condition_text}"
                                     f" (the first is at line {seen[key]})")
                seen[key] = timing.line
                rise, fall = (_delay(tables[k], k, output, related, row, column) for k in ("cell_rise", "cell_fall"))
                paths.append((related, output, when, condition if when else None, rise, fall, kind))
    conditional = {(related, output) for related, output, when, *_ in paths if when is not None}
    lines = []
    for related, output, when, condition, rise, fall, kind in paths:
        if kind in EDGES:
            path = f"({EDGES[kind]} {related} => ({output} : {sources[output]})) = ({rise}, {fall});"
        else:
            path = f"({related} => {output}) = ({rise}, {fall});"
        if when is not None:
            statement = f"if ({condition}) {path}"
        elif (related, output) in conditional:
            statement = f"ifnone {path}"
        else:
            statement = path
        source = f"cell_rise, cell_fall of {output} from {related}{' when ' + when if when else ''}"
        lines.append((statement, f"// {source} at index_1[{row}], index_2[{column}]"))
    return lines


def _latches(cell_group, inputs, name):
    """[(state, Verilog enable, Verilog data)] of the cell's latch groups. An output whose function names the inverted
    state, the group's second name, is not modelled."""
    found = []
    for group in cell_group.all("latch"):
        where = group.where()
        if len(group.names) not in (1, 2):
            raise ModelError(f"{where}: a latch of {name} names {len(group.names)} states, and one or two are modelled")
        for state in group.names:
            _identifier(state, where, "latch state")
        texts = {}
        for key in ("enable", "data_in"):
            if group.value(key) is None:
                raise ModelError(f"{where}: a latch of {name} has no {key}")
            texts[key] = translate(group.value(key), inputs, group.where(group.attribute(key).line), key)
        for key in ("clear", "preset"):
            if group.value(key) is not None:
                raise ModelError(f"{where}: the {key} of a latch of {name} is not modelled")
        found.append((group.names[0], texts["enable"], texts["data_in"]))
    return found


def _one(values, what, where, name, position):
    if len(values) != 1:
        raise ModelError(f"{where}: the delay tables of {name} give {len(values)} {what}s at {position},"
                         " and a setup or hold needs one")
    return next(iter(values))


def _load(library, cell_group, column, where):
    """The load of the specify delays, index_2[column] of the cell's delay tables."""
    loads = set()
    for _, pin in liberty.pins(cell_group):
        if pin.value("direction") != "output":
            continue
        for timing in liberty.timings(pin):
            for kind in ("cell_rise", "cell_fall"):
                table = liberty.table_of(library, timing, kind)
                if table is None or column >= len(table.index_2):
                    continue
                if table.variables[1] != DELAY_LOAD:
                    raise ModelError(f"{table.path}:{table.line}: the {kind} of {cell_group.name} has variable_2"
                                     f" {table.variables[1]}, so index_2[{column}] is not a load")
                loads.add(table.index_2[column].value)
    return _one(loads, "load", where, cell_group.name, f"index_2[{column}]")


def _constraint(table, table_kind, pin_name, slew, load):
    """The entry of a constraint table at the slew, and at the load where the table has that variable."""
    where = f"{table.path}:{table.line}"
    if len(table.variables) < 2:
        raise ModelError(f"{where}: the {table_kind} of {pin_name} has {len(table.variables)} variables,"
                         " and a setup or hold is read from two or three")
    indices = (table.index_1, table.index_2, table.index_3)
    slew_axes = [variable for variable in table.variables if variable in SLEW_VARIABLES]
    at = []
    for k, variable in enumerate(table.variables):
        if variable not in (*SLEW_VARIABLES, LOAD_VARIABLE):
            raise ModelError(f"{where}: the {table_kind} of {pin_name} has variable_{k + 1} {variable},"
                             " which is not modelled")
        value = slew if variable in SLEW_VARIABLES else load
        found = next((i for i, number in enumerate(indices[k])
                      if abs(number.value - value) <= 1e-9 * max(1, value)), None)
        if found is None and variable in SLEW_VARIABLES:
            place = "both indices" if len(slew_axes) == 2 else f"index_{k + 1}"
            raise ModelError(f"{where}: the {table_kind} of {pin_name} has no slew {slew:g}, the slew of the"
                             f" specify delays, in {place}")
        if found is None:
            raise ModelError(f"{where}: the {table_kind} of {pin_name} has no load {load:g}, the load of the"
                             f" specify delays, in index_{k + 1}")
        at.append(found)
    return table.entry(*at).value


def _limits(library, cell_group, inputs, row, column):
    """$setuphold lines (statement, comment) of the inputs' setup and hold groups: the greater of rise_constraint and
    fall_constraint at the slew of the specify delays, index_1[row] of the cell's delay tables, and in a table of
    related_out_total_output_net_capacitance at their load, index_2[column]."""
    slews = {liberty.table_of(library, timing, kind).index_1[row].value
             for _, pin in liberty.pins(cell_group) if pin.value("direction") == "output"
             for timing in liberty.timings(pin) for kind in ("cell_rise", "cell_fall")
             if liberty.table_of(library, timing, kind) is not None and row < len(liberty.table_of(library, timing, kind).index_1)}
    outputs = [name for name, pin in liberty.pins(cell_group) if pin.value("direction") == "output"]
    found = {}
    for pin_name, pin in liberty.pins(cell_group):
        for timing in liberty.timings(pin):
            kind = timing.value("timing_type", "combinational")
            if kind not in LIMITS or pin.value("direction") != "input":
                continue
            where = timing.where()
            slew = _one(slews, "slew", where, cell_group.name, f"index_1[{row}]")
            related = timing.value("related_pin")
            if related not in inputs:
                raise ModelError(f"{where}: related_pin {related} of the {kind} of {pin_name} is not an input pin")
            tables = []
            for table_kind in ("rise_constraint", "fall_constraint"):
                table = liberty.table_of(library, timing, table_kind)
                if table is None:
                    raise ModelError(f"{where}: the {kind} of {pin_name} has no {table_kind}")
                tables.append((table_kind, table))

            # related output
            load = None
            if any(LOAD_VARIABLE in table.variables for _, table in tables):
                output = timing.value("related_output_pin")
                if output is None:
                    raise ModelError(f"{where}: the {kind} of {pin_name} is tabled by {LOAD_VARIABLE}"
                                     " and has no related_output_pin")
                if output not in outputs:
                    raise ModelError(f"{where}: related_output_pin {output} of the {kind} of {pin_name}"
                                     " is not an output pin")
                load = _load(library, cell_group, column, where)

            values = [_constraint(table, table_kind, pin_name, slew, load) for table_kind, table in tables]
            check, edge = LIMITS[kind]
            entry = found.setdefault((related, edge, pin_name), {})
            if check in entry:
                raise ModelError(f"{where}: a second {check} of {pin_name} to {edge} {related}")
            entry[check] = (f"{max(values):.6g}", load)
    lines = []
    for (related, edge, pin_name), checks in found.items():
        if set(checks) == {"setup", "hold"}:
            statement = f"$setuphold({edge} {related}, {pin_name}, {checks['setup'][0]}, {checks['hold'][0]});"
        else:
            (check, (value, _)), = checks.items()
            statement = (f"$setup({pin_name}, {edge} {related}, {value});" if check == "setup"
                         else f"$hold({edge} {related}, {pin_name}, {value});")
        loaded = {check: load for check, (_, load) in checks.items() if load is not None}
        point = f"slew {slew:g}"
        if loaded and len(loaded) == len(checks):
            point += f" and load {next(iter(loaded.values())):g}"
        elif loaded:
            (check, load), = loaded.items()
            point += f", the {check} at load {load:g}"
        lines.append((statement, f"// {' and '.join(checks)} of {pin_name} to {edge} {related}: the greater of rise and fall"
                                 f" at {point}"))
    return lines


def model(library, cell_group, source, row, column):
    """The Verilog text of one cell."""
    where = cell_group.where()
    name = _identifier(cell_group.name, where, "cell name")
    for kind in SEQUENTIAL:
        if cell_group.all(kind):
            raise ModelError(f"{cell_group.all(kind)[0].where()}: {name} holds a {kind} group, which is not modelled")
    inputs, outputs, names = [], [], set()
    for pin_name, pin in liberty.pins(cell_group):
        _identifier(pin_name, pin.where(), "pin name")
        if pin_name in names:
            raise ModelError(f"{pin.where()}: pin {pin_name} of {name} is given twice")
        names.add(pin_name)
        direction = pin.value("direction")
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            if pin.value("three_state") is not None:
                raise ModelError(f"{pin.where()}: the three-state output {pin_name} is not modelled")
            outputs.append((pin_name, pin))
        elif direction is None:
            raise ModelError(f"{pin.where()}: pin {pin_name} of {name} has no direction")
        else:
            raise ModelError(f"{pin.where()}: pin {pin_name} of {name} has direction {direction},"
                             " which is not modelled")

    text = f"// generated by char/verilog.py from {source}, do not edit\n`timescale 1ns/1ps\n\n"
    ports = [*inputs, *(output for output, _ in outputs)]
    if not ports:
        return text + f"module {name} ();\nendmodule\n"
    text += f"module {name} ({', '.join(ports)});\n"
    text += "".join(f"  input {pin};\n" for pin in inputs)
    text += "".join(f"  output {pin};\n" for pin, _ in outputs)
    text += "\n"
    latches = _latches(cell_group, inputs, name)
    states = [state for state, *_ in latches]
    if clash := [state for state in states if state in names]:
        raise ModelError(f"{where}: the latch state {clash[0]} of {name} is also a pin")
    if latches:
        text += "".join(f"  reg {state};\n" for state in states)
        text += "".join(f"  always @* if ({enable}) {state} = {data};\n" for state, enable, data in latches)
        text += "\n"
    sources = {}
    for output, pin in outputs:
        function = pin.attribute("function")
        if function is None or function.complex:
            raise ModelError(f"{pin.where()}: output {output} of {name} has no function")
        expression = translate(function.value, inputs + states, pin.where(function.line), "function")
        shown = expression.strip("()")
        unknown = pin.attribute("x_function")
        if unknown is not None:
            if unknown.complex:
                raise ModelError(f"{pin.where(unknown.line)}: x_function of {output} is not one expression")
            condition = translate(unknown.value, inputs + states, pin.where(unknown.line), "x_function")
            expression = f"{condition} ? 1'bx : {expression}"
        text += f"  assign {output} = {expression};\n"
        sources.update({output: data for state, _, data in latches if state == shown})
    lines = _paths(library, cell_group, inputs, outputs, row, column, sources)
    lines += _limits(library, cell_group, inputs, row, column)
    if lines:
        width = max(len(statement) for statement, _ in lines)
        text += "\n  specify\n"
        text += "".join(f"    {statement.ljust(width)}  {comment}\n" for statement, comment in lines)
        text += "  endspecify\n"
    return text + "endmodule\n"


def models(library, source, row=DEFAULT_POSITION, column=DEFAULT_POSITION):
    """{cell: Verilog text} for every cell of the library."""
    unit = library.attribute("time_unit")
    if unit is None:
        raise ModelError(f"{library.where()}: the library has no time_unit")
    if unit.complex or unit.value.replace(" ", "") != TIME_UNIT:
        raise ModelError(f"{library.where(unit.line)}: time_unit is {unit.value}, and the models are written in"
                         f" {TIME_UNIT}")
    written = {}
    for cell_group in liberty.cells(library):
        if cell_group.name in written:
            raise ModelError(f"{cell_group.where()}: cell {cell_group.name} is given twice")
        written[cell_group.name] = model(library, cell_group, source, row, column)
    if not written:
        raise ModelError(f"{library.where()}: the library holds no cell")
    return written


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Verilog model of every cell of a Liberty file.")
    parser.add_argument("--lib", required=True, type=Path, help="Liberty file")
    parser.add_argument("--out", required=True, type=Path, help="folder for CELL.v")
    parser.add_argument("--index-1", type=int, default=DEFAULT_POSITION,
                        help="position in index_1 of the delays, from 0 (default %(default)s)")
    parser.add_argument("--index-2", type=int, default=DEFAULT_POSITION,
                        help="position in index_2 of the delays, from 0 (default %(default)s)")
    options = parser.parse_args(argv)
    if options.index_1 < 0 or options.index_2 < 0:
        parser.error("table positions count from 0")
    try:
        library = liberty.read(options.lib)
        written = models(library, options.lib.name, options.index_1, options.index_2)
        options.out.mkdir(parents=True, exist_ok=True)
        for name, text in written.items():
            (options.out / f"{name}.v").write_text(text)
    except (liberty.LibertyError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for name in written:
        print(options.out / f"{name}.v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
