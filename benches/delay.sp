Flusi shifter array delay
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
* The core inverters invert, so each source is high where its bit is low. Slots are 80 ns, and the
* run goes on about 160 ns after the last edge so that a slow mismatch sample still gives a figure.
Vdrv0 drv0 0 PWL(0 {vddl} 80n {vddl} 81n 0 160n 0 161n {vddl} 240n {vddl} 241n 0 320n 0 321n {vddl} 400n {vddl} 401n 0 480n 0 481n {vddl} 560n {vddl} 561n 0 640n 0 641n {vddl} 720n {vddl} 721n 0 800n 0 801n {vddl})
Vdrv1 drv1 0 PWL(0 {vddl} 80n {vddl} 81n 0 240n 0 241n {vddl} 400n {vddl} 401n 0 560n 0 561n {vddl} 720n {vddl} 721n 0 880n 0 881n {vddl})
Vdrv2 drv2 0 PWL(0 {vddl} 160n {vddl} 161n 0 240n 0 241n {vddl} 320n {vddl} 321n 0 560n 0 561n {vddl} 640n {vddl} 641n 0 720n 0 721n {vddl})
Vdrv3 drv3 0 PWL(0 {vddl} 80n {vddl} 81n 0 160n 0 161n {vddl} 320n {vddl} 321n 0 480n 0 481n {vddl} 560n {vddl} 561n 0 640n 0 641n {vddl} 800n {vddl} 801n 0 880n 0 881n {vddl})
Vdrv4 drv4 0 PWL(0 {vddl} 240n {vddl} 241n 0 320n 0 321n {vddl} 400n {vddl} 401n 0 480n 0 481n {vddl} 640n {vddl} 641n 0 800n 0 801n {vddl})
Vdrv5 drv5 0 PWL(0 {vddl} 80n {vddl} 81n 0 320n 0 321n {vddl} 400n {vddl} 401n 0 480n 0 481n {vddl} 560n {vddl} 561n 0 720n 0 721n {vddl} 800n {vddl} 801n 0 880n 0 881n {vddl})
Vdrv6 drv6 0 PWL(0 {vddl} 160n {vddl} 161n 0 400n 0 401n {vddl} 480n {vddl} 481n 0 560n 0 561n {vddl} 640n {vddl} 641n 0 720n 0 721n {vddl} 800n {vddl} 801n 0 880n 0 881n {vddl})
Vdrv7 drv7 0 PWL(0 {vddl} 80n {vddl} 81n 0 160n 0 161n {vddl} 240n {vddl} 241n 0 400n 0 401n {vddl} 560n {vddl} 561n 0 640n 0 641n {vddl} 720n {vddl} 721n 0 880n 0 881n {vddl})

* DEVICE UNDER TEST
xdrivers drv0 drv1 drv2 drv3 drv4 drv5 drv6 drv7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 iso pre_n vddh vddl 0 shifter_array
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* Bit 3 starts as after a long low, with the bootstrap charge gone.
.ic v(xdut.x3.cm)={vddl} v(xdut.x3.cp)=0

.control
set num_threads=1
save v(vddh) v(vddl) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
* reltol=1e-3 and a 1 ns maximum step moved the delay by under 0.1% at tt and ss_cold and halved the run.
option reltol=1e-3
tran 0.2n 1040n 0 1n

* THRESHOLDS
let in_half = v(vddl)[0] / 2
let out_half = v(vddh)[0] / 2

* EDGES PER BIT
compose rises values 5 3 3 4 3 4 4 4
compose falls values 5 3 3 4 3 4 4 4

* EDGE DELAYS
* A failed measure keeps its old value, so each one is preset to -1 and checked.
let missing = 0
let worst_mean = -1
let worst_rise = -1
let worst_fall = -1
let best_mean = 1
foreach bit 0 1 2 3 4 5 6 7
  let bit_rise = -1
  let count = 1
  while count <= rises[$bit]
    let t_in = -1
    let t_out = -1
    meas tran t_in when v(in$bit)=$&in_half rise=$&count
    if t_in > 0
      meas tran t_out when v(out$bit)=$&out_half rise=1 td=$&t_in
    end
    if t_out < 0
      let missing = missing + 1
      echo no output rise for input rise $&count on bit $bit
    else
      let bit_rise = max(bit_rise, t_out - t_in)
    end
    let count = count + 1
  end

  let bit_fall = -1
  let count = 1
  while count <= falls[$bit]
    let t_in = -1
    let t_out = -1
    meas tran t_in when v(in$bit)=$&in_half fall=$&count
    if t_in > 0
      meas tran t_out when v(out$bit)=$&out_half fall=1 td=$&t_in
    end
    if t_out < 0
      let missing = missing + 1
      echo no output fall for input fall $&count on bit $bit
    else
      let bit_fall = max(bit_fall, t_out - t_in)
    end
    let count = count + 1
  end

  let bit_mean = (bit_rise + bit_fall) / 2
  echo bit $bit worst rise $&bit_rise worst fall $&bit_fall
  let delay_bit{$bit}_ns = bit_mean * 1e9
  let best_mean = min(best_mean, bit_mean)
  if bit_mean > worst_mean
    let worst_mean = bit_mean
    let worst_rise = bit_rise
    let worst_fall = bit_fall
  end
end

* FIGURES
if missing = 0
  let delay_ns = worst_mean * 1e9
  let rise_ns = worst_rise * 1e9
  let fall_ns = worst_fall * 1e9
  print delay_ns
  print rise_ns
  print fall_ns
  foreach bit 0 1 2 3 4 5 6 7
    print delay_bit{$bit}_ns
  end
  let spread_ns = (worst_mean - best_mean) * 1e9
  print spread_ns
else
  echo delay bench: $&missing edges without a crossing, no figures
end
.endc

.end
