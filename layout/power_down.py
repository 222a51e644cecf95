# power_down layout
import kit
from kit import box, place, port

# Switch row below the two VCAS capacitors (um)
ROW_Y = 2.0               # Activ bottom of every switch
GATE_Y = ROW_Y + 1.18     # top end of the 1 um gates
CAP = 40.0
CAP_Y = 6.8               # MIM bottom of the lower capacitor
CAP_PITCH = CAP + 1.2     # Metal5 plates abut
TAP_X1, TAP_X2 = -9.0, 4.7
STACK_VSS_X = -8.4
WELL_X1 = 5.5
PMOS_X = 6.0
PAIR_X = 1.0              # GP and GN pull-downs start this far from the axis
ACTIV_1U = 0.81           # Activ width of a one-finger switch


def gate_contacts(cell, x0, fingers):
    """Poly strap with a contact on each gate; returns its x span."""
    gates = [kit.gate_x(x0, k) for k in range(fingers)]
    return kit.gate_strap(cell, gates, GATE_Y, GATE_Y + 0.36, bar=False)


def drain_pad(cell, x):
    """Via1 on a drain strip and a Metal2 pad for its port."""
    kit.strip_pad(cell, x, ROW_Y + 0.5)
    box(cell, "Metal2", x - 0.15, ROW_Y, x + 0.15, ROW_Y + 1.0)
    return x - 0.15, ROW_Y, x + 0.15, ROW_Y + 1.0


def to_rail(cell, x):
    """Run a source strip down to the tap row below."""
    box(cell, "Metal1", x - 0.08, 0.5, x + 0.08, ROW_Y)


def draw(ly):
    top = ly.create_cell("power_down")
    nmos_1u = kit.pcell(ly, "nmos", w="1u", l="0.13u", ng="1")
    pmos_1u = kit.pcell(ly, "pmos", w="1u", l="0.13u", ng="1")
    nmos_2u = kit.pcell(ly, "nmos", w="2u", l="0.13u", ng="2")

    # Place the gate pull-downs mirrored about the axis, drains outward
    pads = {}
    gp_x = -PAIR_X - ACTIV_1U
    place(top, nmos_1u, gp_x, ROW_Y)
    pads["GP"] = drain_pad(top, kit.strip_x(gp_x, 0))
    to_rail(top, kit.strip_x(gp_x, 1))
    place(top, nmos_1u, PAIR_X, ROW_Y)
    pads["GN"] = drain_pad(top, kit.strip_x(PAIR_X, 1))
    to_rail(top, kit.strip_x(PAIR_X, 0))
    gate_spans = [gate_contacts(top, gp_x, 1), gate_contacts(top, PAIR_X, 1)]

    # Place the VB and NGATE pull-downs to the left
    for name, x0 in (("VB", -4.0), ("NGATE", -6.2)):
        place(top, nmos_1u, x0, ROW_Y)
        pads[name] = drain_pad(top, kit.strip_x(x0, 0))
        to_rail(top, kit.strip_x(x0, 1))
        gate_spans.append(gate_contacts(top, x0, 1))

    # Place the VCAS pull-down (two 1 um fingers) to the right
    vcas_x = 2.9
    place(top, nmos_2u, vcas_x, ROW_Y)
    pads["VCAS"] = drain_pad(top, kit.strip_x(vcas_x, 1))
    to_rail(top, kit.strip_x(vcas_x, 0))
    to_rail(top, kit.strip_x(vcas_x, 2))
    gate_spans.append(gate_contacts(top, vcas_x, 2))

    # Join the NMOS gates (ENB)
    enb_x1 = min(s[0] for s in gate_spans)
    enb_x2 = max(s[1] for s in gate_spans)
    box(top, "Metal1", enb_x1, GATE_Y + 0.05, enb_x2, GATE_Y + 0.31)

    # Tie the substrate below the NMOS row
    place(top, kit.pcell(ly, "ptap1", w=f"{TAP_X2 - TAP_X1}u", l="1u"), TAP_X1, 0.0)

    # Place the PGATE pull-up over its own VDD well tap
    place(top, pmos_1u, PMOS_X, ROW_Y)
    pads["PGATE"] = drain_pad(top, kit.strip_x(PMOS_X, 1))
    to_rail(top, kit.strip_x(PMOS_X, 0))
    en_x1, en_x2 = gate_contacts(top, PMOS_X, 1)
    en_x1, en_x2 = en_x1 - 0.1, en_x2 + 0.1
    box(top, "Metal1", en_x1, GATE_Y + 0.05, en_x2, GATE_Y + 0.31)
    place(top, kit.pcell(ly, "ntap1", w="1u", l="1u"), PMOS_X - 0.1, 0.0)
    box(top, "NWell", WELL_X1, -0.4, PMOS_X + 1.4, GATE_Y + 0.7)

    # Stack the capacitors above the row; their Metal5 plates (VSS) abut
    cap = kit.pcell(ly, "cmim", w=f"{CAP}u", l=f"{CAP}u")
    for i in range(2):
        place(top, cap, -CAP / 2, CAP_Y + i * CAP_PITCH)

    # Join the top plates (VCAS) into one TopMetal1 sheet
    box(top, "TopMetal1", -CAP / 2 + 0.47, CAP_Y + 0.47, CAP / 2 - 0.47, CAP_Y + CAP_PITCH + CAP - 0.47)

    # Take VCAS down to its pull-down
    vcas_pad_x = kit.strip_x(vcas_x, 1)
    stack_y = CAP_Y - 0.6 - 1.0 - 1.05
    place(top, kit.via_stack(ly, "Metal2", "TopMetal1", vn_columns=2, vn_rows=2,
                         vt1_columns=2, vt1_rows=2), vcas_pad_x, stack_y)
    box(top, "Metal2", vcas_pad_x - 0.35, ROW_Y, vcas_pad_x + 0.35, stack_y)
    box(top, "TopMetal1", vcas_pad_x - 1.05, stack_y, vcas_pad_x + 1.05, CAP_Y + 1.0)

    # Take the bottom plates down to the tap row (VSS)
    place(top, kit.via_stack(ly, "Metal1", "Metal5"), STACK_VSS_X, 0.5)
    box(top, "Metal5", STACK_VSS_X - 0.4, 0.19, STACK_VSS_X + 0.4, CAP_Y)

    # Label the ports
    for name, shape in pads.items():
        port(top, name, "Metal2", *shape)
    port(top, "ENB", "Metal1", -0.3, GATE_Y + 0.05, 0.3, GATE_Y + 0.31)
    port(top, "EN", "Metal1", en_x1, GATE_Y + 0.05, en_x2, GATE_Y + 0.31)
    port(top, "VSS", "Metal1", -0.5, 0.1, 0.5, 0.9)
    port(top, "VDD", "Metal1", PMOS_X - 0.02, 0.1, PMOS_X + 0.82, 0.9)
    return top
