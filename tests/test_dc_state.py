"""The DC-state guard (benches/lib/dc_state.ctl) on an RC whose settling is known by hand."""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "dc_state_rc.spice"
GUARD = ROOT / "benches" / "lib" / "dc_state.ctl"


def simulate(tmp_path, optran):
    deck = CASE.read_text().replace("FORCED_OPTRAN", optran).replace("DC_STATE", str(GUARD))
    (tmp_path / "case.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    current = float(re.search(r"(?m)^rec op (\S+)", done.stdout)[1])
    drift = float(re.search(r"(?m)^rec dc_state (\S+)", done.stdout)[1])
    return current, drift, "guard: the operating point is not a DC state" in done.stdout


def test_true_operating_point_passes(tmp_path):
    current, drift, tripped = simulate(tmp_path, "")
    assert current == pytest.approx(50e-6, rel=1e-6)
    assert abs(drift) < 1e-4
    assert not tripped


def test_transient_operating_point_trips(tmp_path):
    # only a 300 ns transient from zero, as ngspice does when an operating point fails: the branch
    # is at 1 - exp(-0.3 / 5) of its share at most, and 5 us later it has moved by far more than 0.2 %
    current, drift, tripped = simulate(tmp_path, "optran 0 0 0 10n 300n 0")
    assert current < 0.5 * 50e-6
    assert drift > 1.0
    assert tripped


def test_half_settled_operating_point_trips(tmp_path):
    # 5 us of transient (one time constant) reaches 1 - 1/e of the DC current; 5 us on it is at
    # 1 - 1/e^2, a drift of (1 - 1/e^2) / (1 - 1/e) - 1 = 1/e
    current, drift, tripped = simulate(tmp_path, "optran 0 0 0 10n 5u 0")
    assert current == pytest.approx(50e-6 * (1 - 2.718281828 ** -1), rel=0.05)
    assert drift == pytest.approx(2.718281828 ** -1, rel=0.1)
    assert tripped
