import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import sizing_tables  # noqa: E402


def test_crossing_rising_known_answer():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 10.0, 20.0, 30.0])
    assert sizing_tables.crossing(x, y, 15.0) == pytest.approx(1.5)


def test_crossing_falling_known_answer():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([30.0, 20.0, 10.0, 0.0])
    assert sizing_tables.crossing(x, y, 25.0) == pytest.approx(0.5)


def test_crossing_not_reached_is_nan():
    x = np.array([0.0, 1.0, 2.0])
    y = np.array([0.0, 1.0, 2.0])
    assert math.isnan(sizing_tables.crossing(x, y, 5.0))


def test_crossing_at_first_sample_is_nan():
    x = np.array([0.0, 1.0, 2.0])
    y = np.array([3.0, 4.0, 5.0])
    assert math.isnan(sizing_tables.crossing(x, y, 2.0))


def test_junction_areas_follow_width():
    text = sizing_tables.junction(4.0)
    assert "ad=1.16" in text and "as=1.16" in text
    assert "pd=8.58" in text and "ps=8.58" in text


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sizing_tables, "LIBRARY", str(tmp_path / "nokit" / "sky130.lib.spice"))
    monkeypatch.setattr(sys, "argv", ["sizing_tables.py", "--out", str(tmp_path / "tables")])
    assert sizing_tables.main() == 1
