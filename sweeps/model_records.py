import os
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import MeasureError, linearity  # noqa: E402
from model import compile_model, model_gains  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TEMPERATURES = tuple(range(-40, 126, 15))
SUPPLIES = (1.62, 1.8, 1.98)


def corner_rows(folder, build, parameters):
    rows = []
    for vdd in SUPPLIES:
        figures = {}
        for temp in TEMPERATURES:
            gains, _ = model_gains(folder, build, parameters, temp=temp, vdd=vdd)
            codes = sorted(gains)
            figures[temp] = linearity(codes, [gains[code] for code in codes])
        ranges = [figures[t]["fit_range_db"] for t in TEMPERATURES]
        slopes = [figures[t]["slope_db_per_code"] for t in TEMPERATURES]
        worst = max(TEMPERATURES, key=lambda t: figures[t]["deviation_db"])
        rows.append({
            "vdd": vdd,
            "range_min": min(ranges),
            "range_max": max(ranges),
            "range_change": ranges[-1] - ranges[0],
            "slope_min": min(slopes),
            "slope_max": max(slopes),
            "deviation": figures[worst]["deviation_db"],
            "deviation_temp": worst,
            "min_step": min(figures[t]["min_step_db"] for t in TEMPERATURES),
        })
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: model_records.py RUN_FOLDER", file=sys.stderr)
        return 2
    runs = os.path.abspath(argv[1])
    lines = [
        "Made by make model-records (sweeps/model_records.py) from the model.params that `signoff sim sweeps/model_grid.toml "
        "model --samples 0` (benches/model.py grid, the corner and its four neighbours) wrote at each corner, with exponential_converter and gain_core from their extraction. Each "
        f"corner's model runs at {TEMPERATURES[0]} to {TEMPERATURES[-1]} C in steps of 15 C and at each supply. Range is "
        "code 63 less code 0, slope and deviation come from the least-squares line over the 64 codes, in dB.",
        "",
        "| corner | vdd (V) | range, lowest | range, highest | range change, -40 to 125 C | slope, lowest (dB/code) "
        "| slope, highest (dB/code) | worst deviation | at (C) | smallest step |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    with tempfile.TemporaryDirectory() as folder:
        try:
            build = compile_model(folder)
            for corner in CORNERS:
                parameters = os.path.join(runs, corner, "model.params")
                if not os.path.isfile(parameters):
                    raise MeasureError(f"{parameters}: missing")
                for row in corner_rows(folder, build, parameters):
                    lines.append(
                        f"| {corner} | {row['vdd']:.2f} | {row['range_min']:.2f} | {row['range_max']:.2f} "
                        f"| {row['range_change']:+.2f} | {row['slope_min']:.4f} | {row['slope_max']:.4f} "
                        f"| {row['deviation']:.3f} | {row['deviation_temp']} | {row['min_step']:.3f} |")
        except (MeasureError, OSError) as error:
            print(f"model records: {error}", file=sys.stderr)
            return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
