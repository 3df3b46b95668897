# ==============================================================================
# tests/test_primitives.py  Cascode stack and rppd array, both views
# ==============================================================================

import dataclasses

import pytest

from ribstrand import kit
from ribstrand.layout.cascode import draw_cascode, stack_roles
from ribstrand.layout.rarray import draw_rarray, roles
from ribstrand.params import ParameterError, check_array, check_cascode
from ribstrand.schematic.cascode import cascode
from ribstrand.schematic.netlist import spice
from ribstrand.schematic.rarray import rarray
from ribstrand.sizing import first_sizes
from ribstrand.testcells import RS_ARRAY, SINK_STACK


LAYOUTS = []


def cell():
    # The layout must outlive the test, since a cell does not hold its layout alive.
    LAYOUTS.append(kit.new_layout())
    return LAYOUTS[-1].create_cell("probe")


# ------------------------------------------------------------------------------
# Cascode stack
# ------------------------------------------------------------------------------

def test_stack_roles_share_the_outer_strips():
    assert stack_roles(1) == (["B", "C"], ["S", "X", "D"])
    assert stack_roles(2) == (["B", "C", "C", "B"], ["S", "X", "D", "X", "S"])


def test_sink_stack_is_the_first_sizes():
    sizes = first_sizes().devices
    assert (SINK_STACK.width, SINK_STACK.bottom_length, SINK_STACK.fingers) == \
        (sizes["SINK"].width, sizes["SINK"].length, sizes["SINK"].fingers)
    assert SINK_STACK.cascode_length == sizes["SNKC"].length


def test_sink_stack_netlist():
    text = spice(cascode(SINK_STACK), "test")
    assert ".SUBCKT cascode\n+ S GB GC D VSS" in text
    assert text.count("+ x0 GB S VSS") == 1 and text.count("+ D GC x0 VSS") == 1
    assert text.count("w='18.25u' l='12u' ng='1'") == 2
    assert text.count("w='18.25u' l='1u' ng='1'") == 2


CASCODE_REFUSED = [
    (dict(width=2.6, fingers=2),          "no room for the source and drain"),
    (dict(width=1.35, fingers=1),         "no room for the source and drain"),
    (dict(bottom_length=0.1),             "below the kit"),
    (dict(cascode_length=0.1325),         "off the 5 nm grid"),
    (dict(kind="nokit_nmos"),             "neither nmos nor pmos"),
    (dict(fingers=0),                     "fingers"),
]


@pytest.mark.parametrize("changes, words", CASCODE_REFUSED)
def test_cascode_refused_by_both_generators(changes, words):
    p = dataclasses.replace(SINK_STACK, **changes)
    with pytest.raises(ParameterError, match=words):
        check_cascode(p)
    with pytest.raises(ParameterError, match=words):
        cascode(p)
    with pytest.raises(ParameterError, match=words):
        draw_cascode(cell(), p)


def test_cascode_at_its_least_finger_is_drawn():
    p = dataclasses.replace(SINK_STACK, width=1.4, fingers=1)
    assert check_cascode(p) == pytest.approx(1.4)
    assert draw_cascode(cell(), p).outline.width() > 0


# ------------------------------------------------------------------------------
# rppd array
# ------------------------------------------------------------------------------

def test_array_roles():
    assert roles(RS_ARRAY) == ["D"] + ["R"] * 8 + ["D"]


def test_rs_array_is_the_first_sizes():
    rs = first_sizes().rs
    assert (RS_ARRAY.width, RS_ARRAY.length * RS_ARRAY.segments, RS_ARRAY.segments) == \
        (rs.width, rs.length, rs.segments)


def test_rs_array_netlist():
    text = spice(rarray(RS_ARRAY), "test")
    assert text.count("rppd") == 10
    assert text.count("+ VSS VSS VSS") == 2
    assert "+ A n1 VSS" in text and "+ n7 B VSS" in text


@pytest.mark.parametrize("segments", [1, 2, 3])
def test_array_ends_on_its_free_head(segments):
    drawn = draw_rarray(cell(), dataclasses.replace(RS_ARRAY, segments=segments))
    a, b = drawn.ports["A"], drawn.ports["B"]
    assert (b[2] > a[2]) is (segments % 2 == 1)


ARRAY_REFUSED = [
    (dict(spacing=0.815),   "overlap"),
    (dict(spacing=0.3),     "overlap"),
    (dict(segments=0),      "segments"),
    (dict(width=0.45),      "below the kit"),
    (dict(length=0.4),      "below the kit"),
    (dict(width=2.502),     "off the 5 nm grid"),
    (dict(dummies=0),       "dummies"),
]


@pytest.mark.parametrize("changes, words", ARRAY_REFUSED)
def test_array_refused_by_both_generators(changes, words):
    p = dataclasses.replace(RS_ARRAY, **changes)
    with pytest.raises(ParameterError, match=words):
        check_array(p)
    with pytest.raises(ParameterError, match=words):
        rarray(p)
    with pytest.raises(ParameterError, match=words):
        draw_rarray(cell(), p)


def test_array_at_its_least_spacing_is_accepted():
    check_array(dataclasses.replace(RS_ARRAY, spacing=0.82))
