import os
import sys

import numpy as np
import pytest

from test_post_modes import DROPS_MV, linear_columns

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import mode_plots  # noqa: E402
from measure import MeasureError  # noqa: E402

DECK = """* reset_linear_fast: whole column in linear mode, fast resets
iph1 sn1 0 dc 1p
iph2 sn2 0 dc 3.162p
IPH3 SN3 0 DC 10P
iph4 sn4 0 dc 31.62p
iph5 sn5 0 dc 100p
iph6 sn6 0 dc 316.2p
iph7 sn7 0 dc 1n
ileak sn0 0 dc 5p
.end
"""
CURRENTS = [0.0, 1e-12, 3.162e-12, 10e-12, 31.62e-12, 100e-12, 316.2e-12, 1e-9]


def linear_run(folder, write_table, drops=DROPS_MV, deck=DECK):
    folder.mkdir(parents=True, exist_ok=True)
    write_table(folder / "linear.txt", linear_columns(drops=drops))
    (folder / "run.sp").write_text(deck)
    return folder


def log_run(folder, write_table, lp_order=1):
    folder.mkdir(parents=True, exist_ok=True)
    decade = np.arange(-0.2, 3.2001, 0.05)
    for name, top in (("log_fast.txt", 2.4), ("log_lp.txt", 2.3)):
        iph = 1e-12 * 10 ** decade
        columns = {"v-sweep": decade, "iph": iph, "col": top - 1.1 - 0.08 * decade, "sn": top - 0.09 * decade}
        if name == "log_lp.txt" and lp_order < 0:
            columns = {key: value[::-1] for key, value in columns.items()}
        write_table(folder / name, columns)
    return folder


@pytest.mark.parametrize("text, value", [("1p", 1e-12), ("3.162p", 3.162e-12), ("10PA", 1e-11), ("1e-9", 1e-9),
                                         ("2.5", 2.5), ("1meg", 1e6), ("0.5u", 5e-7), (".1n", 1e-10)])
def test_spice_number(text, value):
    assert mode_plots.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["p1", "1..2p", "", "1x2"])
def test_spice_number_fails_on_garbled_value(text):
    with pytest.raises(MeasureError, match="SPICE number"):
        mode_plots.spice_number(text)


def test_photocurrents_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    assert mode_plots.photocurrents(str(tmp_path)) == pytest.approx(CURRENTS, rel=1e-12, abs=0)


def test_photocurrents_fail_without_lit_pixels(tmp_path):
    (tmp_path / "run.sp").write_text("* deck\niph1 sn1 0 dc 1p\n.end\n")
    with pytest.raises(MeasureError, match="fewer than two lit pixels"):
        mode_plots.photocurrents(str(tmp_path))
    with pytest.raises(MeasureError, match="missing"):
        mode_plots.photocurrents(str(tmp_path / "nowhere"))


def test_linear_response_known_answer(tmp_path, write_table):
    folder = linear_run(tmp_path / "fast", write_table)
    current, drop = mode_plots.linear_response(str(folder))
    assert current == pytest.approx(CURRENTS, rel=1e-12, abs=0)
    assert drop == pytest.approx(DROPS_MV, abs=1e-6)


def test_main_draws_both_plots(tmp_path, write_table):
    # the 1 pA pixel of the low-power run ends its frame above its reset level
    fast = linear_run(tmp_path / "fast", write_table)
    lp = linear_run(tmp_path / "lp", write_table, drops=(-0.8, -0.4) + tuple(2 * drop for drop in DROPS_MV[2:]))
    log = log_run(tmp_path / "log", write_table)
    out = tmp_path / "doc"
    out.mkdir()
    arguments = ["--linear-fast", str(fast), "--linear-lp", str(lp), "--log", str(log), "--out", str(out)]
    assert mode_plots.main(arguments) == 0
    for name in ("linear_response_tt.png", "log_mode_tt.png"):
        assert (out / name).stat().st_size > 1000


@pytest.mark.parametrize("damage, reason", [
    ("missing log", "log_lp.txt is missing"),
    ("falling sweep", "not increasing"),
    ("missing deck", "run.sp is missing"),
    ("garbled linear", "line 5"),
])
def test_main_fails_on_a_broken_run(tmp_path, write_table, capsys, damage, reason):
    fast = linear_run(tmp_path / "fast", write_table)
    lp = linear_run(tmp_path / "lp", write_table)
    log = log_run(tmp_path / "log", write_table, lp_order=-1 if damage == "falling sweep" else 1)
    if damage == "missing log":
        os.remove(log / "log_lp.txt")
    elif damage == "missing deck":
        os.remove(lp / "run.sp")
    elif damage == "garbled linear":
        lines = (fast / "linear.txt").read_text().splitlines()
        lines[4] = lines[4].replace(lines[4].split()[3], "nan?", 1)
        (fast / "linear.txt").write_text("\n".join(lines) + "\n")
    arguments = ["--linear-fast", str(fast), "--linear-lp", str(lp), "--log", str(log), "--out", str(tmp_path)]
    assert mode_plots.main(arguments) == 1
    assert reason in capsys.readouterr().err
