"""Restarts of the staircase past simulator stops."""

import os
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from model.blocks import BlockError  # noqa: E402
from stair import AFTER_NS, BEFORE_NS, RESTARTS, SPACING_NS, run_staircase, step_windows  # noqa: E402

NAMES = ["code_0", "power_uw"]


def deck(stops_s=(), extra=()):
    """A deck for the stand-in ngspice: its stops, its figures and a .tran line."""
    lines = ["stand-in staircase"]
    if stops_s:
        lines.append("* stops at " + " ".join(f"{t:g}" for t in stops_s))
    lines += [f"* figure {name}" for name in NAMES] + list(extra)
    lines += [".tran 10n 55800n 0 50n", ".end"]
    return "\n".join(lines) + "\n"


class RestartTests(unittest.TestCase):
    def setUp(self):
        self.path = os.environ["PATH"]
        os.environ["PATH"] = f"{ROOT / 'tests' / 'cases' / 'stair'}{os.pathsep}{self.path}"
        self.folder = tempfile.TemporaryDirectory()
        self.messages = []

    def tearDown(self):
        os.environ["PATH"] = self.path
        self.folder.cleanup()

    def run_stand_in(self, text):
        return run_staircase(Path(self.folder.name), text, NAMES, self.messages.append)

    def test_window_spans_the_stop(self):
        print("checking that a step window has a corner every 0.5 ns from 10 ns before a stop to 20 ns after it")
        source = step_windows([12.7631e-6])
        times = source.split("pwl(")[1].split(")")[0].split()[::2]
        corners = [float(value.rstrip("n")) for value in times][1:]
        self.assertAlmostEqual(corners[0], 12763.1 - BEFORE_NS, places=1)
        self.assertGreaterEqual(corners[-1], 12763.1 + AFTER_NS - SPACING_NS)
        self.assertEqual(len(corners), int((BEFORE_NS + AFTER_NS) / SPACING_NS) + 1)

    def test_run_without_stop(self):
        print("checking that a run that goes through is not restarted")
        printed, stops, iterations = self.run_stand_in(deck())
        self.assertEqual(stops, [])
        self.assertEqual(iterations, [5000])
        self.assertEqual(printed["code_0"], 1)

    def test_restart_at_each_stop(self):
        print("checking that two stops give two restarts, each with its window")
        printed, stops, iterations = self.run_stand_in(deck([12.7631e-6, 30.75e-6]))
        self.assertEqual(stops, [12.7631e-6, 30.75e-6])
        self.assertEqual(iterations, [1000, 1000, 5000])
        self.assertEqual(len(self.messages), 2)
        print(f"  {self.messages[-1]}")

    def test_too_many_stops_fail(self):
        print("checking that a run still stopping after the last restart fails")
        times = [10e-6, 16.1e-6, 22.3e-6, 28.7e-6][:RESTARTS + 1]
        with self.assertRaises(BlockError) as caught:
            self.run_stand_in(deck(times))
        print(f"  {caught.exception}")
        self.assertIn(f"stopped in all {RESTARTS + 1} runs", str(caught.exception))

    def test_window_in_every_later_conversion(self):
        print("checking that a stop's window comes again 5 us later, where the same event stops the run")
        printed, stops, iterations = self.run_stand_in(deck([6.0076e-6, 11.0076e-6, 51.0076e-6]))
        self.assertEqual(stops, [6.0076e-6])
        self.assertEqual(iterations, [1000, 5000])

    def test_stop_inside_window_fails(self):
        print("checking that a stop that the window does not cure fails")
        with self.assertRaises(BlockError) as caught:
            self.run_stand_in(deck([15.75e-6], ["* stubborn"]))
        print(f"  {caught.exception}")
        self.assertIn("inside a step window", str(caught.exception))

    def test_missing_figure_fails(self):
        print("checking that a run that goes through without a figure fails")
        with self.assertRaises(BlockError):
            run_staircase(Path(self.folder.name), deck(), NAMES + ["max_err_lsb"], self.messages.append)

    def test_missing_count_is_reported(self):
        print("checking that a run without an iteration count reports none")
        _, _, iterations = self.run_stand_in(deck(extra=["* no count"]))
        self.assertEqual(iterations, [None])


if __name__ == "__main__":
    unittest.main()
