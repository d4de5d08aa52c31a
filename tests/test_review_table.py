# ---------------------------------------------------------------------------------------------
# test_review_table.py    Tests, files and runs named by the review table
# ---------------------------------------------------------------------------------------------
import ast
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
LITERAL = re.compile(r"``(.+?)``", re.S)
TEST_FILE = re.compile(r"\btests/(test_\w+\.py)(?:::(\w+))?")
BARE_TEST = re.compile(r"^test_\w+$")
PATH = re.compile(r"^(?:[\w.-]+/)+[\w.-]+\.\w+$")
SCRIPT = re.compile(r"\bpython3 ((?:[\w.-]+/)+[\w.-]+\.py)\b")
MODULE = re.compile(r"\bpython3 -m (ambl(?:\.\w+)+)")
TARGET = re.compile(r"^make (\w[\w-]*)")
PENDING = re.compile(r"[Pp]ending\s*\(``([^`]+)``\)")


# ---- reading the table ----

def cells(text):
    """The text of every list-table cell, in order."""
    out = []
    for block in re.split(r"\n\s*\.\. list-table::", text)[1:]:
        body = re.split(r"\n(?=\S)", block, maxsplit=1)[0]
        out += [c.strip() for c in re.split(r"\n\s*(?:\* )?- ", body)[1:]]
    return out


def named_tests(cell):
    """(file, test or None) for each test a cell names; a bare test_ name takes the last file
    named before it in the same cell, or None when there is none."""
    out, last = [], None
    for literal in LITERAL.findall(cell):
        literal = " ".join(literal.split())
        found = TEST_FILE.findall(literal)
        for name, test in found:
            last = name
            out.append((name, test or None))
        if not found and BARE_TEST.match(literal):
            out.append((last, literal))
    return out


def defined_tests(path):
    tree = ast.parse(path.read_text())
    return {n.name for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}


def make_targets():
    text = (ROOT / "Makefile").read_text()
    return set(re.findall(r"^([\w][\w-]*)\s*:(?!=)", text, re.M))


TEXT = REVIEW.read_text()
CELLS = cells(TEXT)
TESTS = sorted({t for c in CELLS for t in named_tests(c)}, key=str)
LITERALS = [" ".join(x.split()) for c in CELLS for x in LITERAL.findall(c)]


# ---- the parser on known text ----

def test_parser_reads_files_tests_and_bare_names():
    cell = ("``tests/test_rx.py::test_a``, ``test_b`` and\n       ``python3 -m pytest\n"
            "       tests/test_lane.py``; ``test_c``")
    assert named_tests(cell) == [("test_rx.py", "test_a"), ("test_rx.py", "test_b"),
                                 ("test_lane.py", None), ("test_lane.py", "test_c")]
    assert named_tests("``test_d`` alone") == [(None, "test_d")]


def test_table_names_tests():
    assert len(CELLS) > 20
    assert len(TESTS) >= 10


# ---- every name resolves ----

@pytest.mark.parametrize("name, test", TESTS, ids=[f"{n}::{t}" if t else str(n) for n, t in TESTS])
def test_named_test_exists(name, test):
    assert name is not None, f"{test} is named with no test file before it in its cell"
    path = ROOT / "tests" / name
    assert path.exists(), f"tests/{name} is named in the review table and does not exist"
    if test:
        assert test in defined_tests(path), f"tests/{name}::{test} does not exist"


def test_named_files_scripts_and_targets_exist():
    targets = make_targets()
    missing = []
    for literal in LITERALS:
        paths = [literal] if PATH.match(literal) else SCRIPT.findall(literal)
        missing += [p for p in paths if not (ROOT / p).exists()]
        for module in MODULE.findall(literal):
            file = ROOT / (module.replace(".", "/") + ".py")
            if not file.exists():
                missing.append(module)
        target = TARGET.match(literal)
        if target and target.group(1) not in targets:
            missing.append(f"make {target.group(1)}")
    assert not missing, f"named in the review table and missing: {', '.join(missing)}"


def test_named_pending_rows_exist():
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("#")}
    named = PENDING.findall(" ".join(TEXT.split()))
    missing = [n for n in named if n not in rows]
    assert not missing, f"pending rows named in the review table and absent: {', '.join(missing)}"
