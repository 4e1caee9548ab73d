import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import budget  # noqa: E402
from budget import BudgetError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "budget"
SIGMAS = {"nmos_delvto": 0.0039, "nmos_dw": 4e-9, "nmos_dl": 2e-9, "pmos_delvto": 0.0022, "pmos_dw": 4e-9,
          "pmos_dl": 2e-9, "hbt_area": 0.1, "cmim_area": 0.01, "rppd_rsh": 1.5, "rppd_w": 0.01, "rppd_l": 0.01}


def case(top="top.spice"):
    text = (CASES / "cells.spice").read_text() + "\n" + (CASES / top).read_text()
    subckts = budget.parse_subckts(text)
    return subckts, budget.placements(subckts, "hohlweg_mixer")


def by_name(found):
    return {mechanism.name: mechanism for mechanism in found}


# arithmetic

def test_known_answer():
    assert budget.mechanism_sigma({"i": [0.2], "q": [-0.1]}, {"i": 4, "q": 9}) == pytest.approx(0.5, rel=1e-12)
    assert budget.total_sigma([0.3, 0.4]) == pytest.approx(0.5, rel=1e-12)


def test_half_the_difference():
    assert budget.per_instance(0.3, -0.1) == pytest.approx(0.2, rel=1e-12)
    assert budget.per_instance(-0.1, 0.3) == pytest.approx(-0.2, rel=1e-12)


def test_count_enters_under_the_root():
    one = budget.mechanism_sigma({"i": [0.1], "q": [0.1]}, {"i": 1, "q": 1})
    four = budget.mechanism_sigma({"i": [0.1], "q": [0.1]}, {"i": 4, "q": 4})
    assert four == pytest.approx(2 * one, rel=1e-12)


def test_signs_add_within_an_instance():
    assert budget.mechanism_sigma({"i": [0.1, -0.1]}, {"i": 10}) == pytest.approx(0.0, abs=1e-15)
    assert budget.mechanism_sigma({"i": [0.1, 0.1]}, {"i": 10}) == pytest.approx(0.2 * math.sqrt(10), rel=1e-12)
    assert budget.mechanism_sigma({"i": [-0.1, -0.1]}, {"i": 10}) == pytest.approx(0.2 * math.sqrt(10), rel=1e-12)


def test_groups_must_match_counts():
    with pytest.raises(BudgetError):
        budget.mechanism_sigma({"i": [0.1]}, {"i": 1, "q": 1})
    with pytest.raises(BudgetError):
        budget.mechanism_sigma({"i": [0.1]}, {"i": 0})


def test_missing_figure_fails():
    results = {"nominal": {"phase_error_deg": -0.41}, "buffer_hbt_i_plus": {}}
    assert budget.figure(results, "nominal", "phase_error_deg") == -0.41
    with pytest.raises(BudgetError):
        budget.figure(results, "buffer_hbt_i_plus", "phase_error_deg")
    with pytest.raises(BudgetError):
        budget.figure(results, "buffer_hbt_i_minus", "phase_error_deg")
    with pytest.raises(BudgetError):
        budget.figure({"nominal": {"phase_error_deg": float("nan")}}, "nominal", "phase_error_deg")


def test_sigmas_of_one_instance():
    assert budget.threshold_sigma("nmos", 2e-6, 0.13e-6, SIGMAS) == pytest.approx(0.0039 / math.sqrt(0.26), rel=1e-9)
    assert budget.cmim_sigma(10e-6, 10e-6, SIGMAS) == pytest.approx(0.001, rel=1e-9)
    # sheet 1.5 %/sqrt(0.885 * 10.006), width 0.01/sqrt(0.885)/10.006, length 0.01/sqrt(10.006)/0.885
    assert budget.rppd_body_sigma(10e-6, 0.885e-6, SIGMAS) == pytest.approx(0.0062688, rel=1e-4)


def test_spice_numbers():
    assert budget.spice_number("0.885u") == pytest.approx(0.885e-6)
    assert budget.spice_number("2meg") == pytest.approx(2e6)
    assert budget.spice_number("1") == 1.0
    with pytest.raises(BudgetError):
        budget.spice_number("u1")


# counting from the netlist

def test_counts_in_high_linearity():
    found = by_name(budget.mechanisms(*case(), True, SIGMAS))
    counts = {name: {group: len(items) for group, items in mechanism.groups.items()} for name, mechanism in found.items()}
    assert counts["buffer_hbt"] == {"ip": 2, "in": 2, "qp": 2, "qn": 2}
    assert counts["switch_l"] == {"i": 4, "q": 4}
    assert counts["coupling_cap"] == {"i": 2, "q": 2}
    assert counts["gate_rppd"] == {"i": 2, "q": 2}
    for name in ("tank_shunt", "polyphase_rppd", "polyphase_cap"):
        assert counts[name] == {"ip": 1, "in": 1, "qp": 1, "qn": 1}, name
    for name in ("buffer_tail_l", "replica_nmos_l", "replica_hbt", "shift_hbt", "tail_source_l"):
        assert counts[name] == {"i": 1, "q": 1}, name


def test_extra_fingers_left_out_in_low_power():
    found = by_name(budget.mechanisms(*case(), False, SIGMAS))
    assert {group: len(items) for group, items in found["switch_vth"].groups.items()} == {"i": 2, "q": 2}
    assert {group: len(items) for group, items in found["coupling_cap"].groups.items()} == {"i": 1, "q": 1}


def test_representatives():
    found = by_name(budget.mechanisms(*case(), True, SIGMAS))
    hbt = found["buffer_hbt"].groups
    assert (hbt["ip"][0].path, hbt["ip"][0].device.name) == ("xdut.xbufi", "xqp1")
    assert (hbt["qn"][0].path, hbt["qn"][0].device.name) == ("xdut.xbufq", "xqn1")
    assert found["tank_shunt"].groups["in"][0].device.name == "xrn"
    assert found["switch_l"].groups["i"][0].device.nodes[1] == "gi1m"
    assert found["switch_l"].groups["q"][0].device.nodes[1] == "gq1m"
    assert found["polyphase_rppd"].groups["ip"][0].device.nodes[:2] == ["vbb", "bip"]
    assert found["polyphase_rppd"].groups["qn"][0].device.nodes[:2] == ["lon", "bqn"]
    assert found["polyphase_cap"].groups["in"][0].device.nodes[:2] == ["lon", "bin"]
    assert found["replica_nmos_vth"].groups["q"][0].device.name == "xnrepq"
    assert found["shift_hbt"].groups["i"][0].device.name == "xqshifti"
    assert found["tail_source_l"].groups["q"][0].device.name == "xptailq"


def test_a_missing_phase_fails():
    with pytest.raises(BudgetError):
        budget.mechanisms(*case("top_without_q.spice"), True, SIGMAS)


# changing one instance

def test_change_reaches_one_placement_only():
    subckts, places = case()
    netlist = (CASES / "cells.spice").read_text()
    top = (CASES / "top.spice").read_text()
    member = by_name(budget.mechanisms(subckts, places, True, SIGMAS))["buffer_hbt"].groups["ip"][0]
    new_netlist, new_top, alters = budget.perturbed(netlist, top, member, "nx", 1.1)
    assert alters == []
    changed = budget.parse_subckts(new_netlist + "\n" + new_top)
    copy = {d.name: d for d in changed["lo_buffer_budget"].devices}
    original = {d.name: d for d in changed["lo_buffer"].devices}
    assert copy["xqp1"].params["nx"] == "1.1" and copy["xqp2"].params["nx"] == "1"
    assert original["xqp1"].params["nx"] == "1"
    models = {d.name: d.model for d in changed["hohlweg_mixer"].devices}
    assert models["xbufi"] == "lo_buffer_budget" and models["xbufq"] == "lo_buffer"


def test_threshold_goes_through_alter():
    subckts, places = case()
    member = by_name(budget.mechanisms(subckts, places, True, SIGMAS))["switch_vth"].groups["i"][0]
    _, _, alters = budget.perturbed("", "", member, "delvto", -0.0076)
    assert alters == ["alter @n.xdut.xcore.x0.nsg13_lv_nmos[delvto]=-0.0076"]


def test_hbt_area_goes_through_alter():
    subckts, places = case()
    member = by_name(budget.mechanisms(subckts, places, True, SIGMAS, "area"))["buffer_hbt"].groups["qp"][0]
    _, _, alters = budget.perturbed("", "", member, "area", 0.9)
    assert alters == ["alter @q.xdut.xbufq.xqp1.qnpn13g2[area]=0.9"]


def test_deck_keeps_the_bench_and_takes_the_run_values(tmp_path):
    template = ROOT / "benches" / "quadrature.sp"
    deck = budget.build_deck(template, "h.spice", "n.spice", "t.spice", {"hl": "0", "flo": "2.35e+10"}, ["alter x"])
    lines = deck.splitlines()
    assert lines[0] == template.read_text().splitlines()[0]
    assert lines[1:4] == [".include h.spice", ".include n.spice", ".include t.spice"]
    assert ".include ../cells/hohlweg_mixer.spice" not in deck
    assert lines[-3:] == [".param hl=0", ".param flo=2.35e+10", ".end"]
    assert lines[lines.index("run") - 1] == "alter x"
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(template.read_text().replace(".include ../cells/hohlweg_mixer.spice\n", ""))
    with pytest.raises(BudgetError):
        budget.build_deck(garbled, "h", "n", "t", {}, [])
