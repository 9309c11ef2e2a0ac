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
XR1 src r1 VSS rppd w=0.5u l=1750u  $ 8 MOhm in all, about 9 nA a branch at tt
XR2 r1 r2 VSS rppd w=0.5u l=1750u
XR3 r2 r3 VSS rppd w=0.5u l=1750u
XR4 r3 r4 VSS rppd w=0.5u l=1750u
XR5 r4 r5 VSS rppd w=0.5u l=1750u
XR6 r5 r6 VSS rppd w=0.5u l=1750u
XR7 r6 r7 VSS rppd w=0.5u l=1750u
XR8 r7 r8 VSS rppd w=0.5u l=1750u
XR9 r8 VSS VSS rppd w=0.5u l=1750u

* START-UP
* XMS1 copies a quarter of the branch current. In the DC solve's gmin steps the loop passes through
* a starved state held by the added conductances, and a full copy held BIAS_OK high there, so
* XMS3 stayed off and the solve had to jump to the running loop (design notes, Failures met).
XMS1 BIAS_OK VBP VDDH VDDH sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ charges BIAS_OK once the loop runs; a quarter of XMP1, so a starved loop reads as not running
XMS2 BIAS_OK VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ off, leaks BIAS_OK low when the loop is dead
XMS3 vbn BIAS_OK VDDH VDDH sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ injects into vbn until BIAS_OK is up
XCS BIAS_OK VSS cap_cmim w=3u l=3u  $ holds BIAS_OK low while VDDH ramps; a quarter of the area for the quarter-size XMS1, so BIAS_OK rises as fast

* LOOP COMPENSATION
* Above about 30 kHz the self-capacitance of the resistor string shorts the degeneration, and the
* loop gain rises towards the pair ratio. A slow pole on vbn keeps the start-up from ringing for 15 us.
XCN vbn VSS cap_cmim w=24u l=24u

* estimated wire loads
Cw_vbp VBP VSS 2f
Cw_vbn vbn VSS 2f
.ends bias_ref
