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
apagate_quench_logic   XM11   pmos    0.5   0.13  1  rst_n    rst      vdd
apagate_quench_logic   XM12   nmos    0.5   0.13  1  rst_n    rst      vss
apagate_quench_logic   XM13   pmos    0.5   0.13  1  sn       raw      vdd
apagate_quench_logic   XM14   pmos    0.5   0.13  1  sn       late     vdd
apagate_quench_logic   XM19   pmos    0.5   0.13  1  sn       rst_n    vdd
apagate_quench_logic   XM15   nmos    0.9   0.13  1  sn       raw      s1
apagate_quench_logic   XM16   nmos    0.9   0.13  1  s1       late     s2
apagate_quench_logic   XM20   nmos    0.9   0.13  1  s2       rst_n    vss
apagate_quench_logic   XM17   pmos    2     0.13  1  stop     sn       vdd
apagate_quench_logic   XM18   nmos    1     0.13  1  stop     sn       vss
apagate_level_shifter  XM1    pmos    3     0.13  1  in_n     in       vdd
apagate_level_shifter  XM2    nmos    1.5   0.13  1  in_n     in       vss
apagate_level_shifter  XM3    pmos    3     0.13  1  in_d     in_n     vdd
apagate_level_shifter  XM4    nmos    1.5   0.13  1  in_d     in_n     vss
apagate_level_shifter  XM5    nmosHV  20    0.45  4  out_n    in_d     vss
apagate_level_shifter  XM6    nmosHV  20    0.45  4  out      in_n     vss
apagate_level_shifter  XM7    pmosHV  0.3   0.4   1  out_n    out      vddh
apagate_level_shifter  XM8    pmosHV  0.3   0.4   1  out      out_n    vddh
apagate_quench_driver  XM1    pmosHV  1     0.4   1  gate_q1  quench   vddh
apagate_quench_driver  XM2    nmosHV  0.5   0.45  1  gate_q1  quench   vss
apagate_quench_driver  XM3    pmosHV  1     0.4   1  gate_q2  gate_q1  vddh
apagate_quench_driver  XM4    nmosHV  2     0.45  1  gate_q2  gate_q1  vss
apagate_quench_driver  XM5    pmosHV  8     0.4   2  gate_p   gate_q2  vddh
apagate_quench_driver  XM6    nmosHV  1     0.45  1  gate_p   gate_q2  vss
apagate_quench_driver  XM7    pmosHV  1     0.4   1  gate_r1  reset_n  vddh
apagate_quench_driver  XM8    nmosHV  0.5   0.45  1  gate_r1  reset_n  vss
apagate_quench_driver  XM9    pmosHV  2     0.4   1  gate_r2  gate_r1  vddh
apagate_quench_driver  XM10   nmosHV  1     0.45  1  gate_r2  gate_r1  vss
apagate_quench_driver  XM11   pmosHV  3     0.4   1  gate_n   gate_r2  vddh
apagate_quench_driver  XM12   nmosHV  4     0.45  2  gate_n   gate_r2  vss
apagate_quench_driver  XM13   pmosHV  20    0.4   4  pad      gate_p   vddh
apagate_quench_driver  XM14   nmosHV  10    0.45  2  pad      gate_n   vss
apagate_quench_driver  XM15   nmosHV  0.3   2     1  pad      nkeep    vss
"""

# CHANNEL NETLIST
PORTS = {
    "apagate_sense": "pad s rst_n vcas pbias vdd vss",
    "apagate_comparator": "s vth raw nbias vdd vss",
    "apagate_quench_logic": "raw gate rst q stop rst_n vdd vss",
    "apagate_level_shifter": "in out out_n vdd vddh vss",
    "apagate_quench_driver": "quench reset_n pad nkeep vddh vss",
}
INSTANCES = """
xsense         apagate_sense          pad s rst_n vcas pbias vdd vss
xcomparator    apagate_comparator     s vth raw nbias vdd vss
xlogic         apagate_quench_logic   raw gate rst q stop rst_n vdd vss
xshift_quench  apagate_level_shifter  q quench quench_n vdd vddh vss
xshift_reset   apagate_level_shifter  rst reset reset_n vdd vddh vss
xdriver        apagate_quench_driver  quench reset_n pad nkeep vddh vss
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
        xlogic.XM16@xlogic.XM14 xlogic.XM20@xlogic.XM19 xlogic.XM18@xlogic.XM17 ptap"""),
    ("logic_p", "pmos", """
        ntap xlogic.XM21 =6.5 xlogic.XM23 xlogic.XM1 xlogic.XM3 xlogic.XM4 xlogic.XM7
        xlogic.XM8 xlogic.XM11 xlogic.XM13 xlogic.XM14 xlogic.XM19 xlogic.XM17 ntap"""),
    ("compare_n", "nmos even", """
        ptap xcomparator.XMTAIL dummy:xcomparator.XM1 xcomparator.XM1 xcomparator.XM2
        xcomparator.XM2 xcomparator.XM1 dummy:xcomparator.XM1 +1.4 xcomparator.XM6
        xcomparator.XM8 xcomparator.XM10 xshift_quench.XM2 xshift_quench.XM4 xshift_reset.XM2
        xshift_reset.XM4 ptap"""),
    ("compare_p", "pmos flipped", """
        ntap dummy:xcomparator.XM4@dummy:xcomparator.XM1 xcomparator.XM4@xcomparator.XM1
        xcomparator.XM3@xcomparator.XM2 xcomparator.XM3@xcomparator.XM2#2
        xcomparator.XM4@xcomparator.XM1#2 dummy:xcomparator.XM4@dummy:xcomparator.XM1#2
        xcomparator.XM4H xcomparator.XM5@xcomparator.XM6 xcomparator.XM7@xcomparator.XM8
        xcomparator.XM9@xcomparator.XM10 xcomparator.XM4S ntap"""),
    ("sense_p", "pmos", """
        ntap dummy:xsense.XMLOAD1 xsense.XMLOAD1 xsense.XMLOAD2 dummy:xsense.XMLOAD2 xsense.XMPRE
        xshift_quench.XM1 xshift_quench.XM3 xshift_reset.XM1 xshift_reset.XM3 ntap"""),
    ("guard", "guard", ""),
    ("shift_n", "nmosHV flipped", """
        ptap xsense.XMIN xsense.XMCAS ptap xshift_reset.XM5 xshift_reset.XM6 ptap
        xshift_quench.XM5 xshift_quench.XM6 ptap"""),
    ("high_p", "pmosHV flipped", """
        ntap xdriver.XM13 ntap +2.5 xdriver.XM11 +0.5 xdriver.XM9 +0.05 xdriver.XM7 xdriver.XM5
        xdriver.XM3 +0.05 xdriver.XM1 xshift_reset.XM7 xshift_reset.XM8 xshift_quench.XM7
        xshift_quench.XM8 ntap"""),
    ("high_n", "nmosHV", """
        ptap xdriver.XM14@xdriver.XM13 xdriver.XM15 ptap xdriver.XM12@xdriver.XM11
        xdriver.XM10@xdriver.XM9 xdriver.XM8@xdriver.XM7 xdriver.XM6@xdriver.XM5
        xdriver.XM4@xdriver.XM3 xdriver.XM2@xdriver.XM1 ptap"""),
]

# TRACKS
# Metal2 lanes of the channel under each row (and "top"), from the bottom up.
# Source and drain stubs come from the row below, gate stubs from the row above.
TRACKS = {
    "logic_n": [
        "stop",
        "logic.late_n logic.late logic.gate_n q logic.s1",
        "logic.hold rst_n",
        "logic.sn",
        "logic.s2",
        "vss",
    ],
    "logic_p": [
        "gate logic.late_n logic.late",
        "rst",
        "raw",
        "logic.gate_n logic.hold rst_n",
        "logic.sn",
    ],
    "compare_n": [
        "vdd",
        "logic.late_n logic.late logic.gate_n logic.hold rst_n rst",
        "s logic.q1 logic.sn stop shift_reset.in_n",
        "nbias comparator.o2 comparator.raw_n shift_quench.in_n",
        "logic.h1 q",
        "vth",
        "vss",
    ],
    "compare_p": [
        "vss",
        "comparator.tail shift_reset.in_d",
        "comparator.o1 comparator.o2 comparator.raw_n shift_quench.in_n",
        "comparator.m comparator.hx shift_reset.in_n",
        "raw shift_quench.in_d",
        "vdd",
    ],
    "sense_p": [
        "vdd",
        "comparator.m rst_n comparator.raw_n",
        "pbias comparator.o1 comparator.o2 raw",
        "q shift_quench.in_n",
        "rst shift_reset.in_n",
    ],
    "guard": [
        "vdd",
        "s shift_quench.in_n",
        "shift_reset.in_d",
        "shift_quench.in_d",
        "shift_reset.in_n",
    ],
    "shift_n": [
        "sense.x s reset_n quench_n",
        "reset quench",
        "vss",
    ],
    "high_p": [
        "vcas driver.gate_n shift_reset.in_n quench_n",
        "pad",
        "shift_reset.in_d reset_n quench",
        "driver.gate_p driver.gate_q2 shift_quench.in_n",
        "driver.gate_r2 reset",
        "driver.gate_r1 driver.gate_q1",
        "shift_quench.in_d",
        "vddh",
    ],
    "high_n": [
        "nkeep driver.gate_r2 driver.gate_r1 driver.gate_q2 driver.gate_q1 quench_n",
        "driver.gate_p reset_n",
        "driver.gate_n reset",
        "quench",
    ],
    "top": [
        "vss",
        "pad",
        "driver.gate_n driver.gate_r2 driver.gate_q2",
        "driver.gate_p driver.gate_q1",
        "driver.gate_r1",
    ],
}

# Metal3 verticals at x (um)
VERTICALS = {
    "pad": [-3.0],
    "vdd": [-1.7],
    "vddh": [-1.7],
    "vss": [-0.9],
    "logic.late_n": [6.0],
    "s": [5.455],
    "driver.gate_n": [6.98],
    "logic.late": [7.59],
    "comparator.m": [8.405],
    "logic.gate_n": [9.25],
    "driver.gate_p": [9.53],
    "driver.gate_r2": [11.405],
    "logic.hold": [11.47],
    "shift_reset.in_d": [12.535],
    "driver.gate_r1": [13.06],
    "q": [13.375],
    "comparator.o1": [13.94],
    "reset_n": [14.85],
    "rst_n": [14.91],
    "comparator.o2": [15.48],
    "logic.sn": [16.02],
    "driver.gate_q2": [16.43],
    "comparator.raw_n": [16.59],
    "raw": [17.15],
    "reset": [17.5],
    "rst": [17.705],
    "driver.gate_q1": [18.035],
    "stop": [18.26],
    "shift_quench.in_d": [18.595],
    "shift_quench.in_n": [19.145],
    "shift_reset.in_n": [19.67],
    "quench_n": [21.485],
    "quench": [23.565],
}

CAPACITOR = "xlogic.XC1"
CAP_AT = (6.0, 4.0)  # top-plate landing, on the late_n vertical; the plate grows to the left
EDGE = -2.4  # left edge, where the signal ports end

WIDTH = {"pad": 1.0, "vss": 0.5, "vdd": 0.5, "vddh": 0.5}  # lanes and verticals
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
ROW_TO_LANE = 0.5  # source and drain side
LANE_TO_ROW = 0.75  # gate side
WELL_MARGIN = 1.3
RAIL = {"nmos": "vss", "nmosHV": "vss", "pmos": "vdd", "pmosHV": "vddh", "guard": "vss"}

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
    missing = {name for name, device in devices.items() if device[0] != "cmim"} - set(uses)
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
            cell = chip.pcell(device_kind, {"w": um(w / uses[name]), "l": um(l), "ng": str(ng)})
            strips = []
            for box in chip.boxes(cell, "Metal1"):
                if strips and box[0] <= strips[-1][2]:
                    strips[-1][3] = max(strips[-1][3], box[3])
                else:
                    strips.append(list(box))
            pins = [((s[0] + s[2]) / 2, s[3] - 0.1, drain if i % 2 else source, "sd")
                    for i, s in enumerate(strips)]
            fingers = chip.boxes(cell, "GatPoly")
            poly_end = min(f[1] for f in fingers)
            contact = ((fingers[0][0] + fingers[-1][2]) / 2, poly_end - 0.15)
            pins.append((*contact, gate_net, "gate"))
            gate = ((fingers[0][0], poly_end - 0.3, fingers[-1][2], poly_end), contact)
            active = chip.boxes(cell, "Activ")
            width, height = max(a[2] for a in active), max(a[3] for a in active)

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
        listed = {net for lane in order for net in lane.split()}
        unlisted = {pin[2] for pin in channels.get(index, [])} - listed
        if unlisted:
            raise SystemExit(f"channel {name}: no lane for {' '.join(sorted(unlisted))}")
        previous = None
        for lane in order:
            lane_width = max(WIDTH.get(net, WIRE) for net in lane.split())
            if previous is not None:
                y += WIDE_SPACE if max(previous, lane_width) > 0.39 else LANE_SPACE
            for net in lane.split():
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


def draw_capacitor(chip, devices):
    """The gate-fall delay cmim, with both plates brought down to Metal3 on their verticals."""
    _, w, l, _, top_net, _, bottom_net = devices[CAPACITOR]
    top = (snap(CAP_AT[0]), snap(CAP_AT[1]))
    x, y = top[0] - 1.15 - w, top[1] - l / 2
    chip.place(chip.pcell("cmim", {"w": um(w), "l": um(l)}), x, y)
    chip.via("Metal3", "TopMetal1", *top)
    chip.box("TopMetal1", x + w - 0.5, top[1] - 0.82, top[0], top[1] + 0.82)
    bottom = (VERTICALS[bottom_net][0], top[1])
    chip.via("Metal3", "Metal5", *bottom)
    chip.box("Metal5", bottom[0] - 0.3, bottom[1] - 0.3, x, bottom[1] + 0.3)
    for point in (top, bottom):
        chip.box("Metal4", point[0] - 0.145, point[1] - 0.3, point[0] + 0.145, point[1] + 0.3)
    return [(top_net, *top), (bottom_net, *bottom)]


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
                chip.box("Metal1", group[0] - PAD[0] / 2, lane_y - PAD[1] / 2,
                         group[-1] + PAD[0] / 2, lane_y + PAD[1] / 2)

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
    # around them, its four sides abutting.
    guard = spans[[row[1] for row in ROWS].index("guard")][0]
    left, right = oxide[0] - 0.3 - 0.78, oxide[1] + 0.3
    roof = max(y + w / 2 for places in lanes.values() for y, w in places.values()) + 0.3
    sides = ((left, guard, right + 0.78 - left, 0.78),
             (left, guard + 0.78, 0.78, roof - guard),
             (right, guard + 0.78, 0.78, roof - guard),
             (left + 0.78, roof, right - left - 0.78, 0.78))
    for x, y, w, l in sides:
        chip.place(chip.pcell("ptap1", {"w": um(snap(w)), "l": um(snap(l))}), x, y)
    chip.frame("Metal1", (left + 0.14, guard + 0.14, right + 0.64, roof + 0.64),
               (left + 0.64, guard + 0.64, right + 0.14, roof + 0.14))

    # METAL2 LANES AND PORTS
    runs = {}
    for net, places in lanes.items():
        verticals = VERTICALS.get(net, [])
        if len(places) > 1 and not verticals:
            raise SystemExit(f"{net}: lanes in several channels and no vertical")
        for channel, (y, lane_width) in places.items():
            if channel == "guard":
                left, right = min(verticals + [0.0]) - 0.3, width
            else:
                xs = [pin[0] for pin in channels.get(channel, []) if pin[2] == net]
                left, right = lane_span(xs + verticals)
                if net in CHANNEL_PORTS and not rail_port(net) and channel == min(places):
                    left = EDGE
                    chip.box("Metal2.pin", EDGE, y - lane_width / 2, EDGE + 0.4, y + lane_width / 2)
                    chip.label("Metal2", net, EDGE + 0.2, y)
            runs[net, channel] = (left, right, y, lane_width)
            chip.box("Metal2", left, y - lane_width / 2, right, y + lane_width / 2)
    for name, order in TRACKS.items():
        channel = len(ROWS) if name == "top" else [row[0] for row in ROWS].index(name)
        for lane in order:
            ends = sorted(runs[net, channel][:2] + (net,) for net in lane.split())
            for (_, right, first), (left, _, second) in zip(ends, ends[1:]):
                if left - right < 0.25:
                    raise SystemExit(f"channel {name}: {first} and {second} overlap on their lane")

    # METAL3 VERTICALS AND RAIL PORTS
    terminals = draw_capacitor(chip, devices)
    for net, xs in VERTICALS.items():
        wire = WIDTH.get(net, WIRE)
        crossings = [run for key, run in runs.items() if key[0] == net]
        for x in xs:
            ys = [run[2] for run in crossings]
            ys += [ty for tnet, tx, ty in terminals if (tnet, tx) == (net, x)]
            low, high = snap(min(ys) - 0.15), snap(max(ys) + 0.15)
            chip.box("Metal3", x - wire / 2, low, x + wire / 2, high)
            for _, _, y, lane_width in crossings:
                chip.via("Metal2", "Metal3", x, y, columns=vias(wire), rows=vias(lane_width))
            if rail_port(net) and x == xs[0]:
                pin = max(low, high - 0.4)
                chip.box("Metal3.pin", x - wire / 2, pin, x + wire / 2, high)
                chip.label("Metal3", net, x, (pin + high) / 2)
    for net, x, _ in terminals:
        if x not in VERTICALS.get(net, []):
            raise SystemExit(f"capacitor terminal {net} at {x} is on no vertical")

    size = chip.top.dbbox()
    area = size.width() * size.height()
    print(f"apagate_channel: {size.width():.2f} x {size.height():.2f} um, {area:.0f} um2")
    chip.layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
