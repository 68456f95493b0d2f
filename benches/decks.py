"""Channel decks for the command benches: context, deck assembly, ngspice runs, trim search and held outputs."""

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


class Bias:
    """The shared bias of one corner: the reset level's reference current and the level its rule finds."""

    def __init__(self, irst, vrst):
        self.irst = irst
        self.vrst = vrst

    def values(self):
        """Deck parameters of the channel fixture."""
        return {"irst_level": f"{self.irst:.6e}"}


def read_bias(corner, table=None):
    """Bias of a corner from the generated bias table.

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
                bias = Bias(float(row["irst_ua"]) * 1e-6, float(row["vrst_v"]))
            except (KeyError, TypeError, ValueError) as error:
                raise BenchError(f"{table}: bad irst or vrst for {corner}") from error
            if not (bias.irst > 0 and bias.vrst > 0):
                raise BenchError(f"{table}: irst and vrst of {corner} must be positive")
            return bias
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


def build_deck(context, template, values, control=None, top=TOP_LEVEL, header=None):
    """A deck from a bench template: header, cells, top level, fixture and body.

    top names another top-level netlist, or None for a bench of blocks alone,
    and header another model header than the run's.
    """
    body = (BENCHES / template).read_text()
    title, _, rest = body.partition("\n")
    for part in ("fixture.sp", "sequencer.sp"):
        rest = rest.replace(f".include {part}", (BENCHES / part).read_text())
    rest = rest.replace("$ROOT", str(ROOT))
    if control is not None:
        rest = re.sub(r"^\.control.*?^\.endc", control.strip(), rest, flags=re.MULTILINE | re.DOTALL)
    includes = [header or context.header, context.netlist] + ([top] if top is not None else [])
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


def find_trim(context, bias, header=None, vdd=None):
    """Trim code whose mirror current best matches the stage in reset.

    The mirror must sink more at every higher code near the match. header
    and vdd name another model header and its supply, for a trim set at
    another supply or temperature than the run's.
    """
    control = trim_control(context.vdd if vdd is None else vdd)
    deck = build_deck(context, "trim.sp", bias.values(), control=control, header=header)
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


def frames_deck(context, values, name, frames, vectors, header=None):
    """The frame bench's first FRAMES frames, writing out, sample and VECTORS to NAME.txt."""
    tfirst = first_cycle_time("frame.sp")
    end = sample_edges_expected(tfirst, frames)[-1] + 60e-9
    saved = " ".join(["v(out)", "v(sample)", *vectors])
    control = "\n".join([".control", "set num_threads=1", f"save {saved}", f"tran 0.05n {end * 1e9:.1f}n 0 1n",
                         f"wrdata {name}.txt {saved}", ".endc"])
    return build_deck(context, "frame.sp", values, control=control, header=header)


def edges_and_held(context, wave, tfirst, frames):
    """Sample openings and held outputs, each opening within 1.5 ns of the end of its frame's cycle 23."""
    time, output, sample = wave[:, 0], wave[:, 1], wave[:, 3]
    edges, held = measure.held_values(time, output, sample, context.vdd / 2, delay=30e-9, window=20e-9)
    # the hold pulse of the operating point opens sample once before the first frame
    first = edges > tfirst
    edges, held = edges[first], held[first]
    expected = sample_edges_expected(tfirst, frames)
    if len(edges) != frames or np.max(np.abs(edges - expected)) > 1.5e-9:
        raise BenchError(f"sample opened at {np.round(edges * 1e9, 2)} ns, expected {np.round(expected * 1e9, 2)} ns")
    return edges, held


def held_from_wave(context, wave, tfirst, frames):
    return edges_and_held(context, wave, tfirst, frames)[1]


def trimmed_run(context, name):
    """Trim the channel with its corner's bias and run the bench deck NAME.sp."""
    bias = read_bias(context.corner)
    code, residual, step = find_trim(context, bias)
    run_ngspice(context, name, build_deck(context, f"{name}.sp", {**bias.values(), **trim_values(code)}))
    return {"trim_code": code, "residual_ua": residual * 1e6, "trim_step_ua": step * 1e6, "irst_ua": bias.irst * 1e6}



def run_bench(name, bench):
    """Run a command bench on signoff's context and print its figures as 'name = value'.

    Returns the exit status: 1 when the bench fails or a figure is not finite.
    """
    try:
        figures = bench(Context())
    except (BenchError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"{name}: {figure} is not finite", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.6g}" if isinstance(value, float) else f"{figure} = {value}")
    return 0
