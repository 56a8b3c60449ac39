"""Figures computed from the data files that the benches write with wrdata.

A missing, short or garbled file raises MeasureError, and the script exits non-zero.
"""

import argparse
import bisect
import cmath
import math
import os
import sys

LINEARITY_CODES = [0, 1, 2, 4, 8, 15, 16, 23, 24, 31, 32, 40, 47, 48, 56, 63]
LOOP_CODES = [0, 63]
WAKE_CODES = [0, 32, 63]
TONE_HZ = 10e6


class MeasureError(Exception):
    pass


# wrdata files

def read_columns(path, columns):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: empty")
    return [list(column) for column in zip(*rows)]


def read_real(path, vectors):
    """wrdata of real vectors: scale then value, repeated for each vector."""
    columns = read_columns(path, 2 * vectors)
    return [columns[0]] + [columns[2 * k + 1] for k in range(vectors)]


def read_complex(path, vectors):
    """wrdata of complex vectors: scale, real and imaginary part for each vector."""
    columns = read_columns(path, 3 * vectors)
    scale = columns[0]
    values = []
    for k in range(vectors):
        real, imag = columns[3 * k + 1], columns[3 * k + 2]
        values.append([complex(a, b) for a, b in zip(real, imag)])
    return [scale] + values


# linearity

def line_fit(codes, gains):
    if len(codes) != len(gains) or len(codes) < 3:
        raise MeasureError("line fit needs three or more codes with one gain each")
    n = len(codes)
    mean_code = sum(codes) / n
    mean_gain = sum(gains) / n
    spread = sum((code - mean_code) ** 2 for code in codes)
    if spread == 0:
        raise MeasureError("line fit needs distinct codes")
    slope = sum((code - mean_code) * (gain - mean_gain) for code, gain in zip(codes, gains)) / spread
    offset = mean_gain - slope * mean_code
    residuals = [gain - (offset + slope * code) for code, gain in zip(codes, gains)]
    return slope, offset, residuals


def linearity(codes, gains):
    order = sorted(range(len(codes)), key=lambda k: codes[k])
    codes = [codes[k] for k in order]
    gains = [gains[k] for k in order]
    if len(set(codes)) != len(codes):
        raise MeasureError("a code is sampled twice")
    slope, _, residuals = line_fit(codes, gains)
    steps = [b - a for a, b in zip(gains, gains[1:])]
    return {
        "deviation_db": max(abs(value) for value in residuals),
        "min_step_db": min(steps),
        "slope_db_per_code": slope,
        "fit_range_db": gains[-1] - gains[0],
    }


# loop gain

def tian_loop_gain(vd1, iv1, vd2, iv2):
    """Loop gain from the two Tian runs: 1 V in the series probe, then 1 A in the shunt probe."""
    return [-1 / (1 - 1 / (2 * (a * d - b * c) - a + d)) for a, b, c, d in zip(vd1, iv1, vd2, iv2)]


def unwrapped_phase(values):
    phases = []
    last = None
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            while phase - last > 180:
                phase -= 360
            while phase - last < -180:
                phase += 360
        phases.append(phase)
        last = phase
    return phases


def phase_margin(freq, loop):
    """Margin at the first fall of |T| through 1; the phase is unwrapped from the lowest frequency."""
    if len(freq) != len(loop) or len(freq) < 2:
        raise MeasureError("loop gain needs two or more frequencies")
    magnitude = [abs(value) for value in loop]
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at the lowest frequency, no crossover")
    phases = unwrapped_phase(loop)
    # a negative loop starts near 0 deg once T is defined with the minus sign taken
    turns = math.floor(phases[0] / 360 + 0.5)
    phases = [phase - 360 * turns for phase in phases]
    if abs(phases[0]) > 90:
        raise MeasureError(f"loop phase {phases[0]:.0f} deg at the lowest frequency, the loop is positive")
    for k in range(1, len(freq)):
        if magnitude[k - 1] > 1 >= magnitude[k]:
            a = math.log(magnitude[k - 1])
            b = math.log(magnitude[k])
            share = a / (a - b)
            log_f = math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1]))
            phase = phases[k - 1] + share * (phases[k] - phases[k - 1])
            return 180 + phase, math.exp(log_f)
    raise MeasureError("loop gain never falls through 1 in the swept band")


# signals

def interpolate(time, signal, at):
    if at <= time[0]:
        return signal[0]
    if at >= time[-1]:
        return signal[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return signal[low]
    return signal[low] + (signal[high] - signal[low]) * (at - time[low]) / span


def fundamental(time, signal, frequency, start, stop):
    """Amplitude of one tone over [start, stop], a whole number of periods, by trapezoidal DFT."""
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError("the window must hold a whole number of periods")
    slack = 1e-3 / frequency
    if not time or time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError("the record does not cover the window")
    inside = [(t, y) for t, y in zip(time, signal) if start < t < stop]
    if len(inside) < 16 * round(periods):
        raise MeasureError("too few samples in the window")
    points = [(start, interpolate(time, signal, start))] + inside + [(stop, interpolate(time, signal, stop))]
    real = imag = 0.0
    for (t0, y0), (t1, y1) in zip(points, points[1:]):
        dt = t1 - t0
        if dt < 0:
            raise MeasureError("time runs backwards")
        c0, s0 = math.cos(2 * math.pi * frequency * t0), math.sin(2 * math.pi * frequency * t0)
        c1, s1 = math.cos(2 * math.pi * frequency * t1), math.sin(2 * math.pi * frequency * t1)
        real += 0.5 * dt * (y0 * c0 + y1 * c1)
        imag += 0.5 * dt * (y0 * s0 + y1 * s1)
    span = stop - start
    return 2 * math.hypot(real, imag) / span


def one_db_point(input_amplitudes, output_amplitudes, max_step=None):
    """Output amplitude where the gain has fallen 1 dB below that of the smallest input.

    With max_step, the two amplitudes around 1 dB must both lie above the smallest and within that
    ratio of each other, for a deck that runs no amplitudes between its reference and the rest."""
    pairs = sorted(zip(input_amplitudes, output_amplitudes))
    if len(pairs) < 3:
        raise MeasureError("compression needs three or more amplitudes")
    if any(a <= 0 or b <= 0 for a, b in pairs):
        raise MeasureError("amplitudes must be positive")
    reference = 20 * math.log10(pairs[0][1] / pairs[0][0])
    drops = [reference - 20 * math.log10(b / a) for a, b in pairs]
    for k in range(1, len(pairs)):
        if drops[k] >= 1:
            if max_step is not None and (k < 2 or pairs[k][0] / pairs[k - 1][0] > max_step):
                raise MeasureError(f"the 1 dB point lies between {pairs[k - 1][0]:.3g} and {pairs[k][0]:.3g} V, "
                                   "too far apart or at the reference")
            share = (1 - drops[k - 1]) / (drops[k] - drops[k - 1])
            log_in = math.log(pairs[k - 1][0]) + share * (math.log(pairs[k][0]) - math.log(pairs[k - 1][0]))
            amplitude_in = math.exp(log_in)
            return amplitude_in * 10 ** ((reference - 1) / 20)
    raise MeasureError(f"no 1 dB compression up to {pairs[-1][0]:.3g} V in, {drops[-1]:.2f} dB reached")


def falling_edge(time, signal):
    """First time the signal falls through half its highest level."""
    high = max(signal)
    if high <= 0.5:
        raise MeasureError("the drive never goes high")
    half = high / 2
    for k in range(1, len(time)):
        if signal[k - 1] >= half > signal[k]:
            share = (signal[k - 1] - half) / (signal[k - 1] - signal[k])
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise MeasureError("the drive never falls")


def envelope(time, signal, frequency, start, stop):
    """Tone amplitude in one-period windows sliding by a quarter period, stamped at each window's centre."""
    period = 1 / frequency
    shift = period / 4
    count = int(math.floor((stop - start - period) / shift + 1e-6)) + 1
    if count < 1:
        raise MeasureError("the span is shorter than one period")
    centres, amplitudes = [], []
    for k in range(count):
        low = start + k * shift
        first = max(bisect.bisect_left(time, low) - 1, 0)
        last = min(bisect.bisect_right(time, low + period) + 1, len(time))
        centres.append(low + period / 2)
        amplitudes.append(fundamental(time[first:last], signal[first:last], frequency, low, low + period))
    return centres, amplitudes


def wakeup(time, signal, frequency, release, settled_start, settled_stop, tolerance_db=1.0):
    """Time from release until the tone stays within tolerance_db of its amplitude over the settled
    window, and the highest amplitude on the way there against it in dB."""
    settled = fundamental(time, signal, frequency, settled_start, settled_stop)
    if settled <= 0:
        raise MeasureError("no settled tone")
    centres, amplitudes = envelope(time, signal, frequency, release, settled_stop)
    levels = [20 * math.log10(a / settled) if a > 0 else -math.inf for a in amplitudes]
    outside = [k for k, level in enumerate(levels) if abs(level) > tolerance_db]
    if any(centres[k] > settled_start for k in outside):
        raise MeasureError(f"the tone is not within {tolerance_db:g} dB of its settled amplitude in the settled window")
    peak = max(levels)
    if not outside:
        return 0.0, peak
    k = outside[-1]
    # interpolate the crossing of the band edge between the last window outside and the next
    edge = math.copysign(tolerance_db, levels[k])
    if math.isinf(levels[k]):
        crossing = centres[k + 1]
    else:
        share = (levels[k] - edge) / (levels[k] - levels[k + 1])
        crossing = centres[k] + share * (centres[k + 1] - centres[k])
    return crossing - release, peak


def common_mode_settling(time, signal, start, settled_start, settled_stop, tolerance=0.01):
    """Time from start until the signal stays within tolerance (V) of its mean over the settled window."""
    final = window_mean(time, signal, settled_start, settled_stop)
    if any(abs(y - final) > tolerance for t, y in zip(time, signal) if settled_start <= t <= settled_stop):
        raise MeasureError(f"the common mode moves more than {1000 * tolerance:g} mV from its mean in the settled window")
    outside = [k for k, (t, y) in enumerate(zip(time, signal)) if start <= t <= settled_stop and abs(y - final) > tolerance]
    if not outside:
        return 0.0
    k = outside[-1]
    edge = final + math.copysign(tolerance, signal[k] - final)
    share = (signal[k] - edge) / (signal[k] - signal[k + 1])
    return time[k] + share * (time[k + 1] - time[k]) - start


def rising_edge(time, signal, level):
    """First time the signal rises through level."""
    for k in range(1, len(time)):
        if signal[k - 1] < level <= signal[k]:
            share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise MeasureError(f"the signal never rises through {level:.3g}")


def window_mean(time, signal, start, stop):
    inside = [y for t, y in zip(time, signal) if start <= t <= stop]
    if len(inside) < 10:
        raise MeasureError("too few samples to take a mean")
    return sum(inside) / len(inside)


def settle_time(time, signal, tolerance, final_start):
    """Last time the signal is outside tolerance (a share) of its mean after final_start."""
    final = window_mean(time, signal, final_start, time[-1])
    tail = [y for t, y in zip(time, signal) if t >= final_start]
    if final == 0:
        raise MeasureError("final value is zero")
    band = abs(final) * tolerance
    if any(abs(y - final) > band for y in tail):
        raise MeasureError("not settled in the final window")
    last = time[0]
    for t, y in zip(time, signal):
        if abs(y - final) > band:
            last = t
    return last, final


# benches

def bench_linearity(folder):
    gains = []
    for code in LINEARITY_CODES:
        _, gain = read_real(os.path.join(folder, f"linearity_{code}"), 1)
        if len(gain) != 1:
            raise MeasureError(f"code {code}: expected one frequency point")
        gains.append(gain[0])
    return linearity(LINEARITY_CODES, gains)


def bench_loop(folder):
    figures = {}
    for code in LOOP_CODES:
        freq, vd1, iv1 = read_complex(os.path.join(folder, f"loop_voltage_{code}"), 2)
        freq2, vd2, iv2 = read_complex(os.path.join(folder, f"loop_current_{code}"), 2)
        if len(freq) != len(freq2) or any(abs(a.real - b.real) > 1e-6 * abs(a.real) for a, b in zip(freq, freq2)):
            raise MeasureError(f"code {code}: the two runs differ in frequency")
        freq = [value.real for value in freq]
        loop = tian_loop_gain(vd1, iv1, vd2, iv2)
        margin, crossover = phase_margin(freq, loop)
        figures[f"phase_margin_{code}_deg"] = margin
        figures[f"crossover_{code}_mhz"] = crossover / 1e6
        figures[f"dc_loop_gain_{code}_db"] = 20 * math.log10(abs(loop[0]))
    figures["phase_margin_deg"] = min(figures[f"phase_margin_{code}_deg"] for code in LOOP_CODES)
    return figures


def bench_compression(folder):
    inputs, outputs = [], []
    index = 0
    while os.path.exists(os.path.join(folder, f"compression_{index}")):
        time, emf, out = read_real(os.path.join(folder, f"compression_{index}"), 2)
        stop = time[-1]
        start = stop - 3 / TONE_HZ
        inputs.append(fundamental(time, emf, TONE_HZ, start, stop))
        outputs.append(fundamental(time, out, TONE_HZ, start, stop))
        index += 1
    # the deck stops after the first amplitude that compresses by 1 dB, so the count varies; a gap in
    # the numbering is a lost file, and too few amplitudes to reach 1 dB fail in one_db_point
    if index < 3:
        raise MeasureError(f"{index} amplitude steps found, three or more expected")
    stray = [name for name in os.listdir(folder)
             if name.startswith("compression_") and name[12:].isdigit() and int(name[12:]) > index]
    if stray:
        raise MeasureError(f"compression_{index} is missing but {sorted(stray)[0]} is there")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise MeasureError("source amplitudes do not rise step by step")
    # the deck runs no amplitude between the reference and 24 mV, so the pair around 1 dB must come
    # after the reference's neighbour and lie close enough to interpolate between
    out_1db = one_db_point(inputs, outputs, max_step=1.6)
    return {
        "p1db_mvpp": 2000 * out_1db,
        "small_signal_gain_db": 20 * math.log10(outputs[0] / inputs[0]),
        "compression_steps": index,
    }


def wake_figures(time, out, cm, start, settled_start, settled_stop):
    """Tone wake-up time and peak, and common-mode settling time, all from start, in us and dB."""
    if start > settled_start - 10 / TONE_HZ:
        raise MeasureError("the wake-up starts too close to the settled window")
    wake_time, peak = wakeup(time, out, TONE_HZ, start, settled_start, settled_stop)
    cm_time = common_mode_settling(time, cm, start, settled_start, settled_stop)
    return 1e6 * wake_time, peak, 1e6 * cm_time


def wake_run(folder, code):
    """A run of its own that wakes at one code, settled over its last ten periods."""
    name = f"wake_{code}.dat"
    time, out, cm, pd, word = read_real(os.path.join(folder, name), 4)
    try:
        if any(abs(value - code) > 0.1 for value in word):
            raise MeasureError(f"the gain word is not {code}")
        release = falling_edge(time, pd)
        return wake_figures(time, out, cm, release, time[-1] - 10 / TONE_HZ, time[-1])
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}")


def powerup_run(folder):
    """Power-up with pd held low, timed from the supply's 90 % point since there is no release."""
    time, out, cm, supply, pd = read_real(os.path.join(folder, "powerup.dat"), 4)
    try:
        if max(pd) > 0.1:
            raise MeasureError("pd is not held low")
        if supply[-1] <= 0.5:
            raise MeasureError("the supply never comes up")
        start = rising_edge(time, supply, 0.9 * supply[-1])
        return wake_figures(time, out, cm, start, time[-1] - 10 / TONE_HZ, time[-1])
    except MeasureError as error:
        raise MeasureError(f"powerup.dat: {error}")


def bench_chain(folder):
    time, out, cm, msb, pd = read_real(os.path.join(folder, "chain.dat"), 4)
    high_level = max(msb)
    if high_level <= 0.5:
        raise MeasureError("the msb drive never rises, there is no code step")
    step = next(t for t, y in zip(time, msb) if y > high_level / 2)
    stop = time[-1]
    period = 1 / TONE_HZ
    release = falling_edge(time, pd)
    if release > step - 20 * period:
        raise MeasureError("pd is released too close to the code step")
    low = fundamental(time, out, TONE_HZ, step - 10 * period, step)
    high = fundamental(time, out, TONE_HZ, stop - 10 * period, stop)
    if low <= 0 or high <= 0:
        raise MeasureError("no tone at the output")
    try:
        wake = {0: wake_figures(time, out, cm, release, step - 10 * period, step)}
    except MeasureError as error:
        raise MeasureError(f"chain.dat: {error}")
    # ringing: amplitude of each period after the step, against the settled amplitude
    peaks = []
    t = step + period
    while t + period <= stop - 10 * period + 1e-12:
        peaks.append(fundamental(time, out, TONE_HZ, t, t + period))
        t += period
    if len(peaks) < 5:
        raise MeasureError("too few periods between the code step and the final window")
    overshoot = max(0.0, max(peaks) / high - 1)
    cm_final = window_mean(time, cm, stop - 10 * period, stop)
    cm_before = window_mean(time, cm, step - 10 * period, step)
    cm_excursion = max(abs(y - cm_final) for x, y in zip(time, cm) if x >= step)
    figures = {
        "range_db": 20 * math.log10(high / low),
        "output_code0_mv": 1000 * low,
        "output_code63_mv": 1000 * high,
        "step_overshoot_pct": 100 * overshoot,
        "step_cm_excursion_mv": 1000 * cm_excursion,
        "cm_shift_mv": 1000 * (cm_final - cm_before),
    }

    for code in WAKE_CODES[1:]:
        wake[code] = wake_run(folder, code)
    for code in WAKE_CODES:
        wake_time, peak, cm_time = wake[code]
        figures[f"wakeup_{code}_us"] = wake_time
        figures[f"wakeup_{code}_peak_db"] = peak
        figures[f"wakeup_{code}_cm_us"] = cm_time
    figures["wakeup_us"] = max(wake[code][0] for code in WAKE_CODES)
    figures["wakeup_peak_db"] = max(wake[code][1] for code in WAKE_CODES)
    figures["wakeup_cm_us"] = max(wake[code][2] for code in WAKE_CODES)
    wake_time, peak, cm_time = powerup_run(folder)
    figures["powerup_wakeup_us"] = wake_time
    figures["powerup_peak_db"] = peak
    figures["powerup_cm_us"] = cm_time
    return figures


def bench_startup(folder):
    time, vdiff, supply = read_real(os.path.join(folder, "startup.dat"), 2)
    final_supply = supply[-1]
    if final_supply <= 0.5:
        raise MeasureError("the supply never comes up")
    ramp_start = next(t for t, y in zip(time, supply) if y > 0.01 * final_supply)
    final_start = time[-1] - 0.2 * (time[-1] - time[0])
    last, final = settle_time(time, vdiff, 0.01, final_start)
    return {"settle_us": (last - ramp_start) * 1e6, "ptat_drop_mv": 1000 * final}


BENCHES = {
    "linearity": bench_linearity,
    "loop": bench_loop,
    "compression": bench_compression,
    "chain": bench_chain,
    "startup": bench_startup,
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.dir:
        print("measure: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[args.bench](args.dir)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
