v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=IN dir=in}
B 5 37.5 -42.5 42.5 -37.5 {name=OUT dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=VCTRL dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=VBP dir=inout}
B 5 -42.5 37.5 -37.5 42.5 {name=VDD dir=inout}
B 5 -12.5 37.5 -7.5 42.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
T {VCTRL} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {VBP} 55 -6 0 1 0.2 0.2 {}
L 4 -40 20 -40 40 {}
T {VDD} -44 15 3 0 0.2 0.2 {}
L 4 -10 20 -10 40 {}
T {VSS} -14 15 3 0 0.2 0.2 {}
L 4 -40 -40 -40 -20 {}
T {IN} -36 -16 0 0 0.2 0.2 {}
L 4 40 -40 40 -20 {}
T {OUT} 36 -16 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.3 0.3 {}
T {@name} -60 -55 0 0 0.2 0.2 {}
