# LNA core layout
import kit

# Finger groups: 8 per device, 22 fingers of 2 um each
FINGERS = 22
PITCH = kit.FINGER_PITCH
GROUP_W = FINGERS * PITCH + 0.30
GAP = 0.60
DUMMY_FINGERS = 2
DUMMY_W = DUMMY_FINGERS * PITCH + 0.30

# Pairs bottom to top: an M1 row with its M2 row above (flipped: mirrored in y).
# sides: which side each group of both rows belongs to, left to right.
# gates: which input each M1 group takes, left to right.
# order: which side's trunks and cascode line take the lower slots in the pair's frame.
PAIRS = [
    dict(flipped=False, sides="ABAB", gates="ABAB", order="AB"),
    dict(flipped=True, sides="BABA", gates="BABA", order="AB"),
    dict(flipped=False, sides="BABA", gates="BABA", order="BA"),
    dict(flipped=True, sides="ABAB", gates="ABAB", order="BA"),
]
NETS = {
    "A": dict(gate="INP", source="SP", mid="XA", drain="DP"),
    "B": dict(gate="INN", source="SN", mid="XB", drain="DN"),
}

# Pair heights, local y from the M1 row's active bottom
R1 = 0.0                  # M1 row active
R2 = 3.50                 # M2 row active
ACTIVE_H = 2.0
LOCAL_BOTTOM = -0.85      # half of the shared input gate region
LOCAL_TOP = R2 + ACTIVE_H + 0.38   # half of the shared VCAS region
PAIR_H = LOCAL_TOP - LOCAL_BOTTOM

# Metal3 trunk slots over an active row (low, high) and in a gate region
ROW_SLOTS = ((0.12, 0.82), (1.18, 1.88))
GATE_SLOTS = {"INP": (-1.45, -1.15), "INN": (-0.55, -0.25)}   # in pair 0's frame
# Metal2 lines joining the cascode nodes, in the channel between the rows
MID_LINES = ((2.15, 2.45), (R2 - 0.45, R2 - 0.15))
MID_VIAS = (2.25, R2 - 0.44)

# Collectors on Metal4 beside the array, inner to outer
COLLECTORS = [("mid", 0.5), ("gate", 0.6), ("source", 2.0), ("drain", 2.0)]
COLLECTOR_SPACE = 0.30
COLLECTOR_ZONE = 0.40 + sum(w for _, w in COLLECTORS) + COLLECTOR_SPACE * (len(COLLECTORS) - 1)

VIA = 0.19
VIA_PITCH = 0.48          # 0.29 space keeps any array legal


class Pair:
    """One M1 row and its M2 row, drawn in local y."""

    def __init__(self, top, base, flipped):
        self.top, self.base, self.flipped = top, base, flipped

    def y(self, y):
        return self.base + (LOCAL_TOP - y if self.flipped else y - LOCAL_BOTTOM)

    def span(self, y1, y2):
        a, b = self.y(y1), self.y(y2)
        return min(a, b), max(a, b)

    def box(self, name, x1, y1, x2, y2):
        a, b = self.span(y1, y2)
        kit.box(self.top, name, x1, a, x2, b)


class Core:
    def __init__(self, ly):
        self.ly = ly
        self.top = ly.create_cell("lna_core")
        self.group = kit.pcell(ly, "nmos", w=f"{2 * FINGERS}u", l="0.13u", ng=str(FINGERS))
        self.dummy = kit.pcell(ly, "nmos", w=f"{2 * DUMMY_FINGERS}u", l="0.13u",
                               ng=str(DUMMY_FINGERS))
        self.x0 = COLLECTOR_ZONE
        self.groups = len(PAIRS[0]["sides"])
        self.x_end = self.x0 + self.groups * GROUP_W + (self.groups - 1) * GAP
        self.bottom = 0.75
        self.pairs = [Pair(self.top, self.bottom + i * PAIR_H, p["flipped"])
                      for i, p in enumerate(PAIRS)]
        self.wires = {}    # (metal, net, y1, y2) -> [x1, x2]

    def group_x(self, j):
        return self.x0 + j * (GROUP_W + GAP)

    def feed(self, metal, net, y1, y2, x1, x2):
        key = (metal, net, round(y1, 3), round(y2, 3))
        if key in self.wires:
            span = self.wires[key]
            span[0], span[1] = min(span[0], x1), max(span[1], x2)
        else:
            self.wires[key] = [x1, x2]

    # Devices

    def draw_row(self, pair, active_y):
        y = pair.span(active_y, active_y + ACTIVE_H)[0]
        for j in range(self.groups):
            kit.place(self.top, self.group, self.group_x(j), y)
        for x in (self.x0 - GAP - DUMMY_W, self.x_end + GAP):
            kit.place(self.top, self.dummy, x, y)

    def stripes_to_trunk(self, pair, x0, active_y, parity, slot, net):
        """Lift every other column on a Metal2 stripe to its Metal3 trunk."""
        # Stripes rather than one Metal2 sheet keep the sheet off the other columns.
        low, high = ROW_SLOTS[slot]
        via2 = active_y + (low + high) / 2 - VIA / 2
        for k in range(parity, FINGERS + 1, 2):
            cx = kit.strip_x(x0, k)
            pair.box("Metal1", cx - 0.105, active_y, cx + 0.105, active_y + ACTIVE_H)
            pair.box("Metal2", cx - 0.105, active_y + 0.135, cx + 0.105, active_y + ACTIVE_H - 0.135)
            for v in range(4):
                y = active_y + 0.185 + v * VIA_PITCH
                pair.box("Via1", cx - 0.095, y, cx + 0.095, y + VIA)
            pair.box("Via2", cx - 0.095, via2, cx + 0.095, via2 + VIA)
        y1, y2 = pair.span(active_y + low, active_y + high)
        self.feed("Metal3", net, y1, y2, x0 + 0.04, x0 + GROUP_W - 0.04)

    def extend_columns(self, pair, x0, y1, y2, parity):
        for k in range(parity, FINGERS + 1, 2):
            cx = kit.strip_x(x0, k)
            pair.box("Metal1", cx - 0.08, y1, cx + 0.08, y2)

    def gate_strap(self, pair, fingers, y1, y2):
        kit.gate_strap(self.top, fingers, *pair.span(y1, y2))

    def draw_pair(self, index):
        spec = PAIRS[index]
        pair = self.pairs[index]
        self.draw_row(pair, R1)
        self.draw_row(pair, R2)
        for j, (side, gate_side) in enumerate(zip(spec["sides"], spec["gates"])):
            x0 = self.group_x(j)
            nets = NETS[side]
            fingers = [kit.gate_x(x0, k) for k in range(FINGERS)]

            # Connect M1 sources and M2 drains to their trunks
            slot = spec["order"].index(side)
            self.stripes_to_trunk(pair, x0, R1, 0, slot, nets["source"])
            self.stripes_to_trunk(pair, x0, R2, 1, slot, nets["drain"])

            # Join M1 drain and M2 source on one Metal1 island
            self.extend_columns(pair, x0, R1 + ACTIVE_H, R1 + ACTIVE_H + 0.30, 1)
            self.extend_columns(pair, x0, R2 - 0.30, R2, 0)
            pair.box("Metal1", x0 + 0.07, R1 + ACTIVE_H + 0.22, x0 + GROUP_W - 0.07, R2 - 0.22)
            x = x0 + 0.50
            while x + VIA <= x0 + GROUP_W - 0.30:
                pair.box("Via1", x, MID_VIAS[slot], x + VIA, MID_VIAS[slot] + VIA)
                x += 1.20
            y1, y2 = pair.span(*MID_LINES[slot])
            self.feed("Metal2", nets["mid"], y1, y2, x0 + 0.3, x0 + GROUP_W - 0.3)

            # Strap the M1 gates below the row
            self.gate_strap(pair, fingers, -0.54, -0.18)
            gate = NETS[gate_side]["gate"]
            self.gate_stacks(pair, x0, gate)

        # Strap the M2 gates to VCAS, shared with the next pair
        if not pair.flipped:
            self.draw_vcas(pair)

        # Tie the dummies' gates
        for x in (self.x0 - GAP - DUMMY_W, self.x_end + GAP):
            fingers = [kit.gate_x(x, k) for k in range(DUMMY_FINGERS)]
            for y1, y2 in ((-0.54, -0.18), (R2 + 2.18, R2 + 2.58)):
                kit.gate_strap(self.top, fingers, *pair.span(y1, y2), bar=False)

    def gate_stacks(self, pair, x0, gate):
        """Via stacks from a Metal1 gate bar to its Metal3 trunk."""
        low, high = GATE_SLOTS[gate]
        if pair.flipped:
            # The pair's frame is mirrored, so the trunk slots swap in local y.
            other = GATE_SLOTS["INN" if gate == "INP" else "INP"]
            low, high = other
        via1 = -0.455
        via2 = (low + high) / 2 - VIA / 2
        xc = x0 + 0.60 + (0.60 if pair.flipped else 0.0)
        while xc <= x0 + GROUP_W - 0.60:
            pair.box("Via1", xc - 0.095, via1, xc + 0.095, via1 + VIA)
            pair.box("Via2", xc - 0.095, via2, xc + 0.095, via2 + VIA)
            # Grow short pads downwards to the Metal2 minimum area.
            top = max(via1, via2) + VIA + 0.05
            pair.box("Metal2", xc - 0.145, min(min(via1, via2) - 0.05, top - 0.52), xc + 0.145, top)
            xc += 1.20
        y1, y2 = pair.span(low, high)
        self.feed("Metal3", gate, y1, y2, x0 + 0.3, x0 + GROUP_W - 0.3)

    def draw_vcas(self, pair):
        T = R2 + ACTIVE_H
        fingers = [kit.gate_x(self.group_x(j), k)
                   for j in range(self.groups) for k in range(FINGERS)]
        self.gate_strap(pair, fingers, T + 0.18, T + 0.58)
        x = self.x0 + 0.60
        while x + VIA <= self.x_end - 0.60:
            pair.box("Via1", x, T + 0.285, x + VIA, T + 0.475)
            pair.box("Metal2", x - 0.18, T + 0.235, x + VIA + 0.18, T + 0.525)
            pair.box("Via2", x, T + 0.285, x + VIA, T + 0.475)
            x += 1.20
        pair.box("Metal3", self.x0 + 0.10, T + 0.14, self.x_end - 0.10, T + 0.62)
        self.vcas_lines.append(pair.span(T + 0.14, T + 0.62))

    # Ring, collectors and ports

    def draw_ring(self):
        left = self.x0 - GAP - DUMMY_W - 1.25
        right = self.x_end + GAP + DUMMY_W + 1.25
        low = self.pairs[0].span(-1.55, -0.80)
        high = self.pairs[-1].span(-1.55, -0.80)
        sides = [(left, low[0], right, low[1]), (left, high[0], right, high[1]),
                 (left, low[1], left + 0.75, high[0]), (right - 0.75, low[1], right, high[0])]
        for x1, y1, x2, y2 in sides:
            kit.box(self.top, "Activ", x1, y1, x2, y2)
            kit.box(self.top, "Metal1", x1, y1, x2, y2)
            kit.cut_array(self.top, "Cont", x1, y1, x2, y2, inset=0.10)
        kit.box(self.top, "pSD", left - 0.03, low[0] - 0.03, right + 0.03, low[1] + 0.03)
        kit.box(self.top, "pSD", left - 0.03, high[0] - 0.03, right + 0.03, high[1] + 0.03)
        kit.box(self.top, "pSD", left - 0.03, low[0], left + 0.78, high[1])
        kit.box(self.top, "pSD", right - 0.78, low[0], right + 0.03, high[1])

        # Tie the dummies to the ring with Metal1 plates
        kit.box(self.top, "Metal1", left, low[1], self.x0 - GAP - DUMMY_W + 1.25, high[0])
        kit.box(self.top, "Metal1", self.x_end + GAP + 0.07, low[1], right, high[0])
        middle = (left + right) / 2
        kit.port(self.top, "VSS", "Metal1", middle - 1.0, low[0], middle + 1.0, low[1])
        self.ring = (left, low[0], right, high[1])

    def collector(self, side, role):
        """Metal4 collector box for one role on one side (A left, B right)."""
        edge = self.x0 - 0.40
        for name, width in COLLECTORS:
            if name == role:
                break
            edge -= width + COLLECTOR_SPACE
        x1, x2 = edge - width, edge
        if side == "B":
            mirror = self.x0 + self.x_end
            x1, x2 = mirror - x2, mirror - x1
        return x1, x2

    def draw_collectors(self):
        extent = {}
        for (metal, net, y1, y2), (x1, x2) in sorted(self.wires.items()):
            side, role = next((s, r) for s, nets in NETS.items() for r, n in nets.items() if n == net)
            cx1, cx2 = self.collector(side, role)
            x1, x2 = min(x1, cx1), max(x2, cx2)
            kit.box(self.top, metal, x1, y1, x2, y2)
            if metal == "Metal2":
                kit.cut_array(self.top, "Via2", cx1, y1, cx2, y2)
                ym = (y1 + y2) / 2
                kit.box(self.top, "Metal3", cx1, ym - 0.18, cx2, ym + 0.18)
                kit.cut_array(self.top, "Via3", cx1, ym - 0.18, cx2, ym + 0.18)
            else:
                kit.cut_array(self.top, "Via3", cx1, y1, cx2, y2)
            low, high = extent.get(net, (y1, y2))
            extent[net] = (min(low, y1), max(high, y2))
        for net, (y1, y2) in extent.items():
            side, role = next((s, r) for s, nets in NETS.items() for r, n in nets.items() if n == net)
            x1, x2 = self.collector(side, role)
            kit.port(self.top, net, "Metal4", x1, y1, x2, y2)

        # Run VCAS up the middle to the top edge
        xc = self.group_x(self.groups // 2) - GAP / 2
        y1 = min(y for y, _ in self.vcas_lines)
        for a, b in self.vcas_lines:
            kit.cut_array(self.top, "Via3", xc - 0.25, a, xc + 0.25, b)
        kit.port(self.top, "VCAS", "Metal4", xc - 0.25, y1, xc + 0.25, self.ring[3])

    def draw(self):
        self.vcas_lines = []
        for index in range(len(PAIRS)):
            self.draw_pair(index)
        self.draw_ring()
        self.draw_collectors()
        return self.top


def draw(ly):
    return Core(ly).draw()
