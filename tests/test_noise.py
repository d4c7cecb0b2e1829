import math

import numpy as np
import pytest

import measure
import post_noise

KELVIN = 300.15
NREFF = "msky130_fd_pr__nfet_g5v0d10v5"


def sweep(start, stop, per_decade=20):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def single_pole(start, stop, level, corner):
    """Closed-form integral of level / (1 + (f/corner)^2)."""
    return level * corner * (math.atan(stop / corner) - math.atan(start / corner))


def write_devices(path, total, devices):
    """A `print all` listing: every device with its generators, and the input-referred copies."""
    lines = [f"inoise_total = {total * 3:e}", f"onoise_total = {total:e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total{name} = {value:e}")
        if name.startswith(".m."):
            lines += [f"onoise_total{name}.id = {0.75 * value:e}", f"onoise_total{name}.1overf = {0.25 * value:e}"]
        else:
            lines += [f"onoise_total{name}_thermal = {value:e}", f"onoise_total{name}_1overf = 0.000000e+00"]
        lines.append(f"inoise_total{name} = {3 * value:e}")
    path.write_text("\n".join(lines) + "\n")


# Each mode has its own answers, so that fast and low-power figures cannot be swapped.
CASES = {
    "fast": dict(erdr=50e-9, sn_level=(20e-9) ** 2, sn_corner=100e6, pole=150e6, capacitance=60e-15,
                 resistance=12e3, body=1e-12, head=1e-13, negative=4e-12, switch=5e-8),
    "lp": dict(erdr=80e-9, sn_level=(25e-9) ** 2, sn_corner=80e6, pole=120e6, capacitance=55e-15,
               resistance=15e3, body=9e-10, head=2e-11, negative=1e-14, switch=4e-8),
}


def erdr_total(case):
    return case["erdr"] ** 2 * (1e8 - 1e3)


def sn_total(case):
    return single_pole(1e3, 1e10, case["sn_level"], case["sn_corner"])


def write_run(folder, write_table, modes=CASES):
    for mode, case in modes.items():
        frequency = sweep(100, 1e10)
        write_table(folder / f"erdr_{mode}.txt", {"frequency": frequency,
                                                  "erdr_psd": np.full_like(frequency, case["erdr"] ** 2)})
        total = erdr_total(case)
        others = {f".m.xdut.xreg.x26.{NREFF}": -case["negative"], f"_r.xdut.xreg.x36.x0.rbody": case["body"],
                  f"_r.xdut.xreg.x36.x0.rhead": case["head"], "_rvref": 1e-10}
        others[f".m.xdut.xreg.x1.{NREFF}"] = total - sum(others.values())
        write_devices(folder / f"devices_erdr_{mode}.txt", total, others)

        frequency = sweep(1e3, 1e10)
        level, corner = case["sn_level"], case["sn_corner"]
        write_table(folder / f"sn_{mode}.txt", {"frequency": frequency,
                                                "sn_psd": level / (1 + (frequency / corner) ** 2)})
        total = sn_total(case)
        others = {f".m.xdut.xcol.xrow0.xreset.{NREFF}": 0.8 * case["switch"],
                  f".m.xdut.xrdr.x7.{NREFF}": 0.2 * case["switch"],
                  f".m.xdut.xcol.xrow0.xselect.{NREFF}": -case["negative"]}
        others[f".m.xdut.xreg.x118.{NREFF}"] = total - sum(others.values())
        write_devices(folder / f"devices_sn_{mode}.txt", total, others)

        transfer = 1 / (1 + 1j * frequency / case["pole"])
        write_table(folder / f"path_{mode}.txt", {"frequency": frequency, "transfer_re": transfer.real,
                                                  "transfer_im": transfer.imag})
        admittance = 1 / case["resistance"] + 2j * math.pi * frequency * case["capacitance"]
        write_table(folder / f"node_{mode}.txt", {"frequency": frequency, "admittance_re": admittance.real,
                                                  "admittance_im": admittance.imag})


@pytest.fixture
def run(run_post, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", str(KELVIN - measure.ZERO_CELSIUS))
    return lambda folder: run_post("post_noise", folder)


def test_known_answers(run, tmp_path, write_table):
    write_run(tmp_path, write_table)
    code, figures, errors = run(tmp_path)
    assert code == 0, errors
    for mode, case in CASES.items():
        ktc = measure.BOLTZMANN * KELVIN / case["capacitance"]
        through = single_pole(1e3, 1e10, case["erdr"] ** 2, case["pole"])
        resistor = case["body"] + case["head"]
        expected = {
            f"erdr_density_{mode}_1khz_nv": 1e9 * case["erdr"],
            f"erdr_density_{mode}_1mhz_nv": 1e9 * case["erdr"],
            # a flat density integrates to density * sqrt(bandwidth)
            f"erdr_noise_{mode}_uvrms": 1e6 * case["erdr"] * math.sqrt(1e8 - 1e3),
            f"erdr_xrc_{mode}_uvrms": 1e6 * math.sqrt(resistor),
            f"erdr_xrc_{mode}_pct": 100 * resistor / erdr_total(case),
            f"erdr_negative_{mode}_uvrms": 1e6 * math.sqrt(case["negative"]),
            f"sn_erdr_{mode}_uvrms": 1e6 * math.sqrt(through),
            f"sn_ktc_{mode}_uvrms": 1e6 * math.sqrt(ktc),
            f"sn_reset_noise_{mode}_uvrms": 1e6 * math.sqrt(through + ktc),
            f"sn_capacitance_{mode}_ff": 1e15 * case["capacitance"],
            f"sn_resistance_{mode}_kohm": 1e-3 * case["resistance"],
            f"sn_reset_pole_{mode}_mhz": 1e-6 * case["pole"],
            f"sn_spice_{mode}_uvrms": 1e6 * math.sqrt(sn_total(case)),
            f"sn_switch_share_{mode}_pct": 100 * case["switch"] / ktc,
            f"sn_negative_{mode}_uvrms": 1e6 * math.sqrt(case["negative"]),
        }
        for name, value in expected.items():
            assert figures[name] == pytest.approx(value, rel=0.01), name


def test_single_pole_integral():
    frequency = sweep(1e3, 1e10)
    density = 1e-16 / (1 + (frequency / 3e6) ** 2)
    assert post_noise.integrate(frequency, density, 1e3, 1e10) == pytest.approx(
        single_pole(1e3, 1e10, 1e-16, 3e6), rel=0.01)
    assert post_noise.integrate(frequency, density, 1e3, 1e6) == pytest.approx(
        single_pole(1e3, 1e6, 1e-16, 3e6), rel=0.01)


def test_density_interpolates_in_log_log():
    frequency = sweep(100, 1e8, 10)
    density = 1e-12 / frequency
    assert post_noise.density_at(frequency, density, 3e4) == pytest.approx(math.sqrt(1e-12 / 3e4), rel=1e-9)


def test_generators_are_not_counted_twice():
    values = {"onoise_total": 3.0, "onoise_total.m.x1.mn": 2.0, "onoise_total.m.x1.mn.id": 1.5,
              "onoise_total.m.x1.mn.1overf": 0.5, "onoise_total_rvref": 1.0, "onoise_total_rvref_thermal": 1.0}
    assert post_noise.device_totals(values) == {"m.x1.mn": 2.0, "rvref": 1.0}


@pytest.mark.parametrize("name", ["erdr_lp.txt", "devices_erdr_fast.txt", "sn_fast.txt", "devices_sn_lp.txt",
                                  "path_lp.txt", "node_fast.txt"])
def test_missing_file_fails(run, tmp_path, write_table, name):
    write_run(tmp_path, write_table)
    (tmp_path / name).unlink()
    code, figures, errors = run(tmp_path)
    assert code == 1 and not figures
    assert name in errors


@pytest.mark.parametrize("line", ["onoise_total.m.xdut.x9.mn = -nan", "onoise_total.m.xdut.x9.mn 1e-9",
                                  "onoise_total = 1e-9"])
def test_garbled_totals_fail(run, tmp_path, write_table, line):
    write_run(tmp_path, write_table)
    with open(tmp_path / "devices_sn_fast.txt", "a") as handle:
        handle.write(line + "\n")
    code, figures, errors = run(tmp_path)
    assert code == 1 and not figures
    assert "devices_sn_fast.txt" in errors


def test_garbled_spectrum_fails(run, tmp_path, write_table):
    write_run(tmp_path, write_table)
    text = (tmp_path / "erdr_fast.txt").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "erdr_fast.txt").write_text("\n".join(text) + "\n")
    code, figures, errors = run(tmp_path)
    assert code == 1 and "erdr_fast.txt line" in errors


def test_negative_density_fails(run, tmp_path, write_table):
    write_run(tmp_path, write_table)
    frequency = sweep(1e3, 1e10)
    density = np.full_like(frequency, 1e-16)
    density[40] = -1e-18
    write_table(tmp_path / "sn_lp.txt", {"frequency": frequency, "sn_psd": density})
    code, figures, errors = run(tmp_path)
    assert code == 1 and "not positive" in errors


def test_density_in_volts_per_root_hertz_fails(run, tmp_path, write_table):
    write_run(tmp_path, write_table)
    frequency = sweep(100, 1e10)
    write_table(tmp_path / "erdr_lp.txt", {"frequency": frequency, "erdr_psd": np.full_like(frequency, 80e-9)})
    code, figures, errors = run(tmp_path)
    assert code == 1 and "ngspice's" in errors


def test_short_sweep_fails(run, tmp_path, write_table):
    write_run(tmp_path, write_table)
    frequency = sweep(100, 1e9)
    write_table(tmp_path / "erdr_fast.txt", {"frequency": frequency, "erdr_psd": np.full_like(frequency, 2.5e-15)})
    code, figures, errors = run(tmp_path)
    assert code == 1 and "does not cover" in errors


def test_silent_poly_resistor_fails(run, tmp_path, write_table):
    write_run(tmp_path, write_table, {"fast": CASES["fast"], "lp": dict(CASES["lp"], body=0.0, head=0.0)})
    code, figures, errors = run(tmp_path)
    assert code == 1 and "poly resistor gives no noise" in errors


def test_missing_poly_resistor_fails(run, tmp_path, write_table):
    write_run(tmp_path, write_table)
    path = tmp_path / "devices_erdr_fast.txt"
    path.write_text(path.read_text().replace("_r.xdut.xreg.x36.x0.rhead", "_rhead").replace(
        "_r.xdut.xreg.x36.x0.rbody", "_rbody"))
    code, figures, errors = run(tmp_path)
    assert code == 1 and "0 poly resistors" in errors


def test_devices_that_do_not_add_up_fail(run, tmp_path, write_table):
    write_run(tmp_path, write_table)
    path = tmp_path / "devices_erdr_lp.txt"
    path.write_text(path.read_text().replace("onoise_total_rvref = ", "onoise_total_rvref = 9"))
    code, figures, errors = run(tmp_path)
    assert code == 1 and "add up" in errors


def test_missing_temperature_fails(run, tmp_path, write_table, monkeypatch):
    write_run(tmp_path, write_table)
    monkeypatch.delenv("SIGNOFF_TEMP")
    code, figures, errors = run(tmp_path)
    assert code == 1 and "SIGNOFF_TEMP" in errors
