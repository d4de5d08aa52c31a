# ---------------------------------------------------------------------------------------------
# test_corners.py    Corners read from the locked limits file
# ---------------------------------------------------------------------------------------------
import tomllib

import pytest

from ambl import corners

LOCKED = ("tt", "ss", "ss_cold", "ff", "ff_hot")


def test_corners_are_the_locked_ones_in_order():
    with open(corners.LIMITS, "rb") as f:
        limits = tomllib.load(f)
    got = corners.corners()
    assert tuple(got) == LOCKED
    assert tuple(c["name"] for c in limits["corner"]) == LOCKED
    assert got["ss"] == {"process": "ss", "vdd": 0.665, "temp": 105.0,
                         "params": {"rfac": 1.15, "cfac": 1.15, "wlf": 1.0}}


def test_header_carries_the_corner():
    text = corners.header("ss_cold")
    assert "7nm_SS.pm" in text
    assert ".temp 0\n" in text and ".param vdd=0.665\n" in text
    assert ".param rfac=1.15\n" in text and ".param cfac=1.15\n" in text
    assert "junction.sp" in text
    assert ".param wlf=2\n" in corners.header("ff", wlf=2)


def test_unknown_name_fails_and_lists_the_corners():
    with pytest.raises(ValueError, match="unknown corner 'nokit'.*tt, ss, ss_cold, ff, ff_hot"):
        corners.corner("nokit")
    with pytest.raises(ValueError, match="unknown corner"):
        corners.header("ss_hot")
