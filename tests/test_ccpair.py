# ==============================================================================
# tests/test_ccpair.py  Parameters and views of the common-centroid pair
# ==============================================================================

import dataclasses

import pytest

from ribstrand import kit
from ribstrand.layout.ccpair import draw_ccpair
from ribstrand.params import PairParams, ParameterError, check_pair, pair_placement
from ribstrand.schematic.ccpair import ccpair
from ribstrand.schematic.netlist import spice
from ribstrand.testcells import CORE_PAIR


def variant(**changes):
    return dataclasses.replace(CORE_PAIR, **changes)


# ------------------------------------------------------------------------------
# Placement patterns
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, rows, pattern", [
    ((1, 4), 1, ["DBBABBD"]),
    ((4, 1), 1, ["DAABAAD"]),
    ((2, 2), 1, ["DBAABD"]),
    ((2, 2), 2, ["DBAD", "DABD"]),
    ((2, 6), 2, ["DBBABD", "DBABBD"]),
])
def test_patterns_are_point_symmetric(ratio, rows, pattern):
    got = ["".join(row) for row in pair_placement(variant(ratio=ratio, rows=rows))]
    assert got == pattern
    flat = [role for row in got for role in row[1:-1]]
    assert flat == flat[::-1]


def test_two_dummies_at_each_end():
    assert pair_placement(variant(dummies=2)) == [list("DDBBABBDD")]


# ------------------------------------------------------------------------------
# Refused parameters
# ------------------------------------------------------------------------------

REFUSED = [
    (dict(ratio=(0, 4)),               "zero units"),
    (dict(ratio=(1, 0)),               "zero units"),
    (dict(ratio=(1, 3)),               "no common centroid"),
    (dict(ratio=(3, 3), rows=1),       "no common centroid"),
    (dict(ratio=(1, 4), rows=2),       "equal rows"),
    (dict(width=0.51, fingers=2),      "no multiple of 10 nm"),
    (dict(width=0.295, fingers=1),     "no multiple of 10 nm"),
    (dict(width=0.293, fingers=1),     "off the 5 nm grid"),
    (dict(width=0.2, fingers=2),       "below the kit"),
    (dict(fingers=0),                  "fingers"),
    (dict(length=0.12),                "below the kit"),
    (dict(length=0.1325),              "off the 5 nm grid"),
    (dict(kind="nokit_nmos"),          "neither nmos nor pmos"),
    (dict(rows=0),                     "rows"),
    (dict(dummies=0),                  "dummies"),
]


@pytest.mark.parametrize("changes, words", REFUSED)
def test_refused_by_both_generators(changes, words):
    p = variant(**changes)
    with pytest.raises(ParameterError, match=words):
        check_pair(p)
    with pytest.raises(ParameterError, match=words):
        ccpair(p)
    layout = kit.new_layout()
    with pytest.raises(ParameterError, match=words):
        draw_ccpair(layout.create_cell("refused"), p)


@pytest.mark.parametrize("width, fingers", [(0.305, 1), (0.6, 2), (0.28, 1), (0.15, 1)])
def test_fingers_the_pcell_draws_whole_are_accepted(width, fingers):
    check_pair(variant(width=width, fingers=fingers))


# ------------------------------------------------------------------------------
# Schematic view
# ------------------------------------------------------------------------------

def test_core_pair_netlist():
    text = spice(ccpair(CORE_PAIR), "test")
    assert ".SUBCKT ccpair\n+ GA GB DA DB SA SB VSS" in text
    assert text.count("sg13_lv_nmos") == 7
    assert text.count("w='16u' l='7.5u' ng='2'") == 7
    assert text.count("+ DA GA SA VSS") == 1
    assert text.count("+ DB GB SB VSS") == 4
    assert text.count("+ VSS VSS VSS VSS") == 2


def test_pmos_pair_bulk_is_vdd():
    text = spice(ccpair(variant(kind="pmos"), name="mirror"), "test")
    assert "sg13_lv_pmos" in text
    assert "+ GA GB DA DB SA SB VDD" in text
