import argparse
import os
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import MeasureError, line_fit, read_real  # noqa: E402

COMMAND = "signoff sim sweeps/datasheet.toml curves --corner tt --samples 0"
FOLDER = os.path.join(ROOT, "build/signoff/datasheet.sim.curves/spec/curves/tt")
CODES = list(range(64))
TEMPERATURES = [("cold", -40), ("room", 27), ("hot", 125)]
SWEEP_CODES = [0, 32, 63]
TONE_HZ = 10e6
CAPTION = f"make plots: {COMMAND}, tt, 1.8 V, extracted core, other blocks schematic"


# data

def read_code_gains(folder, label):
    gains = []
    for code in CODES:
        path = os.path.join(folder, f"gain_{label}_{code}")
        freq, gain = read_real(path, 1)
        if len(gain) != 1:
            raise MeasureError(f"{path}: {len(gain)} points, expected one")
        if abs(freq[0] - TONE_HZ) > 1e-6 * TONE_HZ:
            raise MeasureError(f"{path}: at {freq[0]:.6g} Hz, expected {TONE_HZ:.6g} Hz")
        gains.append(gain[0])
    return gains


def read_sweep(folder, code):
    path = os.path.join(folder, f"sweep_{code}")
    freq, gain = read_real(path, 1)
    if len(freq) < 10:
        raise MeasureError(f"{path}: {len(freq)} points, expected a sweep")
    if any(b <= a for a, b in zip(freq, freq[1:])) or freq[0] <= 0:
        raise MeasureError(f"{path}: frequencies do not rise from above zero")
    return freq, gain


def deviations(codes, gains):
    slope, _, residuals = line_fit(codes, gains)
    return slope, residuals


def collect(folder):
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no run folder")
    data = {"gains": {}, "slopes": {}, "deviations": {}, "sweeps": {}}
    for label, _ in TEMPERATURES:
        gains = read_code_gains(folder, label)
        slope, residuals = deviations(CODES, gains)
        data["gains"][label] = gains
        data["slopes"][label] = slope
        data["deviations"][label] = residuals
    for code in SWEEP_CODES:
        data["sweeps"][code] = read_sweep(folder, code)
    return data


def table(data):
    lines = [
        f"Made by make plots ({COMMAND}) at tt, 1.8 V, with exponential_converter and gain_core from the "
        "extraction of their layout and the other blocks from their schematics. Gain at 10 MHz in dB; "
        "deviation in dB from each temperature's least-squares line over the 64 codes.",
        "",
        "| code | gain -40 C | gain 27 C | gain 125 C | deviation -40 C | deviation 27 C | deviation 125 C |",
        "|---|---|---|---|---|---|---|",
    ]
    for code in CODES:
        gains = [f"{data['gains'][label][code]:.3f}" for label, _ in TEMPERATURES]
        errors = [f"{data['deviations'][label][code]:+.3f}" for label, _ in TEMPERATURES]
        lines.append(f"| {code} | " + " | ".join(gains + errors) + " |")
    lines += ["", "| temperature | range (dB) | slope (dB per code) | largest deviation (dB) |", "|---|---|---|---|"]
    for label, temp in TEMPERATURES:
        gains = data["gains"][label]
        largest = max(data["deviations"][label], key=abs)
        lines.append(f"| {temp} C | {gains[-1] - gains[0]:.3f} | {data['slopes'][label]:.4f} | {largest:+.3f} |")
    return "\n".join(lines) + "\n"


# plots

def draw(data, doc):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    colours = {"cold": "tab:blue", "room": "tab:green", "hot": "tab:red"}

    def figure():
        fig, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
        fig.subplots_adjust(left=0.11, right=0.97, top=0.95, bottom=0.2)
        fig.text(0.5, 0.02, CAPTION, ha="center", va="bottom", fontsize=7, color="0.3")
        return fig, axes

    def save(fig, name):
        fig.savefig(os.path.join(doc, name), dpi=100)
        plt.close(fig)

    # gain against code
    fig, axes = figure()
    for label, temp in TEMPERATURES:
        axes.plot(CODES, data["gains"][label], "o-", markersize=2.5, linewidth=1, color=colours[label],
                  label=f"{temp} C")
    axes.set_xlabel("gain code g5..g0")
    axes.set_ylabel("gain at 10 MHz (dB)")
    axes.set_xlim(-1, 64)
    axes.legend(loc="upper left")
    save(fig, "gain_vs_code.png")

    # deviation from each line
    fig, axes = figure()
    for label, temp in TEMPERATURES:
        axes.plot(CODES, data["deviations"][label], "o-", markersize=2.5, linewidth=1, color=colours[label],
                  label=f"{temp} C, {data['slopes'][label]:.4f} dB per code")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("gain code g5..g0")
    axes.set_ylabel("deviation from least-squares line (dB)")
    axes.set_xlim(-1, 64)
    axes.legend(loc="best", fontsize=8)
    save(fig, "deviation_vs_code.png")

    # gain against frequency
    fig, axes = figure()
    for code, colour in zip(SWEEP_CODES, ["tab:blue", "tab:orange", "tab:purple"]):
        freq, gain = data["sweeps"][code]
        axes.semilogx(freq, gain, linewidth=1.2, color=colour, label=f"code {code}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_xlim(1e5, 3e9)
    axes.grid(True, which="minor", alpha=0.12)
    axes.legend(loc="lower left", title="27 C")
    save(fig, "gain_vs_frequency.png")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=FOLDER)
    parser.add_argument("--table", default=os.path.join(ROOT, "sweeps/datasheet_curves.txt"))
    parser.add_argument("--doc", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        data = collect(args.dir)
    except MeasureError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    with open(args.table + ".tmp", "w") as handle:
        handle.write(table(data))
    os.replace(args.table + ".tmp", args.table)
    draw(data, args.doc)
    return 0


if __name__ == "__main__":
    sys.exit(main())
