.subckt ring13 VCTRL TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12
+ TAPB0 TAPB1 TAPB2 TAPB3 TAPB4 TAPB5 TAPB6 TAPB7 TAPB8 TAPB9 TAPB10 TAPB11 TAPB12 PLLCLK VDD VSS
* BIAS
Bbias drive VSS V = v(VDD,VSS) - v(VCTRL,VSS)
Rbias drive VBP 10k
Cbias VBP VSS 0.3p
Ikick VSS VBP PULSE(0 {standin_kick * 0.3p / 0.5n} 0 10p 10p 0.49n 1)
Ioffset VBP VSS PWL(0 0 10p {standin_offset / 10k})
* PHASE
Bphase VSS phase I = (time > 0) * (v(VDD,VBP) < standin_stall ? 0 :
+ min(standin_fmax, max(0, 500e6 + standin_gain * (v(VDD,VBP) - standin_lock))))
Cphase phase VSS 1
Rphase phase VSS 1e15
* LOADS OF THE PORTS AND INNER NETS
RNA0 NA0 VSS 1k
RNB0 NB0 VSS 1k
BCLK PLLCLK VSS V = v(VDD,VSS) - v(TAP0,VSS)
Rload VDD VSS 1.8k
* START THAT FAILS ABOVE standin_fail_above
Bfail fail VSS V = (v(VCTRL,VSS) > standin_fail_above) * (1 + v(fail) * v(fail))
Rfail fail VSS 1k
* TAP LINES IN THE ORDER OF THE SINGLE-EDGE MODE
BTAP0 TAP0 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.019231))))
BTAPB1 TAPB1 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.057692))))
BTAP2 TAP2 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.096154))))
BTAPB3 TAPB3 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.134615))))
BTAP4 TAP4 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.173077))))
BTAPB5 TAPB5 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.211538))))
BTAP6 TAP6 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.250000))))
BTAPB7 TAPB7 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.288462))))
BTAP8 TAP8 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.326923))))
BTAPB9 TAPB9 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.365385))))
BTAP10 TAP10 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.403846))))
BTAPB11 TAPB11 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.442308))))
BTAP12 TAP12 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.480769))))
BTAPB0 TAPB0 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.519231))))
BTAP1 TAP1 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.557692))))
BTAPB2 TAPB2 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.596154))))
BTAP3 TAP3 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.634615))))
BTAPB4 TAPB4 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.673077))))
BTAP5 TAP5 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.711538))))
BTAPB6 TAPB6 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.750000))))
BTAP7 TAP7 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.788462))))
BTAPB8 TAPB8 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.826923))))
BTAP9 TAP9 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.865385))))
BTAPB10 TAPB10 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.903846))))
BTAP11 TAP11 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.942308))))
BTAPB12 TAPB12 VSS V = v(VDD,VSS) / 2 * (1 + tanh(8 * sin(2 * pi * (v(phase) - 0.980769))))
.ends
