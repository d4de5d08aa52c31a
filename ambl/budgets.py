# ---------------------------------------------------------------------------------------------
# budgets.py    Eye, margins and budgets of one corner
# ---------------------------------------------------------------------------------------------
"""Block runs, calibration and training on the model, and the eye's budgets at one corner.

    python3 -m ambl.budgets --corner ss [--boost 3] [--workdir D]
    ambl.budget(corner="ss", boost=3)

The timing budget is the eye's width at the decision band, taken away one effect at a time:
intersymbol interference (peak distortion, threshold at the trained vref), crosstalk of both
aggressors at their worst phase, the sampler's aperture, the voltage band (offset, hysteresis,
noise, half a vref step) and random jitter (2 Q sigma_rj). What is left is split by the trained
sampling instant into a left and a right margin; the centring row is what the instant's distance
from the middle costs. The voltage budget is the inner eye at the trained instant, built up the
same way from the pulse's main cursor. Both are estimates of the model at 1e-12 with the random
jitter and noise that ambl.model assumes.
"""
import argparse
import json
import os
import pathlib
import re
import sys

import numpy as np

from . import corners, model, sims, spice

UI_PS = sims.UI_PS


class BudgetError(RuntimeError):
    """A step of the budget that cannot give its figure."""


# ---------------------------------------------------------------------------------------------
# calibration and training on the model
# ---------------------------------------------------------------------------------------------

def calibrate(wd, vdd, hysteresis_mv, z_pu, z_pd):
    """zq_cal in cocotb against the replica of the unit conductances; returns its codes."""
    from . import train
    path = pathlib.Path(wd) / "replica.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    model.save_replica(path, vdd, hysteresis_mv, z_pu, z_pd)
    res = train.run("ambl.model:calibration_link", str(path), pathlib.Path(wd) / "cal", ctrl="cal")
    return res


def training(wd, blocks):
    """Calibration, delay and vref training, alignment in cocotb against the link model."""
    from . import train
    path = pathlib.Path(wd) / "model.json"
    model.save(blocks, path)
    res = train.run("ambl.model:training_link", str(path), pathlib.Path(wd) / "train", ctrl="all")
    for key in ("pu_code", "pd_code"):
        if int(res[key]) != int(blocks["cal"][key]):
            raise BudgetError(f"training's calibration found {key} {res[key]}, the first "
                              f"calibration {blocks['cal'][key]}")
    return res


def prepare(corner, wd, header, cells_path, cells_text, overrides=None, beh=(), step=None,
            boost=sims.BOOST_SEGMENTS, jobs=3, bdly=sims.BOOST_DELAY):
    """Block runs, the model and its training at the corner: (blocks, link, train results)."""
    from . import samplerfig
    wd = pathlib.Path(wd)
    step = step or {"tmax_ps": sims.TMAX_PS, "solver": sims.SOLVER}
    vdd = float(re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M).group(1))

    # the sampler's decks take its cells alone: mismatch draws refuse the kit cells of ser2
    sampler_cells = sims.subckts(cells_text, ("sampler", "dff", "vref_dac"))

    def sampler_figures(folder):
        return samplerfig.figures(header, sampler_cells, folder, vdd)

    def cal(z_pu, z_pd, smp):
        return calibrate(wd / "cal", vdd, smp["hysteresis_mean_mv"], z_pu, z_pd)

    blocks = sims.run_blocks(corner, wd, header, cells_path, cells_text, overrides or {}, beh,
                             step, cal, sampler_figures, boost=boost, jobs=jobs, bdly=bdly)
    res = training(wd, blocks)
    return blocks, model.Link(blocks), res


# ---------------------------------------------------------------------------------------------
# budgets
# ---------------------------------------------------------------------------------------------

def _width(link, tau_s, parity, vref, dv, crosstalk, aperture, phase_ps):
    edges = link.open_interval(tau_s, parity, vref, dv, crosstalk, aperture, phase_ps=phase_ps)
    return (0.0, None) if edges is None else (edges[1] - edges[0], edges)


def sampler_budget(link, code, vref_code, sampler, phase_ps=None):
    """Timing (ps) and voltage (mV) rows of one sampler ("e" or "o") at the trained codes, the
    aggressors' edges phase_ps after the victim's launches (the lane's phase when None)."""
    tau_s, parity = link.sampling_points(code)[sampler]
    vref = model.vref_volts(vref_code, link.vdd) + link.offsets[sampler]
    dv, terms = link.voltage_band()
    rj = 2 * model.Q_BER * model.RJ_PS_RMS

    # timing: one effect at a time
    w_isi, _ = _width(link, tau_s, parity, vref, 0.0, False, False, phase_ps)
    w_xt, _ = _width(link, tau_s, parity, vref, 0.0, True, False, phase_ps)
    w_ap, _ = _width(link, tau_s, parity, vref, 0.0, True, True, phase_ps)
    w_dv, edges = _width(link, tau_s, parity, vref, dv, True, True, phase_ps)
    left, right = model.sides_ps(tau_s, edges)
    w_rj = max(w_dv - rj, 0.0)
    timing = [
        ("unit interval", UI_PS),
        ("intersymbol interference", -(UI_PS - w_isi)),
        ("crosstalk", -(w_isi - w_xt)),
        ("sampler aperture", -(w_xt - w_ap)),
        ("offset, hysteresis, noise, vref step", -(w_ap - w_dv)),
        ("random jitter, 2 x 7.03 x 1 ps", -min(rj, w_dv)),
        ("centring of the trained instant", -(w_rj - 2 * min(left, right))),
        ("margin, twice the smaller side", 2 * min(left, right)),
    ]

    # voltage at the trained instant
    def height(crosstalk, aperture):
        one, zero = link.pd_levels(np.array([tau_s]), parity, crosstalk, aperture, phase_ps)
        return float(one[0] - zero[0])
    lk = link
    main = float(np.mean(lk.step("rise", parity, tau_s + lk.u)
                         - lk.step("fall", 1 - parity, tau_s - UI_PS + lk.u)))
    h_isi, h_xt, h_ap = height(False, False), height(True, False), height(True, True)
    main_point = float(lk.step("rise", parity, np.array([tau_s + lk.instant]))[0]
                       - lk.step("fall", 1 - parity, np.array([tau_s - UI_PS + lk.instant]))[0])
    voltage = [
        ("swing at dq", 1e3 * (lk.v_high - lk.v_low)),
        ("main cursor", 1e3 * main_point),
        ("intersymbol interference", 1e3 * (h_isi - main_point)),
        ("crosstalk", 1e3 * (h_xt - h_isi)),
        ("sampler aperture", 1e3 * (h_ap - h_xt)),
        ("offset left, 3 sigma / sqrt(2), twice", -2e3 * terms["offset"]),
        ("hysteresis", -2e3 * terms["hysteresis"]),
        ("noise, 7 sigma, twice", -2e3 * terms["noise"]),
        ("vref step", -2e3 * terms["vref_step"]),
        ("inner eye", 1e3 * (h_ap - 2 * dv)),
    ]
    return {"timing": timing, "voltage": voltage, "left_ps": left, "right_ps": right,
            "tau_ps": float(tau_s), "parity": parity, "main_filtered_mv": 1e3 * main}


def tables(link, code, vref_code):
    """Both samplers' budgets at the aggressors' worst phase, and the margins in UI there and
    at the lane's phase."""
    phase, _ = link.worst_phase(code, vref_code)
    e = sampler_budget(link, code, vref_code, "e", phase)
    o = sampler_budget(link, code, vref_code, "o", phase)
    sides = {"e": (e["left_ps"], e["right_ps"]), "o": (o["left_ps"], o["right_ps"])}
    return {"e": e, "o": o, "margin_ui": model.margin_ui(sides), "phase_ps": phase,
            "lane_phase_ps": link.aggressor_offset_ps(),
            "lane_phase_margin_ui": link.margin_ui(code, vref_code)}


def format_table(title, rows_e, rows_o, unit):
    lines = [f"{title} ({unit})", f"{'':44s} {'ck_e':>9s} {'ck_o':>9s}"]
    for (name, a), (_, b) in zip(rows_e, rows_o):
        lines.append(f"{name:44s} {a:9.2f} {b:9.2f}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# entry points
# ---------------------------------------------------------------------------------------------

def budget(corner="ss", boost=sims.BOOST_SEGMENTS, workdir=None, bdly=sims.BOOST_DELAY, jobs=3):
    """Block runs at the corner, calibration and training on the model, and both budgets.

    Returns a dict: codes (the logic's), margin_ui, train_us, timing and voltage tables of each
    sampler, the peak-distortion eye height at the trained instants (mV).
    """
    corners.corner(corner)
    wd = pathlib.Path(workdir or f"/tmp/ambl/budget/{corner}-b{boost}")
    wd.mkdir(parents=True, exist_ok=True)
    header = spice.header_text(corner)
    cells_path, cells_text, _ = sims.build_netlist(wd, set(), False, {})
    os.environ.setdefault("SIGNOFF_NETLIST", str(cells_path))
    blocks, link, res = prepare(corner, wd, header, cells_path, cells_text, boost=boost,
                                jobs=jobs, bdly=bdly)
    t = tables(link, int(res["dly_code"]), int(res["vref_code"]))
    return dict(t, corner=corner, boost=boost, codes=res, train_us=float(res["train_us"]),
                blocks=blocks)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ambl.budgets")
    ap.add_argument("--corner", default="ss", help=f"one of {', '.join(corners.corners())}")
    ap.add_argument("--boost", type=int, default=sims.BOOST_SEGMENTS, help="boost segments")
    ap.add_argument("--boost-delay", type=int, default=0, choices=(0, 1, 2, 3),
                    help="boost delay setting (bdly_0 + 2 bdly_1): 1 to 4 units")
    ap.add_argument("--workdir")
    ap.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3),
                    help="block runs at once")
    args = ap.parse_args(argv)
    try:
        b = budget(args.corner, args.boost, args.workdir,
                   bdly=(args.boost_delay & 1, args.boost_delay >> 1), jobs=args.jobs)
    except (BudgetError, sims.LaneError, spice.SimError, model.ModelError, ValueError) as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    c = b["codes"]
    print(f"corner {b['corner']}, boost {b['boost']} segments at delay setting "
          f"{args.boost_delay}; codes from the logic on the model:")
    for key in ("pu_code", "pd_code", "vref_null", "dly_code", "vref_code", "shift"):
        print(f"  {key:10s} {c[key]}")
    print(format_table(f"Timing budget at 1e-12, aggressors {b['phase_ps']:.2f} ps after the "
                       "victim's launch", b["e"]["timing"], b["o"]["timing"], "ps"))
    print(format_table("Voltage budget at the trained instant", b["e"]["voltage"],
                       b["o"]["voltage"], "mV"))
    print(f"margin_ui = {b['margin_ui']:.4f}")
    print(f"xt_phase_worst_ps = {b['phase_ps']:.2f}")
    print(f"margin_ui_lane_phase = {b['lane_phase_margin_ui']:.4f}")
    print(f"xt_phase_lane_ps = {b['lane_phase_ps']:.2f}")
    print(f"train_us = {b['train_us']:.3f}")
    print(f"estimate at {model.BER:g} with {model.RJ_PS_RMS:g} ps rms random jitter and "
          f"{model.NOISE_MV_RMS:g} mV rms input noise, both assumed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
