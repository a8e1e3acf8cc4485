import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "records"))
import datasheet  # noqa: E402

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

def test_integrated_noise_white_and_pole():
    freqs = [1e3 * n for n in range(1001)]
    assert datasheet.integrated_noise(freqs, [1e-8] * len(freqs)) == pytest.approx(1e-5, rel=1e-9)
    # 4kTR through an RC pole, far past the pole: kT/C
    r, c, kelvin = 1e3, 2e-12, 300.15
    freqs = decades(10, 1e12, 200)
    density = [math.sqrt(4 * 1.380649e-23 * kelvin * r) / abs(1 + 2j * math.pi * f * r * c) for f in freqs]
    assert datasheet.integrated_noise(freqs, density) == pytest.approx(math.sqrt(1.380649e-23 * kelvin / c), rel=2e-3)


def test_integrated_noise_over_a_band():
    freqs = [1e3 * n for n in range(1001)]
    density = [1e-8 if f < 5e5 else 2e-8 for f in freqs]
    assert datasheet.integrated_noise(freqs, density, 6e5, 1e6) == pytest.approx(2e-8 * math.sqrt(4e5), rel=1e-9)
    assert datasheet.integrated_noise(freqs, density, 1e5, 4e5) == pytest.approx(1e-8 * math.sqrt(3e5), rel=1e-9)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integrated_noise(freqs, density, 2e6, 3e6)


def test_integrated_noise_bad_input_raises():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integrated_noise([1, 3, 2], [1e-8] * 3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integrated_noise([1, 2, 3], [1e-8, -1e-8, 1e-8])
    with pytest.raises(datasheet.DatasheetError):
        datasheet.integrated_noise([1, 2, 3], [1e-8, math.nan, 1e-8])


def test_kt_c_known_answer():
    assert datasheet.kt_c_noise(2e-12, 27) == pytest.approx(45.52e-6, rel=1e-3)
    assert datasheet.kt_c_noise(1e-12, 27) == pytest.approx(math.sqrt(2) * 45.52e-6, rel=1e-3)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.kt_c_noise(0, 27)


def test_noise_records():
    found = datasheet.noise_records("rec noise out_s 5.1e-05\nrec noise out_r 4.9e-05\n")
    assert found == {"out_s": 5.1e-05, "out_r": 4.9e-05}
    for text in ("rec noise out_s 5.1e-05\n", "rec noise out_s 5.1e-05\nrec noise out_r\n",
                 "rec noise out_s 5.1e-05\nrec noise out_r x\n", "rec noise out_s 5.1e-05\nrec noise out_s 5e-05\nrec noise out_r 4.9e-05\n",
                 "rec noise out_s 5.1e-05\nrec noise out_r 0\n"):
        with pytest.raises(Exception) as caught:
            datasheet.noise_records(text)
        assert isinstance(caught.value, (datasheet.DatasheetError, datasheet.figures.BenchError))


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

def curves_folder(folder, noise_total=None):
    """A curves run: PSRR of 0.01 (40 dB) and |Z| of 2 Ohm flat, white noise of 10 nV/sqrt(Hz) to 1 MHz."""
    folder.mkdir(parents=True)
    freqs = decades(1e4, 1e9, 20)
    text = GUARD * 2
    for output in ("out_s", "out_r"):
        write_response(folder / f"psrr_{output}.dat", freqs, [0.006 + 0.008j] * len(freqs))
        write_response(folder / f"zout_{output}.dat", freqs, [2j] * len(freqs))
        noise = decades(10, 1e9, 20)
        (folder / f"noise_{output}.dat").write_text("".join(f" {f:.12e}\t1e-8\n" for f in noise))
        total = noise_total or 1e-8 * math.sqrt(noise[-1] - noise[0])
        text += f"rec noise {output} {total:.9e}\n"
    (folder / "run.log").write_text(text)


def test_curves_runs_known_values(tmp_path):
    for corner in datasheet.CORNERS:
        curves_folder(tmp_path / "nominal" / "spec" / "curves" / corner)
    found = datasheet.curves_runs(tmp_path)
    freqs, db = found["ss_cold"]["psrr"]["out_r"]
    assert datasheet.log_at(freqs, db, 1e5) == pytest.approx(40.0)
    freqs, z = found["ff_hot"]["zout"]["out_s"]
    assert datasheet.log_at(freqs, z, 1e6) == pytest.approx(2.0)
    low, high, total, bands = found["tt"]["noise"]["out_s"]
    assert (low, high, total) == pytest.approx((10, 1e9, 1e-8 * math.sqrt(1e9 - 10)), rel=1e-6)
    assert bands[1] == pytest.approx(1e-8 * math.sqrt(1e6 - 1e4), rel=1e-6)


def test_curves_runs_noise_total_against_density_raises(tmp_path):
    for corner in datasheet.CORNERS:
        curves_folder(tmp_path / "nominal" / "spec" / "curves" / corner, noise_total=2e-5)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.curves_runs(tmp_path)


def test_curves_runs_missing_file_raises(tmp_path):
    for corner in datasheet.CORNERS:
        curves_folder(tmp_path / "nominal" / "spec" / "curves" / corner)
    (tmp_path / "nominal" / "spec" / "curves" / "ff_hot" / "zout_out_r.dat").unlink()
    with pytest.raises(datasheet.DatasheetError):
        datasheet.curves_runs(tmp_path)


def test_imports_without_matplotlib():
    code = ("import sys; sys.modules['matplotlib'] = None; "
            f"sys.path.insert(0, {str(ROOT / 'benches' / 'records')!r}); import datasheet")
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
