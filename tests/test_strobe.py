"""Strobe path: thermometer codes, the generated parents, and one short simulation at tt.

The full figures (every code, every corner) come from benches/blocks/dly.py; these tests are the
quick checks that run with make test.
"""
import pathlib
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
        ports = sub[2:]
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
        # 8 steps of about 1.3 to 1.5 ps at tt: between 4 and 24 ps
        assert 4.0 < d[1] - d[0] < 24.0, key
