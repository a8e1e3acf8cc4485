import cmath
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import loopgain  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "lib" / "loopgain.py"


def run_deck(tmp_path, **params):
    """Run the two-loop case with its .param line changed, then the post script on its folder."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    text = (CASES / "two_loop.spice").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    deck = tmp_path / "two_loop.spice"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return post(tmp_path, "main", "up")


def post(folder, *kinds):
    done = subprocess.run([sys.executable, str(SCRIPT), *kinds], cwd=folder, capture_output=True, text=True, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, {name: float(value) for name, value in figures.items()}


def hand_outer(gm1, frequency):
    """The outer loop of two_loop.spice, written out from its elements."""
    s = 2j * math.pi * frequency
    integrator = gm1 / (s * 1e-9 + 1 / 100e6)
    inner = 9 / (1 + 9 + s * 1e3 * 1.59155e-9)
    return integrator * inner * 10e3 / 11e3


def hand_margin(gain):
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(gain(low))), low


def test_two_loop_known_margins(tmp_path):
    code, figures = run_deck(tmp_path)
    assert code == 0
    assert figures["pm_main_deg"] == pytest.approx(45.0, abs=0.5)
    assert figures["fu_main_mhz"] == pytest.approx(1.0, rel=0.02)
    assert figures["pm_up_deg"] == pytest.approx(180 - math.degrees(math.atan(math.sqrt(80))), abs=0.5)
    assert figures["fu_up_mhz"] == pytest.approx(math.sqrt(80) * 0.1, rel=0.02)


def test_doubled_gain_moves_margin_as_by_hand(tmp_path):
    code, figures = run_deck(tmp_path, gm1="21.7206m")
    pm, crossing = hand_margin(lambda f: hand_outer(21.7206e-3, f))
    assert code == 0
    assert pm < 40
    assert figures["pm_main_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["fu_main_mhz"] == pytest.approx(crossing / 1e6, rel=0.02)


def test_positive_feedback_fails(tmp_path):
    code, figures = run_deck(tmp_path, sign="-1")
    assert code == 0
    assert figures["pm_main_deg"] == loopgain.FAILED


def test_no_crossover_fails(tmp_path):
    code, figures = run_deck(tmp_path, gm1="1n")
    assert code == 0
    assert figures["pm_main_deg"] == loopgain.FAILED


def synthetic(path, margin_deg, crossing=1e6):
    """A one-pole-plus-delay loop with the given margin at the given crossover, as wrdata writes it (ia = 0)."""
    lines = []
    for n in range(61):
        f = 10 ** (3 + n * 0.1)
        gain = -1j * (crossing / f) * cmath.exp(-1j * math.radians(90 - margin_deg) * f / crossing)
        lines.append(f"{f:.8e} {gain.real:.8e} {gain.imag:.8e} {f:.8e} 0 0")
    path.write_text("\n".join(lines) + "\n")


def shaped(path, phase_of, crossing=1e6):
    """A loop of gain crossing / f whose phase in degrees follows phase_of(f), as wrdata writes it."""
    lines = []
    for n in range(61):
        f = 10 ** (3 + n * 0.1)
        gain = (crossing / f) * cmath.exp(1j * math.radians(phase_of(f)))
        lines.append(f"{f:.8e} {gain.real:.8e} {gain.imag:.8e} {f:.8e} 0 0")
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("swing", [+1, -1])
def test_phase_through_180_above_unity_gain_fails(tmp_path, swing):
    """Phase that passes +180 (an unstable pole with the loop broken) or -180 (conditional stability)
    while the gain is above 1, then comes back to -120 degrees at the crossover: no margin is read."""
    def phase_of(f):
        bump = 260.0 * math.exp(-math.log10(f / 3e4) ** 2 / 0.3)
        return swing * bump - 120.0 * math.log10(f / 1e3) / 3.0
    shaped(tmp_path / "main__a.loop", phase_of)
    code, figures = post(tmp_path, "main")
    assert code == 0
    assert figures["pm_main_deg"] == loopgain.FAILED


def test_phase_bump_short_of_180_keeps_its_margin(tmp_path):
    def phase_of(f):
        return 100.0 * math.exp(-math.log10(f / 3e4) ** 2 / 0.3) - 120.0 * math.log10(f / 1e3) / 3.0
    shaped(tmp_path / "main__a.loop", phase_of)
    code, figures = post(tmp_path, "main")
    assert code == 0
    assert figures["pm_main_deg"] == pytest.approx(180.0 - 120.0 + 100.0 * math.exp(-math.log10(1e6 / 3e4) ** 2 / 0.3), abs=0.5)


@pytest.mark.parametrize("first, second", [(62.0, 48.0), (48.0, 62.0)])
def test_least_margin_over_files_either_order(tmp_path, first, second):
    synthetic(tmp_path / "main__a.loop", first)
    synthetic(tmp_path / "main__b.loop", second)
    code, figures = post(tmp_path, "main")
    assert code == 0
    assert figures["pm_main_deg"] == pytest.approx(48.0, abs=0.5)


def test_missing_kind_fails(tmp_path):
    synthetic(tmp_path / "main__a.loop", 60.0)
    code, _ = post(tmp_path, "main", "miller")
    assert code != 0


def test_garbled_line_fails(tmp_path):
    synthetic(tmp_path / "main__a.loop", 60.0)
    with open(tmp_path / "main__a.loop", "a") as handle:
        handle.write("1e10 0.5 nan 1e10 0 0\n")
    code, _ = post(tmp_path, "main")
    assert code != 0


def test_truncated_file_fails(tmp_path):
    (tmp_path / "main__a.loop").write_text("1e3 1 0 1e3 0\n")
    code, _ = post(tmp_path, "main")
    assert code != 0


def test_no_kind_given_fails(tmp_path):
    code, _ = post(tmp_path)
    assert code != 0


def test_tripped_guard_fails_every_margin(tmp_path):
    synthetic(tmp_path / "main__a.loop", 60.0)
    (tmp_path / "run.log").write_text("rec guard 1 2 3\nguard: an output is out of its window\n")
    code, figures = post(tmp_path, "main")
    assert code == 0
    assert figures["pm_main_deg"] == loopgain.FAILED
