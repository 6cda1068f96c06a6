#!/usr/bin/env python3
# ======================================================================
# cdac_array.py  Draws one side's common-centroid MIM array
# ======================================================================
"""Write build/gds/cdac_array.gds with klayout.db alone.

Run with a Python that has the klayout module (``$PYTHON_EXE``).
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from bentar.array import UNIT_SIDE_UM  # noqa: E402

# ----------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------

TAP      = (65, 44)
LICON    = (66, 44)
LI       = (67, 20)
MCON     = (67, 44)
MET1     = (68, 20)
VIA1     = (68, 44)
MET2     = (69, 20)
MET2_PIN = (69, 16)
VIA2     = (69, 44)
MET3     = (70, 20)
VIA3     = (70, 44)
MET4     = (71, 20)
MET4_PIN = (71, 16)
CAPM     = (89, 44)
PSDM     = (94, 20)

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

COLUMNS = 32
ROWS    = 16
HALF    = COLUMNS // 2

# Outer columns of one half, from the array's edge inwards. Every column
# holds one bit, and column c and column 31 - c hold the same one.
OUTER_COLUMNS = ["b8", "b7", "b8", "b6", "b8", "b7", "b8", "b5",
                 "b8", "b7", "b8", "b6", "b8", "b7", "b8"]

# Column 15 by row, bottom to top. Column 16 is its point image, with bd
# in the place of b0, so b0 and bd meet at the core's centre.
CENTRE_COLUMN = ["b4", "b4", "b4", "b4", "b3", "b3", "b2", "b1",
                 "b0", "b2", "b3", "b3", "b4", "b4", "b4", "b4"]

NETS = ["b8", "b7", "b6", "b5", "b4", "b3", "b2", "b1", "b0", "bd"]


def net_of(column, row):
    """Bottom-plate net of an active unit; columns 0 .. 31, rows 0 .. 15."""
    if column < HALF - 1:
        return OUTER_COLUMNS[column]
    if column > HALF:
        return OUTER_COLUMNS[COLUMNS - 1 - column]
    if column == HALF - 1:
        return CENTRE_COLUMN[row]
    net = CENTRE_COLUMN[ROWS - 1 - row]
    return "bd" if net == "b0" else net


def column_nets(column):
    """The nets of one column, most units first, which is also their track order."""
    nets = {net_of(column, row) for row in range(ROWS)}
    return sorted(nets, key=lambda net: (-sum(net_of(column, row) == net for row in range(ROWS)), net))


# ----------------------------------------------------------------------
# Unit cell, in um, capm at the origin and the tab on its left
# ----------------------------------------------------------------------

SIDE = UNIT_SIDE_UM
RIM  = 0.14          # met3 around capm

# Magic keeps met3 of another plate 1.34 um from a capm. That sets the gap
# between rows (rim and 1.34) and the channels (tab and 1.34).
ROW_GAP      = 1.48
CHANNEL      = 1.82  # tab, two guards and one track
WIDE_CHANNEL = 3.45  # tab, two guards and five tracks
MIDDLE_GAP   = 1.82  # no tab, but as wide as a channel so the centre units see the same

MIMCC_CUTS   = 3     # via3 on capm, 0.2 um at 0.4 um pitch
VIA_X        = -0.295
VIA_Y        = 0.225
TAB          = (-0.46, VIA_Y - 0.165, -RIM, VIA_Y + 0.165)

# The KLayout deck holds met2 0.14 um from capm (capm.11), so the island
# under the bottom-plate via stays just outside the rim.
ISLAND       = (VIA_X - 0.145, VIA_Y - 0.185, VIA_X + 0.145, VIA_Y + 0.185)
PAD          = (VIA_X - 0.145, VIA_Y - 0.16, VIA_X + 0.145, VIA_Y + 0.16)

# A dummy ties its capm down through its own tab, with via3 nearer the capm.
DUMMY_TAB    = (-0.465, TAB[1], -RIM, TAB[3])
DUMMY_VIA3_X = -0.275

TRACK_WIDTH  = 0.26
TRACK_PITCH  = 0.40
FIRST_TRACK  = -1.00  # right edge of the track nearest the unit

# The notch round each island clears it by 0.28 um, because the strip over
# the wide channels is more than 3 um wide (met2.3b). Magic's fringe reaches
# a track's edge through that notch and through the open gaps between rows. An avss guard track on
# each side of a channel's tracks stops it, so no bit's track sees the top
# plate. The guards take the track slots either side of the bits.
NOTCH        = (ISLAND[0] - 0.28, ISLAND[1] - 0.28, -0.15, ISLAND[3] + 0.28)
GUARD_VIA_Y  = 1.2

BAR_WIDTH    = 0.40
X_BAR        = (0.85, 0.85 + BAR_WIDTH)                               # across channels
Y_BAR        = (SIDE / 2 - BAR_WIDTH / 2, SIDE / 2 + BAR_WIDTH / 2)   # across row gaps
MET4_SPACE   = 0.30

# Bars from the core's edge units towards the dummies are wider, so those
# units see as much top plate as inner ones. Widths from the extracted
# C_k^TB, which they make proportional to the units.
EDGE_X_BAR      = 0.50
EDGE_BOTTOM_BAR = 0.62
EDGE_TOP_BAR    = 0.52

BUS_WIDTH    = 0.40
BUS_PITCH    = 0.70
BUS_SPACE    = 0.30
FRAME_GAP    = 0.155  # avss met2 to a dummy's capm
MARGIN       = 0.70   # cell edge to the outer dummies' capm, over their tabs

# An avss met3 plate covers the bus, since Magic's fringe from the edge
# bars reaches it past the dummies. Its via2 band to the frame above sets
# the height, and it keeps 1.34 um from the dummies' capm (Magic).
BUS_COVER_OVERLAP = 0.40
BUS_COVER_SPACE   = 1.40


def square(x, y, half):
    return (x - half, y - half, x + half, y + half)


def track_span(index):
    right = FIRST_TRACK - index * TRACK_PITCH
    return right - TRACK_WIDTH, right


def mimcc_cuts():
    first = (SIDE - (2 * MIMCC_CUTS - 1) * 0.2) / 2
    return [(first + 0.4 * i, first + 0.4 * j, first + 0.4 * i + 0.2, first + 0.4 * j + 0.2)
            for i in range(MIMCC_CUTS) for j in range(MIMCC_CUTS)]


def active_shapes():
    return {
        CAPM: [(0, 0, SIDE, SIDE)],
        MET3: [(-RIM, -RIM, SIDE + RIM, SIDE + RIM), TAB],
        MET4: [(0, 0, SIDE, SIDE)],
        VIA3: mimcc_cuts(),
        VIA2: [square(VIA_X, VIA_Y, 0.1)],
        MET2: [ISLAND],
        VIA1: [square(VIA_X, VIA_Y, 0.075)],
        MET1: [PAD],
        MCON: [square(VIA_X, VIA_Y, 0.085)],
        LI:   [square(VIA_X, VIA_Y, 0.085)],
    }


def dummy_shapes():
    via3 = square(DUMMY_VIA3_X, VIA_Y, 0.1)
    return {
        CAPM: [(0, 0, SIDE, SIDE)],
        MET3: [(-RIM, -RIM, SIDE + RIM, SIDE + RIM), DUMMY_TAB],
        MET4: [(0, 0, SIDE, SIDE), (via3[0] - 0.065, TAB[1], 0, TAB[3])],
        VIA3: mimcc_cuts() + [via3],
        VIA2: [square(VIA_X, VIA_Y, 0.1)],
    }


# ----------------------------------------------------------------------
# Array
# ----------------------------------------------------------------------

class Array:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("cdac_array")
        self.unit = self.cell("cdac_unit", active_shapes())
        self.dummy = self.cell("cdac_dummy", dummy_shapes())

        # capm lower left of every column and row; dummies at -1 and 32, -1 and 16
        self.x = {-1: MARGIN}
        for column in range(COLUMNS + 1):
            if column == HALF:
                gap = MIDDLE_GAP
            elif column in (HALF - 1, HALF + 1):
                gap = WIDE_CHANNEL
            else:
                gap = CHANNEL
            self.x[column] = self.x[column - 1] + SIDE + gap
        self.frame_bottom = len(NETS) * BUS_PITCH - BUS_PITCH + BUS_WIDTH + BUS_SPACE
        self.cover_top = self.frame_bottom + BUS_COVER_OVERLAP
        self.y = {-1: self.cover_top + BUS_COVER_SPACE}
        for row in range(ROWS + 1):
            self.y[row] = self.y[row - 1] + SIDE + ROW_GAP
        self.width = self.x[COLUMNS] + SIDE + MARGIN
        self.height = self.y[ROWS] + SIDE + 0.5

    def cell(self, name, shapes):
        cell = self.layout.create_cell(name)
        for layer, boxes in shapes.items():
            target = cell.shapes(self.layout.layer(*layer))
            for box in boxes:
                target.insert(db.DBox(*box))
        return cell

    def place(self, column, row):
        """Unit frame to array: the right half is mirrored, so every tab faces outwards."""
        if column < HALF:
            return db.DTrans(db.DVector(self.x[column], self.y[row]))
        return db.DTrans(db.DTrans.M90, db.DVector(self.x[column] + SIDE, self.y[row]))

    def draw(self, layer, box, trans=None):
        box = db.DBox(*box)
        if trans is not None:
            box = box.transformed(trans)
        self.top.shapes(self.layout.layer(*layer)).insert(box)
        return box

    def label(self, layer, box, text):
        box = self.draw(layer, box)
        self.top.shapes(self.layout.layer(*layer)).insert(db.DText(text, db.DTrans(box.center() - db.DPoint())))

    def build(self):
        self.units()
        self.top_plate()
        self.bottom_plates()
        self.shield()
        self.substrate_ties()
        self.ports()
        return self.layout

    # ---- units -----------------------------------------------------------

    def units(self):
        for column in range(-1, COLUMNS + 1):
            for row in range(-1, ROWS + 1):
                active = 0 <= column < COLUMNS and 0 <= row < ROWS
                cell = self.unit if active else self.dummy
                self.top.insert(db.DCellInstArray(cell.cell_index(), self.place(column, row)))

    # ---- top plate on met4 --------------------------------------------

    def top_plate(self):
        for row in range(ROWS):
            y0, y1 = self.y[row] + X_BAR[0], self.y[row] + X_BAR[1]
            wide = (EDGE_X_BAR - BAR_WIDTH) / 2
            self.draw(MET4, (self.x[-1] + SIDE + MET4_SPACE, y0 - wide, self.x[0], y1 + wide))
            for column in range(COLUMNS - 1):
                self.draw(MET4, (self.x[column] + SIDE, y0, self.x[column + 1], y1))
            self.draw(MET4, (self.x[COLUMNS - 1] + SIDE, y0 - wide, self.x[COLUMNS] - MET4_SPACE, y1 + wide))

        for column in range(COLUMNS):
            x0, x1 = self.x[column] + Y_BAR[0], self.x[column] + Y_BAR[1]
            wide = (EDGE_BOTTOM_BAR - BAR_WIDTH) / 2
            self.draw(MET4, (x0 - wide, self.y[-1] + SIDE + MET4_SPACE, x1 + wide, self.y[0]))
            for row in range(ROWS - 1):
                self.draw(MET4, (x0, self.y[row] + SIDE, x1, self.y[row + 1]))
            wide = (EDGE_TOP_BAR - BAR_WIDTH) / 2
            self.draw(MET4, (x0 - wide, self.y[ROWS - 1] + SIDE, x1 + wide, self.y[ROWS] - MET4_SPACE))

    # ---- bottom plates on met1 and li ----------------------------------

    def bus_y(self, net):
        top = self.frame_bottom - BUS_SPACE - NETS.index(net) * BUS_PITCH
        return top - BUS_WIDTH, top

    def bottom_plates(self):
        bus_end = {net: 0.0 for net in NETS}
        for column in range(COLUMNS):
            for index, net in enumerate(column_nets(column)):
                rows = [row for row in range(ROWS) if net_of(column, row) == net]
                left, right = track_span(index)
                centre = (left + right) / 2

                # one li jog a unit, from its pad under the nearer tracks to its own
                for row in rows:
                    trans = self.place(column, row)
                    self.draw(LI, (centre - 0.085, VIA_Y - 0.085, VIA_X + 0.085, VIA_Y + 0.085), trans)
                    self.draw(MCON, square(centre, VIA_Y, 0.085), trans)

                # track down to its bus line
                span = db.DBox(left, 0, right, 0).transformed(self.place(column, 0))
                bus_bottom, bus_top = self.bus_y(net)
                self.draw(MET1, (span.left, bus_bottom, span.right, self.y[max(rows)] + VIA_Y + 0.2))
                self.draw(VIA1, square(span.center().x, (bus_bottom + bus_top) / 2, 0.075))
                bus_end[net] = max(bus_end[net], span.right + 0.2)

        for net in NETS:
            bus_bottom, bus_top = self.bus_y(net)
            self.draw(MET2, (0.0, bus_bottom, bus_end[net], bus_top))

    # ---- avss shield ---------------------------------------------------

    def channel(self, column):
        """Channel of a column in its own frame: from the neighbour's capm to its own."""
        if column < HALF:
            return self.x[column] - self.x[column - 1] - SIDE
        return self.x[column + 1] - self.x[column] - SIDE

    def shield(self):
        # met2 covers every channel from rim to rim, with a notch round each
        # island, and a frame round the array. The gaps between rows carry no
        # route and stay open, which keeps met2 away from the top plate there.
        dbu = self.layout.dbu
        inner = (self.x[-1] - FRAME_GAP, self.y[-1] - FRAME_GAP,
                 self.x[COLUMNS] + SIDE + FRAME_GAP, self.y[ROWS] + SIDE + FRAME_GAP)
        shield = db.Region(db.DBox(0.0, self.frame_bottom, self.width, self.height).to_itype(dbu))
        shield -= db.Region(db.DBox(*inner).to_itype(dbu))
        notches = db.Region()

        for column in range(COLUMNS):
            span = db.DBox(-self.channel(column) + 0.15, 0, -0.15, 0).transformed(self.place(column, 0))
            shield.insert(db.DBox(span.left, inner[1], span.right, inner[3]).to_itype(dbu))
            for slot in (-1, len(column_nets(column))):
                left, right = track_span(slot)
                guard = db.DBox(left, 0, right, 0).transformed(self.place(column, 0))
                self.draw(MET1, (guard.left, inner[1], guard.right, inner[3]))
                for row in range(-1, ROWS + 1):
                    self.draw(VIA1, square((left + right) / 2, GUARD_VIA_Y, 0.075), self.place(column, row))
            for row in range(ROWS):
                notches.insert(db.DBox(*NOTCH).transformed(self.place(column, row)).to_itype(dbu))

        self.top.shapes(self.layout.layer(*MET2)).insert(shield.merged() - notches)

        # met3 over the bus, joined to the frame by a row of via2
        self.draw(MET3, (0.0, 0.0, self.width, self.cover_top))
        y = self.frame_bottom + BUS_COVER_OVERLAP / 2
        x = 0.3
        while x + 0.3 < self.width:
            self.draw(VIA2, square(x, y, 0.1))
            x += 0.6

    # ---- substrate -------------------------------------------------------

    def substrate_ties(self):
        # Without a tap the extraction leaves the substrate as a floating node
        # of its own. A tap under each side of the frame ties it to avss.
        y = (self.y[0] + self.y[ROWS - 1]) / 2
        for x in (0.35, self.width - 0.35):
            self.draw(TAP, square(x, y, 0.205))
            self.draw(PSDM, square(x, y, 0.33))
            self.draw(LICON, square(x, y, 0.085))
            self.draw(LI, square(x, y, 0.165))
            self.draw(MCON, square(x, y, 0.085))
            self.draw(MET1, (x - 0.145, y - 0.16, x + 0.145, y + 0.16))
            self.draw(VIA1, square(x, y, 0.075))

    # ---- ports -------------------------------------------------------

    def ports(self):
        for net in NETS:
            bus_bottom, bus_top = self.bus_y(net)
            self.label(MET2_PIN, (0.0, bus_bottom, BUS_WIDTH, bus_top), net)
        self.label(MET2_PIN, (0.0, self.frame_bottom, 0.4, self.frame_bottom + 0.4), "avss")
        y0 = self.y[ROWS // 2 - 1] + X_BAR[0]
        x0 = self.x[HALF - 1] + SIDE + 0.6
        self.label(MET4_PIN, (x0, y0, x0 + 0.4, y0 + BAR_WIDTH), "top")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=Path("build/gds/cdac_array.gds"))
    arguments = parser.parse_args()
    layout = Array().build()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(arguments.output))


if __name__ == "__main__":
    main()
