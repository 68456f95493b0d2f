#!/usr/bin/env python3
"""Command bench of the reset switch with its reset level generator, fed from the corner's row of the bias table."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import decks  # noqa: E402

FIGURES = ["ron_kohm", "leak_pa", "level_v", "cin_ff", "err_mv", "settle_ns", "injection_mv"]


def main():
    try:
        context = decks.Context()
        bias = decks.read_bias(context.corner)
        values = {"irst": f"{bias.irst:.6e}", "vrst": bias.vrst}
        deck = decks.build_deck(context, "blocks/reset_switch.sp", values, top=None)
        text = decks.run_ngspice(context, "reset_switch", deck)
        figures = {name: decks.printed(text, name)[-1] for name in FIGURES}
    except decks.BenchError as error:
        print(f"reset_switch: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"reset_switch: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
