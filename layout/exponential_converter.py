import collections
import os
import sys

import klayout.db as db

# the build writes nothing outside build/, bytecode of draw.py included
sys.dont_write_bytecode = True
import draw  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "exponential_converter.gds")

PITCH = 0.7
TRACK = 0.32
SPINE = 0.4
PNP = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_PITCH = 6.44

SPINES = ["vdd", "vss", "vgc", "vgc_drive", "ota_mirror", "ota_tail", "i_converter",
          "out_emitter", "ref_emitter", "dac_out", "dac_dump"]
PORTS = ["vdd", "vss", "pd_b", "vgp", "i_converter", "dac_out", "dac_dump", "itail", "vgc_drive", "vgc", "wake",
         "wake_b"]


class Wiring:
    """met2 tracks by net, joined at the end by met3 spines in a channel on the left.
    A track runs left over every block on its way to the spine, so no two blocks side by side
    may put tracks at the same height."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = collections.defaultdict(list)
        self.reach = collections.defaultdict(list)
        self.spine_x = {net: 1.0 + i * 1.0 for i, net in enumerate(SPINES)}
        self.left = 1.0 + len(SPINES) * 1.0 + 1.0

    def track(self, net, y, x0, x1, width=TRACK):
        self.tracks[net].append((y, x0, x1, width))

    def drop(self, pad, net, y):
        draw.landing(self.cell, pad, y, "met2", TRACK)

    def finish(self):
        ends = {}
        for net, tracks in self.tracks.items():
            for y, x0, x1, width in tracks:
                if net in self.spine_x:
                    x0 = min(x0, self.spine_x[net])
                    draw.via(self.cell, self.spine_x[net], y, "met2", "met3")
                draw.rect(self.cell, "met2", x0, y - width / 2, x1, y + width / 2)
            if net in self.spine_x:
                low = min([y for y, *_ in tracks] + self.reach[net])
                high = max([y for y, *_ in tracks] + self.reach[net])
                ends[net] = draw.wire(self.cell, "met3", self.spine_x[net], low, self.spine_x[net], high, SPINE)
        return ends


def transistor_row(cell, wiring, x, y, fingers, w, l, kind, lvt=True, sd_nets=None):
    """a row with its diffusion tracks below and gate tracks above; returns the row's box and top.
    sd_nets orders the lower tracks, None leaving a slot free for a neighbour's track"""
    sd_nets = sd_nets or list(dict.fromkeys(net for left, _, right in fingers for net in (left, right)))
    gate_nets = list(dict.fromkeys(gate for _, gate, _ in fingers))
    sd_y = {net: y + 0.3 + i * PITCH for i, net in enumerate(sd_nets) if net}
    bottom = y + 0.3 + len(sd_nets) * PITCH + 0.4
    terminals, box = draw.mos_row(cell, x, bottom, fingers, w, l, kind, lvt)
    gate_y = {net: box.top + 0.5 + i * PITCH for i, net in enumerate(gate_nets)}
    for terminal in terminals:
        wiring.drop(terminal.box, terminal.net, (sd_y if terminal.kind == "sd" else gate_y)[terminal.net])
    for net, track_y in list(sd_y.items()) + list(gate_y.items()):
        wiring.track(net, track_y, box.left - 0.5, box.right + 0.5)
    return box, max(gate_y.values()) + 0.3


def pair_pattern(first, second, order):
    """fingers from a pair-level order such as "ABBAABBA", each pair sharing its drain"""
    fingers = []
    for letter in order:
        source, gate, drain = first if letter == "A" else second
        fingers += [(source, gate, drain), (drain, gate, source)]
    return fingers


def pnp_array(cell, wiring, x, y):
    """Q_ref (A) and Q_out (B) as ABBA over BAAB, rings merged at 6.44 um, in one substrate ring"""
    device = draw.kit_cell(cell.layout(), PNP)
    nets = {"A": ("dac_out", "ref_emitter"), "B": ("dac_dump", "out_emitter")}
    for row, order in enumerate(["ABBA", "BAAB"]):
        base_y = y + row * PNP_PITCH
        rows = {"dac_dump": base_y + 1.125, "ref_emitter": base_y + 2.85, "out_emitter": base_y + 3.85, "dac_out": base_y + 5.575}
        for column, letter in enumerate(order):
            left = x + column * PNP_PITCH
            cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(left, base_y)))
            base, emitter = nets[letter]

            # base contact on the ring side under its track
            strip = db.DBox(left + 1.4, rows[base] - 0.18, left + 5.3, rows[base] + 0.18)
            holes = draw.cuts(cell, "mcon", strip, 0.17, 0.19, 0.1, 0.095)
            pad = draw.rect(cell, "met1", min(h.left for h in holes) - 0.06, rows[base] - 0.145,
                            max(h.right for h in holes) + 0.06, rows[base] + 0.145)
            draw.via_stack(cell, db.DBox(pad.left + 0.1, pad.bottom, pad.right - 0.1, pad.top), "met1", "met2")
            draw.via_stack(cell, db.DBox(left + 2.0, rows[emitter] - 0.2, left + 4.7, rows[emitter] + 0.2), "met1", "met2")
        right = x + 3 * PNP_PITCH + 6.7
        for net, track_y in rows.items():
            wiring.track(net, track_y, x, right - 0.5, 0.4 if "emitter" in net else TRACK)

    array = db.DBox(x, y, x + 3 * PNP_PITCH + 6.7, y + PNP_PITCH + 6.7)
    ring = array.enlarged(1.3, 1.3)
    draw.tap_ring(cell, ring, 0.5, "p")

    # li from the substrate ring onto the collector rings
    for row in range(2):
        middle = y + row * PNP_PITCH + 3.35
        draw.rect(cell, "li", ring.left, middle - 0.4, array.left + 0.5, middle + 0.4)
        draw.rect(cell, "li", array.right - 0.5, middle - 0.4, ring.right, middle + 0.4)
    for column in range(4):
        middle = x + column * PNP_PITCH + 3.35
        draw.rect(cell, "li", middle - 0.4, ring.bottom, middle + 0.4, array.bottom + 0.5)
        draw.rect(cell, "li", middle - 0.4, array.top - 0.5, middle + 0.4, ring.top)
    ring_stub(cell, wiring, ring, "vss")
    return ring


def ring_stub(cell, wiring, ring, net):
    """a via on the ring's lower side, taken by a track to the net's spine"""
    y = ring.bottom + 0.25
    draw.via(cell, ring.left + 0.25, y, "met1", "met2")
    wiring.track(net, y, ring.left, ring.left + 0.5)


def resistors(cell, wiring, x, y):
    """R_dac (D) and R_lift (L) interleaved, one dummy at each end; returns the block's top"""
    order = "XLDLLDLLDLX"
    chain = ["dac_out", "dac_tap1", "dac_tap2", "dac_dump", "lift1", "lift2", "lift3", "lift4", "lift5", "vss"]
    units = {"D": iter(range(0, 3)), "L": iter(range(3, 9))}
    ends = []
    for letter in order:
        if letter == "X":
            ends.append(("vss", "vss"))
            continue
        step = next(units[letter])
        # units alternate which end meets the next, so each node sits on one side
        low, high = chain[step], chain[step + 1]
        ends.append((high, low) if step % 2 == 0 else (low, high))

    bottom_nets = list(dict.fromkeys(b for b, _ in ends))
    top_nets = list(dict.fromkeys(t for _, t in ends))
    bottom_y = {net: y + 0.3 + i * PITCH for i, net in enumerate(bottom_nets)}
    body = y + 0.3 + len(bottom_nets) * PITCH + 0.5 + 2.08
    pads = draw.res_high_po_row(cell, x, body, 2.0, 3.16, len(order), 1.0)
    top = body + 3.16 + 2.08
    top_y = {net: top + 0.5 + i * PITCH for i, net in enumerate(top_nets)}
    for (low_pad, high_pad), (low_net, high_net) in zip(pads, ends):
        wiring.drop(low_pad, low_net, bottom_y[low_net])
        wiring.drop(high_pad, high_net, top_y[high_net])
    right = x + len(order) * 3.0 - 1.0
    for net, track_y in list(bottom_y.items()) + list(top_y.items()):
        wiring.track(net, track_y, x - 0.5, right + 0.5)
    return max(top_y.values()) + 0.3, right


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("exponential_converter")
    wiring = Wiring(cell)
    x = wiring.left + 1.0

    # bottom band: pnp array, resistor row, compensation cap beside them
    ring = pnp_array(cell, wiring, x + 1.3, 1.3)
    resistor_top, resistor_right = resistors(cell, wiring, x + 0.5, ring.top + 0.8)
    cap_x = max(ring.right, resistor_right) + 4.0
    top_plate, bottom_plate = draw.mim_cap(cell, cap_x, 1.5, 35.0, 35.0)
    cap_top = bottom_plate.top

    # cap plates reach their spines through met4
    tab = draw.rect(cell, "met3", bottom_plate.left - 3.0, 2.0, bottom_plate.left + 0.5, 3.0)
    draw.via(cell, tab.left + 0.5, 2.5, "met3", "met4")
    draw.wire(cell, "met4", wiring.spine_x["vgc"], 2.5, tab.left + 0.5, 2.5, 0.6)
    draw.via(cell, wiring.spine_x["vgc"], 2.5, "met3", "met4")
    wiring.reach["vgc"].append(2.5)
    draw.wire(cell, "met4", wiring.spine_x["vdd"], 34.0, top_plate.left + 1.0, 34.0, 0.6)
    draw.via(cell, wiring.spine_x["vdd"], 34.0, "met3", "met4")
    wiring.reach["vdd"].append(34.0)

    # nmos block in one substrate ring
    n_ring_bottom = max(resistor_top, cap_top) + 1.0
    y = n_ring_bottom + 1.5
    mirror = [("i_converter", "i_converter", "vss"), ("vss", "i_converter", "i_converter"),
              ("vss", "i_converter", "ota_tail")]
    mirror_box, y = transistor_row(cell, wiring, x + 2.0, y, mirror, 4.0, 2.0, "nmos")
    pair = pair_pattern(("ota_tail", "out_emitter", "ota_mirror"), ("ota_tail", "ref_emitter", "vgc_drive"), "ABBAABBA")
    dummy = ("vss", "vss", "vss")
    pair_box, y = transistor_row(cell, wiring, x + 2.0, y + 0.5, [dummy] + pair + [dummy], 10.0, 4.0, "nmos")
    n_stripe = y + 0.2
    tie = [("ref_emitter", "wake", "out_emitter")]
    tie_box, y = transistor_row(cell, wiring, x + 2.0, y + 1.0, tie, 4.0, 0.5, "nmos")
    n_ring = db.DBox(x, n_ring_bottom, max(mirror_box.right, pair_box.right, tie_box.right) + 2.5, y + 1.0)
    draw.tap_ring(cell, n_ring, 0.5, "p")
    draw.stripe(cell, n_ring.left, n_ring.right, n_stripe, "p")
    ring_stub(cell, wiring, n_ring, "vss")

    # pmos block in one nwell with its tap ring
    p_ring_bottom = n_ring.top + 2.0
    y = p_ring_bottom + 1.5
    reference = [("vdd", "vgp", "ref_emitter"), ("ref_emitter", "vgp", "vdd")]
    reference_box, reference_top = transistor_row(cell, wiring, x + 2.0, y, reference, 2.0, 16.0, "pmos")
    clamp = [("vdd", "pd_b", "vgc")]
    # the clamp's vgc track passes left under the reference row, so it takes a slot that row leaves free
    clamp_box, clamp_top = transistor_row(cell, wiring, reference_box.right + 3.0, y, clamp, 1.0, 0.15, "pmos",
                                          lvt=False, sd_nets=["vdd", None, "vgc"])
    y = max(clamp_top, reference_top)
    rail = ("vdd", "vdd", "vdd")
    copies = pair_pattern(("vdd", "vgc", "itail"), ("vdd", "vgc", "out_emitter"), "ABAAAABA")
    copies_box, y = transistor_row(cell, wiring, x + 2.0, y + 0.5, [rail] + copies + [rail], 4.0, 1.0, "pmos")
    load = pair_pattern(("vdd", "ota_mirror", "ota_mirror"), ("vdd", "ota_mirror", "vgc_drive"), "ABBAABBA")
    load_box, y = transistor_row(cell, wiring, x + 2.0, y + 0.5, [rail] + load + [rail], 8.0, 4.0, "pmos")
    p_stripe = y + 0.2
    mirror_tie = [("ota_mirror", "wake_b", "vgc_drive")]
    mirror_tie_box, y = transistor_row(cell, wiring, x + 2.0, y + 1.0, mirror_tie, 2.0, 0.15, "pmos", lvt=False)
    p_ring = db.DBox(x, p_ring_bottom, max(load_box.right, copies_box.right, clamp_box.right, mirror_tie_box.right) + 2.5,
                     y + 1.0)
    draw.tap_ring(cell, p_ring, 0.5, "n")
    draw.stripe(cell, p_ring.left, p_ring.right, p_stripe, "n")
    draw.rect(cell, "nwell", p_ring.left - 0.3, p_ring.bottom - 0.3, p_ring.right + 0.3, p_ring.top + 0.3)
    ring_stub(cell, wiring, p_ring, "vdd")

    # spines and port labels
    spines = wiring.finish()
    for net in PORTS:
        if net in spines:
            spine = spines[net]
            draw.pin(cell, "met3", db.DBox(spine.left, spine.bottom, spine.right, spine.bottom + 1.0), net)
        else:
            y, x0, x1, width = wiring.tracks[net][0]
            draw.pin(cell, "met2", db.DBox(x0, y - width / 2, x0 + 1.0, y + width / 2), net)

    box = cell.dbbox()
    cell.transform(db.DTrans(-box.left, -box.bottom))
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)


if __name__ == "__main__":
    main()
