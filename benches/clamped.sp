Shifter array held by the clamp with VDDL present and every input high
.include harness.inc

* SUPPLIES AND CONTROLS
* ISO high and PRE_N low, as during a VDDH power-up with VDDL already up or with VDDL below the trip.
vhh vddh 0 {vdd}
vll vddl 0 {vddl}
vld vddl_drv 0 {vddl}
vhl vddh_load 0 {vdd}
viso iso_src 0 {vdd}
riso iso_src iso 1k
vpre pre_src 0 0
rpre pre_src pre_n 1k

* ARRAY
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 iso pre_n vddh vddl 0 shifter_array
xdrivers 0 0 0 0 0 0 0 0 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

.tran 10n 2u

* CURRENT FROM BOTH SUPPLIES
.meas tran i_vddh avg i(vhh) from=1u to=2u
.meas tran i_vddl avg i(vll) from=1u to=2u
.meas tran current_na param='-(i_vddh+i_vddl)*1e9'
.end
