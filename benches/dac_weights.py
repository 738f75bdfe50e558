#!/usr/bin/env python3
"""Group weights of a DAC half from the netlist's capacitors."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.capacitors import IDEAL_LSB, NetlistError, group_weights, kit_constants, node_capacitances, units  # noqa: E402


def fail(message):
    print(f"dac_weights: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", "cells/dacarray.sp"))
    header = os.environ.get("SIGNOFF_HEADER")
    if header is None:
        fail("SIGNOFF_HEADER is not set")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

    print(f"reading {netlist}")
    try:
        area, edge = kit_constants(Path(header).read_text(), models)
        weights = group_weights(node_capacitances(units(netlist.read_text()), area, edge))
    except NetlistError as error:
        fail(str(error))

    worst = 0.0
    for name, ideal in IDEAL_LSB.items():
        error = weights[name] - ideal
        worst = max(worst, abs(error))
        print(f"weight_{name}_lsb = {weights[name]:.4f}")
    print(f"weight_error_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
