Flusi input load of one bit
.include harness.inc

* SUPPLIES
Vvddh vddh 0 {vdd}
Vvddl vddl 0 {vddl}
Vload vddh_load 0 {vdd}

* CLAMP LINES
Viso iso_drv 0 0
Riso iso_drv iso 2k
Vpre pre_drv 0 {vdd}
Rpre pre_drv pre_n 2k

* INPUTS
* IN3 is swept by a source whose charge gives the load. The other inputs sit low.
Vin3 in3 0 PWL(0 0 100n 0 120n {vddl} 300n {vddl} 320n 0)
Vlow low 0 0
xdut low low low in3 low low low low out0 out1 out2 out3 out4 out5 out6 out7 iso pre_n vddh vddl 0 shifter_array
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

.control
set num_threads=1
save v(vddl) v(in3) i(Vin3)
tran 0.1n 400n

* CHARGE PER VOLT
let swing = v(vddl)[0]
meas tran q_rise integ i(Vin3) from=95n to=160n
meas tran q_fall integ i(Vin3) from=295n to=360n
let rise_ff = -q_rise / swing * 1e15
let fall_ff = q_fall / swing * 1e15
let load_ff = max(rise_ff, fall_ff)
print rise_ff fall_ff load_ff
.endc

.end
