* dfxtp_1 divide-by-two clocked by ideal pulses, first to the rail and then to 0.5 V
.lib @LIB@ tt
.include @CELLS@

VDD vdd 0 1.8
VTAP tap0 0 PULSE(0 1.8 0 20p 20p 980p 2n)

* TAP0 falls at 1 ns, and the clock rises 50 ps later
VCLK pllclk 0 PULSE(0 1.8 1.05n 20p 20p 930p 2n)
xdiv pllclk divd 0 0 vdd vdd divq sky130_fd_sc_hd__dfxtp_1
xinv divq 0 0 vdd vdd divd sky130_fd_sc_hd__inv_1

.control
set wr_singlescale
set wr_vecnames
tran 5p 8n
wrdata divider_full.txt v(vdd) v(tap0) v(pllclk) v(divq)
alter @vclk[pulse] = [ 0 0.5 1.05n 20p 20p 930p 2n ]
tran 5p 8n
wrdata divider_weak.txt v(vdd) v(tap0) v(pllclk) v(divq)
.endc
.end
