#!/usr/bin/env python3
"""Command benches of the channel: trim search, frame, transfer and noise."""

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


def read_bias(corner, table=BIAS_TABLE):
    """vrst of a corner from the generated bias table."""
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


def build_deck(context, template, values, control=None):
    """A deck from a bench template: header, cells, top level, fixture and body."""
    body = (BENCHES / template).read_text()
    title, _, rest = body.partition("\n")
    for part in ("fixture.sp", "sequencer.sp"):
        rest = rest.replace(f".include {part}", (BENCHES / part).read_text())
    rest = rest.replace("$ROOT", str(ROOT))
    if control is not None:
        rest = re.sub(r"^\.control.*?^\.endc", control.strip(), rest, flags=re.MULTILINE | re.DOTALL)
    deck = "\n".join([
        title,
        f".include {context.header}",
        f".include {context.netlist}",
        f".include {ROOT / 'design' / 'channel.spice'}",
        rest,
    ])
    defaults = {name: value for name, value in values.items()}
    return set_params(deck, defaults)


def run_ngspice(context, name, deck):
    """Run a deck in batch mode in the bench folder; any ngspice error fails."""
    path = context.folder / f"{name}.sp"
    path.write_text(deck)
    log = context.folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=context.folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited {result.returncode} on {path.name}, see {log}")
    recovered = re.search(r"(true gmin|source) stepping completed", text, re.IGNORECASE)
    for line in text.splitlines():
        if recovered and re.search(r"gmin stepping failed", line, re.IGNORECASE):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            raise BenchError(f"ngspice reported '{line.strip()}' on {path.name}")
    return text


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


def held_from_wave(context, wave, tfirst, frames):
    time, output, sample = wave[:, 0], wave[:, 1], wave[:, 3]
    edges, held = measure.held_values(time, output, sample, context.vdd / 2, delay=30e-9, window=20e-9)
    expected = sample_edges_expected(tfirst, frames)
    if len(edges) != frames or np.max(np.abs(edges - expected)) > 1.5e-9:
        raise BenchError(f"sample opened at {np.round(edges * 1e9, 2)} ns, expected {np.round(expected * 1e9, 2)} ns")
    return held


def trimmed_run(context, name):
    """Trim the channel at its corner's vrst and run the bench deck NAME.sp."""
    vrst = read_bias(context.corner)
    code, residual, step = find_trim(context, vrst)
    run_ngspice(context, name, build_deck(context, f"{name}.sp", {"vrst": vrst, **trim_values(code)}))
    return {"trim_code": code, "residual_ua": residual * 1e6, "trim_step_ua": step * 1e6, "vrst_v": vrst}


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
    return {
        **figures,
        "power_mw": power * 1e3,
        **trim,
        "vbn_shift_mv": shift,
        "follower_headroom_mv": headroom,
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
    deck = build_deck(context, "bias.sp", {})
    deck = deck.replace(f".include {ROOT / 'design' / 'channel.spice'}\n", "")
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
# nominal Cf of the flip filter, for the kTC estimate
FEEDBACK_CAPACITANCE = 3.1e-12


def bench_noise(context):
    """ENC at the second integration, a .noise estimate weighted by the filter.

    The integrator output's spectrum is weighted by the flip filter and
    referred to the gate with the same run's charge gain. The follower and
    sample switch are sampled once, so their noise at out counts unweighted.
    Reset kTC on the gate is stored before the first integration and cancels.
    The kTC left on Cf when the flip opens it is not in .noise and is printed
    apart as ktc_flip_e.
    """
    trim = trimmed_run(context, "noise")

    gain = measure.read_table(context.folder / "noise_gain.txt", 4)
    band = (gain[:, 0] >= 1e5) & (gain[:, 0] <= 1e6)
    if band.sum() < 3:
        raise BenchError("the gain sweep has too few points between 100 kHz and 1 MHz")
    omega = 2 * np.pi * gain[band, 0]
    plateau = gain[band, 1] * omega**2
    if np.ptp(plateau) > 0.1 * np.median(plateau):
        raise BenchError("the charge gain is not flat between 100 kHz and 1 MHz")
    charge_gain = float(np.median(plateau)) * WINDOW * measure.ELECTRON
    follower_gain = float(np.median(gain[band, 3] / gain[band, 1]))

    integrator = measure.read_raw_ascii(context.folder / "noise_ota.raw")
    frequency = integrator["frequency"]
    sources = measure.noise_sources(integrator, split=("xstage.xm1",))
    weight = measure.cds_weight(frequency, WINDOW)
    variance = {group: measure.integrate_log(frequency, total * weight) for group, (total, _) in sources.items()}
    flicker = sum(measure.integrate_log(frequency, part * weight) for _, part in sources.values())

    sampled = measure.read_raw_ascii(context.folder / "noise_out.raw")
    at_out = measure.noise_sources(sampled)
    follower = measure.integrate_log(sampled["frequency"], at_out["xfollower"][0]) / follower_gain**2
    variance["xfollower"] = variance.get("xfollower", 0.0) + follower

    total = sum(variance.values())
    figures = {"enc_e": math.sqrt(total) / charge_gain,
               "charge_gain_uv_per_e": charge_gain * 1e6,
               "flicker_share_pct": 100 * flicker / total}
    for group, value in sorted(variance.items()):
        figures[f"share_{group}_pct"] = 100 * value / total
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    figures["ktc_flip_e"] = math.sqrt(1.380649e-23 * kelvin / FEEDBACK_CAPACITANCE) / charge_gain
    figures["trim_code"] = trim["trim_code"]
    print("The reset kTC on the gate is stored before the first integration and cancels in the subtraction.")
    print("The kTC left on Cf when the flip opens it is not in .noise, and ktc_flip_e estimates it apart.")
    return figures


BENCHES_BY_NAME = {"frame": bench_frame, "transfer": bench_transfer, "bias": bench_bias, "noise": bench_noise}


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
