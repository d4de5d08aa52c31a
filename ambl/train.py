# ---------------------------------------------------------------------------------------------
# train.py    Calibration and eye training of the logic on a link
# ---------------------------------------------------------------------------------------------
import argparse
import importlib
import importlib.util
import json
import math
import numbers
import resource
import shutil
import sys
import tempfile
import time
import traceback
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Event, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[1]
TOPLEVEL = "ambl_core"
TEST_MODULE = "ambl.train_cocotb"
REQUEST_ENV = "AMBL_TRAIN_REQUEST"
RESULTS_NAME = "train.json"
RUNS = Path(tempfile.gettempdir()) / "ambl" / "train"

# ---------------------------------------------------------------------------------------------
# Constants of rtl/ambl_pkg.sv
# ---------------------------------------------------------------------------------------------
PERIOD_PS = 1250

REG = {
    "CTRL": 0x00, "STATUS": 0x01, "ERR_CODE": 0x02, "PU_CODE": 0x03, "PD_CODE": 0x04,
    "VREF_NULL": 0x05, "VREF_CODE": 0x06, "DLY_CODE": 0x07, "SHIFT": 0x08,
    "DLY_WINDOW": 0x0A, "VREF_WINDOW": 0x0B, "ERR_WORDS": 0x0C, "CKO_TRIM": 0x0E,
    "CKO_EDGES": 0x0F, "DLY_COARSE": 0x10, "GUARD": 0x11,
}
REG_OK = 0
STATUS_LOCK = 0x20

CTRL_START, CTRL_CAL, CTRL_DLY, CTRL_VREF, CTRL_ALIGN = 1, 2, 4, 8, 16
CTRL = {"all": CTRL_CAL | CTRL_DLY | CTRL_VREF | CTRL_ALIGN, "cal": CTRL_CAL}

ERR_NAMES = [
    "NONE", "ZQ_NULL", "ZQ_PULL_UP", "ZQ_PULL_DOWN", "DLY_WINDOW", "VREF_WINDOW",
    "ALIGN_MARKER", "RCK_TIMEOUT", "CAL_TIMEOUT", "DLY_TIMEOUT", "VREF_TIMEOUT",
    "ALIGN_TIMEOUT", "MISSION_TIMEOUT", "ABORT_TIMEOUT", "CKO_RANGE", "GUARD_WINDOW",
]
# errors that a link can cause by its own figures; the time-outs mean the bring-up broke down
LINK_ERRORS = {"ZQ_NULL", "ZQ_PULL_UP", "ZQ_PULL_DOWN", "DLY_WINDOW", "VREF_WINDOW",
               "ALIGN_MARKER", "CKO_RANGE", "GUARD_WINDOW"}

STATES = ["IDLE", "RESET", "RCK_WAIT", "CAL", "DLY_TRAIN", "VREF_TRAIN", "ALIGN", "MISSION",
          "ABORT", "ERROR"]

# eye_train's phases and the trace's name for each; ck_e's checker is pass bit 1, ck_o's bit 0
PHASES = ["dly", "height", "guard", "guard", "cko", "cko", "vref"]
LEVEL_PHASES = {"guard", "cko"}
CK_E, CK_O = 1, 0

# Bounds in clk800 cycles, above the sum of seq's own time-outs (114 848 for a whole bring-up,
# 8256 for calibration), so that seq reports a stall before the harness does.
LIMIT_CYCLES = {"all": 118000, "cal": 9000}
MISSION_COUNTS = 3
MISSION_LIMIT_CYCLES = 3 * 256

CODE_MAX = {"vref_null": 63, "pu_code": 63, "pd_code": 63, "dly_code": 127, "vref_code": 63,
            "shift": 15, "dly_first": 127, "dly_last": 127, "dly_first_coarse": 127,
            "dly_last_coarse": 127, "vref_first": 63, "vref_last": 63, "vref_coarse": 63,
            "guard": 15, "cko_trim": 63, "cko_first": 63, "cko_last": 63}
TIMES = ("cal_us", "train_us", "align_us")


class TrainError(Exception):
    """A bring-up that did not run to its end or ended in an error; result holds what was read."""

    def __init__(self, message, result=None):
        super().__init__(message)
        self.result = result


# ---------------------------------------------------------------------------------------------
# Link objects
# ---------------------------------------------------------------------------------------------
def resolve_factory(name):
    """The callable named "module:function"."""
    module_name, sep, function_name = str(name).partition(":")
    if not sep or not module_name or not function_name:
        raise TrainError(f"factory '{name}' is not of the form module:function")
    try:
        module = importlib.import_module(module_name)
    except Exception as exc:
        raise TrainError(f"factory module '{module_name}' does not import ({exc})") from exc
    factory = getattr(module, function_name, None)
    if not callable(factory):
        raise TrainError(f"factory '{name}' is not a callable of {module_name}")
    return factory


def _bit(value):
    if isinstance(value, bool) or (isinstance(value, numbers.Integral) and value in (0, 1)):
        return int(value)
    raise TrainError(f"decision() returned {value!r}, not 0 or 1")


def _word(value):
    if isinstance(value, numbers.Integral) and not isinstance(value, bool) \
            and 0 <= value <= 0xFFFF:
        return int(value)
    raise TrainError(f"word() returned {value!r}, not a 16-bit word")


# ---------------------------------------------------------------------------------------------
# cocotb side
# ---------------------------------------------------------------------------------------------
class Link:
    """ambl_core between its clocks and a link object: the comparator decision on each clk800
    falling edge while the replica is on, the received word on each rck rising edge."""

    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        phase = getattr(link, "rck_phase_ps", None)
        if not isinstance(phase, numbers.Real) or not 0 <= phase <= PERIOD_PS:
            raise TrainError(f"rck_phase_ps is {phase!r}, not within 0 to {PERIOD_PS}")
        self.rck_phase_ps = int(round(phase)) % PERIOD_PS
        self.states = []
        self.trace = []
        self.fault = None
        self.faulted = Event()

    def _fail(self, exc):
        if self.fault is None:
            self.fault = f"{type(exc).__name__}: {exc}"
            self.faulted.set()

    async def start(self):
        dut = self.dut
        dut.rst_ni.value = 0
        for name in ("reg_addr_i", "reg_wdata_i", "reg_write_i", "reg_read_i", "cmp_i",
                     "rx_word_i"):
            getattr(dut, name).value = 0
        Clock(dut.clk800_i, PERIOD_PS, unit="ps", impl="gpi").start()
        if self.rck_phase_ps:
            await Timer(self.rck_phase_ps, unit="ps")
        Clock(dut.rck_i, PERIOD_PS, unit="ps", impl="gpi").start()
        for _ in range(4):
            await FallingEdge(dut.clk800_i)
        for task in (self._receive, self._compare, self._watch_state, self._watch_measure):
            cocotb.start_soon(task())
        dut.rst_ni.value = 1
        for _ in range(4):
            await FallingEdge(dut.clk800_i)

    # link object calls
    async def _receive(self):
        dut = self.dut
        rck, rx_word = dut.rck_i, dut.rx_word_i
        codes = (dut.tx_word_o, dut.dly_code_o, dut.vref_code_o, dut.cko_trim_o)
        try:
            while True:
                await RisingEdge(rck)
                rx_word.value = _word(self.link.word(*(int(h.value) for h in codes)))
        except Exception as exc:
            self._fail(exc)

    # The replica is off for most of a run, so the task sleeps on cal_en_o instead of waking
    # on every cycle; a decision still comes on every falling edge while it is on.
    async def _compare(self):
        dut = self.dut
        try:
            while True:
                if not int(dut.cal_en_o.value):
                    dut.cmp_i.value = 0
                    await RisingEdge(dut.cal_en_o)
                await FallingEdge(dut.clk800_i)
                if int(dut.cal_en_o.value):
                    dut.cmp_i.value = _bit(self.link.decision(
                        int(dut.sel_mid_o.value), int(dut.sel_pd_o.value),
                        int(dut.pu_code_o.value), int(dut.pd_code_o.value),
                        int(dut.vref_code_o.value)))
        except Exception as exc:
            self._fail(exc)

    # recorders
    async def _watch_state(self):
        dut = self.dut
        self.states.append((get_sim_time(unit="ps"), int(dut.u_seq.state_q.value)))
        while True:
            await dut.u_seq.state_q.value_change
            self.states.append((get_sim_time(unit="ps"), int(dut.u_seq.state_q.value)))

    # One entry a measurement of training: the coarse delay sweep on ck_e's checker, the height
    # sweep on both, the guarded sweep's delay code on ck_e's and a ck_o trim code on ck_o's,
    # each paired with the vref code of its guard level, and the last vref sweep on both.
    async def _watch_measure(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.u_meas_req.done_o)
            if int(dut.u_seq.state_q.value) not in (STATES.index("DLY_TRAIN"),
                                                    STATES.index("VREF_TRAIN")):
                continue
            index = int(dut.u_eye_train.phase_q.value)
            if index >= len(PHASES):
                continue
            phase = PHASES[index]
            passed = [bool(int(dut.u_meas_req.pass_o.value) >> k & 1) for k in (0, 1)]
            vref = int(dut.vref_code_o.value)
            if phase == "dly":
                code, ok = int(dut.dly_code_o.value), passed[CK_E]
            elif phase == "height":
                code, ok = vref, passed[CK_E] and passed[CK_O]
            elif phase == "guard":
                code, ok = [int(dut.dly_code_o.value), vref], passed[CK_E]
            elif phase == "cko":
                code, ok = [int(dut.cko_trim_o.value), vref], passed[CK_O]
            else:
                code, ok = vref, passed[CK_E] and passed[CK_O]
            self.trace.append((phase, code, ok, get_sim_time(unit="ps") / 1e6))

    # register port
    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk800_i)
        dut.reg_addr_i.value = REG[name]
        dut.reg_wdata_i.value = value
        dut.reg_write_i.value = 1
        await FallingEdge(dut.clk800_i)
        dut.reg_write_i.value = 0
        if int(dut.reg_error_o.value) != REG_OK:
            raise TrainError(f"write of {name} gave register error {int(dut.reg_error_o.value)}")

    async def value(self, name):
        dut = self.dut
        await FallingEdge(dut.clk800_i)
        dut.reg_addr_i.value = REG[name]
        dut.reg_read_i.value = 1
        await FallingEdge(dut.clk800_i)
        dut.reg_read_i.value = 0
        if int(dut.reg_error_o.value) != REG_OK:
            raise TrainError(f"read of {name} gave register error {int(dut.reg_error_o.value)}")
        return int(dut.reg_rdata_o.value)

    # waits bounded in cycles
    async def until(self, trigger_factory, done, limit_cycles, what):
        """Wait on trigger_factory() until done() holds, at most limit_cycles of clk800."""
        deadline = get_sim_time(unit="ps") + limit_cycles * PERIOD_PS
        while not done():
            if self.fault:
                raise TrainError(f"the link object failed: {self.fault}")
            remaining = deadline - get_sim_time(unit="ps")
            if remaining <= 0:
                raise TrainError(f"time-out: {what} after {limit_cycles} cycles")
            await First(trigger_factory(), self.faulted.wait(), Timer(remaining, unit="ps"))
        if self.fault:
            raise TrainError(f"the link object failed: {self.fault}")

    def state(self):
        return int(self.dut.u_seq.state_q.value)

    def stage_us(self, first, after=None):
        """Time from the last entry into state first to the next change of state after the last
        entry into state after (first itself if None), in us; None if either is missing."""
        after = first if after is None else after
        entries = [t for t, s in self.states if s == STATES.index(first)]
        lasts = [t for t, s in self.states if s == STATES.index(after)]
        if not entries or not lasts:
            return None
        ends = [t for t, _ in self.states if t > lasts[-1]]
        if not ends or lasts[-1] < entries[-1]:
            return None
        return (ends[0] - entries[-1]) / 1e6


async def bring_up(dut, request):
    """One bring-up as the request asks; writes the results file and raises on a failure."""
    out = Path(request["results"])
    result = {"failure": None, "ctrl": request["ctrl"], "corner": request.get("corner"),
              "factory": request["factory"], "factory_arg": request["factory_arg"]}
    try:
        link_object = resolve_factory(request["factory"])(request["factory_arg"])
        link = Link(dut, link_object)
        result["rck_phase_ps"] = link.rck_phase_ps
        await link.start()

        # bring-up
        ends = (STATES.index("MISSION"), STATES.index("ERROR"))
        await link.write("CTRL", CTRL[request["ctrl"]] | CTRL_START)
        await link.until(lambda: dut.u_seq.state_q.value_change,
                         lambda: link.state() in ends, LIMIT_CYCLES[request["ctrl"]],
                         "seq reached neither mission nor error")

        # mission counts on the trained codes
        result["lock"] = result["err_words"] = None
        if request["ctrl"] == "all" and link.state() == STATES.index("MISSION"):
            counts = []

            async def count():
                while True:
                    await RisingEdge(dut.u_meas_req.done_o)
                    counts.append(get_sim_time(unit="ps"))

            counter = cocotb.start_soon(count())
            await link.until(lambda: RisingEdge(dut.u_meas_req.done_o),
                             lambda: len(counts) >= MISSION_COUNTS, MISSION_LIMIT_CYCLES,
                             "no mission counts")
            counter.cancel()
            result["lock"] = bool(await link.value("STATUS") & STATUS_LOCK)
            result["err_words"] = await link.value("ERR_WORDS")

        # registers
        result["err_code"] = ERR_NAMES[await link.value("ERR_CODE") & 0xF]
        result["state"] = STATES[link.state()]
        for name in ("VREF_NULL", "PU_CODE", "PD_CODE", "DLY_CODE", "VREF_CODE", "SHIFT"):
            result[name.lower()] = await link.value(name)
        for name, first, last in (("DLY_WINDOW", "dly_first", "dly_last"),
                                  ("DLY_COARSE", "dly_first_coarse", "dly_last_coarse"),
                                  ("VREF_WINDOW", "vref_first", "vref_last")):
            window = await link.value(name)
            result[first], result[last] = window & 0x7F, (window >> 8) & 0x7F
        guard = await link.value("GUARD")
        result["guard"], result["vref_coarse"] = guard & 0x3F, (guard >> 8) & 0x3F
        result["cko_trim"] = await link.value("CKO_TRIM")
        edges = await link.value("CKO_EDGES")
        result["cko_first"], result["cko_last"] = edges & 0x3F, (edges >> 8) & 0x3F

        # times and trace
        result["cal_us"] = link.stage_us("CAL")
        result["train_us"] = link.stage_us("DLY_TRAIN", "VREF_TRAIN")
        result["align_us"] = link.stage_us("ALIGN")
        result["states"] = [(t / 1e6, STATES[s] if s < len(STATES) else str(s))
                            for t, s in link.states]
        result["trace"] = link.trace
        result["sim_us"] = get_sim_time(unit="ps") / 1e6
        if link.fault:
            raise TrainError(f"the link object failed: {link.fault}")
    except Exception as exc:
        result["failure"] = f"{type(exc).__name__}: {exc}"
        result["traceback"] = traceback.format_exc()
        out.write_text(json.dumps(result, indent=1))
        raise
    out.write_text(json.dumps(result, indent=1))


# ---------------------------------------------------------------------------------------------
# Results file
# ---------------------------------------------------------------------------------------------
def _is_int(value):
    return isinstance(value, int) and not isinstance(value, bool)


def _trace_entry_ok(entry):
    if not (isinstance(entry, list) and len(entry) == 4 and entry[0] in set(PHASES)
            and isinstance(entry[3], (int, float)) and not isinstance(entry[3], bool)
            and math.isfinite(entry[3])):
        return False
    code, passed = entry[1], entry[2]
    if not isinstance(passed, bool):
        return False
    if entry[0] in LEVEL_PHASES:
        return isinstance(code, list) and len(code) == 2 and all(_is_int(c) for c in code)
    return _is_int(code)


def read_results(path):
    """The results file of one run, checked field by field; a failure it reports is raised."""
    path = Path(path)
    if not path.is_file():
        raise TrainError(f"no results file {path}")
    try:
        result = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise TrainError(f"garbled results file {path}: {exc}") from exc
    if not isinstance(result, dict):
        raise TrainError(f"garbled results file {path}: not an object")
    if "failure" not in result:
        raise TrainError(f"garbled results file {path}: no failure field")
    if result["failure"] is not None:
        raise TrainError(f"the bring-up failed: {result['failure']}", result)

    def bad(field, why):
        return TrainError(f"garbled results file {path}: {field} {why}", result)

    if result.get("ctrl") not in CTRL:
        raise bad("ctrl", f"is {result.get('ctrl')!r}")
    if result.get("err_code") not in ERR_NAMES:
        raise bad("err_code", f"is {result.get('err_code')!r}")
    if result.get("state") not in STATES:
        raise bad("state", f"is {result.get('state')!r}")
    for key, top in CODE_MAX.items():
        if not _is_int(result.get(key)) or not 0 <= result[key] <= top:
            raise bad(key, f"is {result.get(key)!r}, not a code 0 to {top}")
    for key in TIMES + ("sim_us",):
        value = result.get(key, "absent")
        if value is not None and (not isinstance(value, (int, float)) or isinstance(value, bool)
                                  or not math.isfinite(value) or value < 0):
            raise bad(key, f"is {value!r}")
    if result["sim_us"] is None:
        raise bad("sim_us", "is missing")
    if "lock" not in result or result["lock"] not in (None, True, False):
        raise bad("lock", f"is {result.get('lock', 'absent')!r}")
    if "err_words" not in result or not (result["err_words"] is None
                                         or _is_int(result["err_words"])):
        raise bad("err_words", f"is {result.get('err_words', 'absent')!r}")
    trace = result.get("trace")
    if not isinstance(trace, list):
        raise bad("trace", "is not a list")
    for k, entry in enumerate(trace):
        if not _trace_entry_ok(entry):
            raise bad(f"trace entry {k}", f"is {entry!r}")
        result["trace"][k] = tuple(entry)
    return result


def judge(result, ctrl, allow_error=False):
    """Raise on a run that did not bring the link up; an error of the link's own figures is
    let through with allow_error."""
    err = result["err_code"]
    if err != "NONE":
        if err not in LINK_ERRORS or not allow_error:
            raise TrainError(f"bring-up stopped in {result['state']} with error {err}", result)
        return
    if result["state"] != "MISSION":
        raise TrainError(f"bring-up ended in {result['state']}, not MISSION", result)
    if ctrl == "all":
        for key in ("train_us", "cal_us", "align_us"):
            if result[key] is None:
                raise TrainError(f"bring-up in mission without a time for {key}", result)
    elif result["cal_us"] is None:
        raise TrainError("calibration in mission without a time for cal_us", result)


# ---------------------------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------------------------
def _sources():
    """rtl/ in the order of the logic bench."""
    spec = importlib.util.spec_from_file_location("ambl_logic_bench",
                                                  ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    sources = [ROOT / "rtl" / name for name in module.SOURCES]
    missing = [str(s) for s in sources if not s.is_file()]
    if missing:
        raise TrainError(f"missing sources: {missing}")
    return sources


def _xml_passed(path):
    """True when the cocotb results file lists one test and it passed."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError):
        return False
    cases = list(root.iter("testcase"))
    return len(cases) == 1 and not any(child.tag in ("failure", "error", "skipped")
                                       for child in cases[0])


def run(factory, factory_arg, workdir, ctrl="all", allow_error=False, corner=None):
    """Build rtl/ on Icarus, run one bring-up against the link object that
    factory(factory_arg) makes, and return its results."""
    if ctrl not in CTRL:
        raise TrainError(f"ctrl '{ctrl}' is not one of {', '.join(CTRL)}")
    resolve_factory(factory)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TrainError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise TrainError(f"cocotb is not installed ({exc})") from exc

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / RESULTS_NAME
    xml = workdir / "results.xml"
    for stale in (results, xml):
        if stale.exists():
            stale.unlink()
    request = workdir / "request.json"
    request.write_text(json.dumps({
        "factory": factory, "factory_arg": None if factory_arg is None else str(factory_arg),
        "ctrl": ctrl, "corner": corner, "results": str(results)}, indent=1))

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    build = workdir / "build"
    try:
        runner.build(sources=_sources(), hdl_toplevel=TOPLEVEL, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), log_file=workdir / "build.log")
    except TrainError:
        raise
    except Exception as exc:
        raise TrainError(f"build failed ({exc}); see {workdir / 'build.log'}") from exc

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    try:
        runner.test(test_module=TEST_MODULE, hdl_toplevel=TOPLEVEL, build_dir=build,
                    test_dir=workdir, results_xml=str(xml), seed=1,
                    extra_env={REQUEST_ENV: str(request)}, log_file=workdir / "sim.log")
    except (Exception, SystemExit):
        pass  # a failed test raises or exits too; the results file tells what happened
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time() - start

    if not results.is_file():
        raise TrainError(f"the simulation wrote no results; see {workdir / 'sim.log'}")
    result = read_results(results)
    if not _xml_passed(xml):
        raise TrainError(f"the cocotb test did not pass; see {workdir / 'sim.log'}", result)
    result["cpu_s"] = (used.ru_utime + used.ru_stime) - (cpu.ru_utime + cpu.ru_stime)
    result["wall_s"] = wall
    result["workdir"] = str(workdir)
    judge(result, ctrl, allow_error)
    return result


# ---------------------------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------------------------
PRINTED = {
    "all": ("err_code", "state", "vref_null", "pu_code", "pd_code", "dly_code", "vref_code",
            "shift", "dly_first_coarse", "dly_last_coarse", "vref_coarse", "guard", "dly_first",
            "dly_last", "vref_first", "vref_last", "cko_trim", "cko_first", "cko_last", "cal_us",
            "train_us", "align_us", "lock", "err_words"),
    "cal": ("err_code", "state", "vref_null", "pu_code", "pd_code", "cal_us"),
}


def print_result(result, ctrl, stream=sys.stdout):
    for key in PRINTED[ctrl]:
        if key in result:
            value = result[key]
            text = f"{value:g}" if isinstance(value, float) else str(value)
            print(f"{key} = {text}", file=stream)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ambl.train",
                                     description="calibration and eye training on a link")
    parser.add_argument("--factory", required=True, help="module:function making the link")
    parser.add_argument("--arg", default=None, help="path handed to the factory")
    parser.add_argument("--ctrl", choices=sorted(CTRL), default="all")
    parser.add_argument("--workdir", default=None, help="run folder (a new one by default)")
    parser.add_argument("--corner", default=None, help="corner recorded with the results")
    args = parser.parse_args(argv)

    if args.corner is not None:
        from ambl import corners
        try:
            corners.corner(args.corner)
        except ValueError as exc:
            print(f"train: {exc}", file=sys.stderr)
            return 2
    if args.workdir:
        workdir = Path(args.workdir)
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        workdir = Path(tempfile.mkdtemp(prefix="train_", dir=RUNS))

    try:
        result = run(args.factory, args.arg, workdir, ctrl=args.ctrl, corner=args.corner)
    except TrainError as exc:
        if exc.result:
            print_result(exc.result, args.ctrl)
        print(f"train: {exc}", file=sys.stderr)
        return 1
    if args.corner:
        print(f"corner = {args.corner}")
    print_result(result, args.ctrl)
    print(f"run folder {result['workdir']}; {result['wall_s']:.1f} s wall, "
          f"{result['cpu_s']:.1f} CPU s in the simulator")
    return 0


if __name__ == "__main__":
    sys.exit(main())
