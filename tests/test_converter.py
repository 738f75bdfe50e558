"""Converter replay against the ideal search, the offset test and the peer."""

import math
import sys
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.converter import (PEER, WHIRLADC, Comparator, Converter, Parameters,  # noqa: E402
                             offset_test, peer_parameters, sampled_level, worst_order)
from model.metrics import coherent_bin, sndr_db  # noqa: E402
from model.search import centre_of_code, ideal_code  # noqa: E402

UNIT_F = 17.34e-15 / 8
LSB_V = 2.0 / 648


def ideal_parameters(plan=WHIRLADC):
    weights = np.array([n for _, n, _, _ in plan.elements()], dtype=float)
    halves = {half: weights * UNIT_F for half in ("p", "n")}
    return Parameters(capacitors={"a": dict(halves), "b": dict(halves)}, thermal_noise=False)


def sine_sndr(plan, p):
    signal_bin, _ = coherent_bin(4096, 200e3, 99e3)
    v = 10 ** (-1 / 20) * np.sin(2 * np.pi * signal_bin * np.arange(4096) / 4096)
    return sndr_db(Converter(plan, p).convert(v, np.random.default_rng(5)), signal_bin)


class ConverterTests(unittest.TestCase):
    def test_every_code_centre(self):
        print("checking the replay at every code centre and the worked cases")
        x = np.array([centre_of_code(code) for code in range(648)] + [-323.5, 0.2, 55.3, 323.5])
        codes = Converter(WHIRLADC, ideal_parameters()).convert(x * LSB_V, np.random.default_rng(1))
        self.assertEqual(list(codes[:648]), list(range(648)))
        self.assertEqual(list(codes[648:]), [0, 324, 379, 647])

    def test_random_inputs_match_floor(self):
        print("checking random inputs against floor(x + 324)")
        x = np.random.default_rng(2).uniform(-323.9, 323.9, 5000)
        x = x[np.abs(x - np.round(x)) > 1e-6]
        codes = Converter(WHIRLADC, ideal_parameters()).convert(x * LSB_V, np.random.default_rng(1))
        self.assertEqual([int(code) for code in codes], [ideal_code(value) for value in x])

    def test_offset_test_holds_and_peer_loses(self):
        print("checking the +-30 mV test on whirladc and on the peer")
        p = ideal_parameters()
        base = sine_sndr(WHIRLADC, p)
        peer = peer_parameters(p)
        peer_base = sine_sndr(PEER, peer)
        for name, shifted in offset_test(p, 30e-3).items():
            self.assertLess(base - sine_sndr(WHIRLADC, shifted), 1.0, name)
        for name, shifted in offset_test(peer, 30e-3).items():
            self.assertGreater(peer_base - sine_sndr(PEER, shifted), 10.0, name)

    def test_offset_beyond_over_range_breaks_whirladc(self):
        print("checking that +-50 mV is beyond the over-range")
        p = ideal_parameters()
        drops = [sine_sndr(WHIRLADC, p) - sine_sndr(WHIRLADC, shifted)
                 for shifted in offset_test(p, 50e-3).values()]
        self.assertGreater(max(drops), 3.0)

    def test_offset_test_is_relative_to_binary(self):
        print("checking the offset test sits on the binary comparator's offset")
        p = replace(ideal_parameters(), binary=Comparator(offset_v=2e-3))
        orders = offset_test(p, 30e-3)
        self.assertAlmostEqual(orders["upper_high"].upper.offset_v, 32e-3)
        self.assertAlmostEqual(orders["upper_high"].lower.offset_v, -28e-3)
        self.assertAlmostEqual(orders["upper_low"].upper.offset_v, -28e-3)
        self.assertAlmostEqual(orders["upper_low"].lower.offset_v, 32e-3)

    def test_worst_order_both_orders(self):
        print("checking the worst order with unequal cases in both orders")
        self.assertEqual(worst_order({"upper_high": 50.0, "upper_low": 56.0}), "upper_high")
        self.assertEqual(worst_order({"upper_high": 56.0, "upper_low": 50.0}), "upper_low")
        with self.assertRaises(ValueError):
            worst_order({"upper_high": float("nan"), "upper_low": 50.0})
        with self.assertRaises(ValueError):
            worst_order({})

    def test_binary_offset_is_a_code_offset(self):
        print("checking that a 3-LSB binary offset moves codes by 3")
        x = np.array([centre_of_code(code) for code in range(20, 600, 37)])
        p = replace(ideal_parameters(), binary=Comparator(offset_v=3 * LSB_V))
        codes = Converter(WHIRLADC, p).convert(x * LSB_V, np.random.default_rng(1))
        expected = [ideal_code(value) for value in x]
        self.assertEqual([int(a) - b for a, b in zip(codes, expected)], [-3] * len(x))

    def test_binary_latch_memory(self):
        print("checking the binary offset after a 0 and after a 1, from the second trial on")
        # -323.3 is decided by the last trial after a 0, 104.3 by the third trial after a 1 and
        # -4.3 by the first trial
        x = np.array([-323.3, -4.3, 104.3])
        memory = Comparator(after_decision_v=(-0.5 * LSB_V, 0.5 * LSB_V))
        p = replace(ideal_parameters(), binary=memory)
        codes = Converter(WHIRLADC, p).convert(x * LSB_V, np.random.default_rng(1))
        self.assertEqual([int(code) for code in codes], [1, 319, 427])
        self.assertEqual(memory.shifted(1e-3).after_decision_v, (-0.5 * LSB_V + 1e-3, 0.5 * LSB_V + 1e-3))
        self.assertEqual(memory.threshold(None), 0.0)

    def test_noise_flips_codes_at_its_rate(self):
        print("checking the code flip rate under 0.25 LSB rms of binary comparator noise")
        # 0.25 LSB above the transition into code 334, seen at the top plates through 648/672
        x = np.full(40000, 10.25)
        sigma_v = 0.25 * LSB_V
        p = replace(ideal_parameters(), binary=Comparator(noise_v=sigma_v))
        codes = Converter(WHIRLADC, p).convert(x * LSB_V, np.random.default_rng(3))
        flipped = np.mean(codes == 333)
        expected = 0.5 * math.erfc(0.25 * LSB_V * 648 / 672 / sigma_v / math.sqrt(2))
        self.assertAlmostEqual(flipped, expected, delta=0.01)

    def test_sampled_level(self):
        print("checking the sampled level polynomial and its sign")
        self.assertAlmostEqual(sampled_level(0.7, 0.5, (0.0, 0.0)), 0.7)
        self.assertAlmostEqual(sampled_level(0.7, 0.5, (0.1, 0.0)), 0.704)
        self.assertAlmostEqual(sampled_level(0.3, 0.5, (0.0, 0.1)), 0.2992)

    def test_peer_ideal_levels(self):
        print("checking the peer's 729 levels")
        x = np.arange(-364, 365, 13, dtype=float) + 0.2
        peer = peer_parameters(ideal_parameters())
        codes = Converter(PEER, peer).convert(x * 2 / 728, np.random.default_rng(1))
        self.assertEqual([int(code) for code in codes], [int(np.round(value)) + 364 for value in x])


if __name__ == "__main__":
    unittest.main()
