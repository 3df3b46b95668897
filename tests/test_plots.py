# ==============================================================================
# tests/test_plots.py  Datasheet plots from signoff sim folders
# ==============================================================================

import math
import shutil
import struct
from pathlib import Path

import pytest

import plot_cases
from support import run_python
from ribstrand.views import plots


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("runs")
    return {"tt":      plot_cases.write_tt(root / "tt"),
            "op":      plot_cases.write_op(root / "op"),
            "startup": plot_cases.write_startup(root / "startup"),
            "mc":      plot_cases.write_mc(root / "mc")}


def _copy(source: Path, folder: Path) -> Path:
    return Path(shutil.copytree(source, folder / source.name))


def _first_value(text: str, value: str) -> str:
    lines = text.splitlines(True)
    fields = lines[1].split(",")
    fields[2] = value
    lines[1] = ",".join(fields)
    return "".join(lines)


def _png_size(path: Path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


# ------------------------------------------------------------------------------
# Plots of good runs
# ------------------------------------------------------------------------------

def test_every_plot_written(runs, built_gds, tmp_path):
    written = plots.write_all(runs["tt"], runs["op"], runs["startup"], runs["mc"],
                              built_gds / "cgm_bias.gds", tmp_path)
    assert sorted(path.name for path in written) == sorted(
        ["supply.png", "compliance.png", "startup.png", "mc.png", "gm_rs.png", "layout.png"])
    for path in written:
        assert 1000 < path.stat().st_size <= plots.MOST_BYTES
        assert _png_size(path)[0] > 500


def test_supply_point_is_the_table_value(runs):
    figure = plots.supply_figure(runs["tt"])
    table = plots.table(runs["tt"] / "spec" / "supply" / "tt_temp_-40" / "supply.txt", ["v-sweep", "isnk3", "isrc2"])
    sinks, sources = figure.axes[:2]

    # lines go temperature by temperature, four outputs each, so -40 C comes first
    assert sinks.lines[2].get_ydata()[7] == table["isnk3"][7]
    assert sources.lines[1].get_ydata()[7] == table["isrc2"][7]
    assert sinks.lines[2].get_xdata()[7] == table["v-sweep"][7]


def test_gm_rs_point_is_the_values_row(runs):
    figure = plots.gm_rs_figure(plots.read_values(runs["op"]))
    values = plots.read_values(runs["op"])
    ss_bcs = figure.axes[0].lines[plot_cases.CORNERS.index("ss_bcs")]
    assert list(ss_bcs.get_ydata()) == [values[("gm_rs", f"ss_bcs temp={t}")] for t in plot_cases.TEMPS]


def test_histogram_holds_300_samples(runs):
    figure = plots.mc_figure(runs["mc"], plots.read_values(runs["mc"]))
    counts = [sum(patch.get_height() for patch in axis.patches) for axis in figure.axes]
    assert counts == [300] * 8


def test_startup_settle_drawn(runs):
    figure = plots.startup_figure(runs["startup"], plots.read_values(runs["startup"]))
    labels = [line.get_label() for line in figure.axes[0].lines]
    assert any(label.startswith("settled, ") for label in labels)


@pytest.mark.parametrize("slow", ["isnk1", "isrc4"])
def test_startup_shows_the_slowest_output(tmp_path, slow):
    runs = plot_cases.write_startup(tmp_path / "startup", slow=slow)
    figure = plots.startup_figure(runs, plots.read_values(runs))
    settled = [line for line in figure.axes[0].lines if line.get_label().startswith("settled, ")]

    # a rise of 1 - exp(-t / tau) passes 90 % at tau ln 10
    expected = 2 * plot_cases.SETTLE * math.log(10)
    assert len(settled) == 1
    assert settled[0].get_xdata()[0] == pytest.approx(plot_cases.RELEASE + expected, abs=0.01)


def test_startup_found_as_signoff_spells_it(tmp_path):
    runs = plot_cases.write_startup(tmp_path / "startup", spelled="{:.1f}")
    assert plot_cases.startup_folder(runs, "{:.1f}").name == "ff_wcs_ramp_us_1.0_temp_125.0"
    figure = plots.startup_figure(runs, plots.read_values(runs))
    assert any(line.get_label().startswith("settled, ") for line in figure.axes[0].lines)


def test_startup_run_twice_fails(runs, tmp_path):
    start = _copy(runs["startup"], tmp_path)
    folder = plot_cases.startup_folder(start)
    shutil.copytree(folder, folder.parent / "ff_wcs_ramp_us_1.0_temp_125.0")
    with pytest.raises(plots.PlotError, match="holds 2 runs at ff_wcs ramp_us=1 temp=125"):
        plots.startup_figure(start, plots.read_values(start))


def test_startup_at_another_ramp_fails(runs, tmp_path):
    start = _copy(runs["startup"], tmp_path)
    folder = plot_cases.startup_folder(start)
    folder.rename(folder.parent / "ff_wcs_ramp_us_10_temp_125")
    with pytest.raises(plots.PlotError, match="holds 0 runs"):
        plots.startup_figure(start, plots.read_values(start))


def test_startup_line_at_the_least_reference(runs):
    figure = plots.startup_figure(runs["startup"], plots.read_values(runs["startup"]))
    share = [line for line in figure.axes[0].lines if line.get_label().startswith("90 %")]
    assert share[0].get_ydata()[0] == pytest.approx(0.9 * plot_cases.current(125))


# ------------------------------------------------------------------------------
# Missing and garbled runs
# ------------------------------------------------------------------------------

def test_missing_temperature_fails(runs, tmp_path):
    tt = _copy(runs["tt"], tmp_path)
    shutil.rmtree(tt / "spec" / "supply" / "tt_temp_125")
    with pytest.raises(plots.PlotError, match="tt_temp_125 is missing"):
        plots.supply_figure(tt)


def test_missing_sweep_file_fails(runs, tmp_path):
    tt = _copy(runs["tt"], tmp_path)
    (tt / "spec" / "compliance" / "tt_temp_27" / "source3.txt").unlink()
    with pytest.raises(plots.PlotError, match="source3.txt is missing"):
        plots.compliance_figure(tt)


def test_garbled_sweep_fails(runs, tmp_path):
    tt = _copy(runs["tt"], tmp_path)
    path = tt / "spec" / "supply" / "tt_temp_27" / "supply.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e+00", "e+0x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="not numbers"):
        plots.supply_figure(tt)


def test_sweep_without_an_output_fails(runs, tmp_path):
    tt = _copy(runs["tt"], tmp_path)
    path = tt / "spec" / "supply" / "tt_temp_27" / "supply.txt"
    path.write_text(path.read_text().replace("isrc4", "isrcX", 1))
    with pytest.raises(plots.PlotError, match="lacks isrc4"):
        plots.supply_figure(tt)


def test_missing_values_fails(runs, tmp_path):
    op = _copy(runs["op"], tmp_path)
    (op / "spec" / "values.csv").unlink()
    with pytest.raises(plots.PlotError, match="values.csv is missing"):
        plots.read_values(op)


def test_missing_corner_in_values_fails(runs, tmp_path):
    op = _copy(runs["op"], tmp_path)
    path = op / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "fs temp=125" not in line))
    with pytest.raises(plots.PlotError, match="no row gm_rs at fs temp=125"):
        plots.gm_rs_figure(plots.read_values(op))


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("0.", "zero.", 1), "holds no number"),
    (lambda text: text.replace(",layout", ",schematic", 1), "schematic netlist"),
    (lambda text: text.replace("row,where", "row;where", 1), "header"),
    (lambda text: text + "gm_rs,tt temp=300\n", "fields"),
    (lambda text: _first_value(text, "nan"), "holds nan"),
    (lambda text: _first_value(text, "inf"), "holds inf"),
])
def test_garbled_values_fail(runs, tmp_path, change, says):
    op = _copy(runs["op"], tmp_path)
    path = op / "spec" / "values.csv"
    path.write_text(change(path.read_text()))
    with pytest.raises(plots.PlotError, match=says):
        plots.read_values(op)


def test_missing_sample_fails(runs, tmp_path):
    mc = _copy(runs["mc"], tmp_path)
    shutil.rmtree(mc / "spec" / "mc" / "tt_sample_117")
    with pytest.raises(plots.PlotError, match="holds 299 sample folders"):
        plots.mc_samples(mc, 300)


def test_sample_printed_twice_fails(runs, tmp_path):
    mc = _copy(runs["mc"], tmp_path)
    log = mc / "spec" / "mc" / "tt_sample_5" / "run.log"
    log.write_text(log.read_text() + "isrc2_ua = 10.0\n")
    with pytest.raises(plots.PlotError, match="isrc2_ua printed 2 times"):
        plots.mc_samples(mc, 300)


def test_sigma_other_than_signoffs_fails(runs, tmp_path):
    mc = _copy(runs["mc"], tmp_path)
    log = mc / "spec" / "mc" / "tt_sample_9" / "run.log"
    log.write_text(log.read_text().replace("isnk2_ua = ", "isnk2_ua = 1", 1))
    with pytest.raises(plots.PlotError, match="mismatch_snk2"):
        plots.mc_figure(mc, plots.read_values(mc))


def test_settle_other_than_signoffs_fails(runs, tmp_path):
    start = _copy(runs["startup"], tmp_path)
    log = plot_cases.startup_folder(start) / "run.log"
    log.write_text(log.read_text().replace("release_us = 1.0", "release_us = 1.5"))
    with pytest.raises(plots.PlotError, match="startup_ramp"):
        plots.startup_figure(start, plots.read_values(start))


def test_short_startup_window_fails(runs, tmp_path):
    start = _copy(runs["startup"], tmp_path)
    path = plot_cases.startup_folder(start) / "startup.txt"
    path.write_text("".join(path.read_text().splitlines(True)[:400]))
    with pytest.raises(plots.PlotError, match="short of"):
        plots.startup_figure(start, plots.read_values(start))


def test_command_fails_on_a_missing_run(runs, built_gds, tmp_path):
    result = run_python("-m", "ribstrand.views.plots", "--tt", str(runs["tt"]), "--op", str(runs["op"]),
                        "--startup", str(tmp_path / "absent"), "--mc", str(runs["mc"]),
                        "--gds", str(built_gds / "cgm_bias.gds"), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "plots: " in result.stderr and "is missing" in result.stderr
    assert not list(tmp_path.glob("*.png"))
