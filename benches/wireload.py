#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# wireload.py    every margin at wlf = 1 and wlf = 2
# ---------------------------------------------------------------------------------------------
"""make wireload: the sign-off benches and the driver's pad capacitance at both wire loads.

    python3 benches/wireload.py --corner ss
"""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ambl import corners  # noqa: E402

BENCHES = ("lane", "model", "zq", "dly", "sampler")
LOADS = (1.0, 2.0)

# label, bench, printed name, unit, where the figure comes from, the worse of several values
FIGURES = (
    ("lane errors", "lane", "errors", "bits", "schematic", max),
    ("lane bits compared", "lane", "bits_compared", "bits", "schematic", min),
    ("eye height at the sampling instant", "lane", "eye_height_mv", "mV", "schematic", min),
    ("eye width", "lane", "eye_width_ui", "UI", "schematic", min),
    ("energy", "lane", "energy_pj_bit", "pJ/bit", "schematic", max),
    ("lane deck cost", "lane", "cpu_s_bit", "CPU s/bit", "schematic", max),
    ("timing margin at 1e-12", "model", "margin_ui", "UI", "model", min),
    ("training time", "model", "train_us", "us", "model and the logic's RTL", max),
    ("driver at the pad, high", "drv", "cpad_high_ff", "fF", "schematic", max),
    ("driver at the pad, low", "drv", "cpad_low_ff", "fF", "schematic", max),
    ("return loss", "zq", "rl_db", "dB", "schematic", min),
    ("strobe delay range, every seed", "dly", "range_ps", "ps", "schematic", min),
    ("strobe largest step, every seed", "dly", "step_max_ps", "ps", "schematic", max),
    ("ck_o trim, largest step", "dly", "cko_step_max_ps", "ps", "schematic", max),
    ("ck_o high phase, shortest", "dly", "cko_high_min_ps", "ps", "schematic", min),
    ("sampler resolve, 20 mV", "sampler", "resolve_ps", "ps", "schematic", max),
)

# figures the table asks for whose bench is not in this tree: label, pending key
NOT_BUILT = (
    ("each clock's low and high levels", "dly_clock_levels"),
    ("receive chain setup and hold slack", "rxchain"),
)

LINE = re.compile(r"^(\w+) (\S+) wlf=([0-9.]+): (.*)$")


def read_runs(folder, corner):
    """Each bench's printed figures from its run's command log: {(bench, wlf): {name: value}}."""
    out = {}
    for bench in BENCHES:
        for wlf in LOADS:
            log = pathlib.Path(folder) / "spec" / bench / f"{corner}_wlf_{wlf:.1f}" / "command.log"
            out[(bench, wlf)] = parse_printed(log.read_text()) if log.is_file() else {}
    return out


def failures(text):
    """signoff sim's summary lines of runs that stopped: {(bench, wlf): reason}."""
    out = {}
    for line in text.splitlines():
        m = LINE.match(line.strip())
        if m and m.group(1) in BENCHES and "exited with" in m.group(4):
            out[(m.group(1), float(m.group(3)))] = m.group(4).split("; see ")[0]
    return out


def parse_printed(text):
    """A bench's own 'name = value' lines: {name: [values in the order printed]}."""
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", text, re.M):
        try:
            value = float(m.group(2))
        except ValueError:
            continue
        out.setdefault(m.group(1), []).append(value)
    return out


def drv_figures(printed):
    """The pad capacitance at both loads, keyed as the sim's."""
    out = {}
    for wlf, suffix in ((1.0, ""), (2.0, "_wlf2")):
        out[("drv", wlf)] = {k: printed[f"{k}{suffix}"] for k in ("cpad_high_ff", "cpad_low_ff")
                             if f"{k}{suffix}" in printed}
    return out


def table(figures, corner, runs):
    """The table's lines and the count of figures missing."""
    lines = [f"| figure at {corner} | wlf = 1 | wlf = 2 | change | unit | from | run |",
             "|---|---|---|---|---|---|---|"]
    missing = 0
    for label, bench, name, unit, source, worse in FIGURES:
        vals = [figures.get((bench, w), {}).get(name) for w in LOADS]
        vals = [worse(v) if v else None for v in vals]
        cells = []
        for v in vals:
            if v is None or not math.isfinite(v):
                cells.append("none")
                missing += 1
            else:
                cells.append(f"{v:.4g}")
        change = f"{vals[1] - vals[0]:+.4g}" if None not in vals else "none"
        lines.append(f"| {label} | {cells[0]} | {cells[1]} | {change} | {unit} | {source} | "
                     f"{runs[bench]} |")
    for label, key in NOT_BUILT:
        lines.append(f"| {label} | not built | not built | none | | | pending row {key} |")
    return lines, missing


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                          capture_output=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "spice", "ambl", "benches",
                            "signoff"], cwd=ROOT).returncode
    return head + (" with local edits" if dirty else "")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="ss", choices=list(corners.corners()))
    ap.add_argument("--jobs", type=int, default=4, help="cores for signoff sim (default 4)")
    ap.add_argument("--out", help="run folder (default a new one under the system's temporary "
                                  "folder)")
    a = ap.parse_args(argv)
    out = pathlib.Path(a.out or tempfile.mkdtemp(prefix=f"wireload-{a.corner}-"))
    out.mkdir(parents=True, exist_ok=True)
    rev = commit()
    print(f"* run folder {out}, commit {rev}", flush=True)

    # sign-off benches at both loads
    loads = ",".join(f"{w:g}" for w in LOADS)
    cmd = ["signoff", "sim", "signoff/ambl.toml", *BENCHES, "--corner", a.corner,
           "--at", f"wlf={loads}", "-j", str(a.jobs), "--out", str(out / "signoff")]
    sim = subprocess.run(cmd, cwd=ROOT, text=True, capture_output=True)
    (out / "signoff.log").write_text(sim.stdout + sim.stderr)
    figures = read_runs(out / "signoff", a.corner)
    stopped = failures(sim.stdout)
    print(f"* {' '.join(cmd[:-2])}: exit {sim.returncode}", flush=True)

    # the driver's pad capacitance, both loads in one run
    dcmd = [sys.executable, "benches/blocks/drv.py", "--corner", a.corner, "--workdir",
            str(out / "drv"), "cpad"]
    drv = subprocess.run(dcmd, cwd=ROOT, text=True, capture_output=True)
    (out / "drv.log").write_text(drv.stdout + drv.stderr)
    figures.update(drv_figures(parse_printed(drv.stdout)))
    print(f"* python3 benches/blocks/drv.py --corner {a.corner} cpad: exit {drv.returncode}")
    runs = {b: f"signoff sim, {rev}" for b in BENCHES}
    runs["drv"] = f"drv bench, {rev}"

    lines, missing = table(figures, a.corner, runs)
    print("\n".join(lines))
    for (bench, wlf), got in sorted(figures.items()):
        if not got or (bench, wlf) in stopped:
            why = stopped.get((bench, wlf), "no command log")
            print(f"* {bench} at wlf = {wlf:g}: {why}")
    if sim.returncode or drv.returncode or missing:
        print(f"* wireload: {missing} figures missing; signoff sim exit {sim.returncode}, drv "
              f"exit {drv.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
