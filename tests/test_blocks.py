"""Parameter path from block figures to the model, against known answers."""

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import (  # noqa: E402
    DECISION_WINDOW_NS, LSB_V, Runs, distortion_fit, memory_fractions, noise_and_time, offset_and_slope,
    settle_fraction)
from model.converter import (  # noqa: E402
    BOLTZMANN, WHIRLADC, Comparator, Converter, Parameters, decide)

UNIT_F = 17e-15


def ideal_parameters(temperature_c=27.0):
    """A noiseless die with ideal capacitors, Cu = 17 fF, and kT/C on."""
    weights = np.array([n for _, n, _, _ in WHIRLADC.elements()], dtype=float)
    capacitors = weights / 8 * UNIT_F
    p = Parameters(temperature_c=temperature_c)
    p.capacitors = {dac: {half: capacitors.copy() for half in ("p", "n")} for dac in ("a", "b")}
    p.thermal_noise = True
    return p


class DistortionFitTests(unittest.TestCase):
    def write(self, folder, k2, k3):
        level = np.linspace(0.0, 1.0, 201)
        u = level - 0.5
        charge = 1.4e-12 * (u + k2 * u ** 2 + k3 * u ** 3) + 0.2e-12
        time = np.arange(level.size) * 1e-9
        path = Path(folder) / "sampling.txt"
        np.savetxt(path, np.column_stack([time, charge, time, level]), fmt="%.12e")
        return path

    def test_known_k2_and_k3(self):
        print("checking the distortion fit on a cubic with k2 = 0.02 /V and k3 = -0.005 /V^2")
        with tempfile.TemporaryDirectory() as folder:
            k2, k3 = distortion_fit(self.write(folder, 0.02, -0.005), 0.5)
        print(f"  k2 {k2:.5f} /V, k3 {k3:.6f} /V^2")
        self.assertAlmostEqual(k2, 0.02, delta=1e-5)
        self.assertAlmostEqual(k3, -0.005, delta=1e-5)

    def test_swapped_terms_in_both_orders(self):
        print("checking that k2 and k3 come back in their own places")
        with tempfile.TemporaryDirectory() as folder:
            for k2, k3 in [(0.03, 0.001), (0.001, 0.03)]:
                found = distortion_fit(self.write(folder, k2, k3), 0.5)
                self.assertAlmostEqual(found[0], k2, delta=1e-5)
                self.assertAlmostEqual(found[1], k3, delta=1e-5)


class NoiseAndTimeTests(unittest.TestCase):
    def test_known_noise_and_law(self):
        print("checking noise in volts and the decision-time law from two overdrives")
        tau = 20.0
        figures = {
            "upper_noise": {"noise_mv": 0.53},
            "binary_noise": {"noise_mv": 0.27},
            "upper_time_1mv": {"decision_ns": 200.0},
            "upper_time_10mv": {"decision_ns": 200.0 - tau * np.log(10)},
            "binary_time_1mv": {"delay_ns": 3.5},
            "binary_time_10mv": {"delay_ns": 3.5 - 0.5 * np.log(10)},
        }
        upper_noise, binary_noise, upper_limit, binary_limit = noise_and_time(figures, {})
        print(f"  noise {upper_noise:.2e} and {binary_noise:.2e} V, limits {upper_limit:.3e} and {binary_limit:.3e} V")
        self.assertAlmostEqual(upper_noise, 0.53e-3, delta=1e-9)
        self.assertAlmostEqual(binary_noise, 0.27e-3, delta=1e-9)
        expected = 1e-3 * np.exp(-(DECISION_WINDOW_NS - 200.0) / tau)
        self.assertAlmostEqual(upper_limit / expected, 1.0, delta=1e-9)
        self.assertAlmostEqual(binary_limit / (1e-3 * np.exp(-(DECISION_WINDOW_NS - 3.5) / 0.5)), 1.0, delta=1e-9)

    def test_no_slower_at_small_input(self):
        print("checking that a law with no regeneration gives no unresolved band")
        figures = {
            "upper_noise": {"noise_mv": 0.5}, "binary_noise": {"noise_mv": 0.3},
            "upper_time_1mv": {"decision_ns": 10.0}, "upper_time_10mv": {"decision_ns": 12.0},
            "binary_time_1mv": {"delay_ns": 3.0}, "binary_time_10mv": {"delay_ns": 3.0},
        }
        self.assertEqual(noise_and_time(figures, {})[2:], (0.0, 0.0))


class OffsetSlopeTests(unittest.TestCase):
    def test_known_slope(self):
        print("checking the slope from 5 mV at 0.5 V and 3 mV at 0.4 V")
        offset, slope = offset_and_slope(5.0, 3.0)
        self.assertAlmostEqual(offset, 5e-3)
        self.assertAlmostEqual(slope, 0.02)
        self.assertAlmostEqual(offset_and_slope(3.0, 5.0)[1], -0.02)

    def test_threshold_follows_the_search(self):
        print("checking that a comparator built from the slope switches at 3 mV at 0.4 V and 5 mV at 0.5 V")
        comparator = Comparator(*offset_and_slope(5.0, 3.0))
        rng = np.random.default_rng(1)
        for cm, threshold in [(0.4, 3e-3), (0.5, 5e-3)]:
            v = np.array([threshold - 1e-5, threshold + 1e-5])
            cms = np.full(2, cm)
            decisions = decide(comparator, v, cms, 0.5, rng, np.zeros(2, dtype=bool))
            self.assertEqual(decisions.tolist(), [False, True])


class SettlingMemoryTests(unittest.TestCase):
    def test_settle_fraction(self):
        print("checking the settling fraction of 0.1 LSB over a 1 V swing")
        self.assertAlmostEqual(settle_fraction(0.1, 1.0), 0.1 * 2 / 648)
        self.assertAlmostEqual(settle_fraction(0.1, 1.0), 0.1 * LSB_V)

    def test_memory_fractions(self):
        print("checking the memory fractions after 8-LSB steps, larger step in both orders")
        self.assertEqual(memory_fractions(0.02, 0.04, 0.01), (0.005, 0.0025))
        self.assertEqual(memory_fractions(0.02, 0.01, 0.04), (0.005, 0.0025))


class FakeCorner:
    header = "* nominal header\n"

    def mismatch_header(self, seed):
        return f"* mismatch header, seed {seed}\n"


class DieTests(unittest.TestCase):
    def test_only_offsets_use_the_die(self):
        print("checking that only the offset runs of a mismatch die load the mismatch sections")
        runs = Runs.__new__(Runs)
        runs.corner, runs.mismatch, runs.noise = FakeCorner(), True, True
        for name, bench, seed, _, _, _ in runs.jobs():
            with self.subTest(name):
                if bench in ("tcmp_offset", "bcmp_offset", "bcmp_history"):
                    self.assertIsNotNone(seed)
                    self.assertIn("mismatch", runs.header(seed))
                else:
                    self.assertIsNone(seed)
                    self.assertEqual(runs.header(seed), FakeCorner.header)
        seeds = [seed for _, bench, seed, _, _, _ in runs.jobs() if seed is not None]
        self.assertEqual(sorted(set(seeds)), [101, 102, 103])

    def test_nominal_die(self):
        print("checking that a nominal die runs every block on the nominal header")
        runs = Runs.__new__(Runs)
        runs.corner, runs.mismatch, runs.noise = FakeCorner(), False, True
        self.assertTrue(all(seed is None for _, _, seed, _, _, _ in runs.jobs()))


class ThermalFlipTests(unittest.TestCase):
    SAMPLES = 20000

    def flip_rate(self, p, distance_sigma):
        """Fraction of codes one low for inputs just above the edge between codes 323 and 324."""
        sampled = np.array([n for _, n, sampled, _ in WHIRLADC.elements() if sampled]).sum() / 8 * UNIT_F
        total = p.capacitors["a"]["p"].sum()
        sigma_in = np.sqrt(2 * BOLTZMANN * (p.temperature_c + 273.15) / total) * total / sampled
        v_in = np.full(self.SAMPLES, distance_sigma * sigma_in)
        codes = Converter(WHIRLADC, p).convert(v_in, np.random.default_rng(5))
        self.assertTrue(set(np.unique(codes)) <= {323, 324})
        return np.mean(codes == 323), sigma_in

    def test_noiseless_codes(self):
        print("checking that the edge sits between codes 323 and 324 without kT/C")
        p = ideal_parameters()
        p.thermal_noise = False
        codes = Converter(WHIRLADC, p).convert(np.array([-0.2, 0.2]) * LSB_V, np.random.default_rng(1))
        self.assertEqual(codes.tolist(), [323, 324])

    def test_one_sigma_above_the_edge(self):
        print("checking the kT/C flip rate one sigma above a code edge at 27 C and at 85 C")
        for temperature in (27.0, 85.0):
            rate, sigma_in = self.flip_rate(ideal_parameters(temperature), 1.0)
            print(f"  {temperature:.0f} C: input-referred kT/C {sigma_in * 1e6:.1f} uV, flip rate {rate:.4f}")
            self.assertAlmostEqual(rate, 0.1587, delta=0.012)

    def test_two_sigma_above_the_edge(self):
        print("checking the kT/C flip rate two sigma above a code edge")
        rate, _ = self.flip_rate(ideal_parameters(), 2.0)
        print(f"  flip rate {rate:.4f}")
        self.assertAlmostEqual(rate, 0.0228, delta=0.006)


if __name__ == "__main__":
    unittest.main()
