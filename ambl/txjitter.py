# ---------------------------------------------------------------------------------------------
# txjitter.py    Edge spread and lone-bit widths of a data waveform
# ---------------------------------------------------------------------------------------------
"""Data-dependent jitter of a serial waveform against the bits that it carries.

An edge k of the bit stream (bits[k] != bits[k - 1]) has its ideal boundary b_k and crosses the
threshold at c_k. Its offset is o_k = c_k - b_k, and the edge spread is

    spread = max_k o_k - min_k o_k

over rising and falling edges together, so a delay common to every edge drops out. A lone bit
at k, with at least n equal bits on each side, is c_(k+1) - c_k wide.
"""
import numpy as np


class JitterError(ValueError):
    """A waveform or bit stream that cannot give an edge spread or a lone-bit width."""


def _finite(name, x):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or len(x) == 0:
        raise JitterError(f"{name}: empty or not one-dimensional")
    if not np.all(np.isfinite(x)):
        raise JitterError(f"{name}: holds NaN or infinite values")
    return x


def _bits(bits):
    b = np.asarray(bits)
    if b.ndim != 1 or len(b) < 2:
        raise JitterError("bits: fewer than two")
    if not np.all((b == 0) | (b == 1)):
        raise JitterError("bits: a value other than 0 or 1")
    return b.astype(np.int8)


def transitions(bits):
    """Indices k where bits[k] != bits[k - 1], and whether each edge rises."""
    b = _bits(bits)
    index = np.nonzero(b[1:] != b[:-1])[0] + 1
    return index, b[index] == 1


def crossings(t_ps, v, vth):
    """Times where v crosses vth, by linear interpolation, and whether each crossing rises."""
    t_ps, v = _finite("time", t_ps), _finite("waveform", v)
    if len(t_ps) != len(v) or len(t_ps) < 2:
        raise JitterError(f"time and waveform differ in length ({len(t_ps)}, {len(v)})")
    # ngspice repeats a time point at some breakpoints, which the interpolation takes as it is
    if np.any(np.diff(t_ps) < 0):
        raise JitterError("time runs backwards")
    s = v - float(vth)
    idx = np.nonzero(np.signbit(s[:-1]) != np.signbit(s[1:]))[0]
    t = t_ps[idx] - s[idx] * (t_ps[idx + 1] - t_ps[idx]) / (s[idx + 1] - s[idx])
    return t, s[idx + 1] > s[idx]


def edge_offsets_ps(t_ps, v, vth, boundaries_ps, rising, delay_ps, ui_ps):
    """Offset c_k - b_k of every expected edge, ps.

    The crossings between half a UI before the first boundary plus delay_ps and half a UI after
    the last must pair one to one with the edges, in order and direction, and each must lie
    within half a UI of its boundary plus delay_ps.
    """
    b = _finite("boundaries", boundaries_ps)
    rising = np.asarray(rising, dtype=bool)
    if len(rising) != len(b):
        raise JitterError(f"{len(b)} boundaries and {len(rising)} edge directions")
    if np.any(np.diff(b) <= 0):
        raise JitterError("boundaries do not increase")
    if not (np.isfinite(delay_ps) and ui_ps > 0):
        raise JitterError(f"delay {delay_ps} ps or UI {ui_ps} ps is not usable")

    tc, up = crossings(t_ps, v, vth)
    lo, hi = b[0] + delay_ps - ui_ps / 2, b[-1] + delay_ps + ui_ps / 2
    keep = (tc >= lo) & (tc < hi)
    tc, up = tc[keep], up[keep]
    if len(tc) != len(b):
        raise JitterError(f"{len(tc)} crossings of {vth:g} V for {len(b)} edges between "
                          f"{lo:.1f} and {hi:.1f} ps")
    if np.any(up != rising):
        k = int(np.nonzero(up != rising)[0][0])
        raise JitterError(f"edge {k} at {tc[k]:.1f} ps runs the wrong way")

    offsets = tc - b
    late = np.abs(offsets - delay_ps) >= ui_ps / 2
    if np.any(late):
        k = int(np.nonzero(late)[0][0])
        raise JitterError(f"edge {k} crosses {offsets[k] - delay_ps:.1f} ps from its boundary "
                          "plus delay, half a UI or more")
    return offsets


def edge_spread_ps(offsets_ps, rising):
    """Spread of the offsets: every edge, rising edges alone and falling edges alone, ps."""
    o = _finite("offsets", offsets_ps)
    rising = np.asarray(rising, dtype=bool)
    if len(rising) != len(o):
        raise JitterError(f"{len(o)} offsets and {len(rising)} edge directions")
    if rising.all() or not rising.any():
        raise JitterError("the edges need both directions")
    rise, fall = o[rising], o[~rising]
    return {"spread": float(o.max() - o.min()),
            "spread_rise": float(rise.max() - rise.min()),
            "spread_fall": float(fall.max() - fall.min())}


def lone_bit_widths_ps(bits, index, crossing_ps, min_run):
    """Widths of the lone ones and lone zeros with min_run equal bits on each side, ps.

    index holds the edges of bits (as transitions() gives them) and crossing_ps their crossing
    times. Returns {"one": array, "zero": array}; a stream without both kinds is an error.
    """
    b = _bits(bits)
    index = np.asarray(index, dtype=int)
    c = _finite("crossings", crossing_ps)
    if len(index) != len(c):
        raise JitterError(f"{len(index)} edges and {len(c)} crossings")
    if min_run < 1:
        raise JitterError(f"min_run {min_run} is below 1")
    if np.any((index < 1) | (index >= len(b))) or np.any(b[index] == b[index - 1]):
        raise JitterError("an index is not an edge of the bits")

    at = {int(k): float(x) for k, x in zip(index, c)}
    widths = {"one": [], "zero": []}
    for k in at:
        if k + 1 not in at or k - min_run < 0 or k + 1 + min_run > len(b):
            continue
        before, after = b[k - min_run:k], b[k + 1:k + 1 + min_run]
        if np.all(before != b[k]) and np.all(after != b[k]):
            width = at[k + 1] - at[k]
            if not width > 0:
                raise JitterError(f"the lone bit at {k} is {width:.2f} ps wide")
            widths["one" if b[k] else "zero"].append(width)
    for kind, w in widths.items():
        if not w:
            raise JitterError(f"no lone {kind} with {min_run} equal bits on each side")
    return {kind: np.array(w) for kind, w in widths.items()}
