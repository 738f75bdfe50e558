"""SNDR, linearity and record readers against cases with known answers."""

import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "metrics"
sys.path.insert(0, str(ROOT))

from model.metrics import (  # noqa: E402
    RecordError, coherent_bin, enob, linearity, read_code_record, read_wrdata,
    sfdr_db, sndr_db, spectrum, thd_db, worst, write_code_record)

SAMPLES = 4096
RATE_HZ = 200e3
AMPLITUDE = 324 * 10 ** (-1 / 20)


def ideal_code(x):
    return np.clip(np.floor(np.asarray(x) + 324), 0, 647).astype(np.int64)


def codes_for(transitions, inputs):
    return np.searchsorted(transitions, inputs, side="right")


def sine(bin_index, amplitude=AMPLITUDE, samples=SAMPLES):
    return amplitude * np.sin(2 * np.pi * bin_index * np.arange(samples) / samples + 0.3)


def ramp(per_code=8, margin=4):
    return -324 - margin + np.arange((648 + 2 * margin) * per_code) / per_code


class SpectrumTests(unittest.TestCase):
    def test_coherent_bin_near_nyquist(self):
        print("checking the coherent bin near Nyquist")
        k, frequency = coherent_bin(SAMPLES, RATE_HZ, 99e3)
        self.assertEqual(k, 2027)
        self.assertAlmostEqual(frequency, 2027 * RATE_HZ / SAMPLES)
        self.assertEqual(coherent_bin(SAMPLES, RATE_HZ, 99.99e3)[0], 2047)
        self.assertEqual(coherent_bin(1000, RATE_HZ, 20e3)[0], 99)

    def test_full_scale_bin_reads_its_power(self):
        print("checking that a full-scale sine's bin reads A^2/2")
        k, _ = coherent_bin(SAMPLES, RATE_HZ, 99e3)
        bins, power = spectrum(sine(k, 324) + 323.5)
        self.assertEqual(len(bins), SAMPLES // 2 + 1)
        self.assertAlmostEqual(power[k] / (324 ** 2 / 2), 1, places=9)
        self.assertAlmostEqual(power[0], 323.5 ** 2, places=6)

    def test_ideal_quantiser_textbook(self):
        print("checking an ideal 648-level quantiser against 6.02 N + 1.76")
        k, _ = coherent_bin(SAMPLES, RATE_HZ, 99e3)
        sndr = sndr_db(ideal_code(sine(k)), k)
        textbook = 6.02 * math.log2(648) + 1.76 - 1
        print(f"  SNDR {sndr:.2f} dB, textbook {textbook:.2f} dB, ENOB {enob(sndr):.2f}")
        self.assertLess(abs(sndr - textbook), 0.5)

    def test_known_noise(self):
        print("checking a sine with 3 LSB rms of noise")
        k, _ = coherent_bin(SAMPLES, RATE_HZ, 99e3)
        noise = np.random.default_rng(11).standard_normal(SAMPLES)

        # scale the noise to exactly 3 LSB rms, so the expected figure has no draw spread
        noise = 3.0 * (noise - noise.mean()) / noise.std()
        sndr = sndr_db(ideal_code(sine(k) + noise), k)
        expected = 10 * math.log10((AMPLITUDE ** 2 / 2) / (9 + 1 / 12))
        print(f"  SNDR {sndr:.3f} dB, expected {expected:.3f} dB")
        self.assertLess(abs(sndr - expected), 0.1)

    def test_known_harmonic(self):
        print("checking an unquantised sine with a third harmonic 40 dB down")
        k, _ = coherent_bin(SAMPLES, RATE_HZ, 21e3)
        harmonic = (3 * k) % SAMPLES
        record = sine(k) + sine(harmonic, AMPLITUDE / 100)
        self.assertAlmostEqual(sndr_db(record, k), 40.0, places=6)
        self.assertAlmostEqual(sfdr_db(record, k), 40.0, places=6)
        self.assertAlmostEqual(thd_db(record, k), -40.0, places=6)

    def test_folded_harmonic(self):
        print("checking a harmonic folded past Nyquist")
        k, _ = coherent_bin(SAMPLES, RATE_HZ, 99e3)
        folded = SAMPLES - (2 * k) % SAMPLES
        record = sine(k) + sine(folded, AMPLITUDE / 10 ** (50 / 20))
        self.assertAlmostEqual(thd_db(record, k), -50.0, places=6)

    def test_largest_spur_in_both_orders(self):
        print("checking that SFDR takes the larger spur in both orders")
        k, _ = coherent_bin(SAMPLES, RATE_HZ, 21e3)
        for big, small in [(100, 900), (900, 100)]:
            record = sine(k) + sine(big, AMPLITUDE / 100) + sine(small, AMPLITUDE / 1000)
            self.assertAlmostEqual(sfdr_db(record, k), 40.0, places=6)

    def test_bad_signal_bin(self):
        print("checking that DC and Nyquist are refused as signal bins")
        record = ideal_code(sine(11))
        for bin_index in (0, SAMPLES // 2, SAMPLES):
            with self.assertRaises(ValueError):
                sndr_db(record, bin_index)


class LinearityTests(unittest.TestCase):
    def test_ideal_ramp(self):
        print("checking an ideal ramp")
        inputs = ramp()
        result = linearity(inputs, ideal_code(inputs))
        self.assertLess(abs(result["dnl_max"]), 0.01)
        self.assertLess(abs(result["inl_max"]), 0.01)
        self.assertEqual(len(result["dnl"]), 646)
        self.assertEqual(len(result["inl"]), 647)
        self.assertEqual(result["missing_codes"], [])
        self.assertAlmostEqual(result["offset_lsb"], 0.0)
        self.assertAlmostEqual(result["gain_error_lsb"], 0.0)

    def test_swapped_codes(self):
        print("checking a ramp with codes 300 and 301 swapped")
        inputs = ramp()
        codes = ideal_code(inputs)
        group_300, group_301 = codes == 300, codes == 301
        codes[group_300], codes[group_301] = 301, 300
        result = linearity(inputs, codes)
        print(f"  DNL {result['dnl_max']:+.2f}, INL {result['inl_max']:+.2f}, missing {result['missing_codes']}")
        self.assertTrue(result["dnl_max"] <= -0.99 or result["missing_codes"])
        self.assertGreaterEqual(abs(result["inl_max"]), 0.99)
        self.assertIn(300, result["missing_codes"])

    def test_dnl_worst_in_both_orders(self):
        print("checking the DNL worst pick with unequal cases in both orders")
        inputs = ramp()
        for first, second, expected in [(-1.0, 0.5, -1.0), (0.5, -1.0, -1.0), (1.5, -0.5, 1.5), (-0.5, 1.5, 1.5)]:
            widths = np.ones(646)
            widths[199], widths[399] = 1 + first, 1 + second
            transitions = -323 + np.concatenate([[0], np.cumsum(widths)])
            result = linearity(inputs, codes_for(transitions, inputs))
            self.assertAlmostEqual(result["dnl_max"], expected)
            self.assertEqual(result["dnl_max_code"], 200 if first == expected else 400)

    def test_worst_helper_in_both_orders(self):
        print("checking worst() with unequal cases in both orders")
        self.assertEqual(worst([-1.0, 0.5], abs), -1.0)
        self.assertEqual(worst([0.5, -1.0], abs), -1.0)
        self.assertEqual(worst([-0.4, 1.0], abs), 1.0)
        self.assertEqual(worst([1.0, -0.4], abs), 1.0)
        self.assertEqual(worst([3, 7], lambda value: value), 7)
        self.assertEqual(worst([7, 3], lambda value: value), 7)
        self.assertEqual(worst([3, 7], lambda value: -value), 3)
        with self.assertRaises(ValueError):
            worst([0.5, float("nan")], abs)
        with self.assertRaises(ValueError):
            worst([], abs)

    def test_inl_worst_in_both_orders(self):
        print("checking the INL worst pick with unequal cases in both orders")
        inputs = ramp()
        for first, second, expected in [(0.75, -0.5, 0.75), (-0.5, 0.75, 0.75), (-0.75, 0.5, -0.75), (0.5, -0.75, -0.75)]:
            transitions = np.arange(1, 648) - 324.0
            transitions[149], transitions[449] = transitions[149] + first, transitions[449] + second
            result = linearity(inputs, codes_for(transitions, inputs))
            self.assertAlmostEqual(result["inl_max"], expected)
            self.assertEqual(result["inl_max_transition"], 150 if first == expected else 450)

    def test_offset(self):
        print("checking a +2.5 LSB offset")
        inputs = ramp()
        result = linearity(inputs + 2.5, ideal_code(inputs))
        self.assertLess(abs(result["offset_lsb"] - 2.5), 0.05)
        self.assertLess(abs(result["gain_error_lsb"]), 0.05)
        self.assertLess(abs(result["inl_max"]), 0.05)

    def test_gain_error(self):
        print("checking a gain of 1.01")
        inputs = ramp()
        result = linearity(inputs * 1.01, ideal_code(inputs))
        self.assertLess(abs(result["offset_lsb"] - (-323 * 0.01)), 0.05)
        self.assertLess(abs(result["gain_error_lsb"] - 646 * 0.01), 0.05)
        self.assertLess(abs(result["inl_max"]), 0.05)

    def test_bad_ramps(self):
        print("checking that bad ramps are refused")
        inputs = ramp()
        codes = ideal_code(inputs)
        cases = {
            "never reaches the top": (inputs[:-100], np.minimum(codes[:-100], 640)),
            "starts above code 0": (inputs[100:], codes[100:]),
            "falls": (np.concatenate([inputs[:2000], inputs[1990:]]),
                      np.concatenate([codes[:2000], codes[1990:]])),
            "lengths differ": (inputs[:-1], codes),
            "too short": (inputs[::20], codes[::20]),
        }
        for name, (values, output) in cases.items():
            with self.subTest(name), self.assertRaises(ValueError):
                linearity(values, output)


class RecordTests(unittest.TestCase):
    def assert_refused(self, reader, path, cause):
        """The case file exists, and reading it fails with the expected line and cause."""
        self.assertTrue(path.is_file(), f"case file {path} is missing")
        with self.assertRaises(RecordError) as caught:
            reader(path)
        print(f"  {caught.exception}")
        self.assertIn(cause, str(caught.exception))

    def test_bad_code_records(self):
        print("checking that bad code records are refused")
        causes = {
            "truncated": "truncated.rec:10: truncated, no '# end' line after 7 of 10 rows",
            "no_end": "no_end.rec:5: truncated, no '# end' line after 3 of 3 rows",
            "garbled": "garbled.rec:4: '31x7' is not a code",
            "out_of_range": "out_of_range.rec:5: '648' is not a code",
            "fractional": "fractional.rec:4: '3.5' is not a code",
            "extra_column": "extra_column.rec:4: expected 2 columns, got '0.0 324 7'",
            "mixed_columns": "mixed_columns.rec:4: expected 2 columns, got '324'",
            "count_mismatch": "count_mismatch.rec:7: 4 rows but 5 declared",
        }
        for name, cause in causes.items():
            with self.subTest(name):
                self.assert_refused(read_code_record, CASES / f"{name}.rec", cause)

    def test_record_round_trip(self):
        print("checking that a record round-trips")
        inputs = ramp(per_code=2)
        codes = ideal_code(inputs)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ramp.rec"
            write_code_record(path, codes, inputs, RATE_HZ)
            record = read_code_record(path)
            self.assertTrue(np.array_equal(record.codes, codes))
            self.assertTrue(np.array_equal(record.inputs_lsb, inputs))
            self.assertEqual(record.rate_hz, RATE_HZ)

            write_code_record(path, codes[:5])
            record = read_code_record(path)
            self.assertEqual(record.codes.tolist(), codes[:5].tolist())
            self.assertIsNone(record.inputs_lsb)
            self.assertIsNone(record.rate_hz)

    def test_bad_wrdata(self):
        print("checking that bad wrdata files are refused")
        causes = {
            "truncated": "truncated.wrdata:5: truncated last line",
            "garbled": "garbled.wrdata:3: '2.51327410e-04x1' is not a finite number",
            "wrong_columns": "wrong_columns.wrdata:3: 3 columns, expected 4",
            "empty": "empty.wrdata:1: empty waveform file",
        }
        for name, cause in causes.items():
            with self.subTest(name):
                self.assert_refused(lambda path: read_wrdata(path, 4), CASES / f"{name}.wrdata", cause)
        self.assertEqual(read_wrdata(CASES / "good.wrdata", 4).shape, (5, 4))
        with self.assertRaises(RecordError) as caught:
            read_wrdata(CASES / "good.wrdata", 3)
        self.assertIn("good.wrdata:1: 4 columns, expected 3", str(caught.exception))

    def test_ngspice_wrdata(self):
        print("checking wrdata files written by ngspice")
        ngspice = shutil.which("ngspice")
        self.assertIsNotNone(ngspice, "ngspice is not on PATH")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(CASES / "wrdata.sp", folder)
            subprocess.run([ngspice, "-b", "wrdata.sp"], cwd=folder, check=True, capture_output=True)
            pairs = read_wrdata(Path(folder) / "pairs.txt", 4)
            single = read_wrdata(Path(folder) / "single.txt", 3)
        self.assertGreater(len(pairs), 10)
        self.assertTrue(np.array_equal(pairs[:, 0], pairs[:, 2]))
        self.assertTrue(np.array_equal(pairs[:, [0, 1, 3]], single))
        self.assertTrue(np.allclose(pairs[:, 3], pairs[:, 1] / 2, atol=1e-7))


if __name__ == "__main__":
    unittest.main()
