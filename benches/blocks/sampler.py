"""sampler bench: resolve time and kickback of the StrongARM sampler at one corner.

    python3 benches/blocks/sampler.py [--corner ss]    prints resolve_pos_ps, resolve_neg_ps,
                                                       resolve_ps, hold_glitch_mv, kickback_vref_mv,
                                                       kickback_dq_mv, cin_ck_low_ff, cin_ck_high_ff
    python3 benches/blocks/sampler.py --pair-sweep     the input-pair sweep that sized the cell
                                                       (ss): n-input against p-input, and fins
    python3 benches/blocks/sampler.py --offset-only    the offset over the mismatch seeds (tt)

Figures:
    resolve_pos_ps = clock edge (ck rising through vdd/2) to q rising through vdd/2, inp - inn =
                     +20 mV, after a decision of the other sign (q must flip)
    resolve_neg_ps = the same for -20 mV, q falling
    resolve_ps     = the larger of the two (row sampler_resolve, at most 60 ps at ss and ss_cold)
    hold_glitch_mv = largest move of a held q (away from its rail) in a cycle that repeats the last
                     decision: q must not glitch while the StrongARM resets and decides again
    kickback_vref_mv = largest |v(vref) - its value before the clocks start| while two samplers
                     (ck_e and ck_o, 6.4 GHz) decide; vref comes from the vref_dac cell at the code
                     nearest 0.35 V, so the DAC's own output impedance and decap are in the path
    kickback_dq_mv = the same at dq: a 200 fF pad (x cfac) fed by 50 ohm (x rfac) from a static
                     source 20 mV above vref (the far end of the 50 ohm line, seen as its Z0)
    cin_ck_low_ff, cin_ck_high_ff = small-signal capacitance of inp at 1 GHz (ac run), ck held low
                     (reset) and high (decided); inn has the same by symmetry
    offset_sigma_mv, offset_max_mv = at tt only, over the 30 seeds of SEEDS["sampler"] (ambl/mismatch.py,
                     10 mV delvtrand sigma on every device of the deck): the standard deviation (about
                     the mean) and the largest |offset| of the input-referred offset. A seed's offset is
                     the mean of its two trips, inp - vref at which the decision turns on a staircase
                     rising after a 0 and on one falling after a 1, each found to 4 mV; their difference
                     is printed as the hysteresis (offset_hysteresis_mean_mv, offset_hysteresis_max_mv)
Each decision drives its next stage: q into a dff on the same clock (the first shift stage of
demux8) behind 5 um of route at 0.2 fF/um, qb into its local wire. inn is vref from the vref_dac
cell at the code nearest 0.35 V; inp is that code's ideal level +- 20 mV from a 50 ohm source
(x rfac) into a 200 fF pad (x cfac), changed 60 ps before the edge. Clocks are 15 ps edges behind
100 ohm (x rfac). Under signoff the corner comes from $SIGNOFF_HEADER, the cells (sampler, vref_dac,
dff) from $SIGNOFF_NETLIST, and the runs go to $SIGNOFF_DIR; by hand each run takes a new folder
under ambl/rx/sampler/ in the system's temporary folder (or --workdir). The script exits non-zero
when a simulation fails or a figure is missing.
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
from ambl import mismatch, spice  # noqa: E402

RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "rx" / "sampler"
T_PS = 156.25          # 6.4 GHz strobe period
T0_PS = 40.0           # first rising edge (50 % point at T0 + 7.5 ps)
EDGE_PS = 15.0
VCM = 0.35
DV = 0.020
R_CLOCK = 100          # ohm, clock source impedance
R_DATA = 50            # ohm, dq source impedance (the line's Z0)
C_PAD = "200f"


def cells_text(names):
    """Netlist text of the cells: $SIGNOFF_NETLIST under signoff, else the named cell files."""
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.cells_netlist()
    return "\n".join((ROOT / "spice" / "cells" / f"{n}.sp").read_text() for n in names)


def header(corner):
    return spice.header_text(corner) if corner else spice.header_text()


def run_folder(tag, workdir=None):
    """$SIGNOFF_DIR under signoff; by hand a new folder for every run, so two never share one."""
    if workdir:
        return pathlib.Path(workdir)
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    RUNS.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix=f"{tag}_", dir=RUNS))


# vref from the DAC: the code nearest VCM and its ideal level
DAC_CODE = f"{{floor(({VCM}/vdd - 0.25)*128 + 0.5)}}"
DAC_LEVEL = "(0.25 + code/128)*vdd"


def dac_lines():
    bits = "\n".join(f"Bc{b} c{b} 0 V=v(vdd)*(floor(code/{2 ** b})-2*floor(code/{2 ** (b + 1)}))"
                     for b in range(6))
    return f""".param code={DAC_CODE}
{bits}
Xdac {' '.join(f'c{b}' for b in range(6))} vref vdd 0 vref_dac"""


def clock_source(name, node, start_ps, inverted=False):
    """A 6.4 GHz clock with 15 ps edges behind R_CLOCK."""
    lo, hi = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    return (f"v{name} {name}_src 0 PULSE({lo} {hi} {start_ps:g}p {EDGE_PS:g}p {EDGE_PS:g}p "
            f"{T_PS / 2 - EDGE_PS:g}p {T_PS:g}p)\n"
            f"R{name} {name}_src {node} {{{R_CLOCK}*rfac}}")


def next_stage(q, qb, ck, tag):
    """The sampler's loads: the first demux8 shift stage on q, the local wire on qb."""
    return (f"Xnx{tag} {q} {ck} nq{tag} nqb{tag} vdd 0 dff\n"
            f"Crq{tag} {q} 0 {{1f*cfac*wlf}}\n"
            f"Cnq{tag} nq{tag} 0 {{1f*cfac*wlf}}\n"
            f"Crqb{tag} {qb} 0 {{0.15f*cfac*wlf}}")


SIGNS = (+1, -1, +1, +1, -1, -1, +1, -1, -1, +1)   # sign of inp - inn at each edge


def stimulus_lines(pw, subckt):
    """Supply, clock, vref_dac, inp from PWL points pw behind 50 ohm into the pad, and the sampler
    with its next stage."""
    return f"""\
.option rshunt=1e12
vdd vdd 0 {{vdd}}
{clock_source("ck", "ck", T0_PS)}
{dac_lines()}
vp src 0 PWL({' '.join(pw)})
Rp src inp {{{R_DATA}*rfac}}
Cpad inp 0 {{{C_PAD}*cfac}}
X1 inp vref ck q qb vdd 0 {subckt}
{next_stage("q", "qb", "ck", "")}"""


def resolve_deck(hdr, cells, subckt="sampler"):
    """inp = VCM + sign DV at each edge (SIGNS); d<k>: edge k to q crossing vdd/2 where the sign
    flips; gl<k>: q's extreme over cycle k where the sign repeats (q must hold its rail). The run
    ends where the last cycle's reading would end."""
    pw = [f"0 {{{DAC_LEVEL}{SIGNS[0] * DV:+g}}}"]
    for k in range(1, len(SIGNS)):
        t = T0_PS + k * T_PS - 60
        pw.append(f"{t:g}p {{{DAC_LEVEL}{SIGNS[k - 1] * DV:+g}}} "
                  f"{t + 5:g}p {{{DAC_LEVEL}{SIGNS[k] * DV:+g}}}")
    meas = []
    for k in range(2, len(SIGNS)):
        edge = T0_PS + k * T_PS + EDGE_PS / 2
        if SIGNS[k] != SIGNS[k - 1]:
            kind = "RISE" if SIGNS[k] > 0 else "FALL"
            meas.append(f".meas tran d{k} TRIG v(ck) VAL={{vdd/2}} TD={edge - 20:g}p RISE=1 "
                        f"TARG v(q) VAL={{vdd/2}} TD={edge - 20:g}p {kind}=1")
        else:
            kind = "MIN" if SIGNS[k] > 0 else "MAX"
            meas.append(f".meas tran gl{k} {kind} v(q) FROM={edge - 7.5:g}p TO={edge + T_PS - 7.5:g}p")
    return f"""* sampler: resolve time and hold, +-20 mV against vref_dac
{hdr}
{cells}
{stimulus_lines(pw, subckt)}
.tran 0.25p {T0_PS + len(SIGNS) * T_PS:g}p
.meas tran vddm AVG v(vdd) FROM=0 TO=10p
{chr(10).join(meas)}
.end
"""


def resolve(hdr, cells, workdir, subckt="sampler"):
    """(resolve for +DV, resolve for -DV, largest glitch of a held q in mV)."""
    flips = [k for k in range(2, len(SIGNS)) if SIGNS[k] != SIGNS[k - 1]]
    holds = [k for k in range(2, len(SIGNS)) if SIGNS[k] == SIGNS[k - 1]]
    names = [f"d{k}" for k in flips] + [f"gl{k}" for k in holds] + ["vddm"]
    m = spice.run(resolve_deck(hdr, cells, subckt), workdir, expect=names, name="resolve")
    pos = max(m[f"d{k}"] for k in flips if SIGNS[k] > 0) * 1e12
    neg = max(m[f"d{k}"] for k in flips if SIGNS[k] < 0) * 1e12
    glitch = max((m["vddm"] - m[f"gl{k}"]) if SIGNS[k] > 0 else m[f"gl{k}"] for k in holds) * 1e3
    return pos, neg, glitch


def kickback_deck(hdr, cells):
    ncyc = 20
    td = 1000.0
    tstop = td + ncyc * T_PS
    return f"""* sampler: kickback on vref (from vref_dac) and on dq (200 fF pad, 50 ohm)
{hdr}
{cells}
.option rshunt=1e12
vdd vdd 0 {{vdd}}
{dac_lines()}
* dq: static source 20 mV above the DAC's ideal level, 50 ohm, pad
vsrc src 0 {{{DAC_LEVEL} + {DV}}}
Rs src dq {{{R_DATA}*rfac}}
Cpad dq 0 {{{C_PAD}*cfac}}
{clock_source("ck_e", "ck_e", td)}
{clock_source("ck_o", "ck_o", td, inverted=True)}
Xse dq vref ck_e qe qbe vdd 0 sampler
Xso dq vref ck_o qo qbo vdd 0 sampler
{next_stage("qe", "qbe", "ck_e", "e")}
{next_stage("qo", "qbo", "ck_o", "o")}
.tran 0.25p {tstop:g}p
.meas tran vref0 FIND v(vref) AT={td - 10:g}p
.meas tran dq0 FIND v(dq) AT={td - 10:g}p
.meas tran vref_max MAX v(vref) FROM={td:g}p TO={tstop:g}p
.meas tran vref_min MIN v(vref) FROM={td:g}p TO={tstop:g}p
.meas tran dq_max MAX v(dq) FROM={td:g}p TO={tstop:g}p
.meas tran dq_min MIN v(dq) FROM={td:g}p TO={tstop:g}p
.meas tran qe_avg AVG v(qe) FROM={td + 2 * T_PS:g}p TO={tstop:g}p
.end
"""


def kickback(hdr, cells, workdir):
    m = spice.run(kickback_deck(hdr, cells), workdir, name="kickback",
                  expect=["vref0", "dq0", "vref_max", "vref_min", "dq_max", "dq_min", "qe_avg"])
    kv = max(m["vref_max"] - m["vref0"], m["vref0"] - m["vref_min"]) * 1e3
    kd = max(m["dq_max"] - m["dq0"], m["dq0"] - m["dq_min"]) * 1e3
    return kv, kd, m


def cin_deck(hdr, cells, ck_level):
    return f"""* sampler: input capacitance of inp at 1 GHz, ck held {ck_level}
{hdr}
{cells}
.option rshunt=1e12
vdd vdd 0 {{vdd}}
vck ck 0 {{vdd*{1 if ck_level == 'high' else 0}}}
vp inp 0 DC {VCM + DV:g} AC 1
vn inn 0 {VCM}
X1 inp inn ck q qb vdd 0 sampler
Cq q 0 {{1f*cfac}}
Cqb qb 0 {{1f*cfac}}
.ac lin 1 1e9 1e9
.control
run
let cin_ff = -imag(i(vp))/(2*pi*1e9)*1e15
print cin_ff
.endc
.end
"""


def input_capacitance(hdr, cells, workdir):
    """inp's small-signal capacitance (fF) with ck low (reset) and ck high (decided, inp > inn)."""
    out = {}
    for level in ("low", "high"):
        m = spice.run(cin_deck(hdr, cells, level), workdir, expect=["cin_ff"], name=f"cin_{level}")
        out[f"cin_ck_{level}_ff"] = m["cin_ff"]
    return out


# ------------------------------------------------------------------------------------------------
# input-referred offset under mismatch

COARSE_MV = [-48 + 16 * k for k in range(7)]       # first pass, rising
WIDE_MV = [-160 + 16 * k for k in range(21)]       # first pass again, where no trip was inside
FINE_MV = 4.0                                      # second pass, inside the coarse interval
HYSTERESIS_MV = 28.0                               # the falling fine run reaches this far below the bracket
FORCE_MV = 80.0                                    # beyond the bracket: sets the held decision
OFFSET_TMAX_PS = 5.0                               # 0.5 ps moved no trip by more than 0.02 mV


def offset_deck(hdr, cells, levels_mv):
    """One decision a clock cycle, inp stepping through levels_mv about the DAC's ideal level;
    vi<k>, vr<k>: inp and vref at edge k, q<k>: q late in its cycle."""
    pw = [f"0 {{{DAC_LEVEL}{levels_mv[0] * 1e-3:+g}}}"]
    meas = []
    for k in range(1, len(levels_mv)):
        t = T0_PS + k * T_PS - 60
        pw.append(f"{t:g}p {{{DAC_LEVEL}{levels_mv[k - 1] * 1e-3:+g}}} "
                  f"{t + 5:g}p {{{DAC_LEVEL}{levels_mv[k] * 1e-3:+g}}}")
    for k in range(len(levels_mv)):
        edge = T0_PS + k * T_PS + EDGE_PS / 2
        meas += [f".meas tran vi{k} FIND v(inp) AT={edge:g}p",
                 f".meas tran vr{k} FIND v(vref) AT={edge:g}p",
                 f".meas tran q{k} FIND v(q) AT={edge + T_PS - 20:g}p"]
    return f"""* sampler: decisions on a staircase about vref, for its input-referred offset
{hdr}
{cells}
{stimulus_lines(pw, "sampler")}
.tran 1p {T0_PS + len(levels_mv) * T_PS:g}p 0 {OFFSET_TMAX_PS:g}p
.meas tran vddm AVG v(vdd) FROM=0 TO=10p
{chr(10).join(meas)}
.end
"""


def decisions(hdr, cells, workdir, levels_mv, seed, name):
    """(inp - vref in mV, decision 0 or 1) at each level, with the draws of a seed."""
    n = len(levels_mv)
    names = [f"{x}{k}" for k in range(n) for x in ("vi", "vr", "q")] + ["vddm"]
    text = mismatch.apply(offset_deck(hdr, cells, levels_mv), seed)
    m = spice.run(text, workdir, expect=names, name=name)
    return [((m[f"vi{k}"] - m[f"vr{k}"]) * 1e3, int(m[f"q{k}"] > m["vddm"] / 2)) for k in range(n)]


def trip_mv(points):
    """The input difference at which the decisions turn: midway between the highest 0 and the
    lowest 1, and that interval's width. Decisions not ordered so, or all alike, raise
    ValueError."""
    zeros = [dv for dv, q in points if q == 0]
    ones = [dv for dv, q in points if q == 1]
    if not points:
        raise ValueError("no decisions")
    if not zeros or not ones:
        raise ValueError(f"no trip between {min(p[0] for p in points):.1f} and "
                         f"{max(p[0] for p in points):.1f} mV (all decisions {points[0][1]})")
    if max(zeros) >= min(ones):
        raise ValueError(f"decisions out of order: a 0 at {max(zeros):.2f} mV above a 1 at "
                         f"{min(ones):.2f} mV")
    return (max(zeros) + min(ones)) / 2, min(ones) - max(zeros)


def offset_mv(hdr, cells, workdir, seed):
    """Input-referred offset of the sampler with one seed's draws (mV), its hysteresis (mV) and
    the larger width of the two trip intervals (mV).

    The decision held in the SR latch moves the next trip, so the trip is found twice: on a
    rising staircase after a 0 and on a falling one after a 1. The offset is their mean, the
    hysteresis their difference. A coarse rising pass (16 mV steps) brackets the rising trip;
    a fine pass, its held decision set first by a FORCE_MV level, narrows it in FINE_MV steps
    and then falls in FINE_MV steps from the top of that bracket to HYSTERESIS_MV below it.
    """
    levels = COARSE_MV
    coarse = decisions(hdr, cells, workdir, levels, seed, f"offset_{seed}_coarse")
    if len({q for _, q in coarse}) == 1:
        levels = WIDE_MV
        coarse = decisions(hdr, cells, workdir, levels, seed, f"offset_{seed}_wide")
    trip_mv(coarse)
    step = levels[1] - levels[0]
    lo = max(lv for lv, (_, q) in zip(levels, coarse) if q == 0)
    f_up = list(np.arange(lo + FINE_MV, lo + step - FINE_MV / 2, FINE_MV))
    f_down = list(np.arange(lo + step, lo + step - HYSTERESIS_MV - FINE_MV / 2, -FINE_MV))
    fine = decisions(hdr, cells, workdir, [lo - FORCE_MV] + f_up + [lo + step + FORCE_MV] + f_down,
                     seed, f"offset_{seed}_fine")
    n = len(f_up)
    if fine[0][1] != 0 or fine[n + 1][1] != 1:
        raise ValueError(f"seed {seed}: the forcing levels did not set the held decision")
    t_up, w_up = trip_mv(coarse + fine[1:n + 1])
    t_down, w_down = trip_mv(fine[n + 2:])
    return (t_up + t_down) / 2, t_up - t_down, max(w_up, w_down)


def offsets(hdr, cells, workdir, seeds=mismatch.SEEDS["sampler"]):
    """offset_sigma_mv (about the mean), offset_max_mv (largest |offset|) and the hysteresis
    over the seeds."""
    values, hyst = [], []
    for seed in seeds:
        value, h, width = offset_mv(hdr, cells, workdir, seed)
        print(f"# seed {seed}: offset {value:+.2f} mV, hysteresis {h:.2f} mV, trips within"
              f" {width:.2f} mV", flush=True)
        values.append(value)
        hyst.append(h)
    v = np.array(values)
    return {"offset_sigma_mv": float(v.std(ddof=1)), "offset_max_mv": float(np.abs(v).max()),
            "offset_mean_mv": float(v.mean()), "offset_hysteresis_mean_mv": float(np.mean(hyst)),
            "offset_hysteresis_max_mv": float(np.max(hyst)), "offset_seeds": len(v)}


# ------------------------------------------------------------------------------------------------
# the input-pair sweep: a p-input StrongARM (tail to vdd, evaluating on ck high through a clock
# inverter, NOR SR latch) against the cell's n-input one, at equal fins; then fins of the cell.

P_INPUT = """
.subckt sampler_pin inp inn ck q qb vdd vss
Nci ckb ck vdd vdd pmos_lvt nfin=4 asej={{4*afin}} adej={{4*afin}} psej={{4*pfin}} pdej={{4*pfin}}
Ncj ckb ck vss vss nmos_lvt nfin=4 asej={{4*afin}} adej={{4*afin}} psej={{4*pfin}} pdej={{4*pfin}}
Ntail tail ckb vdd vdd pmos_lvt nfin={t} asej={{{t}*afin}} adej={{{t}*afin}} psej={{{t}*pfin}} pdej={{{t}*pfin}}
Nin1 xn inp tail vdd pmos_lvt nfin={i} asej={{{i}*afin}} adej={{{i}*afin}} psej={{{i}*pfin}} pdej={{{i}*pfin}}
Nin2 xp inn tail vdd pmos_lvt nfin={i} asej={{{i}*afin}} adej={{{i}*afin}} psej={{{i}*pfin}} pdej={{{i}*pfin}}
Nlp1 on op xn vdd pmos_lvt nfin={l} asej={{{l}*afin}} adej={{{l}*afin}} psej={{{l}*pfin}} pdej={{{l}*pfin}}
Nlp2 op on xp vdd pmos_lvt nfin={l} asej={{{l}*afin}} adej={{{l}*afin}} psej={{{l}*pfin}} pdej={{{l}*pfin}}
Nln1 on op vss vss nmos_lvt nfin={l} asej={{{l}*afin}} adej={{{l}*afin}} psej={{{l}*pfin}} pdej={{{l}*pfin}}
Nln2 op on vss vss nmos_lvt nfin={l} asej={{{l}*afin}} adej={{{l}*afin}} psej={{{l}*pfin}} pdej={{{l}*pfin}}
Nrs1 on ckb vss vss nmos_lvt nfin=2 asej={{2*afin}} adej={{2*afin}} psej={{2*pfin}} pdej={{2*pfin}}
Nrs2 op ckb vss vss nmos_lvt nfin=2 asej={{2*afin}} adej={{2*afin}} psej={{2*pfin}} pdej={{2*pfin}}
Nrs3 xn ckb vss vss nmos_lvt nfin=2 asej={{2*afin}} adej={{2*afin}} psej={{2*pfin}} pdej={{2*pfin}}
Nrs4 xp ckb vss vss nmos_lvt nfin=2 asej={{2*afin}} adej={{2*afin}} psej={{2*pfin}} pdej={{2*pfin}}
Nsp1 qa op vdd vdd pmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
Nsp2 qb q qa vdd pmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
Nsn1 qb op vss vss nmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
Nsn2 qb q vss vss nmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
Nrp1 qc on vdd vdd pmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
Nrp2 q qb qc vdd pmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
Nrn1 q on vss vss nmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
Nrn2 q qb vss vss nmos_lvt nfin=3 asej={{3*afin}} adej={{3*afin}} psej={{3*pfin}} pdej={{3*pfin}}
.ends
"""


def resized(cell, t, i, l):
    """The cell's text with tail, pair and latch fins replaced (sweep copy, named sampler_sw)."""
    s = cell.replace(".subckt sampler ", ".subckt sampler_sw ")
    s = re.sub(r"^(Ntail .*nfin=)\d+", rf"\g<1>{t}", s, flags=re.M)
    s = re.sub(r"^(Nin[12] .*nfin=)\d+", rf"\g<1>{i}", s, flags=re.M)
    s = re.sub(r"^(Nl[np][12] .*nfin=)\d+", rf"\g<1>{l}", s, flags=re.M)
    return s


def pair_sweep(corner):
    hdr = header(corner)
    cell = (ROOT / "spice" / "cells" / "sampler.sp").read_text()
    around = cells_text(["vref_dac", "dff"])
    base = run_folder(f"sweep_{corner}")
    rows = []
    for (t, i, l) in [(8, 8, 4), (12, 12, 4), (16, 16, 6), (16, 16, 4)]:
        pos, neg, _ = resolve(hdr, resized(cell, t, i, l) + around, base / "n", "sampler_sw")
        rows.append(("n", t, i, l, pos, neg))
        pin = P_INPUT.format(t=t, i=i, l=l)
        pos, neg, _ = resolve(hdr, pin + around, base / "p", "sampler_pin")
        rows.append(("p", t, i, l, pos, neg))
    for kind, t, i, l, pos, neg in rows:
        tag = f"{kind}_t{t}_i{i}_l{l}"
        print(f"sweep_{tag}_pos_ps = {pos:.2f}")
        print(f"sweep_{tag}_neg_ps = {neg:.2f}")
        print(f"sweep_{tag}_worst_ps = {max(pos, neg):.2f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="a corner of signoff/ambl.limits.toml (default: $SIGNOFF_HEADER, else tt)")
    ap.add_argument("--pair-sweep", action="store_true", help="the input-pair and fin sweep (ss unless --corner)")
    ap.add_argument("--no-kickback", action="store_true", help="resolve only")
    ap.add_argument("--offset-only", action="store_true", help="the offset over the mismatch seeds alone (tt)")
    ap.add_argument("--workdir", help="run folder (default: $SIGNOFF_DIR, else a new one under "
                                      f"{RUNS})")
    a = ap.parse_args()
    try:
        if a.pair_sweep:
            pair_sweep(a.corner or "ss")
            return 0
        hdr = header(a.corner)
        tag = a.corner or os.environ.get("SIGNOFF_CORNER", "env")
        corner = a.corner or os.environ.get("SIGNOFF_CORNER", "tt")
        base = run_folder(tag, a.workdir)
        cells = cells_text(["sampler", "vref_dac", "dff"])
        out = {}
        if not a.offset_only:
            pos, neg, glitch = resolve(hdr, cells, base / "resolve")
            out.update({"resolve_pos_ps": pos, "resolve_neg_ps": neg, "resolve_ps": max(pos, neg),
                        "hold_glitch_mv": glitch})
            if not a.no_kickback:
                kv, kd, m = kickback(hdr, cells, base / "kick")
                out.update({"kickback_vref_mv": kv, "kickback_dq_mv": kd, "vref_v": m["vref0"]})
                out.update(input_capacitance(hdr, cells_text(["sampler"]), base / "cin"))
            for k, val in out.items():
                print(f"{k} = {val:.6g}", flush=True)

        # offset over the mismatch seeds, at tt only (row sampler_offset)
        if corner == "tt" and not a.no_kickback:
            for k, val in offsets(hdr, cells, base / "offset").items():
                print(f"{k} = {val:.6g}", flush=True)
    except (spice.SimError, OSError, ValueError) as exc:
        print(f"sampler: simulation failed: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
