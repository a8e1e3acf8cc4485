v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=AVDD dir=inout}
L 4 0 -120 0 -100 {}
T {AVDD} 5 -115 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=AGND dir=inout}
L 4 0 120 0 100 {}
T {AGND} 5 100 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EAO dir=inout}
L 4 -100 -20 -80 -20 {}
T {EAO} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VGL dir=inout}
L 4 -100 20 -80 20 {}
T {VGL} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VBP dir=inout}
L 4 80 -60 100 -60 {}
T {VBP} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VBC dir=inout}
L 4 80 -20 100 -20 {}
T {VBC} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=IBS dir=inout}
L 4 80 20 100 20 {}
T {IBS} 75 14 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=IBR dir=inout}
L 4 80 60 100 60 {}
T {IBR} 75 54 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VS dir=inout}
L 4 -100 60 -80 60 {}
T {VS} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSR dir=inout}
L 4 -100 80 -80 80 {}
T {VSR} -75 74 0 0 0.15 0.15 {}
T {@symname} -70 -90 0 0 0.2 0.2 {}
T {@name} -70 70 0 0 0.2 0.2 {}
