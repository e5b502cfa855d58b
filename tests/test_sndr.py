"""Tests of the windowed-FFT SNDR measurement."""
import math
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import sndr  # noqa: E402
from tone import MeasureError  # noqa: E402
from tests.test_tone import FIRST_EDGE, PERIOD, VDD, figure, write_wave  # noqa: E402

POINTS = 2048
TONE = 513


def tone(amplitude, bin_index, phase=0.0, points=POINTS):
    n = np.arange(points)
    return amplitude * np.sin(2 * math.pi * bin_index * n / points + phase)


def alias(order, bin_index=TONE, points=POINTS):
    return sndr.fold(order * bin_index, points)


def run(path, *extra):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "sndr.py"), path, *extra],
        capture_output=True, text=True)


class Spectrum(unittest.TestCase):
    def test_aliased_harmonics_land_in_band(self):
        # 80.156 MHz: the third folds to 79.53 MHz and the fifth to 80.78 MHz
        self.assertEqual(alias(3), 509)
        self.assertEqual(alias(5), 517)
        result = sndr.spectrum(tone(1.0, TONE), TONE, PERIOD)
        self.assertEqual(sorted(result["harmonics"]), [3, 5])
        self.assertAlmostEqual(result["harmonics"][3]["mhz"], 79.53125, places=4)
        self.assertAlmostEqual(result["harmonics"][5]["mhz"], 80.78125, places=4)

    def test_amplitude_of_a_coherent_tone(self):
        result = sndr.spectrum(tone(0.75, TONE, 0.4), TONE, PERIOD)
        self.assertAlmostEqual(result["signal_amplitude"], 0.75, delta=1e-4)
        doubled = sndr.spectrum(tone(1.5, TONE, 0.4), TONE, PERIOD)
        self.assertAlmostEqual(doubled["signal_amplitude"], 1.5, delta=2e-4)

    def test_third_harmonic_at_known_level(self):
        codes = tone(1.5, TONE) + tone(1.5 * 10 ** (-50 / 20), alias(3), 1.1) + tone(1e-5, 507)
        result = sndr.spectrum(codes, TONE, PERIOD)
        self.assertAlmostEqual(result["harmonics"][3]["dbc"], -50.0, delta=0.05)
        self.assertLess(result["harmonics"][5]["dbc"], -90)
        self.assertAlmostEqual(result["in_band_sndr_db"], 50.0, delta=0.05)
        self.assertGreater(result["snr_without_harmonics_db"], 80)

    def test_fifth_harmonic_is_not_read_as_the_third(self):
        codes = tone(1.5, TONE) + tone(1.5 * 10 ** (-44 / 20), alias(5)) + tone(1e-5, 507)
        result = sndr.spectrum(codes, TONE, PERIOD)
        self.assertAlmostEqual(result["harmonics"][5]["dbc"], -44.0, delta=0.05)
        self.assertLess(result["harmonics"][3]["dbc"], -90)

    def test_spur_counts_as_noise_and_distortion(self):
        # a spur 40 dB down at 79.22 MHz, whose window skirt reaches the third's bins
        codes = tone(1.0, TONE) + tone(0.01, 507)
        result = sndr.spectrum(codes, TONE, PERIOD)
        self.assertAlmostEqual(result["in_band_sndr_db"], 40.0, delta=0.02)

    def test_white_noise(self):
        # In-band SNR of white noise is A^2 N / (4 sigma^2 n) with n band bins off the tone.
        # 8192 points (48 such bins), because 2048 points leave only four noise bins
        # beside the harmonics and their estimate scatters by several dB.
        points, tone_bin, sigma = 8192, 2053, 0.01
        noise = np.random.default_rng(7).normal(0.0, sigma, points)
        result = sndr.spectrum(tone(1.0, tone_bin, points=points) + noise, tone_bin, PERIOD)
        expected = 10 * math.log10(points / (4 * sigma ** 2 * 48))
        self.assertAlmostEqual(result["snr_without_harmonics_db"], expected, delta=1.2)
        self.assertAlmostEqual(result["in_band_sndr_db"], expected, delta=1.2)
        louder = sndr.spectrum(tone(1.0, tone_bin, points=points) + 2 * noise, tone_bin, PERIOD)
        self.assertAlmostEqual(result["in_band_sndr_db"] - louder["in_band_sndr_db"], 6.02, delta=0.01)

    def test_out_of_band_power_is_ignored(self):
        codes = tone(1.0, TONE) + tone(0.5, 600) + tone(0.5, 300) + tone(1e-3, 507)
        result = sndr.spectrum(codes, TONE, PERIOD)
        self.assertAlmostEqual(result["in_band_sndr_db"], 60.0, delta=0.1)

    def test_worst_harmonic_in_both_orders(self):
        third_high = {3: {"dbc": -45.0}, 5: {"dbc": -55.0}}
        fifth_high = {3: {"dbc": -55.0}, 5: {"dbc": -45.0}}
        self.assertEqual(sndr.worst_harmonic(third_high), 3)
        self.assertEqual(sndr.worst_harmonic(fifth_high), 5)

    def test_tone_outside_the_band_fails(self):
        with self.assertRaises(MeasureError):
            sndr.spectrum(tone(1.0, 400), 400, PERIOD)

    def test_silence_fails(self):
        with self.assertRaises(MeasureError):
            sndr.spectrum(np.zeros(POINTS), TONE, PERIOD)

    def test_non_numeric_record_fails(self):
        codes = tone(1.0, TONE)
        codes[10] = np.nan
        with self.assertRaises(MeasureError):
            sndr.spectrum(codes, TONE, PERIOD)


class CommandLine(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_dout_waveforms(self):
        # a 4-level code of a tone, quantized without shaping
        points, settle = 1024, 8
        n = np.arange(settle + points)
        level = 2.5 * np.sin(2 * math.pi * 257 * n / points + 0.2)
        codes = np.clip(2 * np.floor(level / 2) + 1, -3, 3).astype(int)
        path = os.path.join(self.folder.name, "dout.txt")
        write_wave(path, list(codes), step=50e-12)
        result = run(path, "--first-edge", str(FIRST_EDGE), "--vdd", str(VDD), "--settle", str(settle),
                     "--points", str(points), "--tone-bin", "257")
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = sndr.spectrum(codes[settle:], 257, PERIOD)
        self.assertAlmostEqual(figure(result.stdout, "in_band_sndr_db"), expected["in_band_sndr_db"], delta=0.01)
        self.assertAlmostEqual(figure(result.stdout, "tone_mhz"), 80.3125, delta=1e-4)

    def test_codes_file(self):
        path = os.path.join(self.folder.name, "codes.txt")
        codes = np.concatenate([np.zeros(64), tone(1.5, TONE) + tone(0.015, alias(3))])
        np.savetxt(path, codes)
        result = run(path, "--codes")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "harmonic3_dbc"), -40.0, delta=0.05)
        self.assertAlmostEqual(figure(result.stdout, "signal_dbfs"), -6.02, delta=0.01)
        self.assertEqual(figure(result.stdout, "worst_harmonic"), 3)

    def test_short_codes_file_fails(self):
        path = os.path.join(self.folder.name, "codes.txt")
        np.savetxt(path, tone(1.0, TONE)[:1000])
        self.assertNotEqual(run(path, "--codes").returncode, 0)

    def test_missing_file_fails(self):
        self.assertNotEqual(run(os.path.join(self.folder.name, "none.txt"), "--codes").returncode, 0)

    def test_garbled_file_fails(self):
        path = os.path.join(HERE, "cases", "sndr_garbled.txt")
        result = run(path, "--first-edge", str(FIRST_EDGE), "--vdd", str(VDD))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("sndr.py", result.stderr)

    def test_dout_needs_the_clock_edge(self):
        path = os.path.join(HERE, "cases", "sndr_garbled.txt")
        self.assertNotEqual(run(path).returncode, 0)


if __name__ == "__main__":
    unittest.main()
