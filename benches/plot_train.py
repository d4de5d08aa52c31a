#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# plot_train.py    Delay and vref sweeps of one training run
# ---------------------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ambl import train  # noqa: E402

SWEEPS = (("dly", "strobe delay code", "dly_code"), ("vref", "vref code", "vref_code"))


def draw(result, out):
    figure, axes = plt.subplots(1, 2, figsize=(7.0, 2.6), dpi=100)
    for axis, (phase, label, chosen) in zip(axes, SWEEPS):
        points = [(code, passed) for p, code, passed, _ in result["trace"] if p == phase]
        if not points:
            raise train.TrainError(f"the trace holds no {phase} sweep")
        codes = [code for code, _ in points]
        passed = [int(ok) for _, ok in points]
        axis.step(codes, passed, where="mid", color="0.3", linewidth=1.0)
        axis.plot([c for c, ok in points if ok], [1] * sum(passed), "|", color="tab:green",
                  markersize=6)
        axis.plot([c for c, ok in points if not ok], [0] * (len(points) - sum(passed)), "|",
                  color="tab:red", markersize=6)
        code = result[chosen]
        axis.axvline(code, color="tab:blue", linewidth=1.2)
        axis.annotate(f"{code}", (code, 0.5), xytext=(4, 0), textcoords="offset points",
                      color="tab:blue", fontsize=8)
        axis.set_xlabel(label, fontsize=8)
        axis.set_yticks([0, 1], ["fail", "pass"], fontsize=8)
        axis.set_ylim(-0.2, 1.2)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)

    title = "Eye training"
    if result.get("corner"):
        title += f" at {result['corner']}"
    if result.get("train_us") is not None:
        title += f", {result['train_us']:.3f} us"
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the sweeps of a training results file")
    parser.add_argument("results", help="the JSON results file that ambl.train.run() writes")
    parser.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    try:
        result = train.read_results(args.results)
        draw(result, args.out)
    except train.TrainError as exc:
        print(f"plot_train: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
