#!/usr/bin/env python3
"""Draw doc/plots/eye_<corner>.png from what the lane bench wrote (its lane/lane.dat).

Usage: python3 benches/plot_eye.py RUN_FOLDER CORNER
RUN_FOLDER is the folder a lane run worked in (by hand /tmp/ambl/lane/<corner>; under signoff
build/signoff/ambl/spec/lane/<corner>); the lane deck's data is RUN_FOLDER/lane/lane.dat, whose
first two saved vectors are v(dq) and v(xs.vref). The plot is the sampler input over the words
sent, folded at two UI on the data's own crossing phase (ambl.eye.bit_phase_ps), with vref.
No simulation is run here.
"""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ambl import eye, spice  # noqa: E402

UI_PS = 78.125
SKIP_PS = 3000.0      # start-up left out: the slice's first words and the aggressors' start


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    wd, corner = pathlib.Path(argv[1]), argv[2]
    dat = wd / "lane" / "lane.dat"
    if not dat.exists():
        print(f"plot_eye: {dat} is missing; run benches/lane.py first", file=sys.stderr)
        return 1
    t_s, cols = spice.read_wrdata(dat)
    t = t_s * 1e12
    dq, vref_w = cols[0], cols[1]
    keep = t > SKIP_PS
    t, dq, vref = t[keep], dq[keep], float(np.mean(vref_w[keep]))
    phase = eye.bit_phase_ps(t, dq, vref, UI_PS)
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    span = 2 * UI_PS
    k0 = np.floor((t[0] - phase) / span)
    k1 = np.floor((t[-1] - phase) / span)
    for k in np.arange(k0, k1):
        a = phase + k * span - UI_PS / 2
        sel = (t >= a) & (t <= a + span)
        ax.plot(t[sel] - a, 1e3 * dq[sel], lw=0.5, color="tab:blue", alpha=0.35)
    ax.axhline(1e3 * vref, color="tab:red", lw=0.8, ls="--", label="vref")
    ax.set_xlim(0, span)
    ax.set_xlabel("time in two UI (ps)")
    ax.set_ylabel("sampler input dq (mV)")
    ax.set_title(f"Transistor lane at {corner}: PRBS7, both aggressors switching", fontsize=9)
    ax.legend(fontsize=7, loc="upper right")
    ax.grid(True, lw=0.4)
    fig.tight_layout()
    out = ROOT / "docs" / "plots" / f"eye_{corner}.png"
    fig.savefig(out)
    print(f"plot_eye: wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
