# ---------------------------------------------------------------------------------------------
# test_review_table.py    Names cited by the review table, checked where they live
# ---------------------------------------------------------------------------------------------
import ast
import functools
import importlib.util
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

import pytest

from ambl import corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"

LITERAL = re.compile(r"``(.+?)``", re.S)
TEST_FILE = re.compile(r"\btests/(test_\w+\.py)(?:::(\w+))?")
BARE_TEST = re.compile(r"^test_\w+$")
IDENTIFIER = re.compile(r"^[a-z]\w*_\w+$")
WORD = re.compile(r"^[a-z][a-z0-9-]*$")
TREE_PATH = re.compile(r"^(?:ambl|benches|doc|rtl|scripts|signoff|sizing|spice|tests)/[\w./-]*$")
PLAIN_PATH = re.compile(r"(?<![\w/$.-])((?:ambl|benches|doc|rtl|scripts|signoff|sizing|spice|tests)"
                        r"/[\w./-]*\w)")
MODULE_NAME = re.compile(r"^ambl(?:\.\w+)+$")
PLAIN_TOKEN = re.compile(r"(?<![\w/.:$-])[a-z][a-z0-9]*(?:_[a-z0-9]+)+\b(?![/.:]\w)")
ROWS = re.compile(r"\brows?\s+((?:\w+(?:,\s*|\s+and\s+))*\w+)")
PENDING_BEFORE = re.compile(r"\b[Pp]ending\W{0,3}$")
LIST_BETWEEN = re.compile(r"^(?:,\s*|\s+and\s+|,\s+and\s+)$")
SENTENCE_END = re.compile(r"\.\s+(?=[A-Z`(])")
OTHER_TOOLS = {"git", "signoff", "bash"}
PLACEHOLDERS = {"C"}

# Cited by the table and absent today: each stays listed until the thing it names is built or
# the table's words change. A listed miss is reported by test_known_misses_are_still_missing
# and does not fail CI.
KNOWN_MISSES = {}


# ---------------------------------------------------------------------------------------------
# where names live
# ---------------------------------------------------------------------------------------------

@functools.cache
def corner_names():
    return set(corners.corners())


@functools.cache
def pytest_functions(name):
    path = ROOT / "tests" / name
    if not path.is_file():
        return None
    tree = ast.parse(path.read_text())
    return {n.name for n in ast.walk(tree) if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}


@functools.cache
def logic_cases():
    """The cases that the logic bench declares and runs, read through its own function."""
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return set(bench.declared_tests(bench.TESTS / f"{bench.TEST_MODULE}.py"))


@functools.cache
def pending_keys():
    rows = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {r.split()[0] for r in rows if r.strip() and not r.lstrip().startswith("#")}


@functools.cache
def limit_rows():
    limits = tomllib.loads((ROOT / "signoff" / "ambl.limits.toml").read_text())
    return {row["name"] for row in limits.get("spec", [])}


@functools.cache
def make_targets():
    text = (ROOT / "Makefile").read_text()
    return set(re.findall(r"^([\w][\w-]*)\s*:(?!=)", text, re.M))


def words_under(folders, suffixes):
    words = set()
    for folder in folders:
        for path in (ROOT / folder).rglob("*"):
            # this file's own wrong names must not count as names of the tree
            if path.is_file() and path.suffix in suffixes and path != pathlib.Path(__file__).resolve():
                words |= set(re.findall(r"\w+", path.read_text(errors="replace")))
    return words


@functools.cache
def design_words():
    """Cell, net and port names of the netlists and the RTL."""
    return words_under(["spice", "rtl"], {".sp", ".sv", ".v"})


@functools.cache
def source_words():
    """Every name of the netlists, the RTL and the Python sources: cells, nets, printed figures."""
    return design_words() | words_under(["ambl", "benches", "tests", "scripts", "sizing"],
                                        {".py", ".sv"})


@functools.cache
def known_names():
    """Names a cell may cite in passing: the sources', rows, pending keys, corners and cases."""
    return source_words() | limit_rows() | pending_keys() | corner_names() | logic_cases()


@functools.cache
def module_names(module):
    """Top-level functions, classes and assignments of an ambl module, or None if it is absent."""
    path = ROOT / (module.replace(".", "/") + ".py")
    if not path.is_file():
        return None
    names = set()
    for node in ast.parse(path.read_text()).body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, ast.Assign):
            names |= {t.id for t in node.targets if isinstance(t, ast.Name)}
    return names


class Interface:
    """What a bench script accepts: its options (each with its metavar, the set of its choices,
    or None for a flag) and the words of its positional arguments (None for free text)."""

    def __init__(self, options, words):
        self.options = options
        self.words = words


def positional_words(tree):
    """Words a script's positional arguments accept: their choices and defaults, and every
    string that the script tests for membership in them ("lin" in a.what)."""
    dests = []
    for node in ast.walk(tree):
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                and node.func.attr == "add_argument" and node.args
                and isinstance(node.args[0], ast.Constant) and not node.args[0].value.startswith("-")):
            dests.append(node)
    if not dests:
        return set()
    words = set()
    for call in dests:
        dest = call.args[0].value
        free = True
        for kw in call.keywords:
            if kw.arg in ("choices", "default") and isinstance(kw.value, (ast.List, ast.Tuple)):
                words |= {e.value for e in kw.value.elts if isinstance(e, ast.Constant)}
                free = free and kw.arg != "choices"
        for node in ast.walk(tree):
            if (isinstance(node, ast.Compare) and isinstance(node.left, ast.Constant)
                    and isinstance(node.ops[0], (ast.In, ast.Eq))
                    and isinstance(node.comparators[0], ast.Attribute)
                    and node.comparators[0].attr == dest):
                words.add(node.left.value)
                free = False
        if free:
            return None
    return words


@functools.cache
def interface(target):
    """The interface of a script path or an ambl module, from its --help and its source."""
    if target.startswith("-m "):
        module = target[3:]
        path = ROOT / (module.replace(".", "/") + ".py")
        command = [sys.executable, "-m", module, "--help"]
    else:
        path = ROOT / target
        command = [sys.executable, str(path), "--help"]
    if not path.is_file():
        return None
    tree = ast.parse(path.read_text())
    # a script with no argument parser takes no options, and its --help would run it
    if "ArgumentParser" not in path.read_text():
        return Interface({}, set())
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    if done.returncode != 0 or "usage:" not in done.stdout:
        raise RuntimeError(f"{' '.join(command[1:])} gave no usage: {done.stderr[-500:]}")
    options = {}
    for line in done.stdout.splitlines():
        m = re.match(r"^\s{2}(-\S.*?)(?:\s{2,}|$)", line)
        if not m:
            continue
        for spec in m.group(1).split(", "):
            parts = spec.split()
            value = parts[1] if len(parts) > 1 else None
            if value and value.startswith("{"):
                value = set(value.strip("{}").split(","))
            options[parts[0]] = value
    return Interface(options, positional_words(tree))


# ---------------------------------------------------------------------------------------------
# reading the table
# ---------------------------------------------------------------------------------------------

def cells(text):
    """The text of every list-table cell, in order."""
    out = []
    for block in re.split(r"\n\s*\.\. list-table::", text)[1:]:
        body = re.split(r"\n(?=\S)", block, maxsplit=1)[0]
        out += [c.strip() for c in re.split(r"\n\s*(?:\* )?- ", body)[1:]]
    return out


def units(text):
    """Table cells and the paragraphs outside the tables, without rst comments."""
    blocks = re.split(r"\n\s*\.\. list-table::", text)
    prose = [blocks[0]]
    for block in blocks[1:]:
        parts = re.split(r"\n(?=\S)", block, maxsplit=1)
        if len(parts) > 1:
            prose.append(parts[1])
    paragraphs = [p.strip() for chunk in prose for p in re.split(r"\n\s*\n", chunk)]
    paragraphs = [p for p in paragraphs if p and not p.startswith("..")]
    return cells(text) + paragraphs


def sentences_naming_the_logic_bench(unit):
    """(start, end) of each sentence of a unit that names the logic bench."""
    masked = LITERAL.sub(lambda m: "``" + m.group(1).replace(".", "_") + "``", unit)
    spans, start = [], 0
    for m in SENTENCE_END.finditer(masked):
        spans.append((start, m.end()))
        start = m.end()
    spans.append((start, len(unit)))
    return [(a, b) for a, b in spans
            if "logic bench" in " ".join(unit[a:b].split()) or "benches/logic.py" in unit[a:b]]


def segments(unit):
    """(is_literal, text, offset) in order: plain text and ``literals``, whitespace joined."""
    out, at = [], 0
    for m in LITERAL.finditer(unit):
        out.append((False, unit[at:m.start()], at))
        out.append((True, " ".join(m.group(1).split()), m.start()))
        at = m.end()
    out.append((False, unit[at:], at))
    return out


# ---------------------------------------------------------------------------------------------
# checking one unit
# ---------------------------------------------------------------------------------------------

class Check:
    def __init__(self):
        self.problems = []
        self.pending = []

    def miss(self, kind, name, why):
        self.problems.append((kind, name, why))

    def test(self, file, name):
        if file is None:
            self.miss("pytest test", name, "no test file named before it in its cell")
            return
        functions = pytest_functions(file)
        if functions is None:
            self.miss("pytest file", f"tests/{file}", "no such file")
        elif name and name not in functions:
            self.miss("pytest test", f"tests/{file}::{name}", "no such test in the file")

    def corner(self, value, where):
        if value not in corner_names() | PLACEHOLDERS:
            self.miss("corner", value, f"not a corner of the limits file ({where})")

    def arguments(self, script, words):
        face = interface(script)
        if face is None:
            self.miss("bench script", script, "no such script")
            return
        k = 0
        while k < len(words):
            word = words[k]
            if word.startswith("-"):
                if word not in face.options:
                    self.miss("bench option", f"{script} {word}", "the script has no such option")
                elif face.options[word] and k + 1 < len(words):
                    k += 1
                    if word == "--corner":
                        self.corner(words[k], f"{script} --corner")
                    elif isinstance(face.options[word], set) and words[k] not in face.options[word]:
                        self.miss("bench option value", f"{script} {word} {words[k]}",
                                  "not one of the option's choices")
            elif face.words is not None and word not in face.words and word not in PLACEHOLDERS:
                self.miss("bench subcommand", f"{script} {word}", "the script takes no such word")
            k += 1

    def make(self, words):
        for word in words:
            if "=" in word:
                name, value = word.split("=", 1)
                if name == "CORNER":
                    self.corner(value, "make CORNER")
            elif word not in make_targets():
                self.miss("make target", f"make {word}", "no such target in the Makefile")

    def path(self, path, kind="file path"):
        if not (ROOT / path.rstrip("/")).exists():
            self.miss(kind, path, "not in the tree")

    def module(self, dotted):
        parts = dotted.split(".")
        for cut in range(len(parts), 1, -1):
            names = module_names(".".join(parts[:cut]))
            if names is None:
                continue
            rest = parts[cut:]
            if rest and rest[0] not in names:
                self.miss("module name", dotted, f"{'.'.join(parts[:cut])} defines no {rest[0]}")
            return
        self.miss("module name", dotted, "no such module")


def check_unit(unit, check):
    logic_spans = sentences_naming_the_logic_bench(unit)

    def in_logic_sentence(offset):
        return any(a <= offset < b for a, b in logic_spans)

    last_file, last_command, was_pending = None, None, False
    for is_literal, text, offset in segments(unit):
        if not is_literal:
            for m in re.finditer(r"(?<![\w/])test_\w+", text):
                check.test(last_file, m.group(0))
            for m in PLAIN_PATH.finditer(text):
                if not re.search(r"[A-Z]", m.group(1)):
                    check.path(m.group(1))
            for m in ROWS.finditer(" ".join(text.split())):
                for row in re.split(r",\s*|\s+and\s+", m.group(1)):
                    if "_" in row and row not in limit_rows():
                        check.miss("row", row, "not a row of the limits file")
            for m in PLAIN_TOKEN.finditer(text):
                token = m.group(0)
                if token.startswith("test_"):
                    continue
                if token in corner_names() | design_words() | limit_rows() | pending_keys():
                    continue
                if in_logic_sentence(offset + m.start()):
                    if token not in logic_cases():
                        check.miss("logic case", token, "not a case of the logic bench")
                elif token not in known_names():
                    check.miss("name", token, "names nothing in the sources, rows or cases")
            flat = re.sub(r"\s+", " ", text)
            pending_next = bool(PENDING_BEFORE.search(flat)) or bool(was_pending
                                                                     and LIST_BETWEEN.match(flat))
            was_pending = False
            continue

        literal = text
        words = literal.split()
        tests = TEST_FILE.findall(literal)
        for name, test in tests:
            last_file = name
            check.test(name, test or None)
        if pending_next or re.fullmatch(r"\w+:\w+:\w+", literal):
            check.pending.append(literal)
            if literal not in pending_keys():
                check.miss("pending key", literal, "not a row of signoff/pending")
            was_pending = True
        elif tests:
            last_command = None
        elif words[0] == "python3":
            try:
                words = shlex.split(literal)
            except ValueError:
                check.miss("command", literal, "unbalanced quotes")
                continue
            if words[1:2] == ["-m"] and len(words) > 2 and words[2] != "pytest":
                last_command = f"-m {words[2]}"
                check.arguments(last_command, words[3:])
            elif words[1:2] == ["-m"]:
                last_command = None
            elif len(words) > 1:
                last_command = words[1]
                check.arguments(last_command, words[2:])
        elif words[0] == "make":
            last_command = "make"
            check.make(words[1:])
        elif words[0] in OTHER_TOOLS:
            last_command = words[0]
            for word in words[1:]:
                if TREE_PATH.match(word):
                    check.path(word)
        elif words[0].startswith("-"):
            if last_command is None:
                check.miss("bench option", literal, "no command named before it in its cell")
            elif last_command == "make" or last_command in OTHER_TOOLS:
                pass
            else:
                check.arguments(last_command, words)
        elif re.fullmatch(r"[A-Z_]+=\S+", literal):
            if last_command != "make":
                check.miss("make variable", literal, "no make command named before it")
            check.make([literal])
        elif BARE_TEST.match(literal):
            check.test(last_file, literal)
        elif TREE_PATH.match(literal):
            check.path(literal)
        elif MODULE_NAME.match(literal):
            check.module(literal)
        elif re.fullmatch(r"\$\w+", literal):
            if literal[1:] not in source_words():
                check.miss("environment variable", literal, "read nowhere in the sources")
        elif re.fullmatch(r"\w+\*", literal):
            if not any(w.startswith(literal[:-1]) for w in source_words()):
                check.miss("name pattern", literal, "matches no name of the sources")
        elif IDENTIFIER.match(literal):
            if in_logic_sentence(offset):
                if literal not in logic_cases():
                    check.miss("logic case", literal, "not a case of the logic bench")
            elif literal not in known_names():
                check.miss("name", literal, "names nothing in the sources, rows or cases")
        elif WORD.match(literal):
            if last_command not in (None, "make") and last_command not in OTHER_TOOLS:
                check.arguments(last_command, [literal])
            elif literal not in known_names():
                check.miss("name", literal, "names nothing in the sources, rows or cases")
        pending_next = False


def check_text(text):
    check = Check()
    for unit in units(text):
        check_unit(unit, check)
    return check


TEXT = REVIEW.read_text()


@functools.cache
def table_check():
    return check_text(TEXT)


def unexpected(check):
    return [p for p in check.problems if p[1] not in KNOWN_MISSES]


# ---------------------------------------------------------------------------------------------
# the reader on known text
# ---------------------------------------------------------------------------------------------

def test_reader_takes_files_tests_and_bare_names_in_order():
    cell = ("``tests/test_rx.py::test_word_is_taken_in_time_order``, ``test_sampler_runs_never_"
            "share_a_folder`` and\n  ``python3 -m pytest\n  tests/test_lane.py``; "
            "``test_truncated_output_fails``")
    check = Check()
    check_unit(cell, check)
    assert check.problems == []
    check = Check()
    check_unit("``test_truncated_output_fails`` alone", check)
    assert check.problems == [("pytest test", "test_truncated_output_fails",
                               "no test file named before it in its cell")]


def test_reader_takes_every_form_of_a_pending_name():
    cell = ("is pending (``dr1_restart``). Pending: ``r10_segment_linearity``. Left 1.79 ps apart: "
            "pending ``r12_middle_gates``; (pending ``ambl:faults:strb_buf_ck_o_stage``) and "
            "pending ``sampler_offset_trim`` and ``model_second_training``.")
    check = Check()
    check_unit(cell, check)
    assert check.pending == ["dr1_restart", "r10_segment_linearity", "r12_middle_gates",
                             "ambl:faults:strb_buf_ck_o_stage", "sampler_offset_trim",
                             "model_second_training"]
    assert check.problems == []


def test_reader_finds_logic_cases_quoted_and_plain_in_the_logic_bench_sentence():
    cell = ("The logic bench's prbs_stuck_low_loses_lock and ``guard_closes_the_window`` "
            "(ck_o 20 ps off). The lane prints seq_shift_bits.")
    check = Check()
    check_unit(cell, check)
    assert check.problems == []
    check = Check()
    check_unit(cell.replace("loses_lock", "lost_lock"), check)
    assert check.problems == [("logic case", "prbs_stuck_low_lost_lock",
                               "not a case of the logic bench")]


def test_table_is_read_whole():
    check = table_check()
    assert len(cells(TEXT)) > 100
    assert len(check.pending) >= 7
    literals = {" ".join(x.split()) for x in LITERAL.findall(TEXT)}
    assert {x for x in literals if x in pending_keys()} <= set(check.pending)


# ---------------------------------------------------------------------------------------------
# every name the table cites
# ---------------------------------------------------------------------------------------------

def test_every_cited_name_lives_where_the_table_says():
    wrong = unexpected(table_check())
    assert not wrong, "named in the review table and not found:\n" + "\n".join(
        f"{kind} {name}: {why}" for kind, name, why in wrong)


def test_known_misses_are_still_missing():
    found = {name for _, name, _ in table_check().problems}
    for name, reason in KNOWN_MISSES.items():
        if name in found:
            print(f"known miss, not failing CI: {name}: {reason}")
    gone = set(KNOWN_MISSES) - found
    assert not gone, f"listed as missing and found now, take them off KNOWN_MISSES: {sorted(gone)}"


# ---------------------------------------------------------------------------------------------
# one wrong name of each kind, on a copy of the table's text
# ---------------------------------------------------------------------------------------------

RENAMES = [
    ("pytest test", "test_word_is_taken_in_time_order``", "test_word_is_taken_in_time_orders``",
     "tests/test_rx.py::test_word_is_taken_in_time_orders"),
    ("pytest test, bare", "``test_draws_come_from_named_seeds_sixteen_a_deck``",
     "``test_draws_come_from_named_seeds_twelve_a_deck``",
     "tests/test_samplerfig.py::test_draws_come_from_named_seeds_twelve_a_deck"),
    ("pytest file", "``tests/test_corners.py``", "``tests/test_corner.py``", "tests/test_corner.py"),
    ("logic case, quoted", "``cko_trim_known_skews``", "``cko_trim_known_skew``",
     "cko_trim_known_skew"),
    ("logic case, plain", "prbs_stuck_high_loses_lock", "prbs_stuck_high_lost_lock",
     "prbs_stuck_high_lost_lock"),
    ("bench script", "python3 benches/blocks/boost.py", "python3 benches/blocks/boosts.py",
     "benches/blocks/boosts.py"),
    ("bench option", "--stop-before-deck", "--stop-ahead-of-deck",
     "benches/lane.py --stop-ahead-of-deck"),
    ("bench option alone", "``--corner ss_cold``", "``--corners ss_cold``",
     "benches/blocks/drv.py --corners"),
    ("bench subcommand alone", "``segsweep``", "``segswept``", "benches/blocks/drv.py segswept"),
    ("bench subcommand", "--n-pd 53 lone``", "--n-pd 53 alone``", "benches/blocks/drv.py alone"),
    ("bench corner", "--corner ss --jobs 1", "--corner sf --jobs 1", "sf"),
    ("bench option value", "--corner ss --jobs 1", "--corner ss --jobs 4",
     "benches/lane.py --jobs 4"),
    ("name in passing", "(model_instant_ps)", "(model_instance_ps)", "model_instance_ps"),
    ("make target", "``make crossed``", "``make crosses``", "make crosses"),
    ("make corner", "CORNER=ss_cold``", "CORNER=ss_warm``", "ss_warm"),
    ("pending key (pending (...))", "(``dr1_restart``)", "(``dr1_restarts``)", "dr1_restarts"),
    ("pending key (Pending:)", "Pending: ``r10_segment_linearity``",
     "Pending: ``r10_linearity``", "r10_linearity"),
    ("pending key (pending ...)", "pending\n       ``r12_middle_gates``",
     "pending\n       ``r12_middle_gate``", "r12_middle_gate"),
    ("pending key of signoff", "``ambl:faults:strb_buf_ck_o_stage``",
     "``ambl:faults:strb_buf_ck_o_trim``", "ambl:faults:strb_buf_ck_o_trim"),
    ("file path", "``spice/junction.sp``", "``spice/junctions.sp``", "spice/junctions.sp"),
    ("plain path", "(doc/notes/drv.md", "(doc/notes/driver.md", "doc/notes/driver.md"),
    ("module name", "``ambl.model.margin_ui``", "``ambl.model.margin_uis``",
     "ambl.model.margin_uis"),
    ("limit row", "rows zq_pull_up", "rows zq_pullup_code", "zq_pullup_code"),
]


@pytest.mark.parametrize("kind, before, after, reported", RENAMES, ids=[r[0] for r in RENAMES])
def test_a_wrong_name_is_reported(kind, before, after, reported):
    assert before in TEXT, f"the table no longer holds {before!r}; choose another name of its kind"
    assert reported not in {name for _, name, _ in table_check().problems}
    renamed = check_text(TEXT.replace(before, after, 1))
    assert reported in {name for _, name, _ in renamed.problems}
