"""The lane's comparison of received bits with sent bits (DR4).

The received stream R (the 16-bit words read on rck, word bit 0 first) is aligned once with
the sent stream S by correlation: for every shift d = 16 L + b (word latency L, bit offset
b = 0..15) the bits are mapped R[i] <-> S[i - d], and the shift with the largest correlation

    c(d) = sum over the overlap of (2 R[i] - 1) (2 S[i - d] - 1)

is taken. Only received bits mapped to a sent bit are compared (bits before the first sent
bit reached the receiver, or after the last, are not); an error is a compared bit that
differs. A dead stream (all zeros, all ones) is compared like any other, so it counts about
half its bits as errors and never reads clean: PRBS7 has a one and a zero in every 7
consecutive bits, and the overlap must hold at least MIN_OVERLAP_BITS.
"""
import pathlib

import numpy as np

from .prbs import WORD_BITS, bits_from_words

MIN_OVERLAP_BITS = 2 * WORD_BITS


class CompareError(RuntimeError):
    """No alignment possible: too few received or sent bits."""


def align(sent_bits, recv_bits, word_bits=WORD_BITS, bit_shift=None):
    """Best shift d (R[i] <-> S[i - d]) by correlation; returns (d, correlation).

    With bit_shift given, only shifts d = bit_shift modulo word_bits are tried: whole-word
    latency is searched, the bit shift is the one the logic found.
    """
    s = 2 * np.asarray(sent_bits, dtype=np.int64) - 1
    r = 2 * np.asarray(recv_bits, dtype=np.int64) - 1
    ns, nr = len(s), len(r)
    best = None
    # d from -(ns - MIN) to nr - MIN: every shift that overlaps by MIN_OVERLAP_BITS
    for d in range(-(ns - MIN_OVERLAP_BITS), nr - MIN_OVERLAP_BITS + 1):
        if bit_shift is not None and d % word_bits != bit_shift % word_bits:
            continue
        i0, i1 = max(0, d), min(nr, ns + d)
        if i1 - i0 < MIN_OVERLAP_BITS:
            continue
        c = int(np.dot(r[i0:i1], s[i0 - d:i1 - d]))
        # larger correlation wins; on a tie the larger overlap, then the smaller latency
        key = (c, i1 - i0, -abs(d))
        if best is None or key > best[0]:
            best = (key, d, c)
    if best is None:
        raise CompareError(f"no alignment: {nr} received and {ns} sent bits overlap by "
                           f"fewer than {MIN_OVERLAP_BITS}")
    return best[1], best[2]


def compare_bits(sent_bits, recv_bits, word_bits=WORD_BITS, bit_shift=None):
    """Align once and count errors over the bits matched to a sent bit (DR4).

    Returns a dict: bits_sent, bits_received, bits_compared, errors, shift_bits (d),
    word_shift_bits (d mod 16), latency_words (d // 16), dead (received stream constant),
    error_index (received-bit indices in error).
    """
    s = np.asarray(sent_bits, dtype=np.uint8)
    r = np.asarray(recv_bits, dtype=np.uint8)
    if len(s) < MIN_OVERLAP_BITS or len(r) < MIN_OVERLAP_BITS:
        raise CompareError(f"too few bits to compare: {len(s)} sent, {len(r)} received")
    d, _ = align(s, r, word_bits, bit_shift)
    i0, i1 = max(0, d), min(len(r), len(s) + d)
    diff = r[i0:i1] != s[i0 - d:i1 - d]
    dead = bool(r.min() == r.max())
    errors = int(diff.sum())
    if dead and errors == 0:
        # cannot happen with PRBS7 over MIN_OVERLAP_BITS; refuse a clean count all the same
        errors = i1 - i0
    return {
        "bits_sent": int(len(s)),
        "bits_received": int(len(r)),
        "bits_compared": int(i1 - i0),
        "errors": errors,
        "shift_bits": int(d),
        "word_shift_bits": int(d % word_bits),
        "latency_words": int(d // word_bits),
        "dead": dead,
        "error_index": (np.nonzero(diff)[0] + i0).tolist(),
    }


def compare_words(sent_words, recv_words, word_bits=WORD_BITS):
    """compare_bits on 16-bit words, word bit 0 first."""
    return compare_bits(bits_from_words(sent_words, word_bits),
                        bits_from_words(recv_words, word_bits), word_bits)


def compare_words_at_shift(sent_words, recv_words, bit_shift, word_bits=WORD_BITS):
    """compare_bits on 16-bit words at a bit shift found elsewhere (whole-word latency searched)."""
    if not 0 <= int(bit_shift) < word_bits:
        raise CompareError(f"bit shift {bit_shift} is outside 0..{word_bits - 1}")
    return compare_bits(bits_from_words(sent_words, word_bits),
                        bits_from_words(recv_words, word_bits), word_bits, int(bit_shift))


def words_at_instants(t, rails, instants, vth):
    """Read a word from each rail waveform at each instant.

    t: time array; rails: list of the 16 waveforms, word bit 0 first; instants: read times
    (inside the waveform); vth: logic threshold (vdd/2). Returns an int array of words.
    """
    t = np.asarray(t)
    words = []
    for ti in instants:
        w = 0
        for k, v in enumerate(rails):
            if np.interp(ti, t, v) > vth:
                w |= 1 << k
        words.append(w)
    return np.array(words, dtype=np.int64)


def rising_edges(t, v, vth):
    """Times where v crosses vth upwards, by linear interpolation."""
    v = np.asarray(v)
    idx = np.nonzero((v[:-1] < vth) & (v[1:] >= vth))[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (vth - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(t, v, vth):
    """Times where v crosses vth downwards, by linear interpolation."""
    return rising_edges(t, -np.asarray(v), -vth)


# ---------------------------------------------------------------------------------------------
# transient outputs
# ---------------------------------------------------------------------------------------------

class RunError(RuntimeError):
    """A transient output that is missing, garbled or stops short of its stop time."""


END_TOLERANCE_PS = 1.0


def read_transient(path, stop_ps, n_values):
    """Time (ps) and value columns of a wrdata file that must reach stop_ps.

    ngspice on ASAP7 can abort with exit code 0 after writing part of its output, so the
    last time point is checked against the stop time as well as the file's shape.
    """
    path = pathlib.Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise RunError(f"{path}: missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise RunError(f"{path}: not a wrdata table ({exc})") from exc
    if data.shape[1] != 2 * n_values or len(data) < 2:
        raise RunError(f"{path}: {data.shape[1]} columns and {len(data)} rows, "
                       f"expected {2 * n_values} columns")
    t = data[:, 0] * 1e12
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) < 0):
        raise RunError(f"{path}: non-finite values or time running backwards")
    if t[-1] < stop_ps - END_TOLERANCE_PS:
        raise RunError(f"{path}: the transient stops at {t[-1]:.1f} ps, short of its stop "
                       f"time {stop_ps:.1f} ps")
    return t, [data[:, 2 * k + 1] for k in range(n_values)]


# ---------------------------------------------------------------------------------------------
# codes and energy
# ---------------------------------------------------------------------------------------------

VREF_BASE = 0.25                 # vref = (VREF_BASE + code / VREF_DIV) vdd
VREF_DIV = 128
DQS_SHARE = 16                   # slices sharing the strobe path's supply


def energy_pj_bit(t_ps, i_drawn_a, vdd, t_from_ps, t_to_ps, ui_ps):
    """Energy a bit (pJ) of a supply at vdd drawing i_drawn_a, over whole bits of a window."""
    t = np.asarray(t_ps, dtype=float)
    i = np.asarray(i_drawn_a, dtype=float)
    if t.shape != i.shape or not t_to_ps > t_from_ps:
        raise ValueError("energy: time and current differ in length, or the window is empty")
    if t[0] > t_from_ps or t[-1] < t_to_ps:
        raise ValueError(f"energy: the window {t_from_ps:.1f}..{t_to_ps:.1f} ps is outside the run")
    m = (t >= t_from_ps) & (t <= t_to_ps)
    charge = float(np.trapezoid(i[m], t[m])) * 1e-12
    return charge * vdd / ((t_to_ps - t_from_ps) / ui_ps) * 1e12


def energy_total(e_tx, e_rx, e_dqs):
    """The slice's energy a bit: transmit, receive and its share of the strobe path."""
    return e_tx + e_rx + e_dqs / DQS_SHARE
