import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import jitter  # noqa: E402

REFERENCE = 125e6
RATIO = 32
CARRIER = RATIO * REFERENCE
LOW = 10e3
HIGH = 62.5e6
R = 8e3
C = 50e-12
ICP = 400e-6
KVCO = 160e6
PI = math.pi


def case(name):
    return os.path.join(CASES, name)


# SYNTHETIC LOOP

def frequencies():
    return 1e3 * 10 ** (np.arange(0, 801) / 100)


def type_two(f, resistance=R, capacitance=C):
    return resistance + 1 / (2j * PI * f * capacitance)


def loop_table(f, z, **columns):
    table = {"frequency_hz": f, "z_re": z.real, "z_im": z.imag}
    for name in ("filter", "pump_idle", "pump_on"):
        table[name] = np.asarray(columns.pop(name, np.zeros_like(f)), dtype=float) * np.ones_like(f)
    for name, value in columns.items():
        table[name] = np.asarray(value, dtype=float) * np.ones_like(f)
    return table


def oscillator_table(level):
    f = 1e3 * 10 ** (np.arange(0, 101) / 20)
    total = level / f ** 2
    return {"frequency_hz": f, "total": total, "core": total}


def parameters(icp=ICP, **extra):
    values = {"icp_up_a": icp, "icp_dn_a": icp, "reset_width_s": 0.32e-9, "reference_hz": REFERENCE}
    values.update(extra)
    return values


def natural(icp=ICP, kvco=KVCO, capacitance=C, resistance=R):
    omega = math.sqrt(icp * kvco / (RATIO * capacitance))
    return omega, omega * resistance * capacitance / 2


def run(oscillator_level=0.0, loop=None, values=None, edges=(), kvco=KVCO, delay=0.0, amplitude=None):
    oscillator = oscillator_table(max(oscillator_level, 1e-300))
    return jitter.budget(oscillator, loop, values or parameters(), list(edges), kvco, amplitude, RATIO, delay)


def variance(result, source):
    return (result["figures"][f"rj_{source}_ps"] * 1e-12 * 2 * PI * CARRIER) ** 2


# Integral of A / f^2 through the type-II high-pass, pi^2 A / (2 zeta omega_n) from 0 to infinity,
# less the tail A / HIGH above the band.
def high_pass_integral(level, omega, zeta):
    return PI ** 2 * level / (2 * zeta * omega) - level / HIGH


# Integral of |T|^2 of the type-II loop, omega_n (1 + 4 zeta^2) / (8 zeta) from 0 to infinity, less
# the band below LOW, where |T| is 1, and the tail (2 zeta omega_n / omega)^2 above HIGH.
def low_pass_integral(omega, zeta):
    return omega * (1 + 4 * zeta ** 2) / (8 * zeta) - LOW - (2 * zeta * omega) ** 2 / (4 * PI ** 2 * HIGH)


class Integral(unittest.TestCase):
    def test_power_laws(self):
        f = np.geomspace(1e3, 1e8, 21)
        for values, expected in ((3e-6 / f ** 2, 3e-6 * (1 / LOW - 1 / HIGH)),
                                 (5e-3 / f, 5e-3 * math.log(HIGH / LOW)),
                                 (np.full_like(f, 2e-12), 2e-12 * (HIGH - LOW)),
                                 (1e-20 * f ** 3, 1e-20 * (HIGH ** 4 - LOW ** 4) / 4)):
            self.assertAlmostEqual(jitter.integrate(f, values, LOW, HIGH) / expected, 1.0, places=9)

    def test_outside_the_table(self):
        f = np.geomspace(1e5, 1e8, 31)
        with self.assertRaises(jitter.InputError):
            jitter.integrate(f, 1 / f ** 2, LOW, HIGH)

    def test_known_rms_jitter(self):
        # A flat 1e-14 rad^2/Hz over the band outside the loop: the buffer's place.
        f = frequencies()
        level = 1e-14
        sigma = math.sqrt(level * CARRIER / 2) / (2 * PI * CARRIER)
        slope = 2 * PI * 4e9 * 0.5
        noise = sigma ** 2 * slope ** 2 / (f[-1] - f[0])
        result = run(loop=loop_table(f, type_two(f), buffer=noise),
                     values=parameters(buffer_gain=1.0, buffer_frequency_hz=4e9), amplitude=0.5)
        expected = 1e12 * math.sqrt(level * (HIGH - LOW)) / (2 * PI * CARRIER)
        self.assertAlmostEqual(result["figures"]["rj_buffer_ps"] / expected, 1.0, places=6)
        self.assertAlmostEqual(result["figures"]["rj_ps"] / expected, 1.0, places=6)


class Shaping(unittest.TestCase):
    def test_oscillator_through_type_two_loop(self):
        f = frequencies()
        omega, zeta = natural()
        result = run(1.0, loop_table(f, type_two(f)))
        self.assertAlmostEqual(variance(result, "oscillator") / high_pass_integral(1.0, omega, zeta), 1.0, delta=2e-3)

    def test_pump_current_and_gain_move_the_oscillator_share(self):
        f = frequencies()
        loop = loop_table(f, type_two(f))
        for icp, kvco in ((2 * ICP, KVCO), (ICP, 2 * KVCO), (ICP / 2, KVCO)):
            omega, zeta = natural(icp, kvco)
            result = run(1.0, loop, parameters(icp), kvco=kvco)
            self.assertAlmostEqual(variance(result, "oscillator") / high_pass_integral(1.0, omega, zeta), 1.0, delta=2e-3)
        base = run(1.0, loop)["figures"]["rj_oscillator_ps"]
        doubled = run(1.0, loop, parameters(2 * ICP))["figures"]["rj_oscillator_ps"]
        ratio = math.sqrt(high_pass_integral(1.0, *natural(2 * ICP)) / high_pass_integral(1.0, *natural()))
        self.assertAlmostEqual(doubled / base, ratio, delta=2e-3)
        self.assertLess(ratio, 0.75)

    def test_filter_noise_through_the_oscillator_gain(self):
        f = frequencies()
        omega, zeta = natural()
        level = 1e-17
        result = run(loop=loop_table(f, type_two(f), filter=level))
        expected = high_pass_integral(level * KVCO ** 2, omega, zeta)
        self.assertAlmostEqual(variance(result, "filter") / expected, 1.0, delta=2e-3)
        omega, zeta = natural(kvco=2 * KVCO)
        result = run(loop=loop_table(f, type_two(f), filter=level), kvco=2 * KVCO)
        expected = high_pass_integral(level * 4 * KVCO ** 2, omega, zeta)
        self.assertAlmostEqual(variance(result, "filter") / expected, 1.0, delta=2e-3)

    def test_white_reference_noise_under_the_low_pass_with_gain_n(self):
        f = frequencies()
        current, capacitance, swing = 1.2e-3, 40e-15, 1.8
        white = 1e-22
        duration = capacitance * swing / 2 / current
        timing = white * duration / (current ** 2 * REFERENCE)
        values = parameters(pfd_up_current_a=current, pfd_up_capacitance_f=capacitance, pfd_up_swing_v=swing)
        omega, zeta = natural()
        result = run(loop=loop_table(f, type_two(f), pfd_up=white), values=values, edges=["pfd_up"])
        expected = (2 * PI * RATIO * REFERENCE) ** 2 * timing * low_pass_integral(omega, zeta)
        self.assertAlmostEqual(variance(result, "pfd") / expected, 1.0, delta=2e-3)

    def test_pump_noise_under_the_low_pass(self):
        f = frequencies()
        white = 1.6e-22
        duty = 0.32e-9 * REFERENCE
        for icp in (ICP, 2 * ICP):
            omega, zeta = natural(icp)
            result = run(loop=loop_table(f, type_two(f), pump_on=white), values=parameters(icp))
            expected = duty * white * (2 * PI * RATIO / icp) ** 2 * low_pass_integral(omega, zeta)
            self.assertAlmostEqual(variance(result, "pump") / expected, 1.0, delta=2e-3)

    def test_ends_of_the_band(self):
        # The loop passes reference noise at 10 kHz and suppresses the oscillator's, and the other
        # way round well above the bandwidth.
        f = frequencies()
        values = parameters(divider_div4_current_a=4e-4, divider_div4_capacitance_f=24e-15, divider_div4_swing_v=1.8)
        result = run(1.0, loop_table(f, type_two(f), divider_div4=4e-23), values, ["divider_div4"])
        rows = result["rows"]
        spectra = result["spectra"]
        low = np.argmin(np.abs(rows - 1e4))
        high = np.argmin(np.abs(rows - 1e8))
        duration = 24e-15 * 0.9 / 4e-4
        reference = (2 * PI * CARRIER) ** 2 * 4e-23 * duration / (4e-4 ** 2 * REFERENCE)
        self.assertLess(spectra["oscillator"][low] / (1.0 / rows[low] ** 2), 0.01)
        self.assertAlmostEqual(spectra["divider"][low] / reference, 1.0, delta=0.01)
        self.assertAlmostEqual(spectra["oscillator"][high] / (1.0 / rows[high] ** 2), 1.0, delta=0.01)
        self.assertLess(spectra["divider"][high] / reference, 0.01)

    def test_phase_margin_with_the_sampling_delay(self):
        # A flat Z makes a pure integrator, crossing at Icp R Kvco / (2 pi N) with 90 degrees less
        # the delay's phase.
        f = frequencies()
        z = np.full_like(f, 2e3) + 0j
        crossing = ICP * 2e3 * KVCO / (2 * PI * RATIO)
        delay = 4e-9
        figures = run(1.0, loop_table(f, z), delay=delay)["figures"]
        self.assertAlmostEqual(figures["bandwidth_mhz"] * 1e6 / crossing, 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["phase_margin_deg"], 90 - 360 * crossing * delay, delta=0.05)

    def test_sign_of_the_impedance(self):
        # The capacitor's impedance turned to an inductor's gives another answer, never the same one.
        f = frequencies()
        right = run(1.0, loop_table(f, type_two(f)))["figures"]["rj_oscillator_ps"]
        wrong = run(1.0, loop_table(f, np.conj(type_two(f))))["figures"]["rj_oscillator_ps"]
        self.assertGreater(abs(wrong / right - 1), 0.1)


class Edges(unittest.TestCase):
    def test_white_and_slow_parts(self):
        f = frequencies()
        white, corner = 1e-22, 1e6
        current, capacitance, swing = 1e-3, 30e-15, 1.8
        noise = white * (1 + corner / f)
        spectrum, sigma = jitter.edge_timing(f, noise, current, capacitance, swing, REFERENCE)
        duration = capacitance * swing / 2 / current
        self.assertAlmostEqual(sigma / math.sqrt(white * duration / (2 * current ** 2)), 1.0, delta=1e-3)
        index = np.argmin(np.abs(f - 1e3))
        expected = (duration / current) ** 2 * white * corner / f[index] + white * duration / (current ** 2 * REFERENCE)
        self.assertAlmostEqual(spectrum[index] / expected, 1.0, delta=0.01)
        twice, _ = jitter.edge_timing(f, noise, 2 * current, capacitance, swing, REFERENCE)
        self.assertAlmostEqual(twice[-1] / spectrum[-1], 1 / 8, delta=1e-3)

    def test_pump_duty(self):
        f = frequencies()
        white, corner, duty = 1.6e-22, 1e6, 0.04
        noise = white * (1 + corner / f)
        mean = jitter.pump_current(f, noise, duty)
        index = np.argmin(np.abs(f - 1e3))
        self.assertAlmostEqual(mean[index] / (duty * white + duty ** 2 * white * corner / f[index]), 1.0, delta=0.01)

    def test_edges_need_positive_values(self):
        f = frequencies()
        with self.assertRaises(jitter.InputError):
            jitter.edge_timing(f, np.full_like(f, 1e-22), -1e-3, 30e-15, 1.8, REFERENCE)


class Files(unittest.TestCase):
    def budget(self, oscillator="jitter_oscillator.txt", loop="jitter_loop.txt", values="jitter_parameters.txt"):
        table, parameters_, edges = jitter.read_loop(case(loop), case(values))
        return jitter.budget(jitter.read_oscillator(case(oscillator)), table, parameters_, edges, KVCO, 0.9)

    def test_columns_read_by_name(self):
        base = self.budget()["figures"]
        for oscillator, loop in (("jitter_oscillator_reordered.txt", "jitter_loop.txt"),
                                 ("jitter_oscillator.txt", "jitter_loop_reordered.txt")):
            other = self.budget(oscillator, loop)["figures"]
            for name, value in base.items():
                self.assertAlmostEqual(other[name], value, places=9, msg=name)

    def test_sources_are_named_not_ranked(self):
        # The filter's 1e-17 V^2/Hz is the larger, the idle pump's 2e-18 the smaller; each figure
        # keeps its own source whichever is the larger.
        f = frequencies()
        one = run(loop=loop_table(f, type_two(f), filter=1e-17, pump_idle=2e-18))["figures"]
        other = run(loop=loop_table(f, type_two(f), filter=2e-18, pump_idle=1e-17))["figures"]
        duty = 0.32e-9 * REFERENCE
        self.assertAlmostEqual(one["rj_filter_ps"] / other["rj_pump_ps"], 1 / math.sqrt(1 - duty), delta=1e-6)
        self.assertAlmostEqual(other["rj_filter_ps"] / one["rj_pump_ps"], 1 / math.sqrt(1 - duty), delta=1e-6)
        self.assertGreater(one["rj_filter_ps"], one["rj_pump_ps"])
        self.assertLess(other["rj_filter_ps"], other["rj_pump_ps"])

    def test_total_adds_the_sources(self):
        figures = self.budget()["figures"]
        squares = sum(figures[f"rj_{name}_ps"] ** 2 for name in jitter.SOURCES)
        self.assertAlmostEqual(figures["rj_ps"] ** 2 / squares, 1.0, places=5)
        for name in jitter.SOURCES:
            self.assertGreater(figures[f"rj_{name}_ps"], 0, name)

    def test_bad_inputs_fail(self):
        for name in ("jitter_no_such_file.txt", "jitter_oscillator_short.txt", "jitter_oscillator_garbled.txt",
                     "jitter_oscillator_nan.txt", "jitter_oscillator_no_total.txt", "jitter_oscillator_no_source.txt",
                     "jitter_oscillator_sum.txt", "jitter_oscillator_header_only.txt",
                     "jitter_oscillator_short_row.txt", "empty.txt"):
            with self.subTest(name=name), self.assertRaises(jitter.InputError):
                jitter.read_oscillator(case(name))
        for loop, values in (("jitter_loop_short.txt", "jitter_parameters.txt"),
                             ("jitter_loop_no_pump.txt", "jitter_parameters.txt"),
                             ("jitter_loop_negative.txt", "jitter_parameters.txt"),
                             ("jitter_loop_backwards.txt", "jitter_parameters.txt"),
                             ("jitter_loop_no_edge.txt", "jitter_parameters.txt"),
                             ("jitter_loop.txt", "jitter_parameters_missing.txt"),
                             ("jitter_loop.txt", "jitter_parameters_garbled.txt"),
                             ("jitter_loop.txt", "jitter_parameters_twice.txt"),
                             ("jitter_loop.txt", "jitter_parameters_no_capacitance.txt"),
                             ("jitter_loop.txt", "jitter_no_such_file.txt")):
            with self.subTest(loop=loop, values=values), self.assertRaises(jitter.InputError):
                jitter.read_loop(case(loop), case(values))


class Command(unittest.TestCase):
    def arguments(self, output, oscillator="jitter_oscillator.txt"):
        return ["--oscillator", case(oscillator), "--loop", case("jitter_loop.txt"),
                "--parameters", case("jitter_parameters.txt"), "--kvco", str(KVCO), "--amplitude", "0.9",
                "--output", output]

    def test_prints_and_writes(self):
        with tempfile.TemporaryDirectory() as folder:
            output = os.path.join(folder, "phase_noise.txt")
            text = io.StringIO()
            with contextlib.redirect_stdout(text):
                status = jitter.main(self.arguments(output))
            self.assertEqual(status, 0)
            printed = dict(line.split(" = ") for line in text.getvalue().splitlines())
            expected = Files().budget()["figures"]
            self.assertAlmostEqual(float(printed["rj_ps"]), expected["rj_ps"], places=4)
            self.assertAlmostEqual(float(printed["pn_1mhz_dbc"]), expected["pn_1mhz_dbc"], places=2)
            with open(output) as handle:
                first = handle.readline()
            self.assertTrue(first.startswith("# Generated by model/jitter.py"))
            table = jitter.read_table(output, ("frequency_hz", "total") + jitter.SOURCES)
            total = sum(table[name] for name in jitter.SOURCES)
            self.assertTrue(np.allclose(total, table["total"], rtol=1e-5))

    def test_bad_input_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            errors = io.StringIO()
            with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                status = jitter.main(self.arguments(os.path.join(folder, "out.txt"), "jitter_oscillator_garbled.txt"))
            self.assertEqual(status, 1)
            self.assertIn("is not a number", errors.getvalue())
            self.assertFalse(os.path.exists(os.path.join(folder, "out.txt")))


if __name__ == "__main__":
    unittest.main()
