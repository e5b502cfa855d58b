"""Tests of scripts/im3.py on synthetic two-tone records."""
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "im3.py")
CASES = os.path.join(ROOT, "tests", "cases")
STEP = 50e-12
GM = 104e-6
TONE = 0.1


def two_tone(im3_77_db, im3_83_db, duration=2e-6, step=STEP):
    """Record with IM3 products set against the 79 and 81 MHz tones."""
    time = np.arange(0, duration + step / 2, step)
    phase = 2 * np.pi * 1e6 * time
    vid = TONE * (np.sin(79 * phase) + np.sin(81 * phase))
    fundamental = GM * TONE
    current = (GM * vid
               + fundamental * 10 ** (im3_77_db / 20) * np.sin(77 * phase + 0.3)
               + fundamental * 10 ** (im3_83_db / 20) * np.sin(83 * phase - 1.1))
    return time, vid, 0.995 * vid, current, current.copy()


def write_record(folder, columns, header="time vid vgate iod_main iod_noaux"):
    path = os.path.join(folder, "im3_record.txt")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_known_im3(self):
        write_record(self.folder, two_tone(-45.0, -45.0))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["im3_dbc"], -45.0, delta=0.2)
        self.assertAlmostEqual(figures["im3_noaux_dbc"], -45.0, delta=0.2)

    def test_transconductance(self):
        write_record(self.folder, two_tone(-70.0, -70.0))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gm_in_us"], 104.0, delta=0.1)
        self.assertAlmostEqual(figures["coupling_loss_db"], 0.0435, delta=0.002)

    def test_product_phase_low(self):
        write_record(self.folder, two_tone(-60.0, -70.0))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["im3_phase_deg"], np.degrees(0.3), delta=0.5)

    def test_product_phase_high(self):
        write_record(self.folder, two_tone(-70.0, -60.0))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["im3_phase_deg"], np.degrees(-1.1), delta=0.5)

    def test_compressive_and_expansive(self):
        time, vid, vgate, _, _ = two_tone(-70.0, -70.0)
        compressive = GM * vid - 0.05 * GM * vid ** 3 / TONE ** 2
        expansive = GM * vid + 0.05 * GM * vid ** 3 / TONE ** 2
        write_record(self.folder, (time, vid, vgate, compressive, expansive))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(abs(figures["im3_phase_deg"]), 180.0, delta=0.5)
        self.assertAlmostEqual(figures["im3_noaux_phase_deg"], 0.0, delta=0.5)

    def test_worse_product_low(self):
        write_record(self.folder, two_tone(-44.0, -52.0))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["im3_dbc"], -44.0, delta=0.2)

    def test_worse_product_high(self):
        write_record(self.folder, two_tone(-52.0, -44.0))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["im3_dbc"], -44.0, delta=0.2)

    def test_weaker_fundamental(self):
        time, vid, gate, current, _ = two_tone(-60.0, -60.0)
        phase = 2 * np.pi * 1e6 * time
        weaker = current - 0.5 * GM * TONE * np.sin(81 * phase)
        write_record(self.folder, (time, vid, gate, weaker, current))
        code, figures = run(self.folder)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["im3_dbc"], -60.0 + 20 * np.log10(2), delta=0.2)
        self.assertAlmostEqual(figures["im3_noaux_dbc"], -60.0, delta=0.2)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def assertRejected(self):
        code, figures = run(self.folder)
        self.assertNotEqual(code, 0)
        self.assertNotIn("im3_dbc", figures)
        self.assertNotIn("gm_in_us", figures)

    def test_missing_file(self):
        self.assertRejected()

    def test_garbled_file(self):
        with open(os.path.join(CASES, "im3_garbled.txt")) as handle:
            text = handle.read()
        with open(os.path.join(self.folder, "im3_record.txt"), "w") as handle:
            handle.write(text)
        self.assertRejected()

    def test_short_record(self):
        write_record(self.folder, two_tone(-45.0, -45.0, duration=0.6e-6))
        self.assertRejected()

    def test_wrong_columns(self):
        write_record(self.folder, two_tone(-45.0, -45.0), header="time a b c d")
        self.assertRejected()

    def test_uneven_steps(self):
        columns = [np.delete(column, 1000) for column in two_tone(-45.0, -45.0)]
        write_record(self.folder, columns)
        self.assertRejected()

    def test_no_folder(self):
        environment = {key: value for key, value in os.environ.items()
                       if key != "SIGNOFF_DIR"}
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                                env=environment)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("im3_dbc", result.stdout)


if __name__ == "__main__":
    unittest.main()
