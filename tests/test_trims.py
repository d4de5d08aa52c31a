# ---------------------------------------------------------------------------------------------
# test_trims.py    The receiver's trims in the link model and its two trainings
# ---------------------------------------------------------------------------------------------
import numpy as np
import pytest

from ambl import budgets, model, sims
from tests.test_model import blocks

UI = sims.UI_PS
CKO_STEP_PS = 1.0
OFS_STEP_MV = 2.0


def with_trims(data, cko_step_ps=CKO_STEP_PS, ofs_step_mv=OFS_STEP_MV):
    """Linear trim tables: ck_o later and the trip point higher by a step a code above 32."""
    codes = np.arange(model.TRIM_CODES) - 32
    data = dict(data)
    data["strobe"] = dict(data["strobe"], cko_trim_ps=list(cko_step_ps * codes), skew_ps=0.0)
    data["sampler"] = dict(data["sampler"], ofs_trim_mv=list(ofs_step_mv * codes))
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


def test_a_model_without_tables_reads_zero_trims():
    link = model.Link(blocks(), aperture=False)
    assert not np.any(link.cko_trim) and not np.any(link.ofs_trim)
    assert link.cko_skew == 0.0
    trims = model.Trims(5, 60, 0)
    assert link.margins(0, 32, trims=trims) == link.margins(0, 32)


@pytest.mark.parametrize("name, values", [
    ("cko_trim_ps", [1.0] * 64),
    ("cko_trim_ps", [0.0] * 63),
    ("ofs_trim_mv", [0.0] * 32 + [float("nan")] + [0.0] * 31),
])
def test_a_trim_table_off_its_form_is_refused(name, values):
    data = with_trims(blocks())
    part = "strobe" if name.startswith("cko") else "sampler"
    data[part] = dict(data[part], **{name: values})
    with pytest.raises(model.ModelError):
        model.Link(data)


def test_a_trim_code_outside_the_range_is_refused():
    link = model.Link(with_trims(blocks()), aperture=False)
    with pytest.raises(model.ModelError):
        link.clock_phase("o", 0, 64)
    with pytest.raises(model.ModelError):
        link.margins(0, 32, trims=model.Trims(32, -1, 32))


def test_offset_trims_cancel_drawn_offsets_in_the_margin():
    # +20 mV on ck_e's sampler, -20 mV on ck_o's: codes 22 and 42 move the trip points back
    plain = model.Link(with_trims(blocks()), aperture=False)
    drawn = model.Link(with_trims(blocks()), aperture=False, offsets_mv={"e": 20.0, "o": -20.0})
    trims = model.Trims(32, 22, 42)
    for name, sides in plain.margins(0, 32).items():
        assert drawn.margins(0, 32, trims=trims)[name] == pytest.approx(sides, abs=1e-9)
    assert drawn.margin_ui(0, 32) < plain.margin_ui(0, 32) - 0.01


def test_the_band_takes_half_the_largest_offset_step_with_the_trims():
    data = with_trims(blocks(offset_mv=16.0))
    table = list(OFS_STEP_MV * (np.arange(64) - 32))
    table[50] += 1.0                            # steps of 3 and 1 mV around code 50
    data["sampler"] = dict(data["sampler"], ofs_trim_mv=table)
    link = model.Link(data, aperture=False)
    assert link.voltage_band()[1]["offset"] == pytest.approx(1.5e-3)
    # the same with a drawn pair: the pair's offsets are in the trip points, not in the band
    drawn = model.Link(data, aperture=False, offsets_mv={"e": 5.0, "o": 5.0})
    assert drawn.voltage_band()[1]["offset"] == pytest.approx(1.5e-3)


def test_training_link_words_follow_the_trims(tmp_path):
    # drawn offsets and their cancelling trims read the same words as the plain link at 32
    path = tmp_path / "plain.json"
    model.save(with_trims(blocks()), path)
    plain = model.training_link(str(path))
    path = tmp_path / "drawn.json"
    model.save(with_trims(blocks()), path, offsets_mv={"e": 20.0, "o": -20.0}, cko_skew_ps=4.0)
    drawn = model.training_link(str(path))
    assert drawn.link.cko_skew == 4.0
    words = [(0x1234 + 977 * k) & 0xFFFF for k in range(12)]
    want = [plain.word(w, 0, 32) for w in words]
    assert [drawn.word(w, 0, 32, 28, 22, 42) for w in words] == want


def test_calibration_link_takes_the_six_arguments():
    link = model.CalibrationLink(model.Replica(0.7, 0.0, blocks()["z_pu"], blocks()["z_pd"]))
    assert link.word(0x1234, 3, 32) == 0
    assert link.word(0x1234, 3, 32, 32, 32, 32) == 0


# ---- the second training's inputs ------------------------------------------------------------

def test_offset_pair_takes_one_sigma_above_and_below_the_median():
    draws = list(np.arange(32.0) - 16.0)        # -16 .. 15 mV
    rng = np.random.default_rng(5)
    rng.shuffle(draws)
    pair = budgets.offset_pair(draws)
    assert pair == {"e": 10.0, "o": -11.0}      # the 27th and the 6th of 32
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
        budgets.trims_of({"cko_trim": 32, "ofs_e": 32})
    assert budgets.trims_of({"cko_trim": 30, "ofs_e": 31, "ofs_o": 33}) == model.Trims(30, 31, 33)


def test_trim_tables_of_the_block_runs_are_checked():
    table = [0.5 * (c - 32) for c in range(64)]
    out = sims.trim_table({"cko_trim_ps": table, "skew_ps": 3.0, "codes_run": [0, 32, 63]},
                          "cko_trim_ps")
    assert out == {"cko_trim_ps": table, "cko_codes_run": [0, 32, 63], "skew_ps": 3.0}
    out = sims.trim_table({"ofs_trim_mv": table, "codes_run": [0, 63]}, "ofs_trim_mv")
    assert out == {"ofs_trim_mv": table, "ofs_codes_run": [0, 63]}
    with pytest.raises(sims.LaneError):
        sims.trim_table({"cko_trim_ps": table}, "cko_trim_ps")
    with pytest.raises(sims.LaneError):
        sims.trim_table({"ofs_trim_mv": table[:-1]}, "ofs_trim_mv")
    with pytest.raises(sims.LaneError):
        sims.trim_table({"ofs_trim_mv": [1.0] * 64}, "ofs_trim_mv")
