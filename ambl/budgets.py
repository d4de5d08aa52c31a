# ---------------------------------------------------------------------------------------------
# budgets.py    Eye, margins and budgets of one corner
# ---------------------------------------------------------------------------------------------
"""Block runs, calibration and training on the model, and the eye's budgets at one corner.

    python3 -m ambl.budgets --corner ss [--boost 3] [--workdir D]
    ambl.budget(corner="ss", boost=3)

Training runs twice, both without mismatch. The first puts the aggressors at the lane's phase,
and its codes go to the lane. The phase sweep at those codes finds the aggressors' worst phase,
and the logic trains again with the aggressors there; margin_ui is read at that phase from that
training, as a real link trains with its neighbours where they sit. A training that stops on a
window or trim-range error still gives the margin at the codes where it stopped, with the
error's name.

ck_o's trim leaves up to one step of skew after training. The step is taken from the trim table
of the dly bench's worst seed at the corner (ambl.sims.WORST_DLY_SEED), made by the block runs'
own strobe run under that seed's draws, at the code that seed's part trains to: the step above
it counts late and the step below it early, and the sign that leaves ck_o less room counts. The
trim's reach is stated against what that seed needs, its skew plus half the difference of the two
samplers' windows at the corner's extreme offset pair. How many parts lie past the reach is the
dly bench's figure, from its own run of many seeds; the model has one seed.

On request (second) the logic also trains with that seed's skew of each sign on ck_o and the
corner's largest and smallest offset draws on the samplers, at the worst phase, and the printed
margin is the worse of that training and the one above.

The timing budget is the eye's width at the decision band, taken away one effect at a time:
intersymbol interference (peak distortion, threshold at the trained vref), crosstalk of both
aggressors at the phase read, the sampler's aperture, the voltage band (offset, hysteresis, half
a vref step), random jitter and noise (one Q on their root sum of squares at each edge, noise
through the eye's slope there) and ck_o's skew left after the trim. What is left is split by the
trained sampling instant into a left and a right margin; the centring row is what the instant's
distance from the middle costs. The voltage budget is the inner eye at the trained instant, built
up the same way from the pulse's main cursor. Both are estimates of the model at 1e-12 with the
random jitter and noise that ambl.model assumes.
"""
import argparse
import json
import os
import pathlib
import re
import sys
import tempfile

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


TRIM_FIELDS = ("cko_trim",)
SEARCH_FIELDS = ("cko_first", "cko_last")


def training(wd, blocks, name="train", offsets_mv=None, cko_skew_ps=None, agg_phase_ps=None):
    """Calibration, delay, trim and vref training, alignment in cocotb against the link model,
    with the aggressors agg_phase_ps after the victim's launches (the lane's phase when None).

    A stop on an error of the link's own figures (a window or a trim's range) is returned with
    its err_code; a time-out or a garbled result raises.
    """
    from . import train
    path = pathlib.Path(wd) / ("model.json" if name == "train" else f"model_{name}.json")
    model.save(blocks, path, offsets_mv=offsets_mv, cko_skew_ps=cko_skew_ps,
               agg_phase_ps=agg_phase_ps)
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
    """The corner's extreme offset pair (mV): the largest draw on ck_e's sampler, the smallest
    on ck_o's."""
    ranked = np.sort(np.asarray(draws_mv, float))
    if len(ranked) < 2:
        raise BudgetError("fewer than two offset draws")
    return {"e": float(ranked[-1]), "o": float(ranked[0])}


# ---------------------------------------------------------------------------------------------
# ck_o's skew left after the trim, and the trim's reach
# ---------------------------------------------------------------------------------------------

def worst_seed(blocks):
    """The worst dly seed's figures of the block runs: seed, skew_ps, cko_trim_ps."""
    seed = blocks.get("strobe_seed")
    if not seed or "cko_trim_ps" not in seed or "skew_ps" not in seed:
        raise BudgetError("the block runs hold no trim table of the worst dly seed")
    return seed


def seed_step(blocks, cko_code):
    """The step of the worst seed's trim table that training leaves, either way.

    The seed's part trains ck_o to where the nominal part sits at cko_code: its code k is the
    one whose table value is nearest skew_nominal + T_nominal[cko_code] - skew_seed. Returns
    {"code": k, "early_ps": T[k] - T[k - 1], "late_ps": T[k + 1] - T[k], "short_ps": how far
    the target lies past the table's end (0 inside it)}; at the table's ends the one step there
    serves both signs.
    """
    seed = worst_seed(blocks)
    table = model.trim_table(seed["cko_trim_ps"], "the worst seed's cko_trim_ps")
    nominal = model.trim_table(blocks["strobe"].get("cko_trim_ps"), "cko_trim_ps")
    target = (float(blocks["strobe"]["skew_ps"]) + nominal[model.check_trim(cko_code)]
              - float(seed["skew_ps"]))
    k = int(np.argmin(np.abs(table - target)))
    steps = np.diff(table)
    late = steps[min(k, len(steps) - 1)]
    early = steps[max(k - 1, 0)]
    if min(early, late) <= 0:
        raise BudgetError(f"the worst seed's trim table does not rise at code {k}")
    short = max(table[0] - target, target - table[-1], 0.0)
    return {"code": k, "early_ps": float(early), "late_ps": float(late),
            "target_ps": float(target), "short_ps": float(short)}


def window_half_difference(link, code, vref_code, offsets_mv, trims=model.NOMINAL):
    """Half the difference (ps) of the two samplers' windows at one vref with a drawn offset
    pair on them, either way round, the larger: what the trim's search must reach beyond the
    skew (each window is the eye open at the sampler's threshold, with half its hysteresis
    either side and the aggressors at the phase that training saw)."""
    vref = model.vref_volts(vref_code, link.vdd)
    points = link.sampling_points(code, trims.cko)
    half = 0.0
    for pair in (offsets_mv, {"e": offsets_mv["o"], "o": offsets_mv["e"]}):
        widths = {}
        for name, (tau_s, parity) in points.items():
            edges = link.open_interval(tau_s, parity, vref + 1e-3 * pair[name],
                                       link.hysteresis / 2)
            widths[name] = 0.0 if edges is None else edges[1] - edges[0]
        half = max(half, abs(widths["e"] - widths["o"]) / 2)
    return half


def reach(blocks, first):
    """The worst seed's trim reach against what that seed needs: its skew at code 32 plus half
    the difference of the two samplers' windows at the corner's extreme offset pair."""
    seed = worst_seed(blocks)
    table = model.trim_table(seed["cko_trim_ps"], "the worst seed's cko_trim_ps")
    skew = float(seed["skew_ps"])
    available = -table[0] if skew > 0 else table[-1]
    res = first["result"]
    half = window_half_difference(first["link"], int(res["dly_code"]), int(res["vref_code"]),
                                  offset_pair(blocks["sampler"]["offsets_mv"]), first["trims"])
    needed = abs(skew) + half
    return {"seed": int(seed["seed"]), "skew_ps": skew, "available_ps": float(available),
            "window_half_diff_ps": float(half), "needed_ps": float(needed),
            "short_ps": float(max(needed - available, 0.0))}


# ---------------------------------------------------------------------------------------------
# the trainings
# ---------------------------------------------------------------------------------------------

def outcome(blocks, res, phase_ps=None, offsets_mv=None, cko_skew_ps=None, skew_step=True):
    """A training's codes, error and margin tables at the codes where it ended: at phase_ps,
    or at the worst phase of a sweep when None. With skew_step, ck_o carries the step of the
    worst seed's table that training leaves (seed_step)."""
    trims = trims_of(res)
    step = seed_step(blocks, trims.cko) if skew_step else None
    link = model.Link(blocks, offsets_mv=offsets_mv, cko_skew_ps=cko_skew_ps,
                      cko_step_ps=(step["early_ps"], step["late_ps"]) if step else (0.0, 0.0))
    return {"result": res, "trims": trims, "error": res["err_code"], "link": link, "step": step,
            "tables": tables(link, int(res["dly_code"]), int(res["vref_code"]), trims,
                             phase_ps=phase_ps)}


def second_blocks(blocks, cko_trim_ps):
    """The blocks with ck_o's trim table of the worst seed."""
    return dict(blocks, strobe=dict(blocks["strobe"], cko_trim_ps=list(cko_trim_ps)))


def trainings(wd, blocks, second=False, at_phase=True):
    """The first training at the lane's phase, which gives the lane its codes, and the training
    at the worst phase that the sweep at the first one's codes finds, whose margin there is
    printed. With second, the worst seed's skew of each sign and the extreme offset pair train
    at that phase too. Without at_phase (the lane bench, which takes the first one's codes
    alone) the first training runs alone, without the skew row.

    Returns {"first": outcome, "phase": outcome, "phase_ps": the worst phase, "margin": the
    name of the counted outcome}, and with second "late", "early", "skew_ps", "offsets_mv".
    """
    if not at_phase:
        first = outcome(blocks, training(wd, blocks), skew_step=False)
        return {"first": first, "phase_ps": first["tables"]["phase_ps"], "margin": "first"}
    first = outcome(blocks, training(wd, blocks))
    phase = first["tables"]["phase_ps"]
    out = {"first": first, "phase_ps": phase,
           "phase": outcome(blocks, training(wd, blocks, "train_phase", agg_phase_ps=phase),
                            phase_ps=phase),
           "margin": "phase"}
    if not second:
        return out
    seed = worst_seed(blocks)
    skew = abs(float(seed["skew_ps"]) - float(blocks["strobe"]["skew_ps"]))
    offsets = offset_pair(blocks["sampler"]["offsets_mv"])
    seeded = second_blocks(blocks, seed["cko_trim_ps"])
    out.update(skew_ps=skew, offsets_mv=offsets)
    for name, sign in (("late", 1.0), ("early", -1.0)):
        res = training(wd, seeded, f"train_{name}", offsets, sign * skew, agg_phase_ps=phase)
        out[name] = outcome(seeded, res, phase, offsets, sign * skew, skew_step=False)
    out["margin"] = min(("phase", "late", "early"),
                        key=lambda k: out[k]["tables"]["margin_ui"])
    return out


def prepare(corner, wd, header, cells_path, cells_text, overrides=None, beh=(), step=None,
            boost=sims.BOOST_SEGMENTS, jobs=3, bdly=sims.BOOST_DELAY, second=False,
            at_phase=True):
    """Block runs (with the worst dly seed's strobe run), the model and its trainings at the
    corner: (blocks, trainings()). Without at_phase the worst seed's run and the training at
    the worst phase are left out."""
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
                             seeded=at_phase)
    if at_phase:
        worst_seed(blocks)
    runs = trainings(wd, blocks, second, at_phase)
    for line in cpu_lines(blocks, runs):
        print(line)
    detail = {"sampler": blocks["sampler"].get("cpu_by_run_s", {})}
    (wd / "cpu.json").write_text(json.dumps(dict(cpu_rows(blocks, runs), runs=detail), indent=1))
    return blocks, runs


def cpu_rows(blocks, runs):
    """The CPU seconds of each block run and each training, by name."""
    rows = dict(blocks.get("cpu_s", {}))
    rows.update((f"training {name}", runs[name]["result"].get("cpu_s"))
                for _, name in TRAINING_NAMES if name in runs)
    return {name: float(seconds) for name, seconds in rows.items() if seconds is not None}


def cpu_lines(blocks, runs):
    """cpu_rows as comment lines. Runs made at once (--jobs above 1) are counted in each
    other's figures."""
    lines = ["* CPU seconds of each run (apart only with --jobs 1)"]
    for name, seconds in cpu_rows(blocks, runs).items():
        lines.append(f"*   {name:40s} {seconds:8.1f}")
    return lines


# ---------------------------------------------------------------------------------------------
# budgets
# ---------------------------------------------------------------------------------------------

def _width(link, tau_s, parity, vref, dv, crosstalk, aperture, phase_ps):
    edges = link.open_interval(tau_s, parity, vref, dv, crosstalk, aperture, phase_ps=phase_ps)
    return 0.0 if edges is None else edges[1] - edges[0]


def sampler_budget(link, code, vref_code, sampler, phase_ps=None, trims=model.NOMINAL):
    """Timing (ps) and voltage (mV) rows of one sampler ("e" or "o") at the trained codes, the
    aggressors' edges phase_ps after the victim's launches (the lane's phase when None)."""
    tau_s, parity = link.sampling_points(code, trims.cko)[sampler]
    vref = link.threshold(sampler, model.vref_volts(vref_code, link.vdd))
    dv, terms = link.voltage_band()

    # timing: one effect at a time
    w_isi = _width(link, tau_s, parity, vref, 0.0, False, False, phase_ps)
    w_xt = _width(link, tau_s, parity, vref, 0.0, True, False, phase_ps)
    w_ap = _width(link, tau_s, parity, vref, 0.0, True, True, phase_ps)
    edges, slopes = link.open_interval(tau_s, parity, vref, dv, True, True, phase_ps=phase_ps,
                                       slopes=True)
    w_dv = 0.0 if edges is None else edges[1] - edges[0]
    sigma = ((model.edge_sigma_ps(slopes[0]), model.edge_sigma_ps(slopes[1])) if edges
             else (float("nan"), float("nan")))
    random = 0.0 if edges is None else min(model.Q_BER * (sigma[0] + sigma[1]), w_dv)
    centred = min(model.sides_ps(tau_s, edges, slopes))
    left, right = link.sampler_sides(sampler, tau_s, edges, slopes)
    timing = [
        ("unit interval", UI_PS),
        ("intersymbol interference", -(UI_PS - w_isi)),
        ("crosstalk", -(w_isi - w_xt)),
        ("sampler aperture", -(w_xt - w_ap)),
        ("offset, hysteresis, vref step", -(w_ap - w_dv)),
        ("random jitter and noise, 7.03 x rss an edge", -random),
        ("centring of the trained instant", -(w_dv - random - 2 * centred)),
        ("ck_o skew left after the trim", 2 * (min(left, right) - centred)),
        ("margin, twice the smaller side", 2 * min(left, right)),
    ]

    # voltage at the trained instant
    def height(crosstalk, aperture):
        one, zero = link.pd_levels(np.array([tau_s]), parity, crosstalk, aperture, phase_ps)
        return float(one[0] - zero[0])
    lk = link
    noise = model.NOISE_SIGMAS * 1e-3 * model.NOISE_MV_RMS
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
        ("noise, 7 sigma, twice", -2e3 * noise),
        ("vref step", -2e3 * terms["vref_step"]),
        ("inner eye", 1e3 * (h_ap - 2 * dv - 2 * noise)),
    ]
    return {"timing": timing, "voltage": voltage, "left_ps": left, "right_ps": right,
            "sigma_ps": sigma, "slopes_mv_ps": tuple(1e3 * k for k in slopes) if edges else None,
            "tau_ps": float(tau_s), "parity": parity, "main_filtered_mv": 1e3 * main}


def tables(link, code, vref_code, trims=model.NOMINAL, phase_ps=None):
    """Both samplers' budgets at the aggressors' phase_ps (their worst phase at these codes when
    None), and the margins in UI there and at the lane's phase."""
    phase = link.worst_phase(code, vref_code, trims=trims)[0] if phase_ps is None else phase_ps
    e = sampler_budget(link, code, vref_code, "e", phase, trims)
    o = sampler_budget(link, code, vref_code, "o", phase, trims)
    sides = {"e": (e["left_ps"], e["right_ps"]), "o": (o["left_ps"], o["right_ps"])}
    return {"e": e, "o": o, "margin_ui": model.margin_ui(sides), "phase_ps": float(phase),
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
    """Block runs at the corner, calibration, both trainings on the model and both budgets at
    the counted training's codes (ambl.budgets.trainings).

    Returns a dict: codes (the logic's, of that training), margin_ui, train_us (the first
    training's), timing and voltage tables of each sampler, the trainings, the blocks.
    """
    corners.corner(corner)
    wd = pathlib.Path(workdir or tempfile.mkdtemp(prefix=f"budget-{corner}-b{boost}-"))
    wd.mkdir(parents=True, exist_ok=True)
    header = spice.header_text(corner)
    cells_path, cells_text, _ = sims.build_netlist(wd, set(), False, {})
    os.environ.setdefault("SIGNOFF_NETLIST", str(cells_path))
    blocks, runs = prepare(corner, wd, header, cells_path, cells_text, boost=boost, jobs=jobs,
                           bdly=bdly, second=second)
    worse = counted(runs)
    return dict(worse["tables"], corner=corner, boost=boost, codes=worse["result"],
                trainings=runs, train_us=train_us(runs), blocks=blocks,
                reach=reach(blocks, runs["first"]))


def train_us(runs):
    """The longer of the first two trainings' times (us): a link trains wherever its neighbours
    sit. None when neither gives one."""
    times = [float(runs[name]["result"]["train_us"]) for name in ("first", "phase")
             if name in runs and runs[name]["result"].get("train_us") is not None]
    return max(times) if times else None


TRAINING_NAMES = (("first", "first"), ("phase", "phase"), ("second_late", "late"),
                  ("second_early", "early"))


def training_lines(runs):
    """The printed codes, errors, times, centring and margins of each training: first_* at the
    lane's phase (the lane's codes), phase_* at the worst phase, second_late_* and
    second_early_* with the worst seed's skew and the extreme offset pair when they ran."""
    lines = [f"xt_phase_worst_ps = {runs['phase_ps']:.2f}"]
    if "late" in runs:
        lines += [f"second_skew_ps = {runs['skew_ps']:.3f}",
                  f"second_offset_e_mv = {runs['offsets_mv']['e']:.3f}",
                  f"second_offset_o_mv = {runs['offsets_mv']['o']:.3f}"]
    keys = ("dly_code", "vref_code") + TRIM_FIELDS + ("shift", "dly_first", "dly_last",
                                                      "vref_first", "vref_last") + SEARCH_FIELDS
    for prefix, name in TRAINING_NAMES:
        if name not in runs:
            continue
        run = runs[name]
        res, t = run["result"], run["tables"]
        for key in keys:
            lines.append(f"{prefix}_{key} = {res[key]}")
        lines.append(f"{prefix}_train_error = {run['error']}")
        if res.get("train_us") is not None:
            lines.append(f"{prefix}_train_us = {float(res['train_us']):.4f}")
        for s in ("e", "o"):
            rows = dict(t[s]["timing"])
            lines.append(f"{prefix}_centring_{s}_ps = {-rows['centring of the trained instant']:.3f}")
        if run["step"]:
            lines += [f"{prefix}_cko_seed_code = {run['step']['code']}",
                      f"{prefix}_cko_step_early_ps = {run['step']['early_ps']:.3f}",
                      f"{prefix}_cko_step_late_ps = {run['step']['late_ps']:.3f}",
                      f"{prefix}_cko_seed_short_ps = {run['step']['short_ps']:.3f}"]
        lines.append(f"{prefix}_xt_phase_ps = {t['phase_ps']:.2f}")
        lines.append(f"{prefix}_margin_ui = {t['margin_ui']:.4f}")
    return lines


def reach_lines(r):
    """The worst seed's trim reach against what it needs (ambl.budgets.reach)."""
    return [f"cko_reach_seed = {r['seed']}",
            f"cko_reach_seed_skew_ps = {r['skew_ps']:.3f}",
            f"cko_reach_ps = {r['available_ps']:.3f}",
            f"cko_reach_window_half_diff_ps = {r['window_half_diff_ps']:.3f}",
            f"cko_reach_needed_ps = {r['needed_ps']:.3f}",
            f"cko_reach_short_ps = {r['short_ps']:.3f}",
            "* the fraction of parts whose skew lies past the trim's reach is the dly bench's "
            "(python3 benches/blocks/dly.py), from its own run of many seeds"]


def counted(runs):
    """The training whose margin is printed: the one at the worst phase, or with the second
    training the worse of it and the second's two signs."""
    return runs[runs["margin"]]


def margin_lines(runs):
    """The printed margin, at the codes where the counted training ended."""
    worse = counted(runs)
    t = worse["tables"]
    lines = []
    for s in ("e", "o"):
        lines += [f"margin_left_{s}_ps = {t[s]['left_ps']:.3f}",
                  f"margin_right_{s}_ps = {t[s]['right_ps']:.3f}",
                  f"pd_eye_{s}_mv = {t[s]['voltage'][-1][1]:.3f}"]
        if t[s]["slopes_mv_ps"]:
            lines += [f"edge_sigma_{s}_ps = {t[s]['sigma_ps'][0]:.3f} {t[s]['sigma_ps'][1]:.3f}",
                      f"edge_slope_{s}_mv_ps = {t[s]['slopes_mv_ps'][0]:.3f} "
                      f"{t[s]['slopes_mv_ps'][1]:.3f}"]
    first = runs["first"]["tables"]
    return lines + [f"margin_ui = {t['margin_ui']:.4f}",
                    f"margin_training = {runs['margin']}",
                    f"train_error = {worse['error']}",
                    f"xt_phase_ps = {t['phase_ps']:.2f}",
                    f"margin_ui_first_training = {first['margin_ui']:.4f}",
                    f"margin_ui_lane_phase = {first['lane_phase_margin_ui']:.4f}",
                    f"xt_phase_lane_ps = {first['lane_phase_ps']:.2f}"]


def train_error():
    from . import train
    return train.TrainError


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ambl.budgets")
    ap.add_argument("--corner", default="ss", help=f"one of {', '.join(corners.corners())}")
    ap.add_argument("--boost", type=int, default=sims.BOOST_SEGMENTS, help="boost segments")
    ap.add_argument("--boost-delay", type=int, default=0, choices=(0, 1, 2, 3),
                    help="boost delay setting (bdly_0 + 2 bdly_1): 1 to 4 units")
    ap.add_argument("--workdir", help="run folder (default: a new one under the system's "
                                      "temporary folder)")
    ap.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3),
                    help="block runs at once")
    ap.add_argument("--second-training", action="store_true",
                    help="train again with the worst dly seed's ck_o skew and the extreme offset "
                         "pair at the worst phase, and count the worse margin")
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
    runs = b["trainings"]
    print(f"corner {b['corner']}, boost {b['boost']} segments at delay setting "
          f"{args.boost_delay}; codes from the logic on the model, {runs['margin']} training:")
    for key in ("pu_code", "pd_code", "vref_null", "dly_code", "vref_code", "shift") + TRIM_FIELDS:
        print(f"  {key:10s} {c[key]}")
    for line in training_lines(runs) + reach_lines(b["reach"]):
        print(line)
    print(format_table(f"Timing budget at 1e-12, aggressors {b['phase_ps']:.2f} ps after the "
                       "victim's launch", b["e"]["timing"], b["o"]["timing"], "ps"))
    print(format_table("Voltage budget at the trained instant", b["e"]["voltage"],
                       b["o"]["voltage"], "mV"))
    for line in margin_lines(runs):
        print(line)
    smp = b["blocks"]["sampler"]
    print(f"offset_sigma_mv = {float(smp['offset_sigma_mv']):.4f}")
    print(f"offset_draws = {int(smp['offset_draws'])}")
    if b["train_us"] is not None:
        print(f"train_us = {b['train_us']:.3f}")
    print(f"estimate at {model.BER:g} with {model.RJ_PS_RMS:g} ps rms random jitter and "
          f"{model.NOISE_MV_RMS:g} mV rms input noise, both assumed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
