# Layout of the DCO fine stage (dco_fine), written as GDS to the path given by -rd output=...
import klayout.db as db

# device sizes, as in spice/dco_fine.sp
VAR_W, VAR_L = 0.3, 0.44
LEG_W, LEG_L = 0.15, 0.13
UNITS, DUMMIES, LEGS = 128, 78, 128
LEGS_PER_ROW = LEGS // 2   # two leg rows, mirrored about their shared ntap

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
# the kit's LVS reads port names from texts on purpose 25 of the metal
label_layer = {name: layout.layer(LAYERS[name][0], 25) for name in ("Metal1", "Metal2", "Metal3", "Metal5")}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, "Cont", x, y, 0.16)


def via1(cell, x, y):
    square(cell, "Via1", x, y, 0.19)


def via2(cell, x, y):
    square(cell, "Via2", x, y, 0.19)


def via3(cell, x, y):
    square(cell, "Via3", x, y, 0.19)


def via4(cell, x, y):
    square(cell, "Via4", x, y, 0.19)


def device(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def place(parent, child, x, y, mirror=False):
    parent.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, mirror, x, y)))


def boxes(cell, name):
    return sorted((shape.dbox for shape in cell.shapes(layer[name]).each()), key=lambda box: (box.left, box.width()))


def label(cell, name, text, x, y):
    cell.shapes(label_layer[name]).insert(db.DText(text, x, y))


# leg devices
strip_n = device("nmos", w=f"{4 * LEG_W:.3f}u", l=f"{LEG_L}u", ng=4)
strip_p = device("pmos", w=f"{4 * LEG_W:.3f}u", l=f"{LEG_L}u", ng=4)
inverter_n = device("nmos", w=f"{LEG_W}u", l=f"{LEG_L}u", ng=1)
inverter_p = device("pmos", w=f"{LEG_W}u", l=f"{LEG_L}u", ng=1)
gate = [box.center().x for box in boxes(strip_n, "GatPoly")]
column = [box.center().x for box in boxes(strip_n, "Cont")]
inverter_gate = boxes(inverter_n, "GatPoly")[0].center().x
pitch = column[4] - column[0]

# Leg: the n strip (vss va na itpb out itp nb vb vss) lies at y 0 to 0.3 and the p strip
# (vdd va pa itp out itpb pb vb vdd) 0.92 above it, so va and vb are one poly line each.
# The switch gates cross over, so each strip's switch gates leave outwards: the local
# inverter sits on the gate column of its own itp, and itp and itpb cross on Metal5.
leg = layout.create_cell("dco_fine_leg")
p_base = 0.92   # 0.31 well margin on both sides of the p strip's NWell edge
n_inverter = -0.83   # leaves room for the itp pad between the n strip and its inverter
p_inverter = p_base - n_inverter
tap_height = 0.78
ptap_y = n_inverter - 0.27 - tap_height   # the ptap's pSD stays 0.3 from the inverter's gate (pSD.j)
ntap_y = p_inverter + 0.3 + 0.225 + 0.185    # the p devices' pSD ends 0.225 past their Activ
place(leg, strip_n, 0, 0)
place(leg, strip_p, 0, p_base)
place(leg, inverter_n, gate[2] - inverter_gate, n_inverter)
place(leg, inverter_p, gate[1] - inverter_gate, p_inverter)
half_l = LEG_L / 2

# va and vb gates with their pads between the strips
pad_y = (0.3 + p_base) / 2
for x in (gate[0], gate[3]):
    rect(leg, "GatPoly", x - half_l, 0.3, x + half_l, p_base)
    rect(leg, "GatPoly", x - 0.15, pad_y - 0.15, x + 0.15, pad_y + 0.15)
    contact(leg, x, pad_y)
    rect(leg, "Metal1", x - 0.155, pad_y - 0.15, x + 0.155, pad_y + 0.15)   # 0.31 by 0.3 for the 0.09 um2 minimum
    via1(leg, x, pad_y)

# Metal1 islands on the uncontacted stack nodes, widened only to the minimum Metal1 area,
# because at 0.18 from the out column they coupled 30 fF to fine_out
for base in (0, p_base):
    for middle in (1, 3):
        rect(leg, "Metal1", column[middle] - 0.18, base + 0.02, column[middle] + 0.18, base + 0.28)

# out between the strips, up to its Metal3 trunk over the pads
out_x = column[2]
rect(leg, "Metal1", out_x - 0.08, 0.02, out_x + 0.08, p_base + 0.28)
rect(leg, "Metal1", out_x - 0.105, pad_y - 0.145, out_x + 0.105, pad_y + 0.145)
via1(leg, out_x, pad_y)
via2(leg, out_x, pad_y)
rect(leg, "Metal2", out_x - 0.12, pad_y - 0.3, out_x + 0.12, pad_y + 0.3)

# n side: itp pad on the n strip's itp gate, which runs on as the inverter's gate
itp_x = snap((gate[0] + out_x) / 2)
itpb_x = snap((out_x + gate[3]) / 2)
n_pad = -0.265
rect(leg, "GatPoly", gate[2] - half_l, n_inverter + 0.3, gate[2] + half_l, 0)
rect(leg, "GatPoly", gate[2] - half_l, n_pad - 0.15, gate[2] + half_l + 0.17, n_pad + 0.15)
contact(leg, gate[2] + 0.085, n_pad)
rect(leg, "Metal1", itp_x - 0.16, n_pad - 0.105, gate[2] + 0.085 + 0.13, n_pad + 0.105)

# n side: itpb gate pad beside the inverter, tied to its drain
n_inverter_y = n_inverter + 0.15
rect(leg, "GatPoly", gate[1] - half_l, n_inverter + 0.3, gate[1] + half_l, 0)
rect(leg, "GatPoly", gate[1] - half_l - 0.17, n_inverter, gate[1] + half_l, n_inverter + 0.3)
contact(leg, gate[1] - 0.085, n_inverter_y)
rect(leg, "Metal1", gate[1] - 0.085 - 0.13, n_inverter_y - 0.11, out_x + 0.305, n_inverter_y + 0.11)   # on past the itpb via for its endcap

# p side, the same turned round: itp pad on the p strip's itp gate, itpb pad beside the inverter
p_pad = p_base + 0.3 + 0.265
rect(leg, "GatPoly", gate[1] - half_l, p_base + 0.3, gate[1] + half_l, p_inverter)
rect(leg, "GatPoly", gate[1] - half_l - 0.17, p_pad - 0.15, gate[1] + half_l, p_pad + 0.15)
contact(leg, gate[1] - 0.085, p_pad)
rect(leg, "Metal1", itp_x - 0.16, p_pad - 0.105, itp_x + 0.305, p_pad + 0.105)

p_inverter_y = p_inverter + 0.15
rect(leg, "GatPoly", gate[2] - half_l, p_base + 0.3, gate[2] + half_l, p_inverter)
rect(leg, "GatPoly", gate[2] - half_l, p_inverter, gate[2] + half_l + 0.17, p_inverter + 0.3)
contact(leg, gate[2] + 0.085, p_inverter_y)
rect(leg, "Metal1", out_x - 0.08, p_inverter_y - 0.11, itpb_x + 0.15, p_inverter_y + 0.11)

# itp and itpb cross the leg on Metal5, so that on Metal2 and Metal3 nothing runs beside
# the va, vb and fine_out landings. Each end climbs through landings of the 0.144 um2
# minimum: squares on the n side, which face the fine_out trunk with less edge, and bars
# on the p side, where a square would come within 0.27 of a va stub.
itp_n, itp_p, itpb_n = itp_x - 0.01, itp_x + 0.13, out_x + 0.16
half = 0.19
ends = ((itp_n, n_pad, (-half, -half, half, half)),
        (itp_p, p_pad, (-0.145, -0.1, 0.575, 0.1)),
        (itpb_n, n_inverter_y, (-half, -half, half, half)),
        (itpb_x, p_inverter_y, (-0.575, -0.1, 0.145, 0.1)))
for x, y, (x1, y1, x2, y2) in ends:
    via1(leg, x, y)
    via2(leg, x, y)
    via3(leg, x, y)
    via4(leg, x, y)
    for metal in ("Metal2", "Metal3", "Metal4"):
        rect(leg, metal, x + x1, y + y1, x + x2, y + y2)
rect(leg, "Metal5", itp_n - 0.145, n_pad - 0.1, itp_p + 0.1, n_pad + 0.1)
rect(leg, "Metal5", itp_p - 0.1, n_pad - 0.1, itp_p + 0.1, p_pad + 0.145)
rect(leg, "Metal5", itpb_n - 0.145, n_inverter_y - 0.1, itpb_x + 0.1, n_inverter_y + 0.1)
rect(leg, "Metal5", itpb_x - 0.1, n_inverter_y - 0.1, itpb_x + 0.1, p_inverter_y + 0.145)

# va and vb trunks lie over the taps, vb over the ptap and va over the ntap, where one
# trunk serves both rows. The stubs to them are drawn with the rows.
tap_centres = (ptap_y + tap_height / 2, ntap_y + tap_height / 2)
trunk = {"vb": tap_centres[0], "fine_out": pad_y, "va": tap_centres[1]}

# supply straps out to the rails
n_rail = ptap_y + tap_height - 0.2
p_rail = ntap_y + 0.2
for x in (column[0], column[4]):
    rect(leg, "Metal1", x - 0.08, n_rail, x + 0.08, 0.28)
    rect(leg, "Metal1", x - 0.08, p_base + 0.02, x + 0.08, p_rail)
rect(leg, "Metal1", column[3] - 0.08, n_rail, column[3] + 0.08, n_inverter + 0.28)
rect(leg, "Metal1", column[1] - 0.08, p_inverter + 0.02, column[1] + 0.08, p_rail)

# Leg rows: row 0 as drawn, row 1 mirrored onto it about the shared ntap, so both rows
# keep their n side outwards. va and fine_out leave at the left end and vb at the right,
# so their spines never run side by side.
top = layout.create_cell("dco_fine")
row_length = LEGS_PER_ROW * pitch + column[0] * 2
centre = ntap_y + tap_height / 2
spine_x = {"va": -0.8, "fine_out": -1.3, "vb": row_length + 0.8, "vdd": row_length + 1.3, "vss": row_length + 1.8}
left, right = -1.6, row_length + 2.3
spine_layer = {"va": "Metal2", "vb": "Metal3", "fine_out": "Metal3", "vdd": "Metal2", "vss": "Metal2"}


def leg_place(position, base, mirror):
    """Every other leg is turned end for end, so neighbouring legs meet va to va and vb to vb."""
    if position % 2 == 0:
        return db.DTrans(0, mirror, position * pitch, base)
    return db.DTrans(2, not mirror, (position + 1) * pitch + 2 * column[0], base)


def climb(name, xs, base, mirror):
    """Bridges the pad vias at xs on Metal2, climbs clear of the fine_out trunk and runs on
    Metal3 to the net's trunk, va towards the p side and vb towards the n side."""
    side = -1 if mirror else 1
    rise = side * (1 if name == "va" else -1)
    pad, middle = base + side * pad_y, sum(xs) / len(xs)
    step = pad + 0.59 * rise
    rect(top, "Metal2", min(xs) - 0.145, pad - 0.1, max(xs) + 0.145, pad + 0.1)
    rect(top, "Metal2", middle - 0.1, pad, middle + 0.1, step + 0.145 * rise)
    via2(top, middle, step)
    rect(top, "Metal3", middle - 0.1, step - 0.145 * rise, middle + 0.1, base + side * trunk[name] + 0.1 * rise)
    return middle


rows = (0.0, 2 * centre)
reach = {"va": [], "vb": [], "fine_out": []}
for row, base in enumerate(rows):
    mirror = row == 1
    pads = {"va": [], "vb": []}
    for position in range(LEGS_PER_ROW):
        index = row * LEGS_PER_ROW + position
        trans = leg_place(position, base, mirror)
        top.insert(db.DCellInstArray(leg.cell_index(), trans))
        itp_label = trans * db.DPoint(itp_p, pad_y)
        label(top, "Metal5", f"itp{index}", itp_label.x, itp_label.y)
        pads["va"].append((trans * db.DPoint(gate[0], pad_y)).x)
        pads["vb"].append((trans * db.DPoint(gate[3], pad_y)).x)
        reach["fine_out"].append((trans * db.DPoint(out_x, pad_y)).x)

    # pads of neighbouring legs, 0.57 apart, share one climb
    for name, xs in pads.items():
        xs.sort()
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < 1:
                groups[-1].append(x)
            else:
                groups.append([x])
        reach[name] += [climb(name, group, base, mirror) for group in groups]

# trunks on Metal3, the one of va shared by the rows
trunk_span = {"va": (spine_x["va"] - 0.145, max(reach["va"]) + 0.1), "vb": (min(reach["vb"]) - 0.1, spine_x["vb"] + 0.1),
              "fine_out": (spine_x["fine_out"] - 0.1, max(reach["fine_out"]) + 0.145)}
row_trunks = {name: sorted({round(rows[0] + y, 3), round(rows[1] - y, 3)}) for name, y in trunk.items()}
for name, ys in row_trunks.items():
    for y in ys:
        rect(top, "Metal3", trunk_span[name][0], y - 0.1, trunk_span[name][1], y + 0.1)
        if name == "va":
            via2(top, spine_x["va"], y)

# NWell and pSD over both p halves
rect(top, "NWell", left, p_base - 0.31, right, 2 * centre - p_base + 0.31)
rect(top, "pSD", -0.18, p_base - 0.225, row_length + 0.18, ntap_y - 0.185)
rect(top, "pSD", -0.18, 2 * centre - ntap_y + 0.185, row_length + 0.18, 2 * centre - p_base + 0.225)

# taps: one ntap between the rows, a ptap on each outer side, all reaching the supply spines
ntap = device("ntap1", w=f"{right - left:.3f}u", l=f"{tap_height}u")
ptap = device("ptap1", w=f"{right - left:.3f}u", l=f"{tap_height}u")
place(top, ntap, left, ntap_y)
place(top, ptap, left, ptap_y)
place(top, ptap, left, 2 * centre - ptap_y - tap_height)
via1(top, spine_x["vdd"], centre)
for y in (ptap_y + tap_height / 2, 2 * centre - ptap_y - tap_height / 2):
    via1(top, spine_x["vss"], y)

# Varactor strip above the legs, dummy strip below: the same unit, each pair of neighbours
# sharing a plate diffusion, gate pads outwards. Every plate column has its own Metal1 and
# Via1 up to a Metal2 plate bar, because a Metal1 bar beside the tap rail coupled 26 fF to
# vss, and because the extraction adds all Metal1 area of va to one varactor's junction.
unit = device("nmos", w=f"{VAR_W}u", l=f"{VAR_L}u", ng=1)
unit_activ = max(boxes(unit, "Activ"), key=lambda box: box.width())
unit_pitch = unit_activ.width() - 0.3
unit_gate = boxes(unit, "GatPoly")[0].center().x
plate_x = boxes(unit, "Cont")[0].center().x
gate_reach = 0.14 + 0.16 + 0.07


def unit_strip(count, first, edge, direction, plate, gate_names):
    """Draws one strip of units, upwards from the tap edge for direction 1 and downwards for -1."""
    near = edge + direction * 0.85   # keeps the plate bar a micron from the vb trunk over the varactor side's ptap
    far = near + direction * VAR_W
    bar = near - direction * 0.03
    for index in range(count):
        x = first + index * unit_pitch
        place(top, unit, x, min(near, far))
        gate_x = x + unit_gate
        rect(top, "GatPoly", gate_x - VAR_L / 2, far, gate_x + VAR_L / 2, far + direction * gate_reach)
        pad = far + direction * (0.14 + 0.08)
        contact(top, gate_x, pad)
        rect(top, "Metal1", gate_x - 0.15, pad - 0.16, gate_x + 0.15, pad + 0.16)
        if gate_names:
            label(top, "Metal1", gate_names[index], gate_x, pad)
    # The column's Metal1 widens to 0.21 for Via1 on the tap side, clear of the gate pads,
    # and reaches just far enough out for the 0.09 um2 minimum.
    columns = [first + index * unit_pitch + plate_x for index in range(count + 1)]
    for x in columns:
        rect(top, "Metal1", x - 0.105, bar - direction * 0.145, x + 0.105, bar + direction * 0.145)
        via1(top, x, bar)
    ends = (spine_x[plate], columns[0], columns[-1])
    rect(top, "Metal2", min(ends) - 0.145, bar - 0.1, max(ends) + 0.145, bar + 0.1)
    if spine_layer[plate] == "Metal3":
        via2(top, spine_x[plate], bar)
    return bar, far + direction * (0.14 + 0.08 + 0.16)


varactor_edge = 2 * centre - ptap_y
varactor_bar, varactor_end = unit_strip(UNITS, 0, varactor_edge, 1, "va", [f"dcv{index}" for index in range(UNITS)])

dummy_first = row_length - DUMMIES * unit_pitch - 0.3
dummy_bar, dummy_pad_end = unit_strip(DUMMIES, dummy_first, ptap_y, -1, "vb", None)
rect(top, "Metal1", dummy_first, dummy_pad_end + 0.05, spine_x["vdd"] + 0.145, dummy_pad_end - 0.23)
via1(top, spine_x["vdd"], dummy_pad_end - 0.09)

# spines and port labels
ptap_centres = (ptap_y + tap_height / 2, 2 * centre - ptap_y - tap_height / 2)
spines = {"va": ("Metal2", min(row_trunks["va"]) - 0.145, varactor_bar + 0.1),
          "vb": ("Metal3", dummy_bar - 0.145, max(row_trunks["vb"]) + 0.1),
          "fine_out": ("Metal3", min(row_trunks["fine_out"]) - 0.1, max(row_trunks["fine_out"]) + 0.1),
          "vdd": ("Metal2", dummy_pad_end - 0.235, centre + 0.145),
          "vss": ("Metal2", ptap_centres[0] - 0.145, ptap_centres[1] + 0.145)}
for name, (metal, bottom, top_end) in spines.items():
    x = spine_x[name]
    rect(top, metal, x - 0.1, bottom, x + 0.1, top_end)
    label(top, metal, name, x, (bottom + top_end) / 2)

layout.write(output)
