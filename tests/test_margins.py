import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import margins  # noqa: E402

NETLIST = """
.subckt leaf A B
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1
XM2 A B
+ 0 0 sky130_fd_pr__pfet_01v8_lvt L=1 W=1
XR1 A B 0 sky130_fd_pr__res_high_po W=1 L=1
.ends
.subckt top A
x1 A n leaf
x2 n 0 leaf
XM9 A A 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=1 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
"""


def test_devices_walk_the_hierarchy():
    assert margins.devices(NETLIST, "top", "xdut") == [
        "m.xdut.x1.xm1.msky130_fd_pr__nfet_01v8", "m.xdut.x1.xm2.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.x2.xm1.msky130_fd_pr__nfet_01v8", "m.xdut.x2.xm2.msky130_fd_pr__pfet_01v8_lvt",
        "m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt"]


def test_unknown_top_fails():
    with pytest.raises(margins.MarginError):
        margins.devices(NETLIST, "nokit", "xdut")


def test_margins_of_both_signs():
    output = "rec mos a 0.30 0.10 1e-6\nrec mos b -0.20 -0.25 2e-6\n"
    found = margins.margins(output, ["a", "b"])
    assert found["a"] == (pytest.approx(0.20), pytest.approx(1e-6))
    assert found["b"][0] == pytest.approx(-0.05)


def test_missing_record_fails():
    with pytest.raises(margins.MarginError):
        margins.margins("rec mos a 0.3 0.1 1e-6\n", ["a", "b"])


def test_garbled_record_fails():
    with pytest.raises(margins.MarginError):
        margins.margins("rec mos a 0.3 nothing 1e-6\n", ["a"])
