# ----------------------------------------------------------------------
# function.py
# Liberty Boolean expressions: parse and evaluate
# ----------------------------------------------------------------------

import re
from itertools import product


class ExpressionError(Exception):
    pass


TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_][A-Za-z0-9_\[\]]*)|(?P<const>[01])|(?P<op>[!'*&+|^()]))")


def _tokens(text):
    position, tokens = 0, []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise ExpressionError(f"cannot read {text!r} at {text[position:]!r}")
        position = match.end()
        kind = match.lastgroup
        tokens.append((kind, match.group(kind)))
    return tokens


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------
# Precedence as in Liberty: inversion, then XOR, then AND, then OR.
# Juxtaposed operands are ANDed.

class _Parser:
    def __init__(self, text):
        self.text   = text
        self.tokens = _tokens(text)
        self.index  = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.index += 1
        return token

    def parse(self):
        if not self.tokens:
            raise ExpressionError("empty expression")
        tree = self.or_expr()
        if self.index != len(self.tokens):
            raise ExpressionError(f"cannot read {self.text!r} past {self.tokens[self.index][1]!r}")
        return tree

    def or_expr(self):
        terms = [self.and_expr()]
        while self.peek()[1] in ("+", "|"):
            self.take()
            terms.append(self.and_expr())
        return terms[0] if len(terms) == 1 else ("or", terms)

    def and_expr(self):
        terms = [self.xor_expr()]
        while True:
            kind, value = self.peek()
            if value in ("*", "&"):
                self.take()
                terms.append(self.xor_expr())
            elif kind in ("name", "const") or value in ("!", "("):
                terms.append(self.xor_expr())
            else:
                break
        return terms[0] if len(terms) == 1 else ("and", terms)

    def xor_expr(self):
        terms = [self.unary()]
        while self.peek()[1] == "^":
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("xor", terms)

    def unary(self):
        kind, value = self.peek()
        if value == "!":
            self.take()
            node = ("not", self.unary())
        elif value == "(":
            self.take()
            node = self.or_expr()
            if self.take()[1] != ")":
                raise ExpressionError(f"unbalanced parentheses in {self.text!r}")
        elif kind == "name":
            self.take()
            node = ("pin", value)
        elif kind == "const":
            self.take()
            node = ("const", int(value))
        else:
            raise ExpressionError(f"unexpected {value!r} in {self.text!r}")
        while self.peek()[1] == "'":
            self.take()
            node = ("not", node)
        return node


# ----------------------------------------------------------------------
# Expression
# ----------------------------------------------------------------------

class Expression:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()

    def pins(self):
        found = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] == "not":
                walk(node[1])
            elif node[0] in ("and", "or", "xor"):
                for term in node[1]:
                    walk(term)

        walk(self.tree)
        return found

    def __call__(self, values):
        def value(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise ExpressionError(f"{self.text!r}: no value for pin {node[1]}")
                return bool(values[node[1]])
            if kind == "const":
                return bool(node[1])
            if kind == "not":
                return not value(node[1])
            terms = [value(term) for term in node[1]]
            if kind == "and":
                return all(terms)
            if kind == "or":
                return any(terms)
            result = False
            for term in terms:
                result ^= term
            return result

        return int(value(self.tree))

    def __repr__(self):
        return f"Expression({self.text!r})"


def assignments(pins):
    """Every assignment of 0 and 1 to the pins, in counting order."""
    for bits in product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, bits))
