# -----------------------------------------------------------------------------------------------
# test_junction.py    Junction geometry a fin against the kit's extracted inverters
# -----------------------------------------------------------------------------------------------
import pathlib
import re

import pytest

from ambl import spice, txclk

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "spice" / "cells"
JUNCTION = ROOT / "spice" / "junction.sp"
KIT_INVERTERS = [f"INVx{k}_ASAP7_75t_L" for k in (1, 2, 3, 4, 5, 6, 8, 11, 13)]
PROBE_FINS = 10
WIRE_LOAD_F = 0.15e-15          # the cells' wire load a net at tt (cfac = wlf = 1)
DEVICE = re.compile(r"^N\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_lvt)\b(.*)$", re.I)


# ---------------------------------------------------------------- static check of the cells
def junction_params():
    """afin and pfin as spice/junction.sp states them."""
    text = JUNCTION.read_text()
    out = {}
    for name in ("afin", "pfin"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.M)
        assert m, f"{JUNCTION} does not state {name}"
        out[name] = float(m.group(1))
    return out


def geometry_errors(text, source="deck"):
    """Every N line whose asej, adej, psej or pdej is missing or not nfin times afin or pfin."""
    errors = []
    for number, line in enumerate(text.splitlines(), start=1):
        code = line.split(";", 1)[0].strip()
        m = DEVICE.match(code)
        if not m:
            if code[:1] in ("N", "n"):
                errors.append(f"{source}:{number}: not a device line of nmos_lvt or pmos_lvt")
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", m.group(6)))
        params = {k.lower(): v for k, v in params.items()}
        where = f"{source}:{number}"
        if "nfin" not in params:
            errors.append(f"{where}: no nfin")
            continue
        nfin = params["nfin"]
        for key, unit in (("asej", "afin"), ("adej", "afin"), ("psej", "pfin"), ("pdej", "pfin")):
            want = f"{{{nfin}*{unit}}}"
            got = params.get(key)
            if got is None:
                errors.append(f"{where}: no {key}")
            elif got.replace(" ", "") != want:
                errors.append(f"{where}: {key}={got}, expected {want}")
    return errors


def test_every_cell_device_has_geometry():
    files = sorted(CELLS.glob("*.sp"))
    assert files, f"no cells in {CELLS}"
    count = 0
    for path in files:
        text = path.read_text()
        count += sum(1 for line in text.splitlines() if DEVICE.match(line.split(";", 1)[0].strip()))
        assert geometry_errors(text, path.name) == []
    assert count > 100


def test_geometry_check_catches_bad_lines(tmp_path):
    good = "Nn1 y a vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}\n"
    bad = [
        "Nn2 y a vss vss nmos_lvt nfin=4\n",
        "Nn3 y a vss vss nmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin}\n",
        "Np4 y a vdd vdd pmos_lvt nfin=4 asej={2*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}\n",
        "Np5 y a vdd vdd pmos_lvt nfin=4 asej={4*afin} adej={4*afin} psej={4*afin} pdej={4*pfin}\n",
        "Nn6 y a vss vss nmos_slvt nfin=4 asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}\n",
    ]
    planted = tmp_path / "planted.sp"
    planted.write_text(good + "".join(bad))
    errors = geometry_errors(planted.read_text(), planted.name)
    assert sorted({int(e.split(":")[1]) for e in errors}) == [2, 3, 4, 5, 6]
    assert len(errors) == 8
    assert geometry_errors(good) == []


def test_junction_figures_stated_once():
    params = junction_params()
    assert params["afin"] == pytest.approx(8.1e-16, rel=1e-9)
    assert params["pfin"] == pytest.approx(27e-9, rel=1e-9)
    for path in CELLS.glob("*.sp"):
        assert not re.search(r"^\.param\s+(afin|pfin)\b", path.read_text(), re.M | re.I), path


# ---------------------------------------------------------------- ac run against the kit
def kit_cells(workdir):
    """The kit inverters' capacitance-only views: name -> (lines, drain fins on y)."""
    include = txclk.kit_include(workdir, cells=KIT_INVERTERS)
    text = pathlib.Path(include.split(None, 1)[1]).read_text()
    cells, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            cells[name] = ([line], 0)
            continue
        if name is None:
            continue
        lines, fins = cells[name]
        lines.append(line)
        m = DEVICE.match(line)
        if m and "y" in (m.group(1).lower(), m.group(3).lower()):
            fins += int(re.search(r"nfin=(\d+)", line).group(1))
        cells[name] = (lines, fins)
        if line.startswith(".ends"):
            name = None
    return cells


def view(lines, suffix, keep):
    """A copy of one kit cell renamed with suffix: 'caps' keeps its capacitors alone, 'own'
    keeps its devices with the junction geometry and one cell wire load on y."""
    out = []
    for line in lines:
        if line.startswith(".subckt"):
            words = line.split()
            out.append(" ".join([words[0], words[1] + suffix] + words[2:]))
        elif line.startswith("N"):
            if keep == "own":
                n = int(re.search(r"nfin=(\d+)", line).group(1))
                out.append(f"{line} asej={{{n}*afin}} adej={{{n}*afin}} psej={{{n}*pfin}} "
                           f"pdej={{{n}*pfin}}")
        elif line.startswith("C"):
            if keep == "caps":
                out.append(line)
        else:
            out.append(line)
    if keep == "own":
        out.insert(-1, f"Cw y vss {WIRE_LOAD_F:g}")
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def capacitances(tmp_path_factory):
    """One ac run at tt, 1 GHz, every node under test at vdd/2 with 1 V of ac; figures in fF."""
    work = tmp_path_factory.mktemp("junction")
    cells = kit_cells(work)
    deck = "* drain capacitance a fin against the kit's inverters, corner tt\n"
    deck += spice.header_text("tt") + txclk.kit_include(work, cells=KIT_INVERTERS) + "\n"
    deck += "Vdd vdd 0 {vdd}\n"
    probes = []
    for k, name in enumerate(KIT_INVERTERS):
        lines, _ = cells[name]
        deck += view(lines, "_caps", "caps") + view(lines, "_own", "own")
        for kind, sub in (("full", name), ("caps", name + "_caps"), ("own", name + "_own")):
            node = f"y_{kind}_{k}"
            deck += f"X{kind}{k} 0 vdd 0 {node} {sub}\nV{kind}{k} {node} 0 dc {{vdd/2}} ac 1\n"
            probes.append((f"c_{kind}_{k}", f"V{kind}{k}"))
    geometry = (f"nfin={PROBE_FINS} asej={{{PROBE_FINS}*afin}} adej={{{PROBE_FINS}*afin}} "
                f"psej={{{PROBE_FINS}*pfin}} pdej={{{PROBE_FINS}*pfin}}")
    deck += f"Vdn dn 0 dc {{vdd/2}} ac 1\nNoffn dn 0 0 0 nmos_lvt {geometry}\n"
    deck += f"Vdp dp 0 dc {{vdd/2}} ac 1\nNoffp dp vdd vdd vdd pmos_lvt {geometry}\n"
    probes += [("c_nmos", "Vdn"), ("c_pmos", "Vdp")]
    deck += ".control\nac lin 1 1e9 1e9\n"
    for name, src in probes:
        deck += f"let {name} = imag(-i({src}))/(2*pi*1e9)\nprint {name}\n"
    deck += ".endc\n.end\n"
    m = spice.run(deck, work / "ac", expect=[p for p, _ in probes], name="junction")
    femto = {k: v * 1e15 for k, v in m.items()}
    out = {"nmos": femto["c_nmos"] / PROBE_FINS, "pmos": femto["c_pmos"] / PROBE_FINS}
    for k, name in enumerate(KIT_INVERTERS):
        fins = cells[name][1]
        assert fins > 0, f"{name}: no drain fins on y"
        out[name] = {kind: femto[f"c_{kind}_{k}"] for kind in ("full", "caps", "own")}
        out[name]["fins"] = fins
    return out


def test_kit_inverters_found(capacitances):
    fins = [capacitances[n]["fins"] for n in KIT_INVERTERS]
    assert fins[0] == 6 and fins[-1] == 78


@pytest.mark.parametrize("dev", ["nmos", "pmos"])
def test_drain_fin_inside_kit_extraction(capacitances, dev):
    """An off device's drain capacitance a fin lies inside the extracted capacitance a drain fin
    of the kit's inverters (their capacitors alone on y, devices removed)."""
    extracted = [capacitances[n]["caps"] / capacitances[n]["fins"] for n in KIT_INVERTERS]
    low, high = min(extracted), max(extracted)
    assert 0.010 < low < high < 0.060
    assert low <= capacitances[dev] <= high


def test_inverter_written_as_cells_matches_kit(capacitances):
    """The kit's inverters rewritten as the cells write devices (junction geometry, one wire load)
    carry the kit's own output capacitance within 10 % from 30 drain fins up and within 35 % below,
    where the one wire load weighs most."""
    for name in KIT_INVERTERS:
        c = capacitances[name]
        rel = 0.10 if c["fins"] >= 30 else 0.35
        assert c["own"] == pytest.approx(c["full"], rel=rel, abs=0), name
