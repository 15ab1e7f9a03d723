# ============================================================================
# logic.py  Liberty function strings, evaluated and searched
# ============================================================================

import itertools
import re


class LogicError(ValueError):
    pass


TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(text):
    tokens = []
    for name, constant, other in TOKEN.findall(text.strip()):
        if name or constant:
            tokens.append(name or constant)
        elif other in "!&|^()*+'":
            tokens.append(other)
        elif other.strip():
            raise LogicError(f"function {text!r}: unexpected {other!r}")
    return tokens


class Function:
    """A Liberty function, with ! & | ^ and parentheses."""

    def __init__(self, text: str):
        self.text = text
        self._tokens = _tokens(text)
        if not self._tokens:
            raise LogicError("empty function")
        self._position = 0
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise LogicError(f"function {text!r}: unexpected {self._tokens[self._position]!r}")
        self.inputs = sorted({token for token in self._tokens if token[0].isalpha() or token[0] == "_"})

    # recursive descent, lowest precedence first
    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else None

    def _take(self):
        token = self._peek()
        if token is None:
            raise LogicError(f"function {self.text!r} ends early")
        self._position += 1
        return token

    def _or(self):
        node = self._xor()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("|", node, self._xor())
        return node

    def _xor(self):
        node = self._and()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._and())
        return node

    def _and(self):
        node = self._not()
        # a space between two terms is an AND in Liberty
        while self._peek() in ("&", "*") or self._starts_term(self._peek()):
            if self._peek() in ("&", "*"):
                self._take()
            node = ("&", node, self._not())
        return node

    @staticmethod
    def _starts_term(token):
        return token is not None and (token in ("!", "(", "0", "1") or token[0].isalpha() or token[0] == "_")

    def _not(self):
        if self._peek() == "!":
            self._take()
            return ("!", self._not())
        node = self._atom()
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    def _atom(self):
        token = self._take()
        if token == "(":
            node = self._or()
            if self._take() != ")":
                raise LogicError(f"function {self.text!r}: unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", int(token))
        if token[0].isalpha() or token[0] == "_":
            return ("pin", token)
        raise LogicError(f"function {self.text!r}: unexpected {token!r}")

    def __call__(self, values: dict) -> int:
        def walk(node):
            kind = node[0]
            if kind == "const":
                return node[1]
            if kind == "pin":
                if node[1] not in values:
                    raise LogicError(f"function {self.text!r}: no value for {node[1]}")
                return int(values[node[1]])
            if kind == "!":
                return 1 - walk(node[1])
            left, right = walk(node[1]), walk(node[2])
            return {"&": left & right, "|": left | right, "^": left ^ right}[kind]
        return walk(self._tree)


    def verilog(self) -> str:
        def walk(node):
            kind = node[0]
            if kind == "const":
                return f"1'b{node[1]}"
            if kind == "pin":
                return node[1]
            if kind == "!":
                return f"~{walk(node[1])}"
            return f"({walk(node[1])} {kind} {walk(node[2])})"
        text = walk(self._tree)
        return text[1:-1] if text.startswith("(") and text.endswith(")") and self._tree[0] in "&|^" else text


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

def side_states(function: Function, pin: str, inputs: list) -> list:
    """Assignments of the other inputs under which pin moves the output."""
    others = [name for name in inputs if name != pin]
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, values))
        if function({**state, pin: 0}) != function({**state, pin: 1}):
            states.append(state)
    return states


def sense(function: Function, pin: str, states: list) -> str:
    rising = {function({**state, pin: 1}) for state in states}
    if rising == {1}:
        return "positive_unate"
    if rising == {0}:
        return "negative_unate"
    return "non_unate"


def when(state: dict) -> str:
    return "&".join(name if value else f"!{name}" for name, value in sorted(state.items()))
