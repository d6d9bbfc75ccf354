#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# test_merge_parallel.py   Tests of the parallel-device merge
# -----------------------------------------------------------------------------
import os
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.realpath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(ROOT, "tests", "cases", "merge")
sys.path.insert(0, HERE)
import merge_parallel  # noqa: E402


def run(source):
    with tempfile.TemporaryDirectory() as folder:
        target = os.path.join(folder, "out.spice")
        done = subprocess.run([sys.executable, os.path.join(HERE, "merge_parallel.py"), source, target],
                              capture_output=True, text=True)
        text = open(target).read() if os.path.exists(target) else ""
    return done, text


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


class Merge(unittest.TestCase):
    def test_parallel_switches(self):
        done, text = run(os.path.join(CASES, "parallel.spice"))
        self.assertEqual(done.returncode, 0, done.stderr)
        found = devices(text)
        narrow = [d for d in found if "w=0.42" in d]
        self.assertEqual(len(narrow), 1)
        self.assertIn("m=4", narrow[0])                       # 1 + 1 (exchanged) + 2
        self.assertEqual(narrow[0][1:5], ["vss", "g", "x", "vss"])
        self.assertIn("ad=0.2", narrow[0])                    # drain area follows the drain
        self.assertIn("as=0.122", narrow[0])
        wide = [d for d in found if "w=0.84" in d]
        self.assertEqual(len(wide), 1)
        self.assertIn("m=1", wide[0])

    def test_capacitor_plates_kept_apart(self):
        _, text = run(os.path.join(CASES, "parallel.spice"))
        mims = [d for d in devices(text) if "sky130_fd_pr__cap_mim_m3_1" in d]
        self.assertEqual(sorted((d[1], d[2], d[-1]) for d in mims), [("a", "x", "m=2"), ("x", "a", "m=1")])

    def test_wires_copied(self):
        _, text = run(os.path.join(CASES, "parallel.spice"))
        self.assertIn("Cw0 a vss 1.5e-15", text)
        self.assertIn("* parallel devices merged by layout/merge_parallel.py: 7 kit devices as 4", text)

    def test_no_model_fails(self):
        done, _ = run(os.path.join(CASES, "no_model.spice"))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no kit model", done.stderr)

    def test_missing_file_fails(self):
        done, _ = run(os.path.join(CASES, "absent.spice"))
        self.assertNotEqual(done.returncode, 0)

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge([".subckt a x\n", "X0 x x x x sky130_fd_pr__nfet_01v8 w=1 l=1\n"])


if __name__ == "__main__":
    unittest.main()
