import collections
import os
import sys

import klayout.db as db

# the script writes nothing outside build/, compiled modules included
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "gain_core.gds")

# counts the corner runs may still move: fingers a side, the pedestal diode's in all
BLEEDS = 48
PEDESTAL_BLEEDS = 6
PEDESTAL_DIODES = 5
TRIMS = 4

PITCH = 0.7
STRAP_PITCH = 2.0
TRACK = 0.32
SPINE = 0.4
GROUP_GAP = 1.5

PORTS = ["vdd", "vss", "pd_b", "i_core", "ip_core", "itail", "vgc", "trim_drive", "trim_gate",
         "inp", "inn", "outp", "outn"]
PROBED = ["tail", "centre", "cancel_tap_p", "cancel_tap_n", "cancel_source", "pedestal_gate",
          "pedestal_switch", "reference", "reference_switch", "cmfb_source", "cmfb_switch",
          "cmfb_drain_p", "cmfb_drain_n"]

RIGHT_SPINES = ["reference", "cmfb_source", "cmfb_switch", "reference_switch", "pedestal_switch", "pd_b"]
LOOP_SPINES = ["centre", "trim_gate", "trim_drive", "cmfb_drain_p", "cmfb_drain_n"]

# (drain, gate, source) of each finger kind
KINDS = {
    "I": ("itail", "itail", "vss"),
    "P": ("ip_core", "ip_core", "vss"),
    "C": ("i_core", "i_core", "vss"),
    "T": ("tail", "itail", "vss"),
    "X": ("cancel_source", "itail", "vss"),
    "E": ("tail", "ip_core", "vss"),
    "F": ("tail", "i_core", "vss"),
    "M": ("cmfb_source", "itail", "cmfb_switch"),
    "N": ("cmfb_source", "ip_core", "cmfb_switch"),
    "G": ("pedestal_gate", "i_core", "pedestal_switch"),
    "R": ("reference", "ip_core", "reference_switch"),
    "K": ("reference", "i_core", "reference_switch"),
    "D": ("vss", "vss", "vss"),
    "A": ("outn", "inp", "tail"),
    "B": ("outp", "inn", "tail"),
    "U": ("outp", "cancel_tap_n", "cancel_source"),
    "V": ("outn", "cancel_tap_p", "cancel_source"),
    "c": ("cmfb_drain_p", "centre", "cmfb_source"),
    "r": ("cmfb_drain_n", "reference", "cmfb_source"),
    "o": ("trim_drive", "reference", "cmfb_source"),
    "p": ("outp", "vgc", "vdd"),
    "n": ("outn", "vgc", "vdd"),
    "q": ("outp", "pedestal_gate", "vdd"),
    "m": ("outn", "pedestal_gate", "vdd"),
    "g": ("pedestal_gate", "pedestal_gate", "vdd"),
    "s": ("outp", "trim_gate", "vdd"),
    "t": ("outn", "trim_gate", "vdd"),
    "l": ("cmfb_drain_p", "cmfb_drain_p", "vdd"),
    "k": ("cmfb_drain_n", "cmfb_drain_n", "vdd"),
    "d": ("trim_drive", "trim_drive", "vdd"),
    "W": ("vdd", "vdd", "vdd"),
    "S": ("pedestal_switch", "pd_b", "vss"),
    "Q": ("reference_switch", "pd_b", "vss"),
    "Z": ("cmfb_switch", "pd_b", "vss"),
    "H": ("pedestal_gate", "pd_b", "vdd"),
    "J": ("trim_gate", "pd_b", "vdd"),
}

# tail family, diodes in the middle of each row, the switched legs at the ends;
# the ptat and constant diodes change sides from one row to the other
TAIL_ROWS = [
    "DMMNMMD" + "TTTTXXTTTTEFTTTTTTTTPPII" + "IICCTTTTTTTTFETTTTXXTTTT" + "DMMNMMD",
    "DGGDKRRKD" + "TTXXTTTTTTTTTTTTTTCCII" + "EF" + "IIPPTTTTTTTTTTTTTTXXTT" + "DKRRKKD",
]


def orient(letters):
    """fingers left to right, each turned so that it shares diffusion with its neighbours where it can"""
    devices = [KINDS[letter] for letter in letters]
    fingers = []
    for i, (drain, gate, source) in enumerate(devices):
        previous = fingers[-1][2] if fingers else None
        following = devices[i + 1] if i + 1 < len(devices) else None
        if previous == source:
            fingers.append((source, gate, drain))
        elif previous == drain:
            fingers.append((drain, gate, source))
        elif following and drain in (following[0], following[2]):
            fingers.append((source, gate, drain))
        else:
            fingers.append((drain, gate, source))
    return fingers


def interleave(first, second, count):
    """count of each letter in one row, alternating by pairs and mirrored about the middle"""
    half = []
    left = {first: (count + 1) // 2, second: count // 2}
    for i in range(count):
        wanted = first if (i // 2) % 2 == 0 else second
        if left[wanted] == 0:
            wanted = second if wanted == first else first
        left[wanted] -= 1
        half.append(wanted)
    other = half[::-1] if count % 2 == 0 else [second if x == first else first for x in half][::-1]
    return "".join(half), "".join(other)


def row_width(fingers, l, contact=0.55, gap=0.6):
    width, previous = 0.0, None
    for left, _, right in fingers:
        if previous != left:
            width += (gap if previous is not None else 0.0) + contact
        width += l + contact
        previous = right
    return width


class Group:
    def __init__(self, letters, w, l, kind, lvt=True):
        self.fingers = orient(letters)
        self.w, self.l, self.kind, self.lvt = w, l, kind, lvt
        self.width = row_width(self.fingers, l)
        self.x = 0.0


class Wiring:
    """met2 tracks by net in each band joined by met3 spines, and met3 output straps joined by met4 spines"""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = collections.defaultdict(list)
        self.straps = collections.defaultdict(list)
        self.spine_x = {}

    def drop(self, pad, net, y):
        return draw.landing(self.cell, pad, y, "met2", TRACK)

    def track(self, net, y, x0, x1):
        self.tracks[net].append((y, x0, x1))

    def lift(self, pad, net, y):
        return draw.landing(self.cell, pad, y, "met3", TRACK)

    def strap(self, net, y, x0, x1):
        self.straps[net].append((y, x0, x1))

    def span(self, reach, lifted):
        """one track or strap per net and height, across the x positions that reach it"""
        for (net, at), xs in reach.items():
            self.track(net, at, min(xs), max(xs))
        for (net, at), xs in lifted.items():
            self.strap(net, at, min(xs), max(xs))

    def finish(self, channel):
        """spines for nets with more than one track, unplaced ones in the channel leftwards from x = channel;
        returns a place for each net's label"""
        ends = {}
        free = channel
        for net, straps in sorted(self.straps.items()):
            ends[net] = self.comb(straps, self.spine_x[net], "met3", "met4", SPINE)
        for net, tracks in sorted(self.tracks.items()):
            if len(tracks) < 2 and net not in self.spine_x:
                y, x0, x1 = tracks[0]
                draw.rect(self.cell, "met2", x0 - TRACK / 2, y - TRACK / 2, x1 + TRACK / 2, y + TRACK / 2)
                ends[net] = ("met2", db.DBox(x0 - TRACK / 2, y - TRACK / 2, x0 + 0.8, y + TRACK / 2))
                continue
            if net not in self.spine_x:
                self.spine_x[net] = free
                free -= 1.0
            ends[net] = self.comb(tracks, self.spine_x[net], "met2", "met3", TRACK)
        return ends

    def comb(self, runs, x, metal, upper, width):
        """runs on metal reaching a spine at x one metal up; returns where the net's label goes"""
        for y, x0, x1 in runs:
            draw.rect(self.cell, metal, min(x0, x) - width / 2, y - width / 2, max(x1, x) + width / 2, y + width / 2)
            draw.via(self.cell, x, y, metal, upper)
        low, high = min(y for y, *_ in runs), max(y for y, *_ in runs)
        spine = draw.wire(self.cell, upper, x, low, x, high, SPINE)
        return upper, db.DBox(spine.left, spine.bottom, spine.right, spine.bottom + 0.8)


def ordered(preferred, nets):
    seen = [net for net in preferred if net in nets]
    return seen + [net for net in dict.fromkeys(nets) if net not in seen]


def lean(cell, terminals, nets, w, contact=0.55):
    """cut the contacts of nets back to a landing at the diffusion's lower end, keeping the drain's
    fringe to the neighbouring gates off the outputs"""
    layout = cell.layout()
    result = []
    for terminal in terminals:
        if terminal.kind != "sd" or terminal.net not in nets:
            result.append(terminal)
            continue
        x = terminal.box.center().x
        bottom = terminal.box.center().y - w / 2
        column = db.DBox(x - contact / 2, bottom, x + contact / 2, bottom + w).enlarged(0.01, 0.01)
        for name in ("licon", "li", "mcon", "met1"):
            shapes = cell.shapes(layout.layer(*draw.LAYERS[name]))
            for shape in [shape for shape in shapes.each_overlapping(column) if shape.dbbox().inside(column)]:
                shapes.erase(shape)
        landing = draw.diffusion_contact(cell, x, bottom, bottom + 0.8, contact)
        result.append(draw.Terminal(terminal.net, terminal.kind, landing))
    return result


def band(cell, wiring, y, groups, below=(), above=(), straps=()):
    """groups side by side on one baseline: diffusion tracks below them, gate tracks above, and between
    the diffusion and its tracks a met3 strap for each net in straps, the first nearest; returns the top"""
    sd = ordered(below, [net for g in groups for left, _, right in g.fingers for net in (left, right) if net not in straps])
    gates = ordered(above, [gate for g in groups for _, gate, _ in g.fingers])
    sd_y = {net: y + 0.3 + i * PITCH for i, net in enumerate(sd)}
    base = y + 0.3 + len(sd) * PITCH + 0.4 + (PITCH + (len(straps) - 1) * STRAP_PITCH if straps else 0.0)
    strap_y = {net: base - 0.9 - i * STRAP_PITCH for i, net in enumerate(straps)}
    tallest = max(g.w for g in groups)
    gate_y = {net: base + tallest + 1.1 + i * PITCH for i, net in enumerate(gates)}
    reach, lifted = collections.defaultdict(list), collections.defaultdict(list)
    for g in groups:
        terminals, _ = draw.mos_row(cell, g.x, base, g.fingers, g.w, g.l, g.kind, g.lvt)
        for terminal in lean(cell, terminals, straps, g.w):
            if terminal.kind == "sd" and terminal.net in straps:
                at = strap_y[terminal.net]
                lifted[(terminal.net, at)].append(wiring.lift(terminal.box, terminal.net, at))
                continue
            at = (sd_y if terminal.kind == "sd" else gate_y)[terminal.net]
            reach[(terminal.net, at)].append(wiring.drop(terminal.box, terminal.net, at))
    wiring.span(reach, lifted)
    return max(gate_y.values()) + 0.3


def facing(cell, wiring, y, lower, upper, zone):
    """two rows face to face, the lower one mirrored, sharing met3 straps for the nets in zone (bottom up)
    between their diffusions; sources and gates go to tracks on the far sides. Returns the top"""
    outer = [[net for net in ordered(["vdd"], [n for f in g.fingers for n in (f[0], f[2])] + [f[1] for f in g.fingers])
              if net not in zone] for g in (lower, upper)]
    w = max(lower.w, upper.w)
    lower_y = {net: y + 0.3 + (len(outer[0]) - 1 - i) * PITCH for i, net in enumerate(outer[0])}
    seam = y + 0.3 + len(outer[0]) * PITCH + 1.1 + w
    strap_y = {net: seam + 0.9 + i * STRAP_PITCH for i, net in enumerate(zone)}
    base = seam + 0.9 + (len(zone) - 1) * STRAP_PITCH + 0.9
    upper_y = {net: base + w + 1.1 + i * PITCH for i, net in enumerate(outer[1])}
    reach, lifted = collections.defaultdict(list), collections.defaultdict(list)

    # the lower row is drawn upright in a cell of its own and placed mirrored, its diffusion ending at the seam
    row = cell.layout().create_cell(cell.name + "_mirrored")
    terminals, _ = draw.mos_row(row, lower.x, -lower.w, lower.fingers, lower.w, lower.l, lower.kind, lower.lvt)
    terminals = lean(row, terminals, zone, lower.w)
    flip = db.DTrans(db.DTrans.M0, db.DVector(0, seam - lower.w))
    cell.insert(db.DCellInstArray(row.cell_index(), flip))
    placed = [draw.Terminal(t.net, t.kind, t.box.transformed(flip)) for t in terminals]
    rows = [(placed, lower_y)]
    terminals, _ = draw.mos_row(cell, upper.x, base, upper.fingers, upper.w, upper.l, upper.kind, upper.lvt)
    rows.append((lean(cell, terminals, zone, upper.w), upper_y))

    # a lower drop to a far strap must not meet an upper drop of another net coming down past it
    drops = [[(t.box.center().x, t.net) for t in terminals if t.kind == "sd" and t.net in zone] for terminals, _ in rows]
    for x, net in drops[0]:
        for other_x, other in drops[1]:
            if other != net and strap_y[other] < strap_y[net] and abs(x - other_x) < 1.0:
                raise ValueError(f"{net} and {other} drops meet in the strap zone at x = {x:.3f}")

    for terminals, tracks in rows:
        for terminal in terminals:
            if terminal.kind == "sd" and terminal.net in zone:
                at = strap_y[terminal.net]
                lifted[(terminal.net, at)].append(wiring.lift(terminal.box, terminal.net, at))
            else:
                at = tracks[terminal.net]
                reach[(terminal.net, at)].append(wiring.drop(terminal.box, terminal.net, at))
    wiring.span(reach, lifted)
    return max(upper_y.values()) + 0.3


def place(groups, centre):
    """groups side by side, centred on centre"""
    total = sum(g.width for g in groups) + GROUP_GAP * (len(groups) - 1)
    x = centre - total / 2
    for g in groups:
        g.x = x
        x += g.width + GROUP_GAP


def resistors(cell, wiring, y, rows, below=(), straps=()):
    """res_high_po rows side by side: each unit (x, w, l, bottom net, top net), the units of a row sharing
    its implants; adjacent pads of one net are joined in met1, and the nets in straps go up to met3
    from the pad. Returns the top"""
    head = 2.08
    bottom_nets = ordered(below, [unit[3] for units in rows for unit in units])
    bottom_y = {net: y + 0.3 + i * PITCH for i, net in enumerate(bottom_nets)}
    body = y + 0.3 + len(bottom_nets) * PITCH + 0.5 + head
    reach = collections.defaultdict(list)
    top = body
    for units in rows:
        longest = max(unit[2] for unit in units)
        top_nets = list(dict.fromkeys(unit[4] for unit in units if unit[4] not in straps))
        top_y = {net: body + longest + head + 0.5 + i * PITCH for i, net in enumerate(top_nets)}
        pads = []
        for x, w, l, low, high in units:
            pads.append(draw.res_high_po_row(cell, x, body, w, l, 1, 0.0)[0])
        left, right = units[0][0], units[-1][0] + units[-1][1]
        # one implant over the row: unit implants alone sit closer than rpm spacing
        draw.rect(cell, "rpm", left - 0.2, body - head - 0.2, right + 0.2, body + longest + head + 0.2)
        draw.rect(cell, "psdm", left - 0.2, body - head - 0.2, right + 0.2, body + longest + head + 0.2)
        draw.rect(cell, "npc", left - 0.1, body - head - 0.1, right + 0.1, body + longest + head + 0.1)
        for side, (nets_y, index) in enumerate([(bottom_y, 3), (top_y, 4)]):
            for number, unit in enumerate(units):
                pad, net = pads[number][side], unit[index]
                follows = number + 1 < len(units) and units[number + 1][index] == net
                if follows:
                    nxt = pads[number + 1][side]
                    if abs(nxt.bottom - pad.bottom) < 1e-6:
                        draw.rect(cell, "met1", pad.right, pad.bottom, nxt.left, pad.top)
                        continue
                if net in straps:
                    x = wiring.lift(pad, net, pad.center().y)
                    wiring.strap(net, pad.center().y, x, x)
                    continue
                reach[(net, nets_y[net])].append(wiring.drop(pad, net, nets_y[net]))
        top = max(top, max(top_y.values()) + 0.3)
    for (net, track_y), xs in reach.items():
        wiring.track(net, track_y, min(xs), max(xs))
    return top


def load_units(centre):
    """the halves and taps alternating between two dummies, mirrored about the middle, where the taps meet"""
    pitch = 3.0
    units = [(7.9, "vss", "vss"), (7.9, "cancel_tap_p", "outp"), (1.5, "cancel_tap_n", "centre"),
             (1.5, "cancel_tap_p", "centre"), (7.9, "cancel_tap_n", "outn"), (7.9, "vss", "vss")]
    left = centre - (len(units) * pitch - 1.0) / 2
    return [(left + i * pitch, 2.0, l, low, high) for i, (l, low, high) in enumerate(units)]


def reference_units(x):
    """five series units from vdd to reference between two dummies"""
    chain = ["vdd", "reference1", "reference2", "reference3", "reference4", "reference"]
    units = [(x, 1.0, 14.26, "vss", "vss")]
    for i in range(5):
        low, high = chain[i], chain[i + 1]
        # alternate ends so each inner node is one met1 bridge
        bottom, top = (low, high) if i % 2 == 0 else (high, low)
        units.append((x + (i + 1) * 2.0, 1.0, 14.26, bottom, top))
    units.append((x + 6 * 2.0, 1.0, 14.26, "vss", "vss"))
    return units


def bleed_rows():
    """two rows alike finger for finger, so that a drain column carries one output through both straps"""
    outer_left, outer_right = interleave("p", "n", BLEEDS // 2)
    inner_left, inner_right = interleave("q", "m", PEDESTAL_BLEEDS // 2)
    rows = []
    for bleed, pedestal in (("p", "q"), ("n", "m")):
        middle = bleed * (BLEEDS % 2) + pedestal * (PEDESTAL_BLEEDS % 2)
        rows.append("W" + outer_left + inner_left + middle + inner_right + outer_right + "W")
    return rows


def trim_row():
    left, right = interleave("s", "t", TRIMS)
    return "W" + left + "lkdl" + right + "W"


def ring(cell, wiring, box, kind, net):
    draw.tap_ring(cell, box, 0.5, kind)
    y = box.bottom + 0.25
    draw.via(cell, box.left + 0.25, y, "met1", "met2")
    wiring.track(net, y, box.left + 0.25, box.left + 0.25)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("gain_core")
    wiring = Wiring(cell)

    # tail family
    tail_groups = [Group(letters, 5.0, 1.0, "nmos") for letters in TAIL_ROWS]
    width = max(g.width for g in tail_groups)
    centre = width / 2
    for g in tail_groups:
        place([g], centre)

    # pair, cancel pair, cmfb amplifier and switches on one baseline
    pair = Group("D" + "AABBBBAA" * 3 + "D", 3.0, 0.5, "nmos")
    cancel = Group("D" + "UUVV" + "D", 10.0, 0.5, "nmos")
    cmfb = Group("D" + "rccoD", 4.0, 0.5, "nmos")
    switches = [Group(letters, w, 0.15, "nmos", lvt=False)
                for letters, w in [("S", 2.0), ("Q", 4.0), ("Z", 4.0)]]
    middle = [cancel, pair, cmfb] + switches
    place(middle, centre)
    shift = centre - (pair.x + pair.width / 2)
    for g in middle:
        g.x += shift

    # pmos: pedestal diodes, trims with the cmfb loads and the clamps on one baseline, then the bleeds
    trims = Group(trim_row(), 2.0, 0.5, "pmos")
    diodes = Group("W" + "g" * PEDESTAL_DIODES + "W", 4.0, 1.0, "pmos")
    clamps = [Group(letter, 1.0, 0.15, "pmos", lvt=False) for letter in "HJ"]
    place([diodes, trims] + clamps, centre)
    shift = centre - (trims.x + trims.width / 2)
    for g in [diodes, trims] + clamps:
        g.x += shift
    bleeds = [Group(letters, 4.0, 1.0, "pmos") for letters in bleed_rows()]
    for g in bleeds:
        place([g], centre)

    left = min(g.x for g in tail_groups + middle + bleeds) - 2.0
    right = max(g.x + g.width for g in tail_groups + middle + bleeds) + 2.0

    # output and tail spines stand in the middle, the cmfb loop's just right of the output straps and
    # two tracks apart, the other cmfb nets inside the ring's right side, the rest in the channel on the left
    wiring.spine_x.update({"outp": pair.x - 0.75, "tail": centre, "outn": pair.x + pair.width + 0.75,
                           "cancel_tap_p": centre - 4.0, "cancel_tap_n": centre + 4.0})
    for i, net in enumerate(RIGHT_SPINES):
        wiring.spine_x[net] = right - 2.5 - i * 1.0
    for i, net in enumerate(LOOP_SPINES):
        wiring.spine_x[net] = pair.x + pair.width + 2.5 + i * 2.0

    # nmos area in one substrate ring
    n_bottom = 0.0
    y = n_bottom + 1.2
    tail_order = ["vss", "tail", "cancel_source", "itail", "ip_core", "i_core"]
    for g in tail_groups:
        y = band(cell, wiring, y, [g], below=tail_order)
        draw.stripe(cell, left, right, y + 0.2, "p")
        y += 1.0
    y = band(cell, wiring, y, middle, below=["vss", "cancel_source", "tail"],
             above=["inp", "vss", "inn", "cancel_tap_p", "cancel_tap_n"], straps=["outp", "outn"])
    n_ring = db.DBox(left, n_bottom, right, y + 0.8)
    ring(cell, wiring, n_ring, "p", "vss")

    # load halves straight above the pair, reference drop to their right
    loads = load_units(centre)
    reference = reference_units(loads[-1][0] + loads[-1][1] + 4.0)
    y = resistors(cell, wiring, n_ring.top + 1.0, [loads, reference], below=["vss", "cancel_tap_p", "vdd", "cancel_tap_n"],
                  straps=("outp", "outn"))

    # pmos area in one n-well ring
    p_bottom = y + 1.5
    y = p_bottom + 1.2
    # outn takes the near strap here and outp the near one under the pair, which evens the two sides
    y = band(cell, wiring, y, [diodes, trims] + clamps, straps=["outn", "outp"])
    draw.stripe(cell, left, right, y + 0.2, "n")
    y = facing(cell, wiring, y + 1.0, bleeds[0], bleeds[1], ["outp", "outn"])
    p_ring = db.DBox(left, p_bottom, right, y + 0.8)
    ring(cell, wiring, p_ring, "n", "vdd")
    draw.rect(cell, "nwell", p_ring.left - 0.3, p_ring.bottom - 0.3, p_ring.right + 0.3, p_ring.top + 0.3)

    # spines and labels
    ends = wiring.finish(left - 1.5)
    for net in PORTS + PROBED:
        metal, box = ends[net]
        draw.pin(cell, metal, box, net)

    cell.flatten(True)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


if __name__ == "__main__":
    main()
