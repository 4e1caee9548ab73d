#!/usr/bin/env python3

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not a list of {len(names)} numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    return dict(zip(names, rows.T))


def read_params(path):
    params = {}
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        try:
            params[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise MeasureError(f"{path}: unparsed line '{line}'") from None
        if len(fields) != 2 or not math.isfinite(params[fields[0]]):
            raise MeasureError(f"{path}: unparsed line '{line}'")
    return params


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def columns(table, prefix):
    names = sorted(name for name in table if name.startswith(prefix))
    if not names:
        raise MeasureError(f"no column starting with {prefix}")
    return [table[name] for name in names]


def clip(time, values, start, stop):
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    slack = 1e-4 * (stop - start)
    if stop <= start or start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.concatenate(
        ([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)])
    )
    return clipped_time, clipped


def phasor(time, values, freq, start, stop):
    """Complex amplitude of the cosine at freq, exact for a piecewise-linear waveform."""
    periods = (stop - start) * freq
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"window holds {periods:.4f} periods of {freq:g} Hz, not a whole number")
    t, x = clip(time, values, start, stop)
    s = -2j * math.pi * freq
    step = np.diff(t)
    slope = np.diff(x) / step
    before = np.exp(s * t[:-1])
    after = np.exp(s * t[1:])
    integral = np.sum(
        x[:-1] * (after - before) / s + slope * (step * after / s - (after - before) / s**2)
    )
    return 2 * integral / (stop - start)


def mean(time, values, start, stop):
    t, x = clip(time, values, start, stop)
    return float(np.sum((x[1:] + x[:-1]) * np.diff(t)) / 2 / (stop - start))


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def analysis_seconds(folder):
    try:
        text = (Path(folder) / "run.log").read_text()
    except OSError:
        return None
    found = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
    return float(found[-1]) if found else None


def conversion(folder):
    params = read_params(folder / "conversion_params.txt")
    table = read_table(folder / "conversion.txt")
    time = column(table, "time")
    flo, frf, start = params["flo"], params["frf"], params["tstart"]
    fif = abs(frf - flo)
    stop = start + 1 / fif
    source = abs(phasor(time, column(table, "rf_source"), frf, start, stop))
    if source <= 0:
        raise MeasureError("the rf source is silent")
    gain = {}
    phase = {}
    for channel in ("i", "q"):
        value = phasor(time, column(table, f"if_{channel}"), fif, start, stop)
        gain[channel] = 20 * math.log10(max(abs(value), 1e-30) / (source / 2))
        phase[channel] = math.degrees(np.angle(value))
    weaker = min(gain.values())
    quadrature = wrap_degrees(phase["q"] - phase["i"]) if weaker >= -40 else 0.0
    power = mean(time, column(table, "supply_w"), start, stop)
    switch = abs(phasor(time, column(table, "rf_switch"), frf, start, stop))
    return {
        "cg_db": weaker,
        "gain_imbalance_db": gain["i"] - gain["q"],
        "if_quadrature_deg": quadrature,
        "if_phase_error_deg": quadrature - 90.0,
        "power_mw": power * 1e3,
        "balun_ratio": switch / (source / 2),
    }


def lo_window(folder, bench):
    params = read_params(folder / f"{bench}_params.txt")
    table = read_table(folder / f"{bench}.txt")
    flo, start = params["flo"], params["tstart"]
    return params, table, column(table, "time"), flo, start, start + params["periods"] / flo


def quadrature_error_deg(leading, lagging):
    return wrap_degrees(math.degrees(np.angle(leading) - np.angle(lagging)) - 90.0)


def quadrature(folder):
    params, table, time, flo, start, stop = lo_window(folder, "quadrature")

    def amplitude(name):
        return phasor(time, column(table, name), flo, start, stop)

    gate_i = amplitude("gate_i")
    gate_q = amplitude("gate_q")
    phase_error = quadrature_error_deg(gate_i, gate_q)
    leak = abs(amplitude("rf_port"))
    leak_watt = max(leak, 1e-30) ** 2 / (2 * params["rsource"])
    isolation = params["lo_dbm"] - 10 * math.log10(leak_watt / 1e-3)
    collectors = [abs(phasor(time, x, flo, start, stop)) for x in columns(table, "coll_")]
    gates = [abs(phasor(time, x, flo, start, stop)) for x in columns(table, "gsingle_")]
    bases = [abs(phasor(time, x, flo, start, stop)) for x in columns(table, "vb_")]
    base_i = amplitude("vb_ip") - amplitude("vb_in")
    base_q = amplitude("vb_qp") - amplitude("vb_qn")
    collector_i = amplitude("coll_ip") - amplitude("coll_in")
    collector_q = amplitude("coll_qp") - amplitude("coll_qn")
    figures = {
        "phase_error_deg": phase_error,
        "base_phase_error_deg": quadrature_error_deg(base_i, base_q),
        "base_split_db": 20 * math.log10(max(abs(base_i), 1e-30) / max(abs(base_q), 1e-30)),
        "collector_phase_error_deg": quadrature_error_deg(collector_i, collector_q),
        "lo_rf_isolation_db": isolation,
        "vce_max_v": max(float(np.max(x)) for x in columns(table, "vce_")),
        "a_v": float(np.mean(collectors)),
        "a_g_v": min(gates),
        "vb_min_v": min(bases),
        "vb_max_v": max(bases),
        "vbc_max_v": max(float(np.max(x)) for x in columns(table, "vbc_")),
        "tail_vds_min_v": min(mean(time, x, start, stop) for x in columns(table, "tailvds_")),
        "if_dc_i_mv": mean(time, column(table, "if_i"), start, stop) * 1e3,
        "if_dc_q_mv": mean(time, column(table, "if_q"), start, stop) * 1e3,
    }
    tails = columns(table, "tailid_")
    quarter = (stop - start) / 4
    drift = [
        100 * (mean(time, x, stop - quarter, stop) / mean(time, x, start, start + quarter) - 1)
        for x in tails
    ]
    return figures, {
        "tail_ma": [mean(time, x, start, stop) * 1e3 for x in tails],
        "tail_drift_pct": drift,
    }


def polyphase(folder):
    _, table, time, flo, start, stop = lo_window(folder, "polyphase")
    base_i = phasor(time, column(table, "base_i"), flo, start, stop)
    base_q = phasor(time, column(table, "base_q"), flo, start, stop)
    if min(abs(base_i), abs(base_q)) <= 0:
        raise MeasureError("a buffer input is silent")
    return {
        "phase_error_deg": quadrature_error_deg(base_i, base_q),
        "split_db": 20 * math.log10(abs(base_i) / abs(base_q)),
        "vb_v": min(abs(base_i), abs(base_q)) / 2,
        "tail_ma": mean(time, column(table, "supply_a"), start, stop) / 2 * 1e3,
    }


def input_compression(levels, gains, drop=1.0):
    """Input power where the gain first falls drop dB below its value at the lowest level."""
    order = np.argsort(levels)
    levels = np.asarray(levels, dtype=float)[order]
    gains = np.asarray(gains, dtype=float)[order]
    if levels.size < 3 or np.any(np.diff(levels) <= 0):
        raise MeasureError("compression needs at least three distinct input levels")
    target = gains[0] - drop
    below = np.nonzero(gains < target)[0]
    if below.size == 0:
        raise MeasureError(f"the gain falls by less than {drop:g} dB up to {levels[-1]:g} dBm")
    k = below[0]
    if k == 1:
        raise MeasureError(f"the gain already falls by {drop:g} dB at the second level, {levels[1]:g} dBm")
    fraction = (gains[k - 1] - target) / (gains[k - 1] - gains[k])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))


def compression(folder):
    params = read_params(folder / "compression_params.txt")
    try:
        text = (folder / "compression_levels.txt").read_text()
        levels = [float(line) for line in text.split()]
    except OSError as error:
        raise MeasureError(f"compression_levels.txt: {error.strerror}") from None
    except ValueError:
        raise MeasureError("compression_levels.txt: a level is not a number") from None
    flo, frf, start = params["flo"], params["frf"], params["tstart"]
    fif = abs(frf - flo)
    stop = start + 1 / fif
    gains = {"i": [], "q": []}
    for level in levels:
        table = read_table(folder / f"compression_{level:g}.txt")
        time = column(table, "time")
        source = abs(phasor(time, column(table, "rf_source"), frf, start, stop))
        expected = math.sqrt(8 * params["rsource"] * 1e-3 * 10 ** (level / 10))
        if abs(source / expected - 1) > 0.01:
            raise MeasureError(f"the rf source reads {source:g} V at {level:g} dBm, not {expected:g} V")
        for channel in gains:
            value = abs(phasor(time, column(table, f"if_{channel}"), fif, start, stop))
            gains[channel].append(20 * math.log10(max(value, 1e-30) / (source / 2)))
    points = [input_compression(levels, gains[channel]) for channel in gains]
    return {
        "p1db_in_dbm": min(points),
        "cg_small_signal_db": min(gains[channel][int(np.argmin(levels))] for channel in gains),
    }


def settling_time(time, values, event, end, tolerance, final_window=2e-9):
    """Time from event until values last leave tolerance around their mean over the final window."""
    if not time[0] <= event < end - final_window <= time[-1]:
        raise MeasureError(f"segment {event:g} to {end:g} s lies outside the run")
    final = mean(time, values, end - final_window, end)
    t, x = clip(time, values, event, end)
    tail = t >= end - final_window
    if np.any(np.abs(x[tail] - final) > tolerance):
        raise MeasureError(f"not settled within {tolerance:g} over the last {final_window:g} s before {end:g} s")
    outside = np.nonzero(np.abs(x - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    # the crossing back into the band lies on the segment after the last sample outside it
    target = final + math.copysign(tolerance, x[k] - final)
    fraction = (target - x[k]) / (x[k + 1] - x[k])
    return float(t[k] + fraction * (t[k + 1] - t[k]) - event)


def turnon(folder):
    params = read_params(folder / "turnon_params.txt")
    table = read_table(folder / "turnon.txt")
    time = column(table, "time")
    stop, window = params["tstop"], params["final"]
    settle = []
    for name in ("tailid_i", "tailid_q"):
        tail = column(table, name)
        final = mean(time, tail, stop - window, stop)
        if final <= 0:
            raise MeasureError(f"{name} carries no current at the end of the run")
        settle.append(settling_time(time, tail, 0.0, stop, 0.01 * final, window))
    return {"turn_on_ns": max(settle) * 1e9}


def period_means(time, values, period, start, stop):
    """Mean of each whole period from start to stop, with the time at the end of each."""
    count = int(math.floor((stop - start) / period + 1e-6))
    if count < 1:
        raise MeasureError(f"no whole period of {period:g} s between {start:g} and {stop:g} s")
    ends = start + period * np.arange(1, count + 1)
    return ends, np.array([mean(time, values, end - period, end) for end in ends])


def mean_settling_time(time, values, period, event, end, tolerance, final_window=2e-9):
    """Time from event until the period means last leave a relative band around their final mean."""
    ends, means = period_means(time, values, period, event, end)
    stop = ends[-1]
    final = mean(time, values, stop - final_window, stop)
    if final == 0:
        raise MeasureError("the final mean is zero")
    outside = np.abs(means / final - 1) > tolerance
    # a slow drift hides inside the band around its own final mean, so the drift over
    # the final window, carried over the whole segment, must stay inside the band too
    early = mean(time, values, stop - final_window, stop - final_window / 2)
    late = mean(time, values, stop - final_window / 2, stop)
    drift = abs(late - early) * (stop - event) / (final_window / 2)
    if drift > tolerance * abs(final) or np.any(outside[ends > stop - final_window + period / 2]):
        raise MeasureError(
            f"period means not settled within {tolerance:g} over the last {final_window:g} s before {end:g} s"
        )
    late = np.nonzero(outside)[0]
    return float(ends[late[-1]] - event) if late.size else 0.0


def rangeswitch(folder):
    params = read_params(folder / "rangeswitch_params.txt")
    table = read_table(folder / "rangeswitch.txt")
    time = column(table, "time")
    segments = [(params["tfirst"], params["tsecond"]), (params["tsecond"], params["tstop"])]
    settle = [
        settling_time(time, column(table, name), start, stop, 5e-3) * 1e9
        for name in ("gate_main", "gate_extra")
        for start, stop in segments
    ]
    period = 1 / params["flo"]
    tail_settle = [
        mean_settling_time(time, column(table, name), period, start, stop, 0.01) * 1e9
        for name in ("tailid_i", "tailid_q")
        for start, stop in segments
    ]
    return (
        {"vce_max_v": max(float(np.max(x)) for x in columns(table, "vce_"))},
        {"gate_settle_ns": settle, "tail_settle_ns": tail_settle},
    )


def powerup(folder):
    table = read_table(folder / "powerup.txt")
    return {"vce_max_v": max(float(np.max(x)) for x in columns(table, "vce_"))}


def stability(folder):
    table = read_table(folder / "stability.txt")
    freq = column(table, "frequency")
    loop = column(table, "loop_re") + 1j * column(table, "loop_im")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below one")
    if abs(np.angle(loop[0])) > math.pi / 2:
        raise MeasureError("the loop is not negative feedback at the lowest frequency")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    fraction = (0 - math.log(magnitude[k - 1])) / (math.log(magnitude[k]) - math.log(magnitude[k - 1]))
    log_freq = math.log(freq[k - 1]) + fraction * (math.log(freq[k]) - math.log(freq[k - 1]))
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    margin = 180.0 + crossing_phase
    return {"phase_margin_deg": margin, "unity_gain_hz": math.exp(log_freq)}


def step(folder):
    params = read_params(folder / "step_params.txt")
    table = read_table(folder / "step.txt")
    time = column(table, "time")
    period = 1 / params["flo"]
    when, band = params["tstep"], params["band"]
    stop = time[-1]
    final = 16 * period
    settle = []
    change = []
    for tail in columns(table, "tailid_"):
        before = mean(time, tail, when - 8 * period, when)
        after = mean(time, tail, stop - final, stop)
        moved = after - before
        if before <= 0 or abs(moved) < 1e-3 * abs(before):
            raise MeasureError("the tail current did not follow the step")
        # the final window stands in for the settled value, so its drift, carried
        # over the whole time after the step, must stay inside the band
        early = mean(time, tail, stop - final, stop - final / 2)
        late = mean(time, tail, stop - final / 2, stop)
        if abs(late - early) * (stop - when) / (final / 2) > band * abs(moved):
            raise MeasureError("the tail current is still moving at the end of the run")
        ends, means = period_means(time, tail, period, when, stop)
        outside = np.nonzero(np.abs(means - after) > band * abs(moved))[0]
        settled = ends[outside[-1]] if outside.size else when
        settle.append((settled - when) * 1e9)
        change.append(100 * moved / before)
    return {"settling_ns": max(settle)}, {"tail_step_pct": change}


BENCHES = {
    "conversion": conversion,
    "compression": compression,
    "quadrature": quadrature,
    "powerup": powerup,
    "polyphase": polyphase,
    "rangeswitch": rangeswitch,
    "stability": stability,
    "step": step,
    "turnon": turnon,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        result = BENCHES[argv[1]](folder)
    except (MeasureError, KeyError) as error:
        print(f"measure {argv[1]}: {error}", file=sys.stderr)
        return 1
    figures, repeated = result if isinstance(result, tuple) else (result, {})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, values in repeated.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    seconds = analysis_seconds(folder)
    if seconds is not None:
        print(f"analysis_cpu_s = {seconds:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
