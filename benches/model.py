#!/usr/bin/env python3
"""Converter model at one corner: SNDR, offset tolerance, linearity and the radix-3 peer."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.blocks import BlockError, Corner, parameters  # noqa: E402
from model.converter import (PEER, WHIRLADC, Converter, offset_test, peer_parameters,  # noqa: E402
                             save_parameters, worst_order)
from model.metrics import coherent_bin, enob, linearity, sndr_db, write_code_record  # noqa: E402

RATE_HZ = 200e3
SAMPLES = 4096
NEAR_HZ = 99e3
LEVEL_DBFS = -1.0
FULL_SCALE_V = 1.0
TEST_OFFSET_V = 30e-3
NOISE_SEED = 7
RAMP_PER_LSB = 64


def sine(samples, signal_bin, level_dbfs):
    amplitude = FULL_SCALE_V * 10 ** (level_dbfs / 20)
    n = np.arange(samples)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / samples)


def converter_sndr(plan, p, v_in, signal_bin, record=None):
    codes = Converter(plan, p).convert(v_in, np.random.default_rng(NOISE_SEED))
    if record is not None:
        write_code_record(record, codes, rate_hz=RATE_HZ)
    return sndr_db(codes, signal_bin)


def static_linearity(p, record):
    """Codes of a slow ramp with every noise source off, written to the record."""
    quiet = replace(p, thermal_noise=False,
                    upper=replace(p.upper, noise_v=0.0), lower=replace(p.lower, noise_v=0.0),
                    binary=replace(p.binary, noise_v=0.0))
    inputs_lsb = np.arange(-340 * RAMP_PER_LSB, 340 * RAMP_PER_LSB) / RAMP_PER_LSB + 0.5 / RAMP_PER_LSB
    codes = Converter(WHIRLADC, quiet).convert(inputs_lsb * 2 * FULL_SCALE_V / WHIRLADC.levels,
                                               np.random.default_rng(NOISE_SEED))
    write_code_record(record, codes, inputs_lsb=inputs_lsb)
    return inputs_lsb, codes


def main():
    try:
        corner = Corner()
        print(f"model: corner {corner.name}, netlist {corner.netlist}", flush=True)
        p = parameters(corner, WHIRLADC.elements(), mismatch=True)
    except (BlockError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, text in p.sources.items():
        print(f"model: parameter {name} from {text}")
    save_parameters(p, corner.folder / "parameters.json")

    # whirladc at -1 dBFS near Nyquist
    signal_bin, frequency = coherent_bin(SAMPLES, RATE_HZ, NEAR_HZ)
    v_in = sine(SAMPLES, signal_bin, LEVEL_DBFS)
    print(f"model: {SAMPLES} conversions of a {frequency / 1e3:.3f} kHz sine at {LEVEL_DBFS} dBFS, "
          f"noise seed {NOISE_SEED}")
    sndr = converter_sndr(WHIRLADC, p, v_in, signal_bin, corner.folder / "sine.rec")

    # the offset test in both orders
    shifted = {name: converter_sndr(WHIRLADC, q, v_in, signal_bin)
               for name, q in offset_test(p, TEST_OFFSET_V).items()}
    worst = worst_order(shifted)
    for name, value in shifted.items():
        print(f"model: whirladc with the offset test, order {name}: {value:.2f} dB")

    # the peer under the same offsets
    peer = peer_parameters(p)
    peer_sndr = converter_sndr(PEER, peer, v_in, signal_bin)
    peer_shifted = {name: converter_sndr(PEER, q, v_in, signal_bin)
                    for name, q in offset_test(peer, TEST_OFFSET_V).items()}
    for name, value in peer_shifted.items():
        print(f"model: peer with the offset test, order {name}: {value:.2f} dB")

    # Report a ramp that misses codes at its ends as incomplete rather than stop, so that the
    # SNDR of a badly broken converter is still printed.
    inputs_lsb, codes = static_linearity(p, corner.folder / "ramp.rec")
    try:
        static = linearity(inputs_lsb, codes, WHIRLADC.levels)
    except ValueError as error:
        static = None
        print(f"model: linearity not measured, {error}")
    print(f"model: worst offset order {worst}; linearity from a ramp of {RAMP_PER_LSB} "
          "conversions per LSB without noise")

    print(f"sndr_db = {sndr:.3f}")
    print(f"offset_drop_db = {sndr - shifted[worst]:.3f}")
    print(f"enob = {enob(sndr):.3f}")
    print(f"ramp_codes = {len(np.unique(codes))}")
    if static is not None:
        print(f"dnl_lsb = {static['dnl_max']:.4f}")
        print(f"inl_lsb = {static['inl_max']:.4f}")
        print(f"offset_lsb = {static['offset_lsb']:.4f}")
        print(f"gain_error_lsb = {static['gain_error_lsb']:.4f}")
        print(f"missing_codes = {len(static['missing_codes'])}")
    print(f"peer_sndr_db = {peer_sndr:.3f}")
    peer_worst = peer_shifted[worst_order(peer_shifted)]
    print(f"peer_offset_sndr_db = {peer_worst:.3f}")
    print(f"peer_offset_drop_db = {peer_sndr - peer_worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
