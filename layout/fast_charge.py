# fast_charge layout
import klayout.db as db

import kit
from kit import box, place, port

# Switch and resistor geometry (um)
NMOS_X, NMOS_Y = -5.28, 2.0
PMOS_X, PMOS_Y = -4.76, 8.2
FINGER_H = 5.0
STRAP_X = -6.28           # outer GP/GN strap, Metal2
RB_X, RB_Y = -7.3, 8.0    # rppd body lower left
RB_L = 57.0
TRUNK = 0.5               # half width of the VB trunk on the axis


def gate_strap(cell, x0, fingers, y_edge, up):
    """Strap the gates on their top or bottom end; returns the Metal1 bar's y span."""
    y0 = y_edge + 0.18 if up else y_edge - 0.54
    kit.gate_strap(cell, [kit.gate_x(x0, k) for k in range(fingers)], y0, y0 + 0.36)
    return y0 + 0.05, y0 + 0.31


def strip_vias(cell, x0, strips, y0):
    """Two Via1 on each listed source/drain strip, from y0 up."""
    for k in strips:
        kit.strip_pad(cell, kit.strip_x(x0, k), y0 + 0.145, vias=2)


def half(ly):
    """One side (GP) left of the axis; the other side is its mirror image."""
    cell = ly.create_cell("fast_charge_side")

    # Place the switches and Rb
    nmos = kit.pcell(ly, "nmos", w="40u", l="0.13u", ng="8")
    pmos = kit.pcell(ly, "pmos", w="30u", l="0.13u", ng="6")
    rb = kit.pcell(ly, "rppd", w="0.5u", l=f"{RB_L}u")
    place(cell, nmos, NMOS_X, NMOS_Y)
    place(cell, pmos, PMOS_X, PMOS_Y)
    place(cell, rb, RB_X, RB_Y)

    # Join the NMOS gates (FC) below it and the PMOS gates (FCB) above it, out to the axis
    y1, y2 = gate_strap(cell, NMOS_X, 8, NMOS_Y, up=False)
    box(cell, "Metal1", NMOS_X, y1, 0.0, y2)
    y1, y2 = gate_strap(cell, PMOS_X, 6, PMOS_Y + FINGER_H, up=True)
    box(cell, "Metal1", PMOS_X, y1, 0.0, y2)

    # Strap the NMOS sources (VB) low and drains (GP) high
    strip_vias(cell, NMOS_X, [0, 2, 4, 6, 8], NMOS_Y + 0.2)
    box(cell, "Metal2", NMOS_X, NMOS_Y + 0.2, 0.0, NMOS_Y + 0.9)
    strip_vias(cell, NMOS_X, [1, 3, 5, 7], NMOS_Y + 4.1)
    box(cell, "Metal2", STRAP_X, NMOS_Y + 4.1, kit.strip_x(NMOS_X, 7) + 0.2, NMOS_Y + 4.8)

    # Strap the PMOS drains (GP) low and sources (VB) high
    strip_vias(cell, PMOS_X, [1, 3, 5], PMOS_Y + 0.2)
    box(cell, "Metal2", STRAP_X, PMOS_Y + 0.2, kit.strip_x(PMOS_X, 5) + 0.2, PMOS_Y + 0.9)
    strip_vias(cell, PMOS_X, [0, 2, 4, 6], PMOS_Y + 4.1)
    box(cell, "Metal2", PMOS_X, PMOS_Y + 4.1, 0.0, PMOS_Y + 4.8)

    # Join the drains and Rb's lower end (GP)
    box(cell, "Metal2", STRAP_X, NMOS_Y + 4.1, STRAP_X + 0.5, PMOS_Y + 0.9)
    rb_low = RB_Y - 0.28
    kit.cut(cell, "Via1", RB_X + 0.25, rb_low)
    box(cell, "Metal2", RB_X + 0.1, rb_low - 0.15, STRAP_X + 0.5, rb_low + 0.15)

    # Take Rb's upper end (VB) to the axis
    rb_high = RB_Y + RB_L + 0.28
    kit.cut(cell, "Via1", RB_X + 0.25, rb_high)
    box(cell, "Metal2", RB_X + 0.1, rb_high - 0.15, 0.0, rb_high + 0.15)
    return cell


def draw(ly):
    top = ly.create_cell("fast_charge")
    side = half(ly)
    place(top, side, 0, 0)
    top.insert(db.CellInstArray(side.cell_index(), db.Trans(db.Trans.M90)))

    # Run the VB trunk up the axis
    rb_high = RB_Y + RB_L + 0.28
    box(top, "Metal2", -TRUNK, NMOS_Y + 0.2, TRUNK, rb_high + 0.15)

    # Tie the n-well to VB between the PMOS pair
    well_y = PMOS_Y + 2.0
    place(top, kit.pcell(ly, "ntap1", w="1u", l="1u"), -0.5, well_y)
    kit.cut(top, "Via1", 0.0, well_y + 0.29)
    kit.cut(top, "Via1", 0.0, well_y + 0.71)
    well_x = -PMOS_X + 0.4
    box(top, "NWell", -well_x, PMOS_Y - 0.4, well_x, PMOS_Y + FINGER_H + 0.9)

    # Tie the substrate below the NMOS pair
    tap_x = -STRAP_X
    place(top, kit.pcell(ly, "ptap1", w=f"{2 * tap_x}u", l="1u"), -tap_x, 0.0)

    # Label the ports
    port(top, "VB", "Metal2", -TRUNK, rb_high - 0.15, TRUNK, rb_high + 0.15)
    port(top, "GP", "Metal2", STRAP_X, NMOS_Y + 5.2, STRAP_X + 0.5, NMOS_Y + 5.7)
    port(top, "GN", "Metal2", -STRAP_X - 0.5, NMOS_Y + 5.2, -STRAP_X, NMOS_Y + 5.7)
    port(top, "FC", "Metal1", -TRUNK, NMOS_Y - 0.49, TRUNK, NMOS_Y - 0.23)
    port(top, "FCB", "Metal1", -TRUNK, PMOS_Y + 5.23, TRUNK, PMOS_Y + 5.49)
    port(top, "VSS", "Metal1", -TRUNK, 0.1, TRUNK, 0.9)

    # Leave VDD on a stub: no device here uses it
    port(top, "VDD", "Metal2", -TRUNK, rb_high + 0.6, TRUNK, rb_high + 1.0)
    return top
