"""Mirror network layout"""

import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from trisub import cli, design

OUT = design.ROOT / "build" / "layout"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
GRID = 5  # nm, one Magic internal unit once the kit's rc file has set the grid

# Geometry in nm
SD = 280          # source/drain region between two gates, or beyond the last gate of a strip
CUT = 170         # licon and mcon size
CUT_GATE = 55     # diffusion contact to gate
DIFF_ENC = 60     # diffusion beyond its contact across the strip (licon.5c)
LI_EXT = 80       # local interconnect beyond a contact (li.5)
ENDCAP = 130      # poly beyond the gate (poly.8)
PC_GAP = 250      # poly contact to diffusion (licon.9 with psdm.5a: 235)
POLY_ENC = 80     # poly beyond its contact (licon.8a)
PC_INSET = 50     # poly contact inside the gate's sides (licon.8)
STRIP_GAP = 400   # diffusion to diffusion between strips of one row (diff/tap.3: 270)
TAP_TOP = -(PC_GAP + CUT + PC_GAP)   # top of the tap strip below the diffusion
TAP_H = 290
TAP_ENC = 120     # tap beyond its contact along the strip (licon.7)
VIA = 260         # Magic's via1 area: the cut and metal1/metal2 enclosures
STRAP = 260       # metal1 strap width
M1_EXT = 30       # metal beyond a via in one direction
TRACK_PITCH = 420
TRACK_BASE = 800  # first track's centre above the row's highest diffusion
MCON_PITCH = 360
MIN_L = 520       # room between the source/drain straps for a gate strap (two straps, two met1 spacings)
MIN_W = 420       # diff/tap.2
ROW_GAP = 600     # metal1 to metal1 between stacked rows
BLOCK_GAP = 1200  # between the PMOS and the NMOS rows
SIDE_GAP = 2000   # between two rows that share a band, tap to tap
WELL_ENC = 180    # n-well beyond p-diffusion and n-taps
CHANNEL = 1000    # left edge of the rows to the first channel wire's right edge
CHANNEL_PITCH = 420
SPINE = 1000      # supply spine width
SPINE_GAP = 1000  # widest row to the spines
RAIL_LEAD = 100   # metal1 rail beyond the tap at the left end (met1.5 around the first mcon)

TYPES = {
    "pfet_01v8_lvt": ("pmos", "pfetlvt"),
    "nfet_01v8_lvt": ("nmos", "nfetlvt"),
    "pfet_01v8": ("pmos", "pfet"),
    "nfet_01v8": ("nmos", "nfet"),
    "pfet_01v8_hvt": ("pmos", "pfethvt"),
}
LAYERS = {  # diffusion, diffusion contact, tap, tap contact
    "pmos": ("pdiff", "pdc", "nsd", "nsc"),
    "nmos": ("ndiff", "ndc", "psd", "psc"),
}


class LayoutError(RuntimeError):
    pass


def progress(text):
    cli.progress(text, "layout")


def nm(um, what="a size"):
    value = round(um * 1000)
    if abs(value - um * 1000) > 1e-6 or value % GRID:
        raise design.DesignError(f"{what} = {um:g} um is not on the {GRID} nm grid")
    return value


# ---------------------------------------------------------------- plan


@dataclasses.dataclass
class Finger:
    index: int                 # position in the pattern
    device: object             # design.Device, or None for a dummy
    unit: object = None        # design.Unit
    left: str = ""             # net of the source/drain on the left
    right: str = ""
    gate: str = ""
    x0: int = 0                # gate's left edge in the row, nm
    strip: int = 0

    @property
    def dummy(self):
        return self.device is None

    @property
    def cell(self):
        return f"dummy_{self.unit.name}" if self.dummy else f"fing_{self.device.name}"

    @property
    def length(self):
        return nm(self.unit.l, f"unit {self.unit.name}: L")

    @property
    def width(self):
        return nm(self.unit.w, f"unit {self.unit.name}: W")

    @property
    def x1(self):
        return self.x0 + self.length

    @property
    def centre(self):
        return self.x0 + self.length // 2


@dataclasses.dataclass
class Column:
    """One source/drain region: its centre, its net and the strip's width there."""
    x: int
    net: str
    width: int


@dataclasses.dataclass
class Bus:
    """Gate contacts of neighbouring fingers of one strip with one gate net."""
    net: str
    fingers: list
    width: int


@dataclasses.dataclass
class Strip:
    fingers: list
    x0: int = 0
    x1: int = 0

    @property
    def width(self):
        return self.fingers[0].width


@dataclasses.dataclass
class Row:
    array: object
    kind: str                  # pmos or nmos
    supply: str
    fingers: list
    strips: list
    columns: list = dataclasses.field(default_factory=list)
    buses: list = dataclasses.field(default_factory=list)
    tracks: dict = dataclasses.field(default_factory=dict)   # net: centre y
    x: int = 0                 # placement in the top cell
    y: int = 0

    @property
    def name(self):
        return f"row_{self.array.name}"

    @property
    def length(self):
        return self.strips[-1].x1

    @property
    def top_diff(self):
        return max(strip.width for strip in self.strips)

    @property
    def bottom(self):
        return TAP_TOP - TAP_H

    @property
    def top(self):
        if self.tracks:
            return max(self.tracks.values()) + VIA // 2 + M1_EXT
        return self.top_diff + PC_GAP + CUT + POLY_ENC


@dataclasses.dataclass
class Plan:
    cell: object
    rows: list
    channel: dict              # net: wire centre x
    spine: tuple               # (x0, x1)


def kind_of(unit):
    try:
        return TYPES[unit.model]
    except KeyError:
        raise design.DesignError(f"unit {unit.name}: no layout for the model {unit.model}") from None


def orient(array, run):
    """Give each finger of a run of touching fingers its left and right nets, so that neighbours share one.

    Like letters side by side pair up on a shared drain (S g D g S); a single finger takes whichever side
    its neighbours need. Raises DesignError when no order of the terminals fits.
    """
    groups = []
    for finger in run:
        if groups and groups[-1][0].device is finger.device:
            groups[-1].append(finger)
        else:
            groups.append([finger])

    def sides(group, phase):
        found = []
        for k, finger in enumerate(group):
            drain, source = finger.device.drain, finger.device.source
            found.append((source, drain) if (k + phase) % 2 == 0 else (drain, source))
        return found

    def search(at, left):
        if at == len(groups):
            return []
        group = groups[at]
        phases = [0] if len(group) % 2 == 0 else [0, 1]
        for phase in phases:
            chosen = sides(group, phase)
            if left is not None and chosen[0][0] != left:
                continue
            rest = search(at + 1, chosen[-1][1])
            if rest is not None:
                return chosen + rest
        return None

    found = search(0, None)
    if found is None:
        names = "".join(letter for letter in array.pattern[run[0].index:run[-1].index + 1])
        raise design.DesignError(f"row {array.name}: the fingers {names} share no source or drain net in any order")
    for finger, (left, right) in zip(run, found):
        finger.left, finger.right = left, right


def plan_row(cell, array):
    pattern = array.pattern
    if len(pattern) < 3 or pattern[0] != "-" or pattern[-1] != "-":
        raise design.DesignError(f"row {array.name}: the pattern {pattern} needs a dummy at each end")
    fingers = [Finger(index, None if letter == "-" else cell.device(array.key[letter])) for index, letter in enumerate(pattern)]
    real = [finger for finger in fingers if not finger.dummy]
    if not real:
        raise design.DesignError(f"row {array.name} has only dummies")
    kinds = {kind_of(finger.device.unit)[0] for finger in real}
    bulks = {finger.device.bulk for finger in real}
    if len(kinds) != 1 or len(bulks) != 1:
        raise design.DesignError(f"row {array.name} mixes {' and '.join(sorted(kinds))} or bulks {', '.join(sorted(bulks))}: one row is one well")
    kind, supply = kinds.pop(), bulks.pop()
    for finger in real:
        finger.unit, finger.gate = finger.device.unit, finger.device.gate
        if finger.width < MIN_W:
            raise design.DesignError(f"unit {finger.unit.name}: W = {finger.unit.w:g} um is below the layout's {MIN_W / 1000:g} um")
        if finger.length < MIN_L:
            raise design.DesignError(f"unit {finger.unit.name}: L = {finger.unit.l:g} um is below the layout's {MIN_L / 1000:g} um")
        if finger.gate == supply:
            raise design.DesignError(f"row {array.name}: {finger.device.name} has its gate on the supply {supply}")

    # Runs of touching real fingers and their terminals
    runs, run = [], []
    for finger in fingers:
        if finger.dummy:
            if run:
                runs.append(run)
            run = []
        else:
            run.append(finger)
    for run in runs:
        widths = {finger.unit.w for finger in run}
        if len(widths) != 1:
            raise design.DesignError(f"row {array.name}: touching fingers of unlike width ({', '.join(f'{w:g}' for w in sorted(widths))} um) "
                                     "can't share one diffusion strip: put a dummy between them")
        orient(array, run)
    run_of = {id(finger): run for run in runs for finger in run}

    # Dummies: tied to the supply; they join the strip of a neighbour whose side there is the supply
    for at, finger in enumerate(fingers):
        if not finger.dummy:
            continue
        finger.left = finger.right = finger.gate = supply
        left = fingers[at - 1] if at > 0 and not fingers[at - 1].dummy else None
        right = fingers[at + 1] if at + 1 < len(fingers) and not fingers[at + 1].dummy else None
        if left and left.right == supply:
            finger.unit = left.unit
        elif right and right.left == supply:
            finger.unit = right.unit
        elif left or right:
            sides = [side for side in (left, right) if side]
            finger.unit = min(sides, key=lambda side: len(run_of[id(side)])).unit
        else:
            nearest = min(real, key=lambda other: abs(other.index - at))
            finger.unit = nearest.unit
        kind_of(finger.unit)

    # Strips: neighbours share diffusion where their facing sides carry one net and their widths agree
    strips = [Strip([fingers[0]])]
    for before, finger in zip(fingers, fingers[1:]):
        same_run = not before.dummy and not finger.dummy
        joined = same_run or (before.right == finger.left == supply and before.width == finger.width
                              and (before.dummy or finger.dummy))
        if joined:
            strips[-1].fingers.append(finger)
        else:
            strips.append(Strip([finger]))

    row = Row(array, kind, supply, fingers, strips)
    x = 0
    for number, strip in enumerate(strips):
        if number:
            x += STRIP_GAP
        strip.x0 = x
        x += SD
        for finger in strip.fingers:
            finger.strip = number
            finger.x0 = x
            x += finger.length + SD
        strip.x1 = x
        row.columns.append(Column(strip.x0 + SD // 2, strip.fingers[0].left, strip.width))
        for before, finger in zip(strip.fingers, strip.fingers[1:]):
            row.columns.append(Column(before.x1 + SD // 2, before.right, strip.width))
        row.columns.append(Column(strip.x1 - SD // 2, strip.fingers[-1].right, strip.width))
        for finger in strip.fingers:
            if finger.dummy:
                continue
            if row.buses and row.buses[-1].net == finger.gate and row.buses[-1].fingers[-1] in strip.fingers \
                    and strip.fingers.index(row.buses[-1].fingers[-1]) == strip.fingers.index(finger) - 1:
                row.buses[-1].fingers.append(finger)
            else:
                row.buses.append(Bus(finger.gate, [finger], strip.width))
    return row


def plan(cell):
    """Place every row and decide which nets get metal: tracks in the rows and wires in the left channel."""
    if not cell.arrays:
        raise design.DesignError(f"{cell.name} has no [[array]] rows to draw")
    rows = [plan_row(cell, array) for array in cell.arrays]
    supplies = {row.supply for row in rows}

    # How many terminals each net has outside the supplies' taps
    uses = {}
    for row in rows:
        for column in row.columns:
            if column.net != row.supply:
                uses.setdefault(column.net, set()).add((row.name, "sd", column.x))
        for bus in row.buses:
            uses.setdefault(bus.net, set()).add((row.name, "gate", bus.fingers[0].x0))
    ports = set(cell.ports)
    routed = {net for net, found in uses.items() if len(found) > 1 or net in ports}
    for net, found in uses.items():
        if net not in routed and net not in supplies:
            # A net that only one diffusion carries: the node inside a series stack
            (_, what, _), = found
            if what != "sd":
                raise design.DesignError(f"the net {net} reaches only one gate")
    for net in ports:
        if net not in uses and net not in supplies:
            raise design.DesignError(f"the port {net} connects to no device in the rows")

    # Bands, bottom to top: the NMOS rows from the table's first, then the PMOS rows from its last. A row shares
    # the band below it when both are of one kind and fit side by side within the longest row.
    pmos = [row for row in rows if row.kind == "pmos"]
    nmos = [row for row in rows if row.kind == "nmos"]
    widest = max(row.length for row in rows)
    bands = []
    for row in nmos + list(reversed(pmos)):
        band = bands[-1] if bands else None
        if band and band[0].kind == row.kind and sum(other.length + SIDE_GAP for other in band) + row.length <= widest:
            band.append(row)
        else:
            bands.append([row])
    y = 0
    for number, band in enumerate(bands):
        band.sort(key=rows.index)
        x = 0
        for row in band:
            row.x = x
            x += row.length + SIDE_GAP
        # Tracks: each row's nets in the order they first appear along it; the rows of a band stack theirs,
        # the left row's lowest, so that a right row's tracks pass over the left row to the channel
        base, k = max(row.top_diff for row in band) + TRACK_BASE, 0
        for row in band:
            seen = []
            for _, net in sorted([(column.x, column.net) for column in row.columns] + [(bus.fingers[0].x0, bus.net) for bus in row.buses]):
                if net in routed and net != row.supply and net not in seen:
                    seen.append(net)
            row.tracks = {net: base + (k + n) * TRACK_PITCH for n, net in enumerate(seen)}
            k += len(seen)
        if number and bands[number - 1][0].kind != band[0].kind:
            y += BLOCK_GAP - ROW_GAP
        for row in band:
            row.y = y - row.bottom
        y = max(row.y + row.top for row in band) + ROW_GAP
    ordered = sorted(rows, key=lambda row: (-row.y, row.x))

    # Channel wires: nets on tracks of several rows, and every signal port
    channel_nets = []
    for net in list(cell.ports) + sorted(routed):
        if net in supplies or net in channel_nets:
            continue
        rows_with = [row for row in rows if net in row.tracks]
        if len(rows_with) > 1 or net in ports:
            channel_nets.append(net)
    channel = {net: -CHANNEL - STRAP // 2 - k * CHANNEL_PITCH for k, net in enumerate(channel_nets)}
    right = max(row.x + row.length for row in rows) + SPINE_GAP
    return Plan(cell, ordered, channel, (right, right + SPINE))


# ---------------------------------------------------------------- Magic script


class Script:
    def __init__(self):
        self.lines = []

    def add(self, text):
        self.lines.append(text)

    def box(self, x0, y0, x1, y1):
        values = [x0, y0, x1, y1]
        if any(value % GRID for value in values):
            raise LayoutError(f"off the {GRID} nm grid: {values}")
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty box {values}")
        return " ".join(str(value // GRID) for value in values)

    def paint(self, layer, x0, y0, x1, y1):
        self.add(f"p {layer} {self.box(x0, y0, x1, y1)}")

    def cell(self, name):
        self.add(f"begin {name}")

    def place(self, cell, instance, x, y):
        """An instance whose origin lands on (x, y)."""
        if x % GRID or y % GRID:
            raise LayoutError(f"{instance} off the grid at {x}, {y}")
        self.add(f"put {cell} {instance} {x // GRID} {y // GRID}")

    def label(self, text, layer, number, x0, y0, x1, y1):
        self.add(f"port_label {text} {layer} {number} {self.box(x0, y0, x1, y1)}")

    def text(self):
        return "\n".join(self.lines) + "\n"


PROLOGUE = """\
# Written by trisub layout from {design}; do not edit.
crashbackups stop
drc off
units internal
snap internal
proc p {{layer x0 y0 x1 y1}} {{ box values $x0 $y0 $x1 $y1; paint $layer }}
proc begin {{name}} {{
    puts "LAYOUT: drawing $name"
    load $name
}}
proc finish {{name}} {{ save $name }}
proc put {{cell instance x y}} {{
    box values 0 0 0 0
    getcell $cell child 0 0 parent $x $y
    identify $instance
}}
proc port_label {{text layer number x0 y0 x1 y1}} {{
    box values $x0 $y0 $x1 $y1
    label $text c $layer
    port make $number
}}
if {{[catch {{
"""

EPILOGUE = """\
}} problem]}} {{
    puts "LAYOUT ERROR: $problem"
    quit -noprompt
}}
puts "LAYOUT: writing {gds}"
if {{[catch {{ load {top}; gds write {gds} }} problem]}} {{
    puts "LAYOUT ERROR: $problem"
    quit -noprompt
}}
puts "LAYOUT DONE"
quit -noprompt
"""


def draw_finger(script, finger, layers):
    """Gate, half of each side's diffusion and both end caps, centred on the gate's centre."""
    length, width = finger.length, finger.width
    diff, fet = layers["diff"], layers["fet"]
    half_l, half_w = length // 2, width // 2
    if length % (2 * GRID) or width % (2 * GRID):
        raise design.DesignError(f"unit {finger.unit.name}: W and L must be multiples of {2 * GRID} nm to centre a finger on its gate")
    script.paint(diff, -half_l - SD // 2, -half_w, -half_l, half_w)
    script.paint(diff, half_l, -half_w, half_l + SD // 2, half_w)
    script.paint(fet, -half_l, -half_w, half_l, half_w)
    script.paint("poly", -half_l, -half_w - ENDCAP, half_l, -half_w)
    script.paint("poly", -half_l, half_w, half_l, half_w + ENDCAP)


def mcon_rows(width):
    """The y spans of the mcons along a source/drain contact of a strip this wide."""
    room = width - 2 * DIFF_ENC
    count = max(1, (room + 190) // MCON_PITCH)
    total = count * CUT + (count - 1) * (MCON_PITCH - CUT)
    start = (width - total) // 2 // GRID * GRID
    return [(start + k * MCON_PITCH, start + k * MCON_PITCH + CUT) for k in range(count)]


def draw_row(script, plan, row):
    diff, contact, tap, tap_contact = LAYERS[row.kind]
    script.cell(row.name)
    for finger in row.fingers:
        script.place(finger.cell, f"f{finger.index}", finger.centre, finger.width // 2)

    vias = {net: [] for net in row.tracks}   # net: via centres x on its track
    for strip in row.strips:
        width = strip.width
        # diffusion beyond the finger cells at both ends of the strip
        script.paint(diff, strip.x0, 0, strip.x0 + SD // 2, width)
        script.paint(diff, strip.x1 - SD // 2, 0, strip.x1, width)
    for column in row.columns:
        x0, x1 = column.x - CUT // 2, column.x + CUT // 2
        script.paint(contact, x0, DIFF_ENC, x1, column.width - DIFF_ENC)
        low = TAP_TOP - LI_EXT if column.net == row.supply else -LI_EXT + DIFF_ENC
        script.paint("li", x0, low, x1, column.width + LI_EXT - DIFF_ENC)
        if column.net in row.tracks:
            spans = mcon_rows(column.width)
            for y0, y1 in spans:
                script.paint("mcon", x0, y0, x1, y1)
            top = row.tracks[column.net] + VIA // 2 + M1_EXT
            script.paint("m1", column.x - STRAP // 2, spans[0][0] - 60, column.x + STRAP // 2, top)
            vias[column.net].append(column.x)

    # gates: poly up to a contact on the real fingers, down to one on the dummies
    for finger in row.fingers:
        width = finger.width
        if finger.dummy:
            script.paint("poly", finger.x0, -PC_GAP - CUT - POLY_ENC, finger.x1, 0)
            script.paint("pc", finger.x0 + PC_INSET, -PC_GAP - CUT, finger.x1 - PC_INSET, -PC_GAP)
            script.paint("li", finger.x0 - SD // 2 - CUT // 2, -PC_GAP - CUT, finger.x1 + SD // 2 + CUT // 2, -PC_GAP)
        else:
            script.paint("poly", finger.x0, width, finger.x1, width + PC_GAP + CUT + POLY_ENC)
            script.paint("pc", finger.x0 + PC_INSET, width + PC_GAP, finger.x1 - PC_INSET, width + PC_GAP + CUT)
    for bus in row.buses:
        width = bus.width
        x0 = bus.fingers[0].x0 + PC_INSET - LI_EXT
        x1 = bus.fingers[-1].x1 - PC_INSET + LI_EXT
        script.paint("li", x0, width + PC_GAP, x1, width + PC_GAP + CUT)
        for finger in bus.fingers:
            centre = finger.centre
            script.paint("mcon", centre - CUT // 2, width + PC_GAP, centre + CUT // 2, width + PC_GAP + CUT)
            top = row.tracks[bus.net] + VIA // 2 + M1_EXT
            script.paint("m1", centre - STRAP // 2, width + PC_GAP - 60, centre + STRAP // 2, top)
            vias[bus.net].append(centre)

    # tracks
    for net, y in row.tracks.items():
        xs = vias[net] + ([plan.channel[net] - row.x] if net in plan.channel else [])
        script.paint("m2", min(xs) - VIA // 2 - M1_EXT, y - VIA // 2, max(xs) + VIA // 2 + M1_EXT, y + VIA // 2)
        for x in vias[net]:
            script.paint("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    # tap strip, its local interconnect and the metal1 rail out to the supply spine
    tap_y0, tap_y1 = TAP_TOP - TAP_H, TAP_TOP
    cut_y0, cut_y1 = tap_y0 + DIFF_ENC, tap_y1 - DIFF_ENC
    script.paint(tap, 0, tap_y0, row.length, tap_y1)
    script.paint(tap_contact, TAP_ENC, cut_y0, row.length - TAP_ENC, cut_y1)
    script.paint("li", TAP_ENC - LI_EXT, cut_y0 - 20, row.length - TAP_ENC + LI_EXT, cut_y1 + 20)
    supply_columns = [column.x for column in row.columns if column.net == row.supply]
    for x in supply_columns:
        script.paint("mcon", x - CUT // 2, cut_y0, x + CUT // 2, cut_y1)
    script.paint("m1", -RAIL_LEAD, cut_y0 - 35, plan.spine[1] - row.x, cut_y1 + 35)
    script.add(f"finish {row.name}")


def draw_top(script, plan):
    cell = plan.cell
    script.cell(cell.name)
    for row in plan.rows:
        script.place(row.name, row.name, row.x, row.y)

    # one n-well over the PMOS rows, enclosing their diffusion and taps
    pmos = [row for row in plan.rows if row.kind == "pmos"]
    if pmos:
        low = min(row.y + TAP_TOP - TAP_H for row in pmos) - WELL_ENC
        high = max(row.y + row.top_diff + PC_GAP + CUT + POLY_ENC for row in pmos) + WELL_ENC
        script.paint("nwell", -WELL_ENC, low, max(row.x + row.length for row in pmos) + WELL_ENC, high)

    # channel wires
    numbers = {net: k + 1 for k, net in enumerate(cell.ports)}
    for net, x in plan.channel.items():
        ys = [row.y + row.tracks[net] for row in plan.rows if net in row.tracks]
        y0 = min(ys) - VIA // 2 - M1_EXT
        y1 = max(max(ys) + VIA // 2 + M1_EXT, y0 + 700)
        script.paint("m1", x - STRAP // 2, y0, x + STRAP // 2, y1)
        for y in ys:
            script.paint("via", x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        if net in numbers:
            middle = (y0 + y1) // 2 // GRID * GRID
            script.label(net, "m1", numbers[net], x - STRAP // 2, middle - 100, x + STRAP // 2, middle + 100)

    # supply spines on the right, one for each supply, over the rails of its rows
    x0, x1 = plan.spine
    for supply in dict.fromkeys(row.supply for row in plan.rows):
        rails = [row.y + TAP_TOP - TAP_H // 2 for row in plan.rows if row.supply == supply]
        y0, y1 = min(rails) - 500, max(rails) + 500
        others = [row.y + TAP_TOP - TAP_H // 2 for row in plan.rows if row.supply != supply]
        if any(y0 - 500 < other < y1 + 500 for other in others):
            raise LayoutError(f"the rows of {supply} are not stacked together, so its spine would cross another rail")
        script.paint("m1", x0, y0, x1, y1)
        if supply in numbers:
            middle = (y0 + y1) // 2 // GRID * GRID
            script.label(supply, "m1", numbers[supply], x0, middle - 100, x1, middle + 100)
    script.add(f"finish {cell.name}")


def script_for(cell, gds_name=None, source="the design table"):
    """The whole Magic script that draws the cell and writes its GDS."""
    layout = plan(cell)
    gds_name = gds_name or f"{cell.name}.gds"
    script = Script()
    cells = {}
    for row in layout.rows:
        for finger in row.fingers:
            cells.setdefault(finger.cell, finger)
    for name, finger in cells.items():
        kind, fet = kind_of(finger.unit)
        script.cell(name)
        draw_finger(script, finger, {"diff": LAYERS[kind][0], "fet": fet})
        script.add(f"finish {name}")
    for row in layout.rows:
        draw_row(script, layout, row)
    draw_top(script, layout)
    text = PROLOGUE.format(design=source) + script.text()
    text += EPILOGUE.format(gds=gds_name, top=cell.name)
    return text, layout


# ---------------------------------------------------------------- running Magic


def tools():
    """Magic and the kit's rc file for it, or LayoutError naming what is missing."""
    magic = shutil.which("magic")
    if not magic:
        raise LayoutError("Magic is not on PATH")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError(f"PDK_ROOT is not set, so Magic's rc file {MAGICRC} cannot be found")
    if not (Path(root) / MAGICRC).is_file():
        raise LayoutError(f"PDK_ROOT {root} does not hold {MAGICRC}")
    return magic, Path(root) / MAGICRC


def run_magic(script_path, folder):
    """Run Magic in batch on the script in the folder; forward its progress; return what it printed."""
    magic, rc = tools()
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rc), script_path.name]
    progress(f"running {' '.join(command[:4])} ... {script_path.name} in {folder}")
    lines = []
    with subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                          text=True, errors="replace") as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            lines.append(line)
            if line.startswith("LAYOUT:"):
                progress(line[len("LAYOUT:"):].strip())
    output = "\n".join(lines)
    (folder / "magic.log").write_text(output + "\n")
    problems = [line for line in lines if line.startswith("LAYOUT ERROR") or re.match(r"\s*(Error|Unrecognized|Unknown|Bad|Invalid)\b", line)]
    if process.returncode != 0 or problems or "LAYOUT DONE" not in lines:
        raise LayoutError(f"Magic failed (exit {process.returncode}): " + ("; ".join(problems[:3]) or "it stopped before the end")
                          + f"; see {folder / 'magic.log'}")
    return output


def install(fresh, folder):
    """Move the files of a finished run into the folder, over the last run's, and drop the cells it no longer has."""
    folder.mkdir(parents=True, exist_ok=True)
    written = {path.name for path in fresh.iterdir()}
    for old in folder.glob("*.mag"):
        if old.name not in written:
            old.unlink()
    for path in fresh.iterdir():
        os.replace(path, folder / path.name)
    shutil.rmtree(fresh)


def size(gds, top):
    """The top cell's extent as Magic wrote it."""
    import klayout.db as db
    found = db.Layout()
    found.read(str(gds))
    if not found.has_cell(top):
        raise LayoutError(f"{gds} has no cell {top}")
    box = found.cell(top).dbbox()
    return f"{top} is {box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.0f} um2)"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="trisub layout",
        description="Write the Magic script of ota_mirrors, run Magic and leave its GDS. "
                    "DRC is a sign-off check and is not run here. Run it with signoff run signoff/ota.toml --only drc.")
    parser.add_argument("--design", type=Path, default=design.MIRRORS, help="device table (default design/ota_mirrors.toml)")
    parser.add_argument("--out", type=Path, default=OUT, help="folder for the script, the .mag files and the GDS (default build/layout)")
    parser.add_argument("--script-only", action="store_true", help="write the script into the folder and stop")
    args = parser.parse_args(argv)

    cell = design.load(args.design)
    folder = args.out.resolve()
    gds_name = f"{cell.name}.gds"
    text, layout = script_for(cell, gds_name, source=str(args.design))
    fingers = sum(len(row.fingers) for row in layout.rows)
    if args.script_only:
        folder.mkdir(parents=True, exist_ok=True)
        script = folder / f"{cell.name}.tcl"
        script.write_text(text)
        progress(f"wrote {script} for {len(layout.rows)} rows and {fingers} fingers")
        return 0

    # Draw in a fresh folder, so that the last good layout stays until Magic has written the new one
    tools()
    fresh = folder.with_name(f"{folder.name}.new")
    shutil.rmtree(fresh, ignore_errors=True)
    fresh.mkdir(parents=True)
    script = fresh / f"{cell.name}.tcl"
    script.write_text(text)
    progress(f"wrote {script} for {len(layout.rows)} rows and {fingers} fingers")
    run_magic(script, fresh)
    gds = fresh / gds_name
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LayoutError(f"Magic wrote no {gds}")
    summary = size(gds, cell.name)

    install(fresh, folder)
    progress(f"wrote {folder / gds_name}: {summary}")
    return 0


if __name__ == "__main__":
    raise SystemExit(cli.main(["layout", *sys.argv[1:]]))
