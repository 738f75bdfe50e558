"""DAC capacitances from the netlist and the kit's cap_cmim constants."""

import re
from pathlib import Path

import numpy as np

GROUPS = ["t1", "t2", "t3", "t4", "b8", "b16", "b4", "b2", "b1", "b1d"]
SAMPLED = ["t1", "t2", "t3", "t4", "b8"]
IDEAL_LSB = {"t1": 432, "t2": 144, "t3": 48, "t4": 16, "b8": 8,
             "b16": 16, "b4": 4, "b2": 2, "b1": 1, "b1d": 1}
LEVELS = 648

# kit matching of cap_cmim: sigma(dC/C) = 1 % / sqrt(area in um^2)
MATCHING_PERCENT_UM = 1.0

INSTANCE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+cap_cmim\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)u\b", re.IGNORECASE)
CAREA = re.compile(r"^\.param\s+cap_carea\s*=\s*([0-9.eE+*-]+)\s*$", re.IGNORECASE)
CJSW = re.compile(r"cmim_core\s+C\s*\(.*CJSW\s*=\s*([0-9.eE+-]+)", re.IGNORECASE)


class NetlistError(ValueError):
    pass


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
        raise NetlistError("the header loads no cornerCAP.lib section")
    section = re.sub(r"_mismatch$", "", section)

    area = None
    inside = False
    for line in (Path(models) / "cornerCAP.lib").read_text().splitlines():
        stripped = line.strip()
        if re.match(rf"^\.lib\s+{re.escape(section)}\s*$", stripped, re.IGNORECASE):
            inside = True
        elif inside and stripped.lower().startswith(".endl"):
            break
        elif inside and CAREA.match(stripped):
            area = product(CAREA.match(stripped).group(1))
    if area is None:
        raise NetlistError(f"no cap_carea in section {section}")

    edge = None
    for line in (Path(models) / "capacitors_mod.lib").read_text().splitlines():
        if CJSW.search(line):
            edge = float(CJSW.search(line).group(1))
    if edge is None:
        raise NetlistError("no CJSW for cmim_core")
    return area, edge


def units(netlist, subckt="dacarray"):
    """Every cap_cmim of the array as (bottom node, w um, l um), in netlist order."""
    lines = netlist.splitlines()
    try:
        start = next(i for i, line in enumerate(lines)
                     if line.lower().startswith(f".subckt {subckt} "))
    except StopIteration:
        raise NetlistError(f"no subcircuit {subckt}") from None
    found = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            break
        if "cap_cmim" not in line:
            continue
        match = INSTANCE.match(line)
        sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(line))
        if not match or set(sizes) != {"w", "l"}:
            raise NetlistError(f"cannot read: {line}")
        found.append((match.group(2), sizes["w"], sizes["l"]))
    if not found:
        raise NetlistError("no cap_cmim in the array")
    return found


def unit_capacitance(w, l, area, edge):
    return area * w * l + edge * 2 * (w + l)


def unit_sigma(w, l):
    """Relative sigma of one unit from the kit's matching rule."""
    return MATCHING_PERCENT_UM / 100 / np.sqrt(w * l)


def node_capacitances(found, area, edge, rng=None):
    """Capacitance of each bottom node in F; with rng, every unit gets its own draw."""
    nodes = {}
    for node, w, l in found:
        value = unit_capacitance(w, l, area, edge)
        if rng is not None:
            value *= 1 + unit_sigma(w, l) * rng.standard_normal()
        nodes[node] = nodes.get(node, 0.0) + value
    return nodes


def group_weights(nodes):
    """Weight of each group in LSB, scaled so that the sampled groups span 648 LSB."""
    groups = {}
    for node, value in nodes.items():
        groups.setdefault(node.split("_")[0], []).append(value)
    missing = set(IDEAL_LSB) - set(groups)
    if missing:
        raise NetlistError(f"missing capacitors: {sorted(missing)}")
    sampled = sum(sum(groups[name]) for name in SAMPLED)
    return {name: LEVELS * sum(values) / sampled for name, values in groups.items()}
