#!/usr/bin/env python3
"""Datasheet plots from a sign-off run and the model."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.converter import (PEER, WHIRLADC, Converter, load_parameters, offset_test,  # noqa: E402
                             peer_parameters, worst_order)
from model.metrics import coherent_bin, linearity, read_code_record, sndr_db, spectrum  # noqa: E402

SAMPLES = 4096
RATE_HZ = 200e3
NOISE_SEED = 7
FIGURE_SIZE = (6.0, 3.4)


def model_runs(run):
    """SNDR of each corner's model run, from the bench's log."""
    found = {}
    for log in sorted((run / "spec" / "model").glob("*/command.log")):
        match = re.search(r"^sndr_db = ([-0-9.]+)$", log.read_text(), re.MULTILINE)
        if match:
            found[log.parent.name] = float(match.group(1))
    if not found:
        raise SystemExit(f"plots: no model run under {run}/spec/model")
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_spectrum(folder, corner, out):
    record = read_code_record(folder / "sine.rec")
    codes = np.asarray(record.codes, dtype=float)
    signal_bin, frequency = coherent_bin(codes.size, RATE_HZ, 99e3)
    bins, power = spectrum(codes)
    full_scale = (WHIRLADC.levels / 2) ** 2 / 2
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(bins[1:] * RATE_HZ / codes.size / 1e3, 10 * np.log10(power[1:] / full_scale + 1e-30), lw=0.6)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-130, 5)
    axis.set_title(f"{codes.size}-point spectrum, {frequency / 1e3:.2f} kHz at -1 dBFS, {corner}: "
                   f"SNDR {sndr_db(codes, signal_bin):.1f} dB", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "spectrum.png")


def plot_linearity(folder, corner, out):
    record = read_code_record(folder / "ramp.rec")
    result = linearity(np.asarray(record.inputs_lsb), np.asarray(record.codes), WHIRLADC.levels)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    upper.plot(np.arange(1, 1 + len(result["dnl"])), result["dnl"], lw=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"static linearity of the model at {corner}, no noise", fontsize=9)
    lower.plot(np.arange(1, 1 + len(result["inl"])), result["inl"], lw=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.set_ylim(-1, 1)
        axis.grid(alpha=0.3)
    save(figure, out / "linearity.png")


def sine(level_dbfs, signal_bin):
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * signal_bin * np.arange(SAMPLES) / SAMPLES)


def replay_sndr(plan, p, level_dbfs, signal_bin):
    codes = Converter(plan, p).convert(sine(level_dbfs, signal_bin), np.random.default_rng(NOISE_SEED))
    return sndr_db(codes, signal_bin)


def plot_level(p, corner, out):
    signal_bin, _ = coherent_bin(SAMPLES, RATE_HZ, 99e3)
    levels = np.arange(-60, 1, 3.0)
    values = [replay_sndr(WHIRLADC, p, level, signal_bin) for level in levels]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(levels, values, "o-", ms=3)
    axis.axhline(54, color="gray", ls="--", lw=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR against input level near Nyquist, model at {corner}", fontsize=9)
    axis.grid(alpha=0.3)
    save(figure, out / "sndr_level.png")


def plot_peer(p, corner, out):
    signal_bin, _ = coherent_bin(SAMPLES, RATE_HZ, 99e3)
    peer = peer_parameters(p)
    offsets_mv = np.arange(0, 51, 5)
    curves = {}
    for plan, parameters in ((WHIRLADC, p), (PEER, peer)):
        values = []
        for offset in offsets_mv:
            orders = {name: replay_sndr(plan, q, -1.0, signal_bin)
                      for name, q in offset_test(parameters, offset * 1e-3).items()}
            values.append(orders[worst_order(orders)])
        curves[plan.name] = values
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for name, values in curves.items():
        axis.plot(offsets_mv, values, "o-", ms=3, label=name)
    axis.axvline(30, color="gray", ls="--", lw=0.8)
    axis.set_xlabel("ternary offsets, +X and -X from the binary comparator (mV)")
    axis.set_ylabel("SNDR, worst order (dB)")
    axis.set_title(f"offset test at -1 dBFS, model at {corner}", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, out / "offset_peer.png")


def plot_yield(dies, out):
    table = np.loadtxt(dies, delimiter=",", skiprows=1, ndmin=2)
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.hist(table[:, 1], bins=40)
    axis.axvline(54, color="gray", ls="--", lw=0.8)
    axis.set_xlabel("SNDR at -1 dBFS (dB)")
    axis.set_ylabel("dies")
    axis.set_title(f"model Monte Carlo, {len(table)} dies at {dies.parent.name}", fontsize=9)
    save(figure, out / "yield.png")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    runs = model_runs(run)
    corner = min(runs, key=runs.get)
    folder = run / "spec" / "model" / corner
    print(f"plots: model SNDR by corner {runs}; plotting {corner}")
    p = load_parameters(folder / "parameters.json")
    plot_spectrum(folder, corner, out)
    plot_linearity(folder, corner, out)
    plot_level(p, corner, out)
    plot_peer(p, corner, out)
    dies = sorted(Path("build/yield/spec/model_yield").glob("*/dies.csv"))
    if dies:
        plot_yield(dies[0], out)
    else:
        print("plots: no yield run in build/yield, so no yield plot")


if __name__ == "__main__":
    main()
