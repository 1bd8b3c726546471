# =============================================================================
# test_measurement_results.py  Table of bench figures from the run folders
# =============================================================================

import pytest

from measurement import MeasurementError
from measurement.results import ROWS, collect, format_table


def write_runs(spec, corner, skip=None, scale=1.0):
    benches = {}
    for _, bench, figure, _ in ROWS:
        if figure != skip:
            benches.setdefault(bench, []).append(figure)
    for number, (bench, figures) in enumerate(sorted(benches.items())):
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        # deck figures in run.log among simulator chatter, post figures in post.log
        lines = ["Circuit: * run", "vpp                 =  4.17e-03 from=  5.0e-09 to=  1.0e-08"]
        lines += [f"{figure} = {scale * (number + index / 10):.4f}" for index, figure in enumerate(figures[::2])]
        (folder / "run.log").write_text("\n".join(lines) + "\n")
        (folder / "post.log").write_text("".join(f"{figure} = {scale * (number + 0.5):.4f}\n"
                                                 for figure in figures[1::2]))


def test_every_row_found(case_dir):
    write_runs(case_dir, "tt")
    table = collect("unused", "tt", spec=case_dir)
    assert [row[0] for row in table] == [row[0] for row in ROWS]
    values = {label: value for label, value, _, _ in table}
    noise = sorted({bench for _, bench, _, _ in ROWS}).index("noise")
    assert values["Largest NF, setting 1"] == pytest.approx(noise)


def test_corner_kept_apart(case_dir):
    write_runs(case_dir, "tt")
    write_runs(case_dir, "ss_hot", scale=-1.0)
    hot = {label: value for label, value, _, _ in collect("unused", "ss_hot", spec=case_dir)}
    typical = {label: value for label, value, _, _ in collect("unused", "tt", spec=case_dir)}
    label = "Largest supply power"
    assert typical[label] > 0 and hot[label] == pytest.approx(-typical[label])


def test_table_text(case_dir):
    write_runs(case_dir, "tt")
    text = format_table([("tt", collect("unused", "tt", spec=case_dir))], "schematic")
    assert "schematic" in text.splitlines()[0]
    assert len(text.splitlines()) == len(ROWS) + 2


def test_table_columns_in_corner_order(case_dir):
    write_runs(case_dir, "tt")
    write_runs(case_dir, "ss_hot", scale=-1.0)
    tables = [(corner, collect("unused", corner, spec=case_dir)) for corner in ("ss_hot", "tt")]
    lines = format_table(tables, "extracted core").splitlines()
    assert lines[0].index("ss_hot") < lines[0].index("tt")
    power = next(line for line in lines if line.startswith("Largest supply power"))
    hot, typical = (float(word) for word in power.split()[3:5])
    assert typical > 0 and hot == pytest.approx(-typical)


def test_missing_figure(case_dir):
    write_runs(case_dir, "tt", skip="iip3_dbm")
    with pytest.raises(MeasurementError, match="iip3_dbm"):
        collect("unused", "tt", spec=case_dir)


def test_missing_folder(case_dir):
    with pytest.raises(MeasurementError, match="gain1_db"):
        collect("unused", "tt", spec=case_dir / "absent")


def test_cli_missing(case_dir, run_module):
    write_runs(case_dir, "tt", skip="pm_min_deg")
    result = run_module("results", "--spec", case_dir)
    assert result.returncode != 0
    assert result.stdout == "" and "pm_min_deg" in result.stderr


def test_cli_table(case_dir, run_module):
    write_runs(case_dir, "tt")
    result = run_module("results", "--spec", case_dir)
    assert result.returncode == 0, result.stderr
    assert "IIP3, setting 4" in result.stdout


def test_cli_several_corners(case_dir, run_module):
    write_runs(case_dir, "tt")
    write_runs(case_dir, "ff_cold", scale=2.0)
    result = run_module("results", "--spec", case_dir, "--corner", "tt,ff_cold")
    assert result.returncode == 0, result.stderr
    assert "ff_cold" in result.stdout.splitlines()[0]


def test_cli_one_corner_missing(case_dir, run_module):
    write_runs(case_dir, "tt")
    result = run_module("results", "--spec", case_dir, "--corner", "tt,ss_cold")
    assert result.returncode != 0
    assert result.stdout == "" and "ss_cold" in result.stderr


def test_partial_marks_bench_not_run(case_dir):
    write_runs(case_dir, "tt")
    write_runs(case_dir, "ss_hot")
    for folder in (case_dir / "power" / "ss_hot").iterdir():
        folder.unlink()
    (case_dir / "power" / "ss_hot").rmdir()
    table = {label: value for label, value, _, _ in
             collect("unused", "ss_hot", spec=case_dir, partial=True)}
    assert table["Largest supply power"] is None
    assert table["IIP3, setting 4"] is not None
    with pytest.raises(MeasurementError, match="power"):
        collect("unused", "ss_hot", spec=case_dir)
    lines = format_table([("ss_hot", collect("unused", "ss_hot", spec=case_dir, partial=True))],
                         "extracted core").splitlines()
    assert any(line.startswith("Largest supply power") and "not run" in line for line in lines)


def test_partial_still_fails_on_missing_figure(case_dir):
    write_runs(case_dir, "tt", skip="step_err_db")
    with pytest.raises(MeasurementError, match="step_err_db"):
        collect("unused", "tt", spec=case_dir, partial=True)
