.subckt iso_clamp STBY VDDL_OK ISO PRE_N VDDH VSS

* STBY inverter
XMP1 stby_n STBY VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ l=0.25u: a third of the 0.13u leakage at ff_hot
XMN1 stby_n STBY VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ shortest l leaks least on lv NMOS

* ISO = nand(stby_n, VDDL_OK)
XMP2 iso_u stby_n VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP3 iso_u VDDL_OK VDDH VDDH sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN2 iso_u stby_n nand_mid VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair, twice the width
XMN3 nand_mid VDDL_OK VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ISO buffer, eight NOR inputs and the array wire
XMP4 iso_b iso_u VDDH VDDH sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 iso_b iso_u VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP5 ISO iso_b VDDH VDDH sg13_lv_pmos w=1.5u l=0.25u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ about 30 fF of load, edge under 1 ns
XMN5 ISO iso_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* PRE_N buffer
XMP6 ok_n VDDL_OK VDDH VDDH sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN6 ok_n VDDL_OK VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP7 PRE_N ok_n VDDH VDDH sg13_lv_pmos w=1.5u l=0.25u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN7 PRE_N ok_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
.ends iso_clamp
