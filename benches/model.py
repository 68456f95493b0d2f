"""Model bench: block runs of one corner, the channel model's parameters, and the model on a fine grid."""

import re
import subprocess

import numpy as np

import decks
import measure
import noise_estimate
from decks import BenchError

MODEL = decks.ROOT / "model"
SOURCES = [MODEL / "record.sv", MODEL / "channel.sv", decks.ROOT / "rtl" / "sequencer.sv"]

# gate sweep below vrst, past the full-scale swing at the largest gate capacitance
GATE_ABOVE = 0.02
GATE_BELOW = 1.0
GATE_STEP = 0.005
GATE_MARGIN = 0.01

# photon counts of the stage frames, past full scale so that the table covers the model's range
STAGE_PHOTONS = [1, 2, 3, 5, 7, 10, 14, 20, 28, 35, 42, 50, 60, 70, 85, 100, 120, 150, 200, 250, 300, 350, 400, 500,
                 600, 700, 800, 900, 1000, 1100]

# current steps into sum, as parts of the stage's rise at full scale
STEP_FRACTIONS = [0.05, 0.35, 0.75, 1.15]
FULL_SCALE_ELECTRONS = 1000 * measure.PHOTON_ELECTRONS

# slow triangles of the block sweeps, about 50 mV/us
RAMP_HOLD = 0.2e-6
RAMP_TIME = 20.4e-6
RAMP_STEP = 20e-9

# every count up to 40, then every fourth up to 1000
FINE_PHOTONS = list(range(0, 41)) + list(range(44, 1001, 4))

# transistor sweep for the agreement, denser than the transfer bench's, in two parts from an empty frame each
DENSE_PARTS = [[0, 1, 2, 3, 5, 10, 20, 35, 50, 75], [0, 100, 150, 200, 300, 400, 550, 700, 850, 1000]]
DENSE_PHOTONS = sorted(set(DENSE_PARTS[0] + DENSE_PARTS[1]))


def gate_tables(context, values, vrst):
    """Net current into sum against gate voltage, and charge taken from the gate against gate voltage.

    The gate is swept by a slow triangle, because a DC sweep needs gmin
    stepping at every point once the branches clamp. On the way down and on
    the way up the gate node's charging current has opposite signs, and so
    has the lag of the stage's slow nodes, so half the sum of the two sweeps
    is the static current, and half the difference over the slope is the
    capacitance.
    """
    top, bottom = vrst + GATE_ABOVE, vrst - GATE_BELOW
    control = triangle_control("vsweep", bottom, top, "model_ramp.txt", "v(in) i(vsweep) i(vforce)")
    decks.run_ngspice(context, "model_gate", decks.build_deck(context, "model_gate.sp", {**values, "vrst": vrst},
                                                             control=control))
    ramp = measure.read_table(context.folder / "model_ramp.txt", 6)
    time, level, into_gate, into_sum = ramp[:, 0], ramp[:, 1], -ramp[:, 3], ramp[:, 5]
    grid = np.arange(bottom + GATE_MARGIN, top - GATE_MARGIN, GATE_STEP)
    down, up = triangle_halves(time)
    slope = (GATE_ABOVE + GATE_BELOW) / RAMP_TIME
    static, capacitance = measure.triangle_sweep(level, (into_sum, into_gate), down, up, grid, slope)
    charge, volts = measure.charge_from_capacitance(grid, capacitance[1], vrst)
    return (grid, static[0]), (charge, volts), float(np.interp(vrst, grid, capacitance[1]))


def triangle_control(source, bottom, top, name, vectors):
    """ngspice commands that sweep a source from top down to bottom and back, slowly."""
    corners = [(0, top), (RAMP_HOLD, top), (RAMP_HOLD + RAMP_TIME, bottom), (2 * RAMP_HOLD + RAMP_TIME, bottom),
               (2 * RAMP_HOLD + 2 * RAMP_TIME, top)]
    pwl = " ".join(f"{time:.4e} {level:.4f}" for time, level in corners)
    return "\n".join([
        ".control", "set num_threads=1",
        f"alter @{source}[pwl] = [ {pwl} ]",
        f"tran {RAMP_STEP:.3e} {corners[-1][0]:.4e} 0 {RAMP_STEP:.3e}",
        f"wrdata {name} {vectors}",
        ".endc"])


def triangle_halves(time):
    return (time > RAMP_HOLD) & (time < RAMP_HOLD + RAMP_TIME), time > 2 * RAMP_HOLD + RAMP_TIME


def start_stage(context, values):
    """Start the frames of the stage alone, one photon-like charge in cycle 9 of each frame after the first."""
    body = (decks.BENCHES / "model_stage.sp").read_text()
    sources = "".join(f"Iphoton{index} in vss PULSE(0 {{{count}*photon_current}} {{tfirst+{index}*tframe+9*tclk}} "
                      f"2n 2n 10n 1)\n" for index, count in enumerate(STAGE_PHOTONS, start=1))
    body = body.replace(".options reltol", sources + "\n.options reltol", 1)
    template = context.folder / "model_stage_template.sp"
    template.write_text(body)
    stop = decks.first_cycle_time("model_stage.sp") + (len(STAGE_PHOTONS) + 1) * decks.FRAME_CYCLES * decks.CLOCK
    control = "\n".join([".control", "set num_threads=1", "save i(vsum) v(in)",
                         f"tran 0.05n {stop * 1e9:.1f}n 0 0.5n", "wrdata model_stage.txt i(vsum) v(in)", ".endc"])
    deck = decks.build_deck(context, template, {"irst_level": values["irst_level"]}, control=control, top=None)
    return decks.start_ngspice(context, "model_stage", deck)


def finish_stage(context, started, gate):
    """The stage's step as the second window takes it, against the gate voltage after each photon.

    Each frame's current into sum over the second window less the first,
    after a photon in cycle 9, less that of the empty first frame. The gate
    voltage of each count is read from the gate's charge table.
    """
    decks.finish_ngspice(context, started)
    wave = measure.read_table(context.folder / "model_stage.txt", 4)
    frames = len(STAGE_PHOTONS) + 1
    starts = decks.first_cycle_time("model_stage.sp") + np.arange(frames) * decks.FRAME_CYCLES * decks.CLOCK
    steps = measure.window_steps(wave[:, 0], wave[:, 1], starts, first=(0, 8 * decks.CLOCK),
                                 second=(16 * decks.CLOCK, 24 * decks.CLOCK))
    steps = steps - steps[0]
    charge = np.array([0, *STAGE_PHOTONS]) * measure.PHOTON_ELECTRONS * measure.ELECTRON
    return np.interp(charge, *gate), steps


def integrator_frames(context, values, full_scale_current):
    """Integrator and follower tables from frames with a current step into sum.

    Returns charge against ota_out at the sample opening, and ota_out against
    the held output, each starting from the empty frame, and the one-photon
    frame's photon_gain().
    """
    steps = [fraction * full_scale_current for fraction in STEP_FRACTIONS]
    values = {**values, **{f"step{index + 1}": f"{step:.6e}" for index, step in enumerate(steps)}}
    decks.run_ngspice(context, "model_integrator", decks.build_deck(context, "model_integrator.sp", values))
    wave = measure.read_table(context.folder / "model_integrator.txt", 8)
    tfirst = decks.first_cycle_time("model_integrator.sp")
    frames = len(steps) + 3
    edges, held = decks.edges_and_held(context, wave, tfirst, frames)
    ota_out = np.interp(edges, wave[:, 0], wave[:, 5])
    photon = noise_estimate.photon_gain(held[:3], noise_estimate.gate_step(wave[:, 0], wave[:, 7], tfirst, frame=2),
                                        noise_estimate.gate_rest(wave[:, 0], wave[:, 7], tfirst))
    charge = np.array([0.0, *steps]) * noise_estimate.WINDOW
    empty_and_steps = [1, *range(3, frames)]
    return (charge, ota_out[empty_and_steps]), (ota_out[empty_and_steps], held[empty_and_steps]), photon


def write_parameters(path, ota_rest, enc, tables):
    """The model's parameter file: constants, then tables as name, count and rows."""
    lines = [f"ota_rest {ota_rest:.6f}", f"enc_e {enc:.3f}"]
    for name, (xs, ys) in tables.items():
        order = np.argsort(xs)
        xs, ys = np.asarray(xs)[order], np.asarray(ys)[order]
        if np.any(np.diff(xs) <= 0):
            raise BenchError(f"the {name} table has repeated points")
        lines.append(f"{name} {len(xs)}")
        lines += [f"{x:.9e} {y:.9e}" for x, y in zip(xs, ys)]
    path.write_text("\n".join(lines) + "\n")


def compile_model(context):
    image = context.folder / "record.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES)],
                            capture_output=True, text=True)
    (context.folder / "model_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on the channel model, see {context.folder / 'model_compile.log'}")
    return image


def run_model(context, image, parameters, photons, name, noise=False):
    """Held output of the model for each photon count, one frame each."""
    photon_file = context.folder / f"{name}_photons.txt"
    photon_file.write_text("\n".join(f"{count:g}" for count in photons) + "\n")
    output = context.folder / f"{name}.csv"
    arguments = ["vvp", "-n", str(image), f"+photons={photon_file}", f"+output={output}",
                 f"+model_parameters={parameters}"]
    if not noise:
        arguments.append("+noiseless")
    result = subprocess.run(arguments, capture_output=True, text=True, cwd=context.folder)
    (context.folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", result.stdout + result.stderr, re.MULTILINE):
        raise BenchError(f"the channel model failed, see {context.folder / (name + '.log')}")
    table = np.genfromtxt(output, delimiter=",", names=True)
    if table.size != len(photons) or not np.allclose(table["photons"], photons):
        raise BenchError(f"the channel model recorded {table.size} of {len(photons)} frames")
    return table["out_v"]


def start_dense(context, values):
    """Start the transistor transfer at the dense counts, in two decks that run beside the block runs.

    Each deck is the transfer bench's with a settling frame, an empty frame
    and its own counts, so each part has its own baseline.
    """
    template = (decks.BENCHES / "transfer.sp").read_text()
    template = re.sub(r"^I\d+ in vss PULSE.*\n", "", template, flags=re.MULTILINE)
    tfirst = decks.first_cycle_time("transfer.sp")
    started = []
    for part, photons in enumerate(DENSE_PARTS):
        sources = "".join(f"I{index} in vss PULSE(0 {{{count}*photon_current}} {{tfirst+{index + 1}*tframe+9*tclk}} "
                          f"2n 2n 10n 1)\n" for index, count in enumerate(photons) if count > 0)
        body = template.replace(".options reltol", sources + "\n.options reltol", 1)
        frames = len(photons) + 1
        stop = tfirst + (frames - 1) * decks.FRAME_CYCLES * decks.CLOCK + 24 * decks.CLOCK + 55e-9
        body, count = re.subn(r"^tran .*$", f"tran 0.05n {stop * 1e9:.0f}n 0 1n", body, flags=re.MULTILINE)
        if count != 1:
            raise BenchError("the transfer deck has no single tran line")
        body = body.replace("transfer_wave.txt", f"model_dense_{part}_wave.txt")
        path = context.folder / f"model_dense_{part}_template.sp"
        path.write_text(body)
        started.append(decks.start_ngspice(context, f"model_dense_{part}", decks.build_deck(context, path, values)))
    return started


def finish_dense(context, started):
    """Transistor signals at DENSE_PHOTONS, each part against its own empty frame."""
    tfirst = decks.first_cycle_time("transfer.sp")
    signals = {}
    for part, (photons, handle) in enumerate(zip(DENSE_PARTS, started)):
        decks.finish_ngspice(context, handle)
        wave = measure.read_table(context.folder / f"model_dense_{part}_wave.txt", 4)
        held = decks.held_from_wave(context, wave, tfirst, len(photons) + 1)
        signals.update(zip(photons, measure.signals_mv(held[1:], held[1])))
    return np.array([signals[count] for count in DENSE_PHOTONS])


def bench_model(context):
    """The model's figures at the context's corner.

    The decks that need only the trim run beside the gate sweep and the
    integrator's frames, so that the bench, which signoff starts among the
    last, ends soon after the others.
    """
    bias = decks.read_bias(context.corner)
    code, _, _ = decks.find_trim(context, bias)
    values = {**bias.values(), **decks.trim_values(code)}
    started = []
    try:
        dense = start_dense(context, values) if context.corner == "tt" else []
        started += dense
        stage = start_stage(context, values)
        started.append(stage)
        noise = noise_estimate.start_noise(context, values)
        started += noise.values()
        return model_figures(context, values, bias.vrst, code, dense, stage, noise)
    finally:
        for process, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()


def model_figures(context, values, vrst, code, dense, stage, noise):
    """Block runs, the model's parameter file and its figures; at tt also the agreement with the dense runs."""
    static, gate, capacitance = gate_tables(context, values, vrst)
    full_scale_gate = float(np.interp(FULL_SCALE_ELECTRONS * measure.ELECTRON, *gate))
    full_scale_current = float(np.interp(full_scale_gate, *static) - np.interp(vrst, *static))
    if not full_scale_current > 0:
        raise BenchError(f"the stage's current rises by {full_scale_current:.4g} A at full scale")
    integrator, follower, photon = integrator_frames(context, values, full_scale_current)
    stage = finish_stage(context, stage, gate)
    noise = noise_estimate.bench_noise(context, code=code, photon_frame=photon, started=noise)

    ota_rest = float(integrator[1][0])
    parameters = context.folder / "channel_model.par"
    write_parameters(parameters, ota_rest, noise["enc_e"],
                     {"gate": gate, "stage": stage, "integrator": integrator, "follower": follower})
    integrator_gain = (integrator[1][0] - integrator[1][1]) / integrator[0][1]
    follower_gain = (follower[1][0] - follower[1][1]) / (follower[0][0] - follower[0][1])

    image = compile_model(context)
    held = run_model(context, image, parameters, FINE_PHOTONS, "model_fine")
    signal = (held[0] - held) * 1e3
    steps = measure.code_steps(FINE_PHOTONS, signal, lsb_mv=measure.ADC_LSB_MV)
    figures = {
        "code_step_low_ph": steps["low"],
        "code_step_sqrt_ratio": steps["sqrt_ratio"],
        "code_step_sqrt_at_ph": steps["sqrt_at"],
        "one_photon_mv": signal[1],
        "full_scale_mv": signal[-1],
        "rest_gain_ratio": (signal[1] / measure.PHOTON_ELECTRONS * 1e-3) / (noise["charge_gain_uv_per_e"] * 1e-6),
        "gate_capacitance_pf": capacitance * 1e12,
        "integrator_gain_v_per_pc": integrator_gain * 1e-12,
        "ac_cf_pf": noise["cf_pf"],
        "follower_gain": follower_gain,
        "ac_follower_gain": noise["follower_gain"],
        "full_scale_current_ua": full_scale_current * 1e6,
        "full_scale_step_ua": float(np.interp(full_scale_gate, stage[0][::-1], stage[1][::-1])) * 1e6,
        "ota_rest_v": ota_rest,
        "enc_e": noise["enc_e"],
        "trim_code": code,
    }
    curve = context.folder / "model_curve.csv"
    with open(curve, "w") as handle:
        handle.write("photons,signal_mv\n")
        for photons, value in zip(FINE_PHOTONS, signal):
            handle.write(f"{photons},{value:.5f}\n")

    if dense:
        transistor = finish_dense(context, dense)
        model_held = run_model(context, image, parameters, DENSE_PHOTONS, "model_dense")
        model_signal = (model_held[0] - model_held) * 1e3
        agreement, worst = measure.agreement(DENSE_PHOTONS, model_signal, transistor)
        figures["agreement_pct"] = agreement
        figures["agreement_worst_ph"] = worst
        figures["transistor_full_scale_mv"] = transistor[-1]
        with open(context.folder / "model_agreement.csv", "w") as handle:
            handle.write("photons,model_mv,transistor_mv\n")
            for photons, model_value, value in zip(DENSE_PHOTONS, model_signal, transistor):
                handle.write(f"{photons},{model_value:.5f},{value:.5f}\n")

    print(f"Figures from the channel model, its parameters from the block runs at {context.corner}.")
    return figures
