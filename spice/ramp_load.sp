.subckt ramp_load VDD VSS VREF iout vramp

* 100k to the reference, 385 squares plus the two heads
xrl iout VREF VSS rppd w=1u l=389u b=0

* filter cap, one kit mim
xcf vramp VSS cap_cmim w=57.7u l=57.7u

cw_iout iout VSS 3f
cw_vramp vramp VSS 3f
.ends ramp_load
