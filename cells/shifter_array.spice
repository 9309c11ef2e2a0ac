.include shifter_slice.spice

.subckt shifter_array IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+ ISO PRE_N VDDH VDDL VSS
x0 IN0 OUT0 ISO PRE_N VDDH VDDL VSS shifter_slice
x1 IN1 OUT1 ISO PRE_N VDDH VDDL VSS shifter_slice
x2 IN2 OUT2 ISO PRE_N VDDH VDDL VSS shifter_slice
x3 IN3 OUT3 ISO PRE_N VDDH VDDL VSS shifter_slice
x4 IN4 OUT4 ISO PRE_N VDDH VDDL VSS shifter_slice
x5 IN5 OUT5 ISO PRE_N VDDH VDDL VSS shifter_slice
x6 IN6 OUT6 ISO PRE_N VDDH VDDL VSS shifter_slice
x7 IN7 OUT7 ISO PRE_N VDDH VDDL VSS shifter_slice
.ends shifter_array
