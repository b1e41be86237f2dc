#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

RATIO = 32
LOW_HZ = 10e3
HIGH_HZ = 62.5e6
WHITE_BAND_HZ = (1e9, 10e9)
POINTS_PER_DECADE = 200
SOURCES = ("oscillator", "filter", "pump", "pfd", "divider", "buffer")


class InputError(Exception):
    pass


# READING

def read_table(path, required=()):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    header = None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if header is None:
            if any(is_number(field) for field in fields):
                raise InputError(f"{path} line {number}: a header line must come before the numbers")
            if len(set(fields)) != len(fields):
                raise InputError(f"{path} line {number}: a column is named twice")
            header = fields
            continue
        if len(fields) != len(header):
            raise InputError(f"{path} line {number}: {len(fields)} fields under {len(header)} columns")
        values = []
        for field in fields:
            if not is_number(field):
                raise InputError(f"{path} line {number}: \"{field}\" is not a number")
            values.append(float(field))
        rows.append(values)
    if header is None:
        raise InputError(f"{path}: no header line")
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} rows, at least 2 are needed")
    missing = [name for name in required if name not in header]
    if missing:
        raise InputError(f"{path}: no column {', '.join(missing)}")
    data = np.array(rows)
    table = {name: data[:, index] for index, name in enumerate(header)}
    frequency = table[header[0]]
    if header[0] != "frequency_hz":
        raise InputError(f"{path}: the first column is {header[0]}, not frequency_hz")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise InputError(f"{path}: frequencies do not rise from above zero")
    return table


def is_number(text):
    try:
        value = float(text)
    except ValueError:
        return False
    return math.isfinite(value) and not text.lower().startswith(("0x", "-0x", "+0x"))


def read_parameters(path, required=()):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = [part.strip() for part in text.split("=")]
        if len(parts) != 2 or not parts[0].isidentifier() or not is_number(parts[1]):
            raise InputError(f"{path} line {number}: \"{text}\" is not name = number")
        if parts[0] in values:
            raise InputError(f"{path} line {number}: {parts[0]} is set twice")
        values[parts[0]] = float(parts[1])
    missing = [name for name in required if name not in values]
    if missing:
        raise InputError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_oscillator(path):
    # Every column but frequency_hz and total is a source.
    table = read_table(path, ("frequency_hz", "total"))
    sources = [name for name in table if name not in ("frequency_hz", "total")]
    if not sources:
        raise InputError(f"{path}: no source column beside total")
    total = table["total"]
    if np.any(total <= 0):
        raise InputError(f"{path}: total is not positive everywhere")
    summed = sum(table[name] for name in sources)
    if np.any(np.abs(summed - total) > 0.01 * total):
        raise InputError(f"{path}: total differs from the sum of {', '.join(sources)} by more than 1 %")
    covers(path, table["frequency_hz"], LOW_HZ, HIGH_HZ)
    return table


def read_loop(path, parameters_path):
    table = read_table(path, ("frequency_hz", "z_re", "z_im", "filter", "pump_idle", "pump_on"))
    parameters = read_parameters(parameters_path, ("icp_up_a", "icp_dn_a", "reset_width_s", "reference_hz"))
    edges = sorted(name[: -len("_current_a")] for name in parameters if name.endswith("_current_a"))
    for edge in edges:
        if edge.split("_")[0] not in ("pfd", "divider"):
            raise InputError(f"{parameters_path}: edge {edge} belongs to no reference-side source")
        if edge not in table:
            raise InputError(f"{path}: no column for edge {edge}")
        for key in ("capacitance_f", "swing_v"):
            if f"{edge}_{key}" not in parameters:
                raise InputError(f"{parameters_path}: no value for {edge}_{key}")
    if "buffer" in table:
        for key in ("buffer_gain", "buffer_frequency_hz"):
            if key not in parameters:
                raise InputError(f"{parameters_path}: no value for {key}")
    for name, column in table.items():
        if name not in ("z_re", "z_im") and np.any(column < 0):
            raise InputError(f"{path}: {name} is negative")
    frequency = table["frequency_hz"]
    covers(path, frequency, LOW_HZ, HIGH_HZ)
    covers(path, frequency, *WHITE_BAND_HZ)
    return table, parameters, edges


def covers(path, frequency, low, high):
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise InputError(f"{path}: rows run from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"{low:.4g} to {high:.4g} Hz is needed")


# INTERPOLATION AND INTEGRAL

def interpolate(f_new, f, values):
    """Log-log for a positive column, so that a power law is kept exactly; linear in log f otherwise."""
    f_new = np.asarray(f_new, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.all(values > 0):
        return np.exp(np.interp(np.log(f_new), np.log(f), np.log(values)))
    return np.interp(np.log(f_new), np.log(f), values)


def interpolate_complex(f_new, f, z):
    """Magnitude log-log and unwrapped phase linear in log f, exact for Z = k s^n."""
    magnitude = interpolate(f_new, f, np.abs(z))
    phase = np.interp(np.log(f_new), np.log(f), np.unwrap(np.angle(z)))
    return magnitude * np.exp(1j * phase)


def integrate(f, values, low, high):
    if not f[0] <= low < high <= f[-1]:
        raise InputError(f"the integral from {low:.4g} to {high:.4g} Hz lies outside {f[0]:.4g} to {f[-1]:.4g} Hz")
    inside = (f > low) & (f < high)
    grid = np.concatenate(([low], f[inside], [high]))
    level = interpolate(grid, f, values)
    total = 0.0
    for f1, f2, s1, s2 in zip(grid[:-1], grid[1:], level[:-1], level[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def grid(low, high):
    count = int(math.ceil(POINTS_PER_DECADE * math.log10(high / low))) + 1
    return np.geomspace(low, high, count)


# LOOP

def open_loop(f, z, icp, kvco, ratio, delay, doublet=None):
    """L = Icp Z Kvco / (N s) with the PFD's sampling delay, as the gain bench forms it. doublet is
    (fast_share, tau), the oscillator's step response to vctrl."""
    if icp <= 0 or kvco <= 0 or ratio <= 0 or delay < 0:
        raise InputError("Icp, Kvco and N must be positive and the delay not negative")
    s = 2j * math.pi * np.asarray(f)
    gain = icp * z * kvco / (ratio * s) * np.exp(-s * delay)
    if doublet is not None:
        share, tau = doublet
        gain = gain * (1 + s * share * tau) / (1 + s * tau)
    return gain


def crossover(f, gain):
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    for k in range(1, len(f)):
        if magnitude[k - 1] > 1 >= magnitude[k]:
            share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
            frequency = math.exp(math.log(f[k - 1]) + share * math.log(f[k] / f[k - 1]))
            at = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return frequency, 180.0 + math.degrees(at)
    raise InputError("|L| does not fall through 1 in the band")


# PUMP AND EDGES

def white_level(f, noise):
    band = (f >= WHITE_BAND_HZ[0]) & (f <= WHITE_BAND_HZ[1])
    return float(np.mean(noise[band]))


def pump_current(f, noise, duty):
    """Mean noise current of a pump whose output noise is noise while it conducts, a share duty of
    each period. White noise adds an independent charge each pulse, duty * S, and slow noise a
    charge in proportion to the pulse's width, duty^2 * S."""
    white = white_level(f, noise)
    return duty * white + duty ** 2 * np.clip(noise - white, 0, None)


def edge_timing(f, current_noise, current, capacitance, swing, rate):
    """Timing PSD in s^2/Hz of an edge whose node is charged by current into capacitance over half its
    swing. White noise over the edge adds an independent error to each edge, taken at rate a second,
    and slow noise moves every edge by t* dI / I."""
    if current <= 0 or capacitance <= 0 or swing <= 0:
        raise InputError("an edge needs a positive current, capacitance and swing")
    duration = capacitance * swing / 2 / current
    white = white_level(f, current_noise)
    variance = white * duration / (2 * current ** 2)
    slow = (duration / current) ** 2 * np.clip(current_noise - white, 0, None)
    return slow + 2 * variance / rate, math.sqrt(variance)


def buffer_timing(f, voltage_noise, gain, frequency, amplitude):
    """White timing PSD of the buffer's crossings: its output noise over its output slope at the
    crossing, with the tank's amplitude A through the buffer's gain, one crossing a carrier cycle."""
    if gain <= 0 or frequency <= 0 or amplitude <= 0:
        raise InputError("the buffer needs a positive gain, frequency and amplitude")
    slope = gain * 2 * math.pi * frequency * amplitude
    variance = integrate(f, voltage_noise, f[0], f[-1]) / slope ** 2
    return 2 * variance / frequency, math.sqrt(variance)


# BUDGET

def budget(oscillator, loop, parameters, edges, kvco, amplitude, ratio=RATIO, delay=None, doublet=None,
           low=LOW_HZ, high=HIGH_HZ):
    """Output S_phi in rad^2/Hz of each source, on the oscillator table's rows, and the figures."""
    reference = parameters["reference_hz"]
    carrier = ratio * reference
    if delay is None:
        delay = 0.5 / reference
    icp = 0.5 * (parameters["icp_up_a"] + parameters["icp_dn_a"])
    duty = parameters["reset_width_s"] * reference
    if not 0 < duty < 1:
        raise InputError(f"a reset pulse of {parameters['reset_width_s']:.3g} s is not inside the reference period")
    if kvco <= 0:
        raise InputError("Kvco must be positive")

    f_loop = loop["frequency_hz"]
    z_loop = loop["z_re"] + 1j * loop["z_im"]
    pump_on = pump_current(f_loop, loop["pump_on"], duty)
    timing = {}
    spreads = {}
    for edge in edges:
        spectrum, sigma = edge_timing(f_loop, loop[edge], parameters[f"{edge}_current_a"],
                                      parameters[f"{edge}_capacitance_f"], parameters[f"{edge}_swing_v"], reference)
        group = edge.split("_")[0]
        timing[group] = timing.get(group, 0) + spectrum
        spreads[edge] = sigma
    buffer_level = 0.0
    if "buffer" in loop:
        if amplitude is None:
            raise InputError("the buffer needs the tank's amplitude")
        buffer_level, spreads["buffer"] = buffer_timing(f_loop, loop["buffer"], parameters["buffer_gain"],
                                                        parameters["buffer_frequency_hz"], amplitude)

    def shaped(f):
        z = interpolate_complex(f, f_loop, z_loop)
        gain = open_loop(f, z, icp, kvco, ratio, delay, doublet)
        high_pass = np.abs(1 / (1 + gain)) ** 2
        low_pass = np.abs(gain / (1 + gain)) ** 2
        through_vco = (kvco / f) ** 2 * high_pass
        result = {
            "oscillator": interpolate(f, oscillator["frequency_hz"], oscillator["total"]) * high_pass,
            "filter": interpolate(f, f_loop, loop["filter"]) * through_vco,
            "pump": interpolate(f, f_loop, pump_on) * (2 * math.pi * ratio / icp) ** 2 * low_pass
            + (1 - duty) * interpolate(f, f_loop, loop["pump_idle"]) * through_vco,
        }
        for group in ("pfd", "divider"):
            level = interpolate(f, f_loop, timing[group]) if group in timing else np.zeros_like(f)
            result[group] = (2 * math.pi * carrier) ** 2 * level * low_pass
        result["buffer"] = np.full_like(f, (2 * math.pi * carrier) ** 2 * buffer_level)
        result["total"] = sum(result[name] for name in SOURCES)
        return result, gain

    fine = grid(low, high)
    fine_spectra, fine_gain = shaped(fine)
    rows = oscillator["frequency_hz"]
    rows = rows[(rows >= f_loop[0]) & (rows <= f_loop[-1])]
    row_spectra, _ = shaped(rows)
    scale = 1e12 / (2 * math.pi * carrier)
    figures = {"rj_ps": scale * math.sqrt(integrate(fine, fine_spectra["total"], low, high))}
    for name in SOURCES:
        figures[f"rj_{name}_ps"] = scale * math.sqrt(integrate(fine, fine_spectra[name], low, high))
    for offset, label in ((1e6, "1mhz"), (10e6, "10mhz")):
        level = float(interpolate([offset], fine, fine_spectra["total"])[0])
        figures[f"pn_{label}_dbc"] = 10 * math.log10(level / 2)
    bandwidth, margin = crossover(fine, fine_gain)
    figures["bandwidth_mhz"] = bandwidth / 1e6
    figures["phase_margin_deg"] = margin
    figures["pump_duty"] = duty
    for name, sigma in spreads.items():
        figures[f"edge_{name}_fs"] = 1e15 * sigma
    return {"figures": figures, "rows": rows, "spectra": row_spectra}


# OUTPUT

def write_spectra(path, rows, spectra, command):
    with open(path, "w") as handle:
        handle.write(f"# Generated by model/jitter.py ({command}).\n")
        handle.write("# Output phase noise S_phi by source, single-sided, rad^2/Hz. An estimate, not a measurement.\n")
        names = ("total",) + SOURCES
        handle.write("frequency_hz " + " ".join(names) + "\n")
        for index, f in enumerate(rows):
            handle.write(f"{f:.6e} " + " ".join(f"{spectra[name][index]:.6e}" for name in names) + "\n")


FORMATS = {"dbc": "{:.2f}", "ps": "{:.4f}", "fs": "{:.2f}", "mhz": "{:.3f}", "deg": "{:.2f}"}


def format_figure(name, value):
    unit = name.rsplit("_", 1)[-1]
    return f"{name} = " + FORMATS.get(unit, "{:.4g}").format(value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jitter.py")
    parser.add_argument("--oscillator", required=True, help="free-running S_phi by source")
    parser.add_argument("--loop", required=True, help="loop-side noise table of benches/loop_noise.tcl")
    parser.add_argument("--parameters", required=True, help="loop-side values, name = number")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain at the lock point, Hz/V")
    parser.add_argument("--amplitude", type=float, help="tank's differential amplitude, V")
    parser.add_argument("--ratio", type=float, default=RATIO)
    parser.add_argument("--delay", type=float, help="PFD sampling delay, s (half the reference period)")
    parser.add_argument("--doublet", type=float, nargs=2, metavar=("SHARE", "TAU"))
    parser.add_argument("--output", help="phase noise table to write")
    arguments = parser.parse_args(argv)
    try:
        oscillator = read_oscillator(arguments.oscillator)
        loop, parameters, edges = read_loop(arguments.loop, arguments.parameters)
        result = budget(oscillator, loop, parameters, edges, arguments.kvco, arguments.amplitude,
                        arguments.ratio, arguments.delay, arguments.doublet)
    except InputError as error:
        print(f"jitter.py: {error}", file=sys.stderr)
        return 1
    if arguments.output:
        write_spectra(arguments.output, result["rows"], result["spectra"],
                      " ".join(argv if argv is not None else sys.argv[1:]))
    for name, value in result["figures"].items():
        print(format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
