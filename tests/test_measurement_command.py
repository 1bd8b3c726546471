# =============================================================================
# test_measurement_command.py  The reference current reaches a command bench's decks
# =============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from measurement.command import BenchError, condition_lines, deck

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = f".include {ROOT / 'benches' / 'fixture.spice'}"


@pytest.fixture
def signoff_files(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_IREF", raising=False)


# ---- Deck text ----------------------------------------------------------------
def test_fixture_default_without_a_condition(signoff_files):
    lines = deck("t", ROOT, [], []).splitlines()
    assert FIXTURE in lines
    assert not any(line.startswith(".param iref") for line in lines)


def test_condition_after_the_fixture(signoff_files, monkeypatch):
    # signoff's header, included first, would lose to the fixture's .param iref = 100u
    monkeypatch.setenv("SIGNOFF_IREF", "9.5e-05")
    lines = deck("t", ROOT, [], []).splitlines()
    assert lines.index(".param iref = 9.5e-05") > lines.index(FIXTURE)


@pytest.mark.parametrize("value, message", [("95u", "not a number"), ("nan", "not finite")])
def test_condition_not_a_number(value, message):
    with pytest.raises(BenchError, match=message):
        condition_lines({"SIGNOFF_IREF": value})


# ---- A command bench under signoff ------------------------------------------
def test_headroom_moves_with_iref(case_dir):
    """signoff sets SIGNOFF_IREF, and the headroom bench's figure follows it."""
    env = dict(os.environ)
    env["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{env.get('PATH', '')}"
    result = subprocess.run(["signoff", "sim", "signoff/coaxpga.toml", "headroom", "--corner", "tt",
                             "--schematic", "--samples", "0", "-j", "2",
                             "--at", "iref=90e-6,110e-6", "--out", str(case_dir)],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^headroom tt iref=(\S+): .*headroom_min_mv=(-?[0-9.]+)",
                            result.stdout, re.M))
    assert set(found) == {"9e-05", "0.00011"}, result.stdout + result.stderr
    # The fixture's 100 uA alone would give the same figure twice.
    assert abs(float(found["9e-05"]) - float(found["0.00011"])) > 5
    for name in found:
        text = (case_dir / "spec" / "headroom" / f"tt_iref_{name}" / "levels.spice").read_text()
        assert f".param iref = {float(name):.9g}" in text
