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


def test_span_starting_picks_the_one_span():
    spans = [[1.0, 2.0], [5.0, 6.5], [9.0, 9.5]]
    assert list(measure.span_starting(spans, 4.0, 6.0)) == [5.0, 6.5]


@pytest.mark.parametrize("window", [(2.5, 4.5), (0.0, 6.0)])
def test_span_starting_none_or_two_fail(window):
    with pytest.raises(measure.MeasureError):
        measure.span_starting([[1.0, 2.0], [5.0, 6.5]], *window)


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
