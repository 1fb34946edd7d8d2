"""Liberty reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    """A Liberty file cannot be read, or lacks what was asked of it."""


@dataclass
class Attribute:
    name: str
    value: str
    line: int


@dataclass
class ComplexAttribute:
    name: str
    args: list
    line: int
    arg_lines: list


@dataclass
class Group:
    name: str
    args: list
    line: int
    source: str
    attributes: list = field(default_factory=list)
    complex_attributes: list = field(default_factory=list)
    children: list = field(default_factory=list)
    parent: "Group" = field(default=None, repr=False, compare=False)

    @property
    def label(self):
        return f"{self.name} ({', '.join(self.args)})"

    def where(self, line=None):
        return f"{self.source}:{self.line if line is None else line}"

    def attribute(self, name):
        """Return the value of a simple attribute, or None."""
        for attribute in self.attributes:
            if attribute.name == name:
                return attribute.value
        return None

    def require(self, name):
        value = self.attribute(name)
        if value is None:
            raise LibertyError(f"{self.where()}: {self.label} has no attribute {name}")
        return value

    def complex(self, name):
        return [attribute for attribute in self.complex_attributes if attribute.name == name]

    def groups(self, name):
        return [child for child in self.children if child.name == name]

    def root(self):
        group = self
        while group.parent is not None:
            group = group.parent
        return group


@dataclass
class Table:
    name: str
    template: str
    index_1: list
    index_2: list
    values: list
    where: str
    variables: list = field(default_factory=list)

    def at(self, slew, load):
        return self.values[slew][load]

    @property
    def shape(self):
        return len(self.values), len(self.values[0]) if self.values else 0


TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+)
  | (?P<newline>\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<open_comment>/\*)
  | (?P<continuation>\\[ \t\r]*\n)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<open_string>")
  | (?P<punctuation>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
  | (?P<other>.)
""", re.VERBOSE | re.DOTALL)

CONTINUED = re.compile(r"\\[ \t\r]*\n")


@dataclass
class Token:
    kind: str
    text: str
    line: int

    def mark(self, text):
        return self.kind == "punctuation" and self.text == text


def tokens(text, source):
    """Split Liberty text into words, strings and punctuation, each with its line."""
    found = []
    line = 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "open_comment":
            raise LibertyError(f"{source}:{line}: comment is not closed")
        if kind == "open_string":
            raise LibertyError(f"{source}:{line}: string is not closed on its line")
        if kind == "other":
            raise LibertyError(f"{source}:{line}: cannot parse {value!r}")
        if kind == "string":
            found.append(Token("string", CONTINUED.sub("", value[1:-1]), line))
        elif kind in ("punctuation", "word"):
            found.append(Token(kind, value, line))
        line += value.count("\n")
    return found


class Parser:
    def __init__(self, text, source):
        self.source = source
        self.tokens = tokens(text, source)
        self.position = 0

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return None

    def take(self, context):
        token = self.peek()
        if token is None:
            raise LibertyError(f"{self.source}: file ends inside {context}")
        self.position += 1
        return token

    def fail(self, token, message):
        raise LibertyError(f"{self.source}:{token.line}: {message}")

    def expect(self, text, context):
        token = self.take(context)
        if not token.mark(text):
            self.fail(token, f"expected '{text}' {context}, found {token.text!r}")
        return token

    def value(self, context):
        token = self.take(context)
        if token.kind not in ("word", "string"):
            self.fail(token, f"expected a value {context}, found {token.text!r}")
        return token

    def arguments(self, name):
        """Read the comma-separated values after 'name (' up to the closing parenthesis."""
        context = f"the arguments of {name.text} at line {name.line}"
        found = []
        if self.peek() is not None and self.peek().mark(")"):
            self.position += 1
            return found
        while True:
            found.append(self.value(context))
            token = self.take(context)
            if token.mark(")"):
                return found
            if not token.mark(","):
                self.fail(token, f"expected ',' or ')' in {context}, found {token.text!r}")

    def statements(self, group):
        """Fill a group with everything up to its closing brace, or to the end of the file."""
        while True:
            token = self.peek()
            if token is None:
                if group.parent is not None:
                    raise LibertyError(f"{self.source}: unbalanced braces, the file ends inside "
                                       f"{group.label} opened at line {group.line}")
                return
            self.position += 1
            if token.mark("}"):
                if group.parent is None:
                    self.fail(token, "unbalanced braces, this '}' closes no group")
                return
            if token.kind != "word":
                self.fail(token, f"expected a name, found {token.text!r}")
            self.statement(token, group)

    def statement(self, name, group):
        context = f"after {name.text} at line {name.line}"
        token = self.take(context)

        # Read a simple attribute
        if token.mark(":"):
            value = self.value(context)
            self.expect(";", context)
            group.attributes.append(Attribute(name.text, value.text, name.line))
            return
        if not token.mark("("):
            self.fail(token, f"expected ':' or '(' {context}, found {token.text!r}")

        # Read a complex attribute or a group
        args = self.arguments(name)
        token = self.take(context)
        if token.mark(";"):
            group.complex_attributes.append(
                ComplexAttribute(name.text, [arg.text for arg in args], name.line, [arg.line for arg in args]))
        elif token.mark("{"):
            child = Group(name.text, [arg.text for arg in args], name.line, self.source, parent=group)
            group.children.append(child)
            self.statements(child)
        else:
            self.fail(token, f"expected ';' or '{{' {context}, found {token.text!r}")


def parse_liberty(text, source="<text>"):
    """Return the library group of Liberty text."""
    top = Group("<file>", [], 1, source)
    Parser(text, source).statements(top)
    libraries = top.groups("library")
    if len(libraries) != 1 or top.attributes or top.complex_attributes or len(top.children) != 1:
        raise LibertyError(f"{source}: expected exactly one library group at the top, "
                           f"found {len(libraries)} among {len(top.children)} groups")
    library = libraries[0]
    library.parent = None
    return library


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"{path}: cannot read the Liberty file ({error})") from None
    return parse_liberty(text, str(path))


def named(groups, name):
    return [group for group in groups if group.args == [name]]


def cell_names(library):
    return [cell.args[0] for cell in library.groups("cell") if cell.args]


def find_cell(library, name):
    found = named(library.groups("cell"), name)
    if not found:
        raise LibertyError(f"{library.where()}: library has no cell {name}; "
                           f"its cells are {', '.join(cell_names(library)) or 'none'}")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where()}: cell {name} is defined twice")
    return found[0]


def find_pin(cell, name, kind="pin"):
    """Return a pin group of a cell; kind "pg_pin" finds a power pin."""
    found = named(cell.groups(kind), name)
    if not found:
        raise LibertyError(f"{cell.where()}: {cell.label} has no {kind} {name}")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where()}: {cell.label} defines {kind} {name} twice")
    return found[0]


def related_pins(timing):
    return timing.require("related_pin").split()


def find_timing(pin, related_pin):
    """Return the timing group of an output pin for one related pin."""
    found = [timing for timing in pin.groups("timing") if related_pin in related_pins(timing)]
    if not found:
        raise LibertyError(f"{pin.where()}: {pin.label} of {pin.parent.label} has no timing "
                           f"related to pin {related_pin}")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where()}: {pin.label} has two timing groups related to {related_pin}")
    return found[0]


def timing_arcs(cell):
    """Return (related pin, pin, timing group) for every timing group of a cell."""
    arcs = []
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            for related in related_pins(timing):
                arcs.append((related, pin.args[0], timing))
    return arcs


def describe(timing):
    """Name a timing group as its arc, for messages."""
    pin = timing.parent
    if pin is None or pin.parent is None:
        return f"{timing.label} at line {timing.line}"
    return f"arc {timing.attribute('related_pin')} to {' '.join(pin.args)} of {pin.parent.label}"


def numbers(attribute, table, source):
    """Parse the strings of an index or values attribute into rows of floats."""
    rows = []
    for text, line in zip(attribute.args, attribute.arg_lines):
        row = []
        for item in text.split(","):
            try:
                row.append(float(item))
            except ValueError:
                raise LibertyError(f"{source}:{line}: {attribute.name} of {table} holds "
                                   f"{item.strip()!r}, which is not a number") from None
        rows.append(row)
    return rows


def index(table, template, name):
    """Return an index of a table, taken from its template when the table gives none."""
    for group in (table, template):
        if group is None:
            continue
        found = group.complex(name)
        if len(found) > 1:
            raise LibertyError(f"{group.where(found[1].line)}: {group.label} gives {name} twice")
        if found:
            rows = numbers(found[0], table.label, group.source)
            if len(rows) != 1:
                raise LibertyError(f"{group.where(found[0].line)}: {name} of {group.label} must be one string")
            return rows[0]
    return []


def read_table(timing, name):
    """Return one lookup table (cell_rise, fall_transition, ...) of a timing group."""
    found = timing.groups(name)
    owner = describe(timing)
    if not found:
        raise LibertyError(f"{timing.where()}: {owner} has no {name} table")
    if len(found) > 1:
        raise LibertyError(f"{found[1].where()}: {owner} has two {name} tables")
    table = found[0]

    # Find the template; power tables take theirs from the power templates
    template_name = table.args[0] if table.args else "scalar"
    template = None
    if template_name != "scalar":
        kind = "power_lut_template" if name.endswith("_power") else "lu_table_template"
        templates = named(table.root().groups(kind), template_name)
        template = templates[0] if templates else None
    variables = []
    if template is not None:
        variables = [template.attribute(f"variable_{k}") for k in (1, 2) if template.attribute(f"variable_{k}")]

    # Read the indices and values
    index_1 = index(table, template, "index_1")
    index_2 = index(table, template, "index_2")
    values = table.complex("values")
    if len(values) != 1:
        raise LibertyError(f"{table.where()}: {table.label} of {owner} needs one values attribute, "
                           f"found {len(values)}")
    rows = numbers(values[0], table.label, table.source)

    # Check the shape against the indices
    if index_2 and not index_1:
        raise LibertyError(f"{table.where()}: {table.label} has index_2 but no index_1")
    if not index_1 and template_name != "scalar":
        raise LibertyError(f"{table.where()}: {table.label} has no index_1, in the table or "
                           f"in a template {template_name}")
    expected_rows = len(index_1) if index_2 else 1
    expected_columns = len(index_2) if index_2 else max(len(index_1), 1)
    if len(rows) != expected_rows:
        raise LibertyError(f"{table.where(values[0].line)}: {table.label} of {owner} has {len(rows)} "
                           f"values rows, but its index_1 has {expected_rows} points")
    for number, (row, line) in enumerate(zip(rows, values[0].arg_lines), start=1):
        if len(row) != expected_columns:
            raise LibertyError(f"{table.source}:{line}: values row {number} of {len(rows)} in {table.label} "
                               f"of {owner} has {len(row)} numbers, but its index has {expected_columns} points")
    return Table(name, template_name, index_1, index_2, rows, table.where(), variables)
