import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import LINEARITY_CODES, TONE_HZ, MeasureError, fundamental, linearity, one_db_point, read_real  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)
BITS = 6
SWEEP_STEPS = 4
COMPRESSION_EMF = (0.0, 0.01, 0.02, 0.04, 0.06, 0.08, 0.1, 0.12)
CORE_ORDER = 3
REFERENCE_EMF = 0.004
BRACKET = (0.92, 1.06, 1.2)
REFINE = (0.95, 1.05)
TRANSIENT_NS = 300
STEP_NS = 2
WINDOW_PERIODS = 2


# the characterised points: the corner itself first, then the other two temperatures and supplies

def points(temp, vdd):
    others_t = [t for t in TEMPERATURES if abs(t - temp) > 1e-6]
    others_v = [v for v in SUPPLIES if abs(v - vdd) > 1e-6]
    if len(others_t) != 2 or len(others_v) != 2:
        raise MeasureError(f"corner at {temp} C and {vdd} V is not on the grid {TEMPERATURES} x {SUPPLIES}")
    return [(temp, vdd)] + [(t, vdd) for t in others_t] + [(temp, v) for v in others_v]


# top cell with the dac and tail lines opened by 0 v probes, and a current that stands in for the dac

def probed_top(text):
    out = []
    found = {"xconv": False, "xcore": False}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == "xconv":
            if fields[6:8] != ["dac_out", "dac_dump"]:
                raise MeasureError("xconv: dac_out and dac_dump are not its 7th and 8th nodes")
            fields[6:8] = ["conv_dac_out", "conv_dac_dump"]
            line = " ".join(fields)
            found["xconv"] = True
        if fields and fields[0] == "xcore":
            if fields[6] != "itail":
                raise MeasureError("xcore: itail is not its 7th node")
            fields[6] = "core_itail"
            line = " ".join(fields)
            found["xcore"] = True
        if fields and fields[0].lower() == ".ends":
            out += [
                "Vprobe_dac_out dac_out conv_dac_out 0",
                "Vprobe_dac_dump dac_dump conv_dac_dump 0",
                "Vprobe_itail itail core_itail 0",
                "Iinject conv_dac_dump conv_dac_out dc 0",
            ]
        out.append(line)
    missing = [name for name, seen in found.items() if not seen]
    if missing:
        raise MeasureError(f"top cell: no {' or '.join(missing)} instance")
    return "\n".join(out) + "\n"


# characterisation deck at one temperature and supply

def code_lines(code):
    return [f"alter vcode dc={code}"]


def deck_head(title, header, netlist, top, overrides=()):
    """The chain as the linearity bench drives it, with the corner's header and cells."""
    return [
        title,
        f".include {header}",
        *overrides,
        f".include {netlist}",
        f".include {top}",
        f".include {ROOT}/benches/fixture.spice",
        f".include {ROOT}/benches/code.spice",
        f".include {ROOT}/benches/source_ac.spice",
        "Vdd vdd 0 {vdd}",
        "",
        ".control",
        "set num_threads=1",
    ]


DAC_CODES = [0] + [1 << k for k in range(BITS)] + [63]


def characterise_deck(header, netlist, top, temp, vdd, with_corner_figures, with_chain=False):
    lines = deck_head("scalvo model characterisation", header, netlist, top,
                      [f".temp {temp}", f".param vdd={vdd}"])
    if with_chain:
        # the chain's gains at the linearity codes, as the linearity bench drives it (the 0 v probes and
        # the injection source at 0 a change no current); their ac analyses' operating points give the
        # dac currents, which the other decks solve at operating points of their own
        if not set(DAC_CODES) <= set(LINEARITY_CODES):
            raise MeasureError("the linearity codes do not hold every code of the dac currents")
        lines += [
            "",
            "* chain gain at the linearity codes, and the dac bit currents from their operating points",
            "option keepopinfo",
        ]
        for code in LINEARITY_CODES:
            lines += code_lines(code) + [
                "ac lin 1 10e6 10e6",
                "let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))",
                f'echo "model chain {code} $&gain"',
            ]
            if code in DAC_CODES:
                # the operating point's plot is the one before the ac analysis's
                lines += [
                    "setplot previous",
                    "let idac = i(v.xdut.vprobe_dac_out)",
                    f'echo "model dac {code} $&idac"',
                ]
                if code == 63:
                    lines += [
                        "let supply = v(vdd)",
                        'echo "model supply $&supply"',
                        "set full = \"$&idac\"",
                    ]
                lines += ["setplot next"]
    else:
        lines += [
            "",
            "* dac bit currents into the converter",
        ]
        for code in DAC_CODES:
            lines += code_lines(code) + [
                "op",
                "let idac = i(v.xdut.vprobe_dac_out)",
                f'echo "model dac {code} $&idac"',
            ]
        lines += [
            "let supply = v(vdd)",
            'echo "model supply $&supply"',
            "set full = \"$&idac\"",
        ]
    lines += [
        "",
        "* converter and core against the injected dac current, at code 0",
        "* each ac analysis keeps its operating point, which gives the tail current",
        "option keepopinfo",
    ] + code_lines(0)
    for step in range(SWEEP_STEPS + 1):
        lines += [
            f"let inject = $full*{step}/{SWEEP_STEPS}",
            "set inject = \"$&inject\"",
            "alter @i.xdut.iinject[dc] = $inject",
            "ac lin 1 10e6 10e6",
            "setplot previous",
            "let itail = i(v.xdut.vprobe_itail)",
            "set itail = \"$&itail\"",
            "setplot next",
            "let emf = v(src_p) - v(src_n)",
            "let gin = db(v(xdut.in_outp, xdut.in_outn)/emf)",
            "let gcore = db(v(xdut.core_outp, xdut.core_outn)/v(xdut.in_outp, xdut.in_outn))",
            "let gbuf = db(v(outp, outn)/v(xdut.core_outp, xdut.core_outn))",
            "let gain = db(v(outp, outn)/emf)",
            f'echo "model sweep {step} $inject $itail $&gin $&gcore $&gbuf $&gain"',
        ]
    if not with_corner_figures:
        return "\n".join(lines + [".endc", ".end", ""])
    lines += [
        "",
        "* pole and core limit at the top of the sweep",
        "ac dec 20 1e7 3e9",
        "let gain = db(v(outp, outn)/(v(src_p) - v(src_n)))",
        "meas ac flat find gain at=1e7",
        "let edge = flat - 3",
        "meas ac bw_hz when gain=edge fall=1",
        'echo "model pole $&bw_hz"',
    ]
    for emf in COMPRESSION_EMF:
        lines += [
            f"alter vsrc_p dc={emf / 2}",
            f"alter vsrc_n dc={-emf / 2}",
            "op",
            "let core = v(xdut.core_outp) - v(xdut.core_outn)",
            f'echo "model dc {emf} $&core"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# output of the characterisation deck

def parse_characterisation(text, with_corner_figures, temp, vdd):
    """The deck's figures, after a check that it ran at the temperature and supply it was given."""
    dac, sweep, dc, pole, supply = {}, [], [], None, None
    temperatures = set()
    for line in text.splitlines():
        if line.startswith("Doing analysis at TEMP = "):
            temperatures.add(round(float(line.split("=")[1].split()[0]), 6))
        fields = line.split()
        if not fields or fields[0] != "model":
            continue
        try:
            values = [float(field) for field in fields[2:]]
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"not finite: {line.strip()}")
        kind = fields[1]
        if kind == "dac" and len(values) == 2:
            dac[int(values[0])] = values[1]
        elif kind == "sweep" and len(values) == 7:
            sweep.append(values[1:])
        elif kind == "pole" and len(values) == 1:
            pole = values[0]
        elif kind == "dc" and len(values) == 2:
            dc.append(values)
        elif kind == "supply" and len(values) == 1:
            supply = values[0]
        elif kind == "chain" and len(values) == 2:
            continue  # the chain's gains, which parse_chain reads
        else:
            raise MeasureError(f"unexpected line: {line.strip()}")
    if temperatures != {round(temp, 6)}:
        raise MeasureError(f"deck for {temp} C ran at {sorted(temperatures) or 'no stated temperature'}")
    if supply is None or abs(supply - vdd) > 1e-6:
        raise MeasureError(f"deck for {vdd} V ran at {supply} V")
    if sorted(dac) != sorted(DAC_CODES):
        raise MeasureError(f"dac currents at codes {sorted(dac)}, expected {DAC_CODES}")
    if len(sweep) != SWEEP_STEPS + 1:
        raise MeasureError(f"{len(sweep)} sweep points, expected {SWEEP_STEPS + 1}")
    if with_corner_figures and (pole is None or len(dc) != len(COMPRESSION_EMF)):
        raise MeasureError("pole or dc transfer missing")
    return {"dac": dac, "sweep": sweep, "pole": pole, "dc": dc}


# least squares and fits

def polyfit(x, y, order):
    """Coefficients from the constant term up, by the normal equations on a centred and scaled x."""
    if len(x) != len(y) or len(x) <= order:
        raise MeasureError(f"a fit of order {order} needs more than {order} points")
    centre = sum(x) / len(x)
    scale = max(abs(value - centre) for value in x) or 1.0
    u = [(value - centre) / scale for value in x]
    size = order + 1
    matrix = [[sum(v ** (i + j) for v in u) for j in range(size)] for i in range(size)]
    vector = [sum(w * v ** i for v, w in zip(u, y)) for i in range(size)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        if abs(matrix[pivot][col]) < 1e-12:
            raise MeasureError("fit is singular")
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        for row in range(col + 1, size):
            factor = matrix[row][col] / matrix[col][col]
            for k in range(col, size):
                matrix[row][k] -= factor * matrix[col][k]
            vector[row] -= factor * vector[col]
    scaled = [0.0] * size
    for row in reversed(range(size)):
        scaled[row] = (vector[row] - sum(matrix[row][k] * scaled[k] for k in range(row + 1, size))) / matrix[row][row]
    # back to powers of x: sum c_k ((x - centre)/scale)^k
    coefficients = [0.0] * size
    for k, c in enumerate(scaled):
        for j in range(k + 1):
            coefficients[j] += c * math.comb(k, j) * (-centre) ** (k - j) / scale ** k
    return coefficients


def polyval(coefficients, x):
    total = 0.0
    for c in reversed(coefficients):
        total = total * x + c
    return total


def tanh_limit(emf, core):
    """Limit L of core = L tanh(a emf / L), with a from the smallest non-zero step."""
    pairs = sorted((e, c - core[emf.index(0.0)]) for e, c in zip(emf, core) if e != 0.0)
    if len(pairs) < 3:
        raise MeasureError("dc transfer needs three or more non-zero points")
    slope = pairs[0][1] / pairs[0][0]
    if slope <= 0:
        raise MeasureError("dc transfer does not rise")
    best, best_error = None, None
    top = max(c for _, c in pairs)
    limit = top
    while limit < 4 * top:
        error = sum((c - limit * math.tanh(slope * e / limit)) ** 2 for e, c in pairs)
        if best_error is None or error < best_error:
            best, best_error = limit, error
        limit *= 1.002
    return best


def point_parameters(data, temp, vdd, with_corner_figures):
    dac = data["dac"]
    lsb = dac[63] / 63
    if lsb <= 0:
        raise MeasureError("no dac current at code 63")
    sweep = data["sweep"]
    units = [row[0] / lsb for row in sweep]
    tails = [row[1] for row in sweep]
    if min(tails) <= 0:
        raise MeasureError("tail current not positive")
    exponent = polyfit(units, [math.log(t) for t in tails], 2)
    tail0 = math.exp(exponent[0])
    core = polyfit([math.log(t / tail0) for t in tails], [row[3] for row in sweep], CORE_ORDER)
    parameters = {
        "temp_c": temp,
        "vdd_v": vdd,
        "lsb_a": lsb,
        **{f"bit{k}_a": dac[1 << k] - dac[0] for k in range(BITS)},
        "tail0_a": tail0,
        "exponent1": exponent[1],
        "exponent2": exponent[2],
        **{f"core{k}_db": c for k, c in enumerate(core)},
        "input_db": sum(row[2] for row in sweep) / len(sweep),
        "buffer_db": sum(row[4] for row in sweep) / len(sweep),
    }
    if with_corner_figures:
        dc = data["dc"]
        emf = [row[0] for row in dc]
        if 0.0 not in emf:
            raise MeasureError("dc transfer has no zero point")
        core_limit = tanh_limit(emf, [row[1] for row in dc])
        parameters["pole_hz"] = data["pole"]
        parameters["limit_v"] = core_limit * 10 ** (parameters["buffer_db"] / 20)
    return parameters


def parameter_text(corner, all_parameters):
    lines = [f"# scalvo model parameters from block simulations at {corner}, written by benches/model.py"]
    for index, parameters in enumerate(all_parameters):
        lines += [f"{index} {name} {value:.9g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


# the chain's gains at the sixteen linearity codes, from the corner's characterisation deck

def parse_chain(text):
    gains = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[:2] != ["model", "chain"]:
            continue
        try:
            code, gain = int(fields[2]), float(fields[3])
        except ValueError:
            raise MeasureError(f"not a number: {line.strip()}")
        if not math.isfinite(gain):
            raise MeasureError(f"not finite: {line.strip()}")
        gains[code] = gain
    if sorted(gains) != sorted(LINEARITY_CODES):
        raise MeasureError(f"chain gains at codes {sorted(gains)}, expected {LINEARITY_CODES}")
    return gains


def parse_model_gains(text):
    gains = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            code, gain = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasureError(f"model gains, line {number}: garbled: {line.strip()}")
        if len(fields) != 2 or not math.isfinite(gain) or code in gains:
            raise MeasureError(f"model gains, line {number}: garbled: {line.strip()}")
        gains[code] = gain
    if sorted(gains) != list(range(64)):
        raise MeasureError(f"model gains for {len(gains)} codes, expected 64")
    return gains


# transistor compression at code 63, a few amplitudes around the model's 1 db point

def compression_deck(header, netlist, amplitudes, first):
    """The compression bench's drive and load, with its files numbered from first."""
    lines = [
        "scalvo 1 db compression at code 63, for the model",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/spice/scalvo.spice",
        f".include {ROOT}/benches/fixture.spice",
        f".include {ROOT}/benches/code.spice",
        "Vdd vdd 0 {vdd}",
        "",
        f".param amp={amplitudes[0]:.6g}",
        "Vcm cm 0 0.9",
        "Vsrc_p src_p cm dc 0 sin(0 {amp/2} 10e6)",
        "Vsrc_n src_n cm dc 0 sin(0 {-amp/2} 10e6)",
        "Rsrc_p src_p inp 500",
        "Rsrc_n src_n inn 500",
        "",
        ".control",
        "set num_threads=1",
        "save src_p src_n outp outn",
    ]
    for index, amplitude in enumerate(amplitudes, first):
        lines += [
            f"alter @vsrc_p[sin] = [ 0 {amplitude / 2:.6g} 10e6 ]",
            f"alter @vsrc_n[sin] = [ 0 {-amplitude / 2:.6g} 10e6 ]",
            f"tran {STEP_NS:g}n {TRANSIENT_NS}n 0 {STEP_NS:g}n",
            "linearize src_p src_n outp outn",
            "let emf = v(src_p) - v(src_n)",
            "let out = v(outp) - v(outn)",
            f"wrdata transistor_compression_{index} emf out",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tone_amplitudes(path):
    """Source and output fundamentals over the last whole periods of one transient."""
    time, emf, out = read_real(path, 2)
    stop = TRANSIENT_NS * 1e-9
    start = stop - WINDOW_PERIODS / TONE_HZ
    return fundamental(time, emf, TONE_HZ, start, stop), fundamental(time, out, TONE_HZ, start, stop)


def next_amplitudes(inputs, outputs):
    """None when two driven amplitudes above the reference straddle the 1 dB point, else where to look.

    The drop is taken to grow with the square of the drive, which holds well below a tanh limit."""
    pairs = sorted(zip(inputs, outputs))
    if len(pairs) < 3:
        raise MeasureError("compression needs a reference and two or more amplitudes")
    reference = pairs[0][1] / pairs[0][0]
    drops = [20 * math.log10(reference / (b / a)) for a, b in pairs]
    crossing = next((k for k in range(1, len(pairs)) if drops[k] >= 1), None)
    if crossing is not None and crossing >= 2:
        return None
    if crossing is None:
        amplitude, drop = pairs[-1][0], drops[-1]
    else:
        amplitude, drop = pairs[1][0], drops[1]
    if drop <= 0:
        raise MeasureError(f"no compression at {amplitude:.3g} V, the drop is {drop:.3g} dB")
    centre = amplitude * min(2.0, max(0.5, math.sqrt(1 / drop)))
    return [centre * factor for factor in REFINE]


def transistor_compression(folder, header, netlist, model_p1db_mvpp, model_gain63_db):
    """Output 1 dB compression in mVpp, with the number of amplitudes it took."""
    estimate = model_p1db_mvpp / 2000 / 10 ** (model_gain63_db / 20) * 10 ** (1 / 20)
    amplitudes = [REFERENCE_EMF] + [estimate * factor for factor in BRACKET]
    if estimate * BRACKET[0] <= 2 * REFERENCE_EMF:
        raise MeasureError(f"the model puts the 1 dB point at {estimate:.3g} V, too close to the reference")
    inputs, outputs = [], []
    for attempt in range(2):
        first = len(inputs)
        for index in range(first, first + len(amplitudes)):
            stale = os.path.join(folder, f"transistor_compression_{index}")
            if os.path.exists(stale):
                os.remove(stale)
        spice(folder, f"compression_{attempt}", compression_deck(header, netlist, amplitudes, first))
        for index in range(first, first + len(amplitudes)):
            source, out = tone_amplitudes(os.path.join(folder, f"transistor_compression_{index}"))
            inputs.append(source)
            outputs.append(out)
        amplitudes = next_amplitudes(inputs, outputs)
        if amplitudes is None:
            return 2000 * one_db_point(inputs, outputs), len(inputs)
    raise MeasureError(f"no two amplitudes straddle the 1 dB point after {len(inputs)} transients")


def compression_figures(model_p1db_mvpp, transistor_p1db_mvpp, steps):
    return {
        "model_p1db_mvpp": model_p1db_mvpp,
        "transistor_p1db_mvpp": transistor_p1db_mvpp,
        "p1db_difference_mvpp": model_p1db_mvpp - transistor_p1db_mvpp,
        "transistor_compression_steps": steps,
    }


# figures

def model_figures(gains):
    """The model's own figures over the 64 words."""
    codes = sorted(gains)
    figures = linearity(codes, [gains[code] for code in codes])
    return {
        "deviation_db": figures["deviation_db"],
        "min_step_db": figures["min_step_db"],
        "model_slope_db_per_code": figures["slope_db_per_code"],
        "model_range_db": gains[63] - gains[0],
    }


def compare(model_gains, chain_gains):
    differences = {code: model_gains[code] - chain_gains[code] for code in chain_gains}
    worst = max(differences, key=lambda code: abs(differences[code]))
    return {
        "agreement_db": abs(differences[worst]),
        "agreement_code": worst,
        **model_figures(model_gains),
        "chain_range_db": chain_gains[63] - chain_gains[0],
    }


# runs

def run(command, folder, log):
    """Standard output, with standard error kept apart so that notes cannot split a printed line."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout + "\n" + result.stderr


def spice(folder, name, deck):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    text = run(["ngspice", "-b", path], folder, f"{name}.log")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith(("error", "fatal")) or "simulation(s) aborted" in lowered or "timestep too small" in lowered:
            raise MeasureError(f"{name}: {line.strip()}")
    return text


def compile_model(folder):
    build = os.path.join(folder, "model.vvp")
    run(["iverilog", "-g2012", "-o", build, os.path.join(ROOT, "model/scalvo_model.sv"),
         os.path.join(ROOT, "model/scalvo_model_tb.sv")], folder, "iverilog.log")
    return build


def model_gains(folder, build, parameters, temp=None, vdd=None, compression=False):
    gains = os.path.join(folder, "model_gains.txt")
    command = ["vvp", "-n", build, f"+parameters={parameters}", f"+gains={gains}"]
    if temp is not None:
        command.append(f"+temp={temp}")
    if vdd is not None:
        command.append(f"+vdd={vdd}")
    if compression:
        command.append("+compression=yes")
    text = run(command, folder, "model.log")
    if "model testbench: 64 words, no errors" not in text:
        raise MeasureError("model testbench did not finish clean, see model.log")
    p1db = None
    for line in text.splitlines():
        if line.startswith("model_p1db_mvpp = "):
            p1db = float(line.split("=")[1])
    with open(gains) as handle:
        return parse_model_gains(handle.read()), p1db


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["corner"], ["grid"]):
        print("model: usage: model.py [corner | grid]", file=sys.stderr)
        return 2
    # corner: the model from the corner's own point alone, with no transistor chain or compression;
    # grid: the corner and its four neighbours, which only make model-records reads
    model_only = argv == ["corner"]
    with_neighbours = argv == ["grid"]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: signoff environment: {error}", file=sys.stderr)
        return 2

    # the kit's models read differently without the start-up file that sets ngbehavior=hsa
    if not os.path.isfile(os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")):
        print("model: no ngspice start-up file in SPICE_USERINIT_DIR", file=sys.stderr)
        return 2
    try:
        top = os.path.join(folder, "probed_top.spice")
        with open(os.path.join(ROOT, "spice/scalvo.spice")) as handle:
            text = probed_top(handle.read())
        with open(top, "w") as handle:
            handle.write(text)

        # without grid, the corner's own point only: the model then serves that temperature and supply
        # alone, which is all that the bench's figures read
        # without corner, the corner's own deck also runs the chain at the linearity codes
        all_parameters = []
        chain_output = None
        for index, (t, v) in enumerate(points(temp, vdd) if with_neighbours else points(temp, vdd)[:1]):
            with_chain = index == 0 and not model_only
            output = spice(folder, f"characterise_{index}",
                           characterise_deck(header, netlist, top, t, v, index == 0, with_chain))
            data = parse_characterisation(output, index == 0, t, v)
            all_parameters.append(point_parameters(data, t, v, index == 0))
            if with_chain:
                chain_output = output
        parameters = os.path.join(folder, "model.params")
        with open(parameters, "w") as handle:
            handle.write(parameter_text(corner, all_parameters))
        if model_only:
            gains, _ = model_gains(folder, compile_model(folder), parameters)
            figures = {**model_figures(gains), "model_gain0_db": gains[0], "model_gain63_db": gains[63]}
            for name, value in figures.items():
                print(f"{name} = {value:.6g}")
            return 0

        gains, p1db = model_gains(folder, compile_model(folder), parameters, compression=True)
        if p1db is None:
            raise MeasureError("the model testbench printed no compression, see model.log")
        chain = parse_chain(chain_output)
        figures = compare(gains, chain)
        transistor_p1db, steps = transistor_compression(folder, header, netlist, p1db, gains[63])
    except (MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    corner_point = all_parameters[0]
    figures.update({
        "model_gain0_db": gains[0],
        "model_gain63_db": gains[63],
        "chain_gain0_db": chain[0],
        "chain_gain63_db": chain[63],
        "exponent_per_code": corner_point["exponent1"],
        "tail0_ua": corner_point["tail0_a"] * 1e6,
        "lsb_ua": corner_point["lsb_a"] * 1e6,
        "input_stage_db": corner_point["input_db"],
        "output_buffer_db": corner_point["buffer_db"],
        "pole_mhz": corner_point["pole_hz"] / 1e6,
        "limit_mv": corner_point["limit_v"] * 1e3,
        **compression_figures(p1db, transistor_p1db, steps),
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
