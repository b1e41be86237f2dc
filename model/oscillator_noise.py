import argparse
import math
import os
import re
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
LEAST_KICKS = 20
LEAST_SAMPLES = 6               # phase samples that read one kick, three cycles
WORST_PHASE_FIT = 0.1           # rms residual of the phase fit over the rms step
WORST_ISF_FIT = 0.2             # rms residual of the Fourier series over the ISF's rms
HARMONICS = 5
OFFSETS = 10.0 ** (3.0 + np.arange(101) / 20.0)     # 1 kHz to 100 MHz, 20 a decade
FLICKER = '1overf'
TAIL_NODE = ('tail', 'bias', 'lines')      # sources that reach the tank through the tail node
LEAST_WINDOW_CYCLES = 8         # carrier cycles that read one level of the pushing steps
SPAN = 4                        # cycles a pushing frequency is read over, for the dividers' pattern
WORST_PUSH_FIT = 0.05           # rms residual of the pushing fit over the largest step
LEAST_SINE_PERIODS = 1.9        # sine periods that the FM read-out must span
WORST_SINE_LAG = 90.0           # degrees, beyond which the sine moves the frequency the other way

# Each device's instance path (without its type letter) is matched against these prefixes.
SOURCES = (
    ('nmos_pair', ('xvco.xcore.xmn',)),
    ('pmos_pair', ('xvco.xcore.xmp',)),
    ('tail', ('xvco.xtail.',)),
    ('bias', ('xbias.', 'xc2c.')),
    ('bank', ('xvco.xbank.',)),
    ('coil', ('xvco.xcoil.',)),
    ('loads', ('xdiv.', 'xdiv2.', 'xbuf.', 'xpeak.')),
    ('lines', ('r_b', 'r_t', 'r_clk')),
)


class NoiseError(Exception):
    pass


# READING

def read_numbers(path, least_rows=1, header=True):
    """Returns (names, rows) of a whitespace table; '#' lines are comments."""
    if not os.path.isfile(path):
        raise NoiseError('no file %s' % path)
    names = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith('#'):
                continue
            fields = text.split()
            if header and names is None:
                names = fields
                continue
            if names is not None and len(fields) != len(names):
                raise NoiseError('%s line %d has %d values, the header names %d'
                                 % (path, number, len(fields), len(names)))
            if rows and len(fields) != len(rows[0]):
                raise NoiseError('%s line %d has %d values, the first row %d'
                                 % (path, number, len(fields), len(rows[0])))
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise NoiseError('%s line %d holds a value that is not a number' % (path, number))
            if not all(math.isfinite(value) for value in values):
                raise NoiseError('%s line %d holds a value that is not finite' % (path, number))
            rows.append(values)
    if len(rows) < least_rows:
        raise NoiseError('%s has %d rows, at least %d are needed' % (path, len(rows), least_rows))
    return names, np.array(rows)


def read_wave(path):
    names, rows = read_numbers(path, least_rows=100)
    if 'vd' not in names:
        raise NoiseError('%s has no column vd' % path)
    time = rows[:, 0]
    if np.any(np.diff(time) <= 0):
        raise NoiseError('%s has times that do not rise' % path)
    return time, rows[:, names.index('vd')]


def read_kicks(path):
    names, rows = read_numbers(path, header=False)
    if rows.shape[1] != 3:
        raise NoiseError('%s has %d columns, time_s charge_c rise_s are needed' % (path, rows.shape[1]))
    times, charges, rises = rows.T
    if np.any(np.diff(times) <= 0):
        raise NoiseError('%s has kick times that do not rise' % path)
    if np.any(charges == 0) or np.any(rises <= 0):
        raise NoiseError('%s has a kick of no charge or no width' % path)
    return times, charges, rises


def read_noise(path):
    """Per-device noise of one .noise run: (frequencies, {device: {mechanism: density}})."""
    names, rows = read_numbers(path)
    frequencies = rows[:, 0]
    columns = {}
    for index, name in enumerate(names[1:], 1):
        if name in columns:
            if not np.array_equal(columns[name], rows[:, index]):
                raise NoiseError('%s has two different columns %s' % (path, name))
            continue
        columns[name] = rows[:, index]
    if 'onoise_spectrum' not in columns:
        raise NoiseError('%s has no onoise_spectrum' % path)

    # A device's total is onoise.NAME or onoise_NAME, and each of its mechanisms adds .MECHANISM
    # or _MECHANISM (BSIM4 devices use dots, resistors underscores).
    devices = {}
    for name in columns:
        match = re.match(r'^(onoise[._].+)[._]([A-Za-z0-9]+)$', name)
        if match and match.group(1) in columns:
            device = match.group(1)[len('onoise') + 1:]
            devices.setdefault(device, {})[match.group(2)] = columns[name]
    known = {'onoise_spectrum'}
    for device, mechanisms in devices.items():
        for separator in '._':
            known.add('onoise%s%s' % (separator, device))
            known.update('onoise%s%s%s%s' % (separator, device, separator, mechanism) for mechanism in mechanisms)
    for name in columns:
        if name.startswith('onoise') and name not in known:
            raise NoiseError('%s has a column %s that is neither a device nor a mechanism' % (path, name))
    if not devices:
        raise NoiseError('%s has no device noise' % path)

    total = np.zeros_like(frequencies)
    for device, mechanisms in devices.items():
        power = sum(density ** 2 for density in mechanisms.values())
        own = columns['onoise%s%s' % ('.' if 'onoise.' + device in columns else '_', device)] ** 2
        if np.any(np.abs(power - own) > 1e-3 * own + 1e-40):
            raise NoiseError('%s: the mechanisms of %s do not add up to its total' % (path, device))
        total += power
    spectrum = columns['onoise_spectrum'] ** 2
    if np.any(np.abs(total - spectrum) > 1e-3 * spectrum + 1e-40):
        raise NoiseError('%s: the devices do not add up to onoise_spectrum' % path)
    return frequencies, devices


def source_of(device):
    path = device.split('.', 1)[1] if '.' in device else device
    for source, prefixes in SOURCES:
        if any(path.startswith(prefix) for prefix in prefixes):
            return source
    raise NoiseError('device %s belongs to no source' % device)


# PHASE

def crossings(time, voltage):
    """Zero crossings in time order, and whether each rises."""
    above = voltage >= 0.0
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = voltage[index], voltage[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0), ~above[index]


def cycle_phase(times, rises, period, moments):
    """Phase x in [0, 2 pi) of each moment, x = 0 a quarter cycle after the last rising crossing."""
    rising = times[rises]
    phases = []
    for moment in moments:
        last = np.searchsorted(rising, moment) - 1
        if last < 0 or moment - rising[last] > 1.5 * period:
            raise NoiseError('no rising crossing within a cycle before %.6g s' % moment)
        phases.append((2.0 * math.pi * (moment - rising[last]) / period - 0.5 * math.pi) % (2.0 * math.pi))
    return np.array(phases)


def steady_window(time, voltage, first_kick):
    """Frequency over the twelve cycles before the first kick, and the window's start."""
    times, rises = crossings(time, voltage)
    before = times[rises & (times < first_kick)]
    if len(before) < 13:
        raise NoiseError('%d rising crossings before the first kick, 13 are needed' % len(before))
    start, stop = before[-13], before[-1]
    return 12.0 / (stop - start), start


def settling_basis(moments, kicks, settling):
    steps = []
    for kick in kicks:
        after = moments > kick
        steps += [after * 1.0, after * np.exp(-np.where(after, moments - kick, 0.0) / settling)]
    return np.array(steps).T


def paired_phase(kicked, reference, frequency, start):
    """Phase of the kicked run less the reference's (rad, an advance is positive) at each crossing
    of the kicked run from start on, paired by count from the reference's nearest crossing."""
    times, rises = crossings(*kicked)
    others, other_rises = crossings(*reference)
    times, rises = times[times >= start], rises[times >= start]
    if len(times) < 2 or len(others) < 2:
        raise NoiseError('too few crossings to pair the kicked run with the reference')
    first = int(np.argmin(np.abs(others - times[0])))
    others, other_rises = others[first:], other_rises[first:]
    count = min(len(times), len(others))
    if np.any(rises[:count] != other_rises[:count]) or abs(times[0] - others[0]) > 0.25 / frequency:
        raise NoiseError('the kicked run and the reference do not cross together')
    if others[count - 1] < times[-1] - 0.75 / frequency:
        raise NoiseError('the reference stops before the kicked run')
    return times[:count], rises[:count], -2.0 * math.pi * frequency * (times[:count] - others[:count])


def phase_steps(kicked, reference, kick_times, kick_rises):
    """Settled phase step of each kick (rad, positive is an advance) by least squares.

    The kicked run's phase less the reference's, averaged over each pair of successive crossings,
    loses a line fitted before the first kick (the trapezoidal rule's lag differs between the two
    time steps). What is left is fitted as a step for each kick, reached as the amplitude settles
    with a time constant shared by every kick."""
    frequency, start = steady_window(kicked[0], kicked[1], kick_times[0])
    period = 1.0 / frequency
    during = (reference[0] >= kick_times[0]) & (reference[0] <= kick_times[-1])
    if np.count_nonzero(during) < 10:
        raise NoiseError('the reference does not cover the kicks')
    swing = 0.5 * (reference[1][during].max() - reference[1][during].min())
    times, rises, phase = paired_phase(kicked, reference, frequency, start - 4.0 * period)
    moments = 0.5 * (times[1:] + times[:-1])
    samples = 0.5 * (phase[1:] + phase[:-1])

    before = (moments < kick_times[0] - kick_rises[0]) & (times[1:] < kick_times[0] - kick_rises[0])
    if np.count_nonzero(before) < 2 * LEAST_SAMPLES:
        raise NoiseError('%d phase samples before the first kick, %d are needed'
                         % (np.count_nonzero(before), 2 * LEAST_SAMPLES))
    line = np.polyfit(moments[before], samples[before], 1)
    samples = samples - np.polyval(line, moments)
    if np.any(np.abs(samples) > 0.5 * math.pi):
        raise NoiseError('the kicked run and the reference part by a quarter cycle, so a crossing slipped')
    ahead = float(np.sqrt(np.mean(samples[before] ** 2)))

    keep = ~before
    for kick, rise in zip(kick_times, kick_rises):
        keep &= ~((times[1:] > kick - rise) & (times[:-1] < kick + 0.5 * period))
    moments, samples = moments[keep], samples[keep]

    # A kick is read when its own interval holds enough samples. Kicks with no sample after them
    # (a short run) are left out of the model.
    edges = np.append(kick_times, np.inf)
    counts = np.array([np.count_nonzero((moments > edges[k]) & (moments < edges[k + 1]))
                       for k in range(len(kick_times))])
    modelled = np.array([np.any(moments > kick) for kick in kick_times])
    read = counts >= LEAST_SAMPLES
    if np.count_nonzero(read) < LEAST_KICKS:
        raise NoiseError('%d kicks read, at least %d are needed' % (np.count_nonzero(read), LEAST_KICKS))
    kicks = kick_times[modelled]

    def solve(settling):
        matrix = settling_basis(moments, kicks, settling)
        solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
        residual = samples - matrix @ solution
        return float(residual @ residual), solution, residual

    # SETTLING TIME
    # A grid in periods, then a golden-section search between the neighbours of its best.
    grid = np.geomspace(0.25, 8.0, 33)
    sums = [solve(value * period)[0] for value in grid]
    best = int(np.argmin(sums))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    ratio = 0.5 * (math.sqrt(5.0) - 1.0)
    for iteration in range(30):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if solve(left * period)[0] <= solve(right * period)[0]:
            high = right
        else:
            low = left
    settling = 0.5 * (low + high) * period
    squares, solution, residual = solve(settling)
    steps = np.full(len(kick_times), np.nan)
    steps[modelled] = solution[0::2]
    kicked_times, kicked_rises = crossings(*kicked)
    return dict(frequency=frequency, swing=swing, period=period, steps=steps, read=read,
                crossings=(kicked_times, kicked_rises), residual=float(np.sqrt(np.mean(residual ** 2))),
                ahead=ahead, settling=settling)


# PUSHING

def read_pushes(path):
    """Levels of the current into the tail node: (begin, start, stop, current) each, where the
    level begins at begin and the frequency is read from start to stop."""
    names, rows = read_numbers(path, header=False)
    if rows.shape[1] != 4:
        raise NoiseError('%s has %d columns, begin_s start_s stop_s current_a are needed' % (path, rows.shape[1]))
    if len(rows) < 2 or len(set(rows[:, 3])) < 2:
        raise NoiseError('%s needs at least two levels of different current' % path)
    begin, start, stop, current = rows.T
    if np.any(start < begin) or np.any(stop <= start) or np.any(np.diff(begin) <= 0) or np.any(begin[1:] < stop[:-1]):
        raise NoiseError('%s has levels whose windows overlap or run backwards' % path)
    return rows


def cycle_frequencies(time, voltage, span=1):
    """Frequency over each run of span whole cycles from rising crossings span apart, with the
    run's first and last crossings."""
    times, rises = crossings(time, voltage)
    rising = times[rises]
    return rising[:-span], rising[span:], span / (rising[span:] - rising[:-span])


def pushing(time, voltage, levels):
    """Pushing of the tail current in Hz/A from steps of the current injected into the tail node.

    Injected current lowers the core's current by as much, so the pushing is minus the slope of
    frequency against the injected current. The frequency over every run of SPAN cycles inside a
    window is fitted as a line in time, shared by all windows, plus the slope times each window's
    current. The dividers load the tank once every four cycles, and single cycles alternate by
    some 100 kHz at fast_cold, which runs of four cycles average out."""
    first, last, frequencies = cycle_frequencies(time, voltage, SPAN)
    moments = 0.5 * (first + last)
    columns = []
    values = []
    for begin, start, stop, current in levels:
        inside = (first >= start) & (last <= stop)
        if np.count_nonzero(inside) + SPAN - 1 < LEAST_WINDOW_CYCLES:
            raise NoiseError('%d cycles between %.6g and %.6g s, at least %d are needed to read the pushing'
                             % (max(np.count_nonzero(inside) + SPAN - 1, 0), start, stop, LEAST_WINDOW_CYCLES))
        for moment, frequency in zip(moments[inside], frequencies[inside]):
            columns.append([1.0, (moment - levels[0][1]) * 1e8, current])
            values.append(frequency)
    matrix = np.array(columns)
    values = np.array(values)
    solution = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = float(np.sqrt(np.mean((values - matrix @ solution) ** 2)))
    step = abs(solution[2]) * (levels[:, 3].max() - levels[:, 3].min())
    if residual > WORST_PUSH_FIT * step:
        raise NoiseError('the frequency does not follow the current steps (rms residual %.4g Hz against a step of %.4g Hz)'
                         % (residual, step))
    return dict(pushing=-float(solution[2]), frequency=float(solution[0]), residual=residual)


def baseband_phase(pushing_hz_per_a, current_density, offsets):
    """Single-sided S_phi in rad^2/Hz of a single-sided current density (A^2/Hz) at the offsets,
    through a pushing in Hz/A: the frequency's density is K^2 S_i and the phase's that over f^2."""
    return pushing_hz_per_a ** 2 * np.asarray(current_density) / np.asarray(offsets) ** 2


def sine_deviation(time, voltage, frequency, delay, start, stop):
    """Frequency modulation by a sine current of frequency and delay, read from start to stop.

    Returns the in-phase and quadrature parts of the cycle frequency (Hz) against sin(2 pi
    frequency (t - delay)), after a quadratic in time is taken out for the slow settling."""
    if frequency <= 0 or stop <= start:
        raise NoiseError('the sine needs a positive frequency and a window that rises')
    if (stop - start) * frequency < LEAST_SINE_PERIODS:
        raise NoiseError('the window holds %.2f periods of the sine, at least %.1f are needed'
                         % ((stop - start) * frequency, LEAST_SINE_PERIODS))
    if time[0] > start or time[-1] < stop:
        raise NoiseError('the record runs from %.6g to %.6g s and does not cover %.6g to %.6g s'
                         % (time[0], time[-1], start, stop))
    first, last, frequencies = cycle_frequencies(time, voltage)
    moments = 0.5 * (first + last)
    inside = (moments >= start) & (moments <= stop)
    moments, frequencies = moments[inside], frequencies[inside]
    angle = 2.0 * math.pi * frequency * (moments - delay)
    middle = 0.5 * (start + stop)
    span = (moments - middle) / (stop - start)
    matrix = np.array([np.ones_like(span), span, span ** 2, np.sin(angle), np.cos(angle)]).T
    solution = np.linalg.lstsq(matrix, frequencies, rcond=None)[0]
    residual = float(np.sqrt(np.mean((frequencies - matrix @ solution) ** 2)))
    return dict(in_phase=float(solution[3]), quadrature=float(solution[4]), carrier=float(solution[0]),
                residual=residual, cycles=int(len(moments)))


# IMPULSE SENSITIVITY

def fourier_fit(phases, values, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    matrix = np.array(columns).T
    coefficients = np.linalg.lstsq(matrix, values, rcond=None)[0]
    residual = values - matrix @ coefficients
    return coefficients, residual


def fourier_value(coefficients, phases):
    result = np.full_like(phases, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result += coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def impulse_sensitivity(kicked, reference, kick_times, kick_charges, kick_rises):
    fit = phase_steps(kicked, reference, kick_times, kick_rises)
    times, rises = fit['crossings']
    read = fit['read']
    phases = cycle_phase(times, rises, fit['period'], kick_times[read])
    values = fit['steps'][read] / kick_charges[read]
    harmonics = min(HARMONICS, (len(values) - 1) // 3)
    coefficients, residual = fourier_fit(phases, values, harmonics)
    fit.update(phases=phases, values=values, coefficients=coefficients,
               isf_residual=float(np.sqrt(np.mean(residual ** 2))))
    steps = fit['steps'][read]
    if fit['residual'] > WORST_PHASE_FIT * np.sqrt(np.mean(steps ** 2)):
        raise NoiseError('the phase does not follow a settling step at each kick (rms residual %.3g rad)' % fit['residual'])
    if fit['isf_residual'] > WORST_ISF_FIT * np.sqrt(np.mean(values ** 2)):
        raise NoiseError('the steps do not follow a smooth function of the kick phase')
    return fit


# PHASE NOISE

def read_points(path):
    names, rows = read_numbers(path, least_rows=8, header=False)
    if rows.shape[1] < 2:
        raise NoiseError('%s needs index and time columns' % path)
    indices = rows[:, 0]
    if not np.array_equal(indices, np.arange(len(indices))):
        raise NoiseError('%s does not number its points 0, 1, 2 ...' % path)
    return rows[:, 1]


def point_noise(folder, count):
    """White density at the tank frequency, flicker density at the offsets, by device and point,
    the tail node's transfer to the tank at each point, and the baseband current into the held
    tail node at the offsets of every device behind it (all mechanisms), as a mean amplitude over
    the points."""
    white = {}
    flicker = {}
    transfer = []
    baseband = {}
    devices = None
    for index in range(count):
        frequencies, contributions = read_noise(os.path.join(folder, 'white_%d.txt' % index))
        if len(frequencies) != 1:
            raise NoiseError('white_%d.txt has %d frequencies, one is needed' % (index, len(frequencies)))
        low, slow_contributions = read_noise(os.path.join(folder, 'flicker_%d.txt' % index))
        if len(low) < 2 or np.any(np.diff(low) <= 0) or low[0] > OFFSETS[0] * 1.0001 or low[-1] < OFFSETS[-1] / 1.0001:
            raise NoiseError('flicker_%d.txt does not sweep %g to %g Hz' % (index, OFFSETS[0], OFFSETS[-1]))
        if devices is None:
            devices = sorted(contributions)
        if sorted(contributions) != devices or sorted(slow_contributions) != devices:
            raise NoiseError('point %d has other devices than point 0' % index)
        for device in devices:
            power = sum(density[0] ** 2 for mechanism, density in contributions[device].items()
                        if mechanism != FLICKER)
            white.setdefault(device, []).append(power)
            density = slow_contributions[device].get(FLICKER, np.zeros_like(low)) ** 2
            flicker.setdefault(device, []).append(log_interpolate(low, density, OFFSETS))
        names, rows = read_numbers(os.path.join(folder, 'tail_%d.txt' % index))
        if names != ['frequency', 'transfer'] or len(rows) != 1:
            raise NoiseError('tail_%d.txt is not one row of frequency and transfer' % index)
        transfer.append(rows[0, 1])

        held, current = read_noise(os.path.join(folder, 'current_%d.txt' % index))
        if len(held) < 2 or np.any(np.diff(held) <= 0) or held[0] > OFFSETS[0] * 1.0001 or held[-1] < OFFSETS[-1] / 1.0001:
            raise NoiseError('current_%d.txt does not sweep %g to %g Hz' % (index, OFFSETS[0], OFFSETS[-1]))
        if sorted(current) != devices:
            raise NoiseError('current_%d.txt has other devices than point 0' % index)
        for device in devices:
            if source_of(device) in TAIL_NODE:
                density = sum(value ** 2 for value in current[device].values())
                baseband.setdefault(device, []).append(np.sqrt(log_interpolate(held, density, OFFSETS)))
    baseband = {device: np.mean(values, axis=0) ** 2 for device, values in baseband.items()}
    return ({device: np.array(values) for device, values in white.items()},
            {device: np.array(values) for device, values in flicker.items()}, np.array(transfer), baseband)


def log_interpolate(x, y, at):
    if np.all(y > 0):
        return np.exp(np.interp(np.log(at), np.log(x), np.log(y)))
    return np.interp(at, x, y)


def phase_noise(isf_at_points, white, flicker, transfer, pushing_hz_per_a, baseband):
    """S_phi(f) by source, single-sided in rad^2/Hz, from the ISF (rad/C) at the bias points and
    each device's white density (A^2/Hz) and flicker density (A^2/Hz at each offset).

    A device on the tank has its flicker amplitude weighted by the ISF. A device behind the tail
    node reaches the tank at baseband through the measured pushing instead, with its whole current
    density at the offset, and its white noise through the ISF keeps only the part near the
    harmonics, since the mean of its weighted amplitude is that same baseband path."""
    omega = 2.0 * math.pi * OFFSETS
    result = {source: np.zeros_like(OFFSETS) for source, prefixes in SOURCES}
    tail_sign = np.sign(transfer)
    for device in white:
        source = source_of(device)
        white_part = np.mean(isf_at_points ** 2 * white[device])
        if source in TAIL_NODE:
            white_part = max(white_part - np.mean(isf_at_points * tail_sign * np.sqrt(white[device])) ** 2, 0.0)
            result[source] += white_part / omega ** 2 + baseband_phase(pushing_hz_per_a, baseband[device], OFFSETS)
        else:
            flicker_part = np.mean(isf_at_points[:, None] * np.sqrt(flicker[device]), axis=0) ** 2
            result[source] += (white_part + flicker_part) / omega ** 2
    return result


def dbc(value):
    return 10.0 * math.log10(value / 2.0)


def at_offset(curve, offset):
    return float(np.exp(np.interp(math.log(offset), np.log(OFFSETS), np.log(curve))))


# OUTPUT

def write_table(path, noise, notes):
    sources = [source for source, prefixes in SOURCES]
    total = sum(noise[source] for source in sources)
    with open(path, 'w') as handle:
        handle.write('# Generated by model/oscillator_noise.py; do not edit.\n')
        for note in notes:
            handle.write('# %s\n' % note)
        handle.write(' '.join(['frequency_hz', 'total'] + sources) + '\n')
        for row, offset in enumerate(OFFSETS):
            values = [offset, total[row]] + [noise[source][row] for source in sources]
            handle.write(' '.join('%.6e' % value for value in values) + '\n')
    return total


def write_isf(path, fit):
    with open(path, 'w') as handle:
        handle.write('# Generated by model/oscillator_noise.py; do not edit.\n')
        handle.write('# ISF from the kicks, x = 0 a quarter cycle after the rising crossing of v(p) - v(n)\n')
        handle.write('# Fourier coefficients a0 a1 b1 a2 b2 ...: %s\n'
                     % ' '.join('%.6e' % value for value in fit['coefficients']))
        handle.write('phase_rad isf_rad_per_c\n')
        for phase, value in sorted(zip(fit['phases'], fit['values'])):
            handle.write('%.6f %.6e\n' % (phase, value))


def main(arguments=None):
    parser = argparse.ArgumentParser(description='Phase noise of the free-running oscillator from its ISF and .noise.')
    parser.add_argument('--kicked', required=True, help='wrdata of the kicked run (time, vd)')
    parser.add_argument('--reference', required=True, help='wrdata of the run without kicks (time, vd)')
    parser.add_argument('--kicks', required=True, help='kick centres, charges and rise times')
    parser.add_argument('--points', required=True, help='bias points: index and time')
    parser.add_argument('--noise', required=True,
                        help='folder of flicker_I.txt, white_I.txt, tail_I.txt and current_I.txt')
    parser.add_argument('--pushes', required=True, help='levels of current into the tail node in the reference run')
    parser.add_argument('--temperature', type=float, required=True, help='degrees C, for the Leeson check')
    parser.add_argument('--table', required=True)
    parser.add_argument('--isf')
    parser.add_argument('--coil-inductance', type=float, default=1.4e-9)
    parser.add_argument('--coil-q', type=float, default=10.0)
    options = parser.parse_args(arguments)

    kicked = read_wave(options.kicked)
    reference = read_wave(options.reference)
    kick_times, kick_charges, kick_rises = read_kicks(options.kicks)
    levels = read_pushes(options.pushes)
    if levels[0, 0] < kicked[0][-1]:
        raise NoiseError('the reference is pushed from %.6g s, before the kicked run ends at %.6g s'
                         % (levels[0, 0], kicked[0][-1]))
    if reference[0][-1] < levels[-1, 2]:
        raise NoiseError('the reference ends at %.6g s, before its last pushing window' % reference[0][-1])
    fit = impulse_sensitivity(kicked, reference, kick_times, kick_charges, kick_rises)
    push = pushing(reference[0], reference[1], levels)

    point_times = read_points(options.points)
    times, rises = fit['crossings']
    point_phases = cycle_phase(times, rises, fit['period'], point_times)
    order = np.argsort(point_phases)
    gaps = np.diff(np.append(point_phases[order], point_phases[order][0] + 2.0 * math.pi))
    if np.max(np.abs(gaps * len(gaps) / (2.0 * math.pi) - 1.0)) > 0.05:
        raise NoiseError('the bias points are not evenly spread over one cycle')
    white, flicker, transfer, baseband = point_noise(options.noise, len(point_times))
    isf_at_points = fourier_value(fit['coefficients'], point_phases)
    noise = phase_noise(isf_at_points, white, flicker, transfer, push['pushing'], baseband)
    tail_current = sum(baseband.values(), np.zeros_like(OFFSETS))

    # FIGURES
    frequency, swing = fit['frequency'], fit['swing']
    omega = 2.0 * math.pi * frequency
    capacitance = 1.0 / (omega ** 2 * options.coil_inductance)
    charge_swing = capacitance * swing
    kick_charge = float(np.mean(np.abs(kick_charges)))
    coefficients = fit['coefficients']
    isf_rms = math.sqrt(coefficients[0] ** 2 + 0.5 * np.sum(coefficients[1:] ** 2))
    lag = math.degrees(math.atan2(coefficients[2], coefficients[1])) + 90.0
    lag = (lag + 180.0) % 360.0 - 180.0
    kelvin = options.temperature + 273.15
    resistance = options.coil_q * omega * options.coil_inductance
    leeson = BOLTZMANN * kelvin / (capacitance ** 2 * swing ** 2 * resistance * (2.0 * math.pi * 1e6) ** 2)

    notes = ['Estimate: ISF from %d charge kicks of %.3g C in one transient, device noise from .noise at %d bias points.'
             % (np.count_nonzero(fit['read']), kick_charge, len(point_times)),
             'Single-sided S_phi in rad^2/Hz of the free-running oscillator at %.6g Hz, swing %.4g V; L = S_phi/2.'
             % (frequency, swing),
             'Noise behind the tail node is converted at baseband through the pushing of %.4g MHz/mA from current steps.'
             % (push['pushing'] * 1e-9)]
    if options.isf:
        write_isf(options.isf, fit)
    total = write_table(options.table, noise, notes)

    figures = [
        ('frequency_hz', '%.6e' % frequency),
        ('swing_v', '%.5f' % swing),
        ('kicks', '%d' % np.count_nonzero(fit['read'])),
        ('kick_charge_c', '%.4e' % kick_charge),
        ('tank_charge_c', '%.4e' % charge_swing),
        ('kick_share', '%.5f' % (kick_charge / charge_swing)),
        ('isf_rms_qswing', '%.4f' % (isf_rms * charge_swing)),
        ('isf_mean_qswing', '%.4f' % (coefficients[0] * charge_swing)),
        ('isf_lag_deg', '%.2f' % lag),
        ('isf_fit_error', '%.4f' % (fit['isf_residual'] / isf_rms)),
        ('phase_fit_mrad', '%.4f' % (1e3 * fit['residual'])),
        ('settling_s', '%.4e' % fit['settling']),
        ('pn_1mhz_dbc', '%.2f' % dbc(at_offset(total, 1e6))),
        ('pn_10mhz_dbc', '%.2f' % dbc(at_offset(total, 1e7))),
        ('leeson_1mhz_dbc', '%.2f' % (10.0 * math.log10(leeson))),
        ('isf_pushing_mhz_per_ma', '%.3f' % (-np.mean(isf_at_points * transfer) / (2.0 * math.pi) * 1e-9)),
        ('pushing_mhz_per_ma', '%.3f' % (push['pushing'] * 1e-9)),
        ('pushing_hz_per_a', '%.6e' % push['pushing']),
        ('pushing_fit_khz', '%.3f' % (push['residual'] * 1e-3)),
    ]
    if np.all(tail_current > 0):
        figures += [('tail_current_1mhz_pa', '%.3f' % (1e12 * math.sqrt(at_offset(tail_current, 1e6)))),
                    ('tail_current_10mhz_pa', '%.3f' % (1e12 * math.sqrt(at_offset(tail_current, 1e7))))]
    for source, prefixes in SOURCES:
        if np.all(noise[source] > 0):
            figures.append(('pn_1mhz_%s_dbc' % source, '%.2f' % dbc(at_offset(noise[source], 1e6))))
            figures.append(('pn_10mhz_%s_dbc' % source, '%.2f' % dbc(at_offset(noise[source], 1e7))))
    for name, value in figures:
        print('%s = %s' % (name, value))


def sine_main(arguments=None):
    parser = argparse.ArgumentParser(description='Frequency modulation of the oscillator by a sine current '
                                                 'into the tail node, against the pushing.')
    parser.add_argument('--record', required=True, help='wrdata of the run (time, vd)')
    parser.add_argument('--current', type=float, required=True, help='peak of the sine injected into the tail node, A')
    parser.add_argument('--frequency', type=float, required=True, help='frequency of the sine, Hz')
    parser.add_argument('--delay', type=float, required=True, help='time at which the sine starts, s')
    parser.add_argument('--start', type=float, required=True, help='start of the read-out, s')
    parser.add_argument('--stop', type=float, required=True, help='end of the read-out, s')
    parser.add_argument('--pushing', type=float, required=True, help='pushing of the tail current, Hz/A')
    options = parser.parse_args(arguments)
    if options.current <= 0 or options.pushing == 0:
        raise NoiseError('the sine needs a positive current and the pushing a value other than zero')

    time, voltage = read_wave(options.record)
    reading = sine_deviation(time, voltage, options.frequency, options.delay, options.start, options.stop)

    # PREDICTION
    # The sine is a line of power I^2/2 at its frequency, converted as the budget converts noise,
    # and the measured line is the phase modulation (deviation / frequency)^2 / 2.
    predicted = float(baseband_phase(options.pushing, 0.5 * options.current ** 2, options.frequency))
    deviation = math.hypot(reading['in_phase'], reading['quadrature'])
    measured = 0.5 * (deviation / options.frequency) ** 2
    signed = -complex(reading['in_phase'], reading['quadrature']) / options.current
    lag = math.degrees(math.atan2(signed.imag, signed.real) - math.atan2(0.0, options.pushing))
    lag = (lag + 180.0) % 360.0 - 180.0
    if abs(lag) > WORST_SINE_LAG:
        raise NoiseError('the sine moves the frequency against the pushing (%.1f degrees from it)' % lag)

    figures = [
        ('sine_deviation_khz', '%.3f' % (deviation * 1e-3)),
        ('sine_pushing_mhz_per_ma', '%.3f' % (abs(signed) * math.copysign(1.0, options.pushing) * 1e-9)),
        ('sine_lag_deg', '%.2f' % lag),
        ('sine_fit_khz', '%.3f' % (reading['residual'] * 1e-3)),
        ('sine_cycles', '%d' % reading['cycles']),
        ('sine_predicted_dbc', '%.2f' % dbc(predicted)),
        ('sine_measured_dbc', '%.2f' % dbc(measured)),
        ('sine_error_db', '%.3f' % (10.0 * math.log10(measured / predicted))),
    ]
    for name, value in figures:
        print('%s = %s' % (name, value))


def pushing_main(arguments=None):
    parser = argparse.ArgumentParser(description='Pushing of the tail current from steps of current into the tail node.')
    parser.add_argument('--record', required=True, help='wrdata of the run (time, vd)')
    parser.add_argument('--pushes', required=True, help='levels of current into the tail node')
    options = parser.parse_args(arguments)
    time, voltage = read_wave(options.record)
    levels = read_pushes(options.pushes)
    if time[-1] < levels[-1, 2]:
        raise NoiseError('the record ends at %.6g s, before its last pushing window' % time[-1])
    push = pushing(time, voltage, levels)
    print('pushing_mhz_per_ma = %.3f' % (push['pushing'] * 1e-9))
    print('pushing_hz_per_a = %.6e' % push['pushing'])
    print('pushing_fit_khz = %.3f' % (push['residual'] * 1e-3))


if __name__ == '__main__':
    try:
        if sys.argv[1:2] == ['sine']:
            sine_main(sys.argv[2:])
        elif sys.argv[1:2] == ['pushing']:
            pushing_main(sys.argv[2:])
        else:
            main()
    except NoiseError as error:
        sys.stderr.write('oscillator_noise: %s\n' % error)
        sys.exit(1)
