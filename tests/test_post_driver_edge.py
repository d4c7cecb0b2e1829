import os
import subprocess
import sys

import pytest

from test_posts import ROOT, Piecewise

SOURCE, VDD, ERST = 3.3, 3.3, 2.5
ORDER = ["rdrx_in", "rst_in", "rdr", "erdr"]


def edge_columns(offsets, levels=None, starts=(100, 1100, 2100), end=3000, rst_delay=10):
    """Resets with known answers, times in ns.

    Per reset at P: RDRX from P to P+222, the RST source from P+10 to P+212, starting to
    fall at P+211.01 (99% of its swing). ERDR sits at its level, and RDR sits `offset`
    above it from P+150 to P+211.01, then 20 mV higher at the 50% fall of RST.
    """
    levels = levels or [1.4] * len(starts)
    trace = Piecewise()
    trace.add("rdr", (0, VDD))
    trace.add("erdr", (0, 1.4))
    trace.add("rst_in", (0, ERST))
    for start, offset, level in zip(starts, offsets, levels):
        trace.add("rdrx_in", (start, 0), (start + 1, SOURCE), (start + 221, SOURCE), (start + 222, 0))
        trace.add("rst_in", (start + rst_delay, ERST), (start + rst_delay + 1, SOURCE), (start + 211, SOURCE),
                  (start + 212, ERST))
        trace.add("erdr", (start, 1.4), (start + 5, level), (start + 215, level), (start + 230, 1.4))
        trace.add("rdr", (start + 1, VDD), (start + 3, level + 0.05), (start + 150, level + offset),
                  (start + 211.01, level + offset), (start + 211.5, level + offset + 0.02),
                  (start + 222, level + 0.02), (start + 224, VDD))
    return trace.columns(ORDER, end)


def run_edge(run_post, tmp_path, write_table, columns):
    write_table(tmp_path / "driver_edge.txt", columns)
    return run_post("post_driver_edge", tmp_path)


@pytest.mark.parametrize("offsets", [(0.001, -0.003, 0.002), (0.002, 0.001, -0.003), (-0.003, 0.002, 0.001)])
def test_driver_edge_worst_reset(run_post, tmp_path, write_table, offsets):
    code, figures, errors = run_edge(run_post, tmp_path, write_table, edge_columns(offsets))
    assert code == 0, errors
    assert list(figures) == ["rdr_error_mv"]
    assert figures["rdr_error_mv"] == pytest.approx(3.0, abs=1e-6)


def test_driver_edge_against_the_erdr_pin(run_post, tmp_path, write_table):
    # ERDR at 1.39 V in the second reset, where RDR is 1 mV above it and 9 mV under 1.4 V
    columns = edge_columns((0.0005, 0.001, 0.0002), levels=[1.4, 1.39, 1.4])
    code, figures, errors = run_edge(run_post, tmp_path, write_table, columns)
    assert code == 0, errors
    assert figures["rdr_error_mv"] == pytest.approx(1.0, abs=1e-6)


def test_driver_edge_two_resets(run_post, tmp_path, write_table):
    columns = edge_columns((0.004, -0.0015), starts=(100, 1100), end=2000)
    code, figures, errors = run_edge(run_post, tmp_path, write_table, columns)
    assert code == 0, errors
    assert figures["rdr_error_mv"] == pytest.approx(4.0, abs=1e-6)


def test_driver_edge_fails_on_one_reset(run_post, tmp_path, write_table):
    columns = edge_columns((0.001,), starts=(100,), end=1000)
    code, figures, errors = run_edge(run_post, tmp_path, write_table, columns)
    assert code != 0 and figures == {} and "at least two resets" in errors


def test_driver_edge_fails_when_rst_leaves_rdrx(run_post, tmp_path, write_table):
    # RST rising 5 ns ahead of RDRX is a bench with its edges swapped
    columns = edge_columns((0.001, 0.002, 0.003), rst_delay=-5)
    code, figures, errors = run_edge(run_post, tmp_path, write_table, columns)
    assert code != 0 and figures == {} and "holds 0 RST pulses" in errors


def test_driver_edge_fails_on_missing_column(run_post, tmp_path, write_table):
    columns = edge_columns((0.001, 0.002, 0.003))
    del columns["erdr"]
    code, figures, errors = run_edge(run_post, tmp_path, write_table, columns)
    assert code != 0 and figures == {} and "missing column erdr" in errors


def test_driver_edge_fails_on_garbled_table(run_post, tmp_path):
    (tmp_path / "driver_edge.txt").write_text("time rdrx_in rst_in rdr erdr\n0 0 2.5 3.3 1.4\n1e-9 0 2.5 x 1.4\n")
    code, figures, errors = run_post("post_driver_edge", tmp_path)
    assert code != 0 and figures == {} and "line 3" in errors


def test_driver_edge_fails_on_empty_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/post_driver_edge.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0 and result.stdout == ""
    assert "driver_edge.txt is missing" in result.stderr
