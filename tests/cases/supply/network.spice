* hand-made VDD and VSS networks in the form Magic extracts
.subckt series OUT IN VDD
X1 OUT IN VDD__label1xt1 VDD__label1xt1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rw1 VDD VDD__label1xn0 100
Rw2 VDD__label1xn0 VDD__label1xt1 200
.ends series

.subckt parallel OUT IN VDD
X1 OUT IN VDD__label1xt1 VDD__label1xt1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rw1 VDD VDD__label1xt1 100
Rw2 VDD VDD__label1xt1 300
.ends parallel

.subckt bridge OUT IN VDD
X1 OUT IN VDD__label1xt1 VDD__label1xt1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rw1 VDD VDD__label1xn1 100
Rw2 VDD VDD__label1xn2 200
Rw3 VDD__label1xn1 VDD__label1xt1 300
Rw4 VDD__label1xn2 VDD__label1xt1 400
Rw5 VDD__label1xn1 VDD__label1xn2 500
.ends bridge

.subckt islands OUT IN VDD
X1 OUT IN VDD__label1xt1 VDD__label1xt1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
X2 OUT IN VDD__label1xt9 VDD__label1xt1 sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rw1 VDD VDD__label1xt1 100
Rw2 VDD__label1xn9 VDD__label1xt9 50
.ends islands

.subckt grid TAP0 TAP1 TAP2 VSS
X1 TAP0 na0__label1xt0 VSS__label2xt1 VSS__label2xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 VSS__label2xt2 na1__label3xt0 TAP1 VSS__label2xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 TAP2 na2__label4xt0 VSS__label2xt3 VSS__label2xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 VSS__label2xt4 VSS__label2xt4 VSS__label2xt4 VSS__label2xt0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw1 VSS VSS__label2xt1 100
Rw2 VSS VSS__label2xt2 300
Rw3 VSS VSS__label2xt3 200
Rw4 VSS VSS__label2xt0 10
.ends grid

.subckt shared OUT VCTRL VSS
X1 x0_xa_sn VCTRL VSS__label2xt1 VSS__label2xt0 sky130_fd_pr__nfet_01v8 w=10 l=0.2
X2 x1_xa_sn VCTRL VSS__label2xt2 VSS__label2xt0 sky130_fd_pr__nfet_01v8 w=10 l=0.2
X3 x0_xa_sn OUT x0_xa_sp VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15
Rw1 VSS VSS__label2xn0 10
Rw2 VSS__label2xn0 VSS__label2xt1 20
Rw3 VSS__label2xn0 VSS__label2xt2 40
Rw4 VSS VSS__label2xt0 5
.ends shared
