v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 -570 0 0 {name=p2 lab=OUT}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=VCTRL}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPS
L=0.15
W=60
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -430 220 -450 {lab=VDD}
C {devices/lab_pin.sym} 220 -450 3 1 {name=l1 lab=VDD}
N 180 -400 150 -400 {lab=VBP}
C {devices/lab_pin.sym} 150 -400 0 0 {name=l2 lab=VBP}
N 220 -400 250 -400 {lab=VDD}
C {devices/lab_pin.sym} 250 -400 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPW
L=0.15
W=5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 -300 250 -300 {lab=VDD}
C {devices/lab_pin.sym} 250 -300 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MNW
L=0.15
W=2.5
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -200 250 -200 {lab=VSS}
C {devices/lab_pin.sym} 250 -200 0 1 {name=l5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNS
L=0.2
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 220 -70 220 -50 {lab=VSS}
C {devices/lab_pin.sym} 220 -50 1 1 {name=l6 lab=VSS}
N 180 -100 150 -100 {lab=VCTRL}
C {devices/lab_pin.sym} 150 -100 0 0 {name=l7 lab=VCTRL}
N 220 -100 250 -100 {lab=VSS}
C {devices/lab_pin.sym} 250 -100 0 1 {name=l8 lab=VSS}
N 220 -370 220 -350 {lab=SP}
N 220 -350 220 -330 {lab=SP}
N 220 -350 260 -350 {lab=SP}
C {devices/lab_pin.sym} 260 -350 0 1 {name=l9 lab=SP}
N 220 -170 220 -150 {lab=SN}
N 220 -150 220 -130 {lab=SN}
N 220 -150 260 -150 {lab=SN}
C {devices/lab_pin.sym} 260 -150 0 1 {name=l10 lab=SN}
N 220 -270 220 -250 {lab=OUT}
N 220 -250 220 -230 {lab=OUT}
N 220 -250 300 -250 {lab=OUT}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l11 lab=OUT}
N 180 -300 140 -300 {lab=IN}
N 180 -200 140 -200 {lab=IN}
N 140 -300 140 -250 {lab=IN}
N 140 -250 140 -200 {lab=IN}
N 140 -250 80 -250 {lab=IN}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l12 lab=IN}
