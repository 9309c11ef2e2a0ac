Bias loop settling after a small VDDH step up and down

* SUPPLIES AND REFERENCE
* VDDH steps by 20 mV in 50 ns once the bias has settled, and back again. The bias has its own
* VDDH source with the same waveform, and its current is saved for inspection only.
.param t_up=80u t_down=160u dv=0.02 t_edge=50n
vddh vddh_src 0 pwl(0 0 1u {vdd} {t_up} {vdd} {t_up+t_edge} {vdd+dv} {t_down} {vdd+dv} {t_down+t_edge} {vdd})
rddh vddh_src vddh 10
vbias vbias_src 0 pwl(0 0 1u {vdd} {t_up} {vdd} {t_up+t_edge} {vdd+dv} {t_down} {vdd+dv} {t_down+t_edge} {vdd})
rbias vbias_src vddh_bias 10
vddl vddl 0 {vddl}
vref vref_source 0 0.2
rref vref_source vref 10k

* BLOCKS UNDER TEST
xbias vbp bias_ok vddh_bias 0 bias_ref
xdetector vddl vref vbp bias_ok vddl_ok vddh 0 vddl_detector
xclamp 0 vddl_ok iso pre_n vddh 0 iso_clamp

* vbn is the gate of the NMOS pair, so it follows the branch current of the diode XMN1 exactly,
* without the direct coupling of the step that the supply current carries.
.control
set num_threads=1
save v(vddh_bias) v(xbias.vbn) i(vbias)
tran 10n 240u
set wr_vecnames
set wr_singlescale
wrdata bias_loop.txt v(vddh_bias) v(xbias.vbn) i(vbias)
.endc
.end
