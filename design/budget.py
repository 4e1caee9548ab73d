#!/usr/bin/env python3
"""I/Q balance budget: one device instance at a time moved by one sigma of its own mismatch draw.

budget.py    command of bench budget in design/budget.toml, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
             SIGNOFF_DIR, SIGNOFF_VDD, SIGNOFF_HL, SIGNOFF_LO_DBM and SIGNOFF_FLO set; prints the
             per-instance effects, counts and sigmas and writes the same as a table to budget.txt

BUDGET_JOBS (default 2) ngspice runs at a time, BUDGET_ONLY a comma list of mechanisms to run,
BUDGET_HBT=area moves the HBTs by the area of their VBIC element instead of Nx
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

TOP = ROOT / "cells" / "hohlweg_mixer.spice"
TOP_CELL = "hohlweg_mixer"
DUT = "xdut"
DECKS = {"quadrature": ROOT / "benches" / "quadrature.sp", "conversion": ROOT / "benches" / "conversion.sp"}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# the conversion window holds 100 lo and 101 rf periods, as in the deck at 24 ghz
RF_OVER_LO = 1.01

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class BudgetError(Exception):
    pass


def spice_number(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise BudgetError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


# netlist

@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list = field(default_factory=list)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def parse_device(line):
    tokens = line.split()
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    last = plain[-1]
    if last < 2 or any(index != position for position, index in enumerate(plain)):
        raise BudgetError(f"unparsed instance line '{line}'")
    params = {}
    for token in tokens[last + 1:]:
        key, _, value = token.partition("=")
        params[key.lower()] = value
    return Device(tokens[0].lower(), [node.lower() for node in tokens[1:last]], tokens[last].lower(), params)


def parse_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = line.split()
            current = Subckt(tokens[1].lower(), [t.lower() for t in tokens[2:] if "=" not in t])
            subckts[current.name] = current
        elif word == ".ends":
            current = None
        elif current is not None and word.startswith("x"):
            current.devices.append(parse_device(line))
    return subckts


def placements(subckts, top):
    """Instance path and port-to-net map of every placement of each subckt under the top cell."""
    found = {}

    def walk(cell, path, nets):
        for device in subckts[cell].devices:
            if device.model not in subckts:
                continue
            child = subckts[device.model]
            if len(child.ports) != len(device.nodes):
                raise BudgetError(f"{path}.{device.name}: {len(device.nodes)} nodes for the {len(child.ports)} ports of {child.name}")
            child_nets = {port: nets.get(node, node) for port, node in zip(child.ports, device.nodes)}
            found.setdefault(child.name, []).append((f"{path}.{device.name}", child_nets))
            walk(child.name, f"{path}.{device.name}", child_nets)

    walk(top, DUT, {port: port for port in subckts[top].ports})
    return found


# kit sigmas, read from the kit's mismatch sections

def kit_text(name):
    path = KIT / "models" / name
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise BudgetError(f"{path}: {error.strerror}") from None


def kit_param(text, pattern, what):
    found = re.search(pattern, text, re.IGNORECASE)
    if not found:
        raise BudgetError(f"the kit's mismatch section gives no {what}")
    return float(found.group(1))


def kit_sigmas():
    mos = kit_text("sg13g2_moslv_mismatch.lib")
    hbt = kit_text("sg13g2_hbt_mod_mismatch.lib")
    res = kit_text("resistors_mod_mismatch.lib")
    cap = kit_text("capacitors_mod_mismatch.lib")
    rppd = re.search(r"\.model res_rppd r3_cmc(.*?)\.ends", res, re.IGNORECASE | re.DOTALL)
    if not rppd:
        raise BudgetError("the kit's mismatch section has no res_rppd model")
    sigmas = {}
    for kind in ("nmos", "pmos"):
        for name in ("delvto", "dw", "dl"):
            sigmas[f"{kind}_{name}"] = kit_param(mos, rf"sg13g2_lv_{kind}_{name}_mm\s*=\s*(\S+)", f"{kind} {name}")
    sigmas["hbt_area"] = kit_param(hbt, r"qarea\s*=\s*'agauss\(1,\s*([\d.e+-]+)", "hbt area")
    sigmas["cmim_area"] = kit_param(cap, r"cap_carea_mm\s*=\s*'agauss\(1,\s*([\d.e+-]+)", "cmim area")
    for name in ("rsh", "w", "l"):
        sigmas[f"rppd_{name}"] = kit_param(rppd.group(1), rf"smm_{name}\s*=\s*(\S+)", f"rppd smm_{name}")
    return sigmas


def rppd_body_sigma(w, l, sigmas):
    """Relative sigma of an rppd body from its three r3_cmc draws (sheet, width, length), in quadrature."""
    width = (w + 0.006e-6) * 1e6
    length = l * 1e6
    sheet = 0.01 * sigmas["rppd_rsh"] / math.sqrt(length * width)
    narrow = sigmas["rppd_w"] / math.sqrt(length) / width
    longer = sigmas["rppd_l"] / math.sqrt(width) / length
    return math.sqrt(sheet**2 + narrow**2 + longer**2)


def cmim_sigma(w, l, sigmas):
    return sigmas["cmim_area"] / math.sqrt(w * l * 1e12)


def threshold_sigma(kind, w, l, sigmas, m=1.0):
    return sigmas[f"{kind}_delvto"] / math.sqrt(m * w * l * 1e12)


# mechanisms

@dataclass
class Member:
    subckt: str
    path: str
    device: Device


@dataclass
class Mechanism:
    name: str
    about: str
    groups: dict            # group -> list of Member, the representative first
    parameter: str          # nx, l, w, delvto
    sigma: object           # function of the representative device, absolute or relative step
    relative: bool


GATE = re.compile(r"^(?:xquad([iq])_g(\d)([mx])|g([iq])(\d)([mx]))$")
BASE = re.compile(r"^b([iq])([pn])$")
COLLECTOR_LINE = re.compile(r"^c([iq])([pn])$")


def side_of(net):
    found = COLLECTOR_LINE.match(net)
    return "".join(found.groups()) if found else None


def gate_class(net):
    found = GATE.match(net)
    if not found:
        return None
    phase, _, kind = found.groups()[:3] if found.group(1) else found.groups()[3:]
    return phase, kind


def members(places, subckt, choose):
    """Members of each group over every placement of a subckt; choose(device, nets) gives a group or None."""
    groups = {}
    for path, nets in places.get(subckt, []):
        for device in SUBCKTS_CACHE[subckt].devices:
            mapped = [nets.get(node, node) for node in device.nodes]
            group = choose(device, mapped)
            if group is not None:
                groups.setdefault(group, []).append(Member(subckt, path, device))
    return groups


SUBCKTS_CACHE = {}


def phase_of(net):
    found = re.match(r"^[a-z]*?([iq])[pn]?$", net)
    return found.group(1) if found else None


def first_on(groups, prefer):
    """Puts first in each group a member for which prefer(member) holds."""
    ordered = {}
    for group, items in groups.items():
        chosen = [item for item in items if prefer(item)] or items
        ordered[group] = [chosen[0]] + [item for item in items if item is not chosen[0]]
    return ordered


def mechanisms(subckts, places, extra_on, sigmas, hbt="nx"):
    SUBCKTS_CACHE.clear()
    SUBCKTS_CACHE.update(subckts)
    found = []

    # lo buffers
    # the pair and shunt devices of one side are alike, so each side of each phase is a group
    hbts = members(places, "lo_buffer", lambda d, n: side_of(n[0]) if d.model == "npn13g2" else None)
    found.append(Mechanism("buffer_hbt", "emitter area of one pair HBT, Nx times 1 +- sigma", hbts,
                           hbt, lambda d: sigmas["hbt_area"], True))
    tails = members(places, "lo_buffer", lambda d, n: phase_of(n[1]) if d.model == "sg13_lv_nmos" and re.match(r"^vtail[iq]$", n[1]) else None)
    found.append(Mechanism("buffer_tail_l", "length of the tail nMOS", tails, "l", lambda d: sigmas["nmos_dl"], False))
    found.append(Mechanism("buffer_tail_vth", "threshold of the tail nMOS", tails, "delvto",
                           lambda d: threshold_sigma("nmos", spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), False))
    shunts = members(places, "lo_buffer", lambda d, n: next((side_of(x) for x in n if side_of(x)), None) if d.model == "rppd" else None)
    found.append(Mechanism("tank_shunt", "body of one tank shunt rppd (sheet, width and length draws)", shunts,
                           "l", lambda d: rppd_body_sigma(spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), True))

    # tail replica loops
    bias = subckts["bias_gen"]
    replicas = members(places, "bias_gen", lambda d, n: phase_of(n[1]) if d.model == "sg13_lv_nmos" and re.match(r"^vtail[iq]$", n[1]) else None)
    found.append(Mechanism("replica_nmos_l", "length of the replica nMOS", replicas, "l", lambda d: sigmas["nmos_dl"], False))
    found.append(Mechanism("replica_nmos_vth", "threshold of the replica nMOS", replicas, "delvto",
                           lambda d: threshold_sigma("nmos", spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), False))
    replica_hbts = members(places, "bias_gen", lambda d, n: phase_of(n[0]) if d.model == "npn13g2" and re.match(r"^(vtail|ref)[iq]$", n[0]) else None)
    found.append(Mechanism("replica_hbt", "emitter area of the replica HBT, Nx times 1 +- sigma", replica_hbts, hbt,
                           lambda d: sigmas["hbt_area"], True))
    bases = {member.device.nodes[1]: group for group, items in replica_hbts.items() for member in items}
    shifts = members(places, "bias_gen", lambda d, n: bases.get(d.nodes[0]) if d.model == "npn13g2" and d.nodes[0] == d.nodes[1] else None)
    found.append(Mechanism("shift_hbt", "emitter area of the level-shift HBT, Nx times 1 +- sigma", shifts, hbt,
                           lambda d: sigmas["hbt_area"], True))
    cascode_sources = {d.nodes[2]: phase_of(n) for d in bias.devices for n in [d.nodes[0]]
                       if d.model == "sg13_lv_pmos" and re.match(r"^(vtail|ref)[iq]$", n)}
    sources = members(places, "bias_gen", lambda d, n: cascode_sources.get(d.nodes[0]) if d.model == "sg13_lv_pmos" else None)
    found.append(Mechanism("tail_source_l", "length of the tail-source pMOS", sources, "l", lambda d: sigmas["pmos_dl"], False))

    # drawn core, one device a finger
    def finger(d, n):
        if d.model != "sg13_lv_nmos":
            return None
        kind = gate_class(n[1])
        return kind[0] if kind and (kind[1] == "m" or extra_on) else None

    def at_gate(model, other):
        def choose(d, n):
            if d.model != model:
                return None
            kinds = [gate_class(x) for x in n[:2]]
            kind = next((k for k in kinds if k), None)
            if kind is None or not any(other(x) for x in n[:2]) or not (kind[1] == "m" or extra_on):
                return None
            return kind[0]
        return choose

    def main_first(groups):
        return first_on(groups, lambda m: any((gate_class(x) or ("", ""))[1] == "m" for x in m.device.nodes))

    fingers = main_first(members(places, "core", finger))
    found.append(Mechanism("switch_l", "length of one switch finger", fingers, "l", lambda d: sigmas["nmos_dl"], False))
    found.append(Mechanism("switch_w", "width of one switch finger", fingers, "w", lambda d: sigmas["nmos_dw"], False))
    found.append(Mechanism("switch_vth", "threshold of one switch finger", fingers, "delvto",
                           lambda d: threshold_sigma("nmos", spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), False))
    coupling = main_first(members(places, "core", at_gate("cap_cmim", lambda x: bool(COLLECTOR_LINE.match(x)))))
    found.append(Mechanism("coupling_cap", "one gate coupling cap_cmim", coupling, "l",
                           lambda d: cmim_sigma(spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), True))
    gate_rppd = main_first(members(places, "core", at_gate("rppd", lambda x: x in ("vgm", "vgx"))))
    found.append(Mechanism("gate_rppd", "body of one gate rppd", gate_rppd, "l",
                           lambda d: rppd_body_sigma(spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), True))

    def polyphase(model):
        def choose(d, n):
            if d.model != model:
                return None
            return next(("".join(BASE.match(x).groups()) for x in n[:2] if BASE.match(x)), None)
        return members(places, "core", choose)

    found.append(Mechanism("polyphase_rppd", "body of one polyphase rppd (group i: CR branch, q: RC branch)", polyphase("rppd"), "l",
                           lambda d: rppd_body_sigma(spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), True))
    found.append(Mechanism("polyphase_cap", "one polyphase cap_cmim (group i: CR branch, q: RC branch)", polyphase("cap_cmim"), "l",
                           lambda d: cmim_sigma(spice_number(d.params["w"]), spice_number(d.params["l"]), sigmas), True))

    for mechanism in found:
        groups = sorted(mechanism.groups)
        if groups not in (["i", "q"], ["in", "ip", "qn", "qp"]):
            raise BudgetError(f"{mechanism.name}: found groups {groups} in the netlist, not i and q or each side of both")
    return found


# arithmetic

def per_instance(plus, minus):
    """Change of a figure for one sigma of one instance: half the difference of the +1 and -1 sigma runs."""
    return (plus - minus) / 2


def mechanism_sigma(effects, counts):
    """effects: group -> per-instance changes of the parameters that one draw moves together.

    They add with their signs within an instance, and the instances of each group add in quadrature.
    """
    if set(effects) != set(counts):
        raise BudgetError(f"groups {sorted(effects)} with counts for {sorted(counts)}")
    total = 0.0
    for group, parts in effects.items():
        if counts[group] < 1:
            raise BudgetError(f"group {group} has no instance")
        total += counts[group] * sum(parts) ** 2
    return math.sqrt(total)


def total_sigma(sigmas):
    return math.sqrt(sum(value**2 for value in sigmas))


def figure(results, label, name):
    try:
        value = results[label][name]
    except KeyError:
        raise BudgetError(f"run {label} gave no {name}") from None
    if not isinstance(value, float) or not math.isfinite(value):
        raise BudgetError(f"run {label} gave {name} = {value}")
    return value


# runs

def perturbed(netlist, top, member, parameter, value):
    """Netlist and top level with one device of one placement changed, through a renamed copy of its subckt."""
    if parameter == "delvto":
        return netlist, top, [f"alter @n.{member.path}.{member.device.name}.nsg13_lv_nmos[delvto]={value:.6g}"]
    if parameter == "area":
        return netlist, top, [f"alter @q.{member.path}.{member.device.name}.qnpn13g2[area]={value:.6g}"]
    copy = f"{member.subckt}_budget"
    block = re.search(rf"^\.subckt {member.subckt}\b.*?^\.ends\b[^\n]*$", netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise BudgetError(f"no subckt {member.subckt} in the netlist")
    text = block.group(0)
    text = re.sub(rf"^(\.subckt ){member.subckt}\b", rf"\g<1>{copy}", text, flags=re.IGNORECASE)
    text = re.sub(rf"^(\.ends) {member.subckt}\b", rf"\g<1> {copy}", text, flags=re.IGNORECASE | re.MULTILINE)
    line = re.compile(rf"^({re.escape(member.device.name)}\s.*?)(?<![\w.]){parameter}=\S+", re.IGNORECASE | re.MULTILINE)
    text, done = line.subn(rf"\g<1>{parameter}={value:.6g}", text)
    if done != 1:
        raise BudgetError(f"{member.path}.{member.device.name}: no single line with {parameter}= to change")
    parent, _, instance = member.path.rpartition(".")
    if parent == DUT:
        pattern = re.compile(rf"^({re.escape(instance)}\s.*\s){member.subckt}(\s*)$", re.IGNORECASE | re.MULTILINE)
        top, done = pattern.subn(rf"\g<1>{copy}\g<2>", top)
        if done != 1:
            raise BudgetError(f"{member.path}: no single placement of {member.subckt} in the top level")
    else:
        raise BudgetError(f"{member.path}: only blocks placed in the top level can be changed")
    return netlist + "\n" + text + "\n", top, []


def build_deck(template, header, netlist, top, params, alters):
    text = template.read_text()
    include = ".include ../cells/hohlweg_mixer.spice\n"
    if include not in text:
        raise BudgetError(f"{template.name} does not include the top level as expected")
    text = text.replace(include, "")
    title, body = text.split("\n", 1)
    body = body.rstrip()
    if not body.lower().endswith("\n.end"):
        raise BudgetError(f"{template.name} does not end with .end")
    body = body[:-len(".end")].rstrip()
    if alters:
        if body.count("\nrun\n") != 1:
            raise BudgetError(f"{template.name} has no single run line for the instance changes")
        body = body.replace("\nrun\n", "\n" + "\n".join(alters) + "\nrun\n")
    lines = [title, f".include {header}", f".include {netlist}", f".include {top}", body]
    # later .param lines win, so the run's own values go last
    lines.extend(f".param {key}={value}" for key, value in params.items())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run_one(folder, bench, deck):
    folder.mkdir(parents=True, exist_ok=True)
    modules = sorted((KIT / "osdi").glob("*.osdi"))
    if not modules:
        raise BudgetError(f"no compiled device models in {KIT / 'osdi'}")
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi '{module}'" for module in modules]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{bench}.sp").write_text(deck)
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line or "too small" in line
              or "no such" in line.lower() or "unknown parameter" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0].strip() if errors else f"exit {result.returncode}"
        raise BudgetError(f"{folder.name} {bench}: ngspice failed ({detail}), see {log}")
    if bench == "quadrature":
        return {"phase_error_deg": float(measure.quadrature(folder)[0]["phase_error_deg"])}
    return {"gain_imbalance_db": float(measure.conversion(folder)["gain_imbalance_db"])}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        hl = float(os.environ["SIGNOFF_HL"])
        lo_dbm = float(os.environ["SIGNOFF_LO_DBM"])
        flo = float(os.environ["SIGNOFF_FLO"])
    except (KeyError, ValueError) as error:
        print(f"budget: missing or unreadable environment ({error})", file=sys.stderr)
        return 2
    jobs = int(os.environ.get("BUDGET_JOBS", "2"))
    report = []
    try:
        netlist = netlist_path.read_text()
        top = TOP.read_text()
        subckts = parse_subckts(netlist + "\n" + top)
        places = placements(subckts, TOP_CELL)
        sigmas = kit_sigmas()
        # in high linearity the extra gates sit on the main gates' tap, so main and extra fingers are alike;
        # in low power the extra switches are off and their draws are left out
        hbt = os.environ.get("BUDGET_HBT", "nx")
        if hbt not in ("nx", "area"):
            raise BudgetError(f"BUDGET_HBT is {hbt}, not nx or area")
        found = mechanisms(subckts, places, hl > 0.5, sigmas, hbt)
        only = [name for name in os.environ.get("BUDGET_ONLY", "").split(",") if name]
        unknown = set(only) - {mechanism.name for mechanism in found}
        if unknown:
            raise BudgetError(f"BUDGET_ONLY names no mechanism {sorted(unknown)}")
        if only:
            found = [mechanism for mechanism in found if mechanism.name in only]

        base = {"vdd": f"{vdd:.6g}", "hl": f"{hl:g}", "lo_dbm": f"{lo_dbm:g}", "flo": f"{flo:.9g}"}
        params = {"quadrature": base, "conversion": dict(base, frf=f"{flo * RF_OVER_LO:.9g}")}
        runs = {"nominal": (netlist, top, [])}
        steps = {}
        for mechanism in found:
            for group, items in mechanism.groups.items():
                member = items[0]
                step = mechanism.sigma(member.device)
                for sign, label in ((1, "plus"), (-1, "minus")):
                    if mechanism.parameter == "delvto":
                        value = sign * step
                    elif mechanism.parameter == "area":
                        value = 1 + sign * step
                    else:
                        nominal = spice_number(member.device.params[mechanism.parameter])
                        value = nominal * (1 + sign * step) if mechanism.relative else nominal + sign * step
                    runs[f"{mechanism.name}_{group}_{label}"] = perturbed(netlist, top, member, mechanism.parameter, value)
                steps[(mechanism.name, group)] = (member, step)

        tasks = []
        for label, (net_text, top_text, alters) in runs.items():
            run_folder = folder / "runs" / label
            run_folder.mkdir(parents=True, exist_ok=True)
            (run_folder / "cells.spice").write_text(net_text)
            (run_folder / "top.spice").write_text(top_text)
            for bench, template in DECKS.items():
                deck = build_deck(template, header, run_folder / "cells.spice", run_folder / "top.spice", params[bench], alters)
                tasks.append((label, bench, run_folder / bench, deck))

        results = {label: {} for label in runs}
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [(label, pool.submit(run_one, path, bench, deck)) for label, bench, path, deck in tasks]
            failures = []
            for label, future in futures:
                try:
                    results[label].update(future.result())
                except (BudgetError, MeasureError, subprocess.TimeoutExpired) as error:
                    failures.append(f"{label}: {error}")
        if failures:
            raise BudgetError("; ".join(failures))

        figures = {
            "nominal_phase_error_deg": figure(results, "nominal", "phase_error_deg"),
            "nominal_gain_imbalance_db": figure(results, "nominal", "gain_imbalance_db"),
        }
        report.append(f"hl {hl:g}, lo {lo_dbm:g} dBm, flo {flo / 1e9:g} GHz, conversion at frf {flo * RF_OVER_LO / 1e9:g} GHz")
        report.append(f"{'mechanism':18} {'group':5} {'step':>10} {'count':>5} {'phase/inst':>11} {'gain/inst':>11}"
                      f" {'phase sigma':>11} {'gain sigma':>11}")
        sigma_phase = []
        sigma_gain = []
        for mechanism in found:
            effects = {"phase_error_deg": {}, "gain_imbalance_db": {}}
            counts = {}
            for group, items in mechanism.groups.items():
                counts[group] = len(items)
                for name in effects:
                    effects[name][group] = [per_instance(figure(results, f"{mechanism.name}_{group}_plus", name),
                                                         figure(results, f"{mechanism.name}_{group}_minus", name))]
            phase = mechanism_sigma(effects["phase_error_deg"], counts)
            gain = mechanism_sigma(effects["gain_imbalance_db"], counts)
            sigma_phase.append(phase)
            sigma_gain.append(gain)
            for group in sorted(mechanism.groups):
                member, step = steps[(mechanism.name, group)]
                figures[f"{mechanism.name}_{group}_phase_deg"] = effects["phase_error_deg"][group][0]
                figures[f"{mechanism.name}_{group}_gain_db"] = effects["gain_imbalance_db"][group][0]
                figures[f"{mechanism.name}_{group}_count"] = counts[group]
                shown = f"{100 * step:.3f} %" if mechanism.relative else (f"{1e3 * step:.3f} mV" if mechanism.parameter == "delvto" else f"{1e9 * step:.1f} nm")
                report.append(f"{mechanism.name:18} {group:5} {shown:>10} {counts[group]:5d}"
                              f" {effects['phase_error_deg'][group][0]:11.4f} {effects['gain_imbalance_db'][group][0]:11.5f}"
                              f" {'':>11} {'':>11}   {member.path}.{member.device.name} {mechanism.parameter}")
            report.append(f"{mechanism.name:18} {'all':5} {'':>10} {sum(counts.values()):5d} {'':>11} {'':>11} {phase:11.4f} {gain:11.5f}")
            figures[f"{mechanism.name}_phase_sigma_deg"] = phase
            figures[f"{mechanism.name}_gain_sigma_db"] = gain
        figures["total_phase_sigma_deg"] = total_sigma(sigma_phase)
        figures["total_gain_sigma_db"] = total_sigma(sigma_gain)
        report.append(f"total phase sigma {figures['total_phase_sigma_deg']:.4f} deg, gain sigma {figures['total_gain_sigma_db']:.5f} dB")
        report.append(f"nominal phase error {figures['nominal_phase_error_deg']:.4f} deg, gain imbalance {figures['nominal_gain_imbalance_db']:.5f} dB")
    except (BudgetError, MeasureError, OSError) as error:
        (folder / "budget.txt").write_text("\n".join(report) + f"\nfailed: {error}\n")
        print(f"budget: {error}", file=sys.stderr)
        return 1
    (folder / "budget.txt").write_text("\n".join(report) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
