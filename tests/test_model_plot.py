import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import model_plot  # noqa: E402


def write_reset(path, undershoot):
    """Two RDRX pulses, ERDR dipping by undershoot after the second rise and settling."""
    time = np.linspace(0, 4e-6, 4001)
    rdrx = np.where(((time > 0.5e-6) & (time < 1.5e-6)) | ((time > 2e-6) & (time < 3e-6)), 3.3, 0.0)
    after = np.clip(time - 2e-6, 0, None)
    erdr = 1.4 - undershoot * (after > 0) * np.exp(-after / 50e-9)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [" time rdrx_in erdr"] + [f" {t:.9e} {r:.6e} {e:.9e}" for t, r, e in zip(time, rdrx, erdr)]
    path.write_text("\n".join(lines) + "\n")


def test_edge_window_known_answer(tmp_path):
    path = tmp_path / "reset.txt"
    write_reset(path, 0.02)
    time, erdr = model_plot.erdr_after_edge(str(path), "lp")
    assert time[0] == pytest.approx(-20, abs=1.5) and time[-1] == pytest.approx(500, abs=1.5)
    assert np.min(erdr) == pytest.approx(-20, rel=0.05)
    assert erdr[-1] == 0


def test_draws_every_corner_and_fails_on_a_missing_run(tmp_path):
    for corner in model_plot.CORNERS:
        for regulator in model_plot.REGULATORS:
            for mode in model_plot.MODES:
                write_reset(tmp_path / "model" / corner / f"{regulator}_{mode}" / "reset.txt", 0.015)
    out = tmp_path / "plot.png"
    assert model_plot.main(["--run", str(tmp_path), "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    os.remove(tmp_path / "model" / "tt" / "model_lp" / "reset.txt")
    assert model_plot.main(["--run", str(tmp_path), "--out", str(tmp_path / "again.png")]) == 1
