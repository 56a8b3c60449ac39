import contextlib
import io
import itertools
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(path, rows):
    with open(path, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def two_pole(freq, gain, pole1, pole2):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in freq]


def two_pole_margin(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole([middle], gain, pole1, pole2)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1)) - math.degrees(math.atan(low / pole2))


def write_loop(folder, code, freq, loop):
    # voltage run only: vd1 = -T/(1+T) with the other probe terms zero gives back T
    voltage = []
    current = []
    for f, t in zip(freq, loop):
        vd1 = -t / (1 + t)
        voltage.append([f, vd1.real, vd1.imag, f, 0.0, 0.0])
        current.append([f, 0.0, 0.0, f, 0.0, 0.0])
    write(os.path.join(folder, f"loop_voltage_{code}"), voltage)
    write(os.path.join(folder, f"loop_current_{code}"), current)


def log_sweep(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def tearDown(self):
        shutil.rmtree(self.folder)


class ReadTest(Folder):
    def assert_unreadable(self, text, columns):
        path = os.path.join(self.folder, "record.dat")
        with open(path, "w") as handle:
            handle.write(text)
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(path, columns)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(os.path.join(self.folder, "none.dat"), 2)

    def test_empty_file_fails(self):
        self.assert_unreadable("", 2)

    def test_garbled_line_fails(self):
        self.assert_unreadable("1.0 2.0\n1.5 oops\n", 2)

    def test_nan_fails(self):
        self.assert_unreadable("1.0 nan\n", 2)

    def test_short_row_fails(self):
        self.assert_unreadable("1.0 2.0 3.0 4.0\n1.0 2.0 3.0\n", 4)


class LinearityTest(Folder):
    def test_straight_line(self):
        codes = measure.LINEARITY_CODES
        figures = measure.linearity(codes, [3 + 0.2 * code for code in codes])
        self.assertAlmostEqual(figures["slope_db_per_code"], 0.2, places=9)
        self.assertAlmostEqual(figures["deviation_db"], 0.0, places=9)
        self.assertAlmostEqual(figures["min_step_db"], 0.2, places=9)

    def test_known_residual(self):
        # a bump of 0.32 dB on one code of five equally spaced codes leaves 0.256 dB there
        codes = [0, 1, 2, 3, 4]
        gains = [0.1 * code for code in codes]
        gains[2] += 0.32
        figures = measure.linearity(codes, gains)
        self.assertAlmostEqual(figures["deviation_db"], 0.256, places=9)

    def test_swapped_bits_give_negative_step(self):
        codes = measure.LINEARITY_CODES
        gains = {code: 0.2 * code for code in codes}
        gains[1], gains[2] = gains[2], gains[1]
        figures = measure.linearity(codes, [gains[code] for code in codes])
        self.assertAlmostEqual(figures["min_step_db"], -0.2, places=9)

    def test_order_of_codes_does_not_matter(self):
        codes = list(reversed(measure.LINEARITY_CODES))
        gains = [0.2 * code + (0.05 if code == 31 else 0) for code in codes]
        forward = measure.linearity(list(reversed(codes)), list(reversed(gains)))
        backward = measure.linearity(codes, gains)
        self.assertEqual(forward, backward)

    def test_missing_code_fails(self):
        for code in measure.LINEARITY_CODES[:-1]:
            write(os.path.join(self.folder, f"linearity_{code}"), [[1e7, 0.2 * code]])
        with self.assertRaises(measure.MeasureError):
            measure.bench_linearity(self.folder)
        self.assertNotEqual(measure.main(["linearity", "--dir", self.folder]), 0)

    def test_bench_files(self):
        for code in measure.LINEARITY_CODES:
            write(os.path.join(self.folder, f"linearity_{code}"), [[1e7, 8 + 0.22 * code]])
        figures = measure.bench_linearity(self.folder)
        self.assertAlmostEqual(figures["fit_range_db"], 0.22 * 63, places=6)


class LoopTest(Folder):
    freq = log_sweep(1e3, 1e10, 40)

    def test_two_pole_margin(self):
        loop = two_pole(self.freq, 500, 159e3, 31.8e6)
        margin, crossover = measure.phase_margin(self.freq, loop)
        self.assertAlmostEqual(margin, two_pole_margin(500, 159e3, 31.8e6), delta=0.3)
        self.assertAlmostEqual(crossover / 45.5e6, 1, delta=0.02)

    def test_positive_loop_fails(self):
        loop = [-value for value in two_pole(self.freq, 500, 159e3, 31.8e6)]
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, loop)

    def test_loop_under_one_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.phase_margin(self.freq, two_pole(self.freq, 0.5, 1e6, 1e8))

    def test_worst_code_in_both_orders(self):
        good = two_pole(self.freq, 500, 159e3, 31.8e6)
        poor = two_pole(self.freq, 500, 159e3, 3.18e6)
        for first, second in ((good, poor), (poor, good)):
            write_loop(self.folder, 0, self.freq, first)
            write_loop(self.folder, 63, self.freq, second)
            figures = measure.bench_loop(self.folder)
            self.assertAlmostEqual(figures["phase_margin_deg"], two_pole_margin(500, 159e3, 3.18e6), delta=0.3)

    def test_garbled_loop_file_fails(self):
        write_loop(self.folder, 0, self.freq, two_pole(self.freq, 500, 159e3, 31.8e6))
        with open(os.path.join(self.folder, "loop_voltage_63"), "w") as handle:
            handle.write("1e3 0.1 0.2\n")
        write(os.path.join(self.folder, "loop_current_63"), [[1e3, 0, 0, 1e3, 0, 0]])
        with self.assertRaises(measure.MeasureError):
            measure.bench_loop(self.folder)

    def test_ngspice_known_loop(self):
        # the probe sits between an output of 10 kohm and a load of 10 kohm, so a one-sided
        # injection would read the wrong loop gain here
        subprocess.run(["ngspice", "-b", os.path.join(CASES, "known_loop.sp")], cwd=self.folder,
                       check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, timeout=120)
        figures = measure.bench_loop(self.folder)
        self.assertAlmostEqual(figures["phase_margin_0_deg"], two_pole_margin(500, 159.15e3, 31.83e6), delta=0.3)
        self.assertAlmostEqual(figures["phase_margin_63_deg"], two_pole_margin(500, 159.15e3, 3.183e6), delta=0.3)
        self.assertAlmostEqual(figures["dc_loop_gain_0_db"], 20 * math.log10(500), delta=0.05)


class SignalTest(Folder):
    def sine(self, amplitude, start, stop, step, offset=0.0, third=0.0):
        time, value = [], []
        t = start
        k = 0
        while t <= stop + 1e-15:
            time.append(t)
            phase = 2 * math.pi * 10e6 * t
            value.append(offset + amplitude * math.sin(phase) + third * math.sin(3 * phase))
            k += 1
            # uneven steps, as a transient writes them
            t = start + step * (k + 0.3 * math.sin(k))
        time.append(stop)
        phase = 2 * math.pi * 10e6 * stop
        value.append(offset + amplitude * math.sin(phase) + third * math.sin(3 * phase))
        return time, value

    def test_fundamental_amplitude(self):
        time, value = self.sine(0.3, 0, 400e-9, 0.5e-9, offset=0.7, third=0.05)
        self.assertAlmostEqual(measure.fundamental(time, value, 10e6, 100e-9, 400e-9), 0.3, delta=0.001)

    def test_fundamental_needs_whole_periods(self):
        time, value = self.sine(0.3, 0, 400e-9, 0.5e-9)
        with self.assertRaises(measure.MeasureError):
            measure.fundamental(time, value, 10e6, 100e-9, 350e-9)

    def test_fundamental_needs_cover(self):
        time, value = self.sine(0.3, 0, 200e-9, 0.5e-9)
        with self.assertRaises(measure.MeasureError):
            measure.fundamental(time, value, 10e6, 100e-9, 400e-9)

    def test_one_db_point(self):
        # out = g x / sqrt(1 + (x/xs)^2) falls 1 dB at x = xs sqrt(10^0.1 - 1)
        gain, knee = 10.0, 0.1
        inputs = [0.001 * 1.05 ** k for k in range(120)]
        outputs = [gain * x / math.sqrt(1 + (x / knee) ** 2) for x in inputs]
        expected = gain * knee * math.sqrt(10 ** 0.1 - 1) * 10 ** (-1 / 20)
        self.assertAlmostEqual(measure.one_db_point(inputs, outputs) / expected, 1, delta=0.01)
        self.assertAlmostEqual(measure.one_db_point(inputs[::-1], outputs[::-1]) / expected, 1, delta=0.01)

    def test_one_db_point_step_bound(self):
        # the same limiter: the pair around 1 dB passes within the bound and fails beyond it or at the reference
        gain, knee = 10.0, 0.1
        law = lambda xs: [gain * x / math.sqrt(1 + (x / knee) ** 2) for x in xs]
        close = [0.001, 0.04, 0.05, 0.06, 0.07]
        self.assertAlmostEqual(measure.one_db_point(close, law(close), max_step=1.6),
                               measure.one_db_point(close, law(close)), places=12)
        for inputs in ([0.001, 0.002, 0.2], [0.001, 0.06, 0.07]):
            measure.one_db_point(inputs, law(inputs))
            with self.subTest(inputs=inputs), self.assertRaises(measure.MeasureError):
                measure.one_db_point(inputs, law(inputs), max_step=1.6)

    def test_no_compression_fails(self):
        inputs = [0.001 * 2 ** k for k in range(6)]
        with self.assertRaises(measure.MeasureError):
            measure.one_db_point(inputs, [10 * x for x in inputs])

    def test_settle_time(self):
        time = [k * 10e-9 for k in range(3001)]
        value = [0.05 * (1 - math.exp(-t / 1e-6)) for t in time]
        last, final = measure.settle_time(time, value, 0.01, 25e-6)
        self.assertAlmostEqual(last / (math.log(100) * 1e-6), 1, delta=0.01)
        self.assertAlmostEqual(final, 0.05, delta=1e-6)

    def test_settle_falling(self):
        time = [k * 10e-9 for k in range(3001)]
        value = [-0.05 + 0.1 * math.exp(-t / 1e-6) for t in time]
        last, _ = measure.settle_time(time, value, 0.01, 25e-6)
        self.assertAlmostEqual(last / (math.log(200) * 1e-6), 1, delta=0.01)

    def test_not_settled_fails(self):
        time = [k * 10e-9 for k in range(3001)]
        value = [0.05 * (1 - math.exp(-t / 20e-6)) for t in time]
        with self.assertRaises(measure.MeasureError):
            measure.settle_time(time, value, 0.01, 25e-6)

    def test_startup_bench(self):
        time = [k * 10e-9 for k in range(3001)]
        supply = [min(1.8, 1.8 * t / 1e-6) for t in time]
        # the branch wakes 2 us into the run and settles with 0.5 us
        drop = [0.0 if t < 2e-6 else 0.06 * (1 - math.exp(-(t - 2e-6) / 0.5e-6)) for t in time]
        write(os.path.join(self.folder, "startup.dat"), [[t, d, t, v] for t, d, v in zip(time, drop, supply)])
        figures = measure.bench_startup(self.folder)
        self.assertAlmostEqual(figures["settle_us"], 2 + 0.5 * math.log(100) - 0.01, delta=0.03)
        self.assertAlmostEqual(figures["ptat_drop_mv"], 60, delta=0.01)

    def write_compression(self, amplitudes, gain, knee):
        """Numbered tone files of a soft limiter, as the compression deck writes them."""
        time = [k * 0.25e-9 for k in range(2401)]
        for index, amplitude in enumerate(amplitudes):
            output = gain * amplitude / math.sqrt(1 + (amplitude / knee) ** 2)
            rows = [[t, amplitude * math.sin(2 * math.pi * 10e6 * t), t, output * math.sin(2 * math.pi * 10e6 * t)] for t in time]
            write(os.path.join(self.folder, f"compression_{index}"), rows)

    def test_compression_bench(self):
        gain, knee = 10.0, 0.05
        self.write_compression([0.004 * 1.4 ** k for k in range(12)], gain, knee)
        figures = measure.bench_compression(self.folder)
        expected = 2000 * gain * knee * math.sqrt(10 ** 0.1 - 1) * 10 ** (-1 / 20)
        self.assertAlmostEqual(figures["p1db_mvpp"] / expected, 1, delta=0.02)
        self.assertAlmostEqual(figures["small_signal_gain_db"], 20, delta=0.1)
        # the deck stops after the first amplitude past 1 dB: the same point from those files alone
        drops = [20 * math.log10(math.sqrt(1 + (0.004 * 1.4 ** k / knee) ** 2)) for k in range(12)]
        first = next(k for k, drop in enumerate(drops) if drop - drops[0] >= 1)
        for index in range(first + 1, 12):
            os.rename(os.path.join(self.folder, f"compression_{index}"), os.path.join(self.folder, f"kept_{index}"))
        self.assertEqual(measure.bench_compression(self.folder)["p1db_mvpp"], figures["p1db_mvpp"])
        os.remove(os.path.join(self.folder, f"compression_{first}"))
        with self.assertRaises(measure.MeasureError):
            measure.bench_compression(self.folder)
        for index in range(first + 1, 12):
            os.rename(os.path.join(self.folder, f"kept_{index}"), os.path.join(self.folder, f"compression_{index}"))
        with self.assertRaises(measure.MeasureError):
            measure.bench_compression(self.folder)

    def test_compression_pair_far_apart_fails(self):
        for amplitudes in ([0.004, 0.006, 0.2], [0.004, 0.2, 0.25]):
            for name in os.listdir(self.folder):
                os.remove(os.path.join(self.folder, name))
            self.write_compression(amplitudes, 10.0, 0.05)
            with self.subTest(amplitudes=amplitudes), self.assertRaises(measure.MeasureError):
                measure.bench_compression(self.folder)

    def test_no_folder_fails(self):
        environment = dict(os.environ)
        environment.pop("SIGNOFF_DIR", None)
        result = subprocess.run([sys.executable, os.path.join(os.path.dirname(measure.__file__), "measure.py"), "startup"],
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, b"")


class ChainTest(Folder):
    """Records of the chain deck's four runs: the wake at code 0 with the step to 63, the wakes at
    codes 32 and 63, and the power-up with pd low. Each starts settled unless a test writes it again."""

    settled = 0.03
    release = 1.5e-6

    def setUp(self):
        super().setUp()
        self.settled_records()

    def settled_records(self):
        self.chain_record(0.05, 0.2)
        for code in (32, 63):
            self.wake_record(code)
        self.powerup_record()

    def chain_record(self, before, after, release=1e-6, wake=None, common=None):
        # pd rises with the supply over 0.5 us and falls within 1 ns at release
        step, stop = 4e-6, 8e-6
        time = [k * 0.5e-9 for k in range(round(stop / 0.5e-9) + 1)]
        rows = []
        for t in time:
            if t >= step:
                amplitude = after
            elif wake:
                amplitude = wake(t - release) if t >= release else 0.0
            else:
                amplitude = before
            level = common(t - release) if common and t >= release else 0.55
            msb = 0.0 if t < step else 1.8
            pd = min(1.8, 1.8 * t / 0.5e-6) if t < release else max(0.0, 1.8 * (1 - (t - release) / 1e-9))
            rows.append([t, amplitude * math.sin(2 * math.pi * 10e6 * t), t, level, t, msb, t, pd])
        write(os.path.join(self.folder, "chain.dat"), rows)

    def tone_rows(self, start, wake, common, last, stop=8e-6):
        """A 2 ns record whose tone and common mode follow wake and common from start, with the
        columns that last(t) gives after them; before start there is no tone and the common mode
        sits at 0.88 V, as in pd."""
        rows = []
        for k in range(round(stop / 2e-9) + 1):
            t = k * 2e-9
            amplitude = wake(t - start) if t >= start else 0.0
            level = common(t - start) if t >= start else 0.88
            row = [t, amplitude * math.sin(2 * math.pi * 10e6 * t), t, level]
            for value in last(t):
                row += [t, value]
            rows.append(row)
        return rows

    def wake_record(self, code, wake=None, common=None, word=None, stop=8e-6):
        # the supply and pd rise over 1 us, and pd falls within 1 ns at release
        def pd(t):
            if t < self.release:
                return min(1.8, 1.8 * t / 1e-6)
            return max(0.0, 1.8 * (1 - (t - self.release) / 1e-9))
        rows = self.tone_rows(self.release, wake or (lambda x: self.settled), common or (lambda x: 0.5),
                              lambda t: [pd(t), code if word is None else word], stop)
        write(os.path.join(self.folder, f"wake_{code}.dat"), rows)

    def powerup_record(self, wake=None, common=None, pd=0.0):
        # the supply ramps over 1 us, so it passes 90 % at 0.9 us
        rows = self.tone_rows(0.9e-6, wake or (lambda x: self.settled), common or (lambda x: 0.5),
                              lambda t: [min(1.8, 1.8 * t / 1e-6), pd])
        write(os.path.join(self.folder, "powerup.dat"), rows)

    def assert_fails(self, text=None):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertNotEqual(measure.main(["chain", "--dir", self.folder]), 0)
        self.assertEqual(output.getvalue(), "")
        if text:
            self.assertIn(text, errors.getvalue())

    def test_chain_range_and_sign(self):
        figures = measure.bench_chain(self.folder)
        self.assertAlmostEqual(figures["range_db"], 20 * math.log10(4), delta=0.01)
        self.assertAlmostEqual(figures["step_overshoot_pct"], 0, delta=0.5)
        self.assertEqual(figures["wakeup_us"], 0)
        self.assertAlmostEqual(figures["wakeup_peak_db"], 0, delta=0.01)
        self.assertEqual(figures["wakeup_cm_us"], 0)
        self.chain_record(0.2, 0.05)
        self.assertAlmostEqual(measure.bench_chain(self.folder)["range_db"], -20 * math.log10(4), delta=0.01)

    def test_wakeup_overshoot(self):
        # four times the settled amplitude for 0.3 us, then 1 + 3 exp(-x / 0.25 us), which enters the
        # 1 dB band 0.25 ln(3 / (10^0.05 - 1)) us later; a rising pd edge would add 0.75 us
        settled, hold, tau = 0.03, 0.3e-6, 0.25e-6
        self.chain_record(0, 0.12, wake=lambda x: settled * (4 if x < hold else 1 + 3 * math.exp(-(x - hold) / tau)))
        figures = measure.bench_chain(self.folder)
        expected = hold + tau * math.log(3 / (10 ** 0.05 - 1))
        self.assertAlmostEqual(figures["wakeup_0_us"], 1e6 * expected, delta=0.01)
        self.assertAlmostEqual(figures["wakeup_0_peak_db"], 20 * math.log10(4), delta=0.05)
        self.assertAlmostEqual(figures["output_code0_mv"], 30, delta=0.1)

    def test_wakeup_from_below(self):
        # 1 - 0.8 exp(-x / 0.3 us) rises into the band at 0.3 ln(0.8 / (1 - 10^-0.05)) us
        settled, tau = 0.03, 0.3e-6
        self.chain_record(0, 0.12, release=1.5e-6, wake=lambda x: settled * (1 - 0.8 * math.exp(-x / tau)))
        figures = measure.bench_chain(self.folder)
        self.assertAlmostEqual(figures["wakeup_0_us"], 1e6 * tau * math.log(0.8 / (1 - 10 ** -0.05)), delta=0.01)
        self.assertAlmostEqual(figures["wakeup_0_peak_db"], 0, delta=0.05)

    def test_common_mode_settling(self):
        # 0.2 exp(-x / 0.25 us) over the settled level falls to 10 mV at 0.25 ln(20) us, and 0.1 exp(-x / 0.3 us)
        # under it rises to 10 mV at 0.3 ln(10) us; a 20 mV band or the pd rising edge would miss by 0.17 us or more
        self.chain_record(0.05, 0.2, common=lambda x: 0.45 + 0.2 * math.exp(-x / 0.25e-6))
        self.wake_record(32, common=lambda x: 0.5 - 0.1 * math.exp(-x / 0.3e-6))
        self.wake_record(63, common=lambda x: 0.6 + 0.05 * math.exp(-x / 0.5e-6))
        figures = measure.bench_chain(self.folder)
        self.assertAlmostEqual(figures["wakeup_0_cm_us"], 0.25 * math.log(20), delta=0.01)
        self.assertAlmostEqual(figures["wakeup_32_cm_us"], 0.3 * math.log(10), delta=0.01)
        self.assertAlmostEqual(figures["wakeup_63_cm_us"], 0.5 * math.log(5), delta=0.01)
        self.assertAlmostEqual(figures["wakeup_cm_us"], 0.5 * math.log(5), delta=0.01)
        self.assertEqual(figures["wakeup_0_us"], 0)

    def test_wake_runs(self):
        # code 32 overshoots as in test_wakeup_overshoot, code 63 rises from below, each from the release at 1.5 us
        hold, tau = 0.3e-6, 0.25e-6
        self.wake_record(32, wake=lambda x: self.settled * (4 if x < hold else 1 + 3 * math.exp(-(x - hold) / tau)))
        self.wake_record(63, wake=lambda x: self.settled * (1 - 0.8 * math.exp(-x / 0.3e-6)))
        figures = measure.bench_chain(self.folder)
        overshoot = hold + tau * math.log(3 / (10 ** 0.05 - 1))
        below = 0.3e-6 * math.log(0.8 / (1 - 10 ** -0.05))
        self.assertAlmostEqual(figures["wakeup_32_us"], 1e6 * overshoot, delta=0.01)
        self.assertAlmostEqual(figures["wakeup_32_peak_db"], 20 * math.log10(4), delta=0.05)
        self.assertAlmostEqual(figures["wakeup_63_us"], 1e6 * below, delta=0.01)
        self.assertAlmostEqual(figures["wakeup_63_peak_db"], 0, delta=0.05)
        self.assertAlmostEqual(figures["wakeup_us"], 1e6 * overshoot, delta=0.01)
        self.assertAlmostEqual(figures["wakeup_peak_db"], 20 * math.log10(4), delta=0.05)
        self.assertEqual(figures["wakeup_0_us"], 0)

    def test_powerup_from_supply(self):
        # the tone is absent for 0.5 us after the supply's 90 % point, then twice the settled amplitude for
        # 0.2 us, decaying with 0.2 us after that: 0.7 + 0.2 ln(1 / (10^0.05 - 1)) us, and 0.9 us more if timed
        # from the start of the ramp; the common mode falls from 0.3 V over its settled level with 0.6 us,
        # so it is within 10 mV at 0.6 ln(30) us
        late, hold, tau = 0.5e-6, 0.2e-6, 0.2e-6
        self.powerup_record(wake=lambda x: 0.0 if x < late else self.settled * (
                                2 if x < late + hold else 1 + math.exp(-(x - late - hold) / tau)),
                            common=lambda x: 0.5 + 0.3 * math.exp(-x / 0.6e-6))
        figures = measure.bench_chain(self.folder)
        expected = late + hold + tau * math.log(1 / (10 ** 0.05 - 1))
        self.assertAlmostEqual(figures["powerup_wakeup_us"], 1e6 * expected, delta=0.01)
        self.assertAlmostEqual(figures["powerup_peak_db"], 20 * math.log10(2), delta=0.05)
        self.assertAlmostEqual(figures["powerup_cm_us"], 0.6 * math.log(30), delta=0.01)
        self.assertEqual(figures["wakeup_us"], 0)
        self.assertEqual(figures["wakeup_cm_us"], 0)

    def test_worst_of_three_codes(self):
        # every order of the codes: the first wakes slowest, the second peaks highest and the third settles its
        # common mode last; the tone holds its peak for 0.2 us, drops to 1.5 times the settled amplitude and
        # decays from there, so it is in the band 0.2 + tau ln(0.5 / (10^0.05 - 1)) us after the release
        hold = 0.2e-6
        band = math.log(0.5 / (10 ** 0.05 - 1))

        def shape(height, tau):
            return lambda x: self.settled * (height if x < hold else 1 + 0.5 * math.exp(-(x - hold) / tau))

        for slowest, highest, last in itertools.permutations((0, 32, 63)):
            tau = {slowest: 0.4e-6, highest: 0.2e-6, last: 0.1e-6}
            height = {slowest: 1.6, highest: 3.0, last: 2.0}
            cm_tau = {slowest: 0.2e-6, highest: 0.1e-6, last: 0.3e-6}
            self.chain_record(0, 0.12, wake=shape(height[0], tau[0]),
                              common=lambda x: 0.5 + 0.1 * math.exp(-x / cm_tau[0]))
            for code in (32, 63):
                self.wake_record(code, wake=shape(height[code], tau[code]),
                                 common=lambda x, code=code: 0.5 + 0.1 * math.exp(-x / cm_tau[code]))
            figures = measure.bench_chain(self.folder)
            with self.subTest(order=(slowest, highest, last)):
                for code in (0, 32, 63):
                    self.assertAlmostEqual(figures[f"wakeup_{code}_us"], 1e6 * (hold + tau[code] * band), delta=0.01)
                    self.assertAlmostEqual(figures[f"wakeup_{code}_peak_db"], 20 * math.log10(height[code]), delta=0.02)
                    self.assertAlmostEqual(figures[f"wakeup_{code}_cm_us"], 1e6 * cm_tau[code] * math.log(10), delta=0.01)
                self.assertAlmostEqual(figures["wakeup_us"], 1e6 * (hold + 0.4e-6 * band), delta=0.01)
                self.assertAlmostEqual(figures["wakeup_peak_db"], 20 * math.log10(3), delta=0.02)
                self.assertAlmostEqual(figures["wakeup_cm_us"], 0.3 * math.log(10), delta=0.01)

    def test_wakeup_unsettled_fails(self):
        self.chain_record(0, 0.12, wake=lambda x: 0.03 * (1 + 3 * math.exp(-x / 2e-6)))
        with self.assertRaises(measure.MeasureError):
            measure.bench_chain(self.folder)

    def test_unsettled_runs_fail(self):
        # the tone doubles and the common mode drifts 30 mV/us in the last ten periods, which end 6.5 us after
        # the release and 7.1 us after the supply's 90 % point
        def late_tone(end):
            return lambda x: self.settled * (1 if x < end - 0.5e-6 else 2)

        def drift(x):
            return 0.5 + 0.03e6 * x

        cases = [
            ("chain.dat", lambda: self.chain_record(0.05, 0.2, common=drift)),
            ("wake_32.dat", lambda: self.wake_record(32, wake=late_tone(6.5e-6))),
            ("wake_63.dat", lambda: self.wake_record(63, common=drift)),
            ("powerup.dat", lambda: self.powerup_record(wake=late_tone(7.1e-6))),
            ("powerup.dat", lambda: self.powerup_record(common=drift)),
        ]
        for name, record in cases:
            self.settled_records()
            record()
            with self.subTest(name=name):
                self.assert_fails(name)

    def test_wrong_drive_fails(self):
        self.wake_record(32, word=0)
        self.assert_fails("wake_32.dat")
        self.settled_records()
        self.powerup_record(pd=1.8)
        self.assert_fails("powerup.dat")

    def test_bad_run_files_fail(self):
        for name in ("wake_32.dat", "wake_63.dat", "powerup.dat"):
            path = os.path.join(self.folder, name)
            with open(path) as handle:
                lines = handle.readlines()
            cut = [line.split() for line in lines]
            damaged = {
                "missing": None,
                "garbled": lines[:500] + [lines[500].replace("e", "x", 1)] + lines[501:],
                "short row": lines[:-1] + [" ".join(cut[-1][:-1]) + "\n"],
                "cut short": lines[:1000],
            }
            for damage, text in damaged.items():
                if os.path.exists(path):
                    os.remove(path)
                if text is not None:
                    with open(path, "w") as handle:
                        handle.writelines(text)
                with self.subTest(name=name, damage=damage):
                    self.assert_fails(name)
            with open(path, "w") as handle:
                handle.writelines(lines)

    def test_chain_without_release_fails(self):
        path = os.path.join(self.folder, "chain.dat")
        with open(path) as handle:
            rows = [[float(field) for field in line.split()] for line in handle]
        write(path, [row[:7] + [1.8] for row in rows])
        with self.assertRaises(measure.MeasureError):
            measure.bench_chain(self.folder)
        write(path, [row[:6] for row in rows])
        self.assertNotEqual(measure.main(["chain", "--dir", self.folder]), 0)

    def test_chain_without_step_fails(self):
        self.chain_record(0.05, 0.05)
        path = os.path.join(self.folder, "chain.dat")
        with open(path) as handle:
            rows = [[float(field) for field in line.split()] for line in handle]
        write(path, [row[:5] + [0.0] + row[6:] for row in rows])
        self.assertNotEqual(measure.main(["chain", "--dir", self.folder]), 0)

    def test_chain_missing_record_fails(self):
        os.remove(os.path.join(self.folder, "chain.dat"))
        self.assert_fails("chain.dat")


if __name__ == "__main__":
    unittest.main()
