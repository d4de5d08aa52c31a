"""Corners of the slice, read from the locked limits file (signoff/ambl.limits.toml).

There is no second copy of the corners: every script asks this module. A corner is the
kit's process model card, a supply voltage, a temperature and the passive spread
(rfac scales every ideal resistor, cfac every ideal capacitor and wire load, wlf the
wire loads alone).
"""
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ambl.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_CARD = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
JUNCTION = ROOT / "spice" / "junction.sp"


def corners():
    """All locked corners, in the order of the limits file: name -> dict."""
    with open(LIMITS, "rb") as f:
        data = tomllib.load(f)
    out = {}
    for c in data["corner"]:
        out[c["name"]] = {
            "process": c["process"],
            "vdd": float(c["vdd"]),
            "temp": float(c["temp"]),
            "params": {k: float(v) for k, v in c.get("params", {}).items()},
        }
    return out


def corner(name):
    """One corner by name; an unknown name is an error that lists the known ones."""
    all_c = corners()
    if name in all_c:
        return all_c[name]
    raise ValueError(f"unknown corner '{name}': the corners are {', '.join(all_c)}")


def header(name, wlf=None):
    """ngspice lines for a corner, as signoff writes its $SIGNOFF_HEADER."""
    c = corner(name)
    params = dict(c["params"])
    if wlf is not None:
        params["wlf"] = float(wlf)
    card = PDK_ROOT / "asap7" / "models" / "ngspice" / MODEL_CARD[c["process"]]
    lines = [f"* corner {name}", f".include {card}", f".temp {c['temp']:g}",
             f".param vdd={c['vdd']:g}"]
    lines += [f".param {k}={v:g}" for k, v in params.items()]
    lines += [junction_include()]
    return "\n".join(lines) + "\n"


def junction_include():
    """The line that gives every hand-written device its junction geometry a fin."""
    return f".include {JUNCTION}"
