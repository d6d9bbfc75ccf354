#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# test_merge_parallel.py   Tests of the parallel-device merge
# -----------------------------------------------------------------------------
import os
import re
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
        text = ""
        if os.path.exists(target):
            with open(target) as f:
                text = f.read()
    return done, text


def kit_lib():
    """The kit's ngspice model library; a missing PDK_ROOT or library fails the test."""
    path = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "ngspice",
                        "sky130.lib.spice")
    if not os.path.isfile(path):
        raise AssertionError(f"the kit's model library {path} is missing (PDK_ROOT)")
    return path


# Pins of tests/cases/merge/kit_models.spice: each holds one kit model's parallel group.
# (model, pin, DC level in V); the MIM group is read by its current at 1 GHz, the others at DC.
GROUPS = (("sky130_fd_pr__nfet_01v8", "n", 1.0), ("sky130_fd_pr__nfet_01v8_lvt", "nl", 1.0),
          ("sky130_fd_pr__pfet_01v8", "p", 0.8), ("sky130_fd_pr__pfet_01v8_lvt", "pl", 0.8),
          ("sky130_fd_pr__cap_mim_m3_1", "cap", 0.0), ("sky130_fd_pr__res_xhigh_po_0p35", "rx", 1.0),
          ("sky130_fd_pr__res_high_po_5p73", "rh", 1.0))
PINS = "n nl p pl cap rx rh vdd vss"


def group_currents(apart, merged):
    """{pin: (current of the devices apart, current of the group merged)} from one ngspice run at
    tt, 27 C: DC currents from an operating point, the MIM pin's from an AC run at 1 GHz."""
    lines = ["* kit model groups, apart and merged", f".lib {kit_lib()} tt", ".temp 27",
             ".include apart.spice", ".include merged.spice", "Vdd vdd 0 1.8"]
    for copy, name in (("a", "group_apart"), ("m", "group")):
        nodes = " ".join(f"{pin}_{copy}" for pin in PINS.split()[:-2])
        lines.append(f"X{copy} {nodes} vdd 0 {name}")
        lines += [f"V{pin}_{copy} {pin}_{copy} 0 dc {level} ac {1 if pin == 'cap' else 0}" for _, pin, level in GROUPS]
    lines += [".control", "op"]
    lines += [f"echo \"current {pin} $&v{pin}_a#branch $&v{pin}_m#branch\"" for _, pin, _ in GROUPS if pin != "cap"]
    lines += ["ac lin 1 1e9 1e9", "let ia = mag(vcap_a#branch)", "let im = mag(vcap_m#branch)",
              "echo \"current cap $&ia $&im\"", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "apart.spice"), "w") as f:
            f.write(re.sub(r"(?m)^(\.subckt|\.ends) group\b", r"\1 group_apart", apart))
        with open(os.path.join(folder, "merged.spice"), "w") as f:
            f.write(merged)
        with open(os.path.join(folder, "deck.sp"), "w") as f:
            f.write("\n".join(lines) + "\n")
        with open(os.path.join(folder, ".spiceinit"), "w") as f:
            f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=300, env=dict(os.environ, SPICE_USERINIT_DIR=folder))
    found = {m[1]: (float(m[2]), float(m[3]))
             for m in re.finditer(r"(?m)^current (\w+) (\S+) (\S+)\s*$", done.stdout)}
    if done.returncode != 0 or len(found) != len(GROUPS):
        raise AssertionError(f"ngspice exit {done.returncode}, {len(found)} of {len(GROUPS)} groups read:\n"
                             + done.stdout[-2000:] + done.stderr[-2000:])
    return found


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
        self.assertIn("* parallel MOS and MIM devices merged by layout/merge_parallel.py: 7 kit devices as 4, "
                      "poly resistors apart", text)

    def test_resistors_written_apart(self):
        lines = merge_parallel.merge([".subckt r a b\n",
                                      "X0 a b b sky130_fd_pr__res_xhigh_po_0p35 l=8\n",
                                      "X1 a b b sky130_fd_pr__res_xhigh_po_0p35 l=8 m=2\n",
                                      "X2 a b b sky130_fd_pr__res_high_po_5p73 l=0.51\n",
                                      "X3 a b b sky130_fd_pr__res_high_po_5p73 l=0.51\n", ".ends r\n"])
        found = [line.split() for line in lines if line.startswith("X")]
        self.assertEqual([d[0] for d in found], ["X0", "X1", "X1_2", "X2", "X3"])
        self.assertFalse(any(word.startswith("m=") for d in found for word in d))

    def test_resistor_with_part_of_a_device_fails(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge([".subckt r a b\n", "X0 a b b sky130_fd_pr__res_xhigh_po_0p35 l=8 m=1.5\n",
                                  ".ends r\n"])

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


class KitModels(unittest.TestCase):
    """Each kit model's parallel group, merged, simulated against the same devices apart."""

    @classmethod
    def setUpClass(cls):
        source = os.path.join(CASES, "kit_models.spice")
        with open(source) as f:
            cls.apart = f.read()
        done, cls.merged = run(source)
        if done.returncode != 0:
            raise AssertionError(done.stderr)
        cls.currents = group_currents(cls.apart, cls.merged)

    def test_case_holds_every_model_of_the_extraction(self):
        extracted = os.path.join(ROOT, "build", "magic", "ring_active.spice")
        self.assertTrue(os.path.isfile(extracted), f"{extracted} is missing (make netlist)")
        with open(extracted) as f:
            models = set(re.findall(r"sky130_fd_pr__\w+", f.read()))
        self.assertTrue(models, "the extraction holds no kit device")
        self.assertEqual(models - {model for model, _, _ in GROUPS}, set())
        self.assertEqual({model for model, _, _ in GROUPS} - set(re.findall(r"sky130_fd_pr__\w+", self.apart)), set())

    def test_groups_draw_what_their_devices_draw(self):
        for model, pin, _ in GROUPS:
            apart, merged = self.currents[pin]
            with self.subTest(model=model):
                self.assertGreater(abs(apart), 1e-7, "the group draws no current")
                self.assertAlmostEqual(merged / apart, 1.0, delta=1e-6)


if __name__ == "__main__":
    unittest.main()
