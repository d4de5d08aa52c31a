"""Driver codes from simulation: the steady impedance of drv against the number of segments.

Until the calibration logic exists, the lane bench takes the driver's pull-up and pull-down
counts from this sweep at its own corner (design review DR3: figures come from simulation at the
same corner, never from a typed constant).

The impedance of a half is defined at pad = vdd/2 (architecture, "Driver, calibration,
receiver"):  Z_pu(n) = (vdd - vdd/2) / I_pad  with d high,  Z_pd(n) = (vdd/2) / (-I_pad)  with d low,
where n segments have their enable high (thermometer: segment k on when k < n) and I_pad is the
current the driver pushes into an ideal source holding the pad at vdd/2. Every count follows from
one enabled and one disabled segment (unit_table); the staircase of the whole driver over all 65
counts (impedance_table) is kept as its cross-check.
"""
import argparse
import os
import pathlib
import resource
import sys
import tempfile

import numpy as np

from . import corners, spice

ROOT = corners.ROOT
NSEG = 64
CELLS = ("drv_seg", "predrv", "boost_dly")
PARENT = ROOT / "spice" / "parents" / "drv.sp"


def netlist_lines():
    """The .include lines of the driver: the leaf cells ($SIGNOFF_NETLIST under signoff) and drv."""
    env = os.environ.get("SIGNOFF_NETLIST")
    if env:
        lines = [f".include {env}"]
    else:
        lines = [f".include {ROOT / 'spice' / 'cells' / (c + '.sp')}" for c in CELLS]
    lines.append(f".include {PARENT}")
    return "\n".join(lines) + "\n"


# The supply node of decks that instance drv. It must not be named like a parameter: with 100 or
# more ports on an instance, ngspice 45 replaces a node name equal to a .param name (vdd) by the
# parameter's braces, which leaves the driver's supply floating (design note of drv).
SUPPLY = "vdd_tx"

# Gear integration in every transient of the driver: with the default trapezoidal rule the held
# pad current rang by 1.5 % from step to step at a steady level (design note of drv).
OPTIONS = ".options method=gear\n"


# Bench data feed: the source has 15 ps edges and 50 ohm and drives the driver's d through two
# inverters, the second as ser8's output inverter (ser_mux2: 4 fins), so d sees its real driver.
# Static levels (enables, bdly, bst) stay ideal DC sources: they do not move in mission mode.
# The chain has its own supply, so a figure read from vdd_tx is the driver's alone.
FEED_OHM = 50.0
FEED_FINS = (2, 4)


def data_feed(wave, node="d"):
    """Lines of the data source (a level or a pwl) through FEED_OHM and the buffer chain into node."""
    lines = [f"Vfeed vdd_feed 0 {{vdd}}", f"Vd {node}_src 0 {wave}",
             f"Rd_src {node}_src {node}_f0 {FEED_OHM:g}"]
    last = len(FEED_FINS) - 1
    for k, n in enumerate(FEED_FINS):
        a = f"{node}_f{k}"
        y = node if k == last else f"{node}_f{k + 1}"
        geometry = f"asej={{{n}*afin}} adej={{{n}*afin}} psej={{{n}*pfin}} pdej={{{n}*pfin}}"
        lines += [f"Nfeed{k}p {y} {a} vdd_feed vdd_feed pmos_lvt nfin={n} {geometry}",
                  f"Nfeed{k}n {y} {a} 0 0 nmos_lvt nfin={n} {geometry}",
                  f"Cw_feed{k} {y} 0 {{0.15f*cfac*wlf}}"]
    return "\n".join(lines) + "\n"


def drv_instance(d="d", pu="pu_en_{k}", pd="pd_en_{k}", bst="bst_en_{k}",
                 bdly=("bdly_0", "bdly_1"), pad="pad", name="Xdrv"):
    """One drv instance line; the enable node patterns take {k}."""
    ports = [d] + [pu.format(k=k) for k in range(NSEG)] + [pd.format(k=k) for k in range(NSEG)]
    ports += [bst.format(k=k) for k in range(NSEG)] + list(bdly) + [pad, SUPPLY, "0"]
    return f"{name} " + " ".join(ports) + " drv\n"


def count_enables(pattern, count):
    """Sources for a thermometer of pattern.format(k=k) at a fixed count (k < count is high)."""
    out = []
    for k in range(NSEG):
        n = pattern.format(k=k)
        out.append(f"V{n} {n} 0 " + ("{vdd}" if k < count else "0"))
    return "\n".join(out) + "\n"


# The count staircase: count 0 for T0_PS (the start from zero supply state settles), then count
# c for HOLD_PS each; segment k turns on at the start of count k + 1, with an EDGE_PS ramp.
T0_PS, HOLD_PS, EDGE_PS = 60.0, 40.0, 5.0


def staircase_enables(pattern):
    """PWL sources: segment k's enable rises at T0 + k * HOLD (count k + 1 from then on)."""
    out = []
    for k in range(NSEG):
        n = pattern.format(k=k)
        t = T0_PS + k * HOLD_PS
        out.append(f"V{n} {n} 0 pwl(0 0 {t:g}p 0 {t + EDGE_PS:g}p {{vdd}})")
    return "\n".join(out) + "\n"


def sample_time_ps(count):
    """The instant at which count's steady current is read: the end of its hold."""
    return T0_PS - 2 if count == 0 else T0_PS + count * HOLD_PS - 2


def impedance_deck(corner_name, half, bst=0, bdly=(0, 0)):
    """Deck of the count staircase 0..64 for the pull-up (half='pu') or pull-down ('pd').

    A transient from the zero state (uic) stands in for a dc sweep: ASAP7's operating point of
    the whole driver takes about 1700 Newton iterations of gmin stepping (30 s) and a dc sweep
    of the count fails at its second point; each count is held until the pad current is steady.
    """
    d_level = "{vdd}" if half == "pu" else "0"
    b0, b1 = ("{vdd}" if s else "0" for s in bdly)
    t_end = T0_PS + NSEG * HOLD_PS
    deck = f"* drv steady impedance against the segment count, {half}, bst={bst}, corner {corner_name}\n"
    deck += spice.header_text(corner_name) + netlist_lines()
    deck += f"""Vdd {SUPPLY} 0 {{vdd}}
{data_feed(d_level).rstrip()}
Vb0 bdly_0 0 {b0}
Vb1 bdly_1 0 {b1}
Vpad pad 0 {{vdd/2}}
"""
    deck += staircase_enables("pu_en_{k}") + staircase_enables("pd_en_{k}")
    deck += count_enables("bst_en_{k}", bst)
    deck += drv_instance() + OPTIONS
    deck += f".tran 1p {t_end:g}p 0 2p uic\n"
    deck += "".join(f".meas tran ipad_{c} find i(Vpad) at={sample_time_ps(c):g}p\n"
                    for c in range(NSEG + 1))
    deck += ".end\n"
    return deck


def impedance_table(corner_name, workdir, bst=0, bdly=(0, 0)):
    """Z_pu and Z_pd (ohm) for counts 0..64 from two staircases of the whole driver.

    It is the cross-check of unit_table (python3 -m ambl.drvcodes --corner C --check 43), about
    150 times costlier, and the lane does not use it.
    """
    vdd = corners.corner(corner_name)["vdd"]
    names = [f"ipad_{c}" for c in range(NSEG + 1)]
    z = {}
    for half in ("pu", "pd"):
        wd = pathlib.Path(workdir) / f"z_{half}_b{bst}"
        m = spice.run(impedance_deck(corner_name, half, bst, bdly), wd, expect=names,
                      name="zsweep")
        ipad = np.array([m[n] for n in names])
        ipad = ipad if half == "pu" else -ipad
        with np.errstate(divide="ignore"):
            z[half] = np.where(ipad > 0, (vdd / 2) / np.where(ipad > 0, ipad, 1.0), np.inf)
    return np.arange(NSEG + 1), z["pu"], z["pd"]


def nearest_count(z, target=50.0):
    """The count whose impedance is nearest target (ohm)."""
    return int(np.argmin(np.abs(np.asarray(z) - target)))


# ---------------------------------------------------------------------------------------------
# one enabled and one disabled segment
# ---------------------------------------------------------------------------------------------

# With the pad held by an ideal source the segments share no changing node, so their currents
# add. Segment 0 is simulated alone and the other 63 as one group of the collapsed driver, and
# segment 0's enables step once: 64 disabled segments, then 1 enabled and 63 disabled.
UNIT_T0_PS, UNIT_HOLD_PS = 200.0, 200.0


def unit_deck(corner_name, half, drv_path, bdly=(0, 0)):
    """Deck of the collapsed driver at count 1 whose segment 0 is enabled at UNIT_T0_PS."""
    d_level = "{vdd}" if half == "pu" else "0"
    b0, b1 = ("{vdd}" if s else "0" for s in bdly)
    t_on = UNIT_T0_PS
    t_end = UNIT_T0_PS + UNIT_HOLD_PS
    env = os.environ.get("SIGNOFF_NETLIST")
    cells = [f".include {env}"] if env else [
        f".include {ROOT / 'spice' / 'cells' / (c + '.sp')}" for c in CELLS]
    deck = f"* drv one segment enabled, {half}, no boost, corner {corner_name}\n"
    deck += spice.header_text(corner_name) + "\n".join(cells) + f"\n.include {drv_path}\n"
    deck += f"""Vdd {SUPPLY} 0 {{vdd}}
{data_feed(d_level).rstrip()}
Vb0 bdly_0 0 {b0}
Vb1 bdly_1 0 {b1}
Vpad pad 0 {{vdd/2}}
"""
    step = f"pwl(0 0 {t_on:g}p 0 {t_on + EDGE_PS:g}p {{vdd}})"
    for pattern in ("pu_en_{k}", "pd_en_{k}"):
        deck += f"V{pattern.format(k=0)} {pattern.format(k=0)} 0 {step}\n"
        deck += "".join(f"V{pattern.format(k=k)} {pattern.format(k=k)} 0 0\n"
                        for k in range(1, NSEG))
    deck += count_enables("bst_en_{k}", 0)
    deck += drv_instance() + OPTIONS
    deck += f".tran 1p {t_end:g}p 0 2p uic\n"
    deck += f".meas tran ipad_off find i(Vpad) at={t_on - 2:g}p\n"
    deck += f".meas tran ipad_one find i(Vpad) at={t_end - 2:g}p\n"
    deck += ".end\n"
    return deck


def segment_conductances(i_off, i_one, v_half):
    """(G_on, G_off) of one segment (S) from the pad currents of 64 off and of 1 on + 63 off.

    G_off is the disabled segment's leakage into the held pad and can be negative: with d high
    the disabled pull-down can leak more than the disabled pull-up.
    """
    g_off = i_off / (NSEG * v_half)
    g_on = i_one / v_half - (NSEG - 1) * g_off
    if not (np.isfinite(g_on) and np.isfinite(g_off)) or g_on <= 0 or abs(g_off) >= g_on:
        raise spice.SimError(f"segment currents {i_off:.4g} A (all off) and {i_one:.4g} A "
                             f"(one on) give no on and off conductance")
    return g_on, g_off


def impedance_from_units(g_on, g_off):
    """Z(n) = 1 / (n G_on + (64 - n) G_off) for n = 0..64 (ohm, inf where no current flows)."""
    n = np.arange(NSEG + 1)
    g = n * g_on + (NSEG - n) * g_off
    with np.errstate(divide="ignore"):
        return np.where(g > 0, 1.0 / np.where(g > 0, g, 1.0), np.inf)


def unit_table(corner_name, workdir, bdly=(0, 0)):
    """Z_pu and Z_pd (ohm) for counts 0..64 without boost, from one segment on and one off."""
    from . import drvgroups
    vdd = corners.corner(corner_name)["vdd"]
    workdir = pathlib.Path(workdir)
    z = {}
    for half in ("pu", "pd"):
        wd = workdir / f"unit_{half}"
        drv_path = drvgroups.write_collapsed(wd / "drv_unit.sp", 1, 1, 0)
        m = spice.run(unit_deck(corner_name, half, drv_path, bdly), wd,
                      expect=["ipad_off", "ipad_one"], name="unit")
        sign = 1.0 if half == "pu" else -1.0
        g_on, g_off = segment_conductances(sign * m["ipad_off"], sign * m["ipad_one"], vdd / 2)
        z[half] = impedance_from_units(g_on, g_off)
    return np.arange(NSEG + 1), z["pu"], z["pd"]


def codes_for_50ohm(corner_name, workdir):
    """(n_pu, n_pd): segment counts nearest 50 ohm at the corner, from one segment on and off."""
    _, zpu, zpd = unit_table(corner_name, workdir)
    return nearest_count(zpu), nearest_count(zpd)


# ---------------------------------------------------------------------------------------------
# command
# ---------------------------------------------------------------------------------------------

def child_cpu_s():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m ambl.drvcodes")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--check", type=int, default=None, metavar="N",
                    help="also run the whole-driver staircase and compare at count N")
    ap.add_argument("--workdir", default=None)
    args = ap.parse_args(argv)
    corners.corner(args.corner)
    wd = pathlib.Path(args.workdir or tempfile.mkdtemp(prefix=f"drvcodes_{args.corner}_"))

    start = child_cpu_s()
    _, zpu, zpd = unit_table(args.corner, wd)
    cpu_unit = child_cpu_s() - start
    print(f"n_pu = {nearest_count(zpu)}")
    print(f"n_pd = {nearest_count(zpd)}")
    print(f"cpu_s_unit = {cpu_unit:.1f}")
    if args.check is None:
        return 0

    n = args.check
    start = child_cpu_s()
    _, spu, spd = impedance_table(args.corner, wd)
    cpu_stair = child_cpu_s() - start
    print(f"cpu_s_staircase = {cpu_stair:.1f}")
    print(f"n_pu_staircase = {nearest_count(spu)}")
    print(f"n_pd_staircase = {nearest_count(spd)}")
    for half, unit, stair in (("pu", zpu, spu), ("pd", zpd, spd)):
        print(f"z_{half}_{n}_unit_ohm = {unit[n]:.4f}")
        print(f"z_{half}_{n}_staircase_ohm = {stair[n]:.4f}")
        print(f"z_{half}_{n}_diff_pct = {100 * (unit[n] / stair[n] - 1):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
