"""Corners of the slice, read from the locked limits file (signoff/ambl.limits.toml).

There is no second copy of the corners: every script asks this module. A corner is the
kit's process model card, a supply voltage, a temperature and the passive spread
(rfac scales every ideal resistor, cfac every ideal capacitor and wire load, wlf the
wire loads alone).

The crossed corners of benches/crossed.toml (slow process at the high supply, fast at the low,
passives against their transistors) are known to corner() and header() by name for the runs of
benches/crossed.py; corners() lists the locked corners alone.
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
# Crossings of process, supply, temperature and passive spread that the locked corners do not
# pair. They are known by name to corner() and header() for runs outside CI; corners() never
# lists them.
CROSSED = ROOT / "benches" / "crossed.toml"
CORNER_KEYS = ("name", "process", "vdd", "temp", "params")
PARAM_KEYS = ("rfac", "cfac", "wlf")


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


def crossed(path=None):
    """The crossed corners of a project file, in its order: name -> dict as corners() gives.

    Every entry must give every key and every param; a name of a locked corner, a repeated
    name or a process without a model card is an error.
    """
    path = path or CROSSED
    with open(path, "rb") as f:
        data = tomllib.load(f)
    locked = corners()
    out = {}
    for c in data.get("corner", []):
        missing = [k for k in CORNER_KEYS if k not in c]
        missing += [f"params.{k}" for k in PARAM_KEYS if k not in c.get("params", {})]
        if missing:
            raise ValueError(f"{path}: crossed corner {c.get('name', '?')} lacks {', '.join(missing)}")
        name = c["name"]
        if name in locked or name in out:
            raise ValueError(f"{path}: crossed corner name '{name}' is taken")
        if c["process"] not in MODEL_CARD:
            raise ValueError(f"{path}: crossed corner {name} has process '{c['process']}', "
                             f"not one of {', '.join(MODEL_CARD)}")
        out[name] = {
            "process": c["process"],
            "vdd": float(c["vdd"]),
            "temp": float(c["temp"]),
            "params": {k: float(v) for k, v in c["params"].items()},
        }
    if not out:
        raise ValueError(f"{path}: no crossed corner")
    return out


def corner(name):
    """One corner by name; an unknown name is an error that lists the known ones.

    A locked corner never reads the crossed file, so the locked runs do not depend on it.
    """
    all_c = corners()
    if name in all_c:
        return all_c[name]
    if CROSSED.exists():
        extra = crossed()
        if name in extra:
            return extra[name]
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
