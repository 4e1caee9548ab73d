#!/usr/bin/env python3
"""Draws the datasheet plots from one conversion run and one quadrature run.

Usage: plots.py CONVERSION_RUN QUADRATURE_RUN OUTPUT_FOLDER, where each run folder is one that
signoff left (it holds the table and the parameter file that the deck wrote).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def if_waveforms(run, output):
    params = measure.read_params(run / "conversion_params.txt")
    table = measure.read_table(run / "conversion.txt")
    time = table["time"]
    start = params["tstart"]
    stop = start + 1 / abs(params["frf"] - params["flo"])
    shown = (time >= start) & (time <= stop)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot((time[shown] - start) * 1e9, table["if_i"][shown] * 1e3, label="I (ifip - ifin)", lw=0.8)
    axis.plot((time[shown] - start) * 1e9, table["if_q"][shown] * 1e3, label="Q (ifqp - ifqn)", lw=0.8)
    axis.set_xlabel("time in the DFT window (ns)")
    axis.set_ylabel("IF (mV)")
    axis.set_title("IF at 240 MHz, RF -20 dBm above the LO, tt, high linearity", fontsize=9)
    axis.legend(fontsize=8, loc="upper right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output / "if_waveforms.png")
    plt.close(figure)


def lo_waveforms(run, output):
    params = measure.read_params(run / "quadrature_params.txt")
    table = measure.read_table(run / "quadrature.txt")
    time = table["time"]
    start = params["tstart"] + (params["periods"] - 3) / params["flo"]
    shown = time >= start
    scale = (time[shown] - start) * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    for name, label in (("coll_ip", "I collector +"), ("coll_in", "I collector -"),
                        ("coll_qp", "Q collector +"), ("coll_qn", "Q collector -")):
        top.plot(scale, table[name][shown], label=label, lw=0.8)
    top.set_ylabel("V")
    top.legend(fontsize=7, ncol=2, loc="lower right")
    top.grid(alpha=0.3)
    for name, label in (("gate_i", "I main gates, differential"), ("gate_q", "Q main gates, differential")):
        bottom.plot(scale, table[name][shown], label=label, lw=0.8)
    bottom.set_xlabel("time (ps), last three LO periods")
    bottom.set_ylabel("V")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.grid(alpha=0.3)
    top.set_title("LO buffer collectors and switch gates at 24 GHz, tt, high linearity, +6 dBm", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "lo_waveforms.png")
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    output = Path(argv[3])
    output.mkdir(parents=True, exist_ok=True)
    try:
        if_waveforms(Path(argv[1]), output)
        lo_waveforms(Path(argv[2]), output)
    except measure.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
