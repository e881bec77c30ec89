import importlib.util
import math
import os

import pytest

CASES = "tests/cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model_sweep = load("model_sweep", "benches/model_sweep.py")
plot_datasheet = load("plot_datasheet", "doc/plot_datasheet.py")
SweepError = model_sweep.SweepError


def parameters(**changes):
    values = {"vtune_low_v": 0.0, "vtune_high_v": 1.2, "kick_v": 1e-3, "osc_h1_v": 0.6,
              "startup_t90_s": 1.7e-9, "osc_h3_v": 0.2}
    for bank in range(16):
        values[f"f0_bank{bank}_low_hz"] = 18.7e9 - bank * 0.15e9
        values[f"f0_bank{bank}_high_hz"] = 22.2e9 - bank * 0.2e9
    for code in range(8):
        values[f"gain_code{code}_v_per_v"] = 1.1 + 0.25 * code
    values.update(changes)
    return values


# MODEL CURVES

def test_tuning_line_is_three_times_the_fundamental():
    assert model_sweep.tuning_line(parameters(), 2) == ([0.0, 1.2], [pytest.approx(55.2), pytest.approx(65.4)])


def test_tuning_line_needs_a_rising_vtune_range():
    with pytest.raises(SweepError):
        model_sweep.tuning_line(parameters(vtune_high_v=0.0), 0)


def test_code_amplitudes_known_answer():
    amplitudes = model_sweep.code_amplitudes(parameters())
    assert amplitudes[0] == pytest.approx(220.0)
    assert amplitudes[7] == pytest.approx(570.0)


def test_code_amplitudes_need_every_code():
    values = parameters()
    del values["gain_code5_v_per_v"]
    with pytest.raises(SweepError, match="gain_code5_v_per_v"):
        model_sweep.code_amplitudes(values)


def test_startup_envelope_starts_at_the_kick_and_reaches_90_percent_at_t90():
    start, at_t90, late = model_sweep.startup_envelope(parameters(), [0.0, 1.7e-9, 10e-9])
    assert start == pytest.approx(1e-3 / 0.6)
    assert at_t90 == pytest.approx(0.9)
    assert 0.99 < late <= 1.0


def test_startup_envelope_refuses_a_kick_above_the_amplitude():
    with pytest.raises(SweepError):
        model_sweep.startup_envelope(parameters(kick_v=0.7), [0.0])


# SETTINGS AND STATUS

def test_settings_hold_every_code_at_both_ends_and_the_edges():
    rows = model_sweep.settings("tt", 1.2, f"{CASES}/band_edges_small.toml")
    assert len(rows) == 34
    assert rows[0] == ("bank 0 vtune 0", 0, 0.0)
    assert rows[31] == ("bank 15 vtune vcc", 15, 1.2)
    assert rows[32:] == [("low edge", 9, 0.0), ("high edge", 2, 1.2)]


@pytest.mark.parametrize("corner", ["slow_cold", "nocorner"])
def test_settings_refuse_bad_edges(corner):
    with pytest.raises(SweepError):
        model_sweep.settings(corner, 1.1, f"{CASES}/band_edges_small.toml")


@pytest.mark.parametrize("amplitude, expected", [(350.0, "ok"), (550.0, "ok"), (349.9, "outside"),
                                                 (550.1, "outside"), (138.3, "outside")])
def test_status_against_the_window(amplitude, expected):
    assert model_sweep.status(amplitude) == expected


# SWEEP AND RECORD

def fake_calibrator(params_path, bank, vtune, folder):
    if bank == 3 and vtune > 0:
        raise RuntimeError("no done within 64 clocks")
    return bank % 8, 300.0 + 20 * bank, 60.0


def test_sweep_records_codes_failures_and_a_missing_corner(tmp_path):
    params = tmp_path / "tt.params"
    params.write_text("written by the test\n")
    records, curves = model_sweep.sweep(
        ["tt", "ss_bcs_hot"], str(tmp_path), 2, calibrator=fake_calibrator, reader=lambda path: parameters(),
        runs={"tt": str(params), "ss_bcs_hot": "no lo_model.params (signoff sim exit 1)"},
        edges=f"{CASES}/band_edges_two.toml", supplies={"tt": 1.2, "ss_bcs_hot": 1.1})
    assert len(records) == 68
    tt = {record[1]: record for record in records if record[0] == "tt"}
    assert tt["bank 2 vtune 0"][4:8] == [2, "340.0", "60.000", "outside"]
    assert tt["bank 3 vtune 0"][4:8] == [3, "360.0", "60.000", "ok"]
    assert tt["bank 3 vtune vcc"][7:] == ["failed", "no done within 64 clocks"]
    assert all(record[7] == "failed" for record in records if record[0] == "ss_bcs_hot")
    assert len(curves) == 16 * 2 + 8 + model_sweep.STARTUP_POINTS
    assert {row[0] for row in curves} == {"tt"}

    model_sweep.write_record(str(tmp_path), records, curves, ["tt", "ss_bcs_hot"], "test run")
    read = plot_datasheet.read_sweep(tmp_path / "model_sweep.csv")
    assert len(read) == 68 and read[0]["code"] == 0 and read[0]["amplitude_mv"] == 300.0
    assert plot_datasheet.read_curves(tmp_path / "model_curves.csv")[("tt", "amplitude")][1][7] == pytest.approx(570.0)
    text = (tmp_path / "model_sweep.md").read_text()
    assert "| tt | 34 | 0, 1, 2, 3, 4, 5, 6, 7 | 300.0 to 600.0 | 12 | 1 |" in text
    assert "| ss_bcs_hot | 34 |  |  | 0 | 34 |" in text
    assert "- tt, bank 3 vtune vcc: failed, no done within 64 clocks" in text
    assert "- ss_bcs_hot: every setting failed, no lo_model.params (signoff sim exit 1)" in text
