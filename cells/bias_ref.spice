.include nmos_stack.spice

.subckt bias_ref VBP BIAS_OK VDDH VSS

* PMOS MIRROR
XMP1 VBP VBP VDDH VDDH sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ long PMOS matches well and leaks little at ff_hot
XMP2 vbn VBP VDDH VDDH sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* NMOS PAIR, RATIO 4
* lv NMOS matches poorly at nA, so the pair that sets nUt ln(4) gets the large gate area and the
* mirror, whose error counts the same, is PMOS.
XMN1 vbn vbn VSS VSS nmos_stack w=2u
XMN2 VBP vbn src VSS nmos_stack w=8u

* SOURCE RESISTOR
* rhigh needs a fifth of the squares of rppd, but its -2300 ppm/K and its wider corner spread add to
* the PTAT rise, so the current spans 5.5 nA (ss_cold) to 14 nA (ff_hot) a branch against 7 to 11 nA
* on the rppd string. The length splits that change between the VREF-gate delay at ss_cold, which
* sets power_on, and the standby current at ff_hot.
XR1 src r1 VSS rhigh w=0.5u l=330u  $ 7.8 MOhm in all at tt, folded with XCN and XCS above it
XR2 r1 r2 VSS rhigh w=0.5u l=330u
XR3 r2 r3 VSS rhigh w=0.5u l=330u
XR4 r3 r4 VSS rhigh w=0.5u l=330u
XR5 r4 r5 VSS rhigh w=0.5u l=330u
XR6 r5 r6 VSS rhigh w=0.5u l=330u
XR7 r6 r7 VSS rhigh w=0.5u l=330u
XR8 r7 VSS VSS rhigh w=0.5u l=330u

* START-UP
* XMS1 copies a quarter of the branch current. In the DC solve's gmin steps the loop passes through
* a starved state held by the added conductances, and a full copy held BIAS_OK high there, so
* XMS3 stayed off and the solve had to jump to the running loop (design notes, Failures met).
XMS1 BIAS_OK VBP VDDH VDDH sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ charges BIAS_OK once the loop runs; a quarter of XMP1, so a starved loop reads as not running
XMS2 BIAS_OK VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ off, leaks BIAS_OK low when the loop is dead
XMS3 vbn BIAS_OK VDDH VDDH sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ injects into vbn until BIAS_OK is up
XCS BIAS_OK VSS cap_cmim w=3u l=3u  $ holds BIAS_OK low while VDDH ramps; a quarter of the area for the quarter-size XMS1, so BIAS_OK rises as fast

* LOOP COMPENSATION
* At high frequency the self-capacitance of the resistor string shorts the degeneration, and the
* loop gain rises towards the pair ratio. The rhigh string has a sixth of the poly area of the rppd
* one, so a quarter of the former capacitor still damps the loop, and the current settles sooner
* after start-up.
XCN vbn VSS cap_cmim w=12u l=12u
.ends bias_ref
