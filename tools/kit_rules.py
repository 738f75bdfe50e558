#!/usr/bin/env python3
"""Latch-up and wide-metal spacing on drawn cells."""

import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TECH = Path("ihp-sg13g2/libs.tech/klayout/tech")
LAYER_FILE = TECH / "sg13g2.lyp"
RULE_FILE = TECH / "drc/rule_decks/sg13g2_tech_default.json"
GDS_HEADER = b"\x00\x06\x00\x02"


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float
    run: float
    space: float
    keys: tuple


# Bounds of the specification, with the kit's keys for width, run and space
LATCHUP_RULE = "LU.b"
LATCHUP_REACH = 20.0
LATCHUP_KEY = "LU_b"

SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.30, 1.0, 0.22, ("M1_e_w", "M1_e_cr", "M1_e")),
    SpacingRule("M1.f", "Metal1", 10.0, 10.0, 0.60, ("M1_f_w", "M1_f_cr", "M1_f")),
]
for number in range(2, 6):
    SPACING_RULES += [
        SpacingRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24, ("Mn_e_w", "Mn_e_cr", "Mn_e")),
        SpacingRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60, ("Mn_f_w", "Mn_f_cr", "Mn_f")),
    ]
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, ("TM2_bR_w", "TM2_bR_cr", "TM2_bR")))

RULE_NAMES = [LATCHUP_RULE] + [rule.name for rule in SPACING_RULES]

LATCHUP_LAYERS = ("Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block", "Cont.drawing")
NEEDED_LAYERS = LATCHUP_LAYERS + tuple(dict.fromkeys(f"{rule.layer}.drawing" for rule in SPACING_RULES))

# Look for spaces out to three times the bound, so that a passing cell still shows its margin
SEARCH_FACTOR = 3

# Grow ties by an inscribed 256-gon rather than a circle, so that a tie is never credited with area
# that it doesn't cover. Their reach is understated by at most 0.008 % (1.5 nm at 20 um).
DISK_POINTS = 256


class CheckError(Exception):
    pass


@dataclass
class Result:
    cell: str
    rule: str
    passed: bool
    worst: float | None
    bound: float
    detail: str
    uncovered: float = 0.0
    misses: int = 0


class Kit:
    def __init__(self, root):
        self.layer_path = root / LAYER_FILE
        self.rule_path = root / RULE_FILE
        layers = read_layers(self.layer_path)
        missing = [name for name in NEEDED_LAYERS if name not in layers]
        if missing:
            raise CheckError(f"{self.layer_path} has no {', '.join(missing)}")
        self.layers = {name: layers[name] for name in NEEDED_LAYERS}

        # Confirm that the kit's deck uses the same bounds
        values = read_rule_values(self.rule_path)
        expected = {LATCHUP_KEY: LATCHUP_REACH}
        for rule in SPACING_RULES:
            expected.update(zip(rule.keys, (rule.width, rule.run, rule.space)))
        for key, value in expected.items():
            if key not in values:
                raise CheckError(f"{self.rule_path} has no {key}")
            if not math.isclose(float(values[key]), value):
                raise CheckError(f"{self.rule_path} gives {key} = {values[key]}, the specification {value}")


def read_layers(path):
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise CheckError(f"can't read the kit's layer properties: {error}") from error
    layers = {}
    for properties in tree.iter("properties"):
        name = (properties.findtext("name") or "").strip()
        source = (properties.findtext("source") or "").split("@")[0].strip()
        if name and "/" in source:
            layer, datatype = source.split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def read_rule_values(path):
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise CheckError(f"can't read the kit's rule values {path}: {error}") from error


def load_kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    return Kit(Path(root))


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise CheckError(f"{path}: not a GDS stream (bad header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from error
    if not layout.top_cells():
        raise CheckError(f"{path}: no cell")
    return layout


def cell_regions(layout, cell, kit):
    regions = {}
    for name, (layer, datatype) in kit.layers.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    return regions


def disk(radius):
    points = [
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
        for k in range(DISK_POINTS)
    ]
    return db.Polygon(points)


def uncovered_at(nplus, ties, reach):
    return nplus - ties.minkowski_sum(disk(reach))


def measure_latchup(cell, regions, dbu):
    # Derive N+ active and the contacted ties
    bound = LATCHUP_REACH
    outside = (regions["NWell.drawing"] + regions["PWell.block"]).merged()
    activ = regions["Activ.drawing"]
    psd = regions["pSD.drawing"]
    nplus = (activ - psd - regions["nSD.block"] - outside).merged()
    ties = ((activ & psd) - outside).merged().interacting(regions["Cont.drawing"])

    if nplus.is_empty():
        return Result(cell, LATCHUP_RULE, True, None, bound, "no N+ active outside NWell")
    if ties.is_empty():
        area = nplus.area() * dbu * dbu
        return Result(cell, LATCHUP_RULE, False, math.inf, bound,
                      "no contacted substrate tie", uncovered=area)

    # Measure the uncovered area at the bound
    left = uncovered_at(nplus, ties, round(bound / dbu))
    area = left.area() * dbu * dbu

    # Bisect for the farthest N+ point
    box = nplus.bbox() + ties.bbox()
    low, high = 0, 2 * math.ceil(math.hypot(box.width(), box.height())) + 1
    if not uncovered_at(nplus, ties, high).is_empty():
        raise CheckError(f"{cell}: LU.b bisection has no upper end")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered_at(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * dbu

    passed = left.is_empty()
    detail = f"uncovered {area:.3f} um2, {ties.count()} ties"
    return Result(cell, LATCHUP_RULE, passed, worst, bound, detail, uncovered=area)


def measure_spacing(cell, metal, rule, dbu):
    width = round(rule.width / dbu)
    if width % 2:
        raise CheckError(f"{rule.name}: width {rule.width} um is an odd number of database units")
    half = width // 2
    run = round(rule.run / dbu)
    bound = round(rule.space / dbu)
    search = SEARCH_FACTOR * bound

    # Find the wide parts and their outer edges
    merged = metal.merged()
    wide = merged.sized(-half).sized(half) & merged
    if wide.is_empty():
        return Result(cell, rule.name, True, None, rule.space, f"no {rule.layer} line wider than {rule.width:g} um")
    wide_edges = wide.edges() & merged.edges()

    # Pair them with facing edges over a run above the limit
    pairs = wide_edges.separation_check(merged.edges(), search, False, db.Edges.Projection, None, run + 1, None)
    spaces = {}
    for pair in pairs.each():
        ends = sorted([(pair.first.p1.x, pair.first.p1.y, pair.first.p2.x, pair.first.p2.y),
                       (pair.second.p1.x, pair.second.p1.y, pair.second.p2.x, pair.second.p2.y)])
        spaces[tuple(ends)] = pair.distance()
    if not spaces:
        return Result(cell, rule.name, True, None, rule.space,
                      f"nothing within {search * dbu:g} um of a {rule.layer} line wider than {rule.width:g} um "
                      f"over a run above {rule.run:g} um")

    worst = min(spaces.values())
    misses = sum(1 for space in spaces.values() if space < bound)
    return Result(cell, rule.name, misses == 0, worst * dbu, rule.space,
                  f"{misses} of {len(spaces)} spaces under the bound", misses=misses)


def measure_layout(layout, kit, label):
    results = []
    for cell in sorted(layout.top_cells(), key=lambda top: top.name):
        regions = cell_regions(layout, cell, kit)
        if all(region.is_empty() for region in regions.values()):
            raise CheckError(f"{label}: cell {cell.name} has no shapes on any layer that is checked")
        results.append(measure_latchup(cell.name, regions, layout.dbu))
        for rule in SPACING_RULES:
            results.append(measure_spacing(cell.name, regions[f"{rule.layer}.drawing"], rule, layout.dbu))
    return results


def measure_file(path, kit):
    return measure_layout(read_gds(path), kit, str(path))


def worst_of(results, rule):
    """The worst result of one rule over cells, independent of their order."""
    chosen = [result for result in results if result.rule == rule]
    measured = [result for result in chosen if result.worst is not None]
    if not measured:
        return None
    if rule == LATCHUP_RULE:
        return min(measured, key=lambda result: (-result.worst, result.cell))
    return min(measured, key=lambda result: (result.worst, result.cell))


def format_line(cell, result, detail):
    verdict = "pass" if result.passed else "FAIL"
    if result.worst is None:
        figure = "none"
    elif math.isinf(result.worst):
        figure = "inf um"
    else:
        figure = f"{result.worst:.3f} um"
    return f"{cell:<12} {result.rule:<7} {verdict:<5} worst {figure:>10}  bound {result.bound:.3f} um  {detail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on GDS files.")
    parser.add_argument("gds", nargs="*", help="GDS files to measure")
    args = parser.parse_args(argv)

    if not args.gds:
        print("kit_rules: ERROR no GDS given")
        return 2
    try:
        kit = load_kit()
    except CheckError as error:
        print(f"kit_rules: ERROR {error}")
        return 2
    print(f"kit_rules: layers from {kit.layer_path}")
    print(f"kit_rules: bounds confirmed in {kit.rule_path}")

    # Measure every file
    results, broken = [], []
    for path in args.gds:
        print(f"kit_rules: reading {path}")
        try:
            found = measure_file(path, kit)
        except CheckError as error:
            print(f"kit_rules: ERROR {error}")
            broken.append(path)
            continue
        for result in found:
            print(format_line(result.cell, result, result.detail))
        results += found

    # Report the worst over cells
    cells = len({result.cell for result in results})
    if broken:
        print(f"kit_rules: worst over the {cells} cells read, {len(broken)} files not measured")
    else:
        print(f"kit_rules: worst over {cells} cells")
    for rule in RULE_NAMES:
        chosen = [result for result in results if result.rule == rule]
        failed = sum(1 for result in chosen if not result.passed)
        worst = worst_of(results, rule)
        if not chosen:
            print(f"{'all':<12} {rule:<7} {'FAIL':<5} worst {'none':>10}  no cell measured")
        elif worst is None:
            print(f"{'all':<12} {rule:<7} {'pass':<5} worst {'none':>10}  nothing to measure in {len(chosen)} cells")
        else:
            print(format_line("all", worst, f"in {worst.cell}, {failed} of {len(chosen)} cells fail"))

    failures = sum(1 for result in results if not result.passed)
    if broken:
        print(f"kit_rules: ERROR {len(broken)} files could not be measured")
        return 2
    if failures:
        print(f"kit_rules: FAIL {failures} rule results miss their bound")
        return 1
    print(f"kit_rules: pass, {len(results)} rule results")
    return 0


if __name__ == "__main__":
    sys.exit(main())
