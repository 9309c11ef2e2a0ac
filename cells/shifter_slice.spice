.subckt shifter_slice IN OUT ISO PRE_N VDDH VDDL VSS

* INV_L1
XMPI b IN VDDL VDDL sg13_lv_pmos w=0.7u l=0.3u as=0.238p ad=0.238p ps=2.08u pd=2.08u  $ l=0.3u: lower threshold at ss, 0 C, so B starts earlier on the tail of a falling IN
XMNI b IN VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ lowest threshold at l=0.5u, also sinks the mirror current; 10 mV sigma

* COUPLING CAPACITOR
XMP1 cm b VDDL VDDL sg13_lv_pmos w=0.15u l=0.18u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ only holds CM at VDDL, the mirror lifts both plates
* XMPD is always off. While the input is low MP1 and the plate short are off too, and CM would be
* held by 0.04 pS of leakage only, too little for the DC solve's last gmin step at ss, 0 C.
XMPD cm VDDL VDDL VDDL sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ leaks CM to VDDL, where it settles anyway; under 0.6 nA where CM is held low (clamped, standby)
XMN1 cp b VSS VSS sg13_lv_nmos w=0.8u l=0.5u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ ten times the keeper at ss, 0 C, VDDL 0.45 V; 6 mV sigma
XC1 cp cm cap_cmim w=2.5u l=2.5u  $ 9.4 fF, still twice the load on CM; the mirror lifts less of it on the edge after a long low

* MIRROR
* MN3 returns to B rather than VSS. B sits at VDDL while the input is low, so MN3 is held at
* Vgs = -VDDL and the mirror leaks nothing in standby. XMNE cuts the mirror while PRE_N is low,
* since MP4, the plate short and MP1 would otherwise carry current from VDDH into VDDL.
XMN3 en IN b VSS sg13_lv_nmos w=0.2u l=0.5u as=0.068p ad=0.068p ps=1.08u pd=1.08u  $ starts the mirror; wider costs more on the falling IN than it gains on the rising one
XMN4 m d on VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ full VDDH gate drive
XMNE on PRE_N en VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ mirror off while the plates are shorted
XMP3 m m VDDH VDDH sg13_lv_pmos w=0.15u l=0.22u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ mirror reference at the smallest size
XMP4 cp m VDDH VDDH sg13_lv_pmos w=0.9u l=0.22u as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ ratio 6; l=0.22u keeps its standby leakage under 1 nA

* KEEPER
* The switch is gated by D and the current is set by two long devices with grounded gates,
* so D sees a small gate.
XMPK keep d VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ switch only; l=0.5u leaks a tenth of l=0.13u
XMPL1 keep_mid VSS keep VDDH sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ two in series for 20 um, the model stops at 10 um
XMPL2 cp VSS keep_mid VDDH sg13_lv_pmos w=0.15u l=10u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ 0.27 uA against MN1 at ss, 0 C; 14 nA at 20 mV at ff, 85 C

* VDDH INVERTER WITH STANDBY SWITCH
XMP2 d cp VDDH VDDH sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ raises D in about 1 ns; weak enough for MN2 to win once CP is high
XMNS d cp sw VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ standby switch, shortest length leaks least
XMNP sw PRE_N pd VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ opens the pull-down while PRE_N is low
XMN2 pd cm VSS VSS sg13_lv_nmos w=0.6u l=0.3u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ VDDL gate drive; small gate keeps the bootstrap ratio
XMPP d PRE_N VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ holds D against leakage only

* PLATE SHORT
* While VDDL is absent the two plates are shorted, so C cannot carry charge through a collapse.
* In normal operation the gate sits at 0 V and the device only bleeds CM up to about one
* threshold below ground after a falling input.
XMPR pre PRE_N VDDH VDDH sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ drives one gate
XMNR pre PRE_N VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ drives one gate
XMNC cp pre cm VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ smallest and highest threshold, to bleed least

* OUTPUT DRIVER
XMPO1 nor ISO VDDH VDDH sg13_lv_pmos w=1.5u l=0.18u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 22 fF load in under 1 ns; l=0.18u for a third of the leakage
XMPO2 OUT d nor VDDH sg13_lv_pmos w=1.5u l=0.18u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ matches XMPO1
XMNO1 OUT d VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ OUT falls in under 0.5 ns
XMNO2 OUT ISO VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ matches XMNO1

.ends shifter_slice
