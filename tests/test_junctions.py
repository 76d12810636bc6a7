"""Tests of the core's junction and rail check, on a small netlist with known voltages."""

import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench", "core"))
import junctions  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")

# known voltages of the small netlist, one row a time point: time, in, vdd, well, bot, gate
NODES = ["time", "v(in)", "v(vdd)", "v(xcore.well)", "v(xcore.bot)", "v(xcore.gate)"]
POINTS = [
    [0.0, 0.5, 1.8, 1.8, 0.1, 1.8],
    [1e-9, 0.5, 1.8, 1.8, -0.3, 0.0],
    [2e-9, -0.2, 1.8, 1.3, 0.0, 1.85],
    [3e-9, 0.5, 1.8, 1.9, 0.1, 0.0],
]


def rawfile(points=POINTS):
    """An ngspice ASCII rawfile of the given points."""
    lines = ["Title: stress", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(NODES)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(NODES)]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    return "\n".join(lines) + "\n\n"


# the source of X0 pulled further under its bulk than its drain ever goes
SOURCE_WORSE = rawfile([POINTS[0], POINTS[1], [2e-9, -0.4] + POINTS[2][2:], POINTS[3]])

# one value of the second point unreadable
GARBLED = rawfile().replace("-3.000000000000000e-01", "-3.00000O000000000e-01")

# the last point cut off after its time
SHORT = rawfile().split("\t5.000000000000000e-01\n\t1.800000000000000e+00\n\t1.900000000000000e+00")[0]


def folder(tmp_path, raw=None, plot=True):
    shutil.copy(os.path.join(CASES, "junctions_cells.spice"), tmp_path / "cells.spice")
    shutil.copy(os.path.join(CASES, "junctions_run.sp"), tmp_path / "run.sp")
    if plot:
        (tmp_path / "stress.raw").write_text(raw or rawfile())
    return tmp_path


def test_netlist_names_and_kinds():
    with open(os.path.join(CASES, "junctions_cells.spice")) as cells, open(os.path.join(CASES, "junctions_run.sp")) as deck:
        devices, vdd, vss = junctions.read_core(cells.read(), deck.read())
    assert (vdd, vss) == ("vdd", "0")
    kinds = {device["name"]: device["kind"] for device in devices}
    assert kinds == {"X0": "nmos", "X1": "pmos", "X2": "pmos", "D0": "diode", "X3": "passive"}
    assert devices[0]["nets"] == {"drain": "xcore.bot", "gate": "xcore.gate", "source": "in", "bulk": "0"}
    assert devices[1]["nets"]["bulk"] == "xcore.well"


def test_known_answers(tmp_path):
    result = junctions.run(folder(tmp_path), "tt", "0.1")
    kinds, rails = result["kinds"], result["rails"]
    assert kinds["nmos"]["mv"] == pytest.approx(300.0)
    assert kinds["nmos"]["where"].startswith("X0 drain xcore.bot")
    assert kinds["nmos"]["time_ns"] == pytest.approx(1.0)
    assert kinds["pmos"]["mv"] == pytest.approx(500.0)
    assert kinds["pmos"]["where"].startswith("X1 source vdd in bulk xcore.well")
    assert kinds["pmos"]["time_ns"] == pytest.approx(2.0)
    assert kinds["nwell"]["mv"] == pytest.approx(-1300.0)
    assert kinds["nwell"]["where"] == "n-well xcore.well"
    assert kinds["diode"]["mv"] == pytest.approx(200.0)
    assert rails["above_vdd"]["mv"] == pytest.approx(100.0)
    assert rails["above_vdd"]["where"] == "xcore.well"
    assert rails["above_vdd"]["time_ns"] == pytest.approx(3.0)
    assert rails["below_vss"]["mv"] == pytest.approx(300.0)
    assert rails["below_vss"]["where"] == "xcore.bot"
    assert json.loads((tmp_path / "junctions.json").read_text())["kinds"]["pmos"]["mv"] == pytest.approx(500.0)


def test_worst_terminal_either_way(tmp_path):
    result = junctions.run(folder(tmp_path, SOURCE_WORSE), "tt", "0.1")
    assert result["kinds"]["nmos"]["mv"] == pytest.approx(400.0)
    assert result["kinds"]["nmos"]["where"].startswith("X0 source in")
    assert result["rails"]["below_vss"]["where"] == "in"


def test_report_prints_figures(tmp_path):
    text = junctions.report(junctions.run(folder(tmp_path), "tt", "0.1"))
    assert "pmos_forward_mv = 500.0" in text
    assert "forward_mv = 500.0" in text
    assert "below_vss_mv = 300.0" in text


@pytest.mark.parametrize("raw, plot", [(GARBLED, True), (SHORT, True), (None, False)])
def test_bad_or_missing_plot_fails(tmp_path, raw, plot):
    folder(tmp_path, raw, plot)
    assert junctions.main([str(tmp_path)]) == 1
    assert not (tmp_path / "junctions.json").exists()


def test_unsaved_node_fails(tmp_path):
    folder(tmp_path)
    cells = (tmp_path / "cells.spice").read_text().replace("X2 gate in", "X2 lost in")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(junctions.StressError, match="xcore.lost"):
        junctions.run(tmp_path, "tt", "0.1")


def test_unknown_device_fails(tmp_path):
    folder(tmp_path)
    cells = (tmp_path / "cells.spice").read_text().replace("Cw0", "Q0 well gate in npn\nCw0")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(junctions.StressError, match="unknown device"):
        junctions.run(tmp_path, "tt", "0.1")


def summary_folder(tmp_path, names):
    for index, name in enumerate(names):
        run = tmp_path / f"run{index}"
        run.mkdir()
        shutil.copy(os.path.join(CASES, name), run / "junctions.json")
    return tmp_path


@pytest.mark.parametrize("names", [
    ["junctions_summary_ff.json", "junctions_summary_ss.json"],
    ["junctions_summary_ss.json", "junctions_summary_ff.json"],
])
def test_summary_picks_worst_in_either_order(tmp_path, names):
    text, passed = junctions.summary(summary_folder(tmp_path, names), 2)
    assert not passed
    assert "worst p+ source or drain against its n-well: 428 mV forward" in text
    assert "ff_hot, inputs at 0.1 V" in text.split("n-well: 428")[1].split("\n")[0]
    assert "worst n+ source or drain against its p bulk: 300 mV forward" in text
    assert "worst node above vdd: 147 mV" in text
    assert text.splitlines()[-1].startswith("FAIL")


def test_summary_passes_under_limit(tmp_path):
    text, passed = junctions.summary(summary_folder(tmp_path, ["junctions_summary_mended.json", "junctions_summary_ss.json"]), 2)
    assert passed
    assert text.splitlines()[-1].startswith("PASS")


def test_summary_missing_run_fails(tmp_path):
    with pytest.raises(junctions.StressError, match="1 runs"):
        junctions.summary(summary_folder(tmp_path, ["junctions_summary_ff.json"]), 2)


def test_summary_garbled_run_fails(tmp_path):
    with pytest.raises(junctions.StressError, match="unreadable"):
        junctions.summary(summary_folder(tmp_path, ["junctions_summary_ff.json", "junctions_summary_garbled.json"]), 2)
