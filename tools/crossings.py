#!/usr/bin/env python3
"""Crossings of the supply, temperature and process ranges"""

import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "whirladc.toml"
LIMITS = ROOT / "signoff" / "whirladc.limits.toml"
OUT = ROOT / "build" / "crossings"
TABLE = ROOT / "doc" / "crossings.md"

# shortest bench of each block
BENCHES = {
    "tcmp_energy": "tcmp",
    "bcmp_delay": "bpre, blatch, cmpgate",
    "bpre_memory": "bpre",
    "bootsw_ron": "bootsw",
    "sampctl_edges": "sampctl",
    "sampctl_leak": "sampctl",
    "vxgen_settle": "vxgen",
    "dacdrv_settle": "dacdrv, dachold, ctlinv",
    "dac_weights": "dacarray",
}

# name, process, vdd, temp, res and cap
CROSSINGS = [
    ("ss_1v08_85c", "ss", 1.08, 85, "wcs"),
    ("ff_1v32_m40c", "ff", 1.32, -40, "bcs"),
    ("ff_1v08_85c", "ff", 1.08, 85, "bcs"),
    ("ss_1v32_m40c", "ss", 1.32, -40, "wcs"),
    ("sf_1v08_27c", "sf", 1.08, 27, "typ"),
    ("sf_1v32_27c", "sf", 1.32, 27, "typ"),
    ("fs_1v08_27c", "fs", 1.08, 27, "typ"),
    ("fs_1v32_27c", "fs", 1.32, 27, "typ"),
    ("ss_bcs_1v08_m40c", "ss", 1.08, -40, "bcs"),
    ("ff_wcs_1v32_85c", "ff", 1.32, 85, "wcs"),
]

ROW_LINE = re.compile(r"^row (\w+), (.+?): (\S+) (.*?)\((.+)\) at (\S+)")


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    return repr(value)


def table(name, entries):
    lines = []
    for entry in entries:
        lines.append(f"[[{name}]]")
        lines += [f"{key} = {toml_value(value)}" for key, value in entry.items()]
        lines.append("")
    return lines


def write_config():
    project = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads(LIMITS.read_text())

    # keep the benches and rows of the crossing set
    benches = [bench for bench in project["bench"] if bench["name"] in BENCHES]
    missing = set(BENCHES) - {bench["name"] for bench in benches}
    if missing:
        sys.exit(f"crossings: no bench {', '.join(sorted(missing))} in {CONFIG.name}")
    rows = []
    for row in limits.get("spec", []) + project.get("spec", []):
        if row["figure"].split(".")[0] in BENCHES and not row.get("stretch"):
            kept = {key: value for key, value in row.items()
                    if key not in ("corners", "reason", "samples", "statistic")}
            rows.append(kept)

    # each crossing as a corner
    corners = []
    for name, process, vdd, temp, passives in CROSSINGS:
        corner = {"name": name, "process": process, "vdd": vdd, "temp": temp}
        if passives != "typ":
            corner.update(res=passives, cap=passives, hbt=passives)
        corner["params"] = {"vref": 1.0, "vdd_dig": vdd}
        corners.append(corner)

    lines = [f'kind = "models"', f'kit = {toml_value(limits["kit"])}', "",
             "[models]", 'no_liberty = "crossings run block benches only"', "",
             "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in project["library"].items()]
    lines.append("")
    lines += table("cell", project.get("cell", []))
    if "spice" in project:
        lines.append("[spice]")
        lines += [f"{key} = {toml_value(value)}" for key, value in project["spice"].items()]
        lines.append("")
    lines += table("corner", corners)
    lines += table("bench", benches)
    lines += table("spec", rows)
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "crossings.toml"
    path.write_text("\n".join(lines))
    return path, rows


def run_crossing(config, name, jobs):
    out = OUT / name
    command = ["signoff", "sim", str(config.relative_to(ROOT)), *BENCHES,
               "--corner", name, "--out", str(out.relative_to(ROOT)), "-j", str(jobs)]
    print(f"crossings: {name}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{name}.log").write_text(result.stdout + result.stderr)

    # A missed or unmeasured row exits 1 and is read from the row lines; anything else stops.
    if result.returncode not in (0, 1) or "row " not in result.stdout:
        print(result.stdout + result.stderr)
        sys.exit(f"crossings: signoff sim stopped at {name} (exit {result.returncode})")
    return result.stdout


def parse_rows(text, name):
    found = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line)
        if match:
            row, status, value, unit, limit, _ = match.groups()
            found[row] = (status, value, unit.strip(), limit)
        elif ", not measured:" in line:
            row = line[4:].split(",")[0]
            found[row] = ("not measured", "-", "", line.split(": ", 1)[1])
        else:
            sys.exit(f"crossings: unread row line at {name}: {line}")
    return found


def main():
    # Take the jobs for signoff sim, or --table to rewrite the table from the last run's logs
    table_only = "--table" in sys.argv[1:]
    numbers = [arg for arg in sys.argv[1:] if arg.isdigit()]
    jobs = int(numbers[0]) if numbers else 4
    config, rows = write_config()

    results = []
    for name, *_ in CROSSINGS:
        if table_only:
            log = OUT / f"{name}.log"
            if not log.exists():
                sys.exit(f"crossings: no log of {name}; run without --table first")
            text = log.read_text()
        else:
            text = run_crossing(config, name, jobs)
        found = parse_rows(text, name)
        for row in rows:
            bench = row["figure"].split(".")[0]
            if row["name"] not in found:
                sys.exit(f"crossings: row {row['name']} not printed at {name}")
            results.append((BENCHES[bench], name, row["name"], *found[row["name"]]))

    # write the tables
    lines = ["# Crossings", "",
             "Each block's shortest bench was run once at the crossings of the supply, temperature and",
             "process ranges, and at MOS corners against the opposite passives, without mismatch. The",
             "tables are written by tools/crossings.py (`make crossings`) from the rows that signoff",
             "printed. CI does not run them. The benches are " + ", ".join(BENCHES) + ".", "",
             "| crossing | MOS | vdd | temperature | res, cap | command |",
             "|---|---|---|---|---|---|"]
    for name, process, vdd, temp, passives in CROSSINGS:
        full = (f"signoff sim {config.relative_to(ROOT)} {' '.join(BENCHES)} --corner {name} "
                f"--out build/crossings/{name}")
        lines.append(f"| {name} | {process} | {vdd} V | {temp} C | {passives} | `{full}` |")
    lines += ["", "| block | crossing | row | figure | limit | status |", "|---|---|---|---|---|---|"]
    for block, name, row, status, value, unit, limit in results:
        lines.append(f"| {block} | {name} | {row} | {value} {unit} | {limit} | {status} |")
    TABLE.write_text("\n".join(lines) + "\n")

    missed = [result for result in results if not result[3].startswith("met")]
    print(f"crossings: {len(results)} rows, {len(missed)} not met; table in {TABLE.relative_to(ROOT)}")
    for block, name, row, status, value, unit, limit in missed:
        print(f"crossings: {row} at {name}: {status}, {value} {unit} ({limit})")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
