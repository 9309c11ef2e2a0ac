divider step response, VDDL 0 to {vddl} in 1 us and back

* SUPPLIES AND REFERENCE
vddh vddh 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 20u 0 21u {vddl} 40u {vddl} 41u 0)
vref vref_source 0 0.2
rref vref_source vref 10k

* BLOCKS UNDER TEST
xbias vbp bias_ok vddh 0 bias_ref
xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector
xclamp 0 vddl_ok iso pre_n vddh 0 iso_clamp

* SIMULATION
* Tight truncation control, because the kit's MOS models otherwise stop some runs with
* 'timestep too small' at the power-up or at a trip.
.option trtol=1 chgtol=1e-16
.save v(vddl) v(xdetector.tap) v(vddl_ok) v(iso)
.tran 10n 45u

* DIVIDER LAG
* The tap is compared with 8/13 of VDDL, its ratio while VDDL_OK is low, at the design trip of 0.365 V.
.meas tran vddl_at_trip when v(vddl)=0.365 rise=1
.meas tran tap_at_trip when v(xdetector.tap)={0.365*8/13} rise=1
.meas tran lag_us param='(tap_at_trip-vddl_at_trip)*1e6'

* DECISIONS
* Rising decision from VDDL at 0.365 V to VDDL_OK at half VDDH, and the clamp from the start of the
* collapse at 40 us to ISO at 90% of VDDH.
.meas tran ok_rise when v(vddl_ok)={vdd/2} rise=1
.meas tran decide_us param='(ok_rise-vddl_at_trip)*1e6'
.meas tran iso_rise when v(iso)={0.9*vdd} rise=1 td=40u
.meas tran clamp_us param='(iso_rise-40u)*1e6'
.end
