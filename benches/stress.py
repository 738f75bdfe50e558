"""Device voltages of the sampling network over three conversions."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

LIMIT_V = 1.32
HOLD_S = 1e-9
BLOCKS = ("sampctl", "bootsw", "dachalf")
MOS_MODELS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
GROUND = {"0", "gnd"}
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))

# Judge three conversions of ten 500 ns cycles each, from the end of reset at 5.5 us.
FIRST_CONVERSION_S = 5.5e-6
CONVERSION_S = 5e-6
CONVERSIONS = 3


class StressError(Exception):
    pass


def spice_lines(text, title=False):
    """Logical lines of SPICE text, lower case, without comments."""
    lines = []
    for number, raw in enumerate(text.splitlines()):
        if title and number == 0:
            continue
        line = re.split(r"\s;|\s\$\s", " " + raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        keep_case = line.lower().startswith((".include", ".lib"))
        lines.append(line if keep_case else line.lower())
    return lines


def netlist_lines(path, title=True, seen=None):
    """Logical lines of a deck and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise StressError(f"can't read netlist {path}: {error}")

    expanded = []
    for line in spice_lines(text, title):
        if line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            name = name.replace("$ROOT", os.environ.get("ROOT", "."))
            target = Path(name) if Path(name).is_absolute() else path.parent / name
            if not target.exists():
                raise StressError(f"{path} includes {name}, which is missing")
            expanded.extend(netlist_lines(target, False, seen))
            continue
        expanded.append(line)
    return expanded


def parse_instance(line):
    """Nodes and subcircuit of an X line."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    words = [token for token in tokens[1:] if "=" not in token]
    if len(words) < 2:
        raise StressError(f"can't read instance line '{line}'")
    return tokens[0], words[:-1], words[-1]


def read_netlist(lines):
    """Subcircuits as {name: (ports, instances)} and the top level's instances."""
    subckts = {}
    top = []
    shared = set(GROUND)
    current = None
    for line in lines:
        if line.startswith(".global"):
            shared.update(line.split()[1:])
            continue
        if line.startswith(".subckt"):
            words = [word for word in re.sub(r"\s*=\s*", "=", line).split()[1:] if "=" not in word]
            current = (words[0], words[1:], [])
            continue
        if line.startswith(".ends"):
            if current is None:
                raise StressError("'.ends' without '.subckt'")
            subckts[current[0]] = (current[1], current[2])
            current = None
            continue
        if line.startswith("x"):
            (current[2] if current else top).append(parse_instance(line))
    if current is not None:
        raise StressError(f"subcircuit {current[0]} has no '.ends'")
    return subckts, top, shared


def devices_in_blocks(subckts, top, shared=GROUND, blocks=BLOCKS):
    """Each transistor under one of the blocks, with its drain, gate and source nets."""
    found = []
    other = {}

    def walk(instances, prefix, mapping, block):
        for name, nodes, model in instances:
            path = prefix + name
            nets = [mapping.get(node, node) for node in nodes]
            if MOS_MODELS.match(model):
                if block:
                    if len(nets) < 3:
                        raise StressError(f"{path} has fewer than three terminals")
                    found.append((path, block, nets[:3]))
                continue
            if model not in subckts:
                if block:
                    other[model] = other.get(model, 0) + 1
                continue
            ports, children = subckts[model]
            if len(ports) != len(nets):
                raise StressError(f"{path}: {len(nets)} nodes for {len(ports)} ports of {model}")

            # map ports and own nets
            inner = dict(zip(ports, nets))
            for _, child_nodes, _ in children:
                for node in child_nodes:
                    if node not in inner:
                        inner[node] = node if node in shared else f"{path}.{node}"
            walk(children, path + ".", inner, block or (model if model in blocks else None))

    walk(top, "", {}, None)
    return found, other


def read_wrdata(path):
    """Time and named columns of a wrdata file written with one scale and vector names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StressError(f"can't read {path}: {error}")
    rows = text.splitlines()
    if len(rows) < 3:
        raise StressError(f"{path}: fewer than two data rows")
    names = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in rows[0].split()]
    if not names or names[0] != "time":
        raise StressError(f"{path}: header does not start with time")
    width = len(names)

    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != width:
            raise StressError(f"{path}: line {number} has {len(fields)} columns, not {width}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise StressError(f"{path}: line {number} is not numeric")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: data holds nan or inf")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time runs backwards")
    return time, {name: data[:, column] for column, name in enumerate(names) if column}


def clip(time, wave, start, stop):
    """The piecewise-linear wave between start and stop, with end points interpolated."""
    inside = (time > start) & (time < stop)
    edge = np.interp([start, stop], time, wave)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edge[0]], wave[inside], [edge[1]])))


def spans_at_or_above(time, wave, level):
    """Start and end times of every span where the piecewise-linear wave is at least level."""
    above = wave >= level
    if not above.any():
        return np.empty(0), np.empty(0)
    edges = np.diff(above.astype(np.int8))
    first = np.flatnonzero(edges == 1) + 1
    last = np.flatnonzero(edges == -1)
    if above[0]:
        first = np.concatenate(([0], first))
    if above[-1]:
        last = np.concatenate((last, [len(wave) - 1]))

    starts = time[first].astype(float)
    rising = first > 0
    before = first[rising] - 1
    starts[rising] = time[before] + (level - wave[before]) / (
        wave[first[rising]] - wave[before]) * (time[first[rising]] - time[before])

    ends = time[last].astype(float)
    falling = last < len(wave) - 1
    after = last[falling] + 1
    ends[falling] = time[last[falling]] + (wave[last[falling]] - level) / (
        wave[last[falling]] - wave[after]) * (time[after] - time[last[falling]])
    return starts, ends


def magnitude_spans(time, wave, level):
    """Spans where |wave| is at least level."""
    up_start, up_end = spans_at_or_above(time, wave, level)
    down_start, down_end = spans_at_or_above(time, -wave, level)
    return np.concatenate((up_start, down_start)), np.concatenate((up_end, down_end))


def time_above(time, wave, level):
    starts, ends = magnitude_spans(time, wave, level)
    return float(np.sum(ends - starts))


def longest_hold(time, wave, level):
    starts, ends = magnitude_spans(time, wave, level)
    return float(np.max(ends - starts)) if len(starts) else 0.0


def sustained(time, wave, hold=HOLD_S, resolution=1e-5):
    """Highest level that |wave| stays at or above for longer than hold."""
    low, high = 0.0, float(np.max(np.abs(wave)))
    if longest_hold(time, wave, low) <= hold:
        return 0.0
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if longest_hold(time, wave, middle) > hold:
            low = middle
        else:
            high = middle
    return low


def measure(devices, time, columns, windows):
    """Peak, sustained level and longest time above the limit in one window, per device and pair."""
    start, stop = windows[0][0], windows[-1][1]
    if time[0] > start or time[-1] < stop:
        raise StressError(f"data runs from {time[0]:.4g} s to {time[-1]:.4g} s, "
                          f"not over {start:.4g} s to {stop:.4g} s")

    def voltage(net):
        if net in GROUND:
            return np.zeros_like(time)
        if net not in columns:
            raise StressError(f"net {net} is not in the data")
        return columns[net]

    results = []
    for path, block, nets in devices:
        terminals = [voltage(net) for net in nets]
        pairs = {}
        for pair, first, second in PAIRS:
            difference = terminals[first] - terminals[second]
            span_time, wave = clip(time, difference, start, stop)
            above = 0.0
            for window_start, window_stop in windows:
                part_time, part = clip(time, difference, window_start, window_stop)
                above = max(above, time_above(part_time, part, LIMIT_V))
            pairs[pair] = (float(np.max(np.abs(wave))), sustained(span_time, wave), above)
        results.append((path, block, pairs))
    return results


def conversion_windows(first=FIRST_CONVERSION_S, length=CONVERSION_S, count=CONVERSIONS):
    return [(first + index * length, first + (index + 1) * length) for index in range(count)]


def report(results):
    """Print one line a device and return the worst sustained and peak voltages."""
    worst_sustained = max(results, key=lambda item: max(value[1] for value in item[2].values()))
    worst_peak = max(results, key=lambda item: max(value[0] for value in item[2].values()))
    for path, block, pairs in results:
        fields = "  ".join(f"{pair} peak {peak:.3f} V held {held:.3f} V above {above * 1e9:.2f} ns"
                           for pair, (peak, held, above) in pairs.items())
        print(f"stress: {block} {path}  {fields}")

    over = [item for item in results if max(value[1] for value in item[2].values()) > LIMIT_V]
    print(f"stress: {len(results)} devices, {len(over)} hold more than {LIMIT_V} V for over 1 ns")
    sustained_v = max(value[1] for value in worst_sustained[2].values())
    peak_v = max(value[0] for value in worst_peak[2].values())
    print(f"stress: highest held voltage on {worst_sustained[0]}, highest peak on {worst_peak[0]}")
    return sustained_v, peak_v


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("--netlist", default=os.path.join(folder, "run.sp"))
    parser.add_argument("--data", default=os.path.join(folder, "stress.wrdata"))
    parser.add_argument("--blocks", default=",".join(BLOCKS))
    parser.add_argument("--first", type=float, default=FIRST_CONVERSION_S)
    parser.add_argument("--length", type=float, default=CONVERSION_S)
    parser.add_argument("--count", type=int, default=CONVERSIONS)
    options = parser.parse_args(argv)

    try:
        print(f"stress: reading {options.netlist}", flush=True)
        subckts, top, shared = read_netlist(netlist_lines(options.netlist))
        blocks = tuple(options.blocks.split(","))
        devices, other = devices_in_blocks(subckts, top, shared, blocks)
        if not devices:
            raise StressError(f"no transistors under {', '.join(blocks)}")
        for block in blocks:
            count = sum(1 for device in devices if device[1] == block)
            print(f"stress: {count} transistors in {block}", flush=True)
            if not count:
                raise StressError(f"no transistors in {block}")
        for model, count in sorted(other.items()):
            print(f"stress: {count} instances of {model} in the blocks are not transistors and not measured")

        print(f"stress: reading {options.data}", flush=True)
        time, columns = read_wrdata(options.data)
        windows = conversion_windows(options.first, options.length, options.count)
        sustained_v, peak_v = report(measure(devices, time, columns, windows))
    except StressError as error:
        print(f"stress: {error}", flush=True)
        return 1

    print(f"sustained_v = {sustained_v:.4f}")
    print(f"peak_v = {peak_v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
