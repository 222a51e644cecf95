# Bias generator layout

import kit

# Finger order of the mirror row: A = MU1, B = MU2 (into VB), C = MU4, D = MU5 and MU6 (into VCAS). The
# row is two diffusions of 43 and 41 fingers; each drain net has an odd count (55 and 29), so VCAS's lone
# drain stands at the left one's inner end and VB's at the right one's. The order was searched so that the
# four centroids fall within 0.03 finger of the centre, the gap between the diffusions counted.
MIRROR_ORDER = "BBABABDDABABBBCCABBABADDDCBBDDBBBADDBBBACDDABABBDCDDCCBBDDBBDDCCABABBBABABBBAADDBBAB"
MIRROR_LEFT = 43
MIRROR_UNITS = {"A": 18, "B": 37, "C": 9, "D": 20}

BUS_PITCH = 0.5
BUS_WIDTH = 0.26
TRUNK_PITCH = 0.6
TRUNK_WIDTH = 0.3
SEGMENT_GAP = 0.5

# Replica group, left to right, of the core's kind (layout/lna_core.py): each device one PCell of fingers
# of 2 um at L = 0.13 um in a diffusion of its own, 0.6 um from its neighbours, with 2-finger dummies
# (every terminal on VSS) between the devices and at both ends.
# (name, finger width, fingers, source, gate, drain): MC2 and MC1 are the VCAS stack's copies of M2 and
# M1; the replica's two segments with their cascodes stand mirrored about their centre, MR2 next to the
# SCM port at the right edge.
REPLICA = [("MC2", 2.0, 11, "XC", "VCAS", "VCAS"), ("MC1", 2.0, 11, "SC1", "XC", "XC"),
           ("MR1", 2.0, 11, "SR1", "VB", "XR1"), ("MRC1", 2.0, 11, "XR1", "VDD", "VB"),
           ("MRC2", 2.0, 11, "XR2", "VDD", "VB"), ("MR2", 2.0, 11, "SR2", "VB", "XR2")]
REPLICA_L = 0.13
DUMMY_FINGERS = 2
DUMMY_FINGER_W = 2.0
GROUP_GAP = 0.60
# Nets joined inside the group on Metal2 bars across the diffusions, low in the row; the cascodes'
# drains on a bar high in the row
LOCAL_NETS = ("XC", "XR1", "XR2")
LOWER_BAR = 0.5
UPPER_BAR = 1.5
# Source resistors to SCM, each below its device: w, l
SOURCE_RSIL = {"SC1": (1.0, 3.05), "SR1": (1.0, 3.05), "SR2": (1.0, 3.05)}
# Reference resistor, lying at the left end of the lower NMOS row
RREF_W = 2.0
RREF_L = 27.75


class Block:
    """The top cell with its buses and trunks."""

    def __init__(self, ly):
        self.ly = ly
        self.top = ly.create_cell("bias_gen")
        self.buses = {}        # (region, net) -> [y, xmin, xmax]
        self.trunk_points = {}  # net -> list of y where a bus or strip meets the trunk
        self.trunk_x = {}

    def box(self, name, x1, y1, x2, y2):
        kit.box(self.top, name, x1, y1, x2, y2)

    # Buses: horizontal Metal2, one level per net in a region
    def bus_region(self, region, nets, y0, step):
        for index, net in enumerate(nets):
            self.buses[(region, net)] = [y0 + step * index, None, None]

    def bus_y(self, region, net):
        return self.buses[(region, net)][0]

    def touch(self, region, net, x):
        bus = self.buses[(region, net)]
        bus[1] = x if bus[1] is None else min(bus[1], x)
        bus[2] = x if bus[2] is None else max(bus[2], x)

    def finish(self):
        # Draw buses out to their trunks
        for (region, net), (y, xmin, xmax) in self.buses.items():
            if xmin is None:
                continue
            xt = self.trunk_x.get(net)
            if xt is None:
                # Local net: no trunk
                self.box("Metal2", xmin - 0.2, y - BUS_WIDTH / 2, xmax + 0.2, y + BUS_WIDTH / 2)
                continue
            self.box("Metal2", min(xmin, xt) - 0.2, y - BUS_WIDTH / 2,
                     max(xmax, xt) + 0.2, y + BUS_WIDTH / 2)
            kit.via2(self.top, xt, y)
            self.trunk_points.setdefault(net, []).append(y)
        # Draw trunks
        for net, ys in self.trunk_points.items():
            xt = self.trunk_x[net]
            self.box("Metal3", xt - TRUNK_WIDTH / 2, min(ys) - 0.2, xt + TRUNK_WIDTH / 2, max(ys) + 0.2)

    # A pin on Metal1 taken down or up to a bus through Metal3
    def pin_to_bus(self, x, y, region, net):
        kit.stack13(self.top, x, y)
        yb = self.bus_y(region, net)
        self.box("Metal3", x - 0.15, y, x + 0.15, yb)
        kit.via2(self.top, x, yb)
        self.touch(region, net, x)


def draw_row(block, kind, x0, y0, segments, gate_region, sd_region, gates_up, rails):
    """Segments of one MOS row from the kit's PCell, with gate contacts and strips to the buses.

    A segment is (l, finger width, strip nets, gate nets); its fingers share diffusion.
    Strips of a rail net run straight on Metal1 to the tap strip at rails[net].
    """
    ly = block.ly
    x = x0
    fingers = {}
    tallest = 0.0
    for l, wf, strips, gates in segments:
        ng = len(gates)
        assert len(strips) == ng + 1
        cell = kit.pcell(ly, kind, w=f"{round(wf * ng, 3)}u", l=f"{l}u", ng=str(ng))
        activ = kit.shape_boxes(cell, "Activ")
        ax1 = min(b[0] for b in activ) / 1000
        ax2 = max(b[2] for b in activ) / 1000
        ay1 = min(b[1] for b in activ) / 1000
        ay2 = max(b[3] for b in activ) / 1000
        kit.place(block.top, cell, x - ax1, y0 - ay1)
        dx, dy = x - ax1, y0 - ay1
        ybot, ytop = y0, y0 + (ay2 - ay1)
        metal = kit.columns(cell, "Metal1")
        poly = kit.columns(cell, "GatPoly")
        assert len(metal) == ng + 1 and len(poly) == ng, (metal, poly)

        # Take each strip to its bus or rail
        for (m1, m2), net in zip(metal, strips):
            sx = dx + (m1 + m2) / 2
            if net is None:
                continue
            edge = ybot + 0.3 if gates_up else ytop - 0.3
            if net in rails:
                far = rails[net]
            elif (sd_region, net) in block.buses:
                far = block.bus_y(sd_region, net)
                kit.via1(block.top, sx, far)
                block.touch(sd_region, net, sx)
                far = far - 0.155 if gates_up else far + 0.155
            else:
                continue
            block.box("Metal1", sx - 0.105, edge, sx + 0.105, far)

        # Contact each gate and take it to its bus
        for (g1, g2), net in zip(poly, gates):
            gx1, gx2 = dx + g1, dx + g2
            gc = (gx1 + gx2) / 2
            s = 1 if gates_up else -1
            base = ytop if gates_up else ybot
            if gx2 - gx1 >= 0.3:
                block.box("GatPoly", gx1, base, gx2, base + s * 0.46)
            else:
                block.box("GatPoly", gx1, base, gx2, base + s * 0.2)
                block.box("GatPoly", gc - 0.15, base + s * 0.16, gc + 0.15, base + s * 0.46)
            block.box("Cont", gc - 0.08, base + s * 0.23, gc + 0.08, base + s * 0.39)
            yb = block.bus_y(gate_region, net)
            block.box("Metal1", gc - 0.105, base + s * 0.18, gc + 0.105, yb + s * 0.155)
            kit.via1(block.top, gc, yb)
            block.touch(gate_region, net, gc)
            fingers.setdefault(net, []).append(gc)
        tallest = max(tallest, ay2 - ay1)
        x += (ax2 - ax1) + SEGMENT_GAP

    # Join the PMOS implant across the gaps between segments
    if kind == "pmos":
        block.box("pSD", x0 - 0.18, y0 - 0.3, x - SEGMENT_GAP + 0.18, y0 + tallest + 0.3)
    return x, fingers


def dummy(l, wf, rail):
    return (l, wf, [rail, rail], [rail])


def strap(block, ytop, gates, strips):
    """Poly strap over a PCell's gates above its diffusion, a contact on each gate, and a Metal1 bar that
    the given strips join (a diode's drains, every strip of a dummy, or none)."""
    block.box("GatPoly", gates[0] - 0.165, ytop + 0.18, gates[-1] + 0.165, ytop + 0.58)
    for g in gates:
        kit.cut(block.top, "Cont", g, ytop + 0.38)
    x1 = min([gates[0] - 0.165] + [sx - 0.08 for sx in strips])
    x2 = max([gates[-1] + 0.165] + [sx + 0.08 for sx in strips])
    block.box("Metal1", x1, ytop + 0.23, x2, ytop + 0.53)
    for sx in strips:
        block.box("Metal1", sx - 0.08, ytop - 0.1, sx + 0.08, ytop + 0.3)


def riser(block, x, ytop, net):
    """Metal1 from a strap's bar up to its gate bus."""
    yb = block.bus_y("ngate", net)
    block.box("Metal1", x - 0.105, ytop + 0.3, x + 0.105, yb + 0.155)
    kit.via1(block.top, x, yb)
    block.touch("ngate", net, x)


def bar(block, strips, y):
    """Via1s on the strips at y and a Metal2 bar across them."""
    for sx in strips:
        kit.strip_pad(block.top, sx, y)
    block.box("Metal2", min(strips) - 0.2, y - 0.2, max(strips) + 0.2, y + 0.2)


def source_resistor(block, span, sources, y0, rsil_y, w, l):
    """A device's source resistor centred below it at rsil_y, its top end and the sources on one Metal1
    plate. Returns its lower terminal's left end and top, and a pad's left end and top right of it."""
    rsil = kit.pcell(block.ly, "rsil", w=f"{w}u", l=f"{l}u")
    bottom, top = sorted(kit.shape_boxes(rsil, "Metal1"), key=lambda b: b[1])
    assert top[1] / 1000 > l and bottom[3] < 0
    rx = kit.snap((span[0] + span[1]) / 2 - w / 2)
    kit.place(block.top, rsil, rx, rsil_y)
    block.box("Metal1", span[0] + 0.07, rsil_y + top[1] / 1000, span[1] - 0.07, y0 - 0.22)
    for sx in sources:
        block.box("Metal1", sx - 0.08, y0 - 0.25, sx + 0.08, y0 + 0.1)
    return (rx + bottom[0] / 1000, rsil_y + bottom[3] / 1000, rx + w + 0.2,
            rsil_y + top[1] / 1000 - 0.3)


def draw_replica(block, x, y0, rsil_y):
    """The replica group from x on the NMOS row at y0, its source resistors below at rsil_y.

    Gates go up to their straps, a diode's drains with them. A source to SCM goes down to its resistor;
    the group's own nets run on Metal2 bars low in the row, and the cascodes' drains on a bar high in
    the row, taken up to the VB bus on Metal3.
    Returns the group's right end and where SCM can be drawn: the left end of the resistors' lower
    terminals, their top, and a pad's left end and top right of the last resistor.
    """
    ly = block.ly
    dummy_cell = kit.pcell(ly, "nmos", w=f"{round(DUMMY_FINGER_W * DUMMY_FINGERS, 3)}u",
                           l=f"{REPLICA_L}u", ng=str(DUMMY_FINGERS))

    def place(cell):
        nonlocal x
        activ = kit.shape_boxes(cell, "Activ")
        ax1 = min(b[0] for b in activ) / 1000
        ax2 = max(b[2] for b in activ) / 1000
        ay1 = min(b[1] for b in activ) / 1000
        ay2 = max(b[3] for b in activ) / 1000
        dx = x - ax1
        kit.place(block.top, cell, dx, y0 - ay1)
        strips = [dx + (m1 + m2) / 2 for m1, m2 in kit.columns(cell, "Metal1")]
        gates = [dx + (g1 + g2) / 2 for g1, g2 in kit.columns(cell, "GatPoly")]
        assert len(strips) == len(gates) + 1
        span = (x, x + ax2 - ax1)
        x = span[1] + GROUP_GAP
        return strips, gates, y0 + ay2 - ay1, span

    def dummy():
        strips, gates, ytop, _ = place(dummy_cell)
        strap(block, ytop, gates, strips)
        riser(block, strips[len(strips) // 2], ytop, "VSS")

    low, high, spans, ends = {}, {}, {}, []
    dummy()
    for name, wf, fingers, source, gate, drain in REPLICA:
        cell = kit.pcell(ly, "nmos", w=f"{round(wf * fingers, 3)}u", l=f"{REPLICA_L}u", ng=str(fingers))
        strips, gates, ytop, span = place(cell)
        spans[name] = span
        sources, drains = strips[0::2], strips[1::2]
        diode = gate == drain
        strap(block, ytop, gates, drains if diode else [])
        if gate not in LOCAL_NETS:
            riser(block, gates[len(gates) // 2], ytop, gate)
        if drain in LOCAL_NETS:
            low.setdefault(drain, []).extend(drains)
        elif not diode:
            high.setdefault(drain, []).extend(drains)
        if source in LOCAL_NETS:
            low.setdefault(source, []).extend(sources)
        else:
            ends.append(source_resistor(block, span, sources, y0, rsil_y, *SOURCE_RSIL[source]))
        dummy()

    # Join the group's own nets low in the row
    for net, strips in low.items():
        bar(block, strips, y0 + LOWER_BAR)

    # Cascodes' drains high in the row, up to their bus from the bar's middle
    for net, strips in high.items():
        bar(block, strips, y0 + UPPER_BAR)
        xm = kit.snap((min(strips) + max(strips)) / 2)
        kit.via2(block.top, xm, y0 + UPPER_BAR)
        yb = block.bus_y("ngate", net)
        block.box("Metal3", xm - 0.15, y0 + UPPER_BAR, xm + 0.15, yb)
        kit.via2(block.top, xm, yb)
        block.touch("ngate", net, xm)
    print("bias_gen: replica group " + ", ".join(
        f"{name} {a:.2f}-{b:.2f}" for name, (a, b) in spans.items()) + " um", flush=True)
    # SCM: from the lower terminals' left end, and a pad right of the last resistor, below its plate
    left, top, pad_x, pad_top = zip(*ends)
    scm = dict(x=min(left), top=top[-1], pad_x=pad_x[-1], pad_top=pad_top[-1])
    return x - GROUP_GAP, scm


def reference_nmos_segments():
    """MNA's two pairs placed symmetrically inside MNB (4, 2, 8, 2 and 4 fingers); dummies at the ends."""
    quad = (4.0, 2.0, ["NSRC", "PGATE"] * 2 + ["NSRC"], ["NGATE"] * 4)
    octet = (4.0, 2.0, ["NSRC", "PGATE"] * 4 + ["NSRC"], ["NGATE"] * 8)
    pair = (4.0, 2.0, ["NGATE", "VSS", "NGATE"], ["NGATE"] * 2)
    return [dummy(4.0, 2.0, "VSS"), quad, pair, octet, pair, quad, dummy(4.0, 2.0, "VSS")]


def detector_segments():
    # MDET in a diffusion of its own
    return [(2.0, 1.0, ["VX", "VSS"], ["NGATE"])]


def startup_segments():
    # MTN's eight fingers, then MST and MEN sharing diffusion: PGATE | NST | VSS
    return [(0.13, 1.0, ["PGS", "PGATE"] * 4 + ["PGS"], ["MODE_Q"] * 8),
            (0.13, 1.0, ["PGATE", None, "VSS"], ["VX", "EN"])]


def mirror_segments():
    drain = {"A": "VB", "B": "VB", "C": "VCAS", "D": "VCAS"}
    gate = {"A": "PGATE", "B": "PGS", "C": "PGATE", "D": "PGS"}
    assert len(MIRROR_ORDER) == sum(MIRROR_UNITS.values())
    for unit, count in MIRROR_UNITS.items():
        assert MIRROR_ORDER.count(unit) == count
    left, right = MIRROR_ORDER[:MIRROR_LEFT], MIRROR_ORDER[MIRROR_LEFT:]
    assert len(left) % 2 == 1 and len(right) % 2 == 1
    # Left part: VDD | pairs around shared drains | single drain at the inner end
    strips, gates = ["VDD", "VDD"], ["VDD"]
    for index, unit in enumerate(left):
        strips.append(drain[unit] if index % 2 == 0 else "VDD")
        gates.append(gate[unit])
        if index % 2 == 1:
            assert drain[left[index - 1]] == drain[unit]
    segments = [(1.0, 2.0, strips, gates)]

    # Right part: single drain at the inner end | pairs around shared drains | VDD
    strips, gates = [drain[right[0]]], []
    for index, unit in enumerate(right):
        strips.append("VDD" if index % 2 == 0 else drain[unit])
        gates.append(gate[unit])
        if index % 2 == 0 and index > 0:
            assert drain[right[index - 1]] == drain[unit]
    strips.append("VDD")
    gates.append("VDD")
    segments.append((1.0, 2.0, strips, gates))
    return segments


def reference_pmos_segments():
    # MPA (drain NGATE) and MPB (drain PGATE) as ABBA ABBA ABBA, then MPU, MTP and MOFF
    abba = ["NGATE", "VDD", "PGATE", "VDD"] * 3 + ["NGATE"]
    return [dummy(1.0, 2.0, "VDD"), (1.0, 2.0, abba, ["PGATE"] * 12), dummy(1.0, 2.0, "VDD"),
            (5.0, 0.15, ["VX", "VDD"], ["VSS"]),
            (0.13, 1.0, ["PGS", "PGATE"] * 4 + ["PGS"], ["MQB"] * 8),
            (0.13, 0.5, ["PGS", "VDD"], ["MODE_Q"])]


def draw(ly):
    block = Block(ly)
    top = block.top

    # Trunk columns on Metal3 at the left
    nets = ["VSS", "VDD", "FC", "ENB", "EN", "MODE_Q", "MQB", "BIAS_OK", "VX", "NGATE", "PGATE", "PGS",
            "VB", "VCAS"]
    for index, net in enumerate(nets):
        block.trunk_x[net] = 0.5 + index * TRUNK_PITCH
    x0 = 0.5 + len(nets) * TRUNK_PITCH + 0.6

    # Lower NMOS row: strips below to the substrate tie strip, gates above. The replica's source
    # resistors stand below it and the reference resistor at its left end: their EXTBlock 0.31 um from
    # the tie strip's pSD (EXTB.c, with 0.03 to spare) and from the ends of the row's gates (0.18 um
    # below its diffusion).
    ptap_y = 0.5
    rsil_y = ptap_y + 0.53 + 0.31 + 0.53 + 0.03
    sd_nets = ["PGS", "PGATE", "VX"]
    longest = max(l for _, l in SOURCE_RSIL.values())
    nrow_y = max(1.5 + len(sd_nets) * BUS_PITCH + 0.3, rsil_y + longest + 0.53 + 0.31 + 0.18)
    block.bus_region("nsd", sd_nets, nrow_y - 0.8 - (len(sd_nets) - 1) * BUS_PITCH, BUS_PITCH)
    gate_nets = ["VB", "VCAS", "VDD", "VSS", "NGATE", "VX", "EN", "MODE_Q", "MQB", "BIAS_OK"]
    gate_y = nrow_y + 2.0 + 0.75
    block.bus_region("ngate", gate_nets, gate_y, BUS_PITCH)

    # Upper NMOS row, the reference pair: strips below to buses over the lower row's, gates above
    ref_sd_nets = ["NSRC", "PGATE", "NGATE", "VSS"]
    ref_sd_y = gate_y + len(gate_nets) * BUS_PITCH + 0.1
    block.bus_region("rsd", ref_sd_nets, ref_sd_y, BUS_PITCH)
    rrow_y = ref_sd_y + (len(ref_sd_nets) - 1) * BUS_PITCH + 0.8
    ref_gate_nets = ["NGATE", "VSS"]
    ref_gate_y = rrow_y + 2.0 + 0.75
    block.bus_region("rgate", ref_gate_nets, ref_gate_y, BUS_PITCH)

    # Reference resistor at the lower row's left end, VSS end straight down to the tie strip
    res = kit.pcell(ly, "rppd", w=f"{RREF_W}u", l=f"{RREF_L}u")
    rb = res.bbox()
    res_x, res_y = x0 + 0.7, rsil_y - 0.53
    tx, ty = res_x + rb.top / 1000, res_y - rb.left / 1000
    kit.place(top, res, tx, ty, rotation=1)
    ends = sorted((tx - (b[1] + b[3]) / 2000, ty + (b[0] + b[2]) / 2000)
                  for b in kit.shape_boxes(res, "Metal1"))
    block.box("Metal1", ends[0][0] - 0.15, ptap_y, ends[0][0] + 0.15, ends[0][1])
    block.pin_to_bus(ends[1][0], ends[1][1], "rsd", "NSRC")
    res_end = res_x + (rb.top - rb.bottom) / 1000

    # Lower row: MDET, the mode switch and the start-up, then the replica group
    segments = detector_segments() + startup_segments()
    seg_end, _ = draw_row(block, "nmos", kit.snap(res_end + 0.6), nrow_y, segments, "ngate", "nsd", True,
                          {"VSS": ptap_y})
    nrow_end, scm = draw_replica(block, seg_end - SEGMENT_GAP + GROUP_GAP, nrow_y, rsil_y)
    nrow_end += SEGMENT_GAP

    # Upper row: MNA inside MNB
    rrow_end, _ = draw_row(block, "nmos", x0, rrow_y, reference_nmos_segments(), "rgate", "rsd", True, {})
    ntap_y = ref_gate_y + len(ref_gate_nets) * BUS_PITCH + 0.5

    # Inverters right of the upper row, hanging from the NWell's tie strip, their own tie abutting its
    # lower edge
    inv = kit.stdcell(ly, "sg13g2_inv_1")
    inv_y = ntap_y - 4.13
    inv_x = kit.snap(rrow_end + 1.0, 0.01)
    for index, (a_net, y_net) in enumerate((("VX", "BIAS_OK"), ("MODE_Q", "MQB"))):
        ix = inv_x + index * 1.44
        kit.place(top, inv, ix, inv_y)
        block.pin_to_bus(ix + 0.46, inv_y + 1.685, "ngate", a_net)
        block.pin_to_bus(ix + 1.0, inv_y + 0.9, "ngate", y_net)
    block.box("Metal1", inv_x - 0.6, inv_y - 0.22, inv_x + 0.04, inv_y + 0.22)
    block.pin_to_bus(inv_x - 0.35, inv_y, "ngate", "VSS")

    # PMOS reference row: strips below, gates above
    psd_nets = ["PGS", "VX", "PGATE", "NGATE"]
    y = ntap_y + 0.5 + 0.5
    block.bus_region("psd", psd_nets, y, BUS_PITCH)
    prow_y = y + len(psd_nets) * BUS_PITCH + 0.3
    pgate_nets = ["PGATE", "VDD", "MQB", "MODE_Q", "VSS"]
    pgate_y = prow_y + 2.0 + 0.75
    block.bus_region("pgate", pgate_nets, pgate_y, BUS_PITCH)
    prow_end, _ = draw_row(block, "pmos", x0, prow_y, reference_pmos_segments(), "pgate", "psd",
                           True, {"VDD": ntap_y})

    # Mirror row, upside down: gates below, strips above to the top tie strip
    mgate_nets = ["VDD", "PGS", "PGATE"]
    mgate_y = pgate_y + len(pgate_nets) * BUS_PITCH
    block.bus_region("mgate", mgate_nets, mgate_y, BUS_PITCH)
    mrow_y = mgate_y + (len(mgate_nets) - 1) * BUS_PITCH + 0.75
    msd_nets = ["VB", "VCAS"]
    msd_y = mrow_y + 2.0 + 0.55
    block.bus_region("msd", msd_nets, msd_y, BUS_PITCH)
    top_tap_y = msd_y + len(msd_nets) * BUS_PITCH + 0.3
    mrow_end, _ = draw_row(block, "pmos", x0, mrow_y, mirror_segments(), "mgate", "msd", False,
                           {"VDD": top_tap_y + 0.5})

    # Tie strips over the full width, the NWell's lower one broken for the inverters' own tie
    gap = (inv_x - 0.3, inv_x + 2 * 1.44 + 0.3)
    width = kit.snap(max(nrow_end, rrow_end, prow_end, mrow_end, gap[1] + 1.2) + 0.3, 0.01)
    for name, yy, x1, x2 in (("ptap1", ptap_y, 0, width), ("ntap1", ntap_y, 0, gap[0]),
                             ("ntap1", ntap_y, gap[1], width),
                             ("ntap1", top_tap_y + 0.5, 0, width)):
        kit.place(top, kit.pcell(ly, name, w=f"{x2 - x1:.2f}u", l="1u"), x1, yy - 0.5)
    # Bridge on Metal1 over the break, reaching well into the strips' Metal1: the PCell insets its
    # Metal1 from the strip's end by 0.07 to 0.24 um, with the width
    block.box("Metal1", gap[0] - 0.6, inv_y + 3.56, gap[1] + 0.6, inv_y + 4.0)

    # Fill the buried layer over the inverters: the deck grows one from their NWell, which left a
    # notch against the tie strips' own
    block.box("nBuLay", inv_x - 0.24, ntap_y - 0.74, inv_x + 2 * 1.44 + 0.24, ntap_y + 0.74)
    for net, yy in (("VSS", ptap_y), ("VDD", ntap_y), ("VDD", top_tap_y + 0.5)):
        kit.stack13(block.top, block.trunk_x[net], yy)
        block.trunk_points.setdefault(net, []).append(yy)

    # SCM: the resistors' lower ends on a Metal1 bar below them, spaced from the tie strip as wide
    # lines (M1.e), and on Metal2 and Metal3 over the tie strip, out to a pad at the right edge where
    # the bar's vias and the port are. Edges on a 10 nm grid put the vias centred between them on
    # the 5 nm grid.
    scm_x, scm_top = kit.snap(scm["x"], 0.01), kit.snap(scm["top"], 0.01)
    pad_x, pad_top = kit.snap(scm["pad_x"], 0.01), kit.snap(scm["pad_top"], 0.01)
    scm_bottom = ptap_y + 0.47 + kit.M1_WIDE_SPACE_UM + 0.03
    block.box("Metal1", scm_x, scm_bottom, width, scm_top)
    # Stop the bar's vias short of the pad's: the arrays are centred in their boxes each
    kit.cut_array(top, "Via1", scm_x, scm_bottom, pad_x - 0.12, scm_top)
    for metal in ("Metal2", "Metal3"):
        block.box(metal, scm_x, ptap_y - 0.3, width, scm_top)
    kit.cut_array(top, "Via2", scm_x, ptap_y - 0.3, pad_x - 0.12, scm_top)
    for metal in ("Metal1", "Metal2", "Metal3"):
        block.box(metal, pad_x, scm_bottom, width, pad_top)
    kit.cut_array(top, "Via1", pad_x, scm_bottom, width, pad_top)
    kit.cut_array(top, "Via2", pad_x, ptap_y - 0.3, width, pad_top)

    # One NWell over both PMOS rows and their tie strips
    block.box("NWell", -0.24, ntap_y - 0.74, width + 0.24, top_tap_y + 1.24)

    block.finish()

    # Ports on the trunks; FC and ENB on stubs of their own
    for net in ["EN", "MODE_Q", "BIAS_OK", "NGATE", "PGATE", "VB", "VCAS"]:
        xt = block.trunk_x[net]
        ys = block.trunk_points[net]
        kit.port(top, net, "Metal3", xt - 0.15, max(ys) - 0.3, xt + 0.15, max(ys) + 0.2)
    for net in ["FC", "ENB"]:
        xt = block.trunk_x[net]
        kit.port(top, net, "Metal3", xt - 0.15, 0.2, xt + 0.15, 1.0)
    kit.port(top, "VSS", "Metal1", x0, ptap_y - 0.4, x0 + 2.0, ptap_y + 0.4)
    kit.port(top, "VDD", "Metal1", x0, top_tap_y + 0.1, x0 + 2.0, top_tap_y + 0.9)
    kit.port(top, "SCM", "Metal3", pad_x, ptap_y - 0.3, width, pad_top)
    print(f"bias_gen: SCM on Metal3 at x {pad_x:.2f}-{width:.2f}, y {ptap_y - 0.3:.2f}-{pad_top:.2f} um "
          f"(right edge)", flush=True)
    print(f"bias_gen: rows end at {nrow_end:.2f}, {rrow_end:.2f}, {prow_end:.2f}, {mrow_end:.2f} um; "
          f"{width:.2f} x {top_tap_y + 1.24:.2f} um", flush=True)
    return top
