"""The real-number model against the transistors at one corner: a command bench.

Block decks in benches/model/ give the model's parameters at this corner, the channel deck gives
the transistors' outputs, and Icarus runs model/ with those parameters over the same strip
temperatures. Figures: agree_pct, the largest difference of the two OUT_S/OUT_R ratios, and the
model's own figures (model_figures in model/nanrtd_agree_tb.sv)."""

import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "model"
SOURCES = ["nanrtd_section.sv", "nanrtd_rsense.sv", "nanrtd_tile.sv", "nanrtd_ref.sv", "nanrtd_mirror.sv", "nanrtd_buf.sv", "nanrtd.sv"]

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
KELVIN = 273.15
STRIPS = [0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100, 110]
BUFFER_INPUTS = [0.25, 0.28, 0.31, 0.34, 0.37, 0.40, 0.43, 0.46, 0.49, 0.52, 0.55, 0.58, 0.61]
MIRROR_VOLTAGE = 0.38
BUFFER_MIDDLE = 0.38


class ModelError(Exception):
    pass


# RECORDS

def records(text, kind):
    """The fields after 'rec KIND' of each such line, as floats where they parse."""
    found = []
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 2 and words[:2] == ["rec", kind]:
            found.append(words[2:])
    return found


def numbers(fields, count, what):
    if len(fields) != count:
        raise ModelError(f"{what}: {len(fields)} fields, not {count}: {' '.join(fields)}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ModelError(f"{what}: not a number in: {' '.join(fields)}") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"{what}: not finite: {' '.join(fields)}")
    return values


# PARAMETERS, one function a block deck

def cell_parameters(text):
    """The res_high_po cell's heads and its body's law about 30 C, from three body temperatures."""
    rows = {}
    for fields in records(text, "cell"):
        tbody, heads, bodies, current = numbers(fields, 4, "rec cell")
        if current <= 0:
            raise ModelError("rec cell: no current")
        rows[tbody] = (heads / current, bodies / current)
    if sorted(rows) != [0, 30, 110]:
        raise ModelError(f"cell records at {sorted(rows)}, not at bodies of 0, 30 and 110 C")
    heads = sum(rows[t][0] for t in rows) / 3
    body30 = rows[30][1]
    # r(t)/r30 - 1 = tc1 (t - 30) + tc2 (t - 30)^2 at -30 and +80
    low, high = rows[0][1] / body30 - 1, rows[110][1] / body30 - 1
    tc2 = (high / 80 + low / 30) / 110
    tc1 = (high - tc2 * 80 ** 2) / 80
    return {"R_HEADS": heads, "R_BODY30": body30, "TC1": tc1, "TC2": tc2}


def bias_parameters(text, vdd, tdie, resistor):
    """The reference's law and supply sensitivity, and the mirror's group weights and slopes."""
    rows = {}
    for fields in records(text, "bias"):
        code, vout, supply, core, out_s, out_r = numbers(fields, 6, "rec bias")
        rows[(int(code), round(vout, 3), round(supply, 4))] = (core, out_s, out_r)
    supply = round(vdd, 4)
    high = round(vdd + 0.05, 4)
    wanted = [(code, MIRROR_VOLTAGE, supply) for code in (0, 1, 2, 4, 8)]
    wanted += [(8, 0.28, supply), (8, 0.48, supply), (8, MIRROR_VOLTAGE, high)]
    if missing := [key for key in wanted if key not in rows]:
        raise ModelError(f"no bias record for code, output and supply {missing[0]}")
    core, base_s, base_r = rows[(0, MIRROR_VOLTAGE, supply)]
    if min(core, base_s, base_r) <= 0:
        raise ModelError("bias: no current at code 0")
    r1 = resistor["R_HEADS"] + resistor["R_BODY30"] * law(tdie, resistor)
    thermal = BOLTZMANN_OVER_Q * (tdie + KELVIN)
    found = {
        "PTAT_GAIN": core / (thermal * math.log(8) / r1),
        "PTAT_SUPPLY": (rows[(8, MIRROR_VOLTAGE, high)][0] / rows[(8, MIRROR_VOLTAGE, supply)][0] - 1) / (high - supply),
        "V_MIRROR": MIRROR_VOLTAGE,
    }
    starts = [numbers(fields, 1, "rec start")[0] for fields in records(text, "start")]
    if len(starts) != 1:
        raise ModelError("no start record")
    found["V_ON"] = starts[0]
    responses = {fields[0]: numbers(fields[1:], 4, "rec supply") for fields in records(text, "supply") if fields}
    if sorted(responses) != sorted(["10", "100k", "1meg"]):
        raise ModelError(f"supply records at {sorted(responses)}, not at 10, 100k and 1meg")
    for side, column in (("S", 1), ("R", 2)):
        unit = rows[(0, MIRROR_VOLTAGE, supply)][column] / (16 * core)
        found[f"UNIT_{side}"] = unit
        for bit in range(4):
            current = rows[(2 ** bit, MIRROR_VOLTAGE, supply)]
            found[f"W{bit}_{side}"] = (current[column] / current[0] - 16 * unit) / unit
        low, high_v = rows[(8, 0.28, supply)], rows[(8, 0.48, supply)]
        middle = rows[(8, MIRROR_VOLTAGE, supply)]
        found[f"LAMBDA_{side}"] = (high_v[column] / high_v[0] - low[column] / low[0]) / (0.2 * middle[column] / middle[0])
        # the output's relative supply response less the core's own DC part
        low_f = complex(*responses["10"][2 * column - 2:2 * column]).real - found["PTAT_SUPPLY"]
        high_f = {2 * math.pi * frequency: complex(*responses[name][2 * column - 2:2 * column]) - found["PTAT_SUPPLY"]
                  for name, frequency in (("100k", 1e5), ("1meg", 1e6))}
        found[f"MIRROR_PSR_DC_{side}"] = low_f
        for name, value in zip(("STEP1", "TAU1", "STEP2", "TAU2", "CURVE"), sections(low_f, high_f)):
            found[f"MIRROR_PSR_{name}_{side}"] = value
    return found


def buffer_parameters(text):
    """Each buffer's offset, gain error and droop towards low inputs about V_BUFFER (least squares
    over the outputs' range at every code), output resistance and supply rejection: its DC value and one first-order step up to its
    value at high frequency, fitted at 100 kHz."""
    transfer = [numbers(fields[1:], 4, "rec buf dc") for fields in records(text, "buf") if fields[:1] == ["dc"]]
    rout = [numbers(fields[1:], 2, "rec buf rout") for fields in records(text, "buf") if fields[:1] == ["rout"]]
    psr = {fields[1]: numbers(fields[2:], 4, "rec buf psr") for fields in records(text, "buf")
           if fields[:1] == ["psr"] and len(fields) > 1}
    if len(transfer) != len(BUFFER_INPUTS):
        raise ModelError(f"{len(transfer)} buffer DC records, not {len(BUFFER_INPUTS)}")
    if len(rout) != 1:
        raise ModelError("no buffer output-resistance record")
    if sorted(psr) != sorted(["10", "100k", "1meg"]):
        raise ModelError(f"buffer supply records at {sorted(psr)}, not at 10, 100k and 1meg")
    found = {"V_BUFFER": BUFFER_MIDDLE, "V_BUFFER_LOW": BUFFER_INPUTS[0]}
    for side, column in (("S", 0), ("R", 2)):
        offset, gain_error, droop, width = droop_fit([row[column] - BUFFER_MIDDLE for row in transfer],
                                                     [row[column + 1] for row in transfer])
        found[f"VOS_{side}"] = offset
        found[f"GAIN_ERROR_{side}"] = gain_error
        found[f"DROOP_{side}"] = droop
        found[f"V_DROOP_{side}"] = width
        found[f"ROUT_{side}"] = rout[0][column // 2]
        low = complex(*psr["10"][column:column + 2]).real
        high = {2 * math.pi * frequency: complex(*psr[name][column:column + 2]) for name, frequency in (("100k", 1e5), ("1meg", 1e6))}
        found[f"PSR_DC_{side}"] = low
        # release 2's buffer turns towards -180 degrees by 1 MHz, past what three terms pass through
        # without amplitudes that cancel
        for name, value in zip(("STEP1", "TAU1", "STEP2", "TAU2", "CURVE", "CURVE1"), sections(low, high, slow_curve=True)):
            found[f"PSR_{name}_{side}"] = value
    return found


def least_squares(columns, x, y):
    """Coefficients of y = sum c_k f_k(x), through the normal equations, solved by elimination."""
    count = len(columns)
    matrix = [[sum(f(a) * g(a) for a in x) for g in columns] + [sum(f(a) * b for a, b in zip(x, y))] for f in columns]
    scale = max(abs(matrix[k][k]) for k in range(count))
    for k in range(count):
        pivot = max(range(k, count), key=lambda row: abs(matrix[row][k]))
        if abs(matrix[pivot][k]) <= 1e-13 * scale:
            raise ModelError("least squares: singular")
        matrix[k], matrix[pivot] = matrix[pivot], matrix[k]
        for row in range(k + 1, count):
            share = matrix[row][k] / matrix[k][k]
            matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[k])]
    found = [0.0] * count
    for k in reversed(range(count)):
        found[k] = (matrix[k][count] - sum(matrix[k][j] * found[j] for j in range(k + 1, count))) / matrix[k][k]
    return found


def droop_fit(x, y):
    """(offset, gain error, droop, droop voltage) of y = a + b x - d exp(-x / w), least squares, w
    on a grid of 3 % steps from 5 mV to 1.8 V; x is the input less V_BUFFER."""
    if len(set(x)) < 4 or len(x) != len(y):
        raise ModelError("droop fit: fewer than four distinct inputs")
    best = None
    for step in range(200):
        width = 0.005 * 1.03 ** step
        columns = [lambda a: 1.0, lambda a: a, lambda a, w=width: -math.exp(-a / w)]
        try:
            offset, gain_error, droop = least_squares(columns, x, y)
        except ModelError:
            continue
        residual = sum((offset + gain_error * a - droop * math.exp(-a / width) - b) ** 2 for a, b in zip(x, y))
        if best is None or residual < best[0]:
            best = (residual, (offset, gain_error, droop, width))
    if best is None:
        raise ModelError("droop fit: no width gives a solution")
    return best[1]


def sections(dc, responses, slow_curve=False):
    """(step1, tau1, step2, tau2, curve) of the supply coupling
    H(s) = dc + step1 S(tau1) + step2 S(tau2) + curve S(tau2)^2, S(tau) = s tau / (1 + s tau),
    through the complex responses {omega: H} at 100 kHz and 1 MHz; with slow_curve, also curve1 of a
    fourth term curve1 S(tau1)^2, which passes each pair of time constants exactly through both.

    The couplings rise by up to 40 dB a decade towards 1 MHz, which S(tau2)^2 gives. Each pair of
    time constants on a grid (20 ns to 100 us in 10 % steps, tau2 <= tau1) gets its three amplitudes
    by least squares over the real and imaginary parts, each relative to its response's magnitude.
    Of the pairs within 2 % rms, the one with the least sum of magnitudes wins: larger sets cancel
    each other at the two frequencies and ring on a supply step, and a sum over 10 times the
    larger response fails."""
    if len(responses) != 2 or any(abs(h) == 0 for h in responses.values()):
        raise ModelError(f"two responses wanted, not zero: {responses}")
    grid = [20e-9 * 1.1 ** k for k in range(90)]
    best = None
    for first, tau1 in enumerate(grid):
        for tau2 in grid[:first + 1]:
            columns, targets = [], []
            for omega, response in responses.items():
                scale = abs(response)
                shapes = [shape(omega, tau1) / scale, shape(omega, tau2) / scale, shape(omega, tau2) ** 2 / scale]
                if slow_curve:
                    shapes.append(shape(omega, tau1) ** 2 / scale)
                columns += [[g.real for g in shapes], [g.imag for g in shapes]]
                targets += [(response - dc).real / scale, (response - dc).imag / scale]
            try:
                amplitudes = least_squares([lambda row, k=k: row[k] for k in range(len(columns[0]))], columns, targets)
            except ModelError:
                continue
            error = math.sqrt(sum((sum(a * c for a, c in zip(amplitudes, row)) - target) ** 2
                                  for row, target in zip(columns, targets)) / len(targets))
            size = sum(abs(a) for a in amplitudes)
            if error <= 0.02 and (best is None or size < best[0]):
                best = (size, (amplitudes[0], tau1, amplitudes[1], tau2, *amplitudes[2:]))
    if best is None:
        raise ModelError(f"no supply coupling of this form passes within 2 % through {responses}")
    if best[0] > 10 * max(abs(h) for h in responses.values()):
        raise ModelError(f"the least supply coupling through {responses} has amplitudes of {best[0]:.3g} in all")
    return best[1]


def shape(omega, tau):
    return 1j * omega * tau / (1 + 1j * omega * tau)


def coupling(dc, step1, tau1, step2, tau2, curve, omega, curve1=0.0):
    """H(j omega) of the supply coupling that sections gives."""
    return (dc + step1 * shape(omega, tau1) + step2 * shape(omega, tau2) + curve * shape(omega, tau2) ** 2
            + curve1 * shape(omega, tau1) ** 2)


def law(t, resistor):
    return 1 + resistor["TC1"] * (t - 30) + resistor["TC2"] * (t - 30) ** 2


# TRANSISTORS

def channel_outputs(text):
    """{strip temperature: (OUT_S, OUT_R)} of the channel deck; any tripped guard fails."""
    if tripped := [line.strip() for line in text.split("\n") if line.lstrip().startswith("guard:")]:
        raise ModelError(f"channel: {tripped[0]}")
    if len(records(text, "guard")) != len(STRIPS) or len(records(text, "dc_state")) != len(STRIPS):
        raise ModelError("channel: a guard did not leave its record at every strip temperature")
    rows = {}
    for fields in records(text, "channel"):
        tstrip, out_s, out_r, _, _ = numbers(fields, 5, "rec channel")
        rows[tstrip] = (out_s, out_r)
    if sorted(rows) != STRIPS:
        raise ModelError(f"channel records at {sorted(rows)}, not at {STRIPS}")
    return rows


def model_outputs(text):
    """{strip temperature: (OUT_S, OUT_R)} and the model's own figures from the Icarus run."""
    rows = {}
    for fields in records(text, "model"):
        tstrip, out_s, out_r = numbers(fields, 3, "rec model")
        rows[tstrip] = (out_s, out_r)
    if sorted(rows) != STRIPS:
        raise ModelError(f"model records at {sorted(rows)}, not at {STRIPS}")
    figures = {}
    for fields in records(text, "figure"):
        if len(fields) != 2:
            raise ModelError(f"rec figure: {' '.join(fields)}")
        figures[fields[0]] = numbers(fields[1:], 1, "rec figure")[0]
    return rows, figures


def agreement(model, transistors):
    """Largest difference of the model's OUT_S/OUT_R ratio from the transistors', in %."""
    if sorted(model) != sorted(transistors):
        raise ModelError("the model and the transistors ran at different strip temperatures")
    worst = 0.0
    for t in transistors:
        (ms, mr), (ts, tr) = model[t], transistors[t]
        if min(ms, mr, ts, tr) <= 0:
            raise ModelError(f"an output at or below ground at a strip of {t} C")
        worst = max(worst, 100 * abs((ms / mr) / (ts / tr) - 1))
    return worst


# FILES AND RUNS

def package(parameters, corner, vdd, tdie):
    lines = [f"// Generated by benches/model.py from the block decks of benches/model at corner {corner}.",
             "// Parameters of the real-number model; make model-params writes the committed copies.",
             "package nanrtd_params;",
             f"  parameter real VDD0 = {vdd!r};",
             f"  parameter real TDIE = {tdie!r};"]
    lines += [f"  parameter real {name} = {value!r};" for name, value in parameters.items()]
    return "\n".join(lines + ["endpackage", ""])


def deck(name, header, netlist):
    """A block deck with the corner's header and the cells' netlist, its own includes made absolute."""
    text = (DECKS / name).read_text().split("\n")
    body = []
    for line in text[1:]:
        match = re.match(r"\.include\s+(\S+)", line)
        body.append(f".include {(DECKS / match[1]).resolve()}" if match else line)
    return "\n".join([text[0], f".include {header}", f".include {netlist}"] + body)


def ngspice(folder, name, text):
    path = folder / f"{Path(name).stem}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1500)
    log = done.stdout + done.stderr
    (folder / f"{Path(name).stem}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?mi)^\s*error", log):
        raise ModelError(f"ngspice failed on {name}; see {folder / path.stem}.log")
    return done.stdout


def icarus(folder, bench, arguments=()):
    build = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", str(folder / "nanrtd_params.sv")]
                           + [str(MODEL / name) for name in SOURCES] + [str(MODEL / bench)],
                           cwd=folder, capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {(build.stdout + build.stderr).strip()[:2000]}")
    done = subprocess.run(["vvp", "-n", "model.vvp", *arguments], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FAIL" in done.stdout or "ERROR" in done.stdout:
        raise ModelError(f"the model's run failed; see {folder / 'model.log'}")
    return done.stdout


def main():
    folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    corner, vdd, tdie = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    resistor = cell_parameters(ngspice(folder, "cell.spice", deck("cell.spice", header, netlist)))
    parameters = dict(resistor)
    parameters.update(bias_parameters(ngspice(folder, "bias.spice", deck("bias.spice", header, netlist)), vdd, tdie, resistor))
    parameters.update(buffer_parameters(ngspice(folder, "buf.spice", deck("buf.spice", header, netlist))))
    for path, prefix in (("mirror, strip side", "MIRROR_PSR"), ("buffer, strip side", "PSR")):
        fitted = [abs(coupling(*(parameters[f"{prefix}_{name}_S"] for name in ("DC", "STEP1", "TAU1", "STEP2", "TAU2", "CURVE")),
                               2 * math.pi * frequency, parameters.get(f"{prefix}_CURVE1_S", 0.0)))
                  for frequency in (1e5, 1e6)]
        print(f"* supply coupling of the {path}, as fitted: {fitted[0]:.4g} at 100 kHz, {fitted[1]:.4g} at 1 MHz")
    (folder / "nanrtd_params.sv").write_text(package(parameters, corner, vdd, tdie))

    transistors = channel_outputs(ngspice(folder, "channel.spice", deck("channel.spice", header, netlist)))
    model, figures = model_outputs(icarus(folder, "nanrtd_agree_tb.sv"))
    for t in STRIPS:
        (ms, mr), (ts, tr) = model[t], transistors[t]
        print(f"* strip {t:5.1f} C: model {ms:.6f} / {mr:.6f} V, transistors {ts:.6f} / {tr:.6f} V")
    print(f"agree_pct = {agreement(model, transistors):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
