# Boolean functions of the families

import itertools
import re

TOKEN = re.compile(r"\s*(?:(1'b[01])|([A-Za-z_][A-Za-z0-9_]*)|([~!&|^()]))")


class LogicError(Exception):
    pass


def tokens(text):
    found = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read {text[position:].strip()!r} in {text!r}")
        found.append(match.group(match.lastindex))
        position = match.end()
    return found


def evaluate(text, values):
    """Value (0 or 1) of a function string with ~ ! & ^ | and parentheses, Verilog precedence."""
    stream = tokens(text)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else None

    def take():
        nonlocal position
        if position >= len(stream):
            raise LogicError(f"{text!r} ends too early")
        position += 1
        return stream[position - 1]

    def either():
        value = exclusive()
        while peek() == "|":
            take()
            value |= exclusive()
        return value

    def exclusive():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def both():
        value = unary()
        while peek() == "&":
            take()
            value &= unary()
        return value

    def unary():
        token = take()
        if token in ("~", "!"):
            return 1 - unary()
        if token == "(":
            value = either()
            if take() != ")":
                raise LogicError(f"{text!r}: missing ')'")
            return value
        if token.startswith("1'b"):
            return int(token[-1])
        if token not in values:
            raise LogicError(f"{text!r}: no value for {token}")
        return 1 if values[token] else 0

    result = either()
    if position != len(stream):
        raise LogicError(f"{text!r}: unexpected {stream[position]!r}")
    return result


def vectors(names):
    """Every assignment of 0 and 1 to the names, in counting order with the first name slowest."""
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def sensitising_states(function, pin, inputs):
    """States of the other inputs in which the output follows pin, each with its sense."""
    others = [name for name in inputs if name != pin]
    found = []
    for state in vectors(others):
        low = evaluate(function, {**state, pin: 0})
        high = evaluate(function, {**state, pin: 1})
        if low != high:
            found.append((state, "positive" if high else "negative"))
    return found


def switched(functions, pin, state):
    """The outputs, in the order of functions, that an edge on pin moves in that state of the other inputs."""
    return [output for output, function in functions.items()
            if evaluate(function, {**state, pin: 0}) != evaluate(function, {**state, pin: 1})]


def liberty_function(text):
    """The function in Liberty's syntax."""
    return "(" + " ".join(text.replace("~", "!").split()) + ")"
