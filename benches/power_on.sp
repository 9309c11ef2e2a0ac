Flusi VDDH power-on with VDDL present, 1 us and 100 us ramps
.include ../cells/flusi_bank.spice
.include harness.inc
.include ../tests/cases/static_stimulus.inc

.param t_ramp=1u

* SUPPLIES
* The load buffers and the controller share the always-on ramp.
vhh vddh 0 pwl(0 0 {t_ramp} {vdd})
vll vddl 0 {vddl}
vld vddl_drv 0 {vddl}                            $ core inverters
vhl vddh_load 0 pwl(0 0 {t_ramp} {vdd})
vhc vddh_ctl 0 pwl(0 0 {t_ramp} {vdd})           $ always-on controller

* ALWAYS-ON CONTROLS
* VREF comes up only after VDDH has settled, as the always-on domain may deliver it late.
vrefsrc vref_src 0 pwl(0 0 {t_ramp+1u} 0 {t_ramp+2u} 0.2)
rref vref_src vref 10k
vstby stby_a 0 0
xstby stby stby_a vddh_ctl 0 sg13g2_buf_1
xok ok_n vddl_ok vddh_ctl 0 sg13g2_inv_1          $ controller input

* BANK
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers a0 a1 a2 a3 a4 a5 a6 a7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* Each run lasts 30 us past the end of its ramp, so a bank that is never ready reads above the limit.
.control
set num_threads=1
save v(vddh) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
set wr_vecnames
set wr_singlescale

tran 2n 31u 0 20n
wrdata power_on_fast.txt v(vddh) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)

alterparam t_ramp=100u
reset
tran 10n 130u 0 50n
wrdata power_on_slow.txt v(vddh) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
