"""Noise run folders for the tests of benches/lib/noise.py and of the datasheet's noise figures: the case's
records, three spectra, the case's per-device summary scaled to OUT_S's rms, and the buffer's cells."""

import math
import re
from pathlib import Path

CASES = Path(__file__).resolve().parent / "cases" / "noise"
GRID = [10 * 10 ** (k / 20) for k in range(161)]  # the noise bench's sweep: dec 20, 10 Hz to 1 GHz


def write_spectrum(path, f, power):
    """A wrdata file of onoise_spectrum (V/rtHz) from a power density in V^2/Hz."""
    path.write_text("".join(f" {x:.10e}  {math.sqrt(p):.10e} \n" for x, p in zip(f, power)))


def trapezoid(f, power):
    return sum((f2 - f1) * (p1 + p2) / 2 for f1, f2, p1, p2 in zip(f, f[1:], power, power[1:]))


def write_run(folder, out_s, out_r, out_sr, f=GRID, log=None, total=None):
    """A run folder: the case's records, the three spectra, and the case's device summary scaled to OUT_S's
    rms (or to total, in V)."""
    folder.mkdir(exist_ok=True)
    (folder / "run.log").write_text((CASES / "run.log").read_text() if log is None else log)
    for name, power in (("out_s", out_s), ("out_r", out_r), ("out_sr", out_sr)):
        write_spectrum(folder / f"noise_{name}.dat", f, power)
    summary = (CASES / "noise_devices_out_s.txt").read_text()
    case_total = float(re.search(r"(?m)^onoise_total = (\S+)", summary)[1])
    scale = (math.sqrt(trapezoid(f, out_s)) if total is None else total) / case_total
    lines = []
    for line in summary.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0].startswith("onoise_total"):
            line = f"{words[0]} = {float(words[2]) * scale:.10e}"
        lines.append(line)
    (folder / "noise_devices_out_s.txt").write_text("\n".join(lines))
    (folder / "cells.spice").write_text((CASES / "cells.spice").read_text())
    return folder
