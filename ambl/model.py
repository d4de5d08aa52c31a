# ---------------------------------------------------------------------------------------------
# model.py    Link model of one corner from its block runs
# ---------------------------------------------------------------------------------------------
"""The link model at one corner, built from the block runs of that corner (ambl.sims).

Waveform at the sampler input. The transmit run gives, at dq, the response to a rising and to a
falling step launched on an even and on an odd bit (s_rise_even, s_fall_even, s_rise_odd,
s_fall_odd; each 0 before its bit and settling to the swing), and the crosstalk x_a, x_b of each
aggressor's rising rail step at its source. For line bits b_m launched at T_m = T_0 + m UI and
aggressor bits a_k with source edges at t_k,

    v(t) = v_low + sum_m [b_m > b_(m-1)] s_rise_p(m)(t - T_m) - [b_m < b_(m-1)] s_fall_p(m)(t - T_m)
                 + sum over aggressors, sum_k (a_k - a_(k-1)) x(t - t_k)

(p(m) the parity of bit m). Superposing the measured edges keeps the driver's rise and fall
and its even and odd bits apart.

Sampling. ck_e at code c rises at t_ck_e(0) + d(c) modulo the strobe period, ck_o at
t_ck_o(0) + d(c) (strobe run at code 0, strobe shape d(c)). A sampler clocked at t_ck decides on

    v_s = integral of v(t_ck + u) dW(u)

with W the sampler's cumulative weight (ambl.samplerfig), taken here at its quantiles. The word
read at the r-th rck edge holds, in time order, the samples of ck_o and ck_e edges
E_r - 8 T6 ... E_r - T6, E_r = E_0 + 8 r T6, with E_0 the rn_edges-th ck_e edge after div8's
reset release (strobe run); word bit 2i is the ck_o sample before ck_e edge E_r - (8 - i) T6, bit
2i + 1 that ck_e sample (slice, "Received word").

Eyes. The peak-distortion eye takes, at each phase of the sampled bit, the lowest one and the
highest zero over every pattern of the surrounding bits (a two-state search over the bits, so
the rise and fall responses stay apart) and every aggressor pattern. The eye over given bit
streams folds v(t) over those streams as the lane does (ambl.eye).

Trim. ck_o's trim code k moves ck_o by cko_trim_ps[k] (relative to code 32), and a skew s
drawn for the margin moves it by s more. A model saved without the table reads it as zero.

Margin. At the trained codes the eye at each sampler is open between its deterministic edges
t_L and t_R where the lowest one clears vref + o + dv and the highest zero stays under
vref + o - dv, o being that sampler's drawn offset (0 unless drawn), with

    dv = 3 sigma_offset / sqrt(2) + hysteresis / 2 + half a vref step.

The shared vref is trained on both samplers, so it absorbs the mean of their offsets and leaves
(o_e - o_o) / 2 to each, a sigma of sigma_offset / sqrt(2). A drawn pair replaces that term.
Random jitter and input noise are one Gaussian term at each edge: with k the slope (V/ps) of the
eye's boundary where it crosses the band there,

    sigma_edge = sqrt(sigma_rj^2 + (sigma_noise / k)^2),

and the edge moves inward by Q sigma_edge, Q(1e-12) = 7.034. ck_o carries the skew that its trim
leaves after training (cko_step_ps: one step of a trim table either way), taken at the sign that
leaves ck_o less room. margin_ui is twice the smaller of the left and right margins from the
trained sampling instant, over both samplers, in UI. It is an estimate at 1 ps rms random jitter
and NOISE_MV_RMS of input noise, both assumed.
"""
import json
import math
import pathlib
from typing import NamedTuple

import numpy as np

from . import eye, lanecheck, prbs, sims

UI_PS = sims.UI_PS
T6_PS = sims.T6_PS
BER = 1e-12
Q_BER = 7.034                     # one-sided Gaussian tail of 1e-12
RJ_PS_RMS = 1.0                   # random jitter, assumed (specification)
NOISE_MV_RMS = 1.0                # sampler input noise, assumed: ngspice's transient is noiseless
OFFSET_SIGMAS = 3
NOISE_SIGMAS = 7                  # the voltage budget's noise rows at the trained instant
VREF_DIV = lanecheck.VREF_DIV
VREF_BASE = lanecheck.VREF_BASE
N_POST = 12                       # bits before the sampled one that the responses reach
N_PRE = 3                         # bits after it whose launch precedes the sample
APERTURE_POINTS = 11
PHASE_STEPS = 32                  # aggressor phases over one UI, 2.44 ps apart
WORD_BITS = 16
RZQ_OHM = 50.0
TRIM_CODES = 64
HISTORY_BITS = 8192               # training's line history, dropped from the front in steps
HISTORY_DROP = 4096
WORD_SHIFTS = np.arange(WORD_BITS)
AGG_PERIOD = 511                  # PRBS9 on the aggressors


class Trims(NamedTuple):
    """The receiver's trim codes: ck_o's delay (32 is nominal)."""
    cko: int = 32


NOMINAL = Trims()


class ModelError(RuntimeError):
    """Figures that do not make a link."""


# ---------------------------------------------------------------------------------------------
# margin
# ---------------------------------------------------------------------------------------------

def edge_sigma_ps(slope_v_per_ps):
    """Random jitter and input noise as one sigma (ps) at an eye edge of the given slope."""
    slope = abs(float(slope_v_per_ps))
    if slope <= 0.0:
        return math.inf
    return math.hypot(RJ_PS_RMS, 1e-3 * NOISE_MV_RMS / slope)


def sides_ps(tau_ps, edges, slopes):
    """Left and right margins (ps) at 1e-12 of an instant tau inside deterministic edges
    (t_L, t_R) whose boundaries cross the band at slopes (k_L, k_R) in V/ps: tau - (t_L + Q
    sigma_L) and (t_R - Q sigma_R) - tau. A closed eye (edges None) gives half a UI short on both
    sides."""
    if edges is None:
        return -UI_PS / 2, -UI_PS / 2
    left = Q_BER * edge_sigma_ps(slopes[0])
    right = Q_BER * edge_sigma_ps(slopes[1])
    return float(tau_ps - (edges[0] + left)), float((edges[1] - right) - tau_ps)


def skewed_sides(tau_ps, edges, slopes, step_ps):
    """sides_ps with the instant moved one step early and one step late, step_ps = (early,
    late): the sign that leaves the smaller side."""
    early = sides_ps(tau_ps - step_ps[0], edges, slopes)
    late = sides_ps(tau_ps + step_ps[1], edges, slopes)
    return min(early, late, key=min)


def margin_ui(sides):
    """Twice the smallest margin of the samplers' (left, right) pairs, in UI."""
    return 2 * min(min(pair) for pair in sides.values()) / UI_PS


def eye_edges(tau, one, zero, tau_s, low, high, slopes=False):
    """Deterministic edges (t_L, t_R) around tau_s where one >= high and zero <= low, each
    interpolated between the grid points around it, or None when the eye is closed at tau_s.
    With slopes, ((t_L, t_R), (k_L, k_R)): the boundary's slope (V/ps) at each edge."""
    slack = np.minimum(one - high, low - zero)
    ok = slack >= 0
    i = int(np.argmin(np.abs(tau - tau_s)))
    if not ok[i]:
        return (None, None) if slopes else None
    lo, hi = i, i
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(ok) - 1 and ok[hi + 1]:
        hi += 1
    if lo == 0 or hi == len(ok) - 1:
        raise ModelError("the eye is open over two UI: the responses carry no data")

    def cross(a, b):
        return tau[a] + (tau[b] - tau[a]) * slack[a] / (slack[a] - slack[b])

    def slope(a, b):
        return float(abs((slack[a] - slack[b]) / (tau[a] - tau[b])))
    edges = (float(cross(lo, lo - 1)), float(cross(hi, hi + 1)))
    if not slopes:
        return edges
    return edges, (slope(lo, lo - 1), slope(hi, hi + 1))


# ---------------------------------------------------------------------------------------------
# responses
# ---------------------------------------------------------------------------------------------

def lookup(response, tau0, grid, tau, hold=True):
    """A sampled response at times tau: 0 before its first sample, and after its end its last
    value (hold) or 0."""
    r = np.asarray(response, float)
    x = (np.asarray(tau, float) - tau0) / grid
    out = np.interp(x, np.arange(len(r)), r, left=0.0, right=r[-1] if hold else 0.0)
    return np.where(x < 0, 0.0, out)


def quantiles(w_tau_ps, w_value, n=APERTURE_POINTS):
    """n times u_k with W(u_k) = (k + 1/2) / n, W given at a few points and extended linearly."""
    tau = np.asarray(w_tau_ps, float)
    w = np.asarray(w_value, float)
    order = np.argsort(w)
    tau, w = tau[order], w[order]
    if len(w) < 2 or np.any(np.diff(w) <= 0) or np.any(np.diff(tau) <= 0):
        raise ModelError("the sampler's weight W is not rising in both time and value")
    q = (np.arange(n) + 0.5) / n
    inner = np.interp(q, w, tau)
    lo_slope = (tau[1] - tau[0]) / (w[1] - w[0])
    hi_slope = (tau[-1] - tau[-2]) / (w[-1] - w[-2])
    inner = np.where(q < w[0], tau[0] + (q - w[0]) * lo_slope, inner)
    return np.where(q > w[-1], tau[-1] + (q - w[-1]) * hi_slope, inner)


def vref_volts(code, vdd):
    return (VREF_BASE + code / VREF_DIV) * vdd


def trim_table(values, name):
    """A trim's 64 values by code, relative to code 32; zeros when the model has none."""
    if values is None:
        return np.zeros(TRIM_CODES)
    table = np.asarray(values, float)
    if table.shape != (TRIM_CODES,) or not np.all(np.isfinite(table)):
        raise ModelError(f"{name} holds {table.size} values, not {TRIM_CODES} finite ones")
    if abs(table[NOMINAL.cko]) > 1e-6:
        raise ModelError(f"{name} reads {table[NOMINAL.cko]:g} at code 32, not 0")
    return table


def check_trim(code):
    code = int(code)
    if not 0 <= code < TRIM_CODES:
        raise ModelError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return code


# ---------------------------------------------------------------------------------------------
# the link
# ---------------------------------------------------------------------------------------------

class Link:
    """The link at one corner. blocks: the dict of ambl.sims.run_blocks (or its saved form)."""

    def __init__(self, blocks, aperture=True, offsets_mv=None, cko_skew_ps=None,
                 cko_step_ps=(0.0, 0.0)):
        tx, stb, smp = blocks["tx"], blocks["strobe"], blocks["sampler"]
        self.corner = blocks["corner"]
        self.vdd = float(blocks["vdd"])
        self.v_low, self.v_high = float(tx["v_low"]), float(tx["v_high"])
        self.tau0, self.grid = float(tx["step_tau0_ps"]), float(tx["grid_ps"])
        self.steps = {k: np.asarray(v, float) for k, v in tx["steps"].items()}
        self.xt_tau0 = float(tx["xt_tau0_ps"])
        self.crosstalk = {k: np.asarray(v, float) for k, v in tx["crosstalk"].items()}
        self.flight = float(tx["flight_ps"])
        self.t_launch = float(tx["t_launch_ps"])
        self.agg_delay = float(tx["agg_delay_ps"])
        self.dly = np.asarray(blocks["dly_ps"], float)
        self.t_cke0 = float(stb["t_cke_ref_ps"])
        self.t_cko0 = float(stb["t_cko_ref_ps"])
        self.rn_phase = float(stb["rn_phase_ps"])
        self.rn_edges = int(stb["rn_edges"])
        self.rck_delay = float(stb["rck_delay_ps"])
        self.instant = float(smp["instant_ps"])
        self.aperture_ps = float(smp["aperture_ps"])
        self.u = (quantiles(smp["w_tau_ps"], smp["w_value"]) if aperture
                  else np.array([self.instant]))
        self.offset_sigma = 1e-3 * float(smp["offset_sigma_mv"])
        self.hysteresis = 1e-3 * float(smp["hysteresis_mean_mv"])

        # drawn offsets of ck_e's and ck_o's samplers, from the caller or the saved model
        drawn = offsets_mv if offsets_mv is not None else blocks.get("offsets_mv")
        self.offsets_drawn = drawn is not None
        self.offsets = {name: 1e-3 * float(drawn[name]) if drawn else 0.0 for name in ("e", "o")}

        # trims, and ck_o's drawn skew
        self.cko_trim = trim_table(stb.get("cko_trim_ps"), "cko_trim_ps")
        skew = cko_skew_ps if cko_skew_ps is not None else blocks.get("cko_skew_ps", 0.0)
        self.cko_skew = float(skew)
        self.cko_step = tuple(float(x) for x in cko_step_ps)
        if len(self.cko_step) != 2 or min(self.cko_step) < 0:
            raise ModelError(f"ck_o's step left after the trim is {cko_step_ps}, not (early, late)")
        self.z_pu = np.asarray(blocks["z_pu"], float)
        self.z_pd = np.asarray(blocks["z_pd"], float)
        self.t_bit0 = sims.line_bit_time_ps(0)
        for name in ("rise_even", "fall_even", "rise_odd", "fall_odd"):
            if name not in self.steps:
                raise ModelError(f"no {name} step response")
        pulses = tx.get("pulses", {})
        if set(pulses) != {"one", "zero"}:
            raise ModelError("no lone-bit responses (one, zero) in the transmit run")
        self.pairs = self.pair_corrections({k: np.asarray(v, float) for k, v in pulses.items()})

    # ---- waveform ---------------------------------------------------------------------------

    def step(self, direction, parity, tau):
        return lookup(self.steps[f"{direction}_{'even' if parity == 0 else 'odd'}"],
                      self.tau0, self.grid, tau)

    def pair_corrections(self, pulses):
        """What a lone bit's measured response adds to its two superposed steps.

        A lone one from an even bit and a lone zero from an odd bit are measured; each pair of
        edges one UI apart takes the correction of its kind, whatever its parity.
        """
        tau = self.tau0 + self.grid * np.arange(max(len(p) for p in pulses.values()))
        one = (self.step("rise", 0, tau) - self.step("fall", 1, tau - UI_PS))
        zero = (-self.step("fall", 1, tau) + self.step("rise", 0, tau - UI_PS))
        out = {}
        for name, model_pair in (("one", one), ("zero", zero)):
            p = pulses[name]
            c = p - model_pair[:len(p)]
            c[-1] = 0.0
            out[name] = c
        return out

    def pair(self, kind, tau):
        """The correction of a pair of edges one UI apart whose first edge was launched tau ago."""
        return lookup(self.pairs[kind], self.tau0, self.grid, tau, hold=False)

    def victim(self, bits, t, first_bit=0):
        """v(t) of the victim alone; bits[j] is line bit first_bit + j, and the line is low before."""
        t = np.asarray(t, float)
        v = np.full(t.shape, self.v_low)
        b = [0] + [int(x) for x in bits]
        for j in range(1, len(b)):
            if b[j] == b[j - 1]:
                continue
            m = first_bit + j - 1
            tau = t - (self.t_bit0 + m * UI_PS)
            v = v + (self.step("rise", m % 2, tau) if b[j] else -self.step("fall", m % 2, tau))
            if j + 1 < len(b) and b[j + 1] != b[j]:
                v = v + self.pair("one" if b[j] else "zero", tau)
        return v

    def aggressor(self, name, bits, t_first_ps, t):
        """Crosstalk at dq of one aggressor whose bit k has its source edge at t_first + k UI."""
        t = np.asarray(t, float)
        v = np.zeros(t.shape)
        prev = 0
        for k, a in enumerate(bits):
            if a != prev:
                v = v + (1 if a else -1) * lookup(self.crosstalk[name], self.xt_tau0, self.grid,
                                                  t - (t_first_ps + k * UI_PS))
                prev = a
        return v

    # ---- strobe and word ----------------------------------------------------------------

    def clock_phase(self, sampler, code, cko=NOMINAL.cko):
        """ck_e or ck_o rising edge at a delay code and ck_o's trim code, modulo the strobe
        period (bench time)."""
        if sampler == "e":
            base = self.t_cke0
        else:
            base = self.t_cko0 + self.cko_skew + self.cko_trim[check_trim(cko)]
        return float((base + self.dly[int(code)]) % T6_PS)

    def threshold(self, sampler, vref):
        """A sampler's trip point (V): vref and its drawn offset."""
        return vref + self.offsets[sampler]

    def rn_release(self, code):
        return sims.rn_release_ps(self.clock_phase("e", code), self.rn_phase)

    def word_plan(self, code, cko=NOMINAL.cko):
        """Where the bits of a received word are sampled at a code.

        Returns (shifts, taus): the word's bit j is line bit 16 r + j - shifts[j] of the r-th
        word read, sampled taus[j] after that bit's launch (clock time). Near the eye's edge the
        ck_o and ck_e samples can fall on bits that are not consecutive, so each bit has its own.
        """
        e0 = self.rn_release(code) - self.rn_phase + self.rn_edges * T6_PS
        phase_o = self.clock_phase("o", code, cko)
        shifts, taus = [], []
        for j in range(WORD_BITS):
            i = j // 2
            e = e0 - (8 - i) * T6_PS
            t_ck = e if j % 2 else e - ((e - phase_o) % T6_PS)
            t_s = t_ck + self.instant
            line = math.floor((t_s - self.t_bit0 - self.flight) / UI_PS)
            shifts.append(j - line)
            taus.append(t_ck - (self.t_bit0 + line * UI_PS))
        return np.array(shifts), np.array(taus)

    def word_shift(self, code, cko=NOMINAL.cko):
        """The lane's correlation shift at a code (R[i] <-> S[i - shift]): the word's bits must be
        16 consecutive line bits there."""
        shifts, taus = self.word_plan(code, cko)
        if len(set(shifts.tolist())) != 1:
            raise ModelError(f"the samples of a word are not 16 consecutive bits at code {code}: "
                             f"shifts {shifts.tolist()}")
        return int(shifts[0]), taus

    # ---- peak distortion ----------------------------------------------------------------

    def _filtered(self, fn, tau):
        """fn averaged over the sampler's weight: tau is the clock's time after the reference."""
        tau = np.asarray(tau, float)
        return np.mean([fn(tau + u) for u in self.u], axis=0)

    def pd_levels(self, tau, parity, crosstalk=True, aperture=True, phase_ps=None):
        """Lowest one and highest zero (V) at clock times tau after the sampled bit's launch.

        The sampled bit has the given parity; bits N_POST before it and N_PRE after it range over
        every pattern by a search over the last two bits: v is a sum of terms each set by one
        edge (two bits) or one pair of edges a UI apart (three bits). The level before the window
        is settled. The aggressors' edges fall phase_ps after the victim's launches (the lane's
        phase when None).
        """
        tau = np.atleast_1d(np.asarray(tau, float))
        filt = self._filtered if aperture else (lambda fn, x: fn(np.asarray(x) + self.instant))
        span = self.v_high - self.v_low
        offsets = list(range(-N_POST, N_PRE + 1))           # bit m = sampled + offset
        terms = {}
        for off in offsets:
            par = (parity + off) % 2
            t_rel = tau - off * UI_PS
            terms[off] = {
                "rise": filt(lambda x: self.step("rise", par, x), t_rel),
                "fall": filt(lambda x: self.step("fall", par, x), t_rel),
                "one": filt(lambda x: self.pair("one", x), t_rel),
                "zero": filt(lambda x: self.pair("zero", x), t_rel),
            }
        results = {}
        for target in (0, 1):
            for sense, pick in (("min", np.minimum), ("max", np.maximum)):
                acc = {(0, 0): np.full(tau.shape, self.v_low),
                       (1, 1): np.full(tau.shape, self.v_low + span)}
                for off in offsets:
                    new = {}
                    for (a, b), value in acc.items():
                        for c in (0, 1):
                            if off == 0 and c != target:
                                continue
                            x = value
                            if c != b:
                                x = x + (terms[off]["rise"] if c else -terms[off]["fall"])
                                if a != b:
                                    x = x + terms[off - 1]["one" if b else "zero"]
                            key = (b, c)
                            new[key] = x if key not in new else pick(new[key], x)
                    acc = new
                vals = list(acc.values())
                out = vals[0]
                for x in vals[1:]:
                    out = pick(out, x)
                results[(target, sense)] = out
        one, zero = results[(1, "min")], results[(0, "max")]
        if crosstalk:
            for name in self.crosstalk:
                lo, hi = self.pd_crosstalk(name, tau, aperture, phase_ps)
                one, zero = one + lo, zero + hi
        return one, zero

    def aggressor_offset_ps(self):
        """The aggressors' source edges after the victim's launches (as the lane places them)."""
        t_first = (self.t_launch - self.agg_delay) % UI_PS
        return float((t_first - self.t_bit0) % UI_PS)

    def pd_crosstalk(self, name, tau, aperture=True, phase_ps=None):
        """(most negative, most positive) sum of one aggressor's bit pulses at tau, its edges
        phase_ps after the victim's launches (the lane's phase when None)."""
        filt = self._filtered if aperture else (lambda fn, x: fn(np.asarray(x) + self.instant))
        x_len = len(self.crosstalk[name]) * self.grid
        delta = self.aggressor_offset_ps() if phase_ps is None else float(phase_ps)
        n = int(math.ceil((x_len + N_PRE * UI_PS) / UI_PS)) + 2
        k = np.arange(-n, N_PRE + 2).reshape((-1,) + (1,) * np.ndim(tau))
        t_rel = np.asarray(tau, float)[None, ...] - delta - k * UI_PS

        def pulse(x):
            return (lookup(self.crosstalk[name], self.xt_tau0, self.grid, x)
                    - lookup(self.crosstalk[name], self.xt_tau0, self.grid, x - UI_PS))
        g = filt(pulse, t_rel)
        return np.minimum(g, 0).sum(axis=0), np.maximum(g, 0).sum(axis=0)

    # ---- margin -------------------------------------------------------------------------

    def offset_left(self):
        """The band's offset term (V): 3 sigma / sqrt(2), or nothing for a drawn pair."""
        if self.offsets_drawn:
            return 0.0
        return OFFSET_SIGMAS * self.offset_sigma / math.sqrt(2)

    def voltage_band(self):
        """dv (V): offset left after training, hysteresis and half a vref step, added. Noise is
        counted with the random jitter at each edge."""
        terms = {
            "offset": self.offset_left(),
            "hysteresis": self.hysteresis / 2,
            "vref_step": 0.5 * self.vdd / VREF_DIV,
        }
        return sum(terms.values()), terms

    def sampling_points(self, code, cko=NOMINAL.cko):
        """Each sampler's clock time after its bit's launch and that bit's parity at a code."""
        shifts, taus = self.word_plan(code, cko)
        return {name: (float(taus[j]), int((j - shifts[j]) % 2))
                for name, j in (("e", 1), ("o", 0))}

    def open_interval(self, tau_s, parity, vref, dv, crosstalk=True, aperture=True, step=0.5,
                      phase_ps=None, slopes=False):
        """Deterministic edges (t_L, t_R) of the eye around tau_s, or None when closed there
        (with slopes, the boundary's slope at each edge as well, as eye_edges gives them)."""
        tau = np.arange(tau_s - UI_PS, tau_s + UI_PS + step / 2, step)
        one, zero = self.pd_levels(tau, parity, crosstalk, aperture, phase_ps)
        return eye_edges(tau, one, zero, tau_s, vref - dv, vref + dv, slopes)

    def sampler_sides(self, name, tau_s, edges, slopes, skew=True):
        """A sampler's margins; ck_o's take the step its trim leaves, at the worse sign."""
        if name == "o" and skew:
            return skewed_sides(tau_s, edges, slopes, self.cko_step)
        return sides_ps(tau_s, edges, slopes)

    def margins(self, code, vref_code, phase_ps=None, trims=NOMINAL):
        """Left and right margins (ps) at 1e-12 of each sampler at the trained codes."""
        vref = vref_volts(vref_code, self.vdd)
        dv, _ = self.voltage_band()
        out = {}
        for name, (tau_s, parity) in self.sampling_points(code, trims.cko).items():
            edges, slopes = self.open_interval(tau_s, parity, self.threshold(name, vref), dv,
                                               phase_ps=phase_ps, slopes=True)
            out[name] = self.sampler_sides(name, tau_s, edges, slopes)
        return out

    def margin_ui(self, code, vref_code, phase_ps=None, trims=NOMINAL):
        return margin_ui(self.margins(code, vref_code, phase_ps, trims))

    def phase_sweep(self, code, vref_code, steps=PHASE_STEPS, step=0.5, trims=NOMINAL):
        """Margins of both samplers with the aggressors' edges at each of `steps` phases over one
        UI after the victim's launches, both aggressors together: [(phase_ps, margins)].

        The intersymbol part of the eye is found once; only the crosstalk moves with the phase.
        """
        vref = vref_volts(vref_code, self.vdd)
        dv, _ = self.voltage_band()
        phases = UI_PS * np.arange(steps) / steps
        grids = {}
        for name, (tau_s, parity) in self.sampling_points(code, trims.cko).items():
            tau = np.arange(tau_s - UI_PS, tau_s + UI_PS + step / 2, step)
            one, zero = self.pd_levels(tau, parity, crosstalk=False)
            grids[name] = (tau_s, tau, one, zero)
        out = []
        for phase in phases:
            sides = {}
            for name, (tau_s, tau, one, zero) in grids.items():
                lo = np.zeros_like(tau)
                hi = np.zeros_like(tau)
                for aggressor in self.crosstalk:
                    a, b = self.pd_crosstalk(aggressor, tau, True, phase)
                    lo, hi = lo + a, hi + b
                th = self.threshold(name, vref)
                edges, slopes = eye_edges(tau, one + lo, zero + hi, tau_s, th - dv, th + dv,
                                          slopes=True)
                sides[name] = self.sampler_sides(name, tau_s, edges, slopes)
            out.append((float(phase), sides))
        return out

    def worst_phase(self, code, vref_code, steps=PHASE_STEPS, trims=NOMINAL):
        """(phase_ps, margins) of the aggressors' phase with the smallest margin_ui."""
        return min(self.phase_sweep(code, vref_code, steps, trims=trims),
                   key=lambda pm: margin_ui(pm[1]))

    # ---- eye over bit streams ---------------------------------------------------------

    def stream_waveform(self, bits, aggressors, t):
        """v(t) of the victim's bits (line bit 0 first) and aggressors [(name, bits, t_first)]."""
        v = self.victim(bits, t)
        for name, abits, t_first in aggressors:
            v = v + self.aggressor(name, abits, t_first, t)
        return v

    def stream_eye_mv(self, bits, aggressors, code, vref, t_lo, t_hi, step=0.5,
                      cko=NOMINAL.cko):
        """Inner eye height (mV) of the streams at the samplers' sampling instants (each clock's
        crossing plus the sampler's instant), folded as the lane does."""
        t = np.arange(t_lo - 2 * UI_PS, t_hi + 2 * UI_PS, step)
        v = self.stream_waveform(bits, aggressors, t)
        return 1e3 * eye_height_at_clocks(t, v, vref, bits,
                                          self.clock_phase("e", code) + self.instant,
                                          self.clock_phase("o", code, cko) + self.instant,
                                          t_lo, t_hi)


def eye_height_at_clocks(t, v, vref, sent_bits, cke_phase, cko_phase, t_lo, t_hi):
    """The lane's eye height (V): v folded at the UI over the sent bits, at the even and the odd
    sampler's instants (bench time, taken modulo the UI against the bit boundaries), the smaller
    of the two."""
    phase = eye.bit_phase_ps(t, v, vref, UI_PS, t_lo, t_hi)
    starts, bits, _ = eye.label_bits(t, v, vref, sent_bits, phase, UI_PS, t_lo, t_hi)
    p, top, bottom = eye.fold(t, v, starts, bits, UI_PS)
    return min(eye.eye_at(p, top, bottom, cke_phase - phase, UI_PS),
               eye.eye_at(p, top, bottom, cko_phase - phase, UI_PS))


# ---------------------------------------------------------------------------------------------
# saved form, and the object that cocotb's training sees
# ---------------------------------------------------------------------------------------------

def save(blocks, path, offsets_mv=None, cko_skew_ps=None, agg_phase_ps=None):
    """The block figures the model needs, as JSON, with the samplers' drawn offsets
    ({"e": mV, "o": mV}), ck_o's drawn skew (ps) and the aggressors' phase after the victim's
    launches (ps, the lane's when not given) if given."""
    def plain(x):
        if isinstance(x, dict):
            return {str(k): plain(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [plain(v) for v in x]
        if isinstance(x, np.ndarray):
            return [float(v) for v in x.ravel()]
        if isinstance(x, (np.floating, np.integer)):
            return x.item()
        if isinstance(x, float) and not math.isfinite(x):
            return None if math.isnan(x) else (1e30 if x > 0 else -1e30)
        return x
    keep = {k: blocks[k] for k in ("corner", "vdd", "tx", "strobe", "dly_ps", "sampler",
                                   "z_pu", "z_pd")}
    if offsets_mv is not None:
        keep["offsets_mv"] = {name: float(offsets_mv[name]) for name in ("e", "o")}
    if cko_skew_ps is not None:
        keep["cko_skew_ps"] = float(cko_skew_ps)
    if agg_phase_ps is not None:
        keep["agg_phase_ps"] = float(agg_phase_ps)
    pathlib.Path(path).write_text(json.dumps(plain(keep)))


def load(path):
    data = json.loads(pathlib.Path(path).read_text())
    for key in ("corner", "vdd", "tx", "strobe", "dly_ps", "sampler", "z_pu", "z_pd"):
        if key not in data:
            raise ModelError(f"{path}: no {key}")
    return data


class TrainingLink:
    """The slice as the logic sees it in training: the calibration comparator on the replica,
    and the received words at the delay, vref and trim codes (no noise; each sampler's drawn
    offset and ck_o's drawn skew, 0 unless the saved model holds them). The aggressors' edges
    fall at the saved phase after the victim's launches, or at the lane's."""

    rck_phase_ps = 430

    def __init__(self, blocks, agg_seeds=(0x1FF, 0x0A5), latency_words=3):
        self.link = Link(blocks)
        self.latency = latency_words
        # The line's history is a fixed array: made anew from a list on every word, it took most
        # of a training's CPU time.
        self.bits = np.zeros(HISTORY_BITS + HISTORY_DROP, dtype=np.int8)
        self.count = 0                      # bits held
        self.base = 0                       # line index of self.bits[0]
        self.agg = [prbs.prbs9_bits(AGG_PERIOD, seed) for seed in agg_seeds]
        # each aggressor's edges: bit k less bit k - 1, over the stream's period
        self.agg_edges = [(a.astype(np.int8) - np.roll(a, 1).astype(np.int8)) for a in self.agg]
        self.thresholds = {}
        self.last = {"e": 0, "o": 0}
        self.plans = {}
        phase = blocks.get("agg_phase_ps")
        self.delta = self.link.aggressor_offset_ps() if phase is None else float(phase) % UI_PS
        self.replica = Replica(self.link.vdd, self.link.hysteresis, self.link.z_pu, self.link.z_pd)

    def decision(self, sel_mid, sel_pd, pu, pd, vref_code):
        return self.replica.decision(sel_mid, sel_pd, pu, pd, vref_code)

    # received words
    def _plan(self, code, cko):
        """Per delay and ck_o trim code: each word bit's line offset, and the aperture-averaged
        rise, fall and crosstalk responses of the bits around it (bit q before the sampled one at
        column q)."""
        if (code, cko) not in self.plans:
            lk = self.link
            shifts, taus = lk.word_plan(code, cko)
            shifts = shifts - WORD_BITS * (int(shifts.min()) // WORD_BITS)
            q = np.arange(-N_PRE, N_POST + 1)                   # sampled bit minus bit m
            t_rel = taus[:, None] + q[None, :] * UI_PS
            parity = (np.arange(WORD_BITS) - shifts)[:, None] - q[None, :]
            tables = {}
            for direction in ("rise", "fall"):
                even = np.mean([lk.step(direction, 0, t_rel + u) for u in lk.u], axis=0)
                odd = np.mean([lk.step(direction, 1, t_rel + u) for u in lk.u], axis=0)
                tables[direction] = np.where(parity % 2 == 0, even, odd)
            for kind in ("one", "zero"):
                tables[kind] = np.mean([lk.pair(kind, t_rel + u) for u in lk.u], axis=0)
            for name in sorted(lk.crosstalk):
                tables[name] = np.mean([lookup(lk.crosstalk[name], lk.xt_tau0, lk.grid,
                                               t_rel - self.delta + u) for u in lk.u], axis=0)
            self.plans[(code, cko)] = (shifts, q, tables)
        return self.plans[(code, cko)]

    def word(self, tx_word, dly_code, vref_code, cko_code=NOMINAL.cko):
        trims = Trims(check_trim(cko_code))
        self.bits[self.count:self.count + WORD_BITS] = (int(tx_word) >> WORD_SHIFTS) & 1
        self.count += WORD_BITS
        shifts, q, tables = self._plan(int(dly_code), trims.cko)
        r = (self.base + self.count) // WORD_BITS - 1
        start = WORD_BITS * (r - self.latency)
        if start - int(shifts.max()) - N_POST - 1 < self.base:
            return 0
        lk = self.link
        line = start + np.arange(WORD_BITS) - shifts                # sampled line bit of each
        m = line[:, None] - q[None, :]                               # bit m at column q
        held = m - self.base
        b = self.bits[held]
        before = self.bits[held - 1]
        v = lk.v_low + (lk.v_high - lk.v_low) * self.bits[held[:, -1] - 1]
        v = v + np.sum(np.where(b > before, tables["rise"], 0.0)
                       - np.where(b < before, tables["fall"], 0.0), axis=1)
        # pairs of edges a UI apart: an edge at bit m (column q) and at m + 1 (column q - 1)
        edge = b != before
        pair = np.zeros_like(edge)
        pair[:, 1:] = edge[:, 1:] & edge[:, :-1]
        v = v + np.sum(np.where(pair, np.where(b == 1, tables["one"], tables["zero"]), 0.0), axis=1)
        period = m % AGG_PERIOD
        for name, edges in zip(sorted(lk.crosstalk), self.agg_edges):
            v = v + np.sum(edges[period] * tables[name], axis=1)
        th = self._thresholds(int(vref_code))
        word = 0
        for j, level in enumerate(v.tolist()):
            name = "e" if j % 2 else "o"
            trip = th[name] + (-0.5 if self.last[name] else 0.5) * lk.hysteresis
            self.last[name] = int(level > trip)
            word |= self.last[name] << j
        if self.count > HISTORY_BITS:
            kept = self.count - HISTORY_DROP
            self.bits[:kept] = self.bits[HISTORY_DROP:self.count]
            self.count = kept
            self.base += HISTORY_DROP
        return word

    def _thresholds(self, vref_code):
        if vref_code not in self.thresholds:
            vref = vref_volts(vref_code, self.link.vdd)
            self.thresholds[vref_code] = {name: self.link.threshold(name, vref)
                                          for name in ("e", "o")}
        return self.thresholds[vref_code]


def save_replica(path, vdd, hysteresis_mv, z_pu, z_pd):
    """What the calibration alone needs: the unit impedances and the comparator's hysteresis."""
    pathlib.Path(path).write_text(json.dumps({
        "vdd": float(vdd), "hysteresis_mean_mv": float(hysteresis_mv),
        "z_pu": [min(float(z), 1e30) for z in z_pu], "z_pd": [min(float(z), 1e30) for z in z_pd]}))


class Replica:
    """The calibration replica and its comparator, from the driver's unit impedances (index =
    segments on; code n enables n + 1), with the comparator's hysteresis."""

    def __init__(self, vdd, hysteresis_v, z_pu, z_pd):
        self.vdd, self.hysteresis = float(vdd), float(hysteresis_v)
        self.z_pu, self.z_pd = np.asarray(z_pu, float), np.asarray(z_pd, float)
        self.last = 0

    def cmp_in(self, sel_mid, sel_pd, pu, pd):
        if sel_mid:
            return self.vdd / 2
        z_pu = self.z_pu[min(pu + 1, len(self.z_pu) - 1)]
        if sel_pd:
            z_pd = self.z_pd[min(pd + 1, len(self.z_pd) - 1)]
            return self.vdd * z_pd / (z_pu + z_pd)
        return self.vdd * RZQ_OHM / (RZQ_OHM + z_pu)

    def decision(self, sel_mid, sel_pd, pu, pd, vref_code):
        trip = vref_volts(vref_code, self.vdd) + (-0.5 if self.last else 0.5) * self.hysteresis
        self.last = int(self.cmp_in(sel_mid, sel_pd, pu, pd) > trip)
        return self.last


class CalibrationLink:
    """The slice during calibration alone: the replica, and a receiver that delivers zeros."""

    rck_phase_ps = 430

    def __init__(self, replica):
        self.replica = replica

    def decision(self, *args):
        return self.replica.decision(*args)

    def word(self, tx_word, dly_code, vref_code, *trim_codes):
        return 0


def calibration_link(path):
    """cocotb's factory for the calibration alone."""
    d = json.loads(pathlib.Path(path).read_text())
    return CalibrationLink(Replica(d["vdd"], 1e-3 * d["hysteresis_mean_mv"], d["z_pu"], d["z_pd"]))


def training_link(path):
    """cocotb's factory: the training link of a saved model."""
    return TrainingLink(load(path))
