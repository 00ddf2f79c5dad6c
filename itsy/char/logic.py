import itertools
import re
from dataclasses import dataclass

from itsy import ItsyError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\]]*)|([01])|([!'&*|+^()]))")


def parse(text):
    """A Liberty function as nested tuples: ("pin", name), ("const", level), ("not", a), (operator, a, b)."""
    tokens, at = [], 0
    while at < len(text.rstrip()):
        match = TOKEN.match(text, at)
        if not match:
            raise ItsyError(f"function {text!r}: cannot read {text[at:].strip()!r}")
        tokens.append(match[1] and ("pin", match[1]) or match[2] and ("const", int(match[2])) or ("op", match[3]))
        at = match.end()
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else ("end", None)

    def take(kind, value=None):
        nonlocal position
        token = peek()
        if token[0] != kind or value is not None and token[1] != value:
            raise ItsyError(f"function {text!r}: expected {value or kind}, found {token[1] or 'the end'}")
        position += 1
        return token

    def binary(operators, name, lower):
        def rule():
            tree = lower()
            while peek()[0] == "op" and peek()[1] in operators:
                take("op")
                tree = (name, tree, lower())
            return tree
        return rule

    def unary():
        if peek() == ("op", "!"):
            take("op")
            return ("not", unary())
        token = peek()
        if token == ("op", "("):
            take("op")
            tree = either()
            take("op", ")")
        elif token[0] in ("pin", "const"):
            tree = take(token[0])
        else:
            raise ItsyError(f"function {text!r}: expected a pin, a constant or (, found {token[1] or 'the end'}")
        while peek() == ("op", "'"):
            take("op")
            tree = ("not", tree)
        return tree

    both = binary("&*", "and", unary)
    differ = binary("^", "xor", both)
    either = binary("|+", "or", differ)
    tree = either()
    if position != len(tokens):
        raise ItsyError(f"function {text!r}: unexpected {tokens[position][1]}")
    return tree


def pins_of(tree):
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(pins_of(part) for part in tree[1:]))


def evaluate(tree, levels):
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], levels)
    a, b = evaluate(tree[1], levels), evaluate(tree[2], levels)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[kind]


@dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str  # positive_unate or negative_unate
    sides: tuple  # side-input states that let the related pin switch the output, each ((pin, level), ...)

    def input_edge(self, output_edge):
        """The related pin's edge (1 rising, 0 falling) that makes the output take output_edge."""
        return output_edge if self.sense == "positive_unate" else 1 - output_edge


def arcs(inputs, functions):
    """The timing arcs of a combinational cell, from each output's Liberty function."""
    found = []
    for pin, text in functions.items():
        tree = parse(text)
        if unknown := pins_of(tree) - set(inputs):
            raise ItsyError(f"function of {pin} ({text}) names {', '.join(sorted(unknown))}, which are no inputs")
        for related in inputs:
            others = [other for other in inputs if other != related]
            sides, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low, high = (evaluate(tree, side | {related: level}) for level in (0, 1))
                if low != high:
                    sides.append(tuple(side.items()))
                    senses.add("positive_unate" if high else "negative_unate")
            if len(senses) > 1:
                raise ItsyError(f"{related} to {pin} is non-unate in {text}; such arcs need when conditions, which are not written")
            if sides:
                found.append(Arc(related, pin, senses.pop(), tuple(sides)))
    return found


def states(inputs):
    """Every input vector, as {pin: level}, with its Liberty when condition."""
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        state = dict(zip(inputs, levels))
        yield "&".join(pin if level else f"!{pin}" for pin, level in state.items()), state
