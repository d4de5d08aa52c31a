# ---------------------------------------------------------------------------------------------
# test_zq.py    Calibration bench: decisions, node solving, replica off state
# ---------------------------------------------------------------------------------------------
import pathlib
import random
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import zq  # noqa: E402

from ambl import drvgroups, spice  # noqa: E402

VDD = 0.7
R_PU = 2150.0     # one pull-up segment, ohm
R_PD = 2100.0     # one pull-down segment, ohm


def vref_ideal():
    return np.array([(0.25 + c / 128) * VDD for c in range(64)])


def zq_ideal():
    """zq at code n: n + 1 segments of R_PU against 50 ohm."""
    return np.array([VDD * 50 / (50 + R_PU / (n + 1)) for n in range(64)])


def zq_int_ideal():
    pu = R_PU / (np.arange(64)[:, None] + 1)
    pd = R_PD / (np.arange(64)[None, :] + 1)
    return VDD * pd / (pu + pd)


# ---------------------------------------------------------------------------------------------
# decisions and the search

def test_decision_sign_and_offset():
    assert zq.decision(0.360, 0.350, 0.005) == 1
    assert zq.decision(0.350, 0.360, 0.0) == 0
    # 2 mV above vref is below a 3 mV offset, and above a -3 mV one
    assert zq.decision(0.352, 0.350, 0.003) == 0
    assert zq.decision(0.352, 0.350, -0.003) == 1


def test_search_positive_offset():
    # +10 mV: null at the first vref >= 0.340 V, code 31 (30.17 rounded up); the pull-up, counted
    # down from 63, stops at the first zq <= vref(31) + 10 mV = 0.35453 V, R_PU / (n + 1) >=
    # 48.72 ohm, 44 segments (44.13 rounded down), code 43; pull-down at zq_int <= 0.35453 V,
    # R_PD / (m + 1) <= 1.02622 x R_PU / 44 = 50.15 ohm, 42 segments (41.88 rounded up), code 41
    assert zq.search(0.35, vref_ideal(), zq_ideal(), zq_int_ideal(), 0.010) == (31, 43, 41, 0)


def test_search_negative_offset():
    # -10 mV: null at vref >= 0.360 V, code 34; pull-up at zq <= vref(34) - 10 mV = 0.35094 V,
    # R_PU / (n + 1) >= 49.73 ohm, 43 segments, code 42; pull-down at R_PD / (m + 1) <=
    # 1.00537 x R_PU / 43 = 50.27 ohm, 42 segments, code 41
    assert zq.search(0.35, vref_ideal(), zq_ideal(), zq_int_ideal(), -0.010) == (34, 42, 41, 0)


def test_search_with_hysteresis():
    # trips at 10 mV after a 0 and 4 mV after a 1: every search ends on a 1 to 0 change, so only
    # the trip after a 1 counts. The null stops at vref >= 0.346 V, code 32; the pull-up at
    # zq <= 0.354 V, R_PU / (n + 1) >= 48.87 ohm, 43 segments, code 42; the pull-down at
    # zq_int <= 0.354 V, R_PD / (m + 1) <= 1.02312 x 50 = 51.16 ohm, 42 segments, code 41.
    # Counting the pull-up up from 0 would have stopped at zq > 0.360 V, code 45.
    tables = (0.35, vref_ideal(), zq_ideal(), zq_int_ideal())
    assert zq.search(*tables, 0.010, 0.004) == (32, 42, 41, 0)
    assert zq.search(*tables, 0.004, 0.004) == (32, 42, 41, 0)
    # the other way round the trip after a 1 is 10 mV: the codes of the +10 mV case
    assert zq.search(*tables, 0.004, 0.010) == (31, 43, 41, 0)


def test_search_errors_at_the_ends():
    vref = vref_ideal()
    assert zq.search(0.70, vref, zq_ideal(), zq_int_ideal(), 0.0)[3] == 1
    # zq below vref already at code 63, and still above it at code 0
    assert zq.search(0.35, vref, zq_ideal() * 0.1, zq_int_ideal(), 0.0)[1:] == (63, 0, 2)
    assert zq.search(0.35, vref, zq_ideal() * 0 + 0.6, zq_int_ideal(), 0.0)[1:] == (0, 0, 2)
    assert zq.search(0.35, vref, zq_ideal(), zq_int_ideal() + 0.3, 0.0)[3] == 3


def test_rtl_search_agrees_with_the_model(tmp_path):
    vvp = zq.compile_harness(tmp_path)
    cases = (((0.010, 0.010), zq_ideal(), (31, 43, 41, 0)),
             ((-0.010, -0.010), zq_ideal(), (34, 42, 41, 0)),
             ((0.010, 0.004), zq_ideal(), (32, 42, 41, 0)),
             ((0.0, 0.0), zq_ideal() * 0.1, (32, 63, 0, 2)),
             ((0.0, 0.0), zq_ideal() * 0 + 0.6, (32, 0, 0, 2)))
    for i, ((offset0, offset1), zq_v, codes) in enumerate(cases):
        tables = tmp_path / f"tables_{i}.txt"
        tables.write_text(zq.tables_text(0.35, vref_ideal(), zq_v, zq_int_ideal(),
                                         offset0, offset1))
        out = zq.run_harness(vvp, tables)
        assert (out["null_code"], out["pu_code"], out["pd_code"], out["err"]) == codes
        assert zq.search(0.35, vref_ideal(), zq_v, zq_int_ideal(), offset0, offset1) == codes
        assert out["cal_en_after"] == 0


def test_rtl_harness_fails_on_a_garbled_table(tmp_path):
    vvp = zq.compile_harness(tmp_path)
    text = zq.tables_text(0.35, vref_ideal(), zq_ideal(), zq_int_ideal(), 0.0)
    tables = tmp_path / "short.txt"
    tables.write_text("\n".join(text.splitlines()[:40]) + "\n")
    with pytest.raises(zq.ZqError):
        zq.run_harness(vvp, tables)


# ---------------------------------------------------------------------------------------------
# the comparator's trip point

def test_offset_from_search_brackets_the_trip():
    x = [0.030, 0.012, 0.018, 0.0150, 0.0165, 0.0158]
    q = [0.7, 0.0, 0.7, 0.0, 0.7, 0.7]
    offset, width = zq.offset_from_search(x, q, VDD)
    assert offset == pytest.approx(0.01540, abs=1e-7)
    assert width == pytest.approx(0.0008, abs=1e-9)


def test_offset_from_search_in_any_order():
    pairs = [(-0.030, 0.0), (-0.011, 0.7), (-0.020, 0.0), (-0.012, 0.0), (-0.005, 0.7)]
    for _ in range(5):
        random.Random(_).shuffle(pairs)
        x = [p[0] for p in pairs]
        q = [p[1] for p in pairs]
        assert zq.offset_from_search(x, q, VDD) == pytest.approx((-0.0115, 0.001), abs=1e-9)


@pytest.mark.parametrize("q", [[0, 0, 0, 0, 0], [0.7] * 5, [0, 0, 0.35, 0.7, 0]])
def test_offset_from_search_refuses_no_trip(q):
    with pytest.raises(zq.ZqError):
        zq.offset_from_search([0, 0, 0.01, 0.02, 0.015], q, VDD)


def test_trip_points_after_each_decision():
    x, q = {}, {}
    for p, role in zq.search_edges():
        x[p] = {"f0": -0.03, "f1": 0.03}.get(role, 0.002 * (p % 7) - (0.004 if role == "t1" else 0))
        q[p] = {"f0": 0.0, "f1": 0.7}.get(role)
    for p, role in zq.search_edges():
        if role == "t0":
            q[p] = 0.7 if x[p] > 0.005 else 0.0
        if role == "t1":
            q[p] = 0.7 if x[p] > -0.001 else 0.0
    trips = zq.trip_points(x, q, VDD)
    assert trips[0][0] > trips[1][0]
    assert -0.001 <= trips[1][0] + trips[1][1] / 2 and trips[1][0] - trips[1][1] / 2 <= -0.001
    assert trips[0][0] - trips[0][1] / 2 <= 0.005 <= trips[0][0] + trips[0][1] / 2
    bad = dict(q)
    bad[1] = 0.7                       # edge 1 forces 0
    with pytest.raises(zq.ZqError):
        zq.trip_points(x, bad, VDD)
    del x[2]
    with pytest.raises(zq.ZqError):
        zq.trip_points(x, q, VDD)


def test_offset_from_search_refuses_missing_edges():
    with pytest.raises(zq.ZqError):
        zq.offset_from_search([float("nan"), 0.02], [0, 0.7], VDD)
    with pytest.raises(zq.ZqError):
        zq.offset_from_search([], [], VDD)


# ---------------------------------------------------------------------------------------------
# the nodes from the legs' currents

def synthetic_legs(grid):
    """Leg currents of ideal segments: leg A R_PU from vdd, leg B R_PU up and R_PD down."""
    up = (VDD - grid)[:, None] / R_PU * np.ones(64)
    down = -grid[:, None] / R_PD * np.ones(64)
    off = np.zeros((len(grid), 64))
    legs_a = np.array([up, off, off])            # states (1, 0), (0, 1), (0, 0)
    legs_b = np.array([up, down, off])
    return legs_a, legs_b


def test_node_table_on_ideal_segments():
    grid = np.arange(0, 0.5 + 1e-9, 0.01)
    legs_a, legs_b = synthetic_legs(grid)
    zq_v, zq_int_v, clamped = zq.node_table(grid, legs_a, legs_b, 50.0)
    assert np.max(np.abs(zq_v - zq_ideal())) < 2e-5
    # 0.5 V bounds the grid: the entries above it are clamped, the rest solved
    inside = zq_int_ideal() < 0.5
    assert np.max(np.abs(zq_int_v[inside] - zq_int_ideal()[inside])) < 2e-5
    assert np.all(zq_int_v[~inside] == pytest.approx(0.5))
    assert clamped == int((~inside).sum())
    # code 42 is 43 segments, not 42 or 44
    assert zq_int_v[42, 42] == pytest.approx(VDD * (R_PD / 43) / (R_PU / 43 + R_PD / 43), abs=2e-5)


def test_node_roots_flags_no_crossing():
    v = np.linspace(0, 0.5, 51)
    current = np.column_stack([(0.3 - v) * 1e-3, (0.9 - v) * 1e-3, -(v + 0.1) * 1e-3])
    roots, flags = zq.node_roots(v, current)
    assert roots[0] == pytest.approx(0.3, abs=1e-9)
    assert roots[1] == 0.5 and roots[2] == 0.0
    assert list(flags) == [False, True, True]


def test_return_loss_known_loads():
    assert zq.return_loss_db(1 / 100) == pytest.approx(9.5424, abs=1e-3)
    assert zq.return_loss_db(1 / 25) == pytest.approx(9.5424, abs=1e-3)
    y = 1 / 50 + 1j * 2 * np.pi * 6.4e9 * 200e-15
    assert zq.return_loss_db(y) == pytest.approx(14.1055, abs=1e-3)


def test_read_states_refuses_garbled_sweeps(tmp_path):
    for s in range(len(zq.STATES)):
        (tmp_path / f"state{s}.dat").write_text("0 0.35 0 1e-4\n" * 20)
    with pytest.raises(zq.ZqError):
        zq.read_states(tmp_path)
    with pytest.raises(OSError):
        zq.read_states(tmp_path / "none")


def test_vref_table_refuses_a_short_row(tmp_path):
    (tmp_path / "vref.dat").write_text(" ".join(["0 0.35"] * 10) + "\n")
    with pytest.raises(zq.ZqError):
        zq.vref_table(tmp_path)


# ---------------------------------------------------------------------------------------------
# the replica's netlist

def test_replica_parent_is_generated():
    assert zq.REPLICA.read_text() == zq.replica_text()


def test_replica_legs_are_the_drivers_segments():
    text = zq.REPLICA.read_text()
    legs = [ln for ln in text.splitlines() if ln.startswith(("Xa", "Xb"))]
    assert len(legs) == 128 and all(ln.split()[-1] == "drv_seg" for ln in legs)
    metered = zq.metered_replica(text)
    assert metered.count("\nVma") == 64 and metered.count("\nVmb") == 64
    with pytest.raises(zq.ZqError):
        zq.metered_replica(text.replace("Xb5 ", "Yb5 "))


def test_collapsed_replica_groups():
    text, segs = drvgroups.replica_collapsed_text(43, 40)
    assert [(g.first, g.size, g.pu, g.pd) for g in segs] == [
        (0, 40, True, True), (40, 3, True, False), (43, 21, False, False)]
    assert "Xa40 vdd_tx gp_40 vss vss zq vdd_tx vss drv_seg mult=3" in text
    assert "Xb41 " not in text
    with pytest.raises(drvgroups.CollapseError):
        drvgroups.replica_collapsed_text(65, 40)


# ---------------------------------------------------------------------------------------------
# transistor runs at tt

def replica_op_deck(parent_text, cal_en, code):
    cells = "\n".join((ROOT / "spice" / "cells" / f"{c}.sp").read_text()
                      for c in ("drv_seg", "zq_gate", "zq_mid", "zq_sel"))
    lines = ["* zq replica operating point", spice.header_text("tt").rstrip(), cells,
             parent_text, "Vtx vdd_tx 0 {vdd}", f"Vcal cal_en 0 {'{vdd}' if cal_en else 0}",
             "Vspd sel_pd 0 0", "Vsmid sel_mid 0 {vdd}", "Vlo lo 0 0", "Vhi hi 0 {vdd}",
             "Xbump zq zq_b chan_bump", "Rzq zq_b 0 50"]
    nodes = ["hi" if k <= code else "lo" for k in range(64)] * 2
    lines.append(zq.ports_line("Xr", nodes + ["cal_en", "sel_pd", "sel_mid", "zq", "cmp_in",
                                              "vdd_tx", "0"], "zq_replica"))
    lines += [f".include {zq.CHAN_ENDS}", ".control", "op",
              "let idd_ua = -i(Vtx)*1e6", "let vmid_mv = v(cmp_in)*1e3", "let zq_mv = v(zq)*1e3",
              "print idd_ua vmid_mv zq_mv", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_replica_off_draws_no_current_and_vmid_is_half_vdd(tmp_path):
    parent = zq.REPLICA.read_text()
    off = spice.run(replica_op_deck(parent, False, 42), tmp_path / "off",
                    expect=["idd_ua"], name="off")
    # leakage only: 0.46 uA at tt against 14 mA with the replica on at code 42
    assert 0 <= off["idd_ua"] < 2.0
    on = spice.run(replica_op_deck(parent, True, 42), tmp_path / "on",
                   expect=["idd_ua", "vmid_mv", "zq_mv"], name="on")
    assert on["idd_ua"] > 5000
    assert on["vmid_mv"] == pytest.approx(350.0, abs=0.5)
    # the collapsed replica of the lane gives the same node while no mismatch is applied
    collapsed, _ = drvgroups.replica_collapsed_text(43, 43)
    grouped = spice.run(replica_op_deck(collapsed, True, 42), tmp_path / "collapsed",
                        expect=["zq_mv"], name="collapsed")
    assert grouped["zq_mv"] == pytest.approx(on["zq_mv"], abs=0.05)
