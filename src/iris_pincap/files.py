"""Reading of stored files."""

import copy
import json
import tomllib
from pathlib import Path

# TOML texts parsed in this process, by text
_TOML = {}


def _name(what, path):
    return f"{what} {path}" if what else str(path)


def _text(path, what, error):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{_name(what, path)} can't be read: {problem}") from None


def read_json(path, what, error):
    """Read a JSON file; fail with one line naming the file and the place of a syntax error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{_name(what, path)} is missing")
    try:
        return json.loads(_text(path, what, error))
    except json.JSONDecodeError as problem:
        raise error(f"{_name(what, path)} is not valid JSON at line {problem.lineno}, column {problem.colno}: "
                    f"{problem.msg}") from None


def read_toml(path, what, error):
    """Read a TOML file; fail with one line naming the file and the place of a syntax error."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{_name(what, path)} is missing")
    text = _text(path, what, error)
    # Parse each text once a process, and hand out copies, because a command reads cells.toml for every deck.
    if text in _TOML:
        return copy.deepcopy(_TOML[text])
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        # tomllib gives the place inside its message, as "(at line 3, column 7)", but names no line at the end.
        message = str(problem)
        last = text.count("\n") + (0 if text.endswith("\n") else 1)
        message = message.replace("(at end of document)", f"(at the end of the file, line {last})")
        raise error(f"{_name(what, path)} is not valid TOML: {message}") from None
    _TOML[text] = data
    return copy.deepcopy(data)


def _parser_cause(problem):
    """Say in words what liberty-parser stopped on."""
    from liberty.tokenized import UnexpectedEndOfFile, UnexpectedToken

    if isinstance(problem, UnexpectedEndOfFile) or (isinstance(problem, UnexpectedToken) and problem.actual is None):
        return "the file ends early"
    if isinstance(problem, UnexpectedToken):
        return f"found {problem.actual!r} where {problem.expected} belongs"
    text = str(problem).strip()
    return text.splitlines()[0] if text else type(problem).__name__


def liberty_text(value):
    """Return a parsed Liberty value as plain text, unquoted."""
    return str(getattr(value, "value", value))


def read_liberty(path, what, error):
    """Parse a Liberty file; fail with one line naming the file and, where the parser gives it, the line."""
    from liberty.parser import ExceptionWithLineNum, parse_liberty

    path = Path(path)
    if not path.is_file():
        raise error(f"{_name(what, path)} is missing")
    text = _text(path, what, error)
    try:
        return parse_liberty(text)
    except ExceptionWithLineNum as problem:
        # The parser counts the newlines it has read, so its line is one less than an editor's.
        raise error(f"{_name(what, path)} can't be parsed at line {problem.line_num + 1}: "
                    f"{_parser_cause(problem.e)}") from None
    # Catch the rest broadly, because liberty-parser raises assorted types outside its parsing loop.
    except Exception as problem:
        raise error(f"{_name(what, path)} can't be parsed: {_parser_cause(problem)}") from None
