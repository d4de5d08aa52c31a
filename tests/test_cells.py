"""Every leaf listed in signoff/ambl.toml holds transistors, and every net of it a wire load.

signoff's kind models does not check either (a leaf with no transistor is a defect here).
"""
import pytest

from ambl import spice
from tests import cellcheck

CELLS = spice.cell_files()


def test_cells_are_listed():
    assert len(CELLS) >= 13


@pytest.mark.parametrize("name", sorted(CELLS))
def test_leaf_holds_transistors(name):
    ports, body = cellcheck.subckt(CELLS[name].read_text(), name)
    assert ports[-2:] == ["vdd", "vss"], f"{name}: the port list must end 'vdd vss'"
    assert cellcheck.transistors(body) > 0, f"{name}: no transistor in the leaf"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_every_net_has_a_wire_load(name):
    ports, body = cellcheck.subckt(CELLS[name].read_text(), name)
    missing = sorted(cellcheck.nets(ports, body) - cellcheck.wire_loaded(body))
    assert not missing, f"{name}: nets without a wire load: {missing}"


def test_checker_finds_a_missing_wire_load():
    text = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 ; pull-up
Nn y a vss vss nmos_lvt nfin=2 ; pull-down
Cw_y y vss {0.15f*cfac*wlf}
.ends"""
    ports, body = cellcheck.subckt(text, "inv")
    assert cellcheck.transistors(body) == 2
    assert cellcheck.nets(ports, body) - cellcheck.wire_loaded(body) == {"a"}


def test_checker_reads_a_wire_load_parameter():
    text = """.subckt buf a y vdd vss
.param cw={0.15f*cfac*wlf}
Np y a vdd vdd pmos_lvt nfin=2 ; pull-up
Nn y a vss vss nmos_lvt nfin=2 ; pull-down
Cw_a a vss {cw}
Cw_y y vss {cw}
.ends"""
    ports, body = cellcheck.subckt(text, "buf")
    assert cellcheck.nets(ports, body) == cellcheck.wire_loaded(body) == {"a", "y"}
