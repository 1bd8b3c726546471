# =============================================================================
# test_measurement_settle.py  Gain settling after code changes
# =============================================================================

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.settle import settle_times
from measurement.table import Table

TONE  = 1.5e9
BLOCK = 3 / TONE


def settling(time, changes, gains, constants):
    """Linear gain stepping from gains[k] to gains[k + 1] at changes[k] with constants[k]."""
    gain = np.full_like(time, gains[0])
    for change, old, new, constant in zip(changes, gains, gains[1:], constants):
        after = time > change
        gain[after] = new + (gain[after] - new) * np.exp(-(time[after] - change) / constant)
    return gain


def modes_table(time_grid, changes, gains, constants, stop, step=40e-12, path="modes.txt"):
    time = time_grid(0.0, stop, step)
    phase = 2 * np.pi * TONE * time
    # the port level settles too, on its own time constant, so only the ratio is clean
    port_level = 0.01 * settling(time, changes, [1.0, 1.3, 0.9][:len(gains)],
                                 [40e-9] * len(changes))
    port = port_level * np.cos(phase)
    load = settling(time, changes, gains, constants) * port_level * np.cos(phase - 0.8)
    return Table(path, "time", time, {"v(port)": port, "v(load)": load})


def crossing_time(old, new, constant, tolerance=0.1):
    """Time after the change at which the gain is tolerance dB from the new value."""
    excess = old / new - 1
    edge = 10 ** (np.sign(excess) * tolerance / 20) - 1
    return constant * np.log(excess / edge)


@pytest.mark.parametrize("constants", [(15e-9, 30e-9), (30e-9, 15e-9)],
                         ids=["second_slower", "first_slower"])
def test_exponential_settling(time_grid, constants):
    changes, gains = [0.3e-6, 0.75e-6], [2.0, 1.0, 1.6]
    table = modes_table(time_grid, changes, gains, constants, stop=1.2e-6)

    times = settle_times(table, TONE, changes)

    expected = [crossing_time(gains[0], gains[1], constants[0]),
                crossing_time(gains[1], gains[2], constants[1])]
    assert expected[0] != pytest.approx(expected[1], rel=0.2)
    for measured, target in zip(times, expected):
        assert target - BLOCK <= measured <= target + 2 * BLOCK
    assert max(times) == times[int(np.argmax(expected))]


def test_constant_gain(time_grid):
    table = modes_table(time_grid, [0.3e-6, 0.6e-6], [1.5, 1.5, 1.5], (10e-9, 10e-9), stop=0.9e-6)
    assert settle_times(table, TONE, [0.3e-6, 0.6e-6]) == [0.0, 0.0]


def test_silent_load_before_power_up(time_grid):
    changes = [0.3e-6, 0.6e-6]
    table = modes_table(time_grid, changes, [1.5, 1.0, 1.5], (10e-9, 10e-9), stop=0.9e-6)
    table.columns["v(load)"][table.scale < 0.1e-6] = 0.0
    assert settle_times(table, TONE, changes) == [
        pytest.approx(crossing_time(1.5, 1.0, 10e-9), abs=2 * BLOCK),
        pytest.approx(crossing_time(1.0, 1.5, 10e-9), abs=2 * BLOCK)]

    table.columns["v(load)"][table.scale > 0.7e-6] = 0.0
    with pytest.raises(MeasurementError, match="no tone at .* after the change at 0.6 us"):
        settle_times(table, TONE, changes)


def test_change_outside_data(time_grid):
    table = modes_table(time_grid, [0.3e-6], [1.0, 2.0], (10e-9,), stop=0.6e-6)
    with pytest.raises(MeasurementError, match="must lie inside the data"):
        settle_times(table, TONE, [0.3e-6, 0.7e-6])


def test_final_window_does_not_fit(time_grid):
    table = modes_table(time_grid, [0.3e-6, 0.45e-6], [1.0, 2.0, 1.0], (10e-9, 10e-9), stop=0.8e-6)
    with pytest.raises(MeasurementError, match="the final value needs 0.2 us"):
        settle_times(table, TONE, [0.3e-6, 0.45e-6])


def test_changes_out_of_order(time_grid):
    table = modes_table(time_grid, [0.3e-6], [1.0, 2.0], (10e-9,), stop=0.8e-6)
    with pytest.raises(MeasurementError, match="increasing order"):
        settle_times(table, TONE, [0.5e-6, 0.3e-6])


# ---- Gain still moving at the end of the run -------------------------------------
# The tails are drawn on a 10 ps grid so that the block gains are about as quiet as
# ngspice's (1e-4 dB), because the interpolation noise of coarser grids reads as drift.
TAIL = 10 ** (0.4 / 20)


@pytest.mark.parametrize("stop", [2.1e-6, 2.8e-6], ids=["2us_after", "2.7us_after"])
def test_unsettled_tail(time_grid, stop):
    table = modes_table(time_grid, [0.1e-6], [TAIL, 1.0], (1.5e-6,), stop=stop, step=10e-12)
    with pytest.raises(MeasurementError, match="still moves .* the run must be longer"):
        settle_times(table, TONE, [0.1e-6])


def test_settled_tail(time_grid):
    table = modes_table(time_grid, [0.1e-6], [TAIL, 1.0], (0.2e-6,), stop=2.1e-6, step=10e-12)
    [measured] = settle_times(table, TONE, [0.1e-6])
    target = crossing_time(TAIL, 1.0, 0.2e-6)
    assert target - BLOCK <= measured <= target + 2 * BLOCK


def test_final_window_too_few_blocks(time_grid):
    table = modes_table(time_grid, [0.3e-6], [1.0, 2.0], (10e-9,), stop=0.6e-6)
    with pytest.raises(MeasurementError, match="3 blocks in the final window .* needs 4"):
        settle_times(table, TONE, [0.3e-6], final_window=3 * BLOCK)


def write_small_modes(folder, write_table, time_grid):
    # 20 ps keeps the interpolation noise of the block gains well below the drift limit
    changes = [0.1e-6, 0.2e-6]
    table = modes_table(time_grid, changes, [1.0, 0.5, 2.0], (4e-9, 8e-9), stop=0.3e-6,
                        step=20e-12)
    write_table(folder / "modes.txt", "time", table.scale,
                [("v(port)", table.columns["v(port)"]), ("v(load)", table.columns["v(load)"])])
    return changes


def test_cli(case_dir, write_table, time_grid, run_module, figures):
    changes = write_small_modes(case_dir, write_table, time_grid)
    result = run_module("settle", "--changes", ",".join(map(str, changes)), "--final", "40e-9",
                        folder=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["settle1_us", "settle2_us", "settle_us"]
    expected = [crossing_time(1.0, 0.5, 4e-9), crossing_time(0.5, 2.0, 8e-9)]
    for name, target in zip(("settle1_us", "settle2_us"), expected):
        assert target - BLOCK <= values[name] * 1e-6 <= target + 2 * BLOCK + 1e-10
    assert values["settle_us"] == values["settle2_us"]


def test_cli_figure_name(case_dir, write_table, time_grid, run_module, figures):
    write_run(case_dir, "wakeup.txt", write_table, time_grid, 0.1, 2.0, 6e-9)
    result = run_module("settle", "--files", "wakeup.txt", "--changes", "21e-9", "--final",
                        "40e-9", "--figure", "wake", folder=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["wake1_us", "wake_us"]
    target = crossing_time(0.1, 2.0, 6e-9)
    assert target - BLOCK <= values["wake_us"] * 1e-6 <= target + 2 * BLOCK + 1e-10


def test_cli_bad_figure_name(case_dir, run_module, assert_cli_error):
    assert_cli_error(run_module("settle", "--figure", "wake-up", folder=case_dir), "--figure")


def test_cli_default_changes_need_longer_data(case_dir, write_table, time_grid, run_module,
                                             assert_cli_error):
    write_small_modes(case_dir, write_table, time_grid)
    assert_cli_error(run_module("settle", folder=case_dir), "modes.txt",
                     "must lie inside the data")


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    (" time v(port) v(load)\n 0 1 2\n 1e-9 - 2\n", ":3: '-' is not a number"),
], ids=["missing", "empty", "garbled"])
def test_cli_bad_file(case_dir, run_module, assert_cli_error, text, message):
    if text is not None:
        (case_dir / "modes.txt").write_text(text)
    assert_cli_error(run_module("settle", folder=case_dir), "modes.txt", message)


def test_cli_bad_changes(case_dir, run_module, assert_cli_error):
    assert_cli_error(run_module("settle", "--changes", "2e-6,soon", folder=case_dir), "--changes")


# ---- One change in each of two files ------------------------------------------
def write_run(folder, name, write_table, time_grid, old, new, constant):
    table = modes_table(time_grid, [21e-9], [old, new], (constant,), stop=0.12e-6, step=20e-12)
    write_table(folder / name, "time", table.scale,
                [("v(port)", table.columns["v(port)"]), ("v(load)", table.columns["v(load)"])])


@pytest.mark.parametrize("constants", [(4e-9, 9e-9), (9e-9, 4e-9)], ids=["slow_second",
                                                                         "slow_first"])
def test_cli_two_files(case_dir, write_table, time_grid, run_module, figures, constants):
    write_run(case_dir, "up.txt", write_table, time_grid, 0.5, 2.0, constants[0])
    write_run(case_dir, "down.txt", write_table, time_grid, 2.0, 0.5, constants[1])
    result = run_module("settle", "--files", "up.txt,down.txt", "--changes", "21e-9,21e-9",
                        "--final", "40e-9", folder=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["settle1_us", "settle2_us", "settle_us"]
    expected = [crossing_time(0.5, 2.0, constants[0]), crossing_time(2.0, 0.5, constants[1])]
    for name, target in zip(("settle1_us", "settle2_us"), expected):
        assert target - BLOCK <= values[name] * 1e-6 <= target + 2 * BLOCK + 1e-10
    assert values["settle_us"] == max(values["settle1_us"], values["settle2_us"])


def test_cli_unsettled_tail(case_dir, write_table, time_grid, run_module, assert_cli_error):
    write_run(case_dir, "wakeup.txt", write_table, time_grid, TAIL, 1.0, 60e-9)
    assert_cli_error(run_module("settle", "--files", "wakeup.txt", "--changes", "21e-9",
                                "--final", "40e-9", folder=case_dir), "wakeup.txt", "still moves")


def test_cli_files_and_changes_differ(case_dir, write_table, time_grid, run_module,
                                      assert_cli_error):
    write_run(case_dir, "up.txt", write_table, time_grid, 0.5, 2.0, 4e-9)
    write_run(case_dir, "down.txt", write_table, time_grid, 2.0, 0.5, 4e-9)
    assert_cli_error(run_module("settle", "--files", "up.txt,down.txt", "--changes", "21e-9",
                                folder=case_dir), "2 files need as many changes")


def test_cli_second_file_missing(case_dir, write_table, time_grid, run_module, assert_cli_error):
    write_run(case_dir, "up.txt", write_table, time_grid, 0.5, 2.0, 4e-9)
    assert_cli_error(run_module("settle", "--files", "up.txt,down.txt", "--changes",
                                "21e-9,21e-9", "--final", "40e-9", folder=case_dir),
                     "down.txt", "no such file")
