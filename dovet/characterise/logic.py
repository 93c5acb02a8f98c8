# ----------------------------------------------------------------------------
# logic.py
# Liberty boolean functions and arc sensitisation
# ----------------------------------------------------------------------------

from __future__ import annotations

import itertools
import string
from dataclasses import dataclass
from typing import Mapping, Sequence


class LogicError(ValueError):
    pass


POSITIVE  = "positive_unate"
NEGATIVE  = "negative_unate"
NON_UNATE = "non_unate"


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Expression:
    """One node of a function: a constant, a variable or an operator."""

    operator: str                                  # "const", "var", "!", "&", "^", "|"
    operands: tuple[Expression, ...] = ()
    name:     str                    = ""          # variable name
    value:    bool                   = False       # constant value

    def evaluate(self, levels: Mapping[str, int | bool]) -> bool:
        if self.operator == "const":
            return self.value
        if self.operator == "var":
            if self.name not in levels:
                raise LogicError(f"no level given for {self.name}")
            level = levels[self.name]
            if level not in (0, 1):
                raise LogicError(f"level of {self.name} is {level!r}, not 0 or 1")
            return bool(level)

        results = [operand.evaluate(levels) for operand in self.operands]
        if self.operator == "!":
            return not results[0]
        if self.operator == "&":
            return all(results)
        if self.operator == "|":
            return any(results)
        return results[0] != results[1]

    @property
    def variables(self) -> tuple[str, ...]:
        if self.operator == "var":
            return (self.name,)
        names = {name for operand in self.operands for name in operand.variables}
        return tuple(sorted(names))

    def __str__(self) -> str:
        if self.operator == "const":
            return "1" if self.value else "0"
        if self.operator == "var":
            return self.name
        if self.operator == "!":
            return f"!{self.operands[0]}"
        return "(" + self.operator.join(str(operand) for operand in self.operands) + ")"


def _constant(value: bool) -> Expression:
    return Expression("const", value=value)


def _variable(name: str) -> Expression:
    return Expression("var", name=name)


# ----------------------------------------------------------------------------
# Function parser
# ----------------------------------------------------------------------------

# precedence: NOT > XOR > AND > OR, as in the Liberty reference and OpenSTA

_AND_SIGNS  = "&*"
_OR_SIGNS   = "|+"
_NAME_CHARS = frozenset(string.ascii_letters + string.digits + "_")


class _FunctionParser:

    def __init__(self, text: str):
        self.text   = text
        self.tokens = self.tokenize(text)
        self.index  = 0

    def fail(self, position: int, what: str) -> LogicError:
        return LogicError(f"function '{self.text}': {what} at position {position}")

    # tokens as (kind, text, position); kind is "name", "quoted" or the sign
    def tokenize(self, text: str) -> list[tuple[str, str, int]]:
        tokens: list[tuple[str, str, int]] = []
        position = 0
        while position < len(text):
            char = text[position]
            if char.isspace():
                position += 1
            elif char in _NAME_CHARS:
                start = position
                while position < len(text) and text[position] in _NAME_CHARS:
                    position += 1
                tokens.append(("name", text[start:position], start))
            elif char == '"':
                end = text.find('"', position + 1)
                if end < 0:
                    raise self.fail(position, "unterminated quoted name")
                if end == position + 1:
                    raise self.fail(position, "empty quoted name")
                tokens.append(("quoted", text[position + 1:end], position))
                position = end + 1
            elif char in "!'&*|+^()":
                tokens.append((char, char, position))
                position += 1
            else:
                raise self.fail(position, f"unexpected character '{char}'")
        tokens.append(("end", "", len(text)))
        return tokens

    def peek(self) -> tuple[str, str, int]:
        return self.tokens[self.index]

    def take(self) -> tuple[str, str, int]:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def parse(self) -> Expression:
        if self.peek()[0] == "end":
            raise self.fail(0, "empty function")
        expression = self.or_level()
        kind, value, position = self.peek()
        if kind != "end":
            raise self.fail(position, f"unexpected '{value}'")
        return expression

    def or_level(self) -> Expression:
        operands = [self.and_level()]
        while self.peek()[0] in _OR_SIGNS:
            self.take()
            operands.append(self.and_level())
        return operands[0] if len(operands) == 1 else Expression("|", tuple(operands))

    def and_level(self) -> Expression:
        operands = [self.xor_level()]
        while True:
            kind = self.peek()[0]
            if kind in _AND_SIGNS:
                self.take()
            elif kind not in ("name", "quoted", "(", "!"):
                break
            # an operand right after an operand is an implied AND
            operands.append(self.xor_level())
        return operands[0] if len(operands) == 1 else Expression("&", tuple(operands))

    def xor_level(self) -> Expression:
        expression = self.unary()
        while self.peek()[0] == "^":
            self.take()
            expression = Expression("^", (expression, self.unary()))
        return expression

    def unary(self) -> Expression:
        if self.peek()[0] == "!":
            self.take()
            return Expression("!", (self.unary(),))

        expression = self.primary()
        while self.peek()[0] == "'":
            self.take()
            expression = Expression("!", (expression,))
        return expression

    def primary(self) -> Expression:
        kind, value, position = self.take()
        if kind == "(":
            expression = self.or_level()
            closing = self.take()
            if closing[0] != ")":
                raise self.fail(closing[2], "missing ')' for the '(' at position "
                                            f"{position}")
            return expression
        if kind == "quoted":
            return _variable(value)
        if kind == "name":
            if value in ("0", "1"):
                return _constant(value == "1")
            if value[0].isdigit():
                raise self.fail(position, f"'{value}' is neither a constant nor a name")
            return _variable(value)
        if kind == "end":
            raise self.fail(position, "operand expected at end of text")
        raise self.fail(position, f"operand expected, found '{value}'")


def parse_function(text: str) -> Expression:
    """Parse a Liberty function string such as "!(A1&A2 | B1)"."""
    return _FunctionParser(text).parse()


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    levels: tuple[tuple[str, int], ...]

    def __post_init__(self) -> None:
        levels = tuple(sorted((name, int(level)) for name, level in self.levels))
        if any(level not in (0, 1) for _, level in levels):
            raise LogicError(f"side state {levels} holds a level other than 0 or 1")
        object.__setattr__(self, "levels", levels)

    def as_dict(self) -> dict[str, int]:
        return dict(self.levels)

    def when(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.levels)

    def label(self) -> str:
        if not self.levels:
            return "-"
        return " ".join(f"{name}={level}" for name, level in self.levels)


@dataclass(frozen=True)
class Sensitisation:
    state: SideState
    sense: str


# ----------------------------------------------------------------------------
# Sensitisation
# ----------------------------------------------------------------------------

def sensitising_states(function: Expression, inputs: Sequence[str],
                       pin: str) -> list[Sensitisation]:
    """Side-input states under which pin controls the output."""
    inputs = list(inputs)
    if len(set(inputs)) != len(inputs):
        raise LogicError(f"inputs {inputs} name a pin twice")
    if pin not in inputs:
        raise LogicError(f"pin {pin} is not one of the inputs {inputs}")
    unknown = [name for name in function.variables if name not in inputs]
    if unknown:
        raise LogicError(f"function {function} uses {', '.join(unknown)}, "
                         f"not among the inputs {inputs}")

    others = [name for name in inputs if name != pin]
    found: list[Sensitisation] = []
    for assignment in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, assignment))
        low    = function.evaluate({**levels, pin: 0})
        high   = function.evaluate({**levels, pin: 1})
        if low != high:
            state = SideState(tuple(levels.items()))
            found.append(Sensitisation(state, POSITIVE if high else NEGATIVE))
    return found


def arc_sense(sensitisations: Sequence[Sensitisation]) -> str:
    """Timing sense of an arc over all its sensitising states."""
    if not sensitisations:
        raise LogicError("no sensitising state, so the arc has no sense")
    senses = {item.sense for item in sensitisations}
    if senses == {POSITIVE}:
        return POSITIVE
    if senses == {NEGATIVE}:
        return NEGATIVE
    return NON_UNATE


# ----------------------------------------------------------------------------
# Sum of products
# ----------------------------------------------------------------------------

def sum_of_products(states: Sequence[SideState]) -> str:
    """Fewest products of literals that hold exactly in the given side states.

    Every state names the same pins. Prime implicants are found by merging
    cubes that differ in one pin, and the smallest set of them that covers
    every state is found by trying sets in order of size.
    """
    if not states:
        raise LogicError("no side state to write as a sum of products")
    names = [name for name, _ in states[0].levels]
    if any([name for name, _ in state.levels] != names for state in states):
        raise LogicError("side states name other pins")
    if not names:
        raise LogicError("a side state without pins has no product")

    # cubes hold 0, 1 or None (either) per pin
    minterms = {tuple(level for _, level in state.levels) for state in states}
    cubes, primes = set(minterms), set()
    while cubes:
        merged, used = set(), set()
        for first, second in itertools.combinations(sorted(cubes, key=repr), 2):
            differ = [position for position in range(len(names)) if first[position] != second[position]]
            if len(differ) == 1 and None not in (first[differ[0]], second[differ[0]]):
                cube = list(first)
                cube[differ[0]] = None
                merged.add(tuple(cube))
                used.update((first, second))
        primes |= cubes - used
        cubes = merged

    def covers(cube, minterm) -> bool:
        return all(level is None or level == value for level, value in zip(cube, minterm))

    ordered = sorted(primes, key=lambda cube: (-sum(level is None for level in cube), repr(cube)))
    for size in range(1, len(ordered) + 1):
        for chosen in itertools.combinations(ordered, size):
            if all(any(covers(cube, minterm) for cube in chosen) for minterm in minterms):
                products = ["&".join(name if level else f"!{name}" for name, level in zip(names, cube)
                                     if level is not None) or "1" for cube in chosen]
                return " | ".join(f"({product})" if len(chosen) > 1 else product for product in products)
    raise LogicError("no cover of the side states")
