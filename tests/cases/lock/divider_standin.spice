* STAND-INS FOR THE KIT'S DIVIDER CELLS
* The master follows D while CLK is low and the slave takes the master while CLK is
* high. The slave starts low, because the loop through D has its only operating
* point at mid-rail.
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
Smaster D master VPWR CLK standin_latch
Cmaster master VGND 2f
Sslave master slave CLK VGND standin_latch
Cslave slave VGND 2f
Vstart start VGND PWL(0 1.8 10p 1.8 20p 0)
Sstart slave VGND start VGND standin_latch
Bq Q VGND V = v(VPWR,VGND) / 2 * (1 + tanh(20 * (v(slave,VGND) - v(VPWR,VGND) / 2)))
.model standin_latch sw vt=0.9 vh=0.1 ron=1k roff=1e12
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
By Y VGND V = v(VPWR,VGND) - v(A,VGND)
.ends
