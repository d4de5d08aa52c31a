#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# lane.py    PRBS7 through the slice and the interposer
# ---------------------------------------------------------------------------------------------
"""lane and model: the link model and its training at a corner, then PRBS7 through the slice.

One script, two command benches (architecture, "Benches"). Both make the corner's block runs
(ambl.sims), build the link model (ambl.model), and run calibration and eye training of the logic
in cocotb against it (ambl.train) without mismatch, with the aggressors at the lane's phase; that
training gives the lane its codes. The model bench (--stop-before-deck) also makes the strobe run
of the dly bench's worst seed and trains again at the worst aggressor phase that the sweep at the
first training's codes finds, where margin_ui is read (ambl.budgets), with ck_o's skew left after
the trim counted as one step of the worst seed's trim table at the worse sign. It prints both
trainings' codes and centring, margin_ui and train_us (the longer training), the offset sigma with
its count of draws, and the worst seed's trim reach against what that seed needs; the fraction of
parts past the reach is the dly bench's figure. With --second-training the logic also trains with the worst seed's ck_o
skew of each sign and the corner's extreme pair of sampler offsets, and the worse margin counts.
A training stopped by a window or trim-range error prints its margin at the codes where it
stopped and its error's name. The lane bench goes on to the corner's whole transistor deck at
the first training's codes: PRBS7 words are sent, div8's reset is released at the strobe phase
the model assumes, and the words read on rck are compared at seq's bit shift (DR4, second review
case 1), with the correlation's own shift printed beside it. Under signoff the corner comes from
$SIGNOFF_HEADER, the cells from $SIGNOFF_NETLIST, and the runs go to $SIGNOFF_DIR; by hand it
takes --corner and --beh and works in a new folder under the system's temporary folder.

    python3 benches/lane.py --corner tt
    python3 benches/lane.py --corner ss --stop-before-deck
    python3 benches/lane.py --corner ss --stop-before-deck --second-training
    python3 benches/lane.py --corner tt --solver-trial
"""
import argparse
import os
import pathlib
import re
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ambl import (  # noqa: E402
    budgets, corners, drvgroups, eye, lanecheck, model, prbs, spice, strobe, txclk)
from ambl.sims import (  # noqa: E402,F401
    BOOST_DELAY, BOOST_SEGMENTS, EDGE_PS, LEAVES, NCODE, NSEG, PARENTS, RSRC_OHM, SOLVER,
    STROBE_SCAN_CODES, T0_PS, T6_PS, T800_PS, TMAX_PS, UI_PS, LaneError, build_netlist,
    child_cpu_s, code_th_levels, collapsed_driver, level_source, own_cpu_s, parent_lines, ports,
    pwl_bits, receive_codes, rising, run_deck, static, step_source, strobe_delays,
    strobe_sources, tran_lines, transmit_sources, vref_volts, RX_PORTS, TX_PORTS)

# Words and pattern
N_WORDS = 17                       # 272 bits: 254 compared with the first word lost
MIN_BITS_COMPARED = 254
PRBS9_SEEDS = (0x1FF, 0x0A5)       # aggressors A and B
READ_AFTER_PS = T800_PS / 4        # rx read this long after each rck rise
TAIL_PS = 150.0                    # margin after the last word's read

# Solver trial: the first part of the deck. It compares the cases with one another, so it takes
# fixed codes and timing and makes no block run.
TRIAL_PS = 2000.0
TRIAL_CASES = (("default", 1.0), ("klu", 1.0), ("default", 2.0), ("klu", 2.0))
TRIAL_CODES = {"n_pu": 43, "n_pd": 42, "vref": 32, "dly": 0}
TRIAL_TX = {"t_launch_ps": 1330.0, "agg_delay_ps": 30.0, "t_data_even_ps": 1450.0}


# ---------------------------------------------------------------------------------------------
# the whole deck
# ---------------------------------------------------------------------------------------------

def lane_deck(title, header, cells_path, parents, words, codes, agg, tstop_ps, saves,
              outfile="lane.dat", tmax_ps=None, solver=None, acct=False, rn_release=T0_PS):
    """The whole slice: transmit path, interposer, strobe path and receiver."""
    L = [f"* {title}", header.rstrip(), f".include {cells_path}", parents.rstrip()]
    L += ["Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vdqs vdd_dqs 0 {vdd}"]
    L += transmit_sources(words, codes)
    L += receive_codes(codes, rn_release - EDGE_PS / 2)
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


def lane_saves():
    return (["v(dq)", "v(xs.vref)", "v(xs.ck_e)", "v(xs.ck_o)", "v(rck)", "v(ck6g4)",
             "i(vtx)", "i(vrx)", "i(vdqs)", "i(v.xs.xtx.vmdrv)"]
            + [f"v(rx_{k})" for k in range(16)])


def aggressor_streams(tx, tstop):
    """PRBS9 on both aggressors, their edges at the victim's launch phase less their pad delay:
    [(name, bits, first edge)]."""
    t_first = (tx["t_launch_ps"] - tx["agg_delay_ps"]) % UI_PS + UI_PS
    n_agg = int((tstop - t_first) / UI_PS) + 2
    return [(name, list(prbs.prbs9_bits(n_agg, seed)), t_first)
            for name, seed in zip(("a", "b"), PRBS9_SEEDS)]


def aggressors(tx, tstop):
    """The aggressors' sources."""
    lines = []
    for name, bits, t_first in aggressor_streams(tx, tstop):
        lines += pwl_bits(f"Va{name}", f"agg_{name}", bits, t_first)
    return lines


def flight_ps(tx):
    """Word 1's first bit from ser8's y to the crossing at dq."""
    return tx["t_data_even_ps"] - txclk.bit_time_ps(1, 0, "tt", T0_PS)


def lane_stop_ps(tx, n_words):
    """The last word's bits at dq, one word period for the demux to load them, then the read."""
    t_last = txclk.bit_time_ps(n_words - 1, 16, "tt", T0_PS) + flight_ps(tx)
    return t_last + T800_PS + READ_AFTER_PS + TAIL_PS


def lane_run(wd, header, cells_path, parents, codes, tx, vdd, n_words, step, link, shift):
    """The whole deck at the logic's codes; compared at seq's shift, with the model beside it."""
    sent_words = prbs.prbs7_words(n_words)
    sent_bits = prbs.bits_from_words(sent_words)
    tstop = lane_stop_ps(tx, n_words)
    saves = lane_saves()
    t_rn = link.rn_release(codes["dly"])
    deck = lane_deck(f"AMBL lane, {n_words} PRBS7 words", header, cells_path, parents,
                     sent_words, codes, aggressors(tx, tstop), tstop, saves, outfile="lane.dat",
                     tmax_ps=step["tmax_ps"], solver=step["solver"], rn_release=t_rn)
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
    cmp = lanecheck.compare_words_at_shift(sent_words, recv_words, shift)
    free = lanecheck.compare_words(sent_words, recv_words)

    # Eye at the sampler input, folded at the UI over the bits sent
    vref = float(np.mean(vref_w[t > T0_PS]))
    flight = flight_ps(tx)
    t_lo = txclk.bit_time_ps(0, 0, "tt", T0_PS) + flight
    t_hi = txclk.bit_time_ps(n_words - 1, 16, "tt", T0_PS) + flight
    clocks = {"ck_e": cke, "ck_o": cko}
    sampled = eye.sampler_eye(t, dq, vref, sent_bits, UI_PS, t_lo, t_hi, clocks, vdd / 2,
                              link.instant, link.u)
    p, top, bottom = sampled["p"], sampled["top"], sampled["bottom"]
    ph_e, ph_o = sampled["clock_phase_ps"]["ck_e"], sampled["clock_phase_ps"]["ck_o"]
    h = min(sampled["at_instant"].values())
    h_clock = min(sampled["at_clock"].values())
    h_weighted = min(sampled["weighted"].values())
    width, centre = eye.open_run(p, top, bottom, vref, UI_PS)
    ref6 = eye.circular_mean_ps(rising(t, ck6, vdd / 2), T6_PS)
    te = rising(t, cke, vdd / 2)
    sample_instant = (eye.circular_mean_ps(te[(te > t_lo) & (te < t_hi)], T6_PS) - ref6) % T6_PS
    if np.isfinite(centre):
        eye_centre = sample_instant + eye.wrap_ps(centre - ph_e, UI_PS)
    else:
        eye_centre = float("nan")

    # The model over the same bit streams, at its own sampling instants
    h_model = link.stream_eye_mv(sent_bits, aggressor_streams(tx, tstop), codes["dly"], vref,
                                 t_lo, t_hi, cko=codes["cko"]) / 1e3
    model_instant = (link.clock_phase("e", codes["dly"]) - ref6) % T6_PS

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
        "seq_shift_bits": shift,
        "word_shift_bits": free["word_shift_bits"],
        "shift_agrees": int(free["word_shift_bits"] == shift),
        "latency_words": cmp["latency_words"],
        "errors_at_correlation": free["errors"],
        "eye_height_mv": 1e3 * h,
        "eye_height_at_clock_mv": 1e3 * h_clock,
        "eye_height_weighted_mv": 1e3 * h_weighted,
        "model_eye_height_mv": 1e3 * h_model,
        "model_error_pct": 100 * abs(h_model - h) / h if h > 0 else float("inf"),
        "eye_width_ui": width / UI_PS,
        "eye_label_agreement": sampled["agreement"],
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
        "model_instant_ps": float(model_instant),
        "instant_error_ps": float(eye.wrap_ps(model_instant - sample_instant, T6_PS)),
        "instant_step_ps": float(np.mean(np.diff(link.dly))),
        "rn_release_ps": float(t_rn),
        "sample_odd_minus_even_ps": float(eye.wrap_ps(ph_o - ph_e, UI_PS)),
        "rck_lag_ps": rck_lag,
        "lane_stop_ps": float(tstop),
        "cpu_s_deck": float(cpu),
        "cpu_s_bit": float(cpu / cmp["bits_sent"]),
    }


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
    ap.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR, or a new one under the "
                                      "system's temporary folder)")
    ap.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3),
                    help="ngspice runs at once for the block runs (default 3)")
    ap.add_argument("--stop-before-deck", action="store_true",
                    help="the model bench: block runs, model and training, no whole deck")
    ap.add_argument("--second-training", action="store_true",
                    help="with --stop-before-deck: train again with the worst dly seed's ck_o "
                         "skew and the extreme offset pair, and count the worse margin")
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


def run_folder(args):
    if args.workdir:
        return pathlib.Path(args.workdir)
    if os.environ.get("SIGNOFF_DIR"):
        return pathlib.Path(os.environ["SIGNOFF_DIR"])
    suffix = ""
    if args.beh_set:
        suffix = "-beh-" + ("all" if args.beh_set == set(LEAVES) else "-".join(sorted(args.beh_set)))
    return pathlib.Path(tempfile.mkdtemp(prefix=f"lane-{args.corner}{suffix}-"))


def print_figures(blocks, runs):
    codes, tx, stb, smp = blocks["codes"], blocks["tx"], blocks["strobe"], blocks["sampler"]
    first = runs["first"]["result"]
    for k in ("pu_code", "pd_code", "vref_null"):
        print(f"{k} = {first[k]}")
    for line in budgets.training_lines(runs):
        print(line)
    print(f"n_pu = {codes['n_pu']}")
    print(f"n_pd = {codes['n_pd']}")
    print(f"driver_groups = {blocks['n_groups']}")
    for k in ("t_data_even_ps", "v_high", "v_low", "t_launch_ps", "agg_delay_ps", "agg_b_delay_ps",
              "ck6g4_to_dq_ps", "flight_ps"):
        print(f"tx_{k} = {tx[k]:.4f}")
    for name, moved in tx["xt_last_ui_mv"].items():
        print(f"tx_xt_{name}_last_ui_mv = {moved:.4f}")
    for k in ("t_cke_ref_ps", "t_cko_ref_ps", "cke_spread_ps", "rn_phase_ps", "rck_delay_ps",
              "skew_ps"):
        print(f"strobe_{k} = {stb[k]:.4f}")
    print(f"strobe_rn_edges = {stb['rn_edges']}")
    seed = blocks["strobe_seed"]
    tables = [("cko_trim", stb["cko_trim_ps"])]
    if seed:
        print(f"strobe_seed = {seed['seed']}")
        print(f"strobe_seed_skew_ps = {seed['skew_ps']:.4f}")
        tables.append(("cko_trim_seed", seed["cko_trim_ps"]))
    for name, table in tables:
        print(f"{name}_step_max_ps = {np.max(np.abs(np.diff(table))):.4f}")
        print(f"{name}_code0_ps = {table[0]:.4f}")
        print(f"{name}_code63_ps = {table[-1]:.4f}")
    if seed:
        for line in budgets.reach_lines(budgets.reach(blocks, runs["first"])):
            print(line)
    for k in ("aperture_ps", "instant_ps", "offset_sigma_mv", "hysteresis_mean_mv"):
        print(f"sampler_{k} = {float(smp[k]):.4f}")
    for k in ("offset_draws", "hysteresis_draws"):
        print(f"sampler_{k} = {int(smp[k])}")
    print(f"offset_sigma_mv = {float(smp['offset_sigma_mv']):.4f}")
    print(f"offset_draws = {int(smp['offset_draws'])}")
    for k in ("cal_us", "align_us"):
        if first.get(k) is not None:
            print(f"{k} = {float(first[k]):.4f}")
    if budgets.train_us(runs) is not None:
        print(f"train_us = {budgets.train_us(runs):.4f}")
    for line in budgets.margin_lines(runs):
        print(line)
    worse = budgets.counted(runs)["tables"]
    for title, rows, unit in (("Timing budget at 1e-12", "timing", "ps"),
                              ("Voltage budget at the trained instant", "voltage", "mV")):
        text = budgets.format_table(title, worse["e"][rows], worse["o"][rows], unit)
        print("\n".join(f"* {line}" for line in text.splitlines()))
    if runs["margin"] == "first":
        print("* margin_ui from the first training alone, without the skew row: the lane bench "
              "takes its codes, and the model bench's margin is the counted one")
    elif runs["margin"] == "phase":
        print(f"* margin_ui from the training with the aggressors at their worst phase "
              f"({runs['phase_ps']:.2f} ps), without mismatch, with ck_o one step of seed "
              f"{seed['seed']}'s trim table off at the worse sign")
    else:
        print(f"* margin_ui from the second training ({runs['margin']}): ck_o "
              f"{runs['skew_ps']:.2f} ps {runs['margin']}, sampler offsets "
              f"{runs['offsets_mv']['e']:.2f} (ck_e) and {runs['offsets_mv']['o']:.2f} mV (ck_o)")
    print(f"* estimate at {model.BER:g} with {model.RJ_PS_RMS:g} ps rms random jitter and "
          f"{model.NOISE_MV_RMS:g} mV rms input noise, both assumed, as one term at each edge")


def main(argv=None):
    args = parse_args(argv)
    corner = args.corner
    wd = run_folder(args)
    wd.mkdir(parents=True, exist_ok=True)
    print(f"* run folder {wd}")
    header = spice.header_text() if args.signoff else spice.header_text(corner)
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M).group(1))
    cells_path, cells_text, sources = build_netlist(wd, args.beh_set, args.signoff, args.leaves)
    if not args.signoff:
        # the block runs (drvcodes, strobe, samplerfig) take the same leaves as this run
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

    # Block runs, the model, calibration and both trainings on it
    start = child_cpu_s()
    blocks, runs = budgets.prepare(corner, wd, header, cells_path, cells_text, args.parents,
                                   args.beh_set, step, jobs=args.jobs,
                                   second=args.stop_before_deck and args.second_training,
                                   at_phase=args.stop_before_deck)
    print(f"cpu_s_blocks = {child_cpu_s() - start:.1f}")
    print_figures(blocks, runs)
    if args.stop_before_deck:
        print(f"cpu_s = {own_cpu_s() + child_cpu_s():.1f}")
        return 0

    # The whole deck at the first training's codes
    first = runs["first"]
    if first["error"] != "NONE":
        raise LaneError(f"the first training stopped with {first['error']}: the lane has no codes")
    trained, link, trims = first["result"], first["link"], first["trims"]
    codes = dict(blocks["codes"], dly=int(trained["dly_code"]), vref=int(trained["vref_code"]),
                 cko=trims.cko,
                 dqs_rise_ps=txclk.t6_ps(0, T0_PS) % T6_PS)
    shift = int(trained["shift"])
    shift_model, _ = link.word_shift(codes["dly"], trims.cko)
    print(f"shift_model = {shift_model}")
    if shift_model % 16 != shift:
        raise LaneError(f"seq's shift {shift} is not the model's word plan ({shift_model} mod 16)")
    res = lane_run(wd / "lane", header, cells_path, blocks["parents"], codes, blocks["tx"], vdd,
                   args.words, step, link, shift)
    for k, v in res.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    print(f"cpu_s = {own_cpu_s() + child_cpu_s():.1f}")
    if res["errors"] != 0 or res["bits_compared"] < MIN_BITS_COMPARED:
        print(f"* lane fails at {corner}: {res['errors']} errors in {res['bits_compared']} bits",
              file=sys.stderr)
    return 0


def decisions(t, q, ck, vdd, t_from):
    """A sampler's output read 40 ps after each rising edge of its clock."""
    edges = rising(t, ck, vdd / 2)
    edges = edges[(edges > t_from) & (edges + 40.0 < t[-1])]
    return (np.interp(edges + 40.0, t, q) > vdd / 2).astype(int)


def solver_trial(wd, header, cells_path, parents, codes, tx, vdd):
    """The first TRIAL_PS of the lane deck with each solver and largest step, with .option acct.

    Prints the CPU seconds of each case, the largest difference of dq from the first case, the
    samplers' decisions that differ from it and the largest move of a strobe edge.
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
        edges = [rising(t, cols[k], vdd / 2) for k in (1, 2)]
        if base is None:
            base = (t, cols[0], dec, edges)
            print(f"trial_{name}_decisions = {len(dec)}")
            continue
        dv = np.max(np.abs(np.interp(base[0], t, cols[0]) - base[1]))
        n = min(len(dec), len(base[2]))
        print(f"trial_{name}_dq_max_diff_mv = {1e3 * dv:.3f}")
        print(f"trial_{name}_decisions_differ = {int(np.sum(dec[:n] != base[2][:n]))}"
              f" of {n} (counts {len(dec)} / {len(base[2])})")
        print(f"trial_{name}_clock_shift_ps = {clock_shift_ps(edges, base[3]):.3f}")


def clock_shift_ps(edges, reference):
    """The largest move of a ck_e or ck_o rising edge against the same edge of another run.

    The strobe path's long chain of stages keeps a step's error as timing rather than in dq: at
    a 3 ps step ck_e came 2.9 ps later than at 2 ps while dq moved under 8 mV (lane_parts, tt).
    """
    shift = 0.0
    for own, ref in zip(edges, reference):
        if len(own) != len(ref):
            return float("inf")
        shift = max(shift, float(np.max(np.abs(own - ref))))
    return shift


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, spice.SimError, lanecheck.CompareError, lanecheck.RunError,
            drvgroups.CollapseError, ValueError, budgets.BudgetError, model.ModelError,
            strobe.StrobeError, budgets.train_error()) as exc:
        print(f"lane: {exc}", file=sys.stderr)
        sys.exit(1)
