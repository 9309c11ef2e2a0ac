.include nmos_stack.spice

.subckt vddl_detector VDDL VREF VBP BIAS_OK VDDL_OK VDDH VSS

* DIVIDER
* Thirteen equal rhigh units, four above the switched one and eight below the tap. The DC
* solver adds a conductance at each string node during its gmin steps, and a string of fewer
* units sags less under it.
XRD01 VDDL d01 VSS rhigh w=0.5u l=340u  $ 1.1 MOhm at tt, about 58 nA for the string at ff_hot and 0.5 V, which keeps standby under 200 nA there
XRD02 d01 d02 VSS rhigh w=0.5u l=340u
XRD03 d02 d03 VSS rhigh w=0.5u l=340u
XRD04 d03 seg VSS rhigh w=0.5u l=340u
XRD05 seg tap VSS rhigh w=0.5u l=340u
XRD06 tap d06 VSS rhigh w=0.5u l=340u
XRD07 d06 d07 VSS rhigh w=0.5u l=340u
XRD08 d07 d08 VSS rhigh w=0.5u l=340u
XRD09 d08 d09 VSS rhigh w=0.5u l=340u
XRD10 d09 d10 VSS rhigh w=0.5u l=340u
XRD11 d10 d11 VSS rhigh w=0.5u l=340u
XRD12 d11 d12 VSS rhigh w=0.5u l=340u
XRD13 d12 VSS VSS rhigh w=0.5u l=340u

* HYSTERESIS
* Shorting one unit once VDDL_OK is high raises the ratio from 8/13 to 8/12, so the falling trip
* sits 7.7% below the rising one at every corner. A switch in series with the input would leave
* the gate floating for a moment at each change.
XMSW seg hold tap VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ a few kOhm against 1.1 MOhm

* HYSTERESIS GATE
* XCH carries each rising edge of VDDL_OK onto the switch gate, and XMHS holds it high at DC with
* a fiftieth of the unit current. The DC solver's gmin steps pull the weakly held gate low, so the
* switch stays open while the tap crosses the trip, and closes only once the tap lies above it.
* With the switch driven from VDDL_OK the solve had to jump onto the other branch of the
* hysteresis there and failed (design notes, DC operating point at the crossings).
* The pull-down and the hold source switch on ok_b, one gate after VDDL_OK, and XCH sees ok_d,
* one gate later still, so the pull-down is off before the edge reaches the gate. Gated from
* ok_n, the pull-down was still on while VDDL_OK rose and took the edge away at tt and ff_hot.
XMBP ok_b VDDL_OK VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ l=0.25u leaks a third of the 0.13u device at ff_hot
XMBN ok_b VDDL_OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDP ok_d ok_b VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMDN ok_d ok_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCH hold ok_d cap_cmim w=3u l=3u  $ about seven times the gate node
XMHS hold_src VBP VDDH VDDH sg13_lv_pmos w=0.15u l=8u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak against the solver's conductance
XMHP hold ok_b hold_src VDDH sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMHN1 hold ok_b hold_mid VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ two in series leak under XMHS at ff_hot
XMHN2 hold_mid ok_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* DIVIDER COMPENSATION
* Capacitive divider at the tap, sized above the inverse resistor ratio to carry the
* self-capacitance of the string and the input pair as well.
XCTA tap VDDL cap_cmim w=25u l=16u
XCTS tap VSS cap_cmim w=14u l=12.5u

* INPUT PAIR
* The tap side has two units against one on VREF, about 20 mV of built-in offset, so that equal
* inputs read as VDDL absent (VDDL and VREF both at 0 V while VREF is late).
XMT tail VBP VDDH VDDH sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMT2 tail VBP VDDH VDDH sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA1 da tap tail VDDH sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 4 um2 a unit for offset, bulk on VDDH for headroom
XMA2 da tap tail VDDH sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB db VREF tail VDDH sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* KEEP-ALIVE
* A tenth of the tail into each side keeps db from collapsing while VDDL is absent, which halves
* the rising decision time. The two currents cancel at the balance point.
XMKA da VBP VDDH VDDH sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMKB db VBP VDDH VDDH sg13_lv_pmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* LOAD MIRROR
* A small diode on each side keeps the gain of the first stage to a few tens. At full gain the
* output pole lags a slow ramp by several microseconds and shifts both trips by a few mV.
XLB db db VSS VSS nmos_stack w=2u
XLA da db VSS VSS nmos_stack w=2u
XGB db db VSS VSS nmos_stack w=0.3u  $ a seventh of the mirror
XGA da da VSS VSS nmos_stack w=0.3u

* SECOND STAGE
XMN5 o2 da VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 o2 VBP VDDH VDDH sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice the unit current, for the wake time

* VDDL FLOOR
* low_n is high while VDDL sits below about 0.03 V (ff_hot) to 0.2 V (ss_cold), well under the
* trip, or while the VREF gate below reads VREF as absent. It holds VDDL_OK low while VREF is late,
* where the comparator would otherwise read any VDDL above its offset as present.
XMP9 low_n VBP VDDH VDDH sg13_lv_pmos w=0.7u l=2u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ a third of the unit current
XMN9 low_n VDDL floor_mid VSS sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ low threshold, leaks a third of XMP9 at ff_hot
XMN11 floor_mid vref_ok VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCL low_n VDDH cap_cmim w=4u l=4u  $ carries low_n up with VDDH before the bias runs

* VREF GATE
* A pair with four units on VREF against one on VSS, its VREF side loaded by a mirrored sink,
* reads VREF as present above about 90 mV (45 to 125 mV over corners and mismatch). XCR delays
* vref_ok by about 4 us, so the comparator settles first while VREF rises through the tap of a
* partly present VDDL.
XMRT ref_tail VBP VDDH VDDH sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRA1 ref_side VREF ref_tail VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRA2 ref_side VREF ref_tail VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRA3 ref_side VREF ref_tail VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRA4 ref_side VREF ref_tail VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRB VSS VSS ref_tail VDDH sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMRS ref_bias VBP VDDH VDDH sg13_lv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XLRB ref_bias ref_bias VSS VSS nmos_stack w=0.6u
XLRA ref_side ref_bias VSS VSS nmos_stack w=0.4u
XMRN vref_ok ref_side VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP vref_ok VBP VDDH VDDH sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCR vref_ok VSS cap_cmim w=2u l=2u  $ also holds vref_ok low while the bias starts

* OUTPUT
* VDDL_OK stays low until the bias reference reports that it runs.
XMP6 ok_n o2 VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 ok_n BIAS_OK VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN6 ok_n o2 nand_mid VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN7 nand_mid BIAS_OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP8 nor_mid ok_n VDDH VDDH sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP10 VDDL_OK low_n nor_mid VDDH sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN8 VDDL_OK ok_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN10 VDDL_OK low_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCOK VDDL_OK VSS cap_cmim w=4u l=4u  $ outweighs the PMOS gates of the clamp, which couple VDDL_OK to VDDH below 0.5 V

.ends vddl_detector
