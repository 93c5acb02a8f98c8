# ----------------------------------------------------------------------------
# liberty_reader.py
# Liberty file parser and table reader
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterator

import numpy as np


class LibertyError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

@dataclass
class Group:
    kind:       str
    name:       str                         = ""        # arguments joined by ", "
    arguments:  list[str]                   = field(default_factory=list)
    attributes: dict[str, str]              = field(default_factory=dict)
    complex:    list[tuple[str, list[str]]] = field(default_factory=list)
    groups:     list[Group]                 = field(default_factory=list)
    source:     str                         = "<text>"
    line:       int                         = 0

    def find(self, kind: str, name: str | None = None) -> list[Group]:
        """Direct subgroups of the given kind, optionally with the given name."""
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.name == name)]

    def get(self, kind: str, name: str) -> Group:
        """The one direct subgroup of this kind and name."""
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.source}:{self.line}: {self.kind} "
                               f"'{self.name}' has {len(found)} {kind} groups "
                               f"named '{name}', expected one")
        return found[0]

    def complex_values(self, key: str) -> list[list[str]]:
        """Argument lists of every complex attribute named key, in file order."""
        return [list(arguments) for name, arguments in self.complex if name == key]


# ----------------------------------------------------------------------------
# Tokenizer
# ----------------------------------------------------------------------------

# token kinds
_STRING = 1
_PUNCT  = 2
_WORD   = 3
_BAD    = 4
_END    = 5

_TOKEN = re.compile(r"""
    (?: \s+                                # blanks
      | /\*.*?\*/                          # block comment
      | //[^\n]*                           # line comment
      | \\[ \t]*\r?\n                      # line continuation
    )*
    (?: ( " (?: [^"\\\n] | \\\r\n | \\. )* " )
      | ( [{}():;,] )
      | ( (?: [^\s{}():;,"\\/\[\]] | /(?![/*]) | \[ [^\s\[\]{}();,"]* \] )+ )
      | ( /\* | " | \\ | \[ | \] )
      | ( \Z )
    )
""", re.VERBOSE | re.DOTALL)

_ESCAPE = re.compile(r"\\(\r\n|.)", re.DOTALL)

_BAD_TOKEN = {
    "/*": "unterminated comment",
    '"':  "unterminated string",
    "\\": "stray backslash",
    "[":  "unbalanced '['",
    "]":  "unbalanced ']'",
}


def _unescape(body: str) -> str:
    # A backslash before a line end continues the string; other escapes
    # stand for the character itself.
    return _ESCAPE.sub(lambda m: "" if m.group(1) in ("\n", "\r\n") else m.group(1), body)


def _tokens(text: str, start: int) -> Iterator[tuple[int, str, int]]:
    """Yield (kind, text, offset); strings come back unquoted."""
    for match in _TOKEN.finditer(text, start):
        kind = match.lastindex
        if kind == _STRING:
            body = match.group(_STRING)[1:-1]
            yield _STRING, (_unescape(body) if "\\" in body else body), match.start(_STRING)
        elif kind == _END:
            yield _END, "", match.start(_END)
            return
        else:
            yield kind, match.group(kind), match.start(kind)


# ----------------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------------

class _Parser:
    """Recursive descent over the token stream, one group at a time."""

    def __init__(self, text: str, source: str, start: int = 0, first_line: int = 1):
        self.text       = text
        self.source     = source
        self.stream     = _tokens(text, start)
        self.base       = start
        self.first_line = first_line
        self.line_pos   = start
        self.line       = first_line
        self.offset     = start

    # line numbers
    def line_at(self, offset: int) -> int:
        if offset < self.line_pos:
            return self.first_line + self.text.count("\n", self.base, offset)
        self.line    += self.text.count("\n", self.line_pos, offset)
        self.line_pos = offset
        return self.line

    def fail(self, offset: int, what: str) -> LibertyError:
        return LibertyError(f"{self.source}:{self.line_at(offset)}: {what}")

    # token access
    def next(self) -> tuple[int, str, int]:
        token = next(self.stream)
        self.offset = token[2]
        if token[0] == _BAD:
            raise self.fail(token[2], _BAD_TOKEN[token[1]])
        return token

    def describe(self, token: tuple[int, str, int]) -> str:
        kind, value, _ = token
        if kind == _END:
            return "end of file"
        if kind == _STRING:
            return f'string "{value}"'
        return f"'{value}'"

    def expect(self, punct: str, after: str) -> tuple[int, str, int]:
        token = self.next()
        if token[0] != _PUNCT or token[1] != punct:
            raise self.fail(token[2], f"expected '{punct}' {after}, "
                                      f"found {self.describe(token)}")
        return token

    # argument list after '('
    def arguments(self, owner: str) -> list[str]:
        values: list[str] = []
        token = self.next()
        if token[0] == _PUNCT and token[1] == ")":
            return values

        while True:
            kind, value, offset = token
            if kind not in (_STRING, _WORD):
                raise self.fail(offset, f"expected an argument of {owner}, "
                                        f"found {self.describe(token)}")
            values.append(value.strip())

            token = self.next()
            if token[0] == _PUNCT and token[1] == ")":
                return values
            if token[0] != _PUNCT or token[1] != ",":
                raise self.fail(token[2], f"expected ',' or ')' in arguments of "
                                          f"{owner}, found {self.describe(token)}")
            token = self.next()

    # kind, arguments and offset of a group; the stream is left after its '{'
    def head(self) -> tuple[str, list[str], int]:
        kind, value, offset = self.next()
        if kind != _WORD:
            raise self.fail(offset, f"expected a group, found "
                                    f"{self.describe((kind, value, offset))}")
        self.expect("(", f"after group name {value}")
        arguments = self.arguments(value)
        self.expect("{", f"to open group {value}")
        return value, arguments, offset

    # group contents; the stream stands just after its '{'
    def body(self, kind: str, offset: int, arguments: list[str],
             stop_at_cell: bool = False) -> Group:
        group = Group(kind=kind, name=", ".join(arguments), arguments=arguments,
                      source=self.source, line=self.line_at(offset))

        while True:
            token = self.next()
            token_kind, key, offset = token
            if token_kind == _PUNCT and key == "}":
                return group
            if token_kind == _END:
                raise self.fail(offset, _unclosed(group.kind, group.name, group.line))
            if token_kind != _WORD:
                raise self.fail(offset, f"expected an attribute or group in "
                                        f"{group.kind}, found {self.describe(token)}")

            token = self.next()
            if token[0] == _PUNCT and token[1] == ":":
                # simple attribute
                value = self.next()
                if value[0] not in (_STRING, _WORD):
                    raise self.fail(value[2], f"expected a value for {key}, "
                                              f"found {self.describe(value)}")
                end = self.next()
                if end[0] != _PUNCT or end[1] != ";":
                    raise self.fail(end[2], f"expected ';' after attribute {key}, "
                                            f"found {self.describe(end)}")
                # Some kit files repeat an attribute; only a repeat that
                # changes the value is refused, since either choice would be a guess.
                value_text = value[1].strip()
                if group.attributes.get(key, value_text) != value_text:
                    raise self.fail(offset, f"attribute {key} of {group.kind} "
                                            f"'{group.name}' given twice with "
                                            f"different values")
                group.attributes[key] = value_text

            elif token[0] == _PUNCT and token[1] == "(":
                if stop_at_cell and key == "cell":
                    self.stopped_at_cell = True
                    return group

                # complex attribute or subgroup
                arguments = self.arguments(key)
                end = self.next()
                if end[0] == _PUNCT and end[1] == ";":
                    group.complex.append((key, arguments))
                elif end[0] == _PUNCT and end[1] == "{":
                    group.groups.append(self.body(key, offset, arguments))
                else:
                    raise self.fail(end[2], f"expected ';' or '{{' after {key}(...), "
                                            f"found {self.describe(end)}")

            else:
                raise self.fail(token[2], f"expected ':' or '(' after {key}, "
                                          f"found {self.describe(token)}")

    # the top group of a file or fragment
    def top(self, stop_at_cell: bool = False) -> Group:
        kind, arguments, offset = self.head()
        return self.body(kind, offset, arguments, stop_at_cell)

    def end(self) -> None:
        token = self.next()
        if token[0] != _END:
            raise self.fail(token[2], f"unexpected {self.describe(token)} "
                                      f"after the top group")


def _unclosed(kind: str, name: str, line: int) -> str:
    return f"unclosed {kind} group '{name}' (opened at line {line}) at end of file"


def _line(text: str, offset: int) -> int:
    return text.count("\n", 0, offset) + 1


# ----------------------------------------------------------------------------
# Skim
# ----------------------------------------------------------------------------

_STRING_TEXT  = r'" [^"\\\n]*+ (?: \\(?:\r\n|.) [^"\\\n]*+ )*+ "'
_COMMENT_TEXT = r"/\*.*?\*/ | //[^\n]*+"

# Code, strings and comments up to the next brace are matched in one step,
# so only the braces come back to Python and a kit file skims in a fraction
# of a second.
_BRACE_RUN = re.compile(r'(?: [^"/{}]++ | ' + _STRING_TEXT + " | " + _COMMENT_TEXT + r" | /(?![*/]) )*+"
                        r'( [{}] | /\* | " | \Z )', re.VERBOSE | re.DOTALL)
_SKIPPED   = re.compile(_STRING_TEXT + " | " + _COMMENT_TEXT, re.VERBOSE | re.DOTALL)


def _in_code(text: str, start: int, mark: int) -> bool:
    """Whether mark lies outside comments and strings; start must lie in code."""
    for skipped in _SKIPPED.finditer(text, start):
        if skipped.end() > mark:
            return skipped.start() > mark
    return True


def _skim(text: str, source: str, start: int, top: tuple[str, str, int],
          marks: list[int]) -> list[int]:
    """Follow the top group from start, inside its body, to its closing brace.

    Returns the marks that lie in code rather than in a comment or string.
    Marks ahead of start are outside the body and are dropped.
    """
    marks  = sorted(mark for mark in marks if mark >= start)
    kept   = []
    opened = []

    for match in _BRACE_RUN.finditer(text, start):
        while marks and marks[0] < match.start(1):
            mark = marks.pop(0)
            if _in_code(text, match.start(), mark):
                kept.append(mark)

        ending = match.group(1)
        if ending == "{":
            opened.append(match.start(1))
        elif ending == "}" and opened:
            opened.pop()
        elif ending == "}":
            _Parser(text, source, match.end(), _line(text, match.end())).end()
            return kept
        elif ending:
            raise LibertyError(f"{source}:{_line(text, match.start(1))}: {_BAD_TOKEN[ending]}")

    end = _line(text, len(text))
    if opened:
        raise LibertyError(f"{source}:{end}: unclosed group (opened at line "
                           f"{_line(text, opened[-1])}) at end of file")
    raise LibertyError(f"{source}:{end}: {_unclosed(*top)}")


# ----------------------------------------------------------------------------
# Entry points
# ----------------------------------------------------------------------------

def parse_liberty(text: str, source: str = "<text>") -> Group:
    """Parse a whole Liberty file; exactly one top group is allowed."""
    parser = _Parser(text, source)
    library = parser.top()
    parser.end()
    return library


def read_liberty(path) -> Group:
    """The library group of a Liberty file; an unreadable file is a LibertyError too."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    return parse_liberty(text, str(path))


def parse_liberty_header(text: str, source: str = "<text>") -> Group:
    """Parse the library group up to, not including, its first cell group.

    The cells are skimmed rather than parsed, which still refuses a file
    whose library group is never closed.
    """
    parser = _Parser(text, source)
    parser.stopped_at_cell = False
    library = parser.top(stop_at_cell=True)

    # a library closed before its first cell must end the file
    if not parser.stopped_at_cell:
        parser.end()
    else:
        _skim(text, source, parser.offset, (library.kind, library.name, library.line), [])
    return library


def _find_cell(text: str, pattern: re.Pattern[str], start: int) -> re.Match[str] | None:
    # Search for the literal start and test the boundary by hand; a
    # lookbehind in the pattern makes the search several times slower.
    found = pattern.search(text, start)
    while found is not None and found.start() > 0 and (
            text[found.start() - 1].isalnum() or text[found.start() - 1] in "_."):
        found = pattern.search(text, found.start() + 1)
    return found


def extract_cell(text: str, cell_name: str, source: str = "<text>") -> Group:
    """Find one cell group by text search and parse only that group.

    A match inside a comment or string is no cell, and the skim that tells
    them apart also refuses a file whose library group is never closed.
    """
    pattern = re.compile(r'cell\s*\(\s*"?' + re.escape(cell_name) + r'"?\s*\)')
    opening = _Parser(text, source)
    kind, arguments, offset = opening.head()
    top = (kind, ", ".join(arguments), _line(text, offset))

    # every match, then those in code
    starts = []
    found = _find_cell(text, pattern, 0)
    while found is not None:
        starts.append(found.start())
        found = _find_cell(text, pattern, found.end())
    starts = _skim(text, source, opening.offset + 1, top, starts)
    if not starts:
        raise LibertyError(f"{source}: cell {cell_name} not found")

    parser = _Parser(text, source, starts[0], _line(text, starts[0]))
    cell = parser.top()
    if cell.kind != "cell" or cell.name != cell_name:
        raise LibertyError(f"{source}:{cell.line}: found {cell.kind} "
                           f"'{cell.name}' where cell {cell_name} was expected")

    # A second definition would make the choice a guess, so refuse it.
    if len(starts) > 1:
        raise LibertyError(f"{source}:{_line(text, starts[1])}: cell {cell_name} "
                           f"defined twice, first at line {cell.line}")
    return cell


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def _numbers(group: Group, key: str, arguments: list[str]) -> list[float]:
    numbers: list[float] = []
    for argument in arguments:
        for item in argument.split(","):
            item = item.strip()
            try:
                number = float(item)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise LibertyError(f"{group.source}:{group.line}: {key} of "
                                   f"{group.kind} holds '{item}', not a number")
            numbers.append(number)
    return numbers


def _index(group: Group, key: str, template: Group | None) -> np.ndarray | None:
    for owner in (group, template):
        if owner is None:
            continue
        found = owner.complex_values(key)
        if len(found) > 1:
            raise LibertyError(f"{owner.source}:{owner.line}: {owner.kind} "
                               f"'{owner.name}' gives {key} {len(found)} times")
        if found:
            return np.array(_numbers(owner, key, found[0]), dtype=float)
    return None


def table_values(group: Group, template: Group | None = None
                 ) -> tuple[np.ndarray, np.ndarray | None, np.ndarray]:
    """Indices and values of a one- or two-dimensional table group.

    Indices missing from the group are taken from the template group
    (an lu_table_template or similar) when one is given.
    """
    where = f"{group.source}:{group.line}: {group.kind} '{group.name}'"

    index_1 = _index(group, "index_1", template)
    index_2 = _index(group, "index_2", template)
    if index_1 is None:
        raise LibertyError(f"{where} has no index_1")
    if _index(group, "index_3", template) is not None:
        raise LibertyError(f"{where} has an index_3; only 1-D and 2-D tables are read")

    rows = group.complex_values("values")
    if len(rows) != 1:
        raise LibertyError(f"{where} gives values {len(rows)} times, expected once")
    values = [_numbers(group, "values", [row]) for row in rows[0]]

    # shape check
    if index_2 is None:
        if len(values) != 1 or len(values[0]) != len(index_1):
            shape = "x".join(str(len(row)) for row in values)
            raise LibertyError(f"{where}: values have row lengths {shape}, "
                               f"expected one row of {len(index_1)}")
        return index_1, None, np.array(values[0], dtype=float)

    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        lengths = ", ".join(str(len(row)) for row in values)
        raise LibertyError(f"{where}: values have {len(values)} rows of lengths "
                           f"{lengths}, expected {len(index_1)} rows of {len(index_2)}")
    return index_1, index_2, np.array(values, dtype=float)
