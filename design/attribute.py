# i/q phase spread at tt, 23.5 ghz, high linearity, with the mismatch of one device group turned off in a copy of the project.
# mm_ok=0 on a group also moves the draws of every device after it in the netlist, so only large changes mean
# anything. the drawn core is simulated from its extraction and has no group here.

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "attribution"
DEVICE = re.compile(r"^x\S+ .*\b(sg13_lv_nmos|sg13_lv_pmos|npn13G2|rppd|cap_cmim)\b", re.IGNORECASE)

GROUPS = {
    "none": [],
    "buffer HBTs": [("cells/lo_buffer.spice", "npn13G2")],
    "buffer tails": [("cells/lo_buffer.spice", "sg13_lv_nmos")],
    "buffer loads": [("cells/lo_buffer.spice", "rppd")],
    "bias_gen": [("cells/bias_gen.spice", "")],
}
ROW = "iq_phase_imbalance_high_linearity"


def turn_off(path, kind):
    lines = []
    for line in path.read_text().splitlines():
        if DEVICE.match(line) and kind in line:
            code, _, comment = line.partition(";")
            line = code.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def run(name, edits, jobs):
    copy = OUT / name.replace(" ", "_")
    shutil.rmtree(copy, ignore_errors=True)
    for item in ("benches", "cells", "signoff", "build/gds"):
        shutil.copytree(ROOT / item, copy / item)
    for file, kind in edits:
        turn_off(copy / file, kind)
    result = subprocess.run(
        ["signoff", "sim", "signoff/mixer.toml", "quadrature", "--corner", "tt", "--samples", "10",
         "--at", "flo=23.5e9", "--at", "hl=1", "--at", "lo_dbm=6", "--at", "temp=27", "--at", "vdd=1.2",
         "-j", str(jobs), "--out", str(copy / "run")],
        cwd=copy, capture_output=True, text=True)
    rows = [line for line in result.stdout.splitlines() if line.startswith(f"row {ROW},")]
    if not rows:
        sys.exit(f"{name}: no phase row in the output of signoff sim\n{result.stdout}{result.stderr}")
    return rows[0]


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    for name, edits in GROUPS.items():
        print(f"{name}: {run(name, edits, jobs)}", flush=True)


if __name__ == "__main__":
    main()
