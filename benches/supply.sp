Flusi VDDL ramp and collapse with static mixed inputs
.include ../cells/flusi_bank.spice
.include harness.inc
.include ../tests/cases/static_stimulus.inc

* SUPPLIES
* The core's inverters ramp and collapse with VDDL, as the core's own supply would.
vhh vddh 0 {vdd}
vll vddl 0 pwl(0 0 20u 0 21u {vddl} 30u {vddl} 31u 0)
vld vddl_drv 0 pwl(0 0 20u 0 21u {vddl} 30u {vddl} 31u 0)
vhl vddh_load 0 {vdd}
vhc vddh_ctl 0 {vdd}                             $ always-on controller

* ALWAYS-ON CONTROLS
vrefsrc vref_src 0 0.2
rref vref_src vref 10k
vstby stby_a 0 0
xstby stby stby_a vddh_ctl 0 sg13g2_buf_1
xok ok_n vddl_ok vddh_ctl 0 sg13g2_inv_1          $ controller input

* BANK
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers a0 a1 a2 a3 a4 a5 a6 a7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* The bias settles for 20 us before VDDL ramps, which covers the power-on limit.
.save v(vddh) v(vddl) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.tran 2n 36u

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata supply.txt v(vddh) v(vddl) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
