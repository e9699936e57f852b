# ==============================================================================
# test_spice_netlist.py  Routed netlist conversion on a known tiny design
# ==============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import spice_netlist  # noqa: E402

KIT = """\
* Cell name: sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
XN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420n l=1u
XP0 VDD VSS VDD VDD sg13_lv_pmos w=1u l=1u
.ends
.subckt sg13g2_antennanp A VDD VSS
XD1 VSS A dantenna l=780n w=780n
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
"""

LAYOUT = """\
VERSION 5.8 ;
COMPONENTS {count} ;
    - buffer_a sg13g2_inv_1 + PLACED ( 0 0 ) N ;
    - buffer_b sg13g2_inv_1 + PLACED ( 480 0 ) N ;
    - clkload0 sg13g2_inv_1
      + PLACED ( 960 0 ) N ;
{extra}END COMPONENTS
END DESIGN
"""

FILL = """\
    - FILLER_0_0 sg13g2_fill_2 + SOURCE DIST + PLACED ( 1440 0 ) N ;
    - FILLER_0_2 sg13g2_fill_2 + SOURCE DIST + PLACED ( 2400 0 ) N ;
    - FILLER_0_4 sg13g2_fill_1 + SOURCE DIST + PLACED ( 3360 0 ) N ;
    - DECAP_0_5 sg13g2_decap_4 + SOURCE DIST + PLACED ( 3840 0 ) N ;
"""


def tiny_netlist(kind="sg13g2_inv_1"):
    ports = {name: {"direction": "input", "bits": [bit]}
             for bit, (_, name, _) in enumerate(spice_netlist.PORTS[:6], start=2)}
    ports["dout"] = {"direction": "output", "bits": list(range(8, 18))[::-1]}
    for bit, (_, name, _) in enumerate(spice_netlist.PORTS[16:], start=18):
        ports[name] = {"direction": "output", "bits": [bit]}
    cells = {"buffer_a": {"type": kind, "connections": {"A": [2], "Y": [30]}},
             "buffer_b": {"type": "sg13g2_inv_1", "connections": {"A": [30], "Y": [8]}},
             "clkload0": {"type": "sg13g2_inv_1", "connections": {"A": [2]}}}
    library = {"ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}}
    return {"modules": {"ronta_control": {"ports": ports, "cells": cells}, "sg13g2_inv_1": library}}


class Routed(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.work = Path(self.folder.name)
        self.kit = self.work / "kit.spice"
        self.kit.write_text(KIT)

    def tearDown(self):
        self.folder.cleanup()

    def layout(self, extra=FILL, count=7):
        path = self.work / "6_final.def"
        path.write_text(LAYOUT.format(count=count, extra=extra))
        return path

    def convert(self, netlist, extra=FILL, count=7):
        kit = spice_netlist.kit_ports(self.kit)
        placed = spice_netlist.placed_cells(self.layout(extra, count))
        supply_only, dropped = spice_netlist.layout_only(netlist, placed, kit, spice_netlist.kit_devices(self.kit))
        return spice_netlist.convert(netlist, kit, supply_only=supply_only), dropped

    def test_known_design(self):
        lines, dropped = self.convert(tiny_netlist())
        self.assertEqual(sum(spice_netlist.placed_cells(self.layout()).values()), 7)
        self.assertEqual(dropped, {"sg13g2_fill_2": 2, "sg13g2_fill_1": 1})
        self.assertEqual(len(lines), 6)
        self.assertEqual(lines[0].split()[2:], [spice for spice, _, _ in spice_netlist.PORTS] + ["VDD", "VSS"])
        self.assertIn("x0 n30 CLK VDD VSS sg13g2_inv_1", lines)
        self.assertIn("x1 DOUT9 n30 VDD VSS sg13g2_inv_1", lines)
        self.assertIn("x2 open2_Y CLK VDD VSS sg13g2_inv_1", lines)
        self.assertIn("x3 VDD VSS sg13g2_decap_4", lines)

    def test_device_counts(self):
        devices = spice_netlist.kit_devices(self.kit)
        self.assertEqual(devices["sg13g2_inv_1"], 2)
        self.assertEqual(devices["sg13g2_fill_2"], 0)

    def test_missing_file(self):
        with self.assertRaisesRegex(SystemExit, "no such file"):
            spice_netlist.placed_cells(self.work / "none.def")
        with self.assertRaisesRegex(SystemExit, "no such file"):
            spice_netlist.kit_ports(self.work / "none.spice")

    def test_component_count_differs(self):
        with self.assertRaisesRegex(SystemExit, "lists 7 components against 8"):
            spice_netlist.placed_cells(self.layout(count=8))

    def test_unknown_cell(self):
        with self.assertRaisesRegex(SystemExit, "nokit_inv_1 is not a kit cell"):
            spice_netlist.convert(tiny_netlist("nokit_inv_1"), spice_netlist.kit_ports(self.kit))
        with self.assertRaisesRegex(SystemExit, "nokit_fill_1 is not a kit cell"):
            self.convert(tiny_netlist(), extra="    - FILLER_1_0 nokit_fill_1 + PLACED ( 0 0 ) N ;\n", count=4)

    def test_layout_only_cell_with_signal_pins(self):
        with self.assertRaisesRegex(SystemExit, "1 sg13g2_antennanp with devices and signal pins"):
            self.convert(tiny_netlist(), extra="    - ANTENNA_1 sg13g2_antennanp + PLACED ( 0 0 ) N ;\n", count=4)


if __name__ == "__main__":
    unittest.main()
