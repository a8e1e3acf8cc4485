v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 100 0 120 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 40 -100 40 {}
L 4 -120 60 -100 60 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
L 4 100 40 120 40 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=AVDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=AGND dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBP dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBC dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=RANGE3 dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=RANGE2 dir=inout}
B 5 -122.5 57.5 -117.5 62.5 {name=RANGE1 dir=inout}
B 5 -122.5 77.5 -117.5 82.5 {name=RANGE0 dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=IS dir=inout}
B 5 117.5 37.5 122.5 42.5 {name=IR dir=inout}
T {AVDD} 5 -78 0 0 0.2 0.2 {}
T {AGND} 5 82 0 0 0.2 0.2 {}
T {VBP} -95 -48 0 0 0.2 0.2 {}
T {VBC} -95 -28 0 0 0.2 0.2 {}
T {RANGE3} -95 12 0 0 0.2 0.2 {}
T {RANGE2} -95 32 0 0 0.2 0.2 {}
T {RANGE1} -95 52 0 0 0.2 0.2 {}
T {RANGE0} -95 72 0 0 0.2 0.2 {}
T {IS} 95 -8 0 1 0.2 0.2 {}
T {IR} 95 32 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.2 0.2 {}
T {@name} -60 -105 0 0 0.2 0.2 {}
