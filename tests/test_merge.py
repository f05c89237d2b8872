"""Tests of the finger merge of the extracted driver."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

HERE = Path(__file__).parent
SCRIPT = HERE.parent / "layout" / "merge.py"


def finger(name, drain, gate, source, bulk="vss", width="10u", length="1u", ad="1.9p", area="1.9p", perimeter_d="10.4u",
           perimeter_s="10.4u", model="sg13_hv_nmos"):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={perimeter_d} as={area} ps={perimeter_s} "
            f"w={width} l={length} pre_layout=0")


def run(body, text=None, environment=None):
    folder = Path(tempfile.mkdtemp(prefix="merge_"))
    source = folder / "extracted.spice"
    target = folder / "merged.spice"
    if text is None:
        text = "* cell, extracted by Magic\n.subckt cell a b c vss\n" + "\n".join(body) + "\n.ends cell\n"
    source.write_text(text)
    print(f"  case: {folder.name}")
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True,
                          env=os.environ | (environment or {}))
    devices = {}
    if done.returncode == 0:
        for line in target.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].startswith("X") and fields[5].startswith("sg13"):
                devices[fields[0]] = (fields[1:5], dict(item.split("=") for item in fields[6:]))
    return done, devices, target


def number(text):
    scale = {"u": 1e-6, "p": 1e-12}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


class Merge(unittest.TestCase):
    def test_parallel_fingers_become_one_device(self):
        done, devices, _ = run([finger("X1", "a", "b", "vss"), finger("X2", "a", "b", "vss"), finger("X3", "a", "b", "vss")])
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(list(devices), ["X1"])
        nets, parameters = devices["X1"]
        self.assertEqual(nets, ["a", "b", "vss", "vss"])
        self.assertEqual(parameters["ng"], "3")
        self.assertAlmostEqual(number(parameters["w"]), 30e-6)
        self.assertAlmostEqual(number(parameters["ad"]), 5.7e-12)

    def test_flipped_finger_swaps_its_areas(self):
        # Two fingers drain on a, one with drain and source the other way round
        body = [finger("X1", "a", "b", "vss", ad="1p", area="3p"), finger("X2", "a", "b", "vss", ad="1p", area="3p"),
                finger("X3", "vss", "b", "a", ad="3p", area="1p")]
        done, devices, _ = run(body)
        self.assertEqual(done.returncode, 0, done.stderr)
        nets, parameters = devices["X1"]
        self.assertEqual(nets[0], "a")
        self.assertAlmostEqual(number(parameters["ad"]), 3e-12)
        self.assertAlmostEqual(number(parameters["as"]), 9e-12)

    def test_tie_keeps_the_first_finger_in_every_process(self):
        print("  case: two fingers the opposite way round, under eight hash seeds")
        body = [finger("X1", "vss", "b", "a", ad="1p", area="3p"), finger("X2", "a", "b", "vss", ad="2p", area="5p")]
        texts = set()
        for seed in range(8):
            done, devices, target = run(body, environment={"PYTHONHASHSEED": str(seed)})
            self.assertEqual(done.returncode, 0, done.stderr)
            nets, parameters = devices["X1"]
            self.assertEqual(nets[0], "vss")
            self.assertAlmostEqual(number(parameters["ad"]), 6e-12)
            self.assertAlmostEqual(number(parameters["as"]), 5e-12)
            texts.add(target.read_text())
        self.assertEqual(len(texts), 1)

    def test_other_gate_length_or_width_stays_apart(self):
        body = [finger("X1", "a", "b", "vss"), finger("X2", "a", "c", "vss"), finger("X3", "a", "b", "vss", length="2u"),
                finger("X4", "a", "b", "vss", width="5u"), finger("X5", "a", "b", "vss", bulk="c")]
        done, devices, _ = run(body)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(sorted(devices), ["X1", "X2", "X3", "X4", "X5"])
        self.assertTrue(all(parameters["ng"] == "1" for _, parameters in devices.values()))

    def test_other_elements_kept(self):
        body = [finger("X1", "a", "b", "vss"), "X2 a c vss rppd l=38u w=1u", "C1 a vss 2e-15", "Rfloat0 n1 0 1e15",
                finger("X3", "a", "b", "vss")]
        done, _, target = run(body)
        self.assertEqual(done.returncode, 0, done.stderr)
        text = target.read_text()
        for line in body[1:4]:
            self.assertIn(line, text)
        self.assertEqual(text.count("sg13_hv_nmos"), 1)

    def test_garbled_line_fails(self):
        done, _, _ = run([finger("X1", "a", "b", "vss") + " stray"])
        self.assertNotEqual(done.returncode, 0)

    def test_missing_file_fails(self):
        done = subprocess.run([sys.executable, str(SCRIPT), "/nonexistent/extracted.spice", "/tmp/merged.spice"],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)

    def test_no_subcircuit_fails(self):
        done, _, _ = run([], text="* empty\nX1 a b c vss sg13_hv_nmos w=1u l=1u\n")
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
