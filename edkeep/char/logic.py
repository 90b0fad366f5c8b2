import functools
import itertools
import re
from dataclasses import dataclass

from .errors import CharError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|(\S))")


def tokens(text):
    found, at = [], 0
    text = text.strip()
    while at < len(text):
        match = TOKEN.match(text, at)
        if not match or match.end() == at:
            raise CharError(f"cannot read the Liberty expression {text!r}")
        name, constant, symbol = match.groups()
        found.append(("name", name) if name else ("const", int(constant)) if constant else ("symbol", symbol))
        at = match.end()
    return found


class Expression:
    """A Liberty boolean expression: ! and ' invert, & * or a space is and, | + is or, ^ is xor."""

    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.at = 0
        self.tree = self.either()
        if self.at != len(self.items):
            raise CharError(f"cannot read the Liberty expression {text!r}")
        del self.items, self.at

    def peek(self):
        return self.items[self.at] if self.at < len(self.items) else (None, None)

    def take(self):
        item = self.peek()
        self.at += 1
        return item

    def either(self):
        terms = [self.exclusive()]
        while self.peek() in (("symbol", "|"), ("symbol", "+")):
            self.take()
            terms.append(self.exclusive())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def exclusive(self):
        terms = [self.both()]
        while self.peek() == ("symbol", "^"):
            self.take()
            terms.append(self.both())
        return ("xor", terms) if len(terms) > 1 else terms[0]

    def both(self):
        terms = [self.unary()]
        while True:
            kind, value = self.peek()
            if (kind, value) in (("symbol", "&"), ("symbol", "*")):
                self.take()
            elif not (kind in ("name", "const") or (kind, value) in (("symbol", "("), ("symbol", "!"))):
                break
            terms.append(self.unary())
        return ("and", terms) if len(terms) > 1 else terms[0]

    def unary(self):
        if self.peek() == ("symbol", "!"):
            self.take()
            return ("not", [self.unary()])
        node = self.primary()
        while self.peek() == ("symbol", "'"):
            self.take()
            node = ("not", [node])
        return node

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("name", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("symbol", "("):
            node = self.either()
            if self.take() != ("symbol", ")"):
                raise CharError(f"unbalanced parentheses in the Liberty expression {self.text!r}")
            return node
        raise CharError(f"cannot read the Liberty expression {self.text!r}")

    def __call__(self, levels, node=None):
        kind, value = node or self.tree
        if kind == "name":
            if value not in levels:
                raise CharError(f"the Liberty expression {self.text!r} names {value}, which has no level")
            return int(levels[value])
        if kind == "const":
            return value
        values = [self(levels, child) for child in value]
        if kind == "not":
            return 1 - values[0]
        if kind == "and":
            return int(all(values))
        if kind == "or":
            return int(any(values))
        return sum(values) % 2


@functools.cache
def parse(text):
    return Expression(text)


def condition(levels):
    """A Liberty when string that holds for exactly these levels."""
    return " & ".join(name if level else f"!{name}" for name, level in levels.items())


@dataclass(frozen=True)
class StateTable:
    """Liberty statetable rows: input levels (L H -), node before (L H -), node after (L H N)."""

    inputs: tuple
    node: str
    rows: tuple

    def next(self, levels, before):
        for row in self.rows:
            ins, was, after = (part.split() for part in row.split(":"))
            if len(ins) != len(self.inputs) or len(was) != 1 or len(after) != 1:
                raise CharError(f"statetable row {row!r} does not fit inputs {' '.join(self.inputs)}")
            if all(level == "-" or int(levels[pin]) == (level == "H") for pin, level in zip(self.inputs, ins)):
                if was[0] != "-" and before != (was[0] == "H"):
                    continue
                return {"L": 0, "H": 1, "N": before}[after[0]]
        raise CharError(f"statetable of {self.node} has no row for {levels} with {self.node}={before}")


@dataclass(frozen=True)
class Sensitization:
    """One input edge that moves one output, from a stable state."""

    pin: str
    output: str
    rising: bool
    output_rising: bool
    side: tuple
    start: tuple
    rises: tuple = ()
    entry: tuple = ()


@dataclass(frozen=True)
class QuietEdge:
    """An input edge that moves no output, from one stable state."""

    pin: str
    rising: bool
    start: tuple


class Pins:
    """Port lists of a cell from its inputs, its (output, function) pairs and its supplies."""

    @property
    def outputs(self):
        return tuple(pin for pin, _ in self.functions)

    @property
    def signals(self):
        return self.inputs + self.outputs

    @property
    def ports(self):
        return self.signals + self.supplies


@dataclass(frozen=True)
class Cell(Pins):
    name: str
    inputs: tuple
    functions: tuple
    state: StateTable | None = None
    supplies: tuple = ("VDD", "VSS")

    def function(self, output):
        return parse(dict(self.functions)[output])

    def settle(self, levels, node):
        if self.state is None:
            return None
        seen = []
        while node not in seen:
            seen.append(node)
            node = self.state.next(levels, node)
            if node == seen[-1]:
                return node
        raise CharError(f"{self.name}: the statetable oscillates for {levels}")

    def evaluate(self, levels, node):
        known = dict(levels)
        if self.state is not None:
            known[self.state.node] = node
        return {pin: self.function(pin)(known) for pin in self.outputs}

    def stable_states(self):
        """Every (input levels, node) that the cell rests in, with its outputs."""
        found = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            levels = dict(zip(self.inputs, vector))
            nodes = (None,) if self.state is None else tuple(node for node in (0, 1) if self.state.next(levels, node) == node)
            for node in nodes:
                found.append((levels, node, self.evaluate(levels, node)))
        return found

    def sensitizations(self):
        found = []
        for levels, node, outputs in self.stable_states():
            for pin in self.inputs:
                after = dict(levels, **{pin: 1 - levels[pin]})
                moved = self.evaluate(after, self.settle(after, node))
                rises = tuple(output for output in self.outputs if moved[output] > outputs[output])
                for output in self.outputs:
                    if moved[output] != outputs[output]:
                        side = tuple((other, levels[other]) for other in self.inputs if other != pin)
                        start = tuple(levels.items()) + tuple(outputs.items())
                        found.append(Sensitization(pin, output, bool(after[pin]), bool(moved[output]), side, start, rises,
                                                   self.entry(levels, node, pin)))
        return found

    def held(self, levels):
        return self.state is not None and all(self.state.next(levels, node) == node for node in (0, 1))

    def entry(self, levels, node, moving):
        """(pin, level before) of a one-input step into a held state from a state that sets the node, else ()."""
        if not self.held(levels):
            return ()
        for pin in self.inputs:
            if pin == moving:
                continue
            before = dict(levels, **{pin: 1 - levels[pin]})
            if [found for found in (0, 1) if self.state.next(before, found) == found] == [node]:
                return (pin, before[pin])
        return ()

    def quiet_edges(self):
        """Every single input edge, from every stable state, that leaves every output where it was."""
        found = []
        for levels, node, outputs in self.stable_states():
            for pin in self.inputs:
                after = dict(levels, **{pin: 1 - levels[pin]})
                if self.evaluate(after, self.settle(after, node)) == outputs:
                    found.append(QuietEdge(pin, not levels[pin], tuple(levels.items()) + tuple(outputs.items())))
        return found

    def leakage_states(self):
        """(when, input levels, output levels) for each stable state; outputs enter the condition where inputs leave the state open."""
        states = self.stable_states()
        found = []
        for levels, node, outputs in states:
            twins = [other for other in states if other[0] == levels]
            known = dict(levels)
            if len(twins) > 1:
                for pin in self.outputs:
                    if len({other[2][pin] for other in twins}) > 1:
                        known[pin] = outputs[pin]
            found.append((condition(known), levels, outputs))
        return found
