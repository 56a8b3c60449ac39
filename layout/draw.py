import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
    "lvtn": (125, 44), "poly_res": (66, 13), "capm": (89, 44),
}

# magic reads text on the pin purpose as a port
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut between a metal and the next one up: size, space, lower and upper enclosure as (least, on one axis)
CUTS = {
    "li": ("mcon", 0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "met1": ("via1", 0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "met2": ("via2", 0.2, 0.2, (0.04, 0.085), (0.065, 0.085)),
    "met3": ("via3", 0.2, 0.2, (0.06, 0.09), (0.065, 0.09)),
    "met4": ("via4", 0.8, 0.8, (0.19, 0.19), (0.31, 0.31)),
}

GRID = 0.005
KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, name, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.shapes(cell.layout().layer(*LAYERS[name])).insert(box)
    return box


def fill(box, size, space, margin_x, margin_y):
    """cut boxes of one size centred in box, as many as fit"""
    columns = math.floor((box.width() - 2 * margin_x + space) / (size + space) + 1e-6)
    rows = math.floor((box.height() - 2 * margin_y + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        return []
    x = snap(box.center().x - (columns * size + (columns - 1) * space) / 2)
    y = snap(box.center().y - (rows * size + (rows - 1) * space) / 2)
    return [db.DBox(x + i * (size + space), y + j * (size + space), x + i * (size + space) + size, y + j * (size + space) + size)
            for i in range(columns) for j in range(rows)]


def cuts(cell, name, box, size, space, margin_x, margin_y):
    placed = fill(box, size, space, margin_x, margin_y)
    for cut in placed:
        rect(cell, name, cut.left, cut.bottom, cut.right, cut.top)
    return placed


def via_stack(cell, box, bottom, top):
    """metal on every layer from bottom to top over box, joined by as many cuts as fit"""
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for metal in levels:
        rect(cell, metal, box.left, box.bottom, box.right, box.top)
    for metal in levels[:-1]:
        name, size, space, lower, upper = CUTS[metal]
        least, wide = max(lower[0], upper[0]), max(lower[1], upper[1])
        margin_x = wide if box.width() + 1e-6 >= size + 2 * wide else least
        margin_y = wide if box.height() + 1e-6 >= size + 2 * wide else least
        if margin_x < wide and margin_y < wide:
            raise ValueError(f"{name} does not fit in {box}")
        if not cuts(cell, name, box, size, space, margin_x, margin_y):
            raise ValueError(f"{name} does not fit in {box}")
    return box


def via_size(bottom, top):
    levels = METALS[METALS.index(bottom):METALS.index(top)]
    return max(CUTS[metal][1] + 2 * max(CUTS[metal][3][1], CUTS[metal][4][1]) for metal in levels)


def via(cell, x, y, bottom, top):
    """the smallest square stack centred on x, y"""
    half = snap(via_size(bottom, top) / 2 + 0.0024)
    return via_stack(cell, db.DBox(x - half, y - half, x + half, y + half), bottom, top)


def wire(cell, metal, x0, y0, x1, y1, width):
    """a straight wire between two points, its ends squared off half a width beyond them"""
    half = width / 2
    if abs(y1 - y0) < 1e-9:
        return rect(cell, metal, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    if abs(x1 - x0) < 1e-9:
        return rect(cell, metal, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    raise ValueError("wires run along one axis")


def landing(cell, pad, y, top, width):
    """met1 from a pad straight to height y, unless y lies on the pad, and a via stack up to top there"""
    x = pad.center().x
    if not pad.bottom <= y <= pad.top:
        start = pad.bottom if y < pad.bottom else pad.top
        wire(cell, "met1", x, start, x, y, width)
    via(cell, x, y, "met1", top)
    return x


def pin(cell, metal, box, text):
    layer = cell.layout().layer(*PINS[metal])
    cell.shapes(layer).insert(box)
    cell.shapes(layer).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


class Terminal:
    def __init__(self, net, kind, box):
        self.net, self.kind, self.box = net, kind, box


def diffusion_contact(cell, x, y0, y1, width=0.55):
    """licon column on diffusion centred on x, with li, mcon and a met1 pad; returns the pad"""
    column = db.DBox(x - width / 2, y0, x + width / 2, y1)
    placed = cuts(cell, "licon", column, 0.17, 0.17, 0.12, 0.1)
    top, bottom = max(c.top for c in placed), min(c.bottom for c in placed)
    local = rect(cell, "li", x - 0.125, bottom - 0.08, x + 0.125, top + 0.08)
    holes = cuts(cell, "mcon", local, 0.17, 0.19, 0.04, 0.0)
    return rect(cell, "met1", x - 0.16, min(c.bottom for c in holes) - 0.06, x + 0.16, max(c.top for c in holes) + 0.06)


def gate_contact(cell, x0, x1, y):
    """poly head above a gate from x0 to x1, its licons starting at y; returns the met1 pad"""
    centre = (x0 + x1) / 2
    head = db.DBox(min(x0, centre - 0.165), y - 0.08, max(x1, centre + 0.165), y + 0.25)
    rect(cell, "poly", head.left, head.bottom, head.right, head.top)
    placed = cuts(cell, "licon", head, 0.17, 0.17, 0.08, 0.08)
    left, right = min(c.left for c in placed), max(c.right for c in placed)
    local = rect(cell, "li", left - 0.04, y - 0.08, right + 0.04, y + 0.25)
    holes = cuts(cell, "mcon", local, 0.17, 0.19, 0.0, 0.08)
    rect(cell, "npc", head.left - 0.1, y - 0.1, head.right + 0.1, y + 0.27)
    return rect(cell, "met1", min(min(c.left for c in holes) - 0.03, centre - 0.16), y - 0.06,
                max(max(c.right for c in holes) + 0.03, centre + 0.16), y + 0.23)


def mos_row(cell, x, y, fingers, w, l, kind, lvt=True, contact=0.55, gap=0.6):
    """unit fingers (left net, gate net, right net) in a row from x, diffusion from y to y + w,
    sharing diffusion where a finger's left net is its neighbour's right net"""
    terminals, segments, gates = [], [], []
    cursor, previous = x, None
    for left, gate, right in fingers:
        if previous != left:
            if previous is not None:
                cursor += gap
            segments.append([cursor, cursor])
            terminals.append(Terminal(left, "sd", diffusion_contact(cell, cursor + contact / 2, y, y + w, contact)))
            cursor += contact
        gates.append((gate, cursor, cursor + l))
        cursor += l
        terminals.append(Terminal(right, "sd", diffusion_contact(cell, cursor + contact / 2, y, y + w, contact)))
        cursor += contact
        segments[-1][1] = cursor
        previous = right

    for start, end in segments:
        rect(cell, "diff", start, y, end, y + w)
    for gate, x0, x1 in gates:
        rect(cell, "poly", x0, y - 0.15, x1, y + w + 0.35)
        terminals.append(Terminal(gate, "gate", gate_contact(cell, x0, x1, y + w + 0.35)))

    # one implant over the row, so that gaps between diffusions stay merged
    body = db.DBox(x, y, cursor, y + w)
    implant = "nsdm" if kind == "nmos" else "psdm"
    rect(cell, implant, body.left - 0.125, body.bottom - 0.125, body.right + 0.125, body.top + 0.125)
    if lvt:
        rect(cell, "lvtn", body.left - 0.2, body.bottom - 0.2, body.right + 0.2, body.top + 0.2)
    return terminals, db.DBox(x, y - 0.15, cursor, y + w + 0.6)


def tap_ring(cell, box, width, kind):
    """tap diffusion of one width just inside box, contacted all round, with li and met1 over it"""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [db.DBox(box.left, box.bottom, box.right, box.bottom + width),
             db.DBox(box.left, box.top - width, box.right, box.top),
             db.DBox(box.left, box.bottom, box.left + width, box.top),
             db.DBox(box.right - width, box.bottom, box.right, box.top)]
    for number, side in enumerate(sides):
        rect(cell, "tap", side.left, side.bottom, side.right, side.top)
        rect(cell, implant, side.left - 0.125, side.bottom - 0.125, side.right + 0.125, side.top + 0.125)
        rect(cell, "li", side.left, side.bottom, side.right, side.top)
        rect(cell, "met1", side.left, side.bottom, side.right, side.top)
        inner = side if number < 2 else db.DBox(side.left, side.bottom + width + 0.2, side.right, side.top - width - 0.2)
        cuts(cell, "licon", inner, 0.17, 0.17, 0.12, 0.12)
        cuts(cell, "mcon", inner, 0.17, 0.19, 0.12, 0.12)
    return sides


def stripe(cell, x0, x1, y, kind):
    """a tap strip across a ring, so no diffusion lies farther than latch-up allows from a tap"""
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, "tap", x0, y, x1, y + 0.5)
    rect(cell, implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.625)
    rect(cell, "li", x0, y, x1, y + 0.5)
    # contacts stop short of the ring's own
    cuts(cell, "licon", db.DBox(x0 + 1.0, y, x1 - 1.0, y + 0.5), 0.17, 0.17, 0.12, 0.12)


def res_high_po_row(cell, x, y, w, l, count, space):
    """res_high_po units side by side, bodies from y to y + l; their marker is exactly the body,
    since magic reports the marker's length. Returns (bottom pad, top pad) in met1 for each unit."""
    head = 2.08
    pads = []
    for number in range(count):
        left = x + number * (w + space)
        rect(cell, "poly", left, y - head, left + w, y + l + head)
        rect(cell, "poly_res", left, y, left + w, y + l)
        ends = []
        for bottom in (y - head, y + l):
            # slot licons, 0.19 by 2.0, from the marker's edge
            end = db.DBox(left, bottom, left + w, bottom + head)
            slot_y = bottom + 0.08 if bottom < y else bottom
            slots = math.floor((w - 0.16 + 0.52) / 0.71 + 1e-6)
            first = left + (w - slots * 0.19 - (slots - 1) * 0.52) / 2
            for i in range(slots):
                rect(cell, "licon", first + i * 0.71, slot_y, first + i * 0.71 + 0.19, slot_y + 2.0)
            rect(cell, "li", end.left, end.bottom, end.right, end.top)
            cuts(cell, "mcon", end, 0.17, 0.19, 0.12, 0.12)
            ends.append(rect(cell, "met1", end.left, end.bottom, end.right, end.top))
        pads.append(tuple(ends))
    right = x + count * w + (count - 1) * space
    rect(cell, "rpm", x - 0.2, y - head - 0.2, right + 0.2, y + l + head + 0.2)
    rect(cell, "psdm", x - 0.2, y - head - 0.2, right + 0.2, y + l + head + 0.2)
    rect(cell, "npc", x - 0.1, y - head - 0.1, right + 0.1, y + l + head + 0.1)
    return pads


def mim_cap(cell, x, y, w, l):
    """cap_mim_m3_1 of w by l at x, y: returns (met4 top plate, met3 bottom plate)"""
    rect(cell, "capm", x, y, x + w, y + l)
    bottom = rect(cell, "met3", x - 0.3, y - 0.3, x + w + 0.3, y + l + 0.3)
    cuts(cell, "via3", db.DBox(x, y, x + w, y + l), 0.2, 0.2, 0.3, 0.3)
    top = rect(cell, "met4", x + 0.1, y + 0.1, x + w - 0.1, y + l - 0.1)
    return top, bottom


def kit_cell(layout, name):
    source = db.Layout()
    source.read(os.path.join(os.environ["PDK_ROOT"], KIT_GDS))
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell
