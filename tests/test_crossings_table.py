import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import crossings_table  # noqa: E402

LOG_A = """erdr_dc sf_cold: erdr_fast_v=1.4061
row erdr_fast, met on the schematic: 1.4061 V (at least 1.36, at most 1.44) at sf_cold
row supply_lp_budget, missed on the schematic: 8.21 uA (at most 8) at sf_cold
row log_monotonic, met on the schematic: 1 (at least 1) at sf_cold
row log_slope, measured on the schematic: -68.36 mV/decade (no limit) at sf_cold
"""
LOG_B = """row erdr_fast, met on the schematic: 1.39 V (at least 1.36, at most 1.44) at fs_hot
row supply_lp_budget, met on the schematic: 7.5 uA (at most 8) at fs_hot
row log_monotonic, met on the schematic: 1 (at least 1) at fast_hot vdd=3.0
row log_slope, measured on the schematic: -81.65 mV/decade (no limit) at fast_hot vdd=3.0
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_known_table(tmp_path):
    a, b = write(tmp_path, "a.log", LOG_A), write(tmp_path, "b.log", LOG_B)
    lines = crossings_table.table([("sf_cold", crossings_table.read_log(a)), ("fs_hot", crossings_table.read_log(b))])
    text = "\n".join(lines)
    assert "   * - erdr_fast (V)\n     - at least 1.36, at most 1.44\n     - 1.406\n     - 1.39" in text
    assert "   * - supply_lp_budget (uA)\n     - at most 8\n     - 8.21 (missed)\n     - 7.5" in text
    assert "   * - log_monotonic\n     - at least 1\n     - 1\n     - 1" in text
    assert "   * - log_slope (mV/decade)\n     - no limit\n     - -68.36\n     - -81.65" in text


def test_columns_in_either_order_keep_their_values(tmp_path):
    a, b = write(tmp_path, "a.log", LOG_A), write(tmp_path, "b.log", LOG_B)
    lines = crossings_table.table([("fs_hot", crossings_table.read_log(b)), ("sf_cold", crossings_table.read_log(a))])
    assert "     - 7.5\n     - 8.21 (missed)" in "\n".join(lines)


def test_unmeasured_garbled_missing_and_uneven_fail(tmp_path):
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_log(write(tmp_path, "u.log", "row bright_sn, not measured: 1 of 1 runs gave no value\n"))
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_log(write(tmp_path, "g.log", "row erdr_fast, met on the schematic: 1.4x V (at most 2) at tt\n"))
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_log(write(tmp_path, "e.log", "nothing here\n"))
    with pytest.raises(crossings_table.TableError):
        crossings_table.read_log(str(tmp_path / "absent.log"))
    short = write(tmp_path, "s.log", LOG_B.splitlines()[0] + "\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.table([("a", crossings_table.read_log(write(tmp_path, "a.log", LOG_A))),
                               ("s", crossings_table.read_log(short))])


def test_page_keeps_text_outside_the_markers(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("Title\n\n.. crossings-table-start\nold\n.. crossings-table-stop\n\nAfter.\n")
    crossings_table.write_page(str(page), ["new table"])
    text = page.read_text()
    assert text.startswith("Title\n\n.. crossings-table-start\n") and text.endswith(".. crossings-table-stop\n\nAfter.\n")
    assert "new table" in text and "old" not in text
    page.write_text("no markers\n")
    with pytest.raises(crossings_table.TableError):
        crossings_table.write_page(str(page), ["x"])
