# Delay line layout from the kit's PCells; make layout runs it (-rd top=delay_line_cell for one cell)

import re

import pya

NETLIST = "cells/delay_line.spice"
CELLS = 16

# cut, landing pad and wire widths (um)
VIA = 0.19
PAD = 0.39
WIRE = 0.3


def read_devices(path):
    """Device sizes by subcircuit and name, as the schematic gives them."""
    devices, current = {}, None
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    for line in open(path):
        words = line.split(";")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = devices.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            params = {}
            for word in words:
                match = re.fullmatch(r"(\w+)=([\d.]+)([unp]?)", word)
                if match:
                    params[match[1]] = float(match[2]) * scale.get(match[3], 1.0)
            plain = [word for word in words[1:] if "=" not in word]
            current[words[0][1:]] = dict(nets=plain[:-1], model=plain[-1], **params)
    return devices


SIZES = read_devices(NETLIST)
INVERTER = SIZES["delay_line_inverter"]
UNIT = SIZES["delay_line_cell"]

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "m1pin": (8, 2), "m3pin": (30, 2), "m4pin": (50, 2),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METAL = [None, "m1", "m2", "m3", "m4", "m5"]
CUT = [None, "v1", "v2", "v3", "v4"]

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    return pcells[key]


def um(value):
    return f"{value:.3f}u"


def rect(cell, layer, x0, y0, x1, y1):
    cell.shapes(L[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    """Vias from metal `bottom` up to metal `top`, with landing pads on the metals between."""
    for level in range(bottom, top):
        square(cell, CUT[level], x, y, VIA)
        if level > bottom:
            square(cell, METAL[level], x, y, PAD)
        if level + 1 < top:
            square(cell, METAL[level + 1], x, y, PAD)


def label(cell, metal, text, x, y, size=0.4):
    square(cell, metal + "pin", x, y, size)
    cell.shapes(L[metal + "pin"]).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def span(l, ng):
    """Drawn width of ng fingers of length l."""
    return ng * (l + 0.38) + 0.30


class Mos:
    """A multi-finger PCell with its strips and gates, active lower left at (x, y)."""

    def __init__(self, cell, kind, w, l, ng, x, y):
        self.cell, self.w, self.l, self.ng, self.x, self.y = cell, w / ng, l, ng, x, y
        self.pitch = l + 0.38
        self.width = span(l, ng)
        device = pcell(kind, w=um(w), l=um(l), ng=int(ng))
        cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, y))))

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def strips(self, parity):
        return [self.strip(i) for i in range(self.ng + 1) if parity is None or i % 2 == parity]

    def gates(self):
        return [self.x + 0.34 + i * self.pitch + self.l / 2 for i in range(self.ng)]

    def strap(self, parity, low, high, left=None, right=None):
        """Metal2 across the device at local height low..high, with Via1 on the chosen strips."""
        middle = self.y + (low + high) / 2
        for x in self.strips(parity):
            rect(self.cell, "m1", x - 0.105, middle - PAD / 2, x + 0.105, middle + PAD / 2)
            square(self.cell, "v1", x, middle, VIA)
        x0 = self.x + 0.15 - 0.2 if left is None else left
        x1 = self.strip(self.ng) + 0.2 if right is None else right
        rect(self.cell, "m2", x0, self.y + low, x1, self.y + high)
        return middle

    def extend(self, parity, to):
        """Run the chosen strips in Metal1 from the active edge to height `to`."""
        edge = self.y if to < self.y else self.y + self.w
        for x in self.strips(parity):
            rect(self.cell, "m1", x - 0.08, edge, x + 0.08, to)


def gate_bar(cell, devices, low, high, left=None, right=None):
    """Poly bar joining the gates of aligned devices between heights low and high,
    contacted at every finger and covered by a Metal1 bar; returns the bar's centre."""
    centre = (low + high) / 2
    xs = sorted(set(round(x, 3) for device in devices for x in device.gates()))
    contacts = []
    for x in xs:
        if not contacts or x - contacts[-1] >= 0.34:
            contacts.append(x)
    x0 = min([d.x + 0.34 for d in devices] + [contacts[0] - 0.15])
    x1 = max([d.x + 0.34 + (d.ng - 1) * d.pitch + d.l for d in devices] + [contacts[-1] + 0.15])
    rect(cell, "poly", x0, low, x1, high)
    for x in contacts:
        square(cell, "cont", x, centre, 0.16)
    m1_left = contacts[0] - 0.13 if left is None else left
    m1_right = contacts[-1] + 0.13 if right is None else right
    rect(cell, "m1", m1_left, centre - 0.13, m1_right, centre + 0.13)
    return centre


def vertical(cell, x, y0, y1, metal="m3"):
    rect(cell, metal, x - WIRE / 2, y0, x + WIRE / 2, y1)


# Cell plan. The half cell holds one starved inverter and its side of the keeper,
# from the vss rail at y = 0 up to the vdd rail; the unit cell places it twice,
# mirrored about y = 0, so the p and n paths are mirror images.
PITCH = 23.6
HEIGHT = 18.9
Y_ROW_A, Y_ROW_B = 1.2, 3.86
Y_NSWITCH, Y_PSWITCH, Y_PSTARVE = 6.6, 9.4, 12.3
Y_TRACK = 9.0
X_STARVE, X_SWITCH, X_KEEPER, X_KEEPER_STARVE = 0.7, 13.0, 19.5, 18.4
X_IN, X_OUT = 12.2, 14.15
X_NBOTTOM = (13.4, 14.9)
X_VSS = (2.0, 6.0, 10.0)
X_KBOTTOM, X_KTOP, X_CROSS = 19.6, 20.2, (21.4, 22.0)
X_ISLAND = 15.6
X_PSTARVE_TIE, X_NSTARVE_TIE, X_VDD_TIE = 4.0, 8.0, 16.6
RAIL = 18.2


def half_cell(dummy=False):
    """One side of the unit cell. A dummy has the same devices with every strip
    tied to its rail, so LVS drops it as shorted."""
    cell = ly.create_cell("delay_line_dummy_half" if dummy else "delay_line_half")
    tied = None if dummy else 1
    bus = (0.3, PITCH - 0.3) if dummy else (0, PITCH)
    starve_n, starve_p = INVERTER["Mnstarve"], INVERTER["Mpstarve"]
    switch_n, switch_p = INVERTER["Mnswitch"], INVERTER["Mpswitch"]
    keeper_n, keeper_p = UNIT["Mkeeper_n_outp"], UNIT["Mkeeper_p_outp"]
    keeper_ns, keeper_ps = UNIT["Mkeeper_nstarve"], UNIT["Mkeeper_pstarve"]

    # main NMOS starving device in two rows, keeper's share beside row A
    half_ng = int(starve_n["ng"]) // 2
    row_a = Mos(cell, "nmos", starve_n["w"] / 2, starve_n["l"], half_ng, X_STARVE, Y_ROW_A)
    row_b = Mos(cell, "nmos", starve_n["w"] / 2, starve_n["l"], half_ng, X_STARVE, Y_ROW_B)
    keeper_ng = int(keeper_ns["ng"]) // 2
    keeper_a = Mos(cell, "nmos", keeper_ns["w"] / 2, keeper_ns["l"], keeper_ng, X_KEEPER_STARVE, Y_ROW_A)
    gate_bar(cell, [row_a, row_b], Y_ROW_A + row_a.w + 0.18, Y_ROW_B - 0.18, *bus)
    gate_bar(cell, [keeper_a], Y_ROW_A + keeper_a.w + 0.18, Y_ROW_B - 0.18)
    row_a.extend(0, 0.3)
    keeper_a.extend(0, 0.3)
    nbottom_a = row_a.strap(tied, 1.45, 1.85)
    kbottom_a = keeper_a.strap(tied, 1.45, 1.85)
    vss_b = row_b.strap(None if dummy else 0, 0.15, 0.55)
    nbottom_b = row_b.strap(tied, 1.45, 1.85)

    # switches, with the keeper's pair beside them
    nswitch = Mos(cell, "nmos", switch_n["w"], switch_n["l"], int(switch_n["ng"]), X_SWITCH, Y_NSWITCH)
    pswitch = Mos(cell, "pmos", switch_p["w"], switch_p["l"], int(switch_p["ng"]), X_SWITCH, Y_PSWITCH)
    nkeeper = Mos(cell, "nmos", keeper_n["w"], keeper_n["l"], int(keeper_n["ng"]), X_KEEPER, Y_NSWITCH)
    pkeeper = Mos(cell, "pmos", keeper_p["w"], keeper_p["l"], int(keeper_p["ng"]), X_KEEPER, Y_PSWITCH)
    bar_low, bar_high = Y_NSWITCH + nswitch.w + 0.18, Y_PSWITCH - 0.18
    gate_bar(cell, [nswitch, pswitch], bar_low, bar_high, X_IN - 0.3)
    gate_bar(cell, [nkeeper, pkeeper], bar_low, bar_high, None, X_CROSS[1] + 0.3)
    first = None if dummy else 0
    nbottom = nswitch.strap(first, 0.15, 0.55)
    kbottom = nkeeper.strap(first, 0.15, 0.55)
    out_n = nswitch.strap(tied, 1.45, 1.85, right=nkeeper.strip(1) + 0.2)
    nkeeper.strap(tied, 1.45, 1.85)
    out_p = pswitch.strap(tied, 0.15, 0.55, right=pkeeper.strip(1) + 0.2)
    pkeeper.strap(tied, 0.15, 0.55)
    ptop = pswitch.strap(first, pswitch.w - 0.55, pswitch.w - 0.15)
    ktop = pkeeper.strap(first, pkeeper.w - 0.55, pkeeper.w - 0.15)

    # PMOS starving devices, gates towards the switches, sources up to the vdd rail; the
    # main one is centred over the ptop risers and kept clear of the keeper's
    keeper_ng = int(keeper_ps["ng"]) // 2
    keeper_t = Mos(cell, "pmos", keeper_ps["w"] / 2, keeper_ps["l"], keeper_ng, X_KEEPER - 0.2, Y_PSTARVE)
    width = span(starve_p["l"], starve_p["ng"])
    x_pstarve = min(X_OUT - width / 2, keeper_t.x - 1.0 - width)
    pstarve = Mos(cell, "pmos", starve_p["w"], starve_p["l"], int(starve_p["ng"]), x_pstarve, Y_PSTARVE)
    gate_bar(cell, [pstarve], Y_PSTARVE - 0.48, Y_PSTARVE - 0.18, *bus)
    gate_bar(cell, [keeper_t], Y_PSTARVE - 0.48, Y_PSTARVE - 0.18)
    top = Y_PSTARVE + pstarve.w
    pstarve.extend(0, top + 0.6)
    keeper_t.extend(0, top + 0.6)
    ptop_t = pstarve.strap(tied, 0.3, 0.7)
    ktop_t = keeper_t.strap(tied, 0.3, 0.7)

    # Metal3 risers
    for x in X_VSS:
        vertical(cell, x, -0.2, vss_b + 0.2)
        stack(cell, x, vss_b, 2, 3)
        stack(cell, x, 0, 2, 3)
    for x in X_NBOTTOM:
        vertical(cell, x, nbottom_a - 0.2, nbottom + 0.2)
        for y in (nbottom_a, nbottom_b, nbottom):
            stack(cell, x, y, 2, 3)
        if not dummy:
            vertical(cell, x, ptop - 0.2, ptop_t + 0.2)
            for y in (ptop, ptop_t):
                stack(cell, x, y, 2, 3)
    vertical(cell, X_OUT, out_n - 0.2, out_p + 0.2)
    for y in (out_n, out_p):
        stack(cell, X_OUT, y, 2, 3)
    vertical(cell, X_KBOTTOM, -0.2, kbottom + 0.2)
    for y in (kbottom_a, kbottom):
        stack(cell, X_KBOTTOM, y, 2, 3)
    if dummy:
        # switch and keeper gates to vss
        for x in (X_IN, X_CROSS[0]):
            stack(cell, x, Y_TRACK, 1, 3)
            vertical(cell, x, -0.2, Y_TRACK + 0.2)
            stack(cell, x, 0, 2, 3)
    else:
        vertical(cell, X_KTOP, -0.2, ktop_t + 0.2)
        for y in (ktop, ktop_t):
            stack(cell, X_KTOP, y, 2, 3)
        stack(cell, X_OUT, Y_TRACK, 3, 4)
        stack(cell, X_IN, Y_TRACK, 1, 4)
        square(cell, "m4", X_IN, Y_TRACK, PAD)
        rect(cell, "m4", X_OUT - 0.2, Y_TRACK - 0.2, PITCH + X_IN + 0.2, Y_TRACK + 0.2)

    # vss rail and substrate ties along y = 0, vdd rail and well ties on top
    rect(cell, "m1", 0, 0, PITCH, 0.5)
    rect(cell, "m2", 0, 0, PITCH, 0.5)
    rect(cell, "activ", 0.3, 0, PITCH - 0.3, 0.3)
    rect(cell, "psd", 0, 0, PITCH, 0.45)
    rect(cell, "m1", 0, RAIL - 0.45, PITCH, RAIL + 0.45)
    rect(cell, "m2", 0, RAIL - 0.45, PITCH, RAIL + 0.45)
    rect(cell, "activ", 0.3, RAIL - 0.35, PITCH - 0.3, RAIL + 0.35)
    x = 0.45
    while x < PITCH - 0.4:
        for y in (0, RAIL - 0.17, RAIL + 0.17):
            square(cell, "cont", x, y, 0.16)
        x += 0.4
    x = 0.6
    while x < PITCH - 0.3:
        square(cell, "v1", x, 0, VIA)
        square(cell, "v1", x, RAIL, VIA)
        x += 1.0
    rect(cell, "nwell", 0, Y_PSWITCH - 0.31, PITCH, HEIGHT)
    rect(cell, "psd", 0, Y_PSWITCH - 0.3, PITCH, top + 0.3)
    return cell


def unit_cell(half, dummy=False):
    cell = ly.create_cell("delay_line_dummy" if dummy else "delay_line_cell")
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
    cell.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M0, 0, 0)))

    # both halves' biases and vdd rails joined; a dummy's bias bars go to the rails
    for x, y in ((X_NSTARVE_TIE, Y_ROW_B - 0.33), (X_PSTARVE_TIE, Y_PSTARVE - 0.33)):
        vertical(cell, x, -y - 0.2, y + 0.2)
        for end in (y, -y):
            stack(cell, x, end, 1, 3)
    vertical(cell, X_VDD_TIE, -RAIL - 0.2, RAIL + 0.2)
    for end in (RAIL, -RAIL):
        stack(cell, X_VDD_TIE, end, 2, 3)
    if dummy:
        stack(cell, X_NSTARVE_TIE, 0, 2, 3)
        vertical(cell, X_PSTARVE_TIE, -RAIL - 0.2, RAIL + 0.2)
        for end in (RAIL, -RAIL):
            stack(cell, X_PSTARVE_TIE, end, 2, 3)
        return cell

    # keeper gates cross over to the other side's track
    for x, sign in ((X_CROSS[0], 1), (X_CROSS[1], -1)):
        vertical(cell, x, -Y_TRACK - 0.2, Y_TRACK + 0.2)
        stack(cell, x, sign * Y_TRACK, 1, 3)
        stack(cell, x, -sign * Y_TRACK, 3, 4)

    # load capacitors over each half, bottom plates on vss
    load = UNIT["Cloadp"]
    cap = pcell("cmim", w=um(load["w"]), l=um(load["l"]))
    for sign in (1, -1):
        y0 = 5.6 if sign > 0 else -5.6 - load["l"]
        cell.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(pya.DVector(1.6, y0))))
        rect(cell, "m5", 1.0, 0, 10.8, sign * 5.6)
        island = sign * Y_TRACK
        square(cell, "m5", X_ISLAND, island, 1.0)
        stack(cell, X_ISLAND, island, 4, 5)
        square(cell, "tv1", X_ISLAND, island, 0.42)
        rect(cell, "tm1", 9.0, island - 0.82, X_ISLAND + 0.72, island + 0.82)
    rect(cell, "m5", 1.0, -1.0, 10.8, 1.0)
    for x in X_VSS:
        stack(cell, x, 0, 3, 5)
    return cell


# Bias strip under the row: diodes, PMOS copy and filter resistors in the
# bottom layers, the filter capacitors over them in two rows, Cn's on top.
STRIP_VSS = -19.65
Y_NMOS, Y_PDIODE = -22.6, -24.4
X_PDIODE, X_BIAS, X_DUMP = 1.0, 17.6, 69.7
Y_RN, Y_RP = -27.0, -31.0
X_IOUT, X_DUMP_RISER = 19.32, 73.7
Y_PDIODE_BUS = -32.5
STRIP_VSS_SPAN = (16.6, 82.0)
MIM_MAX = 5625.0
CAP_TOP = -19.8
CAP_GAP = 3.0


def bias_strip(top, cell_x):
    bias = SIZES["delay_line_bias"]
    diode, dump = bias["Mbias"], bias["Mdump"]
    copy, pdiode = bias["Mcopy"], bias["Mpdiode"]

    # PMOS diode under the row's lower vdd rail, in its well
    mpd = Mos(top, "pmos", pdiode["w"], pdiode["l"], int(pdiode["ng"]), X_PDIODE, Y_PDIODE)
    rail = -RAIL + 0.45
    mpd.extend(0, rail)
    mpd_gate = gate_bar(top, [mpd], Y_PDIODE - 0.48, Y_PDIODE - 0.18)
    mpd_drain = mpd.strap(1, 0.3, 0.7)
    rect(top, "nwell", X_PDIODE - 0.5, Y_PDIODE - 0.9, X_PDIODE + mpd.width + 0.66, -HEIGHT)

    # NMOS diodes and the copy, sources up to a substrate-tie rail
    mbias = Mos(top, "nmos", diode["w"], diode["l"], int(diode["ng"]), X_BIAS, Y_NMOS)
    mcopy = Mos(top, "nmos", copy["w"], copy["l"], int(copy["ng"]), X_BIAS + mbias.width + 0.44, Y_NMOS)
    mdump = Mos(top, "nmos", dump["w"], dump["l"], int(dump["ng"]), X_DUMP, Y_NMOS)
    y_gate = Y_NMOS - 0.33
    gate_bar(top, [mbias, mcopy], Y_NMOS - 0.48, Y_NMOS - 0.18)
    gate_bar(top, [mdump], Y_NMOS - 0.48, Y_NMOS - 0.18)
    for device in (mbias, mcopy, mdump):
        device.extend(0, STRIP_VSS)
    iout = mbias.strap(1, 0.8, 1.2)
    drain_copy = mcopy.strap(1, 0.8, 1.2)
    idump = mdump.strap(1, 0.8, 1.2)
    x0, x1 = STRIP_VSS_SPAN
    rect(top, "activ", x0 + 0.3, STRIP_VSS - 0.3, x1 - 0.3, STRIP_VSS + 0.3)
    rect(top, "psd", x0, STRIP_VSS - 0.45, x1, STRIP_VSS + 0.45)
    rect(top, "m1", x0, STRIP_VSS - 0.4, x1, STRIP_VSS + 0.4)
    rect(top, "m2", x0, STRIP_VSS - 0.4, x1, STRIP_VSS + 0.4)
    x = x0 + 0.45
    while x < x1 - 0.4:
        square(top, "cont", x, STRIP_VSS, 0.16)
        x += 0.4
    x = x0 + 0.6
    while x < x1 - 0.3:
        square(top, "v1", x, STRIP_VSS, VIA)
        x += 1.0

    # filter resistors, lying along the strip from the iout riser
    ends = {}
    for name, y in (("Rn", Y_RN), ("Rp", Y_RP)):
        resistor = bias[name]
        device = pcell("rppd", w=um(resistor["w"]), l=um(resistor["l"]), b=int(resistor.get("b", 0)))
        right = X_IOUT + 0.28 + resistor["l"]
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DTrans.R90, right, y)))
        middle = y + resistor["w"] / 2
        ends[name] = ((X_IOUT, middle), (right + 0.28, middle))

    # iout: diode gate and drain, Rn's far end
    (_, rn_y), (rn_out, _) = ends["Rn"]
    (_, rp_y), (rp_out, _) = ends["Rp"]
    vertical(top, X_IOUT, rn_y - 0.2, iout + 0.2)
    stack(top, X_IOUT, rn_y, 1, 3)
    stack(top, X_IOUT, y_gate, 1, 3)
    stack(top, X_IOUT, iout, 2, 3)
    label(top, "m3", "iout", X_IOUT, (rn_y + y_gate) / 2, 0.25)

    # idump diode
    vertical(top, X_DUMP_RISER, y_gate - 0.2, idump + 0.2)
    stack(top, X_DUMP_RISER, y_gate, 1, 3)
    stack(top, X_DUMP_RISER, idump, 2, 3)
    label(top, "m3", "idump", X_DUMP_RISER, (y_gate + idump) / 2, 0.25)

    # pdiode: copy drain just past the longer resistor, PMOS diode gate and drain, Rp's far end
    x_pd = mpd.x + mpd.width / 2
    x_copy = max(rn_out, rp_out) + 1.0
    vertical(top, x_pd, Y_PDIODE_BUS - 0.2, mpd_drain + 0.2)
    stack(top, x_pd, mpd_gate, 1, 3)
    stack(top, x_pd, mpd_drain, 2, 3)
    vertical(top, x_copy, Y_PDIODE_BUS - 0.2, drain_copy + 0.2)
    stack(top, x_copy, drain_copy, 2, 3)
    vertical(top, X_IOUT, Y_PDIODE_BUS - 0.2, rp_y + 0.2)
    stack(top, X_IOUT, rp_y, 1, 3)
    for x in (x_pd, X_IOUT, x_copy):
        stack(top, x, Y_PDIODE_BUS, 3, 4)
    rect(top, "m4", x_pd - 0.2, Y_PDIODE_BUS - 0.2, x_copy + 0.2, Y_PDIODE_BUS + 0.2)

    # filtered biases up to the first cell's bias bars
    first = cell_x[1]
    bars = {"nstarve": -(Y_ROW_B - 0.33), "pstarve": -(Y_PSTARVE - 0.33)}
    for tie, node, end, y in ((X_NSTARVE_TIE, "nstarve", rn_out, rn_y), (X_PSTARVE_TIE, "pstarve", rp_out, rp_y)):
        riser = first + tie
        vertical(top, riser, y - 0.2, bars[node])
        stack(top, riser, y, 3, 4)
        stack(top, end, y, 1, 4)
        rect(top, "m4", riser - 0.2, y - 0.2, end + 0.2, y + 0.2)

    # strip vss to the row's vss rail and to Cn's bottom plates
    for x in cell_x:
        for riser in X_VSS:
            if x0 + 0.5 < x + riser < x1 - 0.5:
                vertical(top, x + riser, STRIP_VSS - 0.2, 0)
                stack(top, x + riser, STRIP_VSS, 2, 5)

    # filter capacitors, each rail's total in pieces the MIM area rule allows, joined
    # on TopMetal1 through a Metal5 island in each gap; the island rises to a cell's bias riser
    row_top = CAP_TOP
    for prefix, node, tie in (("Cn", "nstarve", X_NSTARVE_TIE), ("Cp", "pstarve", X_PSTARVE_TIE)):
        caps = [cap for name, cap in bias.items() if name.startswith(prefix)]
        area = sum(cap["w"] * cap["l"] for cap in caps)
        pieces = int(-(-area // MIM_MAX))
        width = caps[0]["w"]
        height = area / pieces / width
        device = pcell("cmim", w=um(width), l=um(height))
        plates = []
        x = 0.6
        for _ in range(pieces):
            top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x + 0.6, row_top - height))))
            plates.append((x, x + width + 1.2))
            x += width + 1.2 + CAP_GAP
        middle = row_top - height / 2
        for (_, left_end), (right_start, _) in zip(plates, plates[1:]):
            island = (left_end + right_start) / 2
            rect(top, "tm1", left_end - 1.5, middle - 1.0, right_start + 1.5, middle + 1.0)
            rect(top, "m5", left_end - 1.0, row_top - 0.4, right_start + 1.0, row_top + 0.6)
            square(top, "m5", island, middle, 1.0)
            square(top, "tv1", island, middle, 0.42)
            stack(top, island, middle, 4, 5)
            riser = min((cx + tie for cx in cell_x[1:-1]), key=lambda r: abs(r - island))
            vertical(top, riser, middle - 0.2, bars[node])
            stack(top, riser, middle, 3, 4)
            rect(top, "m4", min(riser, island) - 0.2, middle - 0.2, max(riser, island) + 0.2, middle + 0.2)
        if node == "pstarve":
            # bottom plates on vdd, down from the lower rail at each cell's vdd riser past the strip
            for cx in cell_x:
                x = cx + X_VDD_TIE
                if x > x1 + 1.0 and any(left + 0.5 < x < right - 0.5 for left, right in plates):
                    vertical(top, x, row_top + 0.1, -RAIL)
                    stack(top, x, row_top + 0.3, 3, 5)
        row_top -= height + 1.2 + CAP_GAP


def main():
    top_name = globals().get("top", "delay_line")
    gds = globals()["gds"]
    half = half_cell()
    unit = unit_cell(half)
    if top_name == "delay_line_cell":
        label(unit, "m4", "inp", X_IN, Y_TRACK, 0.3)
        label(unit, "m4", "inn", X_IN, -Y_TRACK, 0.3)
        label(unit, "m4", "outp", X_OUT + 2.5, Y_TRACK, 0.3)
        label(unit, "m4", "outn", X_OUT + 2.5, -Y_TRACK, 0.3)
        label(unit, "m1", "nstarve", 5.0, Y_ROW_B - 0.33, 0.2)
        label(unit, "m1", "pstarve", 5.0, Y_PSTARVE - 0.33, 0.2)
        label(unit, "m1", "vdd", 5.0, RAIL, 0.6)
        label(unit, "m1", "vss", 5.0, 0.25, 0.4)
        ly.write(gds)
        return

    dummy = unit_cell(half_cell(dummy=True), dummy=True)
    top = ly.create_cell("delay_line")
    cell_x = [index * PITCH for index in range(CELLS + 2)]
    for index, x in enumerate(cell_x):
        kind = dummy if index in (0, CELLS + 1) else unit
        top.insert(pya.DCellInstArray(kind.cell_index(), pya.DTrans(pya.DVector(x, 0))))
    length = cell_x[-1] + PITCH

    # clock in at the left edge, line out at the right edge, across the dummies
    for sign, first, last in ((1, "ckp", "dp"), (-1, "ckn", "dn")):
        y = sign * Y_TRACK
        rect(top, "m4", 0.2, y - 0.2, cell_x[1] + X_IN + 0.2, y + 0.2)
        rect(top, "m4", cell_x[CELLS] + X_OUT, y - 0.2, length - 0.2, y + 0.2)
        label(top, "m4", first, 0.5, y, 0.3)
        label(top, "m4", last, length - 0.5, y, 0.3)
    label(top, "m1", "vdd", 1.0, RAIL, 0.6)
    label(top, "m1", "vss", 1.0, 0.25, 0.4)

    bias_strip(top, cell_x)
    ly.write(gds)


main()
