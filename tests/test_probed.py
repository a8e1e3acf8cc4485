"""The stability bench's probed copy (benches/lib/probed.spice) must be the top in its harness.

The top (spice/nanrtd.spice) is flattened into the harness (benches/lib/harness.spice) through the
harness's xdut. Each of its elements has a twin in the copy, named with a 'p' after the first letter
(xbufs and xpbufs, cw_vbp and cpw_vbp, rlf and rplf). The copy's loop breaks are closed first: a
break's loop input, its injection node and its driving node become one net. Twins must then agree in
cell or value, and their nodes must map one to one, so that a swapped pin, a changed port order, a
missing instance or a changed wire load fails."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "spice" / "nanrtd.spice"
HARNESS = ROOT / "benches" / "lib" / "harness.spice"
PROBED = ROOT / "benches" / "lib" / "probed.spice"

BREAK = re.compile(r"^(vz|iz|l|rs|cg|rg|rj_u|rj_d)_")
# 0 V sources of the copy alone: under its RREF, lifted by the headroom bench, and at the
# mirror's outputs, which that bench reads
PROBE_ONLY = {"vprr", "vpis", "vpir"}
GROUNDS = {"0", "agnd"}


class Mismatch(Exception):
    pass


def elements(text):
    """[(name, [nodes], value)] of the top-level lines and {subckt: (ports, elements)}."""
    flat, subckts, inside = [], {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split("*")[0].split() if not line.lstrip().startswith("*") else []
        if not words or words[0].startswith("."):
            if words and words[0].lower() == ".subckt":
                inside = words[1].lower()
                subckts[inside] = ([w.lower() for w in words[2:]], [])
            elif words and words[0].lower() == ".ends":
                inside = None
            continue
        name = words[0].lower()
        count = 2 if name[0] in "rclvi" else len(next((words[:n] for n, w in enumerate(words) if "=" in w), words)) - 2
        element = (name, [w.lower() for w in words[1:1 + count]], " ".join(words[1 + count:]).lower())
        (subckts[inside][1] if inside else flat).append(element)
    return flat, subckts


def reference(top_text, harness_text):
    """The harness with its xdut replaced by the top's elements, the top's own nets prefixed."""
    _, subckts = elements(top_text)
    if "nanrtd" not in subckts:
        raise Mismatch("no .subckt nanrtd in the top")
    ports, inner = subckts["nanrtd"]
    flat, _ = elements(harness_text)
    dut = [e for e in flat if e[0] == "xdut"]
    if len(dut) != 1 or dut[0][2] != "nanrtd" or len(dut[0][1]) != len(ports):
        raise Mismatch("the harness has no xdut of the top with its ports")
    outside = dict(zip(ports, dut[0][1]))
    rename = lambda node: outside.get(node, "0" if node in GROUNDS else f"xdut.{node}")
    return [e for e in flat if e[0] != "xdut"] + [(n, [rename(x) for x in nodes], v) for n, nodes, v in inner]


def closed(probed_text):
    """The copy's elements other than its breaks, with each break closed (its nodes made one)."""
    flat, _ = elements(probed_text)
    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def join(a, b):
        parent[find(a)] = find(b)

    kept = []
    for name, nodes, value in flat:
        if name.startswith(("vz_", "l_")) or name in PROBE_ONLY:
            join(*nodes)
        if not BREAK.match(name) and name not in PROBE_ONLY:
            kept.append((name, nodes, value))
    return [(name, [find(node) for node in nodes], value) for name, nodes, value in kept]


def compare(reference_elements, probed_elements):
    twins = {name[0] + "p" + name[1:]: (name, nodes, value) for name, nodes, value in reference_elements}
    copy = {name: (nodes, value) for name, nodes, value in probed_elements}
    missing = sorted(set(twins) - set(copy))
    extra = sorted(set(copy) - set(twins))
    if missing or extra:
        raise Mismatch(f"copy lacks {missing}, has no twin for {extra}")
    forward, backward = {"0": "0"}, {"0": "0"}
    for twin, (name, nodes, value) in sorted(twins.items()):
        copy_nodes, copy_value = copy[twin]
        if name[0] in "xrc" and value != copy_value:
            raise Mismatch(f"{name} is '{value}', its twin {twin} '{copy_value}'")
        if len(nodes) != len(copy_nodes):
            raise Mismatch(f"{name} has {len(nodes)} nodes, {twin} {len(copy_nodes)}")
        for node, copy_node in zip(nodes, copy_nodes):
            if forward.setdefault(node, copy_node) != copy_node or backward.setdefault(copy_node, node) != node:
                raise Mismatch(f"{name}: node {node} meets {copy_node} in {twin}, but elsewhere "
                               f"{node} meets {forward[node]} and {copy_node} meets {backward.get(copy_node)}")


def check(top_text, harness_text, probed_text):
    compare(reference(top_text, harness_text), closed(probed_text))


def texts():
    for path in (TOP, HARNESS, PROBED):
        if not path.exists():
            pytest.fail(f"{path} is missing")
    return TOP.read_text(), HARNESS.read_text(), PROBED.read_text()


def test_probed_copy_is_the_top():
    check(*texts())


def test_planted_pin_swap_fails():
    top, harness, probed = texts()
    planted = probed.replace("pmis pmir nanrtd_mirror", "pmir pmis nanrtd_mirror")
    assert planted != probed
    with pytest.raises(Mismatch):
        check(top, harness, planted)


def test_planted_wire_load_fails():
    top, harness, probed = texts()
    line = next(line for line in top.split("\n") if line.startswith("cw_"))
    planted = top.replace(line, line.rsplit(" ", 1)[0] + " 90f")
    with pytest.raises(Mismatch):
        check(planted, harness, probed)


def test_planted_missing_wire_load_fails():
    top, harness, probed = texts()
    line = next(line for line in top.split("\n") if line.startswith("cw_"))
    with pytest.raises(Mismatch):
        check(top.replace(line + "\n", ""), harness, probed)


def test_planted_port_order_fails():
    top, harness, probed = texts()
    planted = top.replace(".subckt nanrtd AVDD AGND RANGE3 RANGE2 RANGE1 RANGE0 STRIP_F STRIP_S OUT_S OUT_R",
                          ".subckt nanrtd AVDD AGND RANGE3 RANGE2 RANGE1 RANGE0 STRIP_F STRIP_S OUT_R OUT_S")
    assert planted != top
    with pytest.raises(Mismatch):
        check(planted, harness, probed)


def test_planted_extra_instance_fails():
    top, harness, probed = texts()
    planted = top.replace(".ends nanrtd", "xrref2 IR AGND AGND nanrtd_rsense\n.ends nanrtd")
    with pytest.raises(Mismatch):
        check(planted, harness, probed)


def test_planted_open_break_fails():
    # a loop left open in the copy: OUT no longer reaches FBU
    top, harness, probed = texts()
    planted = re.sub(r"(?m)^l_fbu_s .*\n", "", probed)
    with pytest.raises(Mismatch):
        check(top, harness, planted)


def test_garbled_top_fails():
    _, harness, probed = texts()
    with pytest.raises(Mismatch):
        check("* no subcircuit here\n", harness, probed)
