# Cerulean-wake die layout
import klayout.db as db

import bias_gen
import fast_charge
import kit
import lna_core
import power_down
from kit import box, place, port

# Floorplan (um): x = 0 is the axis of symmetry, the P side at x < 0; the die's lower left corner is
# moved to the origin at the end.
HALF_W = 208.0            # half the die's width
TOP = 264.0               # die height
PIN = 8.0                 # RF and supply pins: TopMetal2 squares on the die's edge
CORE = (-30.34, 30.0)     # lna_core origin: its pins are Metal4 bars, symmetric about x = 0
FAST = (0.0, 66.0)        # fast_charge origin, on the axis above the core
PDOWN = (0.0, 136.4)      # power_down origin, its switch row facing fast_charge
BIAS = (-46.24, 12.0)     # bias_gen origin, mirrored so that its ports face the axis
INV = (-46.0, 2.6)        # the six line buffers, left to right
LINE_W = 0.3              # Metal3 and Metal4 signal lines
LINE_PITCH = 0.8
LANE_X = 29.34            # drain lanes on TopMetal2, up from the drain bars to the top edge
LANE_W = 4.0
SPINE_X = 36.0            # VDD spines on TopMetal2 beside the lanes
SPINE_W = 4.0
VSS_SPINE_W = 6.0         # VSS spine on TopMetal2 up the axis

# Core pin bars (x span, relative to the core's origin), as lna_core draws them
CORE_BARS = {"D": (0.0, 2.0), "S": (2.3, 4.3), "G": (4.6, 5.2), "VCAS": (30.09, 30.59)}
CORE_VSS = (29.34, 31.34, 0.05, 0.8)

# Passives (um): MIM side lengths and resistor width x length, as cells/lna_die.spice sizes them
CIN = 55.0
CIN_Y = 56.0
CEX = 8.0
CD1 = 25.0
CD2 = 34.0
CDEC = (40.0, 80.0)       # the kit allows 5625 um2 a MIM: each 80 um square site holds two
CDEC_Y = 115.0
CVCAS = (15.0, 30.0)
RLDC = (20.0, 50.0)
RVC = (2.0, 4.0)
RDEC = (2.0, 7.5)


def port_centres(cell):
    """The centre (um) of each port label in a cell's top."""
    ly = cell.layout()
    centres = {}
    for index in ly.layer_indexes():
        if ly.get_info(index).datatype == kit.TEXT_DATATYPE:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    point = shape.text_pos.to_dtype(ly.dbu)
                    centres[shape.text_string] = (point.x, point.y)
    return centres


class Die:
    def __init__(self, ly):
        self.ly = ly
        self.top = ly.create_cell("lna_die")
        self.pins = []

    def box(self, layer, x1, y1, x2, y2):
        box(self.top, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

    def mirror_box(self, layer, x1, y1, x2, y2):
        """A box and its mirror image about the axis."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, -x1, y1, -x2, y2)

    # Vias

    def stack(self, x, y, bottom, top, nx=2, ny=2, nt=1):
        """The kit's via stack centred at (x, y)."""
        cell = kit.via_stack(self.ly, bottom, top, vn_columns=nx, vn_rows=ny,
                             vt1_columns=nt, vt1_rows=nt, vt2_columns=1, vt2_rows=1)
        place(self.top, cell, x, y)

    def via34(self, x, y):
        kit.cut(self.top, "Via3", x, y)
        self.box("Metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("Metal4", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    def via_array(self, cut, x1, y1, x2, y2, size, pitch, inset):
        """Cuts of a given size and pitch filling a box, inset from its edges."""
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        nx = max(1, int((x2 - x1 - 2 * inset - size) // pitch) + 1)
        ny = max(1, int((y2 - y1 - 2 * inset - size) // pitch) + 1)
        sx = (x1 + x2 - (nx - 1) * pitch - size) / 2
        sy = (y1 + y2 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = kit.snap(sx + i * pitch), kit.snap(sy + j * pitch)
                self.box(cut, x, y, x + size, y + size)

    def topvia1(self, x1, y1, x2, y2):
        """TopVia1 cuts joining Metal5 and TopMetal1 over a box."""
        self.via_array("TopVia1", x1, y1, x2, y2, 0.42, 0.84, 0.42)

    def topvia2(self, x1, y1, x2, y2):
        """TopVia2 cuts joining TopMetal1 and TopMetal2 over a box."""
        self.via_array("TopVia2", x1, y1, x2, y2, 0.9, 1.96, 0.5)

    def via4(self, x1, y1, x2, y2):
        self.via_array("Via4", x1, y1, x2, y2, 0.19, 0.48, 0.1)

    # Signal lines: vertical runs on Metal3, horizontal ones on Metal4, a via at each turn

    def route(self, points):
        half = LINE_W / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            layer = "Metal3" if x1 == x2 else "Metal4"
            if x1 != x2 and y1 != y2:
                raise ValueError(f"route: a diagonal step {points}")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
        for (x0, y0), (x1, y1), (x2, y2) in zip(points, points[1:], points[2:]):
            if (x0 == x1) != (x1 == x2):
                self.via34(x1, y1)

    def m4_line(self, x1, y1, x2, y2):
        half = LINE_W / 2
        self.box("Metal4", min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    # Devices

    def mim(self, x, y, w, l):
        """A cap_cmim with its MIM from (x, y); returns the Metal5 and TopMetal1 plates."""
        cell = kit.pcell(self.ly, "cmim", w=f"{w}u", l=f"{l}u")
        place(self.top, cell, x, y)
        plates = []
        for layer in ("Metal5", "TopMetal1"):
            b = db.Region(cell.begin_shapes_rec(kit.layer(self.ly, layer))).bbox()
            plates.append((x + b.left / 1000, y + b.bottom / 1000, x + b.right / 1000, y + b.top / 1000))
        return plates

    def resistor(self, kind, w, l, x, y, across=False):
        """An rsil or rppd with its body from (x, y), along y or (across) along x; returns the centres
        of its two contact strips, low end first."""
        cell = kit.pcell(self.ly, kind, w=f"{w}u", l=f"{l}u")
        ends = sorted(kit.shape_boxes(cell, "Metal1"), key=lambda b: b[1])
        if not across:
            place(self.top, cell, x, y)
            return [(x + (b[0] + b[2]) / 2000, y + (b[1] + b[3]) / 2000) for b in ends]
        # Turned a quarter clockwise: (u, v) -> (v, -u), body from (x, y) to (x + l, y + w)
        place(self.top, cell, x, y + w, rotation=3)
        return [(x + (b[1] + b[3]) / 2000, y + w - (b[0] + b[2]) / 2000) for b in ends]

    def pin(self, name, layer, x1, y1, x2, y2):
        port(self.top, name, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.pins.append(name)


def draw(ly):
    die = Die(ly)
    top = die.top

    # Place the leaves and the line buffers
    place(top, lna_core.draw(ly), *CORE)
    place(top, fast_charge.draw(ly), *FAST)
    place(top, power_down.draw(ly), *PDOWN)
    bias = bias_gen.draw(ly)
    place(top, bias, BIAS[0], BIAS[1], rotation=2, mirror=True)
    bias_ports = port_centres(bias)
    inv = kit.stdcell(ly, "sg13g2_inv_1")
    inv_x = [INV[0] + 1.44 * i for i in range(6)]
    for x in inv_x:
        place(top, inv, x, INV[1])

    def core_bar(name, sign):
        x1, x2 = CORE_BARS[name]
        a, b = CORE[0] + x1, CORE[0] + x2
        return (a, b) if sign < 0 else (-b, -a)

    def bias_pin(name):
        """A bias_gen port's centre in the die's coordinates."""
        x, y = bias_ports[name]
        return BIAS[0] - x, BIAS[1] + y

    # ---- RF path: the P side, mirrored for the N side ----
    for sign, side in ((-1, "P"), (1, "N")):
        def sx(x):
            return sign * x

        def span(a, b):
            return tuple(sorted((sx(a), sx(b))))

        # Source bar down to a pin on the bottom edge
        s1, s2 = core_bar("S", sign)
        sc = (s1 + s2) / 2
        die.box("Metal4", s1, 10.0, s2, CORE[1] + 4.0)
        die.stack(sc, 10.5, "Metal4", "TopMetal2", nx=3, ny=2)
        die.box("TopMetal2", s1, PIN, s2, 11.5)
        die.pin(f"S_{side}", "TopMetal2", sc - PIN / 2, 0.0, sc + PIN / 2, PIN)

        # Gate bar down to a TopMetal1 bar out to Cin, and up to the gate-bias network
        g1, g2 = core_bar("G", sign)
        gc = (g1 + g2) / 2
        die.box("Metal4", g1, 15.5, g2, CORE[1] + 2.0)
        die.box("Metal4", g1, CORE[1] + 27.0, g2, 61.0)
        die.stack(gc, 17.0, "Metal4", "TopMetal1", nx=1, ny=2)
        die.box("TopMetal1", sx(44.0), 15.0, sx(15.0), 19.0)
        die.box("TopMetal1", sx(44.0), 15.0, sx(40.0), CIN_Y + 8.0)

        # Gate-source extension: Metal5 plate on the source, tied to the source bar
        lo, hi = span(23.0, 15.0)
        m5, tm1 = die.mim(lo, 18.0, CEX, CEX)
        edge = m5[0] if sign < 0 else m5[2]
        die.box("Metal5", edge, 22.0, s1 if sign < 0 else s2, 25.0)
        die.via4(s1, 22.0, s2, 25.0)

        # Input coupling: Metal5 plate on the Lg pin at the side edge
        lo, hi = span(100.0, 45.0)
        m5, tm1 = die.mim(lo, CIN_Y, CIN, CIN)
        die.box("TopMetal1", sx(46.0), tm1[1], sx(40.0), CIN_Y + 8.0)
        outer = m5[0] if sign < 0 else m5[2]
        die.box("Metal5", outer, CIN_Y + 19.0, sx(HALF_W), CIN_Y + 25.0)
        die.stack(sx(HALF_W - 4.0), CIN_Y + 22.0, "Metal5", "TopMetal2", nx=4, ny=4, nt=2)
        die.pin(f"LG_{side}", "TopMetal2", sx(HALF_W - PIN), CIN_Y + 18.0, sx(HALF_W), CIN_Y + 26.0)

        # Gate up to fast_charge's and power_down's gate pins on Metal5
        die.stack(gc, 59.5, "Metal4", "Metal5", nx=1, ny=2)
        die.box("Metal5", gc, 58.6, sx(6.03), 60.4)
        die.box("Metal5", sx(6.53), 58.6, sx(5.53), PDOWN[1] + 1.0)
        die.stack(sx(6.03), FAST[1] + 7.45, "Metal2", "Metal5")
        pd_gate_y = PDOWN[1] + 2.5
        die.box("Metal5", sx(6.53), PDOWN[1], sx(1.31), PDOWN[1] + 1.0)
        die.box("Metal5", sx(2.01), PDOWN[1], sx(1.31), pd_gate_y)
        die.stack(sx(1.66), pd_gate_y, "Metal2", "Metal5")

        # Drain bar up to its lane and the top edge
        d1, d2 = core_bar("D", sign)
        die.box("Metal4", d1, CORE[1] + 21.0, d2, 63.0)
        die.stack(sx(LANE_X), 62.0, "Metal4", "TopMetal2", nx=3, ny=2)
        lane = span(LANE_X - LANE_W / 2, LANE_X + LANE_W / 2)
        die.box("TopMetal2", lane[0], 61.0, lane[1], TOP)
        die.pin(f"D_{side}", "TopMetal2", sx(LANE_X - PIN / 2), TOP - PIN, sx(LANE_X + PIN / 2), TOP)

        # Capacitive tap: Cd1 from the lane, Cd2 from the output pin to VSS
        m5, tm1 = die.mim(span(66.0, 41.0)[0], 226.0, CD1, CD1)
        inner = abs(tm1[2] if sign < 0 else tm1[0])
        die.box("TopMetal2", sx(LANE_X), 240.0, sx(inner + 3.5), 246.0)
        die.topvia2(sx(inner + 3.5), 240.0, sx(inner), 246.0)
        die.mim(span(108.0, 74.0)[0], 222.0, CD2, CD2)
        die.box("Metal5", sx(66.6), 230.0, sx(71.5), 236.0)
        die.box("TopMetal1", sx(68.0), 230.0, sx(74.5), 236.0)
        die.topvia1(sx(71.5), 230.0, sx(68.0), 236.0)
        lo, hi = span(95.0, 87.0)
        die.box("TopMetal1", lo, 255.0, hi, TOP)
        die.topvia2(lo, TOP - PIN, hi, TOP)
        die.pin(f"RFOUT_{side}", "TopMetal2", lo, TOP - PIN, hi, TOP)

        # Supply decoupling: two MIMs side by side, damped by their own rsil from VDD
        for x0 in (span(122.6, 41.6)[0], span(204.6, 123.6)[0]):
            plates = [die.mim(x0 + k * (CDEC[0] + 1.0), CDEC_Y, *CDEC)[1] for k in range(2)]
            die.box("TopMetal1", plates[0][2] - 0.1, plates[0][1], plates[1][0] + 0.1, plates[0][3])
        die.box("TopMetal1", sx(124.2), plates[0][1], sx(122.0), plates[0][3])
        lo = span(60.0, 52.5)[0]
        low, high = die.resistor("rsil", RDEC[0], RDEC[1], lo, CDEC_Y + 83.0, across=True)
        dec, vdd = (low, high) if sign < 0 else (high, low)
        die.stack(dec[0], dec[1], "Metal1", "TopMetal1")
        die.box("TopMetal1", dec[0] - 1.0, CDEC_Y + CDEC[1] - 2.0, dec[0] + 1.0, dec[1] + 1.0)
        die.stack(vdd[0], vdd[1], "Metal1", "TopMetal2")
        die.box("TopMetal2", vdd[0], vdd[1] - 1.0, sx(SPINE_X), vdd[1] + 1.0)
        # Tie the VSS plates: Cd2's down to the decoupling, the decoupling's down a Metal4 strip
        die.box("Metal5", sx(106.0), CDEC_Y + CDEC[1], sx(100.0), 222.0)
        die.via4(sx(121.0), CDEC_Y + 2.0, sx(119.0), CDEC_Y + 7.0)
        strip_bottom = BIAS[1] + 0.5 if sign < 0 else 9.4
        die.box("Metal4", sx(121.0), strip_bottom - 0.5, sx(119.0), CDEC_Y + 7.0)

        # VDD spine beside the lane, down to the line buffers' row, bridged over the lane at its top
        spine = span(SPINE_X - SPINE_W / 2, SPINE_X + SPINE_W / 2)
        die.box("TopMetal2", spine[0], 5.0, spine[1], 229.0)
        die.stack(sx(SPINE_X), 227.0, "TopMetal1", "TopMetal2")
        die.box("TopMetal1", sx(SPINE_X), 226.0, 0.0, 228.0)
        die.stack(sx(14.0), 227.0, "TopMetal1", "TopMetal2")
        die.box("TopMetal2", sx(16.0), 226.0, sx(12.0), TOP)
        die.pin("VDD", "TopMetal2", sx(18.0), TOP - PIN, sx(10.0), TOP)

        # VSS pins beside S_CM, up to a bus under the core
        die.box("TopMetal2", sx(17.0), 0.0, sx(9.0), 26.0)
        die.pin("VSS", "TopMetal2", sx(17.0), 0.0, sx(9.0), PIN)
        die.stack(sx(13.0), 9.4, "Metal4", "TopMetal2")
        die.m4_line(sx(13.0), 9.4, sx(46.74) if sign < 0 else sx(121.0) - 1.0, 9.4)

        # Cascode gate decoupling at the core: half of the MIM on each side of fast_charge
        m5, tm1 = die.mim(span(24.0, 9.0)[0], FAST[1], *CVCAS)
        die.stack(sx(16.5), 63.5, "Metal4", "TopMetal1")
        die.box("TopMetal1", sx(17.5), 62.5, sx(15.5), FAST[1] + 1.0)
        die.via4(sx(20.0), 89.5, sx(12.0), 90.5)

    # ---- the axis: VSS spine, cascode gate damping, fast_charge and power_down ----
    die.box("TopMetal2", -13.0, 22.0, 13.0, 26.0)
    die.box("TopMetal2", -VSS_SPINE_W / 2, 22.0, VSS_SPINE_W / 2, 222.0)
    die.box("Metal1", -1.0, 23.0, 1.0, CORE[1] + 0.8)
    die.stack(0.0, 24.0, "Metal1", "TopMetal2")
    die.box("Metal4", -20.0, 89.5, 20.0, 90.5)
    die.stack(0.0, 90.0, "Metal4", "TopMetal2")
    die.stack(0.0, FAST[1] + 0.5, "Metal1", "TopMetal2")
    die.stack(0.0, PDOWN[1] + 0.5, "Metal1", "TopMetal2")

    # Series rsil from the MIMs to the core's VCAS bar
    vcas_c, vcas = die.resistor("rsil", RVC[0], RVC[1], 2.0, 61.0, across=True)
    die.box("Metal1", -0.35, vcas_c[1] - 0.3, vcas_c[0] + 0.13, vcas_c[1] + 0.3)
    die.stack(0.0, vcas_c[1], "Metal1", "Metal4")
    die.box("Metal4", -0.25, CORE[1] + 28.0, 0.25, vcas_c[1] + 0.3)
    kit.stack13(top, vcas[0], vcas[1])
    die.route([(vcas[0], vcas[1]), (vcas[0], 63.5)])
    die.via34(vcas[0], 63.5)
    die.m4_line(-16.5, 63.5, 16.5, 63.5)

    # fast_charge's VB to power_down's, VDD from the centre spine
    vb_fast = (0.0, FAST[1] + 65.28)
    kit.via2(top, *vb_fast)
    die.via34(*vb_fast)
    die.box("Metal2", -0.5, FAST[1] + 65.93, 10.8, FAST[1] + 66.23)
    die.stack(10.5, FAST[1] + 66.08, "Metal2", "TopMetal2")
    die.box("TopMetal2", 9.5, FAST[1] + 65.08, 16.0, FAST[1] + 67.08)
    die.box("TopMetal2", 12.0, FAST[1] + 65.08, 16.0, 226.0)
    kit.via1(top, 6.4, PDOWN[1] + 0.5)
    die.box("Metal2", 6.25, PDOWN[1] + 0.37, 10.8, PDOWN[1] + 0.63)
    die.stack(10.5, PDOWN[1] + 0.5, "Metal2", "TopMetal2")
    die.box("TopMetal2", 9.5, PDOWN[1] - 0.5, 16.0, PDOWN[1] + 1.5)

    # power_down's pins: Metal2 pads in its switch row, EN and ENB on Metal1 gate bars
    row_y = PDOWN[1] + 2.5
    for x in (-3.85, -6.05, 3.56, 6.66):
        kit.via2(top, x, row_y)
    pd_en = (8.3, PDOWN[1] + 3.36)
    die.box("Metal1", 6.5, PDOWN[1] + 3.23, 8.6, PDOWN[1] + 3.49)
    kit.stack13(top, *pd_en)
    die.via34(*pd_en)
    kit.via1(top, 0.0, PDOWN[1] + 3.36)
    die.box("Metal2", -0.155, PDOWN[1] + 3.36, 0.155, PDOWN[1] + 4.95)
    pd_enb = (0.0, PDOWN[1] + 4.8)
    kit.via2(top, *pd_enb)
    die.via34(*pd_enb)

    # fast_charge's FC and FCB gate bars, reached beside the VB trunk
    fc_pins = {}
    for net, y in (("FC", 1.64), ("FCB", 13.56)):
        x, yy = -2.5, FAST[1] + y
        kit.via1(top, x, yy)
        kit.via2(top, x, yy)
        die.box("Metal2", x - 0.19, yy - 0.19, x + 0.19, yy + 0.19)
        die.via34(x, yy)
        fc_pins[net] = (x, yy)

    # ---- line buffers ----
    ax = [x + 0.46 for x in inv_x]
    yx = [x + 0.97 for x in inv_x]
    a_y, y_y = INV[1] + 1.685, INV[1] + 2.8
    for i in (0, 2, 4):
        die.box("Metal1", yx[i] - 0.1, a_y - 0.165, ax[i + 1] + 0.165, a_y + 0.165)
    for i in (0, 2, 4):
        kit.stack13(top, ax[i], a_y)
        die.via34(ax[i], a_y)
    for i in (0, 1, 2, 3, 5):
        kit.stack13(top, yx[i], y_y)
    # Tie the rails: VSS to the VSS line, VDD up to the spine
    die.box("Metal1", inv_x[-1], INV[1] - 0.22, -32.2, INV[1] + 0.22)
    kit.stack13(top, -32.5, INV[1])
    die.route([(-32.5, INV[1]), (-32.5, 9.4)])
    die.via34(-32.5, 9.4)
    die.box("Metal1", inv_x[0] - 0.6, INV[1] + 3.56, inv_x[0], INV[1] + 4.0)
    die.stack(inv_x[0] - 0.3, INV[1] + 3.78, "Metal1", "TopMetal2")
    die.box("TopMetal2", inv_x[0] - 1.3, 5.0, -SPINE_X + SPINE_W / 2, 7.8)

    # Digital pins on the bottom edge, straight below the buffers' inputs and bias_gen's BIAS_OK
    bias_ok = bias_pin("BIAS_OK")
    for name, x, y in (("EN", ax[0], a_y), ("FC", ax[2], a_y), ("MODE_Q", ax[4], a_y),
                       ("BIAS_OK", bias_ok[0], bias_ok[1])):
        die.m4_line(x, 0.15, x, y)
        die.pin(name, "Metal4", x - 0.3, 0.0, x + 0.3, 1.5)
    die.via34(*bias_ok)

    # ---- bias and control lines: vertical on Metal3 at the left, horizontal on Metal4 ----
    left = [-33.3 - 0.8 * k for k in range(9)]
    bank = {"EN_I": left[0], "ENB_I": left[1], "FC_I": left[2], "FCB_I": left[3], "MQ_I": left[4],
            "PGATE": left[5], "NGATE": left[6], "VB": left[7], "VCAS": left[8]}
    # bias_gen's ports, each with the height where its line turns, above the port
    ports = {"FC_I": ("FC", 46.4), "ENB_I": ("ENB", 47.2), "EN_I": ("EN", 48.0), "MQ_I": ("MODE_Q", 48.8),
             "NGATE": ("NGATE", 49.6), "PGATE": ("PGATE", 50.4), "VB": ("VB", 51.2), "VCAS": ("VCAS", 52.0)}
    for net, (name, turn) in ports.items():
        x, y = bias_pin(name)
        assert y < turn, f"bias_gen's {name} at {y:.2f} um is above its turn"
        die.via34(x, y)
        die.via34(bank[net], turn)
        die.m4_line(bank[net], turn, x, turn)
        die.m4_line(x, turn, x, y)
    # Buffer outputs up to the bank
    starts = {"ENB_I": (yx[0], 5.6), "EN_I": (yx[1], 6.35), "FCB_I": (yx[2], 7.1), "FC_I": (yx[3], 7.85),
              "MQ_I": (yx[5], 8.6)}
    for net, (x, turn) in starts.items():
        end = ports[net][1] if net in ports else turn
        die.route([(x, y_y), (x, turn), (bank[net], turn), (bank[net], end)])
    # Tops: power_down and fast_charge
    tops = {"VB": [(0.0, FAST[1] + 65.28), (-3.85, FAST[1] + 65.28), (-3.85, row_y)],
            "NGATE": [(-6.05, row_y), (-6.05, 130.48)],
            "VCAS": [(3.56, row_y), (3.56, 63.5)],
            "PGATE": [(6.66, row_y), (6.66, 128.88)],
            "EN_I": [pd_en, (8.3, 127.28)],
            "ENB_I": [pd_enb, (-10.5, pd_enb[1]), (-10.5, 126.48)],
            "FC_I": [fc_pins["FC"]], "FCB_I": [fc_pins["FCB"]]}
    turns = {"VB": FAST[1] + 65.28, "NGATE": 130.48, "VCAS": 129.68, "PGATE": 128.88, "EN_I": 127.28,
             "ENB_I": 126.48, "FC_I": fc_pins["FC"][1], "FCB_I": fc_pins["FCB"][1]}
    for net, points in tops.items():
        die.route(points)
        turn = turns[net]
        x = 3.56 if net == "VCAS" else points[-1][0]
        if net == "VB":
            x = -3.85
        die.via34(x, turn)
        die.via34(bank[net], turn)
        die.m4_line(x, turn, bank[net], turn)
        bottom = ports[net][1] if net in ports else starts[net][1]
        die.route([(bank[net], turn), (bank[net], bottom)])
    die.via34(3.56, 63.5)

    # ---- the source return and VSS at the bottom ----
    scm = bias_pin("SCM")
    die.box("Metal3", scm[0] - 0.15, 0.85, scm[0] + 0.15, scm[1] + 0.5)
    die.box("Metal3", scm[0] - 0.15, 0.85, 0.0, 1.15)
    die.stack(0.0, 1.0, "Metal3", "TopMetal2")
    die.pin("S_CM", "TopMetal2", -PIN / 2, 0.0, PIN / 2, PIN)
    die.via34(-46.74, BIAS[1] + 0.5)
    die.m4_line(-46.74, BIAS[1] + 0.5, -46.74, 9.4)
    bias_vss = bias_pin("VSS")
    die.stack(*bias_vss, "Metal1", "Metal4")
    die.m4_line(-121.0, bias_vss[1], bias_vss[0], bias_vss[1])

    # bias_gen's VDD from the left spine
    bias_vdd = bias_pin("VDD")
    die.stack(*bias_vdd, "Metal1", "TopMetal2")
    die.box("TopMetal2", bias_vdd[0] - 1.0, bias_vdd[1] - 1.3, -SPINE_X, bias_vdd[1] + 1.2)

    # ---- top: the common-mode load from VDD to the coils' joint ----
    vdd_end, ldc_end = die.resistor("rsil", RLDC[0], RLDC[1], -RLDC[1] / 2, 233.0, across=True)
    die.stack(*vdd_end, "Metal1", "TopMetal1")
    die.box("TopMetal1", vdd_end[0], vdd_end[1] - 1.0, -14.0, vdd_end[1] + 1.0)
    die.stack(-14.0, vdd_end[1], "TopMetal1", "TopMetal2")
    die.stack(*ldc_end, "Metal1", "TopMetal1")
    die.box("TopMetal1", 0.0, ldc_end[1] + 4.0, ldc_end[0], ldc_end[1] + 6.0)
    die.box("TopMetal1", ldc_end[0] - 1.0, ldc_end[1], ldc_end[0] + 1.0, ldc_end[1] + 6.0)
    die.stack(0.0, ldc_end[1] + 5.0, "TopMetal1", "TopMetal2")
    die.box("TopMetal2", -2.0, ldc_end[1] + 4.0, 2.0, TOP)
    die.pin("LDC", "TopMetal2", -PIN / 2, TOP - PIN, PIN / 2, TOP)

    # Move the die's lower left corner to the origin
    top.transform(db.Trans(kit.um(HALF_W), 0))
    return top
