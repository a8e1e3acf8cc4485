"""Noise of one reading's ratio OUT_S/OUT_R, from the noise bench's three spectra (architecture R2.1).

The ADC samples OUT_S and OUT_R in turn, DELTA apart, and divides them. Each buffer's own noise reaches
the ratio whole; noise common to both outputs reaches it through the interval, weighted by
|1 - exp(-j 2 pi f DELTA)|^2 = 2 (1 - cos 2 pi f DELTA). With S_S, S_R and S_D the spectra of OUT_S, OUT_R
and OUT_S - OUT_R at one instant, the common part (its cross-spectrum taken as real, one source through
two equal paths) is S_c = (S_S + S_R - S_D) / 2, and the reading's relative variance is

    integral of S_D / V^2 + 2 S_c (1 - cos 2 pi f DELTA) / V^2 over 10 Hz to 1 GHz,

V the outputs' mean voltage. An estimate: ngspice has no periodic noise analysis."""

import math
import os
import re
import sys
from pathlib import Path

from figures import BenchError, guards, numbers, records, table

DELTA = 600e-9  # s, from the ADC's sample of OUT_S to its sample of OUT_R
BAND = (10.0, 1e9)  # Hz, the reading's band
COMMON_BAND = (10e3, 1e6)  # Hz, where the reference's current noise leads the common part
OUTPUTS_APART = 0.05  # the outputs' voltages may differ by this share of their mean
TOTAL_AGREES = 0.02  # the spectrum's integral against ngspice's own total of OUT_S
TOP = 10  # contributors listed
SPECTRA = {"out_s": "noise_out_s.dat", "out_r": "noise_out_r.dat", "out_sr": "noise_out_sr.dat"}
DEVICES = "noise_devices_out_s.txt"
CELLS = "cells.spice"  # the cells as this run simulated them, schematic or extracted, written by signoff
# each buffer's poly resistors by the nets at their ends: a drawn buffer's devices are renumbered, its
# labelled nets keep their names
BUFFER = "nanrtd_buf"
BUFFER_INSTANCES = ("xdut.xbufs", "xdut.xbufr")
BUFFER_RESISTORS = {frozenset({"zc", "ccx"}): "rz", frozenset({"zm", "gp"}): "rm", frozenset({"inpf", "inp"}): "rf"}


# INTEGRALS over a sweep, the density taken linear in f between points

def clipped(f, s, start, stop):
    """The points of (f, s) inside start..stop, with the ends interpolated."""
    if not f[0] <= start < stop <= f[-1]:
        raise BenchError(f"band {start:g} to {stop:g} Hz lies outside the sweep ({f[0]:g} to {f[-1]:g} Hz)")
    points = []
    for n in range(len(f) - 1):
        f1, f2 = f[n], f[n + 1]
        if f2 <= start or f1 >= stop:
            continue
        lo, hi = max(f1, start), min(f2, stop)
        slope = (s[n + 1] - s[n]) / (f2 - f1)
        if not points:
            points.append((lo, s[n] + slope * (lo - f1)))
        points.append((hi, s[n] + slope * (hi - f1)))
    return points


def integral(f, s, start, stop):
    points = clipped(f, s, start, stop)
    return sum((f2 - f1) * (s1 + s2) / 2 for (f1, s1), (f2, s2) in zip(points, points[1:]))


def weighted_integral(f, s, start, stop, delta):
    """Integral of 2 s(f) (1 - cos 2 pi f delta), exact for s linear between points.

    The weight's period, 1/delta, is shorter than the sweep's steps above a few MHz, so the cosine is
    integrated in closed form on each step instead of sampled."""
    w = 2 * math.pi * delta
    points = clipped(f, s, start, stop)
    total = 0.0
    for (f1, s1), (f2, s2) in zip(points, points[1:]):
        slope = (s2 - s1) / (f2 - f1)
        # integral of (s1 + slope (x - f1)) cos(w x) over f1..f2, by parts
        cosine = ((s2 * math.sin(w * f2) - s1 * math.sin(w * f1)) / w
                  + slope * (math.cos(w * f2) - math.cos(w * f1)) / w ** 2)
        total += 2 * ((f2 - f1) * (s1 + s2) / 2 - cosine)
    return total


def common_part(powers):
    """S_c = (S_S + S_R - S_D) / 2 at each frequency, from spectra()'s powers; negative where the outputs'
    noise is anticorrelated."""
    return [(ss + sr - sd) / 2 for ss, sr, sd in zip(powers["out_s"], powers["out_r"], powers["out_sr"])]


def signed_root(value):
    """The rms of a power that may come out negative (outputs' noise anticorrelated), with its sign."""
    return math.copysign(math.sqrt(abs(value)), value)


# READING

def spectra(folder):
    """(f, {output: power density in V^2/Hz}) from the three wrdata files of onoise_spectrum (V/rtHz)."""
    sweep, powers = None, {}
    for output, name in SPECTRA.items():
        f, (density,) = table(Path(folder) / name, 1)
        if any(value < 0 for value in density):
            raise BenchError(f"{name}: a negative noise density")
        if sweep is None:
            sweep = f
        elif len(f) != len(sweep) or any(abs(a - b) > 1e-9 * b for a, b in zip(f, sweep)):
            raise BenchError(f"{name}: its frequencies are not those of {SPECTRA['out_s']}")
        powers[output] = [value ** 2 for value in density]
    if sweep[0] > BAND[0] * (1 + 1e-9) or sweep[-1] < BAND[1] * (1 - 1e-9):
        raise BenchError(f"the sweep runs from {sweep[0]:g} to {sweep[-1]:g} Hz, not over {BAND[0]:g} to {BAND[1]:g} Hz")
    return sweep, powers


def device_shares(path):
    """(ngspice's total of OUT_S, {device: its integrated share}) from the summary plot's 'print all'.

    Each device's lines come as onoise_total<sep><device> and its parts as that name with a further
    '.part' or '_part' (MOSFETs and resistors differ), so a device is a name that no other name prefixes."""
    values = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        words = line.split()
        if not words or words[0].startswith("inoise_total"):
            continue
        if len(words) != 3 or words[1] != "=" or not words[0].startswith("onoise_total"):
            raise BenchError(f"{Path(path).name}:{number}: not a noise summary line: {line.strip()[:80]}")
        (values[words[0][len("onoise_total"):]],) = numbers(words[2:], 1, f"{Path(path).name}:{number}")
    if "" not in values:
        raise BenchError(f"{Path(path).name}: no onoise_total")
    total = values.pop("")
    devices = {}
    for name, value in values.items():
        ends = [n for n, letter in enumerate(name) if letter in "._" and n > 0]
        if not any(name[:end] in values for end in ends):
            devices[name.lstrip("._")] = value
    if not devices or total <= 0:
        raise BenchError(f"{Path(path).name}: no device shares")
    summed = math.sqrt(sum(value ** 2 for value in devices.values()))
    if abs(summed / total - 1) > 1e-3:
        raise BenchError(f"{Path(path).name}: the devices' shares add to {summed:g} V, the total is {total:g} V")
    return total, devices


# THE BUFFERS' POLY RESISTORS

def buffer_resistors(cells_text):
    """{role: instance} of the res_high_po devices in the buffer's subcircuit, found by their two end nets."""
    found, inside = {}, False
    for line in re.sub(r"\n\+", " ", cells_text).split("\n"):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == BUFFER
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0][0] == "x" and any(word.startswith("sky130_fd_pr__res_high_po") for word in words):
            role = BUFFER_RESISTORS.get(frozenset(words[1:3]))
            if role is None:
                raise BenchError(f"{CELLS}: {words[0]} of {BUFFER} joins {' and '.join(words[1:3])}, no known resistor's nets")
            if role in found:
                raise BenchError(f"{CELLS}: {BUFFER} has two resistors between {' and '.join(sorted(words[1:3]))}")
            found[role] = words[0]
    missing = sorted(set(BUFFER_RESISTORS.values()) - set(found))
    if missing:
        raise BenchError(f"{CELLS}: no resistor {', '.join(missing)} in {BUFFER}")
    return found


def buffer_poly_shares(cells_text, summary_text):
    """[(resistor, body share, head share)] of OUT_S for each buffer's poly resistors, keyed by their nets;
    BenchError where one has no share or none above zero."""
    shares = {}
    for line in summary_text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            shares[words[0]] = words[2]
    checked = []
    for role, instance in sorted(buffer_resistors(cells_text).items()):
        for path in BUFFER_INSTANCES:
            name = f"{path}.{role}"
            # the kit's res_high_po_1p41, which an extraction gives, holds a res_high_po one level down
            prefix = f"onoise_total_r.{path}.{instance}."
            values = []
            for part in ("body", "head"):
                found = [key for key in shares if key.startswith(prefix) and key.endswith(f".r{part}_thermal")]
                if len(found) > 1:
                    raise BenchError(f"{DEVICES}: {len(found)} {part} shares under {path}.{instance}")
                values.append(shares[found[0]] if found else None)
            if None in values:
                raise BenchError(f"{DEVICES}: no noise found for {name} ({path}.{instance})")
            body, head = numbers(values, 2, name)
            if min(body, head) <= 0:
                raise BenchError(f"{DEVICES}: {name} ({path}.{instance}) makes no noise")
            checked.append((name, body, head))
    return checked


# FIGURES

def reading(text, folder):
    """(figures, comment lines) of one run; BenchError for anything missing, garbled or tripped."""
    tripped = guards(text)
    if tripped:
        raise BenchError("a guard tripped: " + "; ".join(tripped))
    for kind, count in (("guard", 4), ("dc_state", 1)):
        found = records(text, kind)
        if not found:
            raise BenchError(f"no 'rec {kind}' record, so its guard did not run")
        for fields in found:
            numbers(fields, count, f"rec {kind}")
    ops = records(text, "noise_op")
    if len(ops) != 1:
        raise BenchError(f"{len(ops)} 'rec noise_op' records, 1 expected")
    vs, vr = numbers(ops[0], 2, "rec noise_op")
    v = (vs + vr) / 2
    if v <= 0 or abs(vs - vr) > OUTPUTS_APART * v:
        raise BenchError(f"the outputs sit at {vs:g} and {vr:g} V, more than {100 * OUTPUTS_APART:g} % apart")
    poly = records(text, "poly")
    if not poly:
        raise BenchError("no 'rec poly' record: the poly resistors' noise was not checked")
    for fields in poly:
        if len(fields) != 3:
            raise BenchError(f"rec poly: no noise found for {' '.join(fields) or 'a resistor'}")
        if min(numbers(fields[1:], 2, f"rec poly {fields[0]}")) <= 0:
            raise BenchError(f"rec poly: {fields[0]} makes no noise")

    buffer_poly_shares((Path(folder) / CELLS).read_text(), (Path(folder) / DEVICES).read_text())

    f, s = spectra(folder)
    band = (max(BAND[0], f[0]), min(BAND[1], f[-1]))  # the sweep's ends as written, within 1e-9 of the band's
    common = common_part(s)
    own = integral(f, s["out_sr"], *band)
    reaching = weighted_integral(f, common, *band, DELTA)
    variance = (own + reaching) / v ** 2
    if not math.isfinite(variance) or variance <= 0:
        raise BenchError(f"the reading's variance comes out {variance:g}")
    out_s = integral(f, s["out_s"], *band)
    total, devices = device_shares(Path(folder) / DEVICES)
    if abs(math.sqrt(out_s) / total - 1) > TOTAL_AGREES:
        raise BenchError(f"OUT_S: the spectrum gives {math.sqrt(out_s):g} V rms, ngspice's total {total:g} V")

    values = {
        "reading_noise_pct": 100 * math.sqrt(variance),
        "out_s_uv": 1e6 * math.sqrt(out_s),
        "out_r_uv": 1e6 * math.sqrt(integral(f, s["out_r"], *band)),
        "own_uv": 1e6 * math.sqrt(own),
        "common_uv": 1e6 * signed_root(integral(f, common, *COMMON_BAND)),
        "common_reading_uv": 1e6 * signed_root(reaching),
    }
    if not all(map(math.isfinite, values.values())):
        raise BenchError(f"a figure is not finite: {values}")
    comments = [f"* OUT_S's noise by device, 10 Hz to 1 GHz, the {TOP} largest of {len(devices)}:"]
    for name, value in sorted(devices.items(), key=lambda item: -item[1])[:TOP]:
        comments.append(f"*   {name}  {1e6 * value:.4g} uV  ({100 * (value / total) ** 2:.3g} % of the power)")
    return values, comments


def main(argv):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values, comments = reading((folder / "run.log").read_text(errors="replace"), folder)
    except (BenchError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(comments))
    print("\n".join(f"{name} = {value:.9g}" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
