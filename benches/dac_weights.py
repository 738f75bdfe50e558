#!/usr/bin/env python3
"""Group weights of a DAC half from the netlist's capacitors."""

import os
import re
import sys
from pathlib import Path

SAMPLED = ["t1", "t2", "t3", "t4", "b8"]
IDEAL_LSB = {"t1": 432, "t2": 144, "t3": 48, "t4": 16, "b8": 8,
             "b16": 16, "b4": 4, "b2": 2, "b1": 1, "b1d": 1}
LEVELS = 648

INSTANCE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b", re.IGNORECASE)
CAREA = re.compile(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", re.IGNORECASE)
CJSW = re.compile(r"cmim_core\s+C\s*\(.*CJSW\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


def fail(message):
    print(f"dac_weights: {message}", file=sys.stderr)
    sys.exit(1)


def product(expression):
    value = 1.0
    for factor in expression.split("*"):
        value *= float(factor)
    return value


def kit_constants(header, models):
    """Area and edge capacitance (F/um^2, F/um) of the corner that the header loads."""
    section = None
    for line in header.splitlines():
        match = re.match(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", line, re.IGNORECASE)
        if match:
            section = match.group(2)
    if section is None:
        fail("the header loads no cornerCAP.lib section")

    area = None
    inside = False
    for line in (models / "cornerCAP.lib").read_text().splitlines():
        stripped = line.strip()
        if re.match(rf"^\.lib\s+{re.escape(section)}\s*$", stripped, re.IGNORECASE):
            inside = True
        elif inside and stripped.lower().startswith(".endl"):
            break
        elif inside and CAREA.match(stripped):
            area = product(CAREA.match(stripped).group(1))
    if area is None:
        fail(f"no cap_carea in section {section}")

    edge = None
    for line in (models / "capacitors_mod.lib").read_text().splitlines():
        if CJSW.search(line):
            edge = float(CJSW.search(line).group(1))
    if edge is None:
        fail("no CJSW for cmim_core")
    return area, edge


def capacitors(netlist, subckt="dacarray"):
    """Capacitance of each bottom-plate node, in F, from the kit's formula."""
    lines = netlist.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt} "))
    except StopIteration:
        fail(f"no subcircuit {subckt}")
    nodes = {}
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if "cap_cmim" not in line:
            continue
        match = INSTANCE.match(line)
        sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(line))
        if not match or set(sizes) != {"w", "l"}:
            fail(f"cannot read: {line}")
        nodes.setdefault(match.group(2), []).append((sizes["w"], sizes["l"]))
    if not nodes:
        fail("no cap_cmim in the array")
    return nodes


def group_weights(nodes, area, edge):
    def total(node):
        return sum(area * w * l + edge * 2 * (w + l) for w, l in nodes[node])

    groups = {}
    for node in nodes:
        name = node.split("_")[0]
        groups.setdefault(name, []).append(total(node))
    missing = set(IDEAL_LSB) - set(groups)
    if missing:
        fail(f"missing capacitors: {sorted(missing)}")
    sampled = sum(sum(groups[name]) for name in SAMPLED)
    return {name: LEVELS * sum(values) / sampled for name, values in groups.items()}


def main():
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", "cells/dacarray.sp"))
    header = os.environ.get("SIGNOFF_HEADER")
    if header is None:
        fail("SIGNOFF_HEADER is not set")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

    print(f"reading {netlist}")
    area, edge = kit_constants(Path(header).read_text(), models)
    weights = group_weights(capacitors(netlist.read_text()), area, edge)

    worst = 0.0
    for name, ideal in IDEAL_LSB.items():
        error = weights[name] - ideal
        worst = max(worst, abs(error))
        print(f"weight_{name}_lsb = {weights[name]:.4f}")
    print(f"weight_error_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
