"""Copies of cell devices that a bench keeps must match the cell."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
from budget import logical_lines, parse_device  # noqa: E402


def device(path, name):
    """The instance line of one device, parsed by the budget's netlist reader, continuation lines joined."""
    for line in logical_lines(Path(path).read_text()):
        if line.split()[0].lower() == name:
            found = parse_device(line)
            return found.model, found.params
    raise AssertionError(f"{name} not found in {path}")


def test_stability_replica_copy_matches_bias_gen():
    # the stability bench restores the replica nMOS gate load on the broken loop with its own copy
    cell = device(ROOT / "cells" / "bias_gen.spice", "xnrepi")
    copy = device(ROOT / "benches" / "stability.sp", "xrgload")
    assert copy == cell


def test_device_tells_a_changed_width(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text("xnrepi erepi vrgi vss vss sg13_lv_nmos w=24u l=0.26u ng=6 ; fifth of a tail\n")
    copy = tmp_path / "deck.sp"
    copy.write_text("xrgload ldi vtaili 0 0 sg13_lv_nmos\n+ w=20u l=0.26u ng=6\n")
    assert device(copy, "xrgload")[1]["w"] == "20u"
    assert device(copy, "xrgload") != device(cell, "xnrepi")


def test_missing_device_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no devices\n")
    with pytest.raises(AssertionError):
        device(deck, "xrgload")
