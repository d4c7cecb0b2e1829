"""README results table of tools/readme_table.py."""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import readme_table  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "readme_run"


def copy_case(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASE, root)
    return root


def folders(root):
    return {name: root / "runs" / name / "spec" for name in readme_table.CONFIGS}


def arguments(root, readme):
    """main's arguments for the case, each run folder given, since the case holds no build folder."""
    return ["--readme", str(readme), "--root", str(root)] + [f"--run={name}={folder}"
                                                             for name, folder in folders(root).items()]


def values(root, name="logdrive"):
    return folders(root)[name] / "values.csv"


def edit(root, old, new, name="logdrive"):
    path = values(root, name)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def reverse_records(root, name="logdrive"):
    """Every row's records in the other order of the corners."""
    path = values(root, name)
    header, *records = path.read_text().splitlines()
    groups = {}
    for record in records:
        groups.setdefault(record.split(",")[0], []).append(record)
    path.write_text("\n".join([header] + [record for group in groups.values() for record in reversed(group)]) + "\n")


def lines(root):
    return {line.split(" | ")[0][2:]: line for line in readme_table.table_lines(folders(root), root)[2:]}


def test_known_table(tmp_path):
    root = copy_case(tmp_path)
    table = readme_table.table_lines(folders(root), root)
    assert table[:2] == ["| row | at tt | worst corner | limit | bench |", "|---|---|---|---|---|"]
    assert len(table) == 2 + len(readme_table.LINES)
    found = lines(root)
    assert found["SN reset level, fast / low-power"] == (
        "| SN reset level, fast / low-power | 1.4044 / 1.4017 V | 1.4085 / 1.4048 V (slow_cold) "
        "| 1.36 to 1.44 V | reset_fast, reset_lp |")
    assert found["ERDR, mean +/- 3 sigma of 30 mismatch samples, fast"] == (
        "| ERDR, mean +/- 3 sigma of 30 mismatch samples, fast | 1.3889 to 1.4163 V "
        "| 1.3873 (fast_hot) to 1.4208 V (slow_cold) | 1.36 to 1.44 V | erdr_dc |")
    assert found["ERDR recovery after an RDR edge, fast / low-power"] == (
        "| ERDR recovery after an RDR edge, fast / low-power | 34 / 95 ns | 34 / 123 ns (fast_hot) "
        "| at most 200 ns / at most 2000 ns | reset_fast, reset_lp |")
    assert found["PSRR at 1 MHz, fast"] == (
        "| PSRR at 1 MHz, fast | 48.8 dB | 48.2 dB (fast_hot) | at least 20 dB, at least 30 dB (stretch) | psrr |")
    assert found["start-up to 2%, worse mode (design margin)"] == (
        "| start-up to 2%, worse mode (design margin) | 2.37 us | 2.69 us (slow_cold) | at most 3 us | startup |")
    assert found["supply current, fast / low-power"] == (
        "| supply current, fast / low-power | 55.1 / 9.67 uA | typical corner only "
        "| at most 100 uA / at most 10 uA | reset_fast, reset_lp |")
    assert found["COL monotonic from 1 pA to 1 nA"] == (
        "| COL monotonic from 1 pA to 1 nA | yes | yes at every corner | yes (stretch) | log_response |")
    assert found["log-region slope of COL, 100 pA to 1 nA"] == (
        "| log-region slope of COL, 100 pA to 1 nA | -81.1 mV/decade "
        "| -84.9 (fast_hot) to -67.7 mV/decade (slow_cold) | stated (stretch) | log_response |")
    assert found["dark SN step from 1 pA to 10 pA, share of Ut ln10"] == (
        "| dark SN step from 1 pA to 10 pA, share of Ut ln10 | 1.56 (missed) | typical corner only "
        "| 0.8 to 1.2 | log_response |")
    assert found["lowest ERDR with a 10 uA pixel in a reset, worse mode"] == (
        "| lowest ERDR with a 10 uA pixel in a reset, worse mode | 0.8503 V (missed) | 0.8381 V (slow_cold, missed) "
        "| at least 1.36 V (stretch) | bright_pixel |")
    assert found["supply current against the budget, fast / low-power"] == (
        "| supply current against the budget, fast / low-power | 35.8 / 7.57 uA | typical corner only "
        "| at most 45 uA / at most 8 uA | reset_fast, reset_lp |")
    assert found["model against the transistors on the lowest ERDR of the bright reset"] == (
        "| model against the transistors on the lowest ERDR of the bright reset | 3.2 mV | 12.4 mV "
        "(slow_cold, missed) | at most 10 mV | model |")
    assert found["RDR against ERDR at the end of a 200 ns reset, driver alone"] == (
        "| RDR against ERDR at the end of a 200 ns reset, driver alone | 0.24 mV | 0.24 mV (tt) "
        "| at most 10 mV | driver_edge |")


@pytest.mark.parametrize("name", readme_table.CONFIGS)
def test_same_table_with_records_reversed(tmp_path, name):
    root = copy_case(tmp_path)
    before = readme_table.table_lines(folders(root), root)
    reverse_records(root, name)
    assert readme_table.table_lines(folders(root), root) == before


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("old, new, worst", [
    # the lower fast_hot level comes nearer 1.36 V than slow_cold comes to 1.44 V
    ("function_lp,fast_hot,1.3996", "function_lp,fast_hot,1.3940", "1.4085 V (slow_cold) / 1.3940 V (fast_hot)"),
    ("function_fast,tt,1.4044", "function_fast,tt,1.4090", "1.4090 V (tt) / 1.4048 V (slow_cold)"),
])
def test_worst_is_nearest_either_limit(tmp_path, reverse, old, new, worst):
    root = copy_case(tmp_path)
    edit(root, old, new)
    if reverse:
        reverse_records(root)
    assert f"| {worst} |" in lines(root)["SN reset level, fast / low-power"]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("old, new, worst", [
    ("pm_lp,tt,85.02", "pm_lp,tt,82.0", "86.1 deg (fast_hot) / 82.0 deg (tt)"),
    ("pm_fast,slow_cold,86.9", "pm_fast,slow_cold,50.0", "50.0 deg (slow_cold) / 83.1 deg (fast_hot)"),
    ("recovery_fast,slow_cold,29.8", "recovery_fast,slow_cold,41.0", "41 ns (slow_cold) / 123 ns (fast_hot)"),
])
def test_worst_of_one_sided_limits(tmp_path, reverse, old, new, worst):
    root = copy_case(tmp_path)
    edit(root, old, new)
    if reverse:
        reverse_records(root)
    found = lines(root)
    line = found["phase margin, worst loop and load, fast / low-power"] if old.startswith("pm") \
        else found["ERDR recovery after an RDR edge, fast / low-power"]
    assert f"| {worst} |" in line


@pytest.mark.parametrize("reverse", [False, True])
def test_mismatch_sides_from_different_corners(tmp_path, reverse):
    root = copy_case(tmp_path)
    edit(root, '"tt, 3sigma of 30 samples",1.4142', '"tt, 3sigma of 30 samples",1.4300')
    edit(root, '"slow_cold, 3sigma of 30 samples",1.393,', '"slow_cold, 3sigma of 30 samples",1.3700,')
    if reverse:
        reverse_records(root)
    assert "| 1.3700 (slow_cold) to 1.4300 V (tt) |" in lines(root)[
        "ERDR, mean +/- 3 sigma of 30 mismatch samples, low-power"]


def test_missed_values_are_marked(tmp_path):
    root = copy_case(tmp_path)
    edit(root, "recovery_lp,fast_hot,123.3", "recovery_lp,fast_hot,2100")
    edit(root, "log_monotonic,slow_cold,1.0", "log_monotonic,slow_cold,0.0")
    found = lines(root)
    assert "| 34 / 2100 (missed) ns (fast_hot) |" in found["ERDR recovery after an RDR edge, fast / low-power"]
    assert "| yes | no at slow_cold |" in found["COL monotonic from 1 pA to 1 nA"]


def test_readme_between_markers_only(tmp_path):
    root = copy_case(tmp_path)
    readme = tmp_path / "README.md"
    before = "# Title\n\nText above.\n\n"
    after = "\nText below.\n| not | the table |\n"
    readme.write_text(before + readme_table.BEGIN + "\n| old | table |\n" + readme_table.END + after)
    assert readme_table.main(arguments(root, readme)) == 0
    text = readme.read_text()
    table = "\n".join(readme_table.table_lines(folders(root), root))
    assert text == before + readme_table.BEGIN + "\n" + table + "\n" + readme_table.END + after
    assert readme_table.main(arguments(root, readme)) == 0
    assert readme.read_text() == text


@pytest.mark.parametrize("markers", [
    "",
    readme_table.BEGIN + "\n",
    readme_table.END + "\n" + readme_table.BEGIN + "\n",
    readme_table.BEGIN + "\n" + readme_table.END + "\n" + readme_table.BEGIN + "\n" + readme_table.END + "\n",
])
def test_readme_markers_must_be_one_pair(tmp_path, markers):
    root = copy_case(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n" + markers)
    assert readme_table.main(arguments(root, readme)) == 1
    assert readme.read_text() == "# Title\n" + markers


def fails(root, match):
    with pytest.raises(readme_table.TableError, match=match):
        readme_table.table_lines(folders(root), root)


@pytest.mark.parametrize("name", readme_table.CONFIGS)
def test_missing_values_file(tmp_path, name):
    root = copy_case(tmp_path)
    values(root, name).unlink()
    fails(root, "missing")


@pytest.mark.parametrize("row", ["pm_lp", "startup_margin", "psrr_1mhz_stretch", "dark_step_tt"])
def test_missing_row(tmp_path, row):
    root = copy_case(tmp_path)
    path = values(root)
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{row},")]
    path.write_text("\n".join(kept) + "\n")
    fails(root, f"logdrive:{row} has no values")


def test_row_missing_from_configuration(tmp_path):
    root = copy_case(tmp_path)
    config = root / "signoff" / "logdrive.toml"
    config.write_text(config.read_text().replace('name = "startup_margin"', 'name = "startup_spare"'))
    fails(root, "logdrive:startup_margin is not a row")


@pytest.mark.parametrize("old, new, match", [
    ("pm_fast,tt,86.31,deg", "pm_fast,tt,eighty,deg", "cannot read"),
    ("pm_fast,tt,86.31,deg", "pm_fast,tt,nan,deg", "not a number"),
    ("pm_fast,tt,86.31,deg", "pm_fast,tt,inf,deg", "not a finite number"),
    ("pm_fast,tt,86.31,deg,schematic", "pm_fast,tt,86.31,deg", "fields"),
    ("pm_fast,fast_hot,86.12,deg,schematic\n", "", "not at its corners"),
    ("pm_fast,fast_hot,86.12,deg", "pm_fast,fast_hot,86.12,mdeg", "more than one unit"),
    ("log_monotonic,tt,1.0", "log_monotonic,tt,0.5", "not 0 or 1"),
    ('erdr_lp_mismatch,"tt, 3sigma of 30 samples",1.4142,V,schematic\n', "", "not mean - 3 sigma"),
    ("row,where,value", "name,where,value", "not a values table"),
])
def test_garbled_values(tmp_path, old, new, match):
    root = copy_case(tmp_path)
    edit(root, old, new)
    fails(root, match)


def test_main_fails_without_writing(tmp_path):
    root = copy_case(tmp_path)
    values(root).unlink()
    readme = tmp_path / "README.md"
    text = readme_table.BEGIN + "\n| old | table |\n" + readme_table.END + "\n"
    readme.write_text(text)
    assert readme_table.main(arguments(root, readme)) == 1
    assert readme.read_text() == text


def test_default_run_folders(tmp_path):
    root = copy_case(tmp_path)
    readme = tmp_path / "README.md"
    readme.write_text(readme_table.BEGIN + "\n" + readme_table.END + "\n")
    plain = ["--readme", str(readme), "--root", str(root)]
    assert readme_table.main(plain) == 1
    for name, folder in folders(root).items():
        shutil.copytree(folder, root / "build" / "signoff" / name / "spec")
    assert readme_table.main(plain) == 0
    assert readme_table.main(plain + [f"--run=column={folders(root)['logdrive']}"]) == 1
