#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# crossed.py    Block benches at the crossed corners
# ---------------------------------------------------------------------------------------------
"""Every block's shortest bench at the crossed corners of benches/crossed.toml, outside CI.

    python3 benches/crossed.py [--corners x_ss_high_cold,...] [--blocks zq,sampler,...]
                               [--jobs 2] [--out DIR] [--list]

Each run gets a new folder under the output folder, the bench's stdout and stderr, and a row
in results.csv there (corner, block, command, figures, CPU s, verdict). The table is printed at
the end. A run that exits non-zero, or whose figures are missing, fails.
"""
import argparse
import csv
import datetime
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import threading

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ambl import corners  # noqa: E402

RUNS = pathlib.Path("/tmp/ambl/crossed")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)\s*$")
ZQ_AC_CORNER = "x_ss_fast_rc"
RC_CORNERS = ("x_ss_fast_rc", "x_ff_slow_rc")


# ---------------------------------------------------------------------------------------------
# judges: (pass, reasons) from a run's figures and its corner
# ---------------------------------------------------------------------------------------------

def need(fig, *names):
    missing = [n for n in names if n not in fig]
    if missing:
        raise KeyError(", ".join(missing))
    return [fig[n] for n in names]


def judge_drv(fig, c):
    n_pu, n_pd, pu, pd, sign = need(fig, "n_pu", "n_pd", "pu_ohm", "pd_ohm", "boost_sign_ok")
    mono_pu, mono_pd = need(fig, "monotonic_pu", "monotonic_pd")
    bad = []
    for half, n, z in (("pull-up", n_pu, pu), ("pull-down", n_pd, pd)):
        if not 44 <= z <= 56:
            bad.append(f"{half} {z:.2f} ohm outside 44 to 56")
        if n >= 64:
            bad.append(f"{half} needs all 64 segments")
    if not (mono_pu and mono_pd):
        bad.append("impedance not monotonic in the count")
    if sign != 1:
        bad.append("boost sign or window check failed")
    return bad


def judge_ser(fig, c):
    errors, bits = need(fig, "ser_errors", "ser_bits")
    return [f"{errors:g} bit errors"] * (errors != 0) + ["no bits compared"] * (bits <= 0)


def judge_sampler(fig, c):
    (resolve,) = need(fig, "resolve_ps")
    return [f"resolve {resolve:.1f} ps over 60"] * (resolve > 60)


def judge_demux(fig, c):
    errors, bits = need(fig, "word_bit_errors", "bits_compared")
    return [f"{errors:g} word bit errors"] * (errors != 0) + ["no bits compared"] * (bits <= 0)


def judge_vref(fig, c):
    step, inl, dnl, settle = need(fig, "step_mv", "inl_lsb", "dnl_lsb", "settle_ns")
    ideal = 1e3 * c["vdd"] / 128
    bad = []
    if abs(step / ideal - 1) > 0.02:
        bad.append(f"step {step:.3f} mV against vdd/128 = {ideal:.3f} mV")
    if abs(inl) > 0.5 or abs(dnl) > 0.5:
        bad.append(f"INL {inl:.3f} or DNL {dnl:.3f} LSB over 0.5")
    if settle > 20:
        bad.append(f"settles in {settle:.1f} ns, over 20")
    return bad


def judge_zq(fig, c):
    pu, pd, pu_code, pd_code, err = need(fig, "pu_ohm", "pd_ohm", "pu_code", "pd_code", "zq_err")
    bad = []
    for half, z, code in (("pull-up", pu, pu_code), ("pull-down", pd, pd_code)):
        if not 44 <= z <= 56:
            bad.append(f"{half} {z:.2f} ohm outside 44 to 56")
        if code in (0, 63):
            bad.append(f"{half} code {code:g} at an end")
    if err != 0:
        bad.append("zq_cal flagged an error")
    if "rl_db" in fig and fig["rl_db"] < 8:
        bad.append(f"return loss {fig['rl_db']:.2f} dB under 8")
    return bad


def judge_dly(fig, c):
    step, rng, mono = need(fig, "step_max_ps", "range_ps", "monotonic")
    bad = []
    if step > 4:
        bad.append(f"step {step:.2f} ps over 4")
    if rng < 94:
        bad.append(f"range {rng:.1f} ps under 94")
    if mono != 1:
        bad.append("not monotonic")
    return bad


def judge_channel(fig, c):
    need(fig, "loss_db", "z0_ohm", "delay_ps", "xtalk_a_mv", "xtalk_b_mv")
    return []


# ---------------------------------------------------------------------------------------------
# the plan: block -> (command after the corner, judge, figures shown, crossings)
# ---------------------------------------------------------------------------------------------

ALL = None
BLOCKS = {
    "zq": (["benches/blocks/zq.py", "--seeds", "none"], judge_zq,
           ("pu_ohm", "pd_ohm", "pu_code", "pd_code", "null_code", "hysteresis_mv", "rl_db",
            "cpad_high_ff", "cpad_low_ff"), ALL),
    "sampler": (["benches/blocks/sampler.py", "--no-kickback"], judge_sampler,
                ("resolve_pos_ps", "resolve_neg_ps", "hold_glitch_mv"), ALL),
    "vref": (["benches/blocks/vref.py"], judge_vref,
             ("step_mv", "inl_lsb", "dnl_lsb", "settle_ns", "settle_step_ns"), ALL),
    "drv": (["benches/blocks/drv.py", "zsweep", "boost"], judge_drv,
            ("n_pu", "n_pd", "pu_ohm", "pd_ohm", "bst0_tr_pad_ps", "bst0_tf_pad_ps", "unit_ps"), ALL),
    "demux": (["benches/blocks/demux.py", "--chain-only"], judge_demux,
              ("bits_compared", "word_bit_errors", "ck_e_lag_ps", "sr_hold_slack_ps",
               "load_q_droop_mv"), ALL),
    "channel": (["benches/channel.py"], judge_channel,
                ("loss_db", "z0_ohm", "delay_ps", "xtalk_a_mv", "xtalk_b_mv"), RC_CORNERS),
    "ser": (["benches/blocks/ser.py"], judge_ser,
            ("ser_errors", "ser_bits", "ser_tck_ps", "ser_vmargin_mv", "ser_tr_ps"), ALL),
    "dly": (["benches/blocks/dly.py", "--nominal"], judge_dly,
            ("step_max_ps", "step_min_ps", "range_ps", "monotonic", "dcd_ps", "switch_margin_ps"),
            ("x_ss_high_cold", "x_ff_low_hot", "x_ff_low_cold", "x_ss_fast_rc", "x_ff_slow_rc")),
}
ORDER = ("zq", "sampler", "vref", "drv", "demux", "channel", "ser", "dly")


def plan(corner_names, blocks):
    """(corner, block) in run order: block by block, the dly scan last."""
    jobs = []
    for block in ORDER:
        if block not in blocks:
            continue
        where = BLOCKS[block][3]
        names = corner_names if where is ALL else [c for c in where if c in corner_names]
        jobs += [(c, block) for c in names]
    return jobs


def command(corner_name, block, folder):
    script, *rest = BLOCKS[block][0]
    args = ["python3", script, "--corner", corner_name]
    if block == "drv":
        args += ["--workdir", str(folder / "work")]
    if block == "zq":
        args += ["--ac" if corner_name == ZQ_AC_CORNER else "--no-ac"]
    return args + rest


# ---------------------------------------------------------------------------------------------
# one run
# ---------------------------------------------------------------------------------------------

def parse_figures(text):
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run_one(corner_name, block, folder):
    folder.mkdir(parents=True)
    args = command(corner_name, block, folder)
    # the bench works by hand at a named corner: no signoff header, netlist or corner
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(folder / "work")
    (folder / "work").mkdir()
    with open(folder / "stdout.txt", "w") as out, open(folder / "stderr.txt", "w") as err:
        proc = subprocess.Popen(args, cwd=ROOT, env=env, stdout=out, stderr=err)
        # wait4 gives the CPU time of the bench and of every ngspice run it waited for
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / "stdout.txt").read_text()
    fig = parse_figures(text)
    judge, shown = BLOCKS[block][1], BLOCKS[block][2]
    try:
        bad = judge(fig, corners.corner(corner_name))
    except KeyError as exc:
        bad = [f"figures missing: {exc.args[0]}"]
    if proc.returncode != 0:
        tail = (folder / "stderr.txt").read_text().strip().splitlines()
        bad.insert(0, f"exit {proc.returncode}" + (f": {tail[-1][:160]}" if tail else ""))
    figures = "; ".join(f"{k} {fig[k]:.4g}" for k in shown if k in fig)
    return {"corner": corner_name, "block": block, "command": " ".join(args),
            "figures": figures, "cpu_s": f"{cpu:.1f}", "verdict": "fail" if bad else "pass",
            "reason": "; ".join(bad), "folder": str(folder)}


FIELDS = ("corner", "block", "verdict", "figures", "reason", "cpu_s", "command", "folder")


def table(rows):
    lines = ["| corner | block | verdict | figures | reason | CPU s | command |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        cmd = re.sub(r" --workdir \S+", "", r["command"])
        lines.append(f"| {r['corner']} | {r['block']} | {r['verdict']} | {r['figures']} | "
                     f"{r['reason'] or '-'} | {r['cpu_s']} | `{cmd}` |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", help="comma-separated crossed corners (default: every one)")
    ap.add_argument("--blocks", help=f"comma-separated blocks of {', '.join(ORDER)} (default: all)")
    ap.add_argument("--jobs", type=int, default=2, help="benches at once, one ngspice each")
    ap.add_argument("--out", help=f"output folder (default: a new one under {RUNS})")
    ap.add_argument("--list", action="store_true", help="print the runs and stop")
    a = ap.parse_args(argv)

    known = list(corners.crossed())
    names = a.corners.split(",") if a.corners else known
    blocks = a.blocks.split(",") if a.blocks else list(ORDER)
    unknown = [n for n in names if n not in known] + [b for b in blocks if b not in BLOCKS]
    if unknown:
        print(f"crossed: unknown corner or block: {', '.join(unknown)}", file=sys.stderr)
        return 2
    jobs = plan(names, blocks)
    if a.list:
        for c, b in jobs:
            print(" ".join(command(c, b, pathlib.Path("RUN"))))
        return 0

    if a.out:
        out = pathlib.Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
    else:
        RUNS.mkdir(parents=True, exist_ok=True)
        stamp = datetime.datetime.now().strftime("%H%M")
        out = pathlib.Path(tempfile.mkdtemp(prefix=f"run_{stamp}_", dir=RUNS))
    results = out / "results.csv"
    new = not results.exists()
    lock = threading.Lock()
    rows, queue = [], list(jobs)

    with open(results, "a", newline="") as fh:
        writer = csv.DictWriter(fh, FIELDS)
        if new:
            writer.writeheader()

        def worker():
            while True:
                with lock:
                    if not queue:
                        return
                    c, b = queue.pop(0)
                    folder = pathlib.Path(tempfile.mkdtemp(prefix=f"{c}_{b}_", dir=out))
                    folder.rmdir()
                row = run_one(c, b, folder)
                with lock:
                    rows.append(row)
                    writer.writerow({k: row[k] for k in FIELDS})
                    fh.flush()
                    print(f"{row['corner']} {row['block']}: {row['verdict']} "
                          f"({row['cpu_s']} CPU s) {row['reason']}", flush=True)

        threads = [threading.Thread(target=worker) for _ in range(max(1, a.jobs))]
        for t in threads:
            t.start()
        for t in threads:
            t.join()

    rows.sort(key=lambda r: (ORDER.index(r["block"]), names.index(r["corner"])))
    print(table(rows))
    print(f"# results: {results}")
    return 1 if any(r["verdict"] == "fail" for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
