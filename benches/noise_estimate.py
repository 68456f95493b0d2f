"""ENC of the channel: a .noise estimate weighted by the filter, divided by the held charge gain."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from decks import (CLOCK, FRAME_CYCLES, BenchError, build_deck, find_trim, finish_ngspice, first_cycle_time,  # noqa: E402
                   frames_deck, held_from_wave, read_bias, run_ngspice, start_ngspice, trim_values)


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
# The spread of a and g/Cf over INPUT_BAND may move the held variance by at
# most this part.
COEFFICIENT_EFFECT_LIMIT = 0.1
# A burst of frames lasts about 600 us, so noise below 1 kHz is an offset of
# the burst. The noise deck's sweeps must reach down to here.
BAND_LOW = 1e3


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
    return frames_deck(context, values, name, 3, ["v(in)"])


def short_frames(context, values, name, started=None):
    """Held outputs of settle, empty and one-photon frames, the gate's step for the photon and its rest level.

    started is the deck already started by start_ngspice, if any.
    """
    if started is None:
        run_ngspice(context, name, short_frames_deck(context, values, name))
    else:
        finish_ngspice(context, started)
    tfirst = first_cycle_time("frame.sp")
    wave = measure.read_table(context.folder / f"{name}.txt", 6)
    held = held_from_wave(context, wave, tfirst, frames=3)
    return held, gate_step(wave[:, 0], wave[:, 5], tfirst, frame=2), gate_rest(wave[:, 0], wave[:, 5], tfirst)


def gate_step(time, gate, tfirst, frame):
    """The gate's fall for a photon in cycle 9, read before and after its pulse, both inside the flat top."""
    start = tfirst + frame * FRAME_CYCLES * CLOCK
    return np.interp(start + 8 * CLOCK, time, gate) - np.interp(start + 15 * CLOCK, time, gate)


def gate_rest(time, gate, tfirst):
    """The gate's level in the first integration of the empty frame, where the reset left it."""
    return float(np.interp(tfirst + FRAME_CYCLES * CLOCK + 4 * CLOCK, time, gate))


def photon_gain(held, step, rest):
    """Held signal per electron, the gate node's capacitance, the empty frame's output and the gate's rest level.

    held holds the settling, empty and one-photon frames first; step is the
    gate's fall for the photon, and rest its level in the empty frame.
    """
    gain = (held[1] - held[2]) / measure.PHOTON_ELECTRONS
    if not gain > 0:
        raise BenchError(f"one photon moved the held output by {gain * measure.PHOTON_ELECTRONS * 1e3:.4g} mV")
    if not step > 0:
        raise BenchError(f"one photon moved the gate by {step * 1e3:.4g} mV")
    return gain, measure.PHOTON_ELECTRONS * measure.ELECTRON / step, held[1], rest


def held_charge_gain(context, values):
    """Held signal per electron at out, and the gate node's capacitance, from short frames."""
    return photon_gain(*short_frames(context, values, "noise_frames"))


# The frozen-reset run lowers the reset level's reference current by this
# share, which raises the gate's rest level by about a millivolt.
REFERENCE_SHIFT = 0.02


def frozen_reset_sensitivity(context, values, empty, rest, started=None):
    """Held output per volt of a gate level that stays for the whole frame.

    The reset's noise stays on the gate for the whole frame as a constant
    current, which the filter cancels only as far as the OTA holds sum. A
    second run with the reset level moved gives its weight, against the
    gate's own move between the two runs.
    """
    held, _, moved = short_frames(context, raised_reset(values), "noise_offset", started)
    if not abs(moved - rest) > 0.2e-3:
        raise BenchError(f"the moved reference current moved the gate by only {(moved - rest) * 1e3:.3g} mV")
    return (held[1] - empty) / (moved - rest)


def raised_reset(values):
    return {**values, "irst_level": f"{float(values['irst_level']) * (1 - REFERENCE_SHIFT):.6e}"}


def start_noise(context, values):
    """Start the noise bench's decks, for bench_noise to collect."""
    return {"noise": start_ngspice(context, "noise", build_deck(context, "noise.sp", values)),
            "noise_reset": start_ngspice(context, "noise_reset", build_deck(context, "noise_reset.sp", values)),
            "noise_offset": start_ngspice(context, "noise_offset",
                                          short_frames_deck(context, raised_reset(values), "noise_offset"))}


def reset_variance(context):
    """Variance of the gate's level in reset, which the opening reset switch freezes on it (V^2).

    The .noise of the gate in the reset phase, from the noise bench's lowest
    frequency up, holds the switch's kTC and the reset level generator's
    noise at the bandwidth the gate sees.
    """
    text = (context.folder / "noise_reset.log").read_text(errors="replace")
    match = re.search(r"^\s*onoise_total\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError("the reset noise run printed no onoise_total")
    variance = float(match.group(1))
    if not variance > 0:
        raise BenchError(f"the reset noise run gave a variance of {variance:g} V^2")
    return variance


def bench_noise(context, code=None, photon_frame=None, started=None):
    """ENC at the second integration, a .noise estimate weighted by the filter.

    Every source is referred to the held value at out and divided by the held
    charge gain of a short transient at the same corner. The reset kTC on the
    gate is stored before the first integration and cancels. A caller that has
    run the same settling, empty and one-photon frames passes their
    photon_gain() as photon_frame, and one that has started the noise decks
    passes start_noise() as started.
    """
    bias = read_bias(context.corner)
    if code is None:
        code, _, _ = find_trim(context, bias)
    values = {**bias.values(), **trim_values(code)}
    if started is None:
        run_ngspice(context, "noise", build_deck(context, "noise.sp", values))
        run_ngspice(context, "noise_reset", build_deck(context, "noise_reset.sp", values))
    else:
        finish_ngspice(context, started["noise"])
        finish_ngspice(context, started["noise_reset"])
    if photon_frame is None:
        photon_frame = held_charge_gain(context, values)
    charge_gain, gate_capacitance, empty, rest = photon_frame
    frozen = frozen_reset_sensitivity(context, values, empty, rest, started and started["noise_offset"])

    # small-signal coefficients of the same operating point
    gain = measure.read_table(context.folder / "noise_gain.txt", 4)
    plateau = band_median(gain[:, 0], gain[:, 1] * (2 * np.pi * gain[:, 0]) ** 2, "the charge gain")
    drive = measure.read_table(context.folder / "noise_input.txt", 16)
    frequency = drive[:, 0]
    on_sum, on_ota, on_out, across_cf = complex_columns(drive, 4)
    charge = across_cf / (on_sum - on_ota)
    ratio, conductance_over_cf, ratios, conductances = measure.input_coefficients(frequency, on_ota / on_sum,
                                                                                  *INPUT_BAND)
    follower = on_out / on_ota
    follower_gain = band_median(frequency, np.abs(follower), "the follower gain")
    feedback = measure.read_table(context.folder / "noise_feedback.txt", 8)
    if not np.allclose(feedback[:, 0], frequency, rtol=1e-9):
        raise BenchError("the two AC sweeps are not on the same frequencies")
    current_to_sum, current_to_ota = complex_columns(feedback, 2)
    cf = band_median(frequency, 1 / (2 * np.pi * frequency * np.abs(current_to_ota)), "Cf")

    integrator = measure.read_raw_ascii(context.folder / "noise_ota.raw")
    direct = measure.read_raw_ascii(context.folder / "noise_direct.raw")
    for vectors in (integrator, direct):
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
    if frequency[0] > BAND_LOW * 1.001:
        raise BenchError(f"the noise runs start at {frequency[0]:.4g} Hz, above {BAND_LOW:.4g} Hz")
    split = noise_split(context)
    at_ota = measure.noise_sources(integrator, split=split)
    at_out = measure.noise_sources(direct, split=split)
    if not set(at_out) <= set(at_ota):
        raise BenchError("the noise run at out found a source group that ota_out does not have")

    # The measured ratio of ota_out to sum is used only in its band, because
    # above the loop's bandwidth the drive and the OTA's own sources reach sum
    # by different paths.
    live = follower / follower_gain
    # The switches in series with Cf filter the charge from about Cf R_on up,
    # and the weights take that from the measured transfer, so only the
    # frequencies below the band, where it must be 1, check the probes.
    if np.max(np.abs(charge[frequency <= COEFFICIENT_BAND[0]] - 1)) > 0.02:
        raise BenchError(f"the voltage across Cf does not follow sum less ota_out below {COEFFICIENT_BAND[0]:.0e} Hz")

    def held_parts(ratio, conductance_over_cf):
        """Each group's held density and its flicker part, for the given a and g/Cf.

        The part through ota_out is weighted by how the group enters the
        integrator. Groups that enter neither at sum nor in series with Cf
        (drivers, follower, bench) are weighted as integrator output noise.
        The part that a group adds after ota_out is held as it is, and both
        parts come from the same devices with a phase that the noise run does
        not give, so they are added as amplitudes, which can overstate the sum.
        """
        weights = {
            "current": measure.sum_current_weight(frequency, WINDOW, ratio, conductance_over_cf, cf,
                                                  current_to_sum, current_to_ota, live, charge),
            "input": measure.ota_input_weight(frequency, WINDOW, ratio, conductance_over_cf, live, charge),
            "sampled": np.abs(live) ** 2,
            "other": measure.current_weight(frequency, WINDOW),
        }
        parts = {}
        for group, (density, flicker_density) in at_ota.items():
            kind = ("input" if group in INPUT_GROUPS else "sampled" if group in SAMPLED_GROUPS
                    else "current" if group in CURRENT_GROUPS else "other")
            through = density * weights[kind] * follower_gain**2
            after, after_flicker = at_out.get(group, (0.0, 0.0))
            held = (np.sqrt(through) + np.sqrt(after)) ** 2
            parts[group] = (held, held * (flicker_density * weights[kind] * follower_gain**2 + after_flicker)
                            / np.maximum(through + after, 1e-300))
        return parts

    def held_total(ratio, conductance_over_cf):
        return sum(measure.weighted_variance(frequency, held, 1.0)
                   for held, _ in held_parts(ratio, conductance_over_cf).values())

    parts = held_parts(ratio, conductance_over_cf)
    variance = {group: measure.weighted_variance(frequency, held, 1.0) for group, (held, _) in parts.items()}
    flicker = sum(measure.weighted_variance(frequency, part, 1.0) for _, part in parts.values())
    after_total = sum(measure.integrate_log(frequency, after) for after, _ in at_out.values())
    kelvin = corner_temperature(context) + 273.15
    variance["precharge_ktc"] = BOLTZMANN * kelvin / cf * follower_gain**2
    gate_variance = reset_variance(context)
    variance["frozen_reset"] = frozen**2 * gate_variance

    total = sum(variance.values())

    # the fit's flatness, judged by what its spread does to the total
    fixed = total - held_total(ratio, conductance_over_cf)
    effect = measure.coefficient_effect(lambda a, g: fixed + held_total(a, g), ratios, conductances,
                                        COEFFICIENT_EFFECT_LIMIT)
    figures = {
        "enc_e": measure.enc_electrons(total, charge_gain),
        "charge_gain_uv_per_e": charge_gain * 1e6,
        "ac_charge_gain_uv_per_e": plateau * WINDOW * measure.ELECTRON * follower_gain * 1e6,
        "sum_over_cf": ratio,
        "sum_conductance_us": conductance_over_cf * cf * 1e6,
        "coefficient_effect_pct": 100 * effect,
        "cf_pf": cf * 1e12,
        "gate_capacitance_pf": gate_capacitance * 1e12,
        "frozen_reset_weight": abs(frozen),
        "reset_gate_noise_uv": math.sqrt(gate_variance) * 1e6,
        "reset_ktc_uv": math.sqrt(BOLTZMANN * kelvin / gate_capacitance) * 1e6,
        "follower_gain": follower_gain,
        "flicker_share_pct": 100 * flicker / total,
        "after_ota_out_e": measure.enc_electrons(after_total, charge_gain),
        "empty_out_v": empty,
        "noise_band_low_hz": float(frequency[0]),
        "noise_band_high_hz": float(frequency[-1]),
    }
    for group, value in sorted(variance.items()):
        figures[f"{group}_e"] = measure.enc_electrons(value, charge_gain)
    figures["trim_code"] = code
    return figures


# Loop configurations: phases closed, ota_out less sum at the operating point
