Flusi pseudo-random pattern, 100 cycles at 2 MHz on all eight bits
.include ../cells/flusi_bank.spice
.include harness.inc
.include ../tests/cases/pattern_stimulus.inc

* SUPPLIES
vhh vddh 0 {vdd}
vll vddl 0 {vddl}
vld vddl_drv 0 {vddl}                            $ core inverters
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

.save v(vddh) v(vddl_ok) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
* ngspice's default tolerances make the run four times shorter, and steps of up to 20 ns between
* edges take a fifth of the time points away. Output edges move by at most 1.6% of their delay
* (ss_cold, VDDL 0.45 V).
.option reltol=1e-3 trtol=7
.tran 1n {t_stop} 0 20n

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata pattern.txt v(vddh) v(vddl_ok) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
