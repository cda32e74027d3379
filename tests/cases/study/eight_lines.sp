* eight ideal tap lines with known delays for the spacing check

* line k rises at its delay plus 25 ps, every 1 ns
VL0 L0 0 PULSE(0 1.8 0p 50p 50p 450p 1n)
VL1 L1 0 PULSE(0 1.8 500p 50p 50p 450p 1n)
VL2 L2 0 PULSE(0 1.8 130p 50p 50p 450p 1n)
VL3 L3 0 PULSE(0 1.8 752p 50p 50p 450p 1n)
VL4 L4 0 PULSE(0 1.8 250p 50p 50p 450p 1n)
VL5 L5 0 PULSE(0 1.8 880p 50p 50p 450p 1n)
VL6 L6 0 PULSE(0 1.8 370p 50p 50p 450p 1n)
VL7 L7 0 PULSE(0 1.8 605p 50p 50p 450p 1n)
RL L0 0 1meg

.control
set wr_singlescale
set wr_vecnames
tran 5p 3.5n 0 5p
wrdata lines.txt v(L0) v(L1) v(L2) v(L3) v(L4) v(L5) v(L6) v(L7)
meas tran t0 when v(L0)=0.9 rise=2
meas tran t1 when v(L1)=0.9 rise=2
meas tran t2 when v(L2)=0.9 rise=2
meas tran t3 when v(L3)=0.9 rise=2
meas tran t4 when v(L4)=0.9 rise=2
meas tran t5 when v(L5)=0.9 rise=2
meas tran t6 when v(L6)=0.9 rise=2
meas tran t7 when v(L7)=0.9 rise=2
meas tran tnext when v(L0)=0.9 rise=3
let period = tnext - t0
let nominal = period / 8
let e0 = (t2 - t0 - nominal) * 1e12
let e1 = (t4 - t2 - nominal) * 1e12
let e2 = (t6 - t4 - nominal) * 1e12
let e3 = (t1 - t6 - nominal) * 1e12
let e4 = (t7 - t1 - nominal) * 1e12
let e5 = (t3 - t7 - nominal) * 1e12
let e6 = (t5 - t3 - nominal) * 1e12
let e7 = (t0 + period - t5 - nominal) * 1e12
let worst = e0
if abs(e1) > abs(worst)
  let worst = e1
end
if abs(e2) > abs(worst)
  let worst = e2
end
if abs(e3) > abs(worst)
  let worst = e3
end
if abs(e4) > abs(worst)
  let worst = e4
end
if abs(e5) > abs(worst)
  let worst = e5
end
if abs(e6) > abs(worst)
  let worst = e6
end
if abs(e7) > abs(worst)
  let worst = e7
end
print worst
echo spacing_worst_ps = $&worst
.endc
.end
