import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# tables

def test_read_table_known_file():
    table = measure.read_table(CASES / "wave_good.txt", 4)
    assert table.shape == (5, 4)
    assert table[2, 1] == pytest.approx(0.61)


@pytest.mark.parametrize("name", ["wave_truncated.txt", "wave_garbled.txt", "wave_empty.txt", "wave_nan.txt"])
def test_read_table_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name, 4)


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 4)


# held values

def frame_wave(levels, threshold_swap=False):
    """Output steps to a new level at each sample opening, 100 ns frames."""
    time = np.arange(0, len(levels) * 100e-9, 0.5e-9)
    sample = np.where((time % 100e-9) < 60e-9, 1.8, 0.0)
    output = np.zeros_like(time)
    for index, level in enumerate(levels):
        output[time >= index * 100e-9 + 30e-9] = level
    if threshold_swap:
        sample = 1.8 - sample
    return time, output, sample


def test_held_values_read_after_falling_edge():
    levels = [0.60, 0.597, 0.40, 0.60]
    time, output, sample = frame_wave(levels)
    edges, held = measure.held_values(time, output, sample, 0.9, delay=5e-9, window=20e-9)
    assert np.allclose(edges, np.arange(4) * 100e-9 + 60e-9, atol=0.3e-9)
    assert np.allclose(held, levels)


def test_held_values_swapped_polarity_gives_other_edges():
    time, output, sample = frame_wave([0.6, 0.5, 0.4, 0.3], threshold_swap=True)
    edges, _ = measure.held_values(time, output, sample, 0.9, delay=5e-9, window=20e-9)
    assert not np.allclose(edges[:3] % 100e-9, 60e-9, atol=1e-9)


def test_held_values_record_too_short_fails():
    time, output, sample = frame_wave([0.6, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.held_values(time, output, sample, 0.9, delay=30e-9, window=20e-9)


def test_held_values_no_edge_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(measure.MeasureError):
        measure.held_values(time, time, np.zeros_like(time), 0.9, delay=1e-9, window=1e-9)


def test_falling_edges_rejects_time_going_back():
    with pytest.raises(measure.MeasureError):
        measure.falling_edges([0, 2, 1], [1, 0, 1], 0.5)


# frame figures

def test_frame_figures_known_answer():
    held = [0.650, 0.600, 0.597, 0.300, 0.6012]
    figures = measure.frame_figures(held, 1, 2, 4)
    assert figures["one_photon_mv"] == pytest.approx(3.0, abs=1e-9)
    assert figures["recovery_mv"] == pytest.approx(1.2, abs=1e-9)


def test_frame_figures_flipped_sign_goes_negative():
    held = [0.650, 0.600, 0.603, 0.900, 0.600]
    assert measure.frame_figures(held, 1, 2, 4)["one_photon_mv"] == pytest.approx(-3.0, abs=1e-9)


@pytest.mark.parametrize("tail", [+4.8e-3, -4.8e-3])
def test_recovery_is_a_magnitude_for_either_sign(tail):
    held = [0.65, 0.60, 0.597, 0.30, 0.60 + tail]
    assert measure.frame_figures(held, 1, 2, 4)["recovery_mv"] == pytest.approx(4.8, abs=1e-9)


def test_frame_figures_missing_frame_fails():
    with pytest.raises(measure.MeasureError):
        measure.frame_figures([0.6, 0.6, 0.597], 1, 2, 4)



# supply current of a frame

def lit_frame_current(first_lit):
    """370 uA, and 250 uA more for 90 ns (1 ns edges) in the lit one of two 222 ns frames."""
    time = np.linspace(0, 444e-9, 44401)
    start = (222e-9 if not first_lit else 0.0) + 60e-9
    rise = np.clip((time - start + 0.5e-9) / 1e-9, 0, 1)
    fall = np.clip((start + 90e-9 + 0.5e-9 - time) / 1e-9, 0, 1)
    return time, 370e-6 + 250e-6 * np.minimum(rise, fall)


@pytest.mark.parametrize("first_lit", [False, True])
def test_frame_supply_known_answer_in_either_order(first_lit):
    time, current = lit_frame_current(first_lit)
    empty, lit = 370e-6, 370e-6 + 250e-6 * 90 / 222
    means = measure.frame_supply(time, current, [0.0, 222e-9], 222e-9)
    expected = [lit, empty] if first_lit else [empty, lit]
    assert means == pytest.approx(expected, rel=1e-4)


def test_frame_supply_frame_between_samples():
    time = np.linspace(0, 100e-9, 101)
    current = np.where(time < 49.5e-9, 100e-6, 300e-6)
    # 10.25 ns at 100 uA, 1 ns ramp to 300 uA (200 uA on average), 38.75 ns at 300 uA: 12850 uA ns over 50 ns
    mean = measure.frame_supply(time, current, 38.75e-9, 50e-9)[0]
    assert mean == pytest.approx(257e-6, rel=1e-6)


def test_frame_supply_swapped_sign_fails():
    time, current = lit_frame_current(False)
    with pytest.raises(measure.MeasureError):
        measure.frame_supply(time, -current, [0.0], 222e-9)


def test_frame_supply_frame_past_record_fails():
    time, current = lit_frame_current(False)
    with pytest.raises(measure.MeasureError):
        measure.frame_supply(time, current, [0.0, 230e-9], 222e-9)


def test_frame_supply_garbled_current_fails():
    time, current = lit_frame_current(False)
    current[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.frame_supply(time, current, [0.0], 222e-9)

# transfer figures

PHOTONS = [0, 1, 3, 10, 20, 35, 50, 100, 200, 400, 700, 900, 1000]


def sqrt_curve(scale):
    return scale * np.sqrt(np.array(PHOTONS, dtype=float))


def test_transfer_square_root_known_answer():
    figures = measure.transfer_figures(PHOTONS, sqrt_curve(5.0))
    assert figures["one_photon_mv"] == pytest.approx(5.0)
    assert figures["full_scale_mv"] == pytest.approx(5.0 * math.sqrt(1000))
    assert figures["end_gain_ratio"] == pytest.approx((math.sqrt(1000) - math.sqrt(900)) / 100)
    assert figures["least_rise_mv"] == pytest.approx(5.0 * (math.sqrt(3) - 1))


def test_transfer_scales_with_gain():
    single = measure.transfer_figures(PHOTONS, sqrt_curve(5.0))
    double = measure.transfer_figures(PHOTONS, sqrt_curve(10.0))
    assert double["full_scale_mv"] == pytest.approx(2 * single["full_scale_mv"])
    assert double["end_gain_ratio"] == pytest.approx(single["end_gain_ratio"])


@pytest.mark.parametrize("dip_at", [3, 10])
def test_transfer_least_rise_finds_a_dip_wherever_it_is(dip_at):
    signal = sqrt_curve(5.0)
    signal[dip_at] = signal[dip_at - 1] - 0.7
    other = 3 if dip_at == 10 else 10
    signal[other] = signal[other - 1] + 0.02
    assert measure.transfer_figures(PHOTONS, signal)["least_rise_mv"] == pytest.approx(-0.7)


def test_transfer_flipped_sign_fails():
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(PHOTONS, -sqrt_curve(5.0))


def test_transfer_without_900_photons_fails():
    photons = [n for n in PHOTONS if n != 900]
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(photons, 5.0 * np.sqrt(photons))


def test_transfer_truncated_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.transfer_figures(PHOTONS, sqrt_curve(5.0)[:-1])


# square-root slope bound

LSB_MV = 500 / 1024


def test_sqrt_slope_ratio_of_square_root_curve():
    # a sqrt(n) with a = 16 LSB is twice the bound 8 LSB sqrt(n) at every pair
    ratio, _ = measure.sqrt_slope_ratio(PHOTONS, 16 * LSB_MV * np.sqrt(PHOTONS))
    assert ratio == pytest.approx(2.0)


def test_sqrt_slope_ratio_of_linear_curve_is_least_at_the_bottom():
    # 0.1 mV per photon rises 1.5 mV from 35 to 50, where the bound rises 8 LSB (7.071 - 5.916) = 4.51 mV
    ratio, pair = measure.sqrt_slope_ratio(PHOTONS, 0.1 * np.array(PHOTONS, dtype=float))
    assert ratio == pytest.approx(1.5 / 4.5113, rel=1e-3)
    assert pair == (35, 50)


@pytest.mark.parametrize("flat, other", [(200, 700), (700, 200)])
def test_sqrt_slope_ratio_finds_a_flat_stretch_wherever_it_is(flat, other):
    signal = 16 * LSB_MV * np.sqrt(np.array(PHOTONS, dtype=float))
    index = PHOTONS.index(flat)
    signal[index + 1:] -= signal[index + 1] - signal[index]
    index = PHOTONS.index(other)
    signal[index + 1:] -= 0.5 * (signal[index + 1] - signal[index])
    ratio, pair = measure.sqrt_slope_ratio(PHOTONS, signal)
    assert ratio == pytest.approx(0.0, abs=1e-12)
    assert pair[0] == flat


def test_sqrt_slope_ratio_ignores_points_below_30_photons():
    signal = 16 * LSB_MV * np.sqrt(np.array(PHOTONS, dtype=float))
    signal[PHOTONS.index(20)] = signal[PHOTONS.index(10)]
    ratio, _ = measure.sqrt_slope_ratio(PHOTONS, signal)
    assert ratio == pytest.approx(2.0)


def test_sqrt_slope_ratio_flipped_sign_goes_negative():
    ratio, _ = measure.sqrt_slope_ratio(PHOTONS, -16 * LSB_MV * np.sqrt(PHOTONS))
    assert ratio == pytest.approx(-2.0)


def test_sqrt_slope_ratio_short_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.sqrt_slope_ratio([0, 1, 10, 35], [0, 2, 20, 60])


@pytest.mark.parametrize("signal", [[0, 2, 20, float("nan"), 80], [0, 2, 20, 60]])
def test_sqrt_slope_ratio_garbled_curve_fails(signal):
    with pytest.raises(measure.MeasureError):
        measure.sqrt_slope_ratio([0, 1, 35, 100, 200], signal)


# gm peak

def peaked_current(gate, centre, width, rising_slope=0.0):
    """Stage current whose gm is a parabola peaking at centre."""
    gm = 3e-4 * (1 - ((gate - centre) / width) ** 2) + rising_slope * (gate - centre)
    return -np.concatenate([[0], np.cumsum(0.5 * (gm[1:] + gm[:-1]) * np.diff(gate))])


def test_gm_peak_known_answer():
    gate = np.arange(0.2, 1.2, 0.5e-3)
    vrst, gm, below, above = measure.gm_peak(gate, peaked_current(gate, 0.7, 0.1))
    assert vrst == pytest.approx(0.7, abs=1e-3)
    assert gm == pytest.approx(3e-4, rel=1e-3)
    assert below == pytest.approx(0.010, abs=1e-3)
    assert above == pytest.approx(0.010, abs=1e-3)


@pytest.mark.parametrize("slope", [2e-4, -2e-4])
def test_gm_peak_skewed_either_way(slope):
    gate = np.arange(0.2, 1.2, 0.5e-3)
    vrst, _, _, _ = measure.gm_peak(gate, peaked_current(gate, 0.7, 0.1, slope))
    expected = 0.7 + slope * 0.1**2 / (2 * 3e-4)
    assert vrst == pytest.approx(expected, abs=1.5e-3)


def test_gm_peak_uneven_sweep_fails():
    gate = np.sort(np.concatenate([np.arange(0.2, 1.2, 1e-3), [0.7005]]))
    with pytest.raises(measure.MeasureError):
        measure.gm_peak(gate, peaked_current(gate, 0.7, 0.1))


def test_gm_peak_at_sweep_end_fails():
    gate = np.arange(0.2, 0.6, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.gm_peak(gate, peaked_current(gate, 0.7, 0.1))


def test_rest_point_known_answer():
    # parabolic gm, 3e-4 S at 0.7 V and zero 0.1 V away: it halves 0.1/sqrt(2) below the peak
    gate = np.arange(0.2, 1.2, 0.5e-3)
    vrst, gm, margin = measure.rest_point(gate, peaked_current(gate, 0.7, 0.1), 0.012)
    assert vrst == pytest.approx(0.712, abs=1e-3)
    assert gm == pytest.approx(3e-4 * (1 - 0.12**2), rel=2e-3)
    assert margin == pytest.approx(0.012 + 0.1 / math.sqrt(2), abs=1e-3)


@pytest.mark.parametrize("cliff, expected", [(0.65, 0.062), (0.75, 0.012 + 0.1 / math.sqrt(2))])
def test_rest_point_margin_counts_the_knee_side_only(cliff, expected):
    # gm drops to zero past a cliff 50 mV from the peak, on the knee side or on the far side
    gate = np.arange(0.2, 1.2, 0.5e-3)
    gm = 3e-4 * (1 - ((gate - 0.7) / 0.1) ** 2)
    gm[(gate < cliff) if cliff < 0.7 else (gate > cliff)] = 0.0
    gm = np.clip(gm, 0, None)
    current = -np.concatenate([[0], np.cumsum(0.5 * (gm[1:] + gm[:-1]) * np.diff(gate))])
    _, _, margin = measure.rest_point(gate, current, 0.012)
    assert margin == pytest.approx(expected, abs=1.5e-3)


def test_rest_point_negative_offset_fails():
    gate = np.arange(0.2, 1.2, 0.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.rest_point(gate, peaked_current(gate, 0.7, 0.1), -0.01)


def test_rest_point_without_a_knee_fails():
    gate = np.arange(0.5, 1.2, 0.5e-3)
    current = -3e-4 * gate - 2e-4 * (gate - 0.6) ** 2
    with pytest.raises(measure.MeasureError):
        measure.rest_point(gate, current, 0.012)


# noise

WINDOW = 48e-9


def white_samples(count, trials, seed):
    return np.random.default_rng(seed).standard_normal((trials, count))


def test_current_weight_zeros():
    assert measure.current_weight(0.0, WINDOW) == pytest.approx(0.0)
    assert measure.current_weight(1 / (2 * WINDOW), WINDOW) == pytest.approx(0.0, abs=1e-12)
    assert measure.current_weight(1 / WINDOW, WINDOW) == pytest.approx(0.0, abs=1e-12)


def test_current_weight_four_white_samples():
    """[v(3T) - v(2T)] - [v(T) - v(0)] of white v: four independent samples, 4 sigma^2.

    The time-domain Monte Carlo of the held value checks the same answer.
    """
    step, per_window = 1e-9, 48
    sigma = 1e-3
    samples = sigma * white_samples(3 * per_window + 1, 20000, seed=11)
    held = samples[:, 3 * per_window] - samples[:, 2 * per_window] - samples[:, per_window] + samples[:, 0]
    assert np.var(held) == pytest.approx(4 * sigma**2, rel=0.05)

    frequency = np.linspace(0, 1 / (2 * step), 200001)
    density = np.full_like(frequency, 2 * sigma**2 * step)
    variance = measure.weighted_variance(frequency, density, measure.current_weight(frequency, per_window * step))
    assert variance == pytest.approx(4 * sigma**2, rel=0.02)


def test_white_current_on_cf():
    """White current S (A^2/Hz, one-sided) integrated on Cf for T, twice: S T / Cf^2."""
    current, cf = 1e-24, 3e-12
    frequency = np.linspace(1.0, 4000 / WINDOW, 800001)
    at_output = current / (2 * np.pi * frequency * cf) ** 2
    variance = measure.weighted_variance(frequency, at_output, measure.current_weight(frequency, WINDOW))
    assert variance == pytest.approx(current * WINDOW / cf**2, rel=0.02)


def test_flicker_current_on_cf():
    """Current K/f on Cf: (9 ln 3 - 8 ln 2) K T^2 / Cf^2.

    With x = pi f T the variance is 16 K T^2 / Cf^2 times the integral of
    sin^4 x cos^2 x / x^3, whose cosine series (1/16, -1/32 cos 2x, -1/16 cos 4x,
    1/32 cos 6x) integrates to half the sum of c_k k^2 ln k.
    """
    coefficient, cf = 1e-18, 3e-12
    frequency = np.logspace(np.log10(1e-4 / WINDOW), np.log10(1e4 / WINDOW), 400001)
    at_output = coefficient / frequency / (2 * np.pi * frequency * cf) ** 2
    variance = measure.weighted_variance(frequency, at_output, measure.current_weight(frequency, WINDOW))
    expected = (9 * math.log(3) - 8 * math.log(2)) * coefficient * WINDOW**2 / cf**2
    assert variance == pytest.approx(expected, rel=0.02)


def test_input_weight_without_feedback_is_one_sample():
    """With a = 0 and no conductance the held value is s(3T): one sample's variance."""
    density, band = 1e-16, 1e9
    frequency = np.linspace(0, band, 100001)
    weight = measure.input_weight(frequency, WINDOW, 0.0, 0.0)
    variance = measure.weighted_variance(frequency, np.full_like(frequency, density), weight)
    assert variance == pytest.approx(density * band, rel=0.01)


def test_input_weight_four_samples():
    """(1+a) s(3T) - a s(2T) - a s(T) + a s(0) of white s: ((1+a)^2 + 3 a^2) sigma^2."""
    ratio, step, per_window, sigma = 0.25, 1e-9, 48, 1e-3
    samples = sigma * white_samples(3 * per_window + 1, 20000, seed=12)
    held = ((1 + ratio) * samples[:, 3 * per_window] - ratio * samples[:, 2 * per_window]
            - ratio * samples[:, per_window] + ratio * samples[:, 0])
    expected = ((1 + ratio) ** 2 + 3 * ratio**2) * sigma**2
    assert np.var(held) == pytest.approx(expected, rel=0.05)

    frequency = np.linspace(0, 1 / (2 * step), 200001)
    weight = measure.input_weight(frequency, per_window * step, ratio, 0.0)
    variance = measure.weighted_variance(frequency, np.full_like(frequency, 2 * sigma**2 * step), weight)
    assert variance == pytest.approx(expected, rel=0.02)


def test_input_weight_conductance_adds_coherently():
    """s(3T) + (g/Cf) (integral of s over the second window less the first).

    For white s of one-sided density S up to B: S B from the sample, (g/Cf)^2 S T
    from the two integrals, and 2 (g/Cf) S/4 from the sample and its own window,
    whose covariance is half the area of the autocorrelation. A flipped sign of
    the integral gives S/2 (g/Cf) less, about 20 percent here.
    """
    density, band = 1e-16, 1e8
    conductance_over_cf = 2 / WINDOW
    frequency = np.linspace(0, band, 200001)
    weight = measure.input_weight(frequency, WINDOW, 0.0, conductance_over_cf)
    variance = measure.weighted_variance(frequency, np.full_like(frequency, density), weight)
    expected = density * (band + conductance_over_cf**2 * WINDOW + conductance_over_cf / 2)
    assert variance == pytest.approx(expected, rel=0.03)


def test_sum_current_weight_with_ideal_ota():
    """An ideal OTA leaves no voltage on sum, so a current sees the integrator alone."""
    cf = 3e-12
    frequency = np.logspace(4, 9, 2001)
    to_ota = 1 / (2j * np.pi * frequency * cf)
    weight = measure.sum_current_weight(frequency, WINDOW, 0.2, 1e6, cf, np.zeros_like(to_ota), to_ota)
    assert np.allclose(weight, measure.current_weight(frequency, WINDOW), rtol=1e-9, atol=1e-12)


def test_ota_input_weight_white_voltage_on_sum():
    """White s on sum, seen at ota_out through 1 + a + g / (j w Cf), held as (1+a) s(3T) - a s(2T) - a s(T) + a s(0)
    plus (g/Cf) times the integral over the second window less the first.

    One-sided density S up to B: S B ((1+a)^2 + 3 a^2) from the samples, (g/Cf)^2 S T from the integrals, and
    (g/Cf) S/2 from each sample against the window it bounds, (1+a) - a + a - a = 1 of them net.
    """
    density, band, ratio = 1e-16, 1e8, 0.25
    conductance_over_cf = 2 / WINDOW
    frequency = np.linspace(0, band, 200001)
    omega = 2 * np.pi * np.where(frequency > 0, frequency, 1.0)
    at_ota = density * np.abs(1 + ratio + conductance_over_cf / (1j * omega)) ** 2
    weight = measure.ota_input_weight(frequency, WINDOW, ratio, conductance_over_cf)
    variance = measure.weighted_variance(frequency, at_ota, weight)
    expected = density * (band * ((1 + ratio) ** 2 + 3 * ratio**2) + conductance_over_cf**2 * WINDOW
                          + conductance_over_cf / 2)
    assert variance == pytest.approx(expected, rel=0.03)


def test_input_coefficients_known_network():
    frequency = np.logspace(4, 7, 61)
    ratio_to_sum = 1 + 0.13 + 4e6 / (2j * np.pi * frequency)
    ratio, conductance_over_cf, ratios, conductances = measure.input_coefficients(frequency, ratio_to_sum, 1e5, 1e6)
    assert ratio == pytest.approx(0.13, rel=1e-6)
    assert conductance_over_cf == pytest.approx(4e6, rel=1e-6)
    assert len(ratios) == len(conductances) == 21


# A channel with Cf four times larger (14 pF against 3.5 pF) and a resistance R
# in series with Cf. With C_sum and g at sum, ota_out / sum is
# 1 + (g + j w C_sum) (1 / (j w Cf) + R), so a = C_sum / Cf + g R at every
# frequency, while the fitted g / Cf is g / Cf - w^2 R C_sum and falls by about
# a quarter over the band.
FOUR_CF, SUM_CAPACITANCE, SUM_CONDUCTANCE, SERIES = 14e-12, 1.23e-12, 8.95e-6, 400.0
# 20 points a decade: the band from 3e5 to 3e6 Hz holds 10^5.5 to 10^6.45, and
# its median lies between 10^5.95 and 10^6
COEFFICIENT_GRID = np.logspace(3, 9, 121)


def four_cf_network(series):
    omega = 2j * np.pi * COEFFICIENT_GRID
    return 1 + (SUM_CONDUCTANCE + omega * SUM_CAPACITANCE) * (1 / (omega * FOUR_CF) + series)


def fitted_conductance(frequency, series):
    return SUM_CONDUCTANCE / FOUR_CF - (2 * np.pi) ** 2 * frequency**2 * series * SUM_CAPACITANCE


def test_input_coefficients_four_times_cf():
    ratio, conductance_over_cf, ratios, conductances = measure.input_coefficients(
        COEFFICIENT_GRID, four_cf_network(SERIES), 3e5, 3e6)
    assert ratio == pytest.approx(SUM_CAPACITANCE / FOUR_CF + SUM_CONDUCTANCE * SERIES, rel=1e-6)
    assert np.ptp(ratios) < 1e-9
    median = (fitted_conductance(10**5.95, SERIES) + fitted_conductance(10**6, SERIES)) / 2
    assert conductance_over_cf == pytest.approx(median, rel=1e-6)
    assert conductances.min() == pytest.approx(fitted_conductance(10**6.45, SERIES), rel=1e-6)
    # more than the tenth of g / Cf that a flatness bound on the coefficients themselves would allow
    assert np.ptp(conductances) > 0.2 * conductance_over_cf


def two_band_variance(ratio_median, conductance_median, flicker_share):
    """Held variance against a and g/Cf, of white noise on sum from 100 MHz to 1 GHz and 1/f noise on sum
    from 1 to 5 kHz, both seen at ota_out through the median coefficients.

    The white part holds S B ((1+a)^2 + 3 a^2) whatever g is. In the flicker band g/(w Cf) is above 15, so
    the flicker part goes as (g_median / g)^2. flicker_share is the flicker part's share at the medians.
    """
    white = np.linspace(1e8, 1e9, 90001)
    flicker = np.logspace(3, np.log10(5e3), 2001)
    density = 1e-16
    white_variance = density * 9e8 * ((1 + ratio_median) ** 2 + 3 * ratio_median**2)
    coefficient = flicker_share / (1 - flicker_share) * white_variance / math.log(5)

    def at_ota(frequency):
        return np.abs(1 + ratio_median + conductance_median / (2j * np.pi * frequency)) ** 2

    def variance(ratio, conductance_over_cf):
        return (measure.weighted_variance(white, density * at_ota(white),
                                          measure.ota_input_weight(white, WINDOW, ratio, conductance_over_cf))
                + measure.weighted_variance(flicker, coefficient / flicker * at_ota(flicker),
                                            measure.ota_input_weight(flicker, WINDOW, ratio, conductance_over_cf)))
    return variance


@pytest.mark.parametrize("series", [SERIES, -SERIES])
def test_coefficient_effect_four_times_cf_gets_a_figure(series):
    """With 5 % of the variance in 1/f noise on sum, the effect is 0.05 times the larger of
    (g_median / g_least)^2 - 1 and 1 - (g_median / g_largest)^2; about 3.2 % when g falls with frequency and
    1.6 % when it rises."""
    ratio, conductance_over_cf, ratios, conductances = measure.input_coefficients(
        COEFFICIENT_GRID, four_cf_network(series), 3e5, 3e6)
    effect = measure.coefficient_effect(two_band_variance(ratio, conductance_over_cf, 0.05), ratios, conductances)
    median = (fitted_conductance(10**5.95, series) + fitted_conductance(10**6, series)) / 2
    ends = fitted_conductance(np.array([10**5.5, 10**6.45]), series)
    expected = 0.05 * max(abs((median / ends) ** 2 - 1))
    assert effect == pytest.approx(expected, rel=0.05)
    assert effect == pytest.approx(0.032 if series > 0 else 0.016, abs=0.002)


def test_coefficient_effect_four_times_cf_with_flicker_on_sum_fails():
    """The same spread with half the variance in 1/f noise on sum moves it by about 32 %."""
    ratio, conductance_over_cf, ratios, conductances = measure.input_coefficients(
        COEFFICIENT_GRID, four_cf_network(SERIES), 3e5, 3e6)
    with pytest.raises(measure.MeasureError):
        measure.coefficient_effect(two_band_variance(ratio, conductance_over_cf, 0.5), ratios, conductances)


def test_coefficient_effect_not_flat_fails():
    """a rising tenfold over the band moves the white part, (1+a)^2 + 3 a^2, far more than 10 %."""
    frequency = np.logspace(4, 7, 61)
    ratio_to_sum = 1 + 0.13 * frequency / 1e5 + 4e6 / (2j * np.pi * frequency)
    ratio, conductance_over_cf, ratios, conductances = measure.input_coefficients(frequency, ratio_to_sum, 1e5, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.coefficient_effect(two_band_variance(ratio, conductance_over_cf, 0.05), ratios, conductances)


@pytest.mark.parametrize("ratios, conductances", [([], [1e6]), ([0.1, float("nan")], [1e6, 1e6])])
def test_coefficient_effect_garbled_coefficients_fail(ratios, conductances):
    with pytest.raises(measure.MeasureError):
        measure.coefficient_effect(lambda a, g: 1.0, ratios, conductances)


def test_coefficient_effect_without_variance_fails():
    with pytest.raises(measure.MeasureError):
        measure.coefficient_effect(lambda a, g: 0.0, [0.1, 0.2], [1e6, 1.1e6])


def test_input_coefficients_short_band_fails():
    frequency = np.array([1e4, 1e7])
    with pytest.raises(measure.MeasureError):
        measure.input_coefficients(frequency, np.array([1.1, 1.1]), 1e5, 1e6)


def test_enc_known_answer():
    assert measure.enc_electrons(1e-8, 1e-6) == pytest.approx(100.0)


@pytest.mark.parametrize("variance, gain", [(1e-8, 0.0), (1e-8, -1e-6), (-1e-8, 1e-6), (float("nan"), 1e-6)])
def test_enc_bad_input_fails(variance, gain):
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons(variance, gain)


# raw files and noise sources

def test_read_raw_ascii_known_file():
    vectors = measure.read_raw_ascii(CASES / "noise_small_raw.txt")
    assert list(vectors["frequency"]) == [1e4, 1e5, 1e6]
    assert vectors["onoise_spectrum"][1] == pytest.approx(3e-14 + 2e-14 + 1e-15 + 4e-16)


def test_read_raw_ascii_truncated_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_raw_ascii(CASES / "noise_truncated_raw.txt")


def test_read_raw_ascii_not_raw_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_raw_ascii(CASES / "wave_good.txt")


def test_noise_sources_groups_and_flicker():
    groups = measure.noise_sources(measure.read_raw_ascii(CASES / "noise_small_raw.txt"), split=("xstage.xm1",))
    assert groups["xstage_xm1"][0][0] == pytest.approx(3e-14)
    assert groups["xstage_xm1"][1][0] == pytest.approx(1e-14)
    assert groups["xota"][0][0] == pytest.approx(2e-14)
    assert groups["xmirror"][1][0] == pytest.approx(5e-16)
    assert groups["bench"][0][0] == pytest.approx(4e-16)


def test_noise_sources_split_bench_device():
    groups = measure.noise_sources(measure.read_raw_ascii(CASES / "noise_small_raw.txt"), split=("rpre_line",))
    assert groups["rpre_line"][0][0] == pytest.approx(4e-16)
    assert "bench" not in groups


def test_noise_sources_that_do_not_add_up_fail():
    vectors = measure.read_raw_ascii(CASES / "noise_small_raw.txt")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(measure.MeasureError):
        measure.noise_sources(vectors)


# switch gaps

NS = 1e-9
GRID = np.arange(0, 100, 0.01) * NS


def gate(spans, swing=0.6):
    """Overdrive that is positive exactly inside each (on, off) span, with 0.1 ns ramps."""
    points_t, points_v = [0.0], [-swing]
    for on, off in spans:
        points_t += [(on - 0.05) * NS, (on + 0.05) * NS, (off - 0.05) * NS, (off + 0.05) * NS]
        points_v += [-swing, swing, swing, -swing]
    points_t.append(GRID[-1])
    points_v.append(-swing)
    return np.interp(GRID, points_t, points_v)


def test_least_gap_known_answer():
    unity = gate([(5, 20), (40, 70)])
    phi = gate([(20.4, 39.7)])
    assert measure.least_gap(GRID, unity, phi) == pytest.approx(0.3 * NS, abs=2e-12)


@pytest.mark.parametrize("order", ["unity first", "phi first"])
def test_least_gap_worst_of_both_edges_in_either_order(order):
    unity = gate([(5, 20), (40, 70)])
    phi = gate([(20.25, 39.6)])
    first, second = (unity, phi) if order == "unity first" else (phi, unity)
    assert measure.least_gap(GRID, first, second) == pytest.approx(0.25 * NS, abs=2e-12)


def test_least_gap_overlap_is_negative():
    pre = gate([(10, 30.2)])
    phi = gate([(30.05, 60)])
    assert measure.least_gap(GRID, pre, phi) == pytest.approx(-0.15 * NS, abs=2e-12)


def test_least_gap_switch_that_never_opens_fails():
    with pytest.raises(measure.MeasureError):
        measure.least_gap(GRID, gate([(10, 20)]), np.full_like(GRID, 0.5))


def test_least_gap_switch_that_never_closes_fails():
    with pytest.raises(measure.MeasureError):
        measure.least_gap(GRID, gate([(10, 20)]), np.full_like(GRID, -0.5))


def test_on_spans_open_at_record_start():
    drive = gate([(30, 40)])
    drive[GRID < 10 * NS] = 0.4
    spans = measure.on_spans(GRID, drive)
    assert spans.shape == (2, 2)
    assert spans[0, 0] == 0.0
    assert spans[1] == pytest.approx([30 * NS, 40 * NS], abs=2e-12)


def test_on_spans_rejects_nan():
    drive = gate([(30, 40)])
    drive[5] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.on_spans(GRID, drive)


def test_switch_drive_takes_the_device_that_conducts():
    nmos = np.array([-0.3, -0.2, 0.1])
    pmos = np.array([-0.5, 0.2, -0.4])
    assert measure.switch_drive([nmos, pmos]) == pytest.approx([-0.3, 0.2, 0.1])


def test_switch_drive_unequal_devices_fail():
    with pytest.raises(measure.MeasureError):
        measure.switch_drive([np.zeros(3), np.zeros(4)])


def test_span_ending_picks_the_one_span():
    spans = [[1.0, 2.0], [5.0, 6.5], [9.0, 9.5]]
    assert list(measure.span_ending(spans, 6.0, 8.0)) == [5.0, 6.5]


@pytest.mark.parametrize("window", [(3.0, 6.0), (0.0, 7.0)])
def test_span_ending_none_or_two_fail(window):
    with pytest.raises(measure.MeasureError):
        measure.span_ending([[1.0, 2.0], [5.0, 6.5]], *window)


def test_value_change_known_answer():
    time = np.linspace(0, 10, 11)
    signal = 0.55 + 0.01 * time
    assert measure.value_change(time, signal, 2.0, 7.5) == pytest.approx(0.055)
    assert measure.value_change(time, signal, 7.5, 2.0) == pytest.approx(-0.055)


def test_value_change_outside_record_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.MeasureError):
        measure.value_change(time, time, 2.0, 10.5)


def test_handover_gaps_known_answer():
    unity = gate([(5, 20), (40, 70)])
    phi = gate([(20.25, 39.6)])
    gaps = np.sort(measure.handover_gaps(GRID, unity, phi))
    assert gaps == pytest.approx([0.25 * NS, 0.4 * NS], abs=2e-12)


def test_handover_gaps_same_in_either_order():
    unity = gate([(5, 20), (40, 70)])
    phi = gate([(20.25, 39.6)])
    assert np.sort(measure.handover_gaps(GRID, phi, unity)) == pytest.approx([0.25 * NS, 0.4 * NS], abs=2e-12)


def test_handover_gaps_without_handover_fail():
    with pytest.raises(measure.MeasureError):
        measure.handover_gaps(GRID, gate([(10, 20)]), gate([(15, 30)]))


# loop gain

def test_tian_recovers_a_known_loop():
    """A transconductor gm with output impedance zo drives a load zl; the load's
    voltage is fed back ideally with beta. The loop gain is gm beta (zo || zl).
    Both injections are solved by nodal analysis at the probe."""
    frequency = np.logspace(4, 9, 11)
    gm, beta, ro, co, cl = 1e-3, 0.8, 1e6, 0.2e-12, 0.5e-12
    s = 2j * np.pi * frequency
    yo, yl = 1 / ro + s * co, s * cl
    # series 1 V: v_out - v_amp = 1, current through probe out->amp is i; at amp:
    # i = yo v_amp + gm beta v_out, at out: -i = yl v_out
    v_out = (yo) / (yo + yl + gm * beta)
    v_amp = v_out - 1
    # shunt 1 A into out, probe a short: v_amp = v_out = v, 1 = (yo + yl + gm beta) v,
    # current through the probe towards amp is yo v + gm beta v
    v = 1 / (yo + yl + gm * beta)
    probe = (yo + gm * beta) * v
    loop = measure.tian_loop_gain(v_amp, v_out, probe)
    assert np.allclose(loop, gm * beta / (yo + yl), rtol=1e-9)


def test_phase_margin_two_pole_known_answer():
    """T = A0 / ((1 + jf/p1)(1 + jf/p2)) with p1 far below and p2 at the unity
    frequency GBW: crossover at x = 0.786 GBW (x^2 (1 + x^2) = 1), margin
    90 - atan(0.786) = 51.8 degrees."""
    frequency = np.logspace(3, 10, 7001)
    gbw, p1 = 100e6, 1.0
    loop = (gbw / p1) / ((1 + 1j * frequency / p1) * (1 + 1j * frequency / gbw))
    margin, crossover = measure.phase_margin(frequency, loop)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)
    assert crossover == pytest.approx(x * gbw, rel=0.01)


def test_phase_margin_positive_feedback_fails():
    frequency = np.logspace(3, 10, 701)
    loop = -1e3 / (1 + 1j * frequency / 1e5)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


def test_phase_margin_no_crossing_fails():
    frequency = np.logspace(3, 10, 701)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, 0.5 / (1 + 1j * frequency / 1e5))


def test_phase_margin_garbled_input_fails():
    frequency = np.logspace(3, 10, 701)
    loop = 1e3 / (1 + 1j * frequency / 1e5)
    loop[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, loop)


@pytest.mark.parametrize("margins", [{"unity": 48.5, "integrating": 63.0}, {"integrating": 63.0, "unity": 48.5}])
def test_worst_margin_either_order(margins):
    assert measure.worst_margin(margins) == ("unity", 48.5)


def test_worst_margin_empty_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_margin({})


def test_noise_sources_mapping_joins_fingers_by_whole_name():
    frequency = np.array([1e4, 1e5])
    first, tenth, twelfth = np.array([1e-14, 2e-14]), np.array([4e-15, 4e-15]), np.array([3e-14, 1e-14])
    vectors = {
        "frequency": frequency,
        "onoise.m.xchan.xstage.x1.msky130_fd_pr__pfet_01v8": first,
        "onoise.m.xchan.xstage.x10.msky130_fd_pr__nfet_01v8": tenth,
        "onoise.m.xchan.xstage.x12.msky130_fd_pr__pfet_01v8": twelfth,
        "onoise_spectrum": first + tenth + twelfth,
    }
    groups = measure.noise_sources(vectors, split={"xstage.x1": "xstage_xm1", "xstage.x12": "xstage_xm1"})
    assert groups["xstage_xm1"][0] == pytest.approx([4e-14, 3e-14])
    assert groups["xstage"][0] == pytest.approx([4e-15, 4e-15])
    assert set(groups) == {"xstage_xm1", "xstage"}


# Reference current for a level: a generator whose level falls 25 mV per uA
# from 1.0 V at zero current gives 0.8 V at 8 uA, which is 800 steps of 10 nA.
def test_reference_for_level_known_line():
    current = np.linspace(0.5e-6, 12e-6, 231)
    level = 1.0 - 25e3 * current
    assert measure.reference_for_level(current, level, 0.8, 10e-9) == pytest.approx(8e-6, abs=1e-12)


def test_reference_for_level_rounds_to_step():
    current = np.linspace(0.5e-6, 12e-6, 231)
    level = 1.0 - 25e3 * current
    # 0.79987 V lies at 8.0052 uA, so steps of 0.1 uA give 8.0 uA and steps of 1 uA give 8 uA
    assert measure.reference_for_level(current, level, 0.79987, 0.1e-6) == pytest.approx(8.0e-6, abs=1e-12)
    assert measure.reference_for_level(current, level, 0.776, 1e-6) == pytest.approx(9e-6, abs=1e-12)


def test_reference_for_level_outside_sweep_fails():
    current = np.linspace(0.5e-6, 12e-6, 231)
    level = 1.0 - 25e3 * current
    with pytest.raises(measure.MeasureError):
        measure.reference_for_level(current, level, 0.5, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.reference_for_level(current, level, 0.999, 10e-9)


def test_reference_for_level_rising_level_fails():
    current = np.linspace(0.5e-6, 12e-6, 231)
    level = 1.0 - 25e3 * current
    level[100:110] = level[100:110][::-1]
    with pytest.raises(measure.MeasureError):
        measure.reference_for_level(current, level, level[104], 10e-9)


def test_reference_for_level_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.reference_for_level([1e-6, 2e-6, 3e-6], [0.9, 0.8, 0.7], 0.8, 10e-9)
    with pytest.raises(measure.MeasureError):
        measure.reference_for_level([1e-6, 2e-6, 3e-6, 4e-6], [0.9, float("nan"), 0.7, 0.6], 0.8, 10e-9)
