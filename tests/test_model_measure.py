import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

# 10 bits over 500 mV
LSB = 500 / 1024


# code steps

def test_code_steps_square_root_curve():
    # s = k sqrt(n): local step LSB / s'(n) = 2 LSB sqrt(n) / k, so step / sqrt(n) = 2 LSB / k
    photons = np.arange(0, 1001)
    steps = measure.code_steps(photons, 10 * np.sqrt(photons))
    assert steps["sqrt_ratio"] == pytest.approx(2 * LSB / 10, rel=1e-9)


def test_code_steps_straight_line():
    # 1 mV per photon: a step of LSB / 1 mV = 0.488 photon, and from 4 to 5
    # photons 2 LSB (sqrt(5) - 2) / 1 mV = 0.2305 against the root
    photons = np.arange(0, 1001)
    steps = measure.code_steps(photons, photons * 1.0)
    assert steps["low"] == pytest.approx(0.48828, abs=1e-4)
    assert steps["sqrt_ratio"] == pytest.approx(0.23053, abs=1e-4)
    assert steps["sqrt_at"] == 4


def test_code_steps_factor_of_two():
    photons = np.arange(0, 1001)
    single = measure.code_steps(photons, photons * 1.0)
    double = measure.code_steps(photons, photons * 2.0)
    assert double["low"] == pytest.approx(single["low"] / 2)
    assert double["sqrt_ratio"] == pytest.approx(single["sqrt_ratio"] / 2)


# 0.2 mV/photon for 4 photons at first and 0.05 at second, 1 elsewhere.
# Against the root, 2 LSB (sqrt(504) - sqrt(500)) / 0.2 mV = 0.436 at 500,
# and 2 LSB (sqrt(104) - 10) / 0.2 mV = 0.967 at 100.
@pytest.mark.parametrize("first, second, ratio", [(100, 500, 0.4359), (500, 100, 0.9670)])
def test_code_steps_picks_the_flatter_stretch(first, second, ratio):
    photons = np.arange(0, 1001, 4)
    slope = np.ones(len(photons) - 1)
    slope[photons[:-1] == first] = 0.2
    slope[photons[:-1] == second] = 0.05
    signal = np.concatenate([[0.0], np.cumsum(slope * 4)])
    steps = measure.code_steps(photons, signal)
    assert steps["sqrt_at"] == second
    assert steps["sqrt_ratio"] == pytest.approx(ratio, abs=1e-3)


def test_code_steps_flat_stretch_is_infinite():
    photons = np.arange(0, 11)
    signal = photons * 3.0
    signal[2] = signal[1]
    assert measure.code_steps(photons, signal)["low"] == np.inf


def test_code_steps_falling_curve_is_infinite():
    photons = np.arange(0, 101)
    steps = measure.code_steps(photons, -3.0 * photons)
    assert steps["low"] == np.inf
    assert steps["sqrt_ratio"] == np.inf


@pytest.mark.parametrize("photons, signal", [
    ([0, 2, 1, 5], [0, 1, 2, 3]),
    ([0, 1, 2], [0, 1, 2]),
    ([1, 2, 3, 5, 6], [0, 1, 2, 3, 4]),
    ([0, 1, 2, 5, 6], [0, 1, float("nan"), 3, 4]),
    ([0, 1, 2, 5], [0, 1, 2]),
])
def test_code_steps_bad_grids_fail(photons, signal):
    with pytest.raises(measure.MeasureError):
        measure.code_steps(photons, signal)


# agreement

@pytest.mark.parametrize("sign", [1, -1])
def test_agreement_finds_largest_gap(sign):
    photons = np.array([0, 1, 10, 200, 1000])
    transistor = np.array([0, 3, 30, 200, 300.0])
    model = transistor.copy()
    model[3] += sign * 3.0
    model[2] -= sign * 1.5
    figure, worst = measure.agreement(photons, model, transistor)
    assert figure == pytest.approx(1.0)
    assert worst == 200


def test_agreement_needs_a_full_scale():
    with pytest.raises(measure.MeasureError):
        measure.agreement([0, 1000], [0, 10], [0, -300])


def test_agreement_unequal_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.agreement([0, 1, 1000], [0, 10], [0, 5, 300])


# gate charge

def test_charge_of_a_fixed_capacitance():
    # 0.5 pF taken from 0.7 V down to 0.2 V holds 0.25 pC
    levels = np.linspace(0.0, 0.72, 73)
    charge, volts = measure.charge_from_capacitance(levels, np.full(73, 0.5e-12), 0.7)
    assert np.all(np.diff(charge) > 0)
    assert np.interp(0.25e-12, charge, volts) == pytest.approx(0.2, abs=1e-9)
    assert np.interp(0.0, charge, volts) == pytest.approx(0.7, abs=1e-9)


def test_charge_of_a_growing_capacitance():
    # C = a + b V: Q(V) = a (0.7 - V) + b (0.49 - V^2) / 2, 0.35e-12 + 0.049e-12 = 0.399e-12 C at V = 0
    levels = np.linspace(0.0, 0.72, 721)
    capacitance = 0.5e-12 + 0.2e-12 * levels
    charge, volts = measure.charge_from_capacitance(levels, capacitance, 0.7)
    assert np.interp(0.0, volts[::-1], charge[::-1]) == pytest.approx(0.399e-12, rel=1e-4)


@pytest.mark.parametrize("capacitance, rest", [(-0.5e-12, 0.7), (0.5e-12, 0.9), (float("nan"), 0.7)])
def test_charge_bad_inputs_fail(capacitance, rest):
    with pytest.raises(measure.MeasureError):
        measure.charge_from_capacitance(np.linspace(0, 0.72, 10), np.full(10, capacitance), rest)


# triangle sweeps

def triangle(slope=5e4, capacitance=0.6e-12, conductance=2e-5, lag=1e-8):
    """1 V down and back up at slope (V/s), with a capacitive and a lagging current."""
    ramp = 1.0 / slope
    time = np.linspace(0, 2 * ramp, 4001)
    level = np.where(time < ramp, 1 - slope * time, slope * (time - ramp))
    direction = np.where(time < ramp, -1.0, 1.0)
    into_node = capacitance * slope * direction + 1e-9 * level
    # a current that lags the level by the time lag
    other = conductance * (level - direction * slope * lag)
    down, up = time < ramp, time > ramp
    return level, into_node, other, down, up


def test_triangle_sweep_recovers_capacitance_and_static_currents():
    level, into_node, other, down, up = triangle()
    grid = np.linspace(0.1, 0.9, 17)
    static, capacitance = measure.triangle_sweep(level, (into_node, other), down, up, grid, 5e4)
    assert capacitance[0] == pytest.approx(np.full(17, 0.6e-12), rel=1e-6)
    assert static[0] == pytest.approx(1e-9 * grid, rel=1e-6)
    assert static[1] == pytest.approx(2e-5 * grid, rel=1e-6)


def test_triangle_sweep_halves_swapped_fail():
    level, into_node, other, down, up = triangle()
    with pytest.raises(measure.MeasureError):
        measure.triangle_sweep(level, (into_node,), up, down, np.linspace(0.1, 0.9, 5), 5e4)


def test_triangle_sweep_grid_outside_fails():
    level, into_node, other, down, up = triangle()
    with pytest.raises(measure.MeasureError):
        measure.triangle_sweep(level, (into_node,), down, up, np.linspace(0.1, 1.2, 5), 5e4)


# window steps

def test_window_steps_of_a_known_step():
    # 40 uA at rest, and 3 uA more from 30 ns into each frame after the first:
    # the first window (0 to 20 ns) sees rest, the second (40 to 60 ns) 43 uA
    time = np.linspace(0, 400e-9, 40001)
    starts = np.array([0.0, 100e-9, 200e-9])
    current = np.full_like(time, 40e-6)
    for start in starts[1:]:
        current[(time >= start + 30e-9) & (time < start + 80e-9)] += 3e-6
    steps = measure.window_steps(time, current, starts, (0, 20e-9), (40e-9, 60e-9))
    assert steps == pytest.approx([0.0, 3e-6, 3e-6], abs=1e-9)


def test_window_steps_swapped_windows_change_sign():
    time = np.linspace(0, 200e-9, 20001)
    current = np.where(time > 30e-9, 5e-6, 1e-6)
    forward = measure.window_steps(time, current, [0.0], (0, 20e-9), (40e-9, 60e-9))
    backward = measure.window_steps(time, current, [0.0], (40e-9, 60e-9), (0, 20e-9))
    assert forward[0] == pytest.approx(4e-6, rel=1e-3)
    assert backward[0] == pytest.approx(-4e-6, rel=1e-3)


@pytest.mark.parametrize("first, second, starts", [
    ((0, 20e-9), (40e-9, 70e-9), [0.0]),
    ((0, 20e-9), (40e-9, 60e-9), [150e-9]),
])
def test_window_steps_bad_windows_fail(first, second, starts):
    time = np.linspace(0, 200e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.window_steps(time, np.ones_like(time), starts, first, second)
