Flusi standby current, inputs low and STBY high
.include ../cells/flusi_bank.spice
.include harness.inc

* SUPPLIES
vhh vddh 0 {vdd}
vll vddl 0 {vddl}
vld vddl_drv 0 {vddl}                            $ core inverters, not counted
vhl vddh_load 0 {vdd}                            $ load buffers, not counted
vhc vddh_ctl 0 {vdd}                             $ always-on controller

* ALWAYS-ON CONTROLS
vrefsrc vref_src 0 0.2
rref vref_src vref 10k
vstby stby_a 0 {vdd}
xstby stby stby_a vddh_ctl 0 sg13g2_buf_1
xok ok_n vddl_ok vddh_ctl 0 sg13g2_inv_1          $ controller input

* BANK
* Every A is tied to the inverters' rail, so every IN is low.
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers vddl_drv vddl_drv vddl_drv vddl_drv vddl_drv vddl_drv vddl_drv vddl_drv
+ in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* Current is read from 200 us on, well after CM has drifted to VDDL (about 20 us at ff and 85 C).
.save v(vddh) v(vddl) i(vhh) i(vll) v(stby) v(vddl_ok)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.tran 0.5u 300u 200u

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata standby.txt v(vddh) v(vddl) i(vhh) i(vll) v(stby) v(vddl_ok)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
