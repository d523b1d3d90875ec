# ------------------------------------------------------------------------------
# libread.py    Liberty reader for the Verilog and datasheet writers
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SLEW = "input_net_transition"
LOAD = "total_output_net_capacitance"


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def get(self, key, default=None):
        return self.attributes.get(key, default)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def find(self, kind, name):
        return next((group for group in self.groups if group.kind == kind and group.name == name), None)


@dataclass
class Table:
    slews: list
    loads: list
    values: list                    # values[slew][load]

    def at(self, slew, load):
        """Bilinear interpolation between the table points; a point outside the indexes fails."""
        def bracket(axis, value, name):
            if not axis[0] <= value <= axis[-1]:
                raise LibertyError(f"{name} {value:g} lies outside the table's index {axis[0]:g} to {axis[-1]:g}")
            if len(axis) == 1:
                return 0, 0, 0.0
            low = max(index for index in range(len(axis) - 1) if axis[index] <= value)
            return low, low + 1, (value - axis[low]) / (axis[low + 1] - axis[low])

        row, next_row, down = bracket(self.slews, slew, "input slew")
        column, next_column, across = bracket(self.loads, load, "load")
        near = self.values[row][column] * (1 - across) + self.values[row][next_column] * across
        far = self.values[next_row][column] * (1 - across) + self.values[next_row][next_column] * across
        return near * (1 - down) + far * down


# ------------------------------------------------------------------------------
# Tokens and groups
# ------------------------------------------------------------------------------

TOKEN = re.compile(r'"((?:[^"\\]|\\.)*)"|([^\s(){}:;,"]+)|([(){}:;,])|(\S)')


def _tokens(text, path):
    text = re.sub(r"\\\r?\n", " ", text)
    text = re.sub(r"(?s)/\*.*?\*/", lambda match: "\n" * match[0].count("\n"), text)
    if "/*" in text:
        raise LibertyError(f"{path}:{text[:text.index('/*')].count(chr(10)) + 1}: unclosed comment")
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            quoted, word, mark, stray = match.groups()
            if stray is not None:
                raise LibertyError(f"{path}:{number}: unexpected character '{stray}'")
            if quoted is not None:
                yield "string", quoted, number
            elif word is not None:
                yield "word", word, number
            else:
                yield mark, mark, number


class _Parser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = list(_tokens(text, path))
        self.at = 0

    def peek(self, ahead=0):
        index = self.at + ahead
        return self.tokens[index] if index < len(self.tokens) else ("end", "", self.tokens[-1][2] if self.tokens else 1)

    def take(self, *kinds):
        token = self.peek()
        if token[0] not in kinds:
            shown = "the end of the file" if token[0] == "end" else f"'{token[1]}'"
            raise LibertyError(f"{self.path}:{token[2]}: expected {' or '.join(kinds)}, found {shown}")
        self.at += 1
        return token

    def statements(self, group):
        while self.peek()[0] not in ("}", "end"):
            _, key, line = self.take("word")
            if self.peek()[0] == ":":
                self.take(":")
                words = [self.take("word", "string")]
                while self.peek()[0] in ("word", "string") and self.peek()[2] == line:
                    words.append(self.take("word", "string"))
                group.attributes[key] = " ".join(word[1] for word in words)
                if self.peek()[0] == ";":
                    self.take(";")
                continue
            self.take("(")
            arguments = []
            while self.peek()[0] != ")":
                arguments.append(self.take("word", "string")[1])
                if self.peek()[0] == ",":
                    self.take(",")
            self.take(")")
            if self.peek()[0] == "{":
                self.take("{")
                child = Group(key, arguments, line)
                self.statements(child)
                self.take("}")
                group.groups.append(child)
            else:
                group.complex.setdefault(key, []).append(arguments)
                if self.peek()[0] == ";":
                    self.take(";")


def parse(text, path="<text>"):
    """The top group of a Liberty text."""
    parser = _Parser(text, path)
    top = Group("", [], 1)
    parser.statements(top)
    parser.take("end")
    libraries = top.all("library")
    if len(libraries) != 1:
        raise LibertyError(f"{path}: holds {len(libraries)} library groups, not one")
    if top.attributes or top.complex or len(top.groups) != 1:
        raise LibertyError(f"{path}: holds statements outside its library group")
    return libraries[0]


# ------------------------------------------------------------------------------
# Library
# ------------------------------------------------------------------------------

class Library:
    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise LibertyError(f"no Liberty file at {self.path}")
        text = self.path.read_text(errors="replace")
        self.group = parse(text, self.path)
        self.comments = [" ".join(body.split()) for body in re.findall(r"(?s)/\*(.*?)\*/", text)]
        self.name = self.group.name
        self.time_unit = _unit(self.group.get("time_unit", "1ns"), "s", self.path)
        self.leakage_unit = _unit(self.group.get("leakage_power_unit", "1nW"), "W", self.path)
        self.capacitance_unit = self._capacitance_unit()
        self.templates = {group.name: group for group in self.group.all("lu_table_template")}

    def _capacitance_unit(self):
        found = self.group.complex.get("capacitive_load_unit")
        if not found:
            return 1e-12
        try:
            scale, unit = found[0]
            if not unit.lower().endswith("f"):
                raise ValueError(unit)
            return float(scale) * PREFIXES[unit.lower()[:-1]]
        except (ValueError, KeyError):
            raise LibertyError(f"{self.path}: cannot read capacitive_load_unit {found[0]}") from None

    def number(self, group, key):
        try:
            return float(group.get(key))
        except (TypeError, ValueError):
            raise LibertyError(f"{self.path}:{group.line}: {group.kind} {group.name} has no number '{key}'") from None

    def cell(self, name):
        found = self.group.find("cell", name)
        if found is None:
            raise LibertyError(f"{self.path}: no cell {name}")
        return found

    def pin(self, cell, name):
        found = self.cell(cell).find("pin", name)
        if found is None:
            raise LibertyError(f"{self.path}: cell {cell} has no pin {name}")
        return found

    def capacitance(self, cell, name):
        """Input capacitance of a pin, in farads."""
        pin = self.pin(cell, name)
        if pin.get("capacitance") is not None:
            return self.number(pin, "capacitance") * self.capacitance_unit
        if pin.get("rise_capacitance") is not None and pin.get("fall_capacitance") is not None:
            edges = [self.number(pin, f"{edge}_capacitance") for edge in ("rise", "fall")]
            return sum(edges) / 2 * self.capacitance_unit
        raise LibertyError(f"{self.path}:{pin.line}: cell {cell} pin {name} has no number 'capacitance'")

    def condition(self, key):
        return self.number(self.group, key)

    def generator(self):
        """The program that says it wrote this file, from the header comment or the comment attribute."""
        for text in [self.group.get("comment", ""), *self.comments]:
            if found := re.search(r"\b[Gg]enerated by\s+([\w.\-/]*\w(?:\s+and\s+[\w.\-/]*\w)?)", text):
                return found[1]
        raise LibertyError(f"{self.path}: no comment says which program generated it")

    def table(self, group):
        """A delay or slew table with its axes as slews and loads, in library units."""
        where = f"{self.path}:{group.line}: {group.kind}"
        template = self.templates.get(group.name)
        if template is None and group.name != "scalar":
            raise LibertyError(f"{where} uses the unknown template '{group.name}'")
        variables, axes = [], []
        for number in (1, 2):
            variable = template.get(f"variable_{number}") if template else None
            index = group.complex.get(f"index_{number}") or (template.complex.get(f"index_{number}") if template else None)
            if variable is None:
                continue
            if variable not in (SLEW, LOAD):
                raise LibertyError(f"{where}: the axis {variable} is neither input slew nor load")
            if not index:
                raise LibertyError(f"{where}: no index_{number}")
            variables.append(variable)
            axes.append(_numbers(index[0], where))
        rows = [_numbers([text], where) for text in _arguments(group, "values", where)]
        if len(axes) == 2:
            if [len(row) for row in rows] != [len(axes[1])] * len(axes[0]):
                raise LibertyError(f"{where}: values are not {len(axes[0])} rows of {len(axes[1])}")
        elif len(axes) == 1:
            rows = [value for row in rows for value in row]
            if len(rows) != len(axes[0]):
                raise LibertyError(f"{where}: {len(rows)} values for {len(axes[0])} index points")
            rows = [[value] for value in rows]
            axes.append([0.0])
            variables.append(LOAD if variables[0] == SLEW else SLEW)
        else:
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyError(f"{where}: a scalar table holds one value")
            axes, variables = [[0.0], [0.0]], [SLEW, LOAD]
        if variables[0] == LOAD:
            axes = axes[::-1]
            rows = [list(column) for column in zip(*rows)]
        return Table(axes[0], axes[1], rows)

    def constraint(self, group):
        """A constraint or width table as (index_1, index_2, rows), whatever its template's variables."""
        where = f"{self.path}:{group.line}: {group.kind}"
        template = self.templates.get(group.name)
        if template is None:
            raise LibertyError(f"{where} uses the unknown template '{group.name}'")
        axes = []
        for number in (1, 2):
            if template.get(f"variable_{number}") is None:
                continue
            index = group.complex.get(f"index_{number}") or template.complex.get(f"index_{number}")
            if not index:
                raise LibertyError(f"{where}: no index_{number}")
            axes.append(_numbers(index[0], where))
        rows = [_numbers([text], where) for text in _arguments(group, "values", where)]
        if len(axes) == 1:
            rows = [[value] for row in rows for value in row]
            axes.append([0.0])
        if len(axes) != 2 or [len(row) for row in rows] != [len(axes[1])] * len(axes[0]):
            raise LibertyError(f"{where}: values do not fill the index")
        return axes[0], axes[1], rows


def _unit(text, base, path):
    found = re.fullmatch(r"\s*([\d.]+)\s*([fpnum]?)" + base + r"\s*", text or "")
    if not found:
        raise LibertyError(f"{path}: cannot read the unit '{text}'")
    return float(found[1]) * PREFIXES[found[2]]


def _arguments(group, key, where):
    found = group.complex.get(key)
    if not found:
        raise LibertyError(f"{where}: no {key}")
    return found[0]


def _numbers(texts, where):
    try:
        return [float(word) for text in texts for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: '{' '.join(texts)}' is not a list of numbers") from None


# ------------------------------------------------------------------------------
# Boolean expressions
# ------------------------------------------------------------------------------
# Liberty inverts first, then applies XOR, AND and OR in that order. A blank
# between two operands is an AND.

EXPRESSION = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])\b|(.))")


def expression(text):
    """A tree of ('pin', name), ('const', 0 or 1), ('not', x) and ('and' | 'or' | 'xor', x, y, ...)."""
    tokens = []
    for match in EXPRESSION.finditer(text.strip()):
        name, constant, mark = match.groups()
        tokens.append(("pin", name) if name else ("const", int(constant)) if constant else (mark, mark))
    at = [0]

    def peek():
        return tokens[at[0]][0] if at[0] < len(tokens) else "end"

    def take():
        at[0] += 1
        return tokens[at[0] - 1]

    def fail(why):
        raise LibertyError(f"cannot read the expression '{text}': {why}")

    def chain(kind, marks, lower, implicit=()):
        terms = [lower()]
        while peek() in marks or peek() in implicit:
            if peek() in marks:
                take()
            terms.append(lower())
        return terms[0] if len(terms) == 1 else (kind, *terms)

    def unary():
        if peek() == "!":
            take()
            return ("not", unary())
        kind = peek()
        if kind in ("pin", "const"):
            found = take()
        elif kind == "(":
            take()
            found = either()
            if peek() != ")":
                fail("a parenthesis is not closed")
            take()
        else:
            fail(f"an operand is missing before {'the end' if kind == 'end' else repr(tokens[at[0]][1])}")
        while peek() == "'":
            take()
            found = ("not", found)
        return found

    def exclusive():
        return chain("xor", ("^",), unary)

    def both():
        return chain("and", ("&", "*"), exclusive, implicit=("pin", "const", "(", "!"))

    def either():
        return chain("or", ("|", "+"), both)

    if not tokens:
        fail("it is empty")
    tree = either()
    if peek() != "end":
        fail(f"'{tokens[at[0]][1]}' is left over")
    return tree


def write(tree, invert="~"):
    """The expression in Verilog's operators, with parentheses wherever two operators meet."""
    kind = tree[0]
    if kind == "pin":
        return tree[1]
    if kind == "const":
        return "1'b1" if tree[1] else "1'b0"
    if kind == "not":
        inner = write(tree[1], invert)
        return invert + (f"({inner})" if tree[1][0] in ("and", "or", "xor") else inner)
    mark = {"and": " & ", "or": " | ", "xor": " ^ "}[kind]
    parts = [write(part, invert) for part in tree[1:]]
    return mark.join(f"({part})" if branch[0] in ("and", "or", "xor") and branch[0] != kind else part
                     for part, branch in zip(parts, tree[1:]))


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    return set().union(*(pins_of(part) for part in tree[1:] if isinstance(part, tuple)))
