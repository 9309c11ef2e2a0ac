Flusi shifter array hold for 1 ms
.include harness.inc

* SUPPLIES
Vvddh vddh 0 {vdd}
Vvddl vddl 0 {vddl}
Vdrive vddl_drv 0 {vddl}
Vload vddh_load 0 {vdd}

* CLAMP LINES
Viso iso_drv 0 0
Riso iso_drv iso 2k
Vpre pre_drv 0 {vdd}
Rpre pre_drv pre_n 2k

* INPUT PATTERN
* Every bit rises at 20 ns. Even bits fall at 60 ns and rise again at 100 ns, odd bits fall at 100 ns,
* so every last edge is at 100 ns and the low bits start their hold from a fresh falling edge.
Vhigh drv_high 0 PWL(0 {vddl} 20n {vddl} 21n 0 60n 0 61n {vddl} 100n {vddl} 101n 0)
Vlow drv_low 0 PWL(0 {vddl} 20n {vddl} 21n 0 100n 0 101n {vddl})

* DEVICE UNDER TEST
xdrivers drv_high drv_low drv_high drv_low drv_high drv_low drv_high drv_low in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 iso pre_n vddh vddl 0 shifter_array
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

.control
set num_threads=1
save v(vddh) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
tran 1n 1.001m 0 1u

* EXCURSIONS
* The window opens 50 ns after the last edge and closes 1 ms after it.
let level = v(vddh)[0]
let worst = -1
foreach bit 0 2 4 6
  let low_point = -1
  meas tran low_point min v(out$bit) from=150n to=1.0001m
  if low_point < 0
    echo no minimum found on bit $bit
    let worst = 1e3
  else
    let worst = max(worst, level - low_point)
  end
end
foreach bit 1 3 5 7
  let high_point = -1
  meas tran high_point max v(out$bit) from=150n to=1.0001m
  if high_point < -0.5
    echo no maximum found on bit $bit
    let worst = 1e3
  else
    let worst = max(worst, abs(high_point))
  end
end

* FIGURE
if worst < 1e3
  let droop_pct = 100 * worst / level
  print droop_pct
end
.endc

.end
