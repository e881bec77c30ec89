import importlib.util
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
    """A model whose code c gives (c + 1) x 100 mV at the quad, with its tuning points at 0, 0.3 and 1.2 V."""
    values = {"vtune_low_v": 0.0, "vtune_mid_v": 0.3, "vtune_high_v": 1.2, "kick_v": 1e-3, "osc_h1_v": 0.6,
              "startup_t90_s": 1.5e-9, "f_lo_lower_hz": 54e9, "f_lo_upper_hz": 66e9, "osc_h3_lower_v": 0.1,
        "osc_h3_upper_v": 0.1, "gain_rise_s": 0.2e-9, "gain_fall_s": 0.1e-9,
              "threshold_v": 0.45, "comp_offset_v": 0.0, "comp_delay_s": 0.6e-9, "tap_v": 0.4}
    for bank in range(16):
        values[f"f0_bank{bank}_low_hz"] = 18e9 - 0.1e9 * bank
        values[f"f0_bank{bank}_mid_hz"] = 21e9 - 0.1e9 * bank
        values[f"f0_bank{bank}_high_hz"] = 22e9 - 0.1e9 * bank
    for code in range(8):
        values[f"gain_lower_code{code}_v_per_v"] = code + 1.0
        values[f"gain_upper_code{code}_v_per_v"] = code + 1.0
    values.update(changes)
    return values


# MODEL CURVES

def small_output(case="model_curves_output.log"):
    text = open(os.path.join(CASES, case)).read()
    return model_sweep.read_curve_output(text, banks=2, vtune_points=3, codes=2, startup_points=3)


def test_curve_output_known_answers():
    found = small_output()
    assert found["tuning"][1] == ([0.0, 0.6, 1.2], [5.34e10, 5.94e10, 6.24e10])
    assert found["amplitude"] == [0.2, 0.45]
    assert found["startup"] == ([0.001, 1.001, 2.001], [1e-4, 0.18, 0.2], [2e-4, 0.36, 0.4])


def test_curve_rows_scale_to_ghz_millivolts_and_the_settled_amplitude():
    rows = model_sweep.curve_rows("tt", small_output())
    assert ["tt", "tuning bank 0", 0.6, pytest.approx(60.0)] in rows
    assert ["tt", "amplitude", 1, pytest.approx(450.0)] in rows
    assert [row[3] for row in rows if row[1] == "startup"] == pytest.approx([5e-4, 0.9, 1.0])


@pytest.mark.parametrize("case, message", [
    ("model_curves_garbled.log", "is not a number"),
    ("model_curves_repeated.log", "given twice"),
    ("model_curves_repeated_vtune.log", "repeats or falls"),
    ("model_curves_truncated.log", "no end line"),
    ("model_curves_missing.log", "lack 3 tuning points"),
    ("model_curves_short_line.log", "not a curve line"),
])
def test_curve_output_refuses_a_bad_run(case, message):
    with pytest.raises(SweepError, match=message):
        small_output(case)


def test_curve_output_refuses_an_empty_run():
    with pytest.raises(SweepError, match="no end line"):
        model_sweep.read_curve_output("")


def write_params(path, values):
    path.write_text("".join(f"{name} {value:.9g}\n" for name, value in values.items()))
    return str(path)


def test_model_curves_from_the_model_itself(tmp_path):
    values = parameters()
    found = model_sweep.model_curves(write_params(tmp_path / "lo.params", values), 1.2, str(tmp_path), values,
                                     (0, 0.0))
    vtune, f_lo = found["tuning"][2]
    assert len(vtune) == model_sweep.VTUNE_POINTS and vtune[0] == 0.0 and vtune[-1] == pytest.approx(1.2)
    at = dict(zip([round(v, 3) for v in vtune], f_lo))
    assert at[0.0] == pytest.approx(53.4e9)
    assert at[0.3] == pytest.approx(62.4e9)
    assert at[0.75] == pytest.approx(63.9e9)
    assert at[1.2] == pytest.approx(65.4e9)
    assert found["amplitude"] == pytest.approx([0.1 * (code + 1) for code in range(8)], rel=1e-6)
    times, quad, tap = found["startup"]
    settled = found["amplitude"][0]
    assert quad[0] / settled == pytest.approx(1e-3 / 0.6, rel=0.01)
    assert tap[0] / 0.4 == pytest.approx(1e-3 / 0.6, rel=0.01)
    above = next(index for index, value in enumerate(quad) if value / settled >= 0.9)
    before, after = quad[above - 1] / settled, quad[above] / settled
    t90 = times[above - 1] + (0.9 - before) / (after - before) * (times[above] - times[above - 1])
    assert t90 == pytest.approx(1.5, abs=0.02)
    assert times[-1] == pytest.approx(2.5 * 1.5, abs=0.1)


def test_model_code_curve_is_taken_at_the_setting(tmp_path):
    values = parameters(**{f"gain_upper_code{code}_v_per_v": 2 * (code + 1.0) for code in range(8)})
    path = write_params(tmp_path / "lo.params", values)
    # bank 5 at 0.6 V puts f_lo at 62.5 GHz, 0.708 of the way from 54 to 66 GHz
    found = model_sweep.model_curves(path, 1.2, str(tmp_path / "middle"), values, (5, 0.6))
    assert found["amplitude"] == pytest.approx([0.1 * (code + 1) * (1 + 8.5 / 12) for code in range(8)], rel=1e-6)
    found = model_sweep.model_curves(path, 1.2, str(tmp_path / "lower"), values, (0, 0.0))
    assert found["amplitude"] == pytest.approx([0.1 * (code + 1) for code in range(8)], rel=1e-6)
    with pytest.raises(SweepError, match="curve run failed"):
        model_sweep.model_curves(path, 1.2, str(tmp_path / "bad"), values, (16, 0.0))


def test_model_curves_fail_on_a_bad_parameter_file(tmp_path):
    with pytest.raises(SweepError, match="curve run failed"):
        model_sweep.model_curves(os.path.join(CASES, "model_params_missing.params"), 1.2, str(tmp_path),
                                 parameters(), (0, 0.0))


def test_existing_runs_name_the_parameters_or_the_reason(tmp_path):
    good = tmp_path / "spec" / "model_params" / "tt"
    good.mkdir(parents=True)
    (good / "lo_model.params").write_text("written by the test\n")
    bad = tmp_path / "spec" / "model_params" / "fast_hot"
    bad.mkdir(parents=True)
    (bad / "command.log").write_text("CPU of the start-up run: 33 s\nmodel: the decision does not flip\n\n")
    runs = model_sweep.existing_runs(["tt", "fast_hot", "ss_bcs_hot"], str(tmp_path))
    assert runs["tt"] == str(good / "lo_model.params")
    assert runs["fast_hot"] == "no lo_model.params, model: the decision does not flip"
    assert runs["ss_bcs_hot"].startswith("no lo_model.params, no ")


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


CURVE_SETTINGS = []


def fake_curves(params_path, vdd, folder, params, setting):
    CURVE_SETTINGS.append(setting)
    if vdd > 1.2:
        raise SweepError("the model's curve run failed: test")
    return small_output()


def test_sweep_records_codes_failures_and_a_missing_corner(tmp_path):
    params = tmp_path / "tt.params"
    params.write_text("written by the test\n")
    records, curves, curve_failures = model_sweep.sweep(
        ["tt", "ss_bcs_hot"], str(tmp_path), 2, calibrator=fake_calibrator, reader=lambda path: parameters(),
        runs={"tt": str(params), "ss_bcs_hot": "no lo_model.params (signoff sim exit 1)"},
        edges=f"{CASES}/band_edges_two.toml", supplies={"tt": 1.2, "ss_bcs_hot": 1.1}, curve_runner=fake_curves)
    assert len(records) == 68
    assert (10, 0.2522) in CURVE_SETTINGS
    tt = {record[1]: record for record in records if record[0] == "tt"}
    assert tt["bank 2 vtune 0"][4:8] == [2, "340.0", "60.000", "outside"]
    assert tt["bank 3 vtune 0"][4:8] == [3, "360.0", "60.000", "ok"]
    assert tt["bank 3 vtune vcc"][7:] == ["failed", "no done within 64 clocks"]
    assert all(record[7] == "failed" for record in records if record[0] == "ss_bcs_hot")
    assert len(curves) == 2 * 3 + 2 + 3
    assert {row[0] for row in curves} == {"tt"}
    assert curve_failures == {"ss_bcs_hot": "no lo_model.params (signoff sim exit 1)"}

    model_sweep.write_record(str(tmp_path), records, curves, curve_failures, ["tt", "ss_bcs_hot"], "test run")
    read = plot_datasheet.read_sweep(tmp_path / "model_sweep.csv")
    assert len(read) == 68 and read[0]["code"] == 0 and read[0]["amplitude_mv"] == 300.0
    read_curves = plot_datasheet.read_curves(tmp_path / "model_curves.csv")
    assert read_curves[("tt", "amplitude")][1] == pytest.approx([200.0, 450.0])
    assert read_curves[("tt", "tuning bank 1")][1] == pytest.approx([53.4, 59.4, 62.4])
    text = (tmp_path / "model_sweep.md").read_text()
    assert "| tt | 34 | 0, 1, 2, 3, 4, 5, 6, 7 | 300.0 to 600.0 | 12 | 1 |" in text
    assert "| ss_bcs_hot | 34 |  |  | 0 | 34 |" in text
    assert "- tt, bank 3 vtune vcc: failed, no done within 64 clocks" in text
    assert "- ss_bcs_hot: every setting failed, no lo_model.params (signoff sim exit 1)" in text
    assert "- ss_bcs_hot: no lo_model.params (signoff sim exit 1)" in text


def test_uniform_needs_every_setting_run_and_equal():
    same = [["tt", "a", 0, "0", 6, "519.0", "", "ok", ""], ["tt", "b", 1, "0", 6, "519.0", "", "ok", ""]]
    differ = [["fast_hot", "a", 0, "0", 4, "496.9", "", "ok", ""], ["fast_hot", "b", 1, "0", 4, "497.0", "", "ok", ""]]
    failed = [["ss_bcs_hot", "a", 0, "0", 7, "138.3", "", "outside", ""], ["ss_bcs_hot", "b", 1, "0", "", "", "",
                                                                           "failed", "no done"]]
    assert model_sweep.uniform(same + differ + failed, ["tt", "fast_hot", "ss_bcs_hot"]) == ["tt"]
    assert model_sweep.uniform(differ[::-1] + same[::-1], ["fast_hot", "tt"]) == ["tt"]


def test_sweep_lists_a_failed_curve_run(tmp_path):
    params = tmp_path / "ss.params"
    params.write_text("written by the test\n")
    records, curves, curve_failures = model_sweep.sweep(
        ["ss_bcs_hot"], str(tmp_path), 2, calibrator=fake_calibrator, reader=lambda path: parameters(),
        runs={"ss_bcs_hot": str(params)}, edges=f"{CASES}/band_edges_two.toml", supplies={"ss_bcs_hot": 1.3},
        curve_runner=fake_curves)
    assert curves == []
    assert curve_failures == {"ss_bcs_hot": "the model's curve run failed: test"}
    assert sum(record[7] != "failed" for record in records) == 33
