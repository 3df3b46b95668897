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
            "mc":      plot_cases.write_mc(root / "mc"),
            "wake":    plot_cases.write_wake(root / "wake")}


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
    written = plots.write_all(runs["tt"], runs["op"], runs["startup"], runs["mc"], runs["wake"],
                              built_gds / "cgm_bias.gds", tmp_path)
    assert sorted(path.name for path in written) == sorted(
        ["supply.png", "compliance.png", "startup.png", "mc.png", "wake.png", "gm_rs.png", "layout.png"])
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


@pytest.mark.parametrize("bench, find, moved, draw, says", [
    ("startup", plot_cases.startup_folder, "ff_wcs_ramp_us_10_temp_125", plots.startup_figure,
     "holds 0 runs at ff_wcs ramp_us=1 temp=125"),
    ("wake",    plot_cases.wake_folder,    "ss_wcs_pd_us_10_temp_125",   plots.wake_figure,
     "holds 0 runs at ss_wcs pd_us=1000 temp=125"),
])
def test_run_at_another_point_fails(runs, tmp_path, bench, find, moved, draw, says):
    copy = _copy(runs[bench], tmp_path)
    folder = find(copy)
    folder.rename(folder.parent / moved)
    with pytest.raises(plots.PlotError, match=says):
        draw(copy, plots.read_values(copy))


def _wake_lines(figure, starts: str) -> list:
    return [line for line in figure.axes[1].lines if line.get_label().startswith(starts)]


@pytest.mark.parametrize("slow", [None, "isnk1", "isrc4"])
def test_wake_times_drawn_at_the_slowest_output(tmp_path, slow):
    runs = plot_cases.write_wake(tmp_path / "wake", slow=slow)
    figure = plots.wake_figure(runs, plots.read_values(runs))

    # an error a exp(-t / tau) leaves a band b at tau ln(a / b)
    tau = plot_cases.WAKE_TAU * (2 if slow else 1)
    for starts, band in (("within 10 %", 0.10), ("within 2 %", 0.02)):
        drawn = _wake_lines(figure, starts)
        assert len(drawn) == 1
        assert drawn[0].get_xdata()[0] == pytest.approx(tau * math.log(plot_cases.WAKE_ERROR / band), abs=0.01)


def test_wake_never_within_2_percent(tmp_path):
    # at ten times tau, 4 us, an error of 50 % reaches 2 % after 4 ln(25) = 12.9 us, past the 5 us window
    runs = plot_cases.write_wake(tmp_path / "wake", slow="isrc2", slower=10.0)
    figure = plots.wake_figure(runs, plots.read_values(runs))
    assert not _wake_lines(figure, "within 2 %")
    assert len(_wake_lines(figure, "not within 2 % in the 5 us window")) == 1


def test_wake_outputs_relative_to_their_working_point(runs):
    figure = plots.wake_figure(runs["wake"], plots.read_values(runs["wake"]))
    sinks = [line for line in figure.axes[1].lines if line.get_label() == "sinks"]
    assert -plots.BEFORE_US <= min(sinks[0].get_xdata()) < 0
    assert sinks[0].get_xdata()[-1] == pytest.approx(plot_cases.PD_WINDOW)

    # the hold's zero current and the working point at the end of the window
    assert min(sinks[0].get_ydata()) == pytest.approx(0.0)
    assert sinks[0].get_ydata()[-1] == pytest.approx(100.0, abs=0.01)


def test_wake_held_net_is_the_table_value(runs):
    figure = plots.wake_figure(runs["wake"], plots.read_values(runs["wake"]))
    table = plots.table(plot_cases.wake_folder(runs["wake"]) / "wake.txt", ["vbnc"])
    vbnc = [line for line in figure.axes[0].lines if line.get_label() == "VBNC"]
    assert list(vbnc[0].get_ydata()) == list(table["vbnc"])


def test_wake_other_than_signoffs_fails(runs, tmp_path):
    wake = _copy(runs["wake"], tmp_path)
    path = wake / "spec" / "values.csv"
    lines = path.read_text().splitlines(True)
    fields = lines[2].split(",")
    fields[2] = str(float(fields[2]) * 2)
    lines[2] = ",".join(fields)
    path.write_text("".join(lines))
    with pytest.raises(plots.PlotError, match="pd_resettle"):
        plots.wake_figure(wake, plots.read_values(wake))


@pytest.mark.parametrize("change, says", [
    (lambda folder: (folder / "wake.txt").unlink(), "wake.txt is missing"),
    (lambda folder: (folder / "run.log").unlink(), "run.log is missing"),
    (lambda folder: (folder / "run.log").write_text((folder / "run.log").read_text().replace("release_us", "end_us")),
     "never released"),
    (lambda folder: (folder / "wake.txt").write_text((folder / "wake.txt").read_text().replace("e-01", "e-0x", 1)),
     "not numbers"),
    (lambda folder: (folder / "wake.txt").write_text((folder / "wake.txt").read_text().replace("vbpo", "vbpx", 1)),
     "does not hold the columns"),
])
def test_garbled_wake_run_fails(runs, tmp_path, change, says):
    wake = _copy(runs["wake"], tmp_path)
    change(plot_cases.wake_folder(wake))
    with pytest.raises(plots.PlotError, match=says):
        plots.wake_figure(wake, plots.read_values(wake))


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
                        "--startup", str(tmp_path / "absent"), "--mc", str(runs["mc"]), "--wake", str(runs["wake"]),
                        "--gds", str(built_gds / "cgm_bias.gds"), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "plots: " in result.stderr and "is missing" in result.stderr
    assert not list(tmp_path.glob("*.png"))
