#!/usr/bin/env python3
"""Layout of cds_core: MIM unit array, network switches with their drivers, and the OTA below them."""

import argparse
import pathlib

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "boundary": (235, 4),
}
LABEL_LAYERS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

NETWORK_PORTS = ["col", "sum", "input_plate", "cfb", "out", "vcm", "vcm_hold", "vcm_quiet",
                 "range1", "range0", "az", "in_track", "cf_reset", "fb", "vh", "vdd", "vss"]
CORE_PORTS = ["col", "ota_out", "out", "vcm", "vcm_quiet", "range1", "range0", "az", "in_track",
              "cf_reset", "fb", "vh", "vbp", "vcasp", "vcasn", "vabp", "vabn", "vdd", "vss"]
INNER_NETS = ["sum", "input_plate", "cfb", "vcm_hold"]
BIAS_LINES = ["vbp", "vcasp", "vcasn", "vabp", "vabn"]

# MIM unit: 0.25 pF at w = l = 11.03 um
CAP = 11.03
# Cf 10 nm a side larger than a unit: it centres the extracted gain-4 ratio
# with the output's share on the held input within 0.05 %. The two range
# groups' cfb runs added 0.19 fF onto vcm_hold, which 11.035 no longer covered.
CF_SIDE = 11.04
PITCH_X = CAP + 2.4
PITCH_Y = CAP + 2.6         # room for the via tab on the south side of each plate
TAB = 0.8                   # met3 below the capm that carries via2 or the dummy tie

# transistor geometry
SD = 0.565                  # diffusion from gate centre to its edge
CONTACT = 0.42              # gate centre to source and drain contact column
GATE_PAD = 0.4              # diffusion edge to gate contact centre
LOWER_Y = 1.0               # first phase track, between the substrate tap and the devices
NMOS_Y = 2.5                # bottom of every nmos diffusion
WELL_Y = 2.0
PMOS_Y = 3.34               # bottom of every pmos diffusion
TAP_HEIGHT = 0.41
TRACK_PITCH = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """A gdstk cell plus the vertical met2 runs, kept to check them for shorts."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.verticals = []

    def rect(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer_number, datatype=datatype))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        layer_number, texttype = LABEL_LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number,
                                  texttype=texttype))

    def vertical(self, net, x, y0, y1, width):
        self.rect("met2", x - width / 2, y0, x + width / 2, y1)
        self.verticals.append((net, x - width / 2, x + width / 2, min(y0, y1), max(y0, y1)))

    def check_verticals(self):
        runs = self.verticals
        for i, (net, left, right, bottom, top) in enumerate(runs):
            for other, left2, right2, bottom2, top2 in runs[i + 1:]:
                if net == other:
                    continue
                if left < right2 + 0.14 and left2 < right + 0.14 \
                        and bottom < top2 + 0.14 and bottom2 < top + 0.14:
                    raise SystemExit(f"met2 runs of {net} and {other} touch near x = {left:.2f}")


# Contacts and via stacks

def li_to_met2(cv, x, y):
    """mcon, met1 pad and via1 on a li point, leaving met2 to the caller."""
    cv.square("mcon", x, y, 0.17)
    cv.rect("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)
    cv.square("via", x, y, 0.15)


def via_array(cv, layer, x0, y0, x1, y1, size, space):
    """Fill a box with cuts, centred, at the minimum pitch."""
    pitch = size + space
    columns = int((x1 - x0 + space) / pitch)
    rows = int((y1 - y0 + space) / pitch)
    start_x = x0 + (x1 - x0 - (columns * pitch - space)) / 2 + size / 2
    start_y = y0 + (y1 - y0 - (rows * pitch - space)) / 2 + size / 2
    for i in range(columns):
        for j in range(rows):
            cv.square(layer, start_x + i * pitch, start_y + j * pitch, size)


def drop_to_met1(cv, net, x, y_top, y_track, width=0.8):
    """met2 from y_top down to a met1 track, with one via1 on the track."""
    cv.vertical(net, x, y_track - 0.16, y_top, width)
    cv.square("via", x, y_track, 0.15)


# Devices

def mos(cv, x, w, l, kind, drain, gate, source, spread=0.0):
    """One transistor, diffusion left edge at x, gate contact below the diffusion.

    Returns the gate point, whose met2 run goes down to the phase tracks, and the
    source and drain points, whose runs go up. spread moves the source and drain
    runs that much further out, to keep a sensitive pair apart.
    """
    y = PMOS_Y if kind.startswith("p") else NMOS_Y
    gx = x + SD + spread
    cv.rect("diff", gx - SD, y, gx + SD, y + w)

    pad_y = y - GATE_PAD
    half = max(l, 0.33) / 2
    cv.rect("poly", gx - l / 2, pad_y, gx + l / 2, y + w + 0.13)
    cv.rect("poly", gx - half, pad_y - 0.165, gx + half, pad_y + 0.165)
    cv.square("licon", gx, pad_y, 0.17)
    cv.square("npc", gx, pad_y, 0.37)
    cv.rect("li", gx - 0.085, pad_y - 0.175, gx + 0.085, pad_y + 0.175)
    li_to_met2(cv, gx, pad_y)

    contacts = max(1, int((w - 0.29) / 0.36) + 1)
    first = y + w / 2 - (contacts - 1) * 0.18
    last = first + (contacts - 1) * 0.36
    runs = []
    for side in (-1, 1):
        cx = gx + side * CONTACT
        rx = cx + side * spread
        for k in range(contacts):
            cv.square("licon", cx, first + k * 0.36, 0.17)
            cv.square("mcon", cx, first + k * 0.36, 0.17)
            cv.square("via", rx, first + k * 0.36, 0.15)
        cv.rect("li", cx - 0.085, first - 0.175, cx + 0.085, last + 0.175)
        cv.rect("met1", min(cx, rx) - 0.13, first - 0.17, max(cx, rx) + 0.13, last + 0.17)
        runs.append(rx)

    if kind.endswith("lvt"):
        cv.rect("lvtn", gx - SD - 0.18, y - 0.18, gx + SD + 0.18, y + w + 0.18)
    return {"gate": (gate, gx, pad_y + 0.17),
            "gate_high": (gate, gx, pad_y - 0.17),
            "source": (source, runs[0], first - 0.17),
            "drain": (drain, runs[1], first - 0.17),
            "source_low": (source, runs[0], last + 0.17)}


def tap_strip(cv, x0, x1, y, implant, net, stubs):
    """A tap with contacts along it and met2 stubs at the given x."""
    middle = y + TAP_HEIGHT / 2
    cv.rect("tap", x0, y, x1, y + TAP_HEIGHT)
    cv.rect(implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_HEIGHT + 0.125)
    count = int((x1 - x0 - 0.17) / 0.5) + 1
    start = x0 + (x1 - x0 - (count - 1) * 0.5) / 2
    for k in range(count):
        cv.square("licon", start + k * 0.5, middle, 0.17)
    cv.rect("li", start - 0.165, middle - 0.12, start + (count - 1) * 0.5 + 0.165, middle + 0.12)
    points = []
    for x in stubs:
        li_to_met2(cv, x, middle)
        points.append((net, x, middle - 0.17))
    return points


# Capacitor array

def mim_unit(cv, x, y, lanes=(), tie=None, size=CAP):
    """One cap_mim_m3_1 of size x size um with capm's lower left at (x, y).

    lanes: x of the met2 runs that this unit's bottom plate drops to through via2.
    tie: "south" or "north" ties both plates together through via3 (dummy units).
    """
    cv.rect("capm", x, y, x + size, y + size)
    north = TAB - 0.2 if tie == "north" else 0.0
    cv.rect("met3", x - 0.2, y - TAB, x + size + 0.2, y + size + 0.2 + north)
    # Top plate contacted along a centre cross only. Magic counts met4 over the
    # capm as extra met4 to met3 capacitance, so a full plate would add about
    # 10 fF to every unit that the cap model already holds.
    middle_x, middle_y = snap(x + size / 2), snap(y + size / 2)
    count = int((size - 0.2) / 0.4)
    first = snap((size - (count - 1) * 0.4) / 2)
    for i in range(count):
        for j in range(count):
            if abs(i - count // 2) <= 1 or abs(j - count // 2) <= 1:
                cv.square("via3", x + first + i * 0.4, y + first + j * 0.4, 0.2)
    cv.rect("met4", x + 0.12, middle_y - 0.6, x + size - 0.12, middle_y + 0.6)
    cv.rect("met4", middle_x - 0.6, y + 0.12, middle_x + 0.6, y + size - 0.12)

    for lane in lanes:
        for dx in (-0.2, 0.2):
            cv.square("via2", lane + dx, y - 0.5, 0.2)

    if tie:
        tab_y = y - 0.5 if tie == "south" else y + size + 0.5
        for k in range(8):
            cv.square("via3", middle_x - 1.4 + k * 0.4, tab_y, 0.2)
        cv.rect("met4", middle_x - 1.6, min(tab_y - 0.2, middle_y), middle_x + 1.6,
                max(tab_y + 0.2, middle_y))


# C_vh, one plate of four units' area: (10 + 0.15) x (49.11 + 0.15) um
HOLD_W = 10.0
HOLD_L = 49.11


def hold_capacitor(cv, x, y, exit_x):
    """C_vh with its capm's lower left at (x, y); returns a point on its bottom plate.

    The top plate (vcm_hold) leaves downwards on met4 at exit_x, past the bottom
    plate's edge, and reaches met2 there. The bottom plate (vcm_quiet) is a port
    on met3.
    """
    cv.rect("capm", x, y, x + HOLD_W, y + HOLD_L)
    cv.rect("met3", x - 0.2, y - 0.2, x + HOLD_W + 0.2, y + HOLD_L + 0.2)
    columns = int((HOLD_W - 0.2) / 0.4)
    rows = int((HOLD_L - 0.2) / 0.4)
    first_x = (HOLD_W - (columns - 1) * 0.4) / 2
    first_y = (HOLD_L - (rows - 1) * 0.4) / 2
    for i in range(columns):
        for j in range(rows):
            if abs(i - columns // 2) <= 1 or abs(j - rows // 2) <= 1:
                cv.square("via3", x + first_x + i * 0.4, y + first_y + j * 0.4, 0.2)
    middle_x = x + first_x + (columns // 2) * 0.4
    middle_y = y + first_y + (rows // 2) * 0.4
    cv.rect("met4", x + 0.12, middle_y - 0.6, x + HOLD_W - 0.12, middle_y + 0.6)
    cv.rect("met4", middle_x - 0.6, y + 0.12, middle_x + 0.6, y + HOLD_L - 0.12)

    # the exit pad keeps 1.2 um from the bottom plate (capm.2b)
    exit_y = y - 2.0
    cv.rect("met4", exit_x - 0.45, exit_y - 0.45, exit_x + 0.45, y + 1.0)
    cv.rect("met4", exit_x - 0.45, y + 0.12, middle_x + 0.6, y + 1.0)
    via_array(cv, "via3", exit_x - 0.4, exit_y - 0.4, exit_x + 0.4, exit_y + 0.4, 0.2, 0.2)
    cv.rect("met3", exit_x - 0.45, exit_y - 0.45, exit_x + 0.45, exit_y + 0.45)
    via_array(cv, "via2", exit_x - 0.4, exit_y - 0.4, exit_x + 0.4, exit_y + 0.4, 0.2, 0.2)
    return x + 1.0, y + HOLD_L - 2.0


def draw_array(cv, x0, y0):
    """Eight units and sixteen dummies on a 5 x 5 grid; returns exit points below it.

    The 3 x 3 centre holds Cf in the middle, Cin above and below it and at two
    opposite corners, r1 left of Cf, r2 and r3 on the right, and a dummy in the
    top left corner. Cin's centroid sits exactly on Cf, so the gain-4 ratio is
    common-centroid. Cf with r1 (gain 2) has its centroid half a pitch left of
    the centre, and Cf with all three (gain 1) a quarter pitch right and down.
    The three top-plate nets stay on met4 without crossing: sum runs up the
    middle column and out to its two corners, r1_top leaves down the gap on the
    left of its unit and r23_top down the gap on the right of its two. A ring of
    dummies gives every active unit the same neighbours on all sides.
    """
    def corner(i, j):
        return x0 + (i + 2) * PITCH_X, y0 + (j + 2) * PITCH_Y

    def lane(i, name):
        x, _ = corner(i, 0)
        return {"a": x + 2.0, "b": x + CAP - 2.0}[name]

    roles = {(0, 0): "cfb", (0, 1): "input_plate", (0, -1): "input_plate",
             (1, 1): "input_plate", (-1, -1): "input_plate",
             (-1, 0): "r1_bottom", (1, 0): "r23_bottom", (1, -1): "r23_bottom"}
    # bottom plates reach the switches through met2 lanes under the array
    lanes = {("input_plate", -1): "b", ("r1_bottom", -1): "a",
             ("input_plate", 0): "a", ("cfb", 0): "b",
             ("input_plate", 1): "b", ("r23_bottom", 1): "a"}

    for i in range(-2, 3):
        for j in range(-2, 3):
            x, y = corner(i, j)
            net = roles.get((i, j))
            if net:
                mim_unit(cv, x, y, lanes=[lane(i, lanes[(net, i)])],
                         size=CF_SIDE if net == "cfb" else CAP)
            elif (i, j) == (-2, -2):
                mim_unit(cv, x, y, lanes=[lane(i, "a")], tie="south")
            else:
                mim_unit(cv, x, y, tie="north" if j == 2 else "south")

    # dummy plates joined on met3 into one vss ring
    dummies = [(i, j) for i in range(-2, 3) for j in range(-2, 3) if (i, j) not in roles]
    for i, j in dummies:
        x, y = corner(i, j)
        if (i + 1, j) in dummies:
            cv.rect("met3", x + CAP, y + 2.0, x + PITCH_X, y + CAP - 2.0)
        if (i, j + 1) in dummies:
            cv.rect("met3", x + 2.0, y + CAP, x + CAP - 2.0, y + PITCH_Y - 0.2)

    # Every active unit has met4 crossing its own plate edge on all four sides,
    # so each sees the same top-to-bottom fringe, whether a bridge or a stub.
    for i, j in roles:
        x, y = corner(i, j)
        cv.rect("met4", x - 0.4, y + CAP / 2 - 0.5, x + 1, y + CAP / 2 + 0.5)
        cv.rect("met4", x + CAP - 1, y + CAP / 2 - 0.5, x + CAP + 0.4, y + CAP / 2 + 0.5)
        cv.rect("met4", x + CAP / 2 - 0.5, y - TAB - 0.2, x + CAP / 2 + 0.5, y + 1)
        cv.rect("met4", x + CAP / 2 - 0.5, y + CAP - 1, x + CAP / 2 + 0.5, y + CAP + 0.4)

    # sum: Cf bridged on met4 to the Cin units above and below, and those out
    # to their corner units
    cx, cy = corner(0, 0)
    gap_x = PITCH_X - CAP
    gap_y = PITCH_Y - CAP
    cv.rect("met4", cx + CAP / 2 - 0.5, cy - gap_y - 1, cx + CAP / 2 + 0.5, cy + 1)
    cv.rect("met4", cx + CAP / 2 - 0.5, cy + CAP - 1, cx + CAP / 2 + 0.5, cy + PITCH_Y + 1)
    for (i, j), (ci, cj) in (((0, 1), (1, 1)), ((-1, -1), (0, -1))):
        x, y = corner(i, j)
        cv.rect("met4", x + CAP - 1, y + CAP / 2 - 0.5, x + PITCH_X + 1, y + CAP / 2 + 0.5)

    # sum leaves down the gap right of the lower Cin unit
    bottom = y0 - TAB
    exit_y = bottom - 2.0
    sum_x = cx + CAP + gap_x / 2
    x, y = corner(0, -1)
    cv.rect("met4", x + CAP - 1, y + CAP / 2 - 0.4, sum_x + 0.4, y + CAP / 2 + 0.4)
    cv.rect("met4", sum_x - 0.4, exit_y - 0.5, sum_x + 0.4, y + CAP / 2 + 0.4)

    # r23_top: both units out to the gap on their right
    r23_x = corner(1, 0)[0] + CAP + gap_x / 2
    for j in (0, -1):
        x, y = corner(1, j)
        cv.rect("met4", x + CAP - 1, y + CAP / 2 - 0.4, r23_x + 0.4, y + CAP / 2 + 0.4)
    cv.rect("met4", r23_x - 0.4, exit_y - 0.5, r23_x + 0.4, corner(1, 0)[1] + CAP / 2 + 0.4)

    # r1_top: out to the gap on its left
    x, y = corner(-1, 0)
    r1_x = x - gap_x / 2
    cv.rect("met4", r1_x - 0.4, y + CAP / 2 - 0.4, x + 1, y + CAP / 2 + 0.4)
    cv.rect("met4", r1_x - 0.4, exit_y - 0.5, r1_x + 0.4, y + CAP / 2 + 0.4)

    # met4 exits down to met2
    exits = []
    for net, x in (("sum", sum_x), ("r1_top", r1_x), ("r23_top", r23_x)):
        via_array(cv, "via3", x - 0.4, exit_y - 0.4, x + 0.4, exit_y + 0.4, 0.2, 0.2)
        cv.rect("met3", x - 0.45, exit_y - 0.45, x + 0.45, exit_y + 0.45)
        via_array(cv, "via2", x - 0.4, exit_y - 0.4, x + 0.4, exit_y + 0.4, 0.2, 0.2)
        exits.append((net, x, exit_y + 0.45))

    # bottom-plate lanes run from the highest tab they serve to below the array
    for (net, i), name in lanes.items():
        rows = [j for (ii, j), role in roles.items() if ii == i and role == net]
        top = corner(i, max(rows))[1] - 0.2
        exits.append((net, lane(i, name), top))
    exits.append(("vss", lane(-2, "a"), corner(-2, -2)[1] - 0.2))

    width = 5 * PITCH_X - gap_x + 0.4
    height = 5 * PITCH_Y - gap_y + TAB + 0.2
    return exits, width, height


# Switches and drivers

# One cluster per switch: nmos devices, then pmos devices in their own n-well.
# Each entry is (name, kind, w, l, drain, gate, source, spread), sized as in the
# schematic. Source is drawn on the left. Devices on sum have a quiet net or sum
# itself beside each sum run, and the S_az pair keeps its sum and out runs 2.8 um
# apart, because every femtofarad from out to sum adds to Cf.
# The buffers under a cluster drive its gates and sit in the strip below it,
# mirrored to bring their outputs under the cluster's left end. The range
# switches have no buffer and stand over the last buffer's first stages.
CLUSTERS = [
    ([("phase", "in_track")],
     [("in_n", "nlvt", 1.0, 0.15, "col", "in_track_local", "input_plate", 0)],
     [("in_p", "plvt", 3.0, 0.35, "col", "in_track_bar", "input_plate", 0)]),
    ([("hold", "vh"), ("phase", "cf_reset")],
     [("vh_n", "n", 0.42, 0.5, "vcm_hold", "vh_local", "vcm", 0),
      ("cfr_n", "n", 0.42, 0.15, "cfb", "cf_reset_local", "vcm", 0)],
     [("cfr_p", "p", 0.42, 0.15, "cfb", "cf_reset_bar", "vcm", 0)]),
    ([("phase", "az")],
     [("az_n", "n", 1.2, 0.15, "sum", "az_local", "out", 1.0),
      ("az_dummy", "n", 0.535, 0.15, "sum", "az_bar", "sum", 0)],
     [("az_p", "p", 0.42, 0.5, "sum", "az_bar", "out", 1.0)]),
    ([("phase", "fb")],
     [("fb_n", "nlvt", 1.68, 0.15, "cfb", "fb_local", "out", 0)],
     [("fb_p", "plvt", 6.0, 0.35, "cfb", "fb_bar", "out", 0)]),
    ([],
     [("range1_inv_n", "n", 0.42, 0.15, "range1_bar", "range1", "vss", 0),
      ("range_nor_n1", "n", 0.42, 0.15, "range23_bar", "range1", "vss", 0),
      ("range_nor_n0", "n", 0.42, 0.15, "range23_bar", "range0", "vss", 0),
      ("range23_inv_n", "n", 0.42, 0.15, "range23", "range23_bar", "vss", 0),
      ("r1_sum", "n", 0.42, 0.15, "r1_top", "range1_bar", "sum", 0),
      ("r1_top_vcm", "n", 0.42, 0.15, "r1_top", "range1", "vcm", 0),
      ("r1_bottom_vcm", "n", 0.42, 0.15, "r1_bottom", "range1", "vcm", 0),
      ("r1_cfb_n", "nlvt", 5.04, 0.15, "r1_bottom", "range1_bar", "cfb", 0),
      ("r23_sum", "n", 0.42, 0.15, "r23_top", "range23_bar", "sum", 0),
      ("r23_top_vcm", "n", 0.42, 0.15, "r23_top", "range23", "vcm", 0),
      ("r23_bottom_vcm", "n", 0.42, 0.15, "r23_bottom", "range23", "vcm", 0),
      ("r23_cfb_n", "nlvt", 1.12, 0.15, "r23_bottom", "range23_bar", "cfb", 0)],
     [("range1_inv_p", "p", 0.84, 0.15, "range1_bar", "range1", "vdd", 0),
      ("range_nor_p1", "p", 0.84, 0.15, "range_nor_mid", "range1", "vdd", 0),
      ("range_nor_p0", "p", 0.84, 0.15, "range23_bar", "range0", "range_nor_mid", 0),
      ("range23_inv_p", "p", 0.84, 0.15, "range23", "range23_bar", "vdd", 0),
      ("r1_cfb_p", "p", 0.42, 0.15, "r1_bottom", "range1", "cfb", 0),
      ("r23_cfb_p", "p", 0.42, 0.15, "r23_bottom", "range23", "cfb", 0)]),
]

# The range code and its decode are static, so their gates run up to the upper
# tracks with the sources and drains, and the tracks below stay for the phases.
STATIC_GATES = {"range1", "range0", "range1_bar", "range23", "range23_bar"}

# Track rows, nearest the devices first. Phase lines run below the devices and
# everything else above. sum lies between vss and the range units' top
# plates, which are at vcm or joined to sum.
LOWER_ROWS = [["in_track_local", "vh_local", "cf_reset_local", "az_local", "fb_local"],
              ["in_track_bar", "cf_reset_bar", "az_bar", "fb_bar"]]
# The held node's track has vdd below it and vcm above it along its whole run. A
# track of out, col or a phase beside it would move it after the offset is stored.
UPPER_ROWS = [["range1_bar"], ["range23_bar"], ["range23"], ["range1"], ["range0"],
              ["range_nor_mid"], ["vdd"], ["vcm_hold"], ["col", "vcm"], ["input_plate"], ["cfb"],
              ["r1_bottom"], ["r23_bottom"], ["vss"], ["sum"], ["r1_top"], ["r23_top"]]

# out leaves S_az and S_fb downwards to a track under the substrate tap, so no
# sum run ever crosses it. Crossing an out track above the row, the sum runs
# added 0.7 fF to Cf.
OUT_Y = -0.45


def clear_of(x, width, keepout):
    """First position from x where [x, x + width] misses every keep-out interval."""
    for low, high in sorted(keepout):
        if x < high and low < x + width:
            x = high
    return x


def device_group(cv, x, devices, implant, keepout):
    """Devices side by side from x; returns low, high and out points and the right edge."""
    low, high, out = [], [], []
    left = x
    tallest = 0.0
    previous = None
    for name, kind, w, l, drain, gate, source, spread in devices:
        if previous is not None:
            # lvt and standard devices sit further apart to clear the lvtn edge
            x += 0.3 if kind.endswith("lvt") == previous.endswith("lvt") else 0.7
        x = clear_of(x, 2 * (SD + spread), keepout)
        terminals = mos(cv, x, w, l, kind, drain, gate, source, spread)
        if gate in STATIC_GATES:
            high.append(terminals["gate_high"])
        else:
            low.append(terminals["gate"])
        high.append(terminals["drain"])
        if source == "out":
            out.append(terminals["source_low"])
        else:
            high.append(terminals["source"])
        x += 2 * (SD + spread)
        tallest = max(tallest, w)
        previous = kind
    y = PMOS_Y if implant == "psdm" else NMOS_Y
    cv.rect(implant, left - 0.125, y - 0.125, x + 0.125, y + tallest + 0.125)
    return low, high, out, x, tallest


def draw_switches(cv, x0, keepout, strip_y):
    """Every switch of the network in one row, and the phase buffers in a strip below it.

    keepout holds the x intervals of the met2 lanes that come down from the array.
    Returns the points for the lower, upper and out tracks, the buffers' input pins
    and the row's right edge.
    """
    low, high, out, pins = [], [], [], {}
    x = x0 + 1.0
    buffer_x = x
    for buffers, nmos, pmos in CLUSTERS:
        # 1.5 um keeps the buffers' output runs clear of the switches' out runs
        if buffers:
            x = max(x, buffer_x + 1.5)
        for kind, phase in buffers:
            if kind == "phase":
                outputs, pin, right = phase_buffer(cv, buffer_x, strip_y, phase, f"{phase}_local",
                                                   f"{phase}_bar", mirrored=True)
            else:
                outputs, pin, right = hold_buffer(cv, buffer_x, strip_y, phase, f"{phase}_local",
                                                  mirrored=True)
            low += outputs
            pins[phase] = pin
            buffer_x += right + BUFFER_GAP
        found_low, found_high, found_out, x, _ = device_group(cv, x, nmos, "nsdm", keepout)
        low += found_low
        high += found_high
        out += found_out

        well_left = clear_of(x + 0.5, 1.2, keepout)
        tap_left = well_left + 0.18
        found_low, found_high, found_out, right, tallest = device_group(
            cv, tap_left + 0.8, pmos, "psdm", keepout)
        low += found_low
        high += found_high
        out += found_out
        high += tap_strip(cv, tap_left, right, WELL_Y + 0.18, "nsdm", "vdd", [tap_left + 0.25])
        cv.rect("nwell", well_left, WELL_Y, right + 0.18, PMOS_Y + tallest + 0.18)
        x = right + 0.18 + 0.5

    right = max(x, buffer_x) + 0.5
    high += tap_strip(cv, x0, right, 0.0, "psdm", "vss", [x0 + 0.4, right - 0.4])
    return low, high, out, pins, right


def draw_tracks(cv, points, rows, y0):
    """met1 tracks, one row per list in rows, each as long as its net's points."""
    spans = {}
    for net, x, _ in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    track_y = {}
    for row, nets in enumerate(rows):
        y = y0 + row * TRACK_PITCH
        used = sorted(spans[net] + (net,) for net in nets)
        for (_, high, net), (low, _, other) in zip(used, used[1:]):
            if high + 0.9 > low:
                raise SystemExit(f"tracks of {net} and {other} overlap in row {row}")
        for low, high, net in used:
            track_y[net] = y
            cv.rect("met1", low - 0.3, y - 0.15, high + 0.3, y + 0.15)
    return track_y


def connect(cv, points, track_y):
    for net, x, y in points:
        end = track_y[net] + (0.16 if track_y[net] > y else -0.16)
        cv.vertical(net, x, y, end, 0.26)
        cv.square("via", x, track_y[net], 0.15)


# Phase buffers

# Heights in the buffer strip above its origin, which is the bottom of the vss rail
STRIP_NTOP = 1.52           # top edge of every nmos island
STRIP_LOW = 1.92            # gate pads
STRIP_MID = 2.42
STRIP_HIGH = 2.92
STRIP_PBOT = 3.25           # bottom edge of every pmos island
STRIP_NTAP = 4.36           # n-tap under the vdd rail
STRIP_TOP = 4.95            # top of the n-well
BUFFER_GAP = 0.6
ISLAND_END = 0.145          # contact centre to the end of its island
GATE_SPACE = 0.345          # gate edge to a contact centre
BARE = 0.4                  # diffusion between two gates without a contact


class Mirror:
    """Draws in buffer coordinates: x from the buffer's own edge, y from the strip origin.

    A mirrored buffer has its outputs on the left, under the switches they drive.
    """

    def __init__(self, cv, x0, y0, width, mirrored):
        self.cv, self.y0 = cv, y0
        self.origin, self.sign = (x0 + width, -1) if mirrored else (x0, 1)

    def x(self, x):
        return self.origin + self.sign * x

    def rect(self, layer, x0, y0, x1, y1):
        a, b = sorted((self.x(x0), self.x(x1)))
        self.cv.rect(layer, a, self.y0 + y0, b, self.y0 + y1)

    def square(self, layer, x, y, size):
        self.cv.square(layer, self.x(x), self.y0 + y, size)

    def point(self, net, x, y):
        return (net, self.x(x), self.y0 + y)


def island(out, kind, left, w, tokens):
    """One diffusion island from its left edge.

    tokens: ("c",) a contact column, ("b",) bare diffusion between two gates,
    ("g", l) a gate. Returns the contact x and gate x (centres) in order, and the
    right edge. nmos islands hang from STRIP_NTOP, pmos islands stand on STRIP_PBOT.
    """
    bottom = STRIP_NTOP - w if kind == "n" else STRIP_PBOT
    contacts, gates = [], []
    x = left
    previous = None
    for token in tokens:
        if token[0] == "c":
            x = x + ISLAND_END if previous is None else x + GATE_SPACE
            contacts.append(x)
        elif token[0] == "g":
            start = x + (GATE_SPACE if previous == "c" else BARE if previous == "b" else 0.0)
            gates.append(start + token[1] / 2)
            x = start + token[1]
        previous = token[0]
    right = x + ISLAND_END
    out.rect("diff", left, bottom, right, bottom + w)

    count = max(1, int((w - 0.29) / 0.36) + 1)
    first = bottom + w / 2 - (count - 1) * 0.18
    last = first + (count - 1) * 0.36
    for cx in contacts:
        for k in range(count):
            out.square("licon", cx, first + k * 0.36, 0.17)
        out.rect("li", cx - 0.085, first - 0.17, cx + 0.085, last + 0.17)
    return contacts, gates, right, (first - 0.17, last + 0.17)


def gate_poly(out, x, l, bottom, top):
    out.rect("poly", x - l / 2, bottom, x + l / 2, top)


def gate_pad(out, x, level, metal=False):
    """Poly contact on a gate at one of the pad levels, with li and, if asked, met1."""
    out.rect("poly", x - 0.165, level - 0.165, x + 0.165, level + 0.165)
    out.square("licon", x, level, 0.17)
    out.square("npc", x, level, 0.37)
    out.rect("li", x - 0.085, level - 0.165, x + 0.085, level + 0.165)
    if metal:
        met1_pad(out, x, level)


def met1_pad(out, x, y):
    out.square("mcon", x, y, 0.17)
    out.rect("met1", x - 0.13, y - 0.17, x + 0.13, y + 0.17)


def rail_tie(out, x, level, up):
    """A gate pad tied to the vdd rail (up) or the vss rail through met2."""
    gate_pad(out, x, level, metal=True)
    rail = STRIP_NTAP + 0.205 if up else 0.205
    out.square("via", x, level, 0.15)
    out.square("via", x, rail, 0.15)
    low, high = sorted((level, rail))
    out.rect("met2", x - 0.13, low - 0.16, x + 0.13, high + 0.16)


def output_via(out, net, x):
    """mcon, met1 and via1 on an output's li at the high pad level; its met2 run goes up."""
    met1_pad(out, x, STRIP_HIGH)
    out.square("via", x, STRIP_HIGH, 0.15)
    return out.point(net, x, STRIP_HIGH - 0.17)


def li_column(out, x, y0, y1):
    out.rect("li", x - 0.085, min(y0, y1), x + 0.085, max(y0, y1))


def to_rail(out, x, span, kind):
    """Source contact column joined in li to its rail's tap."""
    if kind == "n":
        li_column(out, x, 0.085, span[1])
    else:
        li_column(out, x, span[0], STRIP_NTAP + 0.325)


def inverter(out, left, wn, wp, l, gate_level):
    """nmos and pmos on one gate, sources to the rails, drains joined in li.

    Returns the gate x, the drain x and the right edge."""
    (sn, dn), (g,), right, span_n = island(out, "n", left, wn, [("c",), ("g", l), ("c",)])
    (sp, dp), _, _, span_p = island(out, "p", left, wp, [("c",), ("g", l), ("c",)])
    gate_poly(out, g, l, STRIP_NTOP - wn - 0.13, STRIP_PBOT + wp + 0.13)
    gate_pad(out, g, gate_level)
    to_rail(out, sn, span_n, "n")
    to_rail(out, sp, span_p, "p")
    li_column(out, dn, span_n[0], span_p[1])
    return g, dn, right


def jog(out, x0, x1, level):
    """li from a drain column to the next gate pad."""
    a, b = sorted((x0, x1))
    out.rect("li", a - 0.085, level - 0.085, b + 0.085, level + 0.085)


def first_stages(out, phase_net):
    """Current-limited first stage and the second stage; returns the second
    stage's drain x, the right edge and the input pin."""
    # nmos: vss | limiter L 4, gate vdd | phase gate | first
    (vss_x, first_x), (limit_n, phase_x), right, span_n = island(
        out, "n", 0.0, 0.42, [("c",), ("g", 4.0), ("b",), ("g", 0.15), ("c",)])
    # pmos: vdd | limiter L 1.5, gate vss | limit_p, then limit_p | phase gate | first
    b_left = phase_x - 0.075 - GATE_SPACE - ISLAND_END
    (limit_p_b, first_p), _, _, span_b = island(out, "p", b_left, 0.84,
                                                [("c",), ("g", 0.15), ("c",)])
    a_left = b_left - 0.27 - (2 * ISLAND_END + 2 * GATE_SPACE + 1.5)
    (vdd_x, limit_p_a), (limit_p,), _, span_a = island(out, "p", a_left, 0.42,
                                                      [("c",), ("g", 1.5), ("c",)])
    out.rect("li", limit_p_a - 0.085, span_a[0], limit_p_b + 0.085, span_a[1])

    gate_poly(out, limit_n, 4.0, STRIP_NTOP - 0.42 - 0.13, STRIP_LOW + 0.165)
    rail_tie(out, limit_n - 1.5, STRIP_LOW, up=True)
    gate_poly(out, limit_p, 1.5, STRIP_HIGH - 0.165, STRIP_PBOT + 0.42 + 0.13)
    rail_tie(out, limit_p, STRIP_HIGH, up=False)
    gate_poly(out, phase_x, 0.15, STRIP_NTOP - 0.42 - 0.13, STRIP_PBOT + 0.84 + 0.13)
    gate_pad(out, phase_x, STRIP_MID, metal=True)
    to_rail(out, vss_x, span_n, "n")
    to_rail(out, vdd_x, span_a, "p")
    li_column(out, first_x, span_n[0], span_b[1])
    phase_pin = out.point(phase_net, phase_x, STRIP_MID)

    # second stage, L 0.5
    gate, second_x, right = inverter(out, right + 0.27, 0.42, 0.84, 0.5, STRIP_LOW)
    jog(out, first_x, gate, STRIP_LOW)
    return second_x, right, phase_pin


def phase_buffer(cv, x0, y0, phase, true_net, bar_net, mirrored):
    """One phase buffer; returns its output points, its input pin and its width."""
    out = Mirror(cv, x0, y0, PHASE_BUFFER_WIDTH if mirrored else 0.0, mirrored)
    second_x, right, phase_pin = first_stages(out, phase)

    # split, then the complement branch: two inverters
    split_gate, split_x, right = inverter(out, right + 0.27, 0.42, 0.84, 0.15, STRIP_LOW)
    jog(out, second_x, split_gate, STRIP_LOW)
    complement_gate, complement_x, right = inverter(out, right + 0.27, 0.42, 0.84, 0.15, STRIP_LOW)
    jog(out, split_x, complement_gate, STRIP_LOW)
    bar_gate, bar_x, right = inverter(out, right + 0.27, 0.42, 0.84, 0.15, STRIP_LOW)
    jog(out, complement_x, bar_gate, STRIP_LOW)

    # true branch: pass gate, the nmos alone and the pmos a little right of it in the well
    n_left = right + 0.27
    (split_n, pass_n), (gate_n,), right_n, span_n = island(
        out, "n", n_left, 0.84, [("c",), ("g", 0.15), ("c",)])
    (pass_p, split_p), (gate_p,), right_p, span_p = island(
        out, "p", pass_n - ISLAND_END, 0.84, [("c",), ("g", 0.15), ("c",)])
    gate_poly(out, gate_n, 0.15, STRIP_NTOP - 0.84 - 0.13, STRIP_LOW + 0.165)
    rail_tie(out, gate_n, STRIP_LOW, up=True)
    gate_poly(out, gate_p, 0.15, STRIP_HIGH - 0.165, STRIP_PBOT + 0.84 + 0.13)
    rail_tie(out, gate_p, STRIP_HIGH, up=False)
    li_column(out, pass_n, span_n[0], span_p[1])
    # split runs on met1 at the middle level over the complement branch to both halves
    li_column(out, split_n, span_n[0], STRIP_MID + 0.085)
    li_column(out, split_p, STRIP_MID - 0.085, span_p[1])
    for x in (split_x, split_n, split_p):
        out.square("mcon", x, STRIP_MID, 0.17)
        out.rect("met1", x - 0.13, STRIP_MID - 0.17, x + 0.13, STRIP_MID + 0.17)
    out.rect("met1", split_x - 0.13, STRIP_MID - 0.1, split_p + 0.13, STRIP_MID + 0.1)

    drive_gate, drive_x, right = inverter(out, max(right_n, right_p) + 0.27, 0.42, 0.84, 0.15,
                                          STRIP_LOW)
    jog(out, pass_n, drive_gate, STRIP_LOW)

    outputs = [output_via(out, true_net, drive_x), output_via(out, bar_net, bar_x)]
    return outputs, phase_pin, right


def hold_buffer(cv, x0, y0, phase, true_net, mirrored):
    out = Mirror(cv, x0, y0, HOLD_BUFFER_WIDTH if mirrored else 0.0, mirrored)
    second_x, right, phase_pin = first_stages(out, phase)
    return [output_via(out, true_net, second_x)], phase_pin, right


def strip_rails(cv, x0, x1, y0):
    """vss tap and rail along the bottom, n-well, n-tap and vdd rail along the top."""
    for y, implant in ((0.0, "psdm"), (STRIP_NTAP, "nsdm")):
        cv.rect("tap", x0, y0 + y, x1, y0 + y + TAP_HEIGHT)
        cv.rect(implant, x0 - 0.125, y0 + y - 0.125, x1 + 0.125, y0 + y + TAP_HEIGHT + 0.125)
        middle = y0 + y + TAP_HEIGHT / 2
        count = int((x1 - x0 - 0.5) / 0.5) + 1
        start = x0 + (x1 - x0 - (count - 1) * 0.5) / 2
        for k in range(count):
            cv.square("licon", start + k * 0.5, middle, 0.17)
            cv.square("mcon", start + k * 0.5, middle, 0.17)
        cv.rect("li", start - 0.165, middle - 0.12, start + (count - 1) * 0.5 + 0.165, middle + 0.12)
        cv.rect("met1", x0, middle - 0.2, x1, middle + 0.2)
    cv.rect("nwell", x0 - 0.2, y0 + STRIP_PBOT - 0.18, x1 + 0.2, y0 + STRIP_TOP)
    # device implants along the whole strip, so no gap between buffers is too narrow
    cv.rect("nsdm", x0, y0 + STRIP_NTOP - 0.84 - 0.125, x1, y0 + STRIP_NTOP + 0.125)
    cv.rect("psdm", x0, y0 + STRIP_PBOT - 0.125, x1, y0 + STRIP_PBOT + 0.84 + 0.125)


def buffer_widths():
    """Widths of the two buffers, from drawing each once unmirrored."""
    probe = Canvas("probe")
    return (phase_buffer(probe, 0.0, 0.0, "p", "t", "b", mirrored=False)[2],
            hold_buffer(probe, 0.0, 0.0, "p", "t", mirrored=False)[2])


PHASE_BUFFER_WIDTH, HOLD_BUFFER_WIDTH = buffer_widths()


# OTA

BREAK = 0.5                 # diffusion gap between islands, and between devices and taps
STRIP = 0.6                 # source or drain strip between two gates
PAD_V = 0.4                 # diffusion edge to gate contact centre
GATE_TRACK = 1.2            # diffusion edge to the first gate track
STRIP_TRACK = 0.8           # far diffusion edge to the first source and drain track
ROWS_X = 14.0               # left edge of the OTA rows, right of the spines
# foldl and foldr never run side by side, and tail lies between them on both
# sides, so the folding nodes see the same wiring
INTERNAL = ["foldl", "tail", "foldr", "cascl", "mirror", "cascr", "gatep", "gaten"]
MILLER = 20.1


def pairs(source, gate, drains):
    """Two fingers on each drain strip, with the sources between: s d s d s."""
    tokens = [source]
    for drain in drains:
        tokens += [f"={gate}", drain, f"={gate}", source]
    return " ".join(tokens)


def abba(drain_a, gate_a, drain_b, gate_b, source, repeat):
    """Single fingers in ABBA order on shared sources: a s b s a s b s a."""
    tokens = [drain_a]
    for _ in range(repeat):
        tokens += [f"={gate_a}", source, f"={gate_b}", drain_b, f"={gate_b}", source,
                   f"={gate_a}", drain_a]
    return " ".join(tokens)


def dummy(net):
    return f"| {net} ={net} {net} |"


def finger_row(cv, x, base, flip, kind, w, l, spec):
    """One row of fingers, its gate-side diffusion edge at base.

    Tokens: a net is a source or drain strip, =net a gate, | a diffusion break
    and tap:net a tap. A gate with its own net on both sides is a dummy, tied
    in li. Gate contacts sit on the gate side (below, or above when flipped).
    Returns strip and gate points (net, x, v) and the right edge.
    """
    sign = -1 if flip else 1

    def box(layer, x0, v0, x1, v1):
        cv.rect(layer, x0, base + sign * v0, x1, base + sign * v1)

    pmos = kind.startswith("p")
    device_implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    contacts = max(1, int((w - 0.29) / 0.36) + 1)
    first = w / 2 - (contacts - 1) * 0.18
    last = first + (contacts - 1) * 0.36

    def contact_column(cx):
        for k in range(contacts):
            v = first + k * 0.36
            box("licon", cx - 0.085, v - 0.085, cx + 0.085, v + 0.085)
            box("mcon", cx - 0.085, v - 0.085, cx + 0.085, v + 0.085)
        box("li", cx - 0.085, first - 0.175, cx + 0.085, last + 0.175)
        box("met1", cx - 0.13, first - 0.17, cx + 0.13, last + 0.17)

    strips, gates, segments, sequence = [], [], [], []
    pos, island, segment = x, None, None

    def close_island():
        nonlocal pos, island
        if island is not None:
            box("diff", island, 0, pos, w)
            island = None
            pos += BREAK
            sequence.append(None)

    for token in spec.split():
        if token == "|":
            close_island()
        elif token.startswith("tap:"):
            close_island()
            if segment is not None:
                segments.append((segment, pos - BREAK))
                segment = None
            box("tap", pos, 0, pos + STRIP, w)
            box(tap_implant, pos - 0.125, -0.125, pos + STRIP + 0.125, w + 0.125)
            contact_column(pos + STRIP / 2)
            strips.append((token[4:], pos + STRIP / 2, first - 0.17))
            pos += STRIP + BREAK
        elif token.startswith("="):
            centre = pos + l / 2
            box("poly", pos, -PAD_V - 0.165, pos + l, w + 0.13)
            box("licon", centre - 0.085, -PAD_V - 0.085, centre + 0.085, -PAD_V + 0.085)
            box("npc", centre - 0.185, -PAD_V - 0.185, centre + 0.185, -PAD_V + 0.185)
            box("li", centre - 0.085, -PAD_V - 0.175, centre + 0.085, -PAD_V + 0.175)
            sequence.append(("gate", token[1:], centre))
            pos += l
        else:
            if island is None:
                island = pos
                segment = pos if segment is None else segment
            contact_column(pos + STRIP / 2)
            sequence.append(("strip", token, pos + STRIP / 2))
            pos += STRIP
    close_island()
    if segment is not None:
        segments.append((segment, pos - BREAK))

    for index, item in enumerate(sequence):
        if item is None:
            continue
        role, net, centre = item
        if role == "strip":
            strips.append((net, centre, first - 0.17))
            continue
        left, right = sequence[index - 1], sequence[index + 1]
        if left[1] == net == right[1]:
            box("li", left[2] - 0.085, -PAD_V - 0.085, right[2] + 0.085, -PAD_V + 0.085)
            for cx in (left[2], right[2]):
                box("li", cx - 0.085, -PAD_V - 0.085, cx + 0.085, first - 0.175)
        else:
            box("mcon", centre - 0.085, -PAD_V - 0.085, centre + 0.085, -PAD_V + 0.085)
            box("met1", centre - 0.13, -PAD_V - 0.17, centre + 0.13, -PAD_V + 0.17)
            gates.append((net, centre, -PAD_V))

    for left, right in segments:
        box(device_implant, left - 0.125, -0.125, right + 0.125, w + 0.125)
        if kind.endswith("lvt"):
            box("lvtn", left - 0.18, -0.18, right + 0.18, w + 0.18)
    if pmos:
        box("nwell", x - 0.2, -0.2, pos - BREAK + 0.2, w + 0.2)
    return strips, gates, pos - BREAK


def row_width(kind, w, l, spec):
    return finger_row(Canvas("probe"), 0.0, 0.0, False, kind, w, l, spec)[2]


def track(cv, net, y, xs):
    """met2 track from its points to its net's spine, with via2 onto the spine."""
    spine = cv.spine_x[net]
    xs = list(xs) + [spine]
    cv.rect("met2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
    cv.square("via2", spine, y, 0.2)
    cv.spine_y.setdefault(net, []).append(y)


def band(cv, top, rows, strip_nets, gate_nets, flip=False, base=None, tap_line=None):
    """Rows side by side on one baseline, with their met2 tracks.

    rows: (x, kind, w, l, spec). Source and drain tracks run on the far side in
    the order of strip_nets, gate tracks on the gate side in the order of
    gate_nets, nearest first. The band hangs from top unless its base is given.
    tap_line adds a substrate tap strip beyond the gate tracks. Returns the base
    and the band's lower edge.
    """
    sign = -1 if flip else 1
    tallest = max(row[2] for row in rows)
    far_v = tallest + STRIP_TRACK + (len(strip_nets) - 1) * TRACK_PITCH + 0.15
    near_v = GATE_TRACK + (len(gate_nets) - 1) * TRACK_PITCH + 0.15
    if base is None:
        base = top - (near_v if flip else far_v)
    strips, gates, right = [], [], 0.0
    for x, kind, w, l, spec in rows:
        found_strips, found_gates, right = finger_row(cv, x, base, flip, kind, w, l, spec)
        strips += found_strips
        gates += found_gates

    for points, nets, start, step in ((strips, strip_nets, tallest + STRIP_TRACK, 1),
                                      (gates, gate_nets, -GATE_TRACK, -1)):
        for k, net in enumerate(nets):
            v = start + step * k * TRACK_PITCH
            y = base + sign * v
            xs = [x for n, x, _ in points if n == net]
            for n, x, v_point in points:
                if n == net:
                    end = base + sign * (v + step * 0.16)
                    cv.rect("met1", x - 0.13, base + sign * v_point, x + 0.13, end)
                    cv.square("via", x, y, 0.15)
            track(cv, net, y, xs)
        unknown = {n for n, _, _ in points} - set(nets)
        if unknown:
            raise SystemExit(f"no track for {sorted(unknown)}")

    if tap_line:
        left = min(row[0] for row in rows)
        tap_v = near_v + 0.5 + TAP_HEIGHT
        stubs = [left + 0.4 + 4.0 * k for k in range(int((right - left - 0.8) / 4.0) + 1)]
        tap_strip(cv, left, right, base - sign * tap_v - (TAP_HEIGHT if flip else 0),
                  "psdm", tap_line, stubs)
        track(cv, tap_line, base - sign * (tap_v - TAP_HEIGHT / 2), stubs)
        near_v = tap_v + 0.125
    return base, min(base + sign * far_v, base - sign * near_v)


def miller_caps(cv, x, top):
    """The two Miller units side by side below their top-plate tracks.

    Returns the lower edge. The bottom plates (ota_out) are joined in met3 and
    run to the ota_out spine on the right, which no other spine reaches down here.
    """
    cascr_y = top - 0.3
    foldr_y = cascr_y - TRACK_PITCH
    # The top-plate pads on met3 keep 1.2 um from the bottom plates (capm.2b).
    y = foldr_y - 1.9 - MILLER
    pitch = MILLER + 2.0
    # xccn on foldr, then xccp on cascr
    for k, (net, track_y) in enumerate((("foldr", foldr_y), ("cascr", cascr_y))):
        left = x + k * pitch
        mim_unit(cv, left, y, size=MILLER)
        middle = left + MILLER / 2
        cv.rect("met4", middle - 0.4, y + MILLER - 1.0, middle + 0.4, track_y + 0.4)
        via_array(cv, "via3", middle - 0.4, track_y - 0.4, middle + 0.4, track_y + 0.4, 0.2, 0.2)
        cv.rect("met3", middle - 0.4, track_y - 0.4, middle + 0.4, track_y + 0.4)
        for dx in (-0.2, 0.2):
            cv.square("via2", middle + dx, track_y, 0.2)
        track(cv, net, track_y, [middle - 0.2, middle + 0.2])
    strap = y + MILLER / 2
    cv.rect("met3", x + MILLER, strap - 1.0, cv.spine_x["ota_out"] + 0.2, strap + 1.0)
    cv.spine_y["ota_out"].append(strap)
    return y - TAB


def input_pair(cv, top):
    """ABBA over BAAB, each 10 um finger as four 2.5 um segments.

    Both sides share one centroid in x and in y. The two rows face each other
    across the sum and vcm gate tracks, the lower one shifted half a finger so
    that their gate runs pass each other. Dummies and taps are on tail, the
    pair's own well. The quad sits next to the sum spine to keep sum short.
    """
    upper = f"tap:tail {dummy('tail')} {abba('foldl', 'sum', 'foldr', 'vcm_hold', 'tail', 3)} " \
            f"{dummy('tail')} tap:tail"
    lower = f"tap:tail {dummy('tail')} {abba('foldr', 'vcm_hold', 'foldl', 'sum', 'tail', 3)} " \
            f"{dummy('tail')} tap:tail"
    x = cv.spine_x["sum"] - 2.0 - row_width("p", 2.5, 0.5, upper)
    base, _ = band(cv, top, [(x, "p", 2.5, 0.5, upper)], ["foldl", "tail", "foldr"],
                   ["sum", "vcm_hold"])
    return band(cv, None, [(x + 0.55, "p", 2.5, 0.5, lower)], ["foldl", "tail", "foldr"],
                ["vcm_hold", "sum"], flip=True, base=base - 3.0)[1]


def bias_sources(cv, top):
    """Tail and top sources, one row of bias units on vbp.

    The top sources alternate in pairs (ABAB) between end dummies, and the
    tail units follow.
    """
    tops = f"vdd =vdd {pairs('vdd', 'vbp', ['cascl', 'cascr', 'cascl', 'cascr'])} =vdd vdd"
    tails = pairs("vdd", "vbp", ["tail"] * 4) + " =vbp tail"
    spec = f"tap:vdd {tops} tap:vdd {tails} tap:vdd"
    return band(cv, top, [(ROWS_X, "p", 3.75, 1.0, spec)],
                ["cascl", "vdd", "cascr", "tail"], ["vbp"])[1]


def pmos_cascodes(cv, top):
    """Pairs alternating ABAB between dummies."""
    islands = " | ".join(pairs(source, "vcasp", [drain]) for source, drain in
                         [("cascl", "mirror"), ("cascr", "gatep")] * 2)
    spec = f"tap:vdd {dummy('vdd')} {islands} {dummy('vdd')} tap:vdd"
    return band(cv, top, [(ROWS_X, "p", 7.0, 0.5, spec)],
                ["cascl", "vdd", "cascr", "mirror", "gatep"], ["vcasp"])[1]


def folding_mirror(cv, top):
    """Each device as two 3.5 um segments in ABBA order, between dummies."""
    spec = f"tap:vss {dummy('vss')} {abba('foldl', 'mirror', 'foldr', 'mirror', 'vss', 1)} " \
           f"{dummy('vss')} tap:vss"
    # Taps at the ends alone would leave the middle of the row more than 15 um
    # from a substrate tap (LU.2), so a tap strip runs under the gate track.
    return band(cv, top, [(ROWS_X, "n", 3.5, 4.0, spec)],
                ["foldl", "vss", "foldr"], ["mirror"], tap_line="vss")[1]


def nmos_stage(cv, top):
    """NMOS cascodes in pairs alternating ABAB between dummies, then the class-AB
    nmos and the output nmos as arrays of the unit device.
    """
    islands = " | ".join(pairs(source, "vcasn", [drain]) for source, drain in
                         [("foldl", "mirror"), ("foldr", "gaten")] * 2)
    cascodes = f"tap:vss {dummy('vss')} {islands} {dummy('vss')} tap:vss"
    class_ab = f"{pairs('gaten', 'vabn', ['gatep'])} tap:vss"
    output = f"{pairs('vss', 'gaten', ['ota_out'] * 6)} tap:vss"
    x1 = ROWS_X + row_width("nlvt", 2.0, 0.5, cascodes) + 1.0
    x2 = x1 + row_width("nlvt", 1.5, 0.5, class_ab) + 1.0
    return band(cv, top, [(ROWS_X, "nlvt", 2.0, 0.5, cascodes),
                          (x1, "nlvt", 1.5, 0.5, class_ab),
                          (x2, "nlvt", 1.0, 0.5, output)],
                ["foldl", "vss", "foldr", "mirror", "gaten", "gatep", "ota_out"],
                ["vcasn", "vabn", "gaten"])[1]


def pmos_output(cv, top):
    """Output pmos array, and the class-AB pmos in its own well on gatep."""
    output = f"tap:vdd {pairs('vdd', 'gatep', ['ota_out'] * 6)} tap:vdd"
    class_ab = f"tap:gatep {pairs('gatep', 'vabp', ['gaten'])} tap:gatep"
    x1 = ROWS_X + row_width("plvt", 6.8, 1.0, output) + 2.0
    return band(cv, top, [(ROWS_X, "plvt", 6.8, 1.0, output),
                          (x1, "plvt", 7.0, 0.5, class_ab)],
                ["vdd", "ota_out", "gatep", "gaten"], ["gatep", "vabp"])[1]


def draw_ota(cv, top, feeds):
    """The OTA below the switch row, its top edge at top; returns its lower edge.

    sum (inn), vcm_hold (inp), vdd and vss arrive on the network's met2 feeds, which
    end at the top edge. ota_out and the bias lines leave on met2 pins along the
    same edge. ota_out sits beside out, and nothing in the cell joins them.
    Every net runs vertically on a met3 spine, the bias and internal nets left of
    the rows and the feed nets right of them, and each row's met2 tracks reach
    their spines.
    """
    cv.spine_x = {net: feeds[net] for net in ("sum", "vcm_hold", "vdd", "vss")}
    cv.spine_x["ota_out"] = feeds["out"] + 1.2
    cv.spine_x.update({net: 1.0 + k * 1.2 for k, net in enumerate(BIAS_LINES)})
    cv.spine_x.update({net: 6.8 + k * 0.8 for k, net in enumerate(INTERNAL)})
    cv.spine_y = {}

    pin_y = top - 0.5
    for net in ["sum", "vcm_hold", "vdd", "vss", "ota_out"] + BIAS_LINES:
        x = cv.spine_x[net]
        cv.rect("met2", x - 0.2, top - 0.8, x + 0.2, top + (0.2 if net in feeds else 0.0))
        cv.square("via2", x, pin_y, 0.2)
        cv.spine_y[net] = [pin_y]
        if net not in feeds:
            cv.label("met2", net, x, top - 0.4)

    y = input_pair(cv, top - 1.5)
    y = bias_sources(cv, y - 1.0)
    y = pmos_cascodes(cv, y - 1.5)
    y = folding_mirror(cv, y - 1.0)
    y = nmos_stage(cv, y - 1.0)
    y = pmos_output(cv, y - 1.5)
    # Miller units next to the output stage
    bottom = miller_caps(cv, ROWS_X, y - 1.0)

    for net, ys in cv.spine_y.items():
        x = cv.spine_x[net]
        cv.rect("met3", x - 0.2, min(ys) - 0.25, x + 0.2, max(ys) + 0.25)
    return bottom - 1.0


# Cell

def build(network_only):
    name = "cds_network" if network_only else "cds_core"
    cv = Canvas(name)

    # array exits are known relative to the array origin, and the switch row keeps clear of them
    probe = Canvas("probe")
    exits, array_width, array_height = draw_array(probe, 0.2, 0.0)
    keepout = [(x - 0.6, x + 0.6) for _, x, _ in exits]
    # C_vh's top plate drops beside its left edge, past the range switches
    hold_x = array_width + 1.8
    keepout.append((hold_x + 0.9, hold_x + 2.3))
    strip_y = OUT_Y - 0.15 - 0.25 - STRIP_NTAP - TAP_HEIGHT
    low, high, out, pins, row_right = draw_switches(cv, 0.0, keepout, strip_y)

    # feeds to the OTA region, right of the switch row
    feed_nets = ["sum", "vcm_hold", "vdd", "vss", "out"]
    feeds = {net: row_right + 1.0 + k * 1.2 for k, net in enumerate(feed_nets)}
    ota_top = strip_y - 1.0
    high += [(net, x, ota_top) for net, x in feeds.items() if net != "out"]
    out.append(("out", feeds["out"], ota_top))

    # buffer strip rails, joined to the vss and vdd feeds
    strip_rails(cv, 0.6, feeds["vss"] + 0.4, strip_y)
    for net, y in (("vss", 0.205), ("vdd", STRIP_NTAP + 0.205)):
        cv.square("via", feeds[net], strip_y + y, 0.15)

    lower_y = LOWER_Y
    upper_y = PMOS_Y + 6.0 + 0.8
    track_y = draw_tracks(cv, low, LOWER_ROWS, lower_y)
    out_y = draw_tracks(cv, out, [["out"]], OUT_Y)
    upper_points = high + [(net, x, 0.0) for net, x, _ in exits]
    upper_y_of = draw_tracks(cv, upper_points, UPPER_ROWS, upper_y)
    channel_top = upper_y + (len(UPPER_ROWS) - 1) * TRACK_PITCH

    array_y = channel_top + 3.2
    exits, _, _ = draw_array(cv, 0.2, array_y + TAB)
    connect(cv, low, track_y)
    connect(cv, high, upper_y_of)
    connect(cv, out, out_y)
    for net, x, y in exits:
        drop_to_met1(cv, net, x, y, upper_y_of[net])

    # C_vh beside the array, 1.34 um from the units' bottom plates (capm.11), its
    # top plate dropped where no other run comes up
    drop_y = (upper_y_of["vcm_hold"] - 0.16, array_y + TAB - 1.55)
    taken = [(left, right) for net, left, right, bottom, top in cv.verticals
             if net != "vcm_hold" and bottom < drop_y[1] and top > drop_y[0]]
    drop_x = clear_of(hold_x + 1.0, 0.8 + 0.28, [(a - 0.14, b + 0.14) for a, b in taken]) + 0.4 + 0.14
    if drop_x > hold_x + HOLD_W - 1.0:
        raise SystemExit("no room to drop C_vh's top plate")
    quiet_point = hold_capacitor(cv, hold_x, array_y + TAB, drop_x)
    drop_to_met1(cv, "vcm_hold", drop_x, array_y + TAB - 1.55, upper_y_of["vcm_hold"])
    cv.check_verticals()

    width = max(array_width + 1.8 + HOLD_W + 0.8, max(feeds.values()) + 3.0)
    if not network_only:
        bottom = draw_ota(cv, ota_top, feeds)
        cv.rect("boundary", 0.0, bottom, width, array_y + array_height)

    # port labels on the tracks, the buffers' inputs and C_vh's bottom plate
    places = {"vcm_quiet": ("met3",) + quiet_point}
    for phase, (_, x, y) in pins.items():
        places[phase] = ("met1", x, y)
    for points, rows in ((out, out_y), (low, track_y), (upper_points, upper_y_of)):
        for net in rows:
            left = min(x for n, x, _ in points if n == net)
            places[net] = ("met1", left, rows[net])
    ports = NETWORK_PORTS if network_only else CORE_PORTS + INNER_NETS
    for net in ports:
        if net in BIAS_LINES + ["ota_out"] and not network_only:
            continue
        if net not in places:
            raise SystemExit(f"no place to label {net}")
        layer, x, y = places[net]
        cv.label(layer, net, x, y)
    return cv


def plot(cell, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = {(64, 20): "#b0d0b0", (65, 20): "#40a040", (65, 44): "#208080",
               (66, 20): "#d04040", (67, 20): "#a060c0", (68, 20): "#4060e0",
               (69, 20): "#e0a020", (70, 20): "#20b0d0", (71, 20): "#808080",
               (89, 44): "#f0e060", (125, 44): "#f0a0a0"}
    order = [(64, 20), (125, 44), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
             (69, 20), (70, 20), (89, 44), (71, 20)]
    figure, axes = plt.subplots(figsize=(7, 14), dpi=130)
    for key in order:
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colours[key],
                                               edgecolors="none", alpha=0.55))
    for text in cell.labels:
        axes.text(*text.origin, text.text, fontsize=5)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--png")
    parser.add_argument("--network", action="store_true",
                        help="write the network alone as top cell cds_network")
    args = parser.parse_args()

    cv = build(args.network)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cv.cell)
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)

    (x0, y0), (x1, y1) = cv.cell.bounding_box()
    print(f"{cv.cell.name}: width {x1 - x0:.2f} um, height {y1 - y0:.2f} um")
    if args.png:
        plot(cv.cell, args.png, f"{cv.cell.name}, generated by layout/cds_core.py")


if __name__ == "__main__":
    main()
