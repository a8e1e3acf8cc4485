"""VDS - VDSAT of every transistor of the top in its application, at one corner: a command bench.

It lists the MOS devices under the harness's xdut from the cells' netlist and the top, runs one
operating point with each device's vds, vdsat and id printed, and prints the least margin of the
devices that carry current and are not listed in benches/records/margins_listed.txt."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LISTED = ROOT / "benches" / "records" / "margins_listed.txt"
OFF_AMPS = 10e-9  # below this a device is off, a keeper or logic at rest, and has no margin to keep
LIMIT = 0.05


class MarginError(Exception):
    pass


def subcircuits(text):
    """{name: [(instance, subcircuit or model), ...]} of every .subckt in the text."""
    found, inside = {}, None
    for line in re.sub(r"\n\+", " ", text).split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            found[inside] = []
        elif head == ".ends":
            inside = None
        elif inside and head[0] == "x":
            plain = next((words[:n] for n, word in enumerate(words) if "=" in word), words)
            found[inside].append((head, plain[-1].lower()))
    return found


def devices(text, top, path):
    """Every MOS device under the instance path of subcircuit top, as ngspice names it."""
    parts = subcircuits(text)
    if top not in parts:
        raise MarginError(f"no .subckt {top} in the netlist")
    names = []
    for instance, model in parts[top]:
        if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", model):
            names.append(f"m.{path}.{instance}.m{model}")
        elif model in parts:
            names += devices(text, model, f"{path}.{instance}")
    return names


def margins(output, names):
    """{name: (margin in V, |id|)} from the 'rec mos NAME VDS VDSAT ID' lines."""
    found = {}
    for line in output.split("\n"):
        words = line.split()
        if len(words) == 6 and words[:2] == ["rec", "mos"]:
            try:
                vds, vdsat, current = map(float, words[3:])
            except ValueError:
                raise MarginError(f"not a number in: {line.strip()}") from None
            found[words[2]] = (abs(vds) - abs(vdsat), abs(current))
    if missing := [name for name in names if name not in found]:
        raise MarginError(f"{len(missing)} devices have no record, the first {missing[0]}")
    return found


def listed():
    """{device name: reason} of the devices kept out of the least margin, each with its reason."""
    found = {}
    for line in LISTED.read_text().split("\n"):
        if line.strip() and not line.startswith("#"):
            name, _, reason = line.partition(" ")
            if len(reason.split()) < 3:
                raise MarginError(f"{LISTED.name}: {name} needs its reason")
            found[name] = reason.strip()
    return found


def deck(header, netlist, names):
    harness = (ROOT / "benches" / "lib" / "harness.spice").read_text()
    lines = [f"* margins at {os.environ.get('SIGNOFF_CORNER', '?')}", f".include {header}", f".include {netlist}"]
    for line in harness.split("\n"):
        match = re.match(r"\.include\s+(\S+)", line)
        lines.append(f".include {(ROOT / 'benches' / 'lib' / match[1]).resolve()}" if match else line)
    lines += [f".include {ROOT / 'benches' / 'lib' / 'supply.spice'}", "vsels sels 0 dc 0", "vselr selr 0 dc 0",
              "vrst rst 0 dc 0", ".control", "set num_threads=1", "op"]
    for n, name in enumerate(names):
        lines += [f"let d{n} = @{name}[vds]", f"let s{n} = @{name}[vdsat]", f"let i{n} = @{name}[id]",
                  f'echo "rec mos {name} $&d{n} $&s{n} $&i{n}"']
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    folder, header, netlist = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    text = netlist.read_text() + (ROOT / "spice" / "nanrtd.spice").read_text()
    names = devices(text, "nanrtd", "xdut")
    (folder / "margins.sp").write_text(deck(header, netlist, names))
    done = subprocess.run(["ngspice", "-b", "margins.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    (folder / "margins.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^Error", done.stdout):
        raise MarginError(f"ngspice failed; see {folder / 'margins.log'}")
    found, kept_out = margins(done.stdout, names), listed()
    judged = {name: margin for name, (margin, current) in found.items() if current >= OFF_AMPS and name not in kept_out}
    if not judged:
        raise MarginError("no device carries current")
    for name, (margin, current) in sorted(found.items(), key=lambda item: item[1][0]):
        if margin < LIMIT:
            why = kept_out.get(name, "off" if current < OFF_AMPS else "BELOW 50 mV")
            print(f"* {name}: {1e3 * margin:.1f} mV at {current:.3g} A, {why}")
    print(f"devices = {len(found)}")
    print(f"margin_min_mv = {1e3 * min(judged.values()):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MarginError, OSError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
