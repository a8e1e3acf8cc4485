#!/usr/bin/env python3
"""Types out xschem/nanrtd_buf.sch and .sym from the device table below."""
import os
import sys

P = dict(  # device sizes, um
    # bias
    mb_w=10, mb_l=2, mb_nf=4,
    cb_w=20, cb_l=20,
    # first stage
    mt1_w=15, mt1_nf=6,
    m1_w=100, m1_l=6, m1_nf=10,
    m3_w=30, m3_l=15, m3_nf=1,
    # gain stage
    m5_w=8, m5_l=2, m5_nf=1,
    m6_w=10, m6_nf=4,
    cy_w=28, cy_l=28, cy_mf=1,
    # compensation
    cc_w=30, cc_l=30, cc_mf=2,
    rz_w=1.41, rz_l=50,
    # EAU
    mtu_w=15, mtu_nf=6,
    mu_w=20, mu_l=1, mu_nf=2,
    mun_w=8, mun_l=1,
    mun3_w=16, mun3_nf=2,
    mup_w=60, mup_l=1, mup_nf=6,
    cm_w=22, cm_l=22,
    rm_w=1.41, rm_l=35,
    mp_w=200, mp_l=0.25, mp_nf=20,
    kp_w=0.42, kp_l=20,
    # EAD
    mtd_w=20, mtd_nf=8,
    md_w=6, md_l=0.8, md_nf=1,
    mdn_w=8, mdn_l=0.5, mdn_nf=1,
    mn_w=96, mn_l=0.5, mn_nf=12,
    # keeper bias
    mbn_w=2.5, mbn_nf=1,
    nb_w=3, nb_l=1,
    kn_w=0.5, kn_l=20,
    lp=2,   # PMOS current-source length
    mp_model='pfet_01v8',
    m3_model='nfet_01v8_lvt',
)

PORTS = ["INP", "INN", "FBU", "FBD", "CCX", "X", "OUT", "IB", "AVDD", "AGND"]

dev = []   # (kind, name, x, y, pins, params, note)


def mos(kind, name, x, y, d, g, s, b, w, l, nf=1, note=""):
    dev.append((kind, name, x, y, dict(D=d, G=g, S=s, B=b), dict(W=w, L=l, nf=nf), note))


def res(name, x, y, p, m, b, w, l, note=""):
    dev.append(("res_high_po", name, x, y, dict(P=p, M=m, B=b), dict(W=w, L=l), note))


def cap(name, x, y, c0, c1, w, l, mf=1, note=""):
    dev.append(("cap_mim_m3_1", name, x, y, dict(c0=c0, c1=c1), dict(W=w, L=l, MF=mf), note))


PL, NL, PF = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"
NF = "nfet_01v8"
lp = P["lp"]
S = 260  # grid step
SX = 440  # column step

# ---- column 0: bias
mos(PL, "MB", 0, 0, "IB", "IB", "AVDD", "AVDD", P["mb_w"], P["mb_l"], P["mb_nf"], "IB diode, 4 units of W 2.5")
cap("CB", 0, S, "IB", "AVDD", P["cb_w"], P["cb_l"], note="IB line decoupled to AVDD")
mos(PL, "MBN", 0, 2 * S, "nb", "IB", "AVDD", "AVDD", P["mbn_w"], lp, P["mbn_nf"], "1 unit")
mos(NF, "MNB", 0, 3 * S, "nb", "nb", "AGND", "AGND", P["nb_w"], P["nb_l"], 1, "keeper bias")
mos(NF, "MKN", 0, 4 * S, "gn", "nb", "AGND", "AGND", P["kn_w"], P["kn_l"], 1, "MN gate keeper, about 30 nA")
mos(PL, "MKP", 0, 5 * S, "gp", "IB", "AVDD", "AVDD", P["kp_w"], P["kp_l"], 1, "MP gate keeper, about 30 nA")

# ---- column 1-2: first stage
mos(PL, "MT1", SX, 0, "t1", "IB", "AVDD", "AVDD", P["mt1_w"], lp, P["mt1_nf"], "tail, 6 units")
mos(PL, "M1", SX, S, "X", "INP", "t1", "t1", P["m1_w"], P["m1_l"], P["m1_nf"], "600 um2, well on tail")
mos(PL, "M2", 2 * SX, S, "xd", "INN", "t1", "t1", P["m1_w"], P["m1_l"], P["m1_nf"], "")
mos(P["m3_model"], "M4", SX, 2 * S, "X", "xd", "AGND", "AGND", P["m3_w"], P["m3_l"], P["m3_nf"], "LVT for headroom, 450 um2")
mos(P["m3_model"], "M3", 2 * SX, 2 * S, "xd", "xd", "AGND", "AGND", P["m3_w"], P["m3_l"], P["m3_nf"], "")

# ---- column 3: gain stage and compensation
mos(PL, "M6", 3 * SX, 0, "y", "IB", "AVDD", "AVDD", P["m6_w"], lp, P["m6_nf"], "4 units")
mos(P["m3_model"], "M5", 3 * SX, S, "y", "X", "AGND", "AGND", P["m5_w"], P["m5_l"], P["m5_nf"], "VGS matches M3")
cap("CY", 3 * SX, 2 * S, "y", "AGND", P["cy_w"], P["cy_l"], P["cy_mf"], note="Miller loop crossover")
res("RZ", 3 * SX, 3 * S, "CCX", "zc", "AGND", P["rz_w"], P["rz_l"], "main loop zero")
cap("CC", 3 * SX, 4 * S, "zc", "OUT", P["cc_w"], P["cc_l"], P["cc_mf"], note="main loop f_u about 2 MHz")

# ---- column 4-5: EAU
mos(PL, "MTU", 4 * SX, 0, "tu", "IB", "AVDD", "AVDD", P["mtu_w"], lp, P["mtu_nf"], "EAU tail, 6 units")
mos(PL, "MU1", 4 * SX, S, "u1", "y", "tu", "tu", P["mu_w"], P["mu_l"], P["mu_nf"], "EAU pair, well on tail")
mos(PL, "MU2", 5 * SX, S, "u2", "FBU", "tu", "tu", P["mu_w"], P["mu_l"], P["mu_nf"], "")
mos(NL, "MUN1", 4 * SX, 2 * S, "u1", "u1", "AGND", "AGND", P["mun_w"], P["mun_l"], 1, "")
mos(NL, "MUN2", 5 * SX, 2 * S, "u2", "u2", "AGND", "AGND", P["mun_w"], P["mun_l"], 1, "")
mos(NL, "MUN3", 4 * SX, 3 * S, "pd", "u1", "AGND", "AGND", P["mun3_w"], P["mun_l"], P["mun3_nf"], "2 x MUN1")
mos(NL, "MUN4", 5 * SX, 3 * S, "gp", "u2", "AGND", "AGND", P["mun3_w"], P["mun_l"], P["mun3_nf"], "")
mos(P["mp_model"], "MUP1", 4 * SX, 4 * S, "pd", "pd", "AVDD", "AVDD", P["mup_w"], P["mup_l"], P["mup_nf"], "same type as MP")
mos(P["mp_model"], "MUP2", 5 * SX, 4 * S, "gp", "pd", "AVDD", "AVDD", P["mup_w"], P["mup_l"], P["mup_nf"], "")
res("RM", 5 * SX, 5 * S, "gp", "zm", "AGND", P["rm_w"], P["rm_l"], "zero near output pole")
cap("CM", 5 * SX, 6 * S, "zm", "OUT", P["cm_w"], P["cm_l"], note="up loop crossover")

# ---- column 6: output
mos(P["mp_model"], "MP", 6 * SX, 0, "OUT", "gp", "AVDD", "AVDD", P["mp_w"], P["mp_l"], P["mp_nf"], "pull-up")
mos(NL, "MN", 6 * SX, S, "OUT", "gn", "AGND", "AGND", P["mn_w"], P["mn_l"], P["mn_nf"], "12 x MDN1 sets I_Q")

# ---- column 7-8: EAD
mos(PL, "MTD", 7 * SX, 0, "td", "IB", "AVDD", "AVDD", P["mtd_w"], lp, P["mtd_nf"], "EAD tail, 8 units")
mos(PL, "MD1", 7 * SX, S, "gn", "y", "td", "td", P["md_w"], P["md_l"], P["md_nf"], "EAD pair, small")
mos(PL, "MD2", 8 * SX, S, "dd", "FBD", "td", "td", P["md_w"], P["md_l"], P["md_nf"], "")
mos(NL, "MDN1", 7 * SX, 2 * S, "gn", "gn", "AGND", "AGND", P["mdn_w"], P["mdn_l"], P["mdn_nf"], "MN mirror diode")
mos(NL, "MDN2", 8 * SX, 2 * S, "dd", "dd", "AGND", "AGND", P["mdn_w"], P["mdn_l"], P["mdn_nf"], "balances pair VDS")


OFF = {  # pin offsets, device at (x, y), rotation 0
    "nmos": dict(D=(20, -30), G=(-20, 0), S=(20, 30), B=(20, 0)),
    "pmos": dict(S=(20, -30), G=(-20, 0), D=(20, 30), B=(20, 0)),
    "res_high_po": dict(P=(0, -30), M=(0, 30), B=(-20, 0)),
    "cap_mim_m3_1": dict(c0=(0, -30), c1=(0, 30)),
}


def fmt(v):
    return ("%g" % v) if isinstance(v, float) else str(v)


def sch():
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           "T {Generated by xschem/gen_buf.py from its device table: edit that, then run it.} -300 -260 0 0 0.3 0.3 {}"]
    n = 0
    for i, p in enumerate(PORTS):
        out.append("C {iopin.sym} %d %d 0 1 {name=p%d lab=%s}" % (-300, i * 60, i + 1, p))
    for kind, name, x, y, pins, par, note in dev:
        if kind.startswith("pfet"):
            off = OFF["pmos"]
        elif kind.startswith("nfet"):
            off = OFF["nmos"]
        else:
            off = OFF[kind]
        if kind in ("res_high_po",):
            body = "name=%s\nW=%s\nL=%s\nmodel=res_high_po\nspiceprefix=X\nmult=1" % (name, fmt(par["W"]), fmt(par["L"]))
        elif kind == "cap_mim_m3_1":
            body = "name=%s model=cap_mim_m3_1 W=%s L=%s MF=%s spiceprefix=X" % (name, fmt(par["W"]), fmt(par["L"]), par["MF"])
        else:
            body = ("name=%s\nW=%s\nL=%s\nnf=%d\nmult=1\n"
                    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
                    "sa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X") % (name, fmt(par["W"]), fmt(par["L"]), par["nf"], kind)
        out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {%s}" % (kind, x, y, body))
        for pin, net in pins.items():
            dx, dy = off[pin]
            n += 1
            flip = 1 if dx < 0 else 0
            out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}" % (x + dx, y + dy, flip, n, net))
        if note:
            out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 40, y - 50))
    for txt, x in [("BIAS AND KEEPERS", 0), ("INPUT STAGE", SX), ("GAIN STAGE, Cc AND Rz", 3 * SX),
                   ("EAU", 4 * SX), ("OUTPUT", 6 * SX), ("EAD", 7 * SX)]:
        out.append("T {%s} %d %d 0 0 0.35 0.35 {}" % (txt, x - 20, -160))
    return "\n".join(out) + "\n"


def sym():
    h = 40 * len(PORTS) // 2 + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}",
           "P 4 5 -100 %d 100 %d 100 %d -100 %d -100 %d {}" % (-h, -h, h, h, -h)]
    left = PORTS[:5]
    right = PORTS[5:]
    for i, p in enumerate(left):
        yy = -h + 40 + i * 40
        out.append("B 5 -122.5 %g -117.5 %g {name=%s dir=inout}" % (yy - 2.5, yy + 2.5, p))
        out.append("L 4 -120 %d -100 %d {}" % (yy, yy))
        out.append("T {%s} -95 %d 0 0 0.2 0.2 {}" % (p, yy - 6))
    for i, p in enumerate(right):
        yy = -h + 40 + i * 40
        out.append("B 5 117.5 %g 122.5 %g {name=%s dir=inout}" % (yy - 2.5, yy + 2.5, p))
        out.append("L 4 100 %d 120 %d {}" % (yy, yy))
        out.append("T {%s} 95 %d 0 1 0.2 0.2 {}" % (p, yy - 6))
    out.append("T {@symname} -60 %d 0 0 0.25 0.25 {}" % (h + 5))
    out.append("T {@name} -60 %d 0 0 0.25 0.25 {}" % (-h - 30))
    # reorder: B lines must come in port order
    bl = [l for l in out if l.startswith("B 5")]
    order = {p: i for i, p in enumerate(PORTS)}
    bl.sort(key=lambda l: order[l.split("name=")[1].split()[0]])
    rest = [l for l in out if not l.startswith("B 5")]
    return "\n".join(rest + bl) + "\n"


if __name__ == "__main__":
    d = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    open(os.path.join(d, "nanrtd_buf.sch"), "w").write(sch())
    open(os.path.join(d, "nanrtd_buf.sym"), "w").write(sym())
