"""Ideal search against the worked cases and floor(x + 324)."""

import random
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.search import centre_of_code, convert, ideal_code  # noqa: E402


class SearchTests(unittest.TestCase):
    def test_worked_cases(self):
        print("checking the worked cases")
        for x, code in [(-323.5, 0), (0.2, 324), (55.3, 379), (323.5, 647)]:
            self.assertEqual(convert(x)[0], code)

    def test_every_code_centre(self):
        print("checking every code centre")
        for code in range(648):
            self.assertEqual(convert(centre_of_code(code))[0], code)

    def test_over_range_absorbs_ternary_offsets(self):
        print("checking ternary offsets within the over-range")
        generator = random.Random(7)
        for _ in range(5000):
            x = generator.uniform(-324, 324)
            upper, lower = generator.uniform(-11.9, 11.9), generator.uniform(-11.9, 11.9)
            self.assertEqual(convert(x, upper, lower)[0], ideal_code(x))

    def test_offset_beyond_over_range_is_seen(self):
        print("checking that a 20 LSB offset breaks some codes")
        misses = sum(convert(x + 0.5, 20, 0)[0] != ideal_code(x + 0.5) for x in range(-324, 324))
        self.assertGreater(misses, 0)

    def test_pair_one_zero_counts_as_zero(self):
        print("checking the (1, 0) pair")
        _, trace = convert(0.3, upper_offset=-300, lower_offset=300)
        self.assertEqual(trace["ternary"][0], (1, 0, 0))


if __name__ == "__main__":
    unittest.main()
