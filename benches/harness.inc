* INPUT DRIVERS
* The core's own inverters on their own VDDL source, so they stay out of the bank's current.
.subckt in_drivers A0 A1 A2 A3 A4 A5 A6 A7 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 VDDL_DRV VSS
xdrv0 IN0 A0 VDDL_DRV VSS sg13g2_inv_1
xdrv1 IN1 A1 VDDL_DRV VSS sg13g2_inv_1
xdrv2 IN2 A2 VDDL_DRV VSS sg13g2_inv_1
xdrv3 IN3 A3 VDDL_DRV VSS sg13g2_inv_1
xdrv4 IN4 A4 VDDL_DRV VSS sg13g2_inv_1
xdrv5 IN5 A5 VDDL_DRV VSS sg13g2_inv_1
xdrv6 IN6 A6 VDDL_DRV VSS sg13g2_inv_1
xdrv7 IN7 A7 VDDL_DRV VSS sg13g2_inv_1
.ends in_drivers

* OUTPUT LOADS
* 20 fF and one buffer on each output, the buffers on their own VDDH source.
.subckt out_loads OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 VDDH_LOAD VSS
cload0 OUT0 VSS 20f
xload0 far0 OUT0 VDDH_LOAD VSS sg13g2_buf_1
cload1 OUT1 VSS 20f
xload1 far1 OUT1 VDDH_LOAD VSS sg13g2_buf_1
cload2 OUT2 VSS 20f
xload2 far2 OUT2 VDDH_LOAD VSS sg13g2_buf_1
cload3 OUT3 VSS 20f
xload3 far3 OUT3 VDDH_LOAD VSS sg13g2_buf_1
cload4 OUT4 VSS 20f
xload4 far4 OUT4 VDDH_LOAD VSS sg13g2_buf_1
cload5 OUT5 VSS 20f
xload5 far5 OUT5 VDDH_LOAD VSS sg13g2_buf_1
cload6 OUT6 VSS 20f
xload6 far6 OUT6 VDDH_LOAD VSS sg13g2_buf_1
cload7 OUT7 VSS 20f
xload7 far7 OUT7 VDDH_LOAD VSS sg13g2_buf_1
.ends out_loads
