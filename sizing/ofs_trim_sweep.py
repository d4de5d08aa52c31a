#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# ofs_trim_sweep.py    Sizing sweep of the sampler's offset trim
# ---------------------------------------------------------------------------------------------
"""The sampler's trim at its nominal draw: trip against code, and resolve at chosen codes.

    python3 sizing/ofs_trim_sweep.py [--corner tt] [--unit 200] [--foot 4] [--switch 1,1,1,1,2,4]
                                     [--codes 0,31,32,33,63] [--resolve 0,31,32,63] [--jobs 2]

--unit is the resistance of the bit 0 branch (kohm; bit k has unit / 2^k), --foot the fins of the
clocked foot, --switch the fins of the six bit switches. Prints the trip after a 0 and after a 1,
their mean (the offset) at each code, the steps between the codes given, the worst resolve of
+-20 mV at each resolve code and the CPU time.
"""
import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import sampler  # noqa: E402

RUNS = pathlib.Path("/tmp/ambl/ofs_trim_sweep")


def device(name, nfin):
    return (f"nfin={nfin} asej={{{nfin}*afin}} adej={{{nfin}*afin}} psej={{{nfin}*pfin}} "
            f"pdej={{{nfin}*pfin}}")


def variant(unit_down, unit_up, balance=None):
    """The cell text with the trim's unit resistors changed (kohm; bit k is 2^k unit cells, so
    unit / 2^k, and the base branch one up unit); balance is (net, fF) of a balance capacitor
    or None."""
    text = (ROOT / "spice" / "cells" / "sampler.sp").read_text()
    values = {}
    for side, unit in (("d", unit_down), ("u", unit_up)):
        for k in range(5):
            values[f"R{side}{k}"] = unit / 2 ** k
    values["Rus"] = unit_up
    for name, r in values.items():
        text = re.sub(rf"^({name} \S+ \S+ )\{{[0-9.]+k\*rfac\}}", rf"\g<1>{{{r:.6g}k*rfac}}",
                      text, flags=re.M)
    text = re.sub(r"^Cbal .*\n", "", text, flags=re.M)
    if balance:
        net, c = balance
        text = text.replace("* wire loads, one a net\n",
                            f"Cbal {net} vss {{{c:.4g}f*cfac}}    ; trial\n* wire loads, one a net\n")
    return text


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def trips(hdr, cells, base, code, guess_mv):
    """Nominal trips at a code, to 0.125 mV, from a guess of the offset."""
    up = (guess_mv - 8.0, guess_mv + 8.0)
    down = (guess_mv - 12.0, guess_mv + 4.0)
    return sampler.trip_pair(hdr, cells, base / f"code{code}", code, None, f"trip{code}", up, down,
                             (2.0, 0.5, 0.125), widen=6)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--unit-down", type=float, default=85.0)
    ap.add_argument("--unit-up", type=float, default=70.0)
    ap.add_argument("--balance", help="net,fF of a balancing capacitor")
    ap.add_argument("--codes", default="0,31,32,33,63")
    ap.add_argument("--resolve", default="")
    ap.add_argument("--guess", default="", help="offset guesses (mV), one a code")
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    balance = (a.balance.split(",")[0], float(a.balance.split(",")[1])) if a.balance else None
    cell = variant(a.unit_down, a.unit_up, balance)
    hdr = sampler.header(a.corner)
    cells = cell + "\n" + sampler.cells_text(["vref_dac", "dff"])
    RUNS.mkdir(parents=True, exist_ok=True)
    base = pathlib.Path(tempfile.mkdtemp(prefix=f"{a.corner}_", dir=RUNS))
    (base / "sampler.sp").write_text(cell)
    codes = [int(c) for c in a.codes.split(",") if c]
    guesses = [float(g) for g in a.guess.split(",")] if a.guess else [0.0] * len(codes)
    rcodes = [int(c) for c in a.resolve.split(",") if c]
    start = cpu_s()
    with concurrent.futures.ThreadPoolExecutor(a.jobs) as pool:
        tjobs = {c: pool.submit(trips, hdr, cells, base, c, g) for c, g in zip(codes, guesses)}
        rjobs = {c: pool.submit(sampler.resolve, hdr, cells, base / f"resolve{c}", "sampler", c)
                 for c in rcodes}
        print(f"# folder {base}")
        offsets = {}
        for c, job in tjobs.items():
            up, down, width = job.result()
            offsets[c] = (up + down) / 2
            print(f"trip code {c:2d}: up {up:+8.3f} down {down:+8.3f} offset {offsets[c]:+8.3f} "
                  f"hysteresis {up - down:6.3f} width {width:.3f} mV", flush=True)
        for c, job in rjobs.items():
            pos, neg, glitch = job.result()
            print(f"resolve code {c:2d}: +20 mV {pos:.2f} ps, -20 mV {neg:.2f} ps, glitch {glitch:.1f} mV",
                  flush=True)
    order = sorted(offsets)
    for lo, hi in zip(order, order[1:]):
        print(f"step {lo:2d} to {hi:2d}: {(offsets[hi] - offsets[lo]) / (hi - lo):+.3f} mV a code")
    print(f"cpu_s = {cpu_s() - start:.1f}")


if __name__ == "__main__":
    main()
