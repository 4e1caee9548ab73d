# i/q phase spread at tt, 23.5 ghz, with the mismatch of one device group turned off in a copy of the project.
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
ROWS = ("iq_phase_imbalance_high_linearity", "iq_phase_imbalance_low_power")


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
    found = []
    for hl, lo_dbm in ((1, 6), (0, 0)):
        result = subprocess.run(
            ["signoff", "sim", "signoff/mixer.toml", "quadrature", "--corner", "tt", "--samples", "10",
             "--at", "flo=23.5e9", "--at", f"hl={hl}", "--at", f"lo_dbm={lo_dbm}",
             "--at", "temp=27", "--at", "vdd=1.2", "-j", str(jobs), "--out", str(copy / f"run_hl{hl}")],
            cwd=copy, capture_output=True, text=True)
        rows = [line for line in result.stdout.splitlines()
                if line.startswith(f"row {ROWS[1 - hl]},")]
        if not rows:
            sys.exit(f"{name}: no phase row in the output of signoff sim\n{result.stdout}{result.stderr}")
        found.append(rows[0])
    return found


def main():
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 2
    for name, edits in GROUPS.items():
        for line in run(name, edits, jobs):
            print(f"{name}: {line}")


if __name__ == "__main__":
    main()
