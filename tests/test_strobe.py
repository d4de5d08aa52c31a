"""Strobe path: thermometer codes, the generated parents, and one short simulation at tt.

The full figures (every code, every corner) come from benches/blocks/dly.py; these tests are the
quick checks that run with make test.
"""
import pathlib
import re
import shutil

import numpy as np
import pytest

from ambl import strobe

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_128_codes_of_127_levels():
    assert strobe.NCODE == 128 and strobe.NBITS == 127
    for c in range(strobe.NCODE):
        b = strobe.code_bits(c)
        assert b.shape == (127,)
        assert int(b.sum()) == c                       # code c sets c levels
        assert np.all(b[:c] == 1) and np.all(b[c:] == 0)   # thermometer: code_th_0..code_th_(c-1)


def test_one_code_step_changes_one_level():
    for c in range(strobe.NCODE - 1):
        assert int(np.abs(strobe.code_bits(c + 1) - strobe.code_bits(c)).sum()) == 1


@pytest.mark.parametrize("bad", [-1, 128])
def test_code_outside_range_is_an_error(bad):
    with pytest.raises(ValueError):
        strobe.code_bits(bad)


def test_bit_k_switches_load_k_mod_8_of_cell_k_div_8():
    text = strobe.dly_line_text()
    joined = " ".join(ln[1:] if ln.startswith("+") else "\n" + ln for ln in text.splitlines())
    cells = [ln.split() for ln in joined.splitlines() if ln.startswith("X")]
    assert len(cells) == strobe.NCELL
    for c, tok in enumerate(cells):
        assert tok[-1] == "dly_cell"
        ctl = tok[3:3 + strobe.LOADS_PER_CELL]
        for j, name in enumerate(ctl):
            k = strobe.LOADS_PER_CELL * c + j
            assert name == (f"code_th_{k}" if k < 127 else "vss")
            if k < 127:
                assert strobe.load_of_bit(k)[:2] == (c, j)
    # the cells are chained a -> n1 -> ... -> y
    assert cells[0][1] == "a" and cells[-1][2] == "y"
    for c in range(1, strobe.NCELL):
        assert cells[c][1] == cells[c - 1][2]


def test_parent_files_are_the_generated_text():
    assert (ROOT / "spice/parents/dly_line.sp").read_text() == strobe.dly_line_text()
    assert (ROOT / "spice/parents/strobe_path.sp").read_text() == strobe.strobe_path_text()


def test_parent_ports_as_the_shared_definition():
    for name, text, first, last in (("dly_line", strobe.dly_line_text(), ["a", "y"], []),
                                    ("strobe_path", strobe.strobe_path_text(), ["inp", "inn"],
                                     ["spine"])):
        joined = " ".join(ln[1:] if ln.startswith("+") else "\n" + ln for ln in text.splitlines())
        sub = [ln.split() for ln in joined.splitlines() if ln.startswith(".subckt")][0]
        ports = [w for w in sub[2:] if "=" not in w]
        assert ports == first + strobe.CODE_PORTS + last + [strobe.SUPPLY, "vss"], name


def test_code_8_later_than_code_0_at_tt(tmp_path):
    """One short run (codes 0 then 8, five strobe periods each): a positive delay difference.
    ngspice missing is a failure, not a skip."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    r = strobe.scan("tt", tmp_path, codes=[0, 8], n_per=5)
    for key in ("ck_e_ps", "ck_o_ps", "line_ps"):
        d = np.asarray(r[key])
        assert np.all(np.isfinite(d)), key
        assert d[1] - d[0] > 0, key
        # 8 steps of about 1.3 ps at tt (10.6 ps measured)
        assert 8.0 < d[1] - d[0] < 14.0, key


def test_strobe_path_takes_the_tap_capacitance_as_a_parameter():
    text = strobe.strobe_path_text()
    assert f"cin_tap={strobe.STRB_BUF_CIN_FF:g}f" in text
    taps = [ln for ln in text.splitlines() if ln.startswith("Ci")]
    assert [ln.split()[3] for ln in taps] == ["{4*cin_tap}", "{4*cin_tap}", "{4*cin_tap}",
                                              "{3*cin_tap}"]


def test_bit_nodes_follow_the_load_order():
    assert strobe.bit_node(0) == "xstb.xdl.x0.x"
    assert strobe.bit_node(1) == "xstb.xdl.n1"
    assert strobe.bit_node(6) == "xstb.xdl.x1.x"
    assert strobe.bit_node(125) == "xstb.dl"
    assert strobe.bit_node(126) == "xstb.xdl.x31.x"


def test_fast_switches_land_midway_between_edges_at_each_node():
    b = np.arange(strobe.NBITS)
    cal = {"tin_r0_ps": 339.0, "pass_r_ps": 60.0 + 10.0 * b, "pass_f_ps": 64.0 + 10.0 * b}
    t = np.asarray(strobe.fast_switch_times(cal, m0=3))
    T = strobe.T_PS
    assert len(t) == strobe.NCODE
    assert np.all(np.abs(np.diff(t[1:]) - (T + 10.0)) <= 1.0)            # whole ps
    assert t[1] - t[0] == pytest.approx(T)
    # bit b's ramp centre: a quarter period (less half the rise/fall difference) before the
    # rising edge of input period 3 + b reaches its node, and after the previous falling edge
    centre = t[1:] + strobe.RAMP_PS / 2
    rising = 339.0 + (3 + b) * T + cal["pass_r_ps"]
    falling = 339.0 + (3 + b) * T - T / 2 + cal["pass_f_ps"]
    assert np.all(np.abs(rising - centre - (T / 4 - 2.0)) <= 0.5)
    assert np.all(np.abs(centre - falling - (T / 4 - 2.0)) <= 0.5)


def test_fast_switches_land_at_a_fraction_of_the_quiet_window():
    b = np.arange(strobe.NBITS)
    cal = {"tin_r0_ps": 339.0, "pass_r_ps": 60.0 + 10.0 * b, "pass_f_ps": 64.0 + 10.0 * b}
    T = strobe.T_PS
    centre = np.asarray(strobe.fast_switch_times(cal, m0=3, at=0.3))[1:] + strobe.RAMP_PS / 2
    rising = 339.0 + (3 + b) * T + cal["pass_r_ps"]
    falling = 339.0 + (3 + b) * T - T / 2 + cal["pass_f_ps"]
    window = T / 2 - 4.0
    assert np.all(np.abs(centre - falling - 0.3 * window) <= 0.5)
    assert np.all(np.abs(rising - centre - 0.7 * window) <= 0.5)


def _triangle(up, down, top=0.7, n=4001, invert=False):
    t = np.linspace(0.0, 2.0, n)
    vin = np.where(t <= 1.0, top * t, top * (2.0 - t))
    high = np.where(t <= 1.0, vin >= up, vin > down)
    out = np.where(high ^ invert, top, 0.0)
    return t, vin, out


@pytest.mark.parametrize("invert", [False, True])
def test_hysteresis_of_a_known_trigger(invert):
    t, vin, out = _triangle(0.40, 0.25, invert=invert)
    up, down = strobe.trip_points(t, vin, out, 0.35)
    assert up == pytest.approx(0.40, abs=1e-3)
    assert down == pytest.approx(0.25, abs=1e-3)
    assert strobe.hysteresis_mv(t, vin, out, 0.35) == pytest.approx(150.0, abs=1.0)
    # the other order gives the other sign
    t, vin, out = _triangle(0.25, 0.40, invert=invert)
    assert strobe.hysteresis_mv(t, vin, out, 0.35) == pytest.approx(-150.0, abs=1.0)


def test_hysteresis_of_a_plain_buffer_is_zero():
    t, vin, out = _triangle(0.33, 0.33)
    assert abs(strobe.hysteresis_mv(t, vin, out, 0.35)) < 1.0


def test_hysteresis_needs_one_crossing_each_way():
    t, vin, _ = _triangle(0.40, 0.25)
    with pytest.raises(strobe.StrobeError):
        strobe.trip_points(t, vin, np.zeros_like(t), 0.35)


def test_figures_of_known_delays():
    c = np.arange(strobe.NCODE)
    e = 400.0 + 1.5 * c
    e[60:] += 1.0                                  # one step of 2.5 ps at code 59 to 60
    o = e + 1.0
    o[90] = e[90] - 3.5                            # the worst odd-minus-even, negative
    f = strobe.figures({"ck_e_ps": e, "ck_o_ps": o})
    assert f["dcd_ps"] == pytest.approx(3.5)
    assert f["step_max_ps"] == pytest.approx(6.0)  # o: 3.5 below at 90, 1.0 above at 91
    assert f["range_ps"] == pytest.approx(1.5 * 127 + 1.0)
    assert f["monotonic"] == 0
    o[30] = e[30] + 4.0                            # a larger positive one elsewhere
    assert strobe.figures({"ck_e_ps": e, "ck_o_ps": o})["dcd_ps"] == pytest.approx(4.0)
    assert strobe.figures({"ck_e_ps": o, "ck_o_ps": e})["dcd_ps"] == pytest.approx(4.0)


def test_tap_capacitance_default_is_the_measured_one(tmp_path):
    """The default of strobe_path's cin_tap against strb_buf's input measured at tt."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    cin = strobe.strb_buf_cin("tt", tmp_path)
    assert 0.3 < cin < 5.0
    assert abs(strobe.STRB_BUF_CIN_FF - cin) <= 0.10 * cin


def test_strb_buf_has_no_hysteresis_at_ss_cold(tmp_path):
    """Two DC sweeps at ss_cold: the trip levels agree to a sweep step (0.5 mV). One-fin keepers
    gave 35.5 mV here and two-fin keepers 126 mV."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    h = strobe.strb_buf_hysteresis("ss_cold", tmp_path)
    assert abs(h["hysteresis_mv"]) <= 0.5
    for key in ("ck_e", "ck_o"):
        # a trip level near vdd/2 (0.3325 V): a stuck or missing output fails in trip_points
        assert 300.0 < h[f"{key}_trip_up_mv"] < 370.0


def test_unloaded_scan_leaves_the_load_off_and_sizes_n_per(tmp_path, monkeypatch):
    calls = []

    def fake_deck(corner, codes, n_per, **kw):
        calls.append((list(codes), n_per, kw["load"], kw["outfile"]))
        return "* deck\n", [100.0 * i for i in range(len(codes))], 0.0

    def fake_read(path, corner, codes, t_sw, n_per, vdd=None):
        return {"exit_fall_ps": np.full(len(codes), 400.0),
                "ck_e_ps": np.arange(len(codes), dtype=float)}

    monkeypatch.setattr(strobe, "deck", fake_deck)
    monkeypatch.setattr(strobe, "read_run", fake_read)
    monkeypatch.setattr(strobe.spice, "run", lambda *a, **k: {})
    res = strobe.scan_unloaded("tt", tmp_path, [0, 8, 127])
    # n_per T >= T/8 + ramp + T + T/2 + 400 + 25 = 19.53 + 10 + 156.25 + 78.13 + 425 = 688.9 ps
    assert res["n_per"] == 5
    assert calls == [([127], 8, False, "shape_nper.dat"), ([0, 8, 127], 5, False, "shape.dat")]
    assert list(res["code"]) == [0, 8, 127]


def test_lean_deck_saves_what_it_writes_and_stops_after_its_tail():
    text, t_sw, t_stop = strobe.deck("tt", [0, 127], 7, lean=True, tail_periods=3,
                                     extra_vecs=["v(spine)"])
    joined = " ".join(ln[1:] if ln.startswith("+") else "\n" + ln for ln in text.splitlines())
    saves = [ln.split()[1:] for ln in joined.splitlines() if ln.startswith(".save")]
    assert saves == [["v(inp)", "v(inn)", "v(ck_e)", "v(ck_o)", "v(xstb.ry)", "v(xstb.dl)",
                      "v(spine)"]]
    assert ".options klu" in text
    assert t_stop == pytest.approx(t_sw[-1] + 3 * strobe.T_PS)
    plain, _, t_plain = strobe.deck("tt", [0, 127], 7)
    assert ".save" not in plain and ".options klu" not in plain
    assert t_plain == pytest.approx(t_sw[-1] + 12 * strobe.T_PS)


def test_a_seeded_run_carries_a_draw_on_every_device(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(strobe.spice, "run", lambda text, wd, **kw: seen.setdefault("text", text))
    text, _, _ = strobe.deck("tt", [127], 7)
    strobe.run_deck(text, tmp_path, seed=2101)
    from ambl import mismatch
    d = mismatch.draws_of(seen["text"])
    assert len(d) > 900 and all(v is not None for v in d.values())
    assert "xstb.xdl.x31.ns3" in d and "xsb.ne5p" in {p.lower() for p in d}
    seen.clear()
    strobe.run_deck(text, tmp_path)
    assert "delvtrand" not in seen["text"]


def _square(t, rises, falls, vdd):
    """A rail wave that rises at each time of rises and falls at each of falls (1 ps edges)."""
    v = np.zeros_like(t)
    for r in rises:
        v += np.clip(t - r + 0.5, 0.0, 1.0)
    for f in falls:
        v -= np.clip(t - f + 0.5, 0.0, 1.0)
    return v * vdd


def test_an_edge_is_followed_past_a_lost_runt_pulse():
    """A path whose first pulse is lost before the spine: every delay is read from the edge that
    was launched, not shifted by a period as counting from the start would."""
    vdd, T = 0.7, strobe.T_PS
    t = np.arange(0.0, 3000.0, 0.25)
    starts = 300.0 + T * np.arange(12)
    vin = _square(t, starts, starts + T / 2, 1.0) - 0.5
    cols = [vin]
    stage, node_delay = 3.0, {}
    d_ry, d_line, d_spine, d_buf, shrink = 40.0, 0.0, 60.0, 30.0, 12.0
    bits = [strobe.bit_node(b) for b in range(strobe.NBITS)]
    order = list(dict.fromkeys(bits))
    for k, n in enumerate(order):
        node_delay[n] = d_ry + stage * (k + 1)
    d_line = node_delay[order[-1]]
    dl_r, dl_f = starts + d_line, starts + T / 2 + d_line - shrink
    sp_r, sp_f = (dl_r + d_spine)[1:], (dl_f + d_spine)[1:]       # the first pulse is lost
    ck_e = _square(t, sp_r + d_buf, sp_r + d_buf + T / 2, vdd)
    ck_o = _square(t, sp_f + d_buf + 1.0, sp_f + d_buf + 1.0 + T / 2, vdd)
    cols += [ck_e, ck_o, _square(t, starts + d_ry, starts + T / 2 + d_ry, vdd),
             _square(t, dl_r, dl_f, vdd), _square(t, sp_r, sp_f, vdd)]
    for b in range(strobe.NBITS):
        n, shift = bits[b], node_delay[bits[b]]
        up, down = starts + shift, starts + T / 2 + shift - shrink * (shift - d_ry) / (d_line - d_ry)
        wave = _square(t, up, down, vdd)
        cols.append(vdd - wave if n.endswith(".x") else wave)
    edges = strobe.PathEdges(t, cols, vdd)
    for k in (1, 3):
        w = edges.walk(starts[k], True)
        assert w["ry"] - starts[k] == pytest.approx(d_ry, abs=0.1)
        assert w["dl"] - starts[k] == pytest.approx(d_line, abs=0.1)
        assert w["spine"] - starts[k] == pytest.approx(d_line + d_spine, abs=0.1)
        assert w["ck"] - starts[k] == pytest.approx(d_line + d_spine + d_buf, abs=0.1)
        f = edges.walk(starts[k] + T / 2, False)
        assert f["ck"] - (starts[k] + T / 2) == pytest.approx(d_line - shrink + d_spine + d_buf + 1.0,
                                                           abs=0.1)
    w = edges.walk(starts[1], True)
    assert w["nodes"][order[0]] - starts[1] == pytest.approx(d_ry + stage, abs=0.1)
    # the lost first pulse: its walk reaches the spine only with the next pulse
    assert edges.walk(starts[0], True)["spine"] - starts[0] == pytest.approx(d_line + d_spine + T, abs=0.1)
    with pytest.raises(strobe.StrobeError):
        edges.walk(starts[-1] + 50.0, True)          # no edge launched after the last one


def _buf_waves(t, vdd, rx, tap, buf, drop_ck_o=False):
    """Input pair, ry, dl, spine, ck_e and ck_o of a path whose delays are rx, tap (ry to spine)
    and buf, each a (rising, falling) pair."""
    T = strobe.T_PS
    rises = strobe.QUIET_PS + T / 4 + T * np.arange(6)
    falls = rises + T / 2
    cols = [_square(t, rises, falls, 1.0) - 0.5]
    ry_r, ry_f = rises + rx[0], falls + rx[1]
    cols.append(_square(t, ry_r, ry_f, vdd))
    cols.append(_square(t, ry_r + 0.4 * tap[0], ry_f + 0.4 * tap[1], vdd))
    sp_r, sp_f = ry_r + tap[0], ry_f + tap[1]
    cols.append(_square(t, sp_r, sp_f, vdd))
    cols.append(_square(t, sp_r + buf[0], sp_r + buf[0] + T / 2, vdd))
    o = _square(t, sp_f + buf[1], sp_f + buf[1] + T / 2, vdd)
    cols.append(np.zeros_like(t) if drop_ck_o else o)
    return cols


def test_buf_reading_gives_each_delay_of_the_fourth_period(monkeypatch):
    vdd = 0.7
    t = np.arange(0.0, 1600.0, 0.25)
    cols = _buf_waves(t, vdd, rx=(30.0, 33.5), tap=(90.0, 86.0), buf=(29.0, 31.5))
    monkeypatch.setattr(strobe.spice, "read_wrdata", lambda p: (t * 1e-12, cols))
    b = strobe.read_buf("buf.dat", vdd)
    assert b["rx_r_ps"] == pytest.approx(30.0, abs=0.05)
    assert b["rx_f_ps"] == pytest.approx(33.5, abs=0.05)
    assert b["buf_e_ps"] == pytest.approx(29.0, abs=0.05)
    assert b["buf_o_ps"] == pytest.approx(31.5, abs=0.05)
    assert len(b["buf_e_by_period_ps"]) == 4


def test_buf_reading_fails_without_an_output_edge(monkeypatch):
    vdd = 0.7
    t = np.arange(0.0, 1600.0, 0.25)
    cols = _buf_waves(t, vdd, rx=(30.0, 33.5), tap=(90.0, 86.0), buf=(29.0, 31.5), drop_ck_o=True)
    monkeypatch.setattr(strobe.spice, "read_wrdata", lambda p: (t * 1e-12, cols))
    with pytest.raises(strobe.StrobeError):
        strobe.read_buf("buf.dat", vdd)


def test_pins_source_crosses_where_the_channel_deck_does():
    lines = strobe.pins_source_lines()
    words = lines[0].replace("(", " ").replace(")", " ").split()
    td, rise, width, period = (float(w.rstrip("p")) for w in (words[6], words[7], words[9], words[10]))
    assert td + rise / 2 == pytest.approx(strobe.QUIET_PS + strobe.T_PS / 4, abs=0.01)
    assert 2 * rise + 2 * width == pytest.approx(strobe.T_PS, abs=0.01)
    assert any(ln.startswith("Rsp dqsp_s inp 50") for ln in lines)


def test_scan_deck_without_the_channel_keeps_dqs_rx():
    args = ("tt", [0, 127], 7, None, None, 2.0, False, "s.dat", None, None, None, False, (), 3, True)
    pins, _, _ = strobe._deck(*args, pins=True)
    chan, _, _ = strobe._deck(*args, pins=False)
    assert "chan_dqs" not in pins and "Xchs" in chan and str(strobe.CHAN_DQS) in chan
    assert "Xrx inp inn ry ryb vdd_dqs vss dqs_rx" in pins
    assert ".tran 2p" in pins
    short = strobe.short_path_text()
    assert "Xrx inp inn ry ryb" in short and "dly_cell" in short and "Ci4 spine" in short


def test_strb_buf_delays_at_tt(tmp_path):
    """dqs_rx behind the channel and strb_buf with its whole load, as drawn at tt."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    b = strobe.strb_buf_delays("tt", tmp_path)
    assert 25.0 < b["rx_r_ps"] < 36.0 and 25.0 < b["rx_f_ps"] < 36.0
    # 62.9 to 64.4 ps (ck_e) and 65.8 to 67.9 ps (ck_o) over the seeds of
    # python3 benches/blocks/dly.py --corner tt
    assert 55.0 < b["buf_e_ps"] < 75.0 and 55.0 < b["buf_o_ps"] < 75.0


def test_tap_delays_take_dqs_rx_from_the_delays_run():
    walks = [({"ry": 110.0, "spine": 400.0}, {"ry": 190.0, "spine": 485.0}),
             ({"ry": 270.0, "spine": 561.5}, {"ry": 348.5, "spine": 642.0})]
    tin_r, tin_f, reads = np.array([100.0, 256.25]), np.array([178.0, 334.5]), [0, 1]
    r, f = strobe.tap_delays(walks, tin_r, tin_f, reads)
    assert r == pytest.approx([300.0, 305.25]) and f == pytest.approx([307.0, 307.5])
    r, f = strobe.tap_delays(walks, tin_r, tin_f, reads, {"rx_r_ps": 31.0, "rx_f_ps": 29.0})
    assert r == pytest.approx([321.0, 322.5])       # 31 + (spine - ry)
    assert f == pytest.approx([324.0, 322.5])       # 29 + (spine - ry)


# ---------------------------------------------------------------------------------------------
# ck_o trim

def _cards(text, name):
    """The cards of one subcircuit, continuation lines joined."""
    joined = " ".join(ln[1:] if ln.startswith("+") else "\n" + ln for ln in text.splitlines())
    lines = joined.splitlines()
    start = [i for i, ln in enumerate(lines) if ln.split()[:2] == [".subckt", name]][0]
    end = [i for i, ln in enumerate(lines) if i > start and ln.startswith(".ends")][0]
    return [ln.split(";")[0].split() for ln in lines[start:end] if ln.strip()]


def test_trim_code_32_is_bit_5_alone():
    assert strobe.trim_bits(32) == [0, 0, 0, 0, 0, 1]
    assert strobe.trim_bits(1) == [1, 0, 0, 0, 0, 0]
    assert strobe.trim_bits(63) == [1] * 6
    with pytest.raises(ValueError):
        strobe.trim_bits(64)


def test_strb_buf_ports_carry_the_trim_after_its_input():
    cards = _cards((ROOT / "spice/cells/strb_buf.sp").read_text(), "strb_buf")
    assert cards[0][2:] == ["a"] + [f"trim_{k}" for k in range(6)] + ["ck_e", "ck_o", "vdd", "vss"]
    beh = _cards((ROOT / "spice/beh/strb_buf.sp").read_text(), "strb_buf")
    assert beh[0][2:] == cards[0][2:]


def test_every_trim_bit_weighs_its_binary_share_and_ck_e_is_loaded_as_at_32():
    """Bit k is 2^k unit loads (a one-fin pmos switch from the trimmed gate node, 0.035 fF and one
    unit wire: the net's wire load and the route of the other units); ck_e's side carries the same
    loads with bit 5 on and the rest off."""
    cards = _cards((ROOT / "spice/cells/strb_buf.sp").read_text(), "strb_buf")
    units = {"o": {}, "e": {}}
    for c in cards:
        if c[0].startswith("Ns_"):
            node, bit = c[0][3:].rsplit("_", 1)
            bit = int(bit)
            n = int(c[6].split("=")[1])
            assert n == 2 ** bit and c[5] == "pmos_lvt"
            assert c[7:] == [f"asej={{{n}*afin}}", f"adej={{{n}*afin}}", f"psej={{{n}*pfin}}",
                             f"pdej={{{n}*pfin}}"]
            assert c[1] == node and c[3] == f"{node}_m{bit}" and c[4] == "vdd"
            units[node[0]][bit] = c[2]
            cap = [x for x in cards if x[0] == f"Cl_{node}_{bit}"][0]
            assert cap[1:3] == [f"{node}_m{bit}", "vss"] and cap[3] == f"{{{n}*0.035f*cfac}}"
            wire = [x for x in cards if x[0] == f"Cw_{node}_m{bit}"][0]
            assert wire[1:] == [f"{node}_m{bit}", "vss", "{0.15f*cfac*wlf}"]
            route = [x for x in cards if x[0] == f"Cr_{node}_m{bit}"]
            if n > 1:
                assert route[0][1:4] == [f"{node}_m{bit}", "vss", f"{{{n - 1}*0.15f*cfac*wlf}}"]
            else:
                assert not route
    assert units["o"] == {k: f"tb_{k}" for k in range(6)}
    assert units["e"] == {k: ("vss" if k == 5 else "vdd") for k in range(6)}
    inverters = {c[0]: c[1:3] for c in cards if c[0].startswith("Ntb")}
    for k in range(6):
        assert inverters[f"Ntb{k}p"] == inverters[f"Ntb{k}n"] == [f"tb_{k}", f"trim_{k}"]
    # both sides are the same circuit but for the switches' gates
    def side(x, first):
        out = []
        for c in cards:
            if c[0].startswith(("Ns_", "Ntb")) or not (c[0].startswith((f"N{x}", f"Cf_{x}"))):
                continue
            words = [re.sub(rf"^{x}(\d)", r"n\1", w.replace(f"ck_{x}", "ck")) for w in c]
            words[0] = re.sub(rf"^(N|Cf_){x}", r"\1", c[0])
            out.append(" ".join("in" if w == first else w for w in words))
        return sorted(out)
    assert side("e", "p") == side("o", "q") and len(side("e", "p")) == 13


def test_slice_takes_the_trim_right_after_the_vref_code():
    from ambl import sims
    text = (ROOT / "spice/parents/slice.sp").read_text()
    for name in ("slice_rx", "slice"):
        ports = _cards(text, name)[0][2:]
        k = ports.index("vref_code_5")
        assert ports[k + 1:k + 7] == [f"cko_trim_{j}" for j in range(6)], name
    k = sims.RX_PORTS.index("vref_code_5")
    assert sims.RX_PORTS[k + 1:k + 7] == [f"cko_trim_{j}" for j in range(6)]
    lines = sims.receive_codes({"vref": 20}, 1000.0)
    assert "Vck5 cko_trim_5 0 {vdd}" in lines and "Vck0 cko_trim_0 0 0" in lines


def test_trim_sources_hold_a_code_and_step_with_a_ramp():
    held = strobe.trim_lines()
    assert held[5] == "Vtr5 cko_trim_5 0 {vdd}" and held[0] == "Vtr0 cko_trim_0 0 0"
    lines = strobe.trim_lines(0, [(1000.0, 1), (1312.0, 32)])
    assert lines[0] == "Vtr0 cko_trim_0 0 PWL(0 0 1000.000p 0 1010.000p {vdd} 1312.000p {vdd} 1322.000p 0)"
    assert lines[5] == "Vtr5 cko_trim_5 0 PWL(0 0 1312.000p 0 1322.000p {vdd})"
    assert lines[3] == "Vtr3 cko_trim_3 0 PWL(0 0)"


def test_dc_view_keeps_the_split_and_the_first_inverters():
    cards = _cards(strobe.dc_view((ROOT / "spice/cells/strb_buf.sp").read_text()), "strb_buf")
    names = sorted(c[0].lower() for c in cards[1:] if not c[0].startswith("*"))
    assert names == sorted(strobe.DC_KEEP)


def _chain_waves(t, vdd, tap_r, tap_f, stage):
    """ck_e's and ck_o's chains of strb_buf, each node a stage after the one before."""
    T = strobe.T_PS
    cols = []
    for side, tap in (("e", tap_r), ("o", tap_f)):
        for j, _ in enumerate(strobe.BUF_CHAIN[side]):
            up = tap + stage * (j + 1)
            wave = _square(t, up, up + T / 2, vdd)
            cols.append(vdd - wave if j % 2 == 0 else wave)
    return cols


def test_buf_reading_follows_a_buffer_slower_than_half_a_period(monkeypatch):
    """strb_buf taking 110 ps (over half a period) is read through its inner nodes."""
    vdd, T = 0.7, strobe.T_PS
    t = np.arange(0.0, 1700.0, 0.25)
    stage = 110.0 / 8
    cols = _buf_waves(t, vdd, rx=(30.0, 33.5), tap=(90.0, 86.0), buf=(110.0, 110.0))
    rises = strobe.QUIET_PS + T / 4 + T * np.arange(6)
    sp_r, sp_f = rises + 30.0 + 90.0, rises + T / 2 + 33.5 + 86.0
    cols += _chain_waves(t, vdd, sp_r, sp_f, stage)
    monkeypatch.setattr(strobe.spice, "read_wrdata", lambda p: (t * 1e-12, cols))
    b = strobe.read_buf("buf.dat", vdd)
    assert b["buf_e_ps"] == pytest.approx(110.0, abs=0.05)
    assert b["buf_o_ps"] == pytest.approx(110.0, abs=0.05)


def test_trim_figures_take_the_worst_delay_code_and_the_nearest_trim_code():
    import importlib.util
    spec = importlib.util.spec_from_file_location("dly", ROOT / "benches/blocks/dly.py")
    dly = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(dly)
    e = np.linspace(500.0, 700.0, 128)
    o = e + np.linspace(2.0, -9.0, 128)
    trim = 0.8 * (np.arange(64) - 32)
    f = dly.trim_figures({"ck_e_ps": e, "ck_o_ps": o, "trim_ps": trim,
                          "trim_switch_margin_ps": 30.0, "trim_buf_e_spread_ps": 0.1})
    assert f["cko_skew_ps"] == pytest.approx(-9.0) and f["cko_skew_dly_code"] == 127
    assert f["cko_code"] == 43 and f["cko_skew_left_ps"] == pytest.approx(-9.0 + 8.8)
    assert f["cko_step_max_ps"] == pytest.approx(0.8)
    assert f["cko_range_early_ps"] == pytest.approx(25.6)
    assert f["cko_range_late_ps"] == pytest.approx(24.8)
    assert f["cko_monotonic"] == 1 and f["cko_dead_code"] == -1
    late = dly.trim_figures({"ck_e_ps": e, "ck_o_ps": o, "trim_ps": np.append(trim[:60], [np.nan] * 4),
                             "trim_dead_code": 60, "trim_switch_margin_ps": 30.0,
                             "trim_buf_e_spread_ps": 0.1})
    assert late["cko_dead_code"] == 60 and late["cko_range_late_ps"] == pytest.approx(0.8 * 27)


# every code at tt, whole load, delay code 64: python3 benches/blocks/dly.py --trim-sweep --corner tt
TRIM_TT_PS = [
    -13.38, -12.99, -12.60, -12.19, -11.76, -11.36, -10.95, -10.57, -10.01, -9.62, -9.21, -8.81,
    -8.38, -7.98, -7.58, -7.17, -6.66, -6.25, -5.85, -5.46, -5.02, -4.63, -4.22, -3.82, -3.32,
    -2.92, -2.52, -2.11, -1.70, -1.29, -0.88, -0.48, 0.00, 0.39, 0.81, 1.21, 1.63, 2.04, 2.43, 2.85,
    3.31, 3.72, 4.12, 4.53, 4.95, 5.35, 5.77, 6.17, 6.63, 7.03, 7.44, 7.85, 8.26, 8.68, 9.08, 9.49,
    9.95, 10.34, 10.76, 11.17, 11.59, 12.00, 12.40, 12.82]


def test_the_table_codes_interpolate_the_full_sweep_within_two_fifths_of_a_step():
    """The five codes follow the sweep within 0.14 ps; the binary bits' own spread (steps of 0.38
    to 0.56 ps) is what the interpolation cannot follow."""
    from scipy.interpolate import PchipInterpolator
    codes = list(strobe.TABLE_CODES)
    fit = PchipInterpolator(codes, [TRIM_TT_PS[c] for c in codes])
    err = np.abs(fit(np.arange(strobe.NTRIM)) - np.array(TRIM_TT_PS))
    steps = np.diff(TRIM_TT_PS)
    assert err.max() < 0.4 * steps.min()
    assert steps.min() > 0 and steps.max() < 2.0


def test_the_table_decks_carry_a_seeds_draws_on_the_same_devices(tmp_path, monkeypatch):
    from ambl import mismatch
    seen = []

    def stop(text, wd, **kw):
        seen.append(text)
        raise strobe.StrobeError("stop before ngspice")

    monkeypatch.setattr(strobe.spice, "run", stop)
    with pytest.raises(strobe.StrobeError):
        strobe.cko_trim_table("ss", tmp_path, seed=2102)
    with pytest.raises(strobe.StrobeError):
        strobe.path_tap_delays("ss", tmp_path, seed=2102)
    short, path = ({k.lower(): v for k, v in mismatch.draws_of(t).items()} for t in seen)
    devices = [c for c in _cards((ROOT / "spice/cells/strb_buf.sp").read_text(), "strb_buf")
               if c[0].startswith("N")]
    assert sum(1 for k in short if k.startswith("xsb.")) == len(devices) == 52
    assert "xsb.ns_o2p_0" in short and "xstb.xsd.nd4p" in short
    assert "xstb.xdl.x31.ns3" in path
    for k in set(short) & set(path):
        assert short[k] == path[k]
    assert {k for k in short if k.startswith("xstb.xrx.")} <= set(path)
    assert "Vtr5 cko_trim_5 0 PWL(0 {vdd}" in seen[0]
