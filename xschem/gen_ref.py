#!/usr/bin/env python3

import pathlib

PITCH = 240
PER_ROW = 12
PORTS = ["AVDD", "AGND", "EAO", "VGL", "VBP", "VBC", "IBS", "IBR"]
VBC_SEGMENTS = 38  # drop = 38 segments x 3 NMOS units = 0.8 I_PTAT x 12.7 R1 = 10.1 VT ln8

JUNCTIONS = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""

PINS = {  # pin offsets of the kit symbols at rotation 0
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "pnp": {"E": (20, -30), "B": (-20, 0), "C": (20, 30)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

sections = []  # (title, [device])


def section(title, *notes):
    sections.append((title, list(notes), []))


def device(kind, symbol, name, pins, props, note):
    sections[-1][2].append((kind, symbol, name, pins, props, note))


def mos(model, name, drain, gate, source, body, w, l, nf=1, note=""):
    props = f"L={l}\nW={w}\nnf={nf}\nmult=1\n{JUNCTIONS}\nmodel={model}\nspiceprefix=X\n"
    device(model[:4], model, name, {"D": drain, "G": gate, "S": source, "B": body}, props, note)


def pnp(name, emitter, note=""):
    props = "model=pnp_05v5_W3p40L3p40\nm=1\nspiceprefix=X\n"
    device("pnp", "pnp_05v5", name, {"E": emitter, "B": "AGND", "C": "AGND"}, props, note)


def segment(name, top, bottom, body, note=""):
    props = "W=1.41\nL=13.1\nmodel=res_high_po\nspiceprefix=X\nmult=1"
    device("res", "res_high_po", name, {"P": top, "M": bottom, "B": body}, props, note)


def mim(name, top, bottom, w, l, mf=1, note=""):
    props = f"model=cap_mim_m3_1 W={w} L={l} MF={mf} spiceprefix=X"
    device("cap", "cap_mim_m3_1", name, {"c0": top, "c1": bottom}, props, note)


def nmos_unit(name, drain, gate, units, note=""):
    mos("nfet_01v8", name, drain, gate, "AGND", "AGND", 8 * units, 4, units, note)


# CORE
section("CORE",
        "I_PTAT = VT ln8 / R1, 5.5 uA at 27 C",
        "sources cascoded on VBC at the mirror cascode's current density, so the source keeps"
        " VSD = the VBC drop (0.51 V at ss_cold, VDSAT 0.28 V) and its gds no longer sets the supply rejection")
mos("pfet_01v8_lvt", "MS1", "m1", "VGL", "AVDD", "AVDD", 10, 8, 5, "5 units W2 L8, strong inversion")
mos("pfet_01v8_lvt", "MS2", "m2", "VGL", "AVDD", "AVDD", 10, 8, 5)
mos("pfet_01v8_lvt", "MSC1", "e1", "VBC", "m1", "AVDD", 16, 1, 4, "cascode, 4 x W4 L1")
mos("pfet_01v8_lvt", "MSC2", "r1t", "VBC", "m2", "AVDD", 16, 1, 4)
pnp("Q1", "e1", "1x, centre")
for index in "abcdefgh":
    pnp(f"Q2{index}", "e2", "8x around Q1" if index == "a" else "")
segment("R1a", "r1t", "r1", "AGND", "R1: 3 segments, 9.9 kOhm")
segment("R1b", "r1", "r2", "AGND")
segment("R1c", "r2", "e2", "AGND")

# AMPLIFIER
section("AMPLIFIER")
mos("nfet_01v8_lvt", "MA1", "dm", "r1t", "tail", "AGND", 16, 4, 2, "input pair, 64 um2 each")
mos("nfet_01v8_lvt", "MA2", "EAO", "e1", "tail", "AGND", 16, 4, 2)
mos("pfet_01v8_lvt", "MA3", "dm", "dm", "AVDD", "AVDD", 5, 16, 1, "load, 80 um2 for offset")
mos("pfet_01v8_lvt", "MA4", "EAO", "dm", "AVDD", "AVDD", 5, 16, 1)
nmos_unit("MA5", "tail", "nd", 2, "tail, 2 units")
mos("pfet_01v8_lvt", "MK", "EAO", "VGL", "r1t", "AVDD", 8, 1, 1,
    "Conducts only when the R1 top rises a VT\nabove VGL. That is the high-current state,\n"
    "where the tail outgrows the load, and it\nlifts EAO out of it.")
mim("CG", "VGL", "AVDD", 20, 30, 1, "VGL decoupling to AVDD")

# NMOS REFERENCE
section("NMOS REFERENCE AND CASCODE BIAS",
        "NMOS unit nfet_01v8 W8 L4 at 1.48 uA: every sink is a whole number of units on ND")
mos("pfet_01v8_lvt", "MC1", "mc", "VGL", "AVDD", "AVDD", 8, 8, 4, "4/5 copy")
mos("pfet_01v8_lvt", "MCC1", "nd", "VBC", "mc", "AVDD", 12, 1, 3, "cascode as in the core")
mos("nfet_01v8_lvt", "MN1", "nd", "vnc", "ndx", "AGND", 12, 1, 3, "cascoded diode, 3 units")
nmos_unit("MN2", "ndx", "nd", 3)
mos("pfet_01v8_lvt", "MC2", "vnc", "VGL", "AVDD", "AVDD", 2, 8, 1, "1/5 copy")
mos("nfet_01v8", "MN3", "vnc", "vnc", "AGND", "AGND", 2, 8, 1,
    "VNC holds the unit drains at 0.19 V (ss_cold),\nso that the VBC sink keeps its margin at VBC = 0.32 V")

# VBP
section("VBP",
        "replica unit and cascode at the mirror's drain voltage; the follower MF1 closes the loop on VS",
        "VS has no mirror load, so the loop crosses near 2 MHz and still has 20 dB at 100 kHz against"
        " MF2's gds, which VS = 0.19 V at ss_cold makes large",
        "MR1 then isolates the 30 pF of mirror gates: VBP follows AVDD through them, and VS only sets its DC")
mos("pfet_01v8", "MU1", "xr", "vs", "AVDD", "AVDD", 4, 15, 1, "replica of mirror unit")
mos("pfet_01v8_lvt", "MU2", "dr", "VBC", "xr", "AVDD", 4, 1, 1, "replica cascode")
mos("nfet_01v8_lvt", "MU3", "dr", "vnc", "drx", "AGND", 4, 2, 1,
    "DR follows AVDD, so this drain's\ncapacitance to AGND is an error current:\nsmall, and L2 for the DC output resistance")
nmos_unit("MU4", "drx", "nd", 1, "one unit sets 1.48 uA")
mos("nfet_01v8_lvt", "MF1", "AVDD", "dr", "vs", "vs", 4, 1, 1,
    "LVT follower, body on VS in a deep n-well:\nwith its body on AGND its VT moves with AVDD")
nmos_unit("MF2", "vs", "nd", 1, "follower sink")
mim("CD", "dr", "AVDD", 14, 14, 1, "loop pole, 0.4 pF to AVDD")
mos("nfet_01v8", "MR1", "vs", "AVDD", "VBP", "VBP", 0.42, 10, 1,
    "140 kOhm to 30 pF: 38 kHz; body on VBP in a\ndeep n-well, as a body on AGND couples AGND in")
mos("pfet_01v8_lvt", "MP1", "AGND", "dr", "VBP", "AVDD", 0.42, 0.5, 1,
    "Pulls VBP down at power-up, while DR\nis low; off by VGS of MF1 once settled.")

# VBC
section("VBC",
        "unit drain = AVDD - drop: 0.51 / 0.57 / 0.72 V at ss_cold / tt / ff_hot, PTAT and free of sheet spread",
        "the diode is 3 cascode units at 3 unit currents, so its VSG is the cascode's")
top = "AVDD"
for index in range(1, VBC_SEGMENTS + 1):
    bottom = "rvb" if index == VBC_SEGMENTS else f"rv{index}"
    segment(f"RV{index}", top, bottom, "AVDD", f"VBC drop: {VBC_SEGMENTS} segments" if index == 1 else "")
    top = bottom
mos("pfet_01v8_lvt", "MV1", "VBC", "VBC", "rvb", "AVDD", 12, 1, 3, "3 cascode units, diode")
mos("nfet_01v8_lvt", "MV2", "VBC", "vnc", "vbx", "AGND", 12, 1, 3)
nmos_unit("MV3", "vbx", "nd", 3, "3 unit sink")
mim("CV", "VBC", "AVDD", 20, 20, 12, "VBC decoupling, 9.6 pF:\nits source is 145 kOhm")

# BUFFER BIAS
section("BUFFER BIAS")
for tag, port in (("S", "IBS"), ("R", "IBR")):
    mos("nfet_01v8_lvt", f"MB{tag}1", port, "vnc", f"ib{tag.lower()}x", "AGND", 16, 1, 4, "4 units, cascoded")
    nmos_unit(f"MB{tag}2", f"ib{tag.lower()}x", "nd", 4)

# START-UP
section("START-UP", "SU is high until ND carries current; it pulls VGL and VBC down, as the core cascodes sit on VBC")
top = "AVDD"
for index in "abcdefgh":
    bottom = "su" if index == "h" else f"sp{index}"
    mos("pfet_01v8_lvt", f"MQ1{index}", bottom, "AGND", top, "AVDD", 0.42, 20, 1,
        "weak pull-up, 8 x L20" if index == "a" else "")
    top = bottom
mos("nfet_01v8", "MQ2", "su", "nd", "AGND", "AGND", 32, 4, 4, "core-on detector, 4 units")
mos("nfet_01v8", "MQ3", "VGL", "su", "AGND", "AGND", 0.42, 4, 1, "pulls VGL while off")
mos("nfet_01v8", "MQ4", "VBC", "su", "AGND", "AGND", 0.42, 4, 1, "pulls VBC while off")


def write_schematic(path):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for index, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} -600 {index * 60} 0 1 {{name=p{index + 1} lab={port}}}")
    lines.append("T {generated by gen_ref.py; edit the script, not this file} -600 -300 0 0 0.4 0.4 {}")
    label_count = 0
    y = 0
    for title, notes, devices in sections:
        top = y - 130 - 30 * len(notes)
        lines.append(f"T {{{title}}} 0 {top} 0 0 0.4 0.4 {{}}")
        for offset, note in enumerate(notes):
            lines.append(f"T {{{note}}} 0 {top + 40 + 30 * offset} 0 0 0.25 0.25 {{}}")
        for index, (kind, symbol, name, pins, props, note) in enumerate(devices):
            if index and index % PER_ROW == 0:
                y += 420
            x = (index % PER_ROW) * PITCH
            lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name}\n{props}}}")
            for pin, net in pins.items():
                dx, dy = PINS[kind][pin]
                label_count += 1
                flip = 0 if dx < 0 or (kind == "res" and pin == "B") else 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                             f"{{name=l{label_count} sig_type=std_logic lab={net}}}")
            if note:
                lines.append(f"T {{{note}}} {x - 30} {y + 60} 0 0 0.2 0.2 {{}}")
        y += 620
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    write_schematic(pathlib.Path(__file__).with_name("nanrtd_ref.sch"))
