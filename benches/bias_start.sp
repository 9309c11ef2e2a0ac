Bias reference start-up, VDDH ramps in 1 us and in 100 us
.include ../cells/vddl_detector.spice

* SUPPLIES AND REFERENCE
.param t_ramp=1u
vddh vddh 0 pwl(0 0 {t_ramp} {vdd})
vddl vddl 0 {vddl}
vref vref_source 0 0.2
rref vref_source vref 10k

* BLOCKS UNDER TEST
* The detector carries every copy of VBP and the only load on BIAS_OK.
xbias vbp bias_ok vddh 0 bias_ref
xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector

* CURRENT MONITOR
* One unit copy of the mirror, as the detector's tail devices see it. The supply current would
* also carry the charge of VBP and BIAS_OK, about 5% of the current during the 100 us ramp.
xmon mon vbp vddh vddh sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
vmon mon 0 0

* Each run lasts 40 us past the end of its ramp, so a reference that never starts reads above the limit.
.control
set num_threads=1
save v(vddh) i(vmon) v(bias_ok)
set wr_vecnames
set wr_singlescale

* Steps of up to 50 ns and 200 ns gave the same figure at ss_cold as 5 ns and 20 ns (21.15 us)
* in a quarter of the time.
tran 5n 41u 0 50n
wrdata bias_start_fast.txt v(vddh) i(vmon) v(bias_ok)

alterparam t_ramp=100u
reset
tran 20n 140u 0 200n
wrdata bias_start_slow.txt v(vddh) i(vmon) v(bias_ok)
.endc
.end
