#!/usr/bin/env python3
# -----------------------------------------------------------------------------------------------
# boost.py    Lone-bit widths at boost_dly's outputs
# -----------------------------------------------------------------------------------------------
"""Lone bits through boost_dly into its own load, the 64 predrv and the drv spine.

    python3 benches/blocks/boost.py [--corner ss] [--workdir DIR] [--n-pu 53 --n-pd 53]

The run folder is --workdir, else $SIGNOFF_DIR, else a new folder for each run under the system's
temporary folder (ambl/boost/).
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

import drv  # noqa: E402
from ser import crossings  # noqa: E402
from ambl import corners, drvcodes, sims, spice  # noqa: E402

UI_PS = 78.125
EDGE_PS = 15.0
RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "boost"
T0_PS = 60.0

# A lone one in a run of zeros, then a lone zero in a run of ones, each run five bits long.
PATTERN = [0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 0, 1, 1, 1, 1, 1, 0, 0, 0]
LONE_ONE = 3
LONE_ZERO = 14
RUN_RISE = 9
RUN_FALL = 20

NODES = {"y": "xdrv.y", "yb": "xdrv.yb", "gpm": "xdrv.gpm_0", "gnm": "xdrv.gnm_0"}


def pulse_width(t, v, level, t_from, t_to):
    """Width of the one pulse of v through level inside [t_from, t_to).

    Exactly two crossings of opposite direction must fall in the window, or ValueError.
    """
    tc, direction = crossings(np.asarray(t, float), np.asarray(v, float), level)
    inside = (tc >= t_from) & (tc < t_to)
    if inside.sum() != 2:
        raise ValueError(f"{int(inside.sum())} crossings in {t_from:.1f} to {t_to:.1f} ps, 2 expected")
    (a, b), (da, db) = tc[inside], direction[inside]
    if da == db:
        raise ValueError("two crossings in the same direction")
    return float(b - a)


def transition(t, v, low, high, t_from, rising):
    """20-80 % (or any low-high) transition time of the first edge after t_from."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    want = 1 if rising else -1
    first, second = (low, high) if rising else (high, low)
    c1, d1 = crossings(t, v, first)
    c1 = c1[(c1 >= t_from) & (d1 == want)]
    if not len(c1):
        raise ValueError("no edge after the start of the window")
    c2, d2 = crossings(t, v, second)
    c2 = c2[(c2 > c1[0]) & (d2 == want)]
    if not len(c2):
        raise ValueError("edge does not complete")
    return float(c2[0] - c1[0])


def lone_figures(t, waves, vdd):
    """Lone one and lone zero widths at every node, and y's rise and fall after a run."""
    out = {}
    half = vdd / 2
    for name, v in waves.items():
        for tag, bit in (("one", LONE_ONE), ("zero", LONE_ZERO)):
            start = T0_PS + bit * UI_PS
            out[f"{name}_lone_{tag}_ps"] = pulse_width(t, v, half, start, start + 3 * UI_PS)
        out[f"{name}_lone_diff_ps"] = out[f"{name}_lone_one_ps"] - out[f"{name}_lone_zero_ps"]
    y = waves["y"]
    out["y_rise_ps"] = transition(t, y, 0.2 * vdd, 0.8 * vdd, T0_PS + RUN_RISE * UI_PS, True)
    out["y_fall_ps"] = transition(t, y, 0.2 * vdd, 0.8 * vdd, T0_PS + RUN_FALL * UI_PS, False)
    return out


def data_wave(bits):
    points = [(0.0, "0")]
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            t = T0_PS + k * UI_PS
            points += [(t - EDGE_PS / 2, "{vdd}" if level else "0"),
                       (t + EDGE_PS / 2, "{vdd}" if bit else "0")]
            level = bit
    return drv.pwl(points)


def run(corner_name, workdir, n_pu, n_pd, bst, bdly):
    t_end = T0_PS + len(PATTERN) * UI_PS
    vectors = " ".join(f"v({node})" for node in NODES.values())
    analysis = (f".control\ntran 0.5p {t_end:g}p 0 0.5p\nlinearize {vectors}\n"
                f"wrdata lone.dat {vectors}\n.endc\n")
    sources = drvcodes.data_feed(data_wave(PATTERN)) + "Rt pad padt 50\nVt padt 0 {vdd/2}\n"
    deck = drv.fixed_deck(corner_name, "boost_dly lone bits into drv", n_pu, n_pd, bst, bdly,
                          sources, analysis)
    run_dir = pathlib.Path(workdir)
    spice.run(deck, run_dir, outputs=["lone.dat"], name="lone")
    t, columns = spice.read_wrdata(run_dir / "lone.dat")
    if len(columns) != len(NODES):
        raise spice.SimError(f"boost: {len(columns)} columns in lone.dat, {len(NODES)} expected")
    waves = dict(zip(NODES, columns))
    try:
        return lone_figures(t * 1e12, waves, corners.corner(corner_name)["vdd"])
    except ValueError as exc:
        raise spice.SimError(f"boost: {exc}; see {run_dir}") from exc


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--n-pu", type=int, default=53)
    parser.add_argument("--n-pd", type=int, default=53)
    args = parser.parse_args(argv)
    workdir = args.workdir or os.environ.get("SIGNOFF_DIR")
    if not workdir:
        RUNS.mkdir(parents=True, exist_ok=True)
        workdir = tempfile.mkdtemp(prefix=f"{args.corner}_", dir=RUNS)
    try:
        figures = run(args.corner, workdir, args.n_pu, args.n_pd, sims.BOOST_SEGMENTS,
                      sims.BOOST_DELAY)
    except spice.SimError as exc:
        print(f"boost: FAILED: {exc}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
