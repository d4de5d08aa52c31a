# ---------------------------------------------------------------------------------------------
# test_corners_crossed.py    Crossed corners and their driver script
# ---------------------------------------------------------------------------------------------
"""Crossed corners are read by name, the locked list stays as it is, and the driver script
fails every run that does not end with its figures. No simulation."""
import importlib.util
import pathlib
import tomllib

import pytest

from ambl import corners

ROOT = pathlib.Path(__file__).resolve().parents[1]
# loaded by path, so that benches/ does not shadow other modules of the test run
SPEC = importlib.util.spec_from_file_location("crossed", ROOT / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossed)

LOCKED = ("tt", "ss", "ss_cold", "ff", "ff_hot")
CROSSED = {
    "x_ss_high_cold": ("ss", 0.735, 0.0, 1.15),
    "x_ff_low_hot": ("ff", 0.665, 105.0, 0.85),
    "x_ff_low_cold": ("ff", 0.665, 0.0, 0.85),
    "x_ss_fast_rc": ("ss", 0.665, 105.0, 0.85),
    "x_ff_slow_rc": ("ff", 0.735, 0.0, 1.15),
}
GOOD = """
[[corner]]
name = "x_one"
process = "ss"
vdd = 0.735
temp = 0
params = {rfac = 1.15, cfac = 1.15, wlf = 1.0}
"""


def write(tmp_path, text):
    path = tmp_path / "crossed.toml"
    path.write_text(text)
    return path


# ---- the project file ----

def test_crossed_names_are_read():
    got = corners.crossed()
    assert list(got) == list(CROSSED)
    for name, (process, vdd, temp, rc) in CROSSED.items():
        c = corners.corner(name)
        assert (c["process"], c["vdd"], c["temp"]) == (process, vdd, temp)
        assert c["params"] == {"rfac": rc, "cfac": rc, "wlf": 1.0}


def test_crossed_header_carries_the_crossing():
    text = corners.header("x_ss_fast_rc")
    assert "7nm_SS.pm" in text
    assert ".temp 105\n" in text and ".param vdd=0.665\n" in text
    assert ".param rfac=0.85\n" in text and ".param cfac=0.85\n" in text
    assert "junction.sp" in text
    text = corners.header("x_ff_slow_rc", wlf=2)
    assert "7nm_FF.pm" in text and ".param vdd=0.735\n" in text and ".param wlf=2\n" in text


def test_locked_list_is_unchanged():
    with open(corners.LIMITS, "rb") as f:
        limits = tomllib.load(f)
    locked = corners.corners()
    assert tuple(locked) == LOCKED
    assert tuple(c["name"] for c in limits["corner"]) == LOCKED
    assert not set(locked) & set(CROSSED)
    assert locked["ss"] == {"process": "ss", "vdd": 0.665, "temp": 105.0,
                            "params": {"rfac": 1.15, "cfac": 1.15, "wlf": 1.0}}


def test_locked_corner_does_not_read_the_crossed_file(tmp_path, monkeypatch):
    monkeypatch.setattr(corners, "CROSSED", write(tmp_path, "[[corner]]\nname = \n"))
    assert corners.corner("ss_cold")["temp"] == 0.0
    with pytest.raises(tomllib.TOMLDecodeError):
        corners.corner("x_ss_fast_rc")


def test_unknown_name_still_fails():
    with pytest.raises(ValueError, match="unknown corner 'nokit'.*tt, ss, ss_cold, ff, ff_hot"):
        corners.corner("nokit")
    with pytest.raises(ValueError, match="unknown corner"):
        corners.header("x_ss_slow_rc")


@pytest.mark.parametrize("drop", ["name", "process", "vdd", "temp", "params"])
def test_missing_key_fails(tmp_path, drop):
    text = "\n".join(ln for ln in GOOD.splitlines() if not ln.startswith(drop + " "))
    with pytest.raises(ValueError, match=f"lacks .*{drop}"):
        corners.crossed(write(tmp_path, text))


def test_missing_param_fails(tmp_path):
    text = GOOD.replace("cfac = 1.15, ", "")
    with pytest.raises(ValueError, match="lacks params.cfac"):
        corners.crossed(write(tmp_path, text))


def test_good_file_reads_and_bad_entries_fail(tmp_path):
    assert corners.crossed(write(tmp_path, GOOD))["x_one"]["vdd"] == 0.735
    with pytest.raises(ValueError, match="'ss' is taken"):
        corners.crossed(write(tmp_path, GOOD.replace('"x_one"', '"ss"')))
    with pytest.raises(ValueError, match="is taken"):
        corners.crossed(write(tmp_path, GOOD + GOOD))
    with pytest.raises(ValueError, match="process 'nokit'"):
        corners.crossed(write(tmp_path, GOOD.replace('process = "ss"', 'process = "nokit"')))
    with pytest.raises(ValueError, match="no crossed corner"):
        corners.crossed(write(tmp_path, "# nothing\n"))


# ---- the driver script ----

def test_figures_are_parsed():
    text = "resolve_pos_ps = 41.5\n# comment = 3\nresolve_neg_ps = 4.25e1\nbad = 1 2\nx = nan\n"
    fig = crossed.parse_figures(text)
    assert fig["resolve_pos_ps"] == 41.5 and fig["resolve_neg_ps"] == 42.5
    assert "bad" not in fig and "comment" not in fig


def test_judges_pick_the_right_side():
    ss = corners.corner("x_ss_high_cold")
    assert crossed.judge_sampler({"resolve_ps": 59.9}, ss) == []
    assert crossed.judge_sampler({"resolve_ps": 60.1}, ss)
    dly = {"step_max_ps": 3.9, "range_ps": 94.5, "monotonic": 1}
    assert crossed.judge_dly(dly, ss) == []
    assert crossed.judge_dly({**dly, "step_max_ps": 4.1}, ss)
    assert crossed.judge_dly({**dly, "range_ps": 93.5}, ss)
    assert crossed.judge_dly({**dly, "monotonic": 0}, ss)
    zq = {"pu_ohm": 50.0, "pd_ohm": 55.9, "pu_code": 48, "pd_code": 1, "zq_err": 0}
    assert crossed.judge_zq(zq, ss) == []
    assert crossed.judge_zq({**zq, "pd_ohm": 56.1}, ss)
    assert crossed.judge_zq({**zq, "pu_ohm": 43.9}, ss)
    assert crossed.judge_zq({**zq, "pu_code": 63}, ss)
    assert crossed.judge_zq({**zq, "rl_db": 7.9}, ss)
    assert crossed.judge_zq({**zq, "rl_db": 8.1}, ss) == []
    # vref step against vdd/128 at this corner's 0.735 V (5.742 mV), not at 0.7 V (5.469 mV)
    vref = {"step_mv": 5.742, "inl_lsb": 0.01, "dnl_lsb": 0.02, "settle_ns": 15.0}
    assert crossed.judge_vref(vref, ss) == []
    assert crossed.judge_vref({**vref, "step_mv": 5.469}, ss)
    assert crossed.judge_vref({**vref, "settle_ns": 20.5}, ss)
    with pytest.raises(KeyError):
        crossed.judge_demux({"bits_compared": 96}, ss)


def fake_block(monkeypatch, code):
    script = ("import sys; print('resolve_pos_ps = 30'); print('resolve_ps = 31');"
              f" sys.exit({code})")
    monkeypatch.setitem(crossed.BLOCKS, "sampler",
                        (["-c", script], crossed.judge_sampler, ("resolve_ps",), crossed.ALL))


def test_run_passes_only_with_exit_zero_and_figures(tmp_path, monkeypatch):
    fake_block(monkeypatch, 0)
    monkeypatch.setattr(crossed, "command", lambda c, b, f: ["python3"] + crossed.BLOCKS[b][0])
    row = crossed.run_one("x_ss_high_cold", "sampler", tmp_path / "ok")
    assert row["verdict"] == "pass" and row["figures"] == "resolve_ps 31"
    assert float(row["cpu_s"]) > 0

    fake_block(monkeypatch, 1)
    row = crossed.run_one("x_ss_high_cold", "sampler", tmp_path / "exit")
    assert row["verdict"] == "fail" and row["reason"].startswith("exit 1")

    monkeypatch.setitem(crossed.BLOCKS, "sampler",
                        (["-c", "print('resolve_pos_ps = 30')"], crossed.judge_sampler, (),
                         crossed.ALL))
    row = crossed.run_one("x_ss_high_cold", "sampler", tmp_path / "missing")
    assert row["verdict"] == "fail" and "figures missing: resolve_ps" in row["reason"]
