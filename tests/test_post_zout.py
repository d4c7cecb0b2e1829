"""ERDR output impedance figures of benches/post_zout.py."""

import numpy as np
import pytest

FREQUENCY = np.logspace(0, 9, 181)


def impedance(low, corner, frequency=FREQUENCY):
    """|Z| = low (1 + f / corner) / (1 + (f / 100 MHz)^2), which peaks near 100 MHz."""
    magnitude = low * (1 + frequency / corner) / (1 + (frequency / 1e8) ** 2)
    return {"frequency": frequency, "zmag": magnitude, "zphase": np.zeros_like(frequency)}


def write_both(folder, write_table, fast=None, slow=None):
    write_table(folder / "zout_fast.txt", fast or impedance(2.0, 1e4))
    write_table(folder / "zout_lp.txt", slow or impedance(10.0, 1e3))


def test_known_impedance(run_post, tmp_path, write_table):
    write_both(tmp_path, write_table)
    code, figures, errors = run_post("post_zout", tmp_path)
    assert code == 0, errors
    assert figures["zout_fast_dc_ohm"] == pytest.approx(2.0002, rel=1e-5)
    assert figures["zout_fast_1mhz_ohm"] == pytest.approx(2.0 * 101 / 1.0001, rel=1e-4)
    assert figures["zout_lp_dc_ohm"] == pytest.approx(10.01, rel=1e-5)
    assert figures["zout_lp_1mhz_ohm"] == pytest.approx(10.0 * 1001 / 1.0001, rel=1e-4)
    assert figures["zout_fast_peak_ohm"] == pytest.approx(2.0 * 10001 / 2, rel=1e-3)
    assert figures["zout_fast_peak_mhz"] == pytest.approx(100, rel=0.01)


def test_1mhz_between_points(run_post, tmp_path, write_table):
    # |Z| proportional to f above the corner, so log-log interpolation is exact
    frequency = np.logspace(0, 9, 10) * 1.5
    write_both(tmp_path, write_table, fast=impedance(2.0, 1e-3, frequency), slow=impedance(10.0, 1e-3, frequency))
    code, figures, errors = run_post("post_zout", tmp_path)
    assert code == 0, errors
    assert figures["zout_fast_1mhz_ohm"] == pytest.approx(2.0 * 1e9 / 1.0001, rel=2e-3)


def test_fails_on_missing_file(run_post, tmp_path, write_table):
    write_table(tmp_path / "zout_fast.txt", impedance(2.0, 1e4))
    code, figures, errors = run_post("post_zout", tmp_path)
    assert code != 0 and figures == {} and "zout_lp.txt is missing" in errors


def test_fails_on_garbled_line(run_post, tmp_path, write_table):
    write_both(tmp_path, write_table)
    path = tmp_path / "zout_lp.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_post("post_zout", tmp_path)
    assert code != 0 and figures == {} and "line 6" in errors


@pytest.mark.parametrize("frequency, reason", [
    (np.logspace(1.5, 8, 30), "above 10 Hz"),
    (np.logspace(0, 5.9, 30), "1 MHz"),
])
def test_fails_on_short_sweep(run_post, tmp_path, write_table, frequency, reason):
    write_both(tmp_path, write_table, fast=impedance(2.0, 1e4, frequency))
    code, figures, errors = run_post("post_zout", tmp_path)
    assert code != 0 and figures == {} and reason in errors


def test_fails_on_zero_magnitude(run_post, tmp_path, write_table):
    slow = impedance(10.0, 1e3)
    slow["zmag"][7] = 0.0
    write_both(tmp_path, write_table, slow=slow)
    code, figures, errors = run_post("post_zout", tmp_path)
    assert code != 0 and figures == {} and "positive" in errors
