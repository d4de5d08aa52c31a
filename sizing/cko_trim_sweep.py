#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------
# cko_trim_sweep.py    Sizing sweep of strb_buf's ck_o trim
# ---------------------------------------------------------------------------------------------
"""strb_buf with its whole load behind a spine-like edge, at trim codes 0, 32 and 63.

    python3 sizing/cko_trim_sweep.py [--corner tt,ss,ff] [--high 78.125] [--variant pp,pn,np,nn,cu,cf[,p1,n1[,p3,n3]]]

Prints, for each variant and corner: ck_e's and ck_o's rising delays from the input crossing,
ck_o's delay at codes 0 and 63 less at code 32, the high phases of both clocks at every code and
the CPU time. --high sets the input's high phase (ps); a short one stands for a seed whose strobe
reaches strb_buf with a narrow pulse (about 64 ps at ss, seed 2102).
"""
import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ambl import spice, strobe  # noqa: E402

RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "cko_trim_sweep"
T = strobe.T_PS
EDGE_PS = 20.0
PERIODS = 6


def variant(sizes, cu, cf, first=(3, 2), restore=None):
    """The cell text with the predrivers' fins (pp, pn, np, nn), the unit capacitor and the
    fixed capacitor on the nmos gate changed."""
    text = (ROOT / "spice/cells/strb_buf.sp").read_text()
    devices = [(f"N{s}2{k}", n) for s in "eo" for k, n in zip(("pp", "pn", "np", "nn"), sizes)]
    devices += [(f"N{s}1{k}", n) for s in "eo" for k, n in zip("pn", first)]
    if restore:
        devices += [(f"N{s}3p{k}", n) for s in "eo" for k, n in zip("pn", restore)]
    for dev, nfin in devices:
        text = re.sub(rf"^({dev}\s+(?:\S+\s+){{5}})nfin=\d+ asej=\{{\d+\*afin\}} adej=\{{\d+\*afin\}}"
                      rf" psej=\{{\d+\*pfin\}} pdej=\{{\d+\*pfin\}}",
                      lambda m: (f"{m.group(1)}nfin={nfin} asej={{{nfin}*afin}} adej={{{nfin}*afin}}"
                                 f" psej={{{nfin}*pfin}} pdej={{{nfin}*pfin}}"), text, flags=re.M)
    text = re.sub(r"^(Cf_\S+ \S+ \S+ )\{[0-9.]+f", rf"\g<1>{{{cf}f", text, flags=re.M)
    return re.sub(r"\*[0-9.]+f\*cfac\}", f"*{cu}f*cfac}}", text)


def deck(corner, buf_text, code, high_ps):
    cells = "\n".join((ROOT / "spice/cells" / f"{c}.sp").read_text() for c in strobe.LOAD_CELLS)
    pw = high_ps - EDGE_PS
    return "\n".join([
        "* strb_buf trim sweep", spice.header_text(corner), buf_text, cells,
        "\n".join((ROOT / "spice/parents" / f"{p}.sp").read_text() for p in strobe.LOAD_PARENTS),
        "Vrx vdd_rx 0 {vdd}",
        f"Vin in 0 PULSE(0 {{vdd}} 200p {EDGE_PS:g}p {EDGE_PS:g}p {pw:g}p {T:g}p)",
        "Rin in in_r 50",
        "Nd1p d1 in_r vdd_rx vdd_rx pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}",
        "Nd1n d1 in_r 0 0 nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}",
        "Nd2p a d1 vdd_rx vdd_rx pmos_lvt nfin=6 asej={6*afin} adej={6*afin} psej={6*pfin} pdej={6*pfin}",
        "Nd2n a d1 0 0 nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}",
        "Cbr a 0 {8f*cfac*wlf}",
        strobe.buf_line("a")]
        + strobe.trim_lines(code) + strobe.load_lines(supply="vdd_rx") + strobe.buf_initial_lines() + [
        ".ic v(d1)={vdd} v(a)=0", ".options klu",
        f".tran 1p {200 + (PERIODS + 0.5) * T:g}p 0 1p uic",
        ".control", "run", "wrdata sw.dat v(a) v(ck_e) v(ck_o)", ".endc", ".end"]) + "\n"


def one(corner, buf_text, code, high_ps, tag):
    wd = RUNS / tag / f"{corner}_{code}"
    spice.run(deck(corner, buf_text, code, high_ps), wd, outputs=["sw.dat"], name="sw")
    t, (a, ce, co) = spice.read_wrdata(wd / "sw.dat")
    t = t * 1e12
    vdd = strobe.vdd_of(corner)
    ar, af = (strobe.crossings(t, a, vdd / 2, r) for r in (True, False))
    er, ef = (strobe.crossings(t, ce, vdd / 2, r) for r in (True, False))
    orr, of = (strobe.crossings(t, co, vdd / 2, r) for r in (True, False))
    k = 3
    t_ar, t_af = ar[k], af[k]

    def after(x, t0):
        x = x[x > t0]
        return x[0] if len(x) else np.nan
    e_up, o_up = after(er, t_ar), after(orr, t_af)
    return {"e": e_up - t_ar, "o": o_up - t_af, "e_high": after(ef, e_up) - e_up,
            "o_high": after(of, o_up) - o_up}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt,ss,ff")
    ap.add_argument("--high", type=float, default=T / 2)
    ap.add_argument("--variant", action="append", help="pp,pn,np,nn fins, cu fF, cf fF, first inverter p, n, restoring inverter p, n (repeatable)")
    ap.add_argument("--jobs", type=int, default=4)
    a = ap.parse_args()
    variants = [tuple(v.split(",")) for v in (a.variant or ["12,6,2,6,0.3,1.2"])]
    jobs = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as pool:
        for v in variants:
            text = variant([int(x) for x in v[:4]], float(v[4]), float(v[5]),
                           tuple(int(x) for x in v[6:8]) if len(v) > 6 else (3, 2),
                           tuple(int(x) for x in v[8:10]) if len(v) > 8 else None)
            tag = "_".join(v) + f"_h{a.high:g}"
            for corner in a.corner.split(","):
                for code in (0, 32, 63):
                    jobs.append(((v, corner, code),
                                 pool.submit(one, corner, text, code, a.high, tag)))
        res = {key: f.result() for key, f in jobs}
    for v in variants:
        for corner in a.corner.split(","):
            r = [res[(v, corner, c)] for c in (0, 32, 63)]
            print(f"{','.join(v)} {corner} high={a.high:g}: ck_e {r[1]['e']:.1f} ps, ck_o "
                  f"{r[1]['o']:.1f} ps at 32, trim {r[0]['o'] - r[1]['o']:+.2f} / {r[2]['o'] - r[1]['o']:+.2f} ps,"
                  f" ck_e high {r[1]['e_high']:.1f}, ck_o high {r[0]['o_high']:.1f} / {r[1]['o_high']:.1f} /"
                  f" {r[2]['o_high']:.1f} ps (codes 0/32/63)")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    main()
