#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plot_model.py    Eyes of the lane and the model, and the bathtub
# ---------------------------------------------------------------------------------------------
"""Draw doc/plots/eye_<corner>.png and bathtub_<corner>.png from a lane run's folder.

Usage: python3 benches/plot_model.py RUN_FOLDER CORNER [OUT_DIR]

RUN_FOLDER is the folder a lane run worked in (by hand the one it prints or was given with
--workdir; under signoff build/signoff/ambl/spec/lane/<corner>). It holds model.json (the block figures), train/train.json
(the logic's codes) and lane/lane.dat (the whole deck). The eye plot draws the transistor lane's
sampler input and the model's waveform over the same bit streams, each folded at two UI, with
vref and the even and odd samplers' sampling instants. The bathtub is the model's estimate at
the first training's codes, with the aggressors at their worst phase and random jitter and noise
as one Gaussian at each edge.
No simulation is run here.
"""
import importlib.util
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from scipy.special import erfc  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ambl import eye, lanecheck, model, prbs, txclk  # noqa: E402

UI_PS = model.UI_PS
T6_PS = model.T6_PS


def lane_module():
    spec = importlib.util.spec_from_file_location("lane_bench", ROOT / "benches" / "lane.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def save_small(fig, path):
    """The figure as a PNG of 64 colours: the overlaid traces of an eye make a large true-colour
    file."""
    import io
    from PIL import Image
    buf = io.BytesIO()
    fig.savefig(buf, format="png")
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(64).save(path, optimize=True)


def fold_two_ui(ax, t, v, phase, colour, label):
    span = 2 * UI_PS
    k0, k1 = np.floor((t[0] - phase) / span) + 1, np.floor((t[-1] - phase) / span) - 1
    for n, k in enumerate(np.arange(k0, k1)):
        a = phase + k * span - UI_PS / 2
        sel = (t >= a) & (t <= a + span)
        ax.plot(t[sel][::4] - a, 1e3 * v[sel][::4], lw=0.5, color=colour, alpha=0.35,
                label=label if n == 0 else None)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    wd, corner = pathlib.Path(argv[1]), argv[2]
    out_dir = pathlib.Path(argv[3]) if len(argv) == 4 else ROOT / "doc" / "plots"
    for need in ("model.json", "train/train.json", "lane/lane.dat"):
        if not (wd / need).exists():
            print(f"plot_model: {wd / need} is missing; run benches/lane.py first", file=sys.stderr)
            return 1
    lane = lane_module()
    blocks = model.load(wd / "model.json")
    link = model.Link(blocks)
    trained = json.loads((wd / "train" / "train.json").read_text())
    code, vref_code = int(trained["dly_code"]), int(trained["vref_code"])
    trims = model.Trims(int(trained["cko_trim"]))
    tx = blocks["tx"]

    # the lane's own streams and its waveform
    n_words = lane.N_WORDS
    sent_bits = prbs.bits_from_words(prbs.prbs7_words(n_words))
    tstop = lane.lane_stop_ps(tx, n_words)
    t, cols = lanecheck.read_transient(wd / "lane" / "lane.dat", tstop, len(lane.lane_saves()))
    dq, vref_w, cke, cko = cols[0], cols[1], cols[2], cols[3]
    vref = float(np.mean(vref_w[t > lane.T0_PS]))
    flight = lane.flight_ps(tx)
    t_lo = txclk.bit_time_ps(0, 0, "tt", lane.T0_PS) + flight
    t_hi = txclk.bit_time_ps(n_words - 1, 16, "tt", lane.T0_PS) + flight
    keep = (t > t_lo) & (t < t_hi)
    tm = np.arange(t_lo, t_hi, 0.5)
    vm = link.stream_waveform(sent_bits, lane.aggressor_streams(tx, tstop), tm)

    fig, axes = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=72, sharey=True)
    for ax, (tt, vv, colour, name) in zip(axes, ((t[keep], dq[keep], "tab:blue", "transistor lane"),
                                                 (tm, vm, "tab:green", "model"))):
        phase = eye.bit_phase_ps(tt, vv, vref, UI_PS)
        fold_two_ui(ax, tt, vv, phase, colour, name)
        for s, style in (("e", "-"), ("o", "--")):
            if name == "model":
                inst = link.clock_phase(s, code, trims.cko) + link.instant
            else:
                edges = lanecheck.rising_edges(t, cke if s == "e" else cko, link.vdd / 2)
                inst = eye.circular_mean_ps(edges[(edges > t_lo) & (edges < t_hi)], T6_PS)
                inst += link.instant
            x = (inst - phase + UI_PS / 2) % (2 * UI_PS)
            ax.axvline(x, color="k", lw=0.7, ls=style, label=f"ck_{s}")
        ax.axhline(1e3 * vref, color="tab:red", lw=0.8, ls=":", label="vref")
        ax.set_xlim(0, 2 * UI_PS)
        ax.set_xlabel("time in two UI (ps)")
        ax.set_title(f"{name} at {corner}", fontsize=9)
        ax.grid(True, lw=0.4)
        ax.legend(fontsize=6, loc="upper right")
    axes[0].set_ylabel("sampler input dq (mV)")
    fig.tight_layout()
    out_dir.mkdir(parents=True, exist_ok=True)
    save_small(fig, out_dir / f"eye_{corner}.png")

    # bathtub of each sampler at the trained codes, aggressors at their worst phase
    dv, _ = link.voltage_band()
    vth = model.vref_volts(vref_code, link.vdd)
    phase, _ = link.worst_phase(code, vref_code, trims=trims)
    fig, ax = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for s, (tau_s, parity) in link.sampling_points(code, trims.cko).items():
        edges, slopes = link.open_interval(tau_s, parity, link.threshold(s, vth), dv,
                                           phase_ps=phase, slopes=True)
        if edges is None:
            continue
        x = np.arange(edges[0] - 5, edges[1] + 5, 0.25)
        left, right = (model.edge_sigma_ps(k) for k in slopes)
        ber = 0.5 * erfc((x - edges[0]) / (left * np.sqrt(2))) + \
            0.5 * erfc((edges[1] - x) / (right * np.sqrt(2)))
        ax.semilogy(x - tau_s, np.clip(ber, 1e-18, 1), label=f"ck_{s}")
    ax.axhline(model.BER, color="tab:red", lw=0.8, ls="--", label="1e-12")
    ax.axvline(0, color="k", lw=0.7, label="trained instant")
    ax.set_ylim(1e-18, 1)
    ax.set_xlabel("sampling time from the trained instant (ps)")
    ax.set_ylabel("bit error ratio (estimate)")
    ax.set_title(f"Model bathtub at {corner}, code {code}, vref code {vref_code}", fontsize=9)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=7)
    fig.tight_layout()
    save_small(fig, out_dir / f"bathtub_{corner}.png")
    print(f"plot_model: wrote eye_{corner}.png and bathtub_{corner}.png in {out_dir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
