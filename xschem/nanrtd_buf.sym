v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -220 100 -220 100 220 -100 220 -100 -220 {}
L 4 -120 -180 -100 -180 {}
T {INP} -95 -186 0 0 0.2 0.2 {}
L 4 -120 -140 -100 -140 {}
T {INN} -95 -146 0 0 0.2 0.2 {}
L 4 -120 -100 -100 -100 {}
T {FBU} -95 -106 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
T {FBD} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
T {CCX} -95 -26 0 0 0.2 0.2 {}
L 4 100 -180 120 -180 {}
T {X} 95 -186 0 1 0.2 0.2 {}
L 4 100 -140 120 -140 {}
T {OUT} 95 -146 0 1 0.2 0.2 {}
L 4 100 -100 120 -100 {}
T {IB} 95 -106 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
T {AVDD} 95 -66 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
T {AGND} 95 -26 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
T {OGND} 95 14 0 1 0.2 0.2 {}
T {@symname} -60 225 0 0 0.25 0.25 {}
T {@name} -60 -250 0 0 0.25 0.25 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=INP dir=inout}
B 5 -122.5 -142.5 -117.5 -137.5 {name=INN dir=inout}
B 5 -122.5 -102.5 -117.5 -97.5 {name=FBU dir=inout}
B 5 -122.5 -62.5 -117.5 -57.5 {name=FBD dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CCX dir=inout}
B 5 117.5 -182.5 122.5 -177.5 {name=X dir=inout}
B 5 117.5 -142.5 122.5 -137.5 {name=OUT dir=inout}
B 5 117.5 -102.5 122.5 -97.5 {name=IB dir=inout}
B 5 117.5 -62.5 122.5 -57.5 {name=AVDD dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=AGND dir=inout}
B 5 117.5 17.5 122.5 22.5 {name=OGND dir=inout}
