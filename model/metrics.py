"""SNDR and linearity of whirladc codes."""

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

LEVELS = 648
RECORD_TITLE = "# whirladc code record"
RECORD_END = "# end"

_INTEGER = re.compile(r"[0-9]+")


class RecordError(ValueError):
    """A code record or waveform file that can't be read whole."""


@dataclass
class CodeRecord:
    codes: np.ndarray
    inputs_lsb: np.ndarray | None = None
    rate_hz: float | None = None


def worst(values, key):
    """Return the element of values with the largest key(element); ties go to the first."""
    return values[worst_index(values, key)]


def worst_index(values, key):
    """Return the index of the element with the largest key(element); ties go to the first."""
    best_index, best_badness = None, None
    for index, value in enumerate(values):
        badness = key(value)
        if badness != badness:
            raise ValueError(f"worst: element {index} ({value!r}) has no order (NaN)")
        if best_index is None or badness > best_badness:
            best_index, best_badness = index, badness
    if best_index is None:
        raise ValueError("worst: no values to pick from")
    return best_index


# Spectrum

def coherent_bin(samples, rate_hz, near_hz):
    """Return (bin, frequency in Hz) of the odd bin coprime to samples nearest near_hz.

    The bin stays strictly between DC and Nyquist. On a tie the lower bin is taken.
    """
    if samples < 4:
        raise ValueError(f"coherent_bin: {samples} samples are too few")
    if not 0 < near_hz < rate_hz / 2:
        raise ValueError(f"coherent_bin: {near_hz} Hz is not between DC and Nyquist ({rate_hz / 2} Hz)")
    target = near_hz * samples / rate_hz
    candidates = [k for k in range(1, (samples + 1) // 2) if k % 2 == 1 and math.gcd(k, samples) == 1]
    if not candidates:
        raise ValueError(f"coherent_bin: no odd bin coprime to {samples}")
    k = min(candidates, key=lambda candidate: (abs(candidate - target), candidate))
    return k, k * rate_hz / samples


def _record(codes):
    values = np.asarray(codes, dtype=float)
    if values.ndim != 1 or values.size < 8:
        raise ValueError(f"spectrum: need a 1-D record of at least 8 samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("spectrum: the record holds NaN or infinite samples")
    return values


def spectrum(codes):
    """Return (bins, power) of the one-sided, unwindowed power spectrum.

    A sine of amplitude A on bin k reads A**2 / 2 in bin k, and the bins sum to
    the mean square of the record.
    """
    values = _record(codes)
    samples = values.size
    power = np.abs(np.fft.rfft(values) / samples) ** 2

    # fold the negative frequencies in
    if samples % 2 == 0:
        power[1:-1] *= 2
    else:
        power[1:] *= 2
    return np.arange(power.size), power


def _signal_split(codes, signal_bin):
    _, power = spectrum(codes)
    if not 0 < signal_bin or 2 * signal_bin >= len(codes):
        raise ValueError(f"signal bin {signal_bin} is not between DC and Nyquist")
    signal = power[signal_bin]
    if signal <= 0:
        raise ValueError(f"signal bin {signal_bin} holds no power")
    return power, signal


def sndr_db(codes, signal_bin):
    """Return the signal bin's power over every other bin but DC, in dB."""
    power, signal = _signal_split(codes, signal_bin)
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ValueError("sndr: no noise or distortion in the record, SNDR is undefined")
    return 10 * math.log10(signal / rest)


def sfdr_db(codes, signal_bin):
    """Return the signal bin's power over the largest other bin but DC, in dB."""
    power, signal = _signal_split(codes, signal_bin)
    others = [(index, value) for index, value in enumerate(power) if index not in (0, signal_bin)]
    _, spur = worst(others, key=lambda pair: pair[1])
    if spur <= 0:
        raise ValueError("sfdr: no spur in the record, SFDR is undefined")
    return 10 * math.log10(signal / spur)


def harmonic_bins(samples, signal_bin, highest=10):
    """Return the bins of harmonics 2..highest, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, highest + 1):
        folded = (order * signal_bin) % samples
        folded = min(folded, samples - folded)
        if folded not in (0, signal_bin) and folded not in bins:
            bins.append(folded)
    return bins


def thd_db(codes, signal_bin, highest=10):
    """Return the power of harmonics 2..highest against the signal, in dB (negative)."""
    power, signal = _signal_split(codes, signal_bin)
    distortion = sum(power[k] for k in harmonic_bins(len(codes), signal_bin, highest))
    if distortion <= 0:
        raise ValueError("thd: no harmonic power in the record, THD is undefined")
    return 10 * math.log10(distortion / signal)


def enob(sndr):
    return (sndr - 1.76) / 6.02


# Linearity

def linearity(inputs_lsb, codes, levels=LEVELS):
    """Return DNL, INL, offset and gain error of a slow ramp, all in LSB of the input.

    Transition T_k is the input at the first sample whose code is k or more, so a
    code that appears out of order has zero width. The ideal T_k is k - levels/2.
    The DNL is each width minus 1 LSB, without gain correction. The INL is taken at
    every transition against the line through T_1 and T_(levels-1). The gain error is
    the span T_(levels-1) - T_1 less its ideal levels - 2, positive when too wide.
    """
    inputs = np.asarray(inputs_lsb, dtype=float)
    output = np.asarray(codes)

    # check shape and values
    if inputs.ndim != 1 or output.ndim != 1:
        raise ValueError("linearity: inputs and codes must be 1-D")
    if inputs.size != output.size:
        raise ValueError(f"linearity: {inputs.size} inputs but {output.size} codes")
    if output.size < levels:
        raise ValueError(f"linearity: {output.size} samples can't give each of {levels} codes a sample")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("linearity: the inputs hold NaN or infinite values")
    as_float = output.astype(float)
    if np.any(as_float != np.round(as_float)) or as_float.min() < 0 or as_float.max() > levels - 1:
        raise ValueError(f"linearity: codes must be integers from 0 to {levels - 1}")
    output = as_float.astype(np.int64)

    # check the ramp
    steps = np.diff(inputs)
    if np.any(steps < 0):
        first = int(np.argmax(steps < 0)) + 1
        raise ValueError(f"linearity: the inputs fall at sample {first}, the ramp must be monotonic")
    if steps.max() > 1.0:
        raise ValueError(f"linearity: a ramp step of {steps.max():.3g} LSB is too coarse to give each code a sample")
    if output[0] != 0:
        raise ValueError(f"linearity: the ramp starts at code {output[0]}, it must start in code 0")
    if output.max() != levels - 1:
        raise ValueError(f"linearity: the ramp never reaches code {levels - 1} (highest {output.max()})")

    # find the transitions
    highest_so_far = np.maximum.accumulate(output)
    first_at = np.searchsorted(highest_so_far, np.arange(1, levels), side="left")
    transitions = inputs[first_at]

    # take the end-point figures
    widths = np.diff(transitions)
    dnl = widths - 1.0
    span = transitions[-1] - transitions[0]
    line = transitions[0] + np.arange(levels - 1) * span / (levels - 2)
    inl = transitions - line
    dnl_code = worst_index(dnl, abs)
    inl_index = worst_index(inl, abs)
    return {
        "transitions": transitions,
        "dnl": dnl,
        "inl": inl,
        "dnl_max": float(dnl[dnl_code]),
        "dnl_max_code": dnl_code + 1,
        "inl_max": float(inl[inl_index]),
        "inl_max_transition": inl_index + 1,
        "offset_lsb": float(transitions[0] - (1 - levels / 2)),
        "gain_error_lsb": float(span - (levels - 2)),
        "missing_codes": [int(k) + 1 for k in np.flatnonzero(widths <= 0)],
    }


# Code records

def write_code_record(path, codes, inputs_lsb=None, rate_hz=None):
    """Write a code record, the format that read_code_record takes."""
    values = np.asarray(codes)
    as_float = values.astype(float)
    if values.ndim != 1 or np.any(as_float != np.round(as_float)) or \
            as_float.min(initial=0) < 0 or as_float.max(initial=0) > LEVELS - 1:
        raise RecordError(f"{path}: codes must be a 1-D list of integers from 0 to {LEVELS - 1}")
    lines = [RECORD_TITLE, f"samples = {values.size}"]
    if rate_hz is not None:
        if not (math.isfinite(rate_hz) and rate_hz > 0):
            raise RecordError(f"{path}: rate {rate_hz!r} Hz is not a positive number")
        lines.append(f"rate_hz = {float(rate_hz)!r}")
    if inputs_lsb is None:
        lines += [str(int(code)) for code in as_float]
    else:
        inputs = np.asarray(inputs_lsb, dtype=float)
        if inputs.shape != values.shape or not np.all(np.isfinite(inputs)):
            raise RecordError(f"{path}: inputs must be finite and match the {values.size} codes")
        lines += [f"{x!r} {int(code)}" for x, code in zip(inputs.tolist(), as_float)]
    lines.append(RECORD_END)

    # write beside the target and rename, so a reader never sees half a record
    target = Path(path)
    partial = target.with_name(target.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, target)


def read_code_record(path):
    """Read a whirladc code record and return a CodeRecord.

    The file is plain text:

        # whirladc code record
        samples = N
        rate_hz = F            (optional)
        N rows, each "code" or each "input_lsb code"
        # end

    A code is a decimal integer from 0 to 647 and an input a finite number in LSB.
    Every row has the same number of columns. A file that is truncated, garbled or
    holds a count other than N raises RecordError naming the path and line.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: can't read the record ({error})") from None

    def fail(number, text):
        raise RecordError(f"{path}:{number}: {text}")

    # read the header
    if not lines:
        fail(1, "empty file, no record")
    if lines[0].strip() != RECORD_TITLE:
        fail(1, f"expected '{RECORD_TITLE}', got '{lines[0]}'")
    if len(lines) < 2:
        fail(2, "truncated before 'samples = N'")
    match = re.fullmatch(r"\s*samples\s*=\s*([0-9]+)\s*", lines[1])
    if not match:
        fail(2, f"expected 'samples = N', got '{lines[1]}'")
    samples = int(match.group(1))
    if samples == 0:
        fail(2, "no samples declared")
    position = 2
    rate_hz = None
    if position < len(lines) and lines[position].strip().startswith("rate_hz"):
        match = re.fullmatch(r"\s*rate_hz\s*=\s*(\S+)\s*", lines[position])
        rate_hz = _number(match.group(1)) if match else None
        if rate_hz is None or rate_hz <= 0:
            fail(position + 1, f"expected 'rate_hz = F' with F above zero, got '{lines[position]}'")
        position += 1

    # read the rows
    codes, inputs, columns = [], [], None
    while position < len(lines) and lines[position].strip() != RECORD_END:
        number = position + 1
        fields = lines[position].split()
        if columns is None:
            columns = len(fields)
        if len(fields) not in (1, 2) or len(fields) != columns:
            fail(number, f"expected {columns if columns in (1, 2) else '1 or 2'} columns, got '{lines[position]}'")
        if not _INTEGER.fullmatch(fields[-1]) or int(fields[-1]) > LEVELS - 1:
            fail(number, f"'{fields[-1]}' is not a code from 0 to {LEVELS - 1}")
        if len(fields) == 2:
            value = _number(fields[0])
            if value is None:
                fail(number, f"'{fields[0]}' is not an input in LSB")
            inputs.append(value)
        codes.append(int(fields[-1]))
        if len(codes) > samples:
            fail(number, f"more rows than the {samples} declared")
        position += 1

    # check the end line and count
    if position >= len(lines):
        fail(len(lines), f"truncated, no '{RECORD_END}' line after {len(codes)} of {samples} rows")
    if len(codes) != samples:
        fail(position + 1, f"{len(codes)} rows but {samples} declared")
    for number in range(position + 2, len(lines) + 1):
        if lines[number - 1].strip():
            fail(number, f"text after '{RECORD_END}'")
    return CodeRecord(np.array(codes, dtype=np.int64),
                      np.array(inputs) if columns == 2 else None, rate_hz)


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# ngspice waveforms

def read_wrdata(path, columns):
    """Read an ngspice wrdata file into an array of shape (rows, columns).

    ngspice writes one row a time point, with a time and value pair for each saved
    vector (one time column only under wr_singlescale), and ends every row with a
    newline. Blank lines (a swept run's blocks), NaN and infinite values are refused.
    """
    if not isinstance(columns, int) or columns < 1:
        raise ValueError(f"read_wrdata: columns must be a positive integer, got {columns!r}")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: can't read the waveform ({error})") from None
    if not text.strip():
        raise RecordError(f"{path}:1: empty waveform file")

    # ngspice ends every row with a newline, so a missing one means the write was cut short
    lines = text.split("\n")
    if lines[-1] != "":
        raise RecordError(f"{path}:{len(lines)}: truncated last line '{lines[-1].strip()}'")
    lines.pop()

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise RecordError(f"{path}:{number}: blank line, expected one block of rows")
        if len(fields) != columns:
            raise RecordError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        values = [_number(field) for field in fields]
        if None in values:
            bad = fields[values.index(None)]
            raise RecordError(f"{path}:{number}: '{bad}' is not a finite number")
        rows.append(values)
    return np.array(rows, dtype=float)
