v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Row-end filler of ring13: its devices are shorted to the rails, so LVS drops them} -400 -460 0 0 0.3 0.3 {}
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
