* Eight short NMOS in series. The halo of each device keeps the threshold of the stack up, so it
* stays in saturation at a few nA at ff_hot, where a single long device would not.
.subckt nmos_stack D G S B w=2u
XM1 D G n1 B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
XM2 n1 G n2 B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
XM3 n2 G n3 B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
XM4 n3 G n4 B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
XM5 n4 G n5 B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
XM6 n5 G n6 B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
XM7 n6 G n7 B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
XM8 n7 G S B sg13_lv_nmos w={w} l=0.13u as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)}
.ends nmos_stack
