#!/usr/bin/env python3
"""Model codes against the transistor staircase at one corner."""

import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.blocks import BlockError, Corner, bench_deck, parameters, run_deck  # noqa: E402
from model.converter import WHIRLADC, Converter  # noqa: E402
from model.search import centre_of_code  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def staircase_codes(deck_text):
    """Codes that the staircase deck expects, from its compose line."""
    match = re.search(r"^compose expected values ((?:\s*\d+)+)\s*$", deck_text, re.MULTILINE)
    if not match:
        raise BlockError("conv_stair: no 'compose expected values' line")
    return [int(value) for value in match.group(1).split()]


def run_staircase(corner, names, result):
    """The whole converter on transistors with the co-simulated sequencer, in its own folder."""
    deck = bench_deck(corner, "conv_stair", corner.header)
    title, body = deck.split("\n", 1)
    pdk = corner.models.parents[3]
    try:
        result["printed"] = run_deck(corner.folder / "staircase",
                                     f"{title}\n.include {pdk / STDCELLS}\n{body}", names)
    except BlockError as error:
        result["error"] = error


def main():
    try:
        corner = Corner()
        expected = staircase_codes((Path(__file__).resolve().parent / "conv_stair.sp").read_text())
    except (BlockError, OSError) as error:
        print(f"agree: {error}", file=sys.stderr)
        return 1

    # run the staircase beside the block runs
    print(f"agree: corner {corner.name}, staircase of {len(expected)} codes on transistors", flush=True)
    names = [f"code_{step}" for step in range(len(expected))]
    stair = {}
    worker = threading.Thread(target=run_staircase, args=(corner, names, stair))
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

    # the model on the same inputs
    v_in = np.array([centre_of_code(code) for code in expected]) * 2 / WHIRLADC.levels
    model = Converter(WHIRLADC, p).convert(v_in, np.random.default_rng(1))
    for step, (code, a, b) in enumerate(zip(expected, transistor, model)):
        print(f"agree: step {step} centre of code {code}: transistors {a}, model {b}")

    print(f"stair_max_err_lsb = {np.abs(transistor - np.array(expected)).max():.0f}")
    print(f"max_code_diff_lsb = {np.abs(transistor - model).max():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
