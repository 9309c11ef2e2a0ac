Flusi VDDL ramp and collapse with static mixed inputs
.include ../cells/flusi_bank.spice
.include harness.inc
.include ../tests/cases/static_stimulus.inc

* SUPPLIES
* Every supply starts at 0 V, because the operating point with VDDH up and VDDL at 0 V fails at ss_cold.
* The core's inverters ramp and collapse with VDDL, as the core's own supply would.
vhh vddh 0 pwl(0 0 1u {vdd})
vll vddl 0 pwl(0 0 25u 0 26u {vddl} 35u {vddl} 36u 0)
vld vddl_drv 0 pwl(0 0 25u 0 26u {vddl} 35u {vddl} 36u 0)
vhl vddh_load 0 pwl(0 0 1u {vdd})
vhc vddh_ctl 0 pwl(0 0 1u {vdd})                 $ always-on controller

* ALWAYS-ON CONTROLS
* VREF comes up only after VDDH has settled, as the always-on domain may deliver it late.
vrefsrc vref_src 0 pwl(0 0 2u 0 3u 0.2)
rref vref_src vref 10k
vstby stby_a 0 0
xstby stby stby_a vddh_ctl 0 sg13g2_buf_1
xok ok_n vddl_ok vddh_ctl 0 sg13g2_inv_1          $ controller input

* BANK
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers a0 a1 a2 a3 a4 a5 a6 a7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* VDDL ramps 24 us after VDDH reaches 90%, past the power-on limit. Steps of up to 10 ns move
* the glitch by under 0.1% of itself and leave the wake time as it was.
.save v(vddh) v(vddl) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.tran 1n 41u 0 10n

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata supply.txt v(vddh) v(vddl) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
.endc
.end
