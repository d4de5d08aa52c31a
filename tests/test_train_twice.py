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


@pytest.fixture(scope="module")
def trained(tmp_path_factory):
    folder = tmp_path_factory.mktemp("phase")
    return budgets.trainings(folder, calibrated(folder, crosstalk_eye()))


# Figures of the two trainings on crosstalk_eye(), from `python3 -m pytest
# tests/test_train_twice.py` (they are the logic's codes on this eye, so any change to rtl/ or to
# the model's words shows here).
FIRST = {"dly_code": 65, "vref_code": 32, "cko_trim": 32, "dly_first": 48, "dly_last": 83,
         "centring_ps": 14.617, "margin_ui": 0.2706}
AT_PHASE = {"dly_code": 68, "vref_code": 32, "cko_trim": 32, "dly_first": 56, "dly_last": 81,
            "centring_ps": 5.617, "margin_ui": 0.3858}
WORST_PHASE_PS = 68.36


def centring(run, sampler):
    return -dict(run["tables"][sampler]["timing"])["centring of the trained instant"]


def test_the_first_training_runs_at_the_lane_phase_with_its_figures(trained):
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
    for key in ("dly_code", "vref_code", "cko_trim", "dly_first", "dly_last"):
        assert int(run["result"][key]) == AT_PHASE[key], key
    moved = DLY_STEP_PS * (AT_PHASE["dly_code"] - FIRST["dly_code"])
    for sampler in ("e", "o"):
        assert centring(run, sampler) == pytest.approx(AT_PHASE["centring_ps"], abs=0.01)
        assert centring(trained["first"], sampler) - centring(run, sampler) == \
            pytest.approx(2 * moved, abs=0.01)
    assert run["tables"]["phase_ps"] == trained["phase_ps"]
    assert run["tables"]["margin_ui"] == pytest.approx(AT_PHASE["margin_ui"], abs=1e-4)
    assert trained["margin"] == "phase"
    assert budgets.counted(trained) is run


def test_the_seed_step_on_ck_o_is_one_table_step_at_the_trained_code(trained):
    # the seed sits 10 ps late of the nominal part, so it trains 10 codes below; 1 ps either way
    for name in ("first", "phase"):
        step = trained[name]["step"]
        assert step["code"] == int(trained[name]["result"]["cko_trim"]) - 10
        assert (step["early_ps"], step["late_ps"]) == pytest.approx((1.0, 1.0))
        rows = dict(trained[name]["tables"]["o"]["timing"])
        left, right = trained[name]["tables"]["o"]["left_ps"], trained[name]["tables"]["o"]["right_ps"]
        assert rows["ck_o skew left after the trim"] == pytest.approx(-2.0, abs=0.01)
        assert min(left, right) == pytest.approx(
            min(trained[name]["tables"]["e"]["left_ps"], trained[name]["tables"]["e"]["right_ps"])
            - 1.0, abs=0.01)


def test_the_printed_lines_name_both_trainings(trained):
    lines = budgets.training_lines(trained) + budgets.margin_lines(trained)
    for prefix, want in (("first", FIRST), ("phase", AT_PHASE)):
        for key in ("dly_code", "vref_code", "cko_trim"):
            assert f"{prefix}_{key} = {want[key]}" in lines
        for sampler in ("e", "o"):
            assert f"{prefix}_centring_{sampler}_ps = {want['centring_ps']:.3f}" in lines
        assert f"{prefix}_margin_ui = {want['margin_ui']:.4f}" in lines
        assert sum(line.startswith(f"{prefix}_train_us = ") for line in lines) == 1
        assert f"{prefix}_train_error = NONE" in lines
    assert f"margin_ui = {AT_PHASE['margin_ui']:.4f}" in lines
    assert f"margin_ui_first_training = {FIRST['margin_ui']:.4f}" in lines
    assert "margin_training = phase" in lines
    assert f"xt_phase_worst_ps = {WORST_PHASE_PS:.2f}" in lines


def test_a_seed_fifty_ps_off_ends_the_second_training_with_a_margin_and_the_error_name(tmp_path):
    # the seed's ck_o 50 ps off the nominal part against a trim of -32 to +31 ps: the second
    # training stops on its own error at either sign, which is a result with its margin, and
    # the worse margin is printed
    data = calibrated(tmp_path, crosstalk_eye(seed_skew_ps=51.0))
    data["sampler"] = dict(data["sampler"], offsets_mv=[4.0, -3.0, 0.5])
    runs = budgets.trainings(tmp_path, data, second=True)
    assert runs["skew_ps"] == pytest.approx(50.0)
    assert runs["offsets_mv"] == {"e": 4.0, "o": -3.0}
    assert runs["first"]["error"] == "NONE"
    lines = budgets.training_lines(runs) + budgets.margin_lines(runs)
    for name in ("late", "early"):
        assert runs[name]["error"] in WINDOW_ERRORS
        assert f"second_{name}_train_error = {runs[name]['error']}" in lines
        assert runs[name]["step"] is None
    worse = runs[runs["margin"]]
    assert worse["tables"]["margin_ui"] == min(runs[k]["tables"]["margin_ui"]
                                               for k in ("phase", "late", "early"))
    assert f"train_error = {worse['error']}" in lines
    margin = [line for line in lines if line.startswith("margin_ui = ")]
    assert len(margin) == 1 and math.isfinite(float(margin[0].split("=")[1]))
    assert float(margin[0].split("=")[1]) == pytest.approx(worse["tables"]["margin_ui"], abs=1e-4)
