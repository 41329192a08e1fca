# ------------------------------------------------------------------------------
# muthra/logic.py   Liberty boolean expressions and input states
# ------------------------------------------------------------------------------

import itertools
import re


class LogicError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")
AND = ("&", "*")
OR = ("|", "+")


def _tokens(text):
    tokens = []
    for name, symbol in TOKEN.findall(text):
        if name:
            tokens.append(("name", name))
        elif symbol.strip():
            if symbol not in "!'&*|+^()01":
                raise LogicError(f"unexpected {symbol!r} in {text!r}")
            tokens.append(("symbol", symbol))
    if not tokens:
        raise LogicError(f"empty expression {text!r}")
    return tokens


class Expression:
    """A Liberty function or when string (! ' & * | + ^, no implicit AND)."""

    def __init__(self, text):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        self.tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"trailing {self._tokens[self._position][1]!r} in {text!r}")
        self.names = sorted(self._names(self.tree))

    def _peek(self):
        if self._position < len(self._tokens):
            return self._tokens[self._position]
        return (None, None)

    def _take(self):
        token = self._peek()
        if token[0] is None:
            raise LogicError(f"expression ends early: {self.text!r}")
        self._position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek()[1] in OR:
            self._take()
            node = ("or", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek()[1] == "^":
            self._take()
            node = ("xor", node, self._and())
        return node

    def _and(self):
        node = self._not()
        while self._peek()[1] in AND:
            self._take()
            node = ("and", node, self._not())
        return node

    def _not(self):
        if self._peek()[1] == "!":
            self._take()
            return ("not", self._not())
        node = self._atom()
        while self._peek()[1] == "'":
            self._take()
            node = ("not", node)
        return node

    def _atom(self):
        kind, value = self._take()
        if kind == "name":
            return ("name", value)
        if value in "01":
            return ("const", int(value))
        if value == "(":
            node = self._or()
            if self._take()[1] != ")":
                raise LogicError(f"unbalanced parenthesis in {self.text!r}")
            return node
        raise LogicError(f"unexpected {value!r} in {self.text!r}")

    def _names(self, node):
        if node[0] == "name":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(self._names(child) for child in node[1:]))

    def value(self, state):
        return self._value(self.tree, state)

    def _value(self, node, state):
        kind = node[0]
        if kind == "name":
            if node[1] not in state:
                raise LogicError(f"{self.text!r}: no value for {node[1]}")
            return int(bool(state[node[1]]))
        if kind == "const":
            return node[1]
        if kind == "not":
            return 1 - self._value(node[1], state)
        left, right = (self._value(child, state) for child in node[1:])
        if kind == "and":
            return left & right
        if kind == "or":
            return left | right
        return left ^ right


def states(pins):
    """Every input state of pins, as dicts, in counting order (first pin slowest)."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]


def key(state):
    return " ".join(f"{pin}={value}" for pin, value in state.items())


def term(state):
    """Liberty product term of a state: A&!B."""
    if not state:
        raise LogicError("a when term needs at least one pin")
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def when(states_):
    if not states_:
        raise LogicError("a when condition needs at least one state")
    terms = [term(state) for state in states_]
    return terms[0] if len(terms) == 1 else " | ".join(f"({item})" for item in terms)


def sense(function, pin, side):
    """+1 if the output follows pin in this side state, -1 if it inverts, 0 if it holds."""
    low = function.value({**side, pin: 0})
    high = function.value({**side, pin: 1})
    return 0 if low == high else (1 if high > low else -1)
