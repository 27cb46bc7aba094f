import math
import re
from dataclasses import dataclass, field
from pathlib import Path

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
CONTINUATION = re.compile(r"\\[ \t\r]*\n")
POWER_TABLES = ("rise_power", "fall_power", "power")


class LibertyError(Exception):
    pass


@dataclass
class Attribute:
    name: str
    value: object  # a string for a simple attribute, a list of strings for a complex one
    line: int
    complex: bool


@dataclass
class Group:
    kind: str
    names: list
    path: Path
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def where(self, line=None):
        return f"{self.path}:{self.line if line is None else line}"

    def title(self):
        return f"{self.kind} ({', '.join(self.names)})"

    def attribute(self, name):
        """The attribute of that name, or None. An attribute given twice is an error."""
        found = [a for a in self.attributes if a.name == name]
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1].line)}: {name} is given twice in {self.title()}")
        return found[0] if found else None

    def value(self, name, default=None):
        """The text of a simple attribute, or default when it is absent."""
        found = self.attribute(name)
        if found is None:
            return default
        if found.complex:
            raise LibertyError(f"{self.where(found.line)}: {name} must be a simple attribute (name : value)")
        return found.value

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def group(self, kind, name=None):
        """The one subgroup of that kind (and name), or None. Two of them are an error."""
        found = [g for g in self.all(kind) if name is None or name in g.names]
        if len(found) > 1:
            raise LibertyError(f"{self.where(found[1].line)}: two {kind} groups in {self.title()}")
        return found[0] if found else None


@dataclass
class Number:
    text: str  # exactly as the file writes it
    value: float


@dataclass
class Table:
    kind: str
    template: str
    variables: list
    index_1: list  # Numbers
    index_2: list  # Numbers, empty for a table of one variable
    values: list  # rows by index_1, columns by index_2, of Numbers (of lists of Numbers by index_3 in three variables)
    path: Path
    line: int
    index_3: list = field(default_factory=list)  # Numbers, empty for a table of fewer than three variables

    def entry(self, row, column, depth=None):
        if (depth is None) != (not self.index_3):
            raise LibertyError(f"{self.path}:{self.line}: the {self.kind} table takes {2 + bool(self.index_3)} indices")
        return self.values[row][column] if depth is None else self.values[row][column][depth]


# TEXT

def _clean(text, path):
    """Characters and their line numbers with comments and line continuations made blank."""
    chars, lines = [], []
    line, position, quoted = 1, 0, False
    while position < len(text):
        c = text[position]
        if quoted:
            if c == "\\" and text[position + 1:position + 2] == "\n":
                position, line = position + 2, line + 1
                continue
            if c == "\n":
                raise LibertyError(f"{path}:{line}: string is not closed on its line")
            if c == '"':
                quoted = False
        elif c == '"':
            quoted = True
        elif c == "/" and text[position + 1:position + 2] == "*":
            end = text.find("*/", position + 2)
            if end < 0:
                raise LibertyError(f"{path}:{line}: comment is not closed")
            chars.append(" ")
            lines.append(line)
            for _ in range(text.count("\n", position, end)):
                chars.append("\n")
                lines.append(line)
                line += 1
            position = end + 2
            continue
        elif c == "\\":
            rest = CONTINUATION.match(text, position)
            if not rest:
                raise LibertyError(f"{path}:{line}: backslash not at the end of a line")
            chars.append(" ")
            lines.append(line)
            position = rest.end()
            line += 1
            continue
        chars.append(c)
        lines.append(line)
        if c == "\n":
            line += 1
        position += 1
    return "".join(chars), lines, line


# PARSER

class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.text, self.lines, self.last_line = _clean(text, path)
        self.position = 0

    def line(self, position=None):
        position = self.position if position is None else position
        return self.lines[position] if position < len(self.lines) else self.last_line

    def fail(self, reason, position=None):
        raise LibertyError(f"{self.path}:{self.line(position)}: {reason}")

    def peek(self):
        return self.text[self.position] if self.position < len(self.text) else ""

    def skip_space(self, newlines=True):
        blank = " \t\r\n" if newlines else " \t\r"
        while self.position < len(self.text) and self.text[self.position] in blank:
            self.position += 1

    def rest_of_line(self):
        end = self.text.find("\n", self.position)
        return self.text[self.position:end if end >= 0 else len(self.text)].strip()

    def string(self):
        end = self.text.find('"', self.position + 1)
        value = self.text[self.position + 1:end]
        self.position = end + 1
        return value

    def simple_value(self):
        self.skip_space(newlines=False)
        start = self.position
        if self.peek() == '"':
            value = self.string()
        else:
            while self.peek() not in ("", ";", "\n", "}", "{", '"'):
                self.position += 1
            value = self.text[start:self.position].strip()
            if self.peek() in ("{", '"'):
                self.fail(f"cannot parse the value {self.rest_of_line()!r}", start)
            if not value:
                self.fail("attribute has no value", start)
        self.skip_space(newlines=False)
        if self.peek() == ";":
            self.position += 1
        elif self.peek() not in ("", "\n", "}"):
            self.fail(f"cannot parse {self.rest_of_line()!r} after a value")
        return value

    def arguments(self):
        self.position += 1
        values = []
        while True:
            self.skip_space()
            start = self.position
            if self.peek() == ")" and not values:
                self.position += 1
                return values
            if self.peek() == '"':
                values.append(self.string())
            else:
                while self.peek() not in ("", ",", ")", "(", "{", "}", ";", '"'):
                    self.position += 1
                bare = self.text[start:self.position].strip()
                if not bare:
                    self.fail("empty entry in a list in parentheses", start)
                values.append(bare)
            self.skip_space()
            if self.peek() == ",":
                self.position += 1
            elif self.peek() == ")":
                self.position += 1
                return values
            else:
                self.fail("list in parentheses is not closed by ')'", start)

    def parse(self):
        top = Group("", [], self.path, 0)
        stack = [top]
        while True:
            self.skip_space()
            if self.position >= len(self.text):
                break
            start = self.position
            parent = stack[-1]
            if self.peek() == "}":
                if len(stack) == 1:
                    self.fail("closing brace without an open group")
                stack.pop()
                self.position += 1
                self.skip_space(newlines=False)
                if self.peek() == ";":
                    self.position += 1
                continue
            word = NAME.match(self.text, self.position)
            if not word:
                self.fail(f"cannot parse {self.rest_of_line()!r}")
            self.position = word.end()
            self.skip_space(newlines=False)
            if self.peek() == ":":
                self.position += 1
                if len(stack) == 1:
                    self.fail(f"attribute {word[0]} outside the library group", start)
                parent.attributes.append(Attribute(word[0], self.simple_value(), self.line(start), False))
            elif self.peek() == "(":
                values = self.arguments()
                self.skip_space()
                if self.peek() == "{":
                    self.position += 1
                    group = Group(word[0], values, self.path, self.line(start))
                    if len(stack) == 1 and (group.kind != "library" or top.groups):
                        self.fail("the file must hold exactly one library group", start)
                    parent.groups.append(group)
                    stack.append(group)
                else:
                    if len(stack) == 1:
                        self.fail(f"attribute {word[0]} outside the library group", start)
                    parent.attributes.append(Attribute(word[0], values, self.line(start), True))
                    self.skip_space(newlines=False)
                    if self.peek() == ";":
                        self.position += 1
            else:
                self.position = start
                self.fail(f"cannot parse {self.rest_of_line()!r}")
        if len(stack) > 1:
            group = stack[-1]
            raise LibertyError(f"{group.where()}: {group.title()} is not closed by the end of the file"
                               f" (line {self.last_line})")
        if not top.groups:
            raise LibertyError(f"{self.path}:{self.last_line}: no library group in the file")
        return top.groups[0]


def parse(text, path="<text>"):
    """The library group of Liberty text."""
    return _Parser(text, Path(path)).parse()


def read(path):
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read the file ({error.strerror})") from None
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise LibertyError(f"{path}:{line}: not UTF-8 text") from None
    return parse(text, path)


# CELLS AND PINS

def cells(library):
    return library.all("cell")


def cell(library, name):
    found = library.group("cell", name)
    if found is None:
        raise LibertyError(f"{library.where()}: no cell {name} in the library")
    return found


def pins(cell_group):
    """(name, group) of every signal pin in the order of the file, a group of several names once for each."""
    for kind in ("bus", "bundle"):
        if cell_group.all(kind):
            group = cell_group.all(kind)[0]
            raise LibertyError(f"{group.where()}: {kind} groups are not read")
    return [(name, group) for group in cell_group.all("pin") for name in group.names]


def timings(pin_group):
    return pin_group.all("timing")


# TABLES

def number(text, where):
    text = text.strip()
    if not NUMBER.fullmatch(text):
        raise LibertyError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {text!r} is out of range")
    return Number(text, value)


def numbers(strings, where):
    return [number(piece, where) for text in strings for piece in text.split(",")]


def _index(group, name):
    found = group.attribute(name)
    if found is None:
        return None
    if not found.complex:
        raise LibertyError(f"{group.where(found.line)}: {name} must be a list in parentheses")
    values = numbers(found.value, group.where(found.line))
    if not values:
        raise LibertyError(f"{group.where(found.line)}: {name} is empty")
    for before, after in zip(values, values[1:]):
        if after.value <= before.value:
            raise LibertyError(f"{group.where(found.line)}: {name} does not increase at {after.text}")
    return values


def template(library, table_group):
    """The template group that a table group names."""
    kind = "power_lut_template" if table_group.kind in POWER_TABLES else "lu_table_template"
    if not table_group.names:
        raise LibertyError(f"{table_group.where()}: {table_group.kind} names no template")
    name = table_group.name
    found = library.group(kind, name)
    if found is None:
        raise LibertyError(f"{table_group.where()}: {table_group.kind} names template {name},"
                           f" which is not a {kind} of the library")
    return found


def table(library, table_group):
    """The indices and values of a table group, its own indices before its template's."""
    where = table_group.where()
    if table_group.name == "scalar":
        variables, indices = [], []
    else:
        shape = template(library, table_group)
        variables = []
        for k in (1, 2, 3):
            variable = shape.value(f"variable_{k}")
            if variable is not None:
                variables.append(variable)
        if not variables:
            raise LibertyError(f"{shape.where()}: template {shape.name} has no variable_1")
        indices = []
        for k in range(1, len(variables) + 1):
            index = _index(table_group, f"index_{k}") or _index(shape, f"index_{k}")
            if index is None:
                raise LibertyError(f"{where}: {table_group.kind} has no index_{k}, nor has template {shape.name}")
            indices.append(index)
    found = table_group.attribute("values")
    if found is None or not found.complex:
        raise LibertyError(f"{where}: {table_group.kind} has no values list")
    here = table_group.where(found.line)
    rows = [numbers([text], here) for text in found.value]
    if not indices:
        if len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{here}: a scalar table holds one value")
        return Table(table_group.kind, "scalar", [], [], [], rows, table_group.path, found.line)
    if len(indices) == 1:
        if len(rows) != 1 or len(rows[0]) != len(indices[0]):
            count = sum(len(row) for row in rows)
            raise LibertyError(f"{here}: {count} values in {len(rows)} rows for one row of {len(indices[0])}")
        return Table(table_group.kind, table_group.name, variables, indices[0], [],
                     [[value] for value in rows[0]], table_group.path, found.line)
    if len(indices) == 3:
        # Liberty writes a table of three variables as one row for each entry of index_1 and index_2 in turn.
        count = len(indices[0]) * len(indices[1])
        if len(rows) != count:
            raise LibertyError(f"{here}: {len(rows)} rows of values for {len(indices[0])} by {len(indices[1])} entries of index_1 and index_2")
        for k, row in enumerate(rows):
            if len(row) != len(indices[2]):
                raise LibertyError(f"{here}: row {k} holds {len(row)} values for {len(indices[2])} entries of index_3")
        nested = [rows[i * len(indices[1]):(i + 1) * len(indices[1])] for i in range(len(indices[0]))]
        return Table(table_group.kind, table_group.name, variables, indices[0], indices[1], nested,
                     table_group.path, found.line, indices[2])
    if len(rows) != len(indices[0]):
        raise LibertyError(f"{here}: {len(rows)} rows of values for {len(indices[0])} entries of index_1")
    for k, row in enumerate(rows):
        if len(row) != len(indices[1]):
            raise LibertyError(f"{here}: row {k} holds {len(row)} values for {len(indices[1])} entries of index_2")
    return Table(table_group.kind, table_group.name, variables, indices[0], indices[1], rows,
                 table_group.path, found.line)


def table_of(library, group, kind):
    """The table of that kind in group (such as cell_rise in a timing group), or None."""
    found = group.group(kind)
    return None if found is None else table(library, found)
