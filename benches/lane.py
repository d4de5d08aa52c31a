#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# lane.py    PRBS7 through the slice and the interposer
# ---------------------------------------------------------------------------------------------
"""lane: PRBS7 through the whole slice and the interposer, compared with what was sent.

One command bench (architecture, "Benches"). Under signoff it reads the corner from
$SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; by hand it takes
--corner and --beh (leaves taken from spice/beh/) and works in /tmp/ambl/lane/<corner>.

Every run that holds the driver takes the collapsed driver of the lane's codes
(ambl.drvgroups.write_collapsed, written into the run folder). The codes come from block runs
at the corner (DR3): the driver counts (ambl.drvcodes), the strobe delays (ambl.strobe), the
transmit path (slice_tx, chan_dq, two samplers' inputs at dq) and the strobe path (bench DQS,
chan_dqs, strobe_path, slice_rx as strb_buf's load). The corner's whole deck then sends
PRBS7 words and the words read on rck are compared with them (DR4).

    python3 benches/lane.py --corner tt
    python3 benches/lane.py --corner tt --solver-trial
    python3 benches/lane.py --corner ss --blocks-only
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ambl import corners, drvcodes, drvgroups, eye, lanecheck, prbs, spice, txclk  # noqa: E402

UI_PS = 78.125
T6_PS = 2 * UI_PS
T800_PS = 16 * UI_PS
EDGE_PS = txclk.EDGE_PS
RSRC_OHM = txclk.RSRC_OHM
NSEG = 64
NCODE = 128
T0_PS = 625.0                      # clk800 edge that captures word 0

LEAVES = ("ser2", "ser_mux2", "clk_buf", "boost_dly", "predrv", "drv_seg", "dqs_rx", "dly_cell",
          "spine_drv", "strb_buf", "sampler", "vref_dac", "dff", "dffr", "zq_gate", "zq_mid",
          "zq_sel", "zq_ckgate")
PARENTS = ("ser8", "drv", "zq_replica", "dly_line", "strobe_path", "div8", "demux8", "slice")
CHANNEL_FILES = ("spice/chan/interposer.sp", "spice/chan/channel.sp")

# Driver boost, held here until the model picks it (architecture, "Model")
BOOST_SEGMENTS = 3
BOOST_DELAY = (0, 0)               # bdly_0, bdly_1: one unit

# Words and pattern
N_WORDS = 17                       # 272 bits: 254 compared with the first word lost
MIN_BITS_COMPARED = 254
TX_WORDS = (0x0000, 0xFFFF)        # transmit run: a settled low, a settled high, then PRBS7
TX_PRBS_WORDS = 3
PRBS9_SEEDS = (0x1FF, 0x0A5)       # aggressors A and B
READ_AFTER_PS = T800_PS / 4        # rx read this long after each rck rise
TAIL_PS = 150.0                    # margin after the last word's read

# Solver and step of the lane deck and the transmit and strobe runs
TMAX_PS = 2.0                      # solver trial at tt: decisions equal, dq within 5.5 mV of 1 ps
SOLVER = "default"                 # KLU took 1.7 times the CPU time in the trial
DECK_LIMIT_S = 3 * 3600            # time-out: three times the deck's CPU budget

# Strobe run: edges read after the path has settled
STROBE_RUN_PS = 3500.0
STROBE_READ_FROM_PS = 2000.0
STROBE_SPREAD_LIMIT_PS = 5.0

# Solver trial: the first part of the deck. It compares the cases with one another, so it takes
# fixed codes and timing (the driver counts and levels at tt, vref and strobe codes of a first
# run) and makes no block run.
TRIAL_PS = 2000.0
TRIAL_CASES = (("default", 1.0), ("klu", 1.0), ("default", 2.0), ("klu", 2.0))
TRIAL_CODES = {"n_pu": 43, "n_pd": 42, "vref": 32, "dly": 0}
TRIAL_TX = {"t_launch_ps": 1330.0, "agg_delay_ps": 30.0, "t_data_even_ps": 1450.0}

# Strobe codes measured by the lane's strobe scan. The codes between are interpolated linearly:
# on the dly bench's 128-code scans (benches/blocks/dly.py) that is off by at most 0.40 ps at tt
# and 0.96 ps at ss, against a mean step of 1.38 and 2.29 ps. The full scan is the dly bench's
# (DR10), not the lane's. The scan leaves strb_buf's load off, which costs four times the path,
# because only the shape d(code) - d(0) is used. The strobe run measures code 0 with the load.
STROBE_SCAN_CODES = (0, 32, 64, 96, 127)


class LaneError(RuntimeError):
    """A lane step that cannot give its figure."""


def child_cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def own_cpu_s():
    r = resource.getrusage(resource.RUSAGE_SELF)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------------------------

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


def collapsed_driver(wd, codes, overrides):
    """The drv of the lane's codes, one drv_seg and one predrv a group of equal segments."""
    parent = overrides.get("drv", drvcodes.PARENT)
    path = drvgroups.write_collapsed(pathlib.Path(wd) / "drv_collapsed.sp", codes["n_pu"],
                                     codes["n_pd"], codes["bst"], parent=parent)
    groups = drvgroups.groups(codes["n_pu"], codes["n_pd"], codes["bst"])
    # the calibration replica, off in mission mode, likewise
    replica = drvgroups.write_collapsed_replica(
        pathlib.Path(wd) / "zq_replica_collapsed.sp", codes["n_pu"], codes["n_pd"],
        parent=overrides.get("zq_replica", drvgroups.REPLICA))
    return dict(overrides, drv=str(path), zq_replica=str(replica)), len(groups)


# ---------------------------------------------------------------------------------------------
# bench sources
# ---------------------------------------------------------------------------------------------

def pwl_bits(name, node, bits, t_first_ps, vhi="{vdd}"):
    """PWL of bits behind RSRC_OHM, bit j from t_first + j UI, edges centred on the boundaries."""
    pts, level = [(0.0, bits[0])], bits[0]
    for j, b in enumerate(bits):
        t = t_first_ps + j * UI_PS
        if b != level and t - EDGE_PS / 2 > pts[-1][0]:
            pts.append((t - EDGE_PS / 2, level))
            pts.append((t + EDGE_PS / 2, b))
            level = b
    body = " ".join(f"{t:.3f}p {vhi if b else 0}" for t, b in pts)
    return [f"{name} {node}_s 0 PWL({body})", f"R{name[1:]} {node}_s {node} {RSRC_OHM:g}"]


def step_source(name, node, t_ps, rising=True):
    """One edge at t_ps behind RSRC_OHM."""
    a, b = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [f"{name} {node}_s 0 PWL(0 {a} {t_ps - EDGE_PS / 2:.3f}p {a} {t_ps + EDGE_PS / 2:.3f}p {b})",
            f"R{name[1:]} {node}_s {node} {RSRC_OHM:g}"]


def level_source(name, node, level):
    """A static level behind RSRC_OHM."""
    return [f"{name} {node}_s 0 {level}", f"R{name[1:]} {node}_s {node} {RSRC_OHM:g}"]


def static(name, node, high, supply="{vdd}"):
    return f"{name} {node} 0 {supply if high else 0}"


def ports(names):
    """Instance ports wrapped onto continuation lines."""
    out, line = [], ""
    for w in names:
        if line and len(line) + 1 + len(w) > 100:
            out.append(line)
            line = "+ " + w
        else:
            line = f"{line} {w}" if line else w
    return "\n".join(out + [line])


TX_PORTS = ([f"d16_{k}" for k in range(16)] + list(txclk.CLOCK_NODES)
            + [f"pu_en_{k}" for k in range(NSEG)] + [f"pd_en_{k}" for k in range(NSEG)]
            + [f"bst_en_{k}" for k in range(NSEG)] + ["bdly_0", "bdly_1", "pad"])
RX_PORTS = (["dq", "strb"] + [f"vref_code_{k}" for k in range(6)] + ["rn", "rck"]
            + [f"rx_{k}" for k in range(16)])


def code_th_levels(code):
    """code_th_0..code_th_126: thermometer, code c sets the first c high."""
    from ambl import strobe
    bits = list(strobe.code_bits(code))
    if len(bits) != NCODE - 1:
        raise LaneError(f"strobe.code_bits({code}) gave {len(bits)} levels, expected {NCODE - 1}")
    return bits


def transmit_sources(words, codes):
    L = ["* bench clocks and words behind the bench impedance (ambl/txclk.py phases)"]
    L += txclk.clock_sources(T0_PS, rsrc=RSRC_OHM)
    L += txclk.word_sources(words, T0_PS, rsrc=RSRC_OHM)
    L += ["* driver codes: static levels, DC sources"]
    for k in range(NSEG):
        L.append(static(f"Vpu{k}", f"pu_en_{k}", k < codes["n_pu"]))
        L.append(static(f"Vpd{k}", f"pd_en_{k}", k < codes["n_pd"]))
        L.append(static(f"Vbs{k}", f"bst_en_{k}", k < codes["bst"]))
    L.append(static("Vbd0", "bdly_0", codes["bdly"][0]))
    L.append(static("Vbd1", "bdly_1", codes["bdly"][1]))
    return L


def strobe_sources(codes):
    """Bench DQS pair behind RSRC_OHM a side, chan_dqs, strobe_path at a static code."""
    tr = codes["dqs_rise_ps"]
    L = ["* strobe: bench differential source into chan_dqs and strobe_path"]
    L += [f"Vdqsp dqsp_s 0 {txclk.pulse(tr, T6_PS, '0', '{vdd}')}",
          f"Vdqsn dqsn_s 0 {txclk.pulse(tr, T6_PS, '{vdd}', '0')}",
          f"Rdqsp dqsp_s dqsp {RSRC_OHM:g}", f"Rdqsn dqsn_s dqsn {RSRC_OHM:g}",
          "Xchs dqsp dqsn dqs_rp dqs_rn chan_dqs"]
    L += ["* strobe delay code: static levels on vdd_dqs, DC sources"]
    for k, b in enumerate(code_th_levels(codes["dly"])):
        L.append(static(f"Vct{k}", f"code_th_{k}", b))
    L.append(ports(["Xstb", "dqs_rp", "dqs_rn"] + [f"code_th_{k}" for k in range(NCODE - 1)]
                   + ["spine", "vdd_dqs", "0", "strobe_path"]))
    return L


def receive_codes(codes, rn_release_ps):
    L = ["* vref code: static levels, DC sources"]
    for k in range(6):
        L.append(static(f"Vvc{k}", f"vref_code_{k}", (codes["vref"] >> k) & 1))
    L += ["* reset of div8, released at the word clock's capture edge"]
    L += step_source("Vrn", "rn", rn_release_ps + EDGE_PS / 2)
    return L


def tran_lines(tstop_ps, saves, outfile, tmax_ps, solver, acct=False):
    L = []
    if solver == "klu":
        L.append(".option klu")
    if acct:
        L.append(".option acct")
    L.append(f".tran 0.1p {tstop_ps:.1f}p 0 {tmax_ps:g}p uic")
    L.append(".save " + " ".join(saves))
    # .option acct alone prints nothing when a .control block runs the analysis
    report = ["rusage all"] if acct else []
    L += [".control", "run"] + report + [f"wrdata {outfile} " + " ".join(saves), ".endc", ".end"]
    return L


def vref_volts(codes):
    return (lanecheck.VREF_BASE + codes["vref"] / lanecheck.VREF_DIV) * float(codes["vdd"])


def lane_deck(title, header, cells_path, parents, words, codes, agg, tstop_ps, saves,
              outfile="lane.dat", tmax_ps=None, solver=None, acct=False):
    """The whole slice: transmit path, interposer, strobe path and receiver."""
    L = [f"* {title}", header.rstrip(), f".include {cells_path}", parents.rstrip()]
    L += ["Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vdqs vdd_dqs 0 {vdd}"]
    L += transmit_sources(words, codes)
    L += receive_codes(codes, T0_PS)
    L += strobe_sources(codes)
    L += ["* aggressors: bench sources behind the bench impedance, rail swing"]
    L += agg
    L.append("Xch pad dq agg_a agg_b chan_dq")
    # The synchroniser flop is the logic's, so it sits on a bench supply that no energy counts.
    L += ["* calibration off: selects low, RZQ on the zq bump, cmp into the logic's first flop"]
    L += [static("Vcal", "cal_en", False), static("Vspd", "sel_pd", False),
          static("Vsmid", "sel_mid", False), "Xbzq zq zq_b chan_bump", "Rzq zq_b 0 50",
          "Vlog vdd_log 0 {vdd}", "Xsy cmp clk800 cmp_s cmp_sb vdd_log 0 dff"]
    L.append("* the slice")
    L.append(ports(["Xs"] + TX_PORTS + ["dq", "spine"] + RX_PORTS[2:]
                   + ["cal_en", "sel_pd", "sel_mid", "zq", "cmp", "vdd_tx", "vdd_rx", "0",
                      "slice"]))
    # No operating point: the evaluating sampler on ck_o is a regenerative latch at t = 0 and
    # Newton failed on the whole slice. Every node starts at 0 V but vref, at its code's level,
    # because its decap settles slowest.
    L.append(f".ic v(xs.vref)={vref_volts(codes):.6f}")
    L += tran_lines(tstop_ps, saves, outfile, tmax_ps or TMAX_PS, solver or SOLVER, acct)
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------------------------

def run_deck(deck, wd, name, outfile, saves, tstop_ps, timeout_s=DECK_LIMIT_S):
    """Run a deck; the output must hold every saved vector up to the stop time."""
    spice.run(deck, wd, outputs=[outfile], name=name, timeout_s=timeout_s)
    return lanecheck.read_transient(pathlib.Path(wd) / outfile, tstop_ps, len(saves))


def rising(t_ps, v, vth):
    return lanecheck.rising_edges(t_ps, v, vth)


# ---------------------------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------------------------

def parse_args(argv):
    all_c = list(corners.corners())
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help=f"one of {', '.join(all_c)} (by hand; signoff gives the header)")
    ap.add_argument("--beh", default="", help="leaves taken from spice/beh/: BLOCK[,BLOCK] or all")
    ap.add_argument("--words", type=int, default=N_WORDS, help="PRBS7 words sent (16 bits each)")
    ap.add_argument("--tmax-ps", type=float, default=TMAX_PS,
                    help=f"largest time step of the lane's runs (default {TMAX_PS} ps)")
    ap.add_argument("--solver", choices=("default", "klu"), default=SOLVER,
                    help=f"matrix solver of the lane's runs (default {SOLVER})")
    ap.add_argument("--solver-trial", action="store_true",
                    help=f"run the first {TRIAL_PS:g} ps of the deck with each solver and step, "
                         "at fixed codes, and compare them (no block run, no whole deck)")
    ap.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR or /tmp/ambl/lane/<corner>)")
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2),
                    help="ngspice runs at once for the block runs (default 2)")
    ap.add_argument("--blocks-only", action="store_true",
                    help="stop after the block runs and the codes (no whole deck)")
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
    if args.words * 16 < MIN_BITS_COMPARED + 16:
        ap.error(f"--words {args.words} cannot give {MIN_BITS_COMPARED} bits compared")
    args.beh_set, args.signoff = beh, signoff
    args.parents = dict(p.split("=", 1) for p in args.parent)
    args.leaves = dict(p.split("=", 1) for p in args.leaf)
    for name in list(args.parents) + list(args.leaves):
        if name not in PARENTS + LEAVES:
            ap.error(f"unknown block {name}")
    return args


def main(argv=None):
    args = parse_args(argv)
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
    for leaf in LEAVES:
        print(f"* leaf {leaf}: {sources[leaf]}")
    step = {"tmax_ps": args.tmax_ps, "solver": args.solver}
    print(f"boost_segments = {BOOST_SEGMENTS}")
    print(f"boost_delay = {BOOST_DELAY[0]}{BOOST_DELAY[1]}")
    print(f"rsrc_ohm = {RSRC_OHM:g}")
    print(f"tmax_ps = {args.tmax_ps:g}")
    print(f"solver = {args.solver}")

    if args.solver_trial:
        codes = dict(TRIAL_CODES, bst=BOOST_SEGMENTS, bdly=BOOST_DELAY, vdd=vdd)
        codes["dqs_rise_ps"] = txclk.t6_ps(0, T0_PS) % T6_PS
        over, _ = collapsed_driver(wd, codes, args.parents)
        solver_trial(wd / "trial", header, cells_path, parent_lines(over), codes, TRIAL_TX, vdd)
        print(f"cpu_s = {own_cpu_s() + child_cpu_s():.1f}")
        return 0

    # Block runs: the strobe scan beside the driver counts and then the transmit and strobe runs
    cpu = {}

    def block_chain():
        start = child_cpu_s()
        n_pu, n_pd = driver_codes(corner, wd / "drvcodes", vdd)
        cpu["drvcodes"] = child_cpu_s() - start
        codes = {"n_pu": n_pu, "n_pd": n_pd, "bst": BOOST_SEGMENTS, "bdly": BOOST_DELAY,
                 "vdd": vdd}
        over, n_groups = collapsed_driver(wd, codes, args.parents)
        parents = parent_lines(over)
        start = child_cpu_s()
        tx = transmit_run(wd / "txrun", header, cells_path, parents, codes, vdd, step)
        cpu["txrun"] = child_cpu_s() - start
        return codes, parents, n_groups, tx

    def strobe_scan():
        start = child_cpu_s()
        out = strobe_delays(corner, wd / "strobe", cells_text, args.beh_set)
        cpu["strobe_scan"] = child_cpu_s() - start
        return out

    blocks_start = child_cpu_s()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        f_stb = pool.submit(strobe_scan)
        f_tx = pool.submit(block_chain)
        dly_e = f_stb.result()
        codes, parents, n_groups, tx = f_tx.result()
    start = child_cpu_s()
    ck = strobe_run(wd / "stbrun", header, cells_path, parents, codes, vdd, step)
    cpu["stbrun"] = child_cpu_s() - start
    tx.update(ck)
    print(f"n_pu = {codes['n_pu']}")
    print(f"n_pd = {codes['n_pd']}")
    print(f"driver_groups = {n_groups}")
    for k in ("t_data_even_ps", "v_high", "v_low", "t_launch_ps", "agg_delay_ps", "t_cke_ref_ps",
              "cke_spread_ps"):
        print(f"tx_{k} = {tx[k]:.4f}")

    # Codes
    codes["vref"] = lanecheck.vref_code(tx["v_high"], tx["v_low"], vdd)
    codes["dly"], codes["dqs_rise_ps"], miss = lanecheck.delay_code(
        tx["t_data_even_ps"], tx["t_cke_ref_ps"], tx["dqs_ref_ps"], dly_e, UI_PS)
    print(f"vref_code = {codes['vref']}")
    print(f"dly_code = {codes['dly']}")
    print(f"dqs_rise_ps = {codes['dqs_rise_ps']:.3f}")
    print(f"dly_code_miss_ps = {miss:.3f}")

    # The children's CPU time is shared by the process, so a step's own figure holds only when
    # the block runs went one at a time (--jobs 1).
    if args.jobs == 1:
        for name in ("drvcodes", "strobe_scan", "txrun", "stbrun"):
            print(f"cpu_s_{name} = {cpu[name]:.1f}")
    print(f"cpu_s_blocks = {child_cpu_s() - blocks_start:.1f}")
    if args.blocks_only:
        print(f"cpu_s = {own_cpu_s() + child_cpu_s():.1f}")
        return 0

    # The whole deck
    res = lane_run(wd / "lane", header, cells_path, parents, codes, tx, vdd, args.words, step)
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"cpu_s = {own_cpu_s() + child_cpu_s():.1f}")
    if res["errors"] != 0 or res["bits_compared"] < MIN_BITS_COMPARED:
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

    ambl.strobe.scan_unloaded gives the strobe path's delay of STROBE_SCAN_CODES (dqs_rx pins to
    ck_e, through this slice's branch and strb_buf on its own wires); only its shape is used here
    (d(code) - d(0)): the strobe run measures the absolute delay at code 0 with strb_buf's whole
    load, through the lane's own DQS source and pair.
    With any behavioural strobe leaf the same deck and reader (ambl.strobe.deck, read_run) are
    run without the strobe bench's initial conditions, which name transistor-internal nodes: the
    behavioural path starts from its operating point instead, and n_per follows the strobe
    bench's rule (ambl.strobe.n_per_for) from a code-127 run of the same kind.
    """
    from ambl import strobe
    if not set(beh) & set(STROBE_LEAVES):
        part = strobe.scan_unloaded(corner, wd, STROBE_SCAN_CODES, netlist_text=cells_text)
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


def transmit_run(wd, header, cells_path, parents, codes, vdd, step):
    """Transmit path alone: data phase and levels at dq, launch, aggressor delay (DR3).

    slice_tx with the collapsed driver into chan_dq; at dq the two samplers' inputs, clocked
    by a bench 6.4 GHz pair against a static vref at mid-rail. The vref source sits behind the
    bench impedance too: straight on the samplers' inputs it stopped the run at 85 ps (timestep
    too small at its branch).
    """
    words = list(TX_WORDS) + list(prbs.prbs7_words(TX_PRBS_WORDS, seed=0x55))
    n = len(words)
    t_agg = txclk.t6_ps(n, T0_PS) + 400.0      # aggressor test step, after the victim's bits
    tstop = t_agg + 250.0
    saves = ["v(dq)", "v(pad)", "v(agg_a)"]
    t6w = [txclk.t6_ps(k, T0_PS) for k in range(n)]
    L = ["* AMBL lane: transmit run (DR3)", header.rstrip(), f".include {cells_path}",
         parents.rstrip(), "Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}"]
    L += transmit_sources(words, codes)
    L.append(ports(["Xtx"] + TX_PORTS + ["vdd_tx", "0", "slice_tx"]))
    L += ["* aggressor A steps after the victim's bits, B is quiet"]
    L += step_source("Vaa", "agg_a", t_agg)
    L += level_source("Vab", "agg_b", 0)
    L.append("Xch pad dq agg_a agg_b chan_dq")
    L += ["* the samplers' inputs at dq: bench clock pair, static vref"]
    pw = T6_PS / 2 - EDGE_PS
    td = t6w[0] % T6_PS
    L += [f"Vcke ck_e_s 0 PULSE(0 {{vdd}} {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T6_PS:.3f}p)",
          f"Vcko ck_o_s 0 PULSE({{vdd}} 0 {td:.3f}p {EDGE_PS:g}p {EDGE_PS:g}p {pw:.3f}p {T6_PS:.3f}p)",
          f"Rcke ck_e_s ck_e {RSRC_OHM:g}", f"Rcko ck_o_s ck_o {RSRC_OHM:g}",
          f"Vvref vref_s 0 {{vdd/2}}", f"Rvref vref_s vref {RSRC_OHM:g}",
          "Xse dq vref ck_e se seb vdd_rx 0 sampler",
          "Xso dq vref ck_o so sob vdd_rx 0 sampler"]
    L += tran_lines(tstop, saves, "tx.dat", step["tmax_ps"], step["solver"])
    t, (dq, pad, agga) = run_deck("\n".join(L) + "\n", wd, "txrun", "tx.dat", saves, tstop)

    # Launch: word 1's first bit (an even bit of 0xFFFF) at the pad
    t_launch_guess = txclk.bit_time_ps(1, 0, "tt", T0_PS)
    pad_mid = 0.25 * vdd                          # half of the incident step into the open line
    tl = rising(t, pad, pad_mid)
    tl = tl[(tl > t_launch_guess - 150) & (tl < t_launch_guess + 200)]
    if len(tl) == 0:
        raise LaneError("transmit run: no launch edge at the pad")
    t_launch = tl[0]

    # Levels at dq at the ends of the zeros and of the ones
    i_lo = (t > t_launch - 60) & (t < t_launch - 20)
    v_low = float(np.mean(dq[i_lo]))
    t_hi_end = t_launch + 16 * UI_PS
    i_hi = (t > t_hi_end - 60) & (t < t_hi_end - 20)
    v_high = float(np.mean(dq[i_hi]))
    if not v_high - v_low > 0.1 * vdd:
        raise LaneError(f"transmit run: no data at dq (high {v_high:.3f} V, low {v_low:.3f} V)")

    # Data phase: the PRBS crossings at dq modulo the UI, placed on an even bit
    vmid = 0.5 * (v_high + v_low)
    te = rising(t, dq, vmid)
    te = te[(te > t_launch) & (te < t_launch + 250)]
    if len(te) == 0:
        raise LaneError("transmit run: the even edge never reaches dq")
    t_lo, t_hi = t6w[2] + 200, t6w[n - 1] + 16 * UI_PS + 50
    phase = eye.bit_phase_ps(t, dq, vmid, UI_PS, t_lo, t_hi)
    k = np.round((te[0] - phase) / UI_PS)

    # Aggressor: source step (50 %) to its pad crossing a quarter of the rail
    ta = rising(t, agga, pad_mid)
    ta = ta[ta > t_agg - 50]
    if len(ta) == 0:
        raise LaneError("transmit run: the aggressor step never reaches its pad")
    return {
        "t_data_even_ps": float(phase + k * UI_PS),
        "v_high": v_high, "v_low": v_low,
        "t_launch_ps": float(t_launch),
        "agg_delay_ps": float(ta[0] - t_agg),
    }


def strobe_run(wd, header, cells_path, parents, codes, vdd, step):
    """Strobe path alone: ck_e at code 0 from the bench DQS edge at the ck6g4 phase (DR3).

    Bench DQS, chan_dqs and strobe_path into slice_rx, whose strb_buf sees its own load; dq is
    held at a static level, the vref code at mid-scale and the reset released as in the deck.
    """
    c = dict(codes, vref=32, dly=0, dqs_rise_ps=txclk.t6_ps(0, T0_PS))
    saves = ["v(ck_e)", "v(ck_o)"]
    L = ["* AMBL lane: strobe run (DR3)", header.rstrip(), f".include {cells_path}",
         parents.rstrip(), "Vrx vdd_rx 0 {vdd}", "Vdqs vdd_dqs 0 {vdd}"]
    L += strobe_sources(c)
    L += receive_codes(c, T0_PS)
    L += ["* dq at a static level above vref"]
    L += level_source("Vdq", "dq", "{0.75*vdd}")
    L.append(ports(["Xrx", "dq", "spine"] + RX_PORTS[2:]
                   + ["ck_e", "ck_o", "vref", "vdd_rx", "0", "slice_rx"]))
    L.append(f".ic v(vref)={vref_volts(c):.6f}")
    L += tran_lines(STROBE_RUN_PS, saves, "stb.dat", step["tmax_ps"], step["solver"])
    t, (cke, cko) = run_deck("\n".join(L) + "\n", wd, "stbrun", "stb.dat", saves, STROBE_RUN_PS)
    tc = rising(t, cke, vdd / 2)
    tc = tc[tc > STROBE_READ_FROM_PS]
    if len(tc) < 4:
        raise LaneError("strobe run: ck_e does not toggle (strobe path or strb_buf)")
    ref = eye.circular_mean_ps(tc, T6_PS)
    spread = max(abs(eye.wrap_ps(x - ref, T6_PS)) for x in tc)
    if spread > STROBE_SPREAD_LIMIT_PS:
        raise LaneError(f"strobe run: ck_e edges spread by {spread:.2f} ps: the path has not settled")
    return {
        "t_cke_ref_ps": float(ref),
        "cke_spread_ps": float(spread),
        "dqs_ref_ps": float(txclk.t6_ps(0, T0_PS) % T6_PS),
    }


def lane_saves():
    return (["v(dq)", "v(xs.vref)", "v(xs.ck_e)", "v(xs.ck_o)", "v(rck)", "v(ck6g4)",
             "i(vtx)", "i(vrx)", "i(vdqs)", "i(v.xs.xtx.vmdrv)"]
            + [f"v(rx_{k})" for k in range(16)])


def aggressors(tx, tstop):
    """PRBS9 on both aggressors, their edges at the victim's launch phase less their pad delay."""
    t_first = (tx["t_launch_ps"] - tx["agg_delay_ps"]) % UI_PS + UI_PS
    n_agg = int((tstop - t_first) / UI_PS) + 2
    return (pwl_bits("Vaa", "agg_a", list(prbs.prbs9_bits(n_agg, PRBS9_SEEDS[0])), t_first)
            + pwl_bits("Vab", "agg_b", list(prbs.prbs9_bits(n_agg, PRBS9_SEEDS[1])), t_first))


def flight_ps(tx):
    """Word 1's first bit from ser8's y to the crossing at dq."""
    return tx["t_data_even_ps"] - txclk.bit_time_ps(1, 0, "tt", T0_PS)


def lane_stop_ps(tx, n_words):
    """The last word's bits at dq, one word period for the demux to load them, then the read."""
    t_last = txclk.bit_time_ps(n_words - 1, 16, "tt", T0_PS) + flight_ps(tx)
    return t_last + T800_PS + READ_AFTER_PS + TAIL_PS


def lane_run(wd, header, cells_path, parents, codes, tx, vdd, n_words, step):
    sent_words = prbs.prbs7_words(n_words)
    sent_bits = prbs.bits_from_words(sent_words)
    tstop = lane_stop_ps(tx, n_words)
    saves = lane_saves()
    deck = lane_deck(f"AMBL lane, {n_words} PRBS7 words", header, cells_path, parents,
                     sent_words, codes, aggressors(tx, tstop), tstop, saves, outfile="lane.dat",
                     tmax_ps=step["tmax_ps"], solver=step["solver"])
    cpu0 = child_cpu_s()
    t, cols = run_deck(deck, wd, "lane", "lane.dat", saves, tstop)
    cpu = child_cpu_s() - cpu0
    dq, vref_w, cke, cko, rck, ck6, itx, irx, idqs, idrv = cols[:10]
    rails = cols[10:]

    # Words on rck
    edges = rising(t, rck, vdd / 2)
    reads = edges + READ_AFTER_PS
    reads = reads[reads < t[-1] - 1.0]
    if len(reads) < 4:
        raise LaneError(f"rck has {len(edges)} rising edges: the receiver's word clock is dead")
    recv_words = lanecheck.words_at_instants(t, rails, reads, vdd / 2)
    # rck's lag behind the ck_e edge before it: the odd demux shifts 1 UI after that edge, so a
    # lag under 1 UI loads the odd bits one UI older (slice.sp)
    te_all = rising(t, cke, vdd / 2)
    lag = [r - te_all[te_all <= r][-1] for r in edges if np.any(te_all <= r)]
    rck_lag = float(np.mean(lag[1:])) if len(lag) > 1 else float("nan")
    cmp = lanecheck.compare_words(sent_words, recv_words)

    # Eye at the sampler input, folded at the UI over the bits sent
    vref = float(np.mean(vref_w[t > T0_PS]))
    flight = flight_ps(tx)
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

    # Energy by supply over whole words of the steady part (DR11); the top-level sources
    # deliver negative current, the driver's meter reads the current drawn
    w0 = txclk.t6_ps(2, T0_PS)
    w1 = w0 + (n_words - 3) * T800_PS
    e_tx, e_rx, e_dqs = (lanecheck.energy_pj_bit(t, -i, vdd, w0, w1, UI_PS) for i in (itx, irx, idqs))
    e_drv = lanecheck.energy_pj_bit(t, idrv, vdd, w0, w1, UI_PS)
    e_all = lanecheck.energy_total(e_tx, e_rx, e_dqs)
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
        "energy_pj_bit": e_all,
        "energy_tx_pj_bit": e_tx,
        "energy_rx_pj_bit": e_rx,
        "energy_dqs_pj_bit": e_dqs,
        "energy_dqs_share_pj_bit": e_dqs / lanecheck.DQS_SHARE,
        "energy_drv_pj_bit": e_drv,
        "energy_drv_share": e_drv / e_all,
        "eye_centre_ps": float(eye_centre),
        "sample_instant_ps": float(sample_instant),
        "sample_odd_minus_even_ps": float(eye.wrap_ps(ph_o - ph_e, UI_PS)),
        "rck_lag_ps": rck_lag,
        "lane_stop_ps": float(tstop),
        "cpu_s_deck": float(cpu),
        "cpu_s_bit": float(cpu / cmp["bits_sent"]),
    }


def decisions(t, q, ck, vdd, t_from):
    """A sampler's output read 40 ps after each rising edge of its clock."""
    edges = rising(t, ck, vdd / 2)
    edges = edges[(edges > t_from) & (edges + 40.0 < t[-1])]
    return (np.interp(edges + 40.0, t, q) > vdd / 2).astype(int)


def solver_trial(wd, header, cells_path, parents, codes, tx, vdd):
    """The first TRIAL_PS of the lane deck with each solver and largest step, with .option acct.

    Prints the CPU seconds of each case, the largest difference of dq from the first case and
    the samplers' decisions that differ from it.
    """
    saves = ["v(dq)", "v(xs.ck_e)", "v(xs.ck_o)", "v(xs.xrx.se)", "v(xs.xrx.so)"]
    words = prbs.prbs7_words(3)
    base = None
    t_from = txclk.bit_time_ps(0, 0, "tt", T0_PS) + flight_ps(tx)
    for solver, tmax in TRIAL_CASES:
        name = f"{solver}_{tmax:g}ps"
        deck = lane_deck(f"AMBL lane, solver trial {name}", header, cells_path, parents, words,
                         codes, aggressors(tx, TRIAL_PS), TRIAL_PS, saves, outfile=f"{name}.dat",
                         tmax_ps=tmax, solver=solver, acct=True)
        cpu0 = child_cpu_s()
        t, cols = run_deck(deck, wd / name, name, f"{name}.dat", saves, TRIAL_PS)
        cpu = child_cpu_s() - cpu0
        log = (wd / name / f"{name}.log").read_text()
        acct = {key: re.search(rf"^\s*{pattern}\s*=\s*({spice.NUMBER})", log, re.M)
                for key, pattern in (("timepoints", "Transient timepoints"),
                                     ("iterations", "Transient iterations"),
                                     ("rejected", "Transient rejected timepoints"),
                                     ("load_s", "Load time"))}
        dec = np.concatenate([decisions(t, cols[3], cols[1], vdd, t_from),
                              decisions(t, cols[4], cols[2], vdd, t_from)])
        print(f"trial_{name}_cpu_s = {cpu:.1f}")
        for key, m in acct.items():
            if m:
                print(f"trial_{name}_{key} = {m.group(1)}")
        if base is None:
            base = (t, cols[0], dec)
            print(f"trial_{name}_decisions = {len(dec)}")
            continue
        dv = np.max(np.abs(np.interp(base[0], t, cols[0]) - base[1]))
        n = min(len(dec), len(base[2]))
        print(f"trial_{name}_dq_max_diff_mv = {1e3 * dv:.3f}")
        print(f"trial_{name}_decisions_differ = {int(np.sum(dec[:n] != base[2][:n]))}"
              f" of {n} (counts {len(dec)} / {len(base[2])})")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SimError, lanecheck.CompareError, lanecheck.RunError,
            lanecheck.CodeError, drvgroups.CollapseError, ValueError) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
