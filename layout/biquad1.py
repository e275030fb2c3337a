# Drawn core of the first biquad
import os

import pya


LAYERS = {
    "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "metal2": (10, 0), "psd": (14, 0),
    "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0), "thick_oxide": (44, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "top_via1": (125, 0),
    "top_metal1": (126, 0), "label": (10, 25),
}


class Tile:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, trans=None):
        shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(trans * shape if trans else shape)

    def cut(self, layer, x, y, size=0.19, trans=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, trans)

    def place(self, kind, params, trans):
        device = self.layout.create_cell(kind, "SG13_dev", params)
        self.cell.insert(pya.DCellInstArray(device.cell_index(), trans))


# Tiles

def draw_gm(layout, dummy=False):
    tile = Tile(layout, "gm_tile_dummy" if dummy else "gm_tile")
    activ_length = 5.68
    width = 11.46
    height = 16.1
    center_gap = 1.09
    column_gap = 0.85
    # The nmosHV PCell grows its own thick oxide 0.52 um past the diffusion, so the outer
    # nmos sits 0.96 um in to keep that oxide 0.43 um (half of TGO.e) from the side.
    edge_activ = 0.96
    mirror = pya.DTrans(pya.DTrans.M90, pya.DVector(width, 0))

    def snap(value):
        return round(value / 0.005) * 0.005

    # Set rows, gate contacts and bars
    ptap_bottom, ptap_height = 0.75, 0.5
    nmos_bottom = 1.55
    nmos_top = nmos_bottom + activ_length
    pmos_bottom = 8.50
    pmos_top = pmos_bottom + activ_length
    ntap_bottom, ntap_height = 14.50, 0.6
    nwell_bottom = pmos_bottom - 0.62
    nwell_top = ntap_bottom + ntap_height + 0.62
    nmos_gate_contact = 5.42
    pmos_gate_contact = 10.15
    bars = {"vss": 1.0, "inp": 6.215, "outn": 7.315, "outp": 8.415, "inn": 9.515,
            "vdd": ntap_bottom + ntap_height / 2}

    # List columns outer to inner as (nmos w, pmos w, drain net, gate net)
    left = [("0.67u", "0.325u", "outn", "outp"),
            ("0.66u", "0.325u", "outn", "outn"),
            ("1.195u", "0.595u", "outn", "inp")]
    right = [("0.67u", "0.325u", "outp", "outn"),
             ("0.66u", "0.325u", "outp", "outp"),
             ("1.195u", "0.595u", "outp", "inn")]

    # Draw each half as the left one, the right through the mirror
    for half, trans in ((left, None), (right, mirror)):
        x = edge_activ
        for nmos_w, pmos_w, drain_net, gate_net in half:
            wn = float(nmos_w[:-1])
            wp = float(pmos_w[:-1])
            right_edge = x + wn
            to_mirror = trans or pya.DTrans()

            # Place the pair with nmos source down and pmos source up
            tile.place("nmosHV", {"w": nmos_w, "l": "5u", "ng": 1},
                       to_mirror * pya.DTrans(pya.DTrans.R90, pya.DVector(right_edge, nmos_bottom)))
            tile.place("pmosHV", {"w": pmos_w, "l": "5u", "ng": 1},
                       to_mirror * pya.DTrans(pya.DTrans.R270, pya.DVector(right_edge - wp, pmos_top)))

            # Add gate contact tabs beside the channels
            for contact_y in (nmos_gate_contact, pmos_gate_contact):
                tile.box("poly", right_edge, contact_y - 0.07, right_edge + 0.41, contact_y + 0.23, trans)
                tile.box("contact", right_edge + 0.18, contact_y, right_edge + 0.34, contact_y + 0.16, trans)

            # Tie sources to the taps
            tile.box("metal1", x, ptap_bottom + 0.38, right_edge, nmos_bottom + 0.23, trans)
            tile.box("metal1", right_edge - wp, pmos_top - 0.23, right_edge, ntap_bottom + 0.3, trans)

            if dummy:
                # Short drain and gate onto the source
                tile.box("metal1", x, nmos_bottom + 0.07, right_edge + 0.40, nmos_top - 0.07, trans)
                tile.box("metal1", right_edge - wp, pmos_bottom + 0.07, right_edge + 0.40, pmos_top - 0.07, trans)
            else:
                # Join the drains and reach the output bar
                drain_x = snap(right_edge - wp / 2)
                tile.box("metal1", drain_x - 0.11, nmos_top - 0.23, drain_x + 0.11, pmos_bottom + 0.23, trans)
                tile.cut("via1", drain_x, bars[drain_net], trans=trans)

                # Join the gates and reach their bar
                tile.box("metal1", right_edge + 0.18, nmos_gate_contact - 0.05, right_edge + 0.40,
                         pmos_gate_contact + 0.21, trans)
                tile.cut("via1", right_edge + 0.29, bars[gate_net], trans=trans)

            x = right_edge + column_gap

    # Check the centre gap between the halves
    assert abs(2 * (x - column_gap) + center_gap - width) < 1e-6

    # Tie substrate and well
    tile.place("ptap1", {"w": f"{width - 1.5:.3f}u", "l": f"{ptap_height}u"},
               pya.DTrans(pya.DVector(0.75, ptap_bottom)))
    tile.place("ntap1", {"w": f"{width - 2.6:.3f}u", "l": f"{ntap_height}u"},
               pya.DTrans(pya.DVector(1.3, ntap_bottom)))
    tile.box("metal1", 0.83, ptap_bottom + 0.05, width - 0.83, ptap_bottom + ptap_height - 0.05)
    tile.box("metal1", 1.38, ntap_bottom + 0.05, width - 1.38, ntap_bottom + ntap_height - 0.05)

    # Cover the rows with well, implant and thick oxide
    tile.box("nwell", 0.675, nwell_bottom, width - 0.675, nwell_top)
    tile.box("psd", 0.895, pmos_bottom - 0.18, width - 0.895, pmos_top + 0.18)
    tile.box("thick_oxide", 0.44, 0.45, width - 0.44, nwell_top - 0.27)

    # Draw the port bars
    for name, y in bars.items():
        tile.box("metal2", 0.5, y - 0.25, width - 0.5, y + 0.25)

    # Tie the dummy's signal bars to vss at both ends, because floating metal has no net to extract
    if dummy:
        for x in (0.5, width - 0.9):
            tile.box("metal2", x, bars["vss"] - 0.25, x + 0.4, bars["inn"] + 0.25)

    # Drop vias from the rails onto the tap strips
    for step in range(-6, 7):
        tile.cut("via1", width / 2 + step * 0.68, bars["vss"])
        tile.cut("via1", width / 2 + step * 0.68, bars["vdd"])

    signals = ("inp", "outn", "outp", "inn")
    pins = {} if dummy else {name: [bars[name]] for name in signals}
    block = (bars["inp"], bars["inn"])
    info = {"width": width, "height": height, "pins": pins, "rails": {"vss": [bars["vss"]], "vdd": [bars["vdd"]]},
            "block": {name: block for name in pins}}
    return tile.cell, info


def draw_cap(layout, dummy=False):
    tile = Tile(layout, "cap_dummy_tile" if dummy else "cap_unit_tile")
    width, height = 26.0, 38.59
    mid_x, mid_y = width / 2, height / 2

    # Set the bars
    # The SVaricap PCell centres G1 at y = 0.14 and G2 at y = 10.63, so the p and n bars lie right over
    # the gates of the bottom and top varactors. A vss bar lies outside each, so p and n have the same
    # neighbours, and vctrl leaves the tile on a stub at mid-height.
    bottom_row = 1.51
    varactor_pitch = 12.4
    bars = {"p": bottom_row + 0.14, "n": bottom_row + 2 * varactor_pitch + 10.63}
    vss_bars = [bars["p"] - 1.1, bars["n"] + 1.1]
    for y in list(bars.values()) + vss_bars:
        tile.box("metal2", 0.5, y - 0.25, width - 0.5, y + 0.25)

    # Place the varactor column
    # The wells keep 1.36 um from the tile edge, so that two tiles with different vctrl nets can meet
    # (NBL.c asks 3.2 um of p-well between their buried layers). The Nx = 9 device sits in the middle.
    left = 1.36
    gates = []
    for index, fingers in enumerate((10, 9, 10)):
        y = bottom_row + index * varactor_pitch
        tile.place("SVaricap", {"w": "9.74u", "l": "0.8u", "Nx": fingers}, pya.DTrans(pya.DVector(left, y)))
        gates.append((y + 0.14, y + 10.63, left + 0.46 + 2.1 * fingers))

    # Tie the outer gates to the bars over them
    for y, end in ((gates[0][0], gates[0][2]), (gates[2][1], gates[2][2])):
        x = left + 1.05
        while x + 0.3 < end:
            tile.cut("via1", x, y)
            x += 0.8

    # Run the inner gates to their bars
    # Each p riser has its n riser 0.8 um to the right, the pitch of the straps that run over them.
    for x in RISERS:
        tile.box("metal2", x - 0.2, bars["p"], x + 0.2, gates[2][0] + 0.25)
        for y in (gates[1][0], gates[2][0]):
            tile.cut("via1", x, y)
        x += PITCH
        tile.box("metal2", x - 0.2, gates[0][1] - 0.25, x + 0.2, bars["n"])
        for y in (gates[0][1], gates[1][1]):
            tile.cut("via1", x, y)

    # Join the well contacts and bring vctrl out on the stub
    # The column keeps 0.8 um from the varactors, whose first gate finger is an n finger.
    well_x = left - 0.21
    tile.box("metal1", well_x - 0.15, bottom_row + 5.1, well_x + 0.15, height - bottom_row - 5.1)
    for index in range(3):
        y = bottom_row + index * varactor_pitch + 5.1
        tile.box("metal1", well_x - 0.15, y, left + 0.49, y + 0.57)
    tile.box("metal2", 0.2, mid_y - 0.25, well_x + 0.15, mid_y + 0.25)
    tile.cut("via1", well_x, mid_y)

    # Tie the substrate to both vss bars
    tie_x = 24.1
    tile.place("ptap1", {"w": "1u", "l": f"{height - 0.6:.2f}u"}, pya.DTrans(pya.DVector(tie_x, 0.3)))
    for y, sign in ((vss_bars[0], 1), (vss_bars[1], -1)):
        tile.box("metal1", tie_x + 0.08, y - 0.25 * sign, tie_x + 0.92, y + 0.4 * sign)
        for x in (tie_x + 0.295, tie_x + 0.705):
            tile.cut("via1", x, y)

    # Stack the MIM pair in the middle
    # The upper MIM is the lower one mirrored about the horizontal centre line, so p and n each have a
    # top plate strap in the same column and a bottom plate strap beside the other MIM.
    mim_size, plate_margin = 11.09, 0.6
    mim_left = mid_x - mim_size / 2
    mim_bottom = 6.0
    mirror = pya.DTrans(pya.DTrans.M0, pya.DVector(0, height))
    turn = pya.DTrans(pya.DTrans.R180, pya.DVector(width, height))
    mim = {"w": "11.09u", "l": "11.09u"}
    tile.place("cmim", mim, pya.DTrans(pya.DVector(mim_left, mim_bottom)))
    tile.place("cmim", mim, mirror * pya.DTrans(pya.DVector(mim_left, mim_bottom)))

    def stack(x, y, trans):
        for step in (-0.41, 0.0, 0.41):
            for layer in ("via2", "via3", "via4"):
                tile.cut(layer, x + step, y, trans=trans)
        for layer in ("metal3", "metal4"):
            tile.box(layer, x - 0.555, y - 0.2, x + 0.555, y + 0.2, trans)

    # Bring each top plate to its near bar
    column = mim_left + 1.345
    for trans in (None, mirror):
        tile.box("top_metal1", column - 0.82, bars["p"] - 0.65, column + 0.82, mim_bottom + 1.5, trans)
        tile.box("metal5", column - 0.6, bars["p"] - 0.35, column + 0.6, bars["p"] + 1.2, trans)
        for lift in (0.0, 0.84):
            tile.cut("top_via1", column, bars["p"] + lift, 0.42, trans)
        stack(column, bars["p"], trans)

    # Bring each bottom plate to its far bar, the upper MIM's on the other side
    # The two straps cannot share a side, where one would cross the other's bridge to its plate.
    side = mid_x + 7.6
    plate_right = mim_left + mim_size + plate_margin
    for trans in (None, turn):
        tile.box("metal5", plate_right - 0.145, mim_bottom, side + 0.82, mim_bottom + mim_size, trans)
        tile.box("metal5", side - 0.82, mim_bottom, side + 0.82, bars["n"] + 0.3, trans)
        stack(side, bars["n"], trans)

    # Tie the dummy to vss
    # Two Metal2 jumpers across the bar ends, and across the vctrl stub, put every device terminal on vss.
    if dummy:
        for x in (0.5, width - 0.9):
            tile.box("metal2", x, vss_bars[0] - 0.25, x + 0.4, vss_bars[1] + 0.25)

    pins = {} if dummy else {"p": [bars["p"]], "n": [bars["n"]], "vctrl": [mid_y]}
    block = {"p": (bars["p"], bars["n"]), "n": (bars["p"], bars["n"]), "vctrl": (mid_y, mid_y)}
    info = {"width": width, "height": height, "pins": pins, "rails": {"vss": vss_bars},
            "block": {name: block[name] for name in pins}}
    return tile.cell, info


def draw_switch(layout, dummy=False):
    tile = Tile(layout, "switch_tile_dummy" if dummy else "switch_tile")
    finger_pitch = 0.83
    bar_pitch = 1.10

    # Set the p half's floorplan, the n half being its mirror image about the axis
    nmos_x, nmos_y = 0.75, 0.95
    pmos_x, pmos_y = nmos_x + 3.62 + 1.30, 4.80
    hold_x, hold_y = pmos_x + 1.96 + 0.25, 2.50
    tap_y = 0.70
    axis = hold_x + 0.98
    width = 2 * axis
    height = nmos_y + 12.52 + 0.43
    ntap_x = pmos_x + 0.98 - 0.5
    ntap_y = pmos_y + 6.0 + 0.45

    # Draw the port bars, plates outside and drains inside around ref
    pins = {"vss": tap_y + 0.39, "selb": hold_y - 0.31}
    for index, port in enumerate(("up", "p", "ref", "n", "un", "selb_top")):
        pins[port] = pins["selb"] + bar_pitch * (index + 1)
    pins["vdd"] = ntap_y + 0.39
    pins["sel"] = nmos_y + 12.31
    if dummy:
        pins = {"vss": pins["vss"], "vdd": pins["vdd"]}
    for y in pins.values():
        tile.box("metal2", 0.5, y - 0.25, width - 0.5, y + 0.25)

    def via(x, y):
        tile.box("metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        tile.cut("via1", x, y)

    def contact(x, y):
        tile.cut("contact", x, y, 0.16)

    def column(x0, index):
        return x0 + 0.07 + finger_pitch * index + 0.08

    def finger(x0, index):
        return x0 + 0.565 + finger_pitch * index

    def place(kind, params, x, y, mirrored=False):
        tile.place(kind, params, pya.DTrans(pya.DTrans.M90 if mirrored else pya.DTrans.R0, pya.DVector(x, y)))

    # Add the substrate tie, thick oxide and well
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, axis - 0.39, tap_y)
    tile.box("thick_oxide", nmos_x - 0.27, nmos_y - 0.52, width - nmos_x + 0.27, nmos_y + 12.52)
    tile.box("nwell", pmos_x - 0.62, pmos_y - 0.62, width - pmos_x + 0.62, ntap_y + 0.78 + 0.62)
    via(axis, pins["vss"])

    def half(mirrored):
        def fx(x):
            return width - x if mirrored else x

        def side_box(layer, x0, y0, x1, y1):
            tile.box(layer, fx(x0), y0, fx(x1), y1)

        def side_via(x, y):
            via(fx(x), y)

        def side_contact(x, y):
            contact(fx(x), y)

        drain = "n" if mirrored else "p"
        plate = "un" if mirrored else "up"

        # Place the main nmos and join its gates above
        place("nmosHV", {"w": "48u", "l": "0.45u", "ng": 4}, fx(nmos_x), nmos_y, mirrored)
        strip = nmos_y + 12.0
        side_box("poly", nmos_x + 0.34, strip + 0.16, nmos_x + 3.28, strip + 0.46)
        for index in range(4):
            side_contact(finger(nmos_x, index), strip + 0.31)
        if dummy:
            side_box("metal1", nmos_x + 0.07, strip + 0.18, nmos_x + 3.55, strip + 0.44)
            for index in range(5):
                x = column(nmos_x, index)
                side_box("metal1", x - 0.08, pins["vss"] - 0.15, x + 0.08, strip + 0.2)
                side_via(x, pins["vss"])
        else:
            side_box("metal1", nmos_x + 0.34, strip + 0.18, nmos_x + 3.28, strip + 0.44)
            for index in range(4):
                side_via(finger(nmos_x, index), pins["sel"])
            for index in range(5):
                side_via(column(nmos_x, index), pins[plate if index % 2 == 0 else drain])

        # Place the main pmos and join its gates below
        # The gate poly runs down past the well edge to the selb strip, so the source columns stay free to reach the up bar.
        place("pmosHV", {"w": "12u", "l": "0.45u", "ng": 2}, fx(pmos_x), pmos_y, mirrored)
        gate_y = hold_y - 0.31
        for index in range(2):
            x = pmos_x + 0.34 + finger_pitch * index
            side_box("poly", x, gate_y - 0.15, x + 0.45, pmos_y - 0.17)
            side_contact(finger(pmos_x, index), gate_y)
        side_box("poly", pmos_x + 0.34, gate_y - 0.15, pmos_x + 1.62, gate_y + 0.15)
        if dummy:
            side_box("metal1", pmos_x + 0.07, gate_y - 0.13, pmos_x + 1.89, gate_y + 0.13)
            for index in range(3):
                x = column(pmos_x, index)
                side_box("metal1", x - 0.08, gate_y, x + 0.08, pmos_y + 6.0)
            side_box("metal1", pmos_x + 0.07, pmos_y + 5.8, pmos_x + 1.89, ntap_y + 0.69)
        else:
            # Extend the columns below the diffusion alike on both halves, though only the p half needs them
            for index, port in ((0, "up"), (1, "p"), (2, "up")):
                x = column(pmos_x, index)
                side_box("metal1", x - 0.08, pins[port] - 0.19, x + 0.08, pmos_y + 0.1)
                side_via(x, pins[drain if index == 1 else plate])
            for index in range(2):
                side_via(finger(pmos_x, index), pins["selb"])

        # Tie the well above the main pmos
        place("ntap1", {"w": "1u", "l": "0.78u"}, fx(ntap_x + 1.0) if mirrored else ntap_x, ntap_y)
        for offset in (0.25, 0.75):
            side_via(ntap_x + offset, pins["vdd"])

    half(False)
    half(True)

    # Place the hold devices on the axis
    # Each two-finger cell holds the p and n side devices of one type, which share the middle ref column.
    place("nmosHV", {"w": "2u", "l": "0.45u", "ng": 2}, hold_x, hold_y)
    place("pmosHV", {"w": "2u", "l": "0.45u", "ng": 2}, hold_x, pmos_y)
    low_gate = hold_y - 0.31
    high_gate = pmos_y + 1.31
    tile.box("poly", hold_x + 0.34, low_gate - 0.15, hold_x + 1.62, low_gate + 0.15)
    tile.box("poly", hold_x + 0.34, high_gate - 0.15, hold_x + 1.62, high_gate + 0.15)
    for index in range(2):
        contact(finger(hold_x, index), low_gate)
    contact(axis, high_gate)
    if dummy:
        tile.box("metal1", hold_x + 0.07, low_gate - 0.13, hold_x + 1.89, low_gate + 0.13)
        tile.box("metal1", hold_x + 0.07, high_gate - 0.13, hold_x + 1.89, high_gate + 0.13)
        tile.box("metal1", axis - 0.15, tap_y + 0.5, axis + 0.15, low_gate)
        for index in range(3):
            x = column(hold_x, index)
            tile.box("metal1", x - 0.08, low_gate, x + 0.08, hold_y + 0.1)
            tile.box("metal1", x - 0.08, pmos_y + 0.9, x + 0.08, high_gate)
        tile.box("metal1", axis - 0.105, high_gate, axis + 0.105, pins["vdd"])
        via(axis, pins["vdd"])
    else:
        tile.box("metal1", pmos_x + 0.34, low_gate - 0.13, width - pmos_x - 0.34, low_gate + 0.13)
        for index in range(2):
            via(finger(hold_x, index), pins["selb"])
        for index in range(3):
            x = column(hold_x, index)
            tile.box("metal1", x - 0.08, hold_y + 0.9, x + 0.08, pmos_y + 0.1)

        # Run both plate columns up to the un bar, past a short sel pad on the axis
        for index in (0, 2):
            x = column(hold_x, index)
            tile.box("metal1", x - 0.08, pmos_y + 0.1, x + 0.08, pins["un"] + 0.19)
        via(column(hold_x, 0), pins["up"])
        via(column(hold_x, 1), pins["ref"])
        via(column(hold_x, 2), pins["un"])
        tile.box("metal1", axis - 0.2, high_gate - 0.13, axis + 0.2, high_gate + 0.13)
        tile.box("metal1", axis - 0.105, high_gate, axis + 0.105, pins["sel"])
        via(axis, pins["sel"])

    # List the bars, the second selb bar mirroring the first about ref
    rails = {name: [pins.pop(name)] for name in ("vss", "vdd")}
    bars = {port: [round(y, 3)] for port, y in pins.items() if port != "selb_top"}
    block = {}
    if not dummy:
        bars["selb"].append(round(pins["selb_top"], 3))
        block = {port: (pins["up"], pins["un"]) if port in ("up", "p", "ref", "n", "un") else (pins["selb"], pins["sel"])
                 for port in bars}
    info = {"width": round(width, 3), "height": round(height, 3), "pins": bars, "rails": rails, "block": block}
    return tile.cell, info


# Core floorplan

PITCH = 0.8          # track and strap pitch
TRACK = 0.3          # Metal2 track width
STRAP = 0.3          # Metal3 strap width
ROW_GAP = 2.0        # space between a tile row and its neighbour
CHANNEL_GAP = 1.0    # space between a channel's outer track and a tile row
MARGIN_LINES = 12    # vertical lines in each side margin
SWITCH_SLOT = 19.5   # switch pitch, so that four switches span three capacitor tiles

# Arrays of gm units per path: name, count, (inp, inn, outp, outn) of I, of Q
GM_ROWS = [
    [("in", 2, ("inip", "inin", "v1ip", "v1in"), ("inqp", "inqn", "v1qp", "v1qn")),
     ("damp", 5, ("outip", "outin", "outin", "outip"), ("outqp", "outqn", "outqn", "outqp")),
     ("fwd", 3, ("v1ip", "v1in", "outip", "outin"), ("v1qp", "v1qn", "outqp", "outqn")),
     ("fb", 3, ("outip", "outin", "v1in", "v1ip"), ("outqp", "outqn", "v1qn", "v1qp"))],
    [("x1", 8, ("v1qp", "v1qn", "v1in", "v1ip"), ("v1ip", "v1in", "v1qp", "v1qn")),
     ("x2", 8, ("outqp", "outqn", "outin", "outip"), ("outip", "outin", "outqp", "outqn"))],
]

# Capacitor rows of one integrator pair, near the channel first: group (f fixed, 0 to 2 bank bits) and units per path
CAP_ROWS = [[("f", 3), ("1", 2)], [("2", 4), ("0", 1)]]
SWITCH_ROW = [("2", 4), ("1", 2), ("0", 1)]

PORTS = ["inip", "inin", "inqp", "inqn", "outip", "outin", "outqp", "outqn", "vctrl",
         "sel0", "sel1", "sel2", "selb0", "selb1", "selb2", "ref", "vdd", "vss"]

# Channel tracks, counted from the row that faces the channel's first track
# Every pair has a vss track on each side, so that p and n, and I and Q, have the same neighbours.
# Two vss tracks part the nodes of the signal channel, where the I pair of one node would otherwise
# couple to the Q pair of the next.
SIGNAL_TRACKS = ["vss", "inip", "inin", "vss", "inqp", "inqn", "vss", "vss", "v1ip", "v1in", "vss", "v1qp", "v1qn",
                 "vss", "vss", "outip", "outin", "vss", "outqp", "outqn", "vss"]
# A bank channel counts from its switch row, and two vss tracks part its control tracks from the node pairs.
# The two paths' bank groups are mirrored about the middle of their block, because each group has as many
# straps from the switch side as from the capacitor side.
BANK_TRACKS = ["vss", "sel0", "selb0", "sel1", "selb1", "sel2", "selb2", "ref", "vss",
               "vss", "{node}{a}p", "{node}{a}n", "vss", "{node}{b}p", "{node}{b}n",
               "vss", "{tag}{a}_g0p", "{tag}{a}_g0n", "vss", "{tag}{a}_g1p", "{tag}{a}_g1n",
               "vss", "{tag}{a}_g2p", "{tag}{a}_g2n", "vss", "{tag}{b}_g2p", "{tag}{b}_g2n",
               "vss", "{tag}{b}_g1p", "{tag}{b}_g1n", "vss", "{tag}{b}_g0p", "{tag}{b}_g0n",
               "vss", "vctrl", "vss"]

# Strap lanes, as offsets from the tile's left edge
# The gm lanes are mirrored about the tile centre and the two rows of the signal channel alternate.
GM_LANES = {"upper": {"inp": 2.875, "outn": 4.475, "outp": 6.875, "inn": 8.475},
            "lower": {"inp": 3.675, "outn": 5.275, "outp": 6.075, "inn": 7.675}}
# A capacitor tile has a shielded vctrl lane at its left edge and the shielded pairs of the near row (0)
# and the far row (1), each pair right over the tile's p and n risers.
CAP_LANES = [(-0.4, "vss", None), (0.4, "vctrl", None), (1.2, "vss", None),
             (9.8, "vss", None), (10.6, "p", 0), (11.4, "n", 0), (12.2, "vss", None),
             (13.8, "vss", None), (14.6, "p", 1), (15.4, "n", 1), (16.2, "vss", None)]
# The p risers of a capacitor tile, each with its n riser one pitch to the right
RISERS = (6.6, 10.6, 14.6, 18.6)
# The switch lanes follow the bars. They start at one offset in even slots and another in odd slots,
# which keeps them 0.8 um from every capacitor lane over the 78 um that three tiles and four slots share.
SWITCH_LANES = {"sel": 0.0, "up": 0.8, "p": 1.6, "ref": 2.4, "n": 3.2, "un": 4.0, "selb": 4.8}
SWITCH_LANE_START = (4.1, 10.6)

CONTROL = ["vctrl", "ref", "sel0", "selb0", "sel1", "selb1", "sel2", "selb2"]


def interleave(count):
    # Order the I and Q units of one array as I Q Q I I Q Q I ...
    return [("i", "q", "q", "i")[k % 4] for k in range(2 * count)]


def reach_key(net):
    # Group the tracks that a strap must span: both paths of a node, or both sides of a pair
    if net[:-2] in ("in", "v1", "out") and net[-2:] in ("ip", "in", "qp", "qn"):
        return net[:-2]
    if net.startswith("sel"):
        return "sel" + net[-1]
    if "_g" in net:
        return net[:-1]
    return net


def main(gds_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("biquad1")

    gm_tile, gm_info = draw_gm(layout)
    gm_dummy, _ = draw_gm(layout, dummy=True)
    cap_tile, cap_info = draw_cap(layout)
    cap_dummy, _ = draw_cap(layout, dummy=True)
    switch_tile, switch_info = draw_switch(layout)
    switch_dummy, _ = draw_switch(layout, dummy=True)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def strap(x, landings, reach=()):
        ends = list(landings) + list(reach)
        box("metal3", x - STRAP / 2, min(ends) - 0.15, x + STRAP / 2, max(ends) + 0.15)
        for y in landings:
            box("via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # Size the rows and the core
    row_tiles = {
        "gm_a": 2 + sum(2 * count for _, count, _, _ in GM_ROWS[0]),
        "gm_b": 2 + sum(2 * count for _, count, _, _ in GM_ROWS[1]),
        "cap": max(2 + sum(2 * count for _, count in row) for row in CAP_ROWS),
        "switch": 2 + sum(2 * count for _, count in SWITCH_ROW),
    }
    cap_width = row_tiles["cap"] * cap_info["width"]
    switch_width = row_tiles["switch"] * SWITCH_SLOT
    core_width = max(row_tiles["gm_a"] * gm_info["width"], row_tiles["gm_b"] * gm_info["width"],
                     cap_width, switch_width)
    margin = MARGIN_LINES * PITCH + 1.0
    width = core_width + 2 * margin
    centre = width / 2
    reach_left = margin - MARGIN_LINES * PITCH - 0.3
    period = 3 * cap_info["width"]
    cap_start = centre - cap_width / 2
    switch_start = cap_start + period * round((cap_width - switch_width) / 2 / period)
    rail_y = {}
    labels = {}

    def channel(y_base, names, upward, ends=None):
        # Lay out tracks from y_base away from the row below (upward) or above (downward)
        tracks = []
        for index, name in enumerate(names):
            offset = CHANNEL_GAP + TRACK / 2 + index * PITCH
            y = y_base + offset if upward else y_base - offset
            end = (ends or {}).get(name, width - reach_left)
            box("metal2", reach_left, y - TRACK / 2, end, y + TRACK / 2)
            if name == "vss":
                rail_y.setdefault("vss", []).append(y)
            tracks.append((name, y))
        return tracks

    def track_y(tracks, net):
        return next(y for name, y in tracks if name == net)

    def reach(tracks, net):
        return [y for name, y in tracks if reach_key(name) == reach_key(net)]

    def extent(names):
        return CHANNEL_GAP * 2 + (len(names) - 1) * PITCH + TRACK

    def place(tile, info, x, y, flip):
        trans = pya.DCplxTrans(1.0, 0.0, True, x, y + info["height"]) if flip else pya.DCplxTrans(1.0, 0.0, False, x, y)
        top.insert(pya.DCellInstArray(tile.cell_index(), trans))

    def bar_y(info, y_bar, y, flip):
        return y + info["height"] - y_bar if flip else y + y_bar

    def bars(info, pin, y, flip):
        return [bar_y(info, y_bar, y, flip) for y_bar in info["pins"][pin]]

    def rails(info, y, flip, names):
        for name in names:
            for y_rail in info["rails"][name]:
                bar = bar_y(info, y_rail, y, flip)
                box("metal2", reach_left, bar - 0.25, width - reach_left, bar + 0.25)
                rail_y.setdefault(name, []).append(bar)

    def check_lanes(lanes, where):
        # Stop if two straps of different nets in one channel come closer than the pitch
        lanes = sorted(set(lanes))
        for (x0, net0), (x1, net1) in zip(lanes, lanes[1:]):
            if x1 - x0 < PITCH - 1e-6 and not (x1 - x0 < 1e-6 and net0 == net1):
                raise RuntimeError(f"{where}: the {net0} strap at x = {x0:.2f} and the {net1} strap at {x1:.2f} are too close")

    def bank_block(y, flip, node, tag, paths):
        # Draw the switch row, channel and two capacitor rows of one integrator pair, flipped: the mirror image
        names = [name.format(node=node, tag=tag, a=paths[0], b=paths[1]) for name in BANK_TRACKS]
        order = [("switch", switch_info["height"]), ("channel", extent(names)),
                 ("near", cap_info["height"]), ("gap", ROW_GAP), ("far", cap_info["height"])]
        if flip:
            order.reverse()
        spots = {}
        cursor = y
        for name, size in order:
            spots[name] = cursor
            cursor += size
        tracks = channel(spots["channel"] + (extent(names) if flip else 0), names, upward=not flip)
        lanes = []

        # Place the capacitor rows with their vss rails
        for row, spot in enumerate((spots["near"], spots["far"])):
            x = cap_start
            place(cap_dummy, cap_info, x, spot, flip)
            for group, count in CAP_ROWS[row]:
                for path in interleave(count):
                    x += cap_info["width"]
                    place(cap_tile, cap_info, x, spot, flip)
            place(cap_dummy, cap_info, x + cap_info["width"], spot, flip)
            rails(cap_info, spot, flip, ["vss"])
        vss_y = [y_rail for y_rail in rail_y["vss"] if min(cursor, y) <= y_rail <= max(cursor, y)]

        # Strap every capacitor unit, the far row's straps crossing the near row
        for row, spot in enumerate((spots["near"], spots["far"])):
            x = cap_start
            for group, count in CAP_ROWS[row]:
                for path in interleave(count):
                    x += cap_info["width"]
                    if group == "f":
                        nets = {"p": f"{node}{path}p", "n": f"{node}{path}n"}
                    else:
                        nets = {"p": f"{tag}{path}_g{group}p", "n": f"{tag}{path}_g{group}n"}
                    nets["vctrl"] = "vctrl"
                    far = bar_y(cap_info, max(cap_info["block"]["p"]), spot, flip)
                    deepest = far
                    for offset, pin, lane_row in CAP_LANES:
                        if pin in ("p", "n") and lane_row == row:
                            ends = bars(cap_info, pin, spot, flip) + [track_y(tracks, nets[pin])]
                            strap(x + offset, ends, [far] + reach(tracks, nets[pin]))
                            deepest = max([deepest] + reach(tracks, nets[pin]), key=lambda y_end: abs(y_end - far))
                            lanes.append((x + offset, nets[pin]))
                        elif pin == "vctrl":
                            strap(x + offset, bars(cap_info, "vctrl", spot, flip) + [track_y(tracks, "vctrl")], [far])
                            lanes.append((x + offset, "vctrl"))
                    # Run the vss shields the whole length of the pairs beside them
                    low, high = sorted((deepest, far))
                    for offset, pin, lane_row in CAP_LANES:
                        if pin == "vss":
                            strap(x + offset, [y_rail for y_rail in vss_y if low <= y_rail <= high], [low, high])
                            lanes.append((x + offset, "vss"))

        # Place the switch row, one switch per unit of each bank bit, and strap it
        x = switch_start
        slot = 0
        place(switch_dummy, switch_info, x, spots["switch"], flip)
        for bit, count in SWITCH_ROW:
            for path in interleave(count):
                slot += 1
                x = switch_start + slot * SWITCH_SLOT
                place(switch_tile, switch_info, x, spots["switch"], flip)
                nets = {"p": f"{node}{path}p", "n": f"{node}{path}n", "up": f"{tag}{path}_g{bit}p",
                        "un": f"{tag}{path}_g{bit}n", "sel": f"sel{bit}", "selb": f"selb{bit}", "ref": "ref"}
                for pin, offset in SWITCH_LANES.items():
                    lane = x + SWITCH_LANE_START[slot % 2] + offset
                    block = [bar_y(switch_info, y_bar, spots["switch"], flip) for y_bar in switch_info["block"][pin]]
                    strap(lane, bars(switch_info, pin, spots["switch"], flip) + [track_y(tracks, nets[pin])],
                          block + reach(tracks, nets[pin]))
                    lanes.append((lane, nets[pin]))
        place(switch_dummy, switch_info, switch_start + (slot + 1) * SWITCH_SLOT, spots["switch"], flip)
        rails(switch_info, spots["switch"], flip, ["vdd", "vss"])
        check_lanes(lanes, f"{tag} channel")

        for name, y_track in tracks:
            if name != "vss":
                labels.setdefault(name, (centre, y_track))
        return tracks, cursor

    # Draw the C2 block at the bottom, its switches towards the gm rows and its Q tracks first
    c2_tracks, y = bank_block(0.0, True, "out", "c2", "qi")
    y += ROW_GAP

    # Draw the gm rows around the signal channel
    gm_b_y = y
    gm_a_y = gm_b_y + gm_info["height"] + extent(SIGNAL_TRACKS)

    def gm_start(tiles):
        return centre - (tiles // 2) * gm_info["width"]

    # Stop the input tracks past the input units at the left end of the upper row, because the
    # preamp's output pole sits close to the band and every femtofarad on it costs gain and noise.
    inputs_end = gm_start(row_tiles["gm_a"]) + (1 + 2 * GM_ROWS[0][0][1]) * gm_info["width"]
    signal = channel(gm_b_y + gm_info["height"], SIGNAL_TRACKS, upward=True,
                     ends={name: inputs_end for name in ("inip", "inin", "inqp", "inqn")})

    # Every second unit of a path takes both inputs and both outputs swapped, the same circuit,
    # so that p and n take turns on each bar and lane of the tile.
    swapped = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp"}
    lanes = []
    for row, row_y, flip, tiles, side in ((GM_ROWS[1], gm_b_y, True, row_tiles["gm_b"], "lower"),
                                          (GM_ROWS[0], gm_a_y, False, row_tiles["gm_a"], "upper")):
        x = gm_start(tiles)
        place(gm_dummy, gm_info, x, row_y, flip)
        turns = {"i": 0, "q": 0}
        for name, count, nets_i, nets_q in row:
            for path in interleave(count):
                x += gm_info["width"]
                place(gm_tile, gm_info, x, row_y, flip)
                nets = dict(zip(("inp", "inn", "outp", "outn"), nets_i if path == "i" else nets_q))
                if turns[path] % 2:
                    nets = {pin: nets[swapped[pin]] for pin in nets}
                turns[path] += 1
                for pin, offset in GM_LANES[side].items():
                    block = [bar_y(gm_info, y_bar, row_y, flip) for y_bar in gm_info["block"][pin]]
                    strap(x + offset, bars(gm_info, pin, row_y, flip) + [track_y(signal, nets[pin])],
                          block + reach(signal, nets[pin]))
                    lanes.append((x + offset, nets[pin]))
        place(gm_dummy, gm_info, x + gm_info["width"], row_y, flip)
        rails(gm_info, row_y, flip, ["vdd", "vss"])
    check_lanes(lanes, "signal channel")
    for name, y_track in signal:
        if name != "vss":
            labels[name] = (min(centre, inputs_end - 2.0), y_track)
    y = gm_a_y + gm_info["height"] + ROW_GAP

    # Draw the C1 block on top
    c1_tracks, y_top = bank_block(y, False, "v1", "c1", "iq")

    # Run the margin lines: risers from the signal channel, control trunks and rails
    # Each I line has its Q twin at the mirrored place in the other margin, and a vss line
    # on each side of every riser pair.
    def line(slot, side, landings, reach_ys=()):
        x = margin - (slot + 1) * PITCH if side == "left" else width - margin + (slot + 1) * PITCH
        strap(x, landings, reach_ys)

    for side, path in (("left", "i"), ("right", "q")):
        for slot, (net, tracks) in ((1, (f"v1{path}p", c1_tracks)), (2, (f"v1{path}n", c1_tracks)),
                                    (4, (f"out{path}p", c2_tracks)), (5, (f"out{path}n", c2_tracks))):
            line(slot, side, [track_y(signal, net), track_y(tracks, net)], reach(signal, net) + reach(tracks, net))
        for slot in (0, 3, 6):
            line(slot, side, rail_y["vss"])
        line(11, side, rail_y["vdd"])
    for index, net in enumerate(CONTROL):
        line(7 + index % 4, "left" if index < 4 else "right", [track_y(c1_tracks, net), track_y(c2_tracks, net)])
    for net in ("vdd", "vss"):
        labels[net] = (centre, rail_y[net][0])

    # Label the ports in their schematic order, then every inner net, on its track in the top cell
    text = layout.layer(*LAYERS["label"])
    for name in PORTS + sorted(set(labels) - set(PORTS)):
        x, y_label = labels[name]
        top.shapes(text).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y_label))))

    layout.write(gds_path)
    bounds = top.dbbox()
    print(f"biquad1: {bounds.width():.1f} x {bounds.height():.1f} um, {bounds.width() * bounds.height() / 1e6:.4f} mm2, wrote {gds_path}")


main(os.environ.get("BIQUAD1_GDS", "build/layout/biquad1.gds"))
