import os
import sys

root = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [root, root + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# DEVICE TABLE
# cell, device, PCell, w and l (um), fingers, drain, gate, source
# (a cmim gives its top plate, a dash and its bottom plate)
DEVICES = """
apagate_sense          XMIN   nmosHV  8     0.45  2  x        pad      vss
apagate_sense          XMCAS  nmosHV  4     0.45  1  s        vcas     x
apagate_sense          XMLOAD1 pmos   0.5   2     1  s        pbias    vdd
apagate_sense          XMLOAD2 pmos   0.5   2     1  s        pbias    vdd
apagate_sense          XMPRE  pmos    1     0.13  1  s        rst_n    vdd
apagate_comparator     XMTAIL nmos    12    0.5   2  tail     nbias    vss
apagate_comparator     XM1    nmos    2     0.5   1  o1       vth      tail
apagate_comparator     XM2    nmos    2     0.5   1  m        s        tail
apagate_comparator     XM3    pmos    1     0.25  1  m        m        vdd
apagate_comparator     XM4    pmos    1     0.25  1  o1       m        vdd
apagate_comparator     XM4H   pmos    0.5   0.25  1  o1       m        hx
apagate_comparator     XM4S   pmos    1     0.13  1  hx       raw      vdd
apagate_comparator     XM5    pmos    1     0.13  1  o2       o1       vdd
apagate_comparator     XM6    nmos    2     0.5   1  o2       nbias    vss
apagate_comparator     XM7    pmos    0.6   0.13  1  raw_n    o2       vdd
apagate_comparator     XM8    nmos    0.3   0.13  1  raw_n    o2       vss
apagate_comparator     XM9    pmos    1     0.13  1  raw      raw_n    vdd
apagate_comparator     XM10   nmos    0.5   0.13  1  raw      raw_n    vss
apagate_quench_logic   XM21   pmos    0.15  1.5   1  late_n   gate     vdd
apagate_quench_logic   XC1    cmim    4     4     1  late_n   -        vss
apagate_quench_logic   XM22   nmos    0.5   0.13  1  late_n   gate     vss
apagate_quench_logic   XM23   pmos    0.5   0.13  1  late     late_n   vdd
apagate_quench_logic   XM24   nmos    0.3   0.13  1  late     late_n   vss
apagate_quench_logic   XM1    pmos    0.5   0.13  1  gate_n   late     vdd
apagate_quench_logic   XM2    nmos    0.3   0.13  1  gate_n   late     vss
apagate_quench_logic   XM3    pmos    1     0.13  1  h1       raw      vdd
apagate_quench_logic   XM4    pmos    1     0.13  1  hold     gate_n   h1
apagate_quench_logic   XM5    nmos    0.3   0.13  1  hold     raw      vss
apagate_quench_logic   XM6    nmos    0.3   0.13  1  hold     gate_n   vss
apagate_quench_logic   XM7    pmos    1     0.13  1  q1       rst      vdd
apagate_quench_logic   XM8    pmos    1     0.13  1  q        hold     q1
apagate_quench_logic   XM9    nmos    0.5   0.13  1  q        hold     vss
apagate_quench_logic   XM10   nmos    0.5   0.13  1  q        rst      vss
apagate_quench_logic   XM11   pmos    2     0.13  1  rst_n    rst      vdd
apagate_quench_logic   XM12   nmos    1     0.13  1  rst_n    rst      vss
apagate_quench_logic   XM13   pmos    0.5   0.13  1  sn       raw      vdd
apagate_quench_logic   XM14   pmos    0.5   0.13  1  sn       late     vdd
apagate_quench_logic   XM19   pmos    0.5   0.13  1  sn       rst_n    vdd
apagate_quench_logic   XM15   nmos    0.9   0.13  1  sn       raw      s1
apagate_quench_logic   XM16   nmos    0.9   0.13  1  s1       late     s2
apagate_quench_logic   XM20   nmos    0.9   0.13  1  s2       rst_n    vss
apagate_quench_logic   XM17   pmos    2     0.13  1  stop     sn       vdd
apagate_quench_logic   XM18   nmos    1     0.13  1  stop     sn       vss
apagate_quench_logic   XM25   pmos    6     0.13  3  release  rst      vdd
apagate_quench_logic   XM26   nmos    1     0.13  1  release  rst      vss
apagate_level_shifter  XM1    pmos    3     0.13  1  in_n     in       vdd
apagate_level_shifter  XM2    nmos    1.5   0.13  1  in_n     in       vss
apagate_level_shifter  XM3    pmos    3     0.13  1  in_d     in_n     vdd
apagate_level_shifter  XM4    nmos    1.5   0.13  1  in_d     in_n     vss
apagate_level_shifter  XM5    nmosHV  20    0.45  4  out_n    in_d     vss
apagate_level_shifter  XM6    nmosHV  20    0.45  4  out      in_slow  vss
apagate_level_shifter  XM7    pmosHV  0.3   0.4   1  out_n    out      vddh
apagate_level_shifter  XM8    pmosHV  0.3   0.4   1  out      out_n    vddh
apagate_level_shifter  XM9    nmosHV  1     0.45  1  out_n    nopower  vss
apagate_level_shifter  XM10   nmosHV  0.5   0.45  1  out      out_n    vss
apagate_level_shifter  XM11   nmosHV  2     0.45  1  out_n    out      vss
apagate_level_shifter  XM12   pmosHV  0.3   10    1  nopower  vss      vddh
apagate_level_shifter  XM13   nmosHV  0.5   0.45  1  nopower  vdd      vss
apagate_level_shifter  XM14   pmos    3     0.13  1  in_slow  in       vdd
apagate_level_shifter  XM15   nmos    0.15  0.25  1  in_slow  in       vss
apagate_quench_driver  XM1    pmosHV  0.3   2     1  gate_q1  quench   vddh
apagate_quench_driver  XM2    nmosHV  0.5   0.45  1  gate_q1  quench   vss
apagate_quench_driver  XM16   pmosHV  1     0.4   1  gate_q1  reset_n  vddh
apagate_quench_driver  XM17   nmosHV  6     0.45  2  gate_q1  pad      trigger_1
apagate_quench_driver  XM18   nmosHV  4     0.45  2  trigger_1 reset_n trigger_2
apagate_quench_driver  XM19   nmosHV  6     0.45  2  trigger_2 settled  vss
apagate_quench_driver  XM3    pmosHV  8     0.4   2  gate_q2  gate_q1  vddh
apagate_quench_driver  XM4    nmosHV  2     0.45  1  gate_q2  gate_q1  vss
apagate_quench_driver  XM5    pmosHV  8     0.4   2  gate_p   gate_q2  vddh
apagate_quench_driver  XM6    nmosHV  12    0.45  3  gate_p   gate_q2  vss
apagate_quench_driver  XM7    pmosHV  0.5   0.4   1  gate_r1  reset_n  vddh
apagate_quench_driver  XM8    nmosHV  1     0.45  1  gate_r1  reset_n  vss
apagate_quench_driver  XM9    pmosHV  2     0.4   1  gate_r2  reset    vddh
apagate_quench_driver  XM10   nmosHV  1     0.45  1  gate_r2  reset    vss
apagate_quench_driver  XM20   pmosHV  0.3   4     1  settled  gate_r1  vddh
apagate_quench_driver  XM21   nmosHV  0.5   0.45  1  settled  gate_r1  vss
apagate_quench_driver  XC1    cmim    4     4     1  settled  -        vss
apagate_quench_driver  XM11   pmosHV  3     0.4   1  gate_n   gate_r2  vddh
apagate_quench_driver  XM12   nmosHV  4     0.45  2  gate_n   gate_r2  vss
apagate_quench_driver  XM22   nmosHV  32    0.45  4  gate_n   release  vss
apagate_quench_driver  XM13   pmosHV  40    0.4   8  pad      gate_p   vddh
apagate_quench_driver  XM14   nmosHV  10    0.45  2  pad      gate_n   vss
apagate_quench_driver  XM15   nmosHV  0.3   2     1  pad      nkeep    vss
"""

# CHANNEL NETLIST
PORTS = {
    "apagate_sense": "pad s rst_n vcas pbias vdd vss",
    "apagate_comparator": "s vth raw nbias vdd vss",
    "apagate_quench_logic": "raw gate rst q stop rst_n release vdd vss",
    "apagate_level_shifter": "in out out_n vdd vddh vss",
    "apagate_quench_driver": "quench reset_n reset release pad nkeep vddh vss",
}
INSTANCES = """
xsense         apagate_sense          pad s rst_n vcas pbias vdd vss
xcomparator    apagate_comparator     s vth raw nbias vdd vss
xlogic         apagate_quench_logic   raw gate rst q stop rst_n release vdd vss
xshift_quench  apagate_level_shifter  q quench quench_n vdd vddh vss
xshift_reset   apagate_level_shifter  rst_n reset_n reset vdd vddh vss
xdriver        apagate_quench_driver  quench reset_n reset release pad nkeep vddh vss
"""
CHANNEL_PORTS = "pad stop rst gate vth nbias pbias vcas nkeep vdd vddh vss".split()

# PLACEMENT
# Rows from the bottom up, parts from left to right. A device named twice is drawn
# as equal parallel parts, and "dummy:" draws one more part tied to its rail.
# "A@B" centres the gate of A on that of B (B#2 on its second part), "+x" leaves
# x um more space, and "=x" starts the next part at x, which keeps room for a
# device that may still grow.
# A flipped row turns its gates up and its sources and drains down, and an even row
# lines up the ends of its sources and drains instead of its gates.
ROWS = [
    ("logic_n", "nmos flipped", """
        ptap xlogic.XM22@xlogic.XM21 xlogic.XM24@xlogic.XM23 xlogic.XM2@xlogic.XM1
        xlogic.XM5@xlogic.XM3 xlogic.XM6@xlogic.XM4 xlogic.XM10@xlogic.XM7
        xlogic.XM9@xlogic.XM8 xlogic.XM12@xlogic.XM11 xlogic.XM15@xlogic.XM13
        xlogic.XM16@xlogic.XM14 xlogic.XM20@xlogic.XM19 xlogic.XM18@xlogic.XM17
        xlogic.XM26@xlogic.XM25 ptap"""),
    ("logic_p", "pmos", """
        ntap xlogic.XM21 =6.5 xlogic.XM23 xlogic.XM1 xlogic.XM3 xlogic.XM4 xlogic.XM7
        xlogic.XM8 xlogic.XM11 xlogic.XM13 xlogic.XM14 xlogic.XM19 xlogic.XM17 xlogic.XM25 ntap"""),
    ("compare_n", "nmos even", """
        ptap xcomparator.XMTAIL dummy:xcomparator.XM1 xcomparator.XM1 xcomparator.XM2
        xcomparator.XM2 xcomparator.XM1 dummy:xcomparator.XM1 +1.4 xcomparator.XM6
        xcomparator.XM8 xcomparator.XM10 =19.29 xshift_quench.XM2 xshift_quench.XM15
        xshift_quench.XM4 xshift_reset.XM2 xshift_reset.XM15 xshift_reset.XM4 ptap"""),
    ("compare_p", "pmos flipped", """
        ntap dummy:xcomparator.XM4@dummy:xcomparator.XM1 xcomparator.XM4@xcomparator.XM1
        xcomparator.XM3@xcomparator.XM2 xcomparator.XM3@xcomparator.XM2#2
        xcomparator.XM4@xcomparator.XM1#2 dummy:xcomparator.XM4@dummy:xcomparator.XM1#2
        xcomparator.XM4H xcomparator.XM5@xcomparator.XM6 xcomparator.XM7@xcomparator.XM8
        xcomparator.XM9@xcomparator.XM10 xcomparator.XM4S ntap"""),
    ("sense_p", "pmos", """
        ntap dummy:xsense.XMLOAD1 xsense.XMLOAD1 xsense.XMLOAD2 dummy:xsense.XMLOAD2 xsense.XMPRE
        =19.29 xshift_quench.XM1 xshift_quench.XM14 xshift_quench.XM3 xshift_reset.XM1
        xshift_reset.XM14 xshift_reset.XM3 ntap"""),
    ("guard", "guard", ""),
    ("shift_n", "nmosHV flipped", """
        ptap xsense.XMIN xsense.XMCAS ptap xshift_reset.XM5 xshift_reset.XM6 ptap
        xshift_quench.XM5 xshift_quench.XM6 ptap"""),
    ("detect", "pmosHV", """
        ntap xshift_reset.XM12 xshift_quench.XM12 ntap"""),
    # The shifter devices start at 13.1 um, so their lanes clear the driver's gate_r1 and
    # gate_r2 lanes above and their drains face the vddh strips of the high_p row.
    ("trigger", "nmosHV", """
        ptap xdriver.XM17 xdriver.XM18 xdriver.XM19 =13.1 xshift_reset.XM13 xshift_reset.XM9
        xshift_reset.XM11 xshift_reset.XM10 xshift_quench.XM10 xshift_quench.XM11
        xshift_quench.XM9 xshift_quench.XM13 ptap"""),
    ("high_p", "pmosHV flipped", """
        ntap xdriver.XM3 xdriver.XM16 xdriver.XM5 xdriver.XM1 xdriver.XM7 +0.05 xdriver.XM9
        xdriver.XM20 xdriver.XM11 xshift_reset.XM7 xshift_reset.XM8 xshift_quench.XM7
        xshift_quench.XM8 ntap"""),
    ("high_n", "nmosHV", """
        ptap xdriver.XM4@xdriver.XM3 xdriver.XM6@xdriver.XM5 xdriver.XM2@xdriver.XM1
        xdriver.XM8@xdriver.XM7 xdriver.XM10@xdriver.XM9 xdriver.XM21@xdriver.XM20
        xdriver.XM12@xdriver.XM11 xdriver.XM22 ptap"""),
]

# TRACKS
# Metal2 lanes of the channel under each row (and "top"), from the bottom up.
# Source and drain stubs come from the row below, gate stubs from the row above.
# "net:w" draws a lane w um wide.
TRACKS = {
    "logic_n": [
        "stop",
        "logic.late_n logic.late logic.gate_n logic.s1",
        "q",
        "logic.hold rst_n",
        "logic.sn",
        "logic.s2",
        "release",
        "vss",
    ],
    "logic_p": [
        "gate logic.late_n logic.late",
        "rst",
        "vss",
        "raw",
        "logic.gate_n logic.hold rst_n",
        "logic.sn",
    ],
    "compare_n": [
        "vdd",
        "logic.late_n logic.late logic.gate_n logic.hold stop",
        "logic.h1 logic.q1 logic.sn",
        "rst_n",
        "release",
        "q",
        "vss",
        "s comparator.o2 comparator.raw_n shift_quench.in_n",
        "vth shift_reset.in_n",
        "nbias",
    ],
    "compare_p": [
        "vss",
        "comparator.tail shift_quench.in_n shift_reset.in_n",
        "comparator.o1 comparator.o2 raw shift_quench.in_slow shift_reset.in_d",
        "comparator.m comparator.hx shift_quench.in_d shift_reset.in_slow",
        "comparator.raw_n",
        "vdd",
    ],
    "sense_p": [
        "comparator.m comparator.o1",
        "comparator.o2 comparator.raw_n shift_quench.in_n",
        "raw",
        "vdd",
        "pbias rst_n",
        "q shift_reset.in_n",
    ],
    "guard": [
        "vdd",
        "s shift_quench.in_n shift_reset.in_n",
        "shift_quench.in_slow shift_reset.in_d",
        "shift_quench.in_d shift_reset.in_slow",
    ],
    "shift_n": [
        "sense.x s reset quench",
        "quench_n",
        "reset_n",
        "vss:0.8",
    ],
    "detect": [
        "vcas shift_reset.in_d",
        "shift_reset.in_slow",
        "shift_quench.in_d",
        "shift_quench.in_slow",
        "vss",
        "pad",
    ],
    "trigger": [
        "vddh",
        "shift_reset.nopower shift_quench.nopower",
        "vdd",
        "reset_n",
        "quench",
        "quench_n",
        "driver.settled reset",
        "pad",
    ],
    "high_p": [
        "driver.trigger_1 shift_reset.nopower",
        "driver.trigger_2 shift_quench.nopower",
        "vss:0.8",
        "driver.gate_q1 driver.gate_r1 reset",
        "driver.gate_q2 driver.gate_r2 reset_n",
        "driver.gate_p driver.gate_n quench_n",
        "driver.settled quench",
        "vddh:0.8",
    ],
    "high_n": [
        "reset",
        "quench",
        "driver.gate_q1 driver.gate_r1",
        "driver.gate_q2 driver.gate_r2 quench_n",
        "reset_n",
        "release",
    ],
    "top": [
        "vss:0.8",
        "driver.gate_q1 driver.gate_r1 driver.settled",
        "driver.gate_q2 driver.gate_r2",
        "driver.gate_p driver.gate_n",
        "nkeep",
    ],
}

# Metal3 verticals at x (um). Those of the pad devices' gates come from their block.
VERTICALS = {
    "pad": [-3.8],
    "vss": [-2.29],  # over the left side of the HV ring
    "vdd": [-1.0],
    "vddh": [27.0],  # over the right side of the pad NMOS well ring
    "s": [4.9],
    "driver.gate_q1": [5.5],
    "logic.late_n": [6.0],
    "driver.gate_q2": [7.3],
    "logic.late": [7.59],
    "comparator.m": [8.405],
    "logic.gate_n": [9.25],
    "release": [10.4],
    "logic.hold": [11.47],
    "driver.gate_r1": [12.4],
    "comparator.o1": [13.8],
    "driver.gate_r2": [13.9],
    "shift_reset.nopower": [14.6],
    "comparator.o2": [14.8],
    "raw": [15.8],
    "driver.settled": [16.9],
    "comparator.raw_n": [16.8],
    "logic.sn": [17.5],
    "stop": [18.26],
    "q": [18.8],
    "rst_n": [19.3],
    "reset": [19.8],
    "reset_n": [20.8],
    "shift_quench.in_n": [20.2],  # below the start of reset
    "shift_quench.in_slow": [21.5],
    "shift_quench.in_d": [22.2],
    "shift_reset.in_n": [22.85],
    "shift_reset.in_slow": [23.5],
    "shift_quench.nopower": [23.5],  # above the end of shift_reset.in_slow
    "shift_reset.in_d": [24.4],
    "quench_n": [25.0],
    "quench": [25.6],
}

# SHIELDS
# Supply verticals on both sides of the comparator's high-impedance verticals, over the same
# span, and supply lanes that run under a victim's lane wherever an aggressor lies beyond.
SHIELDS = {
    "s": ("vss", "vdd"),
    "comparator.m": ("vdd", "vdd"),
    "comparator.o1": ("vdd", "vss"),
    "comparator.o2": ("vss", "vdd"),
    "raw": ("vdd", "vss"),
}
SHIELD_PITCH = 0.5
SHIELD_LANES = {
    "logic_p": ("vss", ["raw"]),
    "compare_n": ("vss", ["s", "comparator.o2", "comparator.raw_n"]),
    "sense_p": ("vdd", ["comparator.m", "comparator.o1", "comparator.o2", "raw"]),
    "detect": ("vss", ["pad", "vcas"]),
}

PAD_DEVICES = ("xdriver.XM13", "xdriver.XM14", "xdriver.XM15")
CAPACITORS = {  # top-plate landing on the top plate's vertical; the plate grows to the left
    "xlogic.XC1": (6.0, 4.0),
    "xdriver.XC1": (16.9, None),  # at the mean height of the settled lanes
}
EDGE = -3.0  # left edge, where the signal ports end

WIDTH = {"pad": 0.5, "vss": 0.5, "vdd": 0.5, "vddh": 0.5}  # lanes
TRUNK = {"pad": 0.5, "vss": 1.0, "vdd": 0.5, "vddh": 1.0}  # verticals
STUB = {"pad": 0.3}  # Metal1 from the devices

# RULES AND SPACINGS (um)
GRID = 0.005
GAP = 0.3  # active to active
TAP_GAP = 0.6
TAP_HEIGHT = 1.0
WIRE = 0.2
LANE_SPACE = 0.22
WIDE_SPACE = 0.25
MIN_LANE = 0.8
PAD = (0.29, 0.21)  # Via1 landing on Metal1
M1_SPACE = 0.18
M3_SPACE = 0.21
M3_WIDE_SPACE = 0.24  # beside a line wider than 0.39 um over more than 1 um
VIA_LANDING = 0.29  # Via2 landing on a 0.2 um vertical
ROW_TO_LANE = 0.5  # source and drain side
LANE_TO_ROW = 0.75  # gate side
WELL_MARGIN = 1.3
RAIL = {"nmos": "vss", "nmosHV": "vss", "pmos": "vdd", "pmosHV": "vddh", "guard": "vss"}

# PAD DEVICES AND THEIR RINGS
# Distances from a device's active to the inner edge of its first ring, and between rings.
# In thick oxide the well must hold an n+ tie and stay off a p+ tie by 0.62 um (NW.e1,
# NW.f1, NW.d1 of the kit's deck).
RING = 1.0  # tap width of every pad ring
TGO_WELL = 0.62
RING_INSIDE = (0.6, 1.0, 0.6, 0.8)  # left, bottom, right, top
STRAP_STEP = 1.2  # via stacks along a ring side
PAD_SPINE = 1.6  # Metal3 width of the pad bar over the block
DRAIN_FINGER = 0.8  # Metal3 from each pad drain up to the pad bar

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    return f"{value:g}u"


def vias(width):
    return max(1, int((width + 0.21) / 0.41))


def landing(width):
    n = vias(width)
    return n * 0.19 + (n - 1) * 0.22 + 0.02


class Chip:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("apagate_channel")
        self.variants = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*LAYER[layer])
        self.top.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def frame(self, layer, outer, inner):
        shape = db.Region(db.DBox(*map(snap, outer)).to_itype(self.layout.dbu))
        shape -= db.Region(db.DBox(*map(snap, inner)).to_itype(self.layout.dbu))
        self.top.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYER[layer + ".text"])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(snap(x), snap(y))))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y, mirror=False):
        trans = db.DTrans(db.DTrans.M0 if mirror else db.DTrans.R0, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def boxes(self, cell, layer):
        index = self.layout.layer(*LAYER[layer])
        found = set()
        for shape in cell.begin_shapes_rec(index):
            if not shape.shape().is_text():
                found.add(shape.shape().dbbox().transformed(shape.dtrans()))
        return sorted((b.left, b.bottom, b.right, b.top) for b in found)

    def via(self, bottom, top, x, y, columns=1, rows=1):
        cell = self.pcell("via_stack", {"b_layer": bottom, "t_layer": top,
                                        "vn_columns": columns, "vn_rows": rows})
        self.place(cell, x, y)


# NETLIST
def flat_devices():
    cells = {}
    for line in DEVICES.strip().splitlines():
        cell, name, kind, w, l, ng, *terminals = line.split()
        cells.setdefault(cell, []).append((name, kind, float(w), float(l), int(ng), terminals))
    devices = {}
    for line in INSTANCES.strip().splitlines():
        instance, cell, *nets = line.split()
        ports = dict(zip(PORTS[cell].split(), nets))
        for name, kind, w, l, ng, terminals in cells[cell]:
            mapped = [ports.get(net, instance[1:] + "." + net) for net in terminals]
            devices[instance + "." + name] = (kind, w, l, ng, *mapped)
    return devices


# ROWS
def row_kind(index):
    kind, *flags = ROWS[index][1].split()
    return kind, "flipped" in flags


def build_rows(chip, devices):
    uses = {}
    for _, _, tokens in ROWS:
        for token in tokens.split():
            name = token.split("@")[0]
            if name in devices:
                uses[name] = uses.get(name, 0) + 1
    missing = {name for name, device in devices.items() if device[0] != "cmim"}
    missing -= set(uses) | set(PAD_DEVICES)
    if missing:
        raise SystemExit("not placed: " + " ".join(sorted(missing)))
    gates, rows = {}, [None] * len(ROWS)
    while None in rows:
        waiting = rows.count(None)
        for index, (_, _, tokens) in enumerate(ROWS):
            if rows[index] is None:
                rows[index] = build_row(chip, devices, uses, gates, index, tokens.split())
        if rows.count(None) == waiting:
            raise SystemExit("rows align to each other in a circle")
    return rows


def transistor(chip, kind, w, l, ng):
    """The PCell, the centre and top of each source and drain strip, the gate bar with its
    contact, and the active's width and height."""
    cell = chip.pcell(kind, {"w": um(w), "l": um(l), "ng": str(ng)})
    strips = []
    for box in chip.boxes(cell, "Metal1"):
        if strips and box[0] <= strips[-1][2]:
            strips[-1][3] = max(strips[-1][3], box[3])
        else:
            strips.append(list(box))
    fingers = chip.boxes(cell, "GatPoly")
    poly_end = min(f[1] for f in fingers)
    contact = ((fingers[0][0] + fingers[-1][2]) / 2, poly_end - 0.15)
    gate = ((fingers[0][0], poly_end - 0.3, fingers[-1][2], poly_end), contact)
    active = chip.boxes(cell, "Activ")
    return (cell, [((s[0] + s[2]) / 2, s[3]) for s in strips], gate,
            max(a[2] for a in active), max(a[3] for a in active))


def build_row(chip, devices, uses, gates, index, tokens):
    """Parts of one row, or None while a part that it aligns to is not placed yet."""
    if any("@" in t and t.split("@")[1] not in gates for t in tokens):
        return None
    kind, _ = row_kind(index)
    parts, edge, extra, fixed = [], None, 0.0, None
    for token in tokens:
        if token[0] == "+":
            extra += float(token[1:])
            continue
        if token[0] == "=":
            fixed = float(token[1:])
            continue
        tap = token in ("ptap", "ntap")
        token, _, anchor = token.partition("@")
        if tap:
            width = 0.78 if token == "ptap" else 1.0
            cell = chip.pcell(token + "1", {"w": um(width), "l": um(TAP_HEIGHT)})
            pins = [(width / 2, TAP_HEIGHT - 0.3, RAIL[kind], "sd")]
            gate, height = None, TAP_HEIGHT
        else:
            name = token.split(":")[-1]
            device_kind, w, l, ng, drain, gate_net, source = devices[name]
            if token.startswith("dummy:"):
                drain = gate_net = source = RAIL[device_kind]
            cell, strips, gate, width, height = transistor(chip, device_kind, w / uses[name], l, ng)
            pins = [(x, top - 0.1, drain if i % 2 else source, "sd")
                    for i, (x, top) in enumerate(strips)]
            pins.append((*gate[1], gate_net, "gate"))

        # left edge: after the previous part, at a fixed x, or under the part it aligns to
        x = 0.0
        if edge is not None:
            x = edge[0] + (TAP_GAP if tap or edge[1] else GAP) + extra
        if fixed is not None:
            if fixed < x - 1e-6:
                raise SystemExit(f"row {ROWS[index][0]} passes ={fixed:g} by {x - fixed:.2f} um")
            x = fixed
        if anchor:
            aligned = snap(gates[anchor] - gate[1][0])
            if aligned < x - 1e-6:
                raise SystemExit(f"{token} cannot align to {anchor}: {x - aligned:.2f} um short")
            x = aligned
        if not tap:
            key, copy = token, 1
            while key in gates:
                copy += 1
                key = f"{token}#{copy}"
            gates[key] = x + gate[1][0]
        parts.append((x, cell, pins, gate, width, height))
        edge, extra, fixed = (x + width, tap), 0.0, None
    return parts, edge[0] if edge else 0.0


def lift(index, parts, height):
    """An even row lines up the far ends of its sources and drains instead of its gates,
    which keeps the stubs beside one tall device short."""
    if "even" not in ROWS[index][1].split():
        return 0.0
    return max(part[5] for part in parts) - height


# CHANNELS
def channel_name(index):
    return ROWS[index][0] if index < len(ROWS) else "top"


def channel_index(name):
    return len(ROWS) if name == "top" else [row[0] for row in ROWS].index(name)


def lane_nets(lane):
    """Nets of one track with their widths."""
    nets = []
    for token in lane.split():
        net, _, width = token.partition(":")
        nets.append((net, float(width) if width else WIDTH.get(net, WIRE)))
    return nets


def channel_pins(rows):
    """Pins by channel: x, height above the gate line of their row, net and row."""
    channels = {}
    for index, (parts, _) in enumerate(rows):
        _, flipped = row_kind(index)
        sign = -1 if flipped else 1
        for x, _, pins, _, _, height in parts:
            rise = lift(index, parts, height)
            for px, py, net, side in pins:
                channel = index + 1 if (side == "sd") != flipped else index
                channels.setdefault(channel, []).append((x + px, sign * (py + rise), net, index))
    return channels


def lane_layout(rows, channels):
    """Lane heights by net and channel, and the gate line and extent of every row."""
    lanes, lines, spans = {}, [], []
    y = 0.0
    for index in range(len(ROWS) + 1):
        name = channel_name(index)
        order = TRACKS.get(name, [])
        listed = {net for lane in order for net, _ in lane_nets(lane)}
        unlisted = {pin[2] for pin in channels.get(index, [])} - listed
        if unlisted:
            raise SystemExit(f"channel {name}: no lane for {' '.join(sorted(unlisted))}")
        previous = None
        for lane in order:
            nets = lane_nets(lane)
            lane_width = max(width for _, width in nets)
            if previous is not None:
                y += WIDE_SPACE if max(previous, lane_width) > 0.39 else LANE_SPACE
            for net, _ in nets:
                if index in lanes.get(net, {}):
                    raise SystemExit(f"channel {name}: two lanes for {net}")
                lanes.setdefault(net, {})[index] = (snap(y + lane_width / 2), lane_width)
            y += lane_width
            previous = lane_width
        if index == len(ROWS):
            break
        kind, flipped = row_kind(index)
        if kind == "guard":
            y += ROW_TO_LANE if previous else 0.3
            lines.append(snap(y))
            spans.append((snap(y), snap(y + 0.78)))
            lanes.setdefault("vss", {})["guard"] = (snap(y + 0.39), 0.5)
            y += 0.78 + 0.3
            continue
        y += (ROW_TO_LANE if flipped else LANE_TO_ROW) if previous else 0.6
        bottom = snap(y)
        y = bottom + max(part[5] for part in rows[index][0])
        lines.append(snap(y) if flipped else bottom)
        spans.append((bottom, snap(y)))
        y += LANE_TO_ROW if flipped else ROW_TO_LANE
    return lanes, lines, spans


def check_stubs(channels, lanes):
    """A stub from below must end under any nearby stub from above."""
    for index, pins in channels.items():
        for x1, _, net1, row1 in pins:
            for x2, _, net2, row2 in pins:
                if row1 != index - 1 or row2 != index or net1 == net2:
                    continue
                if abs(x1 - x2) >= PAD[0] + M1_SPACE:
                    continue
                (y1, w1), (y2, w2) = lanes[net1][index], lanes[net2][index]
                if (y2 - landing(w2) / 2) - (y1 + landing(w1) / 2) < M1_SPACE:
                    raise SystemExit(f"channel {channel_name(index)}: {net1} at {x1:.2f} "
                                     f"must lie below {net2} at {x2:.2f}")


def lane_span(xs):
    middle = (min(xs) + max(xs)) / 2
    return min(min(xs) - 0.2, middle - MIN_LANE / 2), max(max(xs) + 0.2, middle + MIN_LANE / 2)


def pmos_runs(parts):
    """Neighbouring PMOS parts, which share one pSD implant."""
    runs = [[]]
    for part in parts:
        if part[3] is None:
            runs.append([])
        else:
            runs[-1].append(part)
    return [run for run in runs if run]


def rail_port(net):
    return net in ("vss", "vdd", "vddh", "pad")


# VERTICALS
def vertical_spans(lanes, terminals):
    """Every Metal3 vertical as net, x, width, bottom and top. Shields span their victim's
    vertical, stretched to the nearest lane of their own supply when they cross none."""
    for net, x, _ in terminals:
        if x not in VERTICALS.get(net, []):
            raise SystemExit(f"terminal of {net} at x {x} is on no vertical")
    found = []
    for net, xs in VERTICALS.items():
        for x in xs:
            ends = [(y, landing(w) / 2 + 0.05) for y, w in lanes.get(net, {}).values()]
            ends += [(ty, 0.15) for tnet, tx, ty in terminals if (tnet, tx) == (net, x)]
            if not ends:
                raise SystemExit(f"{net}: vertical at {x} meets no lane")
            low, high = min(y - m for y, m in ends), max(y + m for y, m in ends)
            found.append((net, x, TRUNK.get(net, WIRE), snap(low), snap(high)))
    shields = {}
    for victim, supplies in SHIELDS.items():
        _, x, _, low, high = next(v for v in found if v[0] == victim)
        for side, supply in zip((-1, 1), supplies):
            key = (supply, snap(x + side * SHIELD_PITCH))
            span = shields.get(key, (low, high))
            shields[key] = (min(span[0], low), max(span[1], high))
    for (net, x), (low, high) in sorted(shields.items()):
        ys = [y for y, _ in lanes[net].values()]
        if not any(low <= y <= high for y in ys):
            nearest = min(ys, key=lambda y: min(abs(y - low), abs(y - high)))
            if min(abs(nearest - low), abs(nearest - high)) > 6:
                raise SystemExit(f"{net} shield at {x}: no lane of its own within 6 um")
            low, high = min(low, nearest - 0.15), max(high, nearest + 0.15)
        found.append((net, x, WIRE, snap(low), snap(high)))
    return found


def check_verticals(verticals):
    """Metal3 verticals of different nets must keep the spacing rule wherever their spans
    overlap, with room for the Via2 landings on a minimum vertical."""
    for index, (net1, x1, w1, low1, high1) in enumerate(verticals):
        for net2, x2, w2, low2, high2 in verticals[index + 1:]:
            if net1 == net2:
                continue
            half1, half2 = max(w1, VIA_LANDING) / 2, max(w2, VIA_LANDING) / 2
            space = M3_WIDE_SPACE if max(w1, w2) > 0.39 else M3_SPACE
            across = abs(x1 - x2) - half1 - half2
            along = max(low1, low2) - min(high1, high2)
            if across < space - 1e-6 and along < space - 1e-6:
                raise SystemExit(
                    f"Metal3 verticals {net1} at x {x1:g} and {net2} at x {x2:g} are "
                    f"{max(across, along):.3f} um apart (at least {space} um) "
                    f"over y {max(low1, low2):.2f} to {min(high1, high2):.2f}")


# CAPACITORS
def draw_capacitors(chip, devices, lanes):
    """Each cmim with both plates brought down to Metal3 on their verticals."""
    terminals = []
    for name, (landing_x, landing_y) in CAPACITORS.items():
        _, w, l, _, top_net, _, bottom_net = devices[name]
        if landing_y is None:
            landing_y = sum(y for y, _ in lanes[top_net].values()) / len(lanes[top_net])
        top = (snap(landing_x), snap(landing_y))
        x, y = top[0] - 1.15 - w, top[1] - l / 2
        chip.place(chip.pcell("cmim", {"w": um(w), "l": um(l)}), x, y)
        chip.via("Metal3", "TopMetal1", *top)
        chip.box("TopMetal1", x + w - 0.5, top[1] - 0.82, top[0], top[1] + 0.82)
        bottom = (VERTICALS[bottom_net][0], top[1])
        chip.via("Metal3", "Metal5", *bottom)
        chip.box("Metal5", bottom[0] - 0.3, bottom[1] - 0.3, x, bottom[1] + 0.3)
        for point in (top, bottom):
            chip.box("Metal4", point[0] - 0.145, point[1] - 0.3, point[0] + 0.145, point[1] + 0.3)
        terminals += [(top_net, *top), (bottom_net, *bottom)]
    return terminals


# PAD DEVICES
def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def via_row(chip, bottom, top, x0, y0, x1, y1):
    """As many vias as fit along the longer side of a box, centred in it."""
    length = max(x1 - x0, y1 - y0)
    count = max(1, int((length - 0.2 + 0.22) / 0.41))
    across = 2 if min(x1 - x0, y1 - y0) >= 0.84 else 1
    columns, rows = (count, across) if x1 - x0 >= y1 - y0 else (across, count)
    chip.via(bottom, top, (x0 + x1) / 2, (y0 + y1) / 2, columns=columns, rows=rows)


def ring(chip, tap, inner, top_layer, skip):
    """A tap ring of four abutting PCells whose inner edge is the box inner, with Metal1 and
    Metal2 over all four sides and via stacks up to top_layer along each side. skip holds
    boxes (x0, y0, x1, y1) that a stack must stay clear of, such as Metal3 crossings."""
    outer = grow(inner, RING)
    sides = ((outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], inner[1], inner[0], inner[3]), (inner[2], inner[1], outer[2], inner[3]))

    # The PCells' end contacts would come closer than Cnt.b where two of them abut, so the
    # left and right sides stop short and a drawn active (and implant) closes the corners.
    for n, (x0, y0, x1, y1) in enumerate(sides):
        if n > 1:
            y0, y1 = y0 + 0.1, y1 - 0.1
        chip.place(chip.pcell(tap, {"w": um(snap(x1 - x0)), "l": um(snap(y1 - y0))}), x0, y0)
    chip.frame("Activ", outer, inner)
    if tap == "ptap1":
        chip.frame("pSD", grow(outer, 0.03), grow(inner, -0.03))
    for layer in ("Metal1", "Metal2"):
        chip.frame(layer, grow(outer, -0.08), grow(inner, -0.08))
    for x0, y0, x1, y1 in sides:
        horizontal = x1 - x0 > y1 - y0
        if horizontal:
            via_row(chip, "Metal1", "Metal2", x0 + 0.3, y0 + 0.08, x1 - 0.3, y1 - 0.08)
        else:
            via_row(chip, "Metal1", "Metal2", x0 + 0.08, y0 + 0.4, x1 - 0.08, y1 - 0.4)
        middle = ((x0 + x1) / 2, (y0 + y1) / 2)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((length - 1.0) / STRAP_STEP) + 1)
        step = (length - 1.0) / max(1, count - 1)
        for n in range(count):
            along = (x0 if horizontal else y0) + 0.5 + n * step
            x, y = (along, middle[1]) if horizontal else (middle[0], along)
            stack = (x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            if any(stack[0] < s[2] and s[0] < stack[2] and stack[1] < s[3] and s[1] < stack[3]
                   for s in skip):
                continue
            chip.via("Metal2", top_layer, snap(x), snap(y), columns=2, rows=2)
    chip.frame(top_layer, grow(outer, -0.08), grow(inner, -0.08))
    return outer


def pad_device(chip, devices, name, x, y):
    """One pad device at x, y with its gate bar and contact; returns its strips by net and
    its gate contact."""
    kind, w, l, ng, drain, gate_net, source = devices[name]
    cell, strips, gate, width, height = transistor(chip, kind, w, l, ng)
    chip.place(cell, x, y)
    bar, contact = gate
    chip.box("GatPoly", x + bar[0], y + bar[1], x + bar[2], y + bar[3])
    chip.via("GatPoly", "Metal1", x + contact[0], y + contact[1])
    chip.via("Metal1", "Metal3", x + contact[0], y + contact[1])
    chip.box("Metal1", x + contact[0] - 0.25, y + contact[1] - 0.12,
             x + contact[0] + 0.25, y + contact[1] + 0.12)
    chip.box("Metal2", x + contact[0] - 0.25, y + contact[1] - 0.15,
             x + contact[0] + 0.25, y + contact[1] + 0.15)
    nets = [(x + sx, drain if i % 2 else source) for i, (sx, _) in enumerate(strips)]
    return nets, (gate_net, snap(x + contact[0]), snap(y + contact[1])), (width, height)


def draw_pad_devices(chip, devices, floor):
    """The quench PMOS in its own well inside an n+ ring and a p+ ring, and the reset NMOS
    and keeper inside a p+ ring and an n-well ring, above floor. The rings sit between the
    vss trunk on the left and the vddh trunk on the right. vss is strapped on Metal4 and
    vddh on Metal5, so every ring reaches its supply on all four sides."""
    quench, reset, keeper = PAD_DEVICES
    vss_x, vddh_x = VERTICALS["vss"][0], VERTICALS["vddh"][0]
    left, bottom, right, top = RING_INSIDE
    wells = 2 * TGO_WELL
    _, _, _, q_width, q_height = transistor(chip, *devices[quench][:4])
    _, _, _, r_width, r_height = transistor(chip, *devices[reset][:4])
    _, _, _, k_width, k_height = transistor(chip, *devices[keeper][:4])

    # PLACES
    y = snap(floor + 2 * TGO_WELL + bottom + 2 * RING + wells)
    quench_x = snap(vss_x - RING / 2 + RING + wells + RING + left)
    keeper_gap = 0.7
    inner_width = r_width + keeper_gap + k_width
    reset_x = snap(vddh_x + RING / 2 - RING - wells - RING - right - inner_width)
    n_inner = (quench_x - left, y - bottom, quench_x + q_width + right, y + q_height + top)
    n_outer = grow(n_inner, RING)
    well = grow(n_outer, TGO_WELL)
    p_inner = grow(well, TGO_WELL)
    r_inner = (reset_x - left, y - bottom, reset_x + inner_width + right, y + r_height + top)
    r_outer = grow(r_inner, RING)
    ring_well = grow(r_outer, TGO_WELL)
    t_inner = grow(ring_well, TGO_WELL)
    t_outer = grow(t_inner, RING)
    if t_outer[0] - TGO_WELL - (p_inner[2] + RING) < TGO_WELL - 1e-6:
        raise SystemExit("pad devices: the two rings overlap; move the vddh trunk right")

    # DEVICES
    q_strips, q_gate, _ = pad_device(chip, devices, quench, quench_x, y)
    r_strips, r_gate, _ = pad_device(chip, devices, reset, reset_x, y)
    k_strips, k_gate, _ = pad_device(chip, devices, keeper, reset_x + r_width + keeper_gap, y)
    for strips, height, supply in ((q_strips, q_height, "Metal5"), (r_strips, r_height, "Metal4")):
        rows = max(1, int((height - 0.4 + 0.22) / 0.41))
        for x, net in strips:
            chip.via("Metal1", "Metal3" if net == "pad" else supply, x, y + height / 2, rows=rows)
    source_x, drain_x = k_strips[0][0], k_strips[1][0]
    chip.box("Metal1", r_strips[-1][0] - 0.105, y, source_x + 0.08, y + k_height + 0.1)
    chip.box("Metal1", drain_x - 0.08, y, drain_x + 0.08, y + k_height + 0.5)
    chip.via("Metal1", "Metal3", drain_x, y + k_height + 0.4)
    chip.box("Metal2", drain_x - 0.145, y + k_height + 0.15, drain_x + 0.145, y + k_height + 0.65)

    # PAD BAR
    fingers = [x for x, net in q_strips + r_strips if net == "pad"] + [drain_x]
    spine = snap(max(p_inner[3], t_inner[3]) + RING + 0.6)
    for x in fingers:
        chip.box("Metal3", x - DRAIN_FINGER / 2, y + 0.1, x + DRAIN_FINGER / 2, spine + 0.1)
    pad_x = VERTICALS["pad"][0]
    chip.box("Metal3", pad_x - TRUNK["pad"] / 2, spine, max(fingers) + DRAIN_FINGER / 2,
             spine + PAD_SPINE)
    chip.label("Metal3", "pad", pad_x, spine + PAD_SPINE / 2)

    # RINGS
    gates = [q_gate, r_gate, k_gate]
    skip = [(x - 0.4, -1e9, x + 0.4, y) for _, x, _ in gates]
    skip += [(x - DRAIN_FINGER / 2 - 0.25, y, x + DRAIN_FINGER / 2 + 0.25, 1e9) for x in fingers]
    bridge = (y + 1.0, y + 3.0)  # Metal4 from the inner vss plate out to the quench p+ ring
    n_ring = ring(chip, "ntap1", n_inner, "Metal5", skip)
    chip.box("NWell", *well)
    p_ring = ring(chip, "ptap1", p_inner, "Metal4", skip)
    r_ring = ring(chip, "ptap1", r_inner, "Metal4", skip)
    chip.frame("NWell", grow(t_outer, TGO_WELL), ring_well)
    t_ring = ring(chip, "ntap1", t_inner, "Metal5",
                  skip + [(t_outer[0] - 1, bridge[0] - 0.6, t_inner[0] + 1, bridge[1] + 0.6)])
    chip.box("ThickGateOx", *grow((p_ring[0], p_ring[1], t_ring[2], t_ring[3]), 0.3))

    # SUPPLY PLATES
    chip.box("Metal5", *n_ring)
    chip.box("Metal5", n_ring[2], y, t_ring[0] + RING, y + q_height)
    chip.box("Metal4", *r_ring)
    chip.box("Metal4", p_ring[2] - RING, bridge[0], r_ring[0], bridge[1])

    return [(net, x, gate_y) for net, x, gate_y in gates] + [
        ("pad", pad_x, snap(spine + PAD_SPINE / 2)),
        ("vss", vss_x, snap(p_ring[3] - RING / 2)),
        ("vddh", vddh_x, snap(t_ring[3] - RING / 2))]


# HV RING
def strap_side(chip, x, bottom, top, runs):
    """Via stacks from a ring side's Metal1 up to its Metal3 strap, clear of Metal2 lanes."""
    y = bottom + 0.6
    while y < top - 0.6:
        clear = all(abs(y - ly) > lw / 2 + 0.55 for (left, right, ly, lw) in runs.values()
                    if left < x + 0.5 and right > x - 0.5)
        if clear:
            chip.via("Metal1", "Metal3", snap(x), snap(y), columns=2, rows=2)
            y += 1.2
        else:
            y += 0.1


def main(path):
    chip = Chip()
    devices = flat_devices()
    rows = build_rows(chip, devices)
    width = max(w for _, w in rows)
    channels = channel_pins(rows)
    lanes, lines, spans = lane_layout(rows, channels)
    check_stubs(channels, lanes)

    # DEVICES, GATE CONTACTS AND STUBS
    for index, (parts, _) in enumerate(rows):
        _, flipped = row_kind(index)
        sign = -1 if flipped else 1
        for x, cell, pins, gate, _, height in parts:
            base = snap(lines[index] + sign * lift(index, parts, height))
            chip.place(cell, x, base, mirror=flipped)
            if gate is not None:
                bar, contact = gate
                chip.box("GatPoly", x + bar[0], base + sign * bar[1],
                         x + bar[2], base + sign * bar[3])
                chip.via("GatPoly", "Metal1", x + contact[0], base + sign * contact[1])
    for channel, pins in channels.items():
        for x, y, net, row in pins:
            lane_y, stub = lanes[net][channel][0], STUB.get(net, 0.16)
            y += lines[row]
            chip.box("Metal1", x - stub / 2, min(y, lane_y), x + stub / 2, max(y, lane_y))

    # VIA1 LANDINGS
    # Stubs of one net closer than a via pitch share one via.
    for channel, pins in channels.items():
        for net in {pin[2] for pin in pins}:
            lane_y, lane_width = lanes[net][channel]
            groups = []
            for x in sorted({snap(pin[0]) for pin in pins if pin[2] == net}):
                if groups and x - groups[-1][-1] < 0.46:
                    groups[-1].append(x)
                else:
                    groups.append([x])
            for group in groups:
                chip.via("Metal1", "Metal2", group[0], lane_y, rows=vias(lane_width))
                chip.box("Metal1", group[0] - PAD[0] / 2, lane_y - landing(lane_width) / 2,
                         group[-1] + PAD[0] / 2, lane_y + landing(lane_width) / 2)

    # WELLS, IMPLANT AND THICK OXIDE
    # Every well reaches 1.3 um past its devices, so the nBuLay that the deck derives
    # from it holds the nBuLay of each ntap whole.
    wells = []
    for index, (parts, row_width) in enumerate(rows):
        kind, flipped = row_kind(index)
        bottom, top = spans[index]
        if kind.startswith("pmos"):
            if wells and wells[-1][0] == kind and wells[-1][1] == index - 1:
                wells[-1][1:] = [index, wells[-1][2], top, max(wells[-1][4], row_width)]
            else:
                wells.append([kind, index, bottom, top, row_width])
            margin = 0.4 if kind == "pmosHV" else 0.3
            for run in pmos_runs(parts):
                depth = max(part[5] for part in run) + margin
                low = top - depth if flipped else bottom - margin
                right = run[-1][0] + run[-1][4]
                chip.box("pSD", run[0][0] - 0.18, low, right + 0.18, low + depth + margin)
        if kind == "guard":
            for n in range(int((width - 0.6) / 1.0) + 1):
                chip.via("Metal1", "Metal2", 0.45 + n, bottom + 0.39)
    for kind, _, bottom, top, row_width in wells:
        chip.box("NWell", -WELL_MARGIN, bottom - WELL_MARGIN,
                 row_width + WELL_MARGIN, top + WELL_MARGIN)
    hv_rows = [i for i in range(len(ROWS)) if row_kind(i)[0].endswith("HV")]
    oxide = (-WELL_MARGIN - 0.3, max(rows[i][1] for i in hv_rows) + WELL_MARGIN + 0.3)
    chip.box("ThickGateOx", oxide[0], spans[hv_rows[0]][0] - 0.9,
             oxide[1], spans[hv_rows[-1]][1] + 0.9)

    # GUARD RING
    # The guard row between the comparator and the HV rows closes into a ring of ptap
    # around them, its four sides abutting. Its bottom side is the guard row.
    guard = spans[[row[1] for row in ROWS].index("guard")][0]
    left, right = oxide[0] - 0.3 - 0.78, oxide[1] + 0.3
    if abs(left + 0.39 - VERTICALS["vss"][0]) > 0.01:
        raise SystemExit(f"the vss trunk must lie over the guard ring's left side at {left + 0.39}")
    roof = max(y + w / 2 for places in lanes.values() for y, w in places.values()) + 0.3
    sides = ((left, guard, right + 0.78 - left, 0.78),
             (left, guard + 0.78, 0.78, roof - guard),
             (right, guard + 0.78, 0.78, roof - guard),
             (left + 0.78, roof, right - left - 0.78, 0.78))
    for x, y, w, l in sides:
        chip.place(chip.pcell("ptap1", {"w": um(snap(w)), "l": um(snap(l))}), x, y)
    chip.frame("Metal1", (left + 0.14, guard + 0.14, right + 0.64, roof + 0.64),
               (left + 0.64, guard + 0.64, right + 0.14, roof + 0.14))

    # PAD DEVICES
    terminals = draw_pad_devices(chip, devices, roof + 0.78)
    for net, x, _ in terminals:
        VERTICALS.setdefault(net, [x])
    terminals += draw_capacitors(chip, devices, lanes)
    verticals = vertical_spans(lanes, terminals)
    strap_x = right + 0.39
    verticals.append(("vss", strap_x, 0.6, snap(guard + 0.39 - 0.3), snap(roof + 0.39 + 0.3)))
    check_verticals(verticals)

    # METAL2 LANES AND PORTS
    runs = {}
    shield_lanes = {}
    for name, (supply, victims) in SHIELD_LANES.items():
        shield_lanes[supply, channel_index(name)] = victims
    for net, places in sorted(lanes.items(), key=lambda item: item[0] in ("vss", "vdd")):
        for channel, (y, lane_width) in places.items():
            if channel == "guard":
                left_end, right_end = VERTICALS["vss"][0] - 0.5, strap_x + 0.3
            else:
                xs = [pin[0] for pin in channels.get(channel, []) if pin[2] == net]
                xs += [x for vnet, x, _, low, high in verticals
                       if vnet == net and low <= y <= high]
                for victim in shield_lanes.get((net, channel), []):
                    xs += list(runs[victim, channel][:2])
                left_end, right_end = lane_span(xs)
                if net in CHANNEL_PORTS and not rail_port(net) and channel == min(places):
                    left_end = EDGE
                    chip.box("Metal2.pin", EDGE, y - lane_width / 2, EDGE + 0.4, y + lane_width / 2)
                    chip.label("Metal2", net, EDGE + 0.2, y)
            runs[net, channel] = (left_end, right_end, y, lane_width)
            chip.box("Metal2", left_end, y - lane_width / 2, right_end, y + lane_width / 2)
    overlaps = []
    for name, order in TRACKS.items():
        channel = channel_index(name)
        for lane in order:
            ends = sorted(runs[net, channel][:2] + (net,) for net, _ in lane_nets(lane))
            for (_, right_end, first), (left_end, _, second) in zip(ends, ends[1:]):
                if left_end - right_end < 0.25:
                    overlaps.append(f"channel {name}: {first} ({right_end:.2f}) and {second} "
                                    f"({left_end:.2f}) overlap on their lane")
    if overlaps:
        raise SystemExit("\n".join(overlaps))

    # METAL3 VERTICALS AND RAIL PORTS
    for net, x, wire, low, high in verticals:
        chip.box("Metal3", x - wire / 2, low, x + wire / 2, high)
        for left_end, right_end, y, lane_width in [run for key, run in runs.items()
                                                   if key[0] == net]:
            if low <= y <= high and left_end <= x <= right_end:
                chip.via("Metal2", "Metal3", x, y, columns=vias(wire), rows=vias(lane_width))
        if rail_port(net) and net != "pad" and x == VERTICALS[net][0]:
            pin = max(low, high - 0.4)
            chip.box("Metal3.pin", x - wire / 2, pin, x + wire / 2, high)
            chip.label("Metal3", net, x, (pin + high) / 2)
    _, pad_x, pad_y = next(t for t in terminals if t[0] == "pad")
    chip.box("Metal3.pin", pad_x - TRUNK["pad"] / 2, pad_y - 0.2, pad_x + TRUNK["pad"] / 2, pad_y + 0.2)

    # GUARD RING STRAPS
    # The top side gets a Metal2 strap, and the left and right sides Metal3 straps (the
    # vss trunk on the left), each with via stacks wherever no lane crosses.
    chip.box("Metal2", left + 0.08, roof + 0.08, right + 0.7, roof + 0.7)
    via_row(chip, "Metal1", "Metal2", left + 0.3, roof + 0.1, right + 0.48, roof + 0.68)
    for x in (VERTICALS["vss"][0], strap_x):
        chip.via("Metal2", "Metal3", x, roof + 0.39, columns=1, rows=1)
        strap_side(chip, x, guard + 0.78, roof, runs)
    chip.via("Metal2", "Metal3", strap_x, guard + 0.39)

    size = chip.top.dbbox()
    area = size.width() * size.height()
    print(f"apagate_channel: {size.width():.2f} x {size.height():.2f} um, {area:.0f} um2")
    chip.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
