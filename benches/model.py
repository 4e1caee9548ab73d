#!/usr/bin/env python3
"""Fits the Verilog-A ring model at one corner and compares it with the transistors.

model.py                          command of bench model, with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
                                  and SIGNOFF_VDD set; prints iip3_dbm, iip3_low_power_dbm and cg_error_db
                                  and writes the fitted parameters to model_fit.txt in SIGNOFF_DIR
model.py two_tone                 post script of the transistor two-tone bench, one level a run
model.py collect OUT MODEL RUN... joins the two-tone runs and writes the intercepts beside the model's
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "hohlweg_mixer.osdi"
RSOURCE = 50.0

RANGES = {"high_linearity": {"hl": 1, "lo_dbm": 6}, "low_power": {"hl": 0, "lo_dbm": 0}}

# compression sweep, available rf power in dbm, where the gain falls by about 1 to 7 % in each range;
# the fit takes a term in power squared as well, so that the small-signal cubic is not biased by the
# onset of stronger compression
SWEEP_DBM = {"high_linearity": (-8, -5, -2, 1), "low_power": (-14, -11, -8, -5)}

# model runs
TWO_TONE_DBM = (-22, -16)
SLOPE_WINDOW = (2.7, 3.3)
PROBE_CUBIC = 2e-3
FIT_TOLERANCE = 0.02

FLO = 24e9
F1 = 24.24e9
F2 = 24.28e9

# harmonics of each gate swing that the model takes, with the suffix of their parameters
GATE_HARMONICS = ((1, ""), (2, "2"), (3, "3"))


def available_amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source that delivers dbm into a matched load."""
    return math.sqrt(8 * RSOURCE * 1e-3 * 10 ** (dbm / 10))


# fits

def checked_arrays(what, minimum, *values):
    """Arrays of one shape, with at least minimum points and finite values only."""
    arrays = [np.asarray(value, dtype=complex if np.iscomplexobj(value) else float) for value in values]
    if arrays[0].ndim != 1 or arrays[0].size < minimum or any(array.shape != arrays[0].shape for array in arrays):
        raise MeasureError(f"{what} needs at least {minimum} points, with every value at each point")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"{what} holds a value that is not finite")
    return arrays


def softplus(vgs, vth, knee):
    """Overdrive of the switch curve, knee ln(1 + exp((vgs - vth) / knee)), without overflow."""
    x = (vgs - vth) / knee
    return knee * np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def fit_cubic(amplitudes, gains):
    """Complex gain against source amplitude, G = G0 (1 + c A^2 + d A^4), by least squares.

    Returns G0, c, d and the rms misfit relative to the largest change from G0.
    """
    amplitudes, gains = checked_arrays("the cubic fit", 4, amplitudes, gains)
    if np.any(amplitudes <= 0) or len(set(amplitudes)) != amplitudes.size:
        raise MeasureError("the cubic fit needs distinct positive amplitudes")
    square = amplitudes**2
    basis = np.stack([np.ones_like(square), square, square**2], axis=1).astype(complex)
    solution, *_ = np.linalg.lstsq(basis, gains, rcond=None)
    g0, g0c, g0d = solution
    if abs(g0) == 0:
        raise MeasureError("the cubic fit found no linear gain")
    change = np.max(np.abs(gains - g0))
    misfit = float(np.sqrt(np.mean(np.abs(basis @ solution - gains) ** 2)) / max(change, 1e-30))
    return complex(g0), complex(g0c / g0), complex(g0d / g0), misfit


def fit_conductance(gate, conductance, vch):
    """Fits g = beta s^alpha / (1 + theta s^alpha), s = knee ln(1 + exp((vg - vch - vth) / knee)).

    Searches alpha, vth and knee on a grid and solves beta and theta by least squares in relative
    error, over the points above 2 % of the largest conductance. Returns beta, vth, knee, theta, alpha
    and the rms relative error over those points.
    """
    gate, conductance = checked_arrays("the conductance curve", 8, gate, conductance)
    if np.max(conductance) <= 0:
        raise MeasureError("the switch never conducts over the sweep")
    used = conductance > 0.02 * np.max(conductance)
    if np.count_nonzero(used) < 8:
        raise MeasureError("the switch conducts at fewer than eight points of the sweep")
    vgs = gate[used] - vch
    g = conductance[used]
    vth = np.arange(-0.2, 0.8, 0.005)[:, None, None]
    knee = np.arange(0.01, 0.16, 0.002)[None, :, None]
    overdrive = softplus(vgs[None, None, :], vth, knee)
    best = None
    for alpha in np.arange(1.0, 2.51, 0.05):
        # 1/g = 1/(beta s^alpha) + theta/beta, each row scaled by g so that it is a relative error
        u = g / overdrive**alpha
        v = np.broadcast_to(g, u.shape)
        a11 = np.sum(u * u, axis=2)
        a12 = np.sum(u * v, axis=2)
        a22 = np.sum(v * v, axis=2)
        b1 = np.sum(u, axis=2)
        b2 = np.sum(v, axis=2)
        det = a11 * a22 - a12 * a12
        with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
            inverse_beta = (b1 * a22 - a12 * b2) / det
            theta_over_beta = (a11 * b2 - a12 * b1) / det
            model = overdrive**alpha / (inverse_beta[..., None] + theta_over_beta[..., None] * overdrive**alpha)
            error = np.sqrt(np.mean((model / g - 1) ** 2, axis=2))
        error[(inverse_beta <= 0) | (theta_over_beta < 0) | ~np.isfinite(error)] = np.inf
        index = np.unravel_index(np.argmin(error), error.shape)
        if np.isfinite(error[index]) and (best is None or error[index] < best[-1]):
            beta = 1 / inverse_beta[index]
            best = (float(beta), float(vth[index[0], 0, 0]), float(knee[0, index[1], 0]),
                    float(theta_over_beta[index] * beta), float(alpha), float(error[index]))
    if best is None:
        raise MeasureError("no conductance curve fits the sweep")
    return best


def conductance(vgs, beta, vth, knee, theta, alpha):
    """Conductance of one device, as in the Verilog-A model."""
    overdrive = softplus(np.asarray(vgs, dtype=float), vth, knee)
    return beta * overdrive**alpha / (1 + theta * overdrive**alpha)


def fit_cross(main, extra, capacitance):
    """Fits c = c_off + c_cross (main / (main + g_cross) + extra / (extra + g_cross)) / 2.

    main and extra are the conductances of the two devices of a switch at each point and capacitance its
    rf to if capacitance there. Searches g_cross on a log grid and solves c_off and c_cross by least squares.
    Returns c_off, c_cross, g_cross and the rms error relative to the range of the capacitance.
    """
    main, extra, capacitance = checked_arrays("the cross capacitance", 6, main, extra, capacitance)
    if np.any(main < 0) or np.any(extra < 0) or np.max(main + extra) <= 0:
        raise MeasureError("the switch never conducts at the cross capacitance points")
    spread = np.ptp(capacitance)
    if spread <= 0:
        raise MeasureError("the cross capacitance does not move with the gate")
    best = None
    for g_cross in np.logspace(-6, -1, 501):
        state = (main / (main + g_cross) + extra / (extra + g_cross)) / 2
        basis = np.stack([np.ones_like(state), state], axis=1)
        solution, *_ = np.linalg.lstsq(basis, capacitance, rcond=None)
        error = float(np.sqrt(np.mean((basis @ solution - capacitance) ** 2)))
        if best is None or error < best[-1]:
            best = (float(solution[0]), float(solution[1]), float(g_cross), error)
    return best[0], best[1], best[2], best[3] / spread


def intercept_dbm(level_dbm, fundamental_db, im3_db):
    """Input intercept of lines of slope 1 and 3 through the fundamental and third-order points.

    The lines are fitted by least squares with their slopes held, which is the mean of
    P + (F - I) / 2 over the levels. With two levels or more the slopes that the points follow
    are returned as well, so that a caller can tell whether the levels lie in the cubic range.
    """
    level, fundamental, im3 = checked_arrays("the two-tone intercept", 1, level_dbm, fundamental_db, im3_db)
    if len(set(level)) != level.size:
        raise MeasureError("the two-tone levels are not distinct")
    if np.any(im3 >= fundamental):
        raise MeasureError("a third-order product is not below its fundamental")
    intercept = float(np.mean(level + (fundamental - im3) / 2))
    if level.size == 1:
        return intercept, 1.0, 3.0
    slope_1 = float(np.polyfit(level, fundamental, 1)[0])
    slope_3 = float(np.polyfit(level, im3, 1)[0])
    return intercept, slope_1, slope_3


def two_tone_products(time, values, flo, f1, f2, start, stop):
    """IF amplitudes of the lower tone and of the larger third-order product, in dBV."""
    fundamental = abs(measure.phasor(time, values, abs(f1 - flo), start, stop))
    low = abs(measure.phasor(time, values, abs(2 * f1 - f2 - flo), start, stop))
    high = abs(measure.phasor(time, values, abs(2 * f2 - f1 - flo), start, stop))
    return 20 * math.log10(max(fundamental, 1e-30)), 20 * math.log10(max(low, high, 1e-30))


CSV_HEADER = "rf_dbm,fundamental_i_dbv,fundamental_q_dbv,im3_i_dbv,im3_q_dbv"


def write_two_tone_table(path, values):
    """Rows of level, I and Q fundamental, I and Q third-order product, in the order of CSV_HEADER."""
    lines = [CSV_HEADER] + [f"{row[0]:g}," + ",".join(f"{x:.4f}" for x in row[1:]) for row in values]
    Path(path).write_text("\n".join(lines) + "\n")


def write_two_tone_csv(path, levels, rows):
    write_two_tone_table(path, [(level, rows["i"][index][0], rows["q"][index][0], rows["i"][index][1],
                                 rows["q"][index][1]) for index, level in enumerate(levels)])


def read_two_tone_csv(path):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != CSV_HEADER:
        raise MeasureError(f"{path}: the header is not {CSV_HEADER}")
    try:
        values = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: a row is not five numbers") from None
    if values.ndim != 2 or values.shape[0] < 1 or values.shape[1] != 5 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: no rows of five finite numbers")
    return values


def csv_intercept(values):
    """Worst intercept of the I and Q channels from rows of a two-tone table, with the slopes of that channel."""
    level = values[:, 0]
    per_channel = {}
    slopes = {}
    for channel, (fundamental, im3) in (("i", (1, 3)), ("q", (2, 4))):
        per_channel[channel], _, slopes[channel] = intercept_dbm(level, values[:, fundamental], values[:, im3])
    worst, channel = worst_intercept(per_channel)
    return worst, channel, slopes[channel]


def worst_intercept(per_channel):
    """Lower intercept of the I and Q channels, with the channel's name."""
    if set(per_channel) != {"i", "q"}:
        raise MeasureError("an intercept needs both the I and the Q channel")
    channel = min(per_channel, key=lambda name: per_channel[name])
    return per_channel[channel], channel


# decks

class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.cpu_seconds = 0.0
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        modules = sorted(kit.glob("*.osdi"))
        if not modules:
            raise MeasureError(f"no compiled device models in {kit}")
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi '{module}'" for module in modules]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def run(self, name, template, markers=None, params=None, transistors=True):
        text = Path(template).read_text() if Path(template).is_absolute() else (DECKS / template).read_text()
        for marker, value in (markers or {}).items():
            text = text.replace(f"@{marker}@", str(value))
        leftover = re.findall(r"@[A-Z_]+@", text)
        if leftover:
            raise MeasureError(f"{template}: marker {leftover[0]} is not filled")
        # the bench decks include the top level by a path of their own
        text = text.replace(".include ../cells/hohlweg_mixer.spice\n", "")
        title, body = text.split("\n", 1)
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if transistors:
            lines.append(f".include {ROOT / 'cells' / 'hohlweg_mixer.spice'}")
        body = body.rstrip()
        if not body.lower().endswith("\n.end"):
            raise MeasureError(f"{template}: the deck does not end with .end")
        lines.append(body[:-len(".end")].rstrip())
        # later .param lines win, so the run's own values go last
        lines.append(f".param vdd={self.vdd}")
        lines.extend(f".param {key}={value}" for key, value in (params or {}).items())
        lines.append(".end")
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=3600)
        text = log.read_text(errors="replace")
        errors = [line for line in text.splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line or "too small" in line]
        if result.returncode != 0 or errors:
            detail = errors[0].strip() if errors else f"exit {result.returncode}"
            raise MeasureError(f"{name}: ngspice failed ({detail}), see {log}")
        self.cpu_seconds += sum(float(x) for x in re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text))
        return self.folder


def gate_drive(folder):
    _, table, time, flo, start, stop = measure.lo_window(folder, "gates")
    vgm = measure.mean(time, measure.column(table, "vgm"), start, stop)
    vgx = measure.mean(time, measure.column(table, "vgx"), start, stop)
    drive = {"vch": measure.mean(time, measure.column(table, "vch"), start, stop)}
    for channel in ("i", "q"):
        bias = np.mean([measure.mean(time, measure.column(table, f"gate_{channel}{side}"), start, stop)
                        for side in "pn"])
        drive[channel] = {"vgate_main": bias, "vgate_extra": bias - vgm + vgx}
        for side in "pn":
            gate = measure.column(table, f"gate_{channel}{side}")
            for order, suffix in GATE_HARMONICS:
                value = measure.phasor(time, gate, order * flo, start, stop)
                drive[channel][f"amp{suffix}_{side}"] = abs(value)
                drive[channel][f"phase{suffix}_{side}"] = math.degrees(np.angle(value))
    return drive


def switch_curve(folder):
    params = measure.read_params(folder / "curve_params.txt")
    table = measure.read_table(folder / "curve.txt")
    gate = measure.column(table, "gate")
    # each if plus node reaches vch through two main devices
    per_device = (measure.column(table, "current_i") + measure.column(table, "current_q")) / 4 / params["dv"]
    return gate, per_device, params["vch"]


def node_capacitances(folder, curve=None, gates=None):
    """Capacitance per ring from rf node to ground, from if node to ground and across the rf pair.

    With the switch curve and the gate voltages of the run (vgate_main, vgate_extra, amplitude, vch), the part
    of each switch's rf to if capacitance that follows its gate is fitted as well, and its mean over the lo
    cycle is moved from the node capacitances to the switches. Returns c_rf, c_if, c_bridge, c_cross, g_cross
    and the relative misfit of the cross capacitance.
    """
    params = measure.read_params(folder / "caps_params.txt")
    omega = 2 * math.pi * params["fmeasure"]
    rf = [value for name, value in params.items() if name.startswith("rf_")]
    if_ = [value for name, value in params.items() if name.startswith("if_")]
    bridge = [value for name, value in params.items() if name.startswith("bridge_")]
    if len(rf) < 8 or len(rf) != len(if_) or len(rf) != len(bridge):
        raise MeasureError("the capacitance run holds too few gate phases")
    # both rings hang on rfp, one ring on ifip, and what rfp draws with rfn held includes the bridge
    c_bridge = float(np.mean(bridge)) / omega / 2
    c_rf = float(np.mean(rf)) / omega / 2 - c_bridge
    c_if = float(np.mean(if_)) / omega
    c_cross, g_cross, misfit = 0.0, 1e-3, 0.0
    if curve is not None:
        cross = {int(name.split("_")[1]): value for name, value in params.items() if name.startswith("cross_")}
        if len(cross) != len(rf):
            raise MeasureError("the capacitance run holds no rf to if current at some gate phases")
        angles = np.radians(sorted(cross))
        shift = gates["amplitude"] * np.cos(angles) - gates["vch"]
        main = conductance(gates["vgate_main"] + shift, *curve)
        extra = conductance(gates["vgate_extra"] + shift, *curve)
        _, c_cross, g_cross, misfit = fit_cross(main, extra, [cross[key] / omega for key in sorted(cross)])
        if misfit > 0.1:
            raise MeasureError(f"the rf to if capacitance does not follow the switch ({100 * misfit:.1f} % of its range)")
        # each rf and if node of a ring meets two switches
        moved = 2 * c_cross * float(np.mean((main / (main + g_cross) + extra / (extra + g_cross)) / 2))
        c_rf -= moved
        c_if -= moved
    if c_rf <= 0 or c_if <= 0 or c_bridge < 0:
        raise MeasureError(f"node capacitance not positive (rf {c_rf:g} F, if {c_if:g} F, bridge {c_bridge:g} F)")
    return c_rf, c_if, c_bridge, c_cross, g_cross, misfit


def single_tone_gains(folder, prefix, frf, flo, start):
    table = measure.read_table(folder / f"{prefix}.txt")
    time = measure.column(table, "time")
    stop = start + 1 / abs(frf - flo)
    source = measure.phasor(time, measure.column(table, "rf_source"), frf, start, stop)
    if abs(source) <= 0:
        raise MeasureError(f"{prefix}: the rf source is silent")
    return {channel: measure.phasor(time, measure.column(table, f"if_{channel}"), abs(frf - flo), start, stop)
            / (abs(source) / 2) for channel in ("i", "q")}


def ring_parameters(drive, curve, caps, cubic):
    beta, vth, knee, theta, alpha = curve
    c_rf, c_if, c_bridge, c_cross, g_cross, _ = caps
    cards = {}
    for channel in ("i", "q"):
        values = dict(drive[channel], flo=FLO, vch=drive["vch"], beta=beta, vth=vth, knee=knee, theta=theta, alpha=alpha,
                      c_rf=c_rf, c_if=c_if, c_bridge=c_bridge, c_cross=c_cross, g_cross=g_cross,
                      g3=cubic[channel].real, c3=cubic[channel].imag / (2 * math.pi * (F1 - FLO)))
        cards[channel] = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return cards


def run_ring(runner, name, drive, curve, caps, cubic, rf_dbm, tones=1):
    cards = ring_parameters(drive, curve, caps, cubic)
    window = 1 / (F1 - FLO) if tones == 1 else 1 / (F2 - F1)
    runner.run(name, "ring.sp", {"VCH": f"{drive['vch']:.9g}", "RING_I": cards["i"], "RING_Q": cards["q"],
                                 "OSDI": OSDI}, {"rf_dbm": rf_dbm, "tones": tones, "window": window},
               transistors=False)
    folder = runner.folder
    (folder / f"{name}.txt").write_bytes((folder / "ring.txt").read_bytes())
    return folder / f"{name}.txt"


def fit_model_cubic(runner, label, drive, curve, caps, target):
    """Finds the if cubic of each ring that gives the transistors' small-signal c in the model.

    The model's c is read exactly as the transistors' is, from a fit over the same levels. It is linear
    in g3 + j w c3 for small terms, so one probe of each ring gives the complex 2 x 2 response, and a
    few corrections with that response take up what the model's own higher orders add.
    """
    levels = SWEEP_DBM[label]
    amplitudes = [available_amplitude(level) for level in levels]

    def reached(name, cubic):
        gains = {"i": [], "q": []}
        for level in levels:
            run_ring(runner, f"{name}_{level}", drive, curve, caps, cubic, level)
            for channel, value in single_tone_gains(runner.folder, f"{name}_{level}", F1, FLO, 1e-9).items():
                gains[channel].append(value)
        return np.array([fit_cubic(amplitudes, gains[channel])[1] for channel in ("i", "q")])

    response = np.zeros((2, 2), dtype=complex)
    for column, channel in enumerate(("i", "q")):
        probe = {"i": 0j, "q": 0j}
        probe[channel] = PROBE_CUBIC
        response[:, column] = reached(f"{label}_ring_probe_{channel}", probe) / PROBE_CUBIC
    wanted = np.array([target["i"], target["q"]])
    solved = np.linalg.solve(response, wanted)
    previous = (np.zeros(2, dtype=complex), np.zeros(2, dtype=complex))
    for attempt in range(6):
        cubic = {"i": complex(solved[0]), "q": complex(solved[1])}
        found = reached(f"{label}_ring_fitted", cubic)
        if np.all(np.abs(found - wanted) <= FIT_TOLERANCE * np.abs(wanted)):
            return cubic
        # secant update of the response from the last step, then a step towards the target
        step, change = solved - previous[0], found - previous[1]
        response += np.outer(change - response @ step, step.conj()) / np.vdot(step, step).real
        previous = (solved.copy(), found)
        solved = solved + np.linalg.solve(response, wanted - found)
    raise MeasureError(f"{label}: the model's cubic reaches c = {found[0]:.4g}, {found[1]:.4g} against"
                       f" {wanted[0]:.4g}, {wanted[1]:.4g} (I, Q)")


def model_intercept(runner, label, drive, curve, caps, cubic):
    rows = {"i": [], "q": []}
    for level in TWO_TONE_DBM:
        name = f"{label}_ring_two_tone_{level}"
        path = run_ring(runner, name, drive, curve, caps, cubic, level, tones=2)
        table = measure.read_table(path)
        time = measure.column(table, "time")
        start, stop = 1e-9, 1e-9 + 1 / (F2 - F1)
        for channel in ("i", "q"):
            rows[channel].append(two_tone_products(time, measure.column(table, f"if_{channel}"), FLO, F1, F2, start, stop))
    intercepts = {}
    slopes = {}
    for channel, values in rows.items():
        fundamental, im3 = zip(*values)
        intercepts[channel], _, slopes[channel] = intercept_dbm(TWO_TONE_DBM, fundamental, im3)
    return intercepts, slopes, rows


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: missing or unreadable environment ({error})", file=sys.stderr)
        return 2
    if not OSDI.is_file():
        print(f"model: {OSDI} is not built (run make)", file=sys.stderr)
        return 2
    report = []
    figures = {}
    try:
        runner = Runner(folder, header, netlist, vdd)
        drives = {}
        for label, settings in RANGES.items():
            runner.run(f"gates_{label}", "gates.sp", params=settings)
            drives[label] = gate_drive(folder)
            for channel in ("i", "q"):
                d = drives[label][channel]
                report.append(f"{label} {channel} gates: {d['amp_p']:.4f} V at {d['phase_p']:.2f} deg,"
                              f" {d['amp_n']:.4f} V at {d['phase_n']:.2f} deg, main {d['vgate_main']:.4f} V,"
                              f" extra {d['vgate_extra']:.4f} V")
                report.append(f"{label} {channel} gate harmonics: "
                              + ", ".join(f"{side} {order} {d[f'amp{suffix}_{side}']:.4f} V at"
                                          f" {d[f'phase{suffix}_{side}']:.1f} deg"
                                          for side in "pn" for order, suffix in GATE_HARMONICS[1:]))

        vch = drives["high_linearity"]["vch"]
        runner.run("curve", "curve.sp", params={"vch": f"{vch:.6g}"}, transistors=False)
        gate, per_device, vch = switch_curve(folder)
        beta, vth, knee, theta, alpha, curve_error = fit_conductance(gate, per_device, vch)
        curve = (beta, vth, knee, theta, alpha)
        report.append(f"switch curve: beta {beta:.5g} S/V^alpha, vth {vth:.4g} V, knee {knee:.4g} V, theta {theta:.4g} 1/V,"
                      f" alpha {alpha:.3g}, rms error {100 * curve_error:.2f} % above 2 % of the largest conductance")

        for label, settings in RANGES.items():
            drive = drives[label]
            swing = np.mean([drive[channel][side] for channel in ("i", "q") for side in ("amp_p", "amp_n")])
            gates = {"vch": drive["vch"], "amplitude": swing, "vgate_main": drive["i"]["vgate_main"],
                     "vgate_extra": drive["i"]["vgate_extra"]}
            runner.run(f"caps_{label}", "caps.sp", params={key: f"{value:.6g}" for key, value in gates.items()},
                       transistors=False)
            caps = node_capacitances(folder, curve, gates)
            report.append(f"{label} node capacitance per ring over the lo cycle: rf {caps[0] * 1e15:.2f} fF,"
                          f" if {caps[1] * 1e15:.2f} fF, across the rf pair {caps[2] * 1e15:.2f} fF")
            report.append(f"{label} rf to if capacitance of a switch that follows its gate: {caps[3] * 1e15:.3f} fF,"
                          f" half at {caps[4] * 1e3:.4g} mS per device, rms error {100 * caps[5]:.1f} % of its range")

            levels = " ".join(str(level) for level in SWEEP_DBM[label])
            runner.run(f"sweep_{label}", "sweep.sp", {"LEVELS": levels}, params=settings)
            sweep_params = measure.read_params(folder / "sweep_params.txt")
            target = {}
            for channel in ("i", "q"):
                gains = [single_tone_gains(folder, f"sweep_{level}", sweep_params["frf"], sweep_params["flo"],
                                           sweep_params["tstart"])[channel] for level in SWEEP_DBM[label]]
                g0, c, d, misfit = fit_cubic([available_amplitude(level) for level in SWEEP_DBM[label]], gains)
                target[channel] = c
                report.append(f"{label} {channel} transistor sweep: G0 {20 * math.log10(abs(g0)):.3f} dB,"
                              f" c {c.real:.5f}{c.imag:+.5f}j 1/V2, d {d.real:.5f}{d.imag:+.5f}j 1/V4,"
                              f" misfit {100 * misfit:.2f} % of the change")
                if misfit > 0.1:
                    raise MeasureError(f"{label} {channel}: the sweep does not follow a cubic ({100 * misfit:.1f} %)")

            cubic = fit_model_cubic(runner, label, drive, curve, caps, target)
            for channel in ("i", "q"):
                report.append(f"{label} {channel} model cubic: g3 {cubic[channel].real:.5g} A/V3,"
                              f" w c3 {cubic[channel].imag:.5g} A/V3")
            intercepts, slopes, rows = model_intercept(runner, label, drive, curve, caps, cubic)
            worst, channel = worst_intercept(intercepts)
            for name in ("i", "q"):
                report.append(f"{label} {name} model two-tone: iip3 {intercepts[name]:.2f} dBm, im3 slope"
                              f" {slopes[name]:.3f}, levels {TWO_TONE_DBM} dBm, fundamental and im3 dBV "
                              + ", ".join(f"{f:.2f}/{i:.2f}" for f, i in rows[name]))
                if not SLOPE_WINDOW[0] <= slopes[name] <= SLOPE_WINDOW[1]:
                    raise MeasureError(f"{label} {name}: the model's im3 slope is {slopes[name]:.2f}, so the"
                                       f" two-tone levels {TWO_TONE_DBM} dBm are not in the cubic range")
            write_two_tone_csv(folder / f"model_two_tone_{label}.csv", TWO_TONE_DBM, rows)
            suffix = "" if label == "high_linearity" else "_low_power"
            figures[f"iip3{suffix}_dbm"] = worst
            figures[f"im3_slope{suffix}"] = slopes[channel]

            if label == "high_linearity":
                path = run_ring(runner, "ring_conversion", drive, curve, caps, cubic, -20)
                model_gains = single_tone_gains(folder, "ring_conversion", F1, FLO, 1e-9)
                model_db = {name: 20 * math.log10(abs(value)) for name, value in model_gains.items()}
                ring = measure.read_table(path)
                ring_time = measure.column(ring, "time")
                window = (1e-9, 1e-9 + 1 / (F1 - FLO))
                model_ratio = (abs(measure.phasor(ring_time, measure.column(ring, "rf_switch"), F1, *window))
                               / (abs(measure.phasor(ring_time, measure.column(ring, "rf_source"), F1, *window)) / 2))
                # the conversion bench itself, run here on the same netlist
                runner.run("conversion", ROOT / "benches" / "conversion.sp")
                transistor = measure.conversion(folder)
                figures["cg_model_db"] = min(model_db.values())
                figures["cg_transistor_db"] = transistor["cg_db"]
                figures["cg_error_db"] = figures["cg_model_db"] - transistor["cg_db"]
                figures["gain_imbalance_model_db"] = model_db["i"] - model_db["q"]
                figures["gain_imbalance_transistor_db"] = transistor["gain_imbalance_db"]
                figures["balun_ratio_model"] = model_ratio
                figures["balun_ratio_transistor"] = transistor["balun_ratio"]
    except (MeasureError, subprocess.TimeoutExpired, np.linalg.LinAlgError) as error:
        (folder / "model_fit.txt").write_text("\n".join(report) + f"\nfailed: {error}\n")
        print(f"model: {error}", file=sys.stderr)
        return 1
    report.append(f"ngspice analysis time {runner.cpu_seconds:.1f} s")
    (folder / "model_fit.txt").write_text("\n".join(report) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def two_tone_post(folder):
    """Post script of the transistor two-tone bench: one level, both channels."""
    params = measure.read_params(folder / "two_tone_params.txt")
    table = measure.read_table(folder / "two_tone.txt")
    time = measure.column(table, "time")
    start = params["tstart"]
    stop = start + 1 / abs(params["f2"] - params["f1"])
    rows = {}
    for channel in ("i", "q"):
        rows[channel] = [two_tone_products(time, measure.column(table, f"if_{channel}"), params["flo"],
                                           params["f1"], params["f2"], start, stop)]
    write_two_tone_csv(folder / "two_tone.csv", [params["rf_dbm"]], rows)
    worst, channel, _ = csv_intercept(read_two_tone_csv(folder / "two_tone.csv"))
    return {
        "fundamental_i_dbv": rows["i"][0][0], "fundamental_q_dbv": rows["q"][0][0],
        "im3_i_dbv": rows["i"][0][1], "im3_q_dbv": rows["q"][0][1], "iip3_dbm": worst,
    }


def collect(output, model_csv, runs):
    """Joins one-level transistor runs into one table and sets its intercept beside the model's."""
    tables = [read_two_tone_csv(Path(run) / "two_tone.csv") for run in runs]
    transistor = np.concatenate(tables)
    transistor = transistor[np.argsort(transistor[:, 0])]
    if transistor.shape[0] < 3:
        raise MeasureError(f"the transistor two-tone needs three levels, found {transistor.shape[0]}")
    model_rows = read_two_tone_csv(model_csv)
    output = Path(output)
    output.mkdir(parents=True, exist_ok=True)
    write_two_tone_table(output / "transistor.csv", transistor)
    (output / "model.csv").write_text(Path(model_csv).read_text())
    ours, channel, slope = csv_intercept(transistor)
    theirs, model_channel, model_slope = csv_intercept(model_rows)
    text = (f"transistor_iip3_dbm = {ours:.2f}\ntransistor_im3_slope = {slope:.3f}\n"
            f"model_iip3_dbm = {theirs:.2f}\nmodel_im3_slope = {model_slope:.3f}\n")
    # each level on its own, since the held slopes average over a product that grows faster than cubic
    for row in transistor:
        single, _, _ = csv_intercept(row[None, :])
        text += f"transistor_iip3_at_{row[0]:g}_dbm = {single:.2f}\n"
    (output / "iip3.txt").write_text(text)
    return text


if __name__ == "__main__":
    if sys.argv[1:2] == ["two_tone"]:
        try:
            result = two_tone_post(Path(os.environ.get("SIGNOFF_DIR", ".")))
        except MeasureError as error:
            print(f"two_tone: {error}", file=sys.stderr)
            sys.exit(1)
        for key, value in result.items():
            print(f"{key} = {value:.4f}")
        sys.exit(0)
    if sys.argv[1:2] == ["collect"]:
        if len(sys.argv) < 5:
            print("usage: model.py collect OUTPUT MODEL_CSV RUN...", file=sys.stderr)
            sys.exit(2)
        try:
            print(collect(sys.argv[2], sys.argv[3], sys.argv[4:]), end="")
        except MeasureError as error:
            print(f"collect: {error}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(main())
