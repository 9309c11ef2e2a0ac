.subckt area_series D G S B w=2u
XM1 D G n1 B sg13_lv_nmos w={w} l=0.13u
XM2 n1 G n2 B sg13_lv_nmos w={w} l=0.13u
XM3 n2 G n3 B sg13_lv_nmos w={w} l=0.13u
XM4 n3 G n4 B sg13_lv_nmos w={w} l=0.13u
XM5 n4 G n5 B sg13_lv_nmos w={w} l=0.13u
XM6 n5 G n6 B sg13_lv_nmos w={w} l=0.13u
XM7 n6 G n7 B sg13_lv_nmos w={w} l=0.13u
XM8 n7 G S B sg13_lv_nmos w={w} l=0.13u
.ends area_series
