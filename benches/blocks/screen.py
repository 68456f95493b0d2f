#!/usr/bin/env python3
"""Mismatch screening of the input stage and bias from DC gate sweeps."""

import argparse
import concurrent.futures
import csv
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

COMBINED = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "combined")
CORNERS = {
    "tt": ("tt", "nom", 27, 1.8),
    "ss_cold": ("ss", "high", -20, 1.62),
    "ss_hot": ("ss", "high", 70, 1.62),
    "ff_cold": ("ff", "low", -20, 1.98),
}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"

# gate swing of one photon and the signal per uA of net current at the held output
GATE_PER_PHOTON = 0.69e-3
STEP = 0.25e-3


def header(corner, seed):
    process, passive, temp, vdd = CORNERS[corner]
    # the kit calls its typical resistors and capacitors nom in continuous/ and typical in rescap/
    rescap = "typical" if passive == "nom" else passive
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{passive}.spice",
             f"continuous/parameters_cap_{passive}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [f"* {corner} seed {seed}", f".param MC_MM_SWITCH={1 if seed else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    lines += [f".include {COMBINED}/{name}" for name in files]
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def offset_netlist(text, offsets):
    """Netlist with gate offsets and resistor scales applied to named devices.

    offsets maps an instance name to a gate offset in volts (a Vth shift seen
    at the gate, positive for a larger threshold magnitude) or, for a
    resistor, to a relative change of its length.
    """
    lines = []
    extra = []
    for line in text.splitlines():
        fields = line.split()
        name = fields[0] if fields else ""
        if name in offsets and "fet" in line:
            drain, gate, source, body, model = fields[1:6]
            value = offsets[name]
            shifted = f"{gate}_{name.lower()}"
            sign = -1 if "nfet" in model else 1
            extra.append(f"V{name}_offset {shifted} {gate} {sign * value}")
            fields[2] = shifted
            line = " ".join(fields)
        elif name in offsets and "res_" in line:
            line = re.sub(r"\bl=([0-9.]+)", lambda match: f"l={float(match.group(1)) * (1 + offsets[name]):.6g}", line)
        if line.strip().lower().startswith(".ends"):
            lines.extend(extra)
            extra = []
        lines.append(line)
    return "\n".join(lines) + "\n"


def sweep(corner, seed, design, offsets=None, start=-0.4, stop=1.6):
    """Stage current into sum (A) and vbn against the gate voltage."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        cells = "".join(offset_netlist((design / f"{cell}.spice").read_text(), offsets or {})
                        for cell in ("input_stage", "bias"))
        body = (ROOT / "benches" / "blocks" / "stage_sweep.sp").read_text()
        title, _, rest = body.partition("\n")
        rest = rest.replace("$start", f"{start}").replace("$stop", f"{stop}")
        (folder / "deck.sp").write_text("\n".join([title, header(corner, seed), cells, rest]))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
        table = measure.read_table(folder / "stage_sweep.txt", 4)
    return table[:, 0], table[:, 1], table[:, 3]


def trim_currents(corner, seed, design):
    """Mirror current (A) at each of the 64 trim codes."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        body = (ROOT / "benches" / "blocks" / "trim_sweep.sp").read_text()
        title, _, rest = body.partition("\n")
        cells = (design / "subtract_mirror.spice").read_text()
        (folder / "deck.sp").write_text("\n".join([title, header(corner, seed), cells, rest]))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
    current = [float(value) for value in re.findall(r"^i\(vsum\) = (\S+)", result.stdout, re.MULTILINE)]
    if len(current) != 64:
        raise RuntimeError(f"the trim sweep printed {len(current)} currents")
    return -np.array(current)


# flip-filter weighting of a current into sum, referred to the integrator output
WINDOW = 48e-9
FEEDBACK_CAPACITANCE = 3.1e-12
NOISE_GROUPS = [("xstage.xm1", "M1"), ("xstage", "rest of the stage"), ("xbias", "bias and replica"),
                ("xmirror", "subtraction mirror")]


def noise_shares(corner, design, vrst, code, gain):
    """ENC (e rms) of each block's current noise into a held sum.

    gain is the held signal per electron at the integrator output (V/e).
    """
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(SPICEINIT)
        cells = "".join((design / f"{cell}.spice").read_text() for cell in ("input_stage", "bias", "subtract_mirror"))
        body = (ROOT / "benches" / "blocks" / "stage_noise.sp").read_text()
        title, _, rest = body.partition("\n")
        rest = rest.replace("vrst=0.64 code=22", f"vrst={vrst} code={code}")
        (folder / "deck.sp").write_text("\n".join([title, header(corner, 0), cells, rest]))
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "error" in result.stdout.lower():
            raise RuntimeError(result.stdout[-2000:] + result.stderr[-2000:])
        vectors = measure.read_raw_ascii(folder / "stage_noise.raw")
    frequency = vectors["frequency"]
    phase = np.pi * frequency * WINDOW
    weight = 64 * np.sin(phase) ** 4 * np.cos(phase) ** 2 / (2 * np.pi * frequency * FEEDBACK_CAPACITANCE) ** 2
    variance = {label: 0.0 for _, label in NOISE_GROUPS}
    total = 0.0
    for name, density in vectors.items():
        # a device's total is onoise.m.PATH.MODEL, its parts carry one more suffix
        if name.startswith("onoise.m."):
            path = name[len("onoise.m."):].lower()
            if not re.search(r"\.msky130_fd_pr__\w+$", path):
                continue
        elif name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total"):
            if name.endswith(("_1overf", "_thermal")):
                continue
            path = name[len("onoise_"):].removeprefix("r.").lower()
        else:
            continue
        value = float(np.trapezoid(density * weight, frequency))
        for prefix, label in NOISE_GROUPS:
            if path.startswith(prefix) or f".{prefix}." in f".{path}":
                variance[label] += value
                break
        total += value
    spectrum = float(np.trapezoid(vectors["onoise_spectrum"] * weight, frequency))
    if abs(total - spectrum) > 0.05 * spectrum:
        print(f"grouped sources give {total:.4g}, the spectrum {spectrum:.4g} V^2")
    return {label: np.sqrt(value) / gain for label, value in variance.items()}, np.sqrt(spectrum) / gain


def figures(gate, current, vrst):
    """gm at vrst over one photon, the gm peak and the knee, all in gate volts."""
    gm = np.gradient(current, -gate)
    one = (np.interp(vrst - GATE_PER_PHOTON, gate, current) - np.interp(vrst, gate, current)) / GATE_PER_PHOTON
    peak = int(np.argmax(np.convolve(gm, np.ones(9) / 9, mode="same")))
    below = np.nonzero(gm[:peak] < 0.5 * gm[peak])[0]
    knee = float(gate[below[-1]]) if len(below) else float("nan")
    return {"gm_ms": one * 1e3, "peak_v": float(gate[peak]), "peak_ms": gm[peak] * 1e3, "knee_v": knee,
            "rest_ua": float(np.interp(vrst, gate, current)) * 1e6}


def signal_curve(gate, current, vrst, photons, scale):
    """Held signal (mV) from the DC curve, scale in mV per uA of net current."""
    rest = np.interp(vrst, gate, current)
    return np.array([(np.interp(vrst - n * GATE_PER_PHOTON, gate, current) - rest) * 1e6 * scale for n in photons])


def device_sigma(line):
    """One sigma of a device's mismatch from the kit's matching constants.

    A transistor gives its threshold sigma (V). A res_high_po gives the
    relative change of length that moves its resistance by one sigma, body
    and head drawn apart as in the kit's model.
    """
    fields = dict(re.findall(r"\b(\w+)=([0-9.eE+-]+)", line))
    length = float(fields["l"])
    count = float(fields.get("m", 1))
    if "res_high_po" in line:
        width = float(re.search(r"res_high_po_(\d)p(\d+)", line).expand(r"\1.\2"))
        body = 370.0 * (length + 0.247) / width
        head = 345.8 * 1.125 / (width + 0.1558)
        spread = np.hypot(body * 0.0206 / np.sqrt(width * length * count), head * 0.063 / np.sqrt(width * count))
        return spread / (body * length / (length + 0.247))
    width = float(fields["w"])
    area = width * length * count
    if "nfet_01v8" in line:
        scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
        return 3.356e-3 * scale / np.sqrt(area)
    return 5.856e-3 / np.sqrt(area)


GROUPS = {"M1": ["XM1"], "M2": ["XM2"], "MN1": ["XMN1"], "MN2": ["XMN2"], "replica": ["XRN1", "XRN2"],
          "replica feed": ["XMR", "XMP", "XPD", "XPR"], "R1": ["XR1"], "R2": ["XR2"]}


def sensitivity(corner, design, vrst):
    """Gain change (percent) and knee shift (mV) per sigma of each device group."""
    lines = {}
    for cell in ("input_stage", "bias"):
        for line in (design / f"{cell}.spice").read_text().splitlines():
            if line.startswith("X"):
                lines[line.split()[0]] = line
    gate, current, _ = sweep(corner, 0, design)
    base = figures(gate, current, vrst)
    rows = {}
    for group, names in GROUPS.items():
        present = [name for name in names if name in lines]
        gains, knees = [], []
        for name in present:
            sigma = device_sigma(lines[name])
            gate, current, _ = sweep(corner, 0, design, {name: sigma})
            values = figures(gate, current, vrst)
            gains.append(100 * (values["gm_ms"] / base["gm_ms"] - 1))
            knees.append(1e3 * (values["knee_v"] - base["knee_v"]))
            print(f"  {name}: sigma {sigma:.4g}, gain {gains[-1]:+.2f} %, knee {knees[-1]:+.2f} mV")
        rows[group] = (float(np.hypot.reduce(gains)), float(np.hypot.reduce(knees)))
        print(f"{group}: gain {rows[group][0]:.2f} % per sigma, knee {rows[group][1]:.2f} mV per sigma")
    return rows


def vrst_of(corner, table):
    with open(table) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            if row["corner"] == corner:
                return float(row["vrst_v"])
    raise KeyError(corner)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--seeds", type=int, default=24)
    parser.add_argument("--design", type=Path, default=ROOT / "design")
    parser.add_argument("--vrst", type=float)
    parser.add_argument("--offset", type=float, default=0.0, help="rest point above the nominal gm peak (V)")
    parser.add_argument("-j", type=int, default=2)
    parser.add_argument("--sensitivity", action="store_true")
    parser.add_argument("--trim", action="store_true", help="trim steps of the mirror over the seeds")
    parser.add_argument("--noise", type=float, metavar="UV_PER_E",
                        help="ENC shares, given the held gain at the integrator output")
    parser.add_argument("--code", type=int, default=22)
    args = parser.parse_args(argv)
    if args.noise:
        shares, total = noise_shares(args.corner, args.design, args.vrst, args.code, args.noise * 1e-6)
        for label, value in shares.items():
            print(f"{label}: {value:.0f} e")
        print(f"all three blocks: {total:.0f} e")
        return 0
    if args.trim:
        with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
            runs = list(pool.map(lambda seed: trim_currents(args.corner, seed, args.design),
                                 range(0, args.seeds + 1)))
        for seed, current in enumerate(runs):
            step = np.diff(current)
            print(f"seed {seed:2d}: code 0 {current[0] * 1e6:.2f} uA, code 63 {current[-1] * 1e6:.2f} uA, "
                  f"step {step.min() * 1e6:.3f} to {step.max() * 1e6:.3f} uA")
        return 0
    if args.sensitivity:
        gate, current, _ = sweep(args.corner, 0, args.design)
        vrst = args.vrst if args.vrst is not None else measure.gm_peak(gate, current)[0]
        sensitivity(args.corner, args.design, vrst)
        return 0
    gate, current, _ = sweep(args.corner, 0, args.design)
    nominal_vrst = measure.gm_peak(gate, current)[0]
    vrst = args.vrst if args.vrst is not None else nominal_vrst + args.offset
    base = figures(gate, current, vrst)
    print(f"nominal gm peak at {nominal_vrst:.4f} V, vrst {vrst:.4f} V: " +
          ", ".join(f"{key} {value:.4g}" for key, value in base.items()))
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        runs = list(pool.map(lambda seed: sweep(args.corner, seed, args.design), range(1, args.seeds + 1)))
    gains = []
    for seed, (gate, current, _) in enumerate(runs, 1):
        values = figures(gate, current, vrst)
        gains.append(values["gm_ms"])
        print(f"seed {seed:2d}: " + ", ".join(f"{key} {value:.4g}" for key, value in values.items()) +
              f", knee margin {1e3 * (vrst - values['knee_v']):.1f} mV")
    gains = np.array(gains)
    print(f"gm spread {np.std(gains) / np.mean(gains):.4f}, least {gains.min():.4g} mS, mean {gains.mean():.4g} mS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
