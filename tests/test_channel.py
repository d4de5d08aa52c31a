"""The interposer channel: closed forms against hand-solved cases, the ladder's files against
their generator, and the transient pulse against the inverse FFT of the ac run's S21.

The pulse and crosstalk tests run four ngspice decks at tt in pytest's own folders.
Tolerances: the pulse peak within 3 % and the rms shape error within 1 % of the peak, over
the first 2 ns (the transient's 0.25 ps steps against a 50 MHz grid to 100 GHz).
"""
import importlib.util
import pathlib
import re

import numpy as np
import pytest

from ambl import channel, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
E0, C0 = channel.E0, channel.C0
ETA0 = 1 / (E0 * C0)                      # impedance of free space, 376.73 ohm


def _bench():
    spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_single_strip_hand_case():
    """tanh(pi w/2b) = 1/sqrt(2) makes k = k', so K(k)/K(k') = 1: C = 4 e0 er, Z0 = eta0/(4 sqrt(er))."""
    er, b = 4.0, 10e-6
    w = 2 * b / np.pi * np.arctanh(1 / np.sqrt(2))          # = 0.5611 b
    c = channel.stripline_capacitance(w, b, er)
    assert c == pytest.approx(4 * E0 * er, rel=1e-12)
    z0 = channel.impedance_from_capacitance(c, er)
    assert z0 == pytest.approx(ETA0 / (4 * np.sqrt(er)), rel=1e-6)   # 47.09 ohm at er = 4
    assert z0 == pytest.approx(47.09, abs=0.01)


def test_wide_strip_is_parallel_plate_plus_fringe():
    """w >> b: K(k)/K(k') -> (2/pi) ln(4 cosh(pi w/2b)), so C -> e0 er (4 w/b + 8 ln2 / pi)."""
    er, b, w = 3.0, 1e-6, 20e-6
    c = channel.stripline_capacitance(w, b, er)
    assert c == pytest.approx(E0 * er * (4 * w / b + 8 * np.log(2) / np.pi), rel=1e-9)


def test_coupled_hand_case_and_limit():
    """ke = 1/sqrt(2) gives C_even = 4 e0 er; far apart, both modes tend to the single strip."""
    er, b = 4.0, 10e-6
    a = 0.8                                              # tanh(pi w / 2b)
    g = 1 / (np.sqrt(2) * a)                             # tanh(pi (w + s) / 2b), so a g = 1/sqrt(2)
    w = 2 * b / np.pi * np.arctanh(a)
    s = 2 * b / np.pi * np.arctanh(g) - w
    ce, co = channel.coupled_stripline_capacitances(w, s, b, er)
    assert ce == pytest.approx(4 * E0 * er, rel=1e-12)
    assert co > ce
    ce, co = channel.coupled_stripline_capacitances(5e-6, 200e-6, b, er)
    c1 = channel.stripline_capacitance(5e-6, b, er)
    assert ce == pytest.approx(c1, rel=1e-9) and co == pytest.approx(c1, rel=1e-9)


def test_thick_strip_hand_cases():
    """Cf(0) = (e/pi) 2 ln 2; at t/b = 0.1, by hand: a = 1/0.9 = 1.1111,
    2 a ln(a + 1) = 1.6605, (a - 1) ln(a^2 - 1) = -0.1611, so Cf(0.1)/Cf(0) = 1.8216/1.3863 = 1.314.
    At t = 0 the thick forms fall back on the exact zero-thickness ones, within the 1.2 % that
    the 1954 paper states for its wide-strip form at w/(b - t) = 0.35 (here 0.357)."""
    er = 4.0
    assert channel.fringe_capacitance(0, er) == pytest.approx(E0 * er * 2 * np.log(2) / np.pi, rel=1e-12)
    ratio = channel.fringe_capacitance(0.1, er) / channel.fringe_capacitance(0, er)
    assert ratio == pytest.approx(1.314, abs=1e-3)
    b, w, s = 14e-6, 5e-6, 5e-6
    assert channel.thick_stripline_capacitance(w, b, 0.0, er) == pytest.approx(
        channel.stripline_capacitance(w, b, er), rel=0.012)
    ce_t, co_t = channel.thick_coupled_stripline_capacitances(w, s, b, 0.0, er)
    ce_0, co_0 = channel.coupled_stripline_capacitances(w, s, b, er)
    assert ce_t == pytest.approx(ce_0, rel=0.015) and co_t == pytest.approx(co_0, rel=0.015)   # same absolute error
    with pytest.raises(ValueError):
        channel.thick_coupled_stripline_capacitances(w, 4e-6, b, 1e-6, er)   # s < 5 t


def test_homogeneous_pair_has_equal_couplings():
    """Two strips in one dielectric: L = (er/c^2) C^-1 makes k = Cm/C exactly (TEM)."""
    c = channel.capacitance_matrix(2)
    lm = channel.inductance_matrix(c)
    assert lm[0, 1] / lm[0, 0] == pytest.approx(-c[0, 1] / c[0, 0], rel=1e-12)
    assert np.sqrt(lm[0, 0] * c[0, 0]) == pytest.approx(np.sqrt(channel.CROSS_SECTION["er"]) / C0,
                                                        rel=0.01)


def test_fitted_networks():
    """The skin pairs follow sqrt(f)(1 + j) and the dielectric pairs 2 pi f tan(delta), 10 MHz to 100 GHz."""
    f = np.logspace(7, 11, 41)
    r, l = channel.skin_pairs_unit()
    jw = 2j * np.pi * f[:, None]
    z = np.sum(r * jw * l / (r + jw * l), axis=1)
    assert np.max(np.abs(z / (np.sqrt(f) * (1 + 1j)) - 1)) < 0.05
    g, c = channel.dielectric_pairs_unit(0.005)
    y = np.sum(jw * c / (1 + jw * c / g), axis=1)
    assert np.max(np.abs(y.real / (2 * np.pi * f * 0.005) - 1)) < 0.05


def test_model_loss_on_target():
    r_s = channel.fit_skin_coefficient()
    sec = channel.section_values(r_s, 1)
    loss = channel.loss_db(channel.s21_from_abcd(channel.trace_abcd([6.4e9], sec)))[0]
    assert loss == pytest.approx(channel.LOSS_TARGET_DB, abs=1e-6)


def test_netlists_match_generator(tmp_path):
    """spice/chan's generated files are what ambl/channel.py writes now."""
    channel.write_netlists(tmp_path)
    for p in sorted(tmp_path.glob("*.sp")):
        assert p.read_text() == (channel.SPICE_DIR / p.name).read_text(), p.name


def test_every_r_and_c_scaled():
    """Every resistor takes rfac and every capacitor cfac in spice/chan."""
    for p in channel.SPICE_DIR.glob("*.sp"):
        for line in p.read_text().splitlines():
            m = re.match(r"^([RC])\S*\s+\S+\s+\S+\s+(\S+)", line)
            if m:
                fac = "rfac" if m.group(1) == "R" else "cfac"
                assert f"*{fac}}}" in m.group(2), f"{p.name}: {line}"


def test_pulse_matches_fft_of_s21(tmp_path):
    """Transient one-UI pulse of the trace in 50 ohm against the inverse FFT of its ac S21, at tt."""
    bench = _bench()
    wd = tmp_path
    header = spice.header_text("tt")
    f, s21, s21_dc, _, _ = bench.run_ac(header, wd)
    loss = channel.loss_db(s21[np.argmin(np.abs(f - 6.4e9))])
    assert 2.5 <= loss <= 2.6
    t_tr, v_tr = bench.run_pulse(header, wd)
    t_ff, v_ff = bench.fft_pulse(f, s21, s21_dc)
    agree = channel.pulse_agreement(t_tr, v_tr, t_ff, v_ff, bench.T_PULSE_END_S)
    assert abs(agree["peak_err_pct"]) < 3.0, agree
    assert agree["rms_err_pct"] < 1.0, agree
    assert agree["peak_v"] > 0.3          # a real pulse came through, not a flat line


def test_crosstalk_matches_fft_of_ac(tmp_path):
    """The coupled ladder (mutual C, K) in transient against the inverse FFT of its own ac
    transfer, aggressor A rail to rail at tt: peak within 3 %, rms within 1 % of the peak."""
    bench = _bench()
    wd = tmp_path
    header = spice.header_text("tt")
    meas = bench.run_xtalk(header, wd)
    t_tr, v_tr = bench.xtalk_transient(wd)
    t_ff, v_ff = bench.run_xtalk_ac(header, wd)
    agree = channel.pulse_agreement(t_tr, v_tr, t_ff, v_ff, bench.T_XTALK_END_S)
    assert abs(agree["peak_err_pct"]) < 3.0, agree
    assert agree["rms_err_pct"] < 1.0, agree
    assert agree["peak_v"] > 0.005                  # the aggressor did couple
    assert meas["xa_max"] == pytest.approx(meas["xb_max"], rel=1e-3)   # symmetric neighbours


def test_closed_form_figures_are_named_as_calculated():
    bench = _bench()
    fig = {"cm_over_c": 0.13, "k_l": 0.2}
    summ = {"z0_lossless_ohm": 50.0, "tof_ps_per_mm": 6.0}
    out = bench.calculated(fig, summ, 1.21)
    assert set(out) == {"calc_cm_over_c", "calc_k_l", "calc_z0_hf_ohm", "calc_tof_ps"}
    assert out["calc_k_l"] == 0.2 and out["calc_cm_over_c"] == 0.13
    # sqrt(L/C) falls and sqrt(LC) grows with the capacitance factor
    assert out["calc_z0_hf_ohm"] == pytest.approx(50.0 / 1.1)
    assert out["calc_tof_ps"] == pytest.approx(6.0 * 1.1 * channel.LENGTH_M * 1e3)
    src = (ROOT / "benches" / "channel.py").read_text()
    for name in ("cm_over_c", "k_l", "z0_hf_ohm", "tof_ps"):
        assert f'"{name}":' not in src, f"{name} printed without calc_"
