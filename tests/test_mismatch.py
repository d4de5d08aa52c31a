# ---------------------------------------------------------------------------------------------
# test_mismatch.py    Draws on a netlist copy, and their effect
# ---------------------------------------------------------------------------------------------
import numpy as np
import pytest

from ambl import corners, mismatch, spice

DEV = "asej={4*afin} adej={4*afin} psej={4*pfin} pdej={4*pfin}"

NESTED = f"""* nested cells
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=2 ; reason
.ends inv
.subckt pair a y vdd vss
X1 a m vdd vss inv
X2 m y vdd
+ vss inv
.ends pair
.subckt passive a b
R1 a b 1k
.ends passive
Xa in o1 vdd 0 pair
Xb o1 o2 vdd 0 pair
Xr o2 0 passive
N0 o2 in 0 0 nmos_lvt nfin=1
.end
"""


# ---------------------------------------------------------------------------------------------
# draws by instance path

def test_one_distinct_draw_per_instance_path():
    out = mismatch.apply(NESTED, 7)
    d = mismatch.draws_of(out)
    paths = {f"{a}.{b}.{n}" for a in ("xa", "xb") for b in ("x1", "x2") for n in ("np", "nn")}
    assert set(d) == paths | {"n0"}
    assert len(set(d.values())) == len(d)
    for p, v in d.items():
        assert v == pytest.approx(mismatch.SIGMA_V * mismatch.draw(7, p), rel=1e-6)
    # four copies of inv and two of pair; the passive keeps its one definition
    assert out.lower().count(".subckt inv_mm") == 4
    assert out.lower().count(".subckt pair_mm") == 2
    assert "passive_mm" not in out and "Xr o2 0 passive" in out


def test_same_seed_same_text_other_seed_other_values():
    a = mismatch.apply(NESTED, 11)
    assert mismatch.apply(NESTED, 11) == a
    da, db = mismatch.draws_of(a), mismatch.draws_of(mismatch.apply(NESTED, 12))
    assert set(da) == set(db)
    assert all(da[p] != db[p] for p in da)


def test_a_block_added_elsewhere_keeps_every_draw():
    more = NESTED.replace(".end\n", "Xc o2 o3 vdd 0 pair\n.end\n")
    da = mismatch.draws_of(mismatch.apply(NESTED, 5))
    db = mismatch.draws_of(mismatch.apply(more, 5))
    assert all(db[p] == da[p] for p in da) and len(db) == len(da) + 4


def test_sigma_over_thousands_of_devices():
    cell = ".subckt cell a y vdd vss\n" + "\n".join(
        f"N{k} y a vss vss nmos_lvt nfin=1" for k in range(8)) + "\n.ends cell\n"
    text = "* many\n" + cell + "\n".join(f"X{k} a y vdd 0 cell" for k in range(500)) + "\n.end\n"
    v = np.array(list(mismatch.draws_of(mismatch.apply(text, 3)).values()))
    assert len(v) == 4000
    assert abs(v.std() / 0.010 - 1) < 0.05
    assert abs(v.mean()) < 3 * 0.010 / np.sqrt(len(v))


def test_kit_cells_take_a_draw_each():
    text = "* kit\nX1 0 vdd a b INVx1_ASAP7_75t_L\nX2 0 vdd b c INVx1_ASAP7_75t_L\n.end\n"
    full = spice.kit_c_only(spice.kit_cells_for(text) + text)
    d = mismatch.draws_of(mismatch.apply(full, 1))
    assert len(d) >= 4 and all(v is not None for v in d.values())
    assert {p.split(".")[0] for p in d} == {"x1", "x2"}


def test_multiplier_of_one_and_parameters_pass():
    text = """* mult 1
.subckt seg a vss mult=1 cw=1f
Nn a a vss vss nmos_lvt nfin=1 m={mult}
C1 a vss {cw} m={mult}
.ends seg
X1 a 0 seg mult=1 cw=2f
X2 a 0 seg
.end
"""
    out = mismatch.apply(text, 2)
    assert len(mismatch.draws_of(out)) == 2
    assert "mult=1 cw=2f" in out


def test_inline_follows_relative_includes_and_keeps_model_cards(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "cell.sp").write_text(".subckt cell a vss\nN1 a a vss vss nmos_lvt nfin=1\n.ends cell\n")
    (tmp_path / "top.sp").write_text(".include sub/cell.sp\n")
    deck = f"* inc\n.include {tmp_path}/top.sp\n.include /nowhere/7nm_TT.pm\nX1 a 0 cell\n.end\n"
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(deck, 1)
    full = mismatch.inline(deck)
    assert ".include /nowhere/7nm_TT.pm" in full and ".subckt cell" in full
    assert list(mismatch.draws_of(mismatch.apply(full, 1))) == ["x1.n1"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.inline("* gone\n.include /nowhere/cells.sp\n")


# ---------------------------------------------------------------------------------------------
# refused netlists

@pytest.mark.parametrize("text", [
    "* x\n.subckt s a vss mult=1\nN1 a a vss vss nmos_lvt nfin=1 m={mult}\n.ends\nX1 a 0 s mult=2\n.end\n",
    "* x\n.subckt s a vss mult=3\nN1 a a vss vss nmos_lvt nfin=1 m={mult}\n.ends\nX1 a 0 s\n.end\n",
    "* x\n.param k=4\n.subckt s a vss mult=1\nN1 a a vss vss nmos_lvt nfin=1\n.ends\nX1 a 0 s mult={k}\n.end\n",
    "* x\n.subckt s a vss\nN1 a a vss vss nmos_lvt nfin=1\n.ends\nX1 a 0 s m=2\n.end\n",
    "* x\nN1 a a 0 0 nmos_lvt nfin=1 m=2\n.end\n",
    "* x\n.subckt s a vss mult=1\nN1 a a vss vss nmos_lvt nfin=1 m={mult}\n.ends\nX1 a 0 s mult={n}\n.end\n",
], ids=["call", "default", "param", "x_m", "n_m", "unknown_value"])
def test_a_collapsed_instance_is_refused(text):
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(text, 1)


@pytest.mark.parametrize("text", [
    "",
    "* x\n.subckt s a\nN1 a a 0 0 nmos_lvt nfin=1\n.end\n",
    "* x\n.ends s\n.end\n",
    "* x\nX1 a b nowhere\n.end\n",
    "* x\n.subckt s a b\nN1 a b 0 0 nmos_lvt nfin=1\n.ends\nX1 a s\n.end\n",
    "* x\n+ a b\n.end\n",
    "* x\nN1 a b 0 0 nmos_lvt nfin={2\n.end\n",
    "* x\nM1 a b 0 0 nmos_lvt w=1u\n.end\n",
    "* x\nN1 a b 0 0 nmos_lvt nfin=1 delvtrand=0.01\n.end\n",
    "* x\n.subckt s a\nX1 a s\n.ends\nX1 a s\n.end\n",
    "* x\n.control\nrun\n.end\n",
], ids=["empty", "no_ends", "lone_ends", "unknown", "ports", "continuation", "brace",
        "m_card", "twice", "recursive", "control"])
def test_a_garbled_netlist_is_refused(text):
    with pytest.raises(mismatch.MismatchError):
        mismatch.apply(text, 1)


# ---------------------------------------------------------------------------------------------
# one operating point: the current follows the draw

OP = f"""* delvtrand on one device a cell
{{header}}
.subckt leg d g vss rs=1
Nn d g s vss nmos_lvt nfin=4 {DEV}
Rs s vss {{rs}}
.ends leg
Vg g 0 0.35
Va da 0 0.35
Vb db 0 0.35
Xa da g 0 leg rs=1
Xb db g 0 leg rs=1
.control
op
let ia = -i(va)
let ib = -i(vb)
print ia ib
.endc
.end
"""


def operating_currents(text, workdir):
    m = spice.run(text, workdir, expect=["ia", "ib"], name="op")
    return m["ia"], m["ib"]


def test_drain_current_moves_with_its_draw(tmp_path):
    text = OP.replace("{header}", corners.header("tt"))
    seed = next(s for s in range(1, 200)
                if mismatch.draw(s, "xa.nn") > 0.8 and mismatch.draw(s, "xb.nn") < -0.8)
    ia0, ib0 = operating_currents(text, tmp_path / "nominal")
    assert ia0 == pytest.approx(ib0, rel=1e-9)
    mm = mismatch.apply(text, seed)
    d = mismatch.draws_of(mm)
    ia, ib = operating_currents(mm, tmp_path / "seed")
    # near vgs 0.35 V one volt of threshold is worth about 12 in ln(id) (23.2 uA at 0,
    # 29.5 uA at +20 mV on this device); a positive draw lowers the threshold
    for i, i0, v in ((ia, ia0, d["xa.nn"]), (ib, ib0, d["xb.nn"])):
        slope = np.log(i / i0) / v
        assert 8 < slope < 16
    assert ia > ia0 > ib
    # a copy with no spread is the netlist it was made from
    ia1, ib1 = operating_currents(mismatch.apply(text, seed, sigma=0.0), tmp_path / "zero")
    assert ia1 == pytest.approx(ia0, rel=1e-9) and ib1 == pytest.approx(ib0, rel=1e-9)
