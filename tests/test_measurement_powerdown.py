# =============================================================================
# test_measurement_powerdown.py  Power-down current and node levels
# =============================================================================

import shutil
import subprocess

import numpy as np
import pytest

from conftest import CASES
from measurement import MeasurementError
from measurement.powerdown import metal_only, outside_rails, read_raw, summarize

DECK = CASES / "powerdown_ngspice" / "pd.spice"


def write_raw(path, time, columns, flags="real"):
    """ASCII raw file in ngspice's layout: one value a line, a blank line after each point."""
    names = ["time", *columns]
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(time)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    data = np.column_stack([time, *columns.values()])
    for point, row in enumerate(data):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def columns(time, current=0.5e-6, dip=0.0):
    return {"v(vdd)": np.full_like(time, 1.2), "i(vpin)": np.full_like(time, current),
            "i(vpinss)": np.full_like(time, 100e-6), "v(iref)": np.full_like(time, 0.35),
            "v(xdut.x1.n)": np.where(time > 1e-6, dip, 0.1)}


@pytest.fixture(scope="module")
def ngspice_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pd")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return folder / "pd.raw"


def test_ngspice_raw(ngspice_raw):
    # pd.spice: 1.2 V over 1.2 Mohm, the 100 uA reference into 3.5 kohm, a node at -20 mV
    # that draws 20 uA back through 1 kohm
    figures, node = summarize(ngspice_raw, 2e-6, 3e-6, "pd")
    assert figures["pd_current_ua"] == pytest.approx(1.0, rel=1e-6)
    assert figures["pd_ground_ua"] == pytest.approx(81.0, rel=1e-6)
    assert figures["pd_iref_v"] == pytest.approx(0.35, rel=1e-6)
    assert figures["pd_outside_mv"] == pytest.approx(20.0, rel=1e-6)
    assert node == "v(xdut.dip)"


def test_window_before_the_dip(ngspice_raw):
    figures, node = summarize(ngspice_raw, 0.2e-6, 0.9e-6, "early")
    assert figures["early_outside_mv"] == 0.0
    assert node == ""


def test_islands_left_out(ngspice_raw):
    figures, node = summarize(ngspice_raw, 2e-6, 3e-6, "pd", islands={"dip"})
    assert figures["pd_outside_mv"] == 0.0


def test_largest_current_in_the_window(case_dir):
    time = np.linspace(0, 3e-6, 301)
    values = columns(time)
    values["i(vpin)"] = np.where(time > 2.8e-6, 4e-6, 0.5e-6)
    figures, _ = summarize(write_raw(case_dir / "a.raw", time, values), 2.5e-6, 3e-6, "pd")
    assert figures["pd_current_ua"] == pytest.approx(4.0)


def test_rail_above_vdd():
    time = np.linspace(0, 1, 5)
    vectors = {"time": time, "v(a)": np.full(5, 1.25), "v(b)": np.full(5, 0.6)}
    beyond, node = outside_rails(vectors, time >= 0, np.full(5, 1.2))
    assert beyond == pytest.approx(0.05)
    assert node == "v(a)"


def test_last_plot_is_read(case_dir):
    time = np.linspace(0, 3e-6, 31)
    first = write_raw(case_dir / "one.raw", time, columns(time, current=9e-6)).read_text()
    second = write_raw(case_dir / "two.raw", time, columns(time, current=2e-6)).read_text()
    path = case_dir / "both.raw"
    path.write_text(first + second)
    assert read_raw(path)["i(vpin)"][0] == pytest.approx(2e-6)


@pytest.mark.parametrize("window, message", [
    ((2.5e-6, 4e-6), "the window 2.5 to 4 us is needed"),
], ids=["short"])
def test_window_not_covered(case_dir, window, message):
    time = np.linspace(0, 3e-6, 31)
    path = write_raw(case_dir / "a.raw", time, columns(time))
    with pytest.raises(MeasurementError, match=message):
        summarize(path, *window, "pd")


def test_missing_vector(case_dir):
    time = np.linspace(0, 3e-6, 31)
    values = columns(time)
    del values["i(vpin)"]
    with pytest.raises(MeasurementError, match=r"no vector i\(vpin\)"):
        summarize(write_raw(case_dir / "a.raw", time, values), 2.5e-6, 3e-6, "pd")


def test_cut_short(case_dir):
    time = np.linspace(0, 3e-6, 31)
    path = write_raw(case_dir / "a.raw", time, columns(time))
    path.write_text("\n".join(path.read_text().splitlines()[:-40]) + "\n")
    with pytest.raises(MeasurementError, match="cut short or not numbers"):
        read_raw(path)


def test_only_complex_plots(case_dir):
    time = np.linspace(0, 3e-6, 31)
    path = write_raw(case_dir / "a.raw", time, columns(time), flags="complex")
    with pytest.raises(MeasurementError, match="no real plot"):
        read_raw(path)


def test_metal_only(case_dir):
    path = case_dir / "cells.spice"
    path.write_text(".subckt core A B\n"
                    "XM1 A G B B sg13_lv_nmos w=1u l=0.13u\n"
                    "C1 G B 1f\n"
                    "C2 island B 2f\n"
                    "R1 island other 5\n"
                    ".ends core\n")
    assert metal_only(path) == {"island", "other"}


def test_cli(case_dir, run_module, figures):
    time = np.linspace(0, 3e-6, 61)
    write_raw(case_dir / "off.raw", time, columns(time))
    write_raw(case_dir / "on.raw", time, columns(time, current=3e-6, dip=-0.01))
    (case_dir / "cells.spice").write_text(".subckt core A\nC1 A 0 1f\n.ends core\n")
    result = run_module("powerdown", "--files", "off.raw,on.raw", "--names", "pd,pd_refon",
                        folder=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["pd_current_ua", "pd_ground_ua", "pd_iref_v", "pd_outside_mv",
                            "pd_refon_current_ua", "pd_refon_ground_ua", "pd_refon_iref_v",
                            "pd_refon_outside_mv", "current_max_ua", "outside_max_mv"]
    assert values["pd_current_ua"] == pytest.approx(0.5)
    assert values["pd_refon_outside_mv"] == pytest.approx(10.0)
    assert values["current_max_ua"] == pytest.approx(3.0)
    assert values["outside_max_mv"] == pytest.approx(10.0)
    assert "pd_refon: v(xdut.x1.n) lies 10 mV beyond a rail" in result.stderr


def test_cli_edge(case_dir, run_module, figures):
    # a 0.3 V spike above VDD at 0.5 us, before the window, counts from the edge on
    time = np.linspace(0, 3e-6, 61)
    values = columns(time)
    values["v(xdut.gb)"] = np.where(np.abs(time - 0.5e-6) < 1e-9, 1.5, 1.2)
    write_raw(case_dir / "off.raw", time, values)
    (case_dir / "cells.spice").write_text(".subckt core A\n.ends core\n")
    result = run_module("powerdown", "--files", "off.raw", "--edge", "25e-9", folder=case_dir)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["pd_outside_mv"] == 0.0
    assert found["pd_peak_mv"] == pytest.approx(300.0)
    assert found["peak_max_mv"] == pytest.approx(300.0)


@pytest.mark.parametrize("arguments, message", [
    (["--files", "off.raw", "--names", "a,b"], "1 files need as many names"),
    (["--files", "none.raw"], "none.raw: no such file"),
    (["--files", "off.raw", "--window", "3e-6,2e-6"], "the window needs a start and a later end"),
    (["--files", "off.raw", "--netlist", "none.spice"], "none.spice: no such file"),
    (["--files", "off.raw", "--edge", "3e-6"], "the edge must come before the window's end"),
], ids=["names", "file", "window", "netlist", "edge"])
def test_cli_errors(case_dir, run_module, assert_cli_error, arguments, message):
    time = np.linspace(0, 3e-6, 31)
    write_raw(case_dir / "off.raw", time, columns(time))
    (case_dir / "cells.spice").write_text(".subckt core A\n.ends core\n")
    assert_cli_error(run_module("powerdown", *arguments, folder=case_dir), message)
