#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# logic.py    cocotb bench of ambl_core on Icarus
# ---------------------------------------------------------------------------------------------
import copy
import os
import re
import resource
import shutil
import sys
import tempfile
import time
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTS = ROOT / "tests" / "logic"
TEST_MODULE = "core_tests"
TOPLEVEL = "ambl_core"
RUNS = Path(tempfile.gettempdir()) / "ambl" / "logic"
# Cases run in two simulator processes at once, so that a 3.5-minute bench takes half the wall time.
# signoff gives the bench one core in the rows and two in a fault, and never more.
JOBS = 2

# package first, leaves before their parents
SOURCES = [
    "ambl_pkg.sv", "sync2.sv", "rst_sync.sv", "prbs7_gen.sv", "prbs7_chk.sv",
    "word_align.sv", "rx_monitor.sv", "meas_req.sv", "zq_cal.sv", "eye_train.sv",
    "seq.sv", "regs.sv", "ambl_core.sv",
]


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------------------------
# Results
# ---------------------------------------------------------------------------------------------
def parse_results(path):
    """(name, passed) for every testcase of a JUnit results file; skipped counts as failed."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as exc:
        raise BenchError(f"garbled results file {path}: {exc}") from exc
    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"testcase without a name in {path}")
        bad = any(child.tag in ("failure", "error", "skipped") for child in case)
        cases.append((name, not bad))
    if not cases:
        raise BenchError(f"no testcase in {path}")
    return cases


def declared_tests(module_path):
    """Names of the cocotb tests that the module declares."""
    text = Path(module_path).read_text()
    return re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)", text)


# ---------------------------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------------------------
def run_folder():
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    RUNS.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix="logic_", dir=RUNS))


def shares(names, jobs=JOBS):
    """The cases dealt in turn to each simulator process, which balances the long training cases."""
    return [names[k::jobs] for k in range(jobs) if names[k::jobs]]


def run(folder, names):
    """Build once, then run each share of the cases in its own simulator process; the results
    files, one a share."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise BenchError(f"cocotb is not installed ({exc}); pip install -r requirements.txt")

    sources = [ROOT / "rtl" / name for name in SOURCES]
    missing = [str(s) for s in sources if not s.is_file()]
    if missing:
        raise BenchError(f"missing sources: {missing}")

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(TESTS) not in sys.path:
        sys.path.insert(0, str(TESTS))
    runner = get_runner("icarus")
    build = folder / "build"
    try:
        runner.build(sources=sources, hdl_toplevel=TOPLEVEL, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except Exception as exc:  # the runner raises on any compiler failure
        raise BenchError(f"build failed ({exc}); see {folder / 'build.log'}") from exc

    def one(k, cases):
        # a copy of the built runner a share: the runner keeps each run's settings on itself
        share = folder / f"share{k}"
        results = share / "results.xml"
        if results.exists():
            results.unlink()
        try:
            copy.copy(runner).test(
                test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build, test_dir=share,
                results_xml=str(results), seed=1, log_file=folder / f"sim{k}.log",
                test_filter=r"\.(" + "|".join(cases) + ")$")
        except Exception as exc:
            # cocotb raises when a test fails too; the results file tells the two apart
            if not results.is_file():
                raise BenchError(f"simulation produced no results ({exc}); "
                                 f"see {folder / f'sim{k}.log'}")
        return results

    parts = shares(names)
    if not parts:
        raise BenchError(f"no cocotb test declared in {TEST_MODULE}.py")
    with ThreadPoolExecutor(len(parts)) as pool:
        return list(pool.map(one, range(len(parts)), parts))


# A missing tool, a failed build, or results that are missing, garbled or short of the declared
# tests exit non-zero: a run that did not happen is never a pass.
def main():
    folder = run_folder()
    start = time.time()
    declared = declared_tests(TESTS / f"{TEST_MODULE}.py")
    try:
        cases = [case for results in run(folder, declared) for case in parse_results(results)]
    except BenchError as exc:
        print(f"logic bench: {exc}", file=sys.stderr)
        return 1

    names = [name for name, _ in cases]
    if sorted(names) != sorted(declared):
        absent = sorted(set(declared) - set(names))
        print(f"logic bench: results do not cover the tests (absent: {absent})", file=sys.stderr)
        return 1

    cases.sort(key=lambda case: declared.index(case[0]))
    for name, passed in cases:
        print(f"{'pass' if passed else 'FAIL'}  {name}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"run folder {folder}; {time.time() - start:.1f} s wall, "
          f"{cpu.ru_utime + cpu.ru_stime:.1f} CPU s in the simulator")
    print(f"failures = {sum(1 for _, passed in cases if not passed)}")
    print(f"tests = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
