#!/usr/bin/env python3
"""Draw doc/plots/channel_loss.png from what the channel bench wrote (its ac.dat).

Usage: python3 benches/plot_channel.py [run folder]
The run folder is the one `python3 benches/channel.py --corner tt` wrote and printed; by default
the newest tt folder of the channel bench under the system's temporary folder (ambl/chan/tt_*).
|S21| of the trace alone in 50 ohm, 0 to 20 GHz, with a marker at 6.4 GHz. No simulation is run
here.
"""
import pathlib
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUT = ROOT / "doc" / "plots" / "channel_loss.png"
RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "chan"


def newest_run():
    runs = sorted(RUNS.glob("tt_*"), key=lambda p: p.stat().st_mtime)
    return runs[-1] if runs else RUNS / "tt_*"


def main(argv):
    wd = pathlib.Path(argv[1]) if len(argv) > 1 else newest_run()
    dat = wd / "ac.dat"
    if not dat.exists():
        print(f"plot_channel: {dat} is missing; run benches/channel.py first", file=sys.stderr)
        return 1
    d = np.loadtxt(dat, ndmin=2)
    f = d[:, 0]
    s21_db = 20 * np.log10(np.abs(2 * (d[:, 1] + 1j * d[:, 2])))
    keep = f <= 20e9
    k = int(np.argmin(np.abs(f - 6.4e9)))
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    ax.plot(f[keep] / 1e9, s21_db[keep], lw=1.5, color="tab:blue")
    ax.plot([f[k] / 1e9], [s21_db[k]], "o", color="tab:red")
    ax.annotate(f"{s21_db[k]:.2f} dB at 6.4 GHz", (f[k] / 1e9, s21_db[k]),
                textcoords="offset points", xytext=(8, 8), fontsize=8)
    ax.set_xlim(0, 20)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB)")
    ax.set_title("4 mm interposer trace alone, 50 ohm, tt", fontsize=9)
    ax.grid(True, lw=0.4)
    fig.text(0.01, 0.01, "run: python3 benches/channel.py --corner tt", fontsize=6, color="0.4")
    fig.tight_layout()
    fig.savefig(OUT, dpi=100)
    print(f"wrote {OUT} ({OUT.stat().st_size} bytes) from {dat}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
