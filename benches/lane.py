#!/usr/bin/env python3
"""lane: PRBS7 through the whole slice and the interposer, compared with what was sent.

One command bench (architecture, "Benches"). Under signoff it reads the corner from
$SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST (ambl.spice.header_text, cells_netlist) and
works in $SIGNOFF_DIR; by hand it takes --corner (one of the limits file's corners) and --beh
(leaves taken from spice/beh/ instead of the transistor cells: the behavioural lane) and works in
/tmp/ambl/lane/<corner> (a suffix names the behavioural leaves).

Steps (each a plain ngspice deck written into the run folder):
  1. driver counts for 50 ohm at this corner: ambl.drvcodes.codes_for_50ohm (DR3, DR7);
  2. strobe delays of every code at this corner: ambl.strobe.strobe_delays (DR3);
  3. a short transmit run (the lane's own deck, sources and phases; strobe at a reference code,
     aggressors quiet; alongside step 2, after step 1): the data crossing phase and the high and low levels at the sampler input,
     the victim's launch at its pad, the aggressors' source-to-pad delay and ck_e at the
     reference code (DR3: absolute delays from the bench ck6g4 and DQS edges);
  4. the codes: the delay code that puts ck_e's rising edge at the even bits' eye centre, the
     vref code nearest (high + low)/2 with vref = (0.25 + code/128) vdd;
  5. the corner's whole deck: PRBS7 words at 800 MHz (word bit 0 first) through ser2, ser8, drv,
     chan_dq with both aggressors switching (bench SST sources: 50 ohm, rail swing, 15 ps edges,
     PRBS9 of two seeds, aligned to the victim's launch), the samplers and the demuxes; the strobe
     from a bench differential 6.4 GHz source (50 ohm a side) through chan_dqs and strobe_path;
  6. the words read on rck compared with the words sent, aligned once by correlation, only bits
     matched to a sent bit counted (DR4; ambl.lanecheck); the eye at the sampler input folded at
     the UI (ambl.eye); energy by supply, vdd_dqs divided by 16 (DR11).

Prints `name = value`: bits_sent bits_compared errors word_shift_bits eye_height_mv eye_width_ui
energy_pj_bit energy_tx_pj_bit energy_rx_pj_bit energy_dqs_pj_bit eye_centre_ps sample_instant_ps
cpu_s cpu_s_per_bit, and the codes and delays that set them. Exits non-zero when a simulation
fails or its output is missing. Raw waveforms stay in the run folder.

    python3 benches/lane.py --corner tt
    python3 benches/lane.py --corner tt --beh all
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ambl import corners, drvcodes, eye, lanecheck, prbs, spice, txclk  # noqa: E402

UI_PS = 78.125
T6_PS = 2 * UI_PS                  # 6.4 GHz period
T800_PS = 16 * UI_PS
EDGE_PS = 15.0                     # bench edges, 0-100 %
RSRC_OHM = 50.0                    # bench source impedance (aggressors, DQS a side)
NSEG = 64
NCODE = 128
T0_PS = 625.0                      # clk800 edge that captures word 0 (txclk: word 0 from t = 0)

LEAVES = ("ser2", "ser_mux2", "clk_buf", "boost_dly", "predrv", "drv_seg", "dqs_rx", "dly_cell",
          "spine_drv", "strb_buf", "sampler", "vref_dac", "dff", "dffr")
PARENTS = ("ser8", "drv", "dly_line", "strobe_path", "div8", "demux8", "slice")
CHANNEL_FILES = ("spice/chan/interposer.sp", "spice/chan/channel.sp")

# bench settings (not design values): the driver's boost while training does not exist yet
BOOST_SEGMENTS = 3                 # ambl.budget's default boost strength (architecture, "Model")
BOOST_DELAY = (0, 0)               # bdly_0, bdly_1: one unit
N_WORDS = 20                       # PRBS7 words sent: 320 bits
TX_WORDS = (0x0000, 0xFFFF)        # transmit run: a settled low, a settled high, then PRBS7
TX_PRBS_WORDS = 3
PRBS9_SEEDS = (0x1FF, 0x0A5)       # aggressors A and B
TMAX_PS = 1.0                      # largest time step of the transient (known-here: 1 ps or less)
# strobe codes measured by the short strobe run (every eighth and the last); the codes between
# are interpolated linearly: the line's step is 1.1 to 1.8 ps at tt (benches/blocks/dly.py), so
# the interpolation moves the chosen edge by well under a step; the full 128-code scan is the
# dly bench's (DR10), not the lane's
STROBE_SCAN_CODES = tuple(range(0, 128, 8)) + (127,)


class LaneError(RuntimeError):
    """A lane step that cannot give its figure."""


# ---------------------------------------------------------------------------------------------
# netlist

def leaf_path(leaf, beh, overrides=None):
    if overrides and leaf in overrides:
        return pathlib.Path(overrides[leaf])
    if leaf in beh:
        return ROOT / "spice" / "beh" / f"{leaf}.sp"
    if leaf == "ser2":
        return ROOT / "spice" / "gen" / "ser2.sp"
    return ROOT / "spice" / "cells" / f"{leaf}.sp"


def defined_subckts(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def build_netlist(wd, beh, signoff, overrides=None):
    """The leaf cells for this run, written to wd/cells.sp; returns (path, text, sources)."""
    parts, sources = [], {}
    if signoff:
        text = spice.cells_netlist()
        parts.append(text)
        have = defined_subckts(text)
        for leaf in LEAVES:
            sources[leaf] = "$SIGNOFF_NETLIST"
            if leaf not in have:
                p = leaf_path(leaf, ())
                if not p.exists():
                    raise LaneError(f"leaf {leaf} is not in $SIGNOFF_NETLIST and {p} is missing")
                parts.append(p.read_text())
                sources[leaf] = str(p.relative_to(ROOT))
    else:
        for leaf in LEAVES:
            p = leaf_path(leaf, beh, overrides)
            if not p.exists():
                hint = "" if leaf in beh else f" (take the behavioural one with --beh {leaf})"
                raise LaneError(f"leaf {leaf}: {p} is missing{hint}")
            parts.append(p.read_text())
            sources[leaf] = str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)
    text = "\n".join(parts)
    have = defined_subckts(text)
    kit = sorted({c for c in re.findall(r"\b(\w+_ASAP7_75t_L)\b", text) if c.lower() not in have})
    if kit:
        # the synthesised ser2 instantiates kit cells: copied at run time (ambl/txclk.py)
        text = txclk.kit_include(wd, kit) + "\n" + text
    path = pathlib.Path(wd) / "cells.sp"
    path.write_text("* leaf cells of this lane run, written by benches/lane.py\n" + text + "\n")
    return path, text, sources


def parent_lines(overrides):
    lines = []
    for name in PARENTS:
        p = pathlib.Path(overrides.get(name, ROOT / "spice" / "parents" / f"{name}.sp"))
        if not p.exists():
            raise LaneError(f"parent {name}: {p} is missing")
        lines.append(f".include {p}")
    for rel in CHANNEL_FILES:
        if (ROOT / rel).exists():
            lines.append(f".include {ROOT / rel}")
            break
    else:
        raise LaneError(f"channel: none of {', '.join(CHANNEL_FILES)} exists")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------------------------
# bench sources

def pwl_bits(name, node, bits, t_first_ps, vhi="{vdd}", ref="0"):
    """PWL of bits, bit j from t_first + j UI, 15 ps edges centred on the boundaries."""
    pts, level = [(0.0, bits[0])], bits[0]
    for j, b in enumerate(bits):
        t = t_first_ps + j * UI_PS
        if b != level and t - EDGE_PS / 2 > pts[-1][0]:
            pts.append((t - EDGE_PS / 2, level))
            pts.append((t + EDGE_PS / 2, b))
            level = b
    body = " ".join(f"{t:.3f}p {vhi if b else 0}" for t, b in pts)
    return f"{name} {node} {ref} PWL({body})"


def static(name, node, high, supply="{vdd}"):
    return f"{name} {node} 0 {supply if high else 0}"


def slice_instance():
    ports = [f"d16_{k}" for k in range(16)] + ["clk800", "clk1600", "ck1g6", "ck3g2", "ck6g4"]
    ports += [f"pu_en_{k}" for k in range(NSEG)] + [f"pd_en_{k}" for k in range(NSEG)]
    ports += [f"bst_en_{k}" for k in range(NSEG)] + ["bdly_0", "bdly_1", "pad", "dq", "spine"]
    ports += [f"vref_code_{k}" for k in range(6)] + ["rn", "rck"]
    ports += [f"rx_{k}" for k in range(16)] + ["vdd_tx", "vdd_rx", "0"]
    return "Xs " + " ".join(ports) + " slice"


def code_th_levels(code):
    """code_th_0..code_th_126: thermometer, code c sets the first c high."""
    try:
        from ambl import strobe
        bits = list(strobe.code_bits(code))
    except ImportError:
        bits = [1 if k < code else 0 for k in range(NCODE - 1)]
    if len(bits) != NCODE - 1:
        raise LaneError(f"strobe.code_bits({code}) gave {len(bits)} levels, expected {NCODE - 1}")
    return bits


def deck_text(title, header, cells_path, parents, words, codes, agg, tstop_ps, saves,
              dqs_on=True, rn_release_ps=None, outfile="lane.dat"):
    """The lane deck (also the transmit run's, with other words and a quiet strobe or aggressors)."""
    L = [f"* {title}", header.rstrip(), f".include {cells_path}", parents.rstrip()]
    L += ["Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vdqs vdd_dqs 0 {vdd}"]
    L += ["* bench clocks and words (ambl/txclk.py phases)"]
    L += txclk.clock_sources(T0_PS)
    L += txclk.word_sources(words, T0_PS)
    L += ["* driver codes: thermometer enables, boost, boost delay"]
    for k in range(NSEG):
        L.append(static(f"Vpu{k}", f"pu_en_{k}", k < codes["n_pu"]))
        L.append(static(f"Vpd{k}", f"pd_en_{k}", k < codes["n_pd"]))
        L.append(static(f"Vbs{k}", f"bst_en_{k}", k < codes["bst"]))
    L.append(static("Vbd0", "bdly_0", codes["bdly"][0]))
    L.append(static("Vbd1", "bdly_1", codes["bdly"][1]))
    L += ["* vref code"]
    for k in range(6):
        L.append(static(f"Vvc{k}", f"vref_code_{k}", (codes["vref"] >> k) & 1))
    L += ["* strobe delay code (thermometer, vdd_dqs levels)"]
    for k, b in enumerate(code_th_levels(codes["dly"])):
        L.append(static(f"Vct{k}", f"code_th_{k}", b))
    rn = rn_release_ps if rn_release_ps is not None else T0_PS
    L += [f"Vrn rn 0 PWL(0 0 {rn:.3f}p 0 {rn + EDGE_PS:.3f}p {{vdd}})"]
    L += ["* strobe: bench differential source, 50 ohm a side, through chan_dqs into strobe_path"]
    if dqs_on:
        tr = codes["dqs_rise_ps"]
        while tr - EDGE_PS / 2 > T6_PS:
            tr -= T6_PS
        while tr - EDGE_PS / 2 < 0:
            tr += T6_PS
        td = tr - EDGE_PS / 2
        pw = T6_PS / 2 - EDGE_PS
        L.append(f"Vdqsp dqsp_s 0 PULSE(0 {{vdd}} {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T6_PS:.3f}p)")
        L.append(f"Vdqsn dqsn_s 0 PULSE({{vdd}} 0 {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T6_PS:.3f}p)")
    else:
        L.append("Vdqsp dqsp_s 0 {vdd}")
        L.append("Vdqsn dqsn_s 0 0")
    L.append(f"Rdqsp dqsp_s dqsp {RSRC_OHM:g}")
    L.append(f"Rdqsn dqsn_s dqsn {RSRC_OHM:g}")
    L.append("Xchs dqsp dqsn dqs_rp dqs_rn chan_dqs")
    L.append("Xstb dqs_rp dqs_rn " + " ".join(f"code_th_{k}" for k in range(NCODE - 1))
             + " spine vdd_dqs 0 strobe_path")
    L += ["* aggressors: bench SST sources, 50 ohm, rail swing, 15 ps edges"]
    L += agg
    L.append(f"Raa agg_a_s agg_a {RSRC_OHM:g}")
    L.append(f"Rab agg_b_s agg_b {RSRC_OHM:g}")
    L.append("Xch pad dq agg_a agg_b chan_dq")
    L.append("* the slice")
    L.append(slice_instance())
    # start: no operating point (the evaluating sampler on ck_o is a regenerative latch at t = 0,
    # and the strobe path's operating point needs stepping: Newton failed on the whole slice),
    # so every node starts at 0 V but vref, at its code's level (its decap settles slowest);
    # the slice runs for t0 + 0.7 ns before the first sent bit reaches the receiver
    vref_v = (0.25 + codes["vref"] / 128) * float(codes["vdd"])
    L.append(f".ic v(xs.vref)={vref_v:.6f}")
    L.append(f".tran 0.1p {tstop_ps:.1f}p 0 {TMAX_PS}p uic")
    L.append(".save " + " ".join(saves))
    L += [".control", "run", f"wrdata {outfile} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------
# measurement helpers

def col(data, names, name):
    return data[names.index(name)]


DECK_LIMIT_S = 4 * 3600            # the whole transistor deck costs about 1.5 to 2.5 CPU hours

def run_deck(deck, wd, name, outfile, saves):
    spice.run(deck, wd, outputs=[outfile], name=name, timeout_s=DECK_LIMIT_S)
    t, cols = spice.read_wrdata(pathlib.Path(wd) / outfile)
    if len(cols) != len(saves):
        raise LaneError(f"{name}: {len(cols)} columns in {outfile}, expected {len(saves)}")
    return t * 1e12, cols


def rising(t_ps, v, vth):
    return lanecheck.rising_edges(t_ps, v, vth)


# ---------------------------------------------------------------------------------------------

def parse_args(argv):
    all_c = list(corners.corners())
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help=f"one of {', '.join(all_c)} (by hand; signoff gives the header)")
    ap.add_argument("--beh", default="", help="leaves taken from spice/beh/: BLOCK[,BLOCK] or all")
    ap.add_argument("--words", type=int, default=N_WORDS, help="PRBS7 words sent (16 bits each)")
    ap.add_argument("--tmax-ps", type=float, default=TMAX_PS,
                    help=f"largest time step of the lane deck and transmit run (default {TMAX_PS} ps)")
    ap.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR or /tmp/ambl/lane/<corner>)")
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                    help="ngspice runs at once for the block runs (default 2)")
    ap.add_argument("--parent", action="append", default=[], metavar="NAME=PATH",
                    help="take a parent from PATH (integration before it lands in spice/parents)")
    ap.add_argument("--leaf", action="append", default=[], metavar="NAME=PATH",
                    help="take a leaf from PATH (integration before it lands in the repository)")
    args = ap.parse_args(argv)
    signoff = bool(os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"))
    if args.corner is None:
        if not signoff:
            ap.error("--corner is needed outside signoff")
        m = re.search(r"^\*\s*corner\s+(\S+)", spice.header_text(), re.M)
        args.corner = os.environ.get("SIGNOFF_CORNER") or (m.group(1) if m else None)
        if args.corner is None:
            raise LaneError("no corner name in $SIGNOFF_HEADER or $SIGNOFF_CORNER")
    if args.corner not in all_c:
        ap.error(f"unknown corner '{args.corner}': the corners are {', '.join(all_c)}")
    if args.beh.strip() == "all":
        beh = set(LEAVES)
    else:
        beh = {b.strip() for b in args.beh.split(",") if b.strip()}
        bad = sorted(beh - set(LEAVES))
        if bad:
            ap.error(f"unknown leaf {bad}: the leaves are {', '.join(LEAVES)}")
    if signoff and beh:
        ap.error("--beh is for runs by hand; signoff runs the transistor cells")
    args.beh_set, args.signoff = beh, signoff
    args.parents = dict(p.split("=", 1) for p in args.parent)
    args.leaves = dict(p.split("=", 1) for p in args.leaf)
    for name in list(args.parents) + list(args.leaves):
        if name not in PARENTS + LEAVES:
            ap.error(f"unknown block {name}")
    return args


def main(argv=None):
    args = parse_args(argv)
    global TMAX_PS
    TMAX_PS = args.tmax_ps
    corner = args.corner
    vdd = corners.corner(corner)["vdd"]
    if args.workdir:
        wd = pathlib.Path(args.workdir)
    elif os.environ.get("SIGNOFF_DIR"):
        wd = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        suffix = ""
        if args.beh_set:
            suffix = "-beh-" + ("all" if args.beh_set == set(LEAVES) else "-".join(sorted(args.beh_set)))
        wd = pathlib.Path("/tmp/ambl/lane") / f"{corner}{suffix}"
    wd.mkdir(parents=True, exist_ok=True)
    header = spice.header_text() if args.signoff else spice.header_text(corner)
    cells_path, cells_text, sources = build_netlist(wd, args.beh_set, args.signoff, args.leaves)
    if not args.signoff:
        # the block helpers (drvcodes, strobe) take the same leaves as this run
        os.environ["SIGNOFF_NETLIST"] = str(cells_path)
    parents = parent_lines(args.parents)
    for leaf in LEAVES:
        print(f"* leaf {leaf}: {sources[leaf]}")

    # 1, 2, 3: strobe delays at this corner, alongside the driver counts and then the short
    # transmit run (which needs the counts, not the strobe delays): two runs at a time
    def tx_chain():
        n_pu, n_pd = driver_codes(corner, wd / "drvcodes", vdd)
        codes = {"n_pu": n_pu, "n_pd": n_pd, "bst": BOOST_SEGMENTS, "bdly": BOOST_DELAY,
                 "vdd": vdd}
        return codes, transmit_run(wd / "txrun", header, cells_path, parents, codes, vdd)

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        f_stb = pool.submit(strobe_delays, corner, wd / "strobe", cells_text, args.beh_set)
        f_tx = pool.submit(tx_chain)
        dly_e = f_stb.result()
        codes, tx = f_tx.result()
    print(f"n_pu = {codes['n_pu']}")
    print(f"n_pd = {codes['n_pd']}")
    for k in ("t_data_even_ps", "v_high", "v_low", "t_launch_ps", "agg_delay_ps", "t_cke_ref_ps"):
        print(f"tx_{k} = {tx[k]:.4f}")

    # 4: codes
    codes["vref"] = vref_code(tx["v_high"], tx["v_low"], vdd)
    codes["dly"], codes["dqs_rise_ps"], miss = delay_code(tx, dly_e)
    print(f"vref_code = {codes['vref']}")
    print(f"dly_code = {codes['dly']}")
    print(f"dqs_rise_ps = {codes['dqs_rise_ps']:.3f}")
    print(f"dly_code_miss_ps = {miss:.3f}")

    # 5: the whole deck
    res = lane_run(wd / "lane", header, cells_path, parents, codes, tx, vdd, args.words)
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    if res["errors"] != 0 or res["bits_compared"] < 254:
        print(f"* lane fails at {corner}: {res['errors']} errors in {res['bits_compared']} bits",
              file=sys.stderr)
    return 0


def driver_codes(corner, wd, vdd):
    """(n_pu, n_pd) for 50 ohm at the corner, from ambl.drvcodes.codes_for_50ohm.

    A count outside 4..60 (DR7: at least 4 codes of margin at both ends) stops the lane: a
    pull-up or pull-down count of 0 or 64 is a driver that cannot be set (doc/notes/lane.md).
    """
    n_pu, n_pd = drvcodes.codes_for_50ohm(corner, wd)
    for half, n in (("pu", n_pu), ("pd", n_pd)):
        if not 4 <= n <= NSEG - 4:
            raise LaneError(f"driver count {half} = {n} for 50 ohm is outside 4..60 (DR7)")
    return n_pu, n_pd


STROBE_LEAVES = ("dqs_rx", "dly_cell", "spine_drv", "strb_buf")


def strobe_delays(corner, wd, cells_text, beh=()):
    """Delay (ps) from the bench DQS rising edge to ck_e rising, for codes 0..127, less a constant.

    ambl.strobe.strobe_delays gives the strobe path's delay of every code (dqs_rx pins to ck_e,
    through this slice's branch and strb_buf); only its shape is used here (d(code) - d(0)): the
    transmit run measures the absolute delay at code 0 through the lane's own DQS source and pair.
    With any behavioural strobe leaf the same deck and reader (ambl.strobe.deck, read_run) are
    run without the strobe bench's initial conditions, which name transistor-internal nodes: the
    behavioural path starts from its operating point instead, and n_per follows the strobe
    bench's rule (ambl.strobe.n_per_for) from a code-127 run of the same kind.
    """
    from ambl import strobe
    if not set(beh) & set(STROBE_LEAVES):
        part = strobe.scan(corner, wd, codes=STROBE_SCAN_CODES, netlist_text=cells_text)
        measured = np.asarray(part["ck_e_ps"], dtype=float)
        if not np.all(np.diff(measured) > 0):
            raise LaneError(f"strobe delays at codes {STROBE_SCAN_CODES} are not increasing")
        out = {"rise_ps": np.interp(np.arange(NCODE), STROBE_SCAN_CODES, measured)}
        print(f"strobe_codes_measured = {len(STROBE_SCAN_CODES)}")
    else:
        def scan(codes, n_per, name):
            text, t_sw, _ = strobe.deck(corner, codes, n_per, netlist_text=cells_text,
                                        outfile=f"{name}.dat")
            text = re.sub(r"^\.ic .*\n(\+.*\n)*", "", text, flags=re.M)
            text = re.sub(r"^(\.tran .*) uic$", r"\1", text, flags=re.M)
            spice.run(text, wd, outputs=[f"{name}.dat"], name=name)
            return strobe.read_run(pathlib.Path(wd) / f"{name}.dat", corner, codes, t_sw, n_per)
        first = scan([NCODE - 1], 8, "nper")
        need = (strobe.T_PS / 8 + strobe.RAMP_PS + strobe.SETTLE_PERIODS * strobe.T_PS
                + strobe.T_PS / 2 + first["exit_fall_ps"][0] + 25.0)
        out = scan(list(range(NCODE)), int(np.ceil(need / strobe.T_PS)), "dly")
        out["rise_ps"] = out["ck_e_ps"]
    d = np.asarray(out["rise_ps"], dtype=float)
    if d.shape != (NCODE,):
        raise LaneError(f"strobe_delays gave {d.shape} delays, expected {NCODE}")
    if not np.all(np.isfinite(d)):
        raise LaneError("strobe_delays gave a non-finite delay")
    print(f"strobe_step_mean_max_ps = {np.max(np.diff(d)):.3f}")
    print(f"strobe_range_ps = {d[-1] - d[0]:.3f}")
    return d - d[0]


def transmit_run(wd, header, cells_path, parents, codes, vdd):
    """Short run: absolute data and strobe timing at the sampler input, levels, launch (DR3)."""
    words = list(TX_WORDS) + list(prbs.prbs7_words(TX_PRBS_WORDS, seed=0x55))
    c = dict(codes, vref=32, dly=0, dqs_rise_ps=txclk.t6_ps(0, T0_PS))
    n = len(words)
    t_agg = txclk.t6_ps(n, T0_PS) + 400.0      # aggressor test step, after the victim's bits
    tstop = t_agg + 250.0
    agg = [f"Vaa agg_a_s 0 PWL(0 0 {t_agg - EDGE_PS / 2:.3f}p 0 {t_agg + EDGE_PS / 2:.3f}p {{vdd}})",
           "Vab agg_b_s 0 0"]
    saves = ["v(dq)", "v(pad)", "v(agg_a)", "v(xs.ck_e)", "v(ck6g4)"]
    deck = deck_text("AMBL lane: transmit run (DR3)", header, cells_path, parents, words, c, agg,
                     tstop, saves, dqs_on=True, outfile="tx.dat")
    t, cols = run_deck(deck, wd, "txrun", "tx.dat", saves)
    dq, pad, agga, cke, ck6 = cols
    # the settled levels at the end of the 16 zeros and of the 16 ones
    t6w = [txclk.t6_ps(k, T0_PS) for k in range(n)]
    t_bit0 = [txclk.bit_time_ps(k, 0, "tt", T0_PS) for k in range(n)]
    # arrival of word 1's rising edge (bit 0 of 0xFFFF, an even bit) at the pad and at dq
    t_launch_guess = t_bit0[1]
    pad_mid = 0.25 * vdd                          # half of the incident step into the open line
    tl = rising(t, pad, pad_mid)
    tl = tl[(tl > t_launch_guess - 150) & (tl < t_launch_guess + 200)]
    if len(tl) == 0:
        raise LaneError("transmit run: no launch edge at the pad")
    t_launch = tl[0]
    i_lo = (t > t_launch - 60) & (t < t_launch - 20)
    v_low = float(np.mean(dq[i_lo]))
    t_hi_end = t_launch + 16 * UI_PS
    i_hi = (t > t_hi_end - 60) & (t < t_hi_end - 20)
    v_high = float(np.mean(dq[i_hi]))
    if not v_high - v_low > 0.1 * vdd:
        raise LaneError(f"transmit run: no data at dq (high {v_high:.3f} V, low {v_low:.3f} V)")
    vmid = 0.5 * (v_high + v_low)
    te = rising(t, dq, vmid)
    te = te[(te > t_launch) & (te < t_launch + 250)]
    if len(te) == 0:
        raise LaneError("transmit run: the even edge never reaches dq")
    t_even_edge = te[0]
    # the crossing phase of the PRBS words at dq, modulo the UI, then its even parity
    t_lo, t_hi = t6w[2] + 200, t6w[n - 1] + 16 * UI_PS + 50
    phase = eye.bit_phase_ps(t, dq, vmid, UI_PS, t_lo, t_hi)
    k = np.round((t_even_edge - phase) / UI_PS)
    t_even = phase + k * UI_PS                      # an even bit starts here at dq
    # aggressor: source step (50 %) to its pad crossing a quarter of the rail
    ta = rising(t, agga, pad_mid)
    ta = ta[ta > t_agg - 50]
    if len(ta) == 0:
        raise LaneError("transmit run: the aggressor step never reaches its pad")
    # ck_e at code 0 with the bench DQS rising at the ck6g4 phase
    tc = rising(t, cke, vdd / 2)
    tc = tc[(tc > t6w[1]) & (tc < t_agg)]
    if len(tc) < 4:
        raise LaneError("transmit run: ck_e does not toggle (strobe path or strb_buf)")
    t6 = rising(t, ck6, vdd / 2)
    ref6 = eye.circular_mean_ps(t6, T6_PS)
    return {
        "t_data_even_ps": float(t_even),
        "v_high": v_high, "v_low": v_low,
        "t_launch_ps": float(t_launch),
        "agg_delay_ps": float(ta[0] - t_agg),
        "t_cke_ref_ps": float(eye.circular_mean_ps(tc, T6_PS)),
        "dqs_ref_ps": float(txclk.t6_ps(0, T0_PS) % T6_PS),
        "ck6g4_phase_ps": ref6,
    }


def vref_code(v_high, v_low, vdd):
    """Code nearest (high + low)/2 with vref = (0.25 + code/128) vdd, 0..63."""
    code = int(round((0.5 * (v_high + v_low) / vdd - 0.25) * 128))
    if not 0 <= code <= 63:
        raise LaneError(f"vref for levels {v_low:.3f}..{v_high:.3f} V is outside the DAC")
    return code


def delay_code(tx, dly_e):
    """The code and DQS phase that put ck_e's rising edge at the even bits' eye centre.

    ck_e(code) = t_cke_ref + dly_e[code] (+ UI with the DQS source inverted); target: the even
    bits' eye centre t_data_even + UI/2, modulo the 6.4 GHz period. The DQS source runs at the
    ck6g4 phase (as in the block runs); when no code reaches the target at that phase, it is
    inverted (half a strobe period, the same edge for the odd bits' centre plus one UI).
    Returns (code, dqs rising time, miss in ps).
    """
    target = tx["t_data_even_ps"] + UI_PS / 2
    best = None
    for flip in (0, 1):
        ce = tx["t_cke_ref_ps"] + flip * UI_PS + dly_e
        miss = np.array([abs(eye.wrap_ps(x - target, T6_PS)) for x in ce])
        c = int(np.argmin(miss))
        key = (miss[c] > 2.0, flip, miss[c])        # prefer the ck6g4 phase when it reaches
        if best is None or key < best[0]:
            best = (key, c, flip, float(miss[c]))
    _, c, flip, miss = best
    return c, tx["dqs_ref_ps"] + flip * UI_PS, miss


def lane_run(wd, header, cells_path, parents, codes, tx, vdd, n_words):
    sent_words = prbs.prbs7_words(n_words)
    sent_bits = prbs.bits_from_words(sent_words)
    t_last = txclk.t6_ps(n_words - 1, T0_PS) + 16 * UI_PS
    tstop = t_last + 2600.0
    # aggressors: PRBS9, edges at the victim's launch phase less their own pad delay
    t_first = (tx["t_launch_ps"] - tx["agg_delay_ps"]) % UI_PS + UI_PS
    n_agg = int((tstop - t_first) / UI_PS) + 2
    agg = [pwl_bits("Vaa", "agg_a_s", list(prbs.prbs9_bits(n_agg, PRBS9_SEEDS[0])), t_first),
           pwl_bits("Vab", "agg_b_s", list(prbs.prbs9_bits(n_agg, PRBS9_SEEDS[1])), t_first)]
    saves = ["v(dq)", "v(xs.vref)", "v(xs.ck_e)", "v(xs.ck_o)", "v(rck)", "v(ck6g4)",
             "i(vtx)", "i(vrx)", "i(vdqs)"] + [f"v(rx_{k})" for k in range(16)]
    deck = deck_text(f"AMBL lane, {n_words} PRBS7 words", header, cells_path, parents,
                     sent_words, codes, agg, tstop, saves, outfile="lane.dat")
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t, cols = run_deck(deck, wd, "lane", "lane.dat", saves)
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    dq, vref_w, cke, cko, rck, ck6, itx, irx, idqs = cols[:9]
    rails = cols[9:]
    # words on rck: read half a word period after each rising edge
    edges = rising(t, rck, vdd / 2)
    reads = edges + T800_PS / 2
    reads = reads[reads < t[-1] - 1.0]
    if len(reads) < 4:
        raise LaneError(f"rck has {len(edges)} rising edges: the receiver's word clock is dead")
    recv_words = lanecheck.words_at_instants(t, rails, reads, vdd / 2)
    # where the load falls: rck's lag behind the ck_e edge before it (the odd demux shifts 1 UI
    # after that edge, so a lag under 1 UI loads the odd bits one UI older: slice.sp)
    te_all = rising(t, cke, vdd / 2)
    lag = [r - te_all[te_all <= r][-1] for r in edges if np.any(te_all <= r)]
    rck_lag = float(np.mean(lag[1:])) if len(lag) > 1 else float("nan")
    cmp = lanecheck.compare_words(sent_words, recv_words)
    # the eye at the sampler input, over the bits sent, folded at the UI: word n's bit k reaches
    # dq at txclk.bit_time_ps(n, k) + flight, flight from the transmit run (word 1, bit 0)
    vref = float(np.mean(vref_w[t > T0_PS]))
    flight = tx["t_data_even_ps"] - txclk.bit_time_ps(1, 0, "tt", T0_PS)
    t_lo = txclk.bit_time_ps(0, 0, "tt", T0_PS) + flight
    t_hi = txclk.bit_time_ps(n_words - 1, 16, "tt", T0_PS) + flight
    phase = eye.bit_phase_ps(t, dq, vref, UI_PS, t_lo, t_hi)
    starts, bits, agree = eye.label_bits(t, dq, vref, sent_bits, phase, UI_PS, t_lo, t_hi)
    p, top, bottom = eye.fold(t, dq, starts, bits, UI_PS)
    te = rising(t, cke, vdd / 2)
    to = rising(t, cko, vdd / 2)
    te, to = te[(te > t_lo) & (te < t_hi)], to[(to > t_lo) & (to < t_hi)]
    if len(te) < 4 or len(to) < 4:
        raise LaneError("ck_e or ck_o does not toggle in the lane run")
    ph_e = eye.circular_mean_ps(te - phase, UI_PS)
    ph_o = eye.circular_mean_ps(to - phase, UI_PS)
    h = min(eye.eye_at(p, top, bottom, ph_e, UI_PS), eye.eye_at(p, top, bottom, ph_o, UI_PS))
    width, centre = eye.open_run(p, top, bottom, vref, UI_PS)
    ref6 = eye.circular_mean_ps(rising(t, ck6, vdd / 2), T6_PS)
    sample_instant = (eye.circular_mean_ps(te, T6_PS) - ref6) % T6_PS
    if np.isfinite(centre):
        eye_centre = sample_instant + eye.wrap_ps(centre - ph_e, UI_PS)
    else:
        eye_centre = float("nan")
    # energy by supply over whole words in the steady part (DR11)
    w0 = txclk.t6_ps(2, T0_PS)
    w1 = w0 + (n_words - 3) * T800_PS
    m = (t >= w0) & (t <= w1)
    nb = (w1 - w0) / UI_PS

    def e_pj(i):
        return float(-np.trapezoid(i[m], t[m]) * 1e-12 * vdd / nb * 1e12)
    e_tx, e_rx, e_dqs = e_pj(itx), e_pj(irx), e_pj(idqs)
    return {
        "bits_sent": cmp["bits_sent"],
        "bits_compared": cmp["bits_compared"],
        "errors": cmp["errors"],
        "word_shift_bits": cmp["word_shift_bits"],
        "latency_words": cmp["latency_words"],
        "eye_height_mv": 1e3 * h,
        "eye_width_ui": width / UI_PS,
        "eye_label_agreement": agree,
        "vref_v": vref,
        "energy_pj_bit": e_tx + e_rx + e_dqs / 16,
        "energy_tx_pj_bit": e_tx,
        "energy_rx_pj_bit": e_rx,
        "energy_dqs_pj_bit": e_dqs,
        "eye_centre_ps": float(eye_centre),
        "sample_instant_ps": float(sample_instant),
        "sample_odd_minus_even_ps": float(eye.wrap_ps(ph_o - ph_e, UI_PS)),
        "rck_lag_ps": rck_lag,
        "cpu_s": float(cpu),
        "cpu_s_per_bit": float(cpu / cmp["bits_sent"]),
    }


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SimError, lanecheck.CompareError, ValueError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
