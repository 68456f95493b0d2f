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


def time_series(time, values, name="signal"):
    """time and values as equal 1-D float vectors, time strictly rising."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasureError(f"time and {name} must be equal 1-D vectors")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, values


def falling_edges(time, signal, threshold):
    """Times where signal crosses threshold downward, linearly interpolated."""
    time, signal = time_series(time, signal)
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


def reference_for_level(current, level, target, step):
    """Reference current that sets the generated level to target, rounded to a whole number of steps.

    current is a rising sweep and level falls along it. The level must cross
    target inside the sweep and fall at every point near the crossing.
    """
    current = np.asarray(current, dtype=float)
    level = np.asarray(level, dtype=float)
    if current.ndim != 1 or current.shape != level.shape or len(current) < 4:
        raise MeasureError("current and level must be equal vectors of four or more points")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(level))):
        raise MeasureError("the reference sweep holds a value that is not finite")
    if np.any(np.diff(current) <= 0):
        raise MeasureError("the reference current must rise along the sweep")
    if not step > 0:
        raise MeasureError(f"reference step {step} must be positive")
    below = np.nonzero(level <= target)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"the level does not cross {target:.4f} V inside the sweep")
    index = below[0]
    near = slice(max(index - 3, 0), min(index + 4, len(level)))
    if np.any(np.diff(level[near]) >= 0):
        raise MeasureError("the level does not fall with the reference current near the crossing")
    fraction = (level[index - 1] - target) / (level[index - 1] - level[index])
    exact = current[index - 1] + fraction * (current[index] - current[index - 1])
    return float(round(exact / step) * step)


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


def frame_supply(time, current, starts, period):
    """Mean supply current over each frame [start, start + period].

    current is what the channel draws from its supply, so a frame whose mean
    is not positive means a swapped sign or a dead supply and fails.
    """
    time, current = time_series(time, current, "current")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the supply current holds a value that is not finite")
    if not period > 0:
        raise MeasureError(f"frame period {period} must be positive")
    means = []
    for start in np.atleast_1d(np.asarray(starts, dtype=float)):
        stop = start + period
        if start < time[0] or stop > time[-1]:
            raise MeasureError(f"frame {start:.4g} to {stop:.4g} s lies outside the record")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(grid, time, current)
        mean = float(np.trapezoid(values, grid) / period)
        if not mean > 0:
            raise MeasureError(f"the frame from {start:.4g} s draws {mean:.4g} A from the supply")
        means.append(mean)
    return np.array(means)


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


ADC_LSB_MV = ADC_SPAN_MV / 2**ADC_BITS
# the square-root rule starts where it meets the low rule (sqrt(4) / 4 = 0.5 photon)
SQRT_RULE_FROM = 4


def code_steps(photons, signal_mv, lsb_mv=ADC_LSB_MV):
    """Code steps referred to photons on a fine grid of the transfer curve.

    low is the largest step up to SQRT_RULE_FROM photons, LSB over the secant
    slope of each interval. sqrt_ratio is the largest step over sqrt(n) from
    there on, 2 LSB (sqrt(n2) - sqrt(n1)) / (s2 - s1) for each interval, which
    is exact on a square-root curve. A curve that fails to rise gives an
    infinite step.
    """
    photons = np.asarray(photons, dtype=float)
    signal_mv = np.asarray(signal_mv, dtype=float)
    if photons.ndim != 1 or photons.shape != signal_mv.shape or len(photons) < 2:
        raise MeasureError("photons and signal must be equal 1-D vectors of two or more points")
    if not np.all(np.isfinite(signal_mv)) or not np.all(np.isfinite(photons)):
        raise MeasureError("the curve holds a value that is not finite")
    if np.any(np.diff(photons) <= 0):
        raise MeasureError("photon counts must increase")
    if photons[0] > 0 or photons[-1] < SQRT_RULE_FROM:
        raise MeasureError(f"the grid must run from 0 to at least {SQRT_RULE_FROM} photons")
    rise = np.diff(signal_mv)
    first, second = photons[:-1], photons[1:]
    with np.errstate(divide="ignore"):
        step = np.where(rise > 0, lsb_mv * np.diff(photons) / np.where(rise > 0, rise, 1), np.inf)
        ratio = np.where(rise > 0, 2 * lsb_mv * (np.sqrt(second) - np.sqrt(first)) / np.where(rise > 0, rise, 1),
                         np.inf)
    low = second <= SQRT_RULE_FROM
    high = first >= SQRT_RULE_FROM
    if not high.any():
        raise MeasureError(f"the grid has no interval from {SQRT_RULE_FROM} photons")
    worst = int(np.flatnonzero(high)[np.argmax(ratio[high])])
    return {"low": float(np.max(step[low])), "sqrt_ratio": float(ratio[worst]), "sqrt_at": float(first[worst])}


def agreement(photons, model_mv, transistor_mv):
    """Largest gap between model and transistor signals, in percent of the transistor's full scale.

    Full scale is the transistor signal at the last count. Returns the figure
    and the count where the gap is largest.
    """
    photons = np.asarray(photons, dtype=float)
    model_mv = np.asarray(model_mv, dtype=float)
    transistor_mv = np.asarray(transistor_mv, dtype=float)
    if not (photons.shape == model_mv.shape == transistor_mv.shape) or len(photons) < 2:
        raise MeasureError("photons, model and transistor signals must be equal vectors")
    if not (np.all(np.isfinite(model_mv)) and np.all(np.isfinite(transistor_mv))):
        raise MeasureError("a signal holds a value that is not finite")
    full_scale = transistor_mv[-1]
    if not full_scale > 0:
        raise MeasureError(f"the transistor full scale is {full_scale:.4g} mV")
    gap = np.abs(model_mv - transistor_mv)
    worst = int(np.argmax(gap))
    return float(100 * gap[worst] / full_scale), float(photons[worst])


def triangle_sweep(level, currents, down, up, grid, slope):
    """Static currents and capacitances from a sweep down and back up at the same slope.

    For each current (into a node driven by the sweep, or into another node),
    the two halves are interpolated onto the grid of levels. Half their sum is
    the static current, and half their difference over the slope is the
    capacitance between the swept node and where the current is measured.
    """
    level = np.asarray(level, dtype=float)
    grid = np.asarray(grid, dtype=float)
    down, up = np.asarray(down, dtype=bool), np.asarray(up, dtype=bool)
    if not slope > 0:
        raise MeasureError("the slope must be positive")
    if down.sum() < 3 or up.sum() < 3:
        raise MeasureError("each half of the sweep needs three or more points")
    for half, name, sign in ((down, "down", -1), (up, "up", 1)):
        steps = np.diff(level[half])
        if np.any(steps * sign <= 0):
            raise MeasureError(f"the sweep {name} is not monotonic")
        if grid.min() < level[half].min() or grid.max() > level[half].max():
            raise MeasureError(f"the grid leaves the sweep {name}")
    static, capacitance = [], []
    for current in currents:
        current = np.asarray(current, dtype=float)
        if current.shape != level.shape or not np.all(np.isfinite(current)):
            raise MeasureError("a current is not a finite vector as long as the levels")
        falling = np.interp(grid, level[down][::-1], current[down][::-1])
        rising = np.interp(grid, level[up], current[up])
        static.append((rising + falling) / 2)
        capacitance.append((rising - falling) / 2 / slope)
    return static, capacitance


def window_steps(time, current, starts, first, second):
    """Charge of each frame's second window less its first, over the window's length.

    starts are the frames' start times, and first and second the windows as
    (from, to) after each start, of equal length. Returns the mean current
    step of each frame.
    """
    time, current, starts = (np.asarray(values, dtype=float) for values in (time, current, starts))
    length = first[1] - first[0]
    if not length > 0 or abs((second[1] - second[0]) - length) > 1e-15:
        raise MeasureError("the two windows must have the same positive length")
    if time.shape != current.shape or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise and match the current")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the current holds a value that is not finite")
    if starts.min() + first[0] < time[0] or starts.max() + second[1] > time[-1]:
        raise MeasureError("a window lies outside the waveform")

    def charge(start, stop):
        grid = np.linspace(start, stop, 2001)
        return np.trapezoid(np.interp(grid, time, current), grid)

    return np.array([(charge(start + second[0], start + second[1]) - charge(start + first[0], start + first[1]))
                     / length for start in starts])


def charge_from_capacitance(levels, capacitance, rest):
    """Charge taken from a node against its voltage, from its capacitance at each level.

    The charge is zero at rest and grows as the node falls below it. Returns
    charge (rising) and voltage.
    """
    levels = np.asarray(levels, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    if levels.shape != capacitance.shape or len(levels) < 2:
        raise MeasureError("levels and capacitance must be equal vectors of two or more points")
    if not np.all(np.isfinite(capacitance)) or np.any(capacitance <= 0):
        raise MeasureError("the capacitance must be finite and positive")
    order = np.argsort(levels)
    levels, capacitance = levels[order], capacitance[order]
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels repeat")
    if not levels[0] <= rest <= levels[-1]:
        raise MeasureError(f"rest {rest:.4g} V lies outside the levels")
    stored = np.concatenate([[0.0], np.cumsum(np.diff(levels) * (capacitance[1:] + capacitance[:-1]) / 2)])
    at_rest = float(np.interp(rest, levels, stored))
    return (at_rest - stored)[::-1], levels[::-1]


def current_weight(frequency, window):
    """Weight of a current into sum, applied to its spectrum at the integrator output.

    The held value is [v(3T) - v(2T)] - [v(T) - v(0)] of the integrator output,
    whose squared transfer is 64 sin^4(pi f T) cos^2(pi f T).
    """
    phase = np.pi * np.asarray(frequency, dtype=float) * window
    return 64.0 * np.sin(phase) ** 4 * np.cos(phase) ** 2


def input_weight(frequency, window, ratio, conductance_over_cf, live=1.0, charge=1.0):
    """Weight of a voltage on sum (the OTA input) in the held value.

    A voltage s on sum enters as (1+a) s(3T) - a s(2T) - a s(T) + a s(0), and
    the current that it drives through the conductance g at sum is integrated
    like signal, adding (g/Cf) times the integral of s over the second window
    less that over the first. Both come from the same s, so their transfers
    add before squaring. ratio is a = C_sum / Cf.
    """
    return np.abs(input_transfer(frequency, window, ratio, conductance_over_cf, live, charge)) ** 2


def ota_input_weight(frequency, window, ratio, conductance_over_cf, live=1.0, charge=1.0):
    """Weight of a voltage on sum, applied to its spectrum at ota_out.

    Such a voltage reaches ota_out as 1 + a + g / (j w Cf), so its held
    weight (input_weight) is divided by that gain squared.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * np.where(frequency > 0, frequency, 1.0)
    noise_gain = 1 + ratio + conductance_over_cf / (1j * omega)
    return input_weight(frequency, window, ratio, conductance_over_cf, live, charge) / np.abs(noise_gain) ** 2


def input_transfer(frequency, window, ratio, conductance_over_cf, live=1.0, charge=1.0):
    """Complex transfer of a voltage on sum to the held value (see input_weight).

    Every term but the direct s(3T) reaches the held value as charge on Cf,
    which follows sum only through the switches in series with it, so those
    terms are filtered by charge (the voltage across Cf over its ideal value).
    The terms of the second window are still moving when the sample opens at
    3T, so they pass the follower and sample switch, whose transfer relative
    to DC is live. The terms held on Cf since T are settled by then.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * frequency
    z = np.exp(1j * omega * window)
    safe = np.where(omega > 0, omega, 1.0)
    held = -ratio * z**2 - ratio * z + ratio - np.where(omega > 0, conductance_over_cf * (z - 1) / (1j * safe), 0.0)
    moving = ratio * z**3 + np.where(omega > 0, conductance_over_cf * (z**3 - z**2) / (1j * safe), 0.0)
    return charge * held + live * (z**3 + charge * moving)


def sum_current_weight(frequency, window, ratio, conductance_over_cf, cf, to_sum, to_ota, live=1.0, charge=1.0):
    """Weight of a current into sum, applied to its spectrum at ota_out.

    to_sum and to_ota are the closed-loop transfers (V/A) of a current into
    sum to sum and to ota_out. The held value takes the current's integral
    over the second window less that over the first, divided by Cf, plus the
    voltage that it leaves on sum (the OTA's input error), weighted as any
    voltage on sum. live and charge are as in input_transfer.
    """
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * np.pi * np.where(frequency > 0, frequency, 1.0)
    z = np.exp(1j * omega * window)
    integrated = charge * ((z - 1) - live * (z**3 - z**2)) / (1j * omega * cf)
    voltage = input_transfer(frequency, window, ratio, conductance_over_cf, live, charge)
    held = integrated + voltage * np.asarray(to_sum, dtype=complex)
    return np.abs(held) ** 2 / np.abs(np.asarray(to_ota, dtype=complex)) ** 2


def input_coefficients(frequency, ratio_to_sum, low, high):
    """a = C_sum / Cf and g / Cf from the AC ratio of ota_out to sum.

    In the second integration ota_out = s (1 + a + g / (j w Cf)) for any
    voltage s on sum that is not a current into it, so the real part gives a
    and the imaginary part g / Cf. Returns their medians over the band from
    low to high, and their values at every point of the band for
    coefficient_effect.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio_to_sum = np.asarray(ratio_to_sum, dtype=complex)
    if frequency.shape != ratio_to_sum.shape or not np.all(np.isfinite(ratio_to_sum)):
        raise MeasureError("frequency and the ratio of ota_out to sum must be equal, finite vectors")
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 3:
        raise MeasureError(f"fewer than three points between {low:.3g} and {high:.3g} Hz")
    ratio = ratio_to_sum[band].real - 1.0
    conductance = -2 * np.pi * frequency[band] * ratio_to_sum[band].imag
    a, g = float(np.median(ratio)), float(np.median(conductance))
    if a < 0:
        raise MeasureError(f"C_sum / Cf is negative ({a:.3g})")
    return a, g, ratio, conductance


def coefficient_effect(variance, ratios, conductances, limit=0.1):
    """Largest relative change of a held variance as a and g / Cf move over their band.

    variance(a, g) is the held variance with a = C_sum / Cf and g / Cf. It is
    taken with each coefficient at its least and its largest value in the
    band and compared with the medians. A fit whose spread moves the variance
    by more than limit is not flat enough to weight with.
    """
    ratios = np.asarray(ratios, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if ratios.size == 0 or conductances.size == 0 or not (np.all(np.isfinite(ratios))
                                                          and np.all(np.isfinite(conductances))):
        raise MeasureError("a and g / Cf need finite values over the band")
    base = variance(float(np.median(ratios)), float(np.median(conductances)))
    if not base > 0:
        raise MeasureError(f"the held variance at the median coefficients is {base:.4g}")
    effect = max(abs(variance(a, g) / base - 1) for a in (ratios.min(), ratios.max())
                 for g in (conductances.min(), conductances.max()))
    if not effect <= limit:
        raise MeasureError(f"a ({np.ptp(ratios):.3g} spread) and g/Cf ({np.ptp(conductances):.3g} /s spread) move "
                           f"the held variance by {100 * effect:.3g} % over the band, more than {100 * limit:.3g} %")
    return float(effect)


def integrate_log(frequency, density):
    """Trapezoidal integral of a density over a rising frequency grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise over two or more points")
    return float(np.trapezoid(density, frequency))


def weighted_variance(frequency, density, weight):
    """Held variance of a spectrum under a weight; it must not be negative."""
    variance = integrate_log(frequency, np.asarray(density) * np.asarray(weight))
    if variance < 0:
        raise MeasureError("negative noise variance")
    return variance


def enc_electrons(variance, charge_gain):
    """ENC of a held variance (V^2) with the held signal per electron (V/e)."""
    if not charge_gain > 0:
        raise MeasureError(f"charge gain {charge_gain} must be positive")
    if not variance >= 0:
        raise MeasureError(f"variance {variance} must not be negative")
    return math.sqrt(variance) / charge_gain


def noise_sources(vectors, split=()):
    """Output noise densities grouped by block, with their flicker parts.

    A device under the channel instance xchan counts to its block (the next
    instance name), or to its own group when its path is in split; anything
    outside the channel counts as bench. split is a sequence of paths, each
    its own group, or a mapping of paths to group names, so that the fingers
    of one device in an extracted netlist add up. Returns {group: (total,
    flicker)} and checks that the groups add up to onoise_spectrum.
    """
    if not isinstance(split, dict):
        split = {name: name.replace(".", "_") for name in split}
    groups = {}

    def within(path, name):
        return path == name or path.startswith(name + ".")

    def add(path, density, flicker):
        tokens = path.split(".")
        group = "bench"
        inner = []
        if "xchan" in tokens:
            inner = tokens[tokens.index("xchan") + 1:]
            group = inner[0] if inner else "bench"
        for name, named_group in split.items():
            if within(path, name) or within(".".join(inner), name):
                group = named_group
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


def switch_drive(overdrives):
    """Gate overdrive of a switch: the largest of its devices' (V).

    Each device's overdrive is its gate-source voltage less its threshold,
    taken against the lower channel terminal of an NMOS and the higher of a
    PMOS, so the switch conducts wherever the result is positive.
    """
    overdrives = [np.asarray(value, dtype=float) for value in overdrives]
    if not overdrives or any(value.shape != overdrives[0].shape or value.ndim != 1 for value in overdrives):
        raise MeasureError("a switch needs one or more overdrive vectors of equal length")
    return np.max(np.vstack(overdrives), axis=0)


def on_spans(time, drive):
    """(start, stop) of every span where drive is positive.

    A span still open at an end of the record runs to that end. A drive
    that never turns on and off again inside the record fails.
    """
    time, drive = time_series(time, drive, "drive")
    if not np.all(np.isfinite(drive)):
        raise MeasureError("the drive holds a value that is not finite")
    rises = falling_edges(time, -drive, 0.0)
    falls = falling_edges(time, drive, 0.0)
    if len(rises) == 0 or len(falls) == 0:
        raise MeasureError("the switch does not both close and open in the record")
    starts = list(rises)
    stops = list(falls)
    if drive[0] > 0:
        starts.insert(0, time[0])
    if drive[-1] > 0:
        stops.append(time[-1])
    if len(starts) != len(stops):
        raise MeasureError("closings and openings of the switch do not pair up")
    return np.column_stack([starts, stops])


def least_gap(time, first, second):
    """Least time between one switch opening and the other closing (s).

    first and second are the switches' gate overdrives. Both orders count,
    and a negative gap is the length of an overlap.
    """
    spans_first = on_spans(time, first)
    spans_second = on_spans(time, second)
    later_start = np.maximum(spans_first[:, None, 0], spans_second[None, :, 0])
    earlier_stop = np.minimum(spans_first[:, None, 1], spans_second[None, :, 1])
    return float(np.min(later_start - earlier_stop))


def handover_gaps(time, first, second):
    """Every gap from one switch opening to the other closing next (s).

    For each closing of either switch, the time since the other one last
    opened, wherever the other one opened before it. Overlaps are left to
    least_gap.
    """
    spans = {"first": on_spans(time, first), "second": on_spans(time, second)}
    gaps = []
    for closing, opening in (("first", "second"), ("second", "first")):
        for start in spans[closing][:, 0]:
            before = spans[opening][:, 1][spans[opening][:, 1] <= start]
            if len(before) and start > time[0]:
                gaps.append(start - before.max())
    if not gaps:
        raise MeasureError("the two switches never hand over")
    return np.array(gaps)


def value_change(time, signal, reference, instant):
    """signal at instant less signal at reference, both inside the record."""
    time, signal = time_series(time, signal)
    for moment in (reference, instant):
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{moment:.4g} s lies outside the record")
    return float(np.interp(instant, time, signal) - np.interp(reference, time, signal))


def span_ending(spans, start, stop):
    """The one span that ends inside [start, stop]."""
    spans = np.asarray(spans, dtype=float)
    inside = [span for span in spans if start <= span[1] <= stop]
    if len(inside) != 1:
        raise MeasureError(f"{len(inside)} spans end between {start:.4g} s and {stop:.4g} s, expected one")
    return inside[0]


def tian_loop_gain(voltage_amp, voltage_out, probe_current):
    """Loop gain from Tian's two injections at a probe between ota_out and the OTA.

    voltage_amp and voltage_out are the probe's two ends in the run with the
    series voltage injection, probe_current the current through the probe
    towards the OTA in the run with 1 A injected into ota_out.
    """
    voltage_amp = np.asarray(voltage_amp, dtype=complex)
    voltage_out = np.asarray(voltage_out, dtype=complex)
    probe_current = np.asarray(probe_current, dtype=complex)
    if not voltage_amp.shape == voltage_out.shape == probe_current.shape:
        raise MeasureError("the probe vectors differ in length")
    if np.any(voltage_out == 0) or np.any(probe_current == 1):
        raise MeasureError("a probe vector is degenerate")
    by_voltage = -voltage_amp / voltage_out
    by_current = probe_current / (1 - probe_current)
    return (by_voltage * by_current - 1) / (by_voltage + by_current + 2)


def phase_margin(frequency, loop):
    """Phase margin (degrees) and crossover (Hz) of a complex loop gain.

    The phase is unwrapped from the first point, which must show negative
    feedback (within 135 degrees of zero, since a loop through Cf and the
    conductance at sum starts near +90 degrees). The crossover is the last
    fall through 0 dB, interpolated in log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 3:
        raise MeasureError("frequency and loop gain must be equal vectors of three or more points")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop)):
        raise MeasureError("frequency must rise and the loop gain must be finite")
    magnitude = np.abs(loop)
    if not np.max(magnitude) > 1:
        raise MeasureError("the loop gain never rises above 0 dB")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 135:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, not a negative feedback loop")
    above = magnitude > 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise MeasureError("the loop gain never falls through 0 dB")
    index = falls[-1]
    decibels = 20 * np.log10(magnitude[index:index + 2])
    fraction = decibels[0] / (decibels[0] - decibels[1])
    logf = np.log10(frequency[index:index + 2])
    crossover = 10 ** (logf[0] + fraction * (logf[1] - logf[0]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    return 180.0 + crossing_phase, crossover


def worst_margin(margins):
    """The configuration with the least phase margin, from {name: degrees}."""
    if not margins:
        raise MeasureError("no loop configuration was measured")
    name = min(margins, key=margins.get)
    return name, margins[name]
