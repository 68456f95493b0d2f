#!/usr/bin/env python3
"""Command benches of the channel: trim search, frame, transfer, noise, loop and model."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model  # noqa: E402
from decks import (CLOCK, FRAME_CYCLES, TOP_LEVEL, BenchError, Context, build_deck, find_trim,  # noqa: E402
                   finish_ngspice, first_cycle_time, held_from_wave, printed, read_bias, run_ngspice,
                   sample_edges_expected, start_ngspice, trim_values, trimmed_run)
from noise_estimate import bench_noise  # noqa: E402


# switches of the channel in the column order of frame_switches.txt, with their device counts
SWITCH_DEVICES = [("unity", 2), ("phi_a", 4), ("phi_b", 4), ("pre", 4), ("rst", 2), ("sample", 2)]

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


def switch_timing(time, drives, tfirst, frames):
    """Least gap of every pair that must not overlap, and the integration windows (ns).

    Each window is read in frames 1 to frames - 1: phi_a's on-time, and phi_b
    closing to sample opening.
    """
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

    spans = {name: measure.on_spans(time, drives[name]) for name in ("phi_a", "phi_b", "sample")}
    windows_a, windows_b, sample_opens = [], [], []
    for frame in range(1, frames):
        start = tfirst + frame * FRAME_CYCLES * CLOCK
        phi_a = measure.span_starting(spans["phi_a"], start - CLOCK, start + CLOCK)
        phi_b = measure.span_starting(spans["phi_b"], start + 15 * CLOCK, start + 17 * CLOCK)
        sample = measure.span_starting(spans["sample"], start + 15 * CLOCK, start + 17 * CLOCK)
        windows_a.append(phi_a[1] - phi_a[0])
        windows_b.append(sample[1] - phi_b[0])
        sample_opens.append(sample[1])
    figures["window_a_ns"] = windows_a[0] * 1e9
    figures["window_b_ns"] = windows_b[0] * 1e9
    figures["window_mismatch_ns"] = float(np.max(np.abs(np.subtract(windows_a, windows_b)))) * 1e9
    return figures, np.array(sample_opens)


# frames of the full-scale deck that are measured, after its settling frame
FULL_FRAMES = 2


def full_scale_supply(context, tfirst):
    """Mean supply current of the full-scale deck's frames, each checked to hold a full-scale output."""
    wave = measure.read_table(context.folder / "frame_full_wave.txt", 6)
    held = held_from_wave(context, wave, tfirst, frames=FULL_FRAMES + 1)
    swing = (held[0] - held[1:]) * 1e3
    if np.any(swing < 100):
        raise BenchError(f"the full-scale deck held {np.round(swing, 1)} mV below its empty frame")
    starts = tfirst + np.arange(1, FULL_FRAMES + 1) * FRAME_CYCLES * CLOCK
    return measure.frame_supply(wave[:, 0], -wave[:, 5], starts, FRAME_CYCLES * CLOCK)


def bench_frame(context):
    vrst = read_bias(context.corner)
    code, residual, step = find_trim(context, vrst)
    values = {"vrst": vrst, **trim_values(code)}
    full = start_ngspice(context, "frame_full", build_deck(context, "frame_full.sp", values))
    try:
        run_ngspice(context, "frame", build_deck(context, "frame.sp", values))
    finally:
        finish_ngspice(context, full)
    trim = {"trim_code": code, "residual_ua": residual * 1e6, "trim_step_ua": step * 1e6, "vrst_v": vrst}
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
    full = float(np.mean(full_scale_supply(context, first_cycle_time("frame_full.sp"))))

    # vbn - sum at the end of the second integration, empty and full-scale frames
    drive = wave[:, 7] - wave[:, 9]
    end_b = sample_edges_expected(tfirst, 5) - 1e-9
    shift = abs(np.interp(end_b[3], time, drive) - np.interp(end_b[1], time, drive)) * 1e3

    headroom = float(np.min(context.vdd - wave[window, 11])) * 1e3

    # switch gaps and windows at the switch thresholds, frames 1 to 4
    switch_time, drives = switch_drives(context.folder / "frame_switches.txt")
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


def bench_bias(context):
    """Rest point of the input stage on nominal devices, for the bias table."""
    deck = build_deck(context, "bias.sp", {}, top=None)
    run_ngspice(context, "bias", deck)
    sweep = measure.read_table(context.folder / "bias_sweep.txt", 2)
    gate, current = sweep[:, 0], sweep[:, 1]
    peak, peak_gm, _, _ = measure.gm_peak(gate, current)
    vrst, gm, margin = measure.rest_point(gate, current, REST_OFFSET)
    rest = float(np.interp(vrst, gate, current))
    row = (f"{context.corner},{vrst:.3f},{gm * 1e3:.3f},{peak:.3f},{peak_gm * 1e3:.3f},"
           f"{margin * 1e3:.1f},{rest * 1e6:.1f}\n")
    rows = os.environ.get("MAINCOMPRESS_BIAS_ROWS")
    if rows:
        with open(rows, "a") as handle:
            handle.write(row)
    return {"vrst_v": vrst, "gm_rest_ms": gm * 1e3, "gm_peak_v": peak, "gm_peak_ms": peak_gm * 1e3,
            "knee_margin_mv": margin * 1e3, "rest_current_ua": rest * 1e6}



# (V), and whether the gate sits at full scale.
LOOP_CONFIGURATIONS = [
    ("reset_rest", ("rst", "pre", "unity"), 0.0, False),
    ("reset_full", ("rst", "pre", "unity"), 0.0, True),
    ("phi_a_rest", ("phi_a",), -0.12, False),
    ("phi_a_full", ("phi_a",), -0.2, True),
    ("flat_rest", ("unity",), 0.0, False),
    ("flat_full", ("unity",), 0.0, True),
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
    vrst = read_bias(context.corner)
    code, _, _ = find_trim(context, vrst)
    channel = context.folder / "channel_loop.spice"
    channel.write_text(loop_channel(TOP_LEVEL.read_text()))
    deck = build_deck(context, "loop.sp", {"vrst": vrst, **trim_values(code)},
                      control=loop_control(context.vdd, vrst, FULL_SCALE_SWING), top=channel)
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


BENCHES_BY_NAME = {"frame": bench_frame, "transfer": bench_transfer, "bias": bench_bias, "noise": bench_noise,
                   "loop": bench_loop, "model": model.bench_model}




def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES_BY_NAME))
    args = parser.parse_args(argv)
    try:
        context = Context()
        figures = BENCHES_BY_NAME[args.bench](context)
    except (BenchError, measure.MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"{args.bench}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
