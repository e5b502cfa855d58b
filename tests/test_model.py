"""Tests of the real-number model: free ringing of the resonator and the parameter reader."""
import glob
import math
import os
import subprocess
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PARAMS = os.path.join(HERE, "cases", "params_tt_design.txt")
PERIOD = 3.125e-9
STEP = PERIOD / 32


def ringing_fit(samples, step):
    """Frequency and signed Q of a sampled two-pole ringing.

    Samples of a damped sine obey x[n] = c1 x[n-1] + c2 x[n-2] with c1 = 2 r cos(w h) and
    c2 = -r^2, r = exp(-a h). Q is w / (2 a), negative for a growing ringing.
    """
    x = np.asarray(samples, dtype=float)
    if len(x) < 8 or not np.all(np.isfinite(x)):
        raise ValueError("too few or non-numeric samples")
    rows = np.column_stack([x[1:-1], x[:-2]])
    (c1, c2), *_ = np.linalg.lstsq(rows, x[2:], rcond=None)
    if c2 >= 0:
        raise ValueError("the samples do not ring")
    r = math.sqrt(-c2)
    angle = math.acos(max(-1.0, min(1.0, c1 / (2 * r))))
    w = angle / step
    a = -math.log(r) / step
    return w / (2 * math.pi), w / (2 * a)


def sources():
    package = os.path.join(ROOT, "model", "dibra_params.sv")
    blocks = sorted(p for p in glob.glob(os.path.join(ROOT, "model", "*.sv")) if p != package)
    return [package] + blocks


def compile_bench(folder, top):
    image = os.path.join(folder, top + ".vvp")
    files = sources() + [os.path.join(ROOT, "testbench", name + ".sv") for name in ("stimulus", top)]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + files,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("iverilog failed: " + result.stdout + result.stderr)
    return image


def pole_table(path):
    poles = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "code":
                poles[int(words[1])] = (float(words[2]), float(words[3]))
    return poles


class RingingFit(unittest.TestCase):
    """The fit itself, on ringing of known frequency and Q."""

    def ringing(self, f0, q, points=512):
        w = 2 * math.pi * f0
        a = w / (2 * q)
        t = np.arange(points) * STEP
        return 1e-3 * np.exp(-a * t) * np.cos(w * t + 0.3)

    def test_known_ringing(self):
        f0, q = ringing_fit(self.ringing(80.306e6, 89.6), STEP)
        self.assertAlmostEqual(f0 / 80.306e6, 1.0, delta=1e-6)
        self.assertAlmostEqual(q / 89.6, 1.0, delta=1e-6)

    def test_growing_ringing_reads_negative(self):
        f0, q = ringing_fit(self.ringing(105.7e6, -31.2), STEP)
        self.assertAlmostEqual(f0 / 105.7e6, 1.0, delta=1e-6)
        self.assertAlmostEqual(q / -31.2, 1.0, delta=1e-6)

    def test_q_not_halved_or_doubled(self):
        _, q = ringing_fit(self.ringing(80e6, 40), STEP)
        self.assertLess(abs(q - 40), 0.1)
        _, q = ringing_fit(self.ringing(80e6, 80), STEP)
        self.assertLess(abs(q - 80), 0.1)

    def test_no_ringing_fails(self):
        with self.assertRaises(ValueError):
            ringing_fit(np.exp(-np.arange(100) * 0.01), STEP)
        with self.assertRaises(ValueError):
            ringing_fit([1.0, float("nan")] * 10, STEP)


class FreeRinging(unittest.TestCase):
    """The resonator rings at the pole and Q of the parameter file, negative Q included."""

    @classmethod
    def setUpClass(cls):
        os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
        cls.folder = tempfile.mkdtemp(prefix="ringing_", dir=os.path.join(ROOT, "build"))
        cls.image = compile_bench(cls.folder, "ringing_tb")
        cls.poles = pole_table(PARAMS)

    def ring(self, code, params=PARAMS, steps=512, muted=False):
        out = os.path.join(self.folder, f"ring_{code}{'_muted' if muted else ''}.txt")
        result = subprocess.run(["vvp", "-n", self.image, f"+params={params}", f"+code={code}",
                                 f"+steps={steps}", f"+out={out}"] + (["+muted"] if muted else []),
                                capture_output=True, text=True)
        return result, out

    def muted_params(self):
        # muted poles 1% and 0.2% high at codes 0 and 31, with 1/Q raised by 0.02 and 0.06
        path = os.path.join(self.folder, "muted.txt")
        lines = []
        with open(PARAMS) as handle:
            for line in handle.read().splitlines():
                if not line.startswith("muted_code"):
                    lines.append(line)
        f0_0, q_0 = self.poles[0]
        f0_31, q_31 = self.poles[31]
        lines.append(f"muted_code 0 {f0_0 * 1.01:.9e} {1 / (1 / q_0 + 0.02):.9g}")
        lines.append(f"muted_code 31 {f0_31 * 1.002:.9e} {1 / (1 / q_31 + 0.06):.9g}")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path

    def test_muted_code_between_the_codes_read(self):
        # code 14 lies 14/31 of the way from code 0 to code 31
        result, out = self.ring(14, params=self.muted_params(), muted=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        f0, q = ringing_fit(np.loadtxt(out, comments="#"), STEP)
        weight = 14 / 31
        expected_f0 = self.poles[14][0] * (1.01 + (1.002 - 1.01) * weight)
        expected_q = 1 / (1 / self.poles[14][1] + 0.02 + (0.06 - 0.02) * weight)
        self.assertAlmostEqual(f0 / expected_f0, 1.0, delta=2e-4)
        self.assertAlmostEqual(q / expected_q, 1.0, delta=0.02)

    def test_mute_low_ignores_the_muted_poles(self):
        result, out = self.ring(14, params=self.muted_params())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        f0, q = ringing_fit(np.loadtxt(out, comments="#"), STEP)
        self.assertAlmostEqual(f0 / self.poles[14][0], 1.0, delta=2e-4)
        self.assertAlmostEqual(q / self.poles[14][1], 1.0, delta=0.02)

    def check_code(self, code):
        result, out = self.ring(code)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        f0, q = ringing_fit(np.loadtxt(out, comments="#"), STEP)
        expected_f0, expected_q = self.poles[code]
        self.assertAlmostEqual(f0 / expected_f0, 1.0, delta=1e-3)
        self.assertAlmostEqual(q / expected_q, 1.0, delta=0.02)

    def test_code_14_positive_q(self):
        self.check_code(14)

    def test_code_31_lowest_q(self):
        self.check_code(31)

    def test_code_0_negative_q(self):
        self.check_code(0)

    def test_code_9_nearly_lossless(self):
        self.check_code(9)

    def broken(self, name, edit):
        path = os.path.join(self.folder, name)
        with open(PARAMS) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join(edit(lines)) + "\n")
        return path

    def assert_stops(self, params, message):
        result = subprocess.run(["vvp", "-n", self.image, f"+params={params}", "+code=14", "+steps=16",
                                 "+out=" + os.path.join(self.folder, "stopped.txt")],
                                capture_output=True, text=True)
        output = result.stdout + result.stderr
        self.assertNotEqual(result.returncode, 0, output)
        self.assertIn("FATAL", output)
        self.assertIn(message, output)

    def test_missing_file_stops(self):
        self.assert_stops(os.path.join(self.folder, "none.txt"), "cannot open")

    def test_missing_entry_stops(self):
        path = self.broken("no_delay.txt", lambda lines: [l for l in lines if not l.startswith("loop_delay_s")])
        self.assert_stops(path, "no loop_delay_s")

    def test_missing_code_stops(self):
        path = self.broken("no_code.txt", lambda lines: [l for l in lines if not l.startswith("code 30 ")])
        self.assert_stops(path, "no line for code 30")

    def test_one_muted_code_stops(self):
        path = self.broken("one_muted.txt", lambda lines: [l for l in lines if not l.startswith("muted_code 31 ")])
        self.assert_stops(path, "at least two muted_code lines")

    def test_falling_muted_codes_stop(self):
        def swap(lines):
            kept = [l for l in lines if not l.startswith("muted_code")]
            muted = [l for l in lines if l.startswith("muted_code")]
            return kept + muted[::-1]
        self.assert_stops(self.broken("falling_muted.txt", swap), "muted codes must rise")

    def test_unknown_name_stops(self):
        path = self.broken("unknown.txt", lambda lines: lines + ["sum_k3 0.1"])
        self.assert_stops(path, "unknown name sum_k3")

    def test_garbled_number_stops(self):
        path = self.broken("garbled.txt", lambda lines: [l.replace("sum_k2 -1.25", "sum_k2 -1.2S") for l in lines])
        self.assert_stops(path, "-1.2S is not a number")

    def test_short_entry_stops(self):
        path = self.broken("short.txt", lambda lines: [l.replace("-0.15 0 0.15", "-0.15 0") for l in lines])
        self.assert_stops(path, "takes 3 values")

    def test_transfer_against_its_gm_stops(self):
        path = self.broken("sign.txt", lambda lines: [l.replace("ota1_gm_s 0.00035", "ota1_gm_s -0.00035") for l in lines])
        self.assert_stops(path, "differ in sign")

    def test_no_params_argument_stops(self):
        result = subprocess.run(["vvp", "-n", self.image, "+code=14", "+steps=16",
                                 "+out=" + os.path.join(self.folder, "stopped.txt")],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no +params=PATH", result.stdout + result.stderr)


class PulseResponse(unittest.TestCase):
    """From a code step to the quantizer the loop filter reads z^-2 / (1 + z^-2) in steps of
    delta / 2, with a lossless pole at 80 MHz and linear transfers."""

    @classmethod
    def setUpClass(cls):
        os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
        cls.folder = tempfile.mkdtemp(prefix="pulse_", dir=os.path.join(ROOT, "build"))
        cls.image = compile_bench(cls.folder, "pulse_tb")

    def response(self, edit=lambda words: words):
        gm = {"gm_in_transfer": 1.043e-4, "ota1_transfer": 3.5e-4, "ota2_transfer": -3.5e-4}
        lines = []
        with open(PARAMS) as handle:
            for line in handle:
                words = line.split()
                if words and words[0] in gm:
                    volts = [float(v) for v in words[1::2]]
                    words = [words[0]] + [f"{v:g} {gm[words[0]] * v:.9e}" for v in volts]
                elif words[:2] == ["code", "14"]:
                    words = ["code", "14", "8.0e7", "1e9"]
                lines.append(" ".join(edit(words)))
        path = os.path.join(self.folder, "pulse.txt")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        result = subprocess.run(["vvp", "-n", self.image, f"+params={path}"], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        samples = {}
        for line in result.stdout.splitlines():
            words = line.split()
            if words[:1] == ["sample"]:
                samples[int(words[1])] = float(words[2])
        # decided at edge 3, a step of 6 codes, delta / 2 = 75 mV a code
        return np.array([samples[n] for n in range(4, 12)]) / (6 * 0.075)

    def test_ideal_response(self):
        expected = np.array([0, 1, 0, -1, 0, 1, 0, -1])
        response = self.response()
        self.assertLess(np.max(np.abs(response - expected)), 0.05, response)

    def test_swapped_direct_cells_are_seen(self):
        def swap(words):
            if words[:1] == ["direct_unit_v"]:
                return [words[0]] + [str(-float(v)) for v in words[1:]]
            return words
        response = self.response(swap)
        self.assertGreater(abs(response[0]), 0.1, response)



class SwitchCharge(unittest.TestCase):
    """The charge of the DAC switch nodes follows node 1 and raises the aliased third harmonic."""

    @classmethod
    def setUpClass(cls):
        import sys
        sys.path.insert(0, os.path.join(ROOT, "scripts"))
        import sndr
        cls.sndr = sndr
        os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
        cls.folder = tempfile.mkdtemp(prefix="switch_", dir=os.path.join(ROOT, "build"))
        cls.image = compile_bench(cls.folder, "record_tb")

    def third(self, switch_c):
        path = os.path.join(self.folder, f"params_{switch_c:g}.txt")
        with open(PARAMS) as handle:
            lines = [l for l in handle.read().splitlines() if not l.startswith("dac_switch_c_f")]
        with open(path, "w") as handle:
            handle.write("\n".join(lines + [f"dac_switch_c_f {switch_c:g}"]) + "\n")
        out = os.path.join(self.folder, f"codes_{switch_c:g}.txt")
        frequency = 513 / (2048 * 3.125e-9)
        result = subprocess.run(["vvp", "-n", self.image, f"+params={path}", "+code=14",
                                 f"+amplitude={0.4 * 10 ** (-2 / 20)}", f"+frequency={frequency}",
                                 "+from=64", "+points=2048", "+release=0", f"+out={out}"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        result = self.sndr.spectrum(np.loadtxt(out), 513, 3.125e-9)
        return result["harmonics"][3]["dbc"]

    def test_switch_charge_raises_the_third(self):
        # 40 fF a cell against none, at -2 dBFS on the hand-made tt file
        self.assertGreater(self.third(40e-15) - self.third(0.0), 6.0)

if __name__ == "__main__":
    unittest.main()
