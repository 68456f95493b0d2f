#!/usr/bin/env python3
"""Command bench of the reset switch with its reset level generator, fed from the corner's row of the bias table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import decks  # noqa: E402

FIGURES = ["ron_kohm", "leak_pa", "level_v", "cin_ff", "err_mv", "settle_ns", "injection_mv"]


def bench(context):
    bias = decks.read_bias(context.corner)
    values = {"irst": f"{bias.irst:.6e}", "vrst": bias.vrst}
    text = decks.run_ngspice(context, "reset_switch", decks.build_deck(context, "blocks/reset_switch.sp", values,
                                                                       top=None))
    return {name: decks.printed(text, name)[-1] for name in FIGURES}


def main():
    return decks.run_bench("reset_switch", bench)


if __name__ == "__main__":
    sys.exit(main())
