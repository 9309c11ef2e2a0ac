VDDL_OK while VREF arrives late, VDDL absent or partly up

* SUPPLIES AND REFERENCE
* VREF rises 30 us after VDDH, well after the bias has started. VDDL follows VDDH to vddl_park
* and stays there until 60 us.
.param vddl_park=0
vddh vddh 0 pwl(0 0 1u {vdd})
vref vref_source 0 pwl(0 0 30u 0 31u 0.2)
rref vref_source vref 10k
vddl vddl 0 pwl(0 0 1u {vddl_park} 60u {vddl_park} 61u {vddl})

* BLOCKS UNDER TEST
xbias vbp bias_ok vddh 0 bias_ref
xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector
xclamp 0 vddl_ok iso pre_n vddh 0 iso_clamp

* SIMULATION
* Tight truncation control, because the kit's MOS models otherwise stop some runs with
* 'timestep too small' at the power-up or at a trip. The 200 ns print step is also the largest
* time step: against 20 ns it moved each figure by under 0.002 percentage points in 12 runs
* (three corners, four samples each) with a third of the time points.
.option trtol=1 chgtol=1e-16

* VDDL_OK
* Highest level before 60 us in % of VDDH, with VDDL at 0 V (ok_max_pct) and worst of VDDL at
* 0.1 and 0.25 V (partial_max_pct), and the level once VDDL has come up. VREF crosses the tap
* of a partial VDDL on its way up, so the comparator reads VDDL present for a moment there.
.control
set num_threads=1
save v(vddh) v(vddl_ok)

tran 200n 80u
meas tran vddh_level find v(vddh) at=59u
meas tran absent_max max v(vddl_ok) from=0 to=60u
meas tran ok_final find v(vddl_ok) at=80u
let ok_max_pct = absent_max / vddh_level * 100
let ok_final_pct = ok_final / vddh_level * 100
set vddh_level = "$&vddh_level"
print ok_max_pct
print ok_final_pct

alterparam vddl_park=0.1
reset
tran 200n 80u
meas tran low_max max v(vddl_ok) from=0 to=60u
set low_max = "$&low_max"

alterparam vddl_park=0.25
reset
tran 200n 80u
meas tran high_max max v(vddl_ok) from=0 to=60u
set high_max = "$&high_max"

let partial_max_pct = $high_max / $vddh_level * 100
if $low_max > $high_max
  let partial_max_pct = $low_max / $vddh_level * 100
end
print partial_max_pct
.endc
.end
