"""The noise bench's measurement (benches/lib/noise.py) on spectra with known answers, its failures, and the
poly resistors' noise as the bench takes it from the kit."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from noise_runs import CASES, GRID, trapezoid, write_run, write_spectrum
from post_runs import post

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "lib" / "noise.py"
POLY = ROOT / "benches" / "lib" / "poly_noise.ctl"

DELTA = 600e-9
KT4 = 4 * 1.380649e-23 * 300.15


def run(folder):
    return post(SCRIPT, folder)


def voltage():
    vs, vr = map(float, re.search(r"(?m)^rec noise_op (\S+) (\S+)", (CASES / "run.log").read_text()).groups())
    return (vs + vr) / 2


def own_shape(f):
    """A buffer's own noise: flicker, white, a hump near 10 MHz and a roll-off."""
    return [(1e-14 / x + 4e-15) * (1 + (x / 1e7) ** 2 * 3) / (1 + (x / 3e7) ** 4) for x in f]


# THE KNOWN ANSWERS

def test_equal_outputs_without_common_part_give_root_two(tmp_path):
    s = own_shape(GRID)
    code, values, text = run(write_run(tmp_path, s, s, [2 * p for p in s]))
    assert code == 0, text
    assert values["reading_noise_pct"] == pytest.approx(100 * math.sqrt(2) * values["out_s_uv"] * 1e-6 / voltage(), rel=1e-6)
    assert values["out_r_uv"] == pytest.approx(values["out_s_uv"], rel=1e-9)
    assert abs(values["common_uv"]) < 1e-3 * values["out_s_uv"]
    assert abs(values["common_reading_uv"]) < 1e-3 * values["out_s_uv"]


def bump(f, centre, level):
    """A purely common spectrum: level at the grid point nearest centre, zero from the next points on."""
    n = min(range(len(f)), key=lambda k: abs(f[k] - centre))
    return [level if k == n else 0.0 for k in range(len(f))]


def test_common_noise_below_10_khz_cancels_and_at_1_mhz_does_not(tmp_path):
    """A common bump at 10 kHz reaches the ratio through 2 (1 - cos 2 pi f 600 ns) = 1.4e-3 of its power, so
    with 0.038 of its rms; the same bump at 1 MHz with 3.6 times its power, 1.9 times its rms."""
    for centre, low, high in ((1e4, 0.0, 0.05), (1e6, 1.8, 2.0)):
        c = bump(GRID, centre, 1e-13)
        code, values, text = run(write_run(tmp_path / f"{centre:g}", c, c, [0.0] * len(GRID)))
        assert code == 0, text
        whole = 100 * math.sqrt(trapezoid(GRID, c)) / voltage()  # the common part's rms as a share of V
        assert low <= values["reading_noise_pct"] / whole <= high, (centre, values)
        assert values["common_reading_uv"] == pytest.approx(1e4 * values["reading_noise_pct"] * voltage(), rel=1e-6)


def test_known_answer(tmp_path):
    """Own noise white, unequal between the outputs; common noise a first-order low-pass at fp, for which
    the integral of 2 S (1 - cos 2 pi f DELTA) from 0 to infinity is pi A fp (1 - exp(-2 pi fp DELTA)).
    With 2 pi fp DELTA = 1 the weight gives 0.632 of that against 1.368 with the cosine's sign slipped,
    and each part is about half the variance, so a factor of 2 or a sign slip moves the answer by 20 %
    or more."""
    own_s, own_r, a = 1.5e-15, 0.5e-15, 3.8e-12
    fp = 1 / (2 * math.pi * DELTA)
    common = [a / (1 + (x / fp) ** 2) for x in GRID]
    out_s = [own_s + c for c in common]
    out_r = [own_r + c for c in common]
    out_sr = [own_s + own_r] * len(GRID)
    code, values, text = run(write_run(tmp_path, out_s, out_r, out_sr))
    assert code == 0, text
    v = voltage()
    band = 1e9 - 10
    common_reading = math.pi * a * fp * (1 - math.exp(-1))
    variance = ((own_s + own_r) * band + common_reading) / v ** 2
    assert (own_s + own_r) * band == pytest.approx(common_reading, rel=0.1)
    assert values["reading_noise_pct"] == pytest.approx(100 * math.sqrt(variance), rel=5e-3)
    assert values["common_reading_uv"] == pytest.approx(1e6 * math.sqrt(common_reading), rel=5e-3)
    assert values["own_uv"] == pytest.approx(1e6 * math.sqrt((own_s + own_r) * band), rel=1e-6)
    common_band = a * fp * (math.atan(1e6 / fp) - math.atan(1e4 / fp))
    assert values["common_uv"] == pytest.approx(1e6 * math.sqrt(common_band), rel=5e-3)
    low_pass = a * fp * (math.atan(1e9 / fp) - math.atan(10 / fp))
    assert values["out_s_uv"] == pytest.approx(1e6 * math.sqrt(own_s * band + low_pass), rel=5e-3)
    assert values["out_r_uv"] == pytest.approx(1e6 * math.sqrt(own_r * band + low_pass), rel=5e-3)


def test_outputs_swapped_give_the_same_reading(tmp_path):
    s, r = own_shape(GRID), [2 * p for p in own_shape(GRID)]
    c = [1e-13 / (1 + (x / 1e5) ** 2) for x in GRID]
    first = run(write_run(tmp_path / "sr", [p + q for p, q in zip(s, c)], [p + q for p, q in zip(r, c)],
                          [p + q for p, q in zip(s, r)]))
    second = run(write_run(tmp_path / "rs", [p + q for p, q in zip(r, c)], [p + q for p, q in zip(s, c)],
                           [p + q for p, q in zip(s, r)]))
    assert first[0] == 0 and second[0] == 0, first[2] + second[2]
    assert first[1]["reading_noise_pct"] == pytest.approx(second[1]["reading_noise_pct"], rel=1e-9)
    assert first[1]["out_s_uv"] == pytest.approx(second[1]["out_r_uv"], rel=1e-9)
    assert first[1]["out_s_uv"] < first[1]["out_r_uv"]


def test_ten_largest_devices_listed_without_their_parts(tmp_path):
    s = own_shape(GRID)
    code, _, text = run(write_run(tmp_path, s, s, [2 * p for p in s]))
    assert code == 0, text
    listed = [line.split()[1] for line in text.split("\n") if line.startswith("*   ")]
    assert listed == [
        "m.xdut.xbufs.xmun2.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xbufs.xmdn1.msky130_fd_pr__nfet_01v8_lvt",
        "m.xdut.xref.xmu4.msky130_fd_pr__nfet_01v8",
        "r.xdut.xbufs.xrm.rbody",
        "q.xdut.xref.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40",
        "r.xdut.xbufs.xrm.rhead",
        "rlf",
        "r.xdut.xref.xrv10.rbody",
        "r.xdut.xref.xrv1.rbody",
        "r.xdut.xref.xrv10.rhead",
    ]
    assert "of 21:" in text


# FAILURES: each must exit non-zero

def good(folder):
    s = own_shape(GRID)
    return write_run(folder, s, s, [2 * p for p in s])


def edit_log(folder, old, new):
    path = folder / "run.log"
    text = path.read_text()
    assert re.search(old, text, re.M)
    path.write_text(re.sub(old, new, text, flags=re.M))


def garble(folder, name, line_number, text):
    path = folder / name
    lines = path.read_text().split("\n")
    lines[line_number] = text
    path.write_text("\n".join(lines))


def keep_lines(folder, part):
    """The same part of the sweep in all three spectra, so that only its span is wrong."""
    for name in ("noise_out_s.dat", "noise_out_r.dat", "noise_out_sr.dat"):
        lines = (folder / name).read_text().split("\n")[:-1]
        (folder / name).write_text("\n".join(lines[part]) + "\n")


FAULTS = {
    "missing_spectrum": (lambda d: (d / "noise_out_r.dat").unlink(),
        "noise_out_r.dat"),
    "empty_spectrum": (lambda d: (d / "noise_out_sr.dat").write_text(""),
        "0 rows"),
    "text_in_spectrum": (lambda d: garble(d, "noise_out_s.dat", 40, " 1.0e3 overflow"),
        "not a number"),
    "nan_in_spectrum": (lambda d: garble(d, "noise_out_sr.dat", 90, " 1.0e5 nan"),
        "not finite"),
    "short_line_in_spectrum": (lambda d: garble(d, "noise_out_r.dat", 12, " 1.0e2"),
        "1 fields"),
    "sweep_short_of_1_ghz": (lambda d: keep_lines(d, slice(0, 150)),
        "the sweep runs from 10 to"),
    "sweep_from_100_hz": (lambda d: keep_lines(d, slice(20, None)),
        "the sweep runs from 100"),
    "frequencies_differ": (lambda d: garble(d, "noise_out_r.dat", 80, " 1.01e5 1e-8"),
        "frequencies are not"),
    "missing_summary": (lambda d: (d / "noise_devices_out_s.txt").unlink(),
        "noise_devices_out_s.txt"),
    "garbled_summary": (lambda d: garble(d, "noise_devices_out_s.txt", 10, "onoise_total.m.x = "),
        "not a noise summary line"),
    "summary_of_another_run": (lambda d: write_run(d, *(3 * [own_shape(GRID)]), total=2e-3),
        "ngspice's total"),
    "summary_device_missing": (lambda d: (d / "noise_devices_out_s.txt").write_text(re.sub(
        r"(?m)^onoise_total\.m\.xdut\.xref\.xmu4\..*\n", "", (d / "noise_devices_out_s.txt").read_text())),
        "shares add to"),
    "no_run_log": (lambda d: (d / "run.log").unlink(),
        "run.log"),
    "guard_tripped": (lambda d: edit_log(d, r"^rec dc_state", "guard: the operating point is not a DC state\nrec dc_state"),
        "a guard tripped"),
    "guard_record_missing": (lambda d: edit_log(d, r"^rec guard .*\n", ""),
        "no 'rec guard'"),
    "guard_record_empty": (lambda d: edit_log(d, r"^rec guard .*$", "rec guard 3.5e-05   0.266"),
        "rec guard: 2 fields"),
    "dc_state_missing": (lambda d: edit_log(d, r"^rec dc_state .*\n", ""),
        "rec dc_state"),
    "operating_point_missing": (lambda d: edit_log(d, r"^rec noise_op .*\n", ""),
        "'rec noise_op'"),
    "operating_point_garbled": (lambda d: edit_log(d, r"^rec noise_op .*$", "rec noise_op 0.35 inf"),
        "not finite"),
    "outputs_apart": (lambda d: edit_log(d, r"^rec noise_op .*$", "rec noise_op 0.35 0.38"),
        "5 % apart"),
    "poly_records_missing": (lambda d: edit_log(d, r"^rec poly .*\n", ""),
        "no 'rec poly'"),
    "poly_resistor_not_found": (lambda d: edit_log(d, r"^rec poly xdut.xbufs.xrm .*$", "rec poly xdut.xbufs.xrm  "),
        "no noise found for xdut.xbufs.xrm"),
    "poly_resistor_noiseless": (lambda d: edit_log(d, r"^rec poly xrs.xr1 .*$", "rec poly xrs.xr1 0 0"),
        "xrs.xr1 makes no noise"),
    "buffer_cells_missing": (lambda d: (d / "cells.spice").unlink(),
        "cells.spice"),
    "buffer_resistor_not_in_cells": (lambda d: edit(d, "cells.spice", r"(?m)^XRF .*\n", ""),
        "no resistor rf in nanrtd_buf"),
    "buffer_resistor_on_other_nets": (lambda d: edit(d, "cells.spice", r"(?m)^XRZ zc CCX", "XRZ zc X"),
        "no known resistor's nets"),
    "buffer_resistor_twice": (lambda d: edit(d, "cells.spice", r"(?m)^(XRM .*)$", "\\1\nXRM2 gp zm AGND sky130_fd_pr__res_high_po W=1.41 L=12"),
        "two resistors between gp and zm"),
    "buffer_share_missing": (lambda d: edit(d, "noise_devices_out_s.txt", r"(?m)^onoise_total_r\.xdut\.xbufr\.xrz\..*\n", ""),
        "no noise found for xdut.xbufr.rz"),
    "buffer_share_zero": (lambda d: edit(d, "noise_devices_out_s.txt", r"(?m)^(onoise_total_r\.xdut\.xbufs\.xrf\.rhead_thermal) = .*$", "\\1 = 0"),
        "xdut.xbufs.rf (xdut.xbufs.xrf) makes no noise"),
}


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    changed = re.sub(old, new, text)
    assert changed != text, f"{name}: the case's edit found nothing"
    path.write_text(changed)


def test_extracted_resistor_model_one_level_down(tmp_path):
    """An extraction gives the kit's res_high_po_1p41, whose res_high_po sits one level further down."""
    folder = good(tmp_path)
    edit(folder, "cells.spice", r"(?m)^XRZ zc CCX AGND sky130_fd_pr__res_high_po W=1.41 L=50.*$",
         "X18 zc CCX AGND sky130_fd_pr__res_high_po_1p41 l=50")
    edit(folder, "noise_devices_out_s.txt", r"\.xrz\.", ".x18.x0.")
    code, values, text = run(folder)
    assert code == 0, text
    assert "reading_noise_pct" in values


def test_buffer_resistors_found_by_their_nets_under_other_names(tmp_path):
    """An extracted buffer's resistors carry other names (X0, X1, ...): its labelled nets find them."""
    folder = good(tmp_path)
    for old, new in (("xrz", "x7"), ("xrm", "x12"), ("xrf", "x30")):
        edit(folder, "cells.spice", rf"(?m)^{old.upper()} ", f"{new.upper()} ")
        edit(folder, "noise_devices_out_s.txt", rf"\.{old}\.", f".{new}.")
    code, values, text = run(folder)
    assert code == 0, text
    assert "reading_noise_pct" in values


def test_good_case_passes(tmp_path):
    code, values, text = run(good(tmp_path))
    assert code == 0, text
    assert set(values) == {"reading_noise_pct", "out_s_uv", "out_r_uv", "own_uv", "common_uv", "common_reading_uv"}


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_fault_fails(tmp_path, fault):
    folder = good(tmp_path)
    edit, reason = FAULTS[fault]
    edit(folder)
    code, values, text = run(folder)
    assert code != 0, text
    assert reason in text
    assert "reading_noise_pct" not in values


# THE POLY RESISTORS

def test_lone_10k_poly_resistor_gives_its_thermal_noise(tmp_path):
    """The kit's res_high_po makes its own thermal noise in ngspice, body and heads, under the names that
    benches/lib/poly_noise.ctl reads: the strip's three segments give 12.9 nV/rtHz at 27 C."""
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and Path(pdk, "sky130A").is_dir(), "PDK_ROOT does not hold sky130A"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (tmp_path / "case.sp").write_text((CASES / "poly_10k.spice").read_text().replace("PDK_ROOT", pdk))
    done = subprocess.run(["ngspice", "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {m[1]: m[2].split() for m in re.finditer(r"(?m)^rec (\w+) ?(.*)$", done.stdout)}
    resistance, density = float(found["resistance"][0]), float(found["density"][0])
    assert resistance == pytest.approx(10e3, rel=0.02)
    assert density == pytest.approx(12.9e-9, rel=0.01)
    assert density == pytest.approx(math.sqrt(KT4 * resistance), rel=2e-3)
    shares = [float(value) for m in re.finditer(r"(?m)^rec poly xr\d (\S+) (\S+)$", done.stdout) for value in m.groups()]
    assert len(shares) == 6 and min(shares) > 0
    assert math.sqrt(sum(value ** 2 for value in shares)) == pytest.approx(float(found["total"][0]), rel=1e-4)


def instances(text):
    """{subckt or '': [(instance, cell)]} of X lines, continuation lines joined."""
    found, inside = {"": []}, ""
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            found[inside] = []
        elif words[0].lower() == ".ends":
            inside = ""
        elif words[0][0] in "xX":
            first_param = next((n for n, word in enumerate(words) if "=" in word), len(words))
            found[inside].append((words[0].lower(), words[first_param - 1].lower()))
    return found


def test_every_poly_resistor_of_the_channel_is_checked():
    """benches/lib/poly_noise.ctl names every res_high_po of the harness, the top and the cells' netlists
    (make netlist) but the buffers', which noise.py finds by their nets, so that a resistor added or
    renamed in a cell shows here."""
    texts = [(ROOT / "benches" / "lib" / "harness.spice").read_text(), (ROOT / "spice" / "nanrtd.spice").read_text()]
    for cell in ("nanrtd_rsense", "nanrtd_ref", "nanrtd_mirror", "nanrtd_buf"):
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        assert path.is_file(), f"{path} is missing: make netlist"
        texts.append(path.read_text())
    cells = {}
    for text in texts:
        cells.update(instances(text))
    harness = instances(texts[0])[""]

    def walk(prefix, cell):
        for name, inner in cells[cell]:
            if inner == "sky130_fd_pr__res_high_po":
                yield prefix + name
            elif inner in cells:
                yield from walk(prefix + name + ".", inner)

    channel = {path for name, cell in harness if cell in cells for path in walk(name + ".", cell)}
    checked = re.findall(r"(?m)^echo \"rec poly (\S+) \$&onoise_total_r\.\1\.rbody_thermal \$&onoise_total_r\.\1\.rhead_thermal\"$",
                         POLY.read_text())
    # the buffers' own, found by their nets in the simulated cells
    sys.path.insert(0, str(ROOT / "benches" / "lib"))
    import noise
    found = noise.buffer_resistors((ROOT / "build" / "xschem" / "nanrtd_buf.spice").read_text())
    checked += [f"{path}.{instance}" for path in noise.BUFFER_INSTANCES for instance in found.values()]
    assert len(channel) == 53
    assert sorted(checked) == sorted(channel)
