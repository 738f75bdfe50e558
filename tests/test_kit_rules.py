"""Known-answer layouts for the kit rule script."""

import json
import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "kit_rules"
SCRIPT = ROOT / "tools" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "tools"))

import kit_rules  # noqa: E402

# Keep the cases' own layer numbers apart from the script's lookup in the kit, so that a swapped
# layer in either shows up as a wrong answer.
LAYERS = {name: tuple(pair) for name, pair in json.loads((CASES / "layers.json").read_text()).items()}

TIE_PSD_MARGIN = 0.07
CONTACT = 0.16
WORST_TOLERANCE = 0.005
AREA_TOLERANCE = 0.01


def load_cases(name):
    return json.loads((CASES / name).read_text())


def write_gds(path, cell_name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer_name, left, bottom, right, top in shapes:
        if layer_name == "tie":
            middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
            boxes = [
                ("Activ", db.DBox(left, bottom, right, top)),
                ("pSD", db.DBox(left, bottom, right, top).enlarged(TIE_PSD_MARGIN, TIE_PSD_MARGIN)),
                ("Cont", db.DBox(middle_x - CONTACT / 2, middle_y - CONTACT / 2,
                                 middle_x + CONTACT / 2, middle_y + CONTACT / 2)),
            ]
        else:
            boxes = [(layer_name, db.DBox(left, bottom, right, top))]
        for name, box in boxes:
            cell.shapes(layout.layer(*LAYERS[name])).insert(box)
    layout.write(str(path))
    return path


def run_script(*arguments, environment=None):
    completed = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                               capture_output=True, text=True, env=environment or dict(os.environ),
                               timeout=300)
    return completed.returncode, completed.stdout + completed.stderr


# Mirror a case about the line x = y, which keeps every width, space and run
def transposed(shapes):
    return [[layer, bottom, left, top, right] for layer, left, bottom, right, top in shapes]


def summary_lines(output):
    return [line for line in output.splitlines() if line.startswith("all ")]


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="kit_rules_"))
        self.addCleanup(shutil.rmtree, self.folder, ignore_errors=True)

    def case_gds(self, file_name, cell_name, section="cells", along_x=False):
        shapes = load_cases(file_name)[section][cell_name]["shapes"]
        if along_x:
            shapes = transposed(shapes)
            self.assertTrue(any(right - left > top - bottom for _, left, bottom, right, top in shapes),
                            f"{cell_name} has no line along x once transposed")
        return write_gds(self.folder / f"{cell_name}.gds", cell_name, shapes)


class KnownAnswerTests(Scratch):
    kit = None

    @classmethod
    def setUpClass(cls):
        cls.kit = kit_rules.load_kit()

    def check_cell(self, file_name, cell_name, along_x=False):
        print(f"checking {cell_name}" + (" along x" if along_x else ""))
        expect = load_cases(file_name)["cells"][cell_name]["expect"]
        results = kit_rules.measure_file(self.case_gds(file_name, cell_name, along_x=along_x), self.kit)
        self.assertEqual([result.rule for result in results], kit_rules.RULE_NAMES)
        for result in results:
            wanted = expect.get(result.rule, {"verdict": "pass", "worst": None})
            with self.subTest(rule=result.rule):
                self.assertEqual("pass" if result.passed else "fail", wanted["verdict"], result.detail)
                worst = wanted["worst"]
                if worst is None:
                    self.assertIsNone(result.worst, result.detail)
                elif worst == "inf":
                    self.assertTrue(math.isinf(result.worst), result.worst)
                else:
                    self.assertIsNotNone(result.worst, result.detail)
                    self.assertAlmostEqual(result.worst, worst, delta=WORST_TOLERANCE)
                if "uncovered" in wanted:
                    self.assertAlmostEqual(result.uncovered, wanted["uncovered"], delta=AREA_TOLERANCE)
                if "misses" in wanted:
                    self.assertEqual(result.misses, wanted["misses"])


def add_known_answers(file_name, along_x=False):
    for cell_name in load_cases(file_name)["cells"]:
        def test(self, cell_name=cell_name):
            self.check_cell(file_name, cell_name, along_x)
        setattr(KnownAnswerTests, f"test_{cell_name}" + ("_along_x" if along_x else ""), test)


# Run the spacing cases along both axes, since a script that measured only one direction of
# edges would pass every case drawn along the other.
add_known_answers("latchup.json")
add_known_answers("spacing.json")
add_known_answers("spacing.json", along_x=True)


class OrderTests(Scratch):
    def check_both_orders(self, file_name, first, second):
        print(f"checking the worst of {first} and {second} in both orders")
        paths = [self.case_gds(file_name, first), self.case_gds(file_name, second)]
        code, forward = run_script(*paths)
        code_back, backward = run_script(*reversed(paths))
        self.assertEqual(code, 1, forward)
        self.assertEqual(code_back, 1, backward)
        self.assertEqual(summary_lines(forward), summary_lines(backward))
        return summary_lines(forward)

    def test_latchup_worst_over_cells(self):
        lines = self.check_both_orders("latchup.json", "lu_tie_19", "lu_tie_21")
        line = next(line for line in lines if " LU.b " in line)
        self.assertIn("21.000 um", line)
        self.assertIn("in lu_tie_21", line)

    def test_spacing_worst_over_cells(self):
        lines = self.check_both_orders("spacing.json", "m1e_missed", "m1e_two_near_left")
        line = next(line for line in lines if " M1.e " in line)
        self.assertIn("0.200 um", line)
        self.assertIn("in m1e_two_near_left", line)

    def test_equal_worst_picks_the_same_cell(self):
        lines = self.check_both_orders("spacing.json", "m1e_two_near_right", "m1e_two_near_left")
        line = next(line for line in lines if " M1.e " in line)
        self.assertIn("in m1e_two_near_left", line)


class ExitCodeTests(Scratch):
    def test_pass_gives_zero(self):
        print("checking the exit code of a passing cell")
        code, output = run_script(self.case_gds("latchup.json", "lu_tie_19"))
        self.assertEqual(code, 0, output)
        self.assertEqual(len([line for line in output.splitlines() if line.startswith("lu_tie_19 ")]),
                         len(kit_rules.RULE_NAMES))

    def test_miss_gives_one(self):
        print("checking the exit code of a failing cell")
        code, output = run_script(self.case_gds("spacing.json", "tm2_missed"))
        self.assertEqual(code, 1, output)
        self.assertIn("TM2.bR  FAIL", output)


class CannotRunTests(Scratch):
    def assert_cannot_run(self, *arguments, environment=None, message=""):
        code, output = run_script(*arguments, environment=environment)
        self.assertEqual(code, 2, output)
        self.assertIn("ERROR", output)
        self.assertIn(message, output)
        self.assertNotIn("kit_rules: pass", output)
        return output

    def test_missing_file(self):
        print("checking a missing GDS")
        self.assert_cannot_run(self.folder / "absent.gds", message="no such file")

    def test_no_file_given(self):
        print("checking a call without GDS")
        self.assert_cannot_run(message="no GDS given")

    def test_empty_file(self):
        print("checking an empty file")
        path = self.folder / "empty.gds"
        path.write_bytes(b"")
        self.assert_cannot_run(path, message="not a GDS stream")

    def test_random_bytes(self):
        print("checking a file of random bytes")
        path = self.folder / "noise.gds"
        path.write_bytes(random.Random(11).randbytes(4000))
        self.assert_cannot_run(path, message="not a GDS stream")

    def test_garbled_records(self):
        print("checking a GDS with garbled records after its header")
        good = self.case_gds("latchup.json", "lu_tie_19").read_bytes()
        path = self.folder / "garbled.gds"
        path.write_bytes(good[:40] + random.Random(12).randbytes(len(good) - 40))
        self.assert_cannot_run(path, message="unreadable GDS")

    def test_truncated(self):
        print("checking a truncated GDS")
        good = self.case_gds("latchup.json", "lu_tie_19").read_bytes()
        path = self.folder / "truncated.gds"
        path.write_bytes(good[: len(good) // 2])
        self.assert_cannot_run(path, message="unreadable GDS")

    def test_no_cell(self):
        print("checking a GDS without a cell")
        path = self.folder / "bare.gds"
        db.Layout().write(str(path))
        self.assert_cannot_run(path, message="no cell")

    def test_unchecked_layer_only(self):
        print("checking a cell drawn only on layers that are not checked")
        path = self.case_gds("spacing.json", "unchecked_layer_only", section="cannot_run")
        self.assert_cannot_run(path, message="no shapes on any layer that is checked")

    def test_good_and_missing_file(self):
        print("checking that a missing file fails a run with a good one")
        output = self.assert_cannot_run(self.case_gds("latchup.json", "lu_tie_19"), self.folder / "absent.gds",
                                        message="no such file")
        self.assertIn("lu_tie_19    LU.b    pass", output)

    def test_no_pdk_root(self):
        print("checking a run without PDK_ROOT")
        environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
        self.assert_cannot_run(self.case_gds("latchup.json", "lu_tie_19"), environment=environment,
                               message="PDK_ROOT is not set")

    def test_wrong_kit(self):
        print("checking a run against a kit that is not there")
        (self.folder / "nokit").mkdir()
        environment = dict(os.environ, PDK_ROOT=str(self.folder / "nokit"))
        self.assert_cannot_run(self.case_gds("latchup.json", "lu_tie_19"), environment=environment,
                               message="layer properties")

    def fake_kit(self, edit_layers=None, edit_rules=None):
        real = Path(os.environ["PDK_ROOT"])
        root = self.folder / "kit"
        for relative in (kit_rules.LAYER_FILE, kit_rules.RULE_FILE):
            (root / relative).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(real / relative, root / relative)
        if edit_layers:
            path = root / kit_rules.LAYER_FILE
            path.write_text(edit_layers(path.read_text()))
        if edit_rules:
            path = root / kit_rules.RULE_FILE
            values = json.loads(path.read_text())
            edit_rules(values["drc_rules"])
            path.write_text(json.dumps(values))
        return dict(os.environ, PDK_ROOT=str(root))

    def test_copied_kit_runs(self):
        print("checking that an unedited copy of the kit's files runs")
        code, output = run_script(self.case_gds("latchup.json", "lu_tie_19"), environment=self.fake_kit())
        self.assertEqual(code, 0, output)

    def test_layer_missing_from_kit(self):
        print("checking a kit without Metal3.drawing")
        environment = self.fake_kit(edit_layers=lambda text: text.replace("<name>Metal3.drawing</name>",
                                                                          "<name>Metal3.renamed</name>"))
        self.assert_cannot_run(self.case_gds("spacing.json", "m3e_met"), environment=environment,
                               message="Metal3.drawing")

    def test_kit_bound_differs(self):
        print("checking a kit whose M1.e space differs from the specification")
        environment = self.fake_kit(edit_rules=lambda rules: rules.update(M1_e=0.44))
        self.assert_cannot_run(self.case_gds("spacing.json", "m1e_met"), environment=environment,
                               message="M1_e")


if __name__ == "__main__":
    unittest.main()
