#!/usr/bin/env python3
"""Draws every datasheet plot whose recorded runs exist, and names each one that it cannot draw."""

import argparse
import io
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

RANGES = (("high_linearity", "high linearity", 6.0), ("low_power", "low power", 0.0))
CORNERS = (("tt", "o"), ("slow_cold", "v"), ("fast_hot", "^"), ("slow_hot", "s"))
LO_POWERS_DBM = (-3, -1.5, 0, 1.5, 3, 4.5, 6, 7.5, 9)
LO_FREQUENCIES_GHZ = (23.5, 23.625, 23.75, 23.875, 24, 24.125, 24.25, 24.375, 24.5)
NOMINAL_FLO = 24e9
# a frequency sweep point may sit a few MHz off its grid value, see sweep-lo-frequency
SWEEP_FLO_TOLERANCE = 5e6
NOMINAL_IF = 240e6
GAIN_LIMIT_DB = 0.5
PHASE_LIMIT_DEG = 4.0


def single_run(folder):
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder}: no such folder")
    runs = sorted(path for path in Path(folder).glob("spec/*/*") if path.is_dir())
    if len(runs) != 1:
        raise MeasureError(f"{folder}: {len(runs)} run folders, not one")
    return runs[0]


def lo_label(lo_dbm):
    return f"{lo_dbm:+g} dBm LO" if lo_dbm else "0 dBm LO"


def channel_gains(figures):
    """I and Q conversion gain from the weaker of the two and the I over Q imbalance."""
    try:
        weaker, imbalance = figures["cg_db"], figures["gain_imbalance_db"]
    except KeyError as error:
        raise MeasureError(f"no figure {error}") from None
    return weaker + max(imbalance, 0.0), weaker + max(-imbalance, 0.0)


def conversion_point(folder, flo, tolerance=1.0):
    return checked_conversion(single_run(folder), flo, tolerance)


def checked_conversion(run, flo, tolerance=1.0):
    params = measure.read_params(run / "conversion_params.txt")
    if abs(params["flo"] - flo) > tolerance:
        raise MeasureError(f"{run}: flo is {params['flo']:g} Hz, not {flo:g} Hz")
    # the sweep may move the IF by 0.5 % to keep whole RF periods in the window
    if abs(params["frf"] - params["flo"] - NOMINAL_IF) > 0.005 * NOMINAL_IF:
        raise MeasureError(f"{run}: the IF is {params['frf'] - params['flo']:g} Hz, not {NOMINAL_IF:g} Hz")
    return params["flo"], measure.conversion(run)


def quadrature_point(folder, flo, lo_dbm, tolerance=1.0):
    params = measure.read_params(folder / "quadrature_params.txt")
    if abs(params["flo"] - flo) > tolerance or params["lo_dbm"] != lo_dbm:
        raise MeasureError(f"{folder}: run at {params['flo']:g} Hz and {params['lo_dbm']:g} dBm, "
                           f"not {flo:g} Hz and {lo_dbm:g} dBm")
    return measure.quadrature(folder)[0]


def finish(figure, path):
    figure.tight_layout()
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png")
    # a 256-colour palette keeps the committed plots near a third of their full-colour size
    Image.open(drawn).convert("RGB").quantize(256).save(path, optimize=True)


def if_waveforms(run, output):
    params = measure.read_params(run / "conversion_params.txt")
    table = measure.read_table(run / "conversion.txt")
    time = measure.column(table, "time")
    start = params["tstart"]
    stop = start + 1 / abs(params["frf"] - params["flo"])
    shown = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    scale = (time[shown] - start) * 1e9
    axis.plot(scale, measure.column(table, "if_i")[shown] * 1e3, label="I (ifip - ifin)", lw=0.8)
    axis.plot(scale, measure.column(table, "if_q")[shown] * 1e3, label="Q (ifqp - ifqn)", lw=0.8)
    axis.set_xlabel("time in the DFT window (ns)")
    axis.set_ylabel("IF (mV)")
    axis.set_title("IF at 240 MHz, RF -20 dBm above the LO, tt, high linearity", fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    finish(figure, output / "if_waveforms.png")


def lo_waveforms(run, output):
    params = measure.read_params(run / "quadrature_params.txt")
    table = measure.read_table(run / "quadrature.txt")
    time = measure.column(table, "time")
    start = params["tstart"] + (params["periods"] - 3) / params["flo"]
    shown = time >= start
    scale = (time[shown] - start) * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for name, label in (("coll_ip", "I collector +"), ("coll_in", "I collector -"),
                        ("coll_qp", "Q collector +"), ("coll_qn", "Q collector -")):
        top.plot(scale, measure.column(table, name)[shown], label=label, lw=0.8)
    top.set_ylabel("collector (V)")
    top.legend(fontsize=7, ncol=2, loc="lower right")
    top.grid(alpha=0.3)
    for name, label in (("gate_i", "I main gates, differential"), ("gate_q", "Q main gates, differential")):
        bottom.plot(scale, measure.column(table, name)[shown], label=label, lw=0.8)
    bottom.set_xlabel("time (ps), last three LO periods")
    bottom.set_ylabel("gate, differential (V)")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.grid(alpha=0.3)
    top.set_title("LO buffer collectors and switch gates at 24 GHz, tt, high linearity, +6 dBm", fontsize=9)
    finish(figure, output / "lo_waveforms.png")


def mark_nominal_lo(axis, lo_dbm, label, colour):
    axis.axvline(lo_dbm, color=colour, ls=":", lw=1, label=f"nominal LO, {label}")


def cg_lo_power(sweeps, output):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for (key, label, nominal), colour in zip(RANGES, ("tab:blue", "tab:red")):
        gains = [
            channel_gains(conversion_point(sweeps / "lo_power" / key / f"lo_dbm_{dbm:g}", NOMINAL_FLO)[1])
            for dbm in LO_POWERS_DBM
        ]
        axis.plot(LO_POWERS_DBM, [i for i, _ in gains], "o-", color=colour, ms=4, lw=1, label=f"I, {label}")
        axis.plot(LO_POWERS_DBM, [q for _, q in gains], "s--", color=colour, ms=4, lw=1, mfc="none",
                  label=f"Q, {label}")
        mark_nominal_lo(axis, nominal, label, colour)
    axis.set_xlabel("LO available power (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Conversion gain against LO power, tt, both ranges, LO 24 GHz, IF 240 MHz", fontsize=9)
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    axis.grid(alpha=0.3)
    finish(figure, output / "cg_lo_power.png")


def lo_frequency_sweep(sweeps):
    """LO frequency in GHz, I and Q gain, gain error and phase error of each range at each point."""
    results = {}
    for key, label, nominal in RANGES:
        rows = []
        for ghz in LO_FREQUENCIES_GHZ:
            folder = sweeps / "lo_frequency" / key
            flo, conversion = conversion_point(folder / f"conversion_{ghz:g}", ghz * 1e9, SWEEP_FLO_TOLERANCE)
            quadrature = quadrature_point(single_run(folder / f"quadrature_{ghz:g}"), flo, nominal)
            rows.append((flo / 1e9, *channel_gains(conversion), conversion["gain_imbalance_db"],
                         quadrature["phase_error_deg"]))
        results[key] = rows
    return results


def cg_lo_frequency(results, output):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for (key, label, nominal), colour in zip(RANGES, ("tab:blue", "tab:red")):
        rows = results[key]
        axis.plot([row[0] for row in rows], [row[1] for row in rows], "o-", color=colour, ms=4, lw=1,
                  label=f"I, {label}, {lo_label(nominal)}")
        axis.plot([row[0] for row in rows], [row[2] for row in rows], "s--", color=colour, ms=4, lw=1, mfc="none",
                  label=f"Q, {label}, {lo_label(nominal)}")
    axis.set_xlabel("LO frequency (GHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Conversion gain against LO frequency, tt, both ranges, IF 240 MHz", fontsize=9)
    axis.legend(fontsize=7, loc="lower center", ncol=2)
    axis.grid(alpha=0.3)
    finish(figure, output / "cg_lo_frequency.png")


def iq_error_lo_frequency(results, output):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    for (key, label, nominal), colour in zip(RANGES, ("tab:blue", "tab:red")):
        rows = results[key]
        top.plot([row[0] for row in rows], [row[3] for row in rows], "o-", color=colour, ms=4, lw=1,
                 label=f"{label}, {lo_label(nominal)}")
        bottom.plot([row[0] for row in rows], [row[4] for row in rows], "o-", color=colour, ms=4, lw=1,
                    label=f"{label}, {lo_label(nominal)}")
    for axis, limit, unit in ((top, GAIN_LIMIT_DB, "dB"), (bottom, PHASE_LIMIT_DEG, "deg")):
        axis.axhline(limit, color="k", ls=":", lw=1, label=f"limit, ±{limit:g} {unit}")
        axis.axhline(-limit, color="k", ls=":", lw=1)
        axis.grid(alpha=0.3)
        axis.legend(fontsize=7, loc="lower center", ncol=3)
    top.set_ylabel("I/Q gain error (dB)")
    bottom.set_ylabel("LO phase error (deg)")
    bottom.set_xlabel("LO frequency (GHz)")
    top.set_title("I/Q gain error and LO quadrature error against LO frequency, tt, both ranges", fontsize=9)
    finish(figure, output / "iq_error_lo_frequency.png")


def sample_pairs(run, corner, range_key):
    """Conversion and 24 GHz quadrature run folders of each mismatch sample, by sample number."""
    suffix = "" if range_key == "high_linearity" else "_hl_0_lo_dbm_0"
    conversion = {}
    quadrature = {}
    for path in sorted((run / "spec" / "conversion").glob(f"{corner}*_sample_*")):
        found = re.fullmatch(rf"{corner}{suffix}_sample_(\d+)", path.name)
        if found:
            conversion[int(found[1])] = path
    for path in sorted((run / "spec" / "quadrature").glob(f"{corner}_flo_*_sample_*")):
        found = re.fullmatch(rf"{corner}_flo_([0-9.eE+]+){suffix}_sample_(\d+)", path.name)
        if found and float(found[1]) == NOMINAL_FLO:
            quadrature[int(found[2])] = path
    if not conversion or sorted(conversion) != sorted(quadrature):
        raise MeasureError(f"{run}: {corner} {range_key.replace('_', ' ')} has conversion samples "
                           f"{sorted(conversion)} and 24 GHz quadrature samples {sorted(quadrature)}")
    return {sample: (conversion[sample], quadrature[sample]) for sample in sorted(conversion)}


def iq_error_mismatch(run, output):
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.5), dpi=100, sharey=True)
    counts = set()
    for axis, (key, label, nominal) in zip(axes, RANGES):
        for corner, marker in CORNERS:
            pairs = sample_pairs(run, corner, key)
            counts.add(len(pairs))
            gain = [checked_conversion(conversion, NOMINAL_FLO)[1]["gain_imbalance_db"]
                    for conversion, _ in pairs.values()]
            phase = [quadrature_point(quadrature, NOMINAL_FLO, nominal)["phase_error_deg"]
                     for _, quadrature in pairs.values()]
            axis.plot(phase, gain, marker, ms=4, mfc="none", label=corner)
        axis.add_patch(plt.Rectangle((-PHASE_LIMIT_DEG, -GAIN_LIMIT_DB), 2 * PHASE_LIMIT_DEG,
                                     2 * GAIN_LIMIT_DB, fill=False, ls="--", lw=1, color="k", label="limits"))
        axis.set_title(f"{label}, {lo_label(nominal)}", fontsize=8)
        axis.set_xlabel("LO phase error (deg)")
        axis.grid(alpha=0.3)
        axis.autoscale_view()
    axes[0].set_ylabel("I/Q gain error (dB)")
    axes[0].legend(fontsize=7, loc="lower right")
    samples = "/".join(str(count) for count in sorted(counts))
    corners = ", ".join(corner for corner, _ in CORNERS[:-1]) + " and " + CORNERS[-1][0]
    figure.suptitle(f"I/Q errors of {samples} mismatch samples at {corners}, LO 24 GHz", fontsize=9)
    finish(figure, output / "iq_error_mismatch.png")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-run", type=Path, required=True, help="folder of a whole signoff run")
    parser.add_argument("--sweeps", type=Path, required=True, help="folder of the sweep targets' runs")
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv[1:])
    args.output.mkdir(parents=True, exist_ok=True)
    run = args.signoff_run

    def lo_frequency_plots(output):
        results = lo_frequency_sweep(args.sweeps)
        cg_lo_frequency(results, output)
        iq_error_lo_frequency(results, output)

    plots = (
        ("if_waveforms.png", "make signoff", lambda output: if_waveforms(run / "spec" / "conversion" / "tt", output)),
        ("lo_waveforms.png", "make signoff", lambda output: lo_waveforms(run / "spec" / "quadrature" / "tt", output)),
        ("iq_error_mismatch.png", "make signoff", lambda output: iq_error_mismatch(run, output)),
        ("cg_lo_power.png", "make sweep-lo-power", lambda output: cg_lo_power(args.sweeps, output)),
        ("cg_lo_frequency.png and iq_error_lo_frequency.png", "make sweep-lo-frequency", lo_frequency_plots),
    )
    missing = []
    for name, source, draw in plots:
        try:
            draw(args.output)
        except MeasureError as error:
            missing.append(f"{name} (from {source}): {error}")
        except KeyError as error:
            missing.append(f"{name} (from {source}): no parameter {error}")
        finally:
            plt.close("all")
    if missing:
        print("plots: not drawn, input missing or unreadable:", file=sys.stderr)
        for line in missing:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
