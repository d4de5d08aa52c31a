#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# tx.py    Transmit chain jitter at dq against an ideal source
# ---------------------------------------------------------------------------------------------
"""Edge spread and lone-bit widths at dq, transmit chain and ideal-source bound.

    python3 benches/blocks/tx.py --corner ss [--workdir DIR]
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
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

from ambl import corners, lanecheck, prbs, spice, txjitter  # noqa: E402
from ambl.sims import (  # noqa: E402
    BOOST_DELAY, BOOST_SEGMENTS, RSRC_OHM, TX_PORTS, TX_TMAX_PS, UI_PS, LaneError,
    build_netlist, child_cpu_s, collapsed_driver, driver_codes, level_source, line_bit_time_ps,
    own_cpu_s, parent_lines, ports, pwl_bits, run_deck, tran_lines, transmit_sources)
import drv  # noqa: E402

RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "tx"

# ---------------------------------------------------------------------------------------------
# pattern
# ---------------------------------------------------------------------------------------------

LEAD_BITS = 16                     # word 0 low, the chain settles
RUN_BITS = (8, 16)
ALTERNATING_BITS = 16
PRBS_SETTLE_BITS = 16              # twice the 8 UI in which a step settles
PRBS_PERIOD = 127
TAIL_PS = 400.0                    # past the last edge measured, for its flight to dq


def lone_section():
    """Lone zeros in runs of ones and lone ones in runs of zeros, then 1010..."""
    bits = []
    for n in RUN_BITS:
        bits += [1] * n + [0] + [1] * n + [0] * n + [1] + [0] * n
    return bits + [1, 0] * (ALTERNATING_BITS // 2)


def pattern():
    """Line bits of the run and the two spans measured, [first, last) bit index."""
    lone = lone_section()
    lone_span = (LEAD_BITS, LEAD_BITS + len(lone))
    first = lone_span[1] + PRBS_SETTLE_BITS
    prbs_span = (first, first + PRBS_PERIOD)

    # fill the last word with the stream's next bits
    n_bits = -(-(prbs_span[1] + 1) // prbs.WORD_BITS) * prbs.WORD_BITS
    bits = [0] * LEAD_BITS + lone + list(prbs.prbs7_bits(n_bits - lone_span[1]))
    return np.array(bits, dtype=np.int8), {"lone": lone_span, "prbs": prbs_span}


# ---------------------------------------------------------------------------------------------
# decks
# ---------------------------------------------------------------------------------------------

def far_end():
    """chan_dq with quiet aggressors, and the two samplers' inputs at dq as in the lane."""
    L = ["* aggressors held low through their bench impedance"]
    L += level_source("Vaa", "agg_a", "0")
    L += level_source("Vab", "agg_b", "0")
    L.append("Xch pad dq agg_a agg_b chan_dq")
    L += ["* samplers at dq, clocks held one low and one high, static vref",
          "Vcke ck_e_s 0 0", "Vcko ck_o_s 0 {vdd}",
          f"Rcke ck_e_s ck_e {RSRC_OHM:g}", f"Rcko ck_o_s ck_o {RSRC_OHM:g}",
          "Vvref vref_s 0 {vdd/2}", f"Rvref vref_s vref {RSRC_OHM:g}",
          "Xse dq vref ck_e se seb vdd_rx 0 sampler",
          "Xso dq vref ck_o so sob vdd_rx 0 sampler"]
    return L


def chain_deck(header, cells_path, parents, bits, codes, tstop_ps, tmax_ps):
    words = prbs.words_from_bits(bits)
    L = ["* AMBL transmit chain jitter: slice_tx into chan_dq", header.rstrip(),
         f".include {cells_path}", parents.rstrip(), "Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}"]
    L += transmit_sources([int(w) for w in words], codes)
    L.append(ports(["Xtx"] + TX_PORTS + ["vdd_tx", "0", "slice_tx"]))
    L += far_end()
    L += tran_lines(tstop_ps, ["v(dq)", "v(pad)"], "tx.dat", tmax_ps, "default")
    return "\n".join(L) + "\n"


def bound_deck(header, cells_path, parents, bits, cpad_ff, tstop_ps, tmax_ps):
    L = ["* AMBL transmit jitter bound: ideal 50 ohm source into chan_dq", header.rstrip(),
         f".include {cells_path}", parents.rstrip(), "Vrx vdd_rx 0 {vdd}"]
    L += ["* bench reference only: the same bits from an ideal source, the driver's capacitance"]
    L += pwl_bits("Vid", "pad", [int(b) for b in bits], line_bit_time_ps(0))
    # measured at this corner, so cfac is already in it
    L.append(f"Cdrv pad 0 {cpad_ff:.2f}f")
    L += far_end()
    L += tran_lines(tstop_ps, ["v(dq)", "v(pad)"], "tx.dat", tmax_ps, "default")
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------------------------

def figures(t_ps, dq, vdd, bits, spans):
    """Edge spreads over the lone-bit span and the PRBS7 period, and the lone-bit widths."""
    index, rising = txjitter.transitions(bits)
    boundary = np.array([line_bit_time_ps(int(k)) for k in index])

    # chain delay from the first edge measured
    first = int(np.searchsorted(index, spans["lone"][0]))
    tc, up = txjitter.crossings(t_ps, dq, vdd / 2)
    later = tc[(tc > boundary[first]) & (up == rising[first])]
    if len(later) == 0:
        raise LaneError("no crossing at dq after the first edge of the pattern")
    delay = float(later[0] - boundary[first])

    out, crossing = {"delay_ps": delay}, {}
    for name, (lo, hi) in spans.items():
        m = (index >= lo) & (index < hi)
        offsets = txjitter.edge_offsets_ps(t_ps, dq, vdd / 2, boundary[m], rising[m], delay,
                                           UI_PS)
        spread = txjitter.edge_spread_ps(offsets, rising[m])
        out[f"spread_{name}_ps"] = spread["spread"]
        out[f"spread_rise_{name}_ps"] = spread["spread_rise"]
        out[f"spread_fall_{name}_ps"] = spread["spread_fall"]
        out[f"edges_{name}"] = int(m.sum())
        crossing[name] = (index[m], boundary[m] + offsets)

    # lone bits between runs of at least 8
    widths = txjitter.lone_bit_widths_ps(bits, *crossing["lone"], min(RUN_BITS))
    out["lone_one_ps"] = float(widths["one"].min())
    out["lone_zero_ps"] = float(widths["zero"].min())
    out["lone_one_max_ps"] = float(widths["one"].max())
    out["lone_zero_max_ps"] = float(widths["zero"].max())
    return out


# ---------------------------------------------------------------------------------------------
# command
# ---------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss", help="one of the locked corners (default ss)")
    ap.add_argument("--workdir", help="run folder (default $SIGNOFF_DIR, else a new one under "
                                      f"{RUNS})")
    ap.add_argument("--n-pu", type=int, help="pull-up segments instead of the 50 ohm count")
    ap.add_argument("--n-pd", type=int, help="pull-down segments instead of the 50 ohm count")
    ap.add_argument("--tmax-ps", type=float, default=TX_TMAX_PS,
                    help=f"largest time step (default {TX_TMAX_PS:g} ps, the transmit run's)")
    args = ap.parse_args(argv)
    if args.corner not in corners.corners():
        ap.error(f"unknown corner '{args.corner}': the corners are {', '.join(corners.corners())}")
    wd = args.workdir or os.environ.get("SIGNOFF_DIR")
    if not wd:
        RUNS.mkdir(parents=True, exist_ok=True)
        wd = tempfile.mkdtemp(prefix=f"{args.corner}_", dir=RUNS)
    wd = pathlib.Path(wd)
    wd.mkdir(parents=True, exist_ok=True)

    try:
        out = run(args.corner, wd, args.n_pu, args.n_pd, args.tmax_ps)
    except (spice.SimError, lanecheck.RunError, LaneError, txjitter.JitterError) as exc:
        print(f"tx: FAILED: {exc}", file=sys.stderr)
        print(f"cpu_s = {own_cpu_s() + child_cpu_s():.1f}")
        return 1
    for k, v in out.items():
        print(f"{k} = {v:.2f}" if isinstance(v, float) else f"{k} = {v}")
    print(f"cpu_s = {own_cpu_s() + child_cpu_s():.1f}")
    return 0


def run(corner, wd, n_pu, n_pd, tmax_ps):
    header = spice.header_text(corner)
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M).group(1))
    cells_path, _, _ = build_netlist(wd, (), False)
    out = {"corner": corner}

    # driver codes and boost as in the lane
    if n_pu is None or n_pd is None:
        found = driver_codes(corner, wd / "drvcodes", vdd)
        n_pu, n_pd = n_pu or found[0], n_pd or found[1]
    codes = {"n_pu": n_pu, "n_pd": n_pd, "bst": BOOST_SEGMENTS, "bdly": tuple(BOOST_DELAY),
             "vdd": vdd}
    over, _ = collapsed_driver(wd, codes, {})
    parents = parent_lines(over)
    out.update(n_pu=n_pu, n_pd=n_pd, boost_segments=BOOST_SEGMENTS,
               boost_delay=f"{BOOST_DELAY[0]}{BOOST_DELAY[1]}")

    # The bound takes the mean of the driver's pad capacitance held high and held low, because
    # a linear source cannot carry the state-dependent value.
    cap = drv.cpad(corner, wd / "cpad", n_pu, n_pd, bst=BOOST_SEGMENTS)
    cpad_ff = 0.5 * (cap["cpad_high_ff"] + cap["cpad_low_ff"])
    out.update(cpad_high_ff=cap["cpad_high_ff"], cpad_low_ff=cap["cpad_low_ff"],
               bound_cpad_ff=cpad_ff)

    bits, spans = pattern()
    tstop = line_bit_time_ps(spans["prbs"][1]) + TAIL_PS
    out.update(bits=len(bits), tmax_ps=tmax_ps, rsrc_ohm=RSRC_OHM)
    saves = ["v(dq)", "v(pad)"]
    runs = (("bound", bound_deck(header, cells_path, parents, bits, cpad_ff, tstop, tmax_ps)),
            ("chain", chain_deck(header, cells_path, parents, bits, codes, tstop, tmax_ps)))
    for name, deck in runs:
        prefix = "bound_" if name == "bound" else ""
        start = child_cpu_s()
        t, (dq, _) = run_deck(deck, wd / name, "tx", "tx.dat", saves, tstop)
        for k, v in figures(t, dq, vdd, bits, spans).items():
            out[prefix + k] = v
        out[f"{prefix}cpu_s_run"] = child_cpu_s() - start
    return out


if __name__ == "__main__":
    sys.exit(main())
