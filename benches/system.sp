Flusi whole-bank sequence: VDDH power-up, wake, pattern, standby and VDDL collapse
.include ../cells/flusi_bank.spice
.include harness.inc
.include ../tests/cases/system_stimulus.inc

* SUPPLIES
vhh vddh 0 pwl(0 0 1u {vdd})
vll vddl 0 pwl(0 0 {t_vddl_on} 0 {t_vddl_on+1u} {vddl} {t_vddl_off} {vddl} {t_vddl_off+1u} 0)
vld vddl_drv 0 pwl(0 0 {t_vddl_on} 0 {t_vddl_on+1u} {vddl} {t_vddl_off} {vddl} {t_vddl_off+1u} 0)  $ core inverters
vhl vddh_load 0 pwl(0 0 1u {vdd})
vhc vddh_ctl 0 pwl(0 0 1u {vdd})                 $ always-on controller

* ALWAYS-ON CONTROLS
* VREF comes up only after VDDH has settled, as the always-on domain may deliver it late.
vrefsrc vref_src 0 pwl(0 0 {t_vref_on} 0 {t_vref_on+1u} 0.2)
rref vref_src vref 10k
vstby stby_a 0 pwl(0 0 {t_stby_on} 0 {t_stby_on+1n} {vdd} {t_stby_off} {vdd} {t_stby_off+1n} 0)
xstby stby stby_a vddh_ctl 0 sg13g2_buf_1
xok ok_n vddl_ok vddh_ctl 0 sg13g2_inv_1          $ controller input

* BANK
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers a0 a1 a2 a3 a4 a5 a6 a7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

.save v(vddh) v(vddl_ok) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
* ngspice's default tolerances and up to 5 ns a step between edges make the run four times
* shorter. Output edges move by at most 1.6% of their delay (ss_cold, VDDL 0.45 V).
.option reltol=1e-3 trtol=7
.tran 1n {t_stop} 0 5n

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata system.txt v(vddh) v(vddl_ok) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
