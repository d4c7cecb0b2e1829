"""Worst-corner pick and table of tools/extracted_table.py."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import extracted_table  # noqa: E402


@pytest.mark.parametrize("row, found, expected", [
    ({"min": 45}, {"tt": 86.0, "slow_cold": 60.0}, ("slow_cold", 60.0)),
    ({"min": 45}, {"slow_cold": 60.0, "tt": 86.0}, ("slow_cold", 60.0)),
    ({"max": 200}, {"tt": 30.0, "fast_hot": 45.0}, ("fast_hot", 45.0)),
    ({"max": 200}, {"fast_hot": 45.0, "tt": 30.0}, ("fast_hot", 45.0)),
    ({"min": 1.36, "max": 1.44}, {"tt": 1.41, "fast_hot": 1.37}, ("fast_hot", 1.37)),
    ({"min": 1.36, "max": 1.44}, {"fast_hot": 1.37, "tt": 1.435}, ("tt", 1.435)),
])
def test_worst_is_nearest_the_limit(row, found, expected):
    assert extracted_table.worst(row, list(found.items())) == expected


def test_nothing_measured():
    assert extracted_table.worst({"max": 1}, []) is None


def test_both_ends_of_a_mismatch_row(tmp_path):
    text = run_table(tmp_path, '[[spec]]\nname = "erdr"\nfigure = "d.v"\nmin = 1.36\nmax = 1.44\n',
                     'erdr,"tt, 3sigma of 30 samples",1.365,V,schematic\nerdr,"tt, 3sigma of 30 samples",1.41,V,schematic\n',
                     'erdr,"tt, 3sigma of 30 samples",1.39,V,schematic\nerdr,"tt, 3sigma of 30 samples",1.43,V,schematic\n')
    assert "1.365 (tt, 3sigma of 30 samples)" in text and "1.43 (tt, 3sigma of 30 samples)" in text


def write(path, text):
    path.write_text(text)
    return path


HEADER = "row,where,value,unit,netlist\n"


def run_table(tmp_path, spec, schematic_rows, extracted_rows):
    config = write(tmp_path / "a.toml", spec)
    schematic = tmp_path / "schematic" / "spec"
    schematic.mkdir(parents=True)
    write(schematic / "values.csv", HEADER + schematic_rows)
    extracted = write(tmp_path / "values.csv", HEADER + extracted_rows)
    out = tmp_path / "table.rst"
    assert extracted_table.main(["--configs", str(config), "--schematic", str(tmp_path / "schematic"),
                                 "--extracted", str(extracted), "--out", str(out)]) == 0
    return out.read_text()


def test_table_shift(tmp_path):
    text = run_table(tmp_path, '[[spec]]\nname = "pm"\nfigure = "loop.pm"\nmin = 45\nunit = "deg"\n',
                     "pm,tt,80,deg,schematic\npm,slow_cold,60,deg,schematic\n",
                     "pm,tt,70,deg,extracted\npm,slow_cold,48,deg,extracted\n")
    assert "60 (slow_cold)" in text and "48 (slow_cold)" in text and "-20.0%" in text


def test_row_corners_limit_the_pick(tmp_path):
    text = run_table(tmp_path, '[[spec]]\nname = "supply"\nfigure = "r.i"\nmax = 10\ncorners = ["tt"]\n',
                     "supply,tt,9,uA,schematic\nsupply,fast_hot,12,uA,schematic\n",
                     "supply,tt,9.5,uA,schematic\n")
    assert "9 (tt)" in text and "fast_hot" not in text


def test_missing_schematic_runs_fail(tmp_path):
    config = write(tmp_path / "a.toml", "")
    extracted = write(tmp_path / "values.csv", HEADER)
    assert extracted_table.main(["--configs", str(config), "--schematic", str(tmp_path / "none"),
                                 "--extracted", str(extracted), "--out", str(tmp_path / "t.rst")]) == 1


def test_garbled_values_fail(tmp_path):
    garbled = write(tmp_path / "values.csv", "this is not a table\n1,2\n")
    with pytest.raises(ValueError):
        extracted_table.read_values(garbled)
