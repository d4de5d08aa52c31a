# ---------------------------------------------------------------------------------------------
# test_offsets.py    Training on the model with drawn sampler offsets
# ---------------------------------------------------------------------------------------------
import pytest

from ambl import model, sims, train
from tests.test_model import blocks
from tests.test_trims import with_trims

UI = sims.UI_PS
SWING = 0.12
V_LOW = 0.29
EDGE_PS = 60.0
CENTRE_CODE = 32                  # vref_volts(32, 0.7) = 0.35 V, the middle of 0.29 to 0.41 V
SLOPE_PS_PER_MV = EDGE_PS / (1e3 * SWING)


def narrow_eye():
    """A 120 mV eye on 60 ps linear edges, so the vref window is 19 codes wide and 1 mV off the
    middle moves each edge 0.5 ps. The 16 mV of hysteresis closes the delay window around the
    crossings, so its centre is set by the eye alone."""
    data = blocks(rise_even=SWING, fall_even=SWING, rise_odd=SWING, fall_odd=SWING,
                  width=EDGE_PS, hysteresis_mv=16.0)
    data["tx"]["v_low"], data["tx"]["v_high"] = V_LOW, V_LOW + SWING
    return data


def trained(tmp_path, offsets_mv):
    """Training with ck_o's trim in the model: without its table every trim code reads alike and
    training would stop on the trim's range error."""
    path = tmp_path / "model.json"
    model.save(with_trims(narrow_eye()), path, offsets_mv=offsets_mv)
    res = train.run("ambl.model:training_link", str(path), tmp_path / "train")
    trims = model.Trims(int(res["cko_trim"]))
    return int(res["dly_code"]), int(res["vref_code"]), trims, model.Link(model.load(path))


def test_common_offset_moves_vref_and_keeps_the_margin(tmp_path):
    # +20 mV on both samplers is 3.66 vref steps (5.47 mV at 0.7 V): vref moves down by 3 or 4
    # codes, and what is left is at most half a step, 2.7 mV or 1.4 ps an edge
    code, vref_code, trims, link = trained(tmp_path, {"e": 20.0, "o": 20.0})
    assert 3 <= CENTRE_CODE - vref_code <= 4
    plain = model.Link(with_trims(narrow_eye()))
    without = plain.margin_ui(code, CENTRE_CODE, trims=trims)
    with_offsets = link.margin_ui(code, vref_code, trims=trims)
    assert with_offsets == pytest.approx(without, abs=2 * SLOPE_PS_PER_MV * 2.74 / UI)


def test_opposite_offsets_cost_the_slope_times_the_offset(tmp_path):
    # vref cannot serve both: it stays at the middle and each sampler decides 20 mV off it,
    # which moves every edge of its eye 10 ps inward, so twice the smaller side loses 20 ps
    code, vref_code, trims, link = trained(tmp_path, {"e": 20.0, "o": -20.0})
    assert abs(vref_code - CENTRE_CODE) <= 1
    plain = model.Link(with_trims(narrow_eye()))
    without = plain.margin_ui(code, CENTRE_CODE, trims=trims)
    cost = 2 * SLOPE_PS_PER_MV * 20.0 / UI
    assert without - link.margin_ui(code, vref_code, trims=trims) == pytest.approx(cost, abs=0.02)
