import ast
from pathlib import Path

import pytest

from conftest import CASES

TESTS = Path(__file__).resolve().parent
MISSES = CASES / "listed_misses"


def _is_xfail(node):
    target = node.func if isinstance(node, ast.Call) else node
    return isinstance(target, ast.Attribute) and target.attr == "xfail" and (
        isinstance(target.value, ast.Attribute) and target.value.attr == "mark"
        or isinstance(target.value, ast.Name) and target.value.id == "mark")


def unnamed_misses(path):
    """Line and fault of every xfail mark in a test file that is not strict or names no exception.

    A miss that names no exception is also reported as expected when its test crashes.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: test file not found")
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except SyntaxError as error:
        raise SyntaxError(f"{path}: not readable as Python, line {error.lineno}") from None

    called = {id(node.func) for node in ast.walk(tree) if isinstance(node, ast.Call)}
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Call) and _is_xfail(node):
            keywords = {keyword.arg: keyword.value for keyword in node.keywords}
            strict = keywords.get("strict")
            if not (isinstance(strict, ast.Constant) and strict.value is True):
                found.append((node.lineno, "not strict"))
            if "raises" not in keywords:
                found.append((node.lineno, "names no exception"))
        elif isinstance(node, ast.Attribute) and _is_xfail(node) and id(node) not in called:
            found += [(node.lineno, "names no exception"), (node.lineno, "not strict")]
    return sorted(found)


# EVERY TEST FILE

@pytest.mark.parametrize("path", sorted(TESTS.glob("test_*.py")), ids=lambda path: path.name)
def test_every_listed_miss_is_strict_and_names_its_exception(path):
    assert unnamed_misses(path) == []


# CASES

def test_named_misses_pass():
    assert unnamed_misses(MISSES / "named.py") == []


def test_each_unnamed_miss_is_reported():
    assert unnamed_misses(MISSES / "unnamed.py") == [
        (5, "names no exception"), (10, "not strict"), (15, "names no exception"), (20, "names no exception"),
        (20, "not strict")]


def test_missing_or_garbled_file_fails():
    with pytest.raises(FileNotFoundError, match="absent.py: test file not found"):
        unnamed_misses(MISSES / "absent.py")
    with pytest.raises(SyntaxError, match="garbled.py: not readable as Python"):
        unnamed_misses(MISSES / "garbled.py")
