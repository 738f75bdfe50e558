"""Ideal hybrid radix-3/radix-2 search of whirladc, in LSB."""

import math

LEVELS = 648
FULL_SCALE_V = 2.0
LSB_V = FULL_SCALE_V / LEVELS
HELD_SHIFT_LSB = 4
TERNARY_WIDTHS = (216, 72, 24, 8)
BINARY_STEPS = 5
CODE_OFFSET = 320


def digit(d1, d2):
    """Ternary digit of one step; the pair (1, 0) comes only from offsets and counts as 0."""
    if d1 and d2:
        return 1
    if not d1 and not d2:
        return -1
    return 0


def convert(x, upper_offset=0.0, lower_offset=0.0, binary_offset=0.0):
    """Convert x (LSB, -324..324) and return (code, trace).

    The offsets are in LSB at the input and move the comparators' thresholds.
    The trace holds each step's decisions and the final binary bits.
    """
    shifted = x + HELD_SHIFT_LSB
    centre = 0
    trace = {"ternary": [], "binary": []}

    for width in TERNARY_WIDTHS:
        d1 = shifted > centre + width / 2 + upper_offset
        d2 = shifted > centre - width / 2 + lower_offset
        step = digit(d1, d2)
        trace["ternary"].append((int(d1), int(d2), step))
        centre += step * width

    # plain SAR on u = y + 16, with y the residue
    residue = shifted - centre
    accumulated = 0
    for bit in reversed(range(BINARY_STEPS)):
        trial = accumulated + (1 << bit)
        decision = residue + 16 > trial + binary_offset
        trace["binary"].append(int(decision))
        if decision:
            accumulated = trial
    q = accumulated - 16

    code = min(max(centre + q + CODE_OFFSET, 0), LEVELS - 1)
    trace["centre"] = centre
    trace["b16_left_up"] = bool(trace["binary"][0])
    return code, trace


def centre_of_code(code):
    """Input in LSB at the centre of a code."""
    return code - LEVELS / 2 + 0.5


def ideal_code(x):
    return min(max(math.floor(x + LEVELS / 2), 0), LEVELS - 1)
