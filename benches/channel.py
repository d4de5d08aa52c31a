#!/usr/bin/env python3
"""channel bench: ac and pulse of the interposer ladder, and crosstalk a neighbour.

Command bench. The corner's lines come from $SIGNOFF_HEADER (ambl.spice.header_text());
run by hand it takes --corner (default tt). Raw data goes only to the run folder:
$SIGNOFF_DIR under signoff, else a new folder for each run under the system's temporary folder
(ambl/chan/<corner>_*), which the bench prints on stderr.

Four ngspice decks, run one after another:
  ac    trace_alone in 50 ohm (S21, 50 MHz to 100 GHz in 50 MHz steps, DC by .op), and the
        trace open and shorted at its far end (input impedances for Z0 = sqrt(Zoc Zsc))
  pulse trace_alone in 50 ohm, a one-UI source pulse (78.125 ps between 50 % points,
        15 ps edges, 1 V open circuit behind 50 ohm)
  xtalk chan_dq twice: the victim held by a 50 ohm source at 0 V, its far end open (pad
        only); in copy 1 aggressor A steps rail to rail (0 to vdd and back, 15 ps edges,
        50 ohm) with B held at 0 V behind 50 ohm; in copy 2 the other way round.
  xtalk_ac  copy 1 in ac (aggressor A's source to the victim's far pad): its inverse FFT for
        the same aggressor pulse is compared with the transient (xtalk_fft_*_err_pct), which
        checks the coupled ladder (mutual C and K) in transient as the pulse checks the trace.
The ac deck also drives the strobe pair (chan_dqs, pads and bumps included) differentially
between 2 x 50 ohm for its differential |S21| at 6.4 GHz (dqs_sdd21_db, dB, negative).
Prints `name = value`: loss_db z0_ohm delay_ps xtalk_a_mv xtalk_b_mv pulse_peak_err_pct
pulse_rms_err_pct, and beside them pulse_peak_mv, s21_dc_db, agg_far_max_mv (aggressor A's open
far end) and dqs_sdd21_db. Figures calculated from the closed forms of ambl/channel.py, not
simulated, carry the prefix calc_: calc_cm_over_c, calc_k_l, calc_z0_hf_ohm (sqrt(L/C), the
corner's cfac) and calc_tof_ps (sqrt(LC) x 4 mm).
Definitions: loss_db = -20 log10 |S21| at 6.4 GHz; z0_ohm = |sqrt(Z_open Z_short)| of the
trace alone at 6.4 GHz; delay_ps = phase delay -arg(S21)/(2 pi f) at 6.4 GHz, unwrapped from
50 MHz; xtalk = the largest |v| at the victim's far pad over a rising and a falling step. Exits non-zero when a
simulation fails or its output is missing (ambl.spice.SimError).
"""
import argparse
import os
import pathlib
import re
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ambl import channel, spice  # noqa: E402

CHANNEL_SP = ROOT / "spice" / "chan" / "channel.sp"
UI_S = 78.125e-12
EDGE_S = 15e-12
PULSE_T0_S = 20e-12          # start of the pulse's rising edge
DF_HZ = 50e6                 # ac grid step: the FFT's period is 1/df = 20 ns
F_MAX_HZ = 100e9
N_AC = int(round(F_MAX_HZ / DF_HZ))
T_PULSE_END_S = 2e-9
T_XTALK_END_S = 2e-9
XT_RISE_S = 50e-12           # aggressor's rising edge starts here, falls 1 ns later


def ac_deck(header):
    return f"""* channel ac: trace_alone S21 in 50 ohm, and its input impedance open and shorted
{header}
.include {CHANNEL_SP}
V1 in 0 dc 1 ac 1
R1 in a 50
X1 a b trace_alone
R2 b 0 50
I2 0 ao dc 0 ac 1
X2 ao bo trace_alone
Rbo bo 0 1e9
I3 0 as dc 0 ac 1
X3 as bs trace_alone
Rbs bs 0 1e-6
* strobe pair, pads and bumps included, differential 1 V behind 2 x 50 ohm into 2 x 50 ohm
Vdp dp 0 dc 0 ac 0.5
Vdn dn 0 dc 0 ac -0.5
Rdp dp tp 50
Rdn dn tn 50
X4 tp tn rp rn chan_dqs
Rrp rp 0 50
Rrn rn 0 50
.control
op
let s21_dc = 2*v(b)
print s21_dc
ac lin {N_AC} {DF_HZ:g} {F_MAX_HZ:g}
wrdata ac.dat v(b) v(ao) v(as)
meas ac s21_db_6g4 find vdb(b) at=6.4e9
let vdd_out = v(rp) - v(rn)
meas ac dqs_vd_db_6g4 find vdb(vdd_out) at=6.4e9
.endc
.end
"""


def pulse_deck(header):
    return f"""* channel pulse: trace_alone in 50 ohm, one UI source pulse behind 50 ohm
{header}
.include {CHANNEL_SP}
V1 in 0 pulse(0 1 {PULSE_T0_S:g} {EDGE_S:g} {EDGE_S:g} {UI_S - EDGE_S:g} 1)
R1 in a 50
X1 a b trace_alone
R2 b 0 50
.tran 0.25p {T_PULSE_END_S:g}
.meas tran pulse_peak_v max v(b)
.control
run
wrdata pulse.dat v(b)
.endc
.end
"""


def xtalk_deck(header):
    agg = (f"pulse(0 {{vdd}} {XT_RISE_S:g} {EDGE_S:g} {EDGE_S:g} {1e-9 - EDGE_S:g} 4n)")
    return f"""* channel xtalk: victim held at 0 V by 50 ohm, far end open; one aggressor at a time
{header}
.include {CHANNEL_SP}
* copy 1: aggressor A switches, B quiet
Vv1 v1s 0 0
Rv1 v1s tx1 50
Va1 a1s 0 {agg}
Ra1 a1s agg_a1 50
Vb1 b1s 0 0
Rb1 b1s agg_b1 50
X1 tx1 rx1 agg_a1 agg_b1 chan_dq
* copy 2: aggressor B switches, A quiet
Vv2 v2s 0 0
Rv2 v2s tx2 50
Va2 a2s 0 0
Ra2 a2s agg_a2 50
Vb2 b2s 0 {agg}
Rb2 b2s agg_b2 50
X2 tx2 rx2 agg_a2 agg_b2 chan_dq
.tran 0.25p {T_XTALK_END_S:g}
.meas tran xa_max max v(rx1)
.meas tran xa_min min v(rx1)
.meas tran xb_max max v(rx2)
.meas tran xb_min min v(rx2)
.meas tran agg_far_max max v(x1.af)
.control
run
wrdata xtalk.dat v(rx1) v(rx2) v(agg_a1) v(x1.af)
.endc
.end
"""


def xtalk_ac_deck(header):
    """Transfer from aggressor A's source to the victim's far pad (B and the victim held by 50 ohm)."""
    return f"""* channel xtalk ac: aggressor A's source to the victim's open far end
{header}
.include {CHANNEL_SP}
Vv1 v1s 0 0
Rv1 v1s tx1 50
Va1 a1s 0 dc 0 ac 1
Ra1 a1s agg_a1 50
Vb1 b1s 0 0
Rb1 b1s agg_b1 50
X1 tx1 rx1 agg_a1 agg_b1 chan_dq
.control
op
let xt_dc = v(rx1)
print xt_dc
ac lin {N_AC} {DF_HZ:g} {F_MAX_HZ:g}
wrdata xtac.dat v(rx1)
meas ac xt_db_6g4 find vdb(rx1) at=6.4e9
.endc
.end
"""


RUNS = pathlib.Path(tempfile.gettempdir()) / "ambl" / "chan"


def run_dir(corner):
    """$SIGNOFF_DIR under signoff; by hand a new folder for every run, so two never share one."""
    env = os.environ.get("SIGNOFF_DIR")
    if env:
        return pathlib.Path(env)
    RUNS.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix=f"{corner}_", dir=RUNS))


def header_param(header, name):
    """A .param value of the corner's header (rfac, cfac, vdd); missing is an error."""
    m = re.search(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)", header, re.M)
    if not m:
        raise spice.SimError(f"the corner's header has no .param {name}")
    return float(m.group(1))


def header_for(corner):
    if os.environ.get("SIGNOFF_HEADER"):
        return spice.header_text()
    return spice.header_text(corner)


def run_ac(header, wd):
    """S21 of the trace alone and its Z0; returns (f, s21, s21_dc, z0, measures)."""
    meas = spice.run(ac_deck(header), wd, expect=["s21_dc", "s21_db_6g4", "dqs_vd_db_6g4"],
                     outputs=["ac.dat"], name="ac")
    data = np.loadtxt(wd / "ac.dat", ndmin=2)
    if data.shape[0] != N_AC or data.shape[1] != 9:
        raise spice.SimError(f"ac.dat: {data.shape}, expected ({N_AC}, 9)")
    f = data[:, 0]
    vb = data[:, 1] + 1j * data[:, 2]
    z_open = data[:, 4] + 1j * data[:, 5]
    z_short = data[:, 7] + 1j * data[:, 8]
    s21 = channel.s21_from_ac(vb)
    z0 = channel.z0_open_short(z_open, z_short)
    return f, s21, meas["s21_dc"], z0, meas


def run_pulse(header, wd):
    """Transient pulse response of the trace alone in 50 ohm: (t, v)."""
    spice.run(pulse_deck(header), wd, expect=["pulse_peak_v"], outputs=["pulse.dat"], name="pulse")
    t, (v,) = spice.read_wrdata(wd / "pulse.dat")
    if t[-1] < 0.99 * T_PULSE_END_S:
        raise spice.SimError(f"pulse.dat ends at {t[-1]:g} s, before {T_PULSE_END_S:g} s")
    return t, v


def fft_pulse(f, s21, s21_dc):
    """The same pulse from the ac run's S21, by inverse FFT (ambl.channel.pulse_from_s21)."""
    return channel.pulse_from_s21(f, s21, s21_dc, UI_S, EDGE_S, PULSE_T0_S)


def run_xtalk(header, wd):
    meas = spice.run(xtalk_deck(header), wd,
                     expect=["xa_max", "xa_min", "xb_max", "xb_min", "agg_far_max"],
                     outputs=["xtalk.dat"], name="xtalk")
    t, _ = spice.read_wrdata(wd / "xtalk.dat")
    if t[-1] < 0.99 * T_XTALK_END_S:
        raise spice.SimError(f"xtalk.dat ends at {t[-1]:g} s, before {T_XTALK_END_S:g} s")
    return meas


def run_xtalk_ac(header, wd):
    """Aggressor A to victim far end from ac, then the aggressor's step pair by inverse FFT."""
    meas = spice.run(xtalk_ac_deck(header), wd, expect=["xt_dc", "xt_db_6g4"],
                     outputs=["xtac.dat"], name="xtalk_ac")
    data = np.loadtxt(wd / "xtac.dat", ndmin=2)
    if data.shape[0] != N_AC:
        raise spice.SimError(f"xtac.dat: {data.shape[0]} rows, expected {N_AC}")
    f, h = data[:, 0], data[:, 1] + 1j * data[:, 2]
    vdd = header_param(header, "vdd")
    return channel.pulse_from_transfer(f, h, meas["xt_dc"], 1e-9, EDGE_S, XT_RISE_S, amplitude=vdd)


def xtalk_transient(wd):
    """Victim far-end waveform of copy 1 (aggressor A switching) from the xtalk deck."""
    t, cols = spice.read_wrdata(wd / "xtalk.dat")
    return t, cols[0]


def calculated(fig, summ, cfac):
    """Closed-form figures of the cross-section, named apart from the simulated ones."""
    return {
        "calc_cm_over_c": fig["cm_over_c"],
        "calc_k_l": fig["k_l"],
        "calc_z0_hf_ohm": summ["z0_lossless_ohm"] / np.sqrt(cfac),
        "calc_tof_ps": summ["tof_ps_per_mm"] * np.sqrt(cfac) * channel.LENGTH_M * 1e3,
    }


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    args = ap.parse_args(argv)
    header = header_for(args.corner)
    wd = run_dir(args.corner)
    wd.mkdir(parents=True, exist_ok=True)
    print(f"channel bench: run folder {wd}", file=sys.stderr)
    try:
        cfac = header_param(header, "cfac")
        f, s21, s21_dc, z0, ac_meas = run_ac(header, wd)
        t_tr, v_tr = run_pulse(header, wd)
        xt = run_xtalk(header, wd)
        t_xf, v_xf = run_xtalk_ac(header, wd)
    except spice.SimError as exc:
        print(f"channel bench: {exc}", file=sys.stderr)
        return 1
    k64 = int(np.argmin(np.abs(f - channel.F_LOSS_HZ)))
    if abs(f[k64] - channel.F_LOSS_HZ) > 1e3:
        print("channel bench: 6.4 GHz is not on the ac grid", file=sys.stderr)
        return 1
    loss = channel.loss_db(s21[k64])
    # the deck measures |V(b)| in dB; S21 = 2 V(b)
    if abs(loss + ac_meas["s21_db_6g4"] + 20 * np.log10(2)) > 1e-3:
        print(f"channel bench: loss {loss} disagrees with the deck's measure", file=sys.stderr)
        return 1
    delay = channel.phase_delay_s(f, s21)[k64]
    t_ff, v_ff = fft_pulse(f, s21, s21_dc)
    agree = channel.pulse_agreement(t_tr, v_tr, t_ff, v_ff, T_PULSE_END_S)
    t_xt, v_xt = xtalk_transient(wd)
    xagree = channel.pulse_agreement(t_xt, v_xt, t_xf, v_xf, T_XTALK_END_S)
    fig = channel.coupling_figures()
    summ = channel.summary()
    out = {
        "loss_db": loss,
        "z0_ohm": abs(z0[k64]),
        "delay_ps": delay * 1e12,
        "xtalk_a_mv": 1e3 * max(xt["xa_max"], -xt["xa_min"]),
        "xtalk_b_mv": 1e3 * max(xt["xb_max"], -xt["xb_min"]),
        "pulse_peak_err_pct": agree["peak_err_pct"],
        "pulse_rms_err_pct": agree["rms_err_pct"],
        "pulse_peak_mv": 1e3 * agree["peak_v"],
        "xtalk_fft_peak_err_pct": xagree["peak_err_pct"],
        "xtalk_fft_rms_err_pct": xagree["rms_err_pct"],
        "dqs_sdd21_db": ac_meas["dqs_vd_db_6g4"] + 20 * np.log10(2),
        "s21_dc_db": -channel.loss_db(s21_dc),
        "agg_far_max_mv": 1e3 * xt["agg_far_max"],
    }
    out.update(calculated(fig, summ, cfac))
    for k, v in out.items():
        print(f"{k} = {v:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
