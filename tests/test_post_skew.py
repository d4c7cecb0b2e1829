import os
import subprocess
import sys

import pytest

from test_posts import ROOT, reset_columns


def run_skew(run_post, tmp_path, write_table, columns):
    write_table(tmp_path / "reset.txt", columns)
    return run_post("post_skew", tmp_path)


def expected(leading, trailing):
    figures = {"skew_ns": max(abs(value) for value in leading + trailing)}
    for index, (lead, trail) in enumerate(zip(leading, trailing)):
        figures[f"skew_ns_leading_{index}"] = lead
        figures[f"skew_ns_trailing_{index}"] = trail
    return figures


def check(figures, wanted):
    assert list(figures)[0] == "skew_ns"
    assert set(figures) == set(wanted)
    for name, value in wanted.items():
        assert figures[name] == pytest.approx(value, abs=1e-6), name


def test_skew_known_run(run_post, tmp_path, write_table):
    # RDR's midpoints at P+3 and Q+3, RST's at P+12.5 and, the inputs 10 ns apart at both
    # ends, so the lines lose 0.5 ns of guard at the leading edge and gain 0.5 ns at the trailing one
    code, figures, errors = run_skew(run_post, tmp_path, write_table, reset_columns())
    assert code == 0, errors
    check(figures, expected([-0.5] * 3, [0.5] * 3))


@pytest.mark.parametrize("rst_shift, worst", [([2.9, 0, 1.5], 2.4), ([1.5, 0, 2.9], 2.4), ([-3, 0, -2], 3.5),
                                              ([-2, 0, -3], 3.5)])
def test_skew_worst_leading_edge(run_post, tmp_path, write_table, rst_shift, worst):
    code, figures, errors = run_skew(run_post, tmp_path, write_table, reset_columns(rst_shift=rst_shift))
    assert code == 0, errors
    check(figures, expected([shift - 0.5 for shift in rst_shift], [0.5] * 3))
    assert figures["skew_ns"] == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("rdr_shift", [[0, -3.2, -1], [-1, 0, -3.2]])
def test_skew_worst_trailing_edge(run_post, tmp_path, write_table, rdr_shift):
    code, figures, errors = run_skew(run_post, tmp_path, write_table, reset_columns(rdr_shift=rdr_shift))
    assert code == 0, errors
    check(figures, expected([-0.5] * 3, [shift + 0.5 for shift in rdr_shift]))
    assert figures["skew_ns"] == pytest.approx(2.7, abs=1e-6)


def test_skew_follows_the_inputs_lead(run_post, tmp_path, write_table):
    # RSTX rising 2 ns later in every pulse leaves RST 2 ns ahead of where the inputs put it
    columns = reset_columns()
    t = columns["time"] * 1e9
    shifted = reset_columns()
    for start in (100, 4100, 8100):
        rising = (t >= start + 9) & (t <= start + 13)
        shifted["rstx_in"][rising] = [3.3 * min(max(time - (start + 11.5), 0.0), 1.0) for time in t[rising]]
    code, figures, errors = run_skew(run_post, tmp_path, write_table, shifted)
    assert code == 0, errors
    check(figures, expected([-2.5] * 3, [0.5] * 3))


@pytest.mark.parametrize("kind, reason", [
    ("missing column", "missing column rst"),
    ("rst never rises", "RST falling edge in pulse 1"),
    ("rdr stuck high", "RDR"),
])
def test_skew_fails_on_broken_run(run_post, tmp_path, write_table, kind, reason):
    columns = reset_columns()
    t = columns["time"]
    if kind == "missing column":
        del columns["rst"]
    elif kind == "rst never rises":
        columns["rst"] = columns["rst"].copy()
        columns["rst"][(t > 4000e-9) & (t < 4500e-9)] = 2.5
    elif kind == "rdr stuck high":
        columns["rdr"][(t > 4000e-9) & (t < 5000e-9)] = 3.28
    code, figures, errors = run_skew(run_post, tmp_path, write_table, columns)
    assert code != 0 and figures == {}
    assert reason in errors


def test_skew_fails_on_garbled_table(run_post, tmp_path, write_table):
    path = tmp_path / "reset.txt"
    write_table(path, reset_columns())
    lines = path.read_text().splitlines()
    lines[12] = lines[12].replace(lines[12].split()[6], "1.4.0", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, errors = run_post("post_skew", tmp_path)
    assert code != 0 and figures == {} and "line 13" in errors


def test_skew_fails_on_empty_folder(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "benches/post_skew.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0 and result.stdout == ""
    assert "reset.txt is missing" in result.stderr
