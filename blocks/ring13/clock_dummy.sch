v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Row-end filler beside stage 0 of ring13. Its outer devices are shorted to the rails, so LVS drops them, and it holds the two-inverter driver of PLLCLK} -400 -460 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -660 0 0 {name=p5 lab=IN}
C {devices/opin.sym} -400 -630 0 0 {name=p6 lab=OUT}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=VCTRL}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=VBP}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPWD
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
C {devices/lab_pin.sym} 220 -330 0 0 {name=lMPWD0 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=lMPWD1 lab=VDD}
C {devices/lab_pin.sym} 220 -270 0 0 {name=lMPWD2 lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 0 {name=lMPWD3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MNWD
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
C {devices/lab_pin.sym} 220 -130 0 0 {name=lMNWD0 lab=VSS}
C {devices/lab_pin.sym} 180 -100 0 0 {name=lMNWD1 lab=VSS}
C {devices/lab_pin.sym} 220 -70 0 0 {name=lMNWD2 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 0 {name=lMNWD3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MPCD
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 520 -330 0 0 {name=lMPCD0 lab=VDD}
C {devices/lab_pin.sym} 480 -300 0 0 {name=lMPCD1 lab=VDD}
C {devices/lab_pin.sym} 520 -270 0 0 {name=lMPCD2 lab=VDD}
C {devices/lab_pin.sym} 520 -300 0 0 {name=lMPCD3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=MNCD
L=0.15
W=0.42
nf=1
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
C {devices/lab_pin.sym} 520 -130 0 0 {name=lMNCD0 lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 0 {name=lMNCD1 lab=VSS}
C {devices/lab_pin.sym} 520 -70 0 0 {name=lMNCD2 lab=VSS}
C {devices/lab_pin.sym} 520 -100 0 0 {name=lMNCD3 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPK1
L=0.15
W=1.26
nf=1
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
C {devices/lab_pin.sym} 820 -330 0 0 {name=lMPK10 lab=VDD}
C {devices/lab_pin.sym} 780 -300 0 0 {name=lMPK11 lab=IN}
C {devices/lab_pin.sym} 820 -270 0 0 {name=lMPK12 lab=CKN}
C {devices/lab_pin.sym} 820 -300 0 0 {name=lMPK13 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNK1
L=0.15
W=0.64
nf=1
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
C {devices/lab_pin.sym} 820 -130 0 0 {name=lMNK10 lab=CKN}
C {devices/lab_pin.sym} 780 -100 0 0 {name=lMNK11 lab=IN}
C {devices/lab_pin.sym} 820 -70 0 0 {name=lMNK12 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 0 {name=lMNK13 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MPK2
L=0.15
W=4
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
C {devices/lab_pin.sym} 1120 -330 0 0 {name=lMPK20 lab=VDD}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=lMPK21 lab=CKN}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=lMPK22 lab=OUT}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=lMPK23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MNK2
L=0.15
W=2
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
C {devices/lab_pin.sym} 1120 -130 0 0 {name=lMNK20 lab=OUT}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=lMNK21 lab=CKN}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=lMNK22 lab=VSS}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=lMNK23 lab=VSS}
