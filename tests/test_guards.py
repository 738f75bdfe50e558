"""Guards and trim-search limits of the block decks that feed the model."""

import re
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "guards"
sys.path.insert(0, str(ROOT))

from model.blocks import BlockError, checked_offset, run_deck  # noqa: E402

GUARDED_DECKS = {
    "tcmp_offset": 2,
    "bcmp_offset": 2,
    "bcmp_history": 3,
    "tcmp_noise": 3,
    "bcmp_noise": 2,
    "bcmp_delay": 1,
    "bpre_memory": 1,
    "samp_offset": 5,
}


def stub_deck(bench, stub, offset_v):
    """The bench deck around an ideal comparator with a set offset, without the kit."""
    title, body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    return (f"{title}\n.param vdd=1.2 vdd_dig=1.2 stub_offset={offset_v}\n"
            f".include {CASES / stub}\n{body}")


class SearchDeckTests(unittest.TestCase):
    def setUp(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")

    def search(self, bench, stub, offset_v):
        with tempfile.TemporaryDirectory() as folder:
            return run_deck(Path(folder), stub_deck(bench, stub, offset_v), ["offset_mv"])["offset_mv"]

    def assert_stops(self, bench, stub, offset_v, reason):
        """The run fails with exit 1, and its log gives the reason."""
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(BlockError) as caught:
                run_deck(Path(folder), stub_deck(bench, stub, offset_v), ["offset_mv"])
            log = (Path(folder) / "run.log").read_text()
        print(f"  {offset_v * 1e3:+.2f} mV: {caught.exception}")
        self.assertIn("ngspice exit 1", str(caught.exception))
        self.assertIn(reason, log)

    def test_tcmp_search_finds_offset(self):
        print("checking that tcmp_offset finds a 5 mV and a -31 mV offset")
        self.assertAlmostEqual(self.search("tcmp_offset", "ideal_tcmp.sp", 5e-3), 5.0, delta=0.08)
        self.assertAlmostEqual(self.search("tcmp_offset", "ideal_tcmp.sp", -31e-3), -31.0, delta=0.08)

    def test_tcmp_guards_stop_the_run(self):
        print("checking that tcmp_offset stops beyond its range and at its range limit")
        for offset, reason in [(100e-3, "threshold outside"), (-100e-3, "threshold outside"),
                               (79.99e-3, "the end of its range")]:
            with self.subTest(offset=offset):
                self.assert_stops("tcmp_offset", "ideal_tcmp.sp", offset, reason)

    def test_bcmp_search_finds_offset(self):
        print("checking that bcmp_offset finds a 2 mV and a -7 mV offset")
        self.assertAlmostEqual(self.search("bcmp_offset", "ideal_bcmp.sp", 2e-3), 2.0, delta=0.04)
        self.assertAlmostEqual(self.search("bcmp_offset", "ideal_bcmp.sp", -7e-3), -7.0, delta=0.04)

    def test_bcmp_guards_stop_the_run(self):
        print("checking that bcmp_offset stops beyond its range and at its range limit")
        for offset, reason in [(30e-3, "threshold outside"), (-19.99e-3, "the end of its range")]:
            with self.subTest(offset=offset):
                self.assert_stops("bcmp_offset", "ideal_bcmp.sp", offset, reason)


class GuardTextTests(unittest.TestCase):
    def test_every_guard_quits(self):
        print("checking that every guard of the model's decks quits with a non-zero exit")
        for bench, count in GUARDED_DECKS.items():
            text = (ROOT / "benches" / f"{bench}.sp").read_text()
            with self.subTest(bench):
                self.assertNotIn("print missing_", text)
                self.assertEqual(len(re.findall(r"^\s*quit 1\s*$", text, re.MULTILINE)), count)


class CheckedOffsetTests(unittest.TestCase):
    def test_inside_range(self):
        print("checking offsets inside the search ranges")
        self.assertEqual(checked_offset("tcmp_offset", 4.52), 4.52)
        self.assertEqual(checked_offset("tcmp_offset", -79.8), -79.8)
        self.assertEqual(checked_offset("bcmp_offset", -0.33), -0.33)
        self.assertEqual(checked_offset("bcmp_history", -4.5), -4.5)

    def test_range_limit(self):
        print("checking offsets at the ends of the search ranges")
        for bench, value in [("tcmp_offset", -79.96), ("tcmp_offset", 79.96), ("bcmp_offset", 19.98),
                             ("bcmp_offset", -19.98), ("bcmp_offset", 25.0), ("tcmp_offset", float("nan")),
                             ("bcmp_history", 15.99), ("bcmp_history", -16.5)]:
            with self.subTest(bench=bench, value=value), self.assertRaises(BlockError) as caught:
                checked_offset(bench, value)
            print(f"  {caught.exception}")

    def test_unknown_bench(self):
        with self.assertRaises(BlockError):
            checked_offset("unknown_offset", 1.0)


if __name__ == "__main__":
    unittest.main()
