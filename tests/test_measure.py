import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"


def run_script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)

FLO = 24e9
FRF = 24.24e9
FIF = FRF - FLO
START = 1e-9


def uneven_time(stop, step=0.4e-12, seed=7):
    rng = np.random.default_rng(seed)
    steps = step * (0.5 + rng.random(int(stop / step * 1.2)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop + step]


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def write_params(path, params):
    Path(path).write_text("".join(f"{name} {value!r}\n" for name, value in params.items()))


def cosine(time, amplitude, freq, degrees):
    return amplitude * np.cos(2 * math.pi * freq * time + math.radians(degrees))


def conversion_case(folder, gain_i, gain_q, phase_i, phase_q, ratio=0.85):
    stop = START + 1 / FIF
    time = uneven_time(stop + 5e-12)
    source = 0.0632
    lo_feedthrough = 0.02 * np.cos(2 * math.pi * FLO * time)
    columns = {
        "time": time,
        "rf_source": cosine(time, source, FRF, 30),
        "rf_switch": cosine(time, ratio * source / 2, FRF, 75) + 0.01 * np.cos(2 * math.pi * FLO * time),
        "if_i": cosine(time, source / 2 * 10 ** (gain_i / 20), FIF, phase_i) + lo_feedthrough,
        "if_q": cosine(time, source / 2 * 10 ** (gain_q / 20), FIF, phase_q) - lo_feedthrough,
        "supply_w": 0.012 + 0.003 * np.sin(2 * math.pi * FLO * time),
    }
    write_table(folder / "conversion.txt", columns)
    write_params(folder / "conversion_params.txt", {"flo": FLO, "frf": FRF, "tstart": START})


def test_phasor_of_a_known_cosine():
    time = uneven_time(3e-9)
    values = 0.3 * np.cos(2 * math.pi * FLO * time + 0.7) + 0.05
    value = measure.phasor(time, values, FLO, 1e-9, 1e-9 + 24 / FLO)
    assert abs(abs(value) - 0.3) < 3e-4
    assert abs(np.angle(value) - 0.7) < 1e-3


def test_phasor_needs_whole_periods():
    time = uneven_time(3e-9)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.cos(2 * math.pi * FLO * time), FLO, 1e-9, 1e-9 + 24.5 / FLO)


def test_phasor_window_outside_the_run_fails():
    time = uneven_time(1e-9)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, np.cos(2 * math.pi * FLO * time), FLO, 0.5e-9, 0.5e-9 + 24 / FLO)


def test_mean_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert measure.mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_conversion_q_weaker_and_leading(tmp_path):
    conversion_case(tmp_path, gain_i=-8.0, gain_q=-9.0, phase_i=10.0, phase_q=100.0)
    figures = measure.conversion(tmp_path)
    assert figures["cg_db"] == pytest.approx(-9.0, abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(1.0, abs=0.01)
    assert figures["if_quadrature_deg"] == pytest.approx(90.0, abs=0.1)
    assert figures["if_phase_error_deg"] == pytest.approx(0.0, abs=0.1)
    assert figures["power_mw"] == pytest.approx(12.0, abs=0.01)
    assert figures["balun_ratio"] == pytest.approx(0.85, abs=0.002)


def test_conversion_i_weaker_and_lagging(tmp_path):
    conversion_case(tmp_path, gain_i=-9.5, gain_q=-8.0, phase_i=100.0, phase_q=10.0, ratio=0.4)
    figures = measure.conversion(tmp_path)
    assert figures["cg_db"] == pytest.approx(-9.5, abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(-1.5, abs=0.01)
    assert figures["if_quadrature_deg"] == pytest.approx(-90.0, abs=0.1)
    assert figures["if_phase_error_deg"] == pytest.approx(-180.0, abs=0.1)
    assert figures["balun_ratio"] == pytest.approx(0.4, abs=0.002)


def test_conversion_if_phase_error_sign(tmp_path):
    conversion_case(tmp_path, gain_i=-8.0, gain_q=-8.2, phase_i=10.0, phase_q=103.0)
    assert measure.conversion(tmp_path)["if_phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    conversion_case(tmp_path, gain_i=-8.0, gain_q=-8.2, phase_i=10.0, phase_q=96.0)
    assert measure.conversion(tmp_path)["if_phase_error_deg"] == pytest.approx(-4.0, abs=0.05)


def test_conversion_without_if_prints_zero_quadrature(tmp_path):
    conversion_case(tmp_path, gain_i=-8.0, gain_q=-60.0, phase_i=0.0, phase_q=90.0)
    figures = measure.conversion(tmp_path)
    assert figures["if_quadrature_deg"] == 0.0
    assert figures["cg_db"] == pytest.approx(-60.0, abs=0.5)


def quadrature_case(folder, lead_deg, vce, tails, lo_dbm=6.0, if_dc=(1.5e-3, -0.8e-3), base_lead_deg=93.0,
                    collector_lead_deg=88.0):
    start, stop = 0.5e-9, 0.5e-9 + 24 / FLO
    time = uneven_time(stop + 5e-12)
    ramp = np.clip(time / 1e-9, 0, 1)
    columns = {
        "time": time,
        "gate_i": cosine(time, 0.6, FLO, 20 + lead_deg),
        "gate_q": cosine(time, 0.6, FLO, 20),
        "rf_port": cosine(time, 1e-3, FLO, 0),
        "coll_ip": cosine(time, 0.38, FLO, 0) + 1.2,
        "coll_in": cosine(time, 0.36, FLO, 180) + 1.2,
        "coll_qp": cosine(time, 0.37, FLO, -collector_lead_deg) + 1.2,
        "coll_qn": cosine(time, 0.37, FLO, 180 - collector_lead_deg) + 1.2,
        "gsingle_ip": cosine(time, 0.31, FLO, 0) + 0.8,
        "gsingle_in": cosine(time, 0.33, FLO, 180) + 0.8,
        "vb_ip": cosine(time, 0.12, FLO, base_lead_deg) + 0.95,
        "vb_in": cosine(time, 0.10, FLO, 180 + base_lead_deg) + 0.95,
        "vb_qp": cosine(time, 0.09, FLO, 0) + 0.95,
        "vb_qn": cosine(time, 0.14, FLO, 180) + 0.95,
        "vce_a": vce[0] * ramp,
        "vce_b": vce[1] * ramp,
        "vbc_a": 0.2 * ramp + 0.1 * np.cos(2 * math.pi * FLO * time),
        "tailvds_i": 0.12 + 0.05 * np.cos(4 * math.pi * FLO * time),
        "tailvds_q": 0.15 + 0.05 * np.cos(4 * math.pi * FLO * time),
        "tailid_i": tails[0] * (1 + 0.02 * (time - start) / (stop - start)),
        "tailid_q": tails[1] * (1 - 0.01 * (time - start) / (stop - start)),
        "if_i": if_dc[0] + cosine(time, 4e-3, FLO, 30) + cosine(time, 1e-3, 2 * FLO, 0),
        "if_q": if_dc[1] + cosine(time, 3e-3, FLO, 120) + 0.5 * if_dc[1] * np.clip(start - time, 0, None) / start,
    }
    write_table(folder / "quadrature.txt", columns)
    write_params(
        folder / "quadrature_params.txt",
        {"flo": FLO, "tstart": start, "periods": 24, "lo_dbm": lo_dbm, "rsource": 50.0},
    )


def test_quadrature_figures(tmp_path):
    quadrature_case(tmp_path, lead_deg=92.0, vce=(1.3, 1.4), tails=(4.4e-3, 4.6e-3))
    figures, repeated = measure.quadrature(tmp_path)
    assert figures["phase_error_deg"] == pytest.approx(2.0, abs=0.05)
    # 1 mV into 50 ohm is 10 nW, -50 dBm
    assert figures["lo_rf_isolation_db"] == pytest.approx(56.0, abs=0.05)
    assert figures["vce_max_v"] == pytest.approx(1.4, abs=1e-6)
    # bases: i 0.22 v leading q 0.23 v by 93 degrees; collectors: i leading q by 88 degrees
    assert figures["base_phase_error_deg"] == pytest.approx(3.0, abs=0.05)
    assert figures["base_split_db"] == pytest.approx(20 * math.log10(0.22 / 0.23), abs=0.005)
    assert figures["collector_phase_error_deg"] == pytest.approx(-2.0, abs=0.05)
    assert figures["a_v"] == pytest.approx(0.37, abs=1e-3)
    assert figures["a_g_v"] == pytest.approx(0.31, abs=1e-3)
    assert figures["vb_min_v"] == pytest.approx(0.09, abs=1e-3)
    assert figures["vb_max_v"] == pytest.approx(0.14, abs=1e-3)
    assert figures["vbc_max_v"] == pytest.approx(0.3, abs=2e-3)
    assert figures["tail_vds_min_v"] == pytest.approx(0.12, abs=1e-3)
    assert figures["if_dc_i_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["if_dc_q_mv"] == pytest.approx(-0.8, abs=0.01)
    assert repeated["tail_ma"] == pytest.approx([4.4 * 1.01, 4.6 * 0.995], abs=1e-4)
    # a 2 % ramp across the window moves the last quarter 1.5 % above the first
    assert repeated["tail_drift_pct"][0] == pytest.approx(100 * (1.0175 / 1.0025 - 1), abs=1e-3)
    assert repeated["tail_drift_pct"][1] == pytest.approx(100 * (0.99125 / 0.99875 - 1), abs=1e-3)


def test_quadrature_worst_in_the_other_order(tmp_path):
    quadrature_case(tmp_path, lead_deg=87.0, vce=(1.42, 1.1), tails=(4.6e-3, 4.3e-3), lo_dbm=0.0,
                    if_dc=(-0.3e-3, 2.2e-3), base_lead_deg=88.5, collector_lead_deg=91.0)
    figures, repeated = measure.quadrature(tmp_path)
    assert figures["base_phase_error_deg"] == pytest.approx(-1.5, abs=0.05)
    assert figures["collector_phase_error_deg"] == pytest.approx(1.0, abs=0.05)
    assert figures["if_dc_i_mv"] == pytest.approx(-0.3, abs=0.01)
    assert figures["if_dc_q_mv"] == pytest.approx(2.2, abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(-3.0, abs=0.05)
    assert figures["lo_rf_isolation_db"] == pytest.approx(50.0, abs=0.05)
    assert figures["vce_max_v"] == pytest.approx(1.42, abs=1e-6)
    assert repeated["tail_ma"] == pytest.approx([4.6 * 1.01, 4.3 * 0.995], abs=1e-4)


def stability_case(folder, gain, poles, sign=1.0):
    freq = np.logspace(3, 11, 400)
    s = 2j * math.pi * freq
    loop = sign * gain / np.prod([1 + s / (2 * math.pi * pole) for pole in poles], axis=0)
    write_table(folder / "stability.txt", {"frequency": freq, "loop_re": loop.real, "loop_im": loop.imag})


def test_stability_of_a_two_pole_loop(tmp_path):
    gain, poles = 1000.0, (1e5, 3e8)
    stability_case(tmp_path, gain, poles)
    figures = measure.stability(tmp_path)
    unity = figures["unity_gain_hz"]
    expected = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    magnitude = gain / math.prod(math.hypot(1, unity / pole) for pole in poles)
    assert magnitude == pytest.approx(1.0, abs=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert 50 < figures["phase_margin_deg"] < 80


def test_stability_rejects_positive_feedback(tmp_path):
    stability_case(tmp_path, 1000.0, (1e5, 3e8), sign=-1.0)
    with pytest.raises(measure.MeasureError):
        measure.stability(tmp_path)


def test_missing_table_fails(tmp_path):
    result = run_script("conversion", tmp_path)
    assert result.returncode == 1
    assert "conversion" in result.stderr
    assert result.stdout == ""


def test_garbled_table_fails():
    result = run_script("conversion", CASES / "garbled_conversion")
    assert result.returncode == 1
    assert result.stdout == ""


def test_unparsed_parameter_line_fails():
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_params(CASES / "unparsed_params" / "conversion_params.txt")


def test_unknown_bench_is_a_usage_error():
    result = run_script("noise")
    assert result.returncode == 2


def settling_step(time, start, before, after, tau):
    return np.where(time < start, before, after + (before - after) * np.exp(-(time - start) / tau))


def rangeswitch_case(folder, taus, vce=(1.3, 1.4), tail_taus=(0.5e-9, 0.5e-9, 0.5e-9, 0.5e-9)):
    first, second, stop = 5e-9, 35e-9, 65e-9
    time = np.linspace(0, stop, 26001)
    main_gate = np.where(time < second, settling_step(time, first, 0.80, 0.70, taus[0]),
                         settling_step(time, second, 0.70, 0.80, taus[1]))
    extra_gate = np.where(time < second, settling_step(time, first, 0.80, 0.0, taus[2]),
                          settling_step(time, second, 0.0, 0.80, taus[3]))
    ramp = np.clip(time / 1e-9, 0, 1)
    columns = {"time": time, "gate_main": main_gate, "gate_extra": extra_gate,
               "vce_a": vce[0] * ramp, "vce_b": vce[1] * ramp}
    # tails step by 10 % and back, with a ripple at twice the lo that the period means remove
    ripple = 0.5e-3 * np.cos(4 * math.pi * FLO * time)
    columns["tailid_i"] = ripple + np.where(
        time < second, settling_step(time, first, 4.5e-3, 4.95e-3, tail_taus[0]),
        settling_step(time, second, 4.95e-3, 4.5e-3, tail_taus[1]))
    columns["tailid_q"] = ripple + np.where(
        time < second, settling_step(time, first, 4.5e-3, 4.05e-3, tail_taus[2]),
        settling_step(time, second, 4.05e-3, 4.5e-3, tail_taus[3]))
    write_table(folder / "rangeswitch.txt", columns)
    write_params(folder / "rangeswitch_params.txt",
                 {"tfirst": first, "tsecond": second, "tstop": stop, "flo": FLO})


def test_rangeswitch_settling_of_known_exponentials(tmp_path):
    taus = (4e-9, 2e-9, 1e-9, 3e-9)
    rangeswitch_case(tmp_path, taus)
    figures, repeated = measure.rangeswitch(tmp_path)
    steps = (0.1, 0.1, 0.8, 0.8)
    expected = [tau * math.log(step / 5e-3) * 1e9 for tau, step in zip(taus, steps)]
    # main falling, main rising, extra falling, extra rising
    assert repeated["gate_settle_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["vce_max_v"] == pytest.approx(1.4, abs=1e-6)


def test_rangeswitch_worst_vce_in_the_other_order(tmp_path):
    rangeswitch_case(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9), vce=(1.44, 1.2))
    figures, _ = measure.rangeswitch(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.44, abs=1e-6)


def test_rangeswitch_slow_gate_reads_late(tmp_path):
    rangeswitch_case(tmp_path, (1e-9, 1e-9, 1e-9, 8e-9))
    _, repeated = measure.rangeswitch(tmp_path)
    assert repeated["gate_settle_ns"][3] > 25
    assert repeated["gate_settle_ns"][:3] == pytest.approx([3.0, 3.0, 5.08], abs=0.05)


def test_rangeswitch_ringing_gate_fails(tmp_path):
    rangeswitch_case(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9))
    table = measure.read_table(tmp_path / "rangeswitch.txt")
    table["gate_main"] = table["gate_main"] + 0.02 * np.sin(2 * math.pi * 1e9 * table["time"])
    write_table(tmp_path / "rangeswitch.txt", table)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.rangeswitch(tmp_path)


def test_rangeswitch_without_parameters_fails(tmp_path):
    rangeswitch_case(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9))
    (tmp_path / "rangeswitch_params.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.rangeswitch(tmp_path)


def tail_settling_expected(tau, step):
    # read at the end of an lo period, so within one period of the exponential's crossing
    return tau * math.log(step / 0.01) * 1e9


def tail_settling_checked(folder, tail_taus):
    rangeswitch_case(folder, (1e-9, 1e-9, 1e-9, 1e-9), tail_taus=tail_taus)
    _, repeated = measure.rangeswitch(folder)
    # i after the first edge, i after the second, q after the first, q after the second
    steps = (0.1 / 1.1, 0.1 / 1.0, 0.1 / 0.9, 0.1 / 1.0)
    expected = [tail_settling_expected(tau, step) for tau, step in zip(tail_taus, steps)]
    assert repeated["tail_settle_ns"] == pytest.approx(expected, abs=0.06)
    return repeated["tail_settle_ns"]


def test_rangeswitch_tail_settling_of_known_exponentials(tmp_path):
    tail_settling_checked(tmp_path, (1e-9, 2e-9, 3e-9, 4e-9))


def test_rangeswitch_tail_settling_in_the_other_order(tmp_path):
    settle = tail_settling_checked(tmp_path, (4e-9, 3e-9, 2e-9, 1e-9))
    assert settle[0] > 2 * settle[3]


def test_rangeswitch_unsettled_tail_fails(tmp_path):
    rangeswitch_case(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9), tail_taus=(0.5e-9, 0.5e-9, 0.5e-9, 15e-9))
    with pytest.raises(measure.MeasureError, match="period means not settled"):
        measure.rangeswitch(tmp_path)


def test_rangeswitch_without_a_tail_column_fails(tmp_path):
    rangeswitch_case(tmp_path, (1e-9, 1e-9, 1e-9, 1e-9))
    table = measure.read_table(tmp_path / "rangeswitch.txt")
    del table["tailid_q"]
    write_table(tmp_path / "rangeswitch.txt", table)
    with pytest.raises(measure.MeasureError, match="tailid_q"):
        measure.rangeswitch(tmp_path)


def polyphase_case(folder, lead_deg, amplitude_i, amplitude_q, supply=9e-3):
    start, stop = 1.5e-9, 1.5e-9 + 24 / FLO
    time = uneven_time(stop + 5e-12)
    columns = {
        "time": time,
        "base_i": cosine(time, 2 * amplitude_i, FLO, 40 + lead_deg) + 0.01 * np.cos(6 * math.pi * FLO * time),
        "base_q": cosine(time, 2 * amplitude_q, FLO, 40),
        "supply_a": supply + 1e-3 * np.cos(4 * math.pi * FLO * time),
    }
    write_table(folder / "polyphase.txt", columns)
    write_params(folder / "polyphase_params.txt", {"flo": FLO, "tstart": start, "periods": 24})


def test_polyphase_i_leading(tmp_path):
    polyphase_case(tmp_path, lead_deg=91.2, amplitude_i=0.2, amplitude_q=0.18)
    figures = measure.polyphase(tmp_path)
    assert figures["phase_error_deg"] == pytest.approx(1.2, abs=0.02)
    assert figures["split_db"] == pytest.approx(20 * math.log10(0.2 / 0.18), abs=0.01)
    assert figures["vb_v"] == pytest.approx(0.18, abs=1e-3)
    assert figures["tail_ma"] == pytest.approx(4.5, abs=0.01)


def test_polyphase_i_lagging(tmp_path):
    polyphase_case(tmp_path, lead_deg=87.5, amplitude_i=0.08, amplitude_q=0.1, supply=8e-3)
    figures = measure.polyphase(tmp_path)
    assert figures["phase_error_deg"] == pytest.approx(-2.5, abs=0.02)
    assert figures["split_db"] == pytest.approx(20 * math.log10(0.8), abs=0.01)
    assert figures["vb_v"] == pytest.approx(0.08, abs=1e-3)
    assert figures["tail_ma"] == pytest.approx(4.0, abs=0.01)


def test_polyphase_garbled_table_fails():
    result = run_script("polyphase", CASES / "garbled_polyphase")
    assert result.returncode == 1
    assert "polyphase" in result.stderr
    assert result.stdout == ""


def test_polyphase_without_a_base_column_fails(tmp_path):
    polyphase_case(tmp_path, lead_deg=90.0, amplitude_i=0.2, amplitude_q=0.2)
    table = measure.read_table(tmp_path / "polyphase.txt")
    del table["base_q"]
    write_table(tmp_path / "polyphase.txt", table)
    with pytest.raises(measure.MeasureError, match="base_q"):
        measure.polyphase(tmp_path)


def step_case(folder, taus, moved=0.05, ripple=0.3e-3, stop=20e-9):
    when = 2e-9
    time = uneven_time(stop)
    columns = {"time": time}
    for name, tau in zip(("tailid_i", "tailid_q"), taus):
        settled = settling_step(time, when, 4.5e-3, 4.5e-3 * (1 + moved), tau)
        columns[name] = settled + ripple * np.cos(4 * math.pi * FLO * time)
    write_table(folder / "step.txt", columns)
    write_params(folder / "step_params.txt", {"flo": FLO, "tstep": when, "band": 0.1})


def test_step_settling_of_known_exponentials(tmp_path):
    step_case(tmp_path, (1e-9, 2e-9))
    figures, repeated = measure.step(tmp_path)
    # the slower tail reaches 10 % of its step after tau ln 10, read at the end of a period
    assert figures["settling_ns"] == pytest.approx(2 * math.log(10), abs=0.05)
    assert repeated["tail_step_pct"] == pytest.approx([5.0, 5.0], abs=0.01)


def test_step_down_reads_a_negative_change(tmp_path):
    step_case(tmp_path, (0.5e-9, 0.5e-9), moved=-0.05)
    figures, repeated = measure.step(tmp_path)
    assert figures["settling_ns"] == pytest.approx(0.5 * math.log(10), abs=0.05)
    assert repeated["tail_step_pct"] == pytest.approx([-5.0, -5.0], abs=0.01)


def test_step_still_moving_at_the_end_fails(tmp_path):
    step_case(tmp_path, (1e-9, 8e-9))
    with pytest.raises(measure.MeasureError, match="still moving"):
        measure.step(tmp_path)


def test_step_that_the_tail_ignores_fails(tmp_path):
    step_case(tmp_path, (1e-9, 1e-9), moved=0.0)
    with pytest.raises(measure.MeasureError, match="did not follow"):
        measure.step(tmp_path)


def test_step_without_tail_columns_fails(tmp_path):
    step_case(tmp_path, (1e-9, 1e-9))
    table = measure.read_table(tmp_path / "step.txt")
    write_table(tmp_path / "step.txt", {"time": table["time"], "gate_i": table["tailid_i"]})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.step(tmp_path)


def test_quadrature_without_base_probes_fails(tmp_path):
    quadrature_case(tmp_path, lead_deg=90.0, vce=(1.3, 1.4), tails=(4.5e-3, 4.5e-3))
    table = measure.read_table(tmp_path / "quadrature.txt")
    write_table(tmp_path / "quadrature.txt", {name: x for name, x in table.items() if not name.startswith("vb_")})
    with pytest.raises(measure.MeasureError, match="vb_"):
        measure.quadrature(tmp_path)


def test_quadrature_without_an_if_column_fails(tmp_path):
    quadrature_case(tmp_path, lead_deg=90.0, vce=(1.3, 1.4), tails=(4.5e-3, 4.5e-3))
    table = measure.read_table(tmp_path / "quadrature.txt")
    del table["if_q"]
    write_table(tmp_path / "quadrature.txt", table)
    with pytest.raises(measure.MeasureError, match="if_q"):
        measure.quadrature(tmp_path)


def turnon_case(folder, taus, delays=(20e-9, 20e-9), finals=(4.4e-3, 4.6e-3), stop=1.5e-6, window=0.5e-6):
    time = np.concatenate((np.linspace(0, 200e-9, 4001), np.linspace(200.5e-9, stop, 2600)))
    columns = {"time": time}
    for name, tau, delay, final in zip(("tailid_i", "tailid_q"), taus, delays, finals):
        # a small bump during the supply ramp, then an exponential rise once the loop wakes up
        bump = 0.06 * final * np.clip(time / 2e-9, 0, 1) * np.exp(-np.clip(time - 2e-9, 0, None) / 3e-9)
        rise = final * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))
        columns[name] = bump + rise
    write_table(folder / "turnon.txt", columns)
    write_params(folder / "turnon_params.txt", {"final": window, "tstop": stop})


def test_turnon_of_known_exponentials(tmp_path):
    turnon_case(tmp_path, (4e-9, 2e-9))
    # the slower tail enters 1 % of its final value tau ln 100 after its delay
    assert measure.turnon(tmp_path)["turn_on_ns"] == pytest.approx(20 + 4 * math.log(100), abs=0.05)


def test_turnon_takes_the_later_tail_in_either_order(tmp_path):
    turnon_case(tmp_path, (3e-9, 3e-9), delays=(20e-9, 45e-9))
    assert measure.turnon(tmp_path)["turn_on_ns"] == pytest.approx(45 + 3 * math.log(100), abs=0.05)
    turnon_case(tmp_path, (6e-9, 3e-9), delays=(20e-9, 10e-9))
    assert measure.turnon(tmp_path)["turn_on_ns"] == pytest.approx(20 + 6 * math.log(100), abs=0.05)


def test_turnon_tail_still_rising_fails(tmp_path):
    turnon_case(tmp_path, (3e-9, 400e-9))
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.turnon(tmp_path)


def test_turnon_dead_tail_fails(tmp_path):
    turnon_case(tmp_path, (3e-9, 3e-9), finals=(4.4e-3, 0.0))
    with pytest.raises(measure.MeasureError, match="tailid_q"):
        measure.turnon(tmp_path)


def test_turnon_without_a_tail_column_fails(tmp_path):
    turnon_case(tmp_path, (3e-9, 3e-9))
    table = measure.read_table(tmp_path / "turnon.txt")
    del table["tailid_i"]
    write_table(tmp_path / "turnon.txt", table)
    result = run_script("turnon", tmp_path)
    assert result.returncode == 1
    assert "tailid_i" in result.stderr
    assert result.stdout == ""


def test_turnon_short_run_fails(tmp_path):
    turnon_case(tmp_path, (3e-9, 3e-9))
    write_params(tmp_path / "turnon_params.txt", {"final": 0.5e-6, "tstop": 2e-6})
    with pytest.raises(measure.MeasureError, match="outside the run"):
        measure.turnon(tmp_path)


def compressed_gain(levels, p1db, small_signal=-6.0):
    # rapp-like limiter with smoothness 2, whose gain is 1 dB down exactly at p1db
    power = 10 ** (np.asarray(levels) / 10)
    knee = 10 ** (p1db / 10) / (10 ** (0.2) - 1) ** 0.5
    return small_signal - 5 * np.log10(1 + (power / knee) ** 2)


def compression_case(folder, p1db_i, p1db_q, levels=(-20, -10, -6, -4, -2, 0, 2, 4, 6, 8)):
    start = 1e-9
    stop = start + 1 / FIF
    time = uneven_time(stop + 5e-12)
    for level in levels:
        source = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
        gain_i = compressed_gain([level], p1db_i)[0]
        gain_q = compressed_gain([level], p1db_q)[0] - 0.3
        write_table(
            folder / f"compression_{level:g}.txt",
            {
                "time": time,
                "rf_source": cosine(time, source, FRF, 0),
                "if_i": cosine(time, source / 2 * 10 ** (gain_i / 20), FIF, 30),
                "if_q": cosine(time, source / 2 * 10 ** (gain_q / 20), FIF, 120),
            },
        )
    write_params(folder / "compression_params.txt", {"flo": FLO, "frf": FRF, "tstart": start, "rsource": 50.0})
    (folder / "compression_levels.txt").write_text("".join(f"{level}\n" for level in levels))


def test_input_compression_of_a_known_limiter():
    levels = np.arange(-20.0, 10.0, 2.0)
    # the lowest level already sits 0.0002 dB below the small-signal gain
    assert measure.input_compression(levels, compressed_gain(levels, 3.0)) == pytest.approx(3.0, abs=0.15)
    assert measure.input_compression(levels, compressed_gain(levels, -3.0)) == pytest.approx(-3.0, abs=0.15)


def test_compression_takes_the_weaker_channel(tmp_path):
    compression_case(tmp_path, p1db_i=4.0, p1db_q=1.0)
    figures = measure.compression(tmp_path)
    assert figures["p1db_in_dbm"] == pytest.approx(1.0, abs=0.2)
    assert figures["cg_small_signal_db"] == pytest.approx(-6.3, abs=0.02)


def test_compression_outside_the_sweep_fails(tmp_path):
    compression_case(tmp_path, p1db_i=15.0, p1db_q=14.0)
    with pytest.raises(measure.MeasureError, match="less than 1 dB"):
        measure.compression(tmp_path)


def test_compression_with_a_missing_level_fails(tmp_path):
    compression_case(tmp_path, p1db_i=4.0, p1db_q=1.0)
    (tmp_path / "compression_2.txt").unlink()
    with pytest.raises(measure.MeasureError, match="compression_2.txt"):
        measure.compression(tmp_path)


def test_compression_with_a_wrong_source_level_fails(tmp_path):
    compression_case(tmp_path, p1db_i=4.0, p1db_q=1.0)
    (tmp_path / "compression_levels.txt").write_text("".join(f"{level}\n" for level in (-20, -10, -6, -4, -2, 0, 2, 4, 6, 9)))
    (tmp_path / "compression_8.txt").rename(tmp_path / "compression_9.txt")
    with pytest.raises(measure.MeasureError, match="rf source"):
        measure.compression(tmp_path)
