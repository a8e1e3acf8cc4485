"""Writes the nodesets of the top (harness) and of the stability bench's probed copy from an operating point.

An operating point of the whole channel from zero takes gmin and source stepping, about 1,000 Newton
iterations; from these nodesets it takes about 30 at every corner. They are taken at the slow, cold
corner: from the typical point the slow, cold one still needs the stepping. They are only a starting point: ngspice releases
every node after the first iterations, and each bench still guards the state it reaches. Left out:
the mirror's inner nets, whose names follow its extracted layout, the inner nodes of the drawn
buffers' devices (the kit resistor's head-to-body node under an extracted X number), and every node
that a source or a range pin drives, which a bench moves; the probed copy's ammeter ends at the mirror's outputs;
and the probed copy's loop breaks (b_*, g_*): with a nodeset
on a break's injection node, ngspice's HSPICE mode gave AC sweeps of the main loop that were noise
above 1 MHz."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^\.ic v\(([^)\s]+)\) = (\S+)$")
DRIVEN = {"avdd", "dvdd", "sels", "selr", "rst", "psels", "pselr", "prst", "smp", "psmp", "prr",
          "r3", "r2", "r1", "r0", "pr3", "pr2", "pr1", "pr0"}
TOP = ("xdut.", "xrs.")
TOP_NETS = {"strip_f", "strip_s", "tf", "tb", "tr", "out_s", "out_r"}
PROBED = ("xpref.", "xpbufs.", "xpbufr.", "xprs.", "xprref.", "p")
SKIPPED = ("xdut.xmir.", "xpmir.", "xadc.", "xpadc.", "g_", "b_")
# drawn buffers: their labelled nets only, not their devices' inner nodes
BUFFERS = ("xdut.xbufs.", "xdut.xbufr.", "xpbufs.", "xpbufr.")
# the probed copy's mirror outputs, each tied by a 0 V ammeter to pstrip_f or pir: nodesets on
# both ends of one source made the operating point singular at ss_cold (records bench stab_inp)
TIED = {"pmis", "pmir"}


class NodesetError(Exception):
    pass


def read(text):
    """{node: volts} from wrnodev's lines; comments skipped, anything else fails."""
    nodes = {}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = LINE.match(line)
        if not match:
            raise NodesetError(f"line {number}: not a node voltage: {line[:80]}")
        try:
            nodes[match.group(1)] = float(match.group(2))
        except ValueError:
            raise NodesetError(f"line {number}: not a number: {line[:80]}") from None
    return nodes


def split(nodes):
    """(top, probed): the nodes of each circuit that get a nodeset."""
    top, probed = {}, {}
    for node, volts in nodes.items():
        if node in DRIVEN or node in TIED or node.startswith(SKIPPED):
            continue
        if any(node.startswith(cell) and "." in node[len(cell):] for cell in BUFFERS):
            continue
        if node.startswith(TOP) or node in TOP_NETS:
            top[node] = volts
        elif node.startswith(PROBED):
            probed[node] = volts
    for name, part, needed in (("top", top, "xdut.vgl"), ("probed", probed, "pvgl")):
        if needed not in part:
            raise NodesetError(f"no {needed} among the {name}'s nodes: not the channel's operating point")
    return top, probed


def deck(part, what):
    lines = [f"* Nodesets of {what}, written by benches/lib/nodesets.py (make nodesets) from the operating",
             "* point at ss_cold, code 8: a starting point only, each bench guards the state it reaches."]
    lines += [f".nodeset v({node})={volts:.6g}" for node, volts in sorted(part.items())]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: nodesets.py NODES_TXT OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        top, probed = split(read(Path(argv[1]).read_text()))
    except (NodesetError, OSError) as error:
        print(f"nodesets: {error}", file=sys.stderr)
        return 1
    folder = Path(argv[2])
    (folder / "nodeset_top.spice").write_text(deck(top, "the top in its harness"))
    (folder / "nodeset_probed.spice").write_text(deck(probed, "the stability bench's probed copy"))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
