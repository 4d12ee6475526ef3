# ---------------------------------------------------------------------------
# liberty.py -- Liberty text read into a tree of groups
# ---------------------------------------------------------------------------
"""A small Liberty reader for the ed_hv and sg13g2_stdcell libraries.

    library = liberty.read("build/lib/ed_hv_typ_3p30V_25C.lib")
    cell    = liberty.find_cell(library, "ed_hv_inv_1")
    for pin in liberty.pins(cell):
        for timing in liberty.timings(pin):
            rise = liberty.table(timing.group("cell_rise"), library)

Every group keeps its kind, its name arguments, its simple attributes
(quotes taken off), its complex attributes and its child groups, each in
file order. Text that can't be read raises LibertyError naming the file and
the line; nothing is guessed.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple


class LibertyError(ValueError):
    """Liberty text that can't be read, or a lookup that finds nothing."""

    def __init__(self, file: str, line: int | None, message: str):
        self.file    = file
        self.line    = line
        self.message = message
        where = file if line is None else f"{file}:{line}"
        super().__init__(f"{where}: {message}")


# ---------------------------------------------------------------------------
# Tree
# ---------------------------------------------------------------------------

@dataclass
class Complex:
    """A complex attribute such as index_1 ("0.1, 0.2") or values (...)."""
    name:   str
    values: list[str]
    line:   int
    lines:  list[int]                       # line of each value


@dataclass
class Group:
    kind:         str
    names:        list[str]
    file:         str
    line:         int
    simple:       dict[str, str] = field(default_factory=dict)
    complex:      list[Complex]  = field(default_factory=list)
    groups:       list["Group"]  = field(default_factory=list)
    simple_lines: dict[str, int] = field(default_factory=dict)

    @property
    def name(self) -> str:
        return self.names[0] if self.names else ""

    def get(self, name: str, default: str | None = None) -> str | None:
        return self.simple.get(name, default)

    def values_of(self, name: str) -> Complex | None:
        """The first complex attribute of that name."""
        for attribute in self.complex:
            if attribute.name == name:
                return attribute
        return None

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def group(self, kind: str) -> "Group | None":
        """The one child group of that kind, or None; two of them are an error."""
        found = self.children(kind)
        if len(found) > 1:
            raise LibertyError(self.file, found[1].line,
                               f"{self.kind} ({', '.join(self.names)}) holds more than one {kind} group")
        return found[0] if found else None

    def error(self, message: str, line: int | None = None) -> LibertyError:
        return LibertyError(self.file, self.line if line is None else line, message)


class Table(NamedTuple):
    index_1: list[float]
    index_2: list[float]
    values:  list[list[float]]


# ---------------------------------------------------------------------------
# Tokens
# ---------------------------------------------------------------------------

PUNCTUATION = "{}():;,"
WORD        = "word"
STRING      = "string"


class Token(NamedTuple):
    kind: str                   # WORD, STRING or the punctuation character
    text: str
    line: int


def _continuation(text: str, at: int) -> int | None:
    """End of a backslash line continuation starting at text[at], or None."""
    end = at + 1
    while end < len(text) and text[end] in " \t\r":
        end += 1
    if end < len(text) and text[end] == "\n":
        return end + 1
    return None


def tokenize(text: str, file: str) -> list[Token]:
    tokens = []
    line   = 1
    at     = 0
    size   = len(text)
    while at < size:
        char = text[at]

        if char == "\n":
            line += 1
            at   += 1
        elif char in " \t\r\f":
            at += 1

        # comments
        elif text.startswith("/*", at):
            end = text.find("*/", at + 2)
            if end < 0:
                raise LibertyError(file, line, "comment is not closed")
            line += text.count("\n", at, end)
            at    = end + 2

        # line continuation
        elif char == "\\":
            end = _continuation(text, at)
            if end is None:
                raise LibertyError(file, line, "backslash not at the end of a line")
            line += 1
            at    = end

        elif char in PUNCTUATION:
            tokens.append(Token(char, char, line))
            at += 1

        # quoted string
        elif char == '"':
            start = line
            parts = []
            at   += 1
            while True:
                if at >= size:
                    raise LibertyError(file, start, "string is not closed")
                char = text[at]
                if char == '"':
                    at += 1
                    break
                if char == "\n":
                    raise LibertyError(file, start, "string runs past the end of the line")
                if char == "\\":
                    end = _continuation(text, at)
                    if end is not None:
                        line += 1
                        at    = end
                        continue
                    parts.append(text[at:at + 2])
                    at += 2
                    continue
                parts.append(char)
                at += 1
            tokens.append(Token(STRING, "".join(parts), start))

        # bare word
        else:
            end = at
            while (end < size and text[end] not in PUNCTUATION and text[end] not in ' \t\r\f\n"\\'
                   and not text.startswith("/*", end)):
                end += 1
            tokens.append(Token(WORD, text[at:end], line))
            at = end
    return tokens


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------

class _Parser:

    def __init__(self, tokens: list[Token], file: str):
        self.tokens = tokens
        self.file   = file
        self.at     = 0

    def peek(self) -> Token | None:
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self, expected: str, after: Token) -> Token:
        token = self.peek()
        if token is None:
            raise LibertyError(self.file, after.line,
                               f"file ends where {self._describe(expected)} is expected after '{after.text}'")
        if token.kind != expected and not (expected == "value" and token.kind in (WORD, STRING)):
            raise self._unexpected(self._describe(expected), after, token)
        self.at += 1
        return token

    def _unexpected(self, wanted: str, after: Token, token: Token) -> LibertyError:
        """Blame the line of the statement, which is where a lost ';' or ')' belongs."""
        found = f"'{token.text}'" if token.line == after.line else f"'{token.text}' on line {token.line}"
        return LibertyError(self.file, after.line, f"expected {wanted} after '{after.text}', found {found}")

    @staticmethod
    def _describe(expected: str) -> str:
        return "a value" if expected == "value" else f"'{expected}'"

    def library(self) -> Group:
        first = self.peek()
        if first is None:
            raise LibertyError(self.file, 1, "no library group in the file")
        statement = self.statement(None)
        if not isinstance(statement, Group) or statement.kind != "library":
            raise LibertyError(self.file, first.line, "the file does not start with a library group")
        extra = self.peek()
        if extra is not None and extra.kind == "}":
            raise LibertyError(self.file, extra.line,
                               f"'}}' after the end of library ({statement.name}): a group above is closed twice")
        if extra is not None:
            raise LibertyError(self.file, extra.line,
                               f"text after the end of library ({statement.name}): '{extra.text}'")
        return statement

    def statement(self, parent: Group | None) -> Group | Complex | None:
        name = self.peek()
        if name.kind == "}":
            raise LibertyError(self.file, name.line, "'}' closes no group")
        if name.kind != WORD:
            raise LibertyError(self.file, name.line, f"expected an attribute or group name, found '{name.text}'")
        self.at += 1
        after = self.take_either(name, (":", "("))

        # simple attribute
        if after.kind == ":":
            value = self.take("value", after)
            self.take(";", value)
            if parent is None:
                raise LibertyError(self.file, name.line, f"attribute {name.text} outside the library group")
            if name.text in parent.simple:
                raise LibertyError(self.file, name.line,
                                   f"{name.text} given twice in {parent.kind} ({', '.join(parent.names)}),"
                                   f" first at line {parent.simple_lines[name.text]}")
            parent.simple[name.text]       = value.text
            parent.simple_lines[name.text] = name.line
            return None

        # argument list
        values, lines = [], []
        token = self.peek()
        if token is not None and token.kind == ")":
            close = self.take(")", after)
        else:
            while True:
                value = self.take("value", after if not values else separator)
                values.append(value.text)
                lines.append(value.line)
                separator = self.take_either(value, (",", ")"))
                if separator.kind == ")":
                    close = separator
                    break
        end = self.take_either(close, (";", "{"))

        # complex attribute
        if end.kind == ";":
            if parent is None:
                raise LibertyError(self.file, name.line, f"attribute {name.text} outside the library group")
            attribute = Complex(name.text, values, name.line, lines)
            parent.complex.append(attribute)
            return attribute

        # group
        group = Group(name.text, values, self.file, name.line)
        while True:
            token = self.peek()
            if token is None:
                raise LibertyError(self.file, name.line,
                                   f"{name.text} ({', '.join(values)}) is not closed before the end of the file")
            if token.kind == "}":
                self.at += 1
                token = self.peek()
                if token is not None and token.kind == ";":
                    self.at += 1
                break
            child = self.statement(group)
            if isinstance(child, Group):
                group.groups.append(child)
        return group

    def take_either(self, after: Token, kinds: tuple) -> Token:
        token = self.peek()
        wanted = " or ".join(f"'{kind}'" for kind in kinds)
        if token is None:
            raise LibertyError(self.file, after.line, f"file ends where {wanted} is expected after '{after.text}'")
        if token.kind not in kinds:
            raise self._unexpected(wanted, after, token)
        self.at += 1
        return token


def parse(text: str, file: str = "<text>") -> Group:
    """The library group of a Liberty text."""
    return _Parser(tokenize(text, file), file).library()


def read(path: str | Path) -> Group:
    """The library group of a Liberty file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(str(path), None, f"can't read: {error.strerror if isinstance(error, OSError) else error}")
    return parse(text, str(path))


# ---------------------------------------------------------------------------
# Lookups
# ---------------------------------------------------------------------------

def cells(library: Group) -> list[Group]:
    return library.children("cell")


def find_cell(library: Group, name: str) -> Group:
    found = [cell for cell in cells(library) if cell.name == name]
    if not found:
        raise LibertyError(library.file, None, f"no cell {name} in library ({library.name})")
    if len(found) > 1:
        raise LibertyError(library.file, found[1].line, f"cell {name} given twice")
    return found[0]


def pins(cell: Group) -> list[Group]:
    return cell.children("pin")


def find_pin(cell: Group, name: str) -> Group:
    found = [pin for pin in pins(cell) if name in pin.names]
    if not found:
        raise LibertyError(cell.file, cell.line, f"cell {cell.name} has no pin {name}")
    return found[0]


def timings(pin: Group) -> list[Group]:
    return pin.children("timing")


def template(library: Group, name: str) -> Group | None:
    """The lu_table_template, power_lut_template, ... of that name."""
    for group in library.groups:
        if group.kind.endswith("_template") and group.name == name:
            return group
    return None


def table_axes(group: Group, library: Group) -> list[str]:
    """variable_1, variable_2, ... of a table, taken from its template."""
    if group.name == "scalar":
        return []
    shape = template(library, group.name)
    if shape is None:
        raise group.error(f"{group.kind} uses template {group.name}, which the library does not define")
    axes = []
    for number in (1, 2, 3):
        variable = shape.get(f"variable_{number}")
        if variable is None:
            break
        axes.append(variable)
    return axes


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------

def _numbers(text: str, what: str, group: Group, line: int) -> list[float]:
    numbers = []
    for entry in text.split(","):
        entry = entry.strip()
        if not entry:
            raise group.error(f"{group.kind}: {what} has an empty entry", line)
        try:
            number = float(entry)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise group.error(f"{group.kind}: {what} entry '{entry}' is not a number", line)
        numbers.append(number)
    return numbers


def _attribute_numbers(attribute: Complex, group: Group) -> list[float]:
    """Every number of a complex attribute, over all its quoted parts."""
    numbers = []
    for text, line in zip(attribute.values, attribute.lines):
        numbers += _numbers(text, attribute.name, group, line)
    return numbers


def span(group: Group, name: str) -> tuple[float, float]:
    """A complex attribute of two rising numbers, such as
    rise_capacitance_range (0.0025, 0.0029)."""
    attribute = group.values_of(name)
    if attribute is None:
        raise group.error(f"{group.kind} ({group.name}) has no {name}")
    numbers = _attribute_numbers(attribute, group)
    if len(numbers) != 2:
        raise group.error(f"{group.kind}: {name} holds {len(numbers)} numbers, not 2",
                          attribute.line)
    if numbers[1] < numbers[0]:
        raise group.error(f"{group.kind}: {name} ({numbers[0]:g}, {numbers[1]:g}) falls",
                          attribute.line)
    return numbers[0], numbers[1]


def _index(group: Group, shape: Group | None, number: int) -> list[float] | None:
    """index_N of the table, else of its template, else None."""
    for source in (group, shape):
        attribute = source.values_of(f"index_{number}") if source is not None else None
        if attribute is None:
            continue
        index = _attribute_numbers(attribute, source)
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise source.error(f"{source.kind}: index_{number} does not rise", attribute.line)
        return index
    return None


def table(group: Group, library: Group | None = None) -> Table:
    """Indices and values of a table group such as cell_rise (delay_5x5).

    Indices missing from the group come from its template in library. A
    table of one variable has one row; a scalar table has one row of one.
    """
    if group.values_of("index_3") is not None:
        raise group.error(f"{group.kind}: tables of three variables are not read")

    shape = None
    if group.name and group.name != "scalar" and library is not None:
        shape = template(library, group.name)
    index_1 = _index(group, shape, 1)
    index_2 = _index(group, shape, 2)
    if shape is not None:
        variables = sum(1 for n in (1, 2, 3) if shape.get(f"variable_{n}") is not None)
        given     = (index_1 is not None) + (index_2 is not None)
        if given != variables:
            raise group.error(f"{group.kind}: template {group.name} has {variables} variables,"
                              f" the table has {given} indices")
    elif group.name not in ("", "scalar"):
        if library is not None:
            raise group.error(f"{group.kind}: template {group.name} is not defined in the library")
        if index_1 is None:
            raise group.error(f"{group.kind}: no indices, and no library to find template {group.name} in")
    if index_1 is None and index_2 is not None:
        raise group.error(f"{group.kind}: index_2 without index_1")

    # expected shape
    if index_1 is None:
        rows, columns = 1, 1
    elif index_2 is None:
        rows, columns = 1, len(index_1)
    else:
        rows, columns = len(index_1), len(index_2)

    attribute = group.values_of("values")
    if attribute is None:
        raise group.error(f"{group.kind}: no values")
    if len(attribute.values) != rows:
        raise group.error(f"{group.kind}: {len(attribute.values)} rows of values, the indices call for {rows}",
                          attribute.line)
    values = []
    for number, (text, line) in enumerate(zip(attribute.values, attribute.lines), start=1):
        row = _numbers(text, f"row {number} of values", group, line)
        if len(row) != columns:
            raise group.error(f"{group.kind}: row {number} of values has {len(row)} entries,"
                              f" the indices call for {columns}", line)
        values.append(row)
    return Table(index_1 or [], index_2 or [], values)
