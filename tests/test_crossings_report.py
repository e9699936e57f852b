# ==============================================================================
# test_crossings_report.py  Crossings table read from signoff sim output
# ==============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "crossings"))
import report  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residue step error | at most 0.2 | 0.12932 | % | fast | 0.12932 | 0.12932 | met on the schematic |
| op-amp supply current | at most 400 | 581.91 | uA | fast | 581.91 | 581.91 | missed on the schematic |
"""


VALUES = """row,where,value,unit,netlist
residue_gain,tt_low_hot,0.20555395708,%,layout
residue_gain,ss_low_hot,0.19123801142,%,layout
"""


def table_file(text, name="table.md"):
    path = Path(tempfile.mkdtemp()) / name
    path.write_text(text)
    return path


class ReadTable(unittest.TestCase):

    def test_rows_in_order_with_status(self):
        rows = report.read_table(table_file(TABLE))
        self.assertEqual(len(rows), 2)
        self.assertEqual(rows[0], ["residue step error", "at most 0.2", "0.12932", "%", "met on the schematic"])
        self.assertEqual(rows[1][4], "missed on the schematic")

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            report.read_table(Path(tempfile.mkdtemp()) / "table.md")

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            report.read_table(table_file(TABLE + "| cut | short |\n"))

    def test_empty_table_fails(self):
        with self.assertRaises(ValueError):
            report.read_table(table_file(TABLE.splitlines()[0] + "\n"))

    def test_missing_case_fails(self):
        with self.assertRaises(OSError):
            report.write_report(tempfile.mkdtemp(), Path(tempfile.mkdtemp()) / "crossings.rst")


class ReadValues(unittest.TestCase):

    def test_values_in_order(self):
        values = report.read_values(table_file(VALUES, "values.csv"))
        self.assertEqual(values[0], ("residue_gain", "tt_low_hot", 0.20555395708, "%", "layout"))
        self.assertEqual(values[1][1], "ss_low_hot")
        self.assertAlmostEqual(values[1][2], 0.19123801142)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            report.read_values(Path(tempfile.mkdtemp()) / "values.csv")

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            report.read_values(table_file(VALUES + "residue_gain,fast\n", "values.csv"))

    def test_value_not_a_number_fails(self):
        with self.assertRaises(ValueError):
            report.read_values(table_file(VALUES + "residue_gain,fast,nan%,%,layout\n", "values.csv"))

    def test_header_only_fails(self):
        with self.assertRaises(ValueError):
            report.read_values(table_file(VALUES.splitlines()[0] + "\n", "values.csv"))


class Judge(unittest.TestCase):

    def test_upper_bound(self):
        self.assertTrue(report.judge("at most 0.2", 0.1))
        self.assertFalse(report.judge("at most 0.2", 0.4))

    def test_lower_bound(self):
        self.assertTrue(report.judge("at least 66", 67.3))
        self.assertFalse(report.judge("at least 66", 33))

    def test_window(self):
        self.assertTrue(report.judge("at least 0.22, at most 0.28", 0.25))
        self.assertFalse(report.judge("at least 0.22, at most 0.28", 0.11))
        self.assertFalse(report.judge("at least 0.22, at most 0.28", 0.56))

    def test_unread_limit_fails(self):
        with self.assertRaises(ValueError):
            report.judge("below 0.2", 0.1)


class StageSection(unittest.TestCase):

    def folder(self, values):
        folder = Path(tempfile.mkdtemp())
        spec = folder / report.STAGE / "spec"
        spec.mkdir(parents=True)
        (folder / f"{report.STAGE}.command").write_text("signoff sim crossings/residue_stage.toml residue\n")
        (spec / "table.md").write_text(TABLE.splitlines()[0] + "\n" + TABLE.splitlines()[1] + "\n"
                                       + TABLE.splitlines()[2] + "\n")
        (spec / "values.csv").write_text(values)
        return folder

    def test_each_corner_judged(self):
        titles = {"tt_low_hot": "tt, 1.08 V, 85 C, typical passives",
                  "ss_low_hot": "ss, 1.08 V, 85 C, wcs passives"}
        text = "\n".join(report.stage_section(self.folder(VALUES), 7, titles))
        self.assertIn("   * - tt_low_hot\n     - tt, 1.08 V, 85 C, typical passives\n     - 0.2056 %\n"
                      "     - missed, layout", text)
        self.assertIn("   * - ss_low_hot\n     - ss, 1.08 V, 85 C, wcs passives\n     - 0.1912 %\n"
                      "     - met, layout", text)

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            report.stage_section(self.folder(VALUES), 7, {"tt_low_hot": "tt"})

    def test_configuration_titles(self):
        titles = report.corner_titles(report.STAGE_CONFIG)
        self.assertEqual(titles["ss_low_hot"], "ss, 1.08 V, 85 C, wcs passives")
        self.assertEqual(titles["typical"], "tt, 1.20 V, 27 C, typical passives")
        self.assertEqual(titles["fast"], "ff, 1.32 V, 85 C, bcs passives")


if __name__ == "__main__":
    unittest.main()
