"""Copies of cell devices that a bench keeps must match the cell."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def device_line(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() == name:
            return fields
    raise AssertionError(f"{name} not found in {path}")


def geometry(fields):
    model = next(field for field in fields if field.startswith("sg13_"))
    params = dict(re.match(r"(\w+)=(\S+)$", field).groups() for field in fields if "=" in field)
    return model, params


def test_stability_replica_copy_matches_bias_gen():
    # the stability bench restores the replica nMOS gate load on the broken loop with its own copy
    cell = geometry(device_line(ROOT / "cells" / "bias_gen.spice", "xnrepi"))
    copy = geometry(device_line(ROOT / "benches" / "stability.sp", "xrgload"))
    assert copy == cell


def test_geometry_tells_a_changed_width():
    cell = geometry("xnrepi erepi vrgi vss vss sg13_lv_nmos w=24u l=0.26u ng=6".split())
    copy = geometry("xrgload ldi vtaili 0 0 sg13_lv_nmos w=20u l=0.26u ng=6".split())
    assert copy != cell


def test_missing_device_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* no devices\n")
    with pytest.raises(AssertionError):
        device_line(deck, "xrgload")
