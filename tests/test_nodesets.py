import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "lib"))
import nodesets  # noqa: E402

SAMPLE = """* Intermediate Transient Solution
.ic v(avdd) = 1.62
.ic v(r3) = 1.62
.ic v(xdut.vgl) = 0.648669
.ic v(xdut.xmir.dsb_0) = 1.05
.ic v(out_s) = 0.315
.ic v(pvgl) = 0.648669
.ic v(b_inn_s) = 0.315
.ic v(g_inn_s) = 0
.ic v(xpref.dr) = 0.70
.ic v(pmis) = 0.32
.ic v(pstrip_f) = 0.32
.ic v(xdut.xbufs.gp) = 0.95
.ic v(xdut.xbufs.x18.x0.rb) = 0.57
.ic v(xpbufr.gn) = 0.52
.ic v(xpbufr.x89.x0.rb) = 0.69
"""


def test_split_keeps_circuit_nodes_and_drops_driven_inner_and_break_nodes():
    top, probed = nodesets.split(nodesets.read(SAMPLE))
    assert top == {"xdut.vgl": 0.648669, "out_s": 0.315, "xdut.xbufs.gp": 0.95}
    # pmis is pstrip_f through an ammeter; a drawn buffer keeps its nets, not its devices' inner nodes
    assert probed == {"pvgl": 0.648669, "xpref.dr": 0.70, "pstrip_f": 0.32, "xpbufr.gn": 0.52}


def test_deck_writes_nodesets_in_order():
    text = nodesets.deck({"b": 2.0, "a": 1.0}, "a test")
    assert text.split("\n")[2:4] == [".nodeset v(a)=1", ".nodeset v(b)=2"]


def test_garbled_line_fails():
    with pytest.raises(nodesets.NodesetError):
        nodesets.read(SAMPLE + ".ic v(out_r) = lots\n")
    with pytest.raises(nodesets.NodesetError):
        nodesets.read(SAMPLE + "Error: no convergence\n")


def test_other_circuit_fails():
    with pytest.raises(nodesets.NodesetError):
        nodesets.split(nodesets.read(".ic v(x1.n1) = 0.5\n"))


def test_missing_file_fails(tmp_path):
    assert nodesets.main(["nodesets.py", str(tmp_path / "none.txt"), str(tmp_path)]) == 1
