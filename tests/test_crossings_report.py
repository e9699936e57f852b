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


def table_file(text):
    path = Path(tempfile.mkdtemp()) / "table.md"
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


if __name__ == "__main__":
    unittest.main()
