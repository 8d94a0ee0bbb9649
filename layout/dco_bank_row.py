"""Fine bank and range bank of dco_core, drawn as one row symmetric about the range switch."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import Pen, draw_alone  # noqa: E402


FINE_UNITS = 15

# unit sizes of dco_fine_bank
COUPLING_CAP = 10.35
VARACTOR_FINGER = 2.14
VARACTOR = dict(w=f"{6 * VARACTOR_FINGER:.2f}u", l="0.3u", ng="6")
# Bent resistors get legs a little under a quarter or a half of the schematic's length, because Magic adds
# 1.18 um for each bend and LVS compares lengths within 1%. The kit's model then reads them 1.3 to 1.7% short.
BIAS_RESISTOR = dict(w="0.5u", l="19.115u", b="3")
DRIVER_SIZES = ((0.3, 0.6, 1), (0.6, 1.2, 1))   # (nmos w, pmos w, pmos fingers) of xd1 and xd2

# sizes of dco_range_bank
RANGE_CAP = 14.7
RANGE_SWITCH = dict(w="100u", l="0.13u", ng="50")
RANGE_FINGERS = 50
RANGE_RESISTOR = dict(w="0.5u", l="8u", b="0")
RANGE_DRIVER_SIZES = ((2.0, 4.0, 2), (0.5, 1.0, 1))

# bias divider of dco_fine_bank
DIVIDER_TOP = dict(w="0.5u", l="6u", b="0")
DIVIDER_BOTTOM = dict(w="0.5u", l="16.41u", b="1")
DECOUPLING_CAP = 10.0

# row geometry: y is measured from the row's centre line, which is the mirror axis of every unit
UNIT_PITCH = 16.0
RANGE_WIDTH = 37.8
ROW_WIDTH = 2 * 8 * UNIT_PITCH + RANGE_WIDTH
SWITCH_X = 6.0
NMOS_TOP = -1.0
PMOS_BOTTOM = 1.0
RAIL = (3.8, 4.8)
VB_STRAP = (5.4, 6.4)
HALF_HEIGHT = 35.0
LINE = (30.0, 35.0)
CAP_Y = 11.0
DEVICE_Y = 7.5
THERM_X = (15.25, 15.55)
THERM_Y = (-0.15, 0.15)

# finger geometry of the kit's nmos and pmos PCells at l = 0.13 um
STRIP = (0.07, 0.23)
GATE = (0.34, 0.47)
FINGER_PITCH = 0.51
VARACTOR_PITCH = 0.68
POLY_END = 0.18


# inverter with its gate contact on the left and the drains joined across the centre line
def inverter(pen, x0, nmos_w, pmos_w, pmos_fingers):
    pen.pcell("pmos", x0, PMOS_BOTTOM, w=f"{pmos_w}u", l="0.13u", ng=str(pmos_fingers))
    pen.pcell("nmos", x0, NMOS_TOP - nmos_w, w=f"{nmos_w}u", l="0.13u", ng="1")

    # gate
    last_gate = x0 + GATE[0] + (pmos_fingers - 1) * FINGER_PITCH
    for finger in range(pmos_fingers):
        gate = x0 + GATE[0] + finger * FINGER_PITCH
        bottom = NMOS_TOP + POLY_END if finger == 0 else -0.15
        pen.box("gatpoly", gate, bottom, gate + 0.13, PMOS_BOTTOM - POLY_END)
    pen.box("gatpoly", x0 - 0.61, -0.15, last_gate + 0.13, 0.15)
    pen.box("cont", x0 - 0.54, -0.08, x0 - 0.38, 0.08)
    pen.box("metal1", x0 - 0.59, -0.2, x0 - 0.33, 0.2)

    # drains
    pen.box("metal1", x0 + 0.58, NMOS_TOP, x0 + 0.74, PMOS_BOTTOM)

    # sources to the rails
    for finger in range(0, pmos_fingers + 1, 2):
        strip = x0 + STRIP[0] + finger * FINGER_PITCH
        pen.box("metal1", strip, PMOS_BOTTOM, strip + 0.16, RAIL[0])
    pen.box("metal1", x0 + STRIP[0], NMOS_TOP, x0 + STRIP[0] + 0.16, -RAIL[0])

    return (x0 - 0.46, 0.0), (x0 + 0.66, 0.0)


# two inverters in a row, the first one's output on the second one's gate
def driver(pen, x0, sizes, spacing):
    first_in, first_out = inverter(pen, x0, *sizes[0])
    second_in, second_out = inverter(pen, x0 + spacing, *sizes[1])
    pen.box("metal1", first_out[0] - 0.08, -0.13, second_in[0] + 0.13, 0.13)
    return first_in, first_out, second_out


def taps(pen, ntap_x, ptap_x):
    for x in ntap_x:
        pen.pcell("ntap1", x, RAIL[0], w="1u", l="1u")
    for x in ptap_x:
        pen.pcell("ptap1", x, -RAIL[1], w="1u", l="1u")


# A control wire crosses tn and runs beside the n-halves, so it gets a mirror image on vdd above the axis.
# Both are quiet at the oscillation, which keeps tp and tn loaded alike.
def balance(pen, x):
    pen.via_stack("Metal1", "Metal3", x, sum(RAIL) / 2)
    pen.box("metal3", x - 0.15, sum(RAIL) / 2, x + 0.15, HALF_HEIGHT)


# one half of a fine unit, drawn for tp and mirrored for tn
def fine_half(pen, sd_x):
    # coupling cap, top plate up to the line
    cap_x = 4.4
    pen.pcell("cmim", cap_x, CAP_Y, w=f"{COUPLING_CAP}u", l=f"{COUPLING_CAP}u")
    pen.box("topmetal1", cap_x - 0.04, CAP_Y + COUPLING_CAP - 0.5, cap_x + COUPLING_CAP + 0.04, LINE[0])

    # varactor, every strip on sd
    varactor_x, varactor_y = 5.2, 7.2
    pen.pcell("nmos", varactor_x, varactor_y, **VARACTOR)
    strips = [varactor_x + STRIP[0] + 0.08 + k * VARACTOR_PITCH for k in range(7)]
    middle = varactor_y + VARACTOR_FINGER / 2
    for strip in strips:
        pen.via1(strip, middle)
    pen.box("metal2", sd_x - 0.15, middle - 0.2, strips[-1] + 0.145, middle + 0.2)
    pen.box("metal2", sd_x - 0.15, 0.0, sd_x + 0.15, middle + 0.2)

    # varactor gate bar, up to the cap's bottom plate
    gate_first = varactor_x + 0.34
    gate_last = varactor_x + 0.34 + 5 * VARACTOR_PITCH + 0.3
    bar = varactor_y + VARACTOR_FINGER + POLY_END
    pen.box("gatpoly", gate_first, bar, gate_last, bar + 0.32)
    for k in range(6):
        centre = gate_first + 0.15 + k * VARACTOR_PITCH
        pen.box("cont", centre - 0.08, bar + 0.08, centre + 0.08, bar + 0.24)
    pen.box("metal1", gate_first, bar + 0.03, gate_last, bar + 0.29)
    pen.box("metal1", 7.05, bar + 0.03, 7.75, bar + 0.92)
    pen.via_stack("Metal1", "Metal5", 7.4, bar + 0.61, 2, 2)
    pen.box("metal5", 7.05, bar + 0.3, 7.75, CAP_Y - 0.5)

    # bias resistor, both ends at the bottom
    resistor_x = 1.0
    pen.pcell("rppd", resistor_x, DEVICE_Y, **BIAS_RESISTOR)
    vb_end = (resistor_x + 0.25, DEVICE_Y - 0.28)
    vg_end = (resistor_x + 2.29, DEVICE_Y - 0.30)
    pen.box("metal1", vg_end[0] - 0.23, vg_end[1] - 0.15, 4.6, vg_end[1] + 0.15)
    pen.box("metal1", 4.3, vg_end[1] - 0.15, 4.6, bar + 0.29)
    pen.box("metal1", 4.3, bar + 0.03, gate_first, bar + 0.29)
    pen.box("metal1", vb_end[0] - 0.23, VB_STRAP[0] + 0.1, vb_end[0] + 0.23, vb_end[1] + 0.15)
    pen.via_stack("Metal1", "Metal4", vb_end[0], sum(VB_STRAP) / 2, 1, 2)


def fine_unit(pen, therm_pin_y):
    """One fine unit in a column UNIT_PITCH wide; returns the therm pin box in the pen's frame."""
    # middle band: driver, taps and well
    pen.box("nwell", 0.6, PMOS_BOTTOM - 0.31, 4.5, RAIL[1] + 0.24)
    therm_in, _, sd = driver(pen, 1.2, DRIVER_SIZES, 2.0)
    taps(pen, [2.0], [2.0, 7.0, 12.0])
    pen.via1(sd[0], sd[1])

    # therm on Metal3, in along the column's edge
    pen.via_stack("Metal1", "Metal3", therm_in[0], therm_in[1])
    pen.box("metal3", therm_in[0] - 0.15, THERM_Y[0], THERM_X[1], THERM_Y[1])
    pen.box("metal3", THERM_X[0], therm_pin_y, THERM_X[1], THERM_Y[1])
    balance(pen, sum(THERM_X) / 2)

    fine_half(pen, sd[0])
    fine_half(pen.moved(db.DTrans.M0), sd[0])
    return db.DBox(THERM_X[0], therm_pin_y, THERM_X[1], therm_pin_y + 0.5)


# range switch and its caps, resistors and driver; the switch's centre is the row's centre line
def range_column(pen, band_pin_y):
    # driver, band on Metal3 straight up from the row's bottom edge
    pen.box("nwell", 0.3, PMOS_BOTTOM - 0.31, 5.0, RAIL[1] + 0.24)
    band_in, gate_out, bias_out = driver(pen, 1.2, RANGE_DRIVER_SIZES, 2.2)
    taps(pen, [3.0], [2.0, 10.0, 18.0, 26.0, 34.0])
    pen.via_stack("Metal1", "Metal3", band_in[0], band_in[1])
    pen.box("metal3", band_in[0] - 0.15, band_pin_y, band_in[0] + 0.15, 0.1)
    balance(pen, band_in[0])

    # switch with its gate bar on top
    length = RANGE_FINGERS * FINGER_PITCH + 0.3
    pen.pcell("nmos", SWITCH_X, -1.0, **RANGE_SWITCH)
    gate_first = SWITCH_X + GATE[0]
    gate_last = SWITCH_X + GATE[0] + (RANGE_FINGERS - 1) * FINGER_PITCH + 0.13
    bar = 1.0 + POLY_END
    pen.box("gatpoly", gate_first - 0.1, bar, gate_last + 0.1, bar + 0.32)
    for finger in range(RANGE_FINGERS):
        centre = gate_first + 0.065 + finger * FINGER_PITCH
        pen.box("cont", centre - 0.08, bar + 0.08, centre + 0.08, bar + 0.24)
    pen.box("metal1", gate_first - 0.1, bar + 0.03, gate_last + 0.1, bar + 0.29)

    # gate from the driver on Metal3
    gate_y = bar + 0.16
    pen.via_stack("Metal1", "Metal3", gate_out[0] + 0.55, gate_out[1])
    pen.box("metal3", gate_out[0] + 0.4, -0.1, gate_out[0] + 0.7, gate_y + 0.15)
    pen.box("metal3", gate_out[0] + 0.4, gate_y - 0.15, gate_first + 0.6, gate_y + 0.15)
    pen.via_stack("Metal1", "Metal3", gate_first + 0.45, gate_y)

    # plates: even strips on xp above the axis, odd strips on xn below
    # Only Metal2 and Metal5 run the switch's length, 1 um apart, to keep the off state's xp to xn
    # capacitance low; Metal3 and Metal4 are pads at the vias.
    centre_x = SWITCH_X + length / 2
    for side, sign in ((0, 1), (1, -1)):
        half = pen if sign > 0 else pen.moved(db.DTrans.M0)
        for strip in range(side, RANGE_FINGERS + 1, 2):
            x = SWITCH_X + STRIP[0] + 0.08 + strip * FINGER_PITCH
            half.via1(x, 0.7)
        half.box("metal2", SWITCH_X, 0.5, SWITCH_X + length, 0.9)
        for k in range(25):
            x = SWITCH_X + 0.5 + k * 1.02
            for via in ("via2", "via3", "via4"):
                half.box(via, x - 0.095, 0.605, x + 0.095, 0.795)
            for name in ("metal3", "metal4"):
                half.box(name, x - 0.19, 0.51, x + 0.19, 0.89)
        half.box("metal5", SWITCH_X, 0.5, SWITCH_X + length, CAP_Y)

        # cap
        cap_x = centre_x - RANGE_CAP / 2
        half.pcell("cmim", cap_x, CAP_Y, w=f"{RANGE_CAP}u", l=f"{RANGE_CAP}u")
        half.box("topmetal1", cap_x + 0.07, CAP_Y + RANGE_CAP - 0.5, cap_x + RANGE_CAP - 0.07, LINE[0])

        # plate resistor, bias at the bottom end
        resistor_x = bias_out[0] - 0.25
        half.pcell("rppd", resistor_x, DEVICE_Y, **RANGE_RESISTOR)
        half.via1(bias_out[0], DEVICE_Y - 0.28)
        half.box("metal2", bias_out[0] - 0.15, 0.0, bias_out[0] + 0.15, DEVICE_Y - 0.13)
        top_end = DEVICE_Y + 8.0 + 0.28
        half.box("metal1", resistor_x + 0.02, top_end - 0.15, resistor_x + 0.48, top_end + 0.7)
        half.via_stack("Metal1", "Metal5", bias_out[0], top_end + 0.35, 2, 2)
        half.box("metal5", bias_out[0] - 0.35, top_end, cap_x, top_end + 0.7)
    pen.via1(bias_out[0], 0.0)


# vdd to vb to vss divider with the vb decoupling cap, at the row's left end
def divider_column(pen):
    taps(pen, [], [2.0, 7.0, 12.0])

    # vdd to vb
    pen.pcell("rppd", 1.0, DEVICE_Y, **DIVIDER_TOP)
    pen.box("metal1", 1.02, RAIL[1] - 0.1, 1.48, DEVICE_Y - 0.13)
    top_end = DEVICE_Y + 6.0 + 0.28
    pen.box("metal1", 1.02, top_end - 0.15, 1.48, top_end + 0.55)
    pen.via_stack("Metal1", "Metal4", 1.25, top_end + 0.2, 1, 2)

    # vb to vss
    pen.pcell("rppd", 4.0, DEVICE_Y, **DIVIDER_BOTTOM)
    pen.box("metal1", 4.02, VB_STRAP[0] + 0.1, 4.48, DEVICE_Y - 0.13)
    pen.via_stack("Metal1", "Metal4", 4.25, sum(VB_STRAP) / 2, 1, 2)
    pen.via1(4.93, DEVICE_Y - 0.3, 0.36)
    pen.box("metal2", 4.78, -RAIL[1] + 0.2, 5.08, DEVICE_Y - 0.12)
    pen.via1(4.93, -RAIL[0] - 0.5, 0.36)

    # decoupling cap below the axis, top plate on vb
    cap_x = 4.4
    pen.pcell("cmim", cap_x, -CAP_Y - DECOUPLING_CAP, w=f"{DECOUPLING_CAP}u", l=f"{DECOUPLING_CAP}u")
    pen.box("topmetal1", 0.4, -CAP_Y - 6.0, cap_x + 1.0, -CAP_Y - 4.0)
    pen.via_stack("Metal4", "TopMetal1", 1.25, -CAP_Y - 5.0)
    pen.box("metal4", 0.9, -CAP_Y - 5.2, 1.6, top_end + 0.55)
    pen.box("metal5", 8.0, -RAIL[0] - 0.2, 9.0, -CAP_Y + 0.5)
    pen.via_stack("Metal1", "Metal5", 8.5, -sum(RAIL) / 2, 2, 2)


def draw_bank_row(layout, cell, origin=(0.0, 0.0)):
    """draw_bank_row(layout, cell, origin=(x, y)) -> {pin: (layer, DBox)}, in um, with the row centred on origin.

    tp, tn, vdd, vss and vb are whole lines along the row; therm0..therm14 and band are the Metal3 wire
    ends on the row's bottom edge. The row is ROW_WIDTH wide and 2 * HALF_HEIGHT high.
    """
    left = -ROW_WIDTH / 2
    pen = Pen(layout, cell, db.DTrans(origin[0], origin[1]))
    pins = {}
    bottom = -HALF_HEIGHT

    # columns: divider and seven units on the left, mirrored, the range switch, eight units on the right
    # Units alternate sides in therm order, so the units switched on keep their centroid within half a
    # pitch of the centre line at every code.
    range_left = -RANGE_WIDTH / 2
    range_pen = pen.moved(db.DTrans(range_left, 0.0))
    range_column(range_pen, bottom)
    pins["band"] = ("metal3", db.DBox(range_left + 0.59, bottom, range_left + 0.89, bottom + 0.5))

    for index in range(FINE_UNITS):
        place = index // 2
        if index % 2 == 0:
            x = RANGE_WIDTH / 2 + place * UNIT_PITCH
            column = db.DTrans(x, 0.0)
        else:
            x = range_left - place * UNIT_PITCH
            column = db.DTrans(x, 0.0) * db.DTrans.M90
        therm = fine_unit(pen.moved(column), bottom)
        pins[f"therm{index}"] = ("metal3", therm.transformed(column))

    divider_right = range_left - 7 * UNIT_PITCH
    divider_column(pen.moved(db.DTrans(divider_right - UNIT_PITCH, 0.0)))

    # lines and straps along the row
    right = -left
    for sign, name in ((1, "tp"), (-1, "tn")):
        y1, y2 = sorted((LINE[0] * sign, LINE[1] * sign))
        pen.box("topmetal1", left, y1, right, y2)
        pins[name] = ("topmetal1", db.DBox(left, y1, right, y2))
        y1, y2 = sorted((VB_STRAP[0] * sign, VB_STRAP[1] * sign))
        pen.box("metal4", left, y1, right, y2)
    pen.box("metal1", left, RAIL[0], right, RAIL[1])
    pen.box("metal1", left, -RAIL[1], right, -RAIL[0])
    pins["vdd"] = ("metal1", db.DBox(left, RAIL[0], right, RAIL[1]))
    pins["vss"] = ("metal1", db.DBox(left, -RAIL[1], right, -RAIL[0]))
    pins["vb"] = ("metal4", db.DBox(left, VB_STRAP[0], right, VB_STRAP[1]))

    return {name: (layer, box.moved(db.DVector(origin[0], origin[1]))) for name, (layer, box) in pins.items()}


def main():
    # vb is internal to the fine bank, so it gets no label
    ports = ["band"] + [f"therm{index}" for index in range(FINE_UNITS)] + ["tp", "tn", "vdd", "vss"]
    draw_alone("dco_bank_row", draw_bank_row, ports, longest=2.0)


if __name__ == "__main__":
    main()
