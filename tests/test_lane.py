# ---------------------------------------------------------------------------------------------
# test_lane.py    Lane bit streams, comparison and eye read
# ---------------------------------------------------------------------------------------------
"""Tests of the lane's bit streams and comparison (no long simulation here)."""
import pathlib

import numpy as np
import pytest

from ambl import eye, lanecheck, prbs, txclk

# PRBS7 x^7 + x^6 + 1 from the all-ones register, solved by hand with b[k] = b[k-7] xor b[k-6]:
# b0..b5 = 1 xor 1 = 0; b6 = b[-1] xor b0 = 1; b7..b11 = 0; b12 = b5 xor b6 = 1;
# b13 = b6 xor b7 = 1; b14..b17 = 0; b18 = b11 xor b12 = 1; b19 = b12 xor b13 = 0; b20 = 1.
PRBS7_START = "000000100000110000101"


def test_prbs7_start_matches_hand_solution():
    bits = prbs.prbs7_bits(len(PRBS7_START))
    assert "".join(str(b) for b in bits) == PRBS7_START


def test_prbs7_polynomial_and_period():
    bits = prbs.prbs7_bits(3 * 127)
    k = np.arange(7, len(bits))
    assert np.array_equal(bits[k], bits[k - 7] ^ bits[k - 6])       # x^7 + x^6 + 1
    assert np.array_equal(bits[127:254], bits[:127])                 # period 127
    assert bits[:127].sum() == 64                                    # 2^6 ones a period
    runs = "".join(str(b) for b in np.concatenate([bits[:127], bits[:7]]))
    assert "0000000" not in runs and "1111111" in runs               # longest runs


def test_prbs9_period_and_seeds_differ():
    a = prbs.prbs9_bits(1100, seed=0x1FF)
    b = prbs.prbs9_bits(1100, seed=0x0A5)
    assert np.array_equal(a[511:1022], a[:511])
    assert not np.array_equal(a[:511], b[:511])
    with pytest.raises(ValueError):
        prbs.prbs9_bits(10, seed=0)


def test_words_bit0_first():
    bits = prbs.prbs7_bits(64)
    words = prbs.words_from_bits(bits)
    assert words[0] == sum(int(bits[k]) << k for k in range(16))
    assert np.array_equal(prbs.bits_from_words(words), bits)


def _received(sent_bits, shift, garbage_seed=3):
    """Receiver view: `shift` garbage bits, then the sent stream, then a held tail."""
    rng = np.random.default_rng(garbage_seed)
    head = rng.integers(0, 2, shift).astype(np.uint8)
    tail = np.tile(sent_bits[-16:], 2)
    r = np.concatenate([head, sent_bits, tail])
    return r[: 16 * (len(r) // 16)]


def test_compare_clean_stream():
    sent = prbs.prbs7_bits(22 * 16)
    res = lanecheck.compare_bits(sent, _received(sent, 48))
    assert res["errors"] == 0
    assert res["shift_bits"] == 48 and res["word_shift_bits"] == 0
    assert res["bits_compared"] == len(sent)


def test_compare_shifted_stream_finds_bit_offset():
    sent = prbs.prbs7_bits(22 * 16)
    recv = _received(sent, 16 * 3 + 5)
    res = lanecheck.compare_bits(sent, recv)
    assert res["errors"] == 0
    assert res["word_shift_bits"] == 5 and res["latency_words"] == 3
    # a single flipped bit is counted once
    recv[100] ^= 1
    assert lanecheck.compare_bits(sent, recv)["errors"] == 1


def test_compare_counts_only_bits_matched_to_sent_bits():
    sent = prbs.prbs7_bits(20 * 16)
    recv = _received(sent, 40)
    recv[:40] ^= 1                     # garbage before the first sent bit: not compared
    res = lanecheck.compare_bits(sent, recv)
    assert res["errors"] == 0 and res["bits_compared"] == len(sent)


@pytest.mark.parametrize("level", [0, 1])
def test_compare_dead_stream_gives_errors(level):
    sent = prbs.prbs7_bits(22 * 16)
    recv = np.full(22 * 16, level, dtype=np.uint8)
    res = lanecheck.compare_bits(sent, recv)
    assert res["dead"]
    assert res["errors"] > 0.3 * res["bits_compared"]
    assert res["bits_compared"] >= lanecheck.MIN_OVERLAP_BITS


def test_compare_words_roundtrip():
    sent_words = prbs.prbs7_words(20)
    recv_words = np.concatenate([[0x1234, 0xFFFF], sent_words])
    res = lanecheck.compare_words(sent_words, recv_words)
    assert res["errors"] == 0 and res["latency_words"] == 2 and res["word_shift_bits"] == 0


def test_compare_at_the_logic_shift_searches_whole_words_only():
    # seven words, shorter than the PRBS7 period: 8 words of latency (128 = 127 + 1 bits) would
    # otherwise line a wrong bit shift up with the next period
    sent = prbs.prbs7_bits(7 * 16)
    recv = _received(sent, 16 * 3 + 5)
    words_s, words_r = prbs.words_from_bits(sent), prbs.words_from_bits(recv)
    res = lanecheck.compare_words_at_shift(words_s, words_r, 5)
    assert res["errors"] == 0 and res["latency_words"] == 3 and res["word_shift_bits"] == 5
    # one bit off either way compares PRBS7 with a shifted copy of itself: about half wrong
    for wrong in (4, 6):
        bad = lanecheck.compare_words_at_shift(words_s, words_r, wrong)
        assert bad["word_shift_bits"] == wrong
        assert bad["errors"] > 0.3 * bad["bits_compared"]


@pytest.mark.parametrize("shift", [-1, 16])
def test_compare_at_shift_refuses_a_shift_outside_the_word(shift):
    words = prbs.prbs7_words(20)
    with pytest.raises(lanecheck.CompareError):
        lanecheck.compare_words_at_shift(words, words, shift)


def test_compare_refuses_too_short():
    with pytest.raises(lanecheck.CompareError):
        lanecheck.compare_bits(prbs.prbs7_bits(8), prbs.prbs7_bits(8))


def test_words_at_instants():
    t = np.linspace(0, 1, 11)
    rails = [np.where(t > 0.5, 0.7, 0.0) if k % 2 else np.zeros_like(t) for k in range(16)]
    w = lanecheck.words_at_instants(t, rails, [0.2, 0.9], 0.35)
    assert list(w) == [0, 0xAAAA]


def _nrz(bits, ui_ps=78.125, t0_ps=10.0, edge_ps=15.0, v0=0.1, v1=0.6, step_ps=0.25):
    """Ideal NRZ with linear edges of edge_ps centred on the bit boundaries."""
    t = np.arange(0.0, t0_ps + (len(bits) + 1) * ui_ps, step_ps)
    v = np.full_like(t, v1 if bits[0] else v0)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tb = t0_ps + k * ui_ps
            a, b = (v1, v0) if bits[k - 1] else (v0, v1)
            ramp = np.clip((t - (tb - edge_ps / 2)) / edge_ps, 0, 1)
            v = np.where(t >= tb - edge_ps / 2, a + (b - a) * ramp, v)
    for k in range(len(bits)):                        # each bit's flat part
        lo, hi = t0_ps + k * ui_ps + edge_ps / 2, t0_ps + (k + 1) * ui_ps - edge_ps / 2
        v = np.where((t >= lo) & (t <= hi), v1 if bits[k] else v0, v)
    return t, v


def test_eye_of_ideal_nrz():
    from ambl import eye
    ui = 78.125
    bits = prbs.prbs7_bits(200)
    t, v = _nrz(bits, ui)
    vth = 0.35
    phase = eye.bit_phase_ps(t, v, vth, ui, 100, 15000)
    assert abs(eye.wrap_ps(phase - 10.0, ui)) < 0.5            # boundaries at 10 ps + k UI
    starts, lab, agree = eye.label_bits(t, v, vth, bits, phase, ui, 100, 15000)
    assert agree == 1.0
    p, top, bottom = eye.fold(t, v, starts, lab, ui)
    assert abs(eye.eye_at(p, top, bottom, ui / 2, ui) - 0.5) < 1e-6  # full swing at the centre
    width, centre = eye.open_run(p, top, bottom, vth, ui)
    assert abs(width - ui) < 1.0                # open everywhere but at the crossing instant
    assert abs(eye.wrap_ps(centre - ui / 2, ui)) < 1.0


def test_eye_closed_by_inverted_bits_reads_negative():
    from ambl import eye
    ui = 78.125
    bits = prbs.prbs7_bits(150)
    t, v = _nrz(bits, ui)
    starts = 10.0 + ui * np.arange(2, 140)
    wrong = 1 - bits[2:140]                      # labels that disagree with the waveform
    p, top, bottom = eye.fold(t, v, starts, wrong, ui)
    assert eye.eye_at(p, top, bottom, ui / 2, ui) < 0
    assert eye.open_run(p, top, bottom, 0.35, ui)[0] == 0.0


# ---------------------------------------------------------------------------------------------
# the eye where each sampler reads it

# NRZ of amplitude 0.5 V with 40 ps linear edges centred on boundaries at 10 ps + k x 80 ps. A
# UI's inner height at phase p after its boundary is p / 40 V up to 20 ps, 0.5 V in the middle
# and (80 - p) / 40 V from 60 ps. Every corner of it falls on the 0.25 ps sample grid.
EYE_UI_PS = 80.0
EYE_T0_PS = 10.0
EYE_EDGE_PS = 40.0
EYE_BITS = prbs.prbs7_bits(160)
EYE_T_PS = np.arange(0.0, EYE_T0_PS + 161 * EYE_UI_PS, 0.25)
EYE_WINDOW = (400.0, 12000.0)


def _slow_nrz():
    v = np.full_like(EYE_T_PS, 0.6 if EYE_BITS[0] else 0.1)
    for k in range(1, len(EYE_BITS)):
        start = EYE_T0_PS + k * EYE_UI_PS - EYE_EDGE_PS / 2
        ramp = np.clip((EYE_T_PS - start) / EYE_EDGE_PS, 0.0, 1.0)
        level = 0.1 + 0.5 * EYE_BITS[k - 1]
        step = 0.5 * (int(EYE_BITS[k]) - int(EYE_BITS[k - 1]))
        v = np.where(EYE_T_PS >= start, level + step * ramp, v)
    return v


def _clock(rise_ps, high_ps=96.0, period_ps=2 * EYE_UI_PS, edge_ps=10.0):
    """0 to 0.7 V, rising through 0.35 V at rise_ps + k period, high for high_ps."""
    phase = (EYE_T_PS - rise_ps + edge_ps / 2) % period_ps
    up = np.clip(phase / edge_ps, 0.0, 1.0)
    down = np.clip((phase - high_ps) / edge_ps, 0.0, 1.0)
    return 0.7 * (up - down)


def _read(clock_phases, instant_ps, u_ps, wave=None, clocks=None):
    if clocks is None:
        clocks = {name: _clock(EYE_T0_PS + k * EYE_UI_PS + ph)
                  for k, (name, ph) in enumerate(clock_phases.items())}
    return eye.sampler_eye(EYE_T_PS, _slow_nrz() if wave is None else wave, 0.35, EYE_BITS,
                           EYE_UI_PS, *EYE_WINDOW, clocks, 0.35, instant_ps, u_ps)


def test_eye_at_each_sampling_instant_solved_by_hand():
    """ck_e 4 ps and ck_o 60 ps after the boundary, instant 6 ps: read at 10 ps (0.25 V) and
    66 ps (0.35 V). A wrong sign of the instant gives 0.05 V, twice it 0.2 V, half of it
    0.175 V, and falling crossings in place of rising ones 0.5 and 0.05 V."""
    out = _read({"ck_e": 4.0, "ck_o": 60.0}, 6.0, [6.0])
    assert out["clock_phase_ps"]["ck_e"] == pytest.approx(4.0, abs=0.01)
    assert out["clock_phase_ps"]["ck_o"] == pytest.approx(60.0, abs=0.01)
    assert out["at_instant"]["ck_e"] == pytest.approx(0.25, abs=0.002)
    assert out["at_instant"]["ck_o"] == pytest.approx(0.35, abs=0.002)
    assert out["at_clock"]["ck_e"] == pytest.approx(0.10, abs=0.002)
    assert out["at_clock"]["ck_o"] == pytest.approx(0.50, abs=0.002)
    assert min(out["at_instant"].values()) == pytest.approx(0.25, abs=0.002)
    assert out["agreement"] == 1.0


def test_weighted_height_over_a_window_across_the_edge_solved_by_hand():
    """ck_e's window spans 14 to 26 ps after the boundary in four equal weights (u = 0, 4, 8,
    12 ps, instant 6 ps). The edge ends at 20 ps, so the worst one reads the ramp at 0.85,
    0.95, 1, 1 of its swing: v_s = 0.95, height 0.5 (2 x 0.95 - 1) = 0.45 V. ck_o's window
    lies on the flat part (0.5 V); both read 0.5 V at the instant."""
    out = _read({"ck_e": 14.0, "ck_o": 30.0}, 6.0, [0.0, 4.0, 8.0, 12.0])
    assert out["weighted"]["ck_e"] == pytest.approx(0.45, abs=0.001)
    assert out["weighted"]["ck_o"] == pytest.approx(0.50, abs=0.001)
    assert out["at_instant"]["ck_e"] == pytest.approx(0.50, abs=0.001)


def test_weighted_height_of_a_single_point_is_the_height_at_it():
    out = _read({"ck_e": 4.0, "ck_o": 60.0}, 6.0, [6.0])
    for name in ("ck_e", "ck_o"):
        assert out["weighted"][name] == pytest.approx(out["at_instant"][name], abs=0.002)


def test_weighted_window_past_the_ui_stays_with_its_bit():
    """ck_o 64 ps after the boundary, instant 6 ps, u = 2, 10 and 18 ps: the window reads 66, 74
    and 82 ps, the last past the UI on the same falling edge. The ramp is linear there, so the
    height is that at 74 ps, 0.15 V; read at 2 ps of the same UI instead it would be 0.183 V."""
    out = _read({"ck_e": 30.0, "ck_o": 64.0}, 6.0, [2.0, 10.0, 18.0])
    assert out["at_instant"]["ck_o"] == pytest.approx(0.25, abs=0.002)
    assert out["weighted"]["ck_o"] == pytest.approx(0.15, abs=0.002)


@pytest.mark.parametrize("case", ["nan_wave", "short_wave", "dead_clock", "no_clock",
                                  "nan_instant", "no_window", "flat_wave"])
def test_eye_read_with_missing_or_garbled_input_fails(case):
    wave = _slow_nrz()
    clocks = {"ck_e": _clock(EYE_T0_PS + 4.0), "ck_o": _clock(EYE_T0_PS + EYE_UI_PS + 60.0)}
    instant, u = 6.0, [6.0]
    if case == "nan_wave":
        wave[5000] = np.nan
    elif case == "short_wave":
        wave = wave[:-10]
    elif case == "dead_clock":
        clocks["ck_o"] = np.zeros_like(EYE_T_PS)
    elif case == "no_clock":
        clocks = {}
    elif case == "nan_instant":
        instant = float("nan")
    elif case == "no_window":
        u = []
    elif case == "flat_wave":
        wave = np.full_like(EYE_T_PS, 0.1)
    with pytest.raises(ValueError):
        _read(None, instant, u, wave=wave, clocks=clocks)


# ---------------------------------------------------------------------------------------------
# transient outputs
# ---------------------------------------------------------------------------------------------

CASES = pathlib.Path(__file__).parent / "cases"


def test_full_output_reaches_its_stop_time():
    t, cols = lanecheck.read_transient(CASES / "lane_full.dat", 2000.0, 3)
    assert t[-1] == pytest.approx(2000.0) and len(cols) == 3
    assert cols[2][0] == pytest.approx(-1e-3)


def test_truncated_output_fails():
    with pytest.raises(lanecheck.RunError, match="short of its stop"):
        lanecheck.read_transient(CASES / "lane_truncated.dat", 2000.0, 3)
    t, _ = lanecheck.read_transient(CASES / "lane_truncated.dat", 1150.0, 3)
    assert t[-1] == pytest.approx(1150.0)


@pytest.mark.parametrize("name, n_values", [("lane_garbled.dat", 3), ("lane_missing.dat", 3),
                                            ("lane_full.dat", 2), ("lane_full.dat", 4)])
def test_garbled_missing_or_misshapen_output_fails(name, n_values):
    with pytest.raises(lanecheck.RunError):
        lanecheck.read_transient(CASES / name, 1000.0, n_values)


def test_empty_output_fails(tmp_path):
    (tmp_path / "lane.dat").write_text("")
    with pytest.raises(lanecheck.RunError):
        lanecheck.read_transient(tmp_path / "lane.dat", 10.0, 1)


# ---------------------------------------------------------------------------------------------
# energy
# ---------------------------------------------------------------------------------------------

UI = 78.125


def test_energy_of_a_ramp_current_over_whole_bits():
    # i = 1 mA + 2 uA/ps t over 0..10 UI: 1.3916015625e-12 C, times 0.7 V, over 10 bits
    t = np.linspace(0.0, 1000.0, 4001)
    i = 1e-3 + 2e-6 * t
    e = lanecheck.energy_pj_bit(t, i, 0.7, 0.0, 10 * UI, UI)
    assert e == pytest.approx(0.097412109375, rel=1e-6)
    # the later half of the run draws more: window matters
    e_late = lanecheck.energy_pj_bit(t, i, 0.7, 1000.0 - 10 * UI, 1000.0, UI)
    assert e_late == pytest.approx(0.7 * (1e-3 * 781.25 + 1e-6 * (1000.0 ** 2 - 218.75 ** 2)) / 10,
                                   rel=1e-6)
    assert lanecheck.energy_pj_bit(t, -i, 0.7, 0.0, 10 * UI, UI) == pytest.approx(-e)


def test_energy_refuses_a_window_outside_the_run():
    t = np.linspace(0.0, 500.0, 11)
    with pytest.raises(ValueError):
        lanecheck.energy_pj_bit(t, np.ones_like(t), 0.7, 0.0, 10 * UI, UI)
    with pytest.raises(ValueError):
        lanecheck.energy_pj_bit(t, np.ones(5), 0.7, 0.0, 100.0, UI)


def test_energy_total_counts_the_strobe_path_at_a_sixteenth():
    assert lanecheck.energy_total(0.3, 0.2, 1.6) == pytest.approx(0.6)
    assert lanecheck.energy_total(1.6, 0.2, 0.3) == pytest.approx(1.81875)
    assert lanecheck.energy_total(0.2, 1.6, 0.3) == pytest.approx(1.81875)


# ---------------------------------------------------------------------------------------------
# the lane's decks
# ---------------------------------------------------------------------------------------------

def _bench_module(name):
    import importlib.util
    root = pathlib.Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location(f"{name}_bench", root / "benches" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _lane_module():
    return _bench_module("lane")


CODES = {"n_pu": 43, "n_pd": 42, "bst": 3, "bdly": (0, 1), "vdd": 0.7, "vref": 33, "dly": 5,
         "dqs_rise_ps": 1300.0}


def test_lane_deck_drives_every_bench_source_through_its_impedance():
    lane = _lane_module()
    tx = {"t_launch_ps": 1400.0, "agg_delay_ps": 30.0, "t_data_even_ps": 1450.0}
    deck = lane.lane_deck("t", "* header", "cells.sp", "* parents", prbs.prbs7_words(2), CODES,
                          lane.aggressors(tx, 4000.0), 4000.0, ["v(dq)"])
    lines = deck.splitlines()
    driven = ["clk800", "clk1600", "ck1g6", "ck3g2", "ck6g4", "rn", "dqsp", "dqsn", "agg_a",
              "agg_b"] + [f"d16_{k}" for k in range(16)]
    for node in driven:
        src = [ln for ln in lines if ln[:1] == "V" and ln.split()[1] == f"{node}_s"]
        res = [ln for ln in lines if ln[:1] == "R" and ln.split()[1:4] == [f"{node}_s", node, "50"]]
        assert len(src) == 1 and len(res) == 1, node
        assert not [ln for ln in lines if ln[:1] == "V" and ln.split()[1] == node], node
    # static codes stay DC sources: 43 pull-up and 3 boost enables high, bdly = 01, vref 33
    assert "Vpu42 pu_en_42 0 {vdd}" in lines and "Vpu43 pu_en_43 0 0" in lines
    assert "Vbs2 bst_en_2 0 {vdd}" in lines and "Vbs3 bst_en_3 0 0" in lines
    assert "Vbd0 bdly_0 0 0" in lines and "Vbd1 bdly_1 0 {vdd}" in lines
    assert "Vvc0 vref_code_0 0 {vdd}" in lines and "Vvc1 vref_code_1 0 0" in lines
    assert "Vvc5 vref_code_5 0 {vdd}" in lines


def test_lane_deck_ties_the_trim_to_the_trained_code():
    # ck_o's trim 40 (101000); a deck without a trained trim ties it to 32
    lane = _lane_module()
    tx = {"t_launch_ps": 1400.0, "agg_delay_ps": 30.0, "t_data_even_ps": 1450.0}
    codes = dict(CODES, cko=40)
    for trims, want in ((codes, {"cko_trim": 40}), (CODES, {"cko_trim": 32})):
        deck = lane.lane_deck("t", "* header", "cells.sp", "* parents", prbs.prbs7_words(2),
                              trims, lane.aggressors(tx, 4000.0), 4000.0, ["v(dq)"])
        tied = {}
        for line in deck.splitlines():
            words = line.split()
            if line[:1] == "V" and len(words) == 4 and words[1][:-2] in want:
                bit = int(words[1][-1])
                tied[words[1][:-2]] = tied.get(words[1][:-2], 0) + ((words[3] == "{vdd}") << bit)
        assert tied == want
        for name in want:
            assert sum(ln.split()[1].startswith(f"{name}_") for ln in deck.splitlines()
                       if ln[:1] == "V") == 6


def test_lane_uses_the_collapsed_driver(tmp_path):
    lane = _lane_module()
    over, n_groups = lane.collapsed_driver(tmp_path, CODES, {})
    assert pathlib.Path(over["drv"]) == tmp_path / "drv_collapsed.sp"
    assert n_groups == 4          # segments 0-2, 3-41, 42, 43-63
    parents = lane.parent_lines(over)
    assert f".include {tmp_path / 'drv_collapsed.sp'}" in parents
    assert "spice/parents/drv.sp" not in parents
    assert (tmp_path / "drv_collapsed.sp").read_text().count("mult=") == 2 * n_groups


def test_lane_stop_time_covers_the_last_word():
    lane = _lane_module()
    tx = {"t_data_even_ps": 2100.0}
    flight = 2100.0 - txclk.bit_time_ps(1, 0, "tt", lane.T0_PS)
    stop = lane.lane_stop_ps(tx, 17)
    last = txclk.bit_time_ps(16, 16, "tt", lane.T0_PS) + flight
    assert stop - last == pytest.approx(lane.T800_PS + lane.READ_AFTER_PS + lane.TAIL_PS)
    assert lane.lane_stop_ps(tx, 18) - stop == pytest.approx(lane.T800_PS)


# ---------------------------------------------------------------------------------------------
# driver counts from one segment on and one off
# ---------------------------------------------------------------------------------------------

def test_segment_conductances_of_known_currents():
    from ambl import drvcodes
    g_on, g_off, v = 1 / 2000.0, 1e-7, 0.35
    i_off = 64 * g_off * v
    i_one = (g_on + 63 * g_off) * v
    got_on, got_off = drvcodes.segment_conductances(i_off, i_one, v)
    assert got_on == pytest.approx(g_on, rel=1e-9)
    assert got_off == pytest.approx(g_off, rel=1e-9)
    # a disabled half that leaks the other way is a negative off conductance
    got_on, got_off = drvcodes.segment_conductances(-i_off, (g_on - 63 * g_off) * v, v)
    assert got_on == pytest.approx(g_on, rel=1e-9)
    assert got_off == pytest.approx(-g_off, rel=1e-9)


@pytest.mark.parametrize("i_off, i_one", [(0.0, 0.0), (0.0, -1e-4), (1e-4, 1e-4), (float("nan"), 1e-4)])
def test_segment_conductances_refuse_currents_with_no_on_segment(i_off, i_one):
    from ambl import drvcodes, spice
    with pytest.raises(spice.SimError):
        drvcodes.segment_conductances(i_off, i_one, 0.35)


def test_impedance_from_units_adds_segments_in_parallel():
    from ambl import drvcodes
    z = drvcodes.impedance_from_units(1 / 2000.0, 1e-6)
    assert len(z) == 65
    assert z[43] == pytest.approx(1 / (43 / 2000.0 + 21e-6), rel=1e-12)    # 46.49 ohm
    assert z[40] == pytest.approx(1 / (40 / 2000.0 + 24e-6), rel=1e-12)
    assert z[0] == pytest.approx(1 / 64e-6, rel=1e-12)
    assert np.all(np.diff(z) < 0)
    assert drvcodes.nearest_count(z) == 40
    assert drvcodes.impedance_from_units(1 / 2000.0, 0.0)[0] == np.inf


def test_unit_deck_steps_segment_zero_alone(tmp_path):
    from ambl import drvcodes, drvgroups
    path = drvgroups.write_collapsed(tmp_path / "drv_unit.sp", 1, 1, 0)
    for half, level in (("pu", "{vdd}"), ("pd", "0")):
        deck = drvcodes.unit_deck("tt", half, path)
        lines = deck.splitlines()
        assert f".include {path}" in lines
        assert f"Vd d_src 0 {level}" in lines
        assert "Vpad pad 0 {vdd/2}" in lines
        for pattern in ("pu_en_{k}", "pd_en_{k}", "bst_en_{k}"):
            src = [ln for ln in lines for k in range(64)
                   if ln.startswith(f"V{pattern.format(k=k)} {pattern.format(k=k)} 0 ")]
            assert len(src) == 64, pattern
        assert [ln for ln in lines if ln.startswith("Vpu_en_0 ")][0].split()[3].startswith("pwl(")
        assert [ln for ln in lines if ln.startswith("Vpd_en_0 ")][0].split()[3].startswith("pwl(")
        assert "Vpu_en_1 pu_en_1 0 0" in lines and "Vbst_en_0 bst_en_0 0 0" in lines
        t_on = drvcodes.UNIT_T0_PS
        assert f".meas tran ipad_off find i(Vpad) at={t_on - 2:g}p" in lines
        assert f".meas tran ipad_one find i(Vpad) at={t_on + drvcodes.UNIT_HOLD_PS - 2:g}p" in lines
    # the collapsed driver holds segment 0 alone and the other 63 as one group
    text = path.read_text()
    assert text.count("mult=1") == 2 and text.count("mult=63") == 2


# ---------------------------------------------------------------------------------------------
# behavioural driver cells under the collapsed driver
# ---------------------------------------------------------------------------------------------

BEH = pathlib.Path(__file__).resolve().parents[1] / "spice" / "beh"


@pytest.mark.parametrize("name", ["drv_seg", "predrv"])
def test_behavioural_cell_scales_every_element_with_mult(name):
    lines = [ln.split(";")[0].strip() for ln in (BEH / f"{name}.sp").read_text().splitlines()]
    head = [ln for ln in lines if ln.startswith(".subckt ")]
    assert len(head) == 1 and head[0].split()[-1] == "mult=1"
    models = [ln for ln in lines if ln.startswith(".model ")]
    assert models
    for ln in models:
        assert "/mult}" in ln.split("ron=")[1].split()[0], ln
        assert "/mult}" in ln.split("roff=")[1].split()[0], ln
    elements = [ln for ln in lines if ln[:1].upper() in "RCLS"]
    assert elements
    for ln in elements:
        if ln[0].upper() == "S":
            assert ln.split()[5] in {m.split()[1] for m in models}, ln
        else:
            assert ln.split()[-1] == "m={mult}", ln


def test_behavioural_segment_with_mult_carries_mult_times_the_current(tmp_path):
    from ambl import spice
    deck = ["* behavioural drv_seg, mult 3 against 1", spice.header_text("tt").rstrip(),
            f".include {BEH / 'drv_seg.sp'}",
            "Vdd vdd_tx 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
            "Vp1 pad1 0 {vdd/2}", "Vp3 pad3 0 {vdd/2}",
            "X1 hi lo lo lo pad1 vdd_tx 0 drv_seg",
            "X3 hi lo lo lo pad3 vdd_tx 0 drv_seg mult=3",
            ".tran 1p 20p", ".meas tran i1 find i(Vp1) at=19p",
            ".meas tran i3 find i(Vp3) at=19p", ".end"]
    m = spice.run("\n".join(deck) + "\n", tmp_path, expect=["i1", "i3"], name="mult")
    assert m["i1"] == pytest.approx(0.35 / 2000.0, rel=1e-3)   # Rup 1500 + Pmid 500 at tt
    assert m["i3"] / m["i1"] == pytest.approx(3.0, rel=1e-6)


# ---------------------------------------------------------------------------------------------
# the lane's strobe scan
# ---------------------------------------------------------------------------------------------

def _fake_scan(delays):
    def scan(corner, wd, codes, netlist_text=None):
        assert list(codes) == [0, 64, 127]
        return {"ck_e_ps": np.array(delays, dtype=float)}
    return scan


def test_strobe_shape_interpolates_the_scanned_codes(tmp_path, monkeypatch):
    from ambl import strobe
    lane = _lane_module()
    monkeypatch.setattr(strobe, "scan_unloaded", _fake_scan([700.0, 830.0, 970.0]))
    d = lane.strobe_delays("tt", tmp_path, "* cells")
    assert d.shape == (128,) and d[0] == 0.0
    assert d[64] == pytest.approx(130.0) and d[127] == pytest.approx(270.0)
    assert d[32] == pytest.approx(65.0) and d[80] == pytest.approx(130.0 + 16 * 140.0 / 63)


@pytest.mark.parametrize("delays", [[700.0, 690.0, 970.0],
                                    [970.0, 830.0, 700.0],
                                    [700.0, float("nan"), 970.0]])
def test_strobe_shape_refuses_a_scan_that_does_not_rise(tmp_path, monkeypatch, delays):
    from ambl import strobe
    lane = _lane_module()
    monkeypatch.setattr(strobe, "scan_unloaded", _fake_scan(delays))
    with pytest.raises(lane.LaneError):
        lane.strobe_delays("tt", tmp_path, "* cells")


# ---------------------------------------------------------------------------------------------
# the lane deck's cost by part
# ---------------------------------------------------------------------------------------------

def _parts_module():
    return _bench_module("lane_parts")


def test_parts_drop_an_instance_with_its_continuations():
    parts = _parts_module()
    text = "Xa n1 n2\n+ n3 cell\nXb n4\n+ n5 cell\n* Xa in a comment\n"
    assert parts.drop_instances(text, {"Xa"}) == "Xb n4\n+ n5 cell\n* Xa in a comment\n"


@pytest.mark.parametrize("case, gone, kept", [("no_tx", "Xtx", "Xrx"),
                                              ("no_rx_logic", "Xde", "Xse"),
                                              ("no_calibration", "Xzq", "Xtx")])
def test_parts_take_out_exactly_their_part_of_the_slice(tmp_path, case, gone, kept):
    parts = _parts_module()
    over, drop, add = parts.case_deck(case, tmp_path, dict(CODES), prbs.prbs7_words(3), {})
    names = [ln.split()[0] for ln in pathlib.Path(over["slice"]).read_text().splitlines()
             if ln[:1] == "X"]
    assert gone not in names and kept in names
    full = (parts.PARENTS_DIR / "slice.sp").read_text()
    assert len(names) == sum(ln[:1] == "X" for ln in full.splitlines()) - len(
        {"no_tx": ["Xtx"], "no_rx_logic": ["Xdiv", "Xde", "Xdo"],
         "no_calibration": ["Xzq", "Xckc", "Xcmp"]}[case])


def test_clock_shift_is_the_largest_move_of_either_clock():
    lane = _lane_module()
    ref = [np.array([100.0, 256.0, 412.0]), np.array([178.0, 334.0])]
    moved = [np.array([100.5, 257.0, 411.0]), np.array([180.5, 334.0])]
    assert lane.clock_shift_ps(moved, ref) == pytest.approx(2.5)
    assert lane.clock_shift_ps(ref, ref) == 0.0
    assert lane.clock_shift_ps([ref[0][:2], ref[1]], ref) == float("inf")
