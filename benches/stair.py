#!/usr/bin/env python3
"""Whole-converter staircase with restarts past simulator stops."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.blocks import FIGURE, LSB_V, BlockError, Corner, bench_deck  # noqa: E402
from model.search import LEVELS, ideal_code  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the staircase converts every 5 us and holds each input from cycle 1 of the conversion before
FIRST_EDGE_NS = 6050
STEP_NS = 5000
EDGE_NS = 100

# Rerun a stopped staircase with the step broken every 0.5 ns from 10 ns before each stop to 20 ns
# after it, and at the same point of every later conversion, where the same event comes again.
# ngspice restarts a rejected step of its OSDI devices from the last, diverged iterate, so once a
# step diverges every smaller one fails too. Small steps through the event keep the first one from
# diverging, and the run up to the first window is the same as the one that stopped.
RESTARTS = 3
BEFORE_NS = 10
AFTER_NS = 20
SPACING_NS = 0.5
STOP = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")
ITERATIONS = re.compile(r"^Total iterations\s*=\s*(\d+)", re.MULTILINE)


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
    """The staircase deck with other inputs, in LSB, and their ideal codes as expected ones."""
    conversions = len(staircase_codes(deck))
    if len(inputs_lsb) != conversions:
        raise BlockError(f"conv_stair converts {conversions} codes, not {len(inputs_lsb)}")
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


def centre(code):
    """Input in LSB at the centre of a code."""
    return code - LEVELS / 2 + 0.5


def window_centres(stops_s, end_s):
    """Each stop and the same point of every later conversion up to the end of the run."""
    centres = []
    for stop in stops_s:
        count = int((end_s - stop) / (STEP_NS * 1e-9)) + 1
        centres += [stop + k * STEP_NS * 1e-9 for k in range(count)]
    return sorted(set(round(centre, 13) for centre in centres))


def step_windows(centres_s):
    """A source on a node of its own whose corners break the step about each centre."""
    points = [(0.0, 0)]
    for centre in sorted(centres_s):
        first = max(centre * 1e9 - BEFORE_NS, points[-1][0] + SPACING_NS)
        count = int((centre * 1e9 + AFTER_NS - first) / SPACING_NS) + 1
        points += [(first + k * SPACING_NS, k % 2) for k in range(count)]
    text = " ".join(f"{time:.2f}n {level}" for time, level in points)
    return f"Vsteps steps 0 pwl({text})\nRsteps steps 0 1k\n"


def end_time(deck):
    """Stop time of the deck's .tran line, in s."""
    match = re.search(r"^\.tran\s+\S+\s+([0-9.]+)n\b", deck, re.MULTILINE)
    if not match:
        raise BlockError("conv_stair: no .tran line with its stop time in ns")
    return float(match.group(1)) * 1e-9


def with_windows(deck, centres_s):
    """The deck with step windows about the given centres, just above its .tran line."""
    if not centres_s:
        return deck
    deck, count = re.subn(r"^(\.tran\s)", lambda m: step_windows(centres_s) + m.group(1), deck,
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise BlockError("conv_stair: no .tran line")
    return deck


def run_once(folder, deck):
    """One ngspice run in its own folder: every figure it printed and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            printed[match.group(1)] = float(match.group(2))
    return result.returncode, printed, text


def run_staircase(folder, deck, names, report=print, windows_s=()):
    """Run the staircase, restarting with step windows where ngspice stopped.

    Returns the figures of the run that went through, the stop times of those that didn't and the
    Newton iterations of every run."""
    end_s = end_time(deck)
    stops, iterations = [], []
    for attempt in range(RESTARTS + 1):
        centres = sorted(set(windows_s) | set(window_centres(stops, end_s)))
        returncode, printed, log = run_once(folder / f"run_{attempt}", with_windows(deck, centres))
        found = ITERATIONS.search(log)
        iterations.append(int(found.group(1)) if found else None)
        stop = STOP.search(log)
        missing = [name for name in names if name not in printed]
        if stop is None:
            if returncode != 0 or missing:
                raise BlockError(f"{folder}/run_{attempt}: ngspice exit {returncode}, missing {missing}")
            return printed, stops, iterations
        time = float(stop.group(1))
        report(f"stair: run {attempt} stopped on 'timestep too small' at {time * 1e6:.4f} us "
               f"after {iterations[-1]} Newton iterations")
        if any(-BEFORE_NS <= (time - centre) * 1e9 <= AFTER_NS for centre in centres):
            raise BlockError(f"{folder}: stopped again at {time * 1e6:.4f} us inside a step window")
        stops.append(time)
    raise BlockError(f"{folder}: stopped in all {RESTARTS + 1} runs, at "
                     + ", ".join(f"{t * 1e6:.4f} us" for t in stops))


def staircase_deck(corner, inputs_lsb=None):
    """conv_stair's deck for this corner, with other inputs where given."""
    deck = bench_deck(corner, "conv_stair", corner.header)
    if inputs_lsb is not None:
        deck = edge_staircase(deck, inputs_lsb)
    title, body = deck.split("\n", 1)
    pdk = corner.models.parents[3]
    return f"{title}\n.include {pdk / STDCELLS}\n{body}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", help="convert these codes at their centres")
    parser.add_argument("--windows-us", type=float, nargs="+", default=[],
                        help="break the step around these times from the first run on")
    args = parser.parse_args()
    try:
        corner = Corner()
        inputs = None if args.codes is None else [centre(code) for code in args.codes]
        deck = staircase_deck(corner, inputs)
        codes = staircase_codes(deck)
    except (BlockError, OSError) as error:
        print(f"stair: {error}", file=sys.stderr)
        return 1

    print(f"stair: corner {corner.name}, codes {' '.join(map(str, codes))}", flush=True)
    names = [f"code_{step}" for step in range(len(codes))] + [
        "max_err_lsb", "power_uw", "supply_uw", "reference_uw", "bias_uw"]
    try:
        printed, stops, iterations = run_staircase(corner.folder, deck, names,
                                                   lambda text: print(text, flush=True),
                                                   [time * 1e-6 for time in args.windows_us])
    except BlockError as error:
        print(f"stair: {error}", file=sys.stderr)
        return 1

    for name in names:
        print(f"{name} = {printed[name]:.6g}")
    print(f"restarts = {len(stops)}")
    if all(count is not None for count in iterations):
        print(f"newton_iterations = {sum(iterations)}")
    else:
        print("stair: a run printed no Newton iterations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
