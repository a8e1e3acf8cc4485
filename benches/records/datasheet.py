"""The datasheet's main curves from make datasheet's runs: doc/plots/{ratio_error,psrr,zout,noise,kick,loop}.png
and doc/records/datasheet_figures.txt, which names each run and gives the numbers read off the curves.

RUNS (build/datasheet) holds signoff sim's output folders:
    samples/spec/ratio/CORNER_sample_N   ratio, 30 mismatch samples at each locked corner
    nominal/spec/BENCH/CORNER            ratio, curves and kick at each locked corner, nominal
    noise/spec/noise/CORNER              noise at each locked corner, nominal, with noise/spec/values.csv
    stab/spec/stab/tt                    stab at tt
Everything is transistor-level: the reference and the resistors from their schematics, the mirror
and the buffers from their extracted layouts (capacitance only). Each run's operating-point guards must be silent and whole."""

import cmath
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import figures  # noqa: E402
import loopgain  # noqa: E402
import noise  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
OUTPUTS = {"out_s": "OUT_S", "out_r": "OUT_R"}  # the curves deck's names
KICKS = {"strip": "OUT_S", "ref": "OUT_R"}  # the kick bench's
COLOURS = {"tt": "#1f77b4", "ss_cold": "#2ca02c", "ff_hot": "#d62728"}
BOLTZMANN = 1.380649e-23
ADC_CAPACITANCE = 2e-12
SETTLE_BAND = 1e-3  # the kick row's 0.1 %
SETTLE_LIMIT_NS = 400.0
PSRR_LIMITS = {1e5: 40.0, 1e6: 30.0}  # locked rows, dB
PSRR_10M = (1e7, 30.0)  # row psrr_10mhz: Hz, dB
PSRR_FLOOR = 20.0  # row psrr_floor, dB, over bench psrr's span
PSRR_SPAN = figures.PSRR_SPAN  # Hz
READING_NOISE_LIMIT = 0.05  # row reading_noise, %
NOISE_BANDS = [(10, 1e4), (1e4, 1e6), (1e6, 1e7), (1e7, 1e8), (1e8, 1e9)]  # Hz, OUT_S's noise in each
# the strip's sensitivity, d(ln RS)/dT = R_BODY30 (TC1 + 2 TC2 (T - 30)) / RS(T) (doc/datasheet.md, ratio
# error in degrees): the kit's body coefficients about 30 C, the typical cell's heads and body from the model
KIT_TC1 = 5.14e-4  # 1/K
KIT_TC2 = 1.22e-6  # 1/K^2
STRIP_RANGE = (0, 110)  # C
CELL_PARAMETERS = ROOT / "model" / "params" / "nanrtd_params_tt.sv"


class DatasheetError(Exception):
    pass


# READING

def run_folders(root):
    """{(corner, sample or None): folder} of one bench's output, from signoff's folder names."""
    found = {}
    for folder in sorted(Path(root).iterdir()) if Path(root).is_dir() else []:
        if not folder.is_dir():
            continue
        match = re.fullmatch(r"([a-z][a-z0-9_]*?)(?:_sample_(\d+))?", folder.name)
        if not match:
            raise DatasheetError(f"{folder}: not a corner's or a sample's folder")
        found[(match[1], int(match[2]) if match[2] else None)] = folder
    if not found:
        raise DatasheetError(f"no run folder in {root}")
    return found


def run_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise DatasheetError(f"{folder}: no run.log")
    return path.read_text(errors="replace")


def seed(folder):
    """The mismatch seed that signoff gave the run."""
    text = (Path(folder) / "run.sp").read_text(errors="replace") if (Path(folder) / "run.sp").is_file() else ""
    match = re.search(r"(?m)^\.option\s+seed=(\d+)", text)
    if not match:
        raise DatasheetError(f"{folder}: no seed in run.sp")
    return int(match[1])


def trusted(text, operating_points, dc_states=0):
    """Raise unless the log holds the guards' whole records and none of them tripped."""
    tripped = figures.guards(text)
    if tripped:
        raise DatasheetError(f"a guard tripped: {tripped[0]}")
    for kind, count, wanted in (("guard", 4, operating_points), ("dc_state", 1, dc_states)):
        found = figures.records(text, kind)
        if len(found) != wanted:
            raise DatasheetError(f"{len(found)} 'rec {kind}' records, {wanted} expected")
        for fields in found:
            figures.numbers(fields, count, f"rec {kind}")


def response(path):
    """(frequencies, complex values) from wrdata's file of one complex vector: f, re, im a line."""
    try:
        freqs, values = figures.response(path)
    except figures.BenchError as error:
        raise DatasheetError(str(error)) from None
    if len(freqs) < 10:
        raise DatasheetError(f"{path}: {len(freqs)} points, too few for a sweep")
    return freqs, values


def printed(path):
    """{name: value} of the 'name = value' lines that a bench's post script printed (post.log); its comment
    lines start with '*'."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing")
    found = {}
    for number, line in enumerate(Path(path).read_text(errors="replace").split("\n"), 1):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] != "=" or words[0] in found:
            raise DatasheetError(f"{Path(path).name}:{number}: not a figure: {line.strip()[:80]}")
        try:
            (found[words[0]],) = figures.numbers(words[2:], 1, f"{Path(path).name}:{number}")
        except figures.BenchError as error:
            raise DatasheetError(str(error)) from None
    if not found:
        raise DatasheetError(f"{path}: no figure")
    return found


def row_values(path, row):
    """{where: value} of one row in the values.csv that signoff sim leaves; a run that it voided has none."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing")
    table = list(csv.reader(Path(path).read_text(errors="replace").splitlines()))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: not signoff's values.csv")
    found = {}
    for number, fields in enumerate(table[1:], 2):
        if not fields or fields[0] != row:
            continue
        if len(fields) < 3 or fields[1] in found:
            raise DatasheetError(f"{Path(path).name}:{number}: {','.join(fields)[:80]}")
        try:
            (found[fields[1]],) = figures.numbers(fields[2:3], 1, f"{Path(path).name}:{number}")
        except figures.BenchError as error:
            raise DatasheetError(str(error)) from None
    return found


def cell_parameters(path=CELL_PARAMETERS):
    """(R_HEADS, R_BODY30) in Ohm from a generated parameter package of the model."""
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing")
    text = Path(path).read_text(errors="replace")
    values = []
    for name in ("R_HEADS", "R_BODY30"):
        match = re.findall(rf"(?m)^\s*parameter\s+real\s+{name}\s*=\s*([^;\s]+)\s*;", text)
        if len(match) != 1:
            raise DatasheetError(f"{path}: {len(match)} values of {name}")
        try:
            (value,) = figures.numbers(match, 1, name)
        except figures.BenchError as error:
            raise DatasheetError(str(error)) from None
        if value <= 0:
            raise DatasheetError(f"{path}: {name} = {value:g}")
        values.append(value)
    return tuple(values)


# MEASUREMENTS

def ratio_curve(text):
    """{strip temperature: (error before trim, error after the one-point correction at 27 C)} in %, signed,
    without the ripple term, from the ratio bench's records."""
    measured = {}
    for fields in figures.records(text, "ratio"):
        tstrip, vs, vr, rs, rref = figures.numbers(fields, 11, "rec ratio")[:5]
        if vr == 0 or rs == 0 or rref == 0:
            raise DatasheetError(f"rec ratio at {tstrip:g} C: a zero divisor")
        measured[tstrip] = (vs / vr) / (rs / rref)
    if sorted(measured) != [0, 27, 55, 85, 110]:
        raise DatasheetError(f"ratio records at {sorted(measured)}, not at strips of 0, 27, 55, 85 and 110 C")
    return {t: (100 * (m - 1), 100 * (m / measured[27] - 1)) for t, m in sorted(measured.items())}


def worst_run(errors):
    """The key of the largest error."""
    if not errors:
        raise DatasheetError("no run to pick a worst from")
    if not all(math.isfinite(value) for value in errors.values()):
        raise DatasheetError("an error is not finite")
    return max(errors, key=lambda key: errors[key])


def log_at(freqs, values, point):
    """values at frequency point, linearly in log frequency between samples."""
    if not freqs[0] <= point <= freqs[-1]:
        raise DatasheetError(f"{point:g} Hz lies outside the sweep ({freqs[0]:g} to {freqs[-1]:g} Hz)")
    return figures.at([math.log10(f) for f in freqs], values, math.log10(point))


def psrr_db(values):
    """Supply rejection in dB from each output's response to 1 V on AVDD."""
    if any(value == 0 for value in values):
        raise DatasheetError("no response to the supply")
    return [-20 * math.log10(abs(value)) for value in values]


def impedance(values, injected=1.0):
    """|Z| in Ohm from the output's response to the injected AC current in A."""
    if injected == 0:
        raise DatasheetError("no current injected")
    return [abs(value / injected) for value in values]


def least_rejection(freqs, db, span=PSRR_SPAN):
    """(least PSRR in dB, its frequency) over the sweep's points within span, which the sweep must cover."""
    if len(freqs) != len(db) or len(freqs) < 2:
        raise DatasheetError("a PSRR sweep of unequal or too few columns")
    if freqs[0] > span[0] * (1 + 1e-6) or freqs[-1] < span[1] * (1 - 1e-6):
        raise DatasheetError(f"the PSRR sweep runs {freqs[0]:g} to {freqs[-1]:g} Hz, not {span[0]:g} to {span[1]:g} Hz")
    inside = [(value, f) for f, value in zip(freqs, db) if span[0] * (1 - 1e-6) <= f <= span[1] * (1 + 1e-6)]
    if not all(math.isfinite(value) for value, _ in inside):
        raise DatasheetError("a PSRR value is not finite")
    return min(inside)


def strip_sensitivity(celsius, heads, body30, tc1=KIT_TC1, tc2=KIT_TC2):
    """d(ln RS)/dT in 1/K of the strip at celsius: the body's coefficients about 30 C, the heads flat."""
    dt = celsius - 30.0
    resistance = heads + body30 * (1 + tc1 * dt + tc2 * dt * dt)
    if resistance <= 0:
        raise DatasheetError(f"the strip's resistance at {celsius:g} C comes out {resistance:g} Ohm")
    return body30 * (tc1 + 2 * tc2 * dt) / resistance


def least_sensitivity(heads, body30, tc1=KIT_TC1, tc2=KIT_TC2):
    """(the strip's least sensitivity in 1/K over its range, at whole degrees, and its temperature)."""
    return min((strip_sensitivity(t, heads, body30, tc1, tc2), t) for t in range(STRIP_RANGE[0], STRIP_RANGE[1] + 1))


def in_kelvin(pct, sensitivity):
    """A ratio's error or noise in % as kelvin of strip, at a sensitivity in 1/K."""
    if sensitivity <= 0:
        raise DatasheetError(f"a strip sensitivity of {sensitivity:g}/K")
    return pct / (100 * sensitivity)


def band_powers(freqs, power):
    """OUT_S's noise power in V^2 over each of NOISE_BANDS and over the reading's whole band, through the
    noise bench's own integral; the sweep's written ends stand for the band's within 1e-9."""
    low, high = max(noise.BAND[0], freqs[0]), min(noise.BAND[1], freqs[-1])
    if low > noise.BAND[0] * (1 + 1e-9) or high < noise.BAND[1] * (1 - 1e-9):
        raise DatasheetError(f"the noise sweep runs {freqs[0]:g} to {freqs[-1]:g} Hz, not over the reading's band")
    bands = [noise.integral(freqs, power, max(a, low), min(b, high)) for a, b in NOISE_BANDS]
    total = noise.integral(freqs, power, low, high)
    if total <= 0 or abs(sum(bands) / total - 1) > 1e-9:
        raise DatasheetError(f"the bands' noise, {sum(bands):g} V^2, is not the whole band's {total:g} V^2")
    return bands, total


def kt_c_noise(capacitance, celsius):
    """rms voltage of kT/C."""
    if capacitance <= 0 or celsius <= -273.15:
        raise DatasheetError("kT/C of a capacitance or a temperature that is not positive")
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


def kick_curves(text, folder):
    """{output: (ns after the capacitor connects, deviation from the settled value in %, settling time in ns)}.

    The settling time is the kick row's own figure (figures.kick)."""
    times, (sample,) = figures.table(Path(folder) / "kick.dat", 1)
    settle, _ = figures.kick(text, folder)
    curves = {}
    for fields in figures.records(text, "kick"):
        output = fields[0]
        connect, start, stop = figures.numbers(fields[1:], 3, "rec kick")
        settled = figures.mean(times, sample, start, stop)
        inside = [(t, v) for t, v in zip(times, sample) if connect <= t <= stop]
        curves[output] = ([1e9 * (t - connect) for t, _ in inside], [100 * (v / settled - 1) for _, v in inside],
                          settle[f"{output}_settle_ns"])
    if set(curves) != set(KICKS):
        raise DatasheetError(f"kick records for {sorted(curves)}, not strip and ref")
    return curves


def unwrapped_phase(gains):
    """Phase in degrees, continuous from the first point's principal value."""
    phases, last = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase -= 360.0 * round((phase - last) / 360.0)
        phases.append(phase)
        last = phase
    return phases


def least_margin(folder, kind="main"):
    """(file name, frequencies, loop gains, phase margin, crossover) of the kind's loop with the least margin,
    through loopgain.py's own Tian gain and margin."""
    files = sorted(Path(folder).glob(f"{kind}__*.loop"))
    if not files:
        raise DatasheetError(f"no {kind}__*.loop file in {folder}")
    if loopgain.tripped(folder):
        raise DatasheetError(f"{folder}: a guard tripped")
    loops = {}
    for path in files:
        try:
            freqs, gains = loopgain.read_loop(path)
        except loopgain.LoopError as error:
            raise DatasheetError(str(error)) from None
        pm, crossing = loopgain.margin(freqs, gains)
        if pm == loopgain.FAILED:
            raise DatasheetError(f"{path.name}: no phase margin")
        loops[path.name] = (freqs, gains, pm, crossing)
    name = worst_run({name: -loop[2] for name, loop in loops.items()})
    return (name, *loops[name])


def loop_tag(name):
    """'buffer, code, ADC switch' from a loop file's name, main__s_c3_sw1.loop."""
    match = re.fullmatch(r"[a-z0-9]+__([sr])_c(\d+)_sw([01])\.loop", name)
    if not match:
        raise DatasheetError(f"{name}: not a buffer loop's file")
    return f"{'strip' if match[1] == 's' else 'reference'} buffer, code {match[2]}, ADC switch {'closed' if match[3] == '1' else 'open'}"


# THE RUNS

def ratio_runs(runs):
    """The nominal tt run's curve and the worst sample's, by the ratio row's own figure (err_pct, ripple included)."""
    errors, folders = {}, run_folders(Path(runs) / "samples" / "spec" / "ratio")
    for key, folder in folders.items():
        if key[1] is None or key[0] not in CORNERS:
            raise DatasheetError(f"{folder}: not one of the mismatch samples")
        text = run_log(folder)
        trusted(text, 5, 5)
        errors[key] = figures.ratio(text, folder)[0]["err_pct"]
    if len(errors) != 30 * len(CORNERS):
        raise DatasheetError(f"{len(errors)} ratio samples, {30 * len(CORNERS)} expected")
    worst = worst_run(errors)
    nominal = Path(runs) / "nominal" / "spec" / "ratio" / "tt"
    text = run_log(nominal)
    trusted(text, 5, 5)
    worst_text = run_log(folders[worst])
    return {"nominal": (nominal, ratio_curve(text), figures.ratio(text, nominal)[0]),
            "worst": (folders[worst], ratio_curve(worst_text), figures.ratio(worst_text, folders[worst])[0]),
            "worst_key": worst, "worst_seed": seed(folders[worst]),
            "per_corner": {corner: max((e, k[1]) for k, e in errors.items() if k[0] == corner) for corner in CORNERS}}


def curves_runs(runs):
    """{corner: {'psrr'|'zout'|'psrr_least'|'psrr_10m': {output: ...}}} from the curves deck at each corner."""
    found = {}
    for corner in CORNERS:
        folder = Path(runs) / "nominal" / "spec" / "curves" / corner
        text = run_log(folder)
        trusted(text, 2, 2)
        entry = {"folder": folder, "psrr": {}, "zout": {}, "psrr_least": {}, "psrr_10m": {}}
        for output in OUTPUTS:
            freqs, values = response(folder / f"psrr_{output}.dat")
            db = psrr_db(values)
            entry["psrr"][output] = (freqs, db)
            entry["psrr_least"][output] = least_rejection(freqs, db)
            entry["psrr_10m"][output] = log_at(freqs, db, PSRR_10M[0])
            freqs, values = response(folder / f"zout_{output}.dat")
            entry["zout"][output] = (freqs, impedance(values))
        found[corner] = entry
    return found


# the figures that benches/lib/noise.py prints, recomputed here, against its post.log
PRINTED_AGREES = 1e-6


def noise_run(folder, row_value):
    """One run of the noise bench, measured again through benches/lib/noise.py's own functions: its figures,
    which must be those that its post printed and, for the reading, the row's value that signoff kept; the
    spectra in V^2/Hz (OUT_S, OUT_R, OUT_S - OUT_R and the common part); OUT_S's power in each band."""
    text = run_log(folder)
    trusted(text, 1, 1)
    values, _ = noise.reading(text, folder)
    shown = printed(Path(folder) / "post.log")
    if set(shown) != set(values):
        raise DatasheetError(f"{folder}: post.log prints {sorted(shown)}, the noise bench {sorted(values)}")
    for name, value in values.items():
        if abs(shown[name] - value) > PRINTED_AGREES * max(abs(value), abs(shown[name])):
            raise DatasheetError(f"{folder}: {name} is {value:.9g} from the files, {shown[name]:.9g} in post.log")
    if abs(row_value - values["reading_noise_pct"]) > PRINTED_AGREES * values["reading_noise_pct"]:
        raise DatasheetError(f"{folder}: reading_noise is {row_value:.9g} in values.csv, "
                             f"{values['reading_noise_pct']:.9g} from the files")
    freqs, powers = noise.spectra(folder)
    powers["common"] = noise.common_part(powers)
    bands, total = band_powers(freqs, powers["out_s"])
    return {"folder": folder, "values": values, "freqs": freqs, "powers": powers, "bands": bands, "total": total}


def noise_runs(runs):
    """{corner: noise_run} at each locked corner, each run's reading kept by signoff (values.csv)."""
    root = Path(runs) / "noise" / "spec"
    kept = row_values(root / "values.csv", "reading_noise")
    found = {}
    for corner in CORNERS:
        if corner not in kept:
            raise DatasheetError(f"{root / 'values.csv'}: no reading_noise at {corner}, so signoff voided that run")
        found[corner] = noise_run(root / "noise" / corner, kept[corner])
    return found


def kick_runs(runs):
    found = {}
    for corner in CORNERS:
        folder = Path(runs) / "nominal" / "spec" / "kick" / corner
        text = run_log(folder)
        trusted(text, 1)
        found[corner] = (folder, kick_curves(text, folder))
    return found


# DRAWING (matplotlib only here)

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "axes.grid": True,
                         "grid.alpha": 0.3, "savefig.dpi": 100})
    return plt


def finish(plt, figure, path, source):
    """Footer naming the run, then a 256-colour PNG: the committed plots stay small."""
    import io
    from PIL import Image

    figure.text(0.005, 0.005, source, fontsize=6, color="0.35", ha="left", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.04 * (1 + source.count("\n")), 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)


def draw_ratio(path, ratio, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharex=True)
    corner, sample = ratio["worst_key"]
    runs = (("nominal", "#1f77b4", "tt, nominal"), ("worst", "#d62728", f"{corner} sample {sample}, worst of 90"))
    for side, (axis, title) in enumerate(zip(axes, ("before trim", "after a one-point correction at 27 C"))):
        for key, colour, label in runs:
            curve = ratio[key][1]
            axis.plot(list(curve), [curve[t][side] for t in curve], "o-", color=colour, label=label)
        axis.axhline(0, color="0.5", lw=0.6)
        axis.set_xlabel("strip temperature (C)")
        axis.set_title(title)
    axes[0].set_ylabel("ratio error (%)")
    axes[0].legend(loc="center right")
    figure.suptitle("Ratio error at code 8, without the ripple term (the worst is picked with it)", fontsize=9)
    finish(plt, figure, path, source)


def draw_bode(path, curves, key, ylabel, title, source, log_y=False, limits=None, rows=None):
    """Each output's curve at the three corners; limits: {frequency: the locked rows' least value}; rows:
    the project's rows, (floor over span, (frequency, least value))."""
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for axis, output in zip(axes, OUTPUTS):
        for corner in CORNERS:
            freqs, values = curves[corner][key][output]
            axis.plot(freqs, values, color=COLOURS[corner], label=corner)
        for f, limit in (limits or {}).items():
            axis.plot([f], [limit], "kv", ms=5, label="locked rows" if f == min(limits) else None)
        if rows:
            (floor, span), (f, limit) = rows
            axis.plot(span, [floor, floor], color="#9467bd", lw=1, ls="--", label=f"psrr_floor, {floor:g} dB")
            axis.plot([f], [limit], "v", color="#9467bd", ms=5, label=f"psrr_10mhz, {limit:g} dB")
        axis.set_xscale("log")
        if log_y:
            axis.set_yscale("log")
        axis.set_xlabel("frequency (Hz)")
        axis.set_title(OUTPUTS[output])
    axes[0].set_ylabel(ylabel)
    # the corners on the left, the limits on the right, each where its panel's curves leave room
    handles, labels = axes[0].get_legend_handles_labels()
    for axis, wanted, place in ((axes[0], True, "upper right" if limits or rows else "best"), (axes[1], False, "lower left")):
        chosen = [(handle, label) for handle, label in zip(handles, labels) if (label in CORNERS) == wanted]
        if chosen:
            axis.legend(*zip(*chosen), loc=place)
    figure.suptitle(title, fontsize=9)
    finish(plt, figure, path, source)


def draw_noise(path, runs, sensitivity, source):
    """Left, the densities at tt (full lines) and the other corners (thin, dashed and dotted); right, the
    reading's noise at each corner against the row."""
    from matplotlib.lines import Line2D

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.5, 4.2), gridspec_kw={"width_ratios": [2.6, 1]})
    curves = (("out_s", "#1f77b4", "OUT_S"), ("out_sr", "#d62728", "OUT_S - OUT_R, both buffers' own"),
              ("common", "#2ca02c", "common part, sqrt(S_c)"))
    styles = {"tt": ("-", 1.4), "ss_cold": ("--", 0.8), "ff_hot": (":", 0.9)}
    for corner in CORNERS:
        freqs = runs[corner]["freqs"]
        for key, colour, _ in curves:
            # sqrt(S_c) breaks where S_c <= 0, outputs anticorrelated
            density = [1e9 * math.sqrt(p) if p > 0 else math.nan for p in runs[corner]["powers"][key]]
            left.plot(freqs, density, color=colour, ls=styles[corner][0], lw=styles[corner][1])
    left.set_xscale("log")
    left.set_yscale("log")
    left.set_ylim(bottom=0.1)
    left.set_xlabel("frequency (Hz)")
    left.set_ylabel("noise density (nV/rtHz)")
    left.set_title("Each output on its own closed sampling network")
    handles = [Line2D([], [], color=colour, label=label) for _, colour, label in curves]
    handles += [Line2D([], [], color="0.3", ls=style, lw=width, label=corner) for corner, (style, width) in styles.items()]
    left.legend(handles=handles, loc="lower left")

    pct = [runs[corner]["values"]["reading_noise_pct"] for corner in CORNERS]
    right.bar(range(len(CORNERS)), pct, color="0.65", width=0.6)
    for n, value in enumerate(pct):
        right.annotate(f"{value:.3f} %\n{in_kelvin(value, sensitivity):.1f} K", (n, value), xytext=(0, 2),
                       textcoords="offset points", ha="center", va="bottom", fontsize=7)
    right.axhline(READING_NOISE_LIMIT, color="k", lw=0.8, ls="--")
    right.annotate(f"row reading_noise, {READING_NOISE_LIMIT:g} %", (1, READING_NOISE_LIMIT), xytext=(0, 3),
                   textcoords="offset points", ha="center", va="bottom", fontsize=7,
                   bbox={"boxstyle": "square,pad=0.15", "fc": "white", "ec": "none"})
    right.set_xticks(range(len(CORNERS)))
    right.set_xticklabels(CORNERS)
    right.set_ylim(0, 1.3 * max(pct + [READING_NOISE_LIMIT]))
    right.set_ylabel("rms noise of one reading's ratio (%)")
    right.set_title("One reading, % and K of strip")
    figure.suptitle("Output noise from .noise, 10 Hz to 1 GHz, and the noise of one OUT_S/OUT_R reading", fontsize=9)
    finish(plt, figure, path, source)


def draw_kick(path, kicks, source):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(6, 4), sharey=True)
    for axis, output in zip(axes, KICKS):
        for corner in CORNERS:
            times, deviation, settle = kicks[corner][1][output]
            shown = [(t, d) for t, d in zip(times, deviation) if t <= 600]
            axis.plot([t for t, _ in shown], [d for _, d in shown], color=COLOURS[corner], lw=1,
                      label=f"{corner}: {settle:.0f} ns")
        for edge in (-100 * SETTLE_BAND, 100 * SETTLE_BAND):
            axis.axhline(edge, color="k", lw=0.6, ls="--")
        axis.axvline(SETTLE_LIMIT_NS, color="k", lw=0.8)
        axis.set_yscale("symlog", linthresh=100 * SETTLE_BAND, linscale=1.0)
        axis.set_ylim(-110, 110)
        axis.set_xlim(0, 600)
        axis.set_xlabel("time after the switch closes (ns)")
        axis.set_title(f"{KICKS[output]} as held")
        axis.legend(loc="upper right", title="settled to 0.1 %")
    axes[0].set_ylabel("sample minus its settled value (%)")
    figure.suptitle("Kick of the discharged 2 pF, 0.1 % band (dashed), 400 ns limit", fontsize=9)
    finish(plt, figure, path, source)


def draw_loop(path, loop, source):
    plt = pyplot()
    name, freqs, gains, pm, crossing = loop
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    upper.plot(freqs, [20 * math.log10(abs(g)) for g in gains], color="#1f77b4")
    upper.axhline(0, color="k", lw=0.6)
    upper.set_ylabel("loop gain (dB)")
    lower.plot(freqs, unwrapped_phase(gains), color="#d62728")
    lower.axhline(-180, color="k", lw=0.6)
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (Hz)")
    for axis in (upper, lower):
        axis.set_xscale("log")
        axis.axvline(crossing, color="0.4", lw=0.8, ls="--")
    lower.annotate(f"{pm:.1f} deg at {crossing / 1e6:.3g} MHz", (crossing, -180 + pm), xytext=(6, 6),
                   textcoords="offset points")
    upper.set_title(f"Main loop at tt, least margin: {loop_tag(name)}")
    finish(plt, figure, path, source)


# TEXT

def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def band(frequency):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz"), (1, "Hz")):
        if frequency >= scale:
            return f"{frequency / scale:g} {unit}"
    return f"{frequency:g} Hz"


def where(folder):
    """bench, corner and sample of a run folder."""
    folder = Path(folder)
    corner, sample = re.fullmatch(r"([a-z][a-z0-9_]*?)(?:_sample_(\d+))?", folder.name).groups()
    return f"bench {folder.parent.name}, {corner}, " + (f"sample {sample} (seed {seed(folder)})" if sample else "nominal")


def text_record(ratio, curves, noises, sensitivity, kicks, loop, stab_folder, state):
    lines = [f"# make datasheet (benches/records/datasheet.py), at {state}: transistor level, the reference and the",
             "# resistors from their schematics, the mirror and the buffers from their extracted layouts (capacitance",
             "# only). Runs under build/datasheet/.",
             "",
             "ratio_error.png: ratio error against strip temperature, code 8, without the ripple term",
             f"  {where(ratio['nominal'][0])}: err_pct {ratio['nominal'][2]['err_pct']:.4f} %, "
             f"err_1pt_pct {ratio['nominal'][2]['err_1pt_pct']:.4f} % (both with the ripple term)",
             f"  worst of {30 * len(CORNERS)} samples by err_pct: {where(ratio['worst'][0])}: "
             f"err_pct {ratio['worst'][2]['err_pct']:.4f} %, err_1pt_pct {ratio['worst'][2]['err_1pt_pct']:.4f} %, "
             f"of which ripple {ratio['worst'][2]['ripple_pct']:.4f} %"]
    for corner, (error, sample) in ratio["per_corner"].items():
        lines.append(f"  worst at {corner}: sample {sample}, err_pct {error:.4f} %")
    lines += ["", "psrr.png: PSRR from AVDD, ADC switch closed on the output; zout.png: |Z| at the output in the",
              "application, the ADC's 2 pF and the lines' capacitance included"]
    for corner in CORNERS:
        entry = curves[corner]
        lines.append(f"  {where(entry['folder'])}")
        for output, pin in OUTPUTS.items():
            freqs, db = entry["psrr"][output]
            zf, z = entry["zout"][output]
            least, at = entry["psrr_least"][output]
            lines.append(f"    {pin}: PSRR {log_at(freqs, db, 1e5):.2f} dB at 100 kHz, {log_at(freqs, db, 1e6):.2f} dB at 1 MHz; "
                         f"Zout {log_at(zf, z, 1e6):.4g} Ohm at 1 MHz")
            lines.append(f"      PSRR {entry['psrr_10m'][output]:.2f} dB at {band(PSRR_10M[0])}, least {least:.2f} dB "
                         f"at {band(float(f'{at:.3g}'))} over {band(PSRR_SPAN[0])} to {band(PSRR_SPAN[1])}")
    lines += ["  (the curves deck's sweeps, 20 points a decade, read between points in dB against log frequency.",
              f"  Rows psrr_10mhz, at least {PSRR_10M[1]:g} dB at {band(PSRR_10M[0])}, and psrr_floor, at least {PSRR_FLOOR:g} dB from "
              f"{band(PSRR_SPAN[0])} to {band(PSRR_SPAN[1])}, are",
              "  judged on bench psrr's own sweeps, psrr_strip.dat and psrr_ref.dat: its figures strip_10m_db, ref_10m_db,",
              "  strip_floor_db and ref_floor_db.)",
              "",
              "noise.png: noise density of OUT_S, of OUT_S - OUT_R (both buffers' own noise) and of the common part",
              "S_c = (S_S + S_R - S_D)/2, each output on its own closed sampling network; the rms noise of one reading's",
              f"ratio OUT_S/OUT_R: the own noise whole and the common part through the {1e9 * noise.DELTA:g} ns between the two samples",
              f"(benches/lib/noise.py; row reading_noise, at most {READING_NOISE_LIMIT:g} %)",
              f"  in kelvin of strip at {100 * sensitivity[0]:.4f} %/K, the strip's least sensitivity from {STRIP_RANGE[0]} to "
              f"{STRIP_RANGE[1]} C (at {sensitivity[1]} C: the kit's",
              f"  TC1 and TC2, the tt cell's heads and body from {CELL_PARAMETERS.relative_to(ROOT)})",
              "  out_s_uv, out_r_uv: each output; own_uv: OUT_S - OUT_R; common_uv: the common part from "
              f"{band(noise.COMMON_BAND[0])} to",
              f"  {band(noise.COMMON_BAND[1])}; common_reading_uv: the common part as it reaches the reading; uV rms, "
              f"{band(noise.BAND[0])} to {band(noise.BAND[1])} unless named"]
    for corner in CORNERS:
        run = noises[corner]
        values = run["values"]
        lines.append(f"  {where(run['folder'])}")
        lines.append(f"    reading_noise_pct {values['reading_noise_pct']:.4f} %, "
                     f"{in_kelvin(values['reading_noise_pct'], sensitivity[0]):.2f} K of strip")
        lines.append("    " + ", ".join(f"{name} {values[name]:.1f}" for name in
                                        ("out_s_uv", "out_r_uv", "own_uv", "common_uv", "common_reading_uv")) + " uV")
        lines.append("    OUT_S by band, uV rms and share of its power: " + ", ".join(
            f"{band(a)} to {band(b)} {1e6 * math.sqrt(power):.1f} ({100 * power / run['total']:.1f} %)"
            for (a, b), power in zip(NOISE_BANDS, run["bands"])))
    lines += [f"  kT/C of the ADC's {ADC_CAPACITANCE * 1e12:g} pF at 27 C: {1e6 * kt_c_noise(ADC_CAPACITANCE, 27):.2f} uV rms",
              "  (an estimate from .noise at the operating point, the poly resistors' thermal noise in it: ngspice has",
              "  no periodic noise analysis)",
              "", "kick.png: the sampling capacitor after it connects, settling to 0.1 % (row limit 400 ns)"]
    for corner in CORNERS:
        folder, curves_ = kicks[corner]
        lines.append(f"  {where(folder)}: OUT_S {curves_['strip'][2]:.1f} ns, OUT_R {curves_['ref'][2]:.1f} ns")
    name, _, _, pm, crossing = loop
    lines += ["", "loop.png: main loop gain and phase, least margin over the codes, outputs and switch states",
              f"  {where(stab_folder)}: {name} ({loop_tag(name)}): {pm:.2f} deg at {crossing / 1e6:.4g} MHz",
              "", "mirror_layout.png, buf_layout.png: make layout-plot, from build/layout/nanrtd_mirror.gds and",
              "  build/layout/nanrtd_buf.gds"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        raise DatasheetError("usage: datasheet.py RUNS PLOTS FIGURES_TXT")
    runs, plots, record = Path(argv[1]), Path(argv[2]), Path(argv[3])
    ratio = ratio_runs(runs)
    curves = curves_runs(runs)
    kicks = kick_runs(runs)
    stab_folder = runs / "stab" / "spec" / "stab" / "tt"
    loop = least_margin(stab_folder)
    noises = noise_runs(runs)
    sensitivity = least_sensitivity(*cell_parameters())
    state = commit()
    transistors = f"transistors, schematic cells, extracted mirror; make datasheet at {state}"
    corner, sample = ratio["worst_key"]
    draw_ratio(plots / "ratio_error.png", ratio,
               f"signoff sim ratio: tt nominal; {corner} sample {sample} (seed {ratio['worst_seed']}), the largest err_pct "
               f"of 30 samples at each of tt, ss_cold, ff_hot\n{transistors}")
    draw_bode(plots / "psrr.png", curves, "psrr", "PSRR (dB)", "Supply rejection from AVDD, ADC switch closed on the output",
              f"signoff sim curves, nominal; {transistors}", limits=PSRR_LIMITS,
              rows=((PSRR_FLOOR, PSRR_SPAN), PSRR_10M))
    draw_bode(plots / "zout.png", curves, "zout", "|Z| (Ohm)",
              "Output impedance in the application, ADC switch closed (its 2 pF and the wires included)",
              f"signoff sim curves, nominal; {transistors}", log_y=True)
    draw_noise(plots / "noise.png", noises, sensitivity[0],
               f"signoff sim noise, nominal (noise_out_s.dat, noise_out_r.dat, noise_out_sr.dat; benches/lib/noise.py); "
               f"K of strip at {100 * sensitivity[0]:.4f} %/K\n{transistors}")
    draw_kick(plots / "kick.png", kicks, f"signoff sim kick, nominal (kick.dat); {transistors}")
    draw_loop(plots / "loop.png", loop, f"signoff sim stab, tt nominal ({loop[0]}, loopgain.py); {transistors}")
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(text_record(ratio, curves, noises, sensitivity, kicks, loop, stab_folder, state))
    print(record.read_text(), end="")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DatasheetError, figures.BenchError, loopgain.LoopError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
