import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import CharError

INDENT = "  "


@dataclass
class Group:
    kind: str
    name: str = ""
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def set(self, key, value):
        self.attributes.append((key, value))
        return self

    def add(self, kind, name=""):
        child = Group(kind, name)
        self.groups.append(child)
        return child

    def get(self, key, default=None):
        for name, value in self.attributes:
            if name == key:
                return value
        return default

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def first(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or group.name == name):
                return group
        return None


class Complex(tuple):
    """A complex attribute such as index_1 ("0.1, 0.2") or voltage_map (VDD, 3.3)."""


class Text(str):
    """A simple attribute value that is written in quotes."""


def number(value):
    text = f"{value:.5g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def item(value):
    return f'"{value}"' if isinstance(value, Text) else str(value)


def write(group, depth=0):
    pad = INDENT * depth
    lines = [f"{pad}{group.kind} ({group.name}) {{"]
    for key, value in group.attributes:
        if isinstance(value, Complex) and len(value) > 1 and key == "values":
            rows = [f'{pad}{INDENT * 2}{item(part)}' for part in value]
            lines.append(f"{pad}{INDENT}{key} ( \\")
            lines += [row + ", \\" for row in rows[:-1]] + [rows[-1] + ");"]
        elif isinstance(value, Complex):
            lines.append(f"{pad}{INDENT}{key} ({', '.join(map(item, value))});")
        elif isinstance(value, Text):
            lines.append(f'{pad}{INDENT}{key} : "{value}";')
        elif isinstance(value, float):
            lines.append(f"{pad}{INDENT}{key} : {number(value)};")
        else:
            lines.append(f"{pad}{INDENT}{key} : {value};")
    for child in group.groups:
        lines += write(child, depth + 1)
    lines.append(f"{pad}}}")
    return lines


def table(parent, kind, template, rows, row_index=None, column_index=None):
    group = parent.add(kind, template)
    if row_index is not None:
        group.set("index_1", Complex([Text(numbers(row_index))]))
        group.set("index_2", Complex([Text(numbers(column_index))]))
    group.set("values", Complex(Text(numbers(row)) for row in rows))
    return group


def dump(library):
    return "\n".join(write(library)) + "\n"


TOKENS = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\s*\n)|([^\s{}();:,"]+))', re.S)


def lex(text, where):
    items, at, line = [], 0, 1
    while at < len(text):
        match = TOKENS.match(text, at)
        if not match or match.end() == at:
            if text[at:].strip() == "":
                break
            raise CharError(f"{where}:{line}: cannot read {text[at:at + 20]!r}")
        comment, quoted, symbol, _, word = match.groups()
        start = line + text.count("\n", at, match.start(match.lastindex))
        if quoted is not None:
            items.append(("text", quoted[1:-1].replace("\\\n", ""), start))
        elif symbol is not None:
            items.append(("symbol", symbol, start))
        elif word is not None:
            items.append(("word", word, start))
        line += text.count("\n", at, match.end())
        at = match.end()
    return items


class Reader:
    def __init__(self, text, where):
        self.items, self.at, self.where = lex(text, where), 0, where

    def fail(self, message):
        line = self.items[min(self.at, len(self.items) - 1)][2] if self.items else 1
        raise CharError(f"{self.where}:{line}: {message}")

    def take(self, kind=None, value=None):
        if self.at >= len(self.items):
            self.fail("the file ends early")
        item = self.items[self.at]
        if (kind and item[0] != kind) or (value and item[1] != value):
            self.fail(f"expected {value or kind}, found {item[1]!r}")
        self.at += 1
        return item

    def peek(self):
        return self.items[self.at][:2] if self.at < len(self.items) else (None, None)

    def statement(self):
        key = self.take("word")[1]
        if self.peek() == ("symbol", ":"):
            self.take()
            kind, value, _ = self.take()
            if kind == "symbol":
                self.fail(f"{key} has no value")
            self.take("symbol", ";")
            return "attribute", key, Text(value) if kind == "text" else value
        self.take("symbol", "(")
        arguments = []
        while self.peek() != ("symbol", ")"):
            kind, value, _ = self.take()
            if (kind, value) == ("symbol", ","):
                continue
            if kind == "symbol":
                self.fail(f"unexpected {value!r} in {key}")
            arguments.append(Text(value) if kind == "text" else value)
        self.take("symbol", ")")
        if self.peek() == ("symbol", "{"):
            self.take()
            group = Group(key, ", ".join(arguments))
            while self.peek() != ("symbol", "}"):
                kind, name, value = self.statement()
                if kind == "group":
                    group.groups.append(value)
                else:
                    group.attributes.append((name, value))
            self.take("symbol", "}")
            return "group", key, group
        if self.peek() == ("symbol", ";"):
            self.take()
        return "attribute", key, Complex(arguments)


def parse(text, where="Liberty"):
    reader = Reader(text, where)
    kind, _, library = reader.statement()
    if kind != "group" or library.kind != "library":
        reader.fail("the file does not start with a library group")
    if reader.at != len(reader.items):
        reader.fail("text after the library group")
    return library


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"{path}: Liberty file not found")
    return parse(path.read_text(errors="replace"), str(path))


def values(group):
    """The numbers of a table's values attribute, row by row."""
    entry = group.get("values")
    if entry is None:
        raise CharError(f"{group.kind} ({group.name}) has no values")
    rows = []
    for row in entry:
        try:
            rows.append([float(word) for word in row.replace("\\\n", "").split(",") if word.strip()])
        except ValueError:
            raise CharError(f"{group.kind} ({group.name}) has a value that is no number: {row!r}") from None
    return rows
