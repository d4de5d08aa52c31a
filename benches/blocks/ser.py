#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------
# ser.py    Serializer bench: ser2 and ser8 at one corner
# -----------------------------------------------------------------------------------------------
"""Serializer bench: ser2 and ser8 with their clock buffers at one corner.

    python3 benches/blocks/ser.py [--corner C] [--words N] [--mux-sweep] [--clkbuf-sweep]

Each run takes a new folder under the system's temporary folder (ambl/ser/ in it), or works in
$SIGNOFF_DIR when it is set. Figures are printed as
`name = value` and doc/notes/ser.md explains them.
"""
import argparse
import os
import pathlib
import re
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ambl import corners, prbs, spice, txclk  # noqa: E402

SER2 = ROOT / "spice" / "gen" / "ser2.sp"
MUX = ROOT / "spice" / "cells" / "ser_mux2.sp"
CLKBUF = ROOT / "spice" / "cells" / "clk_buf.sp"
SER8 = ROOT / "spice" / "parents" / "ser8.sp"
UI = txclk.UI_PS
BIT_RATE = 12.8e9
LOAD = "2f"                  # the driver's input until the driver exists
N_WORDS = 5                  # words sent; the first is not compared (the pipeline fills)
SEED = 0b1011001             # PRBS7 seed, oldest bit first
T0_PS = 1250.0               # clk800 edge that captures word 0
TSTEP = "0.5p"


RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "ser"


def run_dir(corner, name):
    """$SIGNOFF_DIR/name under signoff; by hand a new folder for every run, so two never share one."""
    base = os.environ.get("SIGNOFF_DIR")
    if base:
        return pathlib.Path(base) / name
    RUNS.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix=f"{corner}_{name}_", dir=RUNS))


def header(corner):
    if corner is None:
        return spice.header_text(None)
    return corners.header(corner)


def cells_text():
    """ser2, ser_mux2 and clk_buf: from $SIGNOFF_NETLIST under signoff, else the files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.cells_netlist()
    return "\n".join(p.read_text() for p in (SER2, MUX, CLKBUF))


def vdd_of(hdr):
    m = re.search(r"^\.param vdd=([0-9.eE+-]+)", hdr, re.M)
    if not m:
        raise spice.SimError("no '.param vdd=' in the corner's header")
    return float(m.group(1))


# ---- the serializer run ------------------------------------------------------------------------

def ser_deck(hdr, kit_line, words, t_end_ps, ta_ps, tb_ps):
    q = " ".join(f"q_{k}" for k in range(8))
    d = " ".join(f"d16_{k}" for k in range(16))
    src = (txclk.clock_sources(T0_PS, rsrc=txclk.RSRC_OHM)
           + txclk.word_sources(words, T0_PS, rsrc=txclk.RSRC_OHM))
    return f"""* ser bench: ser2 + ser8 (clk_buf, ser_mux2) into {LOAD}
{hdr}
{kit_line}
{cells_text()}
.include {SER8}
Vtx2 vdd2 0 {{vdd}}
Vtx8 vdd8 0 {{vdd}}
Xcb800 clk800 c800 c800b vdd2 0 clk_buf
Xcb1600 clk1600 c1600 c1600b vdd2 0 clk_buf
Xser2 {d} c800 c1600 {q} vdd2 0 ser2
Cw_c800 c800 0 {{0.15f*cfac*wlf}}
Cw_c1600 c1600 0 {{0.15f*cfac*wlf}}
Xser8 {q} ck1g6 ck3g2 ck6g4 y vdd8 0 ser8
Cload y 0 {LOAD}
{chr(10).join(src)}
.option klu
.tran {TSTEP} {t_end_ps:.1f}p
.meas tran i_ser2 avg i(Vtx2) from={ta_ps:.1f}p to={tb_ps:.1f}p
.meas tran i_ser8 avg i(Vtx8) from={ta_ps:.1f}p to={tb_ps:.1f}p
.control
save v(y) v(ck6g4) v(clk800) v(clk1600) v(q_0) v(xser8.c3) vtx2#branch vtx8#branch
run
wrdata ser_wave.txt v(y) v(ck6g4) v(clk1600) v(q_0) v(xser8.c3)
.endc
.end
"""


def crossings(t, v, level):
    """Times at which v crosses level (linear interpolation), and +1/-1 for rising/falling."""
    above = np.asarray(v) >= level
    idx = np.nonzero(above[:-1] != above[1:])[0]
    tc = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return tc, np.where(v[idx + 1] > v[idx], 1, -1)


def after(edges, tc, window):
    """For each time in tc, the delay from the latest edge before it, if within window."""
    out = []
    for x in tc:
        prior = edges[edges <= x]
        if len(prior) and x - prior[-1] < window:
            out.append(x - prior[-1])
    return np.array(out)


def history_delays(y_cross_ps, y_dir, ck_edges_ps, bits, t_first_ps, ui_ps=UI, first_bit=2):
    """Clock edge to each edge of y, grouped as run_rise, run_fall, lone_rise and lone_fall.

    Bit j is launched by the clock edge at t_first_ps + j ui_ps. An edge of y that starts bit j
    follows a run when bits j-1 and j-2 agree and a lone bit when they differ. The delay is taken
    from the latest measured clock edge, which must be the launching one. A missing, doubled or
    wrong-way crossing raises ValueError.
    """
    y_cross_ps = np.asarray(y_cross_ps, dtype=float)
    y_dir = np.asarray(y_dir)
    ck_edges_ps = np.asarray(ck_edges_ps, dtype=float)
    if len(y_cross_ps) != len(y_dir):
        raise ValueError("crossing times and directions differ in length")
    out = {"run_rise": [], "run_fall": [], "lone_rise": [], "lone_fall": []}
    for j in range(max(first_bit, 2), len(bits)):
        if bits[j] == bits[j - 1]:
            continue
        start = t_first_ps + j * ui_ps
        hit = (y_cross_ps >= start) & (y_cross_ps < start + ui_ps)
        if hit.sum() != 1:
            raise ValueError(f"bit {j}: {int(hit.sum())} crossings of y in its UI, 1 expected")
        x = y_cross_ps[hit][0]
        rising = bool(bits[j])
        if (y_dir[hit][0] > 0) != rising:
            raise ValueError(f"bit {j}: y crosses the wrong way")
        prior = ck_edges_ps[ck_edges_ps <= x]
        if not len(prior) or abs(prior[-1] - start) > ui_ps / 4:
            raise ValueError(f"bit {j}: no clock edge near {start:.1f} ps before its crossing")
        group = "run" if bits[j - 1] == bits[j - 2] else "lone"
        out[f"{group}_{'rise' if rising else 'fall'}"].append(x - prior[-1])
    empty = [k for k, v in out.items() if not v]
    if empty:
        raise ValueError(f"no edge of y in {empty}")
    return {k: np.array(v) for k, v in out.items()}


def history_figures(groups):
    """Clock to y after a run and after a lone bit, rise and fall, and their differences.

    Each figure is the mean of its two group means, so unequal counts of rising and falling
    edges do not tilt it.
    """
    mean = {k: float(np.mean(v)) for k, v in groups.items()}
    run = (mean["run_rise"] + mean["run_fall"]) / 2
    lone = (mean["lone_rise"] + mean["lone_fall"]) / 2
    rise = (mean["run_rise"] + mean["lone_rise"]) / 2
    fall = (mean["run_fall"] + mean["lone_fall"]) / 2
    return {
        "ser_tck_run_ps": run,
        "ser_tck_lone_ps": lone,
        "ser_tck_history_ps": run - lone,
        "ser_tck_history_worst_ps": max(abs(mean["run_rise"] - mean["lone_rise"]),
                                        abs(mean["run_fall"] - mean["lone_fall"])),
        "ser_tck_rise_ps": rise,
        "ser_tck_fall_ps": fall,
        "ser_tck_rise_fall_ps": rise - fall,
    }


def run_ser(corner, n_words=N_WORDS):
    hdr = header(corner)
    name = corner or os.environ.get("SIGNOFF_CORNER", "signoff")
    vdd = vdd_of(hdr)
    wd = run_dir(name, "ser")
    words = [int(w) for w in prbs.prbs7_words(n_words, seed=SEED)]
    t_last = txclk.t6_ps(n_words - 1, T0_PS) + txclk.T800_PS
    t_end = t_last + 100.0
    ta = T0_PS + txclk.T800_PS
    tb = ta + (n_words - 2) * txclk.T800_PS
    kit_line = txclk.kit_include(wd)
    meas = spice.run(ser_deck(hdr, kit_line, words, t_end, ta, tb), wd,
                     expect=["i_ser2", "i_ser8"],
                     outputs=["ser_wave.txt"], name="ser")
    t, (y, ck6, c16, q0, c3) = spice.read_wrdata(wd / "ser_wave.txt")
    t = t * 1e12
    half = vdd / 2
    # clock to output: every crossing of y against the latest ck6g4 edge
    ck_edges, _ = crossings(t, ck6, half)
    y_cross, _ = crossings(t, y, half)
    y_cross = y_cross[y_cross > txclk.t6_ps(0, T0_PS)]
    tck = after(ck_edges, y_cross, UI)
    if len(tck) < 8:
        raise spice.SimError(f"ser: only {len(tck)} crossings of y follow a ck6g4 edge; see {wd}")
    t_ck_y = float(np.mean(tck))
    line_bits = [(w >> k) & 1 for w in words for k in range(16)]
    try:
        groups = history_delays(*crossings(t, y, half), ck_edges, line_bits, txclk.t6_ps(0, T0_PS),
                                first_bit=18)
    except ValueError as exc:
        raise spice.SimError(f"ser: {exc}; see {wd}") from exc
    c3_edges, _ = crossings(t, c3, half)
    t_cb = after(ck_edges, c3_edges, UI)
    t_m = after(c3_edges, y_cross, UI)
    c16_edges, c16_dir = crossings(t, c16, half)
    q0_cross, _ = crossings(t, q0, half)
    t_cq = after(c16_edges[c16_dir > 0], q0_cross, txclk.T1600_PS / 2)
    # bit check at the centres, word 1 onwards
    errors = compared = 0
    vmargin = np.inf
    for n in range(1, n_words):
        for k in range(16):
            tc = txclk.t6_ps(n, T0_PS) + t_ck_y + (k + 0.5) * UI
            if tc > t[-1]:
                raise spice.SimError(f"ser: the run ends before word {n} bit {k}")
            v = float(np.interp(tc, t, y))
            got = int(v > half)
            errors += int(got != (words[n] >> k) & 1)
            compared += 1
            vmargin = min(vmargin, abs(v - half))
    # 20-80 % transition of y
    lo_c, lo_d = crossings(t, y, 0.2 * vdd)
    hi_c, hi_d = crossings(t, y, 0.8 * vdd)
    tr = []
    for tl, dl in zip(lo_c, lo_d):
        if dl > 0:
            nxt = hi_c[(hi_c > tl) & (hi_d > 0)]
            if len(nxt) and nxt[0] - tl < UI:
                tr.append(nxt[0] - tl)
    for th, dh in zip(hi_c, hi_d):
        if dh < 0:
            nxt = lo_c[(lo_c > th) & (lo_d < 0)]
            if len(nxt) and nxt[0] - th < UI:
                tr.append(nxt[0] - th)
    bits_in_window = (tb - ta) * 1e-12 * BIT_RATE
    e = lambda i: -i * vdd * (tb - ta) * 1e-12 / bits_in_window * 1e12  # noqa: E731
    out = {
        "ser_errors": errors,
        "ser_bits": compared,
        "ser_tck_ps": t_ck_y,
        "ser_tck_min_ps": float(tck.min()),
        "ser_tck_max_ps": float(tck.max()),
        "ser_vmargin_mv": vmargin * 1e3,
        "ser_tr_ps": float(np.mean(tr)) if tr else float("nan"),
        "ser2_pj_bit": e(meas["i_ser2"]),
        "ser8_pj_bit": e(meas["i_ser8"]),
        "ser_t_cq_ps": float(np.mean(t_cq)) if len(t_cq) else float("nan"),
        "ser_t_cb_ps": float(np.mean(t_cb)) if len(t_cb) else float("nan"),
        "ser_t_m_ps": float(np.mean(t_m)) if len(t_m) else float("nan"),
        **history_figures(groups),
    }
    bad = [k for k, v in out.items() if not np.isfinite(v)]
    if bad:
        raise spice.SimError(f"ser: figures {bad} could not be computed; see {wd}")
    return out


# ---- named sweeps ------------------------------------------------------------------------------

# Branch and output fins of the mux sweep, and whether the data devices sit on the rails
MUX_VARIANTS = {
    "data_on_rails":  ({"Nacp": 3, "Nap": 3, "Nbcp": 3, "Nbp": 3, "Nop": 4}, True),
    "p3_n3_out4":     ({"Nacp": 3, "Nap": 3, "Nbcp": 3, "Nbp": 3, "Nop": 4}, False),
    "p4_n3_out4":     ({"Nop": 4}, False),
    "p5_n4_out4":     ({"Nacp": 5, "Nap": 5, "Nbcp": 5, "Nbp": 5,
                        "Nacn": 4, "Nan": 4, "Nbcn": 4, "Nbn": 4, "Nop": 4}, False),
    "p4_n4_out5":     ({"Nacn": 4, "Nan": 4, "Nbcn": 4, "Nbn": 4}, False),
    "p4_n3_out5":     ({}, False),
}

# Stack order of the committed cell and its mirror with the data devices on the rails
RAIL_CLOCK = {"Nacp": "mapa ckb vdd vdd", "Nap": "m d0 mapa vdd", "Nan": "m d0 mana vss",
              "Nacn": "mana ck vss vss", "Nbcp": "mbpa ck vdd vdd", "Nbp": "m l1 mbpa vdd",
              "Nbn": "m l1 mbna vss", "Nbcn": "mbna ckb vss vss"}
RAIL_DATA = {"Nacp": "m ckb mapa vdd", "Nap": "mapa d0 vdd vdd", "Nan": "mana d0 vss vss",
             "Nacn": "m ck mana vss", "Nbcp": "m ck mbpa vdd", "Nbp": "mbpa l1 vdd vdd",
             "Nbn": "mbna l1 vss vss", "Nbcn": "m ckb mbna vss"}


def mux_variant(text, fins, data_on_rails):
    """ser_mux2 text with other fin counts, or with the data devices moved to the rails."""
    for name, nfin in fins.items():
        text, count = re.subn(rf"^({name}\s.*?nfin=)\d+(.*)$",
                              lambda m: m.group(1) + str(nfin) + re.sub(r"\{\d+\*", f"{{{nfin}*", m.group(2)),
                              text, flags=re.M)
        if count != 1:
            raise ValueError(f"mux variant: {name} not found once")
    if data_on_rails:
        for name, nodes in RAIL_CLOCK.items():
            pattern = r"\s+".join(re.escape(node) for node in nodes.split())
            text, count = re.subn(rf"^({name}\s+){pattern}(?=\s)",
                                  lambda m: m.group(1) + RAIL_DATA[name], text, flags=re.M)
            if count != 1:
                raise ValueError(f"mux variant: {name} not found with nodes {nodes}")
    return text


def mux_deck(hdr, mux_text, n_bits=48):
    """One ser_mux2 at 6.4 GHz behind its clk_buf and the route, data through 3-fin inverters."""
    per = 156.25
    t_r = 100.0                                   # first rising 50 % crossing of the bench clock
    bits = prbs.prbs7_bits(2 * n_bits, seed=SEED)
    lines = []
    for name, sel in (("d0", bits[0::2]), ("d1", bits[1::2])):
        pts = [(0.0, sel[0])]
        for i in range(1, n_bits):
            t_ch = t_r + i * per - per / 4        # middle of the low phase before edge i
            if sel[i] != sel[i - 1]:
                pts += [(t_ch - 7.5, sel[i - 1]), (t_ch + 7.5, sel[i])]
        lines.append(f"V{name} {name}_s 0 PWL(" + " ".join(
            f"{t:.3f}p {0 if b else '{vdd}'}" for t, b in pts) + ")")
        lines.append(f"R{name} {name}_s {name}_i 50")
        for kind, model in (("p", "pmos_lvt"), ("n", "nmos_lvt")):
            rail = "vdd" if kind == "p" else "0"
            lines.append(f"N{name}{kind} {name} {name}_i {rail} {rail} {model} nfin=3 "
                         "asej={3*afin} adej={3*afin} psej={3*pfin} pdej={3*pfin}")
        lines.append(f"Cw_{name} {name}_i 0 {{0.15f*cfac*wlf}}")
    t_end = t_r + n_bits * per
    deck = f"""* ser_mux2 sweep at 6.4 GHz
{hdr}
{mux_text}
{CLKBUF.read_text()}
Vdd vdd 0 {{vdd}}
Vck ck_s 0 PULSE(0 {{vdd}} {t_r - 7.5:.3f}p 15p 15p {per / 2 - 15:.3f}p {per:.3f}p)
Rck ck_s ck_in 50
Xcb ck_in ck ckb vdd 0 clk_buf
Cr_ck ck 0 {{2f*cfac*wlf}}
Cr_ckb ckb 0 {{2f*cfac*wlf}}
{chr(10).join(lines)}
Xm d0 d1 ck ckb y vdd 0 ser_mux2
Cload y 0 {LOAD}
.tran 0.25p {t_end:.1f}p
.meas tran i_mux avg i(Vdd) from={t_r + per:.1f}p to={t_end - per:.1f}p
.control
save v(y) v(ck_in) vdd#branch
run
wrdata mux_wave.txt v(y) v(ck_in)
.endc
.end
"""
    return deck, bits, t_r, per, n_bits


def mux_sweep(corner, names=None):
    hdr = header(corner)
    vdd = vdd_of(hdr)
    base = MUX.read_text()
    for name in names or MUX_VARIANTS:
        fins, data_on_rails = MUX_VARIANTS[name]
        deck, bits, t_r, per, n_bits = mux_deck(hdr, mux_variant(base, fins, data_on_rails))
        wd = run_dir(corner, f"mux_sweep_{name}")
        meas = spice.run(deck, wd, expect=["i_mux"], outputs=["mux_wave.txt"], name="mux")
        t, (y, ck) = spice.read_wrdata(wd / "mux_wave.txt")
        t = t * 1e12
        ck_edges, _ = crossings(t, ck, vdd / 2)
        try:
            groups = history_delays(*crossings(t, y, vdd / 2), ck_edges, bits, t_r, per / 2,
                                    first_bit=3)
        except ValueError as exc:
            raise spice.SimError(f"mux sweep {name}: {exc}; see {wd}") from exc
        fig = history_figures(groups)
        lo_c, lo_d = crossings(t, y, 0.2 * vdd)
        hi_c, hi_d = crossings(t, y, 0.8 * vdd)
        tr = [hi_c[(hi_c > x) & (hi_d > 0)][0] - x for x, s in zip(lo_c, lo_d)
              if s > 0 and np.any((hi_c > x) & (hi_d > 0))]
        tf = [lo_c[(lo_c > x) & (lo_d < 0)][0] - x for x, s in zip(hi_c, hi_d)
              if s < 0 and np.any((lo_c > x) & (lo_d < 0))]
        e_fj = -meas["i_mux"] * vdd * per * 1e-12 * 1e15
        print(f"mux_sweep {corner} {name}: ck_to_y_run_ps = {fig['ser_tck_run_ps']:.2f} "
              f"ck_to_y_lone_ps = {fig['ser_tck_lone_ps']:.2f} "
              f"history_worst_ps = {fig['ser_tck_history_worst_ps']:.2f} "
              f"rise_fall_ps = {fig['ser_tck_rise_fall_ps']:.2f} "
              f"y_tr_ps = {np.mean(tr):.2f} y_tf_ps = {np.mean(tf):.2f} "
              f"energy_fj_per_clock = {e_fj:.2f}", flush=True)


def clkbuf_sweep(corner):
    hdr = header(corner)
    base = CLKBUF.read_text()
    mux = MUX.read_text()
    for ntg in (1, 2, 3):
        text = re.sub(r"^(Nt[np] .*nfin=)\d+", lambda m: m.group(1) + str(ntg), base, flags=re.M)
        for nload in (4, 1):
            loads = "\n".join(f"Xm{i} 0 0 y yb o{i} vdd 0 ser_mux2" for i in range(nload))
            route = ("Cr1 y 0 {2f*cfac*wlf}\nCr2 yb 0 {2f*cfac*wlf}" if nload == 1 else "")
            deck = f"""* clk_buf sweep
{hdr}
{mux}
{text}
Vdd vdd 0 {{vdd}}
Va a 0 PULSE(0 {{vdd}} 100p 15p 15p 297.5p 625p)
Xcb a y yb vdd 0 clk_buf
{loads}
{route}
.tran 0.25p 1400p
.meas tran tyr trig v(a) val={{vdd/2}} rise=2 targ v(y) val={{vdd/2}} rise=2
.meas tran tybf trig v(a) val={{vdd/2}} rise=2 targ v(yb) val={{vdd/2}} fall=2
.meas tran tyf trig v(a) val={{vdd/2}} fall=2 targ v(y) val={{vdd/2}} fall=2
.meas tran tybr trig v(a) val={{vdd/2}} fall=2 targ v(yb) val={{vdd/2}} rise=2
.end
"""
            wd = run_dir(corner, f"clkbuf_sweep_{ntg}_{nload}")
            m = spice.run(deck, wd, expect=["tyr", "tybf", "tyf", "tybr"], name="clkbuf")
            print(f"clkbuf_sweep {corner} pass_nfin={ntg} load={'4 mux' if nload == 4 else '1 mux + route'}: "
                  f"a_to_y_ps = {m['tyr'] * 1e12:.2f}/{m['tyf'] * 1e12:.2f} (rise/fall) "
                  f"skew_ps = {(m['tyr'] - m['tybf']) * 1e12:.2f}/{(m['tyf'] - m['tybr']) * 1e12:.2f} "
                  f"(y rise - yb fall / y fall - yb rise)")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="corner name (default tt, or $SIGNOFF_HEADER)")
    ap.add_argument("--words", type=int, default=N_WORDS, help="words sent (default %(default)s)")
    ap.add_argument("--mux-sweep", action="store_true")
    ap.add_argument("--clkbuf-sweep", action="store_true")
    args = ap.parse_args(argv)
    corner = args.corner
    if corner is None and not os.environ.get("SIGNOFF_HEADER"):
        corner = "tt"
    try:
        if args.mux_sweep:
            mux_sweep(corner or "tt")
            return 0
        if args.clkbuf_sweep:
            clkbuf_sweep(corner or "tt")
            return 0
        out = run_ser(corner, args.words)
    except spice.SimError as exc:
        print(f"ser: FAILED: {exc}", file=sys.stderr)
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
