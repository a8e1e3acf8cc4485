v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -30 0 -20 {}
L 4 0 20 0 30 {}
P 4 7 0 -20 10 -15 -10 -5 10 5 -10 10 0 15 0 20 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=P dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=M dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=B dir=inout}
L 4 -20 0 -5 0 {}
T {@symname} 15 -10 0 0 0.2 0.2 {}
T {@name} 15 0 0 0 0.2 0.2 {}
