"""DAC weight measurement against netlists with known answers."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dac_weights.py"
sys.path.insert(0, str(ROOT / "tools"))

import gen_dacarray  # noqa: E402

MODELS = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/ngspice/models"


def run(netlist_text, cap_section="cap_typ"):
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "cells.spice"
        header = Path(folder) / "header.spice"
        netlist.write_text(netlist_text)
        header.write_text(f".lib {MODELS}/cornerCAP.lib {cap_section}\n")
        environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header))
        environment.setdefault("PDK_ROOT", "/opt/pdk")
        result = subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                                capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def array_with(units_t1=27, units_b16=4):
    text = gen_dacarray.netlist()
    lines = text.splitlines()
    kept = []
    for line in lines:
        name = line.split(" ")[0]
        if name.startswith("XCt1_0_") and int(name.rsplit("_", 1)[1]) >= units_t1:
            continue
        if name.startswith("XCb16_") and int(name.rsplit("_", 1)[1]) >= units_b16:
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


class WeightTests(unittest.TestCase):
    def test_unit_array_is_exact(self):
        print("checking the generated array at typical")
        code, figures = run(array_with())
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["weight_t1_lsb"], 432, places=3)
        self.assertLess(figures["weight_error_lsb"], 0.01)

    def test_missing_unit_is_seen(self):
        print("checking one T1 unit dropped from the sampled array")
        code, figures = run(array_with(units_t1=26))
        self.assertEqual(code, 0)
        # 107 of 108 T1 units and 161 of 162 sampled units remain
        self.assertAlmostEqual(figures["weight_t1_lsb"], 648 * 107 / 161, places=2)
        self.assertGreater(figures["weight_error_lsb"], 1.0)

    def test_held_capacitor_halved(self):
        print("checking B16 at half its size, which only a held weight shows")
        code, figures = run(array_with(units_b16=2))
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["weight_b16_lsb"], 8, places=3)
        self.assertAlmostEqual(figures["weight_error_lsb"], 8, places=3)

    def test_corner_moves_small_capacitors_the_right_way(self):
        print("checking that a larger area term lightens B1 against the units")
        _, typical = run(array_with(), "cap_typ")
        _, slow = run(array_with(), "cap_wcs")
        _, fast = run(array_with(), "cap_bcs")
        self.assertLess(slow["weight_b1_lsb"], typical["weight_b1_lsb"])
        self.assertGreater(fast["weight_b1_lsb"], typical["weight_b1_lsb"])

    def test_garbled_line_fails(self):
        print("checking that an unreadable capacitor fails")
        text = array_with().replace("XCb2 top b2 cap_cmim w=1.65u l=1.645u", "XCb2 top b2 cap_cmim w=1.65u")
        code, _ = run(text)
        self.assertNotEqual(code, 0)

    def test_missing_group_fails(self):
        print("checking that a missing capacitor fails")
        text = "\n".join(line for line in array_with().splitlines() if not line.startswith("XCb1d"))
        code, _ = run(text)
        self.assertNotEqual(code, 0)

    def test_missing_corner_fails(self):
        print("checking that an unknown corner section fails")
        code, _ = run(array_with(), "cap_nokit")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
