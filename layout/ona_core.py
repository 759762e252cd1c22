# ------------------------------------------------------------------------------
# ona_core.py  Layout of the sink segments and their op-amps
# ------------------------------------------------------------------------------

import sys
from itertools import permutations
from pathlib import Path

import klayout.db as db

# Shield size, used by the shield alone. It ends its row, so a change of its
# fingers leaves the cascodes' shape and spacing as they are.
SHIELD_W  = 60
SHIELD_NF = 6

# ------------------------------------------------------------------------------
# Layers and rules (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "m4label": (71, 5), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44),
    "capm": (89, 44), "diodeid": (81, 23),
}

GRID        = 0.005
SD          = 0.29     # source or drain strip, as the schematic areas assume
RISER       = 0.30     # met2 riser width
TRACK       = 0.34     # met3 track width
TRACK_STEP  = 0.65
BUS         = 0.40     # met4 bus line width
BUS_STEP    = 0.90
RETURN      = 0.50     # met4 VSS return of one unit or block
RETURN_STEP = 0.90
JOIN        = 20.0     # height of the VSS join plate
UNIT_PITCH  = 9.2      # mirror array
ARRAY_PITCH = 17.5
GAP         = 1.00     # between devices of a row
GAP_HV      = 2.00

# hand-over lines kept off the analog tracks by the supply tracks
SWITCHING = {"s.WKD", "s.N1", "s.N2", "s.WKDB", "s.WKDD", "s.TN", "WK", "WKB"}
SHIELDS   = {"VDD", "VSS@misc"}
SENSITIVE = {"IDAC", "VG", "VREFD", "IBN", "s.OUT", "s.OUTS"}
ENABLES   = {f"{name}{k}" for name in ("EN", "ENB") for k in range(4)}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.rise = 0.0
        self.shift = 0.0

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1 + self.shift), snap(x2 + self.shift)))
        y1, y2 = sorted((snap(y1 + self.rise), snap(y2 + self.rise)))
        self.top.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def square(self, layer, x, y, size):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.top.shapes(self.index["m4label"]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


# ------------------------------------------------------------------------------
# Contacts and vias
# ------------------------------------------------------------------------------

def column(low, high, size, pitch, margin):
    """Centres of contacts that fit between low and high."""
    count = max(1, int((high - low - 2 * margin - size) / pitch + 1e-9) + 1)
    span = (count - 1) * pitch
    start = snap((low + high) / 2 - span / 2)
    return [snap(start + i * pitch) for i in range(count)]


def diff_contacts(d, x, y1, y2):
    """Licon column on diffusion, li and met1 over it, from y1 to y2."""
    for y in column(y1, y2, 0.17, 0.34, 0.06):
        d.square("licon", x, y, 0.17)
    d.box("li", x - 0.085, y1 - 0.06, x + 0.085, y2 + 0.06)
    for y in column(y1, y2, 0.17, 0.36, 0.06):
        d.square("mcon", x, y, 0.17)
    d.box("m1", x - 0.115, y1 - 0.03, x + 0.115, y2 + 0.03)


def strip(d, x1, y1, x2, y2, kind, inset=0.0):
    """Tap strip, horizontal or vertical, with li and met1 over it.

    A vertical strip keeps its contacts inset from its ends, clear of the
    contacts of the strips that it meets.
    """
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    d.box("li", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    d.box("m1", x1 + 0.04, y1 + 0.04, x2 - 0.04, y2 - 0.04)
    if x2 - x1 > y2 - y1:
        ys = [(y1 + y2) / 2]
        licons = [(x, ys[0]) for x in column(x1, x2, 0.17, 0.34, 0.12)]
        mcons = [(x, ys[0]) for x in column(x1 + 0.04, x2 - 0.04, 0.17, 0.36, 0.06)]
    else:
        x = (x1 + x2) / 2
        licons = [(x, y) for y in column(y1 + inset, y2 - inset, 0.17, 0.34, 0.12)]
        mcons = [(x, y) for y in column(y1 + inset, y2 - inset, 0.17, 0.36, 0.06)]
    for cx, cy in licons:
        d.square("licon", snap(cx), cy, 0.17)
    for cx, cy in mcons:
        d.square("mcon", snap(cx), cy, 0.17)


def via1(d, x, y):
    d.square("via", x, y, 0.15)
    d.box("m1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via2(d, x, y):
    d.square("via2", x, y, 0.2)
    d.box("m2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    d.box("m3", x - 0.17, y - 0.17, x + 0.17, y + 0.17)


def via3(d, x, y):
    d.square("via3", x, y, 0.2)
    d.box("m3", x - 0.19, y - 0.17, x + 0.19, y + 0.17)
    d.box("m4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

class Crossing(Exception):
    """The two columns' tracks would meet in the spine."""


class Pin:
    def __init__(self, net, x, y, layer="m1"):
        self.net, self.x, self.y, self.layer = net, snap(x), snap(y), layer


def mos(d, x0, kind, width, length, fingers, drain, gate, source, body=None):
    """MOS transistor with its diffusion from y = 0 up; returns pins, right edge and top.

    kind is n, p, pl (low-Vt pfet) or nh (thick-oxide nfet). Sources are the
    even strips, joined by a met1 bar below, drains the odd strips, joined by a
    met1 bar above, and gates by a poly bar above the diffusion with one contact
    at the right.
    """
    hv = kind == "nh"
    finger = snap(width / fingers)
    pitch = SD + length
    x = x0 + (1.2 if kind in ("p", "pl") else 0)
    right = x + fingers * pitch + SD
    pins = []

    # diffusion, strips and gates
    d.box("diff", x, 0, right, finger)
    strips = [snap(x + i * pitch + SD / 2) for i in range(fingers + 1)]
    for i, xs in enumerate(strips):
        if i % 2 == 0:
            diff_contacts(d, xs, 0.06, finger - 0.06)
            d.box("m1", xs - 0.115, -0.7, xs + 0.115, finger)
        else:
            diff_contacts(d, xs, 0.06, finger - 0.06)
            d.box("m1", xs - 0.115, 0, xs + 0.115, finger + 1.05)
    for i in range(fingers):
        gx = x + i * pitch + SD
        d.box("poly", gx, -0.13 if not hv else -0.2, gx + length, finger + 0.6)

    # gate bar and contact at the right; a switch between analog nets keeps
    # its gate riser clear of theirs, which run beside it up to the channel
    bar_low, bar_high = finger + 0.3, finger + 0.6
    ends = {drain, source}
    crossed = (gate in SWITCHING and ends & SENSITIVE) or (gate in SENSITIVE and ends & SWITCHING)
    clear = 1.5 if crossed else 0.0
    pad = right + 0.45 + clear
    d.box("poly", x + SD, bar_low, pad + 0.185, bar_high)
    d.box("poly", pad - 0.185, bar_low, pad + 0.185, bar_low + 0.37)
    d.square("licon", pad, bar_low + 0.185, 0.17)
    d.square("npc", pad, bar_low + 0.185, 0.41)
    d.box("li", pad - 0.085, bar_low + 0.02, pad + 0.085, bar_low + 0.35)
    d.square("mcon", pad, bar_low + 0.185, 0.17)
    d.square("m1", pad, bar_low + 0.185, 0.32)
    pins.append(Pin(gate, pad, bar_low + 0.185))

    # bars and their pins
    source_strips = strips[0::2]
    drain_strips = strips[1::2]
    d.box("m1", source_strips[0] - 0.115, -1.0, source_strips[-1] + 0.115, -0.68)
    d.box("m1", drain_strips[0] - 0.115, finger + 0.75, drain_strips[-1] + 0.115, finger + 1.07)
    pins.append(Pin(source, source_strips[0], -0.84))
    pins.append(Pin(drain, drain_strips[0], finger + 0.91))

    # implants, wells, oxide
    if kind == "n" or kind == "nh":
        d.box("nsdm", x - 0.125, -0.125, right + 0.125, finger + 0.125)
    else:
        d.box("psdm", x - 0.125, -0.125, right + 0.125, finger + 0.125)
        d.box("nwell", x0 - 0.2, -2.25, right + 0.3, finger + 0.4)
        strip(d, x0 + 0.2, -1.905, right, -1.495, "n")
        pins.append(Pin(body, x0 + 0.4, -1.7))
        if kind == "pl":
            d.box("lvtn", x - 0.18, -0.18, right + 0.18, finger + 0.18)
    return pins, pad + 0.4 + clear, finger + 1.1


def diode(d, x0, net, size=1.5):
    """Antenna diode (diode_pw2nd_05v5), n+ diffusion in the substrate."""
    d.box("diff", x0, 0, x0 + size, size)
    d.box("diodeid", x0, 0, x0 + size, size)
    d.box("nsdm", x0 - 0.125, -0.125, x0 + size + 0.125, size + 0.125)
    centres = column(x0, x0 + size, 0.17, 0.34, 0.12)
    rows = column(0, size, 0.17, 0.34, 0.12)
    for x in centres:
        for y in rows:
            d.square("licon", x, y, 0.17)
    d.box("li", x0 + 0.04, 0.04, x0 + size - 0.04, size - 0.04)
    for x in column(x0 + 0.04, x0 + size - 0.04, 0.17, 0.36, 0.06):
        for y in column(0.04, size - 0.04, 0.17, 0.36, 0.06):
            d.square("mcon", x, y, 0.17)
    d.box("m1", x0 + 0.04, 0.04, x0 + size - 0.04, size - 0.04)
    return [Pin(net, x0 + size / 2, size / 2)], x0 + size, size


def mim(d, x0, width, length, top, bottom):
    """MIM capacitor on met3, top plate pinned on met4, bottom plate on met2."""
    d.box("m3", x0, 0, x0 + width + 0.4, length + 0.4)
    d.box("capm", x0 + 0.2, 0.2, x0 + 0.2 + width, 0.2 + length)
    for vx in column(x0 + 0.2, x0 + 0.2 + width, 0.2, 2.0, 0.5):
        for vy in column(0.2, 0.2 + length, 0.2, 2.0, 0.5):
            d.square("via3", vx, vy, 0.2)
    d.box("m4", x0 + 0.2, 0.2, x0 + 0.2 + width, 0.2 + length)

    # The top plate reaches its track on a met4 strap and the bottom plate
    # through a met3 tab at the right.
    tx = x0 + 2.0
    bx = x0 + width + 0.4
    d.box("m3", bx - 0.2, length - 0.6, bx + 0.8, length + 0.4)
    via2(d, bx + 0.45, length - 0.1)
    pins = [Pin(top, tx, length, "m4"), Pin(bottom, bx + 0.45, length - 0.1, "m2")]
    return pins, bx + 1.3, length + 0.4


# ------------------------------------------------------------------------------
# Rows: devices in a line, a channel of met3 tracks above, met2 risers
# ------------------------------------------------------------------------------

class Core:
    def __init__(self, spine=0.0):
        self.d = Drawing("ona_core")
        self.taps = {}      # bus net: list of (track y, track end at the spine, side)
        self.edge = 0.0     # left column rows end here
        self.spine = spine  # right column rows start here
        self.side = "L"

    def width(self, devices, pitch=None, hv=False):
        """Width of a row, from a placement on scratch."""
        drawing, self.d = self.d, Drawing("scratch")
        x = self.devices(0.0, devices, pitch, hv)[1]
        self.d = drawing
        return x

    def row(self, y0, devices, tie, pitch=None, hv=False):
        """Place devices at height y0 against the spine; returns the top of the channel."""
        d = self.d
        if self.side == "L":
            d.shift = snap(self.edge - self.width(devices, pitch, hv) - (3.5 if hv else 0.0))
        else:
            d.shift = snap(self.spine + 1.0)
        pins, x, heights = self.devices(y0, devices, pitch, hv)

        # substrate tie below the row, a ring round a 5 V row
        tap_y = y0 - 2.9
        top = y0 + max(heights)
        if hv:
            top = rings(d, -0.8, tap_y, x, top + 0.9, pins)
        else:
            strip(d, -0.8, tap_y - 0.205, x, tap_y + 0.205, "p")
        pins.append(Pin(tie, -0.5, tap_y))
        top = self.channel(pins, top + 1.0)
        d.shift = 0.0
        return top

    def devices(self, y0, devices, pitch, hv):
        d = self.d
        pins = []
        x = 0.0
        heights = []
        for index, device in enumerate(devices):
            if pitch is not None:
                x = index * pitch
            kind, args = device[0], device[1:]
            d.rise = y0
            if kind == "cap":
                new, right, top = mim(d, x, *args)
            elif kind == "diode":
                new, right, top = diode(d, x, *args)
            else:
                new, right, top = mos(d, x, kind, *args)
            d.rise = 0.0
            for pin in new:
                pin.y = snap(pin.y + y0)
            pins += new
            heights.append(top)
            x = right + (GAP_HV if hv else GAP)
        return pins, x, heights

    def channel(self, pins, y_low):
        d = self.d
        nets = []
        for pin in pins:
            if pin.net not in nets:
                nets.append(pin.net)
        nets.sort(key=lambda net: 0 if net in SWITCHING else 1 if net in SHIELDS else 2)
        track_y = {net: snap(y_low + 0.5 + i * TRACK_STEP) for i, net in enumerate(nets)}
        for pin in pins:
            ty = track_y[pin.net]
            if pin.layer == "m4":
                d.box("m4", pin.x - 0.25, pin.y, pin.x + 0.25, ty + 0.165)
                via3(d, pin.x, ty)
                continue
            if pin.layer == "m1":
                via1(d, pin.x, pin.y)
            d.box("m2", pin.x - RISER / 2, pin.y - 0.185, pin.x + RISER / 2, ty + 0.185)
            via2(d, pin.x, ty)
        for net in nets:
            xs = [p.x for p in pins if p.net == net]
            ty = track_y[net]
            left, right = min(xs) - 0.17, max(xs) + 0.17
            if net in self.bus_nets or net.startswith("VSS"):
                end = right if self.side == "L" else left
                self.taps.setdefault(net, []).append((ty, end + d.shift, self.side))
            d.box("m3", left, ty - TRACK / 2, right, ty + TRACK / 2)
        return snap(y_low + 0.5 + len(nets) * TRACK_STEP + 0.8)

    def buses(self, ports, join_y):
        """Met4 lines in the spine between the columns, one per net; VSS lines end on the join.

        Lines of nets that only one column taps sit on that column's side of the
        spine, so the tracks of the two columns never cross. Lines whose spans
        do not overlap share a column of the spine.
        """
        d = self.d
        sides = {net: {side for _, _, side in taps} for net, taps in self.taps.items()}
        returns = [net for net in self.taps if net.startswith("VSS")]

        # Unit returns in array order, so that the two units of a pair land
        # symmetrically about the reference's return.
        units = sorted((net for net in returns if net.startswith("VSS@u") or net == "VSS@ref"),
                       key=lambda net: 12 if net == "VSS@ref" else 5 * int(net[5]) + int(net[6]))
        left_returns = [net for net in returns if sides[net] == {"L"}]
        right_returns = units + [net for net in returns if sides[net] == {"R"} and net not in units]
        assert set(left_returns) | set(right_returns) == set(returns), "a return taps both columns"
        others = [net for net in self.taps if net not in returns]
        groups = [[net for net in others if sides[net] == {"L"}],
                  [net for net in others if sides[net] == {"L", "R"}],
                  [net for net in others if sides[net] == {"R"}]]

        # Lines of small gates next to their column, so their tracks stay short.
        # The unit and dummy returns stand last, beside the array, and end below
        # the sink rows, which therefore start beside the sink cell's return.
        order = lambda net: 0 if net in SWITCHING or net in ENABLES else 2 if net in SENSITIVE else 1
        groups[0].sort(key=order)
        groups[2].sort(key=lambda net: -order(net))

        # Shared lines in an order where no right-hand track reaches past a
        # left-hand one at the same height.
        def height(net, side):
            return [t for t, _, s in self.taps[net] if s == side]

        def meets(order):
            return any(abs(left - right) < TRACK + 0.3
                       for i, a in enumerate(order) for b in order[:i]
                       for left in height(a, "L") for right in height(b, "R"))

        # a line's own vias from the two columns must coincide or stand apart
        if any(0 < abs(left - right) < TRACK + 0.3 for net in groups[1]
               for left in height(net, "L") for right in height(net, "R")):
            raise Crossing("the two columns' tracks of one line nearly meet")

        groups[1] = next((list(order) for order in permutations(groups[1]) if not meets(order)), None)
        if groups[1] is None:
            raise Crossing("no order of the shared lines keeps the columns apart")

        groups = [(groups[0], BUS_STEP), (left_returns, RETURN_STEP), (groups[1], BUS_STEP),
                  (groups[2] + ["VSS@misc"], BUS_STEP), (right_returns, RETURN_STEP)]
        right_returns.remove("VSS@misc")

        spans = {net: (min(t for t, _, _ in self.taps[net]) - 0.3,
                       max(t for t, _, _ in self.taps[net]) + 0.3) for net in others}
        assert all(low > join_y + 0.5 for low, _ in spans.values()), "a line reaches the join"
        place = {}
        x = self.edge + 3.0
        for group, step in groups:
            columns = []
            for net in group:
                if net in returns:
                    columns.append((x, []))
                    place[net] = x
                    x += step
                    continue
                low, high = spans[net]
                for column in columns:
                    if all(high + 1.0 < l or low > h + 1.0 for l, h in column[1]):
                        column[1].append((low, high))
                        place[net] = column[0]
                        break
                else:
                    columns.append((x, [(low, high)]))
                    place[net] = x
                    x += step
            if group is groups[3][0]:
                self.lines_end = x - step + BUS / 2
            x += 0.6
        self.spine_end = x - RETURN_STEP - 0.6 + RETURN / 2

        # tracks of the two columns must not meet inside the spine
        left_taps = [(n, t) for n, taps in self.taps.items() for t, _, s in taps if s == "L"]
        for net, taps in self.taps.items():
            for ty, _, side in taps:
                if side == "R":
                    for other, other_y in left_taps:
                        apart = abs(ty - other_y) >= TRACK + 0.3
                        if other == net:
                            assert apart or ty == other_y, f"vias of {net} at {ty} overlap"
                        else:
                            assert apart or place[net] > place[other] + 0.7, \
                                f"track of {net} at {ty} meets a track of {other}"

        for net in returns + others:
            width = RETURN if net in returns else BUS
            x = place[net]
            taps = self.taps[net]
            for ty, end, side in taps:
                if side == "L":
                    d.box("m3", end - 0.2, ty - TRACK / 2, x + 0.2, ty + TRACK / 2)
                else:
                    d.box("m3", x - 0.2, ty - TRACK / 2, end + 0.2, ty + TRACK / 2)
                via3(d, x, ty)
            low = join_y if net in returns else spans[net][0]
            high = max(t for t, _, _ in taps) + 0.3
            d.box("m4", x - width / 2, low, x + width / 2, high)
            if net in ports:
                d.label(net, x, high - 0.2)

        # the one VSS join, labelled at the reference's return
        first, last = place[left_returns[0]], place[right_returns[-1]]
        d.box("m4", first - 1.0, join_y - JOIN, last + 1.0, join_y)
        d.label("VSS", place["VSS@ref"], join_y - JOIN / 2)


def ring(d, x1, y1, x2, y2, kind):
    """Tap ring 0.41 wide whose outer edge is the box given."""
    w = 0.41
    strip(d, x1, y1, x2, y1 + w, kind)
    strip(d, x1, y2 - w, x2, y2, kind)
    strip(d, x1, y1, x1 + w, y2, kind, inset=w + 0.3)
    strip(d, x2 - w, y1, x2, y2, kind, inset=w + 0.3)


def rings(d, x1, tap_y, x2, y2, pins):
    """Guard rings of a 5 V row: its p+ tie ring, then an n-well ring on VDD.

    The row's substrate tie becomes the p+ ring, so the ring keeps the row's
    own return. Returns the top of the n-well ring.
    """
    px1, py1, px2, py2 = x1 - 0.7, tap_y - 0.205, x2 - 0.2, y2
    ring(d, px1, py1, px2, py2, "p")
    hx1, hy1, hx2, hy2 = px1 - 0.7, py1 - 0.7, px2 + 0.7, py2 + 0.7
    d.box("hvi", hx1, hy1, hx2, hy2)
    nx1, ny1, nx2, ny2 = hx1 - 2.9, hy1 - 2.9, hx2 + 2.9, hy2 + 2.9
    d.box("nwell", nx1, ny1, nx2, ny1 + 1.4)
    d.box("nwell", nx1, ny2 - 1.4, nx2, ny2)
    d.box("nwell", nx1, ny1, nx1 + 1.4, ny2)
    d.box("nwell", nx2 - 1.4, ny1, nx2, ny2)
    ring(d, nx1 + 0.495, ny1 + 0.495, nx2 - 0.495, ny2 - 0.495, "n")
    pins.append(Pin("VDD", nx1 + 0.7, ny2 - 0.7))
    return ny2


# ------------------------------------------------------------------------------
# Netlist of the core
# ------------------------------------------------------------------------------

PORTS = ("VDD VSS IDAC IBN IB0 IB1 IB2 IB3 WK WKB EN0 EN1 EN2 EN3 ENB0 ENB1 ENB2 ENB3 "
         "SINK G0 G1 G2 G3 SHG").split()


def array_plan():
    """5 by 5 segments about the reference at the centre, each pair point-symmetric."""
    order = [(0, 0), (0, 1), (0, 2), (0, 3), (0, 4), (1, 0),
             (1, 1), (1, 2), (1, 3), (1, 4), (2, 0), (2, 1)]
    segment_of_pair = [0, 1, 2, 3, 2, 3, 0, 1, 1, 0, 3, 2]
    plan = {(2, 2): "R"}
    for (r, c), k in zip(order, segment_of_pair):
        plan[(r, c)] = k
        plan[(4 - r, 4 - c)] = k
    return plan


def unit(drain, gate, source):
    return ("n", 12, 3, 2, drain, gate, source)


def sink_rows():
    """Rest of the sink cell in four rows, each listed from the spine outward.

    The hold switches, MRC and the follower bias take the row next to the
    array, beside the lines of VG, IDAC and VREFD. MND and the timer's
    drivers start the next row, so WKB, WKDB and WKDD reach their gates on
    short tracks. The follower's loads are split into halves, crossed over
    two rows, with the load cascodes beside the second halves. The timer's
    nets take the lowest tracks of a channel, below the VDD and VSS tracks,
    because their edges at the hand-over would otherwise reach IBN and IDAC
    through the tracks beside them.
    """
    hold = [
        ("n", 40, 1, 4, "IDAC", "IBN", "VREFD"),                # MRC
        ("n", 0.42, 0.5, 1, "IDAC", "WKB", "VG"),               # MH2
        ("diode", "WKB"),                                       # DA
        ("n", 1, 0.15, 1, "IDAC", "s.WKDD", "VG"),              # MH
        ("n", 2, 0.15, 1, "s.OUTS", "s.WKDB", "VG"),            # MSW
        ("n", 4, 0.15, 1, "s.OUT", "WK", "s.OUTS"),             # MSW2
        ("n", 3.2, 0.5, 1, "IBN", "IBN", "s.NX"),               # MBC
        ("n", 2, 10.75, 1, "s.NX", "IBN", "VSS@misc"),          # MBB
        ("n", 3.2, 0.5, 1, "s.PB", "IBN", "s.NQ"),              # MBP
        ("n", 2, 10.75, 1, "s.NQ", "IBN", "VSS@misc"),          # MBQ
        ("p", 2, 2, 1, "s.PB", "s.PB", "VDD", "VDD"),           # MPB
        ("p", 36, 2, 4, "s.TAIL", "s.PB", "VDD", "VDD"),        # MPT
        ("p", 2, 2, 1, "s.VCAS", "s.PB", "VDD", "VDD"),         # MPC
        ("n", 0.42, 2, 1, "s.VCAS", "s.VCAS", "VSS@misc"),      # MNC
    ]
    timer = [
        ("n", 0.42, 0.15, 1, "s.WKD", "WKB", "VSS@misc"),       # MND
        ("n", 2, 0.15, 1, "s.WKDD", "s.WKDB", "VSS@misc"),      # MV2N
        ("p", 3, 0.5, 1, "s.WKDD", "s.WKDB", "VDD", "VDD"),     # MV2P
        ("n", 1.2, 0.5, 1, "s.WKDB", "s.N2", "VSS@misc"),       # MV4N
        ("p", 0.84, 0.5, 1, "s.WKDB", "s.N2", "VDD", "VDD"),    # MV4P
        ("n", 0.42, 0.5, 1, "s.N2", "s.N1", "VSS@misc"),        # MV3N
        ("p", 2.4, 0.5, 1, "s.N2", "s.N1", "VDD", "VDD"),       # MV3P
        ("n", 0.5, 0.5, 1, "s.N1", "s.WKD", "VSS@misc"),        # MV1N
        ("p", 1, 0.5, 1, "s.N1", "s.WKD", "VDD", "VDD"),        # MV1P
        ("p", 0.42, 3, 1, "s.WKD", "s.PB", "WK", "WK"),         # MPD
        ("p", 2, 2, 1, "s.WKD", "s.TN", "WK", "WK"),            # MTQ
        ("p", 2, 2, 1, "s.TN", "s.TN", "WK", "WK"),             # MTP
        ("n", 3, 3, 1, "s.TN", "VG", "VSS@misc"),               # MTN
        ("cap", 32, 16, "s.WKD", "VSS@misc"),                   # CD
    ]
    follower = [
        ("pl", 16, 4, 2, "s.BA", "IDAC", "s.TAIL", "VDD"),      # MIA
        ("pl", 16, 4, 2, "s.OUT", "s.OUT", "s.TAIL", "VDD"),    # MIB
        ("n", 240, 1, 24, "s.XA", "s.BA", "VSS@misc"),          # MLA, first half
        ("n", 240, 1, 24, "s.XB", "s.BA", "VSS@misc"),          # MLB, first half
    ]
    loads = [
        ("n", 48, 0.5, 4, "s.BA", "s.VCAS", "s.XA"),            # MCA
        ("n", 48, 0.5, 4, "s.OUT", "s.VCAS", "s.XB"),           # MCB
        ("n", 240, 1, 24, "s.XB", "s.BA", "VSS@misc"),          # MLB, second half
        ("n", 240, 1, 24, "s.XA", "s.BA", "VSS@misc"),          # MLA, second half
    ]
    return [hold, timer, follower, loads]


def ota(k):
    """One regulation op-amp in two rows; its own nets carry the prefix o<k>.

    The bias row holds the bias branches, the tail source and the capacitor.
    The signal row ends at the spine with the output stage, every enable
    switch and the antenna diodes, so it stays low and its small gates see
    short risers and short EN and ENB tracks.
    """
    n = lambda name: f"o{k}.{name}"
    vss = f"VSS@ota{k}"
    bias = [
        ("n", 2, 4, 1, n("NB"), n("NB"), vss),                  # MN0
        ("n", 2, 4, 1, n("PB"), n("NB"), vss),                  # MN3
        ("n", 2, 4, 1, n("VCP"), n("NB"), vss),                 # MN4
        ("n", 0.42, 8, 1, n("VCN"), n("VCN"), vss),             # MNB
        ("p", 2, 2, 1, n("PB"), n("PB"), "VDD", "VDD"),         # MP0
        ("p", 0.5, 2, 1, n("VCP"), n("VCP"), "VDD", "VDD"),     # MPB
        ("p", 2, 2, 1, n("VCN"), n("PB"), "VDD", "VDD"),        # MP5
        ("p", 8, 2, 4, n("TAIL"), n("PB"), "VDD", "VDD"),       # MPT
        ("cap", 22, 22, f"G{k}", vss),                          # CC
    ]
    signal = [
        ("n", 6, 4, 3, n("X1"), n("NB"), vss),                  # MN1
        ("n", 6, 4, 3, n("X2"), n("NB"), vss),                  # MN2
        ("n", 2, 0.5, 1, n("Y1"), n("VCN"), n("X1")),           # MNC1
        ("p", 2, 2, 1, n("Z1"), n("Y1"), "VDD", "VDD"),         # MP1
        ("p", 2, 2, 1, n("Z2"), n("Y1"), "VDD", "VDD"),         # MP2
        ("p", 2, 0.5, 1, n("Y1"), n("VCP"), n("Z1"), "VDD"),    # MPC1
        ("pl", 2, 2, 1, n("X1"), "VREFD", n("TAIL"), n("TAIL")),  # MIA
        ("pl", 2, 2, 1, n("X2"), f"D{k}", n("TAIL"), n("TAIL")),  # MIB
        ("n", 2, 0.5, 1, f"G{k}", n("VCN"), n("X2")),           # MNC2
        ("p", 2, 0.5, 1, f"G{k}", n("VCP"), n("Z2"), "VDD"),    # MPC2
        ("n", 1, 0.15, 1, n("NB"), f"EN{k}", f"IB{k}"),         # MSW
        ("n", 0.42, 0.15, 1, n("NB"), f"ENB{k}", vss),          # MNO
        ("p", 0.42, 0.15, 1, n("PB"), f"EN{k}", "VDD", "VDD"),  # MPO1
        ("p", 0.42, 0.15, 1, n("VCP"), f"EN{k}", "VDD", "VDD"), # MPO3
        ("n", 0.42, 0.15, 1, f"G{k}", f"ENB{k}", vss),          # MOFF
        ("p", 0.42, 0.15, 1, n("Y1"), f"EN{k}", "VDD", "VDD"),  # MPO2
        ("diode", f"EN{k}"),                                    # DEN
        ("diode", f"ENB{k}"),                                   # DENB
    ]
    return bias, signal


def cascodes():
    row = [("nh", 60, 0.5, 6, "s.SHIELD", f"G{k}", f"D{k}") for k in range(4)]
    row.append(("nh", SHIELD_W, 0.5, SHIELD_NF, "SINK", "SHG", "s.SHIELD"))
    return row


# ------------------------------------------------------------------------------
# Floorplan: op-amps and cascodes left of the spine, array and sink right
# ------------------------------------------------------------------------------

def nets_of(devices):
    return {arg for device in devices for arg in device[1:] if isinstance(arg, str)}


def array_rows():
    """Seven rows of mirror units, the plan inside a ring of dummies."""
    plan = array_plan()
    rows = []
    for r in range(-1, 6):
        units = []
        for c in range(-1, 6):
            who = plan.get((r, c))
            if who is None:
                units.append(unit("VSS@dummy", "VSS@dummy", "VSS@dummy"))
            elif who == "R":
                units.append(unit("VREFD", "IDAC", "VSS@ref"))
            else:
                units.append(unit(f"D{who}", "VG", f"VSS@u{r}{c}"))
        rows.append(units)
    return rows


def place(spine, upper, lift):
    core = Core(spine)
    otas = [ota(k) for k in range(4)]
    sink = sink_rows()
    every = [devices for pair in otas for devices in pair] + sink + [cascodes()] + array_rows()
    seen = {}
    for devices in every:
        for net in nets_of(devices):
            seen[net] = seen.get(net, 0) + 1
    core.bus_nets = (set(PORTS) | {"VREFD", "VG", "D0", "D1", "D2", "D3"}
                     | {net for net, count in seen.items() if count > 1})

    # left: op-amps 1 and 0, the cascodes, op-amps 2 and 3, signal rows inward
    # Rows may stand beside the join, as long as their channels clear it.
    core.side = "L"
    y = -14.5
    for k in (1, 0):
        y = core.row(y, otas[k][0], f"VSS@ota{k}")
        y = core.row(y, otas[k][1], f"VSS@ota{k}")
    y = core.row(y + 7.2, cascodes(), "VSS@cascode", hv=True)
    y += 0.5
    for k in (2, 3):
        y = core.row(y, otas[k][1], f"VSS@ota{k}")
        y = core.row(y, otas[k][0], f"VSS@ota{k}")

    # right: the array on the join, the sink rows above it
    core.side = "R"
    for r, units in enumerate(array_rows()):
        base = -4.0 + lift + r * ARRAY_PITCH
        y = core.row(base, units, "VSS@dummy", pitch=UNIT_PITCH)
        assert r == 6 or y <= base + ARRAY_PITCH, "array rows overlap"
    core.spine = upper
    for devices in sink:
        y = core.row(y + 1.5, devices, "VSS@misc")
    core.buses(PORTS, 2.0)
    return core


def build():
    """Both passes of the floorplan, the right column lifted until the tracks clear."""
    for step in range(20):
        lift = step * 0.05
        try:
            first = place(0.0, 0.0, lift)
            return place(first.spine_end + 2.0, first.lines_end + 2.0, lift)
        except Crossing:
            continue
    raise Crossing("no lift of the right column keeps the columns apart")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ona_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    build().d.layout.write(str(out))


if __name__ == "__main__":
    main()
