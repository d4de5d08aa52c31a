# ---------------------------------------------------------------------------------------------
# test_trims.py    The receiver's trims in the link model and its two trainings
# ---------------------------------------------------------------------------------------------
import numpy as np
import pytest

from ambl import budgets, model, sims
from tests.test_model import blocks

UI = sims.UI_PS
CKO_STEP_PS = 1.0


def with_trims(data, cko_step_ps=CKO_STEP_PS):
    """A linear ck_o trim table: ck_o later by a step a code above 32."""
    codes = np.arange(model.TRIM_CODES) - 32
    data = dict(data)
    data["strobe"] = dict(data["strobe"], cko_trim_ps=list(cko_step_ps * codes), skew_ps=0.0)
    return data


# ---- the link --------------------------------------------------------------------------------

def test_cko_trim_and_skew_move_ck_o_alone():
    plain = model.Link(blocks(), aperture=False)
    link = model.Link(with_trims(blocks()), aperture=False, cko_skew_ps=5.0)
    assert link.clock_phase("e", 10) == pytest.approx(plain.clock_phase("e", 10))
    assert link.clock_phase("o", 10) == pytest.approx(plain.clock_phase("o", 10) + 5.0)
    assert link.clock_phase("o", 10, 29) == pytest.approx(plain.clock_phase("o", 10) + 2.0)
    _, taus = link.word_plan(10, 29)
    _, plain_taus = plain.word_plan(10)
    assert taus[0::2] == pytest.approx(plain_taus[0::2] + 2.0)
    assert taus[1::2] == pytest.approx(plain_taus[1::2])


def test_a_model_without_a_table_reads_a_zero_trim():
    link = model.Link(blocks(), aperture=False)
    assert not np.any(link.cko_trim)
    assert link.cko_skew == 0.0
    assert link.margins(0, 32, trims=model.Trims(5)) == link.margins(0, 32)


@pytest.mark.parametrize("name, values", [
    ("cko_trim_ps", [1.0] * 64),
    ("cko_trim_ps", [0.0] * 63),
    ("cko_trim_ps", [0.0] * 32 + [float("nan")] + [0.0] * 31),
])
def test_a_trim_table_off_its_form_is_refused(name, values):
    data = with_trims(blocks())
    data["strobe"] = dict(data["strobe"], **{name: values})
    with pytest.raises(model.ModelError):
        model.Link(data)


def test_a_trim_code_outside_the_range_is_refused():
    link = model.Link(with_trims(blocks()), aperture=False)
    with pytest.raises(model.ModelError):
        link.clock_phase("o", 0, 64)
    with pytest.raises(model.ModelError):
        link.margins(0, 32, trims=model.Trims(-1))


def test_a_drawn_pair_moves_the_trip_points_and_leaves_the_band():
    plain = model.Link(with_trims(blocks(offset_mv=16.0)), aperture=False)
    drawn = model.Link(with_trims(blocks(offset_mv=16.0)), aperture=False,
                       offsets_mv={"e": 20.0, "o": -20.0})
    assert drawn.voltage_band()[1]["offset"] == 0.0
    assert plain.voltage_band()[1]["offset"] > 0.03
    assert drawn.threshold("e", 0.35) == pytest.approx(0.37)
    assert drawn.threshold("o", 0.35) == pytest.approx(0.33)


def test_training_link_words_follow_the_ck_o_trim(tmp_path):
    # ck_o 4 ps late and its trim 4 codes early read the same words as the plain link at 32
    path = tmp_path / "plain.json"
    model.save(with_trims(blocks()), path)
    plain = model.training_link(str(path))
    path = tmp_path / "skewed.json"
    model.save(with_trims(blocks()), path, cko_skew_ps=4.0)
    skewed = model.training_link(str(path))
    assert skewed.link.cko_skew == 4.0
    words = [(0x1234 + 977 * k) & 0xFFFF for k in range(12)]
    want = [plain.word(w, 0, 32) for w in words]
    assert [skewed.word(w, 0, 32, 28) for w in words] == want


def test_calibration_link_takes_the_four_arguments():
    link = model.CalibrationLink(model.Replica(0.7, 0.0, blocks()["z_pu"], blocks()["z_pd"]))
    assert link.word(0x1234, 3, 32) == 0
    assert link.word(0x1234, 3, 32, 32) == 0


# ---- the second training's inputs ------------------------------------------------------------

def test_offset_pair_takes_the_largest_and_the_smallest_draw():
    draws = list(np.arange(32.0) - 16.0)        # -16 .. 15 mV
    rng = np.random.default_rng(5)
    rng.shuffle(draws)
    assert budgets.offset_pair(draws) == {"e": 15.0, "o": -16.0}
    with pytest.raises(budgets.BudgetError):
        budgets.offset_pair([1.0])


def test_second_blocks_take_the_seed_table_and_leave_the_first():
    data = with_trims(blocks())
    seeded = budgets.second_blocks(data, [2.0 * c for c in range(-32, 32)])
    assert seeded["strobe"]["cko_trim_ps"][33] == 2.0
    assert data["strobe"]["cko_trim_ps"][33] == 1.0
    assert seeded["strobe"]["t_cko_ref_ps"] == data["strobe"]["t_cko_ref_ps"]


def test_trims_of_a_result_without_its_codes_is_refused():
    with pytest.raises(budgets.BudgetError):
        budgets.trims_of({"cko_last": 32})
    assert budgets.trims_of({"cko_trim": 30, "cko_first": 20}) == model.Trims(30)


def test_trim_tables_of_the_block_runs_are_checked():
    table = [0.5 * (c - 32) for c in range(64)]
    out = sims.trim_table({"cko_trim_ps": table, "skew_ps": 3.0, "codes_run": [0, 32, 63]},
                          "cko_trim_ps")
    assert out == {"cko_trim_ps": table, "cko_codes_run": [0, 32, 63], "skew_ps": 3.0}
    with pytest.raises(sims.LaneError):
        sims.trim_table({"cko_trim_ps": table}, "cko_trim_ps")
    with pytest.raises(sims.LaneError):
        sims.trim_table({"cko_trim_ps": table[:-1], "skew_ps": 0.0}, "cko_trim_ps")
    with pytest.raises(sims.LaneError):
        sims.trim_table({"cko_trim_ps": [1.0] * 64, "skew_ps": 0.0}, "cko_trim_ps")


# ---- the step left after the trim, and the reach ---------------------------------------------

def growing_table(first_step=1.0, growth=0.02):
    """A trim table whose step from code k to k + 1 is first_step + growth k, 0 at code 32."""
    steps = first_step + growth * np.arange(model.TRIM_CODES - 1)
    table = np.concatenate([[0.0], np.cumsum(steps)])
    return list(table - table[32])


def with_seed(data, skew_ps, table, nominal_skew_ps=1.0):
    data = with_trims(data)
    data["strobe"] = dict(data["strobe"], skew_ps=nominal_skew_ps)
    data["strobe_seed"] = {"seed": 2102, "skew_ps": skew_ps, "cko_trim_ps": table}
    return data


def test_the_seed_step_is_taken_either_side_of_the_code_that_seed_trains_to():
    # the nominal part trains to code 30 (-2 ps); the seed is 10 ps later than it, so it needs
    # -12 ps of its own table: code k with T[k] nearest -12, steps T[k] - T[k-1] and T[k+1] - T[k]
    table = growing_table()
    data = with_seed(blocks(), 11.0, table)
    step = budgets.seed_step(data, 30)
    k = int(np.argmin(np.abs(np.asarray(table) + 12.0)))
    # T[24] = -(8 + 0.02 (24 + ... + 31)) = -12.4 ps, T[25] = -10.92 ps
    assert step["code"] == k == 24
    assert step["early_ps"] == pytest.approx(1.0 + 0.02 * 23)
    assert step["late_ps"] == pytest.approx(1.0 + 0.02 * 24)
    assert step["target_ps"] == pytest.approx(-12.0)
    assert step["short_ps"] == 0.0


def test_a_seed_past_the_table_keeps_the_end_step_and_states_how_far():
    table = growing_table()
    data = with_seed(blocks(), 60.0, table)
    step = budgets.seed_step(data, 32)
    assert step["code"] == 0
    assert step["early_ps"] == step["late_ps"] == pytest.approx(1.0)
    assert step["short_ps"] == pytest.approx(table[0] - (1.0 - 60.0))


def test_the_seed_step_needs_the_seed_table():
    with pytest.raises(budgets.BudgetError):
        budgets.seed_step(with_trims(blocks()), 32)


def test_the_window_half_difference_of_an_offset_pair_by_hand():
    # with 12 mV of hysteresis each sampler's window at vref closes 20 (|o| + 6 mV) / 0.6 ps a
    # side: +30 mV against -12 mV leaves them 2 x 20 x 18 / 600 = 1.2 ps apart, half of it 0.6
    link = model.Link(with_trims(blocks(hysteresis_mv=12.0)), aperture=False)
    half = budgets.window_half_difference(link, 0, 32, {"e": 30.0, "o": -12.0})
    assert half == pytest.approx(0.6, abs=0.01)
    assert budgets.window_half_difference(link, 0, 32, {"e": -12.0, "o": 30.0}) == \
        pytest.approx(0.6, abs=0.01)


def test_the_reach_needed_is_the_seed_skew_and_the_half_difference():
    table = growing_table()
    data = with_seed(blocks(hysteresis_mv=12.0), 11.0, table)
    data["sampler"] = dict(data["sampler"], offsets_mv=[30.0, 3.0, -12.0, 0.5])
    link = model.Link(data, aperture=False)
    first = {"result": {"dly_code": 0, "vref_code": 32}, "link": link, "trims": model.NOMINAL}
    r = budgets.reach(data, first)
    assert r["seed"] == 2102 and r["skew_ps"] == 11.0
    assert r["available_ps"] == pytest.approx(-table[0])
    assert r["window_half_diff_ps"] == pytest.approx(0.6, abs=0.01)
    assert r["needed_ps"] == pytest.approx(11.6, abs=0.01)
    assert r["short_ps"] == 0.0
    late = with_seed(data, -70.0, table)
    r = budgets.reach(late, dict(first, link=model.Link(late, aperture=False)))
    assert r["available_ps"] == pytest.approx(table[-1])
    assert r["short_ps"] == pytest.approx(70.6 - table[-1], abs=0.01)


def test_training_link_puts_the_aggressors_at_the_saved_phase(tmp_path):
    path = tmp_path / "lane.json"
    model.save(blocks(xt=0.02, xt_width=40.0), path)
    assert model.training_link(str(path)).delta == pytest.approx(15.0)
    path = tmp_path / "phase.json"
    model.save(blocks(xt=0.02, xt_width=40.0), path, agg_phase_ps=40.0 + sims.UI_PS)
    moved = model.training_link(str(path))
    assert moved.delta == pytest.approx(40.0)
    # the crosstalk seen at the sampling instants moves with the phase
    plain = model.training_link(str(tmp_path / "lane.json"))
    _, q, at_lane = plain._plan(0, 32)
    _, _, at_phase = moved._plan(0, 32)
    assert not np.allclose(at_lane["a"], at_phase["a"])
