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
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -42.5 37.5 -37.5 42.5 {name=VCTRL dir=in}
B 5 -12.5 37.5 -7.5 42.5 {name=VBP dir=in}
B 5 17.5 37.5 22.5 42.5 {name=VDD dir=inout}
B 5 47.5 37.5 52.5 42.5 {name=VSS dir=inout}
L 4 -80 0 -60 0 {}
T {IN} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {OUT} 55 -6 0 1 0.2 0.2 {}
L 4 -40 20 -40 40 {}
T {VCTRL} -44 15 3 0 0.2 0.2 {}
L 4 -10 20 -10 40 {}
T {VBP} -14 15 3 0 0.2 0.2 {}
L 4 20 20 20 40 {}
T {VDD} 16 15 3 0 0.2 0.2 {}
L 4 50 20 50 40 {}
T {VSS} 46 15 3 0 0.2 0.2 {}
T {@symname} -60 -50 0 0 0.3 0.3 {}
T {@name} -60 -35 0 0 0.2 0.2 {}
