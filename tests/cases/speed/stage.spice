* one stage of ring A, cut from an extracted ring13 netlist
.subckt ring13 VCTRL VBP VDD VSS
X1 na3__label3xt2 na2__label2xt11 x3_xa_sp__a_9502_8911t5 VDD__label27xt139 sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X2 na3__label3xt0 na2__label2xt7 x3_xa_sn__a_9502_8218t0 VSS__label28xt14 sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.33 as=0.31 ps=2.62 w=1 l=0.15
X3 x3_xa_sp__a_9502_8911t0 vbp__a_2598_11966t105 VDD__label27xt140 VDD__label27xt139 sky130_fd_pr__pfet_01v8 ad=1.98 pd=12.33 as=3.72 ps=24.62 w=12 l=0.15
X4 VSS__label28xt106 VCTRL__label26xt78 x3_xa_sn__a_9502_8218t3 VSS__label28xt105 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.2
X5 TAP3__label38xt1 na3__label3xt12 VDD__label27xt421 VDD__label27xt420 sky130_fd_pr__pfet_01v8 ad=0.6525 pd=5.08 as=0.6525 ps=5.08 w=2.25 l=0.15
Rw1 x3_xa_sp__a_9502_8911n4 x3_xa_sp__a_9502_8911t5 204.273
Rw2 x3_xa_sp__a_9502_8911n4 x3_xa_sp__a_9502_8911t0 41.3645
Rw3 x3_xa_sn__a_9502_8218t0 x3_xa_sn__a_9502_8218t3 94.359
Rw4 na3 na3__label3xt2 219.715
Rw5 na3 na3__label3xt0 160.243
Rw6 na3 na3__label3xt12 792.633
Rw7 VDD VDD__label27xn1 3.2
Rw8 VDD__label27xn1 VDD__label27xt139 12.5
Rw9 VDD__label27xn1 VDD__label27xt140 12.5
Cw1 na3__label3xt2 x3_xa_sp__a_9502_8911n4 7.3e-16
Cw2 VDD__label27xn1 VDD 1e-16
.ends
