import itertools
import re


class CharError(Exception):
    pass


# FUNCTIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!()&|^*+'])|(\S))")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        if match[3]:
            raise CharError(f"function {text!r}: unexpected {match[3]!r}")
        found.append(match[1] or match[2])
    return found


class Function:
    """A Liberty function over named pins: ! & | ^ and parentheses, with * and + as & and |. As in Liberty, ^ binds
    tighter than &, and & tighter than |."""

    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        if not self.tokens:
            raise CharError(f"function {text!r} is empty")
        self.at = 0
        self.tree = self.either()
        if self.at != len(self.tokens):
            raise CharError(f"function {text!r}: unexpected {self.tokens[self.at]!r}")
        self.pins = sorted(set(name for name in self.tokens if re.match(r"[A-Za-z_]", name)))

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self):
        token = self.peek()
        if token is None:
            raise CharError(f"function {self.text!r} ends early")
        self.at += 1
        return token

    def either(self):
        tree = self.both()
        while self.peek() in ("|", "+"):
            self.take()
            tree = ("|", tree, self.both())
        return tree

    def both(self):
        tree = self.exclusive()
        while self.peek() in ("&", "*"):
            self.take()
            tree = ("&", tree, self.exclusive())
        return tree

    def exclusive(self):
        tree = self.single()
        while self.peek() == "^":
            self.take()
            tree = ("^", tree, self.single())
        return tree

    def single(self):
        token = self.take()
        if token == "!":
            return ("!", self.single())
        if token == "(":
            tree = self.either()
            if self.take() != ")":
                raise CharError(f"function {self.text!r}: unbalanced parentheses")
            return tree
        if not re.match(r"[A-Za-z_]", token):
            raise CharError(f"function {self.text!r}: unexpected {token!r}")
        return token

    def __call__(self, state):
        return evaluate(self.tree, state)


def evaluate(tree, state):
    if isinstance(tree, str):
        if tree not in state:
            raise CharError(f"pin {tree} has no value")
        return state[tree]
    if tree[0] == "!":
        return 1 - evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    return {"&": left & right, "|": left | right, "^": left ^ right}[tree[0]]


# ARCS

def states(pins):
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def condition(state):
    """Liberty's when and sdf_cond of a side state."""
    when = "&".join(pin if value else f"!{pin}" for pin, value in state.items())
    sdf = " && ".join(f"{pin} == 1'b{value}" for pin, value in state.items())
    return when, sdf


def arcs(function, inputs):
    """Each input's side states that make the output follow it, with the sense in each."""
    found = {}
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        for side in states(others):
            low, high = function({**side, pin: 0}), function({**side, pin: 1})
            if low != high:
                found.setdefault(pin, []).append((side, "positive_unate" if high else "negative_unate"))
    return found


def slowest(tables):
    """The greatest value at each table point over side states (equal shapes)."""
    if not tables:
        raise CharError("no side state to take the slowest of")
    shape = [len(row) for row in tables[0]]
    for table in tables:
        if [len(row) for row in table] != shape:
            raise CharError("side states give tables of different shapes")
    return [[max(table[i][j] for table in tables) for j in range(shape[i])] for i in range(len(shape))]


def interpolate(index_1, index_2, table, x, y):
    """Bilinear look-up inside the table's range; a point past either index is an error, never extrapolated."""
    for value, index, name in ((x, index_1, "slew"), (y, index_2, "load")):
        if not index[0] <= value <= index[-1]:
            raise CharError(f"{name} {value:g} lies outside the table's range {index[0]:g} to {index[-1]:g}")

    def bracket(index, value):
        for i in range(len(index) - 1):
            if value <= index[i + 1]:
                return i, (value - index[i]) / (index[i + 1] - index[i])
        return len(index) - 2, 1.0

    i, u = bracket(index_1, x)
    j, v = bracket(index_2, y)
    return ((1 - u) * (1 - v) * table[i][j] + u * (1 - v) * table[i + 1][j]
            + (1 - u) * v * table[i][j + 1] + u * v * table[i + 1][j + 1])


def greatest_load(index_1, index_2, transitions, limit):
    """The greatest load at which no input slew of the table drives the output past limit (linear between points)."""
    worst = [max(transitions[i][j] for i in range(len(index_1))) for j in range(len(index_2))]
    if worst[0] > limit:
        raise CharError(f"the output transition is {worst[0]:g} at the lightest load, past the limit {limit:g}")
    for j in range(1, len(index_2)):
        if worst[j] > limit:
            share = (limit - worst[j - 1]) / (worst[j] - worst[j - 1])
            return index_2[j - 1] + share * (index_2[j] - index_2[j - 1]), True
    return index_2[-1], False


def output_limit(index_1, index_2, tables, limit):
    """The least of greatest_load over an output's transition tables, and whether the slew bounds it."""
    if not tables:
        raise CharError("an output with no transition table has no load limit")
    bounds = [greatest_load(index_1, index_2, table, limit) for table in tables]
    least = min(load for load, _ in bounds)
    return least, any(bound for load, bound in bounds if load == least)


def at_level(level, expected, vdd, share):
    """A node within share of the supply of its expected level."""
    return abs(level - expected) <= share * vdd
