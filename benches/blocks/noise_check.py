#!/usr/bin/env python3
"""Seeded white current into sum over many empty frames, against the noise bench's estimate."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import measure  # noqa: E402
import decks  # noqa: E402
import noise_estimate  # noqa: E402

STEP = 1e-9


def noise_deck(folder, frames, sigma, seed, vdd, vrst, code):
    tfirst = decks.first_cycle_time("frame.sp")
    end = decks.sample_edges_expected(tfirst, frames)[-1] + 60e-9
    times = np.arange(0.0, end + STEP, STEP)
    values = sigma * np.random.default_rng(seed).standard_normal(len(times))
    points = " ".join(f"{time:.4e} {value:.4e}" for time, value in zip(times, values))
    source = "Inoise vss xchan.sum PWL(" + points + ")"

    body = (decks.BENCHES / "frame.sp").read_text()
    title, _, rest = body.partition("\n")
    for part in ("fixture.sp", "sequencer.sp"):
        rest = rest.replace(f".include {part}", (decks.BENCHES / part).read_text())
    rest = rest.replace("$ROOT", str(decks.ROOT))

    # no charge pulses, only the noise current
    rest = re.sub(r"^I(one|full) .*$", "", rest, flags=re.MULTILINE)
    control = "\n".join([".control", "set num_threads=1", "save v(out) v(sample)",
                         f"tran 0.05n {end * 1e9:.1f}n 0 1n", "wrdata noise_check_wave.txt v(out) v(sample)", ".endc"])
    rest = re.sub(r"^\.control.*?^\.endc", control, rest, flags=re.MULTILINE | re.DOTALL)
    deck = "\n".join(["maincompress noise check", f".include {folder / 'header.spice'}",
                      f".include {folder / 'cells.spice'}", f".include {decks.ROOT / 'design' / 'channel.spice'}",
                      rest, source, ".end"])
    return decks.set_params(deck, {"vrst": vrst, **decks.trim_values(code)}), tfirst


def estimate(folder, density):
    """Held variance at out of white current density(f) into sum, with the noise bench's weights."""
    drive = measure.read_table(folder / "noise_input.txt", 16)
    frequency = drive[:, 0]
    on_sum, on_ota, on_out, across_cf = noise_estimate.complex_columns(drive, 4)
    ratio, conductance_over_cf, _, _ = measure.input_coefficients(frequency, on_ota / on_sum,
                                                                  *noise_estimate.COEFFICIENT_BAND)
    follower = on_out / on_ota
    follower_gain = noise_estimate.band_median(frequency, np.abs(follower), "the follower gain")
    feedback = measure.read_table(folder / "noise_feedback.txt", 8)
    to_sum, to_ota = noise_estimate.complex_columns(feedback, 2)
    cf = noise_estimate.band_median(frequency, 1 / (2 * np.pi * frequency * np.abs(to_ota)), "Cf")
    charge = across_cf / (on_sum - on_ota)
    weight = measure.sum_current_weight(frequency, noise_estimate.WINDOW, ratio, conductance_over_cf, cf, to_sum, to_ota,
                                        follower / follower_gain, charge)
    spectrum = density(frequency) * np.abs(to_ota) ** 2
    return measure.weighted_variance(frequency, spectrum, weight) * follower_gain**2, cf


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("noise_run", type=Path, help="run folder of the noise bench at the same corner")
    parser.add_argument("--frames", type=int, default=50)
    parser.add_argument("--sigma", type=float, default=0.6e-6, help="rms of the PWL samples (A), one every ns")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    folder = args.noise_run.resolve()
    header = (folder / "header.spice").read_text()
    vdd = float(re.search(r"^\.param vdd=([0-9.]+)", header, re.MULTILINE).group(1))
    corner = header.splitlines()[0].lstrip("* ").strip()
    log = (folder / "command.log").read_text()
    code = int(re.search(r"^trim_code = (\d+)", log, re.MULTILINE).group(1))
    vrst = decks.read_bias(corner)

    work = decks.ROOT / "build" / "noise_check"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text((folder.parents[2] / "spice" / ".spiceinit").read_text())
    deck, tfirst = noise_deck(folder, args.frames + 1, args.sigma, args.seed, vdd, vrst, code)
    (work / "noise_check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "noise_check.sp"], cwd=work, capture_output=True, text=True)
    (work / "noise_check.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"ngspice exited {result.returncode}, see {work / 'noise_check.log'}")

    wave = measure.read_table(work / "noise_check_wave.txt", 4)
    edges, held = measure.held_values(wave[:, 0], wave[:, 1], wave[:, 3], vdd / 2, delay=30e-9, window=20e-9)
    if len(edges) != args.frames + 1:
        sys.exit(f"{len(edges)} sample openings, expected {args.frames + 1}")
    held = held[1:]
    simulated = float(np.var(held, ddof=1))

    # linear interpolation between independent samples every STEP
    def density(frequency):
        return 2 * args.sigma**2 * STEP * np.sinc(frequency * STEP) ** 4

    predicted, cf = estimate(folder, density)
    ideal = 2 * args.sigma**2 * STEP * noise_estimate.WINDOW / cf**2
    spread = math.sqrt(2 / (len(held) - 1))
    print(f"corner {corner}, {len(held)} frames, seed {args.seed}, current density {2 * args.sigma**2 * STEP:.3g} A^2/Hz")
    print(f"held rms at out, transient: {math.sqrt(simulated) * 1e3:.4f} mV")
    print(f"held rms at out, estimate:  {math.sqrt(predicted) * 1e3:.4f} mV")
    print(f"S T / Cf^2 at ota_out:      {math.sqrt(ideal) * 1e3:.4f} mV")
    print(f"ratio of variances {simulated / predicted:.3f}, one-sigma spread of the transient's variance {spread:.2f}")


if __name__ == "__main__":
    main()
