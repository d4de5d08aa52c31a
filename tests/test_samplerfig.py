# ---------------------------------------------------------------------------------------------
# test_samplerfig.py    Sampler window and offset figures for the model
# ---------------------------------------------------------------------------------------------
import re
import resource

import numpy as np
import pytest
from scipy import stats

from ambl import corners, mismatch, samplerfig, spice

# ---------------------------------------------------------------------------------------------
# a linear sampler with a known window, offset and hysteresis


def uniform_window(start_ps, width_ps):
    return lambda t: float(np.clip((t - start_ps) / width_ps, 0.0, 1.0))


class LinearSampler:
    """Decides 1 when the window-weighted input exceeds its trip: offset + hysteresis / 2
    after a 0, offset - hysteresis / 2 after a 1. Its clock crosses vdd/2 delay_ps after the
    source's edge."""

    def __init__(self, window, offsets_mv=(0.0,), hysteresis_mv=0.0, delay_ps=0.0,
                 input_shift_mv=None):
        self.window, self.offsets = window, list(offsets_mv)
        self.hysteresis, self.delay = hysteresis_mv, delay_ps
        self.shift = input_shift_mv
        self.runs = []

    def __call__(self, programs, name, seed=None):
        self.runs.append((name, seed, len(programs)))
        rows, inputs = [], []
        for i, program in enumerate(programs):
            offset = self.offsets[i % len(self.offsets)]
            held, row, seen = 0, [], []
            for before, after, tau, _, _ in program:
                w = 0.0 if tau is None else self.window(tau - self.delay)
                v = before * w + after * (1 - w) + (self.shift or 0.0)
                trip = offset + (self.hysteresis / 2 if held == 0 else -self.hysteresis / 2)
                held = int(v > trip)
                row.append(held)
                seen.append(v)
            rows.append(row)
            inputs.append(seen)
        return rows, self.delay, (None if self.shift is None else inputs)


# ---------------------------------------------------------------------------------------------
# the window from flip times


def test_window_of_a_uniform_window_solved_by_hand():
    """W rises linearly from 3 to 13 ps: tau(p) = 3 + 10 p, aperture 8 ps, instant 8 ps."""
    levels = [0.1, 0.25, 0.5, 0.75, 0.9]
    tau = [3 + 10 * p for p in levels]
    out = samplerfig.window(levels, [t - 0.4 for t in tau], [t + 0.4 for t in tau])
    assert out["aperture_ps"] == pytest.approx(8.0, abs=1e-9)
    assert out["instant_ps"] == pytest.approx(8.0, abs=1e-9)
    assert out["w_tau_ps"] == pytest.approx(tau, abs=1e-9)
    assert out["w_value"] == levels


def test_window_before_the_clock_has_a_negative_instant():
    out = samplerfig.window([0.1, 0.5, 0.9], [-9.0, -5.0, -1.0], [-9.0, -5.0, -1.0])
    assert out["instant_ps"] == pytest.approx(-5.0)
    assert out["aperture_ps"] == pytest.approx(8.0)


@pytest.mark.parametrize("levels, rise", [
    ([0.1, 0.5, 0.9], [4.0, 3.0, 12.0]),          # not monotonic
    ([0.1, 0.4, 0.9], [4.0, 7.0, 12.0]),          # no 0.5
    ([0.1, 0.9], [4.0, 12.0]),                    # too few levels
    ([0.5, 0.1, 0.9], [8.0, 4.0, 12.0]),          # levels out of order
])
def test_window_that_cannot_be_read_fails(levels, rise):
    with pytest.raises(ValueError):
        samplerfig.window(levels, rise, rise)


# ---------------------------------------------------------------------------------------------
# searches on the linear sampler


def test_flip_times_of_a_known_window_with_hysteresis():
    """Window uniform over 2 to 12 ps after the pin's crossing, the pin 2.5 ps after the
    source, 12 mV of hysteresis and 3 mV of offset: aperture 8, instant 7, tau(p) = 2 + 10 p."""
    sampler = LinearSampler(uniform_window(2.0, 10.0), [3.0], 12.0, 2.5)
    ((up, down),) = samplerfig.trips(sampler, 1, samplerfig.TRIP_STEPS_NOMINAL_MV, "trip")
    assert up == pytest.approx(9.0, abs=0.13)
    assert down == pytest.approx(-3.0, abs=0.13)
    rise, fall, width = samplerfig.flips(sampler, up, down, "window")
    assert width <= samplerfig.TAU_FINE_PS + 1e-9
    expected = [2 + 10 * p for p in samplerfig.W_LEVELS]
    assert rise == pytest.approx(expected, abs=0.3)
    assert fall == pytest.approx(expected, abs=0.3)
    out = samplerfig.window(samplerfig.W_LEVELS, rise, fall)
    assert out["aperture_ps"] == pytest.approx(8.0, abs=0.5)
    assert out["instant_ps"] == pytest.approx(7.0, abs=0.3)


def test_a_centring_error_common_to_both_trips_cancels_in_the_mean():
    """Both centres 2 mV high: rising steps flip 10 x 2 / 30 ps late, falling ones as early."""
    sampler = LinearSampler(uniform_window(2.0, 10.0), [0.0], 12.0)
    rise, fall, _ = samplerfig.flips(sampler, 8.0, -4.0, "window", levels=(0.1, 0.5, 0.9))
    assert rise == pytest.approx([3.0 + 2 / 3, 7.0 + 2 / 3, 11.0 + 2 / 3], abs=0.3)
    assert fall == pytest.approx([3.0 - 2 / 3, 7.0 - 2 / 3, 11.0 - 2 / 3], abs=0.3)
    out = samplerfig.window((0.1, 0.5, 0.9), rise, fall)
    assert out["instant_ps"] == pytest.approx(7.0, abs=0.3)


def test_falling_steps_centred_on_the_trip_after_a_0_flip_early():
    """3 mV of hysteresis left in the falling steps' centre moves them 10 x 3 / 30 ps early."""
    sampler = LinearSampler(uniform_window(2.0, 10.0), [0.0], 3.0)
    rise, fall, _ = samplerfig.flips(sampler, 1.5, 1.5, "window", levels=(0.1, 0.5, 0.9))
    assert rise == pytest.approx([3.0, 7.0, 11.0], abs=0.3)
    assert fall == pytest.approx([2.0, 6.0, 10.0], abs=0.3)


def test_offsets_of_known_draws():
    offsets = [12.0, -7.5, 0.3, -31.0, 44.0]
    sampler = LinearSampler(uniform_window(0.0, 10.0), offsets, 8.0)
    found = samplerfig.trips(sampler, len(offsets), samplerfig.TRIP_STEPS_MV, "offset", 3101)
    assert all(seed == 3101 for _, seed, _ in sampler.runs)
    for (up, down), offset in zip(found, offsets):
        assert up == pytest.approx(offset + 4.0, abs=0.5)
        assert down == pytest.approx(offset - 4.0, abs=0.5)
    out = samplerfig.offset_figures(found)
    assert out["offsets_mv"] == pytest.approx(offsets, abs=0.5)
    assert out["offset_sigma_mv"] == pytest.approx(np.std(offsets, ddof=1), abs=0.5)
    assert out["offset_mean_mv"] == pytest.approx(np.mean(offsets), abs=0.5)
    assert out["hysteresis_mean_mv"] == pytest.approx(8.0, abs=1.0)
    assert out["offset_draws"] == out["hysteresis_draws"] == len(offsets)


def test_trips_read_in_measured_inputs_follow_a_shifted_source():
    """inp - vref at the edge sits 23.4 mV above the programmed level: the trips are the
    sampler's own, in measured inputs, to the last step."""
    offsets = [12.0, -7.5, 0.3]
    sampler = LinearSampler(uniform_window(0.0, 10.0), offsets, 8.0, input_shift_mv=23.4)
    found = samplerfig.trips(sampler, len(offsets), samplerfig.TRIP_STEPS_MV, "offset", 3101)
    for (up, down), offset in zip(found, offsets):
        assert up == pytest.approx(offset + 4.0, abs=0.5)
        assert down == pytest.approx(offset - 4.0, abs=0.5)


def test_draws_come_from_named_seeds_sixteen_a_deck():
    assert samplerfig.OFFSET_DRAWS >= 64
    plan = samplerfig.draw_plan()
    assert sum(n for _, n in plan) == samplerfig.OFFSET_DRAWS
    assert [seed for seed, _ in plan] == list(mismatch.SEEDS["sampler"][:len(plan)])
    assert samplerfig.draw_plan(20) == [(3101, 16), (3102, 4)]
    with pytest.raises(ValueError):
        samplerfig.draw_plan(1)
    with pytest.raises(ValueError):
        samplerfig.draw_plan(16 * len(mismatch.SEEDS["sampler"]) + 1)


# ---------------------------------------------------------------------------------------------
# the draws' input pairs

PAIR_SIGMA_MV = 2 ** 0.5 * 1e3 * mismatch.SIGMA_V


def pair_differences_mv(sigma_v=mismatch.SIGMA_V):
    """Nin1 - Nin2 of every drawn instance, as the mismatch copies of the draws' decks hold."""
    cells = "\n".join((corners.ROOT / "spice" / "cells" / f"{c}.sp").read_text()
                      for c in ("sampler", "dff", "vref_dac"))
    source = {"r_ohm": 9e3, "c_f": 2e-13}
    out = []
    for seed, n in samplerfig.draw_plan():
        programs = [[samplerfig.force(-100.0), samplerfig.level(0.0, "up")]] * n
        text = samplerfig.deck(spice.header_text("tt"), cells, programs, "draws", source=source)
        draws = mismatch.draws_of(mismatch.apply(text, seed, sigma_v))
        out += [1e3 * (draws[f"x{i}.nin1"] - draws[f"x{i}.nin2"]) for i in range(n)]
    return np.array(out)


def pair_spread_holds(diff_mv):
    """Sample sigma within 3 standard errors, sigma / sqrt(2 (n - 1)), of the expected one."""
    n = len(diff_mv)
    return abs(diff_mv.std(ddof=1) - PAIR_SIGMA_MV) <= 3 * PAIR_SIGMA_MV / np.sqrt(2 * (n - 1))


def test_input_pair_spread_of_the_draws_is_that_of_10_mv_a_device():
    diff = pair_differences_mv()
    assert len(diff) == samplerfig.OFFSET_DRAWS
    assert pair_spread_holds(diff)
    assert not pair_spread_holds(pair_differences_mv(2 * mismatch.SIGMA_V))
    assert not pair_spread_holds(pair_differences_mv(mismatch.SIGMA_V / 2))


# ---------------------------------------------------------------------------------------------
# the sampler bench's seeds against the model's draws at tt

# (sigma mV, count): the sampler bench's 30 seeds, `python3 benches/blocks/sampler.py --corner
# tt` (the receiver notes, "Offset under mismatch"), and the model's draws behind the lane's
# source, `python3 -m ambl.samplerfig --corner tt` by hand on commit f0c5539 (seeds 3101 to 3104)
BENCH_TT = (16.47, 30)
DRAWS_TT = (12.61, 64)
DRAWS_TT_BEFORE = (12.86, 32)          # the same command with 32 draws (seeds 3101 and 3102)


def variance_ratio(a, b, level=0.05):
    """F of two (sigma, count) figures, the larger variance over the smaller, and the F at which
    the larger would be significantly larger at the given level."""
    (s1, n1), (s2, n2) = sorted((a, b), reverse=True)
    return (s1 / s2) ** 2, float(stats.f.ppf(1 - level, n1 - 1, n2 - 1))


def test_variance_ratio_of_the_thirty_two_draws():
    f, limit = variance_ratio(BENCH_TT, DRAWS_TT_BEFORE)
    assert f == pytest.approx(1.64, abs=0.005)
    assert limit == pytest.approx(1.83, abs=0.005)
    assert variance_ratio(DRAWS_TT_BEFORE, BENCH_TT) == (f, limit)


@pytest.mark.xfail(strict=True, reason="listed miss: F = 1.71 against 1.65 at 5 %, the model's "
                   "64 draws at tt read 12.61 mV against the sampler bench's 16.47 mV")
def test_the_sampler_bench_and_the_model_draws_agree_at_tt():
    f, limit = variance_ratio(BENCH_TT, DRAWS_TT)
    assert DRAWS_TT[1] == samplerfig.OFFSET_DRAWS
    assert f < limit


@pytest.mark.parametrize("trips", [[(5.0, 1.0), (3.0, -4.0)], [(3.0, -4.0), (5.0, 1.0)]])
def test_offset_figures_pick_the_largest_hysteresis_in_either_order(trips):
    out = samplerfig.offset_figures(trips)
    assert out["hysteresis_max_mv"] == pytest.approx(7.0)
    assert out["hysteresis_mean_mv"] == pytest.approx(5.5)
    assert out["offset_mean_mv"] == pytest.approx(1.25)
    assert out["offset_sigma_mv"] == pytest.approx(np.std([3.0, -0.5], ddof=1))


def test_offset_beyond_the_staircase_fails():
    sampler = LinearSampler(uniform_window(0.0, 10.0), [0.0, 150.0], 8.0)
    with pytest.raises(ValueError, match="sampler 1"):
        samplerfig.trips(sampler, 2, samplerfig.TRIP_STEPS_MV, "offset", 3101)


def test_window_outside_the_step_times_fails():
    sampler = LinearSampler(uniform_window(60.0, 10.0), [0.0], 8.0)
    with pytest.raises(ValueError, match="steps"):
        samplerfig.flips(sampler, 4.0, -4.0, "window")


def test_decisions_out_of_order_fail():
    assert samplerfig.flip_ps([(3.0, 0), (1.0, 1)], rising=True) == (2.0, 2.0)
    with pytest.raises(ValueError):
        samplerfig.flip_ps([(3.0, 1), (1.0, 0)], rising=True)
    with pytest.raises(ValueError):
        samplerfig.flip_ps([(3.0, 0), (1.0, 0)], rising=True)


# ---------------------------------------------------------------------------------------------
# reading ngspice's figures


def _measures(rows, vdd=0.7):
    m = {f"q{i}_{k}": vdd * d for i, row in enumerate(rows) for k, d in enumerate(row)}
    m["ck_first"] = (samplerfig.edge_ps(0) + 1.2) * 1e-12
    m["ck_last"] = (samplerfig.edge_ps(len(rows[0]) - 1) + 1.2) * 1e-12
    return m


def test_decisions_and_clock_delay_read_back():
    m = _measures([[0, 1, 1], [1, 0, 1]])
    assert samplerfig.decisions(m, 2, 3, 0.7) == [[0, 1, 1], [1, 0, 1]]
    assert samplerfig.clock_delay_ps(m, 3) == pytest.approx(1.2, abs=1e-6)


@pytest.mark.parametrize("name, value", [("q1_2", None), ("q1_2", 0.35), ("q0_0", 0.9),
                                         ("q0_1", float("nan"))])
def test_a_missing_or_garbled_decision_fails(name, value):
    m = _measures([[0, 1, 1], [1, 0, 1]])
    if value is None:
        del m[name]
    else:
        m[name] = value
    with pytest.raises(ValueError, match=name):
        samplerfig.decisions(m, 2, 3, 0.7)


def test_a_missing_or_drifting_clock_crossing_fails():
    m = _measures([[0, 1, 1]])
    del m["ck_last"]
    with pytest.raises(ValueError):
        samplerfig.clock_delay_ps(m, 3)
    m = _measures([[0, 1, 1]])
    m["ck_last"] += 0.5e-12
    with pytest.raises(ValueError):
        samplerfig.clock_delay_ps(m, 3)


def test_trials_after_the_wrong_decision_are_left_out():
    program = [samplerfig.force(-100), samplerfig.level(-4, "up"), samplerfig.level(4, "up"),
               samplerfig.level(8, "up")]
    assert samplerfig.points(program, [0, 0, 1, 1], "up", 0) == [(-4, 0), (4, 1)]
    measured = [-99.0, -3.5, 4.5, 8.5]
    assert samplerfig.points(program, [0, 0, 1, 1], "up", 0, measured) == [(-3.5, 0), (4.5, 1)]
    assert samplerfig.input_shift_mv(program, measured, "up") == pytest.approx(0.5)


def test_measured_inputs_read_back_and_a_missing_one_fails():
    m = {"vi0_0": 0.352, "vr0_0": 0.350, "vi0_1": 0.341, "vr0_1": 0.351}
    assert samplerfig.inputs_mv(m, 1, 2)[0] == pytest.approx([2.0, -10.0])
    with pytest.raises(ValueError, match="vi0_0"):
        samplerfig.inputs_mv(dict(m, vi0_0=float("nan")), 1, 2)
    del m["vr0_1"]
    with pytest.raises(ValueError, match="vr0_1"):
        samplerfig.inputs_mv(m, 1, 2)


# ---------------------------------------------------------------------------------------------
# the deck


def test_step_sits_at_its_time_with_its_levels():
    program = [samplerfig.force(-100.0), samplerfig.step(-27.0, 3.0, 4.0, "w")]
    text = samplerfig.pwl(program)
    pairs = re.findall(r"(\S+)p \{vdd/2([-+][0-9.]+)\}", text)
    times = [float(t) for t, _ in pairs]
    volts = [float(v) for _, v in pairs]
    edge = samplerfig.edge_ps(1)
    assert times[-2:] == pytest.approx([edge + 3.5, edge + 4.5])
    assert volts[-2:] == pytest.approx([-0.027, 0.003])
    assert times[0] == pytest.approx(edge - samplerfig.T_PS / 2)
    assert volts[0] == pytest.approx(-0.1)


def test_deck_has_one_loaded_sampler_a_program():
    programs = [[samplerfig.force(-100.0), samplerfig.level(1.0, "up")]] * 3
    text = samplerfig.deck("* corner", "* cells", programs, "test")
    assert len(re.findall(r"^X\d+ inp\d+ inn\d+ ck\d+ q\d+ qb\d+ vdd 0 sampler$", text, re.M)) == 3
    assert len(re.findall(r"^Xnx\d+ q\d+ ck\d+ .* dff$", text, re.M)) == 3
    assert len(re.findall(r"^R[pn]\d+ .* \{50\*rfac\}$", text, re.M)) == 6
    assert len(re.findall(r"^\.meas tran q\d+_\d+ ", text, re.M)) == 6
    assert not re.search(r"^\.meas tran v[ir]", text, re.M)


def test_draws_deck_has_the_lane_source_and_load():
    programs = [[samplerfig.force(-100.0), samplerfig.level(1.0, "up")]] * 2
    text = samplerfig.deck("* corner", "* cells", programs, "test",
                           source={"r_ohm": 9207.0, "c_f": 2.14e-13})
    assert len(re.findall(r"^Rp\d+ p\d+_src inp\d+ \{50\*rfac\}$", text, re.M)) == 2
    assert len(re.findall(r"^Cpad\d+ inp\d+ 0 \{200f\*cfac\}$", text, re.M)) == 2
    assert len(re.findall(r"^Rn\d+ vref inn\d+ 9207$", text, re.M)) == 2
    assert len(re.findall(r"^Cn\d+ inn\d+ 0 2.14e-13$", text, re.M)) == 2
    assert len(re.findall(r"^\.meas tran v[ir]\d+_\d+ FIND v\((inp|inn)\d+\)", text, re.M)) == 8


def test_a_step_outside_its_cycle_fails():
    with pytest.raises(ValueError):
        samplerfig.pwl([samplerfig.force(0.0), samplerfig.step(-15.0, 15.0, 80.0, "w")])


# ---------------------------------------------------------------------------------------------
# simulation


def test_missing_sampler_cell_fails(tmp_path):
    cells = (corners.ROOT / "spice" / "cells" / "dff.sp").read_text()
    run = samplerfig._Runner(spice.header_text("tt"), cells, tmp_path, 0.7)
    with pytest.raises(spice.SimError):
        run([[samplerfig.force(-100.0), samplerfig.level(0.0, "up")]], "nosampler")


# Measured here with `python3 -m ambl.samplerfig --corner tt` (doc/notes/samplerfig.md).
TT = {"trip_up_mv": 4.375, "trip_down_mv": -4.125, "tau_ps": (1.817, 6.317, 11.57),
      "vref_r_ohm": 9207.0, "vref_c_ff": 214.1, "offsets_mv": (3.03, -0.54),
      "hysteresis_mv": (8.94, 7.91)}


def test_tt_window_and_two_offsets(tmp_path):
    """The nominal trips, the flip times at W = 0.1, 0.5, 0.9, vref_dac's output and the first
    two draws at tt."""
    header = spice.header_text("tt")
    cells = "\n".join((corners.ROOT / "spice" / "cells" / f"{c}.sp").read_text()
                      for c in ("sampler", "dff", "vref_dac"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    run = samplerfig._Runner(header, cells, tmp_path / "nominal", 0.7)
    ((up, down),) = samplerfig.trips(run, 1, samplerfig.TRIP_STEPS_NOMINAL_MV, "trip")
    assert up == pytest.approx(TT["trip_up_mv"], abs=0.5)
    assert down == pytest.approx(TT["trip_down_mv"], abs=0.5)
    rise, fall, _ = samplerfig.flips(run, up, down, "window", levels=(0.1, 0.5, 0.9))
    out = samplerfig.window((0.1, 0.5, 0.9), rise, fall)
    assert out["w_tau_ps"] == pytest.approx(TT["tau_ps"], abs=0.6)
    assert out["aperture_ps"] == pytest.approx(TT["tau_ps"][2] - TT["tau_ps"][0], abs=1.0)

    source = samplerfig.vref_source(header, cells, tmp_path / "mismatch")
    assert source["r_ohm"] == pytest.approx(TT["vref_r_ohm"], rel=0.02)
    assert source["c_f"] * 1e15 == pytest.approx(TT["vref_c_ff"], rel=0.02)
    mm = samplerfig._Runner(header, cells, tmp_path / "mismatch", 0.7, source)
    seed = samplerfig.draw_plan()[0][0]
    found = samplerfig.trips(mm, 2, samplerfig.TRIP_STEPS_MV, "offset", seed)
    assert [u + d for u, d in found] == pytest.approx([2 * v for v in TT["offsets_mv"]], abs=1.0)
    assert [u - d for u, d in found] == pytest.approx(TT["hysteresis_mv"], abs=1.0)
    assert run.cpu_s + mm.cpu_s == pytest.approx(
        resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before, rel=0.2)
