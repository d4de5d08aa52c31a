# ---------------------------------------------------------------------------------------------
# test_sims.py    Readers of the block runs on waveforms with known answers
# ---------------------------------------------------------------------------------------------
import numpy as np
import pytest

from ambl import sims

UI = sims.UI_PS
T6 = sims.T6_PS
VDD = 0.7


def square(t, phase, period=T6, edge=10.0):
    """A rail clock rising through vdd/2 at phase + k period, 50 % duty, linear edges."""
    x = (t - phase + edge / 2) % period
    up = np.clip(x / edge, 0, 1)
    down = np.clip((x - period / 2) / edge, 0, 1)
    return VDD * (up - down)


def strobe_waves(t_rn, rck_delay=60.0, cke_phase=100.0):
    t = np.arange(0.0, sims.STROBE_RUN_PS, 0.5)
    cke = square(t, cke_phase)
    cko = square(t, cke_phase + UI)
    first = cke_phase + T6 * np.ceil((t_rn - cke_phase) / T6)     # first ck_e edge after t_rn
    rck = VDD * np.clip((t - (first + rck_delay) + 5.0) / 10.0, 0, 1)
    return t, cke, cko, rck


def test_read_strobe_gives_phases_release_and_first_rck():
    t_rn = sims.rn_release_ps(100.0)
    t, cke, cko, rck = strobe_waves(t_rn)
    out = sims.read_strobe(t, cke, cko, rck, VDD, t_rn)
    assert out["t_cke_ref_ps"] == pytest.approx(100.0, abs=0.05)
    assert out["t_cko_ref_ps"] == pytest.approx((100.0 + UI) % T6, abs=0.05)
    assert out["rn_phase_ps"] == pytest.approx(T6 / 2, abs=0.05)
    assert out["rn_edges"] == 1
    assert out["rck_delay_ps"] == pytest.approx(60.0, abs=0.05)


def test_rn_release_is_half_a_period_after_the_first_edge_past_its_start():
    t = sims.rn_release_ps(100.0)
    assert t == pytest.approx(100.0 + 7 * T6 + T6 / 2)          # 1193.75 is the first past 1100
    assert sims.rn_release_ps(100.0 + T6) == pytest.approx(t)
    assert sims.rn_release_ps(150.0) == pytest.approx(t + 50.0)


def test_read_strobe_refuses_a_release_next_to_an_edge():
    t_rn = sims.rn_release_ps(100.0) - T6 / 2 + 5.0             # 5 ps after a ck_e edge
    t, cke, cko, rck = strobe_waves(t_rn)
    with pytest.raises(sims.LaneError):
        sims.read_strobe(t, cke, cko, rck, VDD, t_rn)


def test_read_strobe_refuses_a_dead_rck():
    t_rn = sims.rn_release_ps(100.0)
    t, cke, cko, _ = strobe_waves(t_rn)
    with pytest.raises(sims.LaneError):
        sims.read_strobe(t, cke, cko, np.zeros_like(t), VDD, t_rn)


def transmit_waves(flight=120.0, width=20.0, swing=0.6, xt=0.02, xt_drift_mv_per_ui=0.0):
    t = np.arange(0.0, sims.transmit_stop_ps(), 0.5)
    dq = np.zeros_like(t)
    pad = np.zeros_like(t)
    bits = [(w >> k) & 1 for w in sims.TX_WORDS for k in range(16)]
    for bit in range(1, len(bits)):
        if bits[bit] == bits[bit - 1]:
            continue
        tb = sims.line_bit_time_ps(bit)
        sign = 1 if bits[bit] else -1
        dq += sign * swing * np.clip((t - tb - flight + width / 2) / width, 0, 1)
        pad += sign * 0.5 * VDD * np.clip((t - tb - 40.0 + width / 2) / width, 0, 1)
    aggs = []
    for ts in sims.aggressor_steps_ps():
        aggs.append(VDD * np.clip((t - ts - 5.0 + 5.0) / 10.0, 0, 1))
        dq += xt * np.clip(1 - np.abs(t - ts - 50.0) / 10.0, 0, None)
        window = (t > ts) & (t < ts + sims.XT_RECORD_PS)
        dq += np.where(window, 1e-3 * xt_drift_mv_per_ui * (t - ts) / UI, 0.0)
    return t, dq, pad, aggs[0], aggs[1]


def test_read_transmit_gives_flight_levels_and_responses():
    t, dq, pad, agga, aggb = transmit_waves()
    out = sims.read_transmit(t, dq, pad, agga, aggb, VDD, *sims.aggressor_steps_ps())
    first = sims.line_bit_time_ps(sims.TX_EDGES[0][1])
    assert out["flight_ps"] == pytest.approx(120.0, abs=0.1)
    assert out["t_data_even_ps"] == pytest.approx(first + 120.0, abs=0.1)
    # the pad's step of half the rail crosses a quarter rail at its middle
    assert out["t_launch_ps"] == pytest.approx(first + 40.0, abs=0.1)
    assert out["v_high"] == pytest.approx(0.6, abs=1e-6) and out["v_low"] == pytest.approx(0.0)
    for name, s in out["steps"].items():
        tau = out["step_tau0_ps"] + out["grid_ps"] * np.arange(len(s))
        assert s[-1] == pytest.approx(0.6, abs=1e-6), name
        assert np.interp(120.0, tau, s) == pytest.approx(0.3, abs=1e-3), name
    # the lone bits of a linear line: a 0.6 V pulse one UI wide, 0.3 V at its edges' middles
    for name, sign in (("one", 1), ("zero", -1)):
        p = out["pulses"][name]
        tau = out["step_tau0_ps"] + out["grid_ps"] * np.arange(len(p))
        assert np.interp(120.0 + UI / 2, tau, p) == pytest.approx(sign * 0.6, abs=1e-3), name
        assert np.interp(120.0, tau, p) == pytest.approx(sign * 0.3, abs=1e-3), name
        assert p[-1] == pytest.approx(0.0, abs=1e-6), name
    for name, x in out["crosstalk"].items():
        tau = out["xt_tau0_ps"] + out["grid_ps"] * np.arange(len(x))
        assert np.max(x) == pytest.approx(0.02, abs=5e-4), name
        assert tau[np.argmax(x)] == pytest.approx(50.0, abs=0.5), name


def test_read_transmit_refuses_a_line_without_data():
    t, dq, pad, agga, aggb = transmit_waves()
    with pytest.raises(sims.LaneError):
        sims.read_transmit(t, 0 * dq, pad, agga, aggb, VDD, *sims.aggressor_steps_ps())


def test_read_transmit_refuses_crosstalk_still_moving_at_its_end():
    t, dq, pad, agga, aggb = transmit_waves(xt_drift_mv_per_ui=0.5 * sims.XT_SETTLED_MV)
    out = sims.read_transmit(t, dq, pad, agga, aggb, VDD, *sims.aggressor_steps_ps())
    for name in ("a", "b"):
        assert out["xt_last_ui_mv"][name] == pytest.approx(0.5 * sims.XT_SETTLED_MV, abs=0.005)
    t, dq, pad, agga, aggb = transmit_waves(xt_drift_mv_per_ui=2 * sims.XT_SETTLED_MV)
    with pytest.raises(sims.LaneError, match="crosstalk moves"):
        sims.read_transmit(t, dq, pad, agga, aggb, VDD, *sims.aggressor_steps_ps())


def test_subckts_takes_the_named_cells_only():
    text = (".subckt a x y\nR1 x y 1\n.ends a\n.subckt ab x\nR2 x 0 1\n.ends ab\n"
            ".subckt b x\nR3 x 0 1\n.ends\n")
    got = sims.subckts(text, ("ab", "b"))
    assert "R2" in got and "R3" in got and "R1" not in got
    with pytest.raises(sims.LaneError):
        sims.subckts(text, ("c",))


# ---- order of the block runs ----------------------------------------------------------------

@pytest.mark.parametrize("jobs", [1, 3])
def test_a_failed_trim_table_stops_the_block_runs_before_the_long_ones(tmp_path, monkeypatch,
                                                                         jobs):
    from ambl import strobe
    started = []

    def trim_table(corner, workdir, seed=None, **kw):
        started.append(("trim", seed))
        raise strobe.StrobeError("trim code 48: no crossing within half a period")

    def long_run(name):
        def run(*args, **kwargs):
            started.append(name)
            raise AssertionError(f"{name} ran after the trim table failed")
        return run

    monkeypatch.setattr(strobe, "cko_trim_table", trim_table)
    monkeypatch.setattr(sims, "strobe_shape", long_run("shape"))
    monkeypatch.setattr(sims.drvcodes, "unit_table", long_run("units"))
    header = ".param vdd=0.665\n"
    with pytest.raises(strobe.StrobeError):
        sims.run_blocks("ss", tmp_path, header, tmp_path / "cells.sp", "", {}, (), {},
                        long_run("calibration"), long_run("sampler"), jobs=jobs)
    assert len(started) == 2
    assert set(started) == {("trim", None), ("trim", sims.WORST_DLY_SEED["ss"])}
