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
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=INA dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INB dir=in}
B 5 77.5 -52.5 82.5 -47.5 {name=OUTA dir=out}
B 5 77.5 -32.5 82.5 -27.5 {name=OUTB dir=out}
B 5 77.5 -12.5 82.5 -7.5 {name=TAPA dir=out}
B 5 77.5 7.5 82.5 12.5 {name=TAPB dir=out}
B 5 77.5 27.5 82.5 32.5 {name=CKA dir=out}
B 5 77.5 47.5 82.5 52.5 {name=CKB dir=out}
B 5 -42.5 87.5 -37.5 92.5 {name=VCTRL dir=in}
B 5 -12.5 87.5 -7.5 92.5 {name=VBP dir=in}
B 5 17.5 87.5 22.5 92.5 {name=VDD dir=inout}
B 5 47.5 87.5 52.5 92.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {INA} -55 -56 0 0 0.2 0.2 {}
L 4 -80 -30 -60 -30 {}
T {INB} -55 -36 0 0 0.2 0.2 {}
L 4 60 -50 80 -50 {}
T {OUTA} 55 -56 0 1 0.2 0.2 {}
L 4 60 -30 80 -30 {}
T {OUTB} 55 -36 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
T {TAPA} 55 -16 0 1 0.2 0.2 {}
L 4 60 10 80 10 {}
T {TAPB} 55 4 0 1 0.2 0.2 {}
L 4 60 30 80 30 {}
T {CKA} 55 24 0 1 0.2 0.2 {}
L 4 60 50 80 50 {}
T {CKB} 55 44 0 1 0.2 0.2 {}
L 4 -40 70 -40 90 {}
T {VCTRL} -44 65 3 0 0.2 0.2 {}
L 4 -10 70 -10 90 {}
T {VBP} -14 65 3 0 0.2 0.2 {}
L 4 20 70 20 90 {}
T {VDD} 16 65 3 0 0.2 0.2 {}
L 4 50 70 50 90 {}
T {VSS} 46 65 3 0 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.3 0.3 {}
T {@name} -60 -85 0 0 0.2 0.2 {}
