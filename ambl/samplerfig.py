# ---------------------------------------------------------------------------------------------
# samplerfig.py    Sampler aperture, sampling instant and offset
# ---------------------------------------------------------------------------------------------
"""The sampler's weighting window W(tau) and its offset at one corner.

W(tau) is the share of the sampler's sensitivity that lies before tau, the time of an input
change relative to the clock's vdd/2 crossing at the sampler's ck pin. For a sampler linear over
a small step, an input that steps at tau from c - a to c + b (c: the trip level for the held
decision) decides 1 while b (1 - W(tau)) > a W(tau), so the decision flips where

    W(tau_flip) = b / (a + b).

Each level p of W is found with a + b = SPAN_MV and b = p SPAN_MV, as the midpoint of the
closest pair of step times that decide differently. The decision held in the SR latch moves the
trip (hysteresis), so c is the trip measured for that held decision: rising steps are centred on
the trip after a 0 and follow a cycle that decided 0, falling steps (c + a to c - b) on the trip
after a 1 and follow a 1. The two flip times are averaged, which also takes out an error common
to both trips to first order. The aperture is tau(0.9) - tau(0.1), the sampling instant tau(0.5).

The trips come from staircases, one decision a clock cycle: rising after a 0 and falling after a
1. The offset is the mean of the two trips and the hysteresis their difference. The window runs
drive both inputs from ideal sources behind 50 ohm, so the steps keep their edges. The draws see
the lane's source and load instead: inp behind the line's 50 ohm into the far-end pad, inn from
vref_dac's output (as measured at the corner), and their trips are read in inp - vref at each
clock edge.
"""
import argparse
import importlib.util
import os
import pathlib
import resource
import sys
import tempfile

import numpy as np

from . import corners, mismatch, spice

ROOT = corners.ROOT
RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "samplerfig"


def _bench():
    """The sampler bench, for its sources, next stage and trip reading."""
    path = ROOT / "benches" / "blocks" / "sampler.py"
    spec = importlib.util.spec_from_file_location("ambl_sampler_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


BENCH = _bench()

# ---------------------------------------------------------------------------------------------
# stimulus

T_PS = BENCH.T_PS              # 6.4 GHz clock
T0_PS = 40.0                   # first clock edge starts
EDGE0_PS = T0_PS + BENCH.EDGE_PS / 2
STEP_PS = 1.0                  # input step, linear
LEVEL_RAMP_PS = 5.0            # level change between cycles, half a period from each edge
READ_PS = 20.0                 # q read this long before the next edge
ATTEMPTS = (("trap", 5.0), ("trap", 2.0), ("gear", 2.0))   # integration, largest step (ps)
R_INPUT = 50                   # ohm x rfac, on inp and on inn
C_CLOCK_ROUTE = "2f"           # x cfac x wlf: the 6.4 GHz clock's 10 um at 0.2 fF/um

SPAN_MV = 30.0                 # a + b of a step
FORCE_MV = 100.0               # sets the held decision
W_LEVELS = (0.1, 0.25, 0.5, 0.75, 0.9)
TAU_COARSE_PS = np.arange(36.0, -36.1, -6.0)
TAU_FINE_PS = 0.5

TRIP_COARSE_MV = np.arange(-80.0, 80.1, 16.0)
TRIP_STEPS_MV = (4.0, 1.0)             # refinements of every trip
TRIP_STEPS_NOMINAL_MV = (4.0, 1.0, 0.25)
OFFSET_DRAWS = 64
DRAWS_PER_SEED = 16
VREF_CODE = 32                 # vdd/2, the DAC's code nearest the common mode
VREF_AC_HZ = 100e6

UNRESOLVED = (0.25, 0.75)      # q between these shares of vdd is no decision

# One cycle of an instance's program: (level before the step, level after, step time, tag).
# Levels are mV about vref (vdd/2); a force cycle has tag None, a trial the tag of its search
# and the value it tries (level in mV or step time in ps) as its key.


def force(level_mv):
    return (level_mv, level_mv, None, None, None)


def level(level_mv, tag):
    return (level_mv, level_mv, None, tag, level_mv)


def step(before_mv, after_mv, tau_ps, tag):
    return (before_mv, after_mv, tau_ps, tag, tau_ps)


def edge_ps(k):
    return EDGE0_PS + k * T_PS


def _volt(mv):
    return f"{{vdd/2{mv * 1e-3:+.7f}}}"


def pwl(program):
    """PWL points of one instance's inp source."""
    points = [f"0 {_volt(program[0][0])}"]
    previous = program[0][1]
    for k, (before, after, tau, _, _) in enumerate(program):
        if k:
            t = edge_ps(k) - T_PS / 2
            points.append(f"{t:.3f}p {_volt(previous)} {t + LEVEL_RAMP_PS:.3f}p {_volt(before)}")
        if tau is not None:
            if not -T_PS / 2 + LEVEL_RAMP_PS + STEP_PS < tau < T_PS / 2 - STEP_PS:
                raise ValueError(f"step time {tau} ps is outside the cycle")
            t = edge_ps(k) + tau
            points.append(f"{t - STEP_PS / 2:.3f}p {_volt(before)} "
                          f"{t + STEP_PS / 2:.3f}p {_volt(after)}")
        previous = after
    return " ".join(points)


def draw_plan(draws=OFFSET_DRAWS):
    """(seed, instances) of each mismatch deck: DRAWS_PER_SEED instances a seed, in the order
    of the sampler's seeds."""
    if draws < 2:
        raise ValueError("need at least two draws")
    seeds = mismatch.SEEDS["sampler"]
    plan = []
    while draws > 0:
        if len(plan) == len(seeds):
            raise ValueError(f"more draws than {len(seeds)} seeds of {DRAWS_PER_SEED} give")
        plan.append((seeds[len(plan)], min(draws, DRAWS_PER_SEED)))
        draws -= plan[-1][1]
    return plan


def deck(header_text, cells_text, programs, title, method="trap", tmax_ps=5.0, source=None):
    """Independent samplers, each with its own inp program, inn at vdd/2 and next stage.

    source None: both inputs from ideal sources behind R_INPUT. source {"r_ohm", "c_f"}: inp
    behind the line's impedance into the pad, inn from vdd/2 behind vref_dac's output (r_ohm
    and c_f as measured at the corner, so not scaled again). q<i>_<k>: q of instance i late in
    cycle k; vi<i>_<k>, vr<i>_<k> (with a source): inp and inn as ck<i> starts to rise;
    ck_first, ck_last: ck0 through vdd/2 at the first and the last edge.
    """
    n_cycles = len(programs[0])
    if any(len(p) != n_cycles for p in programs):
        raise ValueError("programs of unequal length")
    lines = [f"* samplerfig: {title}", header_text.rstrip(), cells_text.rstrip(), "",
             "* supply and reference",
             ".option rshunt=1e12",
             "vdd vdd 0 {vdd}",
             "vref vref 0 {vdd/2}"]
    meas = []
    for i, program in enumerate(programs):
        lines += ["", f"* sampler {i}",
                  BENCH.clock_source(f"ck{i}", f"ck{i}", T0_PS),
                  f"Cck{i} ck{i} 0 {{{C_CLOCK_ROUTE}*cfac*wlf}}",
                  f"vp{i} p{i}_src 0 PWL({pwl(program)})"]
        if source is None:
            lines += [f"Rp{i} p{i}_src inp{i} {{{R_INPUT}*rfac}}",
                      f"Rn{i} vref inn{i} {{{R_INPUT}*rfac}}"]
        else:
            lines += [f"Rp{i} p{i}_src inp{i} {{{BENCH.R_DATA}*rfac}}",
                      f"Cpad{i} inp{i} 0 {{{BENCH.C_PAD}*cfac}}",
                      f"Rn{i} vref inn{i} {source['r_ohm']:.6g}",
                      f"Cn{i} inn{i} 0 {source['c_f']:.6g}"]
        lines += [f"X{i} inp{i} inn{i} ck{i} q{i} qb{i} vdd 0 sampler",
                  BENCH.next_stage(f"q{i}", f"qb{i}", f"ck{i}", str(i))]
        meas += [f".meas tran q{i}_{k} FIND v(q{i}) AT={edge_ps(k) + T_PS - READ_PS:.3f}p"
                 for k in range(n_cycles)]
        if source is not None:
            for k in range(n_cycles):
                at = edge_ps(k) - BENCH.EDGE_PS / 2
                meas += [f".meas tran vi{i}_{k} FIND v(inp{i}) AT={at:.3f}p",
                         f".meas tran vr{i}_{k} FIND v(inn{i}) AT={at:.3f}p"]
    saves = " ".join(f"v(q{i})" for i in range(len(programs)))
    lines += ["", "* analysis",
              f".options method={method}",
              f".save v(ck0) {saves}",
              f".tran 1p {edge_ps(n_cycles):.3f}p 0 {tmax_ps:g}p",
              ".meas tran ck_first WHEN v(ck0)={vdd/2} RISE=1",
              f".meas tran ck_last WHEN v(ck0)={{vdd/2}} RISE={n_cycles}"]
    return "\n".join(lines + meas + [".end"]) + "\n"


# ---------------------------------------------------------------------------------------------
# reading

def decisions(measures, n_instances, n_cycles, vdd):
    """Decision (0 or 1) of every instance and cycle; a missing or unresolved q raises."""
    out = []
    for i in range(n_instances):
        row = []
        for k in range(n_cycles):
            name = f"q{i}_{k}"
            if name not in measures:
                raise ValueError(f"{name} missing")
            v = measures[name] / vdd
            if not -0.1 < v < 1.1:
                raise ValueError(f"{name} = {measures[name]:.4g} V is outside the supply")
            if UNRESOLVED[0] < v < UNRESOLVED[1]:
                raise ValueError(f"{name} = {measures[name]:.4g} V: no decision")
            row.append(int(v > 0.5))
        out.append(row)
    return out


def clock_delay_ps(measures, n_cycles):
    """ck0's vdd/2 crossing after the source's, the same at the first and the last edge."""
    for name in ("ck_first", "ck_last"):
        if name not in measures:
            raise ValueError(f"{name} missing")
    first = measures["ck_first"] * 1e12 - edge_ps(0)
    last = measures["ck_last"] * 1e12 - edge_ps(n_cycles - 1)
    if abs(first - last) > 0.1 or not -5.0 < first < 10.0:
        raise ValueError(f"clock crossing {first:.3f} ps after the source's at the first edge,"
                         f" {last:.3f} ps at the last")
    return first


def inputs_mv(measures, n_instances, n_cycles):
    """inp - vref (mV) of every instance and cycle as its clock starts to rise."""
    out = []
    for i in range(n_instances):
        row = []
        for k in range(n_cycles):
            names = (f"vi{i}_{k}", f"vr{i}_{k}")
            missing = [n for n in names if n not in measures]
            if missing:
                raise ValueError(f"{missing[0]} missing")
            value = 1e3 * (measures[names[0]] - measures[names[1]])
            if not np.isfinite(value):
                raise ValueError(f"{names[0]} - {names[1]} is not a number")
            row.append(value)
        out.append(row)
    return out


def points(program, row, tag, prior, inputs=None):
    """(key, decision) of the trials of a search that followed a decision of prior. With the
    measured inputs of the instance given, a level's key is inp - vref at its edge."""
    out = []
    for k, cycle in enumerate(program):
        if cycle[3] == tag and k and row[k - 1] == prior:
            out.append((cycle[4] if inputs is None else inputs[k], row[k]))
    return out


def input_shift_mv(program, inputs, tag):
    """Mean of measured less programmed level over the trials of a search (0 without inputs)."""
    if inputs is None:
        return 0.0
    shift = [inputs[k] - cycle[4] for k, cycle in enumerate(program) if cycle[3] == tag]
    return float(np.mean(shift)) if shift else 0.0


def flip_ps(found, rising):
    """Flip time of a step search as (midpoint, width): rising steps decide 1 when early,
    falling steps when late."""
    if not rising:
        return BENCH.trip_mv(found)
    mid, width = BENCH.trip_mv([(-tau, d) for tau, d in found])
    return -mid, width


def window(levels, tau_rise_ps, tau_fall_ps):
    """Aperture, sampling instant and W samples from the flip times of each level."""
    levels = np.asarray(levels, float)
    tau = (np.asarray(tau_rise_ps, float) + np.asarray(tau_fall_ps, float)) / 2
    if len(levels) != len(tau) or len(levels) < 3:
        raise ValueError("need a flip time for each of at least three levels")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")
    if np.any(np.diff(tau) < 0):
        raise ValueError(f"W is not monotonic: flip times {np.round(tau, 2).tolist()} ps")
    for p in (0.1, 0.5, 0.9):
        if not np.any(np.isclose(levels, p)):
            raise ValueError(f"no flip time for W = {p}")

    def at(p):
        return float(np.interp(p, levels, tau))

    return {"aperture_ps": at(0.9) - at(0.1), "instant_ps": at(0.5),
            "w_tau_ps": [float(t) for t in tau], "w_value": [float(p) for p in levels]}


def offset_figures(trips):
    """Offset statistics from the (trip after 0, trip after 1) pairs of the draws, mV."""
    if len(trips) < 2:
        raise ValueError("need at least two draws")
    up = np.array([t[0] for t in trips], float)
    down = np.array([t[1] for t in trips], float)
    offset = (up + down) / 2
    hysteresis = up - down
    return {"offset_sigma_mv": float(offset.std(ddof=1)), "offset_draws": len(trips),
            "offset_mean_mv": float(offset.mean()), "offsets_mv": [float(v) for v in offset],
            "hysteresis_mean_mv": float(hysteresis.mean()), "hysteresis_draws": len(trips),
            "hysteresis_max_mv": float(hysteresis.max()),
            "hysteresis_min_mv": float(hysteresis.min())}


# ---------------------------------------------------------------------------------------------
# runs

class _Runner:
    """Runs decks in one work folder and adds up ngspice's CPU time.

    A run that stops on a time step too small is run again with the next of ATTEMPTS. At ff
    such stops came at a clock edge, moved with any change to the deck, and every run that
    stopped at a 5 ps largest step (trapezoidal or Gear) ran through at 2 ps.
    """

    def __init__(self, header_text, cells_text, workdir, vdd, source=None):
        self.header, self.cells = header_text, cells_text
        self.workdir, self.vdd = pathlib.Path(workdir), vdd
        self.source = source
        self.cpu_s = 0.0
        self.cpu_by_run = {}
        self.retries = 0

    def __call__(self, programs, name, seed=None):
        n = len(programs[0])
        expect = [f"q{i}_{k}" for i in range(len(programs)) for k in range(n)]
        if self.source is not None:
            expect += [f"{x}{i}_{k}" for i in range(len(programs)) for k in range(n)
                       for x in ("vi", "vr")]
        for attempt, (method, tmax) in enumerate(ATTEMPTS):
            text = deck(self.header, self.cells, programs, name, method, tmax, self.source)
            if seed is not None:
                text = mismatch.apply(text, seed)
            run_name = name if attempt == 0 else f"{name}_{method}_{tmax:g}ps"
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                m = spice.run(text, self.workdir, expect=expect + ["ck_first", "ck_last"],
                              name=run_name)
                break
            except spice.SimError:
                log = self.workdir / f"{run_name}.log"
                stuck = log.exists() and "imestep too small" in log.read_text()
                if not stuck or attempt == len(ATTEMPTS) - 1:
                    raise
                self.retries += 1
            finally:
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
                self.cpu_s += used
                self.cpu_by_run[run_name] = used
        inputs = None if self.source is None else inputs_mv(m, len(programs), n)
        return decisions(m, len(programs), n, self.vdd), clock_delay_ps(m, n), inputs


def _refine(lo, hi, step_mv, rising):
    """Levels strictly inside (lo, hi) at step_mv, in staircase order."""
    levels = list(np.arange(lo + step_mv, hi - step_mv / 2, step_mv))
    return levels if rising else levels[::-1]


def trips(run, n_instances, steps_mv, name, seed=None):
    """(trip after 0, trip after 1) in mV for each instance, by a coarse staircase up and down
    and one refinement a step of steps_mv. A trip is the midpoint of its closest 0 and 1.

    Where the run measures its inputs, trips are in inp - vref at the edge, and each refinement
    is programmed at its measured levels less the instance's mean shift in the pass before.
    """
    up_levels = list(TRIP_COARSE_MV)
    down_levels = up_levels[-2::-1]
    program = ([force(up_levels[0] - FORCE_MV)] + [level(v, "up") for v in up_levels]
               + [level(v, "down") for v in down_levels])
    programs = [program] * n_instances
    found = [([], []) for _ in range(n_instances)]
    brackets, shifts = None, None
    for p, step_mv in enumerate((None,) + tuple(steps_mv)):
        if p:
            programs = []
            for (up, down), (s_up, s_down) in zip(brackets, shifts):
                programs.append([force(up[0] - s_up - FORCE_MV)]
                                + [level(v - s_up, "up") for v in _refine(*up, step_mv, True)]
                                + [force(down[1] - s_down + FORCE_MV)]
                                + [level(v - s_down, "down")
                                   for v in _refine(*down, step_mv, False)])
            width = max(len(pr) for pr in programs)
            programs = [pr + [force(pr[-1][1])] * (width - len(pr)) for pr in programs]
        rows, _, inputs = run(programs, f"{name}_{p}", seed)
        inputs = inputs or [None] * len(rows)
        brackets, shifts = [], []
        for i, (program, row, measured) in enumerate(zip(programs, rows, inputs)):
            found[i][0].extend(points(program, row, "up", 0, measured))
            found[i][1].extend(points(program, row, "down", 1, measured))
            try:
                u, uw = BENCH.trip_mv(found[i][0])
                d, dw = BENCH.trip_mv(found[i][1])
            except ValueError as exc:
                raise ValueError(f"{name}, sampler {i}: {exc}") from exc
            brackets.append(((u - uw / 2, u + uw / 2), (d - dw / 2, d + dw / 2)))
            shifts.append((input_shift_mv(program, measured, "up"),
                           input_shift_mv(program, measured, "down")))
    return [((u[0] + u[1]) / 2, (d[0] + d[1]) / 2) for u, d in brackets]


def flips(run, trip_up_mv, trip_down_mv, name, levels=W_LEVELS):
    """Flip times of rising and falling steps at each level of W, in ps after the clock's
    vdd/2 crossing at the sampler, and the widest bracket."""
    searches = []
    for p in levels:
        a, b = (1 - p) * SPAN_MV, p * SPAN_MV
        rise = (trip_up_mv - a, trip_up_mv + b, 0)
        fall = (trip_down_mv + a, trip_down_mv - b, 1)
        searches += [rise, fall]

    def program(search, taus):
        before, after, prior = search
        hold = trip_up_mv - FORCE_MV if prior == 0 else trip_down_mv + FORCE_MV
        return [force(hold)] + [step(before, after, t, "w") for t in taus]

    programs = [program(s, TAU_COARSE_PS) for s in searches]
    rows, delay, _ = run(programs, f"{name}_0")
    found = [points(pr, row, "w", s[2]) for pr, row, s in zip(programs, rows, searches)]
    brackets = [_flip_bracket(f, s[2], name) for f, s in zip(found, searches)]

    programs = [program(s, _refine(lo, hi, TAU_FINE_PS, False))
                for s, (lo, hi) in zip(searches, brackets)]
    width = max(len(pr) for pr in programs)
    programs = [pr + [force(pr[-1][1])] * (width - len(pr)) for pr in programs]
    rows, delay_fine, _ = run(programs, f"{name}_1")
    if abs(delay - delay_fine) > 0.05:
        raise ValueError(f"{name}: clock delay {delay:.3f} ps, then {delay_fine:.3f} ps")
    for f, pr, row, s in zip(found, programs, rows, searches):
        f.extend(points(pr, row, "w", s[2]))
    brackets = [_flip_bracket(f, s[2], name) for f, s in zip(found, searches)]
    mids = [(lo + hi) / 2 - delay for lo, hi in brackets]
    return mids[0::2], mids[1::2], max(hi - lo for lo, hi in brackets)


def _flip_bracket(found, prior, name):
    kind = "rising" if prior == 0 else "falling"
    try:
        mid, width = flip_ps(found, rising=prior == 0)
    except ValueError as exc:
        raise ValueError(f"{name}, {kind} steps: {exc}") from exc
    return mid - width / 2, mid + width / 2


def vref_deck(header_text, cells_text, code=VREF_CODE):
    """vref_dac at a fixed code, driven at vref by 1 A of ac current."""
    codes = [f"vc{b} c{b} 0 {{{'vdd' if code >> b & 1 else 0}}}" for b in range(6)]
    return "\n".join([
        f"* samplerfig: vref_dac output at code {code}", header_text.rstrip(),
        cells_text.rstrip(), "",
        "* supply and code",
        ".option rshunt=1e12",
        "vdd vdd 0 {vdd}"] + codes + [
        f"Xdac {' '.join(f'c{b}' for b in range(6))} vref vdd 0 vref_dac",
        "iac 0 vref DC 0 AC 1", "",
        "* analysis",
        f".ac lin 1 {VREF_AC_HZ:g} {VREF_AC_HZ:g}",
        ".control",
        "run",
        "let vref_r_ohm = 1/real(1/v(vref))",
        f"let vref_c_ff = imag(1/v(vref))/(2*pi*{VREF_AC_HZ:g})*1e15",
        "print vref_r_ohm",
        "print vref_c_ff",
        ".endc",
        ".end"]) + "\n"


def vref_source(header_text, cells_text, workdir):
    """vref_dac's output at VREF_CODE as a parallel R and C, from one ac run."""
    m = spice.run(vref_deck(header_text, cells_text), pathlib.Path(workdir),
                  expect=["vref_r_ohm", "vref_c_ff"], name="vref_dac")
    r, c = m["vref_r_ohm"], m["vref_c_ff"]
    if not (10.0 < r < 1e5 and 1.0 < c < 1e4):
        raise ValueError(f"vref_dac reads {r:.4g} ohm and {c:.4g} fF at its output")
    return {"r_ohm": r, "c_f": c * 1e-15}


def figures(header_text, cells_text, workdir, vdd, draws=OFFSET_DRAWS):
    """Aperture, sampling instant, W samples, offsets and hysteresis of the sampler at the
    header's corner.

    Nominal trips to 0.25 mV, then the flip times to TAU_FINE_PS, then the draws of the seeds of
    draw_plan, one a sampler instance, with the lane's source and load and trips to 1 mV.
    """
    workdir = pathlib.Path(workdir)
    run = _Runner(header_text, cells_text, workdir / "nominal", vdd)
    ((up, down),) = trips(run, 1, TRIP_STEPS_NOMINAL_MV, "trip")
    rise, fall, resolution = flips(run, up, down, "window")
    out = window(W_LEVELS, rise, fall)
    out.update({"trip_up_mv": up, "trip_down_mv": down, "tau_rise_ps": rise,
                "tau_fall_ps": fall, "tau_resolution_ps": resolution})

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    source = vref_source(header_text, cells_text, workdir / "mismatch")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    vref_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    out.update({"vref_r_ohm": source["r_ohm"], "vref_c_ff": source["c_f"] * 1e15})

    mm = _Runner(header_text, cells_text, workdir / "mismatch", vdd, source)
    found = []
    plan = draw_plan(draws)
    for seed, n in plan:
        found += trips(mm, n, TRIP_STEPS_MV, f"offset_{seed}", seed)
    out.update(offset_figures(found))
    out["offset_seeds"] = [seed for seed, _ in plan]
    out["retries"] = run.retries + mm.retries
    out["cpu_s"] = run.cpu_s + mm.cpu_s + vref_cpu
    out["cpu_offset_s"] = mm.cpu_s + vref_cpu
    out["cpu_by_run_s"] = {**run.cpu_by_run, **mm.cpu_by_run, "vref_dac": vref_cpu}
    return out


# ---------------------------------------------------------------------------------------------
# by hand

def main(argv=None):
    ap = argparse.ArgumentParser(description="sampler aperture, sampling instant and offset")
    ap.add_argument("--corner", default="tt", help="a corner of signoff/ambl.limits.toml")
    ap.add_argument("--workdir", help="run folder (default: a new one for every run)")
    ap.add_argument("--draws", type=int, default=OFFSET_DRAWS, help="sampler instances of the"
                    f" mismatch runs, {DRAWS_PER_SEED} a seed (default {OFFSET_DRAWS})")
    a = ap.parse_args(argv)
    try:
        vdd = corners.corner(a.corner)["vdd"]
        header = spice.header_text(a.corner)
        if os.environ.get("SIGNOFF_NETLIST"):
            cells = spice.cells_netlist()
        else:
            cells = "\n".join((ROOT / "spice" / "cells" / f"{c}.sp").read_text()
                              for c in ("sampler", "dff", "vref_dac"))
        if a.workdir:
            workdir = pathlib.Path(a.workdir)
        else:
            RUNS.mkdir(parents=True, exist_ok=True)
            workdir = pathlib.Path(tempfile.mkdtemp(prefix=f"{a.corner}_", dir=RUNS))
        out = figures(header, cells, workdir, vdd, a.draws)
    except (spice.SimError, ValueError, OSError) as exc:
        print(f"samplerfig: {exc}", file=sys.stderr)
        return 1
    for key, value in out.items():
        if isinstance(value, dict):
            for name, used in value.items():
                print(f"# {key} {name} = {used:.2f}")
        elif isinstance(value, list):
            print(f"{key} = " + " ".join(f"{v:.4g}" for v in value))
        else:
            print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
