detector hysteresis against VDDL ripple just above the rising trip

* SUPPLIES AND REFERENCE
* The first run finds the rising trip on a slow ramp (0.6 mV/us, as in the detector bench). The
* second ramps VDDL in 1 us to 8 mV above it, and from 30 us on adds 12 mV of ripple at 100 kHz,
* less than the hysteresis, so VDDL_OK must rise once and stay high.
.param slow=1 park_level=0.38
.param top={max(vddl, 0.6)}
vddh vddh 0 pwl(0 0 1u {vdd})
vslow vddl_ramp 0 pwl(0 0 20u 0 21u {0.3*slow} 271u {0.45*slow} 291u {top*slow})
vpark vddl_park vddl_ramp pwl(0 0 20u 0 21u {park_level*(1-slow)})
vripple vddl vddl_park sin(0 {0.012*(1-slow)} 100k 30u)
vref vref_source 0 0.2
rref vref_source vref 10k

* BLOCKS UNDER TEST
xbias vbp bias_ok vddh 0 bias_ref
xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector
xclamp 0 vddl_ok iso pre_n vddh 0 iso_clamp

* SIMULATION
* As in the detector bench, abstol is a tenth of the default for the few-nA branches.
.option trtol=1 chgtol=1e-16 abstol=1e-13

.control
set num_threads=1
save v(vddh) v(vddl) v(vddl_ok)

* RISING TRIP
tran 0.5u 300u
let half = v(vddh)[length(v(vddh)) - 1] / 2
let rise_v = -1
meas tran rise_v find v(vddl) when v(vddl_ok)=$&half rise=1
if rise_v < 0.2
  echo hysteresis bench: no rising trip found, no figures
  quit 1
end
let park_v = rise_v + 0.008
print rise_v
print park_v
set half_level = "$&half"

* RIPPLE
* The first run's vectors leave scope with reset, so the threshold goes on as a variable.
alterparam slow=0
alterparam park_level=$&park_v
reset
tran 0.1u 300u

* VDDL_OK EDGES
* A failed measure keeps its old value, so each one is preset to -1.
let ok_edges = 0
let searching = 1
while searching
  let next = ok_edges + 1
  let t_edge = -1
  meas tran t_edge when v(vddl_ok)=$half_level cross=$&next
  if t_edge > 0
    let ok_edges = next
  else
    let searching = 0
  end
  if ok_edges >= 200
    let searching = 0
  end
end
print ok_edges
.endc
.end
