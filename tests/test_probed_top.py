import os
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
TOP = os.path.join(ROOT, "spice", "scalvo.spice")
PROBED = os.path.join(ROOT, "benches", "scalvo_probed.spice")


def elements(path):
    """Element lines of the first subcircuit, as (name, nets, rest), comments and blanks dropped."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            lines.append(line.lower().split())
    if not lines or lines[0][0] != ".subckt" or lines[-1][0] != ".ends":
        raise ValueError(f"{path}: not one subcircuit")
    return lines[0][1:], lines[1:-1]


def node_count(fields):
    kind = fields[0][0]
    if kind == "x":
        return len(fields) - 2
    if kind in "cvir":
        return 2
    raise ValueError(f"unexpected element {fields[0]}")


def joined(items):
    """Removes the probes: each 0 V source joins its second net into its first, each 0 A source sits on one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    kept = []
    for fields in items:
        if fields[0][0] == "v":
            if len(fields) != 4 or float(fields[3]) != 0:
                raise ValueError(f"{fields[0]} is not a 0 V probe")
            parent[find(fields[2])] = find(fields[1])
        elif fields[0][0] == "i":
            if len(fields) != 4 or float(fields[3]) != 0:
                raise ValueError(f"{fields[0]} is not a 0 A probe")
        else:
            kept.append(fields)
    result = []
    for fields in kept:
        nodes = node_count(fields)
        result.append(tuple([fields[0]] + [find(net) for net in fields[1:1 + nodes]] + fields[1 + nodes:]))
    return sorted(result), parent


class ProbedTop(unittest.TestCase):
    def test_same_instances_once_probes_are_wires(self):
        top_ports, top = elements(TOP)
        probed_ports, probed = elements(PROBED)
        self.assertEqual(top_ports, probed_ports)
        for fields in top:
            self.assertNotIn(fields[0][0], "vieifghb", f"ideal element {fields[0]} in the top cell")
        probed_joined, parent = joined(probed)
        top_joined, _ = joined(top)
        # the probed copy names the driving side of each loop apart; the top gives it the gate line's name
        self.assertEqual(probed_joined, top_joined)
        self.assertEqual(len(parent), 3, "three loops, each with one series probe")

    def test_a_moved_wire_is_seen(self):
        _, probed = elements(PROBED)
        _, top = elements(TOP)
        moved = [list(fields) for fields in top]
        for fields in moved:
            if fields[0] == "xconv":
                fields[fields.index("itail")] = "vgc"
        self.assertNotEqual(joined(probed)[0], joined(moved)[0])

    def test_a_probe_with_a_value_is_refused(self):
        with self.assertRaises(ValueError):
            joined([["vloop", "a", "b", "1m"]])


if __name__ == "__main__":
    unittest.main()
