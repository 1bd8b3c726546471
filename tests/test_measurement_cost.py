# =============================================================================
# test_measurement_cost.py  Bench time from run folders
# =============================================================================

import os

import pytest

from measurement import MeasurementError
from measurement.cost import bench_seconds, markdown


def run_folder(spec, bench, name, first, last, seconds, start=1.0e9):
    folder = spec / bench / name
    folder.mkdir(parents=True)
    for file_name, offset in ((first, 0.0), ("run.log", seconds / 2), (last, seconds)):
        path = folder / file_name
        path.write_text("x")
        os.utime(path, (start + offset, start + offset))


def test_corners_and_samples(case_dir):
    spec = case_dir / "spec"
    run_folder(spec, "ac", "tt", "run.sp", "post.log", 2.0)
    run_folder(spec, "ac", "tt_sample_1", "run.sp", "post.log", 3.0)
    run_folder(spec, "ac", "ss_hot", "run.sp", "post.log", 5.0)
    run_folder(spec, "model", "tt", "header.spice", "command.log", 40.0)
    table = bench_seconds(spec)
    assert table["ac"] == pytest.approx({"tt": 5.0, "ss_hot": 5.0})
    assert table["model"] == pytest.approx({"tt": 40.0})
    text = markdown(table)
    assert "| ac | 5 | 5 | 10 |" in text
    assert "| model |  | 40 | 40 |" in text
    assert text.splitlines()[-1].endswith("| 50 |")


def test_folder_without_deck(case_dir):
    spec = case_dir / "spec"
    run_folder(spec, "ac", "tt", "notes.txt", "post.log", 2.0)
    with pytest.raises(MeasurementError, match="not a run folder"):
        bench_seconds(spec)


def test_missing_spec(case_dir):
    with pytest.raises(MeasurementError, match="no such folder"):
        bench_seconds(case_dir / "spec")
