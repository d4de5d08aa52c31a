# ---------------------------------------------------------------------------------------------
# test_train.py    Bring-up harness on behavioural link objects
# ---------------------------------------------------------------------------------------------
import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

from ambl import train
from tests.logic.link import Receiver, Replica, expected_ofs

ROOT = Path(__file__).resolve().parents[1]
FACTORY = "tests.test_train:window_link"

# ---------------------------------------------------------------------------------------------
# Cycle counts of the logic, typed in again from rtl/ambl_pkg.sv
# ---------------------------------------------------------------------------------------------
PERIOD_US = 1.25e-3
WALK_STEP = 4
TRAIN_SETTLE = 16
MEAS_WORDS = 64
ZQ_SETTLE = 32

# Around the 64 words of a measurement: the request flop, two rck synchroniser flops and the
# start edge, then two clk800 synchroniser flops, done, and the cycle that reads it.
HANDSHAKE = 7
MEASURE_CYCLES = 1 + TRAIN_SETTLE + MEAS_WORDS + HANDSHAKE
CODE_CYCLES = WALK_STEP + MEASURE_CYCLES

# a stage's own hand-over: seq's start, the sweep's end and its done
STAGE_CYCLES = 4

TOLERANCE_CYCLES = 4


def stage_cycles(measures, steps):
    """A training stage: every measurement, and every single code step walked."""
    return STAGE_CYCLES + MEASURE_CYCLES * measures + WALK_STEP * steps


def ofs_last_edge(vref):
    """The offset trim's edge at the vref stage's second level on a link with no offset: code
    32 when that level is the window's last code, and where the trip point leaves the eye when
    it lies a code inside (a window of an even number of codes)."""
    return expected_ofs(Receiver(vref_window=vref), 64, 32, *vref)["e"][1]


def train_cycles(dly, vref, vref_start=32):
    """The delay stage and the vref stage on a link whose eye has straight sides, with no skew
    and no offset. The delay stage sweeps 128 delay codes and 64 vref codes, measures each end
    of the guarded window at both levels, and at each edge measures the nominal trim and one
    step out at one level and the nominal trim again at the other; the vref stage sweeps 64
    codes and searches both offset trims at once at its window's first code (32 passes, 31
    fails) and at the code as far above the centre (from 32 up to the first code that fails),
    each code one step of each trim."""
    (dly_lo, dly_hi), (vref_lo, vref_hi) = dly, vref
    coarse_centre = dly_lo + (dly_hi - dly_lo) // 2
    level = vref_lo + (vref_hi - vref_lo) // 2
    guard = (vref_hi - vref_lo) // 4
    dly_steps = (127 + (127 - coarse_centre) + (coarse_centre - dly_lo) + 3 * (dly_hi - dly_lo)
                 + (dly_hi - coarse_centre))
    vref_steps = vref_start + 63 + (63 - level - guard) + 4 * 2 * guard + guard
    delay = stage_cycles(128 + 64 + 2 * 2 + 2 * 3, dly_steps + vref_steps + 4)
    mirror = 2 * level - vref_lo
    last = ofs_last_edge(vref)
    first_codes, last_codes = 2, last - 32 + 2
    vref_walk = level + 63 + (63 - vref_lo) + (mirror - vref_lo) + (mirror - level)
    trim_walk = 2 * first_codes + 2 * last_codes + 2 * (last - (32 + last + 1) // 2)
    vref = stage_cycles(64 + first_codes + last_codes, vref_walk + trim_walk)
    return delay + vref


def cal_cycles(null, pu, pd):
    """One decision a ZQ_SETTLE for each code tried, plus zq_cal's start and seq's done."""
    return 2 + ZQ_SETTLE * ((null + 1) + (64 - pu) + (pd + 1))


# ---------------------------------------------------------------------------------------------
# Link objects
# ---------------------------------------------------------------------------------------------
class WindowLink:
    """The logic bench's replica and receiver behind the link object interface."""

    def __init__(self, replica, receiver, rck_phase_ps=430, bad_word=None, bad_decision=None):
        self.replica = replica
        self.receiver = receiver
        self.rck_phase_ps = rck_phase_ps
        self.bad_word = bad_word
        self.bad_decision = bad_decision

    def decision(self, sel_mid, sel_pd, pu_code, pd_code, vref_code):
        if self.bad_decision is not None:
            return self.bad_decision
        return self.replica.decision(sel_mid, sel_pd, pu_code, pd_code, vref_code)

    def word(self, tx_word, dly_code, vref_code, cko_code, ofs_e_code, ofs_o_code):
        if self.bad_word is not None:
            return self.bad_word
        return self.receiver.word(tx_word, dly_code, vref_code, cko_code, ofs_e_code, ofs_o_code)


class TripPoints:
    """The samplers' trip points as the model's link reads them (here vref alone)."""

    def threshold(self, sampler, vref, trims=None):
        return vref


class FourCodeLink(WindowLink):
    """A link object shaped as the model's: word() takes no offset trim codes, and the trip
    points move only through link.threshold, which the harness takes over."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.link = TripPoints()
        self.offsets_mv = dict(self.receiver.offset_mv)

    def word(self, tx_word, dly_code, vref_code, cko_code):
        for sampler in ("e", "o"):
            self.receiver.offset_mv[sampler] = (self.offsets_mv[sampler]
                                                + 1e3 * self.link.threshold(sampler, 0.0))
        return self.receiver.word(tx_word, dly_code, vref_code, cko_code)


def window_link(path):
    spec = json.loads(Path(path).read_text())
    return WindowLink(Replica(**spec["replica"]), Receiver(**spec["receiver"]),
                      spec.get("rck_phase_ps", 430), spec.get("bad_word"),
                      spec.get("bad_decision"))


def four_code_link(path):
    spec = json.loads(Path(path).read_text())
    return FourCodeLink(Replica(**spec["replica"]), Receiver(**spec["receiver"]))


def link_file(folder, replica, receiver, **extra):
    path = Path(folder) / "link.json"
    path.write_text(json.dumps({"replica": replica, "receiver": receiver, **extra}))
    return path


BRING_UP = {
    "replica": {"offset_v": 0.009, "hysteresis_v": 0.009},
    "receiver": {"offset": 7, "dly_window": [20, 70], "vref_window": [24, 41]},
}
OTHER = {
    "replica": {"offset_v": -0.013, "hysteresis_v": 0.015},
    "receiver": {"offset": 5, "dly_window": [37, 80], "vref_window": [19, 46]},
    "rck_phase_ps": 1000,
}


# ---------------------------------------------------------------------------------------------
# Bring-up on a known window
# ---------------------------------------------------------------------------------------------
def check_bring_up(result, spec):
    replica = Replica(**spec["replica"])
    outcome, codes = replica.expected_codes()
    assert outcome == "NONE"
    dly_lo, dly_hi = spec["receiver"]["dly_window"]
    vref_lo, vref_hi = spec["receiver"]["vref_window"]
    dly = dly_lo + (dly_hi - dly_lo) // 2
    vref = vref_lo + (vref_hi - vref_lo) // 2
    guard = (vref_hi - vref_lo) // 4
    shift = (16 - (spec["receiver"]["offset"] + dly // 40)) % 16

    assert (result["err_code"], result["state"]) == ("NONE", "MISSION")
    assert (result["vref_null"], result["pu_code"], result["pd_code"]) == codes
    assert (result["dly_code"], result["vref_code"], result["shift"]) == (dly, vref, shift)
    assert (result["dly_first_coarse"], result["dly_last_coarse"]) == (dly_lo, dly_hi)
    assert (result["vref_coarse"], result["guard"]) == (vref, guard)
    assert (result["dly_first"], result["dly_last"]) == (dly_lo, dly_hi)
    assert (result["vref_first"], result["vref_last"]) == (vref_lo, vref_hi)
    assert result["lock"] is True and result["err_words"] == 0
    assert (result["cko_trim"], result["cko_first"], result["cko_last"]) == (32, 32, 32)
    ofs = expected_ofs(Receiver(**spec["receiver"]), dly, 32, vref_lo, vref_hi)
    for sampler in ("e", "o"):
        found = tuple(result[f"ofs_{sampler}{part}"] for part in ("_first", "_last", ""))
        assert found == ofs[sampler], sampler
    assert result["ofs_table"] == "link"

    cycles = train_cycles((dly_lo, dly_hi), (vref_lo, vref_hi))
    assert result["train_us"] == pytest.approx(cycles * PERIOD_US,
                                               abs=TOLERANCE_CYCLES * PERIOD_US)
    assert result["cal_us"] == pytest.approx(cal_cycles(*codes) * PERIOD_US,
                                             abs=TOLERANCE_CYCLES * PERIOD_US)
    assert result["train_us"] < 40.0

    # The guarded window's ends pass at both levels. At each edge the nominal trim passes and
    # one step out fails at the level vref stands at, and the nominal trim passes at the other.
    high, low = vref + guard, vref - guard
    trace = result["trace"]
    assert [(phase, code) for phase, code, _, _ in trace] == (
        [("dly", c) for c in range(128)] + [("height", c) for c in range(64)]
        + [("guard", [dly_lo, high]), ("guard", [dly_lo, low]), ("guard", [dly_hi, low]),
           ("guard", [dly_hi, high])]
        + [("cko", [32, high]), ("cko", [31, high]), ("cko", [32, low]), ("cko", [32, low]),
           ("cko", [33, low]), ("cko", [32, high])]
        + [("vref", c) for c in range(64)]
        + [("ofs", [32, 32, vref_lo]), ("ofs", [31, 31, vref_lo])]
        + [("ofs", [c, c, 2 * vref - vref_lo]) for c in range(32, ofs["e"][1] + 2)])
    for phase, code, passed, _ in trace:
        if phase in ("dly", "height", "vref"):
            lo, hi = (dly_lo, dly_hi) if phase == "dly" else (vref_lo, vref_hi)
            assert passed == (lo <= code <= hi), f"{phase} code {code}"
        elif phase == "guard":
            assert passed, f"guard codes {code}"
        elif phase == "ofs":
            edge = ofs["e"][0] if code[2] == vref_lo else ofs["e"][1]
            want = code[0] >= edge if code[2] == vref_lo else code[0] <= edge
            assert passed == [want, want], f"ofs codes {code}"
        else:
            assert passed == (code[0] == 32), f"cko codes {code}"
    dly_times = [t for phase, _, _, t in trace if phase == "dly"]
    steps = {round((b - a) / PERIOD_US) for a, b in zip(dly_times, dly_times[1:])}
    assert steps == {CODE_CYCLES}


def test_cycle_counts_solved_by_hand():
    # The logic bench's full bring-up windows: the delay stage 202 measurements and 571 steps
    # (delay 127 up, 82 to the coarse centre, 25 to 20, three times 50 between the guarded
    # window's ends, 25 to the centre; vref 32 to 0, 63 up, 27 to 36, four level changes of
    # 8, 4 to 32; the trim 4), the vref stage 70 and 172 (vref 32 to 0, 63 up, 39 to 24, 16
    # to 40, 8 to 32; the offset trims 2 measurements at 24 and 4 at 40, 14 steps, ending on
    # 33), calibration 3330.
    assert CODE_CYCLES == 92
    assert ofs_last_edge((24, 41)) == 34
    assert train_cycles((20, 70), (24, 41)) == 2 * 4 + 88 * 272 + 4 * 743 == 26916
    assert cal_cycles(35, 42, 45) == 3330


def test_bring_up_on_a_known_window(tmp_path):
    arg = link_file(tmp_path, **BRING_UP)
    result = train.run(FACTORY, arg, tmp_path / "run")
    check_bring_up(result, BRING_UP)
    assert (result["vref_null"], result["pu_code"], result["pd_code"]) == (35, 42, 45)
    assert (result["dly_code"], result["vref_code"], result["shift"]) == (45, 32, 8)
    assert result["train_us"] == pytest.approx(33.645, abs=0.005)
    assert result["rck_phase_ps"] == 430

    # the results file holds what run() returned
    written = train.read_results(tmp_path / "run" / train.RESULTS_NAME)
    assert written["trace"] == result["trace"]


def test_bring_up_on_another_window_and_rck_phase(tmp_path):
    arg = link_file(tmp_path, **OTHER)
    result = train.run(FACTORY, arg, tmp_path / "run", corner="tt")
    check_bring_up(result, OTHER)
    assert (result["vref_null"], result["dly_code"], result["shift"]) == (31, 58, 10)
    assert result["rck_phase_ps"] == 1000 and result["corner"] == "tt"


def test_bring_up_with_skew_and_offsets(tmp_path):
    spec = copy.deepcopy(BRING_UP)
    spec["receiver"].update(skew_ps=16.7, offset_e_mv=12.0, offset_o_mv=-9.0)
    arg = link_file(tmp_path, **spec)
    result = train.run(FACTORY, arg, tmp_path / "run")
    assert (result["err_code"], result["state"], result["dly_code"]) == ("NONE", "MISSION", 45)
    assert (result["dly_first"], result["dly_last"]) == (20, 70)

    # at the coarse centre ck_e passes at vref codes 22 to 38 (its offset is 2.19 codes) and
    # ck_o at 26 to 42, so the guard is 3 around 32; both samplers' window at the trained
    # codes is 26 to 38
    assert (result["vref_coarse"], result["guard"]) == (32, 3)
    assert (result["vref_first"], result["vref_last"], result["vref_code"]) == (26, 38, 32)

    # ck_o within one step of ck_e: 32 - 16.7 / 1.5 = 20.87 between the two edges
    receiver = Receiver(**spec["receiver"])
    assert (result["cko_first"], result["cko_last"], result["cko_trim"]) == (21, 20, 21)
    assert abs(receiver.skew_left_ps(result["cko_trim"])) < receiver.cko_step_ps
    assert result["lock"] is True and result["err_words"] == 0
    assert result["train_us"] < 40.0

    phases = [entry[0] for entry in result["trace"]]
    assert phases == sorted(phases, key=["dly", "height", "guard", "cko", "vref", "ofs"].index)

    # each edge searched at the level vref stands at, and the code found checked once at the
    # other level
    cko = [(code, passed) for phase, code, passed, _ in result["trace"] if phase == "cko"]
    want = [([code, 35], True) for code in range(32, 20, -1)]
    want += [([20, 35], False), ([21, 29], True), ([21, 29], False), ([20, 29], True),
             ([20, 35], True)]
    assert cko == want


def test_offsets_trimmed_with_the_link_table(tmp_path):
    spec = copy.deepcopy(OTHER)
    spec["receiver"].update(offset_e_mv=-15.0, offset_o_mv=10.0)
    arg = link_file(tmp_path, **spec)
    result = train.run(FACTORY, arg, tmp_path / "run")
    assert (result["err_code"], result["state"], result["dly_code"]) == ("NONE", "MISSION", 58)
    assert (result["vref_first"], result["vref_last"], result["vref_code"]) == (22, 44, 33)
    receiver = Receiver(**spec["receiver"])
    ofs = expected_ofs(receiver, 58, 32, 22, 44)
    for sampler in ("e", "o"):
        found = tuple(result[f"ofs_{sampler}{part}"] for part in ("_first", "_last", ""))
        assert found == ofs[sampler], sampler
        assert abs(result[f"ofs_{sampler}"] - receiver.ideal_ofs(sampler, 33)) <= 1
    assert result["lock"] is True and result["err_words"] == 0
    assert result["train_us"] < 40.0
    entries = [entry for entry in result["trace"] if entry[0] == "ofs"]
    assert {entry[1][2] for entry in entries} == {22, 44}


def test_model_shaped_link_takes_the_stand_in_table(tmp_path):
    spec = copy.deepcopy(BRING_UP)
    spec["receiver"].update(offset_e_mv=12.0, offset_o_mv=-9.0)
    arg = link_file(tmp_path, **spec)
    result = train.run("tests.test_train:four_code_link", arg, tmp_path / "run")
    assert result["ofs_table"] == "standin"
    assert (result["err_code"], result["state"], result["vref_code"]) == ("NONE", "MISSION", 32)

    # the stand-in steps as the logic bench's linear table, so the codes are the same
    ofs = expected_ofs(Receiver(**spec["receiver"]), 45, 32, result["vref_first"],
                       result["vref_last"])
    for sampler in ("e", "o"):
        found = tuple(result[f"ofs_{sampler}{part}"] for part in ("_first", "_last", ""))
        assert found == ofs[sampler], sampler
    assert result["lock"] is True and result["err_words"] == 0


def test_model_shaped_link_takes_a_given_table(tmp_path):
    spec = copy.deepcopy(BRING_UP)
    spec["receiver"].update(offset_e_mv=12.0, offset_o_mv=-9.0)
    arg = link_file(tmp_path, **spec)
    uneven = [(1.8 if code < 32 else 2.6) * (code - 32) for code in range(64)]
    result = train.run("tests.test_train:four_code_link", arg, tmp_path / "run",
                       ofs_trim_mv=uneven)
    assert result["ofs_table"] == "given"
    receiver = Receiver(**spec["receiver"], ofs_trim_mv=uneven)
    ofs = expected_ofs(receiver, 45, 32, result["vref_first"], result["vref_last"])
    for sampler in ("e", "o"):
        found = tuple(result[f"ofs_{sampler}{part}"] for part in ("_first", "_last", ""))
        assert found == ofs[sampler], sampler
        assert abs(result[f"ofs_{sampler}"] - receiver.ideal_ofs(sampler, 32)) <= 1


@pytest.mark.parametrize("table, message", [
    ([2.1 * (code - 32) for code in range(63)], "63 values"),
    ([2.1 * (code - 31) for code in range(64)], "0 at code 32"),
    ([-2.1 * (code - 32) for code in range(64)], "rising"),
])
def test_bad_offset_trim_table(tmp_path, table, message):
    with pytest.raises(train.TrainError, match=message):
        train.run(FACTORY, None, tmp_path / "run", ofs_trim_mv=table)


def test_a_table_for_a_link_with_its_own_trim_fails(tmp_path):
    arg = link_file(tmp_path, **BRING_UP)
    with pytest.raises(train.TrainError, match="its own offset trim"):
        train.run(FACTORY, arg, tmp_path / "run", ofs_trim_mv=train.ofs_trim_table(None))


def test_ck_o_past_the_trim_range(tmp_path):
    spec = copy.deepcopy(BRING_UP)
    spec["receiver"]["skew_ps"] = 50.0
    arg = link_file(tmp_path, **spec)
    with pytest.raises(train.TrainError, match="CKO_RANGE"):
        train.run(FACTORY, arg, tmp_path / "strict")
    result = train.run(FACTORY, arg, tmp_path / "run", allow_error=True)
    assert (result["err_code"], result["state"]) == ("CKO_RANGE", "ERROR")
    assert (result["cko_first"], result["cko_trim"], result["dly_code"]) == (0, 32, 45)
    assert result["train_us"] is None


# ---------------------------------------------------------------------------------------------
# Failures
# ---------------------------------------------------------------------------------------------
def test_comparator_that_never_flips(tmp_path):
    spec = copy.deepcopy(BRING_UP)
    spec["replica"] = {"stuck": 1}
    arg = link_file(tmp_path, **spec)
    with pytest.raises(train.TrainError, match="ZQ_NULL") as caught:
        train.run(FACTORY, arg, tmp_path / "all")
    assert caught.value.result["err_code"] == "ZQ_NULL"
    assert caught.value.result["state"] == "ERROR"

    result = train.run(FACTORY, arg, tmp_path / "cal", ctrl="cal", allow_error=True)
    assert (result["err_code"], result["state"], result["vref_null"]) == ("ZQ_NULL", "ERROR", 63)
    assert result["train_us"] is None and result["trace"] == []


@pytest.mark.parametrize("fault, message", [
    ({"bad_word": 0x10000}, "not a 16-bit word"),
    ({"bad_decision": 2}, "not 0 or 1"),
    ({"rck_phase_ps": -1}, "rck_phase_ps"),
])
def test_garbled_link_object_fails(tmp_path, fault, message):
    arg = link_file(tmp_path, **BRING_UP, **fault)
    with pytest.raises(train.TrainError, match=message):
        train.run(FACTORY, arg, tmp_path / "run")


@pytest.mark.parametrize("name, message", [
    ("tests.test_train", "module:function"),
    ("tests.no_such_module:window_link", "does not import"),
    ("tests.test_train:no_such_factory", "not a callable"),
])
def test_factory_that_does_not_resolve(tmp_path, name, message):
    with pytest.raises(train.TrainError, match=message):
        train.run(name, None, tmp_path / "run")


def test_unknown_ctrl(tmp_path):
    with pytest.raises(train.TrainError, match="ctrl"):
        train.run(FACTORY, None, tmp_path / "run", ctrl="dly")


# ---------------------------------------------------------------------------------------------
# Results file
# ---------------------------------------------------------------------------------------------
GOOD = {
    "failure": None, "ctrl": "all", "corner": None, "err_code": "NONE", "state": "MISSION",
    "vref_null": 35, "pu_code": 42, "pd_code": 45, "dly_code": 45, "vref_code": 32, "shift": 8,
    "dly_first_coarse": 20, "dly_last_coarse": 70, "vref_coarse": 30, "guard": 4,
    "dly_first": 20, "dly_last": 70, "vref_first": 26, "vref_last": 38, "cko_trim": 21,
    "cko_first": 21, "cko_last": 20, "ofs_e": 28, "ofs_o": 38, "ofs_e_first": 22,
    "ofs_e_last": 34, "ofs_o_first": 32, "ofs_o_last": 44, "ofs_table": "link",
    "cal_us": 4.1625, "train_us": 36.06, "align_us": 0.97875,
    "sim_us": 41.3, "lock": True, "err_words": 0,
    "trace": [["dly", 0, False, 4.31], ["dly", 1, True, 4.425], ["height", 30, True, 20.1],
              ["guard", [20, 34], True, 27.0], ["cko", [32, 26], True, 28.0],
              ["vref", 0, False, 33.3], ["ofs", [32, 32, 26], [True, False], 35.0]],
}


def write(tmp_path, data):
    path = tmp_path / train.RESULTS_NAME
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_good_results_file_reads(tmp_path):
    result = train.read_results(write(tmp_path, GOOD))
    assert result["trace"][:2] == [("dly", 0, False, 4.31), ("dly", 1, True, 4.425)]
    assert result["trace"][3:5] == [("guard", [20, 34], True, 27.0), ("cko", [32, 26], True, 28.0)]
    assert (result["train_us"], result["cko_trim"], result["guard"]) == (36.06, 21, 4)


@pytest.mark.parametrize("change, message", [
    (None, "no results file"),
    ("truncated", "garbled"),
    ("list", "not an object"),
    ({"failure": "AssertionError: seq stalled"}, "seq stalled"),
    ({"dly_code": 128}, "dly_code"),
    ({"pu_code": "42"}, "pu_code"),
    ({"err_code": "WHATEVER"}, "err_code"),
    ({"train_us": -1.0}, "train_us"),
    ({"cal_us": float("nan")}, "cal_us"),
    ({"trace": [["dly", 0, 1, 4.31]]}, "trace entry 0"),
    ({"trace": [["dqs", 0, True, 4.31]]}, "trace entry 0"),
    ({"trace": [["ofs", [32, 32], [True, False], 4.31]]}, "trace entry 0"),
    ({"trace": [["ofs", [32, 32, 26], True, 4.31]]}, "trace entry 0"),
    ({"ofs_e": 64}, "ofs_e"),
    ({"ofs_o_last": -1}, "ofs_o_last"),
    ({"ofs_table": "none"}, "ofs_table"),
    ({"trace": [["guard", 32, True, 4.31]]}, "trace entry 0"),
    ({"trace": [["guard", [32, 31, 30], True, 4.31]]}, "trace entry 0"),
    ({"trace": [["cko", [32, 31], [True, True], 4.31]]}, "trace entry 0"),
    ({"trace": [["height", [32, 31], True, 4.31]]}, "trace entry 0"),
    ({"cko_trim": 64}, "cko_trim"),
    ({"guard": 16}, "guard"),
    ({"dly_last_coarse": -1}, "dly_last_coarse"),
])
def test_garbled_results_file_fails(tmp_path, change, message):
    if change is None:
        path = tmp_path / train.RESULTS_NAME
    elif change == "truncated":
        text = json.dumps(GOOD)
        path = write(tmp_path, text[: len(text) // 2])
    elif change == "list":
        path = write(tmp_path, [GOOD])
    else:
        path = write(tmp_path, {**GOOD, **change})
    with pytest.raises(train.TrainError, match=message):
        train.read_results(path)


@pytest.mark.parametrize("key", ["failure", "state", "sim_us", "trace", "lock", "shift",
                                 "cko_trim", "dly_first_coarse", "vref_coarse", "guard",
                                 "ofs_e", "ofs_o_first", "ofs_table"])
def test_results_file_without_a_field_fails(tmp_path, key):
    data = dict(GOOD)
    del data[key]
    with pytest.raises(train.TrainError):
        train.read_results(write(tmp_path, data))


def test_judge():
    train.judge(dict(GOOD), "all")
    for change in ({"err_code": "DLY_WINDOW", "state": "ERROR"},
                   {"err_code": "DLY_TIMEOUT", "state": "ERROR"},
                   {"state": "ALIGN"}, {"train_us": None}):
        with pytest.raises(train.TrainError):
            train.judge({**GOOD, **change}, "all")
    train.judge({**GOOD, "err_code": "DLY_WINDOW", "state": "ERROR"}, "all", allow_error=True)
    for err in ("CKO_RANGE", "GUARD_WINDOW", "OFS_RANGE"):
        with pytest.raises(train.TrainError, match=err):
            train.judge({**GOOD, "err_code": err, "state": "ERROR"}, "all")
        train.judge({**GOOD, "err_code": err, "state": "ERROR"}, "all", allow_error=True)
    with pytest.raises(train.TrainError, match="DLY_TIMEOUT"):
        train.judge({**GOOD, "err_code": "DLY_TIMEOUT", "state": "ERROR"}, "all",
                    allow_error=True)
    train.judge({**GOOD, "train_us": None, "align_us": None}, "cal")


# ---------------------------------------------------------------------------------------------
# Command line and plot
# ---------------------------------------------------------------------------------------------
def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "ambl.train", *args], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_command_line_calibration(tmp_path):
    arg = link_file(tmp_path, **BRING_UP)
    done = run_cli("--factory", FACTORY, "--arg", str(arg), "--ctrl", "cal",
                   "--workdir", str(tmp_path / "good"))
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    assert (lines["pu_code"], lines["pd_code"], lines["vref_null"]) == ("42", "45", "35")
    assert lines["err_code"] == "NONE" and "train_us" not in lines
    assert float(lines["cal_us"]) == pytest.approx(cal_cycles(35, 42, 45) * PERIOD_US,
                                                   abs=0.005)

    stuck = link_file(tmp_path, replica={"stuck": 1}, receiver={})
    done = run_cli("--factory", FACTORY, "--arg", str(stuck), "--ctrl", "cal",
                   "--workdir", str(tmp_path / "stuck"))
    assert done.returncode == 1
    assert "ZQ_NULL" in done.stderr


def test_command_line_prints_the_offset_trims(tmp_path):
    arg = link_file(tmp_path, **BRING_UP)
    done = run_cli("--factory", "tests.test_train:four_code_link", "--arg", str(arg),
                   "--workdir", str(tmp_path / "run"))
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ", 1) for line in done.stdout.splitlines() if " = " in line)
    assert (lines["ofs_e"], lines["ofs_o"], lines["ofs_table"]) == ("33", "33", "standin")
    assert (lines["ofs_e_first"], lines["ofs_e_last"]) == ("32", "34")


def test_command_line_unknown_corner():
    done = run_cli("--factory", FACTORY, "--corner", "nokit")
    assert done.returncode == 2 and "unknown corner" in done.stderr


def test_plot_of_a_trace(tmp_path):
    data = dict(GOOD, corner="tt", trace=(
        [["dly", c, 20 <= c <= 70, 4.3 + 0.115 * c] for c in range(128)]
        + [["vref", c, 24 <= c <= 41, 19.6 + 0.115 * c] for c in range(64)]))
    source = write(tmp_path, data)
    out = tmp_path / "train.png"
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_train.py"), str(source),
                           "--out", str(out)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size < 60_000

    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps(data)[:300])
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "plot_train.py"), str(garbled),
                           "--out", str(tmp_path / "garbled.png")], capture_output=True,
                          text=True, timeout=120)
    assert done.returncode != 0
    assert not (tmp_path / "garbled.png").exists()
