# golref DAC core layout

import os

import pya

# npn13G2 array

NPN_CELL = "golref_dac_npn"
NPN_SLOT_X = {1: 7.0, 3: 10.5}
NPN_SLOT_Y = 7.2
NPN_EMITTER_PITCH = 1.85
NPN_AC_ROWS = (3, 8)
NPN_AC_PATTERN = "ACAACAACAACA"
NPN_B_PER_ROW = 8
NPN_ACTIVE_ROWS = 12
NPN_WIRE = 0.3
NPN_SPINE = 0.5
NPN_TERMINAL_PITCH = 2.5
NPN_TERMINAL_ORDER = ("lefta", "leftb", "leftc", "emita", "emitb", "emitc", "vss")

# Bus heights above the emitter line
NPN_LEFT_Y = {"A": 1.95, "B": 1.95, "C": 2.6}
NPN_EMIT_Y = {"A": 0.3, "B": 0.0, "C": -0.3}
NPN_NETS = {"A": ("lefta", "emita"), "B": ("leftb", "emitb"), "C": ("leftc", "emitc")}


def _npn_box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def _npn_square(cell, layer, x, y, size):
    _npn_box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def _npn_row_slots(row):
    if row in (0, NPN_ACTIVE_ROWS + 1):
        inner = [(3, None)] * NPN_B_PER_ROW
    elif row - 1 in NPN_AC_ROWS:
        inner = [(1, group) for group in NPN_AC_PATTERN]
    else:
        inner = [(3, "B")] * NPN_B_PER_ROW
    return [(1, None)] + inner + [(1, None)]


def draw_npn(ly):
    cell = ly.create_cell(NPN_CELL)
    psd = ly.layer(14, 0)
    cont = ly.layer(6, 0)
    metal1 = ly.layer(8, 0)
    via1 = ly.layer(19, 0)
    metal2 = ly.layer(10, 0)
    via2 = ly.layer(29, 0)
    metal3 = ly.layer(30, 0)
    via3 = ly.layer(49, 0)
    metal4 = ly.layer(50, 0)
    variants = {nx: ly.create_cell("npn13G2", "SG13_dev", {"Nx": str(nx)}) for nx in (1, 3)}

    rows = NPN_ACTIVE_ROWS + 2
    width = NPN_SLOT_X[1] * 2 + NPN_SLOT_X[3] * NPN_B_PER_ROW
    top = NPN_SLOT_Y * rows
    inner_left = NPN_SLOT_X[1]
    inner_right = width - NPN_SLOT_X[1]
    buses = {}
    devices = pya.Region()

    for row in range(rows):
        bottom = row * NPN_SLOT_Y
        left = 0.0
        for nx, group in _npn_row_slots(row):
            slot = NPN_SLOT_X[nx]
            span = (nx - 1) * NPN_EMITTER_PITCH
            outline = variants[nx].dbbox()
            ox = left + (slot - outline.width()) / 2 - outline.left
            oy = bottom + (NPN_SLOT_Y - outline.height()) / 2 - outline.bottom
            instance = cell.insert(pya.DCellInstArray(variants[nx].cell_index(), pya.DTrans(ox, oy)))
            devices.insert(instance.bbox())

            # Contact the substrate ring
            # The PCell draws its tie ring 0.5 um wide and 0.2 um inside its outline, with no contacts.
            ring = outline.moved(ox, oy).enlarged(-0.45, -0.45)
            count = int(ring.width() / 0.4)
            for k in range(count + 1):
                x = round(ring.left + k * ring.width() / count, 2)
                _npn_square(cell, cont, x, ring.bottom, 0.16)
                _npn_square(cell, cont, x, ring.top, 0.16)
            count = int(ring.height() / 0.4)
            for k in range(1, count):
                y = round(ring.bottom + k * ring.height() / count, 2)
                _npn_square(cell, cont, ring.left, y, 0.16)
                _npn_square(cell, cont, ring.right, y, 0.16)

            # Extend ring metal to the slot edge
            hole = outline.moved(ox, oy).enlarged(-0.7, -0.7)
            _npn_box(cell, metal1, left, bottom, left + slot, hole.bottom)
            _npn_box(cell, metal1, left, hole.top, left + slot, bottom + NPN_SLOT_Y)
            _npn_box(cell, metal1, left, hole.bottom, hole.left, hole.top)
            _npn_box(cell, metal1, hole.right, hole.bottom, left + slot, hole.top)

            emitters = [ox + k * NPN_EMITTER_PITCH for k in range(nx)]
            collector_top = oy + (1.25 if nx == 1 else 1.46)
            if group is None:
                # Tie dummy C, B and E to the ring
                _npn_box(cell, metal1, hole.left, oy - 1.26, hole.right, oy - 1.02)
                for x in emitters:
                    _npn_box(cell, metal1, x - 0.35, oy - 1.26, x + 0.35, collector_top)
            else:
                # Strap base to collector
                left_y = oy + NPN_LEFT_Y[group]
                for x in (ox - 1.075, ox + span + 1.075):
                    _npn_box(cell, metal1, x - 0.2, oy - 1.26, x + 0.2, left_y + 0.2)
                    _npn_square(cell, via1, x, left_y, 0.19)
                    _npn_square(cell, metal2, x, left_y, 0.4)
                    _npn_square(cell, via2, x, left_y, 0.19)

                # Drop emitter vias
                for x in emitters:
                    _npn_square(cell, via2, x, oy + NPN_EMIT_Y[group], 0.19)

                left_net, emit_net = NPN_NETS[group]
                buses.setdefault(left_net, set()).add(left_y)
                buses.setdefault(emit_net, set()).add(oy + NPN_EMIT_Y[group])
            left += slot

    # Fill pSD between devices
    # The PCell's pSD is a ring around the transistor, so the fill must leave those holes open.
    gaps = pya.Region(pya.DBox(0, 0, width, top).to_itype(ly.dbu)) - devices
    cell.shapes(psd).insert(gaps)

    # Draw terminals, spines and row buses
    centre = width / 2
    terminals = {}
    for index, net in enumerate(NPN_TERMINAL_ORDER):
        x = round(centre + (index - (len(NPN_TERMINAL_ORDER) - 1) / 2) * NPN_TERMINAL_PITCH, 3)
        terminal = pya.DBox(x - 0.5, top - 1.0, x + 0.5, top)
        terminals[net] = terminal
        _npn_box(cell, metal4, terminal.left, terminal.bottom, terminal.right, terminal.top)
        if net == "vss":
            # Stack vss down to the top ring metal
            y = top - 0.375
            _npn_box(cell, metal2, terminal.left, terminal.bottom, terminal.right, top)
            _npn_box(cell, metal3, terminal.left, terminal.bottom, terminal.right, top)
            for dx in (-0.25, 0.25):
                for via in (via1, via2, via3):
                    _npn_square(cell, via, x + dx, y, 0.19)
            continue
        levels = sorted(buses[net])
        _npn_box(cell, metal4, x - NPN_SPINE / 2, levels[0] - NPN_SPINE / 2, x + NPN_SPINE / 2, top - 1.0)
        for y in levels:
            _npn_box(cell, metal3, inner_left + 0.3, y - NPN_WIRE / 2, inner_right - 0.3, y + NPN_WIRE / 2)
            _npn_square(cell, via3, x, y, 0.19)

    return cell, terminals

# MOS switches

SWITCHES_FINGER = 2.0
SWITCHES_GAP = 0.6
SWITCHES_TRACK = 0.3
SWITCHES_SPACE = 0.3
SWITCHES_RAIL = 1.0
SWITCHES_PITCH = 2.25
SWITCHES_RAILS = ("avdd", "vss")

SWITCHES_NETS = [
    "emita", "emitb", "dc", "lefta", "leftb", "pre_b", "leftc", "emitc", "leftz",
    "avdd", "vss", "rp", "xp", "xpb", "righta", "vgn", "vgp", "rightb", "xn", "xnb",
    "rinn", "rinp", "cinp", "cinn", "p2", "p2b", "p1a"]

# Devices as (name, width, fingers, source, drain, gate), "tap" for a tie, ("at", x) to skip ahead
SWITCHES_PMOS = [
    "tap",
    ("XMTA", 0.5, 1, "lefta", "emita", "dc"), ("XMTB", 0.5, 1, "leftb", "emitb", "dc"),
    ("XMPA", 16, 8, "avdd", "lefta", "pre_b"), ("XMPB", 16, 8, "avdd", "leftb", "pre_b"),
    ("XMPC", 4, 2, "avdd", "leftc", "pre_b"), ("XMTC", 0.5, 1, "leftc", "emitc", "dc"),
    ("XMPZ", 4, 2, "avdd", "leftz", "pre_b"),
    "tap", ("at", 31.0),
    ("XP1P", 8, 4, "vgn", "righta", "xpb"), ("XN2P", 8, 4, "vgn", "rightb", "xnb"),
    ("XN1P", 8, 4, "vgp", "righta", "xnb"), ("XP2P", 8, 4, "vgp", "rightb", "xpb"),
    "tap", ("at", 46.0),
    ("XTINP", 2, 1, "vgn", "rinn", "p2b"), ("XTIPP", 2, 1, "vgp", "rinp", "p2b"),
    ("XTSP", 2, 1, "cinn", "cinp", "p2b"),
    "tap",
]
SWITCHES_NMOS = [
    "tap",
    ("XMEA", 4, 2, "vss", "emita", "dc"), ("XMEB", 4, 2, "vss", "emitb", "dc"),
    ("XMEC", 1, 1, "vss", "emitc", "dc"), ("XMEZ", 1, 1, "vss", "leftz", "dc"),
    "tap", ("at", 24.0),
    ("XMRA", 16, 8, "vss", "righta", "rp"), ("XMRB", 16, 8, "vss", "rightb", "rp"),
    "tap",
    ("XP1N", 4, 2, "vgn", "righta", "xp"), ("XN2N", 4, 2, "vgn", "rightb", "xn"),
    ("XN1N", 4, 2, "vgp", "righta", "xn"), ("XP2N", 4, 2, "vgp", "rightb", "xp"),
    "tap", ("at", 46.0),
    ("XTINN", 1, 1, "vgn", "rinn", "p2"), ("XTIPN", 1, 1, "vgp", "rinp", "p2"),
    ("XTSN", 1, 1, "cinn", "cinp", "p2"),
    "tap",
    ("XMRIN", 2, 1, "vss", "rinn", "p1a"), ("XMRIP", 2, 1, "vss", "rinp", "p1a"),
    "tap",
]


def _switches_row(row):
    # Lay out a row in x as tie positions, devices and groups of abutting devices
    taps, devices, groups = [], [], [[]]
    x = 0.0
    for item in row:
        if item[0] == "at":
            x = item[1]
            groups.append([])
        elif item == "tap":
            taps.append(x)
            x += 0.36 + SWITCHES_GAP
            groups.append([])
        else:
            length = 0.3 + 0.51 * item[2]
            devices.append((x,) + item[1:])
            groups[-1].append((x, x + length))
            x += length + SWITCHES_GAP
    return taps, devices, [group for group in groups if group]


def _switches_risers(devices, taps, rail):
    # List strip risers as (x, net, finger width) and gate risers as (x, net)
    strips = [(x + 0.18, rail, None) for x in taps]
    gates = []
    for x, width, fingers, source, drain, gate in devices:
        strips += [(x + 0.15 + 0.51 * i, drain if i % 2 else source, width / fingers)
                   for i in range(fingers + 1)]
        gates.append((x + (0.3 + 0.51 * fingers) / 2, gate))
    return strips, gates


def _switches_pack(spans):
    # Give every span the lowest track that is free over its whole length
    ends, tracks = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + SWITCHES_SPACE <= low:
                break
        else:
            index = len(ends)
            ends.append(0.0)
        ends[index] = high
        tracks[net] = index
    return tracks


def draw_switches(ly):
    cell = ly.create_cell("golref_dac_switches")
    layers = {name: ly.layer(number, 0) for name, number in (
        ("activ", 1), ("poly", 5), ("cont", 6), ("m1", 8), ("psd", 14), ("via1", 19), ("m2", 10),
        ("via2", 29), ("m3", 30), ("via3", 49), ("m4", 50), ("nwell", 31))}
    spine = {net: 0.5 + SWITCHES_PITCH * index for index, net in enumerate(SWITCHES_NETS)}

    def draw(name, x1, y1, x2, y2):
        cell.shapes(layers[name]).insert(pya.DBox(x1, y1, x2, y2))

    def cuts(name, x, y, columns, rows):
        for i in range(columns):
            for j in range(rows):
                cx, cy = x + (i - (columns - 1) / 2) * 0.41, y + (j - (rows - 1) / 2) * 0.41
                draw(name, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    # Lay out rows
    p_taps, p_devices, p_groups = _switches_row(SWITCHES_PMOS)
    n_taps, n_devices, n_groups = _switches_row(SWITCHES_NMOS)
    p_strips, p_gates = _switches_risers(p_devices, p_taps, "avdd")
    n_strips, n_gates = _switches_risers(n_devices, n_taps, "vss")
    right = max(max(spine.values()) + 0.5, p_groups[-1][-1][1], n_groups[-1][-1][1])

    def channel(risers, bottom, rail=None):
        # Stack a rail and packed tracks upwards, returning net -> (y, low, high) and the top
        tracks, y = {}, bottom
        if rail:
            tracks[rail] = (y + SWITCHES_RAIL / 2, 0.0, right)
            y += SWITCHES_RAIL + SWITCHES_SPACE
        spans = {}
        for x, net, *_ in risers:
            if net != rail:
                low, high = spans.get(net, (spine[net], spine[net]))
                spans[net] = (min(low, x), max(high, x))
        index = _switches_pack({net: (low - 0.3, high + 0.3) for net, (low, high) in spans.items()})
        pitch = SWITCHES_TRACK + SWITCHES_SPACE
        for net, (low, high) in spans.items():
            tracks[net] = (y + SWITCHES_TRACK / 2 + index[net] * pitch, low - 0.3, high + 0.3)
        return tracks, y + (max(index.values(), default=-1) + 1) * pitch

    # Stack channels and rows
    n_gate_tracks, top = channel(n_gates, 0.0)
    n_base = top + 0.6
    n_strip_tracks, top = channel(n_strips, n_base + SWITCHES_FINGER + 0.4, "vss")
    p_gate_tracks, top = channel(p_gates, top)
    p_base = top + 0.6
    p_strip_tracks, top = channel(p_strips, p_base + SWITCHES_FINGER + 0.4, "avdd")
    top += 0.5

    # Place devices with gate straps
    variants = {}
    for kind, devices, base in (("pmos", p_devices, p_base), ("nmos", n_devices, n_base)):
        for x, width, fingers, *_ in devices:
            if (kind, width, fingers) not in variants:
                variants[kind, width, fingers] = ly.create_cell(kind, "SG13_dev", {
                    "w": f"{width}u", "l": "0.13u", "ng": str(fingers)})
            device = variants[kind, width, fingers]
            cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x, base)))
            first, last = x + 0.405, x + 0.405 + 0.51 * (fingers - 1)
            draw("poly", first - 0.15, base - 0.48, last + 0.15, base - 0.15)
            for i in range(fingers):
                draw("cont", first + 0.51 * i - 0.08, base - 0.41, first + 0.51 * i + 0.08, base - 0.25)
            draw("m1", first - 0.13, base - 0.46, last + 0.13, base - 0.2)

    # Draw ties as plain boxes, because the kit's ntap1 also draws nBuLay under the tie
    for taps, base in ((p_taps, p_base), (n_taps, n_base)):
        for x in taps:
            draw("activ", x, base, x + 0.36, base + SWITCHES_FINGER)
            for j in range(5):
                draw("cont", x + 0.1, base + 0.12 + 0.4 * j, x + 0.26, base + 0.28 + 0.4 * j)
            if base == n_base:
                draw("psd", x - 0.1, base - 0.1, x + 0.46, base + SWITCHES_FINGER + 0.1)

    # Cover PMOS row with well and implant
    p_left = min(p_taps + [x for x, *_ in p_devices])
    p_right = max([x + 0.36 for x in p_taps] + [group[-1][1] for group in p_groups])
    draw("nwell", p_left - 0.31, p_base - 0.6, p_right + 0.31, p_base + SWITCHES_FINGER + 0.31)
    for group in p_groups:
        draw("psd", group[0][0] - 0.18, p_base - 0.3, group[-1][1] + 0.18, p_base + SWITCHES_FINGER + 0.3)

    # Run strips and ties up to their tracks
    for strips, tracks, base in ((p_strips, p_strip_tracks, p_base), (n_strips, n_strip_tracks, n_base)):
        for x, net, height in strips:
            y = tracks[net][0]
            rail = net in SWITCHES_RAILS
            half = 0.13 if height is None else 0.105
            bottom = base + 0.07 if height is None else base + height - 0.1
            draw("m1", x - half, bottom, x + half, y + (0.35 if rail else 0.145))
            cuts("via1", x, y, 1, 2 if rail else 1)

    # Run gate straps down to their tracks
    for gates, tracks, base in ((p_gates, p_gate_tracks, p_base), (n_gates, n_gate_tracks, n_base)):
        for x, net in gates:
            y = tracks[net][0]
            draw("m1", x - 0.13, y - 0.145, x + 0.13, base - 0.2)
            cuts("via1", x, y, 1, 1)

    # Draw tracks with their spine vias
    lowest = {}
    for tracks in (n_gate_tracks, n_strip_tracks, p_gate_tracks, p_strip_tracks):
        for net, (y, low, high) in tracks.items():
            rail = net in SWITCHES_RAILS
            half = SWITCHES_RAIL / 2 if rail else SWITCHES_TRACK / 2
            draw("m2", low, y - half, high, y + half)
            cuts("via2", spine[net], y, 2 if rail else 1, 2 if rail else 1)
            lowest[net] = min(lowest.get(net, y), y - half)

    # Draw spines and terminals
    terminals = {}
    for net, x in spine.items():
        half = 0.5 if net in SWITCHES_RAILS else 0.25
        draw("m3", x - half, lowest[net], x + half, top)
        draw("m3", x - 0.5, top - 1.2, x + 0.5, top)
        cuts("via3", x, top - 0.6, 2, 2)
        draw("m4", x - 0.5, top - 1.2, x + 0.5, top)
        terminals[net] = pya.DBox(x - 0.5, top - 1.2, x + 0.5, top)
    return cell, terminals

# capacitor array

CAPS_PITCH = 18.0
CAPS_SIDE = 8.11

# Interior groups, top row first. Every half row reaches the centre gap, and the ring of
# dummies is added around the whole map. The last A and B units have a row of their own
# above the odd C and Z units, because no map of 13 rows keeps CC within 0.06 pitch of
# the centre.
CAPS_MAP = [
    "AAAAAAAABBBBBBBB",
    "BBBBBBBBAAAAAAAA",
    "AAAAAAAABBBBBBBB",
    "BBBBBBBBAAAAAAAA",
    "DDDDNNNNPPPPDDDD",
    "DDDDZZZZCCCCDDDD",
    "DDDDDDDABDDDDDDD",
    "DDDDDDDCZDDDDDDD",
    "DDDDCCCCZZZZDDDD",
    "DDDDPPPPNNNNDDDD",
    "BBBBBBBBAAAAAAAA",
    "AAAAAAAABBBBBBBB",
    "BBBBBBBBAAAAAAAA",
    "AAAAAAAABBBBBBBB",
]

# Top plate and bottom plate net of each group
CAPS_NETS = {
    "A": ("righta", "lefta"),
    "B": ("rightb", "leftb"),
    "C": ("righta", "leftc"),
    "Z": ("rightb", "leftz"),
    "P": ("rinp", "cinp"),
    "N": ("rinn", "cinn"),
    "D": ("vss", "vss"),
}

# Trunk slots across the centre gap, left to right. Odd slots carry a Metal3 lane over a
# grounded Metal2 stripe, even ones a Metal2 lane under a grounded Metal3 stripe.
CAPS_SLOTS = [
    None, "leftc", "cinp", "righta", "rinp", "lefta", None,
    "leftb", "rinn", "rightb", "cinn", "leftz", None,
]
CAPS_SLOT_PITCH = 0.65

# Terminals stand 8.2 um apart, beyond the 8 um side halo of the extraction deck.
CAPS_TERMINAL_PITCH = 9.2


def _caps_box(region, x1, y1, x2, y2):
    region.insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)).to_itype(0.001))


def _caps_via(region, x, y, size):
    _caps_box(region, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def draw_caps(ly):
    cell = ly.create_cell("golref_dac_caps")
    layers = {
        "metal2": 10, "via2": 29, "metal3": 30, "via3": 49, "metal4": 50,
        "via4": 66, "metal5": 67, "topvia1": 125, "topmetal1": 126,
    }
    shapes = {name: pya.Region() for name in layers}
    metal2, via2, metal3, via3, metal4 = (shapes[name] for name in list(layers)[:5])
    via4, metal5, topvia1, topmetal1 = (shapes[name] for name in list(layers)[5:])
    ground3 = pya.Region()
    cuts = pya.Region()
    holes = pya.Region()
    pitch = CAPS_PITCH
    side = CAPS_SIDE
    unit = ly.create_cell("cmim", "SG13_dev", {"w": "8.11u", "l": "8.11u"})

    # Add the dummy ring
    columns = len(CAPS_MAP[0]) + 2
    grid = ["D" * columns] + ["D" + row + "D" for row in reversed(CAPS_MAP)] + ["D" * columns]
    rows = len(grid)
    inner = columns // 2 - 1
    gap_left = inner * pitch + side + 0.6
    gap_right = (inner + 1) * pitch - 0.6
    centre = (gap_left + gap_right) / 2
    ring_top = (rows - 1) * pitch
    top = ring_top + side + 0.6
    middle = len(CAPS_SLOTS) // 2

    def slot_x(slot):
        return centre + (slot - middle) * CAPS_SLOT_PITCH

    def slot_rank(slot):
        return min(slot, len(CAPS_SLOTS) - 1 - slot)

    def lane_layer(slot):
        return metal3 if slot % 2 else metal2

    # Place the units
    for row in range(rows):
        for column in range(columns):
            cell.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(column * pitch, row * pitch)))

            # Short each dummy on the side facing the centre
            if grid[row][column] == "D":
                x = column * pitch + side if column <= inner else column * pitch
                step = 1 if column <= inner else -1
                y = row * pitch
                _caps_box(topmetal1, x - 0.61 * step, y + 0.4, x + 1.94 * step, y + 2.04)
                _caps_via(topvia1, x + 1.21 * step, y + 1.22, 0.42)
                _caps_box(metal5, x + 0.4 * step, y + 0.3, x + 1.52 * step, y + 2.14)

    # Strap neighbours of one group
    for row in range(rows):
        y = row * pitch
        for column in range(columns - 1):
            group = grid[row][column]

            # Keep the centre gap for the trunk, but strap the bottom ring across it to ground the roof
            if group != grid[row][column + 1] or (column == inner and row != 0):
                continue
            x = column * pitch
            if group == "D":
                _caps_box(metal5, x + side + 0.4, y + 6.0, x + pitch - 0.4, y + 6.5)
                continue

            # Turn the right half over so that both halves match
            low, high = (1.0, 6.0) if column < inner else (side - 2.64, side - 6.5)
            _caps_box(topmetal1, x + side - 0.61, y + low, x + pitch + 0.61, y + low + 1.64)
            _caps_box(metal5, x + side + 0.4, y + high, x + pitch - 0.4, y + high + 0.5)
    for column in (0, columns - 1):
        for row in range(rows - 1):
            x = column * pitch + side / 2
            _caps_box(metal5, x - 0.25, row * pitch + side + 0.4, x + 0.25, (row + 1) * pitch - 0.4)

    # Drop one half row into its lanes
    lanes = {}

    def drop(row, group, step):
        top_net, bottom_net = CAPS_NETS[group]
        edge = inner * pitch + side if step > 0 else (inner + 1) * pitch
        y = row * pitch

        def at(offset):
            return y + offset if step > 0 else y + side - offset

        _caps_box(topmetal1, edge - 0.61 * step, at(5.0), edge + 1.94 * step, at(6.64))
        _caps_via(topvia1, edge + 1.21 * step, at(5.82), 0.42)
        for net, start, height, width in ((top_net, 0.9, 5.82, 0.62), (bottom_net, 0.4, 7.45, 0.5)):
            slot = CAPS_SLOTS.index(net)
            x = slot_x(slot)
            _caps_box(metal5, edge + start * step, at(height) - width / 2, x + 0.31 * step, at(height) + width / 2)
            stack(slot, x, at(height))
            lanes[net] = min(lanes.get(net, y), y)

    def stack(slot, x, y):
        _caps_via(via4, x, y, 0.19)
        _caps_via(metal4, x, y, 0.38)
        _caps_via(holes, x, y, 0.98)
        _caps_via(via3, x, y, 0.19)
        if lane_layer(slot) == metal2:
            _caps_box(metal3, x - 0.12, y - 0.31, x + 0.12, y + 0.31)
            _caps_box(cuts, x - 0.3, y - 0.55, x + 0.3, y + 0.55)
            _caps_via(via2, x, y, 0.19)

    for row in range(1, rows - 1):
        drop(row, grid[row][inner], 1)
        drop(row, grid[row][inner + 1], -1)

        # Split the two drops with a grounded strip
        y = row * pitch + side / 2
        _caps_box(metal5, gap_left + 0.4, y - 0.25, gap_right - 0.4, y + 0.25)
        for x in (gap_left + 1.0, centre, gap_right - 1.0):
            _caps_via(via4, x, y, 0.19)

    # Lay the trunk stripes
    floor = 9.5
    roof_top = ring_top - 0.3
    turns = {net: ring_top + 0.45 + (slot_rank(slot) - 1) * 1.35 for slot, net in enumerate(CAPS_SLOTS) if net}
    gaps = [row * pitch + (side + pitch) / 2 for row in range(rows - 1)]
    for slot, net in enumerate(CAPS_SLOTS):
        x = slot_x(slot)
        if net is None:
            ceiling = max(turns.values()) + 0.5 if slot == middle else roof_top
            _caps_box(metal2, x - 0.12, floor, x + 0.12, ceiling)
            _caps_box(ground3, x - 0.12, floor, x + 0.12, ceiling)
            for y in gaps + ([roof_top + 1.0, ceiling - 0.3] if slot == middle else []):
                _caps_via(via2, x, y, 0.19)
            continue
        lane = lane_layer(slot)
        _caps_box(lane, x - 0.12, lanes[net] + 0.3, x + 0.12, turns[net] + 0.15)
        _caps_box(ground3 if lane == metal2 else metal2, x - 0.12, floor, x + 0.12, turns[net] - 0.6)

        # Ground the Metal2 stripe under a Metal3 lane at its foot
        if lane == metal3:
            _caps_box(metal3, x - 0.12, floor, x + 0.12, floor + 0.7)
            _caps_via(via2, x, floor + 0.35, 0.19)
            _caps_via(via3, x, floor + 0.35, 0.19)
    for slot, net in enumerate(CAPS_SLOTS):
        if net is None or lane_layer(slot) == metal2:
            for y in gaps:
                _caps_via(via3, slot_x(slot), y, 0.19)

    # Roof the trunk and tie it to the bottom ring
    roof = pya.Region()
    _caps_box(roof, gap_left, 1.0, gap_right, roof_top)
    metal4 += roof - holes
    metal3 += ground3 - cuts
    for x in (gap_left + 1.0, centre, gap_right - 1.0):
        _caps_via(via4, x, 6.25, 0.19)

    # Raise the ground terminal from the roof
    terminals = {"vss": pya.DBox(centre - 0.5, top - 1.5, centre + 0.5, top)}
    _caps_box(metal4, centre - 0.15, roof_top - 0.5, centre + 0.15, top)
    _caps_box(metal4, centre - 0.5, top - 1.5, centre + 0.5, top)
    for y in (roof_top + 1.0, max(turns.values()) + 0.2):
        _caps_via(via3, centre, y, 0.19)

    # Fan the lanes out under the top ring
    for slot, net in enumerate(CAPS_SLOTS):
        if net is None:
            continue
        x = slot_x(slot)
        y = turns[net]
        step = 1 if slot < middle else -1
        rank = slot_rank(slot)
        terminal = centre - step * CAPS_TERMINAL_PITCH * (middle - rank)
        _caps_via(via3, x, y, 0.19)
        if lane_layer(slot) == metal2:
            _caps_box(metal3, x - 0.12, y - 0.31, x + 0.12, y + 0.31)
            _caps_via(via2, x, y, 0.19)
        _caps_box(metal4, terminal, y - 0.15, x + 0.15 * step, y + 0.15)
        _caps_box(metal4, terminal - 0.5, y - 0.15, terminal + 0.5, top)
        terminals[net] = pya.DBox(terminal - 0.5, top - 1.5, terminal + 0.5, top)

        # Guard this run and riser from the next ones in
        if rank < middle - 1:
            guard = terminal + CAPS_TERMINAL_PITCH / 2 * step
            _caps_box(metal4, guard - 0.2 * step, y + 0.525, centre, y + 0.825)
            _caps_box(metal4, guard - 0.2, y + 0.525, guard + 0.2, top - 0.5)

    for name, number in layers.items():
        cell.shapes(ly.layer(number, 0)).insert(shapes[name].merged())
    return cell, terminals


# core assembly

GAP = 6.0  # um between parts
TRACK = 1.0  # um, channel track and riser width
PITCH = 2.0  # um between channel tracks
CHANNEL_START = 3.0  # um above the parts' top edge

PORTS = ["avdd", "vss", "cinp", "cinn", "vgp", "vgn", "p1a", "p2", "p2b", "pre_b", "rp", "dc",
         "xp", "xpb", "xn", "xnb"]

# Channel tracks from the parts upwards
# vss runs between the sampled left plates and beside the right plates, so that no two of them
# share a long edge. Every vss track spans the channel and meets every vss riser.
TRACK_ORDER = ["lefta", "vss", "leftb", "vss", "leftc", "vss", "leftz", "vss", "emita", "emitb",
               "emitc", "vss", "righta", "vss", "rightb", "vss", "rinp", "vss", "rinn", "vss",
               "cinp", "cinn", "avdd", "vgp", "vss", "vgn", "p1a", "p2", "p2b", "pre_b", "rp",
               "dc", "xp", "xpb", "xn", "xnb"]
SHIELD = "vss"


def _box(cell, layer, left, bottom, right, top):
    cell.shapes(layer).insert(pya.DBox(left, bottom, right, top))


def _via3(cell, ly, x, y):
    """Four Via3 cuts centred on a track crossing."""
    via = ly.layer(49, 0)
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            _box(cell, via, x + dx - 0.095, y + dy - 0.095, x + dx + 0.095, y + dy + 0.095)


def draw_core(ly, parts):
    top = ly.create_cell("golref_dac_core")
    metal3, metal4 = ly.layer(30, 0), ly.layer(50, 0)
    metal3_pin, metal3_text = ly.layer(30, 2), ly.layer(30, 25)

    # place parts left to right, top edges at y = 0
    terminals = []
    x = 0.0
    for cell, part_terminals in parts:
        box = cell.dbbox()
        shift = pya.DVector(x - box.left, -box.top)
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(shift)))
        terminals += [(net, terminal.moved(shift)) for net, terminal in part_terminals.items()]
        x += box.width() + GAP
    left_edge, right_edge = -GAP, x - GAP

    # check the nets against the channel
    unknown = {net for net, _ in terminals} - set(TRACK_ORDER)
    if unknown:
        raise ValueError(f"nets without a channel track: {sorted(unknown)}")
    tracks = {}
    for index, net in enumerate(TRACK_ORDER):
        tracks.setdefault(net, []).append(CHANNEL_START + index * PITCH)

    # route each net on its own tracks
    for net, heights in tracks.items():
        risers = [terminal for name, terminal in terminals if name == net]
        if not risers:
            raise ValueError(f"net {net} reaches no part")
        xs = [riser.center().x for riser in risers]
        start = left_edge if net in PORTS else min(xs) - TRACK / 2
        end = right_edge if net == SHIELD else max(xs) + TRACK / 2
        for y in heights:
            _box(top, metal3, start, y, end, y + TRACK)
            for riser in risers:
                _via3(top, ly, riser.center().x, y + TRACK / 2)
        for riser in risers:
            _box(top, metal4, riser.left, riser.bottom, riser.right, max(heights) + TRACK)

        # label ports at the left edge
        if net in PORTS:
            y = heights[0]
            _box(top, metal3_pin, left_edge, y, left_edge + TRACK, y + TRACK)
            top.shapes(metal3_text).insert(pya.DText(net, left_edge + TRACK / 2, y + TRACK / 2))
    return top


# layout picture

def write_picture(path, gds, cell_name):
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(LAYER_PROPERTIES)
    view.select_cell_path([view.cellview(0).layout().cell(cell_name).cell_index()], 0)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 960, 640)


def main():
    folder = os.path.abspath(globals().get("out", "build/layout"))
    os.makedirs(folder, exist_ok=True)
    ly = pya.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001

    # draw the parts, then the core
    print("drawing the npn array")
    npn = draw_npn(ly)
    print("drawing the switches")
    switches = draw_switches(ly)
    print("drawing the capacitor array")
    caps = draw_caps(ly)
    top = draw_core(ly, [npn, switches, caps])

    # write the core alone
    gds = os.path.join(folder, "golref_dac_core.gds")
    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    ly.write(gds, options)
    box = top.dbbox()
    print(f"wrote {gds}: {box.width():.1f} um x {box.height():.1f} um")
    picture = globals().get("picture")
    if picture:
        write_picture(picture, gds, top.name)
        print(f"wrote {picture}")


LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
main()
