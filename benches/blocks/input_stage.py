#!/usr/bin/env python3
"""Command bench of the input stage alone: current step for one photon."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import decks  # noqa: E402

# the photon's pulse runs from 100 to 114 ns
BEFORE = 95e-9
AFTER = 160e-9


def photon_figures(table):
    """Figures from the wrdata table of v(in), v(vbn) and i(vsum).

    The steps keep their sign: a photon must lower the gate and raise the
    current into sum, so a step of the wrong sign prints negative.
    """
    time, gate, vbn, current = table[:, 0], table[:, 1], table[:, 3], table[:, 5]
    step = measure.value_change(time, current, BEFORE, AFTER)
    gate_step = measure.value_change(time, gate, BEFORE, AFTER)
    return {
        "photon_current_na": step * 1e9,
        "gate_step_mv": -gate_step * 1e3,
        "rest_current_ua": float(np.interp(BEFORE, time, current)) * 1e6,
        "vbn_v": float(np.interp(BEFORE, time, vbn)),
    }


def read_figures(folder):
    return photon_figures(measure.read_table(Path(folder) / "stage_wave.txt", 6))


def bench(context):
    bias = decks.read_bias(context.corner)
    deck = decks.build_deck(context, "blocks/input_stage.sp", {"vrst": bias.vrst}, top=None)
    decks.run_ngspice(context, "input_stage", deck)
    return {name: float(value) for name, value in read_figures(context.folder).items()}


def main():
    return decks.run_bench("input_stage", bench)


if __name__ == "__main__":
    sys.exit(main())
