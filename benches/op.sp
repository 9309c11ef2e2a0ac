Flusi DC operating point of the whole bank over input codes and input loads
.include ../cells/flusi_bank.spice
.include harness.inc

* CASE
* code is the input word (bit i on IN[i]), cin_ff the capacitor from each IN to VSS in fF.
.param code=0 cin_ff=0
.param bit0={floor(code/1)-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}
.param bit6={floor(code/64)-2*floor(code/128)}
.param bit7={floor(code/128)-2*floor(code/256)}

* SUPPLIES
vhh vddh 0 {vdd}
vll vddl 0 {vddl}
vld vddl_drv 0 {vddl}                            $ core inverters
vhl vddh_load 0 {vdd}                            $ load buffers
vhc vddh_ctl 0 {vdd}                             $ always-on controller

* ALWAYS-ON CONTROLS
vrefsrc vref_src 0 0.2
rref vref_src vref 10k
vstby stby_a 0 0
xstby stby stby_a vddh_ctl 0 sg13g2_buf_1
xok ok_n vddl_ok vddh_ctl 0 sg13g2_inv_1          $ controller input

* INPUTS
* Each core inverter inverts, so A[i] is low where bit i is high. The capacitors are open at DC,
* but they decide where ngspice's transient fallback ends.
va0 a0 0 {vddl*(1-bit0)}
va1 a1 0 {vddl*(1-bit1)}
va2 a2 0 {vddl*(1-bit2)}
va3 a3 0 {vddl*(1-bit3)}
va4 a4 0 {vddl*(1-bit4)}
va5 a5 0 {vddl*(1-bit5)}
va6 a6 0 {vddl*(1-bit6)}
va7 a7 0 {vddl*(1-bit7)}
cin0 in0 0 {cin_ff*1e-15}
cin1 in1 0 {cin_ff*1e-15}
cin2 in2 0 {cin_ff*1e-15}
cin3 in3 0 {cin_ff*1e-15}
cin4 in4 0 {cin_ff*1e-15}
cin5 in5 0 {cin_ff*1e-15}
cin6 in6 0 {cin_ff*1e-15}
cin7 in7 0 {cin_ff*1e-15}

* BANK
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers a0 a1 a2 a3 a4 a5 a6 a7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* SOLVES
* One DC solve for each code and load, each from a freshly loaded circuit. scripts/op_figures.py
* reads the log between the op_case and op_end lines of each solve and counts as a failure a solve
* that ngspice gave up on, one that fell back to its transient operating point, and one whose
* VDDL_OK or outputs are not at the rails that the code asks for.
* ngspice's defaults are plain Newton, gmin stepping and source stepping, then a transient of 10 us.
* `optran 1 1 1` keeps the first three as they are and shortens that transient to 1 ns, since its
* end state counts as a failure whatever it is. The solve itself runs under the options alone.
.control
set num_threads=1
set codes = ( 0 255 85 165 )
set loads = ( 0 5 15 20 30 40 60 )
echo op_plan codes $codes loads $loads
foreach code $codes
  foreach cin $loads
    alterparam code=$code
    alterparam cin_ff=$cin
    reset
    optran 1 1 1 20p 1n 0
    echo "op_case code=$code cin_ff=$cin"
    op
    print v(vddh) v(vddl) v(vddl_ok) v(in0) v(in1) v(in2) v(in3) v(in4) v(in5) v(in6) v(in7)
    print v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
    echo "op_end code=$code cin_ff=$cin"
  end
end
.endc
.end
