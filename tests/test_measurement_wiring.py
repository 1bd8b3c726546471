# =============================================================================
# test_measurement_wiring.py  Extracted capacitance on the core's nets
# =============================================================================

import pytest

from measurement import MeasurementError
from measurement.wiring import net_capacitance


def write(folder, lines):
    path = folder / "core.spice"
    path.write_text("\n".join(["* core, extracted", ".subckt core RFIN VO VSS",
                               "X0 VO RFIN VSS VSS sg13_lv_nmos w=10u l=0.13u"] + lines
                              + [".ends core"]) + "\n")
    return path


def test_totals_and_ground(case_dir):
    path = write(case_dir, ["C0 RFIN VSS 20f", "C1 VO RFIN 3e-15", "C2 VSS VO 1.5e-15"])
    totals = net_capacitance(path, nets=("RFIN", "VO"))
    assert totals["RFIN"] == pytest.approx([23.0, 20.0])
    assert totals["VO"] == pytest.approx([4.5, 1.5])


def test_order_of_nets_on_a_line(case_dir):
    first = net_capacitance(write(case_dir, ["C0 VSS RFIN 7f", "C1 VO VSS 2f"]), ("RFIN", "VO"))
    second = net_capacitance(write(case_dir, ["C0 RFIN VSS 7f", "C1 VSS VO 2f"]), ("RFIN", "VO"))
    assert first == second


def test_net_without_capacitance(case_dir):
    with pytest.raises(MeasurementError, match="VO"):
        net_capacitance(write(case_dir, ["C0 RFIN VSS 7f"]), ("RFIN", "VO"))


def test_schematic_is_refused(case_dir):
    with pytest.raises(MeasurementError, match="no capacitor"):
        net_capacitance(write(case_dir, []), ("RFIN",))


def test_garbled_value(case_dir):
    with pytest.raises(MeasurementError, match="unreadable"):
        net_capacitance(write(case_dir, ["C0 RFIN VSS seven"]), ("RFIN",))


def test_missing_file(case_dir):
    with pytest.raises(MeasurementError, match="no such netlist"):
        net_capacitance(case_dir / "absent.spice")


def test_cli_prints_figures(case_dir, run_module, figures):
    path = write(case_dir, [f"C{k} {net} VSS 1f" for k, net in
                            enumerate(("RFIN", "VO", "D", "G3", "xatt_x", "xatt_tap2",
                                       "xatt_tap3", "xatt_bot"))])
    result = run_module("wiring", path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wiring_rfin_ff"] == pytest.approx(1.0)
