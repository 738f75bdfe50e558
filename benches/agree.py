#!/usr/bin/env python3
"""Model codes against the transistor staircase at one corner."""

import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.blocks import BlockError, Corner, parameters  # noqa: E402
from model.converter import WHIRLADC, Converter  # noqa: E402
from model.search import ideal_code  # noqa: E402
from stair import edge_staircase, run_staircase, staircase_deck  # noqa: E402

# Inputs in LSB beside four code edges: 0.1 and 0.3 LSB either side of TCMP1's first threshold
# (427 to 428), and 0.3 LSB either side of the binary carry from 319 to 320 and of both ends.
# A model error above 0.3 LSB of either sign changes a code at every edge.
EDGE_INPUTS = (104.1, -323.3, 322.7, -4.3, 103.9, -322.7, 323.3, -3.7, 104.3, 103.7)
FAR_LSB = 0.25


def run_edges(corner, names, result):
    """The whole converter on transistors with the co-simulated sequencer, in its own folder."""
    try:
        deck = staircase_deck(corner, EDGE_INPUTS)
        result["printed"], result["stops"], result["iterations"] = run_staircase(
            corner.folder / "staircase", deck, names, lambda text: print(f"agree: {text}", flush=True))
    except BlockError as error:
        result["error"] = error


def main():
    try:
        corner = Corner()
        deck = (Path(__file__).resolve().parent / "conv_stair.sp").read_text()
        edge_staircase(deck, EDGE_INPUTS)
    except (BlockError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1
    expected = [ideal_code(x) for x in EDGE_INPUTS]

    # run the staircase beside the block runs
    print(f"agree: corner {corner.name}, staircase of {len(expected)} inputs beside code edges on transistors",
          flush=True)
    names = [f"code_{step}" for step in range(len(expected))]
    stair = {}
    worker = threading.Thread(target=run_edges, args=(corner, names, stair))
    worker.start()
    try:
        p = parameters(corner, WHIRLADC.elements(), mismatch=False, noise=False, workers=1)
    except (BlockError, OSError, ValueError) as error:
        worker.join()
        print(f"agree: {error}", file=sys.stderr)
        return 1
    worker.join()
    for name, text in p.sources.items():
        print(f"agree: parameter {name} from {text}")

    # read the transistor codes; a missing one fails the bench
    if "error" in stair:
        print(f"agree: the staircase failed, {stair['error']}", file=sys.stderr)
        return 1
    transistor = np.array([int(stair["printed"][name]) for name in names])
    print(f"agree: staircase restarts {len(stair['stops'])}, Newton iterations {stair['iterations']}")

    # the model on the same inputs
    inputs = np.array(EDGE_INPUTS)
    model = Converter(WHIRLADC, p).convert(inputs * 2 / WHIRLADC.levels, np.random.default_rng(1))
    for step, (x, code, a, b) in enumerate(zip(inputs, expected, transistor, model)):
        print(f"agree: step {step} input {x:+.1f} LSB, ideal {code}: transistors {a}, model {b}")

    # count the codes that differ, and those of inputs 0.3 LSB from their edge
    differ = transistor != model
    far = np.abs(inputs - np.round(inputs)) > FAR_LSB
    print(f"stair_max_err_lsb = {np.abs(transistor - np.array(expected)).max():.0f}")
    print(f"max_code_diff_lsb = {np.abs(transistor - model).max():.0f}")
    print(f"codes_differ = {int(differ.sum())}")
    print(f"codes_differ_far = {int((differ & far).sum())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
