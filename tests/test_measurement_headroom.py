# =============================================================================
# test_measurement_headroom.py  Nets, levels and margins of the headroom bench
# =============================================================================

from pathlib import Path

import pytest

from measurement.command import BenchError
from measurement.headroom import (bench_node, devices, margin_deck, read_levels, read_margins,
                                  subcircuits)

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def cells():
    return subcircuits(ROOT)


# ---- Nets of the bench --------------------------------------------------------
@pytest.mark.parametrize("cell, net, node", [
    ("gain_stage", "rfin", "rfin"),                 # a pin of the amplifier
    ("gain_stage", "vss", "0"),
    ("gain_stage", "d", "xdut.d"),                  # a wire of the top level, two levels up
    ("bias", "pt", "xdut.pt"),
    ("bias", "dr", "xdut.dr"),                      # a wire between two blocks
    ("bias", "vdb", "xdut.xbias.vdb"),              # inside a leaf block
    ("match", "fb", "xdut.xmatch.fb"),
    ("buffer", "vdd", "vdd"),
])
def test_bench_node(cells, cell, net, node):
    assert bench_node(cells, cell, net) == node


def test_devices_per_setting(cells):
    top = {(cell, name) for cell, name, *_ in devices(cells, 1)}
    low = {(cell, name) for cell, name, *_ in devices(cells, 4)}
    assert ("gain_stage", "XM1") in top and ("gain_stage", "XM1") not in low
    assert ("match", "XMS") in top and ("match", "XMS") not in low
    assert ("gain_stage", "XM3") in top and ("gain_stage", "XM3") in low


# ---- Levels -------------------------------------------------------------------
def test_read_levels():
    log = "\n".join(["setting 1", "v(xdut.d) = 2.500000e-01", "v(vdd) = 1.2e+00",
                     "setting 2", "v(xdut.d) = 1.0e-02", "noise line", "v(vdd) = 1.2e+00"])
    levels = read_levels(log)
    assert levels[1]["xdut.d"] == pytest.approx(0.25)
    assert levels[2]["xdut.d"] == pytest.approx(0.01)
    assert levels[2]["0"] == 0.0


def test_margin_deck_sources_and_copies(cells):
    levels = {s: {"0": 0.0} for s in (1, 2, 3, 4)}
    for setting in levels:
        for _, _, nodes, _, _ in devices(cells, setting):
            for index, node in enumerate(nodes):
                levels[setting].setdefault(node, 0.1 * (index + 1))
    levels[1]["xdut.d"] = 0.3
    text, count = margin_deck("header.spice", cells, levels)
    assert count == sum(len(devices(cells, s)) for s in (1, 2, 3, 4))
    line = next(l for l in text.splitlines() if l.startswith("Xs1_gain_stage_xm1 "))
    assert "w=360u" in line and "ng=36" in line and line.split()[5] == "sg13_lv_nmos"
    drain = line.split()[1]
    assert f"V{drain} {drain} 0 0.3" in text


def test_margin_deck_missing_level(cells):
    levels = {s: {"0": 0.0} for s in (1, 2, 3, 4)}
    with pytest.raises(BenchError, match="no level read"):
        margin_deck("header.spice", cells, levels)


# ---- Margins ------------------------------------------------------------------
def test_read_margins_order_kept():
    log = "margin 1 bias.XMP2 -0.006\nmargin 2 buffer.XMSB 0.115\n"
    assert read_margins(log, 2) == [(1, "bias.XMP2", -0.006), (2, "buffer.XMSB", 0.115)]


def test_read_margins_count():
    with pytest.raises(BenchError, match="1 of 2 margins"):
        read_margins("margin 1 bias.XMP2 0.05\n", 2)


def test_read_margins_garbled():
    with pytest.raises(BenchError, match="unreadable margin line"):
        read_margins("margin 1 bias.XMP2 0.05\nmargin 2 buffer.XMSB low\n", 2)
