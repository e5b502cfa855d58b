"""Tests of the modulator's tone amplitude measurement."""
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
import tone  # noqa: E402

PERIOD = 3.125e-9
FIRST_EDGE = 1e-9
VDD = 1.2


def write_wave(path, codes, delay=PERIOD / 2 + 0.9e-9, step=20e-12, edge=40e-12):
    """dout of each bit as ngspice wrdata writes it, changing 'delay' after each rising edge."""
    bits = []
    for code in codes:
        high = {-3: 0, -1: 1, 1: 2, 3: 3}[code]
        bits.append([1 if k < high else 0 for k in range(3)])
    bits = np.array(bits)
    time = np.arange(0, FIRST_EDGE + (len(codes) + 2) * PERIOD, step)
    columns = []
    for bit in range(3):
        level = np.zeros_like(time)
        for n in range(len(codes)):
            start = FIRST_EDGE + n * PERIOD + delay
            ramp = np.clip((time - start) / edge, 0, 1)
            previous = bits[n - 1, bit] if n else 0
            level = np.where(time >= start, previous + (bits[n, bit] - previous) * ramp, level)
        columns += [time, level * VDD]
    np.savetxt(path, np.column_stack(columns))


def run(path, *extra):
    return subprocess.run(
        [sys.executable, os.path.join(ROOT, "scripts", "tone.py"), path,
         "--first-edge", str(FIRST_EDGE), "--vdd", str(VDD), *extra],
        capture_output=True, text=True)


def figure(output, name):
    for line in output.splitlines():
        key, _, value = line.partition("=")
        if key.strip() == name:
            return float(value)
    raise AssertionError(f"{name} not printed in {output!r}")


class ToneAmplitude(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "dout.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_known_amplitude(self):
        # period-4 pattern 1, 1, -1, -1 has an fs/4 amplitude of sqrt(2)
        write_wave(self.path, [1, 1, -1, -1] * 20)
        result = run(self.path, "--settle", "16", "--record", "64")
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = 20 * math.log10(math.sqrt(2) / (3 * 10 ** (-6 / 20)))
        self.assertAlmostEqual(figure(result.stdout, "stf_error_db"), expected, places=3)

    def test_factor_of_two_is_seen(self):
        # 3, -1, -3, 1 has amplitude sqrt(10), 6.46 dB above the ideal -6 dBFS tone
        write_wave(self.path, [3, -1, -3, 1] * 20)
        result = run(self.path, "--settle", "16", "--record", "64")
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = 20 * math.log10(math.sqrt(10) / (3 * 10 ** (-6 / 20)))
        self.assertAlmostEqual(figure(result.stdout, "stf_error_db"), expected, places=3)

    def test_codes_are_read_after_the_falling_edge(self):
        codes = [3, 1, -1, -3, -1, 1, 3, -3]
        write_wave(self.path, codes)
        data = tone.read_columns(self.path, 3)
        decoded = tone.decode_codes(data, PERIOD, FIRST_EDGE, len(codes), VDD)
        self.assertEqual(list(decoded), codes)

    def test_sampling_in_a_transition_fails(self):
        write_wave(self.path, [3, -3] * 40, delay=PERIOD - 50e-12, edge=100e-12)
        result = run(self.path, "--settle", "16", "--record", "64")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stf_error_db", result.stdout)

    def test_missing_file_fails(self):
        result = run(os.path.join(self.folder.name, "absent.txt"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stf_error_db", result.stdout)

    def test_garbled_file_fails(self):
        with open(self.path, "w") as handle:
            handle.write("0 0.0 0 1.2 0 zero\n1e-9 1.2 1e-9 0 1e-9 1.2\n")
        result = run(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stf_error_db", result.stdout)

    def test_short_record_fails(self):
        write_wave(self.path, [1, 1, -1, -1] * 4)
        result = run(self.path)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stf_error_db", result.stdout)


class ToneOfCodes(unittest.TestCase):
    """The model's records: the codes of the record, one a line."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "codes.txt")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, codes):
        with open(self.path, "w") as handle:
            handle.write("\n".join(str(code) for code in codes) + "\n")

    def measure(self, *extra):
        return subprocess.run(
            [sys.executable, os.path.join(ROOT, "scripts", "tone.py"), self.path, "--codes",
             "--record", "64", *extra], capture_output=True, text=True)

    def test_known_amplitude(self):
        self.write([3, -1, -3, 1] * 16)
        result = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        expected = 20 * math.log10(math.sqrt(10) / (3 * 10 ** (-6 / 20)))
        self.assertAlmostEqual(figure(result.stdout, "stf_error_db"), expected, places=3)

    def test_half_amplitude_is_seen(self):
        self.write([1, 1, -1, -1] * 16)
        result = self.measure()
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result.stdout, "tone_amplitude"), math.sqrt(2), places=5)

    def test_wrong_length_fails(self):
        self.write([1, 1, -1, -1] * 15)
        result = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stf_error_db", result.stdout)

    def test_garbled_code_fails(self):
        self.write([1, 1, -1, "x"] * 16)
        result = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stf_error_db", result.stdout)

    def test_missing_file_fails(self):
        result = self.measure()
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("stf_error_db", result.stdout)


if __name__ == "__main__":
    unittest.main()
