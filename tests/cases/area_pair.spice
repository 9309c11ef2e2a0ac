.subckt area_pair A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XC1 A VSS cap_cmim w=3u l=3u
Cw_a A VSS 1f
.ends area_pair
