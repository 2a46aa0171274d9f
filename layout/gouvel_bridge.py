"""Draw gouvel_bridge with gdstk: python3 layout/gouvel_bridge.py build/gouvel_bridge.gds."""
import sys

import gdstk

# device sizes (um), as in circuits/gouvel_bridge.spice
UNIT = 4.85          # cap_mim_m3_1 unit of the Cref/Cc array
CC_BITS = [1, 2, 4, 8, 16, 32]
CREF_UNITS = 2       # per arm and bit
DAC_BITS = 7
CF = 4.6
CTRIM = 3.2
CCOUPLE = 14.0
CDECOUPLE = 22.0
RF_W, RF_L, RF_STRIPS = 0.5, 36.9, 4

# name: (type, w, l, nf, drain, gate, source)
#   type n/p with lvt appended; bodies follow the row
DEVICES = {
    "xrstb_p": ("p", 1, 0.15, 1, "rstb", "RST", "VDD"),
    "xrstb_n": ("n", 0.5, 0.15, 1, "rstb", "RST", "VSS"),
    "xtrimb_p": ("p", 1, 0.15, 1, "trimb", "TRIM", "VDD"),
    "xtrimb_n": ("n", 0.5, 0.15, 1, "trimb", "TRIM", "VSS"),
    "xtrb_p": ("p", 1, 0.15, 1, "trim_resetb", "TRIM_RESET", "VDD"),
    "xtrb_n": ("n", 0.5, 0.15, 1, "trim_resetb", "TRIM_RESET", "VSS"),
    "xpref": ("plvt", 4, 1, 1, "IBIAS", "IBIAS", "VDD"),
    "xpmir": ("plvt", 4, 1, 1, "nb", "IBIAS", "VDD"),
    "xnb": ("n", 2, 1, 1, "nb", "nb", "VSS"),
    "xpbp": ("plvt", 5, 0.35, 1, "vbp", "vbp", "VDD"),
    "xnbp": ("n", 2, 1, 1, "vbp", "nb", "VSS"),
    "xpcp": ("plvt", 4.5, 2, 1, "vcp", "vcp", "VDD"),
    "xncp": ("n", 1, 1, 1, "vcp", "nb", "VSS"),
    "xpcn": ("plvt", 2, 1, 1, "vcn", "IBIAS", "VDD"),
    "xncn": ("n", 0.42, 5, 1, "vcn", "vcn", "VSS"),
    "xmnt": ("n", 16, 1, 4, "nt", "x1", "VSS"),
    "xmnc1": ("nlvt", 10, 0.35, 2, "x1", "vcn", "dn1"),
    "xmnc2": ("nlvt", 10, 0.35, 2, "OUT", "vcn", "dn2"),
    "xmpc1": ("plvt", 20, 0.35, 4, "x1", "vcp", "dp1"),
    "xmpc2": ("plvt", 20, 0.35, 4, "OUT", "vcp", "dp2"),
    "xpr1a": ("p", 0.42, 1, 1, "gp1", "gp1", "pr1"),
    "xpr1b": ("p", 0.42, 1, 1, "vbp", "vbp", "pr1"),
    "xpr2a": ("p", 0.42, 1, 1, "gp2", "gp2", "pr2"),
    "xpr2b": ("p", 0.42, 1, 1, "vbp", "vbp", "pr2"),
    "xswg1_p": ("p", 0.42, 0.15, 1, "gp1", "rstb", "vbp"),
    "xswg2_p": ("p", 0.42, 0.15, 1, "gp2", "rstb", "vbp"),
    "xswf_n": ("n", 2, 0.15, 1, "N", "trimb", "rfa"),
    "xswf_p": ("p", 4, 0.15, 1, "N", "TRIM", "rfa"),
    "xswe_n": ("n", 1, 0.15, 1, "E", "RST", "VCM"),
    "xswe_p": ("p", 1, 0.15, 1, "E", "rstb", "VCM"),
    "xswn_n": ("n", 1, 0.15, 1, "N", "RST", "FB"),
    "xswn_p": ("p", 1, 0.15, 1, "N", "rstb", "FB"),
    "xswt_n": ("n", 6, 0.15, 2, "N", "TRIM_RESET", "FB"),
    "xst": ("n", 1, 0.15, 1, "ct", "TRIM", "VSS"),
    "xswt_p": ("p", 6, 0.15, 2, "N", "trim_resetb", "FB"),
    "xswo_n": ("n", 2, 0.15, 1, "cfo", "trim_resetb", "FB"),
    "xswo_p": ("p", 2, 0.15, 1, "cfo", "TRIM_RESET", "FB"),
    "xswv_n": ("n", 1, 0.15, 1, "cfo", "TRIM_RESET", "VCM"),
    "xswv_p": ("p", 1, 0.15, 1, "cfo", "trim_resetb", "VCM"),
}
for bit, units in enumerate(CC_BITS):
    DEVICES[f"xcc{bit}.xs"] = ("n", units, 0.15, max(1, units // 4), f"cb{bit}", f"CC{bit}", "VSS")
for bit in range(DAC_BITS):
    DEVICES[f"xd{bit}.xtn1"] = ("n", 1.5, 0.15, 1, f"DB{bit}", "trimb", f"sel{bit}")
    DEVICES[f"xd{bit}.xtp1"] = ("p", 3, 0.15, 1, f"DB{bit}", "TRIM", f"sel{bit}")
    DEVICES[f"xd{bit}.xtn2"] = ("n", 1.5, 0.15, 1, "PAT", "TRIM", f"sel{bit}")
    DEVICES[f"xd{bit}.xtp2"] = ("p", 3, 0.15, 1, "PAT", "trimb", f"sel{bit}")
    DEVICES[f"xd{bit}.xp"] = ("plvt", 8, 0.35, 2, f"d{bit}", f"sel{bit}", "VREFP")
    DEVICES[f"xd{bit}.xn"] = ("nlvt", 6, 0.15, 2, f"d{bit}", f"sel{bit}", "VREFN")

# matched pairs, drawn as one diffusion with a shared source: (type, l, finger width, order, source,
# (drain, gate) of A, (drain, gate) of B); the order ABBA gives each device four fingers about one centre
PAIRS = {
    "xmn12": ("nlvt", 0.35, 4.0, "ABBA", "nt", ("dn1", "E"), ("dn2", "N")),
    "xmp12": ("plvt", 0.35, 5.0, "ABBAABBA", "VDD", ("dp1", "gp1"), ("dp2", "gp2")),
}

# rows from the bottom: (kind, [(tap net, [devices])]); each group of a p row has its own n-well
ROWS = [
    ("n", [("VSS", [f"xcc{b}.xs" for b in range(6)] + ["xswf_n", "xswe_n", "xswn_n", "xswt_n", "xswo_n", "xswv_n", "xrstb_n",
                                                         "xtrimb_n", "xtrb_n", "xst"])]),
    ("p", [("VDD", ["xswf_p", "xswe_p", "xswn_p", "xswt_p", "xswo_p", "xswv_p", "xrstb_p", "xtrimb_p", "xtrb_p"]
            + [f"xd{b}.xtp{k}" for b in range(DAC_BITS) for k in (1, 2)])]),
    ("n", [("VSS", [f"xd{b}.xtn{k}" for b in range(DAC_BITS) for k in (1, 2)]
            + [f"xd{b}.xn" for b in range(DAC_BITS)])]),
    ("p", [("VREFP", [f"xd{b}.xp" for b in range(DAC_BITS)])]),
    ("n", [("VSS", ["xmn12", "xmnt", "xmnc1", "xmnc2", "xnb", "xnbp", "xncp", "xncn"])]),
    # the gate reset switches sit at the left end, so rstb's track stops short of the TIA devices; a well
    # each puts a vbp tap, not the other switch's gate, beside gp1's drain
    ("p", [("vbp", ["xswg1_p"]), ("vbp", ["xswg2_p"]),
           ("VDD", ["xmp12", "xmpc1", "xmpc2", "xpref", "xpmir", "xpbp", "xpcp", "xpcn"]),
           ("pr1", ["xpr1a", "xpr1b"]), ("pr2", ["xpr2a", "xpr2b"])]),
]

# loose MIMs, stacked right of the rows: name, side, top net, bottom net
MIMS = [
    ("xdecp", CDECOUPLE, "VREFP", "VSS"),
    ("xdecn", CDECOUPLE, "VREFN", "VSS"),
    ("xcp1", CCOUPLE, "E", "gp1"),
    ("xcp2", CCOUPLE, "N", "gp2"),
    ("xcf", CF, "N", "cfo"),
    ("xct", CTRIM, "N", "ct"),
]

PORTS = ["VDD", "VSS", "E", "OUT", "VCM", "RST", "TRIM", "PAT", "TRIM_RESET"] + [f"CC{b}" for b in range(6)] \
    + ["VREFP", "VREFN"] + [f"DB{b}" for b in range(DAC_BITS)] + ["IBIAS", "N", "FB"]

# kit layers (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
CAPM, NSDM, PSDM, LVTN, NPC, RPM, POLYRES = (89, 44), (93, 44), (94, 20), (125, 44), (95, 20), (86, 20), (66, 13)
MET3_LABEL = (70, 5)

GRID = 0.005
TRACK = 0.45         # metal2 track pitch in a channel
STUB = 0.65          # metal3 stub and spine pitch
STUB_W = 0.33        # metal3 width at a via2: 0.2 + 2 x 0.065
SPINE_GAP = 1.6      # spines to the nearest MIM: Magic's capm.11 asks 1.34 from capm

cell = gdstk.Cell("gouvel_bridge")


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, side):
    rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


# via stacks: cut size and the pads it needs
def via1(x, y):
    square(VIA1, x, y, 0.15)
    square(MET1, x, y, 0.32)
    square(MET2, x, y, 0.37)


def via2(x, y):
    square(VIA2, x, y, 0.2)
    square(MET2, x, y, 0.37)


def poly_contact(x, y):
    square(POLY, x, y, 0.33)
    square(LICON, x, y, 0.17)
    square(NPC, x, y, 0.37)
    square(LI, x, y, 0.33)
    square(MCON, x, y, 0.17)
    square(MET1, x, y, 0.32)


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, snap(x), snap(y)


def contacts(x, y0, y1, cut, pitch):
    """Centres of a column of cuts filling y0..y1."""
    count = max(1, int((y1 - y0 - cut) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch
    start = (y0 + y1) / 2 - span / 2
    return [start + k * pitch for k in range(count)]


def sd_strip(x, y0, finger):
    """Licons, li and mcons over one source/drain column; returns the metal1 strip's y range."""
    for y in contacts(x, y0 + 0.06, y0 + finger - 0.06, 0.17, 0.34):
        square(LICON, x, y, 0.17)
    cuts = contacts(x, y0 + 0.06, y0 + finger - 0.06, 0.17, 0.34)
    li0, li1 = cuts[0] - 0.085 - 0.08, cuts[-1] + 0.085 + 0.08
    if li1 - li0 < 0.36:
        li0, li1 = (li0 + li1) / 2 - 0.18, (li0 + li1) / 2 + 0.18
    rect(LI, x - 0.085, li0, x + 0.085, li1)
    mcons = contacts(x, li0, li1, 0.17, 0.36)
    for y in mcons:
        square(MCON, x, y, 0.17)
    return mcons[0] - 0.085 - 0.06, mcons[-1] + 0.085 + 0.06


def fingers(x0, y0, kind, length, finger, gates, drains):
    """One diffusion with gates left to right; gates[j] is 'A' or 'B', drains[j] names the drain strip
    right (odd j) of each gate pair. Source strips are the even ones. A gates meet on a poly bar above,
    B gates on one below; A drains on a metal1 bar above, B drains on a metal2 bar under it, sources on
    a metal1 bar below. Returns pins by terminal name and the extent."""
    pitch = 0.33 + length
    strips = [x0 + 0.145 + k * pitch for k in range(len(gates) + 1)]
    right = strips[-1] + 0.145
    top = y0 + finger
    rect(DIFF, x0, y0, right, top)
    implant = PSDM if kind.startswith("p") else NSDM
    rect(implant, x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    if kind.endswith("lvt"):
        rect(LVTN, x0 - 0.18, y0 - 0.18, right + 0.18, top + 0.18)
    both = "B" in gates
    bar_a = top + (0.34 if both else 0.2)
    bar_b = y0 - 0.34
    gate_a, gate_b = x0 - 0.75, x0 - 1.4
    for j, name in enumerate(gates):
        gx = x0 + 0.31 + j * pitch
        if name == "A":
            rect(POLY, gx, y0 - 0.13, gx + length, bar_a + 0.2)
        else:
            rect(POLY, gx, bar_b - 0.2, gx + length, top + 0.13)
    last_a = max(j for j, name in enumerate(gates) if name == "A")
    rect(POLY, gate_a, bar_a, x0 + 0.31 + last_a * pitch + length, bar_a + 0.2)
    poly_contact(gate_a, bar_a + 0.1)
    pins = {"GA": (gate_a, bar_a + 0.1)}
    if both:
        last_b = max(j for j, name in enumerate(gates) if name == "B")
        rect(POLY, gate_b, bar_b - 0.2, x0 + 0.31 + last_b * pitch + length, bar_b)
        poly_contact(gate_b, bar_b - 0.1)
        pins["GB"] = (gate_b, bar_b - 0.1)
    # metal bars
    above = bar_a + 0.3
    bar_db = (above, above + 0.32)
    bar_da = (above + 0.5, above + 0.82) if "DB" in drains.values() else (above, above + 0.32)
    strip_lo, strip_hi = y0 - 0.08, top + 0.08
    source_top = bar_b - 0.1 - 0.16 - 0.14 if both else strip_lo - 0.14
    bar_s = (source_top - 0.3, source_top)
    spans = {}
    for k, x in enumerate(strips):
        sd_strip(x, y0, finger)
        role = "S" if k % 2 == 0 else drains[k]
        spans.setdefault(role, []).append(x)
        if role == "S":
            rect(MET1, x - 0.115, bar_s[0], x + 0.115, strip_hi)
        elif role == "DA":
            rect(MET1, x - 0.115, strip_lo, x + 0.115, bar_da[1])
        else:
            rect(MET1, x - 0.115, strip_lo, x + 0.115, bar_db[1])
            via1(x, bar_db[0] + 0.16)
    pin_s = x0 - 0.1
    rect(MET1, pin_s - 0.16, bar_s[0], spans["S"][-1] + 0.115, bar_s[1])
    pins["S"] = (pin_s, (bar_s[0] + bar_s[1]) / 2)
    xs = spans["DA"]
    da_pin = max(xs[-1], pin_s + STUB)
    rect(MET1, xs[0] - 0.16, bar_da[0], da_pin + 0.16, bar_da[1])
    pins["DA"] = (da_pin, (bar_da[0] + bar_da[1]) / 2)
    if "DB" in spans:
        xs = spans["DB"]
        rect(MET2, xs[0] - 0.185, bar_db[0], xs[-1] + 0.185, bar_db[1])
        pins["DB"] = (xs[-1], (bar_db[0] + bar_db[1]) / 2)
    left = (gate_b if both else gate_a) - 0.3
    return pins, (left, bar_s[0], right + 0.3, bar_da[1])


def draw_device(name, x0, y0):
    """A device or matched pair at diffusion corner (x0, y0); returns its pins."""
    if name in PAIRS:
        kind, length, finger, order, source, (drain_a, gate_a), (drain_b, gate_b) = PAIRS[name]
        gates, drains = [], {}
        for k, side in enumerate(order):
            gates += [side, side]
            drains[2 * k + 1] = "D" + side
        pins, box = fingers(x0, y0, kind, length, finger, gates, drains)
        nets = {"GA": gate_a, "GB": gate_b, "S": source, "DA": drain_a, "DB": drain_b}
    else:
        kind, w, length, nf, drain, gate, source = DEVICES[name]
        drains = {k: "DA" for k in range(1, nf + 1, 2)}
        pins, box = fingers(x0, y0, kind, length, w / nf, ["A"] * nf, drains)
        nets = {"GA": gate, "S": source, "DA": drain}
    return [Pin(nets[key], *pins[key]) for key in pins], box, kind


def device_width(name):
    if name in PAIRS:
        kind, length, finger, order = PAIRS[name][:4]
        return 2 * len(order) * (0.33 + length) + 0.29, finger, True
    kind, w, length, nf = DEVICES[name][:4]
    return nf * (0.33 + length) + 0.29, w / nf, False


# ---------------------------------------------------------------- rows
# An off Cc bit's bottom plate floats on its MIM and carries any charge coupled into it to N, and so does
# the trim capacitor's outside trim. The select and PAT lines swing the full supply at every code change
# and every PAT edge, so a spine of one of them beside a bottom-plate spine moved the trim's flip with
# the code (10 fF into the MSB's plate in the first drawing). The bottom-plate spines therefore take
# the first columns, between VSS and N, and the column after N stays free.
QUIET_SPINES = ("VSS",) + tuple(f"cb{bit}" for bit in range(len(CC_BITS))) + ("ct", "N")
# FB takes the TIA output back to Rf and, through cfo, to Cf, E is its other input and gp1, gp2 the AC-coupled PMOS gates; a select
# or DB line beside any of them kicks the TIA output at every code change, so their tracks and spines keep a free place beside them.
# The tracks of the select and PAT lines cross these spines; a charge on one PMOS gate alone is an input
# offset that the TIA's noise gain of about 50 in trim multiplies, so gp1 and gp2 span the same rows.
SHIELDED = ("E", "FB", "cfo", "gp1", "gp2")


class Channel:
    def __init__(self, y0, pins):
        self.y0, self.pins = y0, pins
        quiet = QUIET_SPINES[1:]
        self.nets = sorted({pin.net for pin in pins},
                           key=lambda net: (net not in SHIELDED, net not in quiet, quiet.index(net) if net in quiet else 0,
                                            net))
        self.slots = [None] if self.nets and self.nets[0] in SHIELDED else []
        for net in self.nets:
            if net in quiet and self.slots[-1:] not in ([None], []) and self.slots[-1] not in quiet:
                self.slots.append(None)
            self.slots += [net, None] if net in SHIELDED else [net]
            if net in quiet and net == [n for n in self.nets if n in quiet][-1]:
                self.slots.append(None)
        self.height = len(self.slots) * TRACK + 0.3

    def track(self, net):
        return self.y0 + 0.3 + self.slots.index(net) * TRACK


def tap_strip(kind, x0, x1, y0, net):
    """A tap row with its metal1 rail; returns the rail's pin."""
    rect(TAP, x0, y0, x1, y0 + 0.41)
    rect(NSDM if kind == "p" else PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.41 + 0.125)
    rect(LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y0 + 0.37)
    for k in range(int((x1 - x0 - 0.4) / 0.34) + 1):
        x = x0 + 0.2 + 0.085 + k * 0.34
        if x + 0.085 <= x1 - 0.12:
            square(LICON, x, y0 + 0.205, 0.17)
    for k in range(int((x1 - x0 - 0.4) / 0.36) + 1):
        x = x0 + 0.2 + 0.085 + k * 0.36
        if x + 0.085 <= x1 - 0.12:
            square(MCON, x, y0 + 0.205, 0.17)
    rect(MET1, x0, y0 + 0.04, x1, y0 + 0.37)
    return Pin(net, x0 + 0.2, y0 + 0.205)


def draw_rows(x_start, y_start):
    """Rows of devices with their channels; returns channels and the extent."""
    channels, y, x_end = [], y_start, x_start
    for kind, groups in ROWS:
        tap_y = y
        finger_y = tap_y + 0.41 + 0.5
        has_pair = any(name in PAIRS for _, names in groups for name in names)
        y_diff = finger_y + (1.05 if has_pair else 0.6)
        pins, tops, x = [], [], x_start
        for tap_net, names in groups:
            group_x = x
            x_dev = group_x + STUB + 1.4 + 0.4
            boxes = []
            for name in names:
                width, finger, pair = device_width(name)
                x_dev_here = x_dev + (0.65 if pair else 0)
                device_pins, box, dev_kind = draw_device(name, x_dev_here, y_diff)
                pins += device_pins
                boxes.append(box)
                tops.append(box[3])
                x_dev = max(pin.x for pin in device_pins) + STUB + 1.4 + 0.3
                x_dev = max(x_dev, box[2] + 1.4)
            group_right = max(box[2] for box in boxes)
            tap_pin = tap_strip(kind, group_x, group_right, tap_y, tap_net)
            pins.append(tap_pin)
            if kind == "p":
                rect(NWELL, group_x - 0.3, tap_y - 0.3, group_right + 0.3,
                     max(box[3] for box in boxes) + 0.1)
            x = group_right + 2.0
            x_end = max(x_end, group_right)
        xs = sorted(pin.x for pin in pins)
        for a, b in zip(xs, xs[1:]):
            assert b - a >= STUB - 1e-6, f"stubs too close in row at {a}"
        channel = Channel(max(tops) + 0.3, pins)
        channels.append(channel)
        for pin in pins:
            square(VIA1, pin.x, pin.y, 0.15)
            square(MET2, pin.x, pin.y, 0.37)
            square(VIA2, pin.x, pin.y, 0.2)
            track = channel.track(pin.net)
            rect(MET3, pin.x - STUB_W / 2, pin.y - 0.165, pin.x + STUB_W / 2, track + 0.165)
            square(VIA2, pin.x, track, 0.2)
        y = channel.y0 + channel.height + 0.5
    return channels, (x_start, y_start, x_end, y)


# ---------------------------------------------------------------- capacitor array
PITCH_X, PITCH_Y = 6.65, 6.4      # plates 1.2 apart (capm.2b), unrelated metal3 1.34 from capm (Magic capm.11)
COLUMNS, ROWS_INNER = 13, 7
CREF_COLUMNS = {"main": (2, 10), "replica": (3, 9)}


def array_assignment():
    """(column, row) of the inner 13 x 7 grid -> (top net, bottom net). Every net is point-symmetric
    about the centre unit (6, 3), so each Cc bit and each Cref arm has its centroid there."""
    grid = {}
    for bit in range(DAC_BITS):
        left, right = (bit, ROWS_INNER - 1 - bit)
        grid[(CREF_COLUMNS["main"][0], left)] = (f"d{bit}", "E")
        grid[(CREF_COLUMNS["main"][1], right)] = (f"d{bit}", "E")
        grid[(CREF_COLUMNS["replica"][0], left)] = (f"d{bit}", "N")
        grid[(CREF_COLUMNS["replica"][1], right)] = (f"d{bit}", "N")
    centre = (COLUMNS // 2, ROWS_INNER // 2)
    grid[centre] = ("N", "cb0")
    free = sorted((c, r) for c in range(COLUMNS) for r in range(ROWS_INNER)
                  if (c, r) not in grid and (c, r) < (COLUMNS - 1 - c, ROWS_INNER - 1 - r))
    free.sort(key=lambda cr: ((cr[0] - centre[0]) ** 2 + (cr[1] - centre[1]) ** 2, cr))
    k = 0
    for bit, units in enumerate(CC_BITS[1:], start=1):
        for _ in range(units // 2):
            c, r = free[k]
            grid[(c, r)] = grid[(COLUMNS - 1 - c, ROWS_INNER - 1 - r)] = ("N", f"cb{bit}")
            k += 1
    assert k == len(free)
    return grid


def draw_array(x0, y0, sites):
    """The array with a ring of dummies tied to VSS; x0, y0 is the first dummy's capm corner."""
    grid = array_assignment()
    for r in range(ROWS_INNER + 2):
        uy = y0 + r * PITCH_Y
        units = []
        for c in range(COLUMNS + 2):
            inner = (c - 1, r - 1)
            top, bottom = grid.get(inner, ("VSS", "VSS"))
            units.append((x0 + c * PITCH_X, top, bottom))
        tops = sorted({top for _, top, _ in units})
        # E and N, the TIA's two inputs, take the outermost tracks so no long wire of one runs beside the other
        bottoms = sorted({bottom for _, _, bottom in units}, key=lambda net: (net == "N", net != "E", net))
        assert len(tops) <= 7 and len(bottoms) <= 10
        top_y = {net: uy + 0.5 + k * 0.65 for k, net in enumerate(tops)}
        bottom_y = {net: uy + 0.35 + k * 0.45 for k, net in enumerate(bottoms)}
        reach_top, reach_bottom = {}, {}
        for ux, top, bottom in units:
            rect(CAPM, ux, uy, ux + UNIT, uy + UNIT)
            rect(MET3, ux - 0.415, uy - 0.14, ux + UNIT + 0.14, uy + UNIT + 0.14)
            square(VIA2, ux - 0.25, bottom_y[bottom], 0.2)
            for k in range(6):
                square(VIA3, ux + 0.45 + k * 0.8, top_y[top], 0.2)
            reach_top[top] = ux + 0.45 + 5 * 0.8 + 0.2
            reach_bottom[bottom] = ux - 0.25 + 0.185
        for net, y in top_y.items():
            sites.append((net, y, MET4, reach_top[net]))
        for net, y in bottom_y.items():
            sites.append((net, y, MET2, reach_bottom[net]))
    return (x0 - 0.415, y0 - 0.14, x0 + (COLUMNS + 1) * PITCH_X + UNIT + 0.14,
            y0 + (ROWS_INNER + 1) * PITCH_Y + UNIT + 0.14)


def draw_mim(ux, uy, side, top, bottom, sites):
    """One MIM with its bottom plate reached by a via3 on a metal3 tab at the left."""
    rect(CAPM, ux, uy, ux + side, uy + side)
    rect(MET3, ux - 0.49, uy - 0.14, ux + side + 0.14, uy + side + 0.14)
    count = max(1, int((side - 1.2) / 1.0) + 1)
    step = (side - 1.2) / max(1, count - 1) if count > 1 else 0
    for i in range(count):
        for j in range(count):
            square(VIA3, ux + 0.6 + i * step, uy + 0.6 + j * step, 0.2)
    # the top plate's metal4 keeps 0.4 um (met4.5) from the bottom plate's via3 pad
    rect(MET4, ux + 0.4, uy + 0.4, ux + side - 0.4, uy + side - 0.4)
    y_bottom, y_top = uy + 0.55, uy + side - 0.6
    square(VIA3, ux - 0.3, y_bottom, 0.2)
    sites.append((bottom, y_bottom, MET4, ux - 0.3 + 0.2))
    sites.append((top, y_top, MET4, ux + 0.6))
    return ux - 0.49, uy - 0.14, ux + side + 0.14, uy + side + 0.14


def draw_rf(x0, y0, sites):
    """Four res_high_po strips in series, as the kit draws one: a 2.08 um head past the marker with
    a 0.19 x 2.0 um contact slot; rfa and FB at the bottom heads."""
    pitch = 1.5
    xs = [x0 + k * pitch for k in range(RF_STRIPS)]
    half = RF_W / 2
    head = 2.08
    for x in xs:
        rect(POLY, x - half, y0 - head, x + half, y0 + RF_L + head)
        rect(POLYRES, x - half, y0, x + half, y0 + RF_L)
        for base, sign in ((y0, -1), (y0 + RF_L, 1)):
            rect(LICON, x - 0.095, base, x + 0.095, base + sign * 2.0)
            rect(LI, x - half, base - sign * 0.08, x + half, base + sign * head)
            for k in range(6):
                square(MCON, x, base + sign * (0.085 + 0.03 + k * 0.36), 0.17)
            rect(MET1, x - 0.2, base - sign * 0.055, x + 0.2, base + sign * (head - 0.03))
    rect(RPM, xs[0] - half - 0.29, y0 - head - 0.2, xs[-1] + half + 0.29, y0 + RF_L + head + 0.2)
    rect(PSDM, xs[0] - half - 0.11, y0 - head - 0.11, xs[-1] + half + 0.11, y0 + RF_L + head + 0.11)
    rect(NPC, xs[0] - half - 0.095, y0 - head - 0.095, xs[-1] + half + 0.095, y0 + RF_L + head + 0.095)
    # series jumpers: tops of strips 1-2 and 3-4, bottoms of strips 2-3
    top_y, bottom_y = y0 + RF_L + 0.4, y0 - 0.4
    for a, b, y in ((0, 1, top_y), (1, 2, bottom_y), (2, 3, top_y)):
        rect(MET1, xs[a] - 0.2, y - 0.8 if y < y0 else y, xs[b] + 0.2, y if y < y0 else y + 0.8)
    for x, net, y in ((xs[0], "rfa", y0 - 1.5), (xs[-1], "FB", y0 - 0.6)):
        via1(x, y)
        via2(x, y)
        square(MET3, x, y, 0.5)
        square(VIA3, x, y, 0.2)
        square(MET4, x, y, 0.5)
        sites.append((net, y, MET4, x + 0.25))
    return xs[0] - 0.6, y0 - head - 0.3, xs[-1] + 0.6, y0 + RF_L + head + 0.3


# ---------------------------------------------------------------- assembly
def draw_core(x_start):
    """Rows, Rf, the loose MIMs and the array, right of the spines; returns channels, wire sites, extent."""
    sites = []
    channels, (rx0, ry0, rx1, ry1) = draw_rows(x_start + 0.6, 0)
    rf_box = draw_rf(rx1 + 2.5, 3.0, sites)
    mim_x = rf_box[2] + 2.0 + 0.49
    y = 0.2
    mim_right = mim_x
    for name, side, top, bottom in MIMS:
        box = draw_mim(mim_x, y, side, top, bottom, sites)
        y = box[3] + 1.5
        mim_right = max(mim_right, box[2])
    lower_top = max(ry1, y, rf_box[3])
    array_box = draw_array(x_start + SPINE_GAP + 0.415, lower_top + 1.6, sites)
    return channels, sites, (max(rx1, mim_right, array_box[2]), array_box[3])


def spine_columns(channels, sites):
    """Vertical extent of each net's spine, packed into as few columns as do not overlap."""
    counts, spans = {}, {}
    for channel in channels:
        for net in channel.nets:
            counts[net] = counts.get(net, 0) + 1
            spans.setdefault(net, []).append(channel.track(net))
    for net, y, _, _ in sites:
        counts[net] = counts.get(net, 0) + 1
        spans.setdefault(net, []).append(y)
    nets = [net for net in counts if counts[net] > 1 or net in PORTS]
    column_of = {net: k for k, net in enumerate(QUIET_SPINES)}
    intervals = sorted((min(spans[net]) - 0.45, max(spans[net]) + 0.45, net) for net in nets
                       if net not in SHIELDED and net not in column_of)
    # the column after N stays free
    column_ends = [float("inf")] * (len(QUIET_SPINES) + 1)
    for low, high, net in intervals:
        for k, end in enumerate(column_ends):
            if end + 0.35 <= low:
                column_ends[k] = high
                column_of[net] = k
                break
        else:
            column_of[net] = len(column_ends)
            column_ends.append(high)
    count = len(column_ends)
    for net in SHIELDED:
        if net in nets:
            column_of[net] = count + 1
            count += 2
    extent = {net: (min(spans[net]), max(spans[net])) for net in nets}
    # the PMOS gates' spines span the same rows, so every track that crosses one crosses the other
    low = min(extent[net][0] for net in ("gp1", "gp2"))
    high = max(extent[net][1] for net in ("gp1", "gp2"))
    extent.update({net: (low, high) for net in ("gp1", "gp2")})
    return column_of, count, extent


def main(path):
    global cell
    final = cell
    cell = gdstk.Cell("scratch")
    column_of, count, extent = spine_columns(*draw_core(0)[:2])
    cell = final
    spine_x = {net: 0.4 + k * STUB for net, k in column_of.items()}
    spine_right = 0.4 + (count - 1) * STUB + STUB_W / 2
    channels, sites, (right, top) = draw_core(spine_right)

    # channel tracks
    for channel in channels:
        for net in channel.nets:
            xs = [pin.x for pin in channel.pins if pin.net == net]
            y = channel.track(net)
            left = spine_x[net] if net in spine_x else min(xs)
            if net in spine_x:
                square(VIA2, spine_x[net], y, 0.2)
            rect(MET2, left - 0.185, y - 0.15, max(xs) + 0.185, y + 0.15)
    # array, Rf and MIM wires
    for net, y, layer, reach in sites:
        x = spine_x[net]
        if layer == MET2:
            square(VIA2, x, y, 0.2)
            rect(MET2, x - 0.185, y - 0.15, reach, y + 0.15)
        else:
            square(VIA3, x, y, 0.2)
            rect(MET4, x - 0.2, y - 0.17, reach, y + 0.17)
    for net, x in spine_x.items():
        low, high = extent[net]
        # a spine of one site still needs metal3's minimum area
        rect(MET3, x - STUB_W / 2, low - 0.4, x + STUB_W / 2, high + 0.4)
        if net in PORTS:
            cell.add(gdstk.Label(net, (x, high), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    print(f"gouvel_bridge: {right:.1f} x {top:.1f} um = {right * top:.0f} um2, {count} spine columns")
    library = gdstk.Library("gouvel_bridge", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gouvel_bridge.gds")
