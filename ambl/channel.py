"""The interposer channel of the lane bench: cross-section, ladder element values, S21, pulse.

The channel is the bench's, not the slice's. It is a 4 mm trace in a silicon interposer's
back end, cut into 40 sections of 0.1 mm. Every number of the ladder comes from here:

1. Cross-section (stated, never tuned to a crosstalk figure): edge-coupled strips centred
   between two ground planes in a homogeneous oxide (a stripline).
       er = 4.0, ground plane to ground plane b = 14 um (6.5 um of oxide either side of the
       strip), strip width w = 5 um, edge-to-edge spacing s = 5 um (10 um pitch), strip
       thickness t = 1 um, copper film resistivity 2.0e-8 ohm m (barrier and grain
       scattering included): R_dc = 4 ohm/mm. b is set by the single strip's Z0 of 50 ohm.
   Closed forms (C per line, per metre; e = e0 er; K the complete elliptic integral of the
   first kind, k' = sqrt(1 - k^2)):
     zero-thickness strips, exact by conformal mapping:
       C1_0   = 4 e K(k1)/K(k1'), k1 = tanh(pi w/2b)
           "Characteristic Impedance of the Shielded-Strip Transmission Line" (S. B. Cohn,
           IRE Trans. MTT, 1954), the zero-thickness strip;
       Ce_0   = 4 e K(ke)/K(ke'), ke = tanh(pi w/2b) tanh(pi (w+s)/2b)
       Co_0   = 4 e K(ko)/K(ko'), ko = tanh(pi w/2b) coth(pi (w+s)/2b)
           "Shielded Coupled-Strip Transmission Line" (S. B. Cohn, IRE Trans. MTT, 1955),
           equations (2), (3) (even mode) and (5), (6) (odd mode);
     thickness t: the fringing capacitance of one strip edge to one plane,
       Cf(t) = (e/pi) [2/(1-t/b) ln(1/(1-t/b) + 1) - (1/(1-t/b) - 1) ln(1/(1-t/b)^2 - 1)],
       Cf(0) = (e/pi) 2 ln 2  (the 1954 paper, its fringing-capacitance formula; the 1955
       paper, equation (13)), so a single thick strip (w/(b-t) >= 0.35) has
       C1_t   = 4 e w/(b - t) + 4 Cf(t),
       and a thick pair (the 1955 paper, equations (18) and (20); t/b <= 0.1, s >= 5 t),
       written for capacitance (C = sqrt(er)/(c Z0)):
       Ce_t   = C1_t - (Cf(t)/Cf(0)) (C1_0 - Ce_0)
       Co_t   = C1_t + (Cf(t)/Cf(0)) (Co_0 - C1_0).
   The equation numbers of the 1955 paper are as quoted by the wcalc transmission-line
   calculator's notes; the paper itself was not at hand.
2. Matrices: a pair gives the mutual capacitance Cm = (C_odd - C_even) / 2 and the ground
   capacitance C_even. For the victim between two aggressors each neighbour is taken pairwise:
   each one shields its side, so the victim's ground capacitance is 2 C_even - C_single, and it
   couples Cm to each neighbour; the outer lines keep C_even to ground. The medium is
   homogeneous, so the inductance matrix is exact from the capacitance matrix:
       L = (er / c^2) C^-1
   and the dielectric's conductance matrix is G = w tan(delta) C.
3. Loss: the trace's resistance is R_dc + R_s sqrt(f) (1 + j) (the skin term, with its
   internal inductance), realised by parallel R-L pairs in series; the dielectric's
   conductance w C tan(delta) is realised by series R-C pairs across every capacitor. Both
   networks are least-squares fits over 10 MHz to 100 GHz. tan(delta) is a stated material
   figure; R_s is the one term fitted so that the trace alone in 50 ohm loses 2.55 dB at
   6.4 GHz at tt (the channel_loss row: 2.5 to 2.6 dB).

Units are SI unless a name says otherwise.
"""
import pathlib

import numpy as np
from scipy.optimize import brentq, nnls
from scipy.special import ellipk, ellipkm1

E0 = 8.8541878128e-12
C0 = 299792458.0
ROOT = pathlib.Path(__file__).resolve().parents[1]
SPICE_DIR = ROOT / "spice" / "chan"

# ---- the stated cross-section ----
CROSS_SECTION = {
    "er": 4.0,            # PECVD oxide of the interposer back end
    "b_m": 14e-6,         # ground plane to ground plane (strip centred): single strip 50 ohm
    "w_m": 5e-6,          # strip width
    "s_m": 5e-6,          # edge-to-edge spacing of neighbours (10 um pitch)
    "t_m": 1e-6,          # strip thickness (resistance, and edge fringing)
    "rho_ohm_m": 2.0e-8,  # thin-film copper with barrier
    "tan_delta": 0.005,   # oxide loss tangent (stated material figure)
}
LENGTH_M = 4e-3
N_SECTIONS = 40
F_LOSS_HZ = 6.4e9
LOSS_TARGET_DB = 2.55
Z_REF = 50.0
FIT_BAND_HZ = (1e7, 1e11)
SKIN_CORNERS_HZ = np.logspace(np.log10(3e6), np.log10(3e11), 7)   # R-L pair corners
DIEL_CORNERS_HZ = np.logspace(np.log10(1e7), np.log10(3e11), 7)   # R-C pair corners


def ratio_k(mc):
    """K(k) / K(k') for a complementary parameter mc = k'^2 = 1 - k^2.

    K is the complete elliptic integral of the first kind. Taking mc (not k) keeps the ratio
    exact when k is within rounding of 1 (wide strips): K(k) = ellipkm1(mc), K(k') = ellipk(mc).
    """
    return ellipkm1(mc) / ellipk(mc)


def _sech2(x):
    return 1.0 / np.cosh(x) ** 2


def stripline_capacitance(w_m, b_m, er):
    """Capacitance per metre of one zero-thickness strip centred between two planes.

    C = 4 e0 er K(k1) / K(k1'), k1 = tanh(pi w / 2b), k1' = sech(pi w / 2b):
    "Characteristic Impedance of the Shielded-Strip Transmission Line" (Cohn, 1954), the
    zero-thickness strip.
    """
    return 4 * E0 * er * ratio_k(_sech2(np.pi * w_m / (2 * b_m)))


def coupled_stripline_capacitances(w_m, s_m, b_m, er):
    """Even- and odd-mode capacitances per metre (each line) of two zero-thickness strips.

    C_even = 4 e0 er K(ke)/K(ke'), ke = tanh(pi w/2b) tanh(pi (w+s)/2b);
    C_odd  = 4 e0 er K(ko)/K(ko'), ko = tanh(pi w/2b) coth(pi (w+s)/2b):
    "Shielded Coupled-Strip Transmission Line" (Cohn, 1955), zero-thickness strips.
    With s1 = sech^2(pi w/2b), s2 = sech^2(pi (w+s)/2b): ke'^2 = s1 + s2 - s1 s2 and
    ko'^2 = (s1 - s2) / tanh^2(pi (w+s)/2b). Returns (c_even, c_odd).
    """
    x = np.pi * w_m / (2 * b_m)
    y = np.pi * (w_m + s_m) / (2 * b_m)
    s1, s2 = _sech2(x), _sech2(y)
    mce = s1 + s2 - s1 * s2
    mco = (s1 - s2) / np.tanh(y) ** 2
    return 4 * E0 * er * ratio_k(mce), 4 * E0 * er * ratio_k(mco)


def fringe_capacitance(t_over_b, er):
    """Cf(t): fringing capacitance per metre of one strip edge to one plane (Cohn, 1954).

    Cf = (e/pi) [2/(1-x) ln(1/(1-x) + 1) - (1/(1-x) - 1) ln(1/(1-x)^2 - 1)], x = t/b;
    at x = 0 it is (e/pi) 2 ln 2.
    """
    eps = E0 * er
    if t_over_b == 0:
        return eps / np.pi * 2 * np.log(2)
    a = 1 / (1 - t_over_b)
    return eps / np.pi * (2 * a * np.log(a + 1) - (a - 1) * np.log(a * a - 1))


def thick_stripline_capacitance(w_m, b_m, t_m, er):
    """C1_t = 4 e w/(b - t) + 4 Cf(t): a strip of thickness t, w/(b - t) >= 0.35 (Cohn, 1954)."""
    if w_m / (b_m - t_m) < 0.35:
        raise ValueError("the thick-strip closed form needs w/(b - t) >= 0.35")
    return 4 * E0 * er * w_m / (b_m - t_m) + 4 * fringe_capacitance(t_m / b_m, er)


def thick_coupled_stripline_capacitances(w_m, s_m, b_m, t_m, er):
    """Even- and odd-mode capacitances per metre of two strips of thickness t (Cohn, 1955).

    Ce_t = C1_t - (Cf(t)/Cf(0)) (C1_0 - Ce_0), Co_t = C1_t + (Cf(t)/Cf(0)) (Co_0 - C1_0):
    equations (18) and (20) written for capacitance; valid for t/b <= 0.1 and s >= 5 t.
    """
    if t_m / b_m > 0.1 + 1e-12 or s_m < 5 * t_m - 1e-12:
        raise ValueError("the thick coupled-strip closed form needs t/b <= 0.1 and s >= 5 t")
    c10 = stripline_capacitance(w_m, b_m, er)
    ce0, co0 = coupled_stripline_capacitances(w_m, s_m, b_m, er)
    c1t = thick_stripline_capacitance(w_m, b_m, t_m, er)
    r = fringe_capacitance(t_m / b_m, er) / fringe_capacitance(0, er)
    return c1t - r * (c10 - ce0), c1t + r * (co0 - c10)


def impedance_from_capacitance(c_per_m, er):
    """Z0 = sqrt(er) / (c C) of a line in a homogeneous dielectric."""
    return np.sqrt(er) / (C0 * c_per_m)


def capacitance_matrix(n_lines, xs=CROSS_SECTION):
    """Maxwell capacitance matrix per metre of 1 line, a pair, or a victim between two (thick strips).

    n_lines = 3: order (aggressor A, victim, aggressor B); pairwise neighbours as in the
    module text. n_lines = 2: the strobe pair, straight from the two-strip forms. n_lines = 1:
    one strip.
    """
    er, w, s, b, t = xs["er"], xs["w_m"], xs["s_m"], xs["b_m"], xs["t_m"]
    c1 = thick_stripline_capacitance(w, b, t, er)
    if n_lines == 1:
        return np.array([[c1]])
    ce, co = thick_coupled_stripline_capacitances(w, s, b, t, er)
    cm = (co - ce) / 2
    if n_lines == 2:
        return np.array([[ce + cm, -cm], [-cm, ce + cm]])
    if n_lines == 3:
        cv = 2 * ce - c1
        return np.array([[ce + cm, -cm, 0.0],
                         [-cm, cv + 2 * cm, -cm],
                         [0.0, -cm, ce + cm]])
    raise ValueError("n_lines is 1, 2 or 3")


def inductance_matrix(cmat, er=CROSS_SECTION["er"]):
    """L = (er / c^2) C^-1, exact for a homogeneous dielectric (per metre)."""
    return er / C0 ** 2 * np.linalg.inv(cmat)


def coupling_figures(xs=CROSS_SECTION):
    """Victim's coupling to one neighbour: Cm/C (C the victim's total) and k = L12/sqrt(L11 L22)."""
    c = capacitance_matrix(3, xs)
    lm = inductance_matrix(c, xs["er"])
    return {"cm_over_c": -c[0, 1] / c[1, 1],
            "k_l": lm[0, 1] / np.sqrt(lm[0, 0] * lm[1, 1]),
            "k_l_ab": lm[0, 2] / np.sqrt(lm[0, 0] * lm[2, 2])}


def dc_resistance_per_m(xs=CROSS_SECTION):
    """R_dc = rho / (w t)."""
    return xs["rho_ohm_m"] / (xs["w_m"] * xs["t_m"])


# ---- the two fitted networks (normalised; scaled by R_s and by each capacitor) ----

def _fit_grid():
    return np.logspace(np.log10(FIT_BAND_HZ[0]), np.log10(FIT_BAND_HZ[1]), 400)


def skin_pairs_unit():
    """R-L pairs (in series) whose impedance fits sqrt(f) (1 + j) for R_s = 1 ohm/sqrt(Hz).

    A pair with corner f_k = R_k / (2 pi L_k) has Z_k = R_k (j f/f_k) / (1 + j f/f_k).
    Returns (r_k, l_k) for R_s = 1; both scale linearly with R_s.
    """
    f = _fit_grid()
    x = 1j * f[:, None] / SKIN_CORNERS_HZ[None, :]
    basis = x / (1 + x)
    target = np.sqrt(f) * (1 + 1j)
    wgt = 1 / np.abs(target)
    a = np.vstack([(basis.real * wgt[:, None]), (basis.imag * wgt[:, None])])
    rhs = np.concatenate([target.real * wgt, target.imag * wgt])
    r_k, _ = nnls(a, rhs)
    return r_k, r_k / (2 * np.pi * SKIN_CORNERS_HZ)


def dielectric_pairs_unit(tan_delta):
    """R-C pairs (each across the capacitor) whose conductance fits 2 pi f tan(delta), per farad.

    A pair with corner f_k = 1 / (2 pi R_k C_k) has Y_k = G_k (j f/f_k) / (1 + j f/f_k).
    Returns (g_k, c_k) per farad of the capacitor they load.
    """
    f = _fit_grid()
    x = f[:, None] / DIEL_CORNERS_HZ[None, :]
    basis = x ** 2 / (1 + x ** 2)
    target = 2 * np.pi * f * tan_delta
    wgt = 1 / target
    g_k, _ = nnls(basis * wgt[:, None], target * wgt)
    return g_k, g_k / (2 * np.pi * DIEL_CORNERS_HZ)


def series_impedance(f_hz, sec, rfac=1.0):
    """Z of one section's series branch: R_dc + skin pairs + j w L (ohm)."""
    f = np.asarray(f_hz, float)
    jw = 2j * np.pi * f
    z = sec["r_dc"] * rfac + jw * sec["l"]
    for r, l in zip(sec["skin_r"], sec["skin_l"]):
        z = z + (r * rfac * jw * l) / (r * rfac + jw * l)
    return z


def shunt_admittance(f_hz, c_value, sec, rfac=1.0, cfac=1.0):
    """Y of one capacitor of c_value (F, whole section) with its dielectric pairs."""
    f = np.asarray(f_hz, float)
    jw = 2j * np.pi * f
    y = jw * c_value * sec["c_main_frac"] * cfac
    for g, c in zip(sec["diel_g"], sec["diel_c"]):
        rk = rfac / (g * c_value)
        ck = c * c_value * cfac
        y = y + jw * ck / (1 + jw * rk * ck)
    return y


def section_values(r_s_per_m_sqrt_hz, n_lines=1, xs=CROSS_SECTION, dx_m=LENGTH_M / N_SECTIONS):
    """Element values of one section of dx_m: the ladder the netlists are written from.

    Returns dict: r_dc, skin_r, skin_l (per line, series), l (victim's self inductance), lmat,
    cmat (whole-section matrices), c_main_frac, diel_g, diel_c (per farad of each capacitor).
    """
    cmat = capacitance_matrix(n_lines, xs) * dx_m
    lmat = inductance_matrix(capacitance_matrix(n_lines, xs), xs["er"]) * dx_m
    r_k, l_k = skin_pairs_unit()
    g_k, c_k = dielectric_pairs_unit(xs["tan_delta"])
    # main capacitor trimmed so that the capacitance at 6.4 GHz is the cross-section's
    w0 = 2 * np.pi * F_LOSS_HZ
    wk = 2 * np.pi * DIEL_CORNERS_HZ
    c_extra = np.sum(c_k / (1 + (w0 / wk) ** 2))
    v = min(n_lines // 2, n_lines - 1)   # victim index: 0, 0 (pair: line p), 1
    return {
        "n_lines": n_lines, "dx_m": dx_m,
        "r_dc": dc_resistance_per_m(xs) * dx_m,
        "skin_r": r_k * r_s_per_m_sqrt_hz * dx_m,
        "skin_l": l_k * r_s_per_m_sqrt_hz * dx_m,
        "l": lmat[v, v], "lmat": lmat, "cmat": cmat,
        "c": cmat[v, v],
        "c_main_frac": 1.0 - c_extra, "diel_g": g_k, "diel_c": c_k,
    }


def trace_abcd(f_hz, sec, n=N_SECTIONS, rfac=1.0, cfac=1.0):
    """ABCD matrix of the trace alone: n sections of series Z then shunt Y (victim's L and C)."""
    f = np.atleast_1d(np.asarray(f_hz, float))
    z = series_impedance(f, sec, rfac)
    y = shunt_admittance(f, sec["c"], sec, rfac, cfac)
    one = np.ones_like(z)
    m = np.array([[one + z * y, z], [y, one]])            # [[1,Z],[0,1]] @ [[1,0],[Y,1]]
    m = np.moveaxis(m, -1, 0)
    total = np.broadcast_to(np.eye(2, dtype=complex), m.shape).copy()
    for _ in range(n):
        total = total @ m
    return total


def s21_from_abcd(abcd, z_ref=Z_REF):
    """S21 = 2 / (A + B/Z + C Z + D) of a two-port between equal references."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / z_ref + c * z_ref + d)


def loss_db(s21):
    """Insertion loss, positive dB: -20 log10 |S21|."""
    return -20 * np.log10(np.abs(s21))


def fit_skin_coefficient(target_db=LOSS_TARGET_DB, xs=CROSS_SECTION):
    """R_s (ohm / m / sqrt(Hz)) that gives the trace alone target_db at 6.4 GHz in 50 ohm, tt."""
    def err(rs):
        sec = section_values(rs, 1, xs)
        return loss_db(s21_from_abcd(trace_abcd([F_LOSS_HZ], sec)))[0] - target_db
    return brentq(err, 1e-9, 1.0, xtol=1e-12)


def characteristic_impedance(f_hz, sec):
    """|Z0| = |sqrt(Z / Y)| of the victim's section at f (the element values' own figure)."""
    z = series_impedance(f_hz, sec)
    y = shunt_admittance(f_hz, sec["c"], sec)
    return np.abs(np.sqrt(z / y))


# ---- S21 measured by the ac run, and the pulse from it ----

def s21_from_ac(v_out):
    """S21 of a two-port driven by a 1 V ac source behind Z_ref into Z_ref: 2 V(out)."""
    return 2 * np.asarray(v_out)


def z0_open_short(z_open, z_short):
    """Z0 = sqrt(Z_open Z_short) of a line from its input impedances open and shorted."""
    return np.sqrt(np.asarray(z_open) * np.asarray(z_short))


def phase_delay_s(f_hz, s21):
    """Phase delay -unwrap(arg S21) / (2 pi f); the grid must start low enough to unwrap."""
    ph = np.unwrap(np.angle(s21))
    return -ph / (2 * np.pi * np.asarray(f_hz))


def trapezoid_pulse(t_s, width_s, edge_s, t0_s, amplitude=1.0):
    """A 0 to amplitude pulse: linear edges of edge_s, width_s between the 50 % points."""
    t = np.asarray(t_s) - t0_s
    up = np.clip(t / edge_s, 0, 1)
    down = np.clip((t - width_s) / edge_s, 0, 1)
    return amplitude * (up - down)


def pulse_from_transfer(f_hz, h, h_dc, width_s, edge_s, t0_s, amplitude=1.0, dt_s=0.25e-12):
    """Output for a trapezoid source pulse through a transfer function, by inverse FFT.

    v_out(t) = IFFT[ H(f) V_src(f) ], H = V_out / V_src from an ac run. f_hz must be a uniform
    grid k df (k = 1 .. N): the period is 1/df, and H is taken as 0 above the last point.
    Returns (t_s, v_out).
    """
    f = np.asarray(f_hz, float)
    df = f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6):
        raise ValueError("pulse_from_transfer needs a uniform grid starting at df")
    n = int(round(1.0 / df / dt_s))
    t = np.arange(n) * dt_s
    spec = np.fft.rfft(trapezoid_pulse(t, width_s, edge_s, t0_s, amplitude))
    hk = np.zeros(n // 2 + 1, complex)
    hk[0] = h_dc
    kmax = min(f.size, hk.size - 1)
    hk[1:kmax + 1] = np.asarray(h)[:kmax]
    return t, np.fft.irfft(spec * hk, n)


def pulse_from_s21(f_hz, s21, s21_dc, width_s, edge_s, t0_s, dt_s=0.25e-12):
    """Output of the trace in Z_ref for a 1 V source pulse behind Z_ref, by inverse FFT.

    v_out = IFFT[ (S21 / 2) V_src ]: the source's open-circuit pulse halves into a matched
    load, and S21 carries the rest (pulse_from_transfer with H = S21 / 2).
    """
    return pulse_from_transfer(f_hz, np.asarray(s21) / 2, s21_dc / 2, width_s, edge_s, t0_s,
                               dt_s=dt_s)


def pulse_agreement(t_ref, v_ref, t_cmp, v_cmp, t_end_s):
    """Peak error (%) and rms shape error (% of peak) of v_cmp against v_ref up to t_end_s."""
    grid = np.arange(0.0, t_end_s, 0.25e-12)
    a = np.interp(grid, t_ref, v_ref)
    b = np.interp(grid, t_cmp, v_cmp)
    peak = np.max(np.abs(a))
    return {"peak_err_pct": 100 * (np.max(np.abs(b)) - peak) / peak,
            "rms_err_pct": 100 * np.sqrt(np.mean((b - a) ** 2)) / peak,
            "peak_v": np.max(a)}


# ---- netlists (spice/chan/), written from the values above ----

HEADER = ("* Generated by `python3 -m ambl.channel` (ambl/channel.py, write_netlists): do not edit;\n"
          "* change the cross-section or the fit in ambl/channel.py and regenerate.\n")


def _fmt(x):
    return f"{x:.6g}"


def _line_series(lines, tag, a, b, sec):
    """Series branch of one line: R_dc, the skin R-L pairs, then the self inductance."""
    nodes = [a] + [f"s{tag}{k}" for k in range(len(sec["skin_r"]))] + [f"m{tag}"]
    lines.append(f"Rdc{tag} {nodes[0]} {nodes[1]} {{{_fmt(sec['r_dc'])}*rfac}}"
                 f"   ; rho/(w t) = {dc_resistance_per_m() / 1e3:.3g} ohm/mm")
    for k, (r, l) in enumerate(zip(sec["skin_r"], sec["skin_l"])):
        lines.append(f"Rsk{tag}{k} {nodes[k + 1]} {nodes[k + 2]} {{{_fmt(r)}*rfac}}"
                     f"   ; skin pair {k}, corner {SKIN_CORNERS_HZ[k] / 1e9:.3g} GHz")
        lines.append(f"Lsk{tag}{k} {nodes[k + 1]} {nodes[k + 2]} {_fmt(l)}")
    return nodes[-1]


def _capacitor(lines, tag, a, b, cval, sec, why):
    """A capacitor of the cross-section with its dielectric R-C pairs across it."""
    lines.append(f"C{tag} {a} {b} {{{_fmt(cval * sec['c_main_frac'])}*cfac}}   ; {why}")
    for k, (g, c) in enumerate(zip(sec["diel_g"], sec["diel_c"])):
        mid = f"d{tag}{k}"
        lines.append(f"Rd{tag}{k} {a} {mid} {{{_fmt(1 / (g * cval))}*rfac}}"
                     f"   ; tan(delta) pair {k}, corner {DIEL_CORNERS_HZ[k] / 1e9:.3g} GHz")
        lines.append(f"Cd{tag}{k} {mid} {b} {{{_fmt(c * cval)}*cfac}}")


def section_subckt(name, n_lines, r_s):
    """Text of one 0.1 mm section of 1, 2 or 3 lines (ports: inputs then outputs)."""
    sec = section_values(r_s, n_lines)
    tags = {1: ["v"], 2: ["p", "n"], 3: ["a", "v", "b"]}[n_lines]
    ins = [f"{t}i" for t in tags]
    outs = [f"{t}o" for t in tags]
    cm, lm = sec["cmat"], sec["lmat"]
    lines = [f".subckt {name} {' '.join(ins + outs)}"]
    for i, t in enumerate(tags):
        mid = _line_series(lines, t, ins[i], outs[i], sec)
        lines.append(f"L{t} {mid} {outs[i]} {_fmt(lm[i, i])}   ; self inductance, (er/c^2) C^-1")
    for i in range(n_lines):
        for j in range(i + 1, n_lines):
            kij = lm[i, j] / np.sqrt(lm[i, i] * lm[j, j])
            lines.append(f"K{tags[i]}{tags[j]} L{tags[i]} L{tags[j]} {_fmt(kij)}"
                         f"   ; k = L{i + 1}{j + 1}/sqrt(L{i + 1}{i + 1} L{j + 1}{j + 1})")
    for i, t in enumerate(tags):
        _capacitor(lines, f"g{t}", outs[i], "0", np.sum(cm[i, :]), sec,
                   "to ground: row sum of the Maxwell matrix")
    for i in range(n_lines):
        for j in range(i + 1, n_lines):
            if cm[i, j] != 0.0:
                _capacitor(lines, f"m{tags[i]}{tags[j]}", outs[i], outs[j], -cm[i, j], sec,
                           "mutual: Cm = (C_odd - C_even)/2")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def ladder_subckt(name, ports, sec_name, tags, head, rename=None):
    """40 instances of a section subckt in a row; rename maps ladder nodes to port names."""
    rename = rename or {}
    lines = [head, f".subckt {name} {' '.join(ports)}"]
    for k in range(N_SECTIONS):
        ins = [rename.get(f"{t}{k}", f"{t}{k}") for t in tags]
        outs = [rename.get(f"{t}{k + 1}", f"{t}{k + 1}") for t in tags]
        lines.append(f"X{k} {' '.join(ins + outs)} {sec_name}")
    return lines


def write_netlists(out_dir=SPICE_DIR):
    """Write the generated channel files; returns the fitted R_s and the coupling figures."""
    out_dir = pathlib.Path(out_dir)
    r_s = fit_skin_coefficient()
    xs = CROSS_SECTION
    fig = coupling_figures()
    sec1 = section_values(r_s, 1)
    desc = (f"* Cross-section: stripline, er {xs['er']:g}, planes {xs['b_m'] * 1e6:g} um apart, "
            f"w {xs['w_m'] * 1e6:g} um, s {xs['s_m'] * 1e6:g} um, t {xs['t_m'] * 1e6:g} um, "
            f"rho {xs['rho_ohm_m']:g} ohm m, tan(delta) {xs['tan_delta']:g}.\n"
            f"* Capacitances: Cohn's closed forms for thick strips (see ambl/channel.py); "
            f"L = (er/c^2) C^-1.\n"
            f"* Fitted skin coefficient R_s = {r_s * 1e-3:.4g} ohm/mm/sqrt(Hz) "
            f"(trace alone {LOSS_TARGET_DB} dB at 6.4 GHz in 50 ohm, tt).\n"
            f"* Victim: Cm/C = {fig['cm_over_c']:.4f}, k = {fig['k_l']:.4f} to each neighbour; "
            f"Z0 {impedance_from_capacitance(sec1['c'] / sec1['dx_m'], xs['er']):.1f} ohm.\n")
    sections = HEADER + desc + "* One 0.1 mm section of 1, 3 (aggressor A, victim, aggressor B) or 2 lines.\n"
    sections += "* Every R takes rfac, every C cfac; inductors are not scaled.\n\n"
    sections += section_subckt("chan_sec1", 1, r_s) + "\n"
    sections += section_subckt("chan_sec3", 3, r_s) + "\n"
    sections += section_subckt("chan_sec2", 2, r_s)
    (out_dir / "chan_sections.sp").write_text(sections)

    lines = ladder_subckt("trace_alone", ["a", "b"], "chan_sec1", ["v"],
                          HEADER + "* trace_alone: the victim's 4 mm trace alone (40 sections of "
                          "chan_sec1), no bumps, pads or neighbours.\n"
                          "* Ports: a (near end), b (far end). For the loss row (channel.loss_db).",
                          rename={"v0": "a", f"v{N_SECTIONS}": "b"})
    lines += [".ends trace_alone"]
    (out_dir / "trace_alone.sp").write_text("\n".join(lines) + "\n")

    head = (HEADER + "* chan_dq: the DQ victim between two aggressors, 4 mm (40 sections of chan_sec3).\n"
            "* Ports: tx (driver pad, pad and ESD inside), rx (far pad, where the samplers connect),\n"
            "* agg_a, agg_b (near-end pads of the aggressors; their far ends are open behind pad and bump).\n"
            "* Each end: pad and ESD 200 fF, then the microbump, then the line.")
    lines = ladder_subckt("chan_dq", ["tx", "rx", "agg_a", "agg_b"], "chan_sec3", ["a", "v", "b"], head)
    lines += ["Xpad_tx tx chan_pad", "Xbmp_tx tx v0 chan_bump",
              "Xbmp_rx rx v40 chan_bump", "Xpad_rx rx chan_pad",
              "Xpad_an agg_a chan_pad", "Xbmp_an agg_a a0 chan_bump",
              "Xbmp_af af a40 chan_bump", "Xpad_af af chan_pad",
              "Xpad_bn agg_b chan_pad", "Xbmp_bn agg_b b0 chan_bump",
              "Xbmp_bf bf b40 chan_bump", "Xpad_bf bf chan_pad",
              ".ends chan_dq"]
    (out_dir / "chan_dq.sp").write_text("\n".join(lines) + "\n")

    head = (HEADER + "* chan_dqs: the strobe's coupled pair, 4 mm (40 sections of chan_sec2), same cross-section.\n"
            "* Ports: txp txn (near pads, bench source), rxp rxn (far pads, open into the strobe receiver).\n"
            "* Each end of each line: pad and ESD 200 fF, then the microbump.")
    lines = ladder_subckt("chan_dqs", ["txp", "txn", "rxp", "rxn"], "chan_sec2", ["p", "n"], head)
    lines += ["Xpad_tp txp chan_pad", "Xbmp_tp txp p0 chan_bump",
              "Xpad_tn txn chan_pad", "Xbmp_tn txn n0 chan_bump",
              "Xbmp_rp rxp p40 chan_bump", "Xpad_rp rxp chan_pad",
              "Xbmp_rn rxn n40 chan_bump", "Xpad_rn rxn chan_pad",
              ".ends chan_dqs"]
    (out_dir / "chan_dqs.sp").write_text("\n".join(lines) + "\n")
    return r_s, fig


def summary():
    """The channel's closed-form figures (no simulation): a dict of named numbers."""
    r_s = fit_skin_coefficient()
    sec1 = section_values(r_s, 1)
    fig = coupling_figures()
    c = capacitance_matrix(3)
    return {
        "r_s_ohm_per_mm_sqrt_hz": r_s * 1e-3,
        "r_dc_ohm_per_mm": dc_resistance_per_m() * 1e-3,
        "l_nh_per_mm": sec1["l"] / sec1["dx_m"] * 1e6,
        "c_pf_per_mm": sec1["c"] / sec1["dx_m"] * 1e9,
        "z0_lossless_ohm": np.sqrt(sec1["l"] / sec1["c"]),
        "tof_ps_per_mm": np.sqrt(sec1["l"] * sec1["c"]) / sec1["dx_m"] * 1e9,
        "z0_6g4_ohm": characteristic_impedance(F_LOSS_HZ, sec1),
        "loss_db_model": loss_db(s21_from_abcd(trace_abcd([F_LOSS_HZ], sec1)))[0],
        "cm_over_c": fig["cm_over_c"], "k_l": fig["k_l"], "k_l_ab": fig["k_l_ab"],
        "cm_pf_per_mm": -c[0, 1] * 1e9,
    }


if __name__ == "__main__":
    r_s, fig = write_netlists()
    for k, v in summary().items():
        print(f"{k} = {v:.6g}")
