# ---------------------------------------------------------------------------------------------
# budgets.py    Eye, margins and budgets of one corner
# ---------------------------------------------------------------------------------------------
"""Block runs, calibration and training on the model, and the eye's budgets at one corner.

    python3 -m ambl.budgets --corner ss [--boost 3] [--workdir D]
    ambl.budget(corner="ss", boost=3)

Training runs twice. The first is the link as the lane runs it (no mismatch), and its codes go
to the lane. The second gives the margin: ck_o carries the skew of the dly bench's worst seed
at the corner (from the block runs' own strobe run under that seed's draws, with that seed's
trim table), once late and once early, and the samplers carry a drawn pair of offsets; the
worse of the two signs counts. A training that stops on a window or trim-range error still
gives the margin at the codes where it stopped, with the error's name.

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


# The second training's offsets: ck_e's sampler takes the largest of the corner's draws and
# ck_o's the smallest. The shared vref leaves each about 2 sigma of 32 draws, near the 3 sigma /
# sqrt(2) that the band counts when nothing is drawn.
TRIM_FIELDS = ("cko_trim",)
SEARCH_FIELDS = ("cko_first", "cko_last")


def training(wd, blocks, name="train", offsets_mv=None, cko_skew_ps=None):
    """Calibration, delay, trim and vref training, alignment in cocotb against the link model.

    A stop on an error of the link's own figures (a window or a trim's range) is returned with
    its err_code; a time-out or a garbled result raises.
    """
    from . import train
    path = pathlib.Path(wd) / ("model.json" if name == "train" else f"model_{name}.json")
    model.save(blocks, path, offsets_mv=offsets_mv, cko_skew_ps=cko_skew_ps)
    res = train.run("ambl.model:training_link", str(path), pathlib.Path(wd) / name, ctrl="all",
                    allow_error=True)
    for key in ("pu_code", "pd_code"):
        if int(res[key]) != int(blocks["cal"][key]):
            raise BudgetError(f"training's calibration found {key} {res[key]}, the first "
                              f"calibration {blocks['cal'][key]}")
    return res


def trims_of(res):
    """The trim codes of a training's result."""
    missing = [key for key in TRIM_FIELDS if key not in res]
    if missing:
        raise BudgetError(f"the training's result has no {', '.join(missing)}")
    return model.Trims(*(int(res[key]) for key in TRIM_FIELDS))


def offset_pair(draws_mv):
    """The drawn offsets (mV) of the second training: the largest draw on ck_e's sampler, the
    smallest on ck_o's."""
    ranked = np.sort(np.asarray(draws_mv, float))
    if len(ranked) < 2:
        raise BudgetError("fewer than two offset draws")
    return {"e": float(ranked[-1]), "o": float(ranked[0])}


def outcome(link, res):
    """A training's codes, error and margin tables at the codes where it ended."""
    trims = trims_of(res)
    return {"result": res, "trims": trims, "error": res["err_code"], "link": link,
            "tables": tables(link, int(res["dly_code"]), int(res["vref_code"]), trims)}


def second_blocks(blocks, cko_trim_ps):
    """The blocks with ck_o's trim table of the worst seed."""
    return dict(blocks, strobe=dict(blocks["strobe"], cko_trim_ps=list(cko_trim_ps)))


def trainings(wd, blocks, skew_ps, cko_trim_ps, offsets_mv):
    """The first training, as the lane runs, and the second with ck_o's skew of each sign
    (cko_trim_ps the worst seed's trim table) and the drawn offset pair.

    Returns {"first": outcome, "late": outcome, "early": outcome, "margin": the worse of late
    and early, "skew_ps": the skew's size}.
    """
    out = {"first": outcome(model.Link(blocks), training(wd, blocks)),
           "skew_ps": abs(float(skew_ps)), "offsets_mv": dict(offsets_mv)}
    seeded = second_blocks(blocks, cko_trim_ps)
    for name, sign in (("late", 1.0), ("early", -1.0)):
        skew = sign * abs(float(skew_ps))
        res = training(wd, seeded, f"train_{name}", offsets_mv, skew)
        out[name] = outcome(model.Link(seeded, offsets_mv=offsets_mv, cko_skew_ps=skew), res)
    out["margin"] = min(("late", "early"), key=lambda k: out[k]["tables"]["margin_ui"])
    return out


def trainings_of_blocks(wd, blocks):
    """trainings() with the block runs' worst seed and the corner's offset draws."""
    seed = blocks["strobe_seed"]
    skew = float(seed["skew_ps"]) - float(blocks["strobe"]["skew_ps"])
    return trainings(wd, blocks, skew, seed["cko_trim_ps"],
                     offset_pair(blocks["sampler"]["offsets_mv"]))


def prepare(corner, wd, header, cells_path, cells_text, overrides=None, beh=(), step=None,
            boost=sims.BOOST_SEGMENTS, jobs=3, bdly=sims.BOOST_DELAY, second=True):
    """Block runs, the model and both trainings at the corner: (blocks, trainings()). Without
    the second training (the lane takes the first one's codes alone) the worst seed's strobe run
    is left out too, and the trainings hold "first" alone."""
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
                             step, cal, sampler_figures, boost=boost, jobs=jobs, bdly=bdly,
                             seeded=second)
    if not second:
        return blocks, {"first": outcome(model.Link(blocks), training(wd, blocks))}
    return blocks, trainings_of_blocks(wd, blocks)


# ---------------------------------------------------------------------------------------------
# budgets
# ---------------------------------------------------------------------------------------------

def _width(link, tau_s, parity, vref, dv, crosstalk, aperture, phase_ps):
    edges = link.open_interval(tau_s, parity, vref, dv, crosstalk, aperture, phase_ps=phase_ps)
    return (0.0, None) if edges is None else (edges[1] - edges[0], edges)


def sampler_budget(link, code, vref_code, sampler, phase_ps=None, trims=model.NOMINAL):
    """Timing (ps) and voltage (mV) rows of one sampler ("e" or "o") at the trained codes, the
    aggressors' edges phase_ps after the victim's launches (the lane's phase when None)."""
    tau_s, parity = link.sampling_points(code, trims.cko)[sampler]
    vref = link.threshold(sampler, model.vref_volts(vref_code, link.vdd))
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
        ("offset left after training, twice", -2e3 * terms["offset"]),
        ("hysteresis", -2e3 * terms["hysteresis"]),
        ("noise, 7 sigma, twice", -2e3 * terms["noise"]),
        ("vref step", -2e3 * terms["vref_step"]),
        ("inner eye", 1e3 * (h_ap - 2 * dv)),
    ]
    return {"timing": timing, "voltage": voltage, "left_ps": left, "right_ps": right,
            "tau_ps": float(tau_s), "parity": parity, "main_filtered_mv": 1e3 * main}


def tables(link, code, vref_code, trims=model.NOMINAL):
    """Both samplers' budgets at the aggressors' worst phase, and the margins in UI there and
    at the lane's phase."""
    phase, _ = link.worst_phase(code, vref_code, trims=trims)
    e = sampler_budget(link, code, vref_code, "e", phase, trims)
    o = sampler_budget(link, code, vref_code, "o", phase, trims)
    sides = {"e": (e["left_ps"], e["right_ps"]), "o": (o["left_ps"], o["right_ps"])}
    return {"e": e, "o": o, "margin_ui": model.margin_ui(sides), "phase_ps": phase,
            "lane_phase_ps": link.aggressor_offset_ps(),
            "lane_phase_margin_ui": link.margin_ui(code, vref_code, trims=trims)}


def format_table(title, rows_e, rows_o, unit):
    lines = [f"{title} ({unit})", f"{'':44s} {'ck_e':>9s} {'ck_o':>9s}"]
    for (name, a), (_, b) in zip(rows_e, rows_o):
        lines.append(f"{name:44s} {a:9.2f} {b:9.2f}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------------------------
# entry points
# ---------------------------------------------------------------------------------------------

def budget(corner="ss", boost=sims.BOOST_SEGMENTS, workdir=None, bdly=sims.BOOST_DELAY, jobs=3,
           second=False):
    """Block runs at the corner, calibration and training on the model, and both budgets at the
    first training's codes (at the second training's worse sign when second).

    Returns a dict: codes (the logic's, of that training), margin_ui, train_us (the first
    training's), timing and voltage tables of each sampler, the trainings, the blocks.
    """
    corners.corner(corner)
    wd = pathlib.Path(workdir or f"/tmp/ambl/budget/{corner}-b{boost}")
    wd.mkdir(parents=True, exist_ok=True)
    header = spice.header_text(corner)
    cells_path, cells_text, _ = sims.build_netlist(wd, set(), False, {})
    os.environ.setdefault("SIGNOFF_NETLIST", str(cells_path))
    blocks, runs = prepare(corner, wd, header, cells_path, cells_text, boost=boost, jobs=jobs,
                           bdly=bdly, second=second)
    worse = counted(runs)
    return dict(worse["tables"], corner=corner, boost=boost, codes=worse["result"],
                trainings=runs, train_us=runs["first"]["result"]["train_us"], blocks=blocks)


def training_lines(runs):
    """The printed codes, errors and times of both trainings: first_* is the lane's, second_*
    the worse sign's, second_late_* and second_early_* each sign's."""
    named = [("first", "first")]
    lines = []
    if "margin" in runs:
        lines = [f"second_skew_ps = {runs['skew_ps']:.3f}",
                 f"second_offset_e_mv = {runs['offsets_mv']['e']:.3f}",
                 f"second_offset_o_mv = {runs['offsets_mv']['o']:.3f}",
                 f"second_sign = {runs['margin']}"]
        named += [("second_late", "late"), ("second_early", "early"), ("second", runs["margin"])]
    keys = ("dly_code", "vref_code") + TRIM_FIELDS + ("shift", "dly_first", "dly_last",
                                                      "vref_first", "vref_last") + SEARCH_FIELDS
    for prefix, name in named:
        run = runs[name]
        res = run["result"]
        for key in keys:
            lines.append(f"{prefix}_{key} = {res[key]}")
        lines.append(f"{prefix}_train_error = {run['error']}")
        if res.get("train_us") is not None:
            lines.append(f"{prefix}_train_us = {float(res['train_us']):.4f}")
        lines.append(f"{prefix}_margin_ui = {run['tables']['margin_ui']:.4f}")
    return lines


def counted(runs):
    """The training whose margin is printed: the second's worse sign when it ran, else the
    first."""
    return runs[runs["margin"]] if "margin" in runs else runs["first"]


def margin_lines(runs):
    """The printed margin, at the codes where the counted training ended."""
    worse = counted(runs)
    t = worse["tables"]
    lines = []
    for s in ("e", "o"):
        lines += [f"margin_left_{s}_ps = {t[s]['left_ps']:.3f}",
                  f"margin_right_{s}_ps = {t[s]['right_ps']:.3f}",
                  f"pd_eye_{s}_mv = {t[s]['voltage'][-1][1]:.3f}"]
    return lines + [f"margin_ui = {t['margin_ui']:.4f}",
                    f"train_error = {worse['error']}",
                    f"xt_phase_worst_ps = {t['phase_ps']:.2f}",
                    f"margin_ui_lane_phase = {t['lane_phase_margin_ui']:.4f}",
                    f"xt_phase_lane_ps = {t['lane_phase_ps']:.2f}"]


def train_error():
    from . import train
    return train.TrainError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ambl.budgets")
    ap.add_argument("--corner", default="ss", help=f"one of {', '.join(corners.corners())}")
    ap.add_argument("--boost", type=int, default=sims.BOOST_SEGMENTS, help="boost segments")
    ap.add_argument("--boost-delay", type=int, default=0, choices=(0, 1, 2, 3),
                    help="boost delay setting (bdly_0 + 2 bdly_1): 1 to 4 units")
    ap.add_argument("--workdir")
    ap.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3),
                    help="block runs at once")
    ap.add_argument("--second-training", action="store_true",
                    help="train again with the worst dly seed's ck_o skew and a drawn offset "
                         "pair, and take the margin there")
    args = ap.parse_args(argv)
    try:
        b = budget(args.corner, args.boost, args.workdir,
                   bdly=(args.boost_delay & 1, args.boost_delay >> 1), jobs=args.jobs,
                   second=args.second_training)
    except (BudgetError, sims.LaneError, spice.SimError, model.ModelError, ValueError,
            train_error()) as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 1
    c = b["codes"]
    counted_name = b["trainings"].get("margin", "first")
    print(f"corner {b['corner']}, boost {b['boost']} segments at delay setting "
          f"{args.boost_delay}; codes from the logic on the model, {counted_name} training:")
    for key in ("pu_code", "pd_code", "vref_null", "dly_code", "vref_code", "shift") + TRIM_FIELDS:
        print(f"  {key:10s} {c[key]}")
    for line in training_lines(b["trainings"]):
        print(line)
    print(format_table(f"Timing budget at 1e-12, aggressors {b['phase_ps']:.2f} ps after the "
                       "victim's launch", b["e"]["timing"], b["o"]["timing"], "ps"))
    print(format_table("Voltage budget at the trained instant", b["e"]["voltage"],
                       b["o"]["voltage"], "mV"))
    print(f"margin_ui = {b['margin_ui']:.4f}")
    print(f"xt_phase_worst_ps = {b['phase_ps']:.2f}")
    print(f"margin_ui_lane_phase = {b['lane_phase_margin_ui']:.4f}")
    print(f"xt_phase_lane_ps = {b['lane_phase_ps']:.2f}")
    if b["train_us"] is not None:
        print(f"train_us = {b['train_us']:.3f}")
    print(f"train_error = {counted(b['trainings'])['error']}")
    print(f"estimate at {model.BER:g} with {model.RJ_PS_RMS:g} ps rms random jitter and "
          f"{model.NOISE_MV_RMS:g} mV rms input noise, both assumed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
