# ==============================================================================
# tests/test_primitives.py  Cascode stack and rppd array, both views
# ==============================================================================

import dataclasses

import pytest

from ribstrand import kit
from ribstrand.layout.cascode import draw_bank, draw_cascode
from ribstrand.layout.rarray import draw_rarray, roles
from ribstrand.params import Level, ParameterError, check_array, check_bank, check_cascode
from ribstrand.schematic.cascode import bank, cascode
from ribstrand.schematic.netlist import spice
from ribstrand.schematic.rarray import rarray
from ribstrand.sizing import first_sizes
from ribstrand.testcells import APART_STACK, RS_ARRAY, SINK_STACK, SMALL_BANK


LAYOUTS = []


def cell():
    # The layout must outlive the test, since a cell does not hold its layout alive.
    LAYOUTS.append(kit.new_layout())
    return LAYOUTS[-1].create_cell("probe")


# ------------------------------------------------------------------------------
# Cascode stack
# ------------------------------------------------------------------------------

def strips(fingers):
    return [fingers[0].strips[0]] + [net for f in fingers for net in f.strips[1:]]


def test_stack_fingers_share_the_outer_strips():
    one = dataclasses.replace(SINK_STACK, bottom=Level(18.25, 12.0, 1), cascode=Level(18.25, 1.0, 1))
    assert [f.gates for f in check_cascode(one)] == [("B", "C")]
    assert strips(check_cascode(one)) == ["S", "x0", "D"]
    assert [f.gates for f in check_cascode(SINK_STACK)] == [("B", "C"), ("C", "B")]
    assert strips(check_cascode(SINK_STACK)) == ["S", "x0", "D", "x1", "S"]


def test_middle_port_joins_the_middle_strips():
    p = dataclasses.replace(SINK_STACK, middle=True)
    assert strips(check_cascode(p)) == ["S", "X", "D", "X", "S"]


def test_unequal_levels_stand_apart():
    assert check_cascode(APART_STACK) == []
    assert not APART_STACK.shared and SINK_STACK.shared


def test_sink_stack_is_the_first_sizes():
    sizes = first_sizes().devices
    assert (SINK_STACK.bottom.width, SINK_STACK.bottom.length, SINK_STACK.bottom.fingers) == \
        (sizes["SINK"].width, sizes["SINK"].length, sizes["SINK"].fingers)
    assert SINK_STACK.cascode.length == sizes["SNKC"].length


def test_sink_stack_netlist():
    text = spice(cascode(SINK_STACK), "test")
    assert ".SUBCKT cascode\n+ S GB GC D VSS" in text
    assert text.count("+ x0 GB S VSS") == 1 and text.count("+ D GC x0 VSS") == 1
    assert text.count("w='18.25u' l='12u' ng='1'") == 2
    assert text.count("w='18.25u' l='1u' ng='1'") == 2


def test_apart_stack_netlist():
    text = spice(cascode(APART_STACK, "apart"), "test")
    assert ".SUBCKT apart\n+ S GB GC D X VSS" in text
    assert "+ X GB S VSS \n+ sg13_lv_nmos\n+ w='6u' l='2u' ng='2'" in text
    assert "+ D GC X VSS \n+ sg13_lv_nmos\n+ w='2u' l='0.5u' ng='1'" in text


CASCODE_REFUSED = [
    (dict(bottom=Level(2.6, 12.0, 2), cascode=Level(2.6, 1.0, 2)),   "no room for the source and drain"),
    (dict(bottom=Level(1.35, 12.0, 1), cascode=Level(1.35, 1.0, 1)), "no room for the source and drain"),
    (dict(cascode=Level(1.3, 1.0, 1)),                              "no room for the source and drain"),
    (dict(bottom=Level(1.9, 1.0, 1), cascode=Level(1.9, 1.0, 1), middle=True), "their 3 tracks"),
    (dict(bottom=Level(36.5, 0.1, 2)),                              "below the kit"),
    (dict(cascode=Level(36.5, 0.1325, 2)),                          "off the 5 nm grid"),
    (dict(kind="nokit_nmos"),                                       "neither nmos nor pmos"),
    (dict(bottom=Level(36.5, 12.0, 0)),                             "fingers"),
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
    p = dataclasses.replace(SINK_STACK, bottom=Level(1.4, 12.0, 1), cascode=Level(1.4, 1.0, 1))
    assert check_cascode(p)[0].strips == ("S", "x0", "D")
    assert draw_cascode(cell(), p).outline.width() > 0
    p = dataclasses.replace(p, bottom=Level(2.0, 12.0, 1), cascode=Level(2.0, 1.0, 1), middle=True)
    assert set(draw_cascode(cell(), p).ports) == {"S", "GB", "GC", "D", "X"}


def test_apart_stack_is_drawn_with_its_middle_port():
    drawn = draw_cascode(cell(), APART_STACK)
    assert set(drawn.ports) == {"S", "GB", "GC", "D", "X"}
    assert drawn.ports["S"][1] < drawn.ports["X"][1] < drawn.ports["D"][1]


# ------------------------------------------------------------------------------
# Bank
# ------------------------------------------------------------------------------

def test_bank_fingers():
    fingers = check_bank(SMALL_BANK)
    assert [f.owner for f in fingers] == [None, "D1", "D1", "D2", "D2", "DR", "DR", "D2", "D2", "D1", "D1", None]
    assert strips(fingers) == ["S", "S", "S", "x1", "D1", "x2", "S", "x3", "D2", "x4", "S", "x5", "DR", "x6", "S",
                               "x7", "D2", "x8", "S", "x9", "D1", "x10", "S", "S", "S"]
    assert fingers[0].gates == ("C", "B") and fingers[-1].gates == ("B", "C")
    assert SMALL_BANK.outputs == ["1", "2", "R"]


def test_bank_netlist():
    text = spice(bank(SMALL_BANK, "small"), "test")
    assert ".SUBCKT small\n+ S GB GC D1 D2 DR VDD" in text
    assert text.count("+ S S S VDD") == 4
    assert text.count("+ D1 GC") == 4 and text.count("+ DR GC") == 2
    assert text.count("w='3u' l='1u' ng='1'") == 12


def test_bank_is_drawn_with_a_track_for_each_output():
    drawn = draw_bank(cell(), SMALL_BANK)
    assert set(drawn.ports) == {"S", "GB", "GC", "D1", "D2", "DR"}
    heights = [drawn.ports[net][2] for net in ("S", "D1", "D2", "DR")]
    assert heights == sorted(heights)


BANK_REFUSED = [
    (dict(roles=tuple("11RR11")),      "dummy finger at both ends"),
    (dict(roles=tuple("D11RR11")),     "dummy finger at both ends"),
    (dict(roles=tuple("D11DRR11D")),   "dummy finger inside"),
    (dict(roles=tuple("D1R1D")),       "cannot share the strip D1"),
    (dict(roles=tuple("D1RR1D")),      "cannot share the strip D1"),
    (dict(roles=tuple("D1-1D")),       "letters or digits"),
    (dict(finger=2.5),                 "their 4 tracks"),
    (dict(cascode_length=0.1),         "below the kit"),
    (dict(kind="nokit"),               "neither nmos nor pmos"),
]


@pytest.mark.parametrize("changes, words", BANK_REFUSED)
def test_bank_refused_by_both_generators(changes, words):
    p = dataclasses.replace(SMALL_BANK, **changes)
    with pytest.raises(ParameterError, match=words):
        check_bank(p)
    with pytest.raises(ParameterError, match=words):
        bank(p)
    with pytest.raises(ParameterError, match=words):
        draw_bank(cell(), p)


def test_bank_at_its_least_finger_is_drawn():
    p = dataclasses.replace(SMALL_BANK, finger=2.6)
    assert draw_bank(cell(), p).outline.width() > 0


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
