"""Figures of the channel benches, computed from ngspice wrdata tables."""

import math
import re

import numpy as np

ELECTRON = 1.602176634e-19
PHOTON_ELECTRONS = 3000

# the pixel's ADC: 10 bits over 0.5 V
ADC_SPAN_MV = 500.0
ADC_BITS = 10


class MeasureError(Exception):
    """A table or waveform that cannot give the figure."""


def read_table(path, columns):
    """Read a wrdata file into an array of the named column count.

    wrdata writes a scale column before every vector, so a file of n vectors
    has 2n columns. Every row must be complete and finite.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != columns:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table


def read_raw_ascii(path):
    """Vectors of an ngspice ASCII raw file with one real plot, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path} is not an ASCII raw file: {error}") from error
    if any(line.startswith("Flags:") and "complex" in line for line in lines[:values_at]):
        raise MeasureError(f"{path} holds complex data")
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path} holds {len(fields)} values, expected {points * (count + 1)}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


def falling_edges(time, signal, threshold):
    """Times where signal crosses threshold downward, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise MeasureError("time and signal must be equal 1-D vectors")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def held_values(time, output, sample, threshold, delay, window):
    """Output held after each opening of the sample switch.

    The value is the mean of output over [edge + delay, edge + delay + window],
    which must lie inside the record.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    edges = falling_edges(time, sample, threshold)
    if len(edges) == 0:
        raise MeasureError("the sample switch never opened")
    held = []
    for edge in edges:
        start, stop = edge + delay, edge + delay + window
        if stop > time[-1]:
            raise MeasureError(f"record ends at {time[-1]:.4g} s, before the hold at {stop:.4g} s")
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            grid = np.linspace(start, stop, 16)
            held.append(float(np.mean(np.interp(grid, time, output))))
        else:
            held.append(float(np.mean(output[inside])))
    return edges, np.array(held)


def gm_peak(gate, current, half_window=0.010, tolerance=0.01):
    """Gate bias at the maximum of gm averaged over +-half_window.

    current is the stage current into sum against a rising, uniform gate
    sweep. Returns the gate voltage, the gm there, and how far below and
    above it gm stays within tolerance of that value (V).
    """
    gate = np.asarray(gate, dtype=float)
    current = np.asarray(current, dtype=float)
    if gate.ndim != 1 or gate.shape != current.shape or len(gate) < 8:
        raise MeasureError("gate and current must be equal vectors of eight or more points")
    step = np.diff(gate)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * abs(step.mean()):
        raise MeasureError("the gate sweep must rise in equal steps")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the current holds a value that is not finite")
    gm = -np.gradient(current, gate)
    half = int(round(half_window / step.mean()))
    if half < 1 or 2 * half + 1 > len(gate):
        raise MeasureError("the sweep is too short or too coarse for the window")
    average = np.convolve(gm, np.ones(2 * half + 1) / (2 * half + 1), mode="valid")
    peak = int(np.argmax(average)) + half
    if peak in (half, len(gate) - 1 - half):
        raise MeasureError("the gm maximum lies at the end of the sweep")
    level = gm[peak]
    if not level > 0:
        raise MeasureError("no positive gm in the sweep")
    inside = np.abs(gm / level - 1.0) <= tolerance
    low = high = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(gate) - 1 and inside[high + 1]:
        high += 1
    return float(gate[peak]), float(level), float(gate[peak] - gate[low]), float(gate[high] - gate[peak])


def rest_point(gate, current, offset, half_window=0.010):
    """Rest point offset above the gm peak, away from the load knee.

    Returns the gate voltage, gm there, and the knee margin: how far the rest
    point lies above the gate voltage where gm has fallen to half its peak
    on the knee side (V).
    """
    peak, level, _, _ = gm_peak(gate, current, half_window)
    if not offset >= 0:
        raise MeasureError(f"rest offset {offset} must not be negative")
    gate = np.asarray(gate, dtype=float)
    gm = -np.gradient(np.asarray(current, dtype=float), gate)
    vrst = peak + offset
    if vrst > gate[-1]:
        raise MeasureError("the rest point lies past the end of the sweep")
    below = np.nonzero((gate < peak) & (gm < 0.5 * level))[0]
    if len(below) == 0:
        raise MeasureError("gm never falls to half its peak on the knee side")
    knee = float(gate[below[-1]])
    return float(vrst), float(np.interp(vrst, gate, gm)), float(vrst - knee)


def signals_mv(held, baseline):
    """Signal of each frame: the held output of the empty frame minus the frame's own."""
    return (baseline - np.asarray(held, dtype=float)) * 1e3


def frame_figures(held, empty_index, photon_index, after_index):
    """One-photon signal and recovery from the frame sequence.

    recovery_mv is the magnitude of the difference between the empty frame
    after full scale and the empty frame before it, because a tail of either
    sign is a memory of the previous frame.
    """
    held = np.asarray(held, dtype=float)
    needed = max(empty_index, photon_index, after_index)
    if len(held) <= needed:
        raise MeasureError(f"{len(held)} held values, frame {needed} is missing")
    one_photon = (held[empty_index] - held[photon_index]) * 1e3
    recovery = abs(held[after_index] - held[empty_index]) * 1e3
    return {"one_photon_mv": one_photon, "recovery_mv": recovery}


def transfer_figures(photons, signal_mv):
    """Figures of a transfer sweep, signal in mV against photons per frame.

    The small-signal gain is the one-photon signal. The end gain is the rise
    from 900 to 1000 photons per photon over that gain.
    """
    photons = np.asarray(photons, dtype=float)
    signal_mv = np.asarray(signal_mv, dtype=float)
    if photons.shape != signal_mv.shape or len(photons) < 3:
        raise MeasureError("photons and signal must be equal vectors of three or more points")
    if np.any(np.diff(photons) <= 0):
        raise MeasureError("photon counts must increase")
    for needed in (0, 1, 900, 1000):
        if needed not in photons:
            raise MeasureError(f"the sweep has no point at {needed} photons")
    at = dict(zip(photons.tolist(), signal_mv.tolist()))
    one_photon = at[1.0] - at[0.0]
    if one_photon <= 0:
        raise MeasureError(f"one photon gives {one_photon:.4g} mV, no small-signal gain to refer to")
    end_gain = (at[1000.0] - at[900.0]) / 100.0 / one_photon
    return {
        "one_photon_mv": one_photon,
        "least_rise_mv": float(np.min(np.diff(signal_mv))),
        "full_scale_mv": at[1000.0] - at[0.0],
        "end_gain_ratio": end_gain,
    }


def sqrt_slope_ratio(photons, signal_mv, first=30):
    """Least ratio of the curve's secant slopes to the square-root code-step bound.

    A code step under sqrt(n)/4 photons needs an incremental gain of at least
    4 LSB / sqrt(n), whose integral is 8 LSB sqrt(n). For neighbouring sweep
    points n1 < n2 with n1 >= first, the ratio is the signal rise over that
    integral's rise, (s2 - s1) / (8 LSB (sqrt(n2) - sqrt(n1))), exact for a
    square-root curve. Returns the least ratio and the pair where it falls.
    """
    photons = np.asarray(photons, dtype=float)
    signal_mv = np.asarray(signal_mv, dtype=float)
    if photons.ndim != 1 or photons.shape != signal_mv.shape:
        raise MeasureError("photons and signal must be equal 1-D vectors")
    if not np.all(np.isfinite(signal_mv)) or not np.all(np.isfinite(photons)):
        raise MeasureError("the curve holds a value that is not finite")
    if np.any(np.diff(photons) <= 0):
        raise MeasureError("photon counts must increase")
    inside = photons >= first
    if inside.sum() < 2:
        raise MeasureError(f"the sweep has fewer than two points from {first} photons")
    lsb = ADC_SPAN_MV / 2**ADC_BITS
    count, value = photons[inside], signal_mv[inside]
    ratios = np.diff(value) / (8 * lsb * np.diff(np.sqrt(count)))
    worst = int(np.argmin(ratios))
    return float(ratios[worst]), (float(count[worst]), float(count[worst + 1]))


def cds_weight(frequency, window):
    """Squared transfer of the flip-capacitor filter from the integrator output.

    The held value is [v(3T) - v(2T)] - [v(T) - v(0)] of the integrator output,
    so |H|^2 = 16 sin^4(wT/2) cos^2(wT/2).
    """
    half_phase = np.pi * np.asarray(frequency, dtype=float) * window
    return 16.0 * np.sin(half_phase) ** 4 * np.cos(half_phase) ** 2


def integrate_log(frequency, density):
    """Trapezoidal integral of a density over a rising frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise over two or more points")
    return float(np.trapezoid(density, frequency))


def enc_electrons(frequency, output_psd, charge_gain, window):
    """ENC from the integrator output's noise density (V^2/Hz).

    charge_gain is the held signal per electron (V/e) of the same run.
    """
    if not charge_gain > 0:
        raise MeasureError(f"charge gain {charge_gain} must be positive")
    variance = integrate_log(frequency, np.asarray(output_psd) * cds_weight(frequency, window))
    if variance < 0:
        raise MeasureError("negative noise variance")
    return math.sqrt(variance) / charge_gain


def noise_shares(frequency, contributions, window):
    """Weighted variance of each named contribution, as a share of their sum."""
    weight = cds_weight(frequency, window)
    variance = {name: integrate_log(frequency, np.asarray(psd) * weight) for name, psd in contributions.items()}
    total = sum(variance.values())
    if not total > 0:
        raise MeasureError("the contributions add up to no noise")
    return {name: value / total for name, value in variance.items()}


def noise_sources(vectors, split=()):
    """Output noise densities grouped by block, with their flicker parts.

    A device under the channel instance xchan counts to its block (the next
    instance name), or to its own group when its path is in split; anything
    outside the channel counts as bench. Returns {group: (total, flicker)}
    and checks that the groups add up to onoise_spectrum.
    """
    groups = {}

    def add(path, density, flicker):
        tokens = path.split(".")
        group = "bench"
        if "xchan" in tokens:
            inner = tokens[tokens.index("xchan") + 1:]
            group = inner[0] if inner else "bench"
            for name in split:
                if ".".join(inner).startswith(name):
                    group = name.replace(".", "_")
        total, flicker_sum = groups.get(group, (0.0, 0.0))
        if flicker:
            groups[group] = (total, flicker_sum + density)
        else:
            groups[group] = (total + density, flicker_sum)

    for name, density in vectors.items():
        if name.startswith("onoise.m."):
            body = name[len("onoise.m."):]
            if body.endswith(".1overf"):
                add(body.rsplit(".", 2)[0], density, True)
            elif re.search(r"\.m[a-z0-9_]+$", body):
                add(body.rsplit(".", 1)[0], density, False)
        elif name.startswith("onoise_") and name != "onoise_spectrum":
            body = name[len("onoise_"):]
            if body.endswith("_1overf"):
                add(body[: -len("_1overf")], density, True)
            elif not body.endswith("_thermal"):
                add(body, density, False)
    if "onoise_spectrum" not in vectors or not groups:
        raise MeasureError("no output noise spectrum or no sources")
    total = sum(value[0] for value in groups.values())
    spectrum = vectors["onoise_spectrum"]
    if np.max(np.abs(total - spectrum) / np.maximum(spectrum, 1e-300)) > 0.02:
        raise MeasureError("the noise sources do not add up to the output spectrum")
    return groups
