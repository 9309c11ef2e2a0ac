detector trips, quasi-static VDDL ramp up and down

* SUPPLIES AND REFERENCE
* VDDL climbs at 0.6 mV/us through both trips at every corner and only then goes on to {vddl}.
* Halving that slope moves each trip by less than 1 mV.
.param top={max(vddl, 0.6)}
vddh vddh 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 20u 0 1020u 0.6 1040u {top} 1060u {top} 1080u 0.6 2080u 0)
vref vref_source 0 0.2
rref vref_source vref 10k

* BLOCKS UNDER TEST
* The bias and the clamp come from their own files where a configuration lists the detector alone.
.include ../cells/bias_ref.spice
.include ../cells/iso_clamp.spice
xbias vbp bias_ok vddh 0 bias_ref
xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector
xclamp 0 vddl_ok iso pre_n vddh 0 iso_clamp

* SIMULATION
* Tight truncation control, because the kit's MOS models otherwise stop some mismatch samples
* with 'timestep too small' at the power-up or at a trip. abstol is a tenth of the default, since
* the branch currents are a few nA and one sample at ss_cold stopped at the rising trip without it.
.option trtol=1 chgtol=1e-16 abstol=1e-13
.save v(vddl) v(vddl_ok)
* The 1 us print step is also the largest time step. Against 0.5 us it moved no trip by more than
* 0.005 mV in all 93 runs of the rows (three corners, nominal and 30 samples), with 37% fewer time
* points. A 2 us step stopped three samples at ss_cold with 'timestep too small' at node vref.
.tran 1u 2100u

* TRIPS
* The first crossings count, so a VDDL_OK pulse during power-up reads as a trip at 0 V.
.meas tran rise_v find v(vddl) when v(vddl_ok)={vdd/2} rise=1
.meas tran fall_v find v(vddl) when v(vddl_ok)={vdd/2} fall=1
.meas tran hyst_mv param='(rise_v-fall_v)*1000'
.end
