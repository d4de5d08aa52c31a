# ---------------------------------------------------------------------------------------------
# test_train_twice.py    Both trainings of the model bench in cocotb, with the trims
# ---------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from ambl import budgets, model, sims
from tests.test_offsets import narrow_eye
from tests.test_trims import CKO_STEP_PS, with_trims

UI = sims.UI_PS
SKEW_PS = 10.0
PAIR_MV = {"e": 20.0, "o": -20.0}
WINDOW_ERRORS = {"DLY_WINDOW", "VREF_WINDOW", "CKO_RANGE"}


def calibrated(folder, data):
    """The blocks with the replica's calibration, as the block runs hand it to training."""
    smp = data["sampler"]
    cal = budgets.calibrate(folder / "cal", data["vdd"], smp["hysteresis_mean_mv"],
                            data["z_pu"], data["z_pd"])
    return dict(data, cal=cal)


def seed_table():
    return list(CKO_STEP_PS * (np.arange(model.TRIM_CODES) - 32))


@pytest.fixture(scope="module")
def skewed(tmp_path_factory):
    """Training with ck_o 10 ps off either way and offsets of +20 and -20 mV."""
    folder = tmp_path_factory.mktemp("skewed")
    data = calibrated(folder, with_trims(narrow_eye()))
    return budgets.trainings(folder, data, SKEW_PS, seed_table(), PAIR_MV)


def test_the_first_training_runs_as_the_lane_without_mismatch(skewed):
    first = skewed["first"]
    assert first["error"] == "NONE"
    assert first["link"].cko_skew == 0.0 and first["link"].offsets == {"e": 0.0, "o": 0.0}
    assert abs(first["trims"].cko - 32) <= 1


def test_the_second_training_moves_the_ck_o_trim_by_the_skew_over_the_step(skewed):
    first = skewed["first"]["trims"].cko
    for name, sign in (("late", 1), ("early", -1)):
        run = skewed[name]
        assert run["error"] == "NONE"
        assert run["link"].cko_skew == pytest.approx(sign * SKEW_PS)
        moved = run["trims"].cko - first
        assert moved == pytest.approx(-sign * SKEW_PS / CKO_STEP_PS, abs=1.5)


def test_opposite_offsets_leave_vref_in_the_middle_and_each_trip_point_off_it(skewed):
    # the eye is centred on 0.35 V and the offsets cancel in the shared vref, so each sampler's
    # trip point stays its own offset off the middle, within a vref step
    for name in ("late", "early"):
        run = skewed[name]
        res, link = run["result"], run["link"]
        assert abs(int(res["vref_code"]) - 32) <= 1
        vref = model.vref_volts(int(res["vref_code"]), link.vdd)
        for sampler in ("e", "o"):
            left = link.threshold(sampler, vref) - 0.35
            assert abs(left - 1e-3 * PAIR_MV[sampler]) <= link.vdd / model.VREF_DIV, (name, sampler)


def test_the_margin_counts_the_worse_sign_and_lines_name_both(skewed):
    worse = skewed[skewed["margin"]]["tables"]["margin_ui"]
    assert worse == min(skewed[k]["tables"]["margin_ui"] for k in ("late", "early"))
    lines = budgets.training_lines(skewed)
    for prefix in ("first", "second", "second_late", "second_early"):
        for key in ("dly_code", "vref_code", "cko_trim", "train_us",
                    "train_error", "margin_ui"):
            assert sum(line.startswith(f"{prefix}_{key} = ") for line in lines) == 1
    assert f"second_margin_ui = {worse:.4f}" in lines
    assert "second_skew_ps = 10.000" in lines


def test_a_ck_o_fifty_ps_late_ends_with_a_margin_and_the_error_name(tmp_path):
    # ck_o 50 ps late against a trim of -32 to +31 ps: the second training stops on its own
    # error, which is a result with its margin, while the first trains as the lane runs
    data = calibrated(tmp_path, with_trims(narrow_eye()))
    runs = budgets.trainings(tmp_path, data, 50.0, seed_table(), {"e": 0.0, "o": 0.0})
    assert runs["first"]["error"] == "NONE"
    assert runs["late"]["error"] in WINDOW_ERRORS
    worse = runs[runs["margin"]]
    lines = budgets.training_lines(runs) + budgets.margin_lines(runs)
    assert f"second_late_train_error = {runs['late']['error']}" in lines
    assert f"train_error = {worse['error']}" in lines
    margin = [line for line in lines if line.startswith("margin_ui = ")]
    assert len(margin) == 1 and math.isfinite(float(margin[0].split("=")[1]))
    assert float(margin[0].split("=")[1]) < 0.25
