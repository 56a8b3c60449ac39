"""Branch currents of the gain core at codes 0 and 63, summed over the fingers of each branch.

Fingers are found by the nets they join, not by name, so the same deck reads the schematic and
an extracted netlist, whose devices are renumbered. The core's inner nets must carry their
schematic names (labels in the layout).
"""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
OTHER_BLOCKS = ["bias", "ptat_source", "gain_dac", "exponential_converter", "input_stage", "output_buffer"]
CODES = [0, 63]

# branch: (drain, gates, source or None for any)
BRANCHES = {
    "tail": ("tail", ["itail"], "vss"),
    "pedestal": ("tail", ["ip_core", "i_core"], "vss"),
    "pair_p": ("outp", ["inn"], "tail"),
    "pair_n": ("outn", ["inp"], "tail"),
    "cancel_p": ("outp", ["cancel_tap_n"], "cancel_source"),
    "cancel_n": ("outn", ["cancel_tap_p"], "cancel_source"),
    "bleed_p": ("outp", ["vgc"], "vdd"),
    "bleed_n": ("outn", ["vgc"], "vdd"),
    "pedestal_bleed_p": ("outp", ["pedestal_gate"], "vdd"),
    "pedestal_bleed_n": ("outn", ["pedestal_gate"], "vdd"),
    "trim_p": ("outp", ["trim_gate"], "vdd"),
    "trim_n": ("outn", ["trim_gate"], "vdd"),
}


class CurrentsError(Exception):
    pass


def read_subckt(path, name):
    """Devices of one subcircuit as (instance, drain, gate, source, model), continuation lines joined."""
    if not os.path.isfile(path):
        raise CurrentsError(f"{path}: missing")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append(line.strip())
    devices, inside, found = [], False, False
    for line in lines:
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside = found = True
            continue
        if fields[0] == ".ends" and inside:
            inside = False
            continue
        if not inside or fields[0][0] not in "xm":
            continue
        model = next((field for field in fields[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", field)), None)
        if model is None:
            continue
        position = fields.index(model)
        if position != 5:
            raise CurrentsError(f"{path}: {fields[0]} has {position - 1} nets, expected 4")
        devices.append((fields[0], fields[1], fields[2], fields[3], model))
    if not found:
        raise CurrentsError(f"{path}: no subcircuit {name}")
    if not devices:
        raise CurrentsError(f"{path}: no transistors in {name}")
    return devices


def group(devices):
    """Instances of each branch; every branch must have at least one finger."""
    groups = {}
    for branch, (drain, gates, source) in BRANCHES.items():
        members = []
        for instance, d, g, s, model in devices:
            # a finger may be drawn with drain and source exchanged
            if g in gates and {d, s} == {drain, source}:
                members.append((instance, model))
        if not members:
            raise CurrentsError(f"no finger found for {branch} (drain {drain}, gate {'/'.join(gates)})")
        groups[branch] = members
    return groups


def probe(instance, model):
    inner = "m" + model if instance.startswith("x") else ""
    path = f"m.xdut.xcore.{instance}" if not inner else f"m.xdut.xcore.{instance}.{inner}"
    return f"abs(@{path}[id])"


def deck(header, netlist, groups):
    lines = ["gain core branch currents", f".include {header}"]
    for block in OTHER_BLOCKS:
        lines.append(f".include {ROOT}/spice/{block}.spice")
    lines += [
        f".include {netlist}",
        f".include {ROOT}/spice/scalvo.spice",
        f".include {ROOT}/benches/fixture.spice",
        f".include {ROOT}/benches/code.spice",
        f".include {ROOT}/benches/source_ac.spice",
        "Vdd vdd 0 {vdd}",
        "",
        ".control",
        "set num_threads=1",
    ]
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", "op"]
        for branch, members in groups.items():
            lines.append(f"let {branch} = 0")
            for instance, model in members:
                lines.append(f"let {branch} = {branch} + {probe(instance, model)}")
            lines.append(f"let {branch}_ua = 1e6*{branch}")
            lines.append(f'echo "code{code} {branch} = $&{branch}_ua"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output):
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"code(\d+) (\w+) = (\S+)", line.strip())
        if match:
            try:
                value = float(match.group(3))
            except ValueError:
                raise CurrentsError(f"not a number: {line.strip()}")
            if not math.isfinite(value):
                raise CurrentsError(f"not finite: {line.strip()}")
            values[(int(match.group(1)), match.group(2))] = value
    missing = [(code, branch) for code in CODES for branch in BRANCHES if (code, branch) not in values]
    if missing:
        raise CurrentsError(f"ngspice printed no value for {missing[0][1]} at code {missing[0][0]}")
    return values


def figures(values):
    """Per code: each branch in uA, and the trim's share of each side's source current in %."""
    rows = {}
    for code in CODES:
        row = {branch: values[(code, branch)] for branch in BRANCHES}
        for side in "pn":
            supplied = row[f"bleed_{side}"] + row[f"pedestal_bleed_{side}"] + row[f"trim_{side}"]
            if supplied <= 0:
                raise CurrentsError(f"no source current on side {side} at code {code}")
            row[f"trim_share_{side}_pct"] = 100 * row[f"trim_{side}"] / supplied
        rows[code] = row
    return rows


def run(header, netlist, folder):
    os.makedirs(folder, exist_ok=True)
    groups = group(read_subckt(netlist, "gain_core"))
    path = os.path.join(folder, "core_currents.sp")
    with open(path, "w") as handle:
        handle.write(deck(os.path.abspath(header), os.path.abspath(netlist), groups))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "core_currents.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "core_currents.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise CurrentsError(f"ngspice failed, see {folder}/core_currents.log")
    return figures(parse(result.stdout))


COLUMNS = ["tail", "pedestal", "pair_p", "cancel_p", "bleed_p", "bleed_n", "pedestal_bleed_p", "trim_p", "trim_n",
           "trim_share_p_pct", "trim_share_n_pct"]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("label")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        rows = run(args.header, args.netlist, args.folder)
    except CurrentsError as error:
        print(f"core_currents: {error}", file=sys.stderr)
        return 1
    for code, row in rows.items():
        print(f"| {args.label} | {code} | " + " | ".join(f"{row[column]:.2f}" for column in COLUMNS) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
