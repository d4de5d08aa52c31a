#!/usr/bin/env python3
"""dly bench: the forwarded-strobe path's delay of every one of the 128 codes at one corner.

    python3 benches/blocks/dly.py [--corner tt] [--wlf 2] [--netlist FILE] [--seed N] [--nominal]
        prints step_max_ps step_min_ps range_ps monotonic dcd_ps hysteresis_mv and the figures
        behind them once a mismatch seed (SEEDS["dly"] of ambl/mismatch.py, or each --seed; the
        netlist as drawn with --nominal); writes the delays by code to <run>/<seed>/delays.csv
    python3 benches/blocks/dly.py --energy     energy a strobe period at codes 0, 64, 127 (tt)
    python3 benches/blocks/dly.py --cin        strb_buf input capacitance at tt, ss, ff
    python3 benches/blocks/dly.py --hysteresis  strb_buf's hysteresis at every corner (or --corner)
    python3 benches/blocks/dly.py --line-sweep  the sweep that sized dly_cell (codes 0 and 127)
    python3 benches/blocks/dly.py --rx-sweep    the sweep that sized dqs_rx
    python3 benches/blocks/dly.py --spine-sweep the sweep that sized spine_drv
    python3 benches/blocks/dly.py --buf-sweep   strb_buf behind the spine driver at tt, ss, ff
    python3 benches/blocks/dly.py --trim-sweep  every ck_o trim code at tt, ss, ff (or --corner),
                                                with strb_buf's whole load, against the model's table
    python3 benches/blocks/dly.py --plot OUT.png  delay and step by code of the corners run so far

The bench DQS is a rail pulse pair with 15 ps edges, 50 ohm a side, through chan_dqs; strb_buf
drives its own load as in slice (two samplers, two demux8, div8). One run a corner, then four a
seed, each on its deck with that seed's draws (ambl.mismatch.apply):

    cin        strb_buf's input capacitance as drawn; the other 15 slices' taps on the spine take it
    hysteresis strb_buf's trip level rising less its trip level falling, two DC sweeps
    delays     the bench DQS through chan_dqs into dqs_rx, one dly_cell at code 127 in place of
               dly_line, spine_drv, the spine and strb_buf with its whole load: dqs_rx's delays
               (pins to ry) and strb_buf's (spine tap to ck_e and ck_o) of the fourth period,
               then ck_o's trim at codes 0 and 63 with the same load
    calibrate  code 127 on the path alone: the time each line node is crossed
    scan       every code, one a strobe period, timed from ry to the spine tap. Each switch lands
               while the node it loads is quiet, and every read edge is checked to cross it after
               the switch and the next node before the next switch (switch_margin_ps). The ck_o
               trim steps through its 64 codes in the same run, one every two periods, and each
               is read from an edge that met its settled load (cko_switch_margin_ps)

Calibrate and the scan drive the dqs_rx pins from a pulse pair close to the channel's output
(ambl.strobe.pins_source_lines) in place of chan_dqs, leave strb_buf's outputs on their wires and
take a largest step of STEP_PS.

Figures, over codes c = 0..127:

    t_ck_e(c) = DQS differential rising crossing at the dqs_rx pins -> ck_e rising through vdd/2
    t_ck_o(c) = DQS differential falling crossing                  -> ck_o rising through vdd/2
                (each dqs_rx's and strb_buf's delays from the delays run plus the scan's from ry
                to the tap)
    step_max_ps, step_min_ps = max, min of t(c+1) - t(c) over ck_e and ck_o
    range_ps  = the smaller of t(127) - t(0) of ck_e and of ck_o
    monotonic = 1 when every step of both is positive
    dcd_ps    = max over c of |t_ck_o(c) - t_ck_e(c)|
    line_*    = the same of dly_line alone (its input rising to its output rising)

The ck_o trim, once a seed (suffix _seedN) and then over the corner's seeds:

    skew(c)            = t_ck_o(c) - t_ck_e(c) at trim code 32
    cko_skew_ps        = skew at the delay code where it is largest (cko_skew_dly_code)
    cko_skew_left_ps   = cko_skew_ps + trim(k) at the code k nearest zero (cko_code), where
                         trim(k) is ck_o's delay from the tap at code k less at code 32
    cko_step_max_ps    = the largest one-code step of trim(k); cko_range_early_ps = -min trim(k),
                         cko_range_late_ps = max trim(k), cko_monotonic = 1 when every step is
                         positive; cko_left_within_step = 1 when every seed's skew left is at
                         most the largest step
    cko_dead_code      = the first trim code at which ck_o stopped (-1: none); the steps and the
                         late reach are then those of the codes below it
    cko_scale_early, cko_scale_late = the delays run's trim at codes 0 and 63 (strb_buf with its
                         whole load) over the scan's (on its wires); trim(k) is the scan's table
                         scaled by them on each side of code 32, since the trim sits at the
                         output stage and its load changes its reach
    cko_high_min_ps    = ck_o's shortest high phase at codes 0, 32 and 63 in the delays run

Under signoff the corner comes from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, and the
runs go to $SIGNOFF_DIR. The script exits non-zero when a simulation fails, an edge is missing or
a figure cannot be formed.
"""
import argparse
import csv
import os
import pathlib
import re
import resource
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from ambl import corners, mismatch, spice, strobe  # noqa: E402

RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "strobe"
T = strobe.T_PS
# Largest time step of calibrate and the scan. At 2 ps instead of 1 ps the scan takes about half
# the CPU time, and the figures move by the amounts in the strobe notes (section "A cheaper
# scan").
STEP_PS = 2.0
# Each switch lands three tenths of the way from the falling edge at its node to the next rising
# edge. Midway, the rising edge at ss came 20 to 28 ps after its switch and read part of the next
# code's step (the strobe notes, section "A cheaper scan").
SWITCH_AT = 0.3
# trim codes run with strb_buf's whole load after the delays run's code 32
LOADED_TRIM_CODES = (0, 63)


def cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def cells_text(netlist=None):
    """The strobe path's leaves: --netlist, else $SIGNOFF_NETLIST, else spice/cells/."""
    if netlist:
        return pathlib.Path(netlist).read_text()
    if os.environ.get("SIGNOFF_NETLIST"):
        return spice.cells_netlist()
    return strobe.cells_text()


def cell(name):
    return (ROOT / "spice" / "cells" / f"{name}.sp").read_text()


def resize(text, device, nfin):
    """The cell text with one device's fin count and junction geometry changed (a sweep variant,
    never written back)."""
    def one(m):
        line = re.sub(r"nfin=\d+", f"nfin={nfin}", m.group(0), count=1)
        return re.sub(r"\{\d+\*(afin|pfin)\}", lambda g: f"{{{nfin}*{g.group(1)}}}", line)
    new, n = re.subn(rf"^{device}\s+(?:\S+\s+){{5}}nfin=\d+.*$", one, text, count=1, flags=re.M)
    if n != 1:
        raise SystemExit(f"resize: no device {device} in the cell text")
    return new


def edges(t, v, level):
    return strobe.crossings(t, v, level, True), strobe.crossings(t, v, level, False)


# ---------------------------------------------------------------------------------------------
# the bench

def bench(corner, wlf=None, netlist=None, seeds=mismatch.SEEDS["dly"]):
    """The bench at one corner, once a mismatch seed (None: the netlist as drawn)."""
    tag = (corner or os.environ.get("SIGNOFF_CORNER", "env")) + (f"_wl{wlf:g}" if wlf else "")
    base = pathlib.Path(os.environ.get("SIGNOFF_DIR", RUNS / "dly" / tag))
    cells = cells_text(netlist)

    # the other 15 slices' strb_buf inputs on the spine, as drawn
    c0 = cpu_s()
    cin = strobe.strb_buf_cin(corner, base, netlist_text=cells, wlf=wlf)
    print(f"cin_ff = {cin:.3f}")
    print(f"cin_cpu_s = {cpu_s() - c0:.1f}", flush=True)

    out = []
    for seed in seeds:
        wd = base / ("nominal" if seed is None else f"seed_{seed}")
        print("# no mismatch" if seed is None else f"# mismatch seed {seed}", flush=True)
        out.append(one_run(corner, wlf, cells, wd, tag, seed, cin))

    # the trim at the corner: its largest step and its reach each way over the seeds
    print("# ck_o trim over the runs of this corner")
    print(f"cko_step_max_ps = {max(f['cko_step_max_ps'] for f in out):.3f}")
    print(f"cko_range_early_ps = {min(f['cko_range_early_ps'] for f in out):.3f}")
    print(f"cko_range_late_ps = {min(f['cko_range_late_ps'] for f in out):.3f}")
    print(f"cko_monotonic = {min(f['cko_monotonic'] for f in out)}")
    dead = [f["cko_dead_code"] for f in out if f["cko_dead_code"] >= 0]
    print(f"cko_dead_code = {min(dead) if dead else -1}")
    print(f"cko_skew_max_ps = {max(abs(f['cko_skew_ps']) for f in out):.3f}")
    print(f"cko_skew_left_max_ps = {max(abs(f['cko_skew_left_ps']) for f in out):.3f}")
    within = all(abs(f["cko_skew_left_ps"]) <= f["cko_step_max_ps"] for f in out)
    print(f"cko_left_within_step = {int(within)}")
    print(f"cko_high_min_ps = {min(f['cko_high_min_ps'] for f in out):.3f}")
    print(f"cpu_min = {cpu_s() / 60:.2f}")
    return out


def one_run(corner, wlf, cells, wd, tag, seed, cin):
    c0 = cpu_s()

    # this slice's strb_buf alone
    hyst = strobe.strb_buf_hysteresis(corner, wd, netlist_text=cells, wlf=wlf, seed=seed)

    # dqs_rx behind the channel and strb_buf with its whole load, then trim codes 0 and 63
    buf = strobe.strb_buf_delays(corner, wd, netlist_text=cells, wlf=wlf, cin_tap_ff=cin, seed=seed,
                                 trim_codes=LOADED_TRIM_CODES)

    # code 127 on the path alone, then every code at the spine tap
    cal = strobe.calibrate(corner, wd, netlist_text=cells, wlf=wlf, cin_tap_ff=cin, seed=seed,
                           codes=[strobe.NCODE - 1], load=False, tmax_ps=STEP_PS, pins=True)
    d = strobe.scan_fast(corner, wd, cal, netlist_text=cells, wlf=wlf, cin_tap_ff=cin, seed=seed,
                         tmax_ps=STEP_PS, buf=buf, pins=True, at=SWITCH_AT, trim=True)

    f = strobe.figures(d)
    f["hysteresis_mv"] = hyst["hysteresis_mv"]
    line = np.asarray(d["line_ps"])
    ls = np.diff(line)
    f.update({"line_step_max_ps": float(ls.max()), "line_step_min_ps": float(ls.min()),
              "line_range_ps": float(line[-1] - line[0]), "line_monotonic": int(bool(np.all(ls > 0))),
              "ck_e_trip_up_mv": hyst["ck_e_trip_up_mv"], "ck_e_trip_down_mv": hyst["ck_e_trip_down_mv"],
              "ck_o_trip_up_mv": hyst["ck_o_trip_up_mv"], "ck_o_trip_down_mv": hyst["ck_o_trip_down_mv"],
              "rx_r_ps": buf["rx_r_ps"], "rx_f_ps": buf["rx_f_ps"],
              "buf_e_ps": d["buf_e_ps"], "buf_o_ps": d["buf_o_ps"],
              "scan_check_tap_ps": float(abs(d["tap_pins_r_ps"][-1] - cal["tap_r_ps"][-1])),
              "switch_margin_ps": d["switch_margin_ps"], "cpu_s": cpu_s() - c0})
    trim = trim_figures(d, buf["trim"])
    with open(wd / "delays.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow([f"# dly bench, corner {tag}, " + ("no mismatch" if seed is None else f"mismatch seed {seed}")
                    + ": python3 benches/blocks/dly.py" + (f" --corner {corner}" if corner else "")
                    + (f" --wlf {wlf:g}" if wlf else "")
                    + (" --nominal" if seed is None else f" --seed {seed}")])
        w.writerow(["code", "t_ck_e_ps", "t_ck_o_ps", "t_line_ps", "t_tap_rise_ps", "t_tap_fall_ps"])
        for c in range(strobe.NCODE):
            w.writerow([c, f"{d['ck_e_ps'][c]:.3f}", f"{d['ck_o_ps'][c]:.3f}",
                        f"{d['line_ps'][c]:.3f}", f"{d['tap_r_ps'][c]:.3f}", f"{d['tap_f_ps'][c]:.3f}"])
    with open(wd / "trim.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow([f"# dly bench, corner {tag}, " + ("no mismatch" if seed is None else f"mismatch seed {seed}")
                    + ": ck_o's delay from the tap by trim code less at code 32, strb_buf on its wires"])
        w.writerow(["trim_code", "cko_trim_ps"])
        for c, v in enumerate(d["trim_ps"]):
            w.writerow([c, f"{v:.3f}"])
    for k, v in f.items():
        print(f"{k} = {v:.3f}" if isinstance(v, float) else f"{k} = {v}")
    suffix = "nominal" if seed is None else f"seed{seed}"
    for k, v in trim.items():
        print(f"{k}_{suffix} = {v:.3f}" if isinstance(v, float) else f"{k}_{suffix} = {v}")
    print(f"# delays by code: {wd / 'delays.csv'}", flush=True)
    f.update(trim)
    return f


def trim_figures(d, loaded=None):
    """The skew of ck_o against ck_e before the trim (code 32) at the delay code where it is
    largest, and what the best trim code leaves of it.

    skew(c) = t_ck_o(c) - t_ck_e(c), ck_o's rising edge less ck_e's less half a period, so
    dcd_ps is its largest size. The trim moves ck_o by trim(k) and leaves skew(c) + trim(k); the
    best code k is the one nearest zero. trim(k) is the scan's table (every code, strb_buf on its
    wires). The trim sits at the output stage, so its load matters: with loaded (read_trim_table
    of the delays run, strb_buf with its whole load at codes 0 and 63) each side of the scan's
    table is scaled to the loaded run's value at its end code (cko_scale_early, cko_scale_late).
    """
    skew = np.asarray(d["ck_o_ps"]) - np.asarray(d["ck_e_ps"])
    unloaded = np.asarray(d["trim_ps"], float)
    trim = unloaded.copy()
    scale = {}
    if loaded is not None:
        table = loaded["cko_trim_ps"]
        for key, end, part in (("early", 0, slice(0, strobe.TRIM_MID)),
                               ("late", strobe.NTRIM - 1, slice(strobe.TRIM_MID + 1, None))):
            scale[key] = table[end] / unloaded[end]
            trim[part] = unloaded[part] * scale[key]
    dead = d.get("trim_dead_code", -1)
    if dead >= 0:
        if dead <= strobe.TRIM_MID:
            raise strobe.StrobeError(f"ck_o stopped at trim code {dead}, at or below code 32")
        trim = trim[:dead]
    worst = int(np.argmax(np.abs(skew)))
    left = skew[worst] + trim
    best = int(np.argmin(np.abs(left)))
    steps = np.diff(trim)
    return {"cko_skew_ps": float(skew[worst]), "cko_skew_dly_code": worst,
            "cko_skew_spread_ps": float(skew.max() - skew.min()),
            "cko_code": best, "cko_skew_left_ps": float(left[best]),
            "cko_step_max_ps": float(steps.max()), "cko_step_min_ps": float(steps.min()),
            "cko_range_early_ps": float(-trim.min()), "cko_range_late_ps": float(trim.max()),
            "cko_monotonic": int(bool(np.all(steps > 0))), "cko_dead_code": dead,
            "cko_switch_margin_ps": d["trim_switch_margin_ps"],
            "cko_ck_e_spread_ps": d["trim_buf_e_spread_ps"],
            "cko_range_early_unloaded_ps": float(-unloaded[:len(trim)].min()),
            "cko_range_late_unloaded_ps": float(unloaded[:len(trim)].max()),
            "cko_scale_early": float(scale.get("early", 1.0)),
            "cko_scale_late": float(scale.get("late", 1.0)),
            "cko_high_min_ps": float(min(loaded["cko_high_ps"])) if loaded else float("nan")}


def energy(corner):
    wd = RUNS / "energy" / corner
    for code in (0, 64, 127):
        e = strobe.energy_per_period(corner, wd, code, netlist_text=cells_text(), name=f"e{code}")
        print(f"e_dqs_code{code}_fj = {e['e_dqs_fj']:.2f}")
        print(f"e_rx_strb_buf_code{code}_fj = {e['e_rx_fj']:.2f}")
        # per bit of the slice: two bits a strobe period; vdd_dqs shared by 16 slices (DR11)
        print(f"e_dqs_per_slice_bit_code{code}_pj = {e['e_dqs_fj'] / 16 / 2 / 1000:.5f}")
        print(f"e_strb_buf_per_bit_code{code}_pj = {e['e_rx_fj'] / 2 / 1000:.5f}")


# ---------------------------------------------------------------------------------------------
# input capacitance of strb_buf

def cin():
    for corner in ("tt", "ss", "ff"):
        c = strobe.strb_buf_cin(corner, RUNS / "cin", netlist_text=cells_text(), name=f"cin_{corner}")
        print(f"cin_{corner}_ff = {c:.3f}")


def hysteresis(corner=None):
    for c in [corner] if corner else list(corners.corners()):
        h = strobe.strb_buf_hysteresis(c, RUNS / "hyst" / c, netlist_text=cells_text())
        print(f"hysteresis_{c}_mv = {h['hysteresis_mv']:.1f}  (ck_e trips {h['ck_e_trip_up_mv']:.1f}"
              f" / {h['ck_e_trip_down_mv']:.1f} mV, ck_o {h['ck_o_trip_up_mv']:.1f}"
              f" / {h['ck_o_trip_down_mv']:.1f} mV)")


# ---------------------------------------------------------------------------------------------
# sizing sweeps (variants of the cell text in memory; the cell files are not touched)

def line_deck(corner, dly_cell_text, code, route_ff):
    line = strobe.dly_line_text()
    if route_ff:
        line = line.replace(".ends dly_line", "\n".join(
            f"Cr_n{c} n{c} vss {{{route_ff:g}f*cfac*wlf}}" for c in range(1, strobe.NCELL))
            + "\n.ends dly_line")
    bits = strobe.code_bits(code)
    return (corners.header(corner) + dly_cell_text + line + """
Vdd vdd 0 {vdd}
Vdq vdq 0 {vdd}
Vin in 0 pulse(0 {vdd} 0 15p 15p 63.125p 156.25p)
Nsp a in vdd vdd pmos_lvt nfin=3
Nsn a in 0 0 nmos_lvt nfin=3
""" + "\n".join(f"Vc{k} code_th_{k} 0 {'{vdd}' if b else 0}" for k, b in enumerate(bits)) + "\n"
            + "\n".join(strobe._wrap(["Xdl", "a", "y"] + strobe.CODE_PORTS + ["vdq", "0", "dly_line"]))
            + """
Nlp z y vdd vdd pmos_lvt nfin=3
Nln z y 0 0 nmos_lvt nfin=2
.tran 0.5p 2.5n
.control
run
wrdata ls.dat v(a) v(y)
.endc
.end
""")


def line_sweep():
    """dly_line alone (16 cells) at codes 0 and 127: delay, falling-minus-rising, range."""
    base = cell("dly_cell")
    for (p1, n1, p2, n2), cu, route in (((3, 2, 3, 2), "0.38f", 0.0), ((2, 2, 2, 2), "0.38f", 0.0),
                                        ((3, 2, 3, 2), "0.38f", 0.4), ((2, 2, 2, 2), "0.38f", 0.4),
                                        ((3, 2, 2, 2), "0.38f", 0.0), ((3, 2, 3, 2), "0.33f", 0.0),
                                        ((3, 2, 3, 2), "0.43f", 0.0)):
        txt = base
        for dev, nf in (("Nip1", p1), ("Nin1", n1), ("Nip2", p2), ("Nin2", n2)):
            txt = resize(txt, dev, nf)
        txt = txt.replace("{0.38f*cfac}", f"{{{cu}*cfac}}")
        for corner in ("tt", "ss", "ff"):
            res = []
            for code in (0, 127):
                wd = RUNS / "line_sweep"
                spice.run(line_deck(corner, txt, code, route), wd, outputs=["ls.dat"], name="ls")
                t, (a, y) = spice.read_wrdata(wd / "ls.dat")
                t = t * 1e12
                vdd = corners.corner(corner)["vdd"]
                ar, af = edges(t, a, vdd / 2)
                yr, yf = edges(t, y, vdd / 2)
                k = 10
                if len(yr) <= k or len(yf) <= k:
                    res.append((float("nan"), float("nan")))
                else:
                    res.append((yr[k] - ar[k], yf[k] - af[k]))
            (r0, f0), (r1, f1) = res
            if not np.all(np.isfinite([r0, f0, r1, f1])):
                print(f"line inverters p{p1}n{n1}/p{p2}n{n2} cu={cu} route={route:g}fF {corner}: the output"
                      f" stopped toggling (code 0: {r0:.1f} ps, code 127: {r1:.1f} ps)")
                continue
            print(f"line inverters p{p1}n{n1}/p{p2}n{n2} cu={cu} route={route:g}fF {corner}: code0 {r0:.1f} ps (fall-rise "
                  f"{f0 - r0:+.2f}), code127 {r1:.1f} ps (fall-rise {f1 - r1:+.2f}), range {r1 - r0:.1f} ps,"
                  f" step {(r1 - r0) / 127:.3f} ps")


def rx_sweep():
    """dqs_rx: sine pair at 6.4 GHz, 100/175 mV a side, common mode vdd/2 and +-50 mV."""
    base = cell("dqs_rx")
    for tail in (4, 2):
        txt = base
        for dev in ("Natp", "Natn", "Nbtp", "Nbtn"):
            txt = resize(txt, dev, tail)
        for corner in ("tt", "ss", "ff"):
            for amp in (0.100, 0.175):
                for cm in (0.0, -0.05, 0.05):
                    deck = corners.header(corner) + txt + f"""
Vdd vdd 0 {{vdd}}
Vp inp 0 sin({{vdd/2+{cm}}} {amp} 6.4g 0 0 -90)
Vn inn 0 sin({{vdd/2+{cm}}} {amp} 6.4g 0 0 90)
X1 inp inn y yb vdd 0 dqs_rx
Nlp z y vdd vdd pmos_lvt nfin=3
Nln z y 0 0 nmos_lvt nfin=2
.tran 0.25p 2n
.control
run
wrdata rx.dat v(inp)-v(inn) v(y) i(Vdd)
.endc
.end
"""
                    wd = RUNS / "rx_sweep"
                    spice.run(deck, wd, outputs=["rx.dat"], name="rx")
                    t, (vd, y, idd) = spice.read_wrdata(wd / "rx.dat")
                    t = t * 1e12
                    vdd = corners.corner(corner)["vdd"]
                    ir, i_f = edges(t, vd, 0.0)
                    yr, yf = edges(t, y, vdd / 2)
                    ir = ir[ir > 1000][:5]
                    dr = np.mean([yr[yr > x][0] - x for x in ir])
                    df = np.mean([yf[yf > x + T / 2][0] - (x + T / 2) for x in ir])
                    sel = (t > 1000) & (t <= 1000 + 5 * T)
                    e = -np.trapezoid(idd[sel], t[sel] * 1e-12) * vdd / 5 * 1e15
                    print(f"rx tail={tail} {corner} amp={amp * 1e3:.0f}mV cm{cm * 1e3:+.0f}mV: rise {dr:.2f} ps, "
                          f"fall-rise {df - dr:+.2f} ps, y {y[t > 1000].min():.2f}..{y[t > 1000].max():.2f} V,"
                          f" {e:.1f} fJ a period")


def spine_deck(corner, spine_text, buf_text):
    sp = strobe.strobe_path_text()
    route = [ln for ln in sp.splitlines() if re.match(r"^(R|C)(s|b|i)\d", ln)]
    load_cells = "\n".join(cell(c) for c in strobe.LOAD_CELLS)
    return corners.header(corner) + spine_text + buf_text + load_cells + strobe.parents_text() + f"""
.subckt route sp0 spine vss cin_tap={strobe.STRB_BUF_CIN_FF:g}f
{chr(10).join(route)}
Cw_sp0 sp0 vss {{0.15f*cfac*wlf}}
.ends
Vdd vdd 0 {{vdd}}
Vin in 0 pulse(0 {{vdd}} 0 20p 20p 58.125p 156.25p)
Nap a in vdd vdd pmos_lvt nfin=3
Nan a in 0 0 nmos_lvt nfin=2
Nbp dl a vdd vdd pmos_lvt nfin=3
Nbn dl a 0 0 nmos_lvt nfin=2
Xsd dl sp0 vdd 0 spine_drv
Xr sp0 spine 0 route
Cbr spine 0 {{4f*cfac*wlf}}
{strobe.buf_line(supply="vdd")}
{chr(10).join(strobe.trim_lines())}
{chr(10).join(strobe.load_lines(supply="vdd"))}
.tran 0.5p 1.6n
.control
run
wrdata sp.dat v(dl) v(spine) v(ck_e) v(ck_o)
.endc
.end
"""


def spine_run(corner, spine_text, buf_text):
    wd = RUNS / "spine_sweep"
    spice.run(spine_deck(corner, spine_text, buf_text), wd, outputs=["sp.dat"], name="sp")
    t, (dl, s, e, o) = spice.read_wrdata(wd / "sp.dat")
    t = t * 1e12
    vdd = corners.corner(corner)["vdd"]
    k = 6
    dr, df = (x[k] for x in edges(t, dl, vdd / 2))
    sr, sf = (x[k] for x in edges(t, s, vdd / 2))
    er, ef = (x[k] for x in edges(t, e, vdd / 2))
    orr, of = (x[k] for x in edges(t, o, vdd / 2))
    return {"spine_ps": sr - dr, "spine_fall_minus_rise_ps": (sf - df) - (sr - dr),
            "ck_e_ps": er - dr, "odd_minus_even_ps": (orr - df) - (er - dr),
            "skew_at_rise_ps": of - er, "skew_at_fall_ps": orr - ef}


def spine_sweep():
    base = cell("spine_drv")
    names = (("Nd1p", "Nd1n"), ("Nd2p", "Nd2n"), ("Nd3p", "Nd3n"), ("Nd4p", "Nd4n"))
    for sizes in (((3, 2), (10, 6), (30, 20), (96, 64)), ((3, 2), (9, 6), (27, 20), (84, 64)),
                  ((3, 2), (12, 8), (48, 32), (192, 128)), ((3, 2), (15, 10), (60, 40), (240, 160)),
                  ((2, 2), (8, 8), (32, 32), (128, 128))):
        txt = base
        for (pn, nn), (p, n) in zip(names, sizes):
            txt = resize(resize(txt, pn, p), nn, n)
        for corner in ("tt", "ss", "ff"):
            r = spine_run(corner, txt, cell("strb_buf"))
            print(f"spine {sizes} {corner}: " + ", ".join(f"{k} {v:.2f}" for k, v in r.items()))


def buf_sweep():
    """strb_buf as drawn behind the spine driver at tt, ss and ff. The keeper and output-stage
    variants that sized the first cell are gone with the keepers; the trim's predrivers were sized
    with sizing/cko_trim_sweep.py."""
    for corner in ("tt", "ss", "ff"):
        r = spine_run(corner, cell("spine_drv"), cell("strb_buf"))
        print(f"buf {corner}: " + ", ".join(f"{k} {v:.2f}" for k, v in r.items()))


def trim_sweep(corners_run=("tt", "ss", "ff")):
    """Every trim code with strb_buf's whole load behind the whole path (delay code 64), the
    sweep that sized the trim, and the table function's five codes against it."""
    for corner in corners_run:
        full = strobe.cko_trim_table(corner, RUNS / "trim_sweep" / corner, netlist_text=cells_text(),
                                     codes=range(strobe.NTRIM), name="full")
        few = strobe.cko_trim_table(corner, RUNS / "trim_sweep" / corner, netlist_text=cells_text(),
                                    name="few")
        table = np.array(full["cko_trim_ps"])
        err = np.abs(np.array(few["cko_trim_ps"]) - table)
        steps = np.diff(table)
        print(f"trim {corner}: skew at code 32 {full['skew_ps']:+.2f} ps, range {table[0]:+.2f} / "
              f"{table[-1]:+.2f} ps, step {steps.min():.3f} to {steps.max():.3f} ps, table function "
              f"{few['skew_ps']:+.2f} ps at code 32 and within {err.max():.3f} ps of every code")
        print("trim " + corner + " by code: " + " ".join(f"{v:.2f}" for v in table))
        print(f"trim {corner}: ck_o high phase " + ", ".join(
            f"{h:.1f} ps at code {c}" for c, h in zip(few["codes_run"], few["cko_high_ps"])),
            flush=True)


def plot(out):
    """Delay and step of every code at the corners whose runs without mismatch are in
    RUNS/dly/<corner>/nominal/."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    done = []
    for corner in corners.corners():
        f = RUNS / "dly" / corner / "nominal" / "delays.csv"
        if not f.exists():
            continue
        rows = [r for r in csv.reader(open(f)) if r and not r[0].startswith("#") and r[0] != "code"]
        d = np.array(rows, dtype=float)
        a1.plot(d[:, 0], d[:, 1], label=corner)
        a2.plot(d[1:, 0], np.diff(d[:, 1]), lw=0.8, label=corner)
        done.append(corner)
    if not done:
        raise SystemExit("plot: no bench runs found under " + str(RUNS / "dly"))
    a2.axhline(4.0, color="k", ls="--", lw=0.8)
    a1.set_ylabel("DQS crossing to ck_e rising (ps)")
    a2.set_ylabel("step (ps)")
    a2.set_xlabel("delay code")
    a1.legend(fontsize=8)
    a1.set_title("strobe path, every code: python3 benches/blocks/dly.py --corner "
                 + "/".join(done), fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"# wrote {out} from the bench runs of {', '.join(done)}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", help="a corner of signoff/ambl.limits.toml (default: $SIGNOFF_HEADER, else tt)")
    ap.add_argument("--wlf", type=float, help="wire-load factor (default: the corner's)")
    ap.add_argument("--netlist", help="cells to run instead of spice/cells/ (e.g. a mismatched copy)")
    ap.add_argument("--plot", metavar="PNG", help="plot the delays of the corners already run")
    ap.add_argument("--seed", type=int, action="append",
                    help="one mismatch seed (repeatable; default: every seed of SEEDS['dly'])")
    ap.add_argument("--nominal", action="store_true", help="the netlist as drawn, no mismatch")
    for s in ("energy", "cin", "hysteresis", "line-sweep", "rx-sweep", "spine-sweep", "buf-sweep",
              "trim-sweep"):
        ap.add_argument(f"--{s}", action="store_true")
    a = ap.parse_args()
    try:
        if a.plot:
            plot(a.plot)
        elif a.energy:
            energy(a.corner or "tt")
        elif a.cin:
            cin()
        elif a.hysteresis:
            hysteresis(a.corner)
        elif a.line_sweep:
            line_sweep()
        elif a.rx_sweep:
            rx_sweep()
        elif a.spine_sweep:
            spine_sweep()
        elif a.buf_sweep:
            buf_sweep()
        elif a.trim_sweep:
            trim_sweep([a.corner] if a.corner else ("tt", "ss", "ff"))
        else:
            corner = a.corner
            if corner is None and not os.environ.get("SIGNOFF_HEADER"):
                corner = "tt"
            seeds = [None] if a.nominal else (a.seed or mismatch.SEEDS["dly"])
            bench(corner, a.wlf, a.netlist, seeds)
    except (spice.SimError, strobe.StrobeError, mismatch.MismatchError) as exc:
        print(f"dly: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
