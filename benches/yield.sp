Flusi shifter array yield, every bit toggling at the pattern rate from a settled start
.include harness.inc

.param half={half_ns*1e-9}
.param edge=1n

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
* IN by slot 0 to 15, one slot a half period, then every bit toggles once more at slot 16 to
* close the window of its last judged edge:
*   bit 0 0101011100010110   bit 4 0001011010001110
*   bit 1 1010100011101001   bit 5 1110100101110001
*   bit 2 0010100111010011   bit 6 0000101101100101
*   bit 3 1101011000101101   bit 7 1111010010011010
* The core inverters invert, so each source is high where its bit is low.
Vdrv0 drv0 0 PWL(0 {vddl}
+ {half} {vddl} {half+edge} 0 {2*half} 0 {2*half+edge} {vddl} {3*half} {vddl} {3*half+edge} 0 {4*half} 0 {4*half+edge} {vddl}
+ {5*half} {vddl} {5*half+edge} 0 {8*half} 0 {8*half+edge} {vddl} {11*half} {vddl} {11*half+edge} 0 {12*half} 0 {12*half+edge} {vddl}
+ {13*half} {vddl} {13*half+edge} 0 {15*half} 0 {15*half+edge} {vddl} {16*half} {vddl} {16*half+edge} 0)
Vdrv1 drv1 0 PWL(0 0
+ {half} 0 {half+edge} {vddl} {2*half} {vddl} {2*half+edge} 0 {3*half} 0 {3*half+edge} {vddl} {4*half} {vddl} {4*half+edge} 0
+ {5*half} 0 {5*half+edge} {vddl} {8*half} {vddl} {8*half+edge} 0 {11*half} 0 {11*half+edge} {vddl} {12*half} {vddl} {12*half+edge} 0
+ {13*half} 0 {13*half+edge} {vddl} {15*half} {vddl} {15*half+edge} 0 {16*half} 0 {16*half+edge} {vddl})
Vdrv2 drv2 0 PWL(0 {vddl}
+ {2*half} {vddl} {2*half+edge} 0 {3*half} 0 {3*half+edge} {vddl} {4*half} {vddl} {4*half+edge} 0 {5*half} 0 {5*half+edge} {vddl}
+ {7*half} {vddl} {7*half+edge} 0 {10*half} 0 {10*half+edge} {vddl} {11*half} {vddl} {11*half+edge} 0 {12*half} 0 {12*half+edge} {vddl}
+ {14*half} {vddl} {14*half+edge} 0 {16*half} 0 {16*half+edge} {vddl})
Vdrv3 drv3 0 PWL(0 0
+ {2*half} 0 {2*half+edge} {vddl} {3*half} {vddl} {3*half+edge} 0 {4*half} 0 {4*half+edge} {vddl} {5*half} {vddl} {5*half+edge} 0
+ {7*half} 0 {7*half+edge} {vddl} {10*half} {vddl} {10*half+edge} 0 {11*half} 0 {11*half+edge} {vddl} {12*half} {vddl} {12*half+edge} 0
+ {14*half} 0 {14*half+edge} {vddl} {15*half} {vddl} {15*half+edge} 0 {16*half} 0 {16*half+edge} {vddl})
Vdrv4 drv4 0 PWL(0 {vddl}
+ {3*half} {vddl} {3*half+edge} 0 {4*half} 0 {4*half+edge} {vddl} {5*half} {vddl} {5*half+edge} 0 {7*half} 0 {7*half+edge} {vddl}
+ {8*half} {vddl} {8*half+edge} 0 {9*half} 0 {9*half+edge} {vddl} {12*half} {vddl} {12*half+edge} 0 {15*half} 0 {15*half+edge} {vddl}
+ {16*half} {vddl} {16*half+edge} 0)
Vdrv5 drv5 0 PWL(0 0
+ {3*half} 0 {3*half+edge} {vddl} {4*half} {vddl} {4*half+edge} 0 {5*half} 0 {5*half+edge} {vddl} {7*half} {vddl} {7*half+edge} 0
+ {8*half} 0 {8*half+edge} {vddl} {9*half} {vddl} {9*half+edge} 0 {12*half} 0 {12*half+edge} {vddl} {15*half} {vddl} {15*half+edge} 0
+ {16*half} 0 {16*half+edge} {vddl})
Vdrv6 drv6 0 PWL(0 {vddl}
+ {4*half} {vddl} {4*half+edge} 0 {5*half} 0 {5*half+edge} {vddl} {6*half} {vddl} {6*half+edge} 0 {8*half} 0 {8*half+edge} {vddl}
+ {9*half} {vddl} {9*half+edge} 0 {11*half} 0 {11*half+edge} {vddl} {13*half} {vddl} {13*half+edge} 0 {14*half} 0 {14*half+edge} {vddl}
+ {15*half} {vddl} {15*half+edge} 0 {16*half} 0 {16*half+edge} {vddl})
Vdrv7 drv7 0 PWL(0 0
+ {4*half} 0 {4*half+edge} {vddl} {5*half} {vddl} {5*half+edge} 0 {6*half} 0 {6*half+edge} {vddl} {8*half} {vddl} {8*half+edge} 0
+ {9*half} 0 {9*half+edge} {vddl} {11*half} {vddl} {11*half+edge} 0 {13*half} 0 {13*half+edge} {vddl} {14*half} {vddl} {14*half+edge} 0
+ {15*half} 0 {15*half+edge} {vddl} {16*half} {vddl} {16*half+edge} 0)

* STEP GRID
* ngspice takes a breakpoint at every PWL corner and restarts from a short step there. These
* corners crowd the first 40% of every slot, where the edges settle, and the maximum step of
* a fifth of a slot serves the rest. Against the sign-off tolerances and a 0.2 ns step everywhere
* no edge moved by more than 0.1 ns at ss, 0 C, VDDL 0.45 V, in a sixth to a third of the time
* with trtol=7.
Vgrid grid 0 PWL(0 0 {0.008*half} 0 {0.016*half} 0 {0.032*half} 0 {0.048*half} 0 {0.064*half} 0
+ {0.096*half} 0 {0.128*half} 0 {0.192*half} 0 {0.256*half} 0 {0.384*half} 0 {half} 0) r=0

* DEVICE UNDER TEST
xdrivers drv0 drv1 drv2 drv3 drv4 drv5 drv6 drv7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 iso pre_n vddh vddl 0 shifter_array
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* SETTLED START
* Every bit starts at its level, and a low bit's CM at VDDL, as after a long static input with all
* of the bootstrap charge gone. That is the slow start for the bit's next rising edge.
.ic v(xdut.x0.cm)={vddl} v(xdut.x0.cp)=0 v(xdut.x0.d)={vdd}
+ v(xdut.x1.cm)={vddl} v(xdut.x1.cp)={vdd} v(xdut.x1.d)=0
+ v(xdut.x2.cm)={vddl} v(xdut.x2.cp)=0 v(xdut.x2.d)={vdd}
+ v(xdut.x3.cm)={vddl} v(xdut.x3.cp)={vdd} v(xdut.x3.d)=0
+ v(xdut.x4.cm)={vddl} v(xdut.x4.cp)=0 v(xdut.x4.d)={vdd}
+ v(xdut.x5.cm)={vddl} v(xdut.x5.cp)={vdd} v(xdut.x5.d)=0
+ v(xdut.x6.cm)={vddl} v(xdut.x6.cp)=0 v(xdut.x6.d)={vdd}
+ v(xdut.x7.cm)={vddl} v(xdut.x7.cp)={vdd} v(xdut.x7.d)=0

* ngspice's default reltol, since the grid keeps the edges accurate. trtol stays at 1, because
* at trtol=7 a sample at sf, 0 C, VDDL 0.5 V, 16 MHz stopped with 'timestep too small' on ISO.
.option reltol=1e-3 trtol=1
.tran 0.1n {17*half} 0 {half/5}

.control
set num_threads=1

* OPERATING POINT
* A failed operating point stops the run, since ngspice would otherwise fall back to a
* 10 us transient and start from whatever state that leaves.
optran 1 1 1 0 0 0
save v(vddh) v(vddl) v(drv0) v(drv1) v(drv2) v(drv3) v(drv4) v(drv5) v(drv6) v(drv7)
+ v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
run

* THRESHOLDS
let in_half = v(vddl)[0] / 2
let out_half = v(vddh)[0] / 2
let t_end = time[length(time) - 1]

* PATTERN
compose start values 0 1 0 1 0 1 0 1
compose judged values 10 10 9 10 8 8 9 9

* EDGES
* Each measure is preset to a value it cannot return, since a failed measure keeps its old value.
let failed = 0
let worst_mean = -1
let worst_rise = -1
let worst_fall = -1
let slack = 1
foreach bit 0 1 2 3 4 5 6 7
  let total = judged[$bit] + 1
  let t_drv = vector(total + 2)
  let count = 1
  while count <= total
    let t_found = -1
    meas tran t_found when v(drv$bit)=$&in_half cross=$&count
    let t_drv[count] = t_found
    let count = count + 1
  end
  let t_drv[total + 1] = t_end

  * An input that has not crossed by the next drive edge counts as missing.
  let t_in = vector(total + 1)
  let rising = 1 - start[$bit]
  let count = 1
  while count <= total
    let t_start = t_drv[count]
    let t_found = -1
    if t_start > 0
      if rising = 1
        meas tran t_found when v(in$bit)=$&in_half rise=1 td=$&t_start
      else
        meas tran t_found when v(in$bit)=$&in_half fall=1 td=$&t_start
      end
    end
    if t_found > t_drv[count + 1]
      let t_found = -1
    end
    let t_in[count] = t_found
    let rising = 1 - rising
    let count = count + 1
  end

  let bit_rise = -1
  let bit_fall = -1
  let rising = 1 - start[$bit]
  let count = 1
  while count <= judged[$bit]
    let t_next = t_in[count + 1]
    if t_next <= 0
      let t_next = t_end
    end
    let t_out = -1
    let level = -100
    if t_in[count] > 0
      let t_start = t_in[count]
      if rising = 1
        meas tran t_out when v(out$bit)=$&out_half rise=1 td=$&t_start
      else
        meas tran t_out when v(out$bit)=$&out_half fall=1 td=$&t_start
      end
      meas tran level find v(out$bit) at=$&t_next
    end
    let follows = 0
    if t_out > 0 and t_out < t_next and level > -10
      if rising = 1 and level > out_half
        let follows = 1
      end
      if rising = 0 and level < out_half
        let follows = 1
      end
    end
    if follows = 0
      let failed = failed + 1
      echo bit $bit edge $&count did not follow
    else
      let delay = t_out - t_in[count]
      echo bit $bit edge $&count delay $&delay
      let slack = min(slack, t_next - t_out)
      if rising = 1
        let bit_rise = max(bit_rise, delay)
      else
        let bit_fall = max(bit_fall, delay)
      end
    end
    let rising = 1 - rising
    let count = count + 1
  end

  echo bit $bit worst rise $&bit_rise worst fall $&bit_fall
  let worst_rise = max(worst_rise, bit_rise)
  let worst_fall = max(worst_fall, bit_fall)
  let worst_mean = max(worst_mean, (bit_rise + bit_fall) / 2)
end

* SLOT
* The half period as applied, from bit 0's first two drive edges.
let t_first = -1
let t_second = -1
meas tran t_first when v(drv0)=$&in_half cross=1
meas tran t_second when v(drv0)=$&in_half cross=2

* FIGURES
if t_first > 0 and t_second > t_first
  let slot_ns = (t_second - t_first) * 1e9
  print slot_ns
end
let failed_edges = failed
print failed_edges
if failed = 0
  let delay_ns = worst_mean * 1e9
  let rise_ns = worst_rise * 1e9
  let fall_ns = worst_fall * 1e9
  let slack_ns = slack * 1e9
  print delay_ns
  print rise_ns
  print fall_ns
  print slack_ns
end
.endc

.end
