v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Ring nodes NAi and NBi are OUTA and OUTB of cell i, as labelled in the layout} -400 -1040 0 0 0.3 0.3 {}
T {Top row: dummy, cells 0 to 6, dummy. Bottom row, rotated: dummy, cells 12 to 7, dummy} -400 -1010 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -960 0 0 {name=p1 lab=VCTRL}
C {devices/opin.sym} -400 -930 0 0 {name=p2 lab=TAP0}
C {devices/opin.sym} -400 -900 0 0 {name=p3 lab=TAP1}
C {devices/opin.sym} -400 -870 0 0 {name=p4 lab=TAP2}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=TAP3}
C {devices/opin.sym} -400 -810 0 0 {name=p6 lab=TAP4}
C {devices/opin.sym} -400 -780 0 0 {name=p7 lab=TAP5}
C {devices/opin.sym} -400 -750 0 0 {name=p8 lab=TAP6}
C {devices/opin.sym} -400 -720 0 0 {name=p9 lab=TAP7}
C {devices/opin.sym} -400 -690 0 0 {name=p10 lab=TAP8}
C {devices/opin.sym} -400 -660 0 0 {name=p11 lab=TAP9}
C {devices/opin.sym} -400 -630 0 0 {name=p12 lab=TAP10}
C {devices/opin.sym} -400 -600 0 0 {name=p13 lab=TAP11}
C {devices/opin.sym} -400 -570 0 0 {name=p14 lab=TAP12}
C {devices/opin.sym} -400 -540 0 0 {name=p15 lab=TAPB0}
C {devices/opin.sym} -400 -510 0 0 {name=p16 lab=TAPB1}
C {devices/opin.sym} -400 -480 0 0 {name=p17 lab=TAPB2}
C {devices/opin.sym} -400 -450 0 0 {name=p18 lab=TAPB3}
C {devices/opin.sym} -400 -420 0 0 {name=p19 lab=TAPB4}
C {devices/opin.sym} -400 -390 0 0 {name=p20 lab=TAPB5}
C {devices/opin.sym} -400 -360 0 0 {name=p21 lab=TAPB6}
C {devices/opin.sym} -400 -330 0 0 {name=p22 lab=TAPB7}
C {devices/opin.sym} -400 -300 0 0 {name=p23 lab=TAPB8}
C {devices/opin.sym} -400 -270 0 0 {name=p24 lab=TAPB9}
C {devices/opin.sym} -400 -240 0 0 {name=p25 lab=TAPB10}
C {devices/opin.sym} -400 -210 0 0 {name=p26 lab=TAPB11}
C {devices/opin.sym} -400 -180 0 0 {name=p27 lab=TAPB12}
C {devices/opin.sym} -400 -150 0 0 {name=p28 lab=PLLCLK}
C {devices/iopin.sym} -400 -120 0 0 {name=p29 lab=VDD}
C {devices/iopin.sym} -400 -90 0 0 {name=p30 lab=VSS}
C {blocks/ring13/delay_cell.sym} 300 -600 0 0 {name=X0}
N 220 -650 190 -650 {lab=NA12}
C {devices/lab_pin.sym} 190 -650 0 0 {name=l1 lab=NA12}
N 220 -630 190 -630 {lab=NB12}
C {devices/lab_pin.sym} 190 -630 0 0 {name=l2 lab=NB12}
N 380 -650 410 -650 {lab=NA0}
C {devices/lab_pin.sym} 410 -650 0 1 {name=l3 lab=NA0}
N 380 -630 410 -630 {lab=NB0}
C {devices/lab_pin.sym} 410 -630 0 1 {name=l4 lab=NB0}
N 380 -610 410 -610 {lab=TAP0}
C {devices/lab_pin.sym} 410 -610 0 1 {name=l5 lab=TAP0}
N 380 -590 410 -590 {lab=TAPB0}
C {devices/lab_pin.sym} 410 -590 0 1 {name=l6 lab=TAPB0}
N 380 -570 410 -570 {lab=CKA0}
C {devices/lab_pin.sym} 410 -570 0 1 {name=l7 lab=CKA0}
N 380 -550 410 -550 {lab=CKB0}
C {devices/lab_pin.sym} 410 -550 0 1 {name=l8 lab=CKB0}
N 260 -510 260 -480 {lab=VCTRL}
C {devices/lab_pin.sym} 260 -480 1 1 {name=l9 lab=VCTRL}
N 290 -510 290 -480 {lab=VBP}
C {devices/lab_pin.sym} 290 -480 1 1 {name=l10 lab=VBP}
N 320 -510 320 -480 {lab=VDD}
C {devices/lab_pin.sym} 320 -480 1 1 {name=l11 lab=VDD}
N 350 -510 350 -480 {lab=VSS}
C {devices/lab_pin.sym} 350 -480 1 1 {name=l12 lab=VSS}
C {blocks/ring13/delay_cell.sym} 700 -600 0 0 {name=X1}
N 620 -650 590 -650 {lab=NA0}
C {devices/lab_pin.sym} 590 -650 0 0 {name=l13 lab=NA0}
N 620 -630 590 -630 {lab=NB0}
C {devices/lab_pin.sym} 590 -630 0 0 {name=l14 lab=NB0}
N 780 -650 810 -650 {lab=NA1}
C {devices/lab_pin.sym} 810 -650 0 1 {name=l15 lab=NA1}
N 780 -630 810 -630 {lab=NB1}
C {devices/lab_pin.sym} 810 -630 0 1 {name=l16 lab=NB1}
N 780 -610 810 -610 {lab=TAP1}
C {devices/lab_pin.sym} 810 -610 0 1 {name=l17 lab=TAP1}
N 780 -590 810 -590 {lab=TAPB1}
C {devices/lab_pin.sym} 810 -590 0 1 {name=l18 lab=TAPB1}
N 780 -570 810 -570 {lab=CKA1}
C {devices/lab_pin.sym} 810 -570 0 1 {name=l19 lab=CKA1}
N 780 -550 810 -550 {lab=CKB1}
C {devices/lab_pin.sym} 810 -550 0 1 {name=l20 lab=CKB1}
N 660 -510 660 -480 {lab=VCTRL}
C {devices/lab_pin.sym} 660 -480 1 1 {name=l21 lab=VCTRL}
N 690 -510 690 -480 {lab=VBP}
C {devices/lab_pin.sym} 690 -480 1 1 {name=l22 lab=VBP}
N 720 -510 720 -480 {lab=VDD}
C {devices/lab_pin.sym} 720 -480 1 1 {name=l23 lab=VDD}
N 750 -510 750 -480 {lab=VSS}
C {devices/lab_pin.sym} 750 -480 1 1 {name=l24 lab=VSS}
C {blocks/ring13/delay_cell.sym} 1100 -600 0 0 {name=X2}
N 1020 -650 990 -650 {lab=NA1}
C {devices/lab_pin.sym} 990 -650 0 0 {name=l25 lab=NA1}
N 1020 -630 990 -630 {lab=NB1}
C {devices/lab_pin.sym} 990 -630 0 0 {name=l26 lab=NB1}
N 1180 -650 1210 -650 {lab=NA2}
C {devices/lab_pin.sym} 1210 -650 0 1 {name=l27 lab=NA2}
N 1180 -630 1210 -630 {lab=NB2}
C {devices/lab_pin.sym} 1210 -630 0 1 {name=l28 lab=NB2}
N 1180 -610 1210 -610 {lab=TAP2}
C {devices/lab_pin.sym} 1210 -610 0 1 {name=l29 lab=TAP2}
N 1180 -590 1210 -590 {lab=TAPB2}
C {devices/lab_pin.sym} 1210 -590 0 1 {name=l30 lab=TAPB2}
N 1180 -570 1210 -570 {lab=CKA2}
C {devices/lab_pin.sym} 1210 -570 0 1 {name=l31 lab=CKA2}
N 1180 -550 1210 -550 {lab=CKB2}
C {devices/lab_pin.sym} 1210 -550 0 1 {name=l32 lab=CKB2}
N 1060 -510 1060 -480 {lab=VCTRL}
C {devices/lab_pin.sym} 1060 -480 1 1 {name=l33 lab=VCTRL}
N 1090 -510 1090 -480 {lab=VBP}
C {devices/lab_pin.sym} 1090 -480 1 1 {name=l34 lab=VBP}
N 1120 -510 1120 -480 {lab=VDD}
C {devices/lab_pin.sym} 1120 -480 1 1 {name=l35 lab=VDD}
N 1150 -510 1150 -480 {lab=VSS}
C {devices/lab_pin.sym} 1150 -480 1 1 {name=l36 lab=VSS}
C {blocks/ring13/delay_cell.sym} 1500 -600 0 0 {name=X3}
N 1420 -650 1390 -650 {lab=NA2}
C {devices/lab_pin.sym} 1390 -650 0 0 {name=l37 lab=NA2}
N 1420 -630 1390 -630 {lab=NB2}
C {devices/lab_pin.sym} 1390 -630 0 0 {name=l38 lab=NB2}
N 1580 -650 1610 -650 {lab=NA3}
C {devices/lab_pin.sym} 1610 -650 0 1 {name=l39 lab=NA3}
N 1580 -630 1610 -630 {lab=NB3}
C {devices/lab_pin.sym} 1610 -630 0 1 {name=l40 lab=NB3}
N 1580 -610 1610 -610 {lab=TAP3}
C {devices/lab_pin.sym} 1610 -610 0 1 {name=l41 lab=TAP3}
N 1580 -590 1610 -590 {lab=TAPB3}
C {devices/lab_pin.sym} 1610 -590 0 1 {name=l42 lab=TAPB3}
N 1580 -570 1610 -570 {lab=CKA3}
C {devices/lab_pin.sym} 1610 -570 0 1 {name=l43 lab=CKA3}
N 1580 -550 1610 -550 {lab=CKB3}
C {devices/lab_pin.sym} 1610 -550 0 1 {name=l44 lab=CKB3}
N 1460 -510 1460 -480 {lab=VCTRL}
C {devices/lab_pin.sym} 1460 -480 1 1 {name=l45 lab=VCTRL}
N 1490 -510 1490 -480 {lab=VBP}
C {devices/lab_pin.sym} 1490 -480 1 1 {name=l46 lab=VBP}
N 1520 -510 1520 -480 {lab=VDD}
C {devices/lab_pin.sym} 1520 -480 1 1 {name=l47 lab=VDD}
N 1550 -510 1550 -480 {lab=VSS}
C {devices/lab_pin.sym} 1550 -480 1 1 {name=l48 lab=VSS}
C {blocks/ring13/delay_cell.sym} 1900 -600 0 0 {name=X4}
N 1820 -650 1790 -650 {lab=NA3}
C {devices/lab_pin.sym} 1790 -650 0 0 {name=l49 lab=NA3}
N 1820 -630 1790 -630 {lab=NB3}
C {devices/lab_pin.sym} 1790 -630 0 0 {name=l50 lab=NB3}
N 1980 -650 2010 -650 {lab=NA4}
C {devices/lab_pin.sym} 2010 -650 0 1 {name=l51 lab=NA4}
N 1980 -630 2010 -630 {lab=NB4}
C {devices/lab_pin.sym} 2010 -630 0 1 {name=l52 lab=NB4}
N 1980 -610 2010 -610 {lab=TAP4}
C {devices/lab_pin.sym} 2010 -610 0 1 {name=l53 lab=TAP4}
N 1980 -590 2010 -590 {lab=TAPB4}
C {devices/lab_pin.sym} 2010 -590 0 1 {name=l54 lab=TAPB4}
N 1980 -570 2010 -570 {lab=CKA4}
C {devices/lab_pin.sym} 2010 -570 0 1 {name=l55 lab=CKA4}
N 1980 -550 2010 -550 {lab=CKB4}
C {devices/lab_pin.sym} 2010 -550 0 1 {name=l56 lab=CKB4}
N 1860 -510 1860 -480 {lab=VCTRL}
C {devices/lab_pin.sym} 1860 -480 1 1 {name=l57 lab=VCTRL}
N 1890 -510 1890 -480 {lab=VBP}
C {devices/lab_pin.sym} 1890 -480 1 1 {name=l58 lab=VBP}
N 1920 -510 1920 -480 {lab=VDD}
C {devices/lab_pin.sym} 1920 -480 1 1 {name=l59 lab=VDD}
N 1950 -510 1950 -480 {lab=VSS}
C {devices/lab_pin.sym} 1950 -480 1 1 {name=l60 lab=VSS}
C {blocks/ring13/delay_cell.sym} 2300 -600 0 0 {name=X5}
N 2220 -650 2190 -650 {lab=NA4}
C {devices/lab_pin.sym} 2190 -650 0 0 {name=l61 lab=NA4}
N 2220 -630 2190 -630 {lab=NB4}
C {devices/lab_pin.sym} 2190 -630 0 0 {name=l62 lab=NB4}
N 2380 -650 2410 -650 {lab=NA5}
C {devices/lab_pin.sym} 2410 -650 0 1 {name=l63 lab=NA5}
N 2380 -630 2410 -630 {lab=NB5}
C {devices/lab_pin.sym} 2410 -630 0 1 {name=l64 lab=NB5}
N 2380 -610 2410 -610 {lab=TAP5}
C {devices/lab_pin.sym} 2410 -610 0 1 {name=l65 lab=TAP5}
N 2380 -590 2410 -590 {lab=TAPB5}
C {devices/lab_pin.sym} 2410 -590 0 1 {name=l66 lab=TAPB5}
N 2380 -570 2410 -570 {lab=CKA5}
C {devices/lab_pin.sym} 2410 -570 0 1 {name=l67 lab=CKA5}
N 2380 -550 2410 -550 {lab=CKB5}
C {devices/lab_pin.sym} 2410 -550 0 1 {name=l68 lab=CKB5}
N 2260 -510 2260 -480 {lab=VCTRL}
C {devices/lab_pin.sym} 2260 -480 1 1 {name=l69 lab=VCTRL}
N 2290 -510 2290 -480 {lab=VBP}
C {devices/lab_pin.sym} 2290 -480 1 1 {name=l70 lab=VBP}
N 2320 -510 2320 -480 {lab=VDD}
C {devices/lab_pin.sym} 2320 -480 1 1 {name=l71 lab=VDD}
N 2350 -510 2350 -480 {lab=VSS}
C {devices/lab_pin.sym} 2350 -480 1 1 {name=l72 lab=VSS}
C {blocks/ring13/delay_cell.sym} 2700 -600 0 0 {name=X6}
N 2620 -650 2590 -650 {lab=NA5}
C {devices/lab_pin.sym} 2590 -650 0 0 {name=l73 lab=NA5}
N 2620 -630 2590 -630 {lab=NB5}
C {devices/lab_pin.sym} 2590 -630 0 0 {name=l74 lab=NB5}
N 2780 -650 2810 -650 {lab=NA6}
C {devices/lab_pin.sym} 2810 -650 0 1 {name=l75 lab=NA6}
N 2780 -630 2810 -630 {lab=NB6}
C {devices/lab_pin.sym} 2810 -630 0 1 {name=l76 lab=NB6}
N 2780 -610 2810 -610 {lab=TAP6}
C {devices/lab_pin.sym} 2810 -610 0 1 {name=l77 lab=TAP6}
N 2780 -590 2810 -590 {lab=TAPB6}
C {devices/lab_pin.sym} 2810 -590 0 1 {name=l78 lab=TAPB6}
N 2780 -570 2810 -570 {lab=CKA6}
C {devices/lab_pin.sym} 2810 -570 0 1 {name=l79 lab=CKA6}
N 2780 -550 2810 -550 {lab=CKB6}
C {devices/lab_pin.sym} 2810 -550 0 1 {name=l80 lab=CKB6}
N 2660 -510 2660 -480 {lab=VCTRL}
C {devices/lab_pin.sym} 2660 -480 1 1 {name=l81 lab=VCTRL}
N 2690 -510 2690 -480 {lab=VBP}
C {devices/lab_pin.sym} 2690 -480 1 1 {name=l82 lab=VBP}
N 2720 -510 2720 -480 {lab=VDD}
C {devices/lab_pin.sym} 2720 -480 1 1 {name=l83 lab=VDD}
N 2750 -510 2750 -480 {lab=VSS}
C {devices/lab_pin.sym} 2750 -480 1 1 {name=l84 lab=VSS}
C {blocks/ring13/delay_cell.sym} 2700 -200 0 0 {name=X7}
N 2620 -250 2590 -250 {lab=NA6}
C {devices/lab_pin.sym} 2590 -250 0 0 {name=l85 lab=NA6}
N 2620 -230 2590 -230 {lab=NB6}
C {devices/lab_pin.sym} 2590 -230 0 0 {name=l86 lab=NB6}
N 2780 -250 2810 -250 {lab=NA7}
C {devices/lab_pin.sym} 2810 -250 0 1 {name=l87 lab=NA7}
N 2780 -230 2810 -230 {lab=NB7}
C {devices/lab_pin.sym} 2810 -230 0 1 {name=l88 lab=NB7}
N 2780 -210 2810 -210 {lab=TAP7}
C {devices/lab_pin.sym} 2810 -210 0 1 {name=l89 lab=TAP7}
N 2780 -190 2810 -190 {lab=TAPB7}
C {devices/lab_pin.sym} 2810 -190 0 1 {name=l90 lab=TAPB7}
N 2780 -170 2810 -170 {lab=CKA7}
C {devices/lab_pin.sym} 2810 -170 0 1 {name=l91 lab=CKA7}
N 2780 -150 2810 -150 {lab=CKB7}
C {devices/lab_pin.sym} 2810 -150 0 1 {name=l92 lab=CKB7}
N 2660 -110 2660 -80 {lab=VCTRL}
C {devices/lab_pin.sym} 2660 -80 1 1 {name=l93 lab=VCTRL}
N 2690 -110 2690 -80 {lab=VBP}
C {devices/lab_pin.sym} 2690 -80 1 1 {name=l94 lab=VBP}
N 2720 -110 2720 -80 {lab=VDD}
C {devices/lab_pin.sym} 2720 -80 1 1 {name=l95 lab=VDD}
N 2750 -110 2750 -80 {lab=VSS}
C {devices/lab_pin.sym} 2750 -80 1 1 {name=l96 lab=VSS}
C {blocks/ring13/delay_cell.sym} 2300 -200 0 0 {name=X8}
N 2220 -250 2190 -250 {lab=NA7}
C {devices/lab_pin.sym} 2190 -250 0 0 {name=l97 lab=NA7}
N 2220 -230 2190 -230 {lab=NB7}
C {devices/lab_pin.sym} 2190 -230 0 0 {name=l98 lab=NB7}
N 2380 -250 2410 -250 {lab=NA8}
C {devices/lab_pin.sym} 2410 -250 0 1 {name=l99 lab=NA8}
N 2380 -230 2410 -230 {lab=NB8}
C {devices/lab_pin.sym} 2410 -230 0 1 {name=l100 lab=NB8}
N 2380 -210 2410 -210 {lab=TAP8}
C {devices/lab_pin.sym} 2410 -210 0 1 {name=l101 lab=TAP8}
N 2380 -190 2410 -190 {lab=TAPB8}
C {devices/lab_pin.sym} 2410 -190 0 1 {name=l102 lab=TAPB8}
N 2380 -170 2410 -170 {lab=CKA8}
C {devices/lab_pin.sym} 2410 -170 0 1 {name=l103 lab=CKA8}
N 2380 -150 2410 -150 {lab=CKB8}
C {devices/lab_pin.sym} 2410 -150 0 1 {name=l104 lab=CKB8}
N 2260 -110 2260 -80 {lab=VCTRL}
C {devices/lab_pin.sym} 2260 -80 1 1 {name=l105 lab=VCTRL}
N 2290 -110 2290 -80 {lab=VBP}
C {devices/lab_pin.sym} 2290 -80 1 1 {name=l106 lab=VBP}
N 2320 -110 2320 -80 {lab=VDD}
C {devices/lab_pin.sym} 2320 -80 1 1 {name=l107 lab=VDD}
N 2350 -110 2350 -80 {lab=VSS}
C {devices/lab_pin.sym} 2350 -80 1 1 {name=l108 lab=VSS}
C {blocks/ring13/delay_cell.sym} 1900 -200 0 0 {name=X9}
N 1820 -250 1790 -250 {lab=NA8}
C {devices/lab_pin.sym} 1790 -250 0 0 {name=l109 lab=NA8}
N 1820 -230 1790 -230 {lab=NB8}
C {devices/lab_pin.sym} 1790 -230 0 0 {name=l110 lab=NB8}
N 1980 -250 2010 -250 {lab=NA9}
C {devices/lab_pin.sym} 2010 -250 0 1 {name=l111 lab=NA9}
N 1980 -230 2010 -230 {lab=NB9}
C {devices/lab_pin.sym} 2010 -230 0 1 {name=l112 lab=NB9}
N 1980 -210 2010 -210 {lab=TAP9}
C {devices/lab_pin.sym} 2010 -210 0 1 {name=l113 lab=TAP9}
N 1980 -190 2010 -190 {lab=TAPB9}
C {devices/lab_pin.sym} 2010 -190 0 1 {name=l114 lab=TAPB9}
N 1980 -170 2010 -170 {lab=CKA9}
C {devices/lab_pin.sym} 2010 -170 0 1 {name=l115 lab=CKA9}
N 1980 -150 2010 -150 {lab=CKB9}
C {devices/lab_pin.sym} 2010 -150 0 1 {name=l116 lab=CKB9}
N 1860 -110 1860 -80 {lab=VCTRL}
C {devices/lab_pin.sym} 1860 -80 1 1 {name=l117 lab=VCTRL}
N 1890 -110 1890 -80 {lab=VBP}
C {devices/lab_pin.sym} 1890 -80 1 1 {name=l118 lab=VBP}
N 1920 -110 1920 -80 {lab=VDD}
C {devices/lab_pin.sym} 1920 -80 1 1 {name=l119 lab=VDD}
N 1950 -110 1950 -80 {lab=VSS}
C {devices/lab_pin.sym} 1950 -80 1 1 {name=l120 lab=VSS}
C {blocks/ring13/delay_cell.sym} 1500 -200 0 0 {name=X10}
N 1420 -250 1390 -250 {lab=NA9}
C {devices/lab_pin.sym} 1390 -250 0 0 {name=l121 lab=NA9}
N 1420 -230 1390 -230 {lab=NB9}
C {devices/lab_pin.sym} 1390 -230 0 0 {name=l122 lab=NB9}
N 1580 -250 1610 -250 {lab=NA10}
C {devices/lab_pin.sym} 1610 -250 0 1 {name=l123 lab=NA10}
N 1580 -230 1610 -230 {lab=NB10}
C {devices/lab_pin.sym} 1610 -230 0 1 {name=l124 lab=NB10}
N 1580 -210 1610 -210 {lab=TAP10}
C {devices/lab_pin.sym} 1610 -210 0 1 {name=l125 lab=TAP10}
N 1580 -190 1610 -190 {lab=TAPB10}
C {devices/lab_pin.sym} 1610 -190 0 1 {name=l126 lab=TAPB10}
N 1580 -170 1610 -170 {lab=CKA10}
C {devices/lab_pin.sym} 1610 -170 0 1 {name=l127 lab=CKA10}
N 1580 -150 1610 -150 {lab=CKB10}
C {devices/lab_pin.sym} 1610 -150 0 1 {name=l128 lab=CKB10}
N 1460 -110 1460 -80 {lab=VCTRL}
C {devices/lab_pin.sym} 1460 -80 1 1 {name=l129 lab=VCTRL}
N 1490 -110 1490 -80 {lab=VBP}
C {devices/lab_pin.sym} 1490 -80 1 1 {name=l130 lab=VBP}
N 1520 -110 1520 -80 {lab=VDD}
C {devices/lab_pin.sym} 1520 -80 1 1 {name=l131 lab=VDD}
N 1550 -110 1550 -80 {lab=VSS}
C {devices/lab_pin.sym} 1550 -80 1 1 {name=l132 lab=VSS}
C {blocks/ring13/delay_cell.sym} 1100 -200 0 0 {name=X11}
N 1020 -250 990 -250 {lab=NA10}
C {devices/lab_pin.sym} 990 -250 0 0 {name=l133 lab=NA10}
N 1020 -230 990 -230 {lab=NB10}
C {devices/lab_pin.sym} 990 -230 0 0 {name=l134 lab=NB10}
N 1180 -250 1210 -250 {lab=NA11}
C {devices/lab_pin.sym} 1210 -250 0 1 {name=l135 lab=NA11}
N 1180 -230 1210 -230 {lab=NB11}
C {devices/lab_pin.sym} 1210 -230 0 1 {name=l136 lab=NB11}
N 1180 -210 1210 -210 {lab=TAP11}
C {devices/lab_pin.sym} 1210 -210 0 1 {name=l137 lab=TAP11}
N 1180 -190 1210 -190 {lab=TAPB11}
C {devices/lab_pin.sym} 1210 -190 0 1 {name=l138 lab=TAPB11}
N 1180 -170 1210 -170 {lab=CKA11}
C {devices/lab_pin.sym} 1210 -170 0 1 {name=l139 lab=CKA11}
N 1180 -150 1210 -150 {lab=CKB11}
C {devices/lab_pin.sym} 1210 -150 0 1 {name=l140 lab=CKB11}
N 1060 -110 1060 -80 {lab=VCTRL}
C {devices/lab_pin.sym} 1060 -80 1 1 {name=l141 lab=VCTRL}
N 1090 -110 1090 -80 {lab=VBP}
C {devices/lab_pin.sym} 1090 -80 1 1 {name=l142 lab=VBP}
N 1120 -110 1120 -80 {lab=VDD}
C {devices/lab_pin.sym} 1120 -80 1 1 {name=l143 lab=VDD}
N 1150 -110 1150 -80 {lab=VSS}
C {devices/lab_pin.sym} 1150 -80 1 1 {name=l144 lab=VSS}
C {blocks/ring13/delay_cell.sym} 700 -200 0 0 {name=X12}
N 620 -250 590 -250 {lab=NA11}
C {devices/lab_pin.sym} 590 -250 0 0 {name=l145 lab=NA11}
N 620 -230 590 -230 {lab=NB11}
C {devices/lab_pin.sym} 590 -230 0 0 {name=l146 lab=NB11}
N 780 -250 810 -250 {lab=NA12}
C {devices/lab_pin.sym} 810 -250 0 1 {name=l147 lab=NA12}
N 780 -230 810 -230 {lab=NB12}
C {devices/lab_pin.sym} 810 -230 0 1 {name=l148 lab=NB12}
N 780 -210 810 -210 {lab=TAP12}
C {devices/lab_pin.sym} 810 -210 0 1 {name=l149 lab=TAP12}
N 780 -190 810 -190 {lab=TAPB12}
C {devices/lab_pin.sym} 810 -190 0 1 {name=l150 lab=TAPB12}
N 780 -170 810 -170 {lab=CKA12}
C {devices/lab_pin.sym} 810 -170 0 1 {name=l151 lab=CKA12}
N 780 -150 810 -150 {lab=CKB12}
C {devices/lab_pin.sym} 810 -150 0 1 {name=l152 lab=CKB12}
N 660 -110 660 -80 {lab=VCTRL}
C {devices/lab_pin.sym} 660 -80 1 1 {name=l153 lab=VCTRL}
N 690 -110 690 -80 {lab=VBP}
C {devices/lab_pin.sym} 690 -80 1 1 {name=l154 lab=VBP}
N 720 -110 720 -80 {lab=VDD}
C {devices/lab_pin.sym} 720 -80 1 1 {name=l155 lab=VDD}
N 750 -110 750 -80 {lab=VSS}
C {devices/lab_pin.sym} 750 -80 1 1 {name=l156 lab=VSS}
C {blocks/ring13/clock_dummy.sym} -100 -600 0 0 {name=XDT0}
N -140 -640 -140 -670 {lab=CKA0}
C {devices/lab_pin.sym} -140 -670 3 0 {name=l177 lab=CKA0}
N -60 -640 -60 -670 {lab=PLLCLK}
C {devices/lab_pin.sym} -60 -670 3 0 {name=l178 lab=PLLCLK}
N -180 -600 -210 -600 {lab=VCTRL}
C {devices/lab_pin.sym} -210 -600 0 0 {name=l157 lab=VCTRL}
N -20 -600 10 -600 {lab=VBP}
C {devices/lab_pin.sym} 10 -600 0 1 {name=l158 lab=VBP}
N -140 -560 -140 -530 {lab=VDD}
C {devices/lab_pin.sym} -140 -530 1 1 {name=l159 lab=VDD}
N -110 -560 -110 -530 {lab=VSS}
C {devices/lab_pin.sym} -110 -530 1 1 {name=l160 lab=VSS}
C {blocks/ring13/delay_dummy.sym} 3100 -600 0 0 {name=XDT1}
N 3020 -600 2990 -600 {lab=VCTRL}
C {devices/lab_pin.sym} 2990 -600 0 0 {name=l161 lab=VCTRL}
N 3180 -600 3210 -600 {lab=VBP}
C {devices/lab_pin.sym} 3210 -600 0 1 {name=l162 lab=VBP}
N 3060 -560 3060 -530 {lab=VDD}
C {devices/lab_pin.sym} 3060 -530 1 1 {name=l163 lab=VDD}
N 3090 -560 3090 -530 {lab=VSS}
C {devices/lab_pin.sym} 3090 -530 1 1 {name=l164 lab=VSS}
C {blocks/ring13/delay_dummy.sym} -100 -200 0 0 {name=XDB0}
N -180 -200 -210 -200 {lab=VCTRL}
C {devices/lab_pin.sym} -210 -200 0 0 {name=l165 lab=VCTRL}
N -20 -200 10 -200 {lab=VBP}
C {devices/lab_pin.sym} 10 -200 0 1 {name=l166 lab=VBP}
N -140 -160 -140 -130 {lab=VDD}
C {devices/lab_pin.sym} -140 -130 1 1 {name=l167 lab=VDD}
N -110 -160 -110 -130 {lab=VSS}
C {devices/lab_pin.sym} -110 -130 1 1 {name=l168 lab=VSS}
C {blocks/ring13/delay_dummy.sym} 3100 -200 0 0 {name=XDB1}
N 3020 -200 2990 -200 {lab=VCTRL}
C {devices/lab_pin.sym} 2990 -200 0 0 {name=l169 lab=VCTRL}
N 3180 -200 3210 -200 {lab=VBP}
C {devices/lab_pin.sym} 3210 -200 0 1 {name=l170 lab=VBP}
N 3060 -160 3060 -130 {lab=VDD}
C {devices/lab_pin.sym} 3060 -130 1 1 {name=l171 lab=VDD}
N 3090 -160 3090 -130 {lab=VSS}
C {devices/lab_pin.sym} 3090 -130 1 1 {name=l172 lab=VSS}
C {blocks/ring13/bias_branch.sym} 1500 100 0 0 {name=XBIAS}
N 1420 100 1390 100 {lab=VCTRL}
C {devices/lab_pin.sym} 1390 100 0 0 {name=l173 lab=VCTRL}
N 1580 100 1610 100 {lab=VBP}
C {devices/lab_pin.sym} 1610 100 0 1 {name=l174 lab=VBP}
N 1460 140 1460 170 {lab=VDD}
C {devices/lab_pin.sym} 1460 170 1 1 {name=l175 lab=VDD}
N 1490 140 1490 170 {lab=VSS}
C {devices/lab_pin.sym} 1490 170 1 1 {name=l176 lab=VSS}
