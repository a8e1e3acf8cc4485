import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "records"))
import datasheet  # noqa: E402
from noise_runs import CASES as NOISE_CASES, write_run  # noqa: E402

GUARD = "rec guard 3.5e-05 8.0e-05 9.0e-05 0.266\nrec dc_state 1e-6\n"


def ratio_log(errors=None):
    """Records with RS = 10 k at 27 C, RREF = 9.9 k and V(OUT_R) = 0.35 V; errors[t] sets V(OUT_S) off its ideal."""
    errors = errors or {}
    lines = []
    for t in (0, 27, 55, 85, 110):
        rs, rref, vr = 10e3 * (1 + 5e-4 * (t - 27)), 9.9e3, 0.35
        vs = vr * rs / rref * (1 + errors.get(t, 0))
        lines.append(GUARD + f"rec ratio {t} {vs} {vr} {rs} {rref} 80e-6 90e-6 1e-3 0 1e-3 0")
    return "\n".join(lines) + "\n"


def write_response(path, freqs, values):
    path.write_text("".join(f" {f:.12e}\t{v.real:.12e}\t{v.imag:.12e}\n" for f, v in zip(freqs, values)))


def decades(start, stop, per_decade):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (n / per_decade) for n in range(count + 1)]


# RATIO CURVE

def test_ratio_curve_known_errors_and_signs():
    curve = datasheet.ratio_curve(ratio_log({0: -0.004, 27: 0.002, 110: 0.012}))
    assert curve[0][0] == pytest.approx(-0.4, rel=1e-6)
    assert curve[110][0] == pytest.approx(1.2, rel=1e-6)
    assert curve[55][0] == pytest.approx(0.0, abs=1e-9)
    # after the correction at 27 C, every strip is divided by the 27 C ratio
    assert curve[27][1] == pytest.approx(0.0, abs=1e-9)
    assert curve[110][1] == pytest.approx(100 * (1.012 / 1.002 - 1), rel=1e-6)
    assert curve[55][1] == pytest.approx(100 * (1 / 1.002 - 1), rel=1e-6)


def test_ratio_curve_missing_strip_raises():
    text = "\n".join(line for line in ratio_log().split("\n") if not line.startswith("rec ratio 85 "))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.ratio_curve(text)


def test_ratio_curve_garbled_raises():
    with pytest.raises(Exception) as caught:
        datasheet.ratio_curve(ratio_log().replace("rec ratio 55 ", "rec ratio 55 nan"))
    assert isinstance(caught.value, (datasheet.DatasheetError, datasheet.figures.BenchError))
    with pytest.raises(Exception):
        datasheet.ratio_curve(ratio_log().replace("rec ratio 55 0.", "rec ratio 55 x."))


# WORST PICK

def test_worst_run_bad_first_and_last():
    assert datasheet.worst_run({("ss_cold", 24): 0.77, ("tt", 1): 0.29, ("ff_hot", 3): 0.41}) == ("ss_cold", 24)
    assert datasheet.worst_run({("tt", 1): 0.29, ("ff_hot", 3): 0.41, ("ss_cold", 24): 0.77}) == ("ss_cold", 24)


def test_worst_run_empty_or_nan_raises():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_run({})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.worst_run({"a": 0.3, "b": math.nan})


# FREQUENCY CURVES

def test_log_at_interpolates_in_log_frequency():
    freqs, values = [1e4, 1e6, 1e8], [0.0, 20.0, 60.0]
    assert datasheet.log_at(freqs, values, 1e5) == pytest.approx(10.0)
    assert datasheet.log_at(freqs, values, 1e7) == pytest.approx(40.0)
    assert datasheet.log_at(freqs, values, 1e6) == pytest.approx(20.0)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.log_at(freqs, values, 1e9)


def test_psrr_is_positive_decibels_of_rejection():
    assert datasheet.psrr_db([0.01, 0.1j, -0.001]) == pytest.approx([40.0, 20.0, 60.0])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.psrr_db([0.01, 0j])


def test_impedance_per_ampere_injected():
    assert datasheet.impedance([0.3 + 0.4j]) == pytest.approx([0.5])
    assert datasheet.impedance([0.3 + 0.4j], injected=2.0) == pytest.approx([0.25])


def test_response_reads_complex_file(tmp_path):
    freqs = decades(1e4, 1e9, 20)
    write_response(tmp_path / "h.dat", freqs, [complex(0.01, -0.001 * n) for n in range(len(freqs))])
    read, values = datasheet.response(tmp_path / "h.dat")
    assert read == pytest.approx(freqs)
    assert values[3] == pytest.approx(complex(0.01, -0.003))


def test_response_missing_garbled_or_falling_raises(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.response(tmp_path / "none.dat")
    freqs = decades(1e4, 1e9, 20)
    write_response(tmp_path / "h.dat", freqs, [0.01 + 0j] * len(freqs))
    lines = (tmp_path / "h.dat").read_text().split("\n")
    (tmp_path / "short.dat").write_text("\n".join(lines[:5]) + "\n")
    (tmp_path / "garbled.dat").write_text("\n".join(lines[:20] + [lines[20].rsplit("\t", 1)[0]] + lines[21:]))
    (tmp_path / "falling.dat").write_text("\n".join(lines[:20] + [lines[5]] + lines[21:]))
    for name in ("short.dat", "garbled.dat", "falling.dat"):
        with pytest.raises(datasheet.DatasheetError):
            datasheet.response(tmp_path / name)


# NOISE

def test_kt_c_known_answer():
    assert datasheet.kt_c_noise(2e-12, 27) == pytest.approx(45.52e-6, rel=1e-3)
    assert datasheet.kt_c_noise(1e-12, 27) == pytest.approx(math.sqrt(2) * 45.52e-6, rel=1e-3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.kt_c_noise(0, 27)


# GUARDS AND FOLDERS

def test_trusted_needs_whole_silent_guards():
    datasheet.trusted(GUARD * 2, 2, 2)
    for text in (GUARD, GUARD * 2 + "guard: an output is out of its window\n", GUARD + "rec guard 3.5e-05 8e-05 9e-05\nrec dc_state 1e-6\n",
                 GUARD + "rec guard 3.5e-05 8.0e-05 9.0e-05 0.266\n"):
        with pytest.raises(Exception) as caught:
            datasheet.trusted(text, 2, 2)
        assert isinstance(caught.value, (datasheet.DatasheetError, datasheet.figures.BenchError))


def test_run_folders_and_seed(tmp_path):
    for name in ("tt_sample_3", "ss_cold_sample_24", "ff_hot"):
        (tmp_path / name).mkdir()
    found = datasheet.run_folders(tmp_path)
    assert set(found) == {("tt", 3), ("ss_cold", 24), ("ff_hot", None)}
    (found[("ss_cold", 24)] / "run.sp").write_text("* run\n.option seed=24 \n.temp 0\n")
    assert datasheet.seed(found[("ss_cold", 24)]) == 24
    with pytest.raises(datasheet.DatasheetError):
        datasheet.seed(found[("tt", 3)])
    (tmp_path / "TT sample").mkdir()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_folders(tmp_path)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.run_folders(tmp_path / "none")


# KICK

def kick_folder(folder, tau, settled=(0.35, 0.36)):
    """v(smp): reset, then OUT_S's value with time constant tau, reset, OUT_R's."""
    rows = []
    for n in range(4461):
        t = n * 1e-9
        if 0.3201e-6 <= t < 2.3201e-6:
            v = settled[0] * (1 - math.exp(-(t - 0.3201e-6) / tau))
        elif 2.4601e-6 <= t:
            v = settled[1] * (1 - math.exp(-(t - 2.4601e-6) / tau))
        else:
            v = 0.0
        rows.append(f" {t:.12e}\t{v:.12e}\n")
    (folder / "kick.dat").write_text("".join(rows))
    return ("rec guard 3.5e-05 8.0e-05 9.0e-05 0.266\nrec kick strip 0.3201e-6 2.2e-6 2.3e-6\n"
            "rec kick ref 2.4601e-6 4.34e-6 4.44e-6\n")


def test_kick_curves_known_settling(tmp_path):
    text = kick_folder(tmp_path, 20e-9)
    curves = datasheet.kick_curves(text, tmp_path)
    for output in ("strip", "ref"):
        times, deviation, settle = curves[output]
        assert settle == pytest.approx(20 * math.log(1000), abs=1.0)
        assert times[0] == pytest.approx(0.0, abs=1.0)
        assert deviation[0] == pytest.approx(-100.0, abs=5.0)
        after = deviation[times.index(min(times, key=lambda t: abs(t - 200)))]
        assert -0.01 < after <= 0


def test_kick_curves_missing_file_or_output_raises(tmp_path):
    text = kick_folder(tmp_path, 20e-9)
    with pytest.raises(Exception):
        datasheet.kick_curves(text, tmp_path / "none")
    with pytest.raises(Exception) as caught:
        datasheet.kick_curves(text.replace("rec kick ref", "rec kickx ref"), tmp_path)
    assert isinstance(caught.value, (datasheet.DatasheetError, datasheet.figures.BenchError))


# LOOP

def write_loop(path, extra_deg, fu=1e6):
    """T = (fu / jf) exp(-j f/fd) with Tian's ia = 0, so that T = Tv: crossover at fu, margin 90 - extra."""
    fd = fu / math.radians(extra_deg)
    rows = []
    for f in decades(100, 1e9, 40):
        tv = fu / (1j * f) * cmath.exp(-1j * f / fd)
        rows.append(f" {f:.12e}\t{tv.real:.12e}\t{tv.imag:.12e}\t{f:.12e}\t0\t0\n")
    path.write_text("".join(rows))


def test_least_margin_picks_the_worst_in_both_orders(tmp_path):
    for bad in ("main__r_c0_sw0.loop", "main__s_c9_sw1.loop"):
        folder = tmp_path / bad
        folder.mkdir()
        for name in ("main__r_c0_sw0.loop", "main__r_c5_sw1.loop", "main__s_c9_sw1.loop"):
            write_loop(folder / name, 40 if name == bad else 20)
        name, freqs, gains, pm, crossing = datasheet.least_margin(folder)
        assert name == bad
        assert pm == pytest.approx(50.0, abs=0.5)
        assert crossing == pytest.approx(1e6, rel=1e-3)


def test_least_margin_empty_or_garbled_raises(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_margin(tmp_path)
    write_loop(tmp_path / "main__s_c0_sw0.loop", 20)
    path = tmp_path / "main__s_c0_sw0.loop"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:30] + ["1e5 0.1 x 1e5 0 0"] + lines[31:]))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_margin(tmp_path)


def test_least_margin_guard_tripped_raises(tmp_path):
    write_loop(tmp_path / "main__s_c0_sw0.loop", 20)
    (tmp_path / "run.log").write_text("guard: a buffer does not follow its input\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_margin(tmp_path)


def test_unwrapped_phase_continues_past_180():
    gains = [cmath.rect(1, math.radians(angle)) for angle in (-170, -179, 179, 170, 160)]
    assert datasheet.unwrapped_phase(gains) == pytest.approx([-170, -179, -181, -190, -200])


def test_loop_tag():
    assert datasheet.loop_tag("main__s_c3_sw1.loop") == "strip buffer, code 3, ADC switch closed"
    assert datasheet.loop_tag("main__r_c15_sw0.loop") == "reference buffer, code 15, ADC switch open"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.loop_tag("main__c3.loop")


# CURVES RUN

def resonance(freqs, f0, q):
    """0.01 (40 dB of rejection) with a peak of Q at f0: the rejection's least is 40 - 20 log10 Q there."""
    return [0.01 / (1 - (f / f0) ** 2 + 1j * f / (q * f0)) for f in freqs]


def rejection_at(f, f0, q):
    return -20 * math.log10(abs(resonance([f], f0, q)[0]))


PEAKS = {"out_s": (10 ** 7.5, 10.0), "out_r": (1e8, 5.0)}  # on the sweep's points


def curves_folder(folder):
    """A curves run: PSRR of 40 dB with each output's own peak, |Z| of 2 Ohm flat."""
    folder.mkdir(parents=True)
    freqs = decades(1e4, 1e9, 20)
    text = GUARD * 2
    for output in ("out_s", "out_r"):
        write_response(folder / f"psrr_{output}.dat", freqs, resonance(freqs, *PEAKS[output]))
        write_response(folder / f"zout_{output}.dat", freqs, [2j] * len(freqs))
    (folder / "run.log").write_text(text)


def test_curves_runs_known_values(tmp_path):
    for corner in datasheet.CORNERS:
        curves_folder(tmp_path / "nominal" / "spec" / "curves" / corner)
    found = datasheet.curves_runs(tmp_path)
    freqs, db = found["ss_cold"]["psrr"]["out_r"]
    assert datasheet.log_at(freqs, db, 1e5) == pytest.approx(rejection_at(1e5, *PEAKS["out_r"]), abs=1e-6)
    freqs, z = found["ff_hot"]["zout"]["out_s"]
    assert datasheet.log_at(freqs, z, 1e6) == pytest.approx(2.0)
    # the least at each output's own peak, 20 and 26 dB
    least, at = found["tt"]["psrr_least"]["out_s"]
    assert (least, at) == pytest.approx((20.0, 10 ** 7.5), rel=1e-6)
    least, at = found["tt"]["psrr_least"]["out_r"]
    assert (least, at) == pytest.approx((40 - 20 * math.log10(5), 1e8), rel=1e-6)
    # 10 MHz lies on a point: 39.09 dB at OUT_S, below its peak
    assert found["ff_hot"]["psrr_10m"]["out_s"] == pytest.approx(rejection_at(1e7, *PEAKS["out_s"]), abs=1e-6)
    assert found["ff_hot"]["psrr_10m"]["out_s"] == pytest.approx(39.09, abs=0.01)
    assert found["ff_hot"]["psrr_10m"]["out_r"] == pytest.approx(rejection_at(1e7, *PEAKS["out_r"]), abs=1e-6)


def test_curves_runs_missing_file_raises(tmp_path):
    for corner in datasheet.CORNERS:
        curves_folder(tmp_path / "nominal" / "spec" / "curves" / corner)
    (tmp_path / "nominal" / "spec" / "curves" / "ff_hot" / "zout_out_r.dat").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.curves_runs(tmp_path)


def test_curves_runs_short_psrr_sweep_raises(tmp_path):
    for corner in datasheet.CORNERS:
        curves_folder(tmp_path / "nominal" / "spec" / "curves" / corner)
    path = tmp_path / "nominal" / "spec" / "curves" / "ss_cold" / "psrr_out_s.dat"
    lines = path.read_text().split("\n")
    path.write_text("\n".join(lines[:-25]) + "\n")  # to 50 MHz, short of 1 GHz
    with pytest.raises(datasheet.DatasheetError):
        datasheet.curves_runs(tmp_path)


# PSRR OVER THE SPAN

def test_least_rejection_in_both_orders():
    freqs = decades(1e4, 1e9, 10)
    db = [40.0] * len(freqs)
    low, high = db[:], db[:]
    low[3], low[40], high[3], high[40] = 25.0, 31.0, 31.0, 25.0
    assert datasheet.least_rejection(freqs, low) == pytest.approx((25.0, freqs[3]))
    assert datasheet.least_rejection(freqs, high) == pytest.approx((25.0, freqs[40]))
    # the ends count, and a negative rejection is the least
    ends = db[:]
    ends[-1] = -2.0
    assert datasheet.least_rejection(freqs, ends) == pytest.approx((-2.0, 1e9))


def test_least_rejection_outside_span_or_bad_raises():
    freqs = decades(1e4, 1e9, 10)
    db = [40.0] * len(freqs)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_rejection(freqs[1:], db[1:])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_rejection(freqs[:-1], db[:-1])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_rejection(freqs, db[:-1])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.least_rejection(freqs, db[:5] + [math.nan] + db[6:])


# STRIP SENSITIVITY

TT_CELL = (663.02, 9235.857142857145)  # model/params/nanrtd_params_tt.sv


def test_strip_sensitivity_known_answers():
    # a bare body: TC1 at 30 C, and TC1 / (1 + 100 TC1) at 130 C without TC2
    assert datasheet.strip_sensitivity(30, 0, 1000) == pytest.approx(5.14e-4, rel=1e-12)
    assert datasheet.strip_sensitivity(130, 0, 1000, tc2=0) == pytest.approx(5.14e-4 / (1 + 5.14e-2), rel=1e-12)
    # the datasheet's figures for the typical cell: 0.0417, 0.0473 and 0.0633 %/K at 0, 27 and 110 C
    for celsius, pct in ((0, 0.0417), (27, 0.0473), (110, 0.0633)):
        assert 100 * datasheet.strip_sensitivity(celsius, *TT_CELL) == pytest.approx(pct, abs=5e-5)


def test_least_sensitivity_in_both_orders():
    sensitivity, celsius = datasheet.least_sensitivity(*TT_CELL)
    assert celsius == 0 and 100 * sensitivity == pytest.approx(0.0417, abs=5e-5)
    # with the curvature turned over the least moves to the hot end
    sensitivity, celsius = datasheet.least_sensitivity(*TT_CELL, tc2=-1.22e-6)
    assert celsius == 110
    assert sensitivity == pytest.approx(datasheet.strip_sensitivity(110, *TT_CELL, tc2=-1.22e-6), rel=1e-12)


def test_in_kelvin_known_answer():
    assert datasheet.in_kelvin(0.0834, 4.17e-4) == pytest.approx(2.0, rel=1e-9)
    assert datasheet.in_kelvin(0.05, 5e-4) == pytest.approx(1.0, rel=1e-9)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.in_kelvin(0.05, 0)


def test_cell_parameters_from_the_committed_package():
    assert datasheet.cell_parameters() == pytest.approx(TT_CELL, rel=1e-12)
    assert 100 * datasheet.least_sensitivity(*datasheet.cell_parameters())[0] == pytest.approx(0.0417, abs=5e-5)


def test_cell_parameters_missing_or_garbled_raises(tmp_path):
    text = datasheet.CELL_PARAMETERS.read_text()
    cases = {"none.sv": None,
             "no_body.sv": re.sub(r"(?m)^.*R_BODY30.*$", "", text),
             "garbled.sv": text.replace("R_HEADS = 663.02", "R_HEADS = 663.0x2"),
             "twice.sv": text.replace("package nanrtd_params;", "package nanrtd_params;\n  parameter real R_HEADS = 700.0;"),
             "negative.sv": text.replace("R_HEADS = 663.02", "R_HEADS = -663.02")}
    for name, case in cases.items():
        if case is not None:
            (tmp_path / name).write_text(case)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.cell_parameters(tmp_path / name)


# NOISE RUNS

NOISE_SCRIPT = ROOT / "benches" / "lib" / "noise.py"
GRID = decades(10, 1e9, 20)  # the noise bench's sweep
OWN, COMMON = 1e-16, 4e-16  # V^2/Hz: each buffer's own (10 nV/rtHz) and the common part (20 nV/rtHz), white


def noise_folder(folder, own=OWN, common=COMMON):
    """A noise run: S_S = S_R = own + common, S_D = 2 own; the case's records and device summary (scaled to
    OUT_S's rms), and post.log as benches/lib/noise.py prints it."""
    folder.parent.mkdir(parents=True, exist_ok=True)
    write_run(folder, *(2 * [[own + common] * len(GRID)]), [2 * own] * len(GRID), f=GRID)
    done = subprocess.run([sys.executable, str(NOISE_SCRIPT)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    (folder / "post.log").write_text(done.stdout)
    return float(re.search(r"(?m)^reading_noise_pct = (\S+)", done.stdout)[1])


def noise_runs_folder(root, **spectra):
    rows = ["row,where,value,unit,netlist"]
    for corner in datasheet.CORNERS:
        value = noise_folder(root / "noise" / "spec" / "noise" / corner, **spectra)
        rows.append(f"reading_noise,{corner},{value:.9g},%,schematic")
    (root / "noise" / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def test_noise_bands_tile_the_reading_band():
    bands = datasheet.NOISE_BANDS
    assert bands[0][0] == datasheet.noise.BAND[0] and bands[-1][1] == datasheet.noise.BAND[1]
    assert all(earlier[1] == later[0] for earlier, later in zip(bands, bands[1:]))


def test_band_powers_white_known_answer():
    bands, total = datasheet.band_powers(GRID, [OWN] * len(GRID))
    assert total == pytest.approx(OWN * (1e9 - 10), rel=1e-9)
    expected = [OWN * (b - a) for a, b in datasheet.NOISE_BANDS]
    assert bands == pytest.approx(expected, rel=1e-9)
    # 10 Hz to 10 kHz holds 1e-5 of the power, 100 MHz to 1 GHz nine tenths
    assert bands[0] / total == pytest.approx(9990 / (1e9 - 10), rel=1e-9)
    assert bands[-1] / total == pytest.approx(0.9e9 / (1e9 - 10), rel=1e-9)


def test_band_powers_a_step_lands_in_its_band():
    # four times the power from 1 MHz on, reached linearly from the point before
    power = [OWN if f < 1e6 * (1 - 1e-9) else 4 * OWN for f in GRID]
    before = max(f for f in GRID if f < 1e6 * (1 - 1e-9))
    bands, _ = datasheet.band_powers(GRID, power)
    assert bands[2] == pytest.approx(4 * OWN * (1e7 - 1e6), rel=1e-9)
    assert bands[1] == pytest.approx(OWN * (before - 1e4) + 2.5 * OWN * (1e6 - before), rel=1e-9)
    assert bands[0] == pytest.approx(OWN * (1e4 - 10), rel=1e-9)


def test_band_powers_short_sweep_raises():
    short = [f for f in GRID if f <= 1e8]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.band_powers(short, [OWN] * len(short))


def test_noise_runs_known_answers(tmp_path):
    noise_runs_folder(tmp_path)
    found = datasheet.noise_runs(tmp_path)
    band = GRID[-1] - GRID[0]
    for corner in datasheet.CORNERS:
        run = found[corner]
        values = run["values"]
        assert values["out_s_uv"] == pytest.approx(1e6 * math.sqrt((OWN + COMMON) * band), rel=1e-6)
        assert values["own_uv"] == pytest.approx(1e6 * math.sqrt(2 * OWN * band), rel=1e-6)
        assert values["common_uv"] == pytest.approx(1e6 * math.sqrt(COMMON * (1e6 - 1e4)), rel=1e-6)
        # the common part's spectrum, S_c = (S_S + S_R - S_D) / 2, and the others as written
        assert run["powers"]["common"] == pytest.approx([COMMON] * len(GRID), rel=1e-6)
        assert run["powers"]["out_sr"] == pytest.approx([2 * OWN] * len(GRID), rel=1e-6)
        assert run["bands"][1] == pytest.approx((OWN + COMMON) * (1e6 - 1e4), rel=1e-6)
        assert run["total"] == pytest.approx((OWN + COMMON) * band, rel=1e-6)
    # with the common part gone the reading holds only the own noise: root two of a buffer's at each sample
    other = tmp_path / "other"
    noise_runs_folder(other, common=0.0)
    values = datasheet.noise_runs(other)["tt"]["values"]
    voltage = sum(map(float, re.search(r"(?m)^rec noise_op (\S+) (\S+)", (NOISE_CASES / "run.log").read_text()).groups())) / 2
    assert values["reading_noise_pct"] == pytest.approx(100 * math.sqrt(2 * OWN * band) / voltage, rel=1e-6)
    assert values["common_reading_uv"] == pytest.approx(0.0, abs=0.01)


def damage(root, corner, name, edit):
    path = root / "noise" / "spec" / "noise" / corner / name
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))


NOISE_FAULTS = {
    "no post.log": ("tt", "post.log", None),
    "post.log other": ("ss_cold", "post.log", lambda text: re.sub(r"(?m)^own_uv = .*$", "own_uv = 300", text)),
    "post.log short": ("ff_hot", "post.log", lambda text: re.sub(r"(?m)^common_uv = .*$", "", text)),
    "post.log garbled": ("tt", "post.log", lambda text: text.replace("out_r_uv = ", "out_r_uv = x")),
    "spectrum missing": ("ss_cold", "noise_out_sr.dat", None),
    "spectrum garbled": ("ff_hot", "noise_out_r.dat", lambda text: text.replace("e+03  ", "e+03 x ", 1)),
    "no run.log": ("tt", "run.log", None),
    "guard tripped": ("ss_cold", "run.log", lambda text: text + "guard: an output is out of its window\n"),
}


@pytest.mark.parametrize("fault", sorted(NOISE_FAULTS))
def test_noise_runs_damaged_run_raises(tmp_path, fault):
    noise_runs_folder(tmp_path)
    damage(tmp_path, *NOISE_FAULTS[fault])
    with pytest.raises((datasheet.DatasheetError, datasheet.figures.BenchError, OSError)):
        datasheet.noise_runs(tmp_path)


def test_noise_runs_values_csv_must_keep_each_corner(tmp_path):
    noise_runs_folder(tmp_path)
    path = tmp_path / "noise" / "spec" / "values.csv"
    text = path.read_text()
    for edit in (lambda t: "\n".join(line for line in t.split("\n") if ",ff_hot," not in line),
                 lambda t: re.sub(r"reading_noise,tt,[^,]*,", "reading_noise,tt,0.05,", t),
                 lambda t: re.sub(r"reading_noise,tt,[^,]*,", "reading_noise,tt,x,", t),
                 lambda t: t.replace("row,where,value", "name,where,value"),
                 lambda t: t + "reading_noise,tt,0.1,%,schematic\n",
                 None):
        if edit is None:
            path.unlink()
        else:
            path.write_text(edit(text))
        with pytest.raises(datasheet.DatasheetError):
            datasheet.noise_runs(tmp_path)


def test_printed_reads_figures_not_comments(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("* OUT_S's noise by device:\n*   m.xdut.xm1  1 uV\nreading_noise_pct = 0.1326\nown_uv = -4.5e2\n")
    assert datasheet.printed(path) == {"reading_noise_pct": 0.1326, "own_uv": -450.0}
    for text in ("", "* only a comment\n", "own_uv = 1\nown_uv = 2\n", "own_uv 1\n", "own_uv = nan\n"):
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.printed(path)


def test_row_values_reads_one_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nreading_noise,tt,0.13,%,schematic\n"
                    "other,tt,5,dB,schematic\nreading_noise,ff_hot,0.14,%,schematic\n")
    assert datasheet.row_values(path, "reading_noise") == {"tt": 0.13, "ff_hot": 0.14}
    assert datasheet.row_values(path, "none") == {}


def test_imports_without_matplotlib():
    code = ("import sys; sys.modules['matplotlib'] = None; "
            f"sys.path.insert(0, {str(ROOT / 'benches' / 'records')!r}); import datasheet")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
