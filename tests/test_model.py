import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

LEVELS = (-8, -5, -2, 1)
AMPLITUDES = [model.available_amplitude(level) for level in LEVELS]


def sweep(g0, c, d=0j):
    return [g0 * (1 + c * a**2 + d * a**4) for a in AMPLITUDES]


# cubic fit

def test_available_amplitude_of_zero_dbm():
    # 1 mW into 50 ohm is 0.316 V peak at the load, twice that open circuit
    assert model.available_amplitude(0) == pytest.approx(0.6325, abs=1e-4)


def test_cubic_fit_recovers_a_known_complex_coefficient():
    g0 = 0.5 * np.exp(1j * 0.7)
    c = -0.0812 + 0.0143j
    d = 0.004 - 0.002j
    found_g0, found_c, found_d, misfit = model.fit_cubic(AMPLITUDES, sweep(g0, c, d))
    assert abs(found_g0 - g0) < 1e-9
    assert abs(found_c - c) < 1e-6
    assert abs(found_d - d) < 1e-6
    assert misfit < 1e-6


def test_cubic_fit_catches_a_factor_of_two_and_a_swapped_sign():
    c = -0.0812 + 0.0143j
    found = model.fit_cubic(AMPLITUDES, sweep(0.5, c))[1]
    assert abs(found - 2 * c) > 0.05
    assert abs(found - c.conjugate()) > 0.02
    assert abs(found + c) > 0.1
    doubled = model.fit_cubic(AMPLITUDES, sweep(0.5, 2 * c))[1]
    assert doubled == pytest.approx(2 * c, abs=1e-6)


def test_cubic_fit_reports_a_sweep_that_is_no_polynomial():
    gains = sweep(0.5, -0.08 + 0.01j)
    gains[2] *= 1.02
    assert model.fit_cubic(AMPLITUDES, gains)[3] > 0.1


@pytest.mark.parametrize("amplitudes, gains", [
    (AMPLITUDES[:3], sweep(0.5, -0.08)[:3]),
    (AMPLITUDES, sweep(0.5, -0.08)[:3]),
    ([0.1, 0.1, 0.2, 0.3], sweep(0.5, -0.08)),
    (AMPLITUDES, [0.5, 0.5, float("nan"), 0.4]),
    ([0.0, 0.1, 0.2, 0.3], sweep(0.5, -0.08)),
])
def test_cubic_fit_refuses_missing_or_garbled_input(amplitudes, gains):
    with pytest.raises(measure.MeasureError):
        model.fit_cubic(amplitudes, gains)


# conductance curve

def softplus_curve(gate, vch, beta, vth, knee, theta, alpha=1.0):
    s = knee * np.log1p(np.exp((gate - vch - vth) / knee))
    return beta * s**alpha / (1 + theta * s**alpha)


def test_conductance_fit_recovers_the_curve():
    gate = np.arange(0, 1.6, 0.01)
    g = softplus_curve(gate, 0.3, 0.034, 0.52, 0.046, 0.6)
    beta, vth, knee, theta, alpha, error = model.fit_conductance(gate, g, 0.3)
    assert vth == pytest.approx(0.52, abs=0.006)
    assert knee == pytest.approx(0.046, abs=0.003)
    assert beta == pytest.approx(0.034, rel=0.03)
    assert theta == pytest.approx(0.6, abs=0.05)
    assert alpha == pytest.approx(1.0, abs=0.03)
    assert error < 0.01
    # the channel voltage shifts the threshold it reports
    assert model.fit_conductance(gate, g, 0.2)[1] == pytest.approx(0.62, abs=0.006)


def test_conductance_fit_follows_a_steeper_onset():
    # alpha, knee and theta trade against each other here, so the curve is compared and not the numbers
    gate = np.arange(0, 1.6, 0.01)
    g = softplus_curve(gate, 0.29, 0.069, 0.425, 0.052, 1.4, alpha=1.9)
    beta, vth, knee, theta, alpha, error = model.fit_conductance(gate, g, 0.29)
    fitted = softplus_curve(gate, 0.29, beta, vth, knee, theta, alpha)
    conducting = g > 0.1 * g.max()
    assert error < 0.005
    assert np.max(np.abs(fitted[conducting] / g[conducting] - 1)) < 0.01
    doubled = model.fit_conductance(gate, 2 * g, 0.29)
    assert doubled[0] == pytest.approx(2 * beta, rel=1e-6)
    assert doubled[1:5] == pytest.approx((vth, knee, theta, alpha), rel=1e-6)


def test_conductance_fit_refuses_a_switch_that_never_conducts():
    gate = np.arange(0, 1.6, 0.01)
    with pytest.raises(measure.MeasureError):
        model.fit_conductance(gate, np.zeros_like(gate), 0.3)
    with pytest.raises(measure.MeasureError):
        model.fit_conductance(gate[:5], gate[:5], 0.3)


# intercept

def test_intercept_of_one_level_takes_slopes_one_and_three():
    # fundamental 30 dB above the third-order product at -10 dBm puts the intercept at +5 dBm
    assert model.intercept_dbm([-10], [-20.0], [-50.0]) == (5.0, 1.0, 3.0)


def test_intercept_from_lines_with_their_slopes():
    levels = [-14, -10, -6]
    iip3 = 12.5
    fundamental = [level - 6.0 for level in levels]
    im3 = [3 * level - 2 * iip3 - 6.0 for level in levels]
    found, slope_1, slope_3 = model.intercept_dbm(levels, fundamental, im3)
    assert found == pytest.approx(iip3, abs=1e-9)
    assert slope_1 == pytest.approx(1.0)
    assert slope_3 == pytest.approx(3.0)
    # an intercept 3 dB lower doubles the third-order product
    doubled = [x + 20 * math.log10(2) for x in im3]
    assert model.intercept_dbm(levels, fundamental, doubled)[0] == pytest.approx(iip3 - 3.01, abs=0.01)
    # swapped lines put the product above its fundamental
    with pytest.raises(measure.MeasureError):
        model.intercept_dbm(levels, im3, fundamental)


def test_intercept_reports_the_slopes_that_the_points_follow():
    levels = [-14, -10, -6]
    im3 = [2.5 * level - 40.0 for level in levels]
    assert model.intercept_dbm(levels, [level - 6.0 for level in levels], im3)[2] == pytest.approx(2.5)


@pytest.mark.parametrize("levels, fundamental, im3", [
    ([], [], []),
    ([-10, -6], [-20.0], [-50.0, -38.0]),
    ([-10, -10], [-20.0, -20.0], [-50.0, -50.0]),
    ([-10], [float("inf")], [-50.0]),
])
def test_intercept_refuses_missing_or_garbled_input(levels, fundamental, im3):
    with pytest.raises(measure.MeasureError):
        model.intercept_dbm(levels, fundamental, im3)


def test_worst_intercept_is_the_lower_in_either_order():
    assert model.worst_intercept({"i": 13.2, "q": 12.1}) == (12.1, "q")
    assert model.worst_intercept({"i": 12.1, "q": 13.2}) == (12.1, "i")
    with pytest.raises(measure.MeasureError):
        model.worst_intercept({"i": 13.2})


def two_tone_wave(time, fundamental, im3_low, im3_high):
    flo, f1, f2 = 24e9, 24.24e9, 24.28e9
    wave = fundamental * np.cos(2 * math.pi * (f1 - flo) * time + 0.3)
    wave += fundamental * np.cos(2 * math.pi * (f2 - flo) * time - 1.1)
    wave += im3_low * np.cos(2 * math.pi * (2 * f1 - f2 - flo) * time + 2.0)
    wave += im3_high * np.cos(2 * math.pi * (2 * f2 - f1 - flo) * time - 0.4)
    wave += 0.05 * np.cos(2 * math.pi * flo * time)
    return wave


def test_two_tone_products_pick_the_larger_product_in_either_order():
    start, stop = 1e-9, 1e-9 + 25e-9
    time = np.linspace(0, stop, 400001)
    for low, high in ((1e-4, 3e-4), (3e-4, 1e-4)):
        fundamental, im3 = model.two_tone_products(time, two_tone_wave(time, 0.1, low, high),
                                                   24e9, 24.24e9, 24.28e9, start, stop)
        assert fundamental == pytest.approx(20 * math.log10(0.1), abs=0.01)
        assert im3 == pytest.approx(20 * math.log10(3e-4), abs=0.05)


def test_two_tone_products_refuse_a_window_of_broken_periods():
    time = np.linspace(0, 20e-9, 100001)
    with pytest.raises(measure.MeasureError):
        model.two_tone_products(time, two_tone_wave(time, 0.1, 1e-4, 1e-4), 24e9, 24.24e9, 24.28e9, 1e-9, 19e-9)


# two-tone tables

def two_tone_rows(iip3_i, iip3_q, levels=(-12, -8, -4)):
    rows = {"i": [], "q": []}
    for level in levels:
        for channel, iip3 in (("i", iip3_i), ("q", iip3_q)):
            fundamental = level - 16.0
            rows[channel].append((fundamental, fundamental - 2 * (iip3 - level)))
    return rows


def test_two_tone_table_gives_the_worse_channel_in_either_order(tmp_path):
    for iip3_i, iip3_q, channel in ((14.0, 15.5, "i"), (15.5, 14.0, "q")):
        path = tmp_path / f"{channel}.csv"
        model.write_two_tone_csv(path, (-12, -8, -4), two_tone_rows(iip3_i, iip3_q))
        worst, found, slope = model.csv_intercept(model.read_two_tone_csv(path))
        assert worst == pytest.approx(14.0, abs=1e-3)
        assert found == channel
        assert slope == pytest.approx(3.0, abs=1e-3)


def test_collect_joins_one_level_runs_beside_the_model(tmp_path):
    runs = []
    for level in (-4, -12, -8):
        run = tmp_path / f"run_{level}"
        run.mkdir()
        rows = two_tone_rows(14.5, 15.0, levels=(level,))
        model.write_two_tone_csv(run / "two_tone.csv", (level,), rows)
        runs.append(run)
    model.write_two_tone_csv(tmp_path / "model.csv", (-22, -16), two_tone_rows(15.2, 15.3, levels=(-22, -16)))
    text = model.collect(tmp_path / "out", tmp_path / "model.csv", runs)
    assert "transistor_iip3_dbm = 14.50" in text
    assert "model_iip3_dbm = 15.20" in text
    levels = model.read_two_tone_csv(tmp_path / "out" / "transistor.csv")[:, 0]
    assert list(levels) == [-12, -8, -4]
    with pytest.raises(measure.MeasureError):
        model.collect(tmp_path / "out", tmp_path / "model.csv", runs[:2])


def test_two_tone_table_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_two_tone_csv(CASES / "garbled_two_tone.csv")
    with pytest.raises(measure.MeasureError):
        model.read_two_tone_csv(tmp_path / "absent.csv")
# gate drive and node capacitances

def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def gate_wave(time, bias, harmonics):
    wave = np.full_like(time, bias)
    for order, (amplitude, degrees) in harmonics.items():
        wave += amplitude * np.cos(2 * math.pi * order * 24e9 * time + math.radians(degrees))
    return wave


def test_gate_drive_recovers_the_harmonics_of_each_gate(tmp_path):
    time = np.linspace(0, 2.1e-9, 60001)
    plus = {1: (0.345, 112.7), 2: (0.0425, 38.1), 3: (0.0072, 53.8)}
    minus = {1: (0.344, -67.5), 2: (0.0415, 37.7), 3: (0.0071, -125.9)}
    columns = {"time": time, "vgm": np.full_like(time, 0.80), "vgx": np.full_like(time, 0.78),
               "vch": np.full_like(time, 0.293)}
    for channel in ("i", "q"):
        columns[f"gate_{channel}p"] = gate_wave(time, 0.805, plus)
        columns[f"gate_{channel}n"] = gate_wave(time, 0.803, minus)
    write_columns(tmp_path / "gates.txt", columns)
    (tmp_path / "gates_params.txt").write_text("flo 24e9\ntstart 1e-9\nperiods 24\n")
    drive = model.gate_drive(tmp_path)
    found = drive["i"]
    assert found["amp2_p"] == pytest.approx(0.0425, abs=1e-5)
    assert found["phase2_p"] == pytest.approx(38.1, abs=0.1)
    assert found["amp3_n"] == pytest.approx(0.0071, abs=1e-5)
    assert found["phase3_n"] == pytest.approx(-125.9, abs=0.2)
    assert found["amp_p"] == pytest.approx(0.345, abs=1e-5)
    assert found["vgate_main"] == pytest.approx(0.804, abs=1e-5)
    assert found["vgate_extra"] == pytest.approx(0.784, abs=1e-5)


def test_gate_drive_without_a_gate_column_fails(tmp_path):
    time = np.linspace(0, 2.1e-9, 6001)
    columns = {"time": time, "vgm": time * 0 + 0.8, "vgx": time * 0 + 0.8, "vch": time * 0 + 0.3,
               "gate_ip": time * 0 + 0.8, "gate_in": time * 0 + 0.8, "gate_qp": time * 0 + 0.8}
    write_columns(tmp_path / "gates.txt", columns)
    (tmp_path / "gates_params.txt").write_text("flo 24e9\ntstart 1e-9\nperiods 24\n")
    with pytest.raises(measure.MeasureError):
        model.gate_drive(tmp_path)


def test_node_capacitances_split_off_the_bridge(tmp_path):
    omega = 2 * math.pi * 24e9
    lines = ["fmeasure 24e9"]
    for angle in range(0, 360, 30):
        swing = 10e-15 * math.cos(math.radians(2 * angle))
        # both rings on rfp give 140 fF to ground and 13 fF across the pair, and ifip has 77 fF
        lines += [f"rf_{angle} {omega * (140e-15 + 13e-15 + swing)!r}", f"if_{angle} {omega * 77e-15!r}",
                  f"bridge_{angle} {omega * 13e-15!r}"]
    (tmp_path / "caps_params.txt").write_text("\n".join(lines) + "\n")
    c_rf, c_if, c_bridge, c_cross, _, _ = model.node_capacitances(tmp_path)
    assert c_cross == 0
    assert c_rf == pytest.approx(70e-15, rel=1e-6)
    assert c_if == pytest.approx(77e-15, rel=1e-6)
    assert c_bridge == pytest.approx(6.5e-15, rel=1e-6)


def test_node_capacitances_without_the_bridge_fail():
    with pytest.raises(measure.MeasureError):
        model.node_capacitances(CASES / "caps_without_bridge")


def test_node_capacitances_refuse_a_negative_bridge(tmp_path):
    lines = ["fmeasure 24e9"] + [line for angle in range(0, 360, 30)
                                 for line in (f"rf_{angle} 0.023", f"if_{angle} 0.0115", f"bridge_{angle} -0.002")]
    (tmp_path / "caps_params.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        model.node_capacitances(tmp_path)


CURVE = (0.0686, 0.425, 0.052, 1.417, 1.9)
GATES = {"vgate_main": 0.8037, "vgate_extra": 0.8037, "amplitude": 0.3458, "vch": 0.2931}


def cross_case(folder, c_off, c_cross, g_cross, angles=range(0, 360, 30)):
    omega = 2 * math.pi * 24e9
    lines = ["fmeasure 24e9"]
    for angle in angles:
        vgs = GATES["vgate_main"] + GATES["amplitude"] * math.cos(math.radians(angle)) - GATES["vch"]
        g = float(model.conductance(vgs, *CURVE))
        cross = c_off + c_cross * g / (g + g_cross)
        lines += [f"rf_{angle} {omega * 160e-15!r}", f"if_{angle} {omega * 77e-15!r}",
                  f"bridge_{angle} {omega * 13e-15!r}", f"cross_{angle} {omega * cross!r}"]
    (folder / "caps_params.txt").write_text("\n".join(lines) + "\n")


def test_cross_capacitance_fit_recovers_a_known_switch(tmp_path):
    cross_case(tmp_path, 5.5e-15, -1.8e-15, 0.9e-3)
    c_rf, c_if, c_bridge, c_cross, g_cross, misfit = model.node_capacitances(tmp_path, CURVE, GATES)
    assert c_cross == pytest.approx(-1.8e-15, rel=0.01)
    assert g_cross == pytest.approx(0.9e-3, rel=0.03)
    assert misfit < 0.01
    # each node hands the mean switch part of its two switches over to them
    vgs = GATES["vgate_main"] + GATES["amplitude"] * np.cos(np.radians(np.arange(0, 360, 30))) - GATES["vch"]
    g = model.conductance(vgs, *CURVE)
    moved = 2 * -1.8e-15 * np.mean(g / (g + 0.9e-3))
    assert c_bridge == pytest.approx(6.5e-15, rel=1e-6)
    assert c_rf == pytest.approx(80e-15 - 6.5e-15 - moved, rel=1e-3)
    assert c_if == pytest.approx(77e-15 - moved, rel=1e-3)


def test_cross_capacitance_fit_keeps_the_sign():
    g = model.conductance(np.linspace(0.1, 0.9, 12), *CURVE)
    state = g / (g + 1e-3)
    for c_cross in (-2e-15, 2e-15):
        found = model.fit_cross(g, g, 1e-15 + c_cross * state)
        assert found[1] == pytest.approx(c_cross, rel=0.01)


def test_cross_capacitance_that_ignores_the_gate_fails(tmp_path):
    cross_case(tmp_path, 5.5e-15, 0.0, 0.9e-3)
    with pytest.raises(measure.MeasureError):
        model.node_capacitances(tmp_path, CURVE, GATES)


def test_cross_capacitance_with_missing_phases_fails(tmp_path):
    cross_case(tmp_path, 5.5e-15, -1.8e-15, 0.9e-3)
    text = (tmp_path / "caps_params.txt").read_text().splitlines()
    (tmp_path / "caps_params.txt").write_text("\n".join(line for line in text if not line.startswith("cross_90")) + "\n")
    with pytest.raises(measure.MeasureError):
        model.node_capacitances(tmp_path, CURVE, GATES)


def test_cross_capacitance_refuses_garbled_input():
    g = model.conductance(np.linspace(0.1, 0.9, 12), *CURVE)
    with pytest.raises(measure.MeasureError):
        model.fit_cross(g[:4], g[:4], np.ones(4) * 1e-15)
    with pytest.raises(measure.MeasureError):
        model.fit_cross(g, g, np.where(np.arange(12) == 3, np.nan, 1e-15 * g / (g + 1e-3)))
