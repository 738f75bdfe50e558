"""Sampling network stress measurement against waveforms with known answers."""

import io
import sys
import unittest
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stress"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import gen_sampling_stress  # noqa: E402
import stress  # noqa: E402

WINDOW = ["--blocks", "bootsw", "--first", "0", "--length", "30e-9", "--count", "1"]


def run(netlist, data, extra=WINDOW):
    for name in (netlist, data):
        if not (CASES / name).is_file():
            raise AssertionError(f"case file {name} is missing")
    output = io.StringIO()
    with redirect_stdout(output):
        status = stress.main(["--netlist", str(CASES / netlist), "--data", str(CASES / data)]
                             + extra)
    figures = {}
    for line in output.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, output.getvalue()


class KnownWaveforms(unittest.TestCase):

    def test_plateau_beside_narrow_spike_holds_plateau_level(self):
        status, figures, _ = run("one_device.sp", "plateau_spike.wrdata")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["sustained_v"], 1.40, places=3)
        self.assertAlmostEqual(figures["peak_v"], 1.80, places=3)

    def test_plateau_and_spike_time_above_limit(self):
        time, columns = stress.read_wrdata(CASES / "plateau_spike.wrdata")
        above = stress.time_above(time, columns["gate"], 1.32)
        self.assertAlmostEqual(above * 1e9, 1.5 + 0.2 * (1 - 1.32 / 1.4) + 0.8 + 0.1 * (1 - 1.32 / 1.8),
                               places=4)

    def test_device_line_gives_time_above_supply_limit(self):
        _, _, output = run("one_device.sp", "plateau_spike.wrdata")
        self.assertIn("gs peak 1.800 V held 1.400 V above 2.34 ns", output)
        self.assertIn("1 devices, 1 hold more than 1.32 V for over 1 ns", output)

    def test_triangle_interpolated_between_samples(self):
        status, figures, _ = run("one_device.sp", "ramp.wrdata")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["sustained_v"], 2.0 * (1 - 1 / 8), places=3)
        self.assertAlmostEqual(figures["peak_v"], 2.0, places=3)
        time, columns = stress.read_wrdata(CASES / "ramp.wrdata")
        self.assertAlmostEqual(stress.time_above(time, columns["gate"], 1.32) * 1e9,
                               8 * (1 - 1.32 / 2), places=4)

    def test_hold_of_exactly_one_ns_is_not_longer_than_one_ns(self):
        time = np.array([0.0, 1e-9, 2e-9])
        wave = np.array([1.5, 1.5, 1.5])
        self.assertEqual(stress.sustained(time[:2], wave[:2]), 0.0)
        self.assertAlmostEqual(stress.sustained(time, wave), 1.5, places=4)


class WorstDevice(unittest.TestCase):

    def test_worst_device_listed_second(self):
        status, figures, output = run("two_devices.sp", "two_devices.wrdata")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["sustained_v"], 1.40, places=3)
        self.assertIn("highest held voltage on xb.xmhigh", output)

    def test_worst_device_listed_first(self):
        status, figures, output = run("two_devices_swapped.sp", "two_devices.wrdata")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["sustained_v"], 1.40, places=3)
        self.assertIn("highest held voltage on xb.xmhigh", output)

    def test_one_line_for_each_device(self):
        _, _, output = run("two_devices.sp", "two_devices.wrdata")
        lines = [line for line in output.splitlines() if line.startswith("stress: bootsw ")]
        self.assertEqual(len(lines), 2)


class Hierarchy(unittest.TestCase):

    def test_nets_resolve_through_ports_and_paths(self):
        subckts, top, shared = stress.read_netlist(stress.netlist_lines(CASES / "hierarchy.sp"))
        devices, other = stress.devices_in_blocks(subckts, top, shared, ("dachalf",))
        self.assertEqual(devices, [("xcore.xhalf.xd.xmp", "dachalf",
                                    ["xcore.top", "ctl", "xcore.xhalf.xd.mid"])])
        self.assertEqual(other, {"cap_cmim": 1})


class GeneratedDeck(unittest.TestCase):

    def test_deck_writes_every_terminal_net_of_the_cells(self):
        devices, nets = gen_sampling_stress.terminal_nets()
        self.assertGreater(len(devices), 0)
        deck = (ROOT / "benches" / "sampling_stress.sp").read_text().lower()
        written = deck.split("wrdata stress.wrdata", 1)[1]
        missing = [net for net in nets if f"v({net})" not in written]
        self.assertEqual(missing, [])


class BadInput(unittest.TestCase):

    def test_missing_terminal_fails(self):
        status, figures, output = run("missing_terminal.sp", "plateau_spike.wrdata")
        self.assertEqual(status, 1)
        self.assertNotIn("sustained_v", figures)
        self.assertIn("net xb.src is not in the data", output)

    def test_truncated_data_fails(self):
        status, figures, output = run("one_device.sp", "truncated.wrdata")
        self.assertEqual(status, 1)
        self.assertNotIn("sustained_v", figures)
        self.assertIn("columns", output)

    def test_garbled_data_fails(self):
        status, figures, output = run("one_device.sp", "garbled.wrdata")
        self.assertEqual(status, 1)
        self.assertNotIn("sustained_v", figures)
        self.assertIn("not numeric", output)

    def test_data_short_of_window_fails(self):
        extra = ["--blocks", "bootsw", "--first", "0", "--length", "40e-9", "--count", "1"]
        status, figures, output = run("one_device.sp", "plateau_spike.wrdata", extra)
        self.assertEqual(status, 1)
        self.assertNotIn("sustained_v", figures)
        self.assertIn("not over", output)

    def test_block_without_transistors_fails(self):
        extra = ["--blocks", "bootsw,sampctl"] + WINDOW[2:]
        status, figures, output = run("one_device.sp", "plateau_spike.wrdata", extra)
        self.assertEqual(status, 1)
        self.assertNotIn("sustained_v", figures)
        self.assertIn("no transistors in sampctl", output)


if __name__ == "__main__":
    unittest.main()
