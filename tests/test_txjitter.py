# ---------------------------------------------------------------------------------------------
# test_txjitter.py    Edge spread and lone-bit widths on known waveforms
# ---------------------------------------------------------------------------------------------
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import tx  # noqa: E402
from ambl import txjitter  # noqa: E402
from ambl.txjitter import JitterError  # noqa: E402

UI = 78.125
VDD = 0.7
DELAY = 40.0
RAMP = 20.0

# 0000 1 0000 1111 0 1111 000: a lone one at 4 and a lone zero at 13, four equal bits each side
BITS = [0] * 4 + [1] + [0] * 4 + [1] * 4 + [0] + [1] * 4 + [0] * 3
EDGE_SHIFT = {4: 3.0, 5: -2.0, 9: 1.0, 13: 1.5, 14: 0.0, 18: -1.0}


def boundary(k):
    return 100.0 + k * UI


def waveform(bits, shift, delay=DELAY, step=0.1):
    """Rail to rail, each edge a linear ramp centred on boundary + delay + shift."""
    t = np.arange(0.0, boundary(len(bits)) + 200.0, step)
    v = np.full_like(t, VDD * bits[0])
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = boundary(k) + delay + shift.get(k, 0.0)
            ramp = np.clip((t - centre) / RAMP + 0.5, 0.0, 1.0)
            v = v + VDD * (bits[k] - bits[k - 1]) * ramp
    return t, v


def offsets_of(bits, shift):
    t, v = waveform(bits, shift)
    index, rising = txjitter.transitions(bits)
    b = np.array([boundary(k) for k in index])
    return txjitter.edge_offsets_ps(t, v, VDD / 2, b, rising, DELAY, UI), index, rising, b


# ---------------------------------------------------------------------------------------------
# edges and spread
# ---------------------------------------------------------------------------------------------

def test_transitions_of_the_stream():
    index, rising = txjitter.transitions(BITS)
    assert index.tolist() == [4, 5, 9, 13, 14, 18]
    assert rising.tolist() == [True, False, True, False, True, False]


def test_offsets_are_delay_plus_shift():
    offsets, index, _, _ = offsets_of(BITS, EDGE_SHIFT)
    expected = [DELAY + EDGE_SHIFT[int(k)] for k in index]
    assert offsets == pytest.approx(expected, abs=1e-6)


def test_spread_by_hand():
    # rising 3, 1, 0 and falling -2, 1.5, -1: all 3 - (-2), rising 3 - 0, falling 1.5 - (-2)
    offsets, _, rising, _ = offsets_of(BITS, EDGE_SHIFT)
    spread = txjitter.edge_spread_ps(offsets, rising)
    assert spread["spread"] == pytest.approx(5.0, abs=1e-6)
    assert spread["spread_rise"] == pytest.approx(3.0, abs=1e-6)
    assert spread["spread_fall"] == pytest.approx(3.5, abs=1e-6)


def test_spread_does_not_depend_on_the_order_of_the_extremes():
    offsets = np.array([10.0, 14.0, 11.0, 6.0])
    rising = np.array([True, False, True, False])
    forward = txjitter.edge_spread_ps(offsets, rising)
    backward = txjitter.edge_spread_ps(offsets[::-1], rising[::-1])
    assert forward == backward
    assert forward == {"spread": 8.0, "spread_rise": 1.0, "spread_fall": 8.0}


def test_a_common_delay_drops_out():
    later, _, rising, _ = offsets_of(BITS, {k: s + 7.0 for k, s in EDGE_SHIFT.items()})
    assert txjitter.edge_spread_ps(later, rising)["spread"] == pytest.approx(5.0, abs=1e-6)


# ---------------------------------------------------------------------------------------------
# lone bits
# ---------------------------------------------------------------------------------------------

def test_lone_bit_widths_by_hand():
    # one: UI + (-2) - 3; zero: UI + 0 - 1.5
    offsets, index, _, b = offsets_of(BITS, EDGE_SHIFT)
    widths = txjitter.lone_bit_widths_ps(BITS, index, b + offsets, 4)
    assert widths["one"] == pytest.approx([73.125], abs=1e-6)
    assert widths["zero"] == pytest.approx([76.625], abs=1e-6)


def test_a_short_run_is_no_lone_bit():
    offsets, index, _, b = offsets_of(BITS, EDGE_SHIFT)
    with pytest.raises(JitterError, match="no lone"):
        txjitter.lone_bit_widths_ps(BITS, index, b + offsets, 5)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_bench_takes_the_narrowest_lone_one(narrow_first):
    bits, spans = tx.pattern()
    index, _ = txjitter.transitions(bits)
    lone_ones = [int(k) for k in index
                 if spans["lone"][0] < k < spans["lone"][1] and bits[k] == 1 and bits[k - 1] == 0
                 and bits[k + 1] == 0 and bits[k - 2] == 0 and bits[k + 2] == 0]
    assert len(lone_ones) == 2
    first, second = lone_ones if narrow_first else lone_ones[::-1]
    # the trailing edge of one lone one 6 ps early, of the other 2 ps early
    shift = {first + 1: -6.0, second + 1: -2.0}
    t = np.arange(0.0, tx.line_bit_time_ps(len(bits)) + 200.0, 0.1)
    v = np.full_like(t, 0.0)
    for k in index:
        centre = tx.line_bit_time_ps(int(k)) + DELAY + shift.get(int(k), 0.0)
        v = v + VDD * (bits[k] - bits[k - 1]) * np.clip((t - centre) / RAMP + 0.5, 0.0, 1.0)
    out = tx.figures(t, v, VDD, bits, spans)
    assert out["delay_ps"] == pytest.approx(DELAY, abs=1e-6)
    assert out["lone_one_ps"] == pytest.approx(UI - 6.0, abs=1e-6)
    assert out["lone_one_max_ps"] == pytest.approx(UI - 2.0, abs=1e-6)
    assert out["lone_zero_ps"] == pytest.approx(UI, abs=1e-6)
    assert out["spread_lone_ps"] == pytest.approx(6.0, abs=1e-6)
    assert out["spread_rise_lone_ps"] == pytest.approx(0.0, abs=1e-6)
    assert out["spread_prbs_ps"] == pytest.approx(0.0, abs=1e-6)
    assert out["edges_prbs"] == 64


# ---------------------------------------------------------------------------------------------
# inputs that must fail
# ---------------------------------------------------------------------------------------------

def test_empty_and_nan_inputs_fail():
    t, v = waveform(BITS, EDGE_SHIFT)
    index, rising = txjitter.transitions(BITS)
    b = np.array([boundary(k) for k in index])
    with pytest.raises(JitterError):
        txjitter.edge_offsets_ps(np.array([]), np.array([]), VDD / 2, b, rising, DELAY, UI)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(JitterError, match="NaN"):
        txjitter.edge_offsets_ps(t, bad, VDD / 2, b, rising, DELAY, UI)
    with pytest.raises(JitterError):
        txjitter.edge_spread_ps([], [])
    with pytest.raises(JitterError):
        txjitter.edge_spread_ps([1.0, np.nan], [True, False])
    with pytest.raises(JitterError):
        txjitter.transitions([])


def test_no_crossing_fails():
    t, _ = waveform(BITS, EDGE_SHIFT)
    index, rising = txjitter.transitions(BITS)
    b = np.array([boundary(k) for k in index])
    with pytest.raises(JitterError, match="crossings"):
        txjitter.edge_offsets_ps(t, np.zeros_like(t), VDD / 2, b, rising, DELAY, UI)


def test_an_inverted_waveform_fails():
    t, v = waveform(BITS, EDGE_SHIFT)
    index, rising = txjitter.transitions(BITS)
    b = np.array([boundary(k) for k in index])
    with pytest.raises(JitterError, match="wrong way"):
        txjitter.edge_offsets_ps(t, VDD - v, VDD / 2, b, rising, DELAY, UI)


def test_a_glitch_fails():
    t, v = waveform(BITS, EDGE_SHIFT)
    glitch = np.abs(t - (boundary(7) + DELAY)) < 3.0
    v = np.where(glitch, VDD, v)
    index, rising = txjitter.transitions(BITS)
    b = np.array([boundary(k) for k in index])
    with pytest.raises(JitterError, match="crossings"):
        txjitter.edge_offsets_ps(t, v, VDD / 2, b, rising, DELAY, UI)


def test_an_edge_half_a_ui_off_fails():
    shift = dict(EDGE_SHIFT)
    shift[9] = 45.0
    t, v = waveform(BITS, shift)
    index, rising = txjitter.transitions(BITS)
    b = np.array([boundary(k) for k in index])
    with pytest.raises(JitterError, match="half a UI"):
        txjitter.edge_offsets_ps(t, v, VDD / 2, b, rising, DELAY, UI)


def test_one_direction_only_fails():
    with pytest.raises(JitterError, match="both directions"):
        txjitter.edge_spread_ps([1.0, 2.0], [True, True])


def test_garbled_bits_and_edges_fail():
    with pytest.raises(JitterError):
        txjitter.transitions([0, 1, 2])
    index, _ = txjitter.transitions(BITS)
    with pytest.raises(JitterError, match="not an edge"):
        txjitter.lone_bit_widths_ps(BITS, index + 1, np.arange(len(index), dtype=float), 3)


def test_a_waveform_cut_short_fails():
    bits, spans = tx.pattern()
    index, _ = txjitter.transitions(bits)
    t = np.arange(0.0, tx.line_bit_time_ps(200), 0.5)
    v = np.zeros_like(t)
    for k in index:
        centre = tx.line_bit_time_ps(int(k)) + DELAY
        v = v + VDD * (bits[k] - bits[k - 1]) * np.clip((t - centre) / RAMP + 0.5, 0.0, 1.0)
    with pytest.raises(JitterError, match="crossings"):
        tx.figures(t, v, VDD, bits, spans)


def test_bench_exits_non_zero_on_a_truncated_run(monkeypatch, capsys, tmp_path):
    def truncated(*args):
        raise tx.lanecheck.RunError("tx.dat: the transient stops at 9000.0 ps, short of its stop time")
    monkeypatch.setattr(tx, "run", truncated)
    assert tx.main(["--corner", "ss", "--workdir", str(tmp_path)]) == 1
    assert "FAILED" in capsys.readouterr().err


def test_a_repeated_time_point_is_taken_and_time_running_backwards_fails():
    t, v = waveform(BITS, EDGE_SHIFT)
    index, rising = txjitter.transitions(BITS)
    b = np.array([boundary(k) for k in index])
    k = int(np.searchsorted(t, boundary(9) + DELAY + 1.0))
    t2, v2 = np.insert(t, k, t[k]), np.insert(v, k, v[k])
    offsets = txjitter.edge_offsets_ps(t2, v2, VDD / 2, b, rising, DELAY, UI)
    assert offsets == pytest.approx([DELAY + EDGE_SHIFT[int(i)] for i in index], abs=1e-6)
    t2[k] -= 1.0
    with pytest.raises(JitterError, match="backwards"):
        txjitter.edge_offsets_ps(t2, v2, VDD / 2, b, rising, DELAY, UI)
