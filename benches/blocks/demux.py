"""demux bench: flip-flops, div8 and two demux8 behind two samplers, at one corner.

    python3 benches/blocks/demux.py [--corner ss]                 flops, then the receive chain
    python3 benches/blocks/demux.py --corner ss --flops-only      flop figures only
    python3 benches/blocks/demux.py --corner ff --div8-clock ck_e --word-order o_first
                                                                  the slice's wiring (div8 on ck_e)

1. Flop runs (dff and dffr): copies of the flop on one clock at 6.4 GHz, d moving at an offset from
   the test edge, offsets found by bisection to 0.5 ps. q loaded by 1.5 fF x cfac (two dff inputs and
   5 um of route).
     tcq_rise_ps, tcq_fall_ps = ck rising (vdd/2) to q (vdd/2), d settled long before
     setup_ps = smallest d-before-ck offset at which the flop takes the new value with clk-q at most
                1.1 times its settled value, worse polarity
     hold_ps  = smallest d-after-ck offset (negative allowed) at which a d that moves back after the
                edge still leaves the new value, clk-q at most 1.1 times settled, worse polarity
     dffr_rn_q_ps = rn falling (vdd/2) to q falling (vdd/2), ck low and high
2. Receive chain: two samplers (ck_e, ck_o), one div8 (on ck_o by default, --div8-clock ck_e for the
   other phase), demux8_e on ck_e, demux8_o on ck_o,
   all on rck; dq an ideal 12.8 Gb/s PRBS7 (vref +- 150 mV, 15 ps edges), vref ideal 0.35 V, ck_e and
   ck_o ideal 6.4 GHz (ck_o = not ck_e), each rising in the centre of its bits; rn released on a
   falling edge of ck_o. Figures:
     words_checked, word_bit_errors: the 16-bit words read 150 ps after each rck rising edge
                (bit 2i = demux8_e.q_i, bit 2i+1 = demux8_o.q_i; --word-order o_first swaps the
                two, for a div8 on ck_e, whose rck loads between the even and the odd shift,
                so that the odd sample of a pair is the earlier one; the first load after reset
                skipped) against the sent bits at the offset with the fewest errors
                (word_offset_bits), each word 16 bits after the one before
     sr_setup_slack_ps = T - (sampler clock to q, worst of the chain's own decisions and of 20 mV at
                this corner from the sampler bench's resolve run) - dff setup        (DR9)
     sr_hold_slack_ps  = fastest sampler clock to q in the chain - dff hold           (DR9)
     load_{e,o}_setup_slack_ps = rck rising - (the shift edge it loads, of that demux's clock, +
                slowest ck to shift-stage delay) - dff setup
     load_{e,o}_hold_slack_ps  = (the shift edge after that one + fastest ck to shift-stage delay)
                - rck rising - dff hold; the loaded edge is the one of the two before rck that
                leaves the larger of the two slacks
     rck_delay_{min,max}_ps = ck_o rising to rck rising (div8's ripple; ck_e with --div8-clock ck_e)
Under signoff the corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST; the parents
div8 and demux8 are .included from spice/parents/. Exits non-zero when a simulation fails, a figure
is missing or a received word is wrong.
"""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
from ambl import spice  # noqa: E402
import sampler as sampler_bench  # noqa: E402

RUNS = pathlib.Path("/tmp/ambl/rx/demux")
PARENTS = ROOT / "spice" / "parents"
T_PS = 156.25
UI_PS = T_PS / 2
EDGE_PS = 15.0
VREF = 0.35
SWING = 0.15
TCQ_TOL = 1.1


def cells_text(names):
    """Netlist text of the cells: $SIGNOFF_NETLIST under signoff, else the named cell files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.cells_netlist()
    return "\n".join((ROOT / "spice" / "cells" / f"{n}.sp").read_text() for n in names)


def header(corner):
    return spice.header_text(corner) if corner else spice.header_text()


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


def flop_figures(corner, cell):
    """clk-q, then setup and hold by bisection on four copies at once."""
    hdr = header(corner)
    cells = cells_text([cell])
    tag = corner or os.environ.get("SIGNOFF_CORNER", "env")
    wd = RUNS / f"{cell}_{tag}"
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


T_START = 200.0        # ck_e first rising edge starts here (50 % at +7.5)
RN_RELEASE = T_START + 3 * T_PS + EDGE_PS / 2   # on a falling edge of ck_o, away from its rising edges
NWORDS = 5


def chain_deck(hdr, cells, div_clock="ck_o"):
    first_edge = T_START + EDGE_PS / 2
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
    loads = "\n".join(f"C{n}{i} {n}{i} 0 {{0.5f*cfac}}" for n in "eo" for i in range(8))
    saves = ["v(ck_e)", "v(ck_o)", "v(rck)", "v(qe)", "v(qo)"]
    saves += [f"v(xde.s{k})" for k in range(8)] + [f"v(xdo.s{k})" for k in range(8)]
    saves += [f"v(e{i})" for i in range(8)] + [f"v(o{i})" for i in range(8)]
    deck = f"""* receive chain: samplers, div8, two demux8
{hdr}
{cells}
.include {PARENTS / 'div8.sp'}
.include {PARENTS / 'demux8.sp'}
.option rshunt=1e12
vdd vdd 0 {{vdd}}
vcke ck_e 0 PULSE(0 {{vdd}} {T_START:g}p {EDGE_PS:g}p {EDGE_PS:g}p {T_PS / 2 - EDGE_PS:g}p {T_PS:g}p)
vcko ck_o 0 PULSE({{vdd}} 0 {T_START:g}p {EDGE_PS:g}p {EDGE_PS:g}p {T_PS / 2 - EDGE_PS:g}p {T_PS:g}p)
vrn rn 0 PWL(0 0 {RN_RELEASE - 7.5:g}p 0 {RN_RELEASE + 7.5:g}p {{vdd}})
vdq dq 0 PWL({' '.join(pw)})
vref vref 0 {VREF}
Xse dq vref ck_e qe qbe vdd 0 sampler
Xso dq vref ck_o qo qbo vdd 0 sampler
Xdiv {div_clock} rn rck vdd 0 div8
Xde qe ck_e rck {qe} vdd 0 demux8
Xdo qo ck_o rck {qo} vdd 0 demux8
{loads}
Cqbe qbe 0 {{0.15f*cfac}}
Cqbo qbo 0 {{0.15f*cfac}}
.tran 0.5p {t_end:g}p 0 0.5p
.meas tran vddm AVG v(vdd) FROM=0 TO=10p
.control
run
wrdata chain.txt {' '.join(saves)}
.endc
.end
"""
    return deck, bits, first_edge, t_end


def chain_figures(corner, flops, resolve_20mv_ps, div_clock="ck_o", word_order="e_first"):
    hdr = header(corner)
    deck, bits, first_edge, t_end = chain_deck(hdr, cells_text(["sampler", "dff", "dffr"]), div_clock)
    tag = corner or os.environ.get("SIGNOFF_CORNER", "env")
    wd = RUNS / f"chain_{tag}_{div_clock}_{word_order}"
    m = spice.run(deck, wd, name="chain", expect=["vddm"], outputs=["chain.txt"])
    vdd = m["vddm"]
    t, v = spice.read_wrdata(wd / "chain.txt")
    t = t * 1e12
    ck_e, ck_o, rck, qe, qo = v[:5]
    s_e, s_o = v[5:13], v[13:21]
    e_q, o_q = v[21:29], v[29:37]
    half = vdd / 2
    te = crossings(t, ck_e, half, True)
    to = crossings(t, ck_o, half, True)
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
        w = []
        for k in range(8):
            pair = [int(e_q[k][i] > half), int(o_q[k][i] > half)]
            w += pair if word_order == "e_first" else pair[::-1]
        words.append(w)
    words = words[1:]           # the first load after reset may hold pre-reset samples
    # the sent bits at the offset that fits the words best; each word advances 16 bits
    def errors_at(o):
        return sum(a != b for w_i, w in enumerate(words)
                   for a, b in zip(w, bits[o + 16 * w_i: o + 16 * w_i + 16]))

    span = len(bits) - 16 * len(words)
    if span <= 0:
        raise spice.SimError("chain: more words than sent bits")
    off = min(range(span), key=errors_at)
    errors = errors_at(off)

    # sampler to demux (DR9): sampler q crossings after each own edge
    def clk_to_q(edges, q):
        c = crossings(t, q, half)
        d = []
        for x in c:
            prev = edges[edges <= x]
            if len(prev):
                d.append(x - prev[-1])
        return np.array(d)

    d_samp = np.concatenate([clk_to_q(te, qe), clk_to_q(to, qo)])
    setup_dff, hold_dff = flops["dff_setup_ps"], flops["dff_hold_ps"]
    sr_setup = T_PS - max(d_samp.max(), resolve_20mv_ps) - setup_dff
    sr_hold = d_samp.min() - hold_dff

    # load path: ck to shift-stage delays, then rck against both shift clocks
    def stage_delay(edges, stages):
        d = np.concatenate([clk_to_q(edges, s) for s in stages])
        return d.min(), d.max()

    de_min, de_max = stage_delay(te, s_e)
    do_min, do_max = stage_delay(to, s_o)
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
    return {"words_checked": len(words), "word_bit_errors": errors, "word_offset_bits": off,
            "sampler_ck_q_min_ps": d_samp.min(), "sampler_ck_q_max_ps": d_samp.max(),
            "sr_setup_slack_ps": sr_setup, "sr_hold_slack_ps": sr_hold,
            "shift_ck_q_min_ps": min(de_min, do_min), "shift_ck_q_max_ps": max(de_max, do_max),
            "rck_delay_min_ps": rck_d.min(), "rck_delay_max_ps": rck_d.max(),
            "load_e_setup_slack_ps": le_su, "load_e_hold_slack_ps": le_ho,
            "load_o_setup_slack_ps": lo_su, "load_o_hold_slack_ps": lo_ho}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="a corner of signoff/ambl.limits.toml (default: $SIGNOFF_HEADER, else tt)")
    ap.add_argument("--flops-only", action="store_true", help="flop figures only")
    ap.add_argument("--div8-clock", choices=("ck_o", "ck_e"), default="ck_o",
                    help="the phase that clocks div8")
    ap.add_argument("--word-order", choices=("e_first", "o_first"), default="e_first",
                    help="e_first: bit 2i = demux8_e.q_i, bit 2i+1 = demux8_o.q_i; o_first: the reverse")
    a = ap.parse_args()
    out = {}
    try:
        out.update(flop_figures(a.corner, "dff"))
        out.update(flop_figures(a.corner, "dffr"))
        if not a.flops_only:
            tag = a.corner or os.environ.get("SIGNOFF_CORNER", "env")
            pos, neg, _ = sampler_bench.resolve(header(a.corner), cells_text(["sampler"]),
                                                RUNS / f"resolve_{tag}")
            out["sampler_resolve_20mv_ps"] = max(pos, neg)
            out.update(chain_figures(a.corner, out, max(pos, neg), a.div8_clock, a.word_order))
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
