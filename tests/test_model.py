# ---------------------------------------------------------------------------------------------
# test_model.py    Link model equations on cases solved by hand
# ---------------------------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from ambl import budgets, model, sims

UI = sims.UI_PS
T6 = sims.T6_PS
GRID = 0.25
TAU0 = -0.5 * UI
SLOPE_V_PS = 0.6 / 20.0            # the ramp eye's edges
RANDOM_PS = 7.034 * math.hypot(1.0, 1e-3 / SLOPE_V_PS)


def ramp(t_cross, width, amplitude, length_ui=13):
    """A step of the given amplitude whose linear edge is centred t_cross after the launch."""
    tau = TAU0 + GRID * np.arange(int(length_ui * UI / GRID))
    return amplitude * np.clip((tau - (t_cross - width / 2)) / width, 0.0, 1.0)


def blocks(rise_even=0.6, fall_even=0.6, rise_odd=0.6, fall_odd=0.6, flight=100.0, width=20.0,
           xt=0.0, hysteresis_mv=0.0, offset_mv=0.0, w=(-1.0, 0.0, 1.0), shrink=0.0,
           xt_at=50.0, xt_width=10.0):
    steps = {"rise_even": ramp(flight, width, rise_even), "fall_even": ramp(flight, width, fall_even),
             "rise_odd": ramp(flight, width, rise_odd), "fall_odd": ramp(flight, width, fall_odd)}
    # lone bits: the superposition of their two edges, less a dip of `shrink` at 1.5 UI
    tau_p = TAU0 + GRID * np.arange(int(9 * UI / GRID))
    base_one = (np.interp(tau_p, TAU0 + GRID * np.arange(len(steps["rise_even"])), steps["rise_even"])
                - np.interp(tau_p - UI, TAU0 + GRID * np.arange(len(steps["fall_odd"])),
                            steps["fall_odd"], left=0.0))
    base_zero = (-np.interp(tau_p, TAU0 + GRID * np.arange(len(steps["fall_odd"])), steps["fall_odd"])
                 + np.interp(tau_p - UI, TAU0 + GRID * np.arange(len(steps["rise_even"])),
                             steps["rise_even"], left=0.0))
    dip = shrink * np.clip(1 - np.abs(tau_p - (flight + UI / 2)) / 20.0, 0, None)
    pulses = {"one": base_one - dip, "zero": base_zero + dip}
    tau_x = -10 + GRID * np.arange(int(300 / GRID))
    pulse = xt * np.clip(1 - np.abs(tau_x - xt_at) / xt_width, 0, None)
    return {
        "corner": "tt", "vdd": 0.7,
        "tx": {"v_low": 0.05, "v_high": 0.65, "step_tau0_ps": TAU0, "grid_ps": GRID,
               "steps": steps, "pulses": pulses, "xt_tau0_ps": -10.0, "crosstalk": {"a": pulse, "b": pulse},
               "flight_ps": flight, "t_launch_ps": sims.line_bit_time_ps(16) + 20.0,
               "agg_delay_ps": 5.0},
        "strobe": {"t_cke_ref_ps": 40.0, "t_cko_ref_ps": 40.0 + UI, "rn_phase_ps": T6 / 2,
                   "rn_edges": 9, "rck_delay_ps": 30.0},
        "dly_ps": 1.5 * np.arange(128),
        "sampler": {"instant_ps": w[1], "aperture_ps": 0.8 * (w[2] - w[0]) / 0.8,
                    "w_tau_ps": list(w), "w_value": [0.1, 0.5, 0.9],
                    "offset_sigma_mv": offset_mv, "hysteresis_mean_mv": hysteresis_mv},
        "z_pu": [math.inf] + [2150.0 / n for n in range(1, 65)],
        "z_pd": [math.inf] + [2300.0 / n for n in range(1, 65)],
    }


# ---- responses ---------------------------------------------------------------------------

def test_lookup_is_zero_before_and_held_after():
    r = np.array([0.0, 1.0, 2.0, 3.0])
    got = model.lookup(r, 10.0, 0.5, [5.0, 10.0, 10.25, 11.0, 50.0])
    assert got == pytest.approx([0.0, 0.0, 0.5, 2.0, 3.0])


def test_quantiles_of_a_uniform_weight():
    # W rising linearly from -5 ps (0) to +5 ps (1): W^-1(q) = -5 + 10 q
    u = model.quantiles([-4.0, 0.0, 4.0], [0.1, 0.5, 0.9], n=5)
    assert u == pytest.approx([-4.0, -2.0, 0.0, 2.0, 4.0])
    # a weight that lags by 3 ps moves every point by 3 ps, not by -3 or 6
    assert model.quantiles([-1.0, 3.0, 7.0], [0.1, 0.5, 0.9], n=5) == pytest.approx(u + 3.0)


def test_quantiles_refuse_a_falling_weight():
    with pytest.raises(model.ModelError):
        model.quantiles([-4.0, 0.0, 4.0], [0.9, 0.5, 0.1])


def test_vref_volts():
    assert model.vref_volts(32, 0.7) == pytest.approx(0.35)
    assert model.vref_volts(0, 0.7) == pytest.approx(0.175)


# ---- waveform ----------------------------------------------------------------------------

def test_victim_superposes_rise_and_fall_of_each_parity():
    # a rise on bit 0 (even, 0.6 V) and a fall on bit 1 (odd, 0.5 V), edges 100 ps after launch
    link = model.Link(blocks(fall_odd=0.5), aperture=False)
    t0 = sims.line_bit_time_ps(0)
    t = t0 + np.array([50.0, 100.0, 150.0, 100.0 + UI, 400.0])
    v = link.victim([1, 0], t)
    assert v == pytest.approx([0.05, 0.35, 0.65, 0.65 - 0.25, 0.15])


def test_aggressor_adds_its_rising_and_subtracts_its_falling_crosstalk():
    link = model.Link(blocks(xt=0.02), aperture=False)
    # aggressor bits 0 1 0: rising edge at t_first + UI, falling at t_first + 2 UI; x peaks 50 ps after
    v = link.aggressor("a", [0, 1, 0], 1000.0, np.array([1000.0 + UI + 50, 1000.0 + 2 * UI + 50]))
    assert v == pytest.approx([0.02, -0.02])


# ---- strobe and word ----------------------------------------------------------------------

def test_clock_phase_follows_the_code_modulo_the_period():
    link = model.Link(blocks(), aperture=False)
    assert link.clock_phase("e", 0) == pytest.approx(40.0)
    assert link.clock_phase("e", 100) == pytest.approx((40.0 + 150.0) % T6)
    assert link.clock_phase("o", 10) == pytest.approx(40.0 + UI + 15.0)


def test_word_plan_holds_sixteen_consecutive_bits_in_time_order():
    link = model.Link(blocks(), aperture=False)
    shift, taus = link.word_shift(0)
    # every sample lands inside its bit at dq: launch + flight <= tau + instant < + UI
    assert np.all(taus + link.instant >= link.flight) and np.all(taus + link.instant < link.flight + UI)
    # odd samples (ck_o) one UI before even ones: the same phase within the bit
    assert taus[0] == pytest.approx(taus[1]) and taus[2] == pytest.approx(taus[3])
    # a UI more of delay moves the reset release and every sample one UI later, so each word
    # holds the next line bits: the shift falls by one (not by two, and does not grow)
    codes = 52                                  # 52 x 1.5 ps = 78 ps, within 0.125 ps of a UI
    shift2, taus2 = link.word_shift(codes)
    assert shift2 == shift - 1
    assert np.all(np.abs(((taus2 - taus) % UI) - (codes * 1.5) % UI) < 1e-6)


def test_rn_release_is_half_a_period_after_a_ck_e_edge():
    link = model.Link(blocks(), aperture=False)
    t = link.rn_release(0)
    assert (t - 40.0) % T6 == pytest.approx(T6 / 2)
    assert t >= sims.RN_AFTER_PS


# ---- peak distortion and margin -----------------------------------------------------------

def test_pd_levels_of_an_isi_free_channel_are_the_levels():
    link = model.Link(blocks(), aperture=False)
    one, zero = link.pd_levels(np.array([100.0 + UI / 2]), 0, crosstalk=False, aperture=False)
    assert one[0] == pytest.approx(0.65) and zero[0] == pytest.approx(0.05)


def test_pd_levels_take_the_worst_neighbour():
    # 20 ps edges centred 100 ps after launch: 5 ps before the edge the next bit's edge has
    # not started, 5 ps after this bit's edge it is 0.75 of the way (0.45 V of 0.6)
    link = model.Link(blocks(), aperture=False)
    one, zero = link.pd_levels(np.array([105.0]), 0, crosstalk=False, aperture=False)
    assert one[0] == pytest.approx(0.05 + 0.45)
    assert zero[0] == pytest.approx(0.65 - 0.45)


def test_pd_crosstalk_takes_both_signs():
    link = model.Link(blocks(xt=0.02), aperture=False)
    lo, hi = link.pd_crosstalk("a", np.array([100.0 + UI / 2]), aperture=False)
    assert lo[0] <= 0 <= hi[0]
    assert hi[0] - lo[0] <= 2 * 0.02 + 1e-12


def test_margins_take_random_jitter_and_noise_at_each_edge():
    # ideal eye: open from the edge's end (110 ps) to the next edge's start (90 + UI); the
    # 20 ps edges of 0.6 V cross the band at 30 mV/ps, so 1 mV of noise adds 1/30 ps to 1 ps of
    # jitter in quadrature and each edge moves 7.034 x 1.000555 ps inward
    link = model.Link(blocks(), aperture=False)
    code = 0
    shift, taus = link.word_shift(code)
    m = link.margins(code, 32)
    dv = link.voltage_band()[0]
    edge = 20.0 * (0.3 + dv) / 0.6
    t_left = 90.0 + edge - link.instant
    t_right = 90.0 + UI + (20.0 - edge) - link.instant
    for name, j in (("e", 1), ("o", 0)):
        left, right = m[name]
        assert left == pytest.approx(taus[j] - t_left - RANDOM_PS, abs=0.01)
        assert right == pytest.approx(t_right - RANDOM_PS - taus[j], abs=0.01)


def test_voltage_band_adds_its_terms():
    # the shared vref takes the mean of the two offsets: 3 x 10 mV / sqrt(2) is left; noise is
    # counted at the edges with the jitter, not in the band
    link = model.Link(blocks(offset_mv=10.0, hysteresis_mv=8.0), aperture=False)
    dv, terms = link.voltage_band()
    assert terms["offset"] == pytest.approx(0.0212132, abs=1e-6)
    assert terms["hysteresis"] == pytest.approx(0.004)
    assert terms["vref_step"] == pytest.approx(0.7 / 256)
    assert set(terms) == {"offset", "hysteresis", "vref_step"}
    assert dv == pytest.approx(sum(terms.values()))


def test_edge_sigma_adds_noise_through_the_slope_in_quadrature():
    assert model.edge_sigma_ps(0.002) == pytest.approx(math.hypot(1.0, 0.5))
    assert model.edge_sigma_ps(-0.002) == pytest.approx(math.hypot(1.0, 0.5))
    assert model.edge_sigma_ps(0.0) == math.inf


# ---- what training sees -------------------------------------------------------------------

def test_replica_divides_the_supply():
    rep = model.Replica(0.7, 0.0, blocks()["z_pu"], blocks()["z_pd"])
    # pull-up code 42 enables 43 segments: 2150 / 43 = 50 ohm against RZQ 50 ohm
    assert rep.cmp_in(0, 0, 42, 0) == pytest.approx(0.35)
    assert rep.cmp_in(1, 0, 0, 0) == pytest.approx(0.35)
    # pull-down 45 (46 segments, 50 ohm) against pull-up 42 (50 ohm)
    assert rep.cmp_in(0, 1, 42, 45) == pytest.approx(0.35)
    assert rep.cmp_in(0, 1, 42, 22) > 0.35 > rep.cmp_in(0, 1, 42, 60)


def test_replica_comparator_holds_its_decision_inside_its_hysteresis():
    rep = model.Replica(0.7, 0.010, blocks()["z_pu"], blocks()["z_pd"])
    assert rep.decision(1, 0, 0, 0, 31) == 1         # 0.35 V against 0.3445 + 0.005
    assert rep.decision(1, 0, 0, 0, 32) == 1         # 0.35 against 0.35 - 0.005: held
    assert rep.decision(1, 0, 0, 0, 33) == 0         # against 0.3555 - 0.005


def test_training_link_delivers_the_sent_words_at_its_shift(tmp_path):
    path = tmp_path / "model.json"
    model.save(blocks(), path)
    link = model.training_link(str(path))
    shift, _ = link.link.word_shift(0)
    words = [0x1234 + 977 * k & 0xFFFF for k in range(12)]
    got = [link.word(w, 0, 32) for w in words]
    bits = np.concatenate([((np.array(words) >> k) & 1)[:, None] for k in range(16)], axis=1).ravel()
    rx = np.concatenate([((np.array(got) >> k) & 1)[:, None] for k in range(16)], axis=1).ravel()
    # received bit 16 r + j is line bit 16 (r - latency) + j - (shift mod 16)
    lag = 16 * link.latency + shift % 16
    tail = rx[16 * 6:]
    assert np.array_equal(tail, bits[16 * 6 - lag:len(bits) - lag])


def test_load_refuses_a_model_without_its_strobe(tmp_path):
    path = tmp_path / "model.json"
    model.save(blocks(), path)
    data = json.loads(path.read_text())
    del data["strobe"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_margin_ui_is_twice_the_smaller_side_not_the_sum():
    # the instant sits 14.6 ps from the left edge at 1e-12 and 48.3 ps from the right one; moving
    # it 20 ps later moves 20 ps from one side to the other and keeps the sum
    link = model.Link(blocks(), aperture=False)
    m = link.margins(0, 32)
    assert m["e"][0] < m["e"][1]
    assert link.margin_ui(0, 32) == pytest.approx(2 * m["e"][0] / UI)
    assert link.margin_ui(0, 32) < sum(m["e"]) / UI - 0.4
    late = model.Link(blocks(), aperture=False)
    late.t_cke0 += 20.0
    late.t_cko0 += 20.0
    m_late = late.margins(0, 32)
    for name in ("e", "o"):
        assert m_late[name][0] == pytest.approx(m[name][0] + 20.0, abs=0.6)
        assert m_late[name][1] == pytest.approx(m[name][1] - 20.0, abs=0.6)
    assert late.margin_ui(0, 32) == pytest.approx(2 * min(min(v) for v in m_late.values()) / UI)


def test_lone_bit_correction_reaches_waveform_eye_and_training_alike(tmp_path):
    # a lone one measured 50 mV under its two superposed edges at its middle
    plain = model.Link(blocks(), aperture=False)
    link = model.Link(blocks(shrink=0.05), aperture=False)
    t0 = sims.line_bit_time_ps(0)
    mid = t0 + 100.0 + UI / 2
    assert plain.victim([0, 1, 0], [mid + UI]) == pytest.approx([0.65], abs=1e-3)
    assert link.victim([0, 1, 0], [mid + UI]) == pytest.approx([0.60], abs=1e-3)
    # a run of two ones takes no correction at the middle of its first bit
    assert link.victim([0, 1, 1, 0], [mid + UI]) == pytest.approx([0.65], abs=1e-3)
    # the lowest one and the highest zero of the eye are the lone bits'
    one, zero = link.pd_levels(np.array([UI / 2 + 100.0]), 0, crosstalk=False, aperture=False)
    assert one[0] == pytest.approx(0.60, abs=1e-3) and zero[0] == pytest.approx(0.10, abs=1e-3)
    # training sees the same lone one, with the strobe placed so that code 0 samples near the
    # middle of the bit whatever the serializer's clock-to-y at tt
    data = blocks(shrink=0.05)
    _, taus = model.Link(data, aperture=False).word_shift(0)
    move = (100.0 + UI / 2) - float(np.mean(taus))
    data["strobe"]["t_cke_ref_ps"] += move
    data["strobe"]["t_cko_ref_ps"] += move
    path = tmp_path / "model.json"
    model.save(data, path)
    tl = model.training_link(str(path))
    tl.link.u = np.array([0.0])
    shift, taus = tl.link.word_shift(0)
    line = 200
    tl.bits = [0] * 400
    tl.bits[line] = 1
    tl.plans.clear()
    shifts, q, tables = tl._plan(0, 32)
    assert tables["one"].shape == tables["rise"].shape
    # the sampled bit's own column (q = 0) carries the lone one's dip at its sampling instant
    col = list(q).index(0)
    want = -0.05 * np.clip(1 - np.abs(taus - (100.0 + UI / 2)) / 20.0, 0, None)
    assert tables["one"][:, col] == pytest.approx(want, abs=1e-3)
    assert np.all(want < -0.005)


# ---- drawn offsets -------------------------------------------------------------------------

def test_drawn_offsets_move_each_threshold_and_replace_the_band_term():
    drawn = model.Link(blocks(offset_mv=10.0), aperture=False, offsets_mv={"e": 30.0, "o": -30.0})
    assert drawn.voltage_band()[1]["offset"] == 0.0
    assert drawn.offsets == {"e": pytest.approx(0.030), "o": pytest.approx(-0.030)}
    # 20 ps edges of 0.6 V: 30 mV off the middle moves each deterministic edge 1 ps inward
    m_plain = model.Link(blocks(), aperture=False).margins(0, 32)
    m_drawn = drawn.margins(0, 32)
    for name in ("e", "o"):
        for got, want in zip(m_drawn[name], m_plain[name]):
            assert got == pytest.approx(want - 1.0, abs=0.01)


def test_saved_offsets_reach_training():
    link = model.TrainingLink(dict(blocks(), offsets_mv={"e": 20.0, "o": -5.0}))
    assert link.link.offsets == {"e": pytest.approx(0.020), "o": pytest.approx(-0.005)}
    assert model.TrainingLink(blocks()).link.offsets == {"e": 0.0, "o": 0.0}


# ---- the printed margin ---------------------------------------------------------------------

def hand_sides(link, vref_code=32):
    """Left and right margins of the ramp eye at 1e-12, solved by hand: the 20 ps edges of 0.6 V
    cross vref + dv 20 (0.3 + dv) / 0.6 ps after their start at 90 ps, and the eye closes again
    as far before the next bit's edges end; jitter and noise take RANDOM_PS off each edge."""
    dv = link.voltage_band()[0]
    edge = 20.0 * (0.3 + dv) / 0.6
    t_left, t_right = 90.0 + edge, 90.0 + UI + 20.0 - edge
    out = {}
    for name, (tau, _) in link.sampling_points(0).items():
        out[name] = (tau - t_left - RANDOM_PS, t_right - RANDOM_PS - tau)
    return out


@pytest.mark.parametrize("move_ps, smaller", [(0.0, 0), (40.0, 1)])
def test_printed_margin_is_twice_the_smaller_side(move_ps, smaller):
    data = blocks()
    data["strobe"]["t_cke_ref_ps"] += move_ps
    data["strobe"]["t_cko_ref_ps"] += move_ps
    link = model.Link(data, aperture=False)
    want = hand_sides(link)
    left, right = want["e"]
    assert abs(left - right) > 20.0 and (left > right) == bool(smaller)
    got = budgets.tables(link, 0, 32)
    for name in ("e", "o"):
        assert got[name]["left_ps"] == pytest.approx(want[name][0], abs=0.02)
        assert got[name]["right_ps"] == pytest.approx(want[name][1], abs=0.02)
    expected = 2 * min(min(v) for v in want.values()) / UI
    assert got["margin_ui"] == pytest.approx(expected, abs=0.002)
    assert got["lane_phase_margin_ui"] == pytest.approx(expected, abs=0.002)
    assert link.margin_ui(0, 32) == pytest.approx(expected, abs=0.002)


# ---- the aggressors' phase ------------------------------------------------------------------

def test_phase_sweep_finds_crosstalk_that_reaches_the_edge_at_another_phase():
    # 0.1 V from each aggressor in a triangle 6 ps wide, 50 ps after its edge. At the lane's phase
    # (15 ps) it lands 65 ps after the launch, where both levels are flat and 0.45 V clears the
    # band. 40 ps later it lands on the rising edge, where the lowest one meets vref + dv only
    # once the edge has climbed 0.2 V more (up to 6.7 ps later)
    clean = model.Link(blocks(), aperture=False)
    link = model.Link(blocks(xt=0.1, xt_width=3.0), aperture=False)
    assert link.aggressor_offset_ps() == pytest.approx(15.0)
    at_lane = link.margins(0, 32)
    for name, sides in clean.margins(0, 32).items():
        assert at_lane[name] == pytest.approx(sides, abs=1e-9)

    sweep = link.phase_sweep(0, 32)
    phases = [p for p, _ in sweep]
    assert len(phases) == model.PHASE_STEPS and phases[-1] < UI
    phase, worst = link.worst_phase(0, 32)
    left_clean = clean.margins(0, 32)["e"][0]
    assert 40.0 - 3.0 < phase - 15.0 < 40.0 + 3.0
    assert left_clean - 7.0 < worst["e"][0] < left_clean - 4.5
    assert model.margin_ui(worst) < model.margin_ui(at_lane) - 0.1

    got = budgets.tables(link, 0, 32)
    assert got["phase_ps"] == pytest.approx(phase)
    assert got["margin_ui"] == pytest.approx(model.margin_ui(worst), abs=0.002)
    assert got["lane_phase_margin_ui"] == pytest.approx(model.margin_ui(at_lane), abs=1e-9)


# ---- ck_o alone, a known offset and hysteresis ------------------------------------------------

def ramp_sides(link, tau, offset_v=0.0):
    """The ramp eye's sides at a clock time tau after the bit's launch, solved by hand, for a
    sampler whose threshold lies offset_v off 0.35 V: each deterministic edge moves inward by
    20 (|offset| + dv) / 0.6 ps, and jitter and noise take RANDOM_PS more."""
    dv = link.voltage_band()[0]
    inward = 20.0 * (abs(offset_v) + dv) / 0.6
    t_left = 100.0 + inward - link.instant
    t_right = 100.0 + UI - inward - link.instant
    return tau - t_left - RANDOM_PS, t_right - RANDOM_PS - tau


def test_ck_o_alone_skewed_moves_its_own_margins_by_exactly_the_skew():
    # both clocks sample the same phase of their bits; ck_o 5 ps early takes 5 ps from its left
    # side and gives them to its right, ck_e keeps its sides, and ck_o's left binds
    plain = model.Link(blocks(), aperture=False)
    link = model.Link(blocks(), aperture=False, cko_skew_ps=-5.0)
    _, taus = plain.word_plan(0)
    assert taus[0] == pytest.approx(taus[1])
    m = link.margins(0, 32)
    want_e = ramp_sides(link, taus[1])
    want_o = ramp_sides(link, taus[0] - 5.0)
    assert m["e"] == pytest.approx(want_e, abs=0.01)
    assert m["o"] == pytest.approx(want_o, abs=0.01)
    assert m["o"][0] == pytest.approx(plain.margins(0, 32)["o"][0] - 5.0, abs=0.01)
    assert want_o[0] < min(want_e)
    assert link.margin_ui(0, 32) == pytest.approx(2 * want_o[0] / UI, abs=0.0003)
    _, worst = link.worst_phase(0, 32)
    assert model.margin_ui(worst) == pytest.approx(2 * want_o[0] / UI, abs=0.0003)


def test_the_step_left_after_the_trim_counts_at_the_sign_that_costs_ck_o_most():
    # ck_o's left side is the smaller, so the early step (2 ps) counts and the late one (3 ps)
    # does not; the budget's skew row is twice the step on ck_o and nothing on ck_e
    link = model.Link(blocks(), aperture=False, cko_step_ps=(2.0, 3.0))
    _, taus = link.word_plan(0)
    want_e = ramp_sides(link, taus[1])
    want_o = ramp_sides(link, taus[0] - 2.0)
    m = link.margins(0, 32)
    assert m["e"] == pytest.approx(want_e, abs=0.01)
    assert m["o"] == pytest.approx(want_o, abs=0.01)
    assert link.margin_ui(0, 32) == pytest.approx(2 * want_o[0] / UI, abs=0.0003)
    got = budgets.tables(link, 0, 32)
    rows = {name: dict(got[name]["timing"]) for name in ("e", "o")}
    assert rows["o"]["ck_o skew left after the trim"] == pytest.approx(-4.0, abs=0.01)
    assert rows["e"]["ck_o skew left after the trim"] == 0.0
    for name, want in (("e", want_e), ("o", want_o)):
        assert rows[name]["random jitter and noise, 7.03 x rss an edge"] == pytest.approx(
            -2 * RANDOM_PS, abs=0.01)
        total = sum(v for k, v in got[name]["timing"] if not k.startswith("margin"))
        assert total == pytest.approx(2 * min(want), abs=0.02)
    assert got["margin_ui"] == pytest.approx(2 * want_o[0] / UI, abs=0.0003)
    # with both clocks 40 ps later the right side is the smaller, and the late step counts
    data = blocks()
    data["strobe"]["t_cke_ref_ps"] += 40.0
    data["strobe"]["t_cko_ref_ps"] += 40.0
    late = model.Link(data, aperture=False, cko_step_ps=(2.0, 3.0))
    _, taus = late.word_plan(0)
    want = ramp_sides(late, taus[0] + 3.0)
    assert want[1] < want[0]
    assert late.margins(0, 32)["o"] == pytest.approx(want, abs=0.01)


def test_a_known_offset_pair_and_hysteresis_narrow_each_eye_by_hand():
    # 12 mV of hysteresis: the band is 6 mV and half a vref step (1.367 mV). ck_e decides 30 mV
    # above vref and ck_o 12 mV below: each edge of ck_e's eye moves 20 (30 + 7.367) / 600 ps
    # inward (1.246 ps), ck_o's 20 (12 + 7.367) / 600 ps (0.646 ps). ck_o also samples 3 ps
    # early, so its left side binds
    link = model.Link(blocks(hysteresis_mv=12.0), aperture=False,
                      offsets_mv={"e": 30.0, "o": -12.0}, cko_skew_ps=-3.0)
    dv, terms = link.voltage_band()
    assert dv == pytest.approx(0.006 + 0.7 / 256)
    _, taus = model.Link(blocks(), aperture=False).word_plan(0)
    m = link.margins(0, 32)
    want_e = ramp_sides(link, taus[1], 0.030)
    want_o = ramp_sides(link, taus[0] - 3.0, -0.012)
    assert m["e"] == pytest.approx(want_e, abs=0.01)
    assert m["o"] == pytest.approx(want_o, abs=0.01)
    plain = model.Link(blocks(), aperture=False).margins(0, 32)
    assert plain["e"][0] - m["e"][0] == pytest.approx(20.0 * (0.030 + 0.006) / 0.6, abs=0.01)
    assert plain["o"][1] - m["o"][1] == pytest.approx(20.0 * (0.012 + 0.006) / 0.6 - 3.0,
                                                      abs=0.01)
    assert want_o[0] < min(want_e)
    assert link.margin_ui(0, 32) == pytest.approx(2 * want_o[0] / UI, abs=0.0003)


def test_the_offset_sigma_and_hysteresis_in_the_band_by_hand():
    # undrawn: 3 x 10 mV / sqrt(2) of offset, half of 8 mV of hysteresis, half a vref step,
    # 26.58 mV in all, move each edge 0.886 ps inward; ck_o samples 2 ps late, so its right
    # side binds
    link = model.Link(blocks(offset_mv=10.0, hysteresis_mv=8.0), aperture=False, cko_skew_ps=2.0)
    dv = link.voltage_band()[0]
    assert dv == pytest.approx(0.03 / math.sqrt(2) + 0.004 + 0.7 / 256)
    data = blocks()
    data["strobe"]["t_cke_ref_ps"] += 40.0
    data["strobe"]["t_cko_ref_ps"] += 40.0
    link = model.Link(dict(data, sampler=dict(data["sampler"], offset_sigma_mv=10.0,
                                              hysteresis_mean_mv=8.0)),
                      aperture=False, cko_skew_ps=2.0)
    _, taus = model.Link(data, aperture=False).word_plan(0)
    m = link.margins(0, 32)
    plain = model.Link(data, aperture=False).margins(0, 32)
    want = {"e": ramp_sides(link, taus[1]), "o": ramp_sides(link, taus[0] + 2.0)}
    for name in ("e", "o"):
        assert m[name] == pytest.approx(want[name], abs=0.01)
    assert plain["e"][1] - m["e"][1] == pytest.approx(
        20.0 * (0.03 / math.sqrt(2) + 0.004) / 0.6, abs=0.01)
    assert want["o"][1] < min(want["e"])
    assert link.margin_ui(0, 32) == pytest.approx(2 * want["o"][1] / UI, abs=0.0003)


def test_noise_on_a_shallow_edge_widens_the_random_term_by_hand():
    # 120 mV edges over 60 ps cross the band at 2 mV/ps: 1 mV of noise is 0.5 ps, and with 1 ps
    # of jitter each edge moves 7.034 x 1.118 = 7.864 ps inward; ck_o samples 4 ps early
    data = blocks(rise_even=0.12, fall_even=0.12, rise_odd=0.12, fall_odd=0.12, width=60.0)
    data["tx"]["v_low"], data["tx"]["v_high"] = 0.29, 0.41
    link = model.Link(data, aperture=False, cko_skew_ps=-4.0)
    dv = link.voltage_band()[0]
    _, taus = model.Link(data, aperture=False).word_plan(0)
    inward = 60.0 * dv / 0.12
    random = 7.034 * math.hypot(1.0, 0.5)
    t_left = 100.0 + inward - link.instant
    t_right = 100.0 + UI - inward - link.instant
    m = link.margins(0, 32)
    want = {"e": (taus[1] - t_left - random, t_right - random - taus[1]),
            "o": (taus[0] - 4.0 - t_left - random, t_right - random - taus[0] + 4.0)}
    for name in ("e", "o"):
        assert m[name] == pytest.approx(want[name], abs=0.01)
    assert link.margin_ui(0, 32) == pytest.approx(2 * want["o"][0] / UI, abs=0.0003)
    got = budgets.tables(link, 0, 32)
    assert got["e"]["sigma_ps"] == pytest.approx((math.hypot(1.0, 0.5),) * 2, abs=1e-3)
    assert got["e"]["slopes_mv_ps"] == pytest.approx((2.0, 2.0), abs=1e-3)
