import math
import os
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "records"))
import frames as framing  # noqa: E402
import records_doc  # noqa: E402
import reduce  # noqa: E402
import run_records  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_posts import Piecewise  # noqa: E402

NS = 1e-9


# frame list

def test_frames_fixed_seed():
    frames = framing.make_frames()
    assert len(frames) == 100
    assert sum(frame["mode"] == "fast" for frame in frames) == 50
    assert sum(frame["mode"] == "lp" for frame in frames) == 50
    again = framing.make_frames()
    assert all(a["mode"] == b["mode"] and np.array_equal(a["light"], b["light"]) for a, b in zip(frames, again))
    other = framing.make_frames(seed=2)
    assert [frame["mode"] for frame in other] != [frame["mode"] for frame in frames]

    # shuffled, not in two blocks or alternating
    changes = sum(a["mode"] != b["mode"] for a, b in zip(frames, frames[1:]))
    assert 20 < changes < 80


def test_frames_light_log_uniform():
    light = np.array([frame["light"] for frame in framing.make_frames()])
    assert light.shape == (100, 8)
    assert light.min() >= 1e-12 and light.max() <= 1e-9
    decades = np.floor(np.log10(light)).astype(int)
    for decade in (-12, -11, -10):
        assert 0.27 < np.mean(decades == decade) < 0.40
    assert abs(np.mean(np.log10(light)) + 10.5) < 0.1

    # a new draw every frame
    assert np.all(np.diff(light, axis=0) != 0)


def test_frames_need_both_modes():
    with pytest.raises(ValueError):
        framing.make_frames(per_mode=0)


def pwl_points(lines, name):
    text = " ".join(line.lstrip("+ ") for line in lines)
    match = re.search(rf"\b{name} \S+ \S+ pwl\(([^)]*)\)", text)
    assert match, name
    fields = match.group(1).split()
    return [(float(fields[index]), fields[index + 1]) for index in range(0, len(fields), 2)]


def test_sources_timing():
    frames = [{"mode": "fast", "light": np.full(8, 1e-12)}, {"mode": "lp", "light": np.full(8, 1e-9)},
              {"mode": "lp", "light": np.full(8, 1e-10)}]
    lines = framing.sources(frames)

    rdrx = [time for time, _ in pwl_points(lines, "vrdrx")]
    rstx = [time for time, _ in pwl_points(lines, "vrstx")]
    assert rdrx[1:5] == pytest.approx([1000 * NS, 1001 * NS, 1221 * NS, 1222 * NS], abs=1e-15)
    assert rstx[1:5] == pytest.approx([1010 * NS, 1011 * NS, 1211 * NS, 1212 * NS], abs=1e-15)
    assert rdrx[5:9] == pytest.approx([21000 * NS, 21001 * NS, 23021 * NS, 23022 * NS], abs=1e-15)
    assert rstx[5:9] == pytest.approx([21010 * NS, 21011 * NS, 23011 * NS, 23012 * NS], abs=1e-15)

    # MODE falls once, ahead of the second frame's reset
    mode = pwl_points(lines, "vmode")
    assert mode == [(0, "{vdd}"), (pytest.approx(14.65e-6), "{vdd}"), (pytest.approx(14.651e-6), "0")]

    # light moves between resets, and the reset sees the frame's own value
    light = pwl_points(lines, "iph3")
    assert [float(value) for _, value in light] == [1e-12, 1e-12, 1e-9, 1e-9, 1e-10]
    resets = [(rdrx[index], rdrx[index + 3]) for index in range(1, len(rdrx), 4)]
    for time, _ in light[1:]:
        assert all(time > stop + 5e-6 or time < start - 5e-6 for start, stop in resets)
    assert framing.stop_time(frames) == pytest.approx(60e-6)


# spread and extremes

def test_spread_known_list():
    for values in ([1.0, 2.0, 3.0, 4.0], [4.0, 3.0, 2.0, 1.0]):
        found = reduce.spread(values, "test")
        assert found["mean"] == pytest.approx(2.5)
        assert found["std"] == pytest.approx(math.sqrt(1.25))
        assert (found["min"], found["max"]) == (1.0, 4.0)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_spread_refuses(values):
    with pytest.raises(MeasureError):
        reduce.spread(values, "test")


def test_extremes_both_orders():
    chosen = [True, True, False, True]
    assert reduce.extremes(None, [1.5, 1.2, 9.0, 1.3], chosen) == (1.2, 1.5)
    assert reduce.extremes(None, [1.3, 1.5, -9.0, 1.2], chosen) == (1.2, 1.5)
    with pytest.raises(MeasureError):
        reduce.extremes(None, [1.0, 2.0], [False, False])


# record reduction

def record_columns(fast_fall=(1.46, 1064), fast_dip=(1.37, 1254), lp_fall=(1.5, 21102), lp_dip=(1.38, 23054),
                   kick=(14651, 14652)):
    """A fast frame and a low-power frame with known recoveries, in ns.

    After RDR falls (midpoint 3 ns after RDRX rises), ERDR jumps to a peak and returns linearly
    to its level; after RDR rises (midpoint 2 ns after RDRX falls) it dips and returns. MODE
    falls at 14650 ns and kicks ERDR to 1.43 V, and the low-power level is 1.402 V.
    """
    trace = Piecewise()
    vdd = 3.3
    trace.add("vdd", (0, vdd))
    trace.add("erst", (0, 2.5))
    trace.add("mode_in", (0, vdd), (14650, vdd), (14651, 0))
    erdr = [(0, 1.4)]
    for start, width, level, fall, dip in ((1000, 200, 1.4, fast_fall, fast_dip),
                                           (21000, 2000, 1.402, lp_fall, lp_dip)):
        trace.add("rdrx_in", (start, 0), (start + 1, vdd), (start + width + 21, vdd), (start + width + 22, 0))
        trace.add("rstx_in", (start + 10, 0), (start + 11, vdd), (start + width + 11, vdd),
                  (start + width + 12, 0))
        trace.add("rdr", (start + 2, vdd), (start + 4, level), (start + width + 22, level),
                  (start + width + 24, vdd))
        trace.add("rst", (start + 12, 2.5), (start + 14, vdd), (start + width + 12, vdd),
                  (start + width + 14, 2.5))
        if start > 1000:
            erdr += [(kick[0], 1.4), (kick[1], 1.43), (14700, 1.402)]
        erdr += [(start + 3.5, level), (start + 4, fall[0]), (fall[1], level),
                 (start + width + 23.5, level), (start + width + 24, dip[0]), (dip[1], level)]
    trace.add("erdr", *erdr)
    for k in range(8):
        trace.add(f"sn{k}", (0, 1.4 + 0.001 * k), (15000, 1.4 + 0.001 * k), (15100, 1.402 - 0.001 * k))
        trace.add(f"sel{k}", (3000 + 1000 * k, 0), (3001 + 1000 * k, vdd), (3500 + 1000 * k, vdd),
                  (3501 + 1000 * k, 0))
    return trace.columns(reduce.COLUMNS[1:], 40000)


def test_record_known_answer(tmp_path, write_table):
    write_table(tmp_path / "record.txt", record_columns())
    data = reduce.read_record(tmp_path)
    reads = reduce.frame_reads(data, ["fast", "lp"])
    assert reads[0]["fall_ns"] == pytest.approx(51, abs=1e-6)
    assert reads[0]["rise_ns"] == pytest.approx(21, abs=1e-6)
    assert reads[1]["fall_ns"] == pytest.approx(89, abs=1e-6)
    assert reads[1]["rise_ns"] == pytest.approx(23024 + 12 / 22 * 30 - 23023, abs=1e-6)
    assert reads[0]["at"] == pytest.approx(1211.01 * NS, abs=1e-15)
    assert reads[1]["erdr"] == pytest.approx(1.402)

    figures = dict(reduce.record_figures(data, reads))
    assert figures["fast_frames"] == 1 and figures["lp_frames"] == 1
    assert figures["fast_sn_mean_v"] == pytest.approx(1.4035)
    assert figures["fast_sn_std_mv"] == pytest.approx(math.sqrt(5.25))
    assert (figures["fast_sn_min_v"], figures["fast_sn_max_v"]) == pytest.approx((1.4, 1.407))
    assert (figures["lp_sn_min_v"], figures["lp_sn_max_v"]) == pytest.approx((1.395, 1.402))
    assert (figures["fast_erdr_min_v"], figures["fast_erdr_max_v"]) == pytest.approx((1.37, 1.46))
    assert (figures["lp_erdr_min_v"], figures["lp_erdr_max_v"]) == pytest.approx((1.38, 1.5))
    assert figures["fast_recovery_fall_max_ns"] == pytest.approx(51, abs=1e-6)
    assert figures["lp_recovery_unsettled"] == 0


def test_record_rising_window_stops_before_the_mode_edge(tmp_path, write_table):
    # ERDR already 30 mV up where MODE crosses its midpoint (14650.5 ns) leaves the fast rising
    # edge's recovery at 21 ns, not the whole window
    write_table(tmp_path / "record.txt", record_columns(kick=(14650, 14650.5)))
    reads = reduce.frame_reads(reduce.read_record(tmp_path), ["fast", "lp"])
    assert reads[0]["rise_ns"] == pytest.approx(21, abs=1e-6)


def test_record_mode_and_count_must_match(tmp_path, write_table):
    write_table(tmp_path / "record.txt", record_columns())
    data = reduce.read_record(tmp_path)
    with pytest.raises(MeasureError, match="mode"):
        reduce.frame_reads(data, ["lp", "fast"])
    with pytest.raises(MeasureError, match="resets"):
        reduce.frame_reads(data, ["fast", "lp", "fast"])


def test_record_missing_or_garbled(tmp_path, write_table):
    with pytest.raises(MeasureError, match="missing"):
        reduce.read_record(tmp_path)
    write_table(tmp_path / "record.txt", record_columns())
    lines = (tmp_path / "record.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "record.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        reduce.read_record(tmp_path)


# AC reduction

def write_sweeps(folder, write_table, mode="fast", dip=8.0, top=1e8):
    frequency = 10 ** np.arange(0, 8.0001 if top == 1e8 else 7.0001, 0.1)
    ripple = 1e-3 * np.sqrt(1 + (frequency / 1e4) ** 2)
    ripple = np.minimum(ripple, 0.1)
    ripple[np.argmin(np.abs(np.log10(frequency) - dip))] = 0.2
    write_table(folder / f"psrr_{mode}.txt", {"frequency": frequency, "erdr_mag": ripple,
                                              "vdd_mag": np.ones_like(frequency)})
    zout = 5 + 100 * np.exp(-(np.log10(frequency) - 6) ** 2)
    write_table(folder / f"zout_{mode}.txt", {"frequency": frequency, "zout_mag": zout})


@pytest.mark.parametrize("dip", [8.0, 3.0])
def test_ac_known_answer(tmp_path, write_table, dip):
    write_sweeps(tmp_path, write_table, dip=dip)
    figures = dict(reduce.ac_figures(tmp_path, "fast"))
    assert figures["fast_psrr_dc_db"] == pytest.approx(60, abs=1e-3)
    assert figures["fast_psrr_min_db"] == pytest.approx(20 * math.log10(5))
    assert figures["fast_psrr_min_hz"] == pytest.approx(10 ** dip)
    expected = -20 * math.log10(min(1e-3 * math.sqrt(1 + 1e4), 0.1))
    assert figures["fast_psrr_1mhz_db"] == pytest.approx(expected)
    assert figures["fast_zout_dc_ohm"] == pytest.approx(5, abs=1e-6)
    assert figures["fast_zout_max_ohm"] == pytest.approx(105)
    assert figures["fast_zout_max_hz"] == pytest.approx(1e6)
    assert figures["fast_zout_1mhz_ohm"] == pytest.approx(105)


def test_ac_missing_short_or_garbled(tmp_path, write_table):
    with pytest.raises(MeasureError, match="missing"):
        reduce.ac_figures(tmp_path, "lp")
    write_sweeps(tmp_path, write_table, mode="lp", top=1e7)
    with pytest.raises(MeasureError, match="100 MHz"):
        reduce.ac_figures(tmp_path, "lp")
    write_sweeps(tmp_path, write_table, mode="lp")
    text = (tmp_path / "zout_lp.txt").read_text().replace("e+00", "e+0q", 1)
    (tmp_path / "zout_lp.txt").write_text(text)
    with pytest.raises(MeasureError):
        reduce.ac_figures(tmp_path, "lp")


# regulator text and runs

NETLIST = """* The cells of bench records
* erdr_regulator, extracted by Magic
.subckt erdr_regulator VDD VSS EN MODE IBIAS VREF ERDR BN
X0 ERDR vb x ERDR sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
.ends erdr_regulator

* pixel
.subckt pixel VDD VSS RDR RST SEL SN COL
xreset RDR RST SN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5
.ends pixel
"""


def test_regulator_split():
    text, rest = run_records.split_subckt(NETLIST, "erdr_regulator")
    assert text.splitlines()[1].startswith(".subckt erdr_regulator")
    assert text.splitlines()[-1] == ".ends erdr_regulator"
    assert "erdr_regulator" not in rest and ".subckt pixel" in rest


@pytest.mark.parametrize("text", [NETLIST.replace("erdr_regulator", "other"),
                                  NETLIST + NETLIST.split("\n\n")[0],
                                  NETLIST.replace(".ends erdr_regulator", "")])
def test_regulator_split_refuses(text):
    with pytest.raises(run_records.SimulationError):
        run_records.split_subckt(text, "erdr_regulator")


class Finished:
    def __init__(self, code):
        self.code = code

    def wait(self):
        return self.code


@pytest.mark.parametrize("code, log, outputs, fails", [
    (0, "Circuit: records\nNo. of Data Rows : 10\n", ["out.txt"], False),
    (1, "Circuit: records\n", ["out.txt"], True),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n", ["out.txt"], True),
    (0, "Error: unknown subckt: x1 a b c erdr_regulator\n", ["out.txt"], True),
    (0, "run simulation(s) aborted\n", ["out.txt"], True),
    (0, "Circuit: records\n", ["out.txt", "never.txt"], True),
])
def test_finish(tmp_path, code, log, outputs, fails):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "out.txt").write_text("time v\n")
    if fails:
        with pytest.raises(run_records.SimulationError):
            run_records.finish(str(tmp_path), "run", Finished(code), outputs)
    else:
        run_records.finish(str(tmp_path), "run", Finished(code), outputs)


# page

def test_page_of_a_failed_run(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "command.log").write_text("run_records: record: ngspice exited with 1\n")
    code = records_doc.main(["--run", str(run), "--log", str(tmp_path / "none.log"), "--command", "make records",
                             "--corner", "tt", "--out", str(tmp_path)])
    assert code == 1
    page = (tmp_path / "records.rst").read_text()
    assert page.startswith(".. Generated by records/records_doc.py")
    assert "failed" in page and "ngspice exited with 1" in page


def test_page_refuses_missing_figure(tmp_path):
    names = records_doc.figure_names()
    (tmp_path / "figures.txt").write_text("\n".join(f"{name} = 1" for name in names[1:]) + "\n")
    with pytest.raises(MeasureError, match=names[0]):
        records_doc.read_figures(tmp_path)
