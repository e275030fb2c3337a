# Drawn core of the first biquad
import os

import pya


# Tiles

def draw_gm(layout, dummy=False):
    activ_length = 5.68
    width = 11.35
    height = 16.1
    center_gap = 1.09
    column_gap = 0.85
    # The nmosHV PCell grows its own thick oxide 0.52 um past the diffusion, so the outer
    # nmos sits 0.96 um in to keep that oxide 0.43 um (half of TGO.e) from the side.
    edge_activ = 0.96

    # Look up layers
    poly = layout.layer(5, 0)
    contact = layout.layer(6, 0)
    metal1 = layout.layer(8, 0)
    via1 = layout.layer(19, 0)
    metal2 = layout.layer(10, 0)
    psd = layout.layer(14, 0)
    nwell = layout.layer(31, 0)
    thick_oxide = layout.layer(44, 0)

    cell = layout.create_cell("gm_tile_dummy" if dummy else "gm_tile")
    mirror = pya.DTrans(pya.DTrans.M90, pya.DVector(width, 0))

    def rect(layer, x0, y0, x1, y1, trans=None):
        box = pya.DBox(x0, y0, x1, y1)
        cell.shapes(layer).insert(trans * box if trans else box)

    def snap(value):
        return round(value / 0.005) * 0.005

    def via(x, y, trans=None):
        rect(via1, x - 0.095, y - 0.095, x + 0.095, y + 0.095, trans)

    def place(name, params, trans):
        device = layout.create_cell(name, "SG13_dev", params)
        cell.insert(pya.DCellInstArray(device.cell_index(), trans))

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
    # The schematic's 0.644, 0.654 and 0.322 um are off the 5 nm grid, so the nearest widths are drawn.
    left = [("0.655u", "0.32u", "outn", "outp"),
            ("0.645u", "0.32u", "outn", "outn"),
            ("1.17u", "0.585u", "outn", "inp")]
    right = [("0.655u", "0.32u", "outp", "outn"),
             ("0.645u", "0.32u", "outp", "outp"),
             ("1.17u", "0.585u", "outp", "inn")]

    # Draw each half as the left one, the right through the mirror
    for half, trans in ((left, None), (right, mirror)):
        x = edge_activ
        for nmos_w, pmos_w, drain_net, gate_net in half:
            wn = float(nmos_w[:-1])
            wp = float(pmos_w[:-1])
            right_edge = x + wn
            to_mirror = trans or pya.DTrans()

            # Place the pair with nmos source down and pmos source up
            place("nmosHV", {"w": nmos_w, "l": "5u", "ng": 1},
                  to_mirror * pya.DTrans(pya.DTrans.R90, pya.DVector(right_edge, nmos_bottom)))
            place("pmosHV", {"w": pmos_w, "l": "5u", "ng": 1},
                  to_mirror * pya.DTrans(pya.DTrans.R270, pya.DVector(right_edge - wp, pmos_top)))

            # Add gate contact tabs beside the channels
            for contact_y in (nmos_gate_contact, pmos_gate_contact):
                rect(poly, right_edge, contact_y - 0.07, right_edge + 0.41, contact_y + 0.23, trans)
                rect(contact, right_edge + 0.18, contact_y, right_edge + 0.34, contact_y + 0.16, trans)

            # Tie sources to the taps
            rect(metal1, x, ptap_bottom + 0.38, right_edge, nmos_bottom + 0.23, trans)
            rect(metal1, right_edge - wp, pmos_top - 0.23, right_edge, ntap_bottom + 0.3, trans)

            if dummy:
                # Short drain and gate onto the source
                rect(metal1, x, nmos_bottom + 0.07, right_edge + 0.40, nmos_top - 0.07, trans)
                rect(metal1, right_edge - wp, pmos_bottom + 0.07, right_edge + 0.40, pmos_top - 0.07, trans)
            else:
                # Join the drains and reach the output bar
                drain_x = snap(right_edge - wp / 2)
                rect(metal1, drain_x - 0.11, nmos_top - 0.23, drain_x + 0.11, pmos_bottom + 0.23, trans)
                via(drain_x, bars[drain_net], trans)

                # Join the gates and reach their bar
                rect(metal1, right_edge + 0.18, nmos_gate_contact - 0.05, right_edge + 0.40,
                     pmos_gate_contact + 0.21, trans)
                via(right_edge + 0.29, bars[gate_net], trans)

            x = right_edge + column_gap

    # Check the centre gap between the halves
    assert abs(2 * (x - column_gap) + center_gap - width) < 1e-6

    # Tie substrate and well
    place("ptap1", {"w": f"{width - 1.5:.3f}u", "l": f"{ptap_height}u"},
          pya.DTrans(pya.DVector(0.75, ptap_bottom)))
    place("ntap1", {"w": f"{width - 2.6:.3f}u", "l": f"{ntap_height}u"},
          pya.DTrans(pya.DVector(1.3, ntap_bottom)))
    rect(metal1, 0.83, ptap_bottom + 0.05, width - 0.83, ptap_bottom + ptap_height - 0.05)
    rect(metal1, 1.38, ntap_bottom + 0.05, width - 1.38, ntap_bottom + ntap_height - 0.05)

    # Cover the rows with well, implant and thick oxide
    rect(nwell, 0.675, nwell_bottom, width - 0.675, nwell_top)
    rect(psd, 0.895, pmos_bottom - 0.18, width - 0.895, pmos_top + 0.18)
    rect(thick_oxide, 0.44, 0.45, width - 0.44, nwell_top - 0.27)

    # Draw the port bars
    for name, y in bars.items():
        rect(metal2, 0.5, y - 0.25, width - 0.5, y + 0.25)

    # Tie the dummy's signal bars to vss at both ends, because floating metal has no net to extract
    if dummy:
        for x in (0.5, width - 0.9):
            rect(metal2, x, bars["vss"] - 0.25, x + 0.4, bars["inn"] + 0.25)

    # Drop vias from the rails onto the tap strips
    for i in range(-6, 7):
        via(width / 2 + i * 0.68, bars["vss"])
        via(width / 2 + i * 0.68, bars["vdd"])

    pins = {"vdd": bars["vdd"], "vss": bars["vss"]} if dummy else dict(bars)
    return cell, {"width": width, "height": height, "pins": pins}


def draw_cap(layout, dummy=False):
    width, height = 26.0, 38.59
    mid_x, mid_y = width / 2, height / 2

    # look up the layers
    metal1, via1, metal2 = layout.layer(8, 0), layout.layer(19, 0), layout.layer(10, 0)
    via2, metal3, via3 = layout.layer(29, 0), layout.layer(30, 0), layout.layer(49, 0)
    metal4, via4, metal5 = layout.layer(50, 0), layout.layer(66, 0), layout.layer(67, 0)
    top_via1, top_metal1 = layout.layer(125, 0), layout.layer(126, 0)

    cell = layout.create_cell("cap_dummy_tile" if dummy else "cap_unit_tile")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layer).insert(pya.DBox(x0, y0, x1, y1))

    def cut(layer, x, y, size=0.19):
        box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(pcell, x, y, rotation=0):
        transform = pya.DCplxTrans(1.0, rotation, False, x, y)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), transform))

    # draw the port bars
    # The SVaricap PCell centres G1 at y = 0.14 and G2 at y = 10.63, so the p and n bars lie right over
    # the gates of the bottom and top varactors.
    bottom_row = 1.51
    varactor_pitch = 12.4
    bars = {
        "vss": bottom_row - 0.96,
        "p": bottom_row + 0.14,
        "n": bottom_row + 2 * varactor_pitch + 10.63,
        "vctrl": bottom_row + 2 * varactor_pitch + 11.73,
    }
    for y in bars.values():
        box(metal2, 0.5, y - 0.25, width - 0.5, y + 0.25)

    # place the varactor column
    # The wells keep 1.36 um from the tile edge, so that two tiles with different vctrl nets can meet
    # (NBL.c asks 3.2 um of p-well between their buried layers). The Nx = 9 device sits in the middle.
    left = 1.36
    gates = []
    for index, fingers in enumerate((10, 9, 10)):
        varactor = layout.create_cell("SVaricap", "SG13_dev", {"w": "9.74u", "l": "0.8u", "Nx": fingers})
        y = bottom_row + index * varactor_pitch
        place(varactor, left, y)
        gates.append((y + 0.14, y + 10.63, left + 0.46 + 2.1 * fingers))

    # tie the outer gates to the bars over them
    for y, end in ((gates[0][0], gates[0][2]), (gates[2][1], gates[2][2])):
        x = left + 1.05
        while x + 0.3 < end:
            cut(via1, x, y)
            x += 0.8

    # run the inner gates to their bars
    # Each p riser has an n riser mirrored about the tile centre, so both nets carry the same metal.
    for x in (6.5, 10.5, 14.5, 18.5):
        box(metal2, x - 0.2, bars["p"], x + 0.2, gates[2][0] + 0.25)
        for y in (gates[1][0], gates[2][0]):
            cut(via1, x, y)
        x = width - x
        box(metal2, x - 0.2, gates[0][1] - 0.25, x + 0.2, bars["n"])
        for y in (gates[0][1], gates[1][1]):
            cut(via1, x, y)

    # join the well contacts to vctrl
    box(metal1, left + 0.24, bottom_row + 4.8, left + 0.54, bars["vctrl"] + 0.2)
    box(metal1, left + 0.24, bars["vctrl"] - 0.2, left + 1.36, bars["vctrl"] + 0.2)
    for step in range(3):
        cut(via1, left + 0.39 + 0.41 * step, bars["vctrl"])

    # tie the substrate to vss
    tie_x = 24.1
    tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "36.15u"})
    place(tie, tie_x, 0.35)
    box(metal1, tie_x + 0.08, bars["vss"] - 0.25, tie_x + 0.92, bars["vss"] + 0.4)
    for x in (tie_x + 0.295, tie_x + 0.705):
        cut(via1, x, bars["vss"])

    # place the MIM pair
    # The second MIM is the first turned by 180 degrees about the tile centre, so p and n see the same plates.
    mim = layout.create_cell("cmim", "SG13_dev", {"w": "11.09u", "l": "11.09u"})
    mim_size, plate_margin = 11.09, 0.6
    mim_left = mid_x - 0.3 - plate_margin - mim_size
    mim_bottom = mid_y - mim_size / 2
    place(mim, mim_left, mim_bottom)
    place(mim, width - mim_left, height - mim_bottom, 180)

    # strap the plates down to the bars
    # The top plate strap and the bottom plate strap of one MIM share one column, so the tile's Metal3
    # is two short pads on each inner bar. The second MIM's straps are the first's turned about the centre.
    column = mim_left + 1.59
    plate_top = mim_bottom + mim_size + plate_margin

    def strap_plates(turned):
        def put(layer, x0, y0, x1, y1):
            if turned:
                x0, y0, x1, y1 = width - x1, height - y1, width - x0, height - y0
            box(layer, x0, y0, x1, y1)

        def hole(layer, x, y, size=0.19):
            put(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

        def stack(x, y):
            for step in (-0.41, 0.0, 0.41):
                for layer in (via2, via3, via4):
                    hole(layer, x + step, y)
            for layer in (metal3, metal4):
                put(layer, x - 0.555, y - 0.2, x + 0.555, y + 0.2)

        # bring the top plate to the near bar
        put(top_metal1, column - 0.82, bars["p"] - 0.65, column + 0.82, mim_bottom + 1.5)
        put(metal5, column - 0.6, bars["p"] - 0.35, column + 0.6, bars["p"] + 1.2)
        for lift in (0.0, 0.84):
            hole(top_via1, column, bars["p"] + lift, 0.42)
        stack(column, bars["p"])

        # bring the bottom plate to the far bar
        put(metal5, column - 0.82, plate_top - 0.1, column + 0.82, bars["n"] + 0.3)
        stack(column, bars["n"])

    strap_plates(False)
    strap_plates(True)

    # tie the dummy to vss
    # Two Metal2 jumpers across the bar ends put every device terminal on vss.
    if dummy:
        for x in (0.5, width - 0.9):
            box(metal2, x, bars["vss"] - 0.25, x + 0.4, bars["vctrl"] + 0.25)

    # list the strap windows
    # The windows bound a strap's centre line, keeping a 0.4 um strap 0.24 um clear of the stack pads
    # over the whole height of the tile.
    keep_out = 0.555 + 0.24 + 0.2
    edges = [1.0, column - keep_out, column + keep_out, width - column - keep_out,
             width - column + keep_out, width - 1.0]
    strap_x = [(round(edges[i], 3), round(edges[i + 1], 3)) for i in (0, 2, 4)]

    pins = {"vss": bars["vss"]} if dummy else {name: round(y, 3) for name, y in bars.items()}
    info = {"width": width, "height": height, "pins": pins, "strap_x": strap_x}
    return cell, info


GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

# Floorplan of the p half, in um. The n half is its mirror image about the axis.
SWITCH_MARGIN = 0.75      # tile edge to main nmos diffusion
SWITCH_NMOS_Y = 0.95      # main nmos diffusion bottom
SWITCH_WELL_GAP = 1.30    # main nmos diffusion to main pmos diffusion
SWITCH_HOLD_GAP = 0.25    # main pmos diffusion to hold pair diffusion
SWITCH_TAP_Y = 0.70       # ptap diffusion bottom
SWITCH_HOLD_Y = 2.50      # hold nmos diffusion bottom
SWITCH_PMOS_Y = 4.80      # main pmos and hold pmos diffusion bottom
SWITCH_FINGER = 0.83      # finger pitch of the kit's MOS cells
SWITCH_PITCH = 1.10       # port bar pitch


def draw_switch(layout, dummy=False):
    """Draw the switch tile, or its dummy with every device off on a rail."""
    name = "switch_tile_dummy" if dummy else "switch_tile"
    cell = layout.create_cell(name)

    def um(value):
        return int(round(value * 1000))

    def rect(layer, x0, y0, x1, y1):
        index = layout.layer(*layer)
        cell.shapes(index).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def place(device, x, y, mirrored=False):
        trans = pya.Trans(pya.Trans.M90 if mirrored else pya.Trans.R0, um(x), um(y))
        cell.insert(pya.CellInstArray(device.cell_index(), trans))

    def device(kind, params):
        return layout.create_cell(kind, "SG13_dev", params)

    # Create the kit devices
    nmos_main = device("nmosHV", {"w": "48u", "l": "0.45u", "ng": 4})
    pmos_main = device("pmosHV", {"w": "12u", "l": "0.45u", "ng": 2})
    nmos_hold = device("nmosHV", {"w": "2u", "l": "0.45u", "ng": 2})
    pmos_hold = device("pmosHV", {"w": "2u", "l": "0.45u", "ng": 2})
    ptap = device("ptap1", {"w": "0.78u", "l": "0.78u"})
    ntap = device("ntap1", {"w": "1u", "l": "0.78u"})

    # Lay out the p half
    nmos_x = SWITCH_MARGIN
    nmos_y = SWITCH_NMOS_Y
    pmos_x = nmos_x + 3.62 + SWITCH_WELL_GAP
    pmos_y = SWITCH_PMOS_Y
    hold_x = pmos_x + 1.96 + SWITCH_HOLD_GAP
    hold_y = SWITCH_HOLD_Y
    axis = hold_x + 0.98
    width = 2 * axis
    height = nmos_y + 12.52 + 0.43
    tap_y = SWITCH_TAP_Y
    ntap_x = pmos_x + 0.98 - 0.5
    ntap_y = pmos_y + 6.0 + 0.45

    # Draw the port bars
    pins = {"vss": tap_y + 0.39, "selb": hold_y - 0.31}
    for port in ("up", "ref", "un", "p", "n"):
        pins[port] = pins["selb"] + SWITCH_PITCH * (len(pins) - 1)
    pins["vdd"] = ntap_y + 0.39
    pins["sel"] = nmos_y + 12.31
    if dummy:
        pins = {"vss": pins["vss"], "vdd": pins["vdd"]}
    for y in pins.values():
        rect(METAL2, 0.5, y - 0.25, width - 0.5, y + 0.25)

    def via(x, y):
        rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        rect(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def contact(x, y):
        rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def column(x0, index):
        return x0 + 0.07 + SWITCH_FINGER * index + 0.08

    def finger(x0, index):
        return x0 + 0.565 + SWITCH_FINGER * index

    # Add the substrate tie, thick oxide and well
    place(ptap, axis - 0.39, tap_y)
    rect(THICK_OXIDE, nmos_x - 0.27, nmos_y - 0.52, width - nmos_x + 0.27, nmos_y + 12.52)
    rect(NWELL, pmos_x - 0.62, pmos_y - 0.62, width - pmos_x + 0.62, ntap_y + 0.78 + 0.62)
    via(axis, pins["vss"])

    def half(mirrored):
        """Draw the devices and wiring of one side. The mirrored side carries n and un."""

        def fx(x):
            return width - x if mirrored else x

        def side_rect(layer, x0, y0, x1, y1):
            rect(layer, fx(x0), y0, fx(x1), y1)

        def side_via(x, y):
            via(fx(x), y)

        def side_contact(x, y):
            contact(fx(x), y)

        drain = "n" if mirrored else "p"
        plate = "un" if mirrored else "up"

        # Place the main nmos and join its gates above
        place(nmos_main, fx(nmos_x), nmos_y, mirrored)
        strip = nmos_y + 12.0
        side_rect(GATPOLY, nmos_x + 0.34, strip + 0.16, nmos_x + 3.28, strip + 0.46)
        for index in range(4):
            side_contact(finger(nmos_x, index), strip + 0.31)
        if dummy:
            side_rect(METAL1, nmos_x + 0.07, strip + 0.18, nmos_x + 3.55, strip + 0.44)
            for index in range(5):
                x = column(nmos_x, index)
                side_rect(METAL1, x - 0.08, pins["vss"] - 0.15, x + 0.08, strip + 0.2)
                side_via(x, pins["vss"])
        else:
            side_rect(METAL1, nmos_x + 0.34, strip + 0.18, nmos_x + 3.28, strip + 0.44)
            for index in range(4):
                side_via(finger(nmos_x, index), pins["sel"])
            for index in range(5):
                side_via(column(nmos_x, index), pins[plate if index % 2 == 0 else drain])

        # Place the main pmos and join its gates below.
        # The gate poly runs down past the well edge to the selb strip, so the source columns stay free to reach the up bar.
        place(pmos_main, fx(pmos_x), pmos_y, mirrored)
        gate_y = hold_y - 0.31
        for index in range(2):
            x = pmos_x + 0.34 + SWITCH_FINGER * index
            side_rect(GATPOLY, x, gate_y - 0.15, x + 0.45, pmos_y - 0.17)
            side_contact(finger(pmos_x, index), gate_y)
        side_rect(GATPOLY, pmos_x + 0.34, gate_y - 0.15, pmos_x + 1.62, gate_y + 0.15)
        if dummy:
            side_rect(METAL1, pmos_x + 0.07, gate_y - 0.13, pmos_x + 1.89, gate_y + 0.13)
            for index in range(3):
                x = column(pmos_x, index)
                side_rect(METAL1, x - 0.08, gate_y, x + 0.08, pmos_y + 6.0)
            side_rect(METAL1, pmos_x + 0.07, pmos_y + 5.8, pmos_x + 1.89, ntap_y + 0.69)
        else:
            for index in (0, 2):
                x = column(pmos_x, index)
                side_rect(METAL1, x - 0.08, pins["up"] - 0.19, x + 0.08, pmos_y + 0.1)
                side_via(x, pins[plate])
            side_via(column(pmos_x, 1), pins[drain])
            for index in range(2):
                side_via(finger(pmos_x, index), pins["selb"])

        # Tie the well above the main pmos
        place(ntap, fx(ntap_x + 1.0) if mirrored else ntap_x, ntap_y)
        for offset in (0.25, 0.75):
            side_via(ntap_x + offset, pins["vdd"])

    half(False)
    half(True)

    # Place the hold devices on the axis.
    # Each two-finger cell holds the p and n side devices of one type, which share the middle ref column.
    place(nmos_hold, hold_x, hold_y)
    place(pmos_hold, hold_x, pmos_y)
    low_gate = hold_y - 0.31
    high_gate = pmos_y + 1.31
    rect(GATPOLY, hold_x + 0.34, low_gate - 0.15, hold_x + 1.62, low_gate + 0.15)
    rect(GATPOLY, hold_x + 0.34, high_gate - 0.15, hold_x + 1.62, high_gate + 0.15)
    for index in range(2):
        contact(finger(hold_x, index), low_gate)
    contact(axis, high_gate)
    if dummy:
        rect(METAL1, hold_x + 0.07, low_gate - 0.13, hold_x + 1.89, low_gate + 0.13)
        rect(METAL1, hold_x + 0.07, high_gate - 0.13, hold_x + 1.89, high_gate + 0.13)
        rect(METAL1, axis - 0.15, tap_y + 0.5, axis + 0.15, low_gate)
        for index in range(3):
            x = column(hold_x, index)
            rect(METAL1, x - 0.08, low_gate, x + 0.08, hold_y + 0.1)
            rect(METAL1, x - 0.08, pmos_y + 0.9, x + 0.08, high_gate)
        rect(METAL1, axis - 0.105, high_gate, axis + 0.105, pins["vdd"])
        via(axis, pins["vdd"])
    else:
        rect(METAL1, pmos_x + 0.34, low_gate - 0.13, width - pmos_x - 0.34, low_gate + 0.13)
        for index in range(2):
            via(finger(hold_x, index), pins["selb"])
        for index in range(3):
            x = column(hold_x, index)
            rect(METAL1, x - 0.08, hold_y + 0.9, x + 0.08, pmos_y + 0.1)
        via(column(hold_x, 0), pins["up"])
        via(column(hold_x, 1), pins["ref"])
        via(column(hold_x, 2), pins["un"])
        rect(METAL1, hold_x + 0.34, high_gate - 0.13, hold_x + 1.62, high_gate + 0.13)
        rect(METAL1, axis - 0.105, high_gate, axis + 0.105, pins["sel"])
        via(axis, pins["sel"])

    info = {"width": round(width, 3), "height": round(height, 3),
            "pins": {port: round(y, 3) for port, y in pins.items()}}
    return cell, info


# Core floorplan

PITCH = 0.8          # track and strap pitch
TRACK = 0.3          # Metal2 track width
STRAP = 0.3          # Metal3 strap width
ROW_GAP = 2.0        # space between a tile row and its neighbour
CHANNEL_GAP = 1.0    # space between a channel's outer track and a tile row
MARGIN_LINES = 10    # vertical lines in each side margin

# Arrays of gm units per path: name, count, (inp, inn, outp, outn) of I, of Q
GM_ROWS = [
    [("in", 2, ("inip", "inin", "v1ip", "v1in"), ("inqp", "inqn", "v1qp", "v1qn")),
     ("damp", 5, ("v1ip", "v1in", "v1in", "v1ip"), ("v1qp", "v1qn", "v1qn", "v1qp")),
     ("fwd", 3, ("v1ip", "v1in", "outip", "outin"), ("v1qp", "v1qn", "outqp", "outqn")),
     ("fb", 3, ("outip", "outin", "v1in", "v1ip"), ("outqp", "outqn", "v1qn", "v1qp"))],
    [("x1", 8, ("v1qp", "v1qn", "v1in", "v1ip"), ("v1ip", "v1in", "v1qp", "v1qn")),
     ("x2", 8, ("outqp", "outqn", "outin", "outip"), ("outip", "outin", "outqp", "outqn"))],
]

# Capacitor rows of one integrator pair: group (f fixed, 0 to 2 bank bits) and units per path
CAP_ROWS = [[("2", 4), ("0", 1)], [("f", 3), ("1", 2)]]
SWITCH_ROW = [("2", 4), ("1", 2), ("0", 1)]

# A vss shield track on each side of every pair keeps the I and Q nets from coupling unequally to p and n,
# and gives every pair the same neighbours.
SIGNAL_TRACKS = ["shield", "inip", "inin", "shield", "inqp", "inqn", "shield", "v1ip", "v1in", "shield", "v1qp", "v1qn",
                 "shield", "outip", "outin", "shield", "outqp", "outqn", "shield"]
CONTROL = ["vctrl", "ref", "sel0", "selb0", "sel1", "selb1", "sel2", "selb2"]


def interleave(count):
    """Order the I and Q units of one array as I Q Q I I Q Q I ..."""
    return [("i", "q", "q", "i")[k % 4] for k in range(2 * count)]


def main(gds_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("biquad1")
    metal2, metal3 = layout.layer(10, 0), layout.layer(30, 0)
    via2 = layout.layer(29, 0)
    text2 = layout.layer(10, 25)

    gm_tile, gm_info = draw_gm(layout)
    gm_dummy, _ = draw_gm(layout, dummy=True)
    cap_tile, cap_info = draw_cap(layout)
    cap_dummy, _ = draw_cap(layout, dummy=True)
    switch_tile, switch_info = draw_switch(layout)
    switch_dummy, _ = draw_switch(layout, dummy=True)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layer).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via(x, y):
        box(via2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def strap(x, y_from, y_to, y_reach=None):
        # Land a Metal3 strap on a bar and a track. y_reach stretches it to the far bar's height
        # so that the p and n straps of a tile carry the same metal.
        ends = [y_from, y_to] + ([y_reach] if y_reach is not None else [])
        box(metal3, x - STRAP / 2, min(ends) - 0.15, x + STRAP / 2, max(ends) + 0.15)
        via(x, y_from)
        via(x, y_to)

    # Stack the rows from the bottom: C2 block, gm block, C1 block, the C1 block the mirror of the C2 block.
    row_tiles = {
        "gm_a": 2 + sum(2 * count for _, count, _, _ in GM_ROWS[0]),
        "gm_b": 2 + sum(2 * count for _, count, _, _ in GM_ROWS[1]),
        "cap": 2 + sum(2 * count for _, count in CAP_ROWS[0]),
        "switch": 2 + sum(2 * count for _, count in SWITCH_ROW),
    }
    core_width = max(row_tiles["gm_a"] * gm_info["width"], row_tiles["gm_b"] * gm_info["width"],
                     row_tiles["cap"] * cap_info["width"], row_tiles["switch"] * switch_info["width"])
    margin = MARGIN_LINES * PITCH + 1.0
    width = core_width + 2 * margin
    centre = width / 2
    reach_left = margin - MARGIN_LINES * PITCH - 0.3

    def channel(y_base, names, upward, ends=None):
        """Lay out tracks from y_base away from the row below (upward) or above (downward).
        A track in ends stops at the given x instead of the far margin."""
        tracks = {}
        for index, name in enumerate(names):
            offset = CHANNEL_GAP + TRACK / 2 + index * PITCH
            y_track = y_base + offset if upward else y_base - offset
            end = (ends or {}).get(name, width - reach_left)
            box(metal2, reach_left, y_track - TRACK / 2, end, y_track + TRACK / 2)
            if name == "shield":
                rail_y.setdefault("vss", []).append(y_track)
            else:
                tracks[name] = y_track
        extent = CHANNEL_GAP * 2 + (len(names) - 1) * PITCH + TRACK
        return tracks, extent

    def place(tile, info, x, y, flip):
        trans = pya.DCplxTrans(1.0, 0.0, True, x, y + info["height"]) if flip else pya.DCplxTrans(1.0, 0.0, False, x, y)
        top.insert(pya.DCellInstArray(tile.cell_index(), trans))

    def bar_y(info, pin, y, flip):
        return y + info["height"] - info["pins"][pin] if flip else y + info["pins"][pin]

    def row_start(tiles, info):
        return centre - tiles * info["width"] / 2

    def rails(info, y, flip, names):
        for name in names:
            bar = bar_y(info, name, y, flip)
            box(metal2, reach_left, bar - 0.25, width - reach_left, bar + 0.25)
            rail_y.setdefault(name, []).append(bar)

    rail_y = {}
    labels = {}

    def cap_block(y, flip, node, tag):
        """Draw two capacitor rows, the channel and the switch row of one integrator pair.
        Not flipped: switch row at the bottom, channel, then the capacitor rows above.
        Flipped: the mirror image."""
        groups = [f"{tag}{path}_g{bit}{side}" for path in "iq" for bit in "012" for side in "pn"]
        names = (["shield", f"{node}ip", f"{node}in", "shield", f"{node}qp", f"{node}qn", "shield"] + groups[:6] + ["shield"]
                 + groups[6:] + ["shield"] + CONTROL)
        channel_extent = CHANNEL_GAP * 2 + (len(names) - 1) * PITCH + TRACK
        total = switch_info["height"] + channel_extent + 2 * cap_info["height"] + ROW_GAP
        order = [("switch", switch_info["height"]), ("channel", channel_extent),
                 ("cap1", cap_info["height"]), ("gap", ROW_GAP), ("cap2", cap_info["height"])]
        if flip:
            order.reverse()
        spots = {}
        cursor = y
        for name, size in order:
            spots[name] = cursor
            cursor += size
        tracks, _ = channel(spots["channel"] + (channel_extent if flip else 0), names, upward=not flip)

        # Capacitor rows, the far row's straps crossing the near row
        taken = []
        for row, (spot, lanes) in enumerate(((spots["cap1"], 0), (spots["cap2"], 3))):
            x = row_start(row_tiles["cap"], cap_info)
            place(cap_dummy, cap_info, x, spot, flip)
            x += cap_info["width"]
            for group, count in CAP_ROWS[row]:
                for path in interleave(count):
                    place(cap_tile, cap_info, x, spot, flip)
                    if group == "f":
                        nets = {"p": f"{node}{path}p", "n": f"{node}{path}n"}
                    else:
                        nets = {"p": f"{tag}{path}_g{group}p", "n": f"{tag}{path}_g{group}n"}
                    nets["vctrl"] = "vctrl"
                    far = max(bar_y(cap_info, pin, spot, flip) for pin in ("p", "n"))
                    near = min(bar_y(cap_info, pin, spot, flip) for pin in ("p", "n"))
                    for lane, (pin, net) in enumerate(nets.items()):
                        reach = near if flip else far
                        strap_x = x + 4.2 + (lanes + lane) * PITCH
                        strap(strap_x, bar_y(cap_info, pin, spot, flip), tracks[net],
                              reach if pin in ("p", "n") else None)
                        taken.append(strap_x)
                    x += cap_info["width"]
            place(cap_dummy, cap_info, x, spot, flip)
            rails(cap_info, spot, flip, ["vss"])

        # Switch row: one switch per unit of each bank bit
        # Its straps share the channel with the capacitor straps, so each takes the next free lane.
        x = row_start(row_tiles["switch"], switch_info)
        place(switch_dummy, switch_info, x, spots["switch"], flip)
        x += switch_info["width"]
        for bit, count in SWITCH_ROW:
            for path in interleave(count):
                place(switch_tile, switch_info, x, spots["switch"], flip)
                nets = {"p": f"{node}{path}p", "n": f"{node}{path}n", "up": f"{tag}{path}_g{bit}p",
                        "un": f"{tag}{path}_g{bit}n", "sel": f"sel{bit}", "selb": f"selb{bit}", "ref": "ref"}
                lanes = [x + 1.2 + step * PITCH for step in range(int((switch_info["width"] - 2.4) / PITCH) + 1)]
                free = [lane for lane in lanes if all(abs(lane - other) >= PITCH for other in taken)]
                if len(free) < len(nets):
                    raise RuntimeError(f"switch at x = {x:.2f} has {len(free)} free lanes for {len(nets)} straps")
                for strap_x, (pin, net) in zip(free, nets.items()):
                    strap(strap_x, bar_y(switch_info, pin, spots["switch"], flip), tracks[net])
                x += switch_info["width"]
        place(switch_dummy, switch_info, x, spots["switch"], flip)
        rails(switch_info, spots["switch"], flip, ["vdd", "vss"])

        for name in tracks:
            labels.setdefault(name, (centre, tracks[name]))
        return tracks, y + total

    # Draw the C2 block at the bottom, its switches towards the gm rows
    c2_tracks, y = cap_block(0.0, True, "out", "c2")
    y += ROW_GAP

    # Draw the gm rows around the signal channel
    signal_extent = CHANNEL_GAP * 2 + (len(SIGNAL_TRACKS) - 1) * PITCH + TRACK
    gm_b_y = y
    gm_a_y = gm_b_y + gm_info["height"] + signal_extent
    # Stop the input tracks past the input units at the left end of the upper row, because the
    # preamp's output pole sits close to the band and every femtofarad on it costs gain and noise.
    inputs_end = row_start(row_tiles["gm_a"], gm_info) + (1 + 2 * GM_ROWS[0][0][1]) * gm_info["width"]
    signal, _ = channel(gm_b_y + gm_info["height"], SIGNAL_TRACKS, upward=True,
                        ends={name: inputs_end for name in ("inip", "inin", "inqp", "inqn")})

    # The two rows meet in one channel, so their straps take alternate lanes.
    for row, row_y, flip, tiles in ((GM_ROWS[1], gm_b_y, True, row_tiles["gm_b"]), (GM_ROWS[0], gm_a_y, False, row_tiles["gm_a"])):
        x = row_start(tiles, gm_info)
        place(gm_dummy, gm_info, x, row_y, flip)
        x += gm_info["width"]
        for name, count, nets_i, nets_q in row:
            for path in interleave(count):
                place(gm_tile, gm_info, x, row_y, flip)
                nets = nets_i if path == "i" else nets_q
                for lane, (pin, net) in enumerate(zip(("inp", "inn", "outp", "outn"), nets)):
                    strap(x + 1.5 + (2 * lane + flip) * PITCH, bar_y(gm_info, pin, row_y, flip), signal[net])
                x += gm_info["width"]
        place(gm_dummy, gm_info, x, row_y, flip)
        rails(gm_info, row_y, flip, ["vdd", "vss"])
    for name in signal:
        labels[name] = (min(centre, inputs_end - 2.0), signal[name])
    y = gm_a_y + gm_info["height"] + ROW_GAP

    # Draw the C1 block on top
    c1_tracks, y_top = cap_block(y, False, "v1", "c1")

    # Run the margin lines: risers from the signal channel, control trunks and rails
    # Each I line has its Q twin at the mirrored place in the other margin.
    def line(x, ys):
        box(metal3, x - STRAP / 2, min(ys) - 0.15, x + STRAP / 2, max(ys) + 0.15)
        for y_via in ys:
            via(x, y_via)

    left = margin - PITCH
    right = width - margin + PITCH
    for slot, (net_i, net_q, tracks) in enumerate((("v1ip", "v1qp", c1_tracks), ("v1in", "v1qn", c1_tracks),
                                                  ("outip", "outqp", c2_tracks), ("outin", "outqn", c2_tracks))):
        line(left - slot * PITCH, [signal[net_i], tracks[net_i]])
        line(right + slot * PITCH, [signal[net_q], tracks[net_q]])
    for slot, net in enumerate(CONTROL):
        x = left - (4 + slot % 4) * PITCH if slot < 4 else right + (slot % 4 + 4) * PITCH
        line(x, [c1_tracks[net], c2_tracks[net]])
    for slot, net in ((8, "vdd"), (9, "vss")):
        line(left - slot * PITCH, rail_y[net])
        line(right + slot * PITCH, rail_y[net])
        labels[net] = (centre, rail_y[net][0])

    # Label every port and inner net on its track in the top cell
    for name, (x, y_label) in labels.items():
        top.shapes(text2).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y_label))))

    layout.write(gds_path)
    extent = top.dbbox()
    print(f"biquad1: {extent.width():.1f} x {extent.height():.1f} um, {extent.width() * extent.height() / 1e6:.4f} mm2, wrote {gds_path}")


main(os.environ.get("BIQUAD1_GDS", "build/layout/biquad1.gds"))
