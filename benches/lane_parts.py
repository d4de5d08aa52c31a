#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# lane_parts.py    CPU cost of the lane deck part by part
# ---------------------------------------------------------------------------------------------
"""The first TRIAL_PS of the lane deck with one part taken out or replaced by a source.

    python3 benches/lane_parts.py --corner tt
    python3 benches/lane_parts.py --corner tt --case full --case no_channel
"""
import argparse
import concurrent.futures
import pathlib
import re
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from ambl import corners, lanecheck, prbs, spice, txclk  # noqa: E402
from ambl.sims import (  # noqa: E402
    BOOST_DELAY, BOOST_SEGMENTS, RSRC_OHM, T0_PS, T6_PS, UI_PS, build_netlist, child_cpu_s,
    collapsed_driver, parent_lines, pwl_bits, run_deck)

PARENTS_DIR = ROOT / "spice" / "parents"
ACCT = (("timepoints", "Transient timepoints"), ("iterations", "Transient iterations"),
        ("rejected", "Rejected timepoints"), ("equations", "Circuit Equations"),
        ("analysis_s", r"Total analysis time \(seconds\)"), ("matrix_load_s", "Matrix load time"),
        ("factor_s", "Matrix factor time"), ("solve_s", "Matrix solve time"))


# ---------------------------------------------------------------------------------------------
# cases
# ---------------------------------------------------------------------------------------------

def drop_instances(text, names):
    """A parent's text without the named instance lines and their continuations."""
    out, dropping = [], False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        dropping = bool(line.split()) and line.split()[0] in names
        if not dropping:
            out.append(line)
    return "\n".join(out) + "\n"


def edited_parent(wd, name, drop, add=()):
    """A copy of a parent with instances dropped and lines added before each .ends."""
    text = drop_instances((PARENTS_DIR / f"{name}.sp").read_text(), drop)
    for subckt, lines in add:
        text = re.sub(rf"^(\.ends {subckt})$", "\n".join(lines) + r"\n\1", text, flags=re.M)
    path = pathlib.Path(wd) / f"{name}_edited.sp"
    path.write_text(text)
    return str(path)


def pad_source(words):
    """The sent bits straight onto the pad behind the bench impedance, from word 0."""
    bits = prbs.bits_from_words(words)
    return pwl_bits("Vpad", "pad", bits, lane.TRIAL_TX["t_launch_ps"] - 16 * UI_PS)


def spine_source(codes):
    """A rail strobe on the spine in place of the strobe path."""
    # Only the cost is read from this case, so the path's delay is a round guess
    tr = codes["dqs_rise_ps"] + 100.0
    return [f"Vsp spine_s 0 {txclk.pulse(tr, T6_PS, '0', '{vdd}')}",
            f"Rsp spine_s spine {RSRC_OHM:g}"]


def case_deck(case, wd, codes, words, over):
    """(parent overrides, lines to drop from the deck, lines to add) of one case."""
    over, drop, add = dict(over), set(), []
    if case == "no_channel":
        drop |= {"Xch"}
        add += ["Rch pad dq 1", "Rcha agg_a 0 1meg", "Rchb agg_b 0 1meg"]
    elif case == "no_channel_dqs":
        drop |= {"Xchs"}
        add += ["Rchsp dqsp dqs_rp 1", "Rchsn dqsn dqs_rn 1"]
    elif case == "no_strobe":
        drop |= {"Xchs", "Xstb"}
        add += spine_source(codes) + ["Rchsp dqsp 0 1meg", "Rchsn dqsn 0 1meg"]
    elif case == "no_tx":
        over["slice"] = edited_parent(wd, "slice", {"Xtx"})
        add += pad_source(words)
    elif case == "no_rx_logic":
        over["slice"] = edited_parent(wd, "slice", {"Xdiv", "Xde", "Xdo"})
    elif case == "no_vref_dac":
        over["slice"] = edited_parent(wd, "slice", {"Xvr"},
                                      [("slice_rx", [f"Vvr vref vss {lane.vref_volts(codes):.6f}"])])
    elif case == "no_calibration":
        over["slice"] = edited_parent(wd, "slice", {"Xzq", "Xckc", "Xcmp"})
    elif case != "full":
        raise ValueError(f"unknown case {case}")
    return over, drop, add


# CPU seconds and timepoints of each case on commit c0b0ec0's deck (two runs at once beside
# other runs, load average 3 to 9). The same deck read 98 and 127 CPU s in two such runs, so
# a part is resolved only where it moves the figure by more than about 10 s. In pairs run
# side by side at tt, vref_dac read 9 s (108.7 against 99.7) and the calibration 2 s.
#
#   case              tt cpu_s   tt timepoints   ss cpu_s   ss timepoints
#   full                  98.3            1461       97.8            1441
#   no_channel            96.7            1423       99.7            1420
#   no_channel_dqs        99.8            1457       91.6            1447
#   no_strobe             93.6            1660       98.6            1653
#   no_tx                 59.9            1478       49.5            1473
#   no_rx_logic           85.5            1459       75.2            1444
#   no_vref_dac          106.8            1468       84.7            1441
#   no_calibration       109.9            1460       90.9            1442
CASES = ("full", "no_channel", "no_channel_dqs", "no_strobe", "no_tx", "no_rx_logic",
         "no_vref_dac", "no_calibration")


# ---------------------------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------------------------

def run_case(case, wd, header, cells_path, codes, over, tmax_ps, solver, method):
    wd = pathlib.Path(wd) / case
    wd.mkdir(parents=True, exist_ok=True)
    words = prbs.prbs7_words(3)
    over, drop, add = case_deck(case, wd, codes, words, over)
    saves = ["v(dq)", "v(xs.ck_e)", "v(xs.ck_o)", "v(xs.xrx.se)", "v(xs.xrx.so)"]
    deck = lane.lane_deck(f"AMBL lane, part trial {case}", header, cells_path,
                          parent_lines(over), words, codes,
                          lane.aggressors(lane.TRIAL_TX, lane.TRIAL_PS), lane.TRIAL_PS, saves,
                          outfile=f"{case}.dat", tmax_ps=tmax_ps, solver=solver, acct=True)
    deck = drop_instances(deck, drop)
    if method != "trap":
        deck = deck.replace(".option acct", f".option acct\n.option method={method}")
    deck = deck.replace("* the slice\n", "\n".join(add + ["* the slice"]) + "\n")
    cpu0 = child_cpu_s()
    run_deck(deck, wd, case, f"{case}.dat", saves, lane.TRIAL_PS)
    cpu = child_cpu_s() - cpu0
    log = (wd / f"{case}.log").read_text()
    out = {"cpu_s": cpu}
    for key, pattern in ACCT:
        m = re.search(rf"^\s*{pattern}\s*=\s*({spice.NUMBER})", log, re.M)
        if m:
            out[key] = float(m.group(1))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", required=True, choices=list(corners.corners()))
    ap.add_argument("--case", action="append", choices=CASES)
    ap.add_argument("--jobs", type=int, default=2, choices=(1, 2, 3))
    ap.add_argument("--tmax-ps", type=float, default=lane.TMAX_PS)
    ap.add_argument("--solver", choices=("default", "klu"), default=lane.SOLVER)
    ap.add_argument("--method", choices=("trap", "gear"), default="trap")
    ap.add_argument("--compare", metavar="DAT",
                    help="the full case's output of another run: dq, decisions and strobe edges "
                         "against it")
    ap.add_argument("--workdir")
    args = ap.parse_args(argv)
    wd = pathlib.Path(args.workdir or tempfile.mkdtemp(prefix=f"lane-parts-{args.corner}-"))
    wd.mkdir(parents=True, exist_ok=True)
    print(f"* run folder {wd}")
    header = spice.header_text(args.corner)
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M).group(1))
    cells_path, _, _ = build_netlist(wd, set(), False)
    codes = dict(lane.TRIAL_CODES, bst=BOOST_SEGMENTS, bdly=BOOST_DELAY, vdd=vdd)
    codes["dqs_rise_ps"] = txclk.t6_ps(0, T0_PS) % T6_PS
    over, _ = collapsed_driver(wd, codes, {})

    # one process a run, so that each run's child CPU time is its own
    cases = args.case or list(CASES)
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        futures = {c: pool.submit(run_case, c, wd, header, cells_path, codes, over,
                                  args.tmax_ps, args.solver, args.method) for c in cases}
        results = {c: f.result() for c, f in futures.items()}
    for case, res in results.items():
        for key, value in res.items():
            print(f"part_{case}_{key} = {value:.6g}")
    if args.compare and "full" in results:
        for key, value in compare(wd / "full" / "full.dat", args.compare, vdd).items():
            print(f"compare_{key} = {value}")
    return 0


def compare(dat, reference, vdd):
    """dq's largest difference, the samplers' decisions and the strobe edges' largest move of
    one full run against another."""
    t_from = txclk.bit_time_ps(0, 0, "tt", T0_PS) + lane.flight_ps(lane.TRIAL_TX)
    runs = []
    for path in (dat, reference):
        t, cols = lanecheck.read_transient(pathlib.Path(path), lane.TRIAL_PS, 5)
        dec = np.concatenate([lane.decisions(t, cols[3], cols[1], vdd, t_from),
                              lane.decisions(t, cols[4], cols[2], vdd, t_from)])
        edges = [lane.rising(t, cols[k], vdd / 2) for k in (1, 2)]
        runs.append((t, cols[0], dec, edges))
    (t, dq, dec, edges), (t_ref, dq_ref, dec_ref, edges_ref) = runs
    n = min(len(dec), len(dec_ref))
    return {"dq_max_diff_mv": f"{1e3 * np.max(np.abs(np.interp(t_ref, t, dq) - dq_ref)):.3f}",
            "decisions": f"{int(np.sum(dec[:n] != dec_ref[:n]))} differ of {n} "
                         f"(counts {len(dec)} / {len(dec_ref)})",
            "clock_shift_ps": f"{lane.clock_shift_ps(edges, edges_ref):.3f}"}


if __name__ == "__main__":
    sys.exit(main())
