# Valgap core layout

import os
import sys
from pathlib import Path

PDK_PYTHON = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(PDK_PYTHON), str(PDK_PYTHON / "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev PCells)

NPN_GDS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"

# Device sizes of the schematic
NPN_SIDE = 12                  # active units a side, ringed by dummies
Q2_SIDE = 4                    # Q2 block on the centroid
WIDE_W = 3.0                   # R1, R2 and trim units
R1_R2_L = 35.0
R1_UNITS = 8
TRIM_L = 8.8
NARROW_W = 1.0                 # R4, R5 and RDP units
R4_L = 108.0
R5_L = 100.0
R5_UNITS = 7
RDP_L = 100.0
RDP_UNITS = 21
MIRROR_W, MIRROR_L, MIRROR_NG = 24.0, 14.0, 4
CASCODE_W, CASCODE_L = 8.0, 6.0
BLEED_W, BLEED_L = 0.5, 100.0
PAIR_W, PAIR_L = 3.0, 60.0
SWITCH_W, SWITCH_L, SWITCH_NG = 360.0, 0.45, 36
PULL_W, PULL_L = 1.0, 0.5
CAP_PG, CAP_D1 = 32.0, 26.0

# Placement
GRID = 0.005
NPN_PITCH_X, NPN_PITCH_Y = 6.70, 7.11      # kit cell boxes abutted
NPN_LEFT, NPN_BOTTOM = 3.35, 3.33          # kit cell origin inside its box
WIDE_PITCH = WIDE_W + 1.0
NARROW_PITCH = NARROW_W + 1.0
TRACK_PITCH = 0.9                          # Metal2 link tracks beside a resistor row
SWITCH_PITCH = 33.0
BLOCK_GAP = 4.0
CHANNEL_PITCH = 2.0
CHANNEL_NETS = ["T0", "C1", "C2", "VB", "EQ1", "E", "VSS", "PG", "D1"]   # Metal4 tracks, bottom up
STRAP_W = 0.6
TIE_W = 1.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal2": (10, 0), "Metal2.pin": (10, 2), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Metal4.pin": (50, 2), "Via4": (66, 0), "Metal5": (67, 0),
    "EXTBlock": (111, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
CUT = 0.19
PAD = 0.38


def snap(value):
    return round(value / GRID) * GRID


def dbox(x1, y1, x2, y2):
    return pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


class Core:
    """The top cell, the kit's device cells and the blocks placed in it."""

    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("valgap_core")
        self.devices = {}
        self.straps = []
        self.verticals = []
        self.npn = self.read_npn()

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def device(self, name, **params):
        """A kit PCell, drawn once for each set of parameters and kept as a plain cell."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.devices:
            values = {k: (v if isinstance(v, int) else f"{v:g}u") for k, v in params.items()}
            proxy = self.layout.create_cell(name, "SG13_dev", values)
            cell = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
            cell.name = f"{name}_{len(self.devices)}"
            self.devices[key] = cell
        return self.devices[key]

    def read_npn(self):
        library = pya.Layout()
        library.read(str(NPN_GDS))
        cell = self.layout.create_cell("npn13G2")
        cell.copy_tree(library.cell("npn13G2"))
        return cell

    def place(self, block, x, y):
        self.top.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(snap(x), snap(y))))
        for net, sx, sy, width in block.exits:
            self.straps.append((net, snap(sx + x), snap(sy + y), width))
        for net, layer, (x1, y1, x2, y2) in block.labels:
            self.label(net, layer, x1 + x, y1 + y, x2 + x, y2 + y)
        for net, x1, y1, x2, y2 in block.verticals:
            self.verticals.append((net, x1 + x, y1 + y, x2 + x, y2 + y))

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layer(layer)).insert(dbox(x1, y1, x2, y2))

    def label(self, net, layer, x1, y1, x2, y2):
        """A port: metal, its pin shape and the name as text on the pin layer."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        text = pya.DText(net, pya.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.layer(layer + ".pin")).insert(text)


class Block:
    """One group of devices drawn in its own cell, in local coordinates."""

    def __init__(self, core, name):
        self.core = core
        self.cell = core.layout.create_cell(name)
        self.exits = []
        self.labels = []
        self.verticals = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.core.layer(layer)).insert(dbox(x1, y1, x2, y2))

    def place(self, device, x, y):
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, lower, upper):
        for level in range(lower, upper + 1):
            self.box(METALS[level - 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for level in range(lower, upper):
            self.cut(CUTS[level - 1], x, y)

    def exit(self, net, x, y, lower=3, width=STRAP_W):
        """Stack up to Metal3 here; the channel draws the strap on to the net's track."""
        if lower < 3:
            self.via(x, y, lower, 3)
        self.exits.append((net, x, y, width))

    def vertical(self, net, x, y1, y2, width=STRAP_W):
        self.box("Metal3", x - width / 2, y1, x + width / 2, y2)
        self.verticals.append((net, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2)))

    def label(self, net, layer, x1, y1, x2, y2):
        self.labels.append((net, layer, (x1, y1, x2, y2)))

    def tie(self, x, y, width, length):
        """Substrate tie strip with the lower left corner of its Activ at (x, y)."""
        self.place(self.core.device("ptap1", w=width, l=length), x, y)
        self.box("Metal1", x + 0.08, y + 0.08, x + width - 0.08, y + length - 0.08)

    def bbox(self):
        return self.cell.dbbox()


def boxes_on(cell, layer_index):
    found = []
    shapes = cell.begin_shapes_rec(layer_index)
    while not shapes.at_end():
        if not shapes.shape().is_text():
            found.append(shapes.shape().dbbox().transformed(shapes.dtrans()))
        shapes.next()
    return found


class Mos:
    """A kit transistor placed in a block, with its strips and fingers read from the PCell."""

    def __init__(self, block, name, w, l, ng, x, y):
        self.block = block
        cell = block.core.device(name, w=w, l=l, ng=ng)
        block.place(cell, x, y)
        self.x, self.y = x, y
        self.height = w / ng
        self.strips = self.spans(cell, "Metal1")
        self.fingers = self.spans(cell, "GatPoly")

    def spans(self, cell, layer):
        boxes = boxes_on(cell, self.block.core.layer(layer))
        return sorted({(round(box.left, 3), round(box.right, 3)) for box in boxes})

    def strip_x(self, index):
        left, right = self.strips[index]
        return self.x + (left + right) / 2

    def gate_bar(self, side):
        """Join every finger with poly past the channel's end and contact it; returns the Metal1 bar."""
        block = self.block
        base, sign = (self.y + self.height, 1) if side == "top" else (self.y, -1)
        for left, right in self.fingers:
            block.box("GatPoly", self.x + left, base + sign * 0.10, self.x + right, base + sign * 0.70)
            centre = self.x + (left + right) / 2
            block.box("Cont", centre - 0.08, base + sign * 0.77, centre + 0.08, base + sign * 0.93)
        x1 = self.x + self.fingers[0][0]
        x2 = self.x + self.fingers[-1][1]
        block.box("GatPoly", x1, base + sign * 0.60, x2, base + sign * 1.10)
        bar = dbox(x1, base + sign * 0.70, x2, base + sign * 1.00)
        block.box("Metal1", bar.left, bar.bottom, bar.right, bar.top)
        return bar.left, bar.bottom, bar.right, bar.top

    def gate_tab(self, x):
        """Contact the finger through a short poly tab above the channel at x; returns its height."""
        base = self.y + self.height
        self.block.box("GatPoly", x - 0.5, base + 0.10, x + 0.5, base + 0.90)
        y = base + 0.55
        self.block.box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.block.box("Metal1", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        return y

    def extend_strip(self, index, side, length):
        """Run a source or drain strip past the channel's end; returns the far end."""
        left, right = self.strips[index]
        x1, x2 = self.x + left, self.x + right
        if side == "top":
            y1, y2, end = self.y + self.height, self.y + self.height + length, self.y + self.height + length
        else:
            y1, y2, end = self.y - length, self.y, self.y - length
        self.block.box("Metal1", x1, y1, x2, y2)
        return (x1 + x2) / 2, end

    def strip_via(self, index, y):
        """Via1 on a strip, over a local widening of its Metal1."""
        centre = self.strip_x(index)
        self.block.box("Metal1", centre - 0.15, y - 0.30, centre + 0.15, y + 0.30)
        self.block.cut("Via1", centre, y)
        return centre


# Bipolar array

def draw_npn_array(core):
    print("draw_core: npn13G2 array", flush=True)
    block = Block(core, "npn_array")
    count = NPN_SIDE + 2
    low = (NPN_SIDE - Q2_SIDE) // 2 + 1

    def centre(i, j):
        return NPN_LEFT + i * NPN_PITCH_X, NPN_BOTTOM + j * NPN_PITCH_Y

    # Place every unit
    for i in range(count):
        for j in range(count):
            block.place(core.npn, *centre(i, j))

    # Short each dummy and ring them on Metal1
    for i in range(count):
        for j in range(count):
            if not (1 <= i <= NPN_SIDE and 1 <= j <= NPN_SIDE):
                x, y = centre(i, j)
                block.box("Metal1", x - 0.975, y - 1.25, x + 0.975, y + 1.26)
    for j in (0, count - 1):
        (x1, y), (x2, _) = centre(0, j), centre(count - 1, j)
        block.box("Metal1", x1, y - 0.3, x2, y + 0.3)
    for i in (0, count - 1):
        (x, y1), (_, y2) = centre(i, 0), centre(i, count - 1)
        block.box("Metal1", x - 0.3, y1, x + 0.3, y2)

    # Tie the ring to substrate strips on all four sides
    width = count * NPN_PITCH_X
    height = count * NPN_PITCH_Y
    gap = 1.0
    block.tie(-gap - TIE_W, 0, TIE_W, height)
    block.tie(width + gap, 0, TIE_W, height)
    block.tie(0, -gap - TIE_W, width, TIE_W)
    block.tie(0, height + gap, width, TIE_W)
    for j in range(count):
        x, y = centre(0, j)
        block.box("Metal1", -gap - TIE_W + 0.1, y - 0.3, x, y + 0.3)
        x, y = centre(count - 1, j)
        block.box("Metal1", x, y - 0.3, width + gap + TIE_W - 0.1, y + 0.3)
    for i in range(count):
        x, y = centre(i, 0)
        block.box("Metal1", x - 0.3, -gap - TIE_W + 0.1, x + 0.3, y)
        x, y = centre(i, count - 1)
        block.box("Metal1", x - 0.3, y, x + 0.3, height + gap + TIE_W - 0.1)

    # Trunks on Metal3: Q1's beside the outer active columns, Q2's between its own columns
    left, _ = centre(1, 0)
    right, _ = centre(NPN_SIDE, 0)
    side_trunks = {"EQ1": 2.95, "C1": 2.25, "VB": 1.55}
    c2_trunk = centre(low, 0)[0] + NPN_PITCH_X / 2
    e_trunk = centre(low + 1, 0)[0] + NPN_PITCH_X / 2
    top_row = centre(0, NPN_SIDE)[1]
    q2_top = centre(0, low + Q2_SIDE - 1)[1]

    # Run base and collector lines on Metal1 and the emitter line on Metal2 along each row
    for j in range(1, NPN_SIDE + 1):
        _, y = centre(0, j)
        block.box("Metal1", left - 1.80, y - 1.45, right + 1.80, y - 1.01)
        if low <= j < low + Q2_SIDE:
            first = centre(low, j)[0] - NPN_PITCH_X / 2
            last = centre(low + Q2_SIDE, j)[0] - NPN_PITCH_X / 2
            collector_spans = [(left - 2.50, first - 0.3), (first + 0.3, last - 0.3), (last + 0.3, right + 2.50)]
            emitter_spans = [(left - 3.20, first - 0.3), (first + 0.3, last - 0.3), (last + 0.3, right + 3.20)]
        else:
            collector_spans = [(left - 2.50, right + 2.50)]
            emitter_spans = [(left - 3.20, right + 3.20)]
        for x1, x2 in collector_spans:
            block.box("Metal1", x1, y + 1.02, x2, y + 1.46)
        for x1, x2 in emitter_spans:
            block.box("Metal2", x1, y - 0.5, x2, y + 0.5)

        # Drop each line onto its trunk
        for x in (left - side_trunks["VB"], right + side_trunks["VB"]):
            block.via(x, y - 1.23, 1, 3)
        for x in (left - side_trunks["C1"], right + side_trunks["C1"]):
            block.via(x, y + 1.24, 1, 3)
        for x in (left - side_trunks["EQ1"], right + side_trunks["EQ1"]):
            block.via(x, y, 2, 3)
        if low <= j < low + Q2_SIDE:
            block.via(c2_trunk, y + 1.24, 1, 3)
            block.via(e_trunk, y, 2, 3)

    # Let the trunks leave through the bottom edge
    for net, offset in side_trunks.items():
        block.exit(net, left - offset, top_row + 1.5, width=0.4)
        block.exit(net, right + offset, top_row + 1.5, width=0.4)
    block.exit("C2", c2_trunk, q2_top + 1.5)
    block.exit("E", e_trunk, q2_top + 0.5)

    # Ground the bottom tie strip
    for i in (3, NPN_SIDE - 2):
        x, _ = centre(i, 0)
        block.exit("VSS", x, -gap - TIE_W / 2, lower=1)
    return block


# Resistor rows

def chain_nets(slots, start, end, name):
    """Terminal nets of a series chain through the given slots, entering at the bottom of the first."""
    nets = {(slots[0], "bottom"): start}
    near, far = "bottom", "top"
    for index, slot in enumerate(slots):
        if index + 1 < len(slots):
            node = f"{name}{index + 1}"
            nets[(slot, far)] = node
            nets[(slots[index + 1], far)] = node
        else:
            nets[(slot, far)] = end
        near, far = far, near
    return nets


def draw_resistor_row(core, name, width, pitch, lengths, dummies, nets, exits=(), labels=(), full_width=(),
                      channel_side="bottom"):
    """One row of rppd units joined on Metal2 tracks beyond both ends of the row.

    A net in exits leaves on Metal3 for the channel, a net in labels is named on its terminal,
    and a net in full_width gets a track for itself alone.
    """
    block = Block(core, name)
    count = len(lengths)
    longest = max(lengths)
    xs = [i * pitch for i in range(count)]

    # Place the units with EXTBlock over each body
    for x, length in zip(xs, lengths):
        block.place(core.device("rppd", w=width, l=length, b=0), x, 0)
        block.box("EXTBlock", x - 0.2, -0.61, x + width + 0.2, length + 0.61)

    def terminal(i, side):
        return -0.28 if side == "bottom" else lengths[i] + 0.28

    # Short the dummies
    for i in dummies:
        block.box("Metal1", xs[i] + 0.02, -0.43, xs[i] + width - 0.02, lengths[i] + 0.43)

    # Join the terminals of each net on a track, reusing a track once the last span has ended
    track_y = {}
    for side in ("bottom", "top"):
        groups = {}
        for (i, terminal_side), net in sorted(nets.items()):
            if terminal_side == side:
                groups.setdefault(net, []).append(i)
        spans = sorted((min(members), max(members), net, members) for net, members in groups.items()
                       if len(members) > 1 or net in full_width)
        ends = []
        for first, last, net, members in spans:
            track = next((t for t, end in enumerate(ends) if end < first and net not in full_width), len(ends))
            if track == len(ends):
                ends.append(last if net not in full_width else count)
            else:
                ends[track] = last
            y = -1.3 - track * TRACK_PITCH if side == "bottom" else longest + 1.3 + track * TRACK_PITCH
            track_y[net] = y
            block.box("Metal2", xs[first] + width / 2 - 0.2, y - 0.2, xs[last] + width / 2 + 0.2, y + 0.2)
            for i in members:
                x = xs[i] + width / 2
                block.box("Metal1", x - 0.2, terminal(i, side), x + 0.2, y + (0.2 if side == "top" else -0.2))
                block.cut("Via1", x, y)

    # Take each exit or label from the first terminal of its net
    done = set()
    for (i, side), net in sorted(nets.items()):
        if net in done or (net not in exits and net not in labels):
            continue
        x, y = xs[i] + width / 2, terminal(i, side)
        if net in exits:
            block.exit(net, x, y, lower=1)
        else:
            block.label(net, "Metal1", xs[i] + 0.02, y - 0.15, xs[i] + width - 0.02, y + 0.15)
        done.add(net)

    # Put a tie strip at each end and join the dummy beside it
    gap = 1.2
    tie_low, tie_high = -1.0, longest + 1.0
    for x_tie, dummy in ((xs[0] - 0.2 - gap - TIE_W, 0), (xs[-1] + width + 0.2 + gap, count - 1)):
        block.tie(x_tie, tie_low, TIE_W, tie_high - tie_low)
        y = lengths[dummy] / 2
        block.box("Metal1", x_tie + 0.5, y - 0.5, xs[dummy] + 0.5, y + 0.5)
        y_exit = tie_low + 0.5 if channel_side == "bottom" else tie_high - 0.5
        block.exit("VSS", x_tie + TIE_W / 2, y_exit, lower=1)
    block.track_y = track_y
    return block


def draw_wide_row(core):
    print("draw_core: R1 and R2 row", flush=True)

    # Put R2 on the centre and R1 either side, with a dummy at each end
    count = R1_UNITS + 2 + 2
    r2 = [count // 2 - 1, count // 2]
    r1 = [i for i in range(1, count - 1) if i not in r2]
    nets = chain_nets(r1, "E", "VSS", "R1_")
    nets.update(chain_nets(r2, "EQ1", "T0", "R2_"))
    return draw_resistor_row(core, "wide_row", WIDE_W, WIDE_PITCH, [R1_R2_L] * count, {0, count - 1}, nets,
                             exits={"E", "EQ1", "T0", "VSS"})


def draw_narrow_row(core):
    print("draw_core: R4, R5 and RDP row", flush=True)

    # Put R4 on the centre and spread R5 evenly through RDP, with a dummy at each end
    active = 1 + R5_UNITS + RDP_UNITS
    count = active + 2
    r4 = count // 2
    r5 = [1 + round((k + 0.5) * active / R5_UNITS - 0.5) for k in range(R5_UNITS)]
    r5 = [slot - 1 if slot == r4 else slot for slot in r5]
    rdp = [i for i in range(1, count - 1) if i != r4 and i not in r5]
    lengths = [RDP_L] * count
    for i in r5:
        lengths[i] = R5_L
    lengths[r4] = R4_L
    nets = chain_nets(r5, "VB", "VSS", "R5_")
    nets.update(chain_nets(rdp, "D1", "PG", "RD_"))
    nets.update({(r4, "bottom"): "VB", (r4, "top"): "VBG"})
    return draw_resistor_row(core, "narrow_row", NARROW_W, NARROW_PITCH, lengths, {0, count - 1}, nets,
                             exits={"VB", "D1", "PG", "VSS"}, labels={"VBG"})


# Trim units and switches

TRIM_NETS = {  # bit: (top net, bottom net), turned so that neighbouring bits share a side
    0: ("T0", "T1"), 1: ("T2", "T1"), 2: ("T2", "T3"), 3: ("T4", "T3"), 4: ("T4", "E"),
}


def draw_trim(core):
    print("draw_core: trim units and switches", flush=True)
    block = Block(core, "trim")

    # Place the switches side by side
    switches = [Mos(block, "nmosHV", SWITCH_W, SWITCH_L, SWITCH_NG, bit * SWITCH_PITCH, 0) for bit in range(5)]
    span = (-0.5, switches[-1].x + switches[-1].strips[-1][1] + 0.5)

    # Place the trim row above them, bits spread as a ruler sequence about bit 4
    ruler = [0, 1, 0, 2, 0, 1, 0, 3, 0, 1, 0, 2, 0, 1, 0]
    bits = [None] + ruler + [4] + ruler[::-1] + [None]
    nets = {}
    for i, bit in enumerate(bits):
        if bit is not None:
            nets[(i, "top")], nets[(i, "bottom")] = TRIM_NETS[bit]
    row = draw_resistor_row(core, "trim_row", WIDE_W, WIDE_PITCH, [TRIM_L] * len(bits), {0, len(bits) - 1}, nets,
                            full_width={"T0", "T1", "T2", "T3", "T4", "E"}, channel_side="top")
    row_x = (span[0] + span[1] - len(bits) * WIDE_PITCH) / 2
    row_y = 15.3
    block.cell.insert(pya.DCellInstArray(row.cell.cell_index(), pya.DTrans(snap(row_x), snap(row_y))))
    for net, x, y, width in row.exits:
        block.exits.append((net, x + row_x, y + row_y, width))

    # Stretch the row's tracks over the switches
    track = {net: row_y + y for net, y in row.track_y.items()}
    for y in track.values():
        block.box("Metal2", span[0], y - 0.2, span[1], y + 0.2)

    # Wire each switch: even strips on Metal1 below, odd strips on a Metal2 bus, gate on top
    for bit, switch in enumerate(switches):
        even_net, odd_net = f"T{bit}", ("E" if bit == 4 else f"T{bit + 1}")
        for index in range(0, len(switch.strips), 2):
            switch.extend_strip(index, "bottom", 0.9)
        x1 = switch.strip_x(0) - 0.08
        x2 = switch.strip_x(len(switch.strips) - 1) + 0.08
        block.box("Metal1", x1, -1.4, x2, -0.9)
        for index in range(1, len(switch.strips), 2):
            for y in (3.0, 5.0, 7.0):
                switch.strip_via(index, y)
        block.box("Metal2", x1, 2.5, x2, 7.5)
        block.label(f"SW{bit}", "Metal1", *switch.gate_bar("top"))

        # Rise to the row's tracks on Metal3
        x_even = switch.x + 6.0
        x_odd = switch.x + 12.0
        block.via(x_even, -1.15, 1, 3)
        block.vertical(even_net, x_even, -1.45, track[even_net] + 0.3)
        block.cut("Via2", x_even, track[even_net])
        block.cut("Via2", x_odd, 5.0)
        block.vertical(odd_net, x_odd, 4.7, track[odd_net] + 0.3)
        block.cut("Via2", x_odd, track[odd_net])

    # Send T0 and E to the channel
    for net, x in (("T0", switches[0].x + 20.0), ("E", switches[4].x + 20.0)):
        block.exit(net, x, track[net], lower=2)

    # Ground a tie strip under the switches at both ends
    tie_y = -3.4
    block.tie(span[0] - 3.0, tie_y, span[1] - span[0] + 6.0, TIE_W)
    for x in (span[0] - 2.0, span[1] + 2.0):
        block.exit("VSS", x, tie_y + TIE_W / 2, lower=1)
    return block


# PMOS mirror

def draw_mirror(core):
    print("draw_core: PMOS mirror", flush=True)
    block = Block(core, "mirror")
    pitch = 9.0
    drains = ["PG", "D1", "D1", "PG"]      # halves of xmp2, xmp1, xmp1, xmp2 from the bottom
    devices = [Mos(block, "pmosHV", MIRROR_W / 2, MIRROR_L, MIRROR_NG // 2, 0, row * pitch) for row in range(4)]
    width = devices[0].strips[-1][1]
    x_gate = -1.35
    x_vdda = width + 1.6
    x_tap = width + 2.6
    x_pg = width + 5.2
    x_d1 = width + 6.4

    # Wire gates to the left, sources to the VDDA line on the right, drains over Metal2
    for device, drain in zip(devices, drains):
        bar = device.gate_bar("top")
        block.box("Metal1", x_gate - 0.25, bar[1], bar[2], bar[3])
        for index in (0, 2):
            device.extend_strip(index, "bottom", 0.9)
        block.box("Metal1", device.x + device.strips[0][0], device.y - 1.4, x_vdda + 0.25, device.y - 0.9)
        y = device.y + device.height / 2
        x = device.strip_via(1, y)
        target = x_pg if drain == "PG" else x_d1
        block.box("Metal2", x - 0.2, y - 0.2, target + 0.2, y + 0.2)
        block.cut("Via2", target, y)
    top_gate = devices[-1].y + devices[-1].height + 0.85
    block.box("Metal1", x_gate - 0.25, devices[0].y + devices[0].height + 0.7, x_gate + 0.25, top_gate + 0.15)

    # Place xmd3 under the mirror: drain PG, source VDDA, gate PDB
    pull = Mos(block, "pmosHV", PULL_W, PULL_L, 1, width - 6.0, -5.0)
    pull_y = pull.y + PULL_W / 2
    x_drain = pull.strip_via(0, pull_y)
    block.box("Metal2", x_drain - 0.2, pull_y - 0.2, x_pg + 0.2, pull_y + 0.2)
    block.cut("Via2", x_pg, pull_y)
    block.box("Metal1", pull.x + pull.strips[1][0], pull_y - 0.2, x_vdda + 0.25, pull_y + 0.2)
    block.label("PDB", "Metal1", *pull.gate_bar("bottom"))

    # Join the gate line to the PG collector
    block.via(x_gate, top_gate, 1, 2)
    block.box("Metal2", x_gate, top_gate - 0.2, x_pg + 0.2, top_gate + 0.2)
    block.cut("Via2", x_pg, top_gate)

    # Draw the VDDA line and an NWell tie beside it
    low = pull_y - 0.2
    high = devices[-1].y - 0.9
    block.label("VDDA", "Metal1", x_vdda - 0.25, low, x_vdda + 0.25, high)
    tie_low, tie_high = -5.0, devices[-1].y + 6.0
    block.place(core.device("ntap1", w=1.0, l=tie_high - tie_low), x_tap, tie_low)
    for device in devices:
        y = device.y - 1.15
        block.box("Metal1", x_vdda, y - 0.25, x_tap + 0.5, y + 0.25)
    block.box("Metal1", x_vdda, pull_y - 0.2, x_tap + 0.5, pull_y + 0.2)

    # Add a second NWell tie on the gate side, joined to VDDA over Metal2
    x_far_tap = x_gate - 2.6
    block.place(core.device("ntap1", w=1.0, l=tie_high - tie_low), x_far_tap, tie_low)
    for device in (devices[0], devices[-1]):
        y = device.y - 1.15
        block.via(x_far_tap + 0.5, y, 1, 2)
        block.via(x_vdda, y, 1, 2)
        block.box("Metal2", x_far_tap + 0.5, y - 0.2, x_vdda, y + 0.2)

    # Cover the group with one NWell and thick oxide
    well = (x_far_tap - 0.8, -6.8, x_tap + 1.8, top_gate + 1.2)
    block.box("NWell", *well)
    block.box("ThickGateOx", *well)

    # Let the PG and D1 collectors leave downwards
    block.exit("PG", x_pg, top_gate + 0.3)
    block.exit("D1", x_d1, devices[2].y + devices[2].height / 2 + 0.3)
    return block


# Cascodes, bleeds and power-down pulls

def draw_nmos_group(core):
    print("draw_core: cascodes, bleeds and pulls", flush=True)
    block = Block(core, "nmos_group")
    x_vcasn = 50.0

    # Stack the bleeds, offset so that their straps pass each other
    bleed1 = Mos(block, "nmosHV", BLEED_W, BLEED_L, 1, 0.0, 0.0)
    bleed2 = Mos(block, "nmosHV", BLEED_W, BLEED_L, 1, 2.0, 3.0)
    for device, drain in ((bleed1, "C1"), (bleed2, "C2")):
        bar = device.gate_bar("bottom")
        block.via(x_vcasn, (bar[1] + bar[3]) / 2, 1, 2)
        block.exit("VSS", *device.extend_strip(0, "top", 0.9), lower=1)
        block.exit(drain, *device.extend_strip(1, "top", 0.9), lower=1)

    # Place the cascodes and pulls in one row above
    row_y = 7.0
    cascode1 = Mos(block, "nmosHV", CASCODE_W, CASCODE_L, 1, 10.0, row_y)
    cascode2 = Mos(block, "nmosHV", CASCODE_W, CASCODE_L, 1, 24.0, row_y)
    pull1 = Mos(block, "nmosHV", PULL_W, PULL_L, 1, 58.0, row_y)
    pull2 = Mos(block, "nmosHV", PULL_W, PULL_L, 1, 64.0, row_y)
    for device, left, right in ((cascode1, "C1", "D1"), (cascode2, "C2", "PG"), (pull1, "C1", "VSS"),
                                (pull2, "C2", "VSS")):
        device.gate_bar("bottom")
        block.exit(left, *device.extend_strip(0, "top", 0.9), lower=1)
        block.exit(right, *device.extend_strip(1, "top", 0.9), lower=1)

    # Join the VCASN gates on Metal1 and Metal2, and the PD gates on Metal1
    gate_y = row_y - 0.85
    block.box("Metal1", cascode1.x + 0.34, gate_y - 0.15, x_vcasn + 0.2, gate_y + 0.15)
    block.via(x_vcasn, gate_y, 1, 2)
    block.box("Metal2", x_vcasn - 0.2, -0.85, x_vcasn + 0.2, gate_y)
    block.label("VCASN", "Metal2", x_vcasn - 0.2, 1.0, x_vcasn + 0.2, 2.0)
    block.label("PD", "Metal1", pull1.x + 0.34, gate_y - 0.15, pull2.x + 0.84, gate_y + 0.15)

    # Ground a tie strip under the bleeds
    block.tie(-2.5, -3.4, bleed2.x + BLEED_L + 4.0, TIE_W)
    block.exit("VSS", -2.0, -2.9, lower=1)
    return block


# Amplifier input pair

def draw_input_pair(core):
    print("draw_core: input pair", flush=True)
    block = Block(core, "input_pair")
    half_w = PAIR_W / 2
    pitch = 3.5
    sides = ["A", "B", "B", "A"]          # A is a half of xmi1 (gate PG, drain O1), B of xmi2 (gate D1, drain O2)
    devices = [Mos(block, "nmosHV", half_w, PAIR_L, 1, 0, row * pitch) for row in range(4)]
    x_tab = {"A": 20.0, "B": 40.0}
    drain_x = devices[0].strips[1][1]
    x_o1 = drain_x + 1.6
    x_o2 = drain_x + 3.1

    # Contact each gate, and run sources left and drains right
    tabs = {"A": [], "B": []}
    for device, side in zip(devices, sides):
        y = device.gate_tab(x_tab[side])
        block.cut("Via1", x_tab[side], y)
        tabs[side].append(y)
        block.box("Metal1", -1.0, device.y, device.x + device.strips[0][1], device.y + half_w)
        y = device.y + half_w / 2
        left = device.x + device.strips[1][0]
        if side == "A":
            block.box("Metal1", left, y - 0.25, x_o1 + 0.2, y + 0.25)
        else:
            block.box("Metal1", left, y - 0.25, left + 0.8, y + 0.25)
            block.cut("Via1", left + 0.55, y)
            block.box("Metal2", left + 0.3, y - 0.2, x_o2 + 0.2, y + 0.2)

    # Draw the TAIL, O1 and O2 lines
    top = devices[-1].y + half_w
    block.label("TAIL", "Metal1", -1.5, 0, -1.0, top)
    low_a, high_a = devices[0].y + half_w / 2, devices[3].y + half_w / 2
    block.label("O1", "Metal1", x_o1 - 0.2, low_a - 0.25, x_o1 + 0.2, high_a + 0.25)
    low_b, high_b = devices[1].y + half_w / 2, devices[2].y + half_w / 2
    block.label("O2", "Metal2", x_o2 - 0.2, low_b - 0.2, x_o2 + 0.2, high_b + 0.2)

    # Join the gates of each side on Metal2 and send them upwards
    for side, net in (("A", "PG"), ("B", "D1")):
        block.box("Metal2", x_tab[side] - 0.2, min(tabs[side]) - 0.2, x_tab[side] + 0.2, max(tabs[side]) + 0.2)
        block.exit(net, x_tab[side], max(tabs[side]), lower=2)

    # Ground a tie strip underneath
    block.tie(-2.5, -2.6, x_o2 + 4.5, TIE_W)
    block.exit("VSS", x_o2 + 1.4, -2.1, lower=1)
    return block


# MIM capacitors, top plate first

def draw_caps(core):
    print("draw_core: MIM capacitors", flush=True)
    block = Block(core, "caps")
    x = 0.0
    for net, size in (("PG", CAP_PG), ("D1", CAP_D1)):
        block.place(core.device("cmim", w=size, l=size), x, 0)
        middle = x + size / 2

        # Bring the top plate down through TopMetal1 to a Metal5 landing below the plate
        block.box("TopMetal1", middle - 1.2, -3.6, middle + 1.2, 1.0)
        block.box("Metal5", middle - 1.2, -3.6, middle + 1.2, -1.4)
        block.cut("TopVia1", middle - 0.5, -2.5, size=0.42)
        block.cut("Via4", middle + 0.9, -2.5)
        block.via(middle + 0.9, -2.5, 3, 4)
        block.exit(net, middle + 0.9, -2.5)

        # Ground the bottom plate on its left
        block.box("Metal5", x - 3.0, 0, x - 0.5, 3.0)
        block.cut("Via4", x - 2.0, 1.0)
        block.via(x - 2.0, 1.0, 3, 4)
        block.exit("VSS", x - 2.0, 1.0)
        x += size + 6.0
    return block


# Blocks stacked above one another

def stack(core, name, blocks, gap=BLOCK_GAP):
    """One column of blocks, bottom first, with their left edges aligned."""
    column = Block(core, name)
    y = 0.0
    for block in blocks:
        box = block.bbox()
        dx, dy = -box.left, y - box.bottom
        column.cell.insert(pya.DCellInstArray(block.cell.cell_index(), pya.DTrans(snap(dx), snap(dy))))
        column.exits += [(net, x + dx, ey + dy, width) for net, x, ey, width in block.exits]
        column.labels += [(net, layer, (x1 + dx, y1 + dy, x2 + dx, y2 + dy))
                          for net, layer, (x1, y1, x2, y2) in block.labels]
        column.verticals += [(net, x1 + dx, y1 + dy, x2 + dx, y2 + dy) for net, x1, y1, x2, y2 in block.verticals]
        y += box.height() + gap
    return column


# Channel of Metal4 tracks between the two rows

def draw_channel(core, x1, x2):
    print("draw_core: channel", flush=True)
    track_y = {net: 1.5 + index * CHANNEL_PITCH for index, net in enumerate(CHANNEL_NETS)}
    for net, y in track_y.items():
        core.box("Metal4", x1, y - 0.5, x2, y + 0.5)
        if net != "T0":
            core.label(net, "Metal4", x1, y - 0.5, x1 + 2.0, y + 0.5)
    landed = {net: [] for net in track_y}
    for net, x, y, width in core.straps:
        target = track_y[net]
        y1, y2 = (target - 0.3, y) if y > target else (y, target + 0.3)
        core.box("Metal3", x - width / 2, y1, x + width / 2, y2)
        core.verticals.append((net, x - width / 2, y1, x + width / 2, y2))

        # Land each strap with one Via3, unless it overlaps a strap of its net that has landed
        if all(abs(x - other) >= STRAP_W for other in landed[net]):
            core.box("Via3", x - CUT / 2, target - CUT / 2, x + CUT / 2, target + CUT / 2)
            landed[net].append(x)


def check_verticals(core):
    """Stop on Metal3 verticals of two nets closer than the wide-metal space, or on a narrow notch."""
    shapes = sorted(core.verticals, key=lambda item: item[1])
    for index, (net, x1, y1, x2, y2) in enumerate(shapes):
        for other, u1, v1, u2, v2 in shapes[index + 1:]:
            if u1 > x2 + 0.3:
                break
            gap = max(u1 - x2, x1 - u2, v1 - y2, y1 - v2)
            if (other != net and gap < 0.24) or 0 < gap < 0.24:
                raise SystemExit(f"draw_core: Metal3 of {net} and {other} collide near ({x1:.2f}, {y1:.2f})")


def main(arguments):
    if len(arguments) != 1:
        print("usage: draw_core.py OUT.gds", file=sys.stderr)
        return 2
    out = Path(arguments[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    core = Core()

    # Draw the blocks of each row
    upper = [draw_npn_array(core), stack(core, "wide_column", [draw_wide_row(core), draw_caps(core)]),
             draw_narrow_row(core), stack(core, "mirror_column", [draw_mirror(core), draw_input_pair(core)])]
    lower = [draw_trim(core), draw_nmos_group(core)]

    # Place the rows on either side of the channel
    channel_height = 3.0 + (len(CHANNEL_NETS) - 1) * CHANNEL_PITCH
    for row, above in ((upper, True), (lower, False)):
        x = 0.0
        for block in row:
            box = block.bbox()
            y = channel_height + BLOCK_GAP - box.bottom if above else -BLOCK_GAP - box.top
            core.place(block, x - box.left, y)
            x += box.width() + BLOCK_GAP

    # Route the channel and check its straps
    extent = core.top.dbbox()
    draw_channel(core, extent.left, extent.right)
    check_verticals(core)

    core.layout.write(str(out))
    box = core.top.dbbox()
    print(f"draw_core: wrote {out}, {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
