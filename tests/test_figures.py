import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import figures  # noqa: E402

SCRIPT = ROOT / "benches" / "lib" / "figures.py"


def write_table(path, x, *columns):
    path.write_text("".join(" ".join(f"{t:.12e} {column[n]:.12e}" for column in columns) + "\n" for n, t in enumerate(x)))


def run(folder, *benches):
    done = subprocess.run([sys.executable, str(SCRIPT), *benches], capture_output=True, text=True, timeout=60,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    values = {}
    for line in done.stdout.split("\n"):
        if " = " in line and not line.startswith("*"):
            name, value = line.split(" = ")
            values.setdefault(name, []).append(float(value))
    return done.returncode, values


def ratio_log(errors=None, ripple=(0, 0), guard=""):
    """Records with RS = 10 k, RREF = 9.9 k and V(OUT_R) = 0.35 V; errors[t] sets V(OUT_S) off its ideal."""
    errors = errors or {}
    lines = [guard]
    for t in (0, 27, 55, 85, 110):
        rs, rref, vr = 10e3 * (1 + 5e-4 * (t - 27)), 9.9e3, 0.35
        vs = vr * rs / rref * (1 + errors.get(t, 0))
        lines.append("rec guard 3.5e-05 8.0e-05 9.0e-05 0.266")
        lines.append("rec dc_state 1e-6")
        lines.append(f"rec ratio {t} {vs} {vr} {rs} {rref} 80e-6 90e-6 {ripple[0] * vs} 0 {ripple[1] * vr} 0")
    return "\n".join(lines) + "\n"


# RATIO

def test_ratio_known_error():
    values, lists = figures.ratio(ratio_log({110: 0.012, 0: -0.004}), ".")
    assert values["err_pct"] == pytest.approx(1.2, rel=1e-6)
    assert values["err_1pt_pct"] == pytest.approx(1.2, rel=1e-6)
    assert lists["iq_ua"] == pytest.approx([80, 90] * 5)


def test_ratio_one_point_takes_27_c():
    values, _ = figures.ratio(ratio_log({t: 0.01 for t in (0, 27, 55, 85, 110)}), ".")
    assert values["err_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["err_1pt_pct"] == pytest.approx(0.0, abs=1e-9)


def test_ratio_ripple_adds_in_worst_phase():
    # each output moves by its share times 1 V; sampled in turn, each can sit at its own worst phase
    values, _ = figures.ratio(ratio_log(ripple=(0.02, -0.02)), ".")
    assert values["ripple_pct"] == pytest.approx(100 * 25e-3 * 0.04, rel=1e-6)
    values, _ = figures.ratio(ratio_log(ripple=(0.03, 0.01)), ".")
    assert values["ripple_pct"] == pytest.approx(100 * 25e-3 * 0.04, rel=1e-6)


def test_ratio_equal_ripple_does_not_cancel():
    # equal responses cancel only if both outputs were sampled at one instant
    values, _ = figures.ratio(ratio_log(ripple=(0.02, 0.02)), ".")
    assert values["ripple_pct"] == pytest.approx(100 * 25e-3 * 0.04, rel=1e-6)
    assert values["err_pct"] >= values["ripple_pct"]


def test_ratio_swapped_outputs_show():
    text = ratio_log().replace("rec ratio", "rec ratiox")
    swapped = []
    for line in text.split("\n"):
        if line.startswith("rec ratiox"):
            words = line.split()
            words[3], words[4] = words[4], words[3]
            swapped.append("rec ratio " + " ".join(words[2:]))
    values, _ = figures.ratio("\n".join(swapped), ".")
    assert values["err_pct"] > 1.0


def test_ratio_missing_strip_temperature_fails():
    text = "\n".join(line for line in ratio_log().split("\n") if not line.startswith("rec ratio 55 "))
    with pytest.raises(figures.BenchError):
        figures.ratio(text, ".")


def test_ratio_garbled_field_fails():
    with pytest.raises(figures.BenchError):
        figures.ratio(ratio_log().replace("80e-6", "8O-6", 1), ".")


def test_guard_fails_every_figure(tmp_path):
    (tmp_path / "run.log").write_text(ratio_log({110: 0.012}, guard="guard: a buffer does not follow its input"))
    code, values = run(tmp_path, "ratio")
    assert code == 0
    # each figure on its failing side, moved on by what the untrusted run measured
    assert values["err_pct"] == pytest.approx([figures.HIGH + 1.2], rel=1e-9)
    assert values["err_1pt_pct"] == pytest.approx([figures.HIGH + 1.2], rel=1e-9)
    assert values["iq_ua"] == pytest.approx([figures.LOW - 80, figures.LOW - 90] * 5, rel=1e-9)


def test_untripped_figures_are_as_measured(tmp_path):
    (tmp_path / "run.log").write_text(ratio_log({110: 0.012}))
    code, values = run(tmp_path, "ratio")
    assert code == 0
    assert values["err_pct"] == pytest.approx([1.2], rel=1e-6)
    assert values["iq_ua"] == pytest.approx([80, 90] * 5, rel=1e-9)


def test_missing_dc_state_record_fails(tmp_path):
    text = "\n".join(line for line in ratio_log().split("\n") if not line.startswith("rec dc_state"))
    (tmp_path / "run.log").write_text(text)
    code, values = run(tmp_path, "ratio")
    assert code != 0
    assert not values


def test_empty_guard_record_fails(tmp_path):
    # what ngspice leaves when a guard's probe is missing: the record without its numbers
    (tmp_path / "run.log").write_text(ratio_log().replace("rec dc_state 1e-6", "rec dc_state ", 1))
    code, _ = run(tmp_path, "ratio")
    assert code != 0
    (tmp_path / "run.log").write_text(ratio_log().replace("rec guard 3.5e-05 8.0e-05 9.0e-05 0.266", "rec guard 3.5e-05 8.0e-05 9.0e-05", 1))
    code, _ = run(tmp_path, "ratio")
    assert code != 0


def test_missing_log_fails(tmp_path):
    code, _ = run(tmp_path, "ratio")
    assert code != 0


def test_unknown_bench_fails(tmp_path):
    code, _ = run(tmp_path, "nokit")
    assert code != 0


# PSRR

PSRR_POINTS = "\n".join(["rec psrr strip 100k 0.006 0.008", "rec psrr strip 1m 0.03 0.04",
                         "rec psrr ref 100k 0.001 0", "rec psrr ref 1m 0 -0.1"]) + "\n"
PSRR_GUARDS = "rec guard 3.5e-05 8.0e-05 9.0e-05 0.266\nrec dc_state 1e-6\n"


def write_response(path, rejection_db, start=1e4, stop=1e9, per_decade=20):
    """wrdata's file of a made-up response to 1 V on AVDD that rejects rejection_db(f) dB; its phase turns
    with frequency, so that both parts count."""
    count = round(per_decade * math.log10(stop / start))
    lines = []
    for n in range(count + 1):
        f = start * 10 ** (n / per_decade)
        h = cmath.rect(10 ** (-rejection_db(f) / 20), 0.3 + 2 * math.pi * f * 2e-9)
        lines.append(f" {f:.10e}  {h.real:.10e}  {h.imag:.10e} \n")
    path.write_text("".join(lines))


def bowl(least, at_hz, slope=10.0):
    """Rejection in dB with its least value at at_hz, rising as slope times the square of decades off it."""
    return lambda f: least + slope * (math.log10(f / at_hz)) ** 2


def dips(early, late):
    """40 dB less two dips, at 100 kHz down to early dB and at 100 MHz down to late dB."""
    return lambda f: (40 - (40 - early) * math.exp(-((math.log10(f) - 5) / 0.3) ** 2)
                      - (40 - late) * math.exp(-((math.log10(f) - 8) / 0.3) ** 2))


def psrr_case(folder, strip=bowl(3.0, 10 ** 7.6), ref=bowl(12.0, 1e5, 5.0), **sweep):
    write_response(folder / "psrr_strip.dat", strip, **sweep)
    write_response(folder / "psrr_ref.dat", ref, **sweep)
    return PSRR_GUARDS + PSRR_POINTS


def test_psrr_known_gain(tmp_path):
    values, _, _ = figures.psrr(psrr_case(tmp_path), tmp_path)
    assert values["strip_100k_db"] == pytest.approx(40.0)
    assert values["strip_1m_db"] == pytest.approx(20 * math.log10(20))
    assert values["ref_100k_db"] == pytest.approx(60.0)
    assert values["ref_1m_db"] == pytest.approx(20.0)


def test_psrr_known_floor_and_10mhz(tmp_path):
    values, _, notes = figures.psrr(psrr_case(tmp_path), tmp_path)
    # strip: least 3 dB at 10^7.6 Hz, 3 + 10 x 0.6^2 dB at 10 MHz; ref: least 12 dB at 100 kHz, 12 + 5 x 2^2 at 10 MHz
    assert values["strip_floor_db"] == pytest.approx(3.0, abs=1e-6)
    assert values["strip_10m_db"] == pytest.approx(6.6, abs=1e-6)
    assert values["ref_floor_db"] == pytest.approx(12.0, abs=1e-6)
    assert values["ref_10m_db"] == pytest.approx(32.0, abs=1e-6)
    assert notes["strip_floor_hz"] == pytest.approx(10 ** 7.6, rel=1e-6)
    assert notes["ref_floor_hz"] == pytest.approx(1e5, rel=1e-6)


def test_psrr_rows_judge_both_outputs(tmp_path):
    # the rows psrr_floor and psrr_10mhz read one list each, strip first, so each output is held to the limit
    _, lists, _ = figures.psrr(psrr_case(tmp_path), tmp_path)
    assert lists["floor_db"] == pytest.approx([3.0, 12.0], abs=1e-6)
    assert lists["at_10m_db"] == pytest.approx([6.6, 32.0], abs=1e-6)


def test_psrr_10mhz_between_points(tmp_path):
    # 17 points a decade from 9 kHz: 10 MHz falls between two points; rejection 20 dB + 10 dB a decade from 10 kHz
    text = psrr_case(tmp_path, strip=lambda f: 20 + 10 * math.log10(f / 1e4), ref=lambda f: 20 + 10 * math.log10(f / 1e4),
                     start=9e3, stop=1.1e9, per_decade=17)
    values, _, notes = figures.psrr(text, tmp_path)
    assert values["strip_10m_db"] == pytest.approx(50.0, abs=1e-6)
    assert values["ref_10m_db"] == pytest.approx(50.0, abs=1e-6)
    assert values["strip_floor_db"] == pytest.approx(20 + 10 * math.log10(0.9), abs=1e-6)
    assert notes["strip_floor_hz"] == pytest.approx(9e3, rel=1e-6)


@pytest.mark.parametrize("strip, ref, floor_s, floor_r", [
    ((5.0, 15.0), (25.0, 12.0), (5.0, 1e5), (12.0, 1e8)),  # strip worse, its dip early; ref's late
    ((25.0, 12.0), (5.0, 15.0), (12.0, 1e8), (5.0, 1e5)),  # ref worse, its dip early; strip's late
])
def test_psrr_least_of_two_dips_either_order(tmp_path, strip, ref, floor_s, floor_r):
    values, _, notes = figures.psrr(psrr_case(tmp_path, dips(*strip), dips(*ref)), tmp_path)
    assert values["strip_floor_db"] == pytest.approx(floor_s[0], abs=1e-6)
    assert notes["strip_floor_hz"] == pytest.approx(floor_s[1], rel=1e-6)
    assert values["ref_floor_db"] == pytest.approx(floor_r[0], abs=1e-6)
    assert notes["ref_floor_hz"] == pytest.approx(floor_r[1], rel=1e-6)


def test_psrr_prints_floor_frequency_as_a_note(tmp_path):
    out = figures.lines("psrr", psrr_case(tmp_path), tmp_path)
    assert "* strip_floor_hz = 39810717.1" in out
    assert "strip_floor_db = 3" in out


def test_psrr_guard_fails_sweep_figures(tmp_path):
    (tmp_path / "run.log").write_text("guard: an output is out of its window\n" + psrr_case(tmp_path))
    code, values = run(tmp_path, "psrr")
    assert code == 0
    assert values["strip_floor_db"] == pytest.approx([figures.LOW - 3.0], rel=1e-9)
    assert values["ref_10m_db"] == pytest.approx([figures.LOW - 32.0], rel=1e-9)


def test_psrr_missing_output_fails(tmp_path):
    text = psrr_case(tmp_path).replace("rec psrr ref 1m 0 -0.1\n", "")
    with pytest.raises(figures.BenchError):
        figures.psrr(text, tmp_path)


@pytest.mark.parametrize("output", ["strip", "ref"])
def test_psrr_missing_sweep_fails(tmp_path, output):
    text = psrr_case(tmp_path)
    (tmp_path / f"psrr_{output}.dat").unlink()
    with pytest.raises(figures.BenchError):
        figures.psrr(text, tmp_path)
    (tmp_path / "run.log").write_text(text)
    code, values = run(tmp_path, "psrr")
    assert code != 0
    assert not values


@pytest.mark.parametrize("garble", ["number", "field", "empty"])
def test_psrr_garbled_sweep_fails(tmp_path, garble):
    text = psrr_case(tmp_path)
    path = tmp_path / "psrr_ref.dat"
    rows = path.read_text().split("\n")
    if garble == "number":
        rows[40] = rows[40].replace("e-0", "e-O", 1)
    elif garble == "field":
        rows[40] = " ".join(rows[40].split()[:2])
    else:
        rows = []
    path.write_text("\n".join(rows))
    with pytest.raises(figures.BenchError):
        figures.psrr(text, tmp_path)


@pytest.mark.parametrize("sweep", [{"stop": 5e8}, {"start": 2e4}, {"per_decade": 5}])
def test_psrr_short_or_coarse_sweep_fails(tmp_path, sweep):
    text = psrr_case(tmp_path, **sweep)
    with pytest.raises(figures.BenchError):
        figures.psrr(text, tmp_path)


# KICK

def kick_wave(tau_s, tau_r):
    x = [n * 1e-9 for n in range(4461)]
    v = []
    for t in x:
        if t < 0.3201e-6:
            v.append(0.0)
        elif t < 2.4601e-6:
            v.append(0.35 * (1 - math.exp(-(t - 0.3201e-6) / tau_s)))
        else:
            v.append(0.30 * (1 - math.exp(-(t - 2.4601e-6) / tau_r)))
    return x, v


@pytest.mark.parametrize("tau_s, tau_r", [(40e-9, 25e-9), (25e-9, 40e-9)])
def test_kick_settling_of_each_output(tmp_path, tau_s, tau_r):
    write_table(tmp_path / "kick.dat", *kick_wave(tau_s, tau_r))
    text = "rec kick strip 0.3201e-6 2.2e-6 2.3e-6\nrec kick ref 2.4601e-6 4.34e-6 4.44e-6\n"
    values, _ = figures.kick(text, tmp_path)
    assert values["strip_settle_ns"] == pytest.approx(1e9 * tau_s * math.log(1e3), rel=0.01)
    assert values["ref_settle_ns"] == pytest.approx(1e9 * tau_r * math.log(1e3), rel=0.01)


def test_kick_missing_data_fails(tmp_path):
    with pytest.raises((figures.BenchError, OSError)):
        figures.kick("rec kick strip 0.3201e-6 2.2e-6 2.3e-6\n", tmp_path)


# RANGE AND INL

def test_range_extremes():
    text = "\n".join(f"rec range {code} {t} {0.3 + 0.01 * code + 0.001 * t} {0.31 + 0.01 * code}"
                     for code in (7, 8, 9) for t in (0, 27, 55, 85, 110))
    values, _ = figures.range_(text, ".")
    assert values["vout_min_v"] == pytest.approx(0.37)
    assert values["vout_max_v"] == pytest.approx(0.3 + 0.09 + 0.11)


@pytest.mark.parametrize("bow_s, bow_r", [(0.2, 0.05), (0.05, 0.2)])
def test_inl_worst_output_either_order(bow_s, bow_r):
    def current(code, bow):  # a parabola with its largest error, bow LSB, at mid-scale
        return 1e-6 * (16 + code + bow * 4 * (code / 15) * (1 - code / 15))

    text = "\n".join(f"rec inl {code} {current(code, bow_s)} {current(code, bow_r)}" for code in range(16))
    values, _ = figures.inl(text, ".")
    assert values["inl_lsb"] == pytest.approx(0.2 * 4 * (7 / 15) * (8 / 15) / (1), rel=1e-3)


def test_inl_missing_code_fails():
    text = "\n".join(f"rec inl {code} {code}e-6 {code}e-6" for code in range(15))
    with pytest.raises(figures.BenchError):
        figures.inl(text, ".")


def test_compliance_known_knee():
    volts = [0.4 + 0.001 * n for n in range(1001)]
    amps = [35e-6 * (1 - max(0.0, v - 1.0) * 0.1) for v in volts]  # falls 1 % at 1.1 V
    assert figures.compliance(volts, amps) == pytest.approx(0.7, abs=1e-3)


def headroom_files(folder, knee):
    volts = [0.4 + 0.01 * n for n in range(121)]
    for side in "sr":
        for code in range(16):
            amps = [(16 + code) * 1e-6 * (1 - max(0.0, v - knee - 0.001 * code) * 0.5) for v in volts]
            times = [1e-7 * n for n in range(len(volts))]
            write_table(folder / f"headroom__{side}_c{code}.dat", times, volts, amps)
    return "\n".join(f"rec probe {1e-5 * code} {-2e-5 * code}" for code in range(16)) + "\n"


def test_headroom_least_margin_and_probe_offset(tmp_path):
    text = headroom_files(tmp_path, 1.0)
    values, _ = figures.headroom(text, tmp_path)
    assert values["margin_v"] == pytest.approx(1.0 + 0.02 - 0.4, abs=2e-3)
    assert values["probe_mv"] == pytest.approx(0.3, rel=1e-6)


def test_headroom_missing_sweep_fails(tmp_path):
    text = headroom_files(tmp_path, 1.0)
    (tmp_path / "headroom__r_c7.dat").unlink()
    with pytest.raises(figures.BenchError):
        figures.headroom(text, tmp_path)


def test_compliance_that_never_falls_fails():
    with pytest.raises(figures.BenchError):
        figures.compliance([0.1, 0.2, 0.3], [1e-6, 1e-6, 1e-6])


# SUPPLY CURRENT, START-UP, CHANNEL, STEP

def test_idd_mean_of_window(tmp_path):
    x = [n * 1e-7 for n in range(201)]
    write_table(tmp_path / "idd.dat", x, [-500e-6 if t >= 5e-6 else -900e-6 for t in x])
    values, _ = figures.idd("rec idd 10e-6 20e-6\n", tmp_path)
    assert values["idd_top_ua"] == pytest.approx(500, rel=1e-3)


def startup_files(folder, final_1ms=35e-6, delay=30e-6):
    for name, rise, stop in (("1us", 1e-6, 120e-6), ("1ms", 1e-3, 1.12e-3)):
        x = [stop * n / 4000 for n in range(4001)]
        avdd = [1.8 * min(1.0, t / rise) for t in x]
        final = final_1ms if name == "1ms" else 35e-6
        on = 0.9 * rise + delay
        current = [final * (1 - math.exp(-(t - on) / 2e-6)) if t > on else 0.0 for t in x]
        write_table(folder / f"startup__{name}.dat", x, avdd, current)
    return "rec startup_op 35e-6 1.8\nrec startup 1us 1e-6\nrec startup 1ms 1e-3\n"


def test_startup_known_delay(tmp_path):
    values, _ = figures.startup(startup_files(tmp_path), tmp_path)
    assert values["settle_us"] == pytest.approx(30 + 2 * math.log(100), rel=0.02)


def test_startup_dead_on_slow_ramp_fails(tmp_path):
    # a core left at zero current: the 1 ms ramp ends at leakage, flat, and must not pass
    values, _ = figures.startup(startup_files(tmp_path, final_1ms=1e-9), tmp_path)
    assert values["settle_us"] == figures.HIGH


def test_channel_sampled_ratio(tmp_path):
    x = [n * 1e-8 for n in range(6281)]
    samples = [0.36 if (61.0e-6 > t or t > 61.8e-6) and t < 61.0e-6 or 61.8e-6 < t < 62.3e-6 else 0.35 for t in x]
    top = [0.3605] * len(x)
    bottom = [0.0005] * len(x)
    istrip = [36e-6] * len(x)
    vref = [0.35] * len(x)
    iref = [35e-6] * len(x)
    write_table(tmp_path / "channel.dat", x, samples, top, bottom, istrip, vref, iref)
    text = "\n".join(["rec channel strip 60.55e-6", "rec channel ref 61.27e-6", "rec channel strip 61.99e-6",
                      "rec channel ref 62.71e-6"])
    values, _ = figures.channel(text, tmp_path)
    # samples 0.36 and 0.35 against RS/RREF = 10 k / 10 k
    assert values["err_pct"] == pytest.approx(100 * (0.36 / 0.35 - 1), rel=1e-6)


def test_step_overshoot(tmp_path):
    x = [n * 1e-9 for n in range(10001)]

    def wave(t, start, size, overshoot):
        """A rise to (1 + overshoot) times the step in 100 ns, then back to the step in another 100 ns."""
        u = (t - start) / 100e-9
        if u <= 0:
            return 0.35
        share = u * (1 + overshoot) if u < 1 else (1 + overshoot) - overshoot * min(u - 1, 1.0)
        return 0.35 + size * share

    write_table(tmp_path / "step.dat", x, [wave(t, 2e-6, 0.02, 0) for t in x], [wave(t, 6e-6, -0.02, 0.25) for t in x])
    values, _ = figures.step("rec step strip 2e-6 6e-6\nrec step ref 6e-6 10e-6\n", tmp_path)
    assert values["overshoot_strip_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["overshoot_ref_pct"] == pytest.approx(25.0, rel=1e-3)
