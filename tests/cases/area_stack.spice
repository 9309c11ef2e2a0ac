.include area_series.spice

.subckt area_stack A B VSS
XS1 A B VSS VSS area_series w=0.5u
XS2 B B VSS VSS area_series
.ends area_stack
