"""demux bench: flip-flops, div8 and two demux8 behind two samplers, at one corner.

    python3 benches/blocks/demux.py [--corner ss]                 flops, then the receive chain
    python3 benches/blocks/demux.py --corner ss --flops-only      flop figures only
    python3 benches/blocks/demux.py --corner ss --chain-only      the chain's word check and delays
    python3 benches/blocks/demux.py --corner ff --div8-clock ck_o --word-order e_first
                                                                  div8 on the other phase

1. Flop runs (dff and dffr): copies of the flop on one clock at 6.4 GHz, d moving at an offset from
   the test edge, offsets found by bisection to 0.5 ps. q loaded by 1.5 fF x cfac (two dff inputs and
   5 um of route).
     tcq_rise_ps, tcq_fall_ps = ck rising (vdd/2) to q (vdd/2), d settled long before
     setup_ps = smallest d-before-ck offset at which the flop takes the new value with clk-q at most
                1.1 times its settled value, worse polarity
     hold_ps  = smallest d-after-ck offset (negative allowed) at which a d that moves back after the
                edge still leaves the new value, clk-q at most 1.1 times settled, worse polarity
     dffr_rn_q_ps = rn falling (vdd/2) to q falling (vdd/2), ck low and high
2. Receive chain, as the slice wires it: strb_buf makes ck_e and ck_o from one strobe, two
   samplers, one div8 on ck_e, demux8_e on ck_e, demux8_o on ck_o, both on rck. The run starts from
   initial conditions with the supply ramped from 0 in 100 ps and rn low, because an operating
   point fails at ss_cold (the StrongARM tail floats with ck low). Sources: the strobe is a 6.4 GHz
   rail clock with 15 ps edges behind 100 ohm (x rfac) and the slice's 20 um branch (4 fF); dq is a
   12.8 Gb/s PRBS7 at vref +- 330 mV (the overdrive the lane gives) with 15 ps edges behind 50 ohm
   (x rfac) into a 200 fF pad (x cfac); vref is 0.35 V behind 3.2 kohm with the DAC's 0.2 pF decap,
   which starts charged (the DAC settles long before data arrive). The step is 1 ps.
   The strobe leads the bit centres by STROBE_LEAD_PS, an estimate of strb_buf's delay. Every
   demux output drives the checker's flop input, stood in for by a 1-fin inverter behind 2 um of
   route. rn is released on a falling edge of ck_e. Figures:
     bits_compared, word_bit_errors: the 16-bit words read 150 ps after each rck rising edge,
                in time order (bit 2i = demux8_o.q_i, bit 2i+1 = demux8_e.q_i, because rck from
                ck_e loads between the odd and the even shift; --word-order e_first for a div8 on
                ck_o; the first load after reset skipped) against the sent bits at the offset with
                the fewest errors (word_offset_bits), each word 16 bits after the one before
     ck_e_lag_ps = ck_e rising (vdd/2) after the centre of its even bit (the sampling phase)
     load_q_droop_mv = largest move of a loaded demux output away from its rail between 60 ps
                after an rck edge and the next one, the feedthrough of rck's falling edge and
                of the next rising edge's first half included (the dff's master is dynamic for
                the 625 ps that rck is high)
     sr_setup_slack_ps = T - (sampler clock to q, worst of the chain's own decisions and of 20 mV at
                this corner from the sampler bench's resolve run) - dff setup        (DR9)
     sr_hold_slack_ps  = fastest sampler clock to q in the chain - dff hold           (DR9)
     load_{e,o}_setup_slack_ps = rck rising - (the shift edge it loads, of that demux's clock, +
                slowest ck to shift-stage delay) - dff setup
     load_{e,o}_hold_slack_ps  = (the shift edge after that one + fastest ck to shift-stage delay)
                - rck rising - dff hold; the loaded edge is the one of the two before rck that
                leaves the larger of the two slacks
     rck_delay_{min,max}_ps = rising edge of div8's clock to rck rising (div8's ripple)
Under signoff the corner comes from $SIGNOFF_HEADER, the cells (sampler, vref_dac, dff, dffr,
strb_buf) from $SIGNOFF_NETLIST and the runs go to $SIGNOFF_DIR; by hand each run takes a new folder
under ambl/rx/demux/ in the system's temporary folder. The parents div8 and demux8 are .included from spice/parents/. Exits
non-zero when a simulation fails, a figure is missing or a received word is wrong.
"""
import argparse
import os
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
from ambl import spice  # noqa: E402
import sampler as sampler_bench  # noqa: E402

RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "rx" / "demux"
PARENTS = ROOT / "spice" / "parents"
T_PS = 156.25
UI_PS = T_PS / 2
EDGE_PS = 15.0
VREF = 0.35
SWING = 0.33
STROBE_LEAD_PS = 30.0
TCQ_TOL = 1.1


def cells_text(names):
    """Netlist text of the cells: $SIGNOFF_NETLIST under signoff, else the named cell files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.cells_netlist()
    return "\n".join((ROOT / "spice" / "cells" / f"{n}.sp").read_text() for n in names)


def header(corner):
    return spice.header_text(corner) if corner else spice.header_text()


def run_folder(tag):
    """$SIGNOFF_DIR under signoff; by hand a new folder for every run, so two never share one."""
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    RUNS.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=RUNS))


def crossings(t, v, level, rising=None):
    """Times where v crosses level (linear interpolation); rising True/False/None for either."""
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else
                     (s[:-1] > 0) & (s[1:] <= 0) if rising is False else
                     (np.sign(s[:-1]) != np.sign(s[1:])) & (s[:-1] != 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


# ------------------------------------------------------------------------------------------------
# 1. flops

T1 = 50.0                       # first rising edge starts; 50 % at T1 + 7.5
TEST = T1 + T_PS + EDGE_PS / 2  # 50 % of the test edge
SETUP_RANGE = (-30.0, 60.0)     # d before ck, ps: bisection bounds (fail, pass)
HOLD_RANGE = (-40.0, 60.0)      # d after ck, ps
RESOLUTION_PS = 0.5


def flop_deck(hdr, cells, cell, taus):
    """Four copies: setup with d old->new taus[0] (pol 1) and taus[1] (pol 0) ps before the test
    edge; hold with d new from 100 ps and back to old taus[2] (pol 1), taus[3] (pol 0) ps after it.
    pol 1: old 0, new 1. For dffr, two more copies test the clear with ck high and with ck low."""
    copies = [("s", 1, taus[0]), ("s", 0, taus[1]), ("h", 1, taus[2]), ("h", 0, taus[3])]
    lines = []
    rn = " vdd" if cell == "dffr" else ""
    for j, (kind, pol, tau) in enumerate(copies):
        old, new = ("0", "{vdd}") if pol else ("{vdd}", "0")
        if kind == "s":
            tc = TEST - tau
            pwl = f"0 {old} {tc - 5:g}p {old} {tc + 5:g}p {new}"
        else:
            tc = TEST + tau
            pwl = f"0 {old} 100p {old} 110p {new} {tc - 5:g}p {new} {tc + 5:g}p {old}"
        lines.append(f"vd{j} d{j} 0 PWL({pwl})")
        lines.append(f"X{j} d{j} ck{rn} q{j} qb{j} vdd 0 {cell}")
        lines.append(f"Cq{j} q{j} 0 {{1.5f*cfac}}")
    saves = " ".join(f"v(q{j})" for j in range(len(copies)))
    extra = ""
    if cell == "dffr":
        extra = f"""vdr dr 0 {{vdd}}
vrn0 rn0 0 PWL(0 {{vdd}} {TEST + 40:g}p {{vdd}} {TEST + 50:g}p 0)
vrn1 rn1 0 PWL(0 {{vdd}} {TEST + 100:g}p {{vdd}} {TEST + 110:g}p 0)
Xr0 dr ck rn0 qr0 qbr0 vdd 0 dffr
Xr1 dr ck rn1 qr1 qbr1 vdd 0 dffr
Cqr0 qr0 0 {{1.5f*cfac}}
Cqr1 qr1 0 {{1.5f*cfac}}
.meas tran rnq0 TRIG v(rn0) VAL={{vdd/2}} FALL=1 TARG v(qr0) VAL={{vdd/2}} FALL=1
.meas tran rnq1 TRIG v(rn1) VAL={{vdd/2}} FALL=1 TARG v(qr1) VAL={{vdd/2}} FALL=1
"""
    deck = f"""* {cell}: clk-q, setup and hold
{hdr}
{cells}
.option rshunt=1e12
vdd vdd 0 {{vdd}}
vck ck 0 PULSE(0 {{vdd}} {T1:g}p {EDGE_PS:g}p {EDGE_PS:g}p {T_PS / 2 - EDGE_PS:g}p {T_PS:g}p)
{chr(10).join(lines)}
{extra}
.tran 0.25p {TEST + 160:g}p
.meas tran vddm AVG v(vdd) FROM=0 TO=10p
.control
run
wrdata flop.txt {saves}
.endc
.end
"""
    return deck, copies


def flop_run(hdr, cells, cell, taus, wd):
    """clk-q of the four copies (inf where the new value was not taken)."""
    deck, copies = flop_deck(hdr, cells, cell, taus)
    expect = ["vddm"] + (["rnq0", "rnq1"] if cell == "dffr" else [])
    m = spice.run(deck, wd, name=cell, expect=expect, outputs=["flop.txt"])
    vdd = m["vddm"]
    t, qs = spice.read_wrdata(wd / "flop.txt")
    t = t * 1e12
    out = []
    for (kind, pol, tau), q in zip(copies, qs):
        ok = (q[-1] > vdd / 2) == bool(pol)
        c = crossings(t, q, vdd / 2, rising=bool(pol))
        c = c[c > TEST - 10]
        out.append((c[0] - TEST) if (ok and len(c)) else np.inf)
    return out, m


def flop_figures(corner, cell, base):
    """clk-q, then setup and hold by bisection on four copies at once."""
    hdr = header(corner)
    cells = cells_text([cell])
    tag = corner or os.environ.get("SIGNOFF_CORNER", "env")
    wd = base / cell
    hi = [SETUP_RANGE[1], SETUP_RANGE[1], HOLD_RANGE[1], HOLD_RANGE[1]]
    lo = [SETUP_RANGE[0], SETUP_RANGE[0], HOLD_RANGE[0], HOLD_RANGE[0]]
    tcq_hi, m = flop_run(hdr, cells, cell, hi, wd)
    if not all(np.isfinite(tcq_hi)):
        raise spice.SimError(f"{cell}: the flop does not take a settled d at {tag}")
    nominal = [tcq_hi[0], tcq_hi[1], tcq_hi[0], tcq_hi[1]]
    limit = [TCQ_TOL * x for x in nominal]
    tcq_lo, _ = flop_run(hdr, cells, cell, lo, wd)
    if any(x <= lim for x, lim in zip(tcq_lo, limit)):
        raise spice.SimError(f"{cell}: a setup or hold bisection passes at its lower bound ({tag})")
    while max(h - l for h, l in zip(hi, lo)) > RESOLUTION_PS:
        mid = [(h + l) / 2 for h, l in zip(hi, lo)]
        tcq, _ = flop_run(hdr, cells, cell, mid, wd)
        for k in range(4):
            if tcq[k] <= limit[k]:
                hi[k] = mid[k]
            else:
                lo[k] = mid[k]
    out = {f"{cell}_tcq_rise_ps": nominal[0], f"{cell}_tcq_fall_ps": nominal[1],
           f"{cell}_setup_ps": max(hi[0], hi[1]), f"{cell}_hold_ps": max(hi[2], hi[3])}
    if cell == "dffr":
        out["dffr_rn_q_ck_high_ps"] = m["rnq0"] * 1e12
        out["dffr_rn_q_ck_low_ps"] = m["rnq1"] * 1e12
    return out


# ------------------------------------------------------------------------------------------------
# 2. the receive chain

def prbs7(n, seed=0x7F):
    """x^7 + x^6 + 1, one bit a step, from a non-zero seed."""
    s, out = seed, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return out


def word_of(even, odd, order="o_first"):
    """The 16-bit word from demux8_e's and demux8_o's q_0..q_7, in time order for o_first."""
    word = []
    for e, o in zip(even, odd):
        word += [o, e] if order == "o_first" else [e, o]
    return word


def best_offset(words, bits):
    """(offset, errors): the sent bits' offset that fits the words best, 16 bits a word."""
    span = len(bits) - 16 * len(words)
    if not words or span <= 0:
        raise spice.SimError("chain: no words, or more words than sent bits")

    def errors_at(o):
        return sum(a != b for w_i, w in enumerate(words)
                   for a, b in zip(w, bits[o + 16 * w_i: o + 16 * w_i + 16]))

    off = min(range(span), key=errors_at)
    return off, errors_at(off)


T_START = 200.0        # ck_e first rising edge starts here (50 % at +7.5)
RN_RELEASE = T_START + 3.5 * T_PS + EDGE_PS / 2   # near a falling edge of ck_e, away from its rising edges
NWORDS = 5


def chain_deck(hdr, cells, div_clock="ck_e"):
    first_edge = T_START + EDGE_PS / 2 + STROBE_LEAD_PS
    # bit k centred on first_edge + k UI (even bits on ck_e rising, odd on ck_o rising)
    t_end = RN_RELEASE + (NWORDS + 2) * 8 * T_PS
    nbits = int((t_end - first_edge) / UI_PS) + 40
    bits = prbs7(nbits)
    lo, hi = VREF - SWING, VREF + SWING
    pw = [f"0 {hi if bits[0] else lo:g}"]
    for k in range(1, nbits):
        tb = first_edge + (k - 0.5) * UI_PS      # boundary between bits k-1 and k
        a, b = (hi if bits[k - 1] else lo), (hi if bits[k] else lo)
        if a != b:
            pw.append(f"{tb - EDGE_PS / 2:g}p {a:g} {tb + EDGE_PS / 2:g}p {b:g}")
    # bits before first_edge: bit 0 is the first sampled by ck_e; shift so that bit 0 starts at 0
    qe = " ".join(f"e{i}" for i in range(8))
    qo = " ".join(f"o{i}" for i in range(8))
    geometry = "nfin=1 asej={1*afin} adej={1*afin} psej={1*pfin} pdej={1*pfin}"
    loads = "\n".join(f"Cr{n}{i} {n}{i} 0 {{0.4f*cfac*wlf}}\n"
                      f"Nlp{n}{i} y{n}{i} {n}{i} vdd vdd pmos_lvt {geometry}\n"
                      f"Nln{n}{i} y{n}{i} {n}{i} 0 0 nmos_lvt {geometry}\n"
                      f"Cy{n}{i} y{n}{i} 0 {{0.15f*cfac*wlf}}" for n in "eo" for i in range(8))
    saves = ["v(ck_e)", "v(ck_o)", "v(rck)", "v(qe)", "v(qo)"]
    saves += [f"v(xde.s{k})" for k in range(8)] + [f"v(xdo.s{k})" for k in range(8)]
    saves += [f"v(e{i})" for i in range(8)] + [f"v(o{i})" for i in range(8)]
    deck = f"""* receive chain: samplers, div8, two demux8
{hdr}
{cells}
.include {PARENTS / 'div8.sp'}
.include {PARENTS / 'demux8.sp'}
.option rshunt=1e12
vdd vdd 0 PWL(0 0 100p {{vdd}})
vstrb strb_src 0 PULSE(0 {{vdd}} {T_START:g}p {EDGE_PS:g}p {EDGE_PS:g}p {T_PS / 2 - EDGE_PS:g}p {T_PS:g}p)
Rstrb strb_src strb {{100*rfac}}
Cstrb strb 0 {{4f*cfac*wlf}}
Xsb strb ck_e ck_o vdd 0 strb_buf
vrn rn 0 PWL(0 0 {RN_RELEASE - 7.5:g}p 0 {RN_RELEASE + 7.5:g}p {{vdd}})
vdq dq_src 0 PWL({' '.join(pw)})
Rdq dq_src dq {{50*rfac}}
Cpad dq 0 {{200f*cfac}}
vref vref_src 0 {VREF}
Rref vref_src vref {{3.2k*rfac}}
Cref vref 0 {{0.2p*cfac}} IC={VREF}
Xse dq vref ck_e qe qbe vdd 0 sampler
Xso dq vref ck_o qo qbo vdd 0 sampler
Xdiv {div_clock} rn rck vdd 0 div8
Xde qe ck_e rck {qe} vdd 0 demux8
Xdo qo ck_o rck {qo} vdd 0 demux8
{loads}
Cqbe qbe 0 {{0.15f*cfac}}
Cqbo qbo 0 {{0.15f*cfac}}
.tran 1p {t_end:g}p 0 1p uic
.meas tran vddm AVG v(vdd) FROM=150p TO=190p
.control
run
wrdata chain.txt {' '.join(saves)}
.endc
.end
"""
    return deck, bits, first_edge, t_end


def chain_figures(corner, flops, resolve_20mv_ps, base, div_clock="ck_e", word_order="o_first"):
    hdr = header(corner)
    deck, bits, first_edge, t_end = chain_deck(hdr, cells_text(["sampler", "dff", "dffr", "strb_buf"]),
                                               div_clock)
    wd = base / "chain"
    m = spice.run(deck, wd, name="chain", expect=["vddm"], outputs=["chain.txt"])
    vdd = m["vddm"]
    t, v = spice.read_wrdata(wd / "chain.txt")
    t = t * 1e12
    ck_e, ck_o, rck, qe, qo = v[:5]
    s_e, s_o = v[5:13], v[13:21]
    e_q, o_q = v[21:29], v[29:37]
    half = vdd / 2
    te = crossings(t, ck_e, half, True)
    te = te[te > T_START]
    to = crossings(t, ck_o, half, True)
    to = to[to > T_START]
    tr = crossings(t, rck, half, True)
    tr = tr[tr > RN_RELEASE]
    if len(tr) < NWORDS:
        raise spice.SimError(f"chain: {len(tr)} rck edges after reset, {NWORDS} expected")

    # words: read 150 ps after each rck rising edge
    words = []
    for r in tr:
        i = np.searchsorted(t, r + 150.0)
        if i >= len(t):
            break
        words.append(word_of([int(q[i] > half) for q in e_q], [int(q[i] > half) for q in o_q],
                             word_order))
    words = words[1:]           # the first load after reset may hold pre-reset samples
    off, errors = best_offset(words, bits)

    # sampler to demux (DR9): sampler q crossings after each own edge
    def clk_to_q(edges, q):
        c = crossings(t, q, half)
        d = []
        for x in c:
            prev = edges[edges <= x]
            if len(prev):
                d.append(x - prev[-1])
        return np.array(d)

    te_run, to_run = te[te > RN_RELEASE], to[to > RN_RELEASE]
    d_samp = np.concatenate([clk_to_q(te_run, qe), clk_to_q(to_run, qo)])
    setup_dff, hold_dff = flops.get("dff_setup_ps", np.nan), flops.get("dff_hold_ps", np.nan)
    worst = d_samp.max() if resolve_20mv_ps is None else max(d_samp.max(), resolve_20mv_ps)
    sr_setup = T_PS - worst - setup_dff
    sr_hold = d_samp.min() - hold_dff

    # sampling phase: ck_e against the centres of the even bits
    lag = np.array([x - first_edge - round((x - first_edge) / T_PS) * T_PS for x in te])

    # load outputs between rck edges, 60 ps after each
    droop = 0.0
    for r0, r1 in zip(tr[1:-1], tr[2:]):
        sel = (t > r0 + 60) & (t < r1)
        for q in list(e_q) + list(o_q):
            seg = q[sel]
            level = vdd if seg[0] > half else 0.0
            droop = max(droop, np.max(np.abs(seg - level)))

    # load path: ck to shift-stage delays, then rck against both shift clocks
    def stage_delay(edges, stages):
        d = np.concatenate([clk_to_q(edges, s) for s in stages])
        return d.min(), d.max()

    de_min, de_max = stage_delay(te_run, s_e)
    do_min, do_max = stage_delay(to_run, s_o)
    tdiv = to if div_clock == "ck_o" else te
    rck_d = np.array([r - tdiv[tdiv <= r][-1] for r in tr])

    def load_slack(edges, dmin, dmax):
        """(setup, hold) slack of the load at each rck edge r against the shifts of one demux:
        the shift it takes is the edge e among the two before r that leaves the larger of the
        two slacks; setup = r - (e + dmax) - tsu, hold = (next edge after e) + dmin - r - th."""
        su, ho = [], []
        for r in tr:
            before = edges[edges <= r][-2:]
            best = None
            for e in before:
                nxt = edges[edges > e]
                if not len(nxt):
                    continue
                cand = (r - (e + dmax) - setup_dff, nxt[0] + dmin - r - hold_dff)
                if best is None or min(cand) > min(best):
                    best = cand
            if best is not None:
                su.append(best[0])
                ho.append(best[1])
        return min(su), min(ho)

    le_su, le_ho = load_slack(te, de_min, de_max)
    lo_su, lo_ho = load_slack(to, do_min, do_max)
    out = {"words_checked": len(words), "bits_compared": 16 * len(words),
            "word_bit_errors": errors, "word_offset_bits": off,
            "ck_e_lag_min_ps": lag.min(), "ck_e_lag_max_ps": lag.max(),
            "load_q_droop_mv": droop * 1e3,
            "sampler_ck_q_min_ps": d_samp.min(), "sampler_ck_q_max_ps": d_samp.max(),
            "sr_setup_slack_ps": sr_setup, "sr_hold_slack_ps": sr_hold,
            "shift_ck_q_min_ps": min(de_min, do_min), "shift_ck_q_max_ps": max(de_max, do_max),
            "rck_delay_min_ps": rck_d.min(), "rck_delay_max_ps": rck_d.max(),
            "load_e_setup_slack_ps": le_su, "load_e_hold_slack_ps": le_ho,
            "load_o_setup_slack_ps": lo_su, "load_o_hold_slack_ps": lo_ho}
    return {k: v for k, v in out.items() if np.isfinite(v)}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="a corner of signoff/ambl.limits.toml (default: $SIGNOFF_HEADER, else tt)")
    ap.add_argument("--flops-only", action="store_true", help="flop figures only")
    ap.add_argument("--chain-only", action="store_true",
                    help="the receive chain's word check and delays only, no slack figures")
    ap.add_argument("--div8-clock", choices=("ck_o", "ck_e"), default="ck_e",
                    help="the phase that clocks div8")
    ap.add_argument("--word-order", choices=("e_first", "o_first"), default="o_first",
                    help="o_first: bit 2i = demux8_o.q_i, bit 2i+1 = demux8_e.q_i; e_first: the reverse")
    a = ap.parse_args()
    out = {}
    try:
        tag = a.corner or os.environ.get("SIGNOFF_CORNER", "env")
        base = run_folder(tag)
        if not a.chain_only:
            out.update(flop_figures(a.corner, "dff", base))
            out.update(flop_figures(a.corner, "dffr", base))
        if not a.flops_only:
            resolve = None
            if not a.chain_only:
                pos, neg, _ = sampler_bench.resolve(
                    header(a.corner), cells_text(["sampler", "vref_dac", "dff"]), base / "resolve")
                resolve = out["sampler_resolve_20mv_ps"] = max(pos, neg)
            out.update(chain_figures(a.corner, out, resolve, base, a.div8_clock, a.word_order))
    except (spice.SimError, OSError, ValueError) as exc:
        for k, val in out.items():
            print(f"{k} = {val:.6g}")
        print(f"demux: simulation failed: {exc}", file=sys.stderr)
        return 1
    for k, val in out.items():
        print(f"{k} = {val:.6g}")
    if not a.flops_only and out["word_bit_errors"] != 0:
        print("demux: received words are wrong", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
