import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MODEL_ROWS = ("model_agreement", "model_deviation", "model_monotonic", "model_corner_monotonic")
PRINTED = (
    ("model", "command.log", "model_p1db_mvpp", "1 dB compression, code 63", "mVpp", "model"),
    ("model", "command.log", "transistor_p1db_mvpp", "1 dB compression, code 63, short transient in the model bench", "mVpp",
     "extraction"),
    ("model", "command.log", "pole_mhz", "Pole that the model takes, code 63", "MHz", "block simulation"),
    ("model", "command.log", "exponent_per_code", "Converter exponent per DAC LSB", "1", "block simulation"),
)


class FigureError(Exception):
    pass


def rows_from(paths):
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def read_values(path):
    """values.csv of a run: one value a corner, or mean - 3 sigma then mean + 3 sigma."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: missing")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise FigureError(f"{path}: not a values table")
        for number, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise FigureError(f"{path}:{number}: {len(fields)} fields")
            name, where, value = fields[:3]
            try:
                value = float(value)
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number: {value}")
            if not math.isfinite(value):
                raise FigureError(f"{path}:{number}: not finite")
            corner = where.split(",")[0].split()[0]
            if corner not in CORNERS:
                raise FigureError(f"{path}:{number}: unknown corner {where}")
            values.setdefault(name, {}).setdefault(corner, []).append(value)
    return values


def summary(per_corner):
    """Least, typical and greatest; a pair a corner gives the band of mean -/+ 3 sigma."""
    lows = {corner: min(pair) for corner, pair in per_corner.items()}
    highs = {corner: max(pair) for corner, pair in per_corner.items()}
    least = min(lows, key=lows.get)
    greatest = max(highs, key=highs.get)
    typical = per_corner.get("tt")
    return lows[least], least, typical, highs[greatest], greatest


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def read_pending(path):
    pending = {}
    with open(path) as handle:
        for line in handle:
            if line.strip():
                key, _, reason = line.strip().partition(" ")
                pending[key] = reason.strip()
    return pending


def printed(run, bench, log, name):
    figures = {}
    for corner in CORNERS:
        path = os.path.join(run, "spec", bench, corner, log)
        if not os.path.isfile(path):
            raise FigureError(f"{path}: missing")
        with open(path) as handle:
            found = [line.split("=", 1)[1] for line in handle if line.split("=")[0].strip() == name]
        if len(found) != 1:
            raise FigureError(f"{path}: {len(found)} lines of {name}")
        try:
            figures[corner] = float(found[0])
        except ValueError:
            raise FigureError(f"{path}: {name} is not a number")
    return figures


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return out


def row_line(name, row, values, pending):
    """one line of the rows table; a pending row that the run did not measure is listed as such"""
    unit = row.get("unit", "")
    about = row.get("about", name)
    if name not in values:
        if f"scalvo:spec:{name}" not in pending:
            raise FigureError(f"row {name} has no value in the run")
        return [about, f"{limit_text(row)} {unit}".strip(), "", "", "", "", "not measured, pending"]
    low, least, typical, high, greatest = summary(values[name])
    band = typical is not None and len(typical) == 2
    typ = "" if typical is None else " to ".join(number(v) for v in sorted(typical))
    source = "model" if name in MODEL_ROWS else "extraction"
    met = all(("min" not in row or min(v) >= row["min"]) and ("max" not in row or max(v) <= row["max"])
              for v in values[name].values())
    status = "met" if met else "not met, pending"
    if row.get("stretch"):
        status += " (stretch)"
    if f"scalvo:spec:{name}" in pending and met:
        raise FigureError(f"row {name} is met but still pending")
    if band and "sigma" not in about:
        about += ", mean -/+ 3 sigma of 30 seeds"
    return [about, f"{limit_text(row)} {unit}".strip(), f"{number(low)} ({least})", typ,
            f"{number(high)} ({greatest})", source, status]


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet_figures.py RUN_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    run, run_name = argv[1], argv[2]
    try:
        rows = rows_from([os.path.join(ROOT, "signoff", "scalvo.limits.toml"), os.path.join(ROOT, "signoff", "scalvo.toml")])
        values = read_values(os.path.join(run, "spec", "values.csv"))
        pending = read_pending(os.path.join(ROOT, "signoff", "pending"))
        spec_lines = [row_line(name, row, values, pending) for name, row in rows.items()]
        printed_lines = []
        for bench, log, name, about, unit, source in PRINTED:
            figures = printed(run, bench, log, name)
            least = min(figures, key=figures.get)
            greatest = max(figures, key=figures.get)
            printed_lines.append([about, f"{number(figures[least])} ({least})", number(figures["tt"]),
                                  f"{number(figures[greatest])} ({greatest})", unit, source])
    except (FigureError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet figures: {error}", file=sys.stderr)
        return 1

    out = [
        f".. generated by doc/datasheet_figures.py from {run_name}; edit the generator, not this file",
        "",
        f"Every figure comes from {run_name}.",
        "\"Extraction\" means that exponential_converter and",
        "gain_core ran from the C-only extraction of their layout and the other blocks from their",
        "schematics with estimated wire loads; \"model\" means the real-number model with parameters",
        "from block simulations at the same corner. Least and greatest are over the five corners,",
        "named beside each value; typical is tt. For a row under mismatch, least is the lowest mean",
        "less 3 sigma, greatest the highest mean plus 3 sigma, and typical gives both at tt.",
        "",
    ]
    out += table(["Row", "Limit", "Least", "Typical", "Greatest", "From", "Status"], spec_lines)
    out += ["", "The same run printed these figures, which no row judges.", ""]
    out += table(["Figure", "Least", "Typical", "Greatest", "Unit", "From"], printed_lines)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
