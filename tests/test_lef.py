# ==============================================================================
# tests/test_lef.py  LEF abstract of the built cgm_bias
# ==============================================================================

import re
from pathlib import Path

import klayout.db as db
import pytest

import lef_cases
import view_cases
from ribstrand import kit
from ribstrand.checks.gds import CheckError
from ribstrand.layout.cgm_bias import CHANNEL, OUTPUTS, RAIL, TO_EDGE, TRACK, TRACK_PITCH, draw_cgm_bias
from ribstrand.views import lef

ROOT      = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "lef" / "cgm_bias.lef"
SCHEMATIC = ROOT / "cells" / "cgm_bias.spice"
TECH_LEF  = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


# ------------------------------------------------------------------------------
# Reading the written LEF back
# ------------------------------------------------------------------------------

def _read(text: str) -> dict:
    """SIZE, ORIGIN, pins with their direction, use and (layer, box in nm), and the obstructions."""
    found = {"pins": {}, "obs": []}
    pin, shapes, layer = None, None, None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "SIZE":
            found["size"] = (words[1], words[3])
        elif key == "ORIGIN":
            found["origin"] = (words[1], words[2])
        elif key == "PIN":
            pin = found["pins"][words[1]] = {"shapes": []}
        elif key in ("DIRECTION", "USE"):
            pin[key.lower()] = words[1]
        elif key == "PORT":
            shapes = pin["shapes"]
        elif key == "OBS":
            shapes = found["obs"]
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            x1, y1, x2, y2 = (round(float(w) * 1000) for w in words[1:5])
            shapes.append((layer, db.Box(x1, y1, x2, y2)))
        elif key == "POLYGON":
            numbers = [round(float(w) * 1000) for w in words[1:]]
            shapes.append((layer, db.Polygon([db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])])))
        elif key == "END" and len(words) == 1:
            shapes = None
        elif key == "END" and pin is not None and words[1] in found["pins"]:
            pin = None
    return found


def _region(shapes, layer) -> db.Region:
    region = db.Region()
    for name, shape in shapes:
        if name == layer:
            region.insert(shape)
    return region.merged()


def _schematic_ports():
    text = SCHEMATIC.read_text()
    head = re.search(r"^\.SUBCKT cgm_bias\s*\n((?:\+.*\n)+)", text, re.M | re.I)
    return head.group(1).replace("+", " ").split()


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gds(built_gds):
    return built_gds / "cgm_bias.gds"


@pytest.fixture(scope="module")
def written(gds, tmp_path_factory):
    path = tmp_path_factory.mktemp("lef") / "cgm_bias.lef"
    lef.write(gds, path)
    return path.read_text()


@pytest.fixture(scope="module")
def read(written):
    return _read(written)


@pytest.fixture(scope="module")
def drawn(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


@pytest.fixture(scope="module")
def generated():
    """The cell's own box, as its generator returns it."""
    layout = kit.new_layout()
    return draw_cgm_bias(layout.create_cell("cgm_bias"))


# ------------------------------------------------------------------------------
# The built cell
# ------------------------------------------------------------------------------

def test_committed_equals_built(written):
    assert COMMITTED.read_text() == written


def test_written_twice_alike(gds, written, tmp_path):
    path = tmp_path / "again.lef"
    lef.write(gds, path)
    assert path.read_text() == written


def test_command_line(gds, tmp_path, capsys):
    path = tmp_path / "out.lef"
    assert lef.main([str(gds), str(path)]) == 0
    assert "11 pins" in capsys.readouterr().out
    assert path.read_text() == COMMITTED.read_text()


def test_says_it_is_generated(written):
    assert written.splitlines()[0].startswith("# Written by python -m ribstrand.views.lef")


def test_size_is_the_bounding_box(read, drawn, written):
    box = drawn[1].dbbox()
    assert (box.left, box.bottom) == (0, 0)
    assert read["size"] == (f"{box.width():.3f}", f"{box.height():.3f}")
    assert read["origin"] == ("0.000", "0.000")
    assert "  CLASS BLOCK ;" in written.splitlines()


def test_size_by_hand(read):
    # bounding box of the built cell as klayout printed it, (0,0;810940,136150) in nm
    assert read["size"] == ("810.940", "136.150")


def test_ports_are_pins_in_schematic_order(read):
    assert list(read["pins"]) == _schematic_ports()
    assert [p.name for p in lef.PORTS["cgm_bias"]] == _schematic_ports()
    for name, pin in read["pins"].items():
        assert {layer for layer, _ in pin["shapes"]} == {"Metal3"}, name
        assert pin["shapes"], name
    assert (read["pins"]["VDD"]["direction"], read["pins"]["VDD"]["use"]) == ("INOUT", "POWER")
    assert (read["pins"]["VSS"]["direction"], read["pins"]["VSS"]["use"]) == ("INOUT", "GROUND")
    assert (read["pins"]["PD"]["direction"], read["pins"]["PD"]["use"]) == ("INPUT", "SIGNAL")
    for name in OUTPUTS:
        assert (read["pins"][name]["direction"], read["pins"][name]["use"]) == ("OUTPUT", "SIGNAL")


def test_no_inner_net_is_a_pin(read, drawn):
    layout, top = drawn
    labels = {shape.text.string for shape in top.shapes(layout.find_layer(*kit.METAL3_TXT)).each(db.Shapes.STexts)}
    inner = labels - set(_schematic_ports())
    assert {"VBN", "NS", "VBNC", "VBPC"} <= inner
    assert not inner & set(read["pins"])


def test_rails_from_the_generator(read, generated):
    width, height = round(generated.width() * 1000), round(generated.height() * 1000)
    rail = round(RAIL * 1000)
    assert read["size"] == (f"{generated.width():.3f}", f"{generated.height():.3f}")
    assert read["pins"]["VSS"]["shapes"] == [("Metal3", db.Box(0, 0, width, rail))]
    assert read["pins"]["VDD"]["shapes"] == [("Metal3", db.Box(0, height - rail, width, height))]


def test_pd_and_outputs_reach_the_right_edge(read, generated):
    assert TO_EDGE == ("PD",) + OUTPUTS
    width = round(generated.width() * 1000)
    centres = []
    for name in TO_EDGE:
        (layer, box), = read["pins"][name]["shapes"]
        assert box.right == width, name
        assert box.height() == round(TRACK * 1000), name
        centres.append(box.center().y)
    steps = {b - a for a, b in zip(centres, centres[1:])}
    assert steps == {round(TRACK_PITCH * 1000)}
    assert [CHANNEL.index(name) for name in TO_EDGE] == sorted(CHANNEL.index(name) for name in TO_EDGE)


def test_every_metal_under_a_pin_or_obstruction(read, drawn):
    layout, top = drawn
    pins = [shape for pin in read["pins"].values() for shape in pin["shapes"]]
    used = []
    for name, spec in lef.METALS:
        index = layout.find_layer(*spec)
        metal = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        held, blocked = _region(pins, name), _region(read["obs"], name)
        assert (metal ^ (held + blocked)).is_empty(), name
        assert (held & blocked).is_empty(), name
        assert (held - metal).is_empty(), name
        if not metal.is_empty():
            used.append(name)
    assert used == ["Metal1", "Metal2", "Metal3", "Metal4"]
    assert sorted({layer for layer, _ in read["obs"]}) == used


def test_obstructions_in_order(read):
    order = [name for name, _ in lef.METALS]
    keys = [order.index(layer) for layer, _ in read["obs"]]
    assert keys == sorted(keys)
    for name, _ in lef.METALS:
        boxes = [box for layer, box in read["obs"] if layer == name]
        assert boxes == sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def test_layers_are_the_kit_routing_layers(read):
    text = (kit.pdk_root() / TECH_LEF).read_text()
    routing = set(re.findall(r"^LAYER\s+(\S+)\s*\n\s*TYPE\s+ROUTING", text, re.M))
    assert {name for name, _ in lef.METALS} == routing
    layers = {layer for pin in read["pins"].values() for layer, _ in pin["shapes"]}
    assert layers | {layer for layer, _ in read["obs"]} <= routing


def test_cell_moved_keeps_its_abstract(gds, read, tmp_path):
    moved = lef_cases.cell_moved(gds, tmp_path / "moved.gds", 10.0, -4.0)
    again = _read(lef.text(lef.build(moved)))
    assert again["origin"] == ("-10.000", "4.000")
    assert again["size"] == read["size"]
    assert again["pins"]["VSS"]["shapes"] == [("Metal3", box.moved(db.Vector(10000, -4000)))
                                              for _, box in read["pins"]["VSS"]["shapes"]]


# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------

def test_label_on_the_rail_edge_holds(gds, read, tmp_path):
    # The VSS label sits at (1.0, RAIL / 2); moved up by half the rail it lies on the top edge.
    edge = lef_cases.label_moved(gds, tmp_path / "edge.gds", "VSS", 0.0, RAIL / 2)
    assert _read(lef.text(lef.build(edge)))["pins"]["VSS"] == read["pins"]["VSS"]


def test_label_just_off_the_rail_fails(gds, tmp_path):
    off = lef_cases.label_moved(gds, tmp_path / "off.gds", "VSS", 0.0, RAIL / 2 + 0.001)
    with pytest.raises(CheckError, match="label VSS at .* lies on no Metal3"):
        lef.build(off)


def test_no_labels_fails(gds, tmp_path):
    bare = lef_cases.without_labels(gds, tmp_path / "bare.gds")
    with pytest.raises(CheckError, match="names the ports VDD, VSS, PD, ISNK1, .*, ISRC4$"):
        lef.build(bare)


def test_one_port_unlabelled_fails(gds, tmp_path):
    missing = lef_cases.without_label(gds, tmp_path / "missing.gds", "ISRC3")
    with pytest.raises(CheckError, match="names the port ISRC3$"):
        lef.build(missing)


def test_supplies_on_one_shape_fail(gds, tmp_path):
    shorted = lef_cases.label_added(gds, tmp_path / "shorted.gds", "VDD", 5.0, RAIL / 2)
    with pytest.raises(CheckError, match="Metal3 shape under VDD .* also carries VSS"):
        lef.build(shorted)


def test_inner_net_on_an_output_fails(gds, read, tmp_path):
    (_, box), = read["pins"]["ISNK1"]["shapes"]
    shorted = lef_cases.label_added(gds, tmp_path / "inner.gds", "VBN", box.right / 1000 - 1.0,
                                    box.center().y / 1000)
    with pytest.raises(CheckError, match="under ISNK1 .* also carries VBN"):
        lef.build(shorted)


def test_unknown_cell_fails(gds, tmp_path):
    other = lef_cases.renamed(gds, tmp_path / "other.gds", "cgm_bias_copy")
    with pytest.raises(CheckError, match="no ports are known for the top cell cgm_bias_copy"):
        lef.build(other)


# ------------------------------------------------------------------------------
# Files that give no abstract
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["absent", "zero_bytes", "garbled", "no_shapes"])
def test_unusable_gds_fails(tmp_path, capsys, name):
    paths = view_cases.write_unusable(tmp_path)
    out = tmp_path / "out.lef"
    out.write_text("left from an earlier run\n")
    with pytest.raises(CheckError):
        lef.build(paths[name])
    assert lef.main([str(paths[name]), str(out)]) == 1
    assert capsys.readouterr().err.startswith("lef: ")
    assert not out.exists()


def test_unlabelled_gds_leaves_no_file(gds, tmp_path, capsys):
    bare = lef_cases.without_labels(gds, tmp_path / "bare.gds")
    out = tmp_path / "out.lef"
    assert lef.main([str(bare), str(out)]) == 1
    assert "no label" in capsys.readouterr().err
    assert not out.exists()


def test_missing_folder_fails(gds, tmp_path):
    with pytest.raises(CheckError, match="no folder"):
        lef.write(gds, tmp_path / "nowhere" / "out.lef")
