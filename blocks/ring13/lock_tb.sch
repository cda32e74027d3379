v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Lock bench of ring13. It searches VCTRL for 500 MHz and writes the tap edges and supply current of the locked period} -600 -1000 0 0 0.3 0.3 {}
T {Every tap line carries 24 fF. PLLCLK clocks a dfxtp_1 divide-by-two on its own supply and carries 10 fF of wiring} -600 -970 0 0 0.3 0.3 {}
C {blocks/ring13/ring13.sym} 0 -500 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -500 0 0 {name=l1 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} 100 -780 0 1 {name=l2 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 100 -760 0 1 {name=l3 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 100 -740 0 1 {name=l4 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 100 -720 0 1 {name=l5 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 100 -700 0 1 {name=l6 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 100 -680 0 1 {name=l7 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 100 -660 0 1 {name=l8 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 100 -640 0 1 {name=l9 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 100 -620 0 1 {name=l10 sig_type=std_logic lab=TAP8}
C {devices/lab_pin.sym} 100 -600 0 1 {name=l11 sig_type=std_logic lab=TAP9}
C {devices/lab_pin.sym} 100 -580 0 1 {name=l12 sig_type=std_logic lab=TAP10}
C {devices/lab_pin.sym} 100 -560 0 1 {name=l13 sig_type=std_logic lab=TAP11}
C {devices/lab_pin.sym} 100 -540 0 1 {name=l14 sig_type=std_logic lab=TAP12}
C {devices/lab_pin.sym} 100 -520 0 1 {name=l15 sig_type=std_logic lab=TAPB0}
C {devices/lab_pin.sym} 100 -500 0 1 {name=l16 sig_type=std_logic lab=TAPB1}
C {devices/lab_pin.sym} 100 -480 0 1 {name=l17 sig_type=std_logic lab=TAPB2}
C {devices/lab_pin.sym} 100 -460 0 1 {name=l18 sig_type=std_logic lab=TAPB3}
C {devices/lab_pin.sym} 100 -440 0 1 {name=l19 sig_type=std_logic lab=TAPB4}
C {devices/lab_pin.sym} 100 -420 0 1 {name=l20 sig_type=std_logic lab=TAPB5}
C {devices/lab_pin.sym} 100 -400 0 1 {name=l21 sig_type=std_logic lab=TAPB6}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l22 sig_type=std_logic lab=TAPB7}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l23 sig_type=std_logic lab=TAPB8}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l24 sig_type=std_logic lab=TAPB9}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l25 sig_type=std_logic lab=TAPB10}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l26 sig_type=std_logic lab=TAPB11}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l27 sig_type=std_logic lab=TAPB12}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l28 sig_type=std_logic lab=PLLCLK}
C {devices/lab_pin.sym} -20 -220 1 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -220 1 1 {name=l30 sig_type=std_logic lab=GND}
C {devices/capa.sym} 400 -800 0 0 {name=CTAP0 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -830 3 1 {name=l31 sig_type=std_logic lab=TAP0}
C {devices/lab_pin.sym} 400 -770 1 1 {name=l32 sig_type=std_logic lab=GND}
C {devices/capa.sym} 500 -800 0 0 {name=CTAP1 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 -830 3 1 {name=l33 sig_type=std_logic lab=TAP1}
C {devices/lab_pin.sym} 500 -770 1 1 {name=l34 sig_type=std_logic lab=GND}
C {devices/capa.sym} 600 -800 0 0 {name=CTAP2 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -830 3 1 {name=l35 sig_type=std_logic lab=TAP2}
C {devices/lab_pin.sym} 600 -770 1 1 {name=l36 sig_type=std_logic lab=GND}
C {devices/capa.sym} 700 -800 0 0 {name=CTAP3 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -830 3 1 {name=l37 sig_type=std_logic lab=TAP3}
C {devices/lab_pin.sym} 700 -770 1 1 {name=l38 sig_type=std_logic lab=GND}
C {devices/capa.sym} 800 -800 0 0 {name=CTAP4 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -830 3 1 {name=l39 sig_type=std_logic lab=TAP4}
C {devices/lab_pin.sym} 800 -770 1 1 {name=l40 sig_type=std_logic lab=GND}
C {devices/capa.sym} 900 -800 0 0 {name=CTAP5 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -830 3 1 {name=l41 sig_type=std_logic lab=TAP5}
C {devices/lab_pin.sym} 900 -770 1 1 {name=l42 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1000 -800 0 0 {name=CTAP6 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -830 3 1 {name=l43 sig_type=std_logic lab=TAP6}
C {devices/lab_pin.sym} 1000 -770 1 1 {name=l44 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1100 -800 0 0 {name=CTAP7 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -830 3 1 {name=l45 sig_type=std_logic lab=TAP7}
C {devices/lab_pin.sym} 1100 -770 1 1 {name=l46 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1200 -800 0 0 {name=CTAP8 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -830 3 1 {name=l47 sig_type=std_logic lab=TAP8}
C {devices/lab_pin.sym} 1200 -770 1 1 {name=l48 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1300 -800 0 0 {name=CTAP9 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 -830 3 1 {name=l49 sig_type=std_logic lab=TAP9}
C {devices/lab_pin.sym} 1300 -770 1 1 {name=l50 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1400 -800 0 0 {name=CTAP10 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -830 3 1 {name=l51 sig_type=std_logic lab=TAP10}
C {devices/lab_pin.sym} 1400 -770 1 1 {name=l52 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1500 -800 0 0 {name=CTAP11 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -830 3 1 {name=l53 sig_type=std_logic lab=TAP11}
C {devices/lab_pin.sym} 1500 -770 1 1 {name=l54 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1600 -800 0 0 {name=CTAP12 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -830 3 1 {name=l55 sig_type=std_logic lab=TAP12}
C {devices/lab_pin.sym} 1600 -770 1 1 {name=l56 sig_type=std_logic lab=GND}
C {devices/capa.sym} 400 -600 0 0 {name=CTAPB0 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 -630 3 1 {name=l57 sig_type=std_logic lab=TAPB0}
C {devices/lab_pin.sym} 400 -570 1 1 {name=l58 sig_type=std_logic lab=GND}
C {devices/capa.sym} 500 -600 0 0 {name=CTAPB1 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 -630 3 1 {name=l59 sig_type=std_logic lab=TAPB1}
C {devices/lab_pin.sym} 500 -570 1 1 {name=l60 sig_type=std_logic lab=GND}
C {devices/capa.sym} 600 -600 0 0 {name=CTAPB2 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 -630 3 1 {name=l61 sig_type=std_logic lab=TAPB2}
C {devices/lab_pin.sym} 600 -570 1 1 {name=l62 sig_type=std_logic lab=GND}
C {devices/capa.sym} 700 -600 0 0 {name=CTAPB3 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 -630 3 1 {name=l63 sig_type=std_logic lab=TAPB3}
C {devices/lab_pin.sym} 700 -570 1 1 {name=l64 sig_type=std_logic lab=GND}
C {devices/capa.sym} 800 -600 0 0 {name=CTAPB4 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -630 3 1 {name=l65 sig_type=std_logic lab=TAPB4}
C {devices/lab_pin.sym} 800 -570 1 1 {name=l66 sig_type=std_logic lab=GND}
C {devices/capa.sym} 900 -600 0 0 {name=CTAPB5 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -630 3 1 {name=l67 sig_type=std_logic lab=TAPB5}
C {devices/lab_pin.sym} 900 -570 1 1 {name=l68 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1000 -600 0 0 {name=CTAPB6 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 -630 3 1 {name=l69 sig_type=std_logic lab=TAPB6}
C {devices/lab_pin.sym} 1000 -570 1 1 {name=l70 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1100 -600 0 0 {name=CTAPB7 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -630 3 1 {name=l71 sig_type=std_logic lab=TAPB7}
C {devices/lab_pin.sym} 1100 -570 1 1 {name=l72 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1200 -600 0 0 {name=CTAPB8 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -630 3 1 {name=l73 sig_type=std_logic lab=TAPB8}
C {devices/lab_pin.sym} 1200 -570 1 1 {name=l74 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1300 -600 0 0 {name=CTAPB9 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 -630 3 1 {name=l75 sig_type=std_logic lab=TAPB9}
C {devices/lab_pin.sym} 1300 -570 1 1 {name=l76 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1400 -600 0 0 {name=CTAPB10 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -630 3 1 {name=l77 sig_type=std_logic lab=TAPB10}
C {devices/lab_pin.sym} 1400 -570 1 1 {name=l78 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1500 -600 0 0 {name=CTAPB11 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -630 3 1 {name=l79 sig_type=std_logic lab=TAPB11}
C {devices/lab_pin.sym} 1500 -570 1 1 {name=l80 sig_type=std_logic lab=GND}
C {devices/capa.sym} 1600 -600 0 0 {name=CTAPB12 m=1 value=24f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -630 3 1 {name=l81 sig_type=std_logic lab=TAPB12}
C {devices/lab_pin.sym} 1600 -570 1 1 {name=l82 sig_type=std_logic lab=GND}
C {sky130_stdcells/dfxtp_1.sym} 800 -400 0 0 {name=xdiv VGND=GND VNB=GND VPB=VDIV VPWR=VDIV prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 710 -410 0 0 {name=l83 sig_type=std_logic lab=PLLCLK}
C {devices/lab_pin.sym} 710 -390 0 0 {name=l84 sig_type=std_logic lab=DIVD}
C {devices/lab_pin.sym} 890 -410 0 1 {name=l91 sig_type=std_logic lab=DIVQ}
C {sky130_stdcells/inv_1.sym} 800 -320 0 1 {name=xdivinv VGND=GND VNB=GND VPB=VDIV VPWR=VDIV prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 840 -320 0 1 {name=l92 sig_type=std_logic lab=DIVQ}
C {devices/lab_pin.sym} 760 -320 0 0 {name=l93 sig_type=std_logic lab=DIVD}
C {devices/vsource.sym} -100 -300 0 0 {name=VDIV value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -100 -330 3 1 {name=l94 sig_type=std_logic lab=VDIV}
C {devices/lab_pin.sym} -100 -270 1 1 {name=l95 sig_type=std_logic lab=GND}
C {devices/capa.sym} 500 -400 0 0 {name=CWIRE m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 -430 3 1 {name=l85 sig_type=std_logic lab=PLLCLK}
C {devices/lab_pin.sym} 500 -370 1 1 {name=l86 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -400 -300 0 0 {name=VDD value="\{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -400 -330 3 1 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -400 -270 1 1 {name=l88 sig_type=std_logic lab=GND}
C {devices/vsource.sym} -250 -300 0 0 {name=VCTRL value=0 savecurrent=false}
C {devices/lab_pin.sym} -250 -330 3 1 {name=l89 sig_type=std_logic lab=VCTRL}
C {devices/lab_pin.sym} -250 -270 1 1 {name=l90 sig_type=std_logic lab=GND}
C {devices/code.sym} -600 -200 0 0 {name=MODELS
only_toplevel=true
format="tcleval(@value )"
value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt
.include $::SKYWATER_STDCELLS/sky130_fd_sc_hd.spice
.param vdd=1.8
"
spice_ignore=false
place=header}
C {devices/code_shown.sym} -600 0 0 0 {name=LOCK_SEARCH
only_toplevel=true
value="* LOCK TABLE
* make writes lock_table.spice from blocks/ring13/lock_table.csv. The deck tells the
* process corners apart by the kit's shift of the nfet_01v8 threshold.
.include lock_table.spice
.csparam lock_vth0 = \{sw_vth0_sky130_fd_pr__nfet_01v8\}

* START OF EVERY TRANSIENT
* VBP is held through a switch rather than by .ic, because the run that finds its
* DC value must leave it free.
.ic v(xdut.NA0)=0 v(xdut.NB0)=\{vdd\}
VLOCK_LEVEL lock_level 0 0
VLOCK_GATE lock_gate 0 PWL(0 0 1p 0)
SLOCK xdut.VBP lock_level lock_gate 0 lock_hold
.model lock_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15

* OUTPUT
* noinit keeps the node listing of every transient out of the log. With KLU one 8 ns transient
* of the RC-extracted ring13 (about 19,000 resistors) took 137 s of CPU; with ngspice's default
* solver the same transient had reached 4.4 ns after 12 minutes.
.options noinit klu
.save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12)
+ v(tapb0) v(tapb1) v(tapb2) v(tapb3) v(tapb4) v(tapb5) v(tapb6) v(tapb7) v(tapb8) v(tapb9) v(tapb10) v(tapb11) v(tapb12)
+ v(xdut.VBP) v(xdut.NA0) v(xdut.NB0) v(vdd) i(vdd) v(pllclk) v(divq)

.control
* A failed start must end in seconds, so the transient operating point is off.
optran 1 1 1 0 10u 0
set numdgt=12

* SEARCH SETTINGS
let lock_target = 500e6
let lock_tolerance = 0.5e6
let lock_half_bracket = 30m
let lock_widen = 0.1
let lock_limit = 10
let lock_edges_min = 3

* SEARCH STATE
* Vectors made before the first analysis stay in the const plot. Any vector made
* later lives in the plot of one transient and is gone after the next one.
let lock_low = 0
let lock_high = 0
let lock_low_known = 0
let lock_high_known = 0
let lock_va = 0
let lock_fa = 0
let lock_vb = 0
let lock_fb = 0
let lock_points = 0
let lock_next = 0
let lock_step = 0
let lock_center = 0
let lock_gain = 0
let lock_v = 0
let lock_f = 0
let lock_kick = 0
let lock_tau = 0
let lock_count = 0
let lock_found = 0
let lock_failed = 0
let lock_started = 0
let lock_vbp_dc = 0
let lock_mid = 0
let lock_last = 0
let lock_edges = 0
let lock_rise = 0

* TABLE ROW
* ngspice runs at 27 C unless the deck states a temperature
let lock_temp = 27
if $?temp
  let lock_temp = $temp
end
let lock_match = abs(lock_table_vth0 - lock_vth0) lt 1e-4 and abs(lock_table_temp - lock_temp) lt 0.5
if abs(mean(lock_match) * length(lock_match) - 1) gt 0.5
  echo \\"Error: the lock table has no row for an nfet_01v8 threshold shift of $&lock_vth0 V at $&lock_temp C\\"
  let lock_failed = 1
else
  let lock_center = mean(lock_match * lock_table_vctrl) * length(lock_match)
  let lock_kick = mean(lock_match * lock_table_kick) * length(lock_match)
  let lock_gain = mean(lock_match * lock_table_gain) * length(lock_match)
  let lock_low = lock_center - lock_half_bracket
  let lock_high = lock_center + lock_half_bracket
end

* SEARCH
while lock_found eq 0 and lock_failed eq 0 and lock_count lt lock_limit

  * next VCTRL
  * The table's voltage comes first, then a step along the table's slope, then secant
  * steps through the last two points. A step that would leave the bracket bisects it,
  * or, while one end is still unsimulated, goes to that end. A stalled ring (0 Hz)
  * takes no part in a step.
  if lock_count eq 0
    let lock_v = lock_center
  else
    let lock_step = 0
    if lock_points eq 1 and lock_fb gt 0
      let lock_next = lock_vb + (lock_target - lock_fb) / lock_gain
      let lock_step = 1
    end
    if lock_points gt 1 and lock_fa gt 0 and lock_fb gt 0 and lock_fa ne lock_fb
      let lock_next = lock_vb + (lock_target - lock_fb) * (lock_vb - lock_va) / (lock_fb - lock_fa)
      let lock_step = 1
    end
    if lock_step eq 1 and lock_next gt lock_low and lock_next lt lock_high
      let lock_v = lock_next
    else
      if lock_low_known eq 1 and lock_high_known eq 1
        let lock_v = (lock_low + lock_high) / 2
      else
        if lock_low_known eq 1
          let lock_v = lock_high
        else
          let lock_v = lock_low
        end
      end
    end
  end
  alter vctrl dc = lock_v

  * DC value of VBP, with the hold open
  alter vlock_level dc = -1
  alter @vlock_gate[pwl] = [ 0 0 1p 0 ]
  tran 1p 1p
  if $sim_status ne 0
    echo \\"Error: no operating point at VCTRL = $&lock_v V\\"
    let lock_failed = 1
    break
  end
  let lock_mid = v(vdd)[0] / 2
  let lock_vbp_dc = v(xdut.VBP)[0]
  let lock_started = 0
  let lock_started = v(xdut.NA0)[0] lt 0.2 * lock_mid and v(xdut.NB0)[0] gt 1.8 * lock_mid and lock_vbp_dc gt 0 and lock_vbp_dc lt 2 * lock_mid
  if lock_started eq 0
    echo \\"Error: the ring did not start with NA0 low, NB0 high and VBP between the rails\\"
    let lock_failed = 1
    break
  end

  * transient from VBP below its DC value by the kick
  alter vlock_level dc = lock_vbp_dc - lock_kick
  alter @vlock_gate[pwl] = [ 0 1 1p 0 ]
  tran 5p 8n 0 5p
  if $sim_status ne 0
    echo \\"Error: no operating point at VCTRL = $&lock_v V with VBP held at $&lock_vbp_dc V less the kick\\"
    let lock_failed = 1
    break
  end
  let lock_count = lock_count + 1

  * frequency of the last period of TAP0
  * A crossing is counted as meas counts it (from below to at least the level),
  * so no measure of the search can fail.
  let lock_above = v(tap0) ge lock_mid
  let lock_last = length(lock_above) - 1
  let lock_edges = mean((lock_above[1,lock_last] - lock_above[0,lock_last - 1]) gt 0) * lock_last
  let lock_f = 0
  if lock_edges ge lock_edges_min
    meas tran rise_last when v(tap0)=$&lock_mid rise=$&lock_edges
    let lock_rise = lock_edges - 1
    meas tran rise_previous when v(tap0)=$&lock_mid rise=$&lock_rise
    let lock_rise = lock_edges - 2
    meas tran rise_before when v(tap0)=$&lock_mid rise=$&lock_rise
    let lock_f = 1 / (rise_last - rise_previous)
  end
  echo \\"lock: transient $&lock_count at VCTRL = $&lock_v V, $&lock_edges rising edges, $&lock_f Hz\\"

  if abs(lock_f - lock_target) lt lock_tolerance
    let lock_found = 1
  else

    * kick
    * The period means of VBP settle exponentially, and not always to its DC value.
    * An exponential through the last three, traced back to the start, gives the part
    * of the kick that this start missed. On the extracted ring a new start moves that
    * part by less than its own change, so every transient that misses the lock
    * refines the kick again. A time constant outside 1 to 20 ns is noise.
    if lock_edges gt lock_edges_min
      let lock_rise = lock_edges - 3
      meas tran rise_earlier when v(tap0)=$&lock_mid rise=$&lock_rise
      meas tran vbp_first avg v(xdut.VBP) from=$&rise_earlier to=$&rise_before
      meas tran vbp_second avg v(xdut.VBP) from=$&rise_before to=$&rise_previous
      meas tran vbp_third avg v(xdut.VBP) from=$&rise_previous to=$&rise_last
      let step_first = vbp_second - vbp_first
      let step_second = vbp_third - vbp_second
      if step_first * step_second gt 0 and abs(step_second) lt abs(step_first)
        let ratio = step_second / step_first
        let lock_tau = (rise_last - rise_earlier) / 3 / ln(1 / ratio)
        if lock_tau gt 1n and lock_tau lt 20n
          let settled = vbp_third + step_second * ratio / (1 - ratio)
          let lock_kick = lock_kick + (vbp_first - settled) * exp((rise_earlier + rise_before) / 2 / lock_tau)
        end
      end
    end

    * bracket
    * An unsimulated end that turns out on the wrong side of 500 MHz becomes the
    * known end, and the bracket widens by a fixed step beyond it.
    let lock_va = lock_vb
    let lock_fa = lock_fb
    let lock_vb = lock_v
    let lock_fb = lock_f
    let lock_points = lock_points + 1
    if lock_f lt lock_target
      if lock_high_known eq 0 and lock_v ge lock_high
        let lock_high = lock_v + lock_widen
      end
      let lock_low = lock_v
      let lock_low_known = 1
    else
      if lock_low_known eq 0 and lock_v le lock_low
        let lock_low = lock_v - lock_widen
      end
      let lock_high = lock_v
      let lock_high_known = 1
    end
  end
end

* EDGES, SUPPLY CURRENT AND DIVIDER
* The locked transient is the measuring one. Its last period gives the edges and
* the last two give the current delivered by VDD. The post script reads PLLCLK and
* the divider output from the whole transient.
if lock_found eq 1
  meas tran supply avg i(vdd) from=$&rise_before to=$&rise_last
  set wr_singlescale
  set wr_vecnames
  wrdata divider.txt v(vdd) v(tap0) v(pllclk) v(divq)
  let window = rise_previous - (rise_last - rise_previous) / 52
  foreach line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12
    meas tran edge_$line when v($line)=$&lock_mid rise=1 td=$&window
  end
  set lock_run = $curplot
  setplot new
  let period = \{$lock_run\}.rise_last - \{$lock_run\}.rise_previous
  print period > tap_edges.txt
  foreach line tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tapb0 tapb1 tapb2 tapb3 tapb4 tapb5 tapb6 tapb7 tapb8 tapb9 tapb10 tapb11 tapb12
    let $line = \{$lock_run\}.edge_$line - \{$lock_run\}.window
    print $line >> tap_edges.txt
  end
  let idd = -\{$lock_run\}.supply
  print idd > supply.txt
  let vctrl_v = lock_v
  let transients = lock_count
  let vbp_kick_mv = lock_kick * 1000
  let gain_mhz_per_v = lock_gain / 1e6
  if lock_points gt 0 and lock_fb gt 0 and lock_v ne lock_vb
    if (lock_f - lock_fb) / (lock_v - lock_vb) gt 0
      let gain_mhz_per_v = (lock_f - lock_fb) / (lock_v - lock_vb) / 1e6
    end
  end
  print vctrl_v transients vbp_kick_mv gain_mhz_per_v
end
if lock_found eq 0 and lock_failed eq 0
  echo \\"Error: no VCTRL within 0.5 MHz of 500 MHz in $&lock_count transients\\"
end

* RUN TIME
rusage time
.endc
"}
