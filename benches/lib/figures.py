"""Figures of the nanrtd benches, from the records ('rec ...' lines) and data files that each deck writes."""

import math
import os
import sys
from pathlib import Path

HIGH = 999.0  # printed for a figure with an upper limit when its run cannot be trusted
LOW = -999.0  # likewise for a figure with a lower limit


class BenchError(Exception):
    pass


# READING

def records(text, kind):
    """The fields after 'rec KIND' of every such line, as strings."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[0] == "rec" and words[1] == kind:
            found.append(words[2:])
    return found


def guards(text):
    return [line.strip() for line in text.split("\n") if line.lstrip().startswith("guard:")]


def numbers(fields, count, what):
    if len(fields) != count:
        raise BenchError(f"{what}: {len(fields)} fields, {count} expected: {' '.join(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise BenchError(f"{what}: not a number in: {' '.join(fields)}") from None
    if not all(map(math.isfinite, values)):
        raise BenchError(f"{what}: a value is not finite: {' '.join(fields)}")
    return values


def table(path, columns):
    """wrdata's file of real vectors: (x, [column, ...]) with x from the first pair."""
    rows = []
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        values = numbers(line.split(), 2 * columns, f"{Path(path).name}:{number}")
        rows.append(values)
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} rows, too few")
    x = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(x, x[1:])):
        raise BenchError(f"{path}: the sweep does not rise")
    return x, [[row[2 * n + 1] for row in rows] for n in range(columns)]


def response(path):
    """wrdata's file of one complex vector (f, re, im a line): (frequencies, complex values)."""
    if not Path(path).is_file():
        raise BenchError(f"{path}: missing")
    freqs, values = [], []
    for number, line in enumerate(Path(path).read_text(errors="replace").split("\n"), 1):
        if not line.strip():
            continue
        f, re, im = numbers(line.split(), 3, f"{Path(path).name}:{number}")
        if f <= 0 or (freqs and f <= freqs[-1]):
            raise BenchError(f"{Path(path).name}:{number}: the frequency does not rise")
        freqs.append(f)
        values.append(complex(re, im))
    if len(freqs) < 3:
        raise BenchError(f"{path}: {len(freqs)} points, too few for a sweep")
    return freqs, values


def at(x, y, point):
    """y at x = point, linearly between samples."""
    if not x[0] <= point <= x[-1]:
        raise BenchError(f"{point:g} lies outside the run ({x[0]:g} to {x[-1]:g})")
    for n in range(1, len(x)):
        if x[n] >= point:
            share = (point - x[n - 1]) / (x[n] - x[n - 1])
            return y[n - 1] + share * (y[n] - y[n - 1])
    return y[-1]


def mean(x, y, start, stop):
    """Time-weighted mean of y over start..stop."""
    if not x[0] <= start < stop <= x[-1]:
        raise BenchError(f"window {start:g} to {stop:g} lies outside the run")
    points = [(start, at(x, y, start))] + [(t, v) for t, v in zip(x, y) if start < t < stop] + [(stop, at(x, y, stop))]
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (stop - start)


def last_outside(x, y, start, stop, centre, band):
    """The last time in start..stop at which |y - centre| leaves or enters the band, interpolated; start if never."""
    last = start
    for n in range(1, len(x)):
        if x[n] <= start or x[n - 1] >= stop:
            continue
        d1, d2 = abs(y[n - 1] - centre) - band, abs(y[n] - centre) - band
        if d2 > 0:
            last = min(x[n], stop)
        elif d1 > 0:
            last = x[n - 1] + d1 / (d1 - d2) * (x[n] - x[n - 1])
    return last


# FIGURES, one function a bench

def ratio(text, folder):
    """Ratio error before trim and after a one-point correction at 27 C, with the ripple term; I_Q of both buffers.

    Each record: Tstrip, V(OUT_S), V(OUT_R), RS, RREF (each its own V/I), I_Q of both buffers, and the
    complex response of each output to 1 V on AVDD at 100 kHz. The shared ADC samples the two outputs in
    turn, so 25 mV of ripple can catch each at its own worst phase: the term is the sum of the two
    outputs' relative responses, not their difference."""
    rows = {}
    for fields in records(text, "ratio"):
        tstrip, vs, vr, rs, rref, iqs, iqr, hs_re, hs_im, hr_re, hr_im = numbers(fields, 11, "rec ratio")
        rows[tstrip] = (vs, vr, rs, rref, iqs, iqr, complex(hs_re, hs_im), complex(hr_re, hr_im))
    if sorted(rows) != [0, 27, 55, 85, 110]:
        raise BenchError(f"ratio records at {sorted(rows)}, not at strips of 0, 27, 55, 85 and 110 C")
    measured = {t: (vs / vr) / (rs / rref) for t, (vs, vr, rs, rref, *_) in rows.items()}
    ripple = {t: 25e-3 * (abs(hs) / vs + abs(hr) / vr) for t, (vs, vr, _, _, _, _, hs, hr) in rows.items()}
    figures = {
        "err_pct": max(100 * (abs(measured[t] - 1) + ripple[t]) for t in rows),
        "err_1pt_pct": max(100 * (abs(measured[t] / measured[27] - 1) + ripple[t]) for t in rows),
        "ripple_pct": max(100 * ripple[t] for t in rows),
    }
    iq = [1e6 * current for row in rows.values() for current in row[4:6]]
    return figures, {"iq_ua": iq}


# the span of each output's supply sweep and its coarsest step (10 points a decade), so that a dip is not missed
PSRR_SPAN = (1e4, 1e9)
PSRR_STEP = 10 ** 0.1


def rejection(gain, what):
    """PSRR in dB, positive = rejection, of a response to 1 V on AVDD."""
    if gain <= 0:
        raise BenchError(f"{what}: no response")
    return -20 * math.log10(gain)


def psrr(text, folder):
    """Rejection from AVDD to each output: at 100 kHz and 1 MHz from single points ('rec psrr OUTPUT
    FREQUENCY re im'), and from each output's sweep (psrr_OUTPUT.dat, 10 kHz to 1 GHz) its least value
    and its value at 10 MHz, between points in dB against log frequency, each also in a list of both
    outputs (floor_db, at_10m_db) that a row judges whole. The least value's frequency is a note."""
    figures, notes = {}, {}
    for fields in records(text, "psrr"):
        if len(fields) != 4:
            raise BenchError(f"rec psrr: {' '.join(fields)}")
        output, frequency = fields[0], fields[1]
        re, im = numbers(fields[2:], 2, "rec psrr")
        figures[f"{output}_{frequency}_db"] = rejection(abs(complex(re, im)), f"rec psrr {output} {frequency}")
    wanted = {f"{output}_{frequency}_db" for output in ("strip", "ref") for frequency in ("100k", "1m")}
    if set(figures) != wanted:
        raise BenchError(f"psrr records give {sorted(figures)}, not {sorted(wanted)}")
    for output in ("strip", "ref"):
        path = Path(folder) / f"psrr_{output}.dat"
        freqs, values = response(path)
        if freqs[0] > PSRR_SPAN[0] * (1 + 1e-6) or freqs[-1] < PSRR_SPAN[1] * (1 - 1e-6):
            raise BenchError(f"{path.name}: the sweep runs {freqs[0]:g} to {freqs[-1]:g} Hz, not 10 kHz to 1 GHz")
        if max(later / earlier for earlier, later in zip(freqs, freqs[1:])) > PSRR_STEP * (1 + 1e-6):
            raise BenchError(f"{path.name}: fewer than 10 points a decade")
        db = [rejection(abs(value), f"{path.name} at {f:g} Hz") for f, value in zip(freqs, values)]
        least = min(range(len(db)), key=db.__getitem__)
        figures[f"{output}_floor_db"] = db[least]
        figures[f"{output}_10m_db"] = at([math.log10(f) for f in freqs], db, 7.0)
        notes[f"{output}_floor_hz"] = freqs[least]
    both = {"floor_db": [figures["strip_floor_db"], figures["ref_floor_db"]],
            "at_10m_db": [figures["strip_10m_db"], figures["ref_10m_db"]]}
    return figures, both, notes


def kick(text, folder):
    """Settling of the sampling capacitor to 0.1 % of its settled value after it connects to each output."""
    x, (v,) = table(Path(folder) / "kick.dat", 1)
    figures = {}
    for fields in records(text, "kick"):
        output = fields[0]
        connect, start, stop = numbers(fields[1:], 3, "rec kick")
        settled = mean(x, v, start, stop)
        if settled <= 0:
            raise BenchError(f"kick: the {output} sample settles at {settled:g} V")
        figures[f"{output}_settle_ns"] = 1e9 * (last_outside(x, v, connect, stop, settled, 1e-3 * settled) - connect)
    if set(figures) != {"strip_settle_ns", "ref_settle_ns"}:
        raise BenchError(f"kick records give {sorted(figures)}")
    return figures, {}


def range_(text, folder):
    outputs = [value for fields in records(text, "range") for value in numbers(fields, 4, "rec range")[2:]]
    if len(outputs) != 2 * 3 * 5:
        raise BenchError(f"range: {len(outputs) // 2} records, 15 expected")
    return {"vout_min_v": min(outputs), "vout_max_v": max(outputs)}, {}


def endpoint_inl(currents):
    """Largest |INL| in LSB of one output's currents at codes 0..N, against the line through both ends."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb == 0:
        raise BenchError("inl: the current does not change with the code")
    return max(abs((current - currents[0]) / lsb - code) for code, current in enumerate(currents))


def inl(text, folder):
    rows = {}
    for fields in records(text, "inl"):
        code, strip, reference = numbers(fields, 3, "rec inl")
        rows[int(code)] = (strip, reference)
    if sorted(rows) != list(range(16)):
        raise BenchError(f"inl records at codes {sorted(rows)}, not 0 to 15")
    worst = max(endpoint_inl([rows[code][side] for code in range(16)]) for side in (0, 1))
    return {"inl_lsb": worst}, {}


def compliance(volts, amps):
    """How far the output node rises from its first point before |current| falls to 99 % of its first value."""
    start, limit = volts[0], 0.99 * abs(amps[0])
    if limit == 0:
        raise BenchError("headroom: no current at the operating point")
    for n in range(1, len(amps)):
        if abs(amps[n]) < limit:
            share = (abs(amps[n - 1]) - limit) / (abs(amps[n - 1]) - abs(amps[n]))
            return volts[n - 1] + share * (volts[n] - volts[n - 1]) - start
    raise BenchError("headroom: the current never fell by 1 % in the sweep")


def headroom(text, folder):
    files = sorted(Path(folder).glob("headroom__*.dat"))
    if len(files) != 32:
        raise BenchError(f"headroom: {len(files)} sweeps, 32 expected (2 outputs, 16 codes)")
    margins = []
    for path in files:
        _, (volts, amps) = table(path, 2)
        margins.append(compliance(volts, amps))
    offsets = [abs(value) for fields in records(text, "probe") for value in numbers(fields, 2, "rec probe")]
    if len(offsets) != 32:
        raise BenchError(f"headroom: {len(offsets) // 2} checks of the probed copy, 16 expected")
    return {"margin_v": min(margins), "probe_mv": 1e3 * max(offsets)}, {}


def idd(text, folder):
    (fields,) = records(text, "idd") or [None]
    if fields is None:
        raise BenchError("idd: no window record")
    start, stop = numbers(fields, 2, "rec idd")
    x, (current,) = table(Path(folder) / "idd.dat", 1)
    return {"idd_top_ua": -1e6 * mean(x, current, start, stop)}, {}


def startup(text, folder):
    """Worst start-up time over the ramps, from AVDD reaching 90 % to the strip current staying within 1 %.

    A ramp whose final current is more than 1 % from the started operating point's current never started,
    and gets a failing time."""
    ops = records(text, "startup_op")
    if len(ops) != 1:
        raise BenchError(f"startup: {len(ops)} operating-point records, 1 expected")
    started, supply = numbers(ops[0], 2, "rec startup_op")
    figures, worst, supply_99 = {}, 0.0, []
    ramps = records(text, "startup")
    if {fields[0] for fields in ramps} != {"1us", "1ms"} or len(ramps) != 2:
        raise BenchError(f"startup: ramps {[fields[0] for fields in ramps]}, not 1us and 1ms")
    for fields in ramps:
        name = fields[0]
        (rise,) = numbers(fields[1:], 1, "rec startup")
        x, (avdd, current) = table(Path(folder) / f"startup__{name}.dat", 2)
        t90 = next((t for t, v in zip(x, avdd) if v >= 0.9 * supply), None)
        if t90 is None:
            raise BenchError(f"startup {name}: AVDD never reached 90 %")
        final = current[-1]
        if abs(final - started) > 0.01 * abs(started):
            time = HIGH
        else:
            time = 1e6 * (last_outside(x, current, t90, x[-1], final, 0.01 * abs(final)) - t90)
        figures[f"settle_{name}_us"] = time
        worst = max(worst, time)
        reached = next((v for v, i in zip(avdd, current) if abs(i) >= 0.99 * abs(final)), None)
        supply_99.append(reached if reached is not None else HIGH)
        if rise > 1e-4:
            figures["supply_99_v"] = supply_99[-1]
    figures["settle_us"] = worst
    return figures, {}


def channel(text, folder):
    """Ratio error of the samples as the ADC holds them, S then R, against RS/RREF of the same instants."""
    x, (sample, top, bottom, istrip, vref, iref) = table(Path(folder) / "channel.dat", 6)
    taken = [(fields[0], numbers(fields[1:], 1, "rec channel")[0]) for fields in records(text, "channel")]
    if [name for name, _ in taken] != ["strip", "ref", "strip", "ref"]:
        raise BenchError(f"channel: samples {[name for name, _ in taken]}, not strip, ref twice")
    errors = []
    for (_, ts), (_, tr) in zip(taken[0::2], taken[1::2]):
        vs, vr = at(x, sample, ts), at(x, sample, tr)
        strip = (at(x, top, ts) - at(x, bottom, ts)) / at(x, istrip, ts)
        reference = at(x, vref, tr) / abs(at(x, iref, tr))
        for current in (at(x, istrip, ts), at(x, iref, tr)):
            if not 15e-6 < abs(current) < 80e-6:
                return {"err_pct": HIGH}, {}
        if not (0.15 < vs < 0.8 and 0.15 < vr < 0.8):
            return {"err_pct": HIGH}, {}
        errors.append(100 * abs((vs / vr) / (strip / reference) - 1))
    return {"err_pct": max(errors)}, {}


def step(text, folder):
    """Overshoot of each buffer's small closed-loop step, in % of the step."""
    x, (out_s, out_r) = table(Path(folder) / "step.dat", 2)
    figures = {}
    for fields in records(text, "step"):
        output = fields[0]
        start, stop = numbers(fields[1:], 2, "rec step")
        wave = out_s if output == "strip" else out_r
        before, after = at(x, wave, start), at(x, wave, stop)
        if after == before:
            raise BenchError(f"step {output}: the output did not move")
        inside = [v for t, v in zip(x, wave) if start <= t <= stop]
        peak = max(inside) if after > before else min(inside)
        figures[f"overshoot_{output}_pct"] = 100 * (peak - after) / (after - before)
    if set(figures) != {"overshoot_strip_pct", "overshoot_ref_pct"}:
        raise BenchError(f"step records give {sorted(figures)}")
    return figures, {}


BENCHES = {"ratio": ratio, "psrr": psrr, "kick": kick, "range": range_, "inl": inl, "headroom": headroom,
           "idd": idd, "startup": startup, "channel": channel, "step": step}
# What a figure gets when a guard trips: the side on which it fails (see judged).
FAILING = {"err_pct": HIGH, "err_1pt_pct": HIGH, "ripple_pct": HIGH, "iq_ua": LOW, "strip_100k_db": LOW,
           "strip_1m_db": LOW, "ref_100k_db": LOW, "ref_1m_db": LOW, "strip_floor_db": LOW, "ref_floor_db": LOW, "floor_db": LOW, "at_10m_db": LOW,
           "strip_10m_db": LOW, "ref_10m_db": LOW, "strip_settle_ns": HIGH, "ref_settle_ns": HIGH,
           "vout_min_v": LOW, "vout_max_v": HIGH, "inl_lsb": HIGH, "margin_v": LOW, "probe_mv": HIGH, "idd_top_ua": HIGH,
           "settle_us": HIGH, "settle_1us_us": HIGH, "settle_1ms_us": HIGH, "supply_99_v": HIGH,
           "overshoot_strip_pct": HIGH, "overshoot_ref_pct": HIGH}


def judged(name, value, tripped):
    """The figure as printed: under a tripped guard, its failing side moved on by the untrusted
    measurement, so that a failing run still shows what it measured (and that mismatch acts)."""
    if not tripped:
        return value
    return FAILING[name] + abs(value) if FAILING[name] > 0 else FAILING[name] - abs(value)


# The benches whose decks include lib/guard.ctl ('rec guard' with four numbers after each operating
# point) and lib/dc_state.ctl ('rec dc_state' with one). ngspice goes on past a probe it cannot
# find, leaving the record's fields empty and the guard silent, so each record must be whole.
GUARDED = {"ratio": 4, "psrr": 4, "kick": 4, "range": 4, "inl": 4, "idd": 4, "startup": 4}
DC_STATE = {"ratio", "psrr", "range", "inl", "idd"}


def guard_records(bench, text):
    """Raise BenchError unless every guard of the bench left a whole record."""
    checks = ([("guard", GUARDED[bench])] if bench in GUARDED else []) + ([("dc_state", 1)] if bench in DC_STATE else [])
    for kind, count in checks:
        found = records(text, kind)
        if not found:
            raise BenchError(f"{bench}: no 'rec {kind}' record, so its guard did not run")
        for fields in found:
            numbers(fields, count, f"rec {kind}")


def lines(bench, text, folder):
    """The bench's figures as 'name = value', after its trips and notes as comment lines. A bench's
    function returns its figures, its lists of figures and, if it has any, its notes (not judged)."""
    figures, lists, *notes = BENCHES[bench](text, folder)
    guard_records(bench, text)
    tripped = guards(text)
    out = [f"* {trip}" for trip in tripped]
    for name, value in (notes[0] if notes else {}).items():
        out.append(f"* {name} = {value:.9g}")
    for name, value in figures.items():
        out.append(f"{name} = {judged(name, value, tripped):.9g}")
    for name, values in lists.items():
        out += [f"{name} = {judged(name, value, tripped):.9g}" for value in values]
    return out


def main(argv):
    if len(argv) < 2 or any(bench not in BENCHES for bench in argv[1:]):
        print(f"usage: figures.py BENCH ...  (BENCH one of {', '.join(BENCHES)})", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text(errors="replace")
        for bench in argv[1:]:
            print("\n".join(lines(bench, text, folder)))
    except (BenchError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
