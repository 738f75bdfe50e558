#!/usr/bin/env python3
"""Monte Carlo yield of the converter model at one corner."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy.stats import beta

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import capacitors  # noqa: E402
from model.blocks import BlockError, Corner, bench_deck, dac_capacitors, parameters, run_deck  # noqa: E402
from model.converter import WHIRLADC, Converter, offset_test, worst_order  # noqa: E402
from model.metrics import coherent_bin, sndr_db  # noqa: E402

SAMPLES = 1000
TERNARY_SEEDS = range(1001, 1031)
BINARY_SEEDS = range(2001, 2011)
DIE_SEED = 10000
RECORD = 4096
SNDR_MIN_DB = 54.0
DROP_MAX_DB = 1.0


def offset_spread(corner, bench, seeds, workers=2):
    """Sample sigma of a comparator's offset from trim searches with fixed mismatch seeds."""
    def one(seed):
        deck = bench_deck(corner, bench, corner.mismatch_header(seed))
        return run_deck(corner.folder / "spread" / f"{bench}_{seed}", deck, ["offset_mv"])["offset_mv"]

    print(f"model_yield: {len(seeds)} trim searches of {bench}", flush=True)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        offsets = np.array(list(pool.map(one, seeds))) * 1e-3
    return offsets.mean(), offsets.std(ddof=1)


def die(nominal, found, area, edge, spread, rng):
    """One die: every capacitor unit and the three comparator offsets drawn afresh."""
    p = replace(nominal)
    p.capacitors = dac_capacitors(found, area, edge, WHIRLADC.elements(), rng)
    ternary_sigma, binary_sigma = spread
    p.upper = replace(p.upper, offset_v=p.upper.offset_v + ternary_sigma * rng.standard_normal())
    p.lower = replace(p.lower, offset_v=p.lower.offset_v + ternary_sigma * rng.standard_normal())
    p.binary = replace(p.binary, offset_v=p.binary.offset_v + binary_sigma * rng.standard_normal())
    return p


def sndr(p, v_in, signal_bin, seed):
    return sndr_db(Converter(WHIRLADC, p).convert(v_in, np.random.default_rng(seed)), signal_bin)


def main():
    try:
        corner = Corner()
        nominal = parameters(corner, WHIRLADC.elements(), mismatch=False)
        _, ternary_sigma = offset_spread(corner, "tcmp_offset", TERNARY_SEEDS)
        _, binary_sigma = offset_spread(corner, "bcmp_offset", BINARY_SEEDS)
        area, edge = capacitors.kit_constants(corner.header, corner.models)
        found = capacitors.units(corner.netlist_text)
    except (BlockError, OSError, ValueError) as error:
        print(f"model_yield: {error}", file=sys.stderr)
        return 1
    print(f"model_yield: corner {corner.name}, offset sigma {ternary_sigma * 1e3:.2f} mV ternary "
          f"({len(TERNARY_SEEDS)} seeds), {binary_sigma * 1e3:.2f} mV binary ({len(BINARY_SEEDS)} seeds)")

    # one sine record for every die, with noise seeded by the die
    signal_bin, _ = coherent_bin(RECORD, 200e3, 99e3)
    v_in = 10 ** (-1 / 20) * np.sin(2 * np.pi * signal_bin * np.arange(RECORD) / RECORD)

    rows = []
    for index in range(SAMPLES):
        rng = np.random.default_rng(DIE_SEED + index)
        p = die(nominal, found, area, edge, (ternary_sigma, binary_sigma), rng)
        base = sndr(p, v_in, signal_bin, DIE_SEED + index)
        shifted = {name: sndr(q, v_in, signal_bin, DIE_SEED + index)
                   for name, q in offset_test(p, 30e-3).items()}
        drop = base - shifted[worst_order(shifted)]
        rows.append((index, base, drop))
        if (index + 1) % 100 == 0:
            print(f"model_yield: {index + 1} dies", flush=True)

    # write every die, then the yield with its 95 % lower bound
    table = np.array(rows)
    np.savetxt(corner.folder / "dies.csv", table, fmt=["%d", "%.4f", "%.4f"], delimiter=",",
               header="die,sndr_db,offset_drop_db")
    passed = int(np.sum((table[:, 1] >= SNDR_MIN_DB) & (table[:, 2] <= DROP_MAX_DB)))
    lower = beta.ppf(0.05, passed, SAMPLES - passed + 1) if passed else 0.0
    print(f"yield_dies = {SAMPLES}")
    print(f"yield_passed = {passed}")
    print(f"yield_pct = {100 * passed / SAMPLES:.2f}")
    print(f"yield_lower95_pct = {100 * lower:.2f}")
    print(f"sndr_min_db = {table[:, 1].min():.3f}")
    print(f"sndr_median_db = {np.median(table[:, 1]):.3f}")
    print(f"offset_drop_max_db = {table[:, 2].max():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
