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

def test_cds_weight_zeros():
    window = 48e-9
    assert measure.cds_weight(0.0, window) == pytest.approx(0.0)
    assert measure.cds_weight(1 / (2 * window), window) == pytest.approx(0.0, abs=1e-12)
    assert measure.cds_weight(1 / window, window) == pytest.approx(0.0, abs=1e-12)


def test_enc_of_white_noise_known_answer():
    window = 48e-9
    frequency = np.linspace(0, 2e9, 400001)
    density = np.full_like(frequency, 1e-12)
    enc = measure.enc_electrons(frequency, density, 1e-6, window)
    assert enc == pytest.approx(math.sqrt(1e-12 * 2e9) / 1e-6, rel=0.02)


def test_enc_bad_gain_fails():
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons([1, 2, 3], [1, 1, 1], 0.0, 48e-9)


def test_noise_shares_known_ratio():
    frequency = np.linspace(1e5, 1e9, 10001)
    shares = measure.noise_shares(frequency, {"a": np.full_like(frequency, 3e-15), "b": np.full_like(frequency, 1e-15)}, 48e-9)
    assert shares["a"] == pytest.approx(0.75)
    assert shares["b"] == pytest.approx(0.25)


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


def test_noise_sources_that_do_not_add_up_fail():
    vectors = measure.read_raw_ascii(CASES / "noise_small_raw.txt")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(measure.MeasureError):
        measure.noise_sources(vectors)
