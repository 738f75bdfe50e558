"""Sampling error at the top plates."""

import shutil
import sys
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import SAMPLING_FIGURES, BlockError, Runs, run_deck, sampling_errors  # noqa: E402
from model.converter import (BINARY_DECISION_CYCLES, TERNARY_DECISION_CYCLES, WHIRLADC,  # noqa: E402
                             Comparator, Converter, Parameters, sampling_error)
from model.search import ideal_code  # noqa: E402

UNIT_F = 17.34e-15 / 8
LSB_V = 2.0 / 648

# a top-plate volt at the input: the sampled 648 LSB of a half over its 672
TOP_SCALE = 648 / 672


def ideal_parameters():
    weights = np.array([n for _, n, _, _ in WHIRLADC.elements()], dtype=float)
    halves = {half: weights * UNIT_F for half in ("p", "n")}
    return Parameters(capacitors={"a": dict(halves), "b": dict(halves)}, thermal_noise=False)


def figures(**given):
    """samp_offset figures, zero where not given."""
    found = {name: 0.0 for name in SAMPLING_FIGURES}
    found.update(given)
    return found


def with_offset(dac, differential_lsb, common_v=0.0):
    """An ideal die whose DAC's top plates step by the given amounts as sampling ends."""
    e_d = differential_lsb * LSB_V * TOP_SCALE * 1e3
    offset, drift = sampling_errors(figures(**{f"{dac}_offset_mv": e_d, f"{dac}_cm_mv": common_v * 1e3}))
    return replace(ideal_parameters(), sampling_offset=offset, sampling_drift=drift)


# inputs a set fraction above a code edge, away from the ternary thresholds and the ends: an
# offset of +0.4 LSB moves those at 0.7 up one code, one of +0.8 those at 0.3 too, one of +0.2
# those at 0.85 only, and one of -0.4 those at 0.3 down
INPUTS = np.array([base + fraction for base in (-250.0, -37.0, 3.0, 61.0, 190.0)
                   for fraction in (0.3, 0.7, 0.85)])


def codes(p):
    return [int(code) for code in Converter(WHIRLADC, p).convert(INPUTS * LSB_V, np.random.default_rng(1))]


class SamplingErrorsTests(unittest.TestCase):
    def test_halves_from_differential_and_common_mode(self):
        print("checking each top plate's step from +4 mV differential and -10 mV common mode on A, "
              "-1 mV and +2 mV on B, and the drifts")
        offset, drift = sampling_errors(figures(a_offset_mv=4.0, a_cm_mv=-10.0, b_offset_mv=-1.0, b_cm_mv=2.0,
                                                a_drift_mv=0.03, a_cm_drift_mv=0.01,
                                                b_drift_mv=-0.02, b_cm_drift_mv=0.05))
        self.assertAlmostEqual(offset["a"]["n"], -8e-3, delta=1e-12)
        self.assertAlmostEqual(offset["a"]["p"], -12e-3, delta=1e-12)
        self.assertAlmostEqual(offset["b"]["n"], 1.5e-3, delta=1e-12)
        self.assertAlmostEqual(offset["b"]["p"], 2.5e-3, delta=1e-12)
        self.assertAlmostEqual(drift["a"]["n"], 0.025e-3, delta=1e-12)
        self.assertAlmostEqual(drift["a"]["p"], -0.005e-3, delta=1e-12)
        self.assertAlmostEqual(drift["b"]["n"], 0.04e-3, delta=1e-12)
        self.assertAlmostEqual(drift["b"]["p"], 0.06e-3, delta=1e-12)

    def test_missing_or_garbled_figure_fails(self):
        print("checking that a missing, NaN or infinite figure of samp_offset stops the model")
        for name in SAMPLING_FIGURES:
            for bad in (None, float("nan"), float("inf")):
                found = figures()
                if bad is None:
                    del found[name]
                else:
                    found[name] = bad
                with self.subTest(name=name, bad=bad), self.assertRaises(BlockError):
                    sampling_errors(found)

    def test_error_grows_with_the_cycles(self):
        print("checking e_s = e_0 + r n and the decision cycles")
        self.assertAlmostEqual(sampling_error(1e-3, 0.1e-3, 4.5), 1.45e-3, delta=1e-15)
        self.assertEqual(TERNARY_DECISION_CYCLES, (0.5, 1.5, 2.5, 3.5))
        self.assertEqual(BINARY_DECISION_CYCLES, (4.5, 5.5, 6.5, 7.5, 8.5))

    def test_block_run_reads_the_bench(self):
        print("checking that the block runs take samp_offset's figures, nominal")
        runs = Runs.__new__(Runs)
        runs.corner, runs.mismatch, runs.noise = None, True, False
        found = [job for job in runs.jobs() if job[1] == "samp_offset"]
        self.assertEqual(len(found), 1)
        self.assertIsNone(found[0][2])
        self.assertEqual(found[0][5], SAMPLING_FIGURES)


class SamplingOffsetCodeTests(unittest.TestCase):
    def test_no_offset_is_ideal(self):
        print("checking that the inputs read their ideal codes without a sampling error")
        self.assertEqual(codes(ideal_parameters()), [ideal_code(x) for x in INPUTS])

    def test_dac_a_moves_every_code(self):
        print("checking that +0.4, +0.8, +0.2 and -0.4 LSB on DAC A's top plates move codes as inputs would")
        for shift in (0.4, 0.8, 0.2, -0.4):
            with self.subTest(shift=shift):
                found = codes(with_offset("a", shift))
                self.assertEqual(found, [ideal_code(x + shift) for x in INPUTS])
        # the cases differ from each other, so a factor of 2 or a sign would show
        self.assertNotEqual(codes(with_offset("a", 0.4)), codes(with_offset("a", 0.8)))
        self.assertNotEqual(codes(with_offset("a", 0.4)), codes(with_offset("a", 0.2)))
        self.assertNotEqual(codes(with_offset("a", 0.4)), codes(with_offset("a", -0.4)))

    def test_dac_b_moves_no_code_inside_the_over_range(self):
        print("checking that 0.8 LSB on DAC B, which only the ternary steps read, moves no code")
        self.assertEqual(codes(with_offset("b", 0.8)), [ideal_code(x) for x in INPUTS])

    def test_equivalent_comparator_offsets(self):
        print("checking that a top-plate error e on a DAC reads as an offset -e on that DAC's comparators, "
              "over the whole range")
        x = np.arange(-323.95, 324.0, 0.1) + 0.013
        base = ideal_parameters()
        # DAC B's error must pass the over-range (12 LSB) before any code moves
        sizes = {"a": 6.3, "b": 14.3}
        for dac, size in sizes.items():
            e = size * LSB_V * TOP_SCALE
            same = (replace(base, upper=Comparator(offset_v=-e), binary=Comparator(offset_v=-e)) if dac == "a"
                    else replace(base, lower=Comparator(offset_v=-e)))
            expected = Converter(WHIRLADC, same).convert(x * LSB_V, np.random.default_rng(1))
            with self.subTest(dac=dac):
                found = Converter(WHIRLADC, with_offset(dac, size)).convert(x * LSB_V, np.random.default_rng(1))
                np.testing.assert_array_equal(found, expected)
            # and each case is told apart from the wrong DAC, the wrong sign and twice the size
            other = "b" if dac == "a" else "a"
            for wrong in (with_offset(other, size), with_offset(dac, -size), with_offset(dac, 2 * size)):
                found = Converter(WHIRLADC, wrong).convert(x * LSB_V, np.random.default_rng(1))
                self.assertGreater(int(np.sum(found != expected)), 100)

    def test_common_mode_acts_through_the_slope(self):
        print("checking that a common-mode step moves codes only through the comparators' slope")
        self.assertEqual(codes(with_offset("a", 0.0, common_v=-20e-3)), [ideal_code(x) for x in INPUTS])
        # A binary slope s turns -20 mV of common mode into a threshold of -20 mV s, which reads
        # as +20 mV s at the top plates: s is chosen to give 0.4 LSB.
        slope = 0.4 * LSB_V * TOP_SCALE / 20e-3
        p = replace(with_offset("a", 0.0, common_v=-20e-3), binary=Comparator(cm_slope=slope))
        self.assertEqual(codes(p), [ideal_code(x + 0.4) for x in INPUTS])

    def test_drift_acts_at_the_decisions(self):
        print("checking e_0 + r n at the top plates, 0.5 and 8.5 cycles after sampling, on each DAC")
        for dac, other in (("a", "b"), ("b", "a")):
            offset, drift = sampling_errors(figures(**{f"{dac}_offset_mv": 1.0, f"{dac}_drift_mv": 0.1,
                                                       f"{dac}_cm_mv": -3.0, f"{dac}_cm_drift_mv": 0.2}))
            p = replace(ideal_parameters(), sampling_offset=offset, sampling_drift=drift)
            for cycles in (0.5, 8.5):
                with self.subTest(dac=dac, cycles=cycles):
                    v, cm = top_inputs(p, dac, cycles)
                    v0, cm0 = top_inputs(ideal_parameters(), dac, cycles)
                    self.assertAlmostEqual(v - v0, (1.0 + 0.1 * cycles) * 1e-3, delta=1e-12)
                    self.assertAlmostEqual(cm - cm0, (-3.0 + 0.2 * cycles) * 1e-3, delta=1e-12)
                    v, cm = top_inputs(p, other, cycles)
                    v0, cm0 = top_inputs(ideal_parameters(), other, cycles)
                    self.assertAlmostEqual(v - v0, 0.0, delta=1e-15)
                    self.assertAlmostEqual(cm - cm0, 0.0, delta=1e-15)


def top_inputs(p, dac, cycles):
    """One DAC's differential and common-mode top voltage at zero input with every sampled plate
    back at its sampled level, the given cycles after sampling."""
    converter = Converter(WHIRLADC, p)
    converter.kt_error = {name: {"p": np.zeros(1), "n": np.zeros(1)} for name in ("a", "b")}
    bottoms = {name: {"p": converter.sampled_bottoms(np.zeros(1), True),
                      "n": converter.sampled_bottoms(np.zeros(1), False)} for name in ("a", "b")}
    previous = {half: bottoms[dac][half].copy() for half in ("p", "n")}
    states = np.where(converter.sampled, 0.0, converter.held)[None, :]
    v, cm = converter.comparator_input(dac, states, bottoms, previous, cycles)
    return float(v[0]), float(cm[0])


STUB = {"stub_step_a": 1e-3, "stub_step_b": -0.4e-3, "stub_leak_b": -0.05e-3, "stub_fall": 6001e-9,
        "stub_leak_start": 6151e-9, "stub_split": 0.0, "stub_drive": 1, "stub_track_stuck": 0}


def stub_run(folder, edits=(), **given):
    """samp_offset around an ideal core with known steps, without the kit."""
    values = dict(STUB, **given)
    title, body = (ROOT / "benches" / "samp_offset.sp").read_text().split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    for old, new in edits:
        body = body.replace(old, new)
    parameters = " ".join(f"{name}={value}" for name, value in values.items())
    deck = (f"{title}\n.param vdd=1.2 vdd_dig=1.2 vref=1.0 {parameters}\n"
            f".include {ROOT / 'tests' / 'cases' / 'sampling' / 'ideal_core.sp'}\n{body}")
    return run_deck(Path(folder), deck, SAMPLING_FIGURES + ["a_offset_lsb", "b_offset_lsb"])


class DeckTests(unittest.TestCase):
    def setUp(self):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")

    def test_known_steps_and_drift(self):
        print("checking samp_offset on an ideal core: +1 mV on A's N plate, -0.4 mV on B's P plate, "
              "and -0.05 mV a cycle of leakage on B's P plate from 150 ns after samp falls")
        with tempfile.TemporaryDirectory() as folder:
            found = stub_run(folder)
        print("  " + ", ".join(f"{name} {value:+.5f}" for name, value in found.items()))
        leak_before_after = 0.05 * (200e-9 - 150e-9) / 500e-9
        self.assertAlmostEqual(found["a_offset_mv"], 1.0, delta=0.01)
        self.assertAlmostEqual(found["a_cm_mv"], 0.5, delta=0.005)
        self.assertAlmostEqual(found["b_offset_mv"], 0.4 + leak_before_after, delta=0.01)
        self.assertAlmostEqual(found["b_cm_mv"], -0.2 - leak_before_after / 2, delta=0.005)
        self.assertAlmostEqual(found["a_offset_lsb"], 1.0 / (2000 / 672), delta=0.004)
        self.assertAlmostEqual(found["a_drift_mv"], 0.0, delta=1e-4)
        self.assertAlmostEqual(found["b_drift_mv"], 0.05, delta=1e-4)
        self.assertAlmostEqual(found["b_cm_drift_mv"], -0.025, delta=5e-4)

    def test_guards_stop_the_run(self):
        print("checking that samp_offset quits where it can't measure the step")
        cases = [
            ("samp never fell", [("6000.9n {vdd_dig} 6001n 0", "10600n {vdd_dig} 10601n 0")], {}),
            ("trk never fell", [], {"stub_track_stuck": 1}),
            ("differ by more than 5 mV before they open", [], {"stub_split": 6e-3}),
            ("did not take T1's bottom plates to a rail", [], {"stub_drive": 0}),
        ]
        for reason, edits, given in cases:
            with self.subTest(reason=reason), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(BlockError) as caught:
                    stub_run(folder, edits, **given)
                log = (Path(folder) / "run.log").read_text()
                print(f"  {reason}: {caught.exception}")
                self.assertIn("ngspice exit 1", str(caught.exception))
                self.assertIn(reason, log)

    def test_every_figure_is_printed(self):
        print("checking that samp_offset prints every figure that the model reads")
        text = (ROOT / "benches" / "samp_offset.sp").read_text()
        for name in SAMPLING_FIGURES:
            self.assertRegex(text, rf'echo "{name} = \$&{name}"')


if __name__ == "__main__":
    unittest.main()
