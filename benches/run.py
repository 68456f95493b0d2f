#!/usr/bin/env python3
"""Command benches of the channel: trim search, frame, transfer, noise, loop and model."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BIAS_TABLE = ROOT / "design" / "bias.csv"

CLOCK = 6.0e-9
FRAME_CYCLES = 37
TRIM_BITS = 6
TRIM_CODES = 2**TRIM_BITS

ERROR_PATTERNS = [
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation interrupted", re.IGNORECASE),
    re.compile(r"\bfailed\b", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
]


class BenchError(Exception):
    """A bench that could not produce its figures."""


class Context:
    """What the sign-off tool hands a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("not started by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.corner = re.sub(r"_sample_\d+$", "", os.environ["SIGNOFF_CORNER"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.seed = os.environ.get("SIGNOFF_SEED", "")


def read_bias(corner, table=None):
    """vrst of a corner from the generated bias table.

    MAINCOMPRESS_BIAS_TABLE names another table, for corners outside the
    specification's (the crossing runs).
    """
    if table is None:
        table = Path(os.environ.get("MAINCOMPRESS_BIAS_TABLE", BIAS_TABLE))
    try:
        with open(table) as handle:
            rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    except OSError as error:
        raise BenchError(f"cannot read {table}: {error}") from error
    for row in rows:
        if row.get("corner") == corner:
            try:
                return float(row["vrst_v"])
            except (KeyError, ValueError) as error:
                raise BenchError(f"{table}: bad vrst for {corner}") from error
    raise BenchError(f"{table} has no row for corner {corner}")


def set_params(text, values):
    """Replace the defaults of .param lines by the given values."""
    done = set()

    def replace(match):
        name = match.group(1)
        if name in values:
            done.add(name)
            return f"{name}={values[name]}"
        return match.group(0)

    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            line = re.sub(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", replace, line)
        lines.append(line)
    left = set(values) - done
    if left:
        raise BenchError("no .param default for " + ", ".join(sorted(left)))
    return "\n".join(lines) + "\n"


def trim_values(code):
    if not 0 <= code < TRIM_CODES:
        raise BenchError(f"trim code {code} out of range")
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(TRIM_BITS)}


TOP_LEVEL = ROOT / "design" / "channel.spice"


def build_deck(context, template, values, control=None, top=TOP_LEVEL):
    """A deck from a bench template: header, cells, top level, fixture and body.

    top names another top-level netlist, or None for a bench of blocks alone.
    """
    body = (BENCHES / template).read_text()
    title, _, rest = body.partition("\n")
    for part in ("fixture.sp", "sequencer.sp"):
        rest = rest.replace(f".include {part}", (BENCHES / part).read_text())
    rest = rest.replace("$ROOT", str(ROOT))
    if control is not None:
        rest = re.sub(r"^\.control.*?^\.endc", control.strip(), rest, flags=re.MULTILINE | re.DOTALL)
    includes = [context.header, context.netlist] + ([top] if top is not None else [])
    deck = "\n".join([title, *(f".include {path}" for path in includes), rest])
    return set_params(deck, values)


def start_ngspice(context, name, deck):
    """Start a deck in batch mode in the bench folder, its output going to NAME.log, for finish_ngspice."""
    path = context.folder / f"{name}.sp"
    path.write_text(deck)
    log = context.folder / f"{name}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=context.folder, stdout=output,
                                   stderr=subprocess.STDOUT)
    return process, path


def finish_ngspice(context, started):
    """Wait for a started deck; any ngspice error fails."""
    process, path = started
    process.wait()
    log = context.folder / f"{path.stem}.log"
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {path.name}, see {log}")
    recovered = re.search(r"(true gmin|source) stepping completed", text, re.IGNORECASE)
    for line in text.splitlines():
        if recovered and re.search(r"gmin stepping failed", line, re.IGNORECASE):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise BenchError(f"ngspice reported '{line.strip()}' on {path.name}")
    return text


def run_ngspice(context, name, deck):
    """Run a deck in batch mode in the bench folder; any ngspice error fails."""
    return finish_ngspice(context, start_ngspice(context, name, deck))


def printed(text, name):
    """Values printed by ngspice as 'name = value', in order."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*([-+0-9.eE]+)\s*$")
    values = [float(match.group(1)) for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise BenchError(f"ngspice printed no {name}")
    return values


def trim_control(vdd):
    """ngspice commands of the trim search, all in one run.

    The ends of the range give the step and a first guess, and the guess and
    its neighbours are then simulated, each printed as code and current.
    Values are kept in variables because every op starts a new plot.
    """
    def set_code():
        lines = []
        for bit in range(TRIM_BITS):
            lines.append(f"let level = (floor($code/{2**bit}) - 2*floor($code/{2**(bit + 1)})) * {vdd}")
            lines.append(f"alter vtrim{bit} dc = $&level")
        return lines

    def measure_into(name):
        return ["op", "let current = i(vforce)", f"set {name} = $&current"]

    last = TRIM_CODES - 1
    lines = [".control", "set num_threads=1"]
    lines += ["set code = 0", *set_code(), *measure_into("low")]
    lines += [f"set code = {last}", *set_code(), *measure_into("high")]
    lines += [f"let step = ($low - $high) / {last}", "print step",
              "let guess = floor($low / step + 0.5)", "print guess",
              "let first = guess - 1", "set code = $&first",
              "repeat 3",
              "if $code < 0", "set code = 0", "end",
              f"if $code > {last}", f"set code = {last}", "end",
              *set_code(), "op", "echo code = $code", "print i(vforce)",
              "let next = $code + 1", "set code = $&next",
              "end", ".endc"]
    return "\n".join(lines)


def find_trim(context, vrst):
    """Trim code whose mirror current best matches the stage in reset.

    The mirror must sink more at every higher code near the match.
    """
    deck = build_deck(context, "trim.sp", {"vrst": vrst}, control=trim_control(context.vdd))
    text = run_ngspice(context, "trim", deck)
    step = printed(text, "step")[0]
    guess = printed(text, "guess")[0]
    if not step > 0:
        raise BenchError("the mirror current does not rise with the trim code")
    if not 0 <= guess < TRIM_CODES:
        raise BenchError(f"the stage current lies outside the trim range (code {guess:.0f})")
    codes, currents = printed(text, "code"), printed(text, "i(vforce)")
    if len(codes) != 3 or len(currents) != 3:
        raise BenchError("the trim search did not print three codes and currents")
    near = dict(zip((int(round(code)) for code in codes), currents))
    ordered = [near[code] for code in sorted(near)]
    if np.any(np.diff(ordered) >= 0):
        raise BenchError("the mirror current does not rise with every trim code near the match")
    code = min(near, key=lambda candidate: abs(near[candidate]))
    return code, float(near[code]), float(step)


def first_cycle_time(template):
    """Time of cycle 0 of the first frame, from the deck's tfirst default."""
    match = re.search(r"tfirst=([0-9.]+)n", (BENCHES / template).read_text())
    if not match:
        raise BenchError(f"{template} has no tfirst default")
    return float(match.group(1)) * 1e-9


def sample_edges_expected(tfirst, frames):
    """The sample switch opens at the end of cycle 23 of each frame."""
    return tfirst + np.arange(frames) * FRAME_CYCLES * CLOCK + 24 * CLOCK


def edges_and_held(context, wave, tfirst, frames):
    """Sample openings and held outputs, each opening within 1.5 ns of the end of its frame's cycle 23."""
    time, output, sample = wave[:, 0], wave[:, 1], wave[:, 3]
    edges, held = measure.held_values(time, output, sample, context.vdd / 2, delay=30e-9, window=20e-9)
    expected = sample_edges_expected(tfirst, frames)
    if len(edges) != frames or np.max(np.abs(edges - expected)) > 1.5e-9:
        raise BenchError(f"sample opened at {np.round(edges * 1e9, 2)} ns, expected {np.round(expected * 1e9, 2)} ns")
    return edges, held


def held_from_wave(context, wave, tfirst, frames):
    return edges_and_held(context, wave, tfirst, frames)[1]


def trimmed_run(context, name):
    """Trim the channel at its corner's vrst and run the bench deck NAME.sp."""
    vrst = read_bias(context.corner)
    code, residual, step = find_trim(context, vrst)
    run_ngspice(context, name, build_deck(context, f"{name}.sp", {"vrst": vrst, **trim_values(code)}))
    return {"trim_code": code, "residual_ua": residual * 1e6, "trim_step_ua": step * 1e6, "vrst_v": vrst}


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


def bench_frame(context):
    trim = trimmed_run(context, "frame")
    wave = measure.read_table(context.folder / "frame_wave.txt", 12)
    tfirst = first_cycle_time("frame.sp")
    held = held_from_wave(context, wave, tfirst, frames=5)
    figures = measure.frame_figures(held, empty_index=1, photon_index=2, after_index=4)

    time = wave[:, 0]
    start = tfirst + FRAME_CYCLES * CLOCK
    window = time >= start
    supply = -wave[window, 5]
    power = float(np.trapezoid(supply, time[window]) / (time[window][-1] - time[window][0])) * context.vdd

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


WINDOW = 8 * CLOCK
BOLTZMANN = 1.380649e-23
# noise groups that act as a voltage on sum (the OTA, its bias sink and the vref line)
INPUT_GROUPS = ("xota", "xbias_xmo", "rref_line")
# noise groups that are currents into sum (the replica is in xstage, its feed in xbias)
CURRENT_GROUPS = ("xstage", "xstage_xm1", "xmirror", "xbias", "xreset")
# switches in series with Cf in the second integration, sampled once at ota_out
SAMPLED_GROUPS = ("xfilter",)
NOISE_SPLIT = ("rref_line", "xbias.xmr", "xbias.xmo", "xbias.xmf")
COEFFICIENT_BAND = (1e5, 1e6)
# a and g are read a little higher, above the replica's and the loads' slow
# poles, which bend a below about 300 kHz, and still well below the loop's
# bandwidth.
INPUT_BAND = (3e5, 3e6)


def stage_m1_fingers(netlist):
    """Instance names of M1 in the input stage: the PMOS devices from d1 with their gate on in.

    An extracted stage renumbers its devices and draws M1 as separate fingers,
    so M1 is found by its nets rather than by its name.
    """
    names, inside = [], False
    for line in Path(netlist).read_text().splitlines():
        fields = line.lower().split()
        if not fields:
            continue
        if fields[0] == ".subckt":
            inside = len(fields) > 1 and fields[1] == "input_stage"
        elif fields[0] == ".ends":
            inside = False
        elif inside and fields[0].startswith("x") and len(fields) > 5:
            drain, gate, model = fields[1], fields[2], fields[5]
            if "pfet" in model and drain == "d1" and gate == "in":
                names.append(fields[0])
    if not names:
        raise BenchError(f"no M1 device (d1, gate in) in the input stage of {netlist}")
    return names


def noise_split(context):
    """Noise groups of their own: M1, the reference line and the bias sinks."""
    split = {name: name.replace(".", "_") for name in NOISE_SPLIT}
    split.update({f"xstage.{name}": "xstage_xm1" for name in stage_m1_fingers(context.netlist)})
    return split


def corner_temperature(context):
    match = re.search(r"^\.temp\s+([-+0-9.eE]+)", context.header.read_text(), re.MULTILINE)
    if not match:
        raise BenchError(f"{context.header} sets no temperature")
    return float(match.group(1))


def complex_columns(table, count):
    """Complex vectors of a wrdata table of real and imaginary parts."""
    return [table[:, 4 * index + 1] + 1j * table[:, 4 * index + 3] for index in range(count)]


def band_median(frequency, values, name, spread=0.1):
    low, high = COEFFICIENT_BAND
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 3:
        raise BenchError(f"{name}: too few points between {low:.0e} and {high:.0e} Hz")
    values = values[band]
    middle = float(np.median(values))
    if np.ptp(values) > spread * abs(middle):
        raise BenchError(f"{name} is not flat between {low:.0e} and {high:.0e} Hz")
    return middle


def short_frames_deck(context, values, name):
    """Deck of settle, empty and one-photon frames, writing NAME.txt."""
    tfirst = first_cycle_time("frame.sp")
    end = sample_edges_expected(tfirst, 3)[-1] + 60e-9
    control = "\n".join([".control", "set num_threads=1", "save v(out) v(sample) v(in)",
                         f"tran 0.05n {end * 1e9:.1f}n 0 1n", f"wrdata {name}.txt v(out) v(sample) v(in)", ".endc"])
    return build_deck(context, "frame.sp", values, control=control)


def short_frames(context, values, name, started=None):
    """Held outputs of settle, empty and one-photon frames, and the gate's step for the photon.

    started is the deck already started by start_ngspice, if any.
    """
    if started is None:
        run_ngspice(context, name, short_frames_deck(context, values, name))
    else:
        finish_ngspice(context, started)
    tfirst = first_cycle_time("frame.sp")
    wave = measure.read_table(context.folder / f"{name}.txt", 6)
    held = held_from_wave(context, wave, tfirst, frames=3)
    return held, gate_step(wave[:, 0], wave[:, 5], tfirst, frame=2)


def gate_step(time, gate, tfirst, frame):
    """The gate's fall for a photon in cycle 9, read before and after its pulse, both inside the flat top."""
    start = tfirst + frame * FRAME_CYCLES * CLOCK
    return np.interp(start + 8 * CLOCK, time, gate) - np.interp(start + 15 * CLOCK, time, gate)


def photon_gain(held, step):
    """Held signal per electron, the gate node's capacitance and the empty frame's output.

    held holds the settling, empty and one-photon frames first; step is the
    gate's fall for the photon.
    """
    gain = (held[1] - held[2]) / measure.PHOTON_ELECTRONS
    if not gain > 0:
        raise BenchError(f"one photon moved the held output by {gain * measure.PHOTON_ELECTRONS * 1e3:.4g} mV")
    if not step > 0:
        raise BenchError(f"one photon moved the gate by {step * 1e3:.4g} mV")
    return gain, measure.PHOTON_ELECTRONS * measure.ELECTRON / step, held[1]


def held_charge_gain(context, values):
    """Held signal per electron at out, and the gate node's capacitance, from short frames."""
    return photon_gain(*short_frames(context, values, "noise_frames"))


# gate offset of the frozen-reset run
GATE_OFFSET = 1e-3


def frozen_reset_sensitivity(context, values, empty, started=None):
    """Held output per volt of a gate level that stays for the whole frame.

    The reset's kTC stays on the gate for the whole frame as a constant
    current, which the filter cancels only as far as the OTA holds sum, so a
    second run with vrst raised by GATE_OFFSET gives its weight.
    """
    held, _ = short_frames(context, raised_reset(values), "noise_offset", started)
    return (held[1] - empty) / GATE_OFFSET


def raised_reset(values):
    return {**values, "vrst": values["vrst"] + GATE_OFFSET}


def start_noise(context, values):
    """Start the noise bench's two decks, for bench_noise to collect."""
    return {"noise": start_ngspice(context, "noise", build_deck(context, "noise.sp", values)),
            "noise_offset": start_ngspice(context, "noise_offset",
                                          short_frames_deck(context, raised_reset(values), "noise_offset"))}


def bench_noise(context, code=None, photon_frame=None, started=None):
    """ENC at the second integration, a .noise estimate weighted by the filter.

    Every source is referred to the held value at out and divided by the held
    charge gain of a short transient at the same corner. The reset kTC on the
    gate is stored before the first integration and cancels. A caller that has
    run the same settling, empty and one-photon frames passes their
    photon_gain() as photon_frame, and one that has started the noise decks
    passes start_noise() as started.
    """
    vrst = read_bias(context.corner)
    if code is None:
        code, _, _ = find_trim(context, vrst)
    values = {"vrst": vrst, **trim_values(code)}
    if started is None:
        run_ngspice(context, "noise", build_deck(context, "noise.sp", values))
    else:
        finish_ngspice(context, started["noise"])
    if photon_frame is None:
        photon_frame = held_charge_gain(context, values)
    charge_gain, gate_capacitance, empty = photon_frame
    frozen = frozen_reset_sensitivity(context, values, empty, started and started["noise_offset"])

    # small-signal coefficients of the same operating point
    gain = measure.read_table(context.folder / "noise_gain.txt", 4)
    plateau = band_median(gain[:, 0], gain[:, 1] * (2 * np.pi * gain[:, 0]) ** 2, "the charge gain")
    drive = measure.read_table(context.folder / "noise_input.txt", 16)
    frequency = drive[:, 0]
    on_sum, on_ota, on_out, across_cf = complex_columns(drive, 4)
    charge = across_cf / (on_sum - on_ota)
    ratio, conductance_over_cf = measure.input_coefficients(frequency, on_ota / on_sum, *INPUT_BAND)
    follower = on_out / on_ota
    follower_gain = band_median(frequency, np.abs(follower), "the follower gain")
    feedback = measure.read_table(context.folder / "noise_feedback.txt", 8)
    if not np.allclose(feedback[:, 0], frequency, rtol=1e-9):
        raise BenchError("the two AC sweeps are not on the same frequencies")
    current_to_sum, current_to_ota = complex_columns(feedback, 2)
    cf = band_median(frequency, 1 / (2 * np.pi * frequency * np.abs(current_to_ota)), "Cf")

    integrator = measure.read_raw_ascii(context.folder / "noise_ota.raw")
    sampled = measure.read_raw_ascii(context.folder / "noise_out.raw")
    for vectors in (integrator, sampled):
        if len(vectors["frequency"]) != len(frequency) or not np.allclose(vectors["frequency"], frequency, rtol=1e-2):
            raise BenchError("the noise and AC sweeps are not on the same frequencies")

    # The AC sweep rounds its points apart from the noise sweep, so it is
    # interpolated onto the noise frequencies.
    grid = integrator["frequency"]

    def regrid(values):
        return (np.interp(np.log(grid), np.log(frequency), values.real)
                + 1j * np.interp(np.log(grid), np.log(frequency), values.imag))

    follower, charge = regrid(follower), regrid(charge)
    current_to_sum, current_to_ota = regrid(current_to_sum), regrid(current_to_ota)
    frequency = grid
    split = noise_split(context)
    at_ota = measure.noise_sources(integrator, split=split)
    at_out = measure.noise_sources(sampled, split=split)
    if set(at_ota) != set(at_out):
        raise BenchError("the two noise runs found different source groups")

    # A voltage on sum reaches ota_out as 1 + a + g / (j w Cf). The measured
    # ratio is used only in its band, because above the loop's bandwidth the
    # drive and the OTA's own sources reach sum by different paths.
    noise_gain = 1 + ratio + conductance_over_cf / (2j * np.pi * frequency)

    # Each group at out is its integrator part under its weight, then what it
    # adds after ota_out. Groups that enter neither at sum nor in series with Cf
    # (drivers, follower, bench) are weighted as integrator output noise.
    live = follower / follower_gain
    if np.max(np.abs(charge[frequency <= COEFFICIENT_BAND[1]] - 1)) > 0.02:
        raise BenchError("the voltage across Cf does not follow sum less ota_out in band")
    weights = {
        "current": measure.sum_current_weight(frequency, WINDOW, ratio, conductance_over_cf, cf,
                                              current_to_sum, current_to_ota, live, charge),
        "input": (measure.input_weight(frequency, WINDOW, ratio, conductance_over_cf, live, charge)
                  / np.abs(noise_gain) ** 2),
        "sampled": np.abs(live) ** 2,
        "other": measure.current_weight(frequency, WINDOW),
    }
    variance, flicker, after_total = {}, 0.0, 0.0
    for group, (density, flicker_density) in at_ota.items():
        kind = ("input" if group in INPUT_GROUPS else "sampled" if group in SAMPLED_GROUPS
                else "current" if group in CURRENT_GROUPS else "other")
        held = measure.weighted_variance(frequency, density, weights[kind]) * follower_gain**2
        flicker += measure.weighted_variance(frequency, flicker_density, weights[kind]) * follower_gain**2
        # A group that reaches out both through ota_out and after it (the
        # reference chain) can cancel in part, so a small negative remainder is
        # taken as zero, which overstates its noise.
        through = measure.integrate_log(frequency, np.abs(follower) ** 2 * density)
        after = measure.integrate_log(frequency, at_out[group][0]) - through
        if after < -0.02 * through:
            raise BenchError(f"{group} gives less noise at out than through the follower")
        after = max(after, 0.0)
        after_total += after
        variance[group] = held + after
    kelvin = corner_temperature(context) + 273.15
    variance["precharge_ktc"] = BOLTZMANN * kelvin / cf * follower_gain**2
    variance["frozen_reset_ktc"] = frozen**2 * BOLTZMANN * kelvin / gate_capacitance

    total = sum(variance.values())
    figures = {
        "enc_e": measure.enc_electrons(total, charge_gain),
        "charge_gain_uv_per_e": charge_gain * 1e6,
        "ac_charge_gain_uv_per_e": plateau * WINDOW * measure.ELECTRON * follower_gain * 1e6,
        "sum_over_cf": ratio,
        "sum_conductance_us": conductance_over_cf * cf * 1e6,
        "cf_pf": cf * 1e12,
        "gate_capacitance_pf": gate_capacitance * 1e12,
        "frozen_reset_weight": abs(frozen),
        "follower_gain": follower_gain,
        "flicker_share_pct": 100 * flicker / total,
        "after_ota_out_e": measure.enc_electrons(after_total, charge_gain),
        "empty_out_v": empty,
    }
    for group, value in sorted(variance.items()):
        figures[f"{group}_e"] = measure.enc_electrons(value, charge_gain)
    figures["trim_code"] = code
    return figures


# Loop configurations: phases closed, ota_out less sum at the operating point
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
                   "loop": bench_loop}


def bench_model(context):
    import model

    return model.bench_model(context)


BENCHES_BY_NAME["model"] = bench_model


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
