import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, 'model', 'oscillator_noise.py')
CASES = os.path.join(ROOT, 'tests', 'cases')
sys.path.insert(0, os.path.join(ROOT, 'model'))
import oscillator_noise  # noqa: E402

FREQUENCY = 4.001e9
OMEGA = 2.0 * math.pi * FREQUENCY
AMPLITUDE = 0.9
Q_MAX = 1.0e-12
KICK = 20e-15
KICKS = 24
SPACING = 6
SETTLE = 12e-9
POINTS = 24
SETTLING = 0.5e-9
WHITE = 1.6e-23             # A^2/Hz
FLICKER = 4.0e-18           # A^2, times 1/f
PUSHING = -55e9             # Hz/A of the tail current
PUSH = 40e-6                # A into the tail node
PUSH_READ = 3e-9
TAIL_FLICKER = 1.0e-14      # A^2, times 1/f, of the baseband tail current
TAIL_WHITE = 1.0e-21        # A^2/Hz
DEVICES = {
    'coil': ('r.xvco.xcoil.r1', '_', 'thermal'),
    'nmos_pair': ('m.xvco.xcore.xmn1.msky130_fd_pr__nfet_01v8_lvt', '.', 'id'),
    'pmos_pair': ('m.xvco.xcore.xmp2.msky130_fd_pr__pfet_01v8_lvt', '.', 'id'),
    'tail': ('m.xvco.xtail.xm4.msky130_fd_pr__nfet_01v8', '.', 'id'),
}


def isf(phase):
    return -np.sin(phase) / Q_MAX


# SYNTHETIC RUNS

def kick_times():
    period = 1.0 / FREQUENCY
    return np.array([SETTLE + (k * SPACING + math.fmod(0.5 + 0.618034 * k, 1.0)) * period for k in range(KICKS)])


def drift(time):
    return 2.0 * math.pi * 0.3e6 * time + 2.0e-3 * np.sin(2.0 * math.pi * time / 80e-9)


def kicked_phase(time, kicks, charges, sign=1.0, scrambled=False):
    """Phase of the kicked run: a drift, and for each kick a step of ISF times charge, reached as
    the amplitude that the kick moved (in phase with the voltage) settles."""
    phase = drift(time)
    for kick, charge in zip(kicks, charges):
        cycle = OMEGA * kick + phase[np.searchsorted(time, kick) - 1]
        step = isf(cycle) * charge * sign
        if scrambled:
            step = isf(cycle + 2.0 * math.pi * math.fmod(kick * 7.3e9, 1.0)) * charge
        swing = 0.6 * math.cos(cycle) * charge * sign / Q_MAX
        delay = time - kick
        after = delay > 0
        phase[after] += step + swing * np.exp(-delay[after] / SETTLING)
    return phase


def write_wave(path, time, phase):
    with open(path, 'w') as handle:
        handle.write(' time             vd              \n')
        for t, v in zip(time, AMPLITUDE * np.cos(OMEGA * time + phase)):
            handle.write(' %.12e %.12e\n' % (t, v))


def push_levels(begin):
    """Rows begin, start, stop, current: none, then up and down, each read after 3 ns."""
    return [(begin, begin, begin + PUSH_READ, 0.0),
            (begin + PUSH_READ, begin + 2 * PUSH_READ, begin + 3 * PUSH_READ, PUSH),
            (begin + 3 * PUSH_READ, begin + 4 * PUSH_READ, begin + 5 * PUSH_READ, -PUSH)]


def pushed_phase(time, levels, pushing):
    """Phase that current into the tail node adds, lowering the core's current by as much."""
    phase = np.zeros_like(time)
    for index, (begin, start, stop, current) in enumerate(levels):
        end = levels[index + 1][0] if index + 1 < len(levels) else np.inf
        inside = np.clip(time, begin, end) - begin
        phase += -2.0 * math.pi * pushing * current * inside
    return phase


def write_noise(path, frequencies, rows, devices):
    """A .noise run's wrdata: devices are (name, separator, mechanisms), and each row gives
    {name: {mechanism: power}} at its frequency."""
    header = ['frequency', 'frequency', 'inoise_spectrum']
    for name, separator, mechanisms in devices:
        header.append('onoise%s%s' % (separator, name))
        header += ['onoise%s%s%s%s' % (separator, name, separator, mechanism) for mechanism in mechanisms]
    header.append('onoise_spectrum')
    lines = [' '.join(header)]
    for frequency, powers in zip(frequencies, rows):
        values = [frequency, frequency, 1.0]
        total = 0.0
        for name, separator, mechanisms in devices:
            own = sum(powers[name].values())
            values.append(math.sqrt(own))
            values += [math.sqrt(powers[name][mechanism]) for mechanism in mechanisms]
            total += own
        values.append(math.sqrt(total))
        lines.append(' '.join('%.9e' % value for value in values))
    with open(path, 'w') as handle:
        handle.write('\n'.join(lines) + '\n')


class Case:
    """A synthetic run folder. white and flicker give each source's density against the phase."""

    def __init__(self, folder, white=None, flicker=None, order=None, charge_scale=1.0, sign=1.0, stop_share=1.0,
                 transfer=None, scrambled=False, current=None, pushing=PUSHING, push_scale=1.0, pattern=0.0):
        self.folder = folder
        period = 1.0 / FREQUENCY
        kicks = kick_times()
        charges = np.full(KICKS, KICK)
        stop = SETTLE + (KICKS * SPACING + 1) * period
        fine = np.arange(0.0, stop * stop_share, period / 200.0)
        levels = push_levels(stop + 1e-9)
        coarse = np.arange(0.0, levels[-1][2] + 0.1e-9, period / 50.0)
        write_wave(self.path('kicked.txt'), fine, kicked_phase(fine, kicks, charges, sign, scrambled))
        # the reference lags by a steady share, as the trapezoidal rule does at a longer step
        # pattern is the peak frequency change of a modulation once every four cycles, as the dividers give
        write_wave(self.path('reference.txt'), coarse,
                   drift(coarse) - 2.0 * math.pi * 5e6 * coarse + pushed_phase(coarse, levels, pushing)
                   - pattern * 4.0 / FREQUENCY * np.cos(0.5 * math.pi * FREQUENCY * coarse))
        with open(self.path('pushes.txt'), 'w') as handle:
            handle.write('# begin_s start_s stop_s current_a\n')
            for begin, start, end, level in levels:
                handle.write('%.6e %.6e %.6e %.4e\n' % (begin, start, end, level * push_scale))
        with open(self.path('kicks.txt'), 'w') as handle:
            handle.write('# time_s charge_c rise_s\n')
            for kick, charge in zip(kicks, charges):
                handle.write('%.12e %.6e 2e-12\n' % (kick, charge * charge_scale))

        # BIAS POINTS over the last cycle before the first kick, from a rising crossing
        rising = (math.ceil((OMEGA * (kicks[0] - 2 * period) + drift(kicks[0]) + 0.5 * math.pi) / (2 * math.pi))
                  * 2 * math.pi - 0.5 * math.pi - drift(kicks[0])) / OMEGA
        times = rising + np.arange(POINTS) * period / POINTS
        self.phases = (OMEGA * times + drift(times)) % (2.0 * math.pi)
        with open(self.path('points.txt'), 'w') as handle:
            handle.write('# index time_s p_v n_v tail_v\n')
            for index, time in enumerate(times):
                handle.write('%d %.12e 0.9 0.9 0.6\n' % (index, time))

        white = white or {'coil': lambda x: WHITE + 0.0 * x}
        flicker = flicker or {}
        current = current or {}
        sources = order or sorted(set(white) | set(flicker) | set(current))
        low = 10.0 ** (3.0 + np.arange(26) / 5.0)
        devices = [(DEVICES[source][0], DEVICES[source][1], (DEVICES[source][2], '1overf')) for source in sources]
        for index, phase in enumerate(self.phases):
            high = {}
            rows = []
            for source in sources:
                name, separator, thermal = DEVICES[source]
                high[name] = {thermal: white[source](phase) if source in white else 0.0, '1overf': 1e-40}
            for frequency in low:
                row = {}
                for source in sources:
                    name, separator, thermal = DEVICES[source]
                    row[name] = {thermal: 1e-30, '1overf': flicker[source](phase) / frequency if source in flicker else 0.0}
                rows.append(row)
            write_noise(self.path('white_%d.txt' % index), [FREQUENCY], [high], devices)
            write_noise(self.path('flicker_%d.txt' % index), low, rows, devices)
            held = []
            for frequency in low:
                row = {}
                for source in sources:
                    name, separator, thermal = DEVICES[source]
                    density = current[source](frequency) if source in current else 0.0
                    row[name] = {thermal: 0.5 * density + 1e-40, '1overf': 0.5 * density + 1e-40}
                held.append(row)
            write_noise(self.path('current_%d.txt' % index), low, held, devices)
            # the tail node's current reaches the tank through the side that conducts
            gain = transfer(phase) if transfer else 0.5 * math.copysign(1.0, math.cos(phase))
            with open(self.path('tail_%d.txt' % index), 'w') as handle:
                handle.write(' frequency        transfer        \n 1.000000000e+03 %.9e\n' % gain)

    def path(self, name):
        return os.path.join(self.folder, name)

    def run(self, *extra):
        command = [sys.executable, SCRIPT, '--kicked', self.path('kicked.txt'),
                   '--reference', self.path('reference.txt'), '--kicks', self.path('kicks.txt'),
                   '--pushes', self.path('pushes.txt'),
                   '--points', self.path('points.txt'), '--noise', self.folder, '--temperature', '27',
                   '--table', self.path('table.txt'), '--isf', self.path('isf.txt')] + list(extra)
        return subprocess.run(command, capture_output=True, text=True)


def figures(output):
    result = {}
    for line in output.splitlines():
        name, value = line.split('=')
        result[name.strip()] = float(value)
    return result


def read_table(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith('#')]
    names = lines[0].split()
    rows = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    return {name: rows[:, index] for index, name in enumerate(names)}


class SyntheticTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix='oscnoise_')

    def tearDown(self):
        shutil.rmtree(self.folder)

    def checked(self, case):
        result = case.run()
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout), read_table(case.path('table.txt'))

    def test_white_source_gives_closed_form(self):
        numbers, table = self.checked(Case(self.folder))
        expected = WHITE / (2.0 * Q_MAX ** 2 * (2.0 * math.pi * table['frequency_hz']) ** 2)
        np.testing.assert_allclose(table['coil'], expected, rtol=0.03)
        np.testing.assert_allclose(table['total'], table['coil'], rtol=1e-5)
        self.assertAlmostEqual(numbers['pn_1mhz_dbc'], 10 * math.log10(expected[60] / 2.0), delta=0.15)
        self.assertEqual(numbers['kicks'], KICKS)
        self.assertAlmostEqual(numbers['frequency_hz'] / FREQUENCY, 1.0, delta=1e-3)
        self.assertAlmostEqual(numbers['swing_v'], AMPLITUDE, delta=0.01)
        self.assertAlmostEqual(numbers['isf_lag_deg'], 0.0, delta=2.0)

    def test_table_layout(self):
        self.checked(Case(self.folder))
        with open(os.path.join(self.folder, 'table.txt')) as handle:
            lines = handle.read().splitlines()
        self.assertTrue(lines[0].startswith('#') and 'oscillator_noise.py' in lines[0])
        header = [line for line in lines if not line.startswith('#')][0].split()
        self.assertEqual(header[:2], ['frequency_hz', 'total'])
        self.assertEqual(set(header[2:]), {source for source, prefixes in oscillator_noise.SOURCES})
        table = read_table(os.path.join(self.folder, 'table.txt'))
        self.assertEqual(len(table['frequency_hz']), 101)
        self.assertAlmostEqual(table['frequency_hz'][0], 1e3, delta=1e-3)
        self.assertAlmostEqual(table['frequency_hz'][20], 1e4, delta=1e-2)
        self.assertAlmostEqual(table['frequency_hz'][-1], 1e8, delta=1.0)

    def test_isf_follows_minus_sine(self):
        self.checked(Case(self.folder))
        data = np.loadtxt(os.path.join(self.folder, 'isf.txt'), comments='#', skiprows=4)
        np.testing.assert_allclose(data[:, 1] * Q_MAX, -np.sin(data[:, 0]), atol=0.03)

    def test_flicker_source_gives_closed_form(self):
        shape = {'nmos_pair': lambda x: FLICKER * ((1.0 - math.sin(x)) / 2.0) ** 2}
        numbers, table = self.checked(Case(self.folder, white={'coil': lambda x: 0.0}, flicker=shape))
        f = table['frequency_hz']
        expected = FLICKER / (16.0 * Q_MAX ** 2 * f * (2.0 * math.pi * f) ** 2)
        np.testing.assert_allclose(table['nmos_pair'], expected, rtol=0.05)

    def test_flicker_of_a_symmetric_device_cancels(self):
        # Noise that is the same at x and x + pi meets an ISF of opposite signs there.
        shape = {'nmos_pair': lambda x: FLICKER * math.cos(x) ** 2}
        numbers, table = self.checked(Case(self.folder, white={'coil': lambda x: WHITE}, flicker=shape))
        f = table['frequency_hz']
        rival = FLICKER / (16.0 * Q_MAX ** 2 * f * (2.0 * math.pi * f) ** 2)
        self.assertTrue(np.all(table['nmos_pair'] < 0.01 * rival))

    def test_tail_current_through_the_pushing(self):
        # Flicker of the tail read by the ISF is left out, and its baseband current counts instead.
        density = lambda f: TAIL_FLICKER / f + TAIL_WHITE
        numbers, table = self.checked(Case(self.folder, white={'coil': lambda x: WHITE},
                                           flicker={'tail': lambda x: FLICKER}, current={'tail': density},
                                           transfer=lambda x: -0.5 * math.copysign(1.0, math.sin(x))))
        f = table['frequency_hz']
        expected = PUSHING ** 2 * (TAIL_FLICKER / f + TAIL_WHITE) / f ** 2
        np.testing.assert_allclose(table['tail'], expected, rtol=0.01)
        self.assertAlmostEqual(numbers['pushing_mhz_per_ma'] / (PUSHING * 1e-9), 1.0, delta=0.005)
        self.assertAlmostEqual(numbers['pn_1mhz_tail_dbc'], 10 * math.log10(expected[60] / 2.0), delta=0.05)
        self.assertAlmostEqual(numbers['tail_current_1mhz_pa'], 1e12 * math.sqrt(TAIL_FLICKER / 1e6 + TAIL_WHITE),
                               delta=0.5)
        # the ISF's own pushing, the mean of its product with the transfer, for the tail current
        self.assertAlmostEqual(numbers['isf_pushing_mhz_per_ma'] / (-1e-9 / (2.0 * math.pi ** 2 * Q_MAX)), 1.0,
                               delta=0.03)

    def test_pushing_factor_of_two(self):
        # The file says twice the current that the run was pushed with, so the pushing halves.
        density = lambda f: TAIL_FLICKER / f
        numbers, table = self.checked(Case(self.folder, current={'tail': density}, push_scale=2.0))
        f = table['frequency_hz']
        self.assertAlmostEqual(numbers['pushing_mhz_per_ma'] / (PUSHING * 1e-9), 0.5, delta=0.005)
        np.testing.assert_allclose(table['tail'], 0.25 * PUSHING ** 2 * TAIL_FLICKER / f ** 3, rtol=0.01)

    def test_pushing_through_the_dividers_pattern(self):
        # 400 kHz from cycle to cycle, more than a twentieth of the steps, averages out over four cycles.
        numbers, table = self.checked(Case(self.folder, pattern=400e3))
        self.assertAlmostEqual(numbers['pushing_mhz_per_ma'] / (PUSHING * 1e-9), 1.0, delta=0.005)
        self.assertLess(numbers['pushing_fit_khz'], 20.0)

    def test_swapped_pushing_sign(self):
        numbers, table = self.checked(Case(self.folder, pushing=-PUSHING))
        self.assertAlmostEqual(numbers['pushing_mhz_per_ma'] / (PUSHING * 1e-9), -1.0, delta=0.005)

    def test_tail_white_keeps_the_harmonics(self):
        # White tail noise whose weighted mean is the baseband path gives only the rest through the ISF.
        numbers, table = self.checked(Case(self.folder, white={'tail': lambda x: WHITE},
                                           transfer=lambda x: -0.5 * math.copysign(1.0, math.sin(x))))
        f = table['frequency_hz']
        expected = (0.5 - 4.0 / math.pi ** 2) * WHITE / (Q_MAX ** 2 * (2.0 * math.pi * f) ** 2)
        # a difference of two near terms, so the ISF's 1 % scatter gives some 5 % here
        np.testing.assert_allclose(table['tail'], expected, rtol=0.1)
        # The same noise on a device on the tank keeps all of it.
        numbers, table = self.checked(Case(self.folder, white={'pmos_pair': lambda x: WHITE},
                                           transfer=lambda x: -0.5 * math.copysign(1.0, math.sin(x))))
        np.testing.assert_allclose(table['pmos_pair'], 0.5 * WHITE / (Q_MAX ** 2 * (2.0 * math.pi * f) ** 2), rtol=0.03)

    def test_flicker_on_the_tank_keeps_one_sign(self):
        # Noise on a device on the tank meets both halves of the ISF with one sign, and they cancel.
        numbers, table = self.checked(Case(self.folder, white={'coil': lambda x: WHITE},
                                           flicker={'pmos_pair': lambda x: FLICKER},
                                           transfer=lambda x: -0.5 * math.copysign(1.0, math.sin(x))))
        f = table['frequency_hz']
        rival = 4.0 * FLICKER / (math.pi ** 2 * Q_MAX ** 2 * f * (2.0 * math.pi * f) ** 2)
        self.assertTrue(np.all(table['pmos_pair'] < 0.01 * rival))

    def test_unequal_sources_in_both_orders(self):
        white = {'nmos_pair': lambda x: WHITE, 'pmos_pair': lambda x: 3.0 * WHITE}
        for order in (['nmos_pair', 'pmos_pair'], ['pmos_pair', 'nmos_pair']):
            folder = os.path.join(self.folder, order[0])
            os.mkdir(folder)
            numbers, table = self.checked(Case(folder, white=white, order=order))
            f = table['frequency_hz']
            expected = WHITE / (2.0 * Q_MAX ** 2 * (2.0 * math.pi * f) ** 2)
            np.testing.assert_allclose(table['nmos_pair'], expected, rtol=0.03)
            np.testing.assert_allclose(table['pmos_pair'], 3.0 * expected, rtol=0.03)
            np.testing.assert_allclose(table['total'], 4.0 * expected, rtol=0.03)
            self.assertTrue(np.all(table['coil'] == 0.0))
            self.assertAlmostEqual(numbers['pn_1mhz_pmos_pair_dbc'] - numbers['pn_1mhz_nmos_pair_dbc'],
                                   10 * math.log10(3.0), delta=0.05)

    def test_white_noise_weighted_by_phase(self):
        # Noise only where the ISF is small weighs less than where it peaks.
        at_crossing = {'nmos_pair': lambda x: WHITE * math.sin(x) ** 2, 'pmos_pair': lambda x: WHITE * math.cos(x) ** 2}
        numbers, table = self.checked(Case(self.folder, white=at_crossing))
        f = table['frequency_hz']
        base = WHITE / (Q_MAX ** 2 * (2.0 * math.pi * f) ** 2)
        np.testing.assert_allclose(table['nmos_pair'], 0.375 * base, rtol=0.03)
        np.testing.assert_allclose(table['pmos_pair'], 0.125 * base, rtol=0.05)

    def test_kick_charge_factor_of_two(self):
        # The file says twice the charge that the run was kicked with, so the ISF halves.
        numbers, table = self.checked(Case(self.folder, charge_scale=2.0))
        f = table['frequency_hz']
        expected = WHITE / (2.0 * Q_MAX ** 2 * (2.0 * math.pi * f) ** 2)
        np.testing.assert_allclose(table['coil'], expected / 4.0, rtol=0.03)

    def test_swapped_kick_sign(self):
        numbers, table = self.checked(Case(self.folder, sign=-1.0))
        self.assertGreater(abs(numbers['isf_lag_deg']), 178.0)
        data = np.loadtxt(os.path.join(self.folder, 'isf.txt'), comments='#', skiprows=4)
        np.testing.assert_allclose(data[:, 1] * Q_MAX, np.sin(data[:, 0]), atol=0.03)


class FailureTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix='oscnoise_')
        self.case = Case(self.folder)

    def tearDown(self):
        shutil.rmtree(self.folder)

    def failed(self, pattern):
        result = self.case.run()
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertRegex(result.stderr, pattern)
        self.assertFalse(os.path.exists(self.case.path('table.txt')))

    def test_missing_reference(self):
        os.remove(self.case.path('reference.txt'))
        self.failed('no file .*reference.txt')

    def test_missing_noise_point(self):
        os.remove(self.case.path('white_7.txt'))
        self.failed('no file .*white_7.txt')

    def test_short_kicked_run(self):
        shutil.rmtree(self.folder)
        os.mkdir(self.folder)
        self.case = Case(self.folder, stop_share=0.7)
        self.failed('kicks read, at least 20')

    def test_garbled_wave(self):
        with open(self.case.path('kicked.txt')) as handle:
            lines = handle.readlines()
        lines[500] = lines[500].replace('e', 'x', 1)
        with open(self.case.path('kicked.txt'), 'w') as handle:
            handle.writelines(lines)
        self.failed('kicked.txt line 501 holds a value that is not a number')

    def test_steps_without_a_shape(self):
        shutil.rmtree(self.folder)
        os.mkdir(self.folder)
        self.case = Case(self.folder, scrambled=True)
        self.failed('do not follow a smooth function')

    def test_garbled_kicks(self):
        shutil.copy(os.path.join(CASES, 'oscnoise_kicks_two_columns.txt'), self.case.path('kicks.txt'))
        self.failed('kicks.txt has 2 columns')

    def test_unnumbered_points(self):
        shutil.copy(os.path.join(CASES, 'oscnoise_points_unnumbered.txt'), self.case.path('points.txt'))
        self.failed('does not number its points')

    def test_uneven_points(self):
        with open(self.case.path('points.txt')) as handle:
            lines = handle.readlines()
        fields = lines[5].split()
        fields[1] = '%.12e' % (float(fields[1]) + 3e-12)
        lines[5] = ' '.join(fields) + '\n'
        with open(self.case.path('points.txt'), 'w') as handle:
            handle.writelines(lines)
        self.failed('not evenly spread')

    def test_unknown_noise_column(self):
        shutil.copy(os.path.join(CASES, 'oscnoise_noise_unknown.txt'), self.case.path('white_3.txt'))
        self.failed('neither a device nor a mechanism')

    def test_device_outside_every_source(self):
        with self.assertRaisesRegex(oscillator_noise.NoiseError, 'belongs to no source'):
            oscillator_noise.source_of('m.xstranger.xm1.msky130_fd_pr__nfet_01v8')
        self.assertEqual(oscillator_noise.source_of('r_t3'), 'lines')
        self.assertEqual(oscillator_noise.source_of('m.xvco.xtail.xm4.msky130_fd_pr__nfet_01v8'), 'tail')

    def test_mechanisms_that_do_not_add_up(self):
        with open(self.case.path('white_2.txt')) as handle:
            header, row = handle.read().splitlines()
        values = row.split()
        values[3] = '%.9e' % (2.0 * float(values[3]))
        with open(self.case.path('white_2.txt'), 'w') as handle:
            handle.write(header + '\n' + ' '.join(values) + '\n')
        self.failed('do not add up')

    def test_missing_tail_transfer(self):
        os.remove(self.case.path('tail_11.txt'))
        self.failed('no file .*tail_11.txt')

    def test_missing_current_point(self):
        os.remove(self.case.path('current_9.txt'))
        self.failed('no file .*current_9.txt')

    def test_missing_pushes(self):
        os.remove(self.case.path('pushes.txt'))
        self.failed('no file .*pushes.txt')

    def test_garbled_pushes(self):
        shutil.copy(os.path.join(CASES, 'oscnoise_pushes_three_columns.txt'), self.case.path('pushes.txt'))
        self.failed('pushes.txt has 3 columns')

    def test_pushes_of_one_current(self):
        shutil.copy(os.path.join(CASES, 'oscnoise_pushes_one_current.txt'), self.case.path('pushes.txt'))
        self.failed('at least two levels of different current')

    def test_pushes_inside_the_kicked_run(self):
        with open(self.case.path('pushes.txt')) as handle:
            lines = handle.readlines()
        with open(self.case.path('pushes.txt'), 'w') as handle:
            handle.write(lines[0])
            for line in lines[1:]:
                values = [float(value) for value in line.split()]
                values[:3] = [value - 10e-9 for value in values[:3]]
                handle.write('%.6e %.6e %.6e %.4e\n' % tuple(values))
        self.failed('before the kicked run ends')

    def test_short_pushing_window(self):
        with open(self.case.path('pushes.txt')) as handle:
            lines = handle.readlines()
        values = lines[2].split()
        values[2] = '%.6e' % (float(values[1]) + 1e-9)
        lines[2] = ' '.join(values) + '\n'
        with open(self.case.path('pushes.txt'), 'w') as handle:
            handle.writelines(lines)
        self.failed('cycles between .* at least 8 are needed')

    def test_short_flicker_sweep(self):
        with open(self.case.path('flicker_4.txt')) as handle:
            lines = handle.readlines()
        with open(self.case.path('flicker_4.txt'), 'w') as handle:
            handle.writelines(lines[:-3])
        self.failed('does not sweep')


class ConversionTest(unittest.TestCase):

    def test_known_pushing_and_current(self):
        # 50 MHz/mA and 1e-20 A^2/Hz at 1 MHz give a frequency density of 25 Hz^2/Hz, and
        # S_phi = 25 / (1 MHz)^2 single-sided, with no 2 pi, so L = -109.03 dBc/Hz.
        value = oscillator_noise.baseband_phase(5e10, 1e-20, 1e6)
        self.assertAlmostEqual(value / 2.5e-11, 1.0, delta=1e-9)
        self.assertAlmostEqual(oscillator_noise.dbc(value), -109.03, delta=0.01)
        self.assertAlmostEqual(oscillator_noise.baseband_phase(-5e10, 1e-20, 1e6) / value, 1.0, delta=1e-12)
        self.assertAlmostEqual(oscillator_noise.baseband_phase(5e10, 1e-20, 1e7) / value, 0.01, delta=1e-12)


# SINE CHECK

SINE_FREQUENCY = 10e6
SINE_DELAY = 12e-9
SINE_CURRENT = 40e-6


def write_sine(path, pushing, delay=SINE_DELAY, lag=0.0):
    """Record of a carrier whose frequency follows pushing times the core's current, which the sine
    into the tail node lowers, lagging it by lag, with a slow drift on top."""
    period = 1.0 / FREQUENCY
    time = np.arange(0.0, delay + 2.6 / SINE_FREQUENCY, period / 50.0)
    deviation = -pushing * SINE_CURRENT
    omega = 2.0 * math.pi * SINE_FREQUENCY
    after = np.clip(time - delay, 0.0, None)
    # the carrier is 0.3 MHz off and settles by 0.4 MHz a microsecond
    settling = 2.0 * math.pi * (0.3e6 * time - 0.2e12 * time ** 2)
    phase = deviation / SINE_FREQUENCY * (np.cos(lag) - np.cos(omega * after - lag)) + settling
    write_wave(path, time, phase)


class SineTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix='oscnoise_sine_')
        self.record = os.path.join(self.folder, 'sine.txt')

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_sine(self, pushing, start=SINE_DELAY + 5e-9, periods=2.0):
        command = [sys.executable, SCRIPT, 'sine', '--record', self.record, '--current', str(SINE_CURRENT),
                   '--frequency', str(SINE_FREQUENCY), '--delay', str(SINE_DELAY), '--start', str(start),
                   '--stop', str(start + periods / SINE_FREQUENCY), '--pushing=%g' % pushing]
        return subprocess.run(command, capture_output=True, text=True)

    def checked(self, pushing, **options):
        result = self.run_sine(pushing, **options)
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures(result.stdout)

    def test_known_modulation(self):
        write_sine(self.record, PUSHING)
        numbers = self.checked(PUSHING)
        self.assertAlmostEqual(numbers['sine_deviation_khz'], abs(PUSHING) * SINE_CURRENT * 1e-3, delta=5.0)
        self.assertAlmostEqual(numbers['sine_pushing_mhz_per_ma'], PUSHING * 1e-9, delta=0.2)
        self.assertAlmostEqual(numbers['sine_error_db'], 0.0, delta=0.05)
        self.assertAlmostEqual(numbers['sine_lag_deg'], 0.0, delta=1.0)
        # phase modulation of deviation / frequency = 0.22 rad, a line of 0.22^2 / 2 at its offset
        self.assertAlmostEqual(numbers['sine_measured_dbc'], 10 * math.log10((2.2e6 / 1e7) ** 2 / 4.0), delta=0.05)

    def test_pushing_factor_of_two(self):
        write_sine(self.record, PUSHING)
        self.assertAlmostEqual(self.checked(2.0 * PUSHING)['sine_error_db'], -6.02, delta=0.05)
        self.assertAlmostEqual(self.checked(0.5 * PUSHING)['sine_error_db'], 6.02, delta=0.05)

    def test_lagging_modulation(self):
        write_sine(self.record, PUSHING, lag=math.radians(30.0))
        numbers = self.checked(PUSHING)
        self.assertAlmostEqual(numbers['sine_lag_deg'], -30.0, delta=1.0)
        self.assertAlmostEqual(numbers['sine_error_db'], 0.0, delta=0.05)

    def test_swapped_sign(self):
        write_sine(self.record, -PUSHING)
        result = self.run_sine(PUSHING)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertRegex(result.stderr, 'against the pushing')

    def test_short_window(self):
        write_sine(self.record, PUSHING)
        result = self.run_sine(PUSHING, periods=1.5)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertRegex(result.stderr, 'periods of the sine')

    def test_window_past_the_record(self):
        write_sine(self.record, PUSHING)
        result = self.run_sine(PUSHING, start=SINE_DELAY + 1e-7)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertRegex(result.stderr, 'does not cover')

    def test_missing_record(self):
        result = self.run_sine(PUSHING)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertRegex(result.stderr, 'no file .*sine.txt')

    def test_garbled_record(self):
        write_sine(self.record, PUSHING)
        with open(self.record) as handle:
            lines = handle.readlines()
        lines[900] = lines[900].replace('e', 'x', 1)
        with open(self.record, 'w') as handle:
            handle.writelines(lines)
        result = self.run_sine(PUSHING)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertRegex(result.stderr, 'line 901 holds a value that is not a number')


if __name__ == '__main__':
    unittest.main()
