#!/usr/bin/env python3
"""Command benches of the channel: trim search, frame, skew, transfer, noise, loop and model."""

import argparse
import copy
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import decks  # noqa: E402
import drift  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
from decks import (CLOCK, FRAME_CYCLES, TOP_LEVEL, BenchError, build_deck, find_trim,  # noqa: E402
                   finish_ngspice, first_cycle_time, held_from_wave, printed, read_bias, run_ngspice,
                   sample_edges_expected, start_ngspice, trim_values, trimmed_run)
import noise_estimate  # noqa: E402
from noise_estimate import bench_noise  # noqa: E402


# switches of the channel in the column order of frame_switches.txt, with their device counts
SWITCH_DEVICES = [("unity", 2), ("phi_a", 4), ("phi_b", 4), ("pre", 4), ("rst", 2), ("sample", 2)]

# end of the sequencer bench's hold pulse, with its edge
HOLD_END = 10e-9

# pairs that must never conduct at once
NON_OVERLAPPING = [("unity", "phi_a"), ("unity", "phi_b"), ("phi_a", "phi_b"), ("pre", "phi_a"), ("pre", "phi_b"),
                   ("rst", "phi_a"), ("sample", "pre"), ("sample", "rst")]


def switch_drives(path):
    """Gate overdrive of each switch against time, from the frame bench's device table."""
    count = sum(devices for _, devices in SWITCH_DEVICES)
    table = measure.read_table(path, count + 1)
    drives, column = {}, 1
    for name, devices in SWITCH_DEVICES:
        drives[name] = measure.switch_drive([table[:, column + index] for index in range(devices)])
        column += devices
    return table[:, 0], drives


def frame_switch_drives(path):
    """Switch drives of a frame run after the hold pulse.

    The hold pulse of the operating point closes sample with the reset
    switches for its first 5 ns, which no frame does.
    """
    time, drives = switch_drives(path)
    after_hold = time > HOLD_END
    return time[after_hold], {name: drive[after_hold] for name, drive in drives.items()}


def switch_timing(time, drives, tfirst, frames):
    """Least gap of every pair that must not overlap, and the integration windows (ns).

    Integration starts when unity opens, because the current that flows in the
    gap charges sum and reaches Cf once the phase switch closes. Window 1 runs
    from unity opening to phi_a opening, window 2 from unity opening to sample
    opening, each read in frames 1 to frames - 1.
    """
    missing = [name for name, _ in SWITCH_DEVICES if name not in drives]
    if missing:
        raise BenchError("no drive for " + ", ".join(missing))
    figures = {}
    for first, second in NON_OVERLAPPING:
        figures[f"gap_{first}_{second}_ns"] = measure.least_gap(time, drives[first], drives[second]) * 1e9
    figures["gap_min_ns"] = min(figures.values())

    # largest unity handover
    handovers = np.concatenate([measure.handover_gaps(time, drives["unity"], drives[phase]) for phase in ("phi_a", "phi_b")])
    near = handovers[handovers < CLOCK]
    if len(near) == 0:
        raise BenchError("no handover between unity and phi_a or phi_b within a clock cycle")
    figures["gap_unity_max_ns"] = float(near.max()) * 1e9

    # openings at the start of cycles 0, 8, 16 and 24
    spans = {name: measure.on_spans(time, drives[name]) for name in ("unity", "phi_a", "sample")}

    def opening(name, frame_start, cycle):
        edge = frame_start + cycle * CLOCK
        return measure.span_ending(spans[name], edge - CLOCK, edge + CLOCK)[1]

    windows_a, windows_b, sample_opens = [], [], []
    for frame in range(1, frames):
        start = tfirst + frame * FRAME_CYCLES * CLOCK
        sample_open = opening("sample", start, 24)
        windows_a.append(opening("phi_a", start, 8) - opening("unity", start, 0))
        windows_b.append(sample_open - opening("unity", start, 16))
        sample_opens.append(sample_open)
    figures["window_a_ns"] = windows_a[0] * 1e9
    figures["window_b_ns"] = windows_b[0] * 1e9
    figures["window_mismatch_ns"] = float(np.max(np.abs(np.subtract(windows_a, windows_b)))) * 1e9
    return figures, np.array(sample_opens)


# frames of the full-scale deck that are measured, after its settling frame
FULL_FRAMES = 2


def full_scale_supply(context, tfirst, full_scale_mv):
    """Mean supply current of the full-scale deck's frames.

    Each frame must hold at least half the frame bench's own full-scale
    signal, full_scale_mv, so that the deck's charge surely arrived. A faulted
    channel may hold more in the second frame of a row, which is no error.
    """
    wave = measure.read_table(context.folder / "frame_full_wave.txt", 6)
    held = held_from_wave(context, wave, tfirst, frames=FULL_FRAMES + 1)
    swing = (held[0] - held[1:]) * 1e3
    if not full_scale_mv > 0 or np.any(swing < 0.5 * full_scale_mv):
        raise BenchError(f"the full-scale deck held {np.round(swing, 1)} mV below its empty frame, "
                         f"against {full_scale_mv:.1f} mV in the frame bench")
    starts = tfirst + np.arange(1, FULL_FRAMES + 1) * FRAME_CYCLES * CLOCK
    return measure.frame_supply(wave[:, 0], -wave[:, 5], starts, FRAME_CYCLES * CLOCK)


def bench_frame(context):
    bias = read_bias(context.corner)
    code, residual, step = find_trim(context, bias)
    values = {**bias.values(), **trim_values(code)}
    full = start_ngspice(context, "frame_full", build_deck(context, "frame_full.sp", values))
    try:
        run_ngspice(context, "frame", build_deck(context, "frame.sp", values))
    finally:
        finish_ngspice(context, full)
    trim = {"trim_code": code, "residual_ua": residual * 1e6, "trim_step_ua": step * 1e6, "irst_ua": bias.irst * 1e6}
    wave = measure.read_table(context.folder / "frame_wave.txt", 12)
    tfirst = first_cycle_time("frame.sp")
    held = held_from_wave(context, wave, tfirst, frames=5)
    figures = measure.frame_figures(held, empty_index=1, photon_index=2, after_index=4)

    time = wave[:, 0]
    start = tfirst + FRAME_CYCLES * CLOCK
    window = time >= start
    supply = -wave[window, 5]
    power = float(np.trapezoid(supply, time[window]) / (time[window][-1] - time[window][0])) * context.vdd

    # supply current of the empty frame, and of full-scale frames in a row from their own deck
    empty = measure.frame_supply(time, -wave[:, 5], [start], FRAME_CYCLES * CLOCK)[0]
    full_scale_mv = (held[1] - held[3]) * 1e3
    full = float(np.mean(full_scale_supply(context, first_cycle_time("frame_full.sp"), full_scale_mv)))

    # vbn - sum at the end of the second integration, empty and full-scale frames
    drive = wave[:, 7] - wave[:, 9]
    end_b = sample_edges_expected(tfirst, 5) - 1e-9
    shift = abs(np.interp(end_b[3], time, drive) - np.interp(end_b[1], time, drive)) * 1e3

    headroom = float(np.min(context.vdd - wave[window, 11])) * 1e3

    # switch gaps and windows at the switch thresholds, frames 1 to 4
    switch_time, drives = frame_switch_drives(context.folder / "frame_switches.txt")
    timing, sample_opens = switch_timing(switch_time, drives, tfirst, frames=5)

    # sum when the sample switch opens, full-scale frame against the empty frame before it
    excursion = abs(measure.value_change(time, wave[:, 9], sample_opens[0], sample_opens[2])) * 1e3

    return {
        **figures,
        "power_mw": power * 1e3,
        "supply_empty_ua": empty * 1e6,
        "supply_full_ua": full * 1e6,
        "supply_full_ratio": full / empty,
        "power_full_mw": full * context.vdd * 1e3,
        **trim,
        "vbn_shift_mv": shift,
        "follower_headroom_mv": headroom,
        **timing,
        "sum_excursion_mv": excursion,
    }


# skew cases: phase lines delayed by 1 ns against the others
SKEW = 1e-9
SKEW_CASES = {
    "none": {},
    "unity_late": {"unity": SKEW},
    "phi_a_late": {"phi_a": SKEW},
    "phi_b_late": {"phi_b": SKEW},
    "pre_late": {"pre": SKEW},
    "sample_late": {"sample": SKEW},
    "rst_late": {"rst": SKEW},
    "unity_phi_a_late": {"unity": SKEW, "phi_a": SKEW},
    "unity_sample_late": {"unity": SKEW, "sample": SKEW},
}
# from the full sweep: the least one photon (unity and phi_a late) and the largest
# recovery (phi_b late, ff_cold), both at the least gap
SKEW_CI_CASES = ["phi_b_late", "unity_phi_a_late"]
# gain slope of each pair that sets a window: the cases where the pair's later
# line leads and lags by 1 ns while the third line's window stays put
SKEW_SLOPES = {
    "unity_sample": ("sample_late", "unity_phi_a_late"),
    "unity_phi_a": ("phi_a_late", "unity_sample_late"),
    "phi_a_sample": ("sample_late", "phi_a_late"),
}
SKEW_PARALLEL = 2


def skew_cases(selection):
    """Case names from MAINCOMPRESS_SKEW_CASES: empty for the CI cases, all, or a comma list."""
    if not selection:
        return list(SKEW_CI_CASES)
    if selection == "all":
        return list(SKEW_CASES)
    names = [name.strip() for name in selection.split(",") if name.strip()]
    unknown = [name for name in names if name not in SKEW_CASES]
    if unknown or not names:
        raise BenchError("unknown skew cases: " + (", ".join(unknown) or selection))
    return names


def wave_table(path):
    """A wrdata table whose vector count is read from its first line."""
    try:
        with open(path) as handle:
            columns = len(handle.readline().split())
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if columns < 4 or columns % 2:
        raise measure.MeasureError(f"{path} has {columns} columns, not a table of vectors")
    return measure.read_table(path, columns)


def skew_case_figures(context, tfirst, sample_delay):
    """One photon, recovery, gaps and windows of one skew case's frame run.

    The sample line's own delay moves its openings, which the held values are
    read after.
    """
    wave = wave_table(context.folder / "frame_wave.txt")
    held = held_from_wave(context, wave, tfirst + sample_delay, frames=5)
    figures = measure.frame_figures(held, empty_index=1, photon_index=2, after_index=4)
    time, drives = frame_switch_drives(context.folder / "frame_switches.txt")
    timing, _ = switch_timing(time, drives, tfirst, frames=5)
    return {**timing, **figures}


def skew_summary(results):
    """Row figures over every case, the gain change against no skew and the pair slopes."""
    figures = {}
    for name, case in results.items():
        for key in [key for key in case if key.startswith("gap_") and key != "gap_unity_max_ns"]:
            figures[f"{name}_{key}"] = case[key]
        for key in ("window_a_ns", "window_b_ns", "window_mismatch_ns", "one_photon_mv", "recovery_mv"):
            figures[f"{name}_{key}"] = case[key]
    if "none" in results:
        reference = results["none"]["one_photon_mv"]
        if not reference > 0:
            raise BenchError(f"the frame without skew gives {reference:.4g} mV for one photon")
        for name, case in results.items():
            figures[f"{name}_gain_change_pct"] = 100 * (case["one_photon_mv"] / reference - 1)
        for pair, (lead, lag) in SKEW_SLOPES.items():
            if lead in results and lag in results:
                change = (results[lead]["one_photon_mv"] - results[lag]["one_photon_mv"]) / reference
                figures[f"gain_per_100ps_{pair}_pct"] = 100 * change * 0.1e-9 / (2 * SKEW)
    figures["gap_min_ns"] = min(case["gap_min_ns"] for case in results.values())
    figures["one_photon_mv"] = min(case["one_photon_mv"] for case in results.values())
    figures["recovery_mv"] = max(case["recovery_mv"] for case in results.values())
    return figures


def bench_skew(context):
    """Frames with phase lines delayed against each other, at the corner's trim."""
    names = skew_cases(os.environ.get("MAINCOMPRESS_SKEW_CASES", ""))
    bias = read_bias(context.corner)
    code, _, _ = find_trim(context, bias)
    tfirst = first_cycle_time("frame.sp")

    contexts = {}
    for name in names:
        contexts[name] = copy.copy(context)
        contexts[name].folder = context.folder / name
        contexts[name].folder.mkdir(exist_ok=True)

    # two runs at once
    results = {}
    for first in range(0, len(names), SKEW_PARALLEL):
        batch = names[first:first + SKEW_PARALLEL]
        started = []
        for name in batch:
            delays = {f"delay_{line}": delay for line, delay in SKEW_CASES[name].items()}
            deck = build_deck(context, "frame.sp", {**bias.values(), **trim_values(code), **delays})
            started.append((name, start_ngspice(contexts[name], "frame", deck)))
        failures = []
        for name, process in started:
            try:
                finish_ngspice(contexts[name], process)
            except BenchError as error:
                failures.append(f"{name}: {error}")
        if failures:
            raise BenchError("; ".join(failures))
        for name in batch:
            results[name] = skew_case_figures(contexts[name], tfirst, SKEW_CASES[name].get("sample", 0.0))

    with open(context.folder / "skew_cases.csv", "w") as handle:
        keys = list(results[names[0]])
        handle.write("case," + ",".join(keys) + "\n")
        for name, case in results.items():
            handle.write(name + "," + ",".join(f"{case[key]:.6g}" for key in keys) + "\n")
    return {**skew_summary(results), "trim_code": code}


TRANSFER_PHOTONS = [0, 1, 3, 10, 20, 35, 50, 100, 200, 400, 700, 900, 1000]


def bench_transfer(context):
    trim = trimmed_run(context, "transfer")
    wave = measure.read_table(context.folder / "transfer_wave.txt", 4)
    tfirst = first_cycle_time("transfer.sp")
    frames = len(TRANSFER_PHOTONS) + 1
    held = held_from_wave(context, wave, tfirst, frames)
    signal = measure.signals_mv(held[1:], held[1])
    figures = measure.transfer_figures(TRANSFER_PHOTONS, signal)
    ratio, (low, high) = measure.sqrt_slope_ratio(TRANSFER_PHOTONS, signal)
    print(f"The least slope ratio to the square-root code-step bound falls between {low:.0f} and {high:.0f} photons.")
    curve = context.folder / "transfer_curve.csv"
    with open(curve, "w") as handle:
        handle.write("photons,signal_mv\n")
        for photons, value in zip(TRANSFER_PHOTONS, signal):
            handle.write(f"{photons},{value:.4f}\n")
    return {**figures, "sqrt_slope_ratio": ratio, "trim_code": trim["trim_code"], "residual_ua": trim["residual_ua"]}


# vrst sits this far above the gm peak, away from the knee, so that the knee's
# mismatch (about 4 mV sigma) never reaches the rest point
REST_OFFSET = 0.012
# The reference current is set in steps, and the level it gives must lie
# this close to the rule's at the corner's own supply and temperature.
REFERENCE_STEP = 10e-9
LEVEL_TOLERANCE = 3e-3
# temperature moves at which the level is printed beside the rule's
DRIFT_KELVIN = 20
# the reference current's source resistance in the bias deck and the channel's fixture
SOURCE_RESISTANCE = 10e6


# The limiters make most points past the knee need gmin stepping, so a coarse
# sweep first finds the peak and the fine sweeps cover only this far around it.
COARSE_SWEEP = (0.2, 1.4, 10e-3)
FINE_SPAN = (-0.1, 0.1)
FINE_STEP = 0.5e-3


def coarse_control():
    low, high, step = COARSE_SWEEP
    return "\n".join([".control", "set num_threads=1", f"dc vgate {low:g} {high:g} {step:g}",
                       "wrdata bias_coarse.txt i(vsum)", ".endc"])


def bias_control(temperatures, low, high):
    """The fine gate sweeps and the reference sweeps of the bias deck at each temperature."""
    lines = [".control", "set num_threads=1"]
    for name, temperature in temperatures.items():
        lines += [f"option temp={temperature:g}",
                  f"dc vgate {low:.4f} {high:.4f} {FINE_STEP:g}", f"wrdata bias_sweep_{name}.txt i(vsum)",
                  "dc irst 0.5u 6u 20n", f"wrdata bias_level_{name}.txt v(vrst) v(irst)"]
    return "\n".join(lines + [".endc"])


def bench_bias(context):
    """Rest point of the input stage on nominal devices, and the reference current that sets it, for the bias table."""
    temperature = noise_estimate.corner_temperature(context)
    temperatures = {"corner": temperature, "cold": temperature - DRIFT_KELVIN, "hot": temperature + DRIFT_KELVIN}
    run_ngspice(context, "bias_coarse", build_deck(context, "bias.sp", {}, control=coarse_control(), top=None))
    coarse = measure.read_table(context.folder / "bias_coarse.txt", 2)
    centre = measure.gm_peak(coarse[:, 0], coarse[:, 1])[0]
    control = bias_control(temperatures, centre + FINE_SPAN[0], centre + FINE_SPAN[1])
    run_ngspice(context, "bias", build_deck(context, "bias.sp", {}, control=control, top=None))
    rules, levels = {}, {}
    for name in temperatures:
        sweep = measure.read_table(context.folder / f"bias_sweep_{name}.txt", 2)
        rules[name] = measure.rest_point(sweep[:, 0], sweep[:, 1], REST_OFFSET)[0]
        levels[name] = measure.read_table(context.folder / f"bias_level_{name}.txt", 4)
    sweep = measure.read_table(context.folder / "bias_sweep_corner.txt", 2)
    gate, current = sweep[:, 0], sweep[:, 1]
    peak, peak_gm, _, _ = measure.gm_peak(gate, current)
    vrst, gm, margin = measure.rest_point(gate, current, REST_OFFSET)
    rest = float(np.interp(vrst, gate, current))

    irst = measure.reference_for_level(levels["corner"][:, 0], levels["corner"][:, 1], vrst, REFERENCE_STEP)
    level = {name: float(np.interp(irst, table[:, 0], table[:, 1])) for name, table in levels.items()}
    error = level["corner"] - vrst
    # the current into the pin, with the fixture's 10 MOhm source resistance
    pin_voltage = float(np.interp(irst, levels["corner"][:, 0], levels["corner"][:, 3]))
    pin = irst + (context.vdd - pin_voltage) / SOURCE_RESISTANCE
    slope = float(np.interp(irst, levels["corner"][1:, 0], np.diff(levels["corner"][:, 1]) / np.diff(levels["corner"][:, 0])))
    if abs(error) > LEVEL_TOLERANCE:
        raise BenchError(f"the reset level lies {error * 1e3:.2f} mV from the rule's at {irst * 1e6:.2f} uA")
    row = (f"{context.corner},{irst * 1e6:.2f},{pin * 1e6:.3f},{slope * 1e-3:.1f},{vrst:.4f},{level['corner']:.4f},"
           f"{error * 1e3:.2f},"
           f"{rules['cold']:.4f},{level['cold']:.4f},{rules['hot']:.4f},{level['hot']:.4f},"
           f"{gm * 1e3:.3f},{peak:.4f},{peak_gm * 1e3:.3f},{margin * 1e3:.1f},{rest * 1e6:.1f}\n")
    rows = os.environ.get("MAINCOMPRESS_BIAS_ROWS")
    if rows:
        with open(rows, "a") as handle:
            handle.write(row)
    return {"irst_ua": irst * 1e6, "irst_pin_ua": pin * 1e6, "level_slope_mv_per_ua": slope * 1e-3,
            "vrst_v": vrst, "level_v": level["corner"], "level_error_mv": error * 1e3,
            "level_cold_error_mv": (level["cold"] - rules["cold"]) * 1e3,
            "level_hot_error_mv": (level["hot"] - rules["hot"]) * 1e3,
            "rule_cold_shift_mv": (rules["cold"] - vrst) * 1e3, "rule_hot_shift_mv": (rules["hot"] - vrst) * 1e3,
            "gm_rest_ms": gm * 1e3, "gm_peak_v": peak, "gm_peak_ms": peak_gm * 1e3,
            "knee_margin_mv": margin * 1e3, "rest_current_ua": rest * 1e6}


# Loop configurations: phases closed, ota_out less sum at the operating point
# (V), and whether the gate sits at full scale. sample is closed where phi_a
# is not, because it also closes the reset level generator's loop, which has
# no operating point while that loop is held; its own switch only loads out.
LOOP_CONFIGURATIONS = [
    ("reset_rest", ("rst", "pre", "unity", "sample"), 0.0, False),
    ("reset_full", ("rst", "pre", "unity", "sample"), 0.0, True),
    ("phi_a_rest", ("phi_a",), -0.12, False),
    ("phi_a_full", ("phi_a",), -0.2, True),
    ("flat_rest", ("unity", "sample"), 0.0, False),
    ("flat_full", ("unity", "sample"), 0.0, True),
    ("phi_b_rest", ("phi_b", "sample"), 0.12, False),
    ("phi_b_full_start", ("phi_b", "sample"), 0.12, True),
    ("phi_b_full_end", ("phi_b", "sample"), -0.3, True),
]
PHASES = ("rst", "pre", "unity", "phi_a", "phi_b", "sample")
# gate swing of 3e6 electrons on about 0.7 pF
FULL_SCALE_SWING = 0.69


def loop_channel(text):
    """The channel with the OTA driving ota_amp, and ota_amp and ota_out as ports."""
    text, count = re.subn(r"^\.subckt\s+channel\s", ".subckt channel_loop ota_amp ota_out ", text,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise BenchError("design/channel.spice has no subcircuit channel")
    lines, found = [], 0
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == "xota" and "ota_out" in tokens[1:-1]:
            tokens = ["ota_amp" if token == "ota_out" else token for token in tokens]
            line = " ".join(tokens)
            found += 1
        lines.append(line)
    if found != 1:
        raise BenchError("design/channel.spice has no OTA instance xota driving ota_out")
    return "\n".join(lines) + "\n"


def loop_control(vdd, vrst, swing):
    lines = [".control", "set num_threads=1", "save v(ota_amp) v(ota_out) i(vprobe)"]
    for name, closed, level, full in LOOP_CONFIGURATIONS:
        for phase in PHASES:
            lines.append(f"alter v{phase}_phase dc = {vdd if phase in closed else 0}")
        lines.append(f"alter vgate dc = {vrst - swing if full else vrst}")
        lines.append(f"alter vlevel dc = {level}")
        lines += ["op", "let sink = i(vprobe)", f"echo sink_{name} = $&sink",
                  "let amp_level = v(ota_amp)", f"echo out_{name} = $&amp_level",
                  "alter @vprobe[acmag] = 1", "ac dec 40 10k 10g",
                  f"wrdata loop_{name}_voltage.txt real(v(ota_amp)) imag(v(ota_amp)) real(v(ota_out)) imag(v(ota_out))",
                  "alter @vprobe[acmag] = 0", "alter @iprobe[acmag] = 1", "ac dec 40 10k 10g",
                  f"wrdata loop_{name}_current.txt real(i(vprobe)) imag(i(vprobe))",
                  "alter @iprobe[acmag] = 0"]
    lines += [".endc"]
    return "\n".join(lines)


def bench_loop(context):
    """Phase margin of the OTA's loop in every phase's configuration, at rest and full scale."""
    bias = read_bias(context.corner)
    code, _, _ = find_trim(context, bias)
    channel = context.folder / "channel_loop.spice"
    channel.write_text(loop_channel(TOP_LEVEL.read_text()))
    deck = build_deck(context, "loop.sp", {"vrst": bias.vrst, **bias.values(), **trim_values(code)},
                      control=loop_control(context.vdd, bias.vrst, FULL_SCALE_SWING), top=channel)
    text = run_ngspice(context, "loop", deck)

    figures, margins = {}, {}
    for name, _, _, _ in LOOP_CONFIGURATIONS:
        voltage = measure.read_table(context.folder / f"loop_{name}_voltage.txt", 8)
        current = measure.read_table(context.folder / f"loop_{name}_current.txt", 4)
        if len(voltage) != len(current) or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9):
            raise BenchError(f"the two AC runs of {name} are not on the same frequencies")
        loop = measure.tian_loop_gain(voltage[:, 1] + 1j * voltage[:, 3], voltage[:, 5] + 1j * voltage[:, 7],
                                      current[:, 1] + 1j * current[:, 3])
        margin, crossover = measure.phase_margin(voltage[:, 0], loop)
        margins[name] = margin
        figures[f"pm_{name}_deg"] = margin
        figures[f"ugf_{name}_mhz"] = crossover / 1e6
        figures[f"sink_{name}_ua"] = printed(text, f"sink_{name}")[0] * 1e6
        figures[f"out_{name}_v"] = printed(text, f"out_{name}")[0]
    worst, margin = measure.worst_margin(margins)
    print(f"The least phase margin is in configuration {worst}.")
    return {"phase_margin_deg": margin, **figures, "trim_code": code}


BENCHES_BY_NAME = {"frame": bench_frame, "skew": bench_skew, "transfer": bench_transfer, "bias": bench_bias,
                   "noise": bench_noise, "loop": bench_loop, "model": model.bench_model, "drift": drift.bench_drift}




def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES_BY_NAME))
    args = parser.parse_args(argv)
    return decks.run_bench(args.bench, BENCHES_BY_NAME[args.bench])


if __name__ == "__main__":
    sys.exit(main())
