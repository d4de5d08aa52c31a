"""Tests of the lane's bit streams and comparison (no long simulation here)."""
import numpy as np
import pytest

from ambl import lanecheck, prbs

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
