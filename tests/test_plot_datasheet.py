import importlib.util
import struct
import subprocess
import sys

import pytest

SCRIPT = "doc/plot_datasheet.py"
CASES = "tests/cases"

spec = importlib.util.spec_from_file_location("plot_datasheet", SCRIPT)
plot_datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_datasheet)
PlotError = plot_datasheet.PlotError


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24]), len(data)


# VALUES

def test_values_known_answer():
    values = plot_datasheet.read_values(f"{CASES}/datasheet_values.csv")
    assert len(values) == 11
    assert values[3] == {"row": "hbt_vce", "where": "fast_hot", "value": 1.22673, "unit": "V", "netlist": "schematic"}


@pytest.mark.parametrize("name, message", [
    ("datasheet_values_garbled.csv", "is not a number"),
    ("datasheet_values_header.csv", "header"),
    ("missing.csv", "No such file"),
])
def test_values_refuse_bad_input(name, message):
    with pytest.raises(PlotError, match=message):
        plot_datasheet.read_values(f"{CASES}/{name}")


def test_values_refuse_header_alone(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(PlotError, match="no data rows"):
        plot_datasheet.read_values(tmp_path / "values.csv")


# WORST FIGURE

def entries(*values):
    return [{"value": value, "where": f"run {index}"} for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(1.21859, 1.22673), (1.22673, 1.21859)])
def test_worst_under_a_max_is_the_greatest(values):
    assert plot_datasheet.worst(entries(*values), high=1.6)["value"] == 1.22673


@pytest.mark.parametrize("values", [(31.38, 27.93), (27.93, 31.38)])
def test_worst_over_a_min_is_the_least(values):
    assert plot_datasheet.worst(entries(*values), low=25.0)["value"] == 27.93


@pytest.mark.parametrize("values", [(437.5, 545.0), (545.0, 437.5), (365.0, 512.2), (512.2, 365.0)])
def test_worst_in_a_window_is_nearest_either_end(values):
    expected = 545.0 if 545.0 in values else 365.0
    assert plot_datasheet.worst(entries(*values), low=350.0, high=550.0)["value"] == expected


def test_worst_needs_figures_and_a_limit():
    with pytest.raises(PlotError):
        plot_datasheet.worst([], high=1.6)
    with pytest.raises(PlotError):
        plot_datasheet.worst(entries(1.0))


# LIMITS AND TABLE

def test_limits_read_the_included_rows_first():
    limits = plot_datasheet.read_limits(f"{CASES}/datasheet_limits.toml")
    assert list(limits) == ["fundamental", "third_harmonic", "model_agreement", "phase_noise", "hbt_vce"]
    assert limits["fundamental"]["min"] == 16.0 and limits["fundamental"]["max"] == 24.0
    assert limits["phase_noise"]["stretch"]


def test_limits_refuse_a_missing_include(tmp_path):
    (tmp_path / "config.toml").write_text('include = "tests/cases/nothing.toml"\n')
    with pytest.raises(PlotError, match="No such file"):
        plot_datasheet.read_limits(tmp_path / "config.toml")


def test_table_known_answer():
    result = run("table", f"{CASES}/datasheet_values.csv", "--config", f"{CASES}/datasheet_limits.toml")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[2] == "| fundamental | 16 to 24 | 22.0925 | GHz | tt bank=0 | schematic |"
    assert lines[3] == "| third_harmonic | at least 25 | 27.93 | % | fast_hot | layout |"
    assert lines[4] == "| model_agreement | at most 1 | not measured | dB | | |"
    assert lines[6] == "| hbt_vce | at most 1.6 | 1.22673 | V | fast_hot | schematic |"


def test_table_fails_on_garbled_values():
    result = run("table", f"{CASES}/datasheet_values_garbled.csv", "--config", f"{CASES}/datasheet_limits.toml")
    assert result.returncode == 1
    assert "is not a number" in result.stderr


# MODEL SWEEP RECORDS

def test_sweep_known_answer():
    records = plot_datasheet.read_sweep(f"{CASES}/model_sweep_small.csv")
    assert [record["status"] for record in records] == ["ok", "ok", "outside", "failed"]
    assert records[1]["bank"] == 10 and records[1]["code"] == 6 and records[1]["amplitude_mv"] == 512.0
    assert records[3]["code"] is None and records[3]["amplitude_mv"] is None


@pytest.mark.parametrize("name, message", [
    ("model_sweep_garbled.csv", "status"),
    ("model_sweep_bank.csv", "bank 16"),
    ("missing.csv", "No such file"),
])
def test_sweep_refuses_bad_input(name, message):
    with pytest.raises(PlotError, match=message):
        plot_datasheet.read_sweep(f"{CASES}/{name}")


def test_curves_known_answer():
    curves = plot_datasheet.read_curves(f"{CASES}/model_curves_small.csv")
    assert curves[("tt", "tuning bank 0")] == ([0.0, 1.2], [56.1, 66.6])
    assert curves[("tt", "amplitude")] == ([0.0, 7.0], [180.0, 620.0])
    assert plot_datasheet.corners_of(curves, "startup") == ["tt"]


def test_curves_refuse_x_going_back():
    with pytest.raises(PlotError, match="does not increase"):
        plot_datasheet.read_curves(f"{CASES}/model_curves_garbled.csv")


# PLOTS

def test_calibration_plot_is_small(tmp_path):
    result = run("curves", "--values", f"{CASES}/datasheet_values.csv", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    size, length = png_size(tmp_path / "calibrated_amplitude.png")
    assert size == (640, 400)
    assert length < 100_000


def test_model_plots_need_every_tuning_curve(tmp_path):
    result = run("curves", "--model", f"{CASES}/model_curves_small.csv", "--out", tmp_path)
    assert result.returncode == 1
    assert "no curve 'tuning bank 1' at corner tt" in result.stderr


def test_model_plots_are_small(tmp_path):
    lines = ["corner,curve,x,y"]
    for corner in ("tt", "slow_cold", "fast_hot"):
        for bank in range(16):
            lines += [f"{corner},tuning bank {bank},0.0,{66 - bank * 0.7}", f"{corner},tuning bank {bank},1.2,{68 - bank * 0.7}"]
        lines += [f"{corner},amplitude,{code},{200 + 50 * code}" for code in range(8)]
        lines += [f"{corner},startup,{step * 0.1:.1f},{min(1.0, step * 0.05)}" for step in range(40)]
    (tmp_path / "curves.csv").write_text("\n".join(lines) + "\n")
    result = run("curves", "--model", tmp_path / "curves.csv", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in ("tuning_curves.png", "gain_codes.png", "startup_envelope.png"):
        size, length = png_size(tmp_path / name)
        assert size == (640, 400)
        assert length < 100_000
        assert f"Generated by doc/plot_datasheet.py from {tmp_path / 'curves.csv'}".encode() in (tmp_path / name).read_bytes()


def test_plots_name_the_run_of_their_input(tmp_path):
    result = run("curves", "--sweep", f"{CASES}/model_sweep_small.csv", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    first = open(f"{CASES}/model_sweep_small.csv").readline().strip().lstrip("# ")
    assert first and first.encode() in (tmp_path / "model_calibration.png").read_bytes()


def test_curves_need_an_input(tmp_path):
    result = run("curves", "--out", tmp_path)
    assert result.returncode == 1


def test_sweep_plot_is_small(tmp_path):
    result = run("curves", "--sweep", f"{CASES}/model_sweep_small.csv", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    size, length = png_size(tmp_path / "model_calibration.png")
    assert size == (640, 400)
    assert length < 100_000
