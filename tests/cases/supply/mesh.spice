* VDD and VSS meshes around one load, in the form Magic extracts
.subckt mesh VDD VSS DROP
Iload VDD__label1xt3 VSS__label2xt1 1m
Edrop DROP VSS VDD VDD__label1xt3 1
Rw1 VDD VDD__label1xn0 10
Rw2 VDD__label1xn0 VDD__label1xt3 20
Rw3 VDD__label1xn0 VDD__label1xt3 30
Rw4 VDD VDD__label1xt4 50
Rw5 VSS VSS__label2xt1 5
Rw6 DROP DROP__label3xt0 7
Cw1 VDD__label1xn0 VSS__label2xt1 1e-15
Cw2 VDD VDD__label1xt4 2e-16
Cw3 DROP__label3xt0 VDD__label1xt4 3e-16
Cw4 vdd__label1xt3 VSS 1e-16
.ends mesh
