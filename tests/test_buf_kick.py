import math
from pathlib import Path

import pytest
from post_runs import post

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "blocks" / "buf_kick.py"

RECORDS = "rec kick strip 0.3201e-6 2.2e-6 2.3e-6\nrec kick ref 2.4601e-6 4.34e-6 4.44e-6\n"
GUARD = "rec guard 3.6e-05 7.2e-05 7.2e-05 5.9e-06\n"


def write_kick(folder, tau_s, tau_r):
    """kick.dat as buf_kick.spice writes it: the sample charging towards 0.35 V, then towards 0.30 V."""
    lines = []
    for n in range(4461):
        t = n * 1e-9
        if t < 0.3201e-6:
            v = 0.0
        elif t < 2.4601e-6:
            v = 0.35 * (1 - math.exp(-(t - 0.3201e-6) / tau_s))
        else:
            v = 0.30 * (1 - math.exp(-(t - 2.4601e-6) / tau_r))
        lines.append(f"{t:.12e} {v:.12e}\n")
    (folder / "kick.dat").write_text("".join(lines))


def run(folder, log):
    (folder / "run.log").write_text(log)
    code, values, _ = post(SCRIPT, folder)
    return code, values


@pytest.mark.parametrize("tau_s, tau_r", [(40e-9, 25e-9), (25e-9, 40e-9)])
def test_settle_is_the_later_output(tmp_path, tau_s, tau_r):
    write_kick(tmp_path, tau_s, tau_r)
    status, values = run(tmp_path, GUARD + RECORDS)
    assert status == 0
    assert values["settle_ns"] == pytest.approx(1e9 * 40e-9 * math.log(1e3), rel=0.01)
    assert values["strip_settle_ns"] == pytest.approx(1e9 * tau_s * math.log(1e3), rel=0.01)
    assert values["ref_settle_ns"] == pytest.approx(1e9 * tau_r * math.log(1e3), rel=0.01)


def test_tripped_guard_fails_the_figure(tmp_path):
    write_kick(tmp_path, 40e-9, 25e-9)
    status, values = run(tmp_path, "guard: a bias sink's current is out of its window\n" + GUARD + RECORDS)
    assert status == 0
    assert values["settle_ns"] > 999


@pytest.mark.parametrize("log", [
    RECORDS,                                                         # no guard record
    "rec guard 3.6e-05 7.2e-05 7.2e-05\n" + RECORDS,                 # a field missing
    "rec guard 3.6e-05 7.2e-05 7.2e-05 nan\n" + RECORDS,             # a field not finite
    GUARD + "rec kick strip 0.3201e-6 2.2e-6 2.3e-6\n",              # one output only
    GUARD + "rec kick strip 0.3201e-6 2.2e-6\nrec kick ref 2.4601e-6 4.34e-6 4.44e-6\n",
])
def test_missing_or_garbled_records_fail(tmp_path, log):
    write_kick(tmp_path, 40e-9, 25e-9)
    status, values = run(tmp_path, log)
    assert status != 0
    assert "settle_ns" not in values


def test_missing_data_fails(tmp_path):
    status, values = run(tmp_path, GUARD + RECORDS)
    assert status != 0
    assert "settle_ns" not in values
