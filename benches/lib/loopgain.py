"""Phase margin of each broken loop, from the two AC runs of Tian's method that a bench wrote."""

import cmath
import math
import os
import sys
from pathlib import Path

FAILED = -999.0  # printed where a loop has no 0 dB crossing or no negative feedback at DC


class LoopError(Exception):
    pass


def loop_gain(tv, ia):
    """T from the voltage-injection return Tv = -v(B)/v(A) and the current-injection share ia = i(A side)/i(injected).

    This is Middlebrook's (Tv Ti - 1)/(Tv + Ti + 2) with Ti = (1 - ia)/ia, written so that ia = 0 (an ideal
    high-impedance loop input) gives T = Tv."""
    return (tv * (1 - ia) - ia) / (1 + ia + tv * ia)


def read_loop(path):
    """(frequencies, T) from a wrdata file of the vectors tv and ia: six columns f, re, im, f, re, im."""
    freqs, gains = [], []
    lines = Path(path).read_text().split("\n")
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            f1, tv_re, tv_im, f2, ia_re, ia_im = map(float, words)
        except ValueError:
            raise LoopError(f"{path}:{number}: not six numbers: {line.strip()[:80]}") from None
        if f1 <= 0 or abs(f1 - f2) > 1e-6 * f1 or not all(map(math.isfinite, (tv_re, tv_im, ia_re, ia_im))):
            raise LoopError(f"{path}:{number}: frequencies differ or a value is not finite")
        if freqs and f1 <= freqs[-1]:
            raise LoopError(f"{path}:{number}: frequency does not rise")
        freqs.append(f1)
        gains.append(loop_gain(complex(tv_re, tv_im), complex(ia_re, ia_im)))
    if len(freqs) < 10:
        raise LoopError(f"{path}: {len(freqs)} points, too few for a sweep")
    return freqs, gains


def margin(freqs, gains):
    """(phase margin in degrees, crossover in Hz): the least margin over every 0 dB crossing.

    A loop whose gain never crosses 0 dB inside the sweep, whose phase at the lowest frequency lies
    outside -150 to +90 degrees (positive feedback at DC), or whose phase reaches -180 or +180 degrees
    while its gain is above 1 (conditionally stable, or unstable with the loop broken, where a margin
    means nothing) gets FAILED and a crossover of 0."""
    if not -150.0 < math.degrees(cmath.phase(gains[0])) < 90.0:
        return FAILED, 0.0
    phases, last = [], 0.0
    for gain in gains:
        step = math.degrees(cmath.phase(gain)) - last
        last += step - 360.0 * round(step / 360.0)
        phases.append(last)
    if any(abs(gain) > 1 and abs(phase) >= 180.0 for gain, phase in zip(gains, phases)):
        return FAILED, 0.0
    found = []
    for n in range(1, len(freqs)):
        low, high = abs(gains[n - 1]), abs(gains[n])
        if (low - 1) * (high - 1) <= 0 and low != high:
            share = math.log(low) / (math.log(low) - math.log(high)) if low > 0 and high > 0 else 0.5
            crossing = math.exp(math.log(freqs[n - 1]) + share * (math.log(freqs[n]) - math.log(freqs[n - 1])))
            phase = phases[n - 1] + share * (phases[n] - phases[n - 1])
            found.append((180.0 + phase, crossing))
    return min(found) if found else (FAILED, 0.0)


def tripped(folder):
    """The operating-point guards that the deck's log reports, where there is a log."""
    log = Path(folder) / "run.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    return [line.strip() for line in text.split("\n") if line.lstrip().startswith("guard:")]


def report(folder, kinds):
    """Lines 'pm_KIND_deg = x' and 'fu_KIND_mhz = y' for each kind, the least margin over its files.

    Every margin fails where the deck's log reports a tripped operating-point guard."""
    guards = tripped(folder)
    lines = [f"* {guard}" for guard in guards]
    for kind in kinds:
        files = sorted(Path(folder).glob(f"{kind}__*.loop"))
        if not files:
            raise LoopError(f"no {kind}__*.loop file in {folder}")
        worst = min((margin(*read_loop(path)), path.name) for path in files)
        (pm, crossing), name = worst
        pm = FAILED if guards else pm
        lines += [f"pm_{kind}_deg = {pm:.3f}", f"fu_{kind}_mhz = {crossing / 1e6:.5g}", f"* worst {kind}: {name}"]
    return lines


def main(argv):
    if len(argv) < 2:
        print("usage: loopgain.py KIND [KIND ...]  (reads $SIGNOFF_DIR or the current folder)", file=sys.stderr)
        return 2
    try:
        print("\n".join(report(os.environ.get("SIGNOFF_DIR", "."), argv[1:])))
    except (LoopError, OSError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
