#!/usr/bin/env python3
"""Top-plate trace of agree's staircase against the model."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from stair import input_source  # noqa: E402
from model import capacitors  # noqa: E402
from model.blocks import LSB_V, dac_capacitors  # noqa: E402
from model.converter import WHIRLADC, bottom_level, sampled_level, top_voltage  # noqa: E402
from model.metrics import read_wrdata  # noqa: E402
from model.search import ideal_code  # noqa: E402

# one LSB at the top plates
TOP_LSB_V = 2.0 / 672

# conversion k samples in cycle 0 from 5.5 us + 5 us k; cycle n's decision is at its clock rise
FIRST_SAMPLE_NS = 5500
CONVERSION_NS = 5000
CYCLE_NS = 500
BEFORE_RISE_NS = 2

CONTROLS = ([f"at{i}" for i in range(16)] + [f"ab{i}" for i in range(6)] + [f"bt{i}" for i in range(16)])
SIGNALS = (["xcore.top_an", "xcore.top_ap", "xcore.top_bn", "xcore.top_bp", "d1", "d2", "db", "vdd_dig"]
           + CONTROLS)

# binary elements of a half in plan order (b8 b16 b4 b2 b1 b1d) and their control bits
BINARY_BITS = (4, 5, 3, 2, 1, 0)
DAC_B_BINARY = (-1, 1, -1, -1, -1, -1)


def trace_deck(staircase, inputs_lsb, stop_ns):
    """agree's staircase deck cut to the given conversions, writing the top plates and controls."""
    levels = [x * LSB_V for x in inputs_lsb]
    for name, node, sign in (("Vinp", "vinp", 1), ("Vinn", "vinn", -1)):
        pattern = re.compile(rf"^{name} {node}_src 0 pwl\(.*\n(?:\+.*\n)*", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(staircase)) != 1:
            raise SystemExit(f"trace_tops: no single {name} pwl source in the staircase deck")
        source = input_source(name, node, [0.5 + sign * v / 2 for v in levels])
        staircase = pattern.sub(lambda _: source, staircase)
    head, rest = staircase.split(".tran ", 1)
    if ".control" not in rest:
        raise SystemExit("trace_tops: no .control section in the staircase deck")
    saves = " ".join(f"v({signal})" for signal in SIGNALS)
    control = ("\n.control\nrun\nset wr_singlescale\n"
               f"wrdata trace.txt {saves}\n.endc\n.end\n")
    return f"{head}.tran 10n {stop_ns}n 0 50n\n.save {saves}\n{control}"


def half_tops(caps, states, v_in, p_distortion, vref):
    """Model top voltages of both halves for one input and the driven states."""
    elements = WHIRLADC.elements()
    sampled = np.array([s for _, _, s, _ in elements])
    held = np.array([h for _, _, _, h in elements], dtype=float)
    tops = {}
    for half, positive in (("p", True), ("n", False)):
        level = sampled_level(0.5 + v_in / 2 if positive else 0.5 - v_in / 2, 0.5, p_distortion)
        start = np.where(sampled, level, bottom_level(held, vref, positive))
        now = bottom_level(states, vref, positive)
        tops[half] = top_voltage(caps[half], now, start, 0.0, vref / 2, 0.0)
    return tops


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="agree's corner folder, with header.spice and staircase/")
    parser.add_argument("spice", type=Path, help="the run's spice folder, with the start-up file")
    parser.add_argument("out", type=Path)
    parser.add_argument("inputs", type=float, nargs="+", help="inputs in LSB, one a conversion")
    parser.add_argument("--k2", type=float, default=0.0)
    parser.add_argument("--k3", type=float, default=0.0)
    parser.add_argument("--reuse", action="store_true", help="read an earlier run's trace.txt")
    args = parser.parse_args()

    # run the cut staircase
    args.out.mkdir(parents=True, exist_ok=True)
    stop_ns = FIRST_SAMPLE_NS + CONVERSION_NS * len(args.inputs) + 300
    if not args.reuse:
        deck = trace_deck((args.run / "staircase" / "run.sp").read_text(), args.inputs, stop_ns)
        (args.out / "run.sp").write_text(deck)
        print(f"trace_tops: running {len(args.inputs)} conversions to {stop_ns} ns in {args.out}", flush=True)
        with open(args.out / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=args.out, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, SPICE_USERINIT_DIR=str(args.spice.resolve())))
        if result.returncode != 0:
            raise SystemExit(f"trace_tops: ngspice exit {result.returncode}, see {args.out / 'run.log'}")
    data = read_wrdata(args.out / "trace.txt", 1 + len(SIGNALS))
    time = data[:, 0]
    column = {name: data[:, 1 + i] for i, name in enumerate(SIGNALS)}

    # read the capacitors as the model does
    header = (args.run / "header.spice").read_text()
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    area, edge = capacitors.kit_constants(header, models)
    caps = dac_capacitors(capacitors.units((args.run / "cells.spice").read_text()), area, edge,
                          WHIRLADC.elements(), None)
    vref = float(re.search(r"^\.param vref=(\S+)", header, re.MULTILINE).group(1))

    # compare every decision of every conversion
    print("conversion input cycle  dac  transistors_mv  model_mv  difference_lsb  decision")
    for k, x in enumerate(args.inputs):
        logic = 0.5 * column["vdd_dig"][-1]
        for cycle in range(1, 10):
            rise = FIRST_SAMPLE_NS + CONVERSION_NS * k + CYCLE_NS * cycle + CYCLE_NS / 2
            at = (rise - BEFORE_RISE_NS) * 1e-9
            after = (rise + CYCLE_NS / 2 - BEFORE_RISE_NS) * 1e-9
            value = {name: float(np.interp(at, time, column[name])) for name in SIGNALS}
            bits = {name: value[name] > logic for name in CONTROLS}
            states_a = [1.0 if bits[f"at{i}"] else -1.0 for i in range(16)]
            states_a += [1.0 if bits[f"ab{i}"] else -1.0 for i in BINARY_BITS]
            states_b = [1.0 if bits[f"bt{i}"] else -1.0 for i in range(16)] + list(DAC_B_BINARY)
            dacs = [("a", np.array(states_a), "d1" if cycle <= 4 else "db")]
            if cycle <= 4:
                dacs.append(("b", np.array(states_b), "d2"))
            for dac, states, output in dacs:
                tops = half_tops(caps[dac], states, x * LSB_V, (args.k2, args.k3), vref)
                model = tops["n"] - tops["p"]
                transistors = value[f"xcore.top_{dac}n"] - value[f"xcore.top_{dac}p"]
                decided = int(np.interp(after, time, column[output]) > logic)
                print(f"{k:10d} {x:+7.1f} {cycle:5d}  {dac.upper():>3}  {transistors * 1e3:14.3f}  "
                      f"{model * 1e3:8.3f}  {(transistors - model) / TOP_LSB_V:+14.3f}  {decided:8d}")
        print(f"trace_tops: conversion {k} input {x:+.1f} LSB, ideal code {ideal_code(x)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
