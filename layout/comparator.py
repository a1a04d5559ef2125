import sys

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

PORTS = ["vdd", "vss", "ibias", "in_p", "in_n", "az", "az_clamp", "strobe", "dec"]

TRACK_PITCH = 0.5  # signal track to shield
QUIET_PITCH = 0.8  # the same, wider, for the high-impedance nets below
TRACK_WIDTH = 0.3
SHIELD_WIDTH = 0.3
VSS_BAR = 7.0
# high-impedance nets, nearest the rows first
QUIET = ["in_p", "in_n", "latch_p", "latch_n", "gain_out", "gain_mirror", "gain_tail", "out_p", "out_n",
         "gate_p", "gate_n", "level"]
RISER = 0.26
ROW_GAP = 1.0    # bank edge to the gate contacts of a row
STRIP_GAP = 1.2  # between strips of one row

# 120 legs of 150 um at 0.4 um extract as l = 18105 um, about 15.1 MOhm. The width is off the kit's
# discrete list on purpose: 0.35 um extracts as res_high_po_0p35, whose model is nonlinear.
RESISTOR_LEGS = 120
RESISTOR_LEG = 150.0
RESISTOR_WIDTH = 0.4
HOLD_SIZE = 7.0  # about 100 fF
STORAGE_SIZE = 8.5  # about 145 fF, two units a side


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


class Row:
    """Devices on one side of the banks, drawn in local coordinates with the bank edge at y = 0."""

    def __init__(self, mirror):
        self.mirror = mirror
        self.x = 0.0
        self.shapes = []
        self.risers = []  # (x, local y of the foot, net, layer)
        self.bottom = 0.0

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, x0, y0, x1, y1))

    def square(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def draw(self, cell, height):
        # the top row is mirrored onto the far side of the banks
        for layer, x0, y0, x1, y1 in self.shapes:
            if self.mirror:
                y0, y1 = height - y1, height - y0
            box(cell, layer, x0, y0, x1, y1)


# MOS STRIP
def strip(row, kind, width, length, gates, columns, lvt=False, contact=None):
    """One diffusion with len(gates) fingers; columns are the source and drain nets between them."""
    contact = contact or max(0.29, 0.8 - length)
    pad_top = width + 0.51
    base = -ROW_GAP - pad_top
    x0 = row.x
    total = len(columns) * contact + len(gates) * length
    row.rect(DIFF, x0, base, x0 + total, base + width)
    row.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, base - 0.125, x0 + total + 0.125, base + width + 0.125)
    if lvt:
        row.rect(LVTN, x0 - 0.18, base - 0.18, x0 + total + 0.18, base + width + 0.18)
    row.bottom = min(row.bottom, base)

    # source and drain columns
    count = max(1, int((width - 0.12 - 0.17) / 0.34) + 1)
    first = base + (width - (count - 1) * 0.34 - 0.17) / 2
    for index, net in enumerate(columns):
        xc = x0 + index * (contact + length) + contact / 2
        for k in range(count):
            row.rect(LICON, xc - 0.085, first + k * 0.34, xc + 0.085, first + k * 0.34 + 0.17)
        top = first + (count - 1) * 0.34 + 0.17
        row.rect(LI, xc - 0.085, first - 0.08, xc + 0.085, top + 0.08)
        row.rect(MCON, xc - 0.085, top - 0.17, xc + 0.085, top)
        row.risers.append((xc, top - 0.23, net))

    # gates, each contacted above the diffusion
    row.rect(NPC, x0, base + width + 0.14, x0 + total, base + pad_top)
    for index, net in enumerate(gates):
        gx = x0 + contact + index * (contact + length)
        gc = gx + length / 2
        pad = max(length, 0.33)
        row.rect(POLY, gx, base - 0.13, gx + length, base + pad_top - 0.02)
        row.rect(POLY, gc - pad / 2, base + width + 0.16, gc + pad / 2, base + pad_top - 0.02)
        row.rect(LICON, gc - 0.085, base + width + 0.24, gc + 0.085, base + width + 0.41)
        row.rect(LI, gc - 0.165, base + width + 0.24, gc + 0.165, base + width + 0.41)
        row.rect(MCON, gc - 0.085, base + width + 0.24, gc + 0.085, base + width + 0.41)
        row.risers.append((gc, base + width + 0.18, net))
    row.x = x0 + total + STRIP_GAP


# HIGH-RESISTANCE POLY
def serpentine(row, legs, leg_length, width, first_net, last_net):
    """Meander of res_high_po; both heads face the bank, so legs is even."""
    pitch = width + 0.48
    head = 2.08
    top = -ROW_GAP - 0.3 - head
    bottom = top - leg_length
    x0 = row.x + 0.5
    for index in range(legs):
        xl = x0 + index * pitch
        row.rect(POLY, xl, bottom, xl + width, top)
        row.rect(POLYRES, xl, bottom, xl + width, top)
        if index % 2 == 0 and index + 1 < legs:
            row.rect(POLY, xl, bottom - width, xl + pitch + width, bottom)
            row.rect(POLYRES, xl, bottom - width, xl + pitch + width, bottom)
        if index % 2 == 1 and index + 1 < legs:
            row.rect(POLY, xl, top, xl + pitch + width, top + width)
            row.rect(POLYRES, xl, top, xl + pitch + width, top + width)
    for index, net in ((0, first_net), (legs - 1, last_net)):
        xl = x0 + index * pitch
        xc = xl + width / 2
        row.rect(POLY, xl, top, xl + width, top + head + 0.08)
        row.rect(LICON, xc - 0.095, top, xc + 0.095, top + head)
        row.rect(LI, xl, top - 0.08, xl + width, top + head + 0.08)
        for k in range(4):
            row.rect(MCON, xc - 0.085, top + 0.2 + k * 0.45, xc + 0.085, top + 0.37 + k * 0.45)
        row.risers.append((xc, top + 0.14, net))
    x1 = x0 + (legs - 1) * pitch + width
    row.rect(RPM, x0 - 0.46, bottom - width - 0.46, x1 + 0.46, top + head + 0.08 + 0.46)
    row.rect(PSDM, x0 - 0.11, bottom - width - 0.11, x1 + 0.11, top + head + 0.08 + 0.11)
    row.rect(NPC, x0 - 0.095, bottom - width - 0.095, x1 + 0.095, top + head + 0.08 + 0.095)
    row.bottom = min(row.bottom, bottom - width)
    row.x = x1 + 3.0


# MIM CAPACITOR
def mim(row, size, top_net, bottom_net):
    """cap_mim_m3_1 with its bottom plate on met3 and top plate brought out on met4."""
    plate = size + 0.28
    x0 = row.x
    yt = -ROW_GAP - 3.0
    yb = yt - plate
    row.rect(MET3, x0, yb, x0 + plate, yt)
    row.rect(CAPM, x0 + 0.14, yb + 0.14, x0 + 0.14 + size, yb + 0.14 + size)
    count = int((size - 0.8) / 0.4) + 1
    for i in range(count):
        for j in range(count):
            row.square(VIA3, x0 + 0.64 + i * 0.4, yb + 0.64 + j * 0.4, 0.2)
    row.rect(MET4, x0 + 0.34, yb + 0.34, x0 + plate - 0.34, yt - 0.34)

    # top plate out to a met3 landing between the plate and the bank
    xt = x0 + plate / 2 + 1.0
    row.rect(MET4, xt - 0.3, yt - 1.0, xt + 0.3, yt + 2.2)
    row.square(VIA3, xt, yt + 1.85, 0.2)
    row.rect(MET3, xt - 0.3, yt + 1.5, xt + 0.3, yt + 2.2)
    row.risers.append((xt, yt + 1.5, top_net, "met3"))
    xb = x0 + plate / 2 - 1.0
    row.risers.append((xb, yt - 0.5, bottom_net, "met3"))
    row.bottom = min(row.bottom, yb)
    row.x = x0 + plate + 1.5


def tap_strip(row, kind, x0, x1):
    """Substrate or well contact along the far side of a row, on met1."""
    yt = row.bottom - 0.6
    yb = yt - 0.5
    row.rect(TAP, x0, yb, x1, yt)
    row.rect(PSDM if kind == "p" else NSDM, x0 - 0.125, yb - 0.125, x1 + 0.125, yt + 0.125)
    n = int((x1 - x0 - 0.34) / 0.5)
    for k in range(n):
        xc = x0 + 0.3 + k * 0.5
        row.rect(LICON, xc - 0.085, yb + 0.165, xc + 0.085, yb + 0.335)
        row.rect(MCON, xc - 0.085, yb + 0.165, xc + 0.085, yb + 0.335)
    row.rect(LI, x0 + 0.1, yb + 0.085, x1 - 0.1, yt - 0.085)
    row.rect(MET1, x0 + 0.1, yb + 0.05, x1 - 0.1, yt - 0.05)
    return yb, yt


def build(path):
    library = gdstk.Library("comparator", unit=1e-6, precision=5e-9)
    cell = library.new_cell("comparator")

    # left of x = 8 um are the tap risers and the vss bar
    bottom = Row(mirror=False)
    top = Row(mirror=True)
    bottom.x = top.x = 8.0

    # NFET ROW
    # signal flow from right to left: loads, preamp, storage, second stage, level stage, latch
    strip(bottom, "n", 2, 0.15, ["strobe"], ["latch_tail", "vss"])
    strip(bottom, "n", 1, 0.15, ["level_bar", "level"], ["node_a", "latch_tail", "node_b"])
    strip(bottom, "n", 1, 0.15, ["decide_b"], ["decide_a", "node_a"])
    strip(bottom, "n", 1, 0.15, ["decide_a"], ["decide_b", "node_b"])
    strip(bottom, "n", 0.42, 0.15, ["decide_a", "decide_b"], ["set_a", "vss", "set_b"])
    strip(bottom, "n", 0.42, 0.15, ["set_a", "set_b"], ["held_bar", "vss", "held"])
    strip(bottom, "n", 0.42, 4, ["bias_n"], ["keep_low", "vss"])
    strip(bottom, "n", 0.42, 0.15, ["held_bar", "held"], ["held", "keep_low", "held_bar"])
    strip(bottom, "n", 0.42, 0.15, ["held_bar"], ["dec", "vss"])
    strip(bottom, "n", 0.42, 2, ["level"], ["level_bar", "vss"])
    strip(bottom, "n", 0.42, 0.15, ["az"], ["level", "vss"])
    strip(bottom, "n", 1.5, 4, ["bias_n"], ["level", "vss"])
    second_stage = bottom.x
    strip(bottom, "n", 2, 4, ["bias_n"], ["gain_tail", "vss"])
    # second stage pair, AABBBBAA with tail dummies at the ends
    a, b = "latch_p", "latch_n"
    # Wide contacts keep the gate risers 2 um from the drain risers: wiring between gain_out and
    # latch_n is multiplied by the stage's gain and cost a third of the preamp gain.
    strip(bottom, "n", 1, 4, ["gain_tail", a, a, b, b, b, b, a, a, "gain_tail"],
          ["gain_tail", "gain_tail", "gain_mirror", "gain_tail", "gain_out", "gain_tail", "gain_out",
           "gain_tail", "gain_mirror", "gain_tail", "gain_tail"], lvt=True, contact=1.5)
    strip(bottom, "n", 0.42, 0.15, ["az_clamp", "az_clamp"], ["latch_p", "clamp_level", "latch_n"])

    # storage capacitors, ABBA
    bottom.x += 1.0
    for top_net, bottom_net in (("latch_p", "out_p"), ("latch_n", "out_n"),
                                ("latch_n", "out_n"), ("latch_p", "out_p")):
        mim(bottom, STORAGE_SIZE, top_net, bottom_net)
    bottom.x += 1.0

    # preamp pair, same pattern
    a, b = "gate_p", "gate_n"
    strip(bottom, "n", 1, 2, ["tail", a, a, b, b, b, b, a, a, "tail"],
          ["tail", "tail", "out_n", "tail", "out_p", "tail", "out_p", "tail", "out_n", "tail", "tail"], lvt=True)
    strip(bottom, "n", 1, 4, ["bias_n"] * 4, ["vss", "tail"] * 2 + ["vss"])
    # Wide contacts here too: az and az_bar must couple equally onto in_p and in_n, because the
    # lowpass output holds every kick until the opposite edge, right across the auto-zero.
    strip(bottom, "n", 0.42, 0.15, ["az_bar", "az"], ["in_p", "gate_p", "in_n"], contact=1.5)
    strip(bottom, "n", 0.42, 0.15, ["vdd"], ["gate_n", "in_n"], contact=1.5)
    strip(bottom, "n", 0.42, 0.15, ["az"], ["az_bar", "vss"])
    strip(bottom, "n", 1, 4, ["bias_n"], ["bias_n", "vss"])
    strip(bottom, "n", 0.42, 8, ["clamp_level"], ["clamp_level", "vss"])
    nfet_end = bottom.x - STRIP_GAP
    tap_strip(bottom, "p", 6.0, nfet_end)
    bottom.risers.append((6.4, bottom.bottom - 0.6 - 0.45, "vss"))

    # PREAMP LOADS
    bottom.x += 2.0
    serpentine(bottom, RESISTOR_LEGS, RESISTOR_LEG, RESISTOR_WIDTH, "vdd", "out_p")
    serpentine(bottom, RESISTOR_LEGS, RESISTOR_LEG, RESISTOR_WIDTH, "vdd", "out_n")

    # PFET ROW
    strip(top, "p", 1, 0.15, ["decide_b", "decide_a"], ["decide_a", "vdd", "decide_b"])
    strip(top, "p", 0.42, 0.15, ["strobe", "strobe"], ["decide_a", "vdd", "decide_b"])
    strip(top, "p", 0.42, 0.15, ["strobe", "strobe"], ["node_a", "vdd", "node_b"])
    strip(top, "p", 0.84, 0.15, ["decide_a", "decide_b"], ["set_a", "vdd", "set_b"])
    strip(top, "p", 0.42, 0.15, ["decide_a", "decide_b"], ["held", "vdd", "held_bar"])
    strip(top, "p", 0.42, 0.15, ["held_bar", "held"], ["held", "keep_high", "held_bar"])
    strip(top, "p", 0.84, 0.15, ["held_bar"], ["dec", "vdd"])
    strip(top, "p", 0.42, 2, ["level"], ["level_bar", "vdd"])
    # level stage and mirror above the second stage pair
    top.x = max(top.x, second_stage - 4.0)
    strip(top, "p", 1.4, 2, ["gain_out"], ["level", "vdd"], lvt=True)
    strip(top, "p", 0.42, 0.15, ["az_bar"], ["gain_out", "gain_mirror"])
    strip(top, "p", 5.6, 8, ["gain_mirror", "gain_mirror"], ["gain_mirror", "vdd", "gain_out"], lvt=True)
    strip(top, "p", 0.84, 0.15, ["az"], ["az_bar", "vdd"])
    strip(top, "p", 0.42, 0.15, ["az", "az_bar"], ["in_p", "gate_p", "in_n"], contact=1.5)
    strip(top, "p", 0.42, 0.15, ["vss"], ["gate_n", "in_n"], contact=1.5)
    strip(top, "p", 2.4, 2, ["ibias"], ["keep_high", "vdd"])
    # reference mirrors, three 8 um fingers each: every finger is a device of its own in the
    # extracted netlist, and the closed loops run through this cell
    strip(top, "p", 8, 2, ["ibias"] * 3, ["vdd", "ibias", "vdd", "ibias"])
    strip(top, "p", 8, 2, ["ibias"] * 3, ["vdd", "bias_n", "vdd", "bias_n"])
    strip(top, "p", 8, 2, ["ibias"] * 3, ["vdd", "clamp_level", "vdd", "clamp_level"])
    pfet_end = top.x - STRIP_GAP
    yb, yt = tap_strip(top, "n", 6.0, pfet_end)
    top.rect(NWELL, 5.7, yb - 0.3, pfet_end + 0.3, -ROW_GAP + 0.3)
    top.risers.append((6.4, yb + 0.05, "vdd"))

    # HOLD CAPACITORS
    top.x += 3.0
    for top_net in ("held", "held_bar"):
        mim(top, HOLD_SIZE, top_net, "vss")

    # BANKS
    # One met2 track a net on each side, each between two vss shields, so that no clock or
    # logic line couples onto the storage, preamp or hold nodes. Nets on both sides are joined
    # by a met3 strap inside their own span; vss by one bar at the left.
    def nets_of(row):
        order = []
        for riser in row.risers:
            if riser[2] not in order:
                order.append(riser[2])
        return order

    # the high-impedance nets take the tracks nearest their rows, so their risers are short
    rank = {net: k for k, net in enumerate(QUIET)}
    lower = sorted(nets_of(bottom), key=lambda net: rank.get(net, len(QUIET)))
    upper = sorted(nets_of(top), key=lambda net: -rank.get(net, len(QUIET)))
    track_y = {}
    shields = []
    y = 0.3
    for side, nets in (("lower", lower), ("upper", upper)):
        for net in nets:
            shields.append(y)
            pitch = QUIET_PITCH if net in QUIET else TRACK_PITCH
            track_y[(side, net)] = y + pitch
            y += 2 * pitch
    shields.append(y)
    height = y + 0.3

    spans = {}
    for side, row in (("lower", bottom), ("upper", top)):
        for x, foot, net, *layer in row.risers:
            spans.setdefault(net, []).append(x)
    strap_x = {}
    taken = [VSS_BAR] + [riser[0] for row in (bottom, top) for riser in row.risers if len(riser) > 3]
    for net in lower:
        if net in upper and net != "vss":
            x = min(spans[net]) + 0.4
            while any(abs(x - other) < 0.8 for other in taken) or any(abs(x - r) < 0.6 for r in spans[net]):
                x += 0.2
            strap_x[net] = x
            taken.append(x)

    ends = {}
    right = max(x for xs in spans.values() for x in xs) + 0.5
    for side, row in (("lower", bottom), ("upper", top)):
        span = {}
        for x, foot, net, *layer in row.risers:
            yt = track_y[(side, net)]
            target = height - yt if row.mirror else yt
            if layer:
                row.rect(MET3, x - 0.165, foot, x + 0.165, target + 0.2)
                row.square(VIA2, x, target, 0.2)
            else:
                row.rect(MET1, x - RISER / 2, foot, x + RISER / 2, target + 0.16)
                row.square(VIA1, x, target, 0.15)
            span.setdefault(net, []).append(x)
        for net, xs in span.items():
            yt = track_y[(side, net)]
            extra = [strap_x[net]] if net in strap_x else [VSS_BAR] if net == "vss" else []
            x0 = min(xs + extra) - 0.3
            x1 = max(xs + extra) + 0.3
            ends[(side, net)] = x0
            box(cell, MET2, x0, yt - TRACK_WIDTH / 2, x1, yt + TRACK_WIDTH / 2)
        row.draw(cell, height)

    for net, x in strap_x.items():
        y0, y1 = track_y[("lower", net)], track_y[("upper", net)]
        box(cell, MET3, x - 0.165, y0 - 0.2, x + 0.165, y1 + 0.2)
        for y in (y0, y1):
            box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # shields and the vss bar
    for y in shields:
        box(cell, MET2, VSS_BAR - 0.3, y - SHIELD_WIDTH / 2, right, y + SHIELD_WIDTH / 2)
    box(cell, MET3, VSS_BAR - 0.165, shields[0] - 0.2, VSS_BAR + 0.165, shields[-1] + 0.2)
    for y in shields + [track_y[("lower", "vss")], track_y[("upper", "vss")]]:
        box(cell, VIA2, VSS_BAR - 0.1, y - 0.1, VSS_BAR + 0.1, y + 0.1)

    # PORTS
    for net in PORTS:
        side = "lower" if ("lower", net) in track_y else "upper"
        yt = track_y[(side, net)]
        x = ends[(side, net)] + 0.15
        box(cell, MET2_PIN, x - 0.1, yt - 0.15, x + 0.1, yt + 0.15)
        cell.add(gdstk.Label(net, (snap(x), snap(yt)), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    library.write_gds(path)


if __name__ == "__main__":
    build(sys.argv[1])
