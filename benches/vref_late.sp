VDDL_OK while VREF arrives late, VDDL absent

* SUPPLIES AND REFERENCE
* VREF rises 30 us after VDDH, well after the bias has started, and VDDL stays at 0 V until 60 us.
vddh vddh 0 pwl(0 0 1u {vdd})
vref vref_source 0 pwl(0 0 30u 0 31u 0.2)
rref vref_source vref 10k
vddl vddl 0 pwl(0 0 60u 0 61u {vddl})

* BLOCKS UNDER TEST
xbias vbp bias_ok vddh 0 bias_ref
xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector
xclamp 0 vddl_ok iso pre_n vddh 0 iso_clamp

* SIMULATION
* Tight truncation control, because the kit's MOS models otherwise stop some runs with
* 'timestep too small' at the power-up or at a trip.
.option trtol=1 chgtol=1e-16
.save v(vddl_ok)
.tran 20n 80u

* VDDL_OK
* Highest level while VDDL is absent, and the level once VDDL has come up, both in % of VDDH.
.meas tran ok_max max v(vddl_ok) from=0 to=60u
.meas tran ok_max_pct param='ok_max/vdd*100'
.meas tran ok_final find v(vddl_ok) at=80u
.meas tran ok_final_pct param='ok_final/vdd*100'
.end
