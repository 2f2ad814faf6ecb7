#!/usr/bin/env python3
# ============================================================================
# draw.py : gdstk layouts of det1, det4 and vcdl
# ============================================================================

import sys
from pathlib import Path

import gdstk

GRID = 0.005

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "hvi": (75, 20), "hvntm": (125, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------
# Values are the kit's minimums or the Magic device generator's, rounded up
# where a few nanometres buy a simpler helper.

CONTACT   = 0.17          # licon and mcon
SD        = 0.29          # source or drain column: contact plus 0.06 each side
TRACK     = 0.30          # met2 track width
PITCH     = 0.50          # met2 track pitch
STUB      = 0.17          # met1 stub width
SPINE     = 0.40          # met3 spine width
RES_W     = 0.35          # res_high_po width
RES_HEAD  = 2.08          # poly beyond the resistor body at each end
RES_GAP   = 0.48          # resistor segment spacing
TAP_MV    = 0.69          # tap strip and its gap to a 5 V device
TAP_LV    = 0.59          # tap strip and its gap to a 1.8 V device


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ----------------------------------------------------------------------------
# Cell with net-aware shapes
# ----------------------------------------------------------------------------

class Block:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}        # (channel, net) -> y
        self.pads = {}          # (channel, net) -> [x]
        self.landings = {}      # (channel, net) -> [(x0, x1)], what the track must reach
        self.implants = {"nsdm": [], "psdm": [], "hvntm": []}
        self.mirror = None      # y of a horizontal mirror line while drawing a flipped device

    def box(self, layer, x0, y0, x1, y1):
        if self.mirror is not None:
            y0, y1 = 2 * self.mirror - y0, 2 * self.mirror - y1
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, layer, text, x, y):
        number, datatype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
        number, datatype = PINS[layer]
        self.cell.add(gdstk.rectangle((snap(x) - 0.07, snap(y) - 0.07), (snap(x) + 0.07, snap(y) + 0.07),
                                      layer=number, datatype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Cuts of one size, centred in the box, as many as fit."""
        columns = max(1, int((x1 - x0 - size) // (size + space) + 1))
        rows = max(1, int((y1 - y0 - size) // (size + space) + 1))
        left = snap((x0 + x1) / 2 - (columns * size + (columns - 1) * space) / 2)
        bottom = snap((y0 + y1) / 2 - (rows * size + (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size)

    # ------------------------------------------------------------------------
    # Vias
    # ------------------------------------------------------------------------

    def via1(self, x, y):
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    # ------------------------------------------------------------------------
    # Channels, stubs and spines
    # ------------------------------------------------------------------------

    def channel(self, name, y0, nets):
        """met2 tracks for nets, from y0 up; returns the y above the last. Each
        track is drawn at the end, only as long as what lands on it."""
        for index, net in enumerate(nets):
            self.tracks[(name, net)] = snap(y0 + TRACK / 2 + index * PITCH)
        return y0 + len(nets) * PITCH

    def land(self, channel, net, x, half=0.185):
        self.landings.setdefault((channel, net), []).append((x - half, x + half))

    def label_track(self, channel, net):
        """A port label on the net's track, at its first landing."""
        x0, x1 = min(self.landings[(channel, net)])
        self.label("met2", net, (x0 + x1) / 2, self.tracks[(channel, net)])

    def find(self, channels, net):
        """The first of channels (a name or a tuple of names) that holds net."""
        for channel in (channels,) if isinstance(channels, str) else channels:
            if (channel, net) in self.tracks:
                return channel
        raise KeyError(f"no track for {net} in {channels}")

    def stub(self, channels, net, x, y):
        """met1 from a terminal at (x, y) up or down to the net's track."""
        channel = self.find(channels, net)
        track = self.tracks[(channel, net)]
        self.box("met1", x - STUB / 2, y, x + STUB / 2, track)
        self.via1(x, track)
        self.pads.setdefault((channel, net), []).append(x)
        self.land(channel, net, x)

    def spine(self, net, x, channels):
        """met3 at x through the net's tracks in channels."""
        found = [self.find(channel, net) for channel in channels]
        ys = [self.tracks[(channel, net)] for channel in found]
        self.box("met3", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2)
        for channel, y in zip(found, ys):
            self.via2(x, y)
            self.land(channel, net, x)

    def finish_pads(self):
        """Joins the via pads of one net on one track where they sit too close to space."""
        for (channel, net), xs in self.pads.items():
            y = self.tracks[(channel, net)]
            xs = sorted(xs)
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.75:
                    self.box("met1", left, y - 0.16, right, y + 0.16)

    # ------------------------------------------------------------------------
    # Transistor
    # ------------------------------------------------------------------------

    def mos(self, kind, x, y, w, l, nf, gate="centre"):
        """One transistor of nf fingers, diffusion from (x, y) up, gate bar on top.

        kind is nfet, pfet or nlvt, with hv for the 5 V devices. Returns the x of
        each source or drain column, the gate contact and the top of the
        contacts. gate is centre (over the first finger), left, right or none.
        """
        hv = kind.endswith("hv")
        width = nf * l + (nf + 1) * SD
        self.box("diff", x, y, x + width, y + w)
        n_type = kind.startswith("n")
        implant = "nsdm" if n_type else "psdm"
        self.implants[implant].append((x - 0.125, y - 0.125, x + width + 0.125, y + w + 0.125))
        if kind == "nlvt":
            self.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, y + w + 0.18)
        if n_type and hv:
            self.implants["hvntm"].append((x - 0.185, y - 0.185, x + width + 0.185, y + w + 0.185))

        # gates and bar; a poly contact keeps 0.235 from p diffusion
        bar = y + w + 0.155
        fingers = [x + SD + index * (l + SD) for index in range(nf)]
        for left in fingers:
            self.box("poly", left, y - 0.13, left + l, bar if gate != "none" else y + w + 0.13)
        contact = None
        if gate != "none":
            low, high = fingers[0], fingers[-1] + l
            if gate == "centre":
                cx = fingers[0] + l / 2
            elif gate == "right":
                cx = x + width + 0.30
            else:
                cx = x - 0.30
            low, high = min(low, cx - 0.165), max(high, cx + 0.165)
            self.box("poly", low, bar, high, bar + 0.33)
            cy = bar + 0.165
            self.box("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.box("npc", cx - 0.185, cy - 0.185, cx + 0.185, cy + 0.185)
            self.box("li", cx - 0.165, cy - 0.085, cx + 0.165, cy + 0.085)
            self.box("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            self.box("met1", cx - 0.115, cy - 0.145, cx + 0.115, cy + 0.145)
            contact = (snap(cx), snap(cy))

        # source and drain columns
        columns = []
        count = max(1, int((w - 0.12 - CONTACT) // 0.34 + 1))
        span = count * CONTACT + (count - 1) * 0.17
        c0 = y + w / 2 - span / 2
        li_low, li_high = c0 - 0.08, c0 + span + 0.08
        if li_high - li_low < 0.35:
            li_low = li_high - 0.35
        for index in range(nf + 1):
            left = x + index * (l + SD) + 0.06
            cx = left + CONTACT / 2
            for row in range(count):
                yy = c0 + row * 0.34
                self.box("licon", left, yy, left + CONTACT, yy + CONTACT)
            self.box("li", left, li_low, left + CONTACT, li_high)
            mcount = max(1, int((li_high - li_low - CONTACT) // 0.36 + 1))
            mspan = mcount * CONTACT + (mcount - 1) * 0.19
            m0 = (li_low + li_high) / 2 - mspan / 2
            for row in range(mcount):
                yy = m0 + row * 0.36
                self.box("mcon", left, yy, left + CONTACT, yy + CONTACT)
            self.box("met1", cx - 0.115, m0 - 0.06, cx + 0.115, m0 + mspan + 0.06)
            columns.append(snap(cx))
        return {"columns": columns, "gate": contact, "top": snap(y + w), "right": snap(x + width),
                "m1_low": snap(m0 - 0.06), "m1_high": snap(m0 + mspan + 0.06)}

    # ------------------------------------------------------------------------
    # Rows of transistors
    # ------------------------------------------------------------------------

    def row(self, devices, x, y, gap=0.40):
        """Places devices left to right with their diffusion from y up.

        A device is a dict of name, kind, w, l, nf, nets (one a column), gate
        (a net, or tie for a dummy) and, if wanted, space before it and contact
        (the gate contact's place). Returns the devices and the x after them.
        """
        placed = {}
        for device in devices:
            x += device.get("space", 0)
            contact = device.get("contact", "centre")
            found = self.mos(device["kind"], x, y, device["w"], device["l"], device.get("nf", 1), contact)
            point = found["gate"]
            found.update(device)
            found["gate_net"], found["gate"] = device["gate"], point
            placed[device["name"]] = found
            x = found["right"] + gap + (0.6 if contact == "right" else 0)
        return placed, x

    def hook(self, channel, placed, rails):
        """Ties each column and gate: a net of rails (net to rail y) drops to its
        rail, any other rises to its track, and a dummy's gate joins its nearest
        column."""
        for found in placed.values():
            for cx, net in zip(found["columns"], found["nets"]):
                if net in rails:
                    self.box("met1", cx - 0.115, rails[net], cx + 0.115, found["m1_low"] + 0.1)
                else:
                    self.stub(channel, net, cx, found["m1_high"] - 0.1)
            gx, gy = found["gate"]
            if found["gate_net"] == "tie":
                first = min(found["columns"], key=lambda column: abs(column - gx))
                self.box("met1", first - 0.115, found["m1_high"] - 0.1, first + 0.115, gy + 0.145)
                self.box("met1", first, gy - 0.145, gx, gy + 0.145)
            else:
                self.stub(channel, found["gate_net"], gx, gy)

    def riser(self, channel, net, x, y):
        """met1 from a rail at y up to the net's track."""
        track = self.tracks[(channel, net)]
        self.box("met1", x - 0.115, y, x + 0.115, track)
        self.via1(x, track)
        self.land(channel, net, x)

    # ------------------------------------------------------------------------
    # Tap rail
    # ------------------------------------------------------------------------

    def rail(self, kind, x0, x1, y):
        """Tap strip from y up, 0.29 tall, with its met1 rail; kind ptap or ntap."""
        height = 0.29
        self.box("tap", x0, y, x1, y + height)
        implant = "psdm" if kind == "ptap" else "nsdm"
        self.implants[implant].append((x0 - 0.125, y - 0.125, x1 + 0.125, y + height + 0.125))
        count = int((x1 - x0 - 0.24 - CONTACT) // 0.34 + 1)
        span = count * CONTACT + (count - 1) * 0.17
        left = (x0 + x1) / 2 - span / 2
        cy = y + height / 2
        for index in range(count):
            xx = left + index * 0.34
            self.box("licon", xx, cy - 0.085, xx + CONTACT, cy + 0.085)
        self.box("li", left - 0.08, cy - 0.085, left + span + 0.08, cy + 0.085)
        mcount = int((span + 0.16 - CONTACT) // 0.36 + 1)
        mspan = mcount * CONTACT + (mcount - 1) * 0.19
        mleft = (x0 + x1) / 2 - mspan / 2
        for index in range(mcount):
            xx = mleft + index * 0.36
            self.box("mcon", xx, cy - 0.085, xx + CONTACT, cy + 0.085)
        self.box("met1", x0, cy - 0.25, x1, cy + 0.25)
        return snap(cy)

    def well_ring(self, x0, y0, x1, y1):
        """Deep n-well from (x0, y0) to (x1, y1) and its n-well ring, 0.5 um out
        and 1.5 um in, with a tap ring and met1 on it."""
        self.box("dnwell", x0, y0, x1, y1)
        for box in ((x0 - 0.5, y0 - 0.5, x1 + 0.5, y0 + 1.5), (x0 - 0.5, y1 - 1.5, x1 + 0.5, y1 + 0.5),
                    (x0 - 0.5, y0 - 0.5, x0 + 1.5, y1 + 0.5), (x1 - 1.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)):
            self.box("nwell", *box)
        inset = 0.355
        a0, b0, a1, b1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
        self.rail("ntap", a0, a1, b0)
        self.rail("ntap", a0, a1, b1 - 0.29)
        for xa in (a0, a1 - 0.29):
            self.box("tap", xa, b0, xa + 0.29, b1)
            self.implants["nsdm"].append((xa - 0.125, b0 - 0.125, xa + 0.415, b1 + 0.125))
            self.cuts("licon", xa + 0.06, b0 + 0.5, xa + 0.23, b1 - 0.5, 0.17, 0.19)
            self.box("li", xa + 0.06, b0 + 0.42, xa + 0.23, b1 - 0.42)
            self.cuts("mcon", xa + 0.06, b0 + 0.5, xa + 0.23, b1 - 0.5, 0.17, 0.19)
            self.box("met1", xa - 0.105, b0, xa + 0.395, b1)
        return {"x0": x0 - 0.5, "y0": y0 - 0.5, "x1": x1 + 0.5, "inner_x0": a0 + 0.29}

    # ------------------------------------------------------------------------
    # Poly resistor
    # ------------------------------------------------------------------------

    def resistor(self, x, y, length, segments):
        """res_high_po of 0.35 um in vertical segments joined alternately at the
        top and bottom by li. Returns the met1 pads of both ends."""
        total = length + 2 * RES_HEAD
        for index in range(segments):
            left = x + index * (RES_W + RES_GAP)
            self.box("poly", left, y, left + RES_W, y + total)
            self.box("polyres", left, y + RES_HEAD, left + RES_W, y + RES_HEAD + length)
            for y0 in (y + 0.08, y + RES_HEAD + length):
                self.box("licon", left + 0.08, y0, left + 0.27, y0 + 2.0)
        right = x + segments * (RES_W + RES_GAP) - RES_GAP
        self.box("rpm", x - 0.2, y - 0.2, right + 0.2, y + total + 0.2)
        self.box("psdm", x - 0.11, y - 0.11, right + 0.11, y + total + 0.11)
        self.box("npc", x - 0.095, y - 0.095, right + 0.095, y + total + 0.095)

        # heads, joined in pairs
        low, high = (y, y + 2.16), (y + total - 2.16, y + total)
        for index in range(segments - 1):
            left = x + index * (RES_W + RES_GAP)
            y0, y1 = high if index % 2 == 0 else low
            self.box("li", left, y0, left + 2 * RES_W + RES_GAP, y1)
        # an odd count ends at the top, an even count at the bottom
        ends = []
        last = high if segments % 2 == 1 else low
        for index, (y0, y1) in ((0, low), (segments - 1, last)):
            left = x + index * (RES_W + RES_GAP)
            self.box("li", left, y0, left + RES_W, y1)
            cx = left + RES_W / 2
            cy = (y0 + y1) / 2
            for offset in (-0.36, 0, 0.36):
                self.box("mcon", cx - 0.085, cy + offset - 0.085, cx + 0.085, cy + offset + 0.085)
            self.box("met1", cx - 0.145, cy - 0.51, cx + 0.145, cy + 0.51)
            ends.append((snap(cx), snap(cy)))
        return {"ends": ends, "right": snap(right), "top": snap(y + total)}

    # ------------------------------------------------------------------------
    # MIM capacitor
    # ------------------------------------------------------------------------

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 of w by l with its lower left at (x, y). The met3 plate
        grows 0.14 around the capm, the met4 plate sits inside it."""
        self.box("capm", x, y, x + w, y + l)
        self.box("met3", x - 0.14, y - 0.14, x + w + 0.14, y + l + 0.14)
        self.cuts("via3", x + 0.3, y + 0.3, x + w - 0.3, y + l - 0.3, 0.2, 0.2)
        self.box("met4", x + 0.2, y + 0.2, x + w - 0.2, y + l - 0.2)

    def capacitor(self, x, y, w, l, bottom, top, channel, tab):
        """MIM with its bottom plate tabbed down to its track and its top plate
        strapped in met4 to a met3 drop beside it, down to the top net's track.
        The drop keeps 1.2 um from every bottom plate."""
        self.mim(x, y, w, l)
        found = self.find(channel, bottom)
        track = self.tracks[(found, bottom)]
        xt = x + tab
        self.box("met3", xt - 0.2, track - 0.2, xt + 0.2, y)
        self.via2(xt, track)
        self.land(found, bottom, xt)
        xd = x + w + 0.14 + 1.25 + 0.2
        ym = y + l / 2
        self.box("met4", min(x + w - 0.5, xd), ym - 0.3, max(x + 0.5, xd + 0.2), ym + 0.3)
        self.via3(xd, ym)
        found = self.find(channel, top)
        track = self.tracks[(found, top)]
        self.box("met3", xd - 0.2, track - 0.2, xd + 0.2, ym)
        self.via2(xd, track)
        self.land(found, top, xd)
        return xd

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def cover(self, layer, margin):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        self.box(layer, x0 - margin, y0 - margin, x1 + margin, y1 + margin)

    def finish(self):
        self.finish_pads()
        for (channel, net), spans in self.landings.items():
            y = self.tracks[(channel, net)]
            x0, x1 = min(a for a, _ in spans), max(b for _, b in spans)
            self.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)

        # implants of neighbours merged where their gap is under the spacing rule:
        # grown by half the gap, then shrunk back. gdstk gives a ring (the deep
        # n-well's tap ring) as one polygon cut open by a slit of no width, and a
        # negative offset widens that slit into a notch that bares the tap. So the
        # shrink grows the complement inside a frame instead, where the slit closes.
        for layer, boxes in self.implants.items():
            if not boxes:
                continue
            gap = {"hvntm": 0.7}.get(layer, 0.38)
            shapes = gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in boxes], [], "or")
            grown = gdstk.offset(shapes, gap / 2, join="miter")
            x0, y0 = min(box[0] for box in boxes) - gap, min(box[1] for box in boxes) - gap
            x1, y1 = max(box[2] for box in boxes) + gap, max(box[3] for box in boxes) + gap
            frame = gdstk.rectangle((x0, y0), (x1, y1))
            outside = gdstk.offset(gdstk.boolean(frame, grown, "not"), gap / 2, join="miter")
            shapes = gdstk.boolean(frame, outside, "not")
            number, datatype = LAYERS[layer]
            for polygon in shapes:
                polygon.layer, polygon.datatype = number, datatype
                self.cell.add(polygon)


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

def device(name, kind, w, l, nets, gate, nf=1, **extra):
    return dict(name=name, kind=kind, w=w, l=l, nf=nf, nets=nets, gate=gate, **extra)


def dummy(name, kind, w, l, net, **extra):
    return device(name, kind, w, l, [net, net], "tie", **extra)


def tallest(placed):
    return max(found["top"] for found in placed.values())


# ----------------------------------------------------------------------------
# det1
# ----------------------------------------------------------------------------

def det1(segments, length):
    block = Block("det1")
    n, p = "nfethv", "pfethv"
    tap = TAP_MV

    # bias mirror, common-centroid pair of branches
    y1 = 0.0
    mirror = [
        device("XN0", n, 2, 1, ["AGND", "IB1"], "IB1"),
        dummy("XND1", n, 4, 1, "AGND", space=0.2),
        device("XNA1", n, 4, 1, ["AGND", "G"], "IB1"),
        device("XNB1", n, 4, 1, ["AGND", "Q"], "IB1"),
        device("XNB2", n, 4, 1, ["Q", "AGND"], "IB1"),
        device("XNA2", n, 4, 1, ["G", "AGND"], "IB1"),
        dummy("XND2", n, 4, 1, "AGND"),
        device("XNS", n, 4, 1, ["AGND", "NS"] * 7 + ["AGND"], "IB1", nf=14, space=0.2),
        device("XNG", n, 4, 1, ["AGND", "NF", "AGND", "NF"], "IB1", nf=3),
    ]
    row1, _ = block.row(mirror, 0, y1 + tap)

    # gain stage and output, nfets then pfets
    y2c = tallest(row1) + 0.8
    y2 = block.channel("c1", y2c, ["IB1", "G", "Q", "NS", "NF"]) + 0.5
    logic_n = [
        device("XN4", n, 1, 0.5, ["NS", "R"], "Q"),
        device("XNF", n, 0.5, 0.5, ["NF", "Q"], "R"),
        device("XN1", n, 0.7, 0.5, ["AGND", "N1"], "R"),
        device("XN5", n, 0.5, 0.5, ["AGND", "N2"], "N1"),
        device("XN6", n, 0.5, 0.5, ["AGND", "D1"], "N2"),
        device("XN7", n, 0.5, 0.5, ["AGND", "N4"], "N1"),
        device("XN8", n, 0.5, 0.5, ["N4", "D1B"], "VIN"),
    ]
    row2n, end2n = block.row(logic_n, 0, y2 + tap)
    start2p = end2n + 1.2
    logic_p = [
        device("XP4", p, 2, 1, ["VIN", "R"], "Q"),
        device("XP1", p, 1, 0.5, ["VIN", "N1"], "R"),
        device("XP5", p, 1, 0.5, ["VIN", "N2"], "N1"),
        device("XP6", p, 1, 0.5, ["VIN", "D1"], "N2"),
        device("XP7", p, 1, 0.5, ["VIN", "N4"], "N1"),
        device("XP8", p, 1, 0.5, ["N4", "D1B"], "AGND"),
    ]
    row2p, end2p = block.row(logic_p, start2p, y2 + tap)

    # common-gate pair in its own well at S1SRC
    y3c = max(tallest(row2n), tallest(row2p)) + 0.8
    y3 = block.channel("c2", y3c, ["Q", "R", "NS", "NF", "N1", "N2", "D1", "N4", "D1B", "VIN", "AGND"]) + 0.5
    pair = [
        dummy("XMD1", p, 4, 0.5, "S1SRC"),
        device("XMA1", p, 4, 0.5, ["SA", "G", "SA"], "G", nf=2),
        device("XMB1", p, 4, 0.5, ["X1", "Q", "X1"], "G", nf=2),
        device("XMB2", p, 4, 0.5, ["X1", "Q", "X1"], "G", nf=2),
        device("XMA2", p, 4, 0.5, ["SA", "G", "SA"], "G", nf=2),
        dummy("XMD2", p, 4, 0.5, "S1SRC"),
    ]
    row3, end3 = block.row(pair, 0, y3 + tap)
    y4c = tallest(row3) + 0.8
    y4 = block.channel("c3", y4c, ["SA", "G", "Q", "X1", "S1SRC"])

    # capacitors over the pair
    yc = y4 + 0.9
    drop = block.capacitor(0.5, yc, 5, 5, "SA", "S1SRC", "c3", tab=2.5)
    drop = block.capacitor(drop + 1.64, yc, 5, 5, "G", "S1SRC", "c3", tab=2.5)
    drop = block.capacitor(drop + 1.64, yc, 4, 4, "Q", "X1", "c3", tab=2.0)

    # trip resistor in the pair's well
    xr = max(drop + 1.6, end3 + 1.0)
    yr = y3 + 0.29 + 0.6
    resistor = block.resistor(xr, yr, length, segments)
    right = resistor["right"] + 1.0

    # rails and wells
    rail1 = block.rail("ptap", -1.2, right, y1)
    rail2n = block.rail("ptap", -1.2, end2n - 0.3, y2)
    rail2p = block.rail("ntap", start2p - 0.1, end2p + 0.8, y2)
    rail3 = block.rail("ntap", -1.2, right, y3)
    block.box("nwell", start2p - 0.43, y2 - 0.33, end2p + 1.13, tallest(row2p) + 0.6)
    block.box("nwell", -1.53, y3 - 0.33, right + 0.33, max(resistor["top"], yc + 5) + 0.6)

    block.hook("c1", row1, {"AGND": rail1})
    block.hook("c2", row2n, {"AGND": rail2n})
    block.hook("c2", row2p, {"VIN": rail2p})
    block.hook("c3", row3, {"S1SRC": rail3})

    sa, s1src = resistor["ends"]
    block.stub("c3", "SA", *sa)
    block.box("met1", s1src[0] - 0.125, rail3, s1src[0] + 0.125, s1src[1])

    block.box("met1", -0.815, rail1, -0.585, rail2n)
    block.riser("c2", "AGND", -0.7, rail2n)
    block.riser("c2", "VIN", end2p + 0.4, rail2p)
    block.riser("c3", "S1SRC", -0.7, rail3)

    # spines between channels, 1.2 um clear of the bottom plates' tabs
    block.spine("G", 8.0, ["c1", "c3"])
    block.spine("Q", 6.0, ["c1", "c2", "c3"])
    block.spine("NS", 14.0, ["c1", "c2"])
    block.spine("NF", 21.0, ["c1", "c2"])

    # ports
    for channel, net in (("c2", "VIN"), ("c2", "AGND"), ("c3", "S1SRC"), ("c3", "X1"),
                         ("c1", "IB1"), ("c2", "D1"), ("c2", "D1B")):
        block.label_track(channel, net)

    block.finish()
    block.cover("hvi", 0.5)
    return block


# ----------------------------------------------------------------------------
# det4
# ----------------------------------------------------------------------------

def det4(segments, length):
    block = Block("det4")
    n, p = "nfethv", "pfethv"
    tap = TAP_MV

    # bias mirror, common-centroid pair of branches
    y1 = 0.0
    mirror = [
        device("XP0", p, 2, 1, ["VP", "IB4"], "IB4"),
        dummy("XPD1", p, 4, 1, "VP", space=0.2),
        device("XPA1", p, 4, 1, ["VP", "G"], "IB4"),
        device("XPB1", p, 4, 1, ["VP", "Q"], "IB4"),
        device("XPB2", p, 4, 1, ["Q", "VP"], "IB4"),
        device("XPA2", p, 4, 1, ["G", "VP"], "IB4"),
        dummy("XPD2", p, 4, 1, "VP"),
        device("XPS", p, 4, 1, ["VP", "NS"] * 5 + ["VP"], "IB4", nf=10, space=0.2),
        device("XPG", p, 4, 1, ["VP", "NF"] * 7 + ["VP"], "IB4", nf=14),
    ]
    row1, end1 = block.row(mirror, 0, y1 + tap)

    # gain stage and output, nfets in the isolated well, then pfets
    y2c = tallest(row1) + 0.8
    y2 = block.channel("c1", y2c, ["IB4", "G", "Q", "NS", "NF"]) + 0.5
    logic_n = [
        device("XN4", n, 0.9, 0.6, ["K", "R"], "Q"),
        device("XNK", n, 0.9, 0.6, ["PGND", "K"], "K"),
        device("XN1", n, 0.5, 0.5, ["PGND", "N1"], "R"),
        device("XN5", n, 0.5, 0.5, ["PGND", "N2"], "N1"),
        device("XN6", n, 0.5, 0.5, ["PGND", "D4B"], "N2"),
        device("XN7", n, 0.5, 0.5, ["PGND", "N4"], "N1"),
        device("XN8", n, 0.5, 0.5, ["N4", "D4"], "VP"),
    ]
    row2n, end2n = block.row(logic_n, 0, y2 + tap)
    start2p = end2n + 1.2
    logic_p = [
        device("XP4", p, 2, 0.5, ["NS", "R"], "Q"),
        device("XPF", p, 1, 0.5, ["NF", "Q"], "R"),
        device("XP1", p, 1.5, 0.5, ["VP", "N1"], "R"),
        device("XP5", p, 1, 0.5, ["VP", "N2"], "N1"),
        device("XP6", p, 1, 0.5, ["VP", "D4B"], "N2"),
        device("XP7", p, 1, 0.5, ["VP", "N4"], "N1"),
        device("XP8", p, 1, 0.5, ["N4", "D4"], "PGND"),
    ]
    row2p, end2p = block.row(logic_p, start2p, y2 + tap)

    # common-gate pair in the isolated well
    y3c = max(tallest(row2n), tallest(row2p)) + 0.8
    y3 = block.channel("c2", y3c,
                       ["Q", "R", "K", "NS", "NF", "N1", "N2", "D4B", "N4", "D4", "VP", "PGND"]) + 0.5
    pair = [
        dummy("XMD1", n, 4, 0.5, "PGND"),
        device("XMA1", n, 4, 0.5, ["SA", "G", "SA"], "G", nf=2),
        device("XMB1", n, 4, 0.5, ["X3", "Q", "X3"], "G", nf=2),
        device("XMB2", n, 4, 0.5, ["X3", "Q", "X3"], "G", nf=2),
        device("XMA2", n, 4, 0.5, ["SA", "G", "SA"], "G", nf=2),
        dummy("XMD2", n, 4, 0.5, "PGND"),
    ]
    row3, end3 = block.row(pair, 0, y3 + tap)
    y4c = tallest(row3) + 0.8
    y4 = block.channel("c3", y4c, ["SA", "G", "Q", "X3", "S4SRC"])

    # capacitors over the pair
    yc = y4 + 0.9
    drop = block.capacitor(0.5, yc, 5, 5, "S4SRC", "SA", "c3", tab=2.5)
    drop = block.capacitor(drop + 1.64, yc, 5, 5, "S4SRC", "G", "c3", tab=2.5)
    drop = block.capacitor(drop + 1.64, yc, 4, 4, "Q", "X3", "c3", tab=2.0)

    # trip resistor beside them
    xr = max(drop + 1.6, end3 + 1.0)
    yr = y3 + 0.29 + 0.7
    resistor = block.resistor(xr, yr, length, segments)
    right = max(resistor["right"], end1) + 1.0

    # rails
    rail1 = block.rail("ntap", -1.2, right, y1)
    rail2n = block.rail("ptap", -1.2, end2n - 0.3, y2)
    rail2p = block.rail("ntap", start2p - 0.1, end2p + 0.8, y2)
    rail3 = block.rail("ptap", -1.2, right, y3)

    block.hook("c1", row1, {"VP": rail1})
    block.hook("c2", row2n, {"PGND": rail2n})
    block.hook("c2", row2p, {"VP": rail2p})
    block.hook("c3", row3, {"PGND": rail3})

    for net, end in zip(("SA", "S4SRC"), resistor["ends"]):
        block.stub("c3", net, *end)

    block.box("met1", end2p + 0.285, rail1, end2p + 0.515, rail2p)
    block.riser("c2", "VP", end2p + 0.4, rail2p)
    block.riser("c2", "PGND", -0.7, rail2n)
    block.box("met1", -0.815, block.tracks[("c2", "PGND")], -0.585, rail3)

    # spines between channels, 1.2 um clear of the bottom plates' tabs
    block.spine("G", 8.0, ["c1", "c3"])
    block.spine("Q", 6.0, ["c1", "c2", "c3"])
    block.spine("NS", 14.0, ["c1", "c2"])
    block.spine("NF", 22.0, ["c1", "c2"])

    # isolated p-well: deep n-well with its n-well ring at VP
    (x0, y0), (x1, y1_) = block.cell.bounding_box()
    ring = block.well_ring(x0 - 2.0, y0 - 2.0, x1 + 2.0, y1_ + 2.0)
    block.box("met1", ring["inner_x0"] - 0.3, rail1 - 0.25, -1.2, rail1 + 0.25)
    block.box("nwell", ring["x0"], ring["y0"], ring["x1"], tallest(row1) + 0.33)
    block.box("nwell", start2p - 0.43, y2 - 0.33, ring["x1"], tallest(row2p) + 0.33)

    # ports
    for channel, net in (("c2", "VP"), ("c2", "PGND"), ("c3", "S4SRC"), ("c3", "X3"),
                         ("c1", "IB4"), ("c2", "D4"), ("c2", "D4B")):
        block.label_track(channel, net)

    block.finish()
    block.cover("hvi", 0.5)
    return block

# ----------------------------------------------------------------------------
# vcdl
# ----------------------------------------------------------------------------
# From the bottom: pfets on the VDD18 rail, one channel, nfets drawn upside
# down under the AGND rail, and the stage capacitors over that rail. Each
# inverter's pfet and nfet face each other across the channel, so their
# drains and gates join by straight met1 and the starved node stays short.
# Every stage is drawn by the same code at its own offset. The bias devices
# sit to the left in plain rows of their own.

STAGE = 6.2
Y_ND  = 8.09            # nfet diffusion edge that faces the channel


def flip_mos(block, kind, x, w, l, contact):
    """An nfet with its diffusion from Y_ND up and its gate bar below."""
    block.mirror = Y_ND + w / 2
    found = block.mos(kind, x, Y_ND, w, l, 1, contact)
    block.mirror = None
    mirror = Y_ND + w / 2
    gx, gy = found["gate"]
    found["gate"] = (gx, snap(2 * mirror - gy))
    found["m1_low"], found["m1_high"] = snap(2 * mirror - found["m1_high"]), snap(2 * mirror - found["m1_low"])
    return found


def segment(block, index, x0, x1):
    """A stage-local piece of channel track."""
    y = snap(block.frame + TRACK / 2 + index * PITCH)
    block.box("met2", x0, y - TRACK / 2, x1, y + TRACK / 2)
    return y


def through(block, x, y0, y1, track):
    """met1 from a pfet terminal at y0 up to an nfet terminal at y1, with a
    via onto the track that it crosses."""
    block.box("met1", x - STUB / 2, y0, x + STUB / 2, y1)
    block.via1(x, track)


def vcdl_stage(block, x, index=None):
    """One stage at x: plain inverter, starving pfet, starved inverter and its
    capacitor. With no index the devices are an end dummy, tied to the rails."""
    live = index is not None
    y_p = block.rail_p + TAP_LV
    vdd, gnd = block.rail_p + 0.145, block.rail_n + 0.145

    inv_p = block.mos("pfet", x + 0.8, y_p, 1, 0.15, 1, "left")
    starve = block.mos("pfet", x + 1.93, y_p, 4, 2, 1, "centre")
    cut_p = block.mos("pfet", x + 5.21, y_p, 1, 0.15, 1, "left")
    inv_n = flip_mos(block, "nfet", x + 0.8, 0.5, 0.15, "left")
    cut_n = flip_mos(block, "nfet", x + 5.21, 0.5, 0.15, "left")

    # supplies; the starved pfet's source is t, not the rail
    for found in (inv_p, starve) + ((cut_p,) if not live else ()):
        column = found["columns"][0]
        block.box("met1", column - 0.115, vdd, column + 0.115, found["m1_low"] + 0.1)
    for found in (inv_n, cut_n):
        column = found["columns"][0]
        block.box("met1", column - 0.115, found["m1_high"] - 0.1, column + 0.115, gnd)
    if not live:
        for found in (inv_p, starve, cut_p):
            column = found["columns"][1]
            block.box("met1", column - 0.115, vdd, column + 0.115, found["m1_low"] + 0.1)
            tie(block, found, found["columns"][0])
        for found in (inv_n, cut_n):
            column = found["columns"][1]
            block.box("met1", column - 0.115, found["m1_high"] - 0.1, column + 0.115, gnd)
            tie(block, found, found["columns"][0], down=False)
        return

    # local tracks: 0 is vsp for the whole row
    y_t = segment(block, 1, x + 4.2, x + 5.5)
    y_a = segment(block, 2, x + 1.2, x + 5.1)
    y_b = segment(block, 3, x + 5.55, x + STAGE + 0.7)

    gate_in, gate_cut = inv_p["gate"][0], cut_p["gate"][0]
    through(block, gate_in, inv_p["gate"][1], inv_n["gate"][1], block.frame_in)
    through(block, inv_p["columns"][1], inv_p["m1_high"] - 0.1, inv_n["m1_low"] + 0.1, y_a)
    through(block, gate_cut, cut_p["gate"][1], cut_n["gate"][1], y_a)
    through(block, cut_p["columns"][1], cut_p["m1_high"] - 0.1, cut_n["m1_low"] + 0.1, y_b)
    block.box("met1", starve["gate"][0] - STUB / 2, starve["gate"][1], starve["gate"][0] + STUB / 2, block.vsp)
    block.via1(starve["gate"][0], block.vsp)
    for column, found in ((starve["columns"][1], starve), (cut_p["columns"][0], cut_p)):
        block.box("met1", column - STUB / 2, found["m1_high"] - 0.1, column + STUB / 2, y_t)
        block.via1(column, y_t)

    # capacitor over the AGND rail, its top plate dropping straight onto b
    cap_x, cap_y = cut_p["columns"][1] - 3.89, block.rail_n + 0.5
    block.mim(cap_x, cap_y, 2.3, 2.3)
    block.box("met3", cap_x + 0.95, gnd - 0.2, cap_x + 1.35, cap_y)
    block.via2(cap_x + 1.15, gnd)
    block.box("met2", cap_x + 0.95, gnd - 0.15, cap_x + 1.35, gnd + 0.15)
    block.via1(cap_x + 1.15, gnd)
    drop = cap_x + 2.3 + 0.14 + 1.25 + 0.2
    block.box("met4", cap_x + 1.8, cap_y + 0.85, drop + 0.2, cap_y + 1.45)
    block.via3(drop, cap_y + 1.15)
    block.box("met3", drop - 0.2, y_b - 0.2, drop + 0.2, cap_y + 1.15)
    block.via2(drop, y_b)


def tie(block, found, column, down=True):
    """A dummy's gate pad joined to one of its rail columns."""
    gx, gy = found["gate"]
    if down:
        block.box("met1", column - 0.115, found["m1_high"] - 0.1, column + 0.115, gy + 0.145)
    else:
        block.box("met1", column - 0.115, gy - 0.145, column + 0.115, found["m1_low"] + 0.1)
    block.box("met1", min(column, gx), gy - 0.145, max(column, gx), gy + 0.145)


def vcdl():
    block = Block("vcdl")
    p, n = "pfet", "nfet"
    tap = TAP_LV
    block.rail_p = 0.0
    block.frame = block.rail_p + tap + 4.0 + 0.8
    block.rail_n = Y_ND + 0.5 + TAP_LV - 0.29
    block.vsp = snap(block.frame + TRACK / 2)
    block.frame_in = snap(block.frame + TRACK / 2 + 3 * PITCH)

    # bias: pair reference, steering pair, starving mirror and floor
    bias_p = [
        device("xrefp", p, 4, 2, ["VDD18", "vref"], "VBP", space=0.8),
        device("xdiode", p, 4, 2, ["VDD18", "vsp"], "vsp"),
    ]
    bias_n = [
        device("xrefn", n, 0.42, 2, ["AGND", "vref"], "vref", space=0.8),
        device("xtaila", n, 5, 2, ["AGND", "sa"], "VBN"),
        device("xtailb", n, 5, 2, ["AGND", "sb"], "VBN"),
        device("xfloor", n, 2, 3, ["AGND", "vsp"], "VBN"),
        device("xsteer", n, 3, 1, ["sb", "vsp"], "vref"),
        device("xctl", "nlvt", 3, 1, ["sa", "VDD18"], "VCTL", space=0.2),
        device("xdegen", n, 0.42, 12, ["sa", "sb"], "VDD18", space=0.2),
    ]
    row_bp, _ = block.row(bias_p, 0, block.rail_p + tap)
    row_bn, end_bias = block.row(bias_n, 0, block.rail_n + tap)
    bias_end = end_bias + 0.4
    block.channel("P0", block.frame, ["vsp", "VBP", "vref", "VDD18"])
    block.channel("N0", tallest(row_bn) + 0.8,
                  ["VBN", "vref", "sa", "sb", "VCTL", "VDD18", "vsp"])
    block.hook("P0", row_bp, {"VDD18": block.rail_p + 0.145})
    block.hook("N0", row_bn, {"AGND": block.rail_n + 0.145})
    block.riser("P0", "VDD18", bias_end - 2.0, block.rail_p + 0.145)
    block.spine("vref", -0.2, ["P0", "N0"])
    block.spine("VDD18", bias_end - 1.4, ["P0", "N0"])
    block.spine("vsp", bias_end - 0.6, ["P0", "N0"])

    # dummies, stages and output
    x = bias_end
    vcdl_stage(block, x)
    for index in (1, 2, 3):
        vcdl_stage(block, x + index * STAGE, index)
    vcdl_stage(block, x + 4 * STAGE)
    out = x + 5 * STAGE
    out_p = block.mos("pfet", out + 0.8, block.rail_p + TAP_LV, 1, 0.15, 1, "left")
    out_n = flip_mos(block, "nfet", out + 0.8, 0.5, 0.15, "left")
    right = out_p["right"] + 1.0
    block.box("met2", x + 3 * STAGE + 5.55, block.frame_in - TRACK / 2, out + 0.7, block.frame_in + TRACK / 2)
    y_out = segment(block, 2, out + 1.2, right)
    through(block, out_p["gate"][0], out_p["gate"][1], out_n["gate"][1], block.frame_in)
    through(block, out_p["columns"][1], out_p["m1_high"] - 0.1, out_n["m1_low"] + 0.1, y_out)
    column = out_p["columns"][0]
    block.box("met1", column - 0.115, block.rail_p + 0.145, column + 0.115, out_p["m1_low"] + 0.1)
    column = out_n["columns"][0]
    block.box("met1", column - 0.115, out_n["m1_high"] - 0.1, column + 0.115, block.rail_n + 0.145)

    # input track, the starving bias along the row, rails and well
    block.box("met2", x + 0.3, block.frame_in - TRACK / 2, x + STAGE + 0.7, block.frame_in + TRACK / 2)
    block.box("met2", bias_end - 0.8, block.vsp - TRACK / 2, x + 4 * STAGE, block.vsp + TRACK / 2)
    block.rail("ntap", -1.0, right, block.rail_p)
    block.rail("ptap", -1.0, right, block.rail_n)
    block.box("nwell", -1.18, block.rail_p - 0.18, right + 0.18, block.rail_p + tap + 4.0 + 0.18)

    # ports
    block.label("met1", "VDD18", -0.8, block.rail_p + 0.145)
    block.label("met1", "AGND", -0.8, block.rail_n + 0.145)
    block.label("met2", "IN", x + 1.0, block.frame_in)
    block.label("met2", "OUT", right - 0.3, y_out)
    for channel, net in (("N0", "VCTL"), ("N0", "VBN"), ("P0", "VBP")):
        block.label_track(channel, net)

    block.finish()
    return block


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

# trip resistors as split in the schematics: segments and body length in um
TRIP_DET1 = (24, 11.415)
TRIP_DET4 = (36, 23.84)


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for block in (det1(*TRIP_DET1), det4(*TRIP_DET4), vcdl()):
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(block.cell)
        library.write_gds(folder / f"{block.cell.name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
