Flusi shifter array collapse and quick re-wake
.include harness.inc

.param t_fall=2u t_back=6u t_release=8u
* The clamp acts where the falling VDDL ramp crosses the detector's falling trip.
.param t_clamp={t_fall + (1 - 0.33/vddl)*1u}

* SUPPLIES
* The core inverters lose their supply together with VDDL.
Vvddh vddh 0 {vdd}
Vvddl vddl 0 PWL(0 {vddl} {t_fall} {vddl} {t_fall+1u} 0 {t_back} 0 {t_back+1u} {vddl})
Vdrive vddl_drv 0 PWL(0 {vddl} {t_fall} {vddl} {t_fall+1u} 0 {t_back} 0 {t_back+1u} {vddl})
Vload vddh_load 0 {vdd}

* CLAMP LINES
Viso iso_drv 0 PWL(0 0 {t_clamp} 0 {t_clamp+1n} {vdd} {t_release} {vdd} {t_release+1n} 0)
Riso iso_drv iso 2k
Vpre pre_drv 0 PWL(0 {vdd} {t_clamp} {vdd} {t_clamp+1n} 0 {t_release} 0 {t_release+1n} {vdd})
Rpre pre_drv pre_n 2k

* INPUT PATTERN
* Even bits are high before the collapse and low after it, odd bits stay low.
Vwas_high drv_was_high 0 PWL(0 0 {t_back} 0 {t_back+1u} {vddl})
Vstay_low drv_stay_low 0 PWL(0 {vddl} {t_fall} {vddl} {t_fall+1u} 0 {t_back} 0 {t_back+1u} {vddl})

* DEVICE UNDER TEST
xdrivers drv_was_high drv_stay_low drv_was_high drv_stay_low drv_was_high drv_stay_low drv_was_high drv_stay_low
+ in0 in1 in2 in3 in4 in5 in6 in7 vddl_drv 0 in_drivers
xdut in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 iso pre_n vddh vddl 0 shifter_array
xloads out0 out1 out2 out3 out4 out5 out6 out7 vddh_load 0 out_loads

.control
set num_threads=1
save v(vddh) v(vddl) v(iso) v(pre_n) v(in0) v(out0)
+ v(xdut.x0.b) v(xdut.x0.cm) v(xdut.x0.cp) v(xdut.x0.d) v(xdut.x0.m) v(xdut.x0.en) v(xdut.x0.sw) v(xdut.x0.pd) v(xdut.x0.on)
+ v(xdut.x0.pre) v(xdut.x0.nor) v(xdut.x0.keep) v(xdut.x0.keep_mid)
tran 1n 10u 0 5n

* NODES OF BIT 0
let n_vdd = v(vddh)
let n_vddl = v(vddl)
let n_vss = 0 * v(vddh)
let n_iso = v(iso)
let n_pre_n = v(pre_n)
let n_in = v(in0)
let n_out = v(out0)
let n_b = v(xdut.x0.b)
let n_cm = v(xdut.x0.cm)
let n_cp = v(xdut.x0.cp)
let n_d = v(xdut.x0.d)
let n_m = v(xdut.x0.m)
let n_en = v(xdut.x0.en)
let n_on = v(xdut.x0.on)
let n_sw = v(xdut.x0.sw)
let n_pd = v(xdut.x0.pd)
let n_pre = v(xdut.x0.pre)
let n_nor = v(xdut.x0.nor)
let n_keep = v(xdut.x0.keep)
let n_keep_mid = v(xdut.x0.keep_mid)

* TERMINAL PAIRS
* Each line takes drain, gate and source of one transistor of the slice.
let stress = 0
let worst = max(max(vecmax(abs(n_b - n_in)), vecmax(abs(n_in - n_vddl))), vecmax(abs(n_b - n_vddl)))
echo XMPI $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_b - n_in)), vecmax(abs(n_in - n_vss))), vecmax(abs(n_b - n_vss)))
echo XMNI $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_cm - n_b)), vecmax(abs(n_b - n_vddl))), vecmax(abs(n_cm - n_vddl)))
echo XMP1 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_cp - n_b)), vecmax(abs(n_b - n_vss))), vecmax(abs(n_cp - n_vss)))
echo XMN1 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_en - n_in)), vecmax(abs(n_in - n_b))), vecmax(abs(n_en - n_b)))
echo XMN3 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_m - n_d)), vecmax(abs(n_d - n_on))), vecmax(abs(n_m - n_on)))
echo XMN4 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_on - n_pre_n)), vecmax(abs(n_pre_n - n_en))), vecmax(abs(n_on - n_en)))
echo XMNE $&worst
let stress = max(stress, worst)
let worst = vecmax(abs(n_m - n_vdd))
echo XMP3 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_cp - n_m)), vecmax(abs(n_m - n_vdd))), vecmax(abs(n_cp - n_vdd)))
echo XMP4 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_keep - n_d)), vecmax(abs(n_d - n_vdd))), vecmax(abs(n_keep - n_vdd)))
echo XMPK $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_keep_mid - n_vss)), vecmax(abs(n_vss - n_keep))), vecmax(abs(n_keep_mid - n_keep)))
echo XMPL1 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_cp - n_vss)), vecmax(abs(n_vss - n_keep_mid))), vecmax(abs(n_cp - n_keep_mid)))
echo XMPL2 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_d - n_cp)), vecmax(abs(n_cp - n_vdd))), vecmax(abs(n_d - n_vdd)))
echo XMP2 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_d - n_cp)), vecmax(abs(n_cp - n_sw))), vecmax(abs(n_d - n_sw)))
echo XMNS $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_sw - n_pre_n)), vecmax(abs(n_pre_n - n_pd))), vecmax(abs(n_sw - n_pd)))
echo XMNP $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_pd - n_cm)), vecmax(abs(n_cm - n_vss))), vecmax(abs(n_pd - n_vss)))
echo XMN2 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_d - n_pre_n)), vecmax(abs(n_pre_n - n_vdd))), vecmax(abs(n_d - n_vdd)))
echo XMPP $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_pre - n_pre_n)), vecmax(abs(n_pre_n - n_vdd))), vecmax(abs(n_pre - n_vdd)))
echo XMPR $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_pre - n_pre_n)), vecmax(abs(n_pre_n - n_vss))), vecmax(abs(n_pre - n_vss)))
echo XMNR $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_cp - n_pre)), vecmax(abs(n_pre - n_cm))), vecmax(abs(n_cp - n_cm)))
echo XMNC $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_nor - n_iso)), vecmax(abs(n_iso - n_vdd))), vecmax(abs(n_nor - n_vdd)))
echo XMPO1 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_out - n_d)), vecmax(abs(n_d - n_nor))), vecmax(abs(n_out - n_nor)))
echo XMPO2 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_out - n_d)), vecmax(abs(n_d - n_vss))), vecmax(abs(n_out - n_vss)))
echo XMNO1 $&worst
let stress = max(stress, worst)
let worst = max(max(vecmax(abs(n_out - n_iso)), vecmax(abs(n_iso - n_vss))), vecmax(abs(n_out - n_vss)))
echo XMNO2 $&worst
let stress = max(stress, worst)

* FIGURE
let stress_v = stress
print stress_v
.endc

.end
