#!/usr/bin/env python3
# ==============================================================================
# residue_stage.py  Residue stage layout for IHP SG13G2
# ==============================================================================

import argparse
import math
import os
import struct
import zlib
from bisect import bisect_left

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_GDS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STDCELL_SPICE = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
METAL2   = (10, 0)
PSD      = (14, 0)
VIA1     = (19, 0)
SALBLOCK = (28, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
METAL3_PIN  = (30, 2)
METAL3_TEXT = (30, 25)
NWELL    = (31, 0)
MIM      = (36, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
VIA4     = (66, 0)
METAL5   = (67, 0)
EXTBLOCK = (111, 0)
TOPVIA1  = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES  = (128, 0)
VMIM     = (129, 0)

# ------------------------------------------------------------------------------
# Schematic tables
# ------------------------------------------------------------------------------
# MOS rows: name, type, drain, gate, source, body, W (um), L (um), fingers.
# Capacitors: name, top plate, bottom plate, side (um). Resistors: name, a, b,
# W, L. Cells: name, kit cell, nets in the kit's pin order.

OPAMP_PORTS = "INP INN OUTP OUTN CMC CMREF HOLD HOLDB IB PD VDD VSS"
OPAMP_MOS = [
    ("Xmibt",     "n", "IB",      "IB",      "kib",     "VSS",    4.0,   2.0,  5),
    ("Xmibb",     "n", "kib",     "IB",      "VSS",     "VSS",    4.0,   1.0,  5),
    ("Xmn1t",     "n", "pbias",   "IB",      "kn1",     "VSS",    4.0,   2.0,  5),
    ("Xmn1b",     "n", "kn1",     "IB",      "VSS",     "VSS",    4.0,   1.0,  5),
    ("Xmatt",     "n", "auxtail", "IB",      "kat",     "VSS",    3.2,   2.0,  4),
    ("Xmatb",     "n", "kat",     "IB",      "VSS",     "VSS",    3.2,   1.0,  4),
    ("Xmpb",      "p", "pbias",   "pbias",   "VDD",     "VDD",    9.5,   0.5,  5),
    ("Xmtail",    "p", "tail",    "pbias",   "VDD",     "VDD",    83.6,  0.5,  44),
    ("Xm1p",      "p", "o1p",     "INP",     "tail",    "tail",   36.0,  0.35, 8),
    ("Xm1n",      "p", "o1n",     "INN",     "tail",    "tail",   36.0,  0.35, 8),
    ("Xmc1p",     "n", "o1p",     "vcas",    "c1p",     "VSS",    12.8,  0.5,  8),
    ("Xmdp",      "n", "c1p",     "o1p",     "VSS",     "VSS",    7.2,   1.0,  4),
    ("Xmxp",      "n", "c1p",     "o1n",     "VSS",     "VSS",    7.2,   1.0,  4),
    ("Xmc1n",     "n", "o1n",     "vcas",    "c1n",     "VSS",    12.8,  0.5,  8),
    ("Xmdn",      "n", "c1n",     "o1n",     "VSS",     "VSS",    7.2,   1.0,  4),
    ("Xmxn",      "n", "c1n",     "o1p",     "VSS",     "VSS",    7.2,   1.0,  4),
    ("Xmauxp",    "n", "mirp",    "auxp",    "auxtail", "VSS",    4.0,   1.0,  1),
    ("Xmauxn",    "n", "mirn",    "auxn",    "auxtail", "VSS",    4.0,   1.0,  1),
    ("Xmmdp",     "p", "mirp",    "mirp",    "VDD",     "VDD",    2.0,   1.0,  1),
    ("Xmmop",     "p", "o1p",     "mirp",    "VDD",     "VDD",    2.0,   1.0,  1),
    ("Xmmdn",     "p", "mirn",    "mirn",    "VDD",     "VDD",    2.0,   1.0,  1),
    ("Xmmon",     "p", "o1n",     "mirn",    "VDD",     "VDD",    2.0,   1.0,  1),
    ("Xm6p",      "n", "c2p",     "o1p",     "VSS",     "VSS",    32.4,  1.0,  18),
    ("Xmc2p",     "n", "OUTP",    "vcas",    "c2p",     "VSS",    28.8,  0.5,  18),
    ("Xm7p",      "p", "OUTP",    "CMC",     "VDD",     "VDD",    102.6, 0.75, 18),
    ("Xm6n",      "n", "c2n",     "o1n",     "VSS",     "VSS",    32.4,  1.0,  18),
    ("Xmc2n",     "n", "OUTN",    "vcas",    "c2n",     "VSS",    28.8,  0.5,  18),
    ("Xm7n",      "p", "OUTN",    "CMC",     "VDD",     "VDD",    102.6, 0.75, 18),
    ("Xmpc",      "p", "vcas",    "pbias",   "VDD",     "VDD",    5.7,   0.5,  3),
    ("Xmcb",      "n", "vcasr",   "vcasr",   "VSS",     "VSS",    1.6,   0.5,  1),
    ("Xmpr",      "p", "o1r",     "pbias",   "VDD",     "VDD",    5.34,  0.5,  3),
    ("Xmc1r",     "n", "o1r",     "vcas",    "c1r",     "VSS",    1.6,   0.5,  1),
    ("Xmdr",      "n", "c1r",     "o1r",     "VSS",     "VSS",    1.8,   1.0,  1),
    ("Xm6r",      "n", "c2r",     "o1r",     "VSS",     "VSS",    1.8,   1.0,  1),
    ("Xmc2r",     "n", "CMREF",   "vcas",    "c2r",     "VSS",    1.6,   0.5,  1),
    ("Xm7r",      "p", "CMREF",   "CMREF",   "VDD",     "VDD",    5.7,   0.75, 1),
    ("Xmhpn",     "n", "OUTP",    "HOLD",    "auxp",    "VSS",    4.0,   0.13, 1),
    ("Xmhpp",     "p", "OUTP",    "HOLDB",   "auxp",    "VDD",    8.0,   0.13, 1),
    ("Xmdpn",     "n", "auxp",    "HOLDB",   "auxp",    "VSS",    2.0,   0.13, 1),
    ("Xmdpp",     "p", "auxp",    "HOLD",    "auxp",    "VDD",    4.0,   0.13, 1),
    ("Xmhnn",     "n", "OUTN",    "HOLD",    "auxn",    "VSS",    4.0,   0.13, 1),
    ("Xmhnp",     "p", "OUTN",    "HOLDB",   "auxn",    "VDD",    8.0,   0.13, 1),
    ("Xmdnn",     "n", "auxn",    "HOLDB",   "auxn",    "VSS",    2.0,   0.13, 1),
    ("Xmdnp",     "p", "auxn",    "HOLD",    "auxn",    "VDD",    4.0,   0.13, 1),
    ("Xmpdib",    "n", "IB",      "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdo1p",   "n", "o1p",     "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdo1n",   "n", "o1n",     "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdo1r",   "n", "o1r",     "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdvcas",  "n", "vcas",    "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdoutp",  "n", "OUTP",    "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdoutn",  "n", "OUTN",    "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdauxp",  "n", "auxp",    "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpdauxn",  "n", "auxn",    "PD",      "VSS",     "VSS",    0.5,   0.13, 1),
    ("Xmpupbias", "p", "pbias",   "pdb",     "VDD",     "VDD",    0.5,   0.13, 1),
    ("Xmpucmc",   "p", "CMC",     "pdb",     "VDD",     "VDD",    0.5,   0.13, 1),
    ("Xmpucmref", "p", "CMREF",   "pdb",     "VDD",     "VDD",    0.5,   0.13, 1),
    ("Xmpumirp",  "p", "mirp",    "pdb",     "VDD",     "VDD",    0.5,   0.13, 1),
    ("Xmpumirn",  "p", "mirn",    "pdb",     "VDD",     "VDD",    0.5,   0.13, 1),
]
OPAMP_CAP = [
    ("Xccp",  "OUTP", "zp",  26.5),
    ("Xccn",  "OUTN", "zn",  26.5),
    ("Xchp0", "auxp", "VSS", 9.08),
    ("Xchp1", "auxp", "VSS", 9.08),
    ("Xchn0", "auxn", "VSS", 9.08),
    ("Xchn1", "auxn", "VSS", 9.08),
]
OPAMP_RES = [
    ("Xrzp", "o1p",  "zp",    1.0, 8.33),
    ("Xrzn", "o1n",  "zn",    1.0, 8.33),
    ("Xrc",  "vcas", "vcasr", 0.5, 65.3),
]
OPAMP_CELLS = [
    ("Xinv", "sg13g2_inv_1", "pdb PD VDD VSS"),
]

CMFB_PORTS = "OUTP OUTN CMC VOCM CMREF P1 P1B P2 P2B PRESET PRESETB VDD VSS"
CMFB_MOS = [
    ("Xmspn",  "n", "OUTP",   "PRESETB", "sensep", "VSS", 8.0,  0.13, 2),
    ("Xmspp",  "p", "OUTP",   "PRESET",  "sensep", "VDD", 16.0, 0.13, 4),
    ("Xmsnn",  "n", "OUTN",   "PRESETB", "sensen", "VSS", 8.0,  0.13, 2),
    ("Xmsnp",  "p", "OUTN",   "PRESET",  "sensen", "VDD", 16.0, 0.13, 4),
    ("Xmppn",  "n", "sensep", "PRESET",  "VOCM",   "VSS", 2.0,  0.13, 1),
    ("Xmppp",  "p", "sensep", "PRESETB", "VOCM",   "VDD", 4.0,  0.13, 1),
    ("Xmpnn",  "n", "sensen", "PRESET",  "VOCM",   "VSS", 2.0,  0.13, 1),
    ("Xmpnp",  "p", "sensen", "PRESETB", "VOCM",   "VDD", 4.0,  0.13, 1),
    ("Xmpcn",  "n", "CMC",    "PRESET",  "CMREF",  "VSS", 4.0,  0.13, 1),
    ("Xmpcp",  "p", "CMC",    "PRESETB", "CMREF",  "VDD", 8.0,  0.13, 1),
    ("Xmfapn", "n", "rap",    "P1",      "VOCM",   "VSS", 2.0,  0.13, 1),
    ("Xmfapp", "p", "rap",    "P1B",     "VOCM",   "VDD", 4.0,  0.13, 1),
    ("Xmcapn", "n", "rap",    "P2",      "sensep", "VSS", 2.0,  0.13, 1),
    ("Xmcapp", "p", "rap",    "P2B",     "sensep", "VDD", 4.0,  0.13, 1),
    ("Xmfann", "n", "ran",    "P1",      "VOCM",   "VSS", 2.0,  0.13, 1),
    ("Xmfanp", "p", "ran",    "P1B",     "VOCM",   "VDD", 4.0,  0.13, 1),
    ("Xmcann", "n", "ran",    "P2",      "sensen", "VSS", 2.0,  0.13, 1),
    ("Xmcanp", "p", "ran",    "P2B",     "sensen", "VDD", 4.0,  0.13, 1),
    ("Xmfacn", "n", "rac",    "P1",      "CMREF",  "VSS", 4.0,  0.13, 1),
    ("Xmfacp", "p", "rac",    "P1B",     "CMREF",  "VDD", 8.0,  0.13, 1),
    ("Xmcacn", "n", "rac",    "P2",      "CMC",    "VSS", 4.0,  0.13, 1),
    ("Xmcacp", "p", "rac",    "P2B",     "CMC",    "VDD", 8.0,  0.13, 1),
    ("Xmfbpn", "n", "rbp",    "P2",      "VOCM",   "VSS", 2.0,  0.13, 1),
    ("Xmfbpp", "p", "rbp",    "P2B",     "VOCM",   "VDD", 4.0,  0.13, 1),
    ("Xmcbpn", "n", "rbp",    "P1",      "sensep", "VSS", 2.0,  0.13, 1),
    ("Xmcbpp", "p", "rbp",    "P1B",     "sensep", "VDD", 4.0,  0.13, 1),
    ("Xmfbnn", "n", "rbn",    "P2",      "VOCM",   "VSS", 2.0,  0.13, 1),
    ("Xmfbnp", "p", "rbn",    "P2B",     "VOCM",   "VDD", 4.0,  0.13, 1),
    ("Xmcbnn", "n", "rbn",    "P1",      "sensen", "VSS", 2.0,  0.13, 1),
    ("Xmcbnp", "p", "rbn",    "P1B",     "sensen", "VDD", 4.0,  0.13, 1),
    ("Xmfbcn", "n", "rbc",    "P2",      "CMREF",  "VSS", 4.0,  0.13, 1),
    ("Xmfbcp", "p", "rbc",    "P2B",     "CMREF",  "VDD", 8.0,  0.13, 1),
    ("Xmcbcn", "n", "rbc",    "P1",      "CMC",    "VSS", 4.0,  0.13, 1),
    ("Xmcbcp", "p", "rbc",    "P1B",     "CMC",    "VDD", 8.0,  0.13, 1),
]
CMFB_CAP = [
    ("Xcsp0", "CMC", "sensep", 9.08),
    ("Xcsp1", "CMC", "sensep", 9.08),
    ("Xcsn0", "CMC", "sensen", 9.08),
    ("Xcsn1", "CMC", "sensen", 9.08),
    ("Xcrap", "rac", "rap",    9.08),
    ("Xcran", "rac", "ran",    9.08),
    ("Xcrbp", "rbc", "rbp",    9.08),
    ("Xcrbn", "rbc", "rbn",    9.08),
]

OUTPUT_SWITCH_PORTS = "OUT BOT1 BOT2 EN PD VDD VSS"
OUTPUT_SWITCH_MOS = [
    ("Xswitch_1",    "n", "OUT",     "boost",   "BOT1",    "VSS", 3.0,  0.13, 1),
    ("Xswitch_2",    "n", "OUT",     "boost",   "BOT2",    "VSS", 3.0,  0.13, 1),
    ("Xcharge_n",    "n", "bottom",  "ground",  "VSS",     "VSS", 2.0,  0.13, 1),
    ("Xcharge_p",    "p", "top",     "boost",   "VDD",     "top", 1.0,  0.13, 1),
    ("Xconnect_p",   "p", "boost",   "control", "top",     "top", 1.5,  0.2,  1),
    ("Xinput_n",     "n", "bottom",  "boost",   "OUT",     "VSS", 0.5,  0.13, 1),
    ("Xhold_p",      "p", "control", "boost",   "top",     "top", 0.5,  0.13, 1),
    ("Xstart_n",     "n", "control", "on",      "bottom",  "VSS", 1.0,  0.13, 1),
    ("Xfollow_n",    "n", "control", "boost",   "bottom",  "VSS", 0.5,  0.13, 1),
    ("Xcascode_n",   "n", "boost",   "VDD",     "cascode", "VSS", 1.0,  0.13, 1),
    ("Xdischarge_n", "n", "cascode", "drain",   "VSS",     "VSS", 1.0,  0.13, 1),
]
OUTPUT_SWITCH_CAP = [
    ("Xboost_cap", "top", "bottom", 12.84),
]
OUTPUT_SWITCH_CELLS = [
    ("Xon_gate",     "sg13g2_nor2b_1",       "on PD EN VDD VSS"),
    ("Xon_delay",    "sg13g2_dlygate4sd1_1", "late on VDD VSS"),
    ("Xground_gate", "sg13g2_nand2_1",       "ground on late VDD VSS"),
    ("Xdrain_gate",  "sg13g2_nor2_1",        "drain on late VDD VSS"),
]

CAP_PAIR_PORTS = ("SUMP SUMN OUTP OUTN VCMI VREFP VREFN B1P B2P BFP B1N B2N BFN "
                  "PS PA PSE TRK H L DH DL TG PD VDD VSS")
CAP_PAIR_MOS = [
    ("xtcp",  "n", "TP",  "TG",  "VCMI",  "VSS", 1.5, 0.13, 1),
    ("xtcn",  "n", "TN",  "TG",  "VCMI",  "VSS", 1.5, 0.13, 1),
    ("xtsp",  "n", "TP",  "amp", "SUMP",  "VSS", 4.0, 0.13, 1),
    ("xtsn",  "n", "TN",  "amp", "SUMN",  "VSS", 4.0, 0.13, 1),
    ("xr1pp", "p", "B1P", "g1p", "VREFP", "VDD", 3.0, 0.13, 1),
    ("xr1pn", "n", "B1P", "g2n", "VREFN", "VSS", 1.5, 0.13, 1),
    ("xr2pp", "p", "B2P", "g3p", "VREFP", "VDD", 3.0, 0.13, 1),
    ("xr2pn", "n", "B2P", "g4n", "VREFN", "VSS", 1.5, 0.13, 1),
    ("xr1np", "p", "B1N", "g2p", "VREFP", "VDD", 3.0, 0.13, 1),
    ("xr1nn", "n", "B1N", "g1n", "VREFN", "VSS", 1.5, 0.13, 1),
    ("xr2np", "p", "B2N", "g4p", "VREFP", "VDD", 3.0, 0.13, 1),
    ("xr2nn", "n", "B2N", "g3n", "VREFN", "VSS", 1.5, 0.13, 1),
]
CAP_PAIR_UNITS = {                      # top plate, bottom plate, units
    "cs1p": ("TP", "B1P", 2), "cs2p": ("TP", "B2P", 2), "cfp": ("TP", "BFP", 4),
    "cs1n": ("TN", "B1N", 2), "cs2n": ("TN", "B2N", 2), "cfn": ("TN", "BFN", 4),
}
CAP_PAIR_SWITCHES = [
    ("xosp", "OUTP B1P B2P samp PD VDD VSS"),
    ("xofp", "OUTP BFP BFP trkb PD VDD VSS"),
    ("xosn", "OUTN B1N B2N samp PD VDD VSS"),
    ("xofn", "OUTN BFN BFN trkb PD VDD VSS"),
]
CAP_PAIR_CELLS = [
    ("xpdb",   "sg13g2_inv_1",         "pdb PD VDD VSS"),
    ("xdh",    "sg13g2_dfrbpq_1",      "DH PA H pdb VDD VSS"),
    ("xdl",    "sg13g2_dfrbpq_1",      "DL PA L pdb VDD VSS"),
    ("xup",    "sg13g2_nand2_1",       "nup DH DL VDD VSS"),
    ("xdown",  "sg13g2_or2_1",         "ndown DH DL VDD VSS"),
    ("xupb",   "sg13g2_inv_1",         "up nup VDD VSS"),
    ("xdownb", "sg13g2_inv_1",         "down ndown VDD VSS"),
    ("xtrkb",  "sg13g2_inv_2",         "trkb TRK VDD VSS"),
    ("xtrkd",  "sg13g2_inv_2",         "trkd trkb VDD VSS"),
    ("xpad",   "sg13g2_dlygate4sd1_1", "pad PA VDD VSS"),
    ("xamp",   "sg13g2_and2_2",        "amp pad trkb VDD VSS"),
    ("xsampb", "sg13g2_nand2_2",       "sampb psd trkb VDD VSS"),
    ("xpsd",   "sg13g2_dlygate4sd3_1", "psd PS VDD VSS"),
    ("xsamp",  "sg13g2_inv_2",         "samp sampb VDD VSS"),
    ("xtg",    "sg13g2_buf_2",         "TG PSE VDD VSS"),
    ("xg1p",   "sg13g2_nand2_1",       "g1p amp ndown VDD VSS"),
    ("xg1n",   "sg13g2_inv_1",         "g1n g1p VDD VSS"),
    ("xg2p",   "sg13g2_nand2_1",       "g2p amp down VDD VSS"),
    ("xg2n",   "sg13g2_inv_1",         "g2n g2p VDD VSS"),
    ("xg3p",   "sg13g2_nand2_1",       "g3p amp up VDD VSS"),
    ("xg3n",   "sg13g2_inv_1",         "g3n g3p VDD VSS"),
    ("xg4p",   "sg13g2_nand2_1",       "g4p amp nup VDD VSS"),
    ("xg4n",   "sg13g2_inv_1",         "g4n g4p VDD VSS"),
]

STAGE_MOS = [
    ("xtip", "n", "INP",  "TIE",  "VCMI", "VSS", 2.0, 0.13, 1),
    ("xtin", "n", "INN",  "TIE",  "VCMI", "VSS", 2.0, 0.13, 1),
    ("xshn", "n", "OUTP", "SHT",  "OUTN", "VSS", 2.0, 0.13, 1),
    ("xshp", "p", "OUTP", "SHTB", "OUTN", "VDD", 4.0, 0.13, 1),
]
STAGE_CELLS = [
    ("xpre", "sg13g2_inv_1", "presetb PRESET VDD VSS"),
]
STAGE_INSTANCES = {
    "xop": ("opamp", "INP INN OUTP OUTN cmc cmref HOLD HOLDB IB PD VDD VSS"),
    "xcm": ("cmfb",  "OUTP OUTN cmc VOCM cmref P1 P1B P2 P2B PRESET presetb VDD VSS"),
    "xpa": ("cap_pair", "INN INP OUTP OUTN VCMI VREFP VREFN B1PA B2PA BFPA B1NA B2NA BFNA "
                        "P2 P1 P2E TRK H L DHA DLA TGA PD VDD VSS"),
    "xpb": ("cap_pair", "INN INP OUTP OUTN VCMI VREFP VREFN b1pb b2pb bfpb b1nb b2nb bfnb "
                        "P1 P2 P1E TRK H L DHB DLB TGB PD VDD VSS"),
}
STAGE_PORTS = ("OUTP OUTN VCMI VOCM VREFP VREFN B1PA B2PA BFPA B1NA B2NA BFNA "
               "P1 P1B P2 P2B P1E P2E TRK HOLD HOLDB TIE SHT SHTB PRESET H L DHA DLA DHB DLB "
               "TGA TGB IB PD VDD VSS").split()

# ------------------------------------------------------------------------------
# Flat nets
# ------------------------------------------------------------------------------


def net_map(ports, nets, prefix):
    table = dict(zip(ports.split(), nets.split()))
    return lambda net: table.get(net, f"{prefix}.{net}")


def mos_rows(rows, net, prefix):
    return {f"{prefix}{name}": (kind, net(d), net(g), net(s), net(b), w, l, ng)
            for name, kind, d, g, s, b, w, l, ng in rows}


def cell_rows(rows, net, prefix):
    return {f"{prefix}{name}": (kit, [net(n) for n in pins.split()]) for name, kit, pins in rows}


def flatten():
    """Every device of the stage with its flat nets, grouped for placement."""
    mos, caps, res, cells = {}, {}, {}, {}
    same = lambda net: net
    mos.update(mos_rows(STAGE_MOS, same, ""))
    cells.update(cell_rows(STAGE_CELLS, same, ""))

    op = net_map(OPAMP_PORTS, STAGE_INSTANCES["xop"][1], "xop")
    mos.update(mos_rows(OPAMP_MOS, op, "xop."))
    cells.update(cell_rows(OPAMP_CELLS, op, "xop."))
    caps.update({f"xop.{n}": (op(t), op(b), s) for n, t, b, s in OPAMP_CAP})
    res.update({f"xop.{n}": (op(a), op(b), w, l) for n, a, b, w, l in OPAMP_RES})

    cm = net_map(CMFB_PORTS, STAGE_INSTANCES["xcm"][1], "xcm")
    mos.update(mos_rows(CMFB_MOS, cm, "xcm."))
    caps.update({f"xcm.{n}": (cm(t), cm(b), s) for n, t, b, s in CMFB_CAP})

    pairs = {}
    for pair in ("xpa", "xpb"):
        pn = net_map(CAP_PAIR_PORTS, STAGE_INSTANCES[pair][1], pair)
        mos.update(mos_rows(CAP_PAIR_MOS, pn, f"{pair}."))
        cells.update(cell_rows(CAP_PAIR_CELLS, pn, f"{pair}."))
        pairs[pair] = {key: (pn(t), pn(b), n) for key, (t, b, n) in CAP_PAIR_UNITS.items()}
        for switch, nets in CAP_PAIR_SWITCHES:
            prefix = f"{pair}.{switch}"
            sw = net_map(OUTPUT_SWITCH_PORTS, " ".join(pn(n) for n in nets.split()), prefix)
            mos.update(mos_rows(OUTPUT_SWITCH_MOS, sw, f"{prefix}."))
            cells.update(cell_rows(OUTPUT_SWITCH_CELLS, sw, f"{prefix}."))
            caps.update({f"{prefix}.{n}": (sw(t), sw(b), s) for n, t, b, s in OUTPUT_SWITCH_CAP})
    return mos, caps, res, cells, pairs


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Placed:
    """Draws one device at (x, y), mirrored in y if asked, and keeps its
    terminals as (x, y, level, net) in the row's coordinates."""

    def __init__(self, canvas, x, y, mirror):
        self.canvas, self.x, self.y, self.sign = canvas, x, y, -1 if mirror else 1
        self.terminals = []

    def rect(self, layer, x0, y0, x1, y1):
        self.canvas.rect(layer, self.x + x0, self.y + self.sign * y0, self.x + x1, self.y + self.sign * y1)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def terminal(self, x, y, level, net):
        self.terminals.append((snap(self.x + x), snap(self.y + self.sign * y), level, net))


# ------------------------------------------------------------------------------
# MOSFET
# ------------------------------------------------------------------------------
# Local frame: Activ from y = 0 to the finger width, gate bar and every
# terminal below it, body tie strip above. Contact to gate 0.14 um.

CONTACT_GATE = 0.14
BAR = (-0.48, -0.18)
VIA_Y = 0.165


def mos_extent(length, fingers, pitch=None, finger=1.0):
    spacing = CONTACT_GATE if finger >= 0.3 else CONTACT_GATE + 0.05
    pitch = pitch or max(snap(length + 2 * spacing + 0.16), 0.8 if fingers <= 2 else 0.0)
    return pitch, -pitch - 0.45, fingers * pitch + pitch + 0.45


def draw_mos(place, kind, nets, width, length, fingers, pitch=None):
    drain, gate, source, body = nets
    finger = snap(width / fingers)
    pitch, left, right = mos_extent(length, fingers, pitch, finger)
    gate_x, tie_x = -pitch, fingers * pitch + pitch
    place.rect(ACTIV, -0.15, 0, fingers * pitch + 0.15, finger)
    if finger < 0.3:
        # dog-bone: a contact needs 0.3 um of Activ
        for column in range(fingers + 1):
            place.rect(ACTIV, column * pitch - 0.15, 0, column * pitch + 0.15, 0.3)
    tall = max(finger, 0.3)

    # source and drain columns
    count = max(1, int((tall - 0.30) / 0.34 + 1e-6) + 1)
    first = (tall - (count - 1) * 0.34 - 0.16) / 2
    for column in range(fingers + 1):
        x = column * pitch
        for k in range(count):
            place.rect(CONT, x - 0.08, first + k * 0.34, x + 0.08, first + k * 0.34 + 0.16)
        place.rect(METAL1, x - 0.13, 0.02, x + 0.13, max(finger - 0.02, 0.42))
        place.square(VIA1, x, VIA_Y, 0.19)
        place.terminal(x, VIA_Y, 1, source if column % 2 == 0 else drain)

    # gates and bar
    for k in range(fingers):
        x = k * pitch + pitch / 2
        place.rect(GATPOLY, x - length / 2, BAR[0], x + length / 2, finger + 0.18)
    place.rect(GATPOLY, gate_x - 0.15, BAR[0], (fingers - 1) * pitch + pitch / 2 + length / 2, BAR[1])
    bar_y = (BAR[0] + BAR[1]) / 2
    place.square(CONT, gate_x, bar_y, 0.16)
    place.square(METAL1, gate_x, bar_y, 0.32)
    place.square(VIA1, gate_x, bar_y, 0.19)
    place.terminal(gate_x, bar_y, 1, gate)

    # body tie
    strip = (tall + 0.6, tall + 0.96)
    place.rect(ACTIV, gate_x - 0.15, strip[0], tie_x + 0.15, strip[1])
    span = tie_x - gate_x
    ties = max(2, int(span / 0.5) + 1)
    for k in range(ties):
        x = gate_x + k * span / (ties - 1)
        place.rect(CONT, x - 0.08, strip[0] + 0.1, x + 0.08, strip[0] + 0.26)
    place.rect(METAL1, gate_x - 0.15, strip[0] + 0.05, tie_x + 0.15, strip[0] + 0.31)
    place.rect(METAL1, tie_x - 0.13, BAR[0], tie_x + 0.13, strip[0] + 0.31)
    place.square(VIA1, tie_x, bar_y, 0.19)
    place.terminal(tie_x, bar_y, 1, body)

    if kind == "n":
        place.rect(PSD, gate_x - 0.18, strip[0] - 0.03, tie_x + 0.18, strip[1] + 0.03)
    else:
        place.rect(PSD, -0.33, -0.3, fingers * pitch + 0.33, tall + 0.3)
        place.rect(NWELL, left, -0.8, right, strip[1] + 0.3)
    return right - left


# ------------------------------------------------------------------------------
# Capacitors and resistors
# ------------------------------------------------------------------------------
# A cap_cmim: MIM square, Metal5 bottom plate 0.6 um larger all round, Vmim
# array to a TopMetal1 plate. Terminals point to +y.

VMIM_SIZE, VMIM_PITCH, VMIM_EDGE = 0.42, 1.26, 0.765


def draw_mim(place, side, with_vias=True):
    place.rect(MIM, 0, 0, side, side)
    place.rect(METAL5, -0.6, -0.6, side + 0.6, side + 0.6)
    place.rect(TOPMETAL1, 0.345, 0.345, side - 0.345, side - 0.345)
    count = int((side - 2 * VMIM_EDGE - VMIM_SIZE) / VMIM_PITCH + 1e-6) + 1
    start = (side - (count - 1) * VMIM_PITCH) / 2
    if with_vias:
        for i in range(count):
            for j in range(count):
                place.square(VMIM, start + i * VMIM_PITCH, start + j * VMIM_PITCH, VMIM_SIZE)


def draw_cap(place, top, bottom, side):
    """A lone capacitor: bottom plate tab at left, top plate landing at right."""
    draw_mim(place, side)
    edge = side + 0.6
    place.rect(METAL5, -0.6, edge, 0.6, edge + 1.2)
    place.square(VIA4, 0, edge + 0.8, 0.19)
    place.terminal(0, edge + 0.8, 4, bottom)
    land = side - 1.0
    place.rect(TOPMETAL1, land - 1.0, side - 1.0, land + 1.0, edge + 2.4)
    place.rect(METAL5, land - 0.5, edge + 1.0, land + 0.5, edge + 2.0)
    place.square(TOPVIA1, land, edge + 1.5, 0.42)
    place.square(VIA4, land, edge + 1.5, 0.19)
    place.terminal(land, edge + 1.5, 4, top)
    return side + 1.2


def draw_rppd(place, a, b, width, length):
    """Straight rppd along x; heads at both ends, terminals at the head centres."""
    place.rect(GATPOLY, -0.43, 0, length + 0.43, width)
    place.rect(PSD, -0.61, -0.18, length + 0.61, width + 0.18)
    place.rect(EXTBLOCK, -0.61, -0.2, length + 0.61, width + 0.2)
    place.rect(SALBLOCK, 0, -0.2, length, width + 0.2)
    place.rect(POLYRES, 0, 0, length, width)
    for x0, net in ((-0.36, a), (length + 0.2, b)):
        place.rect(CONT, x0, 0.07, x0 + 0.16, width - 0.07)
        place.rect(METAL1, x0 - 0.07, 0.02, x0 + 0.23, width - 0.02)
        place.square(VIA1, x0 + 0.08, width / 2, 0.19)
        place.terminal(x0 + 0.08, width / 2, 1, net)
    return length + 1.22


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
# Columns 1 to 8 carry the top plates, mirrored about the centre, so every
# group of units has its centroid in the middle of the array. Within a column
# the Cs halves take the two rows next to the ring and Cf the two next to the
# straps, turned over in the mirror column. Cs and Cf of one side then hold
# one unit in each row, and each unit's wiring depends only on its row, so
# their plate-to-plate wiring is equal. Each side borders the other side of
# its own pair where it can, because the other pair's bottom plates follow
# the output while this pair amplifies. Row 0, columns 0 and 9 and the
# corners are dummies tied to VSS through a Metal5 band; the row next to the
# channel holds dummies under the top-plate straps, shorted onto their
# column's top plate.

UNIT, UNIT_PITCH, COLUMN_PITCH = 9.08, 11.0, 12.2
ARRAY_COLUMNS = [("xpa", "P"), ("xpa", "N"), ("xpb", "N"), ("xpb", "P"),
                 ("xpb", "P"), ("xpb", "N"), ("xpa", "N"), ("xpa", "P")]
ARRAY_ROWS = ["cs1", "cs2", "cf", "cf"]
SLOTS = [2.6, 3.8, 5.0, 6.2]            # bottom-plate stubs by row
STRAP_SLOT = 8.0
BAND = 1.6


def array_size():
    width = 9 * COLUMN_PITCH + UNIT + 1.2 + 2 * BAND
    height = 6 * UNIT_PITCH - UNIT_PITCH + UNIT + 1.2 + BAND + 2.0
    return width, height


def draw_array(canvas, x, top, pairs):
    """Array with its left band edge at x and its strap landings ending at top."""
    width, height = array_size()
    origin_x = x + BAND + 0.6
    origin_y = top - height + BAND + 0.6
    unit = lambda c, r: Placed(canvas, origin_x + c * COLUMN_PITCH, origin_y + r * UNIT_PITCH, False)
    place = Placed(canvas, origin_x, origin_y, False)
    used, terminals = {}, place.terminals

    for c in range(10):
        for r in range(6):
            p = unit(c, r)
            p.terminals = terminals
            draw_mim(p, UNIT)
            if 1 <= c <= 8 and 1 <= r <= 4:
                pair, side = ARRAY_COLUMNS[c - 1]
                group = ARRAY_ROWS[r - 1] if c <= 4 else ARRAY_ROWS[4 - r]
                key = f"{group}{side.lower()}"
                bottom_net = pairs[pair][key][1]
                used[(pair, key)] = used.get((pair, key), 0) + 1
                p.square(VIA4, SLOTS[r - 1], UNIT + 0.3, 0.19)
                p.terminal(SLOTS[r - 1], UNIT + 0.3, 4, bottom_net)
            elif 1 <= c <= 8 and r == 5:
                pair, side = ARRAY_COLUMNS[c - 1]
                top_net = pairs[pair][f"cs1{side.lower()}"][0]
                p.rect(METAL5, -0.6, UNIT + 0.6, UNIT + 0.6, UNIT + 2.0)
                for tx in (2.0, 4.0):
                    p.square(TOPVIA1, tx, UNIT + 1.3, 0.42)
                p.square(VIA4, STRAP_SLOT, UNIT + 1.3, 0.19)
                p.terminal(STRAP_SLOT, UNIT + 1.3, 4, top_net)
                strap = unit(c, 1)
                strap.rect(TOPMETAL1, 0.345, 0.345, UNIT - 0.345, 4 * UNIT_PITCH + UNIT + 2.0)
            else:
                # ring dummy, TopMetal1 pad out over the band
                if c == 0 or c == 9:
                    out = -0.6 - BAND / 2 if c == 0 else UNIT + 0.6 + BAND / 2
                    p.rect(TOPMETAL1, min(out - 0.65, 0.345), 0.345, max(out + 0.65, UNIT - 0.345), UNIT - 0.345)
                    p.square(TOPVIA1, out, UNIT / 2, 0.42)
                else:
                    out = -0.6 - BAND / 2
                    p.rect(TOPMETAL1, 0.345, out - 0.65, UNIT - 0.345, UNIT - 0.345)
                    p.square(TOPVIA1, UNIT / 2, out, 0.42)

    # VSS band round the ring, open at the channel side, and a VSS line
    # between every two columns, which screens each top plate from the bottom
    # plates of the next column
    right = 9 * COLUMN_PITCH + UNIT + 0.6
    for c in range(9):
        middle = c * COLUMN_PITCH + (UNIT + COLUMN_PITCH) / 2
        place.rect(METAL5, middle - 0.15, -0.6 - BAND, middle + 0.15, 5 * UNIT_PITCH + UNIT + 0.6)
    place.rect(METAL5, -0.6 - BAND, -0.6 - BAND, -0.6, 5 * UNIT_PITCH + UNIT + 0.6)
    place.rect(METAL5, right, -0.6 - BAND, right + BAND, 5 * UNIT_PITCH + UNIT + 0.6)
    place.rect(METAL5, -0.6 - BAND, -0.6 - BAND, right + BAND, -0.6)
    band_y = 5 * UNIT_PITCH + UNIT + 0.3
    place.square(VIA4, -0.6 - BAND / 2, band_y, 0.19)
    place.terminal(-0.6 - BAND / 2, band_y, 4, "VSS")

    for (pair, key), count in used.items():
        assert count == pairs[pair][key][2], (pair, key, count)
    return width, terminals


def draw_hold_column(canvas, x, top, caps, names):
    """Hold capacitors stacked beside the array, bottom plates on the VSS band."""
    pitch = UNIT + 1.2 + 3.2
    terminals = []
    for k, name in enumerate(names):
        top_net, bottom_net, side = caps[name]
        assert bottom_net == "VSS" and side == UNIT
        y = top - 3.2 - UNIT - 0.6 - k * pitch
        p = Placed(canvas, x + 0.6, y, False)
        draw_mim(p, side)
        land = 1.0 + k * 1.6
        p.rect(TOPMETAL1, land - 1.0, side - 1.0, land + 1.0, side + 0.6 + 2.4)
        p.rect(METAL5, land - 0.5, side + 0.6 + 1.0, land + 0.5, side + 0.6 + 2.0)
        p.square(TOPVIA1, land, side + 0.6 + 1.5, 0.42)
        p.square(VIA4, land, side + 0.6 + 1.5, 0.19)
        p.terminal(land, side + 0.6 + 1.5, 4, top_net)
        terminals += p.terminals
    bottom = top - 3.2 - UNIT - 1.2 - (len(names) - 1) * pitch
    Placed(canvas, x, 0, False).rect(METAL5, UNIT + 1.2, bottom, UNIT + 1.8, top - 3.2)
    return UNIT + 1.8, terminals


# ------------------------------------------------------------------------------
# Standard cells
# ------------------------------------------------------------------------------

STUB_SPACE = 0.45


class StdCells:
    def __init__(self, library):
        kit = {cell.name: cell for cell in gdstk.read_gds(STDCELL_GDS).cells}
        self.kit, self.library, self.pins, self.added = kit, library, {}, set()

    def candidates(self, name):
        """Via positions on each signal pin, the lowest for every x."""
        if name in self.pins:
            return self.pins[name]
        cell = self.kit[name]
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == METAL1]
        pins = {}
        for label in cell.labels:
            if (label.layer, label.texttype) != (8, 25) or label.text in ("VDD", "VSS"):
                continue
            shape = next(p for p in shapes if p.contain(label.origin))
            (x0, y0), (x1, y1) = shape.bounding_box()
            points = []
            for i in range(int((x1 - x0) / 0.01) + 1):
                x = snap(x0 + i * 0.01)
                for j in range(int((y1 - y0) / 0.02) + 1):
                    y = snap(y0 + j * 0.02)
                    fits = [not gdstk.boolean(gdstk.rectangle((x - a, y - b), (x + a, y + b)), shape, "not")
                            for a, b in ((0.105, 0.145), (0.145, 0.105))]
                    if y > 0.45 and any(fits):
                        points.append((x, y))
                        break
            assert points, (name, label.text)
            pins[label.text] = points
        self.pins[name] = pins
        return pins

    def place_row(self, canvas, x, y, names, cells, used):
        """Cells left to right from x, each pin on a stub clear of every other."""
        cursor = x
        terminals = []
        for name in names:
            kit, nets = cells[name]
            pins = self.candidates(kit)
            order = [pin for pin in self.pin_order(kit) if pin not in ("VDD", "VSS")]
            width = self.width(kit)
            for gap in [0.48 * k for k in range(12)]:
                choice = self.assign(pins, order, cursor + gap, width, used)
                if choice is not None:
                    break
            else:
                raise RuntimeError(f"no stubs for {name}")
            origin = cursor + gap
            if gap:
                self.fill(canvas, cursor, origin, y)
            if kit not in self.added:
                self.library.add(self.kit[kit])
                self.added.add(kit)
            canvas.cell.add(gdstk.Reference(self.kit[kit], (origin, y)))
            for pin, (px, py, sx) in choice.items():
                net = nets[self.pin_order(kit).index(pin)]
                canvas.square(VIA1, px, y + py, 0.19)
                if sx != px:
                    canvas.rect(METAL2, min(px, sx) - 0.145, y + py - 0.11, max(px, sx) + 0.145, y + py + 0.11)
                terminals.append((sx, snap(y + py), 1, net))
                used.append(sx)
            cursor = origin + width
        return cursor, terminals

    def assign(self, pins, order, origin, width, used):
        nearby = [u for u in used if u > origin - 20]
        lanes = [snap(origin + 0.2 + 0.05 * k) for k in range(int((width - 0.4) / 0.05) + 1)]

        def shapes(px, py, sx):
            stub = (sx - 0.11, -10.0, sx + 0.11, py + 0.145)
            if sx == px:
                return [stub]
            return [stub, (min(px, sx) - 0.145, py - 0.11, max(px, sx) + 0.145, py + 0.11)]

        def clear(a, b):
            return max(b[0] - a[2], a[0] - b[2]) >= 0.22 or max(b[1] - a[3], a[1] - b[3]) >= 0.22

        options = []
        for pin in order:
            found = []
            for px, py in sorted(pins[pin], key=lambda p: p[0]):
                gx = snap(origin + px)
                for sx in sorted(lanes, key=lambda s: abs(s - gx))[:12]:
                    found.append((abs(sx - gx), gx, py, sx))
            options.append([o[1:] for o in sorted(found)])

        def search(k, chosen):
            if k == len(order):
                return chosen
            for gx, py, sx in options[k]:
                mine = shapes(gx, py, sx)
                if any(abs(r[0] + 0.11 - u) < STUB_SPACE - 0.11 or abs(r[2] - 0.11 - u) < STUB_SPACE - 0.11 or
                       r[0] < u < r[2] for r in mine for u in nearby):
                    continue
                if all(clear(a, b) for c in chosen.values() for a in shapes(*c) for b in mine):
                    found = search(k + 1, {**chosen, order[k]: (gx, py, sx)})
                    if found:
                        return found
            return None
        return search(0, {})

    def width(self, kit):
        box = next(p for p in self.kit[kit].polygons if (p.layer, p.datatype) == (189, 4))
        (x0, _), (x1, _) = box.bounding_box()
        return snap(x1 - x0)

    def pin_order(self, kit):
        if not hasattr(self, "orders"):
            with open(STDCELL_SPICE) as spice:
                self.orders = {w[1]: w[2:] for w in (line.split() for line in spice)
                               if len(w) > 2 and w[0].lower() == ".subckt"}
        return self.orders[kit]

    def fill(self, canvas, x0, x1, y):
        canvas.rect(METAL1, x0, y - 0.22, x1, y + 0.22)
        canvas.rect(METAL1, x0, y + 3.56, x1, y + 4.0)
        canvas.rect(NWELL, x0, y + 1.75, x1, y + 4.17)
        canvas.rect(PSD, x0, y - 0.18, x1, y + 0.18)

    def rails(self, canvas, x, y):
        """Rail ends past the last cell with one stub each for VSS and VDD."""
        self.fill(canvas, x, x + 1.6, y)
        canvas.square(VIA1, x + 0.5, y, 0.19)
        canvas.square(VIA1, x + 1.2, y + 3.78, 0.19)
        return x + 1.6, [(snap(x + 0.5), y, 1, "VSS"), (snap(x + 1.2), snap(y + 3.78), 1, "VDD")]


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The P half of the output path sits in the lower row and the N half in the
# upper row, both left of the array, so OUTP and OUTN take the two outer
# levels of the channel over the same stretch and never run side by side.
# Lower row, left to right: the P output switches of both pairs, the output
# short, the P second stage with its Miller capacitor, the P CMFB sense
# switches and capacitors, the P hold switches, the hold capacitors at the
# array edge, the array, the top-plate and idle switches, the input quad, the
# first-stage loads, the CMFB refresh capacitors and the bias. Upper row: all
# output switch logic, the N counterparts of the output path, the nulling pair
# above the hold capacitors, the reference switches across the channel from
# the array, the digit and phase logic, the tail and the CMFB refresh
# switches.

GAP = 1.2
QUAD_PITCH = 1.6

# The hold switches join an output to a hold node, so their source and drain
# columns are drawn three times the usual distance apart, and turned round so
# that the output column comes first and its track ends before the hold node's
# stubs rise.
WIDE_PITCH = {name: 2.4 for name in ("Xmhpn", "Xmhpp", "Xmhnn", "Xmhnp")}


def reference_mos(pair):
    return [f"{pair}.{n}" for n, *_ in CAP_PAIR_MOS if not n.startswith("xt")]


def output_switch_group(pair, switch):
    """One output switch: its boost capacitor, then its transistors, those on OUT last."""
    last = ["Xinput_n", "Xswitch_1", "Xswitch_2"]
    names = [n for n, *_ in OUTPUT_SWITCH_CAP] + [n for n, *_ in OUTPUT_SWITCH_MOS if n not in last] + last
    return [f"{pair}.{switch}.{n}" for n in names]


def logic_cells(pair):
    return [f"{pair}.{n}" for n, *_ in CAP_PAIR_CELLS]


def switch_cells(pair, switches):
    return [f"{pair}.{switch}.{n}" for switch in switches for n, *_ in OUTPUT_SWITCH_CELLS]


def top_plate_mos():
    return [f"{pair}.{n}" for pair in ("xpa", "xpb") for n, *_ in CAP_PAIR_MOS if n.startswith("xt")] + \
           ["xtip", "xtin"]


class Row:
    """One row of devices, drawn left to right; the lower row is mirrored so
    that the terminals of both rows face the channel."""

    def __init__(self, canvas, lower, devices):
        self.canvas, self.lower, self.x, self.terminals = canvas, lower, 0.0, []
        self.mos, self.caps, self.res = devices

    def place(self, names):
        for name in names:
            if name in self.caps:
                self.cap(name)
            elif name in self.res:
                self.resistor(name)
            else:
                self.transistor(name, pitch=WIDE_PITCH.get(name.split(".")[-1]))

    def transistor(self, name, x=None, y=None, pitch=None, fingers=None, width=None):
        kind, d, g, s, b, w, l, ng = self.mos[name]
        x = self.x if x is None else x
        y = (-1.0 if self.lower else 1.0) if y is None else y
        left = mos_extent(l, fingers or ng, pitch, (width or w) / (fingers or ng))[1]
        p = Placed(self.canvas, x - left, y, self.lower)
        nets = (s, g, d, b) if name.split(".")[-1] in WIDE_PITCH else (d, g, s, b)
        size = draw_mos(p, kind, nets, width or w, l, fingers or ng, pitch)
        self.terminals.extend(p.terminals)
        self.x = max(self.x, x + size + GAP)
        return size

    def cap(self, name):
        side = self.caps[name][2]
        y = -(side + 3.2) if self.lower else side + 3.2
        p = Placed(self.canvas, self.x + 0.6, y, not self.lower)
        self.x += draw_cap(p, *self.caps[name]) + GAP
        self.terminals.extend(p.terminals)

    def resistor(self, name):
        p = Placed(self.canvas, self.x + 0.7, -1.0 if self.lower else 1.0, self.lower)
        self.x += draw_rppd(p, *self.res[name]) + GAP + 0.6
        self.terminals.extend(p.terminals)


def build(library):
    mos, caps, res, cells, pairs = flatten()
    top = gdstk.Cell("residue_stage")
    library.add(top)
    upper_cell = gdstk.Cell("upper")
    std = StdCells(library)
    used = []
    low = Row(Canvas(top), True, (mos, caps, res))
    high = Row(Canvas(upper_cell), False, (mos, caps, res))
    op = lambda names: [f"xop.{n}" for n in names.split()]
    cm = lambda names: [f"xcm.{n}" for n in names.split()]

    def cell_group(names):
        x, terminals = std.place_row(high.canvas, high.x, 0.6, names, cells, used)
        high.terminals.extend(terminals)
        x, terminals = std.rails(high.canvas, x, 0.6)
        high.terminals.extend(terminals)
        high.x = x + GAP

    def align(*rows):
        x = max(row.x for row in rows)
        for row in rows:
            row.x = x

    def switches(side):
        return [n for pair in ("xpa", "xpb") for switch in (f"xos{side}", f"xof{side}")
                for n in output_switch_group(pair, switch)]

    # output switch logic, then the two output halves
    cell_group([n for side in "pn" for pair in ("xpa", "xpb")
                for n in switch_cells(pair, (f"xos{side}", f"xof{side}"))])
    low.x = high.x
    low.place(switches("p"))
    high.place(switches("n"))
    align(low, high)
    low.place(["xshn", "xshp"] + op("Xm7p Xmc2p Xmpdoutp Xccp Xrzp Xm6p"))
    high.place(op("Xm7n Xmc2n Xmpdoutn Xccn Xrzn Xm6n"))
    low.place(cm("Xmspn Xmspp Xmppn Xmppp Xcsp0 Xcsp1"))
    high.place(cm("Xmsnn Xmsnp Xmpnn Xmpnp Xcsn0 Xcsn1"))
    align(low, high)

    # hold switches on each side of the channel, the hold capacitors at the
    # array edge, the nulling pair above them
    low.place(op("Xmhpn Xmhpp Xmdpn Xmdpp Xmpdauxp"))
    high.place(op("Xmhnn Xmhnp Xmdnn Xmdnp Xmpdauxn"))
    high.place(op("Xmauxn Xmatt Xmatb Xmauxp Xmmdn Xmmon Xmmdp Xmmop Xmpumirn Xmpumirp"))
    hold = ["xop.Xchp0", "xop.Xchn0", "xop.Xchn1", "xop.Xchp1"]
    size, terminals = draw_hold_column(low.canvas, low.x, 0.0, caps, hold)
    low.terminals.extend(terminals)
    low.x += size

    # array, the reference switches across the channel and the top-plate
    # switches at its edge next to the input quad, so that the summing nodes
    # stay in the lower row
    size, terminals = draw_array(low.canvas, low.x, 0.0, pairs)
    low.terminals.extend(terminals)
    low.x += size + GAP
    high.place(reference_mos("xpa") + reference_mos("xpb"))
    low.place(top_plate_mos())

    # input quad, halves of Xm1p (A) and Xm1n (B), A B over B A
    x = low.x + 1.0
    half = mos["xop.Xm1p"][5] / 2
    quad = mos_extent(mos["xop.Xm1p"][6], 4, QUAD_PITCH)
    span = QUAD_PITCH * math.ceil((quad[2] - quad[1]) / QUAD_PITCH)
    near, far = -1.0, -1.0 - (half / 4 + 2.0)
    low.transistor("xop.Xm1p", x, near, QUAD_PITCH, 4, half)
    low.transistor("xop.Xm1n", x + span, near, QUAD_PITCH, 4, half)
    low.transistor("xop.Xm1n", x + QUAD_PITCH / 2, far, QUAD_PITCH, 4, half)
    low.transistor("xop.Xm1p", x + span + QUAD_PITCH / 2, far, QUAD_PITCH, 4, half)
    low.canvas.rect(NWELL, x, near + 0.8, x + span + QUAD_PITCH / 2 + quad[2] - quad[1], far - half / 4 - 1.26)
    low.x = x + 2 * span + QUAD_PITCH / 2 + GAP + 1.0

    # first stage, CMFB refresh and bias
    low.place(op("Xmc1p Xmdp Xmxp Xmxn Xmdn Xmc1n"))
    low.place(cm("Xcrap Xcran Xcrbp Xcrbn"))
    low.place(op("Xmpb Xmpupbias Xmpc Xmpr Xmpdo1r Xm7r Xmpucmref Xmibt Xmibb Xmpdib Xmn1t Xmn1b "
                 "Xmcb Xmpdvcas Xmc1r Xmdr Xm6r Xmc2r Xrc"))
    cell_group(logic_cells("xpa") + logic_cells("xpb"))
    high.place(op("Xmtail Xmpdo1p Xmpdo1n Xmpucmc"))
    high.place(cm("Xmpcn Xmpcp") + [f"xcm.{n}" for n, *_ in CMFB_MOS if n[:4] in ("Xmfa", "Xmca", "Xmfb", "Xmcb")])
    cell_group(["xpre", "xop.Xinv"])

    # channel, then the upper row above it
    height = draw_channel(low.canvas, low.terminals, high.terminals)
    for polygon in upper_cell.polygons:
        top.add(polygon.copy().translate(0, height))
    for reference in upper_cell.references:
        top.add(gdstk.Reference(reference.cell, (reference.origin[0], reference.origin[1] + height)))
    return top


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Every terminal of the upper row drops on its own Metal2 stub, and every
# terminal of the lower row rises on its own Metal4 stub, to a Metal3 track
# kept for its net. Capacitor terminals in the upper row first step down from
# Metal4 to Metal2 where they sit.


# Nets that must stay short and apart from their neighbours share levels only
# among themselves, 1.6 um clear of the next, which keeps the coupling between
# long neighbours to a few fF. Levels are filled end to end.

QUIET = {"INP", "INN", "OUTP", "OUTN", "cmc", "cmref", "VOCM"} | \
        {f"{pair}.{n}" for pair in ("xpa", "xpb") for n in ("TP", "TN")} | \
        {f"xop.{n}" for n in "o1p o1n c1p c1n c2p c2n zp zn tail auxp auxn mirp mirn".split()} | \
        {f"xcm.{n}" for n in "sensep sensen rap ran rac rbp rbn rbc".split()} | \
        set("B1PA B2PA BFPA B1NA B2NA BFNA b1pb b2pb bfpb b1nb b2nb bfnb".split()) | \
        {f"{pair}.{switch}.boost" for pair in ("xpa", "xpb") for switch, _ in CAP_PAIR_SWITCHES}
WIDE = ("VSS", "VDD")

# The summing nodes, the nulling hold nodes and the outputs share levels only
# among themselves, between VSS shields. A few fF from an output into a hold
# node moves the nulled offset with the output, which reads as gain error. The
# summing nodes, whose terminals are all in the lower row, and OUTP take the
# lowest levels, and auxn and OUTN the highest, so that each hold switch has
# short stubs on its output side.

SUMMING = {"INP", "INN"} | {f"{pair}.{n}" for pair in ("xpa", "xpb") for n in ("TP", "TN")}
SHIELDED = SUMMING | {"OUTP", "OUTN", "xop.auxp", "xop.auxn"}
SHIELD_WIDTH, SHIELD_CLEAR = 0.3, 0.6


def draw_channel(canvas, lower, upper):
    """Tracks between the rows; returns the channel height, where the upper row goes."""
    by_net = {}
    for t in lower + upper:
        by_net.setdefault(t[3], []).append(t)
    missing = [n for n in STAGE_PORTS if n not in by_net]
    assert not missing, f"ports with no terminal: {missing}"

    # a lone output (trkd) needs no track
    lone = {n for n, ts in by_net.items() if len(ts) < 2 and n not in STAGE_PORTS}
    for x, y, _, net in lower:
        assert net not in lone, net
    spans = {n: (min(t[0] for t in ts) - 0.3, max(t[0] for t in ts) + 0.3)
             for n, ts in by_net.items() if n not in lone}

    # levels ordered by the share of their terminals in the upper row, so that
    # stubs stay short; VSS lowest and VDD highest
    upper_share = {n: sum(t in upper for t in ts) / len(ts) for n, ts in by_net.items()}
    shared = []
    for net in sorted(spans, key=lambda n: (n in QUIET, round(upper_share[n] * 4), spans[n][0])):
        if net in WIDE:
            continue
        group = (net in QUIET, round(upper_share[net] * 4))
        gap = 3.0 if net in QUIET else 1.0
        level = next((lv for lv in shared if lv[-1][1] + gap < spans[net][0] and
                      ((lv[-1][2] in SHIELDED) == (net in SHIELDED)) and
                      (net in SHIELDED or (lv[-1][2] in QUIET, round(upper_share[lv[-1][2]] * 4)) == group)), None)
        if level is None:
            shared.append([])
            level = shared[-1]
        level.append((*spans[net], net))
    def order(level):
        if SUMMING & set(level) or "OUTP" in level:
            return -1.0
        if "OUTN" in level or "xop.auxn" in level:
            return 2.0 if "OUTN" in level else 1.9
        return sum(upper_share[n] for n in level) / len(level)

    middle = sorted((tuple(n for *_, n in lv) for lv in shared), key=order)

    # a shield between two levels wherever either holds a shielded net
    levels = [("VSS",)]
    for k, level in enumerate(middle):
        if k:
            guarded = [spans[n] for n in middle[k - 1] + level if n in SHIELDED]
            if guarded:
                levels.append(("shield", min(a for a, _ in guarded) - 1.0, max(b for _, b in guarded) + 1.0))
        levels.append(level)
    levels.append(("VDD",))

    tracks, shields, y, space = {}, [], 1.0, 0.0
    for k, level in enumerate(levels):
        if level[0] == "shield":
            y += SHIELD_CLEAR + SHIELD_WIDTH / 2
            shields.append((level[1], level[2], snap(y)))
            y += SHIELD_WIDTH / 2
            continue
        width = 1.0 if level[0] in WIDE else 0.3
        clear = 0.4 if level[0] in WIDE else 1.6 if level[0] in QUIET else 0.6
        if levels[k - 1][0] == "shield" or k + 1 < len(levels) and levels[k + 1][0] == "shield":
            clear = SHIELD_CLEAR
        y += (SHIELD_CLEAR if levels[k - 1][0] == "shield" else max(space, clear)) + width / 2
        for net in level:
            tracks[net] = (snap(y), width)
        y += width / 2
        space = clear
    height = snap(y + 1.2)
    upper = [(x, snap(y + height), level, net) for x, y, level, net in upper]

    for net, (ty, width) in tracks.items():
        x0, x1 = spans[net]
        canvas.rect(METAL3, x0, ty - width / 2, x1, ty + width / 2)
        if net in STAGE_PORTS:
            canvas.rect(METAL3_PIN, x0, ty - width / 2, x0 + 0.6, ty + width / 2)
            canvas.cell.add(gdstk.Label(net, (snap(x0 + 0.3), ty), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    for x, y, level, net in upper:
        if level == 4:
            canvas.rect(METAL4, x - 0.15, y - 0.3, x + 0.15, y + 0.3)
            canvas.square(VIA3, x, y, 0.19)
            canvas.rect(METAL3, x - 0.13, y - 0.3, x + 0.13, y + 0.3)
            canvas.square(VIA2, x, y, 0.19)
        if net in lone:
            canvas.rect(METAL2, x - 0.11, y - 0.35, x + 0.11, y + 0.35)
            continue
        ty = tracks[net][0]
        canvas.rect(METAL2, x - 0.11, y + 0.145, x + 0.11, min(ty - 0.145, y - 0.6))
        canvas.square(VIA2, x, ty, 0.19)
    for x, y, level, net in lower:
        ty = tracks[net][0]
        if level == 1:
            canvas.rect(METAL2, x - 0.13, y - 0.3, x + 0.13, y + 0.3)
            canvas.square(VIA2, x, y, 0.19)
            canvas.rect(METAL3, x - 0.13, y - 0.3, x + 0.13, y + 0.3)
            canvas.square(VIA3, x, y, 0.19)
        canvas.rect(METAL4, x - 0.11, min(y - 0.145, ty - 0.6), x + 0.11, ty + 0.145)
        canvas.square(VIA3, x, ty, 0.19)

    # shields, each tied to the VSS track by a Metal4 jumper clear of every stub
    jumpers = []
    ground = tracks["VSS"][0]
    for x0, x1, ty in shields:
        canvas.rect(METAL3, x0, ty - SHIELD_WIDTH / 2, x1, ty + SHIELD_WIDTH / 2)
        taken = sorted([t[0] for t in lower] + [j[0] for j in jumpers])
        spots = [snap(x0 + 0.5 + 0.05 * k) for k in range(int((x1 - x0 - 1.0) / 0.05))]
        free = [x for x in spots if all(abs(x - t) >= 0.65 for t in taken[bisect_left(taken, x - 1):
                                                                           bisect_left(taken, x + 1)])]
        assert free, f"no room for a shield jumper in {x0} to {x1}"
        for x in (free[0], free[-1]):
            if jumpers and abs(jumpers[-1][0] - x) < 0.65:
                continue
            canvas.rect(METAL4, x - 0.11, ground - 0.145, x + 0.11, ty + 0.145)
            canvas.square(VIA3, x, ground, 0.19)
            canvas.square(VIA3, x, ty, 0.19)
            jumpers.append((x, ground, ty))
    check_stubs([t for t in upper if t[3] not in lone], lower, tracks, jumpers)
    return height


def check_stubs(upper, lower, tracks, jumpers):
    """Stubs on one layer must keep their space wherever they overlap in y."""
    for name, stubs in (("Metal2", [(x, tracks[n][0], y) for x, y, _, n in upper]),
                        ("Metal4", [(x, y, tracks[n][0]) for x, y, _, n in lower] + jumpers)):
        stubs = sorted((x, min(a, b), max(a, b)) for x, a, b in stubs)
        for i, (x, y0, y1) in enumerate(stubs):
            for x2, z0, z1 in stubs[i + 1:]:
                if x2 - x >= 0.43:
                    break
                if z0 < y1 + 0.3 and y0 < z1 + 0.3:
                    raise RuntimeError(f"{name} stubs touch at x = {x}, {x2}")


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

COLOURS = {ACTIV: (40, 160, 40), GATPOLY: (200, 40, 40), METAL1: (60, 90, 220), METAL2: (190, 150, 60),
           METAL3: (150, 60, 190), METAL4: (60, 170, 170), METAL5: (120, 120, 120), MIM: (230, 200, 60),
           TOPMETAL1: (230, 120, 40), NWELL: (200, 200, 150)}


def write_png(cell, path, pixels=1400):
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = pixels / max(x1 - x0, y1 - y0)
    width, height = int((x1 - x0) * scale) + 1, int((y1 - y0) * scale) + 1
    image = [bytearray(b"\xff\xff\xff" * width) for _ in range(height)]
    polygons = cell.get_polygons()
    for layer in (NWELL, ACTIV, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, TOPMETAL1):
        r, g, b = COLOURS[layer]
        for polygon in polygons:
            if (polygon.layer, polygon.datatype) != layer:
                continue
            (a0, b0), (a1, b1) = polygon.bounding_box()
            c0, c1 = int((a0 - x0) * scale), max(int((a1 - x0) * scale), int((a0 - x0) * scale) + 1)
            r0, r1 = int((y1 - b1) * scale), max(int((y1 - b0) * scale), int((y1 - b1) * scale) + 1)
            for row in image[r0:r1]:
                row[3 * c0:3 * c1] = bytes((r, g, b)) * (c1 - c0)
    raw = b"".join(b"\x00" + bytes(row) for row in image)
    chunk = lambda kind, data: struct.pack(">I", len(data)) + kind + data + \
        struct.pack(">I", zlib.crc32(kind + data) & 0xffffffff)
    with open(path, "wb") as out:
        out.write(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)) +
                  chunk(b"IDAT", zlib.compress(raw, 9)) + chunk(b"IEND", b""))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------


def main():
    parser = argparse.ArgumentParser(description="Residue stage layout")
    parser.add_argument("gds", nargs="?", default=os.path.join(ROOT, "build/gds/residue_stage.gds"))
    parser.add_argument("--png", nargs="?", const=os.path.join(ROOT, "doc/plots/residue_stage_layout.png"))
    args = parser.parse_args()
    library = gdstk.Library("residue_stage", unit=1e-6, precision=1e-9)
    top = build(library)
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    library.write_gds(args.gds)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"residue_stage: {x1 - x0:.1f} x {y1 - y0:.1f} um, {(x1 - x0) * (y1 - y0) / 1e6:.4f} mm2")
    if args.png:
        write_png(top, args.png)


if __name__ == "__main__":
    main()
