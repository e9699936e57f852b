#!/usr/bin/env python3
# ==============================================================================
# report.py  Crossings table for the documents from signoff sim output
# ==============================================================================
"""Collects the tables that signoff sim wrote for each crossing into doc/crossings.rst."""

import csv
import pathlib
import sys
import tomllib

CASES = [
    ("slow_hot", "slow process, 1.08 V, 85 C"),
    ("fast_hot_low", "fast process, 1.08 V, 85 C"),
    ("fast_cold_high", "fast process, 1.32 V, -40 C"),
    ("slow_bcs", "slow MOS with bcs resistors and capacitors, 1.08 V, -40 C"),
    ("fast_wcs", "fast MOS with wcs resistors and capacitors, 1.32 V, 85 C"),
]


STAGE = "residue_stage"
STAGE_CONFIG = pathlib.Path(__file__).resolve().parent / "residue_stage.toml"
PASSIVES = {None: "typical passives", "wcs": "wcs passives", "bcs": "bcs passives"}


def read_values(path):
    """Rows of a signoff values.csv as (row, where, value, unit, netlist)."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: unexpected header")
    if len(lines) < 2:
        raise ValueError(f"{path}: no values")
    values = []
    for line in lines[1:]:
        if len(line) != 5:
            raise ValueError(f"{path}: garbled line {line!r}")
        try:
            number = float(line[2])
        except ValueError:
            raise ValueError(f"{path}: value {line[2]!r} is not a number") from None
        values.append((line[0], line[1], number, line[3], line[4]))
    return values


def judge(limit, value):
    """True when value holds the limit text of a table ("at least A, at most B")."""
    bounds = {}
    for part in limit.split(","):
        words = part.split()
        if len(words) != 3 or words[0] != "at" or words[1] not in ("least", "most"):
            raise ValueError(f"unread limit {limit!r}")
        bounds[words[1]] = float(words[2])
    return value >= bounds.get("least", value) and value <= bounds.get("most", value)


def corner_titles(config):
    """Process, supply, temperature and passives of each corner of a configuration and its includes."""
    data = tomllib.loads(pathlib.Path(config).read_text())
    corners = list(data.get("corner", []))
    if "include" in data:
        root = pathlib.Path(config).resolve().parents[1]
        corners += tomllib.loads((root / data["include"]).read_text()).get("corner", [])
    return {corner["name"]: f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, "
            f"{PASSIVES[corner.get('res')]}" for corner in corners}


def stage_section(folder, number, titles):
    """The extracted residue step at each corner of the stage's crossings configuration."""
    command = (folder / f"{STAGE}.command").read_text().strip()
    rows = read_table(folder / STAGE / "spec" / "table.md")
    if len(rows) != 1:
        raise ValueError(f"{STAGE}: expected one row, found {len(rows)}")
    limit = rows[0][1]
    heading = f"{number} Extracted residue stage"
    text = [heading, "-" * len(heading), "",
            "The residue bench was run on the extraction of the drawn residue stage at every crossing of"
            " 1.08 to 1.32 V and -40 to 85 C with tt, ss and ff transistors, and at the three corners of"
            " the sign-off.", "", f"Command: ``{command}``", "",
            f"The following table gives residue_gain ({rows[0][0]}, {limit} {rows[0][3]}) at each corner.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: 20 46 16 18", "",
            "   * - Corner", "     - Conditions", "     - residue_gain", "     - Status"]
    for row, where, value, unit, netlist in read_values(folder / STAGE / "spec" / "values.csv"):
        if where not in titles:
            raise ValueError(f"{STAGE}: corner {where!r} is not in the configuration")
        status = "met" if judge(limit, value) else "missed"
        text += [f"   * - {where}", f"     - {titles[where]}", f"     - {value:.4g} {unit}",
                 f"     - {status}, {netlist}"]
    return text + [""]


def read_table(path):
    """Rows of a signoff table.md as lists of cells, header dropped."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise ValueError(f"{path}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:4] != ["Row", "Limit", "Worst", "Unit"] or header[-1] != "Status":
        raise ValueError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise ValueError(f"{path}: garbled line {line!r}")
        rows.append([cells[0], cells[1], cells[2], cells[3], cells[-1]])
    return rows


def write_report(folder, output):
    folder = pathlib.Path(folder)
    text = [
        ".. Generated by crossings/report.py from the output of make crossings; do not edit.",
        "",
        "Ronta block benches at the crossings",
        "====================================",
        "",
        "Each block's shortest bench was run once outside CI at the crossings of the specification's ranges,"
        " on the schematic, by make crossings (crossings/run.sh). Each section gives the command and the table"
        " that signoff sim printed. Rows that need mismatch samples were left out (--samples 0). The last"
        " section gives the residue bench on the extracted residue stage.",
        "",
    ]
    for number, (name, title) in enumerate(CASES, start=1):
        command = (folder / f"{name}.command").read_text().strip()
        rows = read_table(folder / name / "spec" / "table.md")
        heading = f"{number} {title[0].upper()}{title[1:]}"
        text += [heading, "-" * len(heading), "", f"Command: ``{command}``", "",
                 "The following table gives each row as signoff sim judged it.", "",
                 ".. list-table::", "   :header-rows: 1", "   :widths: 50 14 12 8 16", "",
                 "   * - Row", "     - Limit", "     - Worst", "     - Unit", "     - Status"]
        for row in rows:
            text.append(f"   * - {row[0]}")
            text += [f"     - {cell}" for cell in row[1:]]
        text.append("")
    text += stage_section(folder, len(CASES) + 1, corner_titles(STAGE_CONFIG))
    pathlib.Path(output).write_text("\n".join(text))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: report.py FOLDER OUTPUT")
    try:
        write_report(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"report.py: {error}")
