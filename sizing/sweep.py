"""Sizing tables of the slice: gm/ID tables of nmos_lvt and pmos_lvt, and inverter delays.

Every block is sized from these tables, which are cited beside its devices. Regenerate with
`python3 sizing/sweep.py` from the repository root; run folders go to a new folder under the system's temporary folder.

gm/ID table (sizing/gmid_<dev>_<p>.csv), one device of nfin=1, source and bulk at 0, |vds| = vdd/2:
    id      = drain current of a DC sweep of vgs in 1 mV steps
    gm/ID   = (ln id(vgs + 5 mV) - ln id(vgs - 5 mV)) / 10 mV    central difference of ln id
    gm      = gm/ID * id
    gds     = (id(vds + 5 mV) - id(vds - 5 mV)) / 10 mV          two more DC sweeps at vds +- 5 mV
    ft      = gm / (2 pi Cgg)                                   Cgg = the OSDI BSIM-CMG operating-point
                                                                 cgg, saved along the DC sweep
The pmos is swept in magnitudes (gate and drain below its grounded source). Rows every 10 mV from
0 to vdd, plus vdd itself when vdd is not on the 10 mV grid.

Self-checks that fail the run: the numerical gm against the model's own gm, and the
operating-point cgg against an ac gate current (Cgg = |Im Ig| / (2 pi f) at 1 GHz) at vgs = vdd.

Inverter delay table (sizing/delay_inv_<p>.csv): ideal rail-to-rail pulse (15 ps edges) -> driving
inverter of n fins -> inverter under test of n fins -> fanout copies of itself; every net of the
bench carries the wire load 0.15 fF x cfac x wlf of the cell convention. tpd is the mean of the
rising and falling 50 % delays (input of the inverter under test to its output), tr the mean of
the 20-80 % rise and 80-20 % fall times of its output.
"""
import concurrent.futures
import math
import pathlib
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ambl import corners, spice  # noqa: E402

OUT = ROOT / "sizing"
RUNS = pathlib.Path(tempfile.mkdtemp(prefix="sizing_"))
CORNERS = ("tt", "ss", "ff")
DEVICES = ("nmos_lvt", "pmos_lvt")
NFIN = (1, 2, 3, 4, 6, 8, 12, 16)
FANOUT = (1, 2, 4, 8)
STEP_MV = 1         # DC sweep step, mV
H_MV = 5            # half-span of the central differences (gm/ID in vgs, gds in vds), mV
ROW_MV = 10         # table row step, mV
GM_TOL = 0.02       # numerical gm against the model's gm, where id > 1 nA
CGG_TOL = 0.01      # operating-point cgg against the ac gate current
MAX_WORKERS = 2     # at most two ngspice runs at once
GMID_COLUMNS = "vgs_v,id_ua_per_fin,gm_id_per_v,ft_ghz,gds_us_per_fin"
DELAY_COLUMNS = "nfin,fanout,tpd_ps,tr_ps"


def mv(volts):
    """A voltage on the 1 mV grid, as an integer number of mV."""
    n = round(volts * 1000)
    if abs(n - volts * 1000) > 1e-6:
        raise ValueError(f"{volts} V is not on the 1 mV grid")
    return n


def gmid_deck(corner, dev):
    """DC sweeps of one nfin=1 device at vds = vdd/2 and vdd/2 +- 5 mV, plus the ac check."""
    vdd = corners.corner(corner)["vdd"]
    vd0 = vdd / 2
    h = H_MV / 1000
    step = STEP_MV / 1000
    lo, hi = -h, vdd + h
    # the sources hang from ground, so the pmos sees negative gate and drain voltages for positive
    # swept values; the drain current is -i(vd) for both devices
    if dev == "nmos_lvt":
        src = f"vd d 0 dc {vd0:.6g}\nvg g 0 dc {vdd:.6g} ac 1\n"
    else:
        src = f"vd 0 d dc {vd0:.6g}\nvg 0 g dc {vdd:.6g} ac 1\n"
    return f"""gm/ID sweep of {dev}, nfin=1, |vds| = vdd/2, corner {corner}
{corners.header(corner)}.options reltol=1e-6 vntol=1e-9
{src}N1 d g 0 0 {dev} nfin=1 {junctions(1)}
.control
save i(vd) i(vg) @n1[cgg] @n1[gm]
dc vg {lo:.6g} {hi:.6g} {step:.6g}
wrdata mid.txt i(vd) @n1[cgg] @n1[gm]
alter vd dc={vd0 + h:.6g}
dc vg {lo:.6g} {hi:.6g} {step:.6g}
wrdata up.txt i(vd)
alter vd dc={vd0 - h:.6g}
dc vg {lo:.6g} {hi:.6g} {step:.6g}
wrdata dn.txt i(vd)
alter vd dc={vd0:.6g}
alter vg dc={vdd:.6g}
op
let cgg_op = @n1[cgg]
print cgg_op
ac lin 1 1e9 1e9
let cgg_ac = abs(imag(i(vg))) / (2 * pi * 1e9)
print cgg_ac
.endc
.end
"""


def converged_directly(workdir, name):
    """Fail when an operating point needed gmin or source stepping or a transient op.

    These benches have every node held by a source or a set logic level, so the Newton
    iteration must converge on its own; stepping means the tables would rest on a fallback.
    """
    log = (pathlib.Path(workdir) / f"{name}.log").read_text()
    for sign in ("gmin stepping", "source stepping", "Transient op"):
        if sign in log:
            raise spice.SimError(f"{name}: the operating point needed {sign}; see {workdir}")


def on_grid(path, ncols):
    """wrdata columns re-indexed by the swept voltage in mV: dict mV -> tuple of values."""
    sweep, cols = spice.read_wrdata(path)
    if len(cols) != ncols:
        raise spice.SimError(f"{path}: {len(cols)} columns, expected {ncols}")
    out = {}
    for k, v in enumerate(sweep):
        out[round(v * 1000)] = tuple(c[k] for c in cols)
    return out


def gmid_table(corner, dev):
    """Run one corner and device; return the table rows and a few check figures."""
    vdd = corners.corner(corner)["vdd"]
    work = RUNS / f"gmid_{dev}_{corner}"
    meas = spice.run(gmid_deck(corner, dev), work, expect=["cgg_op", "cgg_ac"],
                     outputs=["mid.txt", "up.txt", "dn.txt"], name=f"gmid_{dev}_{corner}")
    converged_directly(work, f"gmid_{dev}_{corner}")
    if abs(meas["cgg_op"] / meas["cgg_ac"] - 1) > CGG_TOL:
        raise spice.SimError(f"{dev} {corner}: op cgg {meas['cgg_op']:.4g} F and ac gate "
                             f"current {meas['cgg_ac']:.4g} F disagree")
    mid = on_grid(work / "mid.txt", 3)
    up = on_grid(work / "up.txt", 1)
    dn = on_grid(work / "dn.txt", 1)
    top = mv(vdd)
    points = list(range(0, top + 1, ROW_MV))
    if points[-1] != top:
        points.append(top)
    rows, worst_gm = [], 0.0
    for p in points:
        for grid in (mid, up, dn):
            for q in (p - H_MV, p, p + H_MV):
                if q not in grid:
                    raise spice.SimError(f"{dev} {corner}: no sweep point at {q} mV")
        i_d = -mid[p][0]
        i_hi, i_lo = -mid[p + H_MV][0], -mid[p - H_MV][0]
        if min(i_d, i_hi, i_lo) <= 0:
            raise spice.SimError(f"{dev} {corner} vgs={p} mV: drain current not positive")
        gm = i_d * (math.log(i_hi) - math.log(i_lo)) / (2 * H_MV / 1000)
        gds = (-up[p][0] + dn[p][0]) / (2 * H_MV / 1000)
        cgg = mid[p][1]
        gm_model = mid[p][2]
        if i_d <= 0 or gm <= 0 or cgg <= 0:
            raise spice.SimError(f"{dev} {corner} vgs={p} mV: id {i_d:.3g}, gm {gm:.3g}, "
                                 f"cgg {cgg:.3g}: not a valid operating point")
        if i_d > 1e-9:
            worst_gm = max(worst_gm, abs(gm / gm_model - 1))
        rows.append((p / 1000, i_d * 1e6, gm / i_d, gm / (2 * math.pi * cgg) / 1e9, gds * 1e6))
    if worst_gm > GM_TOL:
        raise spice.SimError(f"{dev} {corner}: numerical gm departs {worst_gm:.1%} from the "
                             f"model's gm")
    return rows, {"gm_dev": worst_gm, "cgg_op": meas["cgg_op"], "cgg_ac": meas["cgg_ac"]}


def junctions(n):
    """Junction geometry of an n-fin device, written as the cells write it (spice/junction.sp)."""
    return f"asej={{{n}*afin}} adej={{{n}*afin}} psej={{{n}*pfin}} pdej={{{n}*pfin}}"


def inv(name, a, y, n):
    return (f"N{name}p {y} {a} vdd vdd pmos_lvt nfin={n} {junctions(n)}\n"
            f"N{name}n {y} {a} 0 0 nmos_lvt nfin={n} {junctions(n)}\n")


def delay_deck(corner):
    """Every (nfin, fanout) bench of one corner in one deck, all fed by one ideal pulse."""
    vdd = corners.corner(corner)["vdd"]
    cw = "{0.15f*cfac*wlf}"
    body, meas, guess = [], [], []
    for n in NFIN:
        for fo in FANOUT:
            s = f"{n}_{fo}"
            body.append(f"* nfin={n} fanout={fo}")
            body.append(inv(f"drv_{s}", "in", f"a_{s}", n).rstrip())
            body.append(inv(f"dut_{s}", f"a_{s}", f"y_{s}", n).rstrip())
            guess += [f"v(a_{s})={vdd:.6g}", f"v(y_{s})=0"] + [f"v(z{k}_{s})={vdd:.6g}"
                                                              for k in range(fo)]
            body.append(f"Cw_a_{s} a_{s} 0 {cw}")
            body.append(f"Cw_y_{s} y_{s} 0 {cw}")
            for k in range(fo):
                body.append(inv(f"ld{k}_{s}", f"y_{s}", f"z{k}_{s}", n).rstrip())
                body.append(f"Cw_z{k}_{s} z{k}_{s} 0 {cw}")
            half = f"{{0.5*vdd}}"
            meas += [
                f".meas tran tpr_{s} trig v(a_{s}) val={half} fall=1 targ v(y_{s}) val={half} rise=1",
                f".meas tran tpf_{s} trig v(a_{s}) val={half} rise=1 targ v(y_{s}) val={half} fall=1",
                f".meas tran tr_{s} trig v(y_{s}) val={{0.2*vdd}} rise=1 "
                f"targ v(y_{s}) val={{0.8*vdd}} rise=1",
                f".meas tran tf_{s} trig v(y_{s}) val={{0.8*vdd}} fall=1 "
                f"targ v(y_{s}) val={{0.2*vdd}} fall=1",
            ]
    return f"""Inverter delay table, corner {corner}
{corners.header(corner)}.options reltol=1e-4
vsup vdd 0 dc {vdd:.6g}
vin in 0 pulse(0 {vdd:.6g} 50p 15p 15p 235p 500p)
Cw_in in 0 {cw}
{chr(10).join(body)}
* the logic levels with the input low, so that the operating point starts at its answer
{chr(10).join(".nodeset " + " ".join(guess[k:k + 8]) for k in range(0, len(guess), 8))}
.tran 0.25p 520p
{chr(10).join(meas)}
.end
"""


def delay_table(corner):
    names = []
    for n in NFIN:
        for fo in FANOUT:
            names += [f"{k}_{n}_{fo}" for k in ("tpr", "tpf", "tr", "tf")]
    meas = spice.run(delay_deck(corner), RUNS / f"delay_inv_{corner}", expect=names,
                     name=f"delay_inv_{corner}")
    converged_directly(RUNS / f"delay_inv_{corner}", f"delay_inv_{corner}")
    rows = []
    for n in NFIN:
        for fo in FANOUT:
            s = f"{n}_{fo}"
            vals = [meas[f"{k}_{s}"] for k in ("tpr", "tpf", "tr", "tf")]
            if min(vals) <= 0:
                raise spice.SimError(f"delay {corner} nfin={n} fo={fo}: non-positive {vals}")
            rows.append((n, fo, (vals[0] + vals[1]) / 2 * 1e12, (vals[2] + vals[3]) / 2 * 1e12))
    return rows


def write_csv(path, bench, columns, rows, fmt):
    lines = [f"# generated by sizing/sweep.py from {bench}; do not edit", columns]
    lines += [",".join(f.format(v) for f, v in zip(fmt, r)) for r in rows]
    path.write_text("\n".join(lines) + "\n")
    size = path.stat().st_size
    if size > 30 * 1024:
        raise RuntimeError(f"{path} is {size} bytes, over 30 KiB")


def gmid_bench(corner, dev):
    c = corners.corner(corner)
    return (f"a DC sweep of one {dev} of nfin=1 at corner {corner} ({c['vdd']:g} V, "
            f"{c['temp']:g} C), |vds| = vdd/2, |vgs| 0 to vdd in 1 mV steps, "
            f"gm/ID (as d ln id/dvgs) and gds by central differences of +-5 mV, ft = gm/(2 pi Cgg) with the model's "
            f"operating-point cgg")


def delay_bench(corner):
    c = corners.corner(corner)
    return (f"a transient at corner {corner} ({c['vdd']:g} V, {c['temp']:g} C, cfac {c['params']['cfac']:g}): "
            f"inverter of nfin fins on each side driven by an equal inverter from a 15 ps pulse, "
            f"loaded by fanout copies of itself and 0.15 fF x cfac wire load a net, tpd mean of "
            f"the 50 % delays, tr mean of the 20-80 % transitions")


def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
        for p in CORNERS:
            jobs[("delay", p)] = pool.submit(delay_table, p)
            for dev in DEVICES:
                jobs[(dev, p)] = pool.submit(gmid_table, p, dev)
        results = {k: f.result() for k, f in jobs.items()}   # re-raises any SimError
    for p in CORNERS:
        for dev in DEVICES:
            rows, check = results[(dev, p)]
            write_csv(OUT / f"gmid_{dev}_{p}.csv", gmid_bench(p, dev), GMID_COLUMNS, rows,
                      ("{:.3f}", "{:.5g}", "{:.4g}", "{:.4g}", "{:.4g}"))
            ion = rows[-1][1]
            ids = np.array([r[1] for r in rows])
            gmid_10 = np.interp(10.0, ids, [r[2] for r in rows]) if ids[-1] > 10 else float("nan")
            print(f"{dev} {p}: gm/ID at 10 uA/fin {gmid_10:.2f} /V; 100 uA/fin "
                  f"{'reached' if ids[-1] >= 100 else 'not reached'}")
            print(f"{dev} {p}: id at vgs=vdd {ion:.2f} uA/fin, ft peak "
                  f"{max(r[3] for r in rows):.1f} GHz, gm deviation {check['gm_dev']:.2%}, "
                  f"cgg op {check['cgg_op']:.4g} F / ac {check['cgg_ac']:.4g} F")
        rows = results[("delay", p)]
        write_csv(OUT / f"delay_inv_{p}.csv", delay_bench(p), DELAY_COLUMNS, rows,
                  ("{:d}", "{:d}", "{:.2f}", "{:.2f}"))
        fo4 = {r[0]: r[2] for r in rows if r[1] == 4}
        print(f"delay_inv {p}: FO4 tpd nfin=2 {fo4[2]:.2f} ps, nfin=4 {fo4[4]:.2f} ps")


if __name__ == "__main__":
    main()
