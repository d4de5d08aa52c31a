# ---------------------------------------------------------------------------------------------
# eye.py    Eye of a waveform folded at the unit interval
# ---------------------------------------------------------------------------------------------
"""The eye of a waveform over the bits it carries, folded at the unit interval.

A waveform v(t) that carries bits b_k, bit k occupying [t_b + k UI, t_b + (k + 1) UI), is
folded at the UI: for a phase p in [0, UI),

    top(p)    = min over k with b_k = 1 of v(t_b + k UI + p)
    bottom(p) = max over k with b_k = 0 of v(t_b + k UI + p)

The inner eye height at a phase is top(p) - bottom(p); the eye is open at a threshold vth
where top(p) > vth > bottom(p), and its width is the longest run of open phases (taken round
the UI, in UI). The eye centre is the middle of that run. This is the eye of the bit streams
actually sent (no statistics, no extrapolation): the transistor lane's eye that the model's
peak-distortion eye is compared with.

Bit boundaries t_b come from the waveform itself (bit_phase_ps: the circular mean of its
crossings of vth, modulo the UI); the bit each UI carries comes from correlating the decisions
at the UI centres with the sent stream (label_bits).
"""
import numpy as np


def crossings_ps(t_ps, v, vth):
    """Times (ps) where v crosses vth either way, by linear interpolation."""
    t_ps, v = np.asarray(t_ps, float), np.asarray(v, float)
    s = v - vth
    idx = np.nonzero(np.signbit(s[:-1]) != np.signbit(s[1:]))[0]
    idx = idx[s[idx + 1] != s[idx]]
    return t_ps[idx] - s[idx] * (t_ps[idx + 1] - t_ps[idx]) / (s[idx + 1] - s[idx])


def circular_mean_ps(times_ps, period_ps):
    """Mean phase of times modulo a period, in [0, period), taken on the circle."""
    a = 2 * np.pi * np.asarray(times_ps, float) / period_ps
    m = np.angle(np.mean(np.exp(1j * a)))
    return float((m / (2 * np.pi) * period_ps) % period_ps)


def wrap_ps(dt_ps, period_ps):
    """dt folded into (-period/2, period/2]."""
    return float(-((-dt_ps + period_ps / 2) % period_ps - period_ps / 2))


def bit_phase_ps(t_ps, v, vth, ui_ps, t_lo_ps=None, t_hi_ps=None):
    """Phase (ps, modulo the UI) of the bit boundaries: circular mean of the crossings of vth."""
    c = crossings_ps(t_ps, v, vth)
    if t_lo_ps is not None:
        c = c[c >= t_lo_ps]
    if t_hi_ps is not None:
        c = c[c <= t_hi_ps]
    if len(c) < 4:
        raise ValueError(f"only {len(c)} crossings of {vth:.3f} V: no data on the waveform")
    return circular_mean_ps(c, ui_ps)


def label_bits(t_ps, v, vth, sent_bits, phase_ps, ui_ps, t_lo_ps, t_hi_ps):
    """Start times and sent bits of the UIs of v between t_lo and t_hi.

    The UIs start at phase_ps + k UI; each is decided at its centre against vth and the
    decisions are aligned with sent_bits by correlation (as the lane's word comparison does).
    Returns (t_start_ps, bits) for the UIs matched to a sent bit, and the agreement of the
    decisions with those bits (1.0 for an open eye at its centre).
    """
    sent = np.asarray(sent_bits, dtype=np.int64)
    k0 = int(np.ceil((t_lo_ps - phase_ps) / ui_ps))
    k1 = int(np.floor((t_hi_ps - phase_ps) / ui_ps)) - 1
    starts = phase_ps + ui_ps * np.arange(k0, k1 + 1)
    dec = (np.interp(starts + ui_ps / 2, t_ps, v) > vth).astype(np.int64)
    r, s = 2 * dec - 1, 2 * sent - 1
    best = None
    for d in range(-(len(s) - 16), len(r) - 16 + 1):
        i0, i1 = max(0, d), min(len(r), len(s) + d)
        if i1 - i0 < 16:
            continue
        c = int(np.dot(r[i0:i1], s[i0 - d:i1 - d]))
        key = (c, i1 - i0)
        if best is None or key > best[0]:
            best = (key, d, i0, i1)
    if best is None:
        raise ValueError("too few UIs to label")
    _, d, i0, i1 = best
    bits = sent[i0 - d:i1 - d]
    agree = float(np.mean(dec[i0:i1] == bits))
    return starts[i0:i1], bits, agree


def fold(t_ps, v, starts_ps, bits, ui_ps, step_ps=0.25):
    """top(p) and bottom(p) over the labelled UIs, p = 0, step, ..., < UI. Returns (p, top, bottom)."""
    p = np.arange(0.0, ui_ps, step_ps)
    bits = np.asarray(bits)
    grid = np.asarray(starts_ps)[:, None] + p[None, :]
    w = np.interp(grid, t_ps, v)
    if not bits.any() or bits.all():
        raise ValueError("the labelled bits hold only one level: no eye to fold")
    top = w[bits == 1].min(axis=0)
    bottom = w[bits == 0].max(axis=0)
    return p, top, bottom


def eye_at(p, top, bottom, phase_ps, ui_ps):
    """Inner eye height (V) at one phase (ps, taken modulo the UI)."""
    x = phase_ps % ui_ps
    pp = np.concatenate([p, [ui_ps]])
    h = np.concatenate([top - bottom, [top[0] - bottom[0]]])
    return float(np.interp(x, pp, h))


def open_run(p, top, bottom, vth, ui_ps):
    """Longest run of phases where the eye is open at vth, taken round the UI.

    Returns (width_ps, centre_ps), centre modulo the UI; (0, nan) when closed everywhere.
    """
    ok = (top > vth) & (bottom < vth)
    n = len(ok)
    if not ok.any():
        return 0.0, float("nan")
    step = ui_ps / n
    if ok.all():
        return ui_ps, float("nan")
    # start the scan at a closed phase so a run that wraps round is counted once
    first_closed = int(np.nonzero(~ok)[0][0])
    okr = np.roll(ok, -first_closed)
    best_len, best_start, run_start = 0, 0, None
    for i, o in enumerate(np.append(okr, False)):
        if o and run_start is None:
            run_start = i
        elif not o and run_start is not None:
            if i - run_start > best_len:
                best_len, best_start = i - run_start, run_start
            run_start = None
    centre_idx = first_closed + best_start + (best_len - 1) / 2
    return best_len * step, float((p[0] + centre_idx * step) % ui_ps)


# ---------------------------------------------------------------------------------------------
# the eye where a sampler reads it

def rising_crossings_ps(t_ps, v, vth):
    """Times (ps) where v rises through vth, by linear interpolation."""
    t_ps, v = np.asarray(t_ps, float), np.asarray(v, float)
    idx = np.nonzero((v[:-1] < vth) & (v[1:] >= vth))[0]
    return t_ps[idx] + (vth - v[idx]) * (t_ps[idx + 1] - t_ps[idx]) / (v[idx + 1] - v[idx])


def weighted_height(t_ps, v, starts_ps, bits, anchor_ps, u_ps):
    """Inner height of v_s = integral of v(t + u) dW(u) over the labelled UIs.

    W is given by its quantiles, so every u_k carries the weight 1/n. Each UI is read at its
    start plus anchor_ps plus u_k, so a window that reaches past the UI's edge still belongs
    to that UI's bit.
    """
    u = np.asarray(u_ps, float)
    bits = np.asarray(bits)
    grid = np.asarray(starts_ps, float)[:, None] + anchor_ps + u[None, :]
    v_s = np.interp(grid, t_ps, v).mean(axis=1)
    if not bits.any() or bits.all():
        raise ValueError("the labelled bits hold only one level: no eye to weigh")
    return float(v_s[bits == 1].min() - v_s[bits == 0].max())


def _checked(name, values, length=None):
    x = np.asarray(values, float)
    if x.ndim != 1 or len(x) < 2 or (length is not None and len(x) != length):
        raise ValueError(f"{name}: {x.shape} samples, expected {length or 'at least 2'}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name}: non-finite samples")
    return x


def sampler_eye(t_ps, v, vth, sent_bits, ui_ps, t_lo_ps, t_hi_ps, clocks, clock_vth,
                instant_ps, u_ps):
    """The eye of v folded over the sent bits and read where each clock's sampler decides.

    A clock's phase is the circular mean of its rising crossings of clock_vth between t_lo and
    t_hi, taken from the bit boundary. Each clock gets the inner height at that phase, at the
    phase plus the sampler's instant, and weighted over the sampler's window (u_ps, the
    quantiles of W after the crossing).
    """
    t = _checked("time", t_ps)
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    v = _checked("waveform", v, len(t))
    u = np.asarray(u_ps, float)
    if u.ndim != 1 or not len(u) or not np.all(np.isfinite(u)) or not np.isfinite(instant_ps):
        raise ValueError("the sampler's instant or window is missing or not finite")
    if not clocks:
        raise ValueError("no clock to read the eye at")

    phase = bit_phase_ps(t, v, vth, ui_ps, t_lo_ps, t_hi_ps)
    starts, bits, agree = label_bits(t, v, vth, sent_bits, phase, ui_ps, t_lo_ps, t_hi_ps)
    p, top, bottom = fold(t, v, starts, bits, ui_ps)
    out = {"bit_phase_ps": phase, "p": p, "top": top, "bottom": bottom, "agreement": agree,
           "clock_phase_ps": {}, "at_clock": {}, "at_instant": {}, "weighted": {}}

    for name, wave in clocks.items():
        edges = rising_crossings_ps(t, _checked(name, wave, len(t)), clock_vth)
        edges = edges[(edges > t_lo_ps) & (edges < t_hi_ps)]
        if len(edges) < 4:
            raise ValueError(f"{name} rises {len(edges)} times in the read window")
        ph = circular_mean_ps(edges - phase, ui_ps)
        anchor = (ph + instant_ps) % ui_ps
        out["clock_phase_ps"][name] = ph
        out["at_clock"][name] = eye_at(p, top, bottom, ph, ui_ps)
        out["at_instant"][name] = eye_at(p, top, bottom, anchor, ui_ps)
        out["weighted"][name] = weighted_height(t, v, starts, bits, anchor, u - instant_ps)
    return out
