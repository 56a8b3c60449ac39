"""Sensitivity of the gain range's change from -40 to 125 C to device offsets and to sizing knobs.

Each case patches copies of the block netlists under the run folder and runs the temperature
bench's own analysis on them, both temperatures in one deck. The schematics in spice/ are only read.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BLOCKS = ["bias", "ptat_source", "gain_dac", "exponential_converter", "input_stage", "gain_core", "output_buffer"]
BENCH = os.path.join(ROOT, "benches", "temperature.sp")
FIGURES = ["range_cold_db", "range_hot_db", "range_change_db"]
PNP = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
PNP_OFFSET = "pnp_is_sigma"
RANDOM_FACTOR = "mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)"


class SensitivityError(Exception):
    pass


# netlist patches

def split_lines(text):
    return text.splitlines()


def find_instance(lines, instance):
    matches = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == instance.lower()]
    if len(matches) != 1:
        raise SensitivityError(f"{instance}: found {len(matches)} times")
    return matches[0]


def device_model(fields):
    model = next((field for field in fields[1:] if field.lower().startswith("sky130_fd_pr__")), None)
    if model is None:
        raise SensitivityError(f"{fields[0]}: no kit model on the line")
    return model.lower()


def parameters(fields):
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    return values


def offset_gate(text, instance, volts):
    """Puts a DC source in series with one MOSFET's gate; the gate sits volts above its old net."""
    lines = split_lines(text)
    index = find_instance(lines, instance)
    fields = lines[index].split()
    model = device_model(fields)
    if len(fields) < 6 or fields[5].lower() != model or "fet" not in model:
        raise SensitivityError(f"{instance}: not a four-terminal MOSFET line")
    gate = fields[2]
    shifted = f"{gate}_{instance.lower()}"
    fields[2] = shifted
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"Voffset_{instance.lower()} {shifted} {gate} dc {volts:.6g}")
    return "\n".join(lines) + "\n"


def pnp_offset_model(kit_text):
    """The kit's W3p40L3p40 PNP, renamed, with its saturation current fixed at one sigma of mismatch."""
    match = re.search(rf"^\.subckt\s+{PNP}\b.*?^\.ends\s+{PNP}\b", kit_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SensitivityError(f"no subcircuit {PNP} in the kit's bipolar models")
    body = match.group(0)
    line = re.search(r"^\+\s*mm_is\s*=.*$", body, re.MULTILINE)
    if not line or RANDOM_FACTOR not in line.group(0):
        raise SensitivityError(f"{PNP}: saturation current mismatch not in the expected form")
    body = body.replace(line.group(0), line.group(0).replace(RANDOM_FACTOR, "1"))
    body = re.sub(rf"\b{PNP}\b", PNP_OFFSET, body)
    return body + "\n"


def offset_pnp(text, instance, model_text):
    lines = split_lines(text)
    index = find_instance(lines, instance)
    fields = lines[index].split()
    if device_model(fields) != PNP.lower():
        raise SensitivityError(f"{instance}: not a {PNP}")
    lines[index] = " ".join(PNP_OFFSET if field.lower() == PNP.lower() else field for field in fields)
    return "\n".join(lines) + "\n" + model_text


def scale_width(text, pattern, factor):
    """Scales the width of every single-finger MOSFET whose name matches, with its junctions."""
    lines = split_lines(text)
    count = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or not re.fullmatch(pattern, fields[0], re.IGNORECASE):
            continue
        values = parameters(fields)
        if values.get("nf", "1") != "1":
            raise SensitivityError(f"{fields[0]}: only single fingers are scaled")
        width = float(values["w"]) * factor
        new = {"w": width, "ad": 0.29 * width, "as": 0.29 * width, "pd": 2 * width + 0.58, "ps": 2 * width + 0.58}
        fields = [f"{field.split('=')[0]}={new[field.split('=')[0].lower()]:.6g}"
                  if "=" in field and field.split("=")[0].lower() in new else field for field in fields]
        lines[index] = " ".join(fields)
        count += 1
    if not count:
        raise SensitivityError(f"no device matches {pattern}")
    return "\n".join(lines) + "\n"


def set_count(text, prefix, count):
    """Repeats the unit instances prefix0, prefix1, ... to count units; all units must be alike."""
    lines = split_lines(text)
    members = [index for index, line in enumerate(lines)
               if line.split() and re.fullmatch(rf"{prefix}\d+", line.split()[0], re.IGNORECASE)]
    if not members:
        raise SensitivityError(f"no unit {prefix}0")
    bodies = {" ".join(lines[index].split("$")[0].split()[1:]) for index in members}
    if len(bodies) != 1:
        raise SensitivityError(f"units of {prefix} differ")
    body = bodies.pop()
    units = [f"{prefix}{number} {body}" for number in range(count)]
    kept = [line for index, line in enumerate(lines) if index not in members]
    first = members[0]
    return "\n".join(kept[:first] + units + kept[first:]) + "\n"


def resistor_chain(text, prefix, count, length):
    """Redraws a series chain of res_high_po units as count units of the given length."""
    lines = split_lines(text)
    members = [index for index, line in enumerate(lines)
               if line.split() and re.fullmatch(rf"{prefix}\d+", line.split()[0], re.IGNORECASE)]
    if not members:
        raise SensitivityError(f"no unit {prefix}0")
    chain = [lines[index].split("$")[0].split() for index in members]
    for before, after in zip(chain, chain[1:]):
        if before[2] != after[1]:
            raise SensitivityError(f"{prefix} is not one series chain")
    widths = {parameters(fields)["w"] for fields in chain}
    if len(widths) != 1 or any(device_model(fields) != "sky130_fd_pr__res_high_po" for fields in chain):
        raise SensitivityError(f"units of {prefix} differ")
    first, last, body = chain[0][1], chain[-1][2], chain[0][3]
    width = widths.pop()
    nets = [first] + [f"{prefix.lower()}_{number}" for number in range(1, count)] + [last]
    units = [f"{prefix}{number} {nets[number]} {nets[number + 1]} {body} sky130_fd_pr__res_high_po w={width} l={length:.6g}"
             for number in range(count)]
    kept = [line for index, line in enumerate(lines) if index not in members]
    return "\n".join(kept[:members[0]] + units + kept[members[0]:]) + "\n"


# kit matching figures

def matching_constants(text):
    """V_TH matching constants of the lvt devices in V um, from the kit's global model parameters."""
    constants = {}
    for model in ("nfet_01v8_lvt", "pfet_01v8_lvt"):
        match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{model}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise SensitivityError(f"no matching constant for {model} in the kit")
        try:
            constants[model] = float(match.group(1))
        except ValueError:
            raise SensitivityError(f"unreadable matching constant for {model}: {match.group(1)}")
    match = re.search(r"sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise SensitivityError("no PNP saturation current matching figure in the kit")
    constants["pnp_is"] = float(match.group(1))
    return constants


def pnp_scale(kit_bjt_text):
    match = re.search(rf"^\.subckt\s+{PNP}\b.*?mm_is\s*=\s*\{{([0-9.]+)\*sw_mm_", kit_bjt_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SensitivityError(f"{PNP}: no scale on its saturation current mismatch")
    return float(match.group(1))


def vth_sigma(constant, width, length):
    """One sigma of V_TH in V, for W and L in um, as the kit's delvto term with mult = 1."""
    if width <= 0 or length <= 0:
        raise SensitivityError("device size must be positive")
    return constant / math.sqrt(width * length)


# cases

# group, instance, block, devices of the group that play this part
MISMATCH = [
    ("PTAT loop OTA pair", "XMin_r", "ptat_source", 2),
    ("PTAT loop OTA load", "XMload", "ptat_source", 2),
    ("PTAT source unit", "XMsource_e1_0", "ptat_source", 20),
    ("PTAT loop Q1", "XQ1", "ptat_source", 1),
    ("PTAT copy to the core, unit", "XMip_core_0", "ptat_source", 20),
    ("DAC top bit unit", "XMunit5_0", "gain_dac", 63),
    ("converter reference unit", "XMref0", "exponential_converter", 2),
    ("converter OTA pair finger", "XMin_out0", "exponential_converter", 16),
    ("converter OTA load finger", "XMload0", "exponential_converter", 16),
    ("converter Q_ref unit", "XQref0", "exponential_converter", 8),
    ("converter Q_out unit", "XQout0", "exponential_converter", 8),
    ("forcing unit", "XMforce0", "exponential_converter", 4),
    ("itail copy", "XMitail0", "exponential_converter", 12),
    ("core tail mirror finger", "XMtail0", "gain_core", 64),
    ("core pair finger", "XMinp0", "gain_core", 24),
    ("cancel pair finger", "XMcancel_p0", "gain_core", 4),
    ("cancel tail finger", "XMcancel_tail0", "gain_core", 8),
    ("pedestal PTAT finger", "XMpedestal0", "gain_core", 3),
    ("pedestal constant finger", "XMpedestal_constant0", "gain_core", 3),
    ("bleed unit", "XMbleed_p0", "gain_core", 96),
    ("pedestal bleed unit", "XMbleed_pedestal_p0", "gain_core", 12),
    ("trim finger", "XMtrim_p0", "gain_core", 8),
]

# knob, setting, patches as (block, function, arguments)
KNOBS = [
    ("core pair W at fixed current", "1.5 um a finger (0.5x)", [("gain_core", scale_width, (r"XMin[pn]\d+", 0.5))]),
    ("core pair W at fixed current", "6 um a finger (2x)", [("gain_core", scale_width, (r"XMin[pn]\d+", 2.0))]),
    ("cancel pair tail", "4 fingers (0.5x)", [("gain_core", set_count, ("XMcancel_tail", 4))]),
    ("cancel pair tail", "12 fingers (1.5x)", [("gain_core", set_count, ("XMcancel_tail", 12))]),
    ("cancel pair tail", "16 fingers (2x)", [("gain_core", set_count, ("XMcancel_tail", 16))]),
    ("pedestal mix, PTAT + constant fingers", "6 + 0",
     [("gain_core", set_count, ("XMpedestal", 6)), ("gain_core", set_count, ("XMpedestal_constant", 0))]),
    ("pedestal mix, PTAT + constant fingers", "4 + 2",
     [("gain_core", set_count, ("XMpedestal", 4)), ("gain_core", set_count, ("XMpedestal_constant", 2))]),
    ("pedestal mix, PTAT + constant fingers", "2 + 4",
     [("gain_core", set_count, ("XMpedestal", 2)), ("gain_core", set_count, ("XMpedestal_constant", 4))]),
    ("pedestal mix, PTAT + constant fingers", "0 + 6",
     [("gain_core", set_count, ("XMpedestal", 0)), ("gain_core", set_count, ("XMpedestal_constant", 6))]),
    ("R_dac contacts, same body", "1 unit of l = 9.48 um", [("exponential_converter", resistor_chain, ("XRdac", 1, 9.48))]),
    ("R_dac contacts, same body", "6 units of l = 1.58 um", [("exponential_converter", resistor_chain, ("XRdac", 6, 1.58))]),
    ("R_ptat contacts, same body", "5 units of l = 9.48 um", [("ptat_source", resistor_chain, ("XRptat", 5, 9.48))]),
    ("R_ptat contacts, same body", "30 units of l = 1.58 um", [("ptat_source", resistor_chain, ("XRptat", 30, 1.58))]),
]


def read(path):
    if not os.path.isfile(path):
        raise SensitivityError(f"{path}: missing")
    with open(path) as handle:
        return handle.read()


def device_size(text, instance):
    lines = split_lines(text)
    fields = lines[find_instance(lines, instance)].split("$")[0].split()
    values = parameters(fields)
    return device_model(fields), float(values["w"]), float(values["l"])


def mismatch_cases(sources, constants, scale, model_text):
    """Each device offset as (name, row, patches); the row carries the device's size and sigma."""
    cases = []
    for group, instance, block, devices in MISMATCH:
        lines = split_lines(sources[block])
        model = device_model(lines[find_instance(lines, instance)].split())
        if model == PNP.lower():
            sigma = scale * constants["pnp_is"]
            row = {"group": group, "instance": instance, "block": block, "size": "3.4 x 3.4",
                   "sigma": f"{100 * sigma:.3f} % of I_S", "devices": devices}
            patches = [(block, offset_pnp, (instance, model_text))]
        else:
            kind = model.replace("sky130_fd_pr__", "")
            if kind not in constants:
                raise SensitivityError(f"{instance}: no matching constant for {kind}")
            _, width, length = device_size(sources[block], instance)
            sigma = vth_sigma(constants[kind], width, length)
            # a stronger device by one sigma: gate raised for an nfet, lowered for a pfet
            volts = sigma if kind.startswith("nfet") else -sigma
            row = {"group": group, "instance": instance, "block": block, "size": f"{width:g} x {length:g}",
                   "sigma": f"{1000 * sigma:.3f} mV", "devices": devices}
            patches = [(block, offset_gate, (instance, volts))]
        cases.append((f"mismatch_{instance.lower()}", row, patches))
    return cases


def knob_cases():
    return [(f"knob_{number}", {"knob": knob, "setting": setting}, patches)
            for number, (knob, setting, patches) in enumerate(KNOBS)]


# runs

def bench_body(text):
    """The temperature bench without its title, with its own includes pointed at the project."""
    lines = text.splitlines()
    if not lines or "range_change_db" not in text:
        raise SensitivityError("the temperature bench does not print range_change_db")
    return "\n".join(line.replace("$ROOT", ROOT) for line in lines[1:]) + "\n"


def deck(title, header, blocks, body):
    lines = [title, f".include {header}"] + [f".include {blocks[block]}" for block in BLOCKS]
    return "\n".join(lines) + "\n" + body


def parse(output):
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SensitivityError(f"not a number: {line.strip()}")
            if not math.isfinite(value):
                raise SensitivityError(f"not finite: {line.strip()}")
            values[match.group(1)] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SensitivityError(f"ngspice printed no {missing[0]}")
    if abs(values["range_hot_db"] - values["range_cold_db"] - values["range_change_db"]) > 1e-3:
        raise SensitivityError("range_change_db does not equal range_hot_db - range_cold_db")
    return values


FAILURES = re.compile(r"^\s*(Error|doAnalyses:|.*simulation\(s\) aborted|.*Timestep too small|.*singular matrix)",
                      re.MULTILINE | re.IGNORECASE)


def analyses(body):
    count = len(re.findall(r"^\s*ac\s", body, re.MULTILINE | re.IGNORECASE))
    if not count:
        raise SensitivityError("the temperature bench holds no ac analysis")
    return count


def check(returncode, output, expected):
    if returncode != 0:
        raise SensitivityError(f"ngspice exited with {returncode}")
    found = FAILURES.search(output)
    if found:
        raise SensitivityError(f"ngspice reported: {found.group(0).strip()}")
    finished = len(re.findall(r"^No\. of Data Rows : 1$", output, re.MULTILINE))
    if finished != expected:
        raise SensitivityError(f"{finished} of {expected} ac analyses finished")
    return parse(output)


def run_case(folder, header, sources, body, name, patches):
    os.makedirs(folder, exist_ok=True)
    texts = dict(sources)
    for block, function, arguments in patches:
        texts[block] = function(texts[block], *arguments)
    blocks = {}
    for block in BLOCKS:
        if texts[block] is sources[block]:
            blocks[block] = os.path.join(ROOT, "spice", f"{block}.spice")
        else:
            blocks[block] = os.path.join(folder, f"{block}.spice")
            with open(blocks[block], "w") as handle:
                handle.write(texts[block])
    with open(os.path.join(folder, "temperature.sp"), "w") as handle:
        handle.write(deck(f"drift sensitivity, {name}", header, blocks, body))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "temperature.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "temperature.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    try:
        return check(result.returncode, result.stdout + result.stderr, analyses(body))
    except SensitivityError as error:
        raise SensitivityError(f"{name}: {error}, see {folder}/temperature.log")


# table

def sort_by_size(rows, key):
    return sorted(rows, key=lambda row: (-abs(row[key]), row["instance"]))


def difference(values, nominal):
    return {name: values[name] - nominal[name] for name in FIGURES}


def mismatch_table(corner, rows):
    lines = [f"One sigma of mismatch at {corner}, sorted by the change in range drift",
             "",
             "| group | device | block | W x L (um) | one sigma | devices like it | change in drift (dB) "
             "| change in range at -40 C (dB) | change in range at 125 C (dB) | sqrt(n) x change in drift (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in sort_by_size(rows, "change"):
        lines.append(f"| {row['group']} | {row['instance']} | {row['block']} | {row['size']} | {row['sigma']} "
                     f"| {row['devices']} | {row['change']:+.4f} | {row['cold']:+.4f} | {row['hot']:+.4f} "
                     f"| {math.sqrt(row['devices']) * abs(row['change']):.4f} |")
    return lines


def knob_table(corners, nominal, rows):
    head = "| knob | setting | " + " | ".join(
        f"{corner} drift (dB) | {corner} range at -40 C | {corner} range at 125 C" for corner in corners)
    head += " | spread, " + " - ".join(corners) + " (dB) | mean (dB) |"
    lines = ["Range drift against the sizing knobs, each at both corners", "", head,
             "|" + "---|" * (2 + 3 * len(corners) + 2)]
    for row in [{"knob": "as drawn", "setting": "", "values": nominal}] + rows:
        cells = []
        for corner in corners:
            values = row["values"][corner]
            cells += [f"{values['range_change_db']:+.4f}", f"{values['range_cold_db']:.3f}", f"{values['range_hot_db']:.3f}"]
        changes = [row["values"][corner]["range_change_db"] for corner in corners]
        spread = changes[0] - changes[-1]
        mean = sum(changes) / len(changes)
        lines.append(f"| {row['knob']} | {row['setting']} | " + " | ".join(cells) + f" | {spread:+.4f} | {mean:+.4f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("corners", nargs="+", help="CORNER=HEADER, the corner's model header")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        headers = {}
        for item in args.corners:
            corner, separator, header = item.partition("=")
            if not separator or not os.path.isfile(header):
                raise SensitivityError(f"{item}: expected CORNER=HEADER with an existing header")
            headers[corner] = os.path.abspath(header)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SensitivityError("PDK_ROOT is not set")
        models = os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "continuous")
        constants = matching_constants(read(os.path.join(models, "models_global.spice")))
        bjt = read(os.path.join(models, "models_bjt.spice"))
        scale = pnp_scale(bjt)
        model_text = pnp_offset_model(bjt)
        sources = {block: read(os.path.join(ROOT, "spice", f"{block}.spice")) for block in BLOCKS}
        body = bench_body(read(BENCH))
        cases = [("nominal", {}, [])] + mismatch_cases(sources, constants, scale, model_text) + knob_cases()
        jobs = [(corner, name, patches) for corner in headers for name, _, patches in cases]
        folder = os.path.abspath(args.folder)
        pool = ThreadPoolExecutor(max_workers=max(1, args.jobs))
        try:
            futures = {(corner, name): pool.submit(run_case, os.path.join(folder, corner, name), headers[corner],
                                                   sources, body, name, patches)
                       for corner, name, patches in jobs}
            results = {key: future.result() for key, future in futures.items()}
        finally:
            # a failed case stops the runs not yet started
            pool.shutdown(wait=True, cancel_futures=True)
    except SensitivityError as error:
        print(f"drift_sensitivity: {error}", file=sys.stderr)
        return 1

    corners = list(headers)
    nominal = {corner: results[(corner, "nominal")] for corner in corners}
    out = ["Schematic of every block, on the temperature bench's ac analysis at 10 MHz, codes 0 and 63, "
           "-40 and 125 C in one deck. Drift is range_change_db, the range at 125 C less the range at -40 C.",
           "",
           f"One sigma of V_TH is A_VT / sqrt(W L), W the whole width of the instance, as the kit's delvto term with mult = 1: "
           f"A_VT = {1000 * constants['nfet_01v8_lvt']:.3f} mV um (nfet_01v8_lvt) and "
           f"{1000 * constants['pfet_01v8_lvt']:.3f} mV um (pfet_01v8_lvt). Each case makes one instance stronger by one sigma "
           "(a DC source in series with its gate, up for an nfet and down for a pfet).",
           f"The PNP case sets one W3p40L3p40 unit's saturation current mismatch term to one sigma, "
           f"{scale:g} x {constants['pnp_is']:g} = {100 * scale * constants['pnp_is']:.3f} %, in a copy of the kit's cell, "
           "which moves its XTI by the same fraction as the kit does. Its beta mismatch is not applied.",
           "The last column, sqrt(n) times the change, estimates the part's share of the drift's sigma, n being the devices "
           "that play the same part with the same sensitivity (Q1 alone, since each Q2 unit carries an eighth of its effect).",
           ""]
    for corner in corners:
        nominal_values = nominal[corner]
        out.append(f"Nominal at {corner}: drift {nominal_values['range_change_db']:+.4f} dB, range "
                   f"{nominal_values['range_cold_db']:.3f} dB at -40 C and {nominal_values['range_hot_db']:.3f} dB at 125 C.")
    out.append("")
    for corner in corners:
        rows = []
        for name, row, _ in cases:
            if not name.startswith("mismatch_"):
                continue
            change = difference(results[(corner, name)], nominal[corner])
            rows.append(dict(row, change=change["range_change_db"], cold=change["range_cold_db"], hot=change["range_hot_db"]))
        out += mismatch_table(corner, rows) + [""]
    knob_rows = [dict(row, values={corner: results[(corner, name)] for corner in corners})
                 for name, row, _ in cases if name.startswith("knob_")]
    out += knob_table(corners, nominal, knob_rows)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
