.include shifter_array.spice
.include bias_ref.spice
.include vddl_detector.spice
.include iso_clamp.spice

.subckt flusi_bank IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+ STBY VREF VDDL_OK VDDH VDDL VSS
xarray IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 iso pre_n VDDH VDDL VSS shifter_array
xbias vbp bias_ok VDDH VSS bias_ref
xdetector VDDL VREF vbp bias_ok VDDL_OK VDDH VSS vddl_detector
xclamp STBY VDDL_OK iso pre_n VDDH VSS iso_clamp
.ends flusi_bank
