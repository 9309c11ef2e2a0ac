Flusi D-stage crowbar of bit 0 at 10 MHz, all eight bits toggling as in the energy bench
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
* Bias settles for 20 us, then 10 cycles pass before the 20 that are counted.
va0 a0 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)
va1 a1 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)
va2 a2 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)
va3 a3 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)
va4 a4 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)
va5 a5 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)
va6 a6 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)
va7 a7 0 pulse(0 {vddl} 20.025u 1n 1n 49n 100n)

* BANK
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7
+ stby vref vddl_ok vddh vddl 0 flusi_bank
xdrivers a0 a1 a2 a3 a4 a5 a6 a7 in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

* Device currents need the schematic (signoff sim --schematic). The window opens and closes 25 ns
* before an input edge, where every bit is quiet.
.save v(vddh) v(vddl) i(vhh) i(vll) v(in0) v(out0)
+ v(xdut.xarray.x0.b) v(xdut.xarray.x0.cp) v(xdut.xarray.x0.cm) v(xdut.xarray.x0.d) v(xdut.xarray.x0.m)
+ @n.xdut.xarray.x0.xmp2.nsg13_lv_pmos[ids] @n.xdut.xarray.x0.xmns.nsg13_lv_nmos[ids]
+ @n.xdut.xarray.x0.xmn2.nsg13_lv_nmos[ids] @n.xdut.xarray.x0.xmp4.nsg13_lv_pmos[ids]
+ @n.xdut.xarray.x0.xmn1.nsg13_lv_nmos[ids] @n.xdut.xarray.x0.xmpl2.nsg13_lv_pmos[ids]
+ @r.xdut.xarray.x0.xc1.r1[i]
.tran 0.5n 23u 21u

.control
set num_threads=1
run

* CROWBAR
* Overlap of MP2 and the pull-down through XMNS. A rising input's crowbar falls in the half-cycle
* where IN is high, so the input level splits the two edges.
let up = abs(@n.xdut.xarray.x0.xmp2.nsg13_lv_pmos[ids])
let down = abs(@n.xdut.xarray.x0.xmns.nsg13_lv_nmos[ids])
let overlap = (up + down - abs(up - down)) / 2
let high = v(in0) gt (v(vddl) / 2)
let overlap_high = overlap * high
let overlap_low = overlap * (1 - high)
let q_high = -1
let q_low = -1
meas tran q_high integ overlap_high from=21u to=23u
meas tran q_low integ overlap_low from=21u to=23u

* Only the part that also passes XMN2 reaches VSS during the edge. The rest charges the inner nodes
* of the stack.
let sink = abs(@n.xdut.xarray.x0.xmn2.nsg13_lv_nmos[ids])
let through = (overlap + sink - abs(overlap - sink)) / 2
let q_through = -1
meas tran q_through integ through from=21u to=23u

* ENERGY
let power = -(v(vddh) * i(vhh) + v(vddl) * i(vll))
let e_bank = -1
meas tran e_bank integ power from=21u to=23u

* CP RISE
* CP is read over the first counted high half-cycle. The crossing is measured only where CP gets there.
let in_half = v(vddl)[0] / 2
let cp_top = v(vddh)[0] - 0.1
let t_in = -1
let cp_high_v = -1
meas tran t_in when v(in0)=$&in_half rise=1
let t_out = t_in + 49n
meas tran cp_high_v max v(xdut.xarray.x0.cp) from=$&t_in to=$&t_out

* FIGURES
let cycles = 20
let crowbar_rise_fc = q_high / cycles * 1e15
let crowbar_fall_fc = q_low / cycles * 1e15
let crowbar_vss_fc = q_through / cycles * 1e15
let crowbar_fj = (q_high + q_low) / cycles * v(vddh)[0] * 1e15
let energy_fj = e_bank / (8 * cycles) * 1e15
let crowbar_pct = 100 * crowbar_fj / energy_fj
print crowbar_rise_fc crowbar_fall_fc crowbar_vss_fc crowbar_fj energy_fj crowbar_pct cp_high_v
if cp_high_v > cp_top
  meas tran t_cp when v(xdut.xarray.x0.cp)=$&cp_top rise=1 td=$&t_in
  let cp_top_ns = (t_cp - t_in) * 1e9
  print cp_top_ns
else
  echo CP stays below VDDH - 0.1 V for the whole high half-cycle
end

* WAVEFORMS OF BIT 0
set wr_vecnames
set wr_singlescale
wrdata crowbar.txt v(in0) v(out0) v(vddh) v(vddl) v(xdut.xarray.x0.b) v(xdut.xarray.x0.cp) v(xdut.xarray.x0.cm)
+ v(xdut.xarray.x0.d) v(xdut.xarray.x0.m) up down @n.xdut.xarray.x0.xmn2.nsg13_lv_nmos[ids]
+ @n.xdut.xarray.x0.xmp4.nsg13_lv_pmos[ids] @n.xdut.xarray.x0.xmn1.nsg13_lv_nmos[ids]
+ @n.xdut.xarray.x0.xmpl2.nsg13_lv_pmos[ids] @r.xdut.xarray.x0.xc1.r1[i]
.endc
.end
