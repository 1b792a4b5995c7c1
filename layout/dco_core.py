#!/usr/bin/env python3
"""DCO core layout"""

import collections
import pathlib
from dataclasses import dataclass, field

import gdstk

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "spice/dco_core.spice"
OUTPUT = ROOT / "build/gds/dco_core.gds"

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20), "urpm": (79, 20),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt", "sky130_fd_pr__pfet_01v8": "p",
          "sky130_fd_pr__pfet_01v8_lvt": "plvt", "sky130_fd_pr__res_high_po_0p35": "high_po",
          "sky130_fd_pr__res_xhigh_po_0p35": "xhigh_po"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
# the implant that makes each kind of poly resistor
RESISTOR_MARK = {"high_po": "rpm", "xhigh_po": "urpm"}

# transistor geometry
END = 0.29          # outer source or drain, contact to gate 0.06
INNER = 0.28        # inner source or drain, contact to gate 0.055
ENDCAP = 0.13
BAR_GAP = 0.23      # diffusion to the gate bar
BAR = 0.27
TRACK = 0.26
PITCH = 0.40        # met1 track pitch in a channel
GAP = 0.34          # diffusion to diffusion in a row
LVT_GAP = 0.60      # an lvt device beside a standard one

# a transistor in a well of its own, tapped at its left
TAP_WIDTH = 0.41
TAP_GAP = 0.40      # tap to the device's diffusion
WELL_OVER = 0.18    # well beyond the tap and the diffusion
WELL_SPACE = 1.50   # well to another well, above the 1.27 rule so that the merge keeps them apart
WELL_TO_N = 0.50    # well to n diffusion

# poly resistors
HEAD = 2.16         # contact head at each end of a segment
RES_SPACE = 0.48    # resistor poly to any other poly
MARK_SPACE = 1.50   # resistor poly of one implant to that of the other
MARK_WIDTH = 1.30   # least width of a resistor implant, 1.27 and a grid step or two
RES_MARGIN = 0.80   # resistor poly to the slabs beside it


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# schematic
@dataclass
class Device:
    name: str
    kind: str
    nets: list
    w: float
    l: float
    m: int
    placed: int = 0


def read_schematic(path):
    """Subcircuits of a SPICE file as {name: (ports, [words])}"""
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    circuits, inside = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = circuits[words[1]] = (words[2:], [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            inside[1].append(words)
    return circuits


def flatten(circuits, name, prefix="", nets=None):
    """Every device below name, with hierarchical names and nets"""
    ports, lines = circuits[name]
    bound = dict(zip(ports, nets or ports))
    devices = {}
    for words in lines:
        values = dict(word.lower().split("=") for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        here = [bound.get(word, prefix + word) for word in plain[1:-1]]
        model = plain[-1]
        if model in circuits:
            devices.update(flatten(circuits, model, f"{prefix}{plain[0]}/", here))
        elif model in MODELS or model == MIM:
            kind = MODELS.get(model, "mim")
            # A kit resistor's width is in its name (0p35 is 0.35 um).
            default = model.rsplit("_", 1)[1].replace("p", ".") if kind in RESISTOR_MARK else None
            width = float(values.get("w", default))
            device = Device(prefix + plain[0], kind, here, width, float(values["l"]), int(values.get("m", 1)))
            if kind in RESISTOR_MARK and device.m != 1:
                raise SystemExit(f"dco_core layout: {device.name} has m={device.m}; resistors are drawn in series only")
            devices[device.name] = device
        else:
            raise SystemExit(f"dco_core layout: {prefix}{plain[0]} ({model}) is no kit device that this layout draws")
    return devices


# drawing
class Drawing:
    def __init__(self):
        self.cell = gdstk.Cell("dco_core")
        self.merged = {"nsdm": [], "psdm": [], "nwell": [], "lvtn": [], "npc": []}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if layer in self.merged:
            self.merged[layer].append(gdstk.rectangle((x0, y0), (x1, y1)))
            return
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYER[layer]))

    def label(self, layer, net, x, y):
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many square cuts as fit in the box, centred"""
        for x in spread(x0, x1, size, space):
            for y in spread(y0, y1, size, space):
                self.box(layer, x, y, x + size, y + size)

    def finish(self):
        """Merge the implants and wells, closing gaps under their spacing rules"""
        for layer, close in (("nsdm", 0.19), ("psdm", 0.19), ("nwell", 0.64), ("lvtn", 0.19), ("npc", 0.135)):
            shapes = self.merged[layer]
            if not shapes:
                continue
            grown = gdstk.offset(shapes, close, join="miter", use_union=True)
            self.merged[layer] = gdstk.offset(grown, -close, join="miter", use_union=True)

        # Wells closer than their spacing merge here, so the stacks keep wells of two nets 2 um apart.
        # An n implant gives way to a p implant that it meets.
        self.merged["nsdm"] = gdstk.boolean(self.merged["nsdm"], self.merged["psdm"], "not")
        for layer, shapes in self.merged.items():
            for shape in shapes:
                shape.layer, shape.datatype = LAYER[layer]
                self.cell.add(shape)
        return self.cell


def spread(start, end, size, space):
    count = int((end - start + space + 1e-9) // (size + space))
    if count < 1:
        raise SystemExit(f"dco_core layout: no {size} um cut fits between {start:.3f} and {end:.3f}")
    span = count * size + (count - 1) * space
    first = snap(start + (end - start - span) / 2)
    return [snap(first + n * (size + space)) for n in range(count)]


def via_stack(draw, x, y, low, high):
    """Vias from one metal up to another at (x, y), each metal on a pad that holds its vias"""
    order = ["met1", "met2", "met3", "met4"]
    cuts = {"met1": ("via", 0.15), "met2": ("via2", 0.20), "met3": ("via3", 0.20)}
    # half sizes (x, y) of the pad on each metal under or over each cut
    pads = {("via", "met1"): (0.13, 0.16), ("via", "met2"): (0.13, 0.16), ("via2", "met2"): (0.14, 0.185),
            ("via2", "met3"): (0.25, 0.25), ("via3", "met3"): (0.25, 0.25), ("via3", "met4"): (0.25, 0.25)}
    metals = order[order.index(low):order.index(high) + 1]
    for lower in metals[:-1]:
        layer, size = cuts[lower]
        draw.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for metal in metals:
        near = []
        if metal != metals[-1]:
            near.append(pads[cuts[metal][0], metal])
        if metal != metals[0]:
            near.append(pads[cuts[order[order.index(metal) - 1]][0], metal])
        half_x, half_y = max(pad[0] for pad in near), max(pad[1] for pad in near)
        draw.box(metal, x - half_x, y - half_y, x + half_x, y + half_y)


# transistors and the channels that wire them
@dataclass
class Piece:
    device: Device
    fingers: int
    x: float = 0.0
    rename: dict = field(default_factory=dict)
    island: bool = False
    tapped: bool = True

    @property
    def width(self):
        return 2 * END + self.fingers * self.device.l + (self.fingers - 1) * INNER

    @property
    def tap_x(self):
        return self.x - TAP_GAP - TAP_WIDTH

    def finger_x(self, index):
        return self.x + END + index * (self.device.l + INNER)

    def column_x(self, index):
        return self.x + END / 2 if index == 0 else self.finger_x(index - 1) + self.device.l + INNER / 2


@dataclass
class Channel:
    side: int
    stubs: list = field(default_factory=list)
    links: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    count: int = 0
    edge: float = 0.0
    spans: dict = field(default_factory=dict)

    def assign(self):
        """One track for each net, nets that do not overlap sharing one, by the left-edge rule"""
        reach = {}
        for net, x, _ in self.stubs:
            reach.setdefault(net, []).append(x)
        for net, xs in self.links.items():
            reach.setdefault(net, []).extend(xs)
        ends = []
        for net, xs in sorted(reach.items(), key=lambda item: (min(item[1]), item[0])):
            left, right = min(xs) - 0.25, max(xs) + 0.25
            free = next((index for index, end in enumerate(ends) if end + 0.30 <= left), None)
            if free is None:
                ends.append(right)
                free = len(ends) - 1
            ends[free] = right
            self.tracks[net] = free
            self.spans[net] = (left, right)
        self.count = len(ends)

    @property
    def nets(self):
        return {net for net, _, _ in self.stubs}

    @property
    def height(self):
        return PITCH * self.count - (PITCH - TRACK) if self.count else 0.0

    def track_y(self, net):
        return snap(self.edge + self.side * (TRACK / 2 + PITCH * self.tracks[net]))

    def draw(self, draw):
        for net, (left, right) in self.spans.items():
            y = self.track_y(net)
            draw.box("met1", left, y - TRACK / 2, right, y + TRACK / 2)
        for net, x, start in self.stubs:
            y = self.track_y(net)
            draw.box("li", x - 0.085, start, x + 0.085, y + self.side * 0.085)
            draw.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)


class Row:
    """Transistors of one type side by side, gates to the channel on one side and sources and
    drains to the channel on the other"""

    def __init__(self, kind, up=True, end=None):
        self.kind, self.up = kind, up
        self.in_nwell = kind != "n"
        self.pieces, self.x, self.moved = [], 0.0, False
        self.y = 0.0
        self.end = ROW_END if end is None else end
        self.source_channel = Channel(-1 if up else 1)
        self.gate_channel = Channel(1 if up else -1)

    def lead(self, device, gap=GAP, island=False, shared=False, last=None):
        """Room that the next piece needs before its diffusion, after last or else the row's last piece"""
        if last is None and self.pieces and not self.moved:
            last = self.pieces[-1]
        if shared and not (last and last.island):
            raise SystemExit(f"dco_core layout: {device.name} has no island before it to share")
        if last is None:
            return TAP_GAP + TAP_WIDTH if island else 0.0
        space = max(gap, LVT_GAP if last.device.kind.endswith("lvt") != device.kind.endswith("lvt") else gap)
        if shared:
            return space
        if island and last.island:
            space = WELL_SPACE + 2 * WELL_OVER
        elif island or last.island:
            space = max(space, WELL_TO_N + WELL_OVER)
        return space + (TAP_GAP + TAP_WIDTH if island else 0.0)

    def room(self, device, gap=GAP, island=False):
        """How many more fingers of device fit before the row's end"""
        left = self.x + self.lead(device, gap, island) + (WELL_OVER if island else 0.0)
        return max(0, int((self.end - left - 2 * END + INNER + 1e-9) // (device.l + INNER)))

    def fits(self, devices, island=False):
        """Whether devices fit whole and side by side before the row's end, the first as an island and
        the rest in its well if asked"""
        x, last = self.x, None
        for index, device in enumerate(devices):
            piece = Piece(device, device.m - device.placed, island=island)
            x += self.lead(device, island=island, shared=island and index > 0, last=last) + piece.width
            last = piece
        return x + (WELL_OVER if island else 0.0) <= self.end + 1e-9

    def add(self, device, fingers=None, gap=GAP, rename=None, island=False, shared=False):
        """Place a piece; shared puts it in the well of the island just before it, which taps both"""
        fingers = fingers or device.m - device.placed
        if device.placed + fingers > device.m:
            raise SystemExit(f"dco_core layout: {device.name} placed {device.placed + fingers} times, has m={device.m}")
        island = island or shared
        self.x += self.lead(device, gap, island, shared)
        self.moved = False
        piece = Piece(device, fingers, self.x, rename or {}, island, not shared)
        if piece.x + piece.width + (WELL_OVER if island else 0.0) > self.end + 1e-9:
            raise SystemExit(f"dco_core layout: {device.name} reaches {piece.x + piece.width:.3f}, past the row's end "
                             f"at {self.end:.3f}; split the row")
        device.placed += fingers
        self.pieces.append(piece)
        self.x += piece.width
        return piece

    def move(self, x):
        if self.pieces and x < self.x + GAP:
            raise SystemExit(f"dco_core layout: {self.pieces[-1].device.name} reaches past {x:.3f}")
        self.x, self.moved = x, True

    @property
    def tallest(self):
        return max(piece.device.w for piece in self.pieces)

    def piece(self, name):
        return next(piece for piece in self.pieces if piece.device.name == name)

    def stubs(self):
        """Register every terminal's stub with the two channels (rows are placed at y = 0 first)"""
        for piece in self.pieces:
            drain, gate, source, body = (piece.rename.get(net, net) for net in piece.device.nets[:4])
            w = piece.device.w
            bottom, _ = contact_span(w)
            for index in range(piece.fingers + 1):
                net = source if index % 2 == 0 else drain
                self.source_channel.stubs.append((net, piece.column_x(index), bottom - 0.08))
            if piece.island and piece.tapped:
                self.source_channel.stubs.append((body, piece.tap_x + TAP_WIDTH / 2, bottom - 0.08))
            middle = piece.fingers // 2
            self.gate_channel.stubs.append((gate, piece.finger_x(middle) + piece.device.l / 2, w + BAR_GAP + 0.05 - 0.08))

    def extent(self):
        """(below, above) the row's base line, channels included"""
        low = 0.22 + self.source_channel.height
        high = self.tallest + 0.62 + self.gate_channel.height
        return (low, high) if self.up else (high, low)

    def place(self, y):
        self.y = y
        sign = 1 if self.up else -1
        self.source_channel.edge = y - sign * 0.22
        self.gate_channel.edge = y + sign * (self.tallest + 0.62)
        for channel in (self.source_channel, self.gate_channel):
            channel.stubs = [(net, x, snap(y + sign * start)) for net, x, start in channel.stubs]

    def draw(self, draw):
        sign = 1 if self.up else -1

        def box(layer, x0, y0, x1, y1):
            draw.box(layer, x0, self.y + sign * y0, x1, self.y + sign * y1)

        for piece in self.pieces:
            device, w, l = piece.device, piece.device.w, piece.device.l
            x0, x1 = piece.x, piece.x + piece.width
            box("diff", x0, 0, x1, w)
            implant = "nsdm" if device.kind.startswith("n") else "psdm"
            box(implant, x0 - 0.125, -0.125, x1 + 0.125, w + 0.125)
            if device.kind.endswith("lvt"):
                box("lvtn", x0 - 0.18, -0.18, x1 + 0.18, w + 0.18)

            # draw the gates and their bar
            middle = piece.finger_x(piece.fingers // 2) + l / 2
            for index in range(piece.fingers):
                left = piece.finger_x(index)
                box("poly", left, -ENDCAP, left + l, w + BAR_GAP + BAR)
            box("poly", min(piece.finger_x(0), middle - 0.165), w + BAR_GAP,
                max(piece.finger_x(piece.fingers - 1) + l, middle + 0.165), w + BAR_GAP + BAR)
            contact = (middle - 0.085, w + BAR_GAP + 0.05, middle + 0.085, w + BAR_GAP + 0.22)
            box("licon", *contact)
            # Grow the nitride cut 0.1 um round the contact, which takes it 0.05 um below the bar. Its lower
            # edge then stays 0.18 um from the gate, beyond the 0.09 um that the gate needs.
            box("npc", contact[0] - 0.1, contact[1] - 0.1, contact[2] + 0.1, contact[3] + 0.1)

            # contact the sources and drains
            bottom, top = contact_span(w)
            for index in range(piece.fingers + 1):
                x = piece.column_x(index)
                for y in spread(bottom, top, 0.17, 0.17):
                    box("licon", x - 0.085, y, x + 0.085, y + 0.17)
                box("li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)

            # tap the device's own well, or carry on the well of the island before it
            if piece.island and not piece.tapped:
                box("nwell", x0 - WELL_OVER, -WELL_OVER, x1 + WELL_OVER, w + WELL_OVER)
            elif piece.island:
                tap = piece.tap_x
                box("tap", tap, 0, tap + TAP_WIDTH, w)
                box("nsdm", tap - 0.125, -0.125, tap + TAP_WIDTH + 0.125, w + 0.125)
                for y in spread(bottom, top, 0.17, 0.17):
                    box("licon", tap + 0.12, y, tap + 0.29, y + 0.17)
                box("li", tap + 0.12, bottom - 0.08, tap + 0.29, top + 0.08)
                box("nwell", tap - WELL_OVER, -WELL_OVER, x1 + WELL_OVER, w + WELL_OVER)
        for channel in (self.source_channel, self.gate_channel):
            channel.draw(draw)


def contact_span(w):
    """Lowest and highest edge of a source or drain's contact column"""
    count = int((w - 0.12 + 0.17 + 1e-9) // 0.34)
    span = count * 0.34 - 0.17
    bottom = snap((w - span) / 2)
    return bottom, snap(bottom + span)


class TapStrip:
    """A contacted tap across a stack, under a met1 rail of its supply"""

    def __init__(self, kind, net, x0, x1):
        self.kind, self.net, self.x0, self.x1 = kind, net, x0, x1
        self.in_nwell = kind == "n"
        self.y = 0.0

    def extent(self):
        return 0.2, 0.61

    def place(self, y):
        self.y = y

    def track_y(self, net):
        if net != self.net:
            raise SystemExit(f"dco_core layout: a link of {net} lands on the {self.net} rail")
        return snap(self.y + 0.205)

    def draw(self, draw):
        x0, x1, y = self.x0, self.x1, self.y
        draw.box("tap", x0, y, x1, y + 0.41)
        draw.box("psdm" if self.kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
        places = spread(x0 + 0.12, x1 - 0.12, 0.17, 0.17)
        for x in places:
            draw.box("licon", x, y + 0.12, x + 0.17, y + 0.29)
        draw.box("li", places[0] - 0.08, y + 0.12, places[-1] + 0.25, y + 0.29)
        for x in spread(places[0], places[-1] + 0.17, 0.17, 0.19):
            draw.box("mcon", x, y + 0.12, x + 0.17, y + 0.29)
        draw.box("met1", places[0] - 0.08, y + 0.04, places[-1] + 0.25, y + 0.37)


class Space:
    """Room between two wells of different nets"""
    in_nwell = False

    def __init__(self, height):
        self.height = height

    def extent(self):
        return 0.0, self.height

    def place(self, y):
        pass

    def draw(self, draw):
        pass


# poly resistors
class Resistors:
    """Straight poly resistor segments one above another, each string joined in met1 at alternate ends.
    Both ends of a string come out as terminals, with met1 drawn toward the links that reach them."""
    in_nwell = False

    def __init__(self, strings, x0):
        self.x0, self.y = x0, 0.0
        self.segments, self.terminals, self.bridges, self.links = [], {}, [], {}
        offset, kind = 0.0, None
        for string in strings:
            for index, (device, start, finish) in enumerate(string):
                if kind is not None:
                    offset += RES_SPACE if device.kind == kind else MARK_SPACE
                kind = device.kind
                device.placed += 1
                self.segments.append((device, snap(offset)))
                offset += device.w

                # Even segments run from left to right, odd ones back.
                side = "right" if index % 2 == 0 else "left"
                if index == 0:
                    self.terminal(start, "left", len(self.segments) - 1)
                if index == len(string) - 1:
                    self.terminal(finish, side, len(self.segments) - 1)
                else:
                    self.bridges.append((side, len(self.segments) - 1, finish))
        self.height = offset

    def terminal(self, net, side, segment):
        if net in self.terminals:
            raise SystemExit(f"dco_core layout: {net} ends two resistor strings")
        self.terminals[net] = (side, segment)

    def extent(self):
        return RES_MARGIN, self.height + RES_MARGIN

    def place(self, y):
        self.y = y

    def head(self, segment, side):
        """(x0, x1, y centre) of a segment's contact head"""
        device, offset = self.segments[segment]
        x1 = self.x0 + device.l + 2 * HEAD
        y = self.y + offset + device.w / 2
        return (self.x0, self.x0 + HEAD, y) if side == "left" else (x1 - HEAD, x1, y)

    def track_y(self, net):
        side, segment = self.terminals[net]
        return snap(self.head(segment, side)[2])

    @property
    def right(self):
        return self.x0 + max(device.l for device, _ in self.segments) + 2 * HEAD

    def draw(self, draw):
        for segment, (device, offset) in enumerate(self.segments):
            y0 = self.y + offset
            x1 = self.x0 + device.l + 2 * HEAD
            draw.box("poly", self.x0, y0, x1, y0 + device.w)
            draw.box("polyres", self.x0 + HEAD, y0, x1 - HEAD, y0 + device.w)
            draw.box("psdm", self.x0 - 0.11, y0 - 0.11, x1 + 0.11, y0 + device.w + 0.11)
            draw.box("npc", self.x0 - 0.095, y0 - 0.095, x1 + 0.095, y0 + device.w + 0.095)
            for side in ("left", "right"):
                left, right, y = self.head(segment, side)
                draw.box("licon", left + 0.08, y - 0.095, right - 0.08, y + 0.095)
                draw.box("li", left, y0, right, y0 + device.w)
                for x in spread(left + 0.09, right - 0.09, 0.17, 0.19):
                    draw.box("mcon", x, y - 0.085, x + 0.17, y + 0.085)
                draw.box("met1", left + 0.03, y - TRACK / 2, right - 0.03, y + TRACK / 2)

        # cover each run of one kind with its implant
        runs = []
        for device, offset in self.segments:
            if runs and runs[-1][0] == device.kind:
                runs[-1][2] = offset + device.w
            else:
                runs.append([device.kind, offset, offset + device.w])
        # A run of one segment gets its implant widened to the implant's least width.
        for kind, low, high in runs:
            grow = max(0.2, (MARK_WIDTH - (high - low)) / 2)
            draw.box(RESISTOR_MARK[kind], self.x0 - 0.2, self.y + low - grow, self.right + 0.2, self.y + high + grow)

        # join the strings and bring the terminals out
        # Each joint is labelled with its schematic name, which the extraction keeps for the merged netlist.
        for side, segment, net in self.bridges:
            left, right, low = self.head(segment, side)
            high = self.head(segment + 1, side)[2]
            draw.box("met1", left + 0.03, low - TRACK / 2, right - 0.03, high + TRACK / 2)
            draw.label("met1", net, (left + right) / 2, (low + high) / 2)
        for net, (side, segment) in self.terminals.items():
            left, right, y = self.head(segment, side)
            for x in self.links.get(net, []):
                draw.box("met1", min(x - 0.25, left + 0.03), y - TRACK / 2, max(x + 0.25, right - 0.03), y + TRACK / 2)


def resistor_strings(devices):
    """The poly resistors as strings in series, each [(device, start net, finish net)] from one end to the other.
    A net joins two segments of a string when nothing else touches it."""
    resistors = [device for device in devices.values() if device.kind in RESISTOR_MARK]
    touches = collections.Counter(net for device in devices.values()
                                  for net in (device.nets[:2] if device.kind in RESISTOR_MARK else device.nets))
    ends = collections.defaultdict(list)
    for device in resistors:
        for net in device.nets[:2]:
            ends[net].append(device)
    joints = {net for net, found in ends.items() if len(found) == 2 and touches[net] == 2}

    strings, used = [], set()
    for first in resistors:
        free = [net for net in first.nets[:2] if net not in joints]
        if first.name in used or not free:
            continue
        string, device, start = [], first, free[0]
        while True:
            finish = device.nets[1] if device.nets[0] == start else device.nets[0]
            string.append((device, start, finish))
            used.add(device.name)
            if finish not in joints:
                break
            device = next(other for other in ends[finish] if other is not device)
            start = finish
        if len({device.kind for device, _, _ in string}) > 1:
            raise SystemExit(f"dco_core layout: the string from {first.name} mixes kinds of resistor")
        strings.append(string)
    if missing := [device.name for device in resistors if device.name not in used]:
        raise SystemExit(f"dco_core layout: {', '.join(missing)} form a loop of resistors")
    return sorted(strings, key=lambda string: list(RESISTOR_MARK).index(string[0][0].kind))


class Stack:
    """Rows and tap strips from the bottom up, each row with its two channels"""

    def __init__(self, slabs, x0, x1, y=0.0, gap=0.3):
        self.slabs, self.x0, self.x1, self.y, self.gap = slabs, x0, x1, y, gap
        self.top = y

    def assign(self):
        for slab in self.slabs:
            if isinstance(slab, Row):
                slab.source_channel.assign()
                slab.gate_channel.assign()

    def place(self):
        cursor = self.y
        self.bounds = []
        for slab in self.slabs:
            below, above = slab.extent()
            slab.place(snap(cursor + below))
            self.bounds.append((cursor, cursor + below + above))
            cursor = snap(cursor + below + above + self.gap)
        self.top = cursor - self.gap

    def draw(self, draw):
        # cover each run of p slabs with well, to half way across the gaps
        run = None
        for (low, high), slab in zip(self.bounds, self.slabs):
            if slab.in_nwell and run is None:
                run = low - self.gap / 2
            if not slab.in_nwell and run is not None:
                draw.box("nwell", self.x0 - 0.3, run, self.x1 + 0.3, low - self.gap / 2)
                run = None
        if run is not None:
            draw.box("nwell", self.x0 - 0.3, run, self.x1 + 0.3, self.bounds[-1][1] + self.gap / 2)
        for slab in self.slabs:
            slab.draw(draw)


class Jumper:
    """A met3 strap that joins two met2 links of one net, at a height chosen once both stacks are placed"""

    def __init__(self, net):
        self.net, self.y, self.ends = net, None, []

    def track_y(self, net):
        return self.y

    def settle(self, taken):
        """The height nearest the middle of the links' overlap that clears their vias and the other straps"""
        if len(self.ends) != 2:
            raise SystemExit(f"dco_core layout: the strap of {self.net} has {len(self.ends)} links, not two")
        spans = [[place.track_y(self.net) for place in places if place is not self] for _, places in self.ends]
        vias = [y for heights in spans for y in heights]
        low, high = max(min(heights) for heights in spans), min(max(heights) for heights in spans)
        middle = (low + high) / 2
        for step in range(4000):
            y = snap(middle + (step + 1) // 2 * 0.1 * (1 if step % 2 else -1))
            if all(abs(y - via) >= 0.7 for via in vias) and all(abs(y - other) >= 1.0 for other in taken):
                self.y = y
                return y
        raise SystemExit(f"dco_core layout: no room for the strap of {self.net}")

    def draw(self, draw):
        xs = [x for x, _ in self.ends]
        for x in xs:
            via_stack(draw, x, self.y, "met2", "met3")
        draw.box("met3", min(xs), self.y - 0.2, max(xs), self.y + 0.2)


class Links:
    """met2 verticals that join one net's tracks and rails at one x"""

    def __init__(self):
        self.items = []

    def add(self, net, x, *places):
        for place in places:
            if isinstance(place, (Channel, Resistors)):
                place.links.setdefault(net, []).append(x)
            if isinstance(place, Jumper):
                place.ends.append((snap(x), places))
        self.items.append((net, snap(x), places))

    def reach(self, net, x, channel):
        """Extend a net's track to x without a via there, for a label or a wire"""
        channel.links.setdefault(net, []).append(x)

    def draw(self, draw):
        verticals = []
        for net, x, places in self.items:
            heights = [place.track_y(net) for place in places]
            draw.box("met2", x - 0.13, min(heights) - 0.16, x + 0.13, max(heights) + 0.16)
            verticals.append((x, min(heights) - 0.16, max(heights) + 0.16, net))
            for place, y in zip(places, heights):
                if not isinstance(place, Jumper):
                    draw.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

        # check that no two nets' verticals touch
        verticals.sort()
        for index, (x, low, high, net) in enumerate(verticals):
            for other_x, other_low, other_high, other in verticals[index + 1:]:
                if other_x - x >= 0.4:
                    break
                if other != net and other_low < high + 0.14 and low < other_high + 0.14:
                    raise SystemExit(f"dco_core layout: the links of {net} and {other} at x = {x:.3f} and "
                                     f"{other_x:.3f} overlap")


# ring
TILE = 27.5
UNIT = 2.25          # band capacitor side
UNIT_GAP = 0.84      # capacitors of one bank
BANK_GAP = 1.50      # capacitors of two banks, 1.34 from the other plate
TAB = 0.74           # plate below the bottom row, for its vias
IN_X, OUT_X, TAP_X = 9.5, 13.5, 16.8   # links of a stage's input, output and tap in its tile


def ring(devices, links):
    """Three stage tiles side by side, each with its bank above it. The tiles are alike, so the node that
    closes the ring is the one that runs two tiles."""
    width = 3 * TILE
    rows = {name: Row(kind, up, end=width - 0.5) for name, kind, up in (
        ("head", "plvt", False), ("up", "plvt", False), ("down", "n", True), ("foot", "n", True),
        ("switch_a", "n", True), ("switch_b", "n", True))}
    for stage in range(3):
        tile, name = stage * TILE, f"XSTAGE{stage}/"
        before = f"node{(stage + 2) % 3}"
        # The input's tracks are the tile's own, joined to the stage before by a wire of their own.
        entry = {before: f"{before}~in"}

        def part(row, device, x=None, **options):
            if x is not None:
                rows[row].move(tile + x)
            return rows[row].add(devices[name + device], **options)

        part("head", "XHEAD", 1.9)
        part("head", "XHEADF")
        part("up", "XUP", 9.0, rename=entry)
        part("up", "XTAPP")
        part("down", "XDOWN", 9.0, rename=entry)
        part("down", "XTAPN")
        part("down", "XHALT")
        part("foot", "XFOOT", 1.9)
        part("foot", "XFOOTF")
        part("switch_a", "XSW5", 2.0)
        part("switch_a", "XSW4")
        part("switch_b", "XSW3", 2.0)
        for device in ("XSW2", "XSW1", "XSW0", "XCO0", "XCO1", "XCO2", "XCO3", "XCO4", "XCO5"):
            part("switch_b", device)
    for row in rows.values():
        row.stubs()
    taps = [TapStrip("n", "vdd", 0.5, width - 0.5), TapStrip("n", "vdd", 0.5, width - 0.5),
            TapStrip("p", "vss", 0.5, width - 0.5), TapStrip("p", "vss", 0.5, width - 0.5)]
    stack = Stack([taps[0], rows["head"], rows["up"], taps[1], taps[2], rows["down"], rows["foot"], taps[3],
                   rows["switch_a"], rows["switch_b"]], 0.5, width - 0.5)
    rows["taps"] = taps

    # join the nets of each tile
    for stage in range(3):
        tile, name = stage * TILE, f"XSTAGE{stage}/"
        node, before = f"node{stage}", f"node{(stage + 2) % 3}"
        links.add(name + "top", tile + 11.5, rows["head"].source_channel, rows["up"].source_channel)
        links.add(node, tile + OUT_X, rows["up"].gate_channel, rows["up"].source_channel, rows["down"].source_channel,
                  rows["down"].gate_channel, rows["switch_b"].source_channel)
        links.add(f"{before}~in", tile + IN_X, rows["up"].gate_channel, rows["down"].gate_channel)
        links.add(name + "bot", tile + 10.5, rows["down"].source_channel, rows["foot"].source_channel)
        links.add(f"ck{stage}", tile + TAP_X, rows["up"].source_channel, rows["down"].source_channel)
        links.add("vdd", tile + 1.0, taps[0], rows["head"].source_channel, rows["up"].source_channel, taps[1])
        links.add("vss", tile + 1.0, taps[2], rows["down"].source_channel, rows["foot"].source_channel, taps[3],
                  rows["switch_a"].source_channel, rows["switch_b"].source_channel)
    return stack, rows


def bank_columns():
    """Left edge of each capacitor column in a tile; banks 5, 4, 3 and the stacked 2, 1, 0"""
    edges, x = [], 0.82
    for column in range(8):
        edges.append(snap(x))
        x += UNIT + (BANK_GAP if column in (3, 5, 6) else UNIT_GAP)
    return edges


def bank_units():
    """(bank, column, bottom edge over the lowest row) of every capacitor in a tile"""
    units = []
    for column in range(8):
        bank = 5 if column < 4 else 4 if column < 6 else 3 if column == 6 else None
        if bank is not None:
            units += [(bank, column, row * (UNIT + UNIT_GAP)) for row in range(8)]
    # Banks 2, 1, 0 share the last column, 2.1 um apart so that each upper plate has room for its vias.
    y = 0.0
    for bank in (0, 1, 2):
        for _ in range(2 ** bank):
            units.append((bank, 7, snap(y)))
            y += UNIT + UNIT_GAP
        y += 2.1 - UNIT_GAP
    return units


PLATE_X = {5: 4.0, 4: 16.6, 3: 21.3, 0: 24.55, 1: 25.25, 2: 25.95}


def bank(draw, devices, stage, y0):
    """Band capacitors of one stage: plates on met3, tops through via3 to met4 strips that meet in a bar below"""
    tile, name = stage * TILE, f"XSTAGE{stage}/"
    columns = bank_columns()
    units = bank_units()
    plates = {}
    for number, column, y in units:
        capacitor = devices[f"{name}XCAP{number}"]
        capacitor.placed += 1
        x = tile + columns[column]
        draw.box("capm", x, y0 + y, x + UNIT, y0 + y + UNIT)
        draw.cuts("via3", x + 0.8, y0 + y + 0.8, x + UNIT - 0.8, y0 + y + UNIT - 0.8, 0.2, 0.2)
        low = plates.setdefault(number, [x, y0 + y, x + UNIT, y0 + y + UNIT])
        plates[number] = [min(low[0], x), min(low[1], y0 + y), max(low[2], x + UNIT), max(low[3], y0 + y + UNIT)]
    for number, (x0, y_low, x1, y_high) in plates.items():
        draw.box("met3", x0 - 0.14, y_low - TAB, x1 + 0.14, y_high + 0.14)
        via_stack(draw, tile + PLATE_X[number], y_low - 0.49, "met2", "met3")
    for column, x in enumerate(columns):
        top = max(y for _, at, y in units if at == column) + UNIT
        draw.box("met4", tile + x + 0.625, y0 - 2.0, tile + x + 1.625, y0 + top - 0.3)
    draw.box("met4", tile + columns[0] + 0.625, y0 - 2.0, tile + columns[-1] + 1.625, y0 - 1.0)


# bias, fine DAC and the control inputs
ROW_START, ROW_END = 1.0, 82.0
INPUTS = [(f"XSELN{bit}", f"XSELP{bit}") for bit in range(6)] + [("XENN", "XENP"), ("XPUPN", "XPUPP")] + \
    [(f"XPW{bit}N", f"XPW{bit}P") for bit in range(4)]
STEER_N = ["XTRUEN", "XPASSN", "XONN1", "XONN2", "XDUMPN1", "XDUMPN2"]
STEER_P = ["XTRUEP", "XPASSP", "XONP1", "XONP2", "XDUMPP1", "XDUMPP2"]
UNITS = [["XCELL7"], ["XCELL6"], ["XCELL5"], ["XCELL4"], ["XCELL3"], ["XCELL2"], ["XCELL1"], ["XCELL0"], ["XPCELL3"],
         ["XDACREF"], ["XDBIASP"], ["XDBLEED"], ["XPCELL2"], ["XPCELL1A", "XPCELL1B"],
         ["XPCELL0A", "XPCELL0B", "XPCELL0C", "XPCELL0D"]]
ARRAY_START = 5.5
ROW_UNITS = 32


def unit_rows(devices):
    """The unit array in rows of at most 32 fingers. A device that does not fit is split, but the units of
    a series stack keep to one row."""
    rows = [Row("p")]
    rows[0].move(ARRAY_START)
    for group in UNITS:
        for name in group:
            device = devices[name]
            while device.placed < device.m:
                room = ROW_UNITS - sum(piece.fingers for piece in rows[-1].pieces)
                needed = len(group) if len(group) > 1 else min(2, device.m - device.placed)
                if room < needed and name == group[0]:
                    rows.append(Row("p"))
                    rows[-1].move(ARRAY_START)
                    continue
                rows[-1].add(device, min(room, device.m - device.placed))
    return rows


def lower(devices, links):
    """The stack under the ring: the unit array at the bottom, farthest from the ring nodes, then the
    switches, the control inputs and the bias, which feeds vbp and vctrl up to the ring and the quiet
    reference to the filters beside the core"""
    units = unit_rows(devices)
    steer_lvt, steer_p, steer_n = Row("plvt"), Row("p"), Row("n", up=False)
    bias_n, follower, bias_p = Row("n"), Row("plvt"), Row("plvt", up=False)

    # place the control inputs and the eight steering slices
    slices = []
    for row in (steer_lvt, steer_p, steer_n, bias_n, follower, bias_p):
        row.move(ROW_START)
    for n_name, p_name in INPUTS:
        steer_n.add(devices[n_name])
        steer_p.add(devices[p_name])
    for bit in range(8):
        # N and P pieces are of one width, so the two rows stay in step
        steer_p.move(steer_n.x + GAP + 0.6)
        steer_n.move(steer_n.x + GAP + 0.6)
        slices.append(steer_n.x)
        steer_n.add(devices[f"XFINV{bit}N"])
        steer_p.add(devices[f"XFINV{bit}P"])
        for n_name, p_name in zip(STEER_N, STEER_P):
            steer_n.add(devices[f"XSTEER{bit}/{n_name}"])
            steer_p.add(devices[f"XSTEER{bit}/{p_name}"])

    # place the switches, proportional cells first
    for bit in range(4):
        for name in (f"XPON{bit}A", f"XPON{bit}B", f"XPDUMP{bit}A", f"XPDUMP{bit}B"):
            steer_lvt.add(devices[name])
    for bit in range(8):
        if steer_lvt.x + GAP < slices[bit] + 1.0:
            steer_lvt.move(slices[bit] + 1.0)
        steer_lvt.add(devices[f"XON{bit}"])
        steer_lvt.add(devices[f"XDUMP{bit}"])

    # place the bias
    for name in ("XDIODE", "XPBN", "XDBIASN", "XDTAIL", "XDINREF", "XDINFB", "XDMIRA", "XDMIRB", "XOFFCTL", "XDIODEQ",
                 "XPBNQ"):
        bias_n.add(devices[name])
    follower.add(devices["XDUMPF"])
    for name in ("XREF", "XMAIN", "XMAINQ", "XPBP", "XPBPQ", "XDLOADA", "XDLOADB", "XDUPA", "XDUPB", "XOFFREF",
                 "XOFFDAC", "XOFFVBP"):
        bias_p.add(devices[name])
    for row in units + [steer_lvt, steer_p, steer_n, bias_n, follower, bias_p]:
        row.stubs()

    def tap(kind, net):
        return TapStrip(kind, net, 0.5, ROW_END + 0.5)

    slabs, array_taps = [tap("n", "vdd")], []
    for index, row in enumerate(units):
        slabs.append(row)
        if index % 4 == 3 or index == len(units) - 1:
            array_taps.append(tap("n", "vdd"))
            slabs.append(array_taps[-1])
    taps = {name: tap(kind, net) for name, kind, net in (
        ("switch_vdd", "n", "vdd"), ("steer_vdd", "n", "vdd"), ("steer_vss", "p", "vss"), ("diode_vss", "p", "vss"),
        ("bias_vss", "p", "vss"),
        ("dump", "n", "dump"), ("follower_vss", "p", "vss"), ("bias_vdd", "n", "vdd"), ("top_vdd", "n", "vdd"))}
    # The follower's well is on dump, so p-taps on both sides and a space keep it off the vdd wells.
    # The switches are too tall for the array's taps alone to reach their far edge within 15 um, and
    # so are the long diodes of the bias row, which get a p-tap on their source side as well.
    slabs += [steer_lvt, taps["switch_vdd"], steer_p, taps["steer_vdd"], taps["steer_vss"], steer_n, taps["diode_vss"],
              bias_n, taps["bias_vss"], taps["dump"], follower, taps["follower_vss"], Space(0.6), taps["bias_vdd"], bias_p,
              taps["top_vdd"]]
    stack = Stack(slabs, 0.5, ROW_END + 0.5)
    rows = {"units": units, "steer_lvt": steer_lvt, "steer_p": steer_p, "steer_n": steer_n, "bias_n": bias_n,
            "follower": follower, "bias_p": bias_p, "array_taps": [slabs[0]] + array_taps, "taps": taps,
            "slices": slices}
    return stack, rows


# wiring between rows
LANES = ["vctrl", "enb", "en"] + [f"sel{bit}" for bit in range(6)] + [f"band{bit}" for bit in range(6)]
LANE_X = {net: snap(-0.6 - 0.5 * index) for index, net in enumerate(LANES)}
EDGE = snap(min(LANE_X.values()) - 0.6)
RIGHT = {"dump": 78.6, "dbias": 79.2, "iref_dac": 79.8, "vdd": 80.5, "vss": 81.2}
# links past the core's right edge, each joined by a met3 strap to its twin in the stack beside the core
SIDE_LINKS = {net: snap(ROW_END + 1.4 + 0.6 * index)
              for index, net in enumerate(["vbp_f", "vbn_f", "dacgate", "vbn_m", "vbp_m", "en", "enb", "fast"])}
CROSSING = ["vdd", "vss", "iref_dac", *SIDE_LINKS]


def channels_with(rows, net):
    """The channels of rows in which net has a stub"""
    return [channel for row in rows for channel in (row.source_channel, row.gate_channel) if net in channel.nets]


def wire(links, jumpers, ring_rows, low):
    """Every link between channels and rails, registered before the tracks are assigned"""
    n, p, lvt = low["steer_n"], low["steer_p"], low["steer_lvt"]
    bias_n, bias_p, follower, taps, units = low["bias_n"], low["bias_p"], low["follower"], low["taps"], low["units"]

    # bring the ring plates to their switches
    for stage in range(3):
        for number in range(6):
            places = ([ring_rows["switch_a"].source_channel] if number >= 4 else []) + [ring_rows["switch_b"].source_channel]
            links.add(f"XSTAGE{stage}/plate{number}", stage * TILE + PLATE_X[number], *places)

    # run lanes up the left side
    # The band, select and enable lines and vctrl reach the ring along its left edge, away from its nodes.
    switch_gates = {f"sel{bit}": ring_rows["switch_a" if bit >= 4 else "switch_b"].gate_channel for bit in range(6)}
    for bit in range(6):
        links.add(f"sel{bit}", LANE_X[f"sel{bit}"], n.source_channel, switch_gates[f"sel{bit}"])
        links.add(f"band{bit}", LANE_X[f"band{bit}"], n.gate_channel, ring_rows["switch_b"].gate_channel)
    links.add("enb", LANE_X["enb"], n.source_channel, bias_n.gate_channel, ring_rows["down"].gate_channel)
    links.add("en", LANE_X["en"], n.gate_channel, bias_p.gate_channel)
    links.add("vctrl", LANE_X["vctrl"], lvt.source_channel, bias_n.source_channel, bias_n.gate_channel,
              bias_p.source_channel, ring_rows["foot"].gate_channel)

    # join the control inputs, gates at the middle and outputs in the gap after each inverter
    proportional = {"prop_up", "prop_upb"} | {f"prop_w{bit}" for bit in range(4)} | {f"prop_w{bit}b" for bit in range(4)}
    for piece in n.pieces[:len(INPUTS)]:
        output, gate = piece.device.nets[:2]
        extra = [lvt.gate_channel] if gate in proportional else []
        links.add(gate, piece.x + 0.365, n.gate_channel, p.gate_channel, *extra)
        links.add(output, piece.x + 0.9, n.source_channel, p.source_channel, *extra)
        if output.startswith("prop") or gate.startswith("band") or gate == "en":
            links.reach(gate, EDGE, n.gate_channel)

    # join each steering slice
    for bit, x0 in enumerate(low["slices"]):
        name = f"XSTEER{bit}/"
        both = (n.source_channel, n.gate_channel, p.gate_channel, p.source_channel)
        # The fine bits' pins sit at their own slices: a track to the edge slowed their edges, and the
        # major carry then kicked the phase by three decisions.
        links.add(f"fine{bit}", x0 + 0.365, n.gate_channel, p.gate_channel)
        links.add(f"fineb{bit}", x0 + 0.9, *both)
        links.add(name + "fine", x0 + 1.97, *both)
        links.add(name + "finec", x0 + 3.04, *both)
        links.add(f"on_gate{bit}", x0 + 4.11, *both, lvt.gate_channel)
        links.add(f"dump_gate{bit}", x0 + 5.18, *both, lvt.gate_channel)
        links.add("vdd", x0 + 6.25, n.gate_channel, taps["steer_vdd"])
        links.add("vss", x0 + 6.8, p.gate_channel, taps["steer_vss"])

    # join the switches to the unit array
    def unit_channels(net):
        return [row.source_channel for row in units if any(net in piece.device.nets[:1] for piece in row.pieces)]

    for bit in range(8):
        links.add(f"cell{bit}", lvt.piece(f"XON{bit}").x - 0.17, lvt.source_channel, *unit_channels(f"cell{bit}"))
    for bit in range(4):
        links.add(f"pcell{bit}", lvt.piece(f"XPON{bit}B").x - 0.17, lvt.source_channel, *unit_channels(f"pcell{bit}"))
    links.add("dump", RIGHT["dump"], *unit_channels("dump"), lvt.source_channel, taps["dump"], follower.source_channel,
              bias_n.gate_channel)
    links.add("dbias", RIGHT["dbias"], *unit_channels("dbias"), bias_n.source_channel, bias_n.gate_channel)
    links.add("iref_dac", RIGHT["iref_dac"], *channels_with(units, "iref_dac"), bias_p.source_channel, jumpers["iref_dac"])
    links.reach("iref_dac", EDGE, bias_p.source_channel)
    links.add("dacgate", SIDE_LINKS["dacgate"], *channels_with(units, "dacgate"), jumpers["dacgate"])
    supplies = {"vdd": [*low["array_taps"], *(row.source_channel for row in units), taps["switch_vdd"],
                        p.source_channel, taps["steer_vdd"], taps["bias_vdd"], bias_p.source_channel, taps["top_vdd"],
                        *ring_rows["taps"][:2]],
                "vss": [taps["steer_vss"], n.source_channel, taps["diode_vss"], bias_n.source_channel, taps["bias_vss"],
                        follower.source_channel, taps["follower_vss"], *ring_rows["taps"][2:]]}
    for net, places in supplies.items():
        links.add(net, RIGHT[net], *places, jumpers[net])

    # join the bias
    links.add("iref_dco", bias_p.piece("XREF").x + 0.5, bias_p.source_channel, bias_p.gate_channel)
    links.reach("iref_dco", EDGE, bias_p.source_channel)
    links.add("vbp", bias_p.piece("XPBP").x + 0.54, bias_n.source_channel, bias_p.gate_channel,
              bias_p.source_channel, ring_rows["head"].gate_channel)
    links.add("dref", bias_p.piece("XDLOADA").x + 0.6, bias_n.source_channel, bias_p.gate_channel, bias_p.source_channel)
    links.add("dfb", bias_p.piece("XDLOADB").x + 0.6, bias_n.source_channel, bias_p.gate_channel, bias_p.source_channel)
    links.add("dgate", bias_p.piece("XDUPA").x + 0.6, bias_n.source_channel, follower.gate_channel, bias_p.source_channel)
    links.add("dmirror", bias_p.piece("XDUPB").x + 0.6, bias_n.source_channel, bias_n.gate_channel,
              bias_p.source_channel)

    # take the quiet reference, the enables and the ring's filtered gates to the filters beside the core
    for net in ("vbn_m", "vbp_m"):
        links.add(net, SIDE_LINKS[net], *channels_with([bias_n, bias_p], net), jumpers[net])
    links.add("en", SIDE_LINKS["en"], bias_p.gate_channel, jumpers["en"])
    links.add("enb", SIDE_LINKS["enb"], bias_n.gate_channel, jumpers["enb"])
    # fast has no gate in the core, so its pin's track runs straight across the inputs' gate channel.
    links.add("fast", SIDE_LINKS["fast"], n.gate_channel, jumpers["fast"])
    links.reach("fast", EDGE, n.gate_channel)
    links.add("vbp_f", SIDE_LINKS["vbp_f"], ring_rows["head"].gate_channel, jumpers["vbp_f"])
    links.add("vbn_f", SIDE_LINKS["vbn_f"], ring_rows["foot"].gate_channel, jumpers["vbn_f"])

    # join the filter and compensation capacitors, over the empty half of the bias
    links.add("vctrl", FILTER_X - 2.5, bias_n.gate_channel, bias_p.source_channel)
    links.add("vss", COMPENSATION_X - 2.0, taps["bias_vss"], taps["follower_vss"])
    links.add("dgate", COMPENSATION_X + 18.5, bias_n.source_channel, bias_p.source_channel)


FILTER_X, COMPENSATION_X = 38.0, 57.0


def capacitors(draw, devices, low):
    """The vctrl filter and the compensation capacitor: tops on met4, bottoms on one vss plate"""
    bottom = low["taps"]["bias_vss"].y + 1.0
    for name, x in (("XFILTER", FILTER_X), ("XDCOMP", COMPENSATION_X)):
        device = devices[name]
        device.placed += 1
        draw.box("capm", x, bottom, x + device.w, bottom + device.l)
        draw.cuts("via3", x + 0.5, bottom + 0.5, x + device.w - 0.5, bottom + device.l - 0.5, 0.2, 1.8)
        draw.box("met4", x, bottom, x + device.w, bottom + device.l)
    right = COMPENSATION_X + devices["XDCOMP"].w
    draw.box("met3", FILTER_X - 0.14, bottom - 0.14, right + 0.14, bottom + devices["XDCOMP"].l + 0.14)

    # bring the tops to their links and the plate to the vss link between the two
    middle = bottom + 4.0
    via_stack(draw, COMPENSATION_X - 2.0, middle, "met2", "met3")
    via_stack(draw, FILTER_X - 2.5, middle, "met2", "met4")
    draw.box("met4", FILTER_X - 2.75, middle - 0.5, FILTER_X + 0.5, middle + 0.5)
    via_stack(draw, COMPENSATION_X + 18.5, middle, "met2", "met4")
    draw.box("met4", right - 0.5, middle - 0.5, COMPENSATION_X + 18.75, middle + 0.5)


# filters beside the core
SIDE_CAPS_P = ["XCDAC", "XCP"]
SIDE_CAPS_N = ["XCN"]
SIDE_LOGIC_P = ["XFASTINVP", "XFASTDLYP", "XOFFBP", "XOFFBPM"]
# a switch and its canceller keep to one row
SIDE_LOGIC_N = ["XFASTINVN", "XFASTDLYN", ["XFASTP", "XFASTPX"], ["XFASTD", "XFASTDX"], "XOFFBN"]
# the switch whose body sits on its source, and its canceller in the same well
SIDE_ISLANDS = [["XFASTN", "XFASTNX"]]
SIDE_X0 = snap(max(SIDE_LINKS.values()) + 1.0)


def shift(row, dx):
    for piece in row.pieces:
        piece.x += dx
    for channel in (row.source_channel, row.gate_channel):
        channel.stubs = [(net, x + dx, start) for net, x, start in channel.stubs]
    row.x += dx
    row.end += dx


def beside(devices, links, jumpers):
    """The filter capacitors, the resistor strings and the switches that charge the filters, as a stack right
    of the core: the PMOS capacitors, then the resistors, then the NMOS capacitors with the switches nearest
    the resistors. A net that joins two channels runs on a link at the stack's left, or at its right for a
    string's far end."""
    strings = Resistors(resistor_strings(devices), 0.0)
    width = strings.right

    # fill rows with the gate capacitors, then the logic
    def fill(names, kind, logic, islands=()):
        rows = [Row(kind, end=width)]
        for name in names:
            device = devices[name]
            while device.placed < device.m:
                room = rows[-1].room(device)
                if room == 0:
                    rows.append(Row(kind, end=width))
                    continue
                rows[-1].add(device, min(room, device.m - device.placed))
        groups = [([entry] if isinstance(entry, str) else entry, False) for entry in logic]
        for group, island in groups + [(entry, True) for entry in islands]:
            parts = [devices[name] for name in group]
            if not rows[-1].fits(parts, island):
                rows.append(Row(kind, end=width))
            for index, device in enumerate(parts):
                rows[-1].add(device, island=island and index == 0, shared=island and index > 0)
        return rows

    p_rows = fill(SIDE_CAPS_P, "plvt", SIDE_LOGIC_P)
    n_rows = fill(SIDE_CAPS_N, "n", SIDE_LOGIC_N, SIDE_ISLANDS)
    rows = p_rows + n_rows
    for row in rows:
        row.stubs()

    # give each net that joins two places a link, the nets that cross from the core first
    places = collections.defaultdict(list)
    for row in rows:
        for channel in (row.source_channel, row.gate_channel):
            for net in sorted(channel.nets):
                places[net].append(channel)
    for net in strings.terminals:
        places[net].append(strings)
    far = [net for net, (side, _) in strings.terminals.items() if side == "right"]
    if crossing := [net for net in far if net in CROSSING]:
        raise SystemExit(f"dco_core layout: {crossing[0]} ends a resistor string on the side away from the core")
    shared = [net for net in places if len(places[net]) > 1 or net in CROSSING]
    near = [net for net in CROSSING if net in shared] + sorted(net for net in shared if net not in CROSSING + far)
    start = snap(SIDE_X0 + 0.5 + 0.6 * len(near) + 0.6)
    for row in rows:
        shift(row, start)
    strings.x0 = start
    right = snap(start + width)
    xs = {net: snap(SIDE_X0 + 0.5 + 0.6 * index) for index, net in enumerate(near)}
    xs |= {net: snap(right + 0.8 + 0.6 * index) for index, net in enumerate(net for net in far if net in shared)}

    # stack the rows between taps
    taps = []

    def tap(kind, net):
        taps.append(TapStrip(kind, net, SIDE_X0, right + 0.3))
        return taps[-1]

    slabs = [tap("n", "vdd")]
    for row in p_rows:
        slabs += [row, tap("n", "vdd")]
    slabs += [tap("p", "vss"), strings, tap("p", "vss")]
    for row in reversed(n_rows):
        slabs += [row, tap("p", "vss")]
    stack = Stack(slabs, SIDE_X0, right + 0.3)

    # join each net's places, and strap the nets from the core to their links there
    for net, x in xs.items():
        here = places[net] + [strip for strip in taps if strip.net == net]
        links.add(net, x, *here, *([jumpers[net]] if net in jumpers else []))
    return stack


PORTS_ON_TRACKS = [("band", 6), ("prop_w", 4)]


def main():
    devices = flatten(read_schematic(SCHEMATIC), "dco_core")
    draw, links = Drawing(), Links()
    jumpers = {net: Jumper(net) for net in CROSSING}
    ring_stack, ring_rows = ring(devices, links)
    low_stack, low = lower(devices, links)
    side_stack = beside(devices, links, jumpers)
    wire(links, jumpers, ring_rows, low)

    # assign the tracks, then stack the rows
    for stack in (low_stack, ring_stack, side_stack):
        stack.assign()
    low_stack.place()
    ring_stack.y = snap(low_stack.top + 0.6)
    ring_stack.place()
    side_stack.place()
    taken = []
    for jumper in jumpers.values():
        taken.append(jumper.settle(taken))
    for stack in (low_stack, ring_stack, side_stack):
        stack.draw(draw)
    links.draw(draw)
    for jumper in jumpers.values():
        jumper.draw(draw)

    # draw the banks, and bring the out node and the plates up to them
    bank_y = snap(ring_stack.top + 2.5)
    switches = ring_rows["switch_b"].source_channel
    for stage in range(3):
        tile, node = stage * TILE, f"node{stage}"
        bank(draw, devices, stage, bank_y)
        draw.box("met2", tile + OUT_X - 0.13, switches.track_y(node), tile + OUT_X + 0.13, bank_y - 1.7)
        via_stack(draw, tile + OUT_X, bank_y - 1.7, "met2", "met4")
        for number in range(6):
            net, x = f"XSTAGE{stage}/plate{number}", tile + PLATE_X[number]
            low_edge = bank_y + min(y for bank_number, _, y in bank_units() if bank_number == number)
            draw.box("met2", x - 0.13, switches.track_y(net), x + 0.13, low_edge - 0.49)

    # close the ring on met3
    # The closing node crosses the UP row, well away from the other two across the DOWN row, so that
    # the long wire does not couple to them.
    down_y = ring_rows["down"].y + 2.5
    up_y = ring_rows["up"].y - 2.5
    for stage in range(3):
        node = f"node{stage}"
        start, end = stage * TILE + OUT_X, ((stage + 1) % 3) * TILE + IN_X
        y = down_y if stage < 2 else up_y
        for x in (start, end):
            via_stack(draw, x, y, "met2", "met3")
        draw.box("met3", min(start, end), y - 0.2, max(start, end), y + 0.2)

    capacitors(draw, devices, low)

    # label the ports
    gates = low["steer_n"].gate_channel
    for stem, count in PORTS_ON_TRACKS:
        for bit in range(count):
            draw.label("met1", f"{stem}{bit}", EDGE + 0.15, gates.track_y(f"{stem}{bit}"))
    for net in ("prop_up", "en", "fast"):
        draw.label("met1", net, EDGE + 0.15, gates.track_y(net))
    for bit, x0 in enumerate(low["slices"]):
        draw.label("met1", f"fine{bit}", x0 + 0.365, gates.track_y(f"fine{bit}"))
    for net in ("iref_dco", "iref_dac"):
        draw.label("met1", net, EDGE + 0.15, low["bias_p"].source_channel.track_y(net))
    for stage in range(3):
        draw.label("met2", f"ck{stage}", stage * TILE + TAP_X, ring_rows["up"].source_channel.track_y(f"ck{stage}"))
    draw.label("met1", "vdd", 1.0, low["taps"]["top_vdd"].track_y("vdd"))
    draw.label("met1", "vss", 1.0, low["taps"]["steer_vss"].track_y("vss"))

    missing = [f"{device.name} ({device.placed} of {device.m})" for device in devices.values() if device.placed != device.m]
    if missing:
        raise SystemExit("dco_core layout: not drawn in full: " + ", ".join(missing))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("dco_core")
    cell = draw.finish()
    library.add(cell)
    library.write_gds(OUTPUT)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"dco_core layout: {len(devices)} devices in {x1 - x0:.1f} x {y1 - y0:.1f} um, {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
