"""Driver codes from simulation: the steady impedance of drv against the number of segments.

Until the calibration logic exists, the lane bench takes the driver's pull-up and pull-down
counts from this sweep at its own corner (design review DR3: figures come from simulation at the
same corner, never from a typed constant).

The impedance of a half is defined at pad = vdd/2 (architecture, "Driver, calibration,
receiver"):  Z_pu(n) = (vdd - vdd/2) / I_pad  with d high,  Z_pd(n) = (vdd/2) / (-I_pad)  with d low,
where n segments have their enable high (thermometer: segment k on when k < n) and I_pad is the
current the driver pushes into an ideal source holding the pad at vdd/2. All 65 counts are one
short transient staircase of the enables (see impedance_deck).
"""
import os
import pathlib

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
Vd d 0 {d_level}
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
    """Z_pu and Z_pd (ohm) for counts 0..64 at the corner, from two count staircases."""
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


def codes_for_50ohm(corner_name, workdir):
    """(n_pu, n_pd): segment counts nearest 50 ohm at the corner, from the impedance sweep."""
    _, zpu, zpd = impedance_table(corner_name, workdir)
    return nearest_count(zpu), nearest_count(zpd)
