Flusi energy per bit per cycle at 10 MHz, all eight bits toggling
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
vstby stby_a 0 0
xstby stby stby_a vddh_ctl 0 sg13g2_buf_1
xok ok_n vddl_ok vddh_ctl 0 sg13g2_inv_1          $ controller input

* INPUTS
* The operating point starts the bias, and 2 us pass before the inputs move. Five cycles pass
* before the ten that are counted, which gives the same energy as 20 us, ten and twenty.
va0 a0 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)
va1 a1 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)
va2 a2 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)
va3 a3 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)
va4 a4 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)
va5 a5 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)
va6 a6 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)
va7 a7 0 pulse(0 {vddl} 2.025u 1n 1n 49n 100n)

* BANK
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers a0 a1 a2 a3 a4 a5 a6 a7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* The window opens and closes 25 ns before an input edge, where every bit is quiet.
.save v(vddh) v(vddl) i(vhh) i(vll) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.tran 0.5n 3.5u 2.5u 5n

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata energy.txt v(vddh) v(vddl) i(vhh) i(vll) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
+ v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
