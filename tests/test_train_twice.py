# ---------------------------------------------------------------------------------------------
# test_train_twice.py    Both trainings of the model bench in cocotb
# ---------------------------------------------------------------------------------------------
import math

import pytest

from ambl import budgets, model, sims
from tests.test_model import blocks
from tests.test_trims import CKO_STEP_PS, with_seed

UI = sims.UI_PS
DLY_STEP_PS = 1.5                 # blocks(): 1.5 ps a delay code
WINDOW_ERRORS = {"DLY_WINDOW", "VREF_WINDOW", "CKO_RANGE"}


def calibrated(folder, data):
    """The blocks with the replica's calibration, as the block runs hand it to training."""
    smp = data["sampler"]
    cal = budgets.calibrate(folder / "cal", data["vdd"], smp["hysteresis_mean_mv"],
                            data["z_pu"], data["z_pd"])
    return dict(data, cal=cal)


def seed_table():
    return [CKO_STEP_PS * (c - 32) for c in range(model.TRIM_CODES)]


def crosstalk_eye(seed_skew_ps=11.0):
    """A 120 mV eye on 60 ps linear edges with 16 mV of hysteresis, and 12 mV of crosstalk from
    each aggressor in a triangle 40 ps wide, 50 ps after its edge. At the lane's phase (15 ps)
    the crosstalk falls on the flat top of the eye; at the worst phase it falls on the eye's
    rising edge alone. The worst seed's table is 1 ps a code, and that seed sits 10 ps later than
    the nominal part."""
    data = blocks(rise_even=0.12, fall_even=0.12, rise_odd=0.12, fall_odd=0.12, width=60.0,
                  hysteresis_mv=16.0, xt=0.012, xt_width=20.0)
    data["tx"]["v_low"], data["tx"]["v_high"] = 0.29, 0.41
    return with_seed(data, seed_skew_ps, seed_table(), nominal_skew_ps=1.0)


PAIR_MV = [20.0, -20.0, 3.0]        # the corner's draws: +20 mV on ck_e's sampler, -20 on ck_o's


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    """Both trainings, and the second with the seed 10 ps off either way and the pair drawn."""
    folder = tmp_path_factory.mktemp("phase")
    data = crosstalk_eye()
    data["sampler"] = dict(data["sampler"], offsets_mv=PAIR_MV)
    return budgets.trainings(folder, calibrated(folder, data), second=True)


# Figures of the trainings on crosstalk_eye(), from `python3 -m pytest
# tests/test_train_twice.py` (they are the logic's codes on this eye, so any change to rtl/ or to
# the model's words shows here).
FIRST = {"dly_code": 65, "vref_code": 32, "cko_trim": 32, "dly_first": 48, "dly_last": 83,
         "centring_ps": 14.617, "margin_ui": 0.2706}
AT_PHASE = {"dly_code": 68, "vref_code": 32, "cko_trim": 32, "dly_first": 56, "dly_last": 81,
            "centring_ps": 5.617, "margin_ui": 0.3858}
SECOND = {"late": {"dly_code": 15, "vref_code": 32, "cko_trim": 24, "cko_first": 19,
                   "cko_last": 28, "centring_ps": (2.587, 1.413), "margin_ui": 0.2681},
          "early": {"dly_code": 15, "vref_code": 32, "cko_trim": 42, "cko_first": 42,
                    "cko_last": 42, "centring_ps": (2.587, 2.587), "margin_ui": 0.2681}}
WORST_PHASE_PS = 68.36


def centring(run, sampler):
    return -dict(run["tables"][sampler]["timing"])["centring of the trained instant"]


def test_the_first_training_runs_as_the_lane_without_mismatch(trained):
    first = trained["first"]
    assert first["error"] == "NONE"
    assert first["link"].cko_skew == 0.0 and first["link"].offsets == {"e": 0.0, "o": 0.0}
    for key in ("dly_code", "vref_code", "cko_trim", "dly_first", "dly_last"):
        assert int(first["result"][key]) == FIRST[key], key
    assert trained["phase_ps"] == pytest.approx(WORST_PHASE_PS, abs=0.01)
    assert first["tables"]["lane_phase_ps"] == pytest.approx(15.0)
    for sampler in ("e", "o"):
        assert centring(first, sampler) == pytest.approx(FIRST["centring_ps"], abs=0.01)
    assert first["tables"]["margin_ui"] == pytest.approx(FIRST["margin_ui"], abs=1e-4)


def test_the_training_at_the_worst_phase_moves_the_instant_by_its_codes(trained):
    # the crosstalk on the rising edge closes the window's early side, so training there sets
    # the delay 3 codes (4.5 ps) later; the left side still binds, so the centring row falls by
    # twice that, and the margin is read at the phase that training saw
    run = trained["phase"]
    assert run["error"] == "NONE"
    assert run["link"].cko_skew == 0.0 and run["link"].offsets == {"e": 0.0, "o": 0.0}
    for key in ("dly_code", "vref_code", "cko_trim", "dly_first", "dly_last"):
        assert int(run["result"][key]) == AT_PHASE[key], key
    moved = DLY_STEP_PS * (AT_PHASE["dly_code"] - FIRST["dly_code"])
    for sampler in ("e", "o"):
        assert centring(run, sampler) == pytest.approx(AT_PHASE["centring_ps"], abs=0.01)
        assert centring(trained["first"], sampler) - centring(run, sampler) == \
            pytest.approx(2 * moved, abs=0.01)
    assert run["tables"]["phase_ps"] == trained["phase_ps"]
    assert run["tables"]["margin_ui"] == pytest.approx(AT_PHASE["margin_ui"], abs=1e-4)


def test_the_seed_step_on_ck_o_is_one_table_step_at_the_trained_code(trained):
    # the seed sits 10 ps late of the nominal part, so it trains 10 codes below; 1 ps either way
    for name in ("first", "phase"):
        step = trained[name]["step"]
        assert step["code"] == int(trained[name]["result"]["cko_trim"]) - 10
        assert (step["early_ps"], step["late_ps"]) == pytest.approx((1.0, 1.0))
        tables = trained[name]["tables"]
        rows = dict(tables["o"]["timing"])
        assert rows["ck_o skew left after the trim"] == pytest.approx(-2.0, abs=0.01)
        assert min(tables["o"]["left_ps"], tables["o"]["right_ps"]) == pytest.approx(
            min(tables["e"]["left_ps"], tables["e"]["right_ps"]) - 1.0, abs=0.01)


def test_the_second_training_moves_the_ck_o_trim_by_the_skew_over_the_step(trained):
    # ck_o 10 ps late needs the trim 10 codes early and 10 ps early 10 codes late; the opposite
    # offsets narrow ck_o's window at one vref, so its late search stops 2 codes short
    for name, sign in (("late", 1), ("early", -1)):
        run, want = trained[name], SECOND[name]
        assert run["error"] == "NONE"
        assert run["link"].cko_skew == pytest.approx(sign * 10.0)
        assert run["link"].offsets == {"e": pytest.approx(0.020), "o": pytest.approx(-0.020)}
        assert run["step"] is None
        for key in ("dly_code", "vref_code", "cko_trim", "cko_first", "cko_last"):
            assert int(run["result"][key]) == want[key], (name, key)
        moved = want["cko_trim"] - AT_PHASE["cko_trim"]
        assert abs(moved + sign * 10.0 / CKO_STEP_PS) <= 2
        assert (centring(run, "e"), centring(run, "o")) == pytest.approx(want["centring_ps"],
                                                                        abs=0.01)
        assert run["tables"]["phase_ps"] == trained["phase_ps"]
        assert run["tables"]["margin_ui"] == pytest.approx(want["margin_ui"], abs=1e-4)


def test_the_margin_counts_the_worse_sign_and_lines_name_both(trained):
    worse = trained[trained["margin"]]["tables"]["margin_ui"]
    assert worse == min(trained[k]["tables"]["margin_ui"] for k in ("phase", "late", "early"))
    assert trained["margin"] == "late" and budgets.counted(trained) is trained["late"]
    lines = budgets.training_lines(trained) + budgets.margin_lines(trained)
    for prefix, want in (("first", FIRST), ("phase", AT_PHASE)):
        for key in ("dly_code", "vref_code", "cko_trim"):
            assert f"{prefix}_{key} = {want[key]}" in lines
        for sampler in ("e", "o"):
            assert f"{prefix}_centring_{sampler}_ps = {want['centring_ps']:.3f}" in lines
        assert f"{prefix}_margin_ui = {want['margin_ui']:.4f}" in lines
    for name, want in SECOND.items():
        for key in ("dly_code", "vref_code", "cko_trim"):
            assert f"second_{name}_{key} = {want[key]}" in lines
        assert f"second_{name}_margin_ui = {want['margin_ui']:.4f}" in lines
    for prefix in ("first", "phase", "second_late", "second_early"):
        assert sum(line.startswith(f"{prefix}_train_us = ") for line in lines) == 1
        assert f"{prefix}_train_error = NONE" in lines
    assert f"margin_ui = {SECOND['late']['margin_ui']:.4f}" in lines
    assert f"margin_ui_first_training = {FIRST['margin_ui']:.4f}" in lines
    assert "margin_training = late" in lines
    assert "second_skew_ps = 10.000" in lines
    assert f"xt_phase_worst_ps = {WORST_PHASE_PS:.2f}" in lines


def test_a_ck_o_fifty_ps_late_ends_with_a_margin_and_the_error_name(tmp_path):
    # the seed's ck_o 50 ps off the nominal part against a trim of -32 to +31 ps: the second
    # training stops on CKO_RANGE at either sign, which is a result with its margin, and the
    # worse margin is printed; the first two trainings are those of the eye alone
    data = calibrated(tmp_path, crosstalk_eye(seed_skew_ps=51.0))
    data["sampler"] = dict(data["sampler"], offsets_mv=[4.0, -3.0, 0.5])
    runs = budgets.trainings(tmp_path, data, second=True)
    assert runs["skew_ps"] == pytest.approx(50.0)
    assert runs["offsets_mv"] == {"e": 4.0, "o": -3.0}
    assert runs["first"]["error"] == runs["phase"]["error"] == "NONE"
    assert runs["phase"]["tables"]["margin_ui"] == pytest.approx(AT_PHASE["margin_ui"], abs=1e-4)
    lines = budgets.training_lines(runs) + budgets.margin_lines(runs)
    for name in ("late", "early"):
        assert runs[name]["error"] == "CKO_RANGE"
        assert f"second_{name}_train_error = CKO_RANGE" in lines
        assert int(runs[name]["result"]["dly_code"]) == 69
        assert runs[name]["tables"]["margin_ui"] == pytest.approx(-1.0)
    assert runs["margin"] == "late"
    assert "train_error = CKO_RANGE" in lines
    margin = [line for line in lines if line.startswith("margin_ui = ")]
    assert margin == ["margin_ui = -1.0000"] and math.isfinite(float(margin[0].split("=")[1]))
