import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model  # noqa: E402

VT_PER_KELVIN = 1.380649e-23 / 1.602176634e-19


# CELL

CELL = {"R_HEADS": 663.0, "R_BODY30": 9236.0, "TC1": 5.14e-4, "TC2": 1.22e-6}


def cell_log(temperatures=(0, 30, 110), current=35e-6):
    lines = []
    for t in temperatures:
        body = CELL["R_BODY30"] * model.law(t, CELL)
        lines.append(f"rec cell {t} {CELL['R_HEADS'] * current!r} {body * current!r} {current!r}")
    return "\n".join(lines) + "\n"


def test_cell_recovers_heads_and_law():
    found = model.cell_parameters(cell_log((110, 0, 30)))
    assert found == {name: pytest.approx(value, rel=1e-6) for name, value in CELL.items()}


@pytest.mark.parametrize("temperatures", [(0, 30), (0, 27, 110), (0, 30, 110, 60)])
def test_cell_wrong_temperatures_fail(temperatures):
    with pytest.raises(model.ModelError):
        model.cell_parameters(cell_log(temperatures))


def test_cell_no_current_fails():
    with pytest.raises(model.ModelError):
        model.cell_parameters(cell_log(current=0.0))


def test_cell_garbled_fails():
    with pytest.raises(model.ModelError):
        model.cell_parameters(cell_log().replace("rec cell 30 ", "rec cell 30 nan"))


# BIAS

VDD, TDIE = 1.8, 27.0
BIAS = {"PTAT_GAIN": 1.018, "PTAT_SUPPLY": -1.5e-3, "V_ON": 1.31,
        "UNIT_S": 0.2663, "W_S": [1.01, 1.98, 4.03, 7.95], "LAMBDA_S": -1.8e-4,
        "UNIT_R": 0.2702, "W_R": [0.97, 2.04, 3.96, 8.06], "LAMBDA_R": 2.5e-4}
# dc, step1, tau1, step2, tau2, curve
MIRROR_COUPLING = {"S": (1.3e-3, 8.6e-3, 1.94e-6, 1.0e-3, 1.35e-7, 0.05),
                   "R": (-0.7e-3, 4.0e-3, 0.52e-6, 0.0, 2.0e-7, 0.02)}
FREQUENCIES = {"10": 10.0, "100k": 1e5, "1meg": 1e6}


def coupling(dc, step1, tau1, step2, tau2, curve, frequency, curve1=0.0):
    s = 2j * math.pi * frequency
    rise1, rise2 = s * tau1 / (1 + s * tau1), s * tau2 / (1 + s * tau2)
    return dc + step1 * rise1 + step2 * rise2 + curve * rise2 ** 2 + curve1 * rise1 ** 2


def misfit(fitted, wanted):
    """Root sum square of the fit's relative errors at 100 kHz and 1 MHz; the fit keeps within 2 % rms
    of the four real parts, 0.04 here. A seventh value of fitted is its curve1."""
    return math.hypot(*(abs(coupling(*fitted[:6], f, *fitted[6:]) / coupling(*wanted, f) - 1) for f in (1e5, 1e6)))


def bias_log(codes=(0, 1, 2, 4, 8), frequencies=FREQUENCIES, start=True):
    r1 = CELL["R_HEADS"] + CELL["R_BODY30"] * model.law(TDIE, CELL)
    core0 = BIAS["PTAT_GAIN"] * VT_PER_KELVIN * (TDIE + 273.15) * math.log(8) / r1
    lines = []

    def row(code, vout, supply):
        # the core moves a little with code: each output counts against its own row's core
        core = core0 * (1 + 1e-3 * code) * (1 + BIAS["PTAT_SUPPLY"] * (supply - VDD))
        outputs = []
        for side in "SR":
            trim = sum(BIAS[f"W_{side}"][bit] for bit in range(4) if code >> bit & 1)
            outputs.append(core * BIAS[f"UNIT_{side}"] * (16 + trim) * (1 + BIAS[f"LAMBDA_{side}"] * (vout - 0.38)))
        lines.append(f"rec bias {code} {vout} {supply!r} {core!r} {outputs[0]!r} {outputs[1]!r}")

    for code in codes:
        row(code, 0.38, VDD)
    row(8, 0.28, VDD)
    row(8, 0.48, VDD)
    row(8, 0.38, VDD + 0.05)
    for name in frequencies:
        h = [BIAS["PTAT_SUPPLY"] + coupling(*MIRROR_COUPLING[side], FREQUENCIES[name]) for side in "SR"]
        lines.append(f"rec supply {name} {h[0].real!r} {h[0].imag!r} {h[1].real!r} {h[1].imag!r}")
    if start:
        lines.append(f"rec start {BIAS['V_ON']}")
    return "\n".join(lines) + "\n"


def test_bias_recovers_law_weights_and_supply():
    found = model.bias_parameters(bias_log(), VDD, TDIE, CELL)
    want = {name: value for name, value in BIAS.items() if not name.startswith("W_")}
    want.update({f"W{bit}_{side}": BIAS[f"W_{side}"][bit] for side in "SR" for bit in range(4)})
    want.update({f"MIRROR_PSR_DC_{side}": MIRROR_COUPLING[side][0] for side in "SR"}, V_MIRROR=0.38)
    for name, value in want.items():
        # the 10 Hz point sits 1e-7 of DC above it
        assert found[name] == pytest.approx(value, rel=1e-6), name
    for side in "SR":
        fitted = [found[f"MIRROR_PSR_{name}_{side}"] for name in ("DC", "STEP1", "TAU1", "STEP2", "TAU2", "CURVE")]
        assert misfit(fitted, MIRROR_COUPLING[side]) <= 0.04, side
    assert len(found) == len(want) + 10


@pytest.mark.parametrize("code", [0, 1, 2, 4, 8])
def test_bias_missing_code_fails(code):
    with pytest.raises(model.ModelError):
        model.bias_parameters(bias_log(codes=[c for c in (0, 1, 2, 4, 8) if c != code]), VDD, TDIE, CELL)


def test_bias_missing_supply_point_fails():
    with pytest.raises(model.ModelError):
        model.bias_parameters(bias_log(frequencies=("10", "100k")), VDD, TDIE, CELL)


def test_bias_missing_start_fails():
    with pytest.raises(model.ModelError):
        model.bias_parameters(bias_log(start=False), VDD, TDIE, CELL)


def test_bias_garbled_fails():
    with pytest.raises(model.ModelError):
        model.bias_parameters(bias_log().replace("rec bias 4 0.38", "rec bias 4 0.38 x"), VDD, TDIE, CELL)


# BUFFER

WIDTHS = [0.005 * 1.03 ** step for step in range(200)]
BUFFER = {"VOS_S": 2.5e-3, "GAIN_ERROR_S": -1.2e-3, "DROOP_S": 2.0e-4, "V_DROOP_S": WIDTHS[80], "ROUT_S": 0.018,
          "VOS_R": -1.5e-3, "GAIN_ERROR_R": 2.0e-3, "DROOP_R": -3.0e-4, "V_DROOP_R": WIDTHS[60], "ROUT_R": 0.031}
BUFFER_COUPLING = {"S": (-9.0e-6, -2.2e-4, 9.7e-5, 3.2e-4, 3.8e-7, -3.9e-3),
                   "R": (1.5e-5, 2.1e-4, 1.9e-6, 0.0, 1.0e-7, 2.0e-3)}


def error(side, x):
    return (BUFFER[f"VOS_{side}"] + BUFFER[f"GAIN_ERROR_{side}"] * x
            - BUFFER[f"DROOP_{side}"] * math.exp(-x / BUFFER[f"V_DROOP_{side}"]))


def buffer_log(frequencies=FREQUENCIES, inputs=model.BUFFER_INPUTS):
    lines = []
    for n, vin in enumerate(inputs):
        row = []
        # each input a few uV off its source, unlike on the two sides
        for side, inp in (("S", vin + 1e-6 * n), ("R", vin - 2e-6 * n)):
            row += [inp, error(side, inp - 0.38)]
        lines.append("rec buf dc " + " ".join(repr(v) for v in row))
    lines.append(f"rec buf rout {BUFFER['ROUT_S']} {BUFFER['ROUT_R']}")
    for name in frequencies:
        h = [coupling(*BUFFER_COUPLING[side], FREQUENCIES[name]) for side in "SR"]
        lines.append(f"rec buf psr {name} {h[0].real!r} {h[0].imag!r} {h[1].real!r} {h[1].imag!r}")
    return "\n".join(lines) + "\n"


def test_buffer_recovers_fit_and_supply():
    found = model.buffer_parameters(buffer_log())
    want = dict(BUFFER, V_BUFFER=0.38, V_BUFFER_LOW=model.BUFFER_INPUTS[0])
    for name, value in want.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    for side in "SR":
        # 10 Hz stands for DC: a section of 97 us still lifts it by 1e-3
        assert found[f"PSR_DC_{side}"] == pytest.approx(BUFFER_COUPLING[side][0], rel=2e-3), side
        fitted = [found[f"PSR_{name}_{side}"] for name in ("DC", "STEP1", "TAU1", "STEP2", "TAU2", "CURVE", "CURVE1")]
        assert misfit(fitted, BUFFER_COUPLING[side]) <= 0.04, side
    assert len(found) == len(want) + 14


def test_buffer_missing_1meg_fails():
    with pytest.raises(model.ModelError):
        model.buffer_parameters(buffer_log(frequencies=("10", "100k")))


def test_buffer_missing_dc_point_fails():
    with pytest.raises(model.ModelError):
        model.buffer_parameters(buffer_log(inputs=model.BUFFER_INPUTS[:-1]))


def test_buffer_missing_rout_fails():
    with pytest.raises(model.ModelError):
        model.buffer_parameters(re.sub(r"rec buf rout .*\n", "", buffer_log()))


def test_buffer_garbled_fails():
    with pytest.raises(model.ModelError):
        model.buffer_parameters(buffer_log().replace("rec buf rout 0.018 ", "rec buf rout 0.018x "))


def test_droop_known_answer():
    x = [v - 0.38 for v in model.BUFFER_INPUTS]
    found = model.droop_fit(x, [3e-3 - 0.02 * a + 5e-4 * math.exp(-a / WIDTHS[70]) for a in x])
    assert found == pytest.approx((3e-3, -0.02, -5e-4, WIDTHS[70]), rel=1e-6)


@pytest.mark.parametrize("x, y", [([0.1, 0.1, 0.2, 0.2, 0.3], [1, 1, 2, 2, 3]), ([0, 1, 2, 3], [0, 1, 2])])
def test_droop_too_few_points_fails(x, y):
    with pytest.raises(model.ModelError):
        model.droop_fit(x, y)


# SUPPLY COUPLING

@pytest.mark.parametrize("wanted", [MIRROR_COUPLING["S"], BUFFER_COUPLING["S"], (1e-3, 9e-3, 1.7e-6, 0.0, 1e-7, 0.0)])
def test_sections_pass_through_known_coupling(wanted):
    responses = {2 * math.pi * f: coupling(*wanted, f) for f in (1e5, 1e6)}
    fitted = model.sections(wanted[0], responses)
    assert misfit((wanted[0], *fitted), wanted) <= 0.04


def test_sections_slow_curve_passes_through_known_coupling():
    # four terms pass a pair of time constants exactly through both frequencies
    wanted = (1e-5, -7e-4, 3.4e-6, -5.7e-3, 1.8e-7, 4.6e-3)
    curve1 = 1.3e-3
    responses = {2 * math.pi * f: coupling(*wanted, f, curve1) for f in (1e5, 1e6)}
    fitted = model.sections(wanted[0], responses, slow_curve=True)
    assert len(fitted) == 6
    assert math.hypot(*(abs(coupling(wanted[0], *fitted[:5], f, fitted[5]) / coupling(*wanted, f, curve1) - 1)
                        for f in (1e5, 1e6))) <= 1e-6


def test_sections_slow_curve_turning_past_90_degrees():
    # a coupling of -112 degrees at 100 kHz and -175 at 1 MHz (release 2's buffer, slow and cold, with
    # the reference's emitter fault): three terms need amplitudes 14 times the response, four do not
    responses = {2 * math.pi * 1e5: -3.00172e-05 - 7.48113e-05j, 2 * math.pi * 1e6: -0.00231957 - 0.000186104j}
    with pytest.raises(model.ModelError):
        model.sections(0.0, responses)
    fitted = model.sections(0.0, responses, slow_curve=True)
    for omega, h in responses.items():
        assert abs(model.coupling(0.0, *fitted[:5], omega, fitted[5]) / h - 1) <= 0.03


@pytest.mark.parametrize("slow_curve", [False, True])
@pytest.mark.parametrize("responses", [{1e5: 1e-3 - 1e-3j, 1e6: 1e-3 - 1e-3j}, {1e5: 1e-3 + 1e-3j, 1e6: 0j},
                                       {1e5: 1e-3 + 1e-3j}, {1e5: -1e-3j, 1e6: -1e-3j}])
def test_sections_impossible_response_fails(responses, slow_curve):
    # the same lag at both frequencies; a response of nothing; one frequency only; the same pure lag
    # at both, which only amplitudes some 10^4 times larger pass through
    with pytest.raises(model.ModelError):
        model.sections(0.0, {2 * math.pi * f: h for f, h in responses.items()}, slow_curve=slow_curve)


# CHANNEL AND MODEL OUTPUTS

def output(t, side):
    return 0.35 * (1 + 5e-4 * (t - 27)) if side == "S" else 0.35 - 1e-5 * t


def channel_log(strips=model.STRIPS, guard="", states=model.STRIPS):
    lines = []
    for t in strips:
        lines.append("rec guard 3.5e-05 8.0e-05 9.0e-05 0.266")
        if t in states:
            lines.append("rec dc_state 1e-6")
        lines.append(f"rec channel {t} {output(t, 'S')!r} {output(t, 'R')!r} 9.9e3 9.9e3")
    return guard + "\n".join(lines) + "\n"


def test_channel_known_outputs():
    found = model.channel_outputs(channel_log())
    assert sorted(found) == model.STRIPS
    for t in model.STRIPS:
        assert found[t] == (output(t, "S"), output(t, "R"))


def test_channel_guard_fails():
    with pytest.raises(model.ModelError):
        model.channel_outputs(channel_log(guard="  guard: a buffer does not follow its input\n"))


def test_channel_missing_dc_state_fails():
    with pytest.raises(model.ModelError):
        model.channel_outputs(channel_log(states=[t for t in model.STRIPS if t != 60]))


def test_channel_missing_temperature_fails():
    text = channel_log()
    text = re.sub(r"rec channel 110 .*\n", "rec channel 27 0.35 0.35 9.9e3 9.9e3\n", text)
    with pytest.raises(model.ModelError):
        model.channel_outputs(text)


def model_log(garble=False):
    lines = [f"rec model {t} {output(t, 'S')!r} {output(t, 'R')!r}" for t in model.STRIPS]
    if garble:
        lines[5] = lines[5].replace(" 0.3", " 0,3", 1)
    return "\n".join(lines + ["rec figure istrip_ua 35.2", "rec figure istrip_law_pct -1.4"]) + "\n"


def test_model_known_outputs():
    rows, figures = model.model_outputs(model_log())
    assert rows == {t: (output(t, "S"), output(t, "R")) for t in model.STRIPS}
    assert figures == {"istrip_ua": 35.2, "istrip_law_pct": -1.4}


@pytest.mark.parametrize("text", [model_log(garble=True),
                                  model_log().replace("istrip_ua 35.2", "istrip_ua 35.2.1"),
                                  model_log().replace("rec model 40 ", "rec model 40 0.35 ")])
def test_model_garbled_fails(text):
    with pytest.raises(model.ModelError):
        model.model_outputs(text)


# AGREEMENT

def pairs(errors, order=model.STRIPS):
    return {t: (output(t, "S") * (1 + errors.get(t, 0)), output(t, "R")) for t in order}


def test_agreement_known_answer():
    transistors = pairs({})
    assert model.agreement(pairs({50: 0.004, 80: -0.0025}), transistors) == pytest.approx(0.4, rel=1e-6)
    # OUT_R low by 1 % lifts the ratio by 1 / 0.99
    model_r = {t: (s, r * 0.99) for t, (s, r) in transistors.items()}
    assert model.agreement(model_r, transistors) == pytest.approx(100 / 0.99 - 100, rel=1e-6)


@pytest.mark.parametrize("bad", [model.STRIPS[0], model.STRIPS[-1]])
@pytest.mark.parametrize("order", [model.STRIPS, model.STRIPS[::-1]])
def test_agreement_worst_in_either_order(bad, order):
    errors = {t: 0.001 for t in model.STRIPS}
    errors[bad] = -0.008
    assert model.agreement(pairs(errors, order), pairs({}, order)) == pytest.approx(0.8, rel=1e-6)


@pytest.mark.parametrize("level", [0.0, -0.1])
@pytest.mark.parametrize("which", ["model S", "model R", "transistors S", "transistors R"])
def test_agreement_output_at_ground_fails(level, which):
    runs = {"model": pairs({}), "transistors": pairs({})}
    name, side = which.split()
    s, r = runs[name][70]
    runs[name][70] = (level, r) if side == "S" else (s, level)
    with pytest.raises(model.ModelError):
        model.agreement(runs["model"], runs["transistors"])


def test_agreement_different_strips_fail():
    with pytest.raises(model.ModelError):
        model.agreement(pairs({}, model.STRIPS[:-1]), pairs({}))


# PACKAGE

PARAMETERS = {"R_HEADS": 663.02, "TC1": 5.14e-4, "TC2": 1.2196019373015489e-06, "PTAT_SUPPLY": -0.0002888524613831042,
              "V_ON": 1.31, "W3_S": 8.0, "PSR_STEP1_S": -9.307830685215209e-05, "ROUT_R": 1e20}


def test_package_lists_each_parameter_once():
    text = model.package(PARAMETERS, "tt", 1.8, 27.0)
    for name, value in dict(PARAMETERS, VDD0=1.8, TDIE=27.0).items():
        found = re.findall(rf"(?m)^\s*parameter real {name} = (\S+);$", text)
        assert len(found) == 1, name
        assert float(found[0]) == value, name
        assert len(re.findall(rf"\b{name}\b", text)) == 1, name


def test_package_compiles(tmp_path):
    # Icarus will not elaborate a package with no module: a module reads the values back
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed"
    (tmp_path / "nanrtd_params.sv").write_text(model.package(PARAMETERS, "tt", 1.8, 27.0))
    names = list(PARAMETERS) + ["VDD0", "TDIE"]
    shows = "\n".join(f'    $display("{name} %.17g", {name});' for name in names)
    (tmp_path / "readback.sv").write_text(
        f"module readback;\n  import nanrtd_params::*;\n  initial begin\n{shows}\n  end\nendmodule\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", "readback.vvp", "nanrtd_params.sv", "readback.sv"],
                           cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert build.returncode == 0, build.stdout + build.stderr
    done = subprocess.run(["vvp", "-n", "readback.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    read = dict(line.split() for line in done.stdout.strip().split("\n"))
    assert {name: float(read[name]) for name in names} == dict(PARAMETERS, VDD0=1.8, TDIE=27.0)
