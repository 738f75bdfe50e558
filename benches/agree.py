#!/usr/bin/env python3
"""Model codes against the transistor staircase at one corner."""

import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.blocks import LSB_V, BlockError, Corner, bench_deck, parameters, run_deck  # noqa: E402
from model.converter import WHIRLADC, Converter  # noqa: E402
from model.search import ideal_code  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Inputs in LSB beside four code edges: 0.1 and 0.3 LSB either side of TCMP1's first threshold
# (427 to 428), and 0.3 LSB either side of the binary carry from 319 to 320 and of both ends.
# A model error above 0.3 LSB of either sign changes a code at every edge.
EDGE_INPUTS = (104.1, -323.3, 322.7, -4.3, 103.9, -322.7, 323.3, -3.7, 104.3, 103.7)
FAR_LSB = 0.25

# the staircase holds each input from cycle 1 of the conversion before
FIRST_EDGE_NS = 6050
STEP_NS = 5000
EDGE_NS = 100


def staircase_codes(deck_text):
    """Codes that the staircase deck expects, from its compose line."""
    match = re.search(r"^compose expected values ((?:\s*\d+)+)\s*$", deck_text, re.MULTILINE)
    if not match:
        raise BlockError("conv_stair: no 'compose expected values' line")
    return [int(value) for value in match.group(1).split()]


def input_source(name, node, levels):
    """A PWL input that holds each level from cycle 1 of the conversion before."""
    points = [(0, 0.0), (50, 0.0), (200, levels[0])]
    for step, level in enumerate(levels[1:], start=1):
        start = FIRST_EDGE_NS + (step - 1) * STEP_NS
        points += [(start, levels[step - 1]), (start + EDGE_NS, level)]
    text = " ".join(f"{time}n {level:.6f}" for time, level in points)
    return f"{name} {node}_src 0 pwl({text})\n"


def edge_staircase(deck, inputs_lsb):
    """The staircase deck with agree's inputs and expected codes in place of its own."""
    conversions = len(staircase_codes(deck))
    if len(inputs_lsb) != conversions:
        raise BlockError(f"conv_stair converts {conversions} codes, agree has {len(inputs_lsb)}")
    volts = [x * LSB_V for x in inputs_lsb]
    for name, node, sign in (("Vinp", "vinp", 1), ("Vinn", "vinn", -1)):
        pattern = re.compile(rf"^{name} {node}_src 0 pwl\(.*\n(?:\+.*\n)*", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(deck)) != 1:
            raise BlockError(f"conv_stair: no single {name} pwl source")
        levels = [0.5 + sign * v / 2 for v in volts]
        deck = pattern.sub(lambda _: input_source(name, node, levels), deck)
    codes = " ".join(str(ideal_code(x)) for x in inputs_lsb)
    deck, count = re.subn(r"^compose expected values .*$", f"compose expected values {codes}", deck,
                          flags=re.MULTILINE)
    if count != 1:
        raise BlockError("conv_stair: no single 'compose expected values' line")
    return deck


def run_staircase(corner, names, result):
    """The whole converter on transistors with the co-simulated sequencer, in its own folder."""
    deck = edge_staircase(bench_deck(corner, "conv_stair", corner.header), EDGE_INPUTS)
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
