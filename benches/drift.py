"""Drift bench: bias and trim set at a corner's own supply and temperature, frames at a point moved from it."""

import os
import re

import decks
import measure
from decks import BenchError

FRAMES = 5


def setting(context):
    """The corner whose bias row applies, and its supply and temperature, from the drift point's parameters.

    A drift point is named SETTING__POINT and carries set_vdd and set_temp.
    """
    name, separator, _ = context.corner.partition("__")
    if not separator:
        raise BenchError(f"drift point {context.corner} does not name its setting as SETTING__POINT")
    try:
        return name, float(os.environ["SIGNOFF_SET_VDD"]), float(os.environ["SIGNOFF_SET_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"drift point {context.corner} has no numeric set_vdd and set_temp") from error


def moved_header(text, vdd, temperature):
    """A model header with its supply and temperature replaced."""
    text, temperatures = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temperature:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.MULTILINE)
    if temperatures != 1 or supplies != 1:
        raise BenchError("the model header must set .temp and .param vdd once each")
    return text


def residual_control():
    return "\n".join([".control", "set num_threads=1", "op", "print i(vforce)", ".endc"])


def frame_figures(context, name):
    wave = measure.read_table(context.folder / f"{name}.txt", 6)
    held = decks.held_from_wave(context, wave, decks.first_cycle_time("frame.sp"), FRAMES)
    return measure.frame_figures(held, empty_index=1, photon_index=2, after_index=4)


def bench_drift(context):
    corner, set_vdd, set_temp = setting(context)
    header = context.folder / "setting_header.spice"
    header.write_text(moved_header(context.header.read_text(), set_vdd, set_temp))
    bias = decks.read_bias(corner)
    try:
        code, set_residual, _ = decks.find_trim(context, bias, header=header, vdd=set_vdd)
    except BenchError as error:
        raise BenchError(f"the trim search at the setting ({corner}, {set_vdd:g} V, {set_temp:g} C) failed: "
                         f"{error}") from error
    values = {**bias.values(), **decks.trim_values(code)}

    started = [decks.start_ngspice(context, "drift_setting", decks.frames_deck(context, values, "drift_setting", FRAMES, ["i(vsupply)"], header)),
               decks.start_ngspice(context, "drift_point", decks.frames_deck(context, values, "drift_point", FRAMES, ["i(vsupply)"]))]
    try:
        residual_text = decks.run_ngspice(context, "drift_residual",
                                          decks.build_deck(context, "trim.sp", values, control=residual_control()))
        for handle in started:
            decks.finish_ngspice(context, handle)
    finally:
        for process, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    try:
        at_setting = frame_figures(context, "drift_setting")
    except (BenchError, measure.MeasureError) as error:
        raise BenchError(f"the frames at the setting ({corner}, {set_vdd:g} V, {set_temp:g} C) failed: "
                         f"{error}") from error
    at_point = frame_figures(context, "drift_point")
    change = (at_point["one_photon_mv"] / at_setting["one_photon_mv"] - 1) * 100
    return {
        "one_photon_mv": at_point["one_photon_mv"],
        "recovery_mv": at_point["recovery_mv"],
        "gain_change_pct": abs(change),
        "gain_change_signed_pct": change,
        "residual_ua": decks.printed(residual_text, "i(vforce)")[0] * 1e6,
        "setting_one_photon_mv": at_setting["one_photon_mv"],
        "setting_recovery_mv": at_setting["recovery_mv"],
        "setting_residual_ua": set_residual * 1e6,
        "trim_code": code,
        "irst_ua": bias.irst * 1e6,
    }
