import os
import sys

import numpy as np
import pytest

from kokako import bench
from kokako.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tune  # noqa: E402

F0 = 20.16e9


# FREQUENCY

def test_settled_frequency_of_known_sine():
    t = np.arange(0, 2.5e-9, 0.25e-12)
    v = 0.2 * np.sin(2 * np.pi * F0 * t)
    assert tune.settled_frequency(t, v, 1.7e-9) == pytest.approx(F0, rel=1e-4)


def test_settled_frequency_rejects_a_drifting_tone():
    t = np.arange(0, 2.5e-9, 0.25e-12)
    drift = F0 * (1 + 0.04 * (t - 1.7e-9) / 0.8e-9)
    v = np.sin(2 * np.pi * np.cumsum(drift) * 0.25e-12)
    with pytest.raises(MeasureError):
        tune.settled_frequency(t, v, 1.7e-9)


# OVERLAP OF ADJACENT CODES

def test_overlap_known_answer():
    ranges = [(20.0e9, 20.5e9), (19.6e9, 20.1e9), (19.3e9, 19.65e9)]
    assert tune.code_overlap(ranges) == pytest.approx(0.05e9)


@pytest.mark.parametrize("flip", [False, True])
def test_overlap_in_both_orders(flip):
    ranges = [(20.0e9, 20.5e9), (19.6e9, 20.1e9), (19.3e9, 19.65e9)]
    if flip:
        ranges = ranges[::-1]
    assert tune.code_overlap(ranges) == pytest.approx(0.05e9)


def test_gap_is_negative():
    assert tune.code_overlap([(20.0e9, 20.5e9), (19.5e9, 19.8e9)]) == pytest.approx(-0.2e9)


@pytest.mark.parametrize("ranges", [
    [(20.0e9, 20.5e9)],
    [(20.0e9, 20.5e9), (19.9e9, 19.6e9)],
    [(20.0e9, 20.5e9), (float("nan"), 20.1e9)],
    [],
])
def test_overlap_rejects_garbled_ranges(ranges):
    with pytest.raises(MeasureError):
        tune.code_overlap(ranges)


# BAND EDGES

RANGES = [(20.6e9, 21.4e9), (20.2e9, 20.9e9), (19.8e9, 20.4e9)]


def test_edge_code_picks_the_most_central_range():
    assert tune.edge_code(RANGES, 20.3e9) == (2, None)
    assert tune.edge_code(RANGES, 20.8e9) == (0, None)


def test_edge_code_falls_back_to_the_nearest_end():
    assert tune.edge_code(RANGES, 19.0e9) == (2, "low")
    assert tune.edge_code(RANGES, 22.0e9) == (0, "high")
    assert tune.edge_code(RANGES[::-1], 19.0e9) == (0, "low")


def test_edge_code_fails_in_a_gap():
    with pytest.raises(MeasureError):
        tune.edge_code([(20.6e9, 21.4e9), (19.8e9, 20.4e9)], 20.5e9)


def test_vtune_for_known_answer():
    vtunes = [0.0, 0.6, 1.2]
    frequencies = [20.0e9, 20.3e9, 20.4e9]
    assert tune.vtune_for(vtunes, frequencies, 20.15e9) == pytest.approx(0.3)
    assert tune.vtune_for(vtunes, frequencies, 20.35e9) == pytest.approx(0.9)


@pytest.mark.parametrize("vtunes, frequencies, target", [
    ([0.0, 0.6, 1.2], [20.0e9, 20.3e9, 20.4e9], 20.5e9),
    ([0.0, 0.6, 1.2], [20.4e9, 20.3e9, 20.0e9], 20.2e9),
    ([0.0, 0.6], [20.0e9, 20.3e9, 20.4e9], 20.2e9),
    ([0.0], [20.0e9], 20.0e9),
])
def test_vtune_for_rejects_bad_sweeps(vtunes, frequencies, target):
    with pytest.raises(MeasureError):
        tune.vtune_for(vtunes, frequencies, target)


def test_write_edges_keeps_other_corners(tmp_path):
    path = tmp_path / "edges.toml"
    path.write_text("# old\n\n[tt]\nlow = {bank = 9, vtune = 0.0}\n\n[fast_hot]\nlow = {bank = 3, vtune = 1.3}\n")
    tune.write_edges("tt", {"low": (12, 0.25, 58.32), "high": (1, 1.1, 62.64)}, str(path))
    text = path.read_text()
    assert text.startswith(f"# Written by `{tune.EDGES_COMMAND}`")
    assert "low = {bank = 12, vtune = 0.2500}" in text
    assert "high = {bank = 1, vtune = 1.1000}" in text
    assert "[fast_hot]\nlow = {bank = 3, vtune = 1.3}" in text
    assert "bank = 9" not in text
    assert bench.band_edges("tt", str(path)) == [("low", 12, 0.25), ("high", 1, 1.1)]
