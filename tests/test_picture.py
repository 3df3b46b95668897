# ==============================================================================
# tests/test_picture.py  KLayout picture of a built GDS
# ==============================================================================

import os
import struct
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import view_cases
from ribstrand import kit
from ribstrand.checks.gds import CheckError
from ribstrand.views import picture

ROOT  = Path(__file__).resolve().parents[1]
MAGIC = b"\x89PNG\r\n\x1a\n"


def _size(png: Path):
    """Width and height from the PNG's header."""
    data = png.read_bytes()
    assert data[:8] == MAGIC
    return struct.unpack(">II", data[16:24])


def _aspect(gds: Path) -> float:
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.height() / box.width()


@pytest.fixture(scope="module")
def unusable(tmp_path_factory):
    folder = tmp_path_factory.mktemp("picture")
    paths = view_cases.write_unusable(folder)
    paths["hidden_only"] = view_cases.write_hidden_only(folder / "hidden_only.gds")
    return paths


# ------------------------------------------------------------------------------
# Pictures of built cells
# ------------------------------------------------------------------------------

def test_built_cell_drawn(built_gds, tmp_path):
    png, width, height = picture.draw(built_gds / "cascode.gds", tmp_path / "cascode.png", 400, 200)
    assert png.stat().st_size > 1000
    assert _size(png) == (width, height) == (400, 200)


def test_side_not_given_follows_aspect(built_gds, tmp_path):
    gds = built_gds / "cgm_bias.gds"
    png, width, height = picture.draw(gds, tmp_path / "cgm_bias.png")
    assert width == picture.LONG_SIDE
    assert height == round(width * _aspect(gds) * picture.FIT_MARGIN)
    assert _size(png) == (width, height)

    png, width, height = picture.draw(gds, tmp_path / "narrow.png", width=500)
    assert _size(png) == (500, round(500 * _aspect(gds) * picture.FIT_MARGIN))


@pytest.mark.parametrize("across, width", [(5.0, round(picture.LONG_SIDE * 0.1 * picture.FIT_MARGIN)),
                                           (0.5, picture.SHORT_LEAST)])
def test_tall_cell_fits_its_height(tmp_path, across, width):
    layout = db.Layout()
    top = layout.create_cell("tall")
    top.shapes(layout.layer(*kit.METAL1)).insert(db.DBox(0, 0, across, 50))
    gds = tmp_path / "tall.gds"
    layout.write(str(gds))
    png, *size = picture.draw(gds, tmp_path / "tall.png")
    assert size == [width, picture.LONG_SIDE]
    assert _size(png) == tuple(size)


def test_least_side(built_gds, tmp_path):
    gds = built_gds / "cascode.gds"
    picture.draw(gds, tmp_path / "least.png", picture.LEAST, picture.LEAST)
    with pytest.raises(CheckError):
        picture.draw(gds, tmp_path / "small.png", picture.LEAST - 1, 100)
    with pytest.raises(CheckError):
        picture.draw(gds, tmp_path / "small.png", 100, picture.LEAST - 1)


def test_command_line_writes(built_gds, tmp_path):
    png = tmp_path / "cascode.png"
    assert picture.main([str(built_gds / "cascode.gds"), str(png), "--width", "300"]) == 0
    assert _size(png)[0] == 300


# ------------------------------------------------------------------------------
# Inputs that give no picture
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["absent", "zero_bytes", "garbled", "no_shapes", "hidden_only"])
def test_unusable_gds_fails(unusable, tmp_path, capsys, name):
    png = tmp_path / "out.png"
    with pytest.raises(CheckError):
        picture.draw(unusable[name], png)
    assert not png.exists()
    assert picture.main([str(unusable[name]), str(png)]) == 1
    assert capsys.readouterr().err.startswith("picture: ")
    assert not png.exists()


@pytest.mark.parametrize("name", ["absent", "garbled", "no_shapes"])
def test_command_line_exits_nonzero(unusable, tmp_path, name):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    run = subprocess.run([sys.executable, "-m", "ribstrand.views.picture", str(unusable[name]),
                          str(tmp_path / "out.png")], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert run.stderr.startswith("picture: ")
    assert run.stdout == ""


def test_missing_folder_fails(built_gds, tmp_path):
    with pytest.raises(CheckError):
        picture.draw(built_gds / "cascode.gds", tmp_path / "absent" / "out.png")


def test_missing_kit_fails(built_gds, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        picture.draw(built_gds / "cascode.gds", tmp_path / "out.png")
    assert picture.main([str(built_gds / "cascode.gds"), str(tmp_path / "out.png")]) == 1
    assert not (tmp_path / "out.png").exists()
