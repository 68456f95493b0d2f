#!/usr/bin/env python3
"""Sequencer logic bench and reset test in Icarus, printed as figures for signoff."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
PARAMETERS = ROOT / "tests" / "cases" / "channel_model_tt.par"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

SOURCES = {
    "sequencer_tb": [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "channel.sv", ROOT / "model" / "adc.sv",
                     BENCH / "sequencer_tb.sv"],
    "reset_tb": [ROOT / "rtl" / "sequencer.sv", BENCH / "reset_tb.sv"],
}
PLUSARGS = {
    "sequencer_tb": [f"+model_parameters={PARAMETERS}", "+noiseless"],
    "reset_tb": [],
}
FIGURES = {"sequencer_tb": "bench_failures", "reset_tb": "reset_unknowns"}

# Icarus reports some run-time faults and carries on with exit status 0
SIMULATOR_ERRORS = re.compile(r"^\s*(VVP ERROR|FATAL|ERROR|Error|internal error|XXXX)\b")


class BenchError(Exception):
    """A testbench that could not produce its figure."""


def figure(output, name):
    """The count printed once as 'name = N' in a simulator's output."""
    values = []
    for line in output.splitlines():
        match = re.match(rf"^\s*{re.escape(name)}\s*=(.*)$", line)
        if match:
            values.append(match.group(1).strip())
    if not values:
        raise BenchError(f"{name} is missing from the output")
    if len(values) > 1:
        raise BenchError(f"{name} is printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} = {values[0]!r} is not a count")
    return int(values[0])


def check_run(returncode, output, name):
    """The figure of one finished simulation, which must have run cleanly to its end."""
    if returncode != 0:
        raise BenchError(f"the simulation exited with status {returncode}")
    errors = [line for line in output.splitlines() if SIMULATOR_ERRORS.match(line)]
    if errors:
        raise BenchError("the simulator reported: " + errors[0].strip())
    return figure(output, name)


def simulate(command, log, name):
    """Run one simulation command, keep its output in log and return its figure."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    return check_run(result.returncode, output, name)


def compile_bench(top, folder):
    image = folder / f"{top}.vvp"
    command = [IVERILOG, "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(path) for path in SOURCES[top]]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{top}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"{top} does not compile:\n{result.stdout}{result.stderr}")
    return image


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMETERS.is_file():
        raise BenchError(f"no model parameters at {PARAMETERS}")

    results = {}
    for top, name in FIGURES.items():
        image = compile_bench(top, folder)
        results[name] = simulate([VVP, "-n", str(image)] + PLUSARGS[top], folder / f"{top}.log", name)

    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
