# ---------------------------------------------------------------------------
# logic.py
# Liberty boolean functions: parse, evaluate, print as Verilog
# ---------------------------------------------------------------------------
import itertools
import re

from .errors import CharacteriserError

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


class Expression:
    def __init__(self, operator, operands=(), name=None):
        self.operator = operator
        self.operands = list(operands)
        self.name = name

    def evaluate(self, values):
        if self.operator == "pin":
            return values[self.name]
        if self.operator == "const":
            return self.name == "1"
        parts = [operand.evaluate(values) for operand in self.operands]
        if self.operator == "!":
            return not parts[0]
        if self.operator == "&":
            return all(parts)
        if self.operator == "|":
            return any(parts)
        return parts[0] != parts[1]

    def pins(self):
        if self.operator == "pin":
            return {self.name}
        found = set()
        for operand in self.operands:
            found |= operand.pins()
        return found

    def verilog(self):
        if self.operator == "pin":
            return self.name
        if self.operator == "const":
            return "1'b" + self.name
        if self.operator == "!":
            return "~" + self.operands[0].verilog()
        joint = {"&": " & ", "|": " | ", "^": " ^ "}[self.operator]
        return "(" + joint.join(operand.verilog() for operand in self.operands) + ")"


def parse_function(text):
    """Liberty function with !, ', &, *, |, +, ^, parentheses, 0 and 1."""
    tokens = []
    for match in TOKEN.finditer(text):
        if match.group(1):
            tokens.append(("pin", match.group(1)))
        elif match.group(2) and not match.group(2).isspace():
            tokens.append(("op", match.group(2)))
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else (None, None)

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        kind, value = peek()
        if kind == "op" and value == "!":
            take()
            return Expression("!", [primary()])
        if kind == "op" and value == "(":
            take()
            inner = either()
            if peek() != ("op", ")"):
                raise CharacteriserError(f"function '{text}': missing ')'")
            take()
            result = inner
        elif kind == "op" and value in "01":
            take()
            result = Expression("const", name=value)
        elif kind == "pin":
            take()
            result = Expression("pin", name=value)
        else:
            raise CharacteriserError(f"function '{text}': unexpected '{value}'")
        while peek() == ("op", "'"):
            take()
            result = Expression("!", [result])
        return result

    def conjunction():
        terms = [primary()]
        while peek()[0] == "op" and peek()[1] in "&*":
            take()
            terms.append(primary())
        return terms[0] if len(terms) == 1 else Expression("&", terms)

    def exclusive():
        result = conjunction()
        while peek() == ("op", "^"):
            take()
            result = Expression("^", [result, conjunction()])
        return result

    def either():
        terms = [exclusive()]
        while peek()[0] == "op" and peek()[1] in "|+":
            take()
            terms.append(exclusive())
        return terms[0] if len(terms) == 1 else Expression("|", terms)

    if not tokens:
        raise CharacteriserError("empty function")
    expression = either()
    if position != len(tokens):
        raise CharacteriserError(f"function '{text}': unexpected '{tokens[position][1]}'")
    return expression


def input_vectors(inputs):
    """Every assignment of the inputs, in binary order with the first input most significant."""
    for bits in itertools.product((False, True), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def when_text(vector):
    return "&".join(name if level else "!" + name for name, level in vector.items())


def sensitizing_states(expression, inputs, pin):
    """Side-input states in which the output follows pin, each with the output level for pin = 1."""
    others = [name for name in inputs if name != pin]
    states = []
    for side in input_vectors(others):
        low = expression.evaluate({**side, pin: False})
        high = expression.evaluate({**side, pin: True})
        if low != high:
            states.append((side, high))
    return states


def timing_sense(states):
    levels = {high for _, high in states}
    if levels == {True}:
        return "positive_unate"
    if levels == {False}:
        return "negative_unate"
    return "non_unate"
